"""Qcrit regression"""

import json
import os
import subprocess
import sys

import numpy as np
import pytest
from conftest import ROOT

from axmis import regression
from axmis.regression import PARAMETERS

NFET = "nfet_w0.42_l0.15"
PFET = "pfet_w0.42_l0.15"
LONG = "nfet_w0.42_l1.5"

# Rounded from the default study's mismatch model. The long nfet keeps r_c exactly on Vth0 and has no DIBL
# spread, as the long rows of the model do, so its features are fully collinear.
SIZES = {
    NFET: {"mean": {"vth0": 0.756, "dibl": 0.0447, "rc": 0.436},
           "cov": {"vth0": 0.072, "dibl": 0.05, "rc": 0.034},
           "correlation": [[1.0, 0.95, 0.998], [0.95, 1.0, 0.96], [0.998, 0.96, 1.0]]},
    PFET: {"mean": {"vth0": 0.722, "dibl": 0.0582, "rc": 0.695},
           "cov": {"vth0": 0.032, "dibl": 0.03, "rc": 0.008},
           "correlation": [[1.0, 0.3, 0.998], [0.3, 1.0, 0.32], [0.998, 0.32, 1.0]]},
    LONG: {"mean": {"vth0": 0.591, "dibl": 0.0135, "rc": 0.877},
           "cov": {"vth0": 0.0124, "dibl": 0.0, "rc": 0.001},
           "correlation": [[1.0, -0.978, 1.0], [-0.978, 1.0, -0.978], [1.0, -0.978, 1.0]]},
}
CASE = [("M1", NFET), ("M2", PFET), ("M3", LONG), ("M4", NFET), ("M5", PFET), ("M6", LONG)]
SAMPLES = 200
NOMINAL_FC = 5.0
NOISE_FC = 0.04
SQUARE_FC = 0.3


def names(transistors):
    return [f"{parameter}_{instance}" for instance, _ in transistors for parameter in PARAMETERS]


def moments(transistors):
    mean = np.array([SIZES[size]["mean"][name] for _, size in transistors for name in PARAMETERS])
    cov = np.array([SIZES[size]["cov"][name] for _, size in transistors for name in PARAMETERS])
    return mean, cov * np.abs(mean)


def monte_carlo(seed, square=0.0, transistors=CASE):
    """A made-up cell Monte Carlo whose Qcrit follows each transistor's Vth0, plus noise."""
    features = regression.draw(SIZES, transistors, SAMPLES, seed)
    mean, sd = moments(transistors)
    shift = (features[:, 0::3] - mean[0::3]) / sd[0::3]
    slopes = np.linspace(0.4, -0.3, len(transistors))
    qcrit = NOMINAL_FC + shift @ slopes + square * shift[:, 0] ** 2
    return features, qcrit + NOISE_FC * np.random.default_rng(seed + 1000).standard_normal(SAMPLES)


def inside_grid(alpha, label):
    index = int(np.argmin(np.abs(np.log(regression.ALPHAS / alpha))))
    print(f"{label}: alpha {alpha:.3g}, grid point {index} of 0 to {len(regression.ALPHAS) - 1}")
    assert 0 < index < len(regression.ALPHAS) - 1


def hand_linear():
    """A degree-1 regression of Qcrit = 5 fC + 2 fC/V Vth0(M1) - 3 fC/V Vth0(M2)."""
    transistors = [("M1", NFET), ("M2", PFET)]
    return transistors, {"names": names(transistors), "degree": 1, "powers": np.eye(6, dtype=int).tolist(),
                         "mean": [0.0] * 6, "scale": [1.0] * 6, "coef": [2.0, 0, 0, -3.0, 0, 0],
                         "intercept": NOMINAL_FC, "alpha": 1.0}


# Evaluation with numpy alone

@pytest.mark.parametrize("degree", [1, 2])
def test_evaluate_matches_predict(degree):
    features, qcrit = monte_carlo(seed=1, square=SQUARE_FC)
    train, train_qcrit, unseen, _ = regression.split_samples(features, qcrit)
    pipeline = regression.fit(train, train_qcrit, degree)
    table = json.loads(json.dumps(regression.coefficients(pipeline, names(CASE))))
    inside_grid(table["alpha"], f"degree {degree}, {len(table['coef'])} terms")

    expected = pipeline.predict(unseen)
    found = regression.evaluate(table, unseen)
    worst = np.max(np.abs(found / expected - 1))
    print(f"degree {degree}: worst relative difference to predict on {len(unseen)} unseen samples {worst:.2e}")
    assert worst <= 1e-10


def test_evaluate_loads_without_scikit_learn():
    # Terms (2, 3, 4, 6, 9) at x = (2, 3), scaled to (1, 1, 3, 5, 2), give 1 - 1 + 1.5 + 0.5 + 0.5 + 5 = 7.5
    table = {"names": ["a", "b"], "degree": 2, "powers": [[1, 0], [0, 1], [2, 0], [1, 1], [0, 2]],
             "mean": [1, 1, 1, 1, 1], "scale": [1, 2, 1, 1, 4], "coef": [1, -1, 0.5, 0.1, 0.25],
             "intercept": 5, "alpha": 1}
    script = ("import sys\nsys.modules['sklearn'] = None\nfrom axmis import regression\n"
              f"print(regression.evaluate({table!r}, [[2.0, 3.0]])[0])\n")
    run = subprocess.run([sys.executable, "-c", script], capture_output=True, text=True,
                         env=dict(os.environ, PYTHONPATH=str(ROOT)))
    print(f"evaluate without scikit-learn: {run.stdout.strip()} (hand 7.5) {run.stderr.strip()}")
    assert run.returncode == 0
    assert float(run.stdout) == pytest.approx(7.5, rel=1e-12)


# Fit and degree

def test_degree_one_recovers_linear_coefficients():
    # Slopes in fC/V of (Vth0, DIBL, r_c) for each transistor, on independent parameters
    transistors = [("M1", NFET), ("M2", PFET), ("M3", NFET), ("M4", PFET)]
    slopes = np.array([-20.0, 100.0, 30.0, 15.0, -60.0, -25.0, -10.0, 40.0, 10.0, 25.0, 80.0, -40.0])
    mean, _ = moments(transistors)
    features = regression.draw(SIZES, transistors, regression.TRAINING, seed=2, correlated=False)
    noise = 0.01 * np.random.default_rng(3).standard_normal(regression.TRAINING)
    qcrit = NOMINAL_FC + (features - mean) @ slopes + noise

    # The penalty can settle at the low end of the grid here. With independent parameters and small noise
    # the cross-validated error can fall all the way to no penalty, where ridge equals least squares.
    table = regression.coefficients(regression.fit(features, qcrit, 1), names(transistors))
    found = np.array(table["coef"]) / np.array(table["scale"])
    at_mean = regression.evaluate(table, mean[None, :])[0]
    index = int(np.argmin(np.abs(np.log(regression.ALPHAS / table["alpha"]))))
    print(f"alpha {table['alpha']:.3g} at grid point {index}, worst slope error "
          f"{np.max(np.abs(found / slopes - 1)):.2%}, Qcrit at the means {at_mean:.4f} fC")
    assert found == pytest.approx(slopes, rel=0.03)
    assert at_mean == pytest.approx(NOMINAL_FC, abs=0.01)


def replay_check(features, qcrit, worst):
    train, train_qcrit, unseen, unseen_qcrit = regression.split_samples(features, qcrit)

    def check(degree):
        table = regression.coefficients(regression.fit(train, train_qcrit, degree), names(CASE))
        inside_grid(table["alpha"], f"  degree {degree}")
        worst[degree] = float(np.max(regression.replay_ratio(regression.evaluate(table, unseen), unseen_qcrit)))
        print(f"  degree {degree}: worst replay ratio {worst[degree]:.3f}")
        return worst[degree] <= 1

    return check


def test_degree_two_catches_a_square_term():
    print("square term:")
    worst = {}
    degree, verdicts = regression.choose_degree(replay_check(*monte_carlo(seed=4, square=SQUARE_FC), worst))
    assert worst[1] > 1
    assert (degree, verdicts) == (2, {1: False, 2: True})

    print("linear:")
    worst = {}
    degree, verdicts = regression.choose_degree(replay_check(*monte_carlo(seed=4), worst))
    assert (degree, verdicts) == (1, {1: True})
    assert list(worst) == [1]


def test_choose_degree_keeps_both_verdicts():
    asked = []

    def check(degree):
        asked.append(degree)
        return False

    assert regression.choose_degree(check) == (2, {1: False, 2: False})
    assert asked == [1, 2]


def test_alpha_comes_from_training_samples_alone():
    features, qcrit = monte_carlo(seed=5, square=SQUARE_FC)
    other_features, other_qcrit = monte_carlo(seed=6, square=SQUARE_FC)
    training = regression.TRAINING
    other_features[:training], other_qcrit[:training] = features[:training], qcrit[:training]
    assert not np.allclose(other_qcrit[training:], qcrit[training:])

    tables = []
    for label, (rows, values) in (("first", (features, qcrit)), ("other", (other_features, other_qcrit))):
        train, train_qcrit, _, _ = regression.split_samples(rows, values)
        tables.append(regression.coefficients(regression.fit(train, train_qcrit, 2), names(CASE)))
        inside_grid(tables[-1]["alpha"], f"{label} unseen samples")
    assert tables[0]["alpha"] == tables[1]["alpha"]
    assert tables[0]["coef"] == tables[1]["coef"]


# Replay and attribution ratios

@pytest.mark.parametrize("q_regression, q_ngspice, ratio", [
    (10.4, 10.0, 0.8),     # 0.4 over 5 % of 10 fC
    (10.51, 10.0, 1.02),   # just past 1
    (9.51, 10.0, 0.98),    # just below 1, from under
    (2.3, 2.0, 1.5),       # 5 % of 2 fC is 0.1 fC, so the 0.2 fC floor holds
    (1.81, 2.0, 0.95),
])
def test_replay_ratio_at_hand_points(q_regression, q_ngspice, ratio):
    found = regression.replay_ratio(q_regression, q_ngspice)
    print(f"Qcrit {q_regression} fC against {q_ngspice} fC: ratio {found:.6f} (hand {ratio})")
    assert found == pytest.approx(ratio, rel=1e-9)


def test_replay_ratio_is_elementwise():
    found = regression.replay_ratio([10.4, 10.51, 2.3], [10.0, 10.0, 2.0])
    print(f"replay ratios {found}")
    assert found == pytest.approx([0.8, 1.02, 1.5], rel=1e-9)


@pytest.mark.parametrize("surrogate_change, simulated_change, sigma_qcrit, ratio", [
    (1.1, 1.0, 1.0, 0.5),      # 0.1 over 20 % of 1 fC
    (1.21, 1.0, 1.0, 1.05),    # just past 1
    (0.81, 1.0, 1.0, 0.95),    # just inside 1
    (-1.21, -1.0, 1.0, 1.05),  # a falling Qcrit
    (-0.81, -1.0, 1.0, 0.95),
    (-1.0, 1.0, 1.0, 10.0),    # the wrong sign
    (0.25, 0.1, 2.0, 0.75),    # 20 % of 0.1 fC is 0.02 fC, so 0.1 sigma = 0.2 fC holds
    (0.11, -0.1, 2.0, 1.05),
])
def test_attribution_ratio_at_hand_points(surrogate_change, simulated_change, sigma_qcrit, ratio):
    found = regression.attribution_ratio(surrogate_change, simulated_change, sigma_qcrit)
    print(f"change {surrogate_change} fC against {simulated_change} fC, sigma {sigma_qcrit} fC: "
          f"ratio {found:.6f} (hand {ratio})")
    assert found == pytest.approx(ratio, rel=1e-9)


# Mismatch draws

def test_draw_matches_the_mismatch_model():
    count = 20000
    transistors = [("M1", NFET), ("M2", PFET)]
    mean, sd = moments(transistors)
    for correlated in (True, False):
        draws = regression.draw(SIZES, transistors, count, seed=7, correlated=correlated)
        assert draws.shape == (count, 6)
        correlation = np.corrcoef(draws.T)
        form = "full" if correlated else "reduced"

        # Compare each transistor with its size within four standard errors
        for index, (instance, size) in enumerate(transistors):
            columns = slice(3 * index, 3 * index + 3)
            expected = np.array(SIZES[size]["correlation"]) if correlated else np.eye(3)
            mean_error = (draws[:, columns].mean(axis=0) - mean[columns]) / (sd[columns] / np.sqrt(count))
            sd_error = draws[:, columns].std(axis=0, ddof=1) / sd[columns] - 1
            correlation_error = correlation[columns, columns] - expected
            pairs = correlation_error[np.triu_indices(3, 1)]
            print(f"{form} {instance}: mean error {np.round(mean_error, 2)} SE, SD error {np.round(sd_error, 4)}, "
                  f"correlation error {np.round(pairs, 4)}")
            assert np.all(np.abs(mean_error) <= 4)
            assert np.all(np.abs(sd_error) <= 4 / np.sqrt(2 * (count - 1)))
            assert np.all(np.abs(correlation_error) <= 4 * (1 - expected**2) / np.sqrt(count) + 1e-12)

        # Check the two transistors are independent
        across = correlation[:3, 3:]
        print(f"{form}: worst correlation across transistors {np.max(np.abs(across)):.4f}")
        assert np.all(np.abs(across) <= 4 / np.sqrt(count))


def test_draw_repeats_with_its_seed():
    first = regression.draw(SIZES, CASE, 10, seed=8)
    assert np.array_equal(first, regression.draw(SIZES, CASE, 10, seed=8))
    assert not np.array_equal(first, regression.draw(SIZES, CASE, 10, seed=9))


def test_split_by_transistor_on_a_hand_surrogate():
    # SD of Vth0: M1 0.072 x 0.756 = 0.054432 V, M2 0.032 x 0.722 = 0.023104 V
    # Variances: M1 2^2 x 0.054432^2 = 0.0118514, M2 3^2 x 0.023104^2 = 0.0048042 fC^2
    # Shares: M1 0.0118514 / 0.0166555 = 0.711558, M2 0.288442, and sigma_Qcrit sqrt(0.0166555) = 0.129056 fC
    transistors, table = hand_linear()
    shares = regression.split_by_transistor(table, SIZES, transistors, 20000, seed=10)
    sigma = regression.predicted_sigma(table, regression.draw(SIZES, transistors, 20000, seed=10))
    print(f"shares {shares} (hand M1 0.711558, M2 0.288442), sigma_Qcrit {sigma:.6f} fC (hand 0.129056)")
    assert list(shares) == ["M1", "M2"]
    assert shares["M1"] == pytest.approx(0.711558, abs=0.01)
    assert shares["M2"] == pytest.approx(0.288442, abs=0.01)
    assert sum(shares.values()) == pytest.approx(1.0, rel=1e-12)
    assert sigma == pytest.approx(0.129056, rel=0.03)


# Garbled inputs

def garbled_calls():
    features, qcrit = monte_carlo(seed=11)
    holed = features.copy()
    holed[3, 2] = np.nan
    transistors, table = hand_linear()
    bad_correlation = {NFET: dict(SIZES[NFET], correlation=[[1.0, 0.0], [0.0, 1.0]])}
    not_definite = {NFET: dict(SIZES[NFET], correlation=[[1.0, 0.9, -0.9], [0.9, 1.0, 0.9], [-0.9, 0.9, 1.0]])}
    return {
        "fit NaN feature": lambda: regression.fit(holed, qcrit, 1),
        "fit NaN Qcrit": lambda: regression.fit(features, np.where(qcrit > 5, np.nan, qcrit), 1),
        "fit short Qcrit": lambda: regression.fit(features, qcrit[:-1], 1),
        "fit 1-D features": lambda: regression.fit(features[:, 0], qcrit, 1),
        "fit too few samples": lambda: regression.fit(features[:9], qcrit[:9], 1),
        "fit degree 0": lambda: regression.fit(features, qcrit, 0),
        "coefficients short names": lambda: regression.coefficients(regression.fit(features, qcrit, 1), ["vth0_M1"]),
        "evaluate NaN": lambda: regression.evaluate(table, np.full((2, 6), np.nan)),
        "evaluate wrong columns": lambda: regression.evaluate(table, np.zeros((2, 5))),
        "evaluate 1-D row": lambda: regression.evaluate(table, np.zeros(6)),
        "evaluate short coef": lambda: regression.evaluate(dict(table, coef=[1.0] * 5), np.zeros((2, 6))),
        "replay shapes": lambda: regression.replay_ratio([1.0, 2.0], [1.0, 2.0, 3.0]),
        "replay NaN": lambda: regression.replay_ratio([np.nan], [1.0]),
        "attribution shapes": lambda: regression.attribution_ratio([1.0, 2.0], [1.0], 1.0),
        "attribution zero sigma": lambda: regression.attribution_ratio(1.0, 1.0, 0.0),
        "draw unknown size": lambda: regression.draw(SIZES, [("M1", "nfet_w9_l9")], 10, seed=0),
        "draw 2 x 2 correlation": lambda: regression.draw(bad_correlation, [("M1", NFET)], 10, seed=0),
        "draw indefinite correlation": lambda: regression.draw(not_definite, [("M1", NFET)], 10, seed=0),
        "draw no transistors": lambda: regression.draw(SIZES, [], 10, seed=0),
        "split wrong transistors": lambda: regression.split_by_transistor(table, SIZES, CASE, 100, seed=0),
        "split samples none unseen": lambda: regression.split_samples(features[:150], qcrit[:150]),
    }


@pytest.mark.parametrize("name", list(garbled_calls()))
def test_garbled_inputs_raise(name):
    with pytest.raises(ValueError) as error:
        garbled_calls()[name]()
    print(f"{name}: {error.value}")
