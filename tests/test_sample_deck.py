"""Sample deck against the deck of 24fd2f6"""

import pytest

from axmis import devices, mismatch, study as studies
from axmis.ngspice import figures, run_in

SEEDS = {"axmis.toml": 3, "axmis_sg13g2.toml": 2}

# Sweeps of the deck of 24fd2f6, which the sample deck still writes beside its sub-sweep at I_crit
OLD_SWEEPS = ("lin_coarse", "sat_coarse", "lin_vth0", "lin_weak", "sat_weak")
OUTPUTS = [f"{name}.txt" for name in devices.SWEEPS]


def run_sample(study, seed, root, folder, outputs=OUTPUTS):
    deck = mismatch.sample_deck(study, seed, root)
    log, texts = run_in(folder, deck, outputs, names=devices.instance_names(study.devices))
    return {"outputs": texts, "log": log, "label": f"{folder.name}-{seed}", "seed": seed}


@pytest.mark.parametrize("name", ["axmis.toml", "axmis_sg13g2.toml"])
def test_sample_deck_equals_the_deck_of_24fd2f6(tmp_path, monkeypatch, root, cases, name):
    """Every sweep and figure that the deck of 24fd2f6 made is made the same, its DIBL now as dibl_weak."""
    study = studies.load(root / name).each()[0]
    seed_base = study.data["mismatch"]["seed_base"]
    old_outputs = [f"{sweep}.txt" for sweep in OLD_SWEEPS]
    for seed in range(seed_base, seed_base + SEEDS[name]):
        print(f"{study.result} seed {seed}: running the sample deck and the deck of 24fd2f6")
        new = run_sample(study, seed, root, tmp_path / "new")
        with monkeypatch.context() as patch:
            patch.setattr(devices, "IDVG_DECK", cases / "idvg_24fd2f6.sp")
            old = run_sample(study, seed, root, tmp_path / "old", old_outputs)
        assert (tmp_path / "new" / "deck.sp").read_text() != (tmp_path / "old" / "deck.sp").read_text()

        # compare the sweeps that both write
        for output in old_outputs:
            assert new["outputs"][output] == old["outputs"][output], output

        # compare the figures, the old deck's weak-inversion DIBL under its new name
        new_figures, old_figures = figures(new["log"]), figures(old["log"])
        renamed = {name.replace("dibl_", "dibl_weak_", 1) if name.startswith("dibl_") else name: value
                   for name, value in old_figures.items()}
        shared = {name: new_figures.get(name) for name in renamed}
        added = sorted(set(new_figures) - set(renamed))
        print(f"{study.result} seed {seed}: {len(renamed)} figures of the old deck compared, {len(added)} added "
              f"({', '.join(added[:4])} and more)")
        assert shared == renamed
        assert all(name.startswith(("dibl_", "ccrit_")) and not name.startswith("dibl_weak_") for name in added)
