* mim_share_pass.spice     Two plate pairs, the second with the larger real share
.subckt pair vgp vgn outp outn vss
X0 outn vgp vss vss sky130_fd_pr__nfet_01v8 ad=0.29 pd=2.58 as=0.29 ps=2.58 w=1 l=1
X1 vgp outn sky130_fd_pr__cap_mim_m3_1 l=10.66 w=10.66
X2 vgp outn sky130_fd_pr__cap_mim_m3_1 l=10.66 w=10.66
X3 vgn outp sky130_fd_pr__cap_mim_m3_1 l=10.44 w=10.44
X4 vss vss sky130_fd_pr__cap_mim_m3_1 l=10.66 w=10.66
C0 outn vgp 20f
C1 vgp outn 2.009356e-15
C2 outp vgn 11.349216f
C3 outp vss 3.5e-15
C4 vgp vgn 0.8f
.ends pair
