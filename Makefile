PYTHON ?= python3
CORNER ?= tt
BLOCK_BENCHES := $(basename $(notdir $(wildcard benches/*.sp)))

.PHONY: setup loop test ring benches signoff plots pending clean

setup: build/.setup

build/.setup: requirements.txt
	$(PYTHON) -m pip install --quiet --no-cache-dir -r requirements.txt
	@command -v ngspice >/dev/null || { echo "ngspice is not on PATH"; exit 1; }
	@test -f $${PDK_ROOT:-/opt/pdk}/asap7/models/osdi/bsimcmg.osdi || { echo "no ASAP7 kit under PDK_ROOT"; exit 1; }
	@mkdir -p build && touch $@

# typical-corner closed loop and its results table
loop: setup
	$(PYTHON) benches/loop.py --corner $(CORNER) --table

test: setup
	$(PYTHON) -m pytest -q tests

ring: setup
	$(PYTHON) benches/ring.py --corner $(CORNER)

bench-%: setup
	$(PYTHON) -m dectile.deck benches/$*.sp --corner $(CORNER)

benches: $(addprefix bench-,$(BLOCK_BENCHES))

signoff: setup
	signoff run signoff/dectile.toml

plots: setup
	$(PYTHON) benches/plot_tuning.py build/ring/tt build/ring/ss build/ring/ff
	$(PYTHON) benches/plot_lock.py build/loop/tt

pending:
	@cat signoff/pending

clean:
	rm -rf build
