# Real-number column and array models

.PHONY: model

# Compile the models and their testbenches with the sequencer
model: build/model/column_model.vvp build/model/array_model.vvp

build/model/column_model.vvp: rtl/sequencer.sv model/parameter_words.sv model/column_model.sv model/column_model_tb.sv
	mkdir -p build/model
	iverilog -g2012 -Wall -s column_model_tb -o $@ $^

build/model/array_model.vvp: rtl/sequencer.sv model/parameter_words.sv model/column_model.sv model/xref_model.sv model/array_model_tb.sv
	mkdir -p build/model
	iverilog -g2012 -Wall -s array_model_tb -o $@ $^
