"""The icp table: pump current code by ratio and band found, with its own code for acquisition.

    python3 -m model.icp model/fit/tt.json model/fit/ss.json model/fit/ff.json

fits both tables to the block figures of the corners given and writes rtl/icp_table.svh.
The model reads its codes back from that file, so the model and the logic use one table.
"""

import argparse
import math
import re
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from model import loop, plant
from model.blocks import BANDS, CODES, Blocks, ModelError

ROOT = Path(__file__).resolve().parent.parent
TABLE = ROOT / "rtl" / "icp_table.svh"

TARGET_HZ = 5.5e6
BANDWIDTH_HZ = (3.5e6, 9e6)
PHASE_MARGIN_DEG = 60.0
ACQ_DAMPING = 0.7
ACQ_PHASE_MARGIN_DEG = 45.0

FIT_FIGURES = ("t_ref", "vdd", "ring.vctrl_low", "ring.vctrl_high", "ring.f_low", "ring.f_high",
               "realign.n16.beta", "realign.n8.beta", "cp.i_cp", "lpf.r", "lpf.r_acq", "lpf.c1", "lpf.c2",
               "vhold.levels")

FUNCTIONS = {"normal": "icp_lookup", "acquisition": "icp_acq_lookup"}


def damping(point):
    """Damping of the conventional loop, zeta = (R C1 / 2) sqrt(I_cp K_vco / (N (C1 + C2)))."""
    return point.r * point.c1 / 2 * math.sqrt(point.i_cp * point.kvco / (point.ratio * (point.c1 + point.c2)))


@dataclass
class Choice:
    code: int
    bandwidth_hz: float
    phase_margin_deg: float
    damping: float = math.nan


def _realigned(blocks, ratio, band, code):
    point = loop.operating(blocks, ratio, code, band=band)
    return loop.margins(point)


def _acquiring(blocks, ratio, band, code):
    point = loop.operating(blocks, ratio, code, realign=False, acq=True, band=band)
    return loop.margins(point, sampled=True), damping(point)


def fit_normal(corners, ratio, band):
    """The code that brings the bandwidth closest to the target in log at whichever corner of
    the cell misses it most, with at least PHASE_MARGIN_DEG at every one."""
    best = None
    for code in range(CODES):
        try:
            results = [_realigned(blocks, ratio, band, code) for blocks in corners]
        except ModelError:
            continue
        if min(result.phase_margin_deg for result in results) < PHASE_MARGIN_DEG:
            continue
        miss = max(abs(math.log(result.bandwidth_hz / TARGET_HZ)) for result in results)
        if best is None or miss < best[0]:
            best = (miss, Choice(code, min(r.bandwidth_hz for r in results),
                                 min(r.phase_margin_deg for r in results)))
    if best is None:
        raise ModelError(f"no icp code gives {PHASE_MARGIN_DEG:g} degrees at N = {ratio}, band {band}")
    return best[1]


def fit_acquisition(corners, ratio, band, ceiling):
    """Below the normal code, the code with the best worst phase margin (sampled loop) among
    those damped by at least ACQ_DAMPING at every corner that uses the cell."""
    best = None
    for code in range(ceiling + 1):
        try:
            results = [_acquiring(blocks, ratio, band, code) for blocks in corners]
        except ModelError:
            continue
        worst_damping = min(result[1] for result in results)
        worst_margin = min(result[0].phase_margin_deg for result in results)
        if worst_damping < ACQ_DAMPING:
            continue
        if best is None or worst_margin > best.phase_margin_deg:
            best = Choice(code, min(r[0].bandwidth_hz for r in results), worst_margin, worst_damping)
    if best is None:
        raise ModelError(f"no acquisition code reaches a damping of {ACQ_DAMPING} at N = {ratio}, band {band}")
    return best


def _fill(cells):
    """Codes for every band at one ratio: fitted cells, linear in band between them, held beyond."""
    bands = sorted(cells)
    codes = [cells[band] for band in bands]
    return [int(round(float(np.interp(band, bands, codes)))) for band in range(BANDS)]


@dataclass
class Table:
    normal: dict          # ratio -> 32 codes, one a band
    acquisition: dict
    fitted: dict          # (ratio, band) -> (normal Choice, acquisition Choice, corners)

    def code(self, ratio, band, acquisition=False):
        table = self.acquisition if acquisition else self.normal
        if ratio not in table or not 0 <= band < BANDS:
            raise ModelError(f"the icp table has no entry for N = {ratio}, band {band}")
        return table[ratio][band]


def fit(corners):
    """Fit both tables to the block figures of several corners."""
    if not corners:
        raise ModelError("the icp fit needs the block figures of at least one corner")
    users = {}
    for blocks in corners:
        for ratio in plant.RATIOS:
            band = plant.search_band(blocks, ratio / blocks.t_ref)
            users.setdefault((ratio, band), []).append(blocks)
    fitted = {}
    for (ratio, band), group in sorted(users.items()):
        normal = fit_normal(group, ratio, band)
        acquisition = fit_acquisition(group, ratio, band, normal.code)
        fitted[(ratio, band)] = (normal, acquisition, [blocks.corner for blocks in group])
    normal, acquisition = {}, {}
    for ratio in plant.RATIOS:
        cells = {band: choice for (r, band), choice in fitted.items() if r == ratio}
        normal[ratio] = _fill({band: choice[0].code for band, choice in cells.items()})
        acquisition[ratio] = _fill({band: choice[1].code for band, choice in cells.items()})
    return Table(normal, acquisition, fitted)


# rtl/icp_table.svh

def _row(codes):
    return "128'h" + "".join(f"{code:x}" for code in reversed(codes))


def _function_text(name, rows):
    lines = [f"function automatic logic [3:0] {name}(input logic [4:0] ratio, input logic [4:0] band);",
             "  logic [127:0] row;",
             "  case (ratio)"]
    for ratio in plant.RATIOS:
        lines.append(f"    5'd{ratio}: row = {_row(rows[ratio])};")
    lines.append(f"    default: row = {_row(rows[16])};")
    lines += ["  endcase", f"  {name} = row[{{band, 2'b00}} +: 4];", "endfunction", ""]
    return "\n".join(lines)


def render(table, sources):
    """The include file: one function per table, every ratio and band defined."""
    names = " ".join(sources)
    text = [f"// generated by python3 -m model.icp {names}; do not edit",
            "// one hex digit a band, band 31 first; a ratio outside 8 to 16 takes the row of 16",
            ""]
    for kind, name in FUNCTIONS.items():
        rows = table.normal if kind == "normal" else table.acquisition
        text.append(_function_text(name, rows))
    return "\n".join(text)


ROW = re.compile(r"^\s*5'd(\d+):\s*row\s*=\s*128'h([0-9a-fA-F]{32});\s*$")


def read(path=TABLE):
    """Both tables back from the include file."""
    path = Path(path)
    try:
        text = path.read_text()
    except OSError as error:
        raise ModelError(f"icp table {path} cannot be read ({error.strerror})") from None
    tables = {}
    for kind, name in FUNCTIONS.items():
        match = re.search(rf"function automatic logic \[3:0\] {name}\(.*?endfunction", text, re.DOTALL)
        if not match:
            raise ModelError(f"icp table {path} has no function {name}")
        rows = {}
        for line in match.group(0).splitlines():
            row = ROW.match(line)
            if row:
                rows[int(row.group(1))] = [int(digit, 16) for digit in reversed(row.group(2))]
        missing = [ratio for ratio in plant.RATIOS if ratio not in rows]
        if missing:
            raise ModelError(f"icp table {path}: {name} has no row for ratio {missing[0]}")
        tables[kind] = rows
    return Table(tables["normal"], tables["acquisition"], {})


def main(argv=None):
    parser = argparse.ArgumentParser(description="fit the icp table and write rtl/icp_table.svh")
    parser.add_argument("figures", nargs="+", help="block figures of one corner each (JSON)")
    parser.add_argument("--out", default=str(TABLE))
    args = parser.parse_args(argv)
    try:
        corners = [Blocks.load(path, names=FIT_FIGURES) for path in args.figures]
        table = fit(corners)
    except ModelError as error:
        print(f"icp: {error}", file=sys.stderr)
        return 1
    sources = [str(Path(path).resolve().relative_to(ROOT)) if Path(path).resolve().is_relative_to(ROOT)
               else str(path) for path in args.figures]
    Path(args.out).write_text(render(table, sources))
    for (ratio, band), (normal, acquisition, names) in sorted(table.fitted.items()):
        print(f"N = {ratio:2d} band {band:2d} ({'/'.join(names)}): code {normal.code:2d}, "
              f"{normal.bandwidth_hz / 1e6:.2f} MHz, {normal.phase_margin_deg:.1f} deg; "
              f"acquisition code {acquisition.code:2d}, damping {acquisition.damping:.2f}, "
              f"{acquisition.phase_margin_deg:.1f} deg")
    return 0


if __name__ == "__main__":
    sys.exit(main())
