"""SG13G2 mismatch tests"""

import re
import shutil

import numpy as np
import pytest
from conftest import ROOT

from axmis import cli, devices, kit, mismatch, predict, store, study as studies
from axmis.ngspice import figures, run_in
from axmis.reports.mismatch import draws_section

SAMPLES = 8
RESULT = "sg13g2_tt_1p20v_24p85c"
DRAWS = ("w", "l", "delvto", "factuo")


# Shares of variance by draw

def hadamard(order):
    matrix = np.array([[1.0]])
    while matrix.shape[0] < order:
        matrix = np.block([[matrix, matrix], [matrix, -matrix]])
    return matrix


def test_shares_of_orthogonal_draws_by_hand():
    # four orthogonal draws and an orthogonal rest, each with a sum of squares of 8 over 8 samples
    columns = hadamard(8)[:, 1:6]
    draws = columns[:, :4] + np.array([3.0, -1.0, 0.5, 2.0])
    values = 7.0 + 2.0 * columns[:, 0] + 1.0 * columns[:, 1] + 0.5 * columns[:, 3] + 1.0 * columns[:, 4]

    # sum of squares 8 (4 + 1 + 0 + 0.25 + 1) = 50: shares 32/50, 8/50, 0, 2/50 and a rest of 8/50
    terms, rest = mismatch.variance_shares(draws, values)
    print(f"shares {np.round(terms, 6).tolist()}, rest {rest:.6f}")
    assert terms == pytest.approx([0.64, 0.16, 0.0, 0.04], abs=1e-12)
    assert rest == pytest.approx(0.16, abs=1e-12)


def test_share_goes_to_the_draw_that_acts_not_to_one_that_follows_it():
    # the second draw follows the first but does not act, so its share is 0 and the first's is all
    base = hadamard(8)
    first = base[:, 1]
    draws = np.column_stack([first, first + base[:, 2], base[:, 3], base[:, 4]])
    terms, rest = mismatch.variance_shares(draws, 0.01 * first)
    print(f"correlated draws: shares {np.round(terms, 6).tolist()}, rest {rest:.2e}")
    assert terms == pytest.approx([1.0, 0.0, 0.0, 0.0], abs=1e-12)
    assert rest == pytest.approx(0.0, abs=1e-12)


def test_shares_refuse_too_few_samples_and_constant_values():
    with pytest.raises(ValueError, match="cannot fit"):
        mismatch.variance_shares(np.ones((5, 4)), np.arange(5.0))
    with pytest.raises(ValueError, match="do not vary"):
        mismatch.variance_shares(hadamard(8)[:, 1:5], np.full(8, 2.0))


def test_draws_are_standardised_by_the_kit_sigmas():
    study = load_study()
    device = study.devices[0]
    sigmas = kit.draw_sigmas(study.kit, device.kind, device.width, device.length)
    drawn = {"w": [device.width * 1e-6 + sigmas["w"]], "l": [device.length * 1e-6 - 2 * sigmas["l"]],
             "delvto": [0.5 * sigmas["delvto"]], "factuo": [1.0 - sigmas["factuo"]]}
    standard = mismatch.standard_draws(study, device, drawn)
    print(f"{device.name}: kit sigmas {sigmas}, standardised {standard.tolist()}")
    assert standard[0] == pytest.approx([1.0, -2.0, 0.5, -1.0], rel=1e-9)


# Decks

def load_study(path=ROOT / "axmis_sg13g2.toml"):
    study = studies.load(path)
    return study.at(study.corners[0]["name"])


def test_sample_deck_prints_every_draw_by_the_kit_handles():
    study = load_study()
    deck = mismatch.sample_deck(study, 300001, ROOT)
    assert "mos_tt_mismatch" in deck and ".option seed=300001" in deck
    for index, device in enumerate(study.devices, start=1):
        handle = kit.kit_info(study.kit)["handles"][device.kind]
        assert f"X{index} d{index} g{index} 0 0 {handle} w={device.width:g} l={device.length:g}" in deck
        for name in DRAWS:
            assert f"let draw_{name}_{index} = {kit.device_parameter(study.kit, device.kind, f'x{index}.x0', name)}" \
                   in deck

    # sky130 draws delvto alone and prints none
    sky130 = studies.load(ROOT / "axmis.toml")
    assert "draw_" not in mismatch.sample_deck(sky130.at(sky130.corners[0]["name"]), 100001, ROOT)


def test_generated_device_mc_deck_uses_the_kit_handles():
    path = ROOT / "decks" / "generated" / f"device_mc_{RESULT}.sp"
    text = path.read_text()
    study = load_study()
    for index, device in enumerate(study.devices, start=1):
        handle = kit.kit_info(study.kit)["handles"][device.kind]
        assert f"X{index} d{index} g{index} 0 0 {handle} w={device.width:g} l={device.length:g}" in text
        for step in (1, 2, 3):
            assert f"print idsat_{mismatch.figure_name(device.name)}_s{step}" in text
    assert "nfet_01v8" not in text and ".param vdd=1.2" in text


def test_read_back_draws_are_the_kit_draws(tmp_path):
    # one sample of every size: draws read back within 6 kit sigmas, and not all nominal
    study = load_study()
    log, _ = run_in(tmp_path, mismatch.sample_deck(study, 300001, ROOT), [f"{name}.txt" for name in devices.SWEEPS])
    drawn = devices.read_draws(figures(log), study.devices, study.kit)
    largest = 0.0
    for device, values in zip(study.devices, drawn):
        standard = mismatch.standard_draws(study, device, {name: [values[name]] for name in DRAWS})[0]
        print(f"{device.name}: " + ", ".join(f"{name} {value:+.2f}" for name, value in zip(DRAWS, standard)))
        assert np.all(np.abs(standard) < 6)
        largest = max(largest, float(np.max(np.abs(standard))))
    assert largest > 0.5


# Stage and predict bench on a small study

@pytest.fixture
def small(tmp_path, monkeypatch):
    """A project copy at SG13G2 with two devices and eight samples, its device stage run."""
    copy = tmp_path / "project"
    for name in ("decks", "cells", "reports", "signoff"):
        shutil.copytree(ROOT / name, copy / name)
    text = (ROOT / "axmis_sg13g2.toml").read_text()
    text, count = re.subn(r"^sizes = \[\n.*?^\]\n", 'sizes = [\n    ["nfet", 0.15, 0.13],\n    ["pfet", 1.0, 0.5],\n]\n',
                          text, flags=re.M | re.S)
    assert count == 1
    text = re.sub(r"^unseen = .*$", "unseen = []", text, flags=re.M)
    text, count = re.subn(r"^(\[mismatch\]\nseed_base = \d+\nsamples = )\d+$", rf"\g<1>{SAMPLES}", text, flags=re.M)
    assert count == 1
    (copy / "axmis_sg13g2.toml").write_text(text)
    monkeypatch.chdir(copy)
    assert cli.main(["--study", "axmis_sg13g2.toml", "devices"]) == 0
    return copy


def test_stage_keeps_draws_and_predict_prints_device_figures(small, capsys):
    assert cli.main(["--study", "axmis_sg13g2.toml", "mismatch"]) == 0
    result = store.read(small / "build" / "mismatch" / f"{RESULT}.json")
    for name, kept in result["per_sample"].items():
        assert set(kept["draws"]) == set(DRAWS)
        assert all(len(values) == SAMPLES for values in kept["draws"].values())
        assert len(kept["vth0"]) == SAMPLES
        shares = result["sizes"][name]["draws"]["shares"]
        for parameter in mismatch.PARAMETERS:
            total = sum(shares[parameter].values())
            print(f"{name} {parameter}: " + ", ".join(f"{key} {value:.3f}" for key, value in shares[parameter].items()))
            assert total == pytest.approx(1.0, abs=1e-9)
    assert "## Draws" in "\n".join(draws_section(result))

    # the misses of this run carry the kit's result name
    pending = (small / "signoff" / "pending").read_text()
    assert not re.search(r"^miss:(sigma_id|sigma_id_corrected|area_law)/(?!sky130|sg13g2_tt_1p20v_24p85c/)", pending,
                         re.M)

    # predict redoes the device figures, and fails at this kit without a written surrogate model, as on sky130
    printed, _ = predict.device_figures(studies.load(small / "axmis_sg13g2.toml").at("tt"), small / "build")
    print(f"predict redid {len(printed)} device figures")
    assert "sigma_id_error_nfet_w0p15_l0p13" in printed and "pred_pfet_w1_l0p5_s3" in printed
    capsys.readouterr()
    assert cli.main(["--study", "axmis_sg13g2.toml", "predict"]) == 1
    captured = capsys.readouterr()
    print(captured.err.strip().splitlines()[-1])
    assert "no surrogate model, run 'axmis surrogate' first" in captured.err
    assert "ihp-sg13g2" in predict.SURROGATE_KITS
