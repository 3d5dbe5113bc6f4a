# Included anywhere in the Makefile, this file leaves its default goal as it was.
RTL_SAVED_GOAL := $(.DEFAULT_GOAL)

RTL_SRC   := rtl/dubcol_cal.sv
RTL_LOGIC := rtl/dubcol_cal.sv rtl/dubcol_read.sv rtl/dubcol_logic.sv
RTL_STUB  := tests/rtl/column_stub.sv
RTL_TB    := tests/rtl/tb_dubcol_cal.sv
RTL_BUILD := build/rtl
IVERILOG  ?= iverilog
VVP       ?= vvp
YOSYS     ?= yosys

RTL_BENCHES := tb_dubcol_cal tb_dubcol_logic tb_reset

.PHONY: rtl rtl-test rtl-synth rtl-always

rtl: $(RTL_BUILD)/dubcol_cal.vvp $(RTL_BUILD)/cosim_model.spice

# -s names the top: the d_cosim shim takes the first top-level module it finds.
# Written to a temporary name and renamed, so that a deck starting meanwhile never reads half a file.
$(RTL_BUILD)/dubcol_cal.vvp: $(RTL_SRC)
	@mkdir -p $(@D)
	$(IVERILOG) -g2012 -Wall -s dubcol_cal -o $@.tmp.$$$$ $< && mv -f $@.tmp.$$$$ $@

# Rewritten at every make rtl, so that the absolute path follows the work tree (a stale path to a
# missing file makes ngspice hang instead of failing).
$(RTL_BUILD)/cosim_model.spice: $(RTL_BUILD)/dubcol_cal.vvp rtl-always
	@mkdir -p $(@D)
	@printf '%s\n' '* d_cosim model of the calibration logic (made by make rtl; rtl/rtl.mk)' \
	  '.model dubcol_cal_logic d_cosim simulation="ivlng" delay=1e-10 sim_args=["$(abspath $<)"]' \
	  > $@.tmp.$$$$ && mv -f $@.tmp.$$$$ $@

$(RTL_BUILD)/tb_dubcol_cal.vvp: $(RTL_SRC) $(RTL_TB)
	@mkdir -p $(@D)
	$(IVERILOG) -g2012 -Wall -s tb_dubcol_cal -o $@.tmp.$$$$ $(RTL_TB) $(RTL_SRC) && mv -f $@.tmp.$$$$ $@

# Around the column's model, with the parameters of the model bench at tt (make model-params).
$(RTL_BUILD)/tb_dubcol_logic.vvp: tests/cases/model_params_tt.svh tests/rtl/tb_dubcol_logic.sv \
                                  model/dubcol.sv $(RTL_LOGIC)
	@mkdir -p $(@D)
	$(IVERILOG) -g2012 -Wall -s tb_dubcol_logic -o $@.tmp.$$$$ $^ && mv -f $@.tmp.$$$$ $@

$(RTL_BUILD)/tb_reset.vvp: tests/rtl/tb_reset.sv $(RTL_STUB) $(RTL_LOGIC)
	@mkdir -p $(@D)
	$(IVERILOG) -g2012 -Wall -s tb_reset -o $@.tmp.$$$$ $^ && mv -f $@.tmp.$$$$ $@

# FIGURES
# Each bench's own lines pass through; its figures are printed once, below, and the run fails
# when a bench stops early or a figure is missing, doubled or not a number. The awk program goes
# to the shell through the environment, as a recipe runs each line of a variable on its own.
define RTL_FIGURES_AWK
  FNR == 1 { bench = FILENAME; sub(/.*\//, "", bench); sub(/\.log$$/, "", bench) }
  NF == 3 && $$2 == "=" {
    key = bench ":" $$1
    if (key in value) { print "rtl-test: " key " printed twice" | "cat 1>&2"; bad = 1 }
    value[key] = $$3
  }
  END {
    split("tb_dubcol_cal:failures tb_dubcol_cal:cal_cycles tb_dubcol_cal:cal_time_us " \
          "tb_dubcol_logic:logic_failures tb_dubcol_logic:retrim_time_us tb_reset:reset_unknowns", \
          need, " ")
    for (i = 1; i in need; i++)
      if (!(need[i] in value) || value[need[i]] !~ /^-?[0-9]+(\.[0-9]+)?$$/) {
        print "rtl-test: no figure " need[i] | "cat 1>&2"
        bad = 1
      }
    if (bad) exit 1
    print "cal_failures = " value["tb_dubcol_cal:failures"]
    print "logic_failures = " value["tb_dubcol_logic:logic_failures"]
    print "failures = " value["tb_dubcol_cal:failures"] + value["tb_dubcol_logic:logic_failures"]
    print "cal_cycles = " value["tb_dubcol_cal:cal_cycles"]
    print "cal_time_us = " value["tb_dubcol_cal:cal_time_us"]
    print "retrim_time_us = " value["tb_dubcol_logic:retrim_time_us"]
    print "reset_unknowns = " value["tb_reset:reset_unknowns"]
  }
endef
export RTL_FIGURES_AWK

rtl-test: $(RTL_BENCHES:%=$(RTL_BUILD)/%.vvp)
	@for bench in $(RTL_BENCHES); do \
	  rm -f $(RTL_BUILD)/$$bench.log; \
	  $(VVP) -n $(RTL_BUILD)/$$bench.vvp > $(RTL_BUILD)/$$bench.log 2>&1; status=$$?; \
	  grep -v -E '^[A-Za-z0-9_]+ = ' $(RTL_BUILD)/$$bench.log; \
	  if [ $$status -ne 0 ]; then echo "rtl-test: $$bench stopped with status $$status" >&2; exit 1; fi; \
	done
	@awk "$$RTL_FIGURES_AWK" $(RTL_BENCHES:%=$(RTL_BUILD)/%.log)

# The digital top with the search: no latch may be inferred.
rtl-synth: $(RTL_LOGIC)
	@mkdir -p $(RTL_BUILD)
	TMPDIR=/tmp $(YOSYS) -q -l $(RTL_BUILD)/synth.log \
	  -p 'read_slang $^; synth -top dubcol_logic; check -assert; select -assert-none t:$$*latch* t:$$*LATCH*; stat'

.DEFAULT_GOAL := $(RTL_SAVED_GOAL)
