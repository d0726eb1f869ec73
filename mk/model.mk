# Real-number column model

.PHONY: model

# Compile the model and its testbench with the sequencer
model: build/model/column_model.vvp

build/model/column_model.vvp: rtl/sequencer.sv model/column_model.sv model/column_model_tb.sv
	mkdir -p build/model
	iverilog -g2012 -Wall -s column_model_tb -o $@ $^
