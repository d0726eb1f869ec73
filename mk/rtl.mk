# Sequencer build and logic bench

.PHONY: rtl logic

# Compile the sequencer for d_cosim (Icarus, loaded through ngspice's ivlng)
rtl: build/rtl/sequencer.vvp build/rtl/sequencer_row0.vvp

build/rtl/sequencer.vvp: rtl/sequencer.sv
	mkdir -p build/rtl
	iverilog -g2012 -Wall -s sequencer -o $@ $<

# The whole-column bench calibrates row 0 alone before it reads every row
build/rtl/sequencer_row0.vvp: rtl/sequencer.sv
	mkdir -p build/rtl
	iverilog -g2012 -Wall -s sequencer -Psequencer.CAL_ROWS=1 -o $@ $<

# Run the self-checking bench and the reset test
logic:
	bash tb/logic/run.sh
