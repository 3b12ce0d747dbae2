* mim_share_over.spice     One plate pair with 2.5 fF of real coupling, over 1 %
.subckt pair vgp vgn outp outn vss
X1 vgp outn sky130_fd_pr__cap_mim_m3_1 l=10.66 w=10.66
X2 vgp outn sky130_fd_pr__cap_mim_m3_1 l=10.66 w=10.66
X3 vgn outp sky130_fd_pr__cap_mim_m3_1 l=10.44 w=10.44
C0 outn vgp 22.009356f
C1 outp vgn 12.349216f
.ends pair
