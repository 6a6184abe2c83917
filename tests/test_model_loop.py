import cmath
import dataclasses
import math
from pathlib import Path

import numpy as np
import pytest

from model import Blocks, ModelError, cycle, icp, loop, plant

CASE = Path(__file__).parent / "cases" / "model_blocks_tt.json"
T = 4e-9


def paper_h_ref(omega, beta, period):
    # "A Multiple-Crystal Interface PLL with VCO Realignment to Reduce Phase Noise", Figure 4.6.4b,
    # as printed, with exp(+j w T) for a delay of one period
    return 1 - beta * cmath.exp(1j * omega * period / 2) / (1 + (beta - 1) * cmath.exp(1j * omega * period))


def paper_h_vco(omega, beta, period, ratio):
    half = omega * period / 2
    return (ratio * beta * cmath.exp(1j * half) / (1 + (beta - 1) * cmath.exp(1j * omega * period))
            * math.sin(half) / half)


@pytest.fixture(scope="module")
def blocks():
    return Blocks.load(CASE)


@pytest.mark.parametrize("frequency", [3e6, 60e6])
@pytest.mark.parametrize("beta", [0.5, 0.64])
def test_transfer_functions_match_the_paper(frequency, beta):
    omega = 2 * math.pi * frequency
    ours = complex(loop.h_ref(frequency, beta, T))
    theirs = paper_h_ref(omega, beta, T)
    assert abs(ours) == pytest.approx(abs(theirs), rel=1e-12)
    assert cmath.phase(ours) == pytest.approx(-cmath.phase(theirs), abs=1e-12)
    ours = complex(loop.h_vco(frequency, beta, T, 16))
    theirs = paper_h_vco(omega, beta, T, 16)
    assert abs(ours) == pytest.approx(abs(theirs), rel=1e-12)
    assert cmath.phase(ours) == pytest.approx(-cmath.phase(theirs), abs=1e-12)


def test_transfer_functions_at_their_limits():
    # the reference passes at dc and the ring's own phase does not
    assert abs(loop.h_ref(1.0, 0.64, T)) < 1e-6
    assert abs(loop.h_vco(1.0, 0.64, T, 16)) == pytest.approx(16, rel=1e-6)
    # without the switch the ring passes alone
    assert loop.h_ref(5e6, 0.0, T) == pytest.approx(1.0)
    assert loop.h_vco(5e6, 0.0, T, 16) == pytest.approx(0.0)


def test_realignment_factor():
    assert loop.realign_factor(7e6, 0.0, T) == pytest.approx(1.0)
    # low-frequency form (1 - beta) s T / beta
    beta = 0.64
    frequency = 100e3
    low = (1 - beta) * 2j * math.pi * frequency * T / beta
    assert complex(loop.realign_factor(frequency, beta, T)) == pytest.approx(low, rel=0.01)
    # half the reference frequency: z**-1 = -1
    assert complex(loop.realign_factor(0.5 / T, beta, T)) == pytest.approx(2 * (1 - beta) / (2 - beta))


def test_bandwidth_of_a_hand_solvable_loop():
    # conventional loop with C2 = 0: L = A (1 + s R C) / s**2, A = I K / (N C)
    point = loop.Operating(ratio=16, band=0, icp=0, i_cp=100e-6, kvco=1e9, beta=0.0, r=20e3, c1=1e-12, c2=0.0,
                           t_ref=T)
    gain = 100e-6 * 1e9 / (16 * 1e-12)
    time = 20e3 * 1e-12
    # |L| = 1: w**4 = A**2 (1 + w**2 time**2)
    square = (gain ** 2 * time ** 2 + math.sqrt(gain ** 4 * time ** 4 + 4 * gain ** 2)) / 2
    omega = math.sqrt(square)
    result = loop.margins(point)
    assert result.bandwidth_hz == pytest.approx(omega / (2 * math.pi), rel=1e-6)
    assert result.phase_margin_deg == pytest.approx(math.degrees(math.atan(omega * time)), abs=1e-6)


def test_bandwidth_scales_with_the_share_the_pfd_sees():
    # realigned loop well below the realignment corner: unity gain near I K T (1 - beta) / (N beta C)
    point = loop.Operating(ratio=16, band=0, icp=0, i_cp=150e-6, kvco=0.9e9, beta=0.64, r=100.0, c1=1.5e-12,
                           c2=1e-18, t_ref=T)
    expected = 150e-6 * 0.9e9 * T * 0.36 / (16 * 0.64 * 1.5e-12) / (2 * math.pi)
    assert loop.margins(point).bandwidth_hz == pytest.approx(expected, rel=0.03)


def test_gain_stays_above_one_fails():
    point = loop.Operating(ratio=8, band=0, icp=0, i_cp=1.0, kvco=1e12, beta=0.0, r=1e6, c1=1e-12, c2=1e-15,
                           t_ref=T)
    with pytest.raises(ModelError, match="stays above one"):
        loop.margins(point)


def at_balance(blocks, point, controls):
    """The operating point with K_vco where the cycle model rests, which a kick moves off N f_ref."""
    rest = cycle.balance(blocks, controls.nsel, controls.band, controls.trim, controls.icp, ra_en=controls.ra_en)
    return dataclasses.replace(point, kvco=float(plant.ring_gain(blocks, controls.band, rest.vctrl)))


@pytest.mark.parametrize("realign, acq", [(1, 0), (0, 1)])
def test_sampled_gain_matches_the_cycle_model(blocks, realign, acq):
    band = plant.search_band(blocks, 16 / T)
    controls = cycle.Controls(en=1, band=band, nsel=16, trim=64, icp=10, ra_en=realign, acq=acq, cp_en=1,
                              div_rst=0)
    point = at_balance(blocks, loop.operating(blocks, 16, 10, realign=bool(realign), acq=bool(acq), band=band),
                       controls)
    frequencies = np.array([1e6, 5e6, 20e6, 60e6])
    measured = cycle.open_loop_gain(blocks, controls, frequencies, cycles=1200)
    expected = point.sampled_gain(frequencies)
    assert np.abs(measured) == pytest.approx(np.abs(expected), rel=0.01)
    assert np.degrees(np.angle(measured / expected)) == pytest.approx(np.zeros(4), abs=0.5)


def test_loop_gain_crossing_matches_the_cycle_model(blocks):
    # the unity-gain frequency of L(s) against the cycle model's own loop gain at that frequency
    band = plant.search_band(blocks, 16 / T)
    controls = cycle.Controls(en=1, band=band, nsel=16, trim=64, icp=11, ra_en=1, cp_en=1, div_rst=0)
    point = at_balance(blocks, loop.operating(blocks, 16, 11, band=band), controls)
    crossing = loop.margins(point).bandwidth_hz
    assert 3e6 < crossing < 10e6
    measured = cycle.open_loop_gain(blocks, controls, [0.97 * crossing, 1.03 * crossing], cycles=1200)
    assert abs(measured[0]) > 1 > abs(measured[1])
    assert loop.margins(point, sampled=True).bandwidth_hz == pytest.approx(crossing, rel=0.02)


def test_closed_loop_error_matches_the_cycle_model(blocks):
    # a slow sinusoidal reference phase: the PFD error follows F / (1 + L)
    band = plant.search_band(blocks, 16 / T)
    controls = cycle.Controls(en=1, band=band, nsel=16, trim=64, icp=11, ra_en=1, cp_en=1, div_rst=0)
    point = at_balance(blocks, loop.operating(blocks, 16, 11, band=band), controls)
    frequency = 2e6
    amplitude = 1e-12
    run = cycle.Loop.in_lock(blocks, controls)
    errors = []
    for index in range(1000):
        run.ref_shift_s = amplitude * math.sin(2 * math.pi * frequency * T * index)
        run.step(controls)
        errors.append(run.error_s)
    late = np.arange(500, 1000)
    angle = 2 * math.pi * frequency * T * late
    basis = np.column_stack([np.sin(angle), np.cos(angle), np.ones(late.size)])
    weights = np.linalg.lstsq(basis, np.array(errors)[500:], rcond=None)[0]
    measured = complex(weights[0], weights[1]) / amplitude
    # a later reference edge lowers the error, hence the sign
    expected = -complex(loop.closed_loop_error(point, frequency))
    assert abs(measured) == pytest.approx(abs(expected), rel=0.03)
    assert cmath.phase(measured / expected) == pytest.approx(0.0, abs=0.05)


def test_operating_point_takes_the_band_and_ratio(blocks):
    high = loop.operating(blocks, 16, 11)
    low = loop.operating(blocks, 8, 5)
    assert high.band == blocks.realign.n16.band and low.band == blocks.realign.n8.band
    assert high.beta == blocks.realign.n16.beta and low.beta == blocks.realign.n8.beta
    off = loop.operating(blocks, 16, 1, realign=False, acq=True)
    assert off.beta == 0.0
    assert off.r == pytest.approx(blocks.lpf.r + blocks.lpf.r_acq)


# time constant of the closed loop

@pytest.mark.parametrize("realign, acq, code", [(True, False, 11), (True, True, 1), (False, True, 1)])
def test_closed_loop_poles_solve_the_sampled_loop(blocks, realign, acq, code):
    point = loop.operating(blocks, 16, code, realign=realign, acq=acq)
    poles = point.closed_loop_poles()
    assert poles.size == 3
    for pole in poles:
        assert abs(1 + complex(point.sampled_gain_at(1 / pole))) < 1e-9 * abs(complex(point.sampled_gain_at(0.5 / pole)))
    frequency = 3e6
    assert complex(point.sampled_gain_at(np.exp(-2j * np.pi * frequency * T))) == pytest.approx(
        complex(point.sampled_gain(frequency)), rel=1e-12)


@pytest.mark.parametrize("ratio, code, acq", [(16, 11, 0), (8, 5, 0), (16, 1, 1)])
def test_time_constant_matches_the_cycle_model_decay(blocks, ratio, code, acq):
    # the step response's late decay per cycle is the slowest pole
    band = plant.search_band(blocks, ratio / T)
    point = loop.operating(blocks, ratio, code, acq=bool(acq), band=band)
    controls = cycle.Controls(en=1, band=band, nsel=ratio, trim=64, icp=code, ra_en=1, acq=acq, cp_en=1, div_rst=0)
    point = at_balance(blocks, point, controls)
    expected = point.time_constant()
    cycles = int(3 * expected) + 20
    response = cycle.step_response(blocks, ratio, band, 64, code, acq=acq, cycles=cycles)
    late = response[cycles - 6:]
    measured = -1 / np.log(late[1:] / late[:-1])
    assert measured == pytest.approx(np.full(5, expected), rel=0.01)


def test_time_constant_of_the_acquisition_code_is_several_times_longer(blocks):
    locked = loop.operating(blocks, 16, 11).time_constant()
    acquiring = loop.operating(blocks, 16, 1, acq=True).time_constant()
    assert 4 < locked < 10
    assert acquiring > 4 * locked


def test_locked_time_constant_takes_the_table_code(blocks):
    table = icp.read()
    for ratio in (8, 16):
        band = plant.search_band(blocks, ratio / T)
        expected = loop.operating(blocks, ratio, table.code(ratio, band), band=band).time_constant()
        assert loop.locked_time_constant(blocks, ratio) == pytest.approx(expected, rel=1e-12)


def test_an_unstable_loop_has_no_time_constant(blocks):
    point = dataclasses.replace(loop.operating(blocks, 16, 15, realign=False), i_cp=50e-3)
    with pytest.raises(ModelError, match="not stable"):
        point.time_constant()
