import pytest

from dectile import crossings
from dectile.crossings import Figure, Limit

RESET = Figure("pfd", "pfd", "reset_ps", Limit(30, 50), "architecture, Blocks")
EDGE = Figure("outbuf", "outbuf", "rise_ps", Limit(high=20), "architecture, Blocks")
SPAN = Figure("cp", "cp", "icp_span", Limit(low=3), "architecture, Blocks")


def everywhere(value):
    return {point: value for point in crossings.POINTS}


def test_range_limit_holds_inside_and_fails_either_side():
    assert RESET.limit.holds(39.5)
    assert RESET.limit.holds(30.0) and RESET.limit.holds(50.0)
    assert not RESET.limit.holds(29.9)
    assert not RESET.limit.holds(51.0)


def test_max_and_min_limits_face_opposite_ways():
    assert EDGE.limit.holds(10.0) and not EDGE.limit.holds(20.5)
    assert SPAN.limit.holds(14.9) and not SPAN.limit.holds(2.9)


def test_reversed_bounds_are_refused():
    with pytest.raises(crossings.CrossingError):
        Limit(50, 30)
    with pytest.raises(crossings.CrossingError):
        Limit()


def test_limit_text():
    assert RESET.limit.text() == "30 to 50"
    assert EDGE.limit.text() == "max 20"
    assert SPAN.limit.text() == "min 3"
    assert Limit(16, 16).text() == "16"


def test_row_inside_its_limit_passes():
    row = crossings.judge(RESET, everywhere(40.0))
    assert row["fail"] == []
    assert row["limit"] == "30 to 50"


def test_row_outside_its_limit_names_the_crossing():
    values = everywhere(40.0)
    values["ss_cold"] = 52.0
    values["ff_hot_low"] = 28.0
    row = crossings.judge(RESET, values)
    assert row["fail"] == ["ss_cold", "ff_hot_low"]


def test_corner_range_is_low_to_high_in_either_order():
    values = everywhere(1.0)
    values.update(tt=39.5, ss=49.0, ff=31.0)
    assert crossings.judge(RESET, values)["corner_range"] == (31.0, 49.0)
    values.update(tt=39.5, ss=31.0, ff=49.0)
    assert crossings.judge(RESET, values)["corner_range"] == (31.0, 49.0)


def test_missing_figure_fails_and_is_never_blank():
    values = everywhere(12.0)
    del values["ss_rc_low"]
    del values["ss"]
    row = crossings.judge(EDGE, values, {"ss_rc_low": "run failed"})
    assert row["fail"] == ["ss (no figure)", "ss_rc_low (run failed)"]
    assert row["corner_range"] is None
    line = crossings.markdown([row]).splitlines()[-1]
    cells = [cell.strip() for cell in line.strip("|").split("|")]
    assert cells[2] == "FAIL"
    assert cells[-2] == "max 20"
    assert cells[-3] == "FAIL"
    assert cells[-1].startswith("FAIL ")
    assert "" not in cells


def test_missing_figure_fails_a_row_without_limit():
    figure = Figure("pfd", "pfd", "delay_ps")
    values = everywhere(28.3)
    del values["ff_rc_high"]
    assert crossings.judge(figure, values)["fail"] == ["ff_rc_high (no figure)"]


def test_log_figures_are_read_by_name():
    log = "Circuit: pfd bench\nreset_ps = 39.5\ndelay_ps = 2.83e1\nother = 7\n"
    values, problems = crossings.read_figures(log, {"reset_ps", "delay_ps"})
    assert values == {"reset_ps": 39.5, "delay_ps": 28.3}
    assert problems == {}


def test_figure_missing_from_the_log_is_reported():
    values, problems = crossings.read_figures("reset_ps = 39.5\n", {"reset_ps", "delay_ps"})
    assert values == {"reset_ps": 39.5}
    assert problems == {"delay_ps": "missing"}


@pytest.mark.parametrize("text", ["reset_ps = ", "reset_ps = 39.5.1", "reset_ps = nan",
                                  "reset_ps = -1.#IND", "reset_ps = inf", "reset_ps = 3e1x"])
def test_garbled_figure_fails(text):
    values, problems = crossings.read_figures(f"{text}\ndelay_ps = 28.3\n", {"reset_ps", "delay_ps"})
    assert "reset_ps" not in values
    assert problems["reset_ps"].startswith("garbled")
    assert values["delay_ps"] == 28.3


def test_garbled_line_after_a_good_one_fails():
    values, problems = crossings.read_figures("reset_ps = 39.5\nreset_ps = ?\n", {"reset_ps"})
    assert values == {}
    assert "reset_ps" in problems


def test_empty_log_fails_every_figure():
    values, problems = crossings.read_figures("", {"reset_ps", "delay_ps"})
    assert values == {}
    assert problems == {"reset_ps": "missing", "delay_ps": "missing"}


def test_every_block_has_a_deck_and_a_limited_figure():
    blocks = {figure.block for figure in crossings.FIGURES}
    assert blocks == {"refbuf", "pulsegen", "raswitch", "vco", "outbuf", "trim", "divider", "pfd",
                      "signdet", "cp", "lpf", "vwin", "bias"}
    limited = {figure.block for figure in crossings.FIGURES if figure.limit}
    assert limited == blocks
    names = [(figure.deck, figure.name) for figure in crossings.FIGURES]
    assert len(names) == len(set(names))


def test_crossings_take_the_process_of_their_corner():
    assert crossings.CROSSINGS["ss_cold"] == ("ss", {"temp": -40})
    assert crossings.CROSSINGS["ff_hot_low"] == ("ff", {"temp": 125, "vdd": 0.665})
    assert crossings.CROSSINGS["ff_rc_high"] == ("ff", {"rfac": 1.2, "cfac": 1.2})
    assert crossings.CROSSINGS["ss_rc_low"] == ("ss", {"rfac": 0.8, "cfac": 0.8})


def test_measure_line_gives_its_value():
    log = "reset_ps            =  3.950000e+01 targ=  8.5e-09 trig=  8.4e-09\n"
    values, problems = crossings.read_figures(log, {"reset_ps"})
    assert values == {"reset_ps": 39.5}
    assert problems == {}
