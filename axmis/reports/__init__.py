"""Reports"""

from pathlib import Path

from axmis import cells as cell_stage
from axmis import decktime, store
from axmis import devices as device_stage
from axmis import mismatch as mismatch_stage
from axmis import surrogate as surrogate_stage
from axmis.reports.cells import cells_markdown
from axmis.reports.devices import devices_markdown, plot_devices
from axmis.reports.mismatch import mismatch_markdown, mismatch_results, plot_mismatch
from axmis.reports.surrogate import surrogate_report

# The stage modules go by other names here, because each report module of this package shares a stage's name
DAMAGED = (KeyError, IndexError, TypeError, ValueError, AttributeError)


def unstaged(kind, path, command, report):
    """A stage that has not run: its report is left out, unless an earlier one would stand beside fresh ones."""
    if report.exists():
        raise store.StoreError(f"{path}: no {kind} results, run '{command}' first, because {report} is from an "
                               "earlier run and would stand beside fresh reports")
    print(f"report: no {path}, so no {kind} report", flush=True)


def write(study, build="build", reports=device_stage.ROOT / "reports"):
    """Every report of the study's corner whose stage has run, written only once all of them are made."""
    corner = study.result
    result = device_stage.load(build, corner)
    try:
        texts = {f"devices_{corner}.md": devices_markdown(result)}
    except DAMAGED as error:
        raise store.StoreError(f"{device_stage.result_path(build, corner)}: does not hold the device results "
                               f"({type(error).__name__} {error}); run 'axmis devices' again") from None

    # Make the mismatch report where the stage has run
    staged = mismatch_stage.result_path(build, corner).exists()
    if staged:
        stage, model = mismatch_results(build, corner)
        timed = decktime.result_path(build, corner)
        timing = decktime.load(timed) if timed.exists() else None
        try:
            texts[f"mismatch_{corner}.md"] = mismatch_markdown(stage, model, timing)
        except DAMAGED as error:
            raise store.StoreError(f"{mismatch_stage.result_path(build, corner)}: does not hold the mismatch results "
                                   f"({type(error).__name__} {error}); run 'axmis mismatch' again") from None
    else:
        unstaged("mismatch", mismatch_stage.result_path(build, corner), "axmis mismatch",
                 Path(reports) / f"mismatch_{corner}.md")

    # Make the cells report where the stage has run
    if cell_stage.result_path(build, corner).exists():
        staged_cells = cell_stage.load(build, corner)
        try:
            texts[f"cells_{corner}.md"] = cells_markdown(staged_cells)
        except DAMAGED as error:
            raise store.StoreError(f"{cell_stage.result_path(build, corner)}: does not hold the cell results "
                                   f"({type(error).__name__} {error}); run 'axmis cells' again") from None
    else:
        unstaged("cells", cell_stage.result_path(build, corner), "axmis cells", Path(reports) / f"cells_{corner}.md")

    # Make the surrogate report where the stage has run
    if surrogate_stage.result_path(build, corner).exists():
        texts[f"surrogate_{corner}.md"] = surrogate_report(build, corner)
    else:
        unstaged("surrogate", surrogate_stage.result_path(build, corner), "axmis surrogate",
                 Path(reports) / f"surrogate_{corner}.md")

    # Write the reports only once every one of them is made
    for name, text in texts.items():
        path = Path(reports) / name
        path.parent.mkdir(parents=True, exist_ok=True)
        path.write_text(text)
        print(f"report: wrote {path}", flush=True)
    plots = Path(build) / "reports"
    plot_devices(result, plots)
    if staged:
        plot_mismatch(stage, plots)
    print(f"report: plots in {plots}", flush=True)
    return Path(reports) / f"devices_{corner}.md"
