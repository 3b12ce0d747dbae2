* mim_share_pass_reversed.spice     The pairs of mim_share_pass.spice in the other order
.subckt pair vgp vgn outp outn vss
X4 vss vss sky130_fd_pr__cap_mim_m3_1 l=10.66 w=10.66
X0 vgn outp sky130_fd_pr__cap_mim_m3_1 l=10.44 w=10.44
X1 vgp outn sky130_fd_pr__cap_mim_m3_1 l=10.66 w=10.66
X2 vgp outn sky130_fd_pr__cap_mim_m3_1 l=10.66 w=10.66
X3 outn vgp vss vss sky130_fd_pr__nfet_01v8 ad=0.29 pd=2.58 as=0.29 ps=2.58 w=1 l=1
C0 vgn outp 1.1349216e-14
C1 vgp outn 2.009356e-15
C2 vgp outn 20f
.ends pair
