#!/usr/bin/env python3
"""Realignment bench: shift of the ring's ra edge after one pulse, for reference edges placed
5 to 20 ps after and before it, near 4 GHz and near 2 GHz."""

import argparse
import resource
import sys
import threading
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

import numpy  # noqa: E402

from dectile import deck, ringdeck, spice  # noqa: E402
from dectile.measure import crossings  # noqa: E402

DECK = Path(__file__).resolve().with_suffix(".sp")
TARGETS = {"4ghz": 4.0, "2ghz": 2.0}
ERRORS = {"plus20": 20e-12, "plus10": 10e-12, "plus5": 5e-12, "zero": 0.0,
          "minus5": -5e-12, "minus10": -10e-12, "minus20": -20e-12}
FIT = ("minus5", "zero", "plus5")
REFDELAY = 2.6e-9
SEARCH_STOP = 3.2e-9
SETTLE = 1.2e-9
LATER_EDGES = (2, 3, 4)
PLACE_TOLERANCE = 0.5e-12
QUIET_BEFORE = 0.05e-12
WINDOW = 0.3e-9
VCTRL = {"mid": 0.5, "low": 2 / 7, "high": 5 / 7}
MAX_WORKERS = 4
MAX_STEP = 1e-12
BIAS_GROUP = "* ib_vco source"
BIAS_NODES = ("vdd", "ib_vco", "ib_cp", "vhold")

BIAS_LINES = """* ib_vco from the bias block, started from its own operating point
xbias ref_pg vdd 0 0 ib_vco ib_cp vhold vdd 0 bias
ncp ib_cp ib_cp 0 0 nmos_rvt nfin=2 l=40n
cw_ib_cp ib_cp 0 {0.15f*wire}
cw_vhold vhold 0 {0.15f*wire}"""


class BenchError(RuntimeError):
    pass


def deck_body(path=DECK):
    lines = path.read_text().splitlines()
    body = [line for line in lines[1:] if not deck.OWN_INCLUDE.match(line)]
    while body and body[-1].strip().lower() in ("", ".end"):
        body.pop()
    params = [k for k, line in enumerate(body) if line.startswith(".param ")]
    if len(params) != 1:
        raise BenchError(f"{path.name}: expected one .param line, found {len(params)}")
    return lines[0], body, params[0]


def swap_bias(body, initial):
    """The deck body with its ib_vco group replaced by the bias block and its .ic lines."""
    starts = [k for k, line in enumerate(body) if line.strip() == BIAS_GROUP]
    if len(starts) != 1:
        raise BenchError(f"deck holds {len(starts)} '{BIAS_GROUP}' groups, expected one")
    end = starts[0]
    while end < len(body) and body[end].strip():
        end += 1
    return body[:starts[0]] + BIAS_LINES.splitlines() + initial.splitlines() + body[end:]


def window_edges(time, pulse, reference, level):
    """Opening and closing of the pulse that holds the reference edge, relative to that edge."""
    time, pulse = numpy.asarray(time, dtype=float), numpy.asarray(pulse, dtype=float)
    if time.size < 2 or time.shape != pulse.shape or not numpy.all(numpy.isfinite(pulse)):
        raise BenchError("pulse waveform is empty or garbled")
    opens = crossings(time, pulse, level, "rise")
    closes = crossings(time, pulse, level, "fall")
    before, after = opens[opens <= reference], closes[closes > reference]
    if not before.size or not after.size or (closes[closes <= reference] > before[-1]).any():
        raise BenchError(f"no pulse holds the reference edge at {reference * 1e9:.4f} ns")
    return before[-1] - reference, after[0] - reference


def _points(shifts, errors, names):
    for name in names:
        if name not in shifts or name not in errors:
            raise BenchError(f"no shift measured for {name}")
        try:
            shift, error = float(shifts[name]), float(errors[name])
        except (TypeError, ValueError):
            raise BenchError(f"shift or error for {name} is not a number") from None
        if not (numpy.isfinite(shift) and numpy.isfinite(error)):
            raise BenchError(f"shift or error for {name} is not a number")
        nominal = ERRORS.get(name)
        if nominal is None:
            raise BenchError(f"{name} is not a placement of the bench")
        if nominal and numpy.sign(error) != numpy.sign(nominal):
            raise BenchError(f"{name}: error of {error * 1e12:.2f} ps has the wrong sign")
    return (numpy.array([float(errors[name]) for name in names]),
            numpy.array([float(shifts[name]) for name in names]))


def beta_fit(shifts, errors, names=FIT):
    """Least-squares slope of shift against error over the named placements, and the shift at zero."""
    error, shift = _points(shifts, errors, names)
    if numpy.ptp(error) <= 0:
        raise BenchError("the placements do not spread the error")
    slope = numpy.sum((error - error.mean()) * (shift - shift.mean())) / numpy.sum((error - error.mean()) ** 2)
    _, zero = _points(shifts, errors, ("zero",))
    return {"beta": float(slope), "kick": float(zero[0])}


def secant(shifts, errors, early="plus20", late="minus20"):
    """Slope of shift against error between two placements."""
    error, shift = _points(shifts, errors, (early, late))
    return float((shift[0] - shift[1]) / (error[0] - error[1]))


class Bench:
    def __init__(self, setting, root, workers=1, bias=False, wire=1, step=MAX_STEP):
        self.setting = ringdeck.with_wire(setting, wire)
        self.step = step
        self.wire = wire
        self.root = Path(root)
        self.title, self.body, self.param_line = deck_body()
        self.bias = bias
        self.found = {}
        self.pulses = {}
        self.workers = max(1, min(workers, MAX_WORKERS))
        self.slots = threading.Semaphore(self.workers)
        self.lock = threading.Lock()
        self.cpu = 0.0
        if bias:
            nodes = ringdeck.bias_nodes(self.setting, self.root / "bias")
            nodes["vhold"] = nodes.pop("vctrl")
            kept = {name: value for name, value in nodes.items()
                    if name.startswith("xbias.") or name in BIAS_NODES}
            self.body = swap_bias(self.body, ringdeck.initial_lines(kept))
            self.param_line = next(k for k, line in enumerate(self.body) if line.startswith(".param "))

    def simulate(self, name, band, vctrl, refdelay, raen, stop):
        values = {f"b{k}": (band >> k) & 1 for k in range(5)}
        values.update(vc=f"{vctrl:.4f}", refdelay=f"{refdelay:.6e}", raen=raen, stop=f"{stop:.4e}",
                      tmax=f"{self.step:.2e}")
        body = list(self.body)
        body[self.param_line] = ".param " + " ".join(f"{k}={v}" for k, v in values.items())
        text = spice.deck_text(self.title, self.setting, "\n".join(body))
        folder = self.root / name
        with self.slots:
            result = spice.run(text, folder, "realign")
        ringdeck.check_wire(result, self.wire)
        with self.lock:
            self.cpu += ringdeck.cpu_seconds(result.log)
        data = spice.read_wrdata(folder / "realign.txt", ["ra", "ref_ra", "pulse"])
        half = self.setting.vdd / 2
        window = (data["time"] > refdelay) & (data["time"] < refdelay + WINDOW)
        self.pulses[name] = (data["time"][window], data["pulse"][window])
        return {"ring": crossings(data["time"], data["ra"], half, "rise"),
                "ref": crossings(data["time"], data["ref_ra"], half, "rise"),
                "ref_fall": crossings(data["time"], data["ref_ra"], half, "fall"),
                "peak": float(data["pulse"][window].max())}

    def frequency(self, band, vctrl, tag):
        if (band, vctrl) in self.found:
            return self.found[(band, vctrl)]
        ring = self.simulate(f"{tag}_band{band}_{vctrl:.2f}", band, vctrl, REFDELAY, 0, SEARCH_STOP)["ring"]
        edges = ring[ring > SETTLE]
        if len(edges) < 3:
            raise BenchError(f"band {band}: {len(edges)} ra edges after {SETTLE * 1e9:.1f} ns")
        self.found[(band, vctrl)] = 1e-9 / numpy.diff(edges).mean()
        return self.found[(band, vctrl)]

    def operating_point(self, target, tag):
        """Highest band at or below the target with vctrl mid range, else at the end of the range that holds it."""
        for name in ("mid", "low", "high"):
            vctrl = VCTRL[name]
            band = 0
            for bit in reversed(range(5)):
                trial = band | (1 << bit)
                if self.frequency(trial, vctrl, tag) <= target:
                    band = trial
            found = self.frequency(band, vctrl, tag)
            if name == "mid" and band == 0 and found > target:
                continue
            if name == "mid" and band == 31 and found < 0.95 * target:
                continue
            return band, vctrl, found
        raise BenchError(f"no band and vctrl near {target} GHz")


def shift_after(on, off, k, tag, name):
    """Mean shift of the ring edges two to four periods after the pulse, with the checks that the runs
    agree before it and that the later edges agree with each other."""
    ring_on, ring_off = on["ring"], off["ring"]
    if min(len(ring_off), len(ring_on)) < k + max(LATER_EDGES) + 1:
        raise BenchError(f"{tag} {name}: too few ring edges after the realignment")
    later = numpy.array([ring_on[k + j] - ring_off[k + j] for j in LATER_EDGES])
    if numpy.ptp(later) > 0.1 * max(abs(later.mean()), 1e-12) + 0.3e-12:
        raise BenchError(f"{tag} {name}: later edges disagree ({numpy.ptp(later) * 1e12:.2f} ps)")
    before = abs(ring_on[:k] - ring_off[:k])
    return later.mean(), (before.max() if before.size else 0.0)


def placements(bench, tag, band, vctrl, found, names, shared_off=False):
    """Shift of the ring edge for each named placement of the reference edge.

    Each placement runs with ra_en high and is compared with a run with ra_en low. With
    shared_off the free run serves as that run for every placement whose ring edges agree with
    it before the pulse and whose reference edges are the free run's moved by the placement,
    and any other placement gets its own run with ra_en low.
    """
    period = 1e-9 / found
    stop = REFDELAY + 0.2e-9 + (max(LATER_EDGES) + 1) * period
    free = bench.simulate(f"{tag}_free", band, vctrl, REFDELAY, 0, stop)
    reference = free["ref"][free["ref"] > REFDELAY - 0.1e-9][0]
    k = int(numpy.argmin(abs(free["ring"] - reference)))
    nearest = free["ring"][k]
    delays = {name: REFDELAY + (nearest + ERRORS[name] - reference) for name in names}

    def run(item):
        name, raen = item
        return bench.simulate(f"{tag}_{name}_{'on' if raen else 'off'}", band, vctrl, delays[name], raen, stop)

    jobs = [(name, 1) for name in names] + ([] if shared_off else [(name, 0) for name in names])
    with ThreadPoolExecutor(max_workers=bench.workers) as pool:
        runs = dict(zip(jobs, pool.map(run, jobs)))
    on_runs = {name: runs[(name, 1)] for name in names}

    shifts, errors, own_off = {}, {}, []
    for name in names:
        on, moved = on_runs[name], delays[name] - REFDELAY
        if on["peak"] < bench.setting.vdd / 2:
            raise BenchError(f"{tag} {name}: pulse did not follow ra_en")
        if shared_off:
            shift, before = shift_after(on, free, k, tag, name)
            falls = free["ref_fall"] + moved
            count = min(len(falls), len(on["ref_fall"]))
            drift = numpy.max(abs(on["ref_fall"][:count] - falls[:count])) if count else numpy.inf
            if before <= QUIET_BEFORE and drift <= PLACE_TOLERANCE:
                shifts[name], errors[name] = shift, ERRORS[name]
                continue
        off = runs.get((name, 0)) or run((name, 0))
        own_off.append(name)
        if off["peak"] > bench.setting.vdd / 2:
            raise BenchError(f"{tag} {name}: pulse did not follow ra_en")
        edge = off["ref"][off["ref"] > delays[name] - 0.1e-9][0]
        index = int(numpy.argmin(abs(off["ring"] - edge)))
        errors[name] = edge - off["ring"][index]
        if abs(errors[name] - ERRORS[name]) > PLACE_TOLERANCE:
            raise BenchError(f"{tag} {name}: reference placed {errors[name] * 1e12:.2f} ps from the ring edge")
        shift, before = shift_after(on, off, index, tag, name)
        if before > QUIET_BEFORE:
            raise BenchError(f"{tag} {name}: runs differ by {before * 1e12:.3f} ps before the pulse")
        shifts[name] = shift

    window = None
    if "zero" in names:
        time, pulse = bench.pulses[f"{tag}_zero_on"]
        edge = on_runs["zero"]["ref"][on_runs["zero"]["ref"] > delays["zero"] - 0.1e-9][0]
        window = window_edges(time, pulse, edge, bench.setting.vdd / 2)
    return {"band": band, "vctrl": vctrl, "ghz": found, "shifts": shifts, "errors": errors,
            "window": window, "own_off": own_off}


def measure(bench, target, tag, names=tuple(ERRORS), shared_off=False):
    band, vctrl, found = bench.operating_point(target, tag)
    result = placements(bench, tag, band, vctrl, found, list(names), shared_off)
    result.update(beta_fit(result["shifts"], result["errors"]))
    result["beta_20"] = secant(result["shifts"], result["errors"])
    return result


def placement_names(text):
    names = [name.strip() for name in text.split(",") if name.strip()]
    unknown = [name for name in names if name not in ERRORS]
    if unknown:
        raise argparse.ArgumentTypeError(f"unknown placement {', '.join(unknown)}; known: {', '.join(ERRORS)}")
    missing = [name for name in FIT + ("plus20", "minus20") if name not in names]
    if missing:
        raise argparse.ArgumentTypeError(f"the fit and the secant need {', '.join(missing)}")
    return tuple(name for name in ERRORS if name in names)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--corner", help="run standalone at this corner (default: signoff's corner, else tt)")
    parser.add_argument("--workers", type=int, default=2, help=f"ngspice processes at once, at most {MAX_WORKERS}")
    parser.add_argument("--wire", type=int, choices=(1, 2), default=1, help="wire factor of every deck")
    parser.add_argument("--placements", type=placement_names, default=tuple(ERRORS),
                        help="comma-separated placements (default: all)")
    parser.add_argument("--shared-off", action="store_true",
                        help="compare with the free run where it serves, as the model bench does")
    parser.add_argument("--out", help="run folder (default: signoff's, else build/realign/CORNER)")
    args = parser.parse_args(argv)
    if not 1 <= args.workers <= MAX_WORKERS:
        parser.error(f"--workers must be 1 to {MAX_WORKERS}")

    try:
        setting = spice.setting(args.corner, deck.cells_of(DECK) + ["bias"])
        root = Path(args.out) if args.out else setting.run_folder("realign")
        bench = Bench(setting, root, args.workers, bias=True, wire=args.wire)
    except (spice.SimulationError, ringdeck.RingError, BenchError) as error:
        print(f"realign: {error}", file=sys.stderr)
        return 1

    figures = {}
    try:
        # both targets share the bench's ngspice slots, so their serial band searches overlap
        with ThreadPoolExecutor(max_workers=len(TARGETS)) as pool:
            results = list(pool.map(lambda item: measure(bench, item[1], item[0], args.placements, args.shared_off),
                                    TARGETS.items()))
        for tag, result in zip(TARGETS, results):
            suffix = "" if tag == "4ghz" else f"_{tag}"
            figures[f"ring_{tag}"] = result["ghz"]
            figures[f"band_{tag}"] = result["band"]
            for name in args.placements:
                if name != "zero":
                    figures[f"shift_ps_for_{name}{suffix}"] = result["shifts"][name] * 1e12
            figures[f"kick_ps_at_zero{suffix}"] = result["kick"] * 1e12
            figures[f"beta_{tag}"] = result["beta"]
            figures[f"beta_20_{tag}"] = result["beta_20"]
            figures[f"window_open_ps{suffix}"] = result["window"][0] * 1e12
            figures[f"window_close_ps{suffix}"] = result["window"][1] * 1e12
            print(f"realign: {tag} at band {result['band']}, vctrl {result['vctrl']:.3f} vdd",
                  file=sys.stderr)
    except (spice.SimulationError, ringdeck.RingError, BenchError, OSError, ValueError, IndexError) as error:
        print(f"realign: {error}", file=sys.stderr)
        return 1

    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    figures["cpu_min"] = (usage.ru_utime + usage.ru_stime) / 60
    for name, value in figures.items():
        print(f"{name} = {value:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
