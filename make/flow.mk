# Sequencer through the stock OpenROAD flow

.PHONY: flow flow-plot

PYTHON ?= python3
FLOW_OUT ?= build/flow
FLOW_LABEL ?=

# Place, route and time the synthesised sequencer
flow: seq
	$(PYTHON) -m flow.bench $(FLOW_OUT)

# Plot the routed sequencer into doc/seq_layout.png
flow-plot: flow
	$(PYTHON) scripts/plot_flow.py --run $(FLOW_OUT) --out doc/seq_layout.png $(if $(FLOW_LABEL),--label "$(FLOW_LABEL)")
