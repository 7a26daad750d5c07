"""Bench device_check"""

import os
import subprocess
from pathlib import Path

from axmis import devices, extract, study as studies
from axmis.ngspice import SPICEINIT, check_version, scan_log


def environment(name):
    value = os.environ.get(name)
    if not value:
        raise SystemExit(f"device_check: {name} is not set, run it under signoff")
    return value


def main(study_path="axmis.toml"):
    """Sweep every device at signoff's corner, extract twice and print the differences."""
    study = studies.load(study_path)
    header = Path(environment("SIGNOFF_HEADER")).read_text()
    netlist = Path(environment("SIGNOFF_NETLIST")).read_text()
    folder = Path(environment("SIGNOFF_DIR"))
    corner = dict(study.corner, vdd=float(environment("SIGNOFF_VDD")), temp=float(environment("SIGNOFF_TEMP")))
    study.data["corner"] = corner

    # build and run one deck
    check_version()
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(SPICEINIT)
    deck = devices.idvg_deck(study, header, netlist)
    (folder / "device_check.sp").write_text(deck)
    print(f"device_check: {len(study.devices)} devices at {corner['vdd']:g} V, {corner['temp']:g} C", flush=True)
    result = subprocess.run(["ngspice", "-b", "device_check.sp"], cwd=folder, capture_output=True, text=True,
                            stdin=subprocess.DEVNULL)
    log = result.stdout + result.stderr
    (folder / "device_check.log").write_text(log)
    errors = scan_log(log)
    if result.returncode != 0 or errors:
        raise SystemExit(f"device_check: ngspice failed: {errors[0] if errors else result.returncode}")
    outputs = {}
    for name in devices.SWEEPS:
        path = folder / f"{name}.txt"
        if not path.is_file():
            raise SystemExit(f"device_check: ngspice wrote no {path.name}")
        outputs[path.name] = path.read_text()

    # extract with the package and compare with ngspice's own
    per_device, printed = devices.curves(outputs, log, len(study.devices))
    sweep = study.sweep
    for index, (device, curve) in enumerate(zip(study.devices, per_device), start=1):
        values = extract.thresholds(curve, corner["vdd"], sweep["vd_lin"], study.thermal_voltage,
                                    sweep["weak_decades"])
        dvth0 = abs(values["vth0"] - printed[f"vth0_{index}"])
        ddibl = abs(values["dibl"] - printed[f"dibl_{index}"])
        print(f"* {device.name}: Vth0 {values['vth0']:.6f} V against {printed[f'vth0_{index}']:.6f} V, "
              f"DIBL {values['dibl']:.6f} against {printed[f'dibl_{index}']:.6f} V/V", flush=True)
        print(f"dvth0 = {dvth0:.6e}")
        print(f"ddibl = {ddibl:.6e}")
        if device.length >= 15.0:
            print(f"dibl_long = {values['dibl']:.6e}")
    return 0
