* ----------------------------------------------------------------------------
* tatchop_int1.spice     First integrator with chopped three-path OTA
* ----------------------------------------------------------------------------

* Junctions are counted as one finger: ad = as = 0.29*w, pd = ps = 2*(w + 0.58).

* ============================================================================
* Non-overlap phase driver
* ============================================================================
* Each NOR waits for the other phase to fall, so ps (chop = 0, straight) and
* pc (chop = 1, crossed) are never high together.

.subckt tatchop_int1_phases chop ps ps_b pc pc_b vdd vss

* input inverter, minimum logic
XMi1n  chop_b  chop    vss   vss   sky130_fd_pr__nfet_01v8  w=1    l=0.15  ad=0.29   as=0.29   pd=3.16   ps=3.16
XMi1p  chop_b  chop    vdd   vdd   sky130_fd_pr__pfet_01v8  w=2    l=0.15  ad=0.58   as=0.58   pd=5.16   ps=5.16

* straight NOR, series pfets doubled
XMs1n  ns      chop    vss   vss   sky130_fd_pr__nfet_01v8  w=1    l=0.15  ad=0.29   as=0.29   pd=3.16   ps=3.16
XMs2n  ns      pc      vss   vss   sky130_fd_pr__nfet_01v8  w=1    l=0.15  ad=0.29   as=0.29   pd=3.16   ps=3.16
XMs1p  ns1     chop    vdd   vdd   sky130_fd_pr__pfet_01v8  w=4    l=0.15  ad=1.16   as=1.16   pd=9.16   ps=9.16
XMs2p  ns      pc      ns1   vdd   sky130_fd_pr__pfet_01v8  w=4    l=0.15  ad=1.16   as=1.16   pd=9.16   ps=9.16

* cross NOR, series pfets doubled
XMc1n  nc      chop_b  vss   vss   sky130_fd_pr__nfet_01v8  w=1    l=0.15  ad=0.29   as=0.29   pd=3.16   ps=3.16
XMc2n  nc      ps      vss   vss   sky130_fd_pr__nfet_01v8  w=1    l=0.15  ad=0.29   as=0.29   pd=3.16   ps=3.16
XMc1p  nc1     chop_b  vdd   vdd   sky130_fd_pr__pfet_01v8  w=4    l=0.15  ad=1.16   as=1.16   pd=9.16   ps=9.16
XMc2p  nc      ps      nc1   vdd   sky130_fd_pr__pfet_01v8  w=4    l=0.15  ad=1.16   as=1.16   pd=9.16   ps=9.16

* straight buffers, eight switch gates
XMs3n  ps_b    ns      vss   vss   sky130_fd_pr__nfet_01v8  w=1    l=0.15  ad=0.29   as=0.29   pd=3.16   ps=3.16
XMs3p  ps_b    ns      vdd   vdd   sky130_fd_pr__pfet_01v8  w=2    l=0.15  ad=0.58   as=0.58   pd=5.16   ps=5.16
XMs4n  ps      ps_b    vss   vss   sky130_fd_pr__nfet_01v8  w=2    l=0.15  ad=0.58   as=0.58   pd=5.16   ps=5.16
XMs4p  ps      ps_b    vdd   vdd   sky130_fd_pr__pfet_01v8  w=4    l=0.15  ad=1.16   as=1.16   pd=9.16   ps=9.16

* cross buffers, eight switch gates
XMc3n  pc_b    nc      vss   vss   sky130_fd_pr__nfet_01v8  w=1    l=0.15  ad=0.29   as=0.29   pd=3.16   ps=3.16
XMc3p  pc_b    nc      vdd   vdd   sky130_fd_pr__pfet_01v8  w=2    l=0.15  ad=0.58   as=0.58   pd=5.16   ps=5.16
XMc4n  pc      pc_b    vss   vss   sky130_fd_pr__nfet_01v8  w=2    l=0.15  ad=0.58   as=0.58   pd=5.16   ps=5.16
XMc4p  pc      pc_b    vdd   vdd   sky130_fd_pr__pfet_01v8  w=4    l=0.15  ad=1.16   as=1.16   pd=9.16   ps=9.16

.ends tatchop_int1_phases

* ============================================================================
* Chopped input path
* ============================================================================

.subckt tatchop_int1_path inp inn sump sumn pbias ncmfb ps ps_b pc pc_b vdd vss

* input chopper, about 300 ohm at 0.5 V
XMsip  gp      ps      inp   vss   sky130_fd_pr__nfet_01v8      w=4    l=0.15  ad=1.16   as=1.16   pd=9.16   ps=9.16
XMsin  gn      ps      inn   vss   sky130_fd_pr__nfet_01v8      w=4    l=0.15  ad=1.16   as=1.16   pd=9.16   ps=9.16
XMcip  gn      pc      inp   vss   sky130_fd_pr__nfet_01v8      w=4    l=0.15  ad=1.16   as=1.16   pd=9.16   ps=9.16
XMcin  gp      pc      inn   vss   sky130_fd_pr__nfet_01v8      w=4    l=0.15  ad=1.16   as=1.16   pd=9.16   ps=9.16

* tail, 80 uA at 0.12 V saturation
XMt    src     pbias   vdd   vdd   sky130_fd_pr__pfet_01v8      w=160  l=1     ad=46.4   as=46.4   pd=321.16 ps=321.16

* pair, gm near 0.5 mS each for noise
XMp    dp      gp      src   src   sky130_fd_pr__pfet_01v8_lvt  w=96   l=0.75  ad=27.84  as=27.84  pd=193.16 ps=193.16
XMn    dn      gn      src   src   sky130_fd_pr__pfet_01v8_lvt  w=96   l=0.75  ad=27.84  as=27.84  pd=193.16 ps=193.16

* loads, low gm and small gate area
XMlp   dp      ncmfb   vss   vss   sky130_fd_pr__nfet_01v8      w=3    l=2     ad=0.87   as=0.87   pd=7.16   ps=7.16
XMln   dn      ncmfb   vss   vss   sky130_fd_pr__nfet_01v8      w=3    l=2     ad=0.87   as=0.87   pd=7.16   ps=7.16

* output chopper
* The nfets are lvt because the summing nodes sit at 0.6 to 0.75 V. With
* standard nfets the gates ran near threshold at ss, and the supply then
* modulated the drop of the path mismatch current, which cost 40 dB of PSRR.
XMspn  dp      ps      sump  vss   sky130_fd_pr__nfet_01v8_lvt  w=4    l=0.15  ad=1.16   as=1.16   pd=9.16   ps=9.16
XMspp  dp      ps_b    sump  vdd   sky130_fd_pr__pfet_01v8      w=2    l=0.15  ad=0.58   as=0.58   pd=5.16   ps=5.16
XMsnn  dn      ps      sumn  vss   sky130_fd_pr__nfet_01v8_lvt  w=4    l=0.15  ad=1.16   as=1.16   pd=9.16   ps=9.16
XMsnp  dn      ps_b    sumn  vdd   sky130_fd_pr__pfet_01v8      w=2    l=0.15  ad=0.58   as=0.58   pd=5.16   ps=5.16
XMcpn  dp      pc      sumn  vss   sky130_fd_pr__nfet_01v8_lvt  w=4    l=0.15  ad=1.16   as=1.16   pd=9.16   ps=9.16
XMcpp  dp      pc_b    sumn  vdd   sky130_fd_pr__pfet_01v8      w=2    l=0.15  ad=0.58   as=0.58   pd=5.16   ps=5.16
XMcnn  dn      pc      sump  vss   sky130_fd_pr__nfet_01v8_lvt  w=4    l=0.15  ad=1.16   as=1.16   pd=9.16   ps=9.16
XMcnp  dn      pc_b    sump  vdd   sky130_fd_pr__pfet_01v8      w=2    l=0.15  ad=0.58   as=0.58   pd=5.16   ps=5.16

.ends tatchop_int1_path

* ============================================================================
* OTA
* ============================================================================
* cmsense and cmin are one net in the integrator. They are separate ports so
* that the stability testbench can open the common-mode loop.

.subckt tatchop_int1_ota inp inn outp outn cmsense cmin chop_a chop_b chop_c ibias vcmo vdd vss

* bias diode, 20 uA from ibias
XMb    ibias   ibias   vdd   vdd   sky130_fd_pr__pfet_01v8      w=40   l=1     ad=11.6   as=11.6   pd=81.16  ps=81.16

* nfet bias, 20 uA
XMbp   nbias   ibias   vdd   vdd   sky130_fd_pr__pfet_01v8      w=40   l=1     ad=11.6   as=11.6   pd=81.16  ps=81.16
XMbn   nbias   nbias   vss   vss   sky130_fd_pr__nfet_01v8      w=80   l=1     ad=23.2   as=23.2   pd=161.16 ps=161.16

* phase drivers
Xpha   chop_a  psa  psa_b  pca  pca_b  vdd  vss  tatchop_int1_phases
Xphb   chop_b  psb  psb_b  pcb  pcb_b  vdd  vss  tatchop_int1_phases
Xphc   chop_c  psc  psc_b  pcc  pcc_b  vdd  vss  tatchop_int1_phases

* input paths
Xpa    inp  inn  sump  sumn  ibias  ncmfb  psa  psa_b  pca  pca_b  vdd  vss  tatchop_int1_path
Xpb    inp  inn  sump  sumn  ibias  ncmfb  psb  psb_b  pcb  pcb_b  vdd  vss  tatchop_int1_path
Xpc    inp  inn  sump  sumn  ibias  ncmfb  psc  psc_b  pcc  pcc_b  vdd  vss  tatchop_int1_path

* second stage, 160 uA each side
XMop   outp    sump    vss   vss   sky130_fd_pr__nfet_01v8      w=200  l=0.5   ad=58     as=58     pd=401.16 ps=401.16
XMon   outn    sumn    vss   vss   sky130_fd_pr__nfet_01v8      w=200  l=0.5   ad=58     as=58     pd=401.16 ps=401.16
XMsp   outp    ibias   vdd   vdd   sky130_fd_pr__pfet_01v8      w=320  l=1     ad=92.8   as=92.8   pd=641.16 ps=641.16
XMsn   outn    ibias   vdd   vdd   sky130_fd_pr__pfet_01v8      w=320  l=1     ad=92.8   as=92.8   pd=641.16 ps=641.16

* miller capacitors, 1.9 pF, nulling resistors 0.7 kOhm
XRzp   sump    zp      vss   sky130_fd_pr__res_high_po_1p41  l=2
XRzn   sumn    zn      vss   sky130_fd_pr__res_high_po_1p41  l=2
XCcp   zp      outp          sky130_fd_pr__cap_mim_m3_1      w=31   l=31
XCcn   zn      outn          sky130_fd_pr__cap_mim_m3_1      w=31   l=31

* common-mode sense, 45 kOhm and 0.25 pF each side
XRsp   outp    cmsense vss   sky130_fd_pr__res_high_po_1p41  l=194
XRsn   outn    cmsense vss   sky130_fd_pr__res_high_po_1p41  l=194
XCsp   outp    cmsense       sky130_fd_pr__cap_mim_m3_1      w=11   l=11
XCsn   outn    cmsense       sky130_fd_pr__cap_mim_m3_1      w=11   l=11

* common-mode amplifier, 20 uA a side
* The 15 kOhm degeneration sets the loop crossover near 20 MHz, below the
* pole of the load gates on ncmfb.
XMcta  ctaila  nbias   vss   vss   sky130_fd_pr__nfet_01v8      w=80   l=1     ad=23.2   as=23.2   pd=161.16 ps=161.16
XMctb  ctailb  nbias   vss   vss   sky130_fd_pr__nfet_01v8      w=80   l=1     ad=23.2   as=23.2   pd=161.16 ps=161.16
XRdeg  ctaila  ctailb  vss   sky130_fd_pr__res_high_po_1p41  l=64
XMca   ca      cmin    ctaila vss  sky130_fd_pr__nfet_01v8_lvt  w=48   l=1     ad=13.92  as=13.92  pd=97.16  ps=97.16
XMcb   cb      vcmo    ctailb vss  sky130_fd_pr__nfet_01v8_lvt  w=48   l=1     ad=13.92  as=13.92  pd=97.16  ps=97.16
XMla   ca      ca      vdd   vdd   sky130_fd_pr__pfet_01v8_lvt  w=8    l=0.5   ad=2.32   as=2.32   pd=17.16  ps=17.16
XMlb   cb      cb      vdd   vdd   sky130_fd_pr__pfet_01v8_lvt  w=8    l=0.5   ad=2.32   as=2.32   pd=17.16  ps=17.16

* load control, diode matching each load
* The diode takes a fixed current plus the difference of the two amplifier
* halves, so the loop balances at vcmo at every corner. XMf is 7 % above half
* a tail because the diode sits at a higher VDS than the loads.
XMf    ncmfb   ibias   vdd   vdd   sky130_fd_pr__pfet_01v8      w=86   l=1     ad=24.94  as=24.94  pd=173.16 ps=173.16
XMm    ncmfb   cb      vdd   vdd   sky130_fd_pr__pfet_01v8_lvt  w=8    l=0.5   ad=2.32   as=2.32   pd=17.16  ps=17.16
XMk    kd      ca      vdd   vdd   sky130_fd_pr__pfet_01v8_lvt  w=8    l=0.5   ad=2.32   as=2.32   pd=17.16  ps=17.16
XMkd   kd      kd      vss   vss   sky130_fd_pr__nfet_01v8      w=4    l=1     ad=1.16   as=1.16   pd=9.16   ps=9.16
XMks   ncmfb   kd      vss   vss   sky130_fd_pr__nfet_01v8      w=4    l=1     ad=1.16   as=1.16   pd=9.16   ps=9.16
XMd    ncmfb   ncmfb   vss   vss   sky130_fd_pr__nfet_01v8      w=3    l=2     ad=0.87   as=0.87   pd=7.16   ps=7.16

.ends tatchop_int1_ota

* ============================================================================
* C1, one side
* ============================================================================
* 36 units of 10.66 um, drawn in one array with the other side and the bank.
* Each unit is 233.7 fF, so 36 make the 8.414 pF of a 64.71 um square.

.subckt tatchop_int1_c1 top bot
XCu00  top     bot           sky130_fd_pr__cap_mim_m3_1      w=10.66 l=10.66
XCu01  top     bot           sky130_fd_pr__cap_mim_m3_1      w=10.66 l=10.66
XCu02  top     bot           sky130_fd_pr__cap_mim_m3_1      w=10.66 l=10.66
XCu03  top     bot           sky130_fd_pr__cap_mim_m3_1      w=10.66 l=10.66
XCu04  top     bot           sky130_fd_pr__cap_mim_m3_1      w=10.66 l=10.66
XCu05  top     bot           sky130_fd_pr__cap_mim_m3_1      w=10.66 l=10.66
XCu06  top     bot           sky130_fd_pr__cap_mim_m3_1      w=10.66 l=10.66
XCu07  top     bot           sky130_fd_pr__cap_mim_m3_1      w=10.66 l=10.66
XCu08  top     bot           sky130_fd_pr__cap_mim_m3_1      w=10.66 l=10.66
XCu09  top     bot           sky130_fd_pr__cap_mim_m3_1      w=10.66 l=10.66
XCu10  top     bot           sky130_fd_pr__cap_mim_m3_1      w=10.66 l=10.66
XCu11  top     bot           sky130_fd_pr__cap_mim_m3_1      w=10.66 l=10.66
XCu12  top     bot           sky130_fd_pr__cap_mim_m3_1      w=10.66 l=10.66
XCu13  top     bot           sky130_fd_pr__cap_mim_m3_1      w=10.66 l=10.66
XCu14  top     bot           sky130_fd_pr__cap_mim_m3_1      w=10.66 l=10.66
XCu15  top     bot           sky130_fd_pr__cap_mim_m3_1      w=10.66 l=10.66
XCu16  top     bot           sky130_fd_pr__cap_mim_m3_1      w=10.66 l=10.66
XCu17  top     bot           sky130_fd_pr__cap_mim_m3_1      w=10.66 l=10.66
XCu18  top     bot           sky130_fd_pr__cap_mim_m3_1      w=10.66 l=10.66
XCu19  top     bot           sky130_fd_pr__cap_mim_m3_1      w=10.66 l=10.66
XCu20  top     bot           sky130_fd_pr__cap_mim_m3_1      w=10.66 l=10.66
XCu21  top     bot           sky130_fd_pr__cap_mim_m3_1      w=10.66 l=10.66
XCu22  top     bot           sky130_fd_pr__cap_mim_m3_1      w=10.66 l=10.66
XCu23  top     bot           sky130_fd_pr__cap_mim_m3_1      w=10.66 l=10.66
XCu24  top     bot           sky130_fd_pr__cap_mim_m3_1      w=10.66 l=10.66
XCu25  top     bot           sky130_fd_pr__cap_mim_m3_1      w=10.66 l=10.66
XCu26  top     bot           sky130_fd_pr__cap_mim_m3_1      w=10.66 l=10.66
XCu27  top     bot           sky130_fd_pr__cap_mim_m3_1      w=10.66 l=10.66
XCu28  top     bot           sky130_fd_pr__cap_mim_m3_1      w=10.66 l=10.66
XCu29  top     bot           sky130_fd_pr__cap_mim_m3_1      w=10.66 l=10.66
XCu30  top     bot           sky130_fd_pr__cap_mim_m3_1      w=10.66 l=10.66
XCu31  top     bot           sky130_fd_pr__cap_mim_m3_1      w=10.66 l=10.66
XCu32  top     bot           sky130_fd_pr__cap_mim_m3_1      w=10.66 l=10.66
XCu33  top     bot           sky130_fd_pr__cap_mim_m3_1      w=10.66 l=10.66
XCu34  top     bot           sky130_fd_pr__cap_mim_m3_1      w=10.66 l=10.66
XCu35  top     bot           sky130_fd_pr__cap_mim_m3_1      w=10.66 l=10.66
.ends tatchop_int1_c1

* ============================================================================
* First integrator
* ============================================================================

* The OTA's inputs (ainp, ainn) and its common-mode loop (cms, cmi) are ports
* of their own, apart from the virtual grounds of R1 and C1 (vgp, vgn). The
* modulator joins each pair. Apart, they let a bench open either loop of the
* drawn block, whose extracted netlist is flat.

.subckt tatchop_int1 vinp vinn vgp vgn ainp ainn outp outn cms cmi chop_a chop_b chop_c run
+ trim3 trim2 trim1 trim0 ibias vcmo vdd vss

* R1, 4.5 kOhm
XR1p   vinp    vgp     vss   sky130_fd_pr__res_high_po_5p73  l=78.5
XR1n   vinn    vgn     vss   sky130_fd_pr__res_high_po_5p73  l=78.5

* C1, 8.42 pF at code 0, 36 units a side
* One and a half bank units under nominal, which centres the calibrated
* range on the kit's RC spread from -40 C to 85 C. A slow die keeps code 0.
Xc1p   vgp     outn          tatchop_int1_c1
Xc1n   vgn     outp          tatchop_int1_c1

* C1 bank, 2.5 % of C1 a unit, binary by unit count
* The switches sit at the virtual grounds, where the swing is least, and an
* open bit leaves its units floating on the output. Switch widths follow the
* bit, so every bit settles with the same time constant (about 0.25 ns at ss).
XMsw0p vgp     trim0   b0p   vss   sky130_fd_pr__nfet_01v8      w=1    l=0.15  ad=0.29   as=0.29   pd=3.16   ps=3.16
XCb0p0  b0p     outn          sky130_fd_pr__cap_mim_m3_1      w=10.44 l=10.44
XMsw1p vgp     trim1   b1p   vss   sky130_fd_pr__nfet_01v8      w=2    l=0.15  ad=0.58   as=0.58   pd=5.16   ps=5.16
XCb1p0  b1p     outn          sky130_fd_pr__cap_mim_m3_1      w=10.44 l=10.44
XCb1p1  b1p     outn          sky130_fd_pr__cap_mim_m3_1      w=10.44 l=10.44
XMsw2p vgp     trim2   b2p   vss   sky130_fd_pr__nfet_01v8      w=4    l=0.15  ad=1.16   as=1.16   pd=9.16   ps=9.16
XCb2p0  b2p     outn          sky130_fd_pr__cap_mim_m3_1      w=10.44 l=10.44
XCb2p1  b2p     outn          sky130_fd_pr__cap_mim_m3_1      w=10.44 l=10.44
XCb2p2  b2p     outn          sky130_fd_pr__cap_mim_m3_1      w=10.44 l=10.44
XCb2p3  b2p     outn          sky130_fd_pr__cap_mim_m3_1      w=10.44 l=10.44
XMsw3p vgp     trim3   b3p   vss   sky130_fd_pr__nfet_01v8      w=8    l=0.15  ad=2.32   as=2.32   pd=17.16  ps=17.16
XCb3p0  b3p     outn          sky130_fd_pr__cap_mim_m3_1      w=10.44 l=10.44
XCb3p1  b3p     outn          sky130_fd_pr__cap_mim_m3_1      w=10.44 l=10.44
XCb3p2  b3p     outn          sky130_fd_pr__cap_mim_m3_1      w=10.44 l=10.44
XCb3p3  b3p     outn          sky130_fd_pr__cap_mim_m3_1      w=10.44 l=10.44
XCb3p4  b3p     outn          sky130_fd_pr__cap_mim_m3_1      w=10.44 l=10.44
XCb3p5  b3p     outn          sky130_fd_pr__cap_mim_m3_1      w=10.44 l=10.44
XCb3p6  b3p     outn          sky130_fd_pr__cap_mim_m3_1      w=10.44 l=10.44
XCb3p7  b3p     outn          sky130_fd_pr__cap_mim_m3_1      w=10.44 l=10.44
XMsw0n vgn     trim0   b0n   vss   sky130_fd_pr__nfet_01v8      w=1    l=0.15  ad=0.29   as=0.29   pd=3.16   ps=3.16
XCb0n0  b0n     outp          sky130_fd_pr__cap_mim_m3_1      w=10.44 l=10.44
XMsw1n vgn     trim1   b1n   vss   sky130_fd_pr__nfet_01v8      w=2    l=0.15  ad=0.58   as=0.58   pd=5.16   ps=5.16
XCb1n0  b1n     outp          sky130_fd_pr__cap_mim_m3_1      w=10.44 l=10.44
XCb1n1  b1n     outp          sky130_fd_pr__cap_mim_m3_1      w=10.44 l=10.44
XMsw2n vgn     trim2   b2n   vss   sky130_fd_pr__nfet_01v8      w=4    l=0.15  ad=1.16   as=1.16   pd=9.16   ps=9.16
XCb2n0  b2n     outp          sky130_fd_pr__cap_mim_m3_1      w=10.44 l=10.44
XCb2n1  b2n     outp          sky130_fd_pr__cap_mim_m3_1      w=10.44 l=10.44
XCb2n2  b2n     outp          sky130_fd_pr__cap_mim_m3_1      w=10.44 l=10.44
XCb2n3  b2n     outp          sky130_fd_pr__cap_mim_m3_1      w=10.44 l=10.44
XMsw3n vgn     trim3   b3n   vss   sky130_fd_pr__nfet_01v8      w=8    l=0.15  ad=2.32   as=2.32   pd=17.16  ps=17.16
XCb3n0  b3n     outp          sky130_fd_pr__cap_mim_m3_1      w=10.44 l=10.44
XCb3n1  b3n     outp          sky130_fd_pr__cap_mim_m3_1      w=10.44 l=10.44
XCb3n2  b3n     outp          sky130_fd_pr__cap_mim_m3_1      w=10.44 l=10.44
XCb3n3  b3n     outp          sky130_fd_pr__cap_mim_m3_1      w=10.44 l=10.44
XCb3n4  b3n     outp          sky130_fd_pr__cap_mim_m3_1      w=10.44 l=10.44
XCb3n5  b3n     outp          sky130_fd_pr__cap_mim_m3_1      w=10.44 l=10.44
XCb3n6  b3n     outp          sky130_fd_pr__cap_mim_m3_1      w=10.44 l=10.44
XCb3n7  b3n     outp          sky130_fd_pr__cap_mim_m3_1      w=10.44 l=10.44

Xota   ainp ainn outp outn cms cmi chop_a chop_b chop_c ibias vcmo vdd vss tatchop_int1_ota

* reset, lvt across the outputs for ss
* The reset shorts outp to outn and vgp to vgn instead of each C1. Each C1
* holds about 0.4 V of common mode, which a switch across it would discharge.
XMri   run_b   run     vss   vss   sky130_fd_pr__nfet_01v8      w=2    l=0.15  ad=0.58   as=0.58   pd=5.16   ps=5.16
XMrip  run_b   run     vdd   vdd   sky130_fd_pr__pfet_01v8      w=4    l=0.15  ad=1.16   as=1.16   pd=9.16   ps=9.16
XMron  outp    run_b   outn  vss   sky130_fd_pr__nfet_01v8_lvt  w=16   l=0.15  ad=4.64   as=4.64   pd=33.16  ps=33.16
XMrop  outp    run     outn  vdd   sky130_fd_pr__pfet_01v8_lvt  w=16   l=0.35  ad=4.64   as=4.64   pd=33.16  ps=33.16
XMrgn  vgp     run_b   vgn   vss   sky130_fd_pr__nfet_01v8      w=16   l=0.15  ad=4.64   as=4.64   pd=33.16  ps=33.16
XMrgp  vgp     run     vgn   vdd   sky130_fd_pr__pfet_01v8      w=8    l=0.15  ad=2.32   as=2.32   pd=17.16  ps=17.16

.ends tatchop_int1
