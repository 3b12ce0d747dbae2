tatchop int1_noise: first-integrator input noise, chopper translation in the post
* ----------------------------------------------------------------------------
* int1_noise.sp     First-integrator noise with the DAC and bias
* ----------------------------------------------------------------------------

* supplies and references
Vdd    vdd   0 {vdd}
Vrefp  refp  0 {vrefp}
Rrefp  refp  vrefp 10
Vrefn  refn  0 {vrefn}
Rrefn  refn  vrefn 10

* controls, chopper paths straight, DAC at +1/3
Vpda   pda   0 0
Vrun   run   0 {vdd}
Vchopa chopa 0 0
Vchopb chopb 0 0
Vchopc chopc 0 0
Vtrim  trim  0 {trim_level}
.param trim_level = 0
Vd0    d0    0 {vdd}
Vd1    d1    0 {vdd}
Vd2    d2    0 0
Vdb0   db0   0 0
Vdb1   db1   0 0
Vdb2   db2   0 {vdd}

* input balancing the DAC level, noiseless 500 ohm legs
Vinp   inps  0 dc {vcmi + 1/6} ac 1
Rinp   inps  vinp 500 noisy=0
Vinn   inns  0 dc {vcmi - 1/6}
Rinn   inns  vinn 500 noisy=0

Xbias  pda ibias1 ibias2 vcmo vdd 0 tatchop_bias
Xint1  vinp vinn vgp vgn vgp vgn out1p out1n cms cms chopa chopb chopc run
+      trim trim trim trim ibias1 vcmo vdd 0 tatchop_int1
Xdac   d0 d1 d2 db0 db1 db2 vgp vgn vrefp vrefn pda vdd 0 tatchop_dac

* second integrator's R2 into its virtual ground
Vvg2   vg2   0 {vdd/2}
XR2p   out1p vg2 0 sky130_fd_pr__res_high_po_1p41 l=60.9
XR2n   out1n vg2 0 sky130_fd_pr__res_high_po_1p41 l=60.9
Ibias2 ibias2 0 0

* DC path for the operating point
* An integrator has no DC operating point of its own. 100 Mohm across each
* C1 sets one and puts a pole at about 180 Hz, far below 20 kHz.
Rdcp   vgp   out1n 100Meg noisy=0
Rdcn   vgn   out1p 100Meg noisy=0

.control
op
let vdd_v = v(vdd)
set vdd_level = $&vdd_v
set filetype=ascii

foreach code 0 15
if $code = 15
  alterparam trim_level = $vdd_level
  reset
end
noise v(out1p, out1n) Vinp dec 20 1k 2G 1
setplot previous
write int1_noise_code{$code}.raw
end
.endc

.end
