"""Deck time of mismatch samples"""

import os
import statistics
import time
from pathlib import Path

import numpy as np

from axmis import devices, extract, kit, mismatch, ngspice, store
from axmis.study import StudyError

OUTPUTS = tuple(f"{name}.txt" for name in devices.SWEEPS)

# The measurement itself keeps one core busy, so a load average above 2 means other work ran beside it
BUSY = 2.0

# Figures of a stored result that the report gives
KEYS = ("seeds", "library_seeds", "devices", "first_device", "sample_seconds", "library_seconds", "sample_median",
        "sample_least", "sample_greatest", "library_median", "ratio", "idsat_difference", "load", "cores", "run")


def result_path(build, corner):
    return Path(build) / "decktime" / f"{corner}.json"


def load(path):
    """A stored deck-time result, or a StoreError where it lacks a figure that the report gives."""
    result = store.load(path, "deck times", "axmis deck-time")
    missing = [key for key in KEYS if key not in result]
    if missing:
        raise store.StoreError(f"{path}: no {', '.join(missing)} in the deck times; run 'axmis deck-time' again")
    return result


def library_header(study, seed):
    """Model header that loads the mismatch section through .lib, as the rejected design did."""
    corner = study.corner
    path = kit.library_path(study.kit)
    return (f'.lib "{path}" {corner["process"]}_mm\n'
            f".option seed={int(seed)}\n"
            f".temp {corner['temp']:g}\n"
            f".param vdd={corner['vdd']:g}\n")


def timed_run(folder, deck, names):
    """Run one deck and return its wall time in seconds and its outputs."""
    start = time.perf_counter()
    _, outputs = ngspice.run_in(folder, deck, OUTPUTS, names=names)
    return time.perf_counter() - start, outputs


def first_idsat(outputs):
    _, data = extract.read_sweep(outputs["sat_coarse.txt"], "sat_coarse.txt")
    return data[:, 1]


def relative_difference(measured, reference):
    if measured.shape != reference.shape:
        raise extract.ExtractError(f"the Idsat curves differ in length: {len(measured)} and {len(reference)}")
    return float(np.max(np.abs(measured - reference) / np.abs(reference)))


def check_counts(samples, library_samples):
    if isinstance(samples, bool) or not isinstance(samples, int) or samples < 1:
        raise StudyError(f"--samples: must be 1 or more, not {samples}")
    if isinstance(library_samples, bool) or not isinstance(library_samples, int) \
            or not 1 <= library_samples <= samples:
        raise StudyError(f"--library-samples: must be from 1 to the {samples} sample decks, not {library_samples}")


def summary(sample_seconds, library_seconds, differences):
    """Median, least and greatest sample deck, median .lib run of the library seeds and their worst Idsat
    difference."""
    if not sample_seconds or not library_seconds or len(differences) != len(library_seconds):
        raise ValueError("deck time: every library seed needs its sample deck time and Idsat difference")
    sample_median = float(statistics.median(sample_seconds))
    library_median = float(statistics.median(library_seconds))
    return {"sample_median": sample_median, "sample_least": float(min(sample_seconds)),
            "sample_greatest": float(max(sample_seconds)), "library_median": library_median,
            "ratio": library_median / sample_median, "idsat_difference": float(max(differences))}


def measure(study, build, samples=20, library_samples=1, project=devices.ROOT):
    """Wall time of the sample deck over the first seeds of the study, and of one .lib deck a device over the
    first library_samples of them."""
    check_counts(samples, library_samples)
    ngspice.check_version()
    base = Path(build) / "decktime"
    seed_base = study.data["mismatch"]["seed_base"]
    seeds = list(range(seed_base, seed_base + samples))
    library_seeds = seeds[:library_samples]
    members = study.devices
    names = devices.instance_names(members)
    netlist = devices.own_netlist(project, study.kit)
    cores = sorted(os.sched_getaffinity(0))
    print(f"decktime: {len(seeds)} sample decks of {len(members)} devices from seed {seed_base}, the first "
          f"{len(library_seeds)} also as one .lib deck a device, on cores {','.join(map(str, cores))}", flush=True)
    load = [os.getloadavg()[0]]

    # Run the sample deck of every seed
    sample_seconds, sample_idsat = [], {}
    for seed in seeds:
        seconds, outputs = timed_run(base / f"sample-{seed}", mismatch.sample_deck(study, seed, project), names)
        sample_seconds.append(seconds)
        if seed in library_seeds:
            sample_idsat[seed] = first_idsat(outputs)
        print(f"decktime: seed {seed} sample deck {seconds:.3f} s", flush=True)

    # Run each device alone with .lib, and compare the first device, whose draw is the first in both decks
    library_seconds, differences = [], []
    for seed in library_seeds:
        header = library_header(study, seed)
        total = 0.0
        for index, device in enumerate(members):
            deck = devices.idvg_deck(study, header, netlist, devices=[device], project=project)
            seconds, outputs = timed_run(base / f"library-{seed}" / device.name, deck,
                                         devices.instance_names([device]))
            total += seconds
            if index == 0:
                differences.append(relative_difference(first_idsat(outputs), sample_idsat[seed]))
        library_seconds.append(total)
        print(f"decktime: seed {seed} {len(members)} one-device decks {total:.2f} s", flush=True)

    load.append(os.getloadavg()[0])
    result = {"seeds": seeds, "library_seeds": library_seeds, "devices": len(members),
              "first_device": members[0].name, "sample_seconds": sample_seconds,
              "library_seconds": library_seconds, "load": load, "cores": cores,
              "run": {"command": f"axmis deck-time --samples {samples} --library-samples {library_samples}",
                      "commit": devices.commit()}}
    result.update(summary(sample_seconds, library_seconds, differences))
    print(f"decktime: sample deck median {result['sample_median']:.3f} s over {len(seeds)} seeds (least "
          f"{result['sample_least']:.3f} s, greatest {result['sample_greatest']:.3f} s), .lib decks "
          f"{result['library_median']:.2f} s, load average {load[0]:.2f} then {load[1]:.2f}", flush=True)
    return result


def markdown(result):
    count = result["devices"]
    seeds, library_seeds = result["seeds"], result["library_seeds"]
    cores = result["cores"]
    where = f"core {cores[0]}" if len(cores) == 1 else f"cores {','.join(map(str, cores))}"
    if len(library_seeds) == 1:
        library = (f"The first seed was also run as one deck a device that loads the section with .lib, which took "
                   f"{result['library_median']:.2f} s for the {count} devices")
    else:
        library = (f"The first {len(library_seeds)} seeds were also run as one deck a device that loads the section "
                   f"with .lib, which took a median of {result['library_median']:.2f} s for the {count} devices")
    lines = ["## Deck time", "",
             f"Measured by `{result['run']['command']}` at commit {result['run']['commit']} on {where}. "
             f"The sample deck holds the {count} devices of the study with the mismatch section written out as "
             f".include lines, and its median wall time over the {len(seeds)} seeds from {seeds[0]} is "
             f"{result['sample_median']:.3f} s (least {result['sample_least']:.3f} s, greatest "
             f"{result['sample_greatest']:.3f} s). {library}, {result['ratio']:.0f} times the median sample deck. "
             f"Every time is the wall time of ngspice, one run at a time. "
             f"The machine's load average was {result['load'][0]:.1f} at the start and {result['load'][1]:.1f} "
             f"at the end{', so other work shared its cores' if max(result['load']) > BUSY else ''}.", "",
             f"| Seed | Sample deck (s) | {count} one-device decks with .lib (s) |",
             "|---:|---:|---:|"]
    library_times = dict(zip(library_seeds, result["library_seconds"]))
    for seed, sample in zip(seeds, result["sample_seconds"]):
        library_time = f"{library_times[seed]:.2f}" if seed in library_times else "not run"
        lines.append(f"| {seed} | {sample:.3f} | {library_time} |")
    lines.append(f"| Median | {result['sample_median']:.3f} | {result['library_median']:.2f} |")
    lines += ["", f"The Idsat curve at VD = VDD of {result['first_device']}, the first device and the only one "
              f"whose draw is the same in both ways, differs by at most "
              f"{result['idsat_difference']:.1e} relative between them.", ""]
    return "\n".join(lines)
