# ==============================================================================
# Makefile : benches, tables, tests and sign-off of Bhasel
# ==============================================================================

CONFIG  = signoff/bhasel.toml
CORNER ?= typical
BENCHES = tone settle noise cm loop offset startup padread

.PHONY: all check test signoff tables $(BENCHES)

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
# Tests and sign-off
# ------------------------------------------------------------------------------
test:
	python3 -m pytest -q

signoff:
	signoff run $(CONFIG)

check: test signoff
