"""Replay post script on stored samples"""

import json
import subprocess
import sys

import numpy as np
import pytest
from conftest import CASES

from axmis import cellmc, evaluation, mapfeatures, regression, replay

sys.path.insert(0, str(CASES))
import make_replay_cases

ENTRIES = {kit: json.loads(make_replay_cases.case_path(kit).read_text()) for kit in make_replay_cases.KITS}
EXPECTED = json.loads(make_replay_cases.expected_path().read_text())
SAMPLES = [(kit, seed) for kit, entry in ENTRIES.items() for seed in entry["logs"]]


def numpy_ratios(entry, log):
    """The replay ratio of every case of the model in one log, through the numpy modules of the stages."""
    found = {}
    for case, written in entry["model"]["cases"].items():
        transistors = [tuple(pair) for pair in written["transistors"]]
        if entry["kit"] in replay.MAP_KITS:
            printed, qcrit = replay.read_draw_log(log)
            draws = evaluation.read_draws(printed, case, transistors, "run.log")
            features = mapfeatures.features(entry["maps"]["maps"], transistors, draws, case)
        else:
            printed, qcrit = replay.read_log(log)
            delvto = {instance: printed[f"delvto_{case}_{instance}"] for instance, _ in transistors}
            features = np.array([cellmc.feature_row(entry["tables"], transistors, delvto)])
        predicted = regression.evaluate(written["coefficients"], features)[0]
        found[case] = float(regression.replay_ratio(predicted, qcrit[case]))
    return found


def script_ratios(entry, log):
    if entry["kit"] in replay.MAP_KITS:
        return replay.map_ratios({"cases": entry["model"]["cases"], "maps": entry["maps"]["maps"]}, log)
    return replay.ratios({"cases": entry["model"]["cases"], "tables": entry["tables"]}, log)


@pytest.mark.parametrize("kit, seed", SAMPLES)
def test_script_ratios_hold_against_numpy(kit, seed):
    entry = ENTRIES[kit]
    found = script_ratios(entry, entry["logs"][seed])
    expected = numpy_ratios(entry, entry["logs"][seed])
    print(f"{kit} seed {seed}: " + ", ".join(f"{case} {found[case]:.15g} (numpy {expected[case]:.15g})"
                                             for case in expected))
    assert list(found) == list(expected)
    for case, ratio in expected.items():
        assert found[case] == pytest.approx(ratio, rel=1e-9, abs=0)


@pytest.mark.parametrize("kit, seed", SAMPLES)
def test_post_script_prints_the_figures_of_today(kit, seed, tmp_path):
    # The script prints 7 digits, so its lines must equal those of the commit that recorded them and the
    # numpy ratios formatted alike
    entry = ENTRIES[kit]
    make_replay_cases.write_build(tmp_path / "build", entry)
    run_folder = tmp_path / "run"
    run_folder.mkdir()
    (run_folder / "run.log").write_text(entry["logs"][seed])
    done = subprocess.run([sys.executable, "-m", "axmis.replay", kit], cwd=tmp_path, capture_output=True, text=True,
                          env=make_replay_cases.signoff_environment(entry, run_folder, make_replay_cases.ROOT))
    print(f"{kit} seed {seed}, exit {done.returncode}:\n{done.stdout}{done.stderr}")
    assert done.returncode == 0 and done.stderr == ""
    assert done.stdout == EXPECTED["printed"][kit][seed]
    numpy_lines = "".join(f"replay_{case} = {ratio:.6e}\n"
                          for case, ratio in numpy_ratios(entry, entry["logs"][seed]).items())
    assert done.stdout == numpy_lines


def test_cases_name_their_run():
    for kit, entry in ENTRIES.items():
        print(f"{kit}: {entry['source']}")
        assert "make_replay_cases.py" in entry["source"] and entry["model"]["run"]["commit"] in entry["source"]
        assert set(EXPECTED["printed"][kit]) == set(entry["logs"]) and len(entry["logs"]) == 3
    print(f"expected: {EXPECTED['source']}")
    assert EXPECTED["commit"] in EXPECTED["source"]
