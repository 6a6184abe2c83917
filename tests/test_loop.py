import json
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))

import loop  # noqa: E402
from dectile import loopdeck, measure, spice  # noqa: E402

F_REF = 250e6
T_REF = 1 / F_REF
RATIO = 16
PS = 1e-12
CASES = Path(__file__).resolve().parent / "cases"


def sawtooth_run(kick, drift, vctrl, power=1e-3):
    k = np.arange(8 * RATIO)
    edges = 1e-7 + k * T_REF / RATIO - kick * (k % RATIO) / RATIO
    return {"drift": drift, "vctrl": vctrl, "power": power,
            "spur": measure.spur(edges, F_REF, RATIO)}


# balance between the two plain runs

@pytest.mark.parametrize("low_drift, high_drift, weight", [
    (0.2e-3, -0.2e-3, 0.5),
    (0.3e-3, -0.1e-3, 0.75),
    (-0.1e-3, 0.3e-3, 0.25),
])
def test_bracket_interpolates_at_zero_drift(low_drift, high_drift, weight):
    low = sawtooth_run(2 * PS, low_drift, 0.300, 1.0e-3)
    high = sawtooth_run(2 * PS, high_drift, 0.306, 1.4e-3)
    balance = loop.bracket(low, high)
    assert balance["weight"] == pytest.approx(weight)
    assert balance["vctrl"] == pytest.approx(0.300 + 0.006 * weight)
    assert balance["power"] == pytest.approx(1.0e-3 + 0.4e-3 * weight)
    assert balance["kick"] == pytest.approx(2 * PS, rel=0.03)


def test_bracket_spur_goes_through_zero_kick():
    low = sawtooth_run(3 * PS, 0.1e-3, 0.300)
    high = sawtooth_run(-3 * PS, -0.1e-3, 0.306)
    balance = loop.bracket(low, high)
    assert balance["kick"] < 0.01 * PS
    one_sided = loop.bracket(low, sawtooth_run(1 * PS, -0.1e-3, 0.306))
    assert one_sided["kick"] == pytest.approx(2 * PS, rel=0.03)
    assert one_sided["spur_dbc"] == pytest.approx(20 * np.log10(RATIO * F_REF * 2 * PS), abs=0.5)


@pytest.mark.parametrize("low_drift, high_drift", [(0.1e-3, 0.2e-3), (-0.1e-3, -0.3e-3), (0.1e-3, 0.1e-3)])
def test_bracket_fails_without_a_sign_change(low_drift, high_drift):
    with pytest.raises(loop.BenchError):
        loop.bracket(sawtooth_run(1 * PS, low_drift, 0.300), sawtooth_run(1 * PS, high_drift, 0.306))


@pytest.mark.parametrize("low_drift, high_drift, balance, third", [
    # both rise: the balance lies 2 mV above high, and the third run as far beyond it
    (0.4e-3, 0.1e-3, 0.308, 0.310),
    # both fall: the balance lies 2 mV below low
    (-0.1e-3, -0.4e-3, 0.298, 0.296),
    # the balance 2/3 mV above high: the third run goes half a bracket beyond it
    (0.5e-3, 0.05e-3, 0.300 + 0.006 / 0.9, 0.300 + 0.006 / 0.9 + loop.BRACKET / 2),
])
def test_third_point_lies_beyond_the_extrapolated_balance(low_drift, high_drift, balance, third):
    points = {"low": 0.300, "high": 0.306}
    result = loop.third_point(points, {"drift": low_drift}, {"drift": high_drift})
    assert result == pytest.approx(third, abs=1e-6)
    near = min(points.values(), key=lambda value: abs(value - balance))
    assert (result - balance) * (near - balance) < 0


@pytest.mark.parametrize("first, second, expected", [
    (0.2e-3, -0.1e-3, True), (-0.1e-3, 0.2e-3, True), (0.2e-3, 0.1e-3, False), (-0.1e-3, -0.3e-3, False),
    (0.1e-3, 0.1e-3, False),
])
def test_brackets_needs_drifts_of_opposite_sign(first, second, expected):
    assert loop.brackets({"drift": first}, {"drift": second}) is expected


def test_third_point_fails_on_equal_drifts():
    with pytest.raises(loop.BenchError, match="drift alike"):
        loop.third_point({"low": 0.300, "high": 0.306}, {"drift": 0.2e-3}, {"drift": 0.2e-3})


# step response against the model

def step_case(decay, moved):
    cycles = loop.TRANSISTOR_CYCLES
    plain = {"errors": np.full(cycles, 1 * PS), "means": np.full(cycles, 0.3)}
    twin = {"errors": plain["errors"] + decay, "means": plain["means"] + moved}
    return plain, twin


AFTER = loop.TRANSISTOR_CYCLES - loop.SKIPPED
DECAY = np.r_[np.zeros(loop.SKIPPED), -1.8 * PS * 0.7 ** np.arange(AFTER)]
FALLING = np.r_[np.zeros(loop.SKIPPED), -0.1e-3 * np.ones(AFTER)]
SETUP = loopdeck.LoopSetup(band=20, trim=32, icp=10, vctrl=0.3)


def test_step_response_against_model(monkeypatch):
    monkeypatch.setattr(loop.cycle, "step_response", lambda *args, **kwargs: DECAY * 1.1)
    result = loop.step_figures(None, SETUP, *step_case(DECAY, FALLING), 0.3)
    assert result["right_sign"]
    assert result["error_pct"] == pytest.approx(0.1 * 1.8 / 5 * 100, rel=1e-6)
    assert result["taken_back"] == pytest.approx(1 - 1.8 / 5)
    assert result["model_taken_back"] == pytest.approx(1 - 1.1 * 1.8 / 5)


def test_step_error_takes_the_largest_difference_either_way(monkeypatch):
    for late, early in ((0.5 * PS, -0.2 * PS), (-0.2 * PS, 0.5 * PS)):
        model = DECAY.copy()
        model[loop.SKIPPED + 1] += late
        model[loop.SKIPPED + 4] += early
        monkeypatch.setattr(loop.cycle, "step_response", lambda *args, model=model, **kwargs: model)
        result = loop.step_figures(None, SETUP, *step_case(DECAY, FALLING), 0.3)
        assert result["error_pct"] == pytest.approx(0.5 / 5 * 100, rel=1e-6)


def test_step_response_of_wrong_sign_fails(monkeypatch):
    monkeypatch.setattr(loop.cycle, "step_response", lambda *args, **kwargs: DECAY)
    assert not loop.step_figures(None, SETUP, *step_case(-DECAY, FALLING), 0.3)["right_sign"]
    assert not loop.step_figures(None, SETUP, *step_case(DECAY, -FALLING), 0.3)["right_sign"]


@pytest.mark.parametrize("model", [DECAY[:-1], np.r_[DECAY[:-1], np.nan]])
def test_step_response_needs_the_whole_model(monkeypatch, model):
    monkeypatch.setattr(loop.cycle, "step_response", lambda *args, **kwargs: model)
    with pytest.raises(loop.BenchError):
        loop.step_figures(None, SETUP, *step_case(DECAY, FALLING), 0.3)


# ring law of the stand-in

def case_blocks():
    from model.blocks import Blocks

    return Blocks.from_dict(json.loads((CASES / "blocks_tt.json").read_text())["blocks"])


def test_ring_law_follows_the_curve_of_a_measured_band():
    blocks = case_blocks()
    curve = next(curve for curve in blocks["ring.curves"] if curve.band == 18)
    frequency, gain = loop.ring_law(blocks, 18, float(curve.vctrl[1]))
    assert frequency == pytest.approx(float(curve.freq[1]), rel=1e-9)
    slope = (curve.freq[2] - curve.freq[0]) / (curve.vctrl[2] - curve.vctrl[0])
    assert gain == pytest.approx(float(slope), rel=0.05)


def test_ring_law_takes_the_band_line_without_a_curve():
    blocks = case_blocks()
    ring = blocks.ring
    middle = float(ring.vctrl_low + ring.vctrl_high) / 2
    frequency, gain = loop.ring_law(blocks, 19, middle)
    assert frequency == pytest.approx(float(ring.f_low[19] + ring.f_high[19]) / 2, rel=1e-9)
    assert gain == pytest.approx(float((ring.f_high[19] - ring.f_low[19]) / (ring.vctrl_high - ring.vctrl_low)))


@pytest.mark.parametrize("band, vctrl", [(19, 0.1), (19, 0.6), (18, 0.1)])
def test_ring_law_refuses_a_preset_off_the_band(band, vctrl):
    with pytest.raises(loop.BenchError):
        loop.ring_law(case_blocks(), band, vctrl)


# deck composition

def test_refit_replaces_stand_in_parameters():
    text = loopdeck.standin("vco", {"vco": {"kvco": 9.1e8, "pull": 2.5}})
    assert "kvco=910000000" in text and "pull=2.5" in text
    assert "kvco=0.7g" not in text


def test_refit_refuses_unknown_parameter():
    with pytest.raises(spice.SimulationError):
        loopdeck.standin("vco", {"vco": {"nokit": 1.0}})


def test_reference_steps_from_its_edge():
    setup = loopdeck.LoopSetup(band=20, trim=32, icp=10, vctrl=0.3, first_ref=0.4e-9, cycles=10,
                               step=5 * PS, step_edge=4)
    edges = np.array(loopdeck.reference_edges(setup))
    spacing = np.diff(edges)
    assert spacing[:3] == pytest.approx(np.full(3, T_REF), abs=1e-18)
    assert spacing[3] == pytest.approx(T_REF + 5 * PS, abs=1e-18)
    assert spacing[4:] == pytest.approx(np.full(spacing.size - 4, T_REF), abs=1e-18)
    assert loopdeck.reference_pwl(setup, 0.7).startswith("0.000000e+00 0")


def test_local_nodes_leave_out_ports():
    text = (CASES / "loop_cell.sp").read_text()
    assert loopdeck.local_nodes(text) == ["mid", "bot", "inner"]


# run table

def bench_record(spur):
    run = {"vctrl": 0.34, "drift_mv": 0.1, "errors_ps": [-1.0, 1.0], "counts": [RATIO], "spur_dbc": -40.0,
           "power_mw": 0.7, "cpu_s": 60.0}
    return {"corner": "tt", "codes": {"band": 18, "trim": 31, "icp": 8}, "balance_model_v": 0.3435,
            "settle": {"locked": True, "cycles": 34, "worst_error_ps": -3.7, "period_error": 3e-5,
                       "drift_mv": 0.02, "vctrl": 0.35},
            "transistor": {"runs": {"low": run, "high": run, "step": run}, "counts_ok": True,
                           "points_v": {"low": 0.337, "high": 0.343}, "bracket": ["low", "high"],
                           "step_base": "high",
                           "balance": None if spur is None else {"vctrl": 0.34, "weight": 0.5, "kick_ps": 1.0}},
            "step": {"right_sign": True, "response_ps": [0.0] * 4 + [-1.5], "model_ps": [0.0] * 4 + [-1.7],
                     "taken_back": 0.7, "model_taken_back": 0.66},
            "cpu_s": {"settling run": 600.0},
            "figures": {"locked": 1, "spur_dbc": spur, "power_mw": None if spur is None else 0.7,
                        "step_error_pct": 4.0},
            "bench_cpu_s": 3000.0}


def test_table_names_a_failed_figure_and_leaves_out_its_value(capsys):
    loop.print_figures(bench_record(None))
    out = capsys.readouterr().out
    assert "spur_dbc = " not in out and "power_mw = " not in out
    assert "locked = 1" in out and "step_error_pct = 4" in out
    assert "do not bracket" in out and "failed" in out


def test_table_goes_to_the_given_stream_without_values(capsys):
    loop.print_figures(bench_record(-40.0), cpu=False, values=False, file=sys.stderr)
    captured = capsys.readouterr()
    assert captured.out == ""
    assert "spur_dbc" in captured.err and "spur_dbc = " not in captured.err
    assert "cpu_min" not in captured.err


# settling run under gear after trap stops

class SettleRuns:
    def __init__(self, failures):
        self.failures = list(failures)
        self.calls = []

    def __call__(self, setting, setup, folder, ledger, limit, state_names, method):
        self.calls.append((Path(folder).name, method))
        if self.failures:
            raise spice.SimulationError(self.failures.pop(0))
        return {"method": method, "folder": str(folder)}


def test_settling_run_goes_on_under_gear_after_a_time_step_too_small(tmp_path):
    runs = SettleRuns(["settle.sp: doAnalyses: TRAN:  Timestep too small; time = 1.04485e-07"])
    settled = loop.settle_or_gear(None, None, tmp_path / "settle", None, settle_run=runs)
    assert runs.calls == [("settle", "trap"), ("settle_gear", "gear")]
    assert settled["method"] == "gear"


def test_settling_run_under_trap_alone_when_it_passes(tmp_path):
    runs = SettleRuns([])
    assert loop.settle_or_gear(None, None, tmp_path / "settle", None, settle_run=runs)["method"] == "trap"
    assert runs.calls == [("settle", "trap")]


@pytest.mark.parametrize("failures", [
    ["settle.sp: ngspice ended early"],
    ["settle.sp: Timestep too small", "settle_gear.sp: Timestep too small"],
])
def test_settling_run_fails_on_another_error_or_a_second_stop(tmp_path, failures):
    with pytest.raises(spice.SimulationError):
        loop.settle_or_gear(None, None, tmp_path / "settle", None, settle_run=SettleRuns(failures))
