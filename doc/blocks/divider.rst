Divider (divider)
=================

Design
------

The divider counts the trim output dclk down to div, one pulse for every N rising edges of dclk, with N from 8 to
16. It is a chain of three 2/3 cells in true single-phase clock logic, 104 transistors in all. The first cell
toggles o0 on the rising edge of dclk, the second toggles o1 on the rising edge of o0, and the last cell is clocked
by the rising edge of o1 through a static inverter (o1b). A dynamic output used directly as a clock droops while it
floats, which made the last cell toggle twice, so the inverter must stay.

Each cell divides its input by two, and by three once per output period when its code bit is set. Every cell makes
an end-of-cycle signal from its own output and the end-of-cycle signal of the cell after it: m2 in the last cell,
m1 in the second (from o1 and m2) and xb in the first, where a flop samples m1 and o0 on the falling edge of dclk
(xb low at the end of the cycle). A cell swallows one input cycle while its end-of-cycle signal is high and its
code bit is set. In the first cell the latch m0 follows xb inverted while dclk is high and holds the swallow enable
over two rising edges, of which the second is swallowed when n0 is set. With n3 high this gives
N = 8 + 4 n2 + 2 n1 + n0.

For N = 16, n4 is high and n3 low. The last cell then works as a two-stage Johnson counter (o2 and m2) and divides
by four, and n1, n0 and n2 must be low. n4 is used in place of the complement of n3, which holds for every valid
code.

In every pull-down stack that holds a code bit and a counter signal, the code bit is placed next to the output
node. The reverse order leaves the middle node charged while the code bit is low, and a rising counter signal then
shares that charge onto a floating stage output (see the N = 9 case under Results).

The output gate makes div from dclk and xb: a 2-fin clock inverter (dclkb) and a gate with a 4-fin series pull-up
and 2-fin pull-downs, so div = dclk and not xb. div rises with the dclk edge that ends the count and stays high for
one dclk high time. Its fall is not timed. Because the flop holds xb through the dclk high phase, the gate needs no
latch of its own.

The counter puts 7 pmos and 8 nmos rvt fins on dclk, and the output gate adds its clock inverter of 2 fins a side.
The reference buffer (refbuf) lumps the counter gates into one inverter of the same fins and copies the output gate
device by device, so a change of the fins on dclk or of the output gate needs the same change in the replica.

Reset
-----

While div_rst is high, o0, o1 and o2 are held low and m0, m1 and m2 are held high. This is the state that follows
a div pulse, so the first div edge comes exactly N dclk rising edges after div_rst falls, for every ratio. xb is
high in reset, so div stays low.

m0 is released by node go, which is low in reset and rises only while dclk is low. A release that falls inside a
dclk high phase therefore cannot clear m0 before the first counted rising edge, which is the next one. This matters
in the band search, where the ring runs free and the dclk phase at the release is arbitrary. The release must come
early enough in the dclk low phase ahead of the first counted edge for t0x1 and go to rise. That setup time was not
measured.

The divider holds dynamic nodes, so it has no unique operating point. Benches start the transient with uic.

Ports
-----

========  =========  ==============================================================
port      direction  function
========  =========  ==============================================================
dclk      in         divider clock from the trim, rising edge counted
n4        in         high for N = 16, n3 must then be low
n3        in         high for N = 8 to 15
n2        in         ratio bit, weight 4
n1        in         ratio bit, weight 2
n0        in         ratio bit, weight 1
div_rst   in         high holds the counter in reset, falls on a reference edge
div       out        one pulse of one dclk high time for every N dclk cycles
vdd, vss  supply
========  =========  ==============================================================

Results
-------

The testbench benches/divider.sp drives a copy of the vco tap inverter (4 fins slvt) from a 4 GHz source with 15 ps
edges through 200 ohm. Its output is loaded by the outbuf and drives the trim at code 64, whose dclk clocks the
divider. div is loaded by the pfd. div_rst falls through 200 ohm on the reference edge at 1 ns (15 ps ramp). dclk
runs at 4 GHz for every ratio. Ratios 16, 8, 9, 11, 13 and 15 are run in turn, and one more run at N = 15 moves the
release to 0.92 ns, inside the dclk high phase ahead of the first counted edge.

count is the time from the first to the second div edge and check from the second to the third, both in dclk
periods. first_edge is the number of the dclk rising edge, counted from the first one after the release, that
gives the first div edge, and it must equal N. clk_to_div_ps is the delay from dclk to div at half supply and
current_ua is the mean current of the divider supply between the first and the third div edge, both at N = 16.
Each column is one run of ``python3 -m dectile.deck benches/divider.sp --corner CORNER --out
build/benches/divider_fix/CORNER`` on the schematic with wire loads as estimated.

=====================  ======  ======  ======
figure                 tt      ss      ff
=====================  ======  ======  ======
count_n16              16.00   16.00   16.00
count_n8               8.00    8.00    8.00
count_n9               9.00    9.00    9.00
count_n11              11.00   11.00   11.00
count_n13              13.00   13.00   13.00
count_n15              15.00   15.00   15.00
check_n16              16.00   16.00   16.00
check_n8               8.00    8.00    8.00
check_n9               9.00    9.00    9.00
check_n11              11.00   11.00   11.00
check_n13              13.00   13.00   13.00
check_n15              15.00   15.00   15.00
first_edge_n16         16.00   16.00   16.00
first_edge_n8          8.00    8.00    8.00
first_edge_n9          9.00    9.00    9.00
first_edge_n11         11.00   11.00   11.00
first_edge_n13         13.00   13.00   13.00
first_edge_n15         15.00   15.00   15.00
first_edge_n15_high    15.00   15.00   15.00
clk_to_div_ps          10.18   13.89   7.68
current_ua             7.77    7.14    8.74
=====================  ======  ======  ======

The divider draws 7.8 uA at tt from its own supply at 4 GHz, 7.1 uA at ss and 8.7 uA at ff. Every ratio counts
right and gives its first edge after exactly N rising edges at all three corners, also with the release inside a
dclk high phase. These runs were made with the earlier six-bit trim at its mid code 32. With the seven-bit trim at
code 64 the bench counts right at ss and ff (Trim delay, Results).

Before the code bits were moved next to the output nodes, N = 9 counted 9 and 7 in turn at ss. In the second cell
the middle node of the m1 and n1 stack kept its charge while n1 was low, and the rising m1 lifted t1x1 to about
0.28 V while o0 was high. At 125 C that drooped the dynamic node t1x2, whose pmos then pulled o1 to a middle level.

Ratios 10, 12 and 14, other trim codes, mismatch and a release close to the first counted edge were not
simulated.
