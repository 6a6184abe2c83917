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

The control logic in rtl/ runs on the reference clock. After reset it enables the bias, searches the band with
the loop open, closes the loop, turns realignment on once the lock window holds, searches the trim code and then
watches for loss of lock, with the charge pump current taken from a table by ratio and band (logic.rst). The loop
model in model/ gives the bandwidth, phase margin and jitter from block figures measured at each corner
(model.rst). Figures below are from ngspice on the schematic with the wire load estimate of 0.15 fF on every
local net, pre-layout and with mismatch off, or from the loop model on such figures, as each row says.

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
icp3..0             in     charge pump current, I_cp = (1 + code) units of about 13 μA
sign                out    1 when the reference edge came first, retimed on the falling reference edge
win                 out    1 when the first edge led by more than the lock window, retimed likewise
vlow, vhigh         out    vctrl below 0.25 vdd or above 0.77 vdd, sampled on the falling reference edge
clkout              out    tile clock
vdd, vss            supply
==================  =====  ===========================================================================

Characteristics
---------------

The table holds every binding row of the specification. The ring, model and loop figures come from the ring bench
(``python3 benches/ring.py --corner C``), the model bench (``python3 benches/model.py --corner C``) and the loop
bench (``python3 benches/model.py --loop --corner C``), each run once at each corner on the schematic at wire 1.
Model rows are the loop model evaluated on block figures measured in the same run. The jitter is an estimate from
simulated sensitivities and device noise, because ngspice devices are silent in a transient.

=============================  ======================  =================================  ==============================
quantity                       limit                   result (tt / ss / ff)              state
=============================  ======================  =================================  ==============================
ring range, lowest (GHz)       ≤ 2.0 every corner      1.584 / 1.420 / 1.693              met (ring bench)
ring range, highest (GHz)      ≥ 4.0 every corner      5.551 / 4.812 / 6.054              met (ring bench)
band overlap (bands)           ≥ 0.25 every corner     0.640 / 0.643 / 0.637              met (ring bench)
loop bandwidth, N = 8 (MHz)    3 to 10                 5.84 / 5.55 / 5.37                 met (model)
loop bandwidth, N = 16 (MHz)   3 to 10                 5.95 / 5.70 / 5.48                 met (model)
phase margin, N = 8 (°)        ≥ 50                    84.2 / 85.2 / 84.1                 met (model)
phase margin, N = 16 (°)       ≥ 50                    83.4 / 84.5 / 83.2                 met (model)
jitter at 4 GHz (ps rms)       ≤ 5                     2.18 / 2.76 / 2.24                 met (model, estimate)
jitter without realignment     reported                5.04 / 6.19 / 4.07                 model, estimate
cold start (μs)                ≤ 5                     3.20 / 3.21 / 3.20                 met (model with the logic)
relock 16 to 8 (μs)            ≤ 1                     0.60 / 0.62 / 0.58                 met (model with the logic)
lock at tt                     locked                  locked                             met (loop bench)
lock at every corner           locked                  locked / locked / locked           met (loop bench)
reference spur at 4 GHz (dBc)  ≤ -35                   -38.79 / -39.23 / -38.22           met (loop bench)
power at 4 GHz, tt (mW)        ≤ 6                     0.764                              met (loop bench)
model against transistors (%)  ≤ 20                    13.6 / 16.8 / 8.3                  met (loop bench)
trim range against skew        covers mean and 3σ      not built                          needs the mismatch bench
=============================  ======================  =================================  ==============================

The power is the supply current of the whole deck at the balance of the loop bench's transistor runs, including
the 20 fF clock root, at 0.70 V.
"model against transistors" is the largest difference between the transistor loop's and the model's response to
a 5 ps reference step, in percent of the step. The state of every row that is not met is listed in
signoff/pending.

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
bias       35       switched-capacitor ib_cp and ib_vco, vhold ladder           blocks/bias.rst
vwin       48       vctrl window comparators, sampled and held                  blocks/vwin.rst
=========  =======  ==========================================================  =========================

The control logic's ports and registers are given in logic.rst, and the loop model in model.rst.

Each block page gives the design, the ports and the results of its own testbench at tt, ss and ff.
