import re
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.append(str(ROOT / "benches"))

from model import cosim, loop  # noqa: E402

CASES = ROOT / "tests" / "cases"
TRIMLOOP = ROOT / "rtl" / "trimloop.sv"
SETTLED_TIME_CONSTANTS = 3


def parameters(path=TRIMLOOP):
    """The parameters of a module and their default values."""
    text = Path(path).read_text()
    found = dict(re.findall(r"parameter\s+int\s+(\w+)\s*=\s*(\d+)", text))
    if not found:
        raise ValueError(f"{path} declares no integer parameter")
    return {name: int(value) for name, value in found.items()}


def test_parameters_are_read_from_the_rtl(tmp_path):
    values = parameters()
    assert set(values) >= {"SETTLE_CYCLES", "SEARCH_BLANK_PULSES", "BLANK_PULSES", "FINE_STEPS"}
    empty = tmp_path / "empty.sv"
    empty.write_text("module empty; endmodule\n")
    with pytest.raises(ValueError, match="no integer parameter"):
        parameters(empty)


@pytest.mark.parametrize("corner", ["tt", "ss", "ff"])
def test_each_trim_decision_waits_three_time_constants(corner):
    # the locked loop's time constant at every ratio, the slowest included
    blocks = cosim.load_blocks(CASES / f"blocks_{corner}.json")
    settle = parameters()["SETTLE_CYCLES"]
    constants = {ratio: loop.locked_time_constant(blocks, ratio) for ratio in range(8, 17)}
    slowest = max(constants, key=constants.get)
    assert settle >= SETTLED_TIME_CONSTANTS * constants[slowest], \
        f"N = {slowest}: time constant {constants[slowest]:.2f} cycles"
    assert constants[8] > 0 and constants[16] > 0


def test_the_bench_checks_the_rtl_parameters():
    import logic_cases
    values = parameters()
    assert logic_cases.TRIM_SETTLE == values["SETTLE_CYCLES"]
    assert logic_cases.SEARCH_BLANKED == values["SEARCH_BLANK_PULSES"]
    assert logic_cases.BLANKED == values["BLANK_PULSES"]
    assert logic_cases.FINE_STEPS == values["FINE_STEPS"]
