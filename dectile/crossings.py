"""Block figures at the crossings of the specification's ranges, judged against their limits."""

import math
import re
from dataclasses import dataclass

CORNERS = ("tt", "ss", "ff")

# process from the named corner, the rest of the corner kept unless overridden
CROSSINGS = {
    "ss_cold": ("ss", {"temp": -40}),
    "ff_hot_low": ("ff", {"temp": 125, "vdd": 0.665}),
    "ff_rc_high": ("ff", {"rfac": 1.2, "cfac": 1.2}),
    "ss_rc_low": ("ss", {"rfac": 0.8, "cfac": 0.8}),
}

POINTS = CORNERS + tuple(CROSSINGS)

LINE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_.]*)\s*=(.*)$")


class CrossingError(ValueError):
    pass


@dataclass(frozen=True)
class Limit:
    low: float = None
    high: float = None

    def __post_init__(self):
        if self.low is None and self.high is None:
            raise CrossingError("a limit needs a low or a high bound")
        if self.low is not None and self.high is not None and self.low > self.high:
            raise CrossingError(f"limit {self.low} to {self.high} has its bounds reversed")

    def holds(self, value):
        if value is None or not math.isfinite(value):
            return False
        if self.low is not None and value < self.low:
            return False
        if self.high is not None and value > self.high:
            return False
        return True

    def text(self):
        if self.low is not None and self.low == self.high:
            return f"{self.low:g}"
        if self.high is None:
            return f"min {self.low:g}"
        if self.low is None:
            return f"max {self.high:g}"
        return f"{self.low:g} to {self.high:g}"


@dataclass(frozen=True)
class Figure:
    block: str
    deck: str
    name: str
    limit: Limit = None
    source: str = ""


BLOCKS_TABLE = "architecture, Blocks"


def _figures():
    rows = []

    def add(block, deck, name, limit=None, source=BLOCKS_TABLE):
        rows.append(Figure(block, deck, name, limit, source if limit else ""))

    add("refbuf", "pulsegen", "ref_ra_rise_ps", Limit(high=15))
    add("refbuf", "pulsegen", "ref_ra_held_mv")
    add("refbuf", "pulsegen", "ref_ra_delay_ps")

    add("pulsegen", "pulsegen", "pulse_width_ps", Limit(40, 60))
    add("pulsegen", "pulsegen", "pulse_lead_ps", Limit(25, 35), "pulsegen doc")
    add("pulsegen", "pulsegen", "pulse_lag_ps", Limit(25, 35), "pulsegen doc")
    add("pulsegen", "pulsegen", "pulse_b_skew_ps")
    add("pulsegen", "pulsegen", "pulses_counted", Limit(4, 4), "pulsegen doc")
    add("pulsegen", "pulsegen", "shut_peak_mv")

    for tag in ("4ghz", "2ghz"):
        suffix = "" if tag == "4ghz" else "_2ghz"
        add("raswitch", "realign", f"ring_{tag}")
        add("raswitch", "realign", f"band_{tag}")
        add("raswitch", "realign", f"beta_{tag}", Limit(0.5, 0.75))
        add("raswitch", "realign", f"kick_ps_at_zero{suffix}")
        add("raswitch", "realign", f"shift_ps_for_plus20{suffix}")
        add("raswitch", "realign", f"shift_ps_for_minus20{suffix}")
    add("raswitch", "realign", "window_open_ps")
    add("raswitch", "realign", "window_close_ps")

    add("vco", "vco", "freq_ghz")
    add("vco", "vco", "kvco_ghz_per_v", Limit(0.5, 1.5))
    add("vco", "vco", "current_ua")

    add("outbuf", "outbuf", "rise_ps", Limit(high=20))
    add("outbuf", "outbuf", "fall_ps", Limit(high=20))
    add("outbuf", "outbuf", "delay_ps")

    add("trim", "trim", "delay_mid_ps")
    add("trim", "trim", "step_max_ps", Limit(high=0.43), "trim doc")
    add("trim", "trim", "step_min_ps", Limit(low=0), "trim doc")
    add("trim", "trim", "range_low_ps", Limit(low=22), "trim doc")
    add("trim", "trim", "range_high_ps", Limit(low=22), "trim doc")
    add("trim", "trim", "dclk_high_127_ps")
    add("trim", "trim", "div_count_errors", Limit(0, 0), "trim doc")

    # counts are edge times over the dclk period, so a whole count of N lies within half a period
    whole = "architecture, Blocks (a whole count)"
    for ratio in (16, 8, 9, 11, 13, 15):
        add("divider", "divider", f"count_n{ratio}", Limit(ratio - 0.5, ratio + 0.5), whole)
        add("divider", "divider", f"first_edge_n{ratio}", Limit(ratio - 0.5, ratio + 0.5), whole)
    add("divider", "divider", "first_edge_n15_high", Limit(14.5, 15.5), whole)
    add("divider", "divider", "clk_to_div_ps")
    add("divider", "divider", "current_ua")

    add("pfd", "pfd", "reset_ps", Limit(30, 50))
    add("pfd", "pfd", "delay_ps")
    add("pfd", "pfd", "up_minus_dn_ps")
    add("pfd", "pfd", "min_clean_error_ps")
    add("pfd", "pfd", "rst_held_mv")
    add("pfd", "pfd", "release_err_ps")

    add("signdet", "signdet", "offset_ps", Limit(-2, 2))
    add("signdet", "signdet", "win_threshold_up_ps", Limit(20, 25))
    add("signdet", "signdet", "win_threshold_dn_ps", Limit(20, 25))
    add("signdet", "signdet", "sign_valid_ps")
    add("signdet", "signdet", "decision_errors", Limit(0, 0), "signdet doc")
    add("signdet", "signdet", "sign_hold_errors", Limit(0, 0), "signdet doc")
    add("signdet", "signdet", "win_hold_errors", Limit(0, 0), "signdet doc")

    add("cp", "cp", "icp_code0_ua")
    add("cp", "cp", "icp_code10_ua")
    add("cp", "cp", "icp_span", Limit(low=3))
    add("cp", "cp", "mismatch_pct", Limit(high=2), "cp doc")
    add("cp", "cp", "mismatch_all_codes_pct")
    add("cp", "cp", "static_phase_offset_ps", Limit(-1, 1))
    add("cp", "cp", "static_phase_offset_sources_ps")

    add("lpf", "lpf", "r_series_kohm")
    add("lpf", "lpf", "acq_added_kohm")
    add("lpf", "lpf", "bypass_ohm", Limit(high=100), "lpf doc")
    add("lpf", "lpf", "c1_pf")
    add("lpf", "lpf", "c2_ff")
    add("lpf", "lpf", "hold_settle_ns")
    add("lpf", "lpf", "hold_error_mv")

    add("bias", "holdstep", "ib_vco_ua")
    add("bias", "holdstep", "ib_cp_ua")
    add("bias", "holdstep", "ib_vco_move_pct", Limit(high=1))
    add("bias", "holdstep", "ib_cp_move_pct", Limit(high=1))
    add("bias", "holdstep", "vctrl_end_v")
    add("bias", "holdstep", "vsearch_v")

    add("vwin", "vwin", "vlow_threshold_56ths")
    add("vwin", "vwin", "vhigh_threshold_56ths")
    add("vwin", "vwin", "vlow_clear_of_vsearch_mv", Limit(low=31), "vwin doc, 3 sigma of ten seeds")
    add("vwin", "vwin", "vhigh_clear_of_range_mv", Limit(low=29), "vwin doc, 3 sigma of ten seeds")
    add("vwin", "vwin", "static_ua", Limit(high=5))
    add("vwin", "vwin", "hold_droop_mv")
    return rows


FIGURES = _figures()


def decks():
    """Each deck once, in the order of the blocks."""
    return list(dict.fromkeys(figure.deck for figure in FIGURES))


def read_figures(log, names):
    """The named figures from a log, with a reason for each one that is missing or garbled."""
    values, problems = {}, {}
    for line in log.splitlines():
        match = LINE.match(line)
        if not match or match.group(1) not in names:
            continue
        # a .meas line carries its trig and targ times after the value
        name, text = match.group(1), (match.group(2).split() or [""])[0]
        try:
            value = float(text)
        except ValueError:
            value = math.nan
        if math.isfinite(value):
            values[name] = value
            problems.pop(name, None)
        else:
            values.pop(name, None)
            problems[name] = f"garbled ({text or 'empty'})"
    for name in names:
        if name not in values and name not in problems:
            problems[name] = "missing"
    return values, problems


def spread(values):
    """Lowest and highest of the corner values, or None when a corner has none."""
    found = [values.get(corner) for corner in CORNERS]
    if any(value is None for value in found):
        return None
    return min(found), max(found)


def judge(figure, values, reasons=None):
    """One table row: the values at every point, the corner spread and the points that fail.

    values maps a point to its number, or lacks the point when the run or the figure failed;
    reasons gives the cause for a missing point.
    """
    reasons = reasons or {}
    failing = []
    for point in POINTS:
        value = values.get(point)
        if value is None:
            failing.append(f"{point} ({reasons.get(point, 'no figure')})")
        elif figure.limit is not None and not figure.limit.holds(value):
            failing.append(point)
    return {"block": figure.block, "deck": figure.deck, "figure": figure.name,
            "values": {point: values.get(point) for point in POINTS},
            "corner_range": spread(values),
            "limit": figure.limit.text() if figure.limit else None,
            "limit_source": figure.source or None,
            "fail": failing}


def number(value):
    return "FAIL" if value is None else f"{value:.4g}"


def markdown(rows):
    head = ["block", "figure", "tt, ss, ff", *CROSSINGS, "limit", "check"]
    lines = ["| " + " | ".join(head) + " |", "|" + "---|" * len(head)]
    for row in rows:
        low_high = row["corner_range"]
        if low_high is None:
            corners = "FAIL"
        elif number(low_high[0]) == number(low_high[1]):
            corners = number(low_high[0])
        else:
            corners = f"{number(low_high[0])} to {number(low_high[1])}"
        cells = [row["block"], row["figure"], corners,
                 *(number(row["values"][point]) for point in CROSSINGS),
                 row["limit"] or "", "FAIL " + ", ".join(row["fail"]) if row["fail"] else "ok"]
        lines.append("| " + " | ".join(cells) + " |")
    return "\n".join(lines) + "\n"
