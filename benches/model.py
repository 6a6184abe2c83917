#!/usr/bin/env python3
"""Model bench: block figures of one corner from their benches, then the loop model and the logic.

    python3 benches/model.py [--corner C] [--workers 3] [--loop] [--blocks-only] [--wire 2]
                             [--write-blocks PATH] [--write-fit PATH] [--plot PATH]
"""

import argparse
import importlib.util
import json
import os
import resource
import shutil
import sys
import time
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from dectile import blockfigs, ringfigs, spice  # noqa: E402
from dectile.measure import MeasurementError  # noqa: E402

T_REF = 4e-9
REFIN_DBC_HZ = -145.0
PLOT_LIMIT = 100_000
MODEL_FIGURES = ("bw_n8_mhz", "bw_n16_mhz", "pm_n8_deg", "pm_n16_deg", "jitter_ps", "jitter_off_ps",
                 "coldstart_us", "relock_us", "beta", "beta_wire2")
LOOP_FIGURES = ("locked", "spur_dbc", "power_mw", "step_error_pct")


class BenchError(RuntimeError):
    pass


def log(message):
    print(f"model: {message}", file=sys.stderr, flush=True)


def cpu_seconds():
    own = resource.getrusage(resource.RUSAGE_SELF)
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    return own.ru_utime + own.ru_stime + children.ru_utime + children.ru_stime


def merge(into, part, prefix=""):
    for key, value in part.items():
        if isinstance(value, dict) and isinstance(into.get(key), dict):
            merge(into[key], value, f"{prefix}{key}.")
        elif key in into:
            raise BenchError(f"{prefix}{key} is given by two jobs")
        else:
            into[key] = value
    return into


def assemble(setting, ring, blocks):
    """The Blocks figures of the corner from the ring's and the blocks' parts."""
    data = {"corner": setting.corner, "vdd": setting.vdd, "temp": setting.temp, "t_ref": T_REF,
            "wire": int(setting.params.get("wire", 1)),
            # an assumption of the specification's kind for the reference input, not a measurement
            "refin": {"dbc_hz": REFIN_DBC_HZ}}
    merge(data, ring)
    merge(data, blocks)
    return data


def measure(setting, folder, workers):
    """Every ring and block job in one pool, and the assembled figures with the jobs' records."""
    jobs = ringfigs.ring_jobs(setting, folder / "ring") + blockfigs.block_jobs(setting, folder / "blocks")
    names = [job.name for job in jobs]
    if len(set(names)) != len(names):
        raise BenchError("two jobs share a name")
    log(f"{len(jobs)} jobs at {setting.corner} on {workers} workers in {folder}")
    done, failures = ringfigs.run_jobs(jobs, workers)
    if failures:
        for name, error in failures.items():
            log(f"job {name} failed: {error}")
        raise BenchError(f"{len(failures)} jobs failed: {', '.join(failures)}")
    try:
        ring = ringfigs.ring_figures(done)
        blocks = blockfigs.block_figures(done)
    except (ringfigs.FigureError, blockfigs.BlockError, ValueError) as error:
        raise BenchError(f"figures: {error}") from None
    return assemble(setting, ring, blocks), done


def job_cpu(done):
    return {name: float(item.get("cpu_s", float("nan"))) for name, item in done.items()}


def run_model(blocks_path, folder):
    """The loop model's figures and the logic's cold start and relock against the cycle model."""
    try:
        from model import ModelError, cosim, evaluate
        from model.blocks import Blocks
    except ImportError as error:
        raise BenchError(f"the loop model cannot be loaded ({error})") from None

    try:
        blocks = Blocks.load(blocks_path)
        figures = dict(evaluate(blocks))
    except ModelError as error:
        raise BenchError(f"model: {error}") from None
    try:
        cold = cosim.coldstart(blocks_path, folder / "cosim")
        relock = cosim.relock(blocks_path, folder / "cosim")
    except (cosim.CosimError, ModelError) as error:
        raise BenchError(f"cosim: {error}") from None
    for name, result in (("cold start", cold), ("relock", relock)):
        if not result.in_lock:
            raise BenchError(f"cosim: lock rose in the {name} {result.time_s * 1e6:.3f} us after the write, but the "
                             f"loop model was not in lock (worst error {result.worst_error_s * 1e12:.2f} ps, "
                             f"period error {result.period_error:.2e})")
    figures["coldstart_us"] = cold.time_s * 1e6
    figures["relock_us"] = relock.time_s * 1e6
    missing = [name for name in MODEL_FIGURES if name not in figures]
    if missing:
        raise BenchError(f"the model gives no {', '.join(missing)}")
    return blocks, figures, cold


def write_plot(blocks, folder, copy_to):
    from model import report

    path = folder / "phase_noise.png"
    report.plot(blocks, path)
    size = path.stat().st_size
    if size >= PLOT_LIMIT:
        raise BenchError(f"{path} is {size} bytes, over {PLOT_LIMIT}")
    if copy_to:
        Path(copy_to).parent.mkdir(parents=True, exist_ok=True)
        shutil.copyfile(path, copy_to)
    return path


def wire_words(wire):
    return "wire loads as estimated" if wire == 1 else f"every wire load times {wire:g}"


def write_case(data, path, corner, circuits):
    """The figures wrapped as a case file of the logic bench, saying where they come from.

    circuits is the digest of circuits/*.sp taken before the measurement, which the mismatch bench
    compares with the circuits it runs on.
    """
    option = "" if data["wire"] == 1 else f" --wire {data['wire']}"
    case = {"about": f"generated by python3 benches/model.py --corner {corner}{option} --write-blocks {path}: "
                     f"block figures measured on the schematic with {wire_words(data['wire'])}",
            "circuits_sha256": circuits,
            "blocks": data}
    Path(path).parent.mkdir(parents=True, exist_ok=True)
    Path(path).write_text(json.dumps(case, indent=1) + "\n")


def write_fit(data, path, corner):
    """The figures that the icp fit reads, saying where they come from."""
    from model.blocks import ModelError, read_figures
    from model.icp import FIT_FIGURES

    try:
        figures, _ = read_figures(data, FIT_FIGURES)
    except ModelError as error:
        raise BenchError(f"fit figures: {error}") from None
    option = "" if data["wire"] == 1 else f" --wire {data['wire']}"
    fit = {"_source": f"generated by python3 benches/model.py --corner {corner}{option} --write-fit {path}: block "
                      f"figures measured on the schematic with {wire_words(data['wire'])}, read by python3 -m model.icp",
           "corner": data["corner"]}
    for name, value in figures.items():
        *groups, leaf = name.split(".")
        node = fit
        for group in groups:
            node = node.setdefault(group, {})
        node[leaf] = value.tolist() if hasattr(value, "tolist") else value
    Path(path).parent.mkdir(parents=True, exist_ok=True)
    Path(path).write_text(json.dumps(fit, indent=1) + "\n")


def load_loop():
    # loaded by path, because the benches folder on sys.path would hide the model package behind this file
    spec = importlib.util.spec_from_file_location("loop_bench", Path(__file__).resolve().parent / "loop.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def run_loop(setting, blocks, cold, folder, workers):
    from model import ModelError, cycle

    loop = load_loop()

    try:
        vctrl = cycle.balance(blocks, loop.RATIO, cold.band, cold.trim, cold.icp).vctrl
        figures, record = loop.run_bench(setting, blocks, band=cold.band, trim=cold.trim, icp=cold.icp,
                                         vctrl=vctrl, folder=folder, workers=workers)
    except (ModelError, loop.BenchError, MeasurementError, spice.SimulationError) as error:
        raise BenchError(f"loop: {error}") from None
    loop.print_figures(record, cpu=False, values=False, file=sys.stderr)
    missing = [name for name in LOOP_FIGURES if name not in figures]
    if missing:
        raise BenchError(f"the loop bench gives no {', '.join(missing)}")
    return figures, record


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--corner", help="run standalone at this corner (default: signoff's corner, else tt)")
    parser.add_argument("--workers", type=int, default=3, help="ngspice processes at once")
    parser.add_argument("--loop", action="store_true", help="go on to the loop bench's runs")
    parser.add_argument("--blocks-only", action="store_true", help="stop after writing blocks.json")
    parser.add_argument("--write-blocks", metavar="PATH", help="also write the figures as a logic case file")
    parser.add_argument("--write-fit", metavar="PATH", help="also write the icp fit's figures (model/fit)")
    parser.add_argument("--plot", metavar="PATH", help="copy the phase-noise plot (tt only) here")
    parser.add_argument("--wire", type=int, choices=(1, 2),
                        help="run every ring and block deck at this wire factor (default: the corner's)")
    parser.add_argument("--out", help="run folder (default: signoff's, else build/model/CORNER)")
    args = parser.parse_args(argv)
    if args.workers < 1:
        parser.error("--workers must be at least 1")
    if args.wire and args.wire != 1 and (args.loop or args.plot):
        parser.error("--loop and --plot run at the corner's own wire only")

    began = time.time()
    try:
        setting = spice.setting(args.corner or (None if os.environ.get("SIGNOFF_HEADER") else "tt"))
        if args.wire:
            setting = setting.with_params(wire=args.wire)
        folder = Path(args.out or setting.run_folder("model")).resolve()
        folder.mkdir(parents=True, exist_ok=True)
        if args.plot and setting.corner != "tt":
            raise BenchError("the phase-noise plot is drawn at tt only")

        circuits = None
        if args.write_blocks:
            from model.dice import circuit_digest
            circuits = circuit_digest()
        data, done = measure(setting, folder, args.workers)
        blocks_path = folder / "blocks.json"
        blocks_path.write_text(json.dumps(data, indent=1) + "\n")
        (folder / "jobs.json").write_text(json.dumps(done, indent=1, default=float))
        cpu = job_cpu(done)
        for name, seconds in cpu.items():
            log(f"job {name}: {seconds:.1f} CPU seconds")
        if args.write_blocks:
            write_case(data, args.write_blocks, setting.corner, circuits)
        if args.write_fit:
            write_fit(data, args.write_fit, setting.corner)
        log(f"block figures in {blocks_path}")
        if args.blocks_only:
            print(f"cpu_min = {cpu_seconds() / 60:.2f}")
            return 0

        blocks, figures, cold = run_model(blocks_path, folder)
        if setting.corner == "tt":
            log(f"phase-noise plot in {write_plot(blocks, folder, args.plot)}")
        if args.loop:
            log(f"loop bench from band {cold.band}, trim {cold.trim}, icp {cold.icp}")
            loop_figures, loop_record = run_loop(setting, blocks, cold, folder / "loop", args.workers)
    except (BenchError, spice.SimulationError, OSError) as error:
        print(f"model: {error}", file=sys.stderr)
        print(f"cpu_min = {cpu_seconds() / 60:.2f}")
        return 1

    record = {"corner": setting.corner, "wire": data["wire"], "figures": figures,
              "coldstart": {"band": cold.band, "trim": cold.trim, "icp": cold.icp},
              "job_cpu_s": cpu, "wall_s": time.time() - began}
    (folder / "model.json").write_text(json.dumps(record, indent=1, default=float) + "\n")
    if args.loop:
        # An unbracketed figure is left out and named, so that its row finds no value and fails,
        # while the figures that the runs do give still stand.
        absent = [name for name in LOOP_FIGURES if loop_figures[name] is None]
        for name in LOOP_FIGURES:
            if name not in absent:
                print(f"{name} = {loop_figures[name]:.6g}")
        for name in absent:
            reason = loop_record.get("missing", {}).get(name) or "no reason recorded"
            print(f"model: loop.{name} is missing: {reason}", file=sys.stderr)
    else:
        for name in MODEL_FIGURES:
            print(f"{name} = {figures[name]:.6g}")
    print(f"cpu_min = {cpu_seconds() / 60:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
