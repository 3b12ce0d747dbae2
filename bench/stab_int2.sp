stab_int2
* ----------------------------------------------------------------------------
* stab_int2.sp     Second integrator loop stability
* ----------------------------------------------------------------------------

* ----------------------------------------------------------------------------
* Supplies and bias
* ----------------------------------------------------------------------------

vdd      vdd   0     {vdd}
vss      vss   0     0
vcm      cm    0     {vdd/2}
vcmo     vcmo  0     {vdd/2}   ac 0
vrun     run   0     {vdd}
vbias    vb    0     {vdd}
ibias    vb    ibias 20u

* ----------------------------------------------------------------------------
* Drive from the first integrator
* ----------------------------------------------------------------------------
* The first integrator's output impedance is taken as 300 ohm per side.

vsp      sp    cm    0   ac  0.5
vsn      sn    cm    0   ac -0.5
rsp      sp    inp   300
rsn      sn    inn   300

* ----------------------------------------------------------------------------
* Device under test
* ----------------------------------------------------------------------------

* trim code 0, then 15 from the control block
vtrim    trim  0     0
x1 inp inn outp outn run trim trim trim trim ibias vcmo vdd vss tatchop_int2

* ----------------------------------------------------------------------------
* Quantizer load
* ----------------------------------------------------------------------------
* three 100k ladder branches and 100f of comparator input per side

vtap     tap   0     0.5
xqp1     outp  tap   vss  sky130_fd_pr__res_high_po_0p35  l=99.5
xqp2     outp  tap   vss  sky130_fd_pr__res_high_po_0p35  l=99.5
xqp3     outp  tap   vss  sky130_fd_pr__res_high_po_0p35  l=99.5
xqn1     outn  tap   vss  sky130_fd_pr__res_high_po_0p35  l=99.5
xqn2     outn  tap   vss  sky130_fd_pr__res_high_po_0p35  l=99.5
xqn3     outn  tap   vss  sky130_fd_pr__res_high_po_0p35  l=99.5
xcqp     outp  vss        sky130_fd_pr__cap_mim_m3_1      w=7.07 l=7.07
xcqn     outn  vss        sky130_fd_pr__cap_mim_m3_1      w=7.07 l=7.07

* ----------------------------------------------------------------------------
* Output injection for the feedback path
* ----------------------------------------------------------------------------

iop      0     outp  0   ac  0
ion      0     outn  0   ac  0

.control
save outp outn x1.vgp2 x1.vgn2 x1.cm vcmo vdd vdd#branch
op
let idd_ua = -i(vdd)*1e6
echo "idd_ua = $&idd_ua"

let vdd_v = v(vdd)
set vdd_level = $&vdd_v
foreach code 0 15
if $code = 15
  alter vtrim dc = $vdd_level
end
alter vsp acmag = 0.5
alter vsn acmag = -0.5
alter iop acmag = 0
alter ion acmag = 0
alter vcmo acmag = 0

* The virtual grounds are inside the cell, so the loop is opened at the OTA
* input from two runs: T = -A*beta, with A = vo/vg while the input is driven
* and beta = vg/vo while the outputs are driven.

* forward gain, input driven
ac dec 50 1k 3g
set forward = $curplot
let vg1 = v(x1.vgp2) - v(x1.vgn2)
let vo1 = v(outp) - v(outn)
let gain_db = db(vo1/vg1)
meas ac f_unity when gain_db=0 fall=last
let gbw_mhz = f_unity/1e6
echo "gbw_code{$code}_mhz = $&gbw_mhz"

* feedback factor, outputs driven
alter vsp acmag = 0
alter vsn acmag = 0
alter iop acmag = 1u
alter ion acmag = -1u
ac dec 50 1k 3g
let vg2 = v(x1.vgp2) - v(x1.vgn2)
let vo2 = v(outp) - v(outn)

* differential loop gain
let t = -({$forward}.vo1/{$forward}.vg1)*(vg2/vo2)
let loop_re = real(t)
let loop_im = imag(t)
set wr_singlescale
set wr_vecnames
wrdata loop_diff_code{$code}.txt loop_re loop_im

* The error pair sees vcmo with the opposite sign of the sensed common mode,
* so the sense node follows vcmo as T/(1 + T) and T = h/(1 - h).

* common-mode loop gain
alter iop acmag = 0
alter ion acmag = 0
alter vcmo acmag = 1
ac dec 50 1k 3g
let h = v(x1.cm)/v(vcmo)
let tc = h/(1 - h)
let loop_re = real(tc)
let loop_im = imag(tc)
wrdata loop_cm_code{$code}.txt loop_re loop_im
end
.endc

.end
