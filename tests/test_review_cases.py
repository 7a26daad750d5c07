"""Review cases of the plan"""

import subprocess
from pathlib import Path

import pytest

from axmis import devices, extract, kit, study as studies
from axmis.ngspice import SPICEINIT, Runner, figures, scan_log

CASES = Path(__file__).resolve().parent / "cases"
CORNER = {"name": "tt", "process": "tt", "vdd": 1.8, "temp": 24.85}


def test_unclocked_feedback_blocks_a_write(tmp_path):
    # run the probe with the kit header in front
    probe = (CASES / "latch_write_probe.sp").read_text()
    title, body = probe.split("\n", 1)
    (tmp_path / ".spiceinit").write_text(SPICEINIT)
    (tmp_path / "probe.sp").write_text(title + "\n" + kit.header("sky130", CORNER) + body)
    result = subprocess.run(["ngspice", "-b", "probe.sp"], cwd=tmp_path, capture_output=True, text=True,
                            stdin=subprocess.DEVNULL)
    log = result.stdout + result.stderr
    assert result.returncode == 0 and not scan_log(log), log[-2000:]

    # the node must stall below VDD/2, which is why the built cell needs a clocked feedback inverter
    values = figures(log)
    print(f"latch_node write of a 1: node peaks at {values['vn_max']:.3f} V, ends at {values['vn_end']:.3f} V")
    assert values["vn_max"] < CORNER["vdd"] / 2
    assert values["vm_end"] > CORNER["vdd"] / 2


def test_constant_current_dibl_at_long_length(tmp_path, study_copy):
    # sweep the 0.42/15 nfet with the device deck
    study = studies.load(study_copy(tmp_path, [("nfet", 0.42, 15.0)]))
    deck = devices.idvg_deck(study, kit.header("sky130", CORNER), devices.own_netlist())
    log, outputs = Runner(tmp_path / "build", "review").run(deck, [f"{name}.txt" for name in devices.SWEEPS], "idvg")
    curve = devices.curves(outputs, log, 1)[0][0]
    span = CORNER["vdd"] - study.sweep["vd_lin"]
    values = extract.thresholds(curve, CORNER["vdd"], study.sweep["vd_lin"], study.thermal_voltage, 2)

    # compare at I_crit as the thesis does, with the 10 mV curve as it is
    lin = extract.merge(*curve["lin_coarse"], *curve["lin_vth0"])
    sat = extract.merge(*curve["sat_coarse"], *curve["sat_weak"])
    at_icrit = extract.log_value(*lin, values["vth0"])
    thesis = (values["vth0"] - extract.log_crossing(*sat, at_icrit)) / span

    # compare below I_crit with the drain factor removed
    factor = extract.drain_factor(study.sweep["vd_lin"], study.thermal_voltage)
    by_decade = {}
    for decades in (1, 2, 3):
        weak = values["icrit"] / factor / 10.0 ** decades
        vg, lin_current = curve["lin_coarse"]
        by_decade[decades] = (extract.log_crossing(vg, lin_current / factor, weak)
                              - extract.log_crossing(*curve["sat_coarse"], weak)) / span
    print(f"nfet_w0.42_l15: DIBL at I_crit {thesis:.5f} V/V, with the drain factor removed "
          + ", ".join(f"{decades} decades below {value:.5f}" for decades, value in by_decade.items())
          + f", the stage's {values['dibl']:.5f} V/V")
    assert thesis > 0.02
    assert values["dibl_thesis"] == pytest.approx(thesis, abs=1e-9)
    assert abs(values["dibl"]) < 0.005
