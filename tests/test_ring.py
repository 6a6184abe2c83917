import importlib.util
from pathlib import Path

import numpy as np
import pytest

from dectile.measure import MeasurementError

BENCH = Path(__file__).resolve().parent.parent / "benches" / "ring.py"
spec = importlib.util.spec_from_file_location("ring_bench", BENCH)
ring = importlib.util.module_from_spec(spec)
spec.loader.exec_module(ring)

VCTRL_LOW, VCTRL_HIGH = 0.2, 0.5


def tables(base, step, gain):
    """Linear bands: band b runs from base + step b at the low end to gain volts higher at the high end."""
    low = base + step * np.arange(32)
    return low, low + gain * (VCTRL_HIGH - VCTRL_LOW)


def results(wire1=(1.5, 0.13, 1.0), wire2=(1.4, 0.12, 0.8)):
    out = {}
    for wire, (base, step, gain) in ((1, wire1), (2, wire2)):
        low, high = tables(base, step, gain)
        out[(wire, "low")] = {"frequency": low, "vctrl": VCTRL_LOW}
        out[(wire, "high")] = {"frequency": high, "vctrl": VCTRL_HIGH}
    return out


def test_known_figures_at_both_wires():
    figures, bands = ring.figures_of(results())
    assert figures["fmin_ghz"] == pytest.approx(1.5)
    assert figures["fmax_ghz"] == pytest.approx(1.5 + 0.13 * 31 + 0.3)
    assert figures["fmin_wire2_ghz"] == pytest.approx(1.4)
    assert figures["fmax_wire2_ghz"] == pytest.approx(1.4 + 0.12 * 31 + 0.24)
    assert figures["overlap"] == pytest.approx((0.3 - 0.13) / 0.3)
    assert figures["overlap_wire2"] == pytest.approx((0.24 - 0.12) / 0.24)
    assert figures["kvco_ghz_per_v"] == pytest.approx(1.0)
    assert figures["kvco_wire2_ghz_per_v"] == pytest.approx(0.8)


def test_each_wire_takes_its_own_band_for_4ghz():
    # at vsearch (1/8 of the range) band b runs at base + step b + gain * 0.3 / 8
    _, bands = ring.figures_of(results())
    assert bands[1] == int(np.floor((4.0 - 1.5 - 0.3 / 8) / 0.13))
    assert bands[2] == int(np.floor((4.0 - 1.4 - 0.24 / 8) / 0.12))
    assert bands[2] > bands[1]


def test_wire2_gain_comes_from_wire2_tables():
    # doubling the wire-2 gain doubles K_vco at wire 2 and leaves wire 1 alone
    figures, _ = ring.figures_of(results(wire2=(1.4, 0.12, 1.6)))
    assert figures["kvco_wire2_ghz_per_v"] == pytest.approx(1.6)
    assert figures["kvco_ghz_per_v"] == pytest.approx(1.0)


def test_band_gain_differs_by_band():
    low, high = tables(1.5, 0.13, 1.0)
    high = high + 0.01 * np.arange(32)
    data = results()
    data[(2, "low")] = {"frequency": low, "vctrl": VCTRL_LOW}
    data[(2, "high")] = {"frequency": high, "vctrl": VCTRL_HIGH}
    figures, bands = ring.figures_of(data)
    assert figures["kvco_wire2_ghz_per_v"] == pytest.approx((0.3 + 0.01 * bands[2]) / 0.3)


def test_missing_wire2_run_fails():
    data = results()
    del data[(2, "high")]
    with pytest.raises(KeyError):
        ring.figures_of(data)


@pytest.mark.parametrize("change", ["nan", "falling", "short"])
def test_garbled_wire2_table_fails(change):
    data = results()
    frequency = np.array(data[(2, "high")]["frequency"], dtype=float)
    if change == "nan":
        frequency[5] = np.nan
    elif change == "falling":
        frequency[10] = frequency[9] - 0.01
    else:
        frequency = frequency[:31]
    data[(2, "high")]["frequency"] = frequency
    with pytest.raises(MeasurementError):
        ring.figures_of(data)


def test_wire2_vctrl_reversed_fails():
    data = results()
    data[(2, "low")]["vctrl"], data[(2, "high")]["vctrl"] = VCTRL_HIGH, VCTRL_LOW
    with pytest.raises(MeasurementError):
        ring.figures_of(data)
