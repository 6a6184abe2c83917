"""The control logic, compiled by Verilator, run through cocotb against the cycle model."""

import fcntl
import hashlib
import json
import os
import subprocess
import sys
import xml.etree.ElementTree as ElementTree
from dataclasses import asdict, dataclass, field
from pathlib import Path

import cocotb
from cocotb.clock import Clock
from cocotb.triggers import FallingEdge, ReadOnly, RisingEdge, Timer

ROOT = Path(__file__).resolve().parent.parent
RTL = ROOT / "rtl"
MODULES = ("dectile_ctrl", "regs", "sequencer", "bandsearch", "trimloop", "lockdet")
INCLUDES = ("icp_table.svh",)
TOP = "dectile_ctrl"
BUILD_JOBS = 2

T_REF = 4e-9
PERIOD_PS = 4000
HALF_PERIOD_PS = PERIOD_PS // 2

# registers
CTRL, RATIO, BAND, TRIM, ICP, STATUS = range(6)
ENABLE, REALIGN_ALLOWED, AUTO_BAND, AUTO_TRIM, AUTO_ICP = (1 << bit for bit in range(5))
CTRL_RUN = ENABLE | REALIGN_ALLOWED | AUTO_BAND | AUTO_TRIM | AUTO_ICP

STATES = ("off", "bias", "search", "acquire", "trim", "locked", "fallback", "fail")
CAUSES = ("none", "timeout", "range", "trim")

# lock as the loop bench judges it, over the cycles that follow the rise of lock
LOCK_ERROR_S = 10e-12
LOCK_PERIOD_ERROR = 1e-3
LOCK_CYCLES = 20

COLDSTART_LIMIT = 2500
RELOCK_LIMIT = 1000

CASES_ENV = "DECTILE_COSIM_CASES"
RESULTS_ENV = "DECTILE_COSIM_RESULTS"

CONTROL_PORTS = ("en", "band", "nsel", "trim", "icp", "vsel", "ra_en", "hold", "acq", "cp_en", "div_rst")


class CosimError(RuntimeError):
    pass


@dataclass
class Lock:
    """Result of a cold start or relock: time from the write to the rise of lock."""

    time_s: float
    cycles: int
    band: int
    trim: int
    icp: int
    in_lock: bool
    worst_error_s: float
    period_error: float
    vctrl_step_v: float


# build

def sources():
    files = [RTL / f"{name}.sv" for name in MODULES]
    missing = [str(path) for path in files + [RTL / name for name in INCLUDES] if not path.is_file()]
    if missing:
        raise CosimError(f"missing rtl source: {', '.join(missing)}")
    return files


def _digest(files):
    digest = hashlib.sha256()
    for path in files:
        digest.update(path.name.encode())
        digest.update(path.read_bytes())
    return digest.hexdigest()


def build(build_dir):
    """Compile the RTL with Verilator into build_dir, once for each set of sources."""
    from cocotb_tools import runner as cocotb_runner

    build_dir = Path(build_dir).resolve()
    files = sources()
    digest = _digest(files + [RTL / name for name in INCLUDES])
    stamp = build_dir / "sources.sha256"
    binary = build_dir / TOP
    build_dir.mkdir(parents=True, exist_ok=True)

    # workers that share a build folder wait for the one that compiles
    with open(build_dir / "build.lock", "w") as lock:
        fcntl.flock(lock, fcntl.LOCK_EX)
        if binary.is_file() and stamp.is_file() and stamp.read_text() == digest:
            return build_dir
        stamp.unlink(missing_ok=True)
        binary.unlink(missing_ok=True)
        _compile(cocotb_runner, build_dir, files)
        stamp.write_text(digest)
    return build_dir


def _compile(cocotb_runner, build_dir, files):
    cocotb_runner.MAX_PARALLEL_BUILD_JOBS = BUILD_JOBS
    runner = cocotb_runner.get_runner("verilator")
    log = build_dir / "build.log"
    try:
        runner.build(sources=[str(path) for path in files], includes=[str(RTL)], hdl_toplevel=TOP,
                     build_dir=str(build_dir), build_args=["--timing", "-j", str(BUILD_JOBS)],
                     timescale=("1ns", "1ps"), log_file=str(log))
    except (RuntimeError, subprocess.CalledProcessError, SystemExit, OSError) as error:
        raise CosimError(f"verilator build failed in {build_dir} ({error}), see {log}") from None
    if not (build_dir / TOP).is_file():
        raise CosimError(f"verilator build left no {build_dir / TOP}, see {log}")


def simulate(build_dir, test_module, cases, work_dir, module_dir=None):
    """Run the named cocotb tests of test_module, one per case, and return their records.

    Each case is a mapping with at least "name" (the cocotb test). The tests read the cases
    from a JSON file and write one record per case; a case without a record, or whose test
    failed, is reported with its failure.
    """
    from cocotb_tools import runner as cocotb_runner

    build_dir = build(build_dir)
    work_dir = Path(work_dir).resolve()
    work_dir.mkdir(parents=True, exist_ok=True)
    cases_file = work_dir / "cases.json"
    results_file = work_dir / "records.json"
    xml_file = work_dir / "results.xml"
    for stale in (results_file, xml_file):
        stale.unlink(missing_ok=True)
    cases_file.write_text(json.dumps(cases, indent=1))

    env = {CASES_ENV: str(cases_file), RESULTS_ENV: str(results_file)}

    # The runner hands the simulator this process's sys.path as PYTHONPATH. The root goes first,
    # because benches/model.py would otherwise hide the model package from the test module.
    paths = [str(ROOT)] + ([str(Path(module_dir).resolve())] if module_dir else [])
    saved = list(sys.path)
    sys.path[:] = paths + [path for path in saved if path not in paths]
    runner = cocotb_runner.get_runner("verilator")
    names = sorted({case["name"] for case in cases})
    try:
        runner.test(test_module=test_module, hdl_toplevel=TOP, hdl_toplevel_lang="verilog", build_dir=str(build_dir),
                    test_dir=str(work_dir), testcase=names, extra_env=env, results_xml=str(xml_file),
                    log_file=str(work_dir / "sim.log"))
    except (RuntimeError, subprocess.CalledProcessError, SystemExit, OSError) as error:
        raise CosimError(f"cocotb run of {test_module} failed in {work_dir} ({error})") from None
    finally:
        sys.path[:] = saved
    outcomes = read_results_xml(xml_file)
    records = json.loads(results_file.read_text()) if results_file.is_file() else {}

    merged = {}
    for case in cases:
        name = case["key"] if "key" in case else case["name"]
        record = records.get(name)
        outcome = outcomes.get(case["name"])
        if record is None:
            record = {"name": name, "checks": [], "failure": f"the test {case['name']} left no record"}
        if outcome is None:
            record["failure"] = record.get("failure") or f"the test {case['name']} did not run"
        elif outcome != "passed" and not record.get("failure") and not failed_checks(record):
            record["failure"] = f"the test {case['name']} {outcome}"
        merged[name] = record
    return merged


def read_results_xml(path):
    """Outcome of each cocotb test by name: passed, failed or skipped."""
    path = Path(path)
    if not path.is_file():
        raise CosimError(f"cocotb wrote no results file {path}")
    try:
        tree = ElementTree.parse(path)
    except ElementTree.ParseError as error:
        raise CosimError(f"cocotb results file {path} is not XML ({error})") from None
    outcomes = {}
    for case in tree.iter("testcase"):
        name = case.get("name")
        if name is None:
            raise CosimError(f"a test case in {path} has no name")
        if case.find("failure") is not None or case.find("error") is not None:
            outcomes[name] = "failed"
        elif case.find("skipped") is not None:
            outcomes[name] = "skipped"
        else:
            outcomes[name] = "passed"
    if not outcomes:
        raise CosimError(f"cocotb results file {path} lists no test")
    return outcomes


def failed_checks(record):
    return [check for check in record.get("checks", []) if not check["passed"]]


# harness, inside the simulator

@dataclass
class Cycle:
    index: int
    controls: dict
    reads: dict
    state: str
    lock: int
    cal_err: int
    cause: str
    ratio_err: int
    trim_valid: int
    vctrl: float
    error_s: float
    freq_hz: float


@dataclass
class Checks:
    name: str
    items: list = field(default_factory=list)

    def check(self, label, passed, detail=""):
        self.items.append({"check": label, "passed": bool(passed), "detail": str(detail)})
        if not passed:
            cocotb.log.error(f"{self.name}: {label} failed {detail}")
        return bool(passed)

    def record(self, **values):
        return {"name": self.name, "checks": self.items, **values}


def cycle_model():
    from model import cycle
    return cycle


def start_clock(dut):
    """The reference clock, started once per test; every Tile of the test runs on it."""
    clock = Clock(dut.clk, PERIOD_PS, unit="ps")
    clock.start(start_high=False)
    return clock


class Tile:
    """The logic and one cycle model, stepped together once per reference cycle.

    At each rising edge the logic's outputs are read as the controls of the cycle that begins
    there, the loop model is stepped with them, and its reads are driven after the falling
    edge of the same cycle (arrival_ps later), as signdet and vwin retime them. alter, when
    set, maps (cycle, reads) to the reads that are driven instead.
    """

    def __init__(self, dut, loop, *, arrival_ps=0):
        if not 0 <= arrival_ps < HALF_PERIOD_PS:
            raise CosimError(f"arrival {arrival_ps} ps lies outside the half period after the falling edge")
        self.dut = dut
        self.loop = loop
        self.arrival_ps = arrival_ps
        self.index = 0
        self.history = []
        self.writes = []
        self.alter = None
        self._controls = [(port, getattr(dut, port)) for port in CONTROL_PORTS]
        self._nets = {"lock": dut.lock, "cal_err": dut.cal_err, "cause": dut.cause, "ratio_err": dut.u_regs.ratio_err,
                      "state": dut.state, "trim_valid": dut.trim_valid}
        self._inputs = {name: getattr(dut, name) for name in ("cfg_we", "cfg_addr", "cfg_wdata", "sign", "win",
                                                               "vlow", "vhigh")}
        self._driven = {}

    async def start(self, reset_cycles=3):
        """Reset the logic; the test must have started the reference clock (start_clock) once."""
        dut = self.dut
        await FallingEdge(dut.clk)
        dut.rst_n.value = 0
        self._driven = {}
        self.drive(cfg_we=0, cfg_addr=STATUS, cfg_wdata=0, sign=0, win=0, vlow=0, vhigh=0)
        for _ in range(reset_cycles):
            await FallingEdge(dut.clk)
        dut.rst_n.value = 1

    def write(self, address, data):
        """Queue a register write, driven at the next falling edge and taken at the rising edge after it."""
        self.writes.append((address, data))

    def read_controls(self):
        values = {}
        for port, handle in self._controls:
            value = handle.value
            try:
                values[port] = int(value)
            except ValueError:
                raise CosimError(f"output {port} is {value} in cycle {self.index}") from None
        return values

    def status(self):
        """Status fields from the logic's own nets, checked against the status register when it is addressed."""
        dut = self.dut
        values = {}
        for name, net in self._nets.items():
            value = net.value
            try:
                values[name] = int(value)
            except ValueError:
                raise CosimError(f"{name} is {value} in cycle {self.index}") from None
        word = (values["state"] << 5) | (values["ratio_err"] << 4) | (values["cause"] << 2) \
            | (values["cal_err"] << 1) | values["lock"]
        if self._driven.get("cfg_addr") == STATUS and dut.cfg_rdata.value != word:
            raise CosimError(f"status register reads {dut.cfg_rdata.value}, the logic holds {word:08b} "
                             f"in cycle {self.index}")
        values["cause"] = CAUSES[values["cause"]]
        values["state"] = STATES[values["state"]]
        return values

    async def cycle(self):
        dut = self.dut
        await RisingEdge(dut.clk)
        await ReadOnly()
        controls = self.read_controls()
        status = self.status()

        reads = self.loop.step(cycle_model().Controls(**controls))
        reads = {name: int(getattr(reads, name)) for name in ("sign", "win", "vlow", "vhigh")}
        if self.alter is not None:
            reads = self.alter(self.index, reads)
        self.history.append(Cycle(self.index, controls, reads, status["state"], status["lock"],
                                  status["cal_err"], status["cause"], status["ratio_err"], status["trim_valid"],
                                  float(self.loop.vctrl), float(self.loop.error_s),
                                  float(self.loop.freq_hz)))
        self.index += 1

        await FallingEdge(dut.clk)
        if self.writes:
            address, data = self.writes.pop(0)
            self.drive(cfg_we=1, cfg_addr=address, cfg_wdata=data)
        else:
            self.drive(cfg_we=0, cfg_addr=STATUS)
        if self.arrival_ps:
            await Timer(self.arrival_ps, unit="ps")
        self.drive(**reads)
        return self.history[-1]

    def drive(self, **values):
        """Drive the logic's inputs, leaving alone those that already hold the value."""
        for name, value in values.items():
            if self._driven.get(name) != value:
                self._inputs[name].value = value
                self._driven[name] = value

    async def run(self, cycles):
        for _ in range(cycles):
            await self.cycle()
        return self.history[-1]

    async def run_until(self, condition, limit):
        """Cycles until condition(cycle) holds; the index of that cycle, or None at the limit."""
        for _ in range(limit):
            cycle = await self.cycle()
            if condition(cycle):
                return cycle.index
        return None

    async def settle_write(self, address, data):
        """A register write; returns the index of the first cycle in which the register holds it."""
        self.write(address, data)
        while self.writes:
            await self.cycle()
        return self.index

    def lock_quality(self, start, cycles=LOCK_CYCLES):
        """Worst PFD error, mean period error and mean vctrl step of the loop model from cycle start.

        The mean output period follows from the drift of the divider edge against the reference
        over the span, which holds with realignment on as well as off.
        """
        span = self.history[start:start + cycles]
        if len(span) < cycles:
            raise CosimError(f"only {len(span)} cycles after cycle {start}, {cycles} needed")
        worst = max(abs(cycle.error_s) for cycle in span)
        period_error = (span[-1].error_s - span[0].error_s) / ((cycles - 1) * T_REF)
        vctrl_step = (span[-1].vctrl - span[0].vctrl) / (cycles - 1)
        return worst, period_error, vctrl_step

    def lock_result(self, start, lock_index):
        worst, period_error, vctrl_step = self.lock_quality(lock_index)
        controls = self.history[lock_index].controls
        return Lock(time_s=(lock_index - start) * T_REF, cycles=lock_index - start, band=controls["band"],
                    trim=controls["trim"], icp=controls["icp"],
                    in_lock=worst <= LOCK_ERROR_S and abs(period_error) <= LOCK_PERIOD_ERROR,
                    worst_error_s=worst, period_error=period_error, vctrl_step_v=vctrl_step)


def load_cases():
    path = os.environ.get(CASES_ENV)
    if not path:
        raise CosimError(f"{CASES_ENV} is not set")
    return json.loads(Path(path).read_text())


def case_for(name):
    cases = [case for case in load_cases() if case["name"] == name]
    if not cases:
        raise CosimError(f"no case for the test {name}")
    return cases


def save_record(record, key=None):
    path = Path(os.environ[RESULTS_ENV])
    records = json.loads(path.read_text()) if path.is_file() else {}
    records[key or record["name"]] = record
    path.write_text(json.dumps(records, indent=1))


def load_blocks(path):
    """Block figures from a model bench file, or from a typed case file that wraps them."""
    from model.blocks import Blocks, ModelError

    path = Path(path)
    try:
        data = json.loads(path.read_text())
    except OSError as error:
        raise ModelError(f"block figures {path} cannot be read ({error.strerror})") from None
    except json.JSONDecodeError as error:
        raise ModelError(f"block figures {path} are not JSON ({error})") from None
    if isinstance(data, dict) and "blocks" in data:
        data = data["blocks"]
    return Blocks.from_dict(data, source=str(path))


async def cold_start(tile, ratio=16, limit=COLDSTART_LIMIT):
    """Enable the tile at a ratio; the cycle the enable takes effect and the cycle lock rises."""
    await tile.run(2)
    if ratio != 16:
        await tile.settle_write(RATIO, ratio)
    start = await tile.settle_write(CTRL, CTRL_RUN)
    lock_index = await tile.run_until(lambda cycle: cycle.lock, limit)
    return start, lock_index


async def ratio_change(tile, ratio, limit=RELOCK_LIMIT):
    """Write a new ratio while locked; the cycle the write takes effect and the cycle lock rises again."""
    start = await tile.settle_write(RATIO, ratio)
    lost = await tile.run_until(lambda cycle: not cycle.lock, 4)
    if lost is None:
        raise CosimError(f"lock stayed high after the write of ratio {ratio}")
    lock_index = await tile.run_until(lambda cycle: cycle.lock, limit - (lost - start))
    return start, lock_index


@cocotb.test()
async def cosim_coldstart(dut):
    start_clock(dut)
    for case in case_for("cosim_coldstart"):
        checks = Checks(case["key"])
        loop = cycle_model().Loop(load_blocks(case["blocks"]), seed=case["seed"])
        tile = Tile(dut, loop)
        await tile.start()
        start, lock_index = await cold_start(tile)
        if lock_index is None:
            save_record(checks.record(failure=f"lock did not rise within {COLDSTART_LIMIT} cycles"), case["key"])
            continue
        await tile.run(LOCK_CYCLES)
        save_record(checks.record(lock=asdict(tile.lock_result(start, lock_index))), case["key"])


@cocotb.test()
async def cosim_relock(dut):
    start_clock(dut)
    for case in case_for("cosim_relock"):
        checks = Checks(case["key"])
        loop = cycle_model().Loop(load_blocks(case["blocks"]), seed=case["seed"])
        tile = Tile(dut, loop)
        await tile.start()
        start, lock_index = await cold_start(tile)
        if lock_index is None:
            save_record(checks.record(failure=f"lock did not rise within {COLDSTART_LIMIT} cycles "
                                              "of the cold start at N = 16"), case["key"])
            continue
        await tile.run(LOCK_CYCLES)
        start, lock_index = await ratio_change(tile, 8)
        if lock_index is None:
            save_record(checks.record(failure=f"lock did not rise within {RELOCK_LIMIT} cycles "
                                              "of the write of N = 8"), case["key"])
            continue
        await tile.run(LOCK_CYCLES)
        save_record(checks.record(lock=asdict(tile.lock_result(start, lock_index))), case["key"])


# entry points of the model bench

def _lock_run(test, blocks_path, build_dir, seed):
    blocks_path = Path(blocks_path).resolve()
    if not blocks_path.is_file():
        raise CosimError(f"block figures {blocks_path} do not exist")
    build_dir = Path(build_dir)
    key = f"{test}_{seed}"
    work_dir = build_dir / "runs" / f"{key}_{blocks_path.stem}"
    records = simulate(build_dir, "model.cosim", [{"name": test, "key": key, "blocks": str(blocks_path),
                                                   "seed": seed}], work_dir)
    record = records[key]
    if record.get("failure"):
        raise CosimError(f"{test} with {blocks_path.name}: {record['failure']}")
    return Lock(**record["lock"])


def coldstart(blocks_path, build_dir, seed=1):
    """Enable to lock at N = 16, with the band search, acquisition and trim search."""
    return _lock_run("cosim_coldstart", blocks_path, build_dir, seed)


def relock(blocks_path, build_dir, seed=1):
    """Ratio write from 16 to 8 to lock, after a cold start at 16."""
    return _lock_run("cosim_relock", blocks_path, build_dir, seed)
