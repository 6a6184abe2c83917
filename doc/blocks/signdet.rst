Sign detector
=============

Design
------

The signdet decides which of up and dn rose first in each reference period, and whether
the first edge led the second by more than the lock window. Both results are retimed on
the falling edge of ref_pfd and held for a whole period, so the logic reads every
decision in a fixed cycle. It has 50 transistors.

The decision is made by a mutual-exclusion element: two cross-coupled nands whose inputs
are up and dn. The first input to rise pulls its own node low and holds the other node
high. The element is symmetric, and up and dn see the same gates in every part of the
detector, so its offset is set by device matching. The arbiter devices are 4-fin slvt,
because their gain near mid-rail sets how quickly a close call resolves and their
threshold offset (15 mV at one sigma) sets the detector's own share of its offset. A close
call must resolve within the reset pulse of the pfd, since both requests fall with it.

Under mismatch most of the detector's offset comes from the pfd and not from the arbiter,
because the detector compares up and dn after the pfd's set paths and output stages. With
only the detector's devices mismatched its flip spread by 0.65 ps at tt (one sigma,
mismatch bench, with 2-fin arbiter devices and the bench's resolution of 0.75 ps), against
1.0 ps from the pfd's set path and 0.95 ps from its output stages. The pfd's devices on
those paths were doubled for that reason (Phase-frequency detector, Design).

A metastability filter passes a grant only once its arbiter node sits a threshold below
the other node. The grants set or clear a weak latch (held), which keeps the decision
after up and dn have fallen. The filter also keeps the latch state off the arbiter
nodes. Without it the gate load of the latch devices depended on the last decision, and
the arbiter favoured the last winner by more than 1 ps.

The window test samples, at a fixed delay after the first edge, whether the second edge
has arrived. The first edge is the nor of up and dn. It is delayed by a 20 kohm resistor
into the gate of an inverter with a strong pmos, whose trip point sits near vdd minus a
pmos threshold. That trip point rises at 125 C, which takes back a little of the slow
corner's delay. The delayed edge clocks a single-phase sampler whose input stage is the nand of
up and dn, so its output (wide) is high when the second edge was still missing.

Both outputs are retimed by single-phase flip-flops that take the falling edge of
ref_pfd. The sign flip-flop has an input stage. The win flip-flop has none and takes
wide directly into its second stage. This is safe because a sample taken while the
reference is low always finds the second edge missing, so wide can only rise in that
half of the period, and a rising wide does not disturb the held output. With dn leading by
about the threshold, the sample lands on the rising reference edge itself, while the second
stage is being cleared. The testbench sweeps through that case. The clock device
of each output stage sits next to the output, and the clock device of each second stage
sits on the supply side, so no charge is shared into a held node.

The retiming flip-flops and the sampler hold their state on dynamic nodes, so the
circuit has no unique operating point. Its testbench sets the pfd's flip-flop outputs high
with .ic, as after a reset, and lets the operating point solve the rest, so that the
charge pump on up and dn starts with its trim settled. The detector's dynamic nodes take
their state in the first period, which is not measured.

Ports
-----

======== ====== ==========================================================
port     dir    function
======== ====== ==========================================================
up       in     from the pfd
dn       in     from the pfd
ref_pfd  in     reference clock, the falling edge retimes both outputs
sign     out    1 when up rose first (the reference led), valid after the falling edge
win      out    1 when the first edge led by more than the window threshold
vdd, vss supply
======== ====== ==========================================================

Results
-------

All figures are from the schematic with wire = 1, from the testbench benches/signdet.sp
(``python3 -m dectile.deck benches/signdet.sp --corner CORNER``). The detector is driven
through the real pfd, whose outputs also carry the charge pump at code 10. ref_pfd and
div come from 250 MHz sources with 15 ps edges through 200 ohm, and div moves by a set
phase error in each of 54 periods. Errors are measured at the pfd pins, positive when div
is late. The first ten periods carry -10, -3, -1, -0.5, +0.5, +1, +3, +10, +30 and -30 ps.
Then the error sweeps from -1.5 to +1.5 ps and back in steps of 0.25 ps (0.5 ps at the
ends), and from 12 to 32 ps of either sign in steps of 2 ps.

=================== ======= ======= =======
figure              tt      ss      ff
=================== ======= ======= =======
offset_ps           -0.42   -0.17   -0.48
sign_hysteresis_ps  -0.04   -0.04   0.05
win_threshold_up_ps 23      29      16.9
win_threshold_dn_ps 21      27      17.1
sign_valid_ps       23.2    31.9    17.6
win_valid_ps        22.8    31.8    17.1
decision_errors     0       0       0
sign_hold_errors    0       0       0
win_hold_errors     0       0       0
CPU time (s)        246     253     252
=================== ======= ======= =======

offset_ps is the mean of the flip points of the rising and the falling sweep, each taken
halfway between the last period with the old sign and the first with the new one.
sign_hysteresis_ps is their difference. The window thresholds are taken the same way,
with a resolution of 1 ps. A valid time is the largest delay from the falling edge of
ref_pfd to the output reaching 90 % (or 10 %) of the supply, over all periods in which it
changed. A hold error is a period in which the output moved by more than a quarter of
the supply between 150 ps after one falling edge and 50 ps before the next. A decision
error is a wrong win on one of the first ten periods, or a wrong sign where the error
reaches the 2 ps offset limit. The 3-sigma offset under mismatch is left to the mismatch
bench.

The window threshold meets the 20 to 25 ps lock window at tt only. It is 27 to 29 ps at ss
and 17 ps at ff, because most of the delay is still set by gates, which spread by about
1.7 to 1 between these corners. The window would need a spread under 1.25 to 1.

Under mismatch the mismatch bench gives a flip of 0.02, 0.23 and -0.11 ps mean and 1.01,
1.35 and 0.72 ps one sigma at tt, ss and ff, so 3.03, 4.27 and 2.27 ps at |mean| + 3 sigma
against the 2 ps budget (Charge pump, Under mismatch). The earlier design gave 5.85, 8.50
and 9.87 ps, of which -2.1 to -2.9 ps was the mean, from up reaching the detector ahead of
dn with the pump at rest. The pfd's dummy gate on dn now balances them there.

The figures are from one run at each corner on the circuits of commit bc9f60a, started with the
pump settled. From the earlier supply ramp the pump's trim took over 100 ns to settle, and the
loads it put on up and dn moved up about 2.7 ps ahead of dn in the first periods. That
testbench aborted at tt and ff (no flip inside the falling sweep), and with the present
design it read no win at +30 ps at ss among the first ten periods, against a threshold of
29 ps in the sweep.
