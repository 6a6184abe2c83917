Pulse generator (pulsegen)
==========================

Design
------

The pulse generator closes the realignment switch once per reference period, in a window that opens before the
ref_ra rising edge and closes after it. Both window edges are taken from the rising edge of ref_pg through its
inverter (ref_pg_b), which drives two resistors:

* The opening path charges an ideal capacitor through an ideal resistor (ramp_open) and senses it with a nor gate
  whose other input is the latched enable. The ramp scales with rfac times cfac, so this delay spreads more over
  the corners than a gate delay does.
* The closing path drives the gates of a 16-fin inverter through an ideal resistor (ramp_close). Its delay scales
  with rfac alone and with the nearly constant gate charge, so it spreads less than a gate delay does.

The window width is the difference of the two paths, and the wide spread of the opening path cancels most of the
spread of the closing path. In trials a plain inverter chain spread by 1.5 (slvt) to 1.7 (rvt) between ss and ff,
more than the width range of 40 to 60 ps allows. The ramp in the reference buffer (ramp in refbuf) is built the
same way, so the lead of the window over ref_ra holds as well.

A nand gate combines open and close into window_b. pulse is window_b inverted, and pulse_b is window_b through an
always-on transmission gate whose delay matches the inverter, so that the switch's nmos and pmos turn on and off
together.

ra_en is held in a latch whose transmission gate is open only while close is low, from the end of the window until
the delayed falling edge of ref_pg. The enable is therefore sampled on the falling edge of ref_pg, and a change of
ra_en never cuts or starts a window part way. With the latched enable low, open stays low and pulse stays low.

Ports
-----

=========  =========  ===============================================================
port       direction  function
=========  =========  ===============================================================
ref_pg     in         reference from refbuf, leads ref_ra
ra_en      in         realignment enable from the logic, sampled on the ref_pg fall
pulse      out        switch window, high for about 42 ps around the ref_ra rise
pulse_b    out        complement of pulse with matched edges
vdd, vss   supply
=========  =========  ===============================================================

Results
-------

The testbench (benches/pulsegen.sp) drives refbuf from a 250 MHz source with 15 ps edges through 200 ohm. ref_pg
carries copies of the bias switch gates, ref_pfd carries copies of the PFD and sign detector clock inputs, and the
switch connects ref_ra to a ring node that a copy of the vco's second fixed stage holds low, which is the heaviest
load that ref_ra sees in a window. The window is measured at the third reference edge against the ref_ra rising
edge at half supply. Each column is one run of ``python3 -m dectile.deck benches/pulsegen.sp --corner CORNER`` on the
schematic with wire loads as estimated.

======================  ======  ======  ======  ==========
figure                  tt      ss      ff      limit
======================  ======  ======  ======  ==========
pulse_width_ps          42.3    41.2    43.0    40 to 60
pulse_lead_ps           27.5    26.2    26.2    20 to 30
pulse_lag_ps            14.8    15.0    16.8
pulse_b_skew_ps         2.5     3.5     1.9
ref_ra_rise_ps          11.6    14.4    9.5     under 15
pulses_counted          4       4       4       4
cut_width_ps            42.1    41.0    42.9
shut_peak_mv            41      35      48
======================  ======  ======  ======  ==========

pulse_b_skew_ps is the larger of the two differences between a pulse edge and the matching pulse_b edge.

The enable test runs nine reference edges with ra_en switched at four moments: on in the middle of the window of
edge 2, off in the low phase after edge 4, on in the low phase before edge 7 and off in the middle of the window of
edge 8. Sampling on the falling edge of ref_pg gives windows at edges 3, 4, 5 and 8 only, four in all.
cut_width_ps is the width of the window at edge 8, which ra_en leaves part way through, and shut_peak_mv is the
highest level of pulse at the edges that must stay shut (2, 6, 7 and 9).

Note that the width margin at ss is about 1 ps. The window is kept short on purpose, because a late window close
adds to beta at 2 GHz (see the realignment switch).
