* fingers.spice     Three fingers of one pfet, one of another, a resistor and a capacitor
.subckt pair out in tail vdd vss
X0 out in tail vdd sky130_fd_pr__pfet_01v8 ad=1.16 pd=8.58 as=2.32 ps=16.58 w=8 l=1
X1 tail in out vdd sky130_fd_pr__pfet_01v8 ad=2.32 pd=16.58 as=1.16 ps=8.29 w=8 l=1
X2 out in tail vdd sky130_fd_pr__pfet_01v8 ad=1.16 pd=8.29 as=1.16 ps=8.29 w=8 l=1
X3 out in tail vdd sky130_fd_pr__pfet_01v8 ad=0.58 pd=4.58 as=0.58 ps=4.58 w=4 l=1
X4 out vss vss sky130_fd_pr__res_high_po_1p41 l=27.72
C0 out vss 1.2f
C1 in tail 0.35f
.ends pair
