#!/usr/bin/env python3
"""Closed loop at N = 16 with behavioural stand-ins for any of the twelve blocks."""

import argparse
import json
import resource
import sys
from dataclasses import asdict, replace
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from dectile import loopdeck, measure, spice  # noqa: E402

PHASE_ERROR = 30e-12
SETTLE_CYCLES = 16

# the stand-in ring's law, used for the preset and the trim choice
F_ZERO = 1.5e9
F_STEP = 0.14e9
K_VCO = 0.7e9
V_LOW = 0.2
TRIM_STEP = 0.36e-12
TRIM_MID = 64
TRIM_TOP = 127

BETA_DECK = """* realignment of the stand-in ring
xvco vctrl ib b4 b3 b2 b1 b0 ra tap vdd 0 vco
xswitch ref_ra ra pulse pulse_b vdd 0 raswitch
cra ra 0 {{0.15f*wire}}
vsupply vdd 0 {{vdd}}
vctl vctrl 0 {vctrl:.5f}
iib 0 ib 10u
{bands}
vedge edge_src 0 pulse(0 {{vdd}} {edge:.5e} 10p 10p 1n 8n)
redge edge_src ref_ra 100
vpulse pulse 0 pulse(0 {{vdd}} {open:.5e} 5p 5p 45p 8n)
vpulse_b pulse_b 0 pulse({{vdd}} 0 {open:.5e} 5p 5p 45p 8n)
.options method=trap
.tran 0.5p {stop:.5e} 0 1p
.control
run
wrdata beta.dat v(ra) v(ref_ra)
.endc
"""


SIGN_DECK = """* sign detector behind the pfd
xpfd ref_pfd div 0 up up_b dn dn_b vdd 0 pfd
xsign up dn ref_pfd sign win vdd 0 signdet
vsupply vdd 0 {{vdd}}
vref ref_src 0 pulse(0 {{vdd}} 1n 15p 15p 1.985n 4n)
rref ref_src ref_pfd 200
vdiv div_src 0 pulse(0 {{vdd}} {div:.5e} 15p 15p 1.985n 4n)
rdiv div_src div 200
.options method=trap
.tran 0.5p 8n 0 1p
.control
run
wrdata sign.dat v(ref_pfd) v(div) v(sign) v(win)
.endc
"""

REST_DECK = """* charge pump, filter and bias at rest
xcp up up_b dn dn_b {icp} vdd ib_cp vctrl vdd 0 cp
xlpf vctrl vhold 0 0 vdd 0 lpf
xbias refck vdd {vsel} ib_vco ib_cp vhold vdd 0 bias
rring ib_vco 0 30k
vsupply vdd 0 {{vdd}}
vup up 0 0
vdn dn 0 0
vup_b up_b 0 {{vdd}}
vdn_b dn_b 0 {{vdd}}
vref ref_src 0 pulse({{vdd}} 0 1n 15p 15p 1.985n 4n)
rref ref_src refck 200
vpreset vctrl 0 {vctrl:.5f}
.options method=trap
.tran 1p {stop:.4e} 0 5p
.control
set filetype=ascii
run
write rest.raw
.endc
"""

TIMING_SAVED = loopdeck.SAVED + ["v(refck)", "v(xdut.pulse)", "v(xdut.pulse_b)",
                                 "v(xdut.tap)", "v(xdut.dclk)"]


def log(message):
    print(f"behavioural_loop: {message}", file=sys.stderr, flush=True)


def load(path, columns):
    """wrdata columns without repeated time points, which ngspice writes after a tiny step."""
    data = spice.read_wrdata(path, columns)
    keep = np.append(np.diff(data["time"]) > 0, True)
    return {name: values[keep] for name, values in data.items()}


def rising(data, name, level):
    return measure.crossings(data["time"], data[name], level, "rise")


def run_cpu(deck, folder, name):
    """One ngspice run, with the CPU seconds it took."""
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    result = spice.run(deck, folder, name)
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    cpu = (after.ru_utime + after.ru_stime) - (before.ru_utime + before.ru_stime)
    return result, cpu


def netlist(setting, cells, behavioural):
    """The named cells, each a stand-in or the corner's transistor cell."""
    transistor = loopdeck.subckts(setting.netlist)
    return "\n".join((loopdeck.BEHAVIOURAL / f"{cell}.sp").read_text() if cell in behavioural
                     else transistor[cell] for cell in cells)


def rest_state(setting, setup, folder, cycles):
    """Node voltages of the charge pump, filter and bias after some reference cycles at rest.

    The loop deck starts from these instead of an operating point. vctrl is held by a source
    here, because a transistor pump that leaks would otherwise leave its inner nodes settled
    at another vctrl than the preset.
    """
    icp = " ".join("vdd" if setup.icp >> bit & 1 else "0" for bit in reversed(range(4)))
    vsel = " ".join("vdd" if setup.vsel >> bit & 1 else "0" for bit in reversed(range(2)))
    body = REST_DECK.format(icp=icp, vsel=vsel, vctrl=setup.vctrl, stop=cycles * loopdeck.T_REF)
    cells = netlist(setting, ("cp", "lpf", "bias"), setup.behavioural)
    deck = spice.deck_text("rest state", replace(setting, netlist=cells), body)
    spice.run(deck, folder, "rest")
    voltages = spice.final_voltages(Path(folder) / "rest.raw")
    state = {node: value for node, value in voltages.items()
             if node.startswith(("xcp.", "xlpf.", "xbias.")) or node in ("ib_cp", "ib_vco", "vhold")}
    if not any(node.startswith("xlpf.") for node in state):
        raise spice.SimulationError(f"{folder}: the rest state holds no filter node")
    return state


def first_pass(setting, setup, folder):
    """The deck with the reference held back, up to the first divider edge."""
    f_out = setup.ratio / loopdeck.T_REF
    late = setup.release + (setup.ratio + 6) / f_out + 1e-9
    probe = replace(setup, first_ref=late, stop=late + 0.3e-9, cycles=0)
    spice.run(loopdeck.text(probe, setting, "pass.dat"), folder, "pass")
    data = load(Path(folder) / "pass.dat", loopdeck.SAVED)
    half = setting.vdd / 2
    div = rising(data, "v(xdut.div)", half)
    ref_in = rising(data, "v(refin)", half)
    if ref_in.size < 1:
        raise spice.SimulationError(f"{folder}: the first pass shows no reference edge")
    ref_pfd = rising(data, "v(xdut.ref_pfd)", half)
    ref_pfd = ref_pfd[ref_pfd > ref_in[0]]
    ref_ra = rising(data, "v(xdut.ref_ra)", half)
    ref_ra = ref_ra[ref_ra > ref_in[0]]
    ra = rising(data, "v(xdut.ra)", half)
    if div.size < 1 or ref_pfd.size < 1 or ref_ra.size < 1:
        raise spice.SimulationError(f"{folder}: the first pass shows no divider or reference edge")
    early = ra[(ra > setup.release + 1e-9) & (ra < div[0])]
    if early.size < 4:
        raise spice.SimulationError(f"{folder}: the ring ran {early.size} cycles before the "
                                    "first divider edge")
    return {
        "first_div": float(div[0]),
        "refin_to_ref_pfd": float(ref_pfd[0] - ref_in[0]),
        "ref_ra_to_ref_pfd": float(ref_pfd[0] - ref_ra[0]),
        "ra_to_div": float(div[0] - early[-1]),
        "ring_hz": float((early.size - 1) / (early[-1] - early[0])),
    }


def analyse(setting, setup, folder):
    data = load(Path(folder) / "loop.dat", loopdeck.SAVED)
    half = setting.vdd / 2
    ref = rising(data, "v(xdut.ref_pfd)", half)
    div = rising(data, "v(xdut.div)", half)
    out = rising(data, "v(clkout)", half)
    lock = measure.locked(ref, div, out, loopdeck.T_REF, setup.ratio)
    # ngspice may end a rounding error short of the requested stop
    stop = min(setup.end_time(), float(data["time"][-1]))
    start = stop - SETTLE_CYCLES * loopdeck.T_REF
    spur = measure.spur(out[out > start], 1 / loopdeck.T_REF, setup.ratio)
    power = measure.average_power(data["time"], data["i(vsupply)"], setting.vdd, start, stop,
                                  convention="ngspice")
    drift = measure.settled(data["time"], data["v(xdut.vctrl)"], loopdeck.T_REF, SETTLE_CYCLES)
    last = lock.errors[np.isfinite(lock.errors)]
    return {
        "locked": int(lock.locked),
        "worst_error_ps": lock.worst_error * 1e12,
        "mean_error_ps": float(np.mean(last)) * 1e12 if last.size else float("nan"),
        "missing_edges": lock.missing,
        "period_error_ppm": lock.period_error * 1e6,
        "spur_dbc": spur.dbc,
        "kick_ps": spur.kick * 1e12,
        "power_mw": power * 1e3,
        "vctrl_drift_uv_per_cycle": drift * 1e6,
        "vctrl_final_v": float(data["v(xdut.vctrl)"][-1]),
        "time_points": int(data["time"].size),
    }


def close_loop(args):
    transistor = {name for name in args.transistor.split(",") if name}
    unknown = transistor - set(spice.CELLS)
    if unknown:
        raise spice.SimulationError(f"no such block: {', '.join(sorted(unknown))}")
    label = "+".join(cell for cell in spice.CELLS if cell in transistor) or "behavioural"

    # a block without a stand-in stays on transistors
    transistor |= {cell for cell in spice.CELLS if not (loopdeck.BEHAVIOURAL / f"{cell}.sp").is_file()}
    cells = [cell for cell in spice.CELLS if cell in transistor]
    setting = spice.setting(args.corner, cells=cells)
    folder = Path(args.out or spice.ROOT / "build" / "behavioural" / setting.corner / label)
    f_out = args.ratio / loopdeck.T_REF

    vctrl = args.vctrl
    if vctrl is None:
        vctrl = V_LOW + (f_out - F_ZERO - F_STEP * args.band) / K_VCO
    setup = loopdeck.LoopSetup(band=args.band, trim=TRIM_MID if args.trim == "auto" else int(args.trim),
                               icp=args.icp, vctrl=vctrl, ratio=args.ratio, cycles=args.cycles,
                               tmax=args.tmax, behavioural=set(spice.CELLS) - transistor)
    rest_cycles = 100 if {"cp", "lpf", "bias"} & transistor else 10
    setup = replace(setup, state=rest_state(setting, setup, folder / "rest_preset", rest_cycles))

    # preset vctrl from the free-running ring
    first = first_pass(setting, setup, folder / "pass_preset")
    vctrl = setup.vctrl + (f_out - first["ring_hz"]) / (args.kvco * 1e9)
    setup = replace(setup, vctrl=vctrl)
    setup = replace(setup, state=rest_state(setting, setup, folder / "rest", rest_cycles))
    log(f"ring {first['ring_hz'] / 1e9:.4f} GHz at the preset, vctrl now {vctrl:.4f} V")
    if args.trim == "auto":
        skew = first["ra_to_div"] - first["ref_ra_to_ref_pfd"]
        code = min(TRIM_TOP, max(0, TRIM_MID - round(skew / (args.trim_step * 1e-12))))
        setup = replace(setup, trim=code)
        log(f"skew {skew * 1e12:.2f} ps at code {TRIM_MID}, trim code {code}")

    # place the reference 30 ps ahead of the first divider edge
    first = first_pass(setting, setup, folder / "pass")
    skew = first["ra_to_div"] - first["ref_ra_to_ref_pfd"]
    setup = replace(setup, first_ref=first["first_div"] - first["refin_to_ref_pfd"] - PHASE_ERROR)
    log(f"ring {first['ring_hz'] / 1e9:.4f} GHz, skew {skew * 1e12:.2f} ps, "
        f"first reference edge at {setup.first_ref * 1e9:.4f} ns")

    _, cpu = run_cpu(loopdeck.text(setup, setting), folder / "loop", "loop")
    figures = analyse(setting, setup, folder / "loop")
    figures.update({"cpu_s": cpu, "skew_ps": skew * 1e12, "trim": setup.trim,
                    "vctrl_preset_v": setup.vctrl})
    record = {"corner": setting.corner, "transistor": cells,
              "setup": {k: v for k, v in asdict(setup).items() if k != "behavioural"},
              "pass": first, "figures": figures}
    (folder / "loop.json").write_text(json.dumps(record, indent=1))
    return figures


def beta_run(setting, band, vctrl, edge, folder):
    bands = "\n".join(f"vb{bit} b{bit} 0 {{{'vdd' if band >> bit & 1 else 0}}}" for bit in range(5))
    body = BETA_DECK.format(vctrl=vctrl, bands=bands, edge=edge, open=edge - 20e-12,
                            stop=4e-9)
    netlist = "\n".join((loopdeck.BEHAVIOURAL / f"{cell}.sp").read_text()
                        for cell in ("vco", "raswitch"))
    deck = spice.deck_text("realignment check", replace(setting, netlist=netlist), body)
    spice.run(deck, folder, "beta")
    data = load(Path(folder) / "beta.dat", ["ra", "ref_ra"])
    half = setting.vdd / 2
    return rising(data, "ra", half), rising(data, "ref_ra", half)


def beta_check(args):
    """Shift of the later ring edges against the error of the pulled edge, by least squares."""
    setting = spice.setting(args.corner, cells=[])
    folder = Path(args.out or spice.ROOT / "build" / "behavioural" / setting.corner / "beta")
    figures = {}
    for f_out, band in ((4e9, 17), (2e9, 3)):
        vctrl = V_LOW + (f_out - F_ZERO - F_STEP * band) / K_VCO
        tag = f"{f_out / 1e9:.0f}ghz"
        # a reference edge far beyond the run leaves the ring free
        free, _ = beta_run(setting, band, vctrl, 1e-6, folder / f"{tag}_free")
        target = free[(free > 1.5e-9)][0]
        errors, shifts = [], []
        for error in np.array([-10, -5, 5, 10]) * 1e-12:
            edge = target - error - 5e-12
            for _ in range(2):
                ra, ref = beta_run(setting, band, vctrl, edge, folder / f"{tag}_{error * 1e12:+.0f}")
                if ref.size < 1:
                    raise spice.SimulationError(f"{folder}: no reference edge in the check")
                edge += (target - error) - ref[0]
            later = free[(free > target + 0.5e-9)][:3]
            if later.size < 3:
                raise spice.SimulationError(f"{folder}: too few ring edges after the pull")
            matched = np.array([ra[np.argmin(np.abs(ra - t))] for t in later])
            errors.append(target - ref[0])
            shifts.append(float(np.mean(later - matched)))
        slope, offset = np.polyfit(errors, shifts, 1)
        figures[f"beta_{tag}"] = float(slope)
        figures[f"kick_at_zero_{tag}_ps"] = float(offset) * 1e12
    return figures


def edge_time(data, name, level, edge, after):
    times = measure.crossings(data["time"], data[name], level, edge)
    times = times[times > after]
    if times.size < 1:
        raise spice.SimulationError(f"no {edge} edge of {name} after {after * 1e9:.3f} ns")
    return float(times[0])


def timing_check(args):
    """Open-loop timing of the stand-ins in the top level, and the sign detector's decisions."""
    setting = spice.setting(args.corner, cells=[])
    folder = Path(args.out or spice.ROOT / "build" / "behavioural" / setting.corner / "timing")
    vdd = setting.vdd
    figures = {}

    # reference path, pulse, pfd reset and divider path
    delays = {}
    for code in (0, TRIM_MID, TRIM_TOP):
        setup = loopdeck.LoopSetup(band=args.band, trim=code, icp=args.icp, vctrl=0.43, cp_en=0,
                                   first_ref=6e-9, stop=6.6e-9, tmax=0.5e-12,
                                   behavioural=set(spice.CELLS),
                                   state={"xlpf.series": 0.43, "xlpf.bottom": 0.43})
        spice.run(loopdeck.text(setup, setting, "timing.dat", TIMING_SAVED), folder / f"trim{code}",
                  "timing")
        data = load(folder / f"trim{code}" / "timing.dat", TIMING_SAVED)
        dclk = edge_time(data, "v(xdut.dclk)", vdd / 2, "rise", 5e-9)
        tap = measure.crossings(data["time"], data["v(xdut.tap)"], vdd / 2, "rise")
        delays[code] = dclk - tap[tap < dclk][-1]
        if code != TRIM_MID:
            continue
        ref_ra = edge_time(data, "v(xdut.ref_ra)", vdd / 2, "rise", 5.9e-9)
        opening = edge_time(data, "v(xdut.pulse)", vdd / 2, "rise", 5.9e-9)
        closing = edge_time(data, "v(xdut.pulse)", vdd / 2, "fall", opening)
        ref_pfd = edge_time(data, "v(xdut.ref_pfd)", vdd / 2, "rise", ref_ra)
        up = edge_time(data, "v(xdut.up)", vdd / 2, "rise", ref_ra)
        up_low = edge_time(data, "v(xdut.up)", vdd / 2, "fall", up)
        div = edge_time(data, "v(xdut.div)", vdd / 2, "rise", 4e-9)
        counted = measure.crossings(data["time"], data["v(xdut.ra)"], vdd / 2, "rise")
        counted = counted[counted < div][-1]
        clock = edge_time(data, "v(xdut.dclk)", vdd / 2, "rise", counted)
        tap_edge = edge_time(data, "v(xdut.tap)", vdd / 2, "rise", counted)
        out = edge_time(data, "v(clkout)", vdd / 2, "rise", tap_edge)
        ra_10 = edge_time(data, "v(xdut.ref_ra)", 0.1 * vdd, "rise", 5.9e-9)
        ra_90 = edge_time(data, "v(xdut.ref_ra)", 0.9 * vdd, "rise", ra_10)
        out_10 = edge_time(data, "v(clkout)", 0.1 * vdd, "rise", tap_edge)
        out_90 = edge_time(data, "v(clkout)", 0.9 * vdd, "rise", out_10)
        figures.update({
            "pulse_lead_ps": (ref_ra - opening) * 1e12,
            "pulse_width_ps": (closing - opening) * 1e12,
            "reset_overlap_ps": (up_low - up) * 1e12,
            "ref_ra_edge_ps": (ra_90 - ra_10) * 1e12,
            "clkout_edge_ps": (out_90 - out_10) * 1e12,
            "tap_delay_ps": (tap_edge - counted) * 1e12,
            "outbuf_delay_ps": (out - tap_edge) * 1e12,
            "gate_delay_ps": (div - clock) * 1e12,
            "replica_ps": (ref_pfd - ref_ra) * 1e12,
            "ra_to_div_ps": (div - counted) * 1e12,
        })
    figures["trim0_ps"] = delays[0] * 1e12
    figures["trim64_ps"] = delays[TRIM_MID] * 1e12
    figures["trim127_ps"] = delays[TRIM_TOP] * 1e12
    figures["trim_step_ps"] = (delays[TRIM_TOP] - delays[0]) / TRIM_TOP * 1e12

    # sign and window against the lead of the reference
    netlist = "\n".join((loopdeck.BEHAVIOURAL / f"{cell}.sp").read_text()
                        for cell in ("pfd", "signdet"))
    for lead in (-30, -15, -1, 1, 15, 30):
        body = SIGN_DECK.format(div=1e-9 + lead * 1e-12)
        deck = spice.deck_text("sign detector check", replace(setting, netlist=netlist), body)
        run_folder = folder / f"sign{lead:+d}"
        spice.run(deck, run_folder, "sign")
        data = load(run_folder / "sign.dat", ["ref_pfd", "div", "sign", "win"])
        late = data["time"] > 7.5e-9
        if not late.any():
            raise spice.SimulationError(f"{run_folder}: the run stopped early")
        figures[f"sign_{lead:+d}ps".replace("+", "lead").replace("-", "lag")] = float(
            np.mean(data["sign"][late]) / vdd)
        figures[f"win_{lead:+d}ps".replace("+", "lead").replace("-", "lag")] = float(
            np.mean(data["win"][late]) / vdd)
    return figures


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--transistor", default="", metavar="BLOCK,...",
                        help="blocks left as transistor cells from circuits/")
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--cycles", type=int, default=40)
    parser.add_argument("--ratio", type=int, default=16)
    parser.add_argument("--band", type=int, default=17)
    parser.add_argument("--trim", default=str(TRIM_MID), help="code, or auto from the skew")
    parser.add_argument("--trim-step", type=float, default=TRIM_STEP * 1e12, help="ps a code")
    parser.add_argument("--icp", type=int, default=10)
    parser.add_argument("--vctrl", type=float, default=None, help="first guess in volts")
    parser.add_argument("--kvco", type=float, default=K_VCO / 1e9, help="GHz/V for the preset")
    parser.add_argument("--tmax", type=float, default=1e-12, help="largest time step in seconds")
    parser.add_argument("--beta", action="store_true", help="realignment check of the stand-in ring")
    parser.add_argument("--timing", action="store_true", help="open-loop timing of the stand-ins")
    parser.add_argument("--out", help="run folder")
    args = parser.parse_args(argv)

    try:
        if args.beta:
            figures = beta_check(args)
        elif args.timing:
            figures = timing_check(args)
        else:
            figures = close_loop(args)
    except (spice.SimulationError, measure.MeasurementError, OSError, ValueError) as error:
        print(f"behavioural_loop: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    if not all(np.isfinite(value) for value in figures.values()):
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
