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
Vchop  chop   0    0
Vtrim  trim   0    0
Ibias1 ibias1 0    20u
Ibias2 ibias2 0    20u
Ibias3 ibias3 0    20u

* second integrator virtual ground
Evg2   vg2    0    vdd  0  0.5

* ============================================================================
* Integrator as built
* ============================================================================

Rs1p   cmi    vin1p  500
Rs1n   cmi    vin1n  500
X1     vin1p vin1n vg1p vg1n out1p out1n chop chop chop run trim trim trim trim ibias1 vcmo vdd 0
+      tatchop_int1
R21p   out1p  vg2    14.3k
R21n   out1n  vg2    14.3k
Cw1p   out1p  0      50f
Cw1n   out1n  0      50f

* ============================================================================
* Differential loop, opened at the OTA input
* ============================================================================
* The OTA copies carry kit R1 and C1 of the same sizes as the block, and the
* whole C1 bank as one capacitor of fifteen units behind one switch of the
* bank's total width, driven by the trim level.

Rs2p   cmi    vin2p  500
Rs2n   cmi    vin2n  500
XR12p  vin2p  vg2p   0  sky130_fd_pr__res_high_po_5p73  l=78.5
XR12n  vin2n  vg2n   0  sky130_fd_pr__res_high_po_5p73  l=78.5
XC12p  vg2p   out2n     sky130_fd_pr__cap_mim_m3_1  w=64.71  l=64.71
XC12n  vg2n   out2p     sky130_fd_pr__cap_mim_m3_1  w=64.71  l=64.71
XM12p  vg2p   trim   b2p  0  sky130_fd_pr__nfet_01v8  w=15  l=0.15  ad=4.35  as=4.35  pd=31.16  ps=31.16
XM12n  vg2n   trim   b2n  0  sky130_fd_pr__nfet_01v8  w=15  l=0.15  ad=4.35  as=4.35  pd=31.16  ps=31.16
XCb2p  b2p    out2n     sky130_fd_pr__cap_mim_m3_1  w=40.43  l=40.43
XCb2n  b2n    out2p     sky130_fd_pr__cap_mim_m3_1  w=40.43  l=40.43

* break, closed at dc through the filtered copies
* Ideal sources copy the dc level across the break. An inductor break made the
* kit resistors' voltage-dependent model ring at high frequency in ac.
Rf2p   vg2p   f2p    1g
Rf2n   vg2n   f2n    1g
Cf2p   f2p    0      1
Cf2n   f2n    0      1
E2p    in2p   t2p    f2p  0  1
E2n    in2n   t2n    f2n  0  1
Vt2p   t2p    0      dc 0  ac 0.5
Vt2n   t2n    0      dc 0  ac 0.5  180

X2     in2p in2n out2p out2n cms2 cms2 chop chop chop ibias2 vcmo vdd 0 tatchop_int1_ota
R22p   out2p  vg2    14.3k
R22n   out2n  vg2    14.3k
Cw2p   out2p  0      50f
Cw2n   out2n  0      50f

* ============================================================================
* Common-mode loop, opened at the CMFB amplifier input
* ============================================================================

Rs3p   cmi    vin3p  500
Rs3n   cmi    vin3n  500
XR13p  vin3p  vg3p   0  sky130_fd_pr__res_high_po_5p73  l=78.5
XR13n  vin3n  vg3n   0  sky130_fd_pr__res_high_po_5p73  l=78.5
XC13p  vg3p   out3n     sky130_fd_pr__cap_mim_m3_1  w=64.71  l=64.71
XC13n  vg3n   out3p     sky130_fd_pr__cap_mim_m3_1  w=64.71  l=64.71
XM13p  vg3p   trim   b3p  0  sky130_fd_pr__nfet_01v8  w=15  l=0.15  ad=4.35  as=4.35  pd=31.16  ps=31.16
XM13n  vg3n   trim   b3n  0  sky130_fd_pr__nfet_01v8  w=15  l=0.15  ad=4.35  as=4.35  pd=31.16  ps=31.16
XCb3p  b3p    out3n     sky130_fd_pr__cap_mim_m3_1  w=40.43  l=40.43
XCb3n  b3n    out3p     sky130_fd_pr__cap_mim_m3_1  w=40.43  l=40.43

* break, closed at dc through the filtered copy
Rf3    cms3   f3     1g
Cf3    f3     0      1
E3     cmin3  t3     f3  0  1
Vt3    t3     0      dc 0  ac 1

X3     vg3p vg3n out3p out3n cms3 cmin3 chop chop chop ibias3 vcmo vdd 0 tatchop_int1_ota
R23p   out3p  vg2    14.3k
R23n   out3n  vg2    14.3k
Cw3p   out3p  0      50f
Cw3n   out3n  0      50f

.control
save out1p out1n vcmo vdd vg2p vg2n in2p in2n out2p out2n cms3 cmin3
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

* OTA gain
let aota_db = db((v(out2p) - v(out2n))/(v(in2p) - v(in2n)))
meas ac gbw when aota_db=0 cross=last
meas ac a_1k find aota_db at=1k
let gbwm = gbw/1e6
echo "gbw_code{$code}_mhz = $&gbwm"
echo "gain_code{$code}_db = $&a_1k"

* loop gains
let tdm = -(v(vg2p) - v(vg2n))/(v(in2p) - v(in2n))
let tcm = -v(cms3)/v(cmin3)
let loop_re = real(tdm)
let loop_im = imag(tdm)
wrdata loop_diff_code{$code}.txt loop_re loop_im
let loop_re = real(tcm)
let loop_im = imag(tcm)
wrdata loop_cm_code{$code}.txt loop_re loop_im
end
.endc

.end
