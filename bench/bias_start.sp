bias_start
* ----------------------------------------------------------------------------
* bias_start.sp     Bias start-up and power-down current
* ----------------------------------------------------------------------------

* ----------------------------------------------------------------------------
* Supplies and control
* ----------------------------------------------------------------------------
* The loads have their own supply so that vdd carries the bias block alone.
* The run starts from zero node voltages (uic) with pda high. pda is released
* at 1 us and asserted again at 5 us, so ipd is read after the core has run.

vdd      vdd    0    {vdd}
vss      vss    0    0
vload    vddl   0    {vdd}
vpda     pda    0    pulse({vdd} 0 1u 0.2n 0.2n 4u 20u)

* ----------------------------------------------------------------------------
* Device under test
* ----------------------------------------------------------------------------

x1 pda ibias1 ibias2 vcmo vdd vss tatchop_bias

* ----------------------------------------------------------------------------
* Loads
* ----------------------------------------------------------------------------

* first integrator input, PMOS diode
vm1      l1     ibias1  0
xl1      l1     l1      vddl  vddl  sky130_fd_pr__pfet_01v8      w=40  l=1  ad=11.6  as=11.6  pd=81.16 ps=81.16

* second integrator input, NMOS diode
vm2      ibias2 l2      0
xl2      l2     l2      vss   vss   sky130_fd_pr__nfet_01v8_lvt  w=16  l=1  ad=4.64  as=4.64  pd=33.16 ps=33.16

* CMFB gates of both integrators
xg1      vss    vcmo    vss   vss   sky130_fd_pr__nfet_01v8_lvt  w=12  l=0.35  ad=3.48  as=3.48  pd=25.16 ps=25.16
xg2      vss    vcmo    vss   vss   sky130_fd_pr__nfet_01v8_lvt  w=12  l=0.35  ad=3.48  as=3.48  pd=25.16 ps=25.16

* Gear integration, because trapezoidal ringing on the diode loads spans the
* 5 % band used for the start-up time.
.option method=gear

.control
save pda vcmo vm1#branch vm2#branch vdd#branch
tran 1n 8u uic

* final values while running
meas tran i1 avg vm1#branch from=4.5u to=4.9u
meas tran i2 avg vm2#branch from=4.5u to=4.9u
meas tran vcm find v(vcmo) at=4.9u
let ibias1_ua = i1*1e6
let ibias2_ua = i2*1e6
let vcmo_mv = vcm*1e3
echo "ibias1_ua = $&ibias1_ua"
echo "ibias2_ua = $&ibias2_ua"
echo "vcmo_mv = $&vcmo_mv"

* start-up time, from pda falling to the last sample outside a 5 % band
let outside = abs(vm1#branch - i1) gt 0.05*i1
let window = (time gt 1u) and (time lt 4.9u)
let t_out = vecmax(time*outside*window)
let t_start_us = (t_out - 1u)*1e6
echo "t_start_us = $&t_start_us"

* supply current while running and in power-down
meas tran irun avg vdd#branch from=4.5u to=4.9u
meas tran ipd avg vdd#branch from=7u to=8u
let irun_ua = -irun*1e6
let ipd_ua = abs(ipd)*1e6
echo "irun_ua = $&irun_ua"
echo "ipd_ua = $&ipd_ua"
.endc

.end
