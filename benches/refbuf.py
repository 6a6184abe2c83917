#!/usr/bin/env python3
"""Path skew bench: replica delay in the reference buffer against the divider path, at N = 16
near 4 GHz and N = 8 near 2 GHz, with the trim at mid code 64."""

import argparse
import resource
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
sys.path.insert(0, str(Path(__file__).resolve().parent))

import numpy  # noqa: E402

import realign  # noqa: E402
from dectile import deck, ringdeck, spice  # noqa: E402
from dectile.measure import crossings  # noqa: E402

DECK = Path(__file__).resolve().with_suffix(".sp")
RATIOS = {"n16": (16, "4ghz"), "n8": (8, "2ghz")}
STOP = 14e-9
SETTLE = 2e-9
SIGNALS = ["ra", "tap", "dclk", "div", "ref_ra", "ref_pfd"]


def previous(edges, times):
    """The last edge before each time."""
    index = numpy.searchsorted(edges, times) - 1
    if numpy.any(index < 0):
        raise realign.BenchError("an output edge has no input edge before it")
    return edges[index]


def path_delays(data, half, period):
    """Delays of the divider path (ra to div) and of the replica (ref_ra to ref_pfd)."""
    edges = {name: crossings(data["time"], data[name], half, "rise") for name in SIGNALS}
    div = edges["div"][edges["div"] > SETTLE]
    ref_pfd = edges["ref_pfd"][edges["ref_pfd"] > SETTLE]
    if len(div) < 2 or len(ref_pfd) < 2:
        raise realign.BenchError(f"{len(div)} div and {len(ref_pfd)} ref_pfd edges after settling")
    dclk = previous(edges["dclk"], div)
    tap = previous(edges["tap"], dclk)
    ra = previous(edges["ra"], tap)
    for name, late, early in (("div", div, dclk), ("dclk", dclk, tap), ("tap", tap, ra)):
        if numpy.any(late - early > period):
            raise realign.BenchError(f"{name} comes more than a ring period after its input edge")
    ref_ra = previous(edges["ref_ra"], ref_pfd)
    divider_path, replica = div - ra, ref_pfd - ref_ra
    for name, values in (("divider path", divider_path), ("replica", replica)):
        if numpy.ptp(values) > 0.5e-12:
            raise realign.BenchError(f"{name} delay moves by {numpy.ptp(values) * 1e12:.2f} ps between edges")
    return divider_path.mean(), replica.mean()


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--corner", help="run standalone at this corner (default: signoff's corner, else tt)")
    args = parser.parse_args(argv)

    try:
        setting = spice.setting(args.corner, deck.cells_of(DECK))
    except spice.SimulationError as error:
        print(f"refbuf: {error}", file=sys.stderr)
        return 1
    root = setting.run_folder("refbuf")
    figures = {}
    try:
        search = realign.Bench(setting, root / "search", bias=True)
        title, body, _ = realign.deck_body(DECK)
        nodes = ringdeck.bias_nodes(setting, root / "bias")
        nodes["vhold"] = nodes.pop("vctrl")
        kept = {name: value for name, value in nodes.items()
                if name.startswith("xbias.") or name in realign.BIAS_NODES}
        body = realign.swap_bias(body, ringdeck.initial_lines(kept))
        param_line = next(k for k, line in enumerate(body) if line.startswith(".param "))
        for tag, (ratio, target) in RATIOS.items():
            band, vctrl, found = search.operating_point(realign.TARGETS[target], target)
            values = {f"b{k}": (band >> k) & 1 for k in range(5)}
            values.update(vc=f"{vctrl:.4f}", n4=int(ratio == 16), n3=int(ratio != 16), stop=f"{STOP:.4e}")
            lines = list(body)
            lines[param_line] = ".param " + " ".join(f"{k}={v}" for k, v in values.items())
            folder = root / tag
            spice.run(spice.deck_text(title, setting, "\n".join(lines)), folder, "refbuf")
            data = spice.read_wrdata(folder / "refbuf.txt", SIGNALS)
            divider_path, replica = path_delays(data, setting.vdd / 2, 1e-9 / found)
            figures[f"ring_{tag}_ghz"] = found
            figures[f"replica_{tag}_ps"] = replica * 1e12
            figures[f"divider_path_{tag}_ps"] = divider_path * 1e12
            figures[f"skew_{tag}_ps"] = (divider_path - replica) * 1e12
            print(f"refbuf: N = {ratio} at band {band}, vctrl {vctrl:.3f} vdd", file=sys.stderr)
    except (spice.SimulationError, ringdeck.RingError, realign.BenchError, OSError, ValueError) as error:
        print(f"refbuf: {error}", file=sys.stderr)
        return 1

    figures["skew_spread_ps"] = figures["skew_n16_ps"] - figures["skew_n8_ps"]
    for name, value in figures.items():
        print(f"{name} = {value:.4f}")
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"cpu_min = {(usage.ru_utime + usage.ru_stime) / 60:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
