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

RUNS = {"low": "plain, low vctrl", "high": "plain, high vctrl", "step": "5 ps step"}


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("run", help="loop bench folder (holds loop.json, settle/ and transistor_*/)")
    parser.add_argument("--png", default=str(spice.ROOT / "doc" / "plots" / "lock.png"))
    args = parser.parse_args(argv)

    run = Path(args.run)
    try:
        record = json.loads((run / "loop.json").read_text())
        data = spice.read_wrdata(run / "settle" / "settle.dat", list(loopdeck.SAVED))
    except (OSError, ValueError, spice.SimulationError) as error:
        print(f"plot_lock: {error}", file=sys.stderr)
        return 1
    vdd = spice.corners()[record["corner"]]["vdd"]
    first = record["settle"]["first_ref"]

    def rising(name, after):
        times = measure.crossings(data["time"], data[name], vdd / 2, "rise")
        return times[times > after]

    ref = rising("v(xdut.ref_pfd)", first - loopdeck.T_REF / 2)
    div = rising("v(xdut.div)", 0.7e-9)
    nearest = np.array([div[np.argmin(abs(div - edge))] for edge in ref])
    errors = np.where(abs(nearest - ref) < loopdeck.T_REF / 2, nearest - ref, np.nan)

    figure, (top, middle, bottom) = plt.subplots(3, 1, figsize=(6, 6.5))
    cycles = np.arange(1, ref.size + 1)
    top.plot(cycles, errors * 1e12, ".-", ms=3)
    top.axhspan(-10, 10, color="0.9")
    top.axvspan(cycles[-1] - 19.5, cycles[-1] + 0.5, color="0.8", alpha=0.5)
    top.set_ylabel("div - ref (ps)")
    top.set_title(f"settling run, {record['corner']}, N = 16, band {record['codes']['band']}, "
                  f"trim {record['codes']['trim']}, stand-in ring and divider", fontsize=8)
    middle.plot((data["time"] - first) / loopdeck.T_REF + 1, data["v(xdut.vctrl)"] * 1e3, lw=0.6)
    middle.set_ylabel("vctrl (mV)")
    middle.set_xlabel("reference cycle")

    for name, label in RUNS.items():
        values = record["transistor"]["runs"][name]["errors_ps"]
        bottom.plot(np.arange(1, len(values) + 1), values, ".-", ms=3, label=label)
    step = record["step"]
    bottom.plot(np.arange(1, len(step["model_ps"]) + 1), step["model_ps"], "k--", lw=0.8,
                label="model step response")
    bottom.plot(np.arange(1, len(step["response_ps"]) + 1), step["response_ps"], "k.-", ms=3, lw=0.8,
                label="step less plain")
    bottom.set_ylabel("div - ref (ps)")
    bottom.set_xlabel("reference cycle of the transistor runs")
    bottom.set_title("transistor runs, every block on transistors, started in lock", fontsize=8)
    bottom.legend(fontsize=6, ncol=2)
    figure.tight_layout()
    figure.savefig(args.png, dpi=80)
    return 0


if __name__ == "__main__":
    sys.exit(main())
