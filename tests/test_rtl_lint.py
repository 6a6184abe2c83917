import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
RTL = ROOT / "rtl"
TOP = "dectile_ctrl"
MODULES = ("dectile_ctrl", "regs", "sequencer", "bandsearch", "trimloop", "lockdet")


def sources():
    files = [RTL / f"{name}.sv" for name in MODULES]
    missing = [str(path) for path in files + [RTL / "icp_table.svh"] if not path.is_file()]
    if missing:
        pytest.fail(f"missing rtl source: {', '.join(missing)}")
    return [str(path) for path in files]


def tool(name):
    path = shutil.which(name)
    if path is None:
        pytest.fail(f"{name} is not installed, so the lint cannot run")
    return path


def test_one_module_a_file():
    for path in sources():
        text = Path(path).read_text()
        assert text.count("endmodule") == 1, f"{path} must hold exactly one module"
        assert f"module {Path(path).stem}" in text


def test_verilator_lint():
    command = [tool("verilator"), "--lint-only", "-Wall", f"-I{RTL}", "--top-module", TOP, *sources()]
    result = subprocess.run(command, capture_output=True, text=True, timeout=120)
    output = result.stdout + result.stderr
    assert result.returncode == 0, output
    assert "%Warning" not in output and "%Error" not in output, output


def test_yosys_read_slang():
    script = (f"read_slang -I {RTL} {' '.join(sources())} --top {TOP}; "
              f"hierarchy -check -top {TOP}; proc; check -assert")
    result = subprocess.run([tool("yosys"), "-p", script], capture_output=True, text=True, timeout=300)
    output = result.stdout + result.stderr
    assert result.returncode == 0, output[-4000:]
    assert "Build succeeded: 0 errors, 0 warnings" in output, output[-4000:]
    assert "Found and reported 0 problems" in output, output[-4000:]
