Loop filter
===========

Design
------

The loop filter is a passive second-order network on vctrl. A series resistor R of 2 kΩ and the acquisition
resistor R_acq of 50 kΩ lead from vctrl to C1 of 0.5 pF, and C2 of 10 fF sits directly on vctrl. All four are ideal
elements scaled by rfac and cfac.

The values come from the loop model (doc/model.rst). With realignment on, the PFD sees (1 - β) of the ring's error,
and the loop crosses unity where I_cp K_vco T (1 - β) / (N β (C1 + C2)) is about 2π times the bandwidth. At the
5.5 MHz target this asks for about 270 μA per pF, so C1 is small enough that the pump's present range (13 to
200 μA) reaches the target at every corner and ratio. Below the realignment corner near 40 MHz that loop behaves as
a first-order loop with about 84° of margin, so R serves it only as part of the ripple path and is kept small for
its noise.

Without realignment the same capacitors give a conventional third-order loop, whose phase margin cannot exceed
atan((b - 1) / (2 sqrt(b))) with b = 1 + C1 / C2, where C2 is the whole capacitance on vctrl. vwin's two inputs add
about 54 fF at tt below 16 MHz, where that loop crosses, so C2 is only 10 fF and the node holds 66 fF in all (the
model bench's filter job at tt, schematic, wire 1), which allows about 53°. R_acq places the zero so that the
acquisition codes of the icp table damp that loop to 0.7 or more with at least 45° in the sampled loop at every
corner and ratio. Above 16 MHz vwin's inputs sit behind 200 kΩ, and a pump pulse lands on about 12 fF and decays
through R within about 25 ps. The ring follows the integral of vctrl, which for a given charge depends on R and C1
and not on C2, so the smaller C2 does not enlarge the ripple's effect on the ring's phase to first order. The
transistor loop has not been run with these values.

While acq is low, a transmission gate of 96 slvt fins on each side shorts R_acq, so the series resistance is R.
With acq high the gate opens and the series resistance becomes R + R_acq = 52 kΩ, which raises the damping while
the loop acquires with realignment off (the design review, R7). The gate must stay small against R at every vctrl
and corner, which is why it is wide and uses slvt devices. Its own inverter makes acq_b.

When hold is high, a transmission gate of 16 rvt fins on each side connects vctrl to vhold from the bias block.
The gate uses rvt devices to keep its leakage into vctrl small while hold is low, because any leakage there must
be cancelled by the charge pump and shows as phase offset. The gate has its own inverter for hold_b.

The block has 8 devices.

Ports
-----

========  =========  ==========================================================
Port      Direction  Function
========  =========  ==========================================================
vctrl     inout      control voltage, driven by the charge pump
vhold     in         hold voltage from the bias block
hold      in         high connects vctrl to vhold
acq       in         high adds R_acq in series with R
vdd, vss  supply     0.7 V supply and ground
========  =========  ==========================================================

Verification
------------

The testbench drives vctrl with a 1 A ac current at 50 MHz. C1 and C2 follow from the balance of that current
between vctrl and the node of C1, and the series resistance from the voltage across the R branch over the current
into C1, with acq low and then high. The figures are therefore those of the filter seen at vctrl, with the gates'
own capacitance included (10 to 14 fF on C1), and they correspond to the loop model's block figures lpf.r,
lpf.r_acq (acq_added), lpf.c1 and lpf.c2. vhold comes from the real bias block at vsel 11. For the hold settling, vctrl
starts at 2/7 vdd, hold rises at 2 ns with a 15 ps edge through 200 Ω, and the settling time is taken to 1 % of the
step to vhold (5/7 vdd), so it covers the largest step the logic can ask for. bypass_ohm is the series resistance
with acq low less 2 kΩ × rfac, which is the on-resistance of the bypass gate.

Results
-------

Schematic, wire 1, run with ``python3 -m dectile.deck benches/lpf.sp --corner C``.

=====================  ==========  ==========  ==========
Figure                 tt          ss          ff
=====================  ==========  ==========  ==========
r_series_kohm          2.050       2.472       1.634
r_acq_kohm             51.05       61.19       40.45
acq_added_kohm         49.00       58.72       38.82
bypass_ohm             50.4        71.6        34.3
c1_pf                  0.5118      0.6103      0.4140
c2_ff                  9.40        11.74       6.70
hold_settle_ns         22.4        35.3        13.5
hold_settle_acq_ns     78.2        118.6       48.2
hold_error_mv          -0.025      -0.037      -0.017
CPU time (s)           54          73          77
=====================  ==========  ==========  ==========

The resistances and capacitances follow rfac and cfac (1.0, 1.2 and 0.8), and the bypass gate stays under 100 Ω.
hold_settle_ns is the time for the largest step, from the low limit to the high limit, and is set mostly by the
ladder and the two gates of the bias mux in series with the hold gate. With acq high C1 charges through R_acq, so
the settling takes about three and a half times as long.
