"""Command line"""

import argparse
import sys
from pathlib import Path

from axmis import study as studies


def main(argv=None):
    parser = argparse.ArgumentParser(prog="axmis", description="Backscattering mismatch study of MOSFETs and Qcrit")
    parser.add_argument("--study", default="axmis.toml", help="study file (default axmis.toml)")
    parser.add_argument("--build", default="build", help="build folder (default build)")
    parser.add_argument("--corner", help="run this corner of the study alone (default: every corner; predict, "
                                         "deck-time and replay-time take the first)")
    commands = parser.add_subparsers(dest="command", required=True)
    commands.add_parser("devices", help="characterise every device of the study")
    commands.add_parser("mismatch", help="run the Monte Carlo samples and write the mismatch model")
    commands.add_parser("cells", help="search the nominal Qcrit of every strike case and write the latch")
    commands.add_parser("maps", help="fit the draw maps of the kit's cell transistor sizes and hold them against "
                                     "direct kit draws")
    commands.add_parser("surrogate", help="fit the Qcrit surrogates and predict sigma_Qcrit")
    commands.add_parser("predict", help="signoff bench: redo the extraction and propagation from the kept sweeps")
    timing = commands.add_parser("deck-time", help="time sample decks, and the first of them as one .lib deck a "
                                                   "device")
    timing.add_argument("--samples", type=int, default=20, help="sample decks to time (default 20)")
    timing.add_argument("--library-samples", type=int, default=1,
                        help="seeds of those also run as one .lib deck a device, about 90 s each (default 1)")
    replay_timing = commands.add_parser("replay-time", help="time the replay post script on a stored strike "
                                                            "sample, a fresh process a run")
    replay_timing.add_argument("--runs", type=int, default=20, help="runs to time (default 20)")
    replay_timing.add_argument("--seed", type=int, help="cell Monte Carlo seed of the sample (default the first "
                                                        "that the surrogate did not train on)")
    commands.add_parser("report", help="write reports/*.md and plots in build/reports")
    commands.add_parser("run", help="run every built stage and the report")
    commands.add_parser("device-check", help="signoff bench: extract twice and print the differences")
    arguments = parser.parse_args(argv)

    from axmis import devices, drawmap, extract, kit, mismatch, ngspice, reports, store

    # The decks and cells are the project's in the current folder, so a copy of the project runs its own.
    project = Path.cwd()
    try:
        study = studies.load(arguments.study)
        if not (project / devices.IDVG_DECK).is_file():
            raise studies.StudyError(f"no {devices.IDVG_DECK} in {project}, run axmis from the project's top folder")
        corners = [study.at(arguments.corner)] if arguments.corner else study.each()
        if arguments.command == "device-check":
            from axmis import check

            return check.main(arguments.study, project)
        if arguments.command == "predict":
            from axmis import predict

            return predict.main(corners[0], arguments.build, project)
        if arguments.command == "deck-time":
            from axmis import decktime

            result = decktime.measure(corners[0], arguments.build, arguments.samples, arguments.library_samples,
                                      project)
            path = decktime.result_path(arguments.build, corners[0].result)
            store.write(path, result)
            print(f"decktime: wrote {path}", flush=True)
            return 0
        if arguments.command == "replay-time":
            from axmis import replaytime

            if arguments.runs < 1:
                raise studies.StudyError(f"--runs: must be 1 or more, not {arguments.runs}")
            replaytime.measure(corners[0], arguments.build, arguments.runs, arguments.seed)
            return 0

        # each stage runs every chosen corner before the next stage starts
        if arguments.command in ("devices", "run"):
            for corner in corners:
                devices.run(corner, arguments.build, project)
        if arguments.command in ("mismatch", "run"):
            for corner in corners:
                mismatch.run(corner, arguments.build, project)
        if arguments.command == "maps" or (arguments.command == "run"
                                             and tuple(kit.kit_info(study.kit)["draws"]) == drawmap.DRAWS):
            for corner in corners:
                drawmap.run(corner, arguments.build, project)
        if arguments.command in ("cells", "run"):
            from axmis import cells

            for corner in corners:
                cells.run(corner, arguments.build, project)
        if arguments.command in ("surrogate", "run"):
            from axmis import cells, surrogate

            # A kit without the cell Monte Carlo has nothing to fit, which ends run's surrogate stage there
            for corner in corners:
                if cells.montecarlo_built(corner.kit):
                    surrogate.run(corner, arguments.build, project)
                elif arguments.command == "surrogate":
                    raise studies.StudyError(f"the surrogate of {corner.kit} is not built yet, because its cell "
                                             "Monte Carlo is not")
                else:
                    print(f"surrogate: not built for {corner.kit} yet, skipped at {corner.result}", flush=True)
        if arguments.command in ("report", "run"):
            for corner in corners:
                reports.write(corner, arguments.build, project / "reports")
    except (studies.StudyError, kit.KitError, ngspice.RunError, extract.ExtractError, store.StoreError,
            drawmap.MapError) as error:
        print(f"axmis: {error}", file=sys.stderr)
        return 1
    except KeyboardInterrupt:
        print(f"axmis: {arguments.command} interrupted; completed runs stay stored, so a rerun resumes",
              file=sys.stderr)
        return 130
    except Exception as error:
        # Name the kind of any other error, because a bare KeyError or ValueError says little alone
        print(f"axmis: {arguments.command} failed with {type(error).__name__}: {error}", file=sys.stderr)
        return 1
    return 0
