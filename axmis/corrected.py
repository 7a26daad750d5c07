"""Corrected sigma_ID prediction"""

import math

import numpy as np

from axmis import extract
from axmis.propagate import finite_array, finite_scalar

DRAWS = 20000
SEED = 2006
# Eigenvalues of a correlation closer than this are one repeated value
EIGEN_TOLERANCE = 1e-9

# Reach of the extended nominal sweep beyond the furthest point that a draw reads, in V
MARGIN = 0.05


class SweepError(ValueError):
    pass


def backscattering(rc):
    """G(r) = (1 - r)/(1 + r), the share of the injected flux that reaches the drain."""
    return (1.0 - rc) / (1.0 + rc)


# Draws of the model

def canonical_vectors(values, vectors, tolerance=EIGEN_TOLERANCE):
    """The eigenvectors with each set of equal eigenvalues given one basis whatever LAPACK returned.

    Within a repeated eigenvalue any rotation of the vectors is an eigenbasis, and LAPACK builds differ in
    the one they return (an identity correlation came back with two columns exchanged on one host), so the
    draws would differ from host to host. The basis is taken from the unique projector onto the set, by
    Gram-Schmidt that takes the longest remaining column each time, the first of those within rounding.
    """
    vectors = np.array(vectors, float)
    start = 0
    while start < len(values):
        end = start + 1
        while end < len(values) and values[end] - values[start] <= tolerance:
            end += 1
        if end - start > 1:
            residuals = vectors[:, start:end] @ vectors[:, start:end].T
            basis = []
            for _ in range(end - start):
                lengths = np.linalg.norm(residuals, axis=0)
                chosen = int(np.flatnonzero(lengths >= lengths.max() * (1 - 1e-9))[0])
                vector = residuals[:, chosen] / lengths[chosen]
                basis.append(vector)
                residuals = residuals - np.outer(vector, vector @ residuals)
            vectors[:, start:end] = np.column_stack(basis)
        start = end
    return vectors


def draws(mean, sd, correlation, count=DRAWS, seed=SEED):
    """Parameter vectors (Vth0, DIBL, r_c) drawn from the means, SDs and correlation, shape (count, 3)."""
    mean = finite_array(mean, "mean")
    sd = finite_array(sd, "SD")
    correlation = finite_array(correlation, "correlation", ndim=2)
    if mean.shape != (3,) or sd.shape != (3,) or correlation.shape != (3, 3):
        raise ValueError(f"the model needs 3 means, 3 SDs and a 3 x 3 correlation, it was given "
                         f"{mean.size}, {sd.size} and {correlation.shape[0]} x {correlation.shape[1]}")
    if np.any(sd < 0):
        raise ValueError("an SD is negative")
    if not np.allclose(correlation, correlation.T, rtol=0, atol=1e-12):
        raise ValueError("correlation is not symmetric")
    if not np.allclose(np.diag(correlation), 1.0, rtol=0, atol=1e-12):
        raise ValueError("correlation does not have 1 on its diagonal")
    if isinstance(count, bool) or int(count) != count or count < 3:
        raise ValueError(f"count of draws must be a whole number of 3 or more, not {count}")

    # Take the root of the correlation from its eigenvalues, because two parameters that move together
    # (Vth0 with r_c at 0.998) leave it too near singular for Cholesky, and scale it by the SDs after
    values, vectors = np.linalg.eigh(correlation)
    if values.min() < -1e-9:
        raise ValueError(f"the correlation is not positive semidefinite (eigenvalue {values.min():.3g})")
    vectors = canonical_vectors(values, vectors)
    root = sd[:, None] * (vectors * np.sqrt(np.clip(values, 0.0, None)))
    normal = np.random.default_rng(seed).standard_normal((int(count), 3))
    return mean + normal @ root.T


def thresholds(drawn, vd):
    """x = Vth0 - DIBL VD of each draw."""
    drawn = np.asarray(drawn, float)
    return drawn[:, 0] - drawn[:, 1] * vd


def drawn_ratio(drawn):
    """G of each draw's r_c, refused outside 0 < r_c < 1."""
    rc = np.asarray(drawn, float)[:, 2]
    outside = (rc <= 0) | (rc >= 1)
    if np.any(outside):
        index = int(np.argmax(outside))
        raise ValueError(f"draw {index} has r_c = {rc[index]:.4g}, outside (0, 1)")
    return backscattering(rc)


def spread(idsat):
    """SD over mean of Idsat over the draws, at each step."""
    mean = idsat.mean(axis=0)
    if np.any(mean <= 0):
        raise ValueError(f"the mean Idsat of the draws is not positive at step {int(np.argmax(mean <= 0))}")
    return idsat.std(axis=0, ddof=1) / mean


# Nominal curve

def nominal_curve(vg, current, threshold):
    """The nominal VD = VDD curve and its x = Vth0 - DIBL VD, checked."""
    vg = finite_array(vg, "nominal VG")
    current = finite_array(current, "nominal Idsat")
    if vg.shape != current.shape or vg.size < 3:
        raise ValueError(f"the nominal curve has {vg.size} gate steps and {current.size} currents")
    if np.any(np.diff(vg) <= 0):
        raise ValueError("the nominal sweep does not rise")
    return {"vg": vg, "current": current, "threshold": finite_scalar(threshold, "nominal threshold")}


def read_curve(nominal, at, what):
    """The nominal current at the gate voltages at, refused where any lies outside the sweep.

    np.interp holds the end value outside the sweep, so the range is checked first.
    """
    vg = nominal["vg"]
    lowest, highest = float(np.min(at)), float(np.max(at))
    if lowest < vg[0] - 1e-9 or highest > vg[-1] + 1e-9:
        reach = highest if highest > vg[-1] + 1e-9 else lowest
        raise SweepError(f"{what} reads the nominal curve at VG = {reach:.3f} V, outside its sweep of "
                         f"{vg[0]:.3f} to {vg[-1]:.3f} V")
    return np.interp(at, vg, nominal["current"])


def shifted_rc(nominal, threshold, fit):
    """r_shift(x): the r_c fitted to the nominal curve moved to each threshold x.

    The fit is extract.fit_rc's closed form over VG_ref +- half_window with Vov = VG - x.
    fit holds vg_ref, half_window, width, ceff and v_inj.
    """
    threshold = np.atleast_1d(np.asarray(threshold, float))
    window = nominal["vg"][extract.fit_steps(nominal["vg"], fit["vg_ref"], fit["half_window"])]
    moved = read_curve(nominal, window[None, :] - (threshold - nominal["threshold"])[:, None],
                       "the r_c fit of a moved curve")
    ballistic = fit["width"] * fit["ceff"] * fit["v_inj"] * (window[None, :] - threshold[:, None])
    ratio = extract.fitted_ratio(moved, ballistic)
    outside = ~((ratio > 0) & (ratio < 1))
    if np.any(outside):
        index = int(np.argmax(outside))
        raise ValueError(f"the nominal curve moved to x = {threshold[index]:.4f} V fits no r_c in (0, 1) "
                         f"(fitted Idsat / ballistic current {ratio[index]:.4g})")

    # G is its own inverse, so it turns the fitted ratio back into r_c
    return backscattering(ratio)


# Predictions

def corrected(vg, nominal, fit, drawn, mean, vd):
    """sigma_ID/ID of the draws with the nominal curve moved to each draw's threshold.

    Idsat = I_nom(VG - (x - x_nom)) G(r_c)/G(mean r_c) / [G(r_shift(x))/G(r_shift(mean x))]
    """
    vg = finite_array(vg, "vg")
    mean = finite_array(mean, "mean")
    threshold = thresholds(drawn, vd)
    current = read_curve(nominal, vg[None, :] - (threshold - nominal["threshold"])[:, None], "a draw")

    # scale by the part of each draw's r_c that the move of the curve does not explain
    centre = mean[0] - mean[1] * vd
    shifted = backscattering(shifted_rc(nominal, threshold, fit))
    at_centre = backscattering(shifted_rc(nominal, centre, fit))[0]
    residual = drawn_ratio(drawn) / backscattering(mean[2]) / (shifted / at_centre)
    return spread(current * residual[:, None])


def exact_overdrive(vg, drawn, vd, rc_vg, mean_rc):
    """sigma_ID/ID of the draws through W C_eff v_inj (VG - x) G(r_c(VG) r_c / mean r_c).

    This is the full form's own model without its linearisation: the draw's relative r_c applies at the
    step's mean r_c(VG), where the full form takes its r_c sensitivity. W C_eff v_inj is common to every
    draw, so it leaves sigma over mean unchanged and is left out.
    """
    vg = finite_array(vg, "vg")
    rc_vg = finite_array(rc_vg, "rc_vg")
    if rc_vg.shape != vg.shape:
        raise ValueError(f"rc_vg has {rc_vg.size} steps against {vg.size} gate steps")
    mean_rc = finite_scalar(mean_rc, "mean r_c")
    if not 0 < mean_rc < 1:
        raise ValueError(f"the mean r_c {mean_rc:.4g} lies outside (0, 1)")
    overdrive = vg[None, :] - thresholds(drawn, vd)[:, None]
    if np.any(overdrive <= 0):
        draw, step = np.unravel_index(int(np.argmax(overdrive <= 0)), overdrive.shape)
        raise ValueError(f"draw {draw} has no overdrive at VG = {vg[step]:.3f} V "
                         f"(x = {vg[step] - overdrive[draw, step]:.4f} V)")
    rc = rc_vg[None, :] * np.asarray(drawn, float)[:, 2:3] / mean_rc
    outside = (rc <= 0) | (rc >= 1)
    if np.any(outside):
        draw, step = np.unravel_index(int(np.argmax(outside)), rc.shape)
        raise ValueError(f"draw {draw} gives r_c = {rc[draw, step]:.4g} at VG = {vg[step]:.3f} V, outside (0, 1)")
    return spread(overdrive * backscattering(rc))


# Extension of the nominal sweep

def reach(vg, nominal_threshold, drawn, vd, fit):
    """Highest gate voltage at which a size's draws read the nominal curve."""
    shift = float(np.min(thresholds(drawn, vd))) - nominal_threshold
    return max(float(np.max(vg)), fit["vg_ref"] + fit["half_window"]) - shift


def sweep_stop(reaches, vdd, vg_start, vg_step, margin=MARGIN):
    """End of the extended coarse sweep: the furthest reach plus the margin, on the coarse grid, never
    below VDD."""
    if not reaches:
        raise ValueError("no size gives a reach")
    needed = max(max(finite_scalar(value, "reach") for value in reaches) + margin, vdd)
    steps = math.ceil((needed - vg_start) / vg_step - 1e-9)
    return round(vg_start + steps * vg_step, 9)
