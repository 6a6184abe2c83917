"""Block figures of the ring, its bias node and the realignment switch for the loop model.

    python3 -m dectile.ringfigs --corner tt [--workers 2]
"""

import argparse
import importlib.util
import json
import math
import resource
import sys
from concurrent.futures import FIRST_COMPLETED, ThreadPoolExecutor, wait
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from dectile import deck, ringdeck, spice, tuning
from dectile.measure import MeasurementError, crossings

MODEL_DECKS = spice.ROOT / "benches" / "model"
FIXED_DECK = MODEL_DECKS / "ring_fixed.sp"
NOISE_DECK = MODEL_DECKS / "isf_noise.sp"
REALIGN_BENCH = spice.ROOT / "benches" / "realign.py"
CELLS = ["refbuf", "pulsegen", "raswitch", "vco", "outbuf", "trim", "bias"]

TARGETS = {"4g": 4.0e9, "2g": 2.0e9}
BIAS_SKIP = ("vctrl", "refck", "refsrc", "sel1src", "sel0src", "vsel1", "vsel0")

# band table at the high end, windows from the low end's periods
BAND_MARGIN = 1.1

# curves
CURVE_STEP = 3 / 56
CURVE_START = 1.0e-9
CURVE_SETTLE = 0.2e-9
CURVE_PERIODS = 4
CURVE_SLOWEST = 0.8
TMAX = 2e-12

# ring input sensitivity
# The ring's input ib is held by a source and stepped, because behind cib the ring follows
# ib_vco with a time constant near 80 ns and a short step of the bias reads almost nothing.
INPUT_STEP = 2e-3
INPUT_SETTLE = 0.3e-9

# impulse sensitivity
KINDS = {"starved": ("xvco.r2", 4, 10e-18), "fixed": ("xvco.r5", 3, 5e-18),
         "pb": ("xvco.pb", 1, 50e-18), "nb": ("xvco.nb", 1, 30e-18)}
STAGE_KINDS = ("starved", "fixed")
KICKS_EACH = 16
BIAS_KICKS_EACH = 2
KICK_GAP = 2
KICK_WIDTH = 1e-12
KICK_SETTLE = 1.0
ISF_START = 1.5e-9
ISF_TMAX = 1e-12
SHIFT_SPREAD = 0.06e-12

# device noise at frozen points of the cycle
NOISE_POINTS = 24
HELD = {"r1": "xvco.r1", "r2": "xvco.r2", "r3": "xvco.r3", "r4": "xvco.r4", "r5": "xvco.r5",
        "ra": "ra", "r7": "xvco.r7", "pb": "xvco.pb", "nb": "xvco.nb"}
SENSES = {"starved": "r2", "fixed": "r5"}
NOISE_SWEEP = "lin 1 1e6 1e6"
SEEDS = ("ib_vco", "ib_bias", "ib_cp", "vhold")
WHITE_FROM = 1e6
CAP_FREQUENCY = 1e9

# swept noise of the bias nodes and the ring's input, over the whole jitter band and beyond
SPECTRUM_SWEEP = "dec 8 1e4 1e9"
SWEPT = {"pb": "v(sense_pb)", "nb": "v(sense_nb)", "ib": "v(ib_vco)"}
BIAS_KINDS = ("pb", "nb")
CHECK_HZ = (1e6, 1e7)

# realignment
# A wire of None runs at the setting's own wire. beta_wire2 takes the slope alone, and with the
# placements at -5 and +5 ps about the free run's edge the least-squares slope is the same with
# or without the one at zero.
REALIGN_TARGETS = {"n16": ("4g", None, ("minus5", "zero", "plus5")),
                   "n8": ("2g", None, ("minus5", "zero", "plus5")),
                   "wire2": ("4g", 2, ("minus5", "plus5"))}


class FigureError(RuntimeError):
    pass


def wire_of(setting):
    """The wire factor that the setting's header gives every deck."""
    wire = float(setting.params.get("wire", 1))
    return int(wire) if wire.is_integer() else wire


# jobs

@dataclass
class Job:
    """One ngspice run or a short series. needs names the jobs whose results it takes, as a dict."""

    name: str
    function: object
    args: tuple = ()
    needs: tuple = ()

    def run(self, done):
        missing = [name for name in self.needs if name not in done]
        if missing:
            raise FigureError(f"job {self.name} needs {', '.join(missing)}, which have no result")
        if self.needs:
            return self.function(*self.args, {name: done[name] for name in self.needs})
        return self.function(*self.args)


def ring_jobs(setting, folder):
    """The ring's jobs at the setting's corner, each with its own run folder under folder."""
    folder = Path(folder)
    jobs = [Job("bands_low", band_job, (setting, folder / "bands_low", "low")),
            Job("bands_high", fitted_band_job, (setting, folder / "bands_high", "high"), ("bands_low",))]
    for tag in TARGETS:
        jobs.append(Job(f"curve_{tag}", curve_job, (setting, folder / f"curve_{tag}", tag),
                        ("bands_low", "bands_high")))
    jobs.append(Job("isf_free", free_job, (setting, folder / "isf_free"), ("curve_4g",)))
    jobs.append(Job("isf_kicked", kicked_job, (setting, folder / "isf_kicked"), ("curve_4g",)))
    jobs.append(Job("isf_noise", noise_job, (setting, folder / "isf_noise"), ("curve_4g", "isf_free")))
    jobs.append(Job("ring_input", input_job, (setting, folder / "ring_input"), ("curve_4g",)))
    for name, (tag, wire, placed) in REALIGN_TARGETS.items():
        wire = wire_of(setting) if wire is None else wire
        jobs.append(Job(f"realign_{name}", realign_job, (setting, folder / f"realign_{name}", wire, placed),
                        (f"curve_{tag}",)))
    return jobs


def run_jobs(jobs, workers):
    """Run jobs in a pool of threads, each as soon as the jobs it needs are done."""
    done, failures = {}, {}
    waiting = list(jobs)
    with ThreadPoolExecutor(max_workers=max(1, workers)) as pool:
        running = {}
        while waiting or running:
            for job in [job for job in waiting if all(name in done for name in job.needs)]:
                waiting.remove(job)
                running[pool.submit(job.run, dict(done))] = job
            blocked = [job for job in waiting if any(name in failures for name in job.needs)]
            for job in blocked:
                waiting.remove(job)
                failures[job.name] = FigureError("not run, because a job it needs failed")
            if not running:
                if waiting:
                    names = ", ".join(job.name for job in waiting)
                    raise FigureError(f"jobs {names} wait for jobs that are not in the list")
                break
            finished, _ = wait(running, return_when=FIRST_COMPLETED)
            for future in finished:
                job = running.pop(future)
                try:
                    done[job.name] = future.result()
                # the realignment bench raises its own error class, a RuntimeError like the others
                except (RuntimeError, MeasurementError, OSError, ValueError, IndexError, KeyError) as error:
                    failures[job.name] = error
    return done, failures


# deck filling

def fixed_deck(setting, params, initial, extra=(), signals=None, title=None, wire=None):
    """ring_fixed.sp with its parameters, the bias's starting state, extra lines and saved signals."""
    first, body, param_line = _deck(FIXED_DECK)
    values = " ".join(f"{key}={value}" for key, value in params.items())
    body[param_line] = f".param {values}"
    body[param_line + 1:param_line + 1] = [""] + initial.splitlines() + list(extra)
    if signals:
        saved = [k for k, line in enumerate(body) if line.startswith("wrdata ")]
        if len(saved) != 1:
            raise FigureError(f"{FIXED_DECK.name} holds {len(saved)} wrdata lines, expected one")
        body[saved[0]] = "wrdata ring.txt " + " ".join(signals)
    wire = wire_of(setting) if wire is None else wire
    return spice.deck_text(title or first, ringdeck.with_wire(setting, wire), "\n".join(body))


def _deck(path):
    lines = Path(path).read_text().splitlines()
    body = [line for line in lines[1:] if not deck.OWN_INCLUDE.match(line)]
    while body and body[-1].strip().lower() in ("", ".end"):
        body.pop()
    params = [k for k, line in enumerate(body) if line.startswith(".param ")]
    if len(params) != 1:
        raise FigureError(f"{Path(path).name}: expected one .param line, found {len(params)}")
    return lines[0], body, params[0]


def band_bits(band):
    return {f"b{bit}": (band >> bit) & 1 for bit in range(5)}


def bias_start(setting, folder):
    """The bias's operating point, as .ic lines for ring_fixed.sp, and its node voltages."""
    nodes = ringdeck.bias_nodes(setting, folder)
    nodes["vhold"] = nodes["vctrl"]
    nodes["ib_bias"] = nodes["ib_vco"]
    return ringdeck.initial_lines(nodes, BIAS_SKIP), nodes


def run_fixed(setting, folder, params, extra=(), signals=None, wire=None):
    wire = wire_of(setting) if wire is None else wire
    initial, nodes = bias_start(setting, folder)
    text = fixed_deck(setting, params, initial, extra, signals, wire=wire)
    result = spice.run(text, folder, "ring")
    ringdeck.check_wire(result, wire)
    names = [signal.replace("v(", "").replace("i(", "").rstrip(")") for signal in
             (signals or ["v(tap)", "v(vctrl)", "i(vsense_ib)"])]
    data = spice.read_wrdata(Path(folder) / "ring.txt", names)
    return data, nodes, ringdeck.cpu_seconds(result.log)


def segments(start, length, count, settle=CURVE_SETTLE):
    """Windows of equal length after a start-up time, as (start, stop) pairs, the first one
    reaching back by the settling time so that its edges count from the start-up time on."""
    bounds = [start + k * length for k in range(count + 1)]
    return [(bounds[0] - settle, bounds[1])] + list(zip(bounds[1:-1], bounds[2:]))


# band table and curves

def band_job(setting, folder, end):
    table = ringdeck.band_table(setting, Path(folder), wire_of(setting), end)
    return {"frequency": table["frequency"].tolist(), "vctrl": table["vctrl"], "cpu_s": table["cpu_s"]}


def band_windows(periods, margin=BAND_MARGIN):
    """Start and end of every band in the stepped transient, from an upper bound on each band's period."""
    periods = np.asarray(periods, dtype=float)
    if periods.shape != (ringdeck.BANDS,) or not np.all(np.isfinite(periods)) or np.any(periods <= 0):
        raise FigureError(f"band periods must be {ringdeck.BANDS} positive numbers")
    edges = [ringdeck.START]
    for period in periods:
        edges.append(edges[-1] + ringdeck.SETTLE + (ringdeck.MIN_PERIODS + 1) * margin * period)
    return list(zip(edges[:-1], edges[1:]))


def band_sources(vdd, windows):
    """A PWL source for each band bit, through 1 kohm, stepping the code from 0 to 31 at the windows."""
    lines = []
    for bit in range(5):
        points = [(0.0, 0.0)]
        level = 0.0
        for band, (start, _) in enumerate(windows):
            value = vdd if (band >> bit) & 1 else 0.0
            if value != level:
                points += [(start, level), (start + 20e-12, value)]
                level = value
        text = " ".join(f"{t:.4e} {v:.4f}" for t, v in points)
        lines += [f"vband{bit} band{bit}src 0 pwl({text})", f"rband{bit} band{bit}src band{bit} 1k",
                  f"cw_band{bit} band{bit} 0 {{0.15f*wire}}"]
    return "\n".join(lines)


def fitted_band_job(setting, folder, end, inputs):
    """The band table at the high end of vctrl, each band's window sized from its period at the low
    end, which is longer at every band."""
    folder = Path(folder)
    windows = band_windows(1 / np.asarray(inputs["bands_low"]["frequency"], dtype=float))
    sel1, sel0 = ringdeck.ENDS[end]
    initial = ringdeck.initial_lines(ringdeck.bias_nodes(setting, folder, end))
    body = ringdeck.DECK.format(sel1=sel1 * setting.vdd, sel0=sel0 * setting.vdd,
                               bands=band_sources(setting.vdd, windows), initial=initial,
                               stop=f"{windows[-1][1]:.4e}", step=f"{ringdeck.MAX_STEP:.1e}")
    wire = wire_of(setting)
    result = spice.run(spice.deck_text(f"ring bench, wire {wire}, vctrl {end}", setting, body), folder, "ring")
    ringdeck.check_wire(result, wire)
    data = spice.read_wrdata(folder / "tap.txt", ["tap", "vctrl"])
    try:
        frequency = tuning.band_frequencies(data["time"], data["tap"], setting.vdd / 2, windows, ringdeck.SETTLE,
                                            ringdeck.MIN_PERIODS, ringdeck.SETTLED)
        vctrl = tuning.mean_level(data["time"], data["vctrl"], ringdeck.START)
    except MeasurementError as error:
        raise FigureError(f"{folder}: {error}") from None
    return {"frequency": frequency.tolist(), "vctrl": vctrl, "windows": windows,
            "cpu_s": ringdeck.cpu_seconds(result.log)}


def target_vctrl(low, high, vctrl_low, vctrl_high, band, target):
    """vctrl at which one band meets the target, on the straight line between its two ends."""
    span = high[band] - low[band]
    if span <= 0:
        raise FigureError(f"band {band} does not rise with vctrl")
    return vctrl_low + (target - low[band]) / span * (vctrl_high - vctrl_low)


def curve_job(setting, folder, tag, inputs):
    low, high = inputs["bands_low"], inputs["bands_high"]
    target = TARGETS[tag]
    band = tuning.search_band(low["frequency"], high["frequency"], target)
    centre = target_vctrl(low["frequency"], high["frequency"], low["vctrl"], high["vctrl"], band, target)
    points = centre + CURVE_STEP * setting.vdd * np.array([-1.0, 0.0, 1.0])
    length = CURVE_SETTLE + (CURVE_PERIODS + 1) / (CURVE_SLOWEST * target)
    windows = segments(CURVE_START, length, 3)
    params = band_bits(band)
    params.update(v1=f"{points[0]:.5f}", v2=f"{points[1]:.5f}", v3=f"{points[2]:.5f}",
                  t1=f"{windows[1][0]:.5e}", t2=f"{windows[2][0]:.5e}", stop=f"{windows[2][1]:.5e}",
                  tmax=f"{TMAX:.1e}")
    data, _, cpu = run_fixed(setting, folder, params)
    freq = tuning.band_frequencies(data["time"], data["tap"], setting.vdd / 2, windows, CURVE_SETTLE,
                                   CURVE_PERIODS, ringdeck.SETTLED)
    return {"band": band, "target": target, "vctrl": points.tolist(), "freq": freq.tolist(),
            "vctrl_target": curve_vctrl(points, freq, target), "cpu_s": cpu}


def curve_vctrl(vctrl, freq, target):
    """vctrl at the target frequency, by straight lines through the curve's points.

    A target outside the points is reached from the nearest pair, at most one step beyond them.
    """
    vctrl, freq = np.asarray(vctrl, dtype=float), np.asarray(freq, dtype=float)
    if vctrl.size < 2 or vctrl.shape != freq.shape or not np.all(np.isfinite(freq)):
        raise FigureError("curve points are missing or garbled")
    if np.any(np.diff(freq) <= 0) or np.any(np.diff(vctrl) <= 0):
        raise FigureError("curve frequency does not rise with vctrl")
    k = int(np.clip(np.searchsorted(freq, target) - 1, 0, freq.size - 2))
    value = vctrl[k] + (target - freq[k]) / (freq[k + 1] - freq[k]) * (vctrl[k + 1] - vctrl[k])
    step = np.diff(vctrl).max()
    if value < vctrl[0] - step or value > vctrl[-1] + step:
        raise FigureError(f"{target:.4g} Hz lies more than a step outside the curve")
    return float(value)


def curve_point(inputs, tag):
    curve = inputs[f"curve_{tag}"]
    return curve["band"], curve["vctrl_target"], curve["target"]


# ring input sensitivity

def input_job(setting, folder, inputs):
    """Slope of the ring frequency against its input node ib, held by a source at the bias's
    operating point and stepped by -2, +2 and -2 mV."""
    band, vctrl, target = curve_point(inputs, "4g")
    _, nodes = bias_start(setting, folder)
    level = nodes["ib_vco"]
    levels = level + INPUT_STEP * np.array([-1.0, 1.0, -1.0])
    length = INPUT_SETTLE + (CURVE_PERIODS + 1) / (CURVE_SLOWEST * target)
    windows = segments(CURVE_START, length, 3, INPUT_SETTLE)
    t1, t2 = windows[1][0], windows[2][0]
    force = (f"vforce_ib ib_vco 0 pwl(0 {levels[0]:.6f} {t1:.5e} {levels[0]:.6f} "
             f"{t1 + 10e-12:.5e} {levels[1]:.6f} {t2:.5e} {levels[1]:.6f} {t2 + 10e-12:.5e} {levels[2]:.6f})")
    params = band_bits(band)
    params.update(v1=f"{vctrl:.5f}", v2=f"{vctrl:.5f}", v3=f"{vctrl:.5f}", t1=f"{t1:.5e}", t2=f"{t2:.5e}",
                  stop=f"{windows[2][1]:.5e}", tmax=f"{TMAX:.1e}")
    data, _, cpu = run_fixed(setting, folder, params, ["* ring input held and stepped", force])
    freq = tuning.band_frequencies(data["time"], data["tap"], setting.vdd / 2, windows, INPUT_SETTLE,
                                   CURVE_PERIODS, ringdeck.SETTLED)
    return {"band": band, "vctrl": vctrl, "input": level, "levels": levels.tolist(), "freq": freq.tolist(),
            "hz_per_v": stepped_slope(levels, freq), "cpu_s": cpu}


def stepped_slope(levels, values):
    """Slope of values against levels stepped low, high and low, free of a linear drift in time."""
    levels, values = np.asarray(levels, dtype=float), np.asarray(values, dtype=float)
    if levels.shape != (3,) or values.shape != (3,) or not np.all(np.isfinite(values)):
        raise FigureError("three stepped levels and values are needed")
    step = levels[1] - (levels[0] + levels[2]) / 2
    if step == 0 or abs(levels[0] - levels[2]) > 1e-3 * abs(step):
        raise FigureError("levels are not stepped low, high and back to low")
    return float((values[1] - (values[0] + values[2]) / 2) / step)


# impulse sensitivity

def kick_schedule(period):
    """Kind, time and charge of every kick. The kicks on one kind of node move by 1/KICKS_EACH of a
    period from one to the next, so they sample the whole cycle."""
    order = [kind for _ in range(KICKS_EACH) for kind in STAGE_KINDS]
    order += [kind for _ in range(BIAS_KICKS_EACH) for kind in ("pb", "nb")]
    spacing = (KICK_GAP + 1 / (len(STAGE_KINDS) * KICKS_EACH)) * period
    schedule = [(kind, ISF_START + k * spacing, KINDS[kind][2]) for k, kind in enumerate(order)]
    return schedule, schedule[-1][1] + spacing


def kick_sources(schedule, scale):
    """A PWL current source into each kicked node. The free run takes scale 0, so that both runs
    share every breakpoint and their time steps agree up to the first kick."""
    lines = ["* charge kicks, triangles of twice the width given"]
    for kind, (node, _, _) in KINDS.items():
        points = ["0 0"]
        for name, time, charge in schedule:
            if name == kind:
                peak = scale * charge / KICK_WIDTH
                points += [f"{time - KICK_WIDTH:.7e} 0", f"{time:.7e} {peak:.6e}", f"{time + KICK_WIDTH:.7e} 0"]
        lines.append(f"ikick_{kind} 0 {node} pwl({' '.join(points)})")
    return lines


def isf_run(setting, folder, inputs, scale, signals):
    band, vctrl, target = curve_point(inputs, "4g")
    schedule, stop = kick_schedule(1 / target)
    params = band_bits(band)
    params.update(v1=f"{vctrl:.5f}", v2=f"{vctrl:.5f}", v3=f"{vctrl:.5f}", t1=f"{stop:.5e}",
                  t2=f"{stop * 1.01:.5e}", stop=f"{stop:.5e}", tmax=f"{ISF_TMAX:.1e}")
    data, _, cpu = run_fixed(setting, folder, params, kick_sources(schedule, scale), signals)
    half = setting.vdd / 2
    return data, {"kicked": scale != 0, "schedule": schedule, "vdd": setting.vdd,
                  "rise": crossings(data["time"], data["ra"], half, "rise").tolist(),
                  "fall": crossings(data["time"], data["ra"], half, "fall").tolist(), "cpu_s": cpu}


def free_job(setting, folder, inputs):
    """The ring with every kick source at zero: its edges, and the voltages of every held node at
    the noise points of one late cycle."""
    data, result = isf_run(setting, folder, inputs, 0.0, [f"v({node})" for node in HELD.values()])
    rise = np.asarray(result["rise"])
    if rise.size < 4:
        raise FigureError(f"{rise.size} rising edges of ra in the free run")
    start, stop = rise[-3], rise[-2]
    phases = (np.arange(NOISE_POINTS) + 0.5) / NOISE_POINTS
    times = start + phases * (stop - start)
    result["noise_phase"] = phases.tolist()
    result["held"] = {name: np.interp(times, data["time"], data[node]).tolist() for name, node in HELD.items()}
    return result


def kicked_job(setting, folder, inputs):
    return isf_run(setting, folder, inputs, 1.0, ["v(ra)"])[1]


def kick_shifts(free, kicked, times, period, settle=KICK_SETTLE, width=KICK_WIDTH):
    """Delay that each kick adds to the ring's later edges, from matched edges of a kicked and a free run.

    free and kicked hold every edge of one node in time order, and the kicks fall at times. The
    delay of the kicked run is averaged over the edges from settle periods after a kick until
    the next kick, and each kick's shift is the step in that average. Positive means later.
    """
    free, kicked = _edges("free", free), _edges("kicked", kicked)
    times = _edges("kick times", times)
    if times.size < 1:
        raise FigureError("no kicks")
    count = min(free.size, kicked.size)
    if abs(free.size - kicked.size) > 1:
        raise FigureError(f"the runs hold {free.size} and {kicked.size} edges")
    delay = kicked[:count] - free[:count]
    if np.any(abs(delay) > period / 4):
        raise FigureError("the kicked run's edges do not match the free run's")

    starts = np.r_[-np.inf, times + settle * period]
    stops = np.r_[times - width, np.inf]
    stops[1:-1] = times[1:] - width
    levels, spreads = [], []
    for start, stop in zip(starts, stops):
        inside = delay[(free[:count] > start) & (free[:count] < stop)]
        if inside.size == 0:
            raise FigureError(f"no edges between {start:.4g} s and {stop:.4g} s to measure a kick")
        levels.append(inside.mean())
        spreads.append(np.ptp(inside))
    levels = np.array(levels)
    return np.diff(levels), np.array(spreads[1:])


def _edges(name, values):
    array = np.asarray(values, dtype=float)
    if array.ndim != 1 or not np.all(np.isfinite(array)):
        raise FigureError(f"{name} is not a list of times")
    if np.any(np.diff(array) <= 0):
        raise FigureError(f"{name} is not in time order")
    return array


def isf_samples(free, kicked):
    """Edge advance per injected charge (s/C) of every kick, with its kind and its phase in the
    kicked run's own cycle."""
    if free.get("kicked") or not kicked.get("kicked"):
        raise FigureError("the free and kicked runs are swapped or missing")
    schedule = kicked["schedule"]
    if [tuple(item) for item in schedule] != [tuple(item) for item in free["schedule"]]:
        raise FigureError("the free and kicked runs have different kick schedules")
    rises = _edges("rising edges", free["rise"])
    period = float(np.median(np.diff(rises)))
    edges_free = np.sort(np.r_[free["rise"], free["fall"]])
    edges_kicked = np.sort(np.r_[kicked["rise"], kicked["fall"]])
    times = np.array([time for _, time, _ in schedule])
    shifts, spreads = kick_shifts(edges_free, edges_kicked, times, period)
    limit = 0.1 * abs(shifts) + SHIFT_SPREAD
    if np.any(spreads > limit):
        worst = int(np.argmax(spreads - limit))
        raise FigureError(f"kick {worst} has not settled: later edges spread by {spreads[worst] * 1e12:.3f} ps")

    kicked_rises = _edges("kicked rising edges", kicked["rise"])
    before = kicked_rises[np.searchsorted(kicked_rises, times) - 1]
    phase = ((times - before) / period) % 1.0
    charges = np.array([charge for _, _, charge in schedule])
    samples = {}
    for kind in KINDS:
        pick = np.array([name == kind for name, _, _ in schedule])
        if not np.any(pick):
            raise FigureError(f"no kicks on the {kind} node")
        samples[kind] = {"phase": phase[pick], "sensitivity": -shifts[pick] / charges[pick]}
    return samples, 1 / period


# device noise at frozen points of the cycle

def noise_job(setting, folder, inputs):
    """Noise into the held stage nodes at the free run's points of one cycle, with each node's
    capacitance there, and at the first point the noise into the held pb and nb nodes and at the
    ring's input ib over frequency."""
    band, vctrl, _ = curve_point(inputs, "4g")
    free = inputs["isf_free"]
    held, phases = free["held"], free["noise_phase"]
    folder = Path(folder)

    first, body, param_line = _deck(NOISE_DECK)
    values = band_bits(band)
    values["vc"] = f"{vctrl:.5f}"
    body[param_line] = ".param " + " ".join(f"{key}={value}" for key, value in values.items())

    # The bias's own operating point seeds every operating point here, which otherwise fails at
    # ff on node ib_vco.
    _, nodes = bias_start(setting, folder / "bias")
    seeds = {name: value for name, value in nodes.items() if name.startswith("xbias.") or name in SEEDS}
    body[param_line + 1:param_line + 1] = [""] + [f".nodeset v({name})={value:.6g}"
                                                  for name, value in sorted(seeds.items())]
    control = body.index("* analyses added with the cycle points")
    lines, files = [], []
    omega = 2 * np.pi * CAP_FREQUENCY
    for point in range(len(phases)):
        lines += [f"alter vheld_{name} dc = {held[name][point]:.6f}" for name in HELD]
        for kind in STAGE_KINDS:
            name = f"p{point:02d}_{kind}.raw"
            # one frequency point leaves the spectrum as the current plot, with no integrated plot after it
            lines += [f"noise v(sense_{SENSES[kind]}) vctl {NOISE_SWEEP} 1", f"write {name}"]
            files.append((point, kind, name))
        if point == 0:
            for kind, output in SWEPT.items():
                # a sweep leaves the integrated noise as the current plot and the spectrum before it
                name = f"p00_{kind}_swept.raw"
                lines += [f"noise {output} vctl {SPECTRUM_SWEEP} 1", "setplot previous", f"write {name}"]
                files.append((point, kind, name))
        lines.append("alter @vctl[acmag] = 0")
        for kind in STAGE_KINDS:
            source = f"vheld_{SENSES[kind]}"
            lines += [f"alter @{source}[acmag] = 1", f"ac lin 1 {CAP_FREQUENCY:g} {CAP_FREQUENCY:g}",
                      f"let cap = abs(imag(i({source})))/{omega:.8e}", f'echo "cap_{kind}_{point:02d} = $&cap"',
                      f"alter @{source}[acmag] = 0"]
        lines.append("alter @vctl[acmag] = 1")
    lines.append("rusage time")
    body[control:control + 1] = lines
    result = spice.run(spice.deck_text(first, setting, "\n".join(body)), folder, "noise")
    cpu = ringdeck.cpu_seconds(result.log)

    points = {kind: [] for kind in STAGE_KINDS}
    swept = {}
    for point, kind, name in files:
        vectors = read_raw(folder / name)
        if kind in STAGE_KINDS:
            points[kind].append(device_noise(vectors))
            continue
        frequency, spectra = device_spectra(vectors)
        swept[kind] = {"frequency": frequency.tolist(),
                       "vco": spectrum_sum(spectra, "xvco.").tolist(),
                       "bias": spectrum_sum(spectra, "xbias.").tolist(),
                       "bias_devices": {device: value.tolist() for device, value in spectra.items()
                                        if "xbias." in device}}
    capacitance = {}
    for kind in STAGE_KINDS:
        names = [f"cap_{kind}_{point:02d}" for point in range(len(phases))]
        missing = [name for name in names if name not in result.figures]
        if missing:
            raise FigureError(f"{folder}: no {missing[0]} in the log")
        capacitance[kind] = [result.figures[name] for name in names]
    return {"phase": list(phases), "points": points, "swept": swept, "capacitance": capacitance, "cpu_s": cpu}


def read_raw(path):
    """Vectors of an ascii raw file by name, the first of any repeated name."""
    lines = Path(path).read_text().splitlines()
    try:
        count = int(next(line for line in lines if line.startswith("No. Variables:")).split(":")[1])
        points = int(next(line for line in lines if line.startswith("No. Points:")).split(":")[1])
        names_at = lines.index("Variables:") + 1
        values_at = lines.index("Values:") + 1
    except (StopIteration, ValueError) as error:
        raise FigureError(f"{path} is not an ascii raw file") from error
    names = [lines[names_at + k].split()[1] for k in range(count)]
    block = " ".join(lines[values_at:]).split()
    if len(block) != points * (count + 1):
        raise FigureError(f"{path}: {len(block)} values for {points} points of {count}")
    table = np.array(block, dtype=float).reshape(points, count + 1)[:, 1:]
    vectors = {}
    for index, name in enumerate(names):
        vectors.setdefault(name, table[:, index])
    return vectors


def device_noise(vectors):
    """White level (unit^2/Hz) and flicker coefficient (unit^2) of every noisy element at the output.

    An element's total is onoise_NAME and its flicker part onoise_NAME_1overf, both as densities.
    The flicker coefficient is the mean of S f, and the white level the mean of the rest above
    WHITE_FROM.
    """
    if "frequency" not in vectors:
        raise FigureError("noise vectors hold no frequency")
    frequency = np.asarray(vectors["frequency"], dtype=float)
    high = frequency >= WHITE_FROM
    if not np.any(high) or np.any(frequency <= 0):
        raise FigureError(f"noise sweep holds no frequency above {WHITE_FROM:g} Hz")
    parts = {}
    for name, values in vectors.items():
        if not name.startswith("onoise_") or f"{name}_1overf" not in vectors:
            continue
        total = np.asarray(values, dtype=float) ** 2
        flicker = np.asarray(vectors[f"{name}_1overf"], dtype=float) ** 2
        if not (np.all(np.isfinite(total)) and np.all(np.isfinite(flicker))):
            raise FigureError(f"{name} holds a value that is not a number")
        parts[name[len("onoise_"):]] = (float(np.mean((total - flicker)[high])), float(np.mean(flicker * frequency)))
    if not parts:
        raise FigureError("noise vectors hold no element with a flicker part")
    return parts


def noise_sum(parts, within):
    """White level and flicker coefficients of the elements whose names contain within."""
    chosen = {name: value for name, value in parts.items() if within in name}
    if not chosen:
        raise FigureError(f"no noisy element inside {within}")
    white = sum(value[0] for value in chosen.values())
    return white, {name: value[1] for name, value in chosen.items()}


def device_spectra(vectors):
    """Frequency and the noise density (unit^2/Hz) of every noisy element at the output over a sweep.

    An element is a name onoise_NAME with a flicker part onoise_NAME_1overf beside it. The parts of a
    device (onoise_NAME_id and the like) are not elements, because its total holds them.
    """
    if "frequency" not in vectors:
        raise FigureError("noise vectors hold no frequency")
    frequency = np.asarray(vectors["frequency"], dtype=float)
    if frequency.ndim != 1 or frequency.size < 2 or not np.all(np.isfinite(frequency)):
        raise FigureError("the noise sweep holds fewer than two frequencies")
    if np.any(frequency <= 0) or np.any(np.diff(frequency) <= 0):
        raise FigureError("the noise sweep's frequencies do not rise from zero up")
    spectra = {}
    for name, values in vectors.items():
        if not name.startswith("onoise_") or f"{name}_1overf" not in vectors:
            continue
        density = np.asarray(values, dtype=float) ** 2
        if density.shape != frequency.shape or not np.all(np.isfinite(density)):
            raise FigureError(f"{name} is not a number at every frequency")
        spectra[name[len("onoise_"):]] = density
    if not spectra:
        raise FigureError("noise vectors hold no element with a flicker part")
    return frequency, spectra


def spectrum_sum(spectra, within):
    """Sum of the spectra of the elements whose names contain within."""
    chosen = [value for name, value in spectra.items() if within in name]
    if not chosen:
        raise FigureError(f"no noisy element inside {within}")
    return np.sum(chosen, axis=0)


# phase noise of the free ring

def periodic(phase, values, grid):
    """Values at the grid phases, by straight lines between the samples around the cycle."""
    phase, values = np.asarray(phase, dtype=float), np.asarray(values, dtype=float)
    if phase.ndim != 1 or phase.shape != values.shape or phase.size < 2:
        raise FigureError("phase and values must be equal lists of at least two samples")
    if not (np.all(np.isfinite(phase)) and np.all(np.isfinite(values))):
        raise FigureError("phase or values hold a value that is not a number")
    if np.any((phase < 0) | (phase >= 1)):
        raise FigureError("phases must lie in [0, 1)")
    order = np.argsort(phase)
    return np.interp(grid, phase[order], values[order], period=1.0)


def phase_noise(frequency, kinds, grid_points=720):
    """h2 (rad^2 Hz) and h3 (rad^2 Hz^2) of S_phi(f) = h2/f^2 + h3/f^3, one-sided.

    Each kind gives count (nodes of that kind in the ring), the ISF samples as phase and
    sensitivity (edge advance per injected charge, s/C), and the noise current into the node at
    noise_phase: white (A^2/Hz) and flicker, a dict of flicker coefficients (A^2) by device. A
    white current S into a node gives f0^2 <g^2 S> / f^2. The flicker of each device reaches the
    phase through the dc value of g times its noise amplitude, f0^2 <g sqrt(K)>^2 / f^3.
    """
    frequency = float(frequency)
    if not math.isfinite(frequency) or frequency <= 0:
        raise FigureError(f"ring frequency must be a positive number, got {frequency!r}")
    grid = (np.arange(grid_points) + 0.5) / grid_points
    h2 = h3 = 0.0
    parts = {}
    for kind, item in kinds.items():
        for key in ("count", "phase", "sensitivity", "noise_phase", "white", "flicker"):
            if key not in item:
                raise FigureError(f"{kind}: no {key}")
        sensitivity = periodic(item["phase"], item["sensitivity"], grid)
        white = periodic(item["noise_phase"], item["white"], grid)
        if np.any(white < 0):
            raise FigureError(f"{kind}: negative white noise")
        part2 = frequency ** 2 * np.mean(sensitivity ** 2 * white)
        part3 = 0.0
        for device, coefficient in item["flicker"].items():
            coefficient = periodic(item["noise_phase"], coefficient, grid)
            if np.any(coefficient < 0):
                raise FigureError(f"{kind}: negative flicker noise of {device}")
            part3 += frequency ** 2 * np.mean(sensitivity * np.sqrt(coefficient)) ** 2
        parts[kind] = (item["count"] * part2, item["count"] * part3)
        h2 += item["count"] * part2
        h3 += item["count"] * part3
    return h2, h3, parts


def effective_isf(frequency, vdd, item, grid_points=720):
    """rms of the ISF, plain and with the noise modulation, Gamma = 2 pi f0 g C vdd."""
    grid = (np.arange(grid_points) + 0.5) / grid_points
    gamma = 2 * np.pi * frequency * item["capacitance"] * vdd * periodic(item["phase"], item["sensitivity"], grid)
    white = periodic(item["noise_phase"], item["white"], grid)
    modulation = np.sqrt(white / white.max())
    return float(np.sqrt(np.mean(gamma ** 2))), float(np.sqrt(np.mean((gamma * modulation) ** 2))), float(gamma.mean())


def ring_noise_inputs(samples, noise):
    """The per-kind inputs of phase_noise for the stage nodes, from the ISF samples and the frozen-point
    noise of the ring's own devices."""
    kinds = {}
    for kind in STAGE_KINDS:
        sample = samples[kind]
        points, phases = noise["points"][kind], noise["phase"]
        if len(points) != len(phases):
            raise FigureError(f"{kind}: {len(points)} noise points for {len(phases)} phases")
        whites, flickers = [], {}
        for parts in points:
            white, flicker = noise_sum(parts, "xvco.")
            whites.append(white)
            for device, value in flicker.items():
                flickers.setdefault(device, []).append(value)
        kinds[kind] = {"count": KINDS[kind][1], "phase": sample["phase"], "sensitivity": sample["sensitivity"],
                       "noise_phase": phases, "white": whites, "flicker": flickers,
                       "capacitance": float(np.mean(noise["capacitance"][kind]))}
    return kinds


def swept_noise(noise, kind):
    """Frequency and the swept spectra of one held node or of the ring's input."""
    swept = noise.get("swept", {})
    if kind not in swept:
        raise FigureError(f"no swept noise at {kind}")
    item = swept[kind]
    frequency = np.asarray(item["frequency"], dtype=float)
    parts = {}
    for block in ("vco", "bias"):
        values = np.asarray(item[block], dtype=float)
        if values.shape != frequency.shape or not np.all(np.isfinite(values)) or np.any(values < 0):
            raise FigureError(f"the swept noise of the {block} at {kind} is garbled")
        parts[block] = values
    return frequency, parts


def node_noise(samples, noise, frequency):
    """Frequency noise of the ring (Hz^2/Hz) from the current into its held bias nodes, by block.

    pb and nb are held in the noise run and answer a kick alike at every phase, so the mean kick
    sensitivity g of each stands for the cycle, and a current of density S(f) into the node gives
    f0^2 g^2 S(f). The ring's input filter shows in S over the sweep.
    """
    sweep, total = None, {"vco": 0.0, "bias": 0.0}
    parts = {}
    for kind in BIAS_KINDS:
        grid, spectra = swept_noise(noise, kind)
        if sweep is None:
            sweep = grid
        elif grid.shape != sweep.shape or not np.allclose(grid, sweep, rtol=1e-9):
            raise FigureError(f"the swept noise at {kind} has a different frequency grid")
        level = float(np.mean(samples[kind]["sensitivity"]))
        for block, values in spectra.items():
            parts[(kind, block)] = frequency ** 2 * level ** 2 * values
            total[block] = total[block] + parts[(kind, block)]
    return sweep, total, parts


def input_noise(noise, hz_per_v):
    """Frequency noise of the ring (Hz^2/Hz) from the bias block's devices, through the voltage noise
    that they leave on the ring's input ib and the ring's static slope against that node. The ring's
    own input diode is left out, because it belongs to the ring's noise at pb."""
    if not math.isfinite(hz_per_v) or hz_per_v == 0:
        raise FigureError(f"the ring's slope against its input must be a non-zero number, got {hz_per_v!r}")
    sweep, spectra = swept_noise(noise, "ib")
    return sweep, hz_per_v ** 2 * spectra["bias"]


# realignment

def load_realign():
    spec = importlib.util.spec_from_file_location("realign_bench", REALIGN_BENCH)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def realign_job(setting, folder, wire, placed, inputs):
    realign = load_realign()
    (tag,) = [name[len("curve_"):] for name in inputs]
    band, vctrl, target = curve_point(inputs, tag)
    bench = realign.Bench(setting, folder, 1, bias=True, wire=wire)
    ghz = target / 1e9
    result = realign.placements(bench, tag, band, vctrl / setting.vdd, ghz, list(placed), shared_off=True)
    if "zero" in placed:
        fit = realign.beta_fit(result["shifts"], result["errors"], placed)
    else:
        fit = {"beta": slope(result["shifts"], result["errors"], placed), "kick": None}
    return {"band": band, "vctrl": vctrl, "wire": wire, "beta": fit["beta"], "kick_s": fit["kick"],
            "shifts": result["shifts"], "errors": result["errors"], "own_off": result["own_off"], "cpu_s": bench.cpu}


def slope(shifts, errors, names):
    """Least-squares slope of shift against error over the named placements."""
    missing = [name for name in names if name not in shifts or name not in errors]
    if missing:
        raise FigureError(f"no shift measured for {missing[0]}")
    error = np.array([errors[name] for name in names], dtype=float)
    shift = np.array([shifts[name] for name in names], dtype=float)
    if not (np.all(np.isfinite(error)) and np.all(np.isfinite(shift))):
        raise FigureError("a shift or error is not a number")
    if error.size < 2 or np.ptp(error) <= 0:
        raise FigureError("the placements do not spread the error")
    centred = error - error.mean()
    return float(np.sum(centred * (shift - shift.mean())) / np.sum(centred ** 2))


# figures

def _result(results, name):
    if name not in results:
        raise FigureError(f"no result of job {name}")
    return results[name]


def ring_figures(results):
    """The ring, bias noise and realignment parts of the Blocks figures, SI units."""
    low, high = _result(results, "bands_low"), _result(results, "bands_high")
    curves = [{"band": int(_result(results, f"curve_{tag}")["band"]),
               "vctrl": list(map(float, _result(results, f"curve_{tag}")["vctrl"])),
               "freq": list(map(float, _result(results, f"curve_{tag}")["freq"]))} for tag in TARGETS]

    samples, frequency = isf_samples(_result(results, "isf_free"), _result(results, "isf_kicked"))
    vdd = float(results["isf_free"]["vdd"])
    noise = _result(results, "isf_noise")
    kinds = ring_noise_inputs(samples, noise)
    h2, h3, _ = phase_noise(frequency, kinds)
    isf = {kind: effective_isf(frequency, vdd, kinds[kind])[1] for kind in STAGE_KINDS}
    ring_sweep, node_total, _ = node_noise(samples, noise, frequency)
    bias_sweep, bias_noise = input_noise(noise, float(_result(results, "ring_input")["hz_per_v"]))

    realign = {}
    for name in ("n16", "n8"):
        item = _result(results, f"realign_{name}")
        realign[name] = {"beta": float(item["beta"]), "kick_s": float(item["kick_s"]), "band": int(item["band"])}
    realign["beta_wire2"] = float(_result(results, "realign_wire2")["beta"])

    return {"ring": {"vctrl_low": float(low["vctrl"]), "vctrl_high": float(high["vctrl"]),
                     "f_low": list(map(float, low["frequency"])), "f_high": list(map(float, high["frequency"])),
                     "curves": curves, "h2": float(h2), "h3": float(h3), "isf_rms": isf,
                     "noise_hz": ring_sweep.tolist(), "freq_noise": node_total["vco"].tolist()},
            "bias": {"noise_hz": bias_sweep.tolist(), "freq_noise": bias_noise.tolist()},
            "realign": realign}


def at_frequency(sweep, values, frequency):
    """A spectrum at one frequency, by straight lines in log-log between the sweep's points."""
    if not np.any(values):
        return 0.0
    return float(np.exp(np.interp(math.log(frequency), np.log(sweep), np.log(np.maximum(values, 1e-300)))))


def ring_details(results):
    """Figures beside the Blocks ones, for the record: parts of h2 and h3, ISF, capacitances, the
    frequency noise by node and block, CPU."""
    samples, frequency = isf_samples(results["isf_free"], results["isf_kicked"])
    vdd = float(results["isf_free"]["vdd"])
    noise = results["isf_noise"]
    kinds = ring_noise_inputs(samples, noise)
    _, _, parts = phase_noise(frequency, kinds)
    details = {"ring_isf_ghz": frequency / 1e9}
    for kind, (part2, part3) in parts.items():
        details[f"h2_{kind}"] = part2
        details[f"h3_{kind}"] = part3
    for kind in STAGE_KINDS:
        plain, effective, dc = effective_isf(frequency, vdd, kinds[kind])
        details[f"isf_rms_{kind}"] = plain
        details[f"isf_eff_rms_{kind}"] = effective
        details[f"isf_dc_{kind}"] = dc
        details[f"node_ff_{kind}"] = kinds[kind]["capacitance"] * 1e15

    # frequency noise in Hz^2/Hz at a few offsets, by node and block, and the bias through ib
    hz_per_v = float(results["ring_input"]["hz_per_v"])
    details["ring_input_ghz_per_v"] = hz_per_v / 1e9
    sweep, _, node_parts = node_noise(samples, noise, frequency)
    bias_sweep, bias_noise = input_noise(noise, hz_per_v)
    for offset in CHECK_HZ:
        tag = f"{offset / 1e6:g}mhz"
        for (kind, block), values in node_parts.items():
            details[f"freq_noise_{kind}_{block}_{tag}"] = at_frequency(sweep, values, offset)
        details[f"freq_noise_bias_{tag}"] = at_frequency(bias_sweep, bias_noise, offset)
        through_pb = sum(at_frequency(sweep, node_parts[(kind, "bias")], offset) for kind in BIAS_KINDS)
        details[f"bias_ib_over_pb_{tag}"] = details[f"freq_noise_bias_{tag}"] / through_pb
    devices = noise["swept"]["ib"]["bias_devices"]
    at_ten = {name: at_frequency(bias_sweep, np.asarray(values), 1e7) for name, values in devices.items()}
    total = sum(at_ten.values())
    for name in sorted(at_ten, key=at_ten.get, reverse=True)[:4]:
        details[f"bias_share_10mhz_{name}"] = at_ten[name] / total

    for name in REALIGN_TARGETS:
        item = results[f"realign_{name}"]
        details[f"realign_{name}_vctrl"] = item["vctrl"]
        details[f"realign_{name}_own_off_runs"] = len(item["own_off"])
    for name, item in results.items():
        details[f"cpu_s_{name}"] = item["cpu_s"]
    return details


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--corner", help="run standalone at this corner (default: signoff's corner, else tt)")
    parser.add_argument("--workers", type=int, default=2, help="ngspice processes at once")
    parser.add_argument("--out", help="run folder (default build/ringfigs/CORNER)")
    args = parser.parse_args(argv)

    try:
        setting = spice.setting(args.corner, CELLS)
    except spice.SimulationError as error:
        print(f"ringfigs: {error}", file=sys.stderr)
        return 1
    folder = Path(args.out) if args.out else spice.ROOT / "build" / "ringfigs" / setting.corner
    done, failures = run_jobs(ring_jobs(setting, folder), args.workers)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "jobs.json").write_text(json.dumps(done, indent=1, default=lambda item: np.asarray(item).tolist()))
    for name, error in failures.items():
        print(f"ringfigs: {name}: {error}", file=sys.stderr)
    for name, item in done.items():
        print(f"ringfigs: {name}: {item['cpu_s']:.1f} s cpu", file=sys.stderr)
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"cpu_min = {(usage.ru_utime + usage.ru_stime) / 60:.2f}")
    if failures:
        return 1
    try:
        figures = ring_figures(done)
        details = ring_details(done)
    except (FigureError, MeasurementError) as error:
        print(f"ringfigs: {error}", file=sys.stderr)
        return 1
    (folder / "figures.json").write_text(json.dumps({"figures": figures, "details": details}, indent=1))
    print(json.dumps(figures, indent=1))
    for name, value in details.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
