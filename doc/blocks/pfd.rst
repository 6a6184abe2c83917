Phase-frequency detector
========================

Design
------

The pfd is a tri-state detector made of two dynamic flip-flops, one for ref_pfd and one
for div, with 31 transistors. The two halves are copies of each other, so both inputs see
the same gates (one 1-fin pmos and one 3-fin nmos each) and the same path to their output.

In each half a precharge node (xr, xd) is held high while the input is low. A rising input
edge discharges the output node (yr, yd) through a two-device stack, and up or dn is
asserted about 28 ps later at tt. When both output nodes are low, a pmos stack charges
node both, and clr follows it through a 44 kohm resistor. The ramp on clr turns on the
long 4-fin nmos devices that discharge both precharge nodes, and up and dn fall together.
A precharge node is restored only after its input has fallen, so an input that is still
high cannot assert its output again. Both precharge devices draw from one pmos that clr
turns off, so a precharge never fights the reset. This matters for div, which is a pulse
of about one dclk high time and often falls before the reset ends. Without it the
precharge of the div half would fight the reset whenever div has fallen first, which
stretches dn and at ff can hold it high.

The reset pulse is the time up and dn are both high at zero phase error. It must stay
between 30 and 50 ps at every corner. Gate delays alone spread by about 1.9 to 1 between
ss and ff, which does not fit that range. Most of the pulse is therefore the RC ramp on
clr, read at the threshold of the reset devices. At ss the resistor is 20 % larger, but
the threshold at 125 C is lower, so the ramp part of the pulse moves far less than the
gate part. The measured spread is 1.6 to 1.

rst is driven by div_rst. While it is high, an nmos pulls node both to about 0.5 V, which
keeps both flip-flops clear through the same reset devices and cuts the precharge. When rst falls on a reference
edge, the reference half is still high and stays clear until ref_pfd has fallen, so the
first comparison pairs the next reference edge with the first divider edge.

Each output is driven by an inverter from the output node through a transmission gate,
and its complement by two inverters. The pass gate delay equals the first inverter of the
complement path, so that up and up_b (dn and dn_b) cross close together at the charge
pump's steering pairs. The charge pump puts a 32-fin pmos gate on up and up_b and a 16-fin
nmos gate on dn and dn_b. The signdet compares the rising edges of up and dn, so those two
must see the same load: a 22-fin slvt pmos gate (Ndm) is hung on dn, and the up and dn
inverters are equal. Balancing the loads holds at every corner, which unequal inverters do
not. A change of the charge pump's steering gates needs a new dummy size.

The flip-flop nodes are dynamic and float between edges, so the circuit has no unique
operating point. Benches ramp the supply from zero and start the transient there (uic).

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
reset_ps                   39.5    49.0    31.0
delay_ps (ref_pfd to up)   28.3    34.8    23.4
up_minus_dn_ps             0.05    -0.49   0.45
width_offset_ps            -0.70   0.03    -1.13
up_b_skew_rise_ps          -0.39   0.81    -1.14
up_b_skew_fall_ps          1.00    0.95    0.96
dn_b_skew_rise_ps          -2.26   -2.45   -2.13
dn_b_skew_fall_ps          -1.48   -2.07   -1.25
up_width_plus30_ps         67.4    76.5    59.6
dn_width_plus30_ps         37.7    45.9    30.4
up_width_minus30_ps        35.5    44.0    27.8
dn_width_minus30_ps        67.3    75.7    59.8
min_clean_error_ps         1.07    0.31    1.09
rst_held_mv                0.17    0.19    0.16
release_err_ps             19.9    19.9    19.9
release_up_ps              57.6    66.8    49.7
release_dn_ps              37.8    46.2    30.5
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

The reset pulse is inside its range at every corner, with 1.0 ps to spare at ss and at
ff. dn_b leads dn by about 2 ps at every corner. Both skews of a pair enter the static
phase offset of the charge pump, which its own testbench measures with this pfd.

Release with the divider
------------------------

The testbench benches/release.sp (``python3 -m dectile.deck benches/release.sp --corner
CORNER``) holds the pfd and the divider (N = 16, clocked through the trim at mid code) in
reset with div_rst and releases both 100 ps after a reference edge. The clock into the
trim runs 5 % fast (4.2 GHz) in one trial and 5 % slow (3.8 GHz) in the other. The first
up must start at the first reference edge after the release and the first dn at the
first div edge, and their widths must differ by the lead of div over the reference.

=========================== ======= ======= =======
figure                      tt      ss      ff
=========================== ======= ======= =======
fast_lead_ps                -59.1   -272.8  -73.1
fast_first_up_ps            36.0    46.0    29.1
fast_first_dn_ps            97.9    323.9   106.7
slow_lead_ps                342.0   103.2   328.0
slow_first_up_ps            377.5   149.1   355.2
slow_first_dn_ps            37.6    45.4    30.5
=========================== ======= ======= =======

No stale up or dn appears at any corner. Each first pulse starts 21 to 36 ps after its own
edge, and the widths differ by the lead within 6 ps. The leads at ss differ from
those at tt by about one dclk period, because the trim is slower there and the release falls
in a different phase of the free-running dclk, so a different edge is the first one counted.
An earlier divider did not count the 4.2 GHz clock at ss. Each column is one run with the
present trim and divider, on the schematic with wire loads as estimated.
