# ==============================================================================
# Makefile : benches, tables, tests and sign-off of Bhasel
# ==============================================================================

CONFIG  = signoff/bhasel.toml
CORE    = signoff/bhasel_core.toml
CORNER ?= typical
BENCHES = tone settle noise cm loop offset startup padread

.PHONY: all check test signoff tables layout $(BENCHES)

all: check

# ------------------------------------------------------------------------------
# One bench at one corner
# ------------------------------------------------------------------------------
$(BENCHES):
	signoff sim $(CONFIG) $@ --corner $(CORNER)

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
# Tests and sign-off
# ------------------------------------------------------------------------------
test:
	python3 -m pytest -q

# Both configurations always run, so one verdict never hides the other
signoff: layout
	status=0; \
	signoff run $(CORE) || status=1; \
	signoff run $(CONFIG) || status=1; \
	exit $$status

check: test signoff
