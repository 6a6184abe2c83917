Phase-frequency detector
========================

Design
------

The pfd is a tri-state detector made of two dynamic flip-flops, one for ref_pfd and one
for div, and a shared reset, with 39 transistors. The two halves are copies of each other, so
both inputs see the same gates (one 1-fin pmos and one 6-fin nmos each) and the same path to
their output.

In each half a precharge node (xr, xd) is held high while the input is low. A rising input
edge discharges the output node (yr, yd) through a two-device stack, and up or dn is
asserted about 24 ps later at tt. When both output nodes are low, a pmos stack charges
node both, and clr follows it through a 16 kohm resistor. One long 4-fin nmos (Nrs) reads
the ramp on clr against a weak 240 nm pmos and pulls rsb low, and an inverter drives rs high
with a sharp edge. rs turns on the reset devices that discharge both precharge nodes, and up
and dn fall together. A precharge node is restored only after its input has fallen, so an
input that is still high cannot assert its output again. Both precharge devices draw from
one pmos that rs turns off, so a precharge never fights the reset. This matters for div,
which is a pulse of about one dclk high time and often falls before the reset ends. Without
it the precharge of the div half would fight the reset whenever div has fallen first, which
stretches dn and at ff can hold it high.

The reset is read from the ramp by one device for both halves because the pump integrates the
widths of up and dn. With a reset device on the ramp in each half, as in the earlier design,
the two threshold offsets moved the end of up against the end of dn, and the pump's static
offset less the detector's spread by 4.4 ps (one sigma, tt) from those two devices alone.
Now an offset of Nrs moves the end of both pulses together, and the reset devices see a full
swing on their gates.

As soon as yr and yd are high again, two small nmos devices empty node both, and a pmos
restores rsb through a second pmos that rst turns off. The flip-flops are therefore armed
again a few tens of picoseconds after the reset, without waiting for clr to drain.

The reset pulse is the time up and dn are both high at zero phase error. It must stay
between 30 and 50 ps at every corner. Gate delays alone spread by about 1.9 to 1 between
ss and ff, which does not fit that range. Most of the pulse is therefore the RC ramp on
clr, read at the threshold of Nrs. Its pmos load is weak, so rsb falls close to that
threshold. At ss the resistor is 20 % larger, but the threshold at 125 C is lower, so the ramp
part of the pulse moves far less than the gate part. The measured spread is 1.53 to 1.

rst is driven by div_rst. While it is high, an nmos holds rsb low, which keeps both
flip-flops clear through the same reset devices and cuts the precharge. When rst falls on a
reference edge, the reference half is still high and stays clear until ref_pfd has fallen,
so the first comparison pairs the next reference edge with the first divider edge.

Each output is driven by an inverter from the output node through a transmission gate,
and its complement by two inverters. The pass gate delay equals the first inverter of the
complement path, so that up and up_b (dn and dn_b) cross close together at the charge
pump's steering pairs. The charge pump puts a 32-fin pmos gate on up and up_b and a 16-fin
nmos gate on dn and dn_b. The signdet compares the rising edges of up and dn, so those two
must reach it together: an 8-fin slvt pmos gate (Ndm) is hung on dn, and the up and dn
inverters are equal. Ndm is sized with the pump at rest, where the decide deck of the
mismatch bench puts the detector's flip at -0.2 ps without mismatch. A change of the charge
pump's steering gates needs a new dummy size. The output stages are twice the size of the
earlier design, which halves their share of the offsets under mismatch.

The pmos steering pair switches in the lower part of the swing of up_b and the nmos pair in
the upper part of the swing of dn, which with equal inverters left the pump 2.3 ps of static
offset at tt. The last inverter of up_b therefore has a 24-fin pmos and an 11-fin nmos, so
that up_b rises quickly at the end of the pulse and falls a little late at its start. This
brings the pump's static offset with the pfd to -0.41, 0.94 and -0.55 ps at tt, ss and ff
(Charge pump, Results) and leaves up and dn, and so the detector, as they were.

The flip-flop outputs (yr, yd) float high between a reset and the next edge, so the
circuit has no unique operating point. A bench either ramps the supply from zero and starts
the transient there (uic), or sets yr and yd high with .ic, as the signdet's testbench and
the mismatch bench's decide deck do. Without either, plain iteration finds no operating
point, because a floating yr half way down starts a reset that in turn pulls it up. The
charge pump's testbench goes straight to gmin stepping, which finds one at tt, ss and ff.

Ports
-----

======== ====== ==========================================================
port     dir    function
======== ====== ==========================================================
ref_pfd  in     reference from the refbuf replica path, rising edge active
div      in     divider output, rising edge active
rst      in     div_rst, high holds both flip-flops clear
up       out    high from the reference edge until the reset
up_b     out    complement of up, timed for the cp steering pair
dn       out    high from the divider edge until the reset
dn_b     out    complement of dn, timed for the cp steering pair
vdd, vss supply
======== ====== ==========================================================

Results
-------

All figures are from the schematic with wire = 1, from the testbench benches/pfd.sp
(``python3 -m dectile.deck benches/pfd.sp --corner CORNER``). It drives ref_pfd and div
from 250 MHz sources with 15 ps edges through 200 ohm, and loads the outputs with the
charge pump at code 10 (vctrl held at vdd/2) and the signdet. Phase errors are measured
at the pins, positive when div is late.

========================== ======= ======= =======
figure                     tt      ss      ff
========================== ======= ======= =======
reset_ps                   38.2    48.4    31.5
delay_ps (ref_pfd to up)   23.6    28.8    19.6
up_minus_dn_ps             1.45    1.80    1.30
width_offset_ps            -1.11   -1.00   -1.19
up_b_skew_rise_ps          4.22    6.62    2.79
up_b_skew_fall_ps          0.79    0.58    0.84
dn_b_skew_rise_ps          1.27    2.15    0.78
dn_b_skew_fall_ps          -0.11   -0.18   -0.06
up_width_plus30_ps         67.0    77.0    60.6
dn_width_plus30_ps         37.4    47.1    31.2
up_width_minus30_ps        36.3    46.2    30.0
dn_width_minus30_ps        68.4    78.5    62.0
min_clean_error_ps         0.31    0.31    1.08
rst_held_mv                0.15    0.19    0.13
release_err_ps             19.9    19.9    19.9
release_up_ps              57.9    67.0    51.6
release_dn_ps              37.6    47.3    31.4
CPU time (s)               90      90      88
========================== ======= ======= =======

width_offset_ps is the up width minus the dn width at zero error. An error counts as
clean when the change of the width difference from zero error follows the pin error
within half of it and both pulses reach full swing. The errors tested are 2, 1, 0.5 and
0.25 ps of each sign. Both pulses reach full swing at every tested error, because the
reset pulse is longer than any of them. Below min_clean_error_ps the width difference
departed from the error by more than half. The cause was not isolated, and the 1 ps
time step limits the resolution of a sub-picosecond width difference.

rst is held high over two reference periods and released 100 ps after a reference edge.
rst_held_mv is the highest level of up or dn while it is high. The next period carries a
20 ps error, and its up and dn widths differ by that error, so the first comparison after
the release pairs the next reference edge with the next div edge. The skew figures are the
crossing of the complement minus the crossing of the output, at the rising and at the
falling edge of the output.

The reset pulse is inside its range at every corner, with 1.6 ps to spare at ss and 1.5 ps
at ff. up_b falls 2.8 to 6.6 ps after up rises, by design of its last inverter, and rises
within 0.9 ps of the fall of up. Both skews of a pair enter the static phase offset of the
charge pump, which its own testbench measures with this pfd.

The testbench starts from a supply ramp, so the pump's trim is still far from balance
during the periods measured here, and up_minus_dn_ps and width_offset_ps include the loads
that the unsettled pump puts on up and dn. The balance of up and dn for the signdet and the
pump is therefore set and judged with the pump at rest, in the decide deck of the mismatch
bench and in the charge pump's testbench.

The figures are from one run at each corner of the present design. The design before the
shared reset gave a reset pulse of 39.5, 49.0 and 31.0 ps and a min_clean_error_ps of 1.07,
0.31 and 1.09 ps in the same testbench.

Release with the divider
------------------------

rst comes from the release block, which retimes div_rst onto ref_pfd. The release of the
pfd together with the divider is covered by the release testbench on that block's page
(Release of the divider and the pfd, Results). The shared reset holds rsb low while rst
is high and loads rst with one 2-fin nmos and one 1-fin pmos gate.
