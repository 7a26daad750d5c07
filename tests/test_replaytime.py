"""Replay post script time"""

import json
import re
import subprocess
import sys

import pytest
from conftest import CASES, ROOT

from axmis import replaytime, store
from axmis.ngspice import RunError

sys.path.insert(0, str(CASES))
import make_replay_cases

STUDIES = {"sky130": "axmis.toml", "ihp-sg13g2": "axmis_sg13g2.toml"}
EXPECTED = json.loads(make_replay_cases.expected_path().read_text())["printed"]


def stored_sample(build, kit, seed=None, log=None):
    """A build of the kit's case file with one sample's strike log stored as the cell stage stores it."""
    entry = json.loads(make_replay_cases.case_path(kit).read_text())
    make_replay_cases.write_build(build, entry)
    seed = seed or sorted(entry["logs"])[0]
    path = build / "cellmc" / "results" / f"{entry['result']}-sample-{seed}-0123456789abcdef.json.gz"
    store.write(path, {"seed": int(seed), "log": entry["logs"][seed] if log is None else log})
    return entry, seed


def replay_time(build, kit, *options):
    command = [sys.executable, "-m", "axmis", "--study", STUDIES[kit], "--build", str(build), "replay-time", *options]
    done = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    print(f"exit {done.returncode}\n{done.stdout}{done.stderr}")
    return done


@pytest.mark.parametrize("kit", list(STUDIES))
def test_three_runs_print_each_time_the_median_and_the_ratios(kit, tmp_path):
    _, seed = stored_sample(tmp_path / "build", kit)
    done = replay_time(tmp_path / "build", kit, "--runs", "3")
    assert done.returncode == 0
    lines = done.stdout.splitlines()
    assert [re.fullmatch(r"replay-time: run (\d) of 3 \d+\.\d{3} s", line).group(1) for line in lines[1:4]] == [
        "1", "2", "3"]
    assert lines[4].startswith("replay-time: median ") and "of 3 runs" in lines[4]
    assert "\n".join(lines[5:]) + "\n" == EXPECTED[kit][seed]


def test_a_failing_post_script_fails_the_measurement(tmp_path):
    stored_sample(tmp_path / "build", "sky130", log="qcrit_keeper_q1_fc = 7.0\n")
    done = replay_time(tmp_path / "build", "sky130", "--runs", "3")
    assert done.returncode == 1
    assert "run 1: the post script ended with 1: replay: the strike log gives no delvto of keeper_q1 xpq" in done.stderr


def test_a_missing_or_doubled_sample_fails(tmp_path):
    build = tmp_path / "build"
    entry, seed = stored_sample(build, "ihp-sg13g2")
    done = replay_time(build, "ihp-sg13g2", "--runs", "1", "--seed", "400102")
    assert done.returncode == 1 and "no stored strike run of sg13g2_tt_1p20v_24p85c seed 400102" in done.stderr

    store.write(build / "cellmc" / "results" / f"{entry['result']}-sample-{seed}-fedcba9876543210.json.gz",
                {"log": entry["logs"][seed]})
    done = replay_time(build, "ihp-sg13g2", "--runs", "1")
    assert done.returncode == 1 and f"2 stored strike runs of sg13g2_tt_1p20v_24p85c seed {seed}" in done.stderr

    done = replay_time(build, "ihp-sg13g2", "--runs", "0")
    assert done.returncode == 1 and "--runs: must be 1 or more, not 0" in done.stderr


@pytest.mark.parametrize("median, within", [(0.1499, True), (0.15, True), (0.1501, False)])
def test_budget_just_inside_and_past(median, within):
    print(f"median {median} s: {'within' if replaytime.within_budget(median) else 'past'} the budget")
    assert replaytime.within_budget(median) is within


@pytest.mark.parametrize("stdout, words", [
    ("replay_latch_n1 = 0.1\n", "one replay line a case of latch_n1, latch_n0"),
    ("replay_latch_n0 = 0.1\nreplay_latch_n1 = 0.2\n", "one replay line a case"),
    ("replay_latch_n1 = 0.1\nreplay_latch_n0 = 0.2\nreplay: late\n", "one replay line a case"),
])
def test_output_without_a_line_a_case_fails(stdout, words):
    done = subprocess.CompletedProcess([], 0, stdout, "")
    with pytest.raises(RunError, match=words) as error:
        replaytime.checked_output(done, ["latch_n1", "latch_n0"], "run 1")
    print(error.value)
