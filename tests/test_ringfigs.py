import math

import numpy as np
import pytest

from dectile import ringdeck, ringfigs
from dectile.ringfigs import FigureError

PS = 1e-12
F0 = 4e9
PERIOD = 1 / F0


def kinds_of(sensitivity, white, flicker, count=1):
    phase = (np.arange(48) + 0.5) / 48
    noise_phase = (np.arange(24) + 0.25) / 24
    return {"stage": {"count": count, "phase": phase, "sensitivity": sensitivity(phase),
                      "noise_phase": noise_phase, "white": white(noise_phase),
                      "flicker": {name: value(noise_phase) for name, value in flicker.items()}}}


def constant(level):
    return lambda phase: np.full(np.shape(phase), level)


# phase noise from ISF and device noise

def test_phase_noise_of_a_flat_isf():
    g, white, flicker = 2e5, 4e-24, 1e-19
    h2, h3, _ = ringfigs.phase_noise(F0, kinds_of(constant(g), constant(white), {"m1": constant(flicker)}, 4))
    assert h2 == pytest.approx(4 * F0 ** 2 * g ** 2 * white, rel=1e-9)
    assert h3 == pytest.approx(4 * F0 ** 2 * g ** 2 * flicker, rel=1e-9)


def test_phase_noise_of_a_cosine_isf():
    # <g^2> = g0^2 / 2 and the dc value of g is zero, so the flicker does not reach the phase
    g0, white = 3e5, 2e-24
    cosine = lambda phase: g0 * np.cos(2 * np.pi * phase)  # noqa: E731
    h2, h3, _ = ringfigs.phase_noise(F0, kinds_of(cosine, constant(white), {"m1": constant(1e-19)}))
    assert h2 == pytest.approx(F0 ** 2 * g0 ** 2 / 2 * white, rel=0.01)
    assert h3 == pytest.approx(0.0, abs=1e-6 * F0 ** 2 * g0 ** 2 * 1e-19)


def test_phase_noise_weights_the_isf_by_the_noise_of_its_phase():
    # noise only in the first half of the cycle, where g = g0, and none where g = -g0
    g0, white = 1e5, 6e-24
    half = lambda phase: np.where(phase < 0.5, 1.0, 0.0)  # noqa: E731
    square = lambda phase: g0 * np.where(phase < 0.5, 1.0, -1.0)  # noqa: E731
    flat_h2, _, _ = ringfigs.phase_noise(F0, kinds_of(square, constant(white), {}))
    h2, h3, _ = ringfigs.phase_noise(F0, kinds_of(square, lambda p: white * half(p), {"m1": lambda p: 1e-19 * half(p)}))
    assert flat_h2 == pytest.approx(F0 ** 2 * g0 ** 2 * white, rel=0.05)
    # the samples are joined by straight lines, which round the steps of both functions
    assert h2 == pytest.approx(flat_h2 / 2, rel=0.2)
    # flicker sees the dc value of g sqrt(K): g0 sqrt(K) / 2
    assert h3 == pytest.approx(F0 ** 2 * (g0 * math.sqrt(1e-19) / 2) ** 2, rel=0.2)


def test_phase_noise_adds_devices_by_power():
    one = ringfigs.phase_noise(F0, kinds_of(constant(1e5), constant(0.0), {"m1": constant(1e-19)}))[1]
    two = ringfigs.phase_noise(F0, kinds_of(constant(1e5), constant(0.0),
                                            {"m1": constant(1e-19), "m2": constant(1e-19)}))[1]
    assert two == pytest.approx(2 * one, rel=1e-9)


def test_phase_noise_keeps_the_sign_of_the_isf_for_flicker():
    # a device whose noise meets opposite ISF signs in two halves cancels, one that meets one sign does not
    square = lambda phase: 1e5 * np.where(phase < 0.5, 1.0, -1.0)  # noqa: E731
    flat = ringfigs.phase_noise(F0, kinds_of(square, constant(0.0), {"m1": constant(1e-19)}))[1]
    half = ringfigs.phase_noise(F0, kinds_of(square, constant(0.0),
                                             {"m1": lambda p: np.where(p < 0.5, 1e-19, 0.0)}))[1]
    assert flat < 1e-3 * half


@pytest.mark.parametrize("key", ["count", "phase", "sensitivity", "noise_phase", "white", "flicker"])
def test_phase_noise_needs_every_input(key):
    kinds = kinds_of(constant(1e5), constant(1e-24), {"m1": constant(1e-19)})
    del kinds["stage"][key]
    with pytest.raises(FigureError):
        ringfigs.phase_noise(F0, kinds)


@pytest.mark.parametrize("frequency", [0.0, -F0, float("nan"), "fast"])
def test_phase_noise_rejects_a_bad_frequency(frequency):
    with pytest.raises((FigureError, ValueError)):
        ringfigs.phase_noise(frequency, kinds_of(constant(1e5), constant(1e-24), {}))


def test_phase_noise_rejects_garbled_samples():
    kinds = kinds_of(constant(1e5), constant(1e-24), {})
    kinds["stage"]["sensitivity"] = kinds["stage"]["sensitivity"][:-1]
    with pytest.raises(FigureError):
        ringfigs.phase_noise(F0, kinds)
    kinds = kinds_of(constant(1e5), constant(1e-24), {})
    kinds["stage"]["white"][3] = float("nan")
    with pytest.raises(FigureError):
        ringfigs.phase_noise(F0, kinds)
    kinds = kinds_of(constant(1e5), constant(-1e-24), {})
    with pytest.raises(FigureError):
        ringfigs.phase_noise(F0, kinds)


def test_effective_isf_of_a_known_shape():
    item = kinds_of(lambda p: 1e5 * np.cos(2 * np.pi * p), constant(1e-24), {})["stage"]
    item["capacitance"] = 1e-15
    plain, effective, dc = ringfigs.effective_isf(F0, 0.7, item)
    gamma = 2 * np.pi * F0 * 1e5 * 1e-15 * 0.7
    assert plain == pytest.approx(gamma / math.sqrt(2), rel=0.01)
    assert effective == pytest.approx(plain, rel=1e-9)
    assert dc == pytest.approx(0.0, abs=1e-3 * gamma)


# kick shifts

def kicked_edges(shifts, times, count=400, skew=0.0):
    free = np.arange(count) * PERIOD / 2 + 0.1e-9
    kicked = free.copy()
    for shift, time in zip(shifts, times):
        kicked[free > time + skew] += shift
    return free, kicked


def test_kick_shifts_of_known_kicks():
    times = 1e-9 + np.arange(6) * 3.02 * PERIOD
    shifts = np.array([0.4, -0.2, 0.1, 0.0, -0.35, 0.25]) * PS
    free, kicked = kicked_edges(shifts, times, skew=0.3 * PERIOD)
    found, spreads = ringfigs.kick_shifts(free, kicked, times, PERIOD)
    assert found == pytest.approx(shifts, abs=1e-18)
    assert np.all(spreads < 1e-18)


def test_kick_shifts_keep_the_sign():
    times = 1e-9 + np.arange(4) * 3.02 * PERIOD
    shifts = np.array([0.4, 0.3, -0.2, 0.1]) * PS
    free, kicked = kicked_edges(shifts, times)
    found, _ = ringfigs.kick_shifts(kicked, free, times, PERIOD)
    assert found == pytest.approx(-shifts, abs=1e-18)


def test_kick_shifts_show_an_unsettled_kick():
    times = 1e-9 + np.arange(3) * 3.02 * PERIOD
    free, kicked = kicked_edges([0.4 * PS, 0.2 * PS, 0.1 * PS], times)
    # an edge 2.5 periods after the second kick still moving
    late = np.flatnonzero(free > times[1] + 2.5 * PERIOD)[0]
    kicked[late] += 0.2 * PS
    _, spreads = ringfigs.kick_shifts(free, kicked, times, PERIOD)
    assert spreads[1] == pytest.approx(0.2 * PS, rel=1e-6)


@pytest.mark.parametrize("change", ["short", "unordered", "nan", "mismatch", "no_gap"])
def test_kick_shifts_reject_garbled_edges(change):
    times = 1e-9 + np.arange(3) * 3.02 * PERIOD
    free, kicked = kicked_edges([0.4 * PS, 0.2 * PS, 0.1 * PS], times)
    if change == "short":
        kicked = kicked[:-5]
    elif change == "unordered":
        kicked[[10, 11]] = kicked[[11, 10]]
    elif change == "nan":
        free[7] = np.nan
    elif change == "mismatch":
        kicked = kicked + PERIOD / 2
    else:
        times = np.array([1e-9, 1e-9 + 0.5 * PERIOD, 1e-9 + 3 * PERIOD])
    with pytest.raises(FigureError):
        ringfigs.kick_shifts(free, kicked, times, PERIOD)


def run_pair(shift_of):
    """Free and kicked run results as free_job and kicked_job give them, each kick delaying the later edges."""
    schedule, stop = ringfigs.kick_schedule(PERIOD)
    rise = np.arange(int(stop / PERIOD) + 4) * PERIOD + 0.05 * PERIOD
    fall = rise + PERIOD / 2
    kicked_rise, kicked_fall = rise.copy(), fall.copy()
    for kind, time, charge in schedule:
        kicked_rise[rise > time] += shift_of(kind, charge)
        kicked_fall[fall > time] += shift_of(kind, charge)
    free = {"kicked": False, "schedule": schedule, "rise": rise, "fall": fall, "vdd": 0.7}
    kicked = {"kicked": True, "schedule": schedule, "rise": kicked_rise, "fall": kicked_fall, "vdd": 0.7}
    return free, kicked, schedule


def test_kick_schedule_spreads_each_kind_over_the_cycle():
    schedule, stop = ringfigs.kick_schedule(PERIOD)
    for kind in ringfigs.STAGE_KINDS:
        times = np.array([time for name, time, _ in schedule if name == kind])
        assert times.size == ringfigs.KICKS_EACH
        phases = np.sort(((times - times[0]) / PERIOD) % 1.0)
        assert np.diff(phases) == pytest.approx(1 / ringfigs.KICKS_EACH, abs=1e-9)
    gaps = np.diff([time for _, time, _ in schedule])
    assert np.all(gaps > ringfigs.KICK_GAP * PERIOD)
    assert stop > schedule[-1][1] + ringfigs.KICK_GAP * PERIOD


def test_isf_samples_give_advance_per_charge():
    # every kick delays the ring by 0.1 ps per 10 aC, so g = -1e4 s/C
    free, kicked, schedule = run_pair(lambda kind, charge: 0.1 * PS * charge / 10e-18)
    samples, frequency = ringfigs.isf_samples(free, kicked)
    assert frequency == pytest.approx(F0, rel=1e-9)
    for kind in ringfigs.KINDS:
        assert np.asarray(samples[kind]["sensitivity"]) == pytest.approx(-1e4, rel=1e-6)
    times = np.array([time for kind, time, _ in schedule if kind == "starved"])
    # the kicks before each one delay the ring, which moves its phase by up to 3.6 ps
    assert samples["starved"]["phase"] == pytest.approx(((times - 0.05 * PERIOD) / PERIOD) % 1.0, abs=0.02)


def test_isf_samples_give_opposite_signs_to_opposite_shifts():
    free, kicked, _ = run_pair(lambda kind, charge: (0.2 if kind == "starved" else -0.1) * PS)
    samples, _ = ringfigs.isf_samples(free, kicked)
    assert np.all(np.asarray(samples["starved"]["sensitivity"]) < 0)
    assert np.all(np.asarray(samples["fixed"]["sensitivity"]) > 0)


def test_isf_samples_refuse_swapped_runs():
    free, kicked, _ = run_pair(lambda kind, charge: 0.1 * PS)
    with pytest.raises(FigureError):
        ringfigs.isf_samples(kicked, free)


def test_isf_samples_refuse_runs_with_different_kicks():
    free, kicked, _ = run_pair(lambda kind, charge: 0.1 * PS)
    free["schedule"] = free["schedule"][:-1]
    with pytest.raises(FigureError):
        ringfigs.isf_samples(free, kicked)


def test_isf_samples_refuse_an_unsettled_kick():
    free, kicked, schedule = run_pair(lambda kind, charge: 0.1 * PS)
    time = schedule[5][1]
    late = np.flatnonzero(free["rise"] > time + 1.5 * PERIOD)[0]
    kicked["rise"][late] += 0.3 * PS
    with pytest.raises(FigureError):
        ringfigs.isf_samples(free, kicked)


# curves and steps

def test_curve_vctrl_between_points():
    assert ringfigs.curve_vctrl([0.2, 0.25, 0.3], [3.9e9, 3.95e9, 4.02e9], 4.0e9) == pytest.approx(
        0.25 + 0.05 * 5 / 7)


def test_curve_vctrl_refuses_a_falling_curve_and_a_far_target():
    with pytest.raises(FigureError):
        ringfigs.curve_vctrl([0.2, 0.25, 0.3], [4.02e9, 3.95e9, 3.9e9], 4.0e9)
    with pytest.raises(FigureError):
        ringfigs.curve_vctrl([0.2, 0.25, 0.3], [3.0e9, 3.05e9, 3.1e9], 4.0e9)


def test_stepped_slope_removes_a_linear_drift():
    levels = [0.298, 0.302, 0.298]
    values = np.array([4.1e9, 3.92e9, 4.1e9]) + np.array([0.0, 1e6, 2e6])
    assert ringfigs.stepped_slope(levels, values) == pytest.approx(-0.18e9 / 0.004, rel=1e-9)


def test_stepped_slope_keeps_the_sign():
    assert ringfigs.stepped_slope([0.3, 0.302, 0.3], [1.0, 2.0, 1.0]) > 0
    assert ringfigs.stepped_slope([0.302, 0.3, 0.302], [1.0, 2.0, 1.0]) < 0


@pytest.mark.parametrize("levels, values", [
    ([0.3, 0.302], [1.0, 2.0]),
    ([0.3, 0.302, 0.301], [1.0, 2.0, 1.0]),
    ([0.3, 0.302, 0.3], [1.0, float("nan"), 1.0]),
])
def test_stepped_slope_rejects_garbled_steps(levels, values):
    with pytest.raises(FigureError):
        ringfigs.stepped_slope(levels, values)


# device noise

def noise_vectors():
    frequency = np.array([1e6])
    return {"frequency": frequency,
            "onoise_n.xvco.m1": np.sqrt([2e-24 + 1e-19 / 1e6]), "onoise_n.xvco.m1_1overf": np.sqrt([1e-19 / 1e6]),
            "onoise_n.xvco.m1_id": np.sqrt([2e-24]),
            "onoise_r.xbias.r1": np.sqrt([3e-24]), "onoise_r.xbias.r1_1overf": np.array([0.0]),
            "onoise_spectrum": np.sqrt([5e-24 + 1e-19 / 1e6])}


def test_device_noise_splits_white_and_flicker():
    parts = ringfigs.device_noise(noise_vectors())
    assert parts["n.xvco.m1"] == pytest.approx((2e-24, 1e-19))
    assert parts["r.xbias.r1"] == pytest.approx((3e-24, 0.0))
    white, flicker = ringfigs.noise_sum(parts, "xvco.")
    assert white == pytest.approx(2e-24)
    assert flicker == {"n.xvco.m1": pytest.approx(1e-19)}


def test_device_noise_rejects_missing_or_garbled_vectors():
    vectors = noise_vectors()
    del vectors["frequency"]
    with pytest.raises(FigureError):
        ringfigs.device_noise(vectors)
    vectors = noise_vectors()
    vectors["onoise_n.xvco.m1"] = np.array([np.nan])
    with pytest.raises(FigureError):
        ringfigs.device_noise(vectors)
    with pytest.raises(FigureError):
        ringfigs.noise_sum(ringfigs.device_noise(noise_vectors()), "xnokit.")


def swept_vectors():
    frequency = np.array([1e4, 1e6, 1e8])
    return {"frequency": frequency,
            "onoise_n.xvco.nib": np.sqrt([4e-14, 4e-16, 4e-20]), "onoise_n.xvco.nib_1overf": np.sqrt([1e-14, 1e-16, 0]),
            "onoise_n.xvco.nib_id": np.sqrt([3e-14, 3e-16, 4e-20]),
            "onoise_n.xbias.nvco": np.sqrt([2e-14, 2e-16, 2e-20]), "onoise_n.xbias.nvco_1overf": np.zeros(3),
            "onoise_r.xbias.rvos": np.sqrt([1e-14, 1e-16, 1e-20]), "onoise_r.xbias.rvos_1overf": np.zeros(3),
            "onoise_spectrum": np.sqrt([7e-14, 7e-16, 7e-20])}


def test_device_spectra_keep_each_element_whole():
    frequency, spectra = ringfigs.device_spectra(swept_vectors())
    assert frequency.tolist() == [1e4, 1e6, 1e8]
    assert set(spectra) == {"n.xvco.nib", "n.xbias.nvco", "r.xbias.rvos"}
    assert spectra["n.xvco.nib"] == pytest.approx([4e-14, 4e-16, 4e-20])
    assert ringfigs.spectrum_sum(spectra, "xbias.") == pytest.approx([3e-14, 3e-16, 3e-20])
    with pytest.raises(FigureError, match="xnokit"):
        ringfigs.spectrum_sum(spectra, "xnokit.")


@pytest.mark.parametrize("change", ["no frequency", "falling", "nan", "short", "no element"])
def test_device_spectra_reject_garbled_sweeps(change):
    vectors = swept_vectors()
    if change == "no frequency":
        del vectors["frequency"]
    elif change == "falling":
        vectors["frequency"] = vectors["frequency"][::-1]
    elif change == "nan":
        vectors["onoise_r.xbias.rvos"] = np.array([1e-7, np.nan, 1e-10])
    elif change == "short":
        vectors["onoise_r.xbias.rvos"] = vectors["onoise_r.xbias.rvos"][:2]
    else:
        vectors = {name: value for name, value in vectors.items() if not name.endswith("_1overf")}
    with pytest.raises(FigureError):
        ringfigs.device_spectra(vectors)


def swept_noise_record(ring_pb, bias_pb, ring_nb, bias_ib, frequency=(1e4, 1e6, 1e8)):
    grid = list(frequency)
    return {"swept": {"pb": {"frequency": grid, "vco": ring_pb, "bias": bias_pb},
                      "nb": {"frequency": grid, "vco": ring_nb, "bias": [0.0] * len(grid)},
                      "ib": {"frequency": grid, "vco": [1.0] * len(grid), "bias": bias_ib}}}


def test_node_noise_of_known_currents():
    samples = {"pb": {"sensitivity": np.array([3e5, 5e5])}, "nb": {"sensitivity": np.array([-2e5, -2e5])}}
    record = swept_noise_record([1e-24, 1e-25, 1e-26], [4e-24, 4e-25, 4e-26], [2e-24, 2e-25, 2e-26], [0.0] * 3)
    sweep, total, parts = ringfigs.node_noise(samples, record, F0)
    assert sweep.tolist() == [1e4, 1e6, 1e8]
    # f0^2 g^2 S for each node, g the mean kick sensitivity, then summed
    expected = F0 ** 2 * (4e5 ** 2 * np.array([1e-24, 1e-25, 1e-26]) + 2e5 ** 2 * np.array([2e-24, 2e-25, 2e-26]))
    assert total["vco"] == pytest.approx(expected, rel=1e-12)
    assert parts[("pb", "bias")] == pytest.approx(F0 ** 2 * 4e5 ** 2 * np.array([4e-24, 4e-25, 4e-26]))


def test_node_noise_refuses_missing_or_mismatched_sweeps():
    samples = {"pb": {"sensitivity": np.array([4e5])}, "nb": {"sensitivity": np.array([2e5])}}
    record = swept_noise_record([1.0] * 3, [1.0] * 3, [1.0] * 3, [1.0] * 3)
    record["swept"]["nb"]["frequency"] = [1e4, 1e6, 1e9]
    with pytest.raises(FigureError, match="nb has a different frequency grid"):
        ringfigs.node_noise(samples, record, F0)
    del record["swept"]["nb"]
    with pytest.raises(FigureError, match="no swept noise at nb"):
        ringfigs.node_noise(samples, record, F0)
    record = swept_noise_record([1.0, -1.0, 1.0], [1.0] * 3, [1.0] * 3, [1.0] * 3)
    with pytest.raises(FigureError, match="vco at pb is garbled"):
        ringfigs.node_noise(samples, record, F0)


def test_input_noise_takes_the_bias_alone_times_the_slope_squared():
    record = swept_noise_record([1.0] * 3, [1.0] * 3, [1.0] * 3, [4e-14, 4e-16, 4e-18])
    sweep, density = ringfigs.input_noise(record, -40e9)
    assert density == pytest.approx(1600e18 * np.array([4e-14, 4e-16, 4e-18]), rel=1e-12)
    with pytest.raises(FigureError, match="slope"):
        ringfigs.input_noise(record, 0.0)
    del record["swept"]["ib"]
    with pytest.raises(FigureError, match="no swept noise at ib"):
        ringfigs.input_noise(record, -40e9)


def test_at_frequency_is_log_log():
    assert ringfigs.at_frequency([1e6, 1e7], [100.0, 1.0], math.sqrt(1e13)) == pytest.approx(10.0, rel=1e-12)
    assert ringfigs.at_frequency([1e6, 1e7], [0.0, 0.0], 3e6) == 0.0


def test_read_raw_rejects_a_cut_file(tmp_path):
    raw = tmp_path / "cut.raw"
    raw.write_text("Title: t\nNo. Variables: 2\nNo. Points: 2\nVariables:\n\t0\tfrequency\tfrequency\n"
                   "\t1\tonoise_spectrum\tvoltage-density\nValues:\n 0\t1e6\n\t1e-12\n 1\t2e6\n")
    with pytest.raises(FigureError):
        ringfigs.read_raw(raw)


# jobs

def test_run_jobs_follows_needs_and_stops_after_a_failure():
    order = []

    def first():
        order.append("first")
        return {"value": 2, "cpu_s": 0.0}

    def second(inputs):
        order.append("second")
        return {"value": inputs["first"]["value"] * 3, "cpu_s": 0.0}

    def broken():
        raise FigureError("broken on purpose")

    jobs = [ringfigs.Job("second", second, (), ("first",)), ringfigs.Job("first", first),
            ringfigs.Job("broken", broken), ringfigs.Job("after", second, (), ("broken",))]
    done, failures = ringfigs.run_jobs(jobs, 2)
    assert order == ["first", "second"]
    assert done["second"]["value"] == 6
    assert set(failures) == {"broken", "after"}


def test_run_jobs_refuses_a_need_that_is_not_listed():
    with pytest.raises(FigureError):
        ringfigs.run_jobs([ringfigs.Job("alone", lambda inputs: {}, (), ("missing",))], 1)


def test_target_vctrl_on_the_line_between_band_ends():
    low, high = [3.5e9, 3.9e9], [4.1e9, 4.5e9]
    assert ringfigs.target_vctrl(low, high, 0.2, 0.5, 1, 4.0e9) == pytest.approx(0.2 + 0.3 / 6)
    with pytest.raises(FigureError):
        ringfigs.target_vctrl([4.1e9], [3.5e9], 0.2, 0.5, 0, 4.0e9)


def test_slope_of_known_placements():
    errors = {"minus5": -5e-12, "zero": 0.0, "plus5": 5e-12}
    shifts = {name: 0.64 * value + 0.3e-12 for name, value in errors.items()}
    assert ringfigs.slope(shifts, errors, ("minus5", "plus5")) == pytest.approx(0.64)
    doubled = {name: 2 * value for name, value in shifts.items()}
    assert ringfigs.slope(doubled, errors, ("minus5", "plus5")) == pytest.approx(1.28)
    swapped = {"minus5": shifts["plus5"], "plus5": shifts["minus5"]}
    assert ringfigs.slope(swapped, errors, ("minus5", "plus5")) == pytest.approx(-0.64)


def test_slope_over_symmetric_placements_ignores_the_one_at_zero():
    errors = {"minus5": -5e-12, "zero": 0.0, "plus5": 5e-12}
    shifts = {"minus5": -2.62e-12, "zero": 0.31e-12, "plus5": 3.77e-12}
    assert ringfigs.slope(shifts, errors, ("minus5", "plus5")) == pytest.approx(
        ringfigs.slope(shifts, errors, ("minus5", "zero", "plus5")))


def test_slope_refuses_missing_or_garbled_placements():
    errors = {"minus5": -5e-12, "plus5": 5e-12}
    with pytest.raises(ringfigs.FigureError, match="plus5"):
        ringfigs.slope({"minus5": -2e-12}, errors, ("minus5", "plus5"))
    with pytest.raises(ringfigs.FigureError):
        ringfigs.slope({"minus5": -2e-12, "plus5": float("nan")}, errors, ("minus5", "plus5"))
    with pytest.raises(ringfigs.FigureError, match="spread"):
        ringfigs.slope({"minus5": -2e-12, "plus5": 2e-12}, {"minus5": 5e-12, "plus5": 5e-12}, ("minus5", "plus5"))


def test_wire2_needs_no_placement_at_zero():
    placed = {name: item[2] for name, item in ringfigs.REALIGN_TARGETS.items()}
    assert "zero" in placed["n16"] and "zero" in placed["n8"]
    assert set(placed["wire2"]) == {"minus5", "plus5"}


def test_band_windows_hold_each_band_for_its_periods():
    periods = np.linspace(0.7e-9, 0.2e-9, 32)
    windows = ringfigs.band_windows(periods)
    assert len(windows) == 32 and windows[0][0] == ringdeck.START
    lengths = np.array([stop - start for start, stop in windows])
    expected = ringdeck.SETTLE + (ringdeck.MIN_PERIODS + 1) * ringfigs.BAND_MARGIN * periods
    assert lengths == pytest.approx(expected)
    assert all(later[0] == earlier[1] for earlier, later in zip(windows, windows[1:]))
    doubled = ringfigs.band_windows(2 * periods)
    assert doubled[-1][1] - ringdeck.START > 1.9 * (windows[-1][1] - ringdeck.START)


@pytest.mark.parametrize("periods", [np.full(31, 1e-9), np.r_[np.full(31, 1e-9), 0.0],
                                     np.r_[np.full(31, 1e-9), np.nan]])
def test_band_windows_refuse_garbled_periods(periods):
    with pytest.raises(ringfigs.FigureError):
        ringfigs.band_windows(periods)


def test_band_sources_step_the_code_at_the_windows():
    windows = ringdeck.windows()
    assert ringfigs.band_sources(0.7, windows) == ringdeck.band_sources(0.7)
    text = ringfigs.band_sources(0.7, ringfigs.band_windows(np.full(32, 0.5e-9)))
    first = ringdeck.START + ringdeck.SETTLE + 3 * ringfigs.BAND_MARGIN * 0.5e-9
    assert f"{first:.4e} 0.0000 {first + 20e-12:.4e} 0.7000" in text.splitlines()[0]
