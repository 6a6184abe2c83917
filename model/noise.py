"""Phase-noise budget by source at the output, and the integrated jitter.

This is an estimate from simulated sensitivities and device noise. ngspice devices are
silent in a transient, so every source is a noise density from .noise or from the ring's
impulse sensitivity, carried to the output through the loop's transfer functions. The
reference input is the stated assumption refin.dbc_hz, not a measurement.

With U the ring's phase (its own noise plus what vctrl sets), F the realignment factor at
the PFD and G = I_cp Z K_vco / s the forward path from PFD error to ring phase,

    U = (G F theta_ref + G theta_cp + theta_ring) / (1 + L),   L = G F / N
    theta_out = H_ref U + H_vco theta_ref

so the ring's own noise leaves through H_ref / (1 + L) and the reference through
H_ref G F / (1 + L) + H_vco. With beta = 0, F = H_ref = 1 and H_vco = 0, which is the
conventional charge-pump loop.
"""

from dataclasses import dataclass

import numpy as np

from model.blocks import ModelError
from model.loop import h_ref, h_vco

BOLTZMANN = 1.380649e-23
BAND_HZ = (10e3, 125e6)
POINTS_PER_DECADE = 400

SOURCES = ("ring", "bias", "charge pump", "filter resistor", "reference path", "reference input")


@dataclass
class Budget:
    frequency: np.ndarray
    psd: dict            # output phase noise by source, rad^2/Hz one-sided
    jitter_s: dict       # rms jitter by source over BAND_HZ
    total_s: float
    output_hz: float

    def dbc_hz(self, source=None):
        """Single-sideband phase noise in dBc/Hz, of one source or of their sum."""
        psd = sum(self.psd.values()) if source is None else self.psd[source]
        return 10 * np.log10(psd / 2)


def grid(band=BAND_HZ, points_per_decade=POINTS_PER_DECADE):
    decades = np.log10(band[1] / band[0])
    return np.geomspace(band[0], band[1], int(np.ceil(decades * points_per_decade)) + 1)


def transfers(point, frequency):
    """Output phase per unit of each kind of source, as complex arrays.

    ring:      per radian of ring phase (also the bias, as frequency noise of the ring)
    pump:      per ampere of pump current noise at vctrl
    resistor:  per volt in series with the filter's R
    reference: per radian of reference phase at the switch and the PFD
    """
    s = 2j * np.pi * frequency
    beta = point.beta
    forward = point.forward(frequency)
    factor = point.factor(frequency)
    closed = 1 / (1 + forward * factor / point.ratio)
    output = h_ref(frequency, beta, point.t_ref)
    divider = point.c1 / (point.c1 + point.c2 + s * point.r * point.c1 * point.c2)
    return {
        "ring": output * closed,
        "pump": output * forward * closed * 2 * np.pi / point.i_cp,
        "resistor": output * point.kvco / s * 2 * np.pi * divider * closed,
        "reference": output * forward * factor * closed + h_vco(frequency, beta, point.t_ref, point.ratio),
    }


def spectrum(blocks, group, frequency):
    """A group's frequency noise (Hz^2/Hz) at each frequency, by straight lines in log-log between
    its measured points. A frequency outside them is refused, because the spectrum has no rule there."""
    values = getattr(blocks, group)
    points, density = values.noise_hz, values.freq_noise
    low, high = float(np.min(frequency)), float(np.max(frequency))
    if low < points[0] * (1 - 1e-9) or high > points[-1] * (1 + 1e-9):
        raise ModelError(f"{group}.noise_hz spans {points[0]:.4g} to {points[-1]:.4g} Hz, "
                         f"short of the {low:.4g} to {high:.4g} Hz asked for")
    return np.exp(np.interp(np.log(frequency), np.log(points), np.log(density)))


def source_densities(blocks, point, frequency):
    """Each source's own noise density at its point of entry, one-sided."""
    ring = blocks.ring
    pump = blocks.cp
    f_ref = 1 / blocks.t_ref
    kelvin = blocks.temp + 273.15
    conducting = blocks.pfd.reset_s / blocks.t_ref
    return {
        "ring": (ring.h2 + spectrum(blocks, "ring", frequency)) / frequency ** 2 + ring.h3 / frequency ** 3,
        "bias": spectrum(blocks, "bias", frequency) / frequency ** 2,
        "charge pump": conducting * (pump.noise_white + pump.noise_flicker / frequency),
        "filter resistor": np.full_like(frequency, 4 * BOLTZMANN * kelvin * point.r),
        "reference path": np.full_like(frequency, (2 * np.pi * f_ref) ** 2 * blocks.refpath.jitter_white),
        "reference input": np.full_like(frequency, 2 * 10 ** (blocks.refin.dbc_hz / 10)),
    }


ENTRY = {"ring": "ring", "bias": "ring", "charge pump": "pump", "filter resistor": "resistor",
         "reference path": "reference", "reference input": "reference"}


def jitter(frequency, psd, output_hz):
    """rms jitter in seconds of a one-sided phase PSD over the frequency grid."""
    logf = np.log(frequency)
    integral = np.trapezoid(psd * frequency, logf)
    return float(np.sqrt(integral) / (2 * np.pi * output_hz))


def budget(blocks, point, frequency=None):
    """Output phase noise by source and the integrated jitter at the operating point."""
    frequency = grid() if frequency is None else np.asarray(frequency, dtype=float)
    paths = transfers(point, frequency)
    densities = source_densities(blocks, point, frequency)
    psd = {name: np.abs(paths[ENTRY[name]]) ** 2 * densities[name] for name in SOURCES}
    output_hz = point.ratio / point.t_ref
    by_source = {name: jitter(frequency, value, output_hz) for name, value in psd.items()}
    total = jitter(frequency, sum(psd.values()), output_hz)
    return Budget(frequency, psd, by_source, total, output_hz)
