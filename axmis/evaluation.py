"""Written surrogates on the standard library"""

import bisect
import math
import numbers
from pathlib import Path

PARAMETERS = ("vth0", "dibl", "rc")
DRAWS = ("w", "l", "delvto", "factuo")
REPLAY_SHARE = 0.05
REPLAY_FLOOR = 0.2


class MapError(Exception):
    pass


class MissingMap(ValueError):
    pass


# Written results

def model_path(build, result):
    """The written surrogate model of a corner, where the surrogate stage writes it."""
    return Path(build) / "surrogate" / f"model_{result}.json"


def table_path(build, result):
    return Path(build) / "tables" / f"{result}.json"


def map_path(build, result):
    return Path(build) / "maps" / f"{result}.json"


# Plain numbers

def finite_list(values, name):
    """A list of floats, none of them NaN or infinite."""
    if not listed(values):
        raise ValueError(f"{name} must be a list of numbers, it is {type(values).__name__}")
    try:
        found = [float(value) for value in values]
    except (TypeError, ValueError):
        raise ValueError(f"{name} holds a value that is not a number") from None
    if not found:
        raise ValueError(f"{name} is empty")
    if not all(math.isfinite(value) for value in found):
        raise ValueError(f"{name} holds a value that is not finite")
    return found


def listed(values):
    """Whether values can be read as a row, which a string or a table cannot."""
    return hasattr(values, "__iter__") and not isinstance(values, (str, bytes, dict))


def whole_numbers(values):
    """A row of whole numbers of 0 or more, or None where it is not one."""
    if not listed(values):
        return None
    row = []
    for value in values:
        if isinstance(value, bool) or not isinstance(value, numbers.Real) or not value >= 0 or value != int(value):
            return None
        row.append(int(value))
    return row


def parameter_row(transistors, given, find, missing):
    """Vth0, DIBL and r_c of each (instance, size) in turn, find(size, value, instance) giving them from
    the instance's entry of given; missing is the message, with {} for the instance, where it has none."""
    row = []
    for instance, size in transistors:
        if instance not in given:
            raise ValueError(missing.format(instance))
        found = find(size, given[instance], instance)
        row += [found[name] for name in PARAMETERS]
    return row


# delvto tables

def table_columns(table, name, delvto):
    """The rising delvto points of a size's table and its parameter columns, each a list of floats."""
    if name not in table:
        raise ValueError(f"no size {name} in the table for delvto {delvto:+.6g} V, "
                         f"the table holds {', '.join(table) or 'no size'}")
    entry = table[name]
    points = finite_list(entry["delvto"], f"{name} delvto")
    if len(points) < 2 or not all(later > earlier for earlier, later in zip(points, points[1:])):
        raise ValueError(f"{name}: the table's delvto values do not rise")
    columns = {key: finite_list(entry[key], f"{name} {key}") for key in PARAMETERS}
    for key, values in columns.items():
        if len(values) != len(points):
            raise ValueError(f"{name}: the table holds {len(values)} values of {key} for {len(points)} delvto points")
    return points, columns


def check_inside(name, points, delvto):
    """Fail where delvto lies outside the table or is not a number, because a table is never extrapolated."""
    # Test for inside rather than outside, because NaN fails every comparison
    if not points[0] <= delvto <= points[-1]:
        if math.isnan(delvto):
            raise ValueError(f"{name}: delvto {delvto} is not a number")
        raise ValueError(f"{name}: delvto {delvto:+.6g} V lies outside the table, "
                         f"{points[0]:+.6g} to {points[-1]:+.6g} V")


def interpolate(points, values, x):
    """Linear interpolation inside rising points, in the same operations as numpy's interp."""
    if x == points[-1]:
        return values[-1]
    index = bisect.bisect_right(points, x) - 1
    if x == points[index]:
        return values[index]
    slope = (values[index + 1] - values[index]) / (points[index + 1] - points[index])
    return slope * (x - points[index]) + values[index]


def lookup(table, name, delvto):
    """Vth0, DIBL and r_c of a size at delvto (V), linear in delvto between the table's points."""
    delvto = float(delvto)
    points, columns = table_columns(table, name, delvto)
    check_inside(name, points, delvto)
    return {key: interpolate(points, columns[key], delvto) for key in PARAMETERS}


def feature_row(table, transistors, delvto, find=lookup):
    """Vth0, DIBL and r_c of each (instance, size) in turn at its delvto, the surrogate's features."""
    return parameter_row(transistors, delvto, lambda size, value, _: find(table, size, value), "no delvto of {}")


# Draw maps

def checked_map(entry, name="map"):
    """One size's map as lists and numbers, each part checked against the others."""
    try:
        draws = list(entry["draws"])
        exponents = [whole_numbers(row) for row in entry["powers"]]
        hinges = [[float(value) for value in row] for row in entry["hinges"]]
        nominal = {key: float(entry["nominal"][key]) for key in draws}
        sigmas = {key: float(entry["sigma"][key]) for key in draws}
        span = float(entry["span"])
        coefficients = {key: [float(value) for value in entry["coefficients"][key]] for key in PARAMETERS}
    except (KeyError, TypeError, ValueError) as error:
        raise MapError(f"{name}: not a draw map ({type(error).__name__} {error})") from None
    if draws != list(DRAWS):
        raise MapError(f"{name}: draws {draws}, the maps take {list(DRAWS)}")
    if not exponents or any(row is None or len(row) != len(DRAWS) for row in exponents):
        raise MapError(f"{name}: the powers are not a table of {len(DRAWS)} columns")
    terms = len(exponents)
    if len(hinges) != terms or any(len(row) != 2 or not all(map(math.isfinite, row)) for row in hinges):
        raise MapError(f"{name}: the hinges are not a table of a knot and a power for each of {terms} terms")
    if any(power < 0 or power != round(power) for _, power in hinges):
        raise MapError(f"{name}: a hinge power is not a whole number of 0 or more")
    for key, values in coefficients.items():
        if len(values) != terms or not all(map(math.isfinite, values)):
            raise MapError(f"{name}: {key} holds {len(values)} coefficients for {terms} terms")
    if not all(math.isfinite(value) and value > 0 for value in sigmas.values()):
        raise MapError(f"{name}: a kit sigma is not a positive number")
    if not all(math.isfinite(value) for value in nominal.values()):
        raise MapError(f"{name}: a nominal draw is not finite")
    if isinstance(entry["span"], bool) or not isinstance(entry["span"], (int, float)) or not 0 < span < math.inf:
        raise MapError(f"{name}: the span {entry['span']!r} is not a positive number of kit sigmas")
    if any(abs(knot) >= span for knot, power in hinges if power > 0):
        raise MapError(f"{name}: a hinge knot lies at or beyond the span of {span:g} kit sigmas")
    return exponents, hinges, nominal, sigmas, span, coefficients


def check_draws(draws, instance):
    missing = [name for name in DRAWS if name not in draws]
    if missing:
        raise MapError(f"{instance}: no draw {missing[0]}")


def beyond_span(where, name, value, z, span):
    """The error of a draw beyond the map's span, which is never extrapolated."""
    return MapError(f"{where}: draw {name} = {value:.9g} lies {z:+.4f} kit sigmas from nominal, "
                    f"beyond the map's {span:g}")


def hinge(zw, knot):
    """Distance of z_w past a knot away from the centre: below a knot under 0, above a knot at 0 or over."""
    return max(0.0, knot - zw) if knot < 0 else max(0.0, zw - knot)


def map_terms(z, exponents, hinges):
    """Every term of a map at one point in kit sigmas: the product of the draws' powers, times the hinge."""
    return [value * hinge(z[0], knot) ** power if power else value
            for value, (knot, power) in zip(polynomial_terms(exponents, z), hinges)]


def map_values(entry, draws, instance="instance"):
    """Vth0, DIBL and r_c of one size's map at one set of draws (by name, in ngspice's units)."""
    exponents, hinges, nominal, sigmas, span, coefficients = checked_map(entry, instance)
    check_draws(draws, instance)
    z = []
    for name in DRAWS:
        value = float(draws[name])
        z.append((value - nominal[name]) / sigmas[name])
        if not abs(z[-1]) <= span:
            raise beyond_span(instance, name, value, z[-1], span)
    terms = map_terms(z, exponents, hinges)
    return {key: math.fsum(term * weight for term, weight in zip(terms, values))
            for key, values in coefficients.items()}


def draw_name(case, instance, draw):
    return f"{draw}_{case}_{instance}"


def unmapped(maps, transistors):
    """(instance, size) of every transistor whose size has no written map."""
    return [(instance, size) for instance, size in transistors if size not in maps]


def check_mapped(maps, transistors, label):
    """Fail where a transistor's size has no written map, naming every such transistor."""
    missing = unmapped(maps, transistors)
    if missing:
        listed = ", ".join(f"{instance} ({size})" for instance, size in missing)
        held = ", ".join(sorted(maps)) or "no size"
        raise MissingMap(f"{label}: no written draw map of {listed}; the written maps hold {held}")


def read_draws(printed, case, transistors, label):
    """The four draws of every transistor of a case from the printed figures, by instance."""
    found = {}
    for instance, _ in transistors:
        found[instance] = {}
        for draw in DRAWS:
            name = draw_name(case, instance, draw)
            if name not in printed:
                raise ValueError(f"{label}: the log gives no {name}")
            found[instance][draw] = printed[name]
    return found


def map_features(maps, transistors, draws, label="case"):
    """Vth0, DIBL and r_c of every transistor in turn from its four draws, the surrogate's features."""
    check_mapped(maps, transistors, label)
    return parameter_row(transistors, draws,
                         lambda size, values, instance: map_values(maps[size], values, f"{label} {instance}"),
                         f"{label}: no draws of {{}}")


# Regression

def checked_coefficients(coefficients):
    """Names, term powers, mean, scale, coefficients and intercept of a written surrogate, each checked
    against the others."""
    names = coefficients["names"]
    if not listed(names) or not all(isinstance(name, str) for name in names):
        raise ValueError("names must be a list of feature names")
    names = list(names)
    mean = finite_list(coefficients["mean"], "mean")
    scale = finite_list(coefficients["scale"], "scale")
    coef = finite_list(coefficients["coef"], "coef")
    intercept = float(coefficients["intercept"])
    if not math.isfinite(intercept):
        raise ValueError("intercept is not finite")
    rows = coefficients["powers"]
    powers = [whole_numbers(row) for row in rows] if listed(rows) else [None]
    if any(row is None for row in powers) or len({len(row) for row in powers}) > 1:
        raise ValueError("powers hold a row that is not whole numbers of 0 or more, or rows of unequal length")

    # Check the shapes against each other
    terms = len(coef)
    width = len(powers[0]) if powers else 0
    if (len(powers), width) != (terms, len(names)) or len(mean) != terms or len(scale) != terms:
        raise ValueError(f"coefficients do not agree: powers ({len(powers)}, {width}), mean ({len(mean)},), "
                         f"scale ({len(scale)},), coef ({terms},), {len(names)} names")
    if any(value <= 0 for value in scale):
        raise ValueError("scale holds a value that is not positive")
    return names, powers, mean, scale, coef, intercept


def polynomial_terms(powers, row):
    """Polynomial terms of one row, each a product of its features in the order of the powers."""
    values = []
    for exponents in powers:
        value = 1.0
        for feature, exponent in enumerate(exponents):
            if exponent:
                value *= row[feature] ** exponent
        values.append(value)
    return values


def evaluate(coefficients, row):
    """Qcrit (fC) of one row of features."""
    names, powers, mean, scale, coef, intercept = checked_coefficients(coefficients)
    row = finite_list(row, "features")
    if len(row) != len(names):
        raise ValueError(f"features have {len(row)} columns for {len(names)} names")
    terms = polynomial_terms(powers, row)
    return math.fsum((term - centre) / spread * weight
                     for term, centre, spread, weight in zip(terms, mean, scale, coef)) + intercept


def replay_ratio(q_regression, q_ngspice):
    """Surrogate error over the larger of 5 % of the ngspice Qcrit and 0.2 fC, of one sample."""
    for value, name in ((q_regression, "q_regression"), (q_ngspice, "q_ngspice")):
        if not math.isfinite(value):
            raise ValueError(f"{name} holds a value that is not finite")
    return abs(q_regression - q_ngspice) / max(REPLAY_SHARE * q_ngspice, REPLAY_FLOOR)
