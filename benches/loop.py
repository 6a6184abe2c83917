#!/usr/bin/env python3
"""Loop bench: the settling run with the ring and divider as fitted stand-ins, then three
transistor runs of ten reference cycles started in lock from its state."""

import argparse
import json
import math
import os
import resource
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field, replace
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from dectile import loopdeck, measure, spice  # noqa: E402
from model import cycle, plant  # noqa: E402
from model.blocks import Blocks, ModelError  # noqa: E402

RATIO = 16
F_OUT = RATIO / loopdeck.T_REF
PHASE_ERROR = 30e-12
STEP = 5e-12
SKIPPED = 3

# settling run
SETTLE_TMAX = 2e-12
REST_CYCLES = 100
LOCK_CYCLES = 20
FIRST_CHECK = 30
CHECK_EVERY = 2
# 50 cycles keep the whole bench, model part included, near its 60 CPU minutes
SETTLE_LIMIT = 50
RELEASE = 0.5e-9
TIMESTEP_TOO_SMALL = "Timestep too small"

# transistor runs
TRANSISTOR_CYCLES = 10
TRANSISTOR_TMAX = 1e-12
START_LEAD = 0.4e-9
# divider edges count from just after the ref_pfd edge that the armed release block follows
RELEASE_AFTER_DIV = 20e-12
# 3 mV keeps the ring within about 5 ps of the reference, the span over which beta was fitted
BRACKET = 3e-3
# The later reference of the step makes the ring's edge early at ref_ra. The switch holds an early edge
# back nearly in full but pulls a late one forward by about half its lag and no more than about 4 ps,
# and the slower plain run brings the edge 5 to 12 ps late, so the step goes on the faster one.
STEP_BASE = "high"
FOLLOW = 3e-3
RING_STOP = 3.0e-9
RING_SETTLE = 1.5e-9

# stand-in fit
BETA_ERRORS = (-5e-12, 0.0, 5e-12)
BETA_TOLERANCE = 0.01
FREQUENCY_TOLERANCE = 2e-4
FIT_ROUNDS = 7
# the first pull comes from beta 0.631 at pull 2.4 and a slope of 0.138 a unit of pull (tt)
PULL_START = 2.4
BETA_AT_START = 0.631
PULL_SLOPE = 0.138
STANDIN_FIRST = 4.4e-9
BETA_FIRST = 1.7e-9
STANDIN_DTAP = 10e-12
MIN_DELAY = 2e-12
LATER_EDGES = (2, 3, 4)

STATE_CELLS = ("pulsegen", "cp", "lpf", "bias")
STATE_NETS = ("vctrl", "vhold", "ib_cp", "ref_pfd", "refck", "ref_ra", "pulse", "pulse_b",
              "up", "up_b", "dn", "dn_b")
RING_INSTANCES = (("xvco", "vco"), ("xtrim", "trim"), ("xoutbuf", "outbuf"))
RING_NETS = ("ra", "tap", "dclk")
EDGE_SIGNALS = {"ref": "v(xdut.ref_pfd)", "div": "v(xdut.div)", "out": "v(clkout)",
                "ra": "v(xdut.ra)", "ref_ra": "v(xdut.ref_ra)", "refin": "v(refin)"}


class BenchError(RuntimeError):
    pass


def standin_start(vdd):
    """Stand-in ring at the top of its wave, with ra and tap pinned high.

    Without tap pinned the operating point of the settling deck failed at the transistor
    trim behind it (trouble with node xdut.tap), although the phase alone puts tap high.
    """
    return {"xvco.x": 0.0, "xvco.y": 1.0, "xvco.state": 1.0, "ra": vdd, "tap": vdd}


def log(message):
    print(f"loop: {message}", file=sys.stderr, flush=True)


@dataclass
class Ledger:
    """CPU seconds of every ngspice run, by stage."""

    stages: dict = field(default_factory=dict)

    def add(self, stage, seconds):
        self.stages[stage] = self.stages.get(stage, 0.0) + seconds


def control_lines(levels):
    lines = []
    for name, level in levels.items():
        lines.append(f"v{name} {name}_src 0 {{{'vdd' if level else 0}}}")
        lines.append(f"r{name} {name}_src {name} {loopdeck.CONTROL_OHMS}")
    return "\n".join(lines)


def pins(values, prefix=""):
    items = list(values.items())
    return "\n".join(".ic " + " ".join(f"v({prefix}{node})={value:.7g}" for node, value in items[k:k + 8])
                     for k in range(0, len(items), 8))


def edges(data, name, level, after=None):
    times = measure.crossings(data["time"], data[name], level, "rise")
    return times if after is None else times[times > after]


def read(path, columns):
    data = spice.read_wrdata(path, columns)
    if data["time"].size < 2:
        raise BenchError(f"{path} holds no waveform")
    return data


def interpolate(data, names, at):
    if not data["time"][0] <= at <= data["time"][-1]:
        raise BenchError(f"no data at {at * 1e9:.4f} ns")
    return {name: float(np.interp(at, data["time"], data[name])) for name in names}


# rest state of the bias, pump and filter

def rest_state(setting, setup, folder, ledger):
    """Bias, pump and filter after REST_CYCLES reference periods with vctrl held at the preset.

    It ends 1 ns into a high phase of the reference, where the settling run starts. The ring's
    input diode carries the bias current, which the stand-in ring's input must match.
    """
    stop = 1e-9 + (REST_CYCLES - 1) * loopdeck.T_REF + 1e-9
    levels = {name: level for name, level in loopdeck.levels_of(setup).items()
              if name.startswith(("icp", "vsel")) or name in ("en", "cp_en", "hold", "acq")}
    fields = dict(cells=loopdeck.cells(setting, names=("cp", "lpf", "bias"), top=False),
                  codes=control_lines(levels), vctrl=setup.vctrl, stop=stop,
                  keep_from=stop - loopdeck.T_REF, start="", initial="")
    result, cpu = loopdeck.run(loopdeck.fill("loop_rest.sp", setting, **fields), folder, "rest")
    ledger.add("rest state", cpu)
    if "ib_ring" not in result.figures:
        raise BenchError(f"{folder}: the rest run measured no ring bias current")
    voltages = spice.final_voltages(Path(folder) / "rest.raw")
    state = {node: value for node, value in voltages.items()
             if node.startswith(("xcp.", "xlpf.", "xbias.")) or node in ("ib_cp", "vhold")}
    if not any(node.startswith("xbias.") for node in state):
        raise BenchError(f"{folder}: the rest state holds no bias node")
    return {"state": state, "ib": result.figures["ib_ring"], "v_ib": voltages["ib_vco"], "cpu": cpu}


# stand-in ring and divider, fitted to the block figures

def ring_law(blocks, band, vctrl):
    """Frequency and gain of the found band at the preset, as the model has them.

    The logic's band search can end one band from the band that the ring bench found, which
    has no curve in ring.curves. The model then takes the band table's line between the two
    ends of the control range, and so does the stand-in.
    """
    curves = {curve.band: curve for curve in blocks["ring.curves"]}
    if band in curves:
        low, high = curves[band].vctrl[0], curves[band].vctrl[-1]
        span = high - low
        low, high, source = low - 0.25 * span, high + 0.25 * span, "the curve"
    else:
        low, high, source = blocks["ring.vctrl_low"], blocks["ring.vctrl_high"], "the band table"
    if not low <= vctrl <= high:
        raise BenchError(f"the preset vctrl {vctrl:.4f} V lies outside {source} of band {band} "
                         f"({low:.4f} to {high:.4f} V)")
    return float(plant.ring_frequency(blocks, band, vctrl)), float(plant.ring_gain(blocks, band, vctrl))


def expected_ra_to_div(blocks, trim):
    path = blocks.path
    return float(path.divider_s + path.trim_s[trim] - path.trim_s[plant.TRIM_MID])


class StandIn:
    """Short runs of the stand-in ring and divider behind the transistor reference path."""

    def __init__(self, setting, setup, rest, folder, workers, ledger):
        self.setting = setting
        self.setup = setup
        self.rest = rest
        self.folder = Path(folder)
        self.workers = workers
        self.ledger = ledger
        self.count = 0

    def simulate(self, fitted, raen, first, name, stop=None):
        levels = {key: level for key, level in loopdeck.levels_of(self.setup).items()
                  if key.startswith(("band", "trim", "n"))}
        levels["ra_en"] = raen
        fields = dict(cells=loopdeck.cells(self.setting, {"vco", "divider"}, fitted,
                                           names=("refbuf", "pulsegen", "raswitch", "vco", "outbuf",
                                                  "trim", "divider", "pfd"), top=False),
                      codes=control_lines(levels), ib=self.rest["ib"], vctrl=self.setup.vctrl,
                      first=first, first_top=first + loopdeck.EDGE,
                      stop=first + 1.4e-9 if stop is None else stop)
        folder = self.folder / name
        _, cpu = loopdeck.run(loopdeck.fill("loop_standin.sp", self.setting, **fields), folder, "standin")
        self.ledger.add("stand-in fit", cpu)
        columns = ["refin", "ref_ra", "ref_pfd", "ra", "dclk", "div"]
        data = read(folder / "standin.dat", columns)
        half = self.setting.vdd / 2
        return {key: edges(data, key, half) for key in columns}

    def evaluate(self, fitted, tag, realigned=True):
        """Free run, and one realigned run for each placement of the reference."""
        free = self.simulate(fitted, 0, STANDIN_FIRST, f"{tag}_free")
        ra = free["ra"]
        ref_ra = free["ref_ra"]
        if ref_ra.size < 1 or ra.size < 8:
            raise BenchError(f"{self.folder}: the stand-in check shows no ring or reference edge")
        delay = ref_ra[0] - STANDIN_FIRST
        target = ra[np.argmin(abs(ra - BETA_FIRST - delay))]
        stop = target + (max(LATER_EDGES) + 2) / self.setup.ratio * loopdeck.T_REF

        def placed(error):
            return self.simulate(fitted, 1, target + error - delay, f"{tag}_{error * 1e12:+.0f}ps", stop)

        beta = kick = math.nan
        if realigned:
            with ThreadPoolExecutor(max_workers=self.workers) as pool:
                runs = list(pool.map(placed, BETA_ERRORS))
            errors, shifts = [], []
            k = int(np.argmin(abs(ra - target)))
            for run in runs:
                reference = run["ref_ra"][0]
                if run["ra"].size < k + max(LATER_EDGES) + 1:
                    raise BenchError(f"{self.folder}: too few ring edges after the realignment")
                errors.append(reference - target)
                shifts.append(float(np.mean([run["ra"][k + j] - ra[k + j] for j in LATER_EDGES])))
            beta, kick = np.polyfit(errors, shifts, 1)
        late = ra[ra > 2e-9]
        frequency = (late.size - 1) / (late[-1] - late[0])
        div = free["div"]
        if div.size < 1:
            raise BenchError(f"{self.folder}: the stand-in divider gave no edge")
        counted = ra[ra < div[0]][-1]
        return {"beta": float(beta), "kick": float(kick), "frequency": float(frequency),
                "ra_to_div": float(div[0] - counted), "first_div": float(div[0]),
                "refin_to_ref_pfd": float(free["ref_pfd"][0] - STANDIN_FIRST),
                "refin_to_ref_ra": float(delay)}


def fit_standins(setting, blocks, setup, rest, folder, workers, ledger):
    """Stand-in parameters for the found band at the preset, and what the check runs measured."""
    frequency, gain = ring_law(blocks, setup.band, setup.vctrl)
    beta = float(blocks["realign.n16.beta"])
    # With fzero and fstep at zero the frequency law is the straight line kvco (vctrl - vlow)
    # and leaves out the bias current. A law in proportion to it moved the stand-in ring by
    # 0.6 % when its resistor load replaced the ring's input diode. rib keeps the bias output
    # at the voltage that the diode gave it.
    vco = {"fzero": 0.0, "fstep": 0.0, "kvco": gain, "vlow": setup.vctrl - frequency / gain,
           "ibnom": rest["ib"], "rib": rest["v_ib"] / rest["ib"],
           "pull": PULL_START + (beta - BETA_AT_START) / PULL_SLOPE}
    divider = {"dgate": 8e-12}
    bench = StandIn(setting, setup, rest, folder, workers, ledger)

    # Pull sets beta. The frequency parameters scale with the pull's effect on the free ring,
    # and once beta holds only the free run is repeated.
    history = []
    realigned = None
    for round_ in range(FIT_ROUNDS):
        found = bench.evaluate({"vco": vco, "divider": divider}, f"round{round_}", realigned is None)
        if realigned is None:
            history.append((vco["pull"], found["beta"]))
        else:
            found.update(beta=realigned["beta"], kick=realigned["kick"])
        log(f"stand-in round {round_}: pull {vco['pull']:.4f}, beta {found['beta']:.4f}, "
            f"kick {found['kick'] * 1e12:.2f} ps, ring {found['frequency'] / 1e9:.5f} GHz")
        scale = frequency / found["frequency"]
        beta_ok = abs(found["beta"] - beta) <= BETA_TOLERANCE
        if beta_ok and abs(scale - 1) <= FREQUENCY_TOLERANCE:
            break
        vco["kvco"] *= scale
        if beta_ok:
            realigned = found
        elif len(history) > 1 and history[-1][1] != history[-2][1]:
            (p0, b0), (p1, b1) = history[-2], history[-1]
            vco["pull"] = p1 + (beta - b1) * (p1 - p0) / (b1 - b0)
        else:
            vco["pull"] += (beta - found["beta"]) / PULL_SLOPE
    else:
        raise BenchError(f"the stand-in ring reached beta {found['beta']:.3f} against "
                         f"{beta:.3f} and {found['frequency'] / 1e9:.5f} GHz against "
                         f"{frequency / 1e9:.5f} GHz after {FIT_ROUNDS} rounds")

    # the divider's gate delay takes up the rest of the tap-to-div path
    wanted = expected_ra_to_div(blocks, setup.trim)
    divider["dgate"] += wanted - found["ra_to_div"]
    if divider["dgate"] < MIN_DELAY:
        vco["dtap"] = STANDIN_DTAP + divider["dgate"] - MIN_DELAY
        divider["dgate"] = MIN_DELAY
        if vco["dtap"] < MIN_DELAY:
            raise BenchError(f"the transistor trim alone is {(MIN_DELAY - vco['dtap']) * 1e12:.1f} ps "
                             f"slower than the whole tap-to-div path of path.divider_s")
    found["first_div"] += wanted - found["ra_to_div"]
    found["ra_to_div"] = wanted
    fitted = {"vco": vco, "divider": divider}
    return fitted, {**found, "target_beta": beta, "target_kick": float(blocks["realign.n16.kick_s"]),
                    "target_hz": frequency, "kvco": gain}


# settling run

def lock_of(setting, data, first_ref, cycles=LOCK_CYCLES):
    half = setting.vdd / 2
    after = RELEASE + 0.2e-9
    ref = edges(data, EDGE_SIGNALS["ref"], half, first_ref - loopdeck.T_REF / 2)
    div = edges(data, EDGE_SIGNALS["div"], half, after)
    out = edges(data, EDGE_SIGNALS["out"], half, after)
    return measure.locked(ref, div, out, loopdeck.T_REF, RATIO, cycles=cycles,
                          vctrl=(data["time"], data["v(xdut.vctrl)"]))


def settle(setting, setup, folder, ledger, limit=SETTLE_LIMIT, state_names=(), method="trap"):
    """Run until the lock criterion holds over the last LOCK_CYCLES cycles, or to the limit.

    The run stops every CHECK_EVERY cycles past FIRST_CHECK to test lock. At the end the
    named state is read START_LEAD before the last reference edge inside the run.
    """
    saved = list(loopdeck.SAVED) + [f"v({loopdeck.probe(name)})" for name in state_names]
    setup = replace(setup, cycles=limit)
    deck = loopdeck.fill("loop_settle.sp", setting, circuit=loopdeck.circuit(setup, setting),
                         tran=loopdeck.analysis(setup), saved=" ".join(saved), method=method)
    session = loopdeck.Session(deck, folder, "settle")
    checks = []
    try:
        cycles = min(FIRST_CHECK, limit)
        started = False
        while True:
            stop = setup.first_ref + cycles * loopdeck.T_REF + 0.5e-9
            session.run_to(stop, started)
            started = True
            session.send("wrdata settle.dat " + " ".join(loopdeck.SAVED))
            data = read(Path(folder) / "settle.dat", loopdeck.SAVED)
            if cycles > LOCK_CYCLES:
                lock = lock_of(setting, data, setup.first_ref)
            else:
                lock = measure.Lock(False, math.nan, math.nan, math.nan, np.array([]), LOCK_CYCLES)
            checks.append((cycles, lock.locked, lock.worst_error, lock.drift))
            log(f"settling run, {cycles} cycles: worst error {lock.worst_error * 1e12:.2f} ps, "
                f"period error {lock.period_error:.2e}, drift {lock.drift * 1e3:.4f} mV a cycle")
            if lock.locked or cycles + CHECK_EVERY > limit:
                break
            cycles += CHECK_EVERY

        state = {}
        references = edges(data, "v(refin)", setting.vdd / 2, setup.first_ref - 0.1e-9)
        at = references[references < data["time"][-1] - 0.05e-9][-1] - START_LEAD
        if state_names:
            lines = [f"meas tran s{k} find v({loopdeck.probe(name)}) at={at:.9e}"
                     for k, name in enumerate(state_names)]
            figures = spice.parse_figures(session.send("\n".join(lines)))
            missing = [name for k, name in enumerate(state_names) if f"s{k}" not in figures]
            if missing:
                raise BenchError(f"{folder}: no state value for {', '.join(missing[:3])}")
            state = {name: figures[f"s{k}"] for k, name in enumerate(state_names)}
    finally:
        cpu = session.close()
    ledger.add("settling run", cpu)
    return {"lock": lock, "data": data, "cycles": cycles, "checks": checks, "state": state,
            "state_at": float(at), "cpu": cpu, "method": method}


def settle_or_gear(setting, setup, folder, ledger, limit=SETTLE_LIMIT, state_names=(), settle_run=None):
    """The settling run under trap, and once more under gear in its own folder when trap stops it
    with a time step too small. Any other failure, or a second stop, ends the bench."""
    settle_run = settle_run or settle
    try:
        return settle_run(setting, setup, folder, ledger, limit, state_names, method="trap")
    except spice.SimulationError as error:
        if TIMESTEP_TOO_SMALL not in str(error):
            raise
        log(f"the settling run stopped under trap with a time step too small, run again under gear "
            f"(the stopped run's log is {Path(folder) / 'settle.log'})")
    return settle_run(setting, setup, Path(f"{folder}_gear"), ledger, limit, state_names, method="gear")


# transistor runs

def ring_alone(setting, setup, vctrl, bias_state, folder, ledger):
    """The transistor ring at one vctrl with its bias, loads and the open switch, from a pinned start."""
    transistor = loopdeck.subckts(setting.netlist)
    names = [f"{instance}.{node}" for instance, cell in RING_INSTANCES
             for node in loopdeck.local_nodes(transistor[cell])]
    saved = [f"v({name})" for name in names + list(RING_NETS) + ["clkout"]]
    levels = {key: level for key, level in loopdeck.levels_of(setup).items()
              if not key.startswith(("hold", "acq", "ra_en"))}
    initial = pins(bias_state) + f"\n.ic v(ra)={setting.vdd:.4f}"
    fields = dict(cells=loopdeck.cells(setting, names=("vco", "bias", "cp", "trim", "divider", "outbuf",
                                                       "raswitch"), top=False),
                  codes=control_lines(levels), vctrl=vctrl, initial=initial, stop=RING_STOP,
                  saved=" ".join(saved))
    _, cpu = loopdeck.run(loopdeck.fill("loop_ring.sp", setting, **fields), folder, "ring")
    ledger.add("ring alone", cpu)
    data = read(Path(folder) / "ring.dat", saved)
    ra = edges(data, "v(ra)", setting.vdd / 2, RING_SETTLE)
    if ra.size < 4:
        raise BenchError(f"{folder}: the ring ran {ra.size} cycles after {RING_SETTLE * 1e9:.1f} ns")
    spacing = np.diff(ra)
    half = spacing.size // 2
    if abs(spacing[:half].mean() / spacing[half:].mean() - 1) > 2e-3:
        raise BenchError(f"{folder}: the ring's period still moves")
    return {"data": data, "saved": saved, "ra": ra, "frequency": float(1 / spacing.mean()), "cpu": cpu}


def ring_state(ring, lead):
    """Ring, trim and buffer nodes at the time that puts the next ra edge `lead` after it."""
    at = ring["ra"][-2] - lead
    if at < RING_SETTLE:
        raise BenchError("the ring-alone run is too short for the wanted phase")
    values = interpolate(ring["data"], ring["saved"], at)
    state = {}
    for column, value in values.items():
        node = column[2:-1]
        state["clkout" if node == "clkout" else f"xdut.{node}"] = value
    return state


def shifted_state(state, vctrl_from, vctrl_to):
    """The filter and pump nodes that sit at vctrl moved with it to a new vctrl."""
    moved = dict(state)
    for node, value in state.items():
        if node == "vctrl" or (node.startswith(("xlpf.", "xcp.")) and abs(value - vctrl_from) < FOLLOW):
            moved[node] = value + vctrl_to - vctrl_from
    return moved


def transistor_run(setting, setup, folder):
    deck = loopdeck.fill("loop_transistor.sp", setting, circuit=loopdeck.circuit(setup, setting),
                         tran=loopdeck.analysis(setup), saved=" ".join(loopdeck.SAVED), wrdata="loop.dat")
    _, cpu = loopdeck.run(deck, folder, "loop")
    return cpu


def cycle_figures(setting, setup, folder):
    """Per-cycle errors, counts, vctrl means, the spur and the power of one transistor run."""
    data = read(Path(folder) / "loop.dat", loopdeck.SAVED)
    half = setting.vdd / 2
    ref = edges(data, EDGE_SIGNALS["ref"], half, setup.first_ref - 0.1e-9)
    div = edges(data, EDGE_SIGNALS["div"], half, setup.release)
    out = edges(data, EDGE_SIGNALS["out"], half, 0.05e-9)
    if ref.size < TRANSISTOR_CYCLES + 1:
        raise BenchError(f"{folder}: {ref.size} reference edges at the pfd, "
                         f"{TRANSISTOR_CYCLES + 1} expected")
    ref = ref[:TRANSISTOR_CYCLES + 1]

    # one divider edge for each reference edge after the release, none more
    errors = []
    for edge in ref[1:]:
        near = div[abs(div - edge) < loopdeck.T_REF / 2]
        if near.size != 1:
            raise BenchError(f"{folder}: {near.size} divider edges near the reference edge at "
                             f"{edge * 1e9:.3f} ns")
        errors.append(near[0] - edge)
    extra = div[div < ref[1] - loopdeck.T_REF / 2]
    counts = [int(np.count_nonzero((out >= a) & (out < b))) for a, b in zip(div[:-1], div[1:])]
    counts = counts[:TRANSISTOR_CYCLES - 1]

    # vctrl over whole reference periods
    bounds = ref
    time_, vctrl = data["time"], data["v(xdut.vctrl)"]
    means = np.diff(measure._integral(time_, vctrl, bounds)) / np.diff(bounds)
    kept = means[SKIPPED:]
    drift = float(np.polyfit(np.arange(kept.size), kept, 1)[0])
    start, stop = ref[SKIPPED], ref[-1]
    window = out[(out >= start) & (out < stop)]
    spur = measure.spur(window, 1 / loopdeck.T_REF, RATIO)
    power = measure.average_power(time_, data["i(vsupply)"], setting.vdd, start, stop,
                                  convention="ngspice")
    return {"errors": np.array(errors), "counts": counts, "extra_div": int(extra.size),
            "means": means, "drift": drift, "vctrl": float(kept.mean()), "spur": spur,
            "power": power, "ref": ref}


def brackets(low, high):
    return low["drift"] * high["drift"] <= 0 and low["drift"] != high["drift"]


def bracket(low, high):
    """Balance of the two plain runs, where the net change of vctrl per cycle is zero."""
    if not brackets(low, high):
        raise BenchError(f"the plain runs do not bracket the balance: vctrl moves "
                         f"{low['drift'] * 1e3:+.4f} and {high['drift'] * 1e3:+.4f} mV a cycle")
    weight = low["drift"] / (low["drift"] - high["drift"])

    def between(a, b):
        return a + weight * (b - a)

    phasor = between(low["spur"].phasor, high["spur"].phasor)
    amplitude = abs(phasor)
    deviation = 2 * math.pi * F_OUT * amplitude
    dbc = 20 * math.log10(deviation / 2) if deviation / 2 > 10 ** (measure.SPUR_FLOOR_DBC / 20) \
        else measure.SPUR_FLOOR_DBC
    return {"weight": weight, "vctrl": between(low["vctrl"], high["vctrl"]),
            "spur_dbc": dbc, "kick": math.pi * amplitude,
            "power": between(low["power"], high["power"])}


def step_figures(blocks, setup, plain, twin, model_vctrl):
    """Transistor step response against the model's, started as far from the model's balance as
    the plain run is from the transistor loop's."""
    response = twin["errors"] - plain["errors"]
    model = cycle.step_response(blocks, RATIO, setup.band, setup.trim, setup.icp,
                                vctrl=model_vctrl, error_s=float(plain["errors"][0]),
                                step_s=STEP, after=SKIPPED, cycles=TRANSISTOR_CYCLES)
    model = np.asarray(model, dtype=float)
    if model.shape != response.shape or not np.all(np.isfinite(model[SKIPPED:])):
        raise BenchError("the model's step response does not cover the transistor cycles")
    over = slice(SKIPPED, TRANSISTOR_CYCLES)
    difference = response[over] - model[over]
    error_pct = float(np.max(np.abs(difference)) / STEP * 100)
    moved = twin["means"] - plain["means"]

    # a later reference shows first as a divider edge ahead of it, and vctrl must fall to slow the ring
    right_sign = bool(response[SKIPPED] < 0 and np.mean(moved[SKIPPED + 1:]) < 0)

    # ref_ra moves with the step, so the switch takes back part of it in the step's own cycle
    return {"response": response, "model": model, "error_pct": error_pct, "right_sign": right_sign,
            "vctrl_moved": moved, "taken_back": float(1 + response[SKIPPED] / STEP),
            "model_taken_back": float(1 + model[SKIPPED] / STEP)}


# the bench

def settling_run(setting, blocks, setup, folder, workers, ledger, limit=SETTLE_LIMIT):
    """Rest state, stand-in fit and the settling run from the preset in setup."""
    log(f"rest state at {setting.corner}, vctrl {setup.vctrl:.4f} V")
    rest = rest_state(setting, setup, folder / "rest", ledger)
    fitted, check = fit_standins(setting, blocks, setup, rest, folder / "standin", workers, ledger)
    first_ref = check["first_div"] - check["refin_to_ref_pfd"] - PHASE_ERROR
    run = replace(setup, first_ref=first_ref, release=RELEASE, tmax=SETTLE_TMAX,
                  behavioural={"vco", "divider"}, fitted=fitted,
                  state={**rest["state"], **standin_start(setting.vdd)}, pinned=True)
    names = loopdeck.state_nodes(setting, STATE_CELLS, STATE_NETS)
    log(f"settling run from {first_ref * 1e9:.4f} ns, up to {limit} cycles")
    settled = settle_or_gear(setting, run, folder / "settle", ledger, limit, names)
    if not settled["lock"].locked:
        log("the settling run did not lock; the transistor runs start from its last state")
    return {"rest": rest, "fitted": fitted, "check": check, "first_ref": first_ref, **settled}


def takeover(setting, settling):
    """Where a transistor run takes over the settling run's state, in the run's own time: the next
    refin edge (first), the time from which divider edges count (just after the divider edge that
    lies next to the ref_pfd edge that releases the divider), the next ref_ra edge, and the bias
    and pump nodes that the ring-alone runs start from."""
    data, at, state = settling["data"], settling["state_at"], settling["state"]
    half = setting.vdd / 2
    ref_ra_next = edges(data, EDGE_SIGNALS["ref_ra"], half, at)[0]
    refin_next = edges(data, EDGE_SIGNALS["refin"], half, at)[0]
    div_next = edges(data, EDGE_SIGNALS["div"], half, at)[0]
    bias_state = {node: value for node, value in state.items() if node.startswith(("xbias.", "xcp."))}
    bias_state.update({"ib_cp": state["ib_cp"], "vhold": state["vhold"]})
    first = refin_next - at
    return {"first": first, "release": first + (div_next - refin_next) + RELEASE_AFTER_DIV,
            "ref_ra": ref_ra_next - at, "bias_state": bias_state}


def third_point(points, low, high):
    """A third plain run's vctrl when the first two drift the same way: the balance extrapolated
    from their drifts, and as far beyond it as the nearer run lies on its own side."""
    if low["drift"] == high["drift"]:
        raise BenchError("the plain runs drift alike, so no balance can be extrapolated")
    balance = points["low"] + (points["high"] - points["low"]) * low["drift"] / (low["drift"] - high["drift"])
    near = min(points.values(), key=lambda value: abs(value - balance))
    return balance + math.copysign(max(abs(balance - near), BRACKET / 2), balance - near)


def transistor_runs(setting, blocks, setup, settling, folder, workers, ledger, probe=None):
    """Two plain runs about the balance and the twin with the step, from the settling run's state,
    and a third plain run beyond the nearer one when the first two do not bracket the balance.

    probe, when given, holds the ring's frequency, vctrl and gain ("frequency", "vctrl", "gain")
    as measured in the transistor runs' own deck, in place of the ring-alone run at the settling
    run's vctrl. With mismatch on, the ring-alone deck draws another ring than that deck.
    """
    check = settling["check"]
    state = settling["state"]
    vctrl_settle = state["vctrl"]
    start = takeover(setting, settling)
    bias_state = start["bias_state"]

    # The plain runs are placed about the vctrl at which the transistor ring alone runs at the
    # model's balance frequency. The stand-in loop's own balance is no guide: an early ring edge
    # is held at ref_ra and hidden from the pfd, so that loop can settle with the ring far off.
    if probe is None:
        ring = ring_alone(setting, setup, vctrl_settle, bias_state, folder / "ring_settle", ledger)
        probe = {"frequency": ring["frequency"], "vctrl": vctrl_settle, "gain": check["kvco"]}
    balance_hz = cycle.balance(blocks, RATIO, setup.band, setup.trim, setup.icp).frequency_hz
    centre = probe["vctrl"] + (balance_hz - probe["frequency"]) / probe["gain"]
    points = {"low": centre - BRACKET, "high": centre + BRACKET}
    log(f"transistor ring {probe['frequency'] / 1e9:.5f} GHz at {probe['vctrl']:.4f} V against the model's "
        f"balance at {balance_hz / 1e9:.5f} GHz, plain runs at {points['low']:.4f} and {points['high']:.4f} V")

    with ThreadPoolExecutor(max_workers=min(2, workers)) as pool:
        rings = dict(zip(points, pool.map(
            lambda item: ring_alone(setting, setup, item[1], bias_state, folder / f"ring_{item[0]}", ledger),
            points.items())))

    first, release = start["first"], start["release"]

    def plain(value, ring):
        # the ring edge meets the first ref_ra edge, where the stand-in ring may have been held
        lead = start["ref_ra"] % (1 / ring["frequency"])
        return replace(setup, vctrl=value, first_ref=first, release=release, armed=True,
                       cycles=TRANSISTOR_CYCLES, stop=first + TRANSISTOR_CYCLES * loopdeck.T_REF + 0.3e-9,
                       tmax=TRANSISTOR_TMAX, state=shifted_state(state, vctrl_settle, value),
                       top_state=ring_state(ring, lead), pinned=True)

    runs = {name: plain(value, rings[name]) for name, value in points.items()}
    runs["step"] = replace(runs[STEP_BASE], step=STEP, step_edge=SKIPPED + 1)

    def go(item):
        name, run_setup = item
        cpu = transistor_run(setting, run_setup, folder / f"transistor_{name}")
        log(f"transistor run {name}: {cpu / 60:.1f} CPU minutes")
        return name, cpu

    with ThreadPoolExecutor(max_workers=min(3, workers)) as pool:
        cpus = dict(pool.map(go, runs.items()))
    for name, cpu in cpus.items():
        ledger.add(f"transistor run {name}", cpu)

    figures_of = {name: cycle_figures(setting, runs[name], folder / f"transistor_{name}") for name in runs}
    pair = ("low", "high")
    if not brackets(figures_of["low"], figures_of["high"]):
        points["third"] = third_point(points, figures_of["low"], figures_of["high"])
        log(f"the plain runs drift {figures_of['low']['drift'] * 1e3:+.4f} and "
            f"{figures_of['high']['drift'] * 1e3:+.4f} mV a cycle, so a third follows at {points['third']:.4f} V")
        ring = ring_alone(setting, setup, points["third"], bias_state, folder / "ring_third", ledger)
        runs["third"] = plain(points["third"], ring)
        _, cpus["third"] = go(("third", runs["third"]))
        ledger.add("transistor run third", cpus["third"])
        figures_of["third"] = cycle_figures(setting, runs["third"], folder / "transistor_third")
        pair = (min(("low", "high"), key=lambda name: abs(points[name] - points["third"])), "third")
    try:
        balance = bracket(figures_of[pair[0]], figures_of[pair[1]])
        unbracketed = None
    except BenchError as error:
        log(str(error))
        balance = None
        unbracketed = f"{error} (runs {pair[0]} and {pair[1]})"
    model_vctrl = cycle.balance(blocks, RATIO, setup.band, setup.trim, setup.icp).vctrl + points[STEP_BASE] - centre
    step = step_figures(blocks, runs[STEP_BASE], figures_of[STEP_BASE], figures_of["step"], model_vctrl)
    counts_ok = all(all(c == RATIO for c in f["counts"]) and f["extra_div"] == 0 and
                    len(f["counts"]) == TRANSISTOR_CYCLES - 1 for f in figures_of.values())
    return {"points": points, "centre": centre, "probe_hz": probe["frequency"], "first": first,
            "release": release, "cpus": cpus, "figures_of": figures_of, "balance": balance, "pair": pair,
            "step": step, "counts_ok": counts_ok, "unbracketed": unbracketed}


def run_bench(setting, blocks, *, band, trim, icp, vctrl, folder, workers=3, limit=SETTLE_LIMIT):
    """The loop bench at one corner, from the model's codes and balance.

    blocks is the corner's model.Blocks, band, trim and icp the codes that the model's cold
    start with the logic reached, vctrl the model's balance (model.cycle.balance). Returns the
    figures and the run record, and writes loop.json into folder. spur_dbc and power_mw are
    None when the two plain runs do not bracket the balance.
    """
    began = time.time()
    folder, ledger, setup, settling = start(setting, blocks, band, trim, icp, vctrl, folder, workers, limit)
    runs = transistor_runs(setting, blocks, setup, settling, folder, workers, ledger)
    return finish(setting, setup, settling, runs, ledger, folder, began)


def start(setting, blocks, band, trim, icp, vctrl, folder, workers, limit):
    """The run folder, the CPU ledger, the loop set-up and the settling run, which both the loop
    bench and its settle-only mode begin with."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    ledger = Ledger()
    setup = loopdeck.LoopSetup(band=band, trim=trim, icp=icp, vctrl=vctrl, ratio=RATIO)
    settling = settling_run(setting, blocks, setup, folder, workers, ledger, limit)
    return folder, ledger, setup, settling


def bench_cpu_seconds():
    own = resource.getrusage(resource.RUSAGE_SELF)
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    return own.ru_utime + own.ru_stime + children.ru_utime + children.ru_stime


def finish(setting, setup, settling, runs, ledger, folder, began):
    lock = settling["lock"]
    balance = runs["balance"]
    step = runs["step"]
    figures = {"locked": int(lock.locked and runs["counts_ok"] and step["right_sign"]),
               "spur_dbc": balance["spur_dbc"] if balance else None,
               "power_mw": balance["power"] * 1e3 if balance else None,
               "step_error_pct": step["error_pct"]}
    record = {
        "corner": setting.corner,
        "codes": {"band": setup.band, "trim": setup.trim, "icp": setup.icp},
        "balance_model_v": setup.vctrl,
        "standin": {"fitted": settling["fitted"], "check": settling["check"]},
        "rest": {"ib_a": settling["rest"]["ib"], "v_ib": settling["rest"]["v_ib"]},
        "settle": {"locked": bool(lock.locked), "cycles": settling["cycles"],
                   "worst_error_ps": lock.worst_error * 1e12, "period_error": lock.period_error,
                   "drift_mv": lock.drift * 1e3, "checks": settling["checks"],
                   "first_ref": settling["first_ref"], "state_at": settling["state_at"],
                   "vctrl": settling["state"]["vctrl"], "method": settling.get("method", "trap")},
        "transistor": {
            "points_v": runs["points"], "centre_v": runs["centre"], "ring_settle_hz": runs["probe_hz"],
            "release": runs["release"], "first_ref": runs["first"],
            "runs": {name: {"errors_ps": (f["errors"] * 1e12).tolist(), "counts": f["counts"],
                            "drift_mv": f["drift"] * 1e3, "vctrl": f["vctrl"],
                            "spur_dbc": f["spur"].dbc, "kick_ps": f["spur"].kick * 1e12,
                            "power_mw": f["power"] * 1e3, "cpu_s": runs["cpus"][name]}
                     for name, f in runs["figures_of"].items()},
            "bracket": list(runs["pair"]), "step_base": STEP_BASE,
            "balance": ({"vctrl": balance["vctrl"], "weight": balance["weight"],
                         "kick_ps": balance["kick"] * 1e12} if balance else None),
            "counts_ok": runs["counts_ok"]},
        "step": {"response_ps": (step["response"] * 1e12).tolist(),
                 "model_ps": (step["model"] * 1e12).tolist(), "error_pct": step["error_pct"],
                 "right_sign": step["right_sign"], "taken_back": step["taken_back"],
                 "model_taken_back": step["model_taken_back"],
                 "vctrl_moved_mv": (step["vctrl_moved"] * 1e3).tolist()},
        "figures": figures,
        "missing": {name: runs["unbracketed"] for name, value in figures.items() if value is None},
        "cpu_s": ledger.stages,
        "bench_cpu_s": bench_cpu_seconds(),
        "wall_s": time.time() - began,
    }
    (folder / "loop.json").write_text(json.dumps(record, indent=1, default=float))
    return figures, record


def settle_only(setting, blocks, *, band, trim, icp, vctrl, folder, workers=2, limit=SETTLE_LIMIT):
    """The settling run alone, from the model's codes and balance, with no transistor run after it."""
    began = time.time()
    folder, ledger, setup, settling = start(setting, blocks, band, trim, icp, vctrl, folder, workers, limit)
    lock = settling["lock"]
    record = {"corner": setting.corner, "wire": setting.params.get("wire", 1),
              "codes": {"band": band, "trim": trim, "icp": icp}, "balance_model_v": vctrl,
              "standin": {"fitted": settling["fitted"], "check": settling["check"]},
              "settle": {"locked": bool(lock.locked), "cycles": settling["cycles"],
                         "worst_error_ps": lock.worst_error * 1e12, "period_error": lock.period_error,
                         "drift_mv": lock.drift * 1e3, "checks": settling["checks"],
                         "vctrl": settling["state"]["vctrl"], "method": settling.get("method", "trap")},
              "cpu_s": ledger.stages,
              "bench_cpu_s": bench_cpu_seconds(),
              "wall_s": time.time() - began}
    (folder / "settle.json").write_text(json.dumps(record, indent=1, default=float))
    return record


def print_settle(record, file=None):
    file = sys.stdout if file is None else file
    settle = record["settle"]
    print(f"loop: settling run at {record['corner']}, wire {record['wire']:g}, band {record['codes']['band']}, "
          f"trim {record['codes']['trim']}, icp {record['codes']['icp']}, from {record['balance_model_v']:.4f} V",
          file=sys.stderr)
    for name, value in (("settle_locked", int(settle["locked"])), ("settle_cycles", settle["cycles"]),
                        ("settle_worst_error_ps", settle["worst_error_ps"]),
                        ("settle_period_error", settle["period_error"]), ("settle_drift_mv", settle["drift_mv"]),
                        ("settle_vctrl_v", settle["vctrl"])):
        print(f"{name} = {value:.6g}", file=file)
    print(f"cpu_min = {record['bench_cpu_s'] / 60:.2f}", file=file)


def print_figures(record, cpu=True, values=True, file=None):
    """The run table, then each figure as 'name = value' unless values is false; a failed figure
    is left out."""
    file = sys.stdout if file is None else file

    def show(text):
        print(text, file=file)

    figures = record["figures"]
    settle = record["settle"]
    transistor = record["transistor"]
    runs = transistor["runs"]
    balance = transistor["balance"]
    step = record["step"]
    sources = {"locked": "settling run, and count and sign of the transistor runs",
               "spur_dbc": "plain transistor runs, interpolated to zero vctrl drift",
               "power_mw": "plain transistor runs, interpolated to zero vctrl drift",
               "step_error_pct": "transistor step run less plain run, against the model"}
    show(f"loop bench at {record['corner']}, N = {RATIO}, band {record['codes']['band']}, "
         f"trim {record['codes']['trim']}, icp {record['codes']['icp']}, schematic, wire 1")
    show(f"  settling run (stand-in ring and divider): {'locked' if settle['locked'] else 'not locked'} "
         f"after {settle['cycles']} cycles from {record['balance_model_v']:.4f} V, worst error "
         f"{settle['worst_error_ps']:.2f} ps, period error {settle['period_error']:.1e}, drift "
         f"{settle['drift_mv']:.4f} mV a cycle, vctrl {settle['vctrl']:.4f} V at the end, "
         f"{settle.get('method', 'trap')}")
    for name, run in runs.items():
        start = transistor["points_v"][transistor["step_base"] if name == "step" else name]
        show(f"  transistor run {name}: from {start:.4f} V, "
             f"mean {run['vctrl']:.4f} V, drift {run['drift_mv']:+.4f} mV a cycle, errors "
             f"{min(run['errors_ps']):+.2f} to {max(run['errors_ps']):+.2f} ps, counts {sorted(set(run['counts']))}, "
             f"spur {run['spur_dbc']:.1f} dBc, power {run['power_mw']:.3f} mW")
    if balance:
        show(f"  balance {balance['vctrl']:.4f} V (weight {balance['weight']:.2f} from {transistor['bracket'][0]} "
             f"to {transistor['bracket'][1]}), kick {balance['kick_ps']:.2f} ps")
    else:
        show("  the plain runs do not bracket the balance, so spur and power fail")
    show(f"  step response of {'the right' if step['right_sign'] else 'the wrong'} sign, counts "
         f"{'exactly' if transistor['counts_ok'] else 'not'} {RATIO} in every period")
    show("  step response (ps), transistors against the model: " + ", ".join(
        f"{a:+.2f}/{b:+.2f}" for a, b in list(zip(step["response_ps"], step["model_ps"]))[SKIPPED:]))
    show(f"  share of the step taken back in its own cycle: {step['taken_back']:.2f} on transistors, "
         f"{step['model_taken_back']:.2f} in the model")
    show("  CPU (min): " + ", ".join(f"{stage} {seconds / 60:.1f}" for stage, seconds in record["cpu_s"].items()))
    for name, source in sources.items():
        value = figures[name]
        shown = "failed" if value is None else f"{value:.4g}"
        show(f"  {name:<16} {shown:>10}   {source}")
    if values:
        for name, value in figures.items():
            if value is not None:
                show(f"{name} = {value:.6g}")
    if cpu:
        show(f"cpu_min = {record['bench_cpu_s'] / 60:.2f}")


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--corner", help="corner (default: signoff's, else tt)")
    parser.add_argument("--blocks", required=True, help="the corner's block figures (JSON)")
    parser.add_argument("--band", type=int, required=True)
    parser.add_argument("--trim", type=int, required=True)
    parser.add_argument("--icp", type=int, required=True)
    parser.add_argument("--vctrl", type=float, help="preset vctrl in volts (default: the model's balance)")
    parser.add_argument("--workers", type=int, default=2)
    parser.add_argument("--limit", type=int, default=SETTLE_LIMIT, help="cycle limit of the settling run")
    parser.add_argument("--out", help="run folder")
    parser.add_argument("--settle-only", action="store_true", help="stop after the settling run")
    parser.add_argument("--wire", type=int, choices=(1, 2), help="wire factor (default: the corner's)")
    args = parser.parse_args(argv)

    try:
        data = json.loads(Path(args.blocks).read_text())
        data.pop("note", None)
        blocks = Blocks.from_dict(data, source=args.blocks)
        setting = spice.setting(args.corner or (None if os.environ.get("SIGNOFF_HEADER") else "tt"))
        if args.wire:
            setting = setting.with_params(wire=args.wire)
        if blocks.corner != setting.corner:
            raise BenchError(f"{args.blocks} holds figures of {blocks.corner}, not {setting.corner}")
        wire = float(setting.params.get("wire", 1))
        if float(data.get("wire", 1)) != wire:
            raise BenchError(f"{args.blocks} holds figures at wire {data.get('wire', 1)}, not {wire:g}")
        vctrl = args.vctrl
        if vctrl is None:
            vctrl = cycle.balance(blocks, RATIO, args.band, args.trim, args.icp).vctrl
        folder = Path(args.out or spice.ROOT / "build" / "loopdev" / setting.corner)
        if args.settle_only:
            record = settle_only(setting, blocks, band=args.band, trim=args.trim, icp=args.icp, vctrl=vctrl,
                                 folder=folder, workers=args.workers, limit=args.limit)
            print_settle(record)
            return 0
        _, record = run_bench(setting, blocks, band=args.band, trim=args.trim, icp=args.icp, vctrl=vctrl,
                              folder=folder, workers=args.workers, limit=args.limit)
    except (BenchError, ModelError, spice.SimulationError, measure.MeasurementError, OSError,
            json.JSONDecodeError) as error:
        print(f"loop: {error}", file=sys.stderr)
        return 1
    print_figures(record)
    return 0 if all(value is not None for value in record["figures"].values()) else 1


if __name__ == "__main__":
    sys.exit(main())
