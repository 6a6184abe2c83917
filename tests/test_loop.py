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


# step response against the model

def test_step_response_right_and_wrong_sign(monkeypatch):
    cycles = loop.TRANSISTOR_CYCLES
    plain = {"errors": np.full(cycles, 1 * PS), "means": np.full(cycles, 0.3),
             "out_phase": np.zeros(cycles)}
    decay = np.r_[np.zeros(loop.SKIPPED), -1.8 * PS * 0.7 ** np.arange(cycles - loop.SKIPPED)]
    moved = np.r_[np.zeros(loop.SKIPPED), -0.1e-3 * np.ones(cycles - loop.SKIPPED)]
    phase = np.r_[np.zeros(loop.SKIPPED), 4 * PS * np.ones(cycles - loop.SKIPPED)]
    twin = {"errors": plain["errors"] + decay, "means": plain["means"] + moved,
            "out_phase": phase}
    model = decay * 1.1
    monkeypatch.setattr(loop.cycle, "step_response", lambda *args, **kwargs: model)
    setup = loopdeck.LoopSetup(band=20, trim=32, icp=10, vctrl=0.3)
    result = loop.step_figures(None, setup, plain, twin, 0.3)
    assert result["right_sign"]
    assert result["error_pct"] == pytest.approx(0.1 * 1.8 / 5 * 100, rel=1e-6)

    wrong = dict(twin, errors=plain["errors"] - decay)
    assert not loop.step_figures(None, setup, plain, wrong, 0.3)["right_sign"]
    backwards = dict(twin, means=plain["means"] - moved)
    assert not loop.step_figures(None, setup, plain, backwards, 0.3)["right_sign"]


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
