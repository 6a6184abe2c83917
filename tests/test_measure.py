import numpy as np
import pytest

from dectile import measure
from dectile.measure import MeasurementError

F_REF = 250e6
T_REF = 1 / F_REF
RATIO = 16
PS = 1e-12


def lock_scene(errors, ratio=RATIO, output_scale=1.0):
    reference = 1e-7 + T_REF * np.arange(len(errors))
    divider = reference + np.asarray(errors)
    output = 1e-7 + T_REF / ratio * output_scale * np.arange(len(errors) * ratio)
    return reference, divider, output


def output_edges(error, ratio=RATIO, periods=20, drift=0.0):
    k = np.arange(periods * ratio)
    return 2e-7 + k * T_REF / ratio * (1 + drift) + error(k)


# crossings

def test_crossings_of_sine():
    time = np.arange(0, 3e-9, 1e-12)
    value = 0.35 + 0.35 * np.sin(2 * np.pi * 1e9 * time)
    rise = measure.crossings(time, value, 0.525, "rise")
    fall = measure.crossings(time, value, 0.525, "fall")
    np.testing.assert_allclose(rise, (np.arange(3) + 1 / 12) * 1e-9, rtol=0, atol=1e-15)
    np.testing.assert_allclose(fall, (np.arange(3) + 5 / 12) * 1e-9, rtol=0, atol=1e-15)


def test_crossings_of_ramps_on_uneven_grid():
    time = np.array([0, 1, 4, 5, 6]) * 1e-9
    value = np.array([0, 0.6, 0, 0.3, 0.7])
    np.testing.assert_allclose(measure.crossings(time, value, 0.3, "rise"), [0.5e-9, 5e-9])
    np.testing.assert_allclose(measure.crossings(time, value, 0.3, "fall"), [2.5e-9])


def test_rise_and_fall_are_distinct():
    time = np.array([0, 100, 110, 300, 320, 400]) * PS
    value = np.array([0, 0, 0.7, 0.7, 0, 0])
    assert measure.crossings(time, value, 0.35, "rise") == pytest.approx([105 * PS])
    assert measure.crossings(time, value, 0.35, "fall") == pytest.approx([310 * PS])


def test_no_crossing_is_empty():
    assert measure.crossings([0, 1e-9], [0.1, 0.2], 0.35, "rise").size == 0


@pytest.mark.parametrize("edge", ["rising", "Rise", "both", None])
def test_crossings_reject_unknown_edge(edge):
    with pytest.raises(MeasurementError):
        measure.crossings([0, 1e-9], [0, 0.7], 0.35, edge)


@pytest.mark.parametrize("time, value, level", [
    ([0, 1e-9, 2e-9], [0, np.nan, 0.7], 0.35),
    ([0, np.inf, 2e-9], [0, 0.3, 0.7], 0.35),
    ([0, 1e-9, 2e-9], [0, 0.7], 0.35),
    ([0, 2e-9, 1e-9], [0, 0.3, 0.7], 0.35),
    ([0, 1e-9, 1e-9], [0, 0.3, 0.7], 0.35),
    ([0], [0], 0.35),
    ([], [], 0.35),
    ([[0, 1e-9]], [[0, 0.7]], 0.35),
    (["a", "b"], [0, 0.7], 0.35),
    ([0, 1e-9], [0, 0.7], np.nan),
    (None, [0, 0.7], 0.35),
])
def test_crossings_reject_garbled_input(time, value, level):
    with pytest.raises(MeasurementError):
        measure.crossings(time, value, level, "rise")


# periods

def test_periods_and_window():
    fast = 250 * PS * np.arange(10)
    slow = fast[-1] + 500 * PS * np.arange(1, 11)
    edges = np.concatenate([fast, slow])
    assert measure.periods(fast) == pytest.approx(np.full(9, 250 * PS))
    assert measure.mean_period(edges, last=fast[-1]) == pytest.approx(250 * PS)
    assert measure.mean_period(edges, first=fast[-1]) == pytest.approx(500 * PS)
    assert measure.frequency(edges, last=fast[-1]) == pytest.approx(4e9)


@pytest.mark.parametrize("edges", [[], [1e-9], [2e-9, 1e-9], [0, np.nan, 2e-9], "abc"])
def test_periods_reject_garbled_input(edges):
    with pytest.raises(MeasurementError):
        measure.periods(edges)
    with pytest.raises(MeasurementError):
        measure.mean_period(edges)


def test_mean_period_rejects_thin_window():
    edges = 250 * PS * np.arange(10)
    with pytest.raises(MeasurementError):
        measure.mean_period(edges, first=100 * PS, last=400 * PS)
    with pytest.raises(MeasurementError):
        measure.mean_period(edges, first=1e-9, last=0.5e-9)


# lock

def test_locked_case():
    errors = np.tile([3 * PS, -3 * PS], 15)
    errors[-7] = 8 * PS
    result = measure.locked(*lock_scene(errors), T_REF, RATIO)
    assert result.locked
    assert result.worst_error == pytest.approx(8 * PS, abs=1e-18)
    assert result.mean_period == pytest.approx(250 * PS)
    assert abs(result.period_error) < 1e-9
    assert result.missing == 0
    np.testing.assert_allclose(result.errors, errors[-20:], rtol=0, atol=1e-18)


@pytest.mark.parametrize("error", [12 * PS, -12 * PS, 10.1 * PS])
def test_error_in_last_cycles_unlocks(error):
    errors = np.zeros(30)
    errors[-5] = error
    result = measure.locked(*lock_scene(errors), T_REF, RATIO)
    assert not result.locked
    assert result.worst_error == pytest.approx(error, abs=1e-18)
    assert result.errors[-5] == pytest.approx(error, abs=1e-18)


def test_error_before_last_cycles_is_ignored():
    errors = np.zeros(30)
    errors[-21] = 12 * PS
    errors[-20] = 9.9 * PS
    result = measure.locked(*lock_scene(errors), T_REF, RATIO)
    assert result.locked
    assert result.worst_error == pytest.approx(9.9 * PS, abs=1e-18)


@pytest.mark.parametrize("scale, holds", [(1.002, False), (0.998, False), (1.0005, True)])
def test_output_period_tolerance(scale, holds):
    result = measure.locked(*lock_scene(np.zeros(30), output_scale=scale), T_REF, RATIO)
    assert result.locked is holds
    assert result.period_error == pytest.approx(scale - 1, abs=1e-9)


@pytest.mark.parametrize("first, second, worst", [
    (7 * PS, -5 * PS, 7 * PS),
    (-5 * PS, 7 * PS, 7 * PS),
    (-7 * PS, 5 * PS, -7 * PS),
    (5 * PS, -7 * PS, -7 * PS),
])
def test_worst_error_keeps_sign_in_either_order(first, second, worst):
    errors = np.zeros(30)
    errors[-15] = first
    errors[-6] = second
    assert measure.locked(*lock_scene(errors), T_REF, RATIO).worst_error == pytest.approx(worst, abs=1e-18)


def test_missing_divider_edge_unlocks():
    reference, divider, output = lock_scene(np.full(30, 2 * PS))
    result = measure.locked(reference, np.delete(divider, -4), output, T_REF, RATIO)
    assert not result.locked
    assert result.missing == 1
    assert np.isnan(result.errors[-4])
    assert result.worst_error == pytest.approx(2 * PS, abs=1e-18)


def test_divider_edge_beyond_half_period_is_missing():
    errors = np.zeros(30)
    errors[-10] = 0.6 * T_REF
    result = measure.locked(*lock_scene(errors), T_REF, RATIO)
    assert not result.locked
    assert result.missing == 1
    assert np.isnan(result.errors[-10])


def test_lock_needs_enough_reference_edges():
    with pytest.raises(MeasurementError):
        measure.locked(*lock_scene(np.zeros(19)), T_REF, RATIO)


@pytest.mark.parametrize("change", [
    lambda scene: (np.r_[scene[0][:-1], np.nan], scene[1], scene[2]),
    lambda scene: (scene[0], scene[1][::-1], scene[2]),
    lambda scene: (scene[0], [], scene[2]),
    lambda scene: (scene[0], scene[1], []),
    lambda scene: (scene[0][::2], scene[1], scene[2]),
])
def test_lock_rejects_garbled_edges(change):
    with pytest.raises(MeasurementError):
        measure.locked(*change(lock_scene(np.zeros(45))), T_REF, RATIO)


@pytest.mark.parametrize("t_ref, ratio", [(0, RATIO), (np.nan, RATIO), (10 * T_REF, RATIO),
                                          (T_REF, 16.5), (T_REF, 0)])
def test_lock_rejects_bad_settings(t_ref, ratio):
    with pytest.raises(MeasurementError):
        measure.locked(*lock_scene(np.zeros(30)), t_ref, ratio)


def vctrl_trace(slope, cycles=30, ripple=0.02):
    time = 1e-7 - T_REF + np.arange(0, (cycles + 2) * T_REF, 5 * PS)
    value = 0.35 + slope * time / T_REF + ripple * np.sin(2 * np.pi * time / T_REF + 0.7)
    return time, value


@pytest.mark.parametrize("slope, holds", [(0.0, True), (0.04e-3, True), (-0.04e-3, True),
                                          (0.1e-3, False), (-0.1e-3, False), (0.06e-3, False)])
def test_lock_needs_vctrl_settled(slope, holds):
    errors = np.tile([3 * PS, -3 * PS], 15)
    result = measure.locked(*lock_scene(errors), T_REF, RATIO, vctrl=vctrl_trace(slope))
    assert result.locked is holds
    assert result.drift == pytest.approx(slope, abs=1e-9)


def test_drifting_record_fails_although_edges_hold():
    errors = np.tile([1 * PS, -1 * PS], 15)
    scene = lock_scene(errors)
    assert measure.locked(*scene, T_REF, RATIO).locked
    drifting = measure.locked(*scene, T_REF, RATIO, vctrl=vctrl_trace(0.13e-3))
    assert not drifting.locked
    assert drifting.worst_error == pytest.approx(1 * PS, abs=1e-18)
    assert drifting.drift == pytest.approx(0.13e-3, rel=1e-3)


def test_drift_is_taken_over_the_last_cycles_only():
    time, value = vctrl_trace(0.0)
    value = value + np.where(time < 1e-7 + 9 * T_REF, 0.5e-3 * (time - time[0]) / T_REF, 0.0)
    value[time >= 1e-7 + 9 * T_REF] += 0.5e-3 * (1e-7 + 9 * T_REF - time[0]) / T_REF
    result = measure.locked(*lock_scene(np.zeros(30)), T_REF, RATIO, vctrl=(time, value))
    assert result.locked
    assert abs(result.drift) < 1e-9


def test_edges_alone_leave_drift_unknown():
    assert np.isnan(measure.locked(*lock_scene(np.zeros(30)), T_REF, RATIO).drift)


@pytest.mark.parametrize("vctrl", [
    (np.linspace(0, 1e-7, 11), np.full(11, 0.35)),
    (np.linspace(1e-7, 3e-7, 11), np.r_[np.full(10, 0.35), np.nan]),
    (np.linspace(1e-7, 3e-7, 11), np.full(10, 0.35)),
    (np.linspace(3e-7, 1e-7, 11), np.full(11, 0.35)),
    (np.linspace(1e-7, 3e-7, 11),),
    "vctrl",
])
def test_lock_rejects_garbled_vctrl(vctrl):
    with pytest.raises(MeasurementError):
        measure.locked(*lock_scene(np.zeros(30)), T_REF, RATIO, vctrl=vctrl)


# spur

def test_spur_of_sine():
    amplitude = 1 * PS
    edges = output_edges(lambda k: amplitude * np.sin(2 * np.pi * k / RATIO + 0.3), drift=1e-4)
    expected = 20 * np.log10(np.pi * RATIO * F_REF * amplitude)
    assert measure.spur_dbc(edges, F_REF, RATIO) == pytest.approx(expected, abs=0.5)
    assert measure.spur(edges, F_REF, RATIO).amplitude == pytest.approx(amplitude, rel=0.01)


def test_spur_scales_with_output_frequency():
    amplitude = 1 * PS
    edges = output_edges(lambda k: amplitude * np.cos(2 * np.pi * k / 8), ratio=8)
    expected = 20 * np.log10(np.pi * 8 * F_REF * amplitude)
    assert measure.spur_dbc(edges, F_REF, 8) == pytest.approx(expected, abs=0.5)


@pytest.mark.parametrize("kick", [1 * PS, -1 * PS, 3 * PS])
def test_spur_of_sawtooth(kick):
    edges = output_edges(lambda k: -kick * (k % RATIO) / RATIO)
    result = measure.spur(edges, F_REF, RATIO)
    assert result.dbc == pytest.approx(20 * np.log10(RATIO * F_REF * abs(kick)), abs=0.5)
    assert result.kick == pytest.approx(abs(kick), rel=0.03)
    assert result.periods == 20


def test_spur_uses_whole_periods_at_end():
    clean = output_edges(lambda k: 1 * PS * np.sin(2 * np.pi * k / RATIO), periods=10)
    lead = clean[0] - T_REF / RATIO * np.arange(5, 0, -1) + 30 * PS
    result = measure.spur(np.concatenate([lead, clean]), F_REF, RATIO)
    assert result.periods == 10
    assert result.dbc == pytest.approx(measure.spur_dbc(clean, F_REF, RATIO), abs=1e-6)


def test_spur_phasor_follows_the_sawtooth_sign():
    up = measure.spur(output_edges(lambda k: 2 * PS * (k % RATIO) / RATIO), F_REF, RATIO)
    down = measure.spur(output_edges(lambda k: -2 * PS * (k % RATIO) / RATIO), F_REF, RATIO)
    assert abs(up.phasor) == pytest.approx(up.amplitude)
    assert up.phasor == pytest.approx(-down.phasor)
    assert abs(up.phasor + down.phasor) < 1e-3 * up.amplitude


def test_spur_without_modulation_is_floor():
    assert measure.spur_dbc(output_edges(lambda k: 0 * k), F_REF, RATIO) == measure.SPUR_FLOOR_DBC
    tiny = output_edges(lambda k: 1e-18 * np.sin(2 * np.pi * k / RATIO))
    assert measure.spur_dbc(tiny, F_REF, RATIO) == pytest.approx(
        20 * np.log10(np.pi * RATIO * F_REF * 1e-18), abs=0.5)


def test_spur_needs_four_periods():
    edges = output_edges(lambda k: 0 * k, periods=5)
    assert measure.spur(edges[-4 * RATIO:], F_REF, RATIO).periods == 4
    with pytest.raises(MeasurementError):
        measure.spur(edges[-4 * RATIO + 1:], F_REF, RATIO)


@pytest.mark.parametrize("edges, f_ref, ratio", [
    (np.delete(output_edges(lambda k: 0 * k), 150), F_REF, RATIO),
    (output_edges(lambda k: 0 * k, ratio=8), F_REF, RATIO),
    (output_edges(lambda k: 0 * k)[::-1], F_REF, RATIO),
    (np.r_[output_edges(lambda k: 0 * k)[:-1], np.nan], F_REF, RATIO),
    ([], F_REF, RATIO),
    (output_edges(lambda k: 0 * k), 0, RATIO),
    (output_edges(lambda k: 0 * k, ratio=2), F_REF, 2),
])
def test_spur_rejects_garbled_input(edges, f_ref, ratio):
    with pytest.raises(MeasurementError):
        measure.spur_dbc(edges, f_ref, ratio)


# power

def test_power_of_constant_current():
    time = np.array([0, 1e-9, 5e-9, 10e-9])
    drawn = np.full(4, 2e-3)
    assert measure.average_power(time, -drawn, 0.7, 1e-9, 9e-9, convention="ngspice") == pytest.approx(1.4e-3)
    assert measure.average_power(time, drawn, 0.7, 1e-9, 9e-9, convention="delivered") == pytest.approx(1.4e-3)
    with pytest.raises(MeasurementError):
        measure.average_power(time, drawn, 0.7, 1e-9, 9e-9, convention="ngspice")


def test_power_of_square_wave():
    corners = np.array([0, 10, 1000, 1010])
    time = np.concatenate([corners + 2000 * n for n in range(5)] + [[10000]]) * PS
    drawn = np.concatenate([[3, 1, 1, 3]] * 5 + [[3]]) * 1e-3
    power = measure.average_power(time, -drawn, 0.7, 0, 10e-9, convention="ngspice")
    assert power == pytest.approx(0.7 * 2e-3)
    part = measure.average_power(time, -drawn, 0.7, 0.5e-9, 1.5e-9, convention="ngspice")
    assert part == pytest.approx(0.7 * 1.99e-3)


def test_power_of_ramp_on_random_grid():
    generator = np.random.default_rng(7)
    time = np.sort(np.r_[0, generator.uniform(0, 3e-9, 200), 3e-9])
    current = -(1e-3 + 1e-3 * time / 1e-9)
    power = measure.average_power(time, current, 0.7, 0.3e-9, 2.7e-9, convention="ngspice")
    assert power == pytest.approx(0.7 * 2.5e-3, rel=1e-9)


@pytest.mark.parametrize("start, stop", [(-1e-9, 5e-9), (1e-9, 11e-9), (5e-9, 5e-9), (6e-9, 5e-9),
                                         (np.nan, 5e-9)])
def test_power_rejects_window_outside_data(start, stop):
    time = np.linspace(0, 10e-9, 11)
    with pytest.raises(MeasurementError):
        measure.average_power(time, np.full(11, -1e-3), 0.7, start, stop, convention="ngspice")


@pytest.mark.parametrize("time, current, convention", [
    ([0, 1e-9, 2e-9], [-1e-3, np.nan, -1e-3], "ngspice"),
    ([0, 1e-9, 2e-9], [-1e-3, -1e-3], "ngspice"),
    ([0, 2e-9, 1e-9], [-1e-3, -1e-3, -1e-3], "ngspice"),
    ([0, 1e-9, 2e-9], [-1e-3, -1e-3, -1e-3], "spice"),
    ([0, 1e-9, 2e-9], [-1e-3, -1e-3, -1e-3], None),
])
def test_power_rejects_garbled_input(time, current, convention):
    with pytest.raises(MeasurementError):
        measure.average_power(time, current, 0.7, 0, 1e-9, convention=convention)


# settling

@pytest.mark.parametrize("slope", [1e-3, -2e-4, 0.0])
def test_settled_slope_through_ripple(slope):
    time = np.arange(0, 40 * T_REF + 1e-15, 5 * PS)
    vctrl = 0.35 + slope * time / T_REF + 0.02 * np.sin(2 * np.pi * time / T_REF + 0.7)
    assert measure.settled(time, vctrl, T_REF, 20) == pytest.approx(slope, abs=1e-9)


@pytest.mark.parametrize("time, vctrl, cycles", [
    (np.linspace(0, 10 * T_REF, 101), np.full(101, 0.35), 20),
    (np.linspace(0, 10 * T_REF, 101), np.full(101, 0.35), 1),
    (np.linspace(0, 10 * T_REF, 101), np.r_[np.full(100, 0.35), np.nan], 5),
    (np.linspace(0, 10 * T_REF, 101), np.full(100, 0.35), 5),
    (np.linspace(10 * T_REF, 0, 101), np.full(101, 0.35), 5),
])
def test_settled_rejects_garbled_input(time, vctrl, cycles):
    with pytest.raises(MeasurementError):
        measure.settled(time, vctrl, T_REF, cycles)
