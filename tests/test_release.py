import importlib.util
from pathlib import Path

import numpy as np
import pytest

from dectile import release, spice
from dectile.measure import MeasurementError

PS = 1e-12
VDD = 0.7
T_REF = 4e-9
ROOT = Path(__file__).resolve().parent.parent
CASE = ROOT / "tests" / "cases" / "release_record.dat"
COLUMNS = ["ref_pfd", "refck", "clk", "div_rst", "rst", "dclk", "div", "up", "dn"]

spec = importlib.util.spec_from_file_location("release_bench", ROOT / "benches" / "release.py")
bench = importlib.util.module_from_spec(spec)
spec.loader.exec_module(bench)


@pytest.fixture
def record():
    """The case on a 1 ps grid, so that a test can reshape any stretch of it."""
    sparse = spice.read_wrdata(CASE, COLUMNS)
    time = np.arange(0, sparse["time"][-1], PS)
    return {"time": time, **{name: np.interp(time, sparse["time"], sparse[name]) for name in COLUMNS}}


def shifted(record, name, old, new):
    """The record with the edge of one signal at old moved to new."""
    time = record["time"]
    values = record[name].copy()
    moved = np.interp(time + (old - new), time, values)
    window = (time > min(old, new) - 50 * PS) & (time < max(old, new) + 50 * PS)
    values[window] = moved[window]
    return {**record, name: values}


def problems(record):
    return " / ".join(release.measure(record, VDD, 16, T_REF).problems)


# one run

def test_known_release(record):
    result = release.measure(record, VDD, 16, T_REF)
    assert result.ok, result.problems
    assert result.offset == pytest.approx(-100 * PS, abs=0.1 * PS)
    assert result.delay == pytest.approx(70 * PS, abs=0.1 * PS)
    assert (result.follows, result.expected) == (1, 1)
    assert result.count == 16
    assert result.lead == pytest.approx(190 * PS, abs=0.1 * PS)
    assert result.up_start == pytest.approx(25 * PS, abs=0.1 * PS)
    assert result.dn_start == pytest.approx(25 * PS, abs=0.1 * PS)
    assert result.assert_delay == pytest.approx(16 * PS, abs=0.1 * PS)


def test_wrong_ratio_is_a_miscount(record):
    assert "16 dclk edges after the release, not 8" in " / ".join(release.measure(record, VDD, 8, T_REF).problems)


def test_release_before_its_edge_is_flagged(record):
    early = shifted(record, "rst", 6.57e-9, 6.45e-9)
    found = problems(early)
    assert "follows ref_pfd edge +0" in found
    assert "not edge +1" in found


@pytest.mark.parametrize("delay, flagged", [(45, True), (55, False), (95, False), (105, True)])
def test_release_delay_limits(record, delay, flagged):
    moved = shifted(record, "rst", 6.57e-9, 6.5e-9 + delay * PS)
    assert ("outside 50 to 100 ps" in problems(moved)) == flagged


def test_release_after_the_next_falling_edge_is_flagged(record):
    # div_rst falling after the falling edge at 4.5 ns must wait one more period
    late = shifted(record, "div_rst", 2.4e-9, 4.6e-9)
    assert "follows ref_pfd edge +0 of the fall of div_rst, not edge +1" in problems(late)


def test_swapped_up_and_dn_are_flagged(record):
    swapped = {**record, "up": record["dn"], "dn": record["up"]}
    assert "the first dn does not start at the first divider edge" in problems(swapped)


def test_inverted_reference_is_flagged(record):
    inverted = {**record, "ref_pfd": VDD - record["ref_pfd"]}
    assert "outside 50 to 100 ps" in problems(inverted)


def test_stale_up_from_the_release_edge_is_flagged(record):
    stale = dict(record)
    time = record["time"]
    stale["up"] = np.where((time > 6.6e-9) & (time < 10.755e-9), VDD, record["up"])
    assert "the first up does not start at the reference edge after the release" in problems(stale)


@pytest.mark.parametrize("depth", [0.2, 0.6])
def test_runt_on_rst_is_flagged(record, depth):
    runt = dict(record)
    time = record["time"]
    dip = (time > 4.0e-9) & (time < 4.02e-9)
    runt["rst"] = np.where(dip, depth * VDD, record["rst"])
    assert "more than once before the assertion" in problems(runt)


def test_missing_release_is_flagged(record):
    held = {**record, "rst": np.where(record["time"] < 11.02e-9, VDD, record["rst"])}
    result = release.measure(held, VDD, 16, T_REF)
    assert result.problems == ["rst never falls"]
    assert np.isnan(result.delay)


def test_output_while_held_is_flagged(record):
    held = dict(record)
    time = record["time"]
    held["dn"] = np.where((time > 3.0e-9) & (time < 3.05e-9), VDD, record["dn"])
    assert "dn rises while rst is high" in problems(held)


def test_assertion_that_waits_for_a_clock_is_flagged(record):
    late = shifted(record, "rst", 11.016e-9, 11.28e-9)
    assert problems(late) == ""
    never = {**record, "rst": np.where(record["time"] > 11.0e-9, 0.0, record["rst"])}
    assert "does not rise before the next ref_pfd edge" in problems(never)


def test_missing_signal_fails(record):
    del record["rst"]
    with pytest.raises(MeasurementError, match="no rst signal"):
        release.measure(record, VDD, 16, T_REF)


@pytest.mark.parametrize("garble", ["time", "nan", "length"])
def test_garbled_record_fails(record, garble):
    if garble == "time":
        record["time"] = record["time"][::-1].copy()
    elif garble == "nan":
        record["div"] = record["div"].copy()
        record["div"][5] = np.nan
    else:
        record["up"] = record["up"][:-3]
    with pytest.raises(MeasurementError):
        release.measure(record, VDD, 16, T_REF)


def test_wrong_reference_period_fails(record):
    with pytest.raises(MeasurementError, match="not spaced by t_ref"):
        release.measure(record, VDD, 16, 2 * T_REF)


# several runs

def result(delay, offset, assertion=16, problems=()):
    return release.Release(offset=offset * PS, delay=delay * PS, follows=1, expected=1, count=16,
                           lead=0.0, up_start=25 * PS, dn_start=25 * PS, assert_delay=assertion * PS,
                           problems=list(problems))


@pytest.mark.parametrize("order", [1, -1])
def test_summary_picks_extremes_in_either_order(order):
    runs = [result(62, -260, 15), result(81, 260, 19), result(70, 0, 17)][::order]
    figures = release.summary(runs)
    assert figures["delay_min_ps"] == pytest.approx(62)
    assert figures["delay_max_ps"] == pytest.approx(81)
    assert figures["offset_min_ps"] == pytest.approx(-260)
    assert figures["offset_max_ps"] == pytest.approx(260)
    assert figures["assert_max_ps"] == pytest.approx(19)
    assert (figures["runs"], figures["runs_ok"], figures["runs_failed"]) == (3, 3, 0)


def test_summary_counts_failed_runs():
    runs = [result(70, 0), result(120, 26, problems=["late"]), result(np.nan, 52, problems=["none"])]
    figures = release.summary(runs)
    assert (figures["runs"], figures["runs_ok"], figures["runs_failed"]) == (3, 1, 2)
    assert figures["delay_max_ps"] == pytest.approx(120)


def test_summary_needs_runs():
    with pytest.raises(MeasurementError):
        release.summary([])
    with pytest.raises(MeasurementError):
        release.summary([result(np.nan, np.nan, np.nan, ["none"])])


# bench helpers

def test_latency_fit_inverts_a_known_line():
    resistances = (10e3, 13e3, 16e3, 19e3)
    offsets = [(r - 14.7e3) * 0.1 * PS for r in resistances]
    resistance = bench.fit_latency(resistances, offsets)
    assert resistance(0.0) == pytest.approx(14.7e3, rel=1e-4)
    assert resistance(-260 * PS) == pytest.approx(12.1e3, rel=1e-4)
    with pytest.raises(bench.BenchError, match="outside the calibrated"):
        resistance(500 * PS)


@pytest.mark.parametrize("offsets", [[-400, -100, -150, 400], [-400, -100, 200]])
def test_latency_fit_refuses_bad_calibration(offsets):
    with pytest.raises(bench.BenchError):
        bench.fit_latency((10e3, 13e3, 16e3, 19e3), np.array(offsets) * PS)


@pytest.mark.parametrize("bits, code", [(6, "vdd 0 0 0 0 0"), (7, "vdd 0 0 0 0 0 0")])
def test_trim_code_is_mid_code(bits, code):
    ports = " ".join(f"trim{bit}" for bit in reversed(range(bits)))
    assert bench.trim_code(f".subckt trim tap {ports} dclk vdd vss\n.ends trim\n") == code


def test_trim_code_needs_the_trim():
    with pytest.raises(bench.BenchError):
        bench.trim_code(".subckt divider dclk n4 n3 n2 n1 n0 div_rst div vdd vss\n")


def test_ring_stand_in_is_five_percent_off_with_dclk_ahead_of_ref_pfd():
    timing = {"ref_edge": 2.52e-9, "tap_to_dclk": 95e-12}
    fast = bench.ring_fields(bench.RINGS["fast"], timing)
    slow = bench.ring_fields(bench.RINGS["slow"], timing)
    assert 1 / fast["ring_period"] == pytest.approx(16 * 250e6 * 1.05)
    assert 1 / slow["ring_period"] == pytest.approx(16 * 250e6 * 0.95)
    dclk_wanted = 2.52e-9 + T_REF - 10 * PS
    for ring in (fast, slow):
        dclk = ring["ring_delay"] + bench.EDGE / 2 + ring["ring_period"] * np.arange(60) + 95e-12
        assert np.min(np.abs(dclk - dclk_wanted)) < 1e-15


@pytest.mark.parametrize("full", [set(), {0}, {0, 1, 2}])
def test_clock_tree_loads_the_root_alike_in_every_deck(full):
    text = bench.clock_tree((15e3, 17e3, 19e3), full)
    instances = [line.split() for line in text.splitlines() if line.startswith("xl")]
    assert sum(words[1] == "tree" for words in instances) == 3
    for k in range(3):
        stages = [words for words in instances if words[0].startswith(f"xl{k}_")]
        assert len(stages) == (bench.STAGES if k in full else 1)
        assert (f"clk{k}" in text) == (k in full)
    assert "Nrp tree refck vdd vdd pmos_rvt nfin=2 l=20n" in text.splitlines()


def test_kit_flop_is_renamed():
    try:
        text = bench.kit_flop()
    except (bench.BenchError, spice.SimulationError) as error:
        pytest.skip(str(error))
    devices = [line for line in text.splitlines() if line and line[0] not in ".*+"]
    assert devices and all(line.startswith("NMM") for line in devices)
    assert not any(" w=" in line.lower() for line in devices)
