"""Area-law fits"""

from dataclasses import dataclass

import lmfit
import numpy as np

from axmis import spec


@dataclass(frozen=True)
class Law:
    parameters: tuple
    function: object
    start: tuple


def area_law(p, width, length):
    return p[0] / np.sqrt(width * length)


def length_law(p, width, length):
    return p[0] / length


def area_two_term_law(p, width, length):
    return p[0] / np.sqrt(width * length) * (1 + p[1] / (width * length))


def geometry_law(p, width, length):
    return (p[0] / np.sqrt(width * length)
            * (1 + p[1] / width) * (1 + p[2] / length) * (1 + p[3] / (width * length)))


# The geometry law starts from the kit's nfet mismatch factors (0.992 + 0.064/L)(0.965 + 0.245/W)
# (0.999 + 0.056/(WL)), each scaled to 1 + X/size. A in the start is a placeholder, taken from the data.
LAWS = {
    "area": Law(("A",), area_law, (1.0,)),
    "length": Law(("A",), length_law, (1.0,)),
    "area_two_term": Law(("A", "B"), area_two_term_law, (1.0, 0.0)),
    "geometry": Law(("A", "B", "C", "D"), geometry_law, (1.0, 0.245 / 0.965, 0.064 / 0.992, 0.056 / 0.999)),
}


# Input checks

def law_named(name):
    if name not in LAWS:
        raise ValueError(f"no area law named {name!r}, the laws are {', '.join(LAWS)}")
    return LAWS[name]


def positive_array(values, name):
    array = np.atleast_1d(np.asarray(values, float))
    if array.ndim != 1:
        raise ValueError(f"{name} must be one-dimensional")
    if not np.all(np.isfinite(array)) or np.any(array <= 0):
        raise ValueError(f"{name} holds a value that is not positive and finite")
    return array


def sizes(widths, lengths):
    widths = positive_array(widths, "widths")
    lengths = positive_array(lengths, "lengths")
    if len(widths) != len(lengths):
        raise ValueError(f"{len(widths)} widths for {len(lengths)} lengths")
    return widths, lengths


# Fit and evaluation

def fit(name, widths, lengths, covs):
    """Law parameters that minimise the summed squared relative error against the Monte Carlo CoVs.

    The fitted sizes are kept in the result, so that judge can check that each of them is covered. A
    standard error that lmfit cannot estimate is None.
    """
    law = law_named(name)
    widths, lengths = sizes(widths, lengths)
    covs = positive_array(covs, "covs")
    if len(covs) != len(widths):
        raise ValueError(f"{len(covs)} CoVs for {len(widths)} sizes")
    needed = len(law.parameters) + 1
    if len(covs) < needed:
        raise ValueError(f"the {name} law needs at least {needed} sizes, it was given {len(covs)}")

    # Scale A to the data so that the start is close for every law
    start = np.array(law.start)
    start[0] = np.median(covs / law.function(start, widths, lengths))
    parameters = lmfit.Parameters()
    for parameter, value in zip(law.parameters, start):
        parameters.add(parameter, value=value)

    def residuals(values):
        return law.function([values[parameter].value for parameter in law.parameters], widths, lengths) / covs - 1.0

    result = lmfit.minimize(residuals, parameters, method="leastsq", xtol=1e-15, ftol=1e-15, gtol=1e-15)
    fitted = result.params
    return {"law": name,
            "parameters": {parameter: float(fitted[parameter].value) for parameter in law.parameters},
            "stderr": {parameter: standard_error(fitted[parameter]) for parameter in law.parameters},
            "residuals": residuals(fitted),
            "success": bool(result.success),
            "widths": widths,
            "lengths": lengths}


def standard_error(parameter):
    error = parameter.stderr
    return float(error) if error is not None and np.isfinite(error) else None


def evaluate(law, widths, lengths):
    """CoV of a fitted law at the given sizes (W, L in um)."""
    widths, lengths = sizes(widths, lengths)
    named = law_named(law["law"])
    values = np.array([law["parameters"][parameter] for parameter in named.parameters])
    return named.function(values, widths, lengths)


# Judgement

def judge(law, sizes_with_mc, bound=spec.BOUND):
    """Errors law/mc - 1 at every (label, W, L, mc_cov), the worst of them and whether the law is written."""
    rows = list(sizes_with_mc)
    if not rows:
        raise ValueError("no sizes to judge")
    labels = [str(row[0]) for row in rows]
    if len(set(labels)) != len(labels):
        raise ValueError("a label appears more than once")
    widths, lengths = sizes([row[1] for row in rows], [row[2] for row in rows])
    mc = positive_array([row[3] for row in rows], "Monte Carlo CoVs")

    # Refuse a judgement that leaves out a fitted size
    for width, length in zip(law["widths"], law["lengths"]):
        if not np.any(np.isclose(widths, width) & np.isclose(lengths, length)):
            raise ValueError(f"the fitted size W = {width} um, L = {length} um is not judged")

    errors = evaluate(law, widths, lengths) / mc - 1.0
    index = int(np.argmax(np.abs(errors)))
    return {"law": law["law"],
            "errors": dict(zip(labels, (float(error) for error in errors))),
            "worst": (labels[index], float(errors[index])),
            "written": bool(np.all(np.abs(errors) <= bound))}
