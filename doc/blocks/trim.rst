Trim delay (trim)
=================

Design
------

The trim is a switched-load delay between the ring's tap and the divider clock dclk. Five slvt inverters (x1 to x5)
are followed by a 4-fin driver for dclk. Each inner inverter has a 3-fin pmos and a 2-fin nmos, so it recovers
before the next edge at 4 GHz but falls slowly enough that its loads count.

The loads are slvt nmos gates (40 nm long) whose source and drain form a node y, one for each code bit. An rvt nmos
switch on the code bit ties y to vss, and the gates then load their x nodes while those are high. When the bit is
low, y is pulled to vdd through 40 kΩ × rfac, and the loads are off. The pull-up is needed because a floating y
drifts for tens of nanoseconds after a code change. Gate loads are used instead of ideal capacitors because their
charge falls at ss and rises at ff, which cancels most of the drive spread, whereas capacitors would add the cfac
spread to it.

Bit 5 is spread over all five inner nodes, so that it slows every other bit by a similar fraction, and bit 4 sits
on x4 and x5. Bits 0 to 2 sit on x1, because a load on the node ahead of another bit's node makes that bit heavier.
Loads are placed on both edges' nodes so that the dclk high time stays near half a period at every code. A first
version with loads only on the nodes that fall after a rising tap edge cut the high time to 35 ps at code 63,
which was too short for the divider.

Each closed switch draws about 17 μA through its pull-up at tt. The reference buffer holds a copy of the trim at
code 32 (trim5 high), device for device, in its divider-path replica. A change to this block must be made to that
copy as well.

The block has 30 devices and 6 resistors.

Ports
-----

============  =========  ====================================================
port          direction  function
============  =========  ====================================================
tap           in         ring tap from the vco
trim5..0      in         trim code, MSB first, the delay rises with the code
dclk          out        divider clock
vdd, vss      supply
============  =========  ====================================================

Results
-------

The testbench (benches/trim.sp) drives tap from a 4 GHz source with 15 ps edges through 200 Ω and a copy of the vco
tap inverter, which also drives the outbuf with its 20 fF root. dclk drives the divider counting by 16. The code
counts up by one every nanosecond in a single transient, and the delay from a rising tap edge to the next rising
dclk edge at half supply is taken 670 ps after each change. Each column is one run of
``python3 -m dectile.deck benches/trim.sp --corner CORNER`` on the schematic with wire loads as estimated.

=================  ======  ======  ======  =======================
figure             tt      ss      ff      budget
=================  ======  ======  ======  =======================
delay_mid_ps       112.9   134.0   101.2
step_max_ps        2.26    2.26    2.36    2.5 at ss
step_min_ps        0.52    0.47    0.04    above 0 (monotonic)
range_low_ps       57.0    60.1    58.1    50 at ff
range_high_ps      54.7    56.8    55.3    50 at ff
dclk_rise_ps       11.3    16.0    9.3
dclk_high_0_ps     121.0   120.5   121.4
dclk_high_63_ps    102.3   102.7   101.1
=================  ======  ======  ======  =======================

range_low_ps and range_high_ps are the delay at code 32 less that at code 0, and that at code 63 less that at code 32.
The smallest step at ff is 0.04 ps, from code 47 to 48 where bit 4 carries, so the code stays monotonic but that
step is nearly lost. Mismatch was not run.
