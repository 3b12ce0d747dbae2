tatchop piece_tight: the same 200 clocks at reltol = 1e-4 without bypass
* ----------------------------------------------------------------------------
* piece_tight.sp     Short convert piece, tight simulator settings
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

* input, 0.5 V peak differential, 500 ohm each leg
Vinp   inps  0 sin({vcmi} 0.25 100k)
Rinp   inps  vinp 500
Vinn   inns  0 sin({vcmi} -0.25 100k)
Rinn   inns  vinn 500

Xdut   vinp vinn clk pd vrefp vrefn code1 code0 ready vdd 0 tatchop

Ccode1 code1 0 5f
Ccode0 code0 0 5f
Cready ready 0 5f

.options klu bypass=0 reltol=1e-4
.control
save v(code1) v(code0) v(ready) v(xdut.xcore.out1p) v(xdut.xcore.out1n) v(xdut.xcore.out2p) v(xdut.xcore.out2n)
tran 0.5n 9.25u 0 2n
rusage all
set wr_singlescale
set wr_vecnames
wrdata piece.txt v(code1) v(code0) v(ready) v(xdut.xcore.out1p) v(xdut.xcore.out1n) v(xdut.xcore.out2p) v(xdut.xcore.out2n)
.endc

.end
