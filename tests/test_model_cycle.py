import math
from dataclasses import replace
from pathlib import Path

import numpy as np
import pytest

from model import Blocks, ModelError, cycle, plant

CASE = Path(__file__).parent / "cases" / "model_blocks_tt.json"
T = 4e-9


@pytest.fixture(scope="module")
def blocks():
    return Blocks.load(CASE)


@pytest.fixture
def locked(blocks):
    return cycle.Controls(en=1, band=blocks.realign.n16.band, nsel=16, trim=64, icp=11, ra_en=1, cp_en=1,
                          div_rst=0)


def test_rests_at_its_balance(blocks, locked):
    rest = cycle.balance(blocks, 16, locked.band, 64, 11)
    loop = cycle.Loop.in_lock(blocks, locked)
    for _ in range(60):
        loop.step(locked)
        assert loop.error_s == pytest.approx(blocks.cp.offset_s, abs=1e-16)
    assert loop.vctrl == pytest.approx(rest.vctrl, abs=1e-9)
    assert loop.freq_hz == pytest.approx(rest.frequency_hz, rel=1e-9)


def test_balance_kick(blocks):
    # x+ = offset - skew; the realignment jump is (kick - beta x+) / (1 - beta)
    skew = plant.skew(blocks, 64)
    after = blocks.cp.offset_s - skew
    beta = blocks.realign.n16.beta
    expected = (blocks.realign.n16.kick_s - beta * after) / (1 - beta)
    rest = cycle.balance(blocks, 16, blocks.realign.n16.band, 64, 11)
    assert rest.kick_s == pytest.approx(expected, rel=1e-9)
    # the ring drifts back by the jump each period: N / f - T = -kick
    assert 16 / rest.frequency_hz - T == pytest.approx(-rest.kick_s, rel=1e-9)
    still = cycle.balance(blocks, 16, blocks.realign.n16.band, 64, 11, ra_en=0)
    assert still.kick_s == 0.0 and still.frequency_hz == pytest.approx(4e9)


def test_trim_that_cancels_the_kick(blocks):
    # a skew of offset - kick / beta leaves no jump
    beta = blocks.realign.n16.beta
    skew = blocks.cp.offset_s - blocks.realign.n16.kick_s / beta
    rest = cycle.balance(blocks, 16, blocks.realign.n16.band, 64, 11, skew_s=skew)
    assert abs(rest.kick_s) < 1e-18


def test_free_ring_drifts_by_its_period_error(blocks, locked):
    # no pump, no switch: the error moves by N / f - T each cycle, later for a slow ring
    open_loop = replace(locked, cp_en=0, ra_en=0)
    for offset in (-0.01, 0.01):
        loop = cycle.Loop.in_lock(blocks, open_loop, error_s=0.0)
        loop.vctrl = loop.v1 = cycle.balance(blocks, 16, locked.band, 64, 11, ra_en=0).vctrl + offset
        frequency = float(plant.ring_frequency(blocks, locked.band, loop.vctrl))
        errors = []
        for _ in range(4):
            loop.step(open_loop)
            errors.append(loop.error_s)
        assert np.diff(errors) == pytest.approx(np.full(3, 16 / frequency - T), rel=1e-6)
        assert math.copysign(1, errors[-1]) == -math.copysign(1, offset)


def test_realignment_takes_beta_of_the_error(blocks, locked):
    # ring at exactly N f_ref, no pump: the ring's error shrinks by (1 - beta) each cycle, plus the kick
    still = replace(locked, cp_en=0)
    rest = cycle.balance(blocks, 16, locked.band, 64, 11, ra_en=0)
    skew = plant.skew(blocks, 64)
    loop = cycle.Loop.in_lock(blocks, replace(still, ra_en=0), vctrl=rest.vctrl, error_s=20e-12 + skew)
    loop._armed = True
    ring = []
    for _ in range(5):
        loop.step(still)
        ring.append(loop.error_s - skew)
    beta = blocks.realign.n16.beta
    kick = blocks.realign.n16.kick_s
    expected = [(1 - beta) * 20e-12 + kick]
    for _ in range(4):
        expected.append((1 - beta) * expected[-1] + kick)
    assert ring == pytest.approx(expected, rel=1e-6)


def test_ra_en_acts_from_the_next_reference_edge(blocks, locked):
    still = replace(locked, cp_en=0, ra_en=0)
    rest = cycle.balance(blocks, 16, locked.band, 64, 11, ra_en=0)
    loop = cycle.Loop.in_lock(blocks, still, vctrl=rest.vctrl, error_s=10e-12)
    loop.step(replace(still, ra_en=1))
    assert loop.error_s == pytest.approx(10e-12, abs=1e-16)
    loop.step(still)
    skew = plant.skew(blocks, 64)
    beta = blocks.realign.n16.beta
    assert loop.error_s == pytest.approx((1 - beta) * (10e-12 - skew) + blocks.realign.n16.kick_s + skew, rel=1e-6)


def test_pump_charge_lands_on_both_capacitors(blocks, locked):
    # one pulse of e - offset at I_cp, shared by C1 and C2 within a period (tau2 is well under T)
    error = 10e-12
    loop = cycle.Loop.in_lock(blocks, replace(locked, ra_en=0), error_s=error)
    before = loop.vctrl
    loop.step(replace(locked, ra_en=0))
    charge = plant.pump_current(blocks, 11) * (error - blocks.cp.offset_s)
    assert loop.vctrl - before == pytest.approx(charge / (blocks.lpf.c1 + blocks.lpf.c2), rel=1e-4)
    assert loop.v1 == pytest.approx(loop.vctrl, abs=1e-9)


def test_pump_pulse_sign_follows_the_error(blocks, locked):
    for error, direction in ((30e-12, 1), (-30e-12, -1)):
        loop = cycle.Loop.in_lock(blocks, replace(locked, ra_en=0), error_s=error)
        before = loop.vctrl
        loop.step(replace(locked, ra_en=0))
        assert math.copysign(1, loop.vctrl - before) == direction


def test_sign_and_window_reads(blocks, locked):
    detector = blocks.signdet
    cases = [(detector.offset_s + 0.2e-12, 1, 0), (detector.offset_s - 0.2e-12, 0, 0),
             (detector.win_s + 1e-12, 1, 1), (-detector.win_s - 1e-12, 0, 1)]
    for error, sign, window in cases:
        loop = cycle.Loop.in_lock(blocks, replace(locked, ra_en=0, cp_en=0), error_s=error)
        reads = loop.step(replace(locked, ra_en=0, cp_en=0))
        assert (reads.sign, reads.win) == (sign, window), error


def test_window_comparators(blocks, locked):
    window = blocks.vwin
    for vctrl, low, high in ((window.low_v - 0.01, 1, 0), (window.high_v + 0.01, 0, 1), (0.35, 0, 0)):
        loop = cycle.Loop.in_lock(blocks, replace(locked, cp_en=0, ra_en=0), vctrl=vctrl)
        reads = loop.step(replace(locked, cp_en=0, ra_en=0))
        assert (reads.vlow, reads.vhigh) == (low, high)


def test_hold_pulls_vctrl_to_the_selected_level(blocks):
    loop = cycle.Loop(blocks, vctrl=0.0)
    for vsel in range(4):
        controls = cycle.Controls(en=1, band=10, hold=1, vsel=vsel)
        for _ in range(40):
            loop.step(controls)
        assert loop.vctrl == pytest.approx(blocks.vhold.levels[vsel], abs=1e-4)


def test_pump_off_leaves_vctrl_alone(blocks, locked):
    loop = cycle.Loop.in_lock(blocks, locked, error_s=30e-12)
    before = loop.vctrl
    for _ in range(10):
        loop.step(replace(locked, cp_en=0))
    assert loop.vctrl == pytest.approx(before, abs=1e-12)


def released(blocks, seed, vctrl, band):
    """A loop held in reset, then div_rst low: the reads and errors of its first three cycles."""
    loop = cycle.Loop(blocks, seed=seed, vctrl=vctrl)
    held = cycle.Controls(en=1, band=band, nsel=16, hold=0, div_rst=1)
    for _ in range(100):
        loop.step(held)
    steps = []
    for _ in range(3):
        reads = loop.step(replace(held, div_rst=0))
        steps.append((reads.sign, reads.win, loop.error_s))
    return steps


def test_release_comes_one_cycle_after_div_rst_falls(blocks):
    # held through the cycle in which div_rst falls, released on the next edge, compared on the one after
    band = blocks.realign.n16.band
    vctrl = cycle.balance(blocks, 16, band, 64, 11, ra_en=0).vctrl
    steps = released(blocks, 2, vctrl, band)
    assert math.isnan(steps[0][2]) and steps[0][:2] == (0, 0)
    assert math.isnan(steps[1][2]) and steps[1][:2] == (0, 0)
    assert not math.isnan(steps[2][2])


def test_release_comes_up_to_one_ring_period_late(blocks):
    band = blocks.realign.n16.band
    vctrl = cycle.balance(blocks, 16, band, 64, 11, ra_en=0).vctrl
    firsts = [released(blocks, seed, vctrl, band)[2][2] - plant.skew(blocks, 64) for seed in range(40)]
    ring_period = 1 / 4e9
    assert min(firsts) >= -1e-15 and max(firsts) < ring_period
    assert max(firsts) - min(firsts) > 0.8 * ring_period
    assert released(blocks, 3, vctrl, band)[2][2] - plant.skew(blocks, 64) == firsts[3]


def test_div_rst_resets_at_once_and_a_one_cycle_fall_never_releases(blocks):
    band = blocks.realign.n16.band
    vctrl = cycle.balance(blocks, 16, band, 64, 11, ra_en=0).vctrl
    counting = cycle.Controls(en=1, band=band, nsel=16, hold=0, div_rst=0)
    loop = cycle.Loop.in_lock(blocks, counting, vctrl=vctrl)
    loop.step(counting)
    assert not math.isnan(loop.error_s)
    pattern = [1, 0, 1, 0, 0, 0]
    errors = []
    for div_rst in pattern:
        loop.step(replace(counting, div_rst=div_rst))
        errors.append(loop.error_s)
    assert [math.isnan(error) for error in errors] == [True, True, True, True, True, False]


def test_search_reads_follow_the_band(blocks):
    # held at vsearch, a band under the target reads slow (sign 1), the next one up reads fast
    target = 4e9
    found = plant.search_band(blocks, target)
    for band, sign in ((found, 1), (found + 1, 0)):
        loop = cycle.Loop(blocks, vctrl=plant.vsearch(blocks))
        held = cycle.Controls(en=1, band=band, nsel=16, hold=1, vsel=1, div_rst=1)
        for _ in range(80):
            loop.step(held)
        signs = [loop.step(replace(held, div_rst=0)).sign for _ in range(60)]
        assert signs[-1] == sign and all(value == sign for value in signs[20:])


def test_tristate_pfd_saturates_and_slips(blocks):
    # a ring far too slow keeps up high for whole periods and never reads fast
    loop = cycle.Loop(blocks, vctrl=0.2)
    held = cycle.Controls(en=1, band=0, nsel=16, hold=1, vsel=0, div_rst=1)
    for _ in range(80):
        loop.step(held)
    pulses = []
    for _ in range(30):
        reads = loop.step(replace(held, div_rst=0))
        if not math.isnan(loop.error_s):
            pulses.append(loop.error_s)
            assert reads.sign == 1 and reads.win == 1
    assert max(pulses) == pytest.approx(T)
    assert 0 < min(pulses) < T


def test_acquisition_settles_to_the_balance(blocks):
    band = blocks.realign.n16.band
    controls = cycle.Controls(en=1, band=band, nsel=16, trim=64, icp=1, acq=1, cp_en=1, div_rst=0)
    loop = cycle.Loop(blocks, vctrl=plant.vsearch(blocks))
    loop._enabled_at = -1.0
    for _ in range(400):
        loop.step(controls)
    rest = cycle.balance(blocks, 16, band, 64, 1, ra_en=0)
    assert loop.vctrl == pytest.approx(rest.vctrl, abs=1e-4)
    assert loop.error_s == pytest.approx(blocks.cp.offset_s, abs=0.05e-12)


def test_bias_settles_after_en(blocks):
    loop = cycle.Loop(blocks, vctrl=0.35)
    controls = cycle.Controls(en=0, band=20, hold=1, vsel=2)
    loop.step(controls)
    assert loop.freq_hz == 0.0
    frequencies = []
    for _ in range(100):
        loop.step(replace(controls, en=1))
        frequencies.append(loop.freq_hz)
    settled = float(plant.ring_frequency(blocks, 20, loop.vctrl))
    cycles = int(round(blocks.bias.settle_s / T))
    assert frequencies[cycles - 1] == pytest.approx(0.99 * settled, rel=2e-3)
    assert frequencies[-1] == pytest.approx(settled, rel=1e-4)


def test_step_response(blocks, locked):
    response = cycle.step_response(blocks, 16, locked.band, 64, 11, cycles=40)
    assert np.all(response[:3] == 0.0)
    beta = blocks.realign.n16.beta
    assert response[3] == pytest.approx(-(1 - beta) * 5e-12, rel=1e-6)
    assert abs(response[-1]) < 0.05 * abs(response[3])
    plain = cycle.step_response(blocks, 16, locked.band, 64, 1, ra_en=0, acq=1, cycles=6)
    assert plain[3] == pytest.approx(-5e-12, rel=1e-6)
    later = cycle.step_response(blocks, 16, locked.band, 64, 11, step_s=-5e-12, after=5, cycles=8)
    assert np.all(later[:5] == 0.0) and later[5] == pytest.approx((1 - beta) * 5e-12, rel=1e-6)


def test_controls_are_checked(blocks, locked):
    loop = cycle.Loop(blocks)
    loop.step(locked)
    with pytest.raises(ModelError, match="control trim must be a whole number from 0 to 127"):
        loop.step(replace(locked, trim=128))
    with pytest.raises(ModelError, match="control icp must be a whole number from 0 to 15"):
        loop.step(replace(locked, icp=16))
    with pytest.raises(ModelError, match="control ra_en"):
        loop.step(replace(locked, ra_en=0.5))
    with pytest.raises(ModelError, match="ratios 8 to 16, nsel is 20"):
        loop.step(replace(locked, nsel=20))


def test_switch_pulls_at_most_its_range(blocks):
    controls = cycle.Controls(en=1, band=20, nsel=16, ra_en=1, div_rst=0)
    beta = plant.beta(blocks, 16)
    kick = plant.kick(blocks, 16)
    frequency = 4e9
    for error, expected in ((5e-12, -beta * 5e-12), (-40e-12, beta * cycle.SWITCH_RANGE_S),
                            (60e-12, -beta * cycle.SWITCH_RANGE_S)):
        loop = cycle.Loop(blocks)
        loop._armed = True
        loop._remaining = 16 + error * frequency
        loop._realign(controls, frequency)
        assert (loop._remaining - 16) / frequency - error == pytest.approx(expected + kick, abs=1e-15)


def test_frequency_scale_moves_the_ring(blocks, locked):
    open_loop = replace(locked, cp_en=0, ra_en=0)
    drifts = {}
    for scale in (1.0, 1.001, 0.999):
        loop = cycle.Loop.in_lock(blocks, open_loop, error_s=0.0)
        loop.frequency_scale = scale
        start = loop.freq_hz
        errors = []
        for _ in range(3):
            loop.step(open_loop)
            errors.append(loop.error_s)
        assert loop.freq_hz == pytest.approx(start * scale, rel=1e-9)
        drifts[scale] = errors[-1] - errors[-2]
    # a fast ring brings the divider edge in earlier every cycle, by about T (scale - 1)
    assert drifts[1.001] - drifts[1.0] == pytest.approx(-T * 1e-3, rel=0.02)
    assert drifts[0.999] - drifts[1.0] == pytest.approx(T * 1e-3, rel=0.02)
