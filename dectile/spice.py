"""Corner headers, cell netlists and batch ngspice runs for the benches."""

import os
import re
import subprocess
import tomllib
from dataclasses import dataclass, field, replace
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
LIMITS = ROOT / "signoff" / "dectile.limits.toml"
CIRCUITS = ROOT / "circuits"

CELLS = ["refbuf", "pulsegen", "raswitch", "vco", "outbuf", "trim",
         "divider", "release", "pfd", "signdet", "cp", "lpf", "vwin", "bias"]

MODEL_FILES = {"tt": "7nm_TT.pm", "ss": "7nm_SS.pm", "ff": "7nm_FF.pm"}

SPICEINIT = """set num_threads=1
set ng_nomodcheck
set norefvalue
set numdgt=10
osdi {osdi}
"""

FIGURE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_.]*)\s*=\s*([-+0-9.eE]+)(\s|$)")
FATAL = re.compile(r"^\s*error\b|failed!|abort|timestep too small|singular matrix|"
                   r"no convergence|simulation interrupted|can't find|unknown subckt|"
                   r"could not find|unable to find", re.IGNORECASE)


class SimulationError(RuntimeError):
    pass


def pdk_root():
    root = os.environ.get("PDK_ROOT", "/opt/pdk")
    if not Path(root, "asap7").is_dir():
        raise SimulationError(f"no asap7 kit under PDK_ROOT={root}")
    return Path(root)


def corners():
    with open(LIMITS, "rb") as handle:
        table = tomllib.load(handle)
    return {c["name"]: c for c in table["corner"]}


def corner_header(name, temp=None, vdd=None, **params):
    """Header text for a corner, the same lines that signoff writes; temp, vdd and params
    override the corner's own (a crossing of the ranges, wire = 2, mismatch and its seed)."""
    table = corners()
    if name not in table:
        raise SimulationError(f"unknown corner {name!r}; known: {', '.join(table)}")
    corner = table[name]
    values = dict(corner["params"])
    unknown = [key for key in params if key not in values and key != "seed"]
    if unknown:
        raise SimulationError(f"unknown corner parameter {', '.join(unknown)}; known: {', '.join(values)}, seed")
    values.update(params)
    model = pdk_root() / "asap7" / "models" / "ngspice" / MODEL_FILES[corner["process"]]
    temp = corner["temp"] if temp is None else temp
    vdd = corner["vdd"] if vdd is None else vdd
    lines = [f"* {name}", f".include {model}", f".option seed={values.pop('seed', 1)}",
             f".temp {temp}", f".param vdd={vdd}"]
    lines += [f".param {key}={value}" for key, value in values.items()]
    return "\n".join(lines) + "\n"


@dataclass
class Setting:
    """Where a bench takes its corner: signoff's files, or its own for a named corner."""

    corner: str
    header: str
    netlist: str
    vdd: float
    temp: float
    params: dict = field(default_factory=dict)
    under_signoff: bool = False

    def with_params(self, **params):
        """The same corner with some .param lines (and the seed) replaced, for mismatch seeds
        under signoff's header as well as standalone."""
        lines = self.header.splitlines()
        for key, value in params.items():
            if key == "seed":
                pattern, line = re.compile(r"^\.option\s+seed\s*="), f".option seed={value}"
            else:
                pattern, line = re.compile(rf"^\.param\s+{re.escape(key)}\s*="), f".param {key}={value}"
            found = [k for k, text in enumerate(lines) if pattern.match(text)]
            if len(found) != 1:
                raise SimulationError(f"the corner header holds {len(found)} lines for {key}, expected one")
            lines[found[0]] = re.sub(r"seed\s*=\s*\S+", f"seed={value}", lines[found[0]]) if key == "seed" else line
        values = dict(self.params)
        values.update(params)
        return replace(self, header="\n".join(lines) + "\n", params=values)

    def run_folder(self, bench):
        """signoff's folder for this bench and corner, else build/BENCH/CORNER."""
        if self.under_signoff:
            return Path(os.environ["SIGNOFF_DIR"])
        return ROOT / "build" / bench / self.corner


def setting(corner=None, cells=None, temp=None, vdd=None, **params):
    """Signoff's header and netlist when it runs the bench, else the corner's own, with temp,
    vdd and params overriding the corner's where given."""
    if corner is None and os.environ.get("SIGNOFF_HEADER"):
        if temp is not None or vdd is not None or params:
            raise SimulationError("signoff's corner takes no overrides; name a corner to run standalone")
        header = Path(os.environ["SIGNOFF_HEADER"]).read_text()
        netlist = Path(os.environ["SIGNOFF_NETLIST"]).read_text()
        params = {}
        for line in header.splitlines():
            match = re.match(r"\.param\s+(\w+)\s*=\s*(\S+)", line)
            if match:
                params[match.group(1)] = float(match.group(2))
        return Setting(os.environ["SIGNOFF_CORNER"], header, netlist,
                       float(os.environ["SIGNOFF_VDD"]), float(os.environ["SIGNOFF_TEMP"]),
                       params, True)
    corner = corner or "tt"
    table = corners()
    if corner not in table:
        raise SimulationError(f"unknown corner {corner!r}; known: {', '.join(table)}")
    header = corner_header(corner, temp, vdd, **params)
    temp = table[corner]["temp"] if temp is None else temp
    vdd = table[corner]["vdd"] if vdd is None else vdd
    values = dict(table[corner]["params"])
    values.update(params)
    values["vdd"] = vdd
    return Setting(corner, header, cell_netlist(cells), vdd, temp, values)


def cell_netlist(cells=None):
    text = []
    for cell in CELLS if cells is None else cells:
        path = CIRCUITS / f"{cell}.sp"
        if not path.is_file():
            raise SimulationError(f"cell {cell} has no netlist at {path}")
        text.append(path.read_text())
    return "\n".join(text)


def write_spiceinit(folder):
    osdi = pdk_root() / "asap7" / "models" / "osdi" / "bsimcmg.osdi"
    if not osdi.is_file():
        raise SimulationError(f"the BSIM-CMG model is missing at {osdi}")
    Path(folder, ".spiceinit").write_text(SPICEINIT.format(osdi=osdi))


@dataclass
class Result:
    log: str
    figures: dict
    folder: Path


def run(deck, folder, name="run"):
    """Run one deck in batch mode in its own folder; any error or abort raises."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    write_spiceinit(folder)
    deck_path = folder / f"{name}.sp"
    deck_path.write_text(deck)
    process = subprocess.run(["ngspice", "-b", deck_path.name], cwd=folder,
                             capture_output=True, text=True)
    log = process.stdout + process.stderr
    (folder / f"{name}.log").write_text(log)
    problems = [line for line in log.splitlines()
                if FATAL.search(line) and not line.lstrip().lower().startswith("warning")]
    if process.returncode != 0 or problems:
        detail = "; ".join(problems[:3]) or f"exit code {process.returncode}"
        raise SimulationError(f"{deck_path}: {detail}")
    return Result(log, parse_figures(log), folder)


def parse_figures(text):
    """Every 'name = number' line, the last value of each name winning."""
    figures = {}
    for line in text.splitlines():
        match = FIGURE.match(line)
        if match:
            figures[match.group(1)] = float(match.group(2))
    return figures


def deck_text(title, setting_, body):
    """A whole deck: title, corner header, cells, then the bench's own lines."""
    return f"{title}\n{setting_.header}\n{setting_.netlist}\n{body}\n.end\n"


def final_voltages(path):
    """Node voltages at the last point of an ascii raw file, by node name."""
    lines = Path(path).read_text().splitlines()
    try:
        count = int(next(l for l in lines if l.startswith("No. Variables:")).split(":")[1])
        points = int(next(l for l in lines if l.startswith("No. Points:")).split(":")[1])
        names_at = lines.index("Variables:") + 1
        values_at = lines.index("Values:") + 1
    except (StopIteration, ValueError) as error:
        raise SimulationError(f"{path} is not an ascii raw file") from error
    names = [lines[names_at + k].split()[1] for k in range(count)]
    kinds = [lines[names_at + k].split()[2] for k in range(count)]
    block = " ".join(lines[values_at:]).split()
    if len(block) != points * (count + 1):
        raise SimulationError(f"{path}: {len(block)} values for {points} points of {count}")
    last = block[-(count + 1):]
    values = {}
    for name, kind, text in zip(names, kinds, last[1:]):
        match = re.fullmatch(r"v\((.+)\)", name)
        if kind == "voltage":
            values[match.group(1) if match else name] = float(text)
    return values


def read_wrdata(path, columns):
    """Columns of an ngspice wrdata file (x1 y1 x2 y2 ...) as named arrays."""
    import numpy

    data = numpy.loadtxt(path, ndmin=2)
    if data.shape[1] != 2 * len(columns):
        raise SimulationError(f"{path}: {data.shape[1]} columns, expected {2 * len(columns)}")
    # wrdata prints time to 11 digits, so the tiny steps at a breakpoint can print as one
    # time repeated. The last sample of each repeated time is kept.
    time = data[:, 0]
    if numpy.any(numpy.diff(time) < 0):
        raise SimulationError(f"{path}: time runs backwards")
    distinct = numpy.r_[numpy.diff(time) > 0, True]
    values = {"time": time[distinct]}
    for index, column in enumerate(columns):
        values[column] = data[distinct, 2 * index + 1]
    return values
