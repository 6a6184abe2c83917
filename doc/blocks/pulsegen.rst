Pulse generator (pulsegen)
==========================

Design
------

The pulse generator closes the realignment switch once per reference period, in a window centred on the ref_ra
rising edge that opens about 30 ps before it and closes about 30 ps after it. Both window edges are taken from the rising edge of ref_pg through its
inverter (ref_pg_b), which drives two resistors:

* The opening path charges an ideal capacitor through an ideal resistor (ramp_open) and senses it with a nor gate
  whose other input is the latched enable. The ramp scales with rfac times cfac, so this delay spreads more over
  the corners than a gate delay does.
* The closing path drives the gates of a 16-fin inverter through an ideal resistor (ramp_close). Its delay scales
  with rfac alone and with the nearly constant gate charge, so it spreads less than a gate delay does.

The window width is the difference of the two paths, and the wide spread of the opening path cancels most of the
spread of the closing path. A plain inverter chain spreads by 1.5 (slvt) to 1.7 (rvt) between ss and ff, far more
than the width range allows. The opening resistor (3.0 kohm) sets the lead and the closing resistor (38 kohm) the
lag. Each lead and lag must cover a 20 ps ring error plus the ring edge's own transition, and the window must end
well before the falling ra edge, which comes half a ring period (125 ps at 4 GHz) after the rising one. The ramp in the reference buffer (ramp in refbuf) is built the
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
pulse      out        switch window, high for about 60 ps around the ref_ra rise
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
pulse_width_ps          61.5    64.3    59.4    40 to 60
pulse_lead_ps           31.5    31.6    29.0    25 to 35
pulse_lag_ps            30.1    32.8    30.4    25 to 35
pulse_b_skew_ps         1.3     1.8     1.0
ref_ra_rise_ps          3.8     6.0     2.9     under 15
ref_ra_held_mv          612     575     643
pulses_counted          4       4       4       4
cut_width_ps            61.4    64.1    59.2
shut_peak_mv            11      9       14
======================  ======  ======  ======  ==========

pulse_b_skew_ps is the larger of the two differences between a pulse edge and the matching pulse_b edge.
ref_ra_rise_ps is the 10 to 90 % rise of ref_ra at edge 6, whose window is shut. ref_ra_held_mv is the level of
ref_ra 20 ps after its edge at edge 3, while the switch holds it against the copy of the fixed stage. The sag is
part of the realignment and is not limited here.

The enable test runs nine reference edges with ra_en switched at four moments: on in the middle of the window of
edge 2, off in the low phase after edge 4, on in the low phase before edge 7 and off in the middle of the window of
edge 8. Sampling on the falling edge of ref_pg gives windows at edges 3, 4, 5 and 8 only, four in all.
cut_width_ps is the width of the window at edge 8, which ra_en leaves part way through, and shut_peak_mv is the
highest level of pulse at the edges that must stay shut (2, 6, 7 and 9).

The window is measured here against a ring node held low, and in the realignment testbench against the running
ring, where it lies within 2 ps of these figures.

The plan asks for a window of 40 to 60 ps. The window is 61.5, 64.3 and 59.4 ps at tt, ss and ff, over the range
at tt and ss, because each of lead and lag was sized to cover a 20 ps ring error plus the ring edge's own
transition. The miss is listed in signoff/pending (budget:pulsegen:window).
