# ============================================================================
# Makefile  build, test and sign-off of ermsha
# ============================================================================

PYTHON  ?= python3
SIGNOFF ?= signoff
CONFIG  := signoff/ermsha.toml

export PDK ?= ihp-sg13g2
export TMPDIR ?= /tmp

.PHONY: build gmid seq test sim signoff blocks clean

build: seq gmid

# ----------------------------------------------------------------------------
# Generated files
# ----------------------------------------------------------------------------

include synth/Makefile.inc

gmid: build/gmid/summary.txt

build/gmid/summary.txt: ermsha/gmid.py
	$(PYTHON) -m ermsha.gmid --out build/gmid

# ----------------------------------------------------------------------------
# Tests and runs
# ----------------------------------------------------------------------------

test:
	$(PYTHON) -m pytest -q tests

sim: seq
	$(SIGNOFF) sim $(CONFIG) function --corner tt
	$(SIGNOFF) sim $(CONFIG) sfdr --corner tt

signoff: build
	$(SIGNOFF) run $(CONFIG)

clean:
	rm -rf build
