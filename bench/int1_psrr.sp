int1_psrr first integrator supply rejection at 100 kHz
* ----------------------------------------------------------------------------
* int1_psrr.sp     First integrator differential PSRR
* ----------------------------------------------------------------------------

* ============================================================================
* Supplies and bias
* ============================================================================

.param ripple = 0
.param signal = 1

Vdd    vdd    0    dc {vdd}  ac {ripple}
Vcmi   cmi    0    {vcmi}
Vrun   run    0    {vdd}
Vchop  chop   0    0
Ibias  ibias  0    20u

* vcmo divider and the second integrator virtual ground both follow vdd
Rcm1   vdd    vcmo   200k
Rcm2   vcmo   0      200k
Evg2   vg2    0      vdd  0  0.5

* ============================================================================
* Integrator
* ============================================================================

Vinp   srcp   cmi    dc 0  ac {signal/2}
Vinn   srcn   cmi    dc 0  ac {signal/2}  180
Rsp    srcp   vinp   500
Rsn    srcn   vinn   500

X1     vinp vinn vgp vgn outp outn chop chop chop run ibias vcmo vdd 0 tatchop_int1

* dc servo in place of the DAC
* Without it the OTA offset of a mismatch sample drives the outputs to the
* rails at dc. The filter pole is far below 100 kHz, so the ac gains are kept.
Eos    osd    0      outp  outn  1
Ros    osd    osf    1g
Cos    osf    0      1
Gosp   vgp    0      osf   0     1m
Gosn   0      vgn    osf   0     1m

R2p    outp   vg2    14.3k
R2n    outn   vg2    14.3k
Cwp    outp   0      50f
Cwn    outn   0      50f

.control
save outp outn

* signal gain
ac lin 1 100k 100k
let gsig = mag(v(outp) - v(outn))

* supply gain
alterparam signal = 0
alterparam ripple = 1
reset
ac lin 1 100k 100k
let gsup = mag(v(outp) - v(outn))

let psrr = 20*log10(ac1.gsig/gsup)
echo "psrr_db = $&psrr"
let gdb = 20*log10(ac1.gsig)
echo "gain_db = $&gdb"
.endc

.end
