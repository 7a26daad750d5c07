"""Draw maps"""

import itertools
import math
import re
import time
from pathlib import Path

import numpy as np

from axmis import evaluation, kit, pending, store
from axmis.evaluation import DRAWS, PARAMETERS, MapError, map_path as result_path
from axmis.ngspice import Runner, RunError, figures
from axmis.study import Device

UNITS = {"vth0": "V", "dibl": "V/V", "rc": ""}
CELL_SIZES = (("nfet", 0.15, 0.13), ("nfet", 0.3, 0.13), ("pfet", 0.15, 0.13), ("pfet", 0.3, 0.13))

# Design in kit sigmas: the w axis at 49 values and every other axis at 13, the 4-cube corners at two
# radii, the centre once, and each other draw at plus and minus 2 sigmas beside w at 8 values
SPAN = 6.0
AXIS_POINTS = 13
W_AXIS_POINTS = 49
CORNER_SIGMAS = (2.0, 4.0)
CROSS_W = (-6.0, -5.0, -3.0, -1.0, 1.0, 3.0, 5.0, 6.0)
CROSS_SIGMA = 2.0

# Cubic knots of the w terms, on the design's axis
W_KNOTS = (-4.0, -2.0, 0.0, 2.0, 4.0)

# The kit's PSP model takes another branch below some drawn widths, which puts a kink in every parameter
# along w. Splits are searched for one at a time at the design's w axis points and their midpoints, each
# placed to 0.01 sigma by a cubic with a hinge over the axis within 1.5 sigmas, and a split is kept only while
# dropping it raises the axis residual at least tenfold. Each split needs 3 axis points beyond it.
SPLIT_GAIN = 10.0
MOST_SPLITS = 3
SPLIT_SIDE_POINTS = 3
SPLIT_STEP = 0.01
SPLIT_WINDOW = 1.5

# An axis residual below this, on parameters scaled to their range, is round-off and counts as none
ROUND_OFF = 1e-20

# The Id-VG deck's control loops cost about the square of its copies, so a design runs in decks of at most
# 28 copies
DECK_COPIES = 28

# Map test against direct kit draws, and the Monte Carlo sigma that judges it
CHECK_DRAWS = 20
SIGMA_SHARE = 0.05

# The Id-VG deck's control loops cost about the square of its copies (a 100-copy deck 12 s, a 20-copy
# deck 1 s), so the stand-in sigma run takes five decks of 20
SIGMA_DECKS = 5
SIGMA_COPIES = 20

# Seeds of the stage's own decks, away from signoff's (1 to N) and the study's mismatch (300001) and
# cell (400001) samples. Each size takes the base plus its index.
CHECK_SEED_BASE = 500001
SIGMA_SEED_BASE = 510001
ALTER_SEED = 520001

# A nominal instance with a sample's draws altered in must give that sample's current to six digits
ALTER_TOLERANCE = 1e-6
READBACK_TOLERANCE = 1e-10


def report_name(result):
    return f"maps_{result}.md"


# Standardised draws

def nominal_draws(width, length):
    """Nominal value of each draw of an instance of W and L in um, in ngspice's units."""
    return {"w": width * 1e-6, "l": length * 1e-6, "delvto": 0.0, "factuo": 1.0}


def standardise(draws, nominal, sigmas):
    """Each draw in kit sigmas from its nominal value, as an array of the draws' order (last axis)."""
    columns = [(np.asarray(draws[name], float) - nominal[name]) / sigmas[name] for name in DRAWS]
    return np.stack(columns, axis=-1)


def unstandardise(z, nominal, sigmas):
    z = np.asarray(z, float)
    return {name: nominal[name] + z[..., index] * sigmas[name] for index, name in enumerate(DRAWS)}


def design(span=SPAN, axis_points=AXIS_POINTS, w_points=W_AXIS_POINTS, corners=CORNER_SIGMAS, cross=CROSS_W,
           cross_sigma=CROSS_SIGMA):
    """The design's points in standardised draws: centre, each axis off the centre, the cube corners, then
    each other draw at plus and minus cross_sigma beside w."""
    count = len(DRAWS)
    points = [np.zeros(count)]
    for axis in range(count):
        for value in np.linspace(-span, span, w_points if axis == 0 else axis_points):
            if value != 0.0:
                point = np.zeros(count)
                point[axis] = value
                points.append(point)
    for radius in corners:
        for signs in itertools.product((-1.0, 1.0), repeat=count):
            points.append(radius * np.array(signs))
    for value in cross:
        for axis in range(1, count):
            for sign in (-1.0, 1.0):
                point = np.zeros(count)
                point[0], point[axis] = value, sign * cross_sigma
                points.append(point)
    return np.array(points)


def deck_parts(count, most=DECK_COPIES):
    """Start and stop of each deck's share of count design points, as even as the count allows."""
    if count < 1 or most < 1:
        raise MapError(f"cannot share {count} design points among decks of {most}")
    bounds = np.linspace(0, count, math.ceil(count / most) + 1).round().astype(int)
    return list(zip(bounds[:-1].tolist(), bounds[1:].tolist()))


# Polynomial terms

def powers(count=len(DRAWS)):
    """Exponents of the terms: the constant, each draw's cubic, then the pairwise products."""
    rows = [[0] * count]
    for axis in range(count):
        for power in (1, 2, 3):
            row = [0] * count
            row[axis] = power
            rows.append(row)
    for first, second in itertools.combinations(range(count), 2):
        row = [0] * count
        row[first] = row[second] = 1
        rows.append(row)
    return np.array(rows, dtype=int)


def hinge(zw, knot):
    """Distance of z_w past a knot away from the centre: below a knot under 0, above a knot at 0 or over."""
    zw = np.asarray(zw, float)
    return np.maximum(0.0, knot - zw) if knot < 0 else np.maximum(0.0, zw - knot)


def map_terms(splits=(), knots=W_KNOTS, count=len(DRAWS)):
    """Exponents and hinges (knot, power) of a map's terms.

    The polynomial terms come first, then z_w^2 times each other draw, a cubic hinge at each knot, and at
    each split the hinge's first three powers and the hinge times each other draw.
    """
    rows = powers(count).tolist()
    hinges = [[0.0, 0]] * len(rows)
    for axis in range(1, count):
        row = [0] * count
        row[0], row[axis] = 2, 1
        rows.append(row)
        hinges.append([0.0, 0])
    for knot in knots:
        rows.append([0] * count)
        hinges.append([float(knot), 3])
    for split in splits:
        for power in (1, 2, 3):
            rows.append([0] * count)
            hinges.append([float(split), power])
        for axis in range(1, count):
            row = [0] * count
            row[axis] = 1
            rows.append(row)
            hinges.append([float(split), 1])
    return np.array(rows, dtype=int), np.array(hinges, dtype=float)


def term_names(exponents, hinges=None, names=DRAWS):
    labels = []
    for index, row in enumerate(exponents):
        factors = [f"z_{name}" + (f"^{power}" if power > 1 else "") for name, power in zip(names, row) if power]
        if hinges is not None and hinges[index][1]:
            knot, power = hinges[index]
            side = "below" if knot < 0 else "above"
            factors.append(f"h_{side}({knot:+.2f})" + (f"^{int(power)}" if power > 1 else ""))
        labels.append(" ".join(factors) or "1")
    return labels


def term_values(z, exponents, hinges=None):
    """Every term at every point, points by terms."""
    z = np.atleast_2d(np.asarray(z, float))
    values = np.prod(z[:, None, :] ** exponents[None, :, :], axis=2)
    if hinges is not None:
        for index, (knot, power) in enumerate(hinges):
            if power:
                values[:, index] *= hinge(z[:, 0], knot) ** power
    return values


def fit(z, values, exponents, hinges=None):
    """Least-squares coefficients of the terms, which the design must determine."""
    matrix = term_values(z, exponents, hinges)
    values = np.asarray(values, float)
    if matrix.shape[0] < matrix.shape[1]:
        raise MapError(f"a design of {matrix.shape[0]} points cannot fit {matrix.shape[1]} terms")
    rank = np.linalg.matrix_rank(matrix)
    if rank < matrix.shape[1]:
        raise MapError(f"the design of {matrix.shape[0]} points determines only {rank} of {matrix.shape[1]} terms")
    if values.shape != (matrix.shape[0],) or not np.all(np.isfinite(values)):
        raise MapError(f"the fit needs one finite value a design point, {matrix.shape[0]} in all")
    coefficients, *_ = np.linalg.lstsq(matrix, values, rcond=None)
    return coefficients


# Splits along w

def w_axis(points, values):
    """The design's w axis (the centre and every point that moves w alone) in order, with each parameter's
    values there."""
    points = np.asarray(points, float)
    on_axis = np.all(points[:, 1:] == 0, axis=1)
    order = np.argsort(points[on_axis, 0], kind="stable")
    return points[on_axis, 0][order], {name: np.asarray(values[name], float)[on_axis][order] for name in values}


def axis_matrix(zw, splits, knots=W_KNOTS):
    """The w terms of a map along its w axis: a cubic, a cubic hinge at each knot, and the first three powers
    of the hinge at each split."""
    columns = [np.ones_like(zw), zw, zw ** 2, zw ** 3] + [hinge(zw, knot) ** 3 for knot in knots]
    for split in splits:
        columns += [hinge(zw, split) ** power for power in (1, 2, 3)]
    return np.column_stack(columns)


def axis_residual(zw, scaled, splits, knots=W_KNOTS):
    """Sum of squared residuals of the w terms' least-squares fit over the scaled parameter columns."""
    matrix = axis_matrix(zw, splits, knots)
    coefficients, *_ = np.linalg.lstsq(matrix, scaled, rcond=None)
    return float(np.sum((matrix @ coefficients - scaled) ** 2))


def split_holds(before, after, gain=SPLIT_GAIN):
    """A split is kept where it cuts the axis residual at least gain-fold, round-off counted as none."""
    return bool(before >= gain * max(after, ROUND_OFF))


def place_split(zw, scaled, near, knots=W_KNOTS, step=SPLIT_STEP, window=SPLIT_WINDOW):
    """The split within one axis interval of near where a cubic over the axis within window sigmas of it,
    with the first two powers of the split's hinge, fits best, off every knot.

    The hinge's cube is left out here, because with it the 3 axis points beyond a split near the end of the
    axis would fit every place alike.
    """
    inside = np.abs(zw - near) <= window
    if np.sum(inside) < 9:
        raise MapError(f"the w axis holds {np.sum(inside)} points within {window:g} sigmas of {near:+.3f}, "
                       "too few to place a split")
    spacing = float(np.min(np.diff(zw)))
    trial = (round(near / step) + np.arange(-round(spacing / step), round(spacing / step) + 1)) * step
    trial = [value for value in trial if not np.any(np.isclose(value, knots, rtol=0, atol=step / 2))]
    residuals = []
    for value in trial:
        part = hinge(zw[inside], value)
        matrix = np.column_stack([zw[inside] ** power for power in range(4)] + [part, part ** 2])
        coefficients, *_ = np.linalg.lstsq(matrix, scaled[inside], rcond=None)
        residuals.append(float(np.sum((matrix @ coefficients - scaled[inside]) ** 2)))
    return float(round(trial[int(np.argmin(residuals))], 6))


def find_splits(zw, values, knots=W_KNOTS, gain=SPLIT_GAIN, most=MOST_SPLITS, side_points=SPLIT_SIDE_POINTS):
    """Splits of the w terms, each kept only while dropping it raises the axis residual at least gain-fold.

    Each parameter is scaled by its range along the axis, so all three weigh alike. Returns the kept splits
    in the order found and, for each split tried, its place, the residual without it and with it, and
    whether it was kept.
    """
    zw = np.asarray(zw, float)
    columns = [np.asarray(values[name], float) for name in values]
    if zw.ndim != 1 or not np.all(np.isfinite(zw)) or any(column.shape != zw.shape or not np.all(np.isfinite(column))
                                                          for column in columns):
        raise MapError("the w axis needs one finite value of each parameter a point")
    if len(zw) < 2 * side_points + 4 + len(knots) or np.any(np.diff(zw) <= 0):
        raise MapError(f"the w axis of {len(zw)} points is too short or not in order to search for splits")
    ranges = [np.ptp(column) for column in columns]
    scaled = np.column_stack([column / spread for column, spread in zip(columns, ranges) if spread > 0])

    # Add splits one at a time at the axis point or midpoint that leaves the least residual
    first, last = zw[side_points - 1], zw[-side_points]
    candidates = np.sort(np.concatenate([zw, (zw[:-1] + zw[1:]) / 2]))
    candidates = candidates[(candidates > first) & (candidates < last)]
    splits = []
    for _ in range(most):
        taken = list(knots) + splits
        trial = [value for value in candidates if not np.any(np.isclose(value, taken, rtol=0, atol=SPLIT_STEP))]
        if not trial:
            break
        residuals = [axis_residual(zw, scaled, splits + [value], knots) for value in trial]
        splits.append(place_split(zw, scaled, trial[int(np.argmin(residuals))], knots))

    # Drop the split whose loss raises the residual least, while that is less than gain-fold
    dropped = []
    while splits:
        whole = axis_residual(zw, scaled, splits, knots)
        without = [axis_residual(zw, scaled, splits[:index] + splits[index + 1:], knots)
                   for index in range(len(splits))]
        least = min(range(len(splits)), key=lambda index: (without[index], index))
        if split_holds(without[least], whole, gain):
            break
        dropped.append({"split": splits[least], "before": without[least], "after": whole, "kept": False})
        del splits[least]
    trials = []
    if splits:
        whole = axis_residual(zw, scaled, splits, knots)
        trials = [{"split": split, "before": axis_residual(zw, scaled, splits[:index] + splits[index + 1:], knots),
                   "after": whole, "kept": True} for index, split in enumerate(splits)]
    return splits, trials + dropped


# Evaluation with numpy alone

def checked_map(entry, name="map"):
    """The arrays of one size's map, each checked against the others."""
    exponents, hinges, nominal, sigmas, span, coefficients = evaluation.checked_map(entry, name)
    return (np.array(exponents, dtype=int), np.array(hinges, dtype=float), nominal, sigmas, span,
            {key: np.array(values) for key, values in coefficients.items()})


def evaluate(entry, draws, instance="instance"):
    """Vth0, DIBL and r_c of one size's map at draws (by name, in ngspice's units); a draw beyond the span
    fails and is never extrapolated."""
    exponents, hinges, nominal, sigmas, span, coefficients = checked_map(entry, instance)
    evaluation.check_draws(draws, instance)
    z = np.atleast_2d(standardise(draws, nominal, sigmas))

    # Test for inside rather than outside, because NaN fails every comparison
    outside = ~(np.abs(z) <= span)
    if np.any(outside):
        row, column = np.argwhere(outside)[0]
        name = DRAWS[column]
        value = float(np.atleast_1d(np.asarray(draws[name], float))[row])
        where = f"{instance} (row {row + 1})" if np.ndim(draws[name]) else instance
        raise evaluation.beyond_span(where, name, value, z[row, column], span)
    terms = term_values(z, exponents, hinges)
    found = {key: terms @ values for key, values in coefficients.items()}
    if np.ndim(draws[DRAWS[0]]) == 0:
        return {key: float(values[0]) for key, values in found.items()}
    return found


def load(build, result):
    """Every size's map of a corner, each checked, or an error that says what to do."""
    path = result_path(build, result)
    data = store.load(path, "draw maps", "axmis maps")
    if not isinstance(data, dict) or not isinstance(data.get("maps"), dict) or not data["maps"]:
        raise MapError(f"{path}: holds no draw maps; run 'axmis maps' again")
    for name, entry in data["maps"].items():
        checked_map(entry, f"{path} {name}")
    return data


# Decks

def draw_parameter(study, index, kind, name):
    return kit.device_parameter(study.kit, kind, f"x{index}.x0", name)


def readback_lines(study, device, count):
    return "".join(f"print {draw_parameter(study, index, device.kind, name)}\n"
                   for index in range(1, count + 1) for name in DRAWS)


def before_sweep(deck, lines):
    """The deck with lines put in front of its first dc sweep."""
    sweep = re.search(r"^dc ", deck, re.M)
    if not sweep:
        raise ValueError("the Id-VG deck has no dc sweep")
    return deck[:sweep.start()] + lines + deck[sweep.start():]


def map_deck(study, header, netlist, device, points, project):
    """Copies of a nominal device, one a design point, each draw set by alter after the operating point and
    printed back before the first sweep."""
    from axmis import devices

    nominal = nominal_draws(device.width, device.length)
    sigmas = kit.draw_sigmas(study.kit, device.kind, device.width, device.length)
    values = unstandardise(points, nominal, sigmas)
    deck = devices.idvg_deck(study, header, netlist, [device] * len(points), project)
    alters = "".join(f"alter {draw_parameter(study, index, device.kind, name)} = {values[name][index - 1]:.12g}\n"
                     for index in range(1, len(points) + 1) for name in DRAWS)
    return before_sweep(deck, "op\n" + alters + readback_lines(study, device, len(points))), values


def drawn_deck(study, header, netlist, device, count, project):
    """Copies of a device that draw their own mismatch, each draw printed before the first sweep."""
    from axmis import devices

    deck = devices.idvg_deck(study, header, netlist, [device] * count, project)
    return before_sweep(deck, readback_lines(study, device, count))


def readback(study, log, device, count, label, expected=None):
    """The four draws of every copy as the log prints them, checked against the values set where given."""
    printed = {name.lower(): value for name, value in
               re.findall(r"^\s*(@\S+\[\w+\])\s*=\s*([-+0-9.eE]+)\s*$", log, re.M)}
    found = {name: [] for name in DRAWS}
    for index in range(1, count + 1):
        for name in DRAWS:
            key = draw_parameter(study, index, device.kind, name).lower()
            if key not in printed:
                raise RunError(f"{label}: the log gives no {key} ({device.name} copy {index})")
            value = float(printed[key])
            if expected is not None:
                wanted = float(expected[name][index - 1])
                if not math.isclose(value, wanted, rel_tol=READBACK_TOLERANCE, abs_tol=1e-15):
                    raise RunError(f"{label}: {device.name} copy {index} reads {name} {value:.12g}, it was set to "
                                   f"{wanted:.12g}")
            found[name].append(value)
    return {name: np.array(values) for name, values in found.items()}


def characterise(study, device, outputs, log, count, ceff, labels):
    """Vth0, DIBL and fitted r_c of every copy, as the device and mismatch stages extract them.

    fit_rc is the closed-form minimum of the device stage's lmfit fit, at a small share of its time.
    """
    from axmis import devices, extract

    vdd = study.corner["vdd"]
    sweep, fit_settings = study.sweep, study.fit
    per_device, _ = devices.curves(outputs, log, count)
    rows = {name: [] for name in PARAMETERS}
    for curve, label in zip(per_device, labels):
        try:
            values = extract.thresholds(curve, vdd, sweep["vd_lin"])
            vg, idsat = curve["sat_coarse"]
            rc = extract.fit_rc(vg, idsat, device.width * 1e-6, ceff, study.v_inj(device.kind), values["vth0"],
                                values["dibl"], vdd, fit_settings["vg_ref"], fit_settings["half_window"],
                                device=label)
        except extract.ExtractError as error:
            message = str(error)
            raise extract.ExtractError(message if label in message else f"{label}: {message}") from None
        rows["vth0"].append(values["vth0"])
        rows["dibl"].append(values["dibl"])
        rows["rc"].append(rc)
    return {name: np.array(values) for name, values in rows.items()}


# Alter check

def alter_deck(study, header, netlist, sizes, alters=""):
    """Currents of one instance of each size at VD = VDD and at the linear drain bias, VG = VDD, after the
    alters."""
    vdd, vd_lin = study.corner["vdd"], study.sweep["vd_lin"]
    handles = kit.kit_info(study.kit)["handles"]
    lines = ["* Alter check of the draw maps", header.rstrip("\n"), netlist.rstrip("\n"),
             f"Vd dn 0 {vdd:g}", f"Vp dp 0 {-vdd:g}", f"Vg gn 0 {vdd:g}", f"Vh gp 0 {-vdd:g}"]
    for index, device in enumerate(sizes, start=1):
        drain, gate = ("dn", "gn") if device.kind == "nfet" else ("dp", "gp")
        lines += [f"Vm{index} {drain} d{index} 0",
                  f"X{index} d{index} {gate} 0 0 {handles[device.kind]} w={device.width:g} l={device.length:g}"]
    draws = "".join(f"print {draw_parameter(study, index, device.kind, name)}\n"
                    for index, device in enumerate(sizes, start=1) for name in DRAWS)
    control = (".control\nset numdgt=12\nop\n" + alters + draws + "op\n"
               + "".join(f"let sat{index} = i(vm{index})\n" for index in range(1, len(sizes) + 1))
               + f"print {' '.join(f'sat{index}' for index in range(1, len(sizes) + 1))}\n"
               + f"alter Vd dc = {vd_lin:g}\nalter Vp dc = {-vd_lin:g}\nop\n"
               + "".join(f"let lin{index} = i(vm{index})\n" for index in range(1, len(sizes) + 1))
               + f"print {' '.join(f'lin{index}' for index in range(1, len(sizes) + 1))}\n.endc\n.end\n")
    return "\n".join(lines) + "\n" + control


def alter_currents(log, count, label):
    printed = figures(log)
    found = {}
    for bias in ("sat", "lin"):
        for index in range(1, count + 1):
            name = f"{bias}{index}"
            if name not in printed:
                raise RunError(f"{label}: the log gives no {name}")
            found[name] = printed[name]
    return found


def compare_currents(sample, altered, tolerance=ALTER_TOLERANCE):
    """Largest relative difference of the altered nominal currents from the sample's, and the current it
    was found at; past the tolerance it fails."""
    if set(sample) != set(altered) or not sample:
        raise MapError(f"the alter check compares {sorted(altered)} with {sorted(sample)}")
    differences = {name: abs(altered[name] - sample[name]) / abs(sample[name]) if sample[name] else math.inf
                   for name in sample}
    worst = max(sorted(differences), key=lambda name: differences[name])
    if not differences[worst] <= tolerance:
        raise MapError(f"alter check: {worst} of the nominal instance with the sample's draws altered in is "
                       f"{altered[worst]:.9g} A against the sample's {sample[worst]:.9g} A, a relative difference "
                       f"of {differences[worst]:.3g}, more than {tolerance:g}")
    return differences[worst], worst


def alter_check(study, runner, netlist, sizes, seed=ALTER_SEED):
    """A mismatch sample of one instance of each size, and the nominal instances with its draws altered in."""
    label = f"{study.result}-alter"
    header = kit.header(study.kit, study.corner, seed=seed, mismatch=True)
    sample = runner.run_cached(alter_deck(study, header, netlist, sizes), [], f"{label}-sample", seed)
    printed = {name.lower(): float(value) for name, value in
               re.findall(r"^\s*(@\S+\[\w+\])\s*=\s*([-+0-9.eE]+)\s*$", sample["log"], re.M)}
    alters = ""
    for index, device in enumerate(sizes, start=1):
        for name in DRAWS:
            key = draw_parameter(study, index, device.kind, name)
            if key.lower() not in printed:
                raise RunError(f"{label}-sample: the log gives no {key}")
            alters += f"alter {key} = {printed[key.lower()]:.12g}\n"
    nominal = runner.run_cached(alter_deck(study, kit.header(study.kit, study.corner), netlist, sizes, alters), [],
                                f"{label}-nominal")
    count = len(sizes)
    difference, at = compare_currents(alter_currents(sample["log"], count, f"{label}-sample"),
                                      alter_currents(nominal["log"], count, f"{label}-nominal"))
    return {"seed": seed, "difference": difference, "at": at,
            "seconds": sample["seconds"] + nominal["seconds"]}


# Map test

def worst_errors(errors, sigmas, share=SIGMA_SHARE):
    """Each parameter's worst error (largest magnitude, sign kept) and its share of the Monte Carlo sigma.

    A share past the limit marks the parameter missed.
    """
    found = {}
    for name in PARAMETERS:
        values = np.asarray(errors[name], float)
        if values.size == 0 or not np.all(np.isfinite(values)):
            raise MapError(f"{name}: the map test gives no finite error at every draw")
        sigma = float(sigmas[name])
        if not (math.isfinite(sigma) and sigma > 0):
            raise MapError(f"{name}: Monte Carlo sigma {sigma!r} is not a positive number")
        index = int(np.argmax(np.abs(values)))
        found[name] = {"error": float(values[index]), "draw": index, "sigma": sigma,
                       "share": abs(float(values[index])) / sigma}
        found[name]["missed"] = not found[name]["share"] <= share
    return found


def mismatch_sigmas(build, result, names):
    """Monte Carlo sigma of each parameter at each size from the mismatch stage, or None where it has not run."""
    from axmis import mismatch

    path = mismatch.result_path(build, result)
    if not path.exists():
        return None
    data = mismatch.load(build, result)
    found = {}
    for name in names:
        try:
            found[name] = {key: float(data["sizes"][name]["sd"][key]) for key in PARAMETERS}
        except (KeyError, TypeError, ValueError) as error:
            raise MapError(f"{path}: no Monte Carlo sigma of {name} ({type(error).__name__} {error}); "
                           "run 'axmis mismatch' again") from None
    run = data.get("run", {})
    found["run"] = {key: run.get(key) for key in ("command", "commit", "seed_base", "samples")}
    return found


# Stage

def device_names(device, count, what):
    return {f"x{index}": f"{device.name} {what} {index}" for index in range(1, count + 1)}


def run(study, build="build", project=None, sizes=CELL_SIZES, report_folder=None):
    """Draw maps of the kit's cell transistor sizes, held against direct kit draws the design never held."""
    from axmis import devices
    from axmis.reports.maps import maps_markdown

    project = Path(project) if project else devices.ROOT
    if tuple(kit.kit_info(study.kit)["draws"]) != DRAWS:
        raise MapError(f"{study.kit}: draws {kit.kit_info(study.kit)['draws']}, the maps take {DRAWS}; "
                       "a kit of delvto alone uses the delvto tables")
    path = result_path(build, study.result)
    store.remove(path)
    chosen = [size if isinstance(size, Device) else Device(size[0], float(size[1]), float(size[2])) for size in sizes]
    ceff = {kind: values["capacitance"] for kind, values in devices.load(build, study.result)["ceff"].items()}
    netlist = devices.own_netlist(project, study.kit)
    header = kit.header(study.kit, study.corner)
    runner = Runner(build, "maps")
    points = design()
    parts = deck_parts(len(points))
    outputs = [f"{name}.txt" for name in devices.SWEEPS]
    started = time.perf_counter()

    # Check that alters stand in for the kit's draws
    altered = alter_check(study, runner, netlist, chosen)
    print(f"maps: alter check, the nominal instances with a sample's draws altered in give its currents to "
          f"{altered['difference']:.2g} ({altered['at']}, seed {altered['seed']}, {altered['seconds']:.1f} s)",
          flush=True)

    # Take the Monte Carlo sigma from the mismatch stage where it has run
    sigmas = mismatch_sigmas(build, study.result, [device.name for device in chosen])
    source = "mismatch" if sigmas is not None else "own"
    mismatch_run = sigmas.pop("run") if sigmas is not None else None

    # Put every deck on the workers at once: map decks, map test decks and the stand-in sigma decks
    jobs, design_values = [], {}
    for device in chosen:
        for part, (start, stop) in enumerate(parts, start=1):
            deck, design_values[device.name, part] = map_deck(study, header, netlist, device, points[start:stop],
                                                              project)
            names = {f"x{index}": f"{device.name} design point {start + index}"
                     for index in range(1, stop - start + 1)}
            jobs.append((deck, outputs, f"{study.result}-{device.name}-map-{part}", None, names))
    for index, device in enumerate(chosen):
        seed = CHECK_SEED_BASE + index
        drawn = kit.header(study.kit, study.corner, seed=seed, mismatch=True)
        jobs.append((drawn_deck(study, drawn, netlist, device, CHECK_DRAWS, project), outputs,
                     f"{study.result}-{device.name}-check", seed, device_names(device, CHECK_DRAWS, "check copy")))
    if source == "own":
        for index, device in enumerate(chosen):
            for part in range(SIGMA_DECKS):
                seed = SIGMA_SEED_BASE + index * SIGMA_DECKS + part
                drawn = kit.header(study.kit, study.corner, seed=seed, mismatch=True)
                jobs.append((drawn_deck(study, drawn, netlist, device, SIGMA_COPIES, project), outputs,
                             f"{study.result}-{device.name}-sigma-{part + 1}", seed,
                             device_names(device, SIGMA_COPIES, f"sigma copy (seed {seed})")))

    def progress(done, total, label):
        print(f"maps: {done} of {total} decks done ({label})", flush=True)

    print(f"maps: {len(chosen)} sizes, {len(points)} design points each in {len(parts)} decks and {CHECK_DRAWS} "
          f"direct draws for the map test, {len(jobs)} decks on {runner.jobs} workers", flush=True)
    records = dict(zip((job[2] for job in jobs), runner.map(jobs, progress)))

    # Fit each size's map, its w terms split where the model takes another branch
    maps, timing = {}, {}
    for device in chosen:
        extracted = {name: [] for name in PARAMETERS}
        timing[device.name] = {"map": 0.0}
        for part, (start, stop) in enumerate(parts, start=1):
            record = records[f"{study.result}-{device.name}-map-{part}"]
            readback(study, record["log"], device, stop - start, f"{device.name} map deck {part}",
                     design_values[device.name, part])
            labels = [f"{device.name} at design point {index} (" + ", ".join(f"{name} {value:+g}" for name, value in
                                                                             zip(DRAWS, points[index - 1])) + " sigma)"
                      for index in range(start + 1, stop + 1)]
            found = characterise(study, device, record["outputs"], record["log"], stop - start, ceff[device.kind],
                                 labels)
            for name in PARAMETERS:
                extracted[name] += found[name].tolist()
            timing[device.name]["map"] += record["seconds"]
        extracted = {name: np.array(values) for name, values in extracted.items()}
        splits, trials = find_splits(*w_axis(points, extracted))
        exponents, hinges = map_terms(splits)
        coefficients = {name: fit(points, extracted[name], exponents, hinges) for name in PARAMETERS}
        matrix = term_values(points, exponents, hinges)
        misfit = {name: matrix @ coefficients[name] - extracted[name] for name in PARAMETERS}
        residual = {name: float(np.max(np.abs(values))) for name, values in misfit.items()}
        residual_at = {name: points[int(np.argmax(np.abs(values)))].tolist() for name, values in misfit.items()}
        maps[device.name] = {"kind": device.kind, "width": device.width, "length": device.length,
                             "draws": list(DRAWS), "nominal": nominal_draws(device.width, device.length),
                             "sigma": kit.draw_sigmas(study.kit, device.kind, device.width, device.length),
                             "span": SPAN, "terms": term_names(exponents, hinges), "powers": exponents.tolist(),
                             "hinges": hinges.tolist(), "knots": list(W_KNOTS), "splits": splits,
                             "split_trials": trials,
                             "coefficients": {name: values.tolist() for name, values in coefficients.items()},
                             "design_residual": residual, "design_residual_at": residual_at}
        print(f"maps: {device.name:18s} map decks {timing[device.name]['map']:.1f} s, splits of w at "
              f"{', '.join(f'{value:+.2f}' for value in splits) or 'none'} sigma, {len(exponents)} terms, largest "
              f"residual on the design Vth0 {residual['vth0'] * 1e3:.3f} mV, DIBL {residual['dibl']:.2e} V/V, "
              f"r_c {residual['rc']:.2e}", flush=True)

    # Take each size's sigma from the stand-in decks where the mismatch stage has not run
    if source == "own":
        sigmas = {}
        print(f"maps: no mismatch results, so each size's Monte Carlo sigma is a stand-in from {SIGMA_DECKS} decks "
              f"of {SIGMA_COPIES} direct kit draws of the stage's own", flush=True)
        for index, device in enumerate(chosen):
            direct = {name: [] for name in PARAMETERS}
            timing[device.name]["sigma"] = 0.0
            for part in range(SIGMA_DECKS):
                seed = SIGMA_SEED_BASE + index * SIGMA_DECKS + part
                record = records[f"{study.result}-{device.name}-sigma-{part + 1}"]
                readback(study, record["log"], device, SIGMA_COPIES, f"{device.name} sigma deck {part + 1}")
                labels = [f"{device.name} sigma copy {copy} (seed {seed})" for copy in range(1, SIGMA_COPIES + 1)]
                found = characterise(study, device, record["outputs"], record["log"], SIGMA_COPIES,
                                     ceff[device.kind], labels)
                for name in PARAMETERS:
                    direct[name] += found[name].tolist()
                timing[device.name]["sigma"] += record["seconds"]
            sigmas[device.name] = {name: float(np.std(direct[name], ddof=1)) for name in PARAMETERS}

    # Hold each map against direct kit draws
    checks, misses = {}, []
    for index, device in enumerate(chosen):
        seed = CHECK_SEED_BASE + index
        record = records[f"{study.result}-{device.name}-check"]
        draws = readback(study, record["log"], device, CHECK_DRAWS, f"{device.name} check")
        labels = [f"{device.name} check copy {copy} (seed {seed})" for copy in range(1, CHECK_DRAWS + 1)]
        direct = characterise(study, device, record["outputs"], record["log"], CHECK_DRAWS, ceff[device.kind],
                              labels)
        mapped = evaluate(maps[device.name], draws, f"{device.name} check (seed {seed})")
        worst = worst_errors({name: mapped[name] - direct[name] for name in PARAMETERS}, sigmas[device.name])
        z = standardise(draws, maps[device.name]["nominal"], maps[device.name]["sigma"])
        checks[device.name] = {"seed": seed, "draws": {name: values.tolist() for name, values in draws.items()},
                               "largest_sigmas": float(np.max(np.abs(z))),
                               "direct": {name: values.tolist() for name, values in direct.items()},
                               "mapped": {name: values.tolist() for name, values in mapped.items()},
                               "worst": worst}
        timing[device.name]["check"] = record["seconds"]
        for name in PARAMETERS:
            entry = worst[name]
            unit = f" {UNITS[name]}" if UNITS[name] else ""
            print(f"maps: {device.name:18s} {name:4s} worst error {entry['error']:+.3e}{unit} at draw "
                  f"{entry['draw'] + 1}, {entry['share']:.1%} of the Monte Carlo sigma {entry['sigma']:.3e}"
                  f"{' (miss)' if entry['missed'] else ''}", flush=True)
            if entry["missed"]:
                misses.append((device.name, name, entry))

    seconds = time.perf_counter() - started
    result = {"corner": study.corner, "kit": study.kit, "result": study.result, "study": str(study.path),
              "run": {"command": "axmis maps", "commit": devices.commit(), "check_seed_base": CHECK_SEED_BASE,
                      "check_draws": CHECK_DRAWS, "sigma_source": source, "mismatch_run": mismatch_run,
                      "sigma_seed_base": SIGMA_SEED_BASE if source == "own" else None,
                      "sigma_draws": SIGMA_DECKS * SIGMA_COPIES if source == "own" else None,
                      "sigma_decks": SIGMA_DECKS if source == "own" else None,
                      "workers": runner.jobs, "seconds": seconds},
              "design": {"span": SPAN, "axis_points": AXIS_POINTS, "w_axis_points": W_AXIS_POINTS,
                         "corner_sigmas": list(CORNER_SIGMAS), "cross_w": list(CROSS_W),
                         "cross_sigma": CROSS_SIGMA, "points": len(points), "decks": len(parts),
                         "knots": list(W_KNOTS), "split_step": SPLIT_STEP, "split_gain": SPLIT_GAIN},
              "share_limit": SIGMA_SHARE, "alter_check": altered, "timing": timing, "checks": checks,
              "misses": [{"size": size, "parameter": name, "error": entry["error"], "share": entry["share"]}
                         for size, name, entry in misses],
              "maps": maps}

    # Leave a size whose map misses out of the written maps, and list it
    left_out = sorted({size for size, _, _ in misses})
    result["left_out"] = left_out
    result["fitted"] = maps
    result["maps"] = {name: entry for name, entry in maps.items() if name not in left_out}

    folder = Path(report_folder) if report_folder else project / "reports"
    folder.mkdir(parents=True, exist_ok=True)
    (folder / report_name(study.result)).write_text(maps_markdown(result))
    print(f"maps: wrote {folder / report_name(study.result)}, {seconds:.1f} s in all", flush=True)
    store.write(path, result)
    print(f"maps: wrote {path} with the maps of {len(result['maps'])} of {len(chosen)} sizes", flush=True)
    if pending.replace_rows(project / pending.LIST, miss_key(study.result), miss_rows(result)):
        print(f"maps: wrote the misses of this run into {pending.LIST}", flush=True)
    for size in left_out:
        print(f"maps: {size} left out, its map misses the {SIGMA_SHARE:.0%} bound", flush=True)
    return result


def miss_key(result):
    """Pattern of the keys that the stage writes for one corner, so it replaces that corner's rows alone."""
    return rf"miss:maps/{result}/"


def miss_rows(result):
    """Pending rows of the sizes left out, with each missed parameter's error and the run."""
    run = result["run"]
    if run["sigma_source"] == "mismatch":
        basis = (f"sigma of {run['mismatch_run']['samples']} mismatch samples from seed "
                 f"{run['mismatch_run']['seed_base']}")
    else:
        basis = f"stand-in sigma of {run['sigma_draws']} direct draws from seed {run['sigma_seed_base']}"
    rows = []
    for size in result["left_out"]:
        parts = []
        for entry in result["misses"]:
            if entry["size"] != size:
                continue
            scale, unit = {"vth0": (1e3, " mV"), "dibl": (1e3, " mV/V"), "rc": (1.0, "")}[entry["parameter"]]
            name = {"vth0": "Vth0", "dibl": "DIBL", "rc": "r_c"}[entry["parameter"]]
            parts.append(f"{name} {entry['error'] * scale:+.3g}{unit} ({entry['share']:.1%} of the Monte Carlo sigma)")
        check = result["checks"][size]
        rows.append((f"miss:maps/{result['result']}/{size}",
                     f"draw map worst error at {run['check_draws']} direct kit draws {', '.join(parts)} against "
                     f"{result['share_limit']:.0%}, left out of the written maps, axmis maps with check seed "
                     f"{check['seed']} and the {basis}"))
    return rows
