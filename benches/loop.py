#!/usr/bin/env python3
"""Closed-loop bench: presets from block benches, then the whole transistor loop at N = 16."""

import argparse
import json
import os
import resource
import sys
import time
from concurrent.futures import ProcessPoolExecutor
from dataclasses import asdict, replace
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from dectile import loopdeck, measure, spice  # noqa: E402

RATIO = 16
F_OUT = RATIO / loopdeck.T_REF
PHASE_ERROR = 30e-12
ICP_CODE = 10
TRIM_MID = 32
SETTLE_CYCLES = 16
KICK_DRIFT_LIMIT = 0.25e-12

RING_DECK = """* ring at one band and vctrl
xvco vctrl ib_vco b4 b3 b2 b1 b0 ra tap vdd 0 vco
xbias refck vdd 0 0 ib_vco ib_cp vhold vdd 0 bias
xtrim tap 0 0 0 0 0 0 dclk vdd 0 trim
xout tap clkout vdd 0 outbuf
xswitch 0 ra 0 vdd vdd 0 raswitch
cclk clkout 0 20f
cdclk dclk 0 0.5f
nload ib_cp ib_cp 0 0 nmos_rvt nfin=4 l=40n
vsupply vdd 0 {{vdd}}
vref refsrc 0 pulse(0 {{vdd}} 0.1n 15p 15p 1.985n 4n)
rref refsrc refck 200
vctl vctl_src 0 {vctrl}
rctl vctl_src vctrl 1k
{bands}
.ic v(ra)=0
.options method=trap
.tran 0.5p {stop} 0 1p
.control
run
meas tran t_first when v(tap)={half} rise={first}
meas tran t_last when v(tap)={half} rise={last}
let f_ghz = ({last} - {first}) / (t_last - t_first) / 1e9
echo "f_ghz = $&f_ghz"
.endc
"""

STATE_DECK = """* charge pump, filter and bias at rest
xcp up up_b dn dn_b {icp} vdd ib_cp vctrl vdd 0 cp
xlpf vctrl vhold 0 0 vdd 0 lpf
xbias refck vdd vdd 0 ib_vco ib_cp vhold vdd 0 bias
nload ib_vco ib_vco 0 0 nmos_rvt nfin=8 l=40n
vsupply vdd 0 {{vdd}}
vup up 0 0
vdn dn 0 0
vupb up_b 0 {{vdd}}
vdnb dn_b 0 {{vdd}}
vref refsrc 0 pulse({{vdd}} 0 1n 15p 15p 1.985n 4n)
rref refsrc refck 200
vctl vctl_src 0 {vctrl}
rctl vctl_src vctrl 1k
.options method=trap
.tran 1p {stop} {keep_from} 5p{start}
.control
set filetype=ascii
run
write state.raw
.endc
"""

# supply and sources at their levels for a start from zero
STATE_START = """ uic
.ic v(vdd)={vdd:.4f} v(refsrc)={vdd:.4f} v(refck)={vdd:.4f} v(vctl_src)={vctrl:.5f} v(vctrl)={vctrl:.5f}
.ic v(up)=0 v(dn)=0 v(up_b)={vdd:.4f} v(dn_b)={vdd:.4f}"""

TRIM_DECK = """* trim delay at every code
xtrim tap t5 t4 t3 t2 t1 t0 dclk vdd 0 trim
xdiv dclk vdd 0 0 0 0 vdd div vdd 0 divider
vsupply vdd 0 {{vdd}}
vclk clksrc 0 pulse(0 {{vdd}} 0 15p 15p 110p 250p)
rclk clksrc tapin 200
nbufp tap tapin vdd vdd pmos_rvt nfin=3 l=20n
nbufn tap tapin 0 0 nmos_rvt nfin=3 l=20n
{codes}
.options method=trap
.tran 0.5p {stop} 0 1p uic
.control
run
wrdata trim.dat v(tap) v(dclk)
.endc
"""


def log(message):
    print(f"loop: {message}", file=sys.stderr, flush=True)


def vhold_levels(vdd):
    low, high = 2 / 7 * vdd, 5 / 7 * vdd
    return {"low": low, "search": low + (high - low) / 8, "middle": vdd / 2, "high": high}


def ring_frequency(setting, band, vctrl, folder, periods=8):
    """Free-running ring frequency in GHz at one band and control voltage."""
    bands = "\n".join(f"vb{bit} b{bit} 0 {{{'vdd' if band >> bit & 1 else 0}}}" for bit in range(5))
    settle = 6
    stop = (settle + periods + 2) / 1.5e9
    body = RING_DECK.format(vctrl=f"{vctrl:.5f}", bands=bands, stop=f"{stop:.4e}",
                            half=f"{setting.vdd / 2:.4f}", first=settle, last=settle + periods)
    deck = spice.deck_text("ring frequency", setting, body)
    result = spice.run(deck, folder, "ring")
    if "f_ghz" not in result.figures:
        raise spice.SimulationError(f"{folder}: no frequency was measured")
    return result.figures["f_ghz"]


def band_search(setting, folder):
    """The logic's search: the highest band whose frequency at vsearch is below the target."""
    vsearch = vhold_levels(setting.vdd)["search"]
    band = 0
    trials = []
    for bit in reversed(range(5)):
        trial = band | 1 << bit
        frequency = ring_frequency(setting, trial, vsearch, Path(folder) / f"band{trial}")
        trials.append((trial, frequency))
        if frequency * 1e9 < F_OUT:
            band = trial
    return band, trials


def trim_table(setting, folder):
    """Delay from tap to dclk at every trim code, from one stepped transient."""
    hold = 2e-9
    codes = []
    for bit in range(6):
        points = ["0 0"]
        for code in range(64):
            level = "{vdd}" if code >> bit & 1 else "0"
            start = code * hold
            points.append(f"{start + 20e-12:.4e} {level} {start + hold:.4e} {level}")
        codes.append(f"vt{bit} t{bit}_src 0 pwl({' '.join(points)})")
        codes.append(f"rt{bit} t{bit}_src t{bit} 1k")
    body = TRIM_DECK.format(codes="\n".join(codes), stop=f"{64 * hold:.4e}")
    result = spice.run(spice.deck_text("trim table", setting, body), folder, "trim")
    data = spice.read_wrdata(Path(folder) / "trim.dat", ["tap", "dclk"])
    half = setting.vdd / 2
    taps = measure.crossings(data["time"], data["tap"], half, "rise")
    clocks = measure.crossings(data["time"], data["dclk"], half, "rise")
    table = []
    for code in range(64):
        start, stop = code * hold + 1.0e-9, (code + 1) * hold
        delays = [clocks[clocks > t][0] - t for t in taps[(taps > start) & (taps < stop - 0.3e-9)]
                  if (clocks > t).any()]
        if not delays:
            raise spice.SimulationError(f"{result.folder}: no trim delay at code {code}")
        table.append(float(sum(delays) / len(delays)))
    return table


def preset_vctrl(points, frequencies, band):
    """Control voltage for the target in the chosen band, and the gain there."""
    target = F_OUT / 1e9
    for (v0, f0), (v1, f1) in zip(zip(points, frequencies), zip(points[1:], frequencies[1:])):
        if f0 <= target <= f1:
            gain = (f1 - f0) / (v1 - v0)
            return v0 + (target - f0) / gain, gain, list(zip(points, frequencies))
    raise spice.SimulationError(
        f"band {band} does not reach {target} GHz over {points[0]:.3f} to {points[-1]:.3f} V: "
        f"{', '.join(f'{f:.3f}' for f in frequencies)} GHz")


def first_pass(setting, setup, folder):
    """Run to the first divider edge with the reference held back, to place the reference."""
    probe = replace(setup, first_ref=setup.release + (RATIO + 6) / F_OUT + 1.0e-9, ra_en=0)
    probe = replace(probe, stop=probe.first_ref + 0.3e-9, cycles=0)
    deck = loopdeck.text(probe, setting, "pass.dat")
    spice.run(deck, folder, "pass")
    data = spice.read_wrdata(Path(folder) / "pass.dat", [s for s in loopdeck.SAVED])
    half = setting.vdd / 2

    # edges of the power-up transient from the preset state are left out
    def edges(name):
        times = measure.crossings(data["time"], data[name], half, "rise")
        return times[times > setup.release + 0.2e-9]

    div = edges("v(xdut.div)")
    ref_in = edges("v(refin)")
    ref_pfd = edges("v(xdut.ref_pfd)")
    ref_ra = edges("v(xdut.ref_ra)")
    ra = edges("v(xdut.ra)")
    if len(div) < 1 or len(ref_in) < 1 or len(ref_pfd) < 1 or len(ra) < 8:
        raise spice.SimulationError(f"{folder}: the first pass shows no divider or reference edge")
    first_div = div[0]
    counted = ra[ra < first_div][-1]
    early = ra[(ra > setup.release + 1e-9) & (ra < first_div)]
    return {
        "first_div": float(first_div),
        "refin_to_ref_pfd": float(ref_pfd[0] - ref_in[0]),
        "ref_ra_to_ref_pfd": float(ref_pfd[0] - ref_ra[0]),
        "ra_to_div": float(first_div - counted),
        "ring_ghz": float((len(early) - 1) / (early[-1] - early[0]) / 1e9),
    }


def rest_state(setting, vctrl, folder, cycles=300):
    """Node voltages of the charge pump, filter and bias after the switched capacitor settles."""
    icp = " ".join("vdd" if ICP_CODE >> bit & 1 else "0" for bit in reversed(range(4)))
    stop = cycles * loopdeck.T_REF
    fields = dict(icp=icp, vctrl=f"{vctrl:.5f}", stop=f"{stop:.6e}",
                  keep_from=f"{stop - 20e-12:.6e}")
    body = STATE_DECK.format(start="", **fields)
    try:
        result = spice.run(spice.deck_text("rest state", setting, body), folder, "state")
    except spice.SimulationError as error:
        # the operating point of the bias and pump fails at ff, so the state is then run from zero
        if "operating point" not in str(error):
            raise
        log("no operating point for the rest state at this corner, so it starts from zero")
        start = STATE_START.format(vdd=setting.vdd, vctrl=vctrl)
        body = STATE_DECK.format(start=start, **fields)
        result = spice.run(spice.deck_text("rest state from zero", setting, body),
                           Path(folder) / "zero", "state")
    voltages = spice.final_voltages(Path(result.folder) / "state.raw")
    keep = ("xbias.", "xcp.", "xlpf.")
    state = {node: value for node, value in voltages.items()
             if node.startswith(keep) or node in ("ib_cp", "ib_vco", "vhold")}
    if not any(node.startswith("xbias.") for node in state):
        raise spice.SimulationError(f"{folder}: the rest state holds no bias node")
    return state


def worker(task, *args):
    return task(*args)


def presets(setting, folder, workers):
    """Band, control voltage, trim delays and rest state from block benches of this run."""
    levels = vhold_levels(setting.vdd)
    points = [levels["search"], levels["middle"], levels["high"]]
    with ProcessPoolExecutor(max_workers=workers) as pool:
        search = pool.submit(worker, band_search, setting, folder / "search")
        trim = pool.submit(worker, trim_table, setting, folder / "trim")
        band, trials = search.result()
        curve = [pool.submit(worker, ring_frequency, setting, band, v, folder / f"preset{index}")
                 for index, v in enumerate(points)]
        state = pool.submit(worker, rest_state, setting, levels["middle"], folder / "state")
        frequencies = [job.result() for job in curve]
        vctrl, gain, curve = preset_vctrl(points, frequencies, band)
        delays = trim.result()
        state = state.result()
    return {"band": band, "search": trials, "vctrl": vctrl, "kvco_ghz_per_v": gain,
            "curve": curve, "trim_delays": delays, "state": state,
            "state_vctrl": levels["middle"]}


def follow(state, rest_vctrl, vctrl):
    """The rest state with the filter's capacitor nodes moved to the preset control voltage."""
    moved = dict(state)
    for node, value in state.items():
        if node.startswith("xlpf.") and abs(value - rest_vctrl) < 5e-3:
            moved[node] = vctrl
    return moved


def choose_trim(delays, skew_mid):
    """Code whose delay change cancels the skew measured at mid code."""
    costs = [abs(skew_mid + delays[code] - delays[TRIM_MID]) for code in range(64)]
    return min(range(64), key=costs.__getitem__)


def analyse(setting, setup, folder, gain):
    data = spice.read_wrdata(Path(folder) / "loop.dat", list(loopdeck.SAVED))
    half = setting.vdd / 2
    time_ = data["time"]
    ref = measure.crossings(time_, data["v(xdut.ref_pfd)"], half, "rise")
    div = measure.crossings(time_, data["v(xdut.div)"], half, "rise")
    out = measure.crossings(time_, data["v(clkout)"], half, "rise")
    lock = measure.locked(ref, div, out, loopdeck.T_REF, RATIO)
    stop = min(setup.end_time(), float(time_[-1]))
    start = stop - SETTLE_CYCLES * loopdeck.T_REF
    power = measure.average_power(time_, data["i(vsupply)"], setting.vdd, start, stop,
                                  convention="ngspice")
    drift = measure.settled(time_, data["v(xdut.vctrl)"], loopdeck.T_REF, SETTLE_CYCLES)
    kick_drift = abs(drift) * gain * 1e9 * loopdeck.T_REF / F_OUT * SETTLE_CYCLES
    window = out[out > start]
    spur = measure.spur(window, 1 / loopdeck.T_REF, RATIO)
    return lock, power, drift, kick_drift, spur


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--corner", help="run standalone at this corner (default: signoff's)")
    parser.add_argument("--workers", type=int, default=4)
    parser.add_argument("--cycles", type=int, default=40)
    parser.add_argument("--out", help="run folder")
    parser.add_argument("--table", action="store_true", help="also print the results as a table")
    args = parser.parse_args(argv)

    corner = args.corner or (None if os.environ.get("SIGNOFF_HEADER") else "tt")
    setting = spice.setting(corner)
    folder = Path(args.out or setting.run_folder("loop")).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    began = time.time()

    try:
        log(f"block benches at {setting.corner} in {folder}")
        found = presets(setting, folder / "blocks", args.workers)
        log(f"band {found['band']}, vctrl {found['vctrl']:.4f} V, "
            f"K_vco {found['kvco_ghz_per_v']:.3f} GHz/V")

        state = found.pop("state")
        setup = loopdeck.LoopSetup(band=found["band"], trim=TRIM_MID, icp=ICP_CODE,
                                   vctrl=found["vctrl"], ratio=RATIO, cycles=args.cycles,
                                   state=follow(state, found["state_vctrl"], found["vctrl"]))
        first = first_pass(setting, setup, folder / "pass_mid")
        skew_mid = first["ra_to_div"] - first["ref_ra_to_ref_pfd"]
        trim = choose_trim(found["trim_delays"], skew_mid)
        vctrl = setup.vctrl + (F_OUT / 1e9 - first["ring_ghz"]) / found["kvco_ghz_per_v"]
        setup = replace(setup, trim=trim, vctrl=vctrl,
                        state=follow(state, found["state_vctrl"], vctrl))
        log(f"skew at mid code {skew_mid * 1e12:.1f} ps, trim code {trim}, "
            f"ring {first['ring_ghz']:.4f} GHz, vctrl now {vctrl:.4f} V")

        # the charge pump's balance amplifier settles slowly, so its rest state is taken again
        # at the corrected vctrl while the second pass places the reference
        with ProcessPoolExecutor(max_workers=2) as pool:
            rest = pool.submit(worker, rest_state, setting, vctrl, folder / "state")
            second = pool.submit(worker, first_pass, setting, setup, folder / "pass")
            first = second.result()
            setup = replace(setup, state=rest.result())
        skew = first["ra_to_div"] - first["ref_ra_to_ref_pfd"]
        first_ref = first["first_div"] - first["refin_to_ref_pfd"] - PHASE_ERROR
        setup = replace(setup, first_ref=first_ref)
        log(f"skew at code {trim} {skew * 1e12:.1f} ps, first reference edge at "
            f"{first_ref * 1e9:.4f} ns")

        usage = resource.getrusage(resource.RUSAGE_CHILDREN)
        cpu_before = usage.ru_utime + usage.ru_stime
        spice.run(loopdeck.text(setup, setting), folder / "loop", "loop")
        usage = resource.getrusage(resource.RUSAGE_CHILDREN)
        loop_cpu = usage.ru_utime + usage.ru_stime - cpu_before
        lock, power, drift, kick_drift, spur = analyse(setting, setup, folder / "loop",
                                                        found["kvco_ghz_per_v"])
    except (spice.SimulationError, measure.MeasurementError) as error:
        print(f"loop: {error}", file=sys.stderr)
        return 1

    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    record = {"corner": setting.corner, "setup": {k: v for k, v in asdict(setup).items()
                                                  if k not in ("behavioural", "state")},
              "presets": found, "pass": first, "skew_ps": skew * 1e12,
              "locked": int(lock.locked),
              "worst_error_ps": lock.worst_error * 1e12, "period_error": lock.period_error,
              "power_mw": power * 1e3, "vctrl_drift_mv_per_cycle": drift * 1e3,
              "kick_drift_ps": kick_drift * 1e12, "spur_dbc": spur.dbc,
              "kick_ps": spur.kick * 1e12,
              "loop_cpu_s": loop_cpu, "bench_cpu_s": usage.ru_utime + usage.ru_stime,
              "wall_s": time.time() - began}
    (folder / "loop.json").write_text(json.dumps(record, indent=1))

    print(f"locked = {int(lock.locked)}")
    print(f"worst_error_ps = {lock.worst_error * 1e12:.3f}")
    print(f"power_mw = {power * 1e3:.4f}")
    if kick_drift <= KICK_DRIFT_LIMIT:
        print(f"spur_dbc = {spur.dbc:.2f}")
    else:
        log(f"spur not given: vctrl still moves {drift * 1e3:.4f} mV a cycle, which would "
            f"change the kick by {kick_drift * 1e12:.2f} ps over the last {SETTLE_CYCLES} cycles")
    print(f"loop_cpu_min = {loop_cpu / 60:.2f}")
    print(f"bench_cpu_min = {record['bench_cpu_s'] / 60:.2f}")
    if args.table:
        print_table(record, kick_drift <= KICK_DRIFT_LIMIT, folder)
    return 0


def print_table(record, spur_given, folder):
    found = record["presets"]
    spur = f"{record['spur_dbc']:.1f}" if spur_given else "not settled"
    rows = [
        ("band code", f"{found['band']}"),
        ("K_vco (GHz/V)", f"{found['kvco_ghz_per_v']:.3f}"),
        ("trim code", f"{record['setup']['trim']}"),
        ("skew at the trim code (ps)", f"{record['skew_ps']:.1f}"),
        ("preset vctrl (V)", f"{record['setup']['vctrl']:.4f}"),
        ("locked", "yes" if record["locked"] else "no"),
        ("worst error, last 20 cycles (ps)", f"{record['worst_error_ps']:.2f}"),
        ("mean period error", f"{record['period_error']:.2e}"),
        ("power (mW)", f"{record['power_mw']:.3f}"),
        ("reference spur (dBc)", spur),
        ("loop run CPU (min)", f"{record['loop_cpu_s'] / 60:.1f}"),
        ("whole bench CPU (min)", f"{record['bench_cpu_s'] / 60:.1f}"),
    ]
    width = max(len(name) for name, _ in rows)
    print()
    print(f"closed loop at {record['corner']}, N = {RATIO}, schematic with wire loads as "
          f"estimated, run folder {folder}")
    for name, value in rows:
        print(f"  {name:<{width}}  {value}")


if __name__ == "__main__":
    sys.exit(main())
