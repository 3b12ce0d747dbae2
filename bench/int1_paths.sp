tatchop int1_paths: gain and offset of each chopped path of OTA1
* ----------------------------------------------------------------------------
* int1_paths.sp     Transconductance and offset of the int1 paths
* ----------------------------------------------------------------------------

* ============================================================================
* Supplies and controls
* ============================================================================

Vdd    vdd    0     {vdd}
Vpda   pda    0     0
Vrun   run    0     {vdd}
Vtrim  trim   0     0
Vcmi   cmi    0     {vcmi}
Vchop  chops  0     0
Rchop  chops  chop  500
Vidle  idle   0     0

* ============================================================================
* Reference integrator
* ============================================================================
* A whole tatchop_int1 with its own bias block sets the voltage at which the
* paths' outputs are held. R1-valued resistors across C1 close it at DC with
* unity gain, so its outputs sit at vcmo whatever its own offset.

Xbiasr pda ibiasr ibias2r vcmo vdd 0 tatchop_bias
XMd2r  ibias2r ibias2r 0 0 sky130_fd_pr__nfet_01v8_lvt w=16 l=1 ad=4.64 as=4.64 pd=33.16 ps=33.16

Rrp    cmi    vrp   500
Rrn    cmi    vrn   500
Xref   vrp vrn vgpr vgnr vgpr vgnr outpr outnr cmsr cmsr idle idle idle run
+      trim trim trim trim ibiasr vcmo vdd 0 tatchop_int1
Rdcp   vgpr   outnr  4.5k
Rdcn   vgnr   outpr  4.5k

* second integrator's R2 into its virtual ground
Vvg2   vg2    0     {vdd/2}
XR2p   outpr  vg2   0  sky130_fd_pr__res_high_po_1p41 l=60.9
XR2n   outnr  vg2   0  sky130_fd_pr__res_high_po_1p41 l=60.9

* ============================================================================
* Paths under test
* ============================================================================

* bias block and a copy of OTA1's bias diode
Xbias  pda ibias ibias2 vcmb vdd 0 tatchop_bias
XMd2   ibias2 ibias2 0 0 sky130_fd_pr__nfet_01v8_lvt w=16 l=1 ad=4.64 as=4.64 pd=33.16 ps=33.16
XMb    ibias  ibias  vdd vdd sky130_fd_pr__pfet_01v8 w=40 l=1 ad=11.6 as=11.6 pd=81.16 ps=81.16
Cw_ibias ibias 0 20f

* one phase driver a path, all on one chop line
Xpha   chop  psa  psa_b  pca  pca_b  vdd  0  tatchop_int1_phases
Xphb   chop  psb  psb_b  pcb  pcb_b  vdd  0  tatchop_int1_phases
Xphc   chop  psc  psc_b  pcc  pcc_b  vdd  0  tatchop_int1_phases

* differential inputs about vcmi, one sweep source a path
Vdiffa diffa  0     0
Vdiffb diffb  0     0
Vdiffc diffc  0     0
Eap    sap    cmi   diffa  0   0.5
Ean    san    cmi   diffa  0  -0.5
Ebp    sbp    cmi   diffb  0   0.5
Ebn    sbn    cmi   diffb  0  -0.5
Ecp    scp    cmi   diffc  0   0.5
Ecn    scn    cmi   diffc  0  -0.5
Rap    sap    inpa  500
Ran    san    inna  500
Rbp    sbp    inpb  500
Rbn    sbn    innb  500
Rcp    scp    inpc  500
Rcn    scn    innc  500

Xpa    inpa  inna  sumpa  sumna  ibias  ncmfb  psa  psa_b  pca  pca_b  vdd  0  tatchop_int1_path
Xpb    inpb  innb  sumpb  sumnb  ibias  ncmfb  psb  psb_b  pcb  pcb_b  vdd  0  tatchop_int1_path
Xpc    inpc  innc  sumpc  sumnc  ibias  ncmfb  psc  psc_b  pcc  pcc_b  vdd  0  tatchop_int1_path

* summing outputs held at the second stage's gate voltage
Vhold  hold   0     0.7
Vsap   sumpa  hold  0
Vsan   sumna  hold  0
Vsbp   sumpb  hold  0
Vsbn   sumnb  hold  0
Vscp   sumpc  hold  0
Vscn   sumnc  hold  0

* common-mode servo on the loads
* It stands for OTA1's common-mode loop. The six held outputs together take
* no current once the loads carry the three tails, and 1 MV/A on about
* 1 mS of load transconductance gives a loop gain near 1000. The tanh keeps
* ncmfb inside the supply, because an unbounded servo settled one ff sample
* at 38 V.
Bcm    cms    0     v = v(vdd)/2*(1 + tanh(2e6/v(vdd)*(i(Vsap) + i(Vsan) + i(Vsbp) + i(Vsbn) + i(Vscp) + i(Vscn))))
Rcm    cms    ncmfb 1k
Cw_ncmfb ncmfb 0 20f

.control
* ----------------------------------------------------------------------------
* Hold voltage from the reference integrator
* ----------------------------------------------------------------------------
op
let vsum = (v(xref.xota.sump) + v(xref.xota.sumn))/2
let vout = (v(outpr) + v(outnr))/2
echo "vsum_v = $&vsum"
echo "vout_ref_v = $&vout"
alter Vhold dc = $&vsum
op
let vcm = v(ncmfb)
let itail = abs(i(Vsap) + i(Vsan) + i(Vsbp) + i(Vsbn) + i(Vscp) + i(Vscn))*1e6
echo "vncmfb_v = $&vcm"
echo "icm_residual_ua = $&itail"
let vdd_v = v(vdd)
set vdd_level = "$&vdd_v"

* ----------------------------------------------------------------------------
* Gain and offset, straight then crossed
* ----------------------------------------------------------------------------
* Under signoff's HSPICE compatibility every point of a dc sweep restarts
* with gmin stepping, about 0.7 s a point, so the input is stepped by op
* instead. gm is the slope over +-1 mV. The offset is found by three Newton
* steps on that slope, which leave an error far below a microvolt.
* The output current of a path is taken as sumn minus sump, which rises
* with the input, so gm prints positive in both phases.
foreach crossed 0 1
  if $crossed = 1
    alter Vchop dc = $vdd_level
  end

  foreach path a b c
    alter Vdiff$path dc = -1m
    op
    let iout = i(Vs{$path}n) - i(Vs{$path}p)
    set ilow = "$&iout"
    alter Vdiff$path dc = 1m
    op
    let iout = i(Vs{$path}n) - i(Vs{$path}p)
    let gm = (iout - $ilow)/2m
    let vtrial = -(iout + $ilow)/2/gm
    set gm = "$&gm"
    set vtrial = "$&vtrial"

    repeat 3
      alter Vdiff$path dc = $vtrial
      op
      let iout = i(Vs{$path}n) - i(Vs{$path}p)
      let vtrial = $vtrial - iout/$gm
      set vtrial = "$&vtrial"
    end
    alter Vdiff$path dc = 0

    let gm_us  = $gm*1e6
    let vos_mv = $vtrial*1e3
    if $crossed = 1
      echo "gm_{$path}_crossed_us = $&gm_us"
      echo "vos_{$path}_crossed_mv = $&vos_mv"
    else
      echo "gm_{$path}_us = $&gm_us"
      echo "vos_{$path}_mv = $&vos_mv"
    end
  end
end
.endc

.end
