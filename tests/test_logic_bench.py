import shutil
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

import logic  # noqa: E402
from model import cosim  # noqa: E402


def record(name, results, failure=None):
    checks = [{"check": f"{name} {index}", "passed": passed, "detail": ""} for index, passed in enumerate(results)]
    value = {"name": name, "checks": checks}
    if failure:
        value["failure"] = failure
    return value


# failure count

def test_count_failures_counts_every_failed_check():
    records = {"a": record("a", [True, False, False]), "b": record("b", [True, True])}
    failures, failed = logic.count_failures(records)
    assert failures == 2
    assert list(failed) == ["a"] and len(failed["a"]) == 2


def test_count_failures_counts_a_crash_once_more():
    records = {"a": record("a", [False], failure="CosimError: x"), "b": record("b", [], failure="no record")}
    failures, failed = logic.count_failures(records)
    assert failures == 3
    assert failed["b"] == ["no record"]


def test_count_failures_of_clean_records_is_zero():
    assert logic.count_failures({"a": record("a", [True]), "b": record("b", [True, True])}) == (0, {})


# reset test output

def test_parse_reset_reads_the_count():
    assert logic.parse_reset("unknown output bit 3 in reset\nreset_unknowns = 7\n") == 7
    assert logic.parse_reset("reset_unknowns = 0") == 0


@pytest.mark.parametrize("text", ["", "reset_unknowns = x", "reset_unknowns=2",
                                  "reset_unknowns = 1\nreset_unknowns = 1", "reset unknowns = 0"])
def test_parse_reset_refuses_missing_or_garbled_output(text):
    with pytest.raises(logic.BenchError):
        logic.parse_reset(text)


def iverilog_or_fail():
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            pytest.fail(f"{tool} is not installed, so the reset test cannot run")


def test_reset_test_passes_on_the_rtl(tmp_path):
    iverilog_or_fail()
    assert logic.run_reset(tmp_path) == 0


def test_reset_test_finds_a_flop_without_reset(tmp_path, monkeypatch):
    iverilog_or_fail()
    rtl = tmp_path / "rtl"
    shutil.copytree(cosim.RTL, rtl)
    regs = rtl / "regs.sv"
    text = regs.read_text()
    assert "      ratio           <= 5'd16;\n" in text
    regs.write_text(text.replace("      ratio           <= 5'd16;\n", "", 1))
    monkeypatch.setattr(cosim, "RTL", rtl)
    work = tmp_path / "work"
    work.mkdir()
    # nsel and the ratio register read back, five bits each, at every check
    assert logic.run_reset(work) >= 5 * 8


def test_reset_test_fails_on_a_missing_source(tmp_path, monkeypatch):
    rtl = tmp_path / "rtl"
    shutil.copytree(cosim.RTL, rtl)
    (rtl / "lockdet.sv").unlink()
    monkeypatch.setattr(cosim, "RTL", rtl)
    with pytest.raises(cosim.CosimError, match="lockdet.sv"):
        logic.run_reset(tmp_path)


# block figures in another folder, and the sweep summary

def test_blocks_folder_needs_every_corner(tmp_path):
    for corner in ("tt", "ss"):
        (tmp_path / f"blocks_{corner}.json").write_text("{}")
    with pytest.raises(logic.BenchError, match="blocks_ff.json"):
        logic.blocks_folder(tmp_path)
    (tmp_path / "blocks_ff.json").write_text("{}")
    assert logic.blocks_folder(tmp_path) == tmp_path.resolve()


def test_sweep_lines_name_the_worst_kick_and_the_misses():
    records = {"skew_sweep_tt": {"skews": 92, "worst_kick_ps": -1.234, "worst_skew_ps": 4.5, "misses": 2},
               "skew_sweep_ss": {"skews": 10, "worst_kick_ps": None, "worst_skew_ps": None, "misses": 10},
               "coldstart_tt": {"lock_us": 3.2}}
    assert logic.sweep_lines(records) == [
        "logic: skew_sweep_tt: 92 skews, worst kick -1.23 ps at skew +4.50 ps, 2 missed",
        "logic: skew_sweep_ss: 10 skews, no lock, 10 missed"]


def test_sweep_lines_name_the_seed_of_the_worst_kick():
    records = {"worst_offsets": {"skews": 18, "worst_kick_ps": -3.5, "worst_skew_ps": 0.38, "worst_seed": 5,
                                 "misses": 9}}
    assert logic.sweep_lines(records) == ["logic: worst_offsets: 18 skews, worst kick -3.50 ps at skew +0.38 ps "
                                          "of seed 5, 9 missed"]
