"""Propagation tests"""

import math

import numpy as np
import pytest

from axmis import propagate

VDD = 1.8
FLOOR = 0.1


def idsat(vg, vth0, dibl, rc, vd, width=1e-6, ceff=1e-2, v_inj=1.2e5):
    return width * ceff * (vg - (vth0 - dibl * vd)) * v_inj * (1 - rc) / (1 + rc)


# Sensitivities

@pytest.mark.parametrize("vg, vth0, dibl, rc", [
    (0.9, 0.45, 0.05, 0.30),
    (1.5, 0.48, 0.03, 0.55),
    (1.8, 0.40, 0.08, 0.12),
])
def test_sensitivities_match_central_derivative(vg, vth0, dibl, rc):
    sens = propagate.sensitivities([vg], vth0, dibl, [rc], VDD)[:, 0]
    point = {"vth0": vth0, "dibl": dibl, "rc": rc}

    # Differentiate (x/I) dI/dx with a relative step of 1e-6 on each parameter
    current = idsat(vg, vth0, dibl, rc, VDD)
    for row, name in enumerate(propagate.NAMES):
        step = 1e-6 * point[name]
        high = idsat(vg, **{**point, name: point[name] + step}, vd=VDD)
        low = idsat(vg, **{**point, name: point[name] - step}, vd=VDD)
        numerical = point[name] / current * (high - low) / (2 * step)
        print(f"VG {vg} V, {name}: S {sens[row]:.9f}, numerical {numerical:.9f}")
        assert sens[row] == pytest.approx(numerical, rel=1e-6)


def test_rc_sensitivity_keeps_its_factor_two():
    # r_c = 0.5 gives -2 (0.5) / (1 - 0.25) = -4/3, which is -2/3 without the factor 2
    sens = propagate.sensitivities([1.0], 0.45, 0.05, [0.5], VDD)
    print(f"S_rc at r_c 0.5: {sens[2, 0]:.12f} (hand {-4 / 3:.12f})")
    assert sens[2, 0] == pytest.approx(-4 / 3, rel=1e-12)


# Sample statistics

def hand_table():
    # Deviations from the means (0.50, 0.05, 0.30), in units of 0.01:
    #   vth0 (-2, 0, 0, 2), dibl (0, -1, 1, 0), rc (-2, 2, 0, 0)
    # Sums of squares 8, 2, 8 (x 1e-4), over n - 1 = 3:
    #   SD vth0 = sqrt(8e-4/3) = 0.0163299, CoV = 0.0163299/0.50 = 0.0326599
    #   SD dibl = sqrt(2e-4/3) = 0.0081650, CoV = 0.0081650/0.05 = 0.1632993
    #   SD rc   = sqrt(8e-4/3) = 0.0163299, CoV = 0.0163299/0.30 = 0.0544331
    # Cross products: vth0.dibl = 0, vth0.rc = 4, dibl.rc = -2, so
    #   rho(vth0, dibl) = 0, rho(vth0, rc) = 4/sqrt(8 x 8) = 0.5, rho(dibl, rc) = -2/sqrt(2 x 8) = -0.5
    # Relative covariance = cross product / 3 / (mean_i mean_j):
    #   vth0, rc: 4e-4/3/(0.50 x 0.30) = 8.8889e-4
    #   dibl, rc: -2e-4/3/(0.05 x 0.30) = -4.4444e-3
    #   diagonal: 1.0667e-3, 2.6667e-2, 2.9630e-3 (each CoV squared)
    vth0 = [0.48, 0.50, 0.50, 0.52]
    dibl = [0.05, 0.04, 0.06, 0.05]
    rc = [0.28, 0.32, 0.30, 0.30]
    return vth0, dibl, rc


def test_spreads_of_hand_table():
    result = propagate.spreads(*hand_table())
    root = math.sqrt(1e-4 / 3)
    hand_sd = np.array([root * math.sqrt(8), root * math.sqrt(2), root * math.sqrt(8)])
    hand_cov = hand_sd / np.array([0.50, 0.05, 0.30])
    hand_correlation = np.array([[1.0, 0.0, 0.5], [0.0, 1.0, -0.5], [0.5, -0.5, 1.0]])
    hand_covariance = np.array([[8e-4 / 3 / 0.25, 0.0, 4e-4 / 3 / 0.15],
                                [0.0, 2e-4 / 3 / 0.0025, -2e-4 / 3 / 0.015],
                                [4e-4 / 3 / 0.15, -2e-4 / 3 / 0.015, 8e-4 / 3 / 0.09]])
    print(f"mean {result['mean']}, SD {result['sd']}, CoV {result['cov']}")
    print(f"correlation\n{result['correlation']}\nrelative covariance\n{result['covariance']}")
    assert result["mean"] == pytest.approx([0.50, 0.05, 0.30], rel=1e-12)
    assert result["sd"] == pytest.approx(hand_sd, rel=1e-12)
    assert result["cov"] == pytest.approx(hand_cov, rel=1e-12)
    assert result["cov"] == pytest.approx([0.0326599, 0.1632993, 0.0544331], abs=1e-7)
    assert result["correlation"] == pytest.approx(hand_correlation, abs=1e-12)
    assert result["covariance"] == pytest.approx(hand_covariance, rel=1e-9, abs=1e-15)
    assert result["covariance"][0, 2] == pytest.approx(8.8889e-4, rel=1e-4)
    assert result["covariance"][1, 2] == pytest.approx(-4.4444e-3, rel=1e-4)


def test_full_prediction_matches_relative_covariance():
    result = propagate.spreads(*hand_table())
    sens = propagate.sensitivities([0.9, 1.4, 1.8], 0.50, 0.05, [0.45, 0.35, 0.30], VDD)

    # Compare with S^T C S, where C is the covariance of x/mean(x)
    predicted = propagate.predict(sens, result["cov"], result["correlation"])
    direct = np.sqrt(np.einsum("ik,ij,jk->k", sens, result["covariance"], sens))
    print(f"full {predicted}, from the relative covariance {direct}")
    assert predicted == pytest.approx(direct, rel=1e-12)


def test_monte_carlo_sigma():
    # Step 0: mean 2, deviations (-1, 0, 1), SD 1, so 0.5. Step 1: mean 4, SD 2, so 0.5
    currents = np.array([[1.0, 2.0], [2.0, 4.0], [3.0, 6.0]])
    sigma = propagate.monte_carlo_sigma(currents)
    print(f"Monte Carlo sigma {sigma} (hand 0.5, 0.5)")
    assert sigma == pytest.approx([0.5, 0.5], rel=1e-12)


# Prediction

def test_two_parameters_with_one_cov_zero():
    # With CoV_2 = 0 only S_1^2 CoV_1^2 is left: |-2 x 0.03| = 0.06 and |-1 x 0.03| = 0.03
    sens = np.array([[-2.0, -1.0], [0.5, 1.0]])
    cov = np.array([0.03, 0.0])
    correlation = np.array([[1.0, 0.7], [0.7, 1.0]])
    full = propagate.predict(sens, cov, correlation)
    reduced = propagate.predict(sens, cov, correlation, full=False)
    print(f"CoV_2 = 0: full {full}, reduced {reduced} (hand 0.06, 0.03)")
    assert full == pytest.approx([0.06, 0.03], rel=1e-12)
    assert reduced == pytest.approx([0.06, 0.03], rel=1e-12)


def test_two_parameters_full_and_reduced():
    # S (-2, 3), CoV (0.03, 0.02), rho 0.5:
    #   reduced^2 = 4 x 9e-4 + 9 x 4e-4 = 7.2e-3, reduced = 0.0848528
    #   full^2 = 7.2e-3 + 2 (-2)(3)(0.5)(0.03)(0.02) = 7.2e-3 - 3.6e-3 = 3.6e-3, full = 0.06
    sens = np.array([[-2.0], [3.0]])
    cov = np.array([0.03, 0.02])
    correlation = np.array([[1.0, 0.5], [0.5, 1.0]])
    full = propagate.predict(sens, cov, correlation)[0]
    reduced = propagate.predict(sens, cov, correlation, full=False)[0]
    print(f"rho 0.5: full {full:.7f} (hand 0.06), "
          f"reduced {reduced:.7f} (hand {math.sqrt(7.2e-3):.7f})")
    assert full == pytest.approx(0.06, rel=1e-12)
    assert reduced == pytest.approx(math.sqrt(7.2e-3), rel=1e-12)


@pytest.mark.parametrize("rho, hand", [(1.0, 0.04), (-1.0, 0.08)])
def test_full_correlation_adds_linearly(rho, hand):
    # |S1 c1 + rho S2 c2| = |-2 x 0.03 + rho x 1 x 0.02|
    sens = np.array([[-2.0], [1.0]])
    cov = np.array([0.03, 0.02])
    correlation = np.array([[1.0, rho], [rho, 1.0]])
    full = propagate.predict(sens, cov, correlation)[0]
    print(f"rho {rho}: full {full:.12f} (hand {hand})")
    assert full == pytest.approx(hand, rel=1e-12)


def test_variance_split_of_one_step():
    # S (-1, 0.5, -1), CoV (0.02, 0.1, 0.05), rho(vth0, rc) = 0.5 and the rest 0:
    #   diagonal 4e-4, 2.5e-3, 2.5e-3; covariance 2 (-1)(-1)(0.5)(0.02)(0.05) = 1e-3; total 6.4e-3
    sens = np.array([[-1.0], [0.5], [-1.0]])
    cov = np.array([0.02, 0.1, 0.05])
    correlation = np.array([[1.0, 0.0, 0.5], [0.0, 1.0, 0.0], [0.5, 0.0, 1.0]])
    shares = propagate.variance_split(sens, cov, correlation)
    hand = {"vth0": 0.0625, "dibl": 0.390625, "rc": 0.390625, "covariance": 0.15625}
    print("shares " + ", ".join(f"{name} {value[0]:.6f} (hand {hand[name]})" for name, value in shares.items()))
    for name, value in hand.items():
        assert shares[name][0] == pytest.approx(value, rel=1e-12)


def test_variance_split_sums_to_one():
    result = propagate.spreads(*hand_table())
    sens = propagate.sensitivities([0.7, 1.1, 1.5, 1.8], 0.50, 0.05, [0.6, 0.45, 0.35, 0.30], VDD)
    shares = propagate.variance_split(sens, result["cov"], result["correlation"])
    total = sum(shares.values())
    print(f"sum of shares {total}")
    assert total == pytest.approx(np.ones(4), abs=1e-12)


# Comparison with Monte Carlo

def test_above_threshold_at_the_floor():
    # Vth0 - DIBL VDD per sample: 0.41, 0.448, 0.372 V, so the floor of 0.1 V is met from VG = 0.548 V
    vth0 = [0.50, 0.52, 0.48]
    dibl = [0.05, 0.04, 0.06]
    vg = [0.548 - 1e-6, 0.548, 0.548 + 1e-6]
    mask = propagate.above_threshold(vg, vth0, dibl, VDD, FLOOR)
    print(f"VG {vg}: {mask}")
    assert mask.tolist() == [False, True, True]


@pytest.mark.parametrize("errors, hand", [
    ([0.30, 0.10, -0.05], (0.30, 1.0)),
    ([0.05, -0.10, 0.30], (0.30, 1.2)),
    ([0.20, -0.25, 0.10], (-0.25, 1.1)),
    ([0.25, -0.25, 0.10], (0.25, 1.0)),
])
def test_worst_error(errors, hand):
    vg = np.array([1.0, 1.1, 1.2])
    monte_carlo = np.array([0.02, 0.015, 0.01])
    predicted = monte_carlo * (1 + np.array(errors))
    error, at = propagate.worst_error(predicted, monte_carlo, np.ones(3, bool), vg)
    print(f"errors {errors}: worst {error:.12f} at VG {at} V (hand {hand})")
    assert error == pytest.approx(hand[0], abs=1e-12)
    assert at == hand[1]


def test_worst_error_skips_masked_steps():
    vg = np.array([1.0, 1.1, 1.2])
    monte_carlo = np.array([0.02, 0.015, 0.01])
    predicted = monte_carlo * np.array([1.9, 1.1, 0.95])
    error, at = propagate.worst_error(predicted, monte_carlo, np.array([False, True, True]), vg)
    print(f"step 0 masked: worst {error:.12f} at VG {at} V (hand 0.1 at 1.1)")
    assert error == pytest.approx(0.1, abs=1e-12)
    assert at == 1.1


def test_constant_parameter_has_no_spread_and_no_correlation():
    result = propagate.spreads([0.5, 0.5, 0.5], [0.05, 0.06, 0.07], [0.3, 0.4, 0.5])
    print(f"Vth0 held constant: CoV {result['cov'].tolist()}, correlation {result['correlation'].tolist()}")
    assert result["cov"][0] == 0
    assert result["correlation"][0].tolist() == [1.0, 0.0, 0.0]
    assert result["correlation"][1, 2] == pytest.approx(1.0)


# Bad input

GOOD_VG = [1.0, 1.2, 1.4]
GOOD_SENS = np.array([[-1.0, -0.8], [0.2, 0.1], [-0.9, -0.7]])
IDENTITY = np.eye(3)


@pytest.mark.parametrize("call", [
    lambda: propagate.sensitivities(GOOD_VG, 0.45, 0.05, [0.3, 0.3], VDD),
    lambda: propagate.sensitivities(GOOD_VG, 0.45, 0.05, [0.3, math.nan, 0.3], VDD),
    lambda: propagate.sensitivities(GOOD_VG, math.nan, 0.05, [0.3, 0.3, 0.3], VDD),
    lambda: propagate.sensitivities(GOOD_VG, 1.2, 0.0, [0.3, 0.3, 0.3], VDD),
    lambda: propagate.sensitivities(GOOD_VG, 0.45, 0.05, [0.3, 1.0, 0.3], VDD),
    lambda: propagate.spreads([0.5, 0.6], [0.05, 0.06], [0.3, 0.4]),
    lambda: propagate.spreads([0.5, 0.6, 0.7], [0.05, 0.06], [0.3, 0.4, 0.5]),
    lambda: propagate.spreads([0.5, math.nan, 0.7], [0.05, 0.06, 0.07], [0.3, 0.4, 0.5]),
    lambda: propagate.spreads([0.5, 0.6, 0.7], [-0.01, 0.01, 0.0], [0.3, 0.4, 0.5]),
    lambda: propagate.monte_carlo_sigma([[1.0, 2.0], [2.0, 3.0]]),
    lambda: propagate.monte_carlo_sigma([[1.0, -1.0], [2.0, 1.0], [3.0, 0.0]]),
    lambda: propagate.monte_carlo_sigma([1.0, 2.0, 3.0]),
    lambda: propagate.predict(GOOD_SENS, [0.01, 0.02], IDENTITY),
    lambda: propagate.predict(GOOD_SENS, [0.01, 0.02, 0.03], np.eye(2)),
    lambda: propagate.predict(GOOD_SENS, [0.01, math.inf, 0.03], IDENTITY),
    lambda: propagate.predict(GOOD_SENS, [0.01, 0.02, 0.03], [[1, 0.5, 0], [0, 1, 0], [0, 0, 1]]),
    lambda: propagate.predict([[1.0], [-0.5], [1 / 3]], [0.01, 0.02, 0.03], [[1, 1, -1], [1, 1, 1], [-1, 1, 1]]),
    lambda: propagate.variance_split(GOOD_SENS, [0.0, 0.0, 0.0], IDENTITY),
    lambda: propagate.variance_split(GOOD_SENS[:2], [0.01, 0.02], np.eye(2)),
    lambda: propagate.above_threshold(GOOD_VG, [0.45, 0.46], [0.05], VDD, FLOOR),
    lambda: propagate.above_threshold(GOOD_VG, [0.45, math.nan], [0.05, 0.06], VDD, FLOOR),
    lambda: propagate.worst_error([0.1, 0.2], [0.1, 0.2], np.zeros(2, bool), [1.0, 1.1]),
    lambda: propagate.worst_error([0.1, 0.2], [0.1, 0.2, 0.3], np.ones(3, bool), [1.0, 1.1, 1.2]),
    lambda: propagate.worst_error([0.1, math.nan], [0.1, 0.2], np.ones(2, bool), [1.0, 1.1]),
    lambda: propagate.worst_error([0.1, 0.2], [0.1, 0.0], np.ones(2, bool), [1.0, 1.1]),
    lambda: propagate.worst_error([0.1, 0.2], [0.1, 0.2], [0, 1], [1.0, 1.1]),
])
def test_bad_input_raises(call):
    with pytest.raises(ValueError) as error:
        call()
    print(f"refused: {error.value}")
