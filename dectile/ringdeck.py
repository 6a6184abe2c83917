"""The ring deck: the vco with its bias and next stages, every band stepped in one transient."""

import re
from dataclasses import replace

from dectile import spice, tuning

BANDS = 32
ENDS = {"low": (0, 0), "high": (1, 1)}

START = 1.0e-9
SETTLE = 0.1e-9
MIN_PERIODS = 2
SETTLED = 5e-3
MAX_STEP = 2e-12

# Each band gets time for one more period than it measures, at 1.25 times the period fitted
# to the slowest runs of the design (ss, wire 2, vctrl low): scale / (legs + band) + fixed.
SLOW_PERIOD = (7.33e-9, 10, 60e-12)
SLOW_MARGIN = 1.25

CPU_LINE = re.compile(r"^Total analysis time \(seconds\) = ([0-9.eE+-]+)", re.MULTILINE)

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
xtrim tap vdd 0 0 0 0 0 0 dclk vdd 0 trim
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
rusage time
.endc
"""


class RingError(RuntimeError):
    pass


def cpu_seconds(log):
    """CPU time that ngspice reports for its analyses (rusage time), summed over the log."""
    times = [float(value) for value in CPU_LINE.findall(log)]
    if not times:
        raise RingError("the ngspice log holds no analysis time (rusage time missing)")
    return sum(times)


def with_wire(setting, wire):
    """The setting with the wire factor overridden, when it is not 1."""
    if wire == 1:
        return setting
    return replace(setting, header=setting.header + f".param wire={wire}\n")


def check_wire(result, wire):
    seen = result.figures.get("wire_seen")
    if seen is None or abs(seen - wire) > 1e-9:
        raise RingError(f"{result.folder}: deck ran with wire = {seen}, expected {wire}")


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


def bias_nodes(setting, folder, end="low"):
    """Node voltages of the bias and its outputs at its operating point, by node name."""
    sel1, sel0 = ENDS[end]
    body = BIAS_DECK.format(sel1=sel1 * setting.vdd, sel0=sel0 * setting.vdd)
    result = spice.run(spice.deck_text("ring bench, bias operating point", setting, body), folder, "bias")
    nodes = result.figures
    if not {"vdd", "ib_vco", "vctrl", "xbias.gvcf"} <= set(nodes):
        raise RingError(f"{folder}: no operating point of the bias in its log")
    return nodes


def initial_lines(nodes, skip=()):
    return "\n".join(f".ic v({name})={value:.6g}" for name, value in sorted(nodes.items())
                     if name not in skip)


def band_deck(setting, wire, end, initial):
    sel1, sel0 = ENDS[end]
    body = DECK.format(sel1=sel1 * setting.vdd, sel0=sel0 * setting.vdd,
                       bands=band_sources(setting.vdd), initial=initial,
                       stop=f"{windows()[-1][1]:.4e}", step=f"{MAX_STEP:.1e}")
    return spice.deck_text(f"ring bench, wire {wire}, vctrl {end}", with_wire(setting, wire), body)


def band_table(setting, folder, wire, end):
    """Frequency in Hz of every band at one end of the control range, with the vctrl seen there."""
    initial = initial_lines(bias_nodes(setting, folder, end))
    result = spice.run(band_deck(setting, wire, end, initial), folder, "ring")
    check_wire(result, wire)
    data = spice.read_wrdata(folder / "tap.txt", ["tap", "vctrl"])
    frequency = tuning.band_frequencies(data["time"], data["tap"], setting.vdd / 2, windows(), SETTLE,
                                        MIN_PERIODS, SETTLED)
    return {"frequency": frequency, "vctrl": tuning.mean_level(data["time"], data["vctrl"], START),
            "cpu_s": cpu_seconds(result.log)}
