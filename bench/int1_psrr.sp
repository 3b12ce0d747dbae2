int1_psrr first integrator supply rejection at 100 kHz
* ----------------------------------------------------------------------------
* int1_psrr.sp     First integrator differential PSRR
* ----------------------------------------------------------------------------

* ============================================================================
* Supplies and bias
* ============================================================================

.param ripple = 0
.param signal = 1
.param trim_level = 0

Vdd    vdd    0    dc {vdd}  ac {ripple}
Vcmi   cmi    0    {vcmi}
Vrun   run    0    {vdd}
Vchop  chop   0    0
Vpda   pda    0    0
Vtrim  trim   0    {trim_level}

* bias block, with the second integrator's bias diode as its other load
Xbias  pda ibias ibias2 vcmo vdd 0 tatchop_bias
XMd2   ibias2 ibias2 0 0 sky130_fd_pr__nfet_01v8_lvt w=16 l=1 ad=4.64 as=4.64 pd=33.16 ps=33.16

* second integrator virtual ground follows vdd
Evg2   vg2    0      vdd  0  0.5

* ============================================================================
* Integrator
* ============================================================================

Vinp   srcp   cmi    dc 0  ac {signal/2}
Vinn   srcn   cmi    dc 0  ac {signal/2}  180
Rsp    srcp   vinp   500
Rsn    srcn   vinn   500

X1     vinp vinn vgp vgn vgp vgn outp outn cms cms chop chop chop run trim trim trim trim
+      ibias vcmo vdd 0 tatchop_int1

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
save outp outn vdd
op
let vdd_v = v(vdd)
set vdd_level = $&vdd_v

* Each trim code prints its own psrr_db, so the worse one is judged.
foreach code 0 15
if $code = 15
  alterparam trim_level = $vdd_level
end

* signal gain
alterparam signal = 1
alterparam ripple = 0
reset
ac lin 1 100k 100k
let gsig = mag(v(outp) - v(outn))
set signal_plot = $curplot

* supply gain
alterparam signal = 0
alterparam ripple = 1
reset
ac lin 1 100k 100k
let gsup = mag(v(outp) - v(outn))

let psrr = 20*log10({$signal_plot}.gsig/gsup)
echo "psrr_db = $&psrr"
let gdb = 20*log10({$signal_plot}.gsig)
echo "gain_code{$code}_db = $&gdb"
end
.endc

.end
