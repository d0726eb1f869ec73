# Sequencer build and logic bench

.PHONY: rtl logic

# Compile the sequencer for d_cosim (Icarus, loaded through ngspice's ivlng)
rtl: build/rtl/sequencer.vvp

build/rtl/sequencer.vvp: rtl/sequencer.sv
	mkdir -p build/rtl
	iverilog -g2012 -Wall -s sequencer -o $@ $<

# Run the self-checking bench and the reset test
logic:
	bash tb/logic/run.sh
