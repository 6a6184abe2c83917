#!/usr/bin/env python3
"""Mismatch bench: path skew, trim range, detector and pump offsets, window thresholds and band
order over 30 fixed seeds (1 to 30) at one corner, then each seed as a die through cold start.

Every device carries a threshold offset of 30 mV over the square root of its fin count, which
mismatch = 1 switches on; .option seed fixes each seed's draw.

    python3 benches/mismatch.py [--corner C] [--out FOLDER] [--workers 3]
"""

import argparse
import json
import math
import re
import resource
import sys
from concurrent.futures import ThreadPoolExecutor, as_completed
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

import numpy as np  # noqa: E402

from dectile import blockfigs, deck, spice  # noqa: E402
from dectile import mismatch as figures  # noqa: E402

DECKS = Path(__file__).resolve().parent / "mismatch"
SEEDS = range(1, 31)
PATH_SIGNALS = ["ra", "tap", "dclk", "div", "ref_ra", "ref_pfd"]
DECISION_FIELDS = ["error_ps", "held", "charge_fc", "low_level", "low", "high_level", "high"]

# path deck
CODE64 = 0.16e-9
CODE127 = 0.5e-9
SETTLE = 0.14e-9

# decide deck: brackets about the taps for the run without mismatch, about its results for the seeds
VWIN_TAPS = {"low": 14 / 56, "high": 43 / 56}
NOMINAL_ERRORS = (-9e-12, 3e-12)
PROBES = (-5e-12, 5e-12)
# The probes move to where the line through the two charges nearest zero crosses it until they
# bracket the crossing. The divider edge must still follow the start of the run, and the pump must
# recover before its end.
PROBE_MOVES = 4
PROBE_LIMITS = (-45e-12, 90e-12)
NOMINAL_STEPS = 7
SEED_ERROR_SPAN = (-12e-12, 12e-12)
SEED_LEVEL_SPAN = (-0.048, 0.052)
SEED_STEPS = 5
SLOPE_RANGE = (30e-6, 400e-6)
PFD_STATE = ("xpfd.", "up", "up_b", "dn", "dn_b")
# The pfd's flip-flop outputs float high between a reset and the next edge.
PFD_REST = {"xpfd.yr": 1, "xpfd.yd": 1}
# The window comparators' result latches rest on their balance point without mismatch, which a
# seed's operating point then often fails to leave. Pinned by .ic instead, they stop some seeds at ss.
LATCH_STATE = {f"{copy}.{node}": share for copy in ("xlow", "xhigh")
               for node, share in (("lq", 0), ("lqb", 1), ("hq", 1), ("hqb", 0))}

# band currents, ib_vco of the bias block at each corner (vco page)
IB_VCO = {"tt": 38e-6, "ss": 28.5e-6, "ff": 51e-6}
CONTROL_RANGE = (16 / 56, 40 / 56)
VSEARCH = 19 / 56


class BenchError(RuntimeError):
    pass


def log(message):
    print(f"mismatch: {message}", file=sys.stderr, flush=True)


def fill(name, setting, params=None, extra=()):
    """A deck of benches/mismatch with some .param values replaced and extra lines ahead of its options."""
    try:
        return blockfigs.model_deck(name, setting, params, extra, DECKS)
    except blockfigs.BlockError as error:
        raise BenchError(str(error)) from None


def start_lines(name, setting, folder, pinned=(), fixed=None, params=None, rest=None):
    """.nodeset lines from the deck's operating point without mismatch, so that each seed starts
    from a near guess, with the fixed nodes at the given shares of vdd in place of that point, and
    .ic lines that pin the nodes that hold state at it.

    Nodes that hold their level only dynamically can be given in rest, as shares of vdd. The point
    is then the start of a transient of 1 ps with those nodes held by .ic, in place of the
    operating point, which has no unique solution for them.
    """
    text = fill(name, setting, params)
    analysis = "op"
    if rest:
        items = [f"v({node})={share * setting.vdd:.6f}" for node, share in rest.items()]
        text = text[:text.index(".control")] + ".ic " + " ".join(items) + "\n" + text[text.index(".control"):]
        analysis = "tran 0.5p 1p 0 0.5p"
    text = text[:text.index(".control")] + f".control\n{analysis}\nset filetype=ascii\nwrite op.raw\n.endc\n.end\n"
    spice.run(text, folder, "op")
    voltages = spice.final_voltages(Path(folder) / "op.raw")
    fixed = {node: share * setting.vdd for node, share in (fixed or {}).items()}
    missing = [node for node in fixed if node not in voltages]
    if missing:
        raise BenchError(f"{name} has no node {', '.join(missing)}")
    prefixes = tuple(node for node in pinned if node.endswith("."))

    def held(node):
        return node in pinned or node.startswith(prefixes)

    nodesets = {node: value for node, value in voltages.items() if "#" not in node and not held(node)}
    nodesets.update(fixed)
    initial = {node: value for node, value in voltages.items() if "#" not in node and held(node)}
    lines = []
    for card, values in ((".nodeset", nodesets), (".ic", initial)):
        items = [f"v({node})={value:.6f}" for node, value in sorted(values.items())]
        lines += [f"{card} " + " ".join(items[k:k + 8]) for k in range(0, len(items), 8)]
    return lines


def run(text, folder, name):
    """One deck, run again with gear and a maximum step of 1 ps, in a folder of its own, if trap
    stops with a time step too small.

    Seeds stop so at ff at the edges of the sources and of ra, at a different time with each method.
    """
    try:
        return spice.run(text, folder, name), "trap"
    except spice.SimulationError:
        record = Path(folder) / f"{name}.log"
        stopped = record.is_file() and "timestep too small" in record.read_text().lower()
        if not stopped or ".option method=trap" not in text:
            raise
    log(f"{folder}: time step too small with trap, run again with gear at 1 ps")
    again = re.sub(r"^(\.param .*\btmax=)\S+", r"\g<1>1p", text.replace(".option method=trap", ".option method=gear"),
                   flags=re.MULTILINE)
    return spice.run(again, Path(folder) / "gear", name), "gear"


def run_path(setting, folder, extra=()):
    result, method = run(fill("path.sp", setting, extra=extra), folder, "path")
    data = spice.read_wrdata(result.folder / "path.txt", PATH_SIGNALS)
    return dict(figures.path_figures(data, setting.vdd / 2, CODE64, CODE127, SETTLE), method=method)


def own_start(setting, folder, extra):
    """The deck's start lines with .nodeset lines from this seed's own state in place of those from the
    run without mismatch, and the same .ic lines.

    The state is the end of a transient of 1 ps. Found once, it spares each run of the seed most of
    its operating point, which at ss otherwise goes through gmin and source stepping every time.
    """
    text = fill("decide.sp", setting, None, extra)
    text = text[:text.index(".control")] + ".control\ntran 0.5p 1p 0 0.5p\nset filetype=ascii\nwrite start.raw\n.endc\n.end\n"
    spice.run(text, folder, "start")
    voltages = spice.final_voltages(Path(folder) / "start.raw")
    pinned = [line for line in extra if line.startswith(".ic")]
    held = {item.split("=")[0] for line in pinned for item in line.split()[1:]}
    items = [f"v({node})={value:.6f}" for node, value in sorted(voltages.items())
             if "#" not in node and f"v({node})" not in held]
    return [".nodeset " + " ".join(items[k:k + 8]) for k in range(0, len(items), 8)] + pinned


def run_decide(setting, folder, brackets, steps, extra=()):
    """Bisected sign flip, pump offset and both window thresholds, in volts and seconds."""
    extra = own_start(setting, Path(folder) / "start", extra)
    params = {"elow": f"{brackets['error'][0] * 1e12:.4f}p", "ehigh": f"{brackets['error'][1] * 1e12:.4f}p",
              "eprobelow": f"{brackets['probe'][0] * 1e12:.4f}p", "eprobehigh": f"{brackets['probe'][1] * 1e12:.4f}p",
              "lowmin": f"{brackets['low'][0]:.6f}", "lowmax": f"{brackets['low'][1]:.6f}",
              "highmin": f"{brackets['high'][0]:.6f}", "highmax": f"{brackets['high'][1]:.6f}",
              "steps": steps}
    result, method = run(fill("decide.sp", setting, params, extra), folder, "decide")
    rows = figures.parse_decisions(result.log, DECISION_FIELDS)
    if len(rows) != steps + 2:
        raise BenchError(f"{folder}: {len(rows)} decisions, expected {steps + 2}")
    half = setting.vdd / 2
    errors = [row["error_ps"] * 1e-12 for row in rows]
    flips = {"error": figures.flip(errors, [int(row["held"] > half) for row in rows]),
             # vlow is 1 below its threshold, so its flip is taken on the falling level
             "low": figures.flip([-row["low_level"] for row in rows], [int(row["low"] > half) for row in rows]),
             "high": figures.flip([row["high_level"] for row in rows], [int(row["high"] > half) for row in rows])}
    for name, (_, gap) in flips.items():
        resolution = (brackets[name][1] - brackets[name][0]) / 2 ** steps
        if gap > 1.01 * resolution:
            raise BenchError(f"{folder}: the {name} decision turns outside its bracket "
                             f"{brackets[name][0]:.4g} to {brackets[name][1]:.4g}")
    sign, low, high = flips["error"][0], flips["low"][0], flips["high"][0]
    # The charge is taken from the probes alone. Near the detector's flip the arbiter's kick on up
    # and dn moves it by a few hundredths of a femtocoulomb, as much as a picosecond of error gives.
    pump, slope, moves = probe_pump(setting, folder, brackets, extra, errors[:2],
                                    [row["charge_fc"] * 1e-15 for row in rows[:2]])
    if not SLOPE_RANGE[0] <= slope <= SLOPE_RANGE[1]:
        raise BenchError(f"{folder}: the charge rises by {slope * 1e6:.1f} uA against the error")
    return {"sign_s": sign, "pump_s": pump, "slope_a": slope, "probe_moves": moves, "low_v": -low, "high_v": high,
            "method": method}


def probe_pump(setting, folder, brackets, extra, errors, charges):
    """The pump's offset between two probes that bracket it, with the slope there and the number of moves."""
    errors, charges = list(errors), list(charges)
    width = brackets["probe"][1] - brackets["probe"][0]
    for move in range(PROBE_MOVES + 1):
        pair = figures.next_probes(errors, charges, width)
        if pair is None:
            return (*figures.charge_zero(errors, charges), move)
        if move == PROBE_MOVES:
            break
        if pair[0] < PROBE_LIMITS[0] or pair[1] > PROBE_LIMITS[1]:
            raise BenchError(f"{folder}: the pump's probes would move to {pair[0] * 1e12:.1f} and "
                             f"{pair[1] * 1e12:.1f} ps, outside the deck's errors")
        params = {"eprobelow": f"{pair[0] * 1e12:.4f}p", "eprobehigh": f"{pair[1] * 1e12:.4f}p", "steps": 0,
                  "lowmin": f"{brackets['low'][0]:.6f}", "lowmax": f"{brackets['low'][1]:.6f}",
                  "highmin": f"{brackets['high'][0]:.6f}", "highmax": f"{brackets['high'][1]:.6f}"}
        result, _ = run(fill("decide.sp", setting, params, extra), Path(folder) / f"probe{move + 1}", "decide")
        rows = figures.parse_decisions(result.log, DECISION_FIELDS)
        if len(rows) != 2:
            raise BenchError(f"{folder}: {len(rows)} probes, expected 2")
        errors += [row["error_ps"] * 1e-12 for row in rows]
        charges += [row["charge_fc"] * 1e-15 for row in rows]
    raise BenchError(f"{folder}: the pump's charge keeps one sign after {PROBE_MOVES} moves of its probes")


def band_params(setting):
    if setting.corner not in IB_VCO:
        raise BenchError(f"no ib_vco for corner {setting.corner}")
    return {"ibias": f"{IB_VCO[setting.corner] * 1e6:.2f}u",
            "vlow": f"{CONTROL_RANGE[0] * setting.vdd:.6f}", "vhigh": f"{CONTROL_RANGE[1] * setting.vdd:.6f}"}


def run_bands(setting, folder, extra=()):
    result = spice.run(fill("bands.sp", setting, band_params(setting), extra), folder, "bands")
    low, high = figures.parse_bands(result.log)
    return {"low_ua": low.tolist(), "high_ua": high.tolist()}


def nominal(setting, folder, workers):
    """The decks without mismatch, and the nodesets and brackets that the seeds start from."""
    taps = {name: share * setting.vdd for name, share in VWIN_TAPS.items()}
    brackets = {"error": NOMINAL_ERRORS, "probe": (-2.5e-12 + PROBES[0], -2.5e-12 + PROBES[1]),
                "low": (taps["low"] + SEED_LEVEL_SPAN[0], taps["low"] + SEED_LEVEL_SPAN[1]),
                "high": (taps["high"] + SEED_LEVEL_SPAN[0], taps["high"] + SEED_LEVEL_SPAN[1])}

    def path():
        lines = start_lines("path.sp", setting, folder / "path_op")
        return lines, run_path(setting, folder / "path", lines)

    def decide():
        lines = start_lines("decide.sp", setting, folder / "decide_op", PFD_STATE, LATCH_STATE, rest=PFD_REST)
        return lines, run_decide(setting, folder / "decide", brackets, NOMINAL_STEPS, lines)

    def bands():
        lines = start_lines("bands.sp", setting, folder / "bands_op", params=band_params(setting))
        return lines, run_bands(setting, folder / "bands", lines)

    with ThreadPoolExecutor(max_workers=workers) as pool:
        jobs = {"path": pool.submit(path), "decide": pool.submit(decide), "bands": pool.submit(bands)}
        done = {name: job.result() for name, job in jobs.items()}
    return done


def seed_job(setting, seed, folder, start):
    sample = setting.with_params(mismatch=1, seed=seed)
    result = {"seed": seed}
    result["path"] = run_path(sample, folder / "path", start["path_nodesets"])
    result["decide"] = run_decide(sample, folder / "decide", start["brackets"], SEED_STEPS,
                                  start["decide_nodesets"])
    result["bands"] = run_bands(sample, folder / "bands", start["bands_nodesets"])
    return result


def summarize(setting, seeds, reference):
    """The printed figures from every seed's results and the run without mismatch."""
    vdd = setting.vdd
    out = {}
    skews = [item["path"]["skew_s"] * 1e12 for item in seeds]
    out["skew_mean_ps"], out["skew_sigma_ps"] = figures.spread("skews", skews)
    low = min(item["path"]["range_low_s"] for item in seeds) * 1e12
    high = min(item["path"]["range_high_s"] for item in seeds) * 1e12
    out["trim_range_low_ps"], out["trim_range_high_ps"] = low, high
    out["trim_cover"] = figures.trim_cover(skews, low, high)

    sign = [item["decide"]["sign_s"] * 1e12 for item in seeds]
    out["sign_offset_mean_ps"], out["sign_offset_sigma_ps"] = figures.spread("sign offsets", sign)
    out["sign_offset_3sigma_ps"] = figures.offset_3sigma("sign offsets", sign)
    pump = [item["decide"]["pump_s"] * 1e12 for item in seeds]
    out["pump_offset_mean_ps"], out["pump_offset_sigma_ps"] = figures.spread("pump offsets", pump)
    out["pump_offset_3sigma_ps"] = figures.offset_3sigma("pump offsets", pump)
    out["pump_probe_moves"] = sum(item["decide"]["probe_moves"] for item in seeds)
    # the trim search stops where the blanked kicks cancel the pump's offset less the detector's
    difference = [p - s for p, s in zip(pump, sign)]
    out["offset_diff_mean_ps"], out["offset_diff_sigma_ps"] = figures.spread("offset differences", difference)
    out["offset_diff_3sigma_ps"] = figures.offset_3sigma("offset differences", difference)

    for name in ("low", "high"):
        levels = [item["decide"][f"{name}_v"] for item in seeds]
        mean, sigma = figures.spread(f"v{name} thresholds", levels)
        out[f"v{name}_offset_mean_mv"] = (mean - reference["decide"][f"{name}_v"]) * 1e3
        out[f"v{name}_offset_3sigma_mv"] = figures.SIGMAS * sigma * 1e3
        if name == "low":
            out["vlow_clear_3sigma_mv"] = (VSEARCH * vdd - mean - figures.SIGMAS * sigma) * 1e3
        else:
            out["vhigh_clear_3sigma_mv"] = (mean - figures.SIGMAS * sigma - CONTROL_RANGE[1] * vdd) * 1e3

    mid = np.array([(np.array(item["bands"]["low_ua"]) + np.array(item["bands"]["high_ua"])) / 2
                    for item in seeds])
    step, seed, band = figures.smallest_step(mid, [item["seed"] for item in seeds])
    out["band_step_min"], out["band_step_min_seed"], out["band_step_min_band"] = step, seed, band
    overlaps = figures.band_overlap([item["bands"]["low_ua"] for item in seeds],
                                    [item["bands"]["high_ua"] for item in seeds])
    out["band_overlap_min"] = float(overlaps.min())
    out["band_nonmonotonic_seeds"] = int(np.sum(figures.band_steps(mid).min(axis=1) < 0))
    out["band_overlap_short_seeds"] = int(np.sum(overlaps < 0.25))
    out["gear_reruns"] = sum(item[deck]["method"] == "gear" for item in seeds for deck in ("path", "decide"))

    path, decide = reference["path"], reference["decide"]
    out["nominal_skew_ps"] = path["skew_s"] * 1e12
    out["nominal_replica_ps"] = path["replica_s"] * 1e12
    out["nominal_divider_ps"] = path["divider_s"] * 1e12
    out["nominal_range_low_ps"] = path["range_low_s"] * 1e12
    out["nominal_range_high_ps"] = path["range_high_s"] * 1e12
    out["nominal_sign_offset_ps"] = decide["sign_s"] * 1e12
    out["nominal_pump_offset_ps"] = decide["pump_s"] * 1e12
    out["nominal_vlow_v"] = decide["low_v"]
    out["nominal_vhigh_v"] = decide["high_v"]
    for name, value in out.items():
        if not math.isfinite(value):
            raise BenchError(f"{name} is {value}")
    return out


def run_dice(setting, folder, data):
    """Each seed as a die through cold start at every ratio, the logic in Verilator against the cycle model."""
    from model import cosim, dice

    began = cpu_seconds()
    try:
        out = dice.step(data, setting.corner, folder, wire=int(setting.params.get("wire", 1)), log=log)
    except (cosim.CosimError, dice.DiceError) as error:
        raise BenchError(f"dice: {error}") from None
    out["dice_cpu_min"] = (cpu_seconds() - began) / 60
    return out


def cpu_seconds():
    own = resource.getrusage(resource.RUSAGE_SELF)
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    return own.ru_utime + own.ru_stime + children.ru_utime + children.ru_stime


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--corner", help="run standalone at this corner (default: signoff's corner, else tt)")
    parser.add_argument("--out", help="run folder (default: signoff's, else build/mismatch/CORNER)")
    parser.add_argument("--workers", type=int, default=3, help="ngspice processes at once")
    args = parser.parse_args(argv)
    if args.workers < 1:
        parser.error("--workers must be at least 1")

    try:
        cells = sorted({cell for name in ("path.sp", "decide.sp", "bands.sp") for cell in deck.cells_of(DECKS / name)})
        setting = spice.setting(args.corner, cells)
        folder = Path(args.out or setting.run_folder("mismatch")).resolve()
        folder.mkdir(parents=True, exist_ok=True)

        log(f"runs without mismatch at {setting.corner} in {folder}")
        reference = nominal(setting, folder / "nominal", args.workers)
        (path_lines, path), (decide_lines, decide), (band_lines, bands) = (
            reference["path"], reference["decide"], reference["bands"])
        reference = {"path": path, "decide": decide, "bands": bands}
        start = {"path_nodesets": path_lines, "decide_nodesets": decide_lines, "bands_nodesets": band_lines,
                 "brackets": {"error": (decide["sign_s"] + SEED_ERROR_SPAN[0], decide["sign_s"] + SEED_ERROR_SPAN[1]),
                              "probe": (decide["pump_s"] + PROBES[0], decide["pump_s"] + PROBES[1]),
                              "low": (decide["low_v"] + SEED_LEVEL_SPAN[0], decide["low_v"] + SEED_LEVEL_SPAN[1]),
                              "high": (decide["high_v"] + SEED_LEVEL_SPAN[0], decide["high_v"] + SEED_LEVEL_SPAN[1])}}

        log(f"{len(SEEDS)} seeds on {args.workers} workers")
        results, failures = [], {}
        with ThreadPoolExecutor(max_workers=args.workers) as pool:
            jobs = {pool.submit(seed_job, setting, seed, folder / f"seed{seed:02d}", start): seed for seed in SEEDS}
            for job in as_completed(jobs):
                try:
                    results.append(job.result())
                except (spice.SimulationError, figures.MismatchError, BenchError, OSError, ValueError) as error:
                    failures[jobs[job]] = str(error)
        for seed, error in sorted(failures.items()):
            log(f"seed {seed} failed: {error}")
        if failures:
            raise BenchError(f"{len(failures)} of {len(SEEDS)} seeds failed")
        results.sort(key=lambda item: item["seed"])
        (folder / "seeds.json").write_text(json.dumps({"nominal": reference, "seeds": results}, indent=1) + "\n")
        out = summarize(setting, results, reference)
    except (BenchError, spice.SimulationError, figures.MismatchError, OSError, ValueError) as error:
        print(f"mismatch: {error}", file=sys.stderr)
        print(f"cpu_min = {cpu_seconds() / 60:.2f}")
        return 1

    # The seeds' figures are printed even when the dice cannot run, and the bench still fails.
    failure = None
    try:
        out.update(run_dice(setting, folder / "dice", {"nominal": reference, "seeds": results}))
    except (BenchError, OSError, ValueError) as error:
        failure = error
    for name, value in out.items():
        print(f"{name} = {value:.6g}")
    if failure:
        print(f"mismatch: {failure}", file=sys.stderr)
    print(f"cpu_min = {cpu_seconds() / 60:.2f}")
    return 1 if failure else 0


if __name__ == "__main__":
    sys.exit(main())
