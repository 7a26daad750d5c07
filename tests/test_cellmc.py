"""delvto tables"""

import math
import re

import pytest

from axmis import cellmc, devices, kit, ngspice, study as studies
from axmis.ngspice import RunError, Runner
from axmis.study import Device

# Every column rises or falls strictly, so no two values of a column are equal
HAND = {"nfet_w1_l1": {"kind": "nfet", "width": 1.0, "length": 1.0, "kit_sigma": 0.01,
                       "delvto": [-0.02, 0.0, 0.01, 0.03],
                       "vth0": [0.40, 0.43, 0.445, 0.47],
                       "dibl": [0.090, 0.080, 0.076, 0.071],
                       "rc": [0.50, 0.52, 0.535, 0.56]}}

# Off the grid at -0.015 V, a quarter of the way from -0.02 to 0:
#   Vth0 0.40 + 0.25 x 0.03 = 0.4075, DIBL 0.090 - 0.25 x 0.010 = 0.0875, r_c 0.50 + 0.25 x 0.02 = 0.505
# In the last interval at 0.025 V, three quarters of the way from 0.01 to 0.03:
#   Vth0 0.445 + 0.75 x 0.025 = 0.46375, DIBL 0.076 - 0.75 x 0.005 = 0.07225, r_c 0.535 + 0.75 x 0.025 = 0.55375
# At the grid point 0.01 V: the table's own 0.445, 0.076 and 0.535
HAND_CASES = [(-0.015, {"vth0": 0.4075, "dibl": 0.0875, "rc": 0.505}),
              (0.025, {"vth0": 0.46375, "dibl": 0.07225, "rc": 0.55375}),
              (0.01, {"vth0": 0.445, "dibl": 0.076, "rc": 0.535})]

# Off-grid points of the direct comparison in kit sigmas, and the agreement each parameter must reach.
# The tolerances stood a few times above the largest differences measured with the weak-inversion DIBL
# (3.4e-5 V, 7.2e-8 and 2.6e-5). The constant-current DIBL misses its tolerance, a listed miss below.
SHARES = (0.37, -1.91, 4.13)
TOLERANCE = {"vth0": 1e-4, "dibl": 3e-7, "rc": 1e-4}


@pytest.mark.parametrize("delvto, expected", HAND_CASES)
def test_lookup_by_hand(delvto, expected):
    found = cellmc.lookup(HAND, "nfet_w1_l1", delvto)
    print(f"delvto {delvto:+.3f} V: " + ", ".join(f"{name} {found[name]:.6f} (hand {expected[name]:.6f})"
                                                 for name in cellmc.PARAMETERS))
    for name in cellmc.PARAMETERS:
        assert found[name] == pytest.approx(expected[name], abs=1e-12)


def test_lookup_of_an_array():
    found = cellmc.lookup(HAND, "nfet_w1_l1", [delvto for delvto, _ in HAND_CASES])
    for name in cellmc.PARAMETERS:
        print(f"{name}: {found[name].tolist()}")
        assert found[name].tolist() == pytest.approx([expected[name] for _, expected in HAND_CASES], abs=1e-12)


@pytest.mark.parametrize("name, delvto, match", [
    ("nfet_w1_l1", 0.0301, r"nfet_w1_l1.*\+0\.0301"),
    ("nfet_w1_l1", -0.0201, r"nfet_w1_l1.*-0\.0201"),
    ("nfet_w1_l1", math.nan, r"nfet_w1_l1.*nan"),
    ("nfet_w1_l1", [0.0, math.nan], r"nfet_w1_l1.*nan"),
    ("pfet_w1_l1", 0.002, r"pfet_w1_l1.*\+0\.002"),
])
def test_lookup_refuses(name, delvto, match):
    with pytest.raises(ValueError, match=match) as error:
        cellmc.lookup(HAND, name, delvto)
    print(f"{name} at {delvto}: {error.value}")


def test_kit_sigma_by_hand():
    # W L = 0.063 um2, sqrt 0.250998, so 3.356 mV/0.250998 = 13.3706 mV and 5.856 mV/0.250998 = 23.3309 mV.
    # nfet factors (0.992 + 0.064/0.15)(0.965 + 0.245/0.42)(0.999 + 0.056/0.063)
    # = 1.418667 x 1.548333 x 1.887889 = 4.146878, so 13.3706 mV x 4.146878 = 55.446 mV.
    nfet = cellmc.kit_sigma("nfet", 0.42, 0.15)
    pfet = cellmc.kit_sigma("pfet", 0.42, 0.15)
    print(f"kit sigma of delvto at 0.42/0.15: nfet {nfet * 1e3:.4f} mV (hand 55.446), "
          f"pfet {pfet * 1e3:.4f} mV (hand 23.331)")
    assert nfet == pytest.approx(55.446e-3, rel=1e-4)
    assert pfet == pytest.approx(23.3309e-3, rel=1e-4)
    with pytest.raises(ValueError, match="nfet_lvt"):
        cellmc.kit_sigma("nfet_lvt", 0.42, 0.15)


def test_readback(tmp_path, root):
    study = studies.load(root / "axmis.toml")
    header = kit.header(study.kit, study.corner)
    deck, entries = cellmc.table_deck(study, header, devices.own_netlist(), [("pfet", 0.42, 0.15)], points=5)
    sigma = cellmc.kit_sigma("pfet", 0.42, 0.15)
    assert [value / sigma for _, value in entries] == pytest.approx([-6, -3, 0, 3, 6], abs=1e-12)
    assert deck.index("alter @m.x5.x0.msky130_fd_pr__pfet_01v8[delvto]") < deck.index("\nprint @m.x1.")
    assert deck.index("\nprint @m.x5.") < deck.index("\ndc ")

    print("running a table deck of pfet 0.42/0.15 at 5 points")
    log, _ = ngspice.run_in(tmp_path, deck, cellmc.OUTPUTS, names=cellmc.instance_names(entries))
    printed = dict(re.findall(r"^@m\.x(\d+)\.x0\.msky130_fd_pr__pfet_01v8\[delvto\] = (\S+)$", log, re.M))
    for index, (_, value) in enumerate(entries, start=1):
        print(f"x{index}: set {value:+.9f} V, read {printed[str(index)]}")
        assert float(printed[str(index)]) == pytest.approx(value, rel=1e-10, abs=1e-15)
    assert cellmc.readback(study, log, entries) == pytest.approx([value for _, value in entries], rel=1e-10)

    # Change one printed value and drop another, each of which must fail the check
    changed = log.replace(f"= {printed['2']}", "= 0.000000000000e+00")
    with pytest.raises(RunError, match="set to"):
        cellmc.readback(study, changed, entries)
    dropped = re.sub(r"^@m\.x4\..*\n", "", log, flags=re.M)
    with pytest.raises(RunError, match="no @m.x4"):
        cellmc.readback(study, dropped, entries)


# Listed in signoff/pending as miss:test/table_dibl_against_direct with its measured difference
DIBL_JITTER = pytest.mark.xfail(strict=True, reason="the constant-current DIBL carries the jitter of the max-gm "
                                "Vth0 on the 10 mV grid, about 6e-6 V/V, which the table's interpolation follows")


@pytest.mark.parametrize("name", ["vth0", pytest.param("dibl", marks=DIBL_JITTER), "rc"])
def test_table_against_direct(tmp_path, study_copy, name):
    size = ("nfet", 0.42, 0.15)
    device = Device(*size)
    study = studies.load(study_copy(tmp_path, [size]))
    build = tmp_path / "build"
    print("running the devices stage of nfet 0.42/0.15 for its C_eff")
    stage = devices.run(study, build=build)
    table = cellmc.tabulate(study, build, sizes=[size])
    entry = table[device.name]
    assert len(entry["delvto"]) == 41
    assert cellmc.load_table(build, study.result) == table

    # Sweep each off-grid delvto in a deck of its own
    sigma = entry["kit_sigma"]
    header = kit.header(study.kit, study.corner)
    netlist = devices.own_netlist()
    points = [[(device, share * sigma)] for share in SHARES]
    jobs = [(cellmc.delvto_deck(study, header, netlist, entries), cellmc.OUTPUTS, f"direct-{number}", None,
             cellmc.instance_names(entries)) for number, entries in enumerate(points, start=1)]
    print(f"running {len(jobs)} direct decks at {', '.join(f'{share:+g}' for share in SHARES)} kit sigmas")
    records = Runner(build, "direct").map(jobs)
    ceff = {kind: values["capacitance"] for kind, values in stage["ceff"].items()}

    # Compare the lookup with the direct extraction at every point before judging any
    middle = cellmc.lookup(table, device.name, 0.0)
    differences, changes = [], []
    for share, entries, record in zip(SHARES, points, records):
        value = entries[0][1]
        cellmc.readback(study, record["log"], entries)
        direct = cellmc.characterise(study, entries, record["outputs"], record["log"], ceff)[0]
        found = cellmc.lookup(table, device.name, value)
        differences.append(found[name] - direct[name])
        changes.append(direct[name] - middle[name])
        print(f"{share:+.2f} sigma ({value * 1e3:+.3f} mV) {name:4s}: table {found[name]:.7f}, "
              f"direct {direct[name]:.7f}, difference {differences[-1]:+.2e}, change from 0 {changes[-1]:+.2e}")
    for difference, change in zip(differences, changes):
        assert abs(difference) < TOLERANCE[name]

        # A table of half or twice the sensitivity would miss by half the change or more
        assert TOLERANCE[name] < abs(change) / 2


# Resolution of the Monte Carlo search

def samples_of(values, name="keeper_q1"):
    return [{"qcrit_fc": {name: value}} for value in values]


SEARCH = {"mc_low_factor": 0.7, "mc_high_factor": 1 / 0.7, "mc_halvings": 8}


def test_quantisation_sd_by_hand():
    # (1/0.7 - 0.7) x 8 fC / 256 = 0.0227678571 fC, over sqrt(12) 0.00657251 fC
    found = cellmc.quantisation_sd(8.0, 0.7, 1 / 0.7, 8)
    print(f"quantisation SD of an 8 fC case at 8 halvings of 0.7 to 1/0.7: {found:.8f} fC")
    assert found == pytest.approx(0.0227678571428 / math.sqrt(12), rel=1e-10)


@pytest.mark.parametrize("share, passes", [(0.0999, True), (0.1001, False)])
def test_quantisation_just_inside_and_past(share, passes):
    # two samples at the mean plus and minus d have an SD of d sqrt(2)
    sd = cellmc.quantisation_sd(8.0, 0.7, 1 / 0.7, 8)
    spread = sd / share / math.sqrt(2)
    samples = samples_of([8.0 - spread, 8.0 + spread])
    if passes:
        found = cellmc.check_quantisation(samples, {"keeper_q1": 8.0}, SEARCH)["keeper_q1"]
        print(f"share {share}: passes at {found['share']:.4%}")
        assert found["share"] == pytest.approx(share, rel=1e-9)
    else:
        with pytest.raises(RunError, match="keeper_q1: the Monte Carlo search's quantisation SD") as error:
            cellmc.check_quantisation(samples, {"keeper_q1": 8.0}, SEARCH)
        print(f"share {share}: {error.value}")


@pytest.mark.parametrize("order", [("wide", "narrow"), ("narrow", "wide")])
def test_quantisation_names_the_case_that_fails(order):
    # the narrow case's spread is a tenth of the wide one's, so it alone lies past the share
    sd = cellmc.quantisation_sd(8.0, 0.7, 1 / 0.7, 8)
    spreads = {"wide": sd / 0.05 / math.sqrt(2), "narrow": sd / 0.5 / math.sqrt(2)}
    samples = [{"qcrit_fc": {name: 8.0 + sign * spreads[name] for name in order}} for sign in (-1, 1)]
    with pytest.raises(RunError, match="^narrow: ") as error:
        cellmc.check_quantisation(samples, {name: 8.0 for name in order}, SEARCH)
    print(f"cases {order}: {error.value}")


def test_quantisation_needs_two_samples():
    with pytest.raises(RunError, match="1 Monte Carlo samples give no sigma_Qcrit"):
        cellmc.check_quantisation(samples_of([8.0]), {"keeper_q1": 8.0}, SEARCH)
    with pytest.raises(KeyError):
        cellmc.check_quantisation(samples_of([8.0, 8.1], "keeper_q0"), {"keeper_q1": 8.0}, SEARCH)
