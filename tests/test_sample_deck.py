"""Sample deck against the deck of 24fd2f6"""

import numpy as np
import pytest

from axmis import devices, mismatch, study as studies
from axmis.ngspice import figures, run_in

# C_eff of each kit's devices stage at tt in F/m2, the same in both decks, so any value that fits serves
CEFF = {"axmis.toml": {"nfet": 7.754e-3, "pfet": 7.227e-3},
        "axmis_sg13g2.toml": {"nfet": 1.2300e-2, "pfet": 1.1745e-2}}
SEEDS = {"axmis.toml": 3, "axmis_sg13g2.toml": 2}

# Limits of the device_check rows, and the bound of the deck-time comparison for r_c and Idsat
VTH0_LIMIT = 2e-3
DIBL_LIMIT = 0.005
RELATIVE_LIMIT = 1e-9
OUTPUTS = [f"{name}.txt" for name in devices.SWEEPS]


def run_sample(study, seed, root, folder):
    deck = mismatch.sample_deck(study, seed, root)
    log, texts = run_in(folder, deck, OUTPUTS, names=devices.instance_names(study.devices))
    return {"outputs": texts, "log": log, "label": f"{folder.name}-{seed}", "seed": seed}


def worst_differences(study, new, old, ceff):
    """Worst difference of each extracted figure over the devices of one sample."""
    worst = {"vth0": 0.0, "dibl": 0.0, "rc": 0.0, "idsat": 0.0}
    for device, a, b in zip(study.devices, mismatch.extract_sample(study, new, ceff),
                            mismatch.extract_sample(study, old, ceff)):
        worst["vth0"] = max(worst["vth0"], abs(a["vth0"] - b["vth0"]))
        worst["dibl"] = max(worst["dibl"], abs(a["dibl"] - b["dibl"]))
        worst["rc"] = max(worst["rc"], abs(a["rc"] - b["rc"]) / abs(b["rc"]))
        worst["idsat"] = max(worst["idsat"], float(np.max(np.abs(a["idsat"] - b["idsat"]) / np.abs(b["idsat"]))))
    return worst


@pytest.mark.parametrize("name", ["axmis.toml", "axmis_sg13g2.toml"])
def test_sample_deck_equals_the_deck_of_24fd2f6(tmp_path, monkeypatch, root, cases, name):
    study = studies.load(root / name).each()[0]
    seed_base = study.data["mismatch"]["seed_base"]
    for seed in range(seed_base, seed_base + SEEDS[name]):
        print(f"{study.result} seed {seed}: running the sample deck and the deck of 24fd2f6")
        new = run_sample(study, seed, root, tmp_path / "new")
        with monkeypatch.context() as patch:
            patch.setattr(devices, "IDVG_DECK", cases / "idvg_24fd2f6.sp")
            old = run_sample(study, seed, root, tmp_path / "old")
        assert (tmp_path / "new" / "deck.sp").read_text() != (tmp_path / "old" / "deck.sp").read_text()

        # Compare the sweeps, the printed figures and the extraction
        worst = worst_differences(study, new, old, CEFF[name])
        print(f"{study.result} seed {seed}: worst Vth0 {worst['vth0']:.2e} V, DIBL {worst['dibl']:.2e} V/V, "
              f"r_c {worst['rc']:.2e} and Idsat {worst['idsat']:.2e} relative")
        for output in OUTPUTS:
            assert new["outputs"][output] == old["outputs"][output], output
        assert figures(new["log"]) == figures(old["log"])
        assert worst["vth0"] <= VTH0_LIMIT and worst["dibl"] <= DIBL_LIMIT
        assert worst["rc"] <= RELATIVE_LIMIT and worst["idsat"] <= RELATIVE_LIMIT
