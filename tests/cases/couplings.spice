* couplings.spice     Two nfet fingers and couplings about the 1 fF edge
.subckt stage out in tail vdd vss
X0 out in tail vss sky130_fd_pr__nfet_01v8 ad=0.58 pd=4.58 as=0.58 ps=4.58 w=2 l=0.5
X1 tail in out vss sky130_fd_pr__nfet_01v8 ad=0.58 pd=4.58 as=0.58 ps=4.58 w=2 l=0.5
C0 out vss 2f
C1 in vss 3f
C2 out in 0.4f
C3 in tail 999.999e-18
C4 out tail 1f
C5 tail vdd 0.2f
C6 vdd vss 50f
C7 in out 2.5e-15
C8 vss in 0.5f
.ends stage
