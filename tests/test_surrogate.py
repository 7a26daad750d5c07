"""Surrogate stage on a made-up cell Monte Carlo"""

import copy
import os
import re
import subprocess
import sys

import numpy as np
import pytest
from conftest import ROOT, copy_project

from axmis import (cellmc, mismatch, pending, predict, regression, replay, spec, store, strike, study as studies,
                   surrogate)
from axmis.study import Device

SAMPLES = 60
TRAINING = 40
MISMATCH_SAMPLES = 200
RESULT = "sky130_tt_1p80v_24p85c"
MISMATCH_RUN = {"command": "made up", "samples": MISMATCH_SAMPLES}

# Made-up nominal Qcrit of each case in fC, in the template's case order
NOMINAL = dict(zip(("keeper_q1", "keeper_q0", "asym_q1", "asym_qb1", "sram6t_q1", "sram6t_q0", "latch_n1", "latch_n0"),
                   (7.0, 15.0, 14.0, 8.0, 9.0, 32.0, 8.5, 13.0)))

# Each transistor's Qcrit slope in fC per volt of Vth0, different for every instance of a case
SLOPES = (3.0, -2.0, 1.5, -1.0, 0.8, -0.6, 0.5, -0.4, 0.3, -0.2)


def cut_study(project):
    # clear the misses of signoff's goals, which name cases of the default study and not of the made-up data
    pending.replace_rows(project / pending.LIST, r"miss:signoff/", [])
    text = (project / "axmis.toml").read_text()
    text = text.replace("samples = 200\ntraining = 150", f"samples = {SAMPLES}\ntraining = {TRAINING}")
    (project / "axmis.toml").write_text(text)
    loaded = studies.load(project / "axmis.toml").at("tt")
    assert loaded.data["cells"]["training"] == TRAINING and loaded.result == RESULT
    return loaded


# Fitted pipelines of this module's stage runs, keyed by their exact inputs
FITS = {}


def fit_once(features, qcrit, degree, seed=0):
    """regression.fit, run once for each exact set of inputs and handed out as a copy.

    The stage runs of this module fit the same made-up samples again and again, and a fit is deterministic,
    so a repeated fit takes the pipeline of the first.
    """
    key = tuple((array.shape, array.tobytes()) for array in (np.asarray(features, float), np.asarray(qcrit, float)))
    key += (degree, seed)
    if key not in FITS:
        FITS[key] = regression.fit(features, qcrit, degree, seed)
    return copy.deepcopy(FITS[key])


def cut_stage(patch):
    # cut the resampling of the intervals, which test_intervals_hold_the_full_sample_values holds at the
    # stage's own counts
    patch.setattr(surrogate, "RESAMPLES", 40)
    patch.setattr(surrogate, "RESAMPLE_DRAWS", 1000)
    patch.setattr(surrogate, "MONTE_CARLO_RESAMPLES", 200)

    # share repeated fits
    patch.setattr(surrogate, "fit", fit_once)


@pytest.fixture
def study(project, monkeypatch):
    cut_stage(monkeypatch)
    return cut_study(project)


def signoff_corner(folder):
    """The variables that signoff sets for a post script at the default corner."""
    return {"SIGNOFF_DIR": str(folder), "SIGNOFF_CORNER": "tt", "SIGNOFF_PROCESS": "tt", "SIGNOFF_VDD": "1.8",
            "SIGNOFF_TEMP": "24.85"}


def made_table():
    """A delvto table of every cell size whose three parameters are straight lines of delvto."""
    table = {}
    for kind, width, length in cellmc.CELL_SIZES:
        sigma = cellmc.kit_sigma(kind, width, length)
        delvto = np.linspace(-6 * sigma, 6 * sigma, 41)
        sign = 1 if kind == "nfet" else -1
        table[Device(kind, width, length).name] = {
            "kind": kind, "width": width, "length": length, "kit_sigma": sigma, "delvto": delvto.tolist(),
            "vth0": (0.7 + sign * delvto).tolist(), "dibl": (0.05 + 0.01 * delvto).tolist(),
            "rc": (0.5 + sign * 0.4 * delvto).tolist()}
    return table


def qcrit_of(case, table, delvto, nominal):
    """Made-up Qcrit: nominal plus each transistor's slope times its Vth0 shift."""
    value = nominal
    for (instance, size), slope in zip(surrogate.case_transistors(case), SLOPES):
        shift = cellmc.lookup(table, size, delvto[instance])["vth0"] - cellmc.lookup(table, size, 0.0)["vth0"]
        value += slope * shift
    return value


def samples_of(size, count, seed):
    """Per-sample parameters whose mean, SD and correlation are exactly those of a size of the model."""
    mean = np.array([size["mean"][name] for name in mismatch.PARAMETERS])
    sd = np.array([size["cov"][name] for name in mismatch.PARAMETERS]) * np.abs(mean)
    target = np.linalg.cholesky(sd[:, None] * np.array(size["correlation"]) * sd[None, :])

    # whiten a normal draw, then give it the model's moments
    drawn = np.random.default_rng(seed).standard_normal((count, 3))
    drawn -= drawn.mean(axis=0)
    white = drawn @ np.linalg.inv(np.linalg.cholesky(np.cov(drawn.T, ddof=1))).T
    return mean + white @ target.T


def made_build(build, table, exchange=None, spread=None, bump=None):
    """Cell results, delvto tables and a mismatch model that agree with the made-up Qcrit.

    spread widens the cell Monte Carlo's delvto draws of a case by a factor, so the case's Qcrit follows the
    surrogate in every sample while its sigma_Qcrit lies apart from the mismatch model's prediction. bump moves
    the Qcrit of a case in the last sample, which the fit never sees, by a factor.
    """
    generator = np.random.default_rng(5)
    every = strike.cases()
    spread = spread or {}
    samples = []
    for seed in range(SAMPLES):
        entry = {"seed": seed, "qcrit_fc": {}, "delvto": {}}
        for case in every:
            scale = spread.get(case.name, 1.0)
            delvto = {instance: scale * float(generator.normal(0, table[size]["kit_sigma"]))
                      for instance, size in surrogate.case_transistors(case)}
            entry["delvto"][case.name] = delvto
            entry["qcrit_fc"][case.name] = qcrit_of(case, table, delvto, NOMINAL[case.name])
        samples.append(entry)
    if bump:
        samples[-1]["qcrit_fc"][bump[0]] *= bump[1]

    # simulated +2 sigma changes, with two transistors' changes exchanged where asked
    attribution = {}
    for case in every:
        changes = {}
        for instance, size in surrogate.case_transistors(case):
            delvto = {name: 0.0 for name, _ in surrogate.case_transistors(case)}
            delvto[instance] = 2 * table[size]["kit_sigma"]
            changes[instance] = {"change_fc": qcrit_of(case, table, delvto, NOMINAL[case.name]) - NOMINAL[case.name]}
        if exchange and case.name == exchange[0]:
            first, second = exchange[1]
            changes[first], changes[second] = changes[second], changes[first]
        attribution[case.name] = changes
    store.write(cellmc.result_path(build, RESULT), {"run": {"command": "made up"}, "montecarlo": samples,
                                                     "attribution": attribution,
                                                     "nominal": {case.name: NOMINAL[case.name] for case in every}})
    store.write(cellmc.table_path(build, RESULT), table)

    # a mismatch model whose parameters follow delvto, with correlations of magnitude just below 1 and the
    # table's signs (a pfet's DIBL falls as its Vth0 rises)
    sizes = {}
    for name, entry in table.items():
        sigma = entry["kit_sigma"]
        sign = 1 if entry["kind"] == "nfet" else -1
        mean = {"vth0": 0.7, "dibl": 0.05, "rc": 0.5}
        near = 0.9999
        sizes[name] = {"mean": mean, "cov": {"vth0": sigma / 0.7, "dibl": 0.01 * sigma / 0.05,
                                             "rc": 0.4 * sigma / 0.5},
                       "correlation": [[1.0, sign * near, near], [sign * near, 1.0, sign * near],
                                       [near, sign * near, 1.0]]}
    store.write(mismatch.model_path(build, RESULT), {"run": MISMATCH_RUN, "sizes": sizes})

    # the mismatch samples behind that model
    per_sample = {}
    for index, (name, size) in enumerate(sizes.items()):
        values = samples_of(size, MISMATCH_SAMPLES, 10 + index)
        per_sample[name] = {parameter: values[:, column].tolist()
                            for column, parameter in enumerate(mismatch.PARAMETERS)}
    store.write(mismatch.result_path(build, RESULT), {"run": MISMATCH_RUN, "per_sample": per_sample})


@pytest.fixture(scope="module")
def fitted(tmp_path_factory):
    """A project copy whose made-up build has been through the surrogate stage, and the stage's result.

    The stage runs here once, and every test that takes it works on a copy of its own.
    """
    project = copy_project(tmp_path_factory.mktemp("fitted") / "project")
    with pytest.MonkeyPatch.context() as patch:
        patch.chdir(project)
        cut_stage(patch)
        loaded = cut_study(project)
        made_build(project / "build", made_table())
        print("running the surrogate stage on the made-up build once for the module")
        result = surrogate.run(loaded, project / "build", project)
    return {"project": project, "result": result}


@pytest.fixture
def replayed(fitted, tmp_path, monkeypatch):
    """A copy of the project that the surrogate stage ran on, made the current folder, and the stage's result."""
    project = copy_project(tmp_path / "project", fitted["project"], "build")
    monkeypatch.chdir(project)
    return project, copy.deepcopy(fitted["result"])


def test_stage_writes_a_linear_model_and_replays_it(replayed):
    project, result = replayed
    written = store.read(surrogate.model_path(project / "build", RESULT))["cases"]
    for name, entry in result["cases"].items():
        print(f"{name}: degree {entry['degree']}, worst replay {max(entry['replay']):.2e}, worst attribution "
              f"{max(entry['attribution']):.2e}, sigma {entry['predicted']['full']:.4f} against {entry['sigma_mc']:.4f}")
        assert entry["written"] and entry["sigma_written"] and written[name]["sigma_written"] is True
        assert entry["degree"] == 1
        assert max(entry["replay"]) < 0.05 and max(entry["attribution"]) < 0.05
        assert entry["predicted"]["full"] == pytest.approx(entry["sigma_mc"], rel=0.2)


def test_post_script_replays_as_the_stage(replayed, tmp_path):
    # a strike log of the last made-up sample, through the post script, must give the stage's ratios
    project, result = replayed
    sample = store.read(cellmc.result_path(project / "build", RESULT))["montecarlo"][-1]
    lines = [f"qcrit_{case}_fc = {value!r}" for case, value in sample["qcrit_fc"].items()]
    lines += [f"delvto_{case}_{instance} = {value!r}" for case, values in sample["delvto"].items()
              for instance, value in values.items()]
    (tmp_path / "run.log").write_text("\n".join(lines) + "\n")
    run = subprocess.run([sys.executable, "-m", "axmis.replay", "sky130"], cwd=project, capture_output=True, text=True,
                         env=dict(os.environ, PYTHONPATH=str(ROOT), **signoff_corner(tmp_path)))
    print(run.stdout, run.stderr)
    assert run.returncode == 0
    printed = dict(line.split(" = ") for line in run.stdout.splitlines())
    for name, entry in result["cases"].items():
        assert float(printed[f"replay_{name}"]) == pytest.approx(entry["replay"][-1], rel=1e-9, abs=1e-12)


def test_post_script_fails_on_a_missing_delvto(replayed, tmp_path):
    project, _ = replayed
    (tmp_path / "run.log").write_text("qcrit_keeper_q1_fc = 7.0\n")
    run = subprocess.run([sys.executable, "-m", "axmis.replay", "sky130"], cwd=project, capture_output=True, text=True,
                         env=dict(os.environ, PYTHONPATH=str(ROOT), **signoff_corner(tmp_path)))
    print(run.stderr)
    assert run.returncode == 1
    assert run.stderr == "replay: the strike log gives no delvto of keeper_q1 xpq\n"


@pytest.mark.parametrize("log, words", [
    ("qcrit_keeper_q1_fc = 7.0\ndelvto_keeper_q1_xpq = 1.2e-0x\n",
     "run.log line 2: delvto_keeper_q1_xpq is not a number ('1.2e-0x')"),
    ("delvto_keeper_q1_xpq = 0.001\nqcrit_keeper_q1_fc = 0.0\n",
     "run.log line 2: qcrit_keeper_q1_fc is 0 fC, and a Qcrit must be above 0"),
    ("qcrit_keeper_q1_fc = -7.0\n", "run.log line 1: qcrit_keeper_q1_fc is -7 fC"),
    ("qcrit_keeper_q1_fc = nan\n", "run.log line 1: qcrit_keeper_q1_fc is nan")])
def test_post_script_refuses_a_garbled_log(log, words):
    with pytest.raises(ValueError) as error:
        replay.read_log(log)
    print(f"{log!r}: {error.value}")
    assert str(error.value).startswith(words)


def test_post_script_refuses_a_model_of_no_case():
    with pytest.raises(ValueError, match="holds no case") as error:
        replay.ratios({"cases": {}, "tables": made_table()}, "qcrit_keeper_q1_fc = 7.0\n")
    print(f"no case: {error.value}")


def test_exchanged_transistors_fail_attribution(study, project):
    # the simulated changes of keeper_q1's two pull-downs exchanged, as a twin wired to the wrong
    # transistor would give, must fail the attribution bound and leave the case out
    made_build(project / "build", made_table(), exchange=("keeper_q1", ("xnq", "xnb")))
    result = surrogate.run(study, project / "build", project)
    entry = result["cases"]["keeper_q1"]
    print(f"keeper_q1 with xnq and xnb exchanged: attribution {np.round(entry['attribution'], 2).tolist()}, "
          f"degrees {entry['degrees']}")
    assert not entry["written"] and entry["degree"] == 2
    assert max(entry["attribution"]) > 1
    rows = dict(pending.read_rows(project / "signoff" / "pending"))
    assert f"miss:surrogate/{RESULT}/keeper_q1" in rows
    assert "keeper_q1" not in store.read(surrogate.model_path(project / "build", RESULT))["cases"]
    assert all(entry["written"] for name, entry in result["cases"].items() if name != "keeper_q1")


def test_surrogate_is_taken_with_its_own_cell_monte_carlo(replayed):
    project, _ = replayed
    model_path = surrogate.model_path(project / "build", RESULT)
    cell_path = cellmc.result_path(project / "build", RESULT)
    model, cell_result = store.read(model_path), store.read(cell_path)
    surrogate.check_same_run(model, cell_result, model_path, cell_path)

    # one sample fewer, from the same command and commit, is another cell Monte Carlo
    cell_result["montecarlo"] = cell_result["montecarlo"][1:]
    with pytest.raises(store.StoreError, match="made from another cell Monte Carlo") as error:
        surrogate.check_same_run(model, cell_result, model_path, cell_path)
    print(f"one sample fewer: {error.value}")
    del model["run"]["cell_checksum"]
    with pytest.raises(store.StoreError, match="names no cell Monte Carlo"):
        surrogate.check_same_run(model, store.read(cell_path), model_path, cell_path)


def test_intervals_hold_the_full_sample_values(project):
    # keeper_q1 at the stage's own counts: the predicted sigma_Qcrit of 20000 draws from the model lies in the
    # interval from the mismatch samples, and the Monte Carlo sigma_Qcrit in the interval from the cell samples
    loaded = cut_study(project)
    table = made_table()
    made_build(project / "build", table)
    cell_result = store.read(cellmc.result_path(project / "build", RESULT))
    model = store.read(mismatch.model_path(project / "build", RESULT))
    per_sample, count = surrogate.per_sample_parameters(project / "build", RESULT, model)
    assert count == MISMATCH_SAMPLES
    case = next(case for case in strike.cases(project) if case.name == "keeper_q1")
    data = surrogate.case_inputs(loaded, case, cell_result, table, project)
    degree, fitted, _ = surrogate.fit_case(data)
    coefficients = fitted[degree][0]
    full = surrogate.predictions(coefficients, model["sizes"], data["transistors"])["full"]
    found = surrogate.sigma_intervals(coefficients, data["transistors"], per_sample, data["qcrit"])
    print(f"keeper_q1: predicted {full:.4f} fC in {found['predicted'][0]:.4f} to {found['predicted'][1]:.4f} fC, "
          f"Monte Carlo {data['sigma_mc']:.4f} fC in {found['monte_carlo'][0]:.4f} to {found['monte_carlo'][1]:.4f} fC")
    assert found["predicted"][0] < full < found["predicted"][1]
    assert found["monte_carlo"][0] < data["sigma_mc"] < found["monte_carlo"][1]

    # a size that the mismatch samples do not hold fails with its name
    del per_sample["pfet_w0.42_l0.15"]
    with pytest.raises(ValueError, match="the mismatch samples hold no pfet_w0.42_l0.15"):
        surrogate.sigma_intervals(coefficients, data["transistors"], per_sample, data["qcrit"])


@pytest.mark.parametrize("damage", ["other_run", "no_samples", "nan"])
def test_garbled_mismatch_samples_stop_the_stage(study, project, damage):
    made_build(project / "build", made_table())
    path = mismatch.result_path(project / "build", RESULT)
    result = store.read(path)
    if damage == "other_run":
        result["run"] = dict(result["run"], seed_base=300001)
    elif damage == "no_samples":
        del result["per_sample"]
    else:
        result["per_sample"]["nfet_w0.42_l0.15"]["rc"][3] = float("nan")
    store.write(path, result)
    with pytest.raises(store.StoreError) as error:
        surrogate.run(study, project / "build", project)
    print(f"{damage}: {error.value}")
    expected = {"other_run": "written by another run", "no_samples": "holds no per-sample parameters",
                "nan": "per-sample parameters of nfet_w0.42_l0.15: rc holds a value that is not finite"}[damage]
    assert expected in str(error.value)
    assert not surrogate.result_path(project / "build", RESULT).exists()


def predicted_figures(project, study, monkeypatch):
    """The surrogate figures of the predict bench on the made-up build, with the mismatch model's sizes standing
    in for the statistics that the bench redoes from the kept sweeps."""
    monkeypatch.setattr(mismatch, "summary", lambda entry: entry)
    sizes = store.read(mismatch.model_path(project / "build", RESULT))["sizes"]
    return predict.surrogate_figures(study, project / "build", sizes, project)


def replayed_ratios(project):
    """The post script's replay ratios of the last made-up sample, through the written model."""
    build = project / "build"
    sample = store.read(cellmc.result_path(build, RESULT))["montecarlo"][-1]
    lines = [f"qcrit_{case}_fc = {value!r}" for case, value in sample["qcrit_fc"].items()]
    lines += [f"delvto_{case}_{instance} = {value!r}" for case, values in sample["delvto"].items()
              for instance, value in values.items()]
    post = {"cases": store.read(surrogate.model_path(build, RESULT))["cases"],
            "tables": store.read(cellmc.table_path(build, RESULT))}
    return replay.ratios(post, "\n".join(lines) + "\n")


def test_case_that_missed_signoffs_goal_keeps_its_regression(study, project, monkeypatch):
    made_build(project / "build", made_table())
    path = project / pending.LIST
    pending.replace_rows(path, r"miss:signoff/", [(f"miss:signoff/{RESULT}/latch_n1",
                                                  "predicted +20.4% from signoff's Monte Carlo, a made-up row")])
    result = surrogate.run(study, project / "build", project)
    entry = result["cases"]["latch_n1"]
    print(f"latch_n1: written {entry['written']}, sigma written {entry['sigma_written']}, replay "
          f"{max(entry['replay']):.2e}, {entry['signoff_miss']}")
    assert entry["written"] and not entry["sigma_written"] and max(entry["replay"]) < 1
    assert abs(entry["sigma_error"]) <= spec.BOUND
    model = store.read(surrogate.model_path(project / "build", RESULT))["cases"]
    assert model["latch_n1"]["sigma_written"] is False
    assert all(model[name]["sigma_written"] for name in model if name != "latch_n1") and len(model) == len(NOMINAL)
    rows = dict(pending.read_rows(path))
    assert not [key for key in rows if re.match(surrogate.miss_key(RESULT), key)]
    assert rows[f"miss:signoff/{RESULT}/latch_n1"].startswith("predicted +20.4%")

    # the post script replays the case, and predict gives its attribution alone
    ratios = replayed_ratios(project)
    print(f"replayed: {sorted(ratios)}")
    assert sorted(ratios) == sorted(NOMINAL)
    assert ratios["latch_n1"] == pytest.approx(entry["replay"][-1], rel=1e-9, abs=1e-12)
    figures = predicted_figures(project, study, monkeypatch)
    print(f"predict: {sorted(figures)}")
    assert "sigma_qcrit_latch_n1" not in figures
    assert figures["attribution_latch_n1"] == pytest.approx(max(entry["attribution"]), rel=1e-9, abs=1e-12)
    for name, other in result["cases"].items():
        if name != "latch_n1":
            assert figures[f"sigma_qcrit_{name}"] == pytest.approx(other["predicted"]["full"], rel=1e-12)

    # a row that names no case stops the stage
    pending.replace_rows(path, r"miss:signoff/", [(f"miss:signoff/{RESULT}/nocase", "names no case of the deck")])
    with pytest.raises(pending.PendingError, match="nocase names no case"):
        surrogate.run(study, project / "build", project)


@pytest.mark.parametrize("name", ["keeper_q1", "latch_n0"], ids=["first_case", "last_case"])
def test_sigma_that_misses_own_monte_carlo_keeps_the_regression(study, project, monkeypatch, name):
    # the case's delvto drawn 1.5 times wider than the mismatch model's spread: its Qcrit follows the
    # surrogate in every sample, while the prediction lies about a third below the Monte Carlo
    made_build(project / "build", made_table(), spread={name: 1.5})
    result = surrogate.run(study, project / "build", project)
    entry = result["cases"][name]
    print(f"{name}: written {entry['written']}, sigma written {entry['sigma_written']}, replay "
          f"{max(entry['replay']):.2e}, attribution {max(entry['attribution']):.2e}, sigma {entry['sigma_error']:+.1%}")
    assert entry["written"] and not entry["sigma_written"]
    assert entry["sigma_error"] < -spec.BOUND
    assert max(entry["replay"]) < 1 and max(entry["attribution"]) < 1
    assert all(other["written"] and other["sigma_written"] for other_name, other in result["cases"].items()
               if other_name != name)
    model = store.read(surrogate.model_path(project / "build", RESULT))["cases"]
    assert model[name]["sigma_written"] is False and len(model) == len(NOMINAL)

    # the row names the predicted sigma alone
    rows = {key: reason for key, reason in pending.read_rows(project / pending.LIST)
            if re.match(surrogate.miss_key(RESULT), key)}
    print(rows)
    assert list(rows) == [f"miss:sigma_qcrit/{RESULT}/{name}"]
    reason = rows[f"miss:sigma_qcrit/{RESULT}/{name}"]
    assert reason == (f"predicted sigma_Qcrit {entry['predicted']['full']:.4f} fC lies {entry['sigma_error']:+.1%} "
                      f"from the project's Monte Carlo of {SAMPLES} samples ({entry['sigma_mc']:.4f} fC) against at "
                      "most 20%, so the predicted sigma_Qcrit is left out of the written model, axmis surrogate")
    assert "replay" not in reason and "attribution" not in reason

    # the post script replays it, and predict gives its attribution alone
    assert name in replayed_ratios(project)
    figures = predicted_figures(project, study, monkeypatch)
    assert f"sigma_qcrit_{name}" not in figures and f"attribution_{name}" in figures
    assert len([key for key in figures if key.startswith("sigma_qcrit_")]) == len(NOMINAL) - 1


def test_case_that_misses_replay_is_left_out_whole(study, project):
    # asym_q1's Qcrit 10% high in the last sample, which the fit never sees, gives a replay ratio of about 2
    made_build(project / "build", made_table(), bump=("asym_q1", 1.1))
    result = surrogate.run(study, project / "build", project)
    entry = result["cases"]["asym_q1"]
    print(f"asym_q1: written {entry['written']}, sigma written {entry['sigma_written']}, degrees {entry['degrees']}")
    assert not entry["written"] and not entry["sigma_written"]
    assert max(entry["replay"]) > 1 and entry["degree"] == 2
    model = store.read(surrogate.model_path(project / "build", RESULT))["cases"]
    assert "asym_q1" not in model and len(model) == len(NOMINAL) - 1
    assert "asym_q1" not in replayed_ratios(project)
    rows = {key: reason for key, reason in pending.read_rows(project / pending.LIST)
            if re.match(surrogate.miss_key(RESULT), key)}
    print(rows)
    assert list(rows) == [f"miss:surrogate/{RESULT}/asym_q1"]
    assert rows[f"miss:surrogate/{RESULT}/asym_q1"].startswith("degree 2 surrogate: worst replay ratio ")
    assert "so the case is left out of the written model" in rows[f"miss:surrogate/{RESULT}/asym_q1"]


def judged(study, project, factor, name="keeper_q1", left_out=None):
    """One case judged with its full prediction set to a factor of its Monte Carlo sigma_Qcrit."""
    table = made_table()
    made_build(project / "build", table)
    build = project / "build"
    cell_result = store.read(cellmc.result_path(build, RESULT))
    model = store.read(mismatch.model_path(build, RESULT))
    per_sample, _ = surrogate.per_sample_parameters(build, RESULT, model)
    case = next(case for case in strike.cases(project) if case.name == name)
    data = surrogate.case_inputs(study, case, cell_result, table, project)

    def predicted(coefficients):
        return {"full": factor * data["sigma_mc"], "reduced": data["sigma_mc"], "split": {}}

    return surrogate.judged_case(case, data, predicted, per_sample, left_out or {}, SAMPLES)


@pytest.mark.parametrize("factor, kept", [(1 + spec.BOUND - 1e-9, True), (1 + spec.BOUND + 1e-9, False),
                                          (1 - spec.BOUND + 1e-9, True), (1 - spec.BOUND - 1e-9, False)],
                         ids=["inside_high", "past_high", "inside_low", "past_low"])
def test_sigma_bound_just_inside_and_just_past(study, project, factor, kept):
    entry, model_entry = judged(study, project, factor)
    print(f"factor {factor!r}: sigma error {entry['sigma_error']!r}, sigma written {entry['sigma_written']}")
    assert entry["written"] and model_entry is not None
    assert entry["sigma_written"] is kept and model_entry["sigma_written"] is kept


def test_signoff_row_takes_the_sigma_of_a_case_that_passes(study, project):
    entry, model_entry = judged(study, project, 1.0, left_out={"keeper_q1": "a made-up row of three words"})
    assert entry["written"] and not entry["sigma_written"] and model_entry["sigma_written"] is False
    assert entry["signoff_miss"] == "a made-up row of three words"


def miss_entry(written, sigma_error, signoff_miss=None):
    """A result entry of a case for the pending rows alone."""
    return {"written": written, "sigma_written": written and abs(sigma_error) <= spec.BOUND and not signoff_miss,
            "degree": 1, "degrees": {"1": {"worst_replay": 0.2 if written else 1.4, "worst_attribution": 0.3}},
            "sigma_error": sigma_error, "predicted": {"full": 0.25 * (1 + sigma_error)}, "sigma_mc": 0.25,
            "unseen_qcrit": [9.0] * 50, "signoff_miss": signoff_miss}


@pytest.mark.parametrize("order", [("sram6t_q1", "asym_q1"), ("asym_q1", "sram6t_q1")],
                         ids=["sigma_first", "replay_first"])
def test_pending_rows_of_two_cases_in_both_orders(order):
    entries = {"sram6t_q1": miss_entry(True, 0.21), "asym_q1": miss_entry(False, 0.05),
               "keeper_q1": miss_entry(True, 0.0, signoff_miss="a made-up row of three words"),
               "latch_n1": miss_entry(True, -0.1)}
    result = {"result": RESULT, "training": 150, "cases": {name: entries[name] for name in order + ("keeper_q1",
                                                                                                    "latch_n1")}}
    rows = surrogate.misses(result)
    print("\n".join(f"{key} {reason}" for key, reason in rows))
    expected = {"sram6t_q1": f"miss:sigma_qcrit/{RESULT}/sram6t_q1", "asym_q1": f"miss:surrogate/{RESULT}/asym_q1"}
    assert [key for key, _ in rows] == [expected[name] for name in order]
    reasons = dict(rows)
    assert reasons[expected["sram6t_q1"]] == (
        "predicted sigma_Qcrit 0.3025 fC lies +21.0% from the project's Monte Carlo of 200 samples (0.2500 fC) "
        "against at most 20%, so the predicted sigma_Qcrit is left out of the written model, axmis surrogate")
    assert reasons[expected["asym_q1"]] == (
        "degree 1 surrogate: worst replay ratio 1.40 and worst attribution ratio 0.30 (at most 1), predicted "
        "sigma_Qcrit +5.0% against the project's Monte Carlo (at most 20%), so the case is left out of the written "
        "model, axmis surrogate")
    for key, _ in rows:
        assert re.match(surrogate.miss_key(RESULT), key) and pending.KEY.match(key)
    assert not re.match(surrogate.miss_key(RESULT), f"miss:sigma_qcrit/sky130_tt_1p80v_125c/sram6t_q1")


@pytest.mark.parametrize("flag", [None, "false"], ids=["missing", "not_a_bool"])
def test_model_case_without_the_sigma_verdict_stops_predict(replayed, monkeypatch, flag):
    project, _ = replayed
    path = surrogate.model_path(project / "build", RESULT)
    model = store.read(path)
    if flag is None:
        del model["cases"]["keeper_q1"]["sigma_written"]
    else:
        model["cases"]["keeper_q1"]["sigma_written"] = flag
    store.write(path, model)
    with pytest.raises(store.StoreError) as error:
        predicted_figures(project, cut_study(project), monkeypatch)
    print(f"{flag}: {error.value}")
    assert str(error.value) == (f"{path}: keeper_q1 does not say whether its predicted sigma_Qcrit is written; run "
                                "'axmis surrogate' again")
