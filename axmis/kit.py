"""Kit models"""

import os
import re
from pathlib import Path


# ngspice skips a larger seed with only a warning and draws the sample at random
SEED_LIMIT = 2147483647


class KitError(Exception):
    pass


# Per kit: combined library, BSIM4 instance names, sign of -(csg + cdg)
KITS = {
    "sky130": {
        "library": "sky130A/libs.tech/combined/sky130.lib.spice",
        "instance": {"nfet": "msky130_fd_pr__nfet_01v8", "pfet": "msky130_fd_pr__pfet_01v8"},
        "cap_sign": -1.0,
    },
}


def kit_info(kit):
    if kit not in KITS:
        raise KitError(f"unknown kit '{kit}', this machine has {', '.join(KITS)}")
    return KITS[kit]


def library_path(kit):
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise KitError("PDK_ROOT is not set")
    path = Path(root) / kit_info(kit)["library"]
    if not path.is_file():
        raise KitError(f"{path}: kit library not found")
    return path


def model_section(kit, process, mismatch=False):
    """The .lib section of a process corner, with its .include lines written out in full."""
    path = library_path(kit)
    section = f"{process}_mm" if mismatch else process
    text = path.read_text()
    match = re.search(rf"^\.lib\s+{re.escape(section)}\s*$(.*?)^\.endl\s+{re.escape(section)}\s*$",
                      text, re.M | re.S)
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
