PYTHON ?= python3
VENV := build/venv
CONFIG := signoff/channel.toml

.PHONY: all rtl synth venv unit signoff test channel bench clean

all: rtl synth

rtl: build/rtl/sequencer_cosim.vvp

build/rtl/sequencer_cosim.vvp: rtl/sequencer.sv rtl/sequencer_cosim.sv
	mkdir -p build/rtl
	iverilog -g2012 -Wall -o $@ $^

synth: build/rtl/sequencer_synth.json

build/rtl/sequencer_synth.json: rtl/sequencer.sv
	mkdir -p build/rtl
	yosys -q -l build/rtl/synth.log -p "read_slang $<; synth -top sequencer; check -assert; write_json $@"

venv: $(VENV)/bin/pytest

$(VENV)/bin/pytest: requirements.txt
	$(PYTHON) -m venv $(VENV)
	$(VENV)/bin/pip install --no-cache-dir --quiet -r requirements.txt

unit: venv
	$(VENV)/bin/python -m pytest -q tests

signoff: rtl
	signoff run $(CONFIG)

test: all unit signoff

# whole channel at the typical corner
channel: rtl
	signoff sim $(CONFIG) channel --corner tt

# one bench at one corner: make bench BENCH=pulse CORNER=ss_cold
BENCH ?= pulse
CORNER ?= tt
bench: rtl
	signoff sim $(CONFIG) $(BENCH) --corner $(CORNER)

clean:
	rm -rf build
