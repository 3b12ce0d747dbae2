tatchop dac_match: unit element currents of the feedback DAC
* ----------------------------------------------------------------------------
* dac_match.sp     Element matching of tatchop_dac
* ----------------------------------------------------------------------------

.param sel0 = 0
.param sel1 = 0
.param sel2 = 0

* ----------------------------------------------------------------------------
* Supplies and references
* ----------------------------------------------------------------------------
Vdd    vdd    0     {vdd}
Vrp    vrp    0     {vrefp}
Vrn    vrn    0     {vrefn}
Rrp    vrp    vrefp 10
Rrn    vrn    vrefn 10
Vpda   pdas   0     0
Rpda   pdas   pda   500

* ----------------------------------------------------------------------------
* Element selects
* ----------------------------------------------------------------------------
Vd0    d0s    0     {vdd*sel0}
Vd1    d1s    0     {vdd*sel1}
Vd2    d2s    0     {vdd*sel2}
Vb0    db0s   0     {vdd*(1-sel0)}
Vb1    db1s   0     {vdd*(1-sel1)}
Vb2    db2s   0     {vdd*(1-sel2)}
Rd0    d0s    d0    500
Rd1    d1s    d1    500
Rd2    d2s    d2    500
Rb0    db0s   db0   500
Rb1    db1s   db1   500
Rb2    db2s   db2   500

* ----------------------------------------------------------------------------
* DAC into held virtual grounds
* ----------------------------------------------------------------------------
Xdac   d0 d1 d2 db0 db1 db2 vgp vgn vrefp vrefn pda vdd 0  tatchop_dac
Vvgp   vgp    0     0.5
Vvgn   vgn    0     0.5

.control
* Switch resistance is read as its share of the unit resistor, from the
* drops across each in series.

* With d high the n side of an element goes to vrefp and the p side to
* vrefn, so each element's step from the all-low state is read on both sides.
op
let ip0 = i(vvgp)
let in0 = i(vvgn)
set basep = "$&ip0"
set basen = "$&in0"

* switch drops against resistor drops, all elements low
let ron = 0
foreach k 0 1 2
  let rp = (v(vrefp) - v(xdac.up$k))/(v(xdac.up$k) - v(vgp))
  let rn = (v(xdac.un$k) - v(vrefn))/(v(vgn) - v(xdac.un$k))
  let ron = max(ron, max(rp, rn))
end
set ronlow = "$&ron"
foreach k 0 1 2
  alterparam sel0 = 0
  alterparam sel1 = 0
  alterparam sel2 = 0
  alterparam sel$k = 1
  reset
  op
  let sp = abs(i(vvgp) - $basep)
  let sn = abs(i(vvgn) - $basen)
  set stepp$k = "$&sp"
  set stepn$k = "$&sn"
  let rp = (v(xdac.up$k) - v(vrefn))/(v(vgp) - v(xdac.up$k))
  let rn = (v(vrefp) - v(xdac.un$k))/(v(xdac.un$k) - v(vgn))
  let ron = max($ronlow, max(rp, rn))
  set ronlow = "$&ron"
end

let stepp = vector(3)
let stepn = vector(3)
let stepp[0] = $stepp0
let stepp[1] = $stepp1
let stepp[2] = $stepp2
let stepn[0] = $stepn0
let stepn[1] = $stepn1
let stepn[2] = $stepn2
let errp = 100*vecmax(abs(stepp - mean(stepp)))/mean(stepp)
let errn = 100*vecmax(abs(stepn - mean(stepn)))/mean(stepn)
let err  = errp
if errn > errp
  let err = errn
end
let unit = 1e6*mean(stepn)
let ronpct = 100*$ronlow
echo "unit_step_ua = $&unit"
echo "unit_err_p_pct = $&errp"
echo "unit_err_n_pct = $&errn"
echo "unit_err_pct = $&err"
echo "ron_pct = $&ronpct"

* The first element's deviation from its side's mean has sqrt(2/3) of the
* element spread, so it is scaled up by sqrt(3/2) and its spread over the
* samples reads as one element's sigma.
let devp = 100*sqrt(1.5)*(stepp - mean(stepp))/mean(stepp)
let dev0 = devp[0]
echo "unit_dev_pct = $&dev0"
.endc
.end
