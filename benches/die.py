#!/usr/bin/env python3
"""Die bench: one mismatch seed on transistors through the loop bench, from the codes that the logic's
cold start reaches in the model with that die's own path skew and ring, beside the model's kick and spur.

    python3 benches/die.py --seed K [--corner C] [--base PATH] [--out FOLDER] [--workers 3]
"""

import argparse
import importlib.util
import json
import math
import sys
import time
from dataclasses import asdict, replace
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from dectile import loopdeck, measure, spice  # noqa: E402
from model import cycle, dice, plant  # noqa: E402
from model.blocks import Blocks, ModelError  # noqa: E402

RATIO = 16
MID_CODE = plant.TRIM_MID
PROBE_CYCLES = 4
# the ring is timed from this long after the first reference edge, the one edge that the probe realigns
RING_FROM = 1e-9
MAX_WORKERS = 3
# calibrations in the model, each after a probe of the band that the one before it chose
BAND_ROUNDS = 3
# The ring's current reference in the bias is a DC loop, which the operating point solves for the
# die's own offsets. Pinned from the settling run, whose deck draws other offsets, it relaxed through
# its 4 pF and the ring's 40 pF input filter, and the ring's period crept by 1.2 % over a probe run.
RING_REFERENCE = tuple(f"xbias.{node}" for node in ("vcx", "vct", "vcd", "gvc", "gvcf", "vcs", "vcsw", "vos",
                                                     "vosw"))
BUILD = ROOT / "build" / "die"
COLUMNS = {"ra": "v(xdut.ra)", "div": "v(xdut.div)", "ref_ra": "v(xdut.ref_ra)", "ref_pfd": "v(xdut.ref_pfd)"}
VCTRL = "v(xdut.vctrl)"


def load_loop():
    # loaded by path, because the benches folder on sys.path would hide the model package
    spec = importlib.util.spec_from_file_location("loop_bench", Path(__file__).resolve().parent / "loop.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


loop = load_loop()


class DieError(RuntimeError):
    pass


def log(message):
    print(f"die: {message}", file=sys.stderr, flush=True)


# measurements of a probe run

def rising(data, column, level):
    if "time" not in data or column not in data:
        raise DieError(f"the record has no {column}")
    try:
        return measure.crossings(data["time"], data[column], level, "rise")
    except measure.MeasurementError as error:
        raise DieError(f"{column}: {error}") from None


def path_skew(data, level, ratio, after, t_ref=loopdeck.T_REF):
    """Divider path, replica and skew of one run, each the median over the run's cycles.

    Every divider edge after `after` is timed from the last ra edge ahead of it, which is the ra edge
    that starts it while the path is shorter than a ring period, and exactly `ratio` ra edges must lie
    between the ra edges that start two divider edges. Every ref_pfd edge is timed from the one ref_ra
    edge in the half reference period ahead of it.
    """
    edges = {name: rising(data, column, level) for name, column in COLUMNS.items()}
    ra = edges["ra"]
    div = edges["div"][edges["div"] > after]
    if div.size < 2:
        raise DieError(f"{div.size} divider edges after {after * 1e9:.3f} ns, at least 2 needed")
    starts = []
    for edge in div:
        ahead = ra[ra < edge]
        if ahead.size == 0:
            raise DieError(f"no ra edge ahead of the divider edge at {edge * 1e9:.3f} ns")
        starts.append(ahead[-1])
    counts = [int(np.count_nonzero((ra > a) & (ra <= b))) for a, b in zip(starts[:-1], starts[1:])]
    if any(count != ratio for count in counts):
        raise DieError(f"{counts} ra edges between the starts of divider edges, {ratio} expected")
    dividers = div - np.array(starts)

    ref_pfd, ref_ra = edges["ref_pfd"], edges["ref_ra"]
    if ref_pfd.size < 2:
        raise DieError(f"{ref_pfd.size} ref_pfd edges, at least 2 needed")
    spacing = np.diff(ref_pfd)
    if np.any(abs(spacing - t_ref) > 0.01 * t_ref):
        raise DieError(f"ref_pfd edges {spacing.min() * 1e9:.3f} to {spacing.max() * 1e9:.3f} ns apart, "
                       f"not one reference period")
    replicas = []
    for edge in ref_pfd:
        ahead = ref_ra[(ref_ra < edge) & (ref_ra > edge - t_ref / 2)]
        if ahead.size != 1:
            raise DieError(f"{ahead.size} ref_ra edges in the half period ahead of the ref_pfd edge at "
                           f"{edge * 1e9:.3f} ns, one expected")
        replicas.append(edge - ahead[0])
    replicas = np.array(replicas)

    divider, replica = float(np.median(dividers)), float(np.median(replicas))
    return {"divider_s": divider, "replica_s": replica, "skew_s": divider - replica,
            "divider_spread_s": float(np.ptp(dividers)), "replica_spread_s": float(np.ptp(replicas)),
            "dividers_s": dividers.tolist(), "replicas_s": replicas.tolist()}


def ring_figures(data, level, after):
    """Mean frequency of the ra edges after `after`, the mean of vctrl over them, and how far that mean
    moves from the first half of their span to the second.

    The pump is off, but each pfd pulse still kicks vctrl by tens of millivolts for a moment, so vctrl
    is judged by its means.
    """
    ra = rising(data, COLUMNS["ra"], level)
    ra = ra[ra > after]
    if ra.size < 3:
        raise DieError(f"{ra.size} ra edges after {after * 1e9:.3f} ns, at least 3 needed")
    if VCTRL not in data:
        raise DieError(f"the record has no {VCTRL}")
    time_, vctrl = data["time"], data[VCTRL]
    if np.count_nonzero((time_ >= ra[0]) & (time_ <= ra[-1])) < 2:
        raise DieError("too few vctrl samples over the ring's edges")
    bounds = np.array([ra[0], (ra[0] + ra[-1]) / 2, ra[-1]])
    first, second = np.diff(measure._integral(time_, vctrl, bounds)) / np.diff(bounds)
    return {"frequency_hz": float((ra.size - 1) / (ra[-1] - ra[0])), "vctrl_v": float((first + second) / 2),
            "vctrl_moved_v": float(second - first), "ring_edges": int(ra.size)}


# the die in the model

def die_blocks(base, skew_s, scale, band_scales=None):
    """The base figures with the die's path skew at mid code and its ring's frequencies scaled, every
    band by `scale` except those that band_scales gives a factor of their own."""
    factors = {"skew": skew_s, "ring scale": scale, **{f"scale of band {band}": value
                                                       for band, value in (band_scales or {}).items()}}
    for name, value in factors.items():
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
            raise DieError(f"the {name} must be a finite number, got {value!r}")
        if name != "skew" and value <= 0:
            raise DieError(f"the {name} must be positive, got {value}")
    data = base.to_dict()
    path = data["path"]
    path["divider_s"] = path["replica_s"] + skew_s
    ring = data["ring"]
    scales = [scale] * len(ring["f_low"])
    for band, value in (band_scales or {}).items():
        if not 0 <= band < len(scales):
            raise DieError(f"band {band} is outside 0 to {len(scales) - 1}")
        scales[band] = value
    ring["f_low"] = [value * factor for value, factor in zip(ring["f_low"], scales)]
    ring["f_high"] = [value * factor for value, factor in zip(ring["f_high"], scales)]
    for curve in ring["curves"]:
        curve["freq"] = [value * scales[curve["band"]] for value in curve["freq"]]
    own = "".join(f", band {band} times {value:.5f}" for band, value in sorted((band_scales or {}).items()))
    try:
        return Blocks.from_dict(data, source=f"{base.source} with skew {skew_s * 1e12:+.3f} ps and the ring "
                                             f"times {scale:.5f}{own}")
    except ModelError as error:
        raise DieError(f"the die's figures: {error}") from None


def ring_scale(base, band, found):
    """The die's ring frequency over the base figures' at the band and vctrl of a probe."""
    return found["frequency_hz"] / float(plant.ring_frequency(base, band, found["vctrl_v"]))


def with_offset(blocks, offset_s):
    """The figures with the pump's static offset replaced, so that the model balances at that pfd error."""
    data = blocks.to_dict()
    data["cp"]["offset_s"] = offset_s
    return Blocks.from_dict(data, source=f"{blocks.source}, pfd error {offset_s * 1e12:+.3f} ps at the balance")


def calibrate(blocks, seed, folder):
    """The logic's cold start at N = 16 in Verilator against the cycle model of one set of figures,
    judged as a pair of the mismatch bench's dice."""
    from model import dice_cosim

    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / "dice.json"
    path.write_text(json.dumps({"about": f"block figures of seed {seed}: {blocks.source}",
                                "dice": {str(seed): blocks.to_dict()}}) + "\n")
    records = dice_cosim.run(path, [seed], [RATIO], BUILD / "verilator", folder / "cosim")
    record = records.get(dice_cosim.key(seed, RATIO))
    if record is None:
        raise DieError(f"{folder}: the cold start left no record")
    pair = dice.judge(record, blocks, seed, RATIO)
    if pair.kick_ps is None:
        raise DieError(f"the cold start of {blocks.source} ended without a trim code: {pair.cause}")
    return pair


# transistor runs of the die's deck

def probe(setting, setup, settling, start, vctrl, folder, ledger):
    """One run of the transistor runs' deck with ra_en and cp_en low, at the codes of setup and vctrl held
    by the filter: the die's path skew at that trim code, and its ring's frequency."""
    state = settling["state"]
    ring = loop.ring_alone(setting, setup, vctrl, start["bias_state"], Path(folder) / "ring", ledger)
    # The pulse generator's enable, pinned as the settling run left it, still realigns the first
    # edge, so the ring is placed on it as in the plain runs.
    lead = start["ref_ra"] % (1 / ring["frequency"])
    run = replace(setup, vctrl=vctrl, ra_en=0, cp_en=0, first_ref=start["first"], release=start["release"],
                  armed=True, cycles=PROBE_CYCLES, stop=start["first"] + PROBE_CYCLES * loopdeck.T_REF + 0.3e-9,
                  tmax=loop.TRANSISTOR_TMAX, state=loop.shifted_state(state, state["vctrl"], vctrl),
                  top_state=loop.ring_state(ring, lead), pinned=True)
    cpu = loop.transistor_run(setting, run, Path(folder) / "transistor")
    ledger.add("probe runs", cpu)
    data = loop.read(Path(folder) / "transistor" / "loop.dat", loopdeck.SAVED)
    half = setting.vdd / 2
    result = {"band": setup.band, "trim": setup.trim, "icp": setup.icp, "vctrl_set_v": vctrl,
              **path_skew(data, half, setup.ratio, run.release), **ring_figures(data, half, run.first_ref + RING_FROM),
              "cpu_s": cpu}
    log(f"probe at band {setup.band}, trim {setup.trim}: skew {result['skew_s'] * 1e12:+.3f} ps (divider path "
        f"{result['divider_s'] * 1e12:.3f} ps, replica {result['replica_s'] * 1e12:.3f} ps), ring "
        f"{result['frequency_hz'] / 1e9:.5f} GHz at {result['vctrl_v']:.4f} V")
    return result


def balance_error(runs):
    """The mean pfd error after the skipped cycles, interpolated to the balance as the spur is."""
    if runs["balance"] is None:
        return None
    first, second = runs["pair"]
    errors = [float(np.mean(runs["figures_of"][name]["errors"][loop.SKIPPED:])) for name in (first, second)]
    return errors[0] + runs["balance"]["weight"] * (errors[1] - errors[0])


def transistor_figures(figures, runs):
    """The transistor loop's figures of the die, in ps and dBc, with None where no two runs bracket the balance."""
    error = balance_error(runs)
    out = {"spur_dbc": figures["spur_dbc"], "kick_ps": None, "error_ps": None, "balance_v": None,
           "locked": figures["locked"], "step_error_pct": figures["step_error_pct"], "counts_ok": runs["counts_ok"],
           "right_sign": runs["step"]["right_sign"],
           "worst_error_ps": max(abs(value) for item in runs["figures_of"].values()
                                 for value in item["errors"][loop.SKIPPED:]) * 1e12}
    if error is not None:
        out.update(kick_ps=runs["balance"]["kick"] * 1e12, error_ps=error * 1e12, balance_v=runs["balance"]["vctrl"])
    return out


def model_point(blocks, band, trim, icp):
    point = cycle.balance(blocks, RATIO, band, trim, icp)
    return {"vctrl_v": point.vctrl, "error_ps": point.error_s * 1e12, "kick_ps": point.kick_s * 1e12,
            "spur_dbc": dice.spur_dbc(point.kick_s, RATIO / blocks.t_ref), "frequency_hz": point.frequency_hz}


def own_reference(settling):
    """The settling run's result with the ring's current reference left out of its state."""
    return {**settling, "state": {node: value for node, value in settling["state"].items()
                                  if node not in RING_REFERENCE}}


def run_die(setting, base, seed, folder, workers=MAX_WORKERS, limit=None, probe_only=False):
    """The die's settling run, probe runs, calibration and transistor runs; returns the record, which
    also goes to die.json in folder, with a failure when a stage fails."""
    began = time.time()
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    record = {"corner": setting.corner, "seed": seed, "wire": setting.params.get("wire", 1), "base": base.source}
    ledger = None
    try:
        nominal = calibrate(base, seed, folder / "model_base")
        record["model_base"] = asdict(nominal)
        log(f"the corner's figures calibrate to band {nominal.band}, trim {nominal.trim}, icp {nominal.icp}")

        vctrl = cycle.balance(base, RATIO, nominal.band, MID_CODE, nominal.icp).vctrl
        _, ledger, setup, settling = loop.start(setting, base, nominal.band, MID_CODE, nominal.icp, vctrl, folder,
                                                workers, limit or loop.SETTLE_LIMIT)
        lock = settling["lock"]
        record["settle"] = {"codes": {"band": setup.band, "trim": setup.trim, "icp": setup.icp},
                            "preset_v": vctrl, "locked": bool(lock.locked), "cycles": settling["cycles"],
                            "worst_error_ps": lock.worst_error * 1e12, "vctrl_v": settling["state"]["vctrl"]}
        settling = own_reference(settling)
        start = loop.takeover(setting, settling)

        # the die's skew at mid code, and its ring in the band of the corner's own cold start
        mid = probe(setting, setup, settling, start, settling["state"]["vctrl"], folder / "probe_mid", ledger)
        probes = {setup.band: mid}
        scales = {setup.band: ring_scale(base, setup.band, mid)}
        record["probes"] = [{**mid, "ring_scale": scales[setup.band]}]

        # Each band that the logic chooses is probed, and the die calibrated again with its own scale,
        # because the band DAC's mismatch moves the bands apart.
        latest = setup.band
        record["rounds"] = []
        for round_ in range(1, BAND_ROUNDS + 1):
            die = die_blocks(base, mid["skew_s"], scales[latest], scales)
            pair = calibrate(die, seed, folder / f"model_die{round_}")
            known = pair.band in probes
            record["rounds"].append({**asdict(pair), "scales": dict(scales)})
            log(f"round {round_}: the die calibrates to band {pair.band}, trim {pair.trim}, icp {pair.icp} "
                f"({'locked' if pair.locked else pair.cause})")
            if not known:
                point = model_point(die, pair.band, pair.trim, pair.icp)
                codes = replace(setup, band=pair.band, trim=pair.trim, icp=pair.icp)
                found = probe(setting, codes, settling, start, point["vctrl_v"],
                              folder / f"probe_band{pair.band:02d}", ledger)
                probes[pair.band] = found
                scales[pair.band] = latest_scale = ring_scale(base, pair.band, found)
                record["probes"].append({**found, "ring_scale": latest_scale,
                                         "model_skew_s": float(plant.skew(die, pair.trim))})
                latest = pair.band
            if known or round_ == BAND_ROUNDS:
                break
        record["model_die"] = asdict(pair)
        record["band_scale_known"] = known
        point = model_point(die, pair.band, pair.trim, pair.icp)
        record["model"] = point
        final_setup = replace(setup, band=pair.band, trim=pair.trim, icp=pair.icp, vctrl=point["vctrl_v"])
        final = probes[pair.band]

        ring = die.ring
        gain = float(plant.ring_gain(die, pair.band, final["vctrl_v"]))
        centre = final["vctrl_v"] + (point["frequency_hz"] - final["frequency_hz"]) / gain
        record["centre_v"] = centre
        if not ring.vctrl_low <= centre <= ring.vctrl_high:
            raise DieError(f"the die's ring runs at {final['frequency_hz'] / 1e9:.4f} GHz at {final['vctrl_v']:.4f} V "
                           f"in band {pair.band}, so the balance at {point['frequency_hz'] / 1e9:.4f} GHz needs "
                           f"{centre:.4f} V, outside the control range {ring.vctrl_low:.4f} to "
                           f"{ring.vctrl_high:.4f} V")
        if probe_only:
            return record

        runs = loop.transistor_runs(setting, die, final_setup, settling, folder, workers, ledger,
                                    probe={"frequency": final["frequency_hz"], "vctrl": final["vctrl_v"],
                                           "gain": gain})
        figures, loop_record = loop.finish(setting, final_setup, settling, runs, ledger, folder, began)
        record["loop"] = {key: loop_record[key] for key in ("figures", "missing", "transistor", "step")}

        record["transistor"] = transistor_figures(figures, runs)
        error = record["transistor"]["error_ps"]
        if error is not None:
            record["model_at_error"] = model_point(with_offset(die, error * 1e-12), pair.band, pair.trim, pair.icp)
    except (DieError, ModelError, loop.BenchError, spice.SimulationError, measure.MeasurementError, OSError,
            RuntimeError) as error:
        record["failure"] = f"{type(error).__name__}: {error}"
        log(f"failed: {error}")
    finally:
        record["cpu_s"] = ledger.stages if ledger else {}
        record["bench_cpu_s"] = loop.bench_cpu_seconds()
        record["wall_s"] = time.time() - began
        (folder / "die.json").write_text(json.dumps(record, indent=1, default=float) + "\n")
    return record


# report

def flat_figures(record):
    """The printed figures as name and value; a figure that the run did not reach is left out."""
    out = {"seed": record["seed"]}
    probes = record.get("probes") or []
    if probes:
        mid = probes[0]
        out.update(skew_ps=mid["skew_s"] * 1e12, divider_ps=mid["divider_s"] * 1e12,
                   replica_ps=mid["replica_s"] * 1e12)
    pair = record.get("model_die")
    if pair:
        out.update(band=pair["band"], trim=pair["trim"], icp=pair["icp"], model_locked=int(pair["locked"]),
                   rounds=len(record["rounds"]))
        if pair["time_us"] is not None:
            out["model_coldstart_us"] = pair["time_us"]
        final = next(item for item in probes if item["band"] == pair["band"])
        out["ring_scale"] = final["ring_scale"]
        if final["trim"] == pair["trim"]:
            out.update(final_skew_ps=final["skew_s"] * 1e12, final_model_skew_ps=final["model_skew_s"] * 1e12)
    model = record.get("model")
    if model:
        out.update(model_kick_ps=model["kick_ps"], model_spur_dbc=model["spur_dbc"])
    transistor = record.get("transistor")
    if transistor:
        for name in ("spur_dbc", "kick_ps", "error_ps", "locked", "step_error_pct", "worst_error_ps"):
            if transistor[name] is not None:
                out[f"transistor_{name}"] = transistor[name]
    at_error = record.get("model_at_error")
    if at_error:
        out.update(model_at_error_kick_ps=at_error["kick_ps"], model_at_error_spur_dbc=at_error["spur_dbc"])
    out["cpu_min"] = record["bench_cpu_s"] / 60
    return {name: float(value) for name, value in out.items()
            if value is not None and not (isinstance(value, float) and math.isnan(value))}


def print_record(record, file=None):
    file = sys.stdout if file is None else file

    def show(text):
        print(text, file=file)

    show(f"die bench at {record['corner']}, seed {record['seed']}, mismatch on, N = {RATIO}, schematic, "
         f"wire {record['wire']:g}")
    base = record.get("model_base")
    if base:
        show(f"  corner's figures in the model: band {base['band']}, trim {base['trim']}, icp {base['icp']}")
    settle = record.get("settle")
    if settle:
        show(f"  settling run at band {settle['codes']['band']}, trim {settle['codes']['trim']}, icp "
             f"{settle['codes']['icp']} from {settle['preset_v']:.4f} V: "
             f"{'locked' if settle['locked'] else 'not locked'} after {settle['cycles']} cycles, "
             f"vctrl {settle['vctrl_v']:.4f} V")
    for item in record.get("probes") or []:
        model_skew = f", model {item['model_skew_s'] * 1e12:+.3f} ps" if "model_skew_s" in item else ""
        show(f"  probe at band {item['band']}, trim {item['trim']}: divider path {item['divider_s'] * 1e12:.3f} ps "
             f"(spread {item['divider_spread_s'] * 1e12:.3f}), replica {item['replica_s'] * 1e12:.3f} ps "
             f"(spread {item['replica_spread_s'] * 1e12:.3f}), skew {item['skew_s'] * 1e12:+.3f} ps{model_skew}, "
             f"ring {item['frequency_hz'] / 1e9:.5f} GHz at {item['vctrl_v']:.4f} V, {item['ring_scale']:.4f} "
             f"of the model's")
    for round_, item in enumerate(record.get("rounds") or [], 1):
        show(f"  the die in the model, round {round_}: band {item['band']}, trim {item['trim']}, icp {item['icp']}, "
             f"{'locked' if item['locked'] else item['cause']}")
    if "centre_v" in record:
        show(f"  the die's ring meets the model's balance frequency at {record['centre_v']:.4f} V")
    if "loop" in record:
        transistor = record["loop"]["transistor"]
        for name, run in transistor["runs"].items():
            begin = transistor["points_v"][transistor["step_base"] if name == "step" else name]
            show(f"  transistor run {name}: from {begin:.4f} V, drift {run['drift_mv']:+.4f} mV a cycle, errors "
                 f"{min(run['errors_ps']):+.2f} to {max(run['errors_ps']):+.2f} ps, counts "
                 f"{sorted(set(run['counts']))}, spur {run['spur_dbc']:.1f} dBc")
    model, transistor, at_error = record.get("model"), record.get("transistor"), record.get("model_at_error")
    if model and transistor:
        kick = "failed" if transistor["kick_ps"] is None else f"{transistor['kick_ps']:.2f}"
        spur = "failed" if transistor["spur_dbc"] is None else f"{transistor['spur_dbc']:.2f}"
        show(f"  kick at the balance (ps): transistors {kick}, model {model['kick_ps']:+.2f}"
             + (f", model at the transistor loop's pfd error {at_error['kick_ps']:+.2f}" if at_error else ""))
        show(f"  spur at {RATIO / loopdeck.T_REF / 1e9:g} GHz (dBc): transistors {spur}, model "
             f"{model['spur_dbc']:.2f}" + (f", model at that error {at_error['spur_dbc']:.2f}" if at_error else ""))
    if record.get("cpu_s"):
        show("  CPU (min): " + ", ".join(f"{stage} {seconds / 60:.1f}" for stage, seconds in record["cpu_s"].items()))
    if "failure" in record:
        show(f"  failed: {record['failure']}")
    for name, value in flat_figures(record).items():
        show(f"{name} = {value:.6g}")


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--seed", type=int, required=True, help="the die's mismatch seed")
    parser.add_argument("--corner", default="tt", choices=("tt", "ss", "ff"))
    parser.add_argument("--base", help="the corner's block figures (default: tests/cases/blocks_CORNER.json)")
    parser.add_argument("--out", help="run folder (default: build/die/CORNER_seedK)")
    parser.add_argument("--workers", type=int, default=MAX_WORKERS, help="ngspice processes at once")
    parser.add_argument("--limit", type=int, help="cycle limit of the settling run")
    parser.add_argument("--probe-only", action="store_true", help="stop after the probe at the die's own codes")
    args = parser.parse_args(argv)
    if args.seed < 1:
        parser.error("--seed must be a positive whole number")
    if not 1 <= args.workers <= MAX_WORKERS:
        parser.error(f"--workers must be 1 to {MAX_WORKERS}")

    try:
        setting = spice.setting(args.corner).with_params(mismatch=1, seed=args.seed)
        wire = int(setting.params.get("wire", 1))
        base = dice.load_base(args.base or dice.base_path(args.corner), args.corner, wire)
    except (ModelError, spice.SimulationError, OSError) as error:
        print(f"die: {error}", file=sys.stderr)
        return 1
    folder = Path(args.out or BUILD / f"{args.corner}_seed{args.seed:02d}")
    record = run_die(setting, base, args.seed, folder, args.workers, args.limit, args.probe_only)
    print_record(record)
    if "failure" in record:
        return 1
    if args.probe_only:
        return 0
    return 0 if record["transistor"]["spur_dbc"] is not None else 1


if __name__ == "__main__":
    sys.exit(main())
