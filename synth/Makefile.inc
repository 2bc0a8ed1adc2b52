# ============================================================================
# Makefile.inc  sequencer synthesis and SPICE netlist rules
# ============================================================================

SEQ_SCRIPT := build/seq/ermsha_seq.ys

seq: build/seq/ermsha_seq.sp

build/seq/ermsha_seq.v: rtl/ermsha_seq.sv synth/ermsha_seq.ys
	mkdir -p build/seq
	sed 's|$$PDK_ROOT|$(PDK_ROOT)|g' synth/ermsha_seq.ys > $(SEQ_SCRIPT)
	TMPDIR=/tmp yosys -q -l build/seq/yosys.log -s $(SEQ_SCRIPT)

build/seq/ermsha_seq.sp: build/seq/ermsha_seq.v ermsha/gates.py
	python3 -m ermsha.gates build/seq/ermsha_seq.v build/seq/ermsha_seq.sp

.PHONY: seq
