tatchop clkbuf: clock buffer delays, gating runts and power-down current
* ----------------------------------------------------------------------------
* clkbuf.sp     Clock buffer alone, loaded as in the modulator
* ----------------------------------------------------------------------------

.param ts = 31.25n

* ----------------------------------------------------------------------------
* Supply and inputs
* ----------------------------------------------------------------------------
Vdd    vdd    0     {vdd}
Vclk   clks   0     pulse(0 {vdd} 0 0.5n 0.5n {ts/2-0.5n} {ts})
Rclk   clks   clk   50

* pd from its pin, held high for the first four periods, then toggled while
* clk is high and while it is low
Vpd    pds    0     pwl(0 {vdd}
+  {4*ts+5n}  {vdd} {4*ts+5.5n}  0
+  {16*ts+5n} 0     {16*ts+5.5n} {vdd}
+  {19*ts+12n} {vdd} {19*ts+12.5n} 0
+  {22*ts+20n} 0    {22*ts+20.5n} {vdd}
+  {24*ts+25n} {vdd} {24*ts+25.5n} 0)
Rpd    pds    pd    50

* run from a controller buffer, toggled while clk is high and while it is low
Vrun   runs   0     pwl(0 0
+  {7*ts+8n}  0     {7*ts+8.2n}  {vdd}
+  {12*ts+4n} {vdd} {12*ts+4.2n} 0
+  {14*ts+20n} 0    {14*ts+20.2n} {vdd})
Rrun   runs   run   500

* ----------------------------------------------------------------------------
* Clock buffer and its loads
* ----------------------------------------------------------------------------
* clkq: three comparator clock inverters (6 um of gate each) and wire
* clkr: three flip-flop clock inverters (1.5 um each) and wire
* clkd: the controller's clock pins through its kit buffer, and wire
Xclk   clk pd run clkq clkr clkd vdd 0  tatchop_clkbuf
Cq     clkq   0     50f
Cr     clkr   0     25f
Cd     clkd   0     60f
Crun   run    0     30f

.options klu
.control
save v(clk) v(pd) v(run) v(clkq) v(clkr) v(clkd) i(vdd)
tran 20p 843.75n 0 50p

* supply current with pd high and clk running
meas tran idd avg i(vdd) from=15.625n to=109.375n
let ipd = -idd*1e6
echo "ipd_ua = $&ipd"

set wr_singlescale
set wr_vecnames
wrdata clkbuf.txt v(clk) v(pd) v(run) v(clkq) v(clkr) v(clkd)
.endc
.end
