import csv
import importlib.util
from pathlib import Path

import pytest

BENCH = Path(__file__).resolve().parent.parent / "benches" / "plot_tuning.py"
spec = importlib.util.spec_from_file_location("plot_tuning", BENCH)
plot_tuning = importlib.util.module_from_spec(spec)
spec.loader.exec_module(plot_tuning)


def write_table(path, wires=(1, 2), bands=32):
    with open(path, "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["corner", "wire", "band", "vctrl_low_v", "vctrl_high_v", "f_low_ghz", "f_high_ghz"])
        for wire in wires:
            for band in range(bands):
                low = 1.5 + 0.13 * band - 0.05 * (wire - 1)
                writer.writerow(["tt", wire, band, "0.2000", "0.5000", f"{low:.5f}", f"{low + 0.3:.5f}"])
    return path


def test_both_wires_drawn_under_the_size_limit(tmp_path):
    png = tmp_path / "tuning.png"
    assert plot_tuning.main([str(write_table(tmp_path / "tuning.csv")), "--png", str(png)]) == 0
    assert 0 < png.stat().st_size < plot_tuning.PNG_LIMIT


def test_one_wire_alone(tmp_path):
    png = tmp_path / "tuning.png"
    table = write_table(tmp_path / "tuning.csv", wires=(1,))
    assert plot_tuning.main([str(table), "--wire", "1", "--png", str(png)]) == 0


@pytest.mark.parametrize("wires, bands", [((1,), 32), ((1, 2), 31)])
def test_missing_wire_or_band_fails(tmp_path, wires, bands):
    table = write_table(tmp_path / "tuning.csv", wires=wires, bands=bands)
    assert plot_tuning.main([str(table), "--png", str(tmp_path / "tuning.png")]) == 1


def test_garbled_table_fails(tmp_path):
    table = tmp_path / "tuning.csv"
    table.write_text("corner,wire\ntt,one\n")
    assert plot_tuning.main([str(table), "--png", str(tmp_path / "tuning.png")]) == 1
