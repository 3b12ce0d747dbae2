* shorted.spice     Row-end dummies, a dummy MIM unit and a resistor stub on one net each, beside live devices
.subckt row out in tail vdd vss
X0 out in tail vdd sky130_fd_pr__pfet_01v8 ad=1.16 pd=8.58 as=1.16 ps=8.58 w=8 l=1
X1 vdd vdd vdd vdd sky130_fd_pr__pfet_01v8 ad=1.16 pd=8.58 as=0 ps=0 w=8 l=1
X2 vss vss vss vss sky130_fd_pr__nfet_01v8 ad=0.58 pd=4.58 as=0 ps=0 w=2 l=1
X3 tail vdd vdd vdd sky130_fd_pr__pfet_01v8 ad=1.16 pd=8.58 as=1.16 ps=8.58 w=8 l=1
X4 vss vss sky130_fd_pr__cap_mim_m3_1 l=10.66 w=10.66
X5 out in sky130_fd_pr__cap_mim_m3_1 l=10.66 w=10.66
X6 vss vss vss sky130_fd_pr__res_high_po_1p41 l=8
X7 out tail vss sky130_fd_pr__res_high_po_1p41 l=8
C0 out out 0.4f
C1 out vss 1.2f
.ends row
