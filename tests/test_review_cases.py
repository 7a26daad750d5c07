"""Review cases of the plan"""

import subprocess
from pathlib import Path

from axmis import kit
from axmis.ngspice import SPICEINIT, figures, scan_log

CASES = Path(__file__).resolve().parent / "cases"
CORNER = {"name": "tt", "process": "tt", "vdd": 1.8, "temp": 24.85}


def test_unclocked_feedback_blocks_a_write(tmp_path):
    # run the probe with the kit header in front
    probe = (CASES / "latch_write_probe.sp").read_text()
    title, body = probe.split("\n", 1)
    (tmp_path / ".spiceinit").write_text(SPICEINIT)
    (tmp_path / "probe.sp").write_text(title + "\n" + kit.header("sky130", CORNER) + body)
    result = subprocess.run(["ngspice", "-b", "probe.sp"], cwd=tmp_path, capture_output=True, text=True,
                            stdin=subprocess.DEVNULL)
    log = result.stdout + result.stderr
    assert result.returncode == 0 and not scan_log(log), log[-2000:]

    # the node must stall below VDD/2, which is why the built cell needs a clocked feedback inverter
    values = figures(log)
    print(f"latch_node write of a 1: node peaks at {values['vn_max']:.3f} V, ends at {values['vn_end']:.3f} V")
    assert values["vn_max"] < CORNER["vdd"] / 2
    assert values["vm_end"] > CORNER["vdd"] / 2
