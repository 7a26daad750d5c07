"""Surrogate report"""

import tomllib

import pytest
from conftest import ROOT, section, snapshot

from axmis import cellmc, regression, reports, spec, store, strike, study as studies, surrogate
from axmis.reports import surrogate as surrogate_report
from axmis.reports.common import ratio_histogram

STUDY = studies.load(ROOT / "axmis.toml").at("tt")
RESULT = STUDY.result

PASSED = "keeper_q1"
MISSED = "sram6t_q0"
CELL_RUN = {"command": "axmis cells", "commit": "abc1234"}

# Unseen Qcrit (fC) and the surrogate's values. With 10 fC the replay allows 0.5 fC, so the ratios are
# 0, 0.25 (on a bin edge) and 0.999 for the passing case, and 1.0, 1.001 and 0.1 (on an edge) for the other.
UNSEEN = {PASSED: ([10.0, 10.0, 10.0], [10.0, 10.125, 10.4995]),
          MISSED: ([10.0, 10.0, 20.0], [10.5, 10.5005, 20.1])}
# Intervals (predicted, Monte Carlo) in fC, overlapping in the passing case and apart in the other
INTERVALS = {PASSED: ([0.2050, 0.2390], [0.1800, 0.2210]), MISSED: ([0.4300, 0.4700], [0.4710, 0.5400])}
MISMATCH_RUN = {"command": "axmis mismatch", "commit": "0fed123", "seed_base": 100001, "samples": 200}
REPLAY_BINS = {"0.00 to 0.05": 1, "0.05 to 0.10": 1, "0.20 to 0.25": 1, "0.95 to 1.00": 2, "above 1": 1}


def case_entry(name, transistors, sigma, mean, full, reduced, split, simulated, change, degrees, alpha):
    measured, predicted = UNSEEN.get(name, UNSEEN[PASSED])
    replay = regression.replay_ratio(predicted, measured).tolist()
    attribution = regression.attribution_ratio(change, simulated, sigma).tolist()
    degree = max(int(key) for key in degrees)
    worst = {key: dict(value) for key, value in degrees.items()}
    worst[str(degree)] = {"worst_replay": max(replay), "worst_attribution": max(attribution)}
    sigma_error = full / sigma - 1
    written = max(replay) <= 1 and max(attribution) <= 1
    predicted_interval, monte_carlo_interval = INTERVALS.get(name, INTERVALS[PASSED])
    return {"degree": degree, "verdicts": {key: written if int(key) == degree else False for key in degrees},
            "alpha": alpha, "transistors": transistors, "sigma_mc": sigma, "mean_mc": mean,
            "predicted": {"full": full, "reduced": reduced, "split": split}, "unseen_qcrit": measured,
            "unseen_predicted": predicted, "replay": replay, "attribution": attribution,
            "surrogate_change": change, "simulated_change": simulated, "degrees": worst, "sigma_error": sigma_error,
            "written": written, "sigma_written": written and abs(sigma_error) <= spec.BOUND,
            "intervals": {"predicted": list(predicted_interval), "monte_carlo": list(monte_carlo_interval)}}


def stage_result(order=(PASSED, MISSED)):
    """A surrogate result of two cases with two transistors and three unseen samples each."""
    entries = {
        PASSED: case_entry(PASSED, [["xpq", "pfet_w0.42_l0.15"], ["xnq", "nfet_w0.42_l0.15"]], 0.2, 7.1, 0.22,
                           0.3, {"xpq": 0.9, "xnq": 0.1}, [0.3, -0.1], [0.31, -0.12], {"1": {}}, 0.004),
        MISSED: case_entry(MISSED, [["xnq", "nfet_w0.84_l0.15"], ["xaq", "nfet_w0.42_l0.15"]], 0.5, 32.4, 0.45,
                           0.4, {"xnq": 0.48, "xaq": 0.52}, [-1.0, 0.0], [-0.7, 0.02],
                           {"1": {"worst_replay": 1.8, "worst_attribution": 2.5}, "2": {}}, 0.5),
    }
    return {"corner": {"name": "tt", "process": "tt", "vdd": 1.8, "temp": 24.85}, "kit": "sky130", "result": RESULT,
            "run": {"command": "axmis surrogate", "commit": "def5678", "cell_run": dict(CELL_RUN),
                    "cell_checksum": store.checksum(cell_result())},
            "training": 5, "draws": 20000, "draw_seed": 1, "cases": {name: entries[name] for name in order},
            "resampling": {"resamples": 200, "draws": 4000, "seed": 1, "monte_carlo_resamples": 1000,
                           "mismatch_run": dict(MISMATCH_RUN), "mismatch_samples": 200}}


def cell_result():
    return {"run": dict(CELL_RUN), "nominal": {PASSED: 7.0709, MISSED: 32.379},
            "montecarlo": [{"seed": 200001 + index} for index in range(8)]}


def make(result, cell=None):
    text = surrogate_report.surrogate_markdown(result, cell or cell_result())
    print(text)
    return text


def row(lines, *names):
    prefix = "| " + " | ".join(names) + " |"
    found = [line for line in lines if line.startswith(prefix)]
    assert len(found) == 1, found
    return [cell.strip() for cell in found[0].strip("|").split("|")]


def bins(lines):
    counted = {}
    for line in lines:
        if " | " in line and not line.startswith("|"):
            label, bar = line.split(" | ")
            counted[" ".join(label.split())] = (bar.count("#"), int(bar.split()[-1]))
    return counted


# Report text

def test_case_rows():
    lines = section(make(stage_result()), "## Cases")
    passed, missed = row(lines, PASSED), row(lines, MISSED)
    print(f"rows: {passed}\n      {missed}")
    assert passed[1:] == ["7.0709", "7.1000", "0.2000", "0.2200", "+10.0%", "0.3000", "+50.0%", "1", "0.004",
                          "0.999", "1.000", "yes"]
    assert missed[1:] == ["32.3790", "32.4000", "0.5000", "0.4500", "-10.0%", "0.4000", "-20.0%", "2", "0.5",
                          "1.001", "1.500", "no"]
    assert any("within 20% of its own Monte Carlo of 300 samples (goal gap_qcrit_CASE)" in line for line in lines)
    assert any("draws Vth0, DIBL and r_c of each transistor independently" in line for line in lines)


@pytest.mark.parametrize("order", [(PASSED, MISSED), (MISSED, PASSED)], ids=["apart_last", "apart_first"])
def test_interval_rows(order):
    lines = section(make(stage_result(order)), "## Sampling intervals")
    print("\n".join(line for line in lines if line.startswith("| ")))
    assert row(lines, PASSED)[1:] == ["0.2200", "0.2050 to 0.2390", "0.2000", "0.1800 to 0.2210", "yes"]
    assert row(lines, MISSED)[1:] == ["0.4500", "0.4300 to 0.4700", "0.5000", "0.4710 to 0.5400", "no"]
    assert f"The intervals overlap in 1 of 2 cases. They lie apart in {MISSED}." in lines
    text = " ".join(lines)
    for words in ("200 resamples of the 200 mismatch samples (from seed 100001, made by `axmis mismatch` at commit "
                  "0fed123)", "draws 4000 parameter sets from seed 1", "draw error of 4000 draws, about 1.1%",
                  "resamples the 8 cell Monte Carlo samples 1000 times",
                  "sampling error given those samples and not its error against the kit",
                  "Signoff's Monte Carlo of 300 samples is the independent check"):
        assert words in text, words


@pytest.mark.parametrize("first", [True, False], ids=["nearest_first", "nearest_last"])
def test_interval_of_the_case_nearest_its_bound(first):
    # sram6t_q1 lies +17.4% from its Monte Carlo, against +10.0% and -10.0% for the other two
    result = stage_result()
    nearest = dict(result["cases"][PASSED], sigma_mc=0.2078, intervals={"predicted": [0.1900, 0.2600],
                                                                         "monte_carlo": [0.1800, 0.2210]})
    nearest["predicted"] = dict(nearest["predicted"], full=0.2440)
    cases = {"sram6t_q1": nearest, **result["cases"]} if first else {**result["cases"], "sram6t_q1": nearest}
    result["cases"] = cases
    cell = cell_result()
    cell["nominal"]["sram6t_q1"] = 9.005
    lines = section(make(result, cell), "## Sampling intervals")
    sentence = [line for line in lines if line.startswith("The case nearest its bound")]
    print(sentence)
    assert sentence == ["The case nearest its bound is sram6t_q1, whose full prediction lies +17.4% from the "
                        "project's Monte Carlo. Its predicted sigma_Qcrit of 0.2440 fC has an interval of 0.1900 to "
                        "0.2600 fC (-22.1% to +6.6% of the prediction) from the sampling of the mismatch samples "
                        "alone. More mismatch samples would narrow the interval, but the users' range of 50 to 200 "
                        "samples ends at 200, and this run took 200."]
    assert "The intervals overlap in 2 of 3 cases. They lie apart in sram6t_q0." in lines


def test_run_named():
    text = make(stage_result())
    opening = text.split("\n## ")[0]
    print(f"opening: {opening}")
    for words in ("`axmis surrogate`", "`axmis report`", "commit def5678", "`axmis cells` at commit abc1234",
                  "8 samples from seed 200001", "first 5 samples", "other 3", "20000 draws", "tt_mm"):
        assert words in opening, words


def test_replay_histogram_counts():
    text = make(stage_result())
    counted = bins(section(text, "### Replay ratio"))
    print(f"replay bins: {counted}")
    assert len(counted) == 21
    assert {label: count for label, (_, count) in counted.items() if count} == REPLAY_BINS
    assert all(marks == count for marks, count in counted.values())

    relative = bins(section(text, "### Relative error"))
    absolute = bins(section(text, "### Error in fC"))
    print(f"relative bins: { {label: count for label, (_, count) in relative.items() if count} }")
    assert relative["+5.0% to +5.5%"][1] == 2 and relative["+0.5% to +1.0%"][1] == 1
    assert sum(count for _, count in relative.values()) == sum(count for _, count in absolute.values()) == 6
    assert absolute["+0.12 to +0.13"][1] == 1 and absolute["+0.50 to +0.51"][1] == 2


def test_ratio_histogram_edges():
    lines, scale = ratio_histogram([0.0, 0.05, 0.0500001, 1.0, 1.0000001, 0.95] + [0.3] * 120)
    print("\n".join(lines))
    counted = bins(lines)
    assert scale == 3
    assert counted["0.00 to 0.05"] == (1, 2) and counted["0.05 to 0.10"] == (1, 1)
    assert counted["0.90 to 0.95"] == (1, 1) and counted["0.95 to 1.00"] == (1, 1)
    assert counted["above 1"] == (1, 1) and counted["0.25 to 0.30"] == (40, 120)


@pytest.mark.parametrize("order", [(PASSED, MISSED), (MISSED, PASSED)], ids=["missed_last", "missed_first"])
def test_miss_listed_and_pass_not(order):
    text = make(stage_result(order))
    misses = section(text, "## Misses")
    print(f"misses: {misses}")
    assert f"| {MISSED} | 1 | 1.800 | 2.500 | not predicted | no |" in misses
    assert f"| {MISSED} | 2 | 1.001 | 1.500 | -10.0% | yes |" in misses
    assert not any(PASSED in line for line in misses)
    assert any(line.startswith("1 of 2 cases miss the replay or attribution bound") and "left out of the written "
               "model whole" in line for line in misses)

    pending = "\n".join(section(text, "## Pending rows"))
    assert f"miss:surrogate/{RESULT}/{MISSED} " in pending and f"miss:surrogate/{RESULT}/{PASSED}" not in pending


def test_no_miss():
    result = stage_result()
    del result["cases"][MISSED]
    text = make(result)
    assert ("Every case passes its replay, attribution and sigma_Qcrit bounds against the project's own Monte Carlo "
            "at its chosen degree.") in section(text, "## Misses")
    assert "adds no miss:surrogate or miss:sigma_qcrit row" in "\n".join(section(text, "## Pending rows"))


def test_attribution_rows():
    lines = section(make(stage_result()), "## Attribution")
    print("\n".join(line for line in lines if line.startswith("| ")))
    assert row(lines, PASSED, "xpq")[2:] == ["pfet_w0.42_l0.15", "+0.3000", "+0.3100", "0.167", "90.0%"]
    assert row(lines, PASSED, "xnq")[2:] == ["nfet_w0.42_l0.15", "-0.1000", "-0.1200", "1.000", "10.0%"]
    assert row(lines, MISSED, "xnq")[2:] == ["nfet_w0.84_l0.15", "-1.0000", "-0.7000", "1.500", "48.0%"]
    assert row(lines, MISSED, "xaq")[2:] == ["nfet_w0.42_l0.15", "+0.0000", "+0.0200", "0.400", "52.0%"]


def test_largest_share_named():
    lines = section(make(stage_result()), "## Largest share")
    print("\n".join(line for line in lines if line.startswith("| ")))
    assert "| Case | Transistor | Share |" in lines
    assert row(lines, PASSED, "xpq (the pull-up of q gated by qb, in the inverter that drives q)")[2:] == ["90.0%"]
    assert row(lines, MISSED, "xaq (the nfet from bl to q gated by wl, in the pass gates)")[2:] == ["52.0%"]
    assert not any(line.startswith(f"| {PASSED} | xnq") or line.startswith(f"| {MISSED} | xnq") for line in lines)
    assert sum("threshold shift, not DIBL or r_c alone" in line for line in lines) == 1


def test_largest_shares_until_half():
    chosen = surrogate_report.largest_shares({"xfn": 0.3, "xbn2": 0.25, "xbn1": 0.2, "xfp": 0.25})
    print(f"named: {chosen}")
    assert [name for name, _ in chosen] == ["xfn", "xbn2"]
    assert surrogate_report.largest_shares({"a": 0.5, "b": 0.5}) == [("a", 0.5), ("b", 0.5)]


# Facts kept elsewhere

@pytest.mark.parametrize("cell, instance, role", [
    ("keeper", "xnb", "xnb (the pull-down of qb gated by q, in the inverter that drives qb)"),
    ("sram6t", "xab", "xab (the nfet from blb to qb gated by wl, in the pass gates)"),
    ("latch_node", "xbp2", "xbp2 (the pfet from n to x gated by enb, in the clocked feedback inverter from m to n)"),
    ("latch_node", "xon", "xon (the pull-down of q gated by n, in the output inverter from n, loaded with 2 fF)")])
def test_roles_come_from_the_netlist(cell, instance, role):
    found = surrogate_report.describe(cell, instance)
    print(f"{cell} {instance}: {found}")
    assert found == role


def test_every_transistor_has_a_role():
    for cell in strike.CELLS:
        for item in strike.cell_transistors(cell):
            assert item.group, f"{cell} {item.instance} has no comment above it"
    with pytest.raises(ValueError, match="no transistor xzz"):
        surrogate_report.describe("keeper", "xzz")


def test_signoff_figures_match_limits():
    limits = tomllib.loads((ROOT / "signoff" / "axmis.limits.toml").read_text())
    gaps = [goal for goal in limits["goal"] if goal["figure"].startswith("gap_qcrit_")]
    samples = {spec["samples"] for spec in limits["spec"] if spec["name"].startswith("mcq_")}
    print(f"{len(gaps)} gap_qcrit goals, Monte Carlo samples {samples}")
    devices = {spec["samples"] for spec in limits["spec"] if spec["name"].startswith("mc_")}
    assert gaps and {goal["max"] for goal in gaps} == {spec.BOUND}
    assert samples == {spec.STRIKE_SAMPLES} and devices == {spec.DEVICE_SAMPLES}


# Writing the report

@pytest.fixture
def build(tmp_path, monkeypatch):
    """A build folder with stand-in devices and cell results, whose own reports and plots are left out."""
    folder = tmp_path / "build"
    store.write(folder / "devices" / f"{RESULT}.json", {"corner": {"name": "tt"}})
    store.write(folder / "cells" / f"{RESULT}.json", {"cases": []})
    store.write(cellmc.result_path(folder, RESULT), cell_result())
    monkeypatch.setattr(reports, "devices_markdown", lambda result: f"# Devices at {RESULT}\n")
    monkeypatch.setattr(reports, "cells_markdown", lambda result: f"# Cells at {RESULT}\n")
    monkeypatch.setattr(reports, "plot_devices", lambda result, folder: None)
    return folder


def test_write_makes_surrogate_report(build, tmp_path):
    result = stage_result()
    store.write(surrogate.result_path(build, RESULT), result)
    reports.write(STUDY, build, tmp_path / "reports")
    text = (tmp_path / "reports" / f"surrogate_{RESULT}.md").read_text()
    print(text.splitlines()[0])
    assert text == surrogate_report.surrogate_markdown(result, cell_result())
    assert sorted(path.name for path in (tmp_path / "reports").iterdir()) == [f"cells_{RESULT}.md", f"devices_{RESULT}.md",
                                                                                f"surrogate_{RESULT}.md"]


def test_write_without_surrogate_stage(build, tmp_path, capsys):
    reports.write(STUDY, build, tmp_path / "reports")
    out = capsys.readouterr().out
    print(out)
    assert "so no surrogate report" in out
    assert not (tmp_path / "reports" / f"surrogate_{RESULT}.md").exists()


def test_missing_key_stops_write(build, tmp_path):
    result = stage_result()
    del result["cases"][PASSED]["replay"]
    path = surrogate.result_path(build, RESULT)
    store.write(path, result)
    with pytest.raises(store.StoreError) as error:
        reports.write(STUDY, build, tmp_path / "reports")
    print(f"report of a result without replay ratios: {error.value}")
    assert str(error.value).startswith(f"{path}: does not hold the surrogate results (KeyError 'replay')")
    assert "run 'axmis surrogate' again" in str(error.value)
    assert snapshot(tmp_path / "reports") == {}
    assert not (build / "reports").exists()


def test_cell_result_without_samples_stops_write(build, tmp_path):
    store.write(surrogate.result_path(build, RESULT), stage_result())
    broken = cell_result()
    del broken["montecarlo"]
    store.write(cellmc.result_path(build, RESULT), broken)
    with pytest.raises(store.StoreError, match="run 'axmis cells' again") as error:
        reports.write(STUDY, build, tmp_path / "reports")
    print(f"cell result without its Monte Carlo: {error.value}")
    assert str(error.value).startswith(f"{cellmc.result_path(build, RESULT)}: does not hold the cell Monte Carlo")
    assert snapshot(tmp_path / "reports") == {}


@pytest.mark.parametrize("case, key", [(MISSED, "intervals"), (PASSED, "sigma_written")],
                         ids=["without_intervals", "without_the_sigma_verdict"])
def test_result_without_a_figure_stops_write(build, tmp_path, case, key):
    result = stage_result()
    del result["cases"][case][key]
    path = surrogate.result_path(build, RESULT)
    store.write(path, result)
    with pytest.raises(store.StoreError) as error:
        reports.write(STUDY, build, tmp_path / "reports")
    print(f"report of a result without {key} of {case}: {error.value}")
    assert str(error.value).startswith(f"{path}: does not hold the surrogate results (KeyError '{key}')")
    assert snapshot(tmp_path / "reports") == {}


def test_result_of_another_cell_run_stops_write(build, tmp_path):
    # a cell Monte Carlo of 151 samples from seed 200002, made by the same command at the same commit
    store.write(surrogate.result_path(build, RESULT), stage_result())
    other = cell_result()
    other["montecarlo"] = [{"seed": 200002 + index} for index in range(151)]
    assert other["run"] == cell_result()["run"]
    store.write(cellmc.result_path(build, RESULT), other)
    with pytest.raises(store.StoreError, match="made from another cell Monte Carlo") as error:
        reports.write(STUDY, build, tmp_path / "reports")
    print(f"surrogate result of another cell Monte Carlo: {error.value}")
    assert "run 'axmis surrogate' again" in str(error.value)
    assert snapshot(tmp_path / "reports") == {}


def test_case_whose_sigma_signoff_missed_keeps_its_regression():
    # the passing case's predicted sigma_Qcrit is left out by a miss of signoff's goal, and it adds no
    # miss:surrogate or miss:sigma_qcrit row
    result = stage_result()
    result["cases"][PASSED] = dict(result["cases"][PASSED], sigma_written=False,
                                   signoff_miss="predicted +20.0% from signoff's Monte Carlo")
    text = make(result)
    assert row(section(text, "## Cases"), PASSED)[-1] == "regression alone"
    misses = section(text, "## Misses")
    assert (f"signoff/pending lists a miss of signoff's goal against its own Monte Carlo for {PASSED}. The "
            "regression of such a case stays in the written model where it passes replay and attribution, and only "
            "its predicted sigma_Qcrit is left out:") in misses
    assert f"- miss:signoff/{RESULT}/{PASSED}: predicted +20.0% from signoff's Monte Carlo" in misses
    pending = "\n".join(section(text, "## Pending rows"))
    assert PASSED not in pending and f"miss:surrogate/{RESULT}/{MISSED}" in pending


SIGMA_MISSED = "latch_n1"


def sigma_missed_result(order):
    """The two cases of stage_result and a third whose regression passes and whose prediction lies +25.0% from
    the Monte Carlo, the three in the given order."""
    result = stage_result()
    entry = case_entry(SIGMA_MISSED, [["xtn", "nfet_w0.42_l0.15"], ["xfn", "nfet_w0.42_l0.15"]], 0.2, 8.5, 0.25,
                       0.3, {"xtn": 0.6, "xfn": 0.4}, [0.3, -0.1], [0.31, -0.12], {"1": {}}, 0.01)
    cases = dict(result["cases"], **{SIGMA_MISSED: entry})
    result["cases"] = {name: cases[name] for name in order}
    return result


@pytest.mark.parametrize("order", [(SIGMA_MISSED, PASSED, MISSED), (PASSED, MISSED, SIGMA_MISSED)],
                         ids=["sigma_first", "sigma_last"])
def test_case_whose_sigma_missed_own_monte_carlo_keeps_its_regression(order):
    result = sigma_missed_result(order)
    cell = cell_result()
    cell["nominal"][SIGMA_MISSED] = 8.5092
    text = make(result, cell)
    cases = section(text, "## Cases")
    assert row(cases, SIGMA_MISSED)[-1] == "regression alone" and row(cases, SIGMA_MISSED)[5] == "+25.0%"
    assert row(cases, PASSED)[-1] == "yes" and row(cases, MISSED)[-1] == "no"

    misses = section(text, "## Misses")
    print("\n".join(misses))
    assert f"| {SIGMA_MISSED} | 0.2500 | 0.2000 | +25.0% | 0.999 | 1.000 |" in misses
    assert any(line.startswith("The cases below pass replay and attribution, so each keeps its regression in the "
                               "written model") for line in misses)
    assert any(line.startswith("1 of 3 cases miss the replay or attribution bound") for line in misses)
    assert not any(line.startswith("Every case passes") for line in misses)

    # one row a case, in the order of the result, the sigma row naming the predicted sigma alone
    pending = [line for line in section(text, "## Pending rows") if line.startswith("miss:")]
    print("\n".join(pending))
    keys = {SIGMA_MISSED: f"miss:sigma_qcrit/{RESULT}/{SIGMA_MISSED}", MISSED: f"miss:surrogate/{RESULT}/{MISSED}"}
    assert [line.split()[0] for line in pending] == [keys[name] for name in order if name in keys]
    sigma_row = next(line for line in pending if line.startswith(keys[SIGMA_MISSED]))
    assert sigma_row.split(None, 1)[1] == (
        "predicted sigma_Qcrit 0.2500 fC lies +25.0% from the project's Monte Carlo of 8 samples (0.2000 fC) "
        "against at most 20%, so the predicted sigma_Qcrit is left out of the written model, axmis surrogate")


