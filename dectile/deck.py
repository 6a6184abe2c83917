"""Run a block bench deck at one corner, with the header and cells that signoff would give it.

    python3 -m dectile.deck benches/pfd.sp --corner tt [--set wire=2]
"""

import argparse
import re
import resource
import sys
from pathlib import Path

from dectile import spice

OWN_INCLUDE = re.compile(r"^\s*\.(include|inc|lib)\s+\S*(circuits/|7nm_)", re.IGNORECASE)


CELL_INCLUDE = re.compile(r"circuits/(\w+)\.sp")


def cells_of(deck_path):
    """The cells a deck includes, as signoff would supply them."""
    return [match.group(1) for line in Path(deck_path).read_text().splitlines()
            if OWN_INCLUDE.match(line) and (match := CELL_INCLUDE.search(line))
            and match.group(1) != "dectile"]


def prepare(deck_path, setting):
    lines = Path(deck_path).read_text().splitlines()
    if not lines:
        raise spice.SimulationError(f"{deck_path} is empty")
    body = [line for line in lines[1:] if not OWN_INCLUDE.match(line)]
    while body and body[-1].strip().lower() in ("", ".end"):
        body.pop()
    return spice.deck_text(lines[0], setting, "\n".join(body))


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("deck")
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--set", action="append", default=[], metavar="PARAM=VALUE")
    parser.add_argument("--out", default=None, help="run folder (default build/benches/DECK/CORNER)")
    args = parser.parse_args(argv)

    overrides = dict(item.split("=", 1) for item in args.set)
    try:
        setting = spice.setting(args.corner, cells_of(args.deck))
        if overrides:
            setting.header = spice.corner_header(args.corner, **overrides)
    except spice.SimulationError as error:
        print(f"{args.deck}: {error}", file=sys.stderr)
        return 1
    name = Path(args.deck).stem
    suffix = "".join(f"_{k}{v}" for k, v in overrides.items())
    folder = Path(args.out or spice.ROOT / "build" / "benches" / name / f"{args.corner}{suffix}")
    try:
        result = spice.run(prepare(args.deck, setting), folder, name)
    except spice.SimulationError as error:
        print(f"{name}: {error}", file=sys.stderr)
        return 1
    for key, value in result.figures.items():
        print(f"{key} = {value:.6g}")
    print(f"cpu_s = {children_cpu_seconds():.2f}")
    return 0


def children_cpu_seconds():
    """CPU time of the finished child processes (ngspice), user and system."""
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


if __name__ == "__main__":
    sys.exit(main())
