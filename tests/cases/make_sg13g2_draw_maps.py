"""Test input of the SG13G2 surrogate tests"""

import json
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))

from axmis import devices, drawmap, mismatch, study as studies


def main(build="build"):
    study = studies.load(ROOT / "axmis_sg13g2.toml").at("tt")
    data = drawmap.load(build, study.result)
    maps, made = data["maps"], data["run"]
    device_result = devices.load(build, study.result)
    sizes = mismatch.load(build, study.result)["sizes"]

    # Keep the 0.3 um maps as the written subset, so that the tests can leave the 0.15 um sizes unmapped
    entry = {"source": f"written by tests/cases/make_sg13g2_draw_maps.py from the maps of axmis maps at commit "
                       f"{made['commit']} for {study.result}, with C_eff of axmis devices and the Monte Carlo SD of "
                       "axmis mismatch at that corner; test input only",
             "written": ["nfet_w0.3_l0.13", "pfet_w0.3_l0.13"],
             "maps": maps,
             "ceff": {kind: values["capacitance"] for kind, values in device_result["ceff"].items()},
             "sd": {name: {key: sizes[name]["sd"][key] for key in drawmap.PARAMETERS} for name in maps}}
    path = ROOT / "tests" / "cases" / "sg13g2_draw_maps.json"
    path.write_text(json.dumps(entry, indent=1) + "\n")
    print(f"wrote {path} with the maps of {', '.join(maps)}")


if __name__ == "__main__":
    main(*sys.argv[1:])
