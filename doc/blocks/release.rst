Release of the divider and the pfd (release)
============================================

Design
------

The control logic runs on refck and drives div_rst, which holds the divider and the pfd in reset during the band
search's trials and releases both together. div_rst falls a clock-to-output after a refck edge, while ref_pfd lags
refin by the whole replica path, so the logic cannot place the release against the ref_pfd edge that the pfd
compares. The release block retimes div_rst onto ref_pfd, and its output rst resets the divider and the pfd.

rst rises at once when div_rst rises. After div_rst falls, rst falls 50 to 100 ps after the first rising ref_pfd
edge that follows a falling ref_pfd edge at which div_rst was already low. A div_rst that the logic drives low in
the cycle that starts at reference edge k therefore releases the divider and the pfd just after edge k+1, and the
first comparison is at edge k+2. A div_rst driven high takes effect in its own cycle.

The block is a reset synchronizer of two static flip-flops that div_rst clears asynchronously. The sampler takes
a constant high on the falling edge of ref_pfd (its master is a single pull-up, open while ref_pfd is high), and
its output armed rises at the first falling edge with div_rst low. The transfer flip-flop takes armed on the rising
edge, and its output run goes through two delay stages to a nand with the complement of div_rst, whose output is
rst. A rising div_rst sets rst through two gates and clears both flip-flops.

A div_rst that changes within 250 ps of a rising ref_pfd edge changes 1.75 ns away from the falling edge that
samples it, so the sampler never sees it change. A div_rst that changes at the falling edge itself can leave the
sampler undecided, and it then has half a period to settle before the transfer takes it. armed only changes at a
falling edge, so the transfer flip-flop never sees its input move near its own edge.

The delay of 50 to 100 ps places the release after the ref_pfd edge has passed the pfd and, in lock, inside the
high phase of the dclk edge that lines up with ref_pfd. The divider then counts from the next dclk edge, a ring
period later, and its first edge comes N dclk edges after the release. Most of the delay comes from two gate loads
of 24 fins on the delay stages, an nmos on the falling node and a pmos on the rising one, driven by 1-fin
inverters. Each load starts its edge in inversion. Measured stage by stage on a shorter deck (the refbuf, this
block, the divider, the pfd and the signdet, with div_rst from a source), such a stage spread by about 1.4 to 1.5
from ff to ss against 1.6 to 1.9 for plain gate delays. Every device is slvt, because a first version in rvt
without the gate loads spread by 1.9 on that deck (43 ps at ff to 81 ps at ss).

The only gate on ref_pfd is the 1-fin clock inverter, which delays ref_pfd by 0.61 ps at tt and 0.50 ps at ff
(refbuf with the pfd and signdet on ref_pfd, with and without the release block). The block is static CMOS, so
it holds its state for any time. It has 55 devices and no resistor or capacitor besides its wire loads.

Ports
-----

=========  =========  ==================================================================
port       direction  function
=========  =========  ==================================================================
div_rst    in         reset request from the logic, high holds rst high
ref_pfd    in         reference from the refbuf replica path
rst        out        reset of the divider and the pfd, released after a ref_pfd edge
vdd, vss   supply
=========  =========  ==================================================================

Testbench
---------

The release bench (``python3 benches/release.py --corner CORNER``, ``make release CORNER=CORNER`` and bench release
in signoff) drives refin from a 250 MHz source with 15 ps edges through 200 Ω into the refbuf. ref_pfd drives the
pfd, the signdet and the release block. div_rst comes from the kit's flip-flop with set and reset
(DFFASRHQNx1_ASAP7_75t_R), which the bench copies from the kit's netlist into the run folder at run time with its
devices renamed. Its clock is refck through a clock tree of a root inverter, nine RC stages and an inverter, so
the clock rises about half a period after a falling refck edge, and the stages' resistance sets the latency. The
flip-flop's reset holds div_rst high from the start, and its data input is high, so div_rst falls at the first
rising clock edge. At 11 ns the reset sets div_rst again, which tests the assertion.

rst drives the divider (N = 16) and the pfd, which drives the charge pump and the signdet. The divider clock is a
ring stand-in through 200 Ω with 15 ps edges into the trim at mid code, 5 % above (4.2 GHz, fast) or below
(3.8 GHz, slow) the N = 16 rate. Its phase puts a dclk edge 10 ps ahead of the ref_pfd edge that the release
follows, as in lock, where div meets ref_pfd.

A short calibration run at each corner first times five clock trees of 6 to 22 kΩ a stage, which all hang on the
same root, and the bench takes the resistance for each wanted fall of div_rst from a cubic through them. The same
run gives the ref_pfd edge and the delay from tap to dclk that place the ring. Every run measures its own fall of
div_rst, which must lie within 5 ps of the wanted one.

The supply ramps up from zero in 100 ps and the transient starts there (uic), with the clock tree's nodes set,
because the operating point fails at ff and -40 °C with a singular matrix at the gate loads of the trim and of its
copy in the refbuf replica. The largest step is 3 ps. At ff that moved the release delay by +0.24 ps, the fall of
div_rst by -0.6 ps and the first lead by -0.7 ps in one run against a step of 2 ps.
The record before 0.25 ns is left out, because the divider gives one div pulse while its nodes settle from zero
under reset.

A run passes when all of the following hold (dectile/release.py):

* rst falls once, after the first rising ref_pfd edge that follows a falling edge after div_rst fell (edge r),
  and 50 to 100 ps after edge r
* rst crosses 10 %, 50 % and 90 % of vdd once each on its way down and does not rise again before div_rst does
* div, up and dn do not rise between the fall of div_rst and the release
* the first div edge comes exactly 16 dclk rising edges after the release and within half a period of edge r+1
* the first up starts at edge r+1 and the first dn at the first div edge, each within a quarter period, and both
  end within a quarter period after the later of the two edges
* rst rises after div_rst rises and before the next ref_pfd edge of either sense

Results
-------

The bench in signoff runs three cases a corner: div_rst 260 ps before the ref_pfd edge with the fast ring, at the
edge with the slow ring, and 260 ps after it with the fast ring. Each column is one run of
``python3 benches/release.py --corner CORNER`` on two ngspice processes, schematic at wire 1, mismatch off.

=================================  ================  ================  ================  ============
figure                             tt                ss                ff                limit
=================================  ================  ================  ================  ============
delay_ps, release after edge r     70.6              88.7              58.9              50 to 100
assert_ps                          16.4              21.4              13.4
div_rst against edge k (ps)        -259.9 to +260.0  -260.0 to +260.2  -259.7 to +260.6  past ±250
runs passed                        3 of 3            3 of 3            3 of 3            all
lead_ps, fast / slow ring          -191.2 / +210.0   -187.9 / +213.2   -193.7 / +207.1
first up after edge r+1 (ps)       29.9 to 30.1      38.6 to 38.7      23.5 to 23.8
first dn after the first div (ps)  26.5 to 27.3      34.5 to 35.3      20.6 to 21.3
CPU time (min)                     4.43              3.67              3.70              5
=================================  ================  ================  ================  ============

delay_ps is the time from ref_pfd edge r to the fall of rst, assert_ps the time from the rise of div_rst to the
rise of rst, and lead_ps the first div edge less ref_pfd edge r+1 (negative for the fast ring). In every run the
release follows edge r = k+1, where k is the edge near which div_rst falls, and the divider counts 16. A run of
``signoff run`` on a configuration that held only this bench, its rows and its goals, one corner at a time, gave
the same figures and passed the six rows at every corner, in 3.3 to 3.6 CPU minutes a corner. A whole sign-off run
with this bench has not been made.

The two tables above come from the circuits before the pfd's shared reset and the pump's redesign. On the
circuits of commit bc9f60a the same command passed its three runs at every corner, with a release delay of 71.4,
89.7 and 59.6 ps, an assertion of 16.7, 21.9 and 13.7 ps and div_rst from -259.9 to +260.6 ps of the ref_pfd
edge at tt, ss and ff, in 1.70, 1.69 and 1.67 CPU minutes. The crossings were not run again.

The same bench ran once at each crossing of the specification's ranges, with ``--temp -40`` at ss, with
``--temp 125 --vdd 0.665`` at ff, with ``--set rfac=1.2 --set cfac=1.2`` at ff and with ``--set rfac=0.8 --set
cfac=0.8`` at ss. One run at ff with the passives at +20 % stalled at a 3 ps step in the refbuf and passed when the
bench ran it again at 2 ps.

=================================  =========  ==========  ============  ===========
figure                             ss, -40 C  ff, 125 C,  ff, passives  ss, passives
                                              0.665 V     +20 %         -20 %
=================================  =========  ==========  ============  ===========
delay_ps, release after edge r     77.3       70.4        58.7 to 58.9  88.6 to 88.7
assert_ps                          18.0       16.4        13.3          21.3
runs passed                        3 of 3     3 of 3      3 of 3        3 of 3
CPU time (min)                     3.00       2.79        3.47          2.60
=================================  =========  ==========  ============  ===========

The block holds no resistor or capacitor of its own, so the passives move its delay only through the refbuf's
ref_pfd edge. The release delay spreads from 58.7 ps at ff to 88.7 ps at ss over the seven points, 8.7 ps inside
the lower limit and 11.3 ps inside the upper one.

The whole sweep (``make release-sweep``, which runs ``python3 benches/release.py --sweep --corner CORNER`` at tt,
ss and ff) places the fall of div_rst every 26 ps from 260 ps before to 260 ps after the ref_pfd edge, with both
rings, 42 runs a corner on two ngspice processes. It ran once on the circuits of commit bc9f60a, the three corners
at once from an export of that commit, and every run passed.

==============================  ================  ================  ================
figure                          tt                ss                ff
==============================  ================  ================  ================
runs passed                     42 of 42          42 of 42          42 of 42
div_rst against edge k (ps)     -259.9 to +260.5  -260.2 to +260.3  -259.8 to +260.6
largest gap between runs (ps)   26.0              26.1              25.9
delay_ps, release after edge r  71.44 to 71.46    89.66 to 89.67    59.62 to 59.67
assert_ps                       16.7              21.9              13.7
lead_ps, fast / slow ring       -190.7 / +210.4   -187.4 / +213.7   -193.1 / +207.3
CPU time (min)                  21.8              21.0              21.6
==============================  ================  ================  ================

The release delay moves by under 0.06 ps over the whole sweep at each corner, so the timing of div_rst within
260 ps of a rising ref_pfd edge does not reach rst. An earlier run of the sweep on the circuits before the pfd's
shared reset and the pump's redesign also passed 42 of 42 runs at each corner, with the release 70.6, 88.7 and
58.9 ps after its edge, in 36.1, 37.0 and 39.2 CPU minutes with the corners run one after the other.

In the loop decks
-----------------

The loop bench's transistor runs (dectile/loopdeck.py, benches/loop.py) start 0.4 ns ahead of a refin edge with
ref_pfd low. They hold div_rst low from the start and pin the release block in the state that follows a falling
ref_pfd edge with div_rst low (armed high, run low, rst high), so that rst falls just after the first rising
ref_pfd edge and the first comparison is at the second, one period later. The whole transistor settle
(benches/settle.py) starts the same way. The settling run keeps its release of div_rst at 0.5 ns, ahead of the
reference's falling edge at 1 ns, so its first comparison comes one period after its first reference edge. refck
carries 1 fF for the logic's clock pin (the kit's BUFx4 has 0.54 fF at its input), and the state that the
transistor runs take from the settling run includes refck at the top level.

The loop bench ran once at tt with the release block and the seven-bit trim (``python3 benches/model.py --loop
--corner tt``, three workers, schematic at wire 1). The logic's cold start in the model, whose cycle model has the
release's extra cycle, gave band 18, trim 62 and icp 11 in 3.46 μs. The settling run locked after 30 cycles with a
worst error of -3.53 ps. The transistor runs counted 16 in every period with a step response of the right sign,
and gave loop.locked 1, a spur of -36.44 dBc, 0.714 mW and a step error of 13.0 %. The whole command took 74.4 CPU
minutes.
