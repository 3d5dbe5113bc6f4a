SHELL   := /bin/bash
CONFIG  := signoff/dubcol.toml
CORNERS := tt ss_cold ss_hot ff_cold ff_hot
PYTHON  ?= python3
export TMPDIR := /tmp
COMMA   := ,
SPACE   := $(subst ,, )
LAYOUT_PY := $(or $(PYTHON_EXE),python3)
CORE_GDS  := build/gds/dubcol_core.gds

.PHONY: typ corners mc mc-column mc-column-10m crossings offset-convergence cost layout layout-png pex model datasheet test decks plots pytest signoff clean

-include rtl/rtl.mk
-include flow/flow.mk
-include model/model.mk

## typ: the whole column at tt, nominal: calibration, then all 31 vectors of the 16 sums
typ: rtl $(CORE_GDS)
	signoff sim $(CONFIG) column --corner tt --samples 0
	@cat build/signoff/dubcol.sim.column/spec/column/tt/post.log

## corners: the column at every corner
corners: rtl $(CORE_GDS)
	for c in $(CORNERS); do signoff sim $(CONFIG) column --corner $$c || exit 1; done

## mc: the calibration bench over the fixed-seed mismatch run (30 samples at each corner)
mc: rtl $(CORE_GDS)
	for c in $(CORNERS); do signoff sim $(CONFIG) cal --corner $$c --samples 30 || exit 1; done

## mc-column: the whole column over mismatch, 30 fixed-seed samples at every corner (outside CI)
MC_JOBS ?= 8
mc-column: rtl $(CORE_GDS)
	signoff sim $(CONFIG) column --corner $(subst $(SPACE),$(COMMA),$(CORNERS)) --samples 30 -j $(MC_JOBS) --out build/mc-column
	$(PYTHON) -m dubcol.mcsummary build/mc-column/spec/column

## mc-column-10m: the column read at 10 MS/s over 30 fixed-seed mismatch samples at every corner (outside
## CI); MC10_CORNERS narrows it while designing
MC10_CORNERS ?= $(CORNERS)
mc-column-10m: rtl $(CORE_GDS)
	signoff sim $(CONFIG) column_10m --corner $(subst $(SPACE),$(COMMA),$(strip $(MC10_CORNERS))) --samples 30 -j $(MC_JOBS) --out build/mc-column-10m
	$(PYTHON) -m dubcol.mcsummary build/mc-column-10m/spec/column_10m

## crossings: each block's shortest bench, nominal, at the crossings the five corners miss (outside CI);
## signoff's own table of each crossing, one after the other, in build/crossings/table.md
XING_CORNERS := ff_lv_hot ss_hv_cold sf_lv_hot fs_lv_hot ss_rlow_hot ss_rlow_cold ff_rhigh_cold ff_rhigh_hot fs_lv_hot_rhigh
XING_BENCHES := loop settle trim headroom cmp ladder cal column
XING_JOBS    ?= 8
crossings: rtl $(CORE_GDS)
	rm -f build/crossings/table.md
	for c in $(XING_CORNERS); do \
	  signoff sim benches/crossings.toml $(XING_BENCHES) --corner $$c --samples 0 -j $(XING_JOBS) --out build/crossings/$$c; rc=$$?; \
	  { echo; echo "## $$c (build/crossings/$$c, signoff sim exit status $$rc)"; echo; \
	    cat build/crossings/$$c/spec/table.md || echo "no table: the run did not finish"; } >> build/crossings/table.md; \
	done

## offset-convergence: the offset benches of one range end (both types) at the present step guide and
## at half its step (the guide's wiggle and the largest step halved), the same mismatch draws, at
## ff_cold and ff_hot, 2 samples (outside CI, review D3); each offset within one search bracket and
## the sigmas within 0.02 mV; the table in build/offset-convergence/table.md
CONV_CORNERS := ff_cold,ff_hot
CONV_BENCHES := $(foreach e,p_lo p_hi n_lo n_hi,conv_$(e) conv_$(e)_half)
CONV_JOBS    ?= 3
offset-convergence: $(CORE_GDS)
	$(PYTHON) -m dubcol.convergence decks build/offset-convergence/decks
	signoff sim benches/offset_convergence.toml $(CONV_BENCHES) --corner $(CONV_CORNERS) --samples 2 \
	  -j $(CONV_JOBS) --out build/offset-convergence/run; rc=$$?; \
	  $(PYTHON) -m dubcol.convergence table build/offset-convergence/run/spec > build/offset-convergence/table.md; st=$$?; \
	  echo "signoff sim exit status $$rc" >> build/offset-convergence/table.md; cat build/offset-convergence/table.md; exit $$st

## layout: the drawn core, build/gds/dubcol_core.gds (kit device cells from Magic, placed by klayout.db)
layout: $(CORE_GDS)
$(CORE_GDS): layout/dubcol_core.py layout/devices.tcl
	$(LAYOUT_PY) layout/dubcol_core.py

## layout-png: the core's picture for the docs, doc/img/layout.png
layout-png:
	$(LAYOUT_PY) layout/dubcol_core.py --png doc/img/layout.png

## pex: extraction and LVS of the core, then the loop and settle benches at every corner on the
## extracted core (signoff/dubcol.toml holds its layout key) and on the schematic, side by side
PEX_JOBS ?= 2
pex: $(CORE_GDS)
	signoff extract signoff/dubcol_core.toml dubcol_core
	signoff run signoff/dubcol_core.toml --only lvs,pex --out build/pex/signoff
	signoff sim $(CONFIG) loop settle -j $(PEX_JOBS) --out build/pex/extracted
	signoff sim $(CONFIG) loop settle --schematic -j $(PEX_JOBS) --out build/pex/schematic

## datasheet: doc/datasheet.md and its curves from the last sign-off run (make signoff first);
## the core's area from build/gds/dubcol_core.gds (make layout); DATASHEET_RUN names that run
datasheet: plots $(CORE_GDS)
	$(LAYOUT_PY) -c 'import klayout.db as k; l = k.Layout(); l.read("build/gds/dubcol_core.gds"); \
	  b = l.top_cell().dbbox(); print(f"{b.width():.2f} {b.height():.2f}")' > build/core_area.txt
	$(PYTHON) -m dubcol.datasheet --area $$(cat build/core_area.txt) $(if $(DATASHEET_RUN),--source "$(DATASHEET_RUN)")

## cost: the bench cost side by side with commit BASE, on this machine now (dubcol/cost.py): every bench
## once at tt in a work tree of BASE and in this tree at the same time, weighted by its runs in signoff run
BASE ?= bad380b
COST_JOBS ?= 4
cost: rtl $(CORE_GDS)
	rm -rf build/cost
	git worktree remove --force build/cost-base 2>/dev/null || rm -rf build/cost-base
	git worktree add --detach build/cost-base $(BASE)
	$(MAKE) -C build/cost-base rtl layout
	$(PYTHON) -m dubcol.cost build/cost-base --jobs $(COST_JOBS) | tee build/cost.md

## decks: write the generated top-cell decks again
decks:
	$(PYTHON) benches/gen_decks.py

## plots: doc/img/*.png from the raw files of the last signoff run (build/signoff/dubcol/spec);
## DATASHEET_RUN names that run in each caption
plots:
	$(PYTHON) -m dubcol.plots $(if $(DATASHEET_RUN),--source "$(DATASHEET_RUN)")

pytest:
	$(PYTHON) -m pytest

## signoff: the drawn core alone (DRC, LVS, extraction), then the column on the extracted core,
## then the phase-margin rows once more on the core's schematic (both views must hold them)
signoff: rtl $(CORE_GDS)
	signoff run signoff/dubcol_core.toml
	signoff run $(CONFIG)
	signoff sim $(CONFIG) loop --schematic --out build/signoff/schematic-loop

## test: the measures' tests, then the sign-off runs (the README's test command)
test: pytest signoff

clean:
	rm -rf build
