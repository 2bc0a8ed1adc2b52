# ============================================================================
# Makefile  build, test and sign-off of ermsha
# ============================================================================

PYTHON  ?= python3
SIGNOFF ?= signoff
CONFIG  := signoff/ermsha.toml
LIBERTY := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib

export PDK ?= ihp-sg13g2
export TMPDIR ?= /tmp

.PHONY: build gmid seq test sim signoff blocks clean

build: seq gmid

# ----------------------------------------------------------------------------
# Generated files
# ----------------------------------------------------------------------------

seq: build/seq/ermsha_seq.sp

# Yosys does not expand environment variables, so the kit path is put in here.
build/seq/ermsha_seq.v: rtl/ermsha_seq.sv synth/ermsha_seq.ys
	@mkdir -p build/seq
	sed 's|/opt/pdk/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib|$(LIBERTY)|' synth/ermsha_seq.ys > build/seq/ermsha_seq.ys
	yosys -q -l build/seq/yosys.log -s build/seq/ermsha_seq.ys

build/seq/ermsha_seq.sp: build/seq/ermsha_seq.v ermsha/gates.py
	$(PYTHON) -m ermsha.gates $< $@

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
