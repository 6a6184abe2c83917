# dectile-realign

dectile-realign is a per-tile clock multiplier on ASAP7. It is an integer-N charge-pump PLL that multiplies the
die's 250 MHz reference to 2.0 to 4.0 GHz at ratios 8 to 16. Its seven-stage ring oscillator is realigned to a
buffered reference edge once every reference period, which pulls the ring edge part of the way to the reference and
so suppresses the ring's accumulated jitter. Every analog block is a hand-written transistor-level ngspice
subcircuit on the ASAP7 PDK, pre-layout. The control logic is synthesizable SystemVerilog, and a Python loop model
judges the loop from block figures measured at each corner.

```
 refin -> refbuf -+- ref_pfd ------------------------> pfd -- up/dn --> cp --> lpf -- vctrl --+--> vwin -- vlow, vhigh --+
                  +- ref_pg --> pulsegen -- pulse --+   ^        |                              |                         |
                  +- ref_ra --------------------> raswitch       +--> signdet -- sign, win -----+---------------------> logic
                                                    |   |                                     |       bias -- ib_vco, ib_cp, vhold
                                                    v   | div                                 v
                     vco (4 starved + 3 fixed) -- ra node     divider <- trim <- tap <- vco --> outbuf --> clkout
```

## Results

The figures below are from one run of `.ci/run` on a clean clone of this code, whose
`signoff run signoff/dectile.toml` runs every bench named here at tt, ss and ff; the whole transistor settle is a
make target outside it. All come from ngspice on the schematic with the wire load estimate (0.15 fF on every local
net, wire 1) and mismatch off, or from the loop model evaluated on block figures of the same run, as the source
column says. The jitter is an estimate from simulated sensitivities and device noise, because ngspice devices are
silent in a transient. The sign-off ended in SIGNOFF OPEN: every row that is not met is in signoff/pending.

### Loop model (`python3 benches/model.py --corner C`, model bench)

| figure | limit | tt | ss | ff | source |
|---|---|---|---|---|---|
| bandwidth, N = 8 (MHz) | 3 to 10 | 5.84 | 5.55 | 5.37 | model |
| bandwidth, N = 16 (MHz) | 3 to 10 | 5.95 | 5.70 | 5.48 | model |
| phase margin, N = 8 (°) | ≥ 50 | 84.2 | 85.2 | 84.1 | model |
| phase margin, N = 16 (°) | ≥ 50 | 83.4 | 84.5 | 83.2 | model |
| jitter at 4 GHz, 10 kHz to 125 MHz (ps rms) | ≤ 5 (stretch 3.5) | 2.18 | 2.76 | 2.24 | model, estimate |
| jitter without realignment (ps rms) | reported | 5.04 | 6.19 | 4.07 | model, estimate |
| cold start (μs) | ≤ 5 | 3.20 | 3.21 | 3.20 | logic in Verilator with the cycle model |
| relock 16 to 8 (μs) | ≤ 1 | 0.60 | 0.62 | 0.58 | logic in Verilator with the cycle model |
| β, realignment bench, ±5 ps | reported | 0.661 | 0.660 | 0.660 | schematic |
| β at wire 2 | reported | 0.666 | 0.661 | 0.665 | schematic, wire 2 |
| CPU time (min) | 12 (plan) | 19.1 | 17.3 | 19.6 | CI run |

### Closed loop (`python3 benches/model.py --loop --corner C`, loop bench)

The loop bench takes the band, trim and icp codes from the logic's cold start in the model bench's run and
presets vctrl at the model's balance. A settling run with a behavioural ring and divider fitted at the corner
settles the loop, and three ten-cycle runs with every block on transistors then start from its state, two placed
3 mV either side of the balance and a twin of the higher one with a 5 ps reference step. When the two plain runs
drift the same way, a third plain run goes beyond the balance extrapolated from them (doc/blocks/loop_bench.rst). Lock means every
divider edge of the last 20 cycles within ±10 ps of the reference at the PFD, the mean period within 0.1 % and vctrl
moving less than 0.05 mV a cycle, in the settling run, with exactly 16 output cycles a period and a step response
of the right sign in the transistor runs.

| figure | limit | tt | ss | ff | source |
|---|---|---|---|---|---|
| band, trim, icp codes | | 18, 31, 11 | 24, 31, 15 | 16, 31, 9 | logic's cold start |
| settling run | | locked at 30 cycles | locked at 30 cycles | locked at 30 cycles | settling run |
| worst error, last 20 cycles (ps) | ±10 | -3.95 | -5.92 | -4.72 | settling run |
| locked (row lock_typical at tt, lock_corners at all) | 1 | **1** | 1 | 1 | settling and transistor runs |
| reference spur at 4 GHz (dBc), row spur | ≤ -35 (stretch -45) | -38.79 | -39.23 | -38.22 | transistor runs, schematic |
| supply power (mW), row power at tt | ≤ 6 | 0.764 | 0.696 | 0.932 | transistor runs, schematic |
| step response against the model (%), row agreement | ≤ 20 | 13.6 | 16.8 | 8.3 | transistor runs against the model |
| CPU time of the whole command (min) | 60 (plan) | 69.7 | 78.0 | 72.7 | CI run |

At ss the balance lies 1.4 mV above the higher plain run, so a third plain run at 0.2333 V brackets it with the
higher one (doc/failures.rst, Plain runs at ss beside the balance). In the step's own cycle the transistor loop
takes back 0.80, 0.83 and 0.74 of the step against the model's β of 0.66, which sets the step error at every
corner (doc/blocks/loop_bench.rst, Step response and the model).

![lock transient at tt](doc/plots/lock.png)

### Whole transistor settle (`make settle CORNER=tt`)

Every block on transistors from the settling run's state, with vctrl moved back to the model's balance (0.3435 V)
and the reference 30 ps ahead of the divider edge, at a largest step of 1 ps. Run once at tt with the code above:
it locked after 32 cycles, with a worst error of -2.57 ps over the last 20 cycles, a period error of 2.0e-5 and
vctrl moving -0.039 mV a cycle. The transistor deck took 23.5 CPU minutes and the whole command, block figures and
settling run included, 48.1 CPU minutes (43.3 minutes wall on two workers).
It is a make target and not part of CI, where the
loop bench's two runs take its place. It starts close to lock, so it shows that the transistor loop holds lock
from the stand-in's state and not how it acquires.

### Ring (`python3 benches/ring.py --corner C`, ring bench)

| figure | limit | tt | ss | ff |
|---|---|---|---|---|
| lowest frequency, band 0 at the low end of vctrl (GHz) | ≤ 2.0 | 1.584 | 1.420 | 1.693 |
| highest frequency, band 31 at the high end (GHz) | ≥ 4.0 | 5.551 | 4.812 | 6.054 |
| smallest band overlap (bands) | ≥ 0.25 | 0.640 | 0.643 | 0.637 |
| low end of band 1 (GHz), row ring_band1_low | ≤ 2.0 | 1.717 | 1.537 | 1.835 |
| high end of band 30 (GHz), row ring_band30_high | ≥ 4.0 | 5.454 | 4.731 | 5.944 |
| K_vco of the band found for 4 GHz (GHz/V) | 0.5 to 1.5 | 1.064 | 0.892 | 1.164 |
| the same at wire 2 (GHz/V), schematic with every wire load doubled | 0.5 to 1.5 | 1.001 | 0.823 | 1.114 |
| CPU time (min) | 7 (plan) | 6.5 | 6.4 | 7.1 |

### Reference path (`python3 benches/refbuf.py --corner C`, refbuf bench)

| figure | limit | tt | ss | ff |
|---|---|---|---|---|
| skew at N = 16 less skew at N = 8 (ps), row replica_skew_spread | ±2.5 | -0.18 | -0.44 | -0.07 |
| CPU time (min) | 2 (plan) | 9.1 | 8.8 | 9.2 |

### Mismatch (`python3 benches/mismatch.py --corner C`, mismatch bench)

Every device carries a threshold offset of 30 mV over the square root of its fin count, drawn for the fixed seeds
1 to 30, on short decks of the path skew and trim, the detector and pump, the window comparators and the band DAC
(doc/blocks/mismatch.rst). Schematic at wire 1, one standalone run at each corner of this code.

| figure | limit | tt | ss | ff |
|---|---|---|---|---|
| untrimmed skew, mean and one sigma (ps) | reported | -3.00, 3.82 | -4.07, 4.91 | -2.44, 3.20 |
| trim range over mean skew and 3σ, row trim_cover | ≥ 1 | 3.66 | 2.85 | 4.46 |
| sign detector offset, mean size and 3σ (ps) | < 2 (plan) | 5.85 | 8.50 | 9.87 |
| pump static offset, one sigma (ps) | reported | 9.41 | 7.19 | 11.88 |
| band DAC, smallest step between adjacent bands (bands) | > 0 | -1.49 | -1.15 | -1.78 |
| CPU time (min), CI run | 8 (plan) | 6.12 | 19.95 | 7.90 |

### Wire 2 (`make wire2 CORNER=C`, outside CI)

The schematic with every wire load doubled stands in for layout. `make wire2` runs the model bench, the loop
bench's settling run, the realignment bench and the pulse generator bench at wire 1 and wire 2 and writes one
table (doc/blocks/wire2.rst gives every figure, its run and its CPU). Run once at each corner of this code:

| figure | limit | tt | ss | ff | source |
|---|---|---|---|---|---|
| bandwidth N = 8 / 16 at wire 2 (MHz) | 3 to 10 | 5.97 / 5.12 | 5.16 / 5.18 | 5.60 / 5.41 | model on wire-2 block figures |
| phase margin N = 8 / 16 at wire 2 (°) | ≥ 50 | 84.0 / 84.3 | 85.5 / 85.0 | 83.7 / 83.3 | model on wire-2 block figures |
| jitter at wire 2 (ps rms) | ≤ 5 | 1.97 | 1.99 | 1.91 | model, estimate |
| settling run at wire 2 | locked | locked at 30 cycles | locked at 30 cycles | locked at 30 cycles | settling run |
| β near 4 GHz, wire 1 / wire 2 | 0.5 to 0.75 | 0.663 / 0.664 | 0.661 / 0.660 | 0.658 / 0.668 | realignment bench, schematic |
| window around ref_ra, wire 1 / wire 2 (ps) | 40 to 60 | 61.5 / 65.1 | 64.3 / 68.3 | 59.4 / 62.3 | pulse generator bench, schematic |
| CPU time of the command (min) | | 85.8 | 91.8 (two commands) | 105.9 | |

### Crossings (`make crossings`, outside CI)

Each block's shortest testbench ran once at tt, ss and ff and at the four crossings of the specification's ranges
(ss devices at -40 °C; ff devices at 125 °C and 0.665 V; passives at +20 % with ff devices and at -20 % with ss
devices), on the schematic at wire 1 with mismatch off, in 338 CPU minutes and 171 minutes wall on two ngspice
processes. Of 89 figures, 17 are outside a limit at one point or more, and the sign detector's testbench did not run
at four of the seven points (doc/blocks/crossings.rst gives the table). The misses at the crossings are the pulse
generator's window and β with the passives against the devices, the trim's carry into bit 4, the pump's mismatch
with passives at -20 % and ss devices, and vwin's static current at ff and 125 °C. Each is listed in
signoff/pending with its figure, none is mended yet.

### Control logic (`python3 benches/logic.py`, logic bench)

The logic bench runs the logic in Verilator through cocotb against the cycle model with each corner's block
figures, and the reset test in Icarus. In the CI run it gave logic.failures 0 and logic.reset_unknowns 0 in 48.2 CPU
seconds, with no process corner.

### CI

`.ci/run` on a clean clone of 21a9a25 with an empty HOME took 3487 s wall (58.1 minutes) on this machine's 8
cores, against the 60 minutes planned, and its benches about 358 CPU minutes (ring 20.0, refbuf 27.1, model 56.1,
mismatch 34.0, loop 220.4, logic 0.8) against 360. Its tests passed (646) and its spec check passed 21 of 24 items,
the three flow rows being pending, but the sign-off ended in SIGNOFF FAIL because the three goals on the ring at
wire 2 named the bench's figures (ring.fmin_wire2_ghz) and not the run's (spec.ring_fmin_wire2). The goals now name
spec.ring_fmin_wire2, spec.ring_fmax_wire2 and spec.ring_overlap_wire2, whose values in that run were 1.535, 5.361
and 0.639; no whole run has been made since. signoff runs every bench and corner at once, so each bench shares the
cores with the others, and its CPU time grows with the load: the loop bench took 69.7 to 78.0 minutes a corner in
this run against 57.4 to 62.9 in the run before it, which had no mismatch bench. The CPU times over the plan's
budgets are listed in signoff/pending.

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
lint, `make ring CORNER=ff` the ring bench, `make bench-pfd CORNER=ff` one block testbench, `make settle CORNER=tt`
the whole transistor settle, `make mismatch CORNER=tt` the mismatch bench, `make wire2 CORNER=ss` the wire-2
margins, `make crossings` each block's shortest bench at the crossings of the specification's ranges, `make signoff`
the sign-off, `make plots` redraws the plots from the ring and loop run
folders, and `make pending` prints the open items. Run folders are under build/.

## Layout

| path | contents |
|---|---|
| circuits/ | one subcircuit a block, and dectile.sp, the top that the loop decks include |
| rtl/ | the control logic, one module a file, and the generated icp table |
| model/ | the loop model: block figures, loop gain, cycle model, noise budget, icp fit, and the logic's co-simulation |
| benches/ | ngspice testbenches of the blocks, the ring, reference-path, model, logic, loop and settle benches, and the behavioural stand-ins of the settling run |
| dectile/ | corner headers and the ngspice runner, measurement code (edges, periods, lock, spur, power), block figures, tuning-curve analysis and the loop decks |
| tests/ | tests of the measurement code, the model, the logic and the decks, with their inputs in tests/cases/ |
| signoff/ | the sign-off configuration, its limits and the pending list |
| doc/ | the datasheet, one page a block, the loop model, the control logic, the design review table and the design failures |
