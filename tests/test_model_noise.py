import dataclasses
import math
from pathlib import Path

import numpy as np
import pytest

from model import Blocks, ModelError, evaluate, loop, noise

CASE = Path(__file__).parent / "cases" / "model_blocks_tt.json"
T = 4e-9
BOLTZMANN = 1.380649e-23


@pytest.fixture(scope="module")
def blocks():
    return Blocks.load(CASE)


def conventional(blocks, i_cp, kvco, ratio, r, c1, c2, frequency):
    """A textbook charge-pump loop: K_pd = I / 2 pi, F(s) = Z(s), K_v = 2 pi K_vco, divider 1 / N."""
    s = 2j * np.pi * frequency
    k_pd = i_cp / (2 * np.pi)
    k_v = 2 * np.pi * kvco
    filter_z = 1 / (s * c2 + 1 / (r + 1 / (s * c1)))
    open_loop = k_pd * filter_z * k_v / (s * ratio)
    closed = ratio * open_loop / (1 + open_loop)
    divider = (1 / (s * c2)) / (r + 1 / (s * c1) + 1 / (s * c2))
    ring = blocks.ring
    ring_nodes = noise.spectrum(blocks, "ring", frequency)
    bias = noise.spectrum(blocks, "bias", frequency)
    white_phase = 2 * 10 ** (blocks.refin.dbc_hz / 10) + (2 * np.pi / T) ** 2 * blocks.refpath.jitter_white
    pump = blocks.cp.noise_white + blocks.cp.noise_flicker / frequency
    return {
        "ring": np.abs(1 / (1 + open_loop)) ** 2 * ((ring.h2 + ring_nodes) / frequency ** 2 + ring.h3 / frequency ** 3),
        "bias": np.abs(1 / (1 + open_loop)) ** 2 * bias / frequency ** 2,
        "charge pump": np.abs(filter_z * k_v / (s * (1 + open_loop))) ** 2 * pump * blocks.pfd.reset_s / T,
        "filter resistor": np.abs(k_v * divider / (s * (1 + open_loop))) ** 2 * 4 * BOLTZMANN
        * (blocks.temp + 273.15) * r,
        "reference": np.abs(closed) ** 2 * white_phase,
    }


def test_without_realignment_the_budget_is_the_conventional_loop(blocks):
    point = loop.Operating(ratio=16, band=21, icp=1, i_cp=25e-6, kvco=0.9e9, beta=0.0, r=80e3, c1=0.5e-12,
                           c2=40e-15, t_ref=T)
    frequency = noise.grid()
    budget = noise.budget(blocks, point, frequency)
    expected = conventional(blocks, 25e-6, 0.9e9, 16, 80e3, 0.5e-12, 40e-15, frequency)
    for name in ("ring", "bias", "charge pump", "filter resistor"):
        assert budget.psd[name] == pytest.approx(expected[name], rel=1e-9), name
    reference = budget.psd["reference path"] + budget.psd["reference input"]
    assert reference == pytest.approx(expected["reference"], rel=1e-9)
    total = sum(expected.values())
    logf = np.log(frequency)
    jitter = math.sqrt(np.trapezoid(total * frequency, logf)) / (2 * math.pi * 4e9)
    assert budget.total_s == pytest.approx(jitter, rel=1e-9)


def test_realignment_suppresses_the_ring(blocks):
    on = loop.operating(blocks, 16, 11)
    off = dataclasses.replace(on, beta=0.0)
    ring_on = noise.budget(blocks, on).jitter_s["ring"]
    ring_off = noise.budget(blocks, off).jitter_s["ring"]
    assert ring_on < 0.5 * ring_off


def test_reference_passes_at_low_offsets(blocks):
    point = loop.operating(blocks, 16, 11)
    paths = noise.transfers(point, np.array([1e3]))
    assert abs(paths["reference"][0]) == pytest.approx(16, rel=1e-3)
    assert abs(paths["ring"][0]) < 1e-3


def test_jitter_of_known_spectra():
    frequency = noise.grid()
    flat = np.full(frequency.size, 1e-12)
    expected = math.sqrt(1e-12 * (125e6 - 10e3)) / (2 * math.pi * 4e9)
    assert noise.jitter(frequency, flat, 4e9) == pytest.approx(expected, rel=1e-4)
    falling = 1e3 / frequency ** 2
    expected = math.sqrt(1e3 * (1 / 10e3 - 1 / 125e6)) / (2 * math.pi * 4e9)
    assert noise.jitter(frequency, falling, 4e9) == pytest.approx(expected, rel=1e-4)


def test_sources_add_up(blocks):
    budget = noise.budget(blocks, loop.operating(blocks, 16, 11))
    assert set(budget.psd) == set(noise.SOURCES)
    assert budget.total_s ** 2 == pytest.approx(sum(value ** 2 for value in budget.jitter_s.values()), rel=1e-9)
    assert np.all(budget.dbc_hz() > budget.dbc_hz("ring"))


def test_evaluate_gives_every_model_figure(blocks):
    figures = evaluate(blocks)
    for name in ("bw_n8_mhz", "bw_n16_mhz", "pm_n8_deg", "pm_n16_deg", "jitter_ps", "jitter_off_ps", "beta",
                 "beta_wire2"):
        assert math.isfinite(figures[name]), name
    assert figures["beta"] == blocks.realign.n16.beta
    assert figures["jitter_ps"] < figures["jitter_off_ps"]


@pytest.mark.parametrize("path, value", [("ring.h2", None), ("cp.noise_white", "small"),
                                         ("refpath.jitter_white", -1e-36), ("bias.freq_noise", None),
                                         ("bias.noise_hz", "1e4 to 1e9"), ("ring.freq_noise", None)])
def test_a_missing_or_garbled_noise_figure_fails_by_name(blocks, path, value):
    data = blocks.to_dict()
    group, leaf = path.split(".")
    if value is None:
        del data[group][leaf]
    else:
        data[group][leaf] = value
    with pytest.raises(ModelError, match=path.replace(".", "[.]")):
        evaluate(Blocks.from_dict(data))


def test_spectrum_is_interpolated_in_log_log(blocks):
    # 9e4 at 1 MHz and 9e2 at 10 MHz: a power law f^-2 between them, so 9e3 at sqrt(10) MHz
    middle = math.sqrt(1e6 * 1e7)
    value = noise.spectrum(blocks, "bias", np.array([1e6, middle, 1e7]))
    assert value == pytest.approx([9e4, 9e3, 9e2], rel=1e-9)
    assert noise.spectrum(blocks, "ring", np.array([3e7])) == pytest.approx(2e4, rel=1e-9)


def test_white_frequency_noise_of_the_bias_gives_its_known_jitter(blocks):
    # a flat frequency noise S_f is a phase noise S_f / f^2; with the loop and realignment taken out
    # (beta = 0, no pump current) its jitter over the band is sqrt(S_f (1/f1 - 1/f2)) / (2 pi f0)
    level = 4e3
    data = blocks.to_dict()
    data["bias"]["freq_noise"] = [level] * len(data["bias"]["noise_hz"])
    flat = Blocks.from_dict(data)
    point = loop.Operating(ratio=16, band=21, icp=1, i_cp=1e-18, kvco=0.9e9, beta=0.0, r=80e3, c1=0.5e-12,
                           c2=40e-15, t_ref=T)
    expected = math.sqrt(level * (1 / 10e3 - 1 / 125e6)) / (2 * math.pi * 4e9)
    assert noise.budget(flat, point).jitter_s["bias"] == pytest.approx(expected, rel=1e-3)
    data["bias"]["freq_noise"] = [4 * level] * len(data["bias"]["noise_hz"])
    louder = noise.budget(Blocks.from_dict(data), point).jitter_s["bias"]
    assert louder == pytest.approx(2 * expected, rel=1e-3)


@pytest.mark.parametrize("group", ["ring", "bias"])
def test_a_spectrum_short_of_the_band_fails_by_name(blocks, group):
    data = blocks.to_dict()
    data[group]["noise_hz"] = [1e5, 1e6, 1e7, 1e8, 1e9]
    data[group]["freq_noise"] = data[group]["freq_noise"][1:]
    with pytest.raises(ModelError, match=rf"{group}[.]noise_hz spans 1e\+05"):
        evaluate(Blocks.from_dict(data))
