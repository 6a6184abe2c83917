import copy
import json
import math
from pathlib import Path

import pytest

from model import Blocks, ModelError

CASE = Path(__file__).parent / "cases" / "model_blocks_tt.json"


@pytest.fixture
def data():
    return json.loads(CASE.read_text())


def test_loads_every_figure(data):
    blocks = Blocks.load(CASE)
    assert blocks.corner == "tt"
    assert blocks.t_ref == 4e-9
    assert blocks.ring.f_low.shape == (32,)
    assert blocks.realign.n16.beta == 0.64
    assert blocks["cp.i_cp"][3] == data["cp"]["i_cp"][3]
    assert blocks.ring.curves[1].band == data["ring"]["curves"][1]["band"]


def test_dotted_names_read_the_same(data):
    flat = {"corner": "tt"}
    for group in ("ring", "bias", "cp", "pfd", "lpf", "path", "signdet", "vwin", "vhold", "refpath", "refin"):
        for key, value in data[group].items():
            flat[f"{group}.{key}"] = value
    for key in ("vdd", "temp", "t_ref", "wire"):
        flat[key] = data[key]
    for ratio in ("n16", "n8"):
        for key, value in data["realign"][ratio].items():
            flat[f"realign.{ratio}.{key}"] = value
    flat["realign.beta_wire2"] = data["realign"]["beta_wire2"]
    assert Blocks.from_dict(flat).to_dict() == Blocks.from_dict(data).to_dict()


def test_round_trip(data):
    blocks = Blocks.from_dict(data)
    assert Blocks.from_dict(blocks.to_dict()).to_dict() == blocks.to_dict()


@pytest.mark.parametrize("path", ["cp.offset_s", "ring.h2", "realign.n8.kick_s", "refin.dbc_hz", "lpf.c2",
                                  "ring.curves", "ring.isf_rms", "corner", "bias.freq_noise", "bias.noise_hz",
                                  "ring.noise_hz"])
def test_missing_figure_is_named(data, path):
    *groups, leaf = path.split(".")
    node = data
    for group in groups:
        node = node[group]
    del node[leaf]
    with pytest.raises(ModelError, match=rf"^{path.replace('.', r'[.]')} is missing"):
        Blocks.from_dict(data)


@pytest.mark.parametrize("value", ["0.64", None, math.nan, math.inf, True, [0.64]])
def test_garbled_number_is_named(data, value):
    data["realign"]["n16"]["beta"] = value
    with pytest.raises(ModelError, match=r"realign[.]n16[.]beta must be"):
        Blocks.from_dict(data)


def test_garbled_list_entry_is_named(data):
    data["ring"]["f_high"][31] = "fast"
    with pytest.raises(ModelError, match=r"ring[.]f_high\[31\] must be a number"):
        Blocks.from_dict(data)


def test_short_list_is_named(data):
    data["path"]["trim_s"] = data["path"]["trim_s"][:127]
    with pytest.raises(ModelError, match=r"path[.]trim_s holds 127 values, 128 expected"):
        Blocks.from_dict(data)


def test_number_in_place_of_a_list_is_named(data):
    data["vhold"]["levels"] = 0.35
    with pytest.raises(ModelError, match=r"vhold[.]levels must be a list of 4 numbers"):
        Blocks.from_dict(data)


def test_garbled_curve_is_named(data):
    data["ring"]["curves"][1]["freq"][2] = math.nan
    with pytest.raises(ModelError, match=r"ring[.]curves\[1\][.]freq\[2\] must be finite"):
        Blocks.from_dict(data)
    del data["ring"]["curves"][1]["freq"]
    with pytest.raises(ModelError, match=r"ring[.]curves\[1\][.]freq is missing"):
        Blocks.from_dict(data)


def test_signs_and_shapes_are_checked(data):
    bad = copy.deepcopy(data)
    bad["cp"]["i_cp"][0] = -1e-6
    with pytest.raises(ModelError, match=r"cp[.]i_cp\[0\] must be positive"):
        Blocks.from_dict(bad)
    bad = copy.deepcopy(data)
    bad["realign"]["n8"]["band"] = 4.5
    with pytest.raises(ModelError, match=r"realign[.]n8[.]band must be a whole number"):
        Blocks.from_dict(bad)
    bad = copy.deepcopy(data)
    bad["ring"]["f_high"][7] = bad["ring"]["f_low"][7]
    with pytest.raises(ModelError, match=r"ring[.]f_high\[7\] must lie above ring[.]f_low\[7\]"):
        Blocks.from_dict(bad)
    bad = copy.deepcopy(data)
    bad["corner"] = "nokit"
    with pytest.raises(ModelError, match="corner must be one of"):
        Blocks.from_dict(bad)


def test_spectra_are_read_with_their_frequencies(data):
    blocks = Blocks.from_dict(data)
    assert blocks.bias.noise_hz.tolist() == data["bias"]["noise_hz"]
    assert blocks.bias.freq_noise[3] == data["bias"]["freq_noise"][3]
    assert blocks.ring.freq_noise.shape == blocks.ring.noise_hz.shape


@pytest.mark.parametrize("change, message", [
    (lambda bias: bias["freq_noise"].__setitem__(2, "loud"), r"bias[.]freq_noise\[2\] must be a number"),
    (lambda bias: bias["freq_noise"].__setitem__(4, 0.0), r"bias[.]freq_noise\[4\] must be positive"),
    (lambda bias: bias["freq_noise"].pop(), r"bias[.]freq_noise holds 5 values but bias[.]noise_hz 6"),
    (lambda bias: bias["noise_hz"].reverse(), r"bias[.]noise_hz\[1\] must lie above bias[.]noise_hz\[0\]"),
    (lambda bias: bias.__setitem__("noise_hz", [1e4]), r"bias[.]noise_hz holds 1 values, at least 2 expected"),
    (lambda bias: bias.__setitem__("freq_noise", 3e4), r"bias[.]freq_noise must be a list of at least 2"),
])
def test_garbled_spectrum_is_named(data, change, message):
    change(data["bias"])
    with pytest.raises(ModelError, match=message):
        Blocks.from_dict(data)


def test_unknown_figure_is_refused(data):
    data["cp"]["offset"] = 1e-12
    with pytest.raises(ModelError, match=r"unknown figure cp[.]offset$"):
        Blocks.from_dict(data)


def test_figure_given_twice_is_refused(data):
    data["cp.offset_s"] = 1e-12
    with pytest.raises(ModelError, match=r"cp[.]offset_s is given twice"):
        Blocks.from_dict(data)


def test_file_errors_name_the_file(tmp_path):
    with pytest.raises(ModelError, match="missing.json cannot be read"):
        Blocks.load(tmp_path / "missing.json")
    broken = tmp_path / "broken.json"
    broken.write_text('{"corner": "tt",')
    with pytest.raises(ModelError, match="broken.json are not JSON"):
        Blocks.load(broken)


def test_figures_are_read_only(data):
    blocks = Blocks.from_dict(data)
    with pytest.raises(ValueError):
        blocks.ring.f_low[0] = 1.0
    with pytest.raises(AttributeError):
        blocks.lpf.r = 1.0
