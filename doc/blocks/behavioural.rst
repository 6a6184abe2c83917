Behavioural stand-ins
=====================

Every one of the twelve blocks has a behavioural stand-in in benches/behavioural/, a subcircuit with the
name, ports, signal meanings, levels and nominal timing of the transistor cell. The loop was first closed with
all twelve stand-ins, and each transistor cell is then swapped in alone while the loop must stay locked. The
stand-ins use ideal elements (B-sources, ideal resistors and capacitors) and are never placed in circuits/.

Modelling
---------

Logic is modelled in continuous time so that the simulator sees smooth waveforms and no event jitter. An input
is turned into a level between 0 and 1 by a tanh comparator at half of vdd. Every delay is a pair of timers, one
started by each edge, that ramp at 1 V per 100 ps and set or clear a state node once they pass the delay. The
delay therefore does not depend on the input slope, and a replica built from the same lines has the same delay.
Flip-flops are master and slave nodes that follow their input only in their own clock phase. Outputs are the
state times vdd behind a source resistance. Codes are read from the pins, so the same netlist serves every band,
trim, ratio and current code.

In an operating point the timers rest at zero and each state follows its input, because the timers' settled
values near 100 V keep the solver from converging. The ring starts from a fixed phase through an initial condition
inside its subcircuit, so the stand-ins also start cleanly from the loop deck's initial conditions without an
operating point.

Blocks
------

The figures below were measured at tt with ``python3 benches/behavioural_loop.py --timing``, which runs the top
level open loop at the lowest, mid and highest trim codes and drives the PFD and the sign detector from sources.
They were measured with the earlier six-bit trim stand-in, at codes 0, 32 and 63, and the script now runs codes 0,
64 and 127.

.. list-table::
   :header-rows: 1

   * - block
     - model
     - measured at tt
   * - refbuf
     - ref_pg and ref_ra from timers on refin; ref_pfd from ref_ra through copies of the stand-in tap buffer,
       trim at mid code (61.6 ps) and divider output gate, with the same wire loads
     - ref_pg leads ref_ra by 77.3 ps; ref_ra edge 11.0 ps (10 to 90 %); ref_ra to ref_pfd 89.39 ps
   * - pulsegen
     - ra_en taken on the falling edge of ref_pg; a window timed from the rising edge; pulse_b is the
       complement from the same state
     - 51.4 ps from ref_pg to the opening, which comes 25.9 ps before ref_ra; 50.3 ps wide
   * - raswitch
     - conductance of 0.5 mS between ref_ra and ra while pulse is high and pulse_b low, 0.3 fF on each side
     - see below
   * - vco
     - phase oscillator with the frequency law below, ra behind 2 kohm, tap a timed copy of the wave that
       drives ra
     - ra to tap 13.43 ps (measured while tap still followed ra)
   * - outbuf
     - timed copy of tap behind 200 ohm
     - tap to clkout 16.86 ps; edge 14.2 ps into 20 fF
   * - trim
     - timed copy of tap, delay 38.56 ps + code x 0.36 ps in the timer, 61.6 ps at code 64 as in the refbuf
       stand-in's replica
     - tap to dclk 7.49, 64.98 and 119.66 ps at codes 0, 32 and 63 of the six-bit stand-in (4 ps + code x
       1.8 ps)
   * - divider
     - counter held as a voltage (1 V a count) in a master and slave pair, loaded while dclk is low and
       wrapping from N to 1; div is dclk gated by the latched terminal count, through a timer
     - dclk to div 11.24 ps; first div edge on the 16th dclk rising edge after div_rst falls
   * - pfd
     - two flip-flops with the data input high, cleared by a reset timed from both outputs, or by rst
     - up and dn both high for 39.99 ps at zero error
   * - signdet
     - arbiter node that rests at the middle, is pushed by the first request and regenerates; a timer on the
       lead; both decisions retimed on the falling edge of ref_pfd
     - sign 1 for leads of 1, 15 and 30 ps and 0 for the same lags; win 1 at 30 ps only
   * - cp
     - (1 + code) x 12.8 uA scaled by the ib current over 5 uA, steered by up against up_b and dn against dn_b;
       each source turns off within 0.1 V of its rail; cp_en low turns both off
     - as drawn (140.8 uA at code 10 with 5 uA in ib)
   * - lpf
     - ideal R = 2 kohm, C1 = 0.5 pF, C2 = 10 fF and R_acq = 50 kohm, scaled by rfac and cfac; the acq and hold
       switches are 100 ohm conductances
     - as drawn
   * - bias
     - 10 uA / rfac into ib_vco and 5 uA x cfac into ib_cp, both off with en low; vhold is 16, 19, 28 or 40
       fifty-sixths of vdd behind 5 kohm
     - as drawn

The delay from ref_pg to the opening of the pulse was set to that of the transistor pulse generator, and the
lead of ref_pg over ref_ra follows from it. With a 39 ps lead the transistor pulse generator opened its window
12.6 ps after the ref_ra edge.

The ib inputs of the vco and cp stand-ins are resistors to vss (30 kohm and 60 kohm), so that both sit near
0.3 V as a diode-connected device would. Note that the stand-in trim holds its delay only while it stays under
half the clock period, because each edge has its own timer. At 4 GHz the six-bit stand-in's step was 1.80 ps up
to code 32 and 1.76 ps above it, where its delay came within a few picoseconds of half the period. The seven-bit
stand-in's delay is about 84 ps at code 127, against the 125 ps of half the period.

Ring and realignment
--------------------

The ring is a point on the unit circle that turns at 2 pi f, with

  f = (f_band(code) ib / 10 uA) + K_vco (vctrl - 0.2 V), f_band(code) = 1.5 GHz + code x 0.14 GHz,
  K_vco = 0.7 GHz/V.

The values at the top of vco.sp serve the all-stand-in loop below. The loop bench fits them to its corner
(see Fitted stand-ins in the loop bench).
The ring node ra is a smooth square wave driven through 2 kohm. The current drawn out of ra is fed back into the
phase, weighted by the cosine of the phase, so that pulling ra towards ref_ra moves the ring edge as a switch
does to a ring node. tap follows the wave before the 2 kohm, so that the divider counts the ring's phase and not
the ra crossing that the switch holds (Design failures, Stand-in counting the held ra crossing). The weight (pull = 1.45) was chosen for beta near 0.5 at 4 GHz.

Beta was measured with ``python3 benches/behavioural_loop.py --beta``. The stand-in ring and raswitch run free,
and one reference edge is placed 5 and 10 ps before and after a ring edge with a 50 ps pulse around it. Beta is
the slope of the shift of the later ring edges against the edge error, by least squares. The kick at zero error
scales with the ring period. It is most likely the switch carrying part of the load current of ra during the
pulse, so that the ring is slowed less by its own load for one edge.

.. list-table::
   :header-rows: 1

   * - ring frequency
     - band
     - beta
     - kick at zero error (ps)
   * - 4 GHz
     - 17
     - 0.489
     - 0.56
   * - 2 GHz
     - 3
     - 0.403
     - 1.28

Closed loop
-----------

``python3 benches/behavioural_loop.py`` builds the loop deck from circuits/dectile.sp with the stand-ins in
place of the cells. By default all twelve blocks are stand-ins, and ``--transistor cp,pfd`` keeps the named
cells from circuits/. The run is at N = 16 (4 GHz), band 17, trim code 64, icp code 10, realignment on, with a
largest time step of 1 ps. div_rst falls at 0.5 ns.

The loop deck starts without an operating point. The inner nodes of the charge pump, filter and bias are taken
from a separate run of those three blocks at rest with vctrl held (10 reference cycles when all three are
stand-ins, 100 when any is a transistor cell, so that the switched capacitor of the bias settles). Two short
passes of the loop deck follow, with the reference held high until after the first divider edge. The first
measures the free-running ring and moves the vctrl preset by the frequency error over K_vco. The second finds the
first divider edge and the delay from refin to ref_pfd. The reference's first rising edge is then placed so that
ref_pfd leads that divider edge by 30 ps, and the loop runs 40 reference cycles. With ``--trim auto`` the trim
code is chosen from the skew of the first pass and a step of 0.36 ps.

Lock means that every divider edge of the last 20 reference cycles is within 10 ps of the reference at the PFD
and the mean output period is T_ref / 16 within 0.1 %. The spur is taken from the clkout edge times, and the
supply power and the vctrl drift per cycle from the last 16 cycles. Any failed simulation or measurement makes
the script exit with an error.

The results at tt are given below, one run each, with the transistor cells as they stood when the runs were
made and with tap still following ra. CPU is the time of the loop run alone, and the last column is the number of time points it wrote. The vco
run used band 19, a vctrl guess of 0.41 V with K_vco = 0.98 GHz/V for the preset, and ``--trim auto``, which
chose code 36 for a skew of -7.3 ps at code 32. These runs used the earlier six-bit trim and its stand-in, with
a step of 1.8 ps and mid code 32.

.. list-table::
   :header-rows: 1

   * - transistor cell
     - locked
     - worst error (ps)
     - spur (dBc)
     - vctrl drift (uV/cycle)
     - CPU (s)
     - time points
   * - none
     - yes
     - 0.40
     - -47.0
     - 29.0
     - 151
     - 164640
   * - cp
     - yes
     - -0.29
     - -39.9
     - 68.0
     - 361
     - 164685
   * - pfd
     - yes
     - 0.15
     - -41.6
     - 54.6
     - 290
     - 164680
   * - outbuf
     - yes
     - 0.42
     - -46.7
     - 30.5
     - 218
     - 164641
   * - pulsegen
     - yes
     - 0.46
     - -46.5
     - 32.7
     - 336
     - 164641
   * - raswitch
     - yes
     - 0.77
     - -35.6
     - 42.0
     - 193
     - 164639
   * - lpf
     - yes
     - 0.48
     - -48.7
     - 33.8
     - 223
     - 164640
   * - signdet
     - yes
     - 0.35
     - -48.0
     - 24.6
     - 413
     - 164637
   * - vco
     - yes
     - -0.34
     - -47.5
     - -30.6
     - 391
     - 164712
   * - bias
     - no
     - no figure
     - no figure
     - no figure
     - no figure
     - no figure

The bias run did not reach the loop. From the loop deck's initial conditions the transistor bias drove ib_vco to
zero within 50 ps and held it there, so the ring stopped and the first pass found no divider edge. The same cell
gives 0.303 V on ib_vco in the rest run, which starts from an operating point. The refbuf cell could not be tried,
because it does not drive ref_pfd yet, and trim and divider have no cells.

With the raswitch cell the kick rises to 4.1 ps (spur -35.6 dBc). The charge that the cell injects onto ra
reaches the stand-in ring's phase through the same current path as the pull, so part of this kick may belong to
the stand-in and not to the cell.

The cp run drifts most, and a static check of that cell at vctrl = 0.43 V and code 10 gave 142 uA up against
88 uA down.

Supply power is not modelled in the stand-ins. Only the bias currents, the charge pump's up current and the
transistor cells draw from vdd, so the power figure of a run measures the transistor cells that it contains.

The loop still settles slowly at the end of 40 cycles. In the all-stand-in run the error at the PFD decays
towards zero with a time constant of about 60 reference cycles (a fit over cycles 10 to 40), and vctrl rises by
about 29 uV a cycle at the end, so the spur and the kick of these runs include the tail of the settling.

Time step
---------

Six reference cycles of the all-stand-in loop were run at several largest steps. With 1 ps the errors at the PFD
agree with a 0.25 ps run within 0.1 ps and the clkout edges within 0.4 ps. A 2 ps step halves the CPU time and
is good to about 0.4 ps at the PFD, which is enough for lock but not for the spur. At 5 ps the errors move by up
to 3 ps.

Fitted stand-ins in the loop bench
----------------------------------

The settling run of the loop bench (benches/loop.py) replaces only the ring and the divider by their stand-ins,
and sets their parameters from the corner's block figures and from short runs of the stand-ins behind the
transistor reference buffer, pulse generator, switch, trim and pfd (benches/loop_standin.sp). Every other block
stays on transistors.

.. list-table::
   :header-rows: 1

   * - parameter
     - value
     - fitted to
   * - vco fzero, fstep
     - 0
     - the frequency law becomes kvco (vctrl - vlow) and no longer follows the bias current
   * - vco kvco, vlow
     - the line through the model's ring frequency and K_vco of the found band at the preset vctrl
     - ring.curves, as model.plant reads them, scaled so that the free stand-in runs at that frequency
   * - vco rib, ibnom
     - the voltage and current of the ring's input diode in the rest-state run
     - the bias output sees the load that the ring gives it
   * - vco pull
     - 2.4 to start, then a secant on beta
     - realign.n16.beta within 0.01, from reference edges placed 5 ps early, on time and 5 ps late
   * - divider dgate (vco dtap if dgate would fall under 2 ps)
     - what closes the ra-to-div delay
     - path.divider_s plus the trim offset from mid code, path.trim_s

The free frequency depends on pull, because the load current of ra reaches the phase through the same weight, so
kvco is scaled again after each change of pull until the free stand-in is within 0.02 % of its target. Once beta
holds, only the free run is repeated.

At tt, with block figures typed for development of the bench (ring curve of band 20 from ring-alone runs of the
transistor ring), pull 2.4 gave beta 0.631 against 0.64 and a kick at zero error of -1.00 ps, and the free ring
ran at 4.0256 GHz after one scaling. The fit took 82 to 110 CPU seconds. The kick is not fitted. Its difference
from realign.n16.kick_s moves the balance of the transistor runs, and the bench allows for it when it places them.
