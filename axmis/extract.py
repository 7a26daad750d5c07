"""Parameter extraction"""

import math

import numpy as np

EPSILON_0 = 8.8541878128e-12
BOLTZMANN = 1.380649e-23
ELECTRON_MASS = 9.1093837015e-31


# I_crit, and I_ref of the weak-inversion comparison, must stand this far above the floor of the VDD
# curve, its least current over the sweep
LEAKAGE_MARGIN = 10.0


class ExtractError(Exception):
    pass


# Sweep files

def read_sweep(text, source="sweep"):
    """Columns of a wrdata file with one scale column and a header of names."""
    lines = [line for line in text.splitlines() if line.strip()]
    if len(lines) < 2:
        raise ExtractError(f"{source}: empty sweep")
    names = lines[0].split()
    rows = []
    for number, line in enumerate(lines[1:], start=2):
        fields = line.split()
        if len(fields) != len(names):
            raise ExtractError(f"{source}: line {number} has {len(fields)} fields, the header has {len(names)}")
        try:
            rows.append([float(field) for field in fields])
        except ValueError:
            raise ExtractError(f"{source}: line {number} is not numeric: {line.strip()[:60]}") from None
    data = np.array(rows)
    if not np.all(np.isfinite(data)):
        raise ExtractError(f"{source}: holds a value that is not finite")
    if len(rows) < 3:
        raise ExtractError(f"{source}: only {len(rows)} points")
    if np.any(np.diff(data[:, 0]) <= 0):
        raise ExtractError(f"{source}: the sweep does not rise")
    return names, data


def merge(coarse_x, coarse_y, fine_x, fine_y):
    """A curve of the fine points and the coarse points outside them."""
    outside = (coarse_x < fine_x[0] - 1e-12) | (coarse_x > fine_x[-1] + 1e-12)
    x = np.concatenate([coarse_x[outside], fine_x])
    y = np.concatenate([coarse_y[outside], fine_y])
    order = np.argsort(x, kind="stable")
    return x[order], y[order]


# Thresholds

def max_gm_tangent(vg, current):
    """Vth0 of the maximum-gm tangent, with gm by central differences at interior points."""
    vg = np.asarray(vg, float)
    current = np.asarray(current, float)
    if len(vg) < 3:
        raise ExtractError("max-gm tangent needs three points")
    gm = (current[2:] - current[:-2]) / (vg[2:] - vg[:-2])
    index = int(np.argmax(gm)) + 1
    peak = gm[index - 1]
    if not peak > 0:
        raise ExtractError("the current does not rise with VG")
    return vg[index] - current[index] / peak, index


def log_value(vg, current, at):
    """Current at VG = at, interpolated in log current."""
    vg = np.asarray(vg, float)
    current = np.asarray(current, float)
    if not vg[0] <= at <= vg[-1]:
        raise ExtractError(f"VG = {at:.4f} V lies outside the sweep {vg[0]:.4f} to {vg[-1]:.4f} V")
    index = min(int(np.searchsorted(vg, at, side="right")) - 1, len(vg) - 2)
    if current[index] <= 0 or current[index + 1] <= 0:
        raise ExtractError(f"current not positive near VG = {at:.4f} V")
    low, high = math.log(current[index]), math.log(current[index + 1])
    share = (at - vg[index]) / (vg[index + 1] - vg[index])
    return math.exp(low + share * (high - low))


def log_crossing(vg, current, target):
    """VG of the highest upward crossing of the target current, interpolated in log current."""
    vg = np.asarray(vg, float)
    current = np.asarray(current, float)
    if target <= 0 or np.any(current <= 0):
        raise ExtractError("log crossing needs positive currents")
    level = math.log(target)
    logs = np.log(current)
    below = np.nonzero(logs[:-1] < level)[0]
    below = below[logs[below + 1] >= level]
    if len(below) == 0:
        raise ExtractError(f"the curve never reaches {target:.4g} A from below")
    index = int(below[-1])
    share = (level - logs[index]) / (logs[index + 1] - logs[index])
    return vg[index] + share * (vg[index + 1] - vg[index])


def drain_factor(vd, thermal_voltage):
    """Share of the saturated weak-inversion current that flows at drain voltage vd."""
    return 1.0 - math.exp(-vd / thermal_voltage)


def critical_current(curves):
    """Vth0 of the maximum-gm tangent and I_crit, the 10 mV current there, read on the sub-sweep near Vth0."""
    vg, lin = curves["lin_coarse"]
    vth0, _ = max_gm_tangent(vg, lin)
    return vth0, log_value(*merge(vg, lin, *curves["lin_vth0"]), vth0)


def check_floor(current, name, curves):
    """Stop where a current lies within LEAKAGE_MARGIN times the least current of the VDD curve."""
    floor = float(np.min(curves["sat_coarse"][1]))
    if current < LEAKAGE_MARGIN * floor:
        raise ExtractError(f"{name} {current:.3g} A lies within {LEAKAGE_MARGIN:g} times the floor {floor:.3g} A "
                           f"of the VDD curve")


def thresholds(curves, vdd, vd_lin):
    """Vth0, I_crit, the constant-current DIBL at I_crit and Vth_sat of one device.

    curves holds (vg, current) pairs: lin_coarse and sat_coarse on the coarse grid, and the sub-sweeps
    lin_vth0 and sat_crit.
    """
    vth0, icrit = critical_current(curves)
    check_floor(icrit, "I_crit", curves)

    # both curves as they are at I_crit, which the 10 mV curve meets at Vth0
    vcrit = log_crossing(*merge(*curves["sat_coarse"], *curves["sat_crit"]), icrit)
    dibl = (vth0 - vcrit) / (vdd - vd_lin)
    return {"vth0": vth0, "icrit": icrit, "v_crit": vcrit, "dibl": dibl, "vth_sat": vth0 - dibl * (vdd - vd_lin)}


def weak_dibl(curves, vdd, vd_lin, thermal_voltage, decades):
    """The weak-inversion comparison: DIBL at I_ref = I_crit / (1 - exp(-q VD/kT)) / 10^decades, with the
    10 mV curve divided by that drain factor. The model never takes it.

    curves also holds the sub-sweeps lin_weak and sat_weak.
    """
    _, icrit = critical_current(curves)
    factor = drain_factor(vd_lin, thermal_voltage)
    reference = icrit / factor / 10.0 ** decades
    check_floor(reference, "I_ref", curves)
    vg_weak, lin_weak = merge(*curves["lin_coarse"], *curves["lin_weak"])
    vlin = log_crossing(vg_weak, lin_weak / factor, reference)
    vsat = log_crossing(*merge(*curves["sat_coarse"], *curves["sat_weak"]), reference)
    return {"i_ref": reference, "v_lin": vlin, "v_sat": vsat, "dibl_weak": (vlin - vsat) / (vdd - vd_lin)}


# Backscattering coefficient

def ballistic_ratio(vg, idsat, width, ceff, v_inj, vth0, dibl, vd):
    """Idsat over W C_eff (VG - (Vth0 - DIBL VD)) v_inj, which is (1 - r_c)/(1 + r_c)."""
    overdrive = np.asarray(vg, float) - (vth0 - dibl * vd)
    return np.asarray(idsat, float) / (width * ceff * overdrive * v_inj), overdrive


def rc_steps(vg, idsat, width, ceff, v_inj, vth0, dibl, vd, floor, device="device"):
    """r_c at each gate step whose overdrive is at least the floor."""
    vg = np.asarray(vg, float)
    ratio, overdrive = ballistic_ratio(vg, idsat, width, ceff, v_inj, vth0, dibl, vd)
    keep = overdrive >= floor - 1e-12
    if not np.any(keep):
        raise ExtractError(f"{device}: no gate step has an overdrive of {floor} V")
    for step, value in zip(vg[keep], ratio[keep]):
        if not 0.0 < value < 1.0:
            raise ExtractError(f"{device}: no r_c in (0, 1) at VG = {step:.3f} V "
                               f"(Idsat / ballistic current = {value:.4g})")
    rc = (1.0 - ratio[keep]) / (1.0 + ratio[keep])
    return vg[keep], rc


def fit_steps(vg, vg_ref, half_window, device="device"):
    """Mask of the gate steps in VG_ref +- half_window, at least three of them."""
    vg = np.asarray(vg, float)
    window = (vg >= vg_ref - half_window - 1e-9) & (vg <= vg_ref + half_window + 1e-9)
    if window.sum() < 3:
        raise ExtractError(f"{device}: fewer than three steps in {vg_ref} +- {half_window} V")
    return window


def rc_window(vg, idsat, width, ceff, v_inj, vth0, dibl, vd, vg_ref, half_window, device="device"):
    """Idsat and the ballistic current W C_eff (VG - (Vth0 - DIBL VD)) v_inj over VG_ref +- half_window."""
    vg = np.asarray(vg, float)
    idsat = np.asarray(idsat, float)
    window = fit_steps(vg, vg_ref, half_window, device)
    return idsat[window], width * ceff * (vg[window] - (vth0 - dibl * vd)) * v_inj


def fitted_ratio(current, ballistic):
    """Least-squares Idsat / ballistic current over the last axis, which is (1 - r_c)/(1 + r_c)."""
    current = np.asarray(current, float)
    ballistic = np.asarray(ballistic, float)
    return np.sum(current * ballistic, axis=-1) / np.sum(ballistic * ballistic, axis=-1)


def fit_rc(vg, idsat, width, ceff, v_inj, vth0, dibl, vd, vg_ref, half_window, device="device"):
    """One r_c fitted by least squares over VG_ref +- half_window.

    Idsat is linear in g = (1 - r_c)/(1 + r_c), so the least-squares g has a closed form, and r_c
    follows from it. This is the minimum that fit_rc_lmfit converges to.
    """
    current, ballistic = rc_window(vg, idsat, width, ceff, v_inj, vth0, dibl, vd, vg_ref, half_window, device)
    ratio = float(fitted_ratio(current, ballistic))
    if not 0.0 < ratio < 1.0:
        raise ExtractError(f"{device}: the r_c fit found no value in (0, 1) near VG = {vg_ref} V "
                           f"(fitted Idsat / ballistic current {ratio:.4g})")
    return (1.0 - ratio) / (1.0 + ratio)


def fit_rc_lmfit(vg, idsat, width, ceff, v_inj, vth0, dibl, vd, vg_ref, half_window, device="device"):
    """One r_c fitted by lmfit over VG_ref +- half_window, the least squares of fit_rc solved in r_c itself."""
    # Import lmfit here, because the replay post script reaches this module in every one of signoff's
    # samples, and lmfit with scipy takes about 2 s to load
    import lmfit

    current, ballistic = rc_window(vg, idsat, width, ceff, v_inj, vth0, dibl, vd, vg_ref, half_window, device)
    parameters = lmfit.Parameters()
    parameters.add("rc", value=0.5)

    def residuals(values):
        rc = values["rc"].value
        return ballistic * (1.0 - rc) / (1.0 + rc) - current

    result = lmfit.minimize(residuals, parameters, method="leastsq", xtol=1e-15, ftol=1e-15, gtol=1e-15)
    rc = float(result.params["rc"].value)
    if not result.success:
        raise ExtractError(f"{device}: the lmfit r_c fit near VG = {vg_ref} V did not converge ({result.message})")
    if not 0.0 < rc < 1.0:
        raise ExtractError(f"{device}: the r_c fit found no value in (0, 1) near VG = {vg_ref} V "
                           f"(lmfit gives r_c {rc:.4g})")
    return rc


# Capacitance and velocity

def window_mask(vg, centre, half_window):
    vg = np.asarray(vg, float)
    mask = (vg >= centre - half_window - 1e-9) & (vg <= centre + half_window + 1e-9)
    if mask.sum() < 3:
        raise ExtractError(f"fewer than three points in {centre} +- {half_window} V")
    return mask


def ceff_from_capacitance(vg, short, long, width, lengths, centre, half_window):
    """Gate-to-channel capacitance per area (F/m2) differenced over two lengths."""
    mask = window_mask(vg, centre, half_window)
    area = width * (lengths[1] - lengths[0]) * 1e-12
    per_area = (np.asarray(long, float) - np.asarray(short, float)) / area
    return float(per_area[mask].mean())


def ceff_from_charge(vg, short, long, width, lengths, centre, half_window):
    """Slope of the inversion charge per area (F/m2) over the same window."""
    mask = window_mask(vg, centre, half_window)
    area = width * (lengths[1] - lengths[0]) * 1e-12
    charge = (np.asarray(long, float) - np.asarray(short, float)) / area
    slope, _ = np.polyfit(np.asarray(vg, float)[mask], charge[mask], 1)
    return float(slope)


def oxide_capacitance(toxe, epsrox=3.9):
    """Oxide capacitance per area (F/m2) of an electrical oxide thickness in m."""
    return epsrox * EPSILON_0 / toxe


def thermal_velocity(mass_ratio, temperature):
    """Non-degenerate unidirectional thermal velocity sqrt(2kT/(pi m*)) in m/s."""
    return math.sqrt(2 * BOLTZMANN * temperature / (math.pi * mass_ratio * ELECTRON_MASS))
