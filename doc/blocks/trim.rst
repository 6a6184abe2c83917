Trim delay (trim)
=================

Design
------

The trim is a switched-load delay between the ring's tap and the divider clock dclk. It moves the divider path
against the reference buffer's replica until the realignment kick vanishes. The kick is β/(1-β) times the path
skew, and β reaches 0.70 at N = 8, so one code may move the skew by at most 0.43 ps if it is to move the kick by at
most 1 ps. The code has seven bits (0 to 127) and mid code is 64. The range on each side of mid code must be at
least 22 ps, which covers the mean and 3σ of the untrimmed skew with margin (see Mismatch below).

An input inverter (3 pmos and 2 nmos fins) keeps the load on tap small. Four inverters of 8 pmos and 7 nmos fins
drive the nodes x2 to x5, which carry the loads, and a 4-fin inverter drives dclk. The drive of the four loaded
nodes sets the step.

The loads are slvt nmos gates 40 nm long. The source and drain of every load device form its cell's node y, and an
inverter on the cell's code line drives y. When the bit is high, y is pulled to vss and the gates load their nodes.
When it is low, y sits at vdd and the loads are off. Gate loads are used instead of ideal capacitors because their
charge falls at ss and rises at ff, which cancels most of the drive spread. Loads of 40 nm track the drive better
than loads of 20 nm, whose step was about 11 % larger at ss than at tt against 7 % for 40 nm.

Every cell loads x2 to x5 alike, with one fin on each node for each code step, so a cell's weight follows its fin
count. The five lower bits are binary cells of 1 to 16 fins a node. The two upper bits are decoded into three unary
cells of 32 fins a node, which are switched on from codes 32, 64 and 96 (u1 by trim6 or trim5 through a nand of the
inverted bits, u2 by trim6, u3 by trim6 and trim5 through a nor). Each unary cell is one fin short on x5, which
makes the carry into it about 0.7 of a step, so the code is monotonic by construction.

The inverter of each cell has as many nmos fins as each of the cell's load devices. Part of a load is lost through
the resistance of its driver, and that share grows steeply as the driver shrinks (3.7 % with one driver fin for
each load fin on a node, 17 % with one for four), so only a fixed ratio keeps the weights in the ratio of their
fins. For the same reason each unary cell has its own inverter behind the decode gates. A gate with parallel
pull-downs would change the cell's weight with the code.

The loads are spread over four nodes because each node then gains only about 12 ps at code 127. A first version
with the loads on x1 and x2 alone slowed those nodes so much that they no longer settled between edges at 4 GHz,
and its step fell by about 9 % from the lowest codes to the highest (19 % on the falling edge). Over four nodes the
step falls by about 1 %. Loads sit on nodes that fall after both tap edges, so both dclk edges move with the code and
the dclk high time stays within 5 ps of its value at code 0.

The block draws no static current. It has 70 devices with 787 fins, of which 505 are load fins of 40 nm, and no
resistors. The reference buffer holds a copy of the trim at code 64 (trim6 high), device for device, decode gates
included, in its divider-path replica. A change to this block must be made to that copy as well.

Ports
-----

============  =========  ====================================================
port          direction  function
============  =========  ====================================================
tap           in         ring tap from the vco
trim6..0      in         trim code, MSB first, the delay rises with the code
dclk          out        divider clock
vdd, vss      supply
============  =========  ====================================================

Results
-------

The testbench (benches/trim.sp) drives tap from a 4 GHz source with 15 ps edges through 200 Ω and a copy of the vco
tap inverter, which also drives the outbuf with its 20 fF root. dclk drives the divider counting by 16. The code
counts up by one every two tap periods in a single transient of 65 ns at a largest step of 1 ps, and the delay from
the first rising tap edge 250 ps after each change to the next rising dclk edge is taken at half supply. Two periods
a code keep the divider's first stage in the same state at every timed edge. Its load on dclk differs between
alternate cycles, which moved alternate delays by about 0.18 ps in a run with one period a code. The divider's
slower stages still move single steps by up to 0.03 ps in a pattern of eight codes, and this is included in the
figures. div_count_errors counts the div periods over the sweep that are not 16 tap periods, so a dclk too short
for the divider at any code would show there.

Each column is one run of ``python3 -m dectile.deck benches/trim.sp --corner CORNER`` on the schematic at wire 1,
with mismatch off.

=================  ======  ======  ======  ==============
figure             tt      ss      ff      target
=================  ======  ======  ======  ==============
delay_mid_ps       60.78   74.32   52.78
step_max_ps        0.390   0.414   0.404   at most 0.43
step_min_ps        0.251   0.279   0.245   above 0
range_low_ps       23.20   25.07   23.28   at least 22
range_high_ps      22.85   24.59   22.94   at least 22
dclk_rise_ps       8.80    12.19   7.24
dclk_high_0_ps     122.1   121.5   122.5
dclk_high_127_ps   118.7   117.6   119.3
div_count_errors   0       0       0       0
CPU time (min)     4.1     3.4     3.5
=================  ======  ======  ======  ==============

range_low_ps is the delay at code 64 less that at code 0, and range_high_ps the delay at code 127 less that at
code 64. The smallest steps are the carries into the unary cells, at codes 32, 64 and 96. The largest step at
every corner is a step between binary codes that the divider's pattern raises by up to 0.03 ps over the mean
step. The divider bench (benches/divider.sp, trim at code 64) counts right at ss and ff.

The same bench at two crossings of the specification's ranges, with ``--set temp=-40`` at ss and with
``--set temp=125 --set vdd=0.665`` at ff, misses the targets by small margins.

=================  =======  ===========
figure             ss cold  ff hot low
=================  =======  ===========
step_max_ps        0.370    0.433
step_min_ps        0.235    0.286
range_low_ps       22.00    26.13
range_high_ps      21.67    25.62
div_count_errors   0        0
=================  =======  ===========

The step grows with temperature and as the supply falls. The mean step of the upper half spreads by 1.18 to 1 over
the five points against 1.08 to 1 over the three corners, so no scaling of the step meets both crossings. The
crossings with the passives moved give the figures of ss and ff, because neither the block nor its bench holds a
resistor or capacitor scaled by rfac or cfac. Driver and load variants checked on a shorter deck did not narrow the
spread over all five points without widening it over the three corners (lvt drivers gave 1.16 over the five
points and 1.11 over the corners).

The model bench takes the delay of every code from benches/model/path_trim.sp, one code a tap period with the
divider's gates lumped on dclk, at a largest step of 1.5 ps. Each crossing there is refined by a cubic through the
two samples on either side (blockfigs.fine_crossings), because a straight line between the samples moves single
steps by up to 0.07 ps. ``python3 -m dectile.blockfigs --corner C --only path_trim`` gave these figures.

======================  ======  ======  ======
figure                  tt      ss      ff
======================  ======  ======  ======
largest step (ps)       0.373   0.399   0.380
smallest step (ps)      0.247   0.272   0.249
range low (ps)          23.12   25.02   23.17
range high (ps)         22.85   24.61   22.96
CPU time (s)            44      46      38
======================  ======  ======  ======

A run at a largest step of 0.25 ps at ff differs from the one above by at most 0.02 ps in any step. The six-bit job
took 33 s at tt on the same machine.

Mismatch
--------

The path deck of the mismatch bench (benches/mismatch/path.sp) times the trim at codes 0, 64 and 127 and the skew
of the divider path against the replica at code 64. It was run alone, through the mismatch bench's own functions,
without mismatch and for seeds 1 to 30 at each corner, on two ngspice processes, schematic at wire 1. The rest of
the mismatch bench was not run with this design.

===============================  ============  ============  ============
figure                           tt            ss            ff
===============================  ============  ============  ============
skew without mismatch (ps)       -1.71         -2.29         -1.56
skew, mean and one sigma (ps)    -2.40, 1.73   -3.21, 2.30   -2.04, 1.32
smallest range low / high (ps)   22.07, 21.82  23.74, 23.44  22.15, 22.02
trim_cover                       2.87          2.32          3.68
seeds run again with gear        2             0             28
CPU time (min)                   1.68          1.35          3.27
===============================  ============  ============  ============

trim_cover is the smallest range on each side over the skew that side must cancel (mean and 3σ with its sign), and
it must be at least 1. The skew's sigma is about half that of the six-bit trim, which gave 3.82, 4.91 and 3.20 ps.
The step between adjacent codes under mismatch was not measured, because the deck times three codes only.
