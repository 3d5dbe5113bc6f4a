# dubcol: the self-trimming read-out of one 15-row 1T1R ReRAM column on SKY130.
# Every bench runs under signoff, which supplies the kit's models at each corner.
SHELL   := /bin/bash
CONFIG  := signoff/dubcol.toml
CORNERS := tt ss_cold ss_hot ff_cold ff_hot
PYTHON  ?= python3
export TMPDIR := /tmp

.PHONY: typ corners mc layout pex model datasheet test decks plots pytest signoff clean

-include rtl/rtl.mk

## typ: the whole column at tt: calibration, then all 31 vectors of the 16 sums
typ: rtl
	signoff sim $(CONFIG) column --corner tt
	@cat build/signoff/dubcol.sim.column/spec/column/tt/post.log

## corners: the column at every corner
corners: rtl
	for c in $(CORNERS); do signoff sim $(CONFIG) column --corner $$c || exit 1; done

## mc: the calibration bench over the fixed-seed mismatch run (30 samples at each corner)
mc: rtl
	for c in $(CORNERS); do signoff sim $(CONFIG) cal --corner $$c --samples 30 || exit 1; done

## layout, pex, model, datasheet: not built yet (signoff/pending lists them)
layout pex model datasheet:
	@echo "make $@: not built yet; see signoff/pending" >&2; exit 1

## decks: write the generated top-cell decks again
decks:
	$(PYTHON) benches/gen_decks.py

## plots: doc/img/*.png from the raw files of the last signoff run (build/signoff/dubcol/spec)
plots:
	$(PYTHON) -m dubcol.plots

pytest:
	$(PYTHON) -m pytest

signoff: rtl
	signoff run $(CONFIG)

## test: the measures' tests, then the sign-off run (the README's test command)
test: pytest signoff

clean:
	rm -rf build
