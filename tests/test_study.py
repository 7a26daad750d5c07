"""Study file tests"""

import re

import pytest

from axmis import extract, study as studies
from axmis.study import StudyError


def test_default_study_loads(root):
    study = studies.load(root / "axmis.toml")
    names = [device.name for device in study.devices]
    print(f"default study: {len(names)} devices, first {names[0]}, last {names[-1]}")
    assert len(names) == 16
    assert len(set(names)) == 16
    assert names[0] == "nfet_w0.42_l0.15"
    assert "nfet_w0.42_l15" in names and "pfet_w10_l1.5" in names
    assert all(re.fullmatch(r"[np]fet_w[0-9.]+_l[0-9.]+", name) for name in names)
    assert study.kit == "sky130"
    assert study.corner["vdd"] == 1.8


def test_default_vinj_matches_stated_mass(root):
    study = studies.load(root / "axmis.toml")
    for kind in ("nfet", "pfet"):
        basis = study.data["inject"][kind]["basis"]
        mass = float(re.search(r"m\* = ([0-9.]+) m0", basis).group(1))
        velocity = extract.thermal_velocity(mass, 298.0)
        print(f"{kind}: v_inj {study.v_inj(kind):.4g} m/s, thermal velocity at m* = {mass} m0 {velocity:.4g} m/s")
        assert study.v_inj(kind) == pytest.approx(velocity, rel=0.03)


def remove_section(text, name):
    """The study text without one [section] and its lines up to the next blank line."""
    cut, count = re.subn(rf"^\[{re.escape(name)}\]\n(?:.+\n)*\n", "", text, flags=re.M)
    assert count == 1
    return cut


BAD_STUDIES = {
    "unknown_key": (lambda text: text.replace("[sweep]\n", "[sweep]\nvg_steps = 0.01\n"),
                    ["unknown key", "vg_steps"]),
    "wrong_type": (lambda text: text.replace("vdd = 1.8", 'vdd = "1.8"'),
                   ["corner.vdd", "must be float", "str"]),
    "wrong_type_nested": (lambda text: text.replace("v_inj_cm_per_s = 1.0e7", 'v_inj_cm_per_s = "1.0e7"'),
                          ["inject.pfet.v_inj_cm_per_s", "must be float"]),
    "missing_section": (lambda text: remove_section(text, "fit"), ["missing section", "'fit'"]),
    "nokit": (lambda text: text.replace('name = "sky130"', 'name = "nokit"'), ["unknown kit", "nokit", "sky130"]),
}


@pytest.mark.parametrize("case", BAD_STUDIES)
def test_bad_study_raises_and_writes_nothing(case, root, tmp_path):
    change, words = BAD_STUDIES[case]
    text = (root / "axmis.toml").read_text()
    changed = change(text)
    assert changed != text
    path = tmp_path / "axmis.toml"
    path.write_text(changed)

    with pytest.raises(StudyError) as error:
        studies.load(path)
    left = sorted(item.name for item in tmp_path.iterdir())
    print(f"{case}: {error.value}; folder holds {left}")
    for word in words:
        assert word in str(error.value)
    assert left == ["axmis.toml"]


def test_missing_study_raises(tmp_path):
    with pytest.raises(StudyError) as error:
        studies.load(tmp_path / "axmis.toml")
    print(f"missing study: {error.value}")
    assert "cannot read" in str(error.value)
    assert list(tmp_path.iterdir()) == []
