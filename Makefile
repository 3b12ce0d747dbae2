# ----------------------------------------------------------------------------
# Makefile     Build, simulate and sign off tatchop
# ----------------------------------------------------------------------------

PYTHON    ?= python3
CONFIG    := signoff/tatchop.toml
KIT_CELLS := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
CTRL      := build/ctrl
GDS       := build/gds
EXTRACTED := build/extracted
MAGICRC   := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc

.PHONY: all gds extract sim check test mim-check time50 accuracy crossed loop-sweep paths plots clean

all: $(CTRL)/tatchop_ctrl.vvp $(CTRL)/tatchop_ctrl_gates.spice gds extract

# drawn first integrator
gds: $(GDS)/tatchop_int1.gds

# Magic exits 0 after a Tcl error and leaves an old GDS behind, so the target
# goes first and the log is read for errors.
$(GDS)/tatchop_int1.gds: layout/tatchop_int1.tcl
	mkdir -p $(GDS)
	rm -f $@
	cd $(GDS) && magic -dnull -noconsole -rcfile $(MAGICRC) ../../layout/tatchop_int1.tcl > magic.log 2>&1
	@if grep -n -i 'error' $(GDS)/magic.log; then \
	    echo "magic reported errors, see $(GDS)/magic.log" >&2; rm -f $@; exit 1; fi
	test -s $@

# its extraction, fingers merged for the whole-circuit benches
extract: $(EXTRACTED)/tatchop_int1_merged.spice

$(EXTRACTED)/tatchop_int1.spice: $(GDS)/tatchop_int1.gds spice/tatchop_int1.spice
	signoff extract signoff/tatchop_int1.toml tatchop_int1

$(EXTRACTED)/tatchop_int1_merged.spice: $(EXTRACTED)/tatchop_int1.spice flow/merge_fingers.py
	$(PYTHON) flow/merge_fingers.py $< --output $@

# The extraction counts every MIM's metal4-over-metal3 capacitance a second
# time. A lone unit shows that the double count is still there, and the drawn
# int1's plate pairs are checked with it taken off.
mim-check: $(EXTRACTED)/tatchop_int1.spice
	sh flow/mim_unit.sh build/mim_unit
	$(PYTHON) flow/mim_share.py $<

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

# the same convert piece at the CI settings and at reltol = 1e-4 without bypass
accuracy: all
	signoff sim $(CONFIG) piece piece_tight --corner tt --out build/accuracy
	cd bench && $(PYTHON) piece_compare.py ../build/accuracy/spec/piece/tt ../build/accuracy/spec/piece_tight/tt

# shortest bench of each block at the crossed corners, outside sign-off, and
# the whole circuit's wake at the supply and temperature crossings
CROSSED      := corners/crossed.toml
CROSS_BENCHES := bias_start stab_int1 stab_int2 int1_psrr quant dac_match clkbuf rc_cal
crossed: all
	mkdir -p build
	signoff sim $(CROSSED) $(CROSS_BENCHES) wake --samples 0 --corner ss --at vdd=1.98 --at temp=-40,85 \
	    --out build/crossed/ss_1v98 | tee build/crossed_ss_1v98.txt
	signoff sim $(CROSSED) $(CROSS_BENCHES) wake --samples 0 --corner ff --at vdd=1.62 --at temp=-40,85 \
	    --out build/crossed/ff_1v62 | tee build/crossed_ff_1v62.txt
	signoff sim $(CROSSED) $(CROSS_BENCHES) --samples 0 --corner ss_lowrc,tt_lowrc,ff_highrc,tt_highrc \
	    --out build/crossed/rc | tee build/crossed_rc.txt

# ideal loop at the locked pairings of RC and measured delay, and crossings
# Delays are clkr, the retiming latch (0.2 ns taken), the DAC and both OTAs'
# closed-loop poles from the block benches at each corner's temperature.
LOOP_CASES := --case tt:1.003:1.007:0.237 --case ss:1.238:1.236:0.245 \
              --case ff:1.004:1.013:0.243 --case ff_untrimmed:0.785:0.777:0.243 \
              --case ff_one_code_low:0.982:0.991:0.243 --case ss_lowrc_trim:1.004:1.013:0.245 \
              --case tt_highrc:1.238:1.236:0.237 --case nominal_0.15:1:1:0.15 \
              --case nominal_0.20:1:1:0.20 --case nominal_0.30:1:1:0.30 --case high_0.30:1.238:1.236:0.30
loop-sweep:
	cd bench && $(PYTHON) loop_sweep.py $(LOOP_CASES)

# int1's paths one by one, on the schematic, whose inner subcircuits the
# bench instantiates
paths: all
	signoff sim $(CONFIG) int1_paths --schematic --corner tt,ss,ff

# datasheet plots from fresh runs at tt
plots: all
	signoff sim $(CONFIG) convert int1_noise --corner tt --out build/plots
	$(PYTHON) doc/plots/make_plots.py \
	    --convert-run build/plots/spec/convert/tt \
	    --noise-run build/plots/spec/int1_noise/tt
	$(PYTHON_EXE) doc/plots/layout_plot.py $(GDS)/tatchop_int1.gds \
	    --layers $(PDK_ROOT)/sky130A/libs.tech/klayout/tech/sky130A.lyp --output doc/plots/int1_layout.png

test:
	$(PYTHON) -m pytest -q tests

# every configuration in signoff/, whole, side by side
# The sign-off runs start as soon as everything is built, and the unit tests
# and the MIM check run beside them, so that the whole-circuit transients,
# which set the time, do not wait for them. Each run writes its own log,
# printed in turn once every run has ended, and any failure fails the target.
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

check: all
	@mkdir -p build/check; \
	for config in $(CONFIGS); do \
	    name=$$(basename $$config .toml); \
	    echo "signoff run $$config started $$(date -u +%H:%M:%S)"; \
	    ( signoff run $$config > build/check/$$name.log 2>&1; \
	      echo $$? > build/check/$$name.status ) & \
	done; \
	status=0; \
	$(MAKE) --no-print-directory test mim-check || status=1; \
	wait; \
	for config in $(CONFIGS); do \
	    name=$$(basename $$config .toml); \
	    echo; echo "==== signoff run $$config (ended $$(date -u -r build/check/$$name.status +%H:%M:%S))"; \
	    cat build/check/$$name.log; \
	    test "$$(cat build/check/$$name.status)" = 0 || status=1; \
	done; \
	exit $$status

clean:
	rm -rf build
