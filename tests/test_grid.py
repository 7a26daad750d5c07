"""Strike breakpoint grid"""

import numpy as np
import pytest

from axmis.strike import breakpoints, largest_step, pwl_source, run_end

PS = 1e-12


def spacings(times, begin, end):
    """Distinct spacings in ps of the grid times from begin to end."""
    times = np.array(times)
    inside = times[(times >= begin - 1e-18) & (times <= end + 1e-18)]
    return sorted({round(float(step) / PS, 3) for step in np.diff(inside)})


def test_grid_at_the_defaults():
    times = breakpoints(5 * PS, 50 * PS, 100 * PS, 1500 * PS)
    print(f"default grid: {len(times)} times, spacings {spacings(times, 0, 1500 * PS)} ps")
    assert times[0] == 0 and times[-1] == pytest.approx(600 * PS, rel=1e-12)
    assert np.all(np.diff(times) > 0)
    assert spacings(times, 0, 100 * PS) == [25.0]
    assert spacings(times, 100 * PS, 125 * PS) == [2.5]
    assert spacings(times, 125 * PS, 300 * PS) == [5.0]
    assert spacings(times, 300 * PS, 600 * PS) == [16.667]


def test_grid_ends_with_the_tail_of_the_strike():
    # the grid stops 10 tau_f after the start, and a run that stops earlier cuts it there
    for stop, end in ((1500 * PS, 600 * PS), (3000 * PS, 600 * PS), (450 * PS, 450 * PS)):
        times = breakpoints(5 * PS, 50 * PS, 100 * PS, stop)
        print(f"run to {stop / PS:g} ps: grid of {len(times)} times ends at {times[-1] / PS:g} ps")
        assert times[-1] == pytest.approx(end, rel=1e-12)


def test_grid_after_the_rise_follows_tau_fall():
    # at 2/200 ps a spacing of tau_r after the rise would put about 500 breakpoints in the run, and tau_f/20
    # puts about 110
    stop = run_end(200 * PS, 100 * PS, 1.5e-9, 0.5e-9)
    times = breakpoints(2 * PS, 200 * PS, 100 * PS, stop)
    steps = np.diff(times) / PS
    print(f"2/200 ps grid to {stop * 1e9:g} ns: {len(times)} times, spacings {spacings(times, 0, stop)} ps")
    assert stop == pytest.approx(2.6e-9)
    assert spacings(times, 100 * PS, 110 * PS) == [1.0]
    assert spacings(times, 110 * PS, 900 * PS) == [10.0]
    assert spacings(times, 900 * PS, 2100 * PS) == [66.667]
    assert steps.max() <= largest_step(2 * PS, 200 * PS) / PS * (1 + 1e-9)
    assert len(times) < 150


@pytest.mark.parametrize("tau_fall, expected", [(50 * PS, 1.5e-9), (300 * PS, 3.6e-9)])
def test_run_end_leaves_ten_tau_fall_before_the_window(tau_fall, expected):
    stop = run_end(tau_fall, 100 * PS, 1.5e-9, 0.5e-9)
    print(f"tau_f {tau_fall / PS:g} ps: run ends at {stop * 1e9:g} ns")
    assert stop == pytest.approx(expected)


def test_grid_source_toggles_at_every_time():
    times = breakpoints(5 * PS, 50 * PS, 100 * PS, 1500 * PS)
    text = pwl_source(times)
    values = text[text.index("(") + 1:text.rindex(")")].replace("\n+", " ").split()
    print(f"grid source: {len(text.splitlines())} lines, {len(values) // 2} corners")
    assert text.startswith("Vgrid grid 0 PWL(") and text.endswith(")\n")
    assert [float(value[:-1]) * PS for value in values[0::2]] == pytest.approx(times, abs=1e-16)
    assert values[1::2] == [str(index % 2) for index in range(len(times))]
    assert pwl_source(()) == ""
