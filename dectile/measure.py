"""Edge timing, lock, spur, power and settling figures from simulated waveforms (time in seconds)."""

from dataclasses import dataclass

import numpy as np

EDGES = ("rise", "fall")
CONVENTIONS = ("ngspice", "delivered")

# a finite floor keeps a spur figure printable as a number, where -inf would not parse
SPUR_FLOOR_DBC = -200.0


class MeasurementError(ValueError):
    pass


# input checks

def _series(name, values, minimum=1):
    try:
        array = np.asarray(values, dtype=float)
    except (TypeError, ValueError) as error:
        raise MeasurementError(f"{name} is not a numeric series ({error})") from None
    if array.ndim != 1:
        raise MeasurementError(f"{name} must be one-dimensional, got shape {array.shape}")
    if array.size < minimum:
        raise MeasurementError(f"{name} holds {array.size} values, at least {minimum} needed")
    if not np.all(np.isfinite(array)):
        raise MeasurementError(f"{name} contains NaN or infinite values")
    return array


def _times(name, values, minimum=1):
    array = _series(name, values, minimum)
    if np.any(np.diff(array) <= 0):
        raise MeasurementError(f"{name} is not strictly increasing")
    return array


def _waveform(time, value, name="value"):
    time = _times("time", time, 2)
    value = _series(name, value, 2)
    if value.size != time.size:
        raise MeasurementError(f"time has {time.size} samples but {name} has {value.size}")
    return time, value


def _number(name, value, positive=True):
    try:
        number = float(value)
    except (TypeError, ValueError):
        raise MeasurementError(f"{name} must be a number, got {value!r}") from None
    if not np.isfinite(number) or (positive and number <= 0):
        kind = "a positive finite" if positive else "a finite"
        raise MeasurementError(f"{name} must be {kind} number, got {value!r}")
    return number


def _whole(name, value, minimum):
    try:
        number = int(value)
    except (TypeError, ValueError, OverflowError):
        raise MeasurementError(f"{name} must be a whole number, got {value!r}") from None
    if number != value or number < minimum:
        raise MeasurementError(f"{name} must be a whole number of at least {minimum}, got {value!r}")
    return number


def _integral(time, value, points):
    """Running trapezoidal integral of value from time[0] to each point, exact for linear segments."""
    steps = 0.5 * (value[1:] + value[:-1]) * np.diff(time)
    running = np.concatenate([[0.0], np.cumsum(steps)])
    index = np.clip(np.searchsorted(time, points, side="right") - 1, 0, time.size - 2)
    level = np.interp(points, time, value)
    return running[index] + 0.5 * (value[index] + level) * (points - time[index])


# edges and periods

def crossings(time, value, level, edge):
    """Times at which value passes level on a rising or falling edge, interpolated linearly.

    A sample exactly at the level counts as high, so a waveform that touches the level
    from below gives one rise and one fall. A waveform that never crosses gives an empty array.
    """
    time, value = _waveform(time, value)
    level = _number("level", level, positive=False)
    if edge not in EDGES:
        raise MeasurementError(f"edge must be 'rise' or 'fall', got {edge!r}")

    high = value >= level
    if edge == "rise":
        index = np.flatnonzero(~high[:-1] & high[1:])
    else:
        index = np.flatnonzero(high[:-1] & ~high[1:])

    fraction = (level - value[index]) / (value[index + 1] - value[index])
    return time[index] + fraction * (time[index + 1] - time[index])


def periods(edges):
    edges = _times("edges", edges, 2)
    return np.diff(edges)


def mean_period(edges, first=None, last=None):
    """Mean spacing of the edges inside [first, last], each bound in seconds or None for open."""
    edges = _times("edges", edges, 2)
    first = edges[0] if first is None else _number("first", first, positive=False)
    last = edges[-1] if last is None else _number("last", last, positive=False)
    if last <= first:
        raise MeasurementError(f"window ends at {last:.6g} s, before it starts at {first:.6g} s")

    inside = edges[(edges >= first) & (edges <= last)]
    if inside.size < 2:
        raise MeasurementError(f"{inside.size} edges between {first:.6g} s and {last:.6g} s, "
                               "at least 2 needed")
    return (inside[-1] - inside[0]) / (inside.size - 1)


def frequency(edges, first=None, last=None):
    return 1.0 / mean_period(edges, first, last)


# lock

@dataclass
class Lock:
    locked: bool
    worst_error: float
    mean_period: float
    period_error: float
    errors: np.ndarray
    missing: int
    drift: float = np.nan


def locked(ref_edges, div_edges, out_edges, t_ref, ratio, window=10e-12, cycles=20, tolerance=1e-3,
           *, vctrl=None, drift_limit=0.05e-3):
    """Lock over the last `cycles` reference edges at the PFD.

    Each reference edge takes the nearest divider edge within half a reference period, and
    its error is div - ref (positive when the divider lags). A reference edge without one is
    counted in `missing` and holds NaN in `errors`. worst_error is the matched error of
    largest magnitude with its sign, NaN when no edge matched. Lock holds when every cycle
    has its divider edge within ±window and the mean output period over the same span is
    t_ref / ratio within the relative tolerance.

    vctrl, a (time, value) pair, adds the settling test: drift is the least-squares slope of
    the mean of vctrl over each reference period of the same span, in volts a cycle, and lock
    then also needs |drift| at most drift_limit. A loop bench must give it, because with
    realignment on the edge and period tests pass while vctrl still moves.
    """
    ref_edges = _times("ref_edges", ref_edges)
    div_edges = _times("div_edges", div_edges)
    out_edges = _times("out_edges", out_edges, 2)
    t_ref = _number("t_ref", t_ref)
    ratio = _whole("ratio", ratio, 1)
    window = _number("window", window)
    cycles = _whole("cycles", cycles, 2)
    tolerance = _number("tolerance", tolerance)
    if ref_edges.size < cycles:
        raise MeasurementError(f"{ref_edges.size} reference edges, {cycles} needed")

    # a wrong t_ref would shift the output period target, so the reference must confirm it
    reference = ref_edges[-cycles:]
    spacing = np.diff(reference)
    if np.any(np.abs(spacing / t_ref - 1.0) > 0.01):
        raise MeasurementError(f"reference edges are spaced {spacing.min():.6g} s to "
                               f"{spacing.max():.6g} s, not t_ref = {t_ref:.6g} s")

    # nearest divider edge
    index = np.searchsorted(div_edges, reference)
    later = div_edges[np.minimum(index, div_edges.size - 1)]
    earlier = div_edges[np.maximum(index - 1, 0)]
    nearest = np.where(np.abs(later - reference) < np.abs(earlier - reference), later, earlier)
    errors = nearest - reference
    errors[np.abs(errors) > t_ref / 2] = np.nan

    matched = errors[np.isfinite(errors)]
    worst = matched[np.argmax(np.abs(matched))] if matched.size else np.nan
    period = mean_period(out_edges, reference[0], reference[-1])
    period_error = period * ratio / t_ref - 1.0

    holds = (matched.size == cycles and abs(worst) <= window
             and abs(period_error) <= tolerance)

    drift = np.nan
    if vctrl is not None:
        try:
            time, value = vctrl
        except (TypeError, ValueError):
            raise MeasurementError("vctrl must be a (time, value) pair") from None
        time, value = _waveform(time, value, "vctrl")
        drift_limit = _number("drift_limit", drift_limit)
        if time[0] > reference[0] or time[-1] < reference[-1]:
            raise MeasurementError(f"vctrl covers {time[0]:.6g} s to {time[-1]:.6g} s, not the "
                                   f"last {cycles} reference edges")
        means = np.diff(_integral(time, value, reference)) / spacing
        drift = float(np.polyfit(np.arange(means.size), means, 1)[0])
        holds = holds and abs(drift) <= drift_limit
    return Lock(bool(holds), float(worst), float(period), float(period_error), errors,
                int(cycles - matched.size), drift)


# reference spur

@dataclass
class Spur:
    dbc: float
    amplitude: float
    kick: float
    periods: int
    phasor: complex = 0j


def spur(out_edges, f_ref, ratio):
    """Reference spur of the output from its edge times.

    The last K edges that make up whole reference periods are used, at least four periods.
    The time error e_k is the distance of edge k from a least-squares line a + k T' through
    the edge times. With T = 1 / (ratio f_ref) its component at f_ref is
    E = (2/K) sum e_k exp(-j 2 pi f_ref k T), and the phase deviation phi_p = 2 pi f_out |E|
    gives a sideband of 20 log10(phi_p / 2) dBc. amplitude is |E| in seconds and phasor is E,
    with its phase taken from the first edge used. kick is pi |E|, the jump per reference
    period of a sawtooth with the same fundamental. A spur under SPUR_FLOOR_DBC is given as
    the floor.
    """
    out_edges = _times("out_edges", out_edges)
    f_ref = _number("f_ref", f_ref)
    ratio = _whole("ratio", ratio, 3)
    count = out_edges.size // ratio
    if count < 4:
        raise MeasurementError(f"{out_edges.size} output edges hold {count} whole reference "
                               f"periods at ratio {ratio}, at least 4 needed")

    samples = count * ratio
    times = out_edges[-samples:] - out_edges[-samples]
    k = np.arange(samples)
    period = 1.0 / (ratio * f_ref)
    phase = 2 * np.pi * f_ref * k * period

    # the tone is fitted with the line because a line alone over a few periods takes up part of it
    basis = np.column_stack([np.ones(samples), k, np.cos(phase), np.sin(phase)])
    offset, slope = np.linalg.lstsq(basis, times, rcond=None)[0][:2]
    error = times - (offset + k * slope)

    # a missing or extra edge shows as a step of a whole period in the error
    if abs(slope / period - 1.0) > 0.01:
        raise MeasurementError(f"output period {slope:.6g} s is not 1 / (ratio f_ref) = {period:.6g} s")
    if np.max(np.abs(error)) > period / 4:
        raise MeasurementError("output edges depart from a steady period by over a quarter period, "
                               "so an edge is missing or extra")

    phasor = 2.0 / samples * np.sum(error * np.exp(-1j * phase))
    amplitude = abs(phasor)
    deviation = 2 * np.pi * ratio * f_ref * amplitude
    if deviation / 2 <= 10 ** (SPUR_FLOOR_DBC / 20):
        dbc = SPUR_FLOOR_DBC
    else:
        dbc = 20 * np.log10(deviation / 2)
    return Spur(float(dbc), float(amplitude), float(np.pi * amplitude), count, complex(phasor))


def spur_dbc(out_edges, f_ref, ratio):
    return spur(out_edges, f_ref, ratio).dbc


# supply power

def average_power(time, current, vdd, start, stop, *, convention):
    """vdd times the mean supply current over [start, stop], trapezoidal on the given grid.

    convention is "ngspice" for the branch current of the supply source as ngspice gives it
    (negative while the supply delivers) or "delivered" for the current drawn from the supply.
    A negative power raises, because it means the convention does not fit the trace.
    """
    time, current = _waveform(time, current, "current")
    vdd = _number("vdd", vdd)
    start = _number("start", start, positive=False)
    stop = _number("stop", stop, positive=False)
    if convention not in CONVENTIONS:
        raise MeasurementError(f"convention must be 'ngspice' or 'delivered', got {convention!r}")
    if not time[0] <= start < stop <= time[-1]:
        raise MeasurementError(f"window {start:.6g} s to {stop:.6g} s is not inside the data "
                               f"({time[0]:.6g} s to {time[-1]:.6g} s) or is empty")

    area = np.diff(_integral(time, current, np.array([start, stop])))[0]
    drawn = -area if convention == "ngspice" else area
    power = vdd * drawn / (stop - start)
    if power < 0:
        raise MeasurementError(f"supply absorbs {-power:.6g} W on average, "
                               f"so the current is not signed as {convention!r} says")
    return float(power)


# settling

def settled(time, vctrl, t_ref, cycles):
    """Least-squares slope of the per-cycle mean of vctrl over the last `cycles` reference
    periods of the trace, in volts per reference cycle.

    Averaging over whole reference periods removes the charge-pump ripple whatever its phase.
    """
    time, vctrl = _waveform(time, vctrl, "vctrl")
    t_ref = _number("t_ref", t_ref)
    cycles = _whole("cycles", cycles, 2)
    bounds = time[-1] - t_ref * np.arange(cycles, -1, -1)
    if bounds[0] < time[0]:
        raise MeasurementError(f"trace spans {time[-1] - time[0]:.6g} s, "
                               f"{cycles} reference periods need {cycles * t_ref:.6g} s")

    means = np.diff(_integral(time, vctrl, bounds)) / t_ref
    return float(np.polyfit(np.arange(cycles), means, 1)[0])
