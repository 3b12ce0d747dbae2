tatchop pd_current: supply current in power-down with the clock running
* ----------------------------------------------------------------------------
* pd_current.sp     Power-down current, controller as kit cells
* ----------------------------------------------------------------------------

.include $ROOT/spice/tatchop.spice
.include $ROOT/build/ctrl/tatchop_ctrl_gates.spice

* supplies and references
Vdd    vdd   0 {vdd}
Vrefp  refp  0 {vrefp}
Rrefp  refp  vrefp 10
Vrefn  refn  0 {vrefn}
Rrefn  refn  vrefn 10

* clock keeps running, pd held high
Vclk   clks  0 pulse(0 {vdd} 0 0.5n 0.5n 15.125n 31.25n)
Rclk   clks  clk 50
Vpd    pds   0 {vdd}
Rpd    pds   pd 50

* input at its common mode
Vinp   inps  0 {vcmi}
Rinp   inps  vinp 500
Vinn   inns  0 {vcmi}
Rinn   inns  vinn 500

* The controller's synthesised netlist stands in for d_cosim, which draws no
* supply current.
Xcore  vinp vinn clk pd vrefp vrefn code1 code0 ready
+      clkd d0 d1 d2 dcal pda_c run_c chopa_c chopb_c chopc_c code1_c code0_c ready_c
+      calen_c calreset_c calcharge_c calstrobe_c trim3_c trim2_c trim1_c trim0_c
+      vdd 0 tatchop_core
Xctrl  clkd pd d0 d1 d2 dcal pda_c run_c chopa_c chopb_c chopc_c code0_c code1_c ready_c
+      calen_c calreset_c calcharge_c calstrobe_c trim0_c trim1_c trim2_c trim3_c
+      vdd 0 tatchop_ctrl_gates

Ccode1 code1 0 5f
Ccode0 code0 0 5f
Cready ready 0 5f

.options klu bypass=1
.control
save i(vdd) i(vrefp) i(vrefn)
tran 0.5n 3u 0 2n
meas tran ivdd avg i(vdd) from=1u to=3u
meas tran irefp avg i(vrefp) from=1u to=3u
let ipd = -ivdd * 1e6
let iref = abs(irefp) * 1e6
echo "ipd_ua = $&ipd"
echo "iref_pd_ua = $&iref"
.endc

.end
