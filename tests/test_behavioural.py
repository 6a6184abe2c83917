import json
import re
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
STANDINS = ROOT / "benches" / "behavioural"
SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6}


def number(text):
    match = re.fullmatch(r"([0-9.]+)(meg|[fpnumk])?", text.lower())
    if not match:
        raise ValueError(f"{text!r} is not a SPICE number")
    return float(match.group(1)) * SCALE.get(match.group(2), 1.0)


def passives(path):
    """Value of every R and C element, scaled by rfac or cfac, in file order."""
    values = []
    for line in path.read_text().splitlines():
        match = re.match(r"^([rc])\w*\s+\S+\s+\S+\s+\{([0-9.]+(?:meg|[fpnumk])?)\*(rfac|cfac)\}", line, re.I)
        if match:
            values.append((match.group(1).lower(), number(match.group(2))))
    return values


def test_filter_standin_has_the_cell_values():
    cell = passives(ROOT / "circuits" / "lpf.sp")
    standin = passives(STANDINS / "lpf.sp")
    assert sorted(cell) == sorted(standin)
    kinds = [kind for kind, _ in sorted(standin)]
    values = [value for _, value in sorted(standin)]
    assert kinds == ["c", "c", "r", "r"]
    assert values == pytest.approx([10e-15, 0.5e-12, 2e3, 50e3])


def test_passives_reader_refuses_garbled_values():
    with pytest.raises(ValueError):
        number("2kk")


def standin_current(code, ib=5e-6):
    text = (STANDINS / "cp.sp").read_text()
    unit = number(re.search(r"\bunit=(\S+)", text).group(1))
    ibnom = number(re.search(r"\bibnom=(\S+)", text).group(1))
    expression = re.search(r"^bamps amps vss V = \((\d+) \+ V\(code\)\)\*unit/1u\*V\(ib,vss\)/\(ibnom\*rib\)",
                           text, re.M)
    assert expression, "the stand-in's current is not (offset + code) units scaled by ib"
    return (int(expression.group(1)) + code) * unit * ib / ibnom


def test_pump_standin_follows_the_cell_at_every_code():
    case = json.loads((ROOT / "tests" / "cases" / "blocks_tt.json").read_text())
    measured = case["blocks"]["cp"]["i_cp"]
    for code, current in enumerate(measured):
        assert standin_current(code) == pytest.approx(current, rel=0.08), f"code {code}"


def params(text):
    """The .param values of a stand-in, in seconds where they carry a unit."""
    line = re.search(r"^\.param (.*)$", text, re.M)
    if not line:
        raise ValueError("the stand-in has no .param line")
    return {name: number(value) for name, value in (item.split("=") for item in line.group(1).split())}


def trim_weights(text):
    """Weight of each code bit in the trim stand-in's code source, by bit."""
    source = re.search(r"^bcode code vss V = (.*?)^bdelay", text, re.M | re.S)
    if not source:
        raise ValueError("the trim stand-in has no code source")
    terms = re.findall(r"(?:(\d+)\*)?sg\(\(V\(trim(\d),vss\)", source.group(1))
    return {int(bit): int(weight or 1) for weight, bit in terms}


def test_trim_standin_takes_seven_bits_like_the_cell():
    text = (STANDINS / "trim.sp").read_text()
    cell = (ROOT / "circuits" / "trim.sp").read_text()
    assert text.splitlines()[0] == cell.splitlines()[0]
    assert trim_weights(text) == {bit: 2 ** bit for bit in range(7)}


def test_trim_standin_meets_the_reference_buffer_replica_at_mid_code():
    trim = params((STANDINS / "trim.sp").read_text())
    refbuf_text = (STANDINS / "refbuf.sp").read_text()
    refbuf = params(refbuf_text)
    code = int(re.search(r"\(dzero \+ (\d+)\*dstep\)", refbuf_text).group(1))
    replica = refbuf["dzero"] + code * refbuf["dstep"]
    assert trim["dzero"] + 64 * trim["dstep"] == pytest.approx(replica, abs=0.01e-12)
    # a step inside the cell's targets: at most 0.43 ps, and 22 ps over the 64 codes below mid code
    assert 22e-12 / 64 <= trim["dstep"] <= 0.43e-12


def test_trim_weights_refuse_a_stand_in_without_a_code():
    with pytest.raises(ValueError):
        trim_weights(".subckt trim tap dclk vdd vss\nbdelay delay vss V = 1\n")
    assert trim_weights("bcode code vss V = 2*sg((V(trim1,vss)-1)/vw)\n+ + sg((V(trim0,vss)-1)/vw)\nbdelay") == {1: 2, 0: 1}
