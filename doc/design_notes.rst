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

6. Outer comparators missed 2 mV steps at ff
=============================================

Failure
   In run ``quant`` at ff (schematic), comparators 0 and 2 did not change
   their decision when the input stepped 2 mV either side of the threshold
   that the slow ramp had found.

Cause
   The bench, not the comparators. The averaging network halves the
   overdrive (gain 0.5006), so 2 mV at the quantizer input was 1 mV at the
   comparator. At default tolerances a ramp of comparator 0 decided at
   -1.64 mV one way and +1.32 mV the other, and at reltol = 1e-5 and
   vntol = 1e-8 it switched at -0.17 mV both ways, so the steps did not
   straddle the real threshold.

Fix
   The bench records each comparator's own input difference at the ramp
   crossing, centres every step where that difference is zero and scales it
   to 2 mV at the comparator. The decision run uses reltol = 1e-5 and
   vntol = 1e-8 at nominal, and the post fails when a step did not reach the
   comparator as 2 mV within 10 %. Run ``quant`` then gave 0.66 ns at tt,
   1.54 ns at ss and 0.46 ns at ff, with all 12 decisions made.

7. Power-down current over its limit at ff
===========================================

Failure
   Run ``pd_current`` at ff (85 C, 1.98 V, schematic, controller as kit
   cells, clk running) gave 5.78 uA from vdd against the 5 uA limit.

Cause
   A copy of the bench with one supply a block gave: DAC 2.24 uA,
   quantizer 1.18 uA, clock buffer 1.09 uA, int1 0.95 uA, bias 0.29 uA,
   int2 0.02 uA, controller cells 0.01 uA. Every clock is stopped, so this
   is leakage, and DC runs of single devices at ff, 85 C showed whose: an
   off pfet_01v8 at l = 0.15 um leaks about 52 nA per um of width there,
   at l = 0.18 um 1.4 nA/um, and as pfet_01v8_hvt 0.1 nA/um, while an off
   nfet_01v8 leaks 0.05 nA/um. The DAC's share was six 8/0.15 pull-ups in
   its middle inverters at 0.36 uA each.

Attempt 1
   The DAC's final drivers were lengthened from 0.15 um to 0.25 um. The
   DAC's current did not change (2.24 uA), because the leaking devices were
   the middle inverters' pull-ups, not the final drivers. Not kept.

Attempt 2
   Every pull-up that sits off across the full supply in power-down was
   made high-Vt or 0.18 um long: in the DAC's new break-before-make drivers
   (note 10), in the clock buffer's latches and clock path, and in the
   quantizer's SR latches, buffers, clock inverters and pda driver. Alone
   at ff, 85 C, 1.98 V the DAC then drew 0.003 uA, the clock buffer
   0.008 uA and the quantizer 0.14 uA to 0.44 uA, depending on the level
   its clocks stopped at. Run ``pd_current`` at ff gave 1.51 uA, and the
   references drew 0.05 uA. Kept.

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

9. Clock buffer cut pulses when pd or run moved
================================================

Failure
   The first clock-buffer bench (``clkbuf``, schematic) counted 5 output
   pulses shorter than a third of a period at tt, ss and ff while pd and
   run toggled with clk high and with clk low.

Cause
   Shown in the same runs. pd cleared the enable latch at once, so pd
   rising while clk was high cut clkq, clkd and clkr in mid-pulse. pd
   rising while clk was low let a 0.5 ns glitch through on clkq and clkd,
   because clkn fell before the inverted enable rose.

Fix
   The input gate is a NAND of clk and the enable, and the enable is
   latched only while clk is low, so every stage sees clk low while it
   changes. Run ``clkbuf`` then gave no runts at tt, ss, ff and at the four
   supply and temperature crossings (row ``clock_runts``).

10. DAC reference switches made before they broke
==================================================

Failure
   Each DAC element edge pulled a 6.0 mA peak from vrefp at tt and dipped
   it by 60 mV through its 10 ohm, with 1.14 pC more charge per rising
   edge, in a transient of the DAC alone driven by 0.1 ns data edges into
   4.5 kohm and 20 fF at each virtual ground.

Cause
   Both switches of a side were driven from separate inverter chains with
   matched delays, so for a moment the vrefp PMOS and the vrefn NMOS of one
   side conducted together.

Fix
   Each element is driven by two cross-coupled NOR gates, as the chopper
   phases are. A NOR rises only after the other has fallen, so a vrefn
   switch closes only after the vrefp switch on its side has opened, by
   60 ps at tt, 147 ps at ss and 40 ps at ff. The peak fell to 3.3 mA at tt
   (2.3 mA at ss, 3.9 mA at ff) and the charge per rising edge to 0.54 pC.
   What remains is gate coupling of the 300 um PMOS switches. The NOR's
   three-high PMOS stack made the element 0.40 ns slower at tt (0.61 ns at
   ss, 0.32 ns at ff), which is counted in the loop delay of the loop sweep.
   pda now pulls every NOR low, so the power-down inverter went, and the
   DAC holds 60 MOSFETs instead of 68.

11. PSRR bench ran both trim codes at code 0
=============================================

Failure
   The first int1_psrr deck with two trim codes gave the same signal gain
   (30.85 dB) at codes 0 and 15, where code 15 adds 37.5 % to C1 and
   should cost 2.8 dB at 100 kHz.

Cause
   The trim source was changed with ``alter``, and the ``reset`` that makes
   ``alterparam`` act rebuilds the circuit from the deck, which undid it.

Fix
   The trim level is a deck parameter changed with ``alterparam``. Code 15
   then gave 28.11 dB against 30.85 dB at code 0. The noise bench uses the
   same form.

12. XSPICE devices tighten the time-step control
=================================================

Failure
   Run ``time50`` at tt (143 clocks, wake included) took 170 accepted and
   67 rejected time points per clock on the first landed circuit, and 184
   and 71 with the trim hardware, about four Newton iterations each. The
   converting clocks hold four bursts of short steps (clk rising with the
   comparators, clkr with the DAC, clk falling, the controller's outputs).

Cause
   Every deck that holds the controller in d_cosim prints "Reducing trtol
   to 1 for xspice 'A' devices": ngspice divides the truncation-error
   tolerance by seven for the whole circuit as soon as any XSPICE device is
   present. A run of ``time50`` at tt with the default restored
   (``set xtrtol=7``) took 60460 Newton iterations against 134169, and
   120 s of CPU against 319 s.

Fix
   None. Restoring the default would loosen the tolerance that every
   recorded whole-circuit figure was simulated with, so the decks keep it.
   The finding is recorded for a later decision backed by the accuracy
   check of record 3.
