"""Mismatch stage"""

from pathlib import Path

import numpy as np

from axmis import arealaw, corrected, devices, extract, kit, pending, propagate, resample, spec, store
from axmis.ngspice import Runner, figures

# Figures of each device that the stage keeps per sample
PARAMETERS = propagate.NAMES
PHASES = (0.25, 0.5, 0.75)

# Resampling of the samples for the intervals of sigma_ID
RESAMPLES = 1000
RESAMPLE_SEED = 1

# Laws of each parameter as (law, basis), the thesis's first. The thesis fits the CoV, and the kit draws
# delvto with an absolute sigma, so the Vth0 and DIBL laws are also fitted on the SD. The nfet's kit
# sigma carries geometric factors, which the geometry law follows.
LAWS = {
    ("nfet", "vth0"): (("area", "cov"), ("area", "sd"), ("geometry", "cov"), ("geometry", "sd")),
    ("nfet", "dibl"): (("area", "cov"), ("area", "sd"), ("geometry", "cov"), ("geometry", "sd")),
    ("nfet", "rc"): (("length", "cov"),),
    ("pfet", "vth0"): (("area", "cov"), ("area", "sd")),
    ("pfet", "dibl"): (("area", "cov"), ("area", "sd")),
    ("pfet", "rc"): (("length", "cov"),),
}


def figure_name(name):
    """A device name as signoff's figure names take it (nfet_w0p42_l0p15)."""
    return name.replace(".", "p")


def result_path(build, result):
    return Path(build) / "mismatch" / f"{result}.json"


def model_path(build, result):
    return Path(build) / "mismatch" / f"model_{result}.json"


def load(build, result):
    return store.load(result_path(build, result), "mismatch results", "axmis mismatch")


# Decks

def sample_deck(study, seed, project):
    header = kit.header(study.kit, study.corner, seed=seed, mismatch=True)
    return devices.idvg_deck(study, header, devices.own_netlist(project, study.kit), project=project, draws=True)


def draw_names(study):
    """The draws that the sample decks print, none where the kit draws delvto alone."""
    names = kit.kit_info(study.kit)["draws"]
    return names if len(names) > 1 else ()


def phase_deck(study, phase, project):
    """The nominal deck with its coarse grid moved by a share of a step."""
    shifted = dict(study.sweep, vg_start=study.sweep["vg_start"] + phase * study.sweep["vg_step"])
    moved = study.with_data(sweep=shifted)
    return devices.idvg_deck(moved, kit.header(study.kit, study.corner), devices.own_netlist(project, study.kit),
                             project=project)


def extended_deck(study, stop, project):
    """The nominal deck with its coarse sweeps run on past VDD to stop."""
    return devices.idvg_deck(study, kit.header(study.kit, study.corner), devices.own_netlist(project, study.kit),
                             project=project, vg_stop=stop)


# Per-sample extraction

def extract_sample(study, record, ceff):
    """Vth0, DIBL, fitted r_c, r_c(VG) and Idsat of every device of one stored run."""
    vdd = study.corner["vdd"]
    sweep, fit = study.sweep, study.fit
    per_device, _ = devices.curves(record["outputs"], record["log"], len(study.devices))
    rows = []
    for device, curve in zip(study.devices, per_device):
        try:
            values = extract.thresholds(curve, vdd, sweep["vd_lin"])
            vg, idsat = curve["sat_coarse"]
            args = (device.width * 1e-6, ceff[device.kind], study.v_inj(device.kind), values["vth0"],
                    values["dibl"], vdd)
            rc = extract.fit_rc(vg, idsat, *args, fit["vg_ref"], fit["half_window"], device=device.name)
        except extract.ExtractError as error:
            raise extract.ExtractError(f"{device.name} of {record['label']}: {error}") from None

        # r_c at every step whose overdrive reaches the floor, NaN below it
        ratio, overdrive = extract.ballistic_ratio(vg, idsat, *args)
        rc_vg = np.where(overdrive >= fit["overdrive_floor"] - 1e-12, (1 - ratio) / (1 + ratio), np.nan)
        rows.append({"vth0": values["vth0"], "dibl": values["dibl"], "rc": rc, "vg": vg, "idsat": idsat,
                     "rc_vg": rc_vg})

    # draws that a sample deck printed, where the kit has several
    drawn = [None] * len(rows)
    if draw_names(study) and record.get("seed") is not None:
        drawn = devices.read_draws(figures(record["log"]), study.devices, study.kit, record["label"])
    for row, draws in zip(rows, drawn):
        row["draws"] = draws
    return rows


def gather(study, records, ceff):
    """Per-device arrays over samples: parameters (samples,), idsat and rc_vg (samples, steps)."""
    extracted = [extract_sample(study, record, ceff) for record in records]
    grid = extracted[0][0]["vg"]
    for record, sample in zip(records, extracted):
        if len(sample[0]["vg"]) != len(grid) or not np.allclose(sample[0]["vg"], grid, rtol=0, atol=1e-9):
            raise extract.ExtractError(f"{record['label']}: its gate grid differs from that of {records[0]['label']}")
    gathered = {}
    for index, device in enumerate(study.devices):
        rows = [sample[index] for sample in extracted]
        gathered[device.name] = {name: np.array([row[name] for row in rows]) for name in PARAMETERS}
        gathered[device.name]["vg"] = rows[0]["vg"]
        for name in ("idsat", "rc_vg"):
            gathered[device.name][name] = np.vstack([row[name] for row in rows])
        if all(row["draws"] is not None for row in rows):
            gathered[device.name]["draws"] = {name: np.array([row["draws"][name] for row in rows])
                                              for name in draw_names(study)}
    return gathered


# Draws of the kit

def standard_draws(study, device, draws):
    """Each draw of one size over the samples in kit sigmas about its nominal value, (samples, draws)."""
    sigmas = kit.draw_sigmas(study.kit, device.kind, device.width, device.length)
    nominal = {"w": device.width * 1e-6, "l": device.length * 1e-6, "delvto": 0.0, "factuo": 1.0}
    return np.column_stack([(np.asarray(draws[name], float) - nominal[name]) / sigmas[name] for name in draws])


def variance_shares(draws, values):
    """Share of the variance of values that each column of draws explains, and the rest.

    values is fitted by least squares on the columns and a constant. Term j holds beta_j cov(z_j, y) / var(y),
    so the terms sum to R^2 and the rest, 1 - R^2, is the share that the fit leaves unexplained.
    """
    draws = np.asarray(draws, float)
    values = np.asarray(values, float)
    if draws.ndim != 2 or draws.shape[0] != values.shape[0] or values.ndim != 1:
        raise ValueError(f"draws of shape {draws.shape} do not match {values.shape[0]} values")
    if draws.shape[0] <= draws.shape[1] + 1:
        raise ValueError(f"{draws.shape[0]} samples cannot fit {draws.shape[1]} draws and a constant")
    centred = draws - draws.mean(axis=0)
    target = values - values.mean()
    total = float(target @ target)
    if not total > 0:
        raise ValueError("the values do not vary")
    beta, *_ = np.linalg.lstsq(centred, target, rcond=None)
    terms = beta * (centred.T @ target) / total
    residual = target - centred @ beta
    return terms, float(residual @ residual) / total


def draw_statistics(study, device, data):
    """Spread of each standardised draw and the shares of the variance of Vth0, DIBL and r_c that the draws
    explain, of one size."""
    draws = data["draws"]
    standard = standard_draws(study, device, draws)
    shares = {}
    for parameter in PARAMETERS:
        terms, rest = variance_shares(standard, data[parameter])
        shares[parameter] = dict(zip(draws, terms.tolist()), rest=rest)
    return {"names": list(draws), "sd_ratio": dict(zip(draws, standard.std(axis=0, ddof=1).tolist())),
            "mean_sigmas": dict(zip(draws, standard.mean(axis=0).tolist())), "shares": shares}


# Statistics of one size

def propagation(vg, vdd, spread, rc_vg):
    """Sensitivities at the means and the signed CoVs, so that the covariance terms keep the sign of each mean."""
    mean = spread["mean"]
    return propagate.sensitivities(vg, mean[0], mean[1], rc_vg, vdd), spread["sd"] / mean


def full_prediction(vg, vdd, vth0, dibl, rc, rc_vg):
    """The full form from per-sample parameters and r_c(VG) of shape (samples, steps), as statistics() forms it."""
    spread = propagate.spreads(vth0, dibl, rc)
    sens, cov = propagation(vg, vdd, spread, np.asarray(rc_vg, float).mean(axis=0))
    return propagate.predict(sens, cov, spread["correlation"])


def statistics(study, data):
    """Spreads, Monte Carlo sigma_ID and the reduced and full predictions of one size."""
    vdd = study.corner["vdd"]
    vg = data["vg"]
    spread = propagate.spreads(*(data[name] for name in PARAMETERS))
    mask = propagate.above_threshold(vg, data["vth0"], data["dibl"], vdd, study.fit["overdrive_floor"])
    if not np.any(mask):
        raise extract.ExtractError("no gate step lies above threshold in every sample")
    steps = np.flatnonzero(mask)
    rc_vg = data["rc_vg"][:, steps].mean(axis=0)
    sens, cov = propagation(vg[steps], vdd, spread, rc_vg)
    monte_carlo = propagate.monte_carlo_sigma(data["idsat"][:, steps])
    forms = {"reduced": propagate.predict(sens, cov, spread["correlation"], full=False),
             "full": propagate.predict(sens, cov, spread["correlation"])}
    result = {"vg": vg[steps], "steps": steps, "monte_carlo": monte_carlo, "sens": sens, "rc_vg": rc_vg,
              "spread": spread, "predicted": forms,
              "split": propagate.variance_split(sens, cov, spread["correlation"])}
    result["worst"] = {form: worst(values, monte_carlo, vg[steps]) for form, values in forms.items()}
    return result


def worst(predicted, monte_carlo, vg):
    return propagate.worst_error(predicted, monte_carlo, np.ones(len(vg), bool), vg)


def area_law_prediction(stats, law_covs):
    """The full form with each CoV from its law, signed as the measured CoV."""
    spread = stats["spread"]
    cov = np.sign(spread["mean"]) * np.array([law_covs[name] for name in PARAMETERS])
    return propagate.predict(stats["sens"], cov, spread["correlation"])


def checked_steps(study, stats):
    """The three steps that signoff checks: the lowest above threshold, VG_ref and VDD."""
    vg = stats["vg"]
    targets = (vg[0], study.fit["vg_ref"], study.corner["vdd"])
    return [int(np.argmin(np.abs(vg - target))) for target in targets]


# Sampling intervals

def intervals(study, data, entry, count=RESAMPLES, seed=RESAMPLE_SEED):
    """95% intervals of the full prediction and of the Monte Carlo sigma_ID/ID at the checked steps of one size.

    Both resample the same samples, because one seed and one sample count give the same picks.
    """
    columns = np.asarray(entry["steps"])[entry["checked"]]
    vg = np.asarray(data["vg"])[columns]
    vdd = study.corner["vdd"]

    def full(vth0, dibl, rc, rc_vg):
        return full_prediction(vg, vdd, vth0, dibl, rc, rc_vg)

    samples = {name: data[name] for name in PARAMETERS}
    samples["rc_vg"] = np.asarray(data["rc_vg"])[:, columns]
    predicted = resample.interval(samples, full, count, seed)
    monte_carlo = resample.interval({"idsat": np.asarray(data["idsat"])[:, columns]}, propagate.monte_carlo_sigma,
                                    count, seed)
    return {"vg": vg.tolist(), "full": np.column_stack(predicted).tolist(),
            "monte_carlo": np.column_stack(monte_carlo).tolist()}


def overlaps(entry):
    """Whether the intervals of the full prediction and of Monte Carlo overlap, at each checked step."""
    return [resample.overlap(full, monte_carlo)
            for full, monte_carlo in zip(entry["intervals"]["full"], entry["intervals"]["monte_carlo"])]


# Area laws

def fit_laws(study, stats):
    """Each law of each type and parameter, fitted on the area-law sizes and judged at every size."""
    unseen = {(float(w), float(l)) for w, l in study.data["devices"]["unseen"]}
    laws = []
    for (kind, parameter), names in LAWS.items():
        sized = [device for device in study.devices if device.kind == kind]
        fitted = [device for device in sized if (device.width, device.length) not in unseen]
        index = PARAMETERS.index(parameter)
        for name, basis in names:
            target = {device.name: float(stats[device.name]["spread"][basis][index]) for device in sized}
            entry = {"kind": kind, "parameter": parameter, "law": name, "basis": basis,
                     "fitted": [d.name for d in fitted], "unseen": [d.name for d in sized if d not in fitted],
                     "written": False}
            try:
                law = arealaw.fit(name, [d.width for d in fitted], [d.length for d in fitted],
                                  [target[d.name] for d in fitted])
                judged = arealaw.judge(law, [(d.name, d.width, d.length, target[d.name]) for d in sized], spec.BOUND)
            except ValueError as error:
                laws.append(dict(entry, failed=str(error)))
                continue
            laws.append(dict(entry, parameters=law["parameters"], stderr=law["stderr"],
                             residuals=dict(zip(entry["fitted"], law["residuals"].tolist())),
                             errors=judged["errors"], worst=list(judged["worst"]), written=judged["written"]))
    return laws


def law_label(law):
    return f"{law['law']}_{law['basis']}"


def chosen_law(laws, kind, parameter):
    """The written law of a parameter with the least worst error, else the thesis's law, else None."""
    candidates = [law for law in laws if law["kind"] == kind and law["parameter"] == parameter
                  and "failed" not in law]
    written = [law for law in candidates if law["written"]]
    pool = written or candidates[:1]
    return min(pool, key=lambda law: abs(law["worst"][1])) if pool else None


def law_cov(law, device, mean):
    """A law's CoV at a size, an SD law divided by the size's measured mean."""
    fitted = {"law": law["law"], "parameters": law["parameters"]}
    value = float(arealaw.evaluate(fitted, [device.width], [device.length])[0])
    return value / abs(mean) if law["basis"] == "sd" else value


# Corrected prediction

def model_draws(stats):
    """The draws of every size from its means, SDs and correlation."""
    return {name: corrected.draws(entry["spread"]["mean"], entry["spread"]["sd"], entry["spread"]["correlation"])
            for name, entry in stats.items()}


def nominal_curves(study, record, ceff):
    """The VD = VDD curve and threshold x = Vth0 - DIBL VD of every nominal device of one run."""
    vdd = study.corner["vdd"]
    rows = extract_sample(study, record, ceff)
    return {device.name: corrected.nominal_curve(row["vg"], row["idsat"], row["vth0"] - row["dibl"] * vdd)
            for device, row in zip(study.devices, rows)}


def sweep_end(study, stats, drawn, nominal):
    """End of the nominal sweep that the draws of every size need."""
    vdd = study.corner["vdd"]
    reaches = [corrected.reach(stats[name]["vg"], nominal[name]["threshold"], drawn[name], vdd, study.fit)
               for name in stats]
    return corrected.sweep_stop(reaches, vdd, study.sweep["vg_start"], study.sweep["vg_step"])


def corrected_forms(study, stats, nominal, ceff, drawn=None):
    """The corrected form and the exact-overdrive form of every size from the same draws.

    A size whose form cannot be made keeps the message under failed and has no prediction of that form.
    """
    vdd = study.corner["vdd"]
    drawn = drawn or model_draws(stats)
    for device in study.devices:
        entry = stats[device.name]
        fit = {"vg_ref": study.fit["vg_ref"], "half_window": study.fit["half_window"],
               "width": device.width * 1e-6, "ceff": ceff[device.kind], "v_inj": study.v_inj(device.kind)}
        mean = entry["spread"]["mean"]
        sample = drawn[device.name]
        forms = {"corrected": lambda: corrected.corrected(entry["vg"], nominal[device.name], fit, sample, mean, vdd),
                 "exact": lambda: corrected.exact_overdrive(entry["vg"], sample, vdd, entry["rc_vg"], mean[2])}
        entry["failed"] = {}
        for form, compute in forms.items():
            try:
                entry["predicted"][form] = compute()
            except ValueError as error:
                entry["failed"][form] = str(error)
                continue
            entry["worst"][form] = worst(entry["predicted"][form], entry["monte_carlo"], entry["vg"])
    return stats


# Floors

def floors(study, records, ceff):
    """SD of each parameter of the nominal devices over the coarse grid's phases, the method's floor."""
    extracted = [extract_sample(study, record, ceff) for record in records]
    return {device.name: {name: float(np.std([sample[index][name] for sample in extracted], ddof=1))
                          for name in PARAMETERS}
            for index, device in enumerate(study.devices)}


# Stage

def analyse(study, records, ceff):
    """Everything that the model, the report and the predict bench take from the kept sweeps."""
    gathered = gather(study, records, ceff)
    stats = {}
    for device in study.devices:
        try:
            stats[device.name] = statistics(study, gathered[device.name])
            if "draws" in gathered[device.name]:
                stats[device.name]["draws"] = draw_statistics(study, device, gathered[device.name])
        except (ValueError, extract.ExtractError) as error:
            raise extract.ExtractError(f"{device.name}: {error}") from None
    laws = fit_laws(study, stats)
    for device in study.devices:
        entry = stats[device.name]
        entry["checked"] = checked_steps(study, entry)
        chosen = {name: chosen_law(laws, device.kind, name) for name in PARAMETERS}
        if None in chosen.values():
            continue
        means = dict(zip(PARAMETERS, entry["spread"]["mean"]))
        entry["law_covs"] = {name: law_cov(law, device, means[name]) for name, law in chosen.items()}
        entry["laws_used"] = {name: law_label(law) for name, law in chosen.items()}
        entry["predicted"]["area_law"] = area_law_prediction(entry, entry["law_covs"])
        entry["worst"]["area_law"] = worst(entry["predicted"]["area_law"], entry["monte_carlo"], entry["vg"])
    return gathered, stats, laws


def nominal_ceff(result):
    return {kind: values["capacitance"] for kind, values in result["ceff"].items()}


def run(study, build="build", project=devices.ROOT):
    """Run the samples of the study, extract them and write the mismatch model."""
    corner = study.corner
    ceff = nominal_ceff(devices.load(build, study.result))
    seeds = range(study.data["mismatch"]["seed_base"], study.data["mismatch"]["seed_base"]
                  + study.data["mismatch"]["samples"])
    names = devices.instance_names(study.devices)
    outputs = [f"{name}.txt" for name in devices.SWEEPS]
    runner = Runner(build, "mismatch", compress=True)

    def progress(done, total, label):
        if done == total or done % max(1, total // 10) == 0:
            print(f"mismatch: {done} of {total} runs done ({label})", flush=True)

    # samples, then the nominal deck at three phases of the coarse grid
    print(f"mismatch: {len(seeds)} samples of {len(study.devices)} devices from seed {seeds[0]} "
          f"on {runner.jobs} workers", flush=True)
    jobs = [(sample_deck(study, seed, project), outputs, f"{study.result}-sample-{seed}", seed, names)
            for seed in seeds]
    jobs += [(phase_deck(study, phase, project), outputs, f"{study.result}-phase-{phase:g}", None, names)
             for phase in (0.0,) + PHASES]
    for path in (result_path(build, study.result), model_path(build, study.result)):
        store.remove(path)
    records = runner.map(jobs, progress)
    samples, phases = records[:len(seeds)], records[len(seeds):]

    print("mismatch: extracting every sample", flush=True)
    gathered, stats, laws = analyse(study, samples, ceff)
    floor = floors(study, phases, ceff)

    # nominal sweep run on as far as the draws read it, then the corrected form
    drawn = model_draws(stats)
    stop = sweep_end(study, stats, drawn, nominal_curves(study, phases[0], ceff))
    print(f"mismatch: {corrected.DRAWS} draws of each size from numpy seed {corrected.SEED} read the nominal "
          f"curves up to {stop - corrected.MARGIN:.3f} V, so the nominal sweep runs on to {stop:.2f} V", flush=True)
    extended = (extended_deck(study, stop, project), outputs, f"{study.result}-extended", None, names)
    nominal = runner.map([extended])[0]
    corrected_forms(study, stats, nominal_curves(study, nominal, ceff), ceff, drawn)

    # intervals at the checked steps, which predict does not redo
    print(f"mismatch: intervals at the checked steps from {RESAMPLES} resamples of the samples", flush=True)
    for device in study.devices:
        try:
            stats[device.name]["intervals"] = intervals(study, gathered[device.name], stats[device.name])
        except (ValueError, extract.ExtractError) as error:
            raise extract.ExtractError(f"{device.name}: sampling interval: {error}") from None

    # stage result, with the kept sweeps named for the predict bench
    kept = [str(runner.result_path(job[0], job[2]).relative_to(build)) for job in jobs[:len(seeds)]]
    result = {"corner": corner, "kit": study.kit, "result": study.result, "study": str(study.path),
              "run": {"command": "axmis mismatch", "commit": devices.commit(), "seed_base": seeds[0],
                      "samples": len(seeds)},
              "samples": kept, "nominal": str(runner.result_path(extended[0], extended[2]).relative_to(build)),
              "corrected": {"draws": corrected.DRAWS, "seed": corrected.SEED, "margin": corrected.MARGIN,
                            "sweep_stop": stop},
              "floors": floor, "laws": laws,
              "sizes": {name: summary(entry) for name, entry in stats.items()},
              "resampling": {"resamples": RESAMPLES, "seed": RESAMPLE_SEED},
              "per_sample": {name: per_sample(data) for name, data in gathered.items()}}
    store.write(result_path(build, study.result), result)
    model = write_model(study, build, stats, laws, result["run"], result["corrected"])
    write_device_mc_deck(study, stats, project)
    if pending.replace_rows(Path(project) / pending.LIST, miss_key(study.result), misses(result)):
        print(f"mismatch: wrote the misses of this run into {pending.LIST}", flush=True)
    for device in study.devices:
        entry = result["sizes"][device.name]
        if "corrected" in entry["worst"]:
            error, at = entry["worst"]["corrected"]
            closing = f"corrected {error:+.1%} at {at:.2f} V"
        else:
            closing = f"no corrected form ({entry['failed']['corrected']})"
        print(f"mismatch: {device.name:18s} CoV Vth0 {entry['cov']['vth0']:.4f} DIBL {entry['cov']['dibl']:.4f} "
              f"r_c {entry['cov']['rc']:.4f}  worst full {entry['worst']['full'][0]:+.1%} at "
              f"{entry['worst']['full'][1]:.2f} V, {closing}", flush=True)
    print(f"mismatch: {len(model['sigma_id'])} of {len(stats)} sizes in the sigma_ID model, "
          f"{len(model['sigma_id_corrected'])} in the corrected model, "
          f"{sum(law['written'] for law in laws)} of {len(laws)} laws written", flush=True)
    shared = [flag for entry in result["sizes"].values() for flag in overlaps(entry)]
    print(f"mismatch: the intervals of the full prediction and Monte Carlo overlap at {sum(shared)} of "
          f"{len(shared)} checked steps", flush=True)
    return result


def per_sample(data):
    """Vth0, DIBL and r_c of one size in every sample, with the draws that ngspice read back where the kit has
    several."""
    kept = {parameter: data[parameter].tolist() for parameter in PARAMETERS}
    if "draws" in data:
        kept["draws"] = {name: values.tolist() for name, values in data["draws"].items()}
    return kept


def summary(entry):
    """The figures of one size as plain lists, for JSON."""
    spread = entry["spread"]
    return {"vg": entry["vg"].tolist(), "monte_carlo": entry["monte_carlo"].tolist(),
            "predicted": {form: values.tolist() for form, values in entry["predicted"].items()},
            "worst": {form: list(value) for form, value in entry["worst"].items()},
            "split": {name: values.tolist() for name, values in entry["split"].items()},
            "sens": entry["sens"].tolist(), "rc_vg": entry["rc_vg"].tolist(),
            "mean": dict(zip(PARAMETERS, spread["mean"].tolist())),
            "sd": dict(zip(PARAMETERS, spread["sd"].tolist())),
            "cov": dict(zip(PARAMETERS, spread["cov"].tolist())),
            "correlation": spread["correlation"].tolist(),
            "law_covs": entry.get("law_covs"), "laws_used": entry.get("laws_used"), "checked": entry["checked"],
            "failed": entry.get("failed", {}), "intervals": entry.get("intervals"), "draws": entry.get("draws")}


def write_model(study, build, stats, laws, run, settings=None):
    """build/mismatch/model_CORNER.json: every size's statistics, the written laws, the sigma_ID model and
    the corrected model."""
    sizes = {}
    sigma_id = {}
    sigma_id_corrected = {}
    for device in study.devices:
        entry = stats[device.name]
        spread = entry["spread"]
        sizes[device.name] = {"kind": device.kind, "width": device.width, "length": device.length,
                              "mean": dict(zip(PARAMETERS, spread["mean"].tolist())),
                              "cov": dict(zip(PARAMETERS, spread["cov"].tolist())),
                              "correlation": spread["correlation"].tolist()}
        error, at = entry["worst"]["full"]
        if abs(error) <= spec.BOUND:
            sigma_id[device.name] = {"vg": entry["vg"].tolist(), "sigma_id": entry["predicted"]["full"].tolist(),
                                     "worst_error": error, "at": at}
        if "corrected" in entry["worst"] and abs(entry["worst"]["corrected"][0]) <= spec.BOUND:
            error, at = entry["worst"]["corrected"]
            sigma_id_corrected[device.name] = {"vg": entry["vg"].tolist(),
                                               "sigma_id": entry["predicted"]["corrected"].tolist(),
                                               "worst_error": error, "at": at}
    model = {"corner": study.corner, "kit": study.kit, "result": study.result, "run": run,
             "parameters": list(PARAMETERS), "sizes": sizes, "laws": [law for law in laws if law["written"]],
             "sigma_id": sigma_id, "sigma_id_corrected": sigma_id_corrected, "corrected": settings,
             "sigma_id_intervals": {"resamples": RESAMPLES, "seed": RESAMPLE_SEED,
                                    "sizes": {name: entry["intervals"] for name, entry in stats.items()}}}
    store.write(model_path(build, study.result), model)
    return model


# Misses for the pending list

def misses(result):
    """Pending rows of the sizes and laws that missed, with their errors and the run."""
    run = f"axmis mismatch, {result['run']['samples']} samples from seed {result['run']['seed_base']}"
    corner = result["result"]
    rows = []
    for size, entry in result["sizes"].items():
        error, at = entry["worst"]["full"]
        if abs(error) > spec.BOUND:
            rows.append((f"miss:sigma_id/{corner}/{size}", f"full prediction off by {error:+.1%} at VG = {at:.2f} V "
                                                           f"against the project's Monte Carlo, {run}"))
    for size, entry in result["sizes"].items():
        key = f"miss:sigma_id_corrected/{corner}/{size}"
        if "corrected" not in entry["worst"]:
            rows.append((key, f"corrected prediction not made ({entry['failed']['corrected']}), {run}"))
            continue
        error, at = entry["worst"]["corrected"]
        if abs(error) > spec.BOUND:
            rows.append((key, f"corrected prediction off by {error:+.1%} at VG = {at:.2f} V against the project's "
                              f"Monte Carlo, {run}"))
    keyed = {}
    for law in result["laws"]:
        keyed.setdefault((law["kind"], law["parameter"]), []).append(law)
    for (kind, parameter), laws in keyed.items():
        if any(law["written"] for law in laws):
            continue
        errors = "; ".join(f"{law_label(law)} not fitted ({law['failed']})" if "failed" in law
                           else f"{law_label(law)} worst {law['worst'][1]:+.1%} at {law['worst'][0]}" for law in laws)
        rows.append((f"miss:area_law/{corner}/{kind}/{parameter}",
                     f"no law within {spec.BOUND:.0%} at every size: {errors}, {run}"))
    return rows


def miss_key(result):
    """Pattern of the keys that the stage writes for one corner, so it replaces that corner's rows alone."""
    return rf"miss:(sigma_id|sigma_id_corrected|area_law)/{result}/"


# Deck of signoff's Monte Carlo

def device_mc_path(study, project=devices.ROOT):
    return Path(project) / "decks" / "generated" / f"device_mc_{study.result}.sp"


def device_mc_deck(study, checked):
    """Idsat of every size at its three checked gate steps, as signoff's bench device_mc runs it.

    checked maps each device name to its three gate voltages.
    """
    lines = ["* Idsat of every size at three gate steps for signoff's Monte Carlo",
             f"* Generated by axmis mismatch for {study.result} from the study and the checked steps of its own "
             "Monte Carlo.",
             "* Edit the study, not this file.",
             f".param vdd={study.corner['vdd']:g}",
             "Vdn dn 0 {vdd}",
             "Vdp dp 0 {-vdd}"]
    handles = kit.kit_info(study.kit)["handles"]
    for index, device in enumerate(study.devices, start=1):
        first = checked[device.name][0]
        size = f"w={device.width:g} l={device.length:g}"
        if device.kind == "nfet":
            lines += [f"Vg{index} g{index} 0 {first:.3f}", f"Vm{index} dn d{index} 0",
                      f"X{index} d{index} g{index} 0 0 {handles['nfet']} {size}"]
        else:
            lines += [f"Vg{index} h{index} 0 {first:.3f}", f"E{index} g{index} 0 h{index} 0 -1",
                      f"Vm{index} d{index} dp 0", f"X{index} d{index} g{index} 0 0 {handles['pfet']} {size}"]
    lines += [".control", "set noaskquit"]
    for step in range(3):
        lines.append(f"* step {step + 1}")
        for index, device in enumerate(study.devices, start=1):
            lines.append(f"alter Vg{index} dc = {checked[device.name][step]:.3f}")
        lines.append("op")
        for index, device in enumerate(study.devices, start=1):
            lines.append(f"let idsat_{figure_name(device.name)}_s{step + 1} = i(vm{index})")
            lines.append(f"print idsat_{figure_name(device.name)}_s{step + 1}")
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def write_device_mc_deck(study, stats, project):
    """Write the corner's device_mc deck where the checked steps or the sizes changed, and say so."""
    checked = {name: [float(entry["vg"][index]) for index in entry["checked"]] for name, entry in stats.items()}
    text = device_mc_deck(study, checked)
    path = device_mc_path(study, project)
    if not path.is_file() or path.read_text() != text:
        path.parent.mkdir(parents=True, exist_ok=True)
        path.write_text(text)
        print(f"mismatch: wrote {path.relative_to(project)} with the checked steps of this run", flush=True)
    return checked
