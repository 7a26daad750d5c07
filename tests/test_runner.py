"""Runner and kit tests"""

import os
import re
from pathlib import Path

import pytest

from axmis import extract, kit, ngspice
from axmis.kit import KitError
from axmis.ngspice import RunError, Runner

DIVIDER = """* Resistor divider
V1 a 0 1
R1 a b 1k
R2 b 0 3k
.control
set noaskquit
set wr_singlescale
set wr_vecnames
dc V1 0 1 0.25
wrdata out.txt v(b)
{extra}
.endc
.end
"""

CORNER = {"name": "tt", "process": "tt", "vdd": 1.8, "temp": 24.85}


def check_failure(error, build, label):
    """The failed run is kept under build/failed and its path is in the message."""
    kept = build / "failed" / f"tiny-{label}"
    print(f"{label}: {error}")
    assert str(kept) in str(error)
    assert (kept / "deck.sp").is_file()
    assert (kept / "run.log").is_file()
    return kept


# Failed runs

def test_error_line_fails_run(tmp_path):
    runner = Runner(tmp_path, "tiny", jobs=1)
    deck = DIVIDER.format(extra="let x = nosuchvector")
    with pytest.raises(RunError) as error:
        runner.run(deck, ["out.txt"], "vector")
    kept = check_failure(error.value, tmp_path, "vector")
    assert "nosuchvector" in (kept / "run.log").read_text()
    assert (kept / "deck.sp").read_text() == deck


def test_failed_measure_fails_run(tmp_path):
    runner = Runner(tmp_path, "tiny", jobs=1)
    with pytest.raises(RunError) as error:
        runner.run(DIVIDER.format(extra="meas dc vb find v(b) at=2"), ["out.txt"], "measure")
    check_failure(error.value, tmp_path, "measure")


def test_unknown_command_fails_run(tmp_path):
    # ngspice reports a misspelled control command on stderr without the word "error" and
    # carries on, so a misspelled alter would leave the bias unchanged
    runner = Runner(tmp_path, "tiny", jobs=1)
    print("running a deck with the misspelled command altr")
    with pytest.raises(RunError) as error:
        runner.run(DIVIDER.format(extra="altr V1 dc = 2"), ["out.txt"], "command")
    check_failure(error.value, tmp_path, "command")


def test_missing_output_fails_run(tmp_path):
    runner = Runner(tmp_path, "tiny", jobs=1)
    with pytest.raises(RunError) as error:
        runner.run(DIVIDER.format(extra=""), ["out.txt", "missing.txt"], "output")
    check_failure(error.value, tmp_path, "output")
    assert "missing.txt" in str(error.value)


# Good run and its cache

def test_good_run_and_cached_rerun(tmp_path, monkeypatch):
    runner = Runner(tmp_path, "tiny", jobs=1)
    deck = DIVIDER.format(extra="")
    record = runner.run_cached(deck, ["out.txt"], "divider")
    names, data = extract.read_sweep(record["outputs"]["out.txt"], "out.txt")
    print(f"divider: {names}, v(b) {data[:, 1].tolist()}")
    assert names == ["v-sweep", "v(b)"]
    assert data[:, 1].tolist() == pytest.approx((0.75 * data[:, 0]).tolist(), abs=1e-9)
    assert not (tmp_path / "failed").exists()

    # rerun with ngspice out of reach
    deck_file = tmp_path / "runs" / "tiny" / "0" / "deck.sp"
    stamp = deck_file.stat().st_mtime_ns

    def refuse(*args, **kwargs):
        raise AssertionError("ngspice was started for a stored result")

    monkeypatch.setattr(ngspice.subprocess, "run", refuse)
    again = runner.run_cached(deck, ["out.txt"], "divider")
    print(f"cached rerun: key {again['key']}, same record {again == record}")
    assert again == record
    assert deck_file.stat().st_mtime_ns == stamp


def test_changed_deck_is_rerun(tmp_path):
    runner = Runner(tmp_path, "tiny", jobs=1)
    first = runner.run_cached(DIVIDER.format(extra=""), ["out.txt"], "divider")
    second = runner.run_cached(DIVIDER.format(extra="").replace("R2 b 0 3k", "R2 b 0 1k"), ["out.txt"], "divider")
    names, data = extract.read_sweep(second["outputs"]["out.txt"])
    stored = sorted(path.name for path in (tmp_path / "tiny" / "results").iterdir())
    print(f"changed deck: keys {first['key']} and {second['key']}, stored {stored}")
    assert first["key"] != second["key"]
    assert data[-1, 1] == pytest.approx(0.5)
    assert len(stored) == 2


# Version

def test_check_version_passes():
    path = ngspice.check_version()
    print(f"ngspice: {path}")
    assert Path(path).name == "ngspice"


def test_check_version_names_other_version(tmp_path):
    fake = tmp_path / "ngspice"
    fake.write_text("#!/bin/sh\necho '******'\necho '** ngspice-44 : Circuit level simulation program'\n")
    fake.chmod(0o755)
    with pytest.raises(RunError) as error:
        ngspice.check_version(str(fake))
    print(f"other version: {error.value}")
    assert "ngspice-44" in str(error.value)


# Kit header

def included(header):
    return [Path(match) for match in re.findall(r"^\.include\s+(\S+)$", header, re.M)]


def test_unknown_kit_raises():
    with pytest.raises(KitError) as error:
        kit.header("nokit", CORNER)
    print(f"nokit: {error.value}")
    assert "nokit" in str(error.value)


def test_header_of_corner():
    header = kit.header("sky130", CORNER)
    paths = included(header)
    print(f"tt header: {len(paths)} includes, .temp line {re.findall(r'^[.]temp.*$', header, re.M)}")
    assert paths
    assert all(path.is_file() for path in paths)
    assert all(str(path).startswith(os.environ["PDK_ROOT"]) for path in paths)
    assert re.search(r"^\.temp 24\.85$", header, re.M)
    assert re.search(r"^\.param MC_MM_SWITCH=0$", header, re.M)
    assert ".lib" not in header
    assert "seed" not in header


def test_header_with_mismatch_and_seed():
    header = kit.header("sky130", CORNER, seed=100001, mismatch=True)
    paths = included(header)
    switch = re.findall(r"MC_MM_SWITCH=\d", header)
    print(f"tt_mm header: {len(paths)} includes, switch {switch}")
    assert all(path.is_file() for path in paths)
    assert re.search(r"^\.param MC_MM_SWITCH=1$", header, re.M)
    assert re.search(r"^\.option seed=100001$", header, re.M)
    assert header.index(".option seed") < header.index(".temp")


def test_overrides_follow_template_order():
    text = kit.overrides(vdd=1.8, vdlin=0.01, decades=2)
    print(f"overrides: {text!r}")
    assert text == ".param vdd=1.8\n.param vdlin=0.01\n.param decades=2\n"


def test_stale_output_is_not_taken(tmp_path):
    # an output left in the folder by an earlier run must not stand in for one this run never wrote
    folder = tmp_path / "run"
    folder.mkdir()
    (folder / "missing.txt").write_text("v-sweep v(b)\n0 0\n1 1\n2 2\n")
    with pytest.raises(RunError, match="missing output missing.txt") as error:
        ngspice.run_in(folder, DIVIDER.format(extra=""), ["out.txt", "missing.txt"])
    print(f"stale output: {error.value}")


# Seeds past ngspice's range

@pytest.mark.parametrize("seed, fails", [(2147483647, False), (2147483648, True)])
def test_seed_past_the_range_fails_the_run(tmp_path, seed, fails):
    # ngspice skips the larger seed with a warning and draws at random, which must not pass for a sample
    deck = DIVIDER.format(extra="").replace("V1 a 0 1\n", f".option seed={seed}\nV1 a 0 1\n")
    runner = Runner(tmp_path, "tiny", jobs=1)
    if fails:
        with pytest.raises(RunError, match="Cannot convert 'option seed=2147483648'") as error:
            runner.run(deck, ["out.txt"], "seed")
        check_failure(error.value, tmp_path, "seed")
    else:
        log, _ = runner.run(deck, ["out.txt"], "seed")
        print(f"seed {seed}: ran, {len(log.splitlines())} log lines")


@pytest.mark.parametrize("seed", [2147483648, 0, -1, 1.5, True])
def test_header_refuses_a_seed_out_of_range(seed):
    with pytest.raises(KitError, match="ngspice takes a seed from 1 to 2147483647") as error:
        kit.header("sky130", CORNER, seed=seed, mismatch=True)
    print(f"seed {seed!r}: {error.value}")
    assert ".option seed=2147483647" in kit.header("sky130", CORNER, seed=2147483647, mismatch=True)
