"""Load of the replay post script"""

import subprocess
import sys

from conftest import ROOT

HEAVY = ("lmfit", "scipy", "sklearn", "matplotlib")


def test_replay_post_script_loads_numpy_alone():
    # signoff runs the post script once a sample, so a module that pulls in lmfit costs about 2 s each time.
    # The sky130 replay reaches the delvto tables of axmis.cellmc, and SG13G2's the maps of axmis.mapfeatures.
    code = ("import sys, axmis.replay, axmis.cellmc, axmis.mapfeatures; "
            "print(' '.join(sorted(name for name in sys.modules if '.' not in name)))")
    result = subprocess.run([sys.executable, "-c", code], cwd=ROOT, capture_output=True, text=True)
    print(result.stdout, result.stderr)
    assert result.returncode == 0
    loaded = set(result.stdout.split())
    assert "numpy" in loaded
    assert not loaded & set(HEAVY), f"the replay loads {sorted(loaded & set(HEAVY))}"
