#!/usr/bin/env python3
"""Wire-2 margins: the loop model, the settling run, the realignment switch and the pulse generator
at wire 1 and wire 2 at one corner, in one table."""

import argparse
import json
import math
import re
import subprocess
import sys
import threading
import time
from concurrent.futures import FIRST_COMPLETED, ThreadPoolExecutor, wait
from dataclasses import dataclass
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from dectile import spice, tuning  # noqa: E402
from dectile.measure import MeasurementError  # noqa: E402

WIRES = (1, 2)
MAX_WORKERS = 3
PLACEMENTS = "minus20,minus5,zero,plus5,plus20"
WIRE_LINE = re.compile(r"^\s*\.param\s+wire\s*=\s*([-+0-9.eE]+)\s*$", re.IGNORECASE | re.MULTILINE)

# the model's beta_wire2 job runs at wire 2 whatever the model's own wire
FIXED_WIRE = {"realign_wire2": 2}


class Wire2Error(RuntimeError):
    pass


LOG_LOCK = threading.Lock()


def log(message):
    with LOG_LOCK:
        print(f"wire2: {message}", file=sys.stderr, flush=True)


# parts

@dataclass
class Part:
    name: str
    wire: int
    width: int
    needs: tuple = ()

    @property
    def kind(self):
        return self.name.rsplit("_", 1)[0]


def parts():
    listed = [Part(f"model_wire{wire}", wire, MAX_WORKERS) for wire in WIRES]
    listed += [Part(f"settle_wire{wire}", wire, 1, (f"model_wire{wire}",)) for wire in WIRES]
    listed += [Part(f"realign_wire{wire}", wire, 2) for wire in WIRES]
    listed += [Part(f"pulsegen_wire{wire}", wire, 1) for wire in WIRES]
    return listed


def command(part, corner, folder, width):
    """The command line of one part, run from the project's root."""
    out = str(folder / part.name)
    wire = str(part.wire)
    if part.kind == "model":
        return ["python3", "benches/model.py", "--corner", corner, "--wire", wire, "--workers", str(width),
                "--out", out]
    if part.kind == "settle":
        model = folder / f"model_wire{part.wire}"
        codes = coldstart_codes(model / "model.json")
        return ["python3", "benches/loop.py", "--settle-only", "--corner", corner, "--wire", wire,
                "--blocks", str(model / "blocks.json"), "--band", str(codes["band"]), "--trim", str(codes["trim"]),
                "--icp", str(codes["icp"]), "--workers", str(width), "--out", out]
    if part.kind == "realign":
        return ["python3", "benches/realign.py", "--corner", corner, "--wire", wire, "--placements", PLACEMENTS,
                "--shared-off", "--workers", str(width), "--out", out]
    if part.kind == "pulsegen":
        return ["python3", "-m", "dectile.deck", "benches/pulsegen.sp", "--corner", corner, "--set", f"wire={wire}",
                "--out", out]
    raise Wire2Error(f"unknown part {part.name}")


def coldstart_codes(path):
    record = read_json(path)
    codes = record.get("coldstart")
    if not isinstance(codes, dict) or any(not isinstance(codes.get(key), int) for key in ("band", "trim", "icp")):
        raise Wire2Error(f"{path} holds no cold-start band, trim and icp codes")
    return codes


def read_json(path):
    try:
        return json.loads(Path(path).read_text())
    except (OSError, json.JSONDecodeError) as error:
        raise Wire2Error(f"{path}: {error}") from None


def cpu_minutes(figures):
    if "cpu_min" in figures:
        return figures["cpu_min"]
    if "cpu_s" in figures:
        return figures["cpu_s"] / 60
    raise Wire2Error("the part printed no CPU time")


def without_workers(line):
    if "--workers" not in line:
        return list(line)
    at = line.index("--workers")
    return line[:at] + line[at + 2:]


def run_part(part, corner, folder, width, reuse):
    """Run one part and keep its command, exit code, printed figures and CPU time in part.json."""
    line = command(part, corner, folder, width)
    record_path = folder / part.name / "part.json"
    if reuse and record_path.is_file():
        record = read_json(record_path)
        if without_workers(record.get("command", [])) == without_workers(line):
            log(f"{part.name}: taken from the run of {record['finished']}")
            if record.get("returncode") != 0:
                errors = record_path.with_name("part.err")
                reason = record.get("error") or (" | ".join(errors.read_text().strip().splitlines()[-3:])
                                                 if errors.is_file() else "no reason recorded")
                raise Wire2Error(f"{part.name} failed in the run of {record['finished']}: {reason}")
            return record
    (folder / part.name).mkdir(parents=True, exist_ok=True)
    began = time.time()
    log(f"{part.name}: {' '.join(line)}")
    process = subprocess.run(line, cwd=ROOT, capture_output=True, text=True)
    (folder / part.name / "part.out").write_text(process.stdout)
    (folder / part.name / "part.err").write_text(process.stderr)
    figures = spice.parse_figures(process.stdout)
    tail = " | ".join(process.stderr.strip().splitlines()[-3:])
    record = {"command": line, "returncode": process.returncode, "figures": figures,
              "wall_s": time.time() - began, "finished": time.strftime("%Y-%m-%d %H:%M:%S"),
              "error": tail if process.returncode else None}
    try:
        record["cpu_min"] = cpu_minutes(figures)
    except Wire2Error:
        record["cpu_min"] = math.nan
    record_path.write_text(json.dumps(record, indent=1, default=float) + "\n")
    if process.returncode != 0:
        raise Wire2Error(f"{part.name} exited with {process.returncode}: {tail}")
    log(f"{part.name}: done in {record['wall_s'] / 60:.1f} min wall, {record['cpu_min']:.1f} CPU min")
    return record


def schedule(listed, workers, launch):
    """Start every part whose needs are done while ngspice slots are free, in list order; a part
    takes up to its width in slots."""
    pending, running, done, failed = list(listed), {}, {}, {}
    free = workers
    with ThreadPoolExecutor(max_workers=len(listed)) as pool:
        while pending or running:
            for part in list(pending):
                if any(name in failed for name in part.needs):
                    pending.remove(part)
                    failed[part.name] = Wire2Error("not run, because a part it needs failed")
                elif all(name in done for name in part.needs) and free > 0:
                    width = min(part.width, free)
                    free -= width
                    pending.remove(part)
                    running[pool.submit(launch, part, width)] = (part, width)
            if not running:
                break
            finished, _ = wait(running, return_when=FIRST_COMPLETED)
            for future in finished:
                part, width = running.pop(future)
                free += width
                try:
                    done[part.name] = future.result()
                except (Wire2Error, OSError) as error:
                    failed[part.name] = error
    return done, failed


# wire of every deck

def deck_wire(text):
    """The wire factor that a deck runs at: its last .param wire line, since ngspice takes the last."""
    values = WIRE_LINE.findall(text)
    if not values:
        return None
    return float(values[-1])


def check_decks(folder, wire, fixed=FIXED_WIRE):
    """Every deck under a part's folder runs at the part's wire, save the folders named in fixed."""
    decks = sorted(Path(folder).rglob("*.sp"))
    if not decks:
        raise Wire2Error(f"{folder} holds no deck")
    wrong = []
    for path in decks:
        wanted = next((value for name, value in fixed.items() if name in path.relative_to(folder).parts), wire)
        seen = deck_wire(path.read_text())
        if seen is None or seen != wanted:
            wrong.append(f"{path.relative_to(folder)} at wire {seen}, expected {wanted}")
    if wrong:
        raise Wire2Error(f"{folder}: {len(wrong)} decks at the wrong wire, first {wrong[0]}")
    return len(decks)


# figures

def number(source, key, where):
    if key not in source:
        raise Wire2Error(f"{where} gives no {key}")
    value = source[key]
    if isinstance(value, bool):
        value = int(value)
    if not isinstance(value, (int, float)) or not math.isfinite(value):
        raise Wire2Error(f"{where}: {key} is not a number ({value!r})")
    return float(value)


def curve_kvco(curves, target):
    """Gain in Hz/V of the band curve that holds the target, between its outer points."""
    for curve in curves:
        vctrl, freq = curve.get("vctrl"), curve.get("freq")
        if not isinstance(vctrl, list) or not isinstance(freq, list) or len(vctrl) != len(freq) or len(vctrl) < 2:
            raise Wire2Error("a band curve is garbled")
        if min(freq) <= target <= max(freq) or abs(freq[len(freq) // 2] / target - 1) < 0.1:
            swing = vctrl[-1] - vctrl[0]
            if swing <= 0:
                raise Wire2Error(f"band {curve.get('band')} curve does not rise in vctrl")
            return curve["band"], (freq[-1] - freq[0]) / swing
    raise Wire2Error(f"no band curve near {target / 1e9:g} GHz")


def model_figures(folder):
    model = read_json(folder / "model.json")
    blocks = read_json(folder / "blocks.json")
    where = str(folder / "model.json")
    figures = {name: number(model.get("figures", {}), name, where)
               for name in ("bw_n8_mhz", "bw_n16_mhz", "pm_n8_deg", "pm_n16_deg", "jitter_ps", "jitter_off_ps",
                            "coldstart_us", "relock_us")}
    try:
        ring, realign = blocks["ring"], blocks["realign"]
        low, high = ring["f_low"], ring["f_high"]
        figures["fmin_ghz"] = low[0] / 1e9
        figures["fmax_ghz"] = high[-1] / 1e9
        figures["overlap"] = tuning.overlap(low, high)
        band, gain = curve_kvco(ring["curves"], 4e9)
        figures["kvco_ghz_per_v"] = gain / 1e9
        figures["kvco_band"] = band
        figures["beta_4ghz"] = number(realign["n16"], "beta", f"{folder}/blocks.json realign.n16")
        figures["beta_2ghz"] = number(realign["n8"], "beta", f"{folder}/blocks.json realign.n8")
    except (KeyError, TypeError, IndexError) as error:
        raise Wire2Error(f"{folder}/blocks.json lacks {error}") from None
    except MeasurementError as error:
        raise Wire2Error(f"{folder}/blocks.json: {error}") from None
    codes = model.get("coldstart", {})
    for key in ("band", "trim", "icp"):
        figures[f"coldstart_{key}"] = number(codes, key, f"{where} coldstart")
    return figures


def settle_figures(folder):
    record = read_json(folder / "settle.json")
    settle = record.get("settle", {})
    where = str(folder / "settle.json")
    return {"locked": number(settle, "locked", where), "cycles": number(settle, "cycles", where),
            "worst_error_ps": number(settle, "worst_error_ps", where),
            "period_error": number(settle, "period_error", where), "drift_mv": number(settle, "drift_mv", where)}


def realign_figures(printed, where):
    figures = {}
    for tag in ("4ghz", "2ghz"):
        suffix = "" if tag == "4ghz" else f"_{tag}"
        figures[f"beta_{tag}"] = number(printed, f"beta_{tag}", where)
        figures[f"ring_{tag}"] = number(printed, f"ring_{tag}", where)
        for name in ("plus20", "minus20"):
            figures[f"shift_{name}_{tag}"] = number(printed, f"shift_ps_for_{name}{suffix}", where)
    return figures


def pulsegen_figures(printed, where):
    return {name: number(printed, name, where) for name in
            ("pulse_width_ps", "pulse_lead_ps", "pulse_lag_ps", "ref_ra_delay_ps", "ref_ra_rise_ps", "ref_ra_held_mv")}


# rows: figure, label, source part kind, key, lower and upper limit
ROWS = [
    ("ring_fmin", "lowest frequency, band 0 at the low end (GHz)", "model", "fmin_ghz", None, 2.0),
    ("ring_fmax", "highest frequency, band 31 at the high end (GHz)", "model", "fmax_ghz", 4.0, None),
    ("ring_overlap", "smallest band overlap (bands)", "model", "overlap", 0.25, None),
    ("kvco", "K_vco of the 4 GHz band (GHz/V)", "model", "kvco_ghz_per_v", 0.5, 1.5),
    ("beta_model_4g", "beta within ±5 ps, 4 GHz (model bench)", "model", "beta_4ghz", 0.5, 0.75),
    ("beta_model_2g", "beta within ±5 ps, 2 GHz (model bench)", "model", "beta_2ghz", 0.5, 0.75),
    ("bw_n8", "loop bandwidth, N = 8 (MHz)", "model", "bw_n8_mhz", 3.0, 10.0),
    ("bw_n16", "loop bandwidth, N = 16 (MHz)", "model", "bw_n16_mhz", 3.0, 10.0),
    ("pm_n8", "phase margin, N = 8 (deg)", "model", "pm_n8_deg", 50.0, None),
    ("pm_n16", "phase margin, N = 16 (deg)", "model", "pm_n16_deg", 50.0, None),
    ("jitter", "jitter at 4 GHz, estimate (ps)", "model", "jitter_ps", None, 5.0),
    ("jitter_off", "jitter with realignment off, estimate (ps)", "model", "jitter_off_ps", None, None),
    ("coldstart", "cold start (us)", "model", "coldstart_us", None, 5.0),
    ("relock", "relock 16 to 8 (us)", "model", "relock_us", None, 1.0),
    ("codes", "cold-start band", "model", "coldstart_band", None, None),
    ("locked", "settling run locked", "settle", "locked", 1.0, None),
    ("cycles", "settling run cycles", "settle", "cycles", None, None),
    ("worst_error", "worst error, last 20 cycles (ps)", "settle", "worst_error_ps", -10.0, 10.0),
    ("period_error", "period error", "settle", "period_error", -1e-3, 1e-3),
    ("drift", "vctrl drift (mV a cycle)", "settle", "drift_mv", -0.05, 0.05),
    ("beta_4g", "beta within ±5 ps, near 4 GHz", "realign", "beta_4ghz", 0.5, 0.75),
    ("shift_plus20_4g", "shift for +20 ps, near 4 GHz (ps)", "realign", "shift_plus20_4ghz", None, None),
    ("shift_minus20_4g", "shift for -20 ps, near 4 GHz (ps)", "realign", "shift_minus20_4ghz", None, None),
    ("beta_2g", "beta within ±5 ps, near 2 GHz", "realign", "beta_2ghz", 0.5, 0.75),
    ("shift_plus20_2g", "shift for +20 ps, near 2 GHz (ps)", "realign", "shift_plus20_2ghz", None, None),
    ("shift_minus20_2g", "shift for -20 ps, near 2 GHz (ps)", "realign", "shift_minus20_2ghz", None, None),
    ("window", "window width (ps)", "pulsegen", "pulse_width_ps", 40.0, 60.0),
    ("lead", "window lead over the ref_ra edge (ps)", "pulsegen", "pulse_lead_ps", 0.0, None),
    ("lag", "window lag after the ref_ra edge (ps)", "pulsegen", "pulse_lag_ps", 0.0, None),
    ("ref_ra_delay", "refin to ref_ra delay (ps)", "pulsegen", "ref_ra_delay_ps", None, None),
    ("ref_ra_rise", "ref_ra rise, window shut (ps)", "pulsegen", "ref_ra_rise_ps", None, 15.0),
    ("ref_ra_held", "ref_ra 20 ps after its edge, window open (mV)", "pulsegen", "ref_ra_held_mv", None, None),
]


def margin(value, low, high):
    """Distance to the nearer limit, positive when the value meets both; None without a limit."""
    if not isinstance(value, (int, float)) or isinstance(value, bool) or not math.isfinite(value):
        raise Wire2Error(f"{value!r} is not a number")
    sides = []
    if low is not None:
        sides.append(value - low)
    if high is not None:
        sides.append(high - value)
    return min(sides) if sides else None


def worst(margins):
    """The smallest of the margins given, skipping None; None when there is none."""
    values = [value for value in margins if value is not None]
    if any(not math.isfinite(value) for value in values):
        raise Wire2Error("a margin is not a number")
    return min(values) if values else None


def table(figures, runs, missing=None):
    """Rows of the table from the figures of each part, by part name. A part named in missing
    leaves its cells empty with the reason; any other part without figures fails."""
    missing = missing or {}
    rows = []
    for key, label, kind, name, low, high in ROWS:
        row = {"figure": key, "label": label, "low": low, "high": high, "runs": {}, "missing": {}}
        for wire in WIRES:
            part = f"{kind}_wire{wire}"
            if part in missing:
                row[f"wire{wire}"] = row[f"margin{wire}"] = None
                row["missing"][wire] = missing[part]
                continue
            if part not in figures:
                raise Wire2Error(f"no figures of {part}")
            value = number(figures[part], name, part)
            row[f"wire{wire}"] = value
            row[f"margin{wire}"] = margin(value, low, high)
            row["runs"][wire] = runs[part]
        row["worst_margin"] = worst([row["margin1"], row["margin2"]])
        rows.append(row)
    return rows


def limit_text(low, high):
    if low is not None and high is not None:
        return f"{low:g} to {high:g}"
    if low is not None:
        return f"≥ {low:g}"
    if high is not None:
        return f"≤ {high:g}"
    return ""


def markdown(rows, corner, cpu, runs=None, missing=None):
    def show(value, absent=False):
        if absent:
            return "not computed"
        if value is None:
            return ""
        return f"{value:.3g}" if abs(value) < 1e-2 and value != 0 else f"{value:.4g}"

    lines = [f"wire 1 against wire 2 at {corner}, schematic with every wire load times 1 and 2", "",
             "| figure | limit | wire 1 | margin | wire 2 | margin | source |", "|---|---|---|---|---|---|---|"]
    sources = {"model": "model bench, model on block figures", "settle": "settling run, stand-in ring and divider",
               "realign": "realignment bench, schematic", "pulsegen": "pulsegen bench, schematic"}
    for row in rows:
        kind = next(k for key, _, k, *_ in ROWS if key == row["figure"])
        absent = {wire: wire in row.get("missing", {}) for wire in WIRES}
        lines.append(f"| {row['label']} | {limit_text(row['low'], row['high'])} | {show(row['wire1'], absent[1])} | "
                     f"{show(row['margin1'])} | {show(row['wire2'], absent[2])} | {show(row['margin2'])} | "
                     f"{sources[kind]} |")
    if runs:
        lines += ["", "| run | command | finished | CPU (min) |", "|---|---|---|---|"]
        for name, run in runs.items():
            lines.append(f"| {name} | `{run['command']}` | {run['finished']} | {run['cpu_min']:.1f} |")
    for name, reason in (missing or {}).items():
        lines.append(f"\n{name} not computed: {reason}")
    lines += ["", "CPU (min): " + ", ".join(f"{name} {value:.1f}" for name, value in cpu.items())]
    return "\n".join(lines) + "\n"


def collect(folder, records, failures):
    """Figures of every part that ran, after checking that its decks ran at its wire, and the
    reason for every part without figures."""
    figures, runs = {}, {}
    missing = {name: str(error) for name, error in failures.items()}
    for part in parts():
        if part.name in missing:
            continue
        part_folder = folder / part.name
        record = records[part.name]
        try:
            decks = check_decks(part_folder, part.wire)
            runs[part.name] = {"command": " ".join(record["command"]), "finished": record["finished"],
                               "cpu_min": record["cpu_min"], "decks": decks}
            where = f"{part.name} (printed)"
            if part.kind == "model":
                figures[part.name] = model_figures(part_folder)
            elif part.kind == "settle":
                figures[part.name] = settle_figures(part_folder)
            elif part.kind == "realign":
                figures[part.name] = realign_figures(record["figures"], where)
            else:
                figures[part.name] = pulsegen_figures(record["figures"], where)
        except Wire2Error as error:
            missing[part.name] = str(error)
    return figures, runs, missing


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--workers", type=int, default=MAX_WORKERS,
                        help=f"ngspice processes at once over every part, at most {MAX_WORKERS}")
    parser.add_argument("--reuse", action="store_true",
                        help="take a part that finished in the run folder with the same command instead of running it")
    parser.add_argument("--out", help="run folder (default build/wire2/CORNER)")
    args = parser.parse_args(argv)
    if not 1 <= args.workers <= MAX_WORKERS:
        parser.error(f"--workers must be 1 to {MAX_WORKERS}")

    try:
        spice.setting(args.corner)
    except spice.SimulationError as error:
        print(f"wire2: {error}", file=sys.stderr)
        return 1
    folder = Path(args.out or ROOT / "build" / "wire2" / args.corner).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    began = time.time()

    records, failures = schedule(parts(), args.workers,
                                 lambda part, width: run_part(part, args.corner, folder, width, args.reuse))
    cpu = {name: record["cpu_min"] for name, record in records.items()}
    for name in failures:
        record_path = folder / name / "part.json"
        if record_path.is_file():
            cpu[name] = float(read_json(record_path).get("cpu_min", math.nan))
    cpu["total"] = sum(value for value in cpu.values() if math.isfinite(value))

    try:
        figures, runs, missing = collect(folder, records, failures)
        rows = table(figures, runs, missing)
    except Wire2Error as error:
        print(f"wire2: {error}", file=sys.stderr)
        print(f"cpu_min = {cpu['total']:.2f}")
        return 1

    result = {"corner": args.corner, "rows": rows, "figures": figures, "runs": runs, "missing": missing,
              "cpu_min": cpu, "wall_s": time.time() - began}
    (folder / "wire2.json").write_text(json.dumps(result, indent=1) + "\n")
    text = markdown(rows, args.corner, cpu, runs, missing)
    (folder / "wire2.md").write_text(text)
    print(text)
    for name, reason in missing.items():
        print(f"wire2: {name} not computed: {reason}", file=sys.stderr)
    print(f"cpu_min = {cpu['total']:.2f}")
    return 1 if missing else 0


if __name__ == "__main__":
    sys.exit(main())
