#!/usr/bin/env python3
"""Each block's shortest bench at tt, ss, ff and the crossings of the specification's ranges,
with one table of the figures against their limits."""

import argparse
import json
import resource
import sys
import time
from concurrent.futures import ProcessPoolExecutor
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
sys.path.insert(0, str(Path(__file__).resolve().parent))

from dectile import crossings, deck, spice  # noqa: E402

BENCHES = Path(__file__).resolve().parent
MAX_WORKERS = 4
REALIGN_PLACEMENTS = ("minus5", "zero", "plus5", "plus20", "minus20")


def point_setting(point, cells):
    if point in crossings.CORNERS:
        return spice.setting(point, cells)
    corner, overrides = crossings.CROSSINGS[point]
    return spice.setting(corner, cells, **overrides)


def children_cpu():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def run_deck(name, point, folder):
    path = BENCHES / f"{name}.sp"
    setting = point_setting(point, deck.cells_of(path))
    result = spice.run(deck.prepare(path, setting), folder, name)
    return result.log


def run_realign(point, folder):
    """realign.py's own search and placements, cut to the beta fit and the shifts at 20 ps."""
    import realign

    setting = point_setting(point, deck.cells_of(realign.DECK) + ["bias"])
    bench = realign.Bench(setting, folder, workers=1, bias=True)
    lines = []
    for tag, target in realign.TARGETS.items():
        band, vctrl, found = bench.operating_point(target, tag)
        result = realign.placements(bench, tag, band, vctrl, found, list(REALIGN_PLACEMENTS), shared_off=True)
        result.update(realign.beta_fit(result["shifts"], result["errors"]))
        result["beta_20"] = realign.secant(result["shifts"], result["errors"])
        suffix = "" if tag == "4ghz" else f"_{tag}"
        figures = {f"ring_{tag}": found, f"band_{tag}": band, f"vctrl_{tag}": vctrl,
                   f"beta_{tag}": result["beta"], f"beta_20_{tag}": result["beta_20"],
                   f"kick_ps_at_zero{suffix}": result["kick"] * 1e12,
                   f"window_open_ps{suffix}": result["window"][0] * 1e12,
                   f"window_close_ps{suffix}": result["window"][1] * 1e12,
                   f"own_off_runs{suffix}": len(result["own_off"])}
        for placement in ("plus20", "minus20"):
            figures[f"shift_ps_for_{placement}{suffix}"] = result["shifts"][placement] * 1e12
        lines += [f"{key} = {value:.6g}" for key, value in figures.items()]
    log = "\n".join(lines) + "\n"
    Path(folder, "realign_figures.log").write_text(log)
    return log


def job(point, name, root):
    """One deck at one point, in a worker process of its own so that its CPU time is its own."""
    folder = Path(root) / point / name
    names = {figure.name for figure in crossings.FIGURES if figure.deck == name}
    start_cpu, start = children_cpu(), time.monotonic()
    outcome = {"point": point, "deck": name, "folder": str(folder), "error": None}
    try:
        log = run_realign(point, folder) if name == "realign" else run_deck(name, point, folder)
        outcome["figures"], outcome["problems"] = crossings.read_figures(log, names)
        outcome["printed"] = {key: value for key, value in spice.parse_figures(log).items()
                              if key not in names}
    except Exception as error:  # noqa: BLE001
        # any failure of one run is a FAIL of its row, never a stop of the others
        outcome["error"] = f"{type(error).__name__}: {error}"
        outcome["figures"], outcome["problems"] = {}, {key: "run failed" for key in names}
    outcome["cpu_s"] = children_cpu() - start_cpu
    outcome["wall_s"] = time.monotonic() - start
    return outcome


def table(runs, names):
    rows = []
    for figure in crossings.FIGURES:
        if figure.deck not in names:
            continue
        values, reasons = {}, {}
        for point in crossings.POINTS:
            outcome = runs.get((point, figure.deck))
            if outcome is None:
                reasons[point] = "not run"
            elif figure.name in outcome["figures"]:
                values[point] = outcome["figures"][figure.name]
            else:
                reasons[point] = outcome["problems"].get(figure.name, "missing")
        rows.append(crossings.judge(figure, values, reasons))
    return rows


def write(root, report, runs, names):
    """Judge the runs, write table.md and table.json, and return the runs that failed."""
    rows = table(runs, names)
    failed = [f"{name} at {point}" for (point, name), outcome in runs.items()
              if outcome["error"] or outcome["problems"]]
    report.update(runs={f"{point}/{name}": outcome for (point, name), outcome in runs.items()},
                  rows=rows, failed_runs=failed)
    (root / "table.md").write_text(crossings.markdown(rows))
    (root / "table.json").write_text(json.dumps(report, indent=1) + "\n")
    misses = [row for row in rows if row["fail"]]
    print(f"crossings: {len(rows)} figures, {len(misses)} with a FAIL, table in {root / 'table.md'}")
    for name in failed:
        print(f"crossings: {name} did not run or gave no figure", file=sys.stderr)
    return failed


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--workers", type=int, default=2, help=f"ngspice processes at once, at most {MAX_WORKERS}")
    parser.add_argument("--points", default=",".join(crossings.POINTS), help="corners and crossings to run")
    parser.add_argument("--decks", default=",".join(crossings.decks()), help="decks to run")
    parser.add_argument("--out", default=str(spice.ROOT / "build" / "crossings"))
    parser.add_argument("--rejudge", action="store_true",
                        help="judge the runs saved in OUT/table.json again, without ngspice")
    args = parser.parse_args(argv)
    if not 1 <= args.workers <= MAX_WORKERS:
        parser.error(f"--workers must be 1 to {MAX_WORKERS}")
    points, names = args.points.split(","), args.decks.split(",")
    unknown = [p for p in points if p not in crossings.POINTS] + [d for d in names if d not in crossings.decks()]
    if unknown:
        parser.error(f"unknown point or deck: {', '.join(unknown)}")
    root = Path(args.out)

    if args.rejudge:
        try:
            report = json.loads((root / "table.json").read_text())
            runs = {tuple(key.split("/")): outcome for key, outcome in report["runs"].items()}
        except (OSError, ValueError, KeyError) as error:
            print(f"crossings: no saved runs in {root / 'table.json'}: {error}", file=sys.stderr)
            return 1
        names = list(dict.fromkeys(name for _, name in runs))
        failed = write(root, report, runs, names)
        print(f"wall_min = {report['wall_min']:.2f}")
        print(f"cpu_min = {report['cpu_min']:.2f}")
        return 1 if failed else 0

    root.mkdir(parents=True, exist_ok=True)
    start = time.monotonic()

    # the realignment searches are the longest serial chains, so they start first
    order = sorted(names, key=lambda name: name != "realign")
    jobs = [(point, name) for name in order for point in points]
    runs = {}
    with ProcessPoolExecutor(max_workers=args.workers) as pool:
        futures = {pool.submit(job, point, name, str(root)): (point, name) for point, name in jobs}
        for future in futures:
            outcome = future.result()
            runs[futures[future]] = outcome
            state = outcome["error"] or ", ".join(f"{k} {v}" for k, v in outcome["problems"].items()) or "ok"
            print(f"crossings: {outcome['deck']} at {outcome['point']}: {state} "
                  f"({outcome['cpu_s'] / 60:.2f} CPU min)", file=sys.stderr, flush=True)

    wall, cpu = time.monotonic() - start, children_cpu()
    report = {
        "command": "python3 benches/crossings.py " + " ".join(argv if argv is not None else sys.argv[1:]),
        "points": {point: {"corner": crossings.CROSSINGS[point][0] if point in crossings.CROSSINGS else point,
                           "overrides": crossings.CROSSINGS.get(point, (None, {}))[1]} for point in crossings.POINTS},
        "header": {point: point_setting(point, []).header for point in points},
        "cpu_min": cpu / 60,
        "wall_min": wall / 60,
    }
    failed = write(root, report, runs, names)
    print(f"wall_min = {wall / 60:.2f}")
    print(f"cpu_min = {cpu / 60:.2f}")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
