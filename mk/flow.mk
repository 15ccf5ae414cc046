PYTHON ?= python3

.PHONY: flow

# the sequencer through the stock OpenROAD flow, into build/flow
flow:
	$(PYTHON) tools/flow.py
