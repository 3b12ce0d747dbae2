# ----------------------------------------------------------------------------
# synth_gates.tcl     Controller synthesis to sky130_fd_sc_hd gates
# ----------------------------------------------------------------------------

yosys -import

set lib $::env(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib
set out $::env(OUT_DIR)

read_slang rtl/tatchop_ctrl.sv --top tatchop_ctrl
synth -top tatchop_ctrl -flatten
dfflibmap -liberty $lib -dont_use *lpflow*
abc -liberty $lib -dont_use *lpflow* -dont_use *probe*
hilomap -singleton -hicell sky130_fd_sc_hd__conb_1 HI -locell sky130_fd_sc_hd__conb_1 LO
opt_clean -purge
splitnets -ports
stat -liberty $lib

write_json    $out/tatchop_ctrl_gates.json
write_verilog -noattr $out/tatchop_ctrl_gates.v
