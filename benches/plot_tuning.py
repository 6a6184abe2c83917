#!/usr/bin/env python3
"""Tuning plot of the ring bench: every band from the low to the high end of vctrl, one panel a corner."""

import argparse
import csv
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from dectile import spice  # noqa: E402

ORDER = ["ss", "tt", "ff"]
COLUMNS = {"corner", "wire", "band", "vctrl_low_v", "vctrl_high_v", "f_low_ghz", "f_high_ghz"}


def read_table(path):
    path = Path(path)
    if path.is_dir():
        path = path / "tuning.csv"
    with open(path, newline="") as handle:
        rows = list(csv.DictReader(handle))
    if not rows or not COLUMNS <= set(rows[0]):
        raise ValueError(f"{path}: not a ring bench table")
    return rows


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("runs", nargs="+", help="ring run folders or their tuning.csv files")
    parser.add_argument("--wire", type=int, default=1)
    parser.add_argument("--png", default=str(spice.ROOT / "doc" / "plots" / "tuning.png"))
    args = parser.parse_args(argv)

    bands = {}
    try:
        for run in args.runs:
            for row in read_table(run):
                if int(row["wire"]) != args.wire:
                    continue
                line = ([float(row["vctrl_low_v"]), float(row["vctrl_high_v"])],
                        [float(row["f_low_ghz"]), float(row["f_high_ghz"])])
                bands.setdefault(row["corner"], {})[int(row["band"])] = line
    except (OSError, ValueError, KeyError) as error:
        print(f"plot_tuning: {error}", file=sys.stderr)
        return 1
    incomplete = [corner for corner, lines in bands.items() if sorted(lines) != list(range(32))]
    if not bands or incomplete:
        print(f"plot_tuning: no complete set of 32 bands for {', '.join(incomplete) or 'any corner'}",
              file=sys.stderr)
        return 1

    corners = sorted(bands, key=lambda name: ORDER.index(name) if name in ORDER else len(ORDER))
    figure, axes = plt.subplots(1, len(corners), figsize=(2.6 * len(corners) + 0.6, 3.4),
                                sharey=True, squeeze=False)
    for axis, corner in zip(axes[0], corners):
        for band, (vctrl, frequency) in sorted(bands[corner].items()):
            axis.plot(vctrl, frequency, lw=0.8, color=plt.cm.viridis(band / 31))
        for limit in (2.0, 4.0):
            axis.axhline(limit, color="0.5", lw=0.6, ls="--")
        axis.set_title(corner)
        axis.set_xlabel("vctrl (V)")
    axes[0][0].set_ylabel("ring frequency (GHz)")
    figure.suptitle(f"ring bench, schematic, wire {args.wire}: bands 0 to 31, ends of the control range",
                    fontsize=9)
    figure.tight_layout()
    Path(args.png).parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(args.png, dpi=90)
    print(f"plot_tuning: wrote {args.png}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
