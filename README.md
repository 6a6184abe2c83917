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

RESULTS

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
the whole transistor settle, `make signoff` the sign-off, `make plots` redraws the plots from the ring and loop run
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
