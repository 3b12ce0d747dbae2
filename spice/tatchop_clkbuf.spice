* ----------------------------------------------------------------------------
* tatchop_clkbuf.spice   Gated clock buffer and retiming delay
* ----------------------------------------------------------------------------
* Junction geometry of every MOSFET, single finger:
* ad = as = 0.29*w, pd = ps = 2*(w + 0.58)

.subckt tatchop_clkbuf clk pd run clkq clkr clkd vdd vss

* ----------------------------------------------------------------------------
* Input gate
* ----------------------------------------------------------------------------
* The pd PMOS sits at the supply end of the stack. While pd is high a
* running clk only moves charge between clkn and the inner node.
Xin1   clkn  clk   vss   vss  sky130_fd_pr__nfet_01v8 w=1    l=0.15 ad=0.29  as=0.29  pd=3.16  ps=3.16
Xin2   clkn  pd    vss   vss  sky130_fd_pr__nfet_01v8 w=1    l=0.15 ad=0.29  as=0.29  pd=3.16  ps=3.16
Xip1   gi    pd    vdd   vdd  sky130_fd_pr__pfet_01v8 w=4    l=0.15 ad=1.16  as=1.16  pd=9.16  ps=9.16
Xip2   clkn  clk   gi    vdd  sky130_fd_pr__pfet_01v8 w=4    l=0.15 ad=1.16  as=1.16  pd=9.16  ps=9.16

* ----------------------------------------------------------------------------
* Enable latch
* ----------------------------------------------------------------------------
* Cleared at once by pd and set only while clk is low, so the first
* pulse after power-down is always whole. Minimum size, off the clock path.
Xe1n1  en    pd    vss   vss  sky130_fd_pr__nfet_01v8 w=0.5  l=0.15 ad=0.145 as=0.145 pd=2.16  ps=2.16
Xe1n2  en    enb   vss   vss  sky130_fd_pr__nfet_01v8 w=0.5  l=0.15 ad=0.145 as=0.145 pd=2.16  ps=2.16
Xe1p1  ea    pd    vdd   vdd  sky130_fd_pr__pfet_01v8 w=1    l=0.15 ad=0.29  as=0.29  pd=3.16  ps=3.16
Xe1p2  en    enb   ea    vdd  sky130_fd_pr__pfet_01v8 w=1    l=0.15 ad=0.29  as=0.29  pd=3.16  ps=3.16
Xe2n1  enb   clkn  vss   vss  sky130_fd_pr__nfet_01v8 w=0.5  l=0.15 ad=0.145 as=0.145 pd=2.16  ps=2.16
Xe2n2  enb   en    vss   vss  sky130_fd_pr__nfet_01v8 w=0.5  l=0.15 ad=0.145 as=0.145 pd=2.16  ps=2.16
Xe2p1  eb    clkn  vdd   vdd  sky130_fd_pr__pfet_01v8 w=1    l=0.15 ad=0.29  as=0.29  pd=3.16  ps=3.16
Xe2p2  enb   en    eb    vdd  sky130_fd_pr__pfet_01v8 w=1    l=0.15 ad=0.29  as=0.29  pd=3.16  ps=3.16

* ----------------------------------------------------------------------------
* Run latch, open while clk is low
* ----------------------------------------------------------------------------
* minimum-size NAND latch
Xr0n   runb  run   vss   vss  sky130_fd_pr__nfet_01v8 w=0.5  l=0.15 ad=0.145 as=0.145 pd=2.16  ps=2.16
Xr0p   runb  run   vdd   vdd  sky130_fd_pr__pfet_01v8 w=1    l=0.15 ad=0.29  as=0.29  pd=3.16  ps=3.16
Xr1n1  rs    run   ra    vss  sky130_fd_pr__nfet_01v8 w=1    l=0.15 ad=0.29  as=0.29  pd=3.16  ps=3.16
Xr1n2  ra    clkn  vss   vss  sky130_fd_pr__nfet_01v8 w=1    l=0.15 ad=0.29  as=0.29  pd=3.16  ps=3.16
Xr1p1  rs    run   vdd   vdd  sky130_fd_pr__pfet_01v8 w=0.5  l=0.15 ad=0.145 as=0.145 pd=2.16  ps=2.16
Xr1p2  rs    clkn  vdd   vdd  sky130_fd_pr__pfet_01v8 w=0.5  l=0.15 ad=0.145 as=0.145 pd=2.16  ps=2.16
Xr2n1  rr    runb  rc    vss  sky130_fd_pr__nfet_01v8 w=1    l=0.15 ad=0.29  as=0.29  pd=3.16  ps=3.16
Xr2n2  rc    clkn  vss   vss  sky130_fd_pr__nfet_01v8 w=1    l=0.15 ad=0.29  as=0.29  pd=3.16  ps=3.16
Xr2p1  rr    runb  vdd   vdd  sky130_fd_pr__pfet_01v8 w=0.5  l=0.15 ad=0.145 as=0.145 pd=2.16  ps=2.16
Xr2p2  rr    clkn  vdd   vdd  sky130_fd_pr__pfet_01v8 w=0.5  l=0.15 ad=0.145 as=0.145 pd=2.16  ps=2.16
Xr3n1  rl    rs    rd    vss  sky130_fd_pr__nfet_01v8 w=1    l=0.15 ad=0.29  as=0.29  pd=3.16  ps=3.16
Xr3n2  rd    rlb   vss   vss  sky130_fd_pr__nfet_01v8 w=1    l=0.15 ad=0.29  as=0.29  pd=3.16  ps=3.16
Xr3p1  rl    rs    vdd   vdd  sky130_fd_pr__pfet_01v8 w=0.5  l=0.15 ad=0.145 as=0.145 pd=2.16  ps=2.16
Xr3p2  rl    rlb   vdd   vdd  sky130_fd_pr__pfet_01v8 w=0.5  l=0.15 ad=0.145 as=0.145 pd=2.16  ps=2.16
Xr4n1  rlb   rr    re    vss  sky130_fd_pr__nfet_01v8 w=1    l=0.15 ad=0.29  as=0.29  pd=3.16  ps=3.16
Xr4n2  re    rl    vss   vss  sky130_fd_pr__nfet_01v8 w=1    l=0.15 ad=0.29  as=0.29  pd=3.16  ps=3.16
Xr4p1  rlb   rr    vdd   vdd  sky130_fd_pr__pfet_01v8 w=0.5  l=0.15 ad=0.145 as=0.145 pd=2.16  ps=2.16
Xr4p2  rlb   rl    vdd   vdd  sky130_fd_pr__pfet_01v8 w=0.5  l=0.15 ad=0.145 as=0.145 pd=2.16  ps=2.16

* ----------------------------------------------------------------------------
* Controller clock
* ----------------------------------------------------------------------------
* NOR and two inverters, sized for a few tens of fF
Xd1n1  gd    clkn  vss   vss  sky130_fd_pr__nfet_01v8 w=1    l=0.15 ad=0.29  as=0.29  pd=3.16  ps=3.16
Xd1n2  gd    enb   vss   vss  sky130_fd_pr__nfet_01v8 w=1    l=0.15 ad=0.29  as=0.29  pd=3.16  ps=3.16
Xd1p1  da    enb   vdd   vdd  sky130_fd_pr__pfet_01v8 w=4    l=0.15 ad=1.16  as=1.16  pd=9.16  ps=9.16
Xd1p2  gd    clkn  da    vdd  sky130_fd_pr__pfet_01v8 w=4    l=0.15 ad=1.16  as=1.16  pd=9.16  ps=9.16
Xd2n   gdb   gd    vss   vss  sky130_fd_pr__nfet_01v8 w=1    l=0.15 ad=0.29  as=0.29  pd=3.16  ps=3.16
Xd2p   gdb   gd    vdd   vdd  sky130_fd_pr__pfet_01v8 w=2    l=0.15 ad=0.58  as=0.58  pd=5.16  ps=5.16
Xd3n   clkd  gdb   vss   vss  sky130_fd_pr__nfet_01v8 w=2    l=0.15 ad=0.58  as=0.58  pd=5.16  ps=5.16
Xd3p   clkd  gdb   vdd   vdd  sky130_fd_pr__pfet_01v8 w=4    l=0.15 ad=1.16  as=1.16  pd=9.16  ps=9.16

* ----------------------------------------------------------------------------
* Comparator clock
* ----------------------------------------------------------------------------
* 6/12 output inverter for 100 fF with edges near 0.1 ns
Xq1n1  gq    clkn  vss   vss  sky130_fd_pr__nfet_01v8 w=1    l=0.15 ad=0.29  as=0.29  pd=3.16  ps=3.16
Xq1n2  gq    enb   vss   vss  sky130_fd_pr__nfet_01v8 w=1    l=0.15 ad=0.29  as=0.29  pd=3.16  ps=3.16
Xq1n3  gq    rlb   vss   vss  sky130_fd_pr__nfet_01v8 w=1    l=0.15 ad=0.29  as=0.29  pd=3.16  ps=3.16
Xq1p1  qa    rlb   vdd   vdd  sky130_fd_pr__pfet_01v8 w=6    l=0.15 ad=1.74  as=1.74  pd=13.16 ps=13.16
Xq1p2  qc    enb   qa    vdd  sky130_fd_pr__pfet_01v8 w=6    l=0.15 ad=1.74  as=1.74  pd=13.16 ps=13.16
Xq1p3  gq    clkn  qc    vdd  sky130_fd_pr__pfet_01v8 w=6    l=0.15 ad=1.74  as=1.74  pd=13.16 ps=13.16
Xq2n   gqb   gq    vss   vss  sky130_fd_pr__nfet_01v8 w=2    l=0.15 ad=0.58  as=0.58  pd=5.16  ps=5.16
Xq2p   gqb   gq    vdd   vdd  sky130_fd_pr__pfet_01v8 w=4    l=0.15 ad=1.16  as=1.16  pd=9.16  ps=9.16
Xq3n   clkq  gqb   vss   vss  sky130_fd_pr__nfet_01v8 w=6    l=0.15 ad=1.74  as=1.74  pd=13.16 ps=13.16
Xq3p   clkq  gqb   vdd   vdd  sky130_fd_pr__pfet_01v8 w=12   l=0.15 ad=3.48  as=3.48  pd=25.16 ps=25.16

* ----------------------------------------------------------------------------
* Retiming clock
* ----------------------------------------------------------------------------
* The RC node rises from ground into an inverter with a strong PMOS. Its
* threshold moves down at ss and up at ff, against the RC spread, so the
* clkr delay stays between 3.2 ns and 4.5 ns at every corner.
Xt1n   tdr   gdb   vss   vss  sky130_fd_pr__nfet_01v8 w=2    l=0.15 ad=0.58  as=0.58  pd=5.16  ps=5.16
Xt1p   tdr   gdb   vdd   vdd  sky130_fd_pr__pfet_01v8 w=4    l=0.15 ad=1.16  as=1.16  pd=9.16  ps=9.16
Xtr    tdr   tc    vss   sky130_fd_pr__res_high_po_0p35 l=16
Xtc    tc    vss   sky130_fd_pr__cap_mim_m3_1 w=7 l=7
Xt2n   tsn   tc    vss   vss  sky130_fd_pr__nfet_01v8 w=4    l=0.15 ad=1.16  as=1.16  pd=9.16  ps=9.16
Xt2p   tsn   tc    vdd   vdd  sky130_fd_pr__pfet_01v8 w=80   l=0.15 ad=23.2  as=23.2  pd=161.16 ps=161.16
Xt3n1  trr   tsn   vss   vss  sky130_fd_pr__nfet_01v8 w=1    l=0.15 ad=0.29  as=0.29  pd=3.16  ps=3.16
Xt3n2  trr   enb   vss   vss  sky130_fd_pr__nfet_01v8 w=1    l=0.15 ad=0.29  as=0.29  pd=3.16  ps=3.16
Xt3p1  ta    enb   vdd   vdd  sky130_fd_pr__pfet_01v8 w=4    l=0.15 ad=1.16  as=1.16  pd=9.16  ps=9.16
Xt3p2  trr   tsn   ta    vdd  sky130_fd_pr__pfet_01v8 w=4    l=0.15 ad=1.16  as=1.16  pd=9.16  ps=9.16
Xt4n   trb   trr   vss   vss  sky130_fd_pr__nfet_01v8 w=1    l=0.15 ad=0.29  as=0.29  pd=3.16  ps=3.16
Xt4p   trb   trr   vdd   vdd  sky130_fd_pr__pfet_01v8 w=2    l=0.15 ad=0.58  as=0.58  pd=5.16  ps=5.16
Xt5n   clkr  trb   vss   vss  sky130_fd_pr__nfet_01v8 w=2    l=0.15 ad=0.58  as=0.58  pd=5.16  ps=5.16
Xt5p   clkr  trb   vdd   vdd  sky130_fd_pr__pfet_01v8 w=4    l=0.15 ad=1.16  as=1.16  pd=9.16  ps=9.16

* ----------------------------------------------------------------------------
* Wire loads
* ----------------------------------------------------------------------------
Cw_clkn  clkn  vss 5f
Cw_gi    gi    vss 1f
Cw_en    en    vss 3f
Cw_enb   enb   vss 5f
Cw_ea    ea    vss 1f
Cw_eb    eb    vss 1f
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
Cw_ta    ta    vss 1f
Cw_trr   trr   vss 2f
Cw_trb   trb   vss 2f

.ends tatchop_clkbuf
