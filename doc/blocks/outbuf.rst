Output buffer (outbuf)
======================

Design
------

The output buffer copies the ring's tap to the tile clock root. It is a chain of four rvt inverters, tapered by
about three from 2 fins to 64 fins (pmos) and 52 fins (nmos), so the output is in phase with tap. The first stage
has 2 fins a side to keep the load on tap small, because tap also drives the trim. The last stage is sized for the
slow corner, where the 20 fF root must still see 10-90 % edges under 20 ps.

Ports
-----

=========  =========  ==============================================
port       direction  function
=========  =========  ==============================================
tap        in         ring tap from the vco (non-inverting copy of ra)
clkout     out        tile clock root, 20 fF
vdd, vss   supply
=========  =========  ==============================================

Results
-------

The testbench (benches/outbuf.sp) drives tap with 4 GHz edges of 15 ps through 200 ohm and a copy of the vco tap
buffer, loads tap with the trim at code 64 (its dclk carrying a copy of the divider clock load) and loads clkout
with 20 fF. Each row is one run of
``python3 -m dectile.deck benches/outbuf.sp --corner CORNER`` on the schematic with wire loads as estimated. The
runs were made with the earlier six-bit trim at its mid code 32 on tap.

===========  ============  ============  =============  ===========================
run          rise_ps       fall_ps       delay_ps       supply_ua (outbuf alone)
===========  ============  ============  =============  ===========================
tt           10.8          10.3          28.2           94
ss           16.5          15.0          38.5           86
ff           7.4           7.4           21.4           104
ss, wire 2   16.7          15.2          41.9           88
===========  ============  ============  =============  ===========================

The limit on both edges is 20 ps. The wire 2 row was run with ``--set wire=2``. delay_ps is taken from the tap
rising edge to the clkout rising edge at half supply. The bench prints delay_fall_ps for the falling edges too
(29.6, 40.6 and 22.3 ps at tt, ss and ff).
