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


# beta

def test_beta_fit_of_known_shifts():
    # within 5 ps the shift is 0.62 of the error plus the switch's own kick
    shifts, errors = model_shifts(0.4 * PS, 0.62, 0.62)
    result = realign.beta_fit(shifts, errors)
    assert result["beta"] == pytest.approx(0.62, abs=1e-9)
    assert result["kick"] == pytest.approx(0.4 * PS, abs=1e-18)


def test_beta_fit_is_least_squares_over_three_points():
    # unequal sides: slope of the line through (-5, -2), (0, 0.3), (5, 3.9) ps
    shifts, errors = model_shifts(0.3 * PS, 0.72, 0.46)
    error = np.array([-5, 0, 5]) * PS
    shift = np.array([0.3 - 0.46 * 5, 0.3, 0.3 + 0.72 * 5]) * PS
    expected = np.polyfit(error, shift, 1)[0]
    assert realign.beta_fit(shifts, errors)["beta"] == pytest.approx(expected, abs=1e-9)
    assert expected == pytest.approx(0.59, abs=1e-9)


def test_beta_fit_ignores_the_far_placements():
    near, errors = model_shifts(0.0, 0.6, 0.6)
    far = dict(near)
    far["plus20"], far["minus20"] = 8 * PS, -7 * PS
    assert realign.beta_fit(far, errors)["beta"] == pytest.approx(realign.beta_fit(near, errors)["beta"])


def test_secant_over_twenty_ps():
    shifts, errors = model_shifts(0.4 * PS, 0.7, 0.4)
    assert realign.secant(shifts, errors) == pytest.approx(0.55, abs=1e-9)


@pytest.mark.parametrize("name", ["minus5", "zero", "plus5"])
def test_beta_fit_needs_every_point(name):
    shifts, errors = model_shifts(0.0, 0.5, 0.5)
    del shifts[name]
    with pytest.raises(realign.BenchError):
        realign.beta_fit(shifts, errors)


@pytest.mark.parametrize("value", [float("nan"), "late", None])
def test_beta_fit_rejects_garbled_shifts(value):
    shifts, errors = model_shifts(0.0, 0.5, 0.5)
    shifts["minus5"] = value
    with pytest.raises(realign.BenchError):
        realign.beta_fit(shifts, errors)


def test_beta_fit_rejects_swapped_errors():
    shifts, errors = model_shifts(0.0, 0.5, 0.5)
    errors["plus5"], errors["minus5"] = errors["minus5"], errors["plus5"]
    with pytest.raises(realign.BenchError):
        realign.beta_fit(shifts, errors)


def test_swapped_shifts_give_a_negative_beta():
    shifts, errors = model_shifts(0.0, 0.6, 0.6)
    shifts["plus5"], shifts["minus5"] = shifts["minus5"], shifts["plus5"]
    assert realign.beta_fit(shifts, errors)["beta"] == pytest.approx(-0.6, abs=1e-9)


def test_secant_needs_both_ends():
    shifts, errors = model_shifts(0.0, 0.5, 0.5)
    del errors["minus20"]
    with pytest.raises(realign.BenchError):
        realign.secant(shifts, errors)


# bias group

def test_swap_bias_replaces_the_group_up_to_the_blank_line():
    body = ["vsupply vdd 0 {vdd}", "", "* ib_vco source", "rib vdd ib_vco 40k", "Nbp biasck ref_pg vdd vdd",
            "", "* band code", "vband4 band4src 0 0"]
    swapped = realign.swap_bias(body, ".ic v(ib_vco)=0.2")
    assert "rib vdd ib_vco 40k" not in swapped
    assert not any(line.startswith("Nbp") for line in swapped)
    assert any(line.startswith("xbias ref_pg") for line in swapped)
    assert ".ic v(ib_vco)=0.2" in swapped
    assert swapped[-2:] == ["* band code", "vband4 band4src 0 0"]


def test_swap_bias_needs_its_group():
    with pytest.raises(realign.BenchError):
        realign.swap_bias(["vsupply vdd 0 {vdd}", "rib vdd ib_vco 40k"], "")
