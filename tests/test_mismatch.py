import math

import numpy as np
import pytest

from dectile import mismatch as mm

ODD = [1.0, 2.0, 3.0, 4.0, 5.0]


def test_spread_known():
    mean, sigma = mm.spread("x", ODD)
    assert mean == pytest.approx(3.0)
    assert sigma == pytest.approx(math.sqrt(2.5))


def test_spread_rejects_short_and_garbled():
    for bad in ([1.0], [1.0, float("nan")], ["a", "b"], [[1.0, 2.0], [3.0, 4.0]]):
        with pytest.raises(mm.MismatchError):
            mm.spread("x", bad)


def test_offset_3sigma_counts_the_mean_of_either_sign():
    values = np.array(ODD) - 3.0
    sigma = math.sqrt(2.5)
    assert mm.offset_3sigma("x", values - 2.0) == pytest.approx(2.0 + 3 * sigma)
    assert mm.offset_3sigma("x", values + 2.0) == pytest.approx(2.0 + 3 * sigma)
    assert mm.offset_3sigma("x", 2 * values) == pytest.approx(6 * sigma)


def skews(mean, sigma):
    base = np.array([-1.0, 1.0, -1.0, 1.0])
    return mean + sigma * base / base.std(ddof=1)


def test_trim_cover_known_answer():
    # mean -3, sigma 2: codes above mid must cancel 9 ps, codes below 3 ps
    assert mm.trim_cover(skews(-3.0, 2.0), 50.0, 45.0) == pytest.approx(45.0 / 9.0)
    assert mm.trim_cover(skews(-3.0, 2.0), 12.0, 45.0) == pytest.approx(4.0)


def test_trim_cover_follows_the_sign_of_the_skew():
    early = mm.trim_cover(skews(-3.0, 2.0), 50.0, 20.0)
    late = mm.trim_cover(skews(3.0, 2.0), 50.0, 20.0)
    assert early == pytest.approx(20.0 / 9.0)
    assert late == pytest.approx(50.0 / 9.0)


def test_trim_cover_halves_with_twice_the_spread():
    once = mm.trim_cover(skews(0.0, 2.0), 30.0, 30.0)
    twice = mm.trim_cover(skews(0.0, 4.0), 30.0, 30.0)
    assert once == pytest.approx(5.0)
    assert twice == pytest.approx(once / 2)


def test_trim_cover_rejects_bad_ranges():
    for low, high in ((0.0, 10.0), (10.0, -1.0), (float("nan"), 10.0), ("10", 10.0)):
        with pytest.raises(mm.MismatchError):
            mm.trim_cover(skews(0.0, 1.0), low, high)


def test_flip_in_any_order():
    levels = [-9.0, 3.0, -3.0, 0.0, -1.5, -2.25]
    decisions = [0, 1, 0, 1, 1, 1]
    assert mm.flip(levels, decisions) == pytest.approx((-2.625, 0.75))
    order = [5, 3, 0, 4, 1, 2]
    assert mm.flip([levels[k] for k in order], [decisions[k] for k in order]) == pytest.approx((-2.625, 0.75))


def test_flip_rejects_no_change_and_contradiction():
    with pytest.raises(mm.MismatchError):
        mm.flip([1.0, 2.0, 3.0], [1, 1, 1])
    with pytest.raises(mm.MismatchError):
        mm.flip([1.0, 2.0, 3.0], [0, 1, 0])
    with pytest.raises(mm.MismatchError):
        mm.flip([1.0, 2.0], [0, 2])
    with pytest.raises(mm.MismatchError):
        mm.flip([1.0, 2.0, 3.0], [0, 1])


LOG = """noise
decision 0 -9 4.4E-08 -0.95 0.127 0.7 0.4895 1.0E-07
decision 1 3 0.699996 0.74 0.227 1.0E-07 0.5895 0.699999
other line = 3
"""


def test_parse_decisions():
    rows = mm.parse_decisions(LOG, ["e", "held", "q", "vl", "low", "vh", "high"])
    assert len(rows) == 2
    assert rows[0]["e"] == -9.0 and rows[1]["high"] == pytest.approx(0.699999)


def test_parse_decisions_rejects_garbled_and_missing():
    fields = ["e", "held", "q", "vl", "low", "vh", "high"]
    with pytest.raises(mm.MismatchError):
        mm.parse_decisions("nothing here\n", fields)
    with pytest.raises(mm.MismatchError):
        mm.parse_decisions(LOG.replace("0.74", "0.74 0.1"), fields)
    with pytest.raises(mm.MismatchError):
        mm.parse_decisions(LOG.replace("-0.95", "x"), fields)
    with pytest.raises(mm.MismatchError):
        mm.parse_decisions(LOG.replace("decision 1", "decision 2"), fields)


def test_charge_zero_known_line_in_any_order():
    errors = np.array([-9.0, 3.0, -3.0, 0.0, -1.5]) * 1e-12
    charges = 140e-6 * (errors + 2.5e-12)
    offset, slope = mm.charge_zero(errors[::-1], charges[::-1])
    assert offset == pytest.approx(-2.5e-12)
    assert slope == pytest.approx(140e-6)


def test_charge_zero_interpolates_between_the_bracketing_errors():
    errors = np.linspace(-30, 30, 13) * 1e-12
    charges = 140e-6 * (errors - 4e-12) + 1e6 * (errors - 4e-12) ** 2
    offset, _ = mm.charge_zero(errors, charges)
    assert 0 < offset < 5e-12
    assert offset == pytest.approx(4e-12, abs=0.1e-12)


@pytest.mark.parametrize("zero", [7e-12, -12e-12])
def test_charge_zero_fails_outside_its_errors(zero):
    errors = np.array([-9.0, -3.0, 0.0, 3.0]) * 1e-12
    with pytest.raises(mm.MismatchError):
        mm.charge_zero(errors, 100e-6 * (errors - zero))


def test_charge_zero_rejects_swapped_and_garbled():
    errors = np.array([-3.0, 0.0, 3.0]) * 1e-12
    with pytest.raises(mm.MismatchError):
        mm.charge_zero(errors, -140e-6 * errors)
    with pytest.raises(mm.MismatchError):
        mm.charge_zero(errors, 140e-6 * errors[:2])
    with pytest.raises(mm.MismatchError):
        mm.charge_zero([-3e-12, -3e-12, 3e-12], 140e-6 * errors)


def test_next_probes_none_once_bracketed():
    errors = np.array([-7.0, 3.0]) * 1e-12
    assert mm.next_probes(errors, 140e-6 * (errors + 2e-12), 10e-12) is None


@pytest.mark.parametrize("zero", [36e-12, -30e-12])
def test_next_probes_centre_on_the_line_of_either_side(zero):
    errors = np.array([3.0, -7.0]) * 1e-12
    low, high = mm.next_probes(errors, 40e-6 * (errors - zero), 10e-12)
    assert low == pytest.approx(zero - 5e-12)
    assert high == pytest.approx(zero + 5e-12)


def test_next_probes_takes_the_two_charges_nearest_zero():
    errors = np.array([-7.0, 3.0, 30.0, 40.0]) * 1e-12
    charges = np.where(errors < 10e-12, -3e-15 + 10e-6 * errors, 40e-6 * (errors - 55e-12))
    low, high = mm.next_probes(errors, charges, 10e-12)
    assert (low + high) / 2 == pytest.approx(55e-12)


def test_next_probes_rejects_swapped_charges_and_a_bad_width():
    errors = np.array([-7.0, 3.0]) * 1e-12
    with pytest.raises(mm.MismatchError):
        mm.next_probes(errors, -40e-6 * (errors - 20e-12), 10e-12)
    with pytest.raises(mm.MismatchError):
        mm.next_probes(errors, 40e-6 * (errors - 20e-12), 0.0)


def band_log(low, high):
    rows = ["Index   v-sweep   low"]
    rows += [f"{k}\t{k:.10e}\t{value:.10e}\t" for k, value in enumerate(low)]
    rows += ["Index   v-sweep   high"]
    rows += [f"{k}\t{k:.10e}\t{value:.10e}\t" for k, value in enumerate(high)]
    return "\n".join(rows) + "\n"


def test_parse_bands_and_garbled_rows():
    low = 20 + 2 * np.arange(32.0)
    low_read, high_read = mm.parse_bands(band_log(low, low + 5))
    assert np.allclose(low_read, low) and np.allclose(high_read, low + 5)
    text = band_log(low, low + 5)
    with pytest.raises(mm.MismatchError):
        mm.parse_bands(text.replace("31\t3.1", "x31\t3.1", 1))
    with pytest.raises(mm.MismatchError):
        mm.parse_bands(band_log(low[:31], low[:31]))
    lines = text.splitlines()
    lines[3], lines[4] = lines[4], lines[3]
    with pytest.raises(mm.MismatchError):
        mm.parse_bands("\n".join(lines))


def test_smallest_step_finds_a_reversed_pair_in_either_seed_order():
    good = 20 + 2 * np.arange(32.0)
    bad = good.copy()
    bad[16] -= 3.0
    worse = good.copy()
    worse[8] -= 4.5
    for rows, seeds in (([good, bad, worse], [1, 2, 3]), ([worse, bad, good], [3, 2, 1])):
        step, seed, band = mm.smallest_step(np.array(rows), seeds)
        assert seed == 3 and band == 7
        assert step == pytest.approx((2 - 4.5) / (62 / 31))


def test_band_overlap_known():
    low = 20 + 2 * np.arange(32.0)
    overlap = mm.band_overlap([low], [low + 4.0])
    assert overlap[0] == pytest.approx(0.5)
    gap = mm.band_overlap([low], [low + 1.0])
    assert gap[0] == pytest.approx(-1.0)
    with pytest.raises(mm.MismatchError):
        mm.band_overlap([low], [low - 1.0])


def edge_record(edges, stop=1.1e-9, width=60e-12, rise=10e-12):
    time = np.arange(0.0, stop, 0.5e-12)
    level = np.zeros_like(time)
    for start in edges:
        level = np.maximum(level, np.clip((time - start + rise / 2) / rise, 0, 1)
                           * np.clip((start + width + rise / 2 - time) / rise, 0, 1))
    return time, 0.7 * level


def path_data(skew=-3e-12):
    ring = [50e-12 + k * 250e-12 for k in range(4)]
    tap = [t + 8e-12 for t in ring]
    trims = [37.6e-12, 60.8e-12, 60.8e-12, 83.6e-12]
    dclk = [t + d for t, d in zip(tap, trims)]
    div = [dclk[1] + 11e-12]
    ref_ra = [0.3e-9]
    ref_pfd = [ref_ra[0] + (div[0] - ring[1]) - skew]
    data = {}
    for name, edges in (("ra", ring), ("tap", tap), ("dclk", dclk), ("div", div), ("ref_ra", ref_ra),
                        ("ref_pfd", ref_pfd)):
        data["time"], data[name] = edge_record(edges)
    return data


def test_path_figures_known_delays():
    result = mm.path_figures(path_data(), 0.35, 0.16e-9, 0.5e-9, 0.14e-9)
    assert result["skew_s"] == pytest.approx(-3e-12, abs=0.01e-12)
    assert result["divider_s"] == pytest.approx(79.8e-12, abs=0.01e-12)
    assert result["trim0_s"] == pytest.approx(37.6e-12, abs=0.01e-12)
    assert result["trim64_s"] == pytest.approx(60.8e-12, abs=0.01e-12)
    assert result["trim127_s"] == pytest.approx(83.6e-12, abs=0.01e-12)
    assert result["range_low_s"] == pytest.approx(23.2e-12, abs=0.01e-12)
    assert result["range_high_s"] == pytest.approx(22.8e-12, abs=0.01e-12)
    late = mm.path_figures(path_data(4e-12), 0.35, 0.16e-9, 0.5e-9, 0.14e-9)
    assert late["skew_s"] == pytest.approx(4e-12, abs=0.01e-12)


def test_path_figures_rejects_missing_and_extra_edges():
    data = path_data()
    del data["div"]
    with pytest.raises(mm.MismatchError):
        mm.path_figures(data, 0.35, 0.16e-9, 0.5e-9, 0.14e-9)
    data = path_data()
    _, data["div"] = edge_record([0.4e-9, 0.9e-9])
    with pytest.raises(mm.MismatchError):
        mm.path_figures(data, 0.35, 0.16e-9, 0.5e-9, 0.14e-9)
    with pytest.raises(mm.MismatchError):
        mm.path_figures(path_data(), 0.35, 0.16e-9, 0.5e-9, 0.6e-9)


def test_charge_zero_accepts_a_ripple_far_below_the_slope():
    errors = np.array([-20.0, 10.0, -2.0, 0.4, -5.0, 0.2, 1.0, -10.0]) * 1e-12
    charges = 140e-6 * (errors + 7e-12) - 0.06e-15 * (errors > 0.3e-12)
    offset, slope = mm.charge_zero(errors, charges)
    assert offset == pytest.approx(-7e-12)
    assert slope == pytest.approx(140e-6)
    with pytest.raises(mm.MismatchError):
        mm.charge_zero(errors, charges - 1e-15 * (errors > 0.3e-12))
