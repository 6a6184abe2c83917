Design failures
===============

Each entry gives what failed in simulation, its cause, and the fix or the state in which it was left.

Ring
----

Flat top bands
   In the first ring the starving and sum devices were lvt, with a 24-fin lvt diode. At ss the gate of the
   starving pmos devices fell to 0.23 V, the band legs and the control device left saturation in the top bands,
   and K_vco near 4 GHz fell to 0.40 GHz/V. Every ring device is now slvt and the sum diode has 48 fins, which
   keeps the legs saturated and K_vco at 0.77 GHz/V or more at every corner.

Full-deck ring slower than the ring bench
   The first closed loop ran its ring 1.1 % slower than the ring bench predicted at the same band and vctrl,
   which put the preset control voltage outside the lock range. The ring decks left out the open realignment
   switch, whose junctions load node ra. The ring bench and the loop's preset decks now carry the switch.

Band DAC order under mismatch
   A DC estimate of the band legs with threshold mismatch shows that the step from band 15 to band 16 can be
   negative, because the 32-fin leg is not matched to the sum of the smaller legs. The overlap of 0.6 of a band
   hides this at nominal, but it is open under mismatch (listed in signoff/pending until the mismatch bench
   exists).

Bias and charge pump
--------------------

Slow switched-capacitor bias
   The switched-capacitor reference of ib_cp needs its amplifier to hold node sca through every reference cycle,
   and a first sizing took over a microsecond to settle at ss. The amplifier and its compensation were resized so
   that ib_cp settles in about 160 ns at tt and 295 ns at ss. The closed-loop bench still starts the bias from a
   rest-state run, because a cold start would cost that settling time in the whole transistor deck.

Charge pump mismatch across vctrl
   A fixed ratio of up source to down sink matched the two currents only near mid-rail. The down sink is now
   short of the up source at every vctrl and corner, and a trim sink, set by an amplifier that holds the dummy
   node at vctrl, makes up the difference.

Up switches out of saturation at ss
   With equal steering pairs the up source left saturation at the top of the vctrl range at ss. The up pair was
   made twice as wide as the down pair.

Phase detectors
---------------

Reset pulse spread
   A reset pulse made of gate delays spread by 1.9 to 1 between ss and ff, which does not fit the 30 to 50 ps
   range. The pulse is now mostly an RC ramp on clr read at the threshold of the reset devices, and it measures
   39.5, 49 and 31 ps at tt, ss and ff.

Stretched dn at ff
   The div pulse often falls before the pfd reset ends. The precharge of the div half then fought the reset and
   at ff held dn high. Both precharge devices now draw from one pmos that clr turns off.

Arbiter memory
   In the first sign detector the gate load of the latch devices depended on the last decision, and the arbiter
   favoured the last winner by more than 1 ps. A metastability filter now sits between the arbiter nodes and the
   latch.

Realignment
-----------

Window width spread
   A pulse generator made of plain inverter chains spread its window by 1.5 (slvt) to 1.7 (rvt) between ss and
   ff. Both window edges are now RC ramps from the same reference edge, one scaled by rfac times cfac and one by
   rfac alone, so that their difference spreads far less.

One-sided realignment
   The first realignment switch was a 14-fin sram nmos with a 1-fin pmos. It pulled early ring edges almost
   fully to the reference but moved late edges by under a fifth of the error. In the closed loop a ring that ran
   fast was then pulled back every cycle without showing at the PFD, so vctrl walked away at 0.1 mV a cycle
   while the phase error stayed near 0.3 ps. The switch is now a balanced transmission gate whose sides are a
   little weaker than the fixed stage that drives ra, and the window is centred on the ref_ra edge.

Late edges saturated
   With the window held open after the ref_ra edge, the fixed stage's nmos pulls ref_ra down through the switch
   to about 0.6 V, so a late edge moved by about 7 ps for a 20 ps error whatever the pmos size. The early side,
   which does not sag, is now set by the nmos alone, and the late side stays near 0.5 at 4 GHz.

Early edges running through at ff
   An early edge is held only while ra stays below the next stage's threshold. With a 2-fin slvt nmos the held
   level rose above mid supply at ff and the edge ran through, and the window opened after a 20 ps early edge had
   started. A 3-fin lvt nmos and a window that opens about 3 ps earlier fixed it.

beta out of range (open)
   beta is about 0.1 higher near 2 GHz than near 4 GHz at every corner, and the early side moves by about as much
   again between ss and ff. Four designs were simulated: the one-sided switch (in range only as an average of
   the two sides), a 4/4-fin rvt gate (0.35 at tt near 4 GHz), 5-fin slvt and 5-fin lvt pmos variants (0.624 at
   tt near 2 GHz, 0.418 at tt near 4 GHz) and the present 3-fin lvt nmos with a 4-fin slvt pmos (0.366 at ff near
   4 GHz, 0.632 at ss near 2 GHz). A fix needs an early side whose held level does not sit at the next stage's
   threshold, which a two-device switch against the present vco stage does not give.

ref_ra rise with the window open
   The centred window holds ref_ra against the ring while it rises, so its rise time at tt grew from 12 to 29 ps.
   The pulse generator bench now measures the rise at an edge whose window is shut and reports the sag while the
   window is open on its own.

Trim and divider
----------------

Short dclk high time
   A first trim had its switched loads only on the nodes that fall after a rising tap edge. At code 63 the dclk
   high time fell to 35 ps, too short for the divider. Loads now sit on the nodes of both edges, and the high
   time stays between 101 and 122 ps at every code and corner.

First edge one period early for odd N
   The divider's reset left m0, the swallow enable of the first cell, low, whereas in the steady count it is
   high after a div pulse. Every odd ratio then gave its first edge after N - 1 dclk edges. The reset now holds
   m0 high, so the divider starts from the state that follows a div pulse.

Release inside a dclk high phase
   With the m0 hold released by the reset itself, a release while dclk was high (which happens in the band
   search, where the ring runs free) let m0 fall before the first counted edge, and N = 15 gave 14 at tt and ss.
   m0 is now released by a node that can only rise while dclk is low.

N = 9 at ss
   In the second cell's pull-down stack the counter signal sat above the code bit. With the bit low the middle
   node kept its charge and lifted a dynamic node, and at 125 C the cell counted 9 and 7 in turn. The code bit
   now sits next to the output node in every such stack, so a low bit isolates the middle node.

Loop bench
----------

No DC operating point
   The divider, the sign detector and the trim loads hold dynamic or floating nodes, so ngspice finds no
   operating point for the whole deck. The loop deck starts with uic from a written state. Every source node and
   the supply must be given by .ic as well, because under uic a capacitor to vdd otherwise starts with the
   supply at zero.

Repeated time points in wrdata
   ngspice writes a time point twice at breakpoints, which gave zero-length intervals in the edge interpolation.
   The reader drops repeated times.

Preset vctrl not reaching the filter
   The first loop deck set vctrl by .ic, but the filter's capacitor nodes kept the rest-state value, so vctrl
   jumped back at the start and the loop began far from lock. The filter nodes now follow the preset vctrl.

Power-up edges
   The start from a written state gives a few spurious edges in the first 0.2 ns after release. The first-pass
   measurement and the lock plot leave them out.

Ring drift after the start from zero (open)
   The loop deck starts with uic, so the device-internal nodes start at zero while the node voltages come from
   the rest state. The first time step then moves charge into high-impedance nodes, and the 100 kΩ, 0.2 pF filter
   on the ring's bias (gvcf) starts about 0.3 mV off. The ring's natural frequency rises by about 0.3 % over the
   first 50 ns, and a slower tail follows. A ring deck started from its operating point shows no such drift. In
   the closed loop at tt vctrl still moves about 0.13 mV a cycle after 40 cycles, so the spur is not given. Device
   internal nodes cannot be given by .ic, and the whole deck has no operating point, so the cure is a start from
   an operating point with every node pinned, or the two-run stand-in.

Rest state at ff
   The operating point of the bias and charge pump deck fails at ff (trouble with node ib_cp). The rest state is
   then run from zero for 300 reference cycles, which settles the switched-capacitor bias and the pump's balance
   amplifier.

