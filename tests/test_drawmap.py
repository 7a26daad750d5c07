"""Draw maps"""

import json
import math
import re

import numpy as np
import pytest

from axmis import devices, drawmap, kit, store, study as studies
from axmis.drawmap import MapError
from axmis.ngspice import RunError, Runner
from axmis.study import Device

SG13G2 = "axmis_sg13g2.toml"


def synthetic_map(seed=7, splits=(-2.4,)):
    """A map of nfet 0.15/0.13 with known coefficients, the kit sigmas written out by hand."""
    exponents, hinges = drawmap.map_terms(splits)
    generator = np.random.default_rng(seed)
    return {"kind": "nfet", "width": 0.15, "length": 0.13, "draws": list(drawmap.DRAWS),
            "nominal": drawmap.nominal_draws(0.15, 0.13),
            "sigma": {"w": 4e-9, "l": 2e-9, "delvto": 0.027928480087537882, "factuo": 0.03580574370197164},
            "span": drawmap.SPAN, "terms": drawmap.term_names(exponents, hinges), "powers": exponents.tolist(),
            "hinges": hinges.tolist(),
            "coefficients": {name: generator.normal(size=len(exponents)).tolist() for name in drawmap.PARAMETERS}}


def by_hand(entry, z):
    """The synthetic map's value at one point in z, term by term."""
    found = {}
    for name in drawmap.PARAMETERS:
        total = 0.0
        for row, (knot, power), coefficient in zip(entry["powers"], entry["hinges"], entry["coefficients"][name]):
            term = math.prod(value ** exponent for value, exponent in zip(z, row))
            if power:
                term *= max(0.0, knot - z[0]) ** power if knot < 0 else max(0.0, z[0] - knot) ** power
            total += coefficient * term
        found[name] = total
    return found


def kinked(z, kinks, smooth=(0.8, -0.3, 0.05, 0.01)):
    """A cubic along w with a slope change of the given size at each kink, and the other draws added in."""
    z = np.atleast_2d(z)
    zw = z[:, 0]
    value = smooth[0] + smooth[1] * zw + smooth[2] * zw ** 2 + smooth[3] * zw ** 3
    for place, size in kinks:
        value = value + size * drawmap.hinge(zw, place) + 0.2 * size * drawmap.hinge(zw, place) ** 2
    return value + 0.3 * z[:, 1] - 0.1 * z[:, 2] + 0.05 * z[:, 3] + 0.02 * zw * z[:, 1]


def axis_values(kinks):
    points = drawmap.design()
    values = kinked(points, kinks)
    return points, drawmap.w_axis(points, {name: values * scale for name, scale in
                                          zip(drawmap.PARAMETERS, (1.0, 0.01, 2.0))})


# Standardisation

def test_standardise_by_hand():
    # W L = 0.0195 um2, sqrt 0.139642, so the delvto sigma is 3.9 mV/0.139642 = 27.9285 mV and the factuo
    # sigma 0.5%/0.139642 = 3.58057%. The draws w 158 nm, l 127 nm, delvto 10 mV and factuo 0.98 lie
    # (158 - 150)/4 = +2, (127 - 130)/2 = -1.5, 10/27.9285 = +0.358057 and -0.02/0.0358057 = -0.558570 sigmas.
    sigmas = kit.draw_sigmas("ihp-sg13g2", "nfet", 0.15, 0.13)
    print("kit sigmas of nfet 0.15/0.13: " + ", ".join(f"{name} {value:.6g}" for name, value in sigmas.items()))
    assert sigmas["w"] == pytest.approx(4e-9, rel=1e-12)
    assert sigmas["l"] == pytest.approx(2e-9, rel=1e-12)
    assert sigmas["delvto"] == pytest.approx(27.9285e-3, rel=1e-5)
    assert sigmas["factuo"] == pytest.approx(0.0358057, rel=1e-5)

    nominal = drawmap.nominal_draws(0.15, 0.13)
    assert nominal == pytest.approx({"w": 0.15e-6, "l": 0.13e-6, "delvto": 0.0, "factuo": 1.0}, rel=1e-15)
    z = drawmap.standardise({"w": 158e-9, "l": 127e-9, "delvto": 0.01, "factuo": 0.98}, nominal, sigmas)
    print(f"z of the hand draw: {z.tolist()}")
    assert z.tolist() == pytest.approx([2.0, -1.5, 0.358057, -0.558570], rel=1e-5)
    back = drawmap.unstandardise(z, nominal, sigmas)
    assert [back[name] for name in drawmap.DRAWS] == pytest.approx([158e-9, 127e-9, 0.01, 0.98], rel=1e-12)


def test_design_points():
    points = drawmap.design()
    print(f"design of {len(points)} points")
    assert points.shape == (165, 4)
    assert np.all(points[0] == 0) and not np.any(np.all(points[1:] == 0, axis=1))
    assert len(np.unique(points, axis=0)) == len(points)
    for axis in range(4):
        others = np.delete(points, axis, axis=1)
        on_axis = points[np.all(others == 0, axis=1), axis]
        step = 0.25 if axis == 0 else 1.0
        assert sorted(on_axis.tolist()) == list(np.arange(-6.0, 6.0 + step / 2, step))
    for radius in (2.0, 4.0):
        assert np.sum(np.all(np.abs(points) == radius, axis=1)) == 16

    # Each other draw at plus and minus 2 sigmas beside w at 8 values
    beside = points[(np.sum(points != 0, axis=1) == 2) & (points[:, 0] != 0) & (np.abs(points[:, 0]) != 2)
                    & (np.abs(points[:, 0]) != 4)]
    assert len(beside) == 48
    assert sorted(set(beside[:, 0].tolist())) == [-6.0, -5.0, -3.0, -1.0, 1.0, 3.0, 5.0, 6.0]
    assert np.all(np.sort(np.abs(beside[:, 1:]), axis=1)[:, :2] == 0) and np.all(np.max(np.abs(beside[:, 1:]), axis=1) == 2)
    assert np.max(np.abs(points)) == drawmap.SPAN


@pytest.mark.parametrize("count, most, expected", [(165, 28, [28, 27, 27, 28, 28, 27]), (28, 28, [28]),
                                                    (29, 28, [14, 15]), (1, 28, [1])])
def test_deck_parts_cover_the_design_in_order(count, most, expected):
    parts = drawmap.deck_parts(count, most)
    print(f"{count} points in decks of at most {most}: {parts}")
    assert [stop - start for start, stop in parts] == expected
    assert parts[0][0] == 0 and parts[-1][1] == count
    assert all(first[1] == second[0] for first, second in zip(parts, parts[1:]))


@pytest.mark.parametrize("count, most", [(0, 28), (165, 0)])
def test_deck_parts_refuse_nothing_to_share(count, most):
    with pytest.raises(MapError, match="cannot share"):
        drawmap.deck_parts(count, most)


# Fit

def test_map_terms_begin_with_the_polynomial():
    exponents, hinges = drawmap.map_terms([-2.4, -5.3])
    print("\n".join(drawmap.term_names(exponents, hinges)))
    assert len(exponents) == 19 + 3 + 5 + 2 * 6 and hinges.shape == (len(exponents), 2)
    assert exponents[:19].tolist() == drawmap.powers().tolist() and not np.any(hinges[:22, 1])
    assert hinges[22:27].tolist() == [[knot, 3] for knot in drawmap.W_KNOTS]
    assert drawmap.term_names(exponents, hinges)[-1] == "z_factuo h_below(-5.30)"


def test_hinge_points_away_from_the_centre():
    zw = np.array([-3.0, -2.5, -2.0, 0.0, 1.0, 2.0])
    assert drawmap.hinge(zw, -2.5).tolist() == [0.5, 0.0, 0.0, 0.0, 0.0, 0.0]
    assert drawmap.hinge(zw, 0.0).tolist() == [0.0, 0.0, 0.0, 0.0, 1.0, 2.0]
    assert drawmap.hinge(zw, 1.5).tolist() == [0.0, 0.0, 0.0, 0.0, 0.0, 0.5]


def test_fit_recovers_a_known_polynomial():
    entry = synthetic_map()
    points = drawmap.design()
    exponents, hinges = np.array(entry["powers"]), np.array(entry["hinges"])
    assert len(exponents) == 33
    for name in drawmap.PARAMETERS:
        values = np.array([by_hand(entry, point)[name] for point in points])
        found = drawmap.fit(points, values, exponents, hinges)
        error = np.max(np.abs(found - entry["coefficients"][name]))
        print(f"{name}: largest coefficient error {error:.2e}")
        assert error < 1e-10

    # Evaluate off the design on both sides of the split and in the last interval of the w axis at each end
    for z in ([0.37, -1.91, 4.13, -2.6], [-2.47, 1.3, -0.4, 2.2], [-2.33, 1.3, -0.4, 2.2],
              [5.87, 0.5, -0.5, 0.1], [-5.93, -0.5, 0.5, -0.1]):
        z = np.array(z)
        draws = drawmap.unstandardise(z, entry["nominal"], entry["sigma"])
        mapped = drawmap.evaluate(entry, draws, "x1")
        expected = by_hand(entry, z)
        print(f"at {z.tolist()}: map {mapped}, hand {expected}")
        assert mapped == pytest.approx(expected, rel=1e-9, abs=1e-9)


def test_fit_needs_a_design_that_holds_its_terms():
    exponents = drawmap.powers()
    few = drawmap.design()[:18]
    with pytest.raises(MapError, match="18 points cannot fit 19 terms") as error:
        drawmap.fit(few, np.zeros(len(few)), exponents)
    print(error.value)

    # The axes alone give no pairwise product
    axes = drawmap.design(w_points=13, corners=(), cross=())
    with pytest.raises(MapError, match="determines only 13 of 19 terms") as error:
        drawmap.fit(axes, np.zeros(len(axes)), exponents)
    print(error.value)

    points = drawmap.design()
    values = np.zeros(len(points))
    values[5] = math.nan
    with pytest.raises(MapError, match="finite"):
        drawmap.fit(points, values, exponents)


# Splits along w

@pytest.mark.parametrize("place", (-2.37, -5.29, 1.63))
def test_split_found_at_a_known_kink_and_the_map_holds_both_sides(place):
    points, (zw, values) = axis_values([(place, 1.5)])
    splits, trials = drawmap.find_splits(zw, values)
    print(f"kink at {place:+.2f}: splits {splits}, trials {trials}")
    assert splits == [pytest.approx(place, abs=1e-9)]
    assert trials[0]["kept"] and trials[0]["before"] > 1000 * trials[0]["after"]
    assert not trials[-1]["kept"]

    # Fit the whole design and evaluate off the grid just either side of the kink and in each last interval
    exponents, hinges = drawmap.map_terms(splits)
    coefficients = drawmap.fit(points, kinked(points, [(place, 1.5)]), exponents, hinges)
    for zw_value in (place - 0.07, place + 0.07, 5.91, -5.91):
        z = np.array([[zw_value, 0.7, -1.3, 2.1]])
        mapped = float((drawmap.term_values(z, exponents, hinges) @ coefficients)[0])
        expected = float(kinked(z, [(place, 1.5)])[0])
        print(f"  z_w {zw_value:+.2f}: map {mapped:.12f}, function {expected:.12f}")
        assert mapped == pytest.approx(expected, abs=1e-9)


def test_no_split_along_a_smooth_axis():
    _, (zw, values) = axis_values([])
    splits, trials = drawmap.find_splits(zw, values)
    print(f"smooth axis: trials {trials}")
    assert splits == [] and len(trials) == drawmap.MOST_SPLITS and not any(trial["kept"] for trial in trials)


@pytest.mark.parametrize("kinks, first", [([(-3.12, 1.0), (2.62, 0.3)], -3.12), ([(-3.12, 0.3), (2.62, 1.0)], 2.62)])
def test_the_larger_kink_is_split_first(kinks, first):
    _, (zw, values) = axis_values(kinks)
    splits, trials = drawmap.find_splits(zw, values)
    print(f"kinks {kinks}: splits {splits}")
    assert splits[0] == pytest.approx(first, abs=1e-9)
    assert sorted(splits) == pytest.approx(sorted(place for place, _ in kinks), abs=1e-9)


@pytest.mark.parametrize("ratio, kept", [(10.000001, True), (10.0, True), (9.999999, False)])
def test_split_gain_just_inside_and_past(ratio, kept):
    assert drawmap.split_holds(ratio * 2e-4, 2e-4) is kept
    assert drawmap.split_holds(ratio * drawmap.ROUND_OFF, 0.0) is kept
    assert drawmap.split_holds(ratio * drawmap.ROUND_OFF, drawmap.ROUND_OFF / 100) is kept
    assert drawmap.split_holds(0.0, 0.0) is False
    assert drawmap.split_holds(math.nan, 1e-4) is False


def test_split_search_refuses_a_bad_axis():
    _, (zw, values) = axis_values([(-2.37, 1.5)])
    garbled = {name: column.copy() for name, column in values.items()}
    garbled["rc"][10] = math.nan
    with pytest.raises(MapError, match="finite value"):
        drawmap.find_splits(zw, garbled)
    with pytest.raises(MapError, match="finite value"):
        drawmap.find_splits(zw, {**values, "dibl": values["dibl"][:-1]})
    with pytest.raises(MapError, match="too short or not in order"):
        drawmap.find_splits(zw[::4], {name: column[::4] for name, column in values.items()})
    with pytest.raises(MapError, match="too short or not in order"):
        drawmap.find_splits(zw[::-1], {name: column[::-1] for name, column in values.items()})


# Span

@pytest.mark.parametrize("name", drawmap.DRAWS)
@pytest.mark.parametrize("sign", (1.0, -1.0))
def test_draw_just_inside_and_past_the_span(name, sign):
    entry = synthetic_map()
    column = drawmap.DRAWS.index(name)
    inside = np.zeros(4)
    inside[column] = sign * 5.9999
    found = drawmap.evaluate(entry, drawmap.unstandardise(inside, entry["nominal"], entry["sigma"]), "xlatch.xm3")
    assert found == pytest.approx(by_hand(entry, inside), rel=1e-9)

    past = np.zeros(4)
    past[column] = sign * 6.0001
    draws = drawmap.unstandardise(past, entry["nominal"], entry["sigma"])
    with pytest.raises(MapError, match=rf"xlatch\.xm3: draw {name} = \S+ lies {re.escape(f'{sign * 6.0001:+.4f}')} kit sigmas") as error:
        drawmap.evaluate(entry, draws, "xlatch.xm3")
    assert f"{draws[name]:.9g}" in str(error.value)
    print(error.value)


def test_draw_past_the_span_in_an_array_and_not_a_number():
    entry = synthetic_map()
    z = np.zeros((3, 4))
    z[2, 1] = -6.5
    with pytest.raises(MapError, match=r"x2 \(row 3\): draw l .* -6.5000 kit sigmas"):
        drawmap.evaluate(entry, drawmap.unstandardise(z, entry["nominal"], entry["sigma"]), "x2")
    draws = drawmap.unstandardise(np.zeros(4), entry["nominal"], entry["sigma"])
    draws["factuo"] = math.nan
    with pytest.raises(MapError, match="draw factuo = nan"):
        drawmap.evaluate(entry, draws, "x3")
    del draws["factuo"]
    with pytest.raises(MapError, match="no draw factuo"):
        drawmap.evaluate(entry, draws, "x3")


# Stored maps

def write_maps(build, maps, result="sg13g2_tt_1p20v_24p85c"):
    store.write(drawmap.result_path(build, result), {"result": result, "maps": maps})
    return drawmap.result_path(build, result)


def test_load_reads_a_written_map(tmp_path):
    entry = synthetic_map()
    write_maps(tmp_path, {"nfet_w0.15_l0.13": entry})
    loaded = drawmap.load(tmp_path, "sg13g2_tt_1p20v_24p85c")
    assert loaded["maps"]["nfet_w0.15_l0.13"] == json.loads(json.dumps(entry))


def test_missing_and_garbled_map_files_fail(tmp_path):
    result = "sg13g2_tt_1p20v_24p85c"
    with pytest.raises(store.StoreError, match="no draw maps, run 'axmis maps' first"):
        drawmap.load(tmp_path, result)

    path = write_maps(tmp_path, {"nfet_w0.15_l0.13": synthetic_map()})
    text = path.read_text()
    path.write_text(text[:len(text) // 2])
    with pytest.raises(store.StoreError, match="not JSON"):
        drawmap.load(tmp_path, result)
    path.write_text(text.replace("0.", "1.", 1))
    with pytest.raises(store.StoreError, match="checksum"):
        drawmap.load(tmp_path, result)


@pytest.mark.parametrize("damage, match", [
    (lambda entry: entry.pop("coefficients"), "not a draw map"),
    (lambda entry: entry["coefficients"]["rc"].pop(), "rc holds 32 coefficients for 33 terms"),
    (lambda entry: entry.pop("hinges"), "not a draw map"),
    (lambda entry: entry["hinges"].pop(), "hinges are not a table"),
    (lambda entry: entry["hinges"][-1].__setitem__(1, 1.5), "not a whole number"),
    (lambda entry: entry["hinges"][-1].__setitem__(0, -6.0), "beyond the span"),
    (lambda entry: entry["hinges"][-1].__setitem__(0, math.nan), "hinges are not a table"),
    (lambda entry: entry["coefficients"]["dibl"].__setitem__(3, "x"), "not a draw map"),
    (lambda entry: entry["sigma"].__setitem__("l", 0.0), "kit sigma is not a positive"),
    (lambda entry: entry["sigma"].pop("factuo"), "not a draw map"),
    (lambda entry: entry.__setitem__("draws", ["w", "l", "delvto"]), "draws"),
    (lambda entry: entry.__setitem__("powers", [[0, 0, 0]] * 19), "powers"),
    (lambda entry: entry.__setitem__("span", "6"), "span"),
    (lambda entry: entry.__setitem__("span", math.inf), "span"),
])
def test_damaged_maps_fail(tmp_path, damage, match):
    entry = synthetic_map()
    damage(entry)
    write_maps(tmp_path, {"pfet_w0.3_l0.13": entry})
    with pytest.raises(MapError, match=match) as error:
        drawmap.load(tmp_path, "sg13g2_tt_1p20v_24p85c")
    print(error.value)


def test_a_file_without_maps_fails(tmp_path):
    write_maps(tmp_path, {})
    with pytest.raises(MapError, match="holds no draw maps"):
        drawmap.load(tmp_path, "sg13g2_tt_1p20v_24p85c")


# Map test bound

@pytest.mark.parametrize("share, missed", [(0.049999, False), (0.05, False), (0.050001, True)])
def test_share_just_inside_and_past(share, missed):
    sigmas = {"vth0": 0.02, "dibl": 1e-3, "rc": 0.01}
    errors = {name: [0.0, share * sigma, 0.0] for name, sigma in sigmas.items()}
    found = drawmap.worst_errors(errors, sigmas)
    for name in drawmap.PARAMETERS:
        print(f"{name}: share {found[name]['share']:.6%}, missed {found[name]['missed']}")
        assert found[name]["share"] == pytest.approx(share, rel=1e-9)
        assert found[name]["missed"] is missed


@pytest.mark.parametrize("errors, index", [([0.3e-3, -1.2e-3, 0.9e-3], 1), ([0.9e-3, -1.2e-3, 0.3e-3], 1),
                                           ([-1.2e-3, 0.9e-3], 0), ([0.9e-3, -1.2e-3], 1)])
def test_worst_error_in_both_orders(errors, index):
    found = drawmap.worst_errors({name: errors for name in drawmap.PARAMETERS}, {name: 0.01 for name in
                                                                                 drawmap.PARAMETERS})
    print(f"{errors}: worst {found['vth0']['error']} at {found['vth0']['draw']}")
    assert found["vth0"]["error"] == -1.2e-3
    assert found["vth0"]["draw"] == index
    assert found["vth0"]["share"] == pytest.approx(0.12)
    assert found["vth0"]["missed"]


@pytest.mark.parametrize("errors, sigma, match", [([], 0.01, "no finite error"), ([0.1, math.nan], 0.01, "no finite"),
                                                  ([0.1], 0.0, "not a positive"), ([0.1], math.nan, "not a positive")])
def test_worst_error_refuses(errors, sigma, match):
    with pytest.raises(MapError, match=match):
        drawmap.worst_errors({name: errors for name in drawmap.PARAMETERS},
                             {name: sigma for name in drawmap.PARAMETERS})


# Alter check bound

@pytest.mark.parametrize("difference, passes", [(0.99e-6, True), (1.01e-6, False)])
def test_alter_comparison_just_inside_and_past(difference, passes):
    sample = {"sat1": 8.0e-5, "lin1": 2.0e-7}
    altered = {"sat1": 8.0e-5, "lin1": 2.0e-7 * (1 + difference)}
    if passes:
        found, at = drawmap.compare_currents(sample, altered)
        assert found == pytest.approx(difference, rel=1e-6) and at == "lin1"
    else:
        with pytest.raises(MapError, match="lin1 .* relative difference") as error:
            drawmap.compare_currents(sample, altered)
        print(error.value)


@pytest.mark.parametrize("order", ("sat first", "lin first"))
def test_alter_comparison_takes_the_larger_difference(order):
    names = ["sat1", "lin1"] if order == "sat first" else ["lin1", "sat1"]
    sample = {name: 1e-5 for name in names}
    altered = {names[0]: 1e-5 * (1 + 2e-7), names[1]: 1e-5 * (1 - 5e-7)}
    found, at = drawmap.compare_currents(sample, altered)
    assert at == names[1] and found == pytest.approx(5e-7, rel=1e-6)
    with pytest.raises(MapError, match="compares"):
        drawmap.compare_currents(sample, {names[0]: 1e-5})


# Decks

def test_alter_check_and_map_deck(tmp_path, root):
    study = studies.load(root / SG13G2).each()[0]
    netlist = devices.own_netlist(root, study.kit)
    sizes = [Device(*size) for size in drawmap.CELL_SIZES]
    print("running the alter check: a mismatch sample and the nominal instances with its draws altered in")
    found = drawmap.alter_check(study, Runner(tmp_path, "maps", jobs=1), netlist, sizes)
    print(f"largest relative difference {found['difference']:.3g} at {found['at']}")
    assert found["difference"] <= drawmap.ALTER_TOLERANCE

    # The alters follow the operating point and come before the first sweep with their readback
    device = sizes[0]
    points = drawmap.design()[:3]
    deck, values = drawmap.map_deck(study, kit.header(study.kit, study.corner), netlist, device, points, root)
    control = deck[deck.index("\n.control"):]
    assert control.index("\nop\n") < control.index("\nalter @n.x1.x0.nsg13_lv_nmos[w] = ")
    assert control.index("\nprint @n.x3.x0.nsg13_lv_nmos[factuo]") < control.index("\ndc ")
    assert values["w"][1] == pytest.approx(0.15e-6 - 6 * 4e-9, rel=1e-12)


def test_readback_refuses_a_changed_or_missing_draw(root):
    study = studies.load(root / SG13G2).each()[0]
    device = Device("pfet", 0.3, 0.13)
    values = {"w": [0.3e-6, 0.31e-6], "l": [0.13e-6, 0.13e-6], "delvto": [0.0, 0.01], "factuo": [1.0, 1.02]}
    log = "".join(f"@n.x{index}.x0.nsg13_lv_pmos[{name}] = {values[name][index - 1]:.12e}\n"
                  for index in (1, 2) for name in drawmap.DRAWS)
    found = drawmap.readback(study, log, device, 2, "test", values)
    assert found["factuo"].tolist() == [1.0, 1.02]
    with pytest.raises(RunError, match="copy 2 reads delvto"):
        drawmap.readback(study, log.replace("1.000000000000e-02", "1.000000001000e-02"), device, 2, "test", values)
    with pytest.raises(RunError, match=r"no @n\.x2\.x0\.nsg13_lv_pmos\[l\]"):
        drawmap.readback(study, re.sub(r"^@n\.x2\.x0\.nsg13_lv_pmos\[l\].*\n", "", log, flags=re.M), device, 2,
                         "test", values)


def test_a_kit_of_delvto_alone_has_no_maps(tmp_path, root):
    study = studies.load(root / "axmis.toml").each()[0]
    with pytest.raises(MapError, match="delvto tables"):
        drawmap.run(study, tmp_path, root)


# Sizes left out

def test_miss_rows_name_each_size_left_out_with_its_errors():
    result = {"result": "sg13g2_tt_1p20v_24p85c", "share_limit": 0.05, "left_out": ["pfet_w0.15_l0.13"],
              "run": {"sigma_source": "mismatch", "check_draws": 20,
                      "mismatch_run": {"samples": 200, "seed_base": 300001}},
              "checks": {"pfet_w0.15_l0.13": {"seed": 500003}, "nfet_w0.3_l0.13": {"seed": 500002}},
              "misses": [{"size": "pfet_w0.15_l0.13", "parameter": "vth0", "error": 3.3677e-3, "share": 0.188},
                         {"size": "pfet_w0.15_l0.13", "parameter": "rc", "error": 4.5355e-3, "share": 0.340}]}
    rows = drawmap.miss_rows(result)
    print(rows)
    assert [key for key, _ in rows] == ["miss:maps/sg13g2_tt_1p20v_24p85c/pfet_w0.15_l0.13"]
    reason = rows[0][1]
    assert "Vth0 +3.37 mV (18.8% of the Monte Carlo sigma)" in reason
    assert "r_c +0.00454 (34.0% of the Monte Carlo sigma)" in reason
    assert "check seed 500003" in reason and "200 mismatch samples from seed 300001" in reason
    assert re.match(drawmap.miss_key("sg13g2_tt_1p20v_24p85c"), rows[0][0])
    assert not re.match(drawmap.miss_key("sg13g2_tt_1p20v_125c"), rows[0][0])
