#!/usr/bin/env python3
"""Ring and bias bench: the ring's frequency sensitivity to each node on the path that sets
ib_vco, and to vctrl, at the band that the search finds for 4 GHz."""

import argparse
import re
import resource
import sys
import threading
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

import numpy  # noqa: E402

from dectile import deck, spice  # noqa: E402
from dectile.measure import MeasurementError, crossings  # noqa: E402

DECK = Path(__file__).resolve().with_suffix(".sp")
CELLS = ["vco", "bias", "outbuf", "raswitch"]
TARGET_GHZ = 4.0
VSEARCH = 19 / 56
VCTRL = 28 / 56
START = 2e-9
SEARCH_PERIODS = 4
PERIODS = 20

# longest period expected, in the search (down to band 1) and near 4 GHz
SEARCH_SLOW_PERIOD = 0.8e-9
SLOW_PERIOD = 0.35e-9
MAX_WORKERS = 2

# node: (device line in the bias cell, node field moved, step in volts)
PROBES = {
    "gvcf": ("Nvco", 2, 1e-3),
    "gvc": ("rvcf", 1, 1e-3),
    "tref": ("Nvci2", 2, 1e-3),
    "vcx": ("Nvci1", 2, 1e-3),
}
VCTRL_STEP = 10e-3

BIAS_DECK = """* bias into copies of the ring's input and the charge pump's input diode
xbias refck vdd 0 0 ib_vco ib_cp vhold vdd 0 bias
nvco ib_vco ib_vco 0 0 nmos_rvt nfin=8 l=40n
nlegs vdd ib_vco 0 0 nmos_rvt nfin=86 l=40n
ncp ib_cp ib_cp 0 0 nmos_rvt nfin=2 l=40n
vsupply vdd 0 {{vdd}}
vref refck 0 0
.param {params}
.control
op
print all
.endc
"""


class BenchError(RuntimeError):
    pass


def ring_frequency(time, tap, level, start, count):
    """Mean frequency over count periods of tap's rising edges after start."""
    edges = crossings(time, tap, level, "rise")
    edges = edges[edges >= start]
    if edges.size < count + 1:
        raise MeasurementError(f"{edges.size} rising edges after {start * 1e9:.2f} ns, "
                               f"{count + 1} needed")
    return count / (edges[count] - edges[0])


def sensitivity(moved, nominal, step):
    """Frequency change per volt of a node step, in Hz/V."""
    values = numpy.array([moved, nominal, step], dtype=float)
    if not numpy.all(numpy.isfinite(values)):
        raise MeasurementError("frequency or step is not a finite number")
    if moved <= 0 or nominal <= 0:
        raise MeasurementError("a ring frequency is not positive")
    if step == 0:
        raise MeasurementError("the node step is zero")
    return (moved - nominal) / step


def probed(netlist, probes=PROBES):
    """The bias cell with a series source on each probed node, named dv_NODE."""
    start = re.search(r"^\.subckt\s+bias\b.*$", netlist, re.MULTILINE | re.IGNORECASE)
    end = re.search(r"^\.ends\s+bias\b.*$", netlist, re.MULTILINE | re.IGNORECASE)
    if not start or not end:
        raise BenchError("the netlist holds no bias cell")
    lines = netlist[start.end():end.start()].splitlines()
    sources = []
    for node, (device, field, _) in probes.items():
        found = [k for k, line in enumerate(lines) if line.split()[:1] == [device]]
        if len(found) != 1:
            raise BenchError(f"bias cell: {len(found)} lines for {device}, expected one")
        fields = lines[found[0]].split()
        if fields[field] != node:
            raise BenchError(f"bias cell: {device} has {fields[field]} where {node} was expected")
        fields[field] = f"{node}_probe"
        lines[found[0]] = " ".join(fields)
        sources.append(f"vprobe_{node} {node}_probe {node} {{dv_{node}}}")
    cell = "\n".join(["* probes"] + sources + lines)
    return netlist[:start.end()] + "\n" + cell + "\n" + netlist[end.start():]


class Bench:
    def __init__(self, setting, root, workers=1):
        self.setting = setting
        self.root = Path(root)
        lines = DECK.read_text().splitlines()
        body = [line for line in lines[1:] if not deck.OWN_INCLUDE.match(line)]
        while body and body[-1].strip().lower() in ("", ".end"):
            body.pop()
        params = [k for k, line in enumerate(body) if line.startswith(".param ")]
        if len(params) != 1:
            raise BenchError(f"{DECK.name}: expected one .param line, found {len(params)}")
        self.title, self.body, self.param_line = lines[0], body, params[0]
        self.netlist = probed(setting.netlist)
        self.slots = threading.Semaphore(max(1, min(workers, MAX_WORKERS)))

    def frequency(self, name, band, vctrl, count, slow, steps=None):
        values = {f"b{k}": (band >> k) & 1 for k in range(5)}
        values.update(vc=f"{vctrl:.6f}", dv_vctrl=0)
        values.update({f"dv_{node}": 0 for node in PROBES})
        values.update(steps or {})
        values["stop"] = f"{START + (count + 2) * slow:.4e}"
        body = list(self.body)
        body[self.param_line] = ".param " + " ".join(f"{k}={v}" for k, v in values.items())
        setting = self.setting
        folder = self.root / name
        with self.slots:
            body.insert(self.param_line + 1, self.bias_state(folder, values))
            tran = [k for k, line in enumerate(body) if line.startswith(".tran ")]
            if len(tran) != 1:
                raise BenchError(f"{DECK.name}: expected one .tran line, found {len(tran)}")
            body[tran[0]] += " uic"
            text = f"{self.title}\n{setting.header}\n{self.netlist}\n" + "\n".join(body) + "\n.end\n"
            (folder / "ringbias.txt").unlink(missing_ok=True)
            spice.run(text, folder, "ringbias")
        data = spice.read_wrdata(folder / "ringbias.txt", ["tap"])
        return ring_frequency(data["time"], data["tap"], setting.vdd / 2, START, count)

    def bias_state(self, folder, values):
        """The bias's own operating point with the probe in place, as .ic lines.

        The transient starts from it under uic with the ring at rest, as the ring bench does,
        because the whole deck's first time point failed at ff with the open switch on ra.
        """
        params = " ".join(f"{k}={v}" for k, v in values.items() if k.startswith("dv_"))
        text = spice.deck_text("ring and bias: operating point of the bias", self.setting,
                               BIAS_DECK.format(params=params))
        text = text.replace(self.setting.netlist, self.netlist)
        nodes = spice.run(text, folder, "bias").figures
        if not {"ib_vco", "xbias.gvcf", "vdd"} <= set(nodes):
            raise BenchError(f"{folder}: no operating point of the bias in its log")
        wanted = {name: value for name, value in sorted(nodes.items())
                  if name.startswith("xbias.") or name in ("ib_vco", "ib_cp")}
        wanted["vdd"] = nodes["vdd"]
        return "\n".join(f".ic v({name})={value:.6g}" for name, value in wanted.items())

    def search(self):
        """Highest band that runs at or below the target with vctrl at vsearch."""
        band = 0
        for bit in reversed(range(5)):
            trial = band | (1 << bit)
            found = self.frequency(f"search_band{trial}", trial, VSEARCH, SEARCH_PERIODS, SEARCH_SLOW_PERIOD)
            if found <= TARGET_GHZ * 1e9:
                band = trial
        return band


def measure(bench, band, workers=MAX_WORKERS):
    jobs = {"nominal": {}}
    jobs.update({node: {f"dv_{node}": step} for node, (_, _, step) in PROBES.items()})
    jobs["vctrl"] = {"dv_vctrl": VCTRL_STEP}
    with ThreadPoolExecutor(max_workers=max(1, min(workers, MAX_WORKERS))) as pool:
        futures = {name: pool.submit(bench.frequency, name, band, VCTRL, PERIODS, SLOW_PERIOD, steps)
                   for name, steps in jobs.items()}
        found = {name: future.result() for name, future in futures.items()}
    nominal = found.pop("nominal")
    steps = {node: step for node, (_, _, step) in PROBES.items()}
    steps["vctrl"] = VCTRL_STEP
    return nominal, {node: sensitivity(found[node], nominal, steps[node]) for node in found}


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--corner", help="run standalone at this corner (default: signoff's corner, else tt)")
    parser.add_argument("--band", type=int, help="band to use instead of the search's")
    parser.add_argument("--workers", type=int, default=MAX_WORKERS, help="ngspice processes at once")
    args = parser.parse_args(argv)

    try:
        setting = spice.setting(args.corner, CELLS)
        bench = Bench(setting, setting.run_folder("ringbias"), args.workers)
        band = bench.search() if args.band is None else args.band
        if not 0 <= band <= 31:
            raise BenchError(f"band {band} is outside 0 to 31")
        nominal, sensitivities = measure(bench, band, args.workers)
    except (spice.SimulationError, BenchError, MeasurementError, OSError, ValueError) as error:
        print(f"ringbias: {error}", file=sys.stderr)
        return 1
    finally:
        cpu = resource.getrusage(resource.RUSAGE_CHILDREN)
        cpu_s = cpu.ru_utime + cpu.ru_stime
        print(f"ringbias: {cpu_s:.0f} s cpu at {args.corner or 'signoff corner'}", file=sys.stderr)

    print(f"band = {band}")
    print(f"vctrl_v = {VCTRL * setting.vdd:.4f}")
    print(f"freq_ghz = {nominal / 1e9:.4f}")
    for node, value in sensitivities.items():
        print(f"sens_{node}_ghz_per_v = {value / 1e9:.4f}")
    print(f"cpu_s = {cpu_s:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
