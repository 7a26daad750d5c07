"""Load of the replay post script"""

import json
import subprocess
import sys

import pytest
from conftest import CASES, ROOT

sys.path.insert(0, str(CASES))
import make_replay_cases

# signoff starts the post script once a sample, and importing numpy alone takes longer (0.18 to 0.30 s) than
# the 0.15 s that a sample may spend there
HEAVY = ("numpy", "lmfit", "scipy", "sklearn", "matplotlib")
LISTED = "print(' '.join(sorted(name for name in sys.modules if '.' not in name)))"


def loaded_modules(stdout):
    return set(stdout.splitlines()[-1].split())


def test_replay_post_script_imports_the_standard_library_alone():
    result = subprocess.run([sys.executable, "-c", f"import sys, axmis.replay; {LISTED}"], cwd=ROOT,
                            capture_output=True, text=True)
    print(result.stdout, result.stderr)
    assert result.returncode == 0
    loaded = loaded_modules(result.stdout)
    assert "axmis" in loaded
    assert not loaded & set(HEAVY), f"the replay loads {sorted(loaded & set(HEAVY))}"


@pytest.mark.parametrize("kit", list(make_replay_cases.KITS))
def test_replay_of_a_sample_loads_the_standard_library_alone(kit, tmp_path):
    # A whole run of a stored sample, so that a module imported inside a function counts too
    entry = json.loads(make_replay_cases.case_path(kit).read_text())
    make_replay_cases.write_build(tmp_path / "build", entry)
    run_folder = tmp_path / "run"
    run_folder.mkdir()
    seed = sorted(entry["logs"])[0]
    (run_folder / "run.log").write_text(entry["logs"][seed])
    code = f"import sys\nfrom axmis import replay\ncode = replay.main([{kit!r}])\n{LISTED}\nraise SystemExit(code)\n"
    result = subprocess.run([sys.executable, "-c", code], cwd=tmp_path, capture_output=True, text=True,
                            env=make_replay_cases.signoff_environment(entry, run_folder, ROOT))
    print(f"{kit} seed {seed}:\n{result.stdout}{result.stderr}")
    assert result.returncode == 0 and result.stdout.startswith("replay_")
    loaded = loaded_modules(result.stdout)
    assert not loaded & set(HEAVY), f"the replay of {kit} loads {sorted(loaded & set(HEAVY))}"
