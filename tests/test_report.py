"""Mismatch report"""

import pytest
from conftest import ROOT, section, snapshot

from axmis import cells, mismatch, reports, spec, store, study as studies
from axmis.reports import cells as cells_report
from axmis.reports import mismatch as mismatch_report
from axmis.reports.common import histogram

STUDY = studies.load(ROOT / "axmis.toml").at("tt")
RESULT = STUDY.result

SMALL = "nfet_w0.42_l0.15"
UNSEEN = "nfet_w2_l0.5"
VG = [0.9, 1.2, 1.5, 1.8]
MONTE_CARLO = [0.2, 0.15, 0.12, 0.1]
RUN = {"command": "axmis mismatch", "commit": "abc1234", "seed_base": 100001, "samples": 200}
RESAMPLING = {"resamples": 1000, "seed": 1}

# Errors of each form at the four steps. The reduced -30% lies on a bin edge exactly.
ERRORS = {
    SMALL: {"reduced": [-0.30, -0.26, -0.23, -0.21], "full": [0.201, 0.03, -0.02, 0.12],
            "area_law": [0.05, 0.02, -0.01, 0.03], "exact": [0.17, 0.02, -0.03, 0.10],
            "corrected": [0.04, 0.01, -0.06, 0.05]},
    UNSEEN: {"reduced": [-0.36, -0.28, -0.26, -0.24], "full": [0.199, 0.04, 0.01, -0.07],
             "area_law": [-0.18, -0.1, 0.0, 0.02], "exact": [0.16, 0.03, 0.0, -0.08],
             "corrected": [0.08, 0.02, -0.01, -0.09]},
}
CORRECTED = {"draws": 20000, "seed": 2006, "margin": 0.05, "sweep_stop": 2.13}
# Intervals (full, Monte Carlo) at the checked steps 0.9, 1.5 and 1.8 V. They lie apart at 0.9 V in both sizes
# and touch at 1.8 V in the small one, which counts as an overlap.
INTERVALS = {
    SMALL: [((0.2290, 0.2520), (0.1850, 0.2160)), ((0.1100, 0.1250), (0.1120, 0.1290)),
            ((0.1050, 0.1190), (0.0930, 0.1050))],
    UNSEEN: [((0.2250, 0.2550), (0.1800, 0.2240)), ((0.1150, 0.1300), (0.1080, 0.1320)),
             ((0.0870, 0.0990), (0.0940, 0.1070))],
}
FULL_BINS = {"-10.0% to -5.0%": 1, "-5.0% to +0.0%": 1, "+0.0% to +5.0%": 3, "+5.0% to +10.0%": 0,
             "+10.0% to +15.0%": 1, "+15.0% to +20.0%": 1, "+20.0% to +25.0%": 1}
REDUCED_BINS = {"-40.0% to -35.0%": 1, "-35.0% to -30.0%": 0, "-30.0% to -25.0%": 4, "-25.0% to -20.0%": 3}


def size_entry(errors, mean, sd, correlation, intervals):
    predicted = {form: [mc * (1 + error) for mc, error in zip(MONTE_CARLO, values)]
                 for form, values in errors.items()}
    worst = {}
    for form, values in errors.items():
        index = max(range(len(values)), key=lambda step: abs(values[step]))
        worst[form] = [values[index], VG[index]]
    return {"vg": VG, "monte_carlo": MONTE_CARLO, "predicted": predicted, "worst": worst,
            "split": {"vth0": [0.5, 0.4, 0.35, 0.3], "dibl": [0.01] * 4, "rc": [0.1, 0.15, 0.2, 0.25],
                      "covariance": [0.39, 0.44, 0.44, 0.44]},
            "sens": [[-2.0] * 4, [0.2] * 4, [-1.5] * 4], "rc_vg": [0.6, 0.5, 0.45, 0.4],
            "mean": mean, "sd": sd, "cov": {name: sd[name] / mean[name] for name in mean},
            "correlation": correlation,
            "law_covs": {"vth0": 0.013, "dibl": 0.004, "rc": 0.01}, "failed": {},
            "laws_used": {"vth0": "area_sd", "dibl": "area_cov", "rc": "length_cov"},
            "checked": [0, 2, 3],
            "intervals": {"vg": [VG[0], VG[2], VG[3]], "full": [list(full) for full, _ in intervals],
                          "monte_carlo": [list(monte_carlo) for _, monte_carlo in intervals]}}


def law(parameter, name, basis, **fields):
    return {"kind": "nfet", "parameter": parameter, "law": name, "basis": basis, "fitted": [SMALL],
            "unseen": [UNSEEN], "written": False, **fields}


def stage_result(order=(SMALL, UNSEEN)):
    """A stage result of two nfet sizes with four steps each, every number chosen."""
    sizes = {
        SMALL: size_entry(ERRORS[SMALL], {"vth0": 0.75, "dibl": 0.045, "rc": 0.44},
                          {"vth0": 0.0100, "dibl": 2e-4, "rc": 0.005},
                          [[1.0, 0.5, 0.999], [0.5, 1.0, 0.49], [0.999, 0.49, 1.0]], INTERVALS[SMALL]),
        UNSEEN: size_entry(ERRORS[UNSEEN], {"vth0": 0.65, "dibl": 0.007, "rc": 0.69},
                           {"vth0": 0.0100, "dibl": 1e-4, "rc": 0.004},
                           [[1.0, -0.3, 0.998], [-0.3, 1.0, -0.31], [0.998, -0.31, 1.0]], INTERVALS[UNSEEN]),
    }

    # Vth0 floors just above the small size's SD and just below the other's
    floors = {SMALL: {"vth0": 0.0101, "dibl": 1e-9, "rc": 1e-9},
              UNSEEN: {"vth0": 0.0099, "dibl": 1e-9, "rc": 1e-9}}
    laws = [
        law("vth0", "area", "sd", written=True, parameters={"A": 0.004}, stderr={"A": 0.0002}, residuals={SMALL: 0.012},
            errors={SMALL: 0.012, UNSEEN: 0.15}, worst=[UNSEEN, 0.15]),
        law("dibl", "area", "cov", parameters={"A": 1.6e-05}, stderr={"A": None}, residuals={SMALL: -0.05},
            errors={SMALL: -0.05, UNSEEN: 0.4}, worst=[UNSEEN, 0.4]),
        law("dibl", "geometry", "cov", failed="the geometry law needs at least 5 sizes, it was given 1"),
        law("rc", "length", "cov", parameters={"A": 0.00011}, stderr={"A": 4.4e-06}, residuals={SMALL: 0.0},
            errors={SMALL: 0.0, UNSEEN: -0.35}, worst=[UNSEEN, -0.35]),
    ]
    return {"corner": {"name": "tt", "process": "tt", "vdd": 1.8, "temp": 24.85}, "kit": "sky130",
            "result": RESULT, "study": "axmis.toml", "run": dict(RUN), "samples": [], "floors": floors, "laws": laws,
            "nominal": "mismatch/results/extended.json.gz", "corrected": dict(CORRECTED),
            "sizes": {name: sizes[name] for name in order}, "resampling": dict(RESAMPLING)}


def stage_model(result):
    models = {}
    for key, form in (("sigma_id", "full"), ("sigma_id_corrected", "corrected")):
        models[key] = {name: {"worst_error": entry["worst"][form][0]} for name, entry in result["sizes"].items()
                       if form in entry["worst"] and abs(entry["worst"][form][0]) <= spec.BOUND}
    return {"run": dict(result["run"]), **models}


def make(result, decktime=None):
    text = mismatch_report.mismatch_markdown(result, stage_model(result), decktime)
    print(text)
    return text


def row(lines, name):
    found = [line for line in lines if line.startswith(f"| {name} |")]
    assert len(found) == 1, found
    return [cell.strip() for cell in found[0].strip("|").split("|")]


def bins(lines):
    counted = {}
    for line in lines:
        if " to " in line and "|" in line:
            label, bar = line.split("|")
            counted[" ".join(label.split())] = (bar.count("#"), int(bar.split()[-1]))
    return counted


# Tables

def test_size_rows():
    lines = section(make(stage_result()), "## Sizes")
    small, unseen = row(lines, SMALL), row(lines, UNSEEN)
    print(f"rows: {small}\n      {unseen}")
    assert small[1] == "0.7500" and unseen[1] == "0.6500"
    assert small[2] == "0.01000 (below floor)" and small[4] == "0.004444" and small[5] == "0.01136"
    assert small[6:9] == ["0.5000", "0.9990", "0.4900"]
    assert unseen[6:9] == ["-0.3000", "0.9980", "-0.3100"]
    assert small[9:13] == ["-30.0% at 0.90 V", "+20.1% at 0.90 V", "+5.0% at 0.90 V", "-6.0% at 1.50 V"]
    assert unseen[9:13] == ["-36.0% at 0.90 V", "+19.9% at 0.90 V", "-18.0% at 0.90 V", "-9.0% at 1.80 V"]
    assert small[13:] == ["no", "yes"] and unseen[13:] == ["yes", "yes"]
    assert "20000 parameter vectors" in " ".join(lines) and "ran on to 2.13 V" in " ".join(lines)


def test_below_floor_either_side():
    lines = section(make(stage_result()), "## Sizes")
    small, unseen = row(lines, SMALL), row(lines, UNSEEN)
    print(f"Vth0 SD with floor 0.0101: {small[2]}, with floor 0.0099: {unseen[2]}")
    assert small[2] == "0.01000 (below floor)" and small[3].endswith("(below floor)")
    assert not any("below floor" in cell for cell in small[4:])
    assert not any("below floor" in cell for cell in unseen)


@pytest.mark.parametrize("order", [(SMALL, UNSEEN), (UNSEEN, SMALL)], ids=["missed_first", "missed_last"])
def test_misses_past_the_bound_only(order):
    text = make(stage_result(order))
    lines = section(text, "## Misses")
    full = [line for line in lines if line.startswith("| full |")]
    print(f"full misses: {full}")
    assert full == [f"| full | {SMALL} | +20.1% | 0.90 |"]
    assert f"| reduced | {SMALL} | -30.0% | 0.90 |" in lines
    assert f"| reduced | {UNSEEN} | -36.0% | 0.90 |" in lines
    assert not any(line.startswith("| area law |") for line in lines)
    assert ("The reduced form misses at 2 of 2 sizes, the full form at 1 of 2, the area-law form at 0 of 2 and "
            "the corrected form at 0 of 2.") in lines
    assert sum("The full form decides" in line for line in lines) == 1

    # only the full miss and the unwritten laws reach the pending rows
    pending = "\n".join(section(text, "## Pending rows"))
    assert f"miss:sigma_id/{RESULT}/{SMALL} " in pending
    assert f"miss:sigma_id/{RESULT}/{UNSEEN}" not in pending
    assert f"miss:area_law/{RESULT}/nfet/dibl " in pending and f"miss:area_law/{RESULT}/nfet/rc " in pending
    assert f"miss:area_law/{RESULT}/nfet/vth0" not in pending
    assert "miss:sigma_id_corrected" not in pending


@pytest.mark.parametrize("order", [(SMALL, UNSEEN), (UNSEEN, SMALL)], ids=["small_first", "small_last"])
def test_forms_table_takes_the_worst_size(order):
    lines = section(make(stage_result(order)), "## Forms")
    print("\n".join(line for line in lines if line.startswith("| ")))
    assert row(lines, "reduced") == ["reduced", "-36.0%", UNSEEN, "0.90", "0 of 2"]
    assert row(lines, "full") == ["full", "+20.1%", SMALL, "0.90", "1 of 2"]
    assert row(lines, "area law") == ["area law", "-18.0%", UNSEEN, "0.90", "2 of 2"]
    assert row(lines, "corrected") == ["corrected", "-9.0%", UNSEEN, "1.80", "2 of 2"]


def test_decomposition_of_the_full_miss():
    # SMALL at 0.90 V: full +20.1%, exact +17.0%, corrected +4.0%, so the curvature moves the error by
    # 17.0 - 20.1 = -3.1 points and r_c(VG) by 4.0 - 17.0 = -13.0 points, both towards zero
    lines = section(make(stage_result()), "## The full form's miss")
    assert row(lines, SMALL) == [SMALL, "0.90", "+20.1%", "+17.0%", "+4.0%", "-3.1", "-13.0"]
    assert row(lines, UNSEEN) == [UNSEEN, "0.90", "+19.9%", "+16.0%", "+8.0%", "-3.9", "-8.0"]
    assert f"{SMALL} misses by +20.1%. Of that miss, 13.0 points come from r_c(VG) and 3.1 from the curvature in Vov." \
        in lines
    assert not any(line.startswith(f"{UNSEEN} misses") for line in lines)


def test_size_without_a_corrected_form():
    result = stage_result()
    entry = result["sizes"][UNSEEN]
    del entry["worst"]["corrected"], entry["predicted"]["corrected"]
    entry["failed"] = {"corrected": "a draw reads the nominal curve at VG = 2.140 V, outside its sweep of -0.300 "
                                    "to 2.130 V"}
    text = make(result)
    assert row(section(text, "## Sizes"), UNSEEN)[12:] == ["not made", "yes", "no"]
    assert row(section(text, "## The full form's miss"), UNSEEN)[4:] == ["not made", "", ""]
    assert row(section(text, "## Forms"), "corrected") == ["corrected", "-6.0%", SMALL, "1.50", "1 of 2"]
    assert "Not made at every size, so not counted." in section(text, "### Corrected form")
    misses = section(text, "## Misses")
    assert f"{UNSEEN} has no corrected form: a draw reads the nominal curve at VG = 2.140 V, outside its sweep " \
           "of -0.300 to 2.130 V." in misses
    pending = "\n".join(section(text, "## Pending rows"))
    print(pending)
    assert f"miss:sigma_id_corrected/{RESULT}/{UNSEEN} corrected prediction not made (a draw reads" in pending


def test_histogram_counts():
    text = make(stage_result())
    full = bins(section(text, "### Full form"))
    reduced = bins(section(text, "### Reduced form"))
    print(f"full {full}\nreduced {reduced}")
    assert full == {label: (count, count) for label, count in FULL_BINS.items()}
    assert reduced == {label: (count, count) for label, count in REDUCED_BINS.items()}


def test_histogram_scales_long_bars():
    lines, scale = histogram([0.01] * 120 + [0.06] * 3)
    print("\n".join(lines))
    assert scale == 3
    assert [line.count("#") for line in lines] == [40, 1]
    assert [int(line.split()[-1]) for line in lines] == [120, 3]


@pytest.mark.parametrize("order", [(SMALL, UNSEEN), (UNSEEN, SMALL)], ids=["small_first", "small_last"])
def test_interval_rows(order):
    lines = section(make(stage_result(order)), "## Sampling intervals")
    print("\n".join(line for line in lines if line.startswith("| ")))
    assert row(lines, f"{SMALL} | lowest") == [SMALL, "lowest", "0.90", "0.2402", "0.2290 to 0.2520", "0.2000",
                                           "0.1850 to 0.2160", "no"]
    assert row(lines, f"{SMALL} | VG_ref") == [SMALL, "VG_ref", "1.50", "0.1176", "0.1100 to 0.1250", "0.1200",
                                           "0.1120 to 0.1290", "yes"]
    assert row(lines, f"{SMALL} | VDD")[3:] == ["0.1120", "0.1050 to 0.1190", "0.1000", "0.09300 to 0.1050", "yes"]
    assert row(lines, f"{UNSEEN} | lowest")[3:] == ["0.2398", "0.2250 to 0.2550", "0.2000", "0.1800 to 0.2240", "no"]
    assert row(lines, f"{UNSEEN} | VDD")[3:] == ["0.09300", "0.08700 to 0.09900", "0.1000", "0.09400 to 0.1070", "yes"]

    # the steps apart are named in the order of the table
    first, last = order
    assert f"The intervals overlap at 4 of 6 checked steps. They lie apart at {first} at 0.90 V and {last} at " \
           "0.90 V." in lines
    text = " ".join(lines)
    assert "1000 resamples of the 200 samples" in text and "numpy seed 1" in text
    assert "sampling error given those samples and not its error against the kit" in text
    assert "Signoff's Monte Carlo of 1000 samples at the same steps is the independent check" in text


def test_intervals_all_overlapping():
    result = stage_result()
    for entry in result["sizes"].values():
        entry["intervals"]["monte_carlo"] = [list(full) for full in entry["intervals"]["full"]]
    lines = section(make(result), "## Sampling intervals")
    assert "The intervals overlap at 6 of 6 checked steps." in lines
    assert not any("| no |" in line or "lie apart" in line for line in lines)


def test_area_laws_and_split():
    text = make(stage_result())
    laws = section(text, "## Area laws")
    assert "| nfet | Vth0 | area | SD | A = 0.004000 ± 0.0002000 | +1.2% | +15.0% | +15.0% at 2/0.5 | yes |" in laws
    assert ("| nfet | DIBL | area | CoV | A = 1.600e-05 (standard error not estimated) | -5.0% | +40.0% | "
            "+40.0% at 2/0.5 | no |") in laws
    assert "| nfet | r_c | length | CoV | A = 0.0001100 ± 4.400e-06 | +0.0% | -35.0% | -35.0% at 2/0.5 | no |" in laws
    assert any("geometry law on the CoV: the geometry law needs at least 5 sizes" in line for line in laws)
    assert any(line.endswith("| 2/0.5 unseen | Worst | Written |") for line in laws)

    split = section(text, "## Variance split")
    assert f"| {SMALL} | lowest | 0.90 | +50.0% | +1.0% | +10.0% | +39.0% |" in split
    assert f"| {UNSEEN} | VG_ref | 1.50 | +35.0% | +1.0% | +20.0% | +44.0% |" in split
    assert f"| {UNSEEN} | VDD | 1.80 | +30.0% | +1.0% | +25.0% | +44.0% |" in split
    assert any("correlation of 0.998 or more" in line for line in split)


def test_run_and_deck_time_named():
    text = make(stage_result())
    opening = text.split("\n## ")[0]
    for words in ("`axmis mismatch`", "`axmis report`", "abc1234", "200 samples", "seed 100001", "tt_mm",
                  "delvto"):
        assert words in opening, words
    assert "was not run with this report" in "\n".join(section(text, "## Deck time"))

    measured = {"seeds": [100001], "library_seeds": [100001], "devices": 16, "first_device": SMALL,
                "sample_seconds": [0.7], "library_seconds": [5.6], "sample_median": 0.7, "sample_least": 0.7,
                "sample_greatest": 0.7, "library_median": 5.6, "ratio": 8.0, "idsat_difference": 1e-9,
                "load": [0.4, 2.1], "cores": [6, 7],
                "run": {"command": "axmis deck-time --samples 1 --library-samples 1", "commit": "abc1234"}}
    deck_time = "\n".join(section(make(stage_result(), measured), "## Deck time"))
    assert "| Median | 0.700 | 5.60 |" in deck_time and "not run" not in deck_time
    assert "5.60 s for the 16 devices, 8 times the median sample deck" in deck_time
    assert "was 0.4 at the start and 2.1 at the end, so other work shared its cores" in deck_time
    assert "Measured by `axmis deck-time --samples 1 --library-samples 1` at commit abc1234 on cores 6,7" in deck_time


# Writing the report

@pytest.fixture
def build(tmp_path, monkeypatch):
    """A build folder with a stand-in devices result, whose report and plots are left out."""
    folder = tmp_path / "build"
    store.write(folder / "devices" / f"{RESULT}.json", {"corner": {"name": "tt"}})
    monkeypatch.setattr(reports, "devices_markdown", lambda result: f"# Devices at {RESULT}\n")
    monkeypatch.setattr(reports, "plot_devices", lambda result, folder: None)
    return folder


def test_write_makes_report_and_plot(build, tmp_path):
    result = stage_result()
    store.write(mismatch.result_path(build, RESULT), result)
    store.write(mismatch.model_path(build, RESULT), stage_model(result))
    reports.write(STUDY, build, tmp_path / "reports")
    text = (tmp_path / "reports" / f"mismatch_{RESULT}.md").read_text()
    print(text.splitlines()[2])
    assert text == mismatch_report.mismatch_markdown(result, stage_model(result))
    assert (build / "reports" / f"mismatch_{RESULT}_sigma_id.png").stat().st_size > 0


def test_write_without_mismatch_stage(build, tmp_path, capsys):
    reports.write(STUDY, build, tmp_path / "reports")
    out = capsys.readouterr().out
    print(out)
    assert "so no mismatch report" in out
    assert sorted(path.name for path in (tmp_path / "reports").iterdir()) == [f"devices_{RESULT}.md"]


def test_garbled_result_stops_the_report(build, tmp_path):
    result = stage_result()
    model = stage_model(result)
    del result["floors"]
    path = mismatch.result_path(build, RESULT)
    store.write(path, result)
    store.write(mismatch.model_path(build, RESULT), model)
    with pytest.raises(store.StoreError) as error:
        reports.write(STUDY, build, tmp_path / "reports")
    print(f"report of a result without floors: {error.value}")
    assert str(error.value).startswith(f"{path}: does not hold the mismatch results (KeyError 'floors')")
    assert "run 'axmis mismatch' again" in str(error.value)
    assert snapshot(tmp_path / "reports") == {}
    assert not (build / "reports").exists()


@pytest.mark.parametrize("damage", ["missing", "moved"])
def test_result_without_its_intervals_stops_the_report(build, tmp_path, damage):
    result = stage_result()
    model = stage_model(result)
    if damage == "missing":
        del result["sizes"][UNSEEN]["intervals"]
    else:
        result["sizes"][UNSEEN]["intervals"]["vg"][1] = 1.4
    path = mismatch.result_path(build, RESULT)
    store.write(path, result)
    store.write(mismatch.model_path(build, RESULT), model)
    with pytest.raises(store.StoreError) as error:
        reports.write(STUDY, build, tmp_path / "reports")
    print(f"report of a result with its intervals {damage}: {error.value}")
    expected = {"missing": "(KeyError 'intervals')",
                "moved": f"(ValueError {UNSEEN} has its VG_ref interval at 1.400 V, its checked step at 1.500 V)"}
    assert str(error.value).startswith(f"{path}: does not hold the mismatch results {expected[damage]}")
    assert snapshot(tmp_path / "reports") == {}


def test_model_without_the_corrected_model_stops_the_report(build, tmp_path):
    result = stage_result()
    model = stage_model(result)
    del model["sigma_id_corrected"]
    store.write(mismatch.result_path(build, RESULT), result)
    store.write(mismatch.model_path(build, RESULT), model)
    with pytest.raises(store.StoreError, match="no sigma_id_corrected") as error:
        reports.write(STUDY, build, tmp_path / "reports")
    print(f"report with a model without the corrected model: {error.value}")
    assert not (tmp_path / "reports").exists()


def test_model_of_another_run_stops_the_report(build, tmp_path):
    result = stage_result()
    model = stage_model(result)
    model["run"]["seed_base"] = 300001
    store.write(mismatch.result_path(build, RESULT), result)
    store.write(mismatch.model_path(build, RESULT), model)
    with pytest.raises(store.StoreError, match="written by another run") as error:
        reports.write(STUDY, build, tmp_path / "reports")
    print(f"report with a model of another run: {error.value}")
    assert not (tmp_path / "reports").exists()


def test_cells_report_and_its_garbled_result(build, tmp_path):
    # every figure of the cells report named, and a result without its steps refused
    strike = {"tau_rise_ps": 5.0, "tau_fall_ps": 50.0, "start_ps": 100.0, "stop_ns": 1.5, "window_ns": 0.5,
              "margin_v": 0.3, "q_high_fc": 200.0, "halvings": 18}
    own = {"tau_rise_ps": 5.0, "tau_fall_ps": 50.0, "reference_ps": 1.25, "stop_ns": 1.5, "largest_step_ps": 25.0,
           "grid": {"keeper_q1": 7.0714}, "reference": {"keeper_q1": 7.07}, "worst": "keeper_q1",
           "time_points": {"grid": 346, "reference": 1210}, "seconds": {"grid": 3.1, "reference": 9.4}}
    slow = {"tau_rise_ps": 2.0, "tau_fall_ps": 200.0, "reference_ps": 0.5, "stop_ns": 2.6, "largest_step_ps": 100.0,
            "grid": {"keeper_q1": 9.1009}, "reference": {"keeper_q1": 9.1}, "worst": "keeper_q1",
            "time_points": {"grid": 402, "reference": 5230}, "seconds": {"grid": 4.4, "reference": 40.2}}
    steps = {"plain_ps": 2.5, "plain": {"keeper_q1": 7.0728}, "plain_seconds": 5.2, "plain_time_points": 640,
             "studies": [own, slow]}
    result = {"corner": {"name": "tt", "process": "tt", "vdd": 1.8, "temp": 24.85}, "kit": "sky130",
              "result": RESULT, "study": "axmis.toml", "strike": strike, "stop_ns": 1.5, "largest_step_ps": 25.0,
              "grid_points": 83,
              "run": {"command": "axmis cells", "commit": "abc1234"},
              "cases": [{"name": "keeper_q1", "cell": "keeper", "node": "q", "holds": 1, "polarity": "n",
                         "qcrit_fc": 7.0714, "alone_fc": 7.0714, "long_fc": 7.0717}],
              "steps": steps,
              "latch_write": {"written0_v": 1e-4, "held0_v": 1e-4, "written1_v": 1.7999, "held1_v": 1.7997},
              "times": {"workers": 2, "shared_s": 4.2, "alone_s": {"keeper_q1": 0.6}}}
    store.write(cells.result_path(build, RESULT), result)
    reports.write(STUDY, build, tmp_path / "reports")
    text = (tmp_path / "reports" / f"cells_{RESULT}.md").read_text()
    print(text)
    assert "| keeper_q1 | keeper | q | 1 | n | 7.0714 | 7.0714 | +0.00e+00 | 7.0717 | +3.00e-04 |" in text
    assert "| keeper_q1 | 7.0700 | 7.0714 | +0.020% | 7.0728 | +0.040% |" in text
    assert "| keeper_q1 | 9.1000 | 9.1009 | +0.010% |" in text
    assert "| 5/50 | grid | 346 | 3.10 |" in text and "| 5/50 | plain 1.25 ps | 1210 | 9.40 |" in text
    assert "| 5/50 | plain 2.5 ps | 640 | 5.20 |" in text and "| 2/200 | plain 0.5 ps | 5230 | 40.20 |" in text
    assert "the run ends at 2.6 ns and the largest step is 100 ps" in text
    assert "settling window moved to 2.5 to 3 ns" in text and "commit abc1234" in text
    assert "a grid of 83 breakpoints" in text and "grow to 25 ps" in text and "from 1 to 1.5 ns" in text

    del result["steps"]
    store.write(cells.result_path(build, RESULT), result)
    with pytest.raises(store.StoreError, match="does not hold the cell results") as error:
        reports.write(STUDY, build, tmp_path / "again")
    print(f"cells result without steps: {error.value}")
    assert not (tmp_path / "again").exists()


def test_report_left_from_an_earlier_run_stops_the_write(build, tmp_path):
    # a mismatch report with no mismatch result would stand beside the fresh devices report
    stale = tmp_path / "reports" / f"mismatch_{RESULT}.md"
    stale.parent.mkdir()
    stale.write_text("# Mismatch of an earlier run\n")
    with pytest.raises(store.StoreError, match="run 'axmis mismatch' first") as error:
        reports.write(STUDY, build, tmp_path / "reports")
    print(f"stale mismatch report: {error.value}")
    assert str(stale) in str(error.value)
    assert sorted(path.name for path in (tmp_path / "reports").iterdir()) == [stale.name]
