"""The closed-loop deck: circuits/dectile.sp with its controls, reference and loads."""

import re
from dataclasses import dataclass, field
from pathlib import Path

from dectile import spice

BEHAVIOURAL = spice.ROOT / "benches" / "behavioural"
TOP = spice.CIRCUITS / "dectile.sp"

T_REF = 4e-9
EDGE = 15e-12
SOURCE_OHMS = 200
CONTROL_OHMS = 1000
CLOCK_LOAD = 20e-15
STATUS_LOAD = 0.5e-15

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
    release: float = 0.5e-9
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


def cells(setting, behavioural=()):
    """Transistor cells from the corner's netlist, with the chosen stand-ins in their place."""
    transistor = subckts(setting.netlist)
    text = []
    for cell in spice.CELLS:
        if cell in behavioural:
            path = BEHAVIOURAL / f"{cell}.sp"
            if not path.is_file():
                raise spice.SimulationError(f"no behavioural stand-in for {cell} at {path}")
            text.append(path.read_text())
        elif cell in transistor:
            text.append(transistor[cell])
        else:
            raise spice.SimulationError(f"cell {cell} is missing from the netlist")
    text.append(TOP.read_text())
    return "\n".join(text)


def bits(value, width, prefix):
    return {f"{prefix}{bit}": (value >> bit) & 1 for bit in range(width)}


def reference_pwl(setup, vdd):
    """High from the start, one falling edge, then a 50 % clock from first_ref."""
    fall = min(1e-9, setup.first_ref - T_REF / 2)
    points = [(0, vdd), (fall, vdd), (fall + EDGE, 0)]
    edge = setup.first_ref
    while edge < setup.end_time() + T_REF:
        points += [(edge, 0), (edge + EDGE, vdd),
                   (edge + T_REF / 2, vdd), (edge + T_REF / 2 + EDGE, 0)]
        edge += T_REF
    return " ".join(f"{t:.6e} {v:.4f}" for t, v in points)


def deck(setup, setting, wrdata="loop.dat", saved=SAVED):
    if not 8 <= setup.ratio <= 16:
        raise ValueError(f"ratio {setup.ratio} is outside 8 to 16")
    vdd = setting.vdd
    levels = {"en": 1, "ra_en": setup.ra_en, "hold": setup.hold, "acq": setup.acq,
              "cp_en": setup.cp_en}
    levels.update(bits(setup.vsel, 2, "vsel"))
    levels.update(bits(setup.band, 5, "band"))
    levels.update(bits(setup.trim, 6, "trim"))
    levels.update(bits(setup.ratio, 5, "n"))
    levels.update(bits(setup.icp, 4, "icp"))

    ports = ("refin en ra_en hold acq cp_en div_rst vsel1 vsel0 band4 band3 band2 band1 band0 "
             "trim5 trim4 trim3 trim2 trim1 trim0 n4 n3 n2 n1 n0 icp3 icp2 icp1 icp0 "
             "sign win clkout vdd 0").split()
    lines = ["* closed loop", cells(setting, setup.behavioural), "",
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
    lines.append(f"vdiv_rst div_rst_src 0 pwl(0 {{vdd}} {release:.6e} {{vdd}} "
                 f"{release + EDGE:.6e} 0)")
    lines.append(f"rdiv_rst div_rst_src div_rst {CONTROL_OHMS}")
    lines += ["", "* loads", f"cclk clkout 0 {CLOCK_LOAD}",
              f"csign sign 0 {STATUS_LOAD}", f"cwin win 0 {STATUS_LOAD}", ""]

    # The loop starts from preset state rather than an operating point: the dynamic divider
    # has no unique DC solution, and the bias's switched capacitor needs some 100 ns to settle.
    # Under uic a capacitor starts at the difference of its nodes' initial values, so the
    # supply and every source node are set as well as the preset state.
    conditions = {"vdd": vdd, "refsrc": vdd, "refin": vdd, "div_rst_src": vdd, "div_rst": vdd}
    for name, level in levels.items():
        conditions[f"{name}_src"] = conditions[name] = vdd if level else 0.0
    conditions.update({f"xdut.{node}": value for node, value in setup.state.items()})
    conditions["xdut.vctrl"] = setup.vctrl
    for chunk in range(0, len(conditions), 8):
        items = list(conditions.items())[chunk:chunk + 8]
        lines.append(".ic " + " ".join(f"v({node})={value:.6g}" for node, value in items))
    lines += [".options method=trap",
              f".tran {setup.tmax / 2:.3e} {setup.end_time():.6e} 0 {setup.tmax:.3e} uic",
              ".save " + " ".join(saved),
              ".control", "run",
              f"wrdata {wrdata} " + " ".join(saved),
              ".endc"]
    return "\n".join(lines)


def text(setup, setting, wrdata="loop.dat", saved=SAVED):
    """The whole deck with its title and the corner's header."""
    return f"dectile closed loop\n{setting.header}\n{deck(setup, setting, wrdata, saved)}\n.end\n"
