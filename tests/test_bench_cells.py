import sys
import tomllib
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from dectile import deck  # noqa: E402

DECKS = {
    "refbuf": ["benches/refbuf.sp"],
    "mismatch": ["benches/mismatch/*.sp"],
    "model": ["benches/model/*.sp"],
    "loop": ["benches/model/*.sp"],
}


def bench_cells():
    config = tomllib.loads((ROOT / "signoff" / "dectile.toml").read_text())
    return {bench["name"]: set(bench.get("cell", [])) for bench in config["bench"]}


@pytest.mark.parametrize("name", sorted(DECKS))
def test_signoff_supplies_every_cell_that_a_bench_deck_includes(name):
    cells = bench_cells()[name]
    paths = [path for pattern in DECKS[name] for path in sorted(ROOT.glob(pattern))]
    assert paths
    for path in paths:
        missing = set(deck.cells_of(path)) - cells
        assert not missing, f"{path.name} includes {sorted(missing)}, which the bench {name} does not list"


def test_a_deck_with_a_cell_off_the_list_is_named(tmp_path):
    extra = tmp_path / "extra.sp"
    extra.write_text("extra\n.include ../circuits/release.sp\n.include ../circuits/pfd.sp\n")
    assert set(deck.cells_of(extra)) - {"pfd"} == {"release"}
