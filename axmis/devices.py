"""Device stage"""

import re
import subprocess
from pathlib import Path

from axmis import extract, kit, store
from axmis.ngspice import Runner, figures

ROOT = Path(__file__).resolve().parent.parent
IDVG_DECK = Path("decks") / "idvg.sp"
CEFF_DECK = Path("decks") / "ceff.sp"
DEVICE_NETLIST = Path("cells") / "devices.sp"
SWEEPS = ("lin_coarse", "sat_coarse", "lin_vth0", "lin_weak", "sat_weak", "sat_crit")
# Decades below I_crit at which the report gives the weak-inversion DIBL of the longest devices
LONG_DECADES = (1, 2, 3)
CENTRES = {"lin_vth0": "cth", "lin_weak": "clin", "sat_weak": "csat", "sat_crit": "ccrit"}


def device_block(devices, kit_name="sky130"):
    """Instances of a device set: one gate offset, ammeter and device each, by the kit's device handles."""
    handles = kit.kit_info(kit_name)["handles"]
    lines = [f".csparam ndev={len(devices)}"]
    for index, device in enumerate(devices, start=1):
        size = f"w={device.width:g} l={device.length:g}"
        if device.kind == "nfet":
            lines += [f"Vc{index} g{index} s 0",
                      f"Vm{index} dn d{index} 0",
                      f"X{index} d{index} g{index} 0 0 {handles['nfet']} {size}"]
        else:
            lines += [f"Vc{index} h{index} s 0",
                      f"E{index} g{index} 0 h{index} 0 -1",
                      f"Vm{index} d{index} dp 0",
                      f"X{index} d{index} g{index} 0 0 {handles['pfet']} {size}"]
    return "\n".join(lines) + "\n"


def assemble(template, header, netlist, params, blocks=None):
    """A runnable deck: title, model header, netlist, template body and .param overrides.

    blocks maps a block name to the lines that replace the template's "* NAME" to "* end NAME" lines.
    """
    text = Path(template).read_text()
    title, body = text.split("\n", 1)
    for name, lines in (blocks or {}).items():
        body, count = re.subn(rf"^\* {name}\n.*?^\* end {name}\n", lambda match: f"* {name}\n{lines}* end {name}\n",
                              body, flags=re.M | re.S)
        if count != 1:
            raise ValueError(f"{template}: no block '{name}'")
    control = body.index("\n.control")

    # End the header and netlist with a newline, because signoff's netlist file has none after its last
    # .include, which would swallow the template's first .param line
    parts = [part if not part or part.endswith("\n") else part + "\n" for part in (header, netlist)]
    return (title + "\n" + parts[0] + parts[1] + body[:control] + "\n" + kit.overrides(**params)
            + body[control:])


def idvg_params(study):
    sweep = study.sweep
    return {"vdd": study.corner["vdd"], "vgstart": sweep["vg_start"], "vdlin": sweep["vd_lin"],
            "vgstep": sweep["vg_step"],
            "substep": sweep["sub_step"], "window": sweep["sub_window"],
            "decades": sweep["weak_decades"], "vt": study.thermal_voltage}


def idvg_deck(study, header, netlist, devices=None, project=ROOT, vg_stop=None, draws=False):
    """The Id-VG deck of a device set, its coarse sweeps ending at vg_stop where given and at VDD otherwise.

    With draws, the deck prints the mismatch draws of every instance where the kit draws more than delvto.
    """
    params = idvg_params(study)
    if vg_stop is not None:
        if vg_stop < study.corner["vdd"]:
            raise ValueError(f"the coarse sweeps must reach VDD ({study.corner['vdd']:g} V), not end at {vg_stop:g} V")
        params["vgstop"] = vg_stop
    devices = devices or study.devices
    blocks = {"devices": device_block(devices, study.kit)}
    if draws and len(kit.kit_info(study.kit)["draws"]) > 1:
        blocks["draws"] = draw_block(devices, study.kit)
    return assemble(Path(project) / IDVG_DECK, header, netlist, params, blocks)


def draw_block(devices, kit_name):
    """Lines that print each draw of every instance as draw_NAME_INDEX, in the units that ngspice holds."""
    lines = []
    for index, device in enumerate(devices, start=1):
        for name in kit.kit_info(kit_name)["draws"]:
            lines += [f"let draw_{name}_{index} = {kit.device_parameter(kit_name, device.kind, f'x{index}.x0', name)}",
                      f"print draw_{name}_{index}"]
    return "\n".join(lines) + "\n"


def read_draws(printed, devices, kit_name, label="the run"):
    """The draws of every instance that a deck with draws printed, {name: value} a device."""
    found = []
    for index, device in enumerate(devices, start=1):
        values = {}
        for name in kit.kit_info(kit_name)["draws"]:
            key = f"draw_{name}_{index}"
            if key not in printed:
                raise extract.ExtractError(f"{device.name} of {label}: the log gives no {key}")
            values[name] = printed[key]
        found.append(values)
    return found


def ceff_deck(study, header, netlist, project=ROOT):
    params = {"vdd": study.corner["vdd"], "vgstep": study.sweep["vg_step"], "width": study.ceff["width"],
              "short": study.ceff["lengths"][0], "long": study.ceff["lengths"][1]}
    return assemble(Path(project) / ceff_template(study.kit), header, netlist, params)


def ceff_template(kit_name):
    """The C_eff deck of the kit's model family, which sets the sign of its cross capacitances."""
    return CEFF_DECK if kit_name == "sky130" else CEFF_DECK.with_name(f"ceff_{kit.short_name(kit_name)}.sp")


def netlist_path(kit_name="sky130"):
    return kit.cell_folder(kit_name) / DEVICE_NETLIST.name


def own_netlist(project=ROOT, kit_name="sky130"):
    return f".include {(Path(project) / netlist_path(kit_name)).resolve()}\n"


def instance_names(devices):
    """Device names by instance, for error messages."""
    return {f"x{index}": f"device {device.name}" for index, device in enumerate(devices, start=1)}


def result_path(build, result):
    return Path(build) / "devices" / f"{result}.json"


def load(build, result):
    """The device results of a corner, or a StoreError that says what to do."""
    return store.load(result_path(build, result), "device results", "axmis devices")


# Reading a run

def curves(outputs, log, count):
    """(vg, current) of every sweep of each device, sub-sweeps moved to their centres."""
    printed = figures(log)
    sweeps = {}
    for name in SWEEPS:
        names, data = extract.read_sweep(outputs[f"{name}.txt"], f"{name}.txt")
        if len(names) != count + 1:
            raise extract.ExtractError(f"{name}.txt: {len(names) - 1} devices, the deck has {count}")
        sweeps[name] = data
    per_device = []
    for index in range(1, count + 1):
        entry = {}
        for name, data in sweeps.items():
            vg = data[:, 0].copy()
            if name in CENTRES:
                key = f"{CENTRES[name]}_{index}"
                if key not in printed:
                    raise extract.ExtractError(f"the log gives no {key}")
                vg += printed[key]
            entry[name] = (vg, data[:, index])
        per_device.append(entry)
    return per_device, printed


def characterise(study, device, curve, ceff):
    """Thresholds and r_c of one device from its sweeps, any failure named by the device."""
    try:
        return _characterise(study, device, curve, ceff)
    except extract.ExtractError as error:
        message = str(error)
        raise extract.ExtractError(message if device.name in message else f"{device.name}: {message}") from None


def _characterise(study, device, curve, ceff):
    sweep, fit = study.sweep, study.fit
    vdd = study.corner["vdd"]
    values = extract.thresholds(curve, vdd, sweep["vd_lin"])
    vg, idsat = curve["sat_coarse"]
    width = device.width * 1e-6
    v_inj = study.v_inj(device.kind)
    args = (width, ceff, v_inj, values["vth0"], values["dibl"], vdd)

    steps, rc = extract.rc_steps(vg, idsat, *args, fit["overdrive_floor"], device=device.name)
    values["rc_steps"] = {"vg": steps.tolist(), "rc": rc.tolist()}
    values["rc"] = {}
    for factor in fit["vinj_factors"]:
        scaled = (width, ceff, v_inj * factor, values["vth0"], values["dibl"], vdd)
        values["rc"][f"{factor:g}"] = extract.fit_rc_lmfit(vg, idsat, *scaled, fit["vg_ref"], fit["half_window"],
                                                           device=device.name)

    # weak-inversion DIBL and the r_c that it would give, for the report alone
    try:
        weak = extract.weak_dibl(curve, vdd, sweep["vd_lin"], study.thermal_voltage, sweep["weak_decades"])
        compared = (width, ceff, v_inj, values["vth0"], weak["dibl_weak"], vdd)
        weak["rc_weak"] = extract.fit_rc_lmfit(vg, idsat, *compared, fit["vg_ref"], fit["half_window"],
                                               device=device.name)
        values["weak"] = weak
    except extract.ExtractError as error:
        values["weak"] = str(error)

    # the same comparison of the longest devices at other depths below I_crit
    if device.length == max(other.length for other in study.devices):
        values["dibl_decades"] = {}
        for decades in LONG_DECADES:
            try:
                deeper = extract.weak_dibl(curve, vdd, sweep["vd_lin"], study.thermal_voltage, decades)
                values["dibl_decades"][str(decades)] = deeper["dibl_weak"]
            except extract.ExtractError as error:
                values["dibl_decades"][str(decades)] = str(error)
    return values


def read_ceff(study, outputs, log):
    """C_eff of both types from the capacitances, and from the charges where the model family gives them."""
    names, data = extract.read_sweep(outputs["ceff.txt"], "ceff.txt")
    columns = dict(zip(names[1:], data[:, 1:].T))
    vg = data[:, 0]
    fit, ceff = study.fit, study.ceff
    thicknesses = re.findall(r"^\s*(?:toxe|toxo)\s+([-+0-9.eE]+)", log, re.M)
    if len(thicknesses) != 2:
        raise extract.ExtractError(f"the C_eff log gives {len(thicknesses)} oxide thicknesses, not one of each type")
    oxide = dict(zip(("nfet", "pfet"), thicknesses))
    result = {}
    for kind, letter in (("nfet", "n"), ("pfet", "p")):
        window = (vg, columns[f"c{letter}_short"], columns[f"c{letter}_long"], ceff["width"], ceff["lengths"],
                  fit["vg_ref"], fit["half_window"])
        toxe = float(oxide[kind])
        result[kind] = {"capacitance": extract.ceff_from_capacitance(*window),
                        "charge": None, "toxe": toxe, "oxide": extract.oxide_capacitance(toxe)}
        if f"q{letter}_short" in columns:
            charge = (vg, columns[f"q{letter}_short"], columns[f"q{letter}_long"], ceff["width"], ceff["lengths"],
                      fit["vg_ref"], fit["half_window"])
            result[kind]["charge"] = extract.ceff_from_charge(*charge)
    return result


# Paths that the stages themselves write, whose changes do not make a run's commit unclean
STAGE_OUTPUTS = ("reports/", "decks/generated/", "signoff/pending")
# Changed files named in full; past this many they are counted
NAMED_CHANGES = 5


def changed_files(status):
    """Every path of `git status --porcelain -z`, both paths of a rename or copy."""
    fields = status.split("\0")
    paths = []
    index = 0
    while index < len(fields):
        field = fields[index]
        index += 1
        if len(field) < 4:
            continue
        paths.append(field[3:])

        # a rename or copy is followed by its source path
        if "R" in field[:2] or "C" in field[:2]:
            paths.append(fields[index])
            index += 1
    return paths


def stage_output(path):
    return any(path == name or (name.endswith("/") and path.startswith(name)) for name in STAGE_OUTPUTS)


def commit(root=ROOT):
    """The commit of the tree, with the files that differ from it outside the stages' own outputs named.

    Untracked files count unless git ignores them, because a new module or cell changes a run as much as an
    edited one.
    """
    try:
        head = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=root, capture_output=True, text=True,
                              check=True).stdout.strip()
        status = subprocess.run(["git", "status", "--porcelain", "-z", "--untracked-files=all"], cwd=root,
                                capture_output=True, text=True, check=True).stdout
    except (OSError, subprocess.CalledProcessError):
        return "no commit"
    changed = sorted({path for path in changed_files(status) if not stage_output(path)})
    if not changed:
        return head
    if len(changed) > NAMED_CHANGES:
        return f"{head} with uncommitted changes to {len(changed)} files"
    named = changed[0] if len(changed) == 1 else f"{', '.join(changed[:-1])} and {changed[-1]}"
    return f"{head} with uncommitted changes to {named}"


def run(study, build="build", project=ROOT):
    """Characterise every device of the study at its corner and write build/devices/RESULT.json."""
    corner = study.corner
    path = result_path(build, study.result)
    runner = Runner(build, "devices")
    header = kit.header(study.kit, corner)
    netlist = own_netlist(project, study.kit)
    devices = study.devices
    store.remove(path)

    print(f"devices: sweeping {len(devices)} devices and the C_eff pair at {study.result}", flush=True)
    idvg, cap = runner.map([
        (idvg_deck(study, header, netlist, project=project), [f"{name}.txt" for name in SWEEPS],
         f"{study.result}-idvg", None, instance_names(devices)),
        (ceff_deck(study, header, netlist, project=project), ["ceff.txt"], f"{study.result}-ceff", None, None)])

    ceff = read_ceff(study, cap["outputs"], cap["log"])
    for kind, values in ceff.items():
        charge = "no charges" if values["charge"] is None else f"charge {values['charge'] * 100:.4f}"
        print(f"devices: C_eff {kind} {values['capacitance'] * 100:.4f} uF/cm2 "
              f"({charge}, oxide {values['oxide'] * 100:.4f})", flush=True)

    per_device, printed = curves(idvg["outputs"], idvg["log"], len(devices))
    rows = []
    for index, (device, curve) in enumerate(zip(devices, per_device), start=1):
        values = characterise(study, device, curve, ceff[device.kind]["capacitance"])
        values.update(name=device.name, kind=device.kind, width=device.width, length=device.length,
                      ngspice={name: printed[f"{name}_{index}"] for name in ("vth0", "dibl", "dibl_weak", "icrit")},
                      curves={name: [curve[name][0].tolist(), curve[name][1].tolist()]
                              for name in ("lin_coarse", "sat_coarse")})
        rows.append(values)
        print(f"devices: {device.name:18s} Vth0 {values['vth0']:.4f} V  DIBL {values['dibl']:.5f} V/V  "
              f"r_c {values['rc']['1']:.4f}", flush=True)

    result = {"corner": corner, "kit": study.kit, "result": study.result, "study": str(study.path),
              "run": {"command": "axmis devices", "commit": commit()},
              "v_inj": {kind: study.v_inj(kind) for kind in ("nfet", "pfet")},
              "basis": {kind: study.data["inject"][kind]["basis"] for kind in ("nfet", "pfet")},
              "fit": study.fit, "sweep": study.sweep, "ceff": ceff, "devices": rows}
    store.write(path, result)
    print(f"devices: wrote {path}", flush=True)
    return result
