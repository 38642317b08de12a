PYTHON ?= python3
VENV := build/venv
CONFIG := signoff/channel.toml

.PHONY: all rtl synth layout layout-png venv unit signoff test channel bench crossings model-params clean

all: rtl synth

rtl: build/rtl/sequencer_cosim.vvp

build/rtl/sequencer_cosim.vvp: rtl/sequencer.sv rtl/sequencer_cosim.sv
	mkdir -p build/rtl
	iverilog -g2012 -Wall -o $@ $^

synth: build/rtl/sequencer_synth.json

build/rtl/sequencer_synth.json: rtl/sequencer.sv
	mkdir -p build/rtl
	yosys -q -l build/rtl/synth.log -p "read_slang $<; synth -top sequencer; check -assert; write_json $@"

# the core's layout, drawn by a klayout.db script with the kit's device cells from Magic
LAYOUT_PYTHON ?= $(PYTHON_EXE)

layout:
	@test -n "$(LAYOUT_PYTHON)" || { echo "PYTHON_EXE must name a Python with the klayout module"; exit 1; }
	$(LAYOUT_PYTHON) layout/core.py

layout-png: layout
	$(LAYOUT_PYTHON) scripts/layout_png.py build/layout/core.gds doc/core_layout.png

venv: $(VENV)/bin/pytest

$(VENV)/bin/pytest: requirements.txt
	$(PYTHON) -m venv $(VENV)
	$(VENV)/bin/pip install --no-cache-dir --quiet -r requirements.txt

unit: venv
	$(VENV)/bin/python -m pytest -q tests

signoff: rtl layout
	status=0; \
	signoff run signoff/core.toml || status=1; \
	signoff run $(CONFIG) || status=1; \
	exit $$status

test: all unit signoff

# whole channel at the typical corner
channel: rtl layout
	signoff sim $(CONFIG) channel --corner tt

# one bench at one corner: make bench BENCH=pulse CORNER=ss_cold
BENCH ?= pulse
CORNER ?= tt
bench: rtl layout
	signoff sim $(CONFIG) $(BENCH) --corner $(CORNER)

# model parameters at the typical corner, for the logic bench and the s-curves
model-params: rtl layout venv
	rm -rf build/model
	signoff sim $(CONFIG) model --corner tt -j 1 --out build/model
	cp build/model/spec/model/tt_*/params.txt model/params_tt.txt

# shortest benches at the crossings of process, supply, temperature and passives, outside CI
CROSSING_CORNERS ?= ss_cold ff_hot_low ss_cold_rc_low ff_hot_rc_high
CROSSING_BENCHES ?= startup pulse shape preamp_loop shaper_loop wakeup sleep
crossings: rtl layout
	rm -rf build/crossings && mkdir -p build/crossings
	for corner in $(CROSSING_CORNERS); do \
		for bench in $(CROSSING_BENCHES); do \
			signoff sim crossings/channel.toml $$bench --corner $$corner -j 2 --out build/crossings/$$bench.$$corner > build/crossings/$$bench.$$corner.txt 2>&1; \
			echo "$$bench $$corner exit $$?" >> build/crossings/exit.txt; \
		done; \
	done
	grep -h "^row " build/crossings/*.txt | sort | tee build/crossings/rows.txt

clean:
	rm -rf build
