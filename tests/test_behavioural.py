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
