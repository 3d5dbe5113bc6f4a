# Included anywhere in the Makefile, this file leaves its default goal as it was.
MODEL_SAVED_GOAL := $(.DEFAULT_GOAL)

MODEL_CONFIG ?= signoff/dubcol.toml
MODEL_CORNER ?= tt

.PHONY: model model-mc

## model: the model bench at tt: block parameters from the corner's decks, the model in Icarus over
## the 31 vectors, and its agreement with a transistor run of the same vectors
model:
	signoff sim $(MODEL_CONFIG) model --corner $(MODEL_CORNER) --out build/model
	@cat build/model/spec/model/$(MODEL_CORNER)/command.log

## model-mc: the model's 200 fixed-seed Monte Carlo samples at tt, each block's spread from its
## own mismatch run
model-mc:
	signoff sim $(MODEL_CONFIG) model_mc --corner $(MODEL_CORNER) --out build/model-mc
	@cat build/model-mc/spec/model_mc/$(MODEL_CORNER)/command.log

.DEFAULT_GOAL := $(MODEL_SAVED_GOAL)
