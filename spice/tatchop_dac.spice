* ----------------------------------------------------------------------------
* tatchop_dac.spice      Three-element NRZ resistor feedback DAC
* ----------------------------------------------------------------------------
* Junction geometry of every MOSFET, single finger:
* ad = as = 0.29*w, pd = ps = 2*(w + 0.58)

.subckt tatchop_dac d0 d1 d2 db0 db1 db2 vgp vgn vrefp vrefn pda vdd vss

* ----------------------------------------------------------------------------
* Power-down inverter
* ----------------------------------------------------------------------------
* minimum size, static
Xpdn  pdab pda vss vss  sky130_fd_pr__nfet_01v8 w=1   l=0.15 ad=0.29 as=0.29 pd=3.16 ps=3.16
Xpdp  pdab pda vdd vdd  sky130_fd_pr__pfet_01v8 w=2   l=0.15 ad=0.58 as=0.58 pd=5.16 ps=5.16

* ----------------------------------------------------------------------------
* Switch drivers
* ----------------------------------------------------------------------------
* Each select is a NAND with pdab, a small inverter into the NMOS gates and
* a 12/36 inverter into the 300 um PMOS gates. The d and db paths are
* identical, so the rising and falling edges of an element match.

* element 0
Xa0n1 x0  d0   a0 vss   sky130_fd_pr__nfet_01v8 w=2   l=0.15 ad=0.58 as=0.58 pd=5.16 ps=5.16
Xa0n2 a0  pdab vss vss  sky130_fd_pr__nfet_01v8 w=2   l=0.15 ad=0.58 as=0.58 pd=5.16 ps=5.16
Xa0p1 x0  d0   vdd vdd  sky130_fd_pr__pfet_01v8 w=2   l=0.15 ad=0.58 as=0.58 pd=5.16 ps=5.16
Xa0p2 x0  pdab vdd vdd  sky130_fd_pr__pfet_01v8 w=2   l=0.15 ad=0.58 as=0.58 pd=5.16 ps=5.16
Xb0n  s0  x0   vss vss  sky130_fd_pr__nfet_01v8 w=4   l=0.15 ad=1.16 as=1.16 pd=9.16 ps=9.16
Xb0p  s0  x0   vdd vdd  sky130_fd_pr__pfet_01v8 w=8   l=0.15 ad=2.32 as=2.32 pd=17.16 ps=17.16
Xc0n1 y0  db0  c0 vss   sky130_fd_pr__nfet_01v8 w=2   l=0.15 ad=0.58 as=0.58 pd=5.16 ps=5.16
Xc0n2 c0  pdab vss vss  sky130_fd_pr__nfet_01v8 w=2   l=0.15 ad=0.58 as=0.58 pd=5.16 ps=5.16
Xc0p1 y0  db0  vdd vdd  sky130_fd_pr__pfet_01v8 w=2   l=0.15 ad=0.58 as=0.58 pd=5.16 ps=5.16
Xc0p2 y0  pdab vdd vdd  sky130_fd_pr__pfet_01v8 w=2   l=0.15 ad=0.58 as=0.58 pd=5.16 ps=5.16
Xe0n  t0  y0   vss vss  sky130_fd_pr__nfet_01v8 w=4   l=0.15 ad=1.16 as=1.16 pd=9.16 ps=9.16
Xe0p  t0  y0   vdd vdd  sky130_fd_pr__pfet_01v8 w=8   l=0.15 ad=2.32 as=2.32 pd=17.16 ps=17.16
Xf0n  sb0 s0  vss vss  sky130_fd_pr__nfet_01v8 w=12  l=0.15 ad=3.48 as=3.48 pd=25.16 ps=25.16
Xf0p  sb0 s0  vdd vdd  sky130_fd_pr__pfet_01v8 w=36  l=0.15 ad=10.44 as=10.44 pd=73.16 ps=73.16
Xg0n  tb0 t0  vss vss  sky130_fd_pr__nfet_01v8 w=12  l=0.15 ad=3.48 as=3.48 pd=25.16 ps=25.16
Xg0p  tb0 t0  vdd vdd  sky130_fd_pr__pfet_01v8 w=36  l=0.15 ad=10.44 as=10.44 pd=73.16 ps=73.16

* element 1
Xa1n1 x1  d1   a1 vss   sky130_fd_pr__nfet_01v8 w=2   l=0.15 ad=0.58 as=0.58 pd=5.16 ps=5.16
Xa1n2 a1  pdab vss vss  sky130_fd_pr__nfet_01v8 w=2   l=0.15 ad=0.58 as=0.58 pd=5.16 ps=5.16
Xa1p1 x1  d1   vdd vdd  sky130_fd_pr__pfet_01v8 w=2   l=0.15 ad=0.58 as=0.58 pd=5.16 ps=5.16
Xa1p2 x1  pdab vdd vdd  sky130_fd_pr__pfet_01v8 w=2   l=0.15 ad=0.58 as=0.58 pd=5.16 ps=5.16
Xb1n  s1  x1   vss vss  sky130_fd_pr__nfet_01v8 w=4   l=0.15 ad=1.16 as=1.16 pd=9.16 ps=9.16
Xb1p  s1  x1   vdd vdd  sky130_fd_pr__pfet_01v8 w=8   l=0.15 ad=2.32 as=2.32 pd=17.16 ps=17.16
Xc1n1 y1  db1  c1 vss   sky130_fd_pr__nfet_01v8 w=2   l=0.15 ad=0.58 as=0.58 pd=5.16 ps=5.16
Xc1n2 c1  pdab vss vss  sky130_fd_pr__nfet_01v8 w=2   l=0.15 ad=0.58 as=0.58 pd=5.16 ps=5.16
Xc1p1 y1  db1  vdd vdd  sky130_fd_pr__pfet_01v8 w=2   l=0.15 ad=0.58 as=0.58 pd=5.16 ps=5.16
Xc1p2 y1  pdab vdd vdd  sky130_fd_pr__pfet_01v8 w=2   l=0.15 ad=0.58 as=0.58 pd=5.16 ps=5.16
Xe1n  t1  y1   vss vss  sky130_fd_pr__nfet_01v8 w=4   l=0.15 ad=1.16 as=1.16 pd=9.16 ps=9.16
Xe1p  t1  y1   vdd vdd  sky130_fd_pr__pfet_01v8 w=8   l=0.15 ad=2.32 as=2.32 pd=17.16 ps=17.16
Xf1n  sb1 s1  vss vss  sky130_fd_pr__nfet_01v8 w=12  l=0.15 ad=3.48 as=3.48 pd=25.16 ps=25.16
Xf1p  sb1 s1  vdd vdd  sky130_fd_pr__pfet_01v8 w=36  l=0.15 ad=10.44 as=10.44 pd=73.16 ps=73.16
Xg1n  tb1 t1  vss vss  sky130_fd_pr__nfet_01v8 w=12  l=0.15 ad=3.48 as=3.48 pd=25.16 ps=25.16
Xg1p  tb1 t1  vdd vdd  sky130_fd_pr__pfet_01v8 w=36  l=0.15 ad=10.44 as=10.44 pd=73.16 ps=73.16

* element 2
Xa2n1 x2  d2   a2 vss   sky130_fd_pr__nfet_01v8 w=2   l=0.15 ad=0.58 as=0.58 pd=5.16 ps=5.16
Xa2n2 a2  pdab vss vss  sky130_fd_pr__nfet_01v8 w=2   l=0.15 ad=0.58 as=0.58 pd=5.16 ps=5.16
Xa2p1 x2  d2   vdd vdd  sky130_fd_pr__pfet_01v8 w=2   l=0.15 ad=0.58 as=0.58 pd=5.16 ps=5.16
Xa2p2 x2  pdab vdd vdd  sky130_fd_pr__pfet_01v8 w=2   l=0.15 ad=0.58 as=0.58 pd=5.16 ps=5.16
Xb2n  s2  x2   vss vss  sky130_fd_pr__nfet_01v8 w=4   l=0.15 ad=1.16 as=1.16 pd=9.16 ps=9.16
Xb2p  s2  x2   vdd vdd  sky130_fd_pr__pfet_01v8 w=8   l=0.15 ad=2.32 as=2.32 pd=17.16 ps=17.16
Xc2n1 y2  db2  c2 vss   sky130_fd_pr__nfet_01v8 w=2   l=0.15 ad=0.58 as=0.58 pd=5.16 ps=5.16
Xc2n2 c2  pdab vss vss  sky130_fd_pr__nfet_01v8 w=2   l=0.15 ad=0.58 as=0.58 pd=5.16 ps=5.16
Xc2p1 y2  db2  vdd vdd  sky130_fd_pr__pfet_01v8 w=2   l=0.15 ad=0.58 as=0.58 pd=5.16 ps=5.16
Xc2p2 y2  pdab vdd vdd  sky130_fd_pr__pfet_01v8 w=2   l=0.15 ad=0.58 as=0.58 pd=5.16 ps=5.16
Xe2n  t2  y2   vss vss  sky130_fd_pr__nfet_01v8 w=4   l=0.15 ad=1.16 as=1.16 pd=9.16 ps=9.16
Xe2p  t2  y2   vdd vdd  sky130_fd_pr__pfet_01v8 w=8   l=0.15 ad=2.32 as=2.32 pd=17.16 ps=17.16
Xf2n  sb2 s2  vss vss  sky130_fd_pr__nfet_01v8 w=12  l=0.15 ad=3.48 as=3.48 pd=25.16 ps=25.16
Xf2p  sb2 s2  vdd vdd  sky130_fd_pr__pfet_01v8 w=36  l=0.15 ad=10.44 as=10.44 pd=73.16 ps=73.16
Xg2n  tb2 t2  vss vss  sky130_fd_pr__nfet_01v8 w=12  l=0.15 ad=3.48 as=3.48 pd=25.16 ps=25.16
Xg2p  tb2 t2  vdd vdd  sky130_fd_pr__pfet_01v8 w=36  l=0.15 ad=10.44 as=10.44 pd=73.16 ps=73.16

* ----------------------------------------------------------------------------
* Reference switches
* ----------------------------------------------------------------------------
* The vrefp switch is a 300 um low-Vt PMOS in its own well tied to vrefp,
* because its gate drive is only 1.0 V at any supply and the NMOS beside it
* is nearly off at ss. The vrefn switches are NMOS with full gate drive.
* Ron stays under 37 ohm at every corner. With d high the p side goes to
* vrefn and the n side to vrefp.

* element 0
Xk0pn up0 s0  vrefn vss  sky130_fd_pr__nfet_01v8 w=30  l=0.15 ad=8.7  as=8.7  pd=61.16  ps=61.16
Xk0nn un0 s0  vrefp vss  sky130_fd_pr__nfet_01v8 w=10  l=0.15 ad=2.9  as=2.9  pd=21.16  ps=21.16
Xk0np un0 sb0 vrefp vrefp sky130_fd_pr__pfet_01v8_lvt w=300 l=0.35 ad=87 as=87 pd=601.16 ps=601.16
Xm0pn up0 t0  vrefp vss  sky130_fd_pr__nfet_01v8 w=10  l=0.15 ad=2.9  as=2.9  pd=21.16  ps=21.16
Xm0pp up0 tb0 vrefp vrefp sky130_fd_pr__pfet_01v8_lvt w=300 l=0.35 ad=87 as=87 pd=601.16 ps=601.16
Xm0nn un0 t0  vrefn vss  sky130_fd_pr__nfet_01v8 w=30  l=0.15 ad=8.7  as=8.7  pd=61.16  ps=61.16

* element 1
Xk1pn up1 s1  vrefn vss  sky130_fd_pr__nfet_01v8 w=30  l=0.15 ad=8.7  as=8.7  pd=61.16  ps=61.16
Xk1nn un1 s1  vrefp vss  sky130_fd_pr__nfet_01v8 w=10  l=0.15 ad=2.9  as=2.9  pd=21.16  ps=21.16
Xk1np un1 sb1 vrefp vrefp sky130_fd_pr__pfet_01v8_lvt w=300 l=0.35 ad=87 as=87 pd=601.16 ps=601.16
Xm1pn up1 t1  vrefp vss  sky130_fd_pr__nfet_01v8 w=10  l=0.15 ad=2.9  as=2.9  pd=21.16  ps=21.16
Xm1pp up1 tb1 vrefp vrefp sky130_fd_pr__pfet_01v8_lvt w=300 l=0.35 ad=87 as=87 pd=601.16 ps=601.16
Xm1nn un1 t1  vrefn vss  sky130_fd_pr__nfet_01v8 w=30  l=0.15 ad=8.7  as=8.7  pd=61.16  ps=61.16

* element 2
Xk2pn up2 s2  vrefn vss  sky130_fd_pr__nfet_01v8 w=30  l=0.15 ad=8.7  as=8.7  pd=61.16  ps=61.16
Xk2nn un2 s2  vrefp vss  sky130_fd_pr__nfet_01v8 w=10  l=0.15 ad=2.9  as=2.9  pd=21.16  ps=21.16
Xk2np un2 sb2 vrefp vrefp sky130_fd_pr__pfet_01v8_lvt w=300 l=0.35 ad=87 as=87 pd=601.16 ps=601.16
Xm2pn up2 t2  vrefp vss  sky130_fd_pr__nfet_01v8 w=10  l=0.15 ad=2.9  as=2.9  pd=21.16  ps=21.16
Xm2pp up2 tb2 vrefp vrefp sky130_fd_pr__pfet_01v8_lvt w=300 l=0.35 ad=87 as=87 pd=601.16 ps=601.16
Xm2nn un2 t2  vrefn vss  sky130_fd_pr__nfet_01v8 w=30  l=0.15 ad=8.7  as=8.7  pd=61.16  ps=61.16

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
Cw_pdab pdab vss 10f
Cw_x0   x0   vss 5f
Cw_y0   y0   vss 5f
Cw_sb0  sb0  vss 10f
Cw_s0   s0   vss 10f
Cw_tb0  tb0  vss 10f
Cw_t0   t0   vss 10f
Cw_x1   x1   vss 5f
Cw_y1   y1   vss 5f
Cw_sb1  sb1  vss 10f
Cw_s1   s1   vss 10f
Cw_tb1  tb1  vss 10f
Cw_t1   t1   vss 10f
Cw_x2   x2   vss 5f
Cw_y2   y2   vss 5f
Cw_sb2  sb2  vss 10f
Cw_s2   s2   vss 10f
Cw_tb2  tb2  vss 10f
Cw_t2   t2   vss 10f
Cw_up0  up0  vss 5f
Cw_un0  un0  vss 5f
Cw_up1  up1  vss 5f
Cw_un1  un1  vss 5f
Cw_up2  up2  vss 5f
Cw_un2  un2  vss 5f

.ends tatchop_dac
