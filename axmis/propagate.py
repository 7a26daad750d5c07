"""Mismatch propagation"""

import numpy as np

NAMES = ("vth0", "dibl", "rc")
MIN_SAMPLES = 3


# Input checks

def finite_array(values, name, ndim=1):
    """A float array with no value that is not finite, of ndim dimensions unless ndim is None."""
    array = np.asarray(values, float)
    if ndim is not None and array.ndim != ndim:
        raise ValueError(f"{name} must be a {ndim}-D array, it is {array.ndim}-D")
    if array.size == 0:
        raise ValueError(f"{name} is empty")
    if not np.all(np.isfinite(array)):
        raise ValueError(f"{name} holds a value that is not finite")
    return array


def finite_scalar(value, name):
    number = float(value)
    if not np.isfinite(number):
        raise ValueError(f"{name} is not finite ({value})")
    return number


def same_length(arrays, names):
    lengths = {name: len(array) for name, array in zip(names, arrays)}
    if len(set(lengths.values())) != 1:
        shown = ", ".join(f"{name} {length}" for name, length in lengths.items())
        raise ValueError(f"lengths differ: {shown}")


def propagation_inputs(sens, cov, correlation):
    sens = finite_array(sens, "sensitivities", ndim=2)
    cov = finite_array(cov, "CoV")
    correlation = finite_array(correlation, "correlation", ndim=2)
    count = sens.shape[0]
    if cov.shape != (count,):
        raise ValueError(f"CoV has {cov.size} entries for {count} sensitivity rows")
    if correlation.shape != (count, count):
        raise ValueError(f"correlation is {correlation.shape[0]} x {correlation.shape[1]}, "
                         f"it must be {count} x {count}")
    if not np.allclose(correlation, correlation.T, rtol=0, atol=1e-12):
        raise ValueError("correlation is not symmetric")
    if not np.allclose(np.diag(correlation), 1.0, rtol=0, atol=1e-12):
        raise ValueError("correlation does not have 1 on its diagonal")
    if np.any(np.abs(correlation) > 1 + 1e-12):
        raise ValueError("correlation holds an entry outside [-1, 1]")
    return sens, cov, correlation


def variance_terms(sens, cov, correlation):
    """Terms S_i S_j rho_ij CoV_i CoV_j, shape (parameters, parameters, steps)."""
    scaled = sens * cov[:, None]
    return correlation[:, :, None] * scaled[:, None, :] * scaled[None, :, :]


# Sensitivities

def sensitivities(vg, vth0, dibl, rc_vg, vd):
    """Relative sensitivities of Idsat to (Vth0, DIBL, r_c) at each gate step, shape (3, steps)."""
    vg = finite_array(vg, "vg")
    rc_vg = finite_array(rc_vg, "rc_vg")
    same_length((vg, rc_vg), ("vg", "rc_vg"))
    vth0 = finite_scalar(vth0, "vth0")
    dibl = finite_scalar(dibl, "dibl")
    vd = finite_scalar(vd, "vd")

    # Check the overdrive and r_c before dividing
    overdrive = vg - vth0 + dibl * vd
    if np.any(overdrive == 0):
        at = vg[np.argmax(overdrive == 0)]
        raise ValueError(f"the overdrive is zero at VG = {at:.4f} V")
    outside = (rc_vg < 0) | (rc_vg >= 1)
    if np.any(outside):
        index = int(np.argmax(outside))
        raise ValueError(f"r_c = {rc_vg[index]:.4g} at VG = {vg[index]:.4f} V lies outside [0, 1)")

    return np.vstack([-vth0 / overdrive,
                      dibl * vd / overdrive,
                      -2.0 * rc_vg / (1.0 - rc_vg**2)])


# Sample statistics

def spreads(vth0, dibl, rc):
    """Mean, SD, CoV, correlation and relative covariance of the per-sample parameters."""
    samples = [finite_array(values, name) for values, name in zip((vth0, dibl, rc), NAMES)]
    same_length(samples, NAMES)
    if len(samples[0]) < MIN_SAMPLES:
        raise ValueError(f"{len(samples[0])} samples, at least {MIN_SAMPLES} are needed")
    table = np.vstack(samples)

    mean = table.mean(axis=1)
    for name, value in zip(NAMES, mean):
        if value == 0:
            raise ValueError(f"{name} has a zero mean, so its CoV is undefined")
    sd = table.std(axis=1, ddof=1)

    # A parameter that does not vary is uncorrelated with the others, and its terms vanish
    varying = sd > 0
    correlation = np.eye(len(NAMES))
    if np.count_nonzero(varying) > 1:
        correlation[np.ix_(varying, varying)] = np.corrcoef(table[varying])
    return {"mean": mean,
            "sd": sd,
            "cov": sd / np.abs(mean),
            "correlation": correlation,
            "covariance": np.cov(table / mean[:, None], ddof=1)}


def monte_carlo_sigma(idsat):
    """SD over mean of Idsat at each gate step, from an array of shape (samples, steps)."""
    idsat = finite_array(idsat, "idsat", ndim=2)
    if idsat.shape[0] < MIN_SAMPLES:
        raise ValueError(f"{idsat.shape[0]} samples, at least {MIN_SAMPLES} are needed")
    mean = idsat.mean(axis=0)
    if np.any(mean == 0):
        raise ValueError(f"Idsat has a zero mean at step {int(np.argmax(mean == 0))}")
    return idsat.std(axis=0, ddof=1) / np.abs(mean)


# Prediction

def predict(sens, cov, correlation, full=True):
    """Predicted sigma_ID/ID at each step, from sensitivities of shape (parameters, steps).

    Where a parameter's mean is negative, pass its CoV as sd/mean, because the covariance terms
    carry the sign of each mean. The reduced prediction (full=False) squares it away.
    """
    sens, cov, correlation = propagation_inputs(sens, cov, correlation)
    if not full:
        correlation = np.eye(len(cov))

    # Sum the terms and reject a clearly negative variance
    terms = variance_terms(sens, cov, correlation)
    variance = terms.sum(axis=(0, 1))
    scale = np.abs(terms).sum(axis=(0, 1))
    if np.any(variance < -1e-12 * scale):
        raise ValueError("the variance is negative, so the correlation is not positive semidefinite")
    return np.sqrt(np.maximum(variance, 0.0))


def variance_split(sens, cov, correlation):
    """Shares of the full variance held by each diagonal term and by all covariance terms."""
    sens, cov, correlation = propagation_inputs(sens, cov, correlation)
    if len(cov) != len(NAMES):
        raise ValueError(f"the split needs {len(NAMES)} parameters {NAMES}, it was given {len(cov)}")

    terms = variance_terms(sens, cov, correlation)
    total = terms.sum(axis=(0, 1))
    if np.any(total == 0):
        raise ValueError(f"the full variance is zero at step {int(np.argmax(total == 0))}")

    diagonal = np.einsum("iik->ik", terms)
    shares = {name: diagonal[index] / total for index, name in enumerate(NAMES)}
    shares["covariance"] = (total - diagonal.sum(axis=0)) / total
    return shares


# Comparison with Monte Carlo

def above_threshold(vg, vth0, dibl, vd, floor):
    """Gate steps at which every sample's overdrive VG - (Vth0_i - DIBL_i VD) reaches the floor."""
    vg = finite_array(vg, "vg")
    vth0 = finite_array(vth0, "vth0")
    dibl = finite_array(dibl, "dibl")
    same_length((vth0, dibl), ("vth0", "dibl"))
    vd = finite_scalar(vd, "vd")
    floor = finite_scalar(floor, "floor")

    # Allow 1e-12 V so that a step at the floor exactly is not lost to rounding
    overdrive = vg[None, :] - (vth0 - dibl * vd)[:, None]
    return np.all(overdrive >= floor - 1e-12, axis=0)


def worst_error(predicted, monte_carlo, mask, vg):
    """Largest relative error predicted/monte_carlo - 1 over the masked steps, with its VG."""
    predicted = finite_array(predicted, "predicted")
    monte_carlo = finite_array(monte_carlo, "monte_carlo")
    vg = finite_array(vg, "vg")
    mask = np.asarray(mask)
    if mask.dtype != bool or mask.ndim != 1:
        raise ValueError("mask must be a one-dimensional boolean array")
    same_length((predicted, monte_carlo, mask, vg), ("predicted", "monte_carlo", "mask", "vg"))
    if not np.any(mask):
        raise ValueError("the mask selects no step")
    if np.any(monte_carlo[mask] == 0):
        raise ValueError("the Monte Carlo sigma is zero at a masked step")

    # Take the first of equal magnitudes, which is the lower step
    steps = np.flatnonzero(mask)
    errors = predicted[steps] / monte_carlo[steps] - 1.0
    index = int(np.argmax(np.abs(errors)))
    return float(errors[index]), float(vg[steps[index]])
