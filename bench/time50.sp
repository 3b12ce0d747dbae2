tatchop time50: CPU time of 50 whole-circuit clocks after ready
* ----------------------------------------------------------------------------
* time50.sp     CPU time of a short whole-circuit run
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

* outputs, loaded like a receiver's input flip-flops
Ccode1 code1 0 5f
Ccode0 code0 0 5f
Cready ready 0 5f

* Ready rises near 2.89 us at tt, so the run ends 50 converting periods later.
* A second transient in one deck is not possible, because the controller's
* Icarus simulation can run once only.
.options klu bypass=1
.control
save v(ready)
tran 0.5n 4.5875u 0 2n
rusage all
set wr_singlescale
set wr_vecnames
wrdata time50.txt v(ready)
.endc

.end
