Design review
=============

The plan was reviewed before design work by reading and arithmetic, with no simulation, and again later for a
second set of cases (C1 to C4). Each finding below gives the failing case, its severity, the fix and the test or
run that covers it. A part that is not built yet is named with the run that will cover it.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 5 35 9 30 21

   * - #
     - failing case
     - severity
     - fix
     - covered by
   * - R1
     - A sign-only band search at the preset voltage returns the highest band below the target, which can be a
       whole step below it, so vctrl rails unflagged.
     - serious
     - Search with vctrl at vsearch (an eighth of the range above the low limit). 2.0 GHz at ff and 4.0 GHz at ss
       lie inside bands 1 to 30. cal_err comes from an acquisition time-out or a vctrl rail.
     - ring bench at every corner (rows ring_band1_low and ring_band30_high); band search cases of the logic
       bench, not built yet
   * - R2
     - After a divider restart a stale UP pairs the reference with the wrong divider edge, and a fast trial band
       reads slow for about 20 cycles.
     - serious
     - div_rst clears the PFD with the divider, both released on one reference edge.
     - release bench (pfd and divider released together, 5 % fast and slow)
   * - R3
     - sign changes at the DN edge, close to the edge that clocks the logic's synchroniser, so the logic can read
       the wrong cycle and trim to the wrong end.
     - serious
     - signdet retimes sign and win on the falling reference edge and holds them for a whole period.
     - signdet bench (arrival either side of zero); logic bench sweep of the arrival, not built yet
   * - R4
     - Charge-pump and detector offsets reach the residual kick unscaled. A kit flip-flop decides 3 to 20 ps off
       zero (-36 to -22 dBc).
     - serious
     - A symmetric arbiter with offset under 2 ps (3 sigma). Each trim decision reads after four blanked pulses.
       The trim code is frozen after the search.
     - signdet bench (systematic offset); the mismatch bench, not built yet (3 sigma offset); spur row of the loop
       bench
   * - R5
     - Five trim bits give too little range once switched loads shrink the step at ff.
     - serious
     - Six trim bits, step at most 2.5 ps at ss, range at least 50 ps each side at ff.
     - trim bench at every corner; trim_cover row of the mismatch bench, not built yet
   * - R6
     - Bandwidth spreads 7 to 12 to 1 over K_vco, beta and the passives, against 3.3 to 1 allowed.
     - serious
     - ib_cp from a switched capacitor of the filter's kind, so I_cp/C1 holds. A 4-bit icp code set from a table
       fitted by the model.
     - bias bench (I_cp/C1 at every corner); bandwidth rows of the model, not built yet
   * - R7
     - With realignment off the damping is 0.27 and the phase margin 16 to 25 degrees.
     - serious
     - An acq input adds a second resistor during acquisition, with its own icp code.
     - lpf bench (series resistance with acq low and high); relock row of the model, not built yet
   * - R8
     - A ratio write during the trim search keeps a half-searched trim code.
     - moderate
     - A trim-valid flag. A write during calibration restarts the calibration.
     - logic bench, not built yet
   * - R9
     - A loop that drifts out of band with realignment on shows only d/beta at the PFD and keeps lock high.
     - moderate
     - A window on vctrl detects the out-of-band loop (see C3).
     - logic bench, not built yet
   * - R10
     - A trim failure leaves the tile without a clock.
     - moderate
     - On a trim failure the loop stays locked with realignment off and cal_err is set.
     - logic bench, not built yet
   * - R11
     - A whole transistor settle at every corner costs about 40 minutes a corner.
     - moderate
     - Block benches run in parallel workers. The loop run is sized by cycles, and its CPU time is printed.
     - loop bench (loop_cpu_min)

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 5 35 9 30 21

   * - #
     - failing case
     - severity
     - fix
     - covered by
   * - C1
     - The ring runs free when the divider is released, so the first counted edge can come one ring period late.
       On a 4-cycle window at N = 8 a band 50 MHz fast reads slow and is kept, although 2.0 GHz lies below its
       range.
     - serious
     - After the search the found band is tested again over 16 cycles and the search steps down one band if it
       reads fast.
     - rule in the control logic's description; logic bench case, not built yet (case:band_recheck in
       signoff/pending). The divider gives its first edge after exactly N dclk edges for N = 8 to 16 (divider
       bench), so the only late start left is the ring's own phase at the release.
   * - C2
     - Nothing matched the trim and divider delay on the reference side, so the tap edge met ref_ra about 110 ps
       late. At 4 GHz the opposite ring edge nearly covers it, at 2 GHz it does not, and realignment disturbs the
       ring away from its edge.
     - serious
     - ref_pfd is taken from ref_ra through a replica of the tap buffer, the trim at mid code and the divider's
       output gate. tap is separated from ra by fixed stages only.
     - refbuf bench (path skew at N = 8 and 16 with one trim code, row replica_skew_spread); the loop bench's
       skew at the chosen trim code
   * - C3
     - With the trim frozen a healthy loop keeps a residual kick of one sign, so loss of lock from runs of
       one-sided sign reads fires on a locked loop.
     - moderate
     - A vctrl window comparator with its own logic input detects the out-of-band loop.
     - rule in the control logic's description; the comparator and the logic bench case, not built yet
       (case:vctrl_window in signoff/pending)
   * - C4
     - A spur taken from a short run depends on the preset vctrl, not on the skew, because only the slow loop moves
       vctrl to the value that the skew demands.
     - serious
     - The spur is taken from the whole transistor settle and is given only when vctrl has stopped moving: its
       drift over the last 16 cycles must change the kick by less than 0.25 ps.
     - loop bench (spur_dbc and its drift check)
