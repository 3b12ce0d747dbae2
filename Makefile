# ----------------------------------------------------------------------------
# Makefile     Build, simulate and sign off tatchop
# ----------------------------------------------------------------------------

PYTHON    ?= python3
CONFIG    := signoff/tatchop.toml
KIT_CELLS := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
CTRL      := build/ctrl

.PHONY: all sim check test time50 plots clean

all: $(CTRL)/tatchop_ctrl.vvp $(CTRL)/tatchop_ctrl_gates.spice

# controller for d_cosim
$(CTRL)/tatchop_ctrl.vvp: rtl/tatchop_ctrl.sv rtl/tatchop_ctrl_cosim.sv
	mkdir -p $(CTRL)
	iverilog -g2012 -o $@ $^

# controller as kit cells, for the power-down bench
$(CTRL)/tatchop_ctrl_gates.json: rtl/tatchop_ctrl.sv flow/synth_gates.tcl
	mkdir -p $(CTRL)
	OUT_DIR=$(CTRL) yosys -q -l $(CTRL)/synth.log -c flow/synth_gates.tcl

$(CTRL)/tatchop_ctrl_gates.spice: $(CTRL)/tatchop_ctrl_gates.json flow/gates_to_spice.py
	$(PYTHON) flow/gates_to_spice.py $< $(KIT_CELLS) --top tatchop_ctrl \
	    --name tatchop_ctrl_gates --output $@

# convert at the typical corner
sim: all
	signoff sim $(CONFIG) convert --corner tt

# CPU time of a short whole-circuit run
time50: all
	signoff sim $(CONFIG) time50 --corner tt

# datasheet plots from fresh runs at tt
plots: all
	signoff sim $(CONFIG) convert int1_noise --corner tt --out build/plots
	$(PYTHON) doc/plots/make_plots.py \
	    --convert-run build/plots/spec/convert/tt \
	    --noise-run build/plots/spec/int1_noise/tt

test:
	$(PYTHON) -m pytest -q tests

# every configuration in signoff/, whole
check: all test
	@status=0; \
	for config in $(filter-out %.limits.toml,$(wildcard signoff/*.toml)); do \
	    signoff run $$config || status=1; \
	done; \
	exit $$status

clean:
	rm -rf build
