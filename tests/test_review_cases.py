"""Review cases of the plan"""

import subprocess
from pathlib import Path

import numpy as np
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
    values = extract.thresholds(curve, CORNER["vdd"], study.sweep["vd_lin"])
    weak = extract.weak_dibl(curve, CORNER["vdd"], study.sweep["vd_lin"], study.thermal_voltage, 2)

    # compare at I_crit as the thesis does, with the 10 mV curve as it is
    lin = extract.merge(*curve["lin_coarse"], *curve["lin_vth0"])
    sat = extract.merge(*curve["sat_coarse"], *curve["sat_crit"])
    at_icrit = extract.log_value(*lin, values["vth0"])
    thesis = (values["vth0"] - extract.log_crossing(*sat, at_icrit)) / span

    # compare below I_crit with the drain factor removed
    factor = extract.drain_factor(study.sweep["vd_lin"], study.thermal_voltage)
    by_decade = {}
    for decades in (1, 2, 3):
        reference = values["icrit"] / factor / 10.0 ** decades
        vg, lin_current = curve["lin_coarse"]
        by_decade[decades] = (extract.log_crossing(vg, lin_current / factor, reference)
                              - extract.log_crossing(*curve["sat_coarse"], reference)) / span
    print(f"nfet_w0.42_l15: DIBL at I_crit {thesis:.5f} V/V, with the drain factor removed "
          + ", ".join(f"{decades} decades below {value:.5f}" for decades, value in by_decade.items())
          + f", the model's {values['dibl']:.5f} V/V and the weak-inversion comparison {weak['dibl_weak']:.5f} V/V")

    # the model takes the thesis's figure, which reads the drain factor here, and the comparison does not
    assert thesis > 0.02
    assert values["dibl"] == pytest.approx(thesis, abs=1e-9)
    assert abs(weak["dibl_weak"]) < 0.005


def sweep_one(tmp_path, study_copy, size, corner=CORNER, control=""):
    """Sweep one device with the device deck, lines added at the top of its control section."""
    study = studies.load(study_copy(tmp_path, [size]))
    deck = devices.idvg_deck(study, kit.header("sky130", corner), devices.own_netlist())
    deck = deck.replace("\n.control\n", "\n.control\n" + control, 1)
    log, outputs = Runner(tmp_path / "build", "review").run(deck, [f"{name}.txt" for name in devices.SWEEPS], "idvg")
    study = study.with_data(corner=[dict(corner)])
    return study, devices.curves(outputs, log, 1)[0][0]


# The kit's pfet sigma is 5.856 mV um / sqrt(WL), 16.50 mV at 0.84/0.15
PFET_SIGMA = 5.856e-3 / (0.84 * 0.15) ** 0.5


@pytest.mark.parametrize("sigmas", [3, 6])
def test_leaky_pfet_draw_extracts(tmp_path, study_copy, sigmas):
    delvto = sigmas * PFET_SIGMA
    study, curve = sweep_one(tmp_path, study_copy, ("pfet", 0.84, 0.15),
                             control=f"alter @m.x1.x0.msky130_fd_pr__pfet_01v8[delvto] = {delvto:.6f}\n")
    values = extract.thresholds(curve, CORNER["vdd"], study.sweep["vd_lin"])
    weak = extract.weak_dibl(curve, CORNER["vdd"], study.sweep["vd_lin"], study.thermal_voltage, 2)
    floor = min(curve["sat_coarse"][1])
    at_zero = curve["sat_coarse"][1][list(curve["sat_coarse"][0].round(6)).index(0.0)]
    print(f"pfet_w0.84_l0.15 at +{sigmas} sigma (delvto {delvto * 1e3:.1f} mV): Vth0 {values['vth0']:.4f} V, "
          f"Vth_sat {values['vth_sat']:.3f} V, I_ref {weak['i_ref']:.3e} A, {weak['i_ref'] / at_zero:.1f} times "
          f"the VG = 0 current, {weak['i_ref'] / floor:.0f} times the floor, V_sat {weak['v_sat']:.3f} V")
    assert weak["i_ref"] / at_zero < extract.LEAKAGE_MARGIN
    assert weak["v_sat"] > -0.3
    assert values["v_crit"] > weak["v_sat"]


def test_short_pfet_extracts_at_398_k(tmp_path, study_copy):
    hot = dict(CORNER, temp=124.85)
    study, curve = sweep_one(tmp_path, study_copy, ("pfet", 0.42, 0.15), corner=hot)
    values = extract.thresholds(curve, hot["vdd"], study.sweep["vd_lin"])
    weak = extract.weak_dibl(curve, hot["vdd"], study.sweep["vd_lin"], study.thermal_voltage, 2)
    floor = min(curve["sat_coarse"][1])
    print(f"pfet_w0.42_l0.15 at 398 K: Vth0 {values['vth0']:.4f} V, Vth_sat {values['vth_sat']:.3f} V, "
          f"I_ref {weak['i_ref']:.3e} A, {weak['i_ref'] / floor:.0f} times the floor, V_sat {weak['v_sat']:.3f} V")
    assert weak["v_sat"] > -0.3
    assert values["v_crit"] > weak["v_sat"]


def test_floor_within_margin_stops_with_the_device(tmp_path, study_copy):
    study, curve = sweep_one(tmp_path, study_copy, ("nfet", 0.42, 15.0))
    values = extract.thresholds(curve, CORNER["vdd"], study.sweep["vd_lin"])
    reference = extract.weak_dibl(curve, CORNER["vdd"], study.sweep["vd_lin"], study.thermal_voltage, 2)["i_ref"]
    vg, sat = curve["sat_coarse"]

    # a floor near I_ref leaves the model's figures and marks the comparison not read
    shallow = devices.characterise(study, study.devices[0], dict(curve, sat_coarse=(vg, np.maximum(sat, reference / 5))),
                                   7.754e-3)
    print(f"floor at I_ref / 5: DIBL {shallow['dibl']:.5f} V/V, comparison: {shallow['weak']}")
    assert shallow["dibl"] == pytest.approx(values["dibl"], abs=1e-12)
    assert isinstance(shallow["weak"], str) and "floor" in shallow["weak"]

    # a floor near I_crit stops the device
    lifted = dict(curve, sat_coarse=(vg, np.maximum(sat, values["icrit"] / 5)))
    with pytest.raises(extract.ExtractError) as error:
        devices.characterise(study, study.devices[0], lifted, 7.754e-3)
    print(f"floor at I_crit / 5: {error.value}")
    assert str(error.value).startswith("nfet_w0.42_l15: ") and "floor" in str(error.value)
