#!/usr/bin/env python3
"""Ring bench: every band of the vco at both ends of the control range, at wire 1 and wire 2."""

import argparse
import csv
import resource
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from dectile import ringdeck, spice, tuning  # noqa: E402
from dectile.measure import MeasurementError  # noqa: E402

WIRES = (1, 2)
TARGET_GHZ = 4.0
MAX_WORKERS = 2


def simulate(setting, folder, wire, end):
    table = ringdeck.band_table(setting, folder, wire, end)
    return {"frequency": table["frequency"] / 1e9, "vctrl": table["vctrl"], "cpu_s": table["cpu_s"]}


def figures_of(results):
    figures = {}
    for wire in WIRES:
        low = results[(wire, "low")]["frequency"]
        high = results[(wire, "high")]["frequency"]
        suffix = "" if wire == 1 else f"_wire{wire}"
        figures[f"fmin{suffix}_ghz"] = low[0]
        figures[f"fmax{suffix}_ghz"] = high[-1]
        figures[f"overlap{suffix}"] = tuning.overlap(low, high)

    low = results[(1, "low")]["frequency"]
    high = results[(1, "high")]["frequency"]
    figures["fband1_low_ghz"] = low[1]
    figures["fband30_high_ghz"] = high[30]

    bands = {}
    for wire in WIRES:
        low, high = results[(wire, "low")], results[(wire, "high")]
        band = tuning.search_band(low["frequency"], high["frequency"], TARGET_GHZ)
        suffix = "" if wire == 1 else f"_wire{wire}"
        figures[f"kvco{suffix}_ghz_per_v"] = tuning.kvco(low["frequency"], high["frequency"], low["vctrl"],
                                                        high["vctrl"], band)
        bands[wire] = band
    return figures, bands


def write_table(path, corner, results):
    with open(path, "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["corner", "wire", "band", "vctrl_low_v", "vctrl_high_v", "f_low_ghz", "f_high_ghz"])
        for wire in WIRES:
            low, high = results[(wire, "low")], results[(wire, "high")]
            for band in range(ringdeck.BANDS):
                writer.writerow([corner, wire, band, f"{low['vctrl']:.4f}", f"{high['vctrl']:.4f}",
                                 f"{low['frequency'][band]:.5f}", f"{high['frequency'][band]:.5f}"])


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", help="run standalone at this corner (default: signoff's corner, else tt)")
    parser.add_argument("--workers", type=int, default=MAX_WORKERS,
                        help=f"ngspice processes at once, at most {MAX_WORKERS}")
    args = parser.parse_args(argv)
    if not 1 <= args.workers <= MAX_WORKERS:
        parser.error(f"--workers must be 1 to {MAX_WORKERS}")

    try:
        setting = spice.setting(args.corner, ["vco", "bias", "trim", "outbuf", "raswitch"])
    except spice.SimulationError as error:
        print(f"ring: {error}", file=sys.stderr)
        return 1
    root = setting.run_folder("ring")

    jobs = [(wire, end) for wire in WIRES for end in ringdeck.ENDS]
    results, failures = {}, []
    with ThreadPoolExecutor(max_workers=args.workers) as pool:
        futures = {job: pool.submit(simulate, setting, root / f"wire{job[0]}_{job[1]}", *job) for job in jobs}
        for job, future in futures.items():
            try:
                results[job] = future.result()
            except (spice.SimulationError, ringdeck.RingError, OSError, ValueError) as error:
                failures.append(f"wire {job[0]}, vctrl {job[1]}: {error}")
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    cpu = usage.ru_utime + usage.ru_stime
    for job in jobs:
        if job in results:
            print(f"ring: wire {job[0]}, vctrl {job[1]}: {results[job]['cpu_s']:.0f} s cpu", file=sys.stderr)
    print(f"cpu_min = {cpu / 60:.2f}")
    for failure in failures:
        print(f"ring: {failure}", file=sys.stderr)
    if failures:
        return 1

    try:
        figures, bands = figures_of(results)
    except MeasurementError as error:
        print(f"ring: {error}", file=sys.stderr)
        return 1
    write_table(root / "tuning.csv", setting.corner, results)

    for name in ["fmin_ghz", "fmax_ghz", "overlap", "fmin_wire2_ghz", "fmax_wire2_ghz", "overlap_wire2",
                 "fband1_low_ghz", "fband30_high_ghz", "kvco_ghz_per_v", "kvco_wire2_ghz_per_v"]:
        print(f"{name} = {figures[name]:.4f}")
    for wire, band in bands.items():
        print(f"ring: at wire {wire} the search picks band {band} for {TARGET_GHZ} GHz", file=sys.stderr)
    return 0


if __name__ == "__main__":
    sys.exit(main())
