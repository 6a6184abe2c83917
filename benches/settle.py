#!/usr/bin/env python3
"""Whole transistor settle: every block on transistors, from the model's balance and a 30 ps
phase error, until the lock criterion holds or a cycle limit."""

import argparse
import importlib.util
import json
import resource
import sys
from dataclasses import replace
from pathlib import Path


sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from dectile import loopdeck, measure, spice  # noqa: E402
from model import cycle  # noqa: E402
from model.blocks import Blocks, ModelError  # noqa: E402

LIMIT = 150
TMAX = 1e-12


def load_bench(name, module):
    # loaded by path, because the benches folder on sys.path would hide the model package
    spec = importlib.util.spec_from_file_location(module, Path(__file__).resolve().parent / name)
    bench = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(bench)
    return bench


model_bench = load_bench("model.py", "model_bench")
loop = model_bench.load_loop()


def model_part(setting, blocks_path, folder, workers):
    """Block figures (unless blocks_path is given) and the codes of the logic's cold start."""
    folder.mkdir(parents=True, exist_ok=True)
    if blocks_path is None:
        data, _ = model_bench.measure(setting, folder, workers)
        blocks_path = folder / "blocks.json"
        blocks_path.write_text(json.dumps(data, indent=1) + "\n")
        print(f"settle: block figures in {blocks_path}", file=sys.stderr)
    _, _, cold = model_bench.run_model(Path(blocks_path), folder)
    print(f"settle: cold start of the logic gives band {cold.band}, trim {cold.trim}, icp {cold.icp}",
          file=sys.stderr)
    return Path(blocks_path), cold.band, cold.trim, cold.icp


def whole_settle(setting, blocks, *, band, trim, icp, vctrl, folder, limit=LIMIT, workers=2):
    folder = Path(folder)
    ledger = loop.Ledger()
    setup = loopdeck.LoopSetup(band=band, trim=trim, icp=icp, vctrl=vctrl, ratio=loop.RATIO)

    # From the rest state alone the whole deck's operating point failed at tt (timestep too small
    # at the reference buffer, with the pfd and the switch window pinned as well). The run therefore
    # starts from the stand-in loop's state, as the loop bench's transistor runs do, with vctrl
    # moved back to the preset and the reference edge PHASE_ERROR ahead of the divider edge.
    settling = loop.settling_run(setting, blocks, setup, folder, workers, ledger)
    state = settling["state"]
    start = loop.takeover(setting, settling)
    ring = loop.ring_alone(setting, setup, vctrl, start["bias_state"], folder / "ring", ledger)

    release = start["release"]
    lead = start["ref_ra"] % (1 / ring["frequency"])
    first_ref = start["first"] - loop.PHASE_ERROR
    run = replace(setup, first_ref=first_ref, release=release, armed=True, tmax=TMAX,
                  state=loop.shifted_state(state, state["vctrl"], vctrl),
                  top_state=loop.ring_state(ring, lead), pinned=True)
    settled = loop.settle(setting, run, folder / "whole", ledger, limit)
    return settled, ledger, {"first_ref": first_ref, "release": release,
                             "stand_in_locked": bool(settling["lock"].locked),
                             "stand_in_cycles": settling["cycles"]}


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--blocks", help="the corner's block figures (JSON); measured here when not given")
    parser.add_argument("--band", type=int, help="band code (default: the logic's cold start)")
    parser.add_argument("--trim", type=int, help="trim code (default: the logic's cold start)")
    parser.add_argument("--icp", type=int, help="icp code (default: the logic's cold start)")
    parser.add_argument("--vctrl", type=float, help="preset vctrl in volts (default: the model's balance)")
    parser.add_argument("--limit", type=int, default=LIMIT, help="cycle limit")
    parser.add_argument("--workers", type=int, default=2, help="ngspice processes at once in the model part")
    parser.add_argument("--out", help="run folder (default build/settle/CORNER)")
    args = parser.parse_args(argv)
    codes = (args.band, args.trim, args.icp)
    if any(code is None for code in codes) and any(code is not None for code in codes):
        parser.error("give all of --band, --trim and --icp, or none")
    if args.workers < 1:
        parser.error("--workers must be at least 1")

    try:
        setting = spice.setting(args.corner)
        folder = Path(args.out or spice.ROOT / "build" / "settle" / setting.corner)
        blocks_path = args.blocks
        if args.band is None:
            blocks_path, band, trim, icp = model_part(setting, blocks_path, folder / "model", args.workers)
        else:
            band, trim, icp = codes
        if blocks_path is None:
            raise loop.BenchError("--blocks is needed with the codes")
        data = json.loads(Path(blocks_path).read_text())
        data.pop("note", None)
        blocks = Blocks.from_dict(data, source=str(blocks_path))
        if blocks.corner != setting.corner:
            raise loop.BenchError(f"{blocks_path} holds figures of {blocks.corner}, not {setting.corner}")
        vctrl = args.vctrl
        if vctrl is None:
            vctrl = cycle.balance(blocks, loop.RATIO, band, trim, icp).vctrl
        settled, ledger, start = whole_settle(setting, blocks, band=band, trim=trim, icp=icp, vctrl=vctrl,
                                              folder=folder, limit=args.limit, workers=args.workers)
    except (loop.BenchError, model_bench.BenchError, ModelError, spice.SimulationError,
            measure.MeasurementError, OSError, json.JSONDecodeError) as error:
        print(f"settle: {error}", file=sys.stderr)
        return 1

    lock = settled["lock"]
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    own = resource.getrusage(resource.RUSAGE_SELF)
    record = {"corner": setting.corner, "codes": {"band": band, "trim": trim, "icp": icp},
              "blocks": str(blocks_path), "vctrl": vctrl, "start": start, "locked": bool(lock.locked), "cycles": settled["cycles"],
              "worst_error_ps": lock.worst_error * 1e12, "period_error": lock.period_error,
              "drift_mv": lock.drift * 1e3, "checks": settled["checks"], "cpu_s": ledger.stages}
    (folder / "settle.json").write_text(json.dumps(record, indent=1, default=float))
    print(f"whole transistor settle at {setting.corner}, N = {loop.RATIO}, band {band}, trim {trim}, "
          f"icp {icp}, from vctrl {vctrl:.4f} V and a {loop.PHASE_ERROR * 1e12:.0f} ps error")
    print(f"locked = {int(lock.locked)}")
    print(f"cycles = {settled['cycles']}")
    print(f"worst_error_ps = {lock.worst_error * 1e12:.3f}")
    print(f"period_error = {lock.period_error:.3e}")
    print(f"drift_mv_per_cycle = {lock.drift * 1e3:.4f}")
    print(f"settle_cpu_min = {settled['cpu'] / 60:.2f}")
    print(f"cpu_min = {(usage.ru_utime + usage.ru_stime + own.ru_utime + own.ru_stime) / 60:.2f}")
    if not lock.locked:
        print(f"settle: no lock after {settled['cycles']} cycles", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
