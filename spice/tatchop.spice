* ----------------------------------------------------------------------------
* tatchop.spice     Modulator top level and analog core
* ----------------------------------------------------------------------------

* ============================================================================
* Analog core
* ============================================================================
* The controller sits outside the core, so the same core runs with the
* controller in d_cosim (tatchop below) or as synthesised kit cells.

.subckt tatchop_core vinp vinn clk pd vrefp vrefn code1 code0 ready
+ clkd d0 d1 d2 dcal pda_c run_c chopa_c chopb_c chopc_c code1_c code0_c ready_c
+ calen_c calreset_c calcharge_c calstrobe_c trim3_c trim2_c trim1_c trim0_c
+ vdd vss

* clocks and bias
Xclk   clk pd run clkq clkr clkd vdd vss                 tatchop_clkbuf
Xbias  pda ibias1 ibias2 vcmo vdd vss                    tatchop_bias

* loop filter
Xint1  vinp vinn vgp vgn vgp vgn out1p out1n cms1 cms1 chopa chopb chopc run
+      trim3 trim2 trim1 trim0 ibias1 vcmo vdd vss       tatchop_int1
Xint2  out1p out1n out2p out2n run trim3 trim2 trim1 trim0 ibias2 vcmo vdd vss
+                                                        tatchop_int2

* RC calibration replica
Xrccal calen calreset calcharge calstrobe trim3 trim2 trim1 trim0 vrefp vrefn dcal
+      vdd vss                                           tatchop_rccal

* quantizer and feedback DAC
Xquant out2p out2n clkq clkr vrefp vrefn pda d0 d1 d2 db0 db1 db2 vdd vss
+      tatchop_quant
Xdac   d0 d1 d2 db0 db1 db2 vgp vgn vrefp vrefn pda vdd vss
+      tatchop_dac

* controller outputs
Xbuf   pda_c run_c chopa_c chopb_c chopc_c code1_c code0_c ready_c
+      calen_c calreset_c calcharge_c calstrobe_c trim3_c trim2_c trim1_c trim0_c
+      pda run chopa chopb chopc code1 code0 ready
+      calen calreset calcharge calstrobe trim3 trim2 trim1 trim0
+      vdd vss                                           tatchop_ctrl_buffers

* wire loads
Cw_vgp   vgp   vss 20f
Cw_vgn   vgn   vss 20f
Cw_out1p out1p vss 50f
Cw_out1n out1n vss 50f
Cw_out2p out2p vss 30f
Cw_out2n out2n vss 30f
Cw_d0    d0    vss 10f
Cw_d1    d1    vss 10f
Cw_d2    d2    vss 10f
Cw_db0   db0   vss 10f
Cw_db1   db1   vss 10f
Cw_db2   db2   vss 10f
Cw_chopa chopa vss 15f
Cw_chopb chopb vss 15f
Cw_chopc chopc vss 15f
Cw_run   run   vss 30f
Cw_pda   pda   vss 30f
Cw_ibias1 ibias1 vss 20f
Cw_ibias2 ibias2 vss 20f
Cw_vcmo  vcmo  vss 20f
Cw_trim3 trim3 vss 30f
Cw_trim2 trim2 vss 20f
Cw_trim1 trim1 vss 20f
Cw_trim0 trim0 vss 20f
Cw_dcal  dcal  vss 5f
.ends tatchop_core

* ============================================================================
* Controller output buffers
* ============================================================================
* Kit buffers give the switches real edges and loads whichever controller
* view drives them. The calibration controls and the trim code are static
* while converting, so they take the smaller cell.

.subckt tatchop_ctrl_buffers pda_c run_c chopa_c chopb_c chopc_c code1_c code0_c ready_c
+ calen_c calreset_c calcharge_c calstrobe_c trim3_c trim2_c trim1_c trim0_c
+ pda run chopa chopb chopc code1 code0 ready
+ calen calreset calcharge calstrobe trim3 trim2 trim1 trim0 vdd vss
Xbpda    pda_c       vss vss vdd vdd pda        sky130_fd_sc_hd__buf_2
Xbrun    run_c       vss vss vdd vdd run        sky130_fd_sc_hd__buf_2
Xbchopa  chopa_c     vss vss vdd vdd chopa      sky130_fd_sc_hd__buf_2
Xbchopb  chopb_c     vss vss vdd vdd chopb      sky130_fd_sc_hd__buf_2
Xbchopc  chopc_c     vss vss vdd vdd chopc      sky130_fd_sc_hd__buf_2
Xbcode1  code1_c     vss vss vdd vdd code1      sky130_fd_sc_hd__buf_2
Xbcode0  code0_c     vss vss vdd vdd code0      sky130_fd_sc_hd__buf_2
Xbready  ready_c     vss vss vdd vdd ready      sky130_fd_sc_hd__buf_2
Xbcalen  calen_c     vss vss vdd vdd calen      sky130_fd_sc_hd__buf_1
Xbcalrst calreset_c  vss vss vdd vdd calreset   sky130_fd_sc_hd__buf_1
Xbcalchg calcharge_c vss vss vdd vdd calcharge  sky130_fd_sc_hd__buf_1
Xbcalstb calstrobe_c vss vss vdd vdd calstrobe  sky130_fd_sc_hd__buf_1
Xbtrim3  trim3_c     vss vss vdd vdd trim3      sky130_fd_sc_hd__buf_1
Xbtrim2  trim2_c     vss vss vdd vdd trim2      sky130_fd_sc_hd__buf_1
Xbtrim1  trim1_c     vss vss vdd vdd trim1      sky130_fd_sc_hd__buf_1
Xbtrim0  trim0_c     vss vss vdd vdd trim0      sky130_fd_sc_hd__buf_1
.ends tatchop_ctrl_buffers

* ============================================================================
* Controller in d_cosim
* ============================================================================
* The wrapper's vectors are most significant bit first, and its last output
* is a constant 1 that shows a reversed vector. Outputs are unbuffered
* logic levels with 0.2 ns edges, for tatchop_ctrl_buffers.

.subckt tatchop_ctrl_rtl pd clkd dcal d2 d1 d0
+ pda_c run_c chopa_c chopb_c chopc_c code1_c code0_c ready_c
+ calen_c calreset_c calcharge_c calstrobe_c trim3_c trim2_c trim1_c trim0_c
Ain   [pd clkd dcal d2 d1 d0] [pd_l clkd_l dcal_l d2_l d1_l d0_l] ctrl_in
Actrl [pd_l clkd_l dcal_l d2_l d1_l d0_l]
+     [pda_l run_l chopa_l chopb_l chopc_l code1_l code0_l ready_l
+      calen_l calreset_l calcharge_l calstrobe_l trim3_l trim2_l trim1_l trim0_l one_l] ctrl_rtl
Aout  [pda_l run_l chopa_l chopb_l chopc_l code1_l code0_l ready_l
+      calen_l calreset_l calcharge_l calstrobe_l trim3_l trim2_l trim1_l trim0_l one_l]
+     [pda_c run_c chopa_c chopb_c chopc_c code1_c code0_c ready_c
+      calen_c calreset_c calcharge_c calstrobe_c trim3_c trim2_c trim1_c trim0_c ctrl_one] ctrl_out

.model ctrl_in  adc_bridge (in_low = 0.6 in_high = 1.0)
.model ctrl_rtl d_cosim    (simulation = "ivlng" sim_args = ["$ROOT/build/ctrl/tatchop_ctrl.vvp"])
.model ctrl_out dac_bridge (out_low = 0 out_high = {vdd} t_rise = 0.2n t_fall = 0.2n)
.ends tatchop_ctrl_rtl

* ============================================================================
* Modulator with the controller in d_cosim
* ============================================================================

.subckt tatchop vinp vinn clk pd vrefp vrefn code1 code0 ready vdd vss

Xcore  vinp vinn clk pd vrefp vrefn code1 code0 ready
+      clkd d0 d1 d2 dcal pda_c run_c chopa_c chopb_c chopc_c code1_c code0_c ready_c
+      calen_c calreset_c calcharge_c calstrobe_c trim3_c trim2_c trim1_c trim0_c
+      vdd vss tatchop_core

Xctrl  pd clkd dcal d2 d1 d0
+      pda_c run_c chopa_c chopb_c chopc_c code1_c code0_c ready_c
+      calen_c calreset_c calcharge_c calstrobe_c trim3_c trim2_c trim1_c trim0_c
+      tatchop_ctrl_rtl

.ends tatchop
