"""Cases of the logic bench: the RTL in Verilator, its loops closed around the cycle model."""

import functools
import json
import math
from pathlib import Path

import cocotb
import numpy as np
from cocotb.triggers import Timer

from model import icp, plant
from model.cosim import (AUTO_BAND, AUTO_TRIM, BAND, CTRL, CTRL_RUN, LOCK_CYCLES, RATIO, STATUS, T_REF, TRIM, Checks,
                         Tile, case_for, cold_start, failed_checks, load_blocks, ratio_change, save_record,
                         start_clock)
from model.cycle import SWITCH_RANGE_S, Loop, balance

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
MISMATCH = CASES / "logic_mismatch.json"

# rules of the logic, as the bench checks them
BIAS_CYCLES = 320
HOLD_CYCLES = 12
WINDOWS = (4, 4, 8, 16, 16)
RECHECK_WINDOW = 16
READ_DELAY = 3
RELEASE_DELAY = 1
RANGE_RUN = 4
SEARCH_BLANKED = 2
BLANKED = 4
FINE_STEPS = 6
PUMP_HOLD_AFTER = 5
REALIGN_SETTLE = 16
TRIM_SETTLE = 24
TRIM_BITS = 7
TRIM_GROUPS = TRIM_BITS + FINE_STEPS
TRIM_MID = 1 << (TRIM_BITS - 1)
TRIM_TOP = (1 << TRIM_BITS) - 1
FALLBACK_LEAD = 4
IGNORED_READS = 64
ACQ_TIMEOUT = 256

COLDSTART_MAX_S = 5e-6
RELOCK_MAX_S = 1e-6

# the spur of a kick d is about 20 log10(f_out d), and the specification's row is -35 dBc at 4 GHz
SPUR_LIMIT_DBC = -35.0
SPUR_FREQUENCY_HZ = 4e9
KICK_LIMIT_S = 10 ** (SPUR_LIMIT_DBC / 20) / SPUR_FREQUENCY_HZ
SWEEP_STEP_S = 0.25e-12
SWEEP_SIGMAS = 3
OFFSET_SPAN_S = 1e-12
VSEARCH_TOLERANCE_V = 2e-3
LIMIT = 2500
BEYOND_RANGE_S = 15e-12
BIAS_MARGIN = 1.25
DRIFT_RATE = 3e-4
DRIFT_BEYOND = 0.1


BLOCKS_DIR = {"path": CASES}


def blocks_path(corner):
    """The corner's block figures, as the model bench wrote them with --write-blocks, or the file
    of that name in the folder that the bench was given."""
    return Path(BLOCKS_DIR["path"]) / f"blocks_{corner}.json"


def blocks(corner="tt"):
    return load_blocks(blocks_path(corner))


def target(ratio):
    return ratio / T_REF


def scaled(figures, factor):
    """The same block figures with every ring frequency scaled, to place a target within a band."""
    ring = figures.ring
    curves = [{"band": curve.band, "vctrl": curve.vctrl.tolist(), "freq": (curve.freq * factor).tolist()}
              for curve in ring.curves]
    return figures.replaced(ring__f_low=ring.f_low * factor, ring__f_high=ring.f_high * factor,
                            ring__curves=curves)


def at_fraction(figures, band, fraction):
    """Ring frequency of a band at a fraction of the control range."""
    ring = figures.ring
    return float(plant.ring_frequency(figures, band, ring.vctrl_low + fraction * (ring.vctrl_high - ring.vctrl_low)))


def search_fraction(figures):
    ring = figures.ring
    return (plant.vsearch(figures) - ring.vctrl_low) / (ring.vctrl_high - ring.vctrl_low)


class DriftingLoop(Loop):
    """The cycle model with the ring's frequency scaled by 1 + drift(time), as a slow temperature drift."""

    def __init__(self, figures, *, drift, **options):
        super().__init__(figures, **options)
        self.drift = drift

    def step(self, controls):
        self.frequency_scale = 1 + self.drift(self.time_s)
        return super().step(controls)


def loop_for(figures, seed=1, skew_s=None, drift=None):
    if drift is not None:
        return DriftingLoop(figures, drift=drift, seed=seed, skew_s=skew_s)
    return Loop(figures, seed=seed, skew_s=skew_s)


NAMES = []


def case(function):
    """A named cocotb test that records every check; a crash is recorded as the case's failure."""
    NAMES.append(function.__name__)

    @functools.wraps(function)
    async def run(dut):
        start_clock(dut)
        checks = Checks(function.__name__)
        BLOCKS_DIR["path"] = case_for(function.__name__)[0].get("blocks_dir") or CASES
        try:
            values = await function(dut, checks) or {}
        except Exception as error:
            save_record(checks.record(failure=f"{type(error).__name__}: {error}"))
            raise
        save_record(checks.record(**values))
        failed = failed_checks({"checks": checks.items})
        assert not failed, "; ".join(check["check"] for check in failed)

    return cocotb.test()(run)


# reading the history

def runs(history, predicate, start=0, stop=None):
    """(first, last) cycle indices of each run of cycles where predicate holds."""
    spans = []
    begin = None
    for cycle in history[start:stop]:
        if predicate(cycle):
            if begin is None:
                begin = cycle.index
        elif begin is not None:
            spans.append((begin, cycle.index - 1))
            begin = None
    if begin is not None:
        spans.append((begin, history[start:stop][-1].index))
    return spans


def state_sequence(history, start=0, stop=None):
    sequence = []
    for cycle in history[start:stop]:
        if not sequence or sequence[-1] != cycle.state:
            sequence.append(cycle.state)
    return sequence


def state_cycles(history, start, stop):
    """Cycles spent in each state from start up to stop."""
    counts = {}
    for cycle in history[start:stop]:
        counts[cycle.state] = counts.get(cycle.state, 0) + 1
    return counts


def first(history, predicate, start=0):
    for cycle in history[start:]:
        if predicate(cycle):
            return cycle.index
    return None


def band_ok(figures, band, ratio):
    """The band that the search must return, or the one above it when that one runs within the
    resolution of a 16-cycle window (one ring period in 16 N) above the target at vsearch."""
    expected = plant.search_band(figures, target(ratio))
    if band == expected:
        return True
    above = float(plant.ring_frequency(figures, band, plant.vsearch(figures)))
    return band == expected + 1 and above < target(ratio) * (1 + 1 / (RECHECK_WINDOW * ratio))


def skew_beyond(figures, end):
    """A die skew at mid code that the trim misses by BEYOND_RANGE_S at one end of its range."""
    trim = figures.path.trim_s
    if end == "low":
        return float(trim[TRIM_MID] - trim[0]) + BEYOND_RANGE_S
    return -float(trim[TRIM_TOP] - trim[TRIM_MID]) - BEYOND_RANGE_S


def first_run(history, flag, length, start=0, predicate=lambda cycle: True):
    """The first cycle of the first run of `length` reads with the flag set."""
    count = 0
    for cycle in history[start:]:
        count = count + 1 if cycle.reads[flag] and predicate(cycle) else 0
        if count == length:
            return cycle.index - length + 1
    return None


def final_kick(loop, controls):
    """The kick at the balance of the locked loop with the codes that the search ended on."""
    return balance(loop.blocks, controls["nsel"], controls["band"], controls["trim"], controls["icp"],
                   skew_s=loop.skew_s).kick_s


# checks of one calibration

def check_search(checks, history, begin, figures, label="search"):
    """Hold, releases, windows and decisions of one band search that starts in cycle begin."""
    end = first(history, lambda cycle: cycle.state != "search", begin)
    if not checks.check(f"{label} ends", end is not None, f"from cycle {begin}"):
        return None
    span = history[begin:end]
    checks.check(f"{label}: hold high, vsel at vsearch, pump and realignment off",
                 all(c.controls["hold"] and c.controls["vsel"] == 1 and not c.controls["cp_en"]
                     and not c.controls["ra_en"] for c in span))

    released = runs(history, lambda cycle: not cycle.controls["div_rst"], begin, end)
    trials = [(release, last, history[release].controls["band"]) for release, last in released]
    found = None
    sar = 16
    ok_windows = True
    ok_decisions = True
    ok_vsearch = True
    detail = []
    for index, (release, last, band_now) in enumerate(trials):
        recheck = index == len(WINDOWS)
        window = RECHECK_WINDOW if recheck else (WINDOWS[index] if index < len(WINDOWS) else None)
        if window is None:
            ok_windows = False
            detail.append(f"extra release at {release}")
            break
        if index == 0 and release - begin != HOLD_CYCLES:
            ok_windows = False
            detail.append(f"first release {release - begin} cycles after the search began")
        if last - release + 1 != window + RELEASE_DELAY + READ_DELAY:
            ok_windows = False
            detail.append(f"trial {index} released for {last - release + 1} cycles, window {window}")
        if window == RECHECK_WINDOW and abs(history[release].vctrl - plant.vsearch(figures)) > VSEARCH_TOLERANCE_V:
            ok_vsearch = False
        sign = history[release + RELEASE_DELAY + window].reads["sign"]
        if band_now != sar:
            ok_decisions = False
            detail.append(f"trial {index} ran band {band_now}, the reads give {sar}")
        if recheck:
            found = sar if sign else sar - 1
        else:
            bit = 4 - index
            decided = sar if sign else sar & ~(1 << bit)
            if bit:
                sar = decided | (1 << (bit - 1))
            else:
                found = decided
                sar = decided
                if decided == 0:
                    break
    if found is None:
        found = sar
    final = history[end].controls["band"] if end < len(history) else None
    checks.check(f"{label}: windows of 4, 4, 8, 16, 16 and a recheck of 16 from the release one cycle after "
                 f"div_rst falls, read {READ_DELAY} cycles late",
                 ok_windows and len(trials) in (len(WINDOWS), len(WINDOWS) + 1), "; ".join(detail))
    checks.check(f"{label}: each decision from the read after the window", ok_decisions, "; ".join(detail))
    checks.check(f"{label}: vctrl at vsearch at the release of every 16-cycle window", ok_vsearch)
    checks.check(f"{label}: band from the reads", final == found, f"{final} against {found}")
    return end


def trim_groups():
    """Blanked pulses of each decision of the trim search: the binary search, then the steps."""
    return [SEARCH_BLANKED] * TRIM_BITS + [BLANKED] * FINE_STEPS


def trim_decision(code, index, sign):
    """The code after decision `index` of the trim search has read sign."""
    if index < TRIM_BITS:
        bit = TRIM_BITS - 1 - index
        decided = code if sign else code & ~(1 << bit)
        return decided | (1 << (bit - 1)) if bit else decided
    return min(code + 1, TRIM_TOP) if sign else max(code - 1, 0)


def check_trim(checks, history, begin, end):
    """Blanking and decisions of one trim search between cycles begin and end."""
    lengths = trim_groups()
    groups = runs(history, lambda cycle: cycle.state == "trim" and not cycle.controls["ra_en"], begin, end)
    checks.check(f"trim: {TRIM_BITS} groups of {SEARCH_BLANKED} blanked pulses, then {FINE_STEPS} of {BLANKED}",
                 [last - start + 1 for start, last in groups] == lengths, str(groups))
    starts = [start for start, _ in groups]
    expected = [begin + REALIGN_SETTLE + TRIM_SETTLE]
    for length in lengths[:-1]:
        expected.append(expected[-1] + length + READ_DELAY + TRIM_SETTLE)
    checks.check(f"trim: {TRIM_SETTLE} cycles of settling before each group", starts == expected[:len(starts)],
                 f"{starts} against {expected}")
    held = runs(history, lambda cycle: not cycle.controls["cp_en"], begin, end + BLANKED + PUMP_HOLD_AFTER)
    checks.check("trim: pump off from the comparison before the missed kicks to the fourth after them",
                 held == [(start, last + PUMP_HOLD_AFTER) for start, last in groups], str(held))
    code = TRIM_MID
    ok = True
    detail = []
    for index, (start, last) in enumerate(groups[:TRIM_GROUPS]):
        if history[start].controls["trim"] != code:
            ok = False
            detail.append(f"group {index} ran code {history[start].controls['trim']}, the reads give {code}")
        code = trim_decision(code, index, history[last + 1].reads["sign"])
        after = last + 1 + READ_DELAY
        trial = history[start].controls["trim"]
        if history[after - 1].controls["trim"] != trial:
            ok = False
            detail.append(f"group {index} decided before cycle {after}")
        if after < len(history) and history[after].controls["trim"] != code:
            ok = False
            detail.append(f"code {history[after].controls['trim']} in cycle {after}, the read gives {code}")
    checks.check("trim: each decision from the read of the last blanked pulse", ok, "; ".join(detail))
    piled = [history[last + 1].error_s - history[start].error_s for start, last in groups[TRIM_BITS:TRIM_GROUPS]]
    checks.check(f"trim: error piled up by the blanking of each step within the switch's "
                 f"{SWITCH_RANGE_S * 1e12:.0f} ps", all(abs(error) <= SWITCH_RANGE_S for error in piled),
                 ", ".join(f"{error * 1e12:.2f}" for error in piled))
    return code


async def check_lock(checks, tile, start, lock_index, label, limit_s):
    """Time to lock against its limit, and the loop model's lock over the cycles after the rise."""
    if not checks.check(f"{label}: lock rises", lock_index is not None, f"within {LIMIT} cycles"):
        return None
    missing = lock_index + LOCK_CYCLES - len(tile.history)
    if missing > 0:
        await tile.run(missing)
    result = tile.lock_result(start, lock_index)
    checks.check(f"{label}: lock within {limit_s * 1e6:g} us", result.time_s <= limit_s,
                 f"{result.time_s * 1e6:.3f} us")
    checks.check(f"{label}: loop model in lock when lock rises", result.in_lock,
                 f"worst {result.worst_error_s * 1e12:.2f} ps, period error {result.period_error:.2e}")
    return result


async def checked_coldstart(tile, checks, figures, ratio=16, label="cold start"):
    """A cold start with every rule of the sequence checked; returns the lock result and cycle."""
    start, lock_index = await cold_start(tile, ratio=ratio, limit=LIMIT)
    result = await check_lock(checks, tile, start, lock_index, label, COLDSTART_MAX_S)
    if result is None:
        return None, None
    history = tile.history

    sequence = state_sequence(history, start + 1, lock_index + 1)
    checks.check(f"{label}: states in order", sequence == ["bias", "search", "acquire", "trim", "locked"],
                 str(sequence))
    bias = runs(history, lambda cycle: cycle.state == "bias", start, lock_index)
    settle_s = tile.loop.blocks.bias.settle_s
    checks.check(f"{label}: bias wait at least {BIAS_MARGIN:g} times bias.settle_s",
                 BIAS_CYCLES * T_REF >= BIAS_MARGIN * settle_s, f"{settle_s * 1e9:.0f} ns")
    checks.check(f"{label}: bias wait of {BIAS_CYCLES} cycles with hold high at vsearch",
                 len(bias) == 1 and bias[0][1] - bias[0][0] + 1 == BIAS_CYCLES
                 and all(history[i].controls["en"] and history[i].controls["hold"]
                         and history[i].controls["vsel"] == 1 for i in range(bias[0][0], bias[0][1] + 1)),
                 str(bias))
    begin = first(history, lambda cycle: cycle.state == "search", start)
    end = check_search(checks, history, begin, figures)
    band = history[lock_index].controls["band"]
    checks.check(f"{label}: band found", band_ok(figures, band, ratio),
                 f"{band} against {plant.search_band(figures, target(ratio))}")

    table = icp.read()
    acquire = runs(history, lambda cycle: cycle.state == "acquire", start, lock_index)
    span = [history[i] for i in range(acquire[0][0], acquire[0][1] + 1)] if acquire else []
    checks.check(f"{label}: acquisition with the loop closed, acq high, the acquisition icp code and realignment "
                 "off", bool(span) and all(c.controls["cp_en"] and c.controls["acq"] and not c.controls["hold"]
                                           and c.controls["icp"] == table.code(ratio, band, acquisition=True)
                                           and not c.controls["ra_en"] and not c.controls["div_rst"] for c in span))
    trim_begin = first(history, lambda cycle: cycle.state == "trim", start)
    checks.check(f"{label}: realignment on and the trim search with acq low and the locked icp code",
                 all(not c.controls["acq"] and c.controls["icp"] == table.code(ratio, band)
                     for c in history[trim_begin:lock_index]))
    code = check_trim(checks, history, trim_begin, lock_index + 1)
    final = history[lock_index].controls["trim"]
    checks.check(f"{label}: trim from the reads", final == code, f"{final} against {code}")
    kick = final_kick(tile.loop, history[lock_index].controls)
    checks.check(f"{label}: kick at the balance within {KICK_LIMIT_S * 1e12:.2f} ps", abs(kick) <= KICK_LIMIT_S,
                 f"{kick * 1e12:.2f} ps at code {final}")
    locked = history[lock_index:]
    checks.check(f"{label}: locked with realignment on, acq low, trim valid and frozen, no cal_err",
                 all(c.controls["ra_en"] and not c.controls["acq"] and c.trim_valid and not c.cal_err
                     and c.controls["trim"] == final for c in locked))
    return result, lock_index


# cases

async def coldstart_at(dut, checks, corner):
    figures = blocks(corner)
    tile = Tile(dut, loop_for(figures))
    await tile.start()
    result, lock_index = await checked_coldstart(tile, checks, figures)
    values = {"blocks": str(blocks_path(corner))}
    if result is not None:
        values.update(lock_us=result.time_s * 1e6, band=result.band, trim=result.trim, icp=result.icp,
                      state_cycles=state_cycles(tile.history, lock_index - result.cycles, lock_index))
    return values


@case
async def coldstart_tt(dut, checks):
    return await coldstart_at(dut, checks, "tt")


@case
async def coldstart_ss(dut, checks):
    return await coldstart_at(dut, checks, "ss")


@case
async def coldstart_ff(dut, checks):
    return await coldstart_at(dut, checks, "ff")


async def placed_target(dut, checks, figures, ratio, expect=None):
    tile = Tile(dut, loop_for(figures))
    await tile.start()
    _, lock_index = await checked_coldstart(tile, checks, figures, ratio=ratio)
    if lock_index is None:
        return tile, None
    band = tile.history[lock_index].controls["band"]
    if expect is not None:
        checks.check(f"band {expect} found", band == expect, f"{band}")
    ring = figures.ring
    vctrl = tile.history[-1].vctrl
    checks.check("lock point inside the control range", ring.vctrl_low <= vctrl <= ring.vctrl_high, f"{vctrl:.4f} V")
    return tile, lock_index


@case
async def band_top_third(dut, checks):
    figures = blocks()
    band = plant.search_band(figures, target(16))
    figures = scaled(figures, target(16) / at_fraction(figures, band, 0.8))
    checks.check("target in the top third of a band", at_fraction(figures, band, 2 / 3) < target(16)
                 < at_fraction(figures, band, 1.0))
    await placed_target(dut, checks, figures, 16)


def below_band_one(figures):
    """Halfway between bands 0 and 1 at vsearch, where band 0 alone is slow however many band
    steps the control range spans."""
    search = plant.vsearch(figures)
    return 0.5 * float(plant.ring_frequency(figures, 0, search) + plant.ring_frequency(figures, 1, search))


@case
async def band_end_low(dut, checks):
    figures = blocks()
    figures = scaled(figures, target(8) / below_band_one(figures))
    checks.check("only band 0 is slow at vsearch", plant.search_band(figures, target(8)) == 0)
    await placed_target(dut, checks, figures, 8, expect=0)


@case
async def band_end_high(dut, checks):
    figures = blocks()
    figures = scaled(figures, target(16) / at_fraction(figures, 31, 0.5))
    checks.check("band 31 is slow at vsearch", plant.search_band(figures, target(16)) == 31)
    await placed_target(dut, checks, figures, 16, expect=31)


@case
async def fast_trial_band(dut, checks):
    figures = blocks()
    fraction = search_fraction(figures)
    figures = scaled(figures, 1.05 * target(16) / at_fraction(figures, 16, fraction))
    tile, lock_index = await placed_target(dut, checks, figures, 16)
    history = tile.history
    begin = first(history, lambda cycle: cycle.state == "search")
    release = first(history, lambda cycle: not cycle.controls["div_rst"], begin)
    checks.check("first trial (band 16, 5 % fast) reads fast", history[release + WINDOWS[0]].reads["sign"] == 0)
    if lock_index is not None:
        checks.check("band below 16", history[lock_index].controls["band"] < 16)


@case
async def band_recheck(dut, checks):
    """Band 16 sits 0.5 % fast at vsearch: a four-cycle trial can keep it, the recheck must drop it."""
    figures = blocks()
    fraction = search_fraction(figures)
    figures = scaled(figures, 1.005 * target(16) / at_fraction(figures, 16, fraction))
    for seed in range(1, 9):
        tile = Tile(dut, loop_for(figures, seed=seed))
        await tile.start()
        await tile.run(2)
        start = await tile.settle_write(CTRL, CTRL_RUN)
        acquired = await tile.run_until(lambda cycle: cycle.state == "acquire", LIMIT)
        history = tile.history
        releases = runs(history, lambda cycle: cycle.state == "search" and not cycle.controls["div_rst"])
        if acquired is None or len(releases) <= len(WINDOWS):
            continue
        checked = history[releases[-1][0]].controls["band"]
        if checked != 16:
            continue
        checks.check("recheck reads band 16 fast", history[releases[-1][0] + RECHECK_WINDOW].reads["sign"] == 0,
                     f"seed {seed}")
        checks.check("recheck steps down one band", history[acquired].controls["band"] == 15,
                     f"{history[acquired].controls['band']}")
        lock_index = await tile.run_until(lambda cycle: cycle.lock, LIMIT)
        await check_lock(checks, tile, start, lock_index, "after the recheck", COLDSTART_MAX_S)
        return {"seed": seed}
    checks.check("a seed whose four-cycle trial keeps band 16", False, "seeds 1 to 8")


async def trim_failure(dut, checks, end, end_code):
    figures = blocks()
    tile = Tile(dut, loop_for(figures, skew_s=skew_beyond(figures, end)))
    await tile.start()
    start, lock_index = await cold_start(tile, limit=LIMIT)
    history = tile.history
    fallback = first(history, lambda cycle: cycle.state == "fallback", start)
    if not checks.check("trim search fails into the fallback", fallback is not None):
        return tile, None
    checks.check(f"trim at code {end_code}", history[fallback].controls["trim"] == end_code,
                 f"{history[fallback].controls['trim']}")
    checks.check("cal_err set with cause trim, trim not valid", history[fallback].cal_err
                 and history[fallback].cause == "trim" and not history[fallback].trim_valid)
    acquire = first(history, lambda cycle: cycle.state == "acquire", start)
    acq_icp = history[acquire].controls["icp"]
    off = first(history, lambda cycle: not cycle.controls["ra_en"], fallback)
    checks.check(f"acq high and the acquisition icp code, then realignment off {FALLBACK_LEAD} cycles later",
                 off == fallback + FALLBACK_LEAD and all(
                     history[i].controls["acq"] and history[i].controls["icp"] == acq_icp
                     for i in range(fallback, off + 1)),
                 f"ra_en off in cycle {off}, fallback from {fallback}")
    if not checks.check("lock after the fallback", lock_index is not None):
        return tile, None
    sequence = state_sequence(history, fallback, lock_index + 1)
    checks.check("locked straight from the fallback", sequence == ["fallback", "locked"], str(sequence))
    checks.check(f"lock after {IGNORED_READS} ignored reads", lock_index == off + IGNORED_READS + READ_DELAY,
                 f"{lock_index - off} cycles after realignment went off")

    # the tile keeps its clock and does not relock on its own
    await tile.run(1500)
    history = tile.history
    after = history[lock_index:]
    checks.check("no relock, realignment stays off, acq and its icp code stay in",
                 all(c.lock and c.state == "locked" and not c.controls["ra_en"] and c.controls["acq"]
                     and c.controls["icp"] == acq_icp for c in after))
    worst, period_error, _ = tile.lock_quality(len(history) - LOCK_CYCLES)
    checks.check("loop model keeps lock without realignment", worst <= 10e-12 and abs(period_error) <= 1e-3,
                 f"worst {worst * 1e12:.2f} ps")
    return tile, lock_index


@case
async def trim_end_low(dut, checks):
    tile, lock_index = await trim_failure(dut, checks, "low", 0)
    if lock_index is None:
        return

    # a later relock keeps realignment off
    start, relock_index = await ratio_change(tile, 12, limit=LIMIT)
    history = tile.history
    await check_lock(checks, tile, start, relock_index, "relock to 12 after a trim failure", RELOCK_MAX_S)
    history = tile.history
    span = history[start:relock_index + 1 if relock_index else None]
    checks.check("relock with realignment off and no trim search", all(not c.controls["ra_en"] for c in span))
    checks.check("cal_err kept with cause trim", all(c.cal_err and c.cause == "trim" for c in history[start:]))


@case
async def trim_end_high(dut, checks):
    await trim_failure(dut, checks, "high", TRIM_TOP)


# ratio writes in every state

async def write_in_state(dut, checks, state, offset, ratio=12, skew_end=None, alter=None, release=None):
    """Write a ratio `offset` cycles into the first visit of a state and follow the tile to lock."""
    figures = blocks()
    skew_s = skew_beyond(figures, skew_end) if skew_end else None
    tile = Tile(dut, loop_for(figures, skew_s=skew_s))
    tile.alter = alter
    await tile.start()
    await tile.run(2)
    if state == "off":
        tile.write(RATIO, ratio)
        await tile.run(4)
        start = await tile.settle_write(CTRL, CTRL_RUN)
        written = start
    else:
        start = await tile.settle_write(CTRL, CTRL_RUN)
        entered = await tile.run_until(lambda cycle: cycle.state == state, LIMIT)
        if not checks.check(f"state {state} reached", entered is not None):
            return tile, None, None
        await tile.run(offset)
        if release is not None:
            tile.alter = release
        written = await tile.settle_write(RATIO, ratio)
    lock_index = await tile.run_until(lambda cycle: cycle.index > written and cycle.lock and
                                      cycle.controls["nsel"] == ratio, LIMIT)
    checks.check("ratio taken by the register", tile.history[written].controls["nsel"] == ratio)
    result = await check_lock(checks, tile, written, lock_index, f"lock at {ratio} after the write in {state}",
                              COLDSTART_MAX_S)
    if result is not None:
        band = tile.history[lock_index].controls["band"]
        checks.check("band found for the new ratio", band_ok(figures, band, ratio), f"{band}")
    return tile, written, lock_index


def searched_after(history, written, stop):
    """Whether a band search and a whole trim search ran after the write."""
    search = first(history, lambda cycle: cycle.state == "search", written)
    blanked = runs(history, lambda cycle: cycle.state == "trim" and not cycle.controls["ra_en"], written, stop)
    return search is not None and search <= written + 2, len(blanked)


@case
async def ratio_write_off(dut, checks):
    tile, written, lock_index = await write_in_state(dut, checks, "off", 0)
    if lock_index is not None:
        checks.check("whole cold start at the new ratio",
                     state_sequence(tile.history, written, lock_index + 1)[-5:]
                     == ["bias", "search", "acquire", "trim", "locked"])


@case
async def ratio_write_bias(dut, checks):
    tile, written, lock_index = await write_in_state(dut, checks, "bias", 20)
    if lock_index is not None:
        bias = runs(tile.history, lambda cycle: cycle.state == "bias")
        checks.check(f"bias wait not restarted ({BIAS_CYCLES} cycles)",
                     len(bias) == 1 and bias[0][1] - bias[0][0] + 1 == BIAS_CYCLES, str(bias))


async def whole_calibration_after(dut, checks, state, offset):
    tile, written, lock_index = await write_in_state(dut, checks, state, offset)
    if lock_index is None:
        return
    restarted, groups = searched_after(tile.history, written, lock_index + 1)
    checks.check("band search restarts at the write", restarted)
    checks.check("whole trim search after the write", groups == TRIM_GROUPS, f"{groups} groups")
    checks.check("trim valid in lock", tile.history[lock_index].trim_valid)


@case
async def ratio_write_search(dut, checks):
    await whole_calibration_after(dut, checks, "search", 30)


@case
async def ratio_write_acquire(dut, checks):
    await whole_calibration_after(dut, checks, "acquire", 10)


@case
async def ratio_write_trim(dut, checks):
    await whole_calibration_after(dut, checks, "trim", 150)


async def relock_at(dut, checks, corner):
    figures = blocks(corner)
    tile = Tile(dut, loop_for(figures))
    await tile.start()
    start, lock_index = await cold_start(tile, limit=LIMIT)
    if not checks.check("cold start locks", lock_index is not None):
        return
    await tile.run(LOCK_CYCLES)
    trim = tile.history[-1].controls["trim"]
    start, relock_index = await ratio_change(tile, 8, limit=LIMIT)
    result = await check_lock(checks, tile, start, relock_index, "relock 16 to 8", RELOCK_MAX_S)
    if result is None:
        return
    history = tile.history
    restarted, groups = searched_after(history, start, relock_index + 1)
    checks.check("band search restarts at the write", restarted)
    checks.check("no trim search, trim kept and valid", groups == 0 and all(
        c.controls["trim"] == trim and c.trim_valid for c in history[start:]), f"{groups} groups")
    check_search(checks, history, first(history, lambda cycle: cycle.state == "search", start), figures,
                 label="relock search")
    band = history[relock_index].controls["band"]
    checks.check("band found for 8", band_ok(figures, band, 8), f"{band}")
    return {"blocks": str(blocks_path(corner)), "relock_us": result.time_s * 1e6,
            "state_cycles": state_cycles(history, start, relock_index)}


@case
async def ratio_write_locked(dut, checks):
    return await relock_at(dut, checks, "tt")


@case
async def relock_ss(dut, checks):
    return await relock_at(dut, checks, "ss")


@case
async def relock_ff(dut, checks):
    return await relock_at(dut, checks, "ff")


@case
async def ratio_write_relock(dut, checks):
    """A write while a relock with a valid trim is still searching keeps the trim."""
    figures = blocks()
    tile = Tile(dut, loop_for(figures))
    await tile.start()
    start, lock_index = await cold_start(tile, limit=LIMIT)
    if not checks.check("cold start locks", lock_index is not None):
        return
    trim = tile.history[lock_index].controls["trim"]
    await tile.settle_write(RATIO, 8)
    await tile.run(40)
    written = await tile.settle_write(RATIO, 12)
    relock_index = await tile.run_until(lambda cycle: cycle.lock, LIMIT)
    await check_lock(checks, tile, written, relock_index, "relock to 12", RELOCK_MAX_S)
    restarted, groups = searched_after(tile.history, written, relock_index + 1 if relock_index else None)
    checks.check("band search restarts at the write", restarted)
    checks.check("trim kept and valid", groups == 0 and all(c.controls["trim"] == trim and c.trim_valid
                                                            for c in tile.history[written:]))


@case
async def ratio_write_fallback(dut, checks):
    tile, written, lock_index = await write_in_state(dut, checks, "fallback", 20, skew_end="low")
    if written is None:
        return
    history = tile.history
    checks.check("search restarts at the write", first(history, lambda cycle: cycle.state == "search", written)
                 in (written, written + 1))
    stop = lock_index + 1 if lock_index is not None else None
    checks.check("relock with realignment off", all(not c.controls["ra_en"] for c in history[written + 2:stop]))
    checks.check("cal_err kept with cause trim", all(c.cal_err and c.cause == "trim" for c in history[written:]))


def win_stuck(index, reads):
    return {**reads, "win": 1}


@case
async def ratio_write_fail(dut, checks):
    tile, written, lock_index = await write_in_state(dut, checks, "fail", 20, alter=win_stuck,
                                                     release=lambda index, reads: reads)
    if written is None:
        return
    history = tile.history
    failed = first(history, lambda cycle: cycle.state == "fail")
    checks.check("acquisition time-out sets cal_err with cause timeout", history[failed].cal_err
                 and history[failed].cause == "timeout")
    checks.check("search restarts at the write", first(history, lambda cycle: cycle.state == "search", written)
                 in (written, written + 1))
    if lock_index is not None:
        checks.check("cal_err cleared by the acquisition that succeeds", not history[lock_index].cal_err)


@case
async def ratio_out_of_range(dut, checks):
    figures = blocks()
    tile = Tile(dut, loop_for(figures))
    await tile.start()
    start, lock_index = await cold_start(tile, limit=LIMIT)
    if not checks.check("cold start locks", lock_index is not None):
        return
    for value in (7, 17, 0, 31, 255):
        written = await tile.settle_write(RATIO, value)
        await tile.run(8)
        span = tile.history[written:]
        checks.check(f"ratio {value} refused with ratio_err, old ratio kept, lock held",
                     all(c.ratio_err and c.controls["nsel"] == 16 and c.lock and c.state == "locked" for c in span))
    written = await tile.settle_write(RATIO, 16)
    await tile.run(8)
    checks.check("a valid write clears ratio_err", not any(c.ratio_err for c in tile.history[written:]))
    checks.check("rewriting the same ratio leaves lock", all(c.lock for c in tile.history[written:]))


# loss of lock

def drift_limit(figures, band, ratio, flag):
    """The frequency factor, less one, at which the band's lock point lies DRIFT_BEYOND of the control
    range past vwin's threshold (below vlow's for a faster ring, above vhigh's for a slower one)."""
    ring = figures.ring
    beyond = DRIFT_BEYOND * (ring.vctrl_high - ring.vctrl_low)
    vctrl = figures.vwin.low_v - beyond if flag == "vlow" else figures.vwin.high_v + beyond
    return target(ratio) / float(plant.ring_frequency(figures, band, vctrl)) - 1


async def drift_case(dut, checks, flag):
    """The ring drifts by DRIFT_RATE a cycle, with realignment on, until its lock point in the band
    found lies past vwin's threshold: vwin must restart the search."""
    figures = blocks()
    rate = DRIFT_RATE if flag == "vlow" else -DRIFT_RATE
    span = {}

    def drift(time_s):
        if "from" not in span:
            return 0.0
        cycles = (time_s - span["from"]) / T_REF
        return math.copysign(min(abs(rate) * max(cycles, 0.0), abs(span["limit"])), rate)

    loop = loop_for(figures, drift=drift)
    tile = Tile(dut, loop)
    await tile.start()
    start, lock_index = await cold_start(tile, limit=LIMIT)
    if not checks.check("cold start locks", lock_index is not None):
        return
    band = tile.history[lock_index].controls["band"]
    span["limit"] = drift_limit(figures, band, 16, flag)
    span["from"] = loop.time_s
    drift_start = tile.index
    lost = await tile.run_until(lambda cycle: not cycle.lock, 3000)
    if not checks.check("lock lost under drift", lost is not None):
        return
    history = tile.history
    read = first_run(history, flag, RANGE_RUN, drift_start)
    checks.check(f"{flag} read while locked with realignment on", read is not None and read < lost
                 and all(c.controls["ra_en"] for c in history[drift_start:read + 1]))
    delay = RANGE_RUN - 1 + READ_DELAY
    checks.check(f"search starts {delay} cycles after the first of {RANGE_RUN} {flag} reads in a row",
                 read is not None and history[read + delay].state == "search"
                 and all(c.state == "locked" for c in history[drift_start:read + delay]),
                 f"read {read}, lost {lost}")
    checks.check("no win read while realignment held the loop", not any(
        c.reads["win"] for c in history[drift_start:read]) if read else False)
    relock_index = await tile.run_until(lambda cycle: cycle.lock, LIMIT)
    result = await check_lock(checks, tile, lost, relock_index, "relock after the drift", COLDSTART_MAX_S)
    if result is not None:
        new_band = tile.history[relock_index].controls["band"]
        checks.check("relock in a band that follows the drift", new_band < band if rate > 0 else new_band > band,
                     f"{band} to {new_band}")
    return {"drift": span["limit"]}


@case
async def drift_fast(dut, checks):
    return await drift_case(dut, checks, "vlow")


@case
async def drift_slow(dut, checks):
    return await drift_case(dut, checks, "vhigh")


@case
async def win_in_lock(dut, checks):
    """One win read outside blanked cycles ends lock exactly three cycles later."""
    figures = blocks()
    tile = Tile(dut, loop_for(figures))
    await tile.start()
    start, lock_index = await cold_start(tile, limit=LIMIT)
    if not checks.check("cold start locks", lock_index is not None):
        return
    await tile.run(100)
    mark = tile.index
    tile.alter = lambda index, reads: {**reads, "win": 1} if index == mark else reads
    await tile.run(6)
    tile.alter = None
    history = tile.history
    checks.check("lock held until the read reaches the logic", all(c.lock for c in history[mark:mark + READ_DELAY]))
    checks.check("search starts three cycles after the win read", history[mark + READ_DELAY].state == "search")


@case
async def one_sided_sign(dut, checks):
    """Hundreds of one-sided sign reads in lock are a frozen trim's residual kick, never a loss of lock."""
    figures = blocks()
    tile = Tile(dut, loop_for(figures))
    await tile.start()
    start, lock_index = await cold_start(tile, limit=LIMIT)
    if not checks.check("cold start locks", lock_index is not None):
        return
    for value in (1, 0):
        tile.alter = lambda index, reads, value=value: {**reads, "sign": value}
        mark = tile.index
        await tile.run(400)
        checks.check(f"lock held through 400 reads of sign {value}", all(c.lock for c in tile.history[mark:]))
    tile.alter = None


@case
async def acquisition_timeout(dut, checks):
    figures = blocks()
    tile = Tile(dut, loop_for(figures))
    tile.alter = win_stuck
    await tile.start()
    await tile.run(2)
    await tile.settle_write(CTRL, CTRL_RUN)
    failed = await tile.run_until(lambda cycle: cycle.state == "fail", LIMIT)
    if not checks.check("acquisition fails", failed is not None):
        return
    history = tile.history
    acquire = runs(history, lambda cycle: cycle.state == "acquire")
    checks.check(f"time-out after {ACQ_TIMEOUT} cycles", len(acquire) == 1
                 and acquire[0][1] - acquire[0][0] + 1 == ACQ_TIMEOUT, str(acquire))
    await tile.run(600)
    span = tile.history[failed:]
    checks.check("cal_err with cause timeout, held and never retried", all(
        c.state == "fail" and c.cal_err and c.cause == "timeout" and not c.lock for c in span))
    checks.check("loop opened with vctrl held at the middle of its range", all(
        c.controls["hold"] and c.controls["vsel"] == 2 and not c.controls["cp_en"] and not c.controls["ra_en"]
        for c in span))


@case
async def acquisition_range(dut, checks):
    """A forced band far below the target rails vctrl: vhigh during acquisition sets cal_err."""
    figures = blocks()
    tile = Tile(dut, loop_for(figures))
    await tile.start()
    await tile.run(2)
    await tile.settle_write(BAND, 5)
    await tile.settle_write(CTRL, CTRL_RUN & ~AUTO_BAND)
    failed = await tile.run_until(lambda cycle: cycle.state == "fail", LIMIT)
    if not checks.check("acquisition fails", failed is not None):
        return
    history = tile.history
    checks.check("forced band used", all(c.controls["band"] == 5 for c in history[failed - 10:failed]))
    read = first_run(history, "vhigh", RANGE_RUN, predicate=lambda cycle: cycle.state == "acquire")
    checks.check(f"cal_err with cause range after {RANGE_RUN} vhigh reads in a row",
                 read is not None and failed == read + RANGE_RUN - 1 + READ_DELAY and history[failed].cal_err
                 and history[failed].cause == "range", f"read {read}, fail {failed}")


async def arrival_run(dut, arrival_ps):
    figures = blocks()
    tile = Tile(dut, loop_for(figures), arrival_ps=arrival_ps)
    await tile.start()
    start, lock_index = await cold_start(tile, limit=LIMIT)
    if lock_index is not None:
        await tile.run(LOCK_CYCLES)
    return tile, lock_index


@case
async def sign_arrival_sweep(dut, checks):
    """Reads driven anywhere in the half period after the falling edge give the same run."""
    reference, lock_index = await arrival_run(dut, 0)
    checks.check("cold start locks with reads at the falling edge", lock_index is not None)
    for arrival_ps in (250, 1000, 1750, 1990):
        tile, index = await arrival_run(dut, arrival_ps)
        same = index == lock_index and all(a.controls == b.controls for a, b in zip(reference.history, tile.history))
        checks.check(f"reads {arrival_ps} ps after the falling edge give the same cycles", same,
                     f"lock in cycle {index} against {lock_index}")


async def read_register(tile, address):
    """The register's read data, taken after the falling edge of the cycle that has just run."""
    tile.drive(cfg_addr=address)
    await Timer(1, unit="ps")
    value = int(tile.dut.cfg_rdata.value)
    tile.drive(cfg_addr=STATUS)
    return value


@case
async def trim_register(dut, checks):
    """Address 3 reads trim_valid and the seven-bit trim; the forced code resets to 64."""
    figures = blocks()
    tile = Tile(dut, loop_for(figures))
    await tile.start()
    await tile.run(2)
    checks.check("trim reads 64 and not valid after reset", await read_register(tile, TRIM) == TRIM_MID)
    await tile.settle_write(CTRL, CTRL_RUN & ~AUTO_TRIM & ~1)
    await tile.run(1)
    checks.check("forced trim 64 after reset", tile.history[-1].controls["trim"] == TRIM_MID)
    for written, code in ((100, 100), (0x80 | 27, 27), (TRIM_TOP, TRIM_TOP)):
        await tile.settle_write(TRIM, written)
        await tile.run(1)
        value = await read_register(tile, TRIM)
        checks.check(f"forced trim {code} from a write of {written}", tile.history[-1].controls["trim"] == code
                     and value == code, f"output {tile.history[-1].controls['trim']}, read {value}")
    start = await tile.settle_write(CTRL, CTRL_RUN)
    lock_index = await tile.run_until(lambda cycle: cycle.lock, LIMIT)
    if not checks.check("cold start locks", lock_index is not None):
        return
    code = tile.history[-1].controls["trim"]
    value = await read_register(tile, TRIM)
    checks.check("trim_valid and the found code after lock", value == 0x80 | code, f"read {value:#04x}, code {code}")


# trim over the skews and offsets of the mismatch bench

def mismatch_figures():
    """Untrimmed skew and worst offsets typed from the mismatch bench's runs."""
    return json.loads(MISMATCH.read_text())


def sweep_skews(mean_s, sigma_s):
    """Skews from mean - 3 sigma to mean + 3 sigma in SWEEP_STEP_S steps."""
    count = int(math.floor(2 * SWEEP_SIGMAS * sigma_s / SWEEP_STEP_S + 1e-9)) + 1
    return [mean_s - SWEEP_SIGMAS * sigma_s + index * SWEEP_STEP_S for index in range(count)]


def seed_figures(figures, seed, nominal):
    """The corner's figures with a seed's pump and detector offsets moved by their change from the
    mismatch bench's run without mismatch."""
    return figures.replaced(
        cp__offset_s=figures.cp.offset_s + (seed["pump_ps"] - nominal["pump_ps"]) * 1e-12,
        signdet__offset_s=figures.signdet.offset_s + (seed["sign_ps"] - nominal["sign_ps"]) * 1e-12)


async def trim_at(dut, checks, figures, skew_s, label):
    """A cold start with the band register holding the band that the search finds, to the end of the
    trim search; checks the kick at the balance of the codes it ends on and returns it."""
    band = plant.search_band(figures, target(16))
    tile = Tile(dut, loop_for(figures, skew_s=skew_s))
    await tile.start()
    await tile.run(2)
    await tile.settle_write(BAND, band)
    start = await tile.settle_write(CTRL, CTRL_RUN & ~AUTO_BAND)
    end = await tile.run_until(lambda cycle: cycle.lock or cycle.state == "fail", LIMIT)
    if end is None or not tile.history[end].lock:
        state = tile.history[-1]
        checks.check(f"{label}: lock rises", False, f"state {state.state}, cause {state.cause}")
        return None
    controls = tile.history[end].controls
    kick = final_kick(tile.loop, controls)
    checks.check(f"{label}: kick within {KICK_LIMIT_S * 1e12:.2f} ps", abs(kick) <= KICK_LIMIT_S
                 and tile.history[end].trim_valid, f"code {controls['trim']}, kick {kick * 1e12:.2f} ps, "
                 f"lock after {(end - start) * T_REF * 1e6:.2f} us")
    return kick


def worst(kicks):
    """The skew and seed of the largest kick of the runs that ended their trim search."""
    found = {key: value for key, value in kicks.items() if value is not None}
    if not found:
        return {"worst_kick_ps": None, "worst_skew_ps": None}
    seed, skew = max(found, key=lambda key: abs(found[key]))
    return {"worst_kick_ps": found[(seed, skew)], "worst_skew_ps": skew, "worst_seed": seed}


def summary(checks, kicks, corner):
    table = [{"seed": seed, "skew_ps": skew, "kick_ps": kick} for (seed, skew), kick in kicks.items()]
    return {"blocks": str(blocks_path(corner)), "skews": len(kicks), "kicks": table, **worst(kicks),
            "misses": len(failed_checks({"checks": checks.items}))}


async def skew_sweep(dut, checks, corner):
    skew = mismatch_figures()["skew"][corner]
    figures = blocks(corner)
    kicks = {}
    for skew_s in sweep_skews(skew["mean_ps"] * 1e-12, skew["sigma_ps"] * 1e-12):
        kick = await trim_at(dut, checks, figures, skew_s, f"skew {skew_s * 1e12:+.2f} ps")
        kicks[(None, round(skew_s * 1e12, 2))] = None if kick is None else kick * 1e12
    return summary(checks, kicks, corner)


@case
async def skew_sweep_tt(dut, checks):
    return await skew_sweep(dut, checks, "tt")


@case
async def skew_sweep_ss(dut, checks):
    return await skew_sweep(dut, checks, "ss")


@case
async def skew_sweep_ff(dut, checks):
    return await skew_sweep(dut, checks, "ff")


@case
async def worst_offsets(dut, checks):
    """The seeds with the largest pump offset less detector offset of either sign, each over its own
    skew and OFFSET_SPAN_S either side."""
    offsets = mismatch_figures()["offsets"]
    figures = blocks(offsets["corner"])
    steps = int(round(OFFSET_SPAN_S / SWEEP_STEP_S))
    kicks = {}
    for seed in offsets["seeds"]:
        shifted = seed_figures(figures, seed, offsets["nominal"])
        for index in range(-steps, steps + 1):
            skew_s = seed["skew_ps"] * 1e-12 + index * SWEEP_STEP_S
            kick = await trim_at(dut, checks, shifted, skew_s, f"seed {seed['seed']}, skew {skew_s * 1e12:+.2f} ps")
            kicks[(seed["seed"], round(skew_s * 1e12, 2))] = None if kick is None else kick * 1e12
    return summary(checks, kicks, offsets["corner"])
