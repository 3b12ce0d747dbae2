* ----------------------------------------------------------------------------
* tatchop_int2.spice     Second integrator with Miller OTA
* ----------------------------------------------------------------------------
* Junction geometry of every MOSFET, one finger: ad = as = 0.29*w,
* pd = ps = 2*(w + 0.58).

.subckt tatchop_int2 inp inn outp outn run trim3 trim2 trim1 trim0 ibias vcmo vdd vss

* ----------------------------------------------------------------------------
* Integrator network
* ----------------------------------------------------------------------------
* R2 = 14.3k, Rz = 11.9k, C2 = 4.46p, 4.32p at code 0 (under nominal by
* 1.5 bank units, as C1). The resistors are 1.41 um strips because 5.73 um
* strips put about 80 fF of poly capacitance on each virtual ground, which
* adds a pole near the loop crossover.

xr2p    inp   vgp2  vss  sky130_fd_pr__res_high_po_1p41  l=60.9
xr2n    inn   vgn2  vss  sky130_fd_pr__res_high_po_1p41  l=60.9
xc2p    vgp2  zp         sky130_fd_pr__cap_mim_m3_1      w=46.26 l=46.26
xc2n    vgn2  zn         sky130_fd_pr__cap_mim_m3_1      w=46.26 l=46.26
xrzp    zp    outn  vss  sky130_fd_pr__res_high_po_1p41  l=50.5
xrzn    zn    outp  vss  sky130_fd_pr__res_high_po_1p41  l=50.5

* C2 bank, 2.5 % of C2 a unit, switched at the virtual grounds
xsw0p  vgp2  trim0 b0p   vss  sky130_fd_pr__nfet_01v8      w=0.5 l=0.15  ad=0.145 as=0.145 pd=2.16  ps=2.16
xcb0p0  b0p   zp         sky130_fd_pr__cap_mim_m3_1      w=7.46 l=7.46
xsw1p  vgp2  trim1 b1p   vss  sky130_fd_pr__nfet_01v8      w=1   l=0.15  ad=0.29  as=0.29  pd=3.16  ps=3.16
xcb1p0  b1p   zp         sky130_fd_pr__cap_mim_m3_1      w=7.46 l=7.46
xcb1p1  b1p   zp         sky130_fd_pr__cap_mim_m3_1      w=7.46 l=7.46
xsw2p  vgp2  trim2 b2p   vss  sky130_fd_pr__nfet_01v8      w=2   l=0.15  ad=0.58  as=0.58  pd=5.16  ps=5.16
xcb2p0  b2p   zp         sky130_fd_pr__cap_mim_m3_1      w=7.46 l=7.46
xcb2p1  b2p   zp         sky130_fd_pr__cap_mim_m3_1      w=7.46 l=7.46
xcb2p2  b2p   zp         sky130_fd_pr__cap_mim_m3_1      w=7.46 l=7.46
xcb2p3  b2p   zp         sky130_fd_pr__cap_mim_m3_1      w=7.46 l=7.46
xsw3p  vgp2  trim3 b3p   vss  sky130_fd_pr__nfet_01v8      w=4   l=0.15  ad=1.16  as=1.16  pd=9.16  ps=9.16
xcb3p0  b3p   zp         sky130_fd_pr__cap_mim_m3_1      w=7.46 l=7.46
xcb3p1  b3p   zp         sky130_fd_pr__cap_mim_m3_1      w=7.46 l=7.46
xcb3p2  b3p   zp         sky130_fd_pr__cap_mim_m3_1      w=7.46 l=7.46
xcb3p3  b3p   zp         sky130_fd_pr__cap_mim_m3_1      w=7.46 l=7.46
xcb3p4  b3p   zp         sky130_fd_pr__cap_mim_m3_1      w=7.46 l=7.46
xcb3p5  b3p   zp         sky130_fd_pr__cap_mim_m3_1      w=7.46 l=7.46
xcb3p6  b3p   zp         sky130_fd_pr__cap_mim_m3_1      w=7.46 l=7.46
xcb3p7  b3p   zp         sky130_fd_pr__cap_mim_m3_1      w=7.46 l=7.46
xsw0n  vgn2  trim0 b0n   vss  sky130_fd_pr__nfet_01v8      w=0.5 l=0.15  ad=0.145 as=0.145 pd=2.16  ps=2.16
xcb0n0  b0n   zn         sky130_fd_pr__cap_mim_m3_1      w=7.46 l=7.46
xsw1n  vgn2  trim1 b1n   vss  sky130_fd_pr__nfet_01v8      w=1   l=0.15  ad=0.29  as=0.29  pd=3.16  ps=3.16
xcb1n0  b1n   zn         sky130_fd_pr__cap_mim_m3_1      w=7.46 l=7.46
xcb1n1  b1n   zn         sky130_fd_pr__cap_mim_m3_1      w=7.46 l=7.46
xsw2n  vgn2  trim2 b2n   vss  sky130_fd_pr__nfet_01v8      w=2   l=0.15  ad=0.58  as=0.58  pd=5.16  ps=5.16
xcb2n0  b2n   zn         sky130_fd_pr__cap_mim_m3_1      w=7.46 l=7.46
xcb2n1  b2n   zn         sky130_fd_pr__cap_mim_m3_1      w=7.46 l=7.46
xcb2n2  b2n   zn         sky130_fd_pr__cap_mim_m3_1      w=7.46 l=7.46
xcb2n3  b2n   zn         sky130_fd_pr__cap_mim_m3_1      w=7.46 l=7.46
xsw3n  vgn2  trim3 b3n   vss  sky130_fd_pr__nfet_01v8      w=4   l=0.15  ad=1.16  as=1.16  pd=9.16  ps=9.16
xcb3n0  b3n   zn         sky130_fd_pr__cap_mim_m3_1      w=7.46 l=7.46
xcb3n1  b3n   zn         sky130_fd_pr__cap_mim_m3_1      w=7.46 l=7.46
xcb3n2  b3n   zn         sky130_fd_pr__cap_mim_m3_1      w=7.46 l=7.46
xcb3n3  b3n   zn         sky130_fd_pr__cap_mim_m3_1      w=7.46 l=7.46
xcb3n4  b3n   zn         sky130_fd_pr__cap_mim_m3_1      w=7.46 l=7.46
xcb3n5  b3n   zn         sky130_fd_pr__cap_mim_m3_1      w=7.46 l=7.46
xcb3n6  b3n   zn         sky130_fd_pr__cap_mim_m3_1      w=7.46 l=7.46
xcb3n7  b3n   zn         sky130_fd_pr__cap_mim_m3_1      w=7.46 l=7.46

* ----------------------------------------------------------------------------
* Reset
* ----------------------------------------------------------------------------
* The switches short C2 only, so the Rz feedback stays in place while run is
* low and the loop keeps the same feedback factor as in normal operation.

* run inverter, minimum size
xinvp   runb  run   vdd   vdd  sky130_fd_pr__pfet_01v8  w=1   l=0.15  ad=0.29  as=0.29  pd=3.16  ps=3.16
xinvn   runb  run   vss   vss  sky130_fd_pr__nfet_01v8  w=0.5 l=0.15  ad=0.145 as=0.145 pd=2.16  ps=2.16

* C2 switches, low-Vt so that the gate gets past Vt at mid-rail at ss
xswpn   vgp2  runb  zp    vss  sky130_fd_pr__nfet_01v8_lvt  w=4   l=0.15  ad=1.16  as=1.16  pd=9.16  ps=9.16
xswpp   vgp2  run   zp    vdd  sky130_fd_pr__pfet_01v8_lvt  w=8   l=0.35  ad=2.32  as=2.32  pd=17.16 ps=17.16
xswnn   vgn2  runb  zn    vss  sky130_fd_pr__nfet_01v8_lvt  w=4   l=0.15  ad=1.16  as=1.16  pd=9.16  ps=9.16
xswnp   vgn2  run   zn    vdd  sky130_fd_pr__pfet_01v8_lvt  w=8   l=0.35  ad=2.32  as=2.32  pd=17.16 ps=17.16

* ----------------------------------------------------------------------------
* Virtual-ground floor
* ----------------------------------------------------------------------------
* ibias2 and the output sinks come up before vcmo, and with C2 shorted the
* virtual grounds follow the outputs through Rz, so outputs held low would
* keep the pair off until RUN. While run is low, ibias2 therefore flows
* through a diode above the mirror diode, and a follower on each virtual
* ground holds it near the pair's turn-on at every corner. The floor lies
* below the normal virtual-ground level, so the followers carry under 1 uA
* once int2 has settled. In RUN the diode is shorted and the followers are
* off.

* floor diode, 2 uA/sq, denser than the followers to lift the floor
xfd     ibias ibias nbias vss  sky130_fd_pr__nfet_01v8_lvt  w=1.5 l=0.15  ad=0.435 as=0.435 pd=4.16  ps=4.16

* diode short in RUN, 34 mV at ss
xfs     ibias run   nbias vss  sky130_fd_pr__nfet_01v8      w=2   l=0.15  ad=0.58  as=0.58  pd=5.16  ps=5.16

* Followers, 70 uA each with the outputs at ground. They are short and
* narrow because their source junctions load the virtual grounds in RUN.
xflp    vdd   ibias vgp2  vss  sky130_fd_pr__nfet_01v8_lvt  w=8   l=0.15  ad=2.32  as=2.32  pd=17.16 ps=17.16
xfln    vdd   ibias vgn2  vss  sky130_fd_pr__nfet_01v8_lvt  w=8   l=0.15  ad=2.32  as=2.32  pd=17.16 ps=17.16

* ----------------------------------------------------------------------------
* Bias mirror
* ----------------------------------------------------------------------------

* 20 uA diode, 1.25 uA/sq for low Vdsat in every mirror
xbd     nbias nbias vss   vss  sky130_fd_pr__nfet_01v8_lvt  w=16  l=1  ad=4.64  as=4.64  pd=33.16 ps=33.16

* pair tail, 40 uA
xtail   tail  nbias vss   vss  sky130_fd_pr__nfet_01v8_lvt  w=32  l=1  ad=9.28  as=9.28  pd=65.16 ps=65.16

* CMFB tails, 10 uA each, 4 % wide to balance the pair at the loads' Vds
xctp    csp   nbias vss   vss  sky130_fd_pr__nfet_01v8_lvt  w=8.3 l=1  ad=2.41  as=2.41  pd=17.76 ps=17.76
xctr    csr   nbias vss   vss  sky130_fd_pr__nfet_01v8_lvt  w=8.3 l=1  ad=2.41  as=2.41  pd=17.76 ps=17.76

* output sinks, 80 uA each
xsinkp  outp  nbias vss   vss  sky130_fd_pr__nfet_01v8_lvt  w=64  l=1  ad=18.56 as=18.56 pd=129.16 ps=129.16
xsinkn  outn  nbias vss   vss  sky130_fd_pr__nfet_01v8_lvt  w=64  l=1  ad=18.56 as=18.56 pd=129.16 ps=129.16

* ----------------------------------------------------------------------------
* OTA first stage
* ----------------------------------------------------------------------------

* input pair, weak inversion at 20 uA, gm/Id about 23
xinp    ap    vgp2  tail  vss  sky130_fd_pr__nfet_01v8_lvt  w=28  l=0.35  ad=8.12  as=8.12  pd=57.16 ps=57.16
xinn    an    vgn2  tail  vss  sky130_fd_pr__nfet_01v8_lvt  w=28  l=0.35  ad=8.12  as=8.12  pd=57.16 ps=57.16

* loads, 20 uA from pb, small gate area for a fast pb node
xldp    ap    pb    vdd   vdd  sky130_fd_pr__pfet_01v8_lvt  w=4   l=0.5  ad=1.16  as=1.16  pd=9.16  ps=9.16
xldn    an    pb    vdd   vdd  sky130_fd_pr__pfet_01v8_lvt  w=4   l=0.5  ad=1.16  as=1.16  pd=9.16  ps=9.16

* ----------------------------------------------------------------------------
* OTA second stage
* ----------------------------------------------------------------------------

* drivers, 95 uA, regular Vt to hold ap low enough for the loads at ff
xdrvp   outp  ap    vdd   vdd  sky130_fd_pr__pfet_01v8      w=40  l=0.25  ad=11.6  as=11.6  pd=81.16 ps=81.16
xdrvn   outn  an    vdd   vdd  sky130_fd_pr__pfet_01v8      w=40  l=0.25  ad=11.6  as=11.6  pd=81.16 ps=81.16

* Miller compensation, 0.19p with 2k to move the zero to the left half-plane
xrcp    ap    mp    vss  sky130_fd_pr__res_high_po_0p35  l=1.0
xrcn    an    mn    vss  sky130_fd_pr__res_high_po_0p35  l=1.0
xccp    mp    outp       sky130_fd_pr__cap_mim_m3_1      w=9.7 l=9.7
xccn    mn    outn       sky130_fd_pr__cap_mim_m3_1      w=9.7 l=9.7

* ----------------------------------------------------------------------------
* Common-mode feedback
* ----------------------------------------------------------------------------

* output sense, 100k each with feedforward caps
xrsp    outp  cm    vss  sky130_fd_pr__res_high_po_0p35  l=99.5
xrsn    outn  cm    vss  sky130_fd_pr__res_high_po_0p35  l=99.5
xcsp    outp  cm         sky130_fd_pr__cap_mim_m3_1      w=5  l=5
xcsn    outn  cm         sky130_fd_pr__cap_mim_m3_1      w=5  l=5

* Error pair in weak inversion for tail headroom, degenerated by a resistor
* that carries no DC, which halves the loop gain for margin.
xcmp    pb    cm    csp   vss  sky130_fd_pr__nfet_01v8_lvt  w=12  l=0.35  ad=3.48  as=3.48  pd=25.16 ps=25.16
xcmr    pr    vcmo  csr   vss  sky130_fd_pr__nfet_01v8_lvt  w=12  l=0.35  ad=3.48  as=3.48  pd=25.16 ps=25.16
xrdeg   csp   csr   vss  sky130_fd_pr__res_high_po_0p35  l=9.1

* diodes, half the load width
xcdp    pb    pb    vdd   vdd  sky130_fd_pr__pfet_01v8_lvt  w=2   l=0.5  ad=0.58  as=0.58  pd=5.16  ps=5.16
xcdr    pr    pr    vdd   vdd  sky130_fd_pr__pfet_01v8_lvt  w=2   l=0.5  ad=0.58  as=0.58  pd=5.16  ps=5.16

* ----------------------------------------------------------------------------
* Wire loads
* ----------------------------------------------------------------------------

cw_vgp2   vgp2   vss  10f
cw_vgn2   vgn2   vss  10f
cw_zp     zp     vss  10f
cw_zn     zn     vss  10f
cw_tail   tail   vss  5f
cw_ap     ap     vss  5f
cw_an     an     vss  5f
cw_mp     mp     vss  2f
cw_mn     mn     vss  2f
cw_outp   outp   vss  20f
cw_outn   outn   vss  20f
cw_cm     cm     vss  5f
cw_csp    csp    vss  3f
cw_csr    csr    vss  3f
cw_pb     pb     vss  10f
cw_pr     pr     vss  3f
cw_ibias  ibias  vss  10f
cw_nbias  nbias  vss  5f
cw_runb   runb   vss  5f
cw_b0p    b0p    vss  1f
cw_b1p    b1p    vss  1f
cw_b2p    b2p    vss  1f
cw_b3p    b3p    vss  2f
cw_b0n    b0n    vss  1f
cw_b1n    b1n    vss  1f
cw_b2n    b2n    vss  1f
cw_b3n    b3n    vss  2f

.ends tatchop_int2
