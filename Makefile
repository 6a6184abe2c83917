PYTHON ?= python3
CORNER ?= tt
# the release bench's decks are filled in by benches/release.py
BLOCK_BENCHES := $(filter-out release release_latency,$(basename $(notdir $(wildcard benches/*.sp))))
RTL := rtl/dectile_ctrl.sv rtl/regs.sv rtl/sequencer.sv rtl/bandsearch.sv rtl/trimloop.sv rtl/lockdet.sv

.PHONY: setup loop model logic lint test ring settle die mismatch wire2 crossings release release-sweep benches signoff plots pending clean

setup: build/.setup

build/.setup: requirements.txt
	$(PYTHON) -m pip install --quiet --no-cache-dir -r requirements.txt
	@for tool in ngspice verilator iverilog yosys; do \
	    command -v $$tool >/dev/null || { echo "$$tool is not on PATH"; exit 1; }; done
	@test -f $${PDK_ROOT:-/opt/pdk}/asap7/models/osdi/bsimcmg.osdi || { echo "no ASAP7 kit under PDK_ROOT"; exit 1; }
	@mkdir -p build && touch $@

# the loop at one corner: block benches, model, logic, then the two loop runs, and its table
loop: setup
	$(PYTHON) benches/model.py --loop --corner $(CORNER)

model: setup
	$(PYTHON) benches/model.py --corner $(CORNER)

logic: setup
	$(PYTHON) benches/logic.py

lint:
	verilator --lint-only -Wall -Irtl --top-module dectile_ctrl $(RTL)
	yosys -q -p "read_slang -I rtl $(RTL) --top dectile_ctrl; hierarchy -check -top dectile_ctrl; proc; check -assert"

test: setup
	$(PYTHON) -m pytest -q tests

ring: setup
	$(PYTHON) benches/ring.py --corner $(CORNER)

mismatch: setup
	$(PYTHON) benches/mismatch.py --corner $(CORNER)

release: setup
	$(PYTHON) benches/release.py --corner $(CORNER)

# the release bench's whole sweep of div_rst, both rings, at every corner, outside CI
release-sweep: setup
	@for corner in tt ss ff; do \
	    $(PYTHON) benches/release.py --sweep --corner $$corner --out build/release/sweep_$$corner || exit 1; done

# whole transistor settle, outside CI
settle: setup
	$(PYTHON) benches/settle.py --corner $(CORNER)

# one mismatch seed on transistors from its own calibrated codes, outside CI
die: setup
	@test -n "$(SEED)" || { echo "name the die's seed: make die SEED=k CORNER=tt"; exit 1; }
	$(PYTHON) benches/die.py --seed $(SEED) --corner $(CORNER)

bench-%: setup
	$(PYTHON) -m dectile.deck benches/$*.sp --corner $(CORNER)

benches: $(addprefix bench-,$(BLOCK_BENCHES))

signoff: setup
	signoff run signoff/dectile.toml

plots: setup
	$(PYTHON) benches/plot_tuning.py build/ring/tt build/ring/ss build/ring/ff
	$(PYTHON) benches/plot_lock.py build/model/tt/loop

pending:
	@cat signoff/pending

clean:
	rm -rf build

# wire 1 against wire 2 at one corner: model, settling run, switch and pulse generator, outside CI
wire2: setup
	$(PYTHON) benches/wire2.py --corner $(CORNER)

# each block's shortest bench at the corners and the crossings of the specification's ranges, outside CI
crossings: setup
	$(PYTHON) benches/crossings.py
