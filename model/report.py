"""The model's Results table from the fit figures, and the figures and phase-noise plot of one corner.

    python3 -m model.report model/fit/tt.json model/fit/ss.json model/fit/ff.json

prints the Results section of doc/model.rst (the table at N = 8 and 16 and the ranges over every
ratio) from the fit figures of each corner and the committed icp table, rtl/icp_table.svh.

    python3 -m model.report --figures FIGURES.json [--plot noise.png]

prints every model figure of one corner's whole block figures and draws its phase noise.
"""

import argparse
import sys
import textwrap
from dataclasses import dataclass
from pathlib import Path

from model import icp, loop, noise, plant
from model.blocks import CODES, Blocks, ModelError

ROOT = Path(__file__).resolve().parent.parent
COMMAND = "python3 -m model.report"

# the specification's limits (doc/datasheet.rst) and the acquisition loop's aim (model/icp.py)
BANDWIDTH_LIMIT_HZ = (3e6, 10e6)
PHASE_MARGIN_LIMIT_DEG = 50.0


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


# the Results table

@dataclass
class Row:
    """One ratio at one corner with the committed codes: realigned at the normal code, and with
    realignment off and acq high at the acquisition code."""

    ratio: int
    corner: str
    normal: loop.Operating
    acquiring: loop.Operating
    realigned: loop.Margins        # L(s)
    acq: loop.Margins              # L(s)
    acq_sampled: loop.Margins      # the cycle model's sampled gain
    damping: float


def load_fit(path):
    """The fit figures (model.icp.FIT_FIGURES) of one corner; any error names the file."""
    try:
        return Blocks.load(path, names=icp.FIT_FIGURES)
    except ModelError as error:
        message = str(error)
        if str(path) in message:
            raise
        raise ModelError(f"block figures {path}: {message}") from None


def row(blocks, ratio, table):
    """A row of the table, through the fit's own helpers so that it shows what the fit weighed."""
    normal, acquiring = points(blocks, ratio, table)
    realigned = icp._realigned(blocks, ratio, normal.band, normal.icp)
    sampled, zeta = icp._acquiring(blocks, ratio, acquiring.band, acquiring.icp)
    return Row(ratio, blocks.corner, normal, acquiring, realigned, loop.margins(acquiring), sampled, zeta)


def rows(corners, table=None, ratios=plant.RATIOS):
    """Every ratio at every corner, ratio first, corners in the order given."""
    table = icp.read() if table is None else table
    return [row(blocks, ratio, table) for ratio in ratios for blocks in corners]


@dataclass
class Summary:
    bandwidth_hz: tuple
    phase_margin_deg: tuple
    damping: tuple
    acq_sampled_deg: tuple
    misses: list          # (ratio, corner, what) for every row short of a limit or the aim


def _span(values):
    values = list(values)
    return min(values), max(values)


def summary(results):
    misses = []
    for r in results:
        if not BANDWIDTH_LIMIT_HZ[0] <= r.realigned.bandwidth_hz <= BANDWIDTH_LIMIT_HZ[1]:
            misses.append((r.ratio, r.corner, f"bandwidth {r.realigned.bandwidth_hz / 1e6:.2f} MHz, "
                                              f"outside {BANDWIDTH_LIMIT_HZ[0] / 1e6:g} to "
                                              f"{BANDWIDTH_LIMIT_HZ[1] / 1e6:g} MHz"))
        if r.realigned.phase_margin_deg < PHASE_MARGIN_LIMIT_DEG:
            misses.append((r.ratio, r.corner, f"phase margin {r.realigned.phase_margin_deg:.1f}°, "
                                              f"under {PHASE_MARGIN_LIMIT_DEG:g}°"))
        if r.acq_sampled.phase_margin_deg < icp.ACQ_PHASE_MARGIN_DEG:
            misses.append((r.ratio, r.corner, f"acquisition margin {r.acq_sampled.phase_margin_deg:.1f}° "
                                              f"in the sampled loop, under {icp.ACQ_PHASE_MARGIN_DEG:g}°"))
        if r.damping < icp.ACQ_DAMPING:
            misses.append((r.ratio, r.corner, f"acquisition damping {r.damping:.2f}, under {icp.ACQ_DAMPING:g}"))
    return Summary(_span(r.realigned.bandwidth_hz for r in results),
                   _span(r.realigned.phase_margin_deg for r in results),
                   _span(r.damping for r in results),
                   _span(r.acq_sampled.phase_margin_deg for r in results), misses)


HEADER = (("N", ""), ("corner", ""), ("band", ""), ("K_vco", "GHz/V"), ("β", ""), ("code (I_cp)", ""),
          ("bandwidth", "MHz"), ("PM", "deg"), ("acq code", "(I_cp)"), ("acq", "bandwidth"),
          ("acq PM", "deg"), ("ζ", ""))
# the widths of the table as it was first written, widened where a cell needs more
WIDTHS = (5, 6, 4, 5, 5, 13, 10, 5, 13, 10, 6, 5)
ACQ_PM_COLUMN = 10


def _cells(r):
    def code(point):
        return f"{point.icp} ({point.i_cp * 1e6:.1f} μA)"
    return (str(r.ratio), r.corner, str(r.normal.band), f"{r.normal.kvco / 1e9:.3f}", f"{r.normal.beta:.3f}",
            code(r.normal), f"{r.realigned.bandwidth_hz / 1e6:.2f}", f"{r.realigned.phase_margin_deg:.1f}",
            code(r.acquiring), f"{r.acq.bandwidth_hz / 1e6:.1f}", f"{r.acq.phase_margin_deg:.1f}",
            f"{r.damping:.2f}")


def _line(cells, widths):
    return "  ".join(cell.ljust(width) for cell, width in zip(cells, widths)).rstrip()


def table_text(results):
    """The reStructuredText table, with the sampled acquisition margin in parentheses below each row."""
    body = []
    for r in results:
        body.append(_cells(r))
        under = [""] * len(HEADER)
        under[ACQ_PM_COLUMN] = f"({r.acq_sampled.phase_margin_deg:.1f})"
        body.append(tuple(under))
    widths = [max([width, len(top), len(bottom)] + [len(line[i]) for line in body])
              for i, (width, (top, bottom)) in enumerate(zip(WIDTHS, HEADER))]
    rule = "  ".join("=" * width for width in widths)
    lines = [rule, _line([top for top, _ in HEADER], widths), _line([bottom for _, bottom in HEADER], widths), rule]
    lines += [_line(line, widths) for line in body]
    lines.append(rule)
    return "\n".join(lines)


def _wrap(text, width=116):
    return textwrap.fill(text, width, break_long_words=False, break_on_hyphens=False)


def _range(span, digits, unit=""):
    return f"{span[0]:.{digits}f} to {span[1]:.{digits}f}{unit}"


def _names(items):
    names = [item if isinstance(item, str) else item.corner for item in items]
    return ", ".join(names[:-1]) + " and " + names[-1] if len(names) > 1 else names[0]


def render(corners, sources, table=None):
    """The Results text: what generated it, the table at N = 8 and 16, and the ranges over every ratio."""
    table = icp.read() if table is None else table
    command = " ".join([COMMAND] + list(sources))
    shown = rows(corners, table, loop.RATIOS)
    every = rows(corners, table, plant.RATIOS)
    total = summary(every)
    ratios = f"{min(plant.RATIOS)} to {max(plant.RATIOS)}"
    intro = (f"Generated by ``{command}`` from the fit figures it names and the committed table "
             f"(rtl/icp_table.svh). Bandwidth and phase margin come from L(s), and the acquisition margin in "
             f"parentheses from the sampled loop.")
    c2 = _names([f"{float(blocks.lpf.c2) * 1e15:.1f}" for blocks in corners])
    ranges = (f"Over every ratio from {ratios} at {_names(corners)}, the table gives "
              f"{_range([value / 1e6 for value in total.bandwidth_hz], 2, ' MHz')} and "
              f"{_range(total.phase_margin_deg, 1, '°')} with realignment on, and a damping of "
              f"{_range(total.damping, 2)} with {_range(total.acq_sampled_deg, 1, '°')} in the sampled loop at "
              f"the acquisition codes. lpf.c2, the whole vctrl node beside C1, is {c2} fF at {_names(corners)}.")
    if total.misses:
        verdict = "Short of a limit or the aim: " + "; ".join(
            f"N = {ratio} at {corner}, {what}" for ratio, corner, what in total.misses) + "."
    else:
        verdict = (f"Every ratio at every corner meets the bandwidth of {BANDWIDTH_LIMIT_HZ[0] / 1e6:g} to "
                   f"{BANDWIDTH_LIMIT_HZ[1] / 1e6:g} MHz, the phase margin of at least {PHASE_MARGIN_LIMIT_DEG:g}°, "
                   f"and the {icp.ACQ_PHASE_MARGIN_DEG:g}° aimed at in the sampled acquisition loop.")
    top = [f"N = {r.ratio} at {r.corner}" for r in every if r.normal.icp == CODES - 1]
    if top:
        verdict += (f" The normal code is the top one ({CODES - 1}) at {_names(top)}, so the table has no code "
                    f"to spare there.")
    return "\n\n".join([f".. generated by {command}; do not edit", _wrap(intro), table_text(shown),
                         _wrap(ranges + " " + verdict)]) + "\n"


def _source(path):
    resolved = Path(path).resolve()
    return str(resolved.relative_to(ROOT)) if resolved.is_relative_to(ROOT) else str(path)


def main(argv=None):
    parser = argparse.ArgumentParser(description="the model's Results table from the fit figures of each corner, "
                                                 "or with --figures every model figure of one corner")
    parser.add_argument("figures", nargs="+", help="fit figures of one corner each (JSON), or with --figures "
                                                   "the whole block figures of one corner")
    parser.add_argument("--figures", dest="one_corner", action="store_true",
                        help="print every model figure of one corner instead of the table")
    parser.add_argument("--plot", help="with --figures, write the phase-noise plot to this file")
    args = parser.parse_args(argv)
    if args.plot and not args.one_corner:
        parser.error("--plot needs --figures")
    if args.one_corner and len(args.figures) != 1:
        parser.error("--figures takes the block figures of one corner")
    try:
        if not args.one_corner:
            corners = [load_fit(path) for path in args.figures]
            text = render(corners, [_source(path) for path in args.figures])
            print(text, end="")
            return 0
        blocks = Blocks.load(args.figures[0])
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
