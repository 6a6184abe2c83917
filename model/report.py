"""The model's figures for one corner, and its phase-noise plot.

    python3 -m model.report FIGURES.json [--plot noise.png]
"""

import argparse
import sys

from model import icp, loop, noise, plant
from model.blocks import Blocks, ModelError


def points(blocks, ratio, table=None):
    """The loop at a ratio with realignment on (normal code) and off (acq high, acquisition code)."""
    table = icp.read() if table is None else table
    band = plant.search_band(blocks, ratio / blocks.t_ref)
    normal = loop.operating(blocks, ratio, table.code(ratio, band), band=band)
    acquiring = loop.operating(blocks, ratio, table.code(ratio, band, acquisition=True), realign=False,
                               acq=True, band=band)
    return normal, acquiring


def figures(blocks, table=None):
    """Every model figure of one corner that the model computes itself."""
    table = icp.read() if table is None else table
    result = {}
    budgets = {}
    for ratio in loop.RATIOS:
        normal, acquiring = points(blocks, ratio, table)
        on = loop.margins(normal)
        off = loop.margins(acquiring)
        off_sampled = loop.margins(acquiring, sampled=True)
        result[f"bw_n{ratio}_mhz"] = on.bandwidth_hz / 1e6
        result[f"pm_n{ratio}_deg"] = on.phase_margin_deg
        result[f"bw_off_n{ratio}_mhz"] = off.bandwidth_hz / 1e6
        result[f"pm_off_n{ratio}_deg"] = off.phase_margin_deg
        result[f"pm_off_sampled_n{ratio}_deg"] = off_sampled.phase_margin_deg
        result[f"damping_off_n{ratio}"] = icp.damping(acquiring)
        result[f"band_n{ratio}"] = normal.band
        result[f"icp_n{ratio}"] = normal.icp
        result[f"icp_acq_n{ratio}"] = acquiring.icp
        result[f"kvco_n{ratio}_ghz_per_v"] = normal.kvco / 1e9
        if ratio == 16:
            budgets["on"] = noise.budget(blocks, normal)
            budgets["off"] = noise.budget(blocks, acquiring)
    result["jitter_ps"] = budgets["on"].total_s * 1e12
    result["jitter_off_ps"] = budgets["off"].total_s * 1e12
    for name, value in budgets["on"].jitter_s.items():
        result[f"jitter_{name.replace(' ', '_')}_ps"] = value * 1e12
    result["beta"] = float(blocks.realign.n16.beta)
    result["beta_wire2"] = float(blocks.realign.beta_wire2)
    return result


def plot(blocks, path, table=None):
    """Output phase noise at N = 16 by source, realignment on, with the total off for comparison."""
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    normal, acquiring = points(blocks, 16, table)
    on = noise.budget(blocks, normal)
    off = noise.budget(blocks, acquiring)
    figure, axes = plt.subplots(figsize=(7, 4.5))
    for name in noise.SOURCES:
        axes.semilogx(on.frequency, on.dbc_hz(name), label=name)
    axes.semilogx(on.frequency, on.dbc_hz(), "k", linewidth=2, label=f"total, {on.total_s * 1e12:.2f} ps rms")
    axes.semilogx(off.frequency, off.dbc_hz(), "k--", label=f"realignment off, {off.total_s * 1e12:.2f} ps rms")
    axes.set_xlabel("offset from 4 GHz (Hz)")
    axes.set_ylabel("phase noise (dBc/Hz)")
    axes.set_title(f"model estimate at {blocks.corner}, from simulated sensitivities and device noise")
    axes.grid(True, which="both", alpha=0.3)
    axes.legend(fontsize=8)
    figure.tight_layout()
    figure.savefig(path, dpi=120)
    plt.close(figure)


def main(argv=None):
    parser = argparse.ArgumentParser(description="model figures of one corner")
    parser.add_argument("figures", help="block figures (JSON)")
    parser.add_argument("--plot", help="write the phase-noise plot to this file")
    args = parser.parse_args(argv)
    try:
        blocks = Blocks.load(args.figures)
        result = figures(blocks)
        if args.plot:
            plot(blocks, args.plot)
    except ModelError as error:
        print(f"model: {error}", file=sys.stderr)
        return 1
    for name, value in result.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
