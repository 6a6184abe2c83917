"""Block figures of the pump, filter, paths, detectors, bias and reference buffer for the loop model.

    python3 -m dectile.blockfigs --corner tt [--workers 2] [--only NAME ...]

The bias's start from power-up is not a block figure and runs only when named:

    python3 -m dectile.blockfigs --corner ss [--temp -40] --only bias_power_up [--en-delay 15e-9]
"""

import argparse
import json
import math
import re
import resource
import sys
from pathlib import Path

import numpy as np

from dectile import deck, ringdeck, spice
from dectile.measure import MeasurementError, crossings
from dectile.ringfigs import Job, read_raw, run_jobs

DECKS = spice.ROOT / "benches" / "model"
T_REF = 4e-9

# bias start-up and pump current
BIAS_EN = 2e-9
BIAS_SWEEP = 1.6e-6
CODE_TIME = 5e-9
CODE_SETTLE = 1e-9
FINAL_SPAN = 80e-9
FINAL_DRIFT = 2e-3
SETTLE_BAND = 0.01
CODES = 16
BIAS_TMAX = 100e-12
VSEL_TIME = 20e-9
VSEL_SETTLE = 10e-9

# bias start from power-up: the supply's ramp, the record from en on (the slowest start, ss devices at
# -40 C with en 15 ns after the ramp, settles about 2.1 us after en), the logic's bias wait (320 cycles)
# and the times after en at which the ring's current is read as a share of its final value
POWER_RAMP = 5e-9
POWER_EN_DELAY = 15e-9
POWER_SPAN = 3.2e-6
BIAS_WAIT = 320 * T_REF
POWER_TIMES = (0.5e-6, 1.0e-6, BIAS_WAIT, 1.5e-6, 2.0e-6)

# pump noise
NOISE_EXCLUDED = ("n.xcp.noa1", "n.xcp.noa2", "n.xcp.nol1", "n.xcp.nol2", "n.xcp.nots",
                  "r.xcp.rtail", "r.xcp.rdmy")
NOISE_SUM_TOLERANCE = 0.02
NOISE_BAND = (2e6, 3e8)
NOISE_MISFIT = 0.1

# filter
FILTER_FIT_TOLERANCE = 0.01
FILTER_AGREEMENT = 0.10
FILTER_ROUNDS = 4

# phase detector and sign detector
LEAD_IN = 10e-12
SIGN_UP = (-2.6e-12, -0.9e-12, -0.1e-12, 0.6e-12, 1.7e-12, 3.4e-12)
SIGN_DOWN = (2.5e-12, 1.0e-12, 0.3e-12, -0.5e-12, -1.7e-12)
WINDOW = tuple(k * 3e-12 for k in range(3, 13))
WIDE_WINDOW = tuple(k * 3e-12 for k in range(13, 25))
DETECT_PERIODS = 36
DETECT_FIRST = 1.00013e-9
CHARGE_BEFORE = 0.5e-9
READ_AFTER_FALL = 1.5e-9
DETECT_TMAX = 1e-12
DETECT_PERIOD = 1.5e-9
PLACE_TOLERANCE = 0.3e-12
SLOPE_RANGE = (30e-6, 400e-6)

# window comparators
VWIN_TAPS = {"low": 14 / 56, "high": 43 / 56}
VWIN_BELOW = 0.037
VWIN_ABOVE = 0.043
VWIN_STEPS = 7
VWIN_READ = 1.2e-9

# paths
PATH_BAND = 20
PATH_RATIO = 8
PATH_STOP = 5.6e-9
PATH_SETTLE = 1.5e-9
PATH_SPREAD = 0.5e-12
TRIM_CODES = 128
TRIM_HOLD = 0.25e-9
TRIM_FIRST = 1.13e-9
TRIM_TIMED = 0.13e-9
TRIM_STOP = 33.2e-9
TRIM_TMAX = 1.5e-12

# reference buffer edge
REF_EDGE = 0.5e-9
REF_NODES = {"xrefbuf.refin_b": "fall", "xrefbuf.ramp": "fall", "xrefbuf.ra_b": "rise",
             "xrefbuf.ra_d": "fall", "ref_ra": "rise"}
SLOPE_POINTS = 2


class BlockError(ValueError):
    pass


# deck filling

def model_deck(name, setting, params=None, extra=(), folder=DECKS):
    """A deck of benches/model (or another folder) with some .param values replaced and extra lines
    ahead of its options."""
    path = Path(folder) / name
    if not path.is_file():
        raise BlockError(f"deck {path} does not exist")
    lines = path.read_text().splitlines()
    body = [line for line in lines[1:] if not deck.OWN_INCLUDE.match(line)]
    while body and body[-1].strip().lower() in ("", ".end"):
        body.pop()
    remaining = dict(params or {})
    for index, line in enumerate(body):
        if not line.startswith(".param "):
            continue
        items = line[len(".param "):].split()
        for position, item in enumerate(items):
            key = item.split("=", 1)[0]
            if key in remaining:
                items[position] = f"{key}={remaining.pop(key)}"
        body[index] = ".param " + " ".join(items)
    if remaining:
        raise BlockError(f"{name} has no parameter {', '.join(remaining)}")
    if extra:
        at = next((k for k, line in enumerate(body) if line.startswith((".option", ".tran", ".control"))),
                  len(body))
        body[at:at] = list(extra)
    return spice.deck_text(lines[0], setting, "\n".join(body))


def run_model_deck(name, setting, folder, params=None, extra=(), run_name=None):
    result = spice.run(model_deck(name, setting, params, extra), folder, run_name or Path(name).stem)
    return result, analysis_seconds(result.log)


def analysis_seconds(log):
    times = [float(value) for value in re.findall(r"^Total analysis time \(seconds\) = ([0-9.eE+-]+)",
                                                   log, re.MULTILINE)]
    if not times:
        raise BlockError("the ngspice log holds no analysis time (rusage time missing)")
    return sum(times)


def needs_cells(setting, cells):
    for cell in cells:
        if not re.search(rf"^\s*\.subckt\s+{cell}\b", setting.netlist, re.MULTILINE | re.IGNORECASE):
            raise BlockError(f"the netlist of this run holds no cell {cell} (circuits/{cell}.sp)")


def figure(result, name):
    if name not in result.figures:
        raise BlockError(f"{result.folder}: the log gives no {name}")
    return result.figures[name]


def initial_lines(nodes):
    return [".ic " + " ".join(f"v({node})={value:.6f}" for node, value in sorted(nodes.items()))]


# checks on input data

def _array(name, values, minimum=1):
    try:
        array = np.asarray(values, dtype=float)
    except (TypeError, ValueError):
        raise BlockError(f"{name} is not a numeric series") from None
    if array.ndim != 1 or array.size < minimum:
        raise BlockError(f"{name} must hold at least {minimum} values in one dimension")
    if not np.all(np.isfinite(array)):
        raise BlockError(f"{name} holds a value that is not a number")
    return array


def _pair(xname, x, yname, y, minimum=1):
    x, y = _array(xname, x, minimum), _array(yname, y, minimum)
    if x.size != y.size:
        raise BlockError(f"{xname} holds {x.size} values but {yname} {y.size}")
    return x, y


def _window_mean(time, value, start, stop):
    inside = (time >= start) & (time <= stop)
    if np.count_nonzero(inside) < 2 or time[0] > start or time[-1] < stop:
        raise BlockError(f"the record does not cover {start * 1e9:.3f} to {stop * 1e9:.3f} ns")
    grid = np.concatenate([[start], time[inside], [stop]])
    level = np.interp(grid, time, value)
    return float(np.trapezoid(level, grid) / (stop - start))


def _window_integral(time, value, start, stop):
    if time[0] > start or time[-1] < stop:
        raise BlockError(f"the record does not cover {start * 1e9:.3f} to {stop * 1e9:.3f} ns")
    inside = (time > start) & (time < stop)
    grid = np.concatenate([[start], time[inside], [stop]])
    return float(np.trapezoid(np.interp(grid, time, value), grid))


# measurements

def settle_time(time, value, start, final, band=SETTLE_BAND):
    """Time from start until value stays within band (a share) of final."""
    time, value = _pair("time", time, "value", value, 2)
    if np.any(np.diff(time) <= 0):
        raise BlockError("time is not strictly increasing")
    if not math.isfinite(final) or final == 0:
        raise BlockError(f"final value must be a finite non-zero number, got {final!r}")
    if not time[0] <= start < time[-1]:
        raise BlockError(f"start {start:.4g} s lies outside the record")
    outside = np.abs(value - final) > band * abs(final)
    late = np.flatnonzero(outside & (time >= start))
    if late.size == 0:
        return 0.0
    last = late[-1]
    if last == time.size - 1:
        raise BlockError("the value is still outside its band at the end of the record")
    # crossing into the band between the last sample outside and the next
    edge = final + np.sign(value[last] - final) * band * abs(final)
    fraction = (edge - value[last]) / (value[last + 1] - value[last])
    return float(time[last] + fraction * (time[last + 1] - time[last]) - start)


def code_currents(time, current, first, length, count=CODES, settle=CODE_SETTLE):
    """Mean current over each code's window after its settling time."""
    time, current = _pair("time", time, "current", current, 2)
    return [_window_mean(time, current, first + k * length + settle, first + (k + 1) * length)
            for k in range(count)]


def period_errors(ref_edges, div_edges, t_ref=T_REF):
    """div less ref for every reference edge, from the nearest divider edge."""
    ref_edges = _array("reference edges", ref_edges)
    div_edges = _array("divider edges", div_edges)
    index = np.clip(np.searchsorted(div_edges, ref_edges), 1, div_edges.size - 1) if div_edges.size > 1 \
        else np.zeros(ref_edges.size, dtype=int)
    candidates = np.stack([div_edges[index - 1 if div_edges.size > 1 else index], div_edges[index]])
    nearest = candidates[np.argmin(np.abs(candidates - ref_edges), axis=0), np.arange(ref_edges.size)]
    errors = nearest - ref_edges
    missing = np.flatnonzero(np.abs(errors) > t_ref / 2)
    if missing.size:
        raise BlockError(f"reference edge {missing[0]} has no divider edge within half a period")
    return errors


def charge_offset(errors, charges):
    """Error at which the net charge per period is zero, from a least-squares line.

    The charge must rise with the error, because a late divider edge lengthens up.
    Returns the offset and the slope (A).
    """
    errors, charges = _pair("errors", errors, "charges", charges, 2)
    if np.ptp(errors) <= 0:
        raise BlockError("the errors do not differ")
    slope, intercept = np.polyfit(errors, charges, 1)
    if slope <= 0:
        raise BlockError(f"the net charge falls as the divider lags ({slope * 1e6:.3g} uA), "
                         "so up and dn are swapped")
    return float(-intercept / slope), float(slope)


def flip_point(errors, decisions):
    """Error halfway between the last decision of the old value and the first of the new one.

    The decisions are taken in sweep order and must change exactly once.
    """
    errors, decisions = _pair("errors", errors, "decisions", decisions, 2)
    if not np.all(np.isin(decisions, (0, 1))):
        raise BlockError("decisions must be 0 or 1")
    changes = np.flatnonzero(np.diff(decisions) != 0)
    if changes.size == 0:
        raise BlockError(f"the decision stays {int(decisions[0])} from {errors[0] * 1e12:.2f} to "
                         f"{errors[-1] * 1e12:.2f} ps")
    if changes.size > 1:
        raise BlockError(f"the decision changes {changes.size} times in one sweep")
    k = changes[0]
    return float((errors[k] + errors[k + 1]) / 2)


def sign_offset(up_errors, up_sign, down_errors, down_sign):
    """Offset of the sign decision, the mean of its flip in a rising and a falling sweep.

    sign is 1 when the reference edge comes first, so it must rise in the rising sweep.
    """
    up = flip_point(up_errors, up_sign)
    down = flip_point(down_errors, down_sign)
    if np.asarray(up_sign)[-1] != 1 or np.asarray(down_sign)[-1] != 0:
        raise BlockError("sign is 0 for a late divider edge, so the detector reads the wrong way")
    return (up + down) / 2, up - down


def window_threshold(late_errors, late_win, early_errors, early_win):
    """Leads above which win is set, with the divider late and with it early, and their mean."""
    late = flip_point(late_errors, late_win)
    early = flip_point(early_errors, early_win)
    if np.asarray(late_win)[-1] != 1 or np.asarray(early_win)[-1] != 1:
        raise BlockError("win falls as the lead grows")
    if late <= 0 or early >= 0:
        raise BlockError("window sweeps must run from small to large leads of either sign")
    return (late - early) / 2, late, -early


def overlap(up_rise, up_fall, dn_rise, dn_fall):
    """Time that up and dn are both high."""
    width = min(up_fall, dn_fall) - max(up_rise, dn_rise)
    if not math.isfinite(width) or width <= 0:
        raise BlockError(f"up and dn do not overlap ({width * 1e12:.2f} ps)")
    return float(width)


def _weighted_solve(columns, target, weight):
    """Real least-squares solution of columns x = target, each complex row weighted."""
    matrix = columns * weight[:, None]
    stacked = np.vstack([matrix.real, matrix.imag])
    scale = np.abs(stacked).max(axis=0)
    if np.any(scale == 0):
        raise BlockError("the fit has a column of zeros")
    right = np.concatenate([(target * weight).real, (target * weight).imag])
    return np.linalg.lstsq(stacked / scale, right, rcond=None)[0] / scale


def fit_node(frequency, impedance, rounds=FILTER_ROUNDS):
    """R, C1 and C2 of the vctrl node, from its impedance.

    The node is fitted as a conductance g, a capacitance C2, R in series with C1, and a second
    series branch (vwin's input filters, about 200 kohm with 50 fF). The two time constants come
    from a linearised fit of Y D(s) = N(s) with D of second and N of third order, reweighted by
    1 / |D| each round, and g, C2 and the branch capacitances from a linear fit with those time
    constants held. The branch with the larger capacitance is R with C1. The loop model takes
    c2 as the node's whole capacitance beside C1 below the branch's corner, C2 plus the branch,
    so that it never counts less capacitance on vctrl than the node has.
    """
    frequency, _ = _pair("frequency", frequency, "impedance", np.abs(np.asarray(impedance, dtype=complex)), 8)
    impedance = np.asarray(impedance, dtype=complex)
    if not np.all(np.isfinite(impedance)) or np.any(impedance == 0):
        raise BlockError("impedance holds a zero or a value that is not a number")
    if np.any(frequency <= 0) or np.any(np.diff(frequency) <= 0):
        raise BlockError("frequencies must be positive and rising")
    admittance = 1 / impedance
    s = 2j * np.pi * frequency

    weight = 1 / np.abs(admittance)
    columns = np.column_stack([np.ones_like(s), s, s ** 2, s ** 3, -s * admittance, -s ** 2 * admittance])
    for _ in range(rounds):
        solution = _weighted_solve(columns, admittance, weight)
        first, second = solution[4], solution[5]
        weight = 1 / np.abs(admittance * (1 + first * s + second * s ** 2))
    if second <= 0 or first * first < 4 * second:
        raise BlockError("the fit gives no two real time constants")
    times = np.sort(-1 / np.roots([second, first, 1.0]).real)
    if np.any(times <= 0):
        raise BlockError("the fit gives a time constant that is not positive")

    branches = np.column_stack([np.ones_like(s), s, s / (1 + s * times[0]), s / (1 + s * times[1])])
    g, c2, first_c, second_c = _weighted_solve(branches, admittance, 1 / np.abs(admittance))
    if min(c2, first_c, second_c) <= 0:
        raise BlockError(f"the fit gives capacitances {c2:.3g}, {first_c:.3g} and {second_c:.3g} F")
    model = g + s * c2 + s * first_c / (1 + s * times[0]) + s * second_c / (1 + s * times[1])
    misfit = float(np.max(np.abs(model - admittance) / np.abs(admittance)))
    if first_c >= second_c:
        (c1, tau1), (cb, taub) = (first_c, times[0]), (second_c, times[1])
    else:
        (c1, tau1), (cb, taub) = (second_c, times[1]), (first_c, times[0])
    return {"r": float(tau1 / c1), "c1": float(c1), "c2": float(c2 + cb), "g": float(g),
            "c2_plain": float(c2), "r_branch": float(taub / cb), "c_branch": float(cb), "misfit": misfit}


def bisect(decide, low, high, steps):
    """Level at which decide(level) turns from False to True, by halving [low, high]."""
    if not low < high:
        raise BlockError(f"bisection needs low < high, got {low!r} and {high!r}")
    if decide(low) or not decide(high):
        raise BlockError(f"the decision does not change between {low:.4f} and {high:.4f}")
    for _ in range(steps):
        middle = (low + high) / 2
        if decide(middle):
            high = middle
        else:
            low = middle
    return (low + high) / 2


def slope_at(time, value, level, edge, after=None):
    """Rate of change at the first crossing of level on the edge, from the samples around it."""
    time, value = _pair("time", time, "value", value, 2 * SLOPE_POINTS + 1)
    try:
        times = crossings(time, value, level, edge)
    except MeasurementError as error:
        raise BlockError(str(error)) from None
    if after is not None:
        times = times[times > after]
    if times.size == 0:
        raise BlockError(f"no {edge} crossing of {level:.4f}")
    k = int(np.searchsorted(time, times[0]))
    lo, hi = max(0, k - SLOPE_POINTS), min(time.size, k + SLOPE_POINTS)
    slope = np.polyfit(time[lo:hi], value[lo:hi], 1)[0]
    if (edge == "rise") != (slope > 0):
        raise BlockError(f"the {edge} edge has a slope of the wrong sign")
    return float(abs(slope))


def edge_jitter_psd(noise_rms, slopes, f_ref=1 / T_REF):
    """One-sided time-noise PSD (s^2/Hz) of an edge sampled once a reference period.

    Each node adds its integrated noise voltage over its slope at the crossing. The variance
    of the edge, repeated at f_ref with no correlation from edge to edge, spreads evenly from
    0 to f_ref / 2.
    """
    names = set(noise_rms) | set(slopes)
    for name in names:
        if name not in noise_rms or name not in slopes:
            raise BlockError(f"node {name} lacks its noise or its slope")
        if not (math.isfinite(noise_rms[name]) and noise_rms[name] >= 0):
            raise BlockError(f"noise at {name} is not a non-negative number")
        if not (math.isfinite(slopes[name]) and slopes[name] > 0):
            raise BlockError(f"slope at {name} is not a positive number")
    if not names:
        raise BlockError("no node given")
    variance = sum((noise_rms[name] / slopes[name]) ** 2 for name in names)
    return 2 * variance / f_ref, variance


def kept_noise(vectors, excluded, tolerance=NOISE_SUM_TOLERANCE):
    """Output noise PSD from every element except the excluded ones, by frequency.

    An element's total density is onoise_NAME, beside its parts onoise_NAME_SUFFIX. The
    elements must add up to the whole output within the tolerance.
    """
    for name in ("frequency", "onoise_spectrum"):
        if name not in vectors:
            raise BlockError(f"the noise run gives no {name}")
    elements = [name for name in vectors if name.startswith("onoise_") and f"{name}_1overf" in vectors]
    if not elements:
        raise BlockError("the noise run gives no element's noise")
    for name in excluded:
        if f"onoise_{name}" not in elements:
            raise BlockError(f"no noise of {name} in the noise run")
    frequency = _array("frequency", vectors["frequency"], 2)
    squares = {name: _array(name, vectors[name], frequency.size) ** 2 for name in elements}
    whole = _array("onoise_spectrum", vectors["onoise_spectrum"], frequency.size) ** 2
    total = sum(squares.values())
    worst = float(np.max(np.abs(total / whole - 1)))
    if worst > tolerance:
        raise BlockError(f"the elements' noise departs from the whole output by {worst:.1%}")
    kept = sum(value for name, value in squares.items() if name[len("onoise_"):] not in excluded)
    return frequency, kept


def white_flicker(frequency, psd, band):
    """White level and flicker coefficient of S(f) = white + flicker / f over the band.

    A least-squares fit in relative terms, so that every frequency counts alike.
    """
    frequency, psd = _pair("frequency", frequency, "psd", psd, 2)
    inside = (frequency >= band[0]) & (frequency <= band[1])
    if np.count_nonzero(inside) < 3:
        raise BlockError(f"fewer than 3 frequencies between {band[0]:g} and {band[1]:g} Hz")
    if np.any(psd[inside] <= 0):
        raise BlockError("the PSD holds a value that is not positive")
    f, s = frequency[inside], psd[inside]
    matrix = np.column_stack([1 / s, 1 / (f * s)])
    white, flicker = np.linalg.lstsq(matrix, np.ones_like(s), rcond=None)[0]
    if white <= 0 or flicker < 0:
        raise BlockError(f"the fit gives a white level of {white:.3g} and a flicker part of {flicker:.3g}")
    misfit = float(np.max(np.abs((white + flicker / f) / s - 1)))
    return {"white": float(white), "flicker": float(flicker), "misfit": misfit}


def fine_crossings(time, value, level, edge):
    """Times at which value passes level, each from a cubic in the value through the two samples on
    either side.

    A straight line between samples 1.5 ps apart moves single trim steps by up to 0.07 ps at ff, a
    fifth of a step, and by a different amount at every code. The edges rise fast and settle slowly,
    so time is fitted as a function of the value, which keeps the error near 0.02 ps. Crossings
    within two samples of either end of the record keep the straight line.
    """
    try:
        coarse = crossings(time, value, level, edge)
    except MeasurementError as error:
        raise BlockError(str(error)) from None
    high = value >= level
    index = np.flatnonzero(~high[:-1] & high[1:] if edge == "rise" else high[:-1] & ~high[1:])
    fine = coarse.copy()
    for position, first in enumerate(index):
        if first < 1 or first + 2 >= value.size:
            continue
        window = slice(first - 1, first + 3)
        levels = value[window] - level
        if not (np.all(np.diff(levels) > 0) if edge == "rise" else np.all(np.diff(levels) < 0)):
            raise BlockError(f"the {edge} at {coarse[position] * 1e9:.4f} ns is not monotonic over four samples")
        scale = abs(levels[2] - levels[1])
        offsets = time[window] - time[first]
        fine[position] = time[first] + np.polyval(np.polyfit(levels / scale, offsets, 3), 0.0)
    return fine


def trim_delays(time, tap, dclk, level, first=TRIM_FIRST, hold=TRIM_HOLD, timed=TRIM_TIMED, codes=TRIM_CODES):
    """Delay from the rising tap edge to the next rising dclk edge, one code a hold time."""
    time, tap = _pair("time", time, "tap", tap, 4)
    _, dclk = _pair("time", time, "dclk", dclk, 4)
    taps = fine_crossings(time, tap, level, "rise")
    clocks = fine_crossings(time, dclk, level, "rise")
    delays = []
    for code in range(codes):
        start = first + code * hold + timed
        edge = taps[(taps >= start) & (taps < start + hold / 2)]
        if edge.size == 0:
            raise BlockError(f"no tap edge for code {code}")
        after = clocks[clocks > edge[0]]
        if after.size == 0 or after[0] > first + (code + 1) * hold:
            raise BlockError(f"no dclk edge after the tap edge of code {code} before the next code")
        delays.append(float(after[0] - edge[0]))
    return delays


def trim_steps(delays, codes=TRIM_CODES):
    """Largest and smallest step between adjacent codes, the range on each side of mid code and
    whether every step is above zero, from the delays of every code in order."""
    delays = _array("trim delays", delays, 2)
    if delays.size != codes:
        raise BlockError(f"the trim table holds {delays.size} delays, expected {codes}")
    steps = np.diff(delays)
    mid = codes // 2
    return {"step_max_s": float(steps.max()), "step_min_s": float(steps.min()),
            "range_low_s": float(delays[mid] - delays[0]), "range_high_s": float(delays[-1] - delays[mid]),
            "monotonic": bool(np.all(steps > 0))}


def previous(edges, times, name):
    index = np.searchsorted(edges, times) - 1
    if np.any(index < 0):
        raise BlockError(f"an edge has no {name} edge before it")
    return edges[index]


def path_delays(data, level, settle=PATH_SETTLE, spread=PATH_SPREAD):
    """ra to div through tap and dclk, and ref_ra to ref_pfd, from rising edges after settle."""
    edges = {}
    for name in ("ra", "tap", "dclk", "div", "ref_ra", "ref_pfd"):
        if name not in data:
            raise BlockError(f"no {name} in the path record")
        try:
            edges[name] = crossings(data["time"], data[name], level, "rise")
        except MeasurementError as error:
            raise BlockError(f"{name}: {error}") from None
    div = edges["div"][edges["div"] > settle]
    ref_pfd = edges["ref_pfd"][edges["ref_pfd"] > settle]
    if div.size < 2 or ref_pfd.size < 1:
        raise BlockError(f"{div.size} div and {ref_pfd.size} ref_pfd edges after settling")
    dclk = previous(edges["dclk"], div, "dclk")
    tap = previous(edges["tap"], dclk, "tap")
    ra = previous(edges["ra"], tap, "ra")
    ref_ra = previous(edges["ref_ra"], ref_pfd, "ref_ra")
    divider, replica = div - ra, ref_pfd - ref_ra
    if np.ptp(divider) > spread:
        raise BlockError(f"the divider path moves by {np.ptp(divider) * 1e12:.2f} ps between edges")
    return float(divider.mean()), float(replica.mean())


# jobs

def bias_job(setting, folder):
    params = {"ten": f"{BIAS_EN:.4e}", "tsweep": f"{BIAS_SWEEP:.4e}", "tcode": f"{CODE_TIME:.4e}",
              "stop": f"{BIAS_SWEEP + CODES * CODE_TIME:.4e}", "tmax": f"{BIAS_TMAX:.2e}"}
    result, cpu = run_model_deck("bias_start.sp", setting, folder, params)
    data = spice.read_wrdata(Path(folder) / "bias.txt", ["en", "ib_vco", "ib_cp", "out", "vhold", "ring"])
    time = data["time"]
    levels = [_window_mean(time, data["vhold"], BIAS_SWEEP - (4 - k) * VSEL_TIME + VSEL_SETTLE,
                           BIAS_SWEEP - (3 - k) * VSEL_TIME) for k in range(4)]
    rise = en_rise(time, data["en"], setting.vdd)
    finals, settles, settle = start_settling(time, data, rise, BIAS_SWEEP)
    currents = code_currents(time, data["out"], BIAS_SWEEP, CODE_TIME)
    if min(currents) <= 0:
        raise BlockError("the pump gives no up current at some code")
    return {"vhold": levels, "ib_vco": finals["ib_vco"], "ib_cp": finals["ib_cp"], "ring": finals["ring"],
            "settle_vco_s": settles["ib_vco"], "settle_ring_s": settles["ring"], "settle_cp_s": settles["ib_cp"],
            "settle_s": settle, "i_cp": currents, "cpu_s": cpu}


def power_up_job(setting, folder, delay=POWER_EN_DELAY):
    """The bias from power-up: the supply ramps from 0 to vdd in POWER_RAMP from the operating point of an
    unpowered tile, and en rises delay after the ramp. The times after en until the currents stay within 1 %
    of their final values, and the ring's current at POWER_TIMES after en as a share of its final value."""
    # rounded as the deck gets them, so that the record ends where the final window does
    ten = float(f"{POWER_RAMP + delay:.6e}")
    stop = float(f"{ten + POWER_SPAN:.6e}")
    # tsweep after stop: vsel and the pump's code stay put for the whole record
    params = {"up": 1, "tramp": f"{POWER_RAMP:.4e}", "ten": f"{ten:.6e}", "tsweep": f"{stop + 100e-9:.6e}",
              "stop": f"{stop:.6e}", "tmax": f"{BIAS_TMAX:.2e}"}
    result, cpu = run_model_deck("bias_start.sp", setting, folder, params)
    data = spice.read_wrdata(Path(folder) / "bias.txt", ["en", "ib_vco", "ib_cp", "out", "vhold", "ring"])
    time = data["time"]
    rise = en_rise(time, data["en"], setting.vdd)
    finals, settles, settle = start_settling(time, data, rise, stop)
    shares = shares_after(time, data["ring"], rise, finals["ring"], POWER_TIMES)
    figures = {"en_delay_s": delay, "ring": finals["ring"], "settle_vco_s": settles["ib_vco"],
               "settle_ring_s": settles["ring"], "settle_cp_s": settles["ib_cp"], "settle_s": settle}
    figures.update({f"ring_share_{after * 1e9:.0f}ns": share for after, share in zip(POWER_TIMES, shares)})
    figures["cpu_s"] = cpu
    return figures


def shares_after(time, value, start, final, afters):
    """value at each of the times afters after start, as a share of final, interpolated between samples."""
    time, value = _pair("time", time, "value", value, 2)
    if np.any(np.diff(time) <= 0):
        raise BlockError("time is not strictly increasing")
    if not math.isfinite(final) or final == 0:
        raise BlockError(f"final value must be a finite non-zero number, got {final!r}")
    shares = []
    for after in afters:
        at = start + after
        if not time[0] <= at <= time[-1]:
            raise BlockError(f"{after * 1e9:.0f} ns after {start * 1e9:.3f} ns lies outside the record")
        shares.append(float(np.interp(at, time, value) / final))
    return shares


def en_rise(time, en, vdd):
    """The time at which en crosses half supply, rising, once in the record."""
    try:
        rise = crossings(time, en, vdd / 2, "rise")
    except MeasurementError as error:
        raise BlockError(f"en: {error}") from None
    if rise.size != 1:
        raise BlockError(f"en rises {rise.size} times")
    return float(rise[0])


def start_settling(time, currents, start, end, span=FINAL_SPAN, drift=FINAL_DRIFT):
    """Final value of ib_vco, the ring's current and ib_cp over the last span before end, the time
    from start until each stays within 1 % of it, and the later of the ring's and ib_cp's times.

    The ring's current is the drain current of the copy of its legs. It follows ib_vco only as
    ib_vco charges cib, so it stands for ib_vco in the bias's settling.
    """
    time = _array("time", time, 2)
    finals, settles = {}, {}
    for name in ("ib_vco", "ring", "ib_cp"):
        if name not in currents:
            raise BlockError(f"the record holds no {name}")
        value = _array(name, currents[name], time.size)
        final = _window_mean(time, value, end - span, end)
        before = _window_mean(time, value, end - 2 * span, end - span)
        if final <= 0 or abs(before / final - 1) > drift:
            raise BlockError(f"{name} is {before * 1e6:.4f} uA and then {final * 1e6:.4f} uA in the last "
                             f"{2 * span * 1e9:.0f} ns, so it has not settled")
        finals[name] = final
        inside = time <= end
        settles[name] = settle_time(time[inside], value[inside], start, final)
    return finals, settles, max(settles["ring"], settles["ib_cp"])


def pump_noise_job(setting, folder):
    result, cpu = run_model_deck("pump_noise.sp", setting, folder)
    vectors = read_raw(Path(folder) / "noise.raw")
    frequency, kept = kept_noise(vectors, NOISE_EXCLUDED)
    fit = white_flicker(frequency, kept, NOISE_BAND)
    if fit["misfit"] > NOISE_MISFIT:
        raise BlockError(f"the pump noise departs by {fit['misfit']:.1%} from a white and a 1/f part")
    return {"white": fit["white"], "flicker": fit["flicker"], "misfit": fit["misfit"],
            "i_net": figure(result, "i_net"), "cpu_s": cpu}


def filter_job(setting, folder):
    needs_cells(setting, ["lpf", "vwin", "cp", "vco"])
    result, cpu = run_model_deck("filter_ac.sp", setting, folder)
    fits = {}
    for mode in ("low", "high"):
        data = spice.read_wrdata(Path(folder) / f"acq_{mode}.txt", ["real", "imag"])
        fits[mode] = fit_node(data["time"], data["real"] + 1j * data["imag"])
        if fits[mode]["misfit"] > FILTER_FIT_TOLERANCE:
            raise BlockError(f"the vctrl node with acq {mode} departs by {fits[mode]['misfit']:.1%} "
                             "from R with C1, C2 and vwin's branch")
    for name in ("c1", "c2", "c_branch"):
        if abs(fits["high"][name] / fits["low"][name] - 1) > FILTER_AGREEMENT:
            raise BlockError(f"{name} reads {fits['low'][name]:.4g} F with acq low and "
                             f"{fits['high'][name]:.4g} F with acq high")
    if fits["high"]["r"] <= fits["low"]["r"]:
        raise BlockError("acq high does not add resistance")
    return {"r": fits["low"]["r"], "r_acq": fits["high"]["r"] - fits["low"]["r"],
            "c1": fits["low"]["c1"], "c2": fits["low"]["c2"], "misfit_low": fits["low"]["misfit"],
            "misfit_high": fits["high"]["misfit"], "c1_acq": fits["high"]["c1"], "c2_acq": fits["high"]["c2"],
            "c2_plain": fits["low"]["c2_plain"], "r_branch": fits["low"]["r_branch"],
            "c_branch": fits["low"]["c_branch"], "vctrl_op": figure(result, "vctrl_op"), "cpu_s": cpu}


def pump_rest(setting, folder):
    """The pump's node voltages at rest with up and dn low, as .ic lines for the detector decks."""
    result, cpu = run_model_deck("pump_rest.sp", setting, folder)
    voltages = spice.final_voltages(Path(folder) / "rest.raw")
    nodes = {node: value for node, value in voltages.items() if node.startswith("xcp.") or node == "ib"}
    if not any(node.startswith("xcp.") for node in nodes):
        raise BlockError(f"{folder}: the rest state holds no pump node")
    # uic would charge the capacitors between pump nodes and the supply from a supply at zero
    nodes.update({"vddcp": setting.vdd, "cpout": setting.vdd / 2, "cpheld": setting.vdd / 2})
    return initial_lines(nodes), cpu


def detector_params(errors, tmax, period=T_REF):
    if len(errors) > DETECT_PERIODS:
        raise BlockError(f"{len(errors)} periods, the deck holds {DETECT_PERIODS}")
    padded = list(errors) + [LEAD_IN] * (DETECT_PERIODS - len(errors))
    params = {f"e{k}": f"{value * 1e12:.4f}p" for k, value in enumerate(padded)}
    params.update(tref=f"{period:.4e}", stop=f"{DETECT_FIRST + (len(errors) - 0.075) * period + 0.00024e-9:.6e}",
                  tmax=f"{tmax:.2e}")
    return params


def detector_run(setting, folder, errors, tmax, period=T_REF):
    """Per-period pin errors, net pump charge, up and dn edges and the retimed decisions."""
    initial, rest_cpu = pump_rest(setting, Path(folder) / "rest")
    result, cpu = run_model_deck("detect_edges.sp", setting, folder, detector_params(errors, tmax, period),
                                 initial, "detect")
    data = spice.read_wrdata(Path(folder) / "detect.txt", ["ref", "div", "up", "dn", "sign", "win", "charge"])
    time, half = data["time"], setting.vdd / 2
    try:
        edges = {name: crossings(time, data[name], half, "rise") for name in ("ref", "div", "up", "dn")}
        falls = {name: crossings(time, data[name], half, "fall") for name in ("ref", "up", "dn")}
    except MeasurementError as error:
        raise BlockError(str(error)) from None
    ref = edges["ref"]
    if ref.size != len(errors):
        raise BlockError(f"{ref.size} reference edges for {len(errors)} periods")
    measured = period_errors(ref, edges["div"], period)
    placed = np.abs(measured - np.asarray(errors))
    if placed.max() > PLACE_TOLERANCE:
        k = int(np.argmax(placed))
        raise BlockError(f"period {k}: error {measured[k] * 1e12:.3f} ps at the pins against "
                         f"{errors[k] * 1e12:.3f} ps set")
    periods = []
    for k, edge in enumerate(ref):
        def first_after(values, name):
            later = values[values > edge - 0.2e-9]
            if later.size == 0:
                raise BlockError(f"period {k}: no {name} edge")
            return later[0]
        fall = first_after(falls["ref"], "falling reference")
        read = fall + READ_AFTER_FALL * period / T_REF
        periods.append({
            "error": float(measured[k]),
            "charge": _window_integral(time, data["charge"], edge - CHARGE_BEFORE, edge + period - CHARGE_BEFORE)
            if edge + period - CHARGE_BEFORE <= time[-1] else math.nan,
            "up": (first_after(edges["up"], "up rising"), first_after(falls["up"], "up falling")),
            "dn": (first_after(edges["dn"], "dn rising"), first_after(falls["dn"], "dn falling")),
            "sign": int(np.interp(read, time, data["sign"]) > half) if read <= time[-1] else None,
            "win": int(np.interp(read, time, data["win"]) > half) if read <= time[-1] else None,
        })
    return periods, cpu + rest_cpu


def detect_job(setting, folder):
    plan = (LEAD_IN,) + SIGN_UP + SIGN_DOWN + WINDOW + tuple(-value for value in WINDOW)
    periods, cpu = detector_run(setting, folder, plan + (LEAD_IN,), DETECT_TMAX, DETECT_PERIOD)
    spans = {}
    start = 1
    for name, values in (("up", SIGN_UP), ("down", SIGN_DOWN), ("late", WINDOW), ("early", WINDOW)):
        spans[name] = periods[start:start + len(values)]
        start += len(values)

    # A slow detector's window can lie beyond the first sweep (ss at wire 2), so a second run
    # carries that side on to 72 ps. It runs only then, so the usual job is unchanged.
    wide = [name for name in ("late", "early") if all(p["win"] == 0 for p in spans[name])]
    if wide:
        further = {"late": WIDE_WINDOW, "early": tuple(-value for value in WIDE_WINDOW)}
        plan = (LEAD_IN,) + sum((further[name] for name in wide), ()) + (LEAD_IN,)
        more, more_cpu = detector_run(setting, Path(folder) / "wide", plan, DETECT_TMAX, DETECT_PERIOD)
        cpu += more_cpu
        start = 1
        for name in wide:
            spans[name] = spans[name] + more[start:start + len(WIDE_WINDOW)]
            start += len(WIDE_WINDOW)

    for name, chosen in spans.items():
        if any(p["sign"] is None for p in chosen):
            raise BlockError(f"the {name} sweep ends before its last decision is read")

    def column(name, key):
        return [p["error"] for p in spans[name]], [p[key] for p in spans[name]]

    offset, hysteresis = sign_offset(*column("up", "sign"), *column("down", "sign"))
    window, late, early = window_threshold(*column("late", "win"), *column("early", "win"))

    # the pump's offset and the reset overlap from the same periods, all well inside the reset pulse
    near = spans["up"] + spans["down"]
    pump_offset, slope = charge_offset([p["error"] for p in near], [p["charge"] for p in near])
    if not SLOPE_RANGE[0] <= slope <= SLOPE_RANGE[1]:
        raise BlockError(f"the net charge rises by {slope * 1e6:.1f} uA against the error, "
                         f"outside {SLOPE_RANGE[0] * 1e6:.0f} to {SLOPE_RANGE[1] * 1e6:.0f} uA")
    overlaps = [overlap(p["up"][0], p["up"][1], p["dn"][0], p["dn"][1]) for p in near]
    return {"sign_offset_s": offset, "hysteresis_s": hysteresis, "win_s": window, "win_late_s": late,
            "win_early_s": early, "pump_offset_s": pump_offset, "slope_a": slope,
            "reset_s": float(np.mean(overlaps)), "periods": periods, "cpu_s": cpu}


def vwin_job(setting, folder):
    needs_cells(setting, ["vwin"])
    cpu = [0.0]
    runs = [0]
    half = setting.vdd / 2

    def reads(low_level, high_level):
        runs[0] += 1
        params = {"vlo": f"{low_level:.6f}", "vhi": f"{high_level:.6f}", "tread": f"{VWIN_READ:.4e}"}
        result, seconds = run_model_deck("detect_vwin.sp", setting, Path(folder) / f"run{runs[0]:02d}", params,
                                         run_name="vwin")
        cpu[0] += seconds
        return figure(result, "vlow_read") > half, figure(result, "vhigh_read") > half

    centre = {name: share * setting.vdd for name, share in VWIN_TAPS.items()}
    # the bracket is set unevenly about the tap, so that no probe sits exactly on a balanced comparator
    low = {name: value - VWIN_BELOW for name, value in centre.items()}
    high = {name: value + VWIN_ABOVE for name, value in centre.items()}
    # vlow is 1 below its threshold and vhigh 1 above its own, so both ends must read so
    below_low, above_low = reads(low["low"], low["high"])
    below_high, above_high = reads(high["low"], high["high"])
    if not below_low or below_high:
        raise BlockError(f"vlow does not fall between {low['low']:.4f} and {high['low']:.4f} V")
    if above_low or not above_high:
        raise BlockError(f"vhigh does not rise between {low['high']:.4f} and {high['high']:.4f} V")
    for _ in range(VWIN_STEPS):
        middle = {name: (low[name] + high[name]) / 2 for name in low}
        below, above = reads(middle["low"], middle["high"])
        if below:
            low["low"] = middle["low"]
        else:
            high["low"] = middle["low"]
        if above:
            high["high"] = middle["high"]
        else:
            low["high"] = middle["high"]
    return {"low_v": (low["low"] + high["low"]) / 2, "high_v": (low["high"] + high["high"]) / 2,
            "resolution_v": high["low"] - low["low"], "runs": runs[0], "cpu_s": cpu[0]}


def bias_start_lines(setting, folder):
    """.ic lines of the bias block at its operating point, with en high, for decks that clock it."""
    nodes = ringdeck.bias_nodes(setting, folder)
    nodes["vhold"] = nodes.pop("vctrl")
    kept = {name: value for name, value in nodes.items()
            if name.startswith("xbias.") or name in ("ib_vco", "ib_cp", "vhold")}
    return initial_lines(kept)


def path_job(setting, folder):
    params = {f"b{bit}": (PATH_BAND >> bit) & 1 for bit in range(5)}
    params.update(n4=int(PATH_RATIO == 16), n3=int(PATH_RATIO != 16), stop=f"{PATH_STOP:.4e}")
    initial = bias_start_lines(setting, Path(folder) / "bias")
    result, cpu = run_model_deck("path_delay.sp", setting, folder, params, initial)
    data = spice.read_wrdata(Path(folder) / "path.txt", ["ra", "tap", "dclk", "div", "ref_ra", "ref_pfd"])
    divider, replica = path_delays(data, setting.vdd / 2)
    try:
        ring = crossings(data["time"], data["ra"], setting.vdd / 2, "rise")
    except MeasurementError as error:
        raise BlockError(f"ra: {error}") from None
    ring = ring[ring > PATH_SETTLE]
    return {"divider_s": divider, "replica_s": replica, "ring_hz": float((ring.size - 1) / (ring[-1] - ring[0])),
            "cpu_s": cpu}


def trim_table(setting, folder):
    """Delay from tap to dclk at every trim code, from one stepped transient, in seconds."""
    result, cpu = run_model_deck("path_trim.sp", setting, folder,
                                 {"stop": f"{TRIM_STOP:.4e}", "tmax": f"{TRIM_TMAX:.2e}"})
    data = spice.read_wrdata(Path(folder) / "trim.txt", ["tap", "dclk"])
    return trim_delays(data["time"], data["tap"], data["dclk"], setting.vdd / 2), cpu


def trim_job(setting, folder):
    delays, cpu = trim_table(setting, folder)
    return dict(trim_steps(delays), trim_s=delays, cpu_s=cpu)


def ref_job(setting, folder):
    result, cpu = run_model_deck("ref_noise.sp", setting, folder)
    names = list(REF_NODES)
    data = spice.read_wrdata(Path(folder) / "edge.txt", names)
    slopes = {name: slope_at(data["time"], data[name], setting.vdd / 2, edge, REF_EDGE)
              for name, edge in REF_NODES.items()}
    noise = {name: figure(result, f"noise_{k}") for k, name in enumerate(names)}
    psd, variance = edge_jitter_psd(noise, slopes)
    return {"jitter_white": psd, "edge_rms_s": math.sqrt(variance), "slopes": slopes, "noise_v": noise,
            "cpu_s": cpu}


JOBS = {"bias_start": bias_job, "pump_noise": pump_noise_job, "filter_ac": filter_job,
        "detect_edges": detect_job, "detect_vwin": vwin_job,
        "path_delay": path_job, "path_trim": trim_job, "ref_noise": ref_job}


def block_jobs(setting, folder):
    """The block jobs at the setting's corner, each with its own run folder under folder."""
    folder = Path(folder)
    return [Job(name, function, (setting, folder / name)) for name, function in JOBS.items()]


# figures

def _result(results, name):
    if name not in results:
        raise BlockError(f"no result of job {name}")
    return results[name]


def _value(results, job, key):
    item = _result(results, job)
    if key not in item:
        raise BlockError(f"job {job} gives no {key}")
    value = item[key]
    values = value if isinstance(value, list) else [value]
    for entry in values:
        if isinstance(entry, bool) or not isinstance(entry, (int, float)) or not math.isfinite(entry):
            raise BlockError(f"job {job} gives {key} as {value!r}, not a number")
    return value


def block_figures(results):
    """The pump, filter, path, detector, bias and reference parts of the Blocks figures, SI units."""
    i_cp = _value(results, "bias_start", "i_cp")
    trim = _value(results, "path_trim", "trim_s")
    levels = _value(results, "bias_start", "vhold")
    for name, values, count in (("cp.i_cp", i_cp, CODES), ("path.trim_s", trim, TRIM_CODES), ("vhold.levels", levels, 4)):
        if not isinstance(values, list) or len(values) != count:
            raise BlockError(f"{name} must hold {count} values")
    return {
        "cp": {"i_cp": list(map(float, i_cp)), "offset_s": _value(results, "detect_edges", "pump_offset_s"),
               "noise_white": _value(results, "pump_noise", "white"),
               "noise_flicker": _value(results, "pump_noise", "flicker")},
        "pfd": {"reset_s": _value(results, "detect_edges", "reset_s")},
        "lpf": {name: _value(results, "filter_ac", name) for name in ("r", "r_acq", "c1", "c2")},
        "path": {"replica_s": _value(results, "path_delay", "replica_s"),
                 "divider_s": _value(results, "path_delay", "divider_s"), "trim_s": list(map(float, trim))},
        "signdet": {"offset_s": _value(results, "detect_edges", "sign_offset_s"),
                    "win_s": _value(results, "detect_edges", "win_s")},
        "vwin": {"low_v": _value(results, "detect_vwin", "low_v"),
                 "high_v": _value(results, "detect_vwin", "high_v")},
        "vhold": {"levels": list(map(float, levels))},
        "refpath": {"jitter_white": _value(results, "ref_noise", "jitter_white")},
        "bias": {"settle_s": _value(results, "bias_start", "settle_s")},
    }


def block_details(results):
    """Figures beside the Blocks ones, for the record."""
    details = {}
    pairs = {"filter_ac": ("misfit_low", "misfit_high", "c2_plain", "r_branch", "c_branch", "vctrl_op"),
             "bias_start": ("ib_vco", "ib_cp", "ring", "settle_vco_s", "settle_ring_s", "settle_cp_s"),
             "pump_noise": ("misfit", "i_net"),
             "detect_edges": ("slope_a", "hysteresis_s", "win_late_s", "win_early_s"),
             "detect_vwin": ("resolution_v",), "path_delay": ("ring_hz",), "ref_noise": ("edge_rms_s",),
             "path_trim": ("step_max_s", "step_min_s", "range_low_s", "range_high_s", "monotonic"),
             "bias_power_up": ("en_delay_s", "ring", "settle_vco_s", "settle_ring_s", "settle_cp_s", "settle_s",
                               *(f"ring_share_{after * 1e9:.0f}ns" for after in POWER_TIMES))}
    for job, keys in pairs.items():
        for key in keys:
            if job in results and key in results[job]:
                details[f"{job}.{key}"] = results[job][key]
    for name, item in results.items():
        details[f"{name}.cpu_s"] = item["cpu_s"]
    return details


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--corner", help="run standalone at this corner (default: signoff's corner, else tt)")
    parser.add_argument("--workers", type=int, default=2, help="ngspice processes at once")
    parser.add_argument("--only", nargs="*", choices=[*JOBS, "bias_power_up"], help="run only these jobs")
    parser.add_argument("--temp", type=float, help="temperature in C in place of the corner's (standalone only)")
    parser.add_argument("--en-delay", type=float, default=POWER_EN_DELAY,
                        help="bias_power_up: time from the end of the supply's ramp to en, in s")
    parser.add_argument("--out", help="run folder (default build/blockfigs/CORNER)")
    args = parser.parse_args(argv)

    try:
        setting = spice.setting(args.corner, temp=args.temp)
    except spice.SimulationError as error:
        print(f"blockfigs: {error}", file=sys.stderr)
        return 1
    if args.en_delay < 0:
        print("blockfigs: --en-delay must not be negative", file=sys.stderr)
        return 1
    name = setting.corner if args.temp is None else f"{setting.corner}_{args.temp:g}C"
    folder = Path(args.out) if args.out else spice.ROOT / "build" / "blockfigs" / name
    jobs = [job for job in block_jobs(setting, folder) if not args.only or job.name in args.only]
    if args.only and "bias_power_up" in args.only:
        jobs.append(Job("bias_power_up", power_up_job, (setting, folder / "bias_power_up", args.en_delay)))
    done, failures = run_jobs(jobs, args.workers)
    for name, error in failures.items():
        print(f"blockfigs: {name}: {error}", file=sys.stderr)
    details = block_details(done)
    (folder / "blocks_part.json").write_text(json.dumps(done, indent=1, default=str))
    for name, value in details.items():
        print(f"{name} = {value:.6g}")
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"cpu_min = {(usage.ru_utime + usage.ru_stime) / 60:.2f}")
    if failures:
        return 1
    if not args.only:
        try:
            print(json.dumps(block_figures(done), indent=1))
        except BlockError as error:
            print(f"blockfigs: {error}", file=sys.stderr)
            return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
