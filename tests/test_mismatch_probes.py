import re
import sys
from pathlib import Path
from types import SimpleNamespace

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))

import mismatch  # noqa: E402

BRACKETS = {"probe": (-7.3e-12, 2.7e-12), "low": (0.127, 0.227), "high": (0.4895, 0.5895)}


def seed30(error):
    """Weak up source: dn lengthens at 62 uA, up at 38 uA, zero at +55 ps."""
    return np.where(error < 0, -2.09e-15 + 62e-6 * error, 38e-6 * (error - 55e-12))


def probe_log(errors, charge):
    rows = [f"decision {k} {e * 1e12:.4f} 0.7 {charge(e) * 1e15:.6f} 0.127 0.7 0.4895 0.0"
            for k, e in enumerate(errors)]
    return "\n".join(["Circuit: decide"] + rows) + "\n"


@pytest.fixture
def deck(monkeypatch):
    """Stand-ins for the deck filler and ngspice that answer each probe run from a charge function."""
    runs = []

    def use(charge, log=probe_log):
        def fill(name, setting, params, extra=()):
            return params

        def run(params, folder, name):
            assert params["steps"] == 0
            errors = [float(params[key].rstrip("p")) * 1e-12 for key in ("eprobelow", "eprobehigh")]
            runs.append(errors)
            return SimpleNamespace(log=log(errors, charge)), "trap"

        monkeypatch.setattr(mismatch, "fill", fill)
        monkeypatch.setattr(mismatch, "run", run)
        return runs

    return use


def first(charge):
    errors = list(BRACKETS["probe"])
    return errors, [float(charge(e)) for e in errors]


def test_bracketed_probes_need_no_other_run(deck, tmp_path):
    runs = deck(lambda e: 140e-6 * (e + 2.5e-12))
    pump, slope, moves = mismatch.probe_pump(None, tmp_path, BRACKETS, (), *first(lambda e: 140e-6 * (e + 2.5e-12)))
    assert pump == pytest.approx(-2.5e-12)
    assert slope == pytest.approx(140e-6)
    assert moves == 0 and runs == []


def test_probes_move_to_a_crossing_far_outside(deck, tmp_path):
    runs = deck(seed30)
    pump, slope, moves = mismatch.probe_pump(None, tmp_path, BRACKETS, (), *first(seed30))
    assert pump == pytest.approx(55e-12, abs=1e-15)
    assert slope == pytest.approx(38e-6)
    assert 1 <= moves == len(runs) <= mismatch.PROBE_MOVES
    low, high = runs[-1]
    assert low < pump < high
    assert high - low == pytest.approx(10e-12)


def test_probes_move_to_an_early_crossing(deck, tmp_path):
    def early(error):
        return 150e-6 * (error + 20e-12) + 2e6 * (error + 20e-12) ** 2

    runs = deck(early)
    pump, _, moves = mismatch.probe_pump(None, tmp_path, BRACKETS, (), *first(early))
    assert moves >= 1
    assert runs[-1][0] < pump < runs[-1][1]
    # a quarter of the 2 ps that the offsets may leave in the kick
    assert pump == pytest.approx(-20e-12, abs=0.5e-12)


def test_a_charge_that_never_crosses_fails(deck, tmp_path):
    def saturated(error):
        return -1e-15 + 0.5e-15 * (1 - np.exp(-(error + 50e-12) / 20e-12))

    deck(saturated)
    with pytest.raises(mismatch.BenchError):
        mismatch.probe_pump(None, tmp_path, BRACKETS, (), *first(saturated))


def test_probes_past_the_deck_fail(deck, tmp_path):
    def late(error):
        return 140e-6 * (error - 150e-12)

    runs = deck(late)
    with pytest.raises(mismatch.BenchError, match="outside"):
        mismatch.probe_pump(None, tmp_path, BRACKETS, (), *first(late))
    assert runs == []


def test_a_garbled_probe_run_fails(deck, tmp_path):
    deck(seed30, log=lambda errors, charge: re.sub(r"^decision 1 .*$", "", probe_log(errors, charge),
                                                   flags=re.MULTILINE))
    with pytest.raises((mismatch.BenchError, mismatch.figures.MismatchError)):
        mismatch.probe_pump(None, tmp_path, BRACKETS, (), *first(seed30))
    deck(seed30, log=lambda errors, charge: probe_log(errors, charge).replace(" 0.7 ", " x ", 1))
    with pytest.raises(mismatch.figures.MismatchError):
        mismatch.probe_pump(None, tmp_path, BRACKETS, (), *first(seed30))


def test_swapped_up_and_dn_fail(deck, tmp_path):
    def swapped(error):
        return -seed30(error)

    deck(swapped)
    with pytest.raises(mismatch.figures.MismatchError):
        mismatch.probe_pump(None, tmp_path, BRACKETS, (), *first(swapped))


def fake_state(monkeypatch, voltages):
    """Stand-ins for ngspice and its raw file that record the deck and return the given state."""
    decks = []

    def run(text, folder, name):
        decks.append(text)
        return SimpleNamespace(log="")

    monkeypatch.setattr(mismatch, "fill", lambda name, setting, params=None, extra=(): (
        "title\n" + "\n".join(extra) + "\n.control\ntran 1p 1n\n.endc\n.end\n"))
    monkeypatch.setattr(mismatch.spice, "run", run)
    monkeypatch.setattr(mismatch.spice, "final_voltages", lambda path: dict(voltages))
    return decks


def test_own_start_guesses_every_free_node_and_keeps_the_pins(monkeypatch, tmp_path):
    state = {"xcp.oc": 0.452, "xpfd.yr": 0.69, "n.xcp.nup#di": 0.4, "dmy": 0.351}
    extra = [".nodeset v(xcp.oc)=0.44 v(dmy)=0.35", ".ic v(xpfd.yr)=0.700000"]
    decks = fake_state(monkeypatch, state)
    lines = mismatch.own_start(None, tmp_path, extra)
    assert lines == [".nodeset v(dmy)=0.351000 v(xcp.oc)=0.452000", ".ic v(xpfd.yr)=0.700000"]
    assert "tran 0.5p 1p" in decks[0] and ".ic v(xpfd.yr)=0.700000" in decks[0]


def test_start_lines_hold_the_rest_nodes_through_a_short_transient(monkeypatch, tmp_path):
    decks = fake_state(monkeypatch, {"xpfd.yr": 0.7, "xpfd.clr": 0.0, "up": 0.0})
    setting = SimpleNamespace(vdd=0.7)
    lines = mismatch.start_lines("decide.sp", setting, tmp_path, ("xpfd.",), rest={"xpfd.yr": 1})
    assert ".ic v(xpfd.yr)=0.700000" in decks[0] and "tran 0.5p 1p" in decks[0]
    assert lines == [".nodeset v(up)=0.000000", ".ic v(xpfd.clr)=0.000000 v(xpfd.yr)=0.700000"]
    plain = mismatch.start_lines("decide.sp", setting, tmp_path, ("xpfd.",))
    assert "\nop\n" in decks[1] and ".ic" not in decks[1]
    assert plain == lines
