"""Area-law tests"""

import math

import numpy as np
import pytest
from scipy.optimize import least_squares

from axmis import arealaw

# Area-law set and unseen sizes of the default study, W and L in um
FITTED = [(0.42, 0.15), (0.42, 1.5), (0.42, 15.0), (10.0, 0.15), (10.0, 1.5), (10.0, 15.0)]
UNSEEN = [(0.84, 0.15), (2.0, 0.5)]


def table(sizes):
    widths = np.array([width for width, _ in sizes])
    lengths = np.array([length for _, length in sizes])
    return widths, lengths


# Recovery of known constants

@pytest.mark.parametrize("name, constants", [
    ("area", {"A": 0.0045}),
    ("length", {"A": 0.012}),
    ("area_two_term", {"A": 0.004, "B": 0.35}),
    ("geometry", {"A": 0.0045, "B": 0.3, "C": 0.07, "D": 0.05}),
])
def test_fit_recovers_constants(name, constants):
    widths, lengths = table(FITTED)
    law = arealaw.LAWS[name]
    covs = law.function([constants[parameter] for parameter in law.parameters], widths, lengths)
    result = arealaw.fit(name, widths, lengths, covs)
    print(f"{name}: {result['parameters']} (made from {constants}), "
          f"worst residual {np.max(np.abs(result['residuals'])):.3g}")
    assert result["success"]
    assert result["law"] == name
    for parameter, value in constants.items():
        assert result["parameters"][parameter] == pytest.approx(value, rel=1e-7)
    assert np.max(np.abs(result["residuals"])) < 1e-10


def test_geometry_law_on_eight_sizes_from_kit_factors():
    # Scale the kit's nfet factors to 1 + X/size: B = 0.245/0.965, C = 0.064/0.992, D = 0.056/0.999
    constants = {"A": 0.005, "B": 0.245 / 0.965, "C": 0.064 / 0.992, "D": 0.056 / 0.999}
    widths, lengths = table(FITTED + UNSEEN)
    covs = arealaw.geometry_law(list(constants.values()), widths, lengths)
    result = arealaw.fit("geometry", widths, lengths, covs)
    print(f"geometry on eight sizes: {result['parameters']} (made from {constants})")
    for parameter, value in constants.items():
        assert result["parameters"][parameter] == pytest.approx(value, rel=1e-7)


# Against scipy

# Each CoV leaves its law by its own error, so the fit has a minimum with residuals to find
DEPARTURES = np.array([0.07, -0.04, 0.11, -0.09, 0.02, -0.06])


def scipy_fit(name, widths, lengths, covs):
    """The same relative least squares solved by scipy, with the standard error of the Jacobian."""
    law = arealaw.LAWS[name]
    start = np.array(law.start)
    start[0] = np.median(covs / law.function(start, widths, lengths))

    def residuals(p):
        return law.function(p, widths, lengths) / covs - 1.0

    result = least_squares(residuals, start, x_scale="jac", xtol=1e-15, ftol=1e-15, gtol=1e-15)
    free = len(covs) - len(law.parameters)
    covariance = np.linalg.inv(result.jac.T @ result.jac) * np.sum(result.fun**2) / free
    return (dict(zip(law.parameters, result.x)),
            dict(zip(law.parameters, np.sqrt(np.diag(covariance)))))


@pytest.mark.parametrize("name, constants", [
    ("area", {"A": 0.0045}),
    ("length", {"A": 0.012}),
    ("area_two_term", {"A": 0.004, "B": 0.35}),
    ("geometry", {"A": 0.0045, "B": 0.3, "C": 0.07, "D": 0.05}),
])
def test_fit_agrees_with_scipy(name, constants):
    widths, lengths = table(FITTED)
    law = arealaw.LAWS[name]
    covs = law.function([constants[parameter] for parameter in law.parameters], widths, lengths) * (1 + DEPARTURES)
    result = arealaw.fit(name, widths, lengths, covs)
    values, errors = scipy_fit(name, widths, lengths, covs)
    for parameter in law.parameters:
        print(f"{name} {parameter}: lmfit {result['parameters'][parameter]:.12g} ± {result['stderr'][parameter]:.6g}, "
              f"scipy {values[parameter]:.12g} ± {errors[parameter]:.6g}, "
              f"differ by {result['parameters'][parameter] / values[parameter] - 1:+.2e} and "
              f"{result['stderr'][parameter] / errors[parameter] - 1:+.2e}")
    assert result["success"]
    for parameter in law.parameters:
        assert result["parameters"][parameter] == pytest.approx(values[parameter], rel=1e-7)
        assert result["stderr"][parameter] == pytest.approx(errors[parameter], rel=1e-6)
    assert np.max(np.abs(result["residuals"])) > 0.01


def test_stderr_not_estimated():
    # At WL of 1e20 um2 the term B/(WL) lies below double precision, so B moves no residual and lmfit
    # finds no covariance
    widths = [1e10, 1e10, 1e10]
    lengths = [1e10, 2e10, 4e10]
    result = arealaw.fit("area_two_term", widths, lengths, [1e-12, 0.8e-12, 0.45e-12])
    print(f"area_two_term at WL of 1e20 um2: {result['parameters']}, standard errors {result['stderr']}")
    assert result["stderr"] == {"A": None, "B": None}


def test_evaluate_matches_the_law():
    # A/sqrt(WL) with A = 0.005 at W = 1, L = 0.25 is 0.005/0.5 = 0.01
    widths, lengths = table(FITTED)
    result = arealaw.fit("area", widths, lengths, 0.005 / np.sqrt(widths * lengths))
    value = arealaw.evaluate(result, [1.0], [0.25])[0]
    print(f"area law at 1 x 0.25 um: {value:.12f} (hand 0.01)")
    assert value == pytest.approx(0.01, rel=1e-9)


# Judgement

def judged_rows(law, unseen_error):
    """Rows that match the law exactly at the fitted sizes and miss it by unseen_error at 2 x 0.5 um."""
    rows = []
    for width, length in FITTED + UNSEEN:
        exact = arealaw.evaluate(law, [width], [length])[0]
        error = unseen_error if (width, length) == (2.0, 0.5) else 0.0
        rows.append((f"{width}x{length}", width, length, exact / (1 + error)))
    return rows


@pytest.mark.parametrize("unseen_error, written", [
    (0.2 + 1e-6, False),
    (0.2 - 1e-6, True),
    (-0.2 - 1e-6, False),
    (-0.2 + 1e-6, True),
])
def test_judge_at_the_bound(unseen_error, written):
    widths, lengths = table(FITTED)
    law = arealaw.fit("area", widths, lengths, 0.0045 / np.sqrt(widths * lengths))
    verdict = arealaw.judge(law, judged_rows(law, unseen_error))
    label, error = verdict["worst"]
    print(f"miss {unseen_error:+.6f} at 2x0.5: worst {label} {error:+.9f}, written {verdict['written']}")
    assert label == "2.0x0.5"
    assert error == pytest.approx(unseen_error, abs=1e-9)
    assert verdict["written"] is written


def test_judge_refuses_a_missing_fitted_size():
    widths, lengths = table(FITTED)
    law = arealaw.fit("area", widths, lengths, 0.0045 / np.sqrt(widths * lengths))
    rows = judged_rows(law, 0.0)[1:]
    with pytest.raises(ValueError) as error:
        arealaw.judge(law, rows)
    print(f"refused: {error.value}")


# Bad input

@pytest.mark.parametrize("name, widths, lengths, covs", [
    ("area", [0.42], [0.15], [0.03]),
    ("geometry", [0.42, 0.42, 10.0, 10.0], [0.15, 1.5, 0.15, 1.5], [0.03, 0.01, 0.006, 0.002]),
    ("area", [0.42, 10.0, 2.0], [0.15, 1.5, 0.5], [0.03, 0.0, 0.01]),
    ("area", [0.42, 10.0, 2.0], [0.15, 1.5, 0.5], [0.03, -0.002, 0.01]),
    ("area", [0.42, 10.0, 2.0], [0.15, 1.5, 0.5], [0.03, math.nan, 0.01]),
    ("area", [0.42, 10.0, 2.0], [0.15, 1.5, 0.5], [0.03, math.inf, 0.01]),
    ("area", [0.42, 10.0, 2.0], [0.15, 1.5], [0.03, 0.002, 0.01]),
    ("area", [0.42, 10.0, 2.0], [0.15, 1.5, 0.5], [0.03, 0.002]),
    ("area", [0.42, 0.0, 2.0], [0.15, 1.5, 0.5], [0.03, 0.002, 0.01]),
    ("cubic", [0.42, 10.0, 2.0], [0.15, 1.5, 0.5], [0.03, 0.002, 0.01]),
])
def test_bad_fit_input_raises(name, widths, lengths, covs):
    with pytest.raises(ValueError) as error:
        arealaw.fit(name, widths, lengths, covs)
    print(f"refused: {error.value}")


def test_bad_judge_input_raises():
    widths, lengths = table(FITTED)
    law = arealaw.fit("area", widths, lengths, 0.0045 / np.sqrt(widths * lengths))
    rows = judged_rows(law, 0.0)
    label, width, length, _ = rows[0]
    for bad in ([(label, width, length, math.nan)] + rows[1:], rows + [rows[0]]):
        with pytest.raises(ValueError) as error:
            arealaw.judge(law, bad)
        print(f"refused: {error.value}")
