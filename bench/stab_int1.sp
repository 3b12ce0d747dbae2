stab_int1 first integrator loop stability
* ----------------------------------------------------------------------------
* stab_int1.sp     First integrator loop phase margins
* ----------------------------------------------------------------------------

* ============================================================================
* Supplies and bias
* ============================================================================

Vdd    vdd    0    {vdd}
Vcmi   cmi    0    {vcmi}
Vcmo   vcmo   0    {vdd/2}
Vrun   run    0    {vdd}
Vpda   pda    0    0
Vchop  chop   0    0
Vtrim  trim   0    0

* One bias block for each copy of int1, with int2's bias diode as its other
* load. int1's margin falls as its bias rises, and an ideal source would
* hold the bias at its typical value where the constant-gm block gives 0.7
* of it (ss, -40 C). The block is a fixture here, so it is included by file
* for the drawn block's own configuration.
.include $ROOT/spice/tatchop_bias.spice
Xbias1 pda ibias1 ibias21 vcmo1 vdd 0 tatchop_bias
XMd21  ibias21 ibias21 0 0 sky130_fd_pr__nfet_01v8_lvt w=16 l=1 ad=4.64 as=4.64 pd=33.16 ps=33.16
Xbias2 pda ibias2 ibias22 vcmo2 vdd 0 tatchop_bias
XMd22  ibias22 ibias22 0 0 sky130_fd_pr__nfet_01v8_lvt w=16 l=1 ad=4.64 as=4.64 pd=33.16 ps=33.16

* second integrator's virtual ground
Evg2   vg2    0    vdd  0  0.5

* ============================================================================
* Differential loop, opened at the OTA input
* ============================================================================
* The block's own R1, C1 and bank close the loop from outp and outn back to
* vgp and vgn. Ideal sources copy the dc level across the break. An inductor
* break made the kit resistors' voltage-dependent model ring in ac.

Rs1p   cmi    vin1p  500
Rs1n   cmi    vin1n  500
X1     vin1p vin1n vg1p vg1n in1p in1n out1p out1n cms1 cms1 chop chop chop run
+      trim trim trim trim ibias1 vcmo vdd 0 tatchop_int1

Rf1p   vg1p   f1p    1g
Rf1n   vg1n   f1n    1g
Cf1p   f1p    0      1
Cf1n   f1n    0      1
E1p    in1p   t1p    f1p  0  1
E1n    in1n   t1n    f1n  0  1
Vt1p   t1p    0      dc 0  ac 0.5
Vt1n   t1n    0      dc 0  ac 0.5  180

* second integrator's input, R2 and the wire to it
XR21p  out1p  vg2    0  sky130_fd_pr__res_high_po_1p41  l=60.9
XR21n  out1n  vg2    0  sky130_fd_pr__res_high_po_1p41  l=60.9
Cw1p   out1p  0      50f
Cw1n   out1n  0      50f

* ============================================================================
* Common-mode loop, opened at the CMFB amplifier input
* ============================================================================

Rs2p   cmi    vin2p  500
Rs2n   cmi    vin2n  500
X2     vin2p vin2n vg2p vg2n vg2p vg2n out2p out2n cms2 cmin2 chop chop chop run
+      trim trim trim trim ibias2 vcmo vdd 0 tatchop_int1

Rf2    cms2   f2     1g
Cf2    f2     0      1
E2     cmin2  t2     f2  0  1
Vt2    t2     0      dc 0  ac 1

XR22p  out2p  vg2    0  sky130_fd_pr__res_high_po_1p41  l=60.9
XR22n  out2n  vg2    0  sky130_fd_pr__res_high_po_1p41  l=60.9
Cw2p   out2p  0      50f
Cw2n   out2n  0      50f

.control
save out1p out1n vcmo vdd vg1p vg1n in1p in1n cms2 cmin2
op
let ocm = 1000*((v(out1p) + v(out1n))/2 - v(vcmo))
echo "ocm_mv = $&ocm"
let vdd_v = v(vdd)
set vdd_level = $&vdd_v
set wr_singlescale
set wr_vecnames

foreach code 0 15
if $code = 15
  alter vtrim dc = $vdd_level
end
ac dec 40 10 10g

* OTA gain, loaded by C1, the bank and R1
let aota_db = db((v(out1p) - v(out1n))/(v(in1p) - v(in1n)))
meas ac gbw when aota_db=0 cross=last
meas ac a_1k find aota_db at=1k
let gbwm = gbw/1e6
echo "gbw_code{$code}_mhz = $&gbwm"
echo "gain_code{$code}_db = $&a_1k"

* loop gains
let tdm = -(v(vg1p) - v(vg1n))/(v(in1p) - v(in1n))
let tcm = -v(cms2)/v(cmin2)
let loop_re = real(tdm)
let loop_im = imag(tdm)
wrdata loop_diff_code{$code}.txt loop_re loop_im
let loop_re = real(tcm)
let loop_im = imag(tcm)
wrdata loop_cm_code{$code}.txt loop_re loop_im
end
.endc

.end
