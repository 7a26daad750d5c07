"""Deck time of mismatch samples"""

import os
import time
from pathlib import Path

import numpy as np

from axmis import devices, extract, kit, mismatch, ngspice

OUTPUTS = tuple(f"{name}.txt" for name in devices.SWEEPS)

# The measurement itself keeps one core busy, so a load average above 2 means other work ran beside it
BUSY = 2.0


def result_path(build, corner):
    return Path(build) / "decktime" / f"{corner}.json"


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


def measure(study, build, samples=3, project=devices.ROOT):
    """Wall time of the sample deck against one .lib deck a device, over the first seeds of the study."""
    ngspice.check_version()
    base = Path(build) / "decktime"
    seed_base = study.data["mismatch"]["seed_base"]
    seeds = list(range(seed_base, seed_base + samples))
    members = study.devices
    netlist = devices.own_netlist(project, study.kit)
    print(f"decktime: {len(seeds)} seeds of {len(members)} devices from seed {seed_base}", flush=True)
    load = [os.getloadavg()[0]]

    sample_seconds, library_seconds, differences = [], [], []
    for seed in seeds:
        # Run the sample deck of every device
        deck = mismatch.sample_deck(study, seed, project)
        seconds, outputs = timed_run(base / f"sample-{seed}", deck, devices.instance_names(members))
        sample_seconds.append(seconds)
        sample_idsat = first_idsat(outputs)
        print(f"decktime: seed {seed} sample deck {seconds:.2f} s", flush=True)

        # Run each device alone with .lib
        header = library_header(study, seed)
        total = 0.0
        for index, device in enumerate(members):
            deck = devices.idvg_deck(study, header, netlist, devices=[device], project=project)
            seconds, outputs = timed_run(base / f"library-{seed}" / device.name, deck,
                                         devices.instance_names([device]))
            total += seconds
            if index == 0:
                library_idsat = first_idsat(outputs)
        library_seconds.append(total)
        print(f"decktime: seed {seed} {len(members)} one-device decks {total:.2f} s", flush=True)

        # Compare the first device, whose draw is the first in both decks
        differences.append(relative_difference(library_idsat, sample_idsat))

    load.append(os.getloadavg()[0])
    sample_mean = float(np.mean(sample_seconds))
    library_mean = float(np.mean(library_seconds))
    return {"seeds": seeds, "devices": len(members), "first_device": members[0].name,
            "sample_seconds": sample_seconds, "library_seconds": library_seconds,
            "sample_mean": sample_mean, "library_mean": library_mean, "ratio": library_mean / sample_mean,
            "idsat_difference": max(differences), "load": load,
            "run": {"command": f"axmis deck-time --samples {samples}", "commit": devices.commit()}}


def markdown(result):
    count = result["devices"]
    lines = ["## Deck time", "",
             f"Measured by `{result['run']['command']}` at commit {result['run']['commit']}. "
             f"Each seed was run once as the sample deck, which holds the {count} devices of the study with "
             f"the mismatch section written out as .include lines, and once as one deck a device that loads "
             f"the section with .lib. Every time is the wall time of ngspice, one run at a time. "
             f"The machine's load average was {result['load'][0]:.1f} at the start and {result['load'][1]:.1f} "
             f"at the end{', so other work shared its cores' if max(result['load']) > BUSY else ''}.", "",
             f"| Seed | Sample deck (s) | {count} one-device decks with .lib (s) | Ratio |",
             "|---:|---:|---:|---:|"]
    for seed, sample, library in zip(result["seeds"], result["sample_seconds"], result["library_seconds"]):
        lines.append(f"| {seed} | {sample:.2f} | {library:.2f} | {library / sample:.1f} |")
    lines.append(f"| Mean | {result['sample_mean']:.2f} | {result['library_mean']:.2f} | "
                 f"{result['ratio']:.1f} |")
    lines += ["", f"The Idsat curve at VD = VDD of {result['first_device']}, the first device and the only one "
              f"whose draw is the same in both decks, differs by at most "
              f"{result['idsat_difference']:.1e} relative between the two ways.", ""]
    return "\n".join(lines)
