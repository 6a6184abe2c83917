dectile-realign datasheet
=========================

Description
-----------

dectile-realign is a per-tile clock multiplier for ASAP7. It multiplies the 250 MHz reference to 2.0 to 4.0 GHz
in 250 MHz steps at integer ratios 8 to 16. The loop is a charge-pump PLL with a tri-state PFD, a current-steering
charge pump and a passive second-order filter. Its oscillator is a seven-stage ring of four current-starved and
three fixed stages with 32 switched-current bands. Once every reference period a pulse generator closes a
transmission gate from a buffered reference edge onto the ring node ra, which pulls the ring edge part of the way
to the reference (realignment). A six-bit switched-load trim ahead of the divider matches the divider path to the
realignment path, so that the realignment kick and the reference spur vanish once the trim is set.

The control logic that runs the band search, the trim search and the lock detection, and the loop model, are not
built yet. Their rules are given in logic.rst. All figures below are from ngspice on the schematic with the wire
load estimate of 0.15 fF on every local net, pre-layout and with mismatch off, unless a row says otherwise.

Operating conditions
--------------------

=====================  ==========================================================
quantity               value
=====================  ==========================================================
supply                 0.70 V ±5 %
temperature            -40 to 125 °C
reference              250 MHz, edges of 15 ps through 200 Ω in every testbench
output                 2.0 to 4.0 GHz, N = 8 to 16
output load            20 fF tile clock root
corners                tt (0.70 V, 25 °C), ss (0.665 V, 125 °C, passives +20 %),
                       ff (0.735 V, -40 °C, passives -20 %)
=====================  ==========================================================

Ports
-----

The top level is circuits/dectile.sp. Every code is MSB first.

==================  =====  ===========================================================================
port                dir    function
==================  =====  ===========================================================================
refin               in     250 MHz reference from the die's spine
en                  in     bias enable
ra_en               in     realignment enable, sampled on the falling reference edge
hold                in     connects vctrl to vhold
acq                 in     adds the acquisition resistor in series with the filter's R
cp_en               in     charge pump enable; low leaves vctrl alone
div_rst             in     holds the divider and the PFD in reset, released on a reference edge
vsel1, vsel0        in     vhold level: low limit, vsearch, middle or high limit of the vctrl range
band4..0            in     ring band, the frequency rises with the code
trim5..0            in     divider-path trim, the delay rises with the code
n4..0               in     ratio N in binary, 8 to 16
icp3..0             in     charge pump current, I_cp = (4 + code) units
sign                out    1 when the reference edge came first, retimed on the falling reference edge
win                 out    1 when the first edge led by more than the lock window, retimed likewise
clkout              out    tile clock
vdd, vss            supply
==================  =====  ===========================================================================

Characteristics
---------------

The table holds every binding row of the specification. Each figure names its source: the ring, refbuf and
loop benches of one ``signoff run signoff/dectile.toml`` on the schematic with the wire load estimate. No figure
here comes from a model, because the loop model is not built yet.

=============================  ======================  =================================  ==========================
quantity                       limit                   result (tt / ss / ff)              state
=============================  ======================  =================================  ==========================
ring range, lowest (GHz)       ≤ 2.0 every corner      1.473 / 1.385 / 1.553              met (ring bench)
ring range, highest (GHz)      ≥ 4.0 every corner      5.318 / 4.770 / 5.754              met (ring bench)
band overlap (bands)           ≥ 0.25 every corner     0.604 / 0.582 / 0.616              met (ring bench)
loop bandwidth, N = 8, 16      3 to 10 MHz             not built                          needs the loop model
phase margin, N = 8, 16        ≥ 50°                   not built                          needs the loop model
jitter, 10 kHz to 125 MHz      ≤ 5 ps rms              not built                          needs the noise budget
reference spur at 4 GHz        ≤ -35 dBc               not settled in the 40-cycle run    open (loop bench)
lock at tt                     locked                  locked, worst error -3.14 ps       met (loop bench)
lock at every corner           locked                  locked / locked / not in the run   open at ff (loop bench)
power at 4 GHz, tt (mW)        ≤ 6                     0.438                              met (loop bench)
cold start                     ≤ 5 µs                  not built                          needs the logic and model
relock 16 to 8                 ≤ 1 µs                  not built                          needs the logic and model
model against transistors      ≤ 20 %                  not built                          needs the loop model
trim range against skew        covers mean and 3σ      not built                          needs the mismatch bench
=============================  ======================  =================================  ==========================

The power is the supply current of the whole deck over the last 16 cycles of the loop run, including the 20 fF
clock root, at 0.70 V. The noise of the devices is not simulated in a transient, so the jitter will be an
estimate from simulated sensitivities and device noise once the model exists.

Blocks
------

=========  =======  ==========================================================  =========================
block      devices  function                                                    page
=========  =======  ==========================================================  =========================
refbuf     54       reference buffer, ref_ra driver and divider-path replica    blocks/refbuf.rst
pulsegen   26       realignment window around the ref_ra edge                   blocks/pulsegen.rst
raswitch   2        transmission gate from ref_ra onto ring node ra             blocks/raswitch.rst
vco        42       seven-stage ring with 32 bands                              blocks/vco.rst
outbuf     8        tile clock driver                                           blocks/outbuf.rst
trim       30       six-bit switched-load delay ahead of the divider            blocks/trim.rst
divider    104      TSPC divider by 8 to 16                                     blocks/divider.rst
pfd        31       tri-state PFD with delayed reset, cleared with the divider  blocks/pfd.rst
signdet    50       arbiter sign detector and lock window, retimed              blocks/signdet.rst
cp         32       current-steering charge pump with up/down balance           blocks/cp.rst
lpf        8        passive filter with acquisition and hold switches           blocks/lpf.rst
bias       32       switched-capacitor ib_cp, ib_vco and vhold ladder           blocks/bias.rst
=========  =======  ==========================================================  =========================

Each block page gives the design, the ports and the results of its own testbench at tt, ss and ff.
