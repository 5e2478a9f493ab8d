# ==============================================================================
# Makefile : benches, tables, tests and sign-off of Bhasel
# ==============================================================================

CONFIG  = signoff/bhasel.toml
CORE    = signoff/bhasel_core.toml
CORNER ?= typical
BENCHES = tone settle noise cm loop offset startup padread headroom model logic flow

.PHONY: all check test signoff tables layout rtl crossings mismatch padread-mismatch amplitude $(BENCHES)

all: check

# ------------------------------------------------------------------------------
# One bench at one corner
# ------------------------------------------------------------------------------
$(BENCHES):
	signoff sim $(CONFIG) $@ --corner $(CORNER)

padread offset: rtl

# ------------------------------------------------------------------------------
# gm/ID tables
# ------------------------------------------------------------------------------
tables:
	python3 tools/gmid.py

# ------------------------------------------------------------------------------
# Drawn core, checked against LU.b and wide-metal spacing as it is written
# ------------------------------------------------------------------------------
layout:
	python3 layout/core.py

doc/core_layout.png: layout
	python3 tools/layout_png.py

# ------------------------------------------------------------------------------
# Test controller compiled for co-simulation in the padread and offset benches
# ------------------------------------------------------------------------------
rtl:
	mkdir -p build/rtl
	iverilog -g2012 -o build/rtl/ctrl_cosim.vvp -s ctrl_cosim bench/ctrl_cosim.sv rtl/bhasel_ctrl.sv

# ------------------------------------------------------------------------------
# Test controller through the stock OpenROAD flow, into build/flow
# ------------------------------------------------------------------------------
doc/ctrl_layout.png:
	sh flow/run.sh
	python3 tools/ctrl_layout_png.py

# ------------------------------------------------------------------------------
# Runs outside CI, whose results are recorded in the datasheet
# ------------------------------------------------------------------------------
# The loop bench takes no part in the fixed-iref case, since its margins do
# not follow iref.
CROSSED = loop cm startup settle

crossings: layout rtl
	status=0; \
	signoff sim crossings/crossings.toml $(CROSSED) -j 4 --out build/crossings/passives || status=1; \
	signoff sim $(CONFIG) $(CROSSED) --corner fast_hot --at vdd=1.08 --samples 0 -j 4 \
	    --out build/crossings/fast_hot_low || status=1; \
	signoff sim $(CONFIG) cm startup settle --corner slow_cold,fast_hot --at iref_fixed=1 --samples 0 -j 4 \
	    --out build/crossings/fixed_iref || status=1; \
	exit $$status

# THD of the transistors and of the model against input amplitude, typical
AMPLITUDES = 0.05,0.1,0.15,0.2,0.25

amplitude: layout
	status=0; \
	signoff sim $(CONFIG) tone --corner typical --at ampl=$(AMPLITUDES) --samples 0 -j 5 \
	    --out build/amplitude/tone || status=1; \
	signoff sim $(CONFIG) model --corner typical --out build/amplitude/model || status=1; \
	exit $$status

mismatch: layout rtl
	status=0; \
	signoff sim $(CONFIG) cm --corner typical --samples 300 -j 4 --out build/mismatch/typical || status=1; \
	signoff sim $(CONFIG) cm --corner fast_hot --samples 20 -j 4 --out build/mismatch/fast_hot || status=1; \
	exit $$status

# The pad reading row has no samples of its own, so a configuration that adds
# one with samples at slow_cold carries them.
padread-mismatch: layout rtl
	signoff sim crossings/padread_mismatch.toml padread --corner slow_cold --samples 10 -j 2 \
	    --out build/mismatch/padread

# ------------------------------------------------------------------------------
# Tests and sign-off
# ------------------------------------------------------------------------------
test:
	python3 -m pytest -q

# Both configurations always run, so one verdict never hides the other. The
# drawn core's run is mostly single-threaded DRC, LVS and extraction, so it
# runs beside the main one and its log follows it.
signoff: layout rtl
	mkdir -p build
	status=0; \
	signoff run $(CORE) > build/signoff_core.log 2>&1 & core=$$!; \
	signoff run $(CONFIG) || status=1; \
	wait $$core || status=1; \
	cat build/signoff_core.log; \
	exit $$status

check: test signoff
