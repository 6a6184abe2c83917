#!/usr/bin/env python3
"""Realignment bench: shift of the ring's ra edge after one pulse, for reference edges placed
5 to 20 ps after and before it, near 4 GHz and near 2 GHz."""

import argparse
import sys
import threading
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

import numpy  # noqa: E402

from dectile import deck, spice  # noqa: E402
from dectile.measure import crossings  # noqa: E402

DECK = Path(__file__).resolve().with_suffix(".sp")
TARGETS = {"4ghz": 4.0, "2ghz": 2.0}
ERRORS = {"plus20": 20e-12, "plus10": 10e-12, "plus5": 5e-12, "zero": 0.0,
          "minus5": -5e-12, "minus10": -10e-12, "minus20": -20e-12}
REFDELAY = 2.6e-9
SEARCH_STOP = 3.2e-9
SETTLE = 1.2e-9
LATER_EDGES = (2, 3, 4)
PLACE_TOLERANCE = 0.5e-12
QUIET_BEFORE = 0.05e-12
WINDOW = 0.3e-9
VCTRL = {"mid": 0.5, "low": 2 / 7, "high": 5 / 7}
MAX_WORKERS = 4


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


def slopes(shifts, errors):
    """beta over +20 and -20, and the shift less the kick over the error at +10 (early) and -10 (late)."""
    for name in ("plus20", "plus10", "zero", "minus10", "minus20"):
        if name not in shifts or name not in errors:
            raise BenchError(f"no shift measured for {name}")
        if not (numpy.isfinite(shifts[name]) and numpy.isfinite(errors[name])):
            raise BenchError(f"shift or error for {name} is not a number")
    for name in ("plus20", "plus10"):
        if errors[name] <= 0:
            raise BenchError(f"{name}: error of {errors[name] * 1e12:.2f} ps has the wrong sign")
    for name in ("minus20", "minus10"):
        if errors[name] >= 0:
            raise BenchError(f"{name}: error of {errors[name] * 1e12:.2f} ps has the wrong sign")
    kick = shifts["zero"]
    return {"beta": (shifts["plus20"] - shifts["minus20"]) / (errors["plus20"] - errors["minus20"]),
            "beta_early": (shifts["plus10"] - kick) / errors["plus10"],
            "beta_late": (shifts["minus10"] - kick) / errors["minus10"]}


class Bench:
    def __init__(self, setting, root, workers=1):
        self.setting = setting
        self.root = Path(root)
        self.title, self.body, self.param_line = deck_body()
        self.found = {}
        self.pulses = {}
        self.workers = max(1, min(workers, MAX_WORKERS))
        self.slots = threading.Semaphore(self.workers)

    def simulate(self, name, band, vctrl, refdelay, raen, stop):
        values = {f"b{k}": (band >> k) & 1 for k in range(5)}
        values.update(vc=f"{vctrl:.4f}", refdelay=f"{refdelay:.6e}", raen=raen, stop=f"{stop:.4e}")
        body = list(self.body)
        body[self.param_line] = ".param " + " ".join(f"{k}={v}" for k, v in values.items())
        text = spice.deck_text(self.title, self.setting, "\n".join(body))
        folder = self.root / name
        with self.slots:
            spice.run(text, folder, "realign")
        data = spice.read_wrdata(folder / "realign.txt", ["ra", "ref_ra", "pulse"])
        half = self.setting.vdd / 2
        window = (data["time"] > refdelay) & (data["time"] < refdelay + WINDOW)
        self.pulses[name] = (data["time"][window], data["pulse"][window])
        return (crossings(data["time"], data["ra"], half, "rise"),
                crossings(data["time"], data["ref_ra"], half, "rise"),
                float(data["pulse"][window].max()))

    def frequency(self, band, vctrl, tag):
        if (band, vctrl) in self.found:
            return self.found[(band, vctrl)]
        ring, _, _ = self.simulate(f"{tag}_band{band}_{vctrl:.2f}", band, vctrl, REFDELAY, 0, SEARCH_STOP)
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


def measure(bench, target, tag):
    band, vctrl, found = bench.operating_point(target, tag)
    period = 1e-9 / found
    stop = REFDELAY + 0.4e-9 + (max(LATER_EDGES) + 2) * period
    ring, ref, _ = bench.simulate(f"{tag}_free", band, vctrl, REFDELAY, 0, stop)
    reference = ref[ref > REFDELAY - 0.1e-9][0]
    nearest = ring[numpy.argmin(abs(ring - reference))]

    def run(item):
        name, error, raen = item
        delay = REFDELAY + (nearest + error - reference)
        return bench.simulate(f"{tag}_{name}_{'on' if raen else 'off'}", band, vctrl, delay, raen, stop)

    jobs = [(name, error, raen) for name, error in ERRORS.items() for raen in (0, 1)]
    with ThreadPoolExecutor(max_workers=bench.workers) as pool:
        runs = dict(zip(jobs, pool.map(run, jobs)))

    shifts, errors = {}, {}
    for name, error in ERRORS.items():
        delay = REFDELAY + (nearest + error - reference)
        ring_off, ref_off, peak_off = runs[(name, error, 0)]
        ring_on, ref_on, peak_on = runs[(name, error, 1)]
        edge = ref_off[ref_off > delay - 0.1e-9][0]
        k = int(numpy.argmin(abs(ring_off - edge)))
        errors[name] = edge - ring_off[k]
        if abs(errors[name] - ERRORS[name]) > PLACE_TOLERANCE:
            raise BenchError(f"{tag} {name}: reference placed {errors[name] * 1e12:.2f} ps from the ring edge")
        if peak_off > bench.setting.vdd / 2 or peak_on < bench.setting.vdd / 2:
            raise BenchError(f"{tag} {name}: pulse did not follow ra_en")
        count = min(len(ring_off), len(ring_on))
        if count < k + max(LATER_EDGES) + 1:
            raise BenchError(f"{tag} {name}: too few ring edges after the realignment")
        before = abs(ring_on[:k] - ring_off[:k])
        if before.size and before.max() > QUIET_BEFORE:
            raise BenchError(f"{tag} {name}: runs differ by {before.max() * 1e12:.3f} ps before the pulse")
        later = numpy.array([ring_on[k + j] - ring_off[k + j] for j in LATER_EDGES])
        if numpy.ptp(later) > 0.1 * max(abs(later.mean()), 1e-12) + 0.3e-12:
            raise BenchError(f"{tag} {name}: later edges disagree ({numpy.ptp(later) * 1e12:.2f} ps)")
        shifts[name] = later.mean()

    time, pulse = bench.pulses[f"{tag}_zero_on"]
    _, ref_zero, _ = runs[("zero", ERRORS["zero"], 1)]
    edge = ref_zero[ref_zero > REFDELAY + (nearest - reference) - 0.1e-9][0]
    opening, closing = window_edges(time, pulse, edge, bench.setting.vdd / 2)
    result = {"band": band, "vctrl": vctrl, "ghz": found, "shifts": shifts,
              "window": (opening, closing)}
    result.update(slopes(shifts, errors))
    return result


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--corner", help="run standalone at this corner (default: signoff's corner, else tt)")
    parser.add_argument("--workers", type=int, default=MAX_WORKERS,
                        help=f"ngspice processes at once, at most {MAX_WORKERS}")
    args = parser.parse_args(argv)
    if not 1 <= args.workers <= MAX_WORKERS:
        parser.error(f"--workers must be 1 to {MAX_WORKERS}")

    try:
        setting = spice.setting(args.corner, deck.cells_of(DECK))
    except spice.SimulationError as error:
        print(f"realign: {error}", file=sys.stderr)
        return 1
    root = setting.run_folder("realign")
    bench = Bench(setting, root, args.workers)

    figures = {}
    try:
        # both targets share the bench's ngspice slots, so their serial band searches overlap
        with ThreadPoolExecutor(max_workers=len(TARGETS)) as pool:
            results = list(pool.map(lambda item: measure(bench, item[1], item[0]), TARGETS.items()))
        for tag, result in zip(TARGETS, results):
            suffix = "" if tag == "4ghz" else f"_{tag}"
            figures[f"ring_{tag}"] = result["ghz"]
            figures[f"band_{tag}"] = result["band"]
            for name in ERRORS:
                if name != "zero":
                    figures[f"shift_ps_for_{name}{suffix}"] = result["shifts"][name] * 1e12
            figures[f"kick_ps_at_zero{suffix}"] = result["shifts"]["zero"] * 1e12
            figures[f"beta_{tag}"] = result["beta"]
            figures[f"beta_early_{tag}"] = result["beta_early"]
            figures[f"beta_late_{tag}"] = result["beta_late"]
            figures[f"window_open_ps{suffix}"] = result["window"][0] * 1e12
            figures[f"window_close_ps{suffix}"] = result["window"][1] * 1e12
            print(f"realign: {tag} at band {result['band']}, vctrl {result['vctrl']:.3f} vdd",
                  file=sys.stderr)
    except (spice.SimulationError, BenchError, OSError, ValueError, IndexError) as error:
        print(f"realign: {error}", file=sys.stderr)
        return 1

    for name, value in figures.items():
        print(f"{name} = {value:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
