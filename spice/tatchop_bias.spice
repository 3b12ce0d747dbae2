* ----------------------------------------------------------------------------
* tatchop_bias.spice     Constant-gm bias and common-mode reference
* ----------------------------------------------------------------------------
* Junction geometry of every MOSFET, one finger: ad = as = 0.29*w,
* pd = ps = 2*(w + 0.58).

.subckt tatchop_bias pda ibias1 ibias2 vcmo vdd vss

* ----------------------------------------------------------------------------
* Power-down logic
* ----------------------------------------------------------------------------

* pda inverter, minimum size
xinvp   pdab  pda   vdd   vdd  sky130_fd_pr__pfet_01v8  w=1    l=0.15  ad=0.29  as=0.29  pd=3.16  ps=3.16
xinvn   pdab  pda   vss   vss  sky130_fd_pr__nfet_01v8  w=0.5  l=0.15  ad=0.145 as=0.145 pd=2.16  ps=2.16

* ----------------------------------------------------------------------------
* Constant-gm core
* ----------------------------------------------------------------------------
* 10 uA a branch. The NMOS pair runs in weak inversion, so the current is
* n*UT*ln(8)/Rs and the gm of weak-inversion devices biased from it tracks
* 1/Rs, as do the integrator resistors.

* PMOS mirror, low-Vt for headroom at ss, long for low output conductance
xmp1    vbn   vbp   vdd   vdd  sky130_fd_pr__pfet_01v8_lvt  w=4  l=2  ad=1.16  as=1.16  pd=9.16  ps=9.16
xmp2    vbp   vbp   vdd   vdd  sky130_fd_pr__pfet_01v8_lvt  w=4  l=2  ad=1.16  as=1.16  pd=9.16  ps=9.16

* NMOS unit diode, 1 uA/sq
xmn1    vbn   vbn   vss   vss  sky130_fd_pr__nfet_01v8  w=10   l=1  ad=2.9   as=2.9   pd=21.16 ps=21.16

* NMOS K = 8, eight matched units
xmn2a   vbp   vbn   vs    vss  sky130_fd_pr__nfet_01v8  w=10   l=1  ad=2.9   as=2.9   pd=21.16 ps=21.16
xmn2b   vbp   vbn   vs    vss  sky130_fd_pr__nfet_01v8  w=10   l=1  ad=2.9   as=2.9   pd=21.16 ps=21.16
xmn2c   vbp   vbn   vs    vss  sky130_fd_pr__nfet_01v8  w=10   l=1  ad=2.9   as=2.9   pd=21.16 ps=21.16
xmn2d   vbp   vbn   vs    vss  sky130_fd_pr__nfet_01v8  w=10   l=1  ad=2.9   as=2.9   pd=21.16 ps=21.16
xmn2e   vbp   vbn   vs    vss  sky130_fd_pr__nfet_01v8  w=10   l=1  ad=2.9   as=2.9   pd=21.16 ps=21.16
xmn2f   vbp   vbn   vs    vss  sky130_fd_pr__nfet_01v8  w=10   l=1  ad=2.9   as=2.9   pd=21.16 ps=21.16
xmn2g   vbp   vbn   vs    vss  sky130_fd_pr__nfet_01v8  w=10   l=1  ad=2.9   as=2.9   pd=21.16 ps=21.16
xmn2h   vbp   vbn   vs    vss  sky130_fd_pr__nfet_01v8  w=10   l=1  ad=2.9   as=2.9   pd=21.16 ps=21.16

* Rs, 8.5k for 10 uA at tt
xrs     vs    vss   vss  sky130_fd_pr__res_high_po_1p41  l=35.7

* ----------------------------------------------------------------------------
* Output mirrors
* ----------------------------------------------------------------------------

* ibias1 sinks 30 uA, three units
* The constant-gm current falls to about 0.69 of typical at ss, -40 C. At
* 20 uA int1's second stage then sourced 110 uA and its drivers cut off on
* the loop's largest steps, so int1 takes 1.5 times the typical unit.
xo1a    ibias1  vbn  vss  vss  sky130_fd_pr__nfet_01v8  w=10   l=1  ad=2.9   as=2.9   pd=21.16 ps=21.16
xo1b    ibias1  vbn  vss  vss  sky130_fd_pr__nfet_01v8  w=10   l=1  ad=2.9   as=2.9   pd=21.16 ps=21.16
xo1c    ibias1  vbn  vss  vss  sky130_fd_pr__nfet_01v8  w=10   l=1  ad=2.9   as=2.9   pd=21.16 ps=21.16

* ibias2 sources 20 uA, two units
xo2a    ibias2  vbp  vdd  vdd  sky130_fd_pr__pfet_01v8_lvt  w=4  l=2  ad=1.16  as=1.16  pd=9.16  ps=9.16
xo2b    ibias2  vbp  vdd  vdd  sky130_fd_pr__pfet_01v8_lvt  w=4  l=2  ad=1.16  as=1.16  pd=9.16  ps=9.16

* ----------------------------------------------------------------------------
* Start-up
* ----------------------------------------------------------------------------
* Node kick is precharged to vdd during power-down and is discharged once
* vbn rises, so the start-up branch carries no current after start. pda must
* therefore be high for at least 50 ns after the supply comes up, and a core
* that collapses while pda is low is not restarted.

* precharge, long for low leakage at ff
xsupre  kick  pdab  vdd   vdd  sky130_fd_pr__pfet_01v8  w=1    l=0.5   ad=0.29  as=0.29  pd=3.16  ps=3.16

* injector, start within 0.13 us at ss
xsuen   sup   pda   vdd   vdd  sky130_fd_pr__pfet_01v8  w=2    l=0.15  ad=0.58  as=0.58  pd=5.16  ps=5.16
xsuinj  sup   kick  vbn   vss  sky130_fd_pr__nfet_01v8  w=1    l=0.5   ad=0.29  as=0.29  pd=3.16  ps=3.16

* kick clear, weak
xsuclr  kick  vbn   vss   vss  sky130_fd_pr__nfet_01v8  w=1    l=1     ad=0.29  as=0.29  pd=3.16  ps=3.16

* ----------------------------------------------------------------------------
* Power-down switches
* ----------------------------------------------------------------------------

* core clamps, pull-up long for low leakage at ff
xpdp    vbp   pdab  vdd   vdd  sky130_fd_pr__pfet_01v8  w=1    l=0.5   ad=0.29  as=0.29  pd=3.16  ps=3.16
xpdn    vbn   pda   vss   vss  sky130_fd_pr__nfet_01v8  w=1    l=0.15  ad=0.29  as=0.29  pd=3.16  ps=3.16

* ----------------------------------------------------------------------------
* Common-mode reference
* ----------------------------------------------------------------------------
* 180k each side, 90k Thevenin, 5 uA. The top leg is 0.9 um short to make
* up for the switch resistance.

* divider switch, about 0.8k on
xdvsw   dtop  pda   vdd   vdd  sky130_fd_pr__pfet_01v8  w=4    l=0.15  ad=1.16  as=1.16  pd=9.16  ps=9.16

* divider and 2p decoupling
xrtop   dtop  vcmo  vss  sky130_fd_pr__res_high_po_0p35  l=179.1
xrbot   vcmo  vss   vss  sky130_fd_pr__res_high_po_0p35  l=180
xcdec   vcmo  vss        sky130_fd_pr__cap_mim_m3_1      w=32  l=32
* pd clamp, minimum size
xcmpd   vcmo  pda   vss   vss  sky130_fd_pr__nfet_01v8  w=1    l=0.15  ad=0.29  as=0.29  pd=3.16  ps=3.16

* ----------------------------------------------------------------------------
* Wire loads
* ----------------------------------------------------------------------------

cw_pdab   pdab   vss  5f
cw_vbp    vbp    vss  10f
cw_vbn    vbn    vss  10f
cw_vs     vs     vss  3f
cw_kick   kick   vss  2f
cw_sup    sup    vss  2f
cw_dtop   dtop   vss  3f
cw_ibias1 ibias1 vss  30f
cw_ibias2 ibias2 vss  30f
cw_vcmo   vcmo   vss  30f

.ends tatchop_bias
