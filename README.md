# dectile-realign

dectile-realign is a per-tile clock multiplier on ASAP7. It is an integer-N charge-pump PLL that multiplies the
die's 250 MHz reference to 2.0 to 4.0 GHz at ratios 8 to 16. Its seven-stage ring oscillator is realigned to a
buffered reference edge once every reference period, which pulls the ring edge part of the way to the reference and
so suppresses the ring's accumulated jitter. Every analog block is a hand-written transistor-level ngspice
subcircuit on the ASAP7 PDK, pre-layout. The control logic is synthesizable SystemVerilog, and a Python loop model
judges the loop from block figures measured at each corner.

```
 refin -> refbuf -+- ref_pfd ------------------------> pfd -- up/dn --> cp --> lpf -- vctrl --+--> vwin -- vlow, vhigh --+
                  +- refck ---> pulsegen -- pulse --+   ^        |                              |                         |
                  +- ref_ra --------------------> raswitch       +--> signdet -- sign, win -----+---------------------> logic
                                                    |   |                                     |       bias -- ib_vco, ib_cp, vhold
                                                    v   | div                                 v
                     vco (4 starved + 3 fixed) -- ra node     divider <- trim <- tap <- vco --> outbuf --> clkout
```

refck, the buffered reference, also clocks the control logic. The release block retimes the logic's div_rst onto
ref_pfd and releases the divider and the pfd together 50 to 100 ps after a ref_pfd edge, whatever the logic's
clock-to-output. The trim ahead of the divider has 7 bits (mid code 64), and the logic searches it at the locked
pump code with realignment on, so that the realignment kick is left within about 1 ps.

## Results

The figures below are from standalone runs of each bench on the circuits of commit bc9f60a, whose block figures
are the case files in tests/cases, with the three corners run at once on the machine's 8 cores. The CI run at the
end of this section gave the same figures. They come from
ngspice on the schematic with the wire load estimate (0.15 fF on every local net, wire 1), or from the loop model
evaluated on block figures of the same run, as the source column says. The jitter is an estimate from simulated
sensitivities and device noise, because ngspice devices are silent in a transient. Every row that is not met is
in signoff/pending, and the CI run on record is given at the end of this section.

### Loop model (`python3 benches/model.py --loop --corner C`, its model part)

| figure | limit | tt | ss | ff | source |
|---|---|---|---|---|---|
| bandwidth, N = 8 (MHz) | 3 to 10 | 5.84 | 5.56 | 5.35 | model |
| bandwidth, N = 16 (MHz) | 3 to 10 | 5.94 | 5.71 | 5.47 | model |
| phase margin, N = 8 (°) | ≥ 50 | 84.1 | 85.2 | 84.1 | model |
| phase margin, N = 16 (°) | ≥ 50 | 83.4 | 84.5 | 83.2 | model |
| jitter at 4 GHz, 10 kHz to 125 MHz (ps rms) | ≤ 5 (stretch 3.5) | 2.22 | 2.80 | 2.41 | model, estimate |
| jitter without realignment (ps rms) | reported | 5.44 | 6.86 | 4.44 | model, estimate |
| cold start (μs) | ≤ 5 | 3.46 | 3.47 | 3.46 | logic in Verilator with the cycle model |
| relock 16 to 8 (μs) | ≤ 1 | 0.63 | 0.65 | 0.60 | logic in Verilator with the cycle model |
| β, realignment bench, ±5 ps | reported | 0.661 | 0.660 | 0.660 | schematic |
| β at wire 2 | reported | 0.666 | 0.661 | 0.665 | schematic, wire 2 |

### Closed loop (`python3 benches/model.py --loop --corner C`, loop bench)

The loop bench takes the band, trim and icp codes from the logic's cold start in the model bench's run and
presets vctrl at the model's balance. A settling run with a behavioural ring and divider fitted at the corner
settles the loop, and three ten-cycle runs with every block on transistors then start from its state, two placed
3 mV either side of the balance and a twin of the higher one with a 5 ps reference step (doc/blocks/loop_bench.rst).
Lock means every divider edge of the last 20 cycles within ±10 ps of the reference at the PFD, the mean period
within 0.1 % and vctrl moving less than 0.05 mV a cycle, in the settling run, with exactly 16 output cycles a period
and a step response of the right sign in the transistor runs.

| figure | limit | tt | ss | ff | source |
|---|---|---|---|---|---|
| band, trim, icp codes | | 18, 67, 11 | 24, 72, 15 | 16, 66, 9 | logic's cold start |
| settling run | | locked at 30 cycles, under gear | locked at 30 cycles | locked at 30 cycles | settling run |
| worst error, last 20 cycles (ps) | ±10 | -0.66 | 1.34 | -2.11 | settling run |
| locked (row lock_typical at tt, lock_corners at all) | 1 | **1** | 1 | 1 | settling and transistor runs |
| realignment kick at the balance (ps) | | 3.15 | 2.80 | 1.88 | ten-cycle transistor runs interpolated to zero drift |
| reference spur at 4 GHz (dBc), row spur | ≤ -35 (stretch -45) | -37.99 | -39.01 | -42.47 | ten-cycle transistor runs interpolated to zero drift, not a settled loop, schematic |
| supply power (mW), row power at tt | ≤ 6 | 0.750 | 0.713 | 0.892 | ten-cycle transistor runs interpolated to zero drift, schematic |
| step response against the model (%), row agreement | ≤ 20 | 12.4 | 14.9 | 10.0 | transistor runs against the model |
| CPU time of the whole command (min) | 60 (plan) | 45.1 | 38.3 | 39.6 | standalone, two workers |

At tt trap stopped the settling run with a time step too small at 104.5 ns, and the bench ran it again under gear
(doc/failures.rst, Settling run stopped at tt under trap). The CPU time at tt includes the stopped run. In the
step's own cycle the transistor loop takes back 0.78, 0.81 and 0.76 of the step against the model's β of 0.66, which
sets the step error at every corner (doc/blocks/loop_bench.rst, Step response and the model).

![lock transient at tt](doc/plots/lock.png)

### Whole transistor settle (`make settle CORNER=tt`, outside CI)

Every block on transistors from the settling run's state, with vctrl moved back to the model's balance and the
reference 30 ps ahead of the divider edge, at a largest step of 1 ps. It ran once at tt on the design before the
seven-bit trim, the release block and the offset redesign, and was not run again: it locked after 32 cycles, with a
worst error of -2.57 ps over the last 20 cycles, a period error of 2.0e-5 and vctrl moving -0.039 mV a cycle. The
transistor deck took 23.5 CPU minutes and the whole command 48.1. It starts close to lock, so it shows that the
transistor loop holds lock from the stand-in's state and not how it acquires.

### Ring (`python3 benches/ring.py --corner C`, ring bench)

| figure | limit | tt | ss | ff |
|---|---|---|---|---|
| lowest frequency, band 0 at the low end of vctrl (GHz) | ≤ 2.0 | 1.584 | 1.420 | 1.693 |
| highest frequency, band 31 at the high end (GHz) | ≥ 4.0 | 5.551 | 4.812 | 6.054 |
| smallest band overlap (bands) | ≥ 0.25 | 0.639 | 0.643 | 0.638 |
| low end of band 1 (GHz), row ring_band1_low | ≤ 2.0 | 1.717 | 1.537 | 1.835 |
| high end of band 30 (GHz), row ring_band30_high | ≥ 4.0 | 5.454 | 4.731 | 5.944 |
| K_vco of the band found for 4 GHz (GHz/V) | 0.5 to 1.5 | 1.064 | 0.892 | 1.164 |
| the same at wire 2 (GHz/V), schematic with every wire load doubled | 0.5 to 1.5 | 1.001 | 0.823 | 1.113 |
| CPU time (min), one worker | 7 (plan) | 4.1 | 3.8 | 4.2 |

### Reference path (`python3 benches/refbuf.py --corner C`, refbuf bench)

| figure | limit | tt | ss | ff |
|---|---|---|---|---|
| skew at N = 16 less skew at N = 8 (ps), row replica_skew_spread | ±2.5 | -0.09 | -0.18 | -0.04 |
| CPU time (min) | 2 (plan) | 4.9 | 4.9 | 5.1 |

### Release (`python3 benches/release.py --corner C`, release bench)

div_rst comes from the kit's flip-flop clocked by refck through the real refbuf, 260 ps before the ref_pfd edge with
a fast ring, at the edge with a slow ring and 260 ps after it with the fast ring (doc/blocks/release.rst).

| figure | limit | tt | ss | ff |
|---|---|---|---|---|
| runs whose first up starts at edge r+1 | 3 of 3 | 3 | 3 | 3 |
| release after edge r (ps) | 50 to 100 (goal 55 to 95) | 71.4 | 89.7 | 59.6 |
| CPU time (min) | 5 | 1.70 | 1.69 | 1.67 |

`make release-sweep` (every 26 ps from 260 ps before to 260 ps after the edge, both rings, outside CI) ran once on
the same circuits: 42 of 42 runs passed at each corner, with the release 71.4, 89.7 and 59.6 ps after its edge and
moving by under 0.06 ps over the sweep, in 21.8, 21.0 and 21.6 CPU minutes (doc/blocks/release.rst).

### Mismatch and dice (`python3 benches/mismatch.py --corner C`, mismatch bench)

Every device carries a threshold offset of 30 mV over the square root of its fin count, drawn for the fixed seeds
1 to 30, on short decks of the path skew and trim, the detector and pump, the window comparators and the band DAC.
Each seed then runs as a die through cold start at every ratio from 8 to 16 in the loop model with the logic, and
the spur of a die is the model's estimate from its kick at N = 16 (doc/blocks/mismatch.rst). Schematic at wire 1,
two workers a corner.

| figure | limit | tt | ss | ff |
|---|---|---|---|---|
| untrimmed skew, mean and one sigma (ps) | reported | -3.08, 1.72 | -4.11, 2.31 | -2.56, 1.33 |
| trim range over mean skew and 3σ, row trim_cover | ≥ 1 | 2.64 | 2.12 | 3.36 |
| sign detector offset, mean size and 3σ (ps) | < 2 (plan) | 3.03 | 4.27 | 2.27 |
| pump offset less detector offset, 3σ (ps) | ≤ 8 (2 ps of kick) | 3.96 | 6.00 | 2.85 |
| band DAC, smallest step between adjacent bands (bands) | > 0 | -1.49 | -1.15 | -1.78 |
| pairs of dice and ratios that calibrate and lock, row dice_locked | 270 | 266 | 265 | 259 |
| worst die's spur at 4 GHz (dBc), row dice_spur | ≤ -35 | -47.8 | -45.9 | -50.5 |
| worst die's kick (ps) | ≤ 4.45 | 1.02 | 1.27 | 0.75 |
| longest cold start of a die (μs) | ≤ 5 | 3.56 | 3.52 | 3.66 |
| CPU time (min), dice included | 8 (plan) | 3.24 | 4.04 | 3.87 |

Every pair that fails does so in the band search, on a die whose binary band DAC leaves the target outside its
bands, in a hole or at a band's very end. The band DAC is unchanged and its fix is listed in signoff/pending.

### One die on transistors (`make die SEED=k CORNER=tt`, outside CI)

The die bench runs the loop bench with mismatch on for one seed of the loop's own deck, from the codes that the
logic finds in the model for that die's measured skew and ring (doc/blocks/loop_bench.rst, One die on
transistors). It ran once for seed 3, the worst die of the mismatch bench's dice at tt, and once for seed 14, the
next. Seed 3's ring ran at 0.719 of the model's, so no band reaches 4 GHz and the model's cold start ends in
cal_err (range), after 12.0 CPU minutes. Seed 14 calibrated in the model (band 19, trim 59, icp 12, kick -0.72 ps,
-50.9 dBc) and on transistors counted 16 with a step of the right sign, but vctrl fell in all three runs (plain
runs at -37.8 and -43.8 dBc), so no balance and no transistor spur came out, after 42.2 CPU minutes. Both runs
ended with the exit status 1, and the missing comparison is listed in signoff/pending.

### Wire 2 (`make wire2 CORNER=C`, outside CI)

The schematic with every wire load doubled stands in for layout. `make wire2` runs the model bench, the loop
bench's settling run, the realignment bench and the pulse generator bench at wire 1 and wire 2 and writes one
table (doc/blocks/wire2.rst gives every figure, its run and its CPU). It ran once at each corner on the code of
commit ab17099, before the seven-bit trim, the release block and the offset redesign, and was not run again:

| figure | limit | tt | ss | ff | source |
|---|---|---|---|---|---|
| bandwidth N = 8 / 16 at wire 2 (MHz) | 3 to 10 | 5.97 / 5.12 | 5.16 / 5.18 | 5.60 / 5.41 | model on wire-2 block figures |
| phase margin N = 8 / 16 at wire 2 (°) | ≥ 50 | 84.0 / 84.3 | 85.5 / 85.0 | 83.7 / 83.3 | model on wire-2 block figures |
| jitter at wire 2 (ps rms) | ≤ 5 | 1.97 | 1.99 | 1.91 | model, estimate |
| settling run at wire 2 | locked | locked at 30 cycles | locked at 30 cycles | locked at 30 cycles | settling run |
| β near 4 GHz, wire 1 / wire 2 | 0.5 to 0.75 | 0.663 / 0.664 | 0.661 / 0.660 | 0.658 / 0.668 | realignment bench, schematic |
| window around ref_ra, wire 1 / wire 2 (ps) | 40 to 60 | 61.5 / 65.1 | 64.3 / 68.3 | 59.4 / 62.3 | pulse generator bench, schematic |
| CPU time of the command (min) | | 85.8 | 91.8 (two commands) | 105.9 | |

The ring's wire-2 figures in the ring bench's table above come from this code.

### Crossings (`make crossings`, outside CI)

Each block's shortest testbench ran once at tt, ss and ff and at the four crossings of the specification's ranges
(ss devices at -40 °C; ff devices at 125 °C and 0.665 V; passives at +20 % with ff devices and at -20 % with ss
devices), on the schematic at wire 1 with mismatch off, on the code of commit 21a9a25, before the seven-bit trim,
the release block and the offset redesign (doc/blocks/crossings.rst gives the table). The misses there are the pulse
generator's window and β with the passives against the devices, the pump's mismatch with passives at -20 % and ss
devices, and vwin's static current at ff and 125 °C. The seven-bit trim's own bench at the two temperature and
supply crossings misses its step at ff, 125 °C and 0.665 V (0.433 ps against 0.43) and its range at ss and -40 °C
(21.67 ps against 22), and the release bench passed at all four crossings on the circuits before the pfd's shared
reset (doc/blocks/trim.rst, doc/blocks/release.rst). Each miss is listed in signoff/pending with its figure, none is
mended yet.

### Control logic (`python3 benches/logic.py`, logic bench)

The logic bench runs the logic in Verilator through cocotb against the cycle model with each corner's block
figures, and the reset test in Icarus. On the case files of commit bc9f60a it gave logic.failures 0 and
logic.reset_unknowns 0 in 30.9 CPU seconds, with no process corner. Its skew sweeps over the mismatch bench's mean
and 3σ at tt, ss and ff, 130 dice skews in all, and its two seeds with the worst offsets end every trim search in
lock with a worst kick of 1.21 ps against 4.45 ps (doc/logic.rst).

### CI

`.ci/run` installs what it uses, runs `make test`, then `signoff run` on every configuration in signoff/, which
runs the ring, refbuf, model, loop, mismatch and release benches at tt, ss and ff and the logic bench once, and
prints signoff/pending. `.ci/run` on a clean clone of 764c76a with an empty HOME took 4014 s wall (66.9 minutes) on
this machine's 8 cores, against the 70 minutes allowed and the 30 aimed at. Its 830 tests passed, its spec check
passed 28 of 32 items and its goals 6 of 7, and the sign-off ended in SIGNOFF OPEN with exit status 0: what failed
is the three flow rows, which are not built yet, and dice_locked with its goal (259 of 270 pairs at ff), all in
signoff/pending. Its figures are those of the standalone runs above. signoff runs every bench and corner at once,
so each bench shares the cores with the others and its CPU time grows with the load:

| bench | budget (min) | tt | ss | ff |
|---|---|---|---|---|
| ring | 7 | 8.39 | 8.00 | 8.84 |
| refbuf | 2 | 10.26 | 10.27 | 10.80 |
| model | 12 | 22.33 | 19.67 | 20.87 |
| loop, model part included | 60 | 83.96 | 78.19 | 78.86 |
| mismatch, dice included | 8 | 6.86 | 8.62 | 8.02 |
| release | 5 | 3.75 | 3.63 | 3.60 |
| logic, no corner | 10 | 0.96 | | |

The loop bench at tt includes the settling run stopped under trap and its rerun under gear. The code of every bench
is that of 3444c7c, whose CI run took 3390 s wall with ring 5.74, 5.55 and 6.21, refbuf 8.78, 8.50 and 8.87, model
16.98, 15.40 and 15.81, loop 75.31, 62.43 and 65.20, mismatch 5.64, 6.99 and 6.76 and release 3.36, 3.29 and 3.40
CPU minutes at tt, ss and ff and logic 0.90, and the ring, refbuf, mismatch, release and logic benches run the same
decks and functions as on 760c6a9, whose CI run took 2218 s with ring 4.40, 4.17 and 4.60, refbuf 5.23, 5.29 and
5.29, model 12.14, 10.74 and 11.23, loop 49.01, 40.64 and 41.32, mismatch 3.84, 4.67 and 4.06 and release 2.08,
2.03 and 1.90 and logic 0.50. The same benches took up to 1.9 times the CPU of the run on 760c6a9, so these figures
follow the machine's speed and load as much as the benches. The ring, refbuf, model, loop and mismatch benches are
over their budgets in the run on 764c76a and listed in signoff/pending.

The block testbenches and their results at tt, ss and ff are given on the block pages under doc/blocks, the loop
model in doc/model.rst, the control logic in doc/logic.rst, and the design failures met on the way in
doc/failures.rst. signoff/pending lists every row, cell and fault that is not met or not built yet, with its
reason.

## Set-up and use

The project needs ngspice with OSDI support, the ASAP7 PDK under `$PDK_ROOT` (default /opt/pdk), Verilator,
Icarus Verilog and Yosys, Python 3 with the packages in requirements.txt, and `signoff`, the sign-off command
installed on the machine. Only a run of `signoff run signoff/dectile.toml` that ends in SIGNOFF PASS is signed off.
Items that are not met or not built yet are listed in signoff/pending with their reasons.

On a fresh machine these two commands do all the set-up:

| command | what it does |
|---|---|
| `make loop` | installs the Python packages, runs the main job at the typical corner (block figures in parallel workers, the loop model, the logic's cold start, then the loop bench's settling run and transistor runs at N = 16) and prints its results table |
| `make test` | installs the Python packages and runs the tests of the measurement code, the model, the logic and the decks |

Other targets: `make model CORNER=ss` runs the model bench, `make logic` the logic bench, `make lint` the logic's
lint, `make ring CORNER=ff` the ring bench, `make bench-pfd CORNER=ff` one block testbench, `make mismatch
CORNER=tt` the mismatch bench with its dice, `make release CORNER=ss` the release bench, `make release-sweep` its
whole sweep at every corner, `make die SEED=3 CORNER=tt` one die on transistors, `make settle CORNER=tt` the whole
transistor settle, `make wire2 CORNER=ss` the wire-2 margins, `make crossings` each block's shortest bench at the
crossings of the specification's ranges, `make signoff` the sign-off, `make plots` redraws the plots from the ring
and loop run folders, and `make pending` prints the open items. Run folders are under build/.

## Layout

| path | contents |
|---|---|
| circuits/ | one subcircuit a block, and dectile.sp, the top that the loop decks include |
| rtl/ | the control logic, one module a file, and the generated icp table |
| model/ | the loop model: block figures, loop gain, cycle model, noise budget, icp fit, the logic's co-simulation and the dice |
| benches/ | ngspice testbenches of the blocks, the ring, reference-path, release, mismatch, model, logic, loop, die and settle benches, and the behavioural stand-ins of the settling run |
| dectile/ | corner headers and the ngspice runner, measurement code (edges, periods, lock, spur, power), block figures, tuning-curve analysis and the loop decks |
| tests/ | tests of the measurement code, the model, the logic and the decks, with their inputs in tests/cases/ |
| signoff/ | the sign-off configuration, its limits and the pending list |
| doc/ | the datasheet, one page a block, the loop model, the control logic, the design review table and the design failures |
