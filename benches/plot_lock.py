#!/usr/bin/env python3
"""Lock transient of the loop bench: the settling run, and the transistor runs against the model's step."""

import argparse
import json
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from dectile import loopdeck, measure, spice  # noqa: E402

RUNS = {"low": "plain, low vctrl", "high": "plain, high vctrl", "step": "5 ps step, high vctrl"}
PNG_LIMIT = 100_000


def cycle_means(data, ref):
    bounds = ref[(ref >= data["time"][0]) & (ref <= data["time"][-1])]
    return np.diff(measure._integral(data["time"], data["v(xdut.vctrl)"], bounds)) / np.diff(bounds)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("run", help="loop bench folder (holds loop.json, settle/ and transistor_*/)")
    parser.add_argument("--png", default=str(spice.ROOT / "doc" / "plots" / "lock.png"))
    args = parser.parse_args(argv)

    run = Path(args.run)
    try:
        record = json.loads((run / "loop.json").read_text())
        settle_folder = "settle_gear" if record["settle"].get("method") == "gear" else "settle"
        data = spice.read_wrdata(run / settle_folder / "settle.dat", list(loopdeck.SAVED))
        transistor = {name: spice.read_wrdata(run / f"transistor_{name}" / "loop.dat", list(loopdeck.SAVED))
                      for name in RUNS}
        vdd = spice.corners()[record["corner"]]["vdd"]
        first = record["settle"]["first_ref"]
        start = record["transistor"]["first_ref"]
    except (OSError, ValueError, KeyError, spice.SimulationError) as error:
        print(f"plot_lock: {error}", file=sys.stderr)
        return 1

    def rising(trace, name, after):
        times = measure.crossings(trace["time"], trace[name], vdd / 2, "rise")
        return times[times > after]

    ref = rising(data, "v(xdut.ref_pfd)", first - loopdeck.T_REF / 2)
    div = rising(data, "v(xdut.div)", 0.7e-9)
    nearest = np.array([div[np.argmin(abs(div - edge))] for edge in ref])
    errors = np.where(abs(nearest - ref) < loopdeck.T_REF / 2, nearest - ref, np.nan)

    figure, axes = plt.subplots(2, 2, figsize=(8, 5.5))
    (top, right), (bottom, corner) = axes
    cycles = np.arange(1, ref.size + 1)
    top.plot(cycles, errors * 1e12, ".-", ms=3)
    top.axhspan(-10, 10, color="0.9")
    top.axvspan(cycles[-1] - 19.5, cycles[-1] + 0.5, color="0.8", alpha=0.5)
    top.set_ylabel("div - ref (ps)")
    top.set_xlabel("reference cycle")
    top.set_title(f"settling run, {record['corner']}, N = 16, band {record['codes']['band']}, "
                  f"trim {record['codes']['trim']}, icp {record['codes']['icp']}", fontsize=8)
    means = cycle_means(data, ref)
    right.plot(np.arange(1, means.size + 1), means * 1e3, ".-", ms=3)
    right.axhline(record["balance_model_v"] * 1e3, color="k", ls="--", lw=0.8, label="model's balance")
    right.set_ylabel("vctrl, mean of each cycle (mV)")
    right.set_xlabel("reference cycle")
    right.set_title("settling run, stand-in ring and divider", fontsize=8)
    right.legend(fontsize=6)

    for name, label in RUNS.items():
        values = record["transistor"]["runs"][name]["errors_ps"]
        bottom.plot(np.arange(1, len(values) + 1), values, ".-", ms=3, label=label)
        edges = rising(transistor[name], "v(xdut.ref_pfd)", start - 0.1e-9)
        levels = cycle_means(transistor[name], edges)
        corner.plot(np.arange(1, levels.size + 1), levels * 1e3, ".-", ms=3, label=label)
    step = record["step"]
    bottom.plot(np.arange(1, len(step["model_ps"]) + 1), step["model_ps"], "k--", lw=0.8,
                label="model step response")
    bottom.plot(np.arange(1, len(step["response_ps"]) + 1), step["response_ps"], "k.-", ms=3, lw=0.8,
                label="step less plain")
    bottom.set_ylabel("div - ref (ps)")
    bottom.set_xlabel("reference cycle")
    bottom.set_title("transistor runs, every block on transistors", fontsize=8)
    bottom.legend(fontsize=6, ncol=2)
    balance = record["transistor"]["balance"]
    if balance:
        corner.axhline(balance["vctrl"] * 1e3, color="k", ls="--", lw=0.8, label="balance")
    corner.set_ylabel("vctrl, mean of each cycle (mV)")
    corner.set_xlabel("reference cycle")
    corner.set_title("transistor runs", fontsize=8)
    corner.legend(fontsize=6)
    figure.tight_layout()
    figure.savefig(args.png, dpi=80)
    size = Path(args.png).stat().st_size
    if size >= PNG_LIMIT:
        print(f"plot_lock: {args.png} is {size} bytes, over {PNG_LIMIT}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
