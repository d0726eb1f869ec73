# Sequencer flow

.PHONY: flow

# Place and route the sequencer, then print its violations, slack and power
flow:
	bash flow/run.sh
