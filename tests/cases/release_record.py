#!/usr/bin/env python3
"""Writes release_record.dat, a release with a known answer in the columns of the release bench's
wrdata file: div_rst falls 100 ps before the ref_pfd edge at 2.5 ns, rst falls 70 ps after the edge
at 6.5 ns, the ring runs at 260 ps with a rising dclk edge at 6.52 ns, the sixteenth dclk edge after
the release comes at 10.68 ns, div follows 10 ps later (190 ps after the edge at 10.5 ns), up and dn
start 25 ps after their edges and both end at 10.755 ns, and rst rises 16 ps after div_rst at 11 ns."""

from pathlib import Path

import numpy as np

VDD = 0.7
EDGE = 10e-12
STOP = 11.3e-9
COLUMNS = ["ref_pfd", "refck", "clk", "div_rst", "rst", "dclk", "div", "up", "dn"]


def wave(start_high, changes):
    """Breakpoints of a signal that toggles at each change (the midpoint of a 10 ps edge)."""
    level = VDD if start_high else 0.0
    points = [(0.0, level)]
    for time in [t for t in changes if t < STOP - EDGE]:
        points += [(time - EDGE / 2, level), (time + EDGE / 2, VDD - level)]
        level = VDD - level
    points.append((STOP, level))
    return points


def clock(first_rise, period, high, start_high=False):
    changes = []
    rise = first_rise
    while rise < STOP:
        changes += [rise, rise + high]
        rise += period
    return [time for time in changes if EDGE < time < STOP - EDGE], start_high


def signals():
    ref = [0.5e-9] + [t for k in range(3) for t in (2.5e-9 + 4e-9 * k, 4.5e-9 + 4e-9 * k)]
    dclk_changes, _ = clock(6.52e-9 - 25 * 0.26e-9, 0.26e-9, 0.13e-9)
    return {
        "ref_pfd": wave(True, ref),
        "refck": wave(True, [t - 0.21e-9 for t in ref]),
        "clk": wave(False, [2.35e-9, 4.4e-9, 6.35e-9, 8.4e-9, 10.35e-9]),
        "div_rst": wave(True, [2.4e-9, 11.0e-9]),
        "rst": wave(True, [6.57e-9, 11.016e-9]),
        "dclk": wave(False, dclk_changes),
        "div": wave(False, [10.69e-9, 10.82e-9]),
        "up": wave(False, [10.525e-9, 10.755e-9]),
        "dn": wave(False, [10.715e-9, 10.755e-9]),
    }


def main():
    waves = signals()
    times = np.unique(np.concatenate([[t for t, _ in points] for points in waves.values()]))
    rows = [times]
    for name in COLUMNS:
        t, v = np.array(waves[name]).T
        rows += [times, np.interp(times, t, v)]
    path = Path(__file__).with_suffix(".dat")
    header = "written by tests/cases/release_record.py, a release with a known answer"
    np.savetxt(path, np.column_stack(rows[1:]), fmt="%.12e", header=header)


if __name__ == "__main__":
    main()
