* ----------------------------------------------------------------------------
* tatchop_dac.spice      Three-element NRZ resistor feedback DAC
* ----------------------------------------------------------------------------
* Junction geometry of every MOSFET, single finger:
* ad = as = 0.29*w, pd = ps = 2*(w + 0.58)

.subckt tatchop_dac d0 d1 d2 db0 db1 db2 vgp vgn vrefp vrefn pda vdd vss

* ----------------------------------------------------------------------------
* Switch drivers
* ----------------------------------------------------------------------------
* Each element has two NOR3 gates cross-coupled as in the chopper phases of
* int1. A NOR output drives one vrefn NMOS directly and, through a 12/36
* inverter, the vrefp PMOS of the other side. A NOR rises only after the
* other NOR has fallen, so a side's vrefn NMOS turns on after the other
* half has let go. The feedback PMOS is high-Vt, so it waits until the
* other NOR is well down, by which time the 36 um PMOS has turned the vrefp
* switch off. The d and db halves are identical, so the two element edges
* match.

* pda forces every NOR low, which opens all twelve switches. The pda PMOS
* at the top of each stack is left off with the full supply across it, so
* it is drawn 0.18 um long. At L = 0.15 the kit's pfet_01v8 leaks about
* 50 nA/um at ff, 85 C.

* element 0
Xa0n1 np0   db0   vss   vss   sky130_fd_pr__nfet_01v8     w=2    l=0.15 ad=0.58   as=0.58   pd=5.16   ps=5.16
Xa0n2 np0   nn0   vss   vss   sky130_fd_pr__nfet_01v8     w=0.5  l=0.15 ad=0.145  as=0.145  pd=2.16   ps=2.16
Xa0n3 np0   pda   vss   vss   sky130_fd_pr__nfet_01v8     w=0.5  l=0.15 ad=0.145  as=0.145  pd=2.16   ps=2.16
Xa0p1 xa0   pda   vdd   vdd   sky130_fd_pr__pfet_01v8     w=10   l=0.18 ad=2.9    as=2.9    pd=21.16  ps=21.16
Xa0p2 ya0   nn0   xa0   vdd   sky130_fd_pr__pfet_01v8_hvt w=10   l=0.15 ad=2.9    as=2.9    pd=21.16  ps=21.16
Xa0p3 np0   db0   ya0   vdd   sky130_fd_pr__pfet_01v8     w=10   l=0.15 ad=2.9    as=2.9    pd=21.16  ps=21.16
Xa0n4 pn0   np0   vss   vss   sky130_fd_pr__nfet_01v8     w=12   l=0.15 ad=3.48   as=3.48   pd=25.16  ps=25.16
Xa0p4 pn0   np0   vdd   vdd   sky130_fd_pr__pfet_01v8     w=36   l=0.15 ad=10.44  as=10.44  pd=73.16  ps=73.16
Xb0n1 nn0   d0    vss   vss   sky130_fd_pr__nfet_01v8     w=2    l=0.15 ad=0.58   as=0.58   pd=5.16   ps=5.16
Xb0n2 nn0   np0   vss   vss   sky130_fd_pr__nfet_01v8     w=0.5  l=0.15 ad=0.145  as=0.145  pd=2.16   ps=2.16
Xb0n3 nn0   pda   vss   vss   sky130_fd_pr__nfet_01v8     w=0.5  l=0.15 ad=0.145  as=0.145  pd=2.16   ps=2.16
Xb0p1 xb0   pda   vdd   vdd   sky130_fd_pr__pfet_01v8     w=10   l=0.18 ad=2.9    as=2.9    pd=21.16  ps=21.16
Xb0p2 yb0   np0   xb0   vdd   sky130_fd_pr__pfet_01v8_hvt w=10   l=0.15 ad=2.9    as=2.9    pd=21.16  ps=21.16
Xb0p3 nn0   d0    yb0   vdd   sky130_fd_pr__pfet_01v8     w=10   l=0.15 ad=2.9    as=2.9    pd=21.16  ps=21.16
Xb0n4 pp0   nn0   vss   vss   sky130_fd_pr__nfet_01v8     w=12   l=0.15 ad=3.48   as=3.48   pd=25.16  ps=25.16
Xb0p4 pp0   nn0   vdd   vdd   sky130_fd_pr__pfet_01v8     w=36   l=0.15 ad=10.44  as=10.44  pd=73.16  ps=73.16

* element 1
Xa1n1 np1   db1   vss   vss   sky130_fd_pr__nfet_01v8     w=2    l=0.15 ad=0.58   as=0.58   pd=5.16   ps=5.16
Xa1n2 np1   nn1   vss   vss   sky130_fd_pr__nfet_01v8     w=0.5  l=0.15 ad=0.145  as=0.145  pd=2.16   ps=2.16
Xa1n3 np1   pda   vss   vss   sky130_fd_pr__nfet_01v8     w=0.5  l=0.15 ad=0.145  as=0.145  pd=2.16   ps=2.16
Xa1p1 xa1   pda   vdd   vdd   sky130_fd_pr__pfet_01v8     w=10   l=0.18 ad=2.9    as=2.9    pd=21.16  ps=21.16
Xa1p2 ya1   nn1   xa1   vdd   sky130_fd_pr__pfet_01v8_hvt w=10   l=0.15 ad=2.9    as=2.9    pd=21.16  ps=21.16
Xa1p3 np1   db1   ya1   vdd   sky130_fd_pr__pfet_01v8     w=10   l=0.15 ad=2.9    as=2.9    pd=21.16  ps=21.16
Xa1n4 pn1   np1   vss   vss   sky130_fd_pr__nfet_01v8     w=12   l=0.15 ad=3.48   as=3.48   pd=25.16  ps=25.16
Xa1p4 pn1   np1   vdd   vdd   sky130_fd_pr__pfet_01v8     w=36   l=0.15 ad=10.44  as=10.44  pd=73.16  ps=73.16
Xb1n1 nn1   d1    vss   vss   sky130_fd_pr__nfet_01v8     w=2    l=0.15 ad=0.58   as=0.58   pd=5.16   ps=5.16
Xb1n2 nn1   np1   vss   vss   sky130_fd_pr__nfet_01v8     w=0.5  l=0.15 ad=0.145  as=0.145  pd=2.16   ps=2.16
Xb1n3 nn1   pda   vss   vss   sky130_fd_pr__nfet_01v8     w=0.5  l=0.15 ad=0.145  as=0.145  pd=2.16   ps=2.16
Xb1p1 xb1   pda   vdd   vdd   sky130_fd_pr__pfet_01v8     w=10   l=0.18 ad=2.9    as=2.9    pd=21.16  ps=21.16
Xb1p2 yb1   np1   xb1   vdd   sky130_fd_pr__pfet_01v8_hvt w=10   l=0.15 ad=2.9    as=2.9    pd=21.16  ps=21.16
Xb1p3 nn1   d1    yb1   vdd   sky130_fd_pr__pfet_01v8     w=10   l=0.15 ad=2.9    as=2.9    pd=21.16  ps=21.16
Xb1n4 pp1   nn1   vss   vss   sky130_fd_pr__nfet_01v8     w=12   l=0.15 ad=3.48   as=3.48   pd=25.16  ps=25.16
Xb1p4 pp1   nn1   vdd   vdd   sky130_fd_pr__pfet_01v8     w=36   l=0.15 ad=10.44  as=10.44  pd=73.16  ps=73.16

* element 2
Xa2n1 np2   db2   vss   vss   sky130_fd_pr__nfet_01v8     w=2    l=0.15 ad=0.58   as=0.58   pd=5.16   ps=5.16
Xa2n2 np2   nn2   vss   vss   sky130_fd_pr__nfet_01v8     w=0.5  l=0.15 ad=0.145  as=0.145  pd=2.16   ps=2.16
Xa2n3 np2   pda   vss   vss   sky130_fd_pr__nfet_01v8     w=0.5  l=0.15 ad=0.145  as=0.145  pd=2.16   ps=2.16
Xa2p1 xa2   pda   vdd   vdd   sky130_fd_pr__pfet_01v8     w=10   l=0.18 ad=2.9    as=2.9    pd=21.16  ps=21.16
Xa2p2 ya2   nn2   xa2   vdd   sky130_fd_pr__pfet_01v8_hvt w=10   l=0.15 ad=2.9    as=2.9    pd=21.16  ps=21.16
Xa2p3 np2   db2   ya2   vdd   sky130_fd_pr__pfet_01v8     w=10   l=0.15 ad=2.9    as=2.9    pd=21.16  ps=21.16
Xa2n4 pn2   np2   vss   vss   sky130_fd_pr__nfet_01v8     w=12   l=0.15 ad=3.48   as=3.48   pd=25.16  ps=25.16
Xa2p4 pn2   np2   vdd   vdd   sky130_fd_pr__pfet_01v8     w=36   l=0.15 ad=10.44  as=10.44  pd=73.16  ps=73.16
Xb2n1 nn2   d2    vss   vss   sky130_fd_pr__nfet_01v8     w=2    l=0.15 ad=0.58   as=0.58   pd=5.16   ps=5.16
Xb2n2 nn2   np2   vss   vss   sky130_fd_pr__nfet_01v8     w=0.5  l=0.15 ad=0.145  as=0.145  pd=2.16   ps=2.16
Xb2n3 nn2   pda   vss   vss   sky130_fd_pr__nfet_01v8     w=0.5  l=0.15 ad=0.145  as=0.145  pd=2.16   ps=2.16
Xb2p1 xb2   pda   vdd   vdd   sky130_fd_pr__pfet_01v8     w=10   l=0.18 ad=2.9    as=2.9    pd=21.16  ps=21.16
Xb2p2 yb2   np2   xb2   vdd   sky130_fd_pr__pfet_01v8_hvt w=10   l=0.15 ad=2.9    as=2.9    pd=21.16  ps=21.16
Xb2p3 nn2   d2    yb2   vdd   sky130_fd_pr__pfet_01v8     w=10   l=0.15 ad=2.9    as=2.9    pd=21.16  ps=21.16
Xb2n4 pp2   nn2   vss   vss   sky130_fd_pr__nfet_01v8     w=12   l=0.15 ad=3.48   as=3.48   pd=25.16  ps=25.16
Xb2p4 pp2   nn2   vdd   vdd   sky130_fd_pr__pfet_01v8     w=36   l=0.15 ad=10.44  as=10.44  pd=73.16  ps=73.16

* ----------------------------------------------------------------------------
* Reference switches
* ----------------------------------------------------------------------------
* The vrefp switches are 300 um low-Vt PMOS in wells tied to vrefp, with
* 1.0 V of gate drive at any supply. Off, their gates sit at vdd. The vrefn
* switches are NMOS with full gate drive. With d high the p side goes to
* vrefn and the n side to vrefp.

* element 0
Xk0n  up0   np0   vrefn vss   sky130_fd_pr__nfet_01v8     w=30   l=0.15 ad=8.7    as=8.7    pd=61.16  ps=61.16
Xk0p  un0   pn0   vrefp vrefp sky130_fd_pr__pfet_01v8_lvt w=300  l=0.35 ad=87     as=87     pd=601.16 ps=601.16
Xm0n  un0   nn0   vrefn vss   sky130_fd_pr__nfet_01v8     w=30   l=0.15 ad=8.7    as=8.7    pd=61.16  ps=61.16
Xm0p  up0   pp0   vrefp vrefp sky130_fd_pr__pfet_01v8_lvt w=300  l=0.35 ad=87     as=87     pd=601.16 ps=601.16

* element 1
Xk1n  up1   np1   vrefn vss   sky130_fd_pr__nfet_01v8     w=30   l=0.15 ad=8.7    as=8.7    pd=61.16  ps=61.16
Xk1p  un1   pn1   vrefp vrefp sky130_fd_pr__pfet_01v8_lvt w=300  l=0.35 ad=87     as=87     pd=601.16 ps=601.16
Xm1n  un1   nn1   vrefn vss   sky130_fd_pr__nfet_01v8     w=30   l=0.15 ad=8.7    as=8.7    pd=61.16  ps=61.16
Xm1p  up1   pp1   vrefp vrefp sky130_fd_pr__pfet_01v8_lvt w=300  l=0.35 ad=87     as=87     pd=601.16 ps=601.16

* element 2
Xk2n  up2   np2   vrefn vss   sky130_fd_pr__nfet_01v8     w=30   l=0.15 ad=8.7    as=8.7    pd=61.16  ps=61.16
Xk2p  un2   pn2   vrefp vrefp sky130_fd_pr__pfet_01v8_lvt w=300  l=0.35 ad=87     as=87     pd=601.16 ps=601.16
Xm2n  un2   nn2   vrefn vss   sky130_fd_pr__nfet_01v8     w=30   l=0.15 ad=8.7    as=8.7    pd=61.16  ps=61.16
Xm2p  up2   pp2   vrefp vrefp sky130_fd_pr__pfet_01v8_lvt w=300  l=0.35 ad=87     as=87     pd=601.16 ps=601.16

* ----------------------------------------------------------------------------
* Unit resistors
* ----------------------------------------------------------------------------
* one 5.73 um strip each, 15 kohm with both heads
Xr0p vgp up0 vss  sky130_fd_pr__res_high_po_5p73 l=263.3
Xr0n vgn un0 vss  sky130_fd_pr__res_high_po_5p73 l=263.3
Xr1p vgp up1 vss  sky130_fd_pr__res_high_po_5p73 l=263.3
Xr1n vgn un1 vss  sky130_fd_pr__res_high_po_5p73 l=263.3
Xr2p vgp up2 vss  sky130_fd_pr__res_high_po_5p73 l=263.3
Xr2n vgn un2 vss  sky130_fd_pr__res_high_po_5p73 l=263.3

* ----------------------------------------------------------------------------
* Wire loads
* ----------------------------------------------------------------------------
Cw_np0   np0   vss 10f
Cw_nn0   nn0   vss 10f
Cw_pn0   pn0   vss 10f
Cw_pp0   pp0   vss 10f
Cw_xa0   xa0   vss 1f
Cw_ya0   ya0   vss 1f
Cw_xb0   xb0   vss 1f
Cw_yb0   yb0   vss 1f
Cw_up0   up0   vss 5f
Cw_un0   un0   vss 5f
Cw_np1   np1   vss 10f
Cw_nn1   nn1   vss 10f
Cw_pn1   pn1   vss 10f
Cw_pp1   pp1   vss 10f
Cw_xa1   xa1   vss 1f
Cw_ya1   ya1   vss 1f
Cw_xb1   xb1   vss 1f
Cw_yb1   yb1   vss 1f
Cw_up1   up1   vss 5f
Cw_un1   un1   vss 5f
Cw_np2   np2   vss 10f
Cw_nn2   nn2   vss 10f
Cw_pn2   pn2   vss 10f
Cw_pp2   pp2   vss 10f
Cw_xa2   xa2   vss 1f
Cw_ya2   ya2   vss 1f
Cw_xb2   xb2   vss 1f
Cw_yb2   yb2   vss 1f
Cw_up2   up2   vss 5f
Cw_un2   un2   vss 5f

.ends tatchop_dac
