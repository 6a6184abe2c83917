Loop model
==========

The loop model is the Python package model/. It takes the block figures of one corner and gives the loop's
bandwidth and phase margin, an estimate of its jitter, a cycle-by-cycle model of the loop that the logic runs
against, and the icp table of the logic. Every quantity is in SI units. An error is the divider edge less the
reference edge at the PFD, positive when the divider lags (ring slow).

======================  ==========================================================================================
module                  contents
======================  ==========================================================================================
model/blocks.py         Blocks, the block figures of one corner, and ModelError
model/plant.py          ring frequency by band and vctrl, band search, β and kick by ratio, path skew
model/loop.py           realignment factor, H_ref and H_vco, loop gain, bandwidth and phase margin, time constant
model/cycle.py          the cycle model (Controls, Reads, Loop), balance(), step_response(), open_loop_gain()
model/noise.py          the noise budget by source and the integrated jitter
model/icp.py            the fit of the icp table and the generator of rtl/icp_table.svh
model/report.py         the Results table below; evaluate(): every model figure of one corner; the noise plot
======================  ==========================================================================================

Block figures
-------------

Blocks.load(path) reads a JSON file and Blocks.from_dict(data) a mapping, nested by group or with dotted names.
Every figure below is required. A figure that is missing, not a number, not finite, of the wrong length or of the
wrong sign raises ModelError with its dotted name (for example ring.f_high[31]), and no figure ever takes a default.
Top-level keys that begin with an underscore are notes and are not read.

=========  ==========================================================  ============================================
group      figures                                                     from
=========  ==========================================================  ============================================
(top)      corner, vdd, temp, t_ref, wire                              the corner
ring       vctrl_low, vctrl_high, f_low[32], f_high[32], curves, h2,   ring bench, impulse sensitivity and .noise
           h3, isf_rms, noise_hz[M], freq_noise[M]
bias       noise_hz[M], freq_noise[M], settle_s                        .noise at the ring's input, start-up
realign    n16.beta, n16.kick_s, n16.band, n8.(same), beta_wire2       realignment bench, ±5 ps placements
cp         i_cp[16], offset_s, noise_white, noise_flicker              pump with the bias, with the pfd, .noise
pfd        reset_s                                                     pfd
lpf        r, r_acq, c1, c2                                            filter small-signal bench
path       replica_s, divider_s, trim_s[128]                           reference replica, divider and trim
signdet    offset_s, win_s                                             sign detector
vwin       low_v, high_v                                               window comparators
vhold      levels[4]                                                   bias ladder
refpath    jitter_white                                                reference buffer .noise
refin      dbc_hz                                                      the assumption -145 dBc/Hz, not measured
=========  ==========================================================  ============================================

Two figures of each of the ring and bias groups are spectra. noise_hz holds the frequencies of a sweep (M points,
at least two, rising) and freq_noise the ring's frequency noise in Hz²/Hz at each of them, one-sided. ring.freq_noise
comes from the ring's own devices through its current bias (pb and nb, behind the input filter cib), and ring.h2
and ring.h3 from the stage nodes alone. bias.freq_noise comes from the bias block's devices. Both are positive and
of the same length as their frequencies. The model reads a spectrum by straight lines in log-log between its
points and refuses a frequency outside them, so a sweep must cover the budget's 10 kHz to 125 MHz.

lpf.r_acq is the resistance that acq adds, so the series resistance with acq high is lpf.r + lpf.r_acq. A band's
frequency follows the straight line between f_low and f_high. Where ring.curves holds the band, a parabola through
its three points replaces the line inside their span, and the line is shifted to meet it outside. K_vco is the
slope where the band found runs at N f_ref. The band found is the highest band slower than N f_ref at vsearch
(vhold.levels[1]), as the logic's search returns it. β and the kick at ratios 9 to 15 are interpolated linearly
in the output frequency between the figures near 2 GHz (N = 8) and 4 GHz (N = 16).

Loop gain
---------

Let x_k be the ring edge's error at reference edge k, before the switch acts, and d_k the drift of the ring
over the period that follows. Realignment sets the error to (1 - β) x_k plus the switch's kick, and the divider
counts the ring edge after the switch has moved it. The PFD therefore sees::

    x_k+ = (1 - β) x_k,    x_k+1 = x_k+ + d_k,    X+ = (1 - β) D / (z - 1 + β)

against X = D / (z - 1) without the switch, with z = exp(sT) and T the reference period. The PFD sees the share::

    F(z) = 1 - β / (1 - (1 - β) z^-1) = (1 - β)(1 - z^-1) / (1 - (1 - β) z^-1)

of the ring's phase. F is 1 at β = 0. Below the realignment corner a = -ln(1 - β)/T (about 41 MHz at β = 0.64)
it goes as (1 - β) sT / β, which removes one integrator from the loop. The loop gain is::

    L(s) = I_cp Z(s) K_vco / (N s) · F(exp(sT)),    Z(s) = (1 + s R C1) / (s (C1 + C2 + s R C1 C2))

with K_vco in Hz/V and R = lpf.r, or lpf.r + lpf.r_acq with acq high. The bandwidth is the first frequency at
which the magnitude of L falls through one, and the phase margin is 180° plus the phase of L there. Well below a and below the zero
1/(R C1), the bandwidth is close to I_cp K_vco T (1 - β) / (2π N β (C1 + C2)).

model/loop.py also gives the loop gain of the cycle model exactly in z (Operating.sampled_gain). A charge q at the
start of a period puts q/C + q C1 / (C C2) exp(-t/τ2) on vctrl, with C = C1 + C2 and τ2 = R C1 C2 / C. The ring
drifts by -(K_vco T / N) times its integral over each period, and the PFD sees the sum of the drifts of the periods
before, times F(z). The two gains agree within 0.5 % at the bandwidth with realignment on. Without realignment at
the acquisition codes, where the loop crosses at 10 to 25 MHz, the sampled gain has 0.7 to 4.7° less phase margin,
and the fit of the acquisition codes uses it.

The sampled gain is rational in w = z^-1, so the closed loop's poles are the roots of a cubic::

    (1 - w)(1 - p w)(1 - (1 - β) w) + g w (T (1 - p w) + (C1 τ2 / C2)(1 - p)(1 - w)) = 0

with p = exp(-T/τ2) and g = I_cp K_vco T (1 - β) / (N C). Operating.closed_loop_poles returns them and
Operating.time_constant gives -1/ln|z| of the slowest, the reference cycles in which an error decays by e.
locked_time_constant(blocks, ratio) takes the locked loop (realignment on, acq low, the band found and its code
from icp_lookup), whose time constant sets the trim search's wait. With realignment on the slowest pole is real,
and the cycle model's step response decays by exactly that pole once the faster ones have died out.

H_ref and H_vco
---------------

Each realignment takes β of the output's error at the reference edge and holds that correction until the next
edge, which places it half a period late on average. The output phase is then::

    θ_out = H_ref θ_vco + H_vco θ_ref

    H_ref = 1 - β z^-1/2 / (1 - (1 - β) z^-1)
    H_vco = N β z^-1/2 / (1 - (1 - β) z^-1) · sin(ωT/2) / (ωT/2),    z = exp(jωT)

where θ_vco is the ring's own phase (its noise and what vctrl sets) and θ_ref the phase of the reference edge at
the switch, in reference radians. "A Multiple-Crystal Interface PLL with VCO Realignment to Reduce Phase Noise"
(Figure 4.6.4b) writes exp(+jωT) for a delay of one period, so its H_ref and H_vco are the complex conjugates of
these. The tests compare magnitudes and phases with the paper's printed equations at 3 and 60 MHz. At β = 0,
H_ref = 1 and H_vco = 0. At low frequencies H_ref vanishes and H_vco tends to N, so the reference sets the output.
Like the paper, H_ref leaves out the hold's sin(ωT/2)/(ωT/2) on the held correction, which moves the ring's share
of the jitter by under 1 % with the ring noise of the tt block figures. The budget leaves out the noise that
sampling folds down from above f_ref/2.

Cycle model
-----------

model/cycle.py steps the loop once per reference period, from one rising reference edge to the next. The logic's
outputs for a cycle are model.cycle.Controls, and the reads it gets back are model.cycle.Reads.

=======  ===================================================================================================
order    step
=======  ===================================================================================================
1        Reference edge. If ra_en was high at the previous falling edge, the switch pulls the ring edge nearest
         the reference by β of its error, at most SWITCH_RANGE_S (20 ps), and adds realign.*.kick_s.
2        PFD. The divider edge, counted after the switch has moved it, is compared with the reference. The
         error is the ring's error plus the path skew, path.divider_s + (path.trim_s[trim] - path.trim_s[64])
         - path.replica_s. The pump's current (bias settling included) flows for the magnitude of error - cp.offset_s at the
         start of the period, upward when the error exceeds cp.offset_s.
3        Filter. C2 on vctrl, R or R + R_acq to C1, and vhold through 10 kΩ while hold is high, solved exactly
         over the period. The 10 kΩ stands for the hold gate, the mux and the ladder, and matches the hold
         settling of the lpf testbench.
4        Ring. It runs at its band's frequency at the mean of vctrl over the period, times the bias settling
         factor, which rises to 99 % in bias.settle_s after en. The divider counts whole ring cycles.
         bias.settle_s is the later of the ring's current and ib_cp, and the same factor scales the pump.
5        Falling edge. sign is 1 when the error exceeds signdet.offset_s, win is 1 when the error's magnitude exceeds
         signdet.win_s, vlow and vhigh compare vctrl at the falling edge with vwin.low_v and vwin.high_v, and
         ra_en is sampled for the next reference edge.
=======  ===================================================================================================

The ring's phase is kept as the ring cycles that remain until the divider's next edge, so a ratio change takes
effect at the next count boundary. The PFD is tri-state: when the divider edge comes after the next reference edge,
up stays high for the whole period and the next reference edge pairs with that divider edge. A divider that runs
ahead by more than a period keeps dn high and its extra edges pass. The PFD therefore reads the sign of a large
frequency error, as the band search needs. The release block holds the divider and the PFD in reset while
div_rst is high and through the cycle in which it first goes low, and releases both just after the reference edge
that ends that cycle. A div_rst that rises resets both in its own cycle, and a div_rst low for a single cycle
releases nothing. Reads are 0 while the reset holds. The ring's phase at the release is uniformly random from a
generator seeded by Loop's seed, so the first counted edge comes up to one ring period late. The release cycle has
no comparison and error_s is NaN, so the first comparison comes two edges after the edge at which div_rst fell.
cp_en low stops the pump and leaves the network to itself.

========================================  ==========================================================================
interface                                 meaning
========================================  ==========================================================================
Controls(en, band, nsel, trim, icp,       the logic's outputs during one cycle, whole numbers in their code range;
vsel, ra_en, hold, acq, cp_en, div_rst)   nsel must lie in 8 to 16 while the divider counts
Reads(sign, win, vlow, vhigh)             what signdet and vwin give for that cycle
Loop(blocks, seed=1, skew_s=None,         a loop from cold, bias off, divider in reset; skew_s replaces the path
vctrl=0, v1=None)                         skew at mid trim code for a die with a skew of its own
Loop.step(controls) -> Reads              one reference period
Loop.vctrl, v1, error_s, freq_hz,         vctrl and the C1 voltage now, the last PFD error, the ring frequency now,
time_s, pulse_s, ref_shift_s              the time, the last PFD pulse, and an offset of the reference edges
                                          (later when positive) that steps the reference phase
Loop.frequency_scale                      factor on the ring's frequency at every band and vctrl (1 by default),
                                          set between steps for a slow drift such as temperature
Loop.in_lock(blocks, controls, vctrl,     a loop running in lock with the given controls, from balance() unless
v1, error_s, seed, skew_s)                given; error_s is the error of the first step, after its realignment
balance(blocks, ratio, band, trim, icp,   vctrl at which the locked loop's net change of vctrl per cycle is zero,
ra_en=1, skew_s=None)                     the error there (cp.offset_s), and the kick, the jump of the ring edge
                                          at each realignment, which the trim must bring to zero
step_response(blocks, ratio, band,        PFD error per cycle of a run whose reference steps later by step_s (5 ps)
trim, icp, step_s, after, cycles, ...)    after `after` (3) cycles, less that of the same run without the step
open_loop_gain(blocks, controls,          the cycle model's loop gain, with the pump driven by a sinusoidal error
frequencies)                              about the balance
========================================  ==========================================================================

At the balance the pump's net charge is zero, so the error is cp.offset_s and the ring's error after the switch is
x+ = cp.offset_s - skew. The ring must then drift each period by what the switch takes back, and the jump at each
realignment is (kick_s - β x+) / (1 - β). It vanishes at a skew of cp.offset_s - kick_s/β, which is where the trim
search should end. The step response of the loop bench's transistor runs is compared with step_response() from the
same state.

The cycle model is exact for the filter, but it takes the ring's frequency at the mean vctrl of each period, places
the whole pump pulse at the start of the period, and makes the switch linear within ±20 ps. The realignment bench
shows the shift flatten beyond 10 to 20 ps and the window close near 30 ps, so the model's switch is too strong for
errors between about 10 and 20 ps.

Noise budget
------------

model/noise.py carries each source to the output phase at 4 GHz (N = 16) and integrates from 10 kHz to 125 MHz.
The result is an estimate from simulated sensitivities and device noise. ngspice devices are silent in a transient,
so every density comes from .noise or from the ring's impulse sensitivity, and the reference input is an
assumption. With G = I_cp Z K_vco / s the forward path from PFD error to ring phase::

    U = (G F θ_ref + G θ_cp + θ_ring) / (1 + L),    θ_out = H_ref U + H_vco θ_ref

where U is the ring's phase and θ_cp = 2π i_n / I_cp the pump's noise as a PFD error.

=================  ====================================================  =====================================
source             density at its point of entry (one-sided)             to the output
=================  ====================================================  =====================================
ring               (ring.h2 + ring.freq_noise(f)) / f² + ring.h3 / f³    H_ref / (1 + L)
bias               bias.freq_noise(f) / f²                               H_ref / (1 + L)
charge pump        (cp.noise_white + cp.noise_flicker / f) times         H_ref G / (1 + L) · 2π / I_cp
                   pfd.reset_s / t_ref, the share of each period in
                   which the pump conducts
filter resistor    4 k T R, with R + R_acq while acq is high             H_ref 2π K_vco H_div / (s (1 + L)),
                                                                         H_div = C1 / (C1 + C2 + s R C1 C2)
reference path     (2π f_ref)² refpath.jitter_white                      H_ref G F / (1 + L) + H_vco
reference input    2 · 10^(refin.dbc_hz / 10), the assumption            H_ref G F / (1 + L) + H_vco
                   -145 dBc/Hz flat
=================  ====================================================  =====================================

The bias reaches the ring only through the voltage of its input ib, behind the ring's input filter, so its entry
is the ring's frequency noise bias.freq_noise and not a noise at a gate. Its share of the ring's jitter at each
corner is given on the Ring oscillator page (Bias share).

jitter_ps takes realignment on at the normal icp code, jitter_off_ps realignment off with acq high at the
acquisition code. With β = 0 the budget is the conventional charge-pump loop, which a test checks against a
separate textbook calculation. The divider, the PFD's own jitter and the output buffer have no block figures and
are not in the budget. ``python3 -m model.report --figures FIGURES.json --plot noise.png`` prints every figure of a
corner and draws the phase noise by source.

icp table
---------

The logic takes the pump code from two tables indexed by N and the band found, written by model/icp.py into
rtl/icp_table.svh as the functions icp_lookup and icp_acq_lookup. Each ratio has a row of 32 four-bit codes, and a
ratio outside 8 to 16 takes the row of 16, so every input is defined. ``python3 -m model.icp model/fit/tt.json
model/fit/ss.json model/fit/ff.json`` fits both tables and writes the file, whose first line names the figures it
came from. The model reads its codes back from that file, so model and logic use one table.

For each corner and ratio the fit finds the band, and the corners that find the same band at a ratio share a cell.
The normal code of a cell is the one whose worst bandwidth over those corners lies closest to 5.5 MHz in log,
with at least 60° of phase margin. The acquisition code is the code at or below it, with realignment off and acq
high, that has the best worst phase margin of the sampled loop among the codes that damp the loop by at least 0.7,
where ζ = (R C1 / 2) sqrt(I_cp K_vco / (N (C1 + C2))). Bands between fitted cells take codes interpolated linearly
in the band, and bands beyond them the code of the nearest cell.

model/fit holds the inputs of the committed table, the figures that the fit reads (model.icp.FIT_FIGURES) of one
model bench run at each corner, written by ``python3 benches/model.py --corner C --write-fit model/fit/C.json``.
Each file names that command in its "_source" field. They are measured on the schematic at wire 1, with lpf.c2
the whole vctrl node beside C1 (the filter, vwin's inputs, the pump's output and the ring's control input). The
curves are not among them, so the fit takes K_vco from the straight line between the band table's two ends.

Results
-------

Model figures, not measurements. The figures in model/fit are schematic figures at wire 1 from the model bench run
at each corner. The text between the two comments below is the output of the command it names.

.. generated by python3 -m model.report model/fit/tt.json model/fit/ss.json model/fit/ff.json; do not edit

Generated by ``python3 -m model.report model/fit/tt.json model/fit/ss.json model/fit/ff.json`` from the fit figures
it names and the committed table (rtl/icp_table.svh). Bandwidth and phase margin come from L(s), and the acquisition
margin in parentheses from the sampled loop.

=====  ======  ====  =====  =====  =============  ==========  =====  =============  ==========  ======  =====
N      corner  band  K_vco  β      code (I_cp)    bandwidth   PM     acq code       acq         acq PM  ζ
                     GHz/V                        MHz         deg    (I_cp)         bandwidth   deg
=====  ======  ====  =====  =====  =============  ==========  =====  =============  ==========  ======  =====
8      tt      2     1.219  0.697  5 (77.8 μA)    5.64        84.3   0 (13.7 μA)    15.8        52.5    0.81
                                                                                                (50.7)
8      ss      4     1.111  0.697  6 (99.1 μA)    5.49        85.3   0 (15.4 μA)    17.4        50.9    1.05
                                                                                                (49.2)
8      ff      1     1.276  0.704  4 (56.2 μA)    5.12        84.4   1 (23.0 μA)    22.4        51.8    0.76
                                                                                                (47.9)
16     tt      18    1.065  0.661  11 (151.2 μA)  5.66        83.7   1 (26.8 μA)    13.9        51.9    0.74
                                                                                                (50.4)
16     ss      23    0.892  0.660  15 (205.4 μA)  5.40        84.8   1 (30.1 μA)    14.2        52.2    0.93
                                                                                                (50.9)
16     ff      16    1.166  0.660  9 (110.6 μA)   5.62        83.0   3 (45.3 μA)    20.5        51.2    0.72
                                                                                                (47.9)
=====  ======  ====  =====  =====  =============  ==========  =====  =============  ==========  ======  =====

Over every ratio from 8 to 16 at tt, ss and ff, the table gives 5.12 to 5.87 MHz and 83.0 to 85.3° with realignment
on, and a damping of 0.71 to 1.05 with 47.5 to 51.4° in the sampled loop at the acquisition codes. lpf.c2, the whole
vctrl node beside C1, is 65.7, 79.5 and 54.5 fF at tt, ss and ff. Every ratio at every corner meets the bandwidth of
3 to 10 MHz, the phase margin of at least 50°, and the 45° aimed at in the sampled acquisition loop. The normal code
is the top one (15) at N = 16 at ss, so the table has no code to spare there.

.. end of the generated text

The fit figures hold no curves, so K_vco here is the slope of the band table's straight line. The model bench
evaluates the same table with each corner's whole figures, curves included (Model bench, Results).

Checks
------

The tests in tests/test_model_*.py use the typed test inputs in tests/cases/model_blocks_tt.json, which are not
measurements.

==========================  ==================================================================================
test file                   what it checks
==========================  ==================================================================================
test_model_blocks.py        every figure required; missing, garbled, non-finite, short and wrongly signed
                            figures fail by their dotted name; a spectrum of another length than its
                            frequencies, or with falling frequencies, fails by name; nested and dotted
                            forms agree
test_model_loop.py          H_ref and H_vco against the paper's printed equations; F at its limits; a
                            hand-solved bandwidth and phase margin; the sampled gain against the cycle model's
                            open loop within 1 % and 0.5°; the unity-gain frequency of L(s) against the cycle
                            model; the closed-loop error against a sinusoidal reference phase in the cycle model;
                            the closed-loop poles as roots of the sampled gain; the time constant against the
                            cycle model's decay within 1 % at N = 8 and 16 and with acq high
test_model_cycle.py         balance, drift, realignment by β and its 20 ps range, the ra_en timing, the pump
                            charge, reads, hold, the release one cycle after div_rst falls and its phase,
                            reset at once, band-search reads, tri-state slipping, bias settling, step
                            response, the frequency scale
test_model_noise.py         the budget at β = 0 against a textbook loop; known jitter integrals; log-log
                            reading of a spectrum; the jitter of a flat bias spectrum; a spectrum short of
                            the band fails by name; evaluate()
test_model_icp.py           the fit picks the worst corner in either order; the written table reads back; the
                            committed table is the fit of model/fit; every fitted cell meets its targets
test_model_report.py        the Results table of model/fit has a row for N = 8 and 16 at each corner with the
                            committed codes and names its command; a missing or garbled figure file fails by
                            its name
==========================  ==================================================================================
