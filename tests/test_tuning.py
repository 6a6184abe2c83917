import numpy as np
import pytest

from dectile import tuning
from dectile.measure import MeasurementError

VDD = 0.7
NS = 1e-9
PS = 1e-12
RAMP = 10 * PS

WINDOWS = [(1 * NS, 5 * NS), (5 * NS, 8 * NS), (8 * NS, 11 * NS)]
SETTLE = 0.2 * NS
FREQUENCIES = [1.5e9, 2.5e9, 4.0e9]


def trapezoids(rises, falls, stop):
    """Samples of a 0 to VDD pulse train that crosses VDD / 2 exactly at the given edges."""
    points = [(0.0, 0.0), (stop, 0.0)]
    for edge in rises:
        points += [(edge - RAMP / 2, 0.0), (edge + RAMP / 2, VDD)]
    for edge in falls:
        points += [(edge - RAMP / 2, VDD), (edge + RAMP / 2, 0.0)]
    time, value = np.array(sorted(points)).T
    return time, value


def window_edges(start, stop, periods):
    """A stray pulse inside the settling time, then regular rises at the given periods.

    The high time grows by 4 % of a period from one pulse to the next, so the falling
    edges run at a period 4 % longer than the rising ones.
    """
    regular = start + 250 * PS + np.cumsum([0.0] + list(periods))
    spacing = np.r_[periods, periods[-1]]
    rises = [start + 50 * PS] + list(regular)
    falls = [start + 100 * PS] + list(regular + (0.3 + 0.04 * np.arange(regular.size)) * spacing)
    assert falls[-1] < stop - RAMP
    return rises, falls


def tap_wave(period_lists):
    rises, falls = [], []
    for (start, stop), periods in zip(WINDOWS, period_lists):
        more_rises, more_falls = window_edges(start, stop, periods)
        rises += more_rises
        falls += more_falls
    return trapezoids(rises, falls, WINDOWS[-1][1] + 1 * NS)


def steady_periods():
    lists = []
    for (start, stop), frequency in zip(WINDOWS, FREQUENCIES):
        count = int((stop - start - 300 * PS) * frequency) - 2
        lists.append([1 / frequency] * count)
    return lists


def measure_bands(time, tap, **options):
    return tuning.band_frequencies(time, tap, VDD / 2, WINDOWS, SETTLE, **options)


def ladder(bands=32, bottom=1.5, step=0.12, span=0.32):
    low = bottom + step * np.arange(bands)
    return low, low + span


# band frequencies

def test_frequency_of_every_window():
    time, tap = tap_wave(steady_periods())
    np.testing.assert_allclose(measure_bands(time, tap), FREQUENCIES, rtol=1e-9)


def test_repeated_time_stamps_are_accepted():
    time, tap = tap_wave(steady_periods())
    index = np.flatnonzero(time > 3 * NS)[0]
    time = np.insert(time, index, time[index])
    tap = np.insert(tap, index, tap[index])
    np.testing.assert_allclose(measure_bands(time, tap), FREQUENCIES, rtol=1e-9)


def test_drift_limit():
    lists = steady_periods()
    period = lists[2][0]
    half = len(lists[2]) // 2

    lists[2] = [period] * half + [1.004 * period] * half
    time, tap = tap_wave(lists)
    assert measure_bands(time, tap)[2] == pytest.approx(1 / (1.002 * period), rel=1e-9)

    lists[2] = [period] * half + [1.01 * period] * half
    time, tap = tap_wave(lists)
    with pytest.raises(MeasurementError, match="band 2"):
        measure_bands(time, tap)


def test_window_with_too_few_periods():
    time, tap = tap_wave(steady_periods())
    with pytest.raises(MeasurementError, match="band 0"):
        measure_bands(time, tap, minimum_periods=5)
    with pytest.raises(MeasurementError, match="band 3"):
        tuning.band_frequencies(time, tap, VDD / 2, WINDOWS + [(11 * NS, 12 * NS)], SETTLE)
    with pytest.raises(MeasurementError):
        tuning.band_frequencies(time, tap, 1.1 * VDD, WINDOWS, SETTLE)


@pytest.mark.parametrize("change", [
    lambda time, tap: (time, np.where(time > 6 * NS, np.nan, tap)),
    lambda time, tap: (time, tap[:-1]),
    lambda time, tap: (time[::-1], tap),
    lambda time, tap: (np.r_[time[:5], time[4] - PS, time[6:]], tap),
    lambda time, tap: (time[:1], tap[:1]),
    lambda time, tap: ([], []),
    lambda time, tap: (None, tap),
])
def test_band_frequencies_reject_garbled_waveform(change):
    time, tap = change(*tap_wave(steady_periods()))
    with pytest.raises(MeasurementError):
        measure_bands(time, tap)


@pytest.mark.parametrize("windows, settle, options", [
    ([], SETTLE, {}),
    ([(1 * NS, 5 * NS, 6 * NS)], SETTLE, {}),
    ([(5 * NS, 1 * NS)], SETTLE, {}),
    ([(1 * NS, 1 * NS)], SETTLE, {}),
    ([(1 * NS, 5 * NS), (4 * NS, 8 * NS)], SETTLE, {}),
    ([(5 * NS, 8 * NS), (1 * NS, 5 * NS)], SETTLE, {}),
    ([(1 * NS, np.nan)], SETTLE, {}),
    ("window", SETTLE, {}),
    (WINDOWS, -SETTLE, {}),
    (WINDOWS, np.nan, {}),
    (WINDOWS, SETTLE, {"minimum_periods": 1}),
    (WINDOWS, SETTLE, {"minimum_periods": 3.5}),
    (WINDOWS, SETTLE, {"drift_limit": 0}),
])
def test_band_frequencies_reject_bad_windows_and_settings(windows, settle, options):
    time, tap = tap_wave(steady_periods())
    with pytest.raises(MeasurementError):
        tuning.band_frequencies(time, tap, VDD / 2, windows, settle, **options)


# mean level

@pytest.mark.parametrize("start", [1.5 * NS, 1.0 * NS])
def test_mean_level_after_start(start):
    time = np.array([0, 1, 2, 3, 4]) * NS
    value = np.array([9, 9, 1, 2, 6]) * 0.1
    assert tuning.mean_level(time, value, start) == pytest.approx(0.3)


@pytest.mark.parametrize("time, value, start", [
    ([0, NS, 2 * NS], [0.2, 0.3, 0.4], 2 * NS),
    ([0, NS, 2 * NS], [0.2, np.nan, 0.4], 0.5 * NS),
    ([0, NS, 2 * NS], [0.2, 0.3], 0.5 * NS),
    ([0, 2 * NS, NS], [0.2, 0.3, 0.4], 0.5 * NS),
    ([0, NS, 2 * NS], [0.2, 0.3, 0.4], np.nan),
])
def test_mean_level_rejects_garbled_input(time, value, start):
    with pytest.raises(MeasurementError):
        tuning.mean_level(time, value, start)


# overlap

def test_overlap_smallest_at_first_pair():
    low = [1.0, 1.6, 2.0, 2.4]
    high = [1.8, 2.6, 3.0, 3.6]
    assert tuning.overlap(low, high) == pytest.approx(0.25, rel=1e-9)


def test_overlap_smallest_at_last_pair():
    low = [1.0, 1.4, 2.0, 3.0]
    high = [2.0, 2.5, 3.2, 3.5]
    assert tuning.overlap(low, high) == pytest.approx(0.4, rel=1e-9)


def test_gap_gives_negative_overlap():
    assert tuning.overlap([1.0, 2.2], [2.0, 3.0]) == pytest.approx(-0.25, rel=1e-9)


@pytest.mark.parametrize("low, high", [
    ([1.0, 1.6, np.nan], [1.8, 2.6, 3.0]),
    ([1.0, 1.6, 2.0], [1.8, 2.6]),
    ([1.0], [1.8]),
    ([], []),
    ([1.0, 1.6, 2.0], [1.8, 1.6, 3.0]),
    ([1.0, 1.6, 2.0], [1.8, 1.5, 3.0]),
    ([1.0, 2.0, 1.6], [1.8, 2.6, 3.0]),
    ([1.0, 1.6, 2.0], [1.8, 3.0, 2.6]),
    ([-1.0, 1.6, 2.0], [1.8, 2.6, 3.0]),
    ([[1.0, 1.6]], [[1.8, 2.6]]),
    ("low", "high"),
])
def test_overlap_rejects_garbled_tables(low, high):
    with pytest.raises(MeasurementError):
        tuning.overlap(low, high)


# band search

def test_search_picks_highest_slow_band_at_vsearch():
    low, high = ladder()
    assert tuning.search_band(low, high, 3.92) == 19


def test_search_point_moves_the_band():
    low, high = ladder()
    assert tuning.search_band(low, high, 3.92, point=0) == 20
    assert tuning.search_band(low, high, 3.92, point=0.5) == 18
    assert tuning.search_band(low, high, 3.92, point=1) == 17


def test_target_above_every_band_gives_top_band():
    low, high = ladder()
    assert tuning.search_band(low, high, 5.3) == 31
    assert tuning.search_band(low, high, 6.0) == 31


def test_target_below_band_0_raises():
    low, high = ladder()
    with pytest.raises(MeasurementError):
        tuning.search_band(low, high, 1.52)
    with pytest.raises(MeasurementError):
        tuning.search_band(low, high, 1.0)


@pytest.mark.parametrize("target, point", [(0, 0.125), (np.nan, 0.125), (3.92, -0.1), (3.92, 1.5),
                                           (3.92, np.nan)])
def test_search_rejects_bad_settings(target, point):
    low, high = ladder()
    with pytest.raises(MeasurementError):
        tuning.search_band(low, high, target, point)


@pytest.mark.parametrize("change", [
    lambda low, high: (np.r_[low[:-1], np.nan], high),
    lambda low, high: (low[:-1], high),
    lambda low, high: (low[::-1], high[::-1]),
    lambda low, high: (high, low),
    lambda low, high: ([], []),
])
def test_search_rejects_garbled_tables(change):
    with pytest.raises(MeasurementError):
        tuning.search_band(*change(*ladder()), 3.92)


# K_vco

def test_kvco_of_one_band():
    low, high = ladder()
    high[19] = low[19] + 0.279
    assert tuning.kvco(low, high, 0.2, 0.5, 19) == pytest.approx(0.93, rel=1e-9)
    assert tuning.kvco(low, high, 0.2, 0.5, 0) == pytest.approx(0.32 / 0.3, rel=1e-9)


@pytest.mark.parametrize("vctrl_low, vctrl_high, band", [
    (0.5, 0.2, 19),
    (0.2, 0.2, 19),
    (0.2, np.nan, 19),
    (0.2, 0.5, 32),
    (0.2, 0.5, -1),
    (0.2, 0.5, 19.5),
    (0.2, 0.5, None),
])
def test_kvco_rejects_bad_input(vctrl_low, vctrl_high, band):
    low, high = ladder()
    with pytest.raises(MeasurementError):
        tuning.kvco(low, high, vctrl_low, vctrl_high, band)


def test_kvco_rejects_garbled_tables():
    low, high = ladder()
    with pytest.raises(MeasurementError):
        tuning.kvco(low[:-1], high, 0.2, 0.5, 19)
    with pytest.raises(MeasurementError):
        tuning.kvco(np.r_[low[:-1], np.nan], high, 0.2, 0.5, 19)
