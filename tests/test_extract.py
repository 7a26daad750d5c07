"""Extraction tests"""

import math

import numpy as np
import pytest

from axmis import extract
from axmis.extract import ExtractError

KT_Q = 8.617333262e-5 * 298.0
VDD = 1.8
VD_LIN = 0.01
STEP = 0.01
SUB_STEP = 0.001
SUB_WINDOW = 0.05


def coarse_grid():
    return np.arange(round(VDD / STEP) + 1) * STEP


# Max-gm tangent

def test_tangent_of_linear_curve_with_exponential_tail():
    k = 2e-4
    vt = 0.45
    knee = 0.51
    vg = coarse_grid()

    # Above the knee Id = k (VG - Vt). Below it the tail k a exp((VG - knee)/a) with a = knee - Vt
    # meets the line with equal value (k a) and equal slope (k), so gm never exceeds k, and the
    # tangent at any step above the knee crosses zero at Vt = 0.45 V with slope k = 2e-4 A/V.
    scale = knee - vt
    current = np.where(vg >= knee, k * (vg - vt), k * scale * np.exp((vg - knee) / scale))
    vth0, index = extract.max_gm_tangent(vg, current)
    slope = (current[index + 1] - current[index - 1]) / (vg[index + 1] - vg[index - 1])
    print(f"linear with tail: Vth0 {vth0:.12f} V (hand 0.45), gm {slope:.9e} A/V (hand 2e-4) "
          f"at VG {vg[index]:.2f} V")
    assert vth0 == pytest.approx(vt, abs=1e-9)
    assert slope == pytest.approx(k, rel=1e-9)
    assert vg[index] >= knee + STEP - 1e-9


def test_tangent_at_a_single_gm_peak():
    a = 3e-4
    b = 1e-4
    start = 0.3
    vg = coarse_grid()

    # Id = a x^2 - b x^3 with x = VG - 0.3 has gm = 2a x - 3b x^2, peaked at x = a/(3b) = 1, VG = 1.3 V.
    # A central difference of a cubic is exact but for -b h^2, so gm(1.3) = 3e-4 - 1e-8 = 2.9999e-4 A/V,
    # Id(1.3) = a - b = 2e-4 A and Vth0 = 1.3 - 2e-4 / 2.9999e-4 = 0.633311 V.
    x = vg - start
    current = np.where(x > 0, a * x**2 - b * x**3, 0.0)
    vth0, index = extract.max_gm_tangent(vg, current)
    slope = (current[index + 1] - current[index - 1]) / (vg[index + 1] - vg[index - 1])
    hand_slope = 2 * a - 3 * b - b * STEP**2
    hand_vth0 = 1.3 - (a - b) / hand_slope
    print(f"single peak: VG {vg[index]:.3f} V, gm {slope:.9e} A/V (hand {hand_slope:.9e}), "
          f"Vth0 {vth0:.9f} V (hand {hand_vth0:.9f})")
    assert vg[index] == pytest.approx(1.3, abs=1e-9)
    assert slope == pytest.approx(hand_slope, rel=1e-9)
    assert vth0 == pytest.approx(hand_vth0, abs=1e-9)
    assert vth0 == pytest.approx(0.633311, abs=1e-6)


def gaussian_gm_curve(vg, peaks, sigma):
    """Current whose gm is a sum of Gaussian bumps (height, centre)."""
    from scipy.special import erf

    current = np.zeros_like(vg)
    for height, centre in peaks:
        current += height * sigma * math.sqrt(math.pi / 2) * (1 + erf((vg - centre) / (sigma * math.sqrt(2))))
    return current


@pytest.mark.parametrize("peaks, high", [
    ([(2e-4, 0.6), (1e-4, 1.2)], (2e-4, 0.6)),
    ([(1e-4, 0.6), (2e-4, 1.2)], (2e-4, 1.2)),
], ids=["higher_at_low_vg", "higher_at_high_vg"])
def test_tangent_taken_at_the_higher_gm_peak(peaks, high):
    sigma = 0.05
    vg = coarse_grid()
    current = gaussian_gm_curve(vg, peaks, sigma)

    # A Gaussian bump of height g has area g sigma sqrt(2 pi), and a central difference over +-h
    # at its centre gives g sigma sqrt(pi/2) erf(h / (sigma sqrt 2)) / h. At the higher peak the
    # current is half its own bump plus the whole of a bump below it, which is 1.2533e-5 A with the
    # higher peak first (Vth0 about 0.537 V) and 2.5066e-5 A with it second (Vth0 about 1.074 V).
    height, centre = high
    hand_gm = height * sigma * math.sqrt(math.pi / 2) * math.erf(STEP / (sigma * math.sqrt(2))) / STEP
    area = sum(g * sigma * math.sqrt(2 * math.pi) for g, c in peaks if c < centre)
    hand_current = area + height * sigma * math.sqrt(math.pi / 2)
    hand_vth0 = centre - hand_current / hand_gm

    vth0, index = extract.max_gm_tangent(vg, current)
    print(f"peaks {peaks}: tangent at VG {vg[index]:.3f} V, Vth0 {vth0:.6f} V (hand {hand_vth0:.6f})")
    assert vg[index] == pytest.approx(centre, abs=1e-9)
    assert vth0 == pytest.approx(hand_vth0, abs=1e-9)


# Limits of r_c and of the overdrive floor

WIDTH = 1e-6
CEFF = 8e-3
V_INJ = 1.25e5
VTH0 = 0.5
DIBL = 0.05
VTH_SAT = VTH0 - DIBL * VDD


def idsat_for(ratio, overdrive):
    """Idsat that gives a ballistic ratio at an overdrive."""
    return ratio * WIDTH * CEFF * overdrive * V_INJ


def steps(vg, idsat, v_inj=V_INJ, floor=0.1, device="nfet_w1_l0.15"):
    return extract.rc_steps(np.asarray(vg), np.asarray(idsat), WIDTH, CEFF, v_inj, VTH0, DIBL, VDD, floor,
                            device=device)


@pytest.mark.parametrize("ratio", [1 + 1e-6, 0.0, -1e-9], ids=["rc_below_0", "rc_at_1", "rc_above_1"])
def test_rc_outside_range_raises(ratio):
    vg = [1.2, 1.3, 1.4]
    idsat = [idsat_for(0.5, v - VTH_SAT) for v in vg]
    idsat[1] = idsat_for(ratio, vg[1] - VTH_SAT)
    with pytest.raises(ExtractError) as error:
        steps(vg, idsat)
    print(f"ratio {ratio}: {error.value}")
    assert "nfet_w1_l0.15" in str(error.value)
    assert "VG = 1.300 V" in str(error.value)


@pytest.mark.parametrize("ratio", [1 - 1e-6, 1e-6])
def test_rc_just_inside_range_passes(ratio):
    vg = np.array([1.2, 1.3, 1.4])
    idsat = idsat_for(ratio, vg - VTH_SAT)
    kept, rc = steps(vg, idsat)
    hand = (1 - ratio) / (1 + ratio)
    print(f"ratio {ratio}: r_c {rc} (hand {hand:.9g})")
    assert np.allclose(rc, hand, rtol=1e-6, atol=1e-12)
    assert np.all((rc > 0) & (rc < 1))


def test_overdrive_floor_keeps_and_drops():
    floor = 0.1
    vg = np.array([VTH_SAT + floor - 1e-3, VTH_SAT + floor + 1e-6, VTH_SAT + 0.5])
    idsat = idsat_for(0.6, vg - VTH_SAT)
    kept, rc = steps(vg, idsat, floor=floor)
    print(f"floor: VG {vg} with overdrive {vg - VTH_SAT}, kept {kept}")
    assert kept.tolist() == pytest.approx(vg[1:].tolist(), abs=1e-12)
    assert len(rc) == 2


def test_no_step_above_floor_raises():
    vg = np.array([VTH_SAT + 0.05, VTH_SAT + 0.09])
    with pytest.raises(ExtractError) as error:
        steps(vg, idsat_for(0.5, vg - VTH_SAT))
    print(f"below floor: {error.value}")
    assert "nfet_w1_l0.15" in str(error.value)


# r_c against v_inj

def test_rc_at_vinj_and_twenty_percent_above():
    # W = 1 um, C_eff = 8e-3 F/m2, v_inj = 1.25e5 m/s and VG - (Vth0 - DIBL VDD) = 1.41 - 0.41 = 1 V
    # give a ballistic current of 1e-3 A. An Idsat of 4e-4 A gives K = 0.4 and r_c = 0.6/1.4 = 3/7.
    # At 1.2 v_inj, K = 0.4/1.2 = 1/3 and r_c = (2/3)/(4/3) = 1/2.
    vg = np.array([1.2, 1.41, 1.6])
    idsat = np.array([idsat_for(0.45, 1.2 - VTH_SAT), 4e-4, idsat_for(0.45, 1.6 - VTH_SAT)])
    kept, rc = steps(vg, idsat)
    kept_fast, rc_fast = steps(vg, idsat, v_inj=1.2 * V_INJ)
    at = int(np.argmin(abs(kept - 1.41)))
    print(f"r_c at 1.41 V: {rc[at]:.12f} (hand {3 / 7:.12f}), at 1.2 v_inj {rc_fast[at]:.12f} (hand 0.5)")
    assert rc[at] == pytest.approx(3 / 7, abs=1e-9)
    assert rc_fast[at] == pytest.approx(0.5, abs=1e-9)


def test_fit_returns_known_rc():
    rc_true = 0.37
    vg = coarse_grid()
    idsat = WIDTH * CEFF * (vg - VTH_SAT) * V_INJ * (1 - rc_true) / (1 + rc_true)
    rc = extract.fit_rc(vg, idsat, WIDTH, CEFF, V_INJ, VTH0, DIBL, VDD, 1.5, 0.2)
    print(f"fit: r_c {rc:.9f} against 0.37")
    assert rc == pytest.approx(rc_true, abs=1e-6)


def test_lmfit_returns_hand_rc():
    # Idsat at 0.4 of the ballistic current at every step gives (1 - r_c)/(1 + r_c) = 0.4, so r_c = 3/7
    vg = coarse_grid()
    idsat = 0.4 * WIDTH * CEFF * (vg - VTH_SAT) * V_INJ
    rc = extract.fit_rc_lmfit(vg, idsat, WIDTH, CEFF, V_INJ, VTH0, DIBL, VDD, 1.5, 0.2)
    print(f"lmfit: r_c {rc:.12f} (hand {3 / 7:.12f})")
    assert rc == pytest.approx(3 / 7, rel=1e-9)


def test_lmfit_agrees_with_closed_form_on_a_bent_curve():
    # r_c rises from 0.30 to 0.42 across the window, so one r_c leaves residuals of either sign
    vg = coarse_grid()
    rc_steps = 0.36 + 0.3 * (vg - 1.5)
    idsat = WIDTH * CEFF * (vg - VTH_SAT) * V_INJ * (1 - rc_steps) / (1 + rc_steps)
    closed = extract.fit_rc(vg, idsat, WIDTH, CEFF, V_INJ, VTH0, DIBL, VDD, 1.5, 0.2)
    fitted = extract.fit_rc_lmfit(vg, idsat, WIDTH, CEFF, V_INJ, VTH0, DIBL, VDD, 1.5, 0.2)
    print(f"bent curve: r_c {fitted:.12f} by lmfit, {closed:.12f} in closed form, differ by {fitted / closed - 1:+.2e}")
    assert fitted == pytest.approx(closed, rel=1e-9)


def test_lmfit_refuses_rc_outside_range():
    vg = coarse_grid()
    idsat = 1.05 * WIDTH * CEFF * (vg - VTH_SAT) * V_INJ
    with pytest.raises(ExtractError) as error:
        extract.fit_rc_lmfit(vg, idsat, WIDTH, CEFF, V_INJ, VTH0, DIBL, VDD, 1.5, 0.2, device="nfet_w1_l0.15")
    print(f"Idsat 5% above the ballistic current: {error.value}")
    assert "nfet_w1_l0.15" in str(error.value)
    assert "no value in (0, 1)" in str(error.value)


# Log interpolation

# One exponential cannot pass through this table
TABLE_VG = np.array([0.0, 0.1, 0.25, 0.3, 0.42])
TABLE_I = np.array([1e-12, 1e-10, 3e-9, 5e-9, 4e-8])


@pytest.mark.parametrize("at, hand", [
    # 0.2 V: share 0.1/0.15 = 2/3 of the interval, 1e-10 * 30^(2/3) = 9.6549e-10 A
    (0.2, 1e-10 * 30 ** (2 / 3)),
    # 0.39 V in the last interval: share 0.09/0.12 = 0.75, 5e-9 * 8^0.75 = 2.3784e-8 A
    (0.39, 5e-9 * 8**0.75),
    (0.42, 4e-8),
    (0.1, 1e-10),
])
def test_log_value_off_grid(at, hand):
    value = extract.log_value(TABLE_VG, TABLE_I, at)
    print(f"log value at {at} V: {value:.9e} A (hand {hand:.9e})")
    assert value == pytest.approx(hand, rel=1e-12)


@pytest.mark.parametrize("target, hand", [
    # 2e-9 A: share ln 20 / ln 30 = 0.880785 of 0.1 to 0.25 V, so 0.232118 V
    (2e-9, 0.1 + 0.15 * math.log(20) / math.log(30)),
    # 1e-8 A in the last interval: share ln 2 / ln 8 = 1/3 of 0.3 to 0.42 V, so 0.34 V
    (1e-8, 0.34),
    (4e-8, 0.42),
])
def test_log_crossing_off_grid(target, hand):
    crossing = extract.log_crossing(TABLE_VG, TABLE_I, target)
    print(f"log crossing of {target:.3g} A: {crossing:.9f} V (hand {hand:.9f})")
    assert crossing == pytest.approx(hand, abs=1e-12)


def test_log_interpolation_outside_raises():
    with pytest.raises(ExtractError) as above:
        extract.log_crossing(TABLE_VG, TABLE_I, 5e-8)
    with pytest.raises(ExtractError) as outside:
        extract.log_value(TABLE_VG, TABLE_I, 0.5)
    print(f"above the curve: {above.value}; outside the sweep: {outside.value}")


def test_log_crossing_takes_highest_upward_crossing():
    vg = np.array([0.0, 0.1, 0.2, 0.3, 0.4])
    current = np.array([1e-9, 1e-7, 1e-10, 1e-9, 1e-7])
    crossing = extract.log_crossing(vg, current, 1e-8)
    print(f"two crossings of 1e-8 A: {crossing:.6f} V (hand 0.35)")
    assert crossing == pytest.approx(0.35, abs=1e-12)


# Sweep files

GOOD_SWEEP = (" v-sweep             i(vm1)              i(vm2)\n"
              " 0.000000000000e+00  1.321052235702e-14  2.875233688290e-14\n"
              " 1.000000000000e-02  1.341101844377e-14  3.349299732957e-14\n"
              " 2.000000000000e-02  1.362101844377e-14  3.902299732957e-14\n")


def test_read_sweep_parses_good_file():
    names, data = extract.read_sweep(GOOD_SWEEP, "lin_coarse.txt")
    print(f"good sweep: {names}, shape {data.shape}")
    assert names == ["v-sweep", "i(vm1)", "i(vm2)"]
    assert data.shape == (3, 3)
    assert data[2, 2] == pytest.approx(3.902299732957e-14)


@pytest.mark.parametrize("text", [
    "",
    " v-sweep             i(vm1)\n",
    GOOD_SWEEP.replace("1.341101844377e-14", "1.3411x1844377e-14"),
    GOOD_SWEEP.replace("  3.349299732957e-14", ""),
    GOOD_SWEEP.replace("1.341101844377e-14", "nan"),
    GOOD_SWEEP.replace("1.341101844377e-14", "inf"),
], ids=["missing", "header_only", "not_numeric", "ragged", "nan", "inf"])
def test_read_sweep_rejects_bad_file(text):
    with pytest.raises(ExtractError) as error:
        extract.read_sweep(text, "lin_coarse.txt")
    print(f"bad sweep: {error.value}")
    assert "lin_coarse.txt" in str(error.value)


# C_eff and velocity

def test_ceff_from_capacitance_and_charge():
    width = 2.0
    lengths = [2.0, 4.0]
    vg = coarse_grid()

    # The added area is 2 um x 2 um = 4e-12 m2, so 8e-3 F/m2 adds 3.2e-14 F. The capacitance
    # rises by 1% a volt about 1.5 V, which averages out over the symmetric window of 41 steps.
    # The charge adds 3.2e-14 C a volt in the window and bends outside it.
    area = 4e-12
    per_area = 8e-3
    overlap = 1.1e-15
    short_cap = np.full_like(vg, overlap + per_area * 2e-12)
    long_cap = short_cap + per_area * area * (1 + 0.01 * (vg - 1.5))
    long_cap[vg < 1.2] *= 3.0
    short_charge = overlap * vg
    long_charge = short_charge + per_area * area * (vg - 0.45)
    long_charge[vg > 1.75] *= 2.0

    from_cap = extract.ceff_from_capacitance(vg, short_cap, long_cap, width, lengths, 1.5, 0.2)
    from_charge = extract.ceff_from_charge(vg, short_charge, long_charge, width, lengths, 1.5, 0.2)
    print(f"C_eff: capacitance {from_cap:.9e}, charge {from_charge:.9e} F/m2 (hand 8e-3)")
    assert from_cap == pytest.approx(per_area, rel=1e-9)
    assert from_charge == pytest.approx(per_area, rel=1e-9)


def test_oxide_capacitance_and_thermal_velocity():
    # 3.9 x 8.8541878128e-12 / 4.148e-9 = 8.3248e-3 F/m2, which is 0.8325 uF/cm2
    cox = extract.oxide_capacitance(4.148e-9)
    hand_cox = 3.9 * 8.8541878128e-12 / 4.148e-9

    # sqrt(2 x 1.380649e-23 x 298 / (pi x 0.19 x 9.1093837015e-31)) = 1.2302e5 m/s
    velocity = extract.thermal_velocity(0.19, 298)
    hand_velocity = math.sqrt(2 * 1.380649e-23 * 298 / (math.pi * 0.19 * 9.1093837015e-31))
    print(f"C_ox {cox:.6e} F/m2 (hand {hand_cox:.6e}), v_th {velocity:.5e} m/s (hand {hand_velocity:.5e})")
    assert cox == pytest.approx(hand_cox, rel=1e-12)
    assert cox == pytest.approx(8.325e-3, rel=1e-4)
    assert velocity == pytest.approx(hand_velocity, rel=1e-12)
    assert velocity == pytest.approx(1.23e5, rel=2e-3)


# DIBL definition

def device_curves(eta=0.0, vt=0.55, slope_factor=1.4, i0=1e-7, k=1e-3):
    """The six sweeps of a device whose weak-inversion current has no drain dependence but
    1 - exp(-VD/(kT/q)), and whose VDD curve is shifted in VG by eta (VDD - VD_LIN)."""
    swing = slope_factor * KT_Q
    shift = eta * (VDD - VD_LIN)

    # continue the exponential on its tangent above Vt
    def weak(vg):
        x = (vg - vt) / swing
        return i0 * np.where(x < 0, np.exp(np.minimum(x, 0)), 1 + x)

    def lin(vg):
        return weak(vg) * extract.drain_factor(VD_LIN, KT_Q) + k * VD_LIN * np.maximum(vg - vt, 0)

    def sat(vg):
        overdrive = np.maximum(vg + shift - vt, 0)
        return weak(vg + shift) * extract.drain_factor(VDD, KT_Q) + 0.5 * k * overdrive**2

    # Work out Vth0, the VDD curve's crossing of I_crit and the crossings of I_crit / 100 by hand. Both
    # curves lie on the exponential there, and the VDD curve carries the whole weak current while the
    # 10 mV curve carries its drain factor, so the VDD curve meets I_crit swing ln(factor) below Vth0 - shift.
    factor = extract.drain_factor(VD_LIN, KT_Q)
    gm = factor * i0 / swing + k * VD_LIN
    vth0 = vt - factor * i0 / gm
    v_crit = vth0 - shift + swing * math.log(factor / extract.drain_factor(VDD, KT_Q))
    v_lin = vth0 - swing * math.log(100)
    v_sat = v_lin - shift

    def sub_sweep(centre):
        return round(centre / SUB_STEP) * SUB_STEP + np.arange(-50, 51) * SUB_STEP

    vg = coarse_grid()
    curves = {"lin_coarse": (vg, lin(vg)), "sat_coarse": (vg, sat(vg))}
    for name, centre, maker in (("lin_vth0", vth0, lin), ("lin_weak", v_lin, lin), ("sat_weak", v_sat, sat),
                                ("sat_crit", v_crit, sat)):
        fine = sub_sweep(centre)
        curves[name] = (fine, maker(fine))
    return curves, {"vth0": vth0, "v_crit": v_crit, "v_lin": v_lin, "v_sat": v_sat,
                    "dibl": (vth0 - v_crit) / (VDD - VD_LIN)}


def test_constant_current_dibl_without_barrier_lowering():
    curves, hand = device_curves()
    values = extract.thresholds(curves, VDD, VD_LIN)
    weak = extract.weak_dibl(curves, VDD, VD_LIN, KT_Q, 2)
    print(f"no barrier lowering: Vth0 {values['vth0']:.6f} V (hand {hand['vth0']:.6f}), V_crit {values['v_crit']:.6f} V "
          f"(hand {hand['v_crit']:.6f}), DIBL {values['dibl']:.6f} V/V (hand {hand['dibl']:.6f}), weak-inversion DIBL "
          f"{weak['dibl_weak']:.3e} V/V")

    # at I_crit the drain factor of the 10 mV curve reads as DIBL, about 0.023 V/V here
    assert values["vth0"] == pytest.approx(hand["vth0"], abs=1e-9)
    assert values["v_crit"] == pytest.approx(hand["v_crit"], abs=1e-7)
    assert values["dibl"] == pytest.approx(hand["dibl"], abs=1e-7)
    assert 0.02 < values["dibl"] < 0.025
    assert values["vth_sat"] == pytest.approx(hand["v_crit"], abs=1e-7)
    assert abs(weak["dibl_weak"]) < 1e-4


@pytest.mark.parametrize("eta", [0.002, 0.05])
def test_dibl_returns_known_shift(eta):
    curves, hand = device_curves(eta)
    values = extract.thresholds(curves, VDD, VD_LIN)
    weak = extract.weak_dibl(curves, VDD, VD_LIN, KT_Q, 2)
    offset = device_curves()[1]["dibl"]
    print(f"eta {eta}: DIBL {values['dibl']:.6f} V/V (hand {hand['dibl']:.6f}, eta plus {offset:.6f}), "
          f"weak-inversion DIBL {weak['dibl_weak']:.6f} V/V, V_sat {weak['v_sat']:.6f} V (hand {hand['v_sat']:.6f})")
    assert values["dibl"] == pytest.approx(eta + offset, abs=1e-7)
    assert weak["dibl_weak"] == pytest.approx(eta, rel=0.02)


def test_dibl_read_on_its_sub_sweep():
    """A sub-sweep whose currents are 1% high moves the crossing by swing ln(1.01), so the sub-sweep is read."""
    curves, hand = device_curves(0.05)
    fine_vg, fine = curves["sat_crit"]
    moved = extract.thresholds(dict(curves, sat_crit=(fine_vg, fine * 1.01)), VDD, VD_LIN)
    expected = hand["dibl"] + 1.4 * KT_Q * math.log(1.01) / (VDD - VD_LIN)
    print(f"DIBL {hand['dibl']:.6f} V/V by hand, {moved['dibl']:.6f} V/V with the sub-sweep 1% high "
          f"(hand {expected:.6f})")
    assert moved["dibl"] == pytest.approx(expected, abs=1e-7)


def test_critical_and_reference_currents():
    curves, hand = device_curves()
    values = extract.thresholds(curves, VDD, VD_LIN)
    weak = extract.weak_dibl(curves, VDD, VD_LIN, KT_Q, 2)

    # On the tangent line above Vt the 10 mV current at Vth0 is the weak part, i0 exp((Vth0 - Vt)/swing)
    # times the drain factor, plus no strong part, since Vth0 lies below Vt. I_ref removes the drain
    # factor again and steps two decades down.
    factor = extract.drain_factor(VD_LIN, KT_Q)
    swing = 1.4 * KT_Q
    hand_icrit = 1e-7 * math.exp((hand["vth0"] - 0.55) / swing) * factor
    hand_reference = hand_icrit / factor / 100
    print(f"I_crit {values['icrit']:.6e} A (hand {hand_icrit:.6e}), I_ref {weak['i_ref']:.6e} A "
          f"(hand {hand_reference:.6e}), drain factor {factor:.4f}")
    assert values["icrit"] == pytest.approx(hand_icrit, rel=1e-4)
    assert weak["i_ref"] == pytest.approx(hand_reference, rel=1e-4)


@pytest.mark.parametrize("name", ["thresholds", "weak"])
def test_leakage_guard_on_the_floor(name):
    curves, _ = device_curves()
    if name == "thresholds":
        def figures(sweeps):
            return extract.thresholds(sweeps, VDD, VD_LIN)
        current = figures(curves)["icrit"]
    else:
        def figures(sweeps):
            return extract.weak_dibl(sweeps, VDD, VD_LIN, KT_Q, 2)
        current = figures(curves)["i_ref"]
    vg, sat = curves["sat_coarse"]

    # lift the floor of the VDD curve to just either side of the margin
    inside = np.maximum(sat, current / extract.LEAKAGE_MARGIN * (1 - 1e-3))
    figures(dict(curves, sat_coarse=(vg, inside)))
    past = np.maximum(sat, current / extract.LEAKAGE_MARGIN * (1 + 1e-3))
    with pytest.raises(ExtractError) as error:
        figures(dict(curves, sat_coarse=(vg, past)))
    print(f"leakage guard of {name} at {current:.4e} A: {error.value}")
    assert "floor" in str(error.value)

    # a current that rises again at the lowest VG (GIDL) does not count, its least value does
    rising = sat.copy()
    rising[0] = current * 1e3
    values = figures(dict(curves, sat_coarse=(vg, rising)))
    print(f"VDD curve at {rising[0]:.3e} A at its first step: {values}")
