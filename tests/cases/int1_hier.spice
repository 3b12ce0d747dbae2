* int1_hier.spice     Hierarchical first integrator, a few devices a level
.subckt tatchop_int1_path inp inn sump sumn pbias vdd vss
XMp    dp   inp    src  src  sky130_fd_pr__pfet_01v8_lvt  w=96  l=0.75
XMn    dn   inn    src  src  sky130_fd_pr__pfet_01v8_lvt  w=96  l=0.75
XMt    src  pbias  vdd  vdd  sky130_fd_pr__pfet_01v8      w=160 l=1
XMsp   dp   vdd    sump vss  sky130_fd_pr__nfet_01v8_lvt  w=4   l=0.15
+      ad=1.16 as=1.16
XMsn   dn   vdd    sumn vss  sky130_fd_pr__nfet_01v8_lvt  w=4   l=0.15
.ends tatchop_int1_path

.subckt tatchop_int1_ota inp inn outp outn ibias vdd vss
Xpa    inp inn sump sumn ibias vdd vss  tatchop_int1_path
Xpb    inp inn sump sumn ibias vdd vss  tatchop_int1_path
Xpc    inp inn sump sumn ibias vdd vss  tatchop_int1_path
XMop   outp sump vss vss  sky130_fd_pr__nfet_01v8  w=200 l=0.5
XMon   outn sumn vss vss  sky130_fd_pr__nfet_01v8  w=200 l=0.5
.ends tatchop_int1_ota

.subckt tatchop_int1 vgp vgn outp outn ibias vdd vss
XR1p   vgp  vinp  vss  sky130_fd_pr__res_high_po_5p73  l=78.5
Xota   vgp vgn outp outn ibias vdd vss  tatchop_int1_ota
.ends tatchop_int1
