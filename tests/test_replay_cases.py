"""Replay post script on stored samples"""

import json
import re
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


def post_script(folder, entry, log, arguments=None, unset=()):
    """Run the post script as signoff does on a build of the case file and one strike log."""
    make_replay_cases.write_build(folder / "build", entry)
    run_folder = folder / "run"
    run_folder.mkdir()
    (run_folder / "run.log").write_text(log)
    environment = make_replay_cases.signoff_environment(entry, run_folder, make_replay_cases.ROOT)
    for name in unset:
        del environment[name]
    command = [sys.executable, "-m", "axmis.replay", *([entry["kit"]] if arguments is None else arguments)]
    done = subprocess.run(command, cwd=folder, capture_output=True, text=True, env=environment)
    print(f"{entry['kit']}, exit {done.returncode}:\n{done.stdout}{done.stderr}")
    return done


@pytest.mark.parametrize("kit, seed", SAMPLES)
def test_post_script_prints_the_figures_of_today(kit, seed, tmp_path):
    # The script prints 7 digits, so its lines must equal those of the commit that recorded them and the
    # numpy ratios formatted alike
    entry = ENTRIES[kit]
    done = post_script(tmp_path, entry, entry["logs"][seed])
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


def changed_line(name, value):
    return lambda log: re.sub(rf"^{name} = \S+$", f"{name} = {value}", log, count=1, flags=re.M)


def dropped_line(name):
    return lambda log: re.sub(rf"^{name} = \S+\n", "", log, count=1, flags=re.M)


def other_maps(entry):
    entry["maps"]["maps"]["nfet_w0.3_l0.13"]["coefficients"]["rc"][0] += 1e-3


# Each refusal of the post script with its exit code and its one line, as commit 24fd2f6 gave them except
# the draw beyond the span, whose message no longer names row 1 of a one-sample array
REFUSALS = {
    "sky130": [
        (dropped_line("qcrit_keeper_q0_fc"), None, (), 1, "the strike log gives no Qcrit of keeper_q0"),
        (dropped_line("delvto_keeper_q1_xnb"), None, (), 1, "the strike log gives no delvto of keeper_q1 xnb"),
        (changed_line("delvto_asym_q1_xpq", "1.2e-0x"), None, (), 1,
         "run.log line 9: delvto_asym_q1_xpq is not a number ('1.2e-0x')"),
        (changed_line("delvto_asym_q1_xpq", "inf"), None, (), 1, "run.log line 9: delvto_asym_q1_xpq is inf"),
        (changed_line("qcrit_latch_n0_fc", "0"), None, (), 1,
         "run.log line 56: qcrit_latch_n0_fc is 0 fC, and a Qcrit must be above 0"),
        (changed_line("delvto_keeper_q1_xpq", "0.5"), None, (), 1,
         "keeper_q1: pfet_w0.42_l0.15: delvto +0.5 V lies outside the table, -0.139985 to +0.139985 V"),
        (None, lambda entry: entry["model"]["cases"].clear(), (), 1,
         "the surrogate model holds no case, so there is nothing to replay"),
        (None, None, ("SIGNOFF_VDD",), 1, "SIGNOFF_VDD is not set, run the post script under signoff"),
    ],
    "ihp-sg13g2": [
        (dropped_line("qcrit_latch_n1_fc"), None, (), 1, "the strike log gives no Qcrit of latch_n1"),
        (dropped_line("factuo_latch_n0_xon"), None, (), 1, "run.log: the log gives no factuo_latch_n0_xon"),
        (changed_line("l_latch_n1_xtp", "nan"), None, (), 1, "run.log line 6: l_latch_n1_xtp is nan"),
        (changed_line("qcrit_latch_n1_fc", "-3.5"), None, (), 1,
         "run.log line 81: qcrit_latch_n1_fc is -3.5 fC, and a Qcrit must be above 0"),
        (changed_line("w_latch_n1_xtn", "0.9"), None, (), 1,
         "latch_n1 xtn: draw w = 0.9 lies +224999962.5000 kit sigmas from nominal, beyond the map's 6"),
        (None, other_maps, (), 1, "build/surrogate/model_sg13g2_tt_1p20v_24p85c.json: was fitted through other "
                                  "draw maps than build/maps/sg13g2_tt_1p20v_24p85c.json; run 'axmis surrogate' again"),
        (None, None, ("SIGNOFF_PROCESS",), 1, "SIGNOFF_PROCESS is not set, run the post script under signoff"),
        (None, None, ("SIGNOFF_TEMP",), 1, "SIGNOFF_TEMP is not set, run the post script under signoff"),
    ],
}


@pytest.mark.parametrize("kit, index", [(kit, index) for kit, rows in REFUSALS.items() for index in range(len(rows))])
def test_post_script_refuses_with_its_line_and_exit_code(kit, index, tmp_path):
    change_log, change_entry, unset, code, words = REFUSALS[kit][index]
    entry = json.loads(json.dumps(ENTRIES[kit]))
    if change_entry:
        change_entry(entry)
    seed = sorted(entry["logs"])[0]
    log = change_log(entry["logs"][seed]) if change_log else entry["logs"][seed]
    assert change_log is None or log != entry["logs"][seed]
    done = post_script(tmp_path, entry, log, unset=unset)
    assert (done.returncode, done.stdout, done.stderr) == (code, "", f"replay: {words}\n")


def test_post_script_without_one_kit_prints_its_usage(tmp_path):
    entry = ENTRIES["sky130"]
    done = post_script(tmp_path, entry, entry["logs"]["200151"], arguments=[])
    assert (done.returncode, done.stdout, done.stderr) == (2, "", "usage: python -m axmis.replay KIT\n")
