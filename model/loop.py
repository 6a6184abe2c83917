"""Small-signal loop: realignment transfer functions, loop gain, bandwidth and phase margin.

Phases are in radians of the signal named, frequencies in Hz, and z = exp(s T) with T the
reference period, so z**-1 is a delay of one period. "A Multiple-Crystal Interface PLL with
VCO Realignment to Reduce Phase Noise" (Figure 4.6.4b) writes exp(+j w T) for that delay, so
its H_ref and H_vco are the complex conjugates of h_ref and h_vco here.
"""

import math
from dataclasses import dataclass

import numpy as np

from model import plant
from model.blocks import ModelError

RATIOS = (8, 16)


def _delay(frequency, t_ref, periods=1.0):
    return np.exp(-2j * np.pi * np.asarray(frequency, dtype=float) * t_ref * periods)


def realign_factor(frequency, beta, t_ref):
    """The share of the ring's phase that the PFD sees, sampled right after each realignment.

    x_k+ = (1 - beta) x_k- and x_k- = x_k-1+ + d_k give X+ = (1 - beta) D / (z - 1 + beta),
    against X = D / (z - 1) without the switch. Their ratio is
    1 - beta / (1 - (1 - beta) z**-1) = (1 - beta)(1 - z**-1) / (1 - (1 - beta) z**-1).
    """
    return _realigned_share(_delay(frequency, t_ref), beta)


def _realigned_share(delay, beta):
    return 1 - beta / (1 - (1 - beta) * delay)


def h_ref(frequency, beta, t_ref):
    """Output phase per radian of the ring's own phase (free-running noise and control).

    Each realignment takes beta of the output's error at the reference edge and holds the
    correction for a period, which puts the correction half a period late on average.
    """
    return 1 - beta * _delay(frequency, t_ref, 0.5) / (1 - (1 - beta) * _delay(frequency, t_ref))


def h_vco(frequency, beta, t_ref, ratio):
    """Output phase per radian of the reference edge at the switch, through the corrections."""
    half_angle = np.pi * np.asarray(frequency, dtype=float) * t_ref
    hold = np.sinc(half_angle / np.pi)
    return ratio * beta * _delay(frequency, t_ref, 0.5) / (1 - (1 - beta) * _delay(frequency, t_ref)) * hold


def impedance(frequency, r, c1, c2):
    """R in series with C1, the pair in parallel with C2."""
    s = 2j * np.pi * np.asarray(frequency, dtype=float)
    return (1 + s * r * c1) / (s * (c1 + c2 + s * r * c1 * c2))


@dataclass
class Operating:
    """What sets the loop gain at one ratio and corner."""

    ratio: int
    band: int
    icp: int
    i_cp: float
    kvco: float
    beta: float
    r: float
    c1: float
    c2: float
    t_ref: float

    def forward(self, frequency):
        """Pump, filter and ring from PFD error (reference radians) to ring phase (output radians)."""
        s = 2j * np.pi * np.asarray(frequency, dtype=float)
        return self.i_cp * impedance(frequency, self.r, self.c1, self.c2) * self.kvco / s

    def factor(self, frequency):
        return realign_factor(frequency, self.beta, self.t_ref)

    def gain(self, frequency):
        """Loop gain L = I_cp Z K_vco / (N s) times the realignment factor at the PFD."""
        return self.forward(frequency) * self.factor(frequency) / self.ratio

    def sampled_gain(self, frequency):
        """The loop gain of the cycle model, exact in z for a pump pulse short against T.

        A charge q at the start of a period puts q/C + q C1/(C C2) exp(-t/tau2) on vctrl
        (C = C1 + C2, tau2 = R C1 C2 / C). The ring drifts by -(K_vco T / N) times its integral
        over each period, and the PFD sees the sum of the drifts of the periods before.
        """
        return self.sampled_gain_at(_delay(frequency, self.t_ref))

    def sampled_gain_at(self, delay):
        """sampled_gain at any delay z**-1, complex or real."""
        delay = np.asarray(delay)
        total = self.c1 + self.c2
        tau = self.r * self.c1 * self.c2 / total
        pole = math.exp(-self.t_ref / tau)
        integrals = (self.t_ref / total / (1 - delay)
                     + self.c1 * tau / (total * self.c2) * (1 - pole) / (1 - pole * delay))
        ring = self.kvco * self.t_ref / self.ratio * delay / (1 - delay)
        return self.i_cp * integrals * ring * _realigned_share(delay, self.beta)

    def closed_loop_poles(self):
        """Poles z of the cycle model's closed loop, the roots of 1 + sampled_gain = 0.

        In w = z**-1 the sampled gain is g w (T (1 - p w) + (C1 tau / C2)(1 - p)(1 - w)) over
        (1 - w)(1 - p w)(1 - (1 - beta) w), with g = I_cp K_vco T (1 - beta) / (N C) and p the
        filter pole over one period.
        """
        polynomial = np.polynomial.polynomial
        total = self.c1 + self.c2
        tau = self.r * self.c1 * self.c2 / total
        pole = math.exp(-self.t_ref / tau)
        gain = self.i_cp * self.kvco * self.t_ref * (1 - self.beta) / (self.ratio * total)
        below = polynomial.polymul(polynomial.polymul([1, -1], [1, -pole]), [1, -(1 - self.beta)])
        above = polynomial.polymul([0, gain], polynomial.polyadd(
            polynomial.polymul([self.t_ref], [1, -pole]),
            polynomial.polymul([self.c1 * tau / self.c2 * (1 - pole)], [1, -1])))
        roots = polynomial.polyroots(polynomial.polyadd(below, above))
        return 1 / roots[np.abs(roots) > 0]

    def time_constant(self):
        """Reference cycles in which the slowest pole of the closed loop decays by e."""
        slowest = float(np.max(np.abs(self.closed_loop_poles())))
        if slowest >= 1:
            raise ModelError(f"the closed loop at N = {self.ratio}, icp code {self.icp} is not stable "
                             f"(pole of magnitude {slowest:.4f})")
        return -1 / math.log(slowest)

    def phase(self, frequency):
        """Unwrapped phase of the loop gain in degrees, summed from its factors."""
        total = np.angle(impedance(frequency, self.r, self.c1, self.c2)) - np.pi / 2
        if self.beta:
            total = total + np.angle(self.factor(frequency))
        return np.degrees(total)


def operating(blocks, ratio, icp, *, realign=True, acq=False, band=None):
    """The loop at a ratio: band found for N f_ref, K_vco where that band runs at N f_ref."""
    target = ratio / blocks.t_ref
    band = plant.search_band(blocks, target) if band is None else band
    vctrl = plant.vctrl_for(blocks, band, target)
    return Operating(ratio=ratio, band=band, icp=icp, i_cp=plant.pump_current(blocks, icp),
                     kvco=float(plant.ring_gain(blocks, band, vctrl)),
                     beta=plant.beta(blocks, ratio) if realign else 0.0,
                     r=plant.series_resistance(blocks, acq), c1=float(blocks.lpf.c1),
                     c2=float(blocks.lpf.c2), t_ref=float(blocks.t_ref))


def locked_time_constant(blocks, ratio, table=None):
    """Time constant in reference cycles of the locked loop at a ratio: realignment on, acq low
    and the normal icp code of the band found, from the committed table unless one is given."""
    from model import icp

    table = icp.read() if table is None else table
    band = plant.search_band(blocks, ratio / blocks.t_ref)
    return operating(blocks, ratio, table.code(ratio, band), band=band).time_constant()


@dataclass
class Margins:
    bandwidth_hz: float
    phase_margin_deg: float


def margins(point, lowest=1e3, sampled=False):
    """Unity-gain frequency (the first crossing from below) and phase margin there.

    sampled=True takes the cycle model's exact loop gain in place of L(s).
    """
    nyquist = 0.5 / point.t_ref
    gain = point.sampled_gain if sampled else point.gain
    grid = np.geomspace(lowest, 0.999 * nyquist, 4000)
    magnitude = np.abs(gain(grid))
    if magnitude[0] <= 1:
        raise ModelError(f"loop gain is {magnitude[0]:.3g} at {lowest:g} Hz, below one")
    below = np.flatnonzero(magnitude < 1)
    if below.size == 0:
        raise ModelError(f"loop gain stays above one up to half the reference frequency ({nyquist / 1e6:.0f} MHz)")
    low, high = grid[below[0] - 1], grid[below[0]]
    for _ in range(100):
        middle = math.sqrt(low * high)
        if abs(gain(middle)) > 1:
            low = middle
        else:
            high = middle
    crossing = math.sqrt(low * high)
    if sampled:
        # the sampled gain's phase passes -180 degrees only above the crossings of interest
        return Margins(crossing, (180.0 + float(np.degrees(np.angle(gain(crossing))))) % 360.0)
    return Margins(crossing, 180.0 + float(point.phase(crossing)))


def closed_loop_error(point, frequency):
    """PFD error per radian of reference phase, F / (1 + L), for the step-response check."""
    return point.factor(frequency) / (1 + point.gain(frequency))
