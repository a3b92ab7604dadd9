# Sequencer logic bench

.PHONY: logic

PYTHON ?= python3
LOGIC_OUT ?= build/logic

# Run the self-checking bench on the model and the reset test on the RTL and the gate netlist
logic:
	$(PYTHON) -m logic.bench --folder $(LOGIC_OUT)
