# ============================================================================
# Makefile.inc  sequencer synthesis and SPICE netlist rules
# ============================================================================

SEQ_SCRIPT := build/seq/ermsha_seq.ys

seq: build/seq/ermsha_seq.sp build/seq/ermsha_seq_logic.sp build/seq/ermsha_seq_logic_pair.sp

build/seq/ermsha_seq.v: rtl/ermsha_seq.sv synth/ermsha_seq.ys
	mkdir -p build/seq
	sed 's|$$PDK_ROOT|$(PDK_ROOT)|g' synth/ermsha_seq.ys > $(SEQ_SCRIPT)
	TMPDIR=/tmp yosys -q -l build/seq/yosys.log -s $(SEQ_SCRIPT)

build/seq/ermsha_seq.sp: build/seq/ermsha_seq.v ermsha/gates.py
	python3 -m ermsha.gates build/seq/ermsha_seq.v build/seq/ermsha_seq.sp

# The whole-circuit decks include the logic form. The block deck
# benches/blocks/seq_logic.sp sets it beside the gate netlist, so it takes a
# copy under another name.
build/seq/ermsha_seq_logic.sp: build/seq/ermsha_seq.v ermsha/digital.py ermsha/gates.py
	python3 -m ermsha.digital build/seq/ermsha_seq.v build/seq/ermsha_seq_logic.sp

build/seq/ermsha_seq_logic_pair.sp: build/seq/ermsha_seq.v ermsha/digital.py ermsha/gates.py
	python3 -m ermsha.digital --name ermsha_seq_logic build/seq/ermsha_seq.v build/seq/ermsha_seq_logic_pair.sp

.PHONY: seq
