"""SG13G2 device tests"""

import math
import re
from pathlib import Path

import numpy as np
import pytest

from axmis import devices, extract, kit, study as studies
from axmis.ngspice import figures, run_in
from axmis.reports.devices import devices_markdown

ROOT = Path(__file__).resolve().parent.parent
STUDIES = {"sky130": "axmis.toml", "ihp-sg13g2": "axmis_sg13g2.toml"}

# Gate frequency of the AC measurement of C_eff
FREQUENCY = 1e6


def load(root, kit_name):
    study = studies.load(root / STUDIES[kit_name])
    return study.at(study.corners[0]["name"])


def sweep_deck(header, netlist, handle):
    """Id-VG of one device at 10 mV and at VDD."""
    return ("* One device at two drain voltages\n" + header + netlist + f"""Vg g 0 0
Vd d 0 0.01
Vm d dm 0
X1 dm g 0 0 {handle} w=0.15 l=0.13
.control
set noaskquit
set wr_singlescale
set wr_vecnames
set numdgt=12
dc Vg -0.3 1.2 0.01
let ilin = i(vm)
wrdata lin.txt ilin
alter Vd dc = 1.2
dc Vg -0.3 1.2 0.01
let isat = i(vm)
wrdata sat.txt isat
.endc
.end
""")


# Written-out section

def test_written_section_matches_lib(root, tmp_path):
    study = load(root, "ihp-sg13g2")
    netlist = devices.own_netlist(root, study.kit)
    written = kit.header(study.kit, study.corner)
    library = (f".lib {kit.library_path(study.kit)} mos_{study.corner['process']}\n"
               f".temp {study.corner['temp']:g}\n.param vdd={study.corner['vdd']:g}\n")
    assert not re.search(r"^\s*\.lib\s", written, re.M | re.I) and ".include" in written

    currents = {}
    for name, header in (("written", written), ("lib", library)):
        print(f"sweeping sg13_nmos 0.15/0.13 with the {name} section")
        _, outputs = run_in(tmp_path / name, sweep_deck(header, netlist, "sg13_nmos"), ["lin.txt", "sat.txt"])
        currents[name] = np.concatenate([extract.read_sweep(outputs[output])[1][:, 1]
                                         for output in ("lin.txt", "sat.txt")])

    difference = np.abs(currents["written"] / currents["lib"] - 1)
    print(f"largest relative difference {difference.max():.3e} over {difference.size} points")
    assert np.all(currents["lib"] > 0)
    assert difference.max() < 1e-9


# C_eff against an AC measurement

def ac_deck(header, netlist, handle, kind, vg, width, lengths):
    """Gate capacitance to drain and source of two lengths at one gate voltage, from the AC currents."""
    sign = 1 if kind == "nfet" else -1
    lines = ["* Gate capacitance from the AC currents of drain and source", header + netlist,
             f"Vg g 0 dc {sign * vg:.6g} ac 1"]
    for index, length in enumerate(lengths, start=1):
        lines += [f"Vd{index} d{index} 0 0", f"Vs{index} s{index} 0 0",
                  f"X{index} d{index} g s{index} 0 {handle} w={width:g} l={length:g}"]
    lines += [".control", "set noaskquit", "set numdgt=12", f"ac lin 1 {FREQUENCY:g} {FREQUENCY:g}"]
    for index in (1, 2):
        lines += [f"let cap{index} = abs(imag(i(vd{index}) + i(vs{index}))) / (2 * pi * {FREQUENCY:g})",
                  f"print cap{index}"]
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


@pytest.fixture(scope="module", params=["sky130", "ihp-sg13g2"])
def ceff_run(request, tmp_path_factory):
    """The C_eff deck of a kit, run once."""
    root = ROOT
    study = load(root, request.param)
    folder = tmp_path_factory.mktemp(f"ceff_{kit.short_name(study.kit)}")
    header = kit.header(study.kit, study.corner)
    netlist = devices.own_netlist(root, study.kit)
    print(f"running the C_eff deck of {study.kit}")
    log, outputs = run_in(folder / "ceff", devices.ceff_deck(study, header, netlist, project=root), ["ceff.txt"])
    return study, folder, header, netlist, log, outputs


@pytest.mark.parametrize("kind", ["nfet", "pfet"])
def test_ceff_against_ac(ceff_run, kind):
    study, folder, header, netlist, log, outputs = ceff_run
    width, lengths = study.ceff["width"], study.ceff["lengths"]
    vg_ref = study.fit["vg_ref"]

    # C_eff of the stage's capacitances at VG_ref
    names, data = extract.read_sweep(outputs["ceff.txt"], "ceff.txt")
    columns = dict(zip(names[1:], data[:, 1:].T))
    row = int(np.argmin(np.abs(data[:, 0] - vg_ref)))
    assert data[row, 0] == pytest.approx(vg_ref, abs=1e-9)
    letter = kind[0]
    area = width * (lengths[1] - lengths[0]) * 1e-12
    stage = (columns[f"c{letter}_long"][row] - columns[f"c{letter}_short"][row]) / area

    # the same from the AC currents of a second simulation
    handle = kit.kit_info(study.kit)["handles"][kind]
    deck = ac_deck(header, netlist, handle, kind, vg_ref, width, lengths)
    ac_log, _ = run_in(folder / f"ac_{kind}", deck, [])
    printed = figures(ac_log)
    measured = (printed["cap2"] - printed["cap1"]) / area
    print(f"{study.kit} {kind}: C_eff at {vg_ref:g} V {stage * 100:.6f} uF/cm2 from the capacitances, "
          f"{measured * 100:.6f} from the AC currents at {FREQUENCY:g} Hz")
    assert stage > 0
    assert stage == pytest.approx(measured, rel=1e-6)


# Stage and report at the kit

@pytest.fixture(scope="module")
def nominal(tmp_path_factory):
    root = ROOT
    study = load(root, "ihp-sg13g2")
    folder = tmp_path_factory.mktemp("sg13g2_devices")
    print("running the devices stage of the SG13G2 study")
    return devices.run(study, build=folder / "build", project=root)


def test_ceff_ratio_to_oxide(nominal):
    for kind, cap in nominal["ceff"].items():
        share = cap["capacitance"] / cap["oxide"]
        print(f"{kind}: toxo {cap['toxe'] * 1e9:.3f} nm, C_eff / C_ox {share:.3f}, no charges")
        assert cap["charge"] is None
        assert 0.5 < share < 1.0


def test_long_devices_dibl(nominal):
    rows = [row for row in nominal["devices"] if "dibl_decades" in row]
    assert {row["name"] for row in rows} == {"nfet_w0.15_l10", "nfet_w10_l10", "pfet_w0.15_l10", "pfet_w10_l10"}
    for row in rows:
        values = [row["dibl_decades"][str(decade)] for decade in devices.LONG_DECADES]
        print(f"{row['name']}: DIBL at 1, 2, 3 decades: " + ", ".join(f"{value:.5f}" if isinstance(value, float)
                                                                    else value for value in values))
        assert values[1] == pytest.approx(row["weak"]["dibl_weak"], abs=1e-12)
        assert isinstance(values[0], float)

        # a depth the leakage guard refuses is named with its reason, never read
        for value in values[2:]:
            assert isinstance(value, float) or "times the floor" in value
        if row["kind"] == "nfet":
            assert all(isinstance(value, float) for value in values)

    # real barrier lowering at the 10/10 nmos, the same at every depth
    wide = next(row for row in rows if row["name"] == "nfet_w10_l10")
    assert all(0.010 < value < 0.016 for value in wide["dibl_decades"].values())


def test_report_without_charges(nominal):
    text = devices_markdown(nominal)
    print("\n".join(line for line in text.splitlines() if line.startswith("| nfet |") or "Long" in line))
    assert "sg13_lv_nmos and sg13_lv_pmos" in text
    assert "+(csg + cdg)" in text and "no terminal charges" in text
    assert "## Long devices" in text
    lines = text.splitlines()
    table = next(number for number, line in enumerate(lines) if line.endswith("| C_eff / C_ox |"))
    cox = lines[table + 2]
    assert "| none | none |" in cox
    ratio = nominal["ceff"]["nfet"]["capacitance"] / nominal["ceff"]["nfet"]["oxide"]
    assert cox.endswith(f"| {ratio:.3f} |") and math.isfinite(ratio)
