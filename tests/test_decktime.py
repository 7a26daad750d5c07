"""Deck time tests"""

import statistics

import pytest

from axmis import decktime, store, study
from axmis.study import StudyError


def stored(load=(0.4, 1.0), library_seeds=(100001,)):
    """A deck-time result of three seeds with unequal times."""
    seeds = [100001, 100002, 100003]
    result = {"seeds": seeds, "library_seeds": list(library_seeds), "devices": 16, "first_device": "nfet_w0.42_l0.15",
              "sample_seconds": [0.45, 0.41, 0.43], "library_seconds": [92.0, 96.0][:len(library_seeds)],
              "load": list(load), "cores": [7],
              "run": {"command": "axmis deck-time --samples 3 --library-samples 1", "commit": "abc1234"}}
    result.update(decktime.summary(result["sample_seconds"], result["library_seconds"],
                                   [2e-10] * len(library_seeds)))
    return result


def test_sample_median_with_one_library_seed(tmp_path, study_copy):
    # Cut the study to one device, so the test costs two sample decks and one .lib deck
    path = study_copy(tmp_path, [("nfet", 0.42, 0.15)])
    result = decktime.measure(study.load(path), tmp_path / "build", samples=2, library_samples=1)
    text = decktime.markdown(result)
    print(text)

    assert result["devices"] == 1 and result["seeds"] == [100001, 100002]
    assert result["library_seeds"] == [100001] and len(result["library_seconds"]) == 1
    assert result["sample_median"] == pytest.approx(statistics.median(result["sample_seconds"]), rel=1e-12)
    assert result["library_median"] > result["sample_median"]
    assert result["idsat_difference"] <= 1e-9
    assert "| 100002 |" in text and text.count("not run") == 1


@pytest.mark.parametrize("samples, library_samples", [(2, 3), (2, 0), (0, 1), (2, "1"), (True, 1), (2, 1.0)])
def test_counts_past_their_limits_fail(samples, library_samples):
    with pytest.raises(StudyError):
        decktime.check_counts(samples, library_samples)


@pytest.mark.parametrize("samples, library_samples", [(2, 2), (2, 1), (1, 1)])
def test_counts_at_their_limits_pass(samples, library_samples):
    decktime.check_counts(samples, library_samples)


@pytest.mark.parametrize("order", [1, -1])
def test_summary_picks_median_least_greatest_and_worst(order):
    figures = decktime.summary([0.45, 0.41, 0.43, 0.60][::order], [80.0, 100.0][::order], [3e-10, 1e-10][::order])
    print(figures)
    assert figures["sample_median"] == pytest.approx(0.44)
    assert figures["sample_least"] == 0.41 and figures["sample_greatest"] == 0.60
    assert figures["library_median"] == pytest.approx(90.0)
    assert figures["ratio"] == pytest.approx(90.0 / 0.44)
    assert figures["idsat_difference"] == 3e-10


@pytest.mark.parametrize("sample_seconds, library_seconds, differences",
                         [([], [90.0], [1e-10]), ([0.4], [], []), ([0.4], [90.0], [])])
def test_summary_without_a_time_fails(sample_seconds, library_seconds, differences):
    with pytest.raises(ValueError):
        decktime.summary(sample_seconds, library_seconds, differences)


@pytest.mark.parametrize("load, busy", [((0.4, 2.0), False), ((0.4, 2.01), True), ((2.01, 0.4), True)])
def test_load_just_past_busy_is_named(load, busy):
    text = decktime.markdown(stored(load))
    print(text)
    assert ("so other work shared its cores" in text) == busy
    assert "median wall time over the 3 seeds from 100001 is 0.430 s (least 0.410 s, greatest 0.450 s)" in text
    assert "| Median | 0.430 | 92.00 |" in text and "on core 7" in text


def test_several_library_seeds_give_their_median():
    text = decktime.markdown(stored(library_seeds=(100001, 100002)))
    assert "The first 2 seeds were also run" in text and "a median of 94.00 s" in text
    assert "| 100002 | 0.410 | 96.00 |" in text and "| 100003 | 0.430 | not run |" in text


def test_stored_result_without_a_figure_fails(tmp_path):
    path = tmp_path / "decktime.json"
    store.write(path, stored())
    assert decktime.load(path)["sample_median"] == pytest.approx(0.43)

    # Drop a figure, then garble the file
    partial = stored()
    del partial["sample_median"]
    store.write(path, partial)
    with pytest.raises(store.StoreError, match="no sample_median.*run 'axmis deck-time' again"):
        decktime.load(path)
    path.write_text("{not json")
    with pytest.raises(store.StoreError, match="not JSON"):
        decktime.load(path)
