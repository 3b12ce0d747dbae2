comparator offsets of the quantizer under mismatch
* ----------------------------------------------------------------------------
* quant_offset.sp     Input-referred comparator offsets, one sample a run
* ----------------------------------------------------------------------------

.param ts  = 31.25n
.param vcm = {vdd/2}
.param lev0 = -0.2369
.param lev1 = 0
.param lev2 = 0.2369

* ----------------------------------------------------------------------------
* Supplies and references
* ----------------------------------------------------------------------------
Vddq   vddq   0     {vdd}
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
* Two clocks settle, then the trial levels of comparators 0, 1 and 2
* follow in turn, one a clock.
Vstep  step   0     pwl(0 {lev1}
+  {1*ts+17n} {lev1} {1*ts+18n} {lev0}  {2*ts+17n} {lev0} {2*ts+18n} {lev1}
+  {3*ts+17n} {lev1} {3*ts+18n} {lev2})
Bsp    sp     0     v = {vcm} + 0.5*v(step)
Bsn    sn     0     v = {vcm} - 0.5*v(step)
Rsp    sp     inp   500
Rsn    sn     inn   500

* ----------------------------------------------------------------------------
* Quantizer
* ----------------------------------------------------------------------------
Xq     inp inn clkq clkr vrefp vrefn pda d0 d1 d2 db0 db1 db2 vddq 0  tatchop_quant

* DAC driver inputs
Cd0    d0     0     20f
Cd1    d1     0     20f
Cd2    d2     0     20f
Cdb0   db0    0     20f
Cdb1   db1    0     20f
Cdb2   db2    0     20f

.nodeset v(xq.q0)=0 v(xq.qb0)=1.5 v(xq.v0)=1.5 v(xq.vb0)=0
.nodeset v(xq.q1)=0 v(xq.qb1)=1.5 v(xq.v1)=1.5 v(xq.vb1)=0
.nodeset v(xq.q2)=0 v(xq.qb2)=1.5 v(xq.v2)=1.5 v(xq.vb2)=0

.control
save v(vddq) v(xq.q0) v(xq.q1) v(xq.q2)
save v(xq.a0) v(xq.b0) v(xq.a1) v(xq.b1) v(xq.a2) v(xq.b2)
let tsv = 31.25e-9

* A 1 mV decision needs tight tolerances, see the quant bench.
option reltol=1e-5 vntol=1e-8

* ----------------------------------------------------------------------------
* Bisection of each comparator's threshold
* ----------------------------------------------------------------------------
* The source window of +-96 mV is +-48 mV at the comparator, four times
* the widest offset sigma met (ff), and eight passes resolve 0.4 mV there.
let nominal = 0*vector(3)
let nominal[0] = -0.2369
let nominal[2] = 0.2369
let low  = nominal - 0.096
let high = nominal + 0.096
let trial = vector(3)
let pass = 0
while pass < 8
  let trial = (low + high)/2
  let t0 = trial[0]
  let t1 = trial[1]
  let t2 = trial[2]
  alterparam lev0 = $&t0
  alterparam lev1 = $&t1
  alterparam lev2 = $&t2
  reset
  tran 0.1n 1.66e-7
  let vh = v(vddq)[0]/2
  let k = 0
  while k < 3
    let tr = (2 + k)*tsv + 10e-9
    meas tran qk find v(xq.q$&k) at=$&tr
    if qk > vh
      let high[k] = trial[k]
    else
      let low[k] = trial[k]
    end
    let k = k + 1
  end
  let pass = pass + 1
end

* ----------------------------------------------------------------------------
* Offsets at the comparator inputs
* ----------------------------------------------------------------------------
* The last trial's input difference is read at each comparator just before
* its clock edge, so the resistor network's own mismatch stays out of it.
foreach n 0 1 2
  let vcmp   = v(xq.a$n) - v(xq.b$n)
  let tp     = (2 + $n)*tsv - 0.3e-9
  meas tran vp find vcmp at=$&tp
  let offset = vp*1000
  echo "offset_mv_$n = $&offset"
end
.endc
.end
