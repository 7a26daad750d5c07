"""Mismatch stage on a small study"""

import os
import re
import signal
import subprocess
import sys
import time

import pytest
from conftest import ROOT, copy_project

from axmis import cli, corrected, devices, kit, mismatch, pending, predict, propagate, store, study as studies
from axmis.ngspice import Runner, figures

SAMPLES = 8
RESULT = "sky130_tt_1p80v_24p85c"


@pytest.fixture(scope="module")
def stages(tmp_path_factory, study_copy):
    """Two project copies with two devices and eight samples, one after its device stage and one after its
    own device and mismatch stages in the build folder whole.

    The stages run here once with their fixed seeds, and every test works on a copy of one of them.
    """
    folder = tmp_path_factory.mktemp("stages")
    done = {}
    for last in ("devices", "mismatch"):
        done[last] = copy_project(folder / last)
        path = study_copy(done[last], [("nfet", 0.42, 0.15), ("pfet", 0.84, 0.15)])
        text, count = re.subn(r"^(\[mismatch\]\nseed_base = \d+\nsamples = )\d+$", rf"\g<1>{SAMPLES}",
                              path.read_text(), flags=re.M)
        assert count == 1, "the study has no mismatch sample count"
        path.write_text(text)

    # run each copy's stages up to its last
    with pytest.MonkeyPatch.context() as patch:
        for last, commands in (("devices", [["devices"]]),
                               ("mismatch", [["--build", "whole", "devices"], ["--build", "whole", "mismatch"]])):
            patch.chdir(done[last])
            for argv in commands:
                print(f"running axmis {' '.join(argv)} on the small study in the {last} copy")
                assert cli.main(argv) == 0
    assert (done["mismatch"] / "whole" / "mismatch" / f"{RESULT}.json").is_file()
    assert not (done["mismatch"] / "build").exists()
    return done


def taken(source, build, tmp_path, monkeypatch):
    """Copy a project with the named build folder into the test's own folder and make it the current folder."""
    copy = copy_project(tmp_path / "project", source, build)
    monkeypatch.chdir(copy)
    return copy


@pytest.fixture
def small(stages, tmp_path, monkeypatch):
    """The project copy with two devices and eight samples, its device stage run."""
    return taken(stages["devices"], "build", tmp_path, monkeypatch)


@pytest.fixture
def measured(stages, tmp_path, monkeypatch):
    """The small project copy with its device and mismatch stages run, their build folder copied as build.

    The stored results name no build folder, so a build made under another name reads alike.
    """
    return taken(stages["mismatch"], "whole", tmp_path, monkeypatch)


def axmis(project, *argv, cpus=None):
    """Start the command line on the project copy in a process of its own."""
    command = [sys.executable, "-m", "axmis", *argv]
    if cpus:
        command = ["taskset", "-c", cpus] + command
    return subprocess.Popen(command, cwd=project, stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True,
                            env=dict(os.environ, PYTHONPATH=str(ROOT)))


def kept(project):
    return sorted((project / "build" / "mismatch" / "results").glob(f"{RESULT}-sample-*.json.gz"))


def test_killed_stage_resumes_to_equal_results(small, stages):
    # kill the stage on one core once three samples are stored
    process = axmis(small, "mismatch", cpus="0")
    deadline = time.monotonic() + 120
    while len(kept(small)) < 3 and process.poll() is None and time.monotonic() < deadline:
        time.sleep(0.05)
    os.kill(process.pid, signal.SIGKILL)
    process.wait()
    before = {path.name: path.read_bytes() for path in kept(small)}
    print(f"killed with {len(before)} of {SAMPLES} samples stored")
    assert 3 <= len(before) < SAMPLES
    assert not (small / "build" / "mismatch" / f"{RESULT}.json").exists()

    # rerun, which must reuse every stored sample
    rerun = axmis(small, "mismatch")
    out, _ = rerun.communicate(timeout=300)
    print(out)
    assert rerun.returncode == 0
    for name, data in before.items():
        assert f"reused build/mismatch/results/{name}" in out
        assert (small / "build" / "mismatch" / "results" / name).read_bytes() == data
    resumed = store.read(small / "build" / "mismatch" / f"{RESULT}.json")

    # the module's uninterrupted run of both stages in a build of its own
    fresh = store.read(stages["mismatch"] / "whole" / "mismatch" / f"{RESULT}.json")
    for name in resumed["sizes"]:
        print(f"{name}: CoV {resumed['sizes'][name]['cov']} resumed, {fresh['sizes'][name]['cov']} whole")
        assert resumed["sizes"][name] == fresh["sizes"][name]
    assert resumed["laws"] == fresh["laws"]


@pytest.mark.parametrize("damage", ["missing", "garbled"])
def test_damaged_kept_sweep_stops_predict(measured, capsys, damage):
    path = kept(measured)[2]
    if damage == "missing":
        path.unlink()
    else:
        path.write_bytes(path.read_bytes()[:200] + b"\x00garbled")
    capsys.readouterr()

    assert cli.main(["predict"]) == 1
    err = capsys.readouterr().err
    print(f"{damage} kept sweep: {err}")
    assert f"build/mismatch/results/{path.name}" in err and "run 'axmis mismatch' again" in err


@pytest.mark.parametrize("damage", ["missing", "garbled"])
def test_damaged_stage_result_stops_predict(measured, capsys, damage):
    path = measured / "build" / "mismatch" / f"{RESULT}.json"
    if damage == "missing":
        path.unlink()
    else:
        path.write_text(path.read_text().replace('"samples"', '"sample"', 1))
    capsys.readouterr()
    assert cli.main(["predict"]) == 1
    err = capsys.readouterr().err
    print(f"{damage} stage result: {err}")
    assert err.startswith(f"axmis: build/mismatch/{RESULT}.json: ")


def test_predict_redoes_the_stage(measured, capsys):
    result = store.read(measured / "build" / "mismatch" / f"{RESULT}.json")
    printed, _ = predict.device_figures(studies.load(measured / "axmis.toml").at("tt"), measured / "build")
    for name, entry in result["sizes"].items():
        label = mismatch.figure_name(name)
        error = abs(entry["worst"]["full"][0])
        print(f"{name}: worst full error {printed[f'sigma_id_error_{label}']:.6e} (stage {error:.6e})")
        assert printed[f"sigma_id_error_{label}"] == pytest.approx(error, rel=1e-6)
        for number, index in enumerate(entry["checked"], start=1):
            assert printed[f"pred_{label}_s{number}"] == pytest.approx(entry["predicted"]["full"][index], rel=1e-6)

        # the corrected form, redone from the kept extended nominal sweep
        error = abs(entry["worst"]["corrected"][0])
        print(f"{name}: worst corrected error {printed[f'corrected_error_{label}']:.6e} (stage {error:.6e})")
        assert printed[f"corrected_error_{label}"] == pytest.approx(error, rel=1e-9)
        for number, index in enumerate(entry["checked"], start=1):
            assert printed[f"cpred_{label}_s{number}"] == pytest.approx(entry["predicted"]["corrected"][index],
                                                                        rel=1e-9)


def cut_to_vdd(path):
    """Rewrite a kept run record with its coarse sweeps cut at VDD, as a run without the extension."""
    record = store.read(path)
    for name in ("lin_coarse.txt", "sat_coarse.txt"):
        lines = record["outputs"][name].splitlines()
        record["outputs"][name] = "\n".join(lines[:1] + [line for line in lines[1:] if float(line.split()[0]) <=
                                                         1.8 + 1e-9]) + "\n"
    store.write(path, record)


def test_nominal_sweep_reaches_every_draw(measured):
    study = studies.load(measured / "axmis.toml").at("tt")
    result = store.read(measured / "build" / "mismatch" / f"{RESULT}.json")
    record = store.read(measured / "build" / result["nominal"])
    stop = result["corrected"]["sweep_stop"]
    vg, _ = devices.curves(record["outputs"], record["log"], len(study.devices))[0][0]["sat_coarse"]
    print(f"extended nominal sweep ends at {vg[-1]:.3f} V, stop {stop:.3f} V")
    assert stop > 1.8 and vg[-1] == pytest.approx(stop, abs=1e-9)
    assert ".param vgstop=" in record["deck"]

    # every other deck of the stage keeps its sweeps ending at VDD
    sample = store.read(kept(measured)[0])
    assert ".param vgstop=" not in sample["deck"]
    vg, _ = devices.curves(sample["outputs"], sample["log"], len(study.devices))[0][0]["sat_coarse"]
    assert vg[-1] == pytest.approx(1.8, abs=1e-9)

    # the draws of each size reach no further than the sweep less its margin
    gathered, stats, _ = mismatch.analyse(study, [store.read(path) for path in kept(measured)],
                                          mismatch.nominal_ceff(devices.load(measured / "build", RESULT)))
    nominal = mismatch.nominal_curves(study, record,
                                      mismatch.nominal_ceff(devices.load(measured / "build", RESULT)))
    reach = max(corrected.reach(stats[name]["vg"], nominal[name]["threshold"], drawn, 1.8, study.fit)
                for name, drawn in mismatch.model_draws(stats).items())
    print(f"furthest reach of the draws {reach:.4f} V")
    assert reach + corrected.MARGIN <= stop < reach + corrected.MARGIN + study.sweep["vg_step"]


def test_nominal_sweep_cut_at_vdd_fails_the_sizes_in_predict(measured, capsys):
    result = store.read(measured / "build" / "mismatch" / f"{RESULT}.json")
    cut_to_vdd(measured / "build" / result["nominal"])
    study = studies.load(measured / "axmis.toml").at("tt")
    capsys.readouterr()
    printed, _ = predict.device_figures(study, measured / "build")
    err = capsys.readouterr().err
    print(err)
    for device in study.devices:
        label = mismatch.figure_name(device.name)
        assert f"predict: {device.name} has no corrected form: a draw reads the nominal curve at VG = " in err
        assert "outside its sweep of -0.300 to 1.800 V" in err
        assert f"corrected_error_{label}" not in printed and f"cpred_{label}_s1" not in printed
        assert f"sigma_id_error_{label}" in printed


@pytest.mark.parametrize("damage", ["missing", "garbled", "unnamed"])
def test_damaged_nominal_sweep_stops_predict(measured, capsys, damage):
    stage = measured / "build" / "mismatch" / f"{RESULT}.json"
    result = store.read(stage)
    path = measured / "build" / result["nominal"]
    if damage == "missing":
        path.unlink()
    elif damage == "garbled":
        path.write_bytes(path.read_bytes()[:200] + b"\x00garbled")
    else:
        del result["nominal"]
        store.write(stage, result)
    capsys.readouterr()

    assert cli.main(["predict"]) == 1
    err = capsys.readouterr().err
    print(f"{damage} nominal sweep: {err}")
    assert "run 'axmis mismatch' again" in err
    if damage == "unnamed":
        assert "names no kept nominal sweep" in err
    else:
        assert result["nominal"] in err


def test_predict_without_a_surrogate_model_fails(measured, capsys):
    # the device figures alone were printed before, with an exit of 0
    capsys.readouterr()
    assert cli.main(["predict"]) == 1
    captured = capsys.readouterr()
    print(f"predict without a surrogate model: {captured.err}")
    assert captured.err == (f"axmis: build/surrogate/model_{RESULT}.json: no surrogate model, "
                            "run 'axmis surrogate' first\n")
    assert " = " not in captured.out


def test_stage_keeps_samples_and_intervals(measured):
    result = store.read(measured / "build" / "mismatch" / f"{RESULT}.json")
    model = store.read(measured / "build" / "mismatch" / f"model_{RESULT}.json")
    assert result["resampling"] == {"resamples": mismatch.RESAMPLES, "seed": mismatch.RESAMPLE_SEED}
    assert model["sigma_id_intervals"]["resamples"] == mismatch.RESAMPLES
    for name, entry in result["sizes"].items():
        # the kept parameters give the stage's own spreads
        kept = result["per_sample"][name]
        assert [len(kept[parameter]) for parameter in mismatch.PARAMETERS] == [SAMPLES] * 3
        spread = propagate.spreads(*(kept[parameter] for parameter in mismatch.PARAMETERS))
        assert spread["cov"].tolist() == [entry["cov"][parameter] for parameter in mismatch.PARAMETERS]

        # intervals at the checked steps, the same in the result and the model
        intervals = entry["intervals"]
        assert intervals == model["sigma_id_intervals"]["sizes"][name]
        assert intervals["vg"] == [entry["vg"][index] for index in entry["checked"]]
        for step, index in enumerate(entry["checked"]):
            full, monte_carlo = intervals["full"][step], intervals["monte_carlo"][step]
            print(f"{name} at {intervals['vg'][step]:.2f} V: full {entry['predicted']['full'][index]:.5f} in "
                  f"{full[0]:.5f} to {full[1]:.5f}, Monte Carlo {entry['monte_carlo'][index]:.5f} in "
                  f"{monte_carlo[0]:.5f} to {monte_carlo[1]:.5f}")
            assert full[0] < entry["predicted"]["full"][index] < full[1]
            assert monte_carlo[0] < entry["monte_carlo"][index] < monte_carlo[1]


def test_misses_go_into_pending(measured):
    result = store.read(measured / "build" / "mismatch" / f"{RESULT}.json")
    rows = dict(pending.read_rows(measured / "signoff" / "pending"))
    expected = dict(mismatch.misses(result))
    print("misses: " + ", ".join(expected))
    assert expected
    for key, reason in expected.items():
        assert rows[key] == reason
    assert not [key for key in rows if re.match(mismatch.miss_key(RESULT), key) and key not in expected]


def test_device_mc_deck_against_the_sweep(measured, tmp_path):
    # the nominal deck of checked steps must read the device stage's own VDD curve at those steps
    study = studies.load(measured / "axmis.toml")
    result = store.read(measured / "build" / "devices" / f"{RESULT}.json")
    checked = {}
    for row in result["devices"]:
        vg = row["curves"]["sat_coarse"][0]
        checked[row["name"]] = [vg[120], vg[165], vg[-1]]
    deck = mismatch.device_mc_deck(study, checked)
    deck = deck.replace("\n", "\n" + kit.header("sky130", study.corner)
                        + f".include {measured / devices.DEVICE_NETLIST}\n", 1)
    log, _ = Runner(tmp_path, "device_mc", jobs=1).run(deck, [], "device_mc")
    printed = figures(log)
    for row in result["devices"]:
        vg, current = row["curves"]["sat_coarse"]
        for number, index in enumerate((120, 165, len(vg) - 1), start=1):
            value = printed[f"idsat_{mismatch.figure_name(row['name'])}_s{number}"]
            print(f"{row['name']} at VG {vg[index]:.3f} V: deck {value:.6e} A, sweep {current[index]:.6e} A")
            assert value == pytest.approx(current[index], rel=1e-6)


def test_floor_is_the_spread_over_grid_phases(monkeypatch):
    # four phases of two devices whose Vth0 reads 0.700, 0.701, 0.703 and 0.700 V: the mean is 0.701 V,
    # the deviations -1, 0, 2, -1 mV, so the SD is sqrt(6e-6 / 3) = 1.41421 mV
    study = studies.load(ROOT / "axmis.toml")
    study = type(study)(study.path, dict(study.data, devices={"sizes": [["nfet", 0.42, 0.15], ["pfet", 0.42, 0.15]],
                                                               "unseen": []}))
    readings = [0.700, 0.701, 0.703, 0.700]

    def fake(study, record, ceff):
        value = readings[record]
        return [{"vth0": value, "dibl": 0.05, "rc": 0.4 + value}, {"vth0": 2 * value, "dibl": 0.05, "rc": 0.4}]

    monkeypatch.setattr(mismatch, "extract_sample", fake)
    floor = mismatch.floors(study, range(4), None)
    print(f"floors: {floor}")
    assert floor["nfet_w0.42_l0.15"]["vth0"] == pytest.approx(2 ** 0.5 * 1e-3, rel=1e-9)
    assert floor["nfet_w0.42_l0.15"]["rc"] == pytest.approx(2 ** 0.5 * 1e-3, rel=1e-9)
    assert floor["pfet_w0.42_l0.15"]["vth0"] == pytest.approx(2 * 2 ** 0.5 * 1e-3, rel=1e-9)
    assert floor["nfet_w0.42_l0.15"]["dibl"] == 0


@pytest.mark.parametrize("order", [("inside", "past"), ("past", "inside")], ids=["inside_first", "past_first"])
def test_corrected_misses_just_past_the_bound(order):
    # a corrected worst error of -20.00% stays in the model, -20.01% goes to the pending list, and a size whose
    # corrected form could not be made is listed with its message
    sizes = {"inside": {"worst": {"full": [-0.1, 0.9], "corrected": [-0.2, 0.95]}, "failed": {}},
             "past": {"worst": {"full": [-0.1, 0.9], "corrected": [-0.2001, 0.95]}, "failed": {}},
             "unmade": {"worst": {"full": [-0.1, 0.9]}, "failed": {"corrected": "a draw reads the nominal curve at "
                                                                                "VG = 2.140 V"}}}
    result = {"result": RESULT, "run": {"samples": 200, "seed_base": 100001}, "laws": [],
              "sizes": {name: sizes[name] for name in (*order, "unmade")}}
    rows = dict(mismatch.misses(result))
    print("\n".join(f"{key}  {reason}" for key, reason in rows.items()))
    assert list(rows) == [f"miss:sigma_id_corrected/{RESULT}/past", f"miss:sigma_id_corrected/{RESULT}/unmade"]
    assert rows[f"miss:sigma_id_corrected/{RESULT}/past"].startswith("corrected prediction off by -20.0% at "
                                                                    "VG = 0.95 V")
    assert rows[f"miss:sigma_id_corrected/{RESULT}/unmade"].startswith("corrected prediction not made (a draw reads")
    assert re.match(mismatch.miss_key(RESULT), f"miss:sigma_id_corrected/{RESULT}/past")
    assert not re.match(mismatch.miss_key(RESULT), "miss:sigma_id_corrected/sky130_tt_1p80v_125c/past")
