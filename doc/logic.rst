Control logic
=============

The control logic is not built yet. This section states the behaviour that its RTL, its self-checking bench and
the loop model must implement. The logic runs on the reference clock (250 MHz) and drives the codes and controls
of the analog blocks.

Sequence
--------

After reset the logic holds vctrl at vhold, runs a successive-approximation band search, closes the loop with
realignment off and the acquisition resistor in, turns realignment on once the lock window holds, runs the trim
search and then watches for loss of lock.

Band search
-----------

The loop is open and vctrl is held at vsearch, one eighth of the control range above its low limit. For each trial
band the divider and the PFD are held in reset together by div_rst and released on one reference edge. The sign
detector is read after 4 to 16 counted reference cycles (short windows for the coarse bits, 16 for the last). The
search returns the highest band that reads slow at vsearch. Band 0 needs no test of its own.

Note that the ring runs free while the divider is released, so the first counted edge can come up to one ring
period late. Over a window of n reference cycles this hides a frequency error of up to 250 MHz / n, which on a
short coarse window can keep a band that cannot reach the target at the low end of its control range. After the
search the found band must therefore be tested again over 16 reference cycles, and the search must step down one
band if it reads fast. This costs about 0.1 us.

Trim search
-----------

For each trim decision four realignment pulses in a row are blanked, and the sign detector is read in the cycle
that carries the missed kicks. The search is binary over the six trim bits and the code is then frozen. A ratio
write keeps a valid trim code, because the replica delay in the reference buffer makes the path skew independent
of the ratio. A write during calibration restarts the whole calibration. When the search reaches either end of the
trim range, cal_err is set and the loop stays locked with realignment off.

Loss of lock
------------

Lock is lost when the lock window (win) is set in a cycle without a blanked pulse, or when vctrl leaves a window
inside its control range. Runs of one-sided sign reads must not be used to detect a loop that has run out of
band. With the trim code frozen, a healthy loop keeps a small residual kick of one sign, so nearly every read after
blanked pulses has the same sign. A vctrl window comparator, with its own input to the logic, detects the
out-of-band loop instead. Loss of lock starts a new band search.

Errors
------

cal_err is set when acquisition times out, when vctrl sits at a rail after the band search, or when the trim
reaches either end of its range. The status register says which.
