"""Kit models"""

import math
import os
import re
from pathlib import Path


# ngspice skips a larger seed with only a warning and draws the sample at random
SEED_LIMIT = 2147483647


class KitError(Exception):
    pass


# Per kit: short name of its results, model library and sections, the project's cell folder and device
# handles, the kit's transistor subcircuits, the device inside one as ngspice names it, the mismatch
# draws of every instance, the sign that makes the gate capacitance positive and the OSDI modules.
KITS = {
    "sky130": {
        "short": "sky130",
        "library": "sky130A/libs.tech/combined/sky130.lib.spice",
        "sections": ("{process}", "{process}_mm"),
        "cells": "cells",
        "handles": {"nfet": "nfet_01v8", "pfet": "pfet_01v8"},
        "models": {"nfet": "sky130_fd_pr__nfet_01v8", "pfet": "sky130_fd_pr__pfet_01v8"},
        "instance": {"nfet": "msky130_fd_pr__nfet_01v8", "pfet": "msky130_fd_pr__pfet_01v8"},
        "prefix": "m",
        "draws": ("delvto",),
        "cap_sign": -1.0,
        "osdi": (),
    },
    "ihp-sg13g2": {
        "short": "sg13g2",
        "library": "ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib",
        "sections": ("mos_{process}", "mos_{process}_mismatch"),
        "cells": "cells/sg13g2",
        "handles": {"nfet": "sg13_nmos", "pfet": "sg13_pmos"},
        "models": {"nfet": "sg13_lv_nmos", "pfet": "sg13_lv_pmos"},
        "instance": {"nfet": "nsg13_lv_nmos", "pfet": "nsg13_lv_pmos"},
        "prefix": "n",
        "draws": ("w", "l", "delvto", "factuo"),
        "mismatch_params": "ihp-sg13g2/libs.tech/ngspice/models/sg13g2_moslv_mismatch.lib",
        "cap_sign": 1.0,
        "osdi": ("ihp-sg13g2/libs.tech/ngspice/osdi/psp103.osdi",
                 "ihp-sg13g2/libs.tech/ngspice/osdi/psp103_nqs.osdi"),
    },
}


def kit_info(kit):
    if kit not in KITS:
        raise KitError(f"unknown kit '{kit}', this machine has {', '.join(KITS)}")
    return KITS[kit]


def pdk_root():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise KitError("PDK_ROOT is not set")
    return Path(root)


def library_path(kit):
    path = pdk_root() / kit_info(kit)["library"]
    if not path.is_file():
        raise KitError(f"{path}: kit library not found")
    return path


def short_name(kit):
    return kit_info(kit)["short"]


def cell_folder(kit):
    return Path(kit_info(kit)["cells"])


def device_parameter(kit, kind, path, name):
    """A parameter of the kit's device inside the transistor instance at path (xc1.xpq), as ngspice names it."""
    info = kit_info(kit)
    return f"@{info['prefix']}.{path}.{info['instance'][kind]}[{name}]"


def osdi_modules(kit):
    """The kit's OSDI modules, each of which must exist."""
    found = []
    for name in kit_info(kit)["osdi"]:
        path = pdk_root() / name
        if not path.is_file():
            raise KitError(f"{path}: OSDI module of {kit} not found")
        found.append(path)
    return found


def spiceinit_lines(deck):
    """osdi lines of the .spiceinit of a deck whose models come from a kit with OSDI modules."""
    lines = []
    for name, info in KITS.items():
        if info["osdi"] and str(Path(info["library"]).parent) in deck:
            lines += [f"osdi {path}" for path in osdi_modules(name)]
    return "".join(line + "\n" for line in lines)


def draw_sigmas(kit, kind, width, length):
    """Kit sigma of each mismatch draw of one instance of W and L in um, in the units that ngspice reads
    back (w and l in m, delvto in V, factuo as a factor), from the kit's own parameters."""
    info = kit_info(kit)
    if "mismatch_params" not in info:
        raise KitError(f"{kit}: draw sigmas are read for kits with a mismatch parameter file only")
    path = pdk_root() / info["mismatch_params"]
    if not path.is_file():
        raise KitError(f"{path}: mismatch parameters of {kit} not found")
    values = {name.lower(): float(value) for name, value in
              re.findall(r"^\s*\.param\s+(\w+)\s*=\s*([-+0-9.eE]+)\s*$", path.read_text(), re.M)}
    device = {"nfet": "nmos", "pfet": "pmos"}[kind]
    try:
        scale = math.sqrt(width * length)
        return {"w": values[f"sg13g2_lv_{device}_dw_mm"],
                "l": values[f"sg13g2_lv_{device}_dl_mm"],
                "delvto": values[f"sg13g2_lv_{device}_delvto_mm"] / scale,
                "factuo": values[f"sg13g2_lv_{device}_factuo_mm"] / scale}
    except KeyError as error:
        raise KitError(f"{path}: no parameter {error.args[0]}") from None


def model_section(kit, process, mismatch=False):
    """The .lib section of a process corner, with its .include lines written out in full."""
    path = library_path(kit)
    section = kit_info(kit)["sections"][1 if mismatch else 0].format(process=process)
    text = path.read_text()
    match = re.search(rf"^\s*\.lib\s+{re.escape(section)}\s*$(.*?)^\s*\.endl\s+{re.escape(section)}\s*$",
                      text, re.M | re.S | re.I)
    if not match:
        raise KitError(f"{path}: no section '{section}'")

    lines = [f"* {kit} {section}"]
    for line in match.group(1).splitlines():
        line = line.strip()
        if not line or line.startswith("*"):
            continue
        include = re.match(r"\.include\s+\"?([^\"\s]+)\"?", line, re.I)
        if include:
            target = path.parent / include.group(1)
            if not target.is_file():
                raise KitError(f"{path}: section {section} includes missing {target}")
            line = f".include {target}"
        lines.append(line)
    return "\n".join(lines) + "\n"


def header(kit, corner, seed=None, mismatch=False):
    """Model header of a deck: models, seed, temperature and supply."""
    text = model_section(kit, corner["process"], mismatch)
    if seed is not None:
        if isinstance(seed, bool) or not isinstance(seed, int) or not 1 <= seed <= SEED_LIMIT:
            raise KitError(f"seed {seed!r}: ngspice takes a seed from 1 to {SEED_LIMIT}")
        text += f".option seed={seed}\n"
    text += f".temp {corner['temp']:g}\n"
    text += f".param vdd={corner['vdd']:g}\n"
    return text


def overrides(**params):
    """.param lines that override a template's defaults, because the last .param wins."""
    return "".join(f".param {name}={value:.12g}\n" for name, value in params.items())
