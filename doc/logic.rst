Control logic
=============

The control logic is synthesizable SystemVerilog in rtl/, one module a file, clocked by the 250 MHz reference.
dectile_ctrl is the top. regs holds the register block, sequencer runs the start-up sequence and owns the loop
controls, bandsearch runs the band search and owns div_rst, trimloop runs the trim search, and lockdet judges the
lock window, the loss of lock and vctrl's range. rtl/icp_table.svh holds icp_lookup and icp_acq_lookup, the icp codes
by ratio and band, and is written by model/icp.py.

signdet and vwin retime sign, win, vlow and vhigh on the falling reference edge and hold them for a whole period.
The logic passes each of them through two flip-flops before use, so every read belongs to a fixed cycle.

Ports
-----

==================  =====  =====  ======================================================================
port                dir    width  function
==================  =====  =====  ======================================================================
clk                 in     1      reference clock, every flip-flop on its rising edge
rst_n               in     1      asynchronous reset, active low
cfg_we              in     1      register write, taken on the rising edge
cfg_addr            in     3      register address
cfg_wdata           in     8      register write data
cfg_rdata           out    8      register read data, combinational on cfg_addr
sign                in     1      1 when the reference edge came first at the PFD (ring slow)
win                 in     1      1 when the first edge led by more than the lock window
vlow, vhigh         in     1      vctrl below or above the vwin thresholds
en                  out    1      bias enable
band                out    5      ring band
nsel                out    5      divide ratio N in binary (n4 to n0)
trim                out    7      divider-path trim code
icp                 out    4      charge pump current code
vsel                out    2      vhold level: 1 is vsearch, 2 the middle of the control range
ra_en               out    1      realignment enable
hold                out    1      connects vctrl to vhold
acq                 out    1      acquisition resistor in series with the filter's R
cp_en               out    1      charge pump enable
div_rst             out    1      holds the divider and the PFD in reset through the release block
lock                out    1      locked
cal_err             out    1      calibration error, cause in the status register
==================  =====  =====  ======================================================================

Registers
---------

=======  ======  =====  ======  =========================================================================
address  name    bits   reset   contents
=======  ======  =====  ======  =========================================================================
0        ctrl    0      0       enable: 1 starts a cold start, 0 turns the tile off
                 1      1       realignment allowed
                 2      1       automatic band (0 uses the band register)
                 3      1       automatic trim (0 uses the trim register, no trim search)
                 4      1       automatic icp (0 uses the icp register)
1        ratio   4:0    16      N. A write outside 8 to 16 is refused, the old N is kept and ratio_err set.
                                A write of a new N in range clears ratio_err.
2        band    4:0    16      write: code used when automatic band is off. read: the band output.
3        trim    6:0    64      write: code used when automatic trim is off. read: the trim output.
                 7      0       trim_valid (read only): the trim code is the result of a completed search
4        icp     3:0    8       write: code used when automatic icp is off. read: the icp output.
5        status  0      0       lock
                 1      0       cal_err
                 3:2    0       cause: 0 none, 1 acquisition time-out, 2 vctrl past vwin in acquisition,
                                3 trim failure
                 4      0       ratio_err
                 7:5    0       sequencer state (table below)
=======  ======  =====  ======  =========================================================================

Addresses 6 and 7 read 0. Writes to the status register are ignored. The automatic bits switch the band, trim and
icp outputs between the found and the written codes at once. With automatic band off the band search keeps only
its hold wait, and with automatic trim off the trim search is left out. Realignment allowed is read when an
acquisition reaches the lock window.

Sequence
--------

A write of enable starts the cold start. The sequencer holds vctrl at vsearch while the bias settles, searches the
band, closes the loop with realignment off, turns realignment on once the lock window holds, searches the trim
code and then watches for loss of lock.

=====  ========  ===================================================  ==============================================
state  name      controls                                             leaves when
=====  ========  ===================================================  ==============================================
0      off       en low, hold high, div_rst high, pump off            enable is written 1
1      bias      en, hold at vsearch, div_rst high                    320 cycles (1.28 us) have passed
2      search    hold at vsearch, pump off, realignment off           the band search and its recheck are done
3      acquire   hold off, pump on, acq high with the acquisition     16 reads in a row without win (to trim, or to
                 icp code, realignment off, div_rst released on       locked when realignment is not allowed or
                 entry                                                blocked), or failure after 256 cycles
4      trim      realignment on, acq low with the icp code from       16 cycles, then the trim search when automatic
                 icp_lookup                                           trim is on and trim_valid is low
5      locked    lock high. With realignment: acq low and icp from    loss of lock, a ratio write
                 icp_lookup. Without: acq high, acquisition code
6      fallback  after a trim failure: acq high and the acquisition   64 ignored reads after realignment went off
                 icp code, realignment on for 4 cycles, then off
7      fail      hold at the middle of the control range, pump off,   a ratio write, or enable written 0
                 div_rst high
=====  ========  ===================================================  ==============================================

The bias wait must cover the time from en to the ring's input and the pump's current within 1 % of their final
values (bias.settle_s, see Timing), because the band search reads the ring's frequency from its first trial. The
ring's input, behind its 40 pF filter, sets that time. For the wait to cover it, enable must be written at least
1.5 us after the supply is within its range (datasheet, Operating conditions). From power-up the bias's reference
amplifier first slews the 4 pF that sets the ring's current, and with enable written 15 ns after the supply's ramp
the ring's current is 0.69 of its final value at ss, and 0.0017 with ss devices at -40 °C, when the search starts.
The early trials then read the ring slow, the search returns too high a band, and at slow corners acquisition can
drive vctrl past the window and end in fail with cause 2, where the tile rests until a ratio write or enable
written 0. That outcome follows from the search's rule and was not run with the logic. With enable 1.5 us after the
ramp the ring settles 0.74, 1.17 and 0.44 us after en at tt, ss and ff and 1.09 us with ss devices at -40 °C,
inside the wait (bias start from power-up, schematic at wire 1, doc/blocks/bias.rst, Results).

Every control is a register output or a decode of registers, and changes just after a rising edge.
div_rst comes straight from a flip-flop. The release block (circuits/release.sp) passes a rising div_rst to the
divider and the PFD at once and retimes a falling one onto the ref_pfd edge, whatever the logic's clock-to-output.

A ratio write with a new N in any state other than off and bias starts a new band search at once. The trim code is
kept when trim_valid is set. trim_valid is cleared when a trim search starts, so a write during a cold start or a
trim search runs the whole calibration again, while a write after lock, or during a relock that keeps a valid trim,
repeats only the band search and the acquisition. A write in off or bias only stores N. Writing enable 0 returns
to off from any state and clears trim_valid.

Timing of the reads
-------------------

Cycle k runs from rising reference edge k to edge k+1. The logic's outputs for cycle k change just after edge k.

* ra_en of cycle k is sampled by the pulse generator on the falling edge of cycle k, so it enables the pulse at
  edge k+1.
* div_rst driven low in cycle r is sampled by the release block on the falling ref_pfd edge of cycle r, and the
  divider and the PFD are released together 50 to 100 ps after edge r+1. Cycle r+1 has no comparison, and the
  first one pairs reference edge r+2 with the first divider edge, N ring cycles after the release. div_rst driven
  high resets both within its own cycle.
* cp_en of cycle k enables the pump for the PFD pulse that starts at edge k.
* The read of cycle k is the comparison at edge k, retimed by signdet on the falling edge of cycle k, with vlow and
  vhigh sampled on the same falling edge. The first flip-flop takes it at edge k+1 and the second at edge k+2. The
  logic acts on it at edge k+3.

====================  ====================================  ===============================================
read                  cycle read                            acted on
====================  ====================================  ===============================================
sign, band trial      r+n+1, the n-th comparison after      edge r+n+4, where div_rst rises for the next
                      div_rst fell in cycle r (n is the     trial and the band changes
                      window)
sign, trim decision   j+B, the comparison that carries the  edge j+B+3, where the trim code changes
                      B kicks missed at edges j+1 to j+B
                      (ra_en low in cycles j to j+B-1)
win, acquisition      every cycle from the first            16 clean reads in a row end the acquisition
                      comparison after the release
win, lock             every cycle outside the masked ones   edge k+3 for a read of cycle k
vlow, vhigh           every cycle                           edge k+6 for the first of four reads in a row
====================  ====================================  ===============================================

The sweep case of the logic bench drives the reads anywhere from the falling edge to 10 ps before the next rising
edge and gets the same cycles.

Band search
-----------

The band search is successive approximation over the five band bits with vctrl held at vsearch, one eighth of the
control range above its low end. Each trial sets the band and holds div_rst high for one cycle (12 cycles before
the first trial, for vctrl to reach vsearch through the hold switch). div_rst then falls and the sign is read after
a counted window. A trial that reads slow (sign 1) keeps its bit. The result is the highest band that reads slow,
and band 0 when none does.

=========  ========  ======  ======
trial      band bit  window  cycles
=========  ========  ======  ======
1          4         4       20
2          3         4       9
3          2         8       13
4          1         16      21
5          0         16      21
recheck    found     16      21
=========  ========  ======  ======

A trial takes its reset cycle (12 for the first), the cycle that the release block adds, the release cycle, its
window and the three cycles of the read's delay.

The ring runs free during the release, so the first divider edge can come up to one ring period late. Over a
window of n cycles this hides a frequency error of up to 1/(nN), so a short window can keep a band that is just
too fast. The found band is therefore tested again over 16 cycles and the search steps down one band if it reads
fast. A found band 0 is not tested again. The search ends with div_rst high for one cycle, and the acquisition
opens the hold switch, turns the pump on and drives div_rst low on one edge. The search takes 106 cycles
(0.42 us).

Acquisition
-----------

The loop is closed with realignment off, acq high and the icp code from icp_acq_lookup. The reads of the first four
cycles predate the first comparison and are not used. The lock window holds after 16 reads in a row without win,
and realignment then goes on with the trim state. When realignment is not allowed (ctrl bit 1) or blocked after a
trim failure, the sequencer goes to locked instead and keeps acq high and the acquisition code. An acquisition
that does not reach the lock window in 256 cycles sets cal_err with cause 1. Four reads in a row of vlow or vhigh
set cal_err with cause 2. Both go to fail.

Trim search
-----------

The trim search runs the loop as it runs in lock, with realignment on, acq low and the icp code from icp_lookup.
It starts 16 cycles after realignment goes on. Its decisions first follow a binary search over the seven trim bits
from code 64 and then step the code by one, up or down, six times. Each decision waits 24 cycles for the loop to
settle on the trial code and then blanks B realignment pulses in a row, two in the binary search and four in the
steps. The read of cycle j+B carries the B missed kicks (Timing of the reads). Sign 1 means the divider path is
short of the realignment path, so the binary search keeps the bit and a step moves the code up. A decision of the
binary search takes 29 cycles, a step 31 and the whole search 389 cycles (1.56 us).

=============================  =====  ==============================================================
trimloop parameter             value  set by
=============================  =====  ==============================================================
SETTLE_CYCLES                  24     at least three time constants of the locked loop
SEARCH_BLANK_PULSES            2      the ring's drift during blanking far from the right code
BLANK_PULSES                   4      the offsets' share of the kick
FINE_STEPS                     6      the share that the binary search leaves, plus one code
=============================  =====  ==============================================================

The wait covers at least three time constants of the locked loop at its slowest corner and ratio, so that a read
keeps little of the previous trial's kick. model.loop.locked_time_constant gives that time constant from the slowest
pole of the closed cycle model, at the band found and the code of icp_lookup. On the model bench's block figures of
the schematic at wire 1 it lies between 5.8 and 6.7 cycles over N = 8 to 16 at tt, ss and ff, so 24 cycles are at
least 3.6 of them. tests/test_logic_timing.py holds SETTLE_CYCLES to three times the largest.

Far from the right code the ring's error at the switch exceeds its range, and each pull is β times 20 ps, about
13 ps. The ring then drifts that much a cycle against the pulls. With acq low the loop gets no damping from a
saturated switch and rings, because at the locked codes it has only 4 to 10 degrees of phase margin without
realignment (sampled loop). Each blanked pulse adds the drift to the error, and a ring edge pushed past half a ring
period (125 ps at 4 GHz) is pulled toward its neighbour, after which the loop slips and runs away. In the cycle
model two pulses keep a die 15 ps beyond either end of the trim range clear of that and four do not, so the binary
search reads two.

The search settles where B times the kick equals the pump's static offset less the detector's offset, so the
offsets reach the kick divided by B. Four pulses keep that share under 2 ps while the difference stays under 8 ps
at three sigma of the mismatch bench. The binary search leaves the difference over two, and the steps move the
code to where it is divided by four. The extra quarter of 8 ps is 2 ps of kick, four codes at 0.5 ps of kick a
code, and the last steps alternate between the two codes either side of the balance, so six steps are needed. The
steps also undo a binary decision that a read near its threshold got wrong. Near the right code four pulses pile
up an error of a few ps, well inside the switch's 20 ps.

The pump is off from the comparison at edge j to the one at edge j+B+4, one comparison before the first missed
kick to the fourth after the last. The missed kicks then add up at the PFD, where the pump would otherwise remove
part of them within the blanked cycles, and the return of the ring's phase after the blanked pulses leaves vctrl
alone.

The code is frozen when the search ends, trim_valid is set and the sequencer goes to locked with the controls of
the search. A result of 0 or 127 is a trim failure. So is vctrl past a vwin threshold for four reads in a row while
the search runs, because a die whose skew lies well outside the trim range can drive the loop that far, and a new
search would fail in the same way.

Lock and loss of lock
---------------------

lock is high in the locked state. Lock is lost on a win read that is not masked, or on four reads in a row of vlow
or vhigh. Reads whose own pulse or one of the four pulses before it was blanked are masked, and win is not used
while a trim search runs, because each trial code moves the kick by up to half the trim range. win is also
ignored for the 64 reads after realignment goes on, and from a trim failure until 64 reads after realignment goes
off. vlow and vhigh are used in the trim, locked and fallback states alike, and during a trim search they end it
as a trim failure (Trim search). Runs of one-sided sign reads never end
lock: with the trim frozen, a healthy loop keeps a small residual kick of one sign. A loop that drifts out of its
band with realignment on shows only a small static error at the PFD, and vwin detects it. Loss of lock starts a
new band search and keeps a valid trim.

Errors
------

=====  ===================================  =======================================================================
cause  meaning                              cleared
=====  ===================================  =======================================================================
1      acquisition time-out (256 cycles)    by the next acquisition that reaches the lock window, or by enable 0
2      four reads of vlow or vhigh in a     likewise
       row during acquisition
3      trim search ended at code 0 or 127,  only by reset. It also blocks realignment until reset.
       or vctrl left vwin's window
       during it
=====  ===================================  =======================================================================

In fail the loop is opened and vctrl is held at the middle of its range, so the ring runs at a defined frequency
near the target. The sequencer stays there until a ratio write or a write of enable. ratio_err is a separate flag
and does not set cal_err.

Trim failure
------------

When the trim search ends at either end of its range or vctrl leaves vwin's window during it, cal_err is set with
cause 3 and the fallback state keeps
acq high and the acquisition icp code for four cycles with realignment still on, then turns realignment off. Without
realignment the loop needs that damping. win is ignored from the failure until 64 reads after realignment went off,
while the released drift settles, and lock then rises. The trim code stays where the search stopped. A range fault
that persists sends the fallback to a new band search, which then locks with realignment off. Realignment stays off
on every later relock until reset, so a tile whose skew is beyond the trim range keeps its clock and never cycles
through failing trim searches.

Timing
------

===========================  =============  =============  ================================================
step                         cycles         us             budget (us)
===========================  =============  =============  ================================================
bias                         320            1.28           1.25 times bias.settle_s (1.26 at ss)
band search and recheck      106            0.42           0.4
acquisition                  28 to 39       0.11 to 0.16   0.5 (time-out at 256 cycles)
realignment on, trim search  16 + 1 + 389   1.62           1.5
cold start                   865 to 868     3.46 to 3.47   5 (the specification's limit)
relock 16 to 8               151 to 162     0.60 to 0.65   1 (the specification's limit)
===========================  =============  =============  ================================================

bias.settle_s is 0.685, 1.010 and 0.414 us at tt, ss and ff (the model bench's block figures, schematic, wire 1),
set by the ring's input. The acquisition, cold start and relock figures are from the cycle model with the logic in
the loop, run by ``python3 benches/logic.py`` on the case files of commit bc9f60a (Verification): 3.464, 3.468 and
3.456 us cold start and 0.628, 0.652 and 0.604 us relock at tt, ss and ff. The trim search exceeds its share of the
plan's budget by 0.12 us, spent on the steps and on settling at the locked code. The model bench gives
model.coldstart_us and model.relock_us from the block figures of its own run through model/cosim.py.

bias.settle_s is taken from the bias's operating point with en low, the state of a bias whose supply has long been
up, and the cycle model lets the ring's current rise exponentially from en to within 1 % at bias.settle_s. The
figures above assume the ring within 1 % of its final current when the band search starts. That holds for a tile
whose enable is written at least 1.5 us after its supply is within its range, the least time that the datasheet
allows (0.9956 of the final current or more at 1.28 us at every corner run). With that time the ring settles 0.740,
1.170 and 0.435 us after en (the same runs), so the wait covers it 1.73, 1.09 and 2.94 times at tt, ss and ff, and
1.17 times with ss devices at -40 °C: under the budget's 1.25 at ss (signoff/pending).

Verification
------------

Lint, both clean with no warning (tests/test_rtl_lint.py runs both and fails if a tool is missing)::

    verilator --lint-only -Wall -Irtl --top-module dectile_ctrl rtl/dectile_ctrl.sv rtl/regs.sv \
        rtl/sequencer.sv rtl/bandsearch.sv rtl/trimloop.sv rtl/lockdet.sv
    yosys -p "read_slang -I rtl rtl/dectile_ctrl.sv rtl/regs.sv rtl/sequencer.sv rtl/bandsearch.sv \
        rtl/trimloop.sv rtl/lockdet.sv --top dectile_ctrl; hierarchy -check -top dectile_ctrl; proc; check -assert"

The logic bench (``python3 benches/logic.py``, no corner, run folder $SIGNOFF_DIR or build/logic) compiles the RTL
once with Verilator and runs the cases of benches/logic_cases.py through cocotb against the cycle model
(model/cycle.py, through model/cosim.py). At each rising edge the logic's outputs step the loop model by one
reference period, and the model's reads are driven after the falling edge. Every case checks the rules above cycle
by cycle: the states and their order, each window and read cycle, each band and trim decision against the read it
must use, and the loop model's lock (PFD error within 10 ps and mean period within 0.1 % over the 20 cycles after
lock rises). It prints failures (the failed checks of every case, a crashed case counting once more) and lists each
missed case on stderr. The Icarus reset test (benches/logic_reset_tb.sv, ``iverilog -g2012``) holds reset, checks
every output bit and every register read for x or z in reset, after release and after enable, and prints
reset_unknowns.

The logic runs against model.cycle.Loop as it is, whose switch acts on at most 20 ps of error (SWITCH_RANGE_S).
The drift cases scale the ring's frequency through Loop.frequency_scale before every step.

The block figures of every case come from the model bench's case files tests/cases/blocks_tt.json,
blocks_ss.json and blocks_ff.json, written by ``python3 benches/model.py --corner C --write-blocks
tests/cases/blocks_C.json`` on the schematic at wire 1 and read through model.cosim.load_blocks. Each file names
that command in its "about" field. ``--blocks DIR`` reads the three files of those names from DIR instead. A case
whose file is missing fails. Cases without a corner in their name use tt.

Every trim search that ends is judged by its kick, the jump of the ring edge at each realignment at the balance of
the locked loop with the codes that the search ended on (model.cycle.balance). The reference spur is about
20 log10(f_out d) for a kick d, so the specification's -35 dBc at 4 GHz bounds the kick to 4.45 ps. The cases
skew_sweep_tt, _ss and _ff give the die a skew at mid code from the mean less three sigma to the mean plus three
sigma of the mismatch bench's untrimmed skew, in steps of 0.25 ps, and run a cold start with the band register
holding the band that the search finds. Each skew whose kick exceeds the bound, or whose search does not end in
lock with trim_valid, is one failed check named by its skew. worst_offsets moves the pump's and the detector's
offsets by those of the two seeds with the largest pump offset less detector offset of either sign, against the
mismatch bench's run without mismatch, and runs the same check at each seed's own skew and 1 ps either side.
tests/cases/logic_mismatch.json holds the mean, sigma and offsets with the runs they come from.

Results of ``python3 benches/logic.py`` on the case files that the model bench wrote on the circuits of commit
bc9f60a, with tests/cases/logic_mismatch.json typed from the mismatch bench on the same circuits (cycle model, no
corner of its own): failures = 0, reset_unknowns = 0, 30.9 s of CPU time with the Verilator build.

======================  =========================================================================  ======
case                    what it checks                                                             result
======================  =========================================================================  ======
coldstart_tt, _ss, _ff  cold start at the corner's block figures, every rule of the sequence, a    pass
                        bias wait of at least 1.25 times bias.settle_s, the trim search at acq
                        low and the code of icp_lookup, each decision, the error piled up by each
                        step's blanking within 20 ps, the kick within 4.45 ps
band_top_third          target in the top third of a band                                          pass
band_end_low            target halfway between bands 0 and 1 at vsearch, at N = 8                  pass
band_end_high           target only band 31 reaches                                                pass
fast_trial_band         first trial band 5 % fast at vsearch reads fast                            pass
band_recheck            band 16 kept by a four-cycle trial, dropped by the recheck                 pass
trim_end_low, _high     skew 15 ps beyond either end of the trim range: cal_err, fallback, clock   pass
                        kept for 1500 cycles, no relock, realignment off on a later relock
ratio_write_off, _bias  write in off and in bias: stored, bias wait not restarted                  pass
ratio_write_search,     write in search, acquire and trim: whole calibration again                 pass
_acquire, _trim
ratio_write_locked      relock 16 to 8 within 1 us keeping the trim, tt                            pass
relock_ss, relock_ff    the same at ss and ff                                                      pass
ratio_write_relock      write during a relock that keeps the trim                                  pass
ratio_write_fallback    write after a trim failure: relock with realignment off                    pass
ratio_write_fail        write after an acquisition time-out                                        pass
ratio_out_of_range      7, 17, 0, 31 and 255 refused with ratio_err, lock held                     pass
drift_fast              ring drifting 0.03 % a cycle faster, with realignment on, until its lock   pass
                        point lies a tenth of the control range below vlow's threshold (5.64 % at
                        tt): vlow restarts the search, relock in the band that follows the drift
drift_slow              the same 0.03 % a cycle slower, to a tenth above vhigh's threshold         pass
                        (5.63 %): vhigh
win_in_lock             one win read in lock ends it three cycles later                            pass
one_sided_sign          400 reads of sign 1, then of sign 0, in lock: lock held                    pass
acquisition_timeout     win held high: time-out after 256 cycles, fail held, no retry              pass
acquisition_range       forced band 5 at N = 16: vhigh during acquisition sets cause 2             pass
sign_arrival_sweep      reads driven 0, 250, 1000, 1750 and 1990 ps after the falling edge         pass
trim_register           address 3 reads 64 after reset, the forced codes written (bit 7 ignored),  pass
                        then trim_valid and the code found after a cold start
skew_sweep_tt           42 skews from -8.24 to +2.08 ps: worst kick -0.76 ps at -4.49 ps            pass
skew_sweep_ss           56 skews from -11.04 to +2.82 ps: worst kick +0.96 ps at -3.04 ps           pass
skew_sweep_ff           32 skews from -6.55 to +1.43 ps: worst kick -0.77 ps at -6.05 ps            pass
worst_offsets           seeds 3 (pump less detector +2.24 ps) and 9 (-1.69 ps), 9 skews each:      pass
                        worst kick +1.21 ps at -6.42 ps of seed 3
======================  =========================================================================  ======

Every skew of the sweeps and of worst_offsets ends its trim search in lock with trim_valid, and the worst kick is
1.21 ps against the bound of 4.45 ps. With the six-bit design's offsets (seed 30 at +36.65 ps, extrapolated by the
mismatch bench) worst_offsets missed all nine skews of that seed, whose acquisition settled beyond the lock window.
The pump's redesign took its offsets under mismatch to 1.0 to 1.7 ps (one sigma), and no seed needs an extrapolated
figure any more.

Not run: the kit's OpenROAD flow for this logic.
