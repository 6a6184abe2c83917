import importlib.util
from pathlib import Path

import numpy as np
import pytest

PS = 1e-12
BENCH = Path(__file__).resolve().parent.parent / "benches" / "realign.py"
spec = importlib.util.spec_from_file_location("realign", BENCH)
realign = importlib.util.module_from_spec(spec)
spec.loader.exec_module(realign)


def trapezoid(time, start, stop, ramp, high=0.7):
    rise = np.clip((time - start) / ramp + 0.5, 0, 1)
    fall = np.clip((stop - time) / ramp + 0.5, 0, 1)
    return high * np.minimum(rise, fall)


def model_shifts(kick, early, late):
    errors = {name: value for name, value in realign.ERRORS.items()}
    shifts = {name: kick + (early if value > 0 else late) * value for name, value in errors.items()}
    return shifts, errors


# window edges

def test_window_edges_of_known_pulse():
    time = np.arange(0, 1000) * 0.5 * PS
    reference = 300 * PS
    pulse = trapezoid(time, 40 * PS, 90 * PS, 6 * PS) + trapezoid(time, 270 * PS, 328 * PS, 6 * PS)
    opening, closing = realign.window_edges(time, pulse, reference, 0.35)
    assert opening == pytest.approx(-30 * PS, abs=1e-15)
    assert closing == pytest.approx(28 * PS, abs=1e-15)


@pytest.mark.parametrize("reference", [10 * PS, 200 * PS])
def test_window_edges_need_a_pulse_around_the_reference(reference):
    time = np.arange(0, 500) * PS
    pulse = trapezoid(time, 50 * PS, 110 * PS, 6 * PS)
    with pytest.raises(realign.BenchError):
        realign.window_edges(time, pulse, reference, 0.35)


@pytest.mark.parametrize("time, pulse", [
    ([], []),
    ([0, 1e-12, 2e-12], [0, 0.7]),
    ([0, 1e-12, 2e-12], [0, float("nan"), 0]),
])
def test_window_edges_reject_garbled_input(time, pulse):
    with pytest.raises(realign.BenchError):
        realign.window_edges(time, pulse, 1e-12, 0.35)


# slopes

def test_slopes_of_known_shifts():
    shifts, errors = model_shifts(0.4 * PS, 0.7, 0.4)
    result = realign.slopes(shifts, errors)
    assert result["beta_early"] == pytest.approx(0.7, abs=1e-9)
    assert result["beta_late"] == pytest.approx(0.4, abs=1e-9)
    assert result["beta"] == pytest.approx(0.55, abs=1e-9)


def test_slopes_remove_the_kick_from_early_and_late_only():
    plain = realign.slopes(*model_shifts(0.0, 0.5, 0.5))
    kicked = realign.slopes(*model_shifts(2 * PS, 0.5, 0.5))
    assert kicked["beta"] == pytest.approx(plain["beta"], abs=1e-9)
    assert kicked["beta_early"] == pytest.approx(0.5, abs=1e-9)
    assert kicked["beta_late"] == pytest.approx(0.5, abs=1e-9)


@pytest.mark.parametrize("name", ["plus20", "plus10", "zero", "minus10", "minus20"])
def test_slopes_need_every_point(name):
    shifts, errors = model_shifts(0.0, 0.5, 0.5)
    del shifts[name]
    with pytest.raises(realign.BenchError):
        realign.slopes(shifts, errors)


def test_slopes_reject_nan():
    shifts, errors = model_shifts(0.0, 0.5, 0.5)
    shifts["minus10"] = float("nan")
    with pytest.raises(realign.BenchError):
        realign.slopes(shifts, errors)


def test_slopes_reject_swapped_errors():
    shifts, errors = model_shifts(0.0, 0.5, 0.5)
    errors["plus10"], errors["minus10"] = errors["minus10"], errors["plus10"]
    with pytest.raises(realign.BenchError):
        realign.slopes(shifts, errors)
