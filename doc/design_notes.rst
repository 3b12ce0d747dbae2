=====================
tatchop design notes
=====================

Each entry records a design failure met while building tatchop, with its
cause and its fix. Figures name the run that gave them.

1. Controller counted two falling edges per clock in d_cosim
=============================================================

Failure
   With the controller in d_cosim, ready rose 1.29 us after pd fell instead
   of after the 80-clock wake count (about 2.6 us). The wake counter advanced
   twice per clock period.

Cause
   ``adc_bridge`` reports X while its input lies between ``in_low`` and
   ``in_high``. Icarus takes both 1 to X and X to 0 as falling edges, so every
   falling clock edge clocked the registers twice.

Fix
   The d_cosim wrapper (``rtl/tatchop_ctrl_cosim.sv``) keeps the last known
   level of each input bit and ignores X. Run: a stand-alone ngspice deck of
   the bridges and the wrapper, ready 2.64 us after pd fell.

2. Whole-circuit CPU time three times the plan's figure
========================================================

Failure
   The 50-clock timing run (bench ``time50``, tt, schematic) took 3.8 s of
   CPU per clock during the wake count, against the 1 s per clock that the
   plan assumed. The convert bench (about 1112 clocks) would then need over
   an hour per corner.

Cause
   The circuit holds about 560 BSIM4 devices, the controller's buffers
   included. Each Newton iteration costs about 7 ms and each clock period
   takes about 150 timepoints, most of them forced by clock, chopper,
   comparator and DAC edges.

Fix
   The transient decks use ``.options klu bypass=1`` and a 2 ns maximum
   step. On a 0.4 us piece of the run these cut the CPU time by 15 %, 22 %
   and 8 %. Run ``time50`` at tt then gave 372 s for 143 clocks (2.6 s per
   clock, wake included), and a convert run of 480 clocks took 1464 s
   (3.05 s per clock). The convert bench is given 100 minutes, and CI takes
   about an hour on eight cores because the long runs go in parallel. A
   machine with two cores would need about three hours, so the convert
   corners must then be split across runs or the model must carry the
   long records.

3. A second transient in one deck stops the controller
=======================================================

Failure
   The first timing deck ran two transients, to ready and to 50 clocks
   later, and differenced their CPU times. In the second transient the
   controller's outputs stayed at zero, ready never rose and the DAC drew
   27 mA from vrefp.

Cause
   Icarus in d_cosim runs its simulation once per ngspice process. The
   second transient printed "This VVP simulation has already run and can
   not be reused", and d_cosim then saw no ports. With the controller dead,
   both switch selects of a DAC element were on and shorted vrefp to vrefn.

Fix
   Every deck with the controller runs one transient. ``time50`` reports
   the CPU time of one run to 50 clocks after ready.

4. Chopper translation counted the integrator's gain twice
===========================================================

Failure
   The first ``int1_noise`` post gave 30.3 nV/rtHz at tt, with 24.4 nV/rtHz
   from the chopped paths, against a budget of 14 nV/rtHz for OTA1.

Cause
   The post referred each device's noise to the modulator input at every
   frequency and then translated it. Chopping acts inside the OTA, before
   the feedback network shapes the noise, and at the chopping harmonics
   (4 MHz and up) the ratio of noise gain to signal gain is about twice its
   value at 20 kHz.

Fix
   Each chopped device's output noise is divided by the shape of its own
   gain to the output, taken from its channel thermal noise, which is white
   at the device. The result is translated and put back through the gain at
   20 kHz (``chopped_output_density``). Run ``int1_noise`` then gave
   22.2 nV/rtHz at tt (13.0 from the paths), 22.0 at ss and 23.5 at ff.

5. Ready high during power-down in d_cosim
===========================================

Failure
   In run ``wake`` at tt, ready sat at vdd from 1.6 ns on while pd was
   still high, so the bench found no rising edge of ready.

Cause
   The input hold of the d_cosim wrapper started with pd at 1. With pd
   high from time zero the controller never saw a rising edge on pd, so its
   asynchronous reset never acted and its registers stayed X until RUN.
   dac_bridge turns X into a level that read as high in this run and as
   low in earlier ones.

Fix
   Every held input bit starts unknown, so the first known pd = 1 arrives
   as a rising edge and resets the controller, as pd held high during the
   supply ramp does in silicon. A stand-alone deck of the bridges and the
   wrapper then kept ready at 0 V through power-down and wake and raised
   it 2.64 us after pd fell.

6. Outer comparators miss 2 mV steps at ff (open)
==================================================

Failure
   In run ``quant`` at ff (schematic), comparators 0 and 2 did not change
   their decision when the input stepped 2 mV either side of the threshold
   that the slow ramp had found. Comparator 1 decided in 0.41 ns to
   0.49 ns. The same bench gave 0.81 ns at tt and 1.78 ns at ss, and the
   thresholds were within 1.8 % of their step at every corner.

Cause
   Not found. A probe with the comparator inputs driven directly showed
   comparator 0 toggling at ±2 mV after about six clocks but missing +4 mV
   in the first clocks, so the outer thresholds appear to depend on recent
   decisions by more than 2 mV at ff. The DAC in the bench shares the
   references with the ladder, which is one candidate.

Fix
   None yet. The row ``quant_decision`` stands in ``signoff/pending``.

7. Power-down current over its limit at ff (open)
==================================================

Failure
   Run ``pd_current`` at ff (85 C, 1.98 V, schematic, controller as kit
   cells, clk running) gave 5.78 uA from vdd against the 5 uA limit. The
   references drew 0.05 uA.

Cause
   A copy of the bench with one supply a block gave: DAC 2.24 uA,
   quantizer 1.18 uA, clock buffer 1.09 uA, int1 0.95 uA, bias 0.29 uA,
   int2 0.02 uA, controller cells 0.01 uA and the kit buffers 0.001 uA.
   Every clock is stopped, so this is leakage. In a DC run of the DAC alone
   the final switch drivers (six inverters of 12 um and 36 um) drew
   0.82 uA, and the 300 um vrefp switches drew no supply current.

Attempt 1
   The DAC's final drivers were lengthened from 0.15 um to 0.25 um. The
   DAC's supply current did not change (2.24 uA), so the leakage is not
   channel subthreshold current. It scales with the width of off devices
   that see the full supply, which points to gate-induced drain leakage.
   The change was not kept.

Fix
   None yet. The row stands in ``signoff/pending`` with 5.78 uA. The next
   attempts are narrower DAC and clock-buffer drivers with the same edge
   rates, and a supply switch for the DAC drivers in power-down.

8. SNDR below 54 dB at the fast corner (open)
==============================================

Failure
   Run ``convert`` (960 codes, schematic) gave 62.3 dB at tt and 60.8 dB
   at ss but 50.3 dB at ff. At ff with vdd = 1.62 V it gave 52.4 dB. The
   signal came out at -6.1 dBFS in both, so the loop converts and its gain
   is right.

Cause
   Not found. The spectra of the recorded codes differ from tt in three
   ways. The lowest in-band bin (33 kHz) holds -54 dBc against -82 dBc at
   tt, the second and third harmonics rise to -62 dBc (tt -77 and -69 dBc),
   and the outer codes 0 and 3 come about twice as often (550 of 960
   against 256 at tt). The suspects are the outer comparators, which
   missed every 2 mV decision at ff in run ``quant``, and the loop at
   RC x0.78, whose larger gain widens the second integrator's swing and
   whose margin falls as the delay grows (design review S1).

Fix
   None yet. Rows ``convert`` and ``low_rc_low_supply`` stand in
   ``signoff/pending``.
