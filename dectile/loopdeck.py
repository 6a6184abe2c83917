"""The closed-loop deck: circuits/dectile.sp with its controls, reference and loads."""

import os
import re
import subprocess
from dataclasses import dataclass, field
from pathlib import Path

from dectile import spice

BEHAVIOURAL = spice.ROOT / "benches" / "behavioural"
BENCHES = spice.ROOT / "benches"
TOP = spice.CIRCUITS / "dectile.sp"

T_REF = 4e-9
EDGE = 15e-12
TRIM_BITS = 7
SOURCE_OHMS = 200
CONTROL_OHMS = 1000
CLOCK_LOAD = 20e-15
STATUS_LOAD = 0.5e-15
# the logic's clock pin on refck: a clock buffer's input (0.54 fF for the kit's BUFx4) and its wire
LOGIC_CLOCK_LOAD = 1e-15

# the release block after div_rst was low at a falling ref_pfd edge, with rst still high, so that
# rst falls after the next rising ref_pfd edge (a start while ref_pfd is low)
ARMED = {"s_master": 1, "s_master_b": 0, "s_slave": 0, "armed": 1, "t_master": 1, "t_master_b": 0,
         "t_slave": 1, "run": 0, "run_d": 1, "run_dd": 0}

SAVED = ["v(refin)", "v(xdut.ref_pfd)", "v(xdut.ref_ra)", "v(xdut.div)", "v(xdut.ra)",
         "v(clkout)", "v(xdut.vctrl)", "v(xdut.up)", "v(xdut.dn)", "v(sign)", "v(win)",
         "i(vsupply)"]


@dataclass
class LoopSetup:
    band: int
    trim: int
    icp: int
    vctrl: float
    ratio: int = 16
    first_ref: float = 6e-9
    # div_rst falls at release. armed: div_rst is low from the start and the release block starts
    # armed, so rst falls after the first rising ref_pfd edge; release then only marks the time
    # from which divider edges count.
    release: float = 0.5e-9
    armed: bool = False
    cycles: int = 40
    ra_en: int = 1
    acq: int = 0
    hold: int = 0
    cp_en: int = 1
    vsel: int = 2
    tmax: float = 1e-12
    stop: float | None = None
    behavioural: set = field(default_factory=set)
    state: dict = field(default_factory=dict)
    # stand-in parameters by cell, in place of the values in benches/behavioural
    fitted: dict = field(default_factory=dict)
    # top-level nodes to pin, beside the state inside xdut
    top_state: dict = field(default_factory=dict)
    # pinned: .ic pins the state and the operating point solves the rest; else uic from the state
    pinned: bool = False
    step: float = 0.0
    step_edge: int = 4

    def end_time(self):
        return self.stop if self.stop is not None else self.first_ref + self.cycles * T_REF


def subckts(netlist):
    """Split a netlist into its subcircuits by name."""
    blocks = {}
    name = None
    lines = []
    for line in netlist.splitlines():
        match = re.match(r"\s*\.subckt\s+(\S+)", line, re.IGNORECASE)
        if match:
            name, lines = match.group(1).lower(), [line]
            continue
        if name is not None:
            lines.append(line)
            if re.match(r"\s*\.ends\b", line, re.IGNORECASE):
                blocks[name] = "\n".join(lines)
                name = None
    return blocks


def refit(text, cell, values):
    """A stand-in's text with some of its .param values replaced."""
    for name, value in values.items():
        pattern = re.compile(rf"(^\.param\b.*?\s){re.escape(name)}=\S+", re.MULTILINE | re.IGNORECASE)
        text, count = pattern.subn(lambda match: f"{match.group(1)}{name}={value:.9g}", text)
        if count != 1:
            raise spice.SimulationError(f"the {cell} stand-in has no parameter {name}")
    return text


def standin(cell, fitted=None):
    path = BEHAVIOURAL / f"{cell}.sp"
    if not path.is_file():
        raise spice.SimulationError(f"no behavioural stand-in for {cell} at {path}")
    return refit(path.read_text(), cell, (fitted or {}).get(cell, {}))


def cells(setting, behavioural=(), fitted=None, names=None, top=True):
    """Transistor cells from the corner's netlist, with the chosen stand-ins in their place."""
    transistor = subckts(setting.netlist)
    text = []
    for cell in spice.CELLS if names is None else names:
        if cell in behavioural:
            text.append(standin(cell, fitted))
        elif cell in transistor:
            text.append(transistor[cell])
        else:
            raise spice.SimulationError(f"cell {cell} is missing from the netlist")
    if top:
        text.append(TOP.read_text())
    return "\n".join(text)


def bits(value, width, prefix):
    return {f"{prefix}{bit}": (value >> bit) & 1 for bit in range(width)}


def reference_edges(setup):
    """Rising edges of refin from first_ref to past the end, with the phase step applied."""
    edges = []
    edge = setup.first_ref
    index = 0
    while edge < setup.end_time() + T_REF:
        edges.append(edge + (setup.step if index >= setup.step_edge else 0.0))
        edge += T_REF
        index += 1
    return edges


def reference_pwl(setup, vdd):
    """A 50 % clock from first_ref. It starts high with one falling edge ahead when there is
    room for one, so that the pulse generator takes ra_en on that edge, and starts low otherwise."""
    if setup.first_ref > T_REF / 2 + 2 * EDGE:
        fall = min(1e-9, setup.first_ref - T_REF / 2)
        points = [(0, vdd), (fall, vdd), (fall + EDGE, 0)]
    else:
        points = [(0, 0)]
    for edge in reference_edges(setup):
        points += [(edge, 0), (edge + EDGE, vdd),
                   (edge + T_REF / 2, vdd), (edge + T_REF / 2 + EDGE, 0)]
    return " ".join(f"{t:.6e} {v:.4f}" for t, v in points)


def levels_of(setup):
    if not 0 <= setup.trim < 2 ** TRIM_BITS:
        raise ValueError(f"trim code {setup.trim} is outside 0 to {2 ** TRIM_BITS - 1}")
    levels = {"en": 1, "ra_en": setup.ra_en, "hold": setup.hold, "acq": setup.acq,
              "cp_en": setup.cp_en}
    levels.update(bits(setup.vsel, 2, "vsel"))
    levels.update(bits(setup.band, 5, "band"))
    levels.update(bits(setup.trim, TRIM_BITS, "trim"))
    levels.update(bits(setup.ratio, 5, "n"))
    levels.update(bits(setup.icp, 4, "icp"))
    return levels


def circuit(setup, setting):
    """Cells, the top level, its sources and loads, and the initial conditions."""
    if not 8 <= setup.ratio <= 16:
        raise ValueError(f"ratio {setup.ratio} is outside 8 to 16")
    if setup.armed and setup.first_ref > T_REF / 2 + 2 * EDGE:
        raise ValueError("an armed release needs a reference that starts low")
    vdd = setting.vdd
    levels = levels_of(setup)

    ports = ("refin en ra_en hold acq cp_en div_rst vsel1 vsel0 band4 band3 band2 band1 band0 "
             "trim6 trim5 trim4 trim3 trim2 trim1 trim0 n4 n3 n2 n1 n0 icp3 icp2 icp1 icp0 "
             "sign win vlow vhigh clkout refck vdd 0").split()
    lines = ["* closed loop", cells(setting, setup.behavioural, setup.fitted), "",
             "xdut " + " ".join(ports) + " dectile", "",
             "* supply and reference",
             "vsupply vdd 0 {vdd}",
             f"vref refsrc 0 pwl({reference_pwl(setup, vdd)})",
             f"rref refsrc refin {SOURCE_OHMS}", "",
             "* controls and codes"]
    for name, level in levels.items():
        lines.append(f"v{name} {name}_src 0 {{{'vdd' if level else 0}}}")
        lines.append(f"r{name} {name}_src {name} {CONTROL_OHMS}")
    release = setup.release
    if setup.armed:
        lines.append("vdiv_rst div_rst_src 0 0")
    else:
        lines.append(f"vdiv_rst div_rst_src 0 pwl(0 {{vdd}} {release:.6e} {{vdd}} "
                     f"{release + EDGE:.6e} 0)")
    lines.append(f"rdiv_rst div_rst_src div_rst {CONTROL_OHMS}")
    lines += ["", "* loads", f"cclk clkout 0 {CLOCK_LOAD}", f"crefck refck 0 {LOGIC_CLOCK_LOAD}",
              f"csign sign 0 {STATUS_LOAD}", f"cwin win 0 {STATUS_LOAD}",
              f"cvlow vlow 0 {STATUS_LOAD}", f"cvhigh vhigh 0 {STATUS_LOAD}", ""]

    conditions = {}
    if not setup.pinned:
        # Under uic a capacitor starts at the difference of its nodes' initial values, so the
        # supply and every source node are set as well as the preset state.
        held = 0.0 if setup.armed else vdd
        conditions = {"vdd": vdd, "refsrc": vdd, "refin": vdd, "div_rst_src": held, "div_rst": held}
        for name, level in levels.items():
            conditions[f"{name}_src"] = conditions[name] = vdd if level else 0.0
    if setup.armed:
        conditions.update({f"xdut.xrelease.{node}": vdd * level for node, level in ARMED.items()})
        conditions["xdut.rst"] = vdd
    conditions.update({probe(node): value for node, value in setup.state.items()})
    conditions.update(setup.top_state)
    if not setup.pinned or "xdut.vctrl" not in conditions:
        conditions["xdut.vctrl"] = setup.vctrl
    items = list(conditions.items())
    for chunk in range(0, len(items), 8):
        lines.append(".ic " + " ".join(f"v({node})={value:.6g}" for node, value in items[chunk:chunk + 8]))
    return "\n".join(lines)


def analysis(setup, tstep=None):
    """The .tran line: uic for a start from a written state, none for a pinned start."""
    tstep = setup.tmax / 2 if tstep is None else tstep
    tail = "" if setup.pinned else " uic"
    return f".tran {tstep:.3e} {setup.end_time():.6e} 0 {setup.tmax:.3e}{tail}"


def deck(setup, setting, wrdata="loop.dat", saved=SAVED):
    lines = [circuit(setup, setting),
             ".options method=trap",
             analysis(setup),
             ".save " + " ".join(saved),
             ".control", "run",
             f"wrdata {wrdata} " + " ".join(saved),
             ".endc"]
    return "\n".join(lines)


def text(setup, setting, wrdata="loop.dat", saved=SAVED):
    """The whole deck with its title and the corner's header."""
    return f"dectile closed loop\n{setting.header}\n{deck(setup, setting, wrdata, saved)}\n.end\n"


def fill(template, setting, **fields):
    """A deck file under benches/ with its fields filled and the corner's header after its title."""
    path = BENCHES / template
    lines = path.read_text().splitlines()
    if not lines:
        raise spice.SimulationError(f"{path} is empty")
    try:
        body = "\n".join(lines[1:]).format(**fields)
    except (KeyError, IndexError) as error:
        raise spice.SimulationError(f"{path}: no value for field {error}") from None
    return f"{lines[0]}\n{setting.header}\n{body}\n"


# node names

ELEMENT_NODES = {"n": 4, "r": 2, "c": 2}


def local_nodes(subckt_text):
    """Nodes of a subcircuit that are not its ports, from its device, resistor and capacitor lines."""
    lines = subckt_text.splitlines()
    header = lines[0].split()
    ports = {port.lower() for port in header[2:]}
    nodes = []
    for line in lines[1:]:
        words = line.split()
        if not words or words[0][0] in "*.+$":
            continue
        count = ELEMENT_NODES.get(words[0][0].lower())
        if count is None:
            continue
        for node in words[1:1 + count]:
            node = node.lower()
            if node not in ports and node != "0" and node not in nodes:
                nodes.append(node)
    return nodes


def top_ports(top_text=None):
    """The port names of the top level, in order."""
    text = (top_text or TOP.read_text()).splitlines()
    start = next((k for k, line in enumerate(text) if line.lower().startswith(".subckt")), None)
    if start is None:
        raise spice.SimulationError(f"{TOP} holds no subcircuit")
    words = text[start].split()[2:]
    for line in text[start + 1:]:
        if not line.startswith("+"):
            break
        words += line[1:].split()
    return [word.lower() for word in words]


def probe(node):
    """The deck's name for a node of the top level: a port by its own name, else below xdut."""
    return node if node.lower() in top_ports() else f"xdut.{node}"


def instances(top_text=None):
    """Instance name, port nets and cell of every subcircuit call in the top level."""
    found = []
    for line in (top_text or TOP.read_text()).splitlines():
        words = line.split()
        if words and words[0].lower().startswith("x"):
            found.append((words[0].lower(), [w.lower() for w in words[1:-1]], words[-1].lower()))
    return found


def state_nodes(setting, cells_wanted, nets=()):
    """Hierarchical names (below xdut) of the inner nodes of the named cells, and of the nets."""
    transistor = subckts(setting.netlist)
    names = [net for net in nets]
    for instance, _, cell in instances():
        if cell in cells_wanted:
            if cell not in transistor:
                raise spice.SimulationError(f"cell {cell} is missing from the netlist")
            names += [f"{instance}.{node}" for node in local_nodes(transistor[cell])]
    return names


# runs

def _problems(log):
    return [line for line in log.splitlines()
            if spice.FATAL.search(line) and not line.lstrip().lower().startswith("warning")]


def run(deck_text, folder, name="run"):
    """spice.run with the CPU seconds of the ngspice process."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    spice.write_spiceinit(folder)
    deck_path = folder / f"{name}.sp"
    deck_path.write_text(deck_text)
    with open(folder / f"{name}.log", "w") as log_file:
        process = subprocess.Popen(["ngspice", "-b", deck_path.name], cwd=folder,
                                   stdout=log_file, stderr=subprocess.STDOUT)
        _, status, usage = os.wait4(process.pid, 0)
        process.returncode = os.waitstatus_to_exitcode(status)
    log = (folder / f"{name}.log").read_text()
    problems = _problems(log)
    if process.returncode != 0 or problems:
        detail = "; ".join(problems[:3]) or f"exit code {process.returncode}"
        raise spice.SimulationError(f"{deck_path}: {detail}")
    return spice.Result(log, spice.parse_figures(log), folder), usage.ru_utime + usage.ru_stime


class Session:
    """ngspice in pipe mode, so that a transient can stop, be measured and go on."""

    MARK = "@@ready@@"

    def __init__(self, deck_text, folder, name="run"):
        self.folder = Path(folder)
        self.folder.mkdir(parents=True, exist_ok=True)
        spice.write_spiceinit(self.folder)
        self.deck_path = self.folder / f"{name}.sp"
        self.deck_path.write_text(deck_text)
        self.log_path = self.folder / f"{name}.log"
        self.log = open(self.log_path, "w")
        self.process = subprocess.Popen(["ngspice", "-p", self.deck_path.name], cwd=self.folder,
                                        stdin=subprocess.PIPE, stdout=subprocess.PIPE,
                                        stderr=subprocess.STDOUT, text=True, bufsize=1)
        self.cpu = None
        self.send("")

    def send(self, commands):
        """Run commands and return their output; any error line raises."""
        self.process.stdin.write(f"{commands}\necho {self.MARK}\n")
        self.process.stdin.flush()
        output = []
        while True:
            line = self.process.stdout.readline()
            if not line:
                self.close()
                raise spice.SimulationError(f"{self.deck_path}: ngspice ended early")
            self.log.write(line)
            if line.strip() == self.MARK:
                break
            output.append(line)
        self.log.flush()
        text = "".join(output)
        # a stop at a breakpoint reports itself as an interruption
        problems = [line for line in _problems(text) if "simulation interrupted" not in line]
        if problems:
            self.close()
            raise spice.SimulationError(f"{self.deck_path}: {'; '.join(problems[:3])}")
        return text

    def run_to(self, time, started):
        """Advance the transient to just past time."""
        command = "resume" if started else "run"
        return self.send(f"delete all\nstop when time > {time:.6e}\n{command}")

    def close(self):
        if self.cpu is not None:
            return self.cpu
        try:
            self.process.stdin.write("quit\n")
            self.process.stdin.close()
        except (BrokenPipeError, ValueError):
            pass
        self.log.write(self.process.stdout.read())
        _, status, usage = os.wait4(self.process.pid, 0)
        self.process.returncode = os.waitstatus_to_exitcode(status)
        self.cpu = usage.ru_utime + usage.ru_stime
        self.log.close()
        return self.cpu
