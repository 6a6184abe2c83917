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

# the clock tree's stage resistance in each chain of the calibration, wide enough for every corner
# and crossing, and how close a run must come to its wanted offset
CALIBRATION = (6e3, 10e3, 14e3, 18e3, 22e3)
FIT_TOLERANCE = 5e-12
LATENCY_STOP = 4.4e-9
# the load of the release block's inputs on div_rst in the calibration
DIV_RST_LOAD = 0.3e-15
STAGES = 9

# The reference rises at 2.3, 6.3 and 10.3 ns, div_rst falls near the first of these edges and
# the release follows the second. There a dclk edge comes DCLK_LEAD ahead of ref_pfd, as in lock
# where div meets ref_pfd, so that the release falls in a dclk high phase.
RELEASE_EDGE = 1
DCLK_LEAD = 10e-12
EDGE = 15e-12
ASSERT_AT = 11.0e-9
STOP = 11.3e-9
# the supply's ramp and the first settling of the reference path are left out of the record
SETTLED = 0.25e-9
# largest time step, and the one for a second try when the refbuf's nodes stall a run at ff
TMAX = 3e-12
TMAX_RETRY = 2e-12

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


def clock_tree(resistances, full):
    """The logic's clock tree: refck drives one root inverter, and the root drives the first stage
    of a chain for every resistance, so that refck and the root carry the same load in the
    calibration and in every run. The chains named in full go on through nine RC stages and an
    inverter to clk0, clk1 and so on."""
    lines = ["* logic clock tree",
             "* refck's falling edge runs through the root, nine RC stages and an inverter, so the",
             "* flip-flop's clock rises about half a period later. The stage resistance sets the latency.",
             ".subckt latency_stage in out vdd vss r=15k",
             "Np mid in vdd vdd pmos_rvt nfin=4 l=20n",
             "Nn mid in vss vss nmos_rvt nfin=4 l=20n",
             "r1 mid out {r}",
             "c1 out vss 15f",
             ".ends latency_stage",
             "Nrp tree refck vdd vdd pmos_rvt nfin=2 l=20n",
             "Nrn tree refck 0 0 nmos_rvt nfin=2 l=20n",
             "cw_tree tree 0 {0.15f*wire}"]
    start = {"refck": 1, "tree": 0}
    for k, value in enumerate(resistances):
        stages = STAGES if k in full else 1
        nets = ["tree"] + [f"chain{k}_{stage}" for stage in range(1, stages + 1)]
        for stage in range(stages):
            lines.append(f"xl{k}_{stage + 1} {nets[stage]} {nets[stage + 1]} vdd 0 latency_stage r={value:.6g}")
            start[nets[stage + 1]] = start[f"xl{k}_{stage + 1}.mid"] = 1 - start[nets[stage]]
        if k in full:
            lines += [f"Nbp{k} clk{k} {nets[-1]} vdd vdd pmos_rvt nfin=4 l=20n",
                      f"Nbn{k} clk{k} {nets[-1]} 0 0 nmos_rvt nfin=4 l=20n"]
            start[f"clk{k}"] = 1 - start[nets[-1]]

    # the transient starts from these levels (uic), the chains' state with refck high
    items = list(start.items())
    for first in range(0, len(items), 8):
        lines.append(".ic " + " ".join(f"v({node})={'{vdd}' if level else 0}" for node, level in items[first:first + 8]))
    return "\n".join(lines)


def fit_latency(resistances, offsets):
    """The stage resistance that gives a wanted offset, from a cubic through the calibration chains.
    An offset outside the calibrated span raises."""
    resistances = np.asarray(resistances, dtype=float)
    offsets = np.asarray(offsets, dtype=float)
    if offsets.shape != resistances.shape or not np.all(np.isfinite(offsets)):
        raise BenchError(f"calibration offsets {offsets} do not match the resistances")
    if np.any(np.diff(offsets) <= 0):
        raise BenchError(f"the offset does not grow with the latency ({offsets * 1e12} ps)")
    fit = np.polyfit(resistances / 1e3, offsets, min(3, resistances.size - 1))
    grid = np.linspace(resistances[0], resistances[-1], 4001)
    values = np.polyval(fit, grid / 1e3)
    if np.any(np.diff(values) <= 0):
        raise BenchError("the fitted offset is not monotonic in the resistance")

    def resistance(offset):
        if not values[0] <= offset <= values[-1]:
            raise BenchError(f"an offset of {offset * 1e12:+.0f} ps lies outside the calibrated "
                             f"{values[0] * 1e12:+.0f} to {values[-1] * 1e12:+.0f} ps")
        return float(np.interp(offset, values, grid))

    return resistance


def calibrate(setting, folder):
    """Offset of the fall of div_rst from the ref_pfd edge for each calibration chain, in one run,
    and the resistance that gives each wanted offset."""
    half = setting.vdd / 2
    count = len(CALIBRATION)
    flops = []
    for k in range(count):
        flops += [f"xflop{k} clk{k} d div_rst{k} reset_n vdd vdd 0 {FLOP}",
                  f"cload{k} div_rst{k} 0 {DIV_RST_LOAD:.3g}",
                  f"cw_div_rst{k} div_rst{k} 0 {{0.15f*wire}}"]
    measures = []
    for k in range(count):
        measures += [f"meas tran t{k} when v(div_rst{k})={half:.6g} fall=1",
                     f"let offset{k} = (t{k} - t_ref)*1e12",
                     f'echo "offset_{k} = $&offset{k}"']
    fields = dict(cells=cells(setting), trim_code=trim_code(setting.netlist),
                  clock_tree=clock_tree(CALIBRATION, range(count)), flops="\n".join(flops),
                  measures="\n".join(measures), stop=LATENCY_STOP, half=half)
    try:
        result, cpu = loopdeck.run(loopdeck.fill("release_latency.sp", setting, tmax=TMAX, **fields), folder, "latency")
    except spice.SimulationError as error:
        if "timestep too small" not in str(error).lower():
            raise
        log(f"the calibration stalled at a {TMAX * 1e12:.0f} ps step, again at {TMAX_RETRY * 1e12:.0f} ps")
        result, cpu = loopdeck.run(loopdeck.fill("release_latency.sp", setting, tmax=TMAX_RETRY, **fields),
                                   folder, "latency")
    offsets = [result.figures.get(f"offset_{k}") for k in range(count)]
    timing = {name: result.figures.get(name) for name in ("ref_edge", "tap_to_dclk")}
    if any(value is None for value in offsets + list(timing.values())):
        raise BenchError(f"{folder}: the latency run gave {offsets} and {timing}")
    log("latency calibration: " + ", ".join(f"{r / 1e3:.0f} kohm {o:+.1f} ps"
                                           for r, o in zip(CALIBRATION, offsets)))
    log(f"ref_pfd rises at {timing['ref_edge'] * 1e9:.4f} ns, tap to dclk {timing['tap_to_dclk'] * 1e12:.1f} ps")
    return fit_latency(CALIBRATION, np.array(offsets) * 1e-12), timing, cpu


def ring_fields(factor, timing):
    """The ring stand-in's period, high time and delay, with a dclk edge DCLK_LEAD ahead of the
    ref_pfd edge that the release follows."""
    period = T_REF / RATIO / factor
    tap_edge = timing["ref_edge"] + RELEASE_EDGE * T_REF - DCLK_LEAD - timing["tap_to_dclk"]
    return {"ring_period": period, "ring_high": period / 2 - EDGE,
            "ring_delay": tap_edge % period - EDGE / 2}


def one_run(setting, folder, ring, offset, resistance, timing):
    tree = clock_tree((resistance,) + CALIBRATION[1:], {0})
    fields = dict(cells=cells(setting), flop=FLOP, clock_tree=tree, trim_code=trim_code(setting.netlist),
                  assert_at=ASSERT_AT, assert_end=ASSERT_AT + EDGE, stop=STOP, **ring_fields(RINGS[ring], timing))
    try:
        _, cpu = loopdeck.run(loopdeck.fill("release.sp", setting, tmax=TMAX, **fields), folder, "release")
    except spice.SimulationError as error:
        if "timestep too small" not in str(error).lower():
            raise
        log(f"{Path(folder).name}: the run stalled at a {TMAX * 1e12:.0f} ps step, again at {TMAX_RETRY * 1e12:.0f} ps")
        _, cpu = loopdeck.run(loopdeck.fill("release.sp", setting, tmax=TMAX_RETRY, **fields), folder, "release")
    data = spice.read_wrdata(Path(folder) / "release.dat", COLUMNS)
    kept = data["time"] >= SETTLED
    result = release.measure({name: values[kept] for name, values in data.items()}, setting.vdd, RATIO, T_REF)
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
        resistance, timing, _ = calibrate(setting, folder / "latency")
        plan = [(ring, offset, resistance(offset)) for ring, offset in runs]

        def go(item):
            ring, offset, value = item
            name = name_of(ring, offset)
            result, cpu = one_run(setting, folder / name, ring, offset, value, timing)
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
