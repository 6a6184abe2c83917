"""Tuning figures of the ring from its tap waveform and its band tables."""

import numpy as np

from dectile.measure import MeasurementError, _number, _series, _whole, crossings, periods

SEARCH_POINT = 1 / 8


# input checks

def _windows(windows):
    try:
        bounds = np.asarray(windows, dtype=float)
    except (TypeError, ValueError) as error:
        raise MeasurementError(f"windows are not pairs of times ({error})") from None
    if bounds.ndim != 2 or bounds.shape[0] < 1 or bounds.shape[1] != 2:
        raise MeasurementError(f"windows must be (start, stop) pairs, got shape {bounds.shape}")
    if not np.all(np.isfinite(bounds)):
        raise MeasurementError("windows contain NaN or infinite times")
    if np.any(bounds[:, 1] <= bounds[:, 0]):
        window = int(np.argmax(bounds[:, 1] <= bounds[:, 0]))
        raise MeasurementError(f"window {window} does not end after it starts")
    if np.any(bounds[1:, 0] < bounds[:-1, 1]):
        window = int(np.argmax(bounds[1:, 0] < bounds[:-1, 1])) + 1
        raise MeasurementError(f"window {window} starts before window {window - 1} ends")
    return bounds


def _ordered(time, value, name):
    time = _series("time", time, 2)
    value = _series(name, value, 2)
    if value.size != time.size:
        raise MeasurementError(f"time has {time.size} samples but {name} has {value.size}")
    if np.any(np.diff(time) < 0):
        raise MeasurementError("time runs backwards")
    return time, value


def _tables(low, high, minimum):
    low = _series("low", low, minimum)
    high = _series("high", high, minimum)
    if low.size != high.size:
        raise MeasurementError(f"low holds {low.size} bands but high holds {high.size}")
    if np.any(low <= 0):
        raise MeasurementError(f"band {int(np.argmin(low))} has a frequency that is not positive")

    span = high - low
    if np.any(span <= 0):
        band = int(np.argmin(span))
        raise MeasurementError(f"band {band} does not rise with vctrl ({low[band]:.4f} to {high[band]:.4f})")

    for name, table in (("low", low), ("high", high)):
        step = np.diff(table)
        if np.any(step <= 0):
            band = int(np.argmin(step)) + 1
            raise MeasurementError(f"band {band} is not faster than band {band - 1} at the {name} end of vctrl")
    return low, high


# waveforms

def band_frequencies(time, tap, level, windows, settle, minimum_periods=3, drift_limit=5e-3):
    """Frequency in Hz of the ring in each (start, stop) window, from the rising edges of tap.

    Edges later than start + settle and earlier than stop are used, and the frequency is the
    inverse of their mean period. A window whose mean periods over its first and second half
    differ by more than drift_limit (relative) raises, because the ring is still settling.
    """
    time, tap = _ordered(time, tap, "tap")

    # wrdata prints time to 11 digits, so the tiny steps that ngspice takes at a breakpoint
    # can print as one time repeated. The last sample of each repeated time is kept.
    distinct = np.r_[np.diff(time) > 0, True]
    edges = crossings(time[distinct], tap[distinct], level, "rise")

    bounds = _windows(windows)
    settle = _number("settle", settle, positive=False)
    if settle < 0:
        raise MeasurementError(f"settle must not be negative, got {settle!r}")
    minimum_periods = _whole("minimum_periods", minimum_periods, 2)
    drift_limit = _number("drift_limit", drift_limit)

    frequencies = []
    for band, (start, stop) in enumerate(bounds):
        inside = edges[(edges > start + settle) & (edges < stop)]
        if inside.size < minimum_periods + 1:
            raise MeasurementError(f"band {band}: {max(inside.size - 1, 0)} periods at tap, "
                                   f"at least {minimum_periods} needed")

        spacing = periods(inside)
        half = spacing.size // 2
        drift = abs(spacing[:half].mean() - spacing[half:].mean()) / spacing.mean()
        if drift > drift_limit:
            raise MeasurementError(f"band {band}: period still moving by {drift:.2%} in its window")
        frequencies.append(1.0 / spacing.mean())
    return np.array(frequencies)


def mean_level(time, value, start):
    """Mean of the samples of value later than start, not weighted by the time step."""
    time, value = _ordered(time, value, "value")
    start = _number("start", start, positive=False)

    later = value[time > start]
    if later.size == 0:
        raise MeasurementError(f"no samples after {start:.6g} s, the data ends at {time[-1]:.6g} s")
    return float(later.mean())


# band tables

def overlap(low, high):
    """Smallest overlap of adjacent bands, as a fraction of the narrower band of each pair.

    low and high hold the frequency of every band at the low and the high end of vctrl. A gap
    between two bands gives a negative overlap.
    """
    low, high = _tables(low, high, 2)
    span = high - low
    shared = high[:-1] - low[1:]
    narrower = np.minimum(span[:-1], span[1:])
    return float(np.min(shared / narrower))


def search_band(low, high, target, point=SEARCH_POINT):
    """The band that the band search returns: the highest band slower than target at vsearch.

    vsearch lies a fraction point of the control range above its low end, and the frequency
    of each band there is interpolated linearly between its two ends. A target above every
    band at vsearch gives the top band, as the logic's search does, and fmax tells whether
    that band reaches it. A target below band 0 at vsearch raises, because no band is slow
    there and band 0 would have to lock below vsearch.
    """
    low, high = _tables(low, high, 1)
    target = _number("target", target)
    point = _number("point", point, positive=False)
    if not 0 <= point <= 1:
        raise MeasurementError(f"point must lie between 0 and 1, got {point!r}")

    at_search = low + point * (high - low)
    slow = np.flatnonzero(at_search < target)
    if slow.size == 0:
        raise MeasurementError(f"every band is above {target:g} at vsearch")
    return int(slow[-1])


def kvco(low, high, vctrl_low, vctrl_high, band):
    """Gain of one band, in the unit of the tables per volt, between the two ends of vctrl."""
    low, high = _tables(low, high, 1)
    vctrl_low = _number("vctrl_low", vctrl_low, positive=False)
    vctrl_high = _number("vctrl_high", vctrl_high, positive=False)
    band = _whole("band", band, 0)
    if band >= low.size:
        raise MeasurementError(f"band {band} is not in a table of {low.size} bands")

    swing = vctrl_high - vctrl_low
    if swing <= 0:
        raise MeasurementError(f"vctrl at the high end is not above the low end ({swing * 1e3:.1f} mV)")
    return float((high[band] - low[band]) / swing)
