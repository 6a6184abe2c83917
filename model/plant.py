"""The loop's blocks as the model sees them: ring tuning, band search, realignment and path skew."""

from functools import lru_cache

import numpy as np

from model.blocks import BANDS, ModelError

TRIM_MID = 64
RATIOS = range(8, 17)


def ring_frequency(blocks, band, vctrl):
    """Ring frequency in Hz at a band and control voltage.

    The band table gives a straight line between the two ends of the control range. Where
    ring.curves holds the band, the frequency follows a parabola through its three points
    inside their span, and the line shifted to meet it outside.
    """
    ring = blocks.ring
    span = ring.vctrl_high - ring.vctrl_low
    slope = (ring.f_high[band] - ring.f_low[band]) / span
    line = ring.f_low[band] + slope * (np.asarray(vctrl, dtype=float) - ring.vctrl_low)
    curve = _curve(blocks, band)
    if curve is None:
        return line
    inside = np.clip(vctrl, curve.vctrl[0], curve.vctrl[-1])
    return line + np.polyval(_bend(blocks, band), inside)


@lru_cache(maxsize=256)
def tuning(blocks, band):
    """ring_frequency of one band as a plain function of a scalar vctrl, for the cycle model."""
    ring = blocks.ring
    low = float(ring.f_low[band])
    slope = float((ring.f_high[band] - ring.f_low[band]) / (ring.vctrl_high - ring.vctrl_low))
    start = float(ring.vctrl_low)
    curve = _curve(blocks, band)
    if curve is None:
        return lambda vctrl: low + slope * (vctrl - start)
    first, last = float(curve.vctrl[0]), float(curve.vctrl[-1])
    a, b, c = (float(value) for value in _bend(blocks, band))

    def frequency(vctrl):
        inside = min(max(vctrl, first), last)
        return low + slope * (vctrl - start) + (a * inside + b) * inside + c
    return frequency


def ring_gain(blocks, band, vctrl):
    """K_vco in Hz/V at a band and control voltage, the slope of ring_frequency."""
    ring = blocks.ring
    slope = (ring.f_high[band] - ring.f_low[band]) / (ring.vctrl_high - ring.vctrl_low)
    curve = _curve(blocks, band)
    if curve is None:
        return slope + 0.0 * np.asarray(vctrl, dtype=float)
    inside = (np.asarray(vctrl) >= curve.vctrl[0]) & (np.asarray(vctrl) <= curve.vctrl[-1])
    return slope + np.where(inside, np.polyval(np.polyder(_bend(blocks, band)), vctrl), 0.0)


def _line(blocks, band, vctrl):
    ring = blocks.ring
    slope = (ring.f_high[band] - ring.f_low[band]) / (ring.vctrl_high - ring.vctrl_low)
    return ring.f_low[band] + slope * (np.asarray(vctrl) - ring.vctrl_low)


@lru_cache(maxsize=256)
def _bend(blocks, band):
    """The parabola through a curve's three points, less the band table's line."""
    curve = _curve(blocks, band)
    return np.polyfit(curve.vctrl, curve.freq - _line(blocks, band, curve.vctrl), 2)


def _curve(blocks, band):
    for curve in blocks.ring.curves:
        if curve.band == band:
            return curve
    return None


def vsearch(blocks):
    return float(blocks.vhold.levels[1])


def search_band(blocks, target_hz):
    """The band search's result: the highest band slower than the target at vsearch."""
    at_search = np.array([ring_frequency(blocks, band, vsearch(blocks)) for band in range(BANDS)])
    slow = np.flatnonzero(at_search < target_hz)
    if slow.size == 0:
        raise ModelError(f"every band runs above {target_hz / 1e9:.3f} GHz at vsearch "
                         f"({vsearch(blocks):.3f} V) in ring.f_low and ring.f_high")
    return int(slow[-1])


def vctrl_for(blocks, band, frequency_hz):
    """The control voltage at which a band runs at the given frequency (bisection)."""
    ring = blocks.ring
    low = ring.vctrl_low - 0.5 * (ring.vctrl_high - ring.vctrl_low)
    high = ring.vctrl_high + 0.5 * (ring.vctrl_high - ring.vctrl_low)
    if not ring_frequency(blocks, band, low) < frequency_hz < ring_frequency(blocks, band, high):
        raise ModelError(f"band {band} does not reach {frequency_hz / 1e9:.4f} GHz within "
                         f"{low:.3f} to {high:.3f} V")
    for _ in range(80):
        middle = 0.5 * (low + high)
        if ring_frequency(blocks, band, middle) < frequency_hz:
            low = middle
        else:
            high = middle
    return 0.5 * (low + high)


def _by_ratio(blocks, ratio, name):
    """A realignment figure at a ratio, linear in the output frequency between N = 8 and 16."""
    if not 8 <= ratio <= 16:
        raise ModelError(f"ratio {ratio} is outside 8 to 16")
    low = blocks.realign.n8
    high = blocks.realign.n16
    weight = (ratio - 8) / 8
    return float((1 - weight) * getattr(low, name) + weight * getattr(high, name))


def beta(blocks, ratio):
    return _by_ratio(blocks, ratio, "beta")


def kick(blocks, ratio):
    return _by_ratio(blocks, ratio, "kick_s")


def skew(blocks, trim):
    """Divider path less reference path at the PFD, at a trim code."""
    if not 0 <= trim < len(blocks.path.trim_s):
        raise ModelError(f"trim code {trim} is outside 0 to {len(blocks.path.trim_s) - 1}")
    path = blocks.path
    return float(path.divider_s + path.trim_s[trim] - path.trim_s[TRIM_MID] - path.replica_s)


def pump_current(blocks, icp):
    if not 0 <= icp < len(blocks.cp.i_cp):
        raise ModelError(f"icp code {icp} is outside 0 to {len(blocks.cp.i_cp) - 1}")
    return float(blocks.cp.i_cp[icp])


def series_resistance(blocks, acq):
    return float(blocks.lpf.r + (blocks.lpf.r_acq if acq else 0.0))
