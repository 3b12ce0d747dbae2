tatchop wake: pd falling to ready, integrator common modes at ready
* ----------------------------------------------------------------------------
* wake.sp     Wake-up from power-down
* ----------------------------------------------------------------------------

.include $ROOT/spice/tatchop.spice

* supplies and references
Vdd    vdd   0 {vdd}
Vrefp  refp  0 {vrefp}
Rrefp  refp  vrefp 10
Vrefn  refn  0 {vrefn}
Rrefn  refn  vrefn 10

* clock and power-down, 50 ohm sources with 0.5 ns edges
Vclk   clks  0 pulse(0 {vdd} 0 0.5n 0.5n 15.125n 31.25n)
Rclk   clks  clk 50
Vpd    pds   0 pwl(0 {vdd} 100n {vdd} 100.5n 0)
Rpd    pds   pd 50

* input at its common mode, 500 ohm each leg
Vinp   inps  0 {vcmi}
Rinp   inps  vinp 500
Vinn   inns  0 {vcmi}
Rinn   inns  vinn 500

Xdut   vinp vinn clk pd vrefp vrefn code1 code0 ready vdd 0 tatchop

Ccode1 code1 0 5f
Ccode0 code0 0 5f
Cready ready 0 5f

.options klu bypass=1
.control
* int2's virtual grounds and tail are read by schematic name, so they go
* once int2 is drawn (label them in its top cell then).
save v(ready) v(xdut.xcore.out1p) v(xdut.xcore.out1n) v(xdut.xcore.out2p) v(xdut.xcore.out2n) v(xdut.xcore.trim3)
+ v(xdut.xcore.trim2) v(xdut.xcore.trim1) v(xdut.xcore.trim0)
+ v(xdut.xcore.xint2.vgp2) v(xdut.xcore.xint2.vgn2) v(xdut.xcore.xint2.tail)
tran 0.5n 5u 0 2n
set wr_singlescale
set wr_vecnames
wrdata wake.txt v(ready) v(xdut.xcore.out1p) v(xdut.xcore.out1n) v(xdut.xcore.out2p) v(xdut.xcore.out2n) v(xdut.xcore.trim3)
+ v(xdut.xcore.trim2) v(xdut.xcore.trim1) v(xdut.xcore.trim0)
+ v(xdut.xcore.xint2.vgp2) v(xdut.xcore.xint2.vgn2) v(xdut.xcore.xint2.tail)
.endc

.end
