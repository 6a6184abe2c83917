from pathlib import Path

import pytest

from dectile import spice

CASES = Path(__file__).resolve().parent / "cases"


def test_final_voltages_takes_the_last_point_by_node():
    values = spice.final_voltages(CASES / "state.raw")
    assert values == {"vctrl": pytest.approx(0.31), "xbias.gvc": pytest.approx(0.286)}


def test_final_voltages_leaves_out_currents():
    assert "vsupply" not in spice.final_voltages(CASES / "state.raw")


def test_final_voltages_fails_on_a_short_file(tmp_path):
    text = (CASES / "state.raw").read_text().splitlines()
    cut = tmp_path / "cut.raw"
    cut.write_text("\n".join(text[:-3]) + "\n")
    with pytest.raises(spice.SimulationError):
        spice.final_voltages(cut)


def test_final_voltages_fails_on_a_file_that_is_not_raw(tmp_path):
    other = tmp_path / "other.raw"
    other.write_text("time v(a)\n0 1\n")
    with pytest.raises(spice.SimulationError):
        spice.final_voltages(other)


def test_final_voltages_fails_on_a_missing_file(tmp_path):
    with pytest.raises(FileNotFoundError):
        spice.final_voltages(tmp_path / "none.raw")


def test_run_folder_standalone_and_under_signoff(tmp_path, monkeypatch):
    own = spice.Setting("ss", "", "", 0.665, 125)
    assert own.run_folder("ring") == spice.ROOT / "build" / "ring" / "ss"
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    signed = spice.Setting("ss", "", "", 0.665, 125, under_signoff=True)
    assert signed.run_folder("ring") == tmp_path


def test_corner_header_takes_overrides_of_a_crossing():
    header = spice.corner_header("ff", temp=125, vdd=0.665, rfac=1.2, wire=2, seed=7)
    lines = header.splitlines()
    assert ".temp 125" in lines and ".param vdd=0.665" in lines
    assert ".param rfac=1.2" in lines and ".param wire=2" in lines and ".option seed=7" in lines
    assert ".param cfac=0.8" in lines and ".temp -40" not in lines


def test_corner_header_refuses_an_unknown_parameter():
    with pytest.raises(spice.SimulationError, match="wires"):
        spice.corner_header("tt", wires=2)


def test_setting_carries_the_overrides(monkeypatch):
    monkeypatch.delenv("SIGNOFF_HEADER", raising=False)
    chosen = spice.setting("ss", [], temp=-40, mismatch=1)
    assert chosen.temp == -40 and chosen.vdd == 0.665
    assert chosen.params["mismatch"] == 1 and ".temp -40" in chosen.header


def test_setting_under_signoff_refuses_overrides(monkeypatch, tmp_path):
    monkeypatch.setenv("SIGNOFF_HEADER", str(tmp_path / "header.sp"))
    with pytest.raises(spice.SimulationError):
        spice.setting(None, [], wire=2)


def test_with_params_replaces_the_mismatch_and_seed_lines():
    base = spice.Setting("tt", spice.corner_header("tt"), "", 0.7, 25, {"mismatch": 0})
    drawn = base.with_params(mismatch=1, seed=12)
    lines = drawn.header.splitlines()
    assert ".param mismatch=1" in lines and ".option seed=12" in lines
    assert ".param mismatch=0" not in lines and drawn.params["mismatch"] == 1
    assert base.params["mismatch"] == 0 and ".param mismatch=0" in base.header


def test_with_params_fails_on_a_header_without_the_line():
    bare = spice.Setting("tt", "* tt\n.temp 25\n", "", 0.7, 25)
    with pytest.raises(spice.SimulationError, match="mismatch"):
        bare.with_params(mismatch=1)


def test_with_params_keeps_other_options_on_the_seed_line():
    base = spice.Setting("tt", ".option seed=1 reltol=1e-4\n.param mismatch=0\n", "", 0.7, 25)
    assert ".option seed=5 reltol=1e-4" in base.with_params(seed=5).header.splitlines()
