"""Qcrit regression"""

import numpy as np

from axmis.evaluation import PARAMETERS, REPLAY_FLOOR, REPLAY_SHARE, checked_coefficients
from axmis.propagate import finite_array

TRAINING = 150
FOLDS = 5
ALPHAS = np.logspace(-6, 6, 61)
MIN_SAMPLES = 2 * FOLDS
ATTRIBUTION_SHARE = 0.2
ATTRIBUTION_SIGMA_SHARE = 0.1


# Input checks

def same_shape(first, second, names):
    if first.shape != second.shape:
        raise ValueError(f"{names[0]} has shape {first.shape} and {names[1]} has shape {second.shape}")


def whole_number(value, name, least):
    if isinstance(value, bool) or not isinstance(value, (int, np.integer)):
        raise ValueError(f"{name} must be a whole number, it is {value!r}")
    if value < least:
        raise ValueError(f"{name} is {value}, at least {least} is needed")
    return int(value)


# Fit

def split_samples(features, qcrit, training=TRAINING):
    """Training and unseen parts of a cell Monte Carlo. The first `training` samples train the surrogate."""
    training = whole_number(training, "training", 1)
    features = np.asarray(features, dtype=float)
    qcrit = np.asarray(qcrit, dtype=float)
    if features.ndim != 2 or qcrit.ndim != 1 or len(features) != len(qcrit):
        raise ValueError(f"features {features.shape} and qcrit {qcrit.shape} do not match sample by sample")
    if len(qcrit) <= training:
        raise ValueError(f"{len(qcrit)} samples leave none to replay after {training} for training")
    return features[:training], qcrit[:training], features[training:], qcrit[training:]


def fit(features, qcrit, degree, seed=0):
    """Polynomial terms, scaler and RidgeCV fitted to the given samples, the penalty chosen by K-fold."""
    # Import scikit-learn here so that evaluate and the draws load with numpy alone
    from sklearn.linear_model import RidgeCV
    from sklearn.model_selection import KFold
    from sklearn.pipeline import Pipeline
    from sklearn.preprocessing import PolynomialFeatures, StandardScaler

    # Check the samples
    features = finite_array(features, "features", ndim=2)
    qcrit = finite_array(qcrit, "qcrit", ndim=1)
    if len(features) != len(qcrit):
        raise ValueError(f"{len(features)} feature rows for {len(qcrit)} Qcrit values")
    if len(qcrit) < MIN_SAMPLES:
        raise ValueError(f"{len(qcrit)} samples, at least {MIN_SAMPLES} are needed for {FOLDS}-fold validation")
    degree = whole_number(degree, "degree", 1)

    # Build and fit the pipeline
    folds = KFold(n_splits=FOLDS, shuffle=True, random_state=seed)
    ridge = RidgeCV(alphas=ALPHAS, cv=folds, scoring="neg_mean_squared_error")
    pipeline = Pipeline([("polynomial", PolynomialFeatures(degree, include_bias=False)),
                         ("scaler", StandardScaler()),
                         ("ridge", ridge)])
    return pipeline.fit(features, qcrit)


def coefficients(pipeline, names):
    """Everything evaluate needs, as plain lists and numbers."""
    from sklearn.utils.validation import check_is_fitted

    check_is_fitted(pipeline)
    polynomial = pipeline.named_steps["polynomial"]
    scaler = pipeline.named_steps["scaler"]
    ridge = pipeline.named_steps["ridge"]

    # Check the names
    if isinstance(names, str):
        raise ValueError("names must be a list of feature names, not one string")
    names = [str(name) for name in names]
    if len(names) != polynomial.n_features_in_:
        raise ValueError(f"{len(names)} names for {polynomial.n_features_in_} features")
    if len(set(names)) != len(names):
        raise ValueError("names holds a name twice")

    return {"names": names,
            "degree": int(polynomial.degree),
            "powers": polynomial.powers_.tolist(),
            "mean": scaler.mean_.tolist(),
            "scale": scaler.scale_.tolist(),
            "coef": ridge.coef_.tolist(),
            "intercept": float(ridge.intercept_),
            "alpha": float(ridge.alpha_)}


# Evaluation with numpy alone

def term_values(powers, features):
    """Polynomial terms of every row, each a product of its features in the order of the powers."""
    values = np.ones((features.shape[0], powers.shape[0]))
    for term, row in enumerate(powers):
        for feature in np.flatnonzero(row):
            values[:, term] *= features[:, feature] ** row[feature]
    return values


def evaluate(coefficients, features):
    """Qcrit (fC) of every row of features."""
    names, powers, mean, scale, coef, intercept = checked_coefficients(coefficients)
    features = finite_array(features, "features", ndim=2)
    if features.shape[1] != len(names):
        raise ValueError(f"features have {features.shape[1]} columns for {len(names)} names")

    scaled = (term_values(np.array(powers, dtype=int), features) - np.array(mean)) / np.array(scale)
    return scaled @ np.array(coef) + intercept


# Replay and attribution checks

def replay_ratio(q_regression, q_ngspice):
    """Surrogate error over the larger of 5 % of the ngspice Qcrit and 0.2 fC, sample by sample."""
    q_regression = finite_array(q_regression, "q_regression", ndim=None)
    q_ngspice = finite_array(q_ngspice, "q_ngspice", ndim=None)
    same_shape(q_regression, q_ngspice, ("q_regression", "q_ngspice"))
    return np.abs(q_regression - q_ngspice) / np.maximum(REPLAY_SHARE * q_ngspice, REPLAY_FLOOR)


def attribution_ratio(surrogate_change, simulated_change, sigma_qcrit):
    """Change error over the larger of 20 % of the simulated change and 0.1 sigma, passing at 1 or less."""
    surrogate_change = finite_array(surrogate_change, "surrogate_change", ndim=None)
    simulated_change = finite_array(simulated_change, "simulated_change", ndim=None)
    same_shape(surrogate_change, simulated_change, ("surrogate_change", "simulated_change"))
    sigma_qcrit = finite_array(sigma_qcrit, "sigma_qcrit", ndim=None)
    if sigma_qcrit.ndim and sigma_qcrit.shape != simulated_change.shape:
        raise ValueError(f"sigma_qcrit has shape {sigma_qcrit.shape}, the changes {simulated_change.shape}")
    if np.any(sigma_qcrit <= 0):
        raise ValueError("sigma_qcrit must be positive")
    allowed = np.maximum(ATTRIBUTION_SHARE * np.abs(simulated_change), ATTRIBUTION_SIGMA_SHARE * sigma_qcrit)
    return np.abs(surrogate_change - simulated_change) / allowed


def choose_degree(check):
    """Degree 1 unless check(1) misses, then degree 2, with every verdict computed."""
    verdicts = {1: bool(check(1))}
    if verdicts[1]:
        return 1, verdicts
    verdicts[2] = bool(check(2))
    return 2, verdicts


# Mismatch draws

def size_moments(sizes, size, correlated=True):
    """Means and covariance of (Vth0, DIBL, r_c) of one size."""
    if size not in sizes:
        raise ValueError(f"size {size!r} is not in the mismatch model")
    entry = sizes[size]
    try:
        mean = finite_array([entry["mean"][name] for name in PARAMETERS], f"{size} mean", ndim=1)
        cov = finite_array([entry["cov"][name] for name in PARAMETERS], f"{size} CoV", ndim=1)
        correlation = np.eye(len(PARAMETERS))
        if correlated:
            correlation = finite_array(entry["correlation"], f"{size} correlation", ndim=2)
    except KeyError as error:
        raise ValueError(f"size {size!r} has no {error.args[0]!r} entry") from None
    if np.any(cov < 0):
        raise ValueError(f"size {size!r} has a negative CoV")

    # Check the correlation matrix
    if correlation.shape != (3, 3):
        raise ValueError(f"size {size!r} has a {correlation.shape} correlation, it must be 3 x 3")
    if not np.allclose(correlation, correlation.T, rtol=0, atol=1e-12):
        raise ValueError(f"size {size!r} has a correlation that is not symmetric")
    if not np.allclose(np.diag(correlation), 1.0, rtol=0, atol=1e-12):
        raise ValueError(f"size {size!r} has a correlation without 1 on its diagonal")
    if np.min(np.linalg.eigvalsh(correlation)) < -1e-8:
        raise ValueError(f"size {size!r} has a correlation that is not positive semidefinite")

    sd = cov * np.abs(mean)
    return mean, sd[:, None] * correlation * sd[None, :]


def draw(sizes, transistors, count, seed, correlated=True):
    """Parameters of every transistor, shape (count, 3 x transistors), each transistor drawn on its own."""
    count = whole_number(count, "count", 1)
    if not transistors:
        raise ValueError("no transistors to draw")
    names = [name for name, _ in transistors]
    if len(set(names)) != len(names):
        raise ValueError("transistors holds a name twice")

    # Draw transistor by transistor from one generator
    generator = np.random.default_rng(seed)
    columns = []
    for _, size in transistors:
        mean, covariance = size_moments(sizes, size, correlated)
        columns.append(generator.multivariate_normal(mean, covariance, size=count, check_valid="raise"))
    return np.hstack(columns)


def predicted_sigma(coefficients, draws):
    """SD of the surrogate Qcrit (fC) over the draws."""
    draws = finite_array(draws, "draws", ndim=2)
    if len(draws) < 2:
        raise ValueError("at least 2 draws are needed for an SD")
    return float(np.std(evaluate(coefficients, draws), ddof=1))


def split_by_transistor(coefficients, sizes, transistors, count, seed):
    """Share of the Qcrit variance due to each transistor alone, the others held at their means."""
    count = whole_number(count, "count", 2)
    if 3 * len(transistors) != len(coefficients["names"]):
        raise ValueError(f"{len(transistors)} transistors need {3 * len(transistors)} features, "
                         f"the surrogate has {len(coefficients['names'])}")
    draws = draw(sizes, transistors, count, seed)
    nominal = np.concatenate([size_moments(sizes, size)[0] for _, size in transistors])

    # Vary one transistor at a time
    variances = {}
    for index, (name, _) in enumerate(transistors):
        columns = slice(3 * index, 3 * index + 3)
        features = np.tile(nominal, (count, 1))
        features[:, columns] = draws[:, columns]
        variances[name] = float(np.var(evaluate(coefficients, features), ddof=1))

    total = sum(variances.values())
    if total == 0:
        raise ValueError("the surrogate Qcrit does not vary with any transistor")
    return {name: variance / total for name, variance in variances.items()}


def split_by_parameter(coefficients, sizes, transistors, count, seed):
    """Share of the Qcrit variance due to each parameter of each transistor alone, every other parameter held
    at its mean: {transistor: {parameter: share}}, the shares summing to 1 over all of them."""
    count = whole_number(count, "count", 2)
    if 3 * len(transistors) != len(coefficients["names"]):
        raise ValueError(f"{len(transistors)} transistors need {3 * len(transistors)} features, "
                         f"the surrogate has {len(coefficients['names'])}")
    draws = draw(sizes, transistors, count, seed)
    nominal = np.concatenate([size_moments(sizes, size)[0] for _, size in transistors])

    # Vary one column at a time
    variances = {}
    for index, (name, _) in enumerate(transistors):
        variances[name] = {}
        for offset, parameter in enumerate(PARAMETERS):
            column = 3 * index + offset
            features = np.tile(nominal, (count, 1))
            features[:, column] = draws[:, column]
            variances[name][parameter] = float(np.var(evaluate(coefficients, features), ddof=1))

    total = sum(value for shares in variances.values() for value in shares.values())
    if total == 0:
        raise ValueError("the surrogate Qcrit does not vary with any parameter")
    return {name: {parameter: value / total for parameter, value in shares.items()}
            for name, shares in variances.items()}
