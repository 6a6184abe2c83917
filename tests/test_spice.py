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
