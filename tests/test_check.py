"""Bench device_check"""

import pytest

from axmis import check, devices, kit

CORNER = {"name": "tt", "process": "tt", "vdd": 1.8, "temp": 24.85}


@pytest.fixture
def bench(tmp_path, monkeypatch, study_copy):
    """A signoff-like environment with a study of two nfets, the long one second."""
    study = study_copy(tmp_path, [("nfet", 0.42, 0.15), ("nfet", 0.42, 15.0)])
    header = tmp_path / "header.sp"
    header.write_text(kit.header("sky130", CORNER, seed=1))
    netlist = tmp_path / "netlist.sp"
    # signoff writes its netlist file with no newline after the last line
    netlist.write_text(f'.include "{devices.ROOT / devices.DEVICE_NETLIST}"')
    for name, value in (("SIGNOFF_HEADER", header), ("SIGNOFF_NETLIST", netlist), ("SIGNOFF_DIR", tmp_path / "run"),
                        ("SIGNOFF_PROCESS", "tt"), ("SIGNOFF_VDD", "1.8"), ("SIGNOFF_TEMP", "24.85")):
        monkeypatch.setenv(name, str(value))
    return study, netlist


def test_prints_differences(bench, capsys):
    study, _ = bench
    assert check.main(str(study)) == 0
    lines = capsys.readouterr().out.splitlines()
    figures = [line.split(" = ") for line in lines if " = " in line and not line.startswith("*")]
    print("\n".join(lines))

    # two devices give two differences each, and the 15 um device its weak-inversion DIBL
    names = [name for name, _ in figures]
    assert names.count("dvth0") == 2 and names.count("dibl_long") == 1
    assert names.count("ddibl_nfet_w0p42_l0p15") == 1 and names.count("ddibl_nfet_w0p42_l15") == 1
    assert len(names) == 5
    for name, value in figures:
        assert float(value) < (0.005 if name == "dibl_long" else 1e-6)


def test_fails_without_signoff(bench, monkeypatch):
    study, _ = bench
    monkeypatch.delenv("SIGNOFF_HEADER")
    print("device_check without SIGNOFF_HEADER")
    with pytest.raises(SystemExit, match="SIGNOFF_HEADER is not set"):
        check.main(str(study))


def test_fails_on_a_failed_simulation(bench):
    study, netlist = bench
    netlist.write_text("* no device handles\n")
    print("device_check with a netlist that lacks nfet_01v8")
    with pytest.raises(SystemExit, match="ngspice failed"):
        check.main(str(study))
