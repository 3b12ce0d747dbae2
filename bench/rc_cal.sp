tatchop rc_cal: trim code from the replica and controller, and the loop RC products
* ----------------------------------------------------------------------------
* rc_cal.sp     RC calibration search and the calibrated RC products
* ----------------------------------------------------------------------------

.include $ROOT/spice/tatchop.spice

* ----------------------------------------------------------------------------
* Supplies and references
* ----------------------------------------------------------------------------
Vdd    vdd   0 {vdd}
Vrefp  refp  0 {vrefp}
Rrefp  refp  vrefp 10
Vrefn  refn  0 {vrefn}
Rrefn  refn  vrefn 10

* ----------------------------------------------------------------------------
* Clock, power-down and controller
* ----------------------------------------------------------------------------
Vclk   clks  0 pulse(0 {vdd} 0 0.5n 0.5n 15.125n 31.25n)
Rclk   clks  clk 50
* pd rises once after time zero, because the controller in d_cosim misses
* a level that is already high at time zero and would start unreset.
Vpd    pds   0 pwl(0 0 10n 0 10.5n {vdd} 100n {vdd} 100.5n 0)
Rpd    pds   pd 50

Xclk   clk pd run clkq clkr clkd vdd 0                   tatchop_clkbuf
Cclkq  clkq  0 60f
Cclkr  clkr  0 30f

Xctrl  pd clkd dcal 0 0 0
+      pda_c run_c chopa_c chopb_c chopc_c code1_c code0_c ready_c
+      calen_c calreset_c calcharge_c calstrobe_c trim3_c trim2_c trim1_c trim0_c
+      tatchop_ctrl_rtl
Xbuf   pda_c run_c chopa_c chopb_c chopc_c code1_c code0_c ready_c
+      calen_c calreset_c calcharge_c calstrobe_c trim3_c trim2_c trim1_c trim0_c
+      pda run chopa chopb chopc code1 code0 ready
+      calen calreset calcharge calstrobe trim3 trim2 trim1 trim0 vdd 0
+      tatchop_ctrl_buffers

* ----------------------------------------------------------------------------
* Replica and comparator
* ----------------------------------------------------------------------------
Xcal   calen calreset calcharge calstrobe trim3 trim2 trim1 trim0 vrefp vrefn dcal
+      vdd 0 tatchop_rccal
Cdcal  dcal  0 5f

* trim loads, wire plus the C1 and C2 bank switch gates
Ctrim3 trim3 0 70f
Ctrim2 trim2 0 40f
Ctrim1 trim1 0 30f
Ctrim0 trim0 0 25f

* ----------------------------------------------------------------------------
* Loop resistors and capacitors
* ----------------------------------------------------------------------------
* Separate kit copies, each drawing its own mismatch. Resistors are read
* from a DC current at 0.5 V, capacitors from the current of a 1 V/us ramp.
Vru    vru   0 0.5
XRu    vru   0 0        sky130_fd_pr__res_high_po_5p73 l=263.3
Vr2    vr2   0 0.5
XR2    vr2   0 0        sky130_fd_pr__res_high_po_1p41 l=60.9

Vramp  vramp 0 pwl(0 0 3u 3)

* C1 and its bank
Vc1    vramp c1     0
XC1    c1    0      sky130_fd_pr__cap_mim_m3_1 w=64.71 l=64.71
Vc1b0  vramp c1b0   0
XC1u00 c1b0  0      sky130_fd_pr__cap_mim_m3_1 w=10.44 l=10.44
Vc1b1  vramp c1b1   0
XC1u10 c1b1  0      sky130_fd_pr__cap_mim_m3_1 w=10.44 l=10.44
XC1u11 c1b1  0      sky130_fd_pr__cap_mim_m3_1 w=10.44 l=10.44
Vc1b2  vramp c1b2   0
XC1u20 c1b2  0      sky130_fd_pr__cap_mim_m3_1 w=10.44 l=10.44
XC1u21 c1b2  0      sky130_fd_pr__cap_mim_m3_1 w=10.44 l=10.44
XC1u22 c1b2  0      sky130_fd_pr__cap_mim_m3_1 w=10.44 l=10.44
XC1u23 c1b2  0      sky130_fd_pr__cap_mim_m3_1 w=10.44 l=10.44
Vc1b3  vramp c1b3   0
XC1u30 c1b3  0      sky130_fd_pr__cap_mim_m3_1 w=10.44 l=10.44
XC1u31 c1b3  0      sky130_fd_pr__cap_mim_m3_1 w=10.44 l=10.44
XC1u32 c1b3  0      sky130_fd_pr__cap_mim_m3_1 w=10.44 l=10.44
XC1u33 c1b3  0      sky130_fd_pr__cap_mim_m3_1 w=10.44 l=10.44
XC1u34 c1b3  0      sky130_fd_pr__cap_mim_m3_1 w=10.44 l=10.44
XC1u35 c1b3  0      sky130_fd_pr__cap_mim_m3_1 w=10.44 l=10.44
XC1u36 c1b3  0      sky130_fd_pr__cap_mim_m3_1 w=10.44 l=10.44
XC1u37 c1b3  0      sky130_fd_pr__cap_mim_m3_1 w=10.44 l=10.44

* C2 and its bank
Vc2    vramp c2     0
XC2    c2    0      sky130_fd_pr__cap_mim_m3_1 w=46.26 l=46.26
Vc2b0  vramp c2b0   0
XC2u00 c2b0  0      sky130_fd_pr__cap_mim_m3_1 w=7.46 l=7.46
Vc2b1  vramp c2b1   0
XC2u10 c2b1  0      sky130_fd_pr__cap_mim_m3_1 w=7.46 l=7.46
XC2u11 c2b1  0      sky130_fd_pr__cap_mim_m3_1 w=7.46 l=7.46
Vc2b2  vramp c2b2   0
XC2u20 c2b2  0      sky130_fd_pr__cap_mim_m3_1 w=7.46 l=7.46
XC2u21 c2b2  0      sky130_fd_pr__cap_mim_m3_1 w=7.46 l=7.46
XC2u22 c2b2  0      sky130_fd_pr__cap_mim_m3_1 w=7.46 l=7.46
XC2u23 c2b2  0      sky130_fd_pr__cap_mim_m3_1 w=7.46 l=7.46
Vc2b3  vramp c2b3   0
XC2u30 c2b3  0      sky130_fd_pr__cap_mim_m3_1 w=7.46 l=7.46
XC2u31 c2b3  0      sky130_fd_pr__cap_mim_m3_1 w=7.46 l=7.46
XC2u32 c2b3  0      sky130_fd_pr__cap_mim_m3_1 w=7.46 l=7.46
XC2u33 c2b3  0      sky130_fd_pr__cap_mim_m3_1 w=7.46 l=7.46
XC2u34 c2b3  0      sky130_fd_pr__cap_mim_m3_1 w=7.46 l=7.46
XC2u35 c2b3  0      sky130_fd_pr__cap_mim_m3_1 w=7.46 l=7.46
XC2u36 c2b3  0      sky130_fd_pr__cap_mim_m3_1 w=7.46 l=7.46
XC2u37 c2b3  0      sky130_fd_pr__cap_mim_m3_1 w=7.46 l=7.46

.control
save v(calen) v(trim3) v(trim2) v(trim1) v(trim0) v(vdd)
+ i(vru) i(vr2) i(vc1) i(vc1b0) i(vc1b1) i(vc1b2) i(vc1b3)
+ i(vc2) i(vc2b0) i(vc2b1) i(vc2b2) i(vc2b3)
tran 0.5n 2.72u

* ----------------------------------------------------------------------------
* Code and search timing
* ----------------------------------------------------------------------------
* The search must be over before the window where the code is read.
let vh = v(vdd)[0]/2
meas tran t_cal_end when v(calen)=$&vh fall=1 from=200n
let tcal = t_cal_end*1e6
echo "t_cal_end_us = $&tcal"
meas tran vtrim3 find v(trim3) at=2.7u
let lvl = vtrim3/v(vdd)[0]
echo "trim3_level = $&lvl"
meas tran vtrim2 find v(trim2) at=2.7u
let lvl = vtrim2/v(vdd)[0]
echo "trim2_level = $&lvl"
meas tran vtrim1 find v(trim1) at=2.7u
let lvl = vtrim1/v(vdd)[0]
echo "trim1_level = $&lvl"
meas tran vtrim0 find v(trim0) at=2.7u
let lvl = vtrim0/v(vdd)[0]
echo "trim0_level = $&lvl"

* ----------------------------------------------------------------------------
* Resistors and capacitors after the search
* ----------------------------------------------------------------------------
let slope = 1e6
meas tran iru avg i(vru) from=2.55u to=2.7u
meas tran ir2 avg i(vr2) from=2.55u to=2.7u
let ru_kohm = -0.5/iru/1e3
let r2_kohm = -0.5/ir2/1e3
echo "ru_kohm = $&ru_kohm"
echo "r2_kohm = $&r2_kohm"
meas tran ic1 avg i(vc1) from=2.55u to=2.7u
let cap = ic1/slope*1e12
echo "c1_pf = $&cap"
meas tran ic1b0 avg i(vc1b0) from=2.55u to=2.7u
let cap = ic1b0/slope*1e12
echo "c1b0_pf = $&cap"
meas tran ic1b1 avg i(vc1b1) from=2.55u to=2.7u
let cap = ic1b1/slope*1e12
echo "c1b1_pf = $&cap"
meas tran ic1b2 avg i(vc1b2) from=2.55u to=2.7u
let cap = ic1b2/slope*1e12
echo "c1b2_pf = $&cap"
meas tran ic1b3 avg i(vc1b3) from=2.55u to=2.7u
let cap = ic1b3/slope*1e12
echo "c1b3_pf = $&cap"
meas tran ic2 avg i(vc2) from=2.55u to=2.7u
let cap = ic2/slope*1e12
echo "c2_pf = $&cap"
meas tran ic2b0 avg i(vc2b0) from=2.55u to=2.7u
let cap = ic2b0/slope*1e12
echo "c2b0_pf = $&cap"
meas tran ic2b1 avg i(vc2b1) from=2.55u to=2.7u
let cap = ic2b1/slope*1e12
echo "c2b1_pf = $&cap"
meas tran ic2b2 avg i(vc2b2) from=2.55u to=2.7u
let cap = ic2b2/slope*1e12
echo "c2b2_pf = $&cap"
meas tran ic2b3 avg i(vc2b3) from=2.55u to=2.7u
let cap = ic2b3/slope*1e12
echo "c2b3_pf = $&cap"

.endc

.end
