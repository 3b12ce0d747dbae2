* ----------------------------------------------------------------------------
* tatchop_quant.spice    Four-level quantizer with retiming flip-flops
* ----------------------------------------------------------------------------
* Junction geometry of every MOSFET, single finger:
* ad = as = 0.29*w, pd = ps = 2*(w + 0.58)

.subckt tatchop_quant inp inn clkq clkr vrefp vrefn pda d0 d1 d2 db0 db1 db2 vdd vss

* ----------------------------------------------------------------------------
* Threshold ladder
* ----------------------------------------------------------------------------
* Segments of 23, 7, 7 and 23 parts of about 4 kohm put the outer taps
* 14/60 of the reference apart. The bottom switch is wide so its Ron
* costs under 0.3 % of the tap spacing. Its gate driver pulls up through
* a high-Vt device, which leaks little while pda holds the ladder off.
Xl1     vrefp thi   vss   sky130_fd_pr__res_high_po_5p73 l=25.79
Xl2     thi   tmid  vss   sky130_fd_pr__res_high_po_5p73 l=6.954
Xl3     tmid  tlo   vss   sky130_fd_pr__res_high_po_5p73 l=6.954
Xl4     tlo   lbot  vss   sky130_fd_pr__res_high_po_5p73 l=25.79
Xlsw    lbot  pdab  vrefn vss  sky130_fd_pr__nfet_01v8     w=80   l=0.15 ad=23.2  as=23.2  pd=161.16 ps=161.16
Xpdn    pdab  pda   vss   vss  sky130_fd_pr__nfet_01v8     w=0.5  l=0.15 ad=0.145 as=0.145 pd=2.16  ps=2.16
Xpdp    pdab  pda   vdd   vdd  sky130_fd_pr__pfet_01v8_hvt w=1    l=0.15 ad=0.29  as=0.29  pd=3.16  ps=3.16

* tap decoupling, 200 fF each against kickback
Xcthi   thi   vss   sky130_fd_pr__cap_mim_m3_1 w=10 l=10
Xctmid  tmid  vss   sky130_fd_pr__cap_mim_m3_1 w=10 l=10
Xctlo   tlo   vss   sky130_fd_pr__cap_mim_m3_1 w=10 l=10

* ----------------------------------------------------------------------------
* Input averaging
* ----------------------------------------------------------------------------
* Each comparator input is the mean of one int2 output and one tap, from
* a pair of 50 kohm strips. The narrow strips keep the parasitic load low,
* for a time constant of about 0.2 ns while the comparator resets and
* 0.5 ns while it evaluates.

* comparator 0
Xr0ai   inp   a0    vss   sky130_fd_pr__res_high_po_0p35 l=49.2
Xr0at   thi   a0    vss   sky130_fd_pr__res_high_po_0p35 l=49.2
Xr0bi   inn   b0    vss   sky130_fd_pr__res_high_po_0p35 l=49.2
Xr0bt   tlo   b0    vss   sky130_fd_pr__res_high_po_0p35 l=49.2

* comparator 1
Xr1ai   inp   a1    vss   sky130_fd_pr__res_high_po_0p35 l=49.2
Xr1at   tmid  a1    vss   sky130_fd_pr__res_high_po_0p35 l=49.2
Xr1bi   inn   b1    vss   sky130_fd_pr__res_high_po_0p35 l=49.2
Xr1bt   tmid  b1    vss   sky130_fd_pr__res_high_po_0p35 l=49.2

* comparator 2
Xr2ai   inp   a2    vss   sky130_fd_pr__res_high_po_0p35 l=49.2
Xr2at   tlo   a2    vss   sky130_fd_pr__res_high_po_0p35 l=49.2
Xr2bi   inn   b2    vss   sky130_fd_pr__res_high_po_0p35 l=49.2
Xr2bt   thi   b2    vss   sky130_fd_pr__res_high_po_0p35 l=49.2

* ----------------------------------------------------------------------------
* StrongARM comparators
* ----------------------------------------------------------------------------
* Low-Vt PMOS input pairs, because the inputs sit near 0.66 V at ss where
* regular devices of either type barely conduct. A regular PMOS pair has
* half the Vt spread for its area, but it made no decision at all at ss.
* Every node is reset low while clkq is low. The clock inverters pull up
* through high-Vt devices, which only end the evaluation, to cut leakage
* while clkq rests high.

* comparator 0, local clock inverter and 16 um tail for speed at ss
Xk0cn   ck0   clkq  vss   vss  sky130_fd_pr__nfet_01v8     w=2    l=0.15 ad=0.58  as=0.58  pd=5.16  ps=5.16
Xk0cp   ck0   clkq  vdd   vdd  sky130_fd_pr__pfet_01v8_hvt w=4    l=0.15 ad=1.16  as=1.16  pd=9.16  ps=9.16
Xk0t    tl0   ck0   vdd   vdd  sky130_fd_pr__pfet_01v8     w=16   l=0.15 ad=4.64  as=4.64  pd=33.16 ps=33.16
* input pair, 5/0.35 as a compromise of offset and input load
Xk0ip   x0    a0    tl0   vdd  sky130_fd_pr__pfet_01v8_lvt w=5    l=0.35 ad=1.45  as=1.45  pd=11.16 ps=11.16
Xk0in   y0    b0    tl0   vdd  sky130_fd_pr__pfet_01v8_lvt w=5    l=0.35 ad=1.45  as=1.45  pd=11.16 ps=11.16
* cross-coupled latch and minimum reset switches
Xk0lp   on0   op0   x0    vdd  sky130_fd_pr__pfet_01v8     w=4    l=0.15 ad=1.16  as=1.16  pd=9.16  ps=9.16
Xk0ln   op0   on0   y0    vdd  sky130_fd_pr__pfet_01v8     w=4    l=0.15 ad=1.16  as=1.16  pd=9.16  ps=9.16
Xk0np   on0   op0   vss   vss  sky130_fd_pr__nfet_01v8     w=2    l=0.15 ad=0.58  as=0.58  pd=5.16  ps=5.16
Xk0nn   op0   on0   vss   vss  sky130_fd_pr__nfet_01v8     w=2    l=0.15 ad=0.58  as=0.58  pd=5.16  ps=5.16
Xk0rx   x0    ck0   vss   vss  sky130_fd_pr__nfet_01v8     w=0.5  l=0.15 ad=0.145 as=0.145 pd=2.16  ps=2.16
Xk0ry   y0    ck0   vss   vss  sky130_fd_pr__nfet_01v8     w=0.5  l=0.15 ad=0.145 as=0.145 pd=2.16  ps=2.16
Xk0rp   op0   ck0   vss   vss  sky130_fd_pr__nfet_01v8     w=0.5  l=0.15 ad=0.145 as=0.145 pd=2.16  ps=2.16
Xk0rn   on0   ck0   vss   vss  sky130_fd_pr__nfet_01v8     w=0.5  l=0.15 ad=0.145 as=0.145 pd=2.16  ps=2.16

* comparator 1, local clock inverter and 16 um tail for speed at ss
Xk1cn   ck1   clkq  vss   vss  sky130_fd_pr__nfet_01v8     w=2    l=0.15 ad=0.58  as=0.58  pd=5.16  ps=5.16
Xk1cp   ck1   clkq  vdd   vdd  sky130_fd_pr__pfet_01v8_hvt w=4    l=0.15 ad=1.16  as=1.16  pd=9.16  ps=9.16
Xk1t    tl1   ck1   vdd   vdd  sky130_fd_pr__pfet_01v8     w=16   l=0.15 ad=4.64  as=4.64  pd=33.16 ps=33.16
* input pair, 5/0.35 as a compromise of offset and input load
Xk1ip   x1    a1    tl1   vdd  sky130_fd_pr__pfet_01v8_lvt w=5    l=0.35 ad=1.45  as=1.45  pd=11.16 ps=11.16
Xk1in   y1    b1    tl1   vdd  sky130_fd_pr__pfet_01v8_lvt w=5    l=0.35 ad=1.45  as=1.45  pd=11.16 ps=11.16
* cross-coupled latch and minimum reset switches
Xk1lp   on1   op1   x1    vdd  sky130_fd_pr__pfet_01v8     w=4    l=0.15 ad=1.16  as=1.16  pd=9.16  ps=9.16
Xk1ln   op1   on1   y1    vdd  sky130_fd_pr__pfet_01v8     w=4    l=0.15 ad=1.16  as=1.16  pd=9.16  ps=9.16
Xk1np   on1   op1   vss   vss  sky130_fd_pr__nfet_01v8     w=2    l=0.15 ad=0.58  as=0.58  pd=5.16  ps=5.16
Xk1nn   op1   on1   vss   vss  sky130_fd_pr__nfet_01v8     w=2    l=0.15 ad=0.58  as=0.58  pd=5.16  ps=5.16
Xk1rx   x1    ck1   vss   vss  sky130_fd_pr__nfet_01v8     w=0.5  l=0.15 ad=0.145 as=0.145 pd=2.16  ps=2.16
Xk1ry   y1    ck1   vss   vss  sky130_fd_pr__nfet_01v8     w=0.5  l=0.15 ad=0.145 as=0.145 pd=2.16  ps=2.16
Xk1rp   op1   ck1   vss   vss  sky130_fd_pr__nfet_01v8     w=0.5  l=0.15 ad=0.145 as=0.145 pd=2.16  ps=2.16
Xk1rn   on1   ck1   vss   vss  sky130_fd_pr__nfet_01v8     w=0.5  l=0.15 ad=0.145 as=0.145 pd=2.16  ps=2.16

* comparator 2, local clock inverter and 16 um tail for speed at ss
Xk2cn   ck2   clkq  vss   vss  sky130_fd_pr__nfet_01v8     w=2    l=0.15 ad=0.58  as=0.58  pd=5.16  ps=5.16
Xk2cp   ck2   clkq  vdd   vdd  sky130_fd_pr__pfet_01v8_hvt w=4    l=0.15 ad=1.16  as=1.16  pd=9.16  ps=9.16
Xk2t    tl2   ck2   vdd   vdd  sky130_fd_pr__pfet_01v8     w=16   l=0.15 ad=4.64  as=4.64  pd=33.16 ps=33.16
* input pair, 5/0.35 as a compromise of offset and input load
Xk2ip   x2    a2    tl2   vdd  sky130_fd_pr__pfet_01v8_lvt w=5    l=0.35 ad=1.45  as=1.45  pd=11.16 ps=11.16
Xk2in   y2    b2    tl2   vdd  sky130_fd_pr__pfet_01v8_lvt w=5    l=0.35 ad=1.45  as=1.45  pd=11.16 ps=11.16
* cross-coupled latch and minimum reset switches
Xk2lp   on2   op2   x2    vdd  sky130_fd_pr__pfet_01v8     w=4    l=0.15 ad=1.16  as=1.16  pd=9.16  ps=9.16
Xk2ln   op2   on2   y2    vdd  sky130_fd_pr__pfet_01v8     w=4    l=0.15 ad=1.16  as=1.16  pd=9.16  ps=9.16
Xk2np   on2   op2   vss   vss  sky130_fd_pr__nfet_01v8     w=2    l=0.15 ad=0.58  as=0.58  pd=5.16  ps=5.16
Xk2nn   op2   on2   vss   vss  sky130_fd_pr__nfet_01v8     w=2    l=0.15 ad=0.58  as=0.58  pd=5.16  ps=5.16
Xk2rx   x2    ck2   vss   vss  sky130_fd_pr__nfet_01v8     w=0.5  l=0.15 ad=0.145 as=0.145 pd=2.16  ps=2.16
Xk2ry   y2    ck2   vss   vss  sky130_fd_pr__nfet_01v8     w=0.5  l=0.15 ad=0.145 as=0.145 pd=2.16  ps=2.16
Xk2rp   op2   ck2   vss   vss  sky130_fd_pr__nfet_01v8     w=0.5  l=0.15 ad=0.145 as=0.145 pd=2.16  ps=2.16
Xk2rn   on2   ck2   vss   vss  sky130_fd_pr__nfet_01v8     w=0.5  l=0.15 ad=0.145 as=0.145 pd=2.16  ps=2.16

* ----------------------------------------------------------------------------
* SR latches
* ----------------------------------------------------------------------------
* Inverters buffer op and on so the comparator sees the same load
* whatever the latch holds, which keeps hysteresis out of the threshold.
* The pull-ups are high-Vt because the latch holds its state through
* power-down, where regular PMOS leaks about 50 nA/um at ff and 85 C.

* latch 0
Xs0in   opb0  op0   vss   vss  sky130_fd_pr__nfet_01v8     w=0.5  l=0.15 ad=0.145 as=0.145 pd=2.16  ps=2.16
Xs0ip   opb0  op0   vdd   vdd  sky130_fd_pr__pfet_01v8_hvt w=1    l=0.15 ad=0.29  as=0.29  pd=3.16  ps=3.16
Xs0jn   onb0  on0   vss   vss  sky130_fd_pr__nfet_01v8     w=0.5  l=0.15 ad=0.145 as=0.145 pd=2.16  ps=2.16
Xs0jp   onb0  on0   vdd   vdd  sky130_fd_pr__pfet_01v8_hvt w=1    l=0.15 ad=0.29  as=0.29  pd=3.16  ps=3.16
Xs0n1   q0    opb0  sq0   vss  sky130_fd_pr__nfet_01v8     w=1    l=0.15 ad=0.29  as=0.29  pd=3.16  ps=3.16
Xs0n2   sq0   qb0   vss   vss  sky130_fd_pr__nfet_01v8     w=1    l=0.15 ad=0.29  as=0.29  pd=3.16  ps=3.16
Xs0p1   q0    opb0  vdd   vdd  sky130_fd_pr__pfet_01v8_hvt w=1    l=0.15 ad=0.29  as=0.29  pd=3.16  ps=3.16
Xs0p2   q0    qb0   vdd   vdd  sky130_fd_pr__pfet_01v8_hvt w=1    l=0.15 ad=0.29  as=0.29  pd=3.16  ps=3.16
Xs0n3   qb0   onb0  sb0   vss  sky130_fd_pr__nfet_01v8     w=1    l=0.15 ad=0.29  as=0.29  pd=3.16  ps=3.16
Xs0n4   sb0   q0    vss   vss  sky130_fd_pr__nfet_01v8     w=1    l=0.15 ad=0.29  as=0.29  pd=3.16  ps=3.16
Xs0p3   qb0   onb0  vdd   vdd  sky130_fd_pr__pfet_01v8_hvt w=1    l=0.15 ad=0.29  as=0.29  pd=3.16  ps=3.16
Xs0p4   qb0   q0    vdd   vdd  sky130_fd_pr__pfet_01v8_hvt w=1    l=0.15 ad=0.29  as=0.29  pd=3.16  ps=3.16

* latch 1
Xs1in   opb1  op1   vss   vss  sky130_fd_pr__nfet_01v8     w=0.5  l=0.15 ad=0.145 as=0.145 pd=2.16  ps=2.16
Xs1ip   opb1  op1   vdd   vdd  sky130_fd_pr__pfet_01v8_hvt w=1    l=0.15 ad=0.29  as=0.29  pd=3.16  ps=3.16
Xs1jn   onb1  on1   vss   vss  sky130_fd_pr__nfet_01v8     w=0.5  l=0.15 ad=0.145 as=0.145 pd=2.16  ps=2.16
Xs1jp   onb1  on1   vdd   vdd  sky130_fd_pr__pfet_01v8_hvt w=1    l=0.15 ad=0.29  as=0.29  pd=3.16  ps=3.16
Xs1n1   q1    opb1  sq1   vss  sky130_fd_pr__nfet_01v8     w=1    l=0.15 ad=0.29  as=0.29  pd=3.16  ps=3.16
Xs1n2   sq1   qb1   vss   vss  sky130_fd_pr__nfet_01v8     w=1    l=0.15 ad=0.29  as=0.29  pd=3.16  ps=3.16
Xs1p1   q1    opb1  vdd   vdd  sky130_fd_pr__pfet_01v8_hvt w=1    l=0.15 ad=0.29  as=0.29  pd=3.16  ps=3.16
Xs1p2   q1    qb1   vdd   vdd  sky130_fd_pr__pfet_01v8_hvt w=1    l=0.15 ad=0.29  as=0.29  pd=3.16  ps=3.16
Xs1n3   qb1   onb1  sb1   vss  sky130_fd_pr__nfet_01v8     w=1    l=0.15 ad=0.29  as=0.29  pd=3.16  ps=3.16
Xs1n4   sb1   q1    vss   vss  sky130_fd_pr__nfet_01v8     w=1    l=0.15 ad=0.29  as=0.29  pd=3.16  ps=3.16
Xs1p3   qb1   onb1  vdd   vdd  sky130_fd_pr__pfet_01v8_hvt w=1    l=0.15 ad=0.29  as=0.29  pd=3.16  ps=3.16
Xs1p4   qb1   q1    vdd   vdd  sky130_fd_pr__pfet_01v8_hvt w=1    l=0.15 ad=0.29  as=0.29  pd=3.16  ps=3.16

* latch 2
Xs2in   opb2  op2   vss   vss  sky130_fd_pr__nfet_01v8     w=0.5  l=0.15 ad=0.145 as=0.145 pd=2.16  ps=2.16
Xs2ip   opb2  op2   vdd   vdd  sky130_fd_pr__pfet_01v8_hvt w=1    l=0.15 ad=0.29  as=0.29  pd=3.16  ps=3.16
Xs2jn   onb2  on2   vss   vss  sky130_fd_pr__nfet_01v8     w=0.5  l=0.15 ad=0.145 as=0.145 pd=2.16  ps=2.16
Xs2jp   onb2  on2   vdd   vdd  sky130_fd_pr__pfet_01v8_hvt w=1    l=0.15 ad=0.29  as=0.29  pd=3.16  ps=3.16
Xs2n1   q2    opb2  sq2   vss  sky130_fd_pr__nfet_01v8     w=1    l=0.15 ad=0.29  as=0.29  pd=3.16  ps=3.16
Xs2n2   sq2   qb2   vss   vss  sky130_fd_pr__nfet_01v8     w=1    l=0.15 ad=0.29  as=0.29  pd=3.16  ps=3.16
Xs2p1   q2    opb2  vdd   vdd  sky130_fd_pr__pfet_01v8_hvt w=1    l=0.15 ad=0.29  as=0.29  pd=3.16  ps=3.16
Xs2p2   q2    qb2   vdd   vdd  sky130_fd_pr__pfet_01v8_hvt w=1    l=0.15 ad=0.29  as=0.29  pd=3.16  ps=3.16
Xs2n3   qb2   onb2  sb2   vss  sky130_fd_pr__nfet_01v8     w=1    l=0.15 ad=0.29  as=0.29  pd=3.16  ps=3.16
Xs2n4   sb2   q2    vss   vss  sky130_fd_pr__nfet_01v8     w=1    l=0.15 ad=0.29  as=0.29  pd=3.16  ps=3.16
Xs2p3   qb2   onb2  vdd   vdd  sky130_fd_pr__pfet_01v8_hvt w=1    l=0.15 ad=0.29  as=0.29  pd=3.16  ps=3.16
Xs2p4   qb2   q2    vdd   vdd  sky130_fd_pr__pfet_01v8_hvt w=1    l=0.15 ad=0.29  as=0.29  pd=3.16  ps=3.16

* ----------------------------------------------------------------------------
* Retiming latches
* ----------------------------------------------------------------------------
* A latch open while clkr is high retimes the code on its own, because the
* SR latch holds each decision from before the clkr edge until after clkr
* falls. Both sides are written at once so d and db leave together.

* shared clkr inverter
Xrbn    rb    clkr  vss   vss  sky130_fd_pr__nfet_01v8     w=1    l=0.15 ad=0.29  as=0.29  pd=3.16  ps=3.16
Xrbp    rb    clkr  vdd   vdd  sky130_fd_pr__pfet_01v8_hvt w=2    l=0.15 ad=0.58  as=0.58  pd=5.16  ps=5.16

* latch 0, pass gates and long weak keepers
Xf0sn   v0    clkr  qb0   vss  sky130_fd_pr__nfet_01v8     w=0.5  l=0.15 ad=0.145 as=0.145 pd=2.16  ps=2.16
Xf0sp   v0    rb    qb0   vdd  sky130_fd_pr__pfet_01v8     w=0.5  l=0.15 ad=0.145 as=0.145 pd=2.16  ps=2.16
Xf0sbn  vb0   clkr  q0    vss  sky130_fd_pr__nfet_01v8     w=0.5  l=0.15 ad=0.145 as=0.145 pd=2.16  ps=2.16
Xf0sbp  vb0   rb    q0    vdd  sky130_fd_pr__pfet_01v8     w=0.5  l=0.15 ad=0.145 as=0.145 pd=2.16  ps=2.16
Xf0gn   v0    vb0   vss   vss  sky130_fd_pr__nfet_01v8     w=0.42 l=0.5  ad=0.1218 as=0.1218 pd=2.0   ps=2.0
Xf0gp   v0    vb0   vdd   vdd  sky130_fd_pr__pfet_01v8     w=0.42 l=0.5  ad=0.1218 as=0.1218 pd=2.0   ps=2.0
Xf0gbn  vb0   v0    vss   vss  sky130_fd_pr__nfet_01v8     w=0.42 l=0.5  ad=0.1218 as=0.1218 pd=2.0   ps=2.0
Xf0gbp  vb0   v0    vdd   vdd  sky130_fd_pr__pfet_01v8     w=0.42 l=0.5  ad=0.1218 as=0.1218 pd=2.0   ps=2.0
* latch 0, outputs for the DAC driver, high-Vt pull-ups widened against leakage
Xf0on   d0    v0    vss   vss  sky130_fd_pr__nfet_01v8     w=1    l=0.15 ad=0.29  as=0.29  pd=3.16  ps=3.16
Xf0op   d0    v0    vdd   vdd  sky130_fd_pr__pfet_01v8_hvt w=3    l=0.15 ad=0.87  as=0.87  pd=7.16  ps=7.16
Xf0obn  db0   vb0   vss   vss  sky130_fd_pr__nfet_01v8     w=1    l=0.15 ad=0.29  as=0.29  pd=3.16  ps=3.16
Xf0obp  db0   vb0   vdd   vdd  sky130_fd_pr__pfet_01v8_hvt w=3    l=0.15 ad=0.87  as=0.87  pd=7.16  ps=7.16

* latch 1, pass gates and long weak keepers
Xf1sn   v1    clkr  qb1   vss  sky130_fd_pr__nfet_01v8     w=0.5  l=0.15 ad=0.145 as=0.145 pd=2.16  ps=2.16
Xf1sp   v1    rb    qb1   vdd  sky130_fd_pr__pfet_01v8     w=0.5  l=0.15 ad=0.145 as=0.145 pd=2.16  ps=2.16
Xf1sbn  vb1   clkr  q1    vss  sky130_fd_pr__nfet_01v8     w=0.5  l=0.15 ad=0.145 as=0.145 pd=2.16  ps=2.16
Xf1sbp  vb1   rb    q1    vdd  sky130_fd_pr__pfet_01v8     w=0.5  l=0.15 ad=0.145 as=0.145 pd=2.16  ps=2.16
Xf1gn   v1    vb1   vss   vss  sky130_fd_pr__nfet_01v8     w=0.42 l=0.5  ad=0.1218 as=0.1218 pd=2.0   ps=2.0
Xf1gp   v1    vb1   vdd   vdd  sky130_fd_pr__pfet_01v8     w=0.42 l=0.5  ad=0.1218 as=0.1218 pd=2.0   ps=2.0
Xf1gbn  vb1   v1    vss   vss  sky130_fd_pr__nfet_01v8     w=0.42 l=0.5  ad=0.1218 as=0.1218 pd=2.0   ps=2.0
Xf1gbp  vb1   v1    vdd   vdd  sky130_fd_pr__pfet_01v8     w=0.42 l=0.5  ad=0.1218 as=0.1218 pd=2.0   ps=2.0
* latch 1, outputs for the DAC driver, high-Vt pull-ups widened against leakage
Xf1on   d1    v1    vss   vss  sky130_fd_pr__nfet_01v8     w=1    l=0.15 ad=0.29  as=0.29  pd=3.16  ps=3.16
Xf1op   d1    v1    vdd   vdd  sky130_fd_pr__pfet_01v8_hvt w=3    l=0.15 ad=0.87  as=0.87  pd=7.16  ps=7.16
Xf1obn  db1   vb1   vss   vss  sky130_fd_pr__nfet_01v8     w=1    l=0.15 ad=0.29  as=0.29  pd=3.16  ps=3.16
Xf1obp  db1   vb1   vdd   vdd  sky130_fd_pr__pfet_01v8_hvt w=3    l=0.15 ad=0.87  as=0.87  pd=7.16  ps=7.16

* latch 2, pass gates and long weak keepers
Xf2sn   v2    clkr  qb2   vss  sky130_fd_pr__nfet_01v8     w=0.5  l=0.15 ad=0.145 as=0.145 pd=2.16  ps=2.16
Xf2sp   v2    rb    qb2   vdd  sky130_fd_pr__pfet_01v8     w=0.5  l=0.15 ad=0.145 as=0.145 pd=2.16  ps=2.16
Xf2sbn  vb2   clkr  q2    vss  sky130_fd_pr__nfet_01v8     w=0.5  l=0.15 ad=0.145 as=0.145 pd=2.16  ps=2.16
Xf2sbp  vb2   rb    q2    vdd  sky130_fd_pr__pfet_01v8     w=0.5  l=0.15 ad=0.145 as=0.145 pd=2.16  ps=2.16
Xf2gn   v2    vb2   vss   vss  sky130_fd_pr__nfet_01v8     w=0.42 l=0.5  ad=0.1218 as=0.1218 pd=2.0   ps=2.0
Xf2gp   v2    vb2   vdd   vdd  sky130_fd_pr__pfet_01v8     w=0.42 l=0.5  ad=0.1218 as=0.1218 pd=2.0   ps=2.0
Xf2gbn  vb2   v2    vss   vss  sky130_fd_pr__nfet_01v8     w=0.42 l=0.5  ad=0.1218 as=0.1218 pd=2.0   ps=2.0
Xf2gbp  vb2   v2    vdd   vdd  sky130_fd_pr__pfet_01v8     w=0.42 l=0.5  ad=0.1218 as=0.1218 pd=2.0   ps=2.0
* latch 2, outputs for the DAC driver, high-Vt pull-ups widened against leakage
Xf2on   d2    v2    vss   vss  sky130_fd_pr__nfet_01v8     w=1    l=0.15 ad=0.29  as=0.29  pd=3.16  ps=3.16
Xf2op   d2    v2    vdd   vdd  sky130_fd_pr__pfet_01v8_hvt w=3    l=0.15 ad=0.87  as=0.87  pd=7.16  ps=7.16
Xf2obn  db2   vb2   vss   vss  sky130_fd_pr__nfet_01v8     w=1    l=0.15 ad=0.29  as=0.29  pd=3.16  ps=3.16
Xf2obp  db2   vb2   vdd   vdd  sky130_fd_pr__pfet_01v8_hvt w=3    l=0.15 ad=0.87  as=0.87  pd=7.16  ps=7.16

* ----------------------------------------------------------------------------
* Wire loads
* ----------------------------------------------------------------------------
Cw_lbot   lbot  vss 5f
Cw_pdab   pdab  vss 5f
Cw_thi    thi   vss 20f
Cw_tmid   tmid  vss 20f
Cw_tlo    tlo   vss 20f
Cw_rb     rb    vss 6f
Cw_a0     a0    vss 3f
Cw_b0     b0    vss 3f
Cw_ck0    ck0   vss 5f
Cw_tl0    tl0   vss 2f
Cw_x0     x0    vss 1f
Cw_y0     y0    vss 1f
Cw_op0    op0   vss 2f
Cw_on0    on0   vss 2f
Cw_opb0   opb0  vss 1f
Cw_onb0   onb0  vss 1f
Cw_q0     q0    vss 2f
Cw_qb0    qb0   vss 2f
Cw_sq0    sq0   vss 1f
Cw_sb0    sb0   vss 1f
Cw_v0     v0    vss 1f
Cw_vb0    vb0   vss 1f
Cw_a1     a1    vss 3f
Cw_b1     b1    vss 3f
Cw_ck1    ck1   vss 5f
Cw_tl1    tl1   vss 2f
Cw_x1     x1    vss 1f
Cw_y1     y1    vss 1f
Cw_op1    op1   vss 2f
Cw_on1    on1   vss 2f
Cw_opb1   opb1  vss 1f
Cw_onb1   onb1  vss 1f
Cw_q1     q1    vss 2f
Cw_qb1    qb1   vss 2f
Cw_sq1    sq1   vss 1f
Cw_sb1    sb1   vss 1f
Cw_v1     v1    vss 1f
Cw_vb1    vb1   vss 1f
Cw_a2     a2    vss 3f
Cw_b2     b2    vss 3f
Cw_ck2    ck2   vss 5f
Cw_tl2    tl2   vss 2f
Cw_x2     x2    vss 1f
Cw_y2     y2    vss 1f
Cw_op2    op2   vss 2f
Cw_on2    on2   vss 2f
Cw_opb2   opb2  vss 1f
Cw_onb2   onb2  vss 1f
Cw_q2     q2    vss 2f
Cw_qb2    qb2   vss 2f
Cw_sq2    sq2   vss 1f
Cw_sb2    sb2   vss 1f
Cw_v2     v2    vss 1f
Cw_vb2    vb2   vss 1f

.ends tatchop_quant
