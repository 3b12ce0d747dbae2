* mim_share_nomim.spice     Transistor and couplings, no MIM unit
.subckt pair vgp outn vss
X0 outn vgp vss vss sky130_fd_pr__nfet_01v8 ad=0.29 pd=2.58 as=0.29 ps=2.58 w=1 l=1
C0 outn vgp 20f
C1 outn vss 3.5f
.ends pair
