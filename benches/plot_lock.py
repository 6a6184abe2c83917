#!/usr/bin/env python3
"""Lock transient of a loop run: phase error at the pfd and vctrl, per reference cycle."""

import argparse
import json
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from dectile import loopdeck, measure, spice  # noqa: E402


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("run", help="loop run folder (holds loop.json and loop/loop.dat)")
    parser.add_argument("--png", default=str(spice.ROOT / "doc" / "plots" / "lock.png"))
    args = parser.parse_args(argv)

    run = Path(args.run)
    record = json.loads((run / "loop.json").read_text())
    data = spice.read_wrdata(run / "loop" / "loop.dat", list(loopdeck.SAVED))
    vdd = spice.corners()[record["corner"]]["vdd"]
    start = record["setup"]["first_ref"] - loopdeck.T_REF / 2

    def edges(name):
        times = measure.crossings(data["time"], data[name], vdd / 2, "rise")
        return times[times > start]

    ref, div, out = edges("v(xdut.ref_pfd)"), edges("v(xdut.div)"), edges("v(clkout)")
    errors = measure.locked(ref, div, out, loopdeck.T_REF, 16, cycles=len(ref)).errors

    figure, (top, bottom) = plt.subplots(2, 1, figsize=(6, 4.5), sharex=True)
    top.plot(ref * 1e9, errors * 1e12, ".-")
    top.axhspan(-10, 10, color="0.9")
    top.set_ylabel("div - ref at pfd (ps)")
    bottom.plot(data["time"] * 1e9, data["v(xdut.vctrl)"] * 1e3, lw=0.8)
    bottom.set_ylabel("vctrl (mV)")
    bottom.set_xlabel("time (ns)")
    top.set_title(f"loop bench, {record['corner']}, schematic, wire 1, N = 16, "
                  f"band {record['setup']['band']}, trim {record['setup']['trim']}", fontsize=9)
    figure.tight_layout()
    figure.savefig(args.png, dpi=90)
    return 0


if __name__ == "__main__":
    sys.exit(main())
