import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent

# deck.main with the ngspice run replaced by a child that burns a known CPU time, in a fresh
# interpreter so that no earlier child of the test session counts
SCRIPT = """
import subprocess, sys
from pathlib import Path
sys.path.insert(0, {root!r})
from dectile import deck, spice

def run(text, folder, name="run"):
    if {fail!r}:
        raise spice.SimulationError("deck.sp: timestep too small")
    busy = "import time\\nwhile time.process_time() < {seconds!r}: pass"
    subprocess.run([sys.executable, "-c", busy], check=True)
    return spice.Result("", {{"delay_ps": 12.5}}, Path(folder))

spice.run = run
sys.exit(deck.main([{deck!r}, "--corner", "tt", "--out", {out!r}]))
"""


def run_deck(tmp_path, seconds=0.5, fail=False):
    script = SCRIPT.format(root=str(ROOT), seconds=seconds, fail=fail, deck=str(ROOT / "benches" / "lpf.sp"),
                           out=str(tmp_path))
    return subprocess.run([sys.executable, "-c", script], capture_output=True, text=True, timeout=120)


def figures(text):
    values = {}
    for line in text.splitlines():
        name, _, value = line.partition(" = ")
        values[name] = float(value)
    return values


def test_deck_prints_the_cpu_time_of_its_run(tmp_path):
    process = run_deck(tmp_path, seconds=0.5)
    assert process.returncode == 0, process.stderr
    printed = figures(process.stdout)
    assert printed["delay_ps"] == 12.5
    assert 0.45 <= printed["cpu_s"] <= 0.8
    assert process.stdout.splitlines()[-1].startswith("cpu_s = ")


def test_deck_cpu_time_follows_the_run(tmp_path):
    short = figures(run_deck(tmp_path / "short", seconds=0.3).stdout)["cpu_s"]
    long = figures(run_deck(tmp_path / "long", seconds=0.9).stdout)["cpu_s"]
    assert 2.3 <= long / short <= 3.5


def test_failed_deck_exits_non_zero_without_figures(tmp_path):
    process = run_deck(tmp_path, fail=True)
    assert process.returncode == 1
    assert "timestep too small" in process.stderr
    assert "cpu_s" not in process.stdout
