#!/usr/bin/env python3
"""Ring bench: every band of the vco at both ends of the control range, at wire 1 and wire 2."""

import argparse
import csv
import resource
import sys
from concurrent.futures import ThreadPoolExecutor
from dataclasses import replace
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from dectile import spice, tuning  # noqa: E402
from dectile.measure import MeasurementError  # noqa: E402

BANDS = 32
WIRES = (1, 2)
ENDS = {"low": (0, 0), "high": (1, 1)}
TARGET_GHZ = 4.0

START = 1.0e-9
SETTLE = 0.1e-9
MIN_PERIODS = 3
SETTLED = 5e-3
MAX_STEP = 2e-12

# Each band gets time for one more period than it measures, at 1.25 times the period fitted
# to the slowest runs of the design (ss, wire 2, vctrl low): scale / (legs + band) + fixed.
SLOW_PERIOD = (7.33e-9, 10, 60e-12)
SLOW_MARGIN = 1.25

BIAS_DECK = """* bias into copies of the vco and cp input diodes
xbias refck vdd vsel1 vsel0 ib_vco ib_cp vctrl vdd 0 bias
nvco ib_vco ib_vco 0 0 nmos_rvt nfin=8 l=40n
ncp ib_cp ib_cp 0 0 nmos_rvt nfin=2 l=40n

vsupply vdd 0 {{vdd}}
vref refsrc 0 0
rref refsrc refck 200
vsel1 sel1src 0 {sel1}
rsel1 sel1src vsel1 1k
vsel0 sel0src 0 {sel0}
rsel0 sel0src vsel0 1k
.control
op
print all
.endc
"""

DECK = """* vco with its bias, loaded by trim, outbuf and the open realignment switch
xvco vctrl ib_vco band4 band3 band2 band1 band0 ra tap vdd 0 vco
xbias refck vdd vsel1 vsel0 ib_vco ib_cp vctrl vdd 0 bias
xtrim tap vdd 0 0 0 0 0 dclk vdd 0 trim
xout tap clkout vdd 0 outbuf
xswitch 0 ra 0 vdd vdd 0 raswitch

* loads of the next stages
cclk clkout 0 20f
cdclk dclk 0 1f
ncp ib_cp ib_cp 0 0 nmos_rvt nfin=2 l=40n

* top-level wire loads
cw_ra ra 0 {{0.15f*wire}}
cw_tap tap 0 {{0.15f*wire}}
cw_vctrl vctrl 0 {{0.15f*wire}}
cw_ib_vco ib_vco 0 {{0.15f*wire}}
cw_ib_cp ib_cp 0 {{0.15f*wire}}
cw_dclk dclk 0 {{0.15f*wire}}

* supply and reference clock
vsupply vdd 0 {{vdd}}
vref refsrc 0 pulse(0 {{vdd}} 0.1n 15p 15p 1.985n 4n)
rref refsrc refck 200

* codes
vsel1 sel1src 0 {sel1}
rsel1 sel1src vsel1 1k
vsel0 sel0src 0 {sel0}
rsel0 sel0src vsel0 1k
{bands}

* wire value as the deck resolved it
vwire wirecheck 0 {{wire}}
rwire wirecheck 0 1meg

* The transient starts without an operating point, from the bias's own operating point
* and every other node at zero, so the ring starts from rest. The operating point of the
* whole deck needs gmin stepping, which did not converge at ff with the trim's gate loads,
* and from zero the bias would take over 60 ns to settle. The supply and source nodes are
* set too, because uic charges the bias's capacitors to vdd from both nodes' initial values.
{initial}
.option method=trap
.tran 1p {stop} 0 {step} uic
.control
run
wrdata tap.txt v(tap) v(vctrl)
let wire_seen = v(wirecheck)[0]
echo "wire_seen = $&wire_seen"
.endc
"""


class BenchError(RuntimeError):
    pass


def slow_period(band):
    scale, legs, fixed = SLOW_PERIOD
    return SLOW_MARGIN * (scale / (legs + band) + fixed)


def windows():
    """Start and end time of every band in the transient."""
    edges = [START]
    for band in range(BANDS):
        edges.append(edges[-1] + SETTLE + (MIN_PERIODS + 1) * slow_period(band))
    return list(zip(edges[:-1], edges[1:]))


def band_sources(vdd):
    """A PWL source for each band bit, through 1 kohm, stepping the code from 0 to 31."""
    lines = []
    for bit in range(5):
        points = [(0.0, 0.0)]
        level = 0.0
        for band, (start, _) in enumerate(windows()):
            value = vdd if (band >> bit) & 1 else 0.0
            if value != level:
                points += [(start, level), (start + 20e-12, value)]
                level = value
        text = " ".join(f"{t:.4e} {v:.4f}" for t, v in points)
        lines += [f"vband{bit} band{bit}src 0 pwl({text})",
                  f"rband{bit} band{bit}src band{bit} 1k",
                  f"cw_band{bit} band{bit} 0 {{0.15f*wire}}"]
    return "\n".join(lines)


def bias_state(setting, folder, end):
    """Node voltages of the bias and its outputs at its operating point, as .ic lines."""
    sel1, sel0 = ENDS[end]
    body = BIAS_DECK.format(sel1=sel1 * setting.vdd, sel0=sel0 * setting.vdd)
    result = spice.run(spice.deck_text("ring bench, bias operating point", setting, body), folder, "bias")
    nodes = result.figures
    if not {"vdd", "ib_vco", "vctrl"} <= set(nodes):
        raise BenchError(f"{folder}: no operating point of the bias in its log")
    return "\n".join(f".ic v({name})={value:.6g}" for name, value in sorted(nodes.items()))


def deck(setting, wire, end, initial):
    sel1, sel0 = ENDS[end]
    body = DECK.format(sel1=sel1 * setting.vdd, sel0=sel0 * setting.vdd,
                       bands=band_sources(setting.vdd), initial=initial,
                       stop=f"{windows()[-1][1]:.4e}", step=f"{MAX_STEP:.1e}")
    if wire != 1:
        setting = replace(setting, header=setting.header + f".param wire={wire}\n")
    return spice.deck_text(f"ring bench, wire {wire}, vctrl {end}", setting, body)


def simulate(setting, folder, wire, end):
    initial = bias_state(setting, folder, end)
    result = spice.run(deck(setting, wire, end, initial), folder, "ring")
    seen = result.figures.get("wire_seen")
    if seen is None or abs(seen - wire) > 1e-9:
        raise BenchError(f"{folder}: deck ran with wire = {seen}, expected {wire}")
    data = spice.read_wrdata(folder / "tap.txt", ["tap", "vctrl"])
    frequency = tuning.band_frequencies(data["time"], data["tap"], setting.vdd / 2, windows(), SETTLE,
                                        MIN_PERIODS, SETTLED)
    return {"frequency": frequency / 1e9, "vctrl": tuning.mean_level(data["time"], data["vctrl"], START)}


def figures_of(results):
    figures = {}
    for wire in WIRES:
        low = results[(wire, "low")]["frequency"]
        high = results[(wire, "high")]["frequency"]
        suffix = "" if wire == 1 else f"_wire{wire}"
        figures[f"fmin{suffix}_ghz"] = low[0]
        figures[f"fmax{suffix}_ghz"] = high[-1]
        figures[f"overlap{suffix}"] = tuning.overlap(low, high)

    low = results[(1, "low")]["frequency"]
    high = results[(1, "high")]["frequency"]
    figures["fband1_low_ghz"] = low[1]
    figures["fband30_high_ghz"] = high[30]
    band = tuning.search_band(low, high, TARGET_GHZ)
    figures["kvco_ghz_per_v"] = tuning.kvco(low, high, results[(1, "low")]["vctrl"],
                                            results[(1, "high")]["vctrl"], band)
    return figures, band


def write_table(path, corner, results):
    with open(path, "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["corner", "wire", "band", "vctrl_low_v", "vctrl_high_v", "f_low_ghz", "f_high_ghz"])
        for wire in WIRES:
            low, high = results[(wire, "low")], results[(wire, "high")]
            for band in range(BANDS):
                writer.writerow([corner, wire, band, f"{low['vctrl']:.4f}", f"{high['vctrl']:.4f}",
                                 f"{low['frequency'][band]:.5f}", f"{high['frequency'][band]:.5f}"])


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", help="run standalone at this corner (default: signoff's corner, else tt)")
    parser.add_argument("--workers", type=int, default=4, help="ngspice processes at once")
    args = parser.parse_args(argv)

    try:
        setting = spice.setting(args.corner, ["vco", "bias", "trim", "outbuf", "raswitch"])
    except spice.SimulationError as error:
        print(f"ring: {error}", file=sys.stderr)
        return 1
    root = setting.run_folder("ring")

    jobs = [(wire, end) for wire in WIRES for end in ENDS]
    results, failures = {}, []
    with ThreadPoolExecutor(max_workers=max(1, args.workers)) as pool:
        futures = {job: pool.submit(simulate, setting, root / f"wire{job[0]}_{job[1]}", *job) for job in jobs}
        for job, future in futures.items():
            try:
                results[job] = future.result()
            except (spice.SimulationError, BenchError, OSError, ValueError) as error:
                failures.append(f"wire {job[0]}, vctrl {job[1]}: {error}")
    cpu = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"ring: {len(jobs)} decks at {setting.corner}, {cpu.ru_utime + cpu.ru_stime:.0f} s cpu", file=sys.stderr)
    for failure in failures:
        print(f"ring: {failure}", file=sys.stderr)
    if failures:
        return 1

    try:
        figures, band = figures_of(results)
    except MeasurementError as error:
        print(f"ring: {error}", file=sys.stderr)
        return 1
    write_table(root / "tuning.csv", setting.corner, results)

    for name in ["fmin_ghz", "fmax_ghz", "overlap", "fmin_wire2_ghz", "fmax_wire2_ghz", "overlap_wire2",
                 "fband1_low_ghz", "fband30_high_ghz", "kvco_ghz_per_v"]:
        print(f"{name} = {figures[name]:.4f}")
    print(f"ring: the search picks band {band} for {TARGET_GHZ} GHz", file=sys.stderr)
    return 0


if __name__ == "__main__":
    sys.exit(main())
