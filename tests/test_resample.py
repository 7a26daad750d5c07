"""Resampled intervals"""

import numpy as np
import pytest
from conftest import ROOT
from scipy.stats import chi2

from axmis import mismatch, resample, study as studies

SAMPLES = 200
SIGMA = 0.02


def standard_deviation(values):
    return np.std(values, ddof=1)


def made_size(samples=SAMPLES, seed=3):
    """Per-sample parameters of one nfet whose Vth0, DIBL, r_c and Idsat all follow one delvto draw."""
    generator = np.random.default_rng(seed)
    vg = np.round(np.arange(-0.3, 1.8001, 0.01), 6)
    delvto = generator.normal(0.0, SIGMA, samples)
    vth0 = 0.7 + delvto
    dibl = 0.045 + 0.01 * delvto + generator.normal(0.0, 1e-4, samples)
    rc = 0.44 + 0.5 * delvto
    overdrive = vg[None, :] - (vth0 - dibl * 1.8)[:, None]
    idsat = np.maximum(overdrive, 1e-3) * (1 - rc[:, None]) / (1 + rc[:, None])
    rc_vg = np.where(overdrive >= 0.1, 0.4 + 0.005 / np.maximum(overdrive, 0.1) + 0.5 * delvto[:, None], np.nan)
    return {"vth0": vth0, "dibl": dibl, "rc": rc, "vg": vg, "idsat": idsat, "rc_vg": rc_vg}


# Against the analytic interval

def test_sd_interval_against_chi_square():
    # The SD of n normal samples has the 95% interval s sqrt((n - 1) / chi2) with chi2 at 97.5% and 2.5% of
    # n - 1 degrees of freedom, 0.911 s to 1.109 s at n = 200. Over eight seeds the resampled ends lay within
    # 0.03 s of it and the width within 0.89 to 1.09 of it, while an interval of twice or half the width
    # moves each end by about 0.1 s.
    values = np.random.default_rng(0).normal(0.7, SIGMA, SAMPLES)
    sd = standard_deviation(values)
    low, high = resample.interval({"values": values}, standard_deviation, 1000, 1)
    analytic = sd * np.sqrt((SAMPLES - 1) / chi2.ppf([0.975, 0.025], SAMPLES - 1))
    print(f"SD {sd:.6f}: resampled {low / sd:.4f} s to {high / sd:.4f} s, chi-square {analytic[0] / sd:.4f} s "
          f"to {analytic[1] / sd:.4f} s")
    assert abs(low - analytic[0]) < 0.04 * sd
    assert abs(high - analytic[1]) < 0.04 * sd
    assert 0.8 < (high - low) / (analytic[1] - analytic[0]) < 1.25


def test_fixed_seed_gives_the_same_interval():
    values = np.random.default_rng(4).normal(0.0, 1.0, 50)
    first = resample.interval({"values": values}, standard_deviation, 200, 7)
    again = resample.interval({"values": values}, standard_deviation, 200, 7)
    other = resample.interval({"values": values}, standard_deviation, 200, 8)
    print(f"seed 7: {first}, again {again}, seed 8: {other}")
    assert np.array_equal(first, again)
    assert not np.array_equal(first, other)


# Stage intervals

def test_sigma_id_intervals_hold_the_full_sample_values():
    study = studies.load(ROOT / "axmis.toml").at("tt")
    data = made_size()
    stats = mismatch.statistics(study, data)
    stats["checked"] = mismatch.checked_steps(study, stats)
    found = mismatch.intervals(study, data, stats)

    # the statistic on every sample is the stage's own full prediction
    columns = stats["steps"][stats["checked"]]
    whole = mismatch.full_prediction(data["vg"][columns], 1.8, data["vth0"], data["dibl"], data["rc"],
                                     data["rc_vg"][:, columns])
    assert np.array_equal(whole, stats["predicted"]["full"][stats["checked"]])

    for step, index in enumerate(stats["checked"]):
        full, monte_carlo = stats["predicted"]["full"][index], stats["monte_carlo"][index]
        (low, high), (low_mc, high_mc) = found["full"][step], found["monte_carlo"][step]
        print(f"VG {found['vg'][step]:.2f} V: full {full:.5f} in {low:.5f} to {high:.5f}, Monte Carlo "
              f"{monte_carlo:.5f} in {low_mc:.5f} to {high_mc:.5f}")
        assert found["vg"][step] == stats["vg"][index]
        assert low < full < high and low_mc < monte_carlo < high_mc
    assert mismatch.overlaps({"intervals": found}) == [True, True, True]


# Refused inputs

@pytest.mark.parametrize("samples, count, seed, message", [
    ({"values": [0.7, 0.71]}, 100, 1, "2 samples, at least 3 are needed"),
    ({"values": [0.7, np.nan, 0.72, 0.69]}, 100, 1, "values holds a value that is not finite"),
    ({"values": [0.7, 0.71, 0.72], "other": [1.0, 2.0]}, 100, 1, "sample counts differ: values 3, other 2"),
    ({"values": 0.7}, 100, 1, "values is a single number"),
    ({"values": []}, 100, 1, "values is empty"),
    ({}, 100, 1, "no samples to resample"),
    ({"values": [0.7, 0.71, 0.72]}, 39, 1, "count of resamples is 39, at least 40 is needed"),
    ({"values": [0.7, 0.71, 0.72]}, 100.0, 1, "count of resamples must be a whole number"),
    ({"values": [0.7, 0.71, 0.72]}, 100, None, "seed must be a whole number"),
], ids=["too_few", "nan", "lengths", "scalar", "empty", "nothing", "few_resamples", "float_count", "no_seed"])
def test_missing_or_garbled_input_fails(samples, count, seed, message):
    with pytest.raises(ValueError) as error:
        resample.interval(samples, lambda **arrays: 1.0, count, seed)
    print(f"refused: {error.value}")
    assert message in str(error.value)


def test_statistic_that_is_not_finite_fails():
    # a resample of one repeated value has a zero mean, so its CoV is not finite
    values = np.array([0.0, 0.0, 1.0, -1.0])
    with pytest.raises(ValueError, match=r"resample \d+ gives a statistic that is not finite") as error:
        with np.errstate(divide="ignore", invalid="ignore"):
            resample.interval({"values": values}, lambda values: np.std(values, ddof=1) / np.mean(values), 100, 1)
    print(f"refused: {error.value}")


def test_size_with_a_garbled_sample_fails():
    study = studies.load(ROOT / "axmis.toml").at("tt")
    data = made_size()
    stats = mismatch.statistics(study, data)
    stats["checked"] = mismatch.checked_steps(study, stats)
    data["idsat"][17, stats["steps"][stats["checked"][1]]] = np.nan
    with pytest.raises(ValueError, match="idsat holds a value that is not finite") as error:
        mismatch.intervals(study, data, stats)
    print(f"refused: {error.value}")


# Overlap

@pytest.mark.parametrize("first, second, expected", [
    ((1.0, 2.0), (1.5, 3.0), True),
    ((1.5, 3.0), (1.0, 2.0), True),
    ((1.0, 2.0), (2.0, 3.0), True),
    ((1.0, 2.0), (1.2, 1.3), True),
    ((1.0, 2.0), (2.0001, 3.0), False),
    ((2.0001, 3.0), (1.0, 2.0), False),
])
def test_overlap(first, second, expected):
    print(f"{first} and {second}: {resample.overlap(first, second)}")
    assert resample.overlap(first, second) is expected

