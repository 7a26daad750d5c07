"""Device stage tests"""

import pytest

from axmis import devices, extract, study as studies
from axmis.ngspice import RunError

# Oxide capacitance from the model cards' toxe, 3.9 x 8.8541878128e-12 / toxe:
# 8.3248e-3 F/m2 at 4.148 nm (nfet) and 8.1634e-3 F/m2 at 4.23 nm (pfet)
TOXE = {"nfet": 4.148e-9, "pfet": 4.23e-9}
COX = {kind: 3.9 * 8.8541878128e-12 / toxe for kind, toxe in TOXE.items()}


@pytest.fixture(scope="module")
def pair(tmp_path_factory, study_copy):
    folder = tmp_path_factory.mktemp("pair")
    path = study_copy(folder, [("nfet", 0.42, 0.15), ("pfet", 0.42, 0.15)])
    study = studies.load(path)
    print("running the devices stage of nfet and pfet 0.42/0.15")
    return devices.run(study, build=folder / "build")


@pytest.mark.parametrize("kind", ["nfet", "pfet"])
def test_ceff_against_oxide(pair, kind):
    ceff = pair["ceff"][kind]
    share = ceff["capacitance"] / COX[kind]
    print(f"{kind}: toxe {ceff['toxe']:.4g} m, C_eff {ceff['capacitance'] * 100:.4f} uF/cm2, "
          f"C_ox {COX[kind] * 100:.4f} uF/cm2, share {share:.3f}")
    assert ceff["toxe"] == pytest.approx(TOXE[kind], rel=1e-6)
    assert ceff["oxide"] == pytest.approx(COX[kind], rel=1e-6)
    assert 0.8 < share < 1.0


@pytest.mark.parametrize("kind", ["nfet", "pfet"])
def test_ceff_capacitance_against_charge(pair, kind):
    ceff = pair["ceff"][kind]
    difference = ceff["capacitance"] / ceff["charge"] - 1
    print(f"{kind}: C_eff {ceff['capacitance'] * 100:.4f} from capacitance, {ceff['charge'] * 100:.4f} uF/cm2 "
          f"from charge, {difference * 100:+.2f}%")
    assert abs(difference) < 0.03


def test_thresholds_against_ngspice(pair):
    for row in pair["devices"]:
        reference = row["ngspice"]
        print(f"{row['name']}: Vth0 {row['vth0']:.6f} V (ngspice {reference['vth0']:.6f}), "
              f"DIBL {row['dibl']:.6f} V/V (ngspice {reference['dibl']:.6f})")
        assert row["vth0"] == pytest.approx(reference["vth0"], abs=2e-3)
        assert row["dibl"] == pytest.approx(reference["dibl"], abs=5e-3)


def test_icrit_against_ngspice(pair):
    for row in pair["devices"]:
        reference = row["ngspice"]["icrit"]
        print(f"{row['name']}: I_crit {row['icrit']:.6e} A (ngspice {reference:.6e} A)")
        assert row["icrit"] == pytest.approx(reference, rel=1e-6)


def test_rc_in_range(pair):
    for row in pair["devices"]:
        print(f"{row['name']}: r_c {row['rc']}, {len(row['rc_steps']['vg'])} steps from "
              f"{row['rc_steps']['vg'][0]:.2f} V")
        assert set(row["rc"]) == {"0.8", "1", "1.2"}
        assert all(0 < value < 1 for value in row["rc"].values())
        assert row["rc"]["0.8"] < row["rc"]["1"] < row["rc"]["1.2"]
        assert all(0 < value < 1 for value in row["rc_steps"]["rc"])


@pytest.mark.parametrize("kind", ["nfet", "pfet"])
def test_lmfit_rc_against_closed_form(pair, kind):
    row = next(row for row in pair["devices"] if row["kind"] == kind)
    fit = pair["fit"]
    vg, idsat = row["curves"]["sat_coarse"]
    closed = extract.fit_rc(vg, idsat, row["width"] * 1e-6, pair["ceff"][kind]["capacitance"], pair["v_inj"][kind],
                            row["vth0"], row["dibl"], pair["corner"]["vdd"], fit["vg_ref"], fit["half_window"])
    print(f"{row['name']}: r_c {row['rc']['1']:.12f} by lmfit in the device stage, {closed:.12f} in closed form, "
          f"differ by {row['rc']['1'] / closed - 1:+.2e}")
    assert row["rc"]["1"] == pytest.approx(closed, rel=1e-6)


def test_long_nfet_dibl(tmp_path, study_copy):
    path = study_copy(tmp_path, [("nfet", 0.42, 15.0)])
    print("running the devices stage of nfet 0.42/15 alone")
    result = devices.run(studies.load(path), build=tmp_path / "build")
    row = result["devices"][0]
    print(f"{row['name']}: DIBL {row['dibl']:.6f} V/V (ngspice {row['ngspice']['dibl']:.6f}), weak-inversion DIBL "
          f"{row['weak']['dibl_weak']:.6f} V/V (ngspice {row['ngspice']['dibl_weak']:.6f}), Vth0 {row['vth0']:.4f} V")
    assert row["name"] == "nfet_w0.42_l15"

    # the constant-current DIBL reads the drain factor of the 10 mV curve, and the comparison does not
    assert row["dibl"] == pytest.approx(row["ngspice"]["dibl"], abs=1e-9)
    assert 0.03 < row["dibl"] < 0.05
    assert row["weak"]["dibl_weak"] == pytest.approx(row["ngspice"]["dibl_weak"], abs=1e-9)
    assert abs(row["weak"]["dibl_weak"]) < 0.005


def test_deck_fails_without_a_crossing(tmp_path, study_copy):
    # twelve decades below I_crit lies under the leakage of the whole 10 mV curve
    path = study_copy(tmp_path, [("nfet", 0.42, 0.15)])
    path.write_text(path.read_text().replace("weak_decades = 2", "weak_decades = 12"))
    print("running the devices stage with the weak-inversion current twelve decades below I_crit")
    with pytest.raises(RunError, match="never reaches the weak-inversion current"):
        devices.run(studies.load(path), build=tmp_path / "build")


def test_sweep_end_defaults_to_vdd(pair, root):
    # the device stage's decks carry no vgstop, so their coarse sweeps end at VDD as before
    study = studies.load(root / "axmis.toml").at("tt")
    deck = devices.idvg_deck(study, "", devices.own_netlist())
    curve = pair["devices"][0]["curves"]["sat_coarse"][0]
    print(f"default deck: coarse sweep ends at {curve[-1]:.3f} V")
    assert ".param vgstop=" not in deck and curve[-1] == pytest.approx(1.8, abs=1e-9)
    assert ".param vgstop=2.13\n" in devices.idvg_deck(study, "", devices.own_netlist(), vg_stop=2.13)
    with pytest.raises(ValueError, match="must reach VDD"):
        devices.idvg_deck(study, "", devices.own_netlist(), vg_stop=1.79)
