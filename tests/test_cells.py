"""Strike deck and storage cells"""

import dataclasses
import re

import pytest
from conftest import ROOT

from axmis import cells, kit, strike, study as studies
from axmis.ngspice import RunError, Runner, figures

CORNER = {"name": "tt", "process": "tt", "vdd": 1.8, "temp": 24.85}


@pytest.fixture(scope="module")
def study():
    return studies.load(ROOT / "axmis.toml").at("tt")


@pytest.fixture(scope="module")
def every():
    return strike.cases()


def node(name, lines, holds=1):
    """A test case whose struck node s1 carries the given elements, struck as its held level asks."""
    sense = "Vs1 s1 t1 0\nG1 t1 0 shape 0 0\n" if holds else "Vs1 t1 s1 0\nG1 0 t1 shape 0 0\n"
    level = "{vdd}" if holds else "0"
    piece = (f"* {name}: test node\n.subckt {name} q qb vdd vss\n{lines}.ends {name}\n"
             f"Xc1 s1 o1 vdd 0 {name}\n{sense}.ic v(s1)={level}\n")
    return strike.Case(name, holds, 0.0, piece)


def search(study, tmp_path, chosen, grid=None, **changes):
    """Run the strike deck on the chosen cases and return its log."""
    header = kit.header("sky130", CORNER)
    deck = strike.deck(header, strike.cell_netlist(), strike.params(study, **changes), chosen, grid=grid)
    log, _ = Runner(tmp_path, "strike", jobs=1).run(deck, [], "strike", names=strike.instance_names(chosen))
    return log


@pytest.fixture(scope="module")
def keeper_log(study, every, tmp_path_factory):
    """The log of keeper_q1's nominal search alone with the grid, which several tests read."""
    print("searching keeper_q1 alone with the grid once for the module")
    return search(study, tmp_path_factory.mktemp("keeper"), [every[0]])


def transients(log):
    return log.count("Initial Transient Solution")


def failed_log(tmp_path):
    """The log of the failed search that the runner kept."""
    return (tmp_path / "failed" / "strike-strike" / "run.log").read_text()


# The committed deck

def test_deck_defaults_are_the_study(study):
    text = (ROOT / strike.TEMPLATE).read_text()
    defaults = {}
    for line in re.findall(r"^\.param (.*)$", text, re.M):
        for name, value in re.findall(r"(\w+)=(\S+)", line):
            defaults[name] = float(value.replace("p", "e-12").replace("n", "e-9"))
    expected = strike.params(study)
    print(f"deck defaults {defaults}")
    assert set(defaults) == set(expected)
    for name, value in expected.items():
        assert defaults[name] == pytest.approx(value, rel=1e-9), name


def test_deck_grid_is_the_study_grid(study):
    text = (ROOT / strike.TEMPLATE).read_text()
    values = strike.params(study)
    times = strike.breakpoints(values["taur"], values["tauf"], values["tstrike"], values["tstop"])
    block = re.search(r"^\* grid\n(.*?)^\* end grid\n", text, re.M | re.S)
    spacings = sorted({round((later - earlier) * 1e12, 1) for earlier, later in zip(times, times[1:])})
    print(f"deck grid: {len(times)} times to {times[-1] * 1e12:g} ps, spacings {spacings} ps")
    assert block, "the deck has no grid block"
    assert block.group(1) == strike.pwl_source(times)


def test_case_blocks_rebuild_the_deck(every):
    text = (ROOT / strike.TEMPLATE).read_text()
    built = strike.blocks(every)
    print("cases: " + ", ".join(f"{case.name} holds {case.holds}, {case.qnom} fC" for case in every))
    assert [case.name for case in every] == ["keeper_q1", "keeper_q0", "asym_q1", "asym_qb1", "sram6t_q1",
                                              "sram6t_q0", "latch_n1", "latch_n0"]
    assert f"* cases\n{built['cases']}* end cases\n" in text
    assert f"* case table\n{built['case table']}* end case table\n" in text
    assert f"* delvto\n{built['delvto']}* end delvto\n" in text
    assert built["delvto"].count("print delvto_") == 4 + 4 + 4 + 4 + 6 + 6 + 10 + 10
    alone = strike.blocks([every[6]])["cases"]
    assert "Xc1 0 s1 o1 0 vdd vdd 0 vdd 0 latch_node" in alone and "v(xc1.m)=0" in alone and "holds 1," in alone


# Hand-worked nodes

def test_capacitor_node_flips_at_c_vdd_over_2(study, tmp_path):
    # 10 fF falls from 1.8 V to VDD/2 after 10 fF x 0.9 V = 9 fC, with no margin about VDD/2
    capacitor = node("capacitor", "C1 q vss 10f\nR1 q vdd 1e15\nR2 qb vss 1k\n")
    value = strike.qcrit(search(study, tmp_path, [capacitor], margin=0.0), [capacitor])["capacitor"]
    print(f"capacitor node: Qcrit {value:.5f} fC (hand 9 fC)")
    assert value == pytest.approx(9.0, rel=0.01)


def test_node_that_comes_back_is_no_flip(study, tmp_path):
    # 10 kOhm to VDD restores 10 fF with a time constant of 100 ps, so even 200 fC only dips the node
    restored = node("restored", "C1 q vss 10f\nR1 q vdd 10k\nR2 qb vss 1k\n")
    with pytest.raises(RunError) as error:
        search(study, tmp_path, [restored])
    print(f"restored node: {error.value}")
    low = float(re.search(r"struck node from (\S+) to", str(error.value)).group(1))
    assert "does not flip at the upper bracket end" in str(error.value) and "(case restored)" in str(error.value)
    assert low < CORNER["vdd"] / 2


def test_node_that_hangs_at_half_vdd_is_undecided(study, tmp_path):
    hanging = node("hanging", "C1 q vss 10f\nR1 q vdd 10k\nR2 q vss 10k\nR3 qb vss 1k\n")
    with pytest.raises(RunError, match="undecided") as error:
        search(study, tmp_path, [hanging])
    print(f"hanging node: {error.value}")


# The kit's cells

def test_coarse_step_fails_the_charge_check(study, tmp_path, every):
    with pytest.raises(RunError, match="more than 0.5% off") as error:
        search(study, tmp_path, [every[0]], grid=(), tmax=20e-12)
    print(f"20 ps plain step: {error.value}")


def test_grid_agrees_with_a_fine_plain_step(study, tmp_path, every, keeper_log):
    case = [every[0]]
    fine = min(1.25e-12, strike.params(study)["taur"] / 4)
    plain = search(study, tmp_path / "plain", case, grid=(), tmax=fine)
    found = strike.qcrit(keeper_log, case)["keeper_q1"]
    reference = strike.qcrit(plain, case)["keeper_q1"]
    print(f"keeper_q1: {found:.5f} fC with the grid, {reference:.5f} fC at a plain {fine * 1e12:g} ps step "
          f"({found / reference - 1:+.4%})")
    assert found == pytest.approx(reference, rel=1e-3)


@pytest.mark.parametrize("bracket, words", [((0.0, 5.0), "does not flip at the upper bracket end"),
                                            ((10.0, 200.0), "flips at the lower bracket end")])
def test_bracket_that_misses_fails(study, tmp_path, every, bracket, words):
    with pytest.raises(RunError, match=words) as error:
        search(study, tmp_path, [every[0]], qlow=bracket[0], qhigh=bracket[1])
    print(f"bracket {bracket} fC: {error.value}")
    assert "(case keeper_q1)" in str(error.value)


# Listed in signoff/pending as miss:test/shared_strike_deck with its measured difference
@pytest.mark.xfail(strict=True, reason="with the breakpoint grid, keeper_q1 reads 7.06748 fC beside latch_n0 and "
                   "7.06901 fC alone, because the shared deck's other nodes change where Newton stops")
def test_shared_deck_equals_decks_of_one_case(study, tmp_path, every):
    pair = [every[0], every[7]]
    shared = strike.qcrit(search(study, tmp_path / "pair", pair), pair)
    for case in pair:
        alone = strike.qcrit(search(study, tmp_path / case.name, [case]), [case])[case.name]
        print(f"{case.name}: {shared[case.name]:.6f} fC beside another case, {alone:.6f} fC alone")
        assert shared[case.name] == pytest.approx(alone, rel=1e-6)


@pytest.mark.parametrize("spread", [0.002, 0.004, 0.008])
def test_search_against_trials_either_side(study, tmp_path, every, keeper_log, spread):
    # A bracket whose two ends are one trial runs that trial twice, first as the lower end, which must
    # keep, and then as the upper end, which must flip. Exactly one of the two fails, and which one
    # tells the outcome of the trial.
    case = [every[0]]
    found = strike.qcrit(keeper_log, case)["keeper_q1"]
    outcomes = {}
    for side, charge in (("below", found * (1 - spread)), ("above", found * (1 + spread))):
        with pytest.raises(RunError) as error:
            search(study, tmp_path / side, case, qlow=charge, qhigh=charge, halvings=0)
        message = str(error.value)
        flipped = "flips at the lower bracket end" in message
        kept = "does not flip at the upper bracket end" in message
        assert flipped != kept, message
        outcomes[side] = "flipped" if flipped else "kept"
        print(f"keeper_q1 searched at {found:.5f} fC, trial {side} at {charge:.5f} fC: {outcomes[side]}")
    assert outcomes == {"below": "kept", "above": "flipped"}


def test_sample_is_its_delvto_alone(study, tmp_path, every):
    # a tt_mm sample of keeper_q1 and a nominal deck with its printed delvto altered in must search alike
    case = [every[0]]
    params = strike.params(study, montecarlo=1)
    sampled = kit.header("sky130", CORNER, seed=200001, mismatch=True)
    deck = strike.deck(sampled, strike.cell_netlist(), params, case, nominal={"keeper_q1": 7.07})
    log, _ = Runner(tmp_path / "sample", "strike", jobs=1).run(deck, [], "sample", names=strike.instance_names(case))
    printed = figures(log)
    delvto = {instance: printed[strike.delvto_name(case[0], instance)]
              for instance, _, _, _ in strike.transistors(case[0].cell)}
    print(f"keeper_q1 sample 200001: delvto {delvto}, Qcrit {printed['qcrit_keeper_q1_fc']:.6f} fC")
    assert all(abs(value) > 1e-4 for value in delvto.values())

    shifts = "".join(f"alter {strike.device_path(1, instance, kind)} = {delvto[instance]!r}\n"
                     for instance, kind, _, _ in strike.transistors(case[0].cell))
    deck = strike.deck(kit.header("sky130", CORNER), strike.cell_netlist(), params, case, shifts, nominal={"keeper_q1": 7.07})
    twin, _ = Runner(tmp_path / "twin", "strike", jobs=1).run(deck, [], "twin", names=strike.instance_names(case))
    print(f"nominal deck with that delvto: {figures(twin)['qcrit_keeper_q1_fc']:.6f} fC")
    assert figures(twin)["qcrit_keeper_q1_fc"] == pytest.approx(printed["qcrit_keeper_q1_fc"], rel=1e-9)
    for instance, value in delvto.items():
        assert figures(twin)[strike.delvto_name(case[0], instance)] == pytest.approx(value, rel=1e-9)


def test_case_named_twice_is_refused(tmp_path):
    text = (ROOT / strike.TEMPLATE).read_text()
    changed = text.replace("sram6t_q0 latch_n1 latch_n0 )", "sram6t_q0 latch_n1 latch_n1 )", 1)
    changed = changed.replace("* latch_n0: latch_node", "* latch_n1: latch_node", 1)
    assert changed != text
    (tmp_path / "strike.sp").write_text(changed)
    with pytest.raises(RunError, match="case latch_n1 is named twice") as error:
        strike.read_cases(tmp_path / "strike.sp")
    print(f"latch_n1 twice: {error.value}")


# Monte Carlo search

def shifted(case, name, nominal):
    """A copy of a case under another name that brackets from another nominal Qcrit."""
    return dataclasses.replace(case, name=name, qnom=nominal)


def quantum(settings, nominal):
    """The last bracket width of a Monte Carlo search of the narrow bracket, in fC."""
    return (settings["mc_high_factor"] - settings["mc_low_factor"]) * nominal / 2 ** settings["mc_halvings"]


def widened_halvings(settings, low, high):
    """Halvings of a widened bracket from low to high times nominal down to the narrow bracket's width."""
    count, width = 0, high - low
    while width > (settings["mc_high_factor"] - settings["mc_low_factor"]) / 2 ** settings["mc_halvings"] * (1 + 1e-9):
        width, count = width / 2, count + 1
    return count


def capacitor_case(name, qcrit, nominal=10.0):
    """A node that flips once the strike has delivered qcrit fC (C VDD/2 with no margin), bracketed from nominal."""
    lines = f"Cnode q vss {qcrit / (CORNER['vdd'] / 2):.9g}f\nRopen q vdd 1e15\nRload qb vss 1k\n"
    return shifted(node(name, lines), name, nominal)


@pytest.mark.parametrize("nominal, side", [(20.0, "lower"), (3.0, "upper")],
                         ids=["flips_at_every_trial_and_the_wide_lower_end", "flips_at_no_trial_nor_the_wide_upper_end"])
def test_monte_carlo_past_a_wide_end_fails(study, tmp_path, every, nominal, side):
    # keeper_q1 (7.07 fC) flips at every trial from 10 to 28.6 fC and at none from 2.1 to 6 fC
    settings = study.strike
    words = "flips at the lower bracket end" if side == "lower" else "does not flip at the upper bracket end"
    widened = (widened_halvings(settings, settings["mc_wide_low_factor"], settings["mc_low_factor"]) if side == "lower"
               else widened_halvings(settings, settings["mc_high_factor"], settings["mc_wide_high_factor"]))
    case = [shifted(every[0], "keeper_q1", nominal)]
    with pytest.raises(RunError, match=words) as error:
        search(study, tmp_path, case, montecarlo=1)
    count = transients(failed_log(tmp_path))
    print(f"keeper_q1 bracketed from a nominal {nominal:g} fC: {count} transients, {error.value}")
    assert "(case keeper_q1)" in str(error.value)
    assert count == settings["mc_halvings"] + 1 + widened + 1


@pytest.mark.parametrize("share, side", [(0.45, "lower"), (2.1, "upper")], ids=["at_0.45", "at_2.1"])
def test_monte_carlo_case_past_a_wide_end_fails_with_its_message(study, tmp_path, share, side):
    settings = study.strike
    edge = settings["mc_wide_low_factor"] if side == "lower" else settings["mc_wide_high_factor"]
    words = (f"flips at the lower bracket end, {edge * 10:g} fC" if side == "lower"
             else f"does not flip at the upper bracket end, {edge * 10:g} fC")
    chosen = [capacitor_case("middle", 9.0), capacitor_case("past", share * 10)]
    with pytest.raises(RunError, match=words) as error:
        search(study, tmp_path, chosen, margin=0.0, montecarlo=1)
    print(f"a node at {share:g} times its nominal Qcrit: {transients(failed_log(tmp_path))} transients, {error.value}")
    assert "(case past)" in str(error.value)


def test_monte_carlo_ends_in_doubt_that_hold(study, tmp_path):
    # All three nodes bracket from a nominal 10 fC. The middle node flips well inside, the low node just
    # above the narrow lower end and the high node just below the narrow upper end, so one end check decides.
    settings = study.strike
    low, high, count = settings["mc_low_factor"] * 10, settings["mc_high_factor"] * 10, settings["mc_halvings"]
    step = quantum(settings, 10.0)
    chosen = [capacitor_case("middle", 9.0), capacitor_case("low", low + step / 2),
              capacitor_case("high", high - step / 2)]
    log = search(study, tmp_path, chosen, margin=0.0, montecarlo=1)
    value = strike.qcrit(log, chosen)
    print(f"bracket {low:g} to {high:g} fC in {count} halvings of {step:.4f} fC, then {transients(log) - count} "
          f"more: {value['middle']:.5f} fC (hand 9), {value['low']:.5f} fC (hand {low + step / 2:.4f}), "
          f"{value['high']:.5f} fC (hand {high - step / 2:.4f}, upper end {high:g})")
    assert transients(log) == count + 1
    assert 9.0 <= value["middle"] <= 9.0 + step * 1.005
    assert value["low"] == pytest.approx(low + step, abs=step / 2)
    assert value["high"] == pytest.approx(high, abs=step / 2)


def test_monte_carlo_just_past_the_narrow_ends_is_found_to_the_same_resolution(study, tmp_path):
    # Nodes at 0.69 and 1.44 times nominal take the widening, and are halved on to the narrow bracket's width
    settings = study.strike
    step = quantum(settings, 10.0)
    chosen = [capacitor_case("middle", 9.0), capacitor_case("below", 6.9), capacitor_case("above", 14.4)]
    log = search(study, tmp_path, chosen, margin=0.0, montecarlo=1)
    value = strike.qcrit(log, chosen)
    lower = widened_halvings(settings, settings["mc_wide_low_factor"], settings["mc_low_factor"])
    upper = widened_halvings(settings, settings["mc_high_factor"], settings["mc_wide_high_factor"])
    print(f"narrow width {step:.5f} fC; {transients(log)} transients ({lower} and {upper} widened halvings): "
          f"{value['below']:.5f} fC (hand 6.9), {value['above']:.5f} fC (hand 14.4), {value['middle']:.5f} fC (hand 9)")
    assert transients(log) == settings["mc_halvings"] + 1 + max(lower, upper)
    for name, hand in (("below", 6.9), ("above", 14.4), ("middle", 9.0)):
        assert hand <= value[name] <= hand + step * 1.005, name


def test_monte_carlo_agrees_with_nine_halvings_of_the_old_bracket(study, tmp_path, every):
    # A second search of the same three dies with today's deck set to 9 halvings of 0.5 to 2 times nominal.
    # Each search gives the smallest flipping trial, so the two differ by less than the wider of their widths.
    nominal = {"keeper_q1": 7.07, "keeper_q0": 15.43, "asym_q1": 13.92, "asym_qb1": 8.06, "sram6t_q1": 9.01,
               "sram6t_q0": 32.37, "latch_n1": 8.51, "latch_n0": 13.16}
    settings = study.strike
    old = {"lowfactor": 0.5, "highfactor": 2.0, "mchalvings": 9}
    jobs = []
    for seed in (200001, 200002, 200003):
        header = kit.header("sky130", CORNER, seed=seed, mismatch=True)
        for label, changes in (("narrow", {}), ("old", old)):
            deck = strike.deck(header, strike.cell_netlist(), strike.params(study, montecarlo=1, **changes), every,
                               nominal=nominal)
            jobs.append((deck, [], f"{label}-{seed}", seed, strike.instance_names(every)))
    records = Runner(tmp_path, "strike").map(jobs)
    found = {job[2]: strike.qcrit(record["log"], every) for job, record in zip(jobs, records)}
    for seed in (200001, 200002, 200003):
        for case in every:
            narrow, wide = found[f"narrow-{seed}"][case.name], found[f"old-{seed}"][case.name]
            bound = max(quantum(settings, nominal[case.name]), 1.5 * nominal[case.name] / 2 ** 9) * 1.005
            print(f"seed {seed} {case.name}: {narrow:.4f} fC against {wide:.4f} fC, {narrow - wide:+.4f} "
                  f"(bound {bound:.4f})")
            assert abs(narrow - wide) <= bound


def test_monte_carlo_without_nominal_qcrit_fails(study, tmp_path, every):
    case = [shifted(every[0], "keeper_q1", 0.0)]
    with pytest.raises(RunError, match="has a nominal Qcrit of") as error:
        search(study, tmp_path, case, montecarlo=1)
    count = transients(failed_log(tmp_path))
    print(f"keeper_q1 with no nominal Qcrit: {count} transients, {error.value}")
    assert "(case keeper_q1)" in str(error.value)
    assert count == 0


# Step study bound

@pytest.mark.parametrize("error, passes", [(0.000999, True), (0.001001, False), (-0.001001, False)])
def test_step_study_just_inside_and_past(error, passes):
    reference = {"keeper_q1": 7.0, "latch_n0": 13.0}
    searched = {"keeper_q1": 7.0 * (1 + error), "latch_n0": 13.0 * (1 + error / 2)}
    errors = cells.step_errors(searched, reference)
    if passes:
        assert cells.check_steps(errors) == "keeper_q1"
        print(f"{error:+.4%}: passes, worst keeper_q1")
    else:
        with pytest.raises(RunError, match="step study: keeper_q1 lies") as failure:
            cells.check_steps(errors)
        print(f"{error:+.4%}: {failure.value}")


@pytest.mark.parametrize("order", [("keeper_q1", "latch_n0"), ("latch_n0", "keeper_q1")])
def test_step_study_names_the_worst_case_in_either_order(order):
    reference = {name: 10.0 for name in order}
    searched = {order[0]: 10.0 * (1 - 0.0004), order[1]: 10.0 * (1 + 0.0002)}
    worst = cells.check_steps(cells.step_errors(searched, reference))
    print(f"order {order}: worst {worst}")
    assert worst == order[0]


def test_step_study_needs_every_case():
    with pytest.raises(RunError, match="no reference or no search of latch_n0"):
        cells.step_errors({"keeper_q1": 7.0}, {"keeper_q1": 7.0, "latch_n0": 13.0})


def test_time_points_are_read_from_the_log_and_a_missing_figure_fails():
    log = "transients = 2.000000e+01\ntimepoints = 3.460000e+02\n"
    print(f"time points of the last transient: {cells.time_points(log, 'strike')}")
    assert cells.time_points(log, "strike") == 346
    with pytest.raises(RunError, match="the strike log gives no timepoints"):
        cells.time_points("transients = 2.000000e+01\n", "strike")
