* ----------------------------------------------------------------------------
* tatchop_clkbuf.spice   Gated clock buffer and retiming delay
* ----------------------------------------------------------------------------
* Junction geometry of every MOSFET, single finger:
* ad = as = 0.29*w, pd = ps = 2*(w + 0.58)

.subckt tatchop_clkbuf clk pd run clkq clkr clkd vdd vss

* Every PMOS left off with the full supply across it in power-down is
* either high-Vt, where speed does not matter, or drawn 0.18 um long and a
* quarter wider on the clock path. At L = 0.15 the kit's pfet_01v8 leaks
* about 50 nA/um at ff, 85 C.

* ----------------------------------------------------------------------------
* Input gate
* ----------------------------------------------------------------------------
* clkn is held high while en is low, which looks like clk low to every
* stage below. The en NMOS sits at the output end of the stack, so a
* running clk in power-down moves no charge from the supply.
Xin1   clkn  en    ci    vss  sky130_fd_pr__nfet_01v8     w=2    l=0.15 ad=0.58   as=0.58   pd=5.16   ps=5.16
Xin2   ci    clk   vss   vss  sky130_fd_pr__nfet_01v8     w=2    l=0.15 ad=0.58   as=0.58   pd=5.16   ps=5.16
Xip1   clkn  en    vdd   vdd  sky130_fd_pr__pfet_01v8     w=2    l=0.15 ad=0.58   as=0.58   pd=5.16   ps=5.16
Xip2   clkn  clk   vdd   vdd  sky130_fd_pr__pfet_01v8     w=2    l=0.15 ad=0.58   as=0.58   pd=5.16   ps=5.16

* ----------------------------------------------------------------------------
* Enable latch
* ----------------------------------------------------------------------------
* en copies pd inverted while clk is low and holds while clk is high. The
* set term comes from the raw clk, because clkn stops once en is low. The
* clear term uses clkn, which is valid whenever en is high. pd therefore
* starts and stops the clocks between pulses only.

* set term, low while pd is high
Xs1n   es    pd    vss   vss  sky130_fd_pr__nfet_01v8     w=0.5  l=0.15 ad=0.145  as=0.145  pd=2.16   ps=2.16
Xs2n   es    clk   vss   vss  sky130_fd_pr__nfet_01v8     w=0.5  l=0.15 ad=0.145  as=0.145  pd=2.16   ps=2.16
Xs1p   sa    pd    vdd   vdd  sky130_fd_pr__pfet_01v8_hvt w=1    l=0.15 ad=0.29   as=0.29   pd=3.16   ps=3.16
Xs2p   es    clk   sa    vdd  sky130_fd_pr__pfet_01v8_hvt w=1    l=0.15 ad=0.29   as=0.29   pd=3.16   ps=3.16

* en and enb, off the clock path
Xe1n1  en    pd    ea    vss  sky130_fd_pr__nfet_01v8     w=0.5  l=0.15 ad=0.145  as=0.145  pd=2.16   ps=2.16
Xe1n2  ea    clkn  vss   vss  sky130_fd_pr__nfet_01v8     w=0.5  l=0.15 ad=0.145  as=0.145  pd=2.16   ps=2.16
Xe1n3  en    enb   vss   vss  sky130_fd_pr__nfet_01v8     w=0.5  l=0.15 ad=0.145  as=0.145  pd=2.16   ps=2.16
Xe1p1  eb    pd    vdd   vdd  sky130_fd_pr__pfet_01v8_hvt w=1    l=0.15 ad=0.29   as=0.29   pd=3.16   ps=3.16
Xe1p2  eb    clkn  vdd   vdd  sky130_fd_pr__pfet_01v8_hvt w=1    l=0.15 ad=0.29   as=0.29   pd=3.16   ps=3.16
Xe1p3  en    enb   eb    vdd  sky130_fd_pr__pfet_01v8_hvt w=1    l=0.15 ad=0.29   as=0.29   pd=3.16   ps=3.16
Xe2n1  enb   es    vss   vss  sky130_fd_pr__nfet_01v8     w=0.5  l=0.15 ad=0.145  as=0.145  pd=2.16   ps=2.16
Xe2n2  enb   en    vss   vss  sky130_fd_pr__nfet_01v8     w=0.5  l=0.15 ad=0.145  as=0.145  pd=2.16   ps=2.16
Xe2p1  ec    es    vdd   vdd  sky130_fd_pr__pfet_01v8_hvt w=1    l=0.15 ad=0.29   as=0.29   pd=3.16   ps=3.16
Xe2p2  enb   en    ec    vdd  sky130_fd_pr__pfet_01v8_hvt w=1    l=0.15 ad=0.29   as=0.29   pd=3.16   ps=3.16

* ----------------------------------------------------------------------------
* Run latch, open while clk is low
* ----------------------------------------------------------------------------
* minimum-size NAND latch
Xr0n   runb  run   vss   vss  sky130_fd_pr__nfet_01v8     w=0.5  l=0.15 ad=0.145  as=0.145  pd=2.16   ps=2.16
Xr0p   runb  run   vdd   vdd  sky130_fd_pr__pfet_01v8_hvt w=1    l=0.15 ad=0.29   as=0.29   pd=3.16   ps=3.16
Xr1n1  rs    run   ra    vss  sky130_fd_pr__nfet_01v8     w=1    l=0.15 ad=0.29   as=0.29   pd=3.16   ps=3.16
Xr1n2  ra    clkn  vss   vss  sky130_fd_pr__nfet_01v8     w=1    l=0.15 ad=0.29   as=0.29   pd=3.16   ps=3.16
Xr1p1  rs    run   vdd   vdd  sky130_fd_pr__pfet_01v8_hvt w=0.5  l=0.15 ad=0.145  as=0.145  pd=2.16   ps=2.16
Xr1p2  rs    clkn  vdd   vdd  sky130_fd_pr__pfet_01v8_hvt w=0.5  l=0.15 ad=0.145  as=0.145  pd=2.16   ps=2.16
Xr2n1  rr    runb  rc    vss  sky130_fd_pr__nfet_01v8     w=1    l=0.15 ad=0.29   as=0.29   pd=3.16   ps=3.16
Xr2n2  rc    clkn  vss   vss  sky130_fd_pr__nfet_01v8     w=1    l=0.15 ad=0.29   as=0.29   pd=3.16   ps=3.16
Xr2p1  rr    runb  vdd   vdd  sky130_fd_pr__pfet_01v8_hvt w=0.5  l=0.15 ad=0.145  as=0.145  pd=2.16   ps=2.16
Xr2p2  rr    clkn  vdd   vdd  sky130_fd_pr__pfet_01v8_hvt w=0.5  l=0.15 ad=0.145  as=0.145  pd=2.16   ps=2.16
Xr3n1  rl    rs    rd    vss  sky130_fd_pr__nfet_01v8     w=1    l=0.15 ad=0.29   as=0.29   pd=3.16   ps=3.16
Xr3n2  rd    rlb   vss   vss  sky130_fd_pr__nfet_01v8     w=1    l=0.15 ad=0.29   as=0.29   pd=3.16   ps=3.16
Xr3p1  rl    rs    vdd   vdd  sky130_fd_pr__pfet_01v8_hvt w=0.5  l=0.15 ad=0.145  as=0.145  pd=2.16   ps=2.16
Xr3p2  rl    rlb   vdd   vdd  sky130_fd_pr__pfet_01v8_hvt w=0.5  l=0.15 ad=0.145  as=0.145  pd=2.16   ps=2.16
Xr4n1  rlb   rr    re    vss  sky130_fd_pr__nfet_01v8     w=1    l=0.15 ad=0.29   as=0.29   pd=3.16   ps=3.16
Xr4n2  re    rl    vss   vss  sky130_fd_pr__nfet_01v8     w=1    l=0.15 ad=0.29   as=0.29   pd=3.16   ps=3.16
Xr4p1  rlb   rr    vdd   vdd  sky130_fd_pr__pfet_01v8_hvt w=0.5  l=0.15 ad=0.145  as=0.145  pd=2.16   ps=2.16
Xr4p2  rlb   rl    vdd   vdd  sky130_fd_pr__pfet_01v8_hvt w=0.5  l=0.15 ad=0.145  as=0.145  pd=2.16   ps=2.16

* ----------------------------------------------------------------------------
* Controller clock
* ----------------------------------------------------------------------------
* three inverters, sized for a few tens of fF
Xd1n   gd    clkn  vss   vss  sky130_fd_pr__nfet_01v8     w=1    l=0.15 ad=0.29   as=0.29   pd=3.16   ps=3.16
Xd1p   gd    clkn  vdd   vdd  sky130_fd_pr__pfet_01v8     w=5    l=0.18 ad=1.45   as=1.45   pd=11.16  ps=11.16
Xd2n   gdb   gd    vss   vss  sky130_fd_pr__nfet_01v8     w=1    l=0.15 ad=0.29   as=0.29   pd=3.16   ps=3.16
Xd2p   gdb   gd    vdd   vdd  sky130_fd_pr__pfet_01v8     w=2    l=0.15 ad=0.58   as=0.58   pd=5.16   ps=5.16
Xd3n   clkd  gdb   vss   vss  sky130_fd_pr__nfet_01v8     w=2    l=0.15 ad=0.58   as=0.58   pd=5.16   ps=5.16
Xd3p   clkd  gdb   vdd   vdd  sky130_fd_pr__pfet_01v8     w=5    l=0.18 ad=1.45   as=1.45   pd=11.16  ps=11.16

* ----------------------------------------------------------------------------
* Comparator clock
* ----------------------------------------------------------------------------
* 6/15 output inverter for 100 fF with edges near 0.1 ns
Xq1n1  gq    clkn  vss   vss  sky130_fd_pr__nfet_01v8     w=1    l=0.15 ad=0.29   as=0.29   pd=3.16   ps=3.16
Xq1n2  gq    rlb   vss   vss  sky130_fd_pr__nfet_01v8     w=1    l=0.15 ad=0.29   as=0.29   pd=3.16   ps=3.16
Xq1p1  qa    rlb   vdd   vdd  sky130_fd_pr__pfet_01v8     w=6    l=0.15 ad=1.74   as=1.74   pd=13.16  ps=13.16
Xq1p2  gq    clkn  qa    vdd  sky130_fd_pr__pfet_01v8     w=7.5  l=0.18 ad=2.175  as=2.175  pd=16.16  ps=16.16
Xq2n   gqb   gq    vss   vss  sky130_fd_pr__nfet_01v8     w=2    l=0.15 ad=0.58   as=0.58   pd=5.16   ps=5.16
Xq2p   gqb   gq    vdd   vdd  sky130_fd_pr__pfet_01v8     w=4    l=0.15 ad=1.16   as=1.16   pd=9.16   ps=9.16
Xq3n   clkq  gqb   vss   vss  sky130_fd_pr__nfet_01v8     w=6    l=0.15 ad=1.74   as=1.74   pd=13.16  ps=13.16
Xq3p   clkq  gqb   vdd   vdd  sky130_fd_pr__pfet_01v8     w=15   l=0.18 ad=4.35   as=4.35   pd=31.16  ps=31.16

* ----------------------------------------------------------------------------
* Retiming clock
* ----------------------------------------------------------------------------
* The RC node rises from ground into an inverter with a strong PMOS. Its
* threshold moves down at ss and up at ff, against the RC spread, so the
* clkr delay holds near 0.12 Ts at every corner.
Xt1n   tdr   gdb   vss   vss  sky130_fd_pr__nfet_01v8     w=2    l=0.15 ad=0.58   as=0.58   pd=5.16   ps=5.16
Xt1p   tdr   gdb   vdd   vdd  sky130_fd_pr__pfet_01v8     w=5    l=0.18 ad=1.45   as=1.45   pd=11.16  ps=11.16
Xtr    tdr   tc    vss   sky130_fd_pr__res_high_po_0p35 l=16
Xtc    tc    vss   sky130_fd_pr__cap_mim_m3_1 w=7 l=7
Xt2n   tsn   tc    vss   vss  sky130_fd_pr__nfet_01v8     w=4    l=0.15 ad=1.16   as=1.16   pd=9.16   ps=9.16
Xt2p   tsn   tc    vdd   vdd  sky130_fd_pr__pfet_01v8     w=80   l=0.15 ad=23.2   as=23.2   pd=161.16 ps=161.16
Xt3n   trr   tsn   vss   vss  sky130_fd_pr__nfet_01v8     w=1    l=0.15 ad=0.29   as=0.29   pd=3.16   ps=3.16
Xt3p   trr   tsn   vdd   vdd  sky130_fd_pr__pfet_01v8     w=2.5  l=0.18 ad=0.725  as=0.725  pd=6.16   ps=6.16
Xt4n   trb   trr   vss   vss  sky130_fd_pr__nfet_01v8     w=1    l=0.15 ad=0.29   as=0.29   pd=3.16   ps=3.16
Xt4p   trb   trr   vdd   vdd  sky130_fd_pr__pfet_01v8     w=2    l=0.15 ad=0.58   as=0.58   pd=5.16   ps=5.16
Xt5n   clkr  trb   vss   vss  sky130_fd_pr__nfet_01v8     w=2    l=0.15 ad=0.58   as=0.58   pd=5.16   ps=5.16
Xt5p   clkr  trb   vdd   vdd  sky130_fd_pr__pfet_01v8     w=5    l=0.18 ad=1.45   as=1.45   pd=11.16  ps=11.16

* ----------------------------------------------------------------------------
* Wire loads
* ----------------------------------------------------------------------------
Cw_clkn  clkn  vss 5f
Cw_ci    ci    vss 1f
Cw_es    es    vss 1f
Cw_sa    sa    vss 1f
Cw_en    en    vss 3f
Cw_enb   enb   vss 2f
Cw_ea    ea    vss 1f
Cw_eb    eb    vss 1f
Cw_ec    ec    vss 1f
Cw_runb  runb  vss 2f
Cw_rs    rs    vss 1f
Cw_rr    rr    vss 1f
Cw_rl    rl    vss 1f
Cw_rlb   rlb   vss 2f
Cw_gd    gd    vss 3f
Cw_gdb   gdb   vss 2f
Cw_gq    gq    vss 2f
Cw_gqb   gqb   vss 2f
Cw_tdr   tdr   vss 2f
Cw_tc    tc    vss 3f
Cw_tsn   tsn   vss 2f
Cw_trr   trr   vss 2f
Cw_trb   trb   vss 2f

.ends tatchop_clkbuf
