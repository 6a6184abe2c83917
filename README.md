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

RESULTS_TABLE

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
