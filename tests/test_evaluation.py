"""Written surrogates on the standard library"""

import functools
import json
import math

import numpy as np
import pytest
from conftest import CASES

from axmis import cellmc, drawmap, evaluation, regression
from axmis.evaluation import MapError, MissingMap

# No two values of the table are equal, within a column or across columns
TABLE = {"nfet_w1_l1": {"delvto": [-0.03, -0.01, 0.0, 0.02, 0.05],
                        "vth0": [0.41, 0.432, 0.447, 0.468, 0.503],
                        "dibl": [0.093, 0.088, 0.081, 0.0775, 0.0705],
                        "rc": [0.51, 0.524, 0.539, 0.557, 0.586]}}

# Off the grid at -0.025 V, a quarter of the way from -0.03 to -0.01:
#   Vth0 0.41 + 0.25 x 0.022 = 0.4155, DIBL 0.093 - 0.25 x 0.005 = 0.09175, r_c 0.51 + 0.25 x 0.014 = 0.5135
# In the last interval at 0.041 V, 0.7 of the way from 0.02 to 0.05:
#   Vth0 0.468 + 0.7 x 0.035 = 0.4925, DIBL 0.0775 - 0.7 x 0.007 = 0.0726, r_c 0.557 + 0.7 x 0.029 = 0.5773
# At both ends and at the inner grid point 0 V: the table's own values
TABLE_CASES = [(-0.025, (0.4155, 0.09175, 0.5135)),
               (0.041, (0.4925, 0.0726, 0.5773)),
               (-0.03, (0.41, 0.093, 0.51)),
               (0.05, (0.503, 0.0705, 0.586)),
               (0.0, (0.447, 0.081, 0.539))]

MAPS = json.loads((CASES / "sg13g2_draw_maps.json").read_text())["maps"]


# delvto tables

@pytest.mark.parametrize("delvto, expected", TABLE_CASES)
def test_lookup_by_hand_and_against_numpy(delvto, expected):
    found = evaluation.lookup(TABLE, "nfet_w1_l1", delvto)
    numpy_found = cellmc.lookup(TABLE, "nfet_w1_l1", delvto)
    print(f"delvto {delvto:+.3f} V: {found} (hand {expected}, numpy {numpy_found})")
    for name, value in zip(evaluation.PARAMETERS, expected):
        assert found[name] == pytest.approx(value, abs=1e-12)
        assert found[name] == pytest.approx(numpy_found[name], rel=1e-12)


def test_lookup_against_numpy_at_random_points():
    values = np.random.default_rng(11).uniform(-0.03, 0.05, 200)
    numpy_found = cellmc.lookup(TABLE, "nfet_w1_l1", values)
    worst = 0.0
    for index, value in enumerate(values.tolist()):
        found = evaluation.lookup(TABLE, "nfet_w1_l1", value)
        for name in evaluation.PARAMETERS:
            worst = max(worst, abs(found[name] / numpy_found[name][index] - 1))
    print(f"worst relative difference to numpy over {len(values)} points: {worst:.2e}")
    assert worst <= 1e-12


@pytest.mark.parametrize("name, delvto, words", [
    ("nfet_w1_l1", 0.0500001, "nfet_w1_l1: delvto +0.0500001 V lies outside the table, -0.03 to +0.05 V"),
    ("nfet_w1_l1", -0.0300001, "nfet_w1_l1: delvto -0.0300001 V lies outside the table, -0.03 to +0.05 V"),
    ("nfet_w1_l1", math.nan, "nfet_w1_l1: delvto nan is not a number"),
    ("pfet_w1_l1", 0.002, "no size pfet_w1_l1 in the table for delvto +0.002 V, the table holds nfet_w1_l1"),
])
def test_lookup_refuses_as_numpy_does(name, delvto, words):
    with pytest.raises(ValueError) as error:
        evaluation.lookup(TABLE, name, delvto)
    with pytest.raises(ValueError) as numpy_error:
        cellmc.lookup(TABLE, name, delvto)
    print(f"{name} at {delvto}: {error.value}")
    assert str(error.value) == words == str(numpy_error.value)


def garbled_table(change):
    table = json.loads(json.dumps(TABLE))
    change(table["nfet_w1_l1"])
    return table


@pytest.mark.parametrize("change, words", [
    (lambda entry: entry["delvto"].__setitem__(2, -0.01), "do not rise"),
    (lambda entry: entry["delvto"].__setitem__(2, math.nan), "not finite"),
    (lambda entry: entry["rc"].pop(), "holds 4 values of rc for 5 delvto points"),
    (lambda entry: entry["dibl"].__setitem__(1, "x"), "not a number"),
    (lambda entry: entry.__setitem__("vth0", 0.4), "must be a list"),
])
def test_garbled_table_fails(change, words):
    with pytest.raises(ValueError, match=words) as error:
        evaluation.lookup(garbled_table(change), "nfet_w1_l1", 0.01)
    print(error.value)


def test_missing_column_and_delvto_fail():
    with pytest.raises(KeyError):
        evaluation.lookup(garbled_table(lambda entry: entry.pop("rc")), "nfet_w1_l1", 0.01)
    transistors = [("xnq", "nfet_w1_l1"), ("xnb", "nfet_w1_l1")]
    row = evaluation.feature_row(TABLE, transistors, {"xnq": -0.025, "xnb": 0.041})
    assert row == pytest.approx([0.4155, 0.09175, 0.5135, 0.4925, 0.0726, 0.5773], abs=1e-12)
    with pytest.raises(ValueError, match="no delvto of xnb"):
        evaluation.feature_row(TABLE, transistors, {"xnq": -0.025})


# Draw maps

def draw_at(entry, name, z):
    """Nominal draws with one draw at z kit sigmas: the float farthest from nominal whose standardised value
    does not pass z, because for some sigmas no float standardises to 6.0 exactly."""
    nominal, sigma = entry["nominal"][name], entry["sigma"][name]
    outward = math.copysign(math.inf, z)
    value = nominal + z * sigma
    while abs((value - nominal) / sigma) > abs(z):
        value = math.nextafter(value, -outward)
    while abs((math.nextafter(value, outward) - nominal) / sigma) <= abs(z):
        value = math.nextafter(value, outward)
    return dict(entry["nominal"], **{name: value})


def standardised(entry, draws, name):
    return (draws[name] - entry["nominal"][name]) / entry["sigma"][name]


def assert_same_values(found, expected):
    for name in evaluation.PARAMETERS:
        assert found[name] == pytest.approx(expected[name], rel=1e-9)


@pytest.mark.parametrize("size", list(MAPS))
def test_maps_against_numpy_inside_the_span(size):
    entry = MAPS[size]
    points = np.random.default_rng(12).uniform(-6.0, 6.0, (50, 4))
    draws = drawmap.unstandardise(points, entry["nominal"], entry["sigma"])
    expected = drawmap.evaluate(entry, draws, size)
    worst = 0.0
    for index in range(len(points)):
        found = evaluation.map_values(entry, {name: float(draws[name][index]) for name in evaluation.DRAWS}, size)
        assert_same_values(found, {name: expected[name][index] for name in evaluation.PARAMETERS})
        worst = max(worst, max(abs(found[name] / expected[name][index] - 1) for name in evaluation.PARAMETERS))
    print(f"{size}: worst relative difference to numpy over {len(points)} points {worst:.2e}")


@pytest.mark.parametrize("size", list(MAPS))
@pytest.mark.parametrize("name", evaluation.DRAWS)
@pytest.mark.parametrize("sign", (1.0, -1.0))
def test_maps_at_the_span_as_numpy(size, name, sign):
    entry = MAPS[size]
    for z in (5.9999, 6.0):
        draws = draw_at(entry, name, sign * z)
        assert standardised(entry, draws, name) == pytest.approx(sign * z, rel=1e-12)
        found = evaluation.map_values(entry, draws, "xlatch.xm3")
        assert_same_values(found, drawmap.evaluate(entry, draws, "xlatch.xm3"))

    at_span = standardised(entry, draw_at(entry, name, sign * 6.0), name)
    print(f"{size} {name}: the draw at {sign * 6.0:+.1f} sigma standardises to {at_span!r}")
    assert at_span == pytest.approx(sign * 6.0, rel=0, abs=1e-13)

    draws = draw_at(entry, name, sign * 6.0001)
    with pytest.raises(MapError) as error:
        evaluation.map_values(entry, draws, "xlatch.xm3")
    with pytest.raises(MapError) as numpy_error:
        drawmap.evaluate(entry, draws, "xlatch.xm3")
    print(f"{size} {name} at {sign * 6.0001:+.4f} sigma: {error.value}")
    assert str(error.value) == str(numpy_error.value)
    assert str(error.value) == (f"xlatch.xm3: draw {name} = {draws[name]:.9g} lies {sign * 6.0001:+.4f} kit sigmas "
                                "from nominal, beyond the map's 6")


def test_draw_not_a_number_or_missing_fails():
    entry = MAPS["nfet_w0.3_l0.13"]
    with pytest.raises(MapError, match=r"x3: draw factuo = nan lies \+nan kit sigmas"):
        evaluation.map_values(entry, dict(entry["nominal"], factuo=math.nan), "x3")
    with pytest.raises(MapError, match="x3: no draw l"):
        evaluation.map_values(entry, {name: value for name, value in entry["nominal"].items() if name != "l"}, "x3")
    with pytest.raises(ValueError):
        evaluation.map_values(entry, dict(entry["nominal"], w="1.5e-07x"), "x3")


@pytest.mark.parametrize("change, words", [
    (lambda entry: entry["powers"].__setitem__(4, [0, 1, 0]), "powers are not a table of 4 columns"),
    (lambda entry: entry["powers"].__setitem__(4, [0, 1.5, 0, 0]), "powers are not a table of 4 columns"),
    (lambda entry: entry["coefficients"]["vth0"].pop(),
     f"vth0 holds {len(MAPS['nfet_w0.3_l0.13']['powers']) - 1} coefficients for "
     f"{len(MAPS['nfet_w0.3_l0.13']['powers'])} terms"),
    (lambda entry: entry["nominal"].pop("delvto"), "not a draw map"),
    (lambda entry: entry["sigma"].__setitem__("w", -4e-9), "kit sigma is not a positive number"),
])
def test_garbled_map_fails(change, words):
    entry = json.loads(json.dumps(MAPS["nfet_w0.3_l0.13"]))
    change(entry)
    with pytest.raises(MapError, match=words) as error:
        evaluation.map_values(entry, entry.get("nominal", {}), "x4")
    print(error.value)


def test_map_features_against_numpy_and_a_missing_map():
    transistors = [("xtn", "nfet_w0.15_l0.13"), ("xop", "pfet_w0.3_l0.13")]
    draws = {"xtn": draw_at(MAPS["nfet_w0.15_l0.13"], "w", -4.2),
             "xop": draw_at(MAPS["pfet_w0.3_l0.13"], "factuo", 2.7)}
    row = evaluation.map_features(MAPS, transistors, draws, "latch_n1")
    expected = drawmap_row(transistors, draws)
    print(f"latch_n1 features {row}")
    assert row == pytest.approx(expected, rel=1e-9)
    with pytest.raises(MissingMap, match="latch_n1: no written draw map of xtn \\(nfet_w0.15_l0.13\\)"):
        evaluation.map_features({"pfet_w0.3_l0.13": MAPS["pfet_w0.3_l0.13"]}, transistors, draws, "latch_n1")
    with pytest.raises(ValueError, match="latch_n1: no draws of xop"):
        evaluation.map_features(MAPS, transistors, {"xtn": draws["xtn"]}, "latch_n1")
    with pytest.raises(ValueError, match="run.log: the log gives no delvto_latch_n1_xtn"):
        evaluation.read_draws({"w_latch_n1_xtn": 1.5e-7, "l_latch_n1_xtn": 1.3e-7}, "latch_n1", transistors,
                              "run.log")


def drawmap_row(transistors, draws):
    row = []
    for instance, size in transistors:
        found = drawmap.evaluate(MAPS[size], draws[instance], instance)
        row += [found[name] for name in evaluation.PARAMETERS]
    return row


# Regression

@functools.cache
def fitted(degree, seed=13):
    """A surrogate of four features fitted to a Qcrit that curves in the first, as the stage writes it."""
    generator = np.random.default_rng(seed)
    features = generator.normal([0.45, 0.08, 0.55, 0.7], [0.02, 0.004, 0.01, 0.03], (60, 4))
    qcrit = 7.0 + 40 * (features[:, 0] - 0.45) - 15 * (features[:, 3] - 0.7) + 900 * (features[:, 0] - 0.45) ** 2
    pipeline = regression.fit(features, qcrit + generator.normal(0, 0.01, 60), degree)
    names = ["vth0_xa", "dibl_xa", "rc_xa", "vth0_xb"]
    return json.loads(json.dumps(regression.coefficients(pipeline, names))), features


@pytest.mark.parametrize("degree", [1, 2])
def test_regression_against_numpy(degree):
    coefficients, features = fitted(degree)
    expected = regression.evaluate(coefficients, features)
    found = [evaluation.evaluate(coefficients, row) for row in features.tolist()]
    worst = float(np.max(np.abs(np.array(found) / expected - 1)))
    print(f"degree {degree}, {len(coefficients['coef'])} terms: worst relative difference to numpy over "
          f"{len(features)} rows {worst:.2e}")
    assert worst <= 1e-12


def test_regression_by_hand():
    # Terms a, b, a^2, a b, b^2 at a = 2, b = 3: 2, 3, 4, 6, 9; scaled (term - 1) / 2: 0.5, 1, 1.5, 2.5, 4
    # Qcrit 10 + 0.5 x 1 + 1 x -1 + 1.5 x 0.5 + 2.5 x 0.2 + 4 x 0.1 = 11.15 fC
    coefficients = {"names": ["a", "b"], "degree": 2, "powers": [[1, 0], [0, 1], [2, 0], [1, 1], [0, 2]],
                    "mean": [1.0] * 5, "scale": [2.0] * 5, "coef": [1.0, -1.0, 0.5, 0.2, 0.1], "intercept": 10.0}
    found = evaluation.evaluate(coefficients, [2.0, 3.0])
    print(f"hand surrogate at a = 2, b = 3: {found} fC (hand 11.15)")
    assert found == pytest.approx(11.15, abs=1e-12)
    assert found == pytest.approx(regression.evaluate(coefficients, [[2.0, 3.0]])[0], rel=1e-12)


def garbled_regressions():
    coefficients, _ = fitted(1)
    row = [0.45, 0.08, 0.55, 0.7]
    changed = {
        "missing coef": ({key: value for key, value in coefficients.items() if key != "coef"}, row, "'coef'"),
        "short coef": (dict(coefficients, coef=coefficients["coef"][:-1]), row, "coef (3,)"),
        "NaN mean": (dict(coefficients, mean=[math.nan] * 4), row, "mean holds a value that is not finite"),
        "zero scale": (dict(coefficients, scale=[1.0, 0.0, 1.0, 1.0]), row, "scale holds a value that is not positive"),
        "ragged powers": (dict(coefficients, powers=[[1, 0, 0, 0]] * 3 + [[1]]), row, "rows of unequal length"),
        "fractional power": (dict(coefficients, powers=[[0.5, 0, 0, 0]] * 4), row, "not whole numbers"),
        "narrow powers": (dict(coefficients, powers=[[1, 0, 0]] * 4), row, "powers (4, 3)"),
        "names not text": (dict(coefficients, names=[1, 2, 3, 4]), row, "names must be a list"),
        "infinite intercept": (dict(coefficients, intercept=math.inf), row, "intercept is not finite"),
        "short row": (coefficients, row[:3], "features have 3 columns for 4 names"),
        "NaN feature": (coefficients, row[:3] + [math.nan], "features holds a value that is not finite"),
        "text feature": (coefficients, row[:3] + ["0.7x"], "features holds a value that is not a number"),
    }
    return {name: (lambda table=table, values=values: evaluation.evaluate(table, values), words)
            for name, (table, values, words) in changed.items()} | {
        "NaN replay": (lambda: evaluation.replay_ratio(math.nan, 7.0), "q_regression holds a value that is not finite"),
        "infinite Qcrit": (lambda: evaluation.replay_ratio(7.0, math.inf), "q_ngspice holds a value that is not finite"),
    }


@pytest.mark.parametrize("name", list(garbled_regressions()))
def test_garbled_regression_fails(name):
    call, words = garbled_regressions()[name]
    with pytest.raises((ValueError, KeyError)) as error:
        call()
    print(f"{name}: {type(error.value).__name__} {error.value}")
    assert words in str(error.value)


@pytest.mark.parametrize("q_regression, q_ngspice, ratio", [
    (10.4, 10.0, 0.8),     # 0.4 fC over 5 % of 10 fC
    (9.49, 10.0, 1.02),    # just past 1
    (2.3, 2.0, 1.5),       # 0.3 fC over the 0.2 fC floor
    (3.9, 4.0, 0.5),       # 5 % of 4 fC is the floor itself
])
def test_replay_ratio_by_hand_and_against_numpy(q_regression, q_ngspice, ratio):
    found = evaluation.replay_ratio(q_regression, q_ngspice)
    print(f"{q_regression} fC against {q_ngspice} fC: ratio {found:.6f} (hand {ratio})")
    assert found == pytest.approx(ratio, rel=1e-9)
    assert found == float(regression.replay_ratio(q_regression, q_ngspice))
