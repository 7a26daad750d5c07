"""Corrected sigma_ID prediction"""

import math

import numpy as np
import pytest

from axmis import corrected, extract, propagate

VD = 1.8
FLOOR = 0.1
WIDTH, CEFF, V_INJ = 1e-6, 8e-3, 1.2e5
FIT = {"vg_ref": 1.5, "half_window": 0.2, "width": WIDTH, "ceff": CEFF, "v_inj": V_INJ}
GRID = np.round(np.arange(-0.3, 2.6001, 0.01), 9)

# Nominal device of the made-up sizes: Vth0 0.55 V and DIBL 0.05 V/V, so x = 0.55 - 0.05 (1.8) = 0.46 V
VTH0, DIBL = 0.55, 0.05
X_NOMINAL = VTH0 - DIBL * VD


def device_curve(vg, threshold, theta, ratio=0.6, slope=0.06):
    """A smooth Id-VG curve whose r_c(VG) rises with the overdrive through the degradation theta."""
    overdrive = slope * np.log1p(np.exp((np.asarray(vg, float) - threshold) / slope))
    return WIDTH * CEFF * V_INJ * ratio * overdrive / (1 + theta * overdrive)


def nominal(theta, stop=2.6):
    vg = GRID[GRID <= stop + 1e-9]
    return corrected.nominal_curve(vg, device_curve(vg, X_NOMINAL, theta), X_NOMINAL)


def made_up_size(sigma, theta, samples=400, seed=1):
    """Samples that are the nominal curve moved by a drawn threshold, as the kit's delvto moves a device.

    Returns the steps above threshold, the Monte Carlo sigma_ID/ID there and the sample spreads.
    """
    shift = np.random.default_rng(seed).normal(0.0, sigma, samples)
    vth0 = VTH0 + shift
    dibl = np.full(samples, DIBL)
    rc = np.array([extract.fit_rc(GRID, device_curve(GRID, X_NOMINAL + step, theta), WIDTH, CEFF, V_INJ, value,
                                  DIBL, VD, FIT["vg_ref"], FIT["half_window"]) for step, value in zip(shift, vth0)])
    swept = GRID[GRID <= VD + 1e-9]
    vg = swept[propagate.above_threshold(swept, vth0, dibl, VD, FLOOR)]
    monte_carlo = propagate.monte_carlo_sigma(np.array([device_curve(vg, X_NOMINAL + step, theta) for step in shift]))
    return vg, monte_carlo, propagate.spreads(vth0, dibl, rc)


def worst(vg, monte_carlo, model, curve):
    mean, sd, correlation = model
    drawn = corrected.draws(mean, sd, correlation)
    predicted = corrected.corrected(vg, curve, FIT, drawn, mean, VD)
    return propagate.worst_error(predicted, monte_carlo, np.ones(len(vg), bool), vg)


# Hand-worked case

def test_linear_curve_matches_first_order_full_form():
    # I_nom = W C_eff v_inj (VG - x_nom) G(0.4) is linear in VG with r_c = 0.4 at every step, so r_shift(x) is
    # 0.4 for every x and Idsat = W C_eff v_inj (VG - x) G(r_c). With Vth0, DIBL and r_c independent, the first
    # order gives (sigma/I)^2 = (sd_Vth0^2 + VD^2 sd_DIBL^2)/Vov^2 + (2 sd_rc/(1 - r_c^2))^2. At VG = 0.9 V,
    # Vov = 0.44 V: (25e-6 + 3.24e-6)/0.1936 + (0.008/0.84)^2 = 1.45868e-4 + 9.0703e-5 = 2.36571e-4, so
    # sigma/I = 1.53809%.
    vg = np.round(np.arange(0.9, 1.8001, 0.1), 9)
    grid = np.round(np.arange(0.2, 2.2001, 0.01), 9)
    curve = corrected.nominal_curve(grid, WIDTH * CEFF * V_INJ * (grid - X_NOMINAL) * 0.6 / 1.4, X_NOMINAL)
    mean = np.array([VTH0, DIBL, 0.4])
    sd = np.array([0.005, 0.001, 0.004])
    drawn = corrected.draws(mean, sd, np.eye(3))
    predicted = corrected.corrected(vg, curve, FIT, drawn, mean, VD)

    sens = propagate.sensitivities(vg, VTH0, DIBL, np.full(len(vg), 0.4), VD)
    first_order = propagate.predict(sens, sd / mean, np.eye(3))
    hand = math.sqrt((25e-6 + 3.24e-6) / 0.44**2 + (0.008 / 0.84) ** 2)
    print(f"at 0.9 V: corrected {predicted[0]:.6f}, first order {first_order[0]:.6f}, hand {hand:.6f}")
    assert first_order[0] == pytest.approx(hand, rel=1e-9)
    for step, value, reference in zip(vg, predicted, first_order):
        print(f"VG {step:.1f} V: corrected {value:.6f} first order {reference:.6f} ({value / reference - 1:+.3%})")
    assert np.all(np.abs(predicted / first_order - 1) < 0.01)


def test_exact_overdrive_linearises_to_the_full_form():
    # with spreads of a few mV the full form is the first order of the exact-overdrive form, correlations and
    # an r_c(VG) that moves with VG included
    vg = np.array([0.8, 1.2, 1.8])
    rc_vg = np.array([0.62, 0.5, 0.41])
    mean = np.array([VTH0, DIBL, 0.45])
    sd = np.array([0.004, 0.0005, 0.0015])
    correlation = np.array([[1, 0.4, 0.95], [0.4, 1, 0.3], [0.95, 0.3, 1]])
    exact = corrected.exact_overdrive(vg, corrected.draws(mean, sd, correlation), VD, rc_vg, mean[2])
    full = propagate.predict(propagate.sensitivities(vg, VTH0, DIBL, rc_vg, VD), sd / mean, correlation)
    for step, value, reference in zip(vg, exact, full):
        print(f"VG {step:.1f} V: exact overdrive {value:.6f} full {reference:.6f} ({value / reference - 1:+.3%})")
    assert np.all(np.abs(exact / full - 1) < 0.01)


def test_one_point_against_a_loop_over_draws():
    # five draws through scalar arithmetic and extract.fit_rc on each moved curve
    curve = nominal(0.4)
    mean = np.array([VTH0, DIBL, 0.45])
    drawn = corrected.draws(mean, np.array([0.02, 0.002, 0.006]), np.array([[1, 0.3, -0.9], [0.3, 1, -0.2],
                                                                           [-0.9, -0.2, 1]]), count=5)
    vg = 1.2
    window = GRID[(GRID >= 1.3 - 1e-9) & (GRID <= 1.7 + 1e-9)]

    def fitted(threshold):
        moved = np.interp(window - (threshold - X_NOMINAL), curve["vg"], curve["current"])
        return extract.fit_rc(window, moved, WIDTH, CEFF, V_INJ, threshold, 0.0, VD, 1.5, 0.2)

    def ratio(rc):
        return (1 - rc) / (1 + rc)

    centre = ratio(fitted(VTH0 - DIBL * VD))
    currents = []
    for vth0, dibl, rc in drawn:
        threshold = vth0 - dibl * VD
        current = float(np.interp(vg - (threshold - X_NOMINAL), curve["vg"], curve["current"]))
        currents.append(current * ratio(rc) / ratio(0.45) / (ratio(fitted(threshold)) / centre))
    loop = float(np.std(currents, ddof=1) / np.mean(currents))
    vector = corrected.corrected([vg], curve, FIT, drawn, mean, VD)[0]
    print(f"five draws at {vg} V: vectorised {vector:.12f}, loop {loop:.12f}")
    assert vector == pytest.approx(loop, rel=1e-10)


# Made-up sizes and a damaged model

# (sigma of the drawn threshold in V, degradation theta in 1/V) of each size
SIZES = {"wide_long": (0.003, 0.3), "narrow_long": (0.008, 0.3), "wide_short": (0.02, 0.4), "narrow_short": (0.05, 0.5)}

# Worst error of each case at each size, from this test's own run. The damaged correlation of the last case is
# the identity, whose eigenbasis LAPACK builds return in different orders, so its draws hold only since the
# basis of a repeated eigenvalue is made canonical (wide_short read +0.6667 on one host and +0.6728 on another
# before that).
EXPECTED = {
    "intact": {"wide_long": -0.0018, "narrow_long": -0.0018, "wide_short": -0.0020, "narrow_short": -0.0030},
    "no_vth0_spread": {"wide_long": -0.9683, "narrow_long": -0.9648, "wide_short": -0.9457, "narrow_short": -0.9033},
    "rc_spread_doubled": {"wide_long": -0.4179, "narrow_long": -0.4181, "wide_short": -0.5650,
                          "narrow_short": -0.7109},
    "rc_spread_dropped": {"wide_long": +0.4145, "narrow_long": +0.4145, "wide_short": +0.5612,
                          "narrow_short": +0.7093},
    "no_vth0_rc_correlation": {"wide_long": +0.4861, "narrow_long": +0.4861, "wide_short": +0.6728,
                               "narrow_short": +0.8670},
}


def damaged(spread, case):
    mean, sd, correlation = spread["mean"], spread["sd"].copy(), spread["correlation"].copy()
    if case == "no_vth0_spread":
        sd[0] = 0.0
    elif case == "rc_spread_doubled":
        sd[2] *= 2
    elif case == "rc_spread_dropped":
        sd[2] = 0.0
    elif case == "no_vth0_rc_correlation":
        correlation[0, 2] = correlation[2, 0] = 0.0
    return mean, sd, correlation


@pytest.fixture(scope="module")
def made_up():
    return {name: (made_up_size(sigma, theta), nominal(theta)) for name, (sigma, theta) in SIZES.items()}


@pytest.mark.parametrize("case", list(EXPECTED))
def test_model_damage_moves_every_size_past_the_bound(made_up, case):
    for name, ((vg, monte_carlo, spread), curve) in made_up.items():
        error, at = worst(vg, monte_carlo, damaged(spread, case), curve)
        print(f"{case}, {name}: worst {error:+.4f} at {at:.2f} V (expected {EXPECTED[case][name]:+.4f})")
        assert error == pytest.approx(EXPECTED[case][name], abs=5e-4)
        if case == "intact":
            assert abs(error) < 0.01
        else:
            assert abs(error) > 0.2


# Extension of the sweep

def test_draw_past_the_sweep_fails():
    curve = nominal(0.3, stop=VD)
    mean = np.array([VTH0, DIBL, 0.45])
    drawn = corrected.draws(mean, np.array([0.02, 0.0, 0.005]), np.array([[1, 0, 0.9], [0, 1, 0], [0.9, 0, 1]]))
    vg = np.array([0.9, 1.5, VD])
    with pytest.raises(corrected.SweepError) as error:
        corrected.corrected(vg, curve, FIT, drawn, mean, VD)
    print(f"sweep cut at VDD: {error.value}")
    assert "a draw reads the nominal curve at VG = 1.8" in str(error.value)
    assert "outside its sweep of -0.300 to 1.800 V" in str(error.value)


def test_sweep_end_at_the_reach_and_one_step_short():
    mean = np.array([VTH0, DIBL, 0.45])
    drawn = corrected.draws(mean, np.array([0.02, 0.0, 0.005]), np.array([[1, 0, 0.9], [0, 1, 0], [0.9, 0, 1]]))
    vg = np.array([0.9, 1.5, VD])
    reach = corrected.reach(vg, X_NOMINAL, drawn, VD, FIT)
    lowest = float(np.min(corrected.thresholds(drawn, VD))) - X_NOMINAL
    print(f"lowest drawn shift {lowest * 1e3:.2f} mV, reach {reach:.4f} V")
    assert reach == pytest.approx(VD - lowest, rel=1e-12)

    # a sweep that ends at the reach exactly holds every draw, one that stops 1 mV short does not
    for stop, holds in ((reach, True), (reach - 0.001, False)):
        steps = np.append(GRID[GRID < stop - 1e-9], stop)
        curve = corrected.nominal_curve(steps, device_curve(steps, X_NOMINAL, 0.3), X_NOMINAL)
        if holds:
            corrected.corrected(vg, curve, FIT, drawn, mean, VD)
            print(f"sweep to {stop:.4f} V: every draw inside")
        else:
            with pytest.raises(corrected.SweepError) as error:
                corrected.corrected(vg, curve, FIT, drawn, mean, VD)
            print(f"sweep to {stop:.4f} V: {error.value}")


def test_reach_of_the_fit_window_above_the_steps():
    # steps that stop at 1.0 V leave the fit window's top, 1.7 V, as the furthest point
    drawn = np.array([[0.55, 0.05, 0.4], [0.50, 0.05, 0.4], [0.60, 0.05, 0.4]])
    print(f"reach {corrected.reach([0.8, 1.0], X_NOMINAL, drawn, VD, FIT):.4f} V")
    assert corrected.reach([0.8, 1.0], X_NOMINAL, drawn, VD, FIT) == pytest.approx(1.75, rel=1e-12)


@pytest.mark.parametrize("reaches", [[1.93, 2.071], [2.071, 1.93]], ids=["furthest_last", "furthest_first"])
def test_sweep_stop_takes_the_furthest_reach(reaches):
    # 2.071 + 0.05 = 2.121 V, rounded up to the 10 mV grid from -0.3 V
    stop = corrected.sweep_stop(reaches, VD, -0.3, 0.01)
    print(f"reaches {reaches}: stop {stop} V")
    assert stop == pytest.approx(2.13, abs=1e-9)


def test_sweep_stop_never_below_vdd():
    assert corrected.sweep_stop([1.6], VD, -0.3, 0.01) == pytest.approx(VD, abs=1e-9)
    assert corrected.sweep_stop([1.75], VD, -0.3, 0.01) == pytest.approx(1.8, abs=1e-9)
    assert corrected.sweep_stop([1.7501], VD, -0.3, 0.01) == pytest.approx(1.81, abs=1e-9)


def test_draws_are_fixed_by_the_seed():
    mean = np.array([VTH0, DIBL, 0.45])
    sd = np.array([0.02, 0.001, 0.005])
    correlation = np.array([[1, 0.5, 0.998], [0.5, 1, 0.49], [0.998, 0.49, 1]])
    first = corrected.draws(mean, sd, correlation)
    second = corrected.draws(mean, sd, correlation)
    measured = np.corrcoef(first.T)
    print(f"{len(first)} draws: SD {first.std(axis=0, ddof=1)}, correlation Vth0-r_c {measured[0, 2]:.5f}")
    assert np.array_equal(first, second)
    assert first.std(axis=0, ddof=1) == pytest.approx(sd, rel=0.02)
    assert measured[0, 2] == pytest.approx(0.998, abs=1e-3)


# Bad input

CORRELATION = np.eye(3)
MEAN = np.array([VTH0, DIBL, 0.45])
SD = np.array([0.01, 0.001, 0.004])


@pytest.mark.parametrize("call", [
    lambda: corrected.draws(MEAN[:2], SD, CORRELATION),
    lambda: corrected.draws([VTH0, math.nan, 0.45], SD, CORRELATION),
    lambda: corrected.draws(MEAN, [0.01, -0.001, 0.004], CORRELATION),
    lambda: corrected.draws(MEAN, SD, [[1, 0.5, 0], [0, 1, 0], [0, 0, 1]]),
    lambda: corrected.draws(MEAN, SD, [[1, 0.9, 0.9], [0.9, 1, -0.9], [0.9, -0.9, 1]]),
    lambda: corrected.draws(MEAN, SD, CORRELATION, count=2),
    lambda: corrected.draws(MEAN, SD, CORRELATION, count=2.5),
    lambda: corrected.nominal_curve([1.0, 1.1, 1.1], [1e-5, 2e-5, 3e-5], X_NOMINAL),
    lambda: corrected.nominal_curve([1.0, 1.1, 1.2], [1e-5, math.nan, 3e-5], X_NOMINAL),
    lambda: corrected.nominal_curve([1.0, 1.1, 1.2], [1e-5, 2e-5], X_NOMINAL),
    lambda: corrected.nominal_curve([1.0, 1.1, 1.2], [1e-5, 2e-5, 3e-5], math.inf),
    lambda: corrected.corrected([1.0], nominal(0.3), FIT, np.array([[0.55, 0.05, 1.2]] * 3), MEAN, VD),
    lambda: corrected.exact_overdrive([0.47], np.array([[0.55, 0.05, 0.4], [0.58, 0.05, 0.4], [0.52, 0.05, 0.4]]),
                                      VD, [0.5], 0.4),
    lambda: corrected.exact_overdrive([1.0], np.array([[0.55, 0.05, 0.4], [0.58, 0.05, 0.5], [0.52, 0.05, 0.4]]),
                                      VD, [0.9], 0.4),
    lambda: corrected.exact_overdrive([1.0, 1.2], np.array([[0.55, 0.05, 0.4]] * 3), VD, [0.5], 0.4),
    lambda: corrected.exact_overdrive([1.0], np.array([[0.55, 0.05, 0.4]] * 3), VD, [math.nan], 0.4),
    lambda: corrected.sweep_stop([], VD, -0.3, 0.01),
    lambda: corrected.sweep_stop([math.nan], VD, -0.3, 0.01),
])
def test_bad_input_raises(call):
    with pytest.raises(ValueError) as error:
        call()
    print(f"refused: {error.value}")


# Eigenbasis of a repeated eigenvalue

def rotated(vectors, columns, angle):
    """The eigenvectors with two columns of one repeated eigenvalue turned by an angle within their plane."""
    turned = np.array(vectors, float)
    first, second = columns
    cosine, sine = math.cos(angle), math.sin(angle)
    turned[:, first] = cosine * vectors[:, first] + sine * vectors[:, second]
    turned[:, second] = -sine * vectors[:, first] + cosine * vectors[:, second]
    return turned


@pytest.mark.parametrize("columns, angle", [((0, 1), 0.3), ((1, 2), math.pi / 2), ((0, 2), -1.1)])
def test_draws_of_a_repeated_eigenvalue_do_not_follow_the_basis_lapack_returns(monkeypatch, columns, angle):
    mean = np.array([VTH0, DIBL, 0.45])
    sd = np.array([0.006, 0.0, 0.0008])
    expected = corrected.draws(mean, sd, np.eye(3), count=50)
    solve = np.linalg.eigh

    def turned(matrix):
        values, vectors = solve(matrix)
        return values, rotated(vectors, columns, angle)

    monkeypatch.setattr(corrected.np.linalg, "eigh", turned)
    found = corrected.draws(mean, sd, np.eye(3), count=50)
    print(f"identity with columns {columns} turned by {angle:+.3f}: largest difference "
          f"{np.abs(found - expected).max():.2e}")
    assert found == pytest.approx(expected, rel=1e-12, abs=1e-15)


def test_canonical_basis_of_an_identity_is_the_identity():
    values = np.ones(3)
    for order in ([0, 1, 2], [0, 2, 1], [2, 1, 0]):
        vectors = np.eye(3)[:, order]
        found = corrected.canonical_vectors(values, vectors)
        print(f"eigenvectors in order {order}: {found.tolist()}")
        assert found == pytest.approx(np.eye(3), abs=1e-15)


@pytest.mark.parametrize("gap, repeated", [(0.9e-9, True), (1.1e-9, False)])
def test_eigenvalues_just_inside_and_past_the_tolerance(gap, repeated):
    # two eigenvalues gap apart, their vectors turned by 0.4 rad: one repeated value is given the canonical
    # basis, and two distinct values keep the vectors that they came with
    values = np.array([0.5, 1.0, 1.0 + gap])
    vectors = rotated(np.eye(3), (1, 2), 0.4)
    found = corrected.canonical_vectors(values, vectors)
    print(f"gap {gap:.1e}: {found.round(6).tolist()}")
    assert found == pytest.approx(np.eye(3) if repeated else vectors, abs=1e-12)


def test_distinct_eigenvalues_keep_their_vectors():
    correlation = np.array([[1, 0.4, 0.95], [0.4, 1, 0.3], [0.95, 0.3, 1]])
    values, vectors = np.linalg.eigh(correlation)
    assert np.all(np.diff(values) > 1e-3)
    assert np.array_equal(corrected.canonical_vectors(values, vectors), vectors)
