# Sequencer

.PHONY: seq

# Synthesise the sequencer to kit cells
seq:
	mkdir -p build/seq/synth
	TMPDIR=/tmp yosys -q -l build/seq/synth/yosys.log -c scripts/seq_synth.tcl
	python3 scripts/seq_spice.py build/seq/synth/seq.json cells/seq.spice
