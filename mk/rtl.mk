# Sequencer build and logic bench

.PHONY: rtl logic

# Compile the sequencer for d_cosim (Icarus, loaded through ngspice's ivlng), one image a build:
# sequencer_image(name, parameters)
define sequencer_image
build/rtl/$(1).vvp: rtl/sequencer.sv
	mkdir -p build/rtl
	iverilog -g2012 -Wall -s sequencer $(2) -o $$@ $$<
endef

# One column; the whole-column bench calibrates row 0 alone before it reads every row
$(eval $(call sequencer_image,sequencer,))
$(eval $(call sequencer_image,sequencer_row0,-Psequencer.CAL_ROWS=1))

# Four slices: the cross pass bench starts with no pixel rows, the whole-array run with row 0
$(eval $(call sequencer_image,sequencer_pass,-Psequencer.COLUMNS=4 -Psequencer.CAL_ROWS=0))
$(eval $(call sequencer_image,sequencer_array,-Psequencer.COLUMNS=4))
$(eval $(call sequencer_image,sequencer_array_row0,-Psequencer.COLUMNS=4 -Psequencer.CAL_ROWS=1))

rtl: build/rtl/sequencer.vvp build/rtl/sequencer_row0.vvp build/rtl/sequencer_pass.vvp \
     build/rtl/sequencer_array.vvp build/rtl/sequencer_array_row0.vvp

# Run the self-checking bench and the reset test
logic:
	bash tb/logic/run.sh
