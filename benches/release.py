#!/usr/bin/env python3
"""Release bench: div_rst from a flip-flop on the logic's clock, placed from 260 ps before to
260 ps after a ref_pfd edge, releases the divider and the pfd behind the real reference buffer,
with the ring 5 % fast and 5 % slow."""

import argparse
import json
import re
import resource
import sys
from concurrent.futures import ThreadPoolExecutor
from dataclasses import asdict
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from dectile import loopdeck, measure, release, spice  # noqa: E402

CELLS = ["refbuf", "release", "trim", "divider", "pfd", "signdet", "cp"]
RATIO = 16
T_REF = 4e-9
RINGS = {"fast": 1.05, "slow": 0.95}
# both ends of the sweep and its middle, one ring each, to keep a corner within 5 CPU minutes
CI_RUNS = (("fast", -260e-12), ("slow", 0.0), ("fast", 260e-12))
SWEEP_OFFSETS = tuple(k * 26e-12 for k in range(-10, 11))

# the clock tree's stage resistance for the calibration, and the offsets it must reach
CALIBRATION = (10e3, 13e3, 16e3, 19e3)
FIT_TOLERANCE = 3e-12

# the reference rises at 2.3, 6.3 and 10.3 ns, div_rst falls near the first of these edges and
# the release follows the second. A rising tap edge at 6.45 ns puts a dclk edge close to ref_pfd
# there, as in lock.
RING_EDGE = 6.45e-9
EDGE = 15e-12
ASSERT_AT = 11.0e-9
STOP = 11.3e-9

FLOP = "DFFASRHQNx1_ASAP7_75t_R"
LIBRARY = Path("asap7") / "netlist" / "asap7sc7p5t_28_R.cdl"
COLUMNS = ["ref_pfd", "refck", "clk", "div_rst", "rst", "dclk", "div", "up", "dn"]


class BenchError(RuntimeError):
    pass


def log(message):
    print(f"release: {message}", file=sys.stderr, flush=True)


def kit_flop():
    """The kit's flip-flop with set and reset, its devices renamed to the N prefix that the
    BSIM-CMG models need, and its drawn widths left out."""
    path = spice.pdk_root() / LIBRARY
    if not path.is_file():
        raise BenchError(f"the kit's cell netlist is missing at {path}")
    text = path.read_text()
    match = re.search(rf"^\.SUBCKT {FLOP}\b.*?^\.ENDS", text, re.MULTILINE | re.DOTALL | re.IGNORECASE)
    if not match:
        raise BenchError(f"{path} holds no {FLOP}")
    lines = []
    for line in match.group(0).splitlines():
        if line[:1].upper() == "M":
            line = "N" + re.sub(r"\s[wW]=\S+", "", line)
        lines.append(line)
    return "\n".join(lines)


def trim_code(netlist):
    """The trim's code ports at mid code: the highest bit alone, as the replica holds it."""
    match = re.search(r"^\.subckt\s+trim\s+(.*)$", netlist, re.MULTILINE | re.IGNORECASE)
    if not match:
        raise BenchError("the netlist holds no trim")
    ports = match.group(1).split()
    bits = [port for port in ports if re.fullmatch(r"trim\d+", port)]
    if not bits or ports[1:1 + len(bits)] != bits:
        raise BenchError(f"unexpected trim ports {' '.join(ports)}")
    return " ".join(["vdd"] + ["0"] * (len(bits) - 1))


def cells(setting):
    return setting.netlist + "\n" + kit_flop()


def fit_latency(resistances, offsets):
    """The stage resistance that gives a wanted offset, from a parabola through the calibration
    runs. An offset outside the calibrated span raises."""
    offsets = np.asarray(offsets, dtype=float)
    if offsets.shape != (len(resistances),) or not np.all(np.isfinite(offsets)):
        raise BenchError(f"calibration offsets {offsets} do not match the resistances")
    if np.any(np.diff(offsets) <= 0):
        raise BenchError(f"the offset does not grow with the latency ({offsets * 1e12} ps)")
    fit = np.polyfit(resistances, offsets, 2)
    grid = np.linspace(resistances[0], resistances[-1], 2001)
    values = np.polyval(fit, grid)
    if np.any(np.diff(values) <= 0):
        raise BenchError("the fitted offset is not monotonic in the resistance")

    def resistance(offset):
        if not values[0] <= offset <= values[-1]:
            raise BenchError(f"an offset of {offset * 1e12:+.0f} ps lies outside the calibrated "
                             f"{values[0] * 1e12:+.0f} to {values[-1] * 1e12:+.0f} ps")
        return float(np.interp(offset, values, grid))

    return resistance


def calibrate(setting, folder):
    """Offset of the fall of div_rst from the nearest ref_pfd edge at each calibration resistance,
    and the resistance that gives each wanted offset."""
    deck = loopdeck.fill("release_latency.sp", setting, cells=cells(setting), flop=FLOP,
                         first=CALIBRATION[0], values=" ".join(f"{r:.0f}" for r in CALIBRATION),
                         half=setting.vdd / 2)
    result, cpu = loopdeck.run(deck, folder, "latency")
    offsets = [result.figures.get(f"offset_{r:.0f}") for r in CALIBRATION]
    if any(value is None for value in offsets):
        raise BenchError(f"{folder}: the latency runs gave {offsets}")
    log("latency calibration: " + ", ".join(f"{r / 1e3:.0f} kohm {o:+.1f} ps"
                                           for r, o in zip(CALIBRATION, offsets)))
    return fit_latency(CALIBRATION, np.array(offsets) * 1e-12), cpu


def ring_fields(factor):
    period = T_REF / RATIO / factor
    return {"ring_period": period, "ring_high": period / 2 - EDGE,
            "ring_delay": RING_EDGE % period - EDGE / 2}


def one_run(setting, folder, ring, offset, resistance):
    fields = dict(cells=cells(setting), flop=FLOP, rlat=resistance, trim_code=trim_code(setting.netlist),
                  assert_at=ASSERT_AT, assert_end=ASSERT_AT + EDGE, stop=STOP, **ring_fields(RINGS[ring]))
    deck = loopdeck.fill("release.sp", setting, **fields)
    _, cpu = loopdeck.run(deck, folder, "release")
    data = spice.read_wrdata(Path(folder) / "release.dat", COLUMNS)
    result = release.measure(data, setting.vdd, RATIO, T_REF)
    if abs(result.offset - offset) > FIT_TOLERANCE:
        result.problems.append(f"div_rst falls {result.offset * 1e12:+.1f} ps from ref_pfd, "
                               f"{offset * 1e12:+.0f} ps wanted")
    return result, cpu


def name_of(ring, offset):
    return f"{ring}_{'m' if offset < 0 else 'p'}{abs(offset) * 1e12:03.0f}"


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--corner", help="run standalone at this corner (default: signoff's corner, else tt)")
    parser.add_argument("--sweep", action="store_true", help="every 26 ps from -260 to +260 ps, not only both ends and the middle")
    parser.add_argument("--temp", type=float, help="temperature in C, in place of the corner's")
    parser.add_argument("--vdd", type=float, help="supply in V, in place of the corner's")
    parser.add_argument("--set", action="append", default=[], metavar="PARAM=VALUE",
                        help="a corner parameter in place of the corner's (rfac, cfac, wire)")
    parser.add_argument("--workers", type=int, default=2)
    parser.add_argument("--out", help="run folder (default: signoff's, else build/release/CORNER)")
    args = parser.parse_args(argv)
    if args.workers < 1:
        parser.error("--workers must be at least 1")

    try:
        overrides = {key: float(value) for key, value in (item.split("=", 1) for item in args.set)}
    except ValueError:
        parser.error("--set takes PARAM=VALUE with a number")
    try:
        standalone = args.corner or args.temp is not None or args.vdd is not None or overrides
        setting = spice.setting((args.corner or "tt") if standalone else None, CELLS,
                                temp=args.temp, vdd=args.vdd, **overrides)
    except spice.SimulationError as error:
        print(f"release: {error}", file=sys.stderr)
        return 1
    folder = Path(args.out) if args.out else setting.run_folder("release")
    runs = [(ring, offset) for offset in SWEEP_OFFSETS for ring in RINGS] if args.sweep else CI_RUNS

    results = {}
    try:
        resistance, _ = calibrate(setting, folder / "latency")
        plan = [(ring, offset, resistance(offset)) for ring, offset in runs]

        def go(item):
            ring, offset, value = item
            name = name_of(ring, offset)
            result, cpu = one_run(setting, folder / name, ring, offset, value)
            state = "ok" if result.ok else "; ".join(result.problems)
            log(f"{name}: div_rst {result.offset * 1e12:+.1f} ps, release {result.delay * 1e12:.1f} ps after "
                f"edge {result.follows:+d}, {result.count} dclk edges, lead {result.lead * 1e12:+.1f} ps, "
                f"assertion {result.assert_delay * 1e12:.1f} ps, {cpu / 60:.2f} CPU min: {state}")
            return name, result

        with ThreadPoolExecutor(max_workers=args.workers) as pool:
            results = dict(pool.map(go, plan))
        figures = release.summary(list(results.values()))
    except (BenchError, spice.SimulationError, measure.MeasurementError, OSError) as error:
        print(f"release: {error}", file=sys.stderr)
        return 1

    own = resource.getrusage(resource.RUSAGE_SELF)
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    cpu = (own.ru_utime + own.ru_stime + children.ru_utime + children.ru_stime) / 60
    record = {"corner": setting.corner, "temp": setting.temp, "vdd": setting.vdd, "params": setting.params,
              "figures": figures, "cpu_min": cpu, "runs": {name: asdict(result) for name, result in results.items()}}
    (folder / "release.json").write_text(json.dumps(record, indent=1, default=float))
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    print(f"cpu_min = {cpu:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
