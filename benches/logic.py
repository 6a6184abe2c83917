#!/usr/bin/env python3
"""Logic bench: the RTL's loops closed around the cycle model in Verilator, and a reset test in Icarus."""

import argparse
import os
import re
import resource
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from model import cosim  # noqa: E402

BENCHES = ROOT / "benches"
CASE_MODULE = "logic_cases"
RESET_TESTBENCH = BENCHES / "logic_reset_tb.sv"
RESET_TIMEOUT_S = 120
RESET_LINE = re.compile(r"^reset_unknowns = (\d+)$")


class BenchError(RuntimeError):
    pass


def case_names():
    if str(BENCHES) not in sys.path:
        sys.path.append(str(BENCHES))
    import logic_cases
    return list(logic_cases.NAMES)


def count_failures(records):
    """Failed checks of every case; a case that crashed or left no record counts once more."""
    failures = 0
    failed_cases = {}
    for name, record in records.items():
        failed = [check["check"] for check in cosim.failed_checks(record)]
        if record.get("failure"):
            failed.append(record["failure"])
        if failed:
            failed_cases[name] = failed
        failures += len(failed)
    return failures, failed_cases


def run_cases(work_dir, names, blocks_dir=None):
    cases = [{"name": name, **({"blocks_dir": str(blocks_dir)} if blocks_dir else {})} for name in names]
    records = cosim.simulate(work_dir / "verilator", CASE_MODULE, cases, work_dir / "cases", module_dir=BENCHES)
    return records


def blocks_folder(path):
    """A folder that holds blocks_tt.json, blocks_ss.json and blocks_ff.json."""
    folder = Path(path).resolve()
    missing = [name for name in (f"blocks_{corner}.json" for corner in ("tt", "ss", "ff"))
               if not (folder / name).is_file()]
    if missing:
        raise BenchError(f"{folder} holds no {', '.join(missing)}")
    return folder


def sweep_lines(records):
    """One line for each case that swept the trim: skews run, worst kick and misses."""
    lines = []
    for name, record in records.items():
        if "worst_kick_ps" not in record:
            continue
        worst = record["worst_kick_ps"]
        text = "no lock" if worst is None else f"worst kick {worst:+.2f} ps at skew {record['worst_skew_ps']:+.2f} ps"
        if worst is not None and record.get("worst_seed") is not None:
            text += f" of seed {record['worst_seed']}"
        lines.append(f"logic: {name}: {record['skews']} skews, {text}, {record['misses']} missed")
    return lines


def parse_reset(text):
    counts = [int(match.group(1)) for match in map(RESET_LINE.match, text.splitlines()) if match]
    if len(counts) != 1:
        raise BenchError(f"the reset test printed {len(counts)} reset_unknowns lines, one expected")
    return counts[0]


def run_reset(work_dir):
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            raise BenchError(f"{tool} is not installed, so the reset test cannot run")
    binary = work_dir / "reset_tb.vvp"
    compile_command = ["iverilog", "-g2012", "-I", str(cosim.RTL), "-o", str(binary), "-s", "logic_reset_tb",
                       str(RESET_TESTBENCH), *map(str, cosim.sources())]
    result = subprocess.run(compile_command, capture_output=True, text=True, timeout=RESET_TIMEOUT_S)
    if result.returncode != 0:
        raise BenchError(f"iverilog failed on the reset test:\n{result.stdout}{result.stderr}")
    result = subprocess.run(["vvp", "-n", str(binary)], capture_output=True, text=True, timeout=RESET_TIMEOUT_S,
                            cwd=work_dir)
    (work_dir / "reset.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise BenchError(f"vvp failed on the reset test (exit {result.returncode}), see {work_dir / 'reset.log'}")
    return parse_reset(result.stdout)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--case", action="append", help="run only this case (repeatable)")
    parser.add_argument("--blocks", help="folder with the block figures blocks_tt.json, blocks_ss.json and "
                                         "blocks_ff.json to use in place of tests/cases")
    args = parser.parse_args(argv)

    work_dir = Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "logic").resolve()
    work_dir.mkdir(parents=True, exist_ok=True)
    status = 0
    try:
        names = case_names()
        if args.case:
            unknown = sorted(set(args.case) - set(names))
            if unknown:
                raise BenchError(f"no case named {', '.join(unknown)}")
            names = args.case
        blocks_dir = blocks_folder(args.blocks) if args.blocks else None
        records = run_cases(work_dir, names, blocks_dir)
        failures, failed_cases = count_failures(records)
        for line in sweep_lines(records):
            print(line, file=sys.stderr)
        for name, failed in failed_cases.items():
            print(f"logic: case {name} missed: {'; '.join(failed)}", file=sys.stderr)
        print(f"failures = {failures}")
    except (BenchError, cosim.CosimError) as error:
        print(f"logic: {error}", file=sys.stderr)
        status = 1

    try:
        print(f"reset_unknowns = {run_reset(work_dir)}")
    except (BenchError, cosim.CosimError, subprocess.TimeoutExpired) as error:
        print(f"logic: {error}", file=sys.stderr)
        status = 1

    own = resource.getrusage(resource.RUSAGE_SELF)
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    cpu = own.ru_utime + own.ru_stime + children.ru_utime + children.ru_stime
    print(f"logic: {cpu:.1f} s cpu", file=sys.stderr)
    return status


if __name__ == "__main__":
    sys.exit(main())
