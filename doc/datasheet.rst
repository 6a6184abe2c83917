dectile-realign datasheet
=========================

Description
-----------

dectile-realign is a per-tile clock multiplier for ASAP7. It multiplies the 250 MHz reference to 2.0 to 4.0 GHz
in 250 MHz steps at integer ratios 8 to 16. The loop is a charge-pump PLL with a tri-state PFD, a current-steering
charge pump and a passive second-order filter. Its oscillator is a seven-stage ring of four current-starved and
three fixed stages with 32 switched-current bands. Once every reference period a pulse generator closes a
transmission gate from a buffered reference edge onto the ring node ra, which pulls the ring edge part of the way
to the reference (realignment). A seven-bit switched-load trim ahead of the divider matches the divider path to
the realignment path, so that the realignment kick and the reference spur vanish once the trim is set. A release
block retimes the logic's divider reset onto the reference edge at the PFD, so that the divider and the PFD leave
reset together just after that edge.

The control logic in rtl/ runs on refck, the reference after its buffer. After reset it enables the bias, searches
the band with the loop open, closes the loop, turns realignment on once the lock window holds, searches the trim
code and then watches for loss of lock, with the charge pump current taken from a table by ratio and band
(logic.rst). The trim search runs the loop as it runs in lock, with realignment on, acq low and the locked icp
code. It is a binary search over the seven bits from code 64 followed by six single steps, and each decision waits
24 cycles for the loop to settle on the trial code before it reads the sign after two blanked realignment pulses in
the binary search and four in the steps.

The loop model in model/ gives the bandwidth, phase margin and jitter from block figures measured at each corner
(model.rst). Figures below are from ngspice on the schematic with the wire load estimate of 0.15 fF on every local
net, pre-layout and with mismatch off, or from the loop model on such figures, as each row says.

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
enable write           at least 1.5 μs after the supply is within its range
=====================  ==========================================================

From power-up the bias's reference amplifier first slews the 4 pF on the gate that sets the ring's current. With
enable written 1.5 μs after the supply is within its range the ring's current settles 0.74, 1.17 and 0.44 μs after
en at tt, ss and ff and 1.09 μs with ss devices at -40 °C, inside the logic's bias wait of 1.28 μs, and is within
1 % of its final value when the band search starts (bias start from power-up, schematic at wire 1,
doc/blocks/bias.rst). The cold-start and relock figures below and the logic's Timing table are for such a tile. The
model bench's bias settling time starts from the bias's operating point with en low, and the ring settles up to
0.16 μs later than that after power-up (at ss). An earlier write can leave the ring slow when the band search
starts: with enable 15 ns after the supply's ramp its current is then 0.69 of its final value at ss and 0.0017 with
ss devices at -40 °C. At slow corners the search then finds too high a band and the calibration can end in the fail
state with cause 2 (logic.rst, Sequence), where the tile has no locked clock until a ratio write or enable
written 0.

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
div_rst             in     holds the divider and the PFD in reset through the release block, which releases both
                           50 to 100 ps after a rising ref_pfd edge
vsel1, vsel0        in     vhold level: low limit, vsearch, middle or high limit of the vctrl range
band4..0            in     ring band, the frequency rises with the code
trim6..0            in     divider-path trim, the delay rises with the code, mid code 64
n4..0               in     ratio N in binary, 8 to 16
icp3..0             in     charge pump current, I_cp = (1 + code) units of about 13 μA
sign                out    1 when the reference edge came first, retimed on the falling reference edge
win                 out    1 when the first edge led by more than the lock window, retimed likewise
vlow, vhigh         out    vctrl below 0.25 vdd or above 0.77 vdd, sampled on the falling reference edge
clkout              out    tile clock
refck               out    the reference after its buffer, the control logic's clock
vdd, vss            power  supply and ground
==================  =====  ===========================================================================

Characteristics
---------------

The table holds every binding row of the specification. The ring, model and loop figures come from the ring bench
(``python3 benches/ring.py --corner C``) and the loop bench with its model part (``python3 benches/model.py --loop
--corner C``), each run once at each corner on the circuits of commit bc9f60a, on the schematic at wire 1. Model
rows are the loop model evaluated on block figures measured in the same run. The jitter is an estimate from
simulated sensitivities and device noise, because ngspice devices are silent in a transient.

=============================  ======================  =================================  ==============================
quantity                       limit                   result (tt / ss / ff)              state
=============================  ======================  =================================  ==============================
ring range, lowest (GHz)       ≤ 2.0 every corner      1.584 / 1.420 / 1.693              met (ring bench)
ring range, highest (GHz)      ≥ 4.0 every corner      5.551 / 4.812 / 6.054              met (ring bench)
band overlap (bands)           ≥ 0.25 every corner     0.639 / 0.643 / 0.638              met (ring bench)
loop bandwidth, N = 8 (MHz)    3 to 10                 5.84 / 5.56 / 5.35                 met (model)
loop bandwidth, N = 16 (MHz)   3 to 10                 5.94 / 5.71 / 5.47                 met (model)
phase margin, N = 8 (°)        ≥ 50                    84.1 / 85.2 / 84.1                 met (model)
phase margin, N = 16 (°)       ≥ 50                    83.4 / 84.5 / 83.2                 met (model)
jitter at 4 GHz (ps rms)       ≤ 5                     2.22 / 2.80 / 2.41                 met (model, estimate)
jitter without realignment     reported                5.44 / 6.86 / 4.44                 model, estimate
cold start (μs)                ≤ 5                     3.46 / 3.47 / 3.46                 met (model with the logic)
relock 16 to 8 (μs)            ≤ 1                     0.63 / 0.65 / 0.60                 met (model with the logic)
lock at tt                     locked                  locked                             met (loop bench)
lock at every corner           locked                  locked / locked / locked           met (loop bench)
reference spur at 4 GHz (dBc)  ≤ -35                   -37.99 / -39.01 / -42.47           met (loop bench)
power at 4 GHz, tt (mW)        ≤ 6                     0.750                              met (loop bench)
model against transistors (%)  ≤ 20                    12.4 / 14.9 / 10.0                 met (loop bench)
trim range against skew        covers mean and 3σ      2.64 / 2.12 / 3.36                 met (mismatch bench)
=============================  ======================  =================================  ==============================

The spur and the power are the loop bench's ten-cycle estimate: ten reference cycles on transistors in each of two
runs, interpolated to zero drift of vctrl between them, and not a settled loop (doc/blocks/loop_bench.rst). The
power is the supply current of the whole deck at that balance, including the 20 fF clock root, at 0.70 V.
"model against transistors" is the largest difference between the transistor loop's and the model's response to
a 5 ps reference step, in percent of the step. The state of every row that is not met is listed in
signoff/pending.

Margins
-------

No analog block is drawn, so the schematic with every wire load doubled (wire = 2) stands in for layout
parasitics. The ring's wire-2 figures come from the ring bench, which runs both wires in one command, and are
held by goals in signoff/dectile.toml. The rest come from ``make wire2 CORNER=C``, which runs the model bench, the
loop bench's settling run, the realignment bench and the pulse generator bench at wire 1 and at wire 2 (doc/blocks/
wire2.rst gives every figure and its run). Model rows are the loop model on block figures measured at that wire,
and the jitter is an estimate from simulated sensitivities and device noise. The ``make wire2`` runs were made on
the code of commit ab17099, before the seven-bit trim, the release block and the offset redesign, and were not
repeated, so their wire-1 column is that code's as well.

==================================  ===========  ======================  ======================  ==============
quantity                            limit        wire 1 (tt / ss / ff)   wire 2 (tt / ss / ff)   least margin
                                                                                                 at wire 2
==================================  ===========  ======================  ======================  ==============
ring range, lowest (GHz)            ≤ 2.0        1.584 / 1.420 / 1.693   1.535 / 1.368 / 1.650   0.350
ring range, highest (GHz)           ≥ 4.0        5.551 / 4.812 / 6.054   5.361 / 4.610 / 5.892   0.610
band overlap (bands)                ≥ 0.25       0.640 / 0.643 / 0.637   0.639 / 0.643 / 0.640   0.389
K_vco of the 4 GHz band (GHz/V)     0.5 to 1.5   1.064 / 0.892 / 1.164   1.001 / 0.823 / 1.114   0.323
β within ±5 ps, near 4 GHz          0.5 to 0.75  0.663 / 0.661 / 0.658   0.664 / 0.660 / 0.668   0.082
β within ±5 ps, near 2 GHz          0.5 to 0.75  0.703 / 0.699 / 0.710   0.693 / 0.690 / 0.701   0.049
shift for +20 / -20 ps, 4 GHz (ps)  reported     13.4 / -6.6 at tt       13.0 / -7.0 at tt
window around ref_ra (ps)           40 to 60     61.5 / 64.3 / 59.4      65.1 / 68.3 / 62.3      -8.3 (unmet)
window lead, lag over ref_ra (ps)   > 0          ≥ 29.0, ≥ 30.0          ≥ 28.6, ≥ 33.7          28.6
ref_ra rise, window shut (ps)       ≤ 15         3.84 / 5.99 / 2.86      4.30 / 6.47 / 3.03      8.53
loop bandwidth, N = 8 (MHz)         3 to 10      5.84 / 5.55 / 5.37      5.97 / 5.16 / 5.60      2.16
loop bandwidth, N = 16 (MHz)        3 to 10      5.95 / 5.70 / 5.48      5.12 / 5.18 / 5.41      2.12
phase margin, N = 8 (°)             ≥ 50         84.2 / 85.2 / 84.1      84.0 / 85.5 / 83.7      33.7
phase margin, N = 16 (°)            ≥ 50         83.4 / 84.5 / 83.2      84.3 / 85.0 / 83.3      33.3
jitter at 4 GHz (ps rms)            ≤ 5          2.18 / 2.76 / 2.24      1.97 / 1.99 / 1.91      3.01
settling run                        locked       locked at every corner  locked at every corner
==================================  ===========  ======================  ======================  ==============

The window was already wider than its budget at wire 1 at tt and ss, and the doubled load on its closing ramp
widens it further, while it still encloses the ref_ra edge with over 28 ps on each side (doc/failures.rst, Window
wider at wire 2). The sign detector's lock window at ss moves from 25.4 ps (late divider) and 31.6 ps (early) at
wire 1 to 40.4 and 43.6 ps at wire 2. Both are listed in signoff/pending.

**Mismatch.** The mismatch bench (``python3 benches/mismatch.py``, a signoff bench at every corner) draws a
threshold offset of 30 mV over the square root of the fin count on every device, for the fixed seeds 1 to 30, on
short decks of the path skew, the detector and pump, the window comparators and the band DAC (doc/blocks/
mismatch.rst). Schematic at wire 1, ``python3 benches/mismatch.py --corner C --workers 2`` on the circuits of commit
bc9f60a, one run at each corner:

==================================  ==================  =======================  ==============================
quantity                            limit               tt / ss / ff             state
==================================  ==================  =======================  ==============================
untrimmed skew, mean (ps)           reported            -3.08 / -4.11 / -2.56
untrimmed skew, one sigma (ps)      reported            1.72 / 2.31 / 1.33
trim cover                          ≥ 1                 2.64 / 2.12 / 3.36       met
sign detector offset, 3σ (ps)       < 2 (plan)          3.03 / 4.27 / 2.27       unmet, listed
pump static offset, one sigma (ps)  reported            1.23 / 1.66 / 1.04
pump less detector, 3σ (ps)         ≤ 8 (2 ps of kick)  3.96 / 6.00 / 2.85       met
vwin low clearance at 3σ (mV)       > 0                 39.4 / 29.1 / 43.6       met
vwin high clearance at 3σ (mV)      > 0                 11.8 / 7.7 / 14.3        met
band DAC, smallest step (bands)     > 0                 -1.49 / -1.15 / -1.78    unmet, listed
==================================  ==================  =======================  ==============================

**Dice.** The same runs take each of the 30 seeds as a die through cold start at every ratio from 8 to 16 in the
loop model with the logic in Verilator, with the die's band table scaled by its band currents and its own path
skew, pump and detector offsets and window thresholds (doc/blocks/mismatch.rst, Dice). The spur is the model's
estimate, 20 log10(f_out d) for the kick d at the balance of the codes found at N = 16, and no transistor loop runs
on these dice.

==================================  ==================  =======================  ==============================
quantity                            limit               tt / ss / ff             state
==================================  ==================  =======================  ==============================
pairs that calibrate and lock       270 of 270          266 / 265 / 259          unmet (band DAC), listed
worst spur at 4 GHz (dBc)           ≤ -35               -47.8 / -45.9 / -50.5    met
median spur at 4 GHz (dBc)          reported            -58.4 / -52.6 / -58.0
worst kick (ps)                     ≤ 4.45              1.02 / 1.27 / 0.75       met
median kick (ps)                    reported            0.31 / 0.58 / 0.31
longest cold start (μs)             ≤ 5                 3.56 / 3.52 / 3.66       met
==================================  ==================  =======================  ==============================

Every pair that fails does so in the band search, on a die whose band DAC leaves the target outside its bands, in
a hole between two bands or at a band's very end (doc/blocks/mismatch.rst, Dice results). The band DAC as built
is binary and is not corrected for this.

**Crossings.** ``make crossings`` ran each block's shortest testbench once at the corners and at the crossings of
the specification's ranges: ss devices at -40 °C, ff devices at 125 °C and 0.665 V, and the passives at +20 % with
ff devices and at -20 % with ss devices (schematic, wire 1, mismatch off; doc/blocks/crossings.rst). The blocks that
miss a limit there are listed in signoff/pending with their figures:

===================  ===============================  ============================  ============
block                figure                           worst crossing                limit
===================  ===============================  ============================  ============
pulsegen, raswitch   window lead over ref_ra (ps)     6.8, passives -20 %, ss       25 to 35
pulsegen, raswitch   β near 4 / 2 GHz                 0.469 / 0.454, same           0.5 to 0.75
pulsegen             window width (ps)                82.9, passives +20 %, ff      40 to 60
trim, six-bit        smallest / largest step (ps)     -0.44 / 2.65                  0 to 2.5
trim, seven-bit      largest step (ps)                0.433, ff at 125 °C, 0.665 V  ≤ 0.43
trim, seven-bit      range above code 64 (ps)         21.67, ss at -40 °C           ≥ 22
cp                   up/down mismatch, code 10 (%)    2.21, passives -20 %, ss      ≤ 2
vwin                 static current (μA)              5.19, ff at 125 °C, 0.665 V   ≤ 5
===================  ===============================  ============================  ============

``make crossings`` ran on the design before the seven-bit trim, the release block and the offset redesign, and was
not run again. The seven-bit trim's rows come from its own bench at the two temperature and supply crossings
(doc/blocks/trim.rst), where the passives do not bear on it. The sign detector's testbench stopped at four of the
seven points in that run because its pump started from zero. It now starts from a settled pump and runs at tt, ss
and ff, and the crossings are listed as not run again.

Blocks
------

=========  =======  ==========================================================  =========================
block      devices  function                                                    page
=========  =======  ==========================================================  =========================
refbuf     94       reference buffer, ref_ra driver and divider-path replica    blocks/refbuf.rst
pulsegen   26       realignment window around the ref_ra edge                   blocks/pulsegen.rst
raswitch   2        transmission gate from ref_ra onto ring node ra             blocks/raswitch.rst
vco        42       seven-stage ring with 32 bands                              blocks/vco.rst
outbuf     8        tile clock driver                                           blocks/outbuf.rst
trim       70       seven-bit switched-load delay ahead of the divider          blocks/trim.rst
divider    104      TSPC divider by 8 to 16                                     blocks/divider.rst
release    55       retimes div_rst onto ref_pfd for the divider and the PFD    blocks/release.rst
pfd        39       tri-state PFD with a shared delayed reset                   blocks/pfd.rst
signdet    50       arbiter sign detector and lock window, retimed              blocks/signdet.rst
cp         32       current-steering charge pump with up/down balance           blocks/cp.rst
lpf        8        passive filter with acquisition and hold switches           blocks/lpf.rst
bias       35       switched-capacitor ib_cp and ib_vco, vhold ladder           blocks/bias.rst
vwin       48       vctrl window comparators, sampled and held                  blocks/vwin.rst
=========  =======  ==========================================================  =========================

The control logic's ports and registers are given in logic.rst, and the loop model in model.rst. The trim
register (address 3) reads {trim_valid, trim[6:0]}, and the trim code written there for use with automatic trim
off resets to 64.

Each block page gives the design, the ports and the results of its own testbench at tt, ss and ff.
