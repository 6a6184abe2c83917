Design review
=============

The plan was reviewed before design work by reading and arithmetic, with no simulation, and again later for a
second set of cases (C1 to C4). The first closed loop and the plan revised after it were reviewed in the same way
(R12 to R23), with one short simulation of the bias and pump and one of the ring's sensitivity to its bias. The
calibrated loop was reviewed on dice as well as corners (R24 to R31), with the mismatch bench's seeds at tt taken
through cold start in the loop model with the logic and a few short ring, release and leakage decks. R27, R29 and
R31 are not built yet. Each finding below gives the failing case, its severity, the fix and the test or run that
covers it.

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
     - ring bench at every corner (rows ring_band1_low and ring_band30_high); logic bench cases band_top_third,
       band_end_low and band_end_high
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
     - signdet bench (arrival either side of zero); logic bench case sign_arrival_sweep
   * - R4
     - Charge-pump and detector offsets reach the residual kick unscaled. A kit flip-flop decides 3 to 20 ps off
       zero (-36 to -22 dBc).
     - serious
     - A symmetric arbiter with offset under 2 ps (3 sigma). Each trim decision reads after four blanked pulses.
       The trim code is frozen after the search.
     - signdet bench and the model bench's detect_edges job (systematic offset); the mismatch bench (3 sigma
       offset 5.85 to 9.87 ps, and the pump's spread, both unmet and listed); spur row of the loop bench
   * - R5
     - Five trim bits give too little range once switched loads shrink the step at ff.
     - serious
     - Six trim bits, step at most 2.5 ps at ss, range at least 50 ps each side at ff. The six-bit trim has
       since been replaced by the seven-bit trim of R24.
     - trim bench at every corner; trim_cover row of the mismatch bench (2.85 to 4.46, six-bit trim)
   * - R6
     - Bandwidth spreads 7 to 12 to 1 over K_vco, beta and the passives, against 3.3 to 1 allowed.
     - serious
     - ib_cp from a switched capacitor of the filter's kind, so I_cp/C1 holds. A 4-bit icp code set from a table
       fitted by the model.
     - bias bench (I_cp/C1 at every corner); rows bandwidth_n8 and bandwidth_n16 of the model bench
   * - R7
     - With realignment off the damping is 0.27 and the phase margin 16 to 25 degrees.
     - serious
     - An acq input adds a second resistor during acquisition, with its own icp code.
     - lpf bench (series resistance with acq low and high); model bench (phase margin with realignment off,
       reported); row relock
   * - R8
     - A ratio write during the trim search keeps a half-searched trim code.
     - moderate
     - A trim-valid flag. A write during calibration restarts the calibration.
     - logic bench cases ratio_write_off to ratio_write_fail, one in every sequencer state
   * - R9
     - A loop that drifts out of band with realignment on shows only d/beta at the PFD and keeps lock high.
     - moderate
     - A window on vctrl detects the out-of-band loop (see C3).
     - logic bench cases drift_fast and drift_slow
   * - R10
     - A trim failure leaves the tile without a clock.
     - moderate
     - On a trim failure the loop stays locked with realignment off and cal_err is set.
     - logic bench cases trim_end_low and trim_end_high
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
     - logic bench case band_recheck. The divider gives its first edge after exactly N dclk edges for N = 8 to 16 (divider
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
     - vwin bench (thresholds at 14/56 and 43/56 of vdd); logic bench cases drift_fast, drift_slow and
       one_sided_sign
   * - C4
     - A spur taken from a short run depends on the preset vctrl, not on the skew, because only the slow loop moves
       vctrl to the value that the skew demands.
     - serious
     - The spur is taken where vctrl has stopped moving. This was first a drift check on the whole transistor
       settle, which did not settle in CI time. The spur now comes from two transistor runs that bracket the
       vctrl of zero net change per cycle (R17).
     - loop bench (spur_dbc, interpolated at the balance)

Review of the first loop and of the revised plan
------------------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 35 9 30 21

   * - #
     - failing case
     - severity
     - fix
     - covered by
   * - R12
     - ib_vco was copied from a 0.2 pF node behind 100 kΩ. The ring moved 44 GHz/V with that node, 47 times
       K_vco, so the resistor's noise alone gave an estimated 5.5 ps at tt.
     - serious
     - The ring current's copy and its reference are degenerated by 10 kΩ each, and the copy's gate (gvcf) sits
       on 4 pF behind 5 kΩ. en opens a switch in the copy's source.
     - ringbias bench (sensitivity to each bias node; after the ring's noise redesign -13.3 GHz/V to gvcf and
       42.6 GHz/V to the ring's filtered input at tt); the bias as its own source in the model bench's noise
       budget (0.077, 0.039 and 0.121 of the ring's own jitter at tt, ss and ff: over a tenth at ff, pending)
   * - R13
     - The loop deck started every node at zero under uic, and the preset vctrl was read from the ring during that
       start, so the preset was off by 13 to 18 mV and the loop failed at ff. The failure note blamed
       device-internal nodes, which the kit's cards do not create.
     - serious
     - Transistor runs start with the ring running: nodes pinned by .ic without uic, the ring's nodes from a
       ring-alone run, divider and PFD in reset. The failure note is corrected.
     - loop bench transistor runs at every corner
   * - R14
     - The lock figure was 1 while vctrl still moved 0.13 mV a cycle, enough to move the kick by 1.9 ps over 16
       cycles.
     - serious
     - Lock also needs vctrl to move less than 0.05 mV a cycle over the last 20 cycles of the settling run.
     - test of the lock measurement on a drifting record (tests/test_measure.py); loop bench
   * - R15
     - The vhold mux and both bias amplifiers shared one ladder, so closing hold moved the amplifiers' reference
       by 75 mV and ib_vco by 15 %.
     - moderate
     - The current references have their own ladder (28 µW).
     - holdstep bench (largest move of ib_vco and ib_cp, under 0.1 % at every corner)
   * - R16
     - CI took 67 minutes wall and about 230 CPU minutes with only three benches.
     - serious
     - The two-run loop, a CPU budget for each bench, long sweeps as make targets, every bench printing its CPU
       time.
     - CI's printed wall time; each bench's cpu_min
   * - R17
     - A phase step inside the runs that give the spur reads as kick, and puts 1 to 2 mV on the filter.
     - serious
     - The spur runs carry no step and leave out the first three cycles. A twin run carries the step.
     - loop bench
   * - R18
     - beta over ±20 ps (0.37 at ff) is far below the small-signal slope near lock (0.62 to 0.70), which
       misplaces the realignment corner and the icp table.
     - serious
     - beta is fitted over -5, 0 and +5 ps everywhere, with a budget of 0.5 to 0.75, and the step is 5 ps.
     - realign bench at every corner; model.beta
   * - R19
     - The loop bench as first planned would take 85 to 100 CPU minutes a corner.
     - serious
     - beta from ±5 ps placements only, a settling run at up to 2 ps steps from one 100-cycle rest state, one
       round of three transistor runs, workers capped. A third plain run follows only when the first two do not
       bracket the balance (at ss, about 9 CPU minutes more).
     - each bench's printed CPU time
   * - R20
     - vwin's low threshold inside the control range left 37.5 mV to vsearch against 15 mV sigma of offset, so a
       lock point just above vsearch could relock forever.
     - moderate
     - Thresholds just outside the control range, at least 3 sigma clear of vsearch and the highest lock point.
     - vwin bench; vwin offset in the mismatch bench (3 sigma clearance 33 mV or more from vsearch, 0.6 mV or
       more from the high limit)
   * - R21
     - After a trim failure realignment went off with acq low (damping about 0.21), the released drift fired win,
       and the tile relocked every 2.4 µs.
     - moderate
     - On a trim failure the logic sets acq high and the acquisition icp code, then turns realignment off,
       ignores win for 64 cycles and keeps realignment off until reset.
     - logic bench cases trim_end_low, trim_end_high and ratio_write_fallback
   * - R22
     - A transistor run started from a behavioural settle has no state for the divider's dynamic nodes, so its
       count starts anywhere.
     - moderate
     - The transistor runs start divider and PFD in reset with div_rst high and release both on the first
       reference edge.
     - loop bench (exactly N output cycles a period)
   * - R23
     - The divider counts the ring edge after the switch has moved it, so the PFD sees (1 - beta) of the ring's
       error. The first loop's bandwidth was 0.9 to 1.7 MHz by an exact cycle model, under the 3 MHz row.
     - serious
     - The loop is resized from the model: R 2 kΩ, R_acq 50 kΩ, C1 0.5 pF, C2 10 fF, I_cp of (1 + code) units of
       about 13 µA, and an icp table indexed by N and band. The model's loop gain is checked against its own cycle
       model, and the settling run starts at the model's balance.
     - rows bandwidth_n8, bandwidth_n16, phase_margin_n8, phase_margin_n16; tests/test_model_loop.py and
       tests/test_model_cycle.py

Review of the calibrated loop
-----------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 35 9 30 21

   * - #
     - failing case
     - severity
     - fix
     - covered by
   * - R24
     - The PFD sees the ring after the switch, so the kick is β/(1-β) times the path skew, 1.94 times at
       β = 0.66. One six-bit trim code (1.2 to 2.2 ps of skew) moved the kick by 2.3 to 4.3 ps against 4.45 ps
       for -35 dBc at 4 GHz, and the logic bench accepted a trim within two codes.
     - serious
     - A seven-bit trim (codes 0 to 127, mid code 64) whose upper bits switch three unary cells, so that it is
       monotonic by construction. Its step is at most 0.43 ps, which moves the kick by at most 1 ps at β up to
       0.70, and it reaches at least 22 ps on each side of mid code. The reference buffer's replica holds the
       trim at code 64. The logic bench judges every trim search by its kick at the model's balance, bounded to
       4.45 ps, and not by its distance in codes.
     - trim bench at tt, ss and ff (largest step 0.390 to 0.414 ps, smallest 0.245 to 0.279 ps, ranges of
       22.85 ps or more; the step and range miss by small margins at two crossings, see Design failures, Trim
       step and range at two crossings); tests/test_blockfigs.py (test_trim_delays_read_back_a_known_step,
       test_trim_steps_fail_monotonicity_on_a_swapped_pair); tests/test_logic_cosim.py
       (test_kick_limit_is_the_spur_row_at_4_ghz); logic bench cases skew_sweep_tt, skew_sweep_ss and
       skew_sweep_ff (worst kick 0.76 to 0.96 ps); the path deck of the mismatch bench (trim_cover 2.64, 2.12
       and 3.36); the dice of the mismatch bench (worst kick at N = 16 1.02, 1.27 and 0.75 ps at tt, ss and ff)
   * - R25
     - The trim search ran with acq high and the acquisition icp code, where the realigned loop's time constant
       is near 39 cycles, and each decision waited 48 cycles, so every read carried about 30 % of the previous
       trial's kick. In the model with the logic 11 to 15 of the 29 dice that lock ended on another code than
       settled decisions would give.
     - serious
     - The search runs at the locked icp code with acq low and realignment on. Each decision waits 24 cycles,
       at least three time constants of that loop at its slowest corner and ratio, which
       model.loop.locked_time_constant puts at 5.8 to 6.7 cycles over N = 8 to 16 at tt, ss and ff. The binary
       search blanks two pulses, so that a trial code far from the right one does not run away, and six single
       steps follow.
     - tests/test_logic_timing.py (test_each_trim_decision_waits_three_time_constants,
       test_parameters_are_read_from_the_rtl); tests/test_model_loop.py
       (test_time_constant_matches_the_cycle_model_decay, test_locked_time_constant_takes_the_table_code);
       logic bench cases coldstart_tt, coldstart_ss and coldstart_ff (acq low and the code of icp_lookup
       during the search) and skew_sweep_tt, skew_sweep_ss and skew_sweep_ff (the die's skew over the mean and
       3σ of the mismatch bench in 0.25 ps steps)
   * - R26
     - The search stops where the kick is the pump's offset less the detector's, divided by four. Over the 30
       seeds at tt that difference reached -11.3 ps, and 7 of the 29 locked dice were above -35 dBc at N = 16.
     - serious
     - The pfd reads its reset ramp with one device for both halves, and its set paths and output stages are
       doubled. A dummy gate on dn balances up and dn at the detector with the pump at rest, and the arbiter
       devices have 4 fins. The pump's main sink takes a quarter of the up current, and its trim amplifier has a
       48-fin pair and load. The search's single steps read after four blanked pulses, with the pump off from one
       comparison before the first missed kick to the fourth after the last.
     - mismatch bench (pump offset less detector offset at 3σ 3.96, 6.00 and 2.85 ps at tt, ss and ff, so 1.0,
       1.5 and 0.7 ps of kick; the detector's own 3.03, 4.27 and 2.27 ps miss its 2 ps); tests/test_mismatch.py
       (test_offset_3sigma_counts_the_mean_of_either_sign); logic bench cases coldstart_tt, coldstart_ss and
       coldstart_ff (the error piled up by each step's blanking within the switch's 20 ps) and worst_offsets
       (seeds 3 and 9, worst kick 1.21 ps, none missed); row dice_spur of the mismatch bench (worst die -47.8,
       -45.9 and -50.5 dBc at tt, ss and ff, met) and row dice_locked (266, 265 and 259 of 270 pairs, every
       failure in the band DAC of R27)
   * - R27
     - The binary band DAC leaves holes between bands and moves as a whole under mismatch, so some dice find no
       band for a ratio.
     - serious
     - Not built yet.
     - not built yet
   * - R28
     - The mismatch bench read die 30's pump offset as +36.65 ps from a line extended far past its probes, and
       the model's acquisition then timed out at every ratio.
     - moderate
     - The offset is taken between probes that bracket it. The probes move to where the line through the two
       charges nearest zero crosses it, up to four times within -45 to +90 ps, and a charge that keeps one sign
       fails the seed. Measured so, the earlier pump's seed 30 gave +54.9 ps, a real offset, and the pump now
       bounds it with a main sink of a quarter of the up current.
     - tests/test_mismatch_probes.py (test_probes_move_to_a_crossing_far_outside,
       test_a_charge_that_never_crosses_fails, test_probes_past_the_deck_fail); tests/test_mismatch.py
       (test_next_probes_none_once_bracketed); mismatch bench (pump_probe_moves 0 at tt, ss and ff, pump offset
       at 3σ 4.19, 6.76 and 3.46 ps)
   * - R29
     - At fixed vctrl the ring drifts by about three band steps over -40 to 125 °C, so a band found hot can be
       driven past vlow on cooling, and lock falls for a new search.
     - serious
     - Not built yet.
     - not built yet
   * - R30
     - The logic's clock leads ref_pfd by the replica path, so div_rst fell 145 to 230 ps before the ref_pfd edge
       that the PFD was to pair with the first divider edge. The PFD paired the wrong edges, the band search
       returned a band 11.7 % fast at N = 16 at tt, and cold start failed at every corner.
     - serious
     - The release block retimes div_rst onto ref_pfd. rst rises with div_rst at once and falls 50 to 100 ps
       after the first rising ref_pfd edge that follows a falling one at which div_rst was low, and it resets
       the divider and the PFD. The top names the logic's clock refck as a port. The logic and the cycle model
       count the cycle that the release adds.
     - release bench (benches/release.py, signoff bench release at tt, ss and ff, div_rst from the kit's
       flip-flop on refck through the real refbuf: the first up at edge r+1 and the release 59.6 to 89.7 ps
       after edge r); make release-sweep (42 runs a corner from 260 ps before to 260 ps after the ref_pfd edge
       with a fast and a slow ring, all passed); tests/test_release.py (test_known_release,
       test_release_before_its_edge_is_flagged, test_release_delay_limits); tests/test_loop_release.py
       (test_armed_start_holds_div_rst_low_and_pins_the_release_block); tests/test_model_cycle.py
       (test_release_comes_one_cycle_after_div_rst_falls); loop bench at tt, ss and ff with the release block
       (locked, spur -37.99, -39.01 and -42.47 dBc, the ten-cycle estimate)
   * - R31
     - With the passives at -20 % and ss devices the window opens only 6.8 ps before ref_ra and β falls to 0.47,
       because ref_ra's delay follows the resistors and the window's opening follows the devices.
     - serious
     - Not built yet.
     - not built yet
   * - P1
     - Enable soon after power-up: gvcf still slews, so at ss the band search starts with the ring slow and can
       end in fail.
     - moderate
     - Enable at least 1.5 μs after the supply is within range.
     - bias_power_up runs (bias page)
