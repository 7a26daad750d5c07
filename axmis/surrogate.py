"""Surrogate stage"""

from pathlib import Path

import numpy as np

from axmis import cellmc, devices, drawmap, kit, mapfeatures, pending, propagate, resample, spec, store, strike
from axmis.evaluation import model_path
from axmis.regression import (PARAMETERS, attribution_ratio, choose_degree, coefficients, draw, evaluate, fit,
                              predicted_sigma, replay_ratio, split_by_parameter, split_by_transistor,
                              split_samples)
from axmis.study import Device

DRAWS = 20000
DRAW_SEED = 1

# Resampling for the intervals of sigma_Qcrit. A resample of the mismatch samples draws and evaluates
# the surrogate afresh, so it takes fewer resamples and draws than the cheap Monte Carlo interval.
RESAMPLES = 200
RESAMPLE_DRAWS = 4000
MONTE_CARLO_RESAMPLES = 1000
RESAMPLE_SEED = 1


def miss_key(result):
    """Pattern of the keys that the stage writes for one corner: a case left out whole, and a predicted sigma_Qcrit
    left out while the case's regression is written."""
    return rf"miss:(surrogate|sigma_qcrit)/{result}/"


def result_path(build, result):
    return Path(build) / "surrogate" / f"{result}.json"


def load(build, result):
    return store.load(result_path(build, result), "surrogate results", "axmis surrogate")


def check_same_run(made, cell_result, path, cell_path):
    """A surrogate result or model is taken only with the cell Monte Carlo that made it, by its checksum."""
    try:
        checksum = made["run"]["cell_checksum"]
    except (KeyError, TypeError):
        raise store.StoreError(f"{path}: names no cell Monte Carlo that made it; run 'axmis surrogate' again") \
            from None
    if checksum != store.checksum(cell_result):
        raise store.StoreError(f"{path}: made from another cell Monte Carlo than {cell_path}; "
                               "run 'axmis surrogate' again")


def keeps_sigma(entry, name, path):
    """Whether a case of the written model carries its predicted sigma_Qcrit, which a model that does not say
    is refused."""
    value = entry.get("sigma_written") if isinstance(entry, dict) else None
    if not isinstance(value, bool):
        raise store.StoreError(f"{path}: {name} does not say whether its predicted sigma_Qcrit is written; "
                               "run 'axmis surrogate' again")
    return value


def case_transistors(case, project=devices.ROOT):
    """(instance, size name) of every transistor of a case, in feature order."""
    return [(instance, Device(kind, width, length).name)
            for instance, kind, width, length in strike.transistors(case.cell, project)]


def feature_names(transistors):
    return [f"{parameter}_{instance}" for instance, _ in transistors for parameter in PARAMETERS]


def feature_rows(table, transistors, delvto_rows):
    """Features of each row of delvto values by instance, from the delvto tables."""
    return np.array([cellmc.feature_row(table, transistors, delvto) for delvto in delvto_rows])


def shifted_rows(table, transistors):
    """The nominal row and, for each transistor, the row with its delvto at +2 kit sigma."""
    nominal = {instance: 0.0 for instance, _ in transistors}
    rows = [nominal]
    for instance, size in transistors:
        rows.append(dict(nominal, **{instance: spec.ATTRIBUTION_SIGMAS * table[size]["kit_sigma"]}))
    return feature_rows(table, transistors, rows)


def judge(coefficients, case_data):
    """Replay ratios on the unseen samples and attribution ratios of one fitted surrogate."""
    replay = replay_ratio(evaluate(coefficients, case_data["unseen"]), case_data["unseen_qcrit"])
    surrogate_changes = evaluate(coefficients, case_data["shifted"])
    changes = surrogate_changes[1:] - surrogate_changes[0]
    attribution = attribution_ratio(changes, case_data["simulated"], case_data["sigma_mc"])
    return {"replay": replay, "attribution": attribution, "surrogate_change": changes,
            "passes": bool(np.all(replay <= 1) and np.all(attribution <= 1))}


def case_inputs(study, case, cell_result, table, project):
    """Training, unseen and attribution data of one case from the cell stage's results."""
    transistors = case_transistors(case, project)
    samples = cell_result["montecarlo"]
    features = feature_rows(table, transistors, [sample["delvto"][case.name] for sample in samples])
    qcrit = np.array([sample["qcrit_fc"][case.name] for sample in samples])
    training = study.data["cells"]["training"]
    train, train_qcrit, unseen, unseen_qcrit = split_samples(features, qcrit, training)
    shifts = cell_result["attribution"][case.name]
    return {"transistors": transistors, "names": feature_names(transistors), "train": train,
            "train_qcrit": train_qcrit, "unseen": unseen, "unseen_qcrit": unseen_qcrit,
            "qcrit": qcrit, "sigma_mc": float(np.std(qcrit, ddof=1)), "mean_mc": float(np.mean(qcrit)),
            "shifted": shifted_rows(table, transistors),
            "simulated": np.array([shifts[instance]["change_fc"] for instance, _ in transistors])}


def fit_case(data):
    """The surrogate of one case at the degree that the rule chooses, with both degrees' verdicts."""
    fitted = {}

    def check(degree):
        coefficients_ = coefficients(fit(data["train"], data["train_qcrit"], degree), data["names"])
        fitted[degree] = (coefficients_, judge(coefficients_, data))
        return fitted[degree][1]["passes"]

    degree, verdicts = choose_degree(check)
    return degree, fitted, verdicts


def predictions(coefficients_, sizes, transistors):
    """Predicted sigma_Qcrit, full and reduced, and the split of the variance by transistor."""
    full = predicted_sigma(coefficients_, draw(sizes, transistors, DRAWS, DRAW_SEED))
    reduced = predicted_sigma(coefficients_, draw(sizes, transistors, DRAWS, DRAW_SEED, correlated=False))
    split = split_by_transistor(coefficients_, sizes, transistors, DRAWS, DRAW_SEED)
    return {"full": full, "reduced": reduced, "split": split}


# Sampling intervals

def per_sample_parameters(build, result_name, model):
    """Per-sample Vth0, DIBL and r_c of every size from the mismatch run that wrote the model, and their count."""
    from axmis import mismatch

    path = mismatch.result_path(build, result_name)
    result = mismatch.load(build, result_name)
    if not isinstance(result, dict) or not isinstance(result.get("per_sample"), dict):
        raise store.StoreError(f"{path}: holds no per-sample parameters; run 'axmis mismatch' again")
    if result.get("run") != model.get("run"):
        raise store.StoreError(f"{path}: written by another run than {mismatch.model_path(build, result_name)}; "
                               "run 'axmis mismatch' again")

    # Check every size's table of samples
    counts = set()
    for name, values in result["per_sample"].items():
        try:
            missing = [parameter for parameter in PARAMETERS if parameter not in values]
            if missing:
                raise ValueError(f"no {', '.join(missing)}")
            arrays = [propagate.finite_array(values[parameter], parameter) for parameter in PARAMETERS]
            propagate.same_length(arrays, PARAMETERS)
        except (TypeError, ValueError) as error:
            raise store.StoreError(f"{path}: per-sample parameters of {name}: {error}; "
                                   "run 'axmis mismatch' again") from None
        counts.add(len(arrays[0]))
    if len(counts) != 1:
        raise store.StoreError(f"{path}: the sizes hold {', '.join(map(str, sorted(counts))) or 'no'} samples; "
                               "run 'axmis mismatch' again")
    return result["per_sample"], counts.pop()


def size_statistics(parameters, names):
    """Means, CoVs and correlation of each size in the mismatch model's form, from (samples, sizes, 3)."""
    sizes = {}
    for index, name in enumerate(names):
        spread = propagate.spreads(*parameters[:, index, :].T)
        sizes[name] = {"mean": dict(zip(PARAMETERS, spread["mean"])), "cov": dict(zip(PARAMETERS, spread["cov"])),
                       "correlation": spread["correlation"]}
    return sizes


def sigma_intervals(coefficients_, transistors, per_sample, qcrit):
    """95% intervals of the predicted sigma_Qcrit, from resamples of the mismatch samples, and of the Monte
    Carlo sigma_Qcrit, from resamples of the cell samples."""
    names = sorted({size for _, size in transistors})
    missing = [name for name in names if name not in per_sample]
    if missing:
        raise ValueError(f"the mismatch samples hold no {', '.join(missing)}")
    parameters = np.stack([np.column_stack([per_sample[name][parameter] for parameter in PARAMETERS])
                           for name in names], axis=1)

    def predicted(parameters):
        draws = draw(size_statistics(parameters, names), transistors, RESAMPLE_DRAWS, DRAW_SEED)
        return predicted_sigma(coefficients_, draws)

    def monte_carlo(qcrit):
        return np.std(qcrit, ddof=1)

    return {"predicted": list(resample.interval({"parameters": parameters}, predicted, RESAMPLES, RESAMPLE_SEED)),
            "monte_carlo": list(resample.interval({"qcrit": qcrit}, monte_carlo, MONTE_CARLO_RESAMPLES,
                                                  RESAMPLE_SEED))}


def signoff_misses(result_name, every, project=devices.ROOT):
    """Cases whose prediction missed signoff's goal, as signoff/pending lists them (miss:signoff/RESULT/CASE).

    signoff's Monte Carlo runs after the stage, so its verdict comes back through the pending list. The case's
    regression is still written, and only its predicted sigma_Qcrit stays out of the written model until the row
    is removed.
    """
    prefix = f"miss:signoff/{result_name}/"
    found = {key[len(prefix):]: reason for key, reason in pending.read_rows(Path(project) / pending.LIST)
             if key.startswith(prefix)}
    unknown = sorted(set(found) - {case.name for case in every})
    if unknown:
        raise pending.PendingError(f"{pending.LIST}: {prefix}{unknown[0]} names no case of the strike deck")
    return found


def judged_case(case, data, predict, per_sample, left_out, samples):
    """Fit one case, judge it and predict its sigma_Qcrit: the case's entry of the result, and its entry of the
    written model where its regression is written (None otherwise).

    The regression and the predicted sigma_Qcrit are judged apart. A regression that passes replay and
    attribution is written even where its predicted sigma_Qcrit misses, so that its rows stay binding, and the
    entry then says that predict must print no sigma_Qcrit of the case.
    """
    degree, fitted, verdicts = fit_case(data)
    chosen, verdict = fitted[degree]
    predicted = predict(chosen)
    sigma_error = predicted["full"] / data["sigma_mc"] - 1
    written_case = verdict["passes"]
    sigma_written = written_case and abs(sigma_error) <= spec.BOUND and case.name not in left_out
    try:
        intervals = sigma_intervals(chosen, data["transistors"], per_sample, data["qcrit"])
    except ValueError as error:
        raise ValueError(f"{case.name}: sigma_Qcrit interval: {error}") from None
    entry = {
        "degree": degree, "verdicts": {str(key): value for key, value in verdicts.items()},
        "alpha": chosen["alpha"], "transistors": data["transistors"], "sigma_mc": data["sigma_mc"],
        "mean_mc": data["mean_mc"], "predicted": predicted,
        "unseen_qcrit": data["unseen_qcrit"].tolist(),
        "unseen_predicted": evaluate(chosen, data["unseen"]).tolist(),
        "replay": verdict["replay"].tolist(), "attribution": verdict["attribution"].tolist(),
        "surrogate_change": verdict["surrogate_change"].tolist(), "simulated_change": data["simulated"].tolist(),
        "degrees": {str(key): {"worst_replay": float(np.max(value[1]["replay"])),
                               "worst_attribution": float(np.max(value[1]["attribution"]))}
                    for key, value in fitted.items()},
        "sigma_error": sigma_error, "written": written_case, "sigma_written": sigma_written,
        "signoff_miss": left_out.get(case.name),
        "intervals": {name: [float(value) for value in pair] for name, pair in intervals.items()}}
    print(f"surrogate: {case.name:10s} degree {degree}, worst replay {np.max(verdict['replay']):.3f}, worst "
          f"attribution {np.max(verdict['attribution']):.3f}, sigma_Qcrit {predicted['full']:.4f} fC predicted "
          f"(reduced {predicted['reduced']:.4f}) against {data['sigma_mc']:.4f} fC of {samples} samples "
          f"({sigma_error:+.1%})", flush=True)
    low, high = intervals["predicted"]
    low_mc, high_mc = intervals["monte_carlo"]
    print(f"surrogate: {case.name:10s} 95% intervals {low:.4f} to {high:.4f} fC predicted, {low_mc:.4f} to "
          f"{high_mc:.4f} fC of Monte Carlo", flush=True)
    if written_case and not sigma_written:
        print(f"surrogate: {case.name:10s} regression written without its predicted sigma_Qcrit", flush=True)
    model_entry = {"transistors": data["transistors"], "coefficients": chosen, "sigma_written": sigma_written}
    return entry, (model_entry if written_case else None)


def run(study, build="build", project=devices.ROOT):
    """Fit each case's surrogate, hold it against replay and attribution, and predict sigma_Qcrit."""
    from axmis import mismatch

    if tuple(kit.kit_info(study.kit)["draws"]) == drawmap.DRAWS:
        return run_maps(study, build, project)

    result_name = study.result
    cell_result = cellmc.load(build, result_name)
    table = cellmc.load_table(build, result_name)
    model = store.load(mismatch.model_path(build, result_name), "mismatch model", "axmis mismatch")
    per_sample, mismatch_samples = per_sample_parameters(build, result_name, model)
    every = strike.cases(project)
    left_out = signoff_misses(result_name, every, project)
    for path in (result_path(build, result_name), model_path(build, result_name)):
        store.remove(path)

    entries, written = {}, {}
    for case in every:
        data = case_inputs(study, case, cell_result, table, project)
        entries[case.name], model_entry = judged_case(case, data, lambda chosen: predictions(
            chosen, model["sizes"], data["transistors"]), per_sample, left_out, len(cell_result["montecarlo"]))
        if model_entry:
            written[case.name] = model_entry

    run_info = {"command": "axmis surrogate", "commit": devices.commit(), "cell_run": cell_result["run"],
                "cell_checksum": store.checksum(cell_result)}
    result = {"corner": study.corner, "kit": study.kit, "result": result_name, "run": run_info,
              "training": study.data["cells"]["training"], "draws": DRAWS, "draw_seed": DRAW_SEED, "cases": entries,
              "resampling": {"resamples": RESAMPLES, "draws": RESAMPLE_DRAWS, "seed": RESAMPLE_SEED,
                             "monte_carlo_resamples": MONTE_CARLO_RESAMPLES, "mismatch_run": model["run"],
                             "mismatch_samples": mismatch_samples}}
    store.write(result_path(build, result_name), result)
    store.write(model_path(build, result_name), {"run": run_info, "cases": written})
    if pending.replace_rows(Path(project) / pending.LIST, miss_key(result_name), misses(result)):
        print(f"surrogate: wrote the misses of this run into {pending.LIST}", flush=True)
    report_written(written, entries)
    return result


def report_written(written, entries):
    sigmas = sum(1 for entry in written.values() if entry["sigma_written"])
    print(f"surrogate: {len(written)} of {len(entries)} cases in the written model, {sigmas} of them with their "
          "predicted sigma_Qcrit", flush=True)


def sigma_missed(entry):
    """A written regression whose predicted sigma_Qcrit missed the project's own Monte Carlo."""
    return entry["written"] and abs(entry["sigma_error"]) > spec.BOUND


def misses(result):
    """Pending rows of the stage's own verdicts. A miss of signoff's goal has its own row, which the stage reads
    and never writes."""
    rows = []
    for name, entry in result["cases"].items():
        if entry.get("failed"):
            rows.append((f"miss:surrogate/{result['result']}/{name}",
                         f"{entry['failed']}, so the case has no surrogate and is left out of the written model, "
                         f"{entry['stage']}"))
        elif not entry["written"]:
            worst = entry["degrees"][str(entry["degree"])]
            reason = (f"degree {entry['degree']} surrogate: worst replay ratio {worst['worst_replay']:.2f} and worst "
                      f"attribution ratio {worst['worst_attribution']:.2f} (at most 1), predicted sigma_Qcrit "
                      f"{entry['sigma_error']:+.1%} against the project's Monte Carlo (at most {spec.BOUND:.0%}), "
                      "so the case is left out of the written model, axmis surrogate")
            rows.append((f"miss:surrogate/{result['result']}/{name}", reason))
        elif sigma_missed(entry):
            samples = result["training"] + len(entry["unseen_qcrit"])
            reason = (f"predicted sigma_Qcrit {entry['predicted']['full']:.4f} fC lies {entry['sigma_error']:+.1%} "
                      f"from the project's Monte Carlo of {samples} samples ({entry['sigma_mc']:.4f} fC) against at "
                      f"most {spec.BOUND:.0%}, so the predicted sigma_Qcrit is left out of the written model, "
                      "axmis surrogate")
            rows.append((f"miss:sigma_qcrit/{result['result']}/{name}", reason))
    return rows


# Kits of several draws, through the draw maps

def map_attribution(maps, transistors, cell_result, case_name):
    """Features of the nominal row and of each shifted draw, the simulated Qcrit changes, and a label of each
    shift (delvto of every transistor, then factuo of every transistor)."""
    shifts, simulated, labels = [], [], []
    for draw in cellmc.ATTRIBUTION_DRAWS:
        found = cell_result["attribution"][draw][case_name]
        for instance, _ in transistors:
            shifts.append((instance, draw, found[instance][draw]))
            simulated.append(found[instance]["change_fc"])
            labels.append(f"{draw} {instance}")
    shifted = mapfeatures.features(maps, transistors, mapfeatures.shifted_draws(maps, transistors, shifts),
                                   case_name)
    return shifted, np.array(simulated, float), labels


def map_case_inputs(study, case, cell_result, maps, project=devices.ROOT):
    """Training, unseen and attribution data of one latch case, its features read through the draw maps."""
    transistors = cellmc.map_transistors(case, project, study.kit)
    samples = cell_result["montecarlo"]
    draws = {instance: {name: np.array([sample["draws"][case.name][instance][name] for sample in samples])
                        for name in drawmap.DRAWS} for instance, _ in transistors}
    features = mapfeatures.features(maps, transistors, draws, case.name)
    qcrit = np.array([sample["qcrit_fc"][case.name] for sample in samples])
    train, train_qcrit, unseen, unseen_qcrit = split_samples(features, qcrit, study.data["cells"]["training"])
    shifted, simulated, labels = map_attribution(maps, transistors, cell_result, case.name)
    return {"transistors": transistors, "names": feature_names(transistors), "train": train,
            "train_qcrit": train_qcrit, "unseen": unseen, "unseen_qcrit": unseen_qcrit, "qcrit": qcrit,
            "sigma_mc": float(np.std(qcrit, ddof=1)), "mean_mc": float(np.mean(qcrit)), "shifted": shifted,
            "simulated": simulated, "shift_labels": labels}


def map_predictions(coefficients_, sizes, transistors):
    """Predicted sigma_Qcrit, full and reduced, and the split of the variance by transistor and by parameter."""
    found = predictions(coefficients_, sizes, transistors)
    found["split_parameters"] = split_by_parameter(coefficients_, sizes, transistors, DRAWS, DRAW_SEED)
    return found


def run_maps(study, build="build", project=devices.ROOT):
    """The surrogate of each latch case of a kit of several draws, its parameters read through the written
    draw maps at each transistor's printed draws.

    A case with a transistor whose size has no written map fails with a message and stands in the list of
    misses, and never takes a default.
    """
    from axmis import mismatch

    result_name = study.result
    cell_result = cellmc.load(build, result_name)
    maps_data = drawmap.load(build, result_name)
    maps = maps_data["maps"]
    model = store.load(mismatch.model_path(build, result_name), "mismatch model", "axmis mismatch")
    every = strike.corner_cases(study, project, latch=True)
    left_out = signoff_misses(result_name, every, project)
    for path in (result_path(build, result_name), model_path(build, result_name)):
        store.remove(path)

    entries, written = {}, {}
    failed = dict(cell_result.get("failed", {}))
    failed.update({name: message for name, message in cellmc.unmapped_cases(maps, every, project, study.kit).items()
                   if name not in failed})
    if len(failed) < len(every):
        per_sample, mismatch_samples = per_sample_parameters(build, result_name, model)
    else:
        mismatch_samples = None
    for case in every:
        if case.name in failed:
            stage = "axmis cells" if case.name in cell_result.get("failed", {}) else "axmis surrogate"
            entries[case.name] = {"failed": failed[case.name], "stage": stage, "written": False, "sigma_written": False,
                                  "transistors": cellmc.map_transistors(case, project, study.kit)}
            print(f"surrogate: {case.name:10s} fails: {failed[case.name]}", flush=True)
            continue
        data = map_case_inputs(study, case, cell_result, maps, project)
        entries[case.name], model_entry = judged_case(case, data, lambda chosen: map_predictions(
            chosen, model["sizes"], data["transistors"]), per_sample, left_out, len(cell_result["montecarlo"]))
        entries[case.name]["attribution_shifts"] = data["shift_labels"]
        if model_entry:
            written[case.name] = model_entry

    run_info = {"command": "axmis surrogate", "commit": devices.commit(), "cell_run": cell_result["run"],
                "cell_checksum": store.checksum(cell_result), "maps_checksum": store.checksum(maps)}
    result = {"corner": study.corner, "kit": study.kit, "result": result_name, "run": run_info,
              "training": study.data["cells"]["training"], "draws": DRAWS, "draw_seed": DRAW_SEED, "cases": entries,
              "maps_run": maps_data.get("run"), "written_maps": sorted(maps),
              "resampling": {"resamples": RESAMPLES, "draws": RESAMPLE_DRAWS, "seed": RESAMPLE_SEED,
                             "monte_carlo_resamples": MONTE_CARLO_RESAMPLES, "mismatch_run": model["run"],
                             "mismatch_samples": mismatch_samples}}
    store.write(result_path(build, result_name), result)
    store.write(model_path(build, result_name), {"run": run_info, "kit": study.kit, "cases": written})
    if pending.replace_rows(Path(project) / pending.LIST, miss_key(result_name), misses(result)):
        print(f"surrogate: wrote the misses of this run into {pending.LIST}", flush=True)
    report_written(written, entries)
    return result
