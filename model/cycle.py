"""Cycle model of the loop, one step per reference period, exact for the filter between steps."""

import math
from dataclasses import dataclass, field

import numpy as np

from model import plant
from model.blocks import TRIM_CODES, ModelError

# vhold reaches vctrl through the hold gate, the bias mux and the ladder, and 10 kohm matches
# the hold settling of the lpf testbench
HOLD_OHM = 10e3

# The switch pulls an edge by beta of at most this error. The realignment bench's shift flattens
# beyond 10 to 20 ps and its window closes near 30 ps. Without the limit a ring edge far off the
# reference would be pulled the whole way, and after blanked pulses the wrong edge.
SWITCH_RANGE_S = 20e-12

SETTLED = math.log(100.0)
STEP_AFTER = 3
STEP_SIZE_S = 5e-12


@dataclass
class Controls:
    en: int = 0
    band: int = 0
    nsel: int = 16
    trim: int = plant.TRIM_MID
    icp: int = 0
    vsel: int = 0
    ra_en: int = 0
    hold: int = 0
    acq: int = 0
    cp_en: int = 0
    div_rst: int = 1


@dataclass
class Reads:
    sign: int
    win: int
    vlow: int
    vhigh: int


@dataclass
class Balance:
    vctrl: float
    error_s: float
    kick_s: float
    frequency_hz: float
    ring_error_s: float = field(repr=False)


LIMITS = {"en": 1, "band": 31, "nsel": 31, "trim": TRIM_CODES - 1, "icp": 15, "vsel": 3, "ra_en": 1,
          "hold": 1, "acq": 1, "cp_en": 1, "div_rst": 1}


def _check(controls):
    values = vars(controls)
    for name, top in LIMITS.items():
        value = values[name]
        if type(value) is int and 0 <= value <= top:
            continue
        if isinstance(value, bool) or not isinstance(value, (int, np.integer)) or not 0 <= value <= top:
            raise ModelError(f"control {name} must be a whole number from 0 to {top}, got {value!r}")


def _phi1(rate, time):
    product = rate * time
    if abs(product) < 1e-6:
        return time * (1 + product / 2 + product * product / 6)
    return math.expm1(product) / rate


def _phi2(rate, time):
    product = rate * time
    if abs(product) < 1e-4:
        return time * time * (0.5 + product / 6 + product * product / 24)
    return (math.expm1(product) - product) / (rate * rate)


class Network:
    """C2 on vctrl, R to C1, the pump current and the hold conductance, solved exactly."""

    def __init__(self, resistance, c1, c2, hold_conductance, vhold):
        self.c2 = c2
        self.vhold = vhold
        self.hold_conductance = hold_conductance
        matrix = np.array([[-(1 / resistance + hold_conductance) / c2, 1 / (resistance * c2)],
                           [1 / (resistance * c1), -1 / (resistance * c1)]])
        rates, vectors = np.linalg.eig(matrix)
        self.rates = [float(rate) for rate in rates.real]
        self.vectors = vectors.real.tolist()
        self.inverse = np.linalg.inv(vectors.real).tolist()

    def run(self, state, current, duration):
        """State (vctrl, v1) after duration with a constant pump current, and the integral of vctrl."""
        if duration <= 0:
            return state, 0.0
        drive = (current + self.hold_conductance * self.vhold) / self.c2
        inverse, vectors = self.inverse, self.vectors
        end = [0.0, 0.0]
        area = [0.0, 0.0]
        for mode, rate in enumerate(self.rates):
            modal = inverse[mode][0] * state[0] + inverse[mode][1] * state[1]
            forced = inverse[mode][0] * drive
            first = _phi1(rate, duration)
            end[mode] = math.exp(rate * duration) * modal + first * forced
            area[mode] = first * modal + _phi2(rate, duration) * forced
        vctrl = vectors[0][0] * end[0] + vectors[0][1] * end[1]
        v1 = vectors[1][0] * end[0] + vectors[1][1] * end[1]
        return (vctrl, v1), vectors[0][0] * area[0] + vectors[0][1] * area[1]


class Loop:
    """The loop around the logic, advanced one reference period per step.

    skew_s replaces the path skew at mid trim code (path.divider_s - path.replica_s), for a
    die with its own skew; the trim's offset from mid code still adds to it. error_s is NaN
    in a cycle without a comparison (PFD in reset, or the cycle that releases it). The release
    block holds the divider and the PFD in reset through the cycle after the one in which
    div_rst falls, and releases both just after the reference edge that ends it.
    frequency_scale multiplies the ring's frequency at every band and vctrl from the next
    step on, for a slow drift of the ring (temperature) that the block figures do not hold.
    """

    def __init__(self, blocks, *, seed=1, skew_s=None, vctrl=0.0, v1=None):
        self.blocks = blocks
        self.random = np.random.default_rng(seed)
        self.skew_s = skew_s
        self.vctrl = float(vctrl)
        self.v1 = float(vctrl if v1 is None else v1)
        self.time_s = 0.0
        self.cycle = 0
        self.error_s = math.nan
        self.freq_hz = 0.0
        self.ref_shift_s = 0.0
        self.frequency_scale = 1.0
        self.pulse_s = 0.0
        self._applied_shift = 0.0
        self._enabled_at = None
        self._remaining = None
        self._reset = True
        self._armed = False
        self._networks = {}
        self._drive = None

        # figures read every step
        self._period = float(blocks.t_ref)
        self._pump_offset = float(blocks.cp.offset_s)
        self._detector = (float(blocks.signdet.offset_s), float(blocks.signdet.win_s))
        self._window = (float(blocks.vwin.low_v), float(blocks.vwin.high_v))
        self._settle_tau = float(blocks.bias.settle_s) / SETTLED
        self._switch = {}
        self._skews = {}
        self._currents = {}

    # building blocks

    def skew(self, trim):
        key = (trim, self.skew_s)
        if key not in self._skews:
            value = plant.skew(self.blocks, trim)
            if self.skew_s is not None:
                value = value - plant.skew(self.blocks, plant.TRIM_MID) + self.skew_s
            self._skews[key] = value
        return self._skews[key]

    def _pump(self, icp):
        if icp not in self._currents:
            self._currents[icp] = plant.pump_current(self.blocks, icp)
        return self._currents[icp]

    def _settling(self, time):
        """Bias settling factor of the ring's current and ib_cp at a time, 0 before en."""
        if self._enabled_at is None or time < self._enabled_at:
            return 0.0
        return -math.expm1(-(time - self._enabled_at) / self._settle_tau)

    def _mean_settling(self, start, stop):
        """Mean of the settling factor over [start, stop]."""
        if self._enabled_at is None:
            return 0.0
        tau = self._settle_tau
        begin = max(start, self._enabled_at)
        if stop <= begin:
            return 0.0
        decay = tau * (math.exp(-(begin - self._enabled_at) / tau) - math.exp(-(stop - self._enabled_at) / tau))
        return ((stop - begin) - decay) / (stop - start)

    def _network(self, acq, hold, vsel):
        key = (acq, hold, vsel)
        if key not in self._networks:
            lpf = self.blocks.lpf
            conductance = 1 / HOLD_OHM if hold else 0.0
            self._networks[key] = Network(plant.series_resistance(self.blocks, acq), lpf.c1, lpf.c2,
                                          conductance, float(self.blocks.vhold.levels[vsel]))
        return self._networks[key]

    def _frequency(self, band, vctrl, settling):
        return max(plant.tuning(self.blocks, band)(vctrl), 0.0) * settling * self.frequency_scale

    # one reference period

    def step(self, controls):
        _check(controls)
        period = self._period
        start = self.time_s

        if controls.en and self._enabled_at is None:
            self._enabled_at = start
        elif not controls.en:
            self._enabled_at = None
        settling = self._settling(start)
        frequency = self._frequency(controls.band, self.vctrl, settling)

        # reference step, in the frame of the reference edges
        shift = self.ref_shift_s - self._applied_shift
        self._applied_shift = self.ref_shift_s
        if self._remaining is not None:
            self._remaining -= shift * frequency

        pulse = 0.0
        self.error_s = math.nan
        # release block: div_rst sets rst at once, a fall passes on one edge later
        counting = not controls.div_rst and not self._reset
        self._reset = bool(controls.div_rst)
        if counting and not 8 <= controls.nsel <= 16:
            raise ModelError(f"the divider counts only ratios 8 to 16, nsel is {controls.nsel}")
        if not counting:
            self._remaining = None
            reads = Reads(0, 0, 0, 0)
        elif self._remaining is None:
            # release: the first counted edge comes up to one ring period late
            self._remaining = controls.nsel + self.random.random()
            self._realign(controls, frequency)
            reads = Reads(0, 0, 0, 0)
        else:
            self._realign(controls, frequency)
            pulse = self._compare(controls, frequency)
            reads = self._decide(pulse)
            if self._drive is not None:
                pulse = self._drive(self.cycle)

        # pump and filter over the period
        network = self._network(controls.acq, controls.hold, controls.vsel)
        charge_time = 0.0
        current = 0.0
        if controls.cp_en and counting and not math.isnan(self.error_s):
            offset = pulse - self._pump_offset
            charge_time = min(abs(offset), period)
            current = math.copysign(self._pump(controls.icp) * settling, offset)
        half = period / 2
        state = (self.vctrl, self.v1)
        area = 0.0
        mark = 0.0
        falling = None
        for stop in sorted({charge_time, half, period}):
            state, part = network.run(state, current if mark < charge_time else 0.0, stop - mark)
            area += part
            mark = stop
            if stop == half:
                falling = state[0]

        # ring over the period
        mean_vctrl = area / period
        cycles = self._frequency(controls.band, mean_vctrl, 1.0) * self._mean_settling(start, start + period) * period
        if self._remaining is not None:
            self._remaining -= cycles

        # falling edge: window comparators, retimed reads, ra_en
        low, high = self._window
        reads.vlow = int(falling < low)
        reads.vhigh = int(falling > high)
        self._armed = bool(controls.ra_en)

        self.vctrl, self.v1 = float(state[0]), float(state[1])
        self.pulse_s = pulse
        self.time_s = start + period
        self.cycle += 1
        self.freq_hz = self._frequency(controls.band, self.vctrl, self._settling(self.time_s))
        return reads

    def _realign(self, controls, frequency):
        if not self._armed or frequency <= 0:
            return
        ratio = controls.nsel
        ring_period = 1 / frequency
        due = self._remaining / frequency
        nearest = due - ring_period * round(due / ring_period)
        error = min(max(nearest, -SWITCH_RANGE_S), SWITCH_RANGE_S)
        if ratio not in self._switch:
            self._switch[ratio] = (plant.beta(self.blocks, ratio), plant.kick(self.blocks, ratio))
        beta, kick = self._switch[ratio]
        self._remaining += (kick - beta * error) * frequency

    def _compare(self, controls, frequency):
        """Signed PFD pulse of this period; a tri-state PFD saturates and slips past one period."""
        period = self._period
        skew = self.skew(controls.trim)
        if frequency <= 0:
            self.error_s = period
            return period
        error = self._remaining / frequency + skew
        if error >= period:
            # the divider edge comes after the next reference edge, so up stays high all period
            self.error_s = period
            return period
        self._remaining += controls.nsel
        pulse = error
        while error <= -period:
            # the divider runs ahead by more than a period: dn stays high and extra edges pass
            pulse = -period
            self._remaining += controls.nsel
            error = self._remaining / frequency + skew
        self.error_s = pulse
        return pulse

    def _decide(self, pulse):
        offset, window = self._detector
        return Reads(int(pulse > offset), int(abs(pulse) > window), 0, 0)

    # starting states

    @classmethod
    def in_lock(cls, blocks, controls, *, vctrl=None, v1=None, error_s=None, seed=1, skew_s=None):
        """A loop running in lock with the given controls.

        The bias has settled, the divider counts, and ra_en has been high (or low) as the
        controls say. vctrl, the C1 voltage and the PFD error of the first step default to the
        balance of balance(). error_s is the error that the first step's comparison sees,
        after its realignment.
        """
        _check(controls)
        if controls.div_rst or not controls.en:
            raise ModelError("a loop in lock needs en high and div_rst low")
        point = balance(blocks, controls.nsel, controls.band, controls.trim, controls.icp,
                        ra_en=controls.ra_en, skew_s=skew_s)
        loop = cls(blocks, seed=seed, skew_s=skew_s, vctrl=point.vctrl if vctrl is None else vctrl,
                   v1=v1 if v1 is not None else (point.vctrl if vctrl is None else vctrl))
        loop._enabled_at = -1.0
        loop._reset = False
        loop._armed = bool(controls.ra_en)
        frequency = loop._frequency(controls.band, loop.vctrl, 1.0)
        error = point.error_s if error_s is None else error_s
        ring_error = error - loop.skew(controls.trim)
        if controls.ra_en:
            ring_error = before_switch(blocks, controls.nsel, ring_error)
        loop._remaining = ring_error * frequency
        loop.freq_hz = frequency
        return loop


def before_switch(blocks, ratio, after):
    """The ring's error before a realignment that leaves it at `after`."""
    beta = plant.beta(blocks, ratio)
    kick = plant.kick(blocks, ratio)
    before = (after - kick) / (1 - beta)
    if abs(before) > SWITCH_RANGE_S:
        before = after - kick + beta * math.copysign(SWITCH_RANGE_S, before)
    return before


def balance(blocks, ratio, band, trim, icp, *, ra_en=1, skew_s=None):
    """The locked loop's rest point, where the net change of vctrl per cycle is zero.

    The pump's net charge is zero at the PFD error cp.offset_s. With realignment on, the ring
    must then drift each period by exactly what the switch takes back, and kick_s is that
    jump of the ring edge at each realignment (the sawtooth that makes the reference spur).
    With realignment off the ring runs at exactly N f_ref and kick_s is zero.
    """
    plant.pump_current(blocks, icp)
    loop = Loop(blocks, skew_s=skew_s)
    error = float(blocks.cp.offset_s)
    after = error - loop.skew(trim)
    before = before_switch(blocks, ratio, after) if ra_en else after
    frequency = ratio / (blocks.t_ref + before - after)
    vctrl = plant.vctrl_for(blocks, band, frequency)
    return Balance(vctrl, error, after - before, frequency, after)


def open_loop_gain(blocks, controls, frequencies, *, cycles=400, amplitude_s=0.5e-12):
    """Loop gain of the cycle model at each frequency, with the loop broken at the pump.

    The pump is driven by a sinusoidal error about the balance while the ring, the switch
    and the PFD run as usual; the gain is minus the ring's error at the PFD over the drive,
    both fitted over the last half of the run with an offset and a drift taken out.
    """
    results = []
    start = cycles // 2
    index = np.arange(cycles)
    for frequency in np.atleast_1d(frequencies):
        loop = Loop.in_lock(blocks, controls)
        offset = blocks.cp.offset_s
        angle = 2 * np.pi * frequency * blocks.t_ref
        loop._drive = lambda cycle: offset + amplitude_s * math.cos(angle * cycle)
        errors = []
        for _ in range(cycles):
            loop.step(controls)
            errors.append(loop.error_s)
        late = index[start:]
        basis = np.column_stack([np.cos(angle * late), np.sin(angle * late), np.ones(late.size),
                                 late - late.mean(), (late - late.mean()) ** 2])
        weights = np.linalg.lstsq(basis, np.array(errors)[start:], rcond=None)[0]
        response = complex(weights[0], -weights[1])
        results.append(-response / amplitude_s)
    return np.array(results)


def step_response(blocks, ratio, band, trim, icp, *, ra_en=1, acq=0, vctrl=None, v1=None, error_s=None,
                  skew_s=None, step_s=STEP_SIZE_S, after=STEP_AFTER, cycles=10):
    """PFD error per cycle of a run whose reference steps later by step_s after `after` cycles,
    less that of the same run without the step.

    Both runs start in lock from the same state (balance() unless given). The first `after`
    values are zero.
    """
    controls = Controls(en=1, band=band, nsel=ratio, trim=trim, icp=icp, vsel=0, ra_en=ra_en, hold=0,
                        acq=acq, cp_en=1, div_rst=0)
    runs = []
    for shifted in (False, True):
        loop = Loop.in_lock(blocks, controls, vctrl=vctrl, v1=v1, error_s=error_s, skew_s=skew_s)
        errors = []
        for cycle in range(cycles):
            if shifted and cycle == after:
                loop.ref_shift_s = step_s
            loop.step(controls)
            errors.append(loop.error_s)
        runs.append(np.array(errors))
    return runs[1] - runs[0]
