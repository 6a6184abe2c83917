import importlib.util
from pathlib import Path

import numpy as np
import pytest

from dectile.measure import MeasurementError

BENCH = Path(__file__).resolve().parent.parent / "benches" / "ringbias.py"
spec = importlib.util.spec_from_file_location("ringbias", BENCH)
ringbias = importlib.util.module_from_spec(spec)
spec.loader.exec_module(ringbias)

CELL = """.subckt vco vctrl ib vdd vss
Nib ib ib vss vss nmos_rvt nfin=8 l=40n
.ends vco
.subckt bias refck en ib_vco vdd vss
rvcf gvc gvcf {5k*rfac}
Nvco ib_vco gvcf vos vdd pmos_rvt nfin=4 l=40n
Nvci2 gvc tref vct vdd pmos_slvt nfin=4 l=40n
.ends bias
"""
PROBES = {"gvcf": ("Nvco", 2, 1e-3), "gvc": ("rvcf", 1, 1e-3), "tref": ("Nvci2", 2, 1e-3)}


def wave(frequency, stop=14e-9, step=1e-12, high=0.7):
    time = np.arange(0, stop, step)
    return time, high / 2 * (1 + np.sin(2 * np.pi * frequency * time))


# ring frequency

@pytest.mark.parametrize("frequency", [2.0e9, 4.1e9])
def test_ring_frequency_of_known_wave(frequency):
    time, tap = wave(frequency)
    found = ringbias.ring_frequency(time, tap, 0.35, 2e-9, 20)
    assert found == pytest.approx(frequency, rel=1e-5)


def test_ring_frequency_ignores_edges_before_start():
    time = np.arange(0, 12e-9, 1e-12)
    slow = 0.35 * (1 + np.sin(2 * np.pi * 1e9 * time))
    fast = 0.35 * (1 + np.sin(2 * np.pi * 4e9 * (time - 2e-9)))
    tap = np.where(time < 2e-9, slow, fast)
    assert ringbias.ring_frequency(time, tap, 0.35, 2.1e-9, 20) == pytest.approx(4e9, rel=1e-5)


def test_ring_frequency_needs_enough_periods():
    time, tap = wave(4e9, stop=4e-9)
    with pytest.raises(MeasurementError, match="rising edges"):
        ringbias.ring_frequency(time, tap, 0.35, 2e-9, 20)


def test_ring_frequency_of_a_stopped_ring_fails():
    time = np.arange(0, 8e-9, 1e-12)
    with pytest.raises(MeasurementError):
        ringbias.ring_frequency(time, np.full(time.size, 0.7), 0.35, 2e-9, 20)


def test_ring_frequency_of_garbled_input_fails():
    time, tap = wave(4e9)
    tap = tap.astype(float)
    tap[100] = np.nan
    with pytest.raises(MeasurementError):
        ringbias.ring_frequency(time, tap, 0.35, 2e-9, 20)
    with pytest.raises(MeasurementError):
        ringbias.ring_frequency(time[:-5], tap, 0.35, 2e-9, 20)


# sensitivity

def test_sensitivity_sign_and_size():
    assert ringbias.sensitivity(4.044e9, 4.0e9, 1e-3) == pytest.approx(44e9)
    assert ringbias.sensitivity(3.956e9, 4.0e9, 1e-3) == pytest.approx(-44e9)
    assert ringbias.sensitivity(4.009e9, 4.0e9, 10e-3) == pytest.approx(0.9e9)


@pytest.mark.parametrize("moved, nominal, step", [(4e9, 4e9, 0), (float("nan"), 4e9, 1e-3),
                                                  (4e9, 0.0, 1e-3), (-1.0, 4e9, 1e-3)])
def test_sensitivity_refuses_bad_input(moved, nominal, step):
    with pytest.raises(MeasurementError):
        ringbias.sensitivity(moved, nominal, step)


# probes in the bias cell

def test_probes_move_only_the_named_node():
    text = ringbias.probed(CELL, PROBES)
    assert "Nvco ib_vco gvcf_probe vos vdd" in text
    assert "rvcf gvc_probe gvcf {5k*rfac}" in text
    assert "Nvci2 gvc tref_probe vct vdd" in text
    assert "vprobe_gvcf gvcf_probe gvcf {dv_gvcf}" in text
    assert "vprobe_tref tref_probe tref {dv_tref}" in text
    assert "Nib ib ib vss vss" in text
    bias = text[text.index(".subckt bias"):text.index(".ends bias")]
    assert bias.count("vprobe_") == 3


def test_probe_on_a_missing_device_fails():
    with pytest.raises(ringbias.BenchError, match="Nvcp"):
        ringbias.probed(CELL, {"gvc": ("Nvcp", 2, 1e-3)})


def test_probe_on_the_wrong_node_fails():
    with pytest.raises(ringbias.BenchError, match="vcx was expected"):
        ringbias.probed(CELL, {"vcx": ("Nvci2", 2, 1e-3)})


def test_probe_without_a_bias_cell_fails():
    with pytest.raises(ringbias.BenchError, match="no bias cell"):
        ringbias.probed(CELL.replace("bias", "other"), PROBES)
