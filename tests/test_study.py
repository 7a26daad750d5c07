"""Study file tests"""

import re

import pytest

from axmis import cli, extract, study as studies
from axmis.study import StudyError
from conftest import snapshot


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
    assert study.result == "sky130_tt_1p80v_24p85c"


@pytest.mark.parametrize("temp, vdd, process, name", [(24.85, 1.8, "tt", "sky130_tt_1p80v_24p85c"),
                                                      (125.0, 1.8, "tt", "sky130_tt_1p80v_125c"),
                                                      (-40.0, 1.8, "tt", "sky130_tt_1p80v_m40c"),
                                                      (25.0, 1.62, "ss", "sky130_ss_1p62v_25c"),
                                                      (-0.5, 1.95, "ff", "sky130_ff_1p95v_m0p5c")])
def test_result_names(temp, vdd, process, name):
    found = studies.result_name("sky130", {"name": "any", "process": process, "vdd": vdd, "temp": temp})
    print(f"{process} at {vdd} V and {temp} C: {found}")
    assert found == name


def test_corner_name_that_leaves_the_project_fails():
    with pytest.raises(StudyError, match="not a plain name") as error:
        studies.result_name("sky130", {"name": "up", "process": "../../outside", "vdd": 1.8, "temp": 24.85})
    print(f"process ../../outside: {error.value}")


def test_two_corner_study_binds_each(root, tmp_path):
    text = second_corner(name='"tt_hot"', temp="125.0")((root / "axmis.toml").read_text())
    (tmp_path / "axmis.toml").write_text(text)
    study = studies.load(tmp_path / "axmis.toml")
    found = [corner.result for corner in study.each()]
    print(f"two corners: {found}")
    assert found == ["sky130_tt_1p80v_24p85c", "sky130_tt_1p80v_125c"]
    assert study.at("tt_hot").corner["temp"] == 125.0
    with pytest.raises(StudyError, match="2 corners"):
        study.corner
    with pytest.raises(StudyError, match="no corner 'nocorner'"):
        study.at("nocorner")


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


def setting(section, key, value):
    """A change of the study text that sets one key of one [section] to a TOML value."""

    def change(text):
        pattern = rf"(^\[\[?{re.escape(section)}\]\]?\n(?:.+\n)*?){key} = .*\n"
        changed, count = re.subn(pattern, lambda match: f"{match.group(1)}{key} = {value}\n", text, flags=re.M)
        assert count == 1, f"no {section}.{key} in the study"
        return changed

    return change


def bad(section, key, value, shown=None):
    """A bad setting and the words its message must hold: the key and the value as Python shows it."""
    where = f"{section}[0].{key}" if section == "corner" else f"{section}.{key}"
    return setting(section, key, value), [where, shown or value]


def second_corner(**values):
    """A change that adds a corner after the first, the first's settings changed by values."""

    def change(text):
        first = re.search(r"^\[\[corner\]\]\n(?:.+\n)*", text, re.M).group(0)
        added = first
        for key, value in values.items():
            added = re.sub(rf"^{key} = .*$", f"{key} = {value}", added, flags=re.M)
        return text.replace(first, first + "\n" + added, 1)

    return change


BAD_STUDIES = {
    "unknown_key": (lambda text: text.replace("[sweep]\n", "[sweep]\nvg_steps = 0.01\n"),
                    ["unknown key", "vg_steps"]),
    "wrong_type": (lambda text: text.replace("vdd = 1.8", 'vdd = "1.8"'),
                   ["corner[0].vdd", "must be float", "str", "'1.8'"]),
    "wrong_type_nested": (lambda text: text.replace("v_inj_cm_per_s = 1.0e7", 'v_inj_cm_per_s = "1.0e7"'),
                          ["inject.pfet.v_inj_cm_per_s", "must be float", "'1.0e7'"]),
    "missing_section": (lambda text: remove_section(text, "fit"), ["missing section", "'fit'"]),
    "nokit": (lambda text: text.replace('name = "sky130"', 'name = "nokit"'), ["unknown kit", "nokit", "sky130"]),
    "not_utf8": (lambda text: text.encode().replace(b"# Default study", b"# Default \xff\xfe study"),
                 ["axmis.toml", "not UTF-8 text", "0xff"]),
    "vg_step_at_vdd": bad("sweep", "vg_step", "1.8"),
    "vd_lin_at_vdd": bad("sweep", "vd_lin", "1.8"),
    "sub_window_at_vdd": bad("sweep", "sub_window", "1.8"),
    "half_window_zero": bad("fit", "half_window", "0", "0.0"),
    "half_window_above_vg_ref": bad("fit", "half_window", "1.51"),
    "vinj_zero": bad("fit", "vinj_factors", "[0, 1.0]", "0"),
    "vinj_negative": bad("fit", "vinj_factors", "[-0.2, 1.0]", "-0.2"),
    "vinj_inf": bad("fit", "vinj_factors", "[1.0, inf]", "inf"),
    "vinj_bool": bad("fit", "vinj_factors", "[true, 1.0]", "True"),
    "vinj_string": bad("fit", "vinj_factors", '["0.8", 1.0]', "'0.8'"),
    "temp_absolute_zero": bad("corner", "temp", "-273.15"),
    "temp_below_absolute_zero": bad("corner", "temp", "-300", "-300.0"),
    "temp_nan": bad("corner", "temp", "nan"),
    "temp_inf": bad("corner", "temp", "inf"),
    "vdd_inf": bad("corner", "vdd", "inf"),
    "corner_escape": bad("corner", "name", '"../escape"', "'../escape'"),
    "corner_slash": bad("corner", "name", '"a/b"', "'a/b'"),
    "corner_empty": bad("corner", "name", '""', "''"),
    "corner_space": bad("corner", "name", '"t t"', "'t t'"),
    "process_escape": bad("corner", "process", '"../tt"', "'../tt'"),
    "corner_twice": (second_corner(temp="125.0"), ["corner[1].name", "tt", "listed twice"]),
    "corner_results_twice": (second_corner(name='"tt_again"', temp="24.850001"),
                             ["corner[1]", "sky130_tt_1p80v_24p85c"]),
    "no_corner": (lambda text: re.sub(r"^\[\[corner\]\]\n(?:.+\n)*\n", "", text, flags=re.M),
                  ["missing section", "'corner'"]),
    "mismatch_seed_zero": bad("mismatch", "seed_base", "0"),
    "mismatch_seeds_past_limit": (setting("mismatch", "seed_base", "2147483449"),
                                  ["mismatch.seed_base", "2147483449 to 2147483648", "2147483647"]),
    "cells_seeds_past_limit": (setting("cells", "seed_base", "2147483449"),
                               ["cells.seed_base", "2147483449 to 2147483648", "2147483647"]),
    "cells_seed_bool": bad("cells", "seed_base", "true", "True"),
    "mismatch_samples_zero": bad("mismatch", "samples", "0"),
    "mismatch_samples_two": (setting("mismatch", "samples", "2"), ["mismatch.samples", "at least 3", "2"]),
    "cells_training_nine": (setting("cells", "training", "9"), ["cells.training", "at least 10", "9"]),
    "cells_samples_at_training": bad("cells", "samples", "150"),
    "cells_training_zero": bad("cells", "training", "0"),
    "lengths_equal": bad("ceff", "lengths", "[2.0, 2.0]"),
    "lengths_zero": bad("ceff", "lengths", "[0.0, 4.0]", "0.0"),
    "lengths_nan": bad("ceff", "lengths", "[2.0, nan]", "nan"),
    "unseen_not_listed": bad("devices", "unseen", "[[0.84, 0.15], [2.0, 0.6]]", "[2.0, 0.6]"),
    "weak_decades_zero": bad("sweep", "weak_decades", "0"),
    "vg_start_positive": bad("sweep", "vg_start", "0.01"),
    "vg_start_below_minus_vdd": bad("sweep", "vg_start", "-1.81"),
    "tau_fall_at_tau_rise": bad("strike", "tau_fall_ps", "5.0"),
    "tau_rise_below_1ps": (setting("strike", "tau_rise_ps", "0.999"), ["strike.tau_rise_ps", "1 ps", "0.999"]),
    "tau_fall_below_1ps": (setting("strike", "tau_fall_ps", "0.999"), ["strike.tau_fall_ps", "1 ps", "0.999"]),
    "window_zero": bad("strike", "window_ns", "0.0"),
    "stop_zero": bad("strike", "stop_ns", "0.0"),
    "margin_at_half_vdd": bad("strike", "margin_v", "0.9"),
    "stop_past_longest_run": (setting("strike", "stop_ns", "20.001"), ["a run of 20.001 ns", "longer than 20 ns"]),
    "fall_past_longest_run": (setting("strike", "tau_fall_ps", "1941.0"), ["a run of 20.01 ns", "longer than 20 ns"]),
    "halvings_too_coarse": (setting("strike", "halvings", "17"), ["strike.halvings", "0.00153 fC", "0.001 fC"]),
    "q_high_too_coarse": (setting("strike", "q_high_fc", "262.2"), ["strike.halvings", "0.001 fC"]),
    "halvings_past_most": ((lambda text: setting("strike", "halvings", "41")(setting("strike", "q_high_fc", "1.0")(text))),
                           ["strike.halvings", "at most 40", "41"]),
    "mc_halvings_too_coarse": (setting("strike", "mc_halvings", "6"), ["strike.mc_halvings", "more than 10%"]),
    "mc_halvings_past_most": (setting("strike", "mc_halvings", "41"), ["strike.mc_halvings", "at most 40", "41"]),
    "wide_low_factor_too_close": (setting("strike", "mc_wide_low_factor", "0.503"),
                                  ["strike.mc_wide_low_factor", "0.502", "0.503"]),
    "wide_high_factor_too_close": (setting("strike", "mc_wide_high_factor", "1.497"),
                                   ["strike.mc_wide_high_factor", "1.498", "1.497"]),
    "wide_high_factor_too_wide": (setting("strike", "mc_wide_high_factor", "4.01"), ["strike.mc_wide_high_factor", "4.01"]),
    "low_factor_at_wide_low": (setting("strike", "mc_low_factor", "0.5"), ["strike.mc_low_factor", "0.5"]),
    "low_factor_at_one": (setting("strike", "mc_low_factor", "1.0"), ["strike.mc_low_factor", "1.0"]),
    "high_factor_at_one": (setting("strike", "mc_high_factor", "1.0"), ["strike.mc_high_factor", "1.0"]),
    "high_factor_at_wide_high": (setting("strike", "mc_high_factor", "2.0"), ["strike.mc_high_factor", "2.0"]),
    "step_taus_rise_below_1ps": (setting("strike", "step_study_taus_ps", "[[0.999, 200.0]]"),
                                 ["strike.step_study_taus_ps[0].tau_rise_ps", "1 ps", "0.999"]),
    "step_taus_fall_at_rise": (setting("strike", "step_study_taus_ps", "[[2.0, 200.0], [20.0, 20.0]]"),
                               ["strike.step_study_taus_ps[1].tau_fall_ps", "20.0"]),
    "step_taus_past_longest_run": (setting("strike", "step_study_taus_ps", "[[2.0, 1941.0]]"),
                                   ["strike.step_study_taus_ps[0]", "a run of 20.01 ns", "longer than 20 ns"]),
    "step_taus_not_a_pair": (setting("strike", "step_study_taus_ps", "[[2.0, 200.0, 300.0]]"),
                             ["strike.step_study_taus_ps[0]", "pair", "[2.0, 200.0, 300.0]"]),
    "step_taus_text": (setting("strike", "step_study_taus_ps", '[["2", 200.0]]'),
                       ["strike.step_study_taus_ps[0].tau_rise_ps", "'2'"]),
    "halvings_zero": bad("strike", "halvings", "0"),
    "q_high_zero": bad("strike", "q_high_fc", "0.0"),
}

# Settings just inside each limit that BAD_STUDIES crosses
GOOD_STUDIES = {
    "vg_step_below_vdd": [("sweep", "vg_step", "1.79")],
    "vd_lin_below_vdd": [("sweep", "vd_lin", "1.79")],
    "sub_window_below_vdd": [("sweep", "sub_window", "1.79")],
    "half_window_small": [("fit", "half_window", "0.001")],
    "half_window_at_vg_ref": [("fit", "vg_ref", "0.9"), ("fit", "half_window", "0.9")],
    "vinj_small": [("fit", "vinj_factors", "[0.001, 1.0]")],
    "temp_above_absolute_zero": [("corner", "temp", "-273.14")],
    "corner_plain": [("corner", "name", '"ss_100C_1v60"'), ("corner", "process", '"ss"')],
    "seeds_one": [("mismatch", "seed_base", "1"), ("cells", "seed_base", "1")],
    "seeds_up_to_limit": [("mismatch", "seed_base", "2147483448"), ("cells", "seed_base", "2147483448")],
    "mismatch_samples_three": [("mismatch", "samples", "3")],
    "cells_samples_above_training": [("cells", "samples", "151")],
    "cells_training_ten": [("cells", "training", "10")],
    "lengths_barely_rising": [("ceff", "lengths", "[0.001, 0.002]")],
    "unseen_listed": [("devices", "unseen", "[[0.42, 15.0]]")],
    "weak_decades_one": [("sweep", "weak_decades", "1")],
    "vg_start_zero": [("sweep", "vg_start", "0.0")],
    "vg_start_at_minus_vdd": [("sweep", "vg_start", "-1.8")],
    "tau_fall_just_longer": [("strike", "tau_fall_ps", "5.001")],
    "tau_rise_at_1ps": [("strike", "tau_rise_ps", "1.0")],
    "tau_fall_just_above_1ps": [("strike", "tau_rise_ps", "1.0"), ("strike", "tau_fall_ps", "1.001")],
    "window_small": [("strike", "window_ns", "0.001")],
    "stop_small": [("strike", "stop_ns", "0.001")],
    "margin_below_half_vdd": [("strike", "margin_v", "0.899")],
    "halvings_one": [("strike", "q_high_fc", "0.002"), ("strike", "halvings", "1")],
    "stop_at_longest_run": [("strike", "stop_ns", "20.0")],
    "fall_at_longest_run": [("strike", "tau_fall_ps", "1940.0")],
    "q_high_at_resolution": [("strike", "q_high_fc", "262.144")],
    "halvings_at_most": [("strike", "q_high_fc", "1.0"), ("strike", "halvings", "40")],
    "mc_halvings_just_fine": [("strike", "mc_halvings", "7")],
    "mc_halvings_at_most": [("strike", "mc_halvings", "40")],
    "wide_low_factor_at_limit": [("strike", "mc_wide_low_factor", "0.502")],
    "wide_high_factor_at_limit": [("strike", "mc_wide_high_factor", "1.498")],
    "wide_high_factor_widest": [("strike", "mc_wide_high_factor", "4.0")],
    "low_factor_above_wide_low": [("strike", "mc_low_factor", "0.5001")],
    "low_factor_below_one": [("strike", "mc_low_factor", "0.9999")],
    "high_factor_above_one": [("strike", "mc_high_factor", "1.0001")],
    "high_factor_below_wide_high": [("strike", "mc_high_factor", "1.9999")],
    "step_taus_at_1ps": [("strike", "step_study_taus_ps", "[[1.0, 1.001]]")],
    "step_taus_at_longest_run": [("strike", "step_study_taus_ps", "[[2.0, 1940.0]]")],
    "step_taus_none": [("strike", "step_study_taus_ps", "[]")],
}


@pytest.mark.parametrize("case", BAD_STUDIES)
def test_bad_study_stops_every_stage_and_writes_nothing(case, project, capsys):
    change, words = BAD_STUDIES[case]
    text = (project / "axmis.toml").read_text()
    changed = change(text)
    assert changed != text

    # Write the changed study over the copy
    if isinstance(changed, bytes):
        (project / "axmis.toml").write_bytes(changed)
    else:
        (project / "axmis.toml").write_text(changed)

    # Run both stages that start from the study
    before = snapshot(project / "build"), snapshot(project / "reports")
    for command in ("devices", "run"):
        code = cli.main([command])
        lines = capsys.readouterr().err.splitlines()
        print(f"{case} {command}: exit {code}, {lines}")
        assert code == 1
        assert len(lines) == 1 and lines[0].startswith("axmis: ")
        for word in words:
            assert word in lines[0]

    assert (snapshot(project / "build"), snapshot(project / "reports")) == before
    assert not (project / "build").exists()


@pytest.mark.parametrize("case", GOOD_STUDIES)
def test_study_just_inside_limits_loads(case, root, tmp_path):
    text = (root / "axmis.toml").read_text()
    for section, key, value in GOOD_STUDIES[case]:
        text = setting(section, key, value)(text)
    (tmp_path / "axmis.toml").write_text(text)

    study = studies.load(tmp_path / "axmis.toml")
    values = {f"{section}.{key}": (study.corners[0] if section == "corner" else study.data[section])[key]
              for section, key, _ in GOOD_STUDIES[case]}
    print(f"{case}: loads with {values}")


def test_missing_study_raises(tmp_path):
    with pytest.raises(StudyError) as error:
        studies.load(tmp_path / "axmis.toml")
    print(f"missing study: {error.value}")
    assert "cannot read" in str(error.value)
    assert list(tmp_path.iterdir()) == []
