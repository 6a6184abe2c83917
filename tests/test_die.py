import math
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))

import die  # noqa: E402
from model import cycle, plant  # noqa: E402
from model.blocks import Blocks  # noqa: E402

CASE = ROOT / "tests" / "cases" / "model_blocks_tt.json"
VDD = 0.7
LEVEL = VDD / 2
T_REF = 4e-9
RATIO = 16
PS = 1e-12
RAMP = 10e-12
FIRST = 0.4e-9
RELEASE = FIRST + 0.2e-9
# one trim code moves the skew by at most 0.43 ps, so the skew must be read closer than that
STEP_TOLERANCE = 0.43 * PS
# the lock criterion's limits: the mean period within 0.1 % and vctrl within 0.05 mV
PERIOD_TOLERANCE = 1e-3
VCTRL_TOLERANCE = 0.05e-3


def pulses(rises, width, stop):
    points = [(0.0, 0.0)]
    for rise in rises:
        points += [(rise - RAMP / 2, 0.0), (rise + RAMP / 2, VDD),
                   (rise + width - RAMP / 2, VDD), (rise + width + RAMP / 2, 0.0)]
    points.append((stop, 0.0))
    return points


def probe_record(divider=131.6 * PS, replica=134.6 * PS, period=T_REF / RATIO, cycles=4, count=RATIO,
                 vctrl=(0.340, 0.342)):
    """A probe run's record: a free ring, one divider edge every `count` ring edges, and the reference."""
    stop = FIRST + cycles * T_REF + 0.3e-9
    ref_ra = FIRST + 50 * PS + T_REF * np.arange(cycles + 1)
    ring = FIRST + 30 * PS + period * np.arange(int((stop - FIRST) / period) - 1)
    after = ring[ring > RELEASE]
    div = after[count - 1::count] + divider
    div = div[div + 1.2e-9 < stop]
    waves = {"v(xdut.ra)": pulses(ring, period / 2, stop),
             "v(xdut.div)": pulses(div, 1.2e-9, stop),
             "v(xdut.ref_ra)": pulses(ref_ra, T_REF / 2, stop),
             "v(xdut.ref_pfd)": pulses(ref_ra + replica, T_REF / 2, stop)}
    time = np.unique(np.concatenate([[t for t, _ in points] for points in waves.values()]))
    data = {"time": time}
    for name, points in waves.items():
        data[name] = np.interp(time, [t for t, _ in points], [v for _, v in points])
    data["v(xdut.vctrl)"] = np.interp(time, [0, stop], list(vctrl))
    return data


# path skew

@pytest.mark.parametrize("divider, replica", [(131.6 * PS, 134.6 * PS), (140.2 * PS, 133.1 * PS)])
def test_skew_of_a_known_record(divider, replica):
    found = die.path_skew(probe_record(divider, replica), LEVEL, RATIO, RELEASE)
    assert found["divider_s"] == pytest.approx(divider, abs=STEP_TOLERANCE)
    assert found["replica_s"] == pytest.approx(replica, abs=STEP_TOLERANCE)
    assert found["skew_s"] == pytest.approx(divider - replica, abs=STEP_TOLERANCE)
    assert len(found["dividers_s"]) >= 3 and len(found["replicas_s"]) == 5
    assert found["divider_spread_s"] < STEP_TOLERANCE and found["replica_spread_s"] < STEP_TOLERANCE


def test_skew_is_taken_on_rising_edges():
    data = probe_record()
    data["v(xdut.div)"] = VDD - data["v(xdut.div)"]
    try:
        found = die.path_skew(data, LEVEL, RATIO, RELEASE)
    except die.DieError:
        return
    assert abs(found["skew_s"] - (131.6 - 134.6) * PS) > 10 * PS


@pytest.mark.parametrize("first, second", [("v(xdut.ra)", "v(xdut.div)"), ("v(xdut.ref_ra)", "v(xdut.ref_pfd)")])
def test_swapped_signals_fail(first, second):
    data = probe_record()
    data[first], data[second] = data[second], data[first]
    with pytest.raises(die.DieError):
        die.path_skew(data, LEVEL, RATIO, RELEASE)


@pytest.mark.parametrize("column", sorted(die.COLUMNS.values()))
def test_a_missing_signal_fails(column):
    data = probe_record()
    del data[column]
    with pytest.raises(die.DieError, match="no v"):
        die.path_skew(data, LEVEL, RATIO, RELEASE)


def test_a_garbled_signal_fails():
    data = probe_record()
    data["v(xdut.ra)"] = data["v(xdut.ra)"].copy()
    data["v(xdut.ra)"][len(data["time"]) // 2] = np.nan
    with pytest.raises(die.DieError):
        die.path_skew(data, LEVEL, RATIO, RELEASE)


def test_a_divider_that_counts_another_ratio_fails():
    with pytest.raises(die.DieError, match="16 expected"):
        die.path_skew(probe_record(count=15), LEVEL, RATIO, RELEASE)


def test_a_run_with_one_divider_edge_fails():
    with pytest.raises(die.DieError, match="at least 2"):
        die.path_skew(probe_record(cycles=1), LEVEL, RATIO, RELEASE)


# the ring

def test_ring_figures_of_a_known_record():
    period = 243 * PS
    data = probe_record(period=period)
    found = die.ring_figures(data, LEVEL, FIRST + die.RING_FROM)
    assert found["frequency_hz"] == pytest.approx(1 / period, rel=PERIOD_TOLERANCE)
    # vctrl rises straight, so its mean over the ring's edges is its value halfway between them
    edges = FIRST + 30 * PS + period * np.arange(100)
    edges = edges[(edges > FIRST + die.RING_FROM) & (edges + RAMP < data["time"][-1])]
    middle = (edges[0] + edges[-1]) / 2
    assert found["vctrl_v"] == pytest.approx(0.340 + 0.002 * middle / data["time"][-1], abs=VCTRL_TOLERANCE)
    # the two halves' means lie half the span apart, for a rise of 2 mV over the whole record
    assert found["vctrl_moved_v"] == pytest.approx(0.002 * (edges[-1] - edges[0]) / 2 / data["time"][-1],
                                                   abs=VCTRL_TOLERANCE)


def test_ring_figures_need_vctrl_and_edges():
    data = probe_record()
    del data["v(xdut.vctrl)"]
    with pytest.raises(die.DieError, match="no v\\(xdut.vctrl\\)"):
        die.ring_figures(data, LEVEL, FIRST)
    with pytest.raises(die.DieError, match="at least 3"):
        die.ring_figures(probe_record(), LEVEL, 20e-9)


# the die in the model

@pytest.fixture(scope="module")
def base():
    return Blocks.load(CASE)


@pytest.mark.parametrize("skew, scale", [(-4.1 * PS, 0.9), (2.3 * PS, 1.12)])
def test_die_blocks_carry_the_skew_and_the_ring(base, skew, scale):
    blocks = die.die_blocks(base, skew, scale)
    assert plant.skew(blocks, plant.TRIM_MID) == pytest.approx(skew, abs=1e-16)
    assert blocks.path.replica_s == base.path.replica_s
    for band in (3, 18, 30):
        for vctrl in (0.25, 0.34, 0.45):
            assert float(plant.ring_frequency(blocks, band, vctrl)) == pytest.approx(
                scale * float(plant.ring_frequency(base, band, vctrl)), rel=1e-9)
    assert blocks.cp.offset_s == base.cp.offset_s


def test_a_band_of_its_own_keeps_its_scale(base):
    blocks = die.die_blocks(base, 0.0, 0.8, {21: 0.75, 5: 1.1})
    for band, factor in ((21, 0.75), (5, 1.1), (20, 0.8), (22, 0.8)):
        assert float(plant.ring_frequency(blocks, band, 0.3)) == pytest.approx(
            factor * float(plant.ring_frequency(base, band, 0.3)), rel=1e-9)


@pytest.mark.parametrize("skew, scale, bands", [(math.nan, 1.0, None), (1 * PS, 0.0, None), (1 * PS, -1.0, None),
                                                (1 * PS, math.inf, None), (1 * PS, 1.0, {3: 0.0}),
                                                (1 * PS, 1.0, {32: 1.0})])
def test_die_blocks_refuse_bad_figures(base, skew, scale, bands):
    with pytest.raises(die.DieError):
        die.die_blocks(base, skew, scale, bands)


def test_ring_scale_of_a_probe(base):
    found = {"frequency_hz": 0.9 * float(plant.ring_frequency(base, 21, 0.33)), "vctrl_v": 0.33}
    assert die.ring_scale(base, 21, found) == pytest.approx(0.9, rel=1e-12)


def test_with_offset_moves_the_balance_error(base):
    blocks = die.with_offset(base, 7.5 * PS)
    point = cycle.balance(blocks, RATIO, 21, plant.TRIM_MID, 11)
    assert point.error_s == pytest.approx(7.5 * PS)
    assert point.kick_s != pytest.approx(cycle.balance(base, RATIO, 21, plant.TRIM_MID, 11).kick_s)


# the transistor loop's error at its balance

def runs_with(errors, pair, weight):
    figures = {name: {"errors": np.array([9.0 * PS] * die.loop.SKIPPED + list(values))}
               for name, values in errors.items()}
    return {"figures_of": figures, "pair": pair, "balance": {"weight": weight}}


def test_balance_error_interpolates_between_the_bracketing_runs():
    runs = runs_with({"low": [2 * PS, 4 * PS], "high": [-1 * PS, -3 * PS], "third": [0.0, 0.0]}, ("low", "high"), 0.25)
    assert die.balance_error(runs) == pytest.approx(3 * PS + 0.25 * (-2 * PS - 3 * PS))
    swapped = runs_with({"low": [2 * PS, 4 * PS], "high": [-1 * PS, -3 * PS]}, ("high", "low"), 0.75)
    assert die.balance_error(swapped) == pytest.approx(-2 * PS + 0.75 * (3 * PS + 2 * PS))


def test_balance_error_without_a_bracket_is_none():
    runs = runs_with({"low": [1 * PS], "high": [2 * PS]}, ("low", "high"), 0.5)
    runs["balance"] = None
    assert die.balance_error(runs) is None


def test_transistor_figures_of_bracketed_and_unbracketed_runs():
    runs = runs_with({"low": [2 * PS, -4 * PS], "high": [-1 * PS, -3 * PS]}, ("low", "high"), 0.5)
    runs.update(counts_ok=True, step={"right_sign": True})
    runs["balance"].update(kick=2.5 * PS, vctrl=0.3412)
    figures = {"spur_dbc": -40.0, "locked": 1, "step_error_pct": 12.0}
    found = die.transistor_figures(figures, runs)
    assert found["kick_ps"] == pytest.approx(2.5)
    assert found["error_ps"] == pytest.approx(-1.5)
    assert found["worst_error_ps"] == pytest.approx(9.0 if die.loop.SKIPPED == 0 else 4.0)
    assert found["balance_v"] == pytest.approx(0.3412)
    runs["balance"] = None
    found = die.transistor_figures({**figures, "spur_dbc": None}, runs)
    assert found["kick_ps"] is None and found["error_ps"] is None and found["spur_dbc"] is None


# the report

def test_a_failed_record_prints_what_it_reached(capsys):
    record = {"corner": "tt", "seed": 7, "wire": 1, "failure": "SimulationError: stopped",
              "probes": [{"band": 18, "trim": 64, "icp": 11, "divider_s": 131e-12, "replica_s": 134e-12,
                          "skew_s": -3e-12, "divider_spread_s": 0.1e-12, "replica_spread_s": 0.1e-12,
                          "frequency_hz": 4.01e9, "vctrl_v": 0.345, "ring_scale": 1.02}],
              "cpu_s": {"probe runs": 300.0}, "bench_cpu_s": 600.0}
    die.print_record(record)
    out = capsys.readouterr().out
    assert "failed: SimulationError: stopped" in out
    figures = die.flat_figures(record)
    assert figures["skew_ps"] == pytest.approx(-3.0)
    assert figures["cpu_min"] == pytest.approx(10.0)
    assert "transistor_spur_dbc" not in figures and "band" not in figures


def test_a_whole_record_prints_both_kicks(capsys):
    probe = {"band": 18, "trim": 64, "icp": 11, "divider_s": 131e-12, "replica_s": 134e-12, "skew_s": -3e-12,
             "divider_spread_s": 0.1e-12, "replica_spread_s": 0.1e-12, "frequency_hz": 3.9e9, "vctrl_v": 0.345,
             "ring_scale": 0.97}
    final = {**probe, "band": 20, "trim": 70, "icp": 12, "skew_s": 0.2e-12, "model_skew_s": 0.1e-12,
             "ring_scale": 0.96}
    pair = {"seed": 7, "ratio": 16, "locked": True, "cause": "", "band": 20, "trim": 70, "icp": 12, "cal_err": 0,
            "lock_cause": "none", "time_us": 3.4, "kick_ps": -1.2, "spur_dbc": -46.4}
    run = {"drift_mv": 0.1, "errors_ps": [1.0, -2.0], "counts": [16, 16], "spur_dbc": -41.0}
    record = {"corner": "tt", "seed": 7, "wire": 1, "probes": [probe, final], "rounds": [pair, pair],
              "model_die": pair, "model": {"kick_ps": -1.2, "spur_dbc": -46.4}, "centre_v": 0.351,
              "loop": {"transistor": {"runs": {"low": run, "high": run, "step": run},
                                      "points_v": {"low": 0.348, "high": 0.354}, "step_base": "high"}},
              "transistor": {"spur_dbc": -42.0, "kick_ps": 2.0, "error_ps": -3.0, "locked": 1,
                             "step_error_pct": 10.0, "worst_error_ps": 4.0},
              "model_at_error": {"kick_ps": 1.8, "spur_dbc": -42.9}, "cpu_s": {"probe runs": 300.0},
              "bench_cpu_s": 4800.0}
    die.print_record(record)
    out = capsys.readouterr().out
    assert "transistors 2.00, model -1.20, model at the transistor loop's pfd error +1.80" in out
    figures = die.flat_figures(record)
    assert figures["final_skew_ps"] == pytest.approx(0.2) and figures["ring_scale"] == pytest.approx(0.96)
    assert figures["transistor_kick_ps"] == pytest.approx(2.0) and figures["rounds"] == 2
    assert figures["model_at_error_kick_ps"] == pytest.approx(1.8) and figures["cpu_min"] == pytest.approx(80.0)
