quantizer thresholds and decision time with the DAC as load
* ----------------------------------------------------------------------------
* quant.sp     Quantizer thresholds and comparator decision time
* ----------------------------------------------------------------------------

.param ts    = 31.25n
.param vcm   = {vdd/2}
.param od    = 2m
.param src0  = -0.2369
.param src1  = 0
.param src2  = 0.2369
.param sel   = 1

* ----------------------------------------------------------------------------
* Supplies and references
* ----------------------------------------------------------------------------
Vddq   vddq   0     {vdd}
Vddd   vddd   0     {vdd}
Vrp    vrp    0     {vrefp}
Vrn    vrn    0     {vrefn}
Rrp    vrp    vrefp 10
Rrn    vrn    vrefn 10
Vpda   pda    0     0

* ----------------------------------------------------------------------------
* Clocks
* ----------------------------------------------------------------------------
Vclkq  clkq   0     pulse(0 {vdd} 0     0.2n 0.2n {ts/2-0.2n} {ts})
Vclkr  clkr   0     pulse(0 {vdd} 3.75n 0.2n 0.2n {ts/2-0.2n} {ts})

* ----------------------------------------------------------------------------
* Differential input
* ----------------------------------------------------------------------------
* The ramp is slow only across the three nominal thresholds, with 100
* clocks over 32 mV at each, and steps quickly between them.
Vramp  ramp   0     pwl(0 -0.253 {10*ts} -0.253 {110*ts} -0.221 {120*ts} -0.016
+                       {220*ts} 0.016 {230*ts} 0.221 {330*ts} 0.253)

* Four clocks at each source-referred threshold, alternately above and
* below it by the overdrive, with every change made in the reset phase.
* The first six clocks are left for start-up, which takes about five.
Vstep  step   0     pwl(0 {src0-od}
+  {6*ts+17n} {src0-od} {6*ts+18n} {src0+od}  {7*ts+17n} {src0+od} {7*ts+18n} {src0-od}
+  {8*ts+17n} {src0-od} {8*ts+18n} {src0+od}  {9*ts+17n} {src0+od} {9*ts+18n} {src0-od}
+  {10*ts+17n} {src0-od} {10*ts+18n} {src1-od}  {11*ts+17n} {src1-od} {11*ts+18n} {src1+od}
+  {12*ts+17n} {src1+od} {12*ts+18n} {src1-od}  {13*ts+17n} {src1-od} {13*ts+18n} {src1+od}
+  {14*ts+17n} {src1+od} {14*ts+18n} {src1-od}  {15*ts+17n} {src1-od} {15*ts+18n} {src2-od}
+  {16*ts+17n} {src2-od} {16*ts+18n} {src2+od}  {17*ts+17n} {src2+od} {17*ts+18n} {src2-od}
+  {18*ts+17n} {src2-od} {18*ts+18n} {src2+od}  {19*ts+17n} {src2+od} {19*ts+18n} {src2-od})

* sel picks the ramp (1) or the steps (0)
Vsel   sel    0     {sel}
Bsp    sp     0     v = {vcm} + 0.5*(v(sel)*v(ramp) + (1-v(sel))*v(step))
Bsn    sn     0     v = {vcm} - 0.5*(v(sel)*v(ramp) + (1-v(sel))*v(step))
Rsp    sp     inp   500
Rsn    sn     inn   500

* ----------------------------------------------------------------------------
* Quantizer and DAC
* ----------------------------------------------------------------------------
Xq     inp inn clkq clkr vrefp vrefn pda d0 d1 d2 db0 db1 db2 vddq 0  tatchop_quant
Xd     d0 d1 d2 db0 db1 db2 vgp vgn vrefp vrefn pda vddd 0          tatchop_dac
Vvg    vg     0     0.5
Rvgp   vg     vgp   300
Rvgn   vg     vgn   300

* start every latch in a defined state to avoid a metastable operating point
.nodeset v(xq.q0)=0 v(xq.qb0)=1.5 v(xq.v0)=1.5 v(xq.vb0)=0
.nodeset v(xq.q1)=0 v(xq.qb1)=1.5 v(xq.v1)=1.5 v(xq.vb1)=0
.nodeset v(xq.q2)=0 v(xq.qb2)=1.5 v(xq.v2)=1.5 v(xq.vb2)=0

* kit buffer inputs on d
Cd0    d0     0     5f
Cd1    d1     0     5f
Cd2    d2     0     5f

.control
save v(vddq) v(vrefp) v(vrefn) v(inp) v(inn) v(sp) v(sn) v(clkq) v(d0) v(d1) v(d2) v(xq.q0) v(xq.q1) v(xq.q2)
save v(xq.a0) v(xq.b0) v(xq.a1) v(xq.b1) v(xq.a2) v(xq.b2)
save i(vddq) i(vddd) i(vrp)
let tsv = 31.25e-9

* ----------------------------------------------------------------------------
* Thresholds from the slow ramp
* ----------------------------------------------------------------------------
tran 0.1n 10.47u
let vh   = v(vddq)[0]/2
let vdif = v(inp) - v(inn)
let vsrc = v(sp) - v(sn)
let thr  = vector(3)
let srcv = vector(3)
let cmpv = vector(3)
let gain = vector(3)
* The search starts with the slow ramp, after start-up, because a comparator
* that powers up in the wrong state rises once in the first clocks.
let tramp = 10*tsv
let k = 0
while k < 3
  let vcmp = v(xq.a$&k) - v(xq.b$&k)
  let tcr  = 0
  meas tran tcr when v(d$&k)=$&vh rise=1 from=$&tramp
  let n   = floor((tcr - 1e-9)/tsv)
  let ta  = (n - 1)*tsv + 0.1e-9
  let tb  = n*tsv + 0.1e-9
  let tc  = (n - 20)*tsv + 0.1e-9
  meas tran va find vdif at=$&ta
  meas tran vb find vdif at=$&tb
  meas tran sa find vsrc at=$&ta
  meas tran sb find vsrc at=$&tb
  meas tran sc find vsrc at=$&tc
  meas tran ca find vcmp at=$&ta
  meas tran cb find vcmp at=$&tb
  meas tran cc find vcmp at=$&tc
  let thr[k]  = (va + vb)/2
  let srcv[k] = (sa + sb)/2
  let cmpv[k] = (ca + cb)/2
  let gain[k] = (cb - cc)/(sb - sc)
  let k = k + 1
end
let vrd    = v(vrefp) - v(vrefn)
meas tran vref avg vrd from=$&tb
let thlo   = thr[0]*1000
let thmid  = thr[1]*1000
let thhi   = thr[2]*1000
let iq     = -mean(i(vddq))*1e6
let id     = -mean(i(vddd))*1e6
let ir     = -mean(i(vrp))*1e6
echo "th_lo_mv = $&thlo"
echo "th_mid_mv = $&thmid"
echo "th_hi_mv = $&thhi"
echo "vref_v = $&vref"
echo "idd_quant_ua = $&iq"
echo "idd_dac_ua = $&id"
echo "irefp_ua = $&ir"

* ----------------------------------------------------------------------------
* Decision time with 2 mV of overdrive at the comparator
* ----------------------------------------------------------------------------
* Each step is centred where the comparator's own input difference is zero
* and sized by the measured gain from the source to it. The comparator runs
* at 1e-5 of relative tolerance here, because at the defaults the
* integration alone moves a 1 mV decision by more than 1 mV.
let odsrc = 2e-3/gain[1]
let s0    = srcv[0] - cmpv[0]/gain[0]
let s1    = srcv[1] - cmpv[1]/gain[1]
let s2    = srcv[2] - cmpv[2]/gain[2]
alterparam src0 = $&s0
alterparam src1 = $&s1
alterparam src2 = $&s2
alterparam od   = $&odsrc
alterparam sel  = 0
reset
option reltol=1e-5 vntol=1e-8
tran 0.1n 0.66u
let vh = v(vddq)[0]/2
* A decision missed within its period leaves tq at 1 s, far outside any limit.
foreach n 7 8 9 10 12 13 14 15 17 18 19 20
  let k    = floor(($n - 6)/5)
  let vcmp = v(xq.a$&k) - v(xq.b$&k)
  let t0   = $n*tsv + 0.1e-9
  let t1   = t0 + tsv
  let tp   = t0 - 0.3e-9
  let tq   = 1
  meas tran tq when v(xq.q$&k)=$&vh cross=1 from=$&t0 to=$&t1
  meas tran vp find vcmp at=$&tp
  let td = (tq - t0)*1e9
  let ovd = vp*1000
  echo "decision_ns_$n = $&td"
  echo "overdrive_mv_$n = $&ovd"
end
.endc
.end
