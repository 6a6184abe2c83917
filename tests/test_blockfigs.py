import importlib.util
import math
from pathlib import Path

import numpy as np
import pytest

from dectile import blockfigs, spice
from dectile.blockfigs import BlockError
from dectile.measure import crossings

ROOT = Path(__file__).resolve().parent.parent


def bench_module():
    spec = importlib.util.spec_from_file_location("model_bench", ROOT / "benches" / "model.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


# vctrl node fit

def network(frequency, r, c1, c2, g=0.0, r_branch=200e3, c_branch=50e-15):
    s = 2j * np.pi * frequency
    return 1 / (g + s * c2 + s * c1 / (1 + s * r * c1) + s * c_branch / (1 + s * r_branch * c_branch))


def test_node_fit_recovers_a_known_network():
    frequency = np.geomspace(1e5, 1e8, 61)
    fit = blockfigs.fit_node(frequency, network(frequency, 2e3, 0.5e-12, 40e-15, 1e-7))
    assert fit["r"] == pytest.approx(2e3, rel=1e-5)
    assert fit["c1"] == pytest.approx(0.5e-12, rel=1e-5)
    assert fit["c2_plain"] == pytest.approx(40e-15, rel=1e-4)
    assert fit["c_branch"] == pytest.approx(50e-15, rel=1e-4)
    assert fit["r_branch"] == pytest.approx(200e3, rel=1e-4)
    assert fit["c2"] == pytest.approx(90e-15, rel=1e-4)
    assert fit["g"] == pytest.approx(1e-7, rel=1e-3)
    assert fit["misfit"] < 1e-5


def test_node_fit_with_acq_high_keeps_c1_apart_from_the_branch():
    # R_acq puts the filter's time constant (41 ns) above the branch's (10 ns)
    frequency = np.geomspace(1e5, 1e8, 61)
    fit = blockfigs.fit_node(frequency, network(frequency, 82e3, 0.5e-12, 40e-15))
    assert fit["r"] == pytest.approx(82e3, rel=1e-4)
    assert fit["c1"] == pytest.approx(0.5e-12, rel=1e-4)
    assert fit["c2"] == pytest.approx(90e-15, rel=1e-3)


def test_node_fit_tells_r_from_twice_r_and_c2_from_twice_c2():
    frequency = np.geomspace(1e5, 1e8, 61)
    low = blockfigs.fit_node(frequency, network(frequency, 2e3, 0.5e-12, 40e-15))
    high = blockfigs.fit_node(frequency, network(frequency, 4e3, 0.5e-12, 40e-15))
    assert high["r"] / low["r"] == pytest.approx(2, rel=1e-5)
    doubled = blockfigs.fit_node(frequency, network(frequency, 2e3, 0.5e-12, 80e-15, c_branch=100e-15))
    assert doubled["c2"] / low["c2"] == pytest.approx(2, rel=1e-4)


def test_node_fit_fails_on_garbled_input():
    frequency = np.geomspace(1e5, 1e8, 61)
    z = network(frequency, 2e3, 0.5e-12, 40e-15)
    z[5] = np.nan
    with pytest.raises(BlockError):
        blockfigs.fit_node(frequency, z)
    with pytest.raises(BlockError):
        blockfigs.fit_node(frequency[:5], network(frequency[:5], 2e3, 0.5e-12, 40e-15))
    with pytest.raises(BlockError):
        blockfigs.fit_node(frequency[::-1], network(frequency[::-1], 2e3, 0.5e-12, 40e-15))


def test_node_fit_fails_on_a_plain_resistor():
    frequency = np.geomspace(1e5, 1e8, 61)
    with pytest.raises(BlockError):
        blockfigs.fit_node(frequency, np.full(frequency.size, 1e3 + 0j))


# pump offset

@pytest.mark.parametrize("offset", [-2.8e-12, 1.3e-12])
def test_charge_offset_of_either_sign(offset):
    errors = np.array([-5.5e-12, -3e-12, -1e-12, 0.5e-12])
    charges = 145e-6 * (errors - offset)
    found, slope = blockfigs.charge_offset(errors, charges)
    assert found == pytest.approx(offset, abs=1e-16)
    assert slope == pytest.approx(145e-6, rel=1e-9)


def test_charge_offset_fails_when_up_and_dn_are_swapped():
    errors = np.array([-2e-12, 0.0, 2e-12])
    with pytest.raises(BlockError, match="swapped"):
        blockfigs.charge_offset(errors, -145e-6 * errors)


def test_charge_offset_fails_on_garbled_input():
    with pytest.raises(BlockError):
        blockfigs.charge_offset([1e-12, 1e-12, 1e-12], [1e-16, 2e-16, 3e-16])
    with pytest.raises(BlockError):
        blockfigs.charge_offset([1e-12, np.nan], [1e-16, 2e-16])
    with pytest.raises(BlockError):
        blockfigs.charge_offset([1e-12, 2e-12], [1e-16])


# decision thresholds

def test_flip_point_rising_and_falling_sweeps():
    assert blockfigs.flip_point([-3e-12, -2e-12, -1e-12], [0, 0, 1]) == pytest.approx(-1.5e-12)
    assert blockfigs.flip_point([1e-12, -1e-12, -4e-12], [1, 0, 0]) == pytest.approx(0.0)


def test_flip_point_fails_without_one_clean_flip():
    with pytest.raises(BlockError, match="stays"):
        blockfigs.flip_point([-1e-12, 0.5e-12, 1e-12], [1, 1, 1])
    with pytest.raises(BlockError, match="changes 2 times"):
        blockfigs.flip_point([-1e-12, 0.5e-12, 1e-12], [0, 1, 0])
    with pytest.raises(BlockError):
        blockfigs.flip_point([-1e-12, 1e-12], [0, 2])


@pytest.mark.parametrize("up_flip, down_flip", [(-3.2e-12, -2.9e-12), (-2.9e-12, -3.2e-12)])
def test_sign_offset_is_the_mean_of_both_sweeps(up_flip, down_flip):
    up_errors = up_flip + np.array([-2.3, -0.6, 0.2, 0.9, 3.7]) * 1e-12
    down_errors = down_flip + np.array([2.5, 1.0, 0.3, -0.5, -1.7]) * 1e-12
    offset, hysteresis = blockfigs.sign_offset(up_errors, [0, 0, 1, 1, 1], down_errors, [1, 1, 1, 0, 0])
    assert offset == pytest.approx((up_flip - 0.2e-12 + down_flip - 0.1e-12) / 2, abs=1e-15)
    assert hysteresis == pytest.approx(up_flip - 0.2e-12 - (down_flip - 0.1e-12), abs=1e-15)


def test_sign_offset_fails_when_sign_reads_the_wrong_way():
    errors = np.array([-2e-12, -1e-12, 1e-12, 2e-12])
    with pytest.raises(BlockError, match="wrong way"):
        blockfigs.sign_offset(errors, [1, 1, 0, 0], errors[::-1], [0, 0, 1, 1])


@pytest.mark.parametrize("late, early", [(19.5e-12, 25.5e-12), (25.5e-12, 19.5e-12)])
def test_window_threshold_in_both_orders(late, early):
    steps = np.array([-6, -3, 3, 6]) * 1e-12
    found, late_found, early_found = blockfigs.window_threshold(late + steps, [0, 0, 1, 1],
                                                                -(early + steps), [0, 0, 1, 1])
    assert late_found == pytest.approx(late, abs=1e-16)
    assert early_found == pytest.approx(early, abs=1e-16)
    assert found == pytest.approx(22.5e-12, abs=1e-16)


def test_window_threshold_fails_on_a_falling_win():
    steps = np.array([15, 18, 21, 24]) * 1e-12
    with pytest.raises(BlockError):
        blockfigs.window_threshold(steps, [1, 1, 0, 0], -steps, [0, 0, 1, 1])


def test_overlap_and_its_failure():
    assert blockfigs.overlap(1.000e-9, 1.040e-9, 1.002e-9, 1.041e-9) == pytest.approx(38e-12)
    with pytest.raises(BlockError):
        blockfigs.overlap(1.0e-9, 1.01e-9, 1.02e-9, 1.03e-9)


def test_period_errors_and_a_missing_edge():
    ref = np.array([1e-9, 5e-9, 9e-9])
    div = ref + np.array([2e-12, -3e-12, 0.5e-12])
    assert blockfigs.period_errors(ref, div) == pytest.approx([2e-12, -3e-12, 0.5e-12], abs=1e-18)
    with pytest.raises(BlockError, match="edge 2"):
        blockfigs.period_errors(ref, div[:2])


# bias start-up and pump current

def test_settle_time_of_an_exponential():
    time = np.linspace(0, 400e-9, 40001)
    start, tau = 2e-9, 30e-9
    value = 5e-6 * (1 - np.exp(-np.clip(time - start, 0, None) / tau))
    assert blockfigs.settle_time(time, value, start, 5e-6) == pytest.approx(tau * math.log(100), rel=1e-3)


def test_settle_time_counts_the_last_excursion():
    time = np.linspace(0, 100e-9, 10001)
    value = np.where((time > 40e-9) & (time < 60e-9), 1.05, 1.0)
    assert blockfigs.settle_time(time, value, 0.0, 1.0) == pytest.approx(60e-9, abs=0.02e-9)


def test_settle_time_fails_when_never_settled_or_garbled():
    time = np.linspace(0, 100e-9, 101)
    with pytest.raises(BlockError, match="still outside"):
        blockfigs.settle_time(time, time / time[-1], 0.0, 2.0)
    with pytest.raises(BlockError):
        blockfigs.settle_time(time, np.ones(101), 0.0, 0.0)
    with pytest.raises(BlockError):
        blockfigs.settle_time(time, np.full(101, np.nan), 0.0, 1.0)


def start_record(ring_tau, cp_tau, start=2e-9, end=1.6e-6):
    time = np.linspace(0, end, 160001)
    rise = np.clip(time - start, 0, None)
    return time, {"ib_vco": 38e-6 * (1 - np.exp(-rise / 5e-9)), "ring": 0.4e-3 * (1 - np.exp(-rise / ring_tau)),
                  "ib_cp": 5e-6 * (1 - np.exp(-rise / cp_tau))}


@pytest.mark.parametrize("ring_tau, cp_tau", [(150e-9, 50e-9), (50e-9, 150e-9)])
def test_start_settling_takes_the_later_of_the_ring_and_ib_cp(ring_tau, cp_tau):
    time, currents = start_record(ring_tau, cp_tau)
    finals, settles, settle = blockfigs.start_settling(time, currents, 2e-9, 1.6e-6)
    assert finals["ring"] == pytest.approx(0.4e-3, rel=1e-4)
    assert settles["ring"] == pytest.approx(ring_tau * math.log(100), rel=2e-3)
    assert settles["ib_cp"] == pytest.approx(cp_tau * math.log(100), rel=2e-3)
    assert settle == pytest.approx(150e-9 * math.log(100), rel=2e-3)


def test_start_settling_ignores_a_late_ib_vco():
    time, currents = start_record(100e-9, 50e-9)
    currents["ib_vco"] = 38e-6 * (1 - np.exp(-np.clip(time - 2e-9, 0, None) / 150e-9))
    _, settles, settle = blockfigs.start_settling(time, currents, 2e-9, 1.6e-6)
    assert settles["ib_vco"] > settle == pytest.approx(100e-9 * math.log(100), rel=2e-3)


def test_start_settling_fails_on_a_missing_or_unsettled_current():
    time, currents = start_record(200e-9, 50e-9)
    del currents["ring"]
    with pytest.raises(BlockError, match="no ring"):
        blockfigs.start_settling(time, currents, 2e-9, 1.6e-6)
    time, currents = start_record(800e-9, 50e-9)
    with pytest.raises(BlockError, match="ring is .* so it has not settled"):
        blockfigs.start_settling(time, currents, 2e-9, 1.6e-6)


def test_en_rise_once_at_half_supply():
    time = np.linspace(0, 40e-9, 4001)
    en = np.clip((time - 20e-9) / 15e-12, 0, 1) * 0.7
    assert blockfigs.en_rise(time, en, 0.7) == pytest.approx(20e-9 + 7.5e-12, abs=0.2e-12)
    with pytest.raises(BlockError, match="rises 2 times"):
        blockfigs.en_rise(time, np.where((time > 10e-9) & (time < 15e-9), 0.7, en), 0.7)
    with pytest.raises(BlockError, match="rises 0 times|en:"):
        blockfigs.en_rise(time, 0.7 - en, 0.7)
    with pytest.raises(BlockError, match="en:"):
        blockfigs.en_rise(time, np.full(time.size, np.nan), 0.7)


def test_shares_after_read_an_exponential_from_en():
    time = np.linspace(0, 3e-6, 30001)
    start, tau = 20e-9, 400e-9
    value = 0.4e-3 * (1 - np.exp(-np.clip(time - start, 0, None) / tau))
    shares = blockfigs.shares_after(time, value, start, 0.4e-3, (0.2e-6, 1.28e-6))
    assert shares == pytest.approx([1 - math.exp(-0.5), 1 - math.exp(-3.2)], rel=1e-4)
    # the times are read after start, not from zero, and in the order given
    assert blockfigs.shares_after(time, value, 0.6e-6, 0.4e-3, (1.28e-6, 0.2e-6)) == pytest.approx(
        [1 - math.exp(-(1.88e-6 - start) / tau), 1 - math.exp(-(0.8e-6 - start) / tau)], rel=1e-4)


def test_shares_after_fail_outside_the_record_or_on_garbled_input():
    time = np.linspace(0, 1e-6, 101)
    value = np.ones(101)
    with pytest.raises(BlockError, match="outside the record"):
        blockfigs.shares_after(time, value, 20e-9, 1.0, (1.28e-6,))
    with pytest.raises(BlockError, match="final value"):
        blockfigs.shares_after(time, value, 20e-9, 0.0, (0.5e-6,))
    with pytest.raises(BlockError):
        blockfigs.shares_after(time, np.full(101, np.nan), 20e-9, 1.0, (0.5e-6,))
    with pytest.raises(BlockError, match="increasing"):
        blockfigs.shares_after(time[::-1], value, 20e-9, 1.0, (0.5e-6,))


def test_code_currents_from_steps():
    time = np.linspace(0, 80e-9, 80001)
    code = np.clip((time // 5e-9).astype(int), 0, 15)
    current = (40 + 10 * code) * 1e-6 + 20e-6 * np.exp(-(time % 5e-9) / 50e-12)
    found = blockfigs.code_currents(time, current, 0.0, 5e-9)
    assert found == pytest.approx([(40 + 10 * k) * 1e-6 for k in range(16)], rel=1e-4)
    with pytest.raises(BlockError):
        blockfigs.code_currents(time[:1000], current[:1000], 0.0, 5e-9)


# noise

def test_white_flicker_recovers_both_parts():
    frequency = np.geomspace(1e6, 1e9, 31)
    fit = blockfigs.white_flicker(frequency, 7e-22 + 1.1e-16 / frequency, (2e6, 3e8))
    assert fit["white"] == pytest.approx(7e-22, rel=1e-9)
    assert fit["flicker"] == pytest.approx(1.1e-16, rel=1e-6)


def test_white_flicker_fails_on_garbled_input():
    frequency = np.geomspace(1e6, 1e9, 31)
    psd = 7e-22 + 1.1e-16 / frequency
    psd[10] = -1
    with pytest.raises(BlockError):
        blockfigs.white_flicker(frequency, psd, (2e6, 3e8))
    with pytest.raises(BlockError):
        blockfigs.white_flicker(frequency, psd, (1e10, 1e11))


def noise_vectors():
    frequency = np.geomspace(1e3, 1e9, 7)
    parts = {"n.xcp.nup": np.full(7, 3e-11), "n.xcp.noa1": 1e-8 / np.sqrt(frequency), "r.xcp.rdmy": np.full(7, 1e-12)}
    vectors = {"frequency": frequency,
               "onoise_spectrum": np.sqrt(sum(value ** 2 for value in parts.values()))}
    for name, value in parts.items():
        vectors[f"onoise_{name}"] = value
        vectors[f"onoise_{name}_1overf"] = value * 0
    return vectors


def test_kept_noise_leaves_out_the_named_elements():
    frequency, kept = blockfigs.kept_noise(noise_vectors(), ("n.xcp.noa1", "r.xcp.rdmy"))
    assert kept == pytest.approx(np.full(7, 9e-22))


def test_kept_noise_fails_on_a_missing_element_or_a_bad_sum():
    with pytest.raises(BlockError, match="n.xcp.nots"):
        blockfigs.kept_noise(noise_vectors(), ("n.xcp.nots",))
    vectors = noise_vectors()
    vectors["onoise_spectrum"] = vectors["onoise_spectrum"] * 2
    with pytest.raises(BlockError, match="departs"):
        blockfigs.kept_noise(vectors, ("n.xcp.noa1",))


def test_edge_jitter_psd_of_known_nodes():
    psd, variance = blockfigs.edge_jitter_psd({"a": 2e-3, "b": 1e-3}, {"a": 1e10, "b": 1e11})
    assert variance == pytest.approx((2e-13) ** 2 + (1e-14) ** 2)
    assert psd == pytest.approx(2 * variance * 4e-9)
    with pytest.raises(BlockError, match="b"):
        blockfigs.edge_jitter_psd({"a": 2e-3}, {"a": 1e10, "b": 1e11})
    with pytest.raises(BlockError):
        blockfigs.edge_jitter_psd({"a": 2e-3}, {"a": 0.0})


def test_slope_at_a_crossing_of_either_edge():
    time = np.linspace(0, 100e-12, 201)
    rise = np.clip((time - 20e-12) * 2e10, 0, 0.7)
    assert blockfigs.slope_at(time, rise, 0.35, "rise") == pytest.approx(2e10, rel=1e-6)
    assert blockfigs.slope_at(time, 0.7 - rise, 0.35, "fall") == pytest.approx(2e10, rel=1e-6)
    with pytest.raises(BlockError):
        blockfigs.slope_at(time, rise, 0.35, "fall")


# window comparators

@pytest.mark.parametrize("threshold", [0.1712, 0.1791])
def test_bisect_finds_a_threshold(threshold):
    found = blockfigs.bisect(lambda level: level > threshold, 0.138, 0.218, 12)
    assert found == pytest.approx(threshold, abs=0.08 / 2 ** 12)


def test_bisect_fails_when_the_decision_does_not_change():
    with pytest.raises(BlockError):
        blockfigs.bisect(lambda level: level < 0.175, 0.138, 0.218, 7)
    with pytest.raises(BlockError):
        blockfigs.bisect(lambda level: True, 0.138, 0.218, 7)


# paths

def square(time, edges, width, level=0.7, rise=5e-12):
    value = np.zeros_like(time)
    for edge in edges:
        value = np.maximum(value, level * np.clip((time - edge) / rise + 0.5, 0, 1)
                           * np.clip((edge + width - time) / rise + 0.5, 0, 1))
    return value


def rc_square(time, edges, width, level=0.7, tau=6e-12):
    """Pulses whose edges settle as an RC does, crossing half of level at each edge and at each
    edge plus width. A straight line between samples misplaces such edges."""
    value = np.zeros_like(time)
    settled = level * (1 - np.exp(-(width + tau * np.log(2)) / tau))
    for edge in edges:
        start, stop = edge - tau * np.log(2), edge + width - tau * np.log(2 * settled / level)
        rising = (time >= start) & (time < stop)
        value[rising] = level * (1 - np.exp(-(time[rising] - start) / tau))
        falling = (time >= stop) & (time < stop + 20 * tau)
        value[falling] = level * (1 - np.exp(-(stop - start) / tau)) * np.exp(-(time[falling] - stop) / tau)
    return value


def stepped_record(step=0.4e-12, stop=33.2e-9, sample=2e-12, swap=None):
    """tap and dclk with the codes of the path_trim deck, one code a tap period from 1.13 ns."""
    time = np.arange(0, stop, sample) + 0.37e-12
    taps = np.arange(0.02e-9, stop - 0.1e-9, 250e-12)
    codes = np.clip(np.floor((taps - 1.13e-9) / 0.25e-9).astype(int), 0, 127)
    if swap is not None:
        codes = np.where(codes == swap, -1, codes)
        codes = np.where(codes == swap + 1, swap, codes)
        codes = np.where(codes == -1, swap + 1, codes)
    delays = 38e-12 + step * codes
    return time, rc_square(time, taps, 120e-12), rc_square(time, taps + delays, 120e-12)


def test_trim_delays_read_back_a_known_step():
    time, tap, dclk = stepped_record()
    found = blockfigs.trim_delays(time, tap, dclk, 0.35)
    assert found == pytest.approx([38e-12 + 0.4e-12 * k for k in range(128)], abs=0.025e-12)
    figures = blockfigs.trim_steps(found)
    assert figures["step_max_s"] == pytest.approx(0.4e-12, abs=0.05e-12)
    assert figures["step_min_s"] == pytest.approx(0.4e-12, abs=0.05e-12)
    assert figures["range_low_s"] == pytest.approx(64 * 0.4e-12, abs=0.05e-12)
    assert figures["range_high_s"] == pytest.approx(63 * 0.4e-12, abs=0.05e-12)
    assert figures["monotonic"]


def test_fine_crossings_beat_a_straight_line_on_smooth_edges():
    time = np.arange(0, 2.1e-9, 2e-12)
    edges = 0.1e-9 + np.arange(10) * 0.2e-9 + np.arange(10) * 0.2e-12
    value = rc_square(time, edges, 80e-12)
    fine = blockfigs.fine_crossings(time, value, 0.35, "rise")
    assert fine == pytest.approx(edges, abs=0.012e-12)
    assert np.max(np.abs(crossings(time, value, 0.35, "rise") - edges)) > 0.05e-12
    assert blockfigs.fine_crossings(time, value, 0.35, "fall") == pytest.approx(edges + 80e-12, abs=0.012e-12)


def test_fine_crossings_fail_on_a_glitch_at_the_edge():
    time = np.arange(0, 100e-12, 2e-12)
    value = np.clip((time - 40e-12) / 10e-12, 0, 1) * 0.7
    value[22] = value[21] - 0.01
    with pytest.raises(BlockError, match="not monotonic"):
        blockfigs.fine_crossings(time, value, 0.35, "rise")


def test_trim_delays_fail_on_a_missing_code_or_dclk():
    time, tap, dclk = stepped_record(stop=32.9e-9)
    with pytest.raises(BlockError, match="code 127"):
        blockfigs.trim_delays(time, tap, dclk, 0.35)
    time, tap, dclk = stepped_record()
    with pytest.raises(BlockError):
        blockfigs.trim_delays(time, tap, np.zeros_like(time), 0.35)


def test_trim_steps_fail_monotonicity_on_a_swapped_pair():
    time, tap, dclk = stepped_record(swap=70)
    figures = blockfigs.trim_steps(blockfigs.trim_delays(time, tap, dclk, 0.35))
    assert not figures["monotonic"]
    assert figures["step_min_s"] == pytest.approx(-0.4e-12, abs=0.05e-12)
    assert figures["step_max_s"] == pytest.approx(0.8e-12, abs=0.05e-12)


@pytest.mark.parametrize("order", [1, -1])
def test_trim_steps_pick_the_largest_and_smallest_step_in_either_order(order):
    steps = np.full(127, 0.36e-12)
    steps[[10, 100][::order]] = [0.43e-12, 0.2e-12]
    delays = 40e-12 + np.concatenate([[0.0], np.cumsum(steps)])
    figures = blockfigs.trim_steps(delays)
    assert figures["step_max_s"] == pytest.approx(0.43e-12)
    assert figures["step_min_s"] == pytest.approx(0.2e-12)
    assert figures["range_low_s"] == pytest.approx(delays[64] - delays[0])
    assert figures["range_high_s"] == pytest.approx(delays[127] - delays[64])


def test_trim_steps_fail_on_a_missing_or_garbled_code():
    delays = [40e-12 + 0.36e-12 * k for k in range(128)]
    with pytest.raises(BlockError, match="127 delays"):
        blockfigs.trim_steps(delays[:127])
    delays[5] = float("nan")
    with pytest.raises(BlockError, match="not a number"):
        blockfigs.trim_steps(delays)


def test_path_delays_from_edges():
    time = np.arange(0, 5.6e-9, 0.5e-12)
    ra = np.arange(0.2e-9, 5.6e-9, 250e-12)
    div = ra[[10, 18]] + 131e-12
    data = {"time": time, "ra": square(time, ra, 120e-12), "tap": square(time, ra + 20e-12, 120e-12),
            "dclk": square(time, ra + 110e-12, 120e-12), "div": square(time, div, 100e-12),
            "ref_ra": square(time, [2e-9], 1e-9), "ref_pfd": square(time, [2e-9 + 134.6e-12], 1e-9)}
    divider, replica = blockfigs.path_delays(data, 0.35)
    assert divider == pytest.approx(131e-12, abs=0.01e-12)
    assert replica == pytest.approx(134.6e-12, abs=0.01e-12)
    del data["ref_pfd"]
    with pytest.raises(BlockError, match="ref_pfd"):
        blockfigs.path_delays(data, 0.35)


# deck filling

def plain_setting():
    return spice.Setting("tt", "* tt\n.param vdd=0.7\n", "* cells\n", 0.7, 25.0)


def test_model_deck_sets_parameters_and_refuses_unknown_ones():
    text = blockfigs.model_deck("detect_vwin.sp", plain_setting(), {"vlo": "0.1712"})
    assert ".param vlo=0.1712 vhi=0.53" in text
    assert "circuits/vwin.sp" not in text
    with pytest.raises(BlockError, match="nothere"):
        blockfigs.model_deck("detect_vwin.sp", plain_setting(), {"nothere": "1"})


def test_bias_start_ramps_its_supply_only_from_power_up():
    # up=1 must reach the supply source, or the power-up run would start from the operating point
    text = blockfigs.model_deck("bias_start.sp", plain_setting(), {"up": 1, "tramp": "5.0000e-09"})
    assert " up=1 tramp=5.0000e-09" in text
    supply = [line for line in text.splitlines() if line.lower().startswith("vsupply")]
    assert supply == ["vsupply vdd 0 pwl(0 {(1-up)*vdd} {tramp} {vdd})"]
    assert " up=0 " in blockfigs.model_deck("bias_start.sp", plain_setting()) + " "


def test_needs_cells_names_a_missing_cell():
    with pytest.raises(BlockError, match="vwin"):
        blockfigs.needs_cells(plain_setting(), ["vwin"])


# assembly

def results():
    return {
        "bias_start": {"i_cp": [40e-6 + 10e-6 * k for k in range(16)], "vhold": [0.2, 0.2375, 0.35, 0.5],
                       "settle_s": 220e-9, "cpu_s": 1.0},
        "pump_noise": {"white": 6.8e-22, "flicker": 1.1e-16, "cpu_s": 1.0},
        "filter_ac": {"r": 2056.0, "r_acq": 79910.0, "c1": 0.51e-12, "c2": 40.5e-15, "cpu_s": 1.0},
        "detect_edges": {"pump_offset_s": -2.8e-12, "reset_s": 38.9e-12, "sign_offset_s": -3.1e-12,
                         "win_s": 22.5e-12, "cpu_s": 1.0},
        "detect_vwin": {"low_v": 0.1746, "high_v": 0.5177, "cpu_s": 1.0},
        "path_delay": {"divider_s": 131.4e-12, "replica_s": 134.6e-12, "cpu_s": 1.0},
        "path_trim": {"trim_s": [38e-12 + 0.36e-12 * k for k in range(128)], "cpu_s": 1.0},
        "ref_noise": {"jitter_white": 1.6e-33, "cpu_s": 1.0},
    }


def test_block_figures_assemble_every_figure():
    figures = blockfigs.block_figures(results())
    assert figures["cp"]["offset_s"] == -2.8e-12
    assert figures["signdet"]["offset_s"] == -3.1e-12
    assert figures["lpf"]["r_acq"] == 79910.0
    assert len(figures["path"]["trim_s"]) == 128


@pytest.mark.parametrize("job", ["path_trim", "detect_vwin", "ref_noise"])
def test_block_figures_name_a_missing_job(job):
    data = results()
    del data[job]
    with pytest.raises(BlockError, match=job):
        blockfigs.block_figures(data)


def test_block_figures_name_a_missing_or_garbled_figure():
    data = results()
    del data["filter_ac"]["c2"]
    with pytest.raises(BlockError, match="c2"):
        blockfigs.block_figures(data)
    data = results()
    data["detect_edges"]["win_s"] = float("nan")
    with pytest.raises(BlockError, match="win_s"):
        blockfigs.block_figures(data)
    data = results()
    data["bias_start"]["i_cp"] = data["bias_start"]["i_cp"][:15]
    with pytest.raises(BlockError, match="cp.i_cp"):
        blockfigs.block_figures(data)


def test_bench_assembly_refuses_a_figure_given_twice():
    bench = bench_module()
    setting = plain_setting()
    data = bench.assemble(setting, {"ring": {"h2": 1.0}, "bias": {"freq_noise": [1.0, 2.0]}},
                          {"bias": {"settle_s": 2e-7}})
    assert data["bias"] == {"freq_noise": [1.0, 2.0], "settle_s": 2e-7}
    assert data["refin"]["dbc_hz"] == -145.0
    with pytest.raises(bench.BenchError, match="bias.settle_s"):
        bench.assemble(setting, {"bias": {"settle_s": 1.0}}, {"bias": {"settle_s": 2e-7}})


def test_a_missing_figure_fails_the_model_with_its_name():
    from model.blocks import Blocks, ModelError

    bench = bench_module()
    data = bench.assemble(plain_setting(), {}, blockfigs.block_figures(results()))
    with pytest.raises(ModelError, match="ring"):
        Blocks.from_dict(data)


def test_fit_file_holds_the_fit_figures_and_names_its_command(tmp_path):
    import json

    from model.blocks import Blocks
    from model.icp import FIT_FIGURES

    bench = bench_module()
    data = json.loads((ROOT / "tests" / "cases" / "blocks_tt.json").read_text())["blocks"]
    path = tmp_path / "tt.json"
    bench.write_fit(data, path, "tt")
    written = json.loads(path.read_text())
    assert written["_source"].startswith(f"generated by python3 benches/model.py --corner tt --write-fit {path}")
    fit = Blocks.load(path, names=FIT_FIGURES)
    assert fit.lpf.c2 == data["lpf"]["c2"]
    assert list(fit.ring.f_high) == data["ring"]["f_high"]
    assert "noise_white" not in written["cp"] and "curves" not in written["ring"]


def test_fit_file_refuses_missing_figures(tmp_path):
    import json

    bench = bench_module()
    data = json.loads((ROOT / "tests" / "cases" / "blocks_tt.json").read_text())["blocks"]
    del data["lpf"]["c2"]
    with pytest.raises(bench.BenchError, match="lpf.c2"):
        bench.write_fit(data, tmp_path / "tt.json", "tt")
    assert not (tmp_path / "tt.json").exists()


def test_bias_start_lines_pin_the_bias_and_its_outputs(monkeypatch):
    nodes = {"xbias.gvcf": 0.31, "xbias.sca": 0.35, "ib_vco": 0.402, "ib_cp": 0.29, "vctrl": 0.2,
             "refck": 0.0, "vdd": 0.7, "vsel1": 0.0}
    monkeypatch.setattr(blockfigs.ringdeck, "bias_nodes", lambda setting, folder: dict(nodes))
    (line,) = blockfigs.bias_start_lines(None, Path("unused"))
    assert line.startswith(".ic ")
    pinned = dict(item.split("=") for item in line[len(".ic "):].split())
    assert pinned == {"v(ib_cp)": "0.290000", "v(ib_vco)": "0.402000", "v(vhold)": "0.200000",
                      "v(xbias.gvcf)": "0.310000", "v(xbias.sca)": "0.350000"}


def lock(in_lock, time_s=2.2e-6):
    from model import cosim
    return cosim.Lock(time_s=time_s, cycles=550, band=20, trim=32, icp=11, in_lock=in_lock,
                      worst_error_s=12e-12 if not in_lock else 3e-12, period_error=1e-5, vctrl_step_v=0.0)


def model_run(tmp_path, monkeypatch, cold, relock):
    import json

    import model
    from model import cosim

    bench = bench_module()
    data = json.loads((ROOT / "tests" / "cases" / "blocks_tt.json").read_text())["blocks"]
    path = tmp_path / "blocks.json"
    path.write_text(json.dumps(data))
    figures = {name: 1.0 for name in bench.MODEL_FIGURES if name not in ("coldstart_us", "relock_us")}
    monkeypatch.setattr(model, "evaluate", lambda blocks: dict(figures))
    monkeypatch.setattr(cosim, "coldstart", lambda blocks_path, folder: cold)
    monkeypatch.setattr(cosim, "relock", lambda blocks_path, folder: relock)
    return bench, bench.run_model(path, tmp_path)


def test_model_run_gives_the_lock_times(tmp_path, monkeypatch):
    _, (_, figures, _) = model_run(tmp_path, monkeypatch, lock(True, 2.2e-6), lock(True, 0.6e-6))
    assert figures["coldstart_us"] == pytest.approx(2.2)
    assert figures["relock_us"] == pytest.approx(0.6)


@pytest.mark.parametrize("which", ["cold start", "relock"])
def test_model_run_fails_when_lock_rises_out_of_lock(tmp_path, monkeypatch, which):
    cold, relock = (lock(False), lock(True)) if which == "cold start" else (lock(True), lock(False))
    with pytest.raises(RuntimeError, match=f"{which}.*not in lock") as raised:
        model_run(tmp_path, monkeypatch, cold, relock)
    assert type(raised.value).__name__ == "BenchError"


# detector window beyond the first sweep

def synthetic_periods(errors, sign_at=0.2e-12, window=(40.5e-12, 22.5e-12), slope=100e-6):
    """Detector periods for a plan of errors: sign flips at sign_at, win at window (late, early)."""
    periods = []
    for error in errors:
        late = error > 0 and error > window[0]
        early = error < 0 and -error > window[1]
        periods.append({"error": error, "charge": slope * (error - 1e-12), "up": (0.0, 40e-12),
                        "dn": (1e-12, 41e-12), "sign": int(error > sign_at), "win": int(late or early)})
    return periods


def test_detect_job_carries_a_late_window_on_past_the_first_sweep(monkeypatch, tmp_path):
    plans = []

    def fake_run(setting, folder, errors, tmax, period=blockfigs.T_REF):
        plans.append(tuple(errors))
        return synthetic_periods(errors), 1.0

    monkeypatch.setattr(blockfigs, "detector_run", fake_run)
    result = blockfigs.detect_job(None, tmp_path)
    assert len(plans) == 2
    assert max(plans[1]) == pytest.approx(72e-12) and min(plans[1]) > 0
    assert result["win_late_s"] == pytest.approx(40.5e-12)
    assert result["win_early_s"] == pytest.approx(22.5e-12)
    assert result["cpu_s"] == 2.0


def test_detect_job_runs_once_when_the_window_lies_in_the_sweep(monkeypatch, tmp_path):
    plans = []

    def fake_run(setting, folder, errors, tmax, period=blockfigs.T_REF):
        plans.append(tuple(errors))
        return synthetic_periods(errors, window=(22.5e-12, 25.5e-12)), 1.0

    monkeypatch.setattr(blockfigs, "detector_run", fake_run)
    result = blockfigs.detect_job(None, tmp_path)
    assert len(plans) == 1 and result["win_late_s"] == pytest.approx(22.5e-12)


def test_detect_job_fails_when_win_never_fires(monkeypatch, tmp_path):
    monkeypatch.setattr(blockfigs, "detector_run",
                        lambda setting, folder, errors, tmax, period=0: (synthetic_periods(errors, window=(1, 1)), 1.0))
    with pytest.raises(BlockError, match="stays 0"):
        blockfigs.detect_job(None, tmp_path)
