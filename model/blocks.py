"""Block figures of one corner, as the model bench measures them."""

import json
import math
from pathlib import Path
from types import MappingProxyType

import numpy as np

CORNER_NAMES = ("tt", "ss", "ff")
BANDS = 32
CODES = 16
TRIM_CODES = 128
VSEL_LEVELS = 4
CURVE_POINTS = 3

# a spectrum: frequencies and densities of one length, at least this many points
SWEEP = "sweep"
SWEEP_POINTS = 2

# shape of every figure: None for a number, an int for a list of that length, SWEEP for a spectrum
SCHEMA = {
    "vdd": None,
    "temp": None,
    "t_ref": None,
    "wire": None,
    "ring.vctrl_low": None,
    "ring.vctrl_high": None,
    "ring.f_low": BANDS,
    "ring.f_high": BANDS,
    "ring.h2": None,
    "ring.h3": None,
    "ring.noise_hz": SWEEP,
    "ring.freq_noise": SWEEP,
    "bias.noise_hz": SWEEP,
    "bias.freq_noise": SWEEP,
    "bias.settle_s": None,
    "realign.n16.beta": None,
    "realign.n16.kick_s": None,
    "realign.n16.band": None,
    "realign.n8.beta": None,
    "realign.n8.kick_s": None,
    "realign.n8.band": None,
    "realign.beta_wire2": None,
    "cp.i_cp": CODES,
    "cp.offset_s": None,
    "cp.noise_white": None,
    "cp.noise_flicker": None,
    "pfd.reset_s": None,
    "lpf.r": None,
    "lpf.r_acq": None,
    "lpf.c1": None,
    "lpf.c2": None,
    "path.replica_s": None,
    "path.divider_s": None,
    "path.trim_s": TRIM_CODES,
    "signdet.offset_s": None,
    "signdet.win_s": None,
    "vwin.low_v": None,
    "vwin.high_v": None,
    "vhold.levels": VSEL_LEVELS,
    "refpath.jitter_white": None,
    "refin.dbc_hz": None,
}

# figures with their own checks: the corner name, the curves and the ISF summary
SPECIAL = ("corner", "ring.curves", "ring.isf_rms")

# each spectrum's densities and the frequencies they belong to
SPECTRA = {"ring.freq_noise": "ring.noise_hz", "bias.freq_noise": "bias.noise_hz"}

WHOLE = ("wire", "realign.n16.band", "realign.n8.band")
POSITIVE = ("vdd", "t_ref", "wire", "ring.f_low", "ring.f_high", "bias.settle_s", "cp.i_cp",
            "pfd.reset_s", "lpf.r", "lpf.c1", "lpf.c2", "ring.noise_hz", "ring.freq_noise",
            "bias.noise_hz", "bias.freq_noise")
NOT_NEGATIVE = ("ring.h2", "ring.h3", "cp.noise_white", "cp.noise_flicker", "refpath.jitter_white", "lpf.r_acq")


class ModelError(ValueError):
    pass


def _flatten(data, prefix=""):
    """Nested mappings to dotted names; lists and the curve records stay whole."""
    if not isinstance(data, dict):
        raise ModelError(f"{prefix.rstrip('.') or 'block figures'} must be a mapping, "
                         f"got {type(data).__name__}")
    flat = {}
    for key, value in data.items():
        if not isinstance(key, str):
            raise ModelError(f"{prefix}{key!r} is not a figure name")
        name = prefix + key
        if isinstance(value, dict) and name not in SPECIAL:
            for inner, inner_value in _flatten(value, name + ".").items():
                if inner in flat:
                    raise ModelError(f"{inner} is given twice")
                flat[inner] = inner_value
        else:
            if name in flat:
                raise ModelError(f"{name} is given twice")
            flat[name] = value
    return flat


def _number(name, value):
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        raise ModelError(f"{name} must be a number, got {value!r}")
    number = float(value)
    if not math.isfinite(number):
        raise ModelError(f"{name} must be finite, got {value!r}")
    return number


def _numbers(name, value, length):
    if not isinstance(value, (list, tuple)):
        raise ModelError(f"{name} must be a list of {length} numbers, got {type(value).__name__}")
    if len(value) != length:
        raise ModelError(f"{name} holds {len(value)} values, {length} expected")
    return np.array([_number(f"{name}[{index}]", item) for index, item in enumerate(value)])


def _sweep(name, value):
    if not isinstance(value, (list, tuple)):
        raise ModelError(f"{name} must be a list of at least {SWEEP_POINTS} numbers, got {type(value).__name__}")
    if len(value) < SWEEP_POINTS:
        raise ModelError(f"{name} holds {len(value)} values, at least {SWEEP_POINTS} expected")
    return np.array([_number(f"{name}[{index}]", item) for index, item in enumerate(value)])


def _check_spectra(figures):
    """Each spectrum as long as its frequencies, which must rise from point to point."""
    for density, frequency in SPECTRA.items():
        if density not in figures or frequency not in figures:
            continue
        if figures[density].size != figures[frequency].size:
            raise ModelError(f"{density} holds {figures[density].size} values but {frequency} "
                             f"{figures[frequency].size}")
        if np.any(np.diff(figures[frequency]) <= 0):
            index = int(np.argmax(np.diff(figures[frequency]) <= 0)) + 1
            raise ModelError(f"{frequency}[{index}] must lie above {frequency}[{index - 1}]")


def _check_sign(name, value):
    values = np.atleast_1d(value)
    if name in POSITIVE and np.any(values <= 0):
        index = int(np.argmax(values <= 0))
        where = f"{name}[{index}]" if np.ndim(value) else name
        raise ModelError(f"{where} must be positive, got {values[index]!r}")
    if name in NOT_NEGATIVE and np.any(values < 0):
        index = int(np.argmax(values < 0))
        where = f"{name}[{index}]" if np.ndim(value) else name
        raise ModelError(f"{where} must not be negative, got {values[index]!r}")
    if name in WHOLE and np.any(values != np.round(values)):
        raise ModelError(f"{name} must be a whole number, got {value!r}")


def read_figures(data, names):
    """The named figures from a nested or dotted mapping, checked against SCHEMA."""
    flat = _flatten(data)
    figures = {}
    for name in names:
        if name not in flat:
            raise ModelError(f"{name} is missing")
        length = SCHEMA[name]
        if length is None:
            value = _number(name, flat[name])
        elif length == SWEEP:
            value = _sweep(name, flat[name])
        else:
            value = _numbers(name, flat[name], length)
        _check_sign(name, value)
        figures[name] = int(value) if name in WHOLE else value
    _check_spectra(figures)
    return figures, flat


class Curve:
    """Frequency of one band at a few control voltages."""

    def __init__(self, name, record):
        if not isinstance(record, dict):
            raise ModelError(f"{name} must be a mapping with band, vctrl and freq")
        for key in ("band", "vctrl", "freq"):
            if key not in record:
                raise ModelError(f"{name}.{key} is missing")
        band = _number(f"{name}.band", record["band"])
        if band != round(band) or not 0 <= band < BANDS:
            raise ModelError(f"{name}.band must be a band code from 0 to {BANDS - 1}, got {record['band']!r}")
        self.band = int(band)
        self.vctrl = _numbers(f"{name}.vctrl", record["vctrl"], CURVE_POINTS)
        self.freq = _numbers(f"{name}.freq", record["freq"], CURVE_POINTS)
        if np.any(np.diff(self.vctrl) <= 0):
            raise ModelError(f"{name}.vctrl must rise from point to point")
        if np.any(self.freq <= 0):
            raise ModelError(f"{name}.freq must be positive")

    def as_dict(self):
        return {"band": self.band, "vctrl": self.vctrl.tolist(), "freq": self.freq.tolist()}


def _curves(value):
    name = "ring.curves"
    if not isinstance(value, (list, tuple)) or not value:
        raise ModelError(f"{name} must be a non-empty list of band curves")
    curves = [Curve(f"{name}[{index}]", record) for index, record in enumerate(value)]
    bands = [curve.band for curve in curves]
    if len(set(bands)) != len(bands):
        raise ModelError(f"{name} gives band {max(bands, key=bands.count)} twice")
    return tuple(curves)


def _isf(value):
    """The ISF summary is reported only: a number, a list of numbers or a mapping of them."""
    name = "ring.isf_rms"
    if isinstance(value, dict):
        if not value:
            raise ModelError(f"{name} is an empty mapping")
        return MappingProxyType({str(key): _number(f"{name}.{key}", item) for key, item in value.items()})
    if isinstance(value, (list, tuple)):
        if not value:
            raise ModelError(f"{name} is an empty list")
        return tuple(_number(f"{name}[{index}]", item) for index, item in enumerate(value))
    return _number(name, value)


class Group:
    """Read-only attribute access to one group of figures (blocks.ring.f_low)."""

    def __init__(self, values):
        object.__setattr__(self, "_values", values)

    def __getattr__(self, name):
        try:
            return self._values[name]
        except KeyError:
            raise AttributeError(name) from None

    def __setattr__(self, name, value):
        raise AttributeError("block figures are read-only")

    def __repr__(self):
        return f"Group({', '.join(self._values)})"


def _nest(figures):
    tree = {}
    for name, value in figures.items():
        *path, leaf = name.split(".")
        node = tree
        for part in path:
            node = node.setdefault(part, {})
        node[leaf] = value

    def wrap(node):
        return Group({key: wrap(value) if isinstance(value, dict) else value for key, value in node.items()})
    return wrap(tree)


class Blocks:
    """Block figures of one corner (SI units), every one required and checked.

    Figures are read as attributes (blocks.ring.f_low, blocks.realign.n16.beta) or by dotted
    name (blocks["cp.i_cp"]). lpf.r is the series resistance with acq low and lpf.r_acq the
    resistance that acq adds to it, so the series resistance with acq high is r + r_acq.
    Top-level keys that begin with an underscore are notes and are not read.
    """

    def __init__(self, figures, curves, isf, corner, source=None):
        self._figures = figures
        self._tree = _nest({**figures, "ring.curves": curves, "ring.isf_rms": isf})
        self.corner = corner
        self.source = source
        for value in figures.values():
            if isinstance(value, np.ndarray):
                value.setflags(write=False)

    @classmethod
    def from_dict(cls, data, source=None):
        figures, flat = read_figures(data, SCHEMA)
        for name in SPECIAL:
            if name not in flat:
                raise ModelError(f"{name} is missing")
        corner = flat["corner"]
        if not isinstance(corner, str) or corner not in CORNER_NAMES:
            raise ModelError(f"corner must be one of {', '.join(CORNER_NAMES)}, got {corner!r}")
        unknown = sorted(name for name in set(flat) - set(SCHEMA) - set(SPECIAL) if not name.startswith("_"))
        if unknown:
            raise ModelError(f"unknown figure {unknown[0]}")

        for name in ("realign.n16.band", "realign.n8.band"):
            if not 0 <= figures[name] < BANDS:
                raise ModelError(f"{name} must be a band code from 0 to {BANDS - 1}, got {figures[name]:g}")
        if figures["ring.vctrl_high"] <= figures["ring.vctrl_low"]:
            raise ModelError("ring.vctrl_high must lie above ring.vctrl_low")
        if figures["vwin.high_v"] <= figures["vwin.low_v"]:
            raise ModelError("vwin.high_v must lie above vwin.low_v")
        span = figures["ring.f_high"] - figures["ring.f_low"]
        if np.any(span <= 0):
            band = int(np.argmax(span <= 0))
            raise ModelError(f"ring.f_high[{band}] must lie above ring.f_low[{band}]")
        return cls(figures, _curves(flat["ring.curves"]), _isf(flat["ring.isf_rms"]), corner, source)

    @classmethod
    def subset(cls, data, names, source=None):
        """Only the named figures, each checked as in from_dict, and ring.curves where given."""
        names = list(names)
        figures, flat = read_figures(data, [name for name in names if name in SCHEMA])
        curves = _curves(flat["ring.curves"]) if "ring.curves" in flat else ()
        corner = flat.get("corner")
        if not isinstance(corner, str) or corner not in CORNER_NAMES:
            raise ModelError(f"corner must be one of {', '.join(CORNER_NAMES)}, got {corner!r}")
        return cls(figures, curves, None, corner, source)

    @classmethod
    def load(cls, path, names=None):
        path = Path(path)
        try:
            text = path.read_text()
        except OSError as error:
            raise ModelError(f"block figures {path} cannot be read ({error.strerror})") from None
        try:
            data = json.loads(text)
        except json.JSONDecodeError as error:
            raise ModelError(f"block figures {path} are not JSON ({error})") from None
        if names is not None:
            return cls.subset(data, names, source=str(path))
        return cls.from_dict(data, source=str(path))

    def __getattr__(self, name):
        if name.startswith("_"):
            raise AttributeError(name)
        return getattr(self._tree, name)

    def __getitem__(self, name):
        node = self._tree
        for part in name.split("."):
            node = getattr(node, part)
        return node

    def to_dict(self):
        """The figures as a nested mapping that from_dict reads back."""
        data = {"corner": self.corner}
        for name, value in self._figures.items():
            *path, leaf = name.split(".")
            node = data
            for part in path:
                node = node.setdefault(part, {})
            node[leaf] = value.tolist() if isinstance(value, np.ndarray) else value
        data["ring"]["curves"] = [curve.as_dict() for curve in self.ring.curves]
        isf = self.ring.isf_rms
        data["ring"]["isf_rms"] = dict(isf) if isinstance(isf, MappingProxyType) else (
            list(isf) if isinstance(isf, tuple) else isf)
        return data

    def replaced(self, **changes):
        """A copy with some figures changed, given by dotted name with '.' written as '__'."""
        data = self.to_dict()
        for key, value in changes.items():
            *path, leaf = key.split("__")
            node = data
            for part in path:
                node = node[part]
            if leaf not in node:
                raise ModelError(f"{'.'.join(path + [leaf])} is not a block figure")
            node[leaf] = value.tolist() if isinstance(value, np.ndarray) else value
        return Blocks.from_dict(data, source=self.source)
