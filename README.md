# dectile-realign

dectile-realign is a per-tile clock multiplier on ASAP7. It is an integer-N charge-pump PLL that multiplies the
die's 250 MHz reference to 2.0 to 4.0 GHz at ratios 8 to 16. Its seven-stage ring oscillator is realigned to a
buffered reference edge once every reference period, which pulls the ring edge part of the way to the reference and
so suppresses the ring's accumulated jitter. Every block is a hand-written transistor-level ngspice subcircuit on
the ASAP7 PDK, pre-layout.

```
 refin -> refbuf -+- ref_pfd ------------------------> pfd -- up/dn --> cp --> lpf -- vctrl --+
                  +- ref_pg --> pulsegen -- pulse --+   ^        |                              |
                  +- ref_ra --------------------> raswitch       +--> signdet -- sign, win --> logic
                                                    |   |                                     |
                                                    v   | div                                 v
                     vco (4 starved + 3 fixed) -- ra node     divider <- trim <- tap <- vco --> outbuf --> clkout
```

The control logic (band search, trim search, lock detection) and the loop model are not built yet. The closed-loop
bench therefore sets the band and trim codes itself, from block benches of the same run.

## Results

The figures below are from one run of `signoff run signoff/dectile.toml` on a clean clone (the CI job), on the
schematic with the wire load estimate (0.15 fF on every local net), with mismatch off. No figure comes from a
model or from doubled wire loads unless its row says wire 2. Each bench is also a command of its own, given in
the first column.

### Ring (`python3 benches/ring.py --corner C`)

| figure | limit | tt | ss | ff |
|---|---|---|---|---|
| lowest frequency, band 0 at the low end of vctrl (GHz) | ≤ 2.0 | 1.473 | 1.385 | 1.553 |
| highest frequency, band 31 at the high end (GHz) | ≥ 4.0 | 5.318 | 4.770 | 5.754 |
| smallest band overlap (bands) | ≥ 0.25 | 0.604 | 0.582 | 0.616 |
| low end of band 1 (GHz), row ring_band1_low | ≤ 2.0 | 1.603 | 1.505 | 1.692 |
| high end of band 30 (GHz), row ring_band30_high | ≥ 4.0 | 5.223 | 4.690 | 5.648 |
| K_vco of the band found for 4 GHz (GHz/V) | 0.5 to 1.5 | 0.927 | 0.751 | 1.036 |
| lowest frequency, wire 2 (GHz) | reported | 1.363 | 1.264 | 1.457 |
| highest frequency, wire 2 (GHz) | reported | 4.910 | 4.329 | 5.406 |
| smallest overlap, wire 2 (bands) | reported | 0.607 | 0.583 | 0.620 |
| CPU time of the bench (s) | 180 (aim) | 397 | 370 | 419 |

### Reference path (`python3 benches/refbuf.py --corner C`)

| figure | limit | tt | ss | ff |
|---|---|---|---|---|
| skew at N = 16, trim code 32 (ps) | | -3.37 | -4.62 | -2.69 |
| skew at N = 8, trim code 32 (ps) | | -3.09 | -4.08 | -2.56 |
| skew at N = 16 less skew at N = 8 (ps), row replica_skew_spread | ±2.5 | -0.29 | -0.54 | -0.13 |

### Closed loop (`python3 benches/loop.py --corner C`)

The loop bench runs the block benches of its corner in parallel workers (band search, trim table, ring
frequency at three control voltages, rest state of the bias and charge pump), places the reference from a first
pass of the whole deck, and then runs the whole transistor deck at N = 16 for 40 reference cycles from the found
band and trim codes, the corrected vctrl and a 30 ps phase error. Lock means the divider edge within ±10 ps of
the reference at the PFD over the last 20 cycles and the mean output period within 0.1 % of T_ref/N.

| figure | limit | tt | ss | ff |
|---|---|---|---|---|
| band code found for 4 GHz | | 20 | 23 | 18 |
| K_vco at that band (GHz/V) | | 0.897 | 0.737 | 1.010 |
| trim code chosen | | 34 | 34 | 33 |
| skew at that code (ps) | | 0.57 | -0.64 | -0.30 |
| locked (row lock_typical at tt, lock_corners at all) | 1 | **1** | 1 | 0 |
| worst phase error, last 20 cycles (ps) | ±10 | -3.14 | -2.44 | 17.88 |
| mean period error | ±1e-3 | 6.3e-5 | 1.4e-5 | -2.2e-4 |
| supply power over the last 16 cycles (mW), row power at tt | ≤ 6 | 0.438 | 0.385 | 0.515 |
| vctrl drift over the last 16 cycles (mV a cycle) | | -0.133 | -0.146 | 0.127 |
| reference spur (dBc), row spur | ≤ -35 | not settled | not settled | not settled |
| CPU time of the whole transistor run (min) | 30 (aim) | 40.8 | 39.3 | 41.8 |
| CPU time of the whole bench (min) | | 66.2 | 65.0 | 67.5 |

The spur is given only when the vctrl drift over the last 16 cycles changes the realignment kick by less than
0.25 ps. In this run it would change it by 1.7 to 2.1 ps, because the start from zero on the device-internal
nodes makes the ring's natural frequency drift for over 100 ns (doc/failures.rst). At ff the same drift puts the
preset vctrl 18 mV high, and the loop pulls in only after about 110 ns, so the last 20 cycles still hold errors
up to 18 ps.

CPU times vary with the load on the machine. The same decks took 24.0, 23.4 and 24.7 minutes for the whole
transistor run (ring bench 353, 335 and 380 s) in an earlier CI run on the same machine, and 40.8, 39.3 and
41.8 minutes in the run above. Above 30 minutes the architecture calls for the two-run stand-in, which is not
built yet (listed in signoff/pending).

![lock transient at tt](doc/plots/lock.png)


The block testbenches and their results at tt, ss and ff are given on the block pages under doc/blocks, and the
design failures met on the way in doc/failures.rst. signoff/pending lists every row, cell and fault that is not
met or not built yet, with its reason.


## Set-up and use

The project needs ngspice with OSDI support, the ASAP7 PDK under `$PDK_ROOT` (default /opt/pdk), Python 3 with
the packages in requirements.txt, and `signoff`, the sign-off command installed on the machine. Only a run of
`signoff run signoff/dectile.toml` that ends in SIGNOFF PASS is signed off. Items that are not met or not built
yet are listed in signoff/pending with their reasons.

On a fresh machine these two commands do all the set-up:

| command | what it does |
|---|---|
| `make loop` | installs the Python packages, runs the closed loop at the typical corner (block benches in parallel workers, then the whole transistor deck at N = 16) and prints its results table |
| `make test` | installs the Python packages and runs the tests of the measurement code |

Other targets: `make ring CORNER=ss` runs the ring bench, `make bench-pfd CORNER=ff` runs one block testbench,
`make signoff` runs the sign-off, `make plots` redraws the plots from the ring and loop run folders, and
`make pending` prints the open items. Run folders are under build/.

## Layout

| path | contents |
|---|---|
| circuits/ | one subcircuit a block, and dectile.sp, the top that the loop deck includes |
| benches/ | ngspice testbenches of the blocks, the ring, realignment, reference-path and loop benches (Python), and the behavioural stand-ins of the first closed loop |
| dectile/ | corner headers and the ngspice runner, measurement code (edges, periods, lock, spur, power), tuning-curve analysis and the loop deck |
| tests/ | tests of the measurement code, with their inputs in tests/cases/ |
| signoff/ | the sign-off configuration, its limits and the pending list |
| doc/ | the datasheet, one page a block, the design review table, the control logic's rules and the design failures |
