#!/usr/bin/env python3
"""Tuning plot of the ring bench: every band from the low to the high end of vctrl, one panel a corner."""

import argparse
import csv
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
from PIL import Image  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from dectile import spice  # noqa: E402

ORDER = ["ss", "tt", "ff"]
WIRES = (1, 2)
STYLE = {1: {"ls": "-", "alpha": 1.0}, 2: {"ls": "--", "alpha": 0.55}}
PNG_LIMIT = 100_000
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
    parser.add_argument("--wire", type=int, action="append", choices=WIRES,
                        help="draw only this wire (repeatable; default: both)")
    parser.add_argument("--png", default=str(spice.ROOT / "doc" / "plots" / "tuning.png"))
    args = parser.parse_args(argv)

    wires = tuple(sorted(set(args.wire or WIRES)))

    bands = {}
    try:
        for run in args.runs:
            for row in read_table(run):
                wire = int(row["wire"])
                if wire not in wires:
                    continue
                line = ([float(row["vctrl_low_v"]), float(row["vctrl_high_v"])],
                        [float(row["f_low_ghz"]), float(row["f_high_ghz"])])
                bands.setdefault(row["corner"], {}).setdefault(wire, {})[int(row["band"])] = line
    except (OSError, ValueError, KeyError) as error:
        print(f"plot_tuning: {error}", file=sys.stderr)
        return 1
    incomplete = [f"{corner} wire {wire}" for corner, by_wire in bands.items() for wire in wires
                  if sorted(by_wire.get(wire, {})) != list(range(32))]
    if not bands or incomplete:
        print(f"plot_tuning: no complete set of 32 bands for {', '.join(incomplete) or 'any corner'}",
              file=sys.stderr)
        return 1

    corners = sorted(bands, key=lambda name: ORDER.index(name) if name in ORDER else len(ORDER))
    figure, axes = plt.subplots(1, len(corners), figsize=(2.6 * len(corners) + 0.6, 3.4),
                                sharey=True, squeeze=False)
    for axis, corner in zip(axes[0], corners):
        for wire in wires:
            for band, (vctrl, frequency) in sorted(bands[corner][wire].items()):
                axis.plot(vctrl, frequency, lw=0.8, color=plt.cm.viridis(band / 31), **STYLE[wire])
        for limit in (2.0, 4.0):
            axis.axhline(limit, color="0.5", lw=0.6, ls="--")
        axis.set_title(corner)
        axis.set_xlabel("vctrl (V)")
    axes[0][0].set_ylabel("ring frequency (GHz)")
    if len(wires) > 1:
        handles = [plt.Line2D([], [], color="0.3", lw=0.8, **STYLE[wire]) for wire in wires]
        axes[0][0].legend(handles, [f"wire {wire}" for wire in wires], fontsize=7, loc="upper left")
    shown = " and ".join(str(wire) for wire in wires)
    figure.suptitle(f"ring bench, schematic, wire {shown}: every band at both ends of vctrl",
                    fontsize=9)
    figure.tight_layout()
    Path(args.png).parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(args.png, dpi=90)
    plt.close(figure)

    # two wires of 32 dashed and solid lines each take a full-colour PNG well past its budget
    with Image.open(args.png) as image:
        image.convert("RGB").quantize(colors=64).save(args.png, optimize=True)
    size = Path(args.png).stat().st_size
    if size >= PNG_LIMIT:
        print(f"plot_tuning: {args.png} is {size} bytes, over {PNG_LIMIT}", file=sys.stderr)
        return 1
    print(f"plot_tuning: wrote {args.png}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
