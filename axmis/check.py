"""Bench device_check"""

import os
from pathlib import Path

from axmis import devices, extract, mismatch, study as studies
from axmis.ngspice import RunError, check_version, run_in


def environment(name):
    value = os.environ.get(name)
    if not value:
        raise SystemExit(f"device_check: {name} is not set, run it under signoff")
    return value


def main(study_path="axmis.toml", project=devices.ROOT):
    """Sweep every device at signoff's corner, extract twice and print the differences."""
    study = studies.load(study_path)
    header = Path(environment("SIGNOFF_HEADER")).read_text()
    netlist = Path(environment("SIGNOFF_NETLIST")).read_text()
    folder = Path(environment("SIGNOFF_DIR"))
    corner = dict(study.corners[0], process=environment("SIGNOFF_PROCESS"), vdd=float(environment("SIGNOFF_VDD")),
                  temp=float(environment("SIGNOFF_TEMP")))
    study = study.with_data(corner=[corner])

    # build and run one deck
    check_version()
    deck = devices.idvg_deck(study, header, netlist, project=project)
    print(f"device_check: {len(study.devices)} devices at {corner['vdd']:g} V, {corner['temp']:g} C", flush=True)
    try:
        log, outputs = run_in(folder, deck, [f"{name}.txt" for name in devices.SWEEPS], "device_check",
                             devices.instance_names(study.devices))
    except RunError as error:
        raise SystemExit(f"device_check: ngspice failed: {error}") from None

    # extract with the package and compare with ngspice's own
    per_device, printed = devices.curves(outputs, log, len(study.devices))
    sweep = study.sweep
    for index, (device, curve) in enumerate(zip(study.devices, per_device), start=1):
        values = extract.thresholds(curve, corner["vdd"], sweep["vd_lin"])
        label = mismatch.figure_name(device.name)
        dvth0 = abs(values["vth0"] - printed[f"vth0_{index}"])
        ddibl = abs(values["dibl"] - printed[f"dibl_{index}"])
        print(f"* {device.name}: Vth0 {values['vth0']:.6f} V against {printed[f'vth0_{index}']:.6f} V, "
              f"DIBL {values['dibl']:.6f} against the constant-current DIBL at I_crit {printed[f'dibl_{index}']:.6f} "
              "V/V", flush=True)
        print(f"dvth0 = {dvth0:.6e}")
        print(f"ddibl_{label} = {ddibl:.6e}")

        # the weak-inversion comparison, where a 15 um device shows almost no barrier lowering
        if device.length >= 15.0:
            weak = extract.weak_dibl(curve, corner["vdd"], sweep["vd_lin"], study.thermal_voltage,
                                     sweep["weak_decades"])
            print(f"dibl_long = {weak['dibl_weak']:.6e}")
    return 0
