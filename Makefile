# ==============================================================================
# Makefile  Viltra build, benches and sign-off
# ==============================================================================

SHELL      := /bin/bash
PYTHON     ?= python3
KIT_VERILOG = $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/verilog
BUILD       = build

export TMPDIR ?= /tmp

.PHONY: all ctrl netlists logic convert bench blocks pytest signoff test clean

all: ctrl netlists

# ------------------------------------------------------------------------------
# Control logic
# ------------------------------------------------------------------------------

$(BUILD)/ctrl/viltra_ctrl.spice: rtl/viltra_ctrl.sv tools/synth_ctrl.ys tools/ctrl_spice.py
	mkdir -p $(BUILD)/ctrl
	cp $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib $(BUILD)/ctrl/typ.lib
	yosys -q -s tools/synth_ctrl.ys -l $(BUILD)/ctrl/synth.log > /dev/null
	$(PYTHON) tools/ctrl_spice.py $(BUILD)/ctrl/viltra_ctrl.json $@

$(BUILD)/ctrl/switched_flops.svh: $(BUILD)/ctrl/viltra_ctrl.spice tools/switched_flops.py
	$(PYTHON) tools/switched_flops.py $(BUILD)/ctrl/viltra_ctrl.json $@

ctrl: $(BUILD)/ctrl/viltra_ctrl.spice $(BUILD)/ctrl/switched_flops.svh

# RTL and the synthesized gates run the same testbench
logic: ctrl
	mkdir -p $(BUILD)/logic
	iverilog -g2012 -o $(BUILD)/logic/rtl.vvp rtl/viltra_ctrl.sv rtl/tb/viltra_ctrl_tb.sv
	iverilog -g2012 -gno-specify -DGATES -I $(BUILD)/ctrl -o $(BUILD)/logic/gates.vvp $(BUILD)/ctrl/viltra_ctrl.v \
	    $(KIT_VERILOG)/sg13g2_stdcell.v $(KIT_VERILOG)/sg13g2_udp.v rtl/tb/viltra_ctrl_tb.sv 2> $(BUILD)/logic/gates.warnings
	vvp -n $(BUILD)/logic/rtl.vvp > $(BUILD)/logic/rtl.log
	vvp -n $(BUILD)/logic/gates.vvp > $(BUILD)/logic/gates.log
	$(PYTHON) tools/logic_figures.py $(BUILD)/logic/rtl.log $(BUILD)/logic/gates.log

# ------------------------------------------------------------------------------
# Generated netlists
# ------------------------------------------------------------------------------

netlists:
	$(PYTHON) tools/gen_lines.py
	$(PYTHON) tools/gen_mux.py
	git diff --exit-code -- cells/viltra_fine_line.spice cells/viltra_coarse_line.spice cells/viltra_mux.spice

# ------------------------------------------------------------------------------
# Benches and sign-off
# ------------------------------------------------------------------------------

# every conversion of the specification at one corner (CORNER=tt, ss or ff),
# also those that CI leaves out (design notes, section 2.9)
CORNER ?= tt
convert: ctrl
	VILTRA_PLAN=all signoff sim signoff/viltra.toml convert --corner $(CORNER)

# CPU time, steps, iterations and device evaluations per fine cell crossed of one
# launch and one conversion at tt
bench: ctrl
	signoff sim signoff/viltra.toml cost --corner tt

# block benches that no row of the specification names, at every corner
blocks:
	signoff sim signoff/viltra.toml resistors ratio mux saff cell

pytest:
	$(PYTHON) -m pytest -q tests

signoff: all
	@echo "Open items (signoff/pending):"
	@grep -v '^#' signoff/pending | sed '/^$$/d; s/^/  /'
	# Four signoff jobs. The command benches' ngspice runs share the machine's
	# eight with the deck runs of the jobs that are no command bench
	# (benches/run_pool.py), so at most eight are alive at once.
	VILTRA_SIGNOFF_JOBS=4 signoff run -j 4 signoff/viltra.toml

test: all pytest signoff

clean:
	rm -rf $(BUILD)
