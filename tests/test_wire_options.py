import importlib.util
import json
import sys
from pathlib import Path

import numpy as np
import pytest

from dectile import measure, ringfigs, spice

BENCHES = Path(__file__).resolve().parent.parent / "benches"
CASES = Path(__file__).resolve().parent / "cases"


def load(name):
    spec = importlib.util.spec_from_file_location(f"{name}_bench", BENCHES / f"{name}.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


model_bench = load("model")
realign = load("realign")
sys.path.insert(0, str(BENCHES))
import loop  # noqa: E402


# ring and realignment decks follow the setting's wire

@pytest.mark.parametrize("wire", [1, 2])
def test_ring_jobs_follow_the_setting_wire(tmp_path, wire):
    setting = spice.setting("tt").with_params(wire=wire)
    assert ringfigs.wire_of(setting) == wire
    jobs = {job.name: job for job in ringfigs.ring_jobs(setting, tmp_path)}
    assert jobs["realign_n16"].args[2] == wire
    assert jobs["realign_n8"].args[2] == wire
    assert jobs["realign_wire2"].args[2] == 2


def test_fixed_deck_runs_at_the_setting_wire():
    text = ringfigs.fixed_deck(spice.setting("tt").with_params(wire=2), {"b0": 0}, "")
    assert {line for line in text.splitlines() if line.startswith(".param wire")} == {".param wire=2"}
    text = ringfigs.fixed_deck(spice.setting("tt"), {"b0": 0}, "")
    assert [line for line in text.splitlines() if line.startswith(".param wire")] == [".param wire=1"]


def test_fixed_deck_keeps_an_explicit_wire():
    text = ringfigs.fixed_deck(spice.setting("tt"), {"b0": 0}, "", wire=2)
    assert [line for line in text.splitlines() if line.startswith(".param wire")][-1] == ".param wire=2"


# realignment placements

def test_placements_in_bench_order():
    assert realign.placement_names("plus20,zero,minus5,minus20,plus5") == \
        ("plus20", "plus5", "zero", "minus5", "minus20")


@pytest.mark.parametrize("text", ["minus5,zero,plus5", "minus20,minus5,zero,plus20",
                                  "minus20,minus5,zero,plus5,plus20,plus30"])
def test_placements_need_the_fit_and_the_secant(text):
    with pytest.raises(Exception):
        realign.placement_names(text)


def test_beta_and_secant_from_the_chosen_placements():
    names = realign.placement_names("minus20,minus5,zero,plus5,plus20")
    errors = {name: realign.ERRORS[name] for name in names}
    shifts = {name: 0.2e-12 + (0.7 if value > 0 else 0.6) * value for name, value in errors.items()}
    fit = realign.beta_fit(shifts, errors)
    assert fit["beta"] == pytest.approx(0.65, abs=1e-9)
    assert fit["kick"] == pytest.approx(0.2e-12)
    assert realign.secant(shifts, errors) == pytest.approx(0.65, abs=1e-9)


# model bench at wire 2

def test_model_bench_refuses_the_loop_at_wire_2():
    with pytest.raises(SystemExit):
        model_bench.main(["--corner", "tt", "--wire", "2", "--loop"])


@pytest.mark.parametrize("option, wire", [([], 1), (["--wire", "2"], 2)])
def test_model_bench_measures_at_the_wire_given(monkeypatch, tmp_path, option, wire):
    seen = {}

    def measure_stub(setting, folder, workers):
        seen["setting"] = setting
        raise model_bench.BenchError("stopped")

    monkeypatch.setattr(model_bench, "measure", measure_stub)
    assert model_bench.main(["--corner", "tt", "--out", str(tmp_path)] + option) == 1
    assert seen["setting"].params["wire"] == wire
    assert [line for line in seen["setting"].header.splitlines() if "wire" in line] == [f".param wire={wire}"]


# settling run alone

def test_settle_only_refuses_blocks_of_another_wire(capsys, tmp_path):
    code = loop.main(["--corner", "tt", "--wire", "2", "--settle-only", "--blocks", str(CASES / "model_blocks_tt.json"),
                      "--band", "18", "--trim", "31", "--icp", "11", "--out", str(tmp_path)])
    assert code == 1
    assert "wire" in capsys.readouterr().err


def test_settle_only_reports_the_lock(monkeypatch, capsys, tmp_path):
    lock = measure.Lock(True, -4.5e-12, 0.25e-9, 3e-5, np.array([]), 0, drift=-0.02e-3)

    def settling_stub(setting, blocks, setup, folder, workers, ledger, limit):
        assert setting.params["wire"] == 1
        ledger.add("settling run", 60.0)
        return {"lock": lock, "cycles": 30, "checks": [(30, True, lock.worst_error, lock.drift)],
                "state": {"vctrl": 0.34}, "fitted": {}, "check": {}}

    monkeypatch.setattr(loop, "settling_run", settling_stub)
    code = loop.main(["--corner", "tt", "--settle-only", "--blocks", str(CASES / "model_blocks_tt.json"),
                      "--band", "18", "--trim", "31", "--icp", "11", "--vctrl", "0.34", "--out", str(tmp_path)])
    assert code == 0
    figures = spice.parse_figures(capsys.readouterr().out)
    assert figures["settle_locked"] == 1
    assert figures["settle_worst_error_ps"] == pytest.approx(-4.5)
    assert figures["settle_drift_mv"] == pytest.approx(-0.02)
    record = json.loads((tmp_path / "settle.json").read_text())
    assert record["settle"]["cycles"] == 30
    assert record["cpu_s"]["settling run"] == 60.0
    assert not any(path.name.startswith("transistor") for path in tmp_path.iterdir())
    assert record["balance_model_v"] == pytest.approx(0.34)
