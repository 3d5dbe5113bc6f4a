# Included anywhere in the Makefile, this file leaves its default goal as it was.
RTL_SAVED_GOAL := $(.DEFAULT_GOAL)

RTL_SRC   := rtl/dubcol_cal.sv
RTL_TB    := tests/rtl/tb_dubcol_cal.sv
RTL_BUILD := build/rtl
IVERILOG  ?= iverilog
VVP       ?= vvp
YOSYS     ?= yosys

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

rtl-test: $(RTL_BUILD)/tb_dubcol_cal.vvp
	$(VVP) -n $<

rtl-synth: $(RTL_SRC)
	@mkdir -p $(RTL_BUILD)
	TMPDIR=/tmp $(YOSYS) -q -l $(RTL_BUILD)/synth.log \
	  -p 'read_slang $<; synth -top dubcol_cal; check -assert; select -assert-none t:$$*latch* t:$$*LATCH*; stat'

.DEFAULT_GOAL := $(RTL_SAVED_GOAL)
