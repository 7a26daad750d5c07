"""Command line"""

import argparse
import sys

from axmis import study as studies


def main(argv=None):
    parser = argparse.ArgumentParser(prog="axmis", description="Backscattering mismatch study of sky130 devices")
    parser.add_argument("--study", default="axmis.toml", help="study file (default axmis.toml)")
    parser.add_argument("--build", default="build", help="build folder (default build)")
    commands = parser.add_subparsers(dest="command", required=True)
    commands.add_parser("devices", help="characterise every device of the study")
    commands.add_parser("report", help="write reports/*.md and plots in build/reports")
    commands.add_parser("run", help="run every built stage and the report")
    commands.add_parser("device-check", help="signoff bench: extract twice and print the differences")
    arguments = parser.parse_args(argv)

    from axmis import devices, extract, kit, ngspice, report

    try:
        study = studies.load(arguments.study)
        if arguments.command == "device-check":
            from axmis import check

            return check.main(arguments.study)
        if arguments.command in ("devices", "run"):
            devices.run(study, arguments.build)
        if arguments.command in ("report", "run"):
            report.write(arguments.build, study.corner["name"])
    except (studies.StudyError, kit.KitError, ngspice.RunError, extract.ExtractError, FileNotFoundError) as error:
        print(f"axmis: {error}", file=sys.stderr)
        return 1
    return 0
