# Included anywhere in the Makefile, this file leaves its default goal as it was.
FLOW_SAVED_GOAL := $(.DEFAULT_GOAL)

FLOW_CORES ?= 1

.PHONY: flow flow-figures

## flow: dubcol_logic through the stock OpenROAD flow on sky130hd, in build/flow
flow:
	FLOW_CORES=$(FLOW_CORES) bash flow/flow.sh

## flow-figures: the flow, then its violations and the worst slack of the slow and fast corners
flow-figures: flow
	$(or $(PYTHON),python3) -m dubcol.flow build/flow

.DEFAULT_GOAL := $(FLOW_SAVED_GOAL)
