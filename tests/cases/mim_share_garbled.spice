* mim_share_garbled.spice     A coupling value that does not parse
.subckt pair vgp outn vss
X1 vgp outn sky130_fd_pr__cap_mim_m3_1 l=10.66 w=10.66
C0 outn vgp 11.2.3f
.ends pair
