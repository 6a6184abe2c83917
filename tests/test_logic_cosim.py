import json
import shutil
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

from model import cosim, plant  # noqa: E402
from model.blocks import ModelError  # noqa: E402

CASES = ROOT / "tests" / "cases"
T_REF = cosim.T_REF


def cycle(index, error_s, vctrl=0.3, state="locked", nsel=16):
    controls = {port: 0 for port in cosim.CONTROL_PORTS}
    controls.update(nsel=nsel, band=20, trim=33, icp=8)
    return cosim.Cycle(index, controls, {"sign": 0, "win": 0, "vlow": 0, "vhigh": 0}, state, 1, 0, "none", 0, 1,
                       vctrl, error_s, 4e9)


class History:
    lock_quality = cosim.Tile.lock_quality
    lock_result = cosim.Tile.lock_result

    def __init__(self, cycles):
        self.history = cycles


# lock judgement

def test_lock_quality_of_a_known_drift():
    errors = [(-3 + 0.5 * index) * 1e-12 for index in range(cosim.LOCK_CYCLES)]
    history = History([cycle(i, e, vctrl=0.3 + 1e-4 * i) for i, e in enumerate(errors)])
    worst, period_error, step = history.lock_quality(0)
    assert worst == pytest.approx(6.5e-12)
    assert period_error == pytest.approx(0.5e-12 / T_REF)
    assert step == pytest.approx(1e-4)


def test_lock_quality_keeps_the_sign_of_the_drift():
    errors = [(3 - 0.5 * index) * 1e-12 for index in range(cosim.LOCK_CYCLES)]
    _, period_error, _ = History([cycle(i, e) for i, e in enumerate(errors)]).lock_quality(0)
    assert period_error == pytest.approx(-0.5e-12 / T_REF)


def test_lock_quality_picks_the_worst_error_of_either_sign():
    for worst_error in (-9e-12, 9e-12):
        errors = [1e-12] * cosim.LOCK_CYCLES
        errors[7] = worst_error
        errors[3] = -worst_error / 3
        worst, _, _ = History([cycle(i, e) for i, e in enumerate(errors)]).lock_quality(0)
        assert worst == pytest.approx(9e-12)


def test_lock_result_judges_lock():
    steady = History([cycle(i, 2e-12) for i in range(60)])
    result = steady.lock_result(10, 30)
    assert result.in_lock and result.cycles == 20 and result.time_s == pytest.approx(20 * T_REF)
    assert (result.band, result.trim, result.icp) == (20, 33, 8)
    assert not History([cycle(i, 11e-12) for i in range(60)]).lock_result(10, 30).in_lock
    drifting = History([cycle(i, 0.3e-12 * i) for i in range(60)])
    assert not drifting.lock_result(10, 30).in_lock


def test_lock_quality_needs_the_cycles_after_lock():
    with pytest.raises(cosim.CosimError, match="cycles"):
        History([cycle(i, 0.0) for i in range(10)]).lock_quality(0)


# results of a cocotb run

def write(path, text):
    path.write_text(text)
    return path


def test_results_xml_outcomes(tmp_path):
    path = write(tmp_path / "r.xml", """<testsuites><testsuite name="s">
<testcase name="good" classname="m"/>
<testcase name="bad" classname="m"><failure message="x"/></testcase>
<testcase name="broken" classname="m"><error message="y"/></testcase>
<testcase name="skipped" classname="m"><skipped/></testcase>
</testsuite></testsuites>""")
    assert cosim.read_results_xml(path) == {"good": "passed", "bad": "failed", "broken": "failed",
                                            "skipped": "skipped"}


@pytest.mark.parametrize("text", ["<testsuites><testsuite", "<testsuites></testsuites>",
                                  "<testsuites><testcase classname='m'/></testsuites>"])
def test_results_xml_refuses_garbled_or_empty(tmp_path, text):
    with pytest.raises(cosim.CosimError):
        cosim.read_results_xml(write(tmp_path / "r.xml", text))


def test_results_xml_missing(tmp_path):
    with pytest.raises(cosim.CosimError, match="no results file"):
        cosim.read_results_xml(tmp_path / "none.xml")


def test_failed_checks():
    record = {"checks": [{"check": "a", "passed": True}, {"check": "b", "passed": False}]}
    assert [check["check"] for check in cosim.failed_checks(record)] == ["b"]
    assert cosim.failed_checks({"checks": []}) == []


# block figures and sources

def test_load_blocks_reads_typed_and_plain_files(tmp_path):
    typed = cosim.load_blocks(CASES / "logic_blocks_tt.json")
    assert typed.corner == "tt"
    figures = json.loads((CASES / "logic_blocks_tt.json").read_text())["blocks"]
    plain = write(tmp_path / "blocks_tt.json", json.dumps(figures))
    assert cosim.load_blocks(plain).ring.f_low[0] == typed.ring.f_low[0]


def test_load_blocks_refuses_missing_and_garbled(tmp_path):
    with pytest.raises(ModelError, match="cannot be read"):
        cosim.load_blocks(tmp_path / "none.json")
    with pytest.raises(ModelError, match="not JSON"):
        cosim.load_blocks(write(tmp_path / "bad.json", "{"))
    data = json.loads((CASES / "logic_blocks_tt.json").read_text())
    del data["blocks"]["cp"]["offset_s"]
    with pytest.raises(ModelError, match="cp.offset_s"):
        cosim.load_blocks(write(tmp_path / "short.json", json.dumps(data)))


def test_sources_name_a_missing_file(tmp_path, monkeypatch):
    monkeypatch.setattr(cosim, "RTL", tmp_path)
    with pytest.raises(cosim.CosimError, match="dectile_ctrl.sv"):
        cosim.sources()


def test_switch_range_limits_the_pull():
    blocks = cosim.load_blocks(CASES / "logic_blocks_tt.json")
    controls = cosim.cycle_model().Controls(en=1, band=20, nsel=16, ra_en=1, div_rst=0)
    beta = plant.beta(blocks, 16)
    kick = plant.kick(blocks, 16)
    for error, expected in ((5e-12, -beta * 5e-12), (-40e-12, beta * cosim.SWITCH_RANGE_S),
                            (60e-12, -beta * cosim.SWITCH_RANGE_S)):
        loop = cosim.loop_class()(blocks)
        loop._armed = True
        frequency = 4e9
        loop._remaining = 16 + error * frequency
        loop._realign(controls, frequency)
        assert (loop._remaining - 16) / frequency - error == pytest.approx(expected + kick, abs=1e-15)


# bench helpers

def test_runs_and_state_sequence():
    import logic_cases
    history = [cycle(i, 0.0, state=state) for i, state in enumerate(["off", "bias", "bias", "search", "bias"])]
    assert logic_cases.runs(history, lambda c: c.state == "bias") == [(1, 2), (4, 4)]
    assert logic_cases.state_sequence(history) == ["off", "bias", "search", "bias"]
    assert logic_cases.first(history, lambda c: c.state == "search") == 3
    assert logic_cases.first(history, lambda c: c.state == "fail") is None


def test_band_ok_allows_only_the_band_within_resolution_above():
    import logic_cases
    blocks = cosim.load_blocks(CASES / "logic_blocks_tt.json")
    expected = plant.search_band(blocks, 4e9)
    assert logic_cases.band_ok(blocks, expected, 16)
    assert not logic_cases.band_ok(blocks, expected - 1, 16)
    assert not logic_cases.band_ok(blocks, expected + 2, 16)
    above = float(plant.ring_frequency(blocks, expected + 1, plant.vsearch(blocks)))
    near = logic_cases.scaled(blocks, 4e9 * (1 + 0.5 / (16 * 16)) / above)
    assert logic_cases.band_ok(near, plant.search_band(near, 4e9) + 1, 16)
    far = logic_cases.scaled(blocks, 4e9 * (1 + 2 / (16 * 16)) / above)
    assert not logic_cases.band_ok(far, plant.search_band(far, 4e9) + 1, 16)


def test_skew_beyond_the_trim_range():
    import logic_cases
    blocks = cosim.load_blocks(CASES / "logic_blocks_tt.json")
    loop = cosim.loop_class()(blocks, skew_s=logic_cases.skew_beyond(blocks, "low"))
    assert loop.skew(0) == pytest.approx(logic_cases.BEYOND_RANGE_S)
    loop = cosim.loop_class()(blocks, skew_s=logic_cases.skew_beyond(blocks, "high"))
    assert loop.skew(63) == pytest.approx(-logic_cases.BEYOND_RANGE_S)


def test_build_of_broken_rtl_fails(tmp_path, monkeypatch):
    rtl = tmp_path / "rtl"
    shutil.copytree(cosim.RTL, rtl)
    lockdet = rtl / "lockdet.sv"
    lockdet.write_text(lockdet.read_text().replace("endmodule", "endmodul"))
    monkeypatch.setattr(cosim, "RTL", rtl)
    with pytest.raises(cosim.CosimError, match="verilator build failed"):
        cosim.build(tmp_path / "build")
