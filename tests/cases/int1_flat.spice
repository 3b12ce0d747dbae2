* int1_flat.spice     The same first integrator, flat as extracted
.subckt tatchop_int1 vgp vgn outp outn ibias vdd vss
X0 xota_xpa_dp vgp xota_xpa_src xota_xpa_src sky130_fd_pr__pfet_01v8_lvt w=96 l=0.75
X1 xota_xpa_dn vgn xota_xpa_src xota_xpa_src sky130_fd_pr__pfet_01v8_lvt w=96 l=0.75
X2 xota_xpa_src ibias vdd vdd sky130_fd_pr__pfet_01v8 w=160 l=1
X3 xota_xpa_dp vdd xota_sump vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15
X4 xota_xpa_dn vdd xota_sumn vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15
X5 xota_xpb_dp vgp xota_xpb_src xota_xpb_src sky130_fd_pr__pfet_01v8_lvt w=96 l=0.75
X6 xota_xpb_dn vgn xota_xpb_src xota_xpb_src sky130_fd_pr__pfet_01v8_lvt w=96 l=0.75
X7 xota_xpb_src ibias vdd vdd sky130_fd_pr__pfet_01v8 w=160 l=1
X8 xota_xpb_dp vdd xota_sump vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15
X9 xota_xpb_dn vdd xota_sumn vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15
X10 xota_xpc_dp vgp xota_xpc_src xota_xpc_src sky130_fd_pr__pfet_01v8_lvt w=96 l=0.75
X11 xota_xpc_dn vgn xota_xpc_src xota_xpc_src sky130_fd_pr__pfet_01v8_lvt w=96 l=0.75
X12 xota_xpc_src ibias vdd vdd sky130_fd_pr__pfet_01v8 w=160 l=1
X13 xota_xpc_dp vdd xota_sump vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15
X14 xota_xpc_dn vdd xota_sumn vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15
X15 outp xota_sump vss vss sky130_fd_pr__nfet_01v8 w=200 l=0.5
X16 outn xota_sumn vss vss sky130_fd_pr__nfet_01v8 w=200 l=0.5
X17 vgp vinp vss sky130_fd_pr__res_high_po_5p73 l=78.5
C0 xota_sump vss 2.1f
C1 xota_xpa_dp vss 0.8f
.ends tatchop_int1
