"""Release of the divider and the pfd from one run: which ref_pfd edge the release follows, its
delay, the first divider edge and the first comparison after it (time in seconds)."""

from dataclasses import dataclass, field

import numpy as np

from dectile.measure import MeasurementError, crossings

SIGNALS = ("ref_pfd", "div_rst", "rst", "dclk", "div", "up", "dn")

# decision on the release block: rst falls 50 to 100 ps after the ref_pfd edge it follows
DELAY_MIN = 50e-12
DELAY_MAX = 100e-12


@dataclass
class Release:
    offset: float
    delay: float
    follows: int
    expected: int
    count: int
    lead: float
    up_start: float
    dn_start: float
    assert_delay: float
    problems: list = field(default_factory=list)

    @property
    def ok(self):
        return not self.problems


def _record(record, vdd):
    if "time" not in record:
        raise MeasurementError("the record has no time column")
    time = np.asarray(record["time"], dtype=float)
    if time.ndim != 1 or time.size < 2 or not np.all(np.isfinite(time)) or np.any(np.diff(time) <= 0):
        raise MeasurementError("the record's time is not a strictly increasing series")
    signals = {}
    for name in SIGNALS:
        if name not in record:
            raise MeasurementError(f"the record has no {name} signal")
        values = np.asarray(record[name], dtype=float)
        if values.shape != time.shape or not np.all(np.isfinite(values)):
            raise MeasurementError(f"{name} does not match the record's time")
        signals[name] = values
    if not np.isfinite(vdd) or vdd <= 0:
        raise MeasurementError(f"vdd must be positive, got {vdd!r}")
    return time, signals


def _one(edges, what):
    if edges.size != 1:
        raise MeasurementError(f"{what}: {edges.size} edges, one expected")
    return float(edges[0])


def _after(edges, time):
    later = edges[edges > time]
    return float(later[0]) if later.size else np.nan


def measure(record, vdd, ratio, t_ref):
    """The release in one run.

    record maps time and each of SIGNALS to equal arrays. div_rst must fall once and rise once
    after it (the assertion at the end of the run). A missing or malformed signal raises
    MeasurementError. A release that never comes, follows the wrong ref_pfd edge, lands outside
    50 to 100 ps after it or has a runt, and a wrong count or a stale comparison after it, are
    returned as problems. With a runt the last fall of rst before the assertion is the release.
    """
    time, signals = _record(record, vdd)
    half, low, high = 0.5 * vdd, 0.1 * vdd, 0.9 * vdd

    def edges(name, edge, level=half):
        return crossings(time, signals[name], level, edge)

    ref_rise, ref_fall = edges("ref_pfd", "rise"), edges("ref_pfd", "fall")
    if ref_rise.size < 3:
        raise MeasurementError(f"ref_pfd rises {ref_rise.size} times, at least 3 needed")
    spacing = np.diff(ref_rise)
    if np.any(np.abs(spacing / t_ref - 1) > 0.01):
        raise MeasurementError("ref_pfd's rising edges are not spaced by t_ref")
    fall = _one(edges("div_rst", "fall"), "div_rst falling")
    rises = edges("div_rst", "rise")
    rise = _one(rises[rises > fall], "div_rst rising after its fall")

    problems = []
    nearest = int(np.argmin(np.abs(ref_rise - fall)))
    offset = fall - ref_rise[nearest]

    # the release must follow the first rising edge after a falling edge at which div_rst was low
    sampled = _after(ref_fall, fall)
    expected = int(np.searchsorted(ref_rise, sampled, side="right"))
    released = edges("rst", "fall")
    released = released[released < rise]
    if released.size == 0:
        problems.append("rst never falls")
        return Release(offset=float(offset), delay=np.nan, follows=0, expected=expected - nearest,
                       count=0, lead=np.nan, up_start=np.nan, dn_start=np.nan, assert_delay=np.nan,
                       problems=problems)
    release = float(released[-1])
    follows = int(np.searchsorted(ref_rise, release, side="right")) - 1
    delay = release - ref_rise[follows] if follows >= 0 else np.nan
    if follows != expected:
        problems.append(f"the release follows ref_pfd edge {follows - nearest:+d} of the fall of div_rst, "
                        f"not edge {expected - nearest:+d}")
    if not DELAY_MIN <= delay <= DELAY_MAX:
        problems.append(f"the release lands {delay * 1e12:.1f} ps after its ref_pfd edge, outside "
                        f"{DELAY_MIN * 1e12:.0f} to {DELAY_MAX * 1e12:.0f} ps")

    # one clean fall of rst, and it stays low until div_rst rises again
    for level in (low, half, high):
        falls = edges("rst", "fall", level)
        if np.count_nonzero(falls < rise) != 1 or np.any(edges("rst", "rise", level) < rise):
            problems.append(f"rst crosses {level / vdd:.0%} of vdd more than once before the assertion")
            break
    risen = edges("rst", "rise")
    asserted = _after(risen, rise)
    assert_delay = asserted - rise
    clocked = np.nanmin([_after(ref_rise, rise), _after(ref_fall, rise), time[-1]])
    if not asserted < clocked:
        problems.append("rst does not rise before the next ref_pfd edge after div_rst rises")

    # nothing leaves the divider or the pfd between the fall of div_rst and the release
    for name in ("div", "up", "dn"):
        rising = edges(name, "rise")
        if np.any((rising > fall) & (rising < release)):
            problems.append(f"{name} rises while rst is high")

    # the first divider edge comes exactly ratio dclk edges after the release
    first_div = _after(edges("div", "rise"), release)
    dclk = edges("dclk", "rise")
    count = int(np.count_nonzero((dclk > release) & (dclk <= first_div)))
    if count != ratio:
        problems.append(f"the first divider edge comes {count} dclk edges after the release, not {ratio}")

    # the first comparison pairs ref_pfd edge r+1 with the first divider edge
    compared = ref_rise[follows + 1] if 0 <= follows < ref_rise.size - 1 else np.nan
    lead = first_div - compared
    up_start = _after(edges("up", "rise"), release) - compared
    dn_start = _after(edges("dn", "rise"), release) - first_div
    later = max(compared, first_div)
    window = t_ref / 4
    if not abs(lead) < t_ref / 2:
        problems.append("no divider edge within half a period of the reference edge after the release")
    if not 0 <= up_start < window:
        problems.append("the first up does not start at the reference edge after the release")
    if not 0 <= dn_start < window:
        problems.append("the first dn does not start at the first divider edge")
    for name in ("up", "dn"):
        end = _after(edges(name, "fall"), release)
        if not 0 <= end - later < window:
            problems.append(f"the first {name} does not end at the later edge of the first comparison")

    return Release(offset=float(offset), delay=float(delay), follows=follows - nearest,
                   expected=expected - nearest, count=count, lead=float(lead),
                   up_start=float(up_start), dn_start=float(dn_start),
                   assert_delay=float(assert_delay), problems=problems)


def summary(results):
    """Figures over several runs: counts, the extremes of the delay and of the div_rst timing,
    and the slowest assertion. A run without a figure counts as failed and adds no extreme."""
    if not results:
        raise MeasurementError("no run to summarize")

    def extreme(name, pick):
        values = [getattr(r, name) for r in results if np.isfinite(getattr(r, name))]
        if not values:
            raise MeasurementError(f"no run has a {name.replace('_', ' ')}")
        return pick(values) * 1e12

    failed = sum(not r.ok or not np.isfinite([r.delay, r.offset, r.assert_delay]).all() for r in results)
    return {"runs": len(results), "runs_ok": len(results) - failed, "runs_failed": failed,
            "delay_min_ps": extreme("delay", min), "delay_max_ps": extreme("delay", max),
            "offset_min_ps": extreme("offset", min), "offset_max_ps": extreme("offset", max),
            "assert_max_ps": extreme("assert_delay", max)}
