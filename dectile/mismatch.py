"""Figures of the mismatch bench: spreads over seeds, the trim's cover, bisected thresholds and band order."""

import math
import re

import numpy as np

from dectile.measure import MeasurementError, crossings

SIGMAS = 3
DECISION = re.compile(r"^decision\s+(\d+)\s+(.*)$")
BAND = re.compile(r"^(\d+)\t([-+0-9.eE]+)\t([-+0-9.eE]+)\t?$")
BANDS = 32


class MismatchError(ValueError):
    pass


def _values(name, values, minimum=2):
    try:
        array = np.asarray(values, dtype=float)
    except (TypeError, ValueError):
        raise MismatchError(f"{name} is not a numeric series") from None
    if array.ndim != 1 or array.size < minimum:
        raise MismatchError(f"{name} needs at least {minimum} values in one dimension")
    if not np.all(np.isfinite(array)):
        raise MismatchError(f"{name} holds a value that is not a number")
    return array


def spread(name, values):
    """Mean and sample standard deviation over the seeds."""
    array = _values(name, values)
    return float(array.mean()), float(array.std(ddof=1))


def offset_3sigma(name, values):
    """Largest offset at three sigma with the mean included: |mean| + 3 sigma."""
    mean, sigma = spread(name, values)
    return abs(mean) + SIGMAS * sigma


def trim_cover(skews, range_low, range_high):
    """Trim range over the skew that each side of mid code must cancel, at mean and 3 sigma.

    The skew is the divider path less the replica. A negative skew (divider path short) needs
    codes above mid code, so range_high is set against 3 sigma - mean, and range_low against
    mean + 3 sigma. A side with nothing to cancel does not limit the cover.
    """
    mean, sigma = spread("skews", skews)
    for name, value in (("range_low", range_low), ("range_high", range_high)):
        if not (isinstance(value, (int, float)) and math.isfinite(value) and value > 0):
            raise MismatchError(f"{name} must be a positive number, got {value!r}")
    covers = []
    for reach, demand in ((range_high, SIGMAS * sigma - mean), (range_low, mean + SIGMAS * sigma)):
        if demand > 0:
            covers.append(reach / demand)
    return min(covers) if covers else math.inf


def flip(levels, decisions):
    """Level at which a decision turns from 0 to 1, halfway between the nearest levels of each.

    The decisions must agree with a single threshold: every level that read 0 lies below every
    level that read 1. Both readings must occur.
    """
    levels = _values("levels", levels, 2)
    decisions = np.asarray(decisions)
    if decisions.shape != levels.shape or not np.all(np.isin(decisions, (0, 1))):
        raise MismatchError("decisions must be 0 or 1, one for each level")
    zeros, ones = levels[decisions == 0], levels[decisions == 1]
    if zeros.size == 0 or ones.size == 0:
        raise MismatchError(f"the decision stays {int(decisions[0])} from {levels.min():.4g} to {levels.max():.4g}")
    if zeros.max() >= ones.min():
        raise MismatchError(f"a 0 at {zeros.max():.4g} lies above a 1 at {ones.min():.4g}")
    return float((zeros.max() + ones.min()) / 2), float(ones.min() - zeros.max())


def parse_decisions(log, fields):
    """Rows of the decide deck's 'decision K ...' lines, as dicts of floats by field name."""
    rows = []
    for line in log.splitlines():
        match = DECISION.match(line.strip())
        if not match:
            continue
        parts = match.group(2).split()
        if len(parts) != len(fields):
            raise MismatchError(f"decision line with {len(parts)} values, expected {len(fields)}: {line!r}")
        try:
            values = [float(part) for part in parts]
        except ValueError:
            raise MismatchError(f"unreadable decision line: {line!r}") from None
        if int(match.group(1)) != len(rows):
            raise MismatchError(f"decision {match.group(1)} out of order")
        rows.append(dict(zip(fields, values)))
    if not rows:
        raise MismatchError("the log holds no decision")
    return rows


def _charges(errors, charges, ripple):
    errors = _values("errors", errors)
    charges = _values("charges", charges)
    if charges.size != errors.size:
        raise MismatchError(f"{charges.size} charges for {errors.size} errors")
    order = np.argsort(errors)
    errors, charges = errors[order], charges[order]
    if np.any(np.diff(errors) <= 0):
        raise MismatchError("two charges were taken at the same error")
    if np.any(np.diff(charges) < -ripple * np.ptp(charges)) or charges[-1] <= charges[0]:
        raise MismatchError("the net charge does not rise with the error, so up and dn are swapped "
                            "or the record is garbled")
    return errors, charges


def _bracket(charges):
    """Index of the last charge at or below zero when a positive one follows it, else None."""
    below = np.flatnonzero(charges <= 0)
    if below.size == 0 or below[-1] == charges.size - 1:
        return None
    return int(below[-1])


def charge_zero(errors, charges, ripple=0.02):
    """Error at which the net charge per period crosses zero, and the slope there.

    The charge must rise with the error, because a late divider edge lengthens up. The crossing
    is taken on the line through the two errors that bracket it, so it always lies between two
    measured errors, and a charge that keeps one sign fails. The charge may fall by up to ripple
    times its whole span between neighbouring errors, because the arbiter's decision kicks up and
    dn by a fraction of a femtocoulomb where it turns.
    """
    errors, charges = _charges(errors, charges, ripple)
    below = _bracket(charges)
    if below is None:
        raise MismatchError(f"the net charge keeps one sign from {errors[0]:.3g} to {errors[-1]:.3g} s")
    slope = (charges[below + 1] - charges[below]) / (errors[below + 1] - errors[below])
    zero = errors[below] - charges[below] / slope
    return float(zero), float(slope)


def next_probes(errors, charges, width, ripple=0.02):
    """The pair of errors to run next when the charge has not crossed zero yet, else None.

    The pair is width wide and centred where the line through the two charges nearest zero
    crosses it.
    """
    errors, charges = _charges(errors, charges, ripple)
    if _bracket(charges) is not None:
        return None
    if not (isinstance(width, (int, float)) and math.isfinite(width) and width > 0):
        raise MismatchError(f"the probes need a positive width, got {width!r}")
    near = np.argsort(np.abs(charges))[:2]
    slope, intercept = np.polyfit(errors[near], charges[near], 1)
    if slope <= 0:
        raise MismatchError("the net charge does not rise between the probes nearest zero")
    centre = -intercept / slope
    return float(centre - width / 2), float(centre + width / 2)


def parse_bands(log):
    """Band currents at the low and the high control voltage, from the two printed dc sweeps."""
    rows = [(int(m.group(1)), float(m.group(2)), float(m.group(3)))
            for m in (BAND.match(line.strip() + "\t") for line in log.splitlines()) if m]
    if len(rows) != 2 * BANDS:
        raise MismatchError(f"{len(rows)} band rows, expected {2 * BANDS}")
    low, high = rows[:BANDS], rows[BANDS:]
    for half in (low, high):
        if [row[0] for row in half] != list(range(BANDS)) or [round(row[1]) for row in half] != list(range(BANDS)):
            raise MismatchError("the band rows are not codes 0 to 31 in order")
    return np.array([row[2] for row in low]), np.array([row[2] for row in high])


def band_steps(currents):
    """Steps between adjacent bands in units of the seed's mean step, one row a seed."""
    currents = np.asarray(currents, dtype=float)
    if currents.ndim != 2 or currents.shape[1] != BANDS or not np.all(np.isfinite(currents)):
        raise MismatchError(f"band currents must be finite, {BANDS} a seed")
    steps = np.diff(currents, axis=1)
    mean = (currents[:, -1] - currents[:, 0]) / (BANDS - 1)
    if np.any(mean <= 0):
        raise MismatchError("the highest band carries no more current than the lowest")
    return steps / mean[:, None]


def smallest_step(currents, seeds):
    """Smallest relative step over all seeds, with its seed and the lower band of its pair."""
    steps = band_steps(currents)
    if len(seeds) != steps.shape[0]:
        raise MismatchError(f"{len(seeds)} seeds for {steps.shape[0]} rows")
    row, band = np.unravel_index(int(np.argmin(steps)), steps.shape)
    return float(steps[row, band]), seeds[row], int(band)


def band_overlap(low, high):
    """Smallest overlap of adjacent bands over the control range, as a share of the narrower band.

    low and high hold each band's current at the two ends of the control range, one row a seed.
    """
    low, high = np.asarray(low, dtype=float), np.asarray(high, dtype=float)
    if low.shape != high.shape or low.ndim != 2 or low.shape[1] != BANDS:
        raise MismatchError(f"band currents must be two arrays of {BANDS} a seed")
    width = high - low
    if np.any(width <= 0):
        raise MismatchError("a band carries less current at the high end of the control range")
    shared = high[:, :-1] - low[:, 1:]
    return (shared / np.minimum(width[:, :-1], width[:, 1:])).min(axis=1)


def next_edge(edges, after, name):
    later = edges[edges > after]
    if later.size == 0:
        raise MismatchError(f"no {name} edge after {after * 1e9:.3f} ns")
    return float(later[0])


def path_figures(data, level, code64, code127, settle):
    """Trim delays at codes 0, 64 and 127 and the paths at code 64, from one stepped record.

    Each code is timed on the first tap edge that comes settle after its change (code 0 on the
    first edge), from that tap edge to the next dclk edge. The divider path runs from the ra
    edge ahead of that tap edge at code 64 to the one div edge, the replica from ref_ra to
    ref_pfd.
    """
    edges = {}
    for name in ("ra", "tap", "dclk", "div", "ref_ra", "ref_pfd"):
        if name not in data or "time" not in data:
            raise MismatchError(f"no {name} in the path record")
        try:
            edges[name] = crossings(data["time"], data[name], level, "rise")
        except MeasurementError as error:
            raise MismatchError(f"{name}: {error}") from None
    starts = {0: 0.0, 64: code64 + settle, 127: code127 + settle}
    ends = {0: code64, 64: code127, 127: data["time"][-1]}
    trim, taps = {}, {}
    for code, start in starts.items():
        tap = next_edge(edges["tap"], start, "tap")
        dclk = next_edge(edges["dclk"], tap, "dclk")
        if dclk > ends[code]:
            raise MismatchError(f"the dclk edge of code {code} comes after the code has changed")
        trim[code], taps[code] = dclk - tap, tap
    if edges["div"].size != 1 or edges["ref_pfd"].size != 1 or edges["ref_ra"].size != 1:
        raise MismatchError(f"{edges['div'].size} div, {edges['ref_ra'].size} ref_ra and "
                            f"{edges['ref_pfd'].size} ref_pfd edges, expected one each")
    ra = edges["ra"][edges["ra"] < taps[64]]
    if ra.size == 0 or not taps[64] < edges["div"][0] < ends[64]:
        raise MismatchError("the div edge does not follow the tap edge timed at code 64")
    divider = float(edges["div"][0] - ra[-1])
    replica = float(edges["ref_pfd"][0] - edges["ref_ra"][0])
    return {"divider_s": divider, "replica_s": replica, "skew_s": divider - replica,
            "trim0_s": trim[0], "trim64_s": trim[64], "trim127_s": trim[127],
            "range_low_s": trim[64] - trim[0], "range_high_s": trim[127] - trim[64]}
