Loop filter
===========

Design
------

The loop filter is a passive second-order network on vctrl. A series resistor R of 4 kΩ and the acquisition
resistor R_acq of 8 kΩ lead from vctrl to C1 of 1.5 pF, and C2 of 0.2 pF sits directly on vctrl. All four are ideal
elements scaled by rfac and cfac.

While acq is low, a transmission gate of 96 slvt fins on each side shorts R_acq, so the series resistance is R.
With acq high the gate opens and the series resistance becomes R + R_acq = 12 kΩ, which raises the damping while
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

The testbench drives vctrl with a 1 A ac current at 10 MHz and takes the series resistance from the voltage
across the R branch and the current into C1, so C2 and the probe do not enter the figure. vhold comes from the
real bias block at vsel 11. For the hold settling, vctrl starts at 2/7 vdd, hold rises at 2 ns with a 15 ps edge
through 200 Ω, and the settling time is taken to 1 % of the step to vhold (5/7 vdd), so it covers the largest step
the logic can ask for. bypass_ohm is the series resistance with acq low less 4 kΩ × rfac, which is the
on-resistance of the bypass gate.

Results
-------

Schematic, wire 1, run with ``python3 -m dectile.deck benches/lpf.sp --corner C``.

=====================  ==========  ==========  ==========
Figure                 tt          ss          ff
=====================  ==========  ==========  ==========
r_series_kohm          4.084       4.901       3.275
r_acq_kohm             12.02       14.41       9.626
acq_added_kohm         7.941       9.512       6.351
bypass_ohm             83.8        100.7       74.7
hold_settle_ns         80.9        127.0       48.6
hold_settle_acq_ns     114.6       176.0       69.8
hold_error_mv          -0.025      -0.037      -0.017
=====================  ==========  ==========  ==========

The resistances follow rfac (1.0, 1.2 and 0.8), and the bypass gate stays at about 100 Ω or less. hold_settle_ns
is the time for the largest step, from the low limit to the high limit, and is set mostly by the ladder and the
two gates of the bias mux in series with the hold gate.
