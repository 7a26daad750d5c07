"""Result names"""

import re

from axmis.kit import KITS

PLAIN_NAME = re.compile(r"[A-Za-z0-9][A-Za-z0-9_]*")


class StudyError(Exception):
    pass


def result_name(kit, corner):
    """Name of a corner's results, reports and decks: kit, process, VDD and temperature (sky130_tt_1p80v_24p85c)."""
    kit = KITS[kit]["short"] if kit in KITS else kit
    volts = f"{corner['vdd']:.2f}".replace(".", "p")
    degrees = f"{corner['temp']:.2f}".rstrip("0").rstrip(".").replace("-", "m").replace(".", "p")
    name = f"{kit}_{corner['process']}_{volts}v_{degrees}c"
    if not PLAIN_NAME.fullmatch(name):
        raise StudyError(f"corner {corner.get('name')!r}: its result name {name!r} is not a plain name")
    return name
