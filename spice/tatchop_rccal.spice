* ----------------------------------------------------------------------------
* tatchop_rccal.spice    RC calibration replica and comparator
* ----------------------------------------------------------------------------
* Junction geometry of every MOSFET, single finger:
* ad = as = 0.29*w, pd = ps = 2*(w + 0.58)

.subckt tatchop_rccal cal_en cal_reset cal_charge cal_strobe trim3 trim2 trim1 trim0
+ vrefp vrefn dcal vdd vss

* ----------------------------------------------------------------------------
* Replica of Ru and C1
* ----------------------------------------------------------------------------
* The charge switch sits at the capacitor end of the strip, so the strip's
* own capacitance is cut off with it. It is kept narrow because its
* channel charge lands on the replica when it opens, and at 24 um that
* moved the ff reading against tt more than its lower resistance gained.
XRu     vrefp  ru     vss   sky130_fd_pr__res_high_po_5p73 l=263.3
Xchg    ru     cal_charge top   vss  sky130_fd_pr__nfet_01v8 w=8    l=0.15 ad=2.32  as=2.32  pd=17.16 ps=17.16
Xrst    top    cal_reset  vrefn vss  sky130_fd_pr__nfet_01v8 w=4    l=0.15 ad=1.16  as=1.16  pd=9.16  ps=9.16
XC1     top    vrefn sky130_fd_pr__cap_mim_m3_1 w=64.71 l=64.71

* bank as in int1, one switch a bit on the resistor side
Xsw0    top    trim0 b0     vss  sky130_fd_pr__nfet_01v8 w=1    l=0.15 ad=0.29  as=0.29  pd=3.16  ps=3.16
Xcb00   b0     vrefn sky130_fd_pr__cap_mim_m3_1 w=10.44 l=10.44
Xsw1    top    trim1 b1     vss  sky130_fd_pr__nfet_01v8 w=2    l=0.15 ad=0.58  as=0.58  pd=5.16  ps=5.16
Xcb10   b1     vrefn sky130_fd_pr__cap_mim_m3_1 w=10.44 l=10.44
Xcb11   b1     vrefn sky130_fd_pr__cap_mim_m3_1 w=10.44 l=10.44
Xsw2    top    trim2 b2     vss  sky130_fd_pr__nfet_01v8 w=4    l=0.15 ad=1.16  as=1.16  pd=9.16  ps=9.16
Xcb20   b2     vrefn sky130_fd_pr__cap_mim_m3_1 w=10.44 l=10.44
Xcb21   b2     vrefn sky130_fd_pr__cap_mim_m3_1 w=10.44 l=10.44
Xcb22   b2     vrefn sky130_fd_pr__cap_mim_m3_1 w=10.44 l=10.44
Xcb23   b2     vrefn sky130_fd_pr__cap_mim_m3_1 w=10.44 l=10.44
Xsw3    top    trim3 b3     vss  sky130_fd_pr__nfet_01v8 w=8    l=0.15 ad=2.32  as=2.32  pd=17.16 ps=17.16
Xcb30   b3     vrefn sky130_fd_pr__cap_mim_m3_1 w=10.44 l=10.44
Xcb31   b3     vrefn sky130_fd_pr__cap_mim_m3_1 w=10.44 l=10.44
Xcb32   b3     vrefn sky130_fd_pr__cap_mim_m3_1 w=10.44 l=10.44
Xcb33   b3     vrefn sky130_fd_pr__cap_mim_m3_1 w=10.44 l=10.44
Xcb34   b3     vrefn sky130_fd_pr__cap_mim_m3_1 w=10.44 l=10.44
Xcb35   b3     vrefn sky130_fd_pr__cap_mim_m3_1 w=10.44 l=10.44
Xcb36   b3     vrefn sky130_fd_pr__cap_mim_m3_1 w=10.44 l=10.44
Xcb37   b3     vrefn sky130_fd_pr__cap_mim_m3_1 w=10.44 l=10.44

* ----------------------------------------------------------------------------
* Threshold tap
* ----------------------------------------------------------------------------
* About 50 kohm in all, switched off at the bottom with cal_en. The tap
* sits where the replica ends its 125 ns charge when Ru*C1 is 2.5 % above
* nominal, set by simulation at tt with the preamplifier's gate and the
* switches in place.
XRt     vrefp  tap    vss   sky130_fd_pr__res_high_po_5p73 l=359.95
XRb     tap    tbot   vss   sky130_fd_pr__res_high_po_5p73 l=519.95
Xten    tbot   cal_en vrefn vss  sky130_fd_pr__nfet_01v8 w=4    l=0.15 ad=1.16  as=1.16  pd=9.16  ps=9.16
XCt     tap    vrefn sky130_fd_pr__cap_mim_m3_1 w=16 l=16

* ----------------------------------------------------------------------------
* Preamplifier
* ----------------------------------------------------------------------------
* Biased from cal_en itself, so nothing flows while it is low. The loads
* are the same poly as the bias resistor and drop about 0.5 V.
XRbias  cal_en nb     vss   sky130_fd_pr__res_high_po_0p35 l=215.2
Xpbd    nb     nb     vss   vss  sky130_fd_pr__nfet_01v8 w=10   l=1    ad=2.9   as=2.9   pd=21.16 ps=21.16
Xptl    ptail  nb     vss   vss  sky130_fd_pr__nfet_01v8 w=20   l=1    ad=5.8   as=5.8   pd=41.16 ps=41.16

* input pair in weak inversion, sized for offset
* Its gate capacitance is part of the replica and is counted in the tap.
Xpir    otop   top    ptail vss  sky130_fd_pr__nfet_01v8_lvt w=32 l=2   ad=9.28  as=9.28  pd=65.16 ps=65.16
Xpit    otap   tap    ptail vss  sky130_fd_pr__nfet_01v8_lvt w=32 l=2   ad=9.28  as=9.28  pd=65.16 ps=65.16
XRlr    vdd    otop   vss   sky130_fd_pr__res_high_po_0p69 l=202.7
XRlt    vdd    otap   vss   sky130_fd_pr__res_high_po_0p69 l=202.7

* ----------------------------------------------------------------------------
* Latch on cal_strobe
* ----------------------------------------------------------------------------
* StrongARM, reset high while cal_strobe is low
Xkt     kt     cal_strobe vss vss sky130_fd_pr__nfet_01v8 w=2    l=0.5  ad=0.58  as=0.58  pd=5.16  ps=5.16
Xkia    kx     otap   kt    vss  sky130_fd_pr__nfet_01v8 w=4    l=1    ad=1.16  as=1.16  pd=9.16  ps=9.16
Xkib    ky     otop   kt    vss  sky130_fd_pr__nfet_01v8 w=4    l=1    ad=1.16  as=1.16  pd=9.16  ps=9.16
Xknp    kon    kop    kx    vss  sky130_fd_pr__nfet_01v8 w=1    l=0.15 ad=0.29  as=0.29  pd=3.16  ps=3.16
Xknn    kop    kon    ky    vss  sky130_fd_pr__nfet_01v8 w=1    l=0.15 ad=0.29  as=0.29  pd=3.16  ps=3.16
Xklp    kon    kop    vdd   vdd  sky130_fd_pr__pfet_01v8 w=2    l=0.15 ad=0.58  as=0.58  pd=5.16  ps=5.16
Xkln    kop    kon    vdd   vdd  sky130_fd_pr__pfet_01v8 w=2    l=0.15 ad=0.58  as=0.58  pd=5.16  ps=5.16
Xkrx    kx     cal_strobe vdd vdd sky130_fd_pr__pfet_01v8 w=1    l=0.15 ad=0.29  as=0.29  pd=3.16  ps=3.16
Xkry    ky     cal_strobe vdd vdd sky130_fd_pr__pfet_01v8 w=1    l=0.15 ad=0.29  as=0.29  pd=3.16  ps=3.16
Xkrp    kop    cal_strobe vdd vdd sky130_fd_pr__pfet_01v8 w=1    l=0.15 ad=0.29  as=0.29  pd=3.16  ps=3.16
Xkrn    kon    cal_strobe vdd vdd sky130_fd_pr__pfet_01v8 w=1    l=0.15 ad=0.29  as=0.29  pd=3.16  ps=3.16

* SR latch behind inverters, so both latch outputs see the same load
* whatever dcal holds, which keeps hysteresis out of the threshold.
* Half-micron channels keep its leakage low at ff and 85 C.
Xiop    kopb   kop    vss   vss  sky130_fd_pr__nfet_01v8 w=0.5  l=0.5  ad=0.145 as=0.145 pd=2.16  ps=2.16
Xiopp   kopb   kop    vdd   vdd  sky130_fd_pr__pfet_01v8 w=1    l=0.5  ad=0.29  as=0.29  pd=3.16  ps=3.16
Xion    konb   kon    vss   vss  sky130_fd_pr__nfet_01v8 w=0.5  l=0.5  ad=0.145 as=0.145 pd=2.16  ps=2.16
Xionp   konb   kon    vdd   vdd  sky130_fd_pr__pfet_01v8 w=1    l=0.5  ad=0.29  as=0.29  pd=3.16  ps=3.16

* NOR latch, dcal high when the replica ended above the tap
Xla1    dcal   kopb   vss   vss  sky130_fd_pr__nfet_01v8 w=0.5  l=0.5  ad=0.145 as=0.145 pd=2.16  ps=2.16
Xla2    dcal   dcalb  vss   vss  sky130_fd_pr__nfet_01v8 w=0.5  l=0.5  ad=0.145 as=0.145 pd=2.16  ps=2.16
Xla3    la     kopb   vdd   vdd  sky130_fd_pr__pfet_01v8 w=1    l=0.5  ad=0.29  as=0.29  pd=3.16  ps=3.16
Xla4    dcal   dcalb  la    vdd  sky130_fd_pr__pfet_01v8 w=1    l=0.5  ad=0.29  as=0.29  pd=3.16  ps=3.16
Xlb1    dcalb  konb   vss   vss  sky130_fd_pr__nfet_01v8 w=0.5  l=0.5  ad=0.145 as=0.145 pd=2.16  ps=2.16
Xlb2    dcalb  dcal   vss   vss  sky130_fd_pr__nfet_01v8 w=0.5  l=0.5  ad=0.145 as=0.145 pd=2.16  ps=2.16
Xlb3    lb     konb   vdd   vdd  sky130_fd_pr__pfet_01v8 w=1    l=0.5  ad=0.29  as=0.29  pd=3.16  ps=3.16
Xlb4    dcalb  dcal   lb    vdd  sky130_fd_pr__pfet_01v8 w=1    l=0.5  ad=0.29  as=0.29  pd=3.16  ps=3.16

* wire loads
Cw_ru    ru    vss 5f
Cw_top   top   vss 20f
Cw_tap   tap   vss 10f
Cw_ptail ptail vss 5f
Cw_otop  otop  vss 5f
Cw_otap  otap  vss 5f
Cw_kop   kop   vss 3f
Cw_kon   kon   vss 3f
.ends tatchop_rccal
