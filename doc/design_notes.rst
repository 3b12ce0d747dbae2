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

8. SNDR below 54 dB at the fast corner
=======================================

Failure
   Run ``convert`` (960 codes, schematic) gave 62.3 dB at tt and 60.8 dB
   at ss but 50.3 dB at ff, and 52.4 dB at ff with vdd = 1.62 V. The
   signal came out at -6.1 dBFS, so the loop converted with the right
   gain, but codes 0 and 3 came 550 times in 960 against 256 at tt.

Cause
   The loop, not the quantizer. A DC run at ff gave R1 = 3.99 kohm and
   Ru = 13.2 kohm, so Ru.C1 was x0.785 and R2.C2 x0.777 of nominal and k1
   and k2 rose to 2.17 and 1.64, while the loop delay stayed near 0.24 Ts
   (record R1). The ideal loop at that pairing gives 54.3 dB over a long
   record with 71 % outer codes (``make loop-sweep``), and the outer
   comparators' missed decisions were a bench artefact (note 6).

Fix
   C1 and C2 gained one-sided 4-bit banks in 2.5 % steps, and the controller
   finds the code in wake against tatchop_rccal, a replica of Ru.C1, with the
   clock as the time reference. Run ``rc_cal`` (8 samples a corner) found
   code 11 or 12 at ff, 0 or 1 at tt and 0 at ss, with both products between
   1.0016 and 1.2409 of nominal. In the CI run of commit bb5bc04, convert
   gave 57.44 dB at ff, 56.46 dB at tt and 56.09 dB at ss, 62.42 dB at ff
   with vdd = 1.62 V and 56.19 dB at ss with vcmi = 0.55 V. Runs of an
   earlier state of the same blocks gave 63.54 dB, 58.09 dB and 59.47 dB.
   Every one of these lies inside the ideal loop's spread of 960-code
   windows at its pairing (record R1), which is wider than the change
   between the two states.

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
   None. Restoring the default loosens the tolerance that every recorded
   whole-circuit figure was simulated with, and the accuracy check of
   record R5 showed what it costs: the same 200-clock piece with
   ``set xtrtol=7`` parted from the tight run at its second code, with
   int1's outputs 137 mV and int2's 185 mV away already. The decks keep
   the tighter control.

   Three changes that keep the tolerances were tried on ``time50`` at tt
   and counted in Newton iterations, which the machine's load does not
   move. A 1 ns step ceiling in place of 2 ns gave 137169 iterations
   against 134169. Input and output delays of 0.1 ns on the controller's
   bridges in place of 1 ns moved the controller's burst of short steps
   next to the clock's falling edge but did not merge them (148905 against
   144799), and were not kept (note 17 gives a second reason). The trim
   hardware added 82 MOSFETs that are static while converting, the leaner
   quantizer and DAC removed 54, and the count went from 134169 to 144799.
   Four more runs of ``time50`` at tt were counted the same way, side by
   side. A limit of 30 Newton iterations a time point in place of 10 gave
   141583 iterations, exactly the count without it, so no time point is
   rejected for want of convergence and every rejection is the
   truncation-error test. A 4 ns step ceiling gave 141573. A clock source
   with tanh-shaped edges of the same rise time, which has no breakpoints,
   gave 161857. The controller's synthesised netlist of kit cells in place
   of d_cosim, which leaves no XSPICE device and so keeps the default
   trtol, gave 70685 iterations and 13784 time points against 36659, but
   its 137 cells hold 1501 MOSFETs and the device load per iteration rose
   4.1 times, so the run took 1123 s of CPU against 628 s beside it. The
   gate-netlist run already had the capacitors of note 19 and the others
   had the earlier ones. The decks were scratch copies of ``time50`` and
   are not kept in the project. None was kept. CPU per clock is therefore
   not cut by a quarter, and the CI time is held by the order of the long
   runs (record R7).

Later
   A tolerance of 2 on the extraction was tried against the CI's time
   (note 25). It took a fifth off the iterations and 4.4 dB to 5.2 dB off
   convert, and was not kept.

13. Calibration comparator kept its first decision
===================================================

Failure
   In the first rc_cal runs (schematic, controls from PWL sources) dcal
   never changed after the first strobe.

Cause
   The StrongARM behind the preamplifier had no reset on its outputs, so it
   held its first decision through every later strobe.

Fix
   Reset switches on both StrongARM outputs, and buffer inverters between
   them and the NOR latch for dcal. A latch hung directly on the outputs
   had given 2 mV of hysteresis at the preamplifier input between rising
   and falling ramps.

14. Calibration preamplifier kicked the tap
============================================

Failure
   With a PMOS preamplifier pair, body tied to source, the divider tap sat
   at 0.6175 V during the hold against 0.6077 V at DC (tt), 10 mV against
   the 3.6 mV that 1 % of RC moves the compared voltage. The same stage had
   a gain of 2.3, and the offset spread over 8 samples was 2.26 mV (1σ).

Cause
   Suspected: gate-to-body capacitance of the pair, whose bodies follow the
   moving tail, coupled the tail into the tap. No run isolated it.

Fix
   An nfet_01v8_lvt pair, w = 32 um, l = 2 um, in weak inversion with
   100 kohm poly loads (gain about 10), and a 50 kohm tap divider. The
   offset spread fell to 1.27 mV at tt, 1.29 mV at ss and 1.32 mV at ff
   (8 samples), about 3.9 mV at 3σ against the 5 mV budget, and the tap
   now moves about 1 mV while the replica charges and is back within
   0.2 mV at the strobe. Minimum-length latch devices had leaked 0.2 uA at
   ff, 85 C with cal_en low. At l = 0.5 um the block draws 0.18 nA there.
   A 24 um charge switch made the replica read 1.7 % differently between
   ss and ff, against 1.37 % at 8 um, from channel charge at opening (a
   width sweep), so the switch is 8 um.

15. Comparator offset over its budget (open)
=============================================

Failure
   Run ``quant_offset`` (fixed-seed samples, schematic) put each
   comparator's offset at the comparator, mean plus 3 sigma, at 28.9 mV,
   17.9 mV and 19.6 mV at tt (16 samples) and up to 27.0 mV at ss and
   33.2 mV at ff (8 samples), against the plan's 15 mV.

Cause
   A 10 mV threshold step on one device of a pair, at tt without mismatch,
   moved the comparator's input by 0.74 of the step for the input pair, 0.44
   for the latch NMOS and 0.22 for the latch PMOS, so the 5/0.35
   pfet_01v8_lvt input pair (about 8.2 mV of threshold spread per device
   from the kit's coefficient) dominates and the latch NMOS comes second.
   These sensitivities moved between sizings, and full mismatch runs came
   30 % to 40 % under what they predicted.

Attempt 1
   Input pair pfet_01v8 8/0.6 in place of the low-Vt 5/0.35, for half the
   threshold spread per area. Run ``quant`` at ss (1.62 V, -40 C) made no
   decision at all: the inputs sit near 0.66 V, which leaves too little gate
   drive. Not kept.

Attempt 2
   Input pair 20/1.0 low-Vt, latch PMOS 4/0.15 to 8/0.5, latch NMOS 2/0.15
   to 4/0.3. The offset at tt fell to 9.9 mV, 6.0 mV and 7.9 mV, but the
   decision time at ss rose to 11.2 ns against 3 ns, suspected from the
   larger gate load on the regenerating nodes. Not kept.

Attempt 3
   Input pair 16/0.8 low-Vt, latch unchanged. The offset was 14.9 mV at tt
   and 10.7 mV at ss, and the ss decision 1.88 ns. At ff the comparators
   showed 25 mV of offset without mismatch, with the sign opposite to the
   previous decision, which moved the ff thresholds by up to 19.8 % and the
   offset to 71.3 mV. The cause of that memory is suspected to be charge
   left on the large input devices by the previous decision, not located.
   Not kept.

Fix
   None. The 5/0.35 pair stays because it alone meets decision time and
   thresholds at every corner (0.66 ns, 1.54 ns and 0.46 ns, thresholds
   within 1.9 %). The rows ``quant_offset0`` to ``quant_offset2`` stand in
   ``signoff/pending`` with the best figure, 14.9 mV at tt from attempt 3,
   until the model sets the comparator's share of the budget. A preamplifier
   would reach 15 mV at the cost of devices in the quantizer.

16. Controller left unreset in the rc_cal bench
================================================

Failure
   In the first rc_cal runs with the controller in d_cosim and pd held high
   from time zero, every controller output sat at the bridge's undefined
   level until the first clkd edge, and the trim bits stayed undefined until
   the search wrote them, so ff returned code 7 where the calibration gives
   11 or 12.

Cause
   Suspected: in that bench every input of the controller is constant from
   time zero (the decisions are tied low and the clock buffer holds clkd in
   power-down), so the wrapper's input hold sees no change and the first
   known pd never arrives as a rising edge. The whole-circuit benches, whose
   inputs move in the first nanoseconds, reset at about 2 ns (run ``wake``
   shows the trim bits at 0 V from 5 ns on). Not isolated.

Fix
   bench/rc_cal.sp starts pd low and raises it at 10 ns, before the fall at
   100 ns that every bench uses. The product is unaffected, because pd is a
   level that the kit's flip-flops act on whether or not it moved.

17. Co-simulation stopped with time reversal
=============================================

Failure
   One of 32 rc_cal runs (ff, sample 4) stopped with "time reversal
   (1.0383e-08 -> 1.0314e-08) in Icarus Shim VPI" at pd's rise near 10 ns.

Cause
   The run was made while the controller's bridges carried the 0.1 ns
   delays tried in note 12. The same sample with the committed 1 ns
   defaults, in the CI run of commit bb5bc04, differs from the failing deck
   in those two model lines alone and passed, as did all 32 rc_cal runs
   there. With 0.1 ns, ngspice could back its analog time up by more than
   the bridge delay after Icarus had taken an event.

Fix
   The bridges keep their 1 ns defaults.

18. DAC element spread over its budget (open)
=============================================

Failure
   Run ``dac_match`` (tt, 16 fixed-seed samples, schematic) gave one
   element's spread as 0.056 % (1 sigma) against the plan's 0.053 %.

Cause
   The kit model that signoff simulates gives a res_high_po body a spread
   of 0.0206/sqrt(W*L) and its head 0.063/sqrt(W). One 5.73 um strip of
   263.3 um (1509 um2, 15.0 kOhm) then spreads 0.053 % from its body alone
   and 0.054 % with the head, so the unit sits on its budget and a 16-sample
   estimate (about 18 % uncertain) can land either side. Two more seed sets
   gave 0.054 % and 0.068 %. Area is the only lever, and a fixed strip width
   and a fixed Ru leave only square multiples of the area.

Attempts
   Each was a scratch copy of the DAC, not kept in the project, run
   through ``dac_match`` (16 samples, tt, schematic) and through a
   transient of one element switching into a held virtual ground, with the
   strips cut into eight kit segments so that their own RC shows. The delay
   is from the select edge to 90 % of the current step.

   ========================================  ========  =========  ===========  =========
   Unit                                      Area      Spread     Poly per     Delay
                                                                  unit         to 90 %
   ========================================  ========  =========  ===========  =========
   One strip, 263.3 um (design)              1509 um2  0.056 %    161 fF       1.51 ns
   1. Two strips of 527.9 um in parallel     6050 um2  0.029 %    644 fF       3.73 ns
   2. One strip of 297.5 um (16.95 k)        1705 um2  0.053 %    182 fF       1.71 ns
   3. Six res_xhigh_po strips, parallel      8781 um2  0.042 %    929 fF       5.24 ns
   ========================================  ========  =========  ===========  =========

   Attempt 1 met the row, but with the 3.7 ns retiming edge the feedback
   reaches 90 % at 7.4 ns against 0.2 of the period (6.25 ns), and each
   virtual ground carries 0.97 pF of poly in place of 0.24 pF. Attempt 2
   met the row at the fixed seeds only (0.051 % from the model, 0.051 % and
   0.064 % at two other seed sets), and a higher Ru needs R1 raised with it
   (R1 plus the 500 Ohm source leg is Ru/3 for full scale), so the
   resistors' thermal noise rises by about 0.5 dB while the mismatch tone
   falls by as much. Attempt 3 matches worse per area than res_high_po in
   the simulated model. None was kept.

Fix
   None. The unit stays one strip, and ``dac_unit_match`` stands in
   ``signoff/pending`` with 0.056 % until the model's mismatch runs show
   what the element spread costs in SNDR.

19. Slow die outside the calibrated range when hot
===================================================

Failure
   The crossed corners (record R4) and row ``rc_cal_high_hot`` (ss, 85 C,
   1.98 V, 8 samples) gave both RC products at 1.316 to 1.319 of nominal
   with code 0, against the calibration's 1.30.

Cause
   The banks only add capacitance and a slow die keeps code 0, so its RC
   product is the kit's. The slow corner sits at -40 C, and from there to
   85 C the res_high_po strips rise by 6.4 % (Ru 16.54 to 17.59 kOhm in run
   ``rc_cal`` at ss, sample 1, with C1 unchanged), which the plan's x1.26
   for ss did not hold.

Fix
   C1 and C2 at code 0 are 1.5 bank units under nominal (C1 8.42 pF, drawn
   64.71 um square, C2 4.32 pF, 46.26 um square), in int1, int2, the
   replica and the rc_cal bench, so the bank spans x0.96 to x1.34. One unit
   under left ff transistors with high RC at 85 C at 1.301, and the coldest
   low-RC crossing at 0.993, so the range was centred between the two. Run
   ``rc_cal`` with 8 samples then gave 1.265 to 1.267 for
   ``rc_cal_high_hot``, 1.183 to 1.192 at ss, 1.015 to 1.022 at tt and
   1.012 to 1.025 at ff, with ``rc_cal_trim`` at 1.025 at most, and the
   crossed corners of record R4 stayed between 0.983 and 1.283.

20. Extracted first integrator slowed the whole circuit twofold
================================================================

Symptom
   With the drawn int1's extracted netlist, run ``wake`` at tt took 12
   minutes against 5.3 minutes on the schematic, and a convert run would
   have passed the CI budget.

Cause
   Magic writes every finger of a transistor as a transistor of its own, so
   int1 came out with 441 MOSFETs against 146 drawn devices. A 3 us
   transient of int1 alone with its three chop clocks running (scratch
   deck, tt, 0.1 ns step) took 57 s on the schematic, 79 s on the
   extraction with the fingers merged and more than 7 minutes on the
   extraction as written, when it was stopped.

Fix
   ``make extract`` takes the extraction that ``signoff extract`` writes and
   merges each group of fingers with the same nets, model, width and length
   into one transistor with m equal to their count (flow/merge_fingers.py),
   keeping every parasitic capacitor. tatchop.toml simulates that netlist
   through its ``extracted`` key, which signoff matches against the
   schematic. Run ``int1_noise`` at tt gave 23.512 nV/rtHz on both
   netlists. The configuration of the drawn block alone keeps signoff's
   own extraction.

Correction
   The first merge wrote m alone, and this note said that the kit scales
   mismatch by 1/sqrt(m). It does not. The kit's MOSFET subcircuits scale
   it by 1/sqrt(l*w*mult), and m does not set mult, so every merged device
   drew the spread of a single finger. Each merged transistor is now
   written with mult equal to its count beside m. In a scratch deck of 40
   fixed-seed samples at tt, twelve 8 um pfet_01v8_lvt fingers spread their
   drain current by 0.570 %, the same fingers merged with m and mult by
   0.585 % and merged with m alone by 2.48 %, all at 456.26 uA nominal.
   Run ``int1_psrr`` was made again on the corrected netlist (record R8).

   The same step now replaces every coupling under 1 fF between two signal
   nets (495 of 677) by a capacitor of the same value from each net to vss,
   so every net keeps its total capacitance, while the couplings between
   the paths and every capacitor to vdd stay. The extraction then holds 350
   capacitors in place of 845. On the reduced netlist, run ``time50`` at tt
   took 3.6 % to 7.2 % less CPU than with the fingers merged alone and 9 %
   to 10 % more than the schematic, with the same Newton iterations, in two
   sets of three runs made side by side. Runs ``int1_noise`` and
   ``stab_int1`` at tt gave 23.512 nV/rtHz on both netlists and phase
   margins within 0.2 deg (72.68 against 72.73 deg at -40 C, 69.66 against
   69.71 deg at 85 C), and a 200-clock piece of convert (bench ``piece``,
   compared by bench/piece_compare.py) gave the same 200 codes with int2's
   outputs within 4.2 mV. The saving is far below the 24 % that a transient
   of int1 alone had shown, because device evaluation takes about two
   thirds of the whole circuit's CPU time and the matrix about an eighth
   (suspected from the profile, not isolated).

   The step also leaves out every device whose terminals all lie on one
   net: the row-end dummy transistors (30 fingers in 8 groups, such as
   four pfet_01v8_lvt fingers with every terminal on path A's source), 18
   dummy MIM units and 8 resistor stubs tied to vss. None of them carries
   current or holds charge that another net sees, and the reduced netlist
   now holds the schematic's 138 transistors, which LVS matched uniquely
   against the schematic. In two pairs of bench ``piece`` runs at tt made
   side by side (record R6) it took 345869 Newton iterations against
   350083 and 1250 s and 1271 s against 1289 s and 1312 s. Runs
   ``int1_noise`` and ``stab_int1`` at tt gave 27.767 nV/rtHz, as before,
   and phase margins of 65.72 deg and 66.83 deg at -40 C and 85 C.

21. Extracted C1 above the replica's
=====================================

Symptom
   On the extracted int1, the gain of run ``int1_psrr`` at 100 kHz fell by
   0.42 dB to 0.52 dB at each corner against the schematic, as if C1 had
   grown by 5 %. Beside the MIM devices, the extraction puts 410.09 fF
   between outn and vgp and 406.43 fF between outp and vgn, and the bank's
   units carry the same share.

Cause
   The extraction counts the metal4-over-metal3 capacitance inside every
   MIM a second time. The kit's Magic technology file orders the capm plane
   after every metal, so no shield lies between metal3 and metal4 and their
   84.03 aF/um2 applies under the top plate as well. In silicon the capm
   top plate lies between the two metals on the metal4 net, and the kit's
   MIM model already holds the field between the plates. Lone units
   extracted with signoff's settings isolated this. A 10.66 um unit gave
   10.2546 fF between its plates beside the device, and the same metals
   with no capm gave exactly the same. Contacting the top plate at its edge
   took the figure from 11.17 fF to 2.15 fF with the device unchanged, and a
   unit of twice the area nearly doubled it. Of the 410.09 fF, 369.17 fF
   is this double count (4.38 % of the model's 234.29 fF a unit at tt), and
   the remaining 40.92 fF (0.49 % of C1) is real. It comes from the
   sidewall to each unit's bottom-plate contact, the tabs and the array's
   wiring. The Miller capacitors carry 82.88 fF (4.3 %) of double count
   each.

Status
   The units stay as drawn, because the real share is a fifth of one bank
   step. Giving the replica the double count as well would not be right,
   and raising it by the real share alone is under the calibration's
   resolution. The double count stays in signoff's extraction, so every
   whole-circuit figure on the extraction is made with C1 and its bank
   about 4.4 % above the silicon's and the Miller capacitors 4.3 % above.
   It stands in ``signoff/pending`` as a tool row. ``make mim-check``
   stands in for it: flow/mim_unit.sh extracts a lone unit with and without
   its capm and fails unless the two agree (the double count is still
   there) and match the rule above, and flow/mim_share.py takes the rule's
   amount off every pair of MIM plate nets of the drawn int1 and fails if
   the real share of any pair reaches 1 %.

22. SNDR fell with the extracted first integrator
=================================================

Symptom
   Run ``convert`` on the extraction with fingers merged (note 20) gave
   56.46 dB at tt, 58.06 dB at ss and 55.81 dB at ff against 65.33, 62.08
   and 57.20 dB on the schematic, and the headroom row (ss, vcmi = 0.55 V)
   53.98 dB against 58.91 dB. Most of the in-band residue at tt sat in the
   band's lowest bin, 33 kHz.

Cause
   Two causes, each shown by a run.

   The estimate. sndr_db removed the plain mean of the record and then
   applied the Hann window. The plain mean does not cancel the end terms
   of the large out-of-band noise, and the window's DC lobe carries that
   residue into bin 1, which the band counts. The codes of the clean-clone
   CI of commit 7a002d4 (record R7) give, with the plain mean and with the
   window-weighted mean removed:

   =====================  ============  ================  ================
   Run                    Plain mean    Weighted mean     Bin 1, plain /
                                                          weighted
   =====================  ============  ================  ================
   convert, tt            57.17 dB      65.46 dB          -58.8 / -91.4 dBc
   convert, ss            57.10 dB      64.72 dB          -58.9 / -98.5 dBc
   convert, ff            56.98 dB      66.85 dB          -58.4 / -92.5 dBc
   convert, ff, 1.62 V    64.89 dB      64.89 dB          -89.6 / -90.8 dBc
   =====================  ============  ================  ================

   The window-weighted mean is now removed (test
   ``test_sndr_ignores_out_of_band_end_terms``, a known answer on which the
   plain mean reads 7 dB low). The record, band, tone lobe and the 54 dB
   limit are unchanged.

   The first integrator at ss. A scratch run of convert at ss (vcmi =
   0.55 V) on the extraction before note 24 gave 54.08 dB with the
   window-weighted mean and 53.98 dB with the plain mean, with bin 1 at
   -71.7 dBc and every other in-band bin between -61 dBc and -69 dBc, so
   the estimate was not the loss there. int1's second stage slewed at ss
   on the loop's largest steps (note 24), and with its bias raised the CI
   gives 64.72 dB there.

Fix
   Both are mended. The fold of the first integrator alone, which the
   paths' unequal wiring (design review, D4) could raise, is not what
   limits the SNDR today.

23. Second integrator held low through WAKE at ss
==================================================

Symptom
   Run ``wake`` at ss on the extracted int1 gave a common-mode error of
   748.96 mV at ready, all of it int2's. int2's outputs fell to 0.03 V by
   0.3 us after pd fell and stayed there until RUN. On the schematic they
   came back only 2.32 us after pd fell.

Cause
   ibias2 and int2's output sinks come up about 0.16 us after pd falls,
   before vcmo, and pull the outputs low. With C2 shorted in WAKE each
   virtual ground sits at about 0.45 of int1's output plus 0.55 of int2's.
   A copy of bench ``wake`` at ss with int2's inner nodes and pair current
   saved isolated the state. The table gives int2's virtual-ground common
   mode, tail and output common mode, period-averaged at 0.3 us and 1 us
   after pd fell and at ready, in volts.

   =======================  ===================  ===================  ===================
   Run                      Virtual grounds      Tail                 Output
   =======================  ===================  ===================  ===================
   ss, extracted, before    0.178  0.368  0.432  0.000  0.000  0.001  0.024  0.043  0.061
   ss, schematic, before    0.233  0.392  0.824  0.000  0.000  0.210  0.028  0.045  0.813
   tt, extracted, before    0.278  0.874  0.885  0.001  0.307  0.316  0.031  0.889  0.899
   tt, schematic, before    0.277  0.890  0.902  0.000  0.320  0.330  0.031  0.890  0.900
   ss, extracted, after     0.647  0.775  0.802  0.072  0.175  0.189  0.603  0.793  0.813
   ss, schematic, after     0.679  0.799  0.823  0.096  0.195  0.206  0.609  0.794  0.813
   tt, extracted, after     0.693  0.875  0.884  0.157  0.309  0.312  0.605  0.889  0.899
   tt, schematic, after     0.694  0.890  0.901  0.157  0.322  0.327  0.606  0.890  0.900
   =======================  ===================  ===================  ===================

   At ss on the extraction the pair carried 42 nA of its 40 uA at 1 us and
   1.19 uA at ready, with its tail at 0 V. The common-mode loop can only
   turn the loads off, so the pair did not recover before RUN. The
   schematic left the state at about 2 us only because int1's common mode
   sat higher during WAKE.

Fix
   While run is low, ibias2 flows through a second diode (nfet_01v8_lvt
   1.5/0.15) above the mirror diode, and a follower (nfet_01v8_lvt 8/0.15)
   on each virtual ground holds it near the pair's turn-on whatever the
   outputs do. The floor comes up with ibias2, C2 stays shorted and Rz
   stays in place, so OTA2 remains in closed loop and the planted fault
   int2_feedback_sides.patch still applies (stab_int2 on the patched copy
   gave -123.5 deg at tt). In RUN a switch shorts the diode and the
   followers are off. Their junctions cost 0.6 deg to 0.8 deg of int2_pm
   (45.92 deg at ff, -40 C, against 46.54 deg), and ibias2 is 17 % low
   during WAKE at ss because the diode takes its headroom. int2's common
   mode now settles within 20 mV 0.66 us to 1.10 us after pd falls at
   every locked corner and at the four supply and temperature crossings
   (record R4), and row ``int2_settle`` holds it at 2 us. A fixed-seed
   mismatch sample of wake at ss (sample 2 of a scratch two-sample run)
   gave int2 settled at 0.97 us and 0.50 mV from final at ready. Sample 1
   of that run was void, because ready was already high while pd was
   still high (the controller's start in d_cosim is suspected, not
   isolated), and bench/wake_post.py now fails such a run.

24. First integrator's common mode kicked at RUN at ss
=======================================================

Symptom
   With int2 mended (note 23), run ``wake`` at ss on the extraction gave
   an int1 common-mode error at ready of 16.6 mV to 28.9 mV, depending on
   the netlist's small details, against 2.6 mV at tt and 1.1 mV at ff. In
   RUN with the input at its common mode, int1's period-averaged common
   mode also left its final value by -65 mV and +47 mV in some periods.

Cause
   A copy of bench ``wake`` at ss with the second stage's device currents
   saved (scratch runs) showed two effects. In WAKE the reset shorts outp
   to outn, so the OTA's differential loop is open and one output driver
   carries 215 uA while the other carries 9 uA. When run rises, the
   starved side takes a period to recover, and int1's common mode sits
   12 mV high for the first period, which is the period before ready. In
   the later excursions the driver of the rising output was cut off
   (0.0 uA) while its PMOS source carried 110 uA. The constant-gm bias
   gives int1 only about 0.69 of its typical current at ss, -40 C, so the
   second stage slews whenever the loop takes its largest steps.

Fix
   ibias1 is raised from 20 uA to 30 uA (a third unit in tatchop_bias's
   output mirror), so int1's second stage sources 165 uA at ss, -40 C,
   its typical design value. In a 150-clock piece of convert at ss with
   the tone (scratch runs), the drivers' lowest current rose from cut-off
   to 2.3 uA at 25 uA and 57.6 uA at 30 uA, and int1's period-averaged
   common mode stayed within -2.1 mV and +0.8 mV of its mean. The kick at
   RUN does not depend on the bias (12 mV in the first period at 20 uA,
   25 uA and 30 uA alike), so the controller raises ready four periods
   after the first decision in place of with it (plan change P4). int1
   draws about 0.37 mA more at tt.

   int1's phase margin falls as its bias rises (ss, -40 C: 69.4 deg at
   20 uA, 53.2 deg at 25 uA and 35.3 deg at 30 uA from an ideal source),
   because its first stage's gm rises faster than the second pole. The
   constant-gm block gives 0.69 of typical there, so bench ``stab_int1``
   now takes ibias1 from a copy of tatchop_bias, as int1_psrr does, in
   place of an ideal 20 uA source that held the typical value at every
   corner. It then gave 62.1 deg at worst (ff, -40 C) on both the
   reduced and signoff's own extraction.

   The higher bias raised int1_noise at tt from 23.51 to 27.77 nV/rtHz
   (runs ``int1_noise`` at tt with a copy of tatchop_bias at 20 uA and with
   the new one). The chopped paths' share fell from 12.97 to 11.31
   nV/rtHz, so the rise is in sources after the paths. The second stage's
   flicker noise, referred through a first stage whose loads carry more
   current and so give less gain, is suspected, not isolated. In the CI of
   commit 7a002d4 wake_cm was 0.38 mV to 0.70 mV at the three corners,
   convert gave 64.72 dB at ss, and active power rose to 3.01 mW at tt.

25. Converting clocks held the CI over 80 minutes
==================================================

Symptom
   The clean-clone CI of commit 7a002d4 took 89.4 minutes, and its convert
   runs 84 to 88 minutes each against 54 to 58 on the schematic (commit
   b3b5c13), while ``time50`` had shown the reduced extraction only a tenth
   slower than the schematic (records R6 and R7).

Cause
   Seven runs of bench ``piece`` at tt (200 converting clocks after wake),
   started together on the folders of commit d7b6536, took 350083 Newton
   iterations and 1276 s on the extraction, 349658 and 1169 s on the
   schematic, 343118 and 1251 s on the extraction with ibias1 back at
   20 uA, and 348679 and 1263 s with int2 as it was before its floor (note
   23). The extraction costs 9 % a converting clock; the bias and the floor
   cost 2 % at most. ``time50`` misled because its 143 clocks are mostly
   wake: the CI's own convert at tt accepted 150 time points a clock in
   WAKE and 254 in each converting clock. The same piece took 3.6 ms a
   Newton iteration with seven runs side by side and 3.0 ms with four, and
   with seven top reported, at one reading, a quarter of the time taken by
   the machine's host ("st"), so a run's wall time follows the machine's
   load (suspected for the CI runs, which were not profiled).

   Later, the rest of the gap was isolated as the machine's. The piece on
   the schematic of commit b3b5c13 and on the schematic of commit f2947d7,
   run side by side from 15:36 on the same day, took 349153 and 349658
   iterations and 1377 s and 1381 s, so nothing changed in the circuits
   since the CI of b3b5c13 costs a converting clock. The same schematic
   piece had taken 1169 s at 10:01 with seven runs side by side: the
   machine's speed moved by 18 % within the day with fewer runs beside it
   (its cause, other load on the host, is suspected). In the extraction's
   piece, ngspice's ``rusage`` gave 69 % of the analysis time to loading
   the matrix, which evaluates every device, 12 % to factoring it and 5 %
   to the truncation-error test, and ``perf`` put 92 % of the samples in
   ngspice itself and 0.2 % in the controller's co-simulation (Icarus and
   the XSPICE bridges).

Tried
   A truncation-error tolerance of 2 in place of the 1 that the XSPICE
   devices force (``set xtrtol=2``, scratch copies of convert and piece).
   The piece took 279543 iterations and 1014 s beside the same six runs, a
   fifth less. Convert runs at ss, ff and ff at 1.62 V, started together
   beside one or two piece runs, took 61 to 67 minutes and gave 60.30 dB,
   61.77 dB and 59.68 dB against 64.72 dB, 66.85 dB and 64.89 dB in the
   CI of commit 7a002d4 at tolerance 1, on the same cells (int1 extracted,
   the other blocks schematic). The noise rose
   most in the band's upper bins: 367 kHz to 500 kHz held -65.4 to -67.4
   dBFS against -70.3 to -73.0 dBFS, and the bins below 333 kHz (the
   tone's lobe left out) -76.4 to -80.5 against -78.0 to -81.2 dBFS. Gear
   integration (``method=gear``) took 448079 iterations against 350083.
   Neither was kept.

   Later, with the piece at tt on the extraction, four runs side by side
   each time (record R6): an iteration limit of 30 a time point in place of
   10 (``itl4``) gave the same 350083 iterations and 26437 rejected points,
   so every rejection is the truncation-error test's and none the iteration
   limit's. A largest step of 0.5 ns or 0.25 ns in place of 2 ns took
   364608 and 396874 iterations, since the points that it adds between the
   clock's edges outnumber the rejections that it saves; not kept. Leaving
   out the devices shorted on one net (note 20) took 1.2 % fewer iterations
   and about 3 % less time, and was kept. A run that saved the clocks, the
   chopper controls, the DAC levels and the codes showed where the 278
   points of each of three converting clocks fall: 58 at clk's rising edge
   (clkq and clkd at 0.5 ns, the comparators' decision), 92 from 3 ns to
   5.5 ns (clkr at 3.9 ns, the retimed levels and the DAC at 4.1 ns), 39 at
   clk's falling edge (the comparators' reset at 16.3 ns) and 55 from 18 ns
   to 19.5 ns (clkr falling at 18.4 ns, the controller's chopper and code
   outputs at 18.5 ns to 18.6 ns). Each cluster is the circuit's own
   switching, and the steps there are 7 ps to 40 ps. ``make check`` now
   starts the sign-off runs as soon as everything is built and runs the
   unit tests and the MIM check beside them, which had held the first run
   back by about 30 s (51 s from the start of ``.ci/run`` in the CI of
   commit 559dbbc, 23 s in that of commit c46dbe7).

Result
   Not mended. The long transients stay at tolerance 1, with their CPU a
   converting clock. In the CI of commit 559dbbc the convert runs took 80
   to 86 minutes, the last 55 to 60 of them with the machine to themselves
   (record R7), against 54 to 58 minutes in the CI of commit b3b5c13 on the
   schematic, whose piece costs 9 % less. A simulated SNDR that moves
   4.4 dB to 5.2 dB between tolerances 1 and 2 also means that tolerance 1
   may hold the convert figures down; a convert at the tight settings has
   not been run (record R5).

   The clean-clone CI of commit c46dbe7, with the shorted devices left out
   and the tests beside the sign-off runs, was started at 17:12:58 on the
   same day as that of commit 559dbbc, with nothing else running. Its wake
   runs took 10.3 to 11.2 minutes against 8.9 to 9.6, pd_current 3.7
   against 3.2, and its four convert runs had not ended after 100 minutes,
   when signoff stopped them at the bench's time-out, so the CI failed
   (record R7). On a netlist that costs about 3 % less a converting clock,
   wake and pd_current took 16 % longer and the convert runs at least 17 %
   longer than at 12:19, while the host took 0.1 % to 4.5 % of the time at
   five readings ("st" in /proc/stat). The convert bench's time-out is now
   115 minutes, inside the CI's 120, so that a slow machine does not fail a
   run that would still land. Four piece runs made at 18:57, the same decks
   as the third set of record R6, took 32 % longer than at 16:28 (1661 s to
   1723 s against 1250 s to 1312 s), with the same iterations, so at that
   speed the convert runs would take about 105 to 110 minutes, and the CI,
   whose low_rc_low_supply run starts 4 minutes in, 110 to 115, close to
   its 120 (estimate from the piece, not run). The 80 minutes are not met:
   the convert runs alone take 80 to more than 100 minutes on this machine,
   depending on its speed on the day, and no setting or exact reduction
   tried here takes a tenth off them.

==========
 Records
==========

The records below are measurements kept for later work. Each names the run
or make target that made it.

R1. Ideal loop over RC product and delay
=========================================

``make loop-sweep`` runs the ideal loop of bench/loop_sweep.py (k1 = 1.7,
k2 = 1.0, NRZ DAC, integrated exactly between DAC edges) at the pairings of
the locked corners and at crossings. Each delay is clkr (run ``clkbuf``),
0.2 ns taken for the retiming latch, the DAC from data to current (DAC-alone
edge run of note 10) and the closed-loop poles of both OTAs from the GBW of
runs ``stab_int1`` and ``stab_int2`` at the corner's temperature, with
feedback factors 0.93 and 0.59. The RC products lie within the samples of
run ``rc_cal`` at each corner (codes 0, 0 and 11). "960 med" and "960 min"
are the median and worst SNDR of 960-code windows, placed as convert places
its record, over 24 start states of the integrators (seed 1). The table
gives the long record of 32000 codes beside them.

=================  ======  ======  =======  =======  =======  =======  =====
Case               RC1     RC2     Delay    Long     960 med  960 min  Outer
=================  ======  ======  =======  =======  =======  =======  =====
tt                 1.003   1.007   0.237    64.7     64.2     59.8     0.32
ss                 1.238   1.236   0.245    63.1     63.0     56.8     0.18
ff, trimmed        1.004   1.013   0.243    64.6     63.9     59.5     0.33
ff, untrimmed      0.785   0.777   0.243    54.3     53.2     48.6     0.71
ff, one code low   0.982   0.991   0.243    64.3     63.8     58.1     0.35
ss, low RC         1.004   1.013   0.245    64.8     64.1     60.6     0.34
tt, high RC        1.238   1.236   0.237    61.6     63.6     59.0     0.18
nominal            1.000   1.000   0.150    69.7     66.6     63.5     0.25
nominal            1.000   1.000   0.200    68.1     65.1     60.5     0.29
nominal            1.000   1.000   0.300    59.0     60.5     54.5     0.44
high RC            1.238   1.236   0.300    64.1     63.2     58.8     0.23
=================  ======  ======  =======  =======  =======  =======  =====

Delays are in clock periods, SNDR in dB at -6 dBFS, 100 kHz, 10 kHz to
500 kHz, and "Outer" is the share of codes 0 and 3. The loop delay
measured this way is 0.24 Ts at every locked corner, so the trimmed loop
holds 63.1 dB to 64.7 dB over a long record, and the untrimmed fast corner
would give 54.3 dB. The 960-code columns were made again once sndr_db
removed the window-weighted mean (note 22), and again once ready rose
four periods later (note 24), which moves the record's start against the
tone. At the three locked pairings the worst 960-code window of the ideal
loop is now 56.8 dB to 59.8 dB and the median 63.0 dB to 64.2 dB, against
51.5 dB to 55.8 dB and 60.0 dB to 63.1 dB with the plain mean removed and
the earlier ready. A circuit as good as the ideal loop therefore keeps at
least 2.8 dB above the convert rows' 54 dB. The long records did not move.

R2. Paths of the first integrator under mismatch
=================================================

Bench ``int1_paths`` holds int1's three chopped paths with their phase
drivers, biased from tatchop_bias, with their outputs held at the second
stage's gate voltage and a bench-only servo on the load gates. It prints each
path's transconductance and input offset with the chopper straight and
crossed. Runs ``int1_paths`` with 3 fixed-seed samples at tt, ss and ff
(schematic) gave the table below, gm in uS and offsets in mV.

======  ======  =====  =====  =====  ======  ======  ======
Corner  Sample  gm a   gm b   gm c   vos a   vos b   vos c
======  ======  =====  =====  =====  ======  ======  ======
tt      1       543.3  545.1  543.7   1.076   1.215   1.651
tt      2       520.4  521.1  526.4   0.545  -1.646   1.457
tt      3       527.8  525.9  522.7  -0.913  -1.000  -2.375
ss      1       499.2  501.5  499.5   1.117   1.264   1.700
ss      2       465.4  466.7  473.4   0.631  -1.723   1.540
ss      3       470.3  467.5  463.5  -1.013  -1.088  -2.481
ff      1       591.6  592.9  591.9   1.036   1.166   1.606
ff      2       575.7  576.0  580.6   0.462  -1.574   1.377
ff      3       583.9  582.6  579.6  -0.817  -0.916  -2.277
======  ======  =====  =====  =====  ======  ======  ======

With the chopper crossed, each offset is the negative of the straight one
within 0.4 uV and each gm equal within 0.4 uS. The run without mismatch at
tt gives 509.1 uS for every path. Within a sample the paths' gm agree within
1 %, while samples differ by 4 % to 7 %, which suggests mismatch in the
shared bias (suspected, not isolated). The bench steps its input with ``op``
because a ``dc`` sweep restarted every point with gmin stepping under
signoff's start-up file (0.7 s a point), which a run without its
``set ngbehavior=hsa`` line did not do. Its servo on the load gates is
bounded inside the supply, because an unbounded one settled at ff at a
false point with the gates at 38 V.

R3. First integrator frozen for drawing
========================================

tatchop_int1 as it stands in spice/tatchop_int1.spice is the netlist that the
layout draws: three chopped paths, each with its phase driver, the two-stage
OTA with its common-mode feedback, R1, C1 with its 4-bit bank of thirty unit
capacitors, the reset switches and the ports vinp vinn vgp vgn outp outn
chop_a chop_b chop_c run trim3 trim2 trim1 trim0 ibias vcmo vdd vss. It holds
138 MOSFETs (63 nfet_01v8, 15 nfet_01v8_lvt, 49 pfet_01v8, 11
pfet_01v8_lvt), 36 MIM capacitors and 7 res_high_po resistors, besides the
estimated wire loads that the layout replaces. C1 is drawn 64.71 um square,
1.5 bank units under nominal (note 19), and each bank unit 10.44 um square.

R4. Crossed corners
====================

``make crossed`` runs the shortest bench of each block once, without
mismatch, at the crossings of supply and temperature (ss at 1.98 V and ff
at 1.62 V, each at -40 C and 85 C, through ``--at`` on the locked corners)
and at the RC crossings of corners/crossed.toml (ss and tt transistors with
low RC, ff and tt with high RC, at their corners' supply and temperature),
all on the schematic. The table gives the worst figure of each row over the
runs of that group.

=================  ================  ================  ======================
Row                ss, 1.98 V        ff, 1.62 V        RC crossings
=================  ================  ================  ======================
int1_pm            92.7 deg          78.6 deg          74.5 deg (ss_lowrc)
int1_cmfb_pm       75.7 deg          65.6 deg          65.0 deg (tt_lowrc)
int2_pm            49.7 deg          46.7 deg          45.7 deg (ss_lowrc)
int2_cmfb_pm       73.5 deg          65.1 deg          64.3 deg (ss_lowrc)
bias_start         0.115 us          0.086 us          0.096 us (ss_lowrc)
quant_threshold    1.72 %            1.40 %            1.60 % (ff_highrc)
quant_decision     0.65 ns           0.80 ns           0.46 ns (ff_highrc)
dac_ron            0.221 %           0.236 %           0.296 % (ss_lowrc)
retime_delay       3.62 to 4.65 ns   2.87 to 3.75 ns   3.12 to 5.36 ns
clock_runts        0                 0                 0
rc_cal code        0 and 0           15 and 13         15, 15, 0, 0
rc_cal RC range    1.188 to 1.267    0.990 to 1.021    0.983 to 1.283
wake_cm            0.56 mV           3.30 mV           not run
int2_settle        1.08 us           0.66 us           not run
=================  ================  ================  ======================

Three items failed on the first pass. At ss, 1.98 V, 85 C a slow die keeps
code 0 and its resistors are highest, so both RC products reached 1.318 of
nominal against the calibration's 1.30, and with ff transistors and high RC
at 85 C they reached 1.323 to 1.335. The banks only add capacitance, so the
trim cannot lower these (the ideal loop there still gives 64.0 dB over a
long record, ``loop_sweep.py`` at RC x1.318 and 0.25 Ts). The first is kept
as row ``rc_cal_high_hot`` (ss, 85 C, 1.98 V, 8 samples). Note 19 moved C1
and C2 at code 0 under nominal, and the rc_cal lines of the table are the
runs after that change, in which every crossing stays between 0.983 and
1.283. The other lines were run before it and were not repeated. With ff
transistors and high RC the clock buffer's clkr delay, which a poly
resistor and a capacitor set, reaches 5.36 ns against 4.7 ns, which stands
in ``signoff/pending``. The quantizer
bench first failed at ff_highrc because one comparator rose once during
start-up and the threshold search took that edge. The search now starts
with the slow ramp, which gave 1.60 % and 0.46 ns there and left tt
unchanged. Low RC with ss or tt transistors needs code 15, so the bank
ends at 0.983 of nominal at ss and -40 C. int1_psrr was
also run at every crossing but without mismatch its differential PSRR is
not defined by anything but the numerical floor (above 240 dB), so it is
left out of the table. The wake lines come from runs of ``wake`` on the
extraction at the supply and temperature crossings with the code of
commit 7a002d4 (int2's floor of note 23, the bias and ready of note 24),
which ``make crossed`` now includes. They are the only lines made after
those changes, and ready rose 2.79 us after pd fell in each.

R5. Accuracy of the long transients
====================================

``make accuracy`` runs the same 200-clock piece of convert at tt twice:
bench ``piece`` at the CI settings (reltol = 1e-3, ``bypass=1``) and bench
``piece_tight`` at reltol = 1e-4 without bypass, and bench/piece_compare.py
reports how many codes agree and the largest difference of either output
node of each integrator from the first code up to the clock edge that
decided the first differing code. The recorded runs (schematic, tt) ended
at 9.0 us, three clocks short of 200 codes, so they were compared over 197
codes. The decks now run to 9.25 us, because ready rises four periods
later than it did (note 24).

========================================  ============  ========  ========
Settings against reltol = 1e-4            Equal codes   int1      int2
========================================  ============  ========  ========
reltol = 1e-3, bypass (CI)                197 of 197    3.05 mV   3.58 mV
reltol = 1e-3, bypass, xtrtol = 7         1 of 197      137 mV    185 mV
========================================  ============  ========  ========

The CI settings kept int2's outputs within 3.6 mV of the tight run over
197 codes, under the 5 mV that was set against the comparators' offset,
so convert kept them. The second line is the scratch run of note 12. The
tight run took 671326 Newton iterations against 331933.

On the drawn int1 (extraction, the folders of commit d7b6536) the check no
longer measures a setting. The CI settings part from the tight run at the
sixth code at tt (int1 42.0 mV and int2 90.4 mV away by then) and at the
fourth at ss, and the runs already differ before the first decision: int2's
differential output held in WAKE is 7 mV in the CI run and 25 mV in the
tight run, and at the first converting edge 40 mV against 318 mV. Each run
then follows a trajectory of its own. A truncation tolerance of 2 (note
25) parted at the second code at tt. A second measure was tried in a
scratch copy of bench/piece_compare.py: the map from each rising edge's
integrator outputs, DAC levels and input to the next edge's outputs, fitted
to the tight run, left each run's clocks within 2.3 mV of it at tt and ss
at tolerances 1 and 2 alike (RMS 0.32 to 0.44 mV for int1 against a floor
of 0.25 to 0.29 mV in the tight run). It passed tolerance 2, which took
4.4 dB to 5.2 dB off convert (note 25), so it cannot judge a setting and
was not kept. The SNDR of a whole convert run is the only measure here
that has shown a setting's cost. A convert at the tight settings, which
would show whether tolerance 1 itself holds the figures down, has not been
run: from the piece's counts it would take about three times the CI run.

R6. CPU profile of the whole circuit
=====================================

Run ``time50`` at tt (143 clocks, wake included, ``rusage all``, schematic)
was made on the first landed design and on this one, each beside three to
six other simulations on the eight cores.

====================================  ==============  ==============
Figure                                First landing   With the trim
====================================  ==============  ==============
MOSFETs in the core                   515             543
Accepted time points                  24345           26429
Rejected time points                  9556            10230
Newton iterations                     134169          141583
Device load time                      216.5 s         235.6 s
Matrix factor time                    42.3 s          46.3 s
Transient CPU time                    319.1 s         350.2 s
CPU per clock                         2.23 s          2.45 s
====================================  ==============  ==============

The trim hardware added 82 MOSFETs, most of them static while converting
(replica, comparator, bank switches and eight kit buffers), and the
quantizer and the DAC lost 54. The time per Newton iteration stayed at
1.6 ms to 1.7 ms and the iterations grew 5.5 %, so CPU per clock rose by
about a tenth instead of falling by a quarter. Note 12 gives the cause of
the high iteration count and what was tried against it. The same deck on
a machine loaded with ten simulations took 607 s, so CPU seconds are
compared only between runs made under like load, and iterations are the
figure that does not move.

With the first integrator drawn, ``time50`` at tt was run on three
netlists side by side, before the bias change of note 24: the extraction
with fingers merged alone took 360.0 s and 143977 iterations (2.52 s a
clock), the reduced extraction of note 20 took 347.1 s and 144173
iterations (2.43 s a clock) and the schematic 315.6 s and 142533
iterations (2.21 s a clock). A second set under heavier load gave the same
order (3.82, 3.54 and 3.26 s a clock).

Run ``piece`` at tt (wake and 200 converting clocks) measures the
converting clocks, which ``time50`` mostly misses. The lines below were run
on the folders of commit d7b6536 on 2026-12-21, the first seven side by
side from 10:01 and the last beside four other runs from 10:33 (note 25);
the analysis time is the one that ngspice's ``rusage`` prints.

=============================================  ==========  ========  ========  ==========
Netlist and setting                            Iterations  Accepted  Rejected  Analysis
=============================================  ==========  ========  ========  ==========
schematic, tolerance 1                         349658      65935     26217     1169 s
extraction, tolerance 1                        350083      66016     26437     1276 s
extraction, ibias1 at 20 uA                    343118      64653     25684     1251 s
extraction, int2 without its floor             348679      65826     26294     1263 s
extraction, tolerance 2 (not kept)             279543      48657     19005     1014 s
extraction, Gear integration                   448079      91136     36021     1657 s
extraction, reltol = 1e-4, no bypass (tight)   679179      145019    57466     3277 s
extraction, tolerance 3                        227203      39284     14137     710 s
=============================================  ==========  ========  ========  ==========

The lines below were run the same day in three sets of four side by side
(15:36, 16:01 and 16:28) and a fourth set at 18:57, once the CI of
commit c46dbe7 had ended, on the folders of commit f2947d7, with the
first line on those of commit b3b5c13 and the last on the reduction of
commit c46dbe7. Times compare within a set only; the schematic of
f2947d7 took 1169 s at 10:01 and 1381 s at 15:36 (note 25).

=============================================  ===  ==========  ========  ========  ==========
Netlist and setting                            Set  Iterations  Accepted  Rejected  Analysis
=============================================  ===  ==========  ========  ========  ==========
schematic of commit b3b5c13                    1    349153      66035     26067     1377 s
schematic                                      1    349658      65935     26217     1381 s
extraction, ``itl4=30``                        1    350083      66016     26437     1504 s
extraction                                     2    350083      66016     26437     1338 s
extraction, dummy transistors left out         2    345737      65106     26030     1245 s
extraction, largest step 0.5 ns                2    364608      73600     25273     1341 s
extraction, largest step 0.25 ns               2    396874      86855     23766     1525 s
extraction, twice                              3    350083      66016     26437     1289 s, 1312 s
extraction, shorted devices left out, twice    3    345869      65154     26096     1250 s, 1271 s
extraction, twice                              4    350083      66016     26437     1723 s, 1712 s
extraction, shorted devices left out, twice    4    345869      65154     26096     1672 s, 1661 s
=============================================  ===  ==========  ========  ========  ==========

A fourth run of the first set, the extraction under ``perf``, took 1547 s
and is left out of the table.

R7. CI time
============

``.ci/run`` on a clean clone of commit bb5bc04, with an empty HOME and a
copy of shared/ beside it, on the eight cores of this machine, exited 0 in
4422 s (74 minutes): 98 tests passed, lock PASS, spec OPEN with 24 of 37
items passed and every failure on ``signoff/pending``, faults PASS (2 of 2
caught), last line SIGNOFF OPEN. The spec group took 4388 s. The five
whole-circuit convert runs took 66 to 71 minutes each from their start to
their post script, wake about 10 minutes at each corner and pd_current 3,
and the short benches (rc_cal and quant_offset the largest, at 32 and 48
runs of about a minute and 20 s) filled the other cores.
The two project convert rows now stand first among the project rows, so
signoff started them 1 and 2.5 minutes after the locked ones, against
8 minutes before, which is what kept the run at 74 minutes while the CPU
per clock rose (record R6). That run shared the machine with other
simulations. A second clean-clone run, of commit a8f11cf with nothing else
running, exited 0 in 3765 s (63 minutes) with the same verdict and the same
figure in every row.

After the change of note 19, a clean-clone run of commit b3b5c13 with an
empty HOME and nothing else running exited 0 in 3558 s (59 minutes): 98
tests passed, lock PASS, spec OPEN with 25 of 37 items passed, faults PASS
(2 of 2), last line SIGNOFF OPEN. The spec group took 3519 s. The convert
runs took 54 to 58 minutes each (tt 55.8, ss 57.1, ff 58.3, headroom 57.4,
low_rc_low_supply 53.9), wake 7.5 to 7.7 minutes at each corner and
pd_current 2.5, so the five convert runs hold about 283 of the 367
CPU-minutes that the whole run took. A clean-clone run of the next commit,
0817d20, which changes documents and plots only, exited 0 in 3203 s (53
minutes) with the same verdict and the same figure in every row.

The clean-clone run of commit 7a002d4 (the reduced extraction, int2's
floor, the bias and ready of note 24), with an empty HOME, exited 0 in
5364 s (89.4 minutes), over the 80 minutes that the next work needs: 160
tests passed, tatchop lock PASS, spec OPEN with 26 of 38 items passed,
faults PASS (2 of 2), last line SIGNOFF OPEN, and tatchop_int1 SIGNOFF
PASS. The two configurations started together at 06:46:40, and the drawn
block's own run ended at 06:48:14. Runs of ``wake`` at the four supply and
temperature crossings (record R4) used four idle cores beside it from
07:23 to 07:40, while only the four convert runs were left. The long runs
started and ended as follows.

==========================  ==========  ==========  ==========
Run                         Started     Ended       Minutes
==========================  ==========  ==========  ==========
convert, tt                 06:46:50    08:11:05    84
convert, ss (and headroom)  06:46:50    08:13:01    86
convert, ff                 06:46:50    08:15:00    88
low_rc_low_supply           06:50:16    08:14:55    84
wake, tt ss ff              06:46:50    06:55:57    8 to 9
pd_current                  06:46:50    06:50:19    3.5
==========================  ==========  ==========  ==========

low_rc_low_supply started 3.4 minutes after the locked runs, once every
locked run had started. The benches took 446 core-minutes in all: convert
343, rc_cal 32 (32 runs), wake 27, quant_offset 20 (48 runs), quant 15,
pd_current 3.5 and the rest under 3. The convert runs took 84 to 88
minutes against 54 to 58 minutes on the schematic (commit b3b5c13), while
``time50`` showed the reduced extraction only a tenth slower than the
schematic. Note 25 later measured the converting clocks with bench
``piece``: the extraction costs 9 % a converting clock and the bias of note
24 and int2's floor 2 % at most, so the rest of the gap is the machine's
load on that day (suspected). The 80 minutes are not met.

The clean-clone run of commit 559dbbc (the measurements of note 25 and
the shared helpers, with the decks and circuits of commit 7a002d4) with an
empty HOME and nothing else running exited 0 in 5213 s (86.9 minutes):
162 tests passed, tatchop lock PASS, spec OPEN with 26 of 38 items passed,
faults PASS (2 of 2), last line SIGNOFF OPEN, and tatchop_int1 SIGNOFF
PASS. Every row gave the figure of the run of 7a002d4, and the four convert
runs wrote the same codes. The build and tests took 51 s, the
configurations started at 12:19:08 and the drawn block's own run ended at
12:20:30. At 12:38, with eight runs busy, top showed no time taken by
the machine's host.

==========================  ==========  ==========  ==========
Run                         Started     Ended       Minutes
==========================  ==========  ==========  ==========
convert, tt                 12:19:19    13:40:44    81.4
convert, ss (and headroom)  12:19:19    13:40:45    81.4
convert, ff                 12:19:19    13:45:05    85.8
low_rc_low_supply           12:22:18    13:42:02    79.7
wake, tt ss ff              12:19:19    12:28:54    8.9 to 9.6
pd_current                  12:19:19    12:22:28    3.2
==========================  ==========  ==========  ==========

Every other bench had ended by 12:45:26 (clkbuf the last), so the four
convert runs had the machine to themselves for their last 55 to 60 minutes
and still took 80 to 86 minutes. The 80 minutes are not met, and ff, the
longest, sets the time.

The clean-clone run of commit c46dbe7 (the shorted devices of note 20 left
out, the tests beside the sign-off runs) with an empty HOME and nothing
else running started at 17:12:58 the same day and exited 2 after 6239 s
(104 minutes). The configurations started at 17:13:21, 23 s after the
start, and the unit tests (166 passed) ran beside them. The drawn block's
own run ended at 17:15:02 with SIGNOFF PASS, and every other bench had
ended by 17:45:33. The four convert runs had not ended after 100 minutes,
and signoff stopped them at the bench's time-out, so the rows convert,
convert_tt, power, headroom and low_rc_low_supply gave no value, the spec
group passed 21 of 38 items and the last line was SIGNOFF FAIL. Every other
row was met; those that moved with the netlist were int1_psrr (78.75 dB
worst, ss sample 1), wake_cm (0.89 mV at ff, 0.29 tt, 0.57 ss),
pd_current (1.66 uA) and int2_settle (0.973 us at ss, unchanged to 1 ns),
each on extracted int1 with the other blocks schematic.

==========================  ==========  ==========  ==========
Run                         Started     Ended       Minutes
==========================  ==========  ==========  ==========
convert, tt ss ff           17:13:30    18:53:30    100, stopped
low_rc_low_supply           17:16:50    18:56:50    100, stopped
wake, tt ss ff              17:13:30    17:24:44    10.3 to 11.2
pd_current                  17:13:30    17:17:10    3.7
==========================  ==========  ==========  ==========

The convert bench's time-out is now 115 minutes (note 25).

The clean-clone run of commit 934f53a (the netlist of c46dbe7) with an
empty HOME, the stock ngspice and nothing else running started at 07:29:56
and exited 0 after 1367 s (22.8 minutes): 167 tests passed, tatchop lock
PASS, spec OPEN with 26 of 38 items passed, faults PASS (2 of 2), last line
SIGNOFF OPEN, and tatchop_int1 SIGNOFF PASS. The configurations started at
07:30:09. Its figures are the README's, and a run of commit dfd4d06 just
before it gave the same figure in every row. The four convert runs took a
quarter of the time of the runs above with the same decks, which is
suspected to be the machine's speed (not isolated).

==========================  ==========  ==========  ==========
Run                         Started     Ended       Minutes
==========================  ==========  ==========  ==========
convert, tt                 07:30:16    07:51:20    21.1
convert, ss (and headroom)  07:30:16    07:51:36    21.3
convert, ff                 07:30:16    07:52:40    22.4
low_rc_low_supply           07:31:42    07:52:11    20.5
wake, tt                    07:30:16    07:33:07    2.9
pd_current                  07:30:16    07:31:42    1.4
==========================  ==========  ==========  ==========

R8. Drawn first integrator
===========================

layout/tatchop_int1.tcl draws tatchop_int1 from the kit's generators in
three blocks and a top cell, 307.3 um by 231.9 um (71274 um2). The core
(140.3 um by 81.7 um) holds the six input-pair halves in wells of their own
in the order A B C C B A about the row's centre, each path's tail halves
above its pair and load halves below, and dummies at the row ends. The
three paths' choppers and phase drivers stand in one row beside the pairs,
A's at the west end, B's in the middle and C's east of the centre, so the
choppers of B and C do not sit at their own paths' centroids (design
review, D4). The amplifier (143.0 um by
73.7 um) holds the second stage and the common-mode amplifier's pairs in
A B B A order with end dummies, the Miller capacitors and the sense network
mirrored, and the resistors as straight strips in series. The array (263.7
um by 134.2 um) holds C1 and the bank of both sides in one checkerboard of
8 rows by 13 columns of unit MIM sites, with dummy end columns, the
virtual-ground plates on metal4 and the output plates on metal3, and R1 as
two strips a side ordered dummy p n n p dummy. The top cell joins the
blocks on metal2 and metal3 in two channels, and labels every port on
metal.

Run ``signoff run signoff/tatchop_int1.toml`` passed DRC (KLayout's kit deck
and Magic's full rules), LVS, pex, int1_pm and the layout fault, last line
SIGNOFF PASS. The extraction (C only) holds 4550 fF of wiring capacitance,
most of it on the outputs (1136 fF on outn, 1123 fF on outp, each with
about 410 fF to the other side's virtual ground, note 21) and the virtual
grounds (645 fF and 638 fF). The table compares stab_int1 on the extraction
of that run with the schematic (run of the same bench after the ports were
split), worse trim code.

========  ======  ==============  ==============  ==============  ==============
Corner    Temp    pm schematic    pm extracted    cmfb schem.     cmfb extr.
========  ======  ==============  ==============  ==============  ==============
tt        -40 C   93.0 deg        72.7 deg        76.6 deg        75.2 deg
tt        85 C    85.9 deg        69.7 deg        72.0 deg        70.3 deg
ss        -40 C   89.8 deg        70.7 deg        80.2 deg        78.4 deg
ss        85 C    89.4 deg        72.5 deg        76.5 deg        74.8 deg
ff        -40 C   88.2 deg        68.9 deg        70.7 deg        69.3 deg
ff        85 C    80.9 deg        65.6 deg        65.7 deg        63.7 deg
========  ======  ==============  ==============  ==============  ==============

The OTA's unity-gain frequency with the block's own load fell from 104 MHz
to 93 MHz at ff, 85 C, and its output common mode in that bench moved from
-6 mV to -21 mV against vcmo at ff (to -53 mV at ss); neither cause was
isolated. On signoff's extraction, int1_noise gave 23.51, 21.52 and 23.88
nV/rtHz at tt, ss and ff against 22.21, 21.95 and 23.50 on the schematic,
and int1_psrr 81.8 dB worst over 8 samples a corner against 81.1 dB. With
the fingers merged (note 20), int1_noise at tt gave the same 23.51.

With the extracted first integrator (commit 9f7f1cd), a clean-clone run
with an empty HOME exited 0 in 6017 s (100.3 minutes), over the 100-minute
budget: 118 tests passed, tatchop lock PASS, spec OPEN with 23 of 37 items
passed, faults PASS (2 of 2), last line SIGNOFF OPEN, and tatchop_int1
SIGNOFF PASS. The spec group took 5909 s, held by the five convert runs.
Two scratch convert runs at low priority shared the machine for its first
75 minutes. Run ``time50`` at tt took 422.5 s of CPU on the extraction with
fingers merged against 336.7 s on the schematic, run side by side, with
the same Newton iterations (143851 and 144710), so the extraction costs a
quarter more a clock. In a 3 us transient of int1 alone (scratch deck),
moving the extraction's couplings under 1 fF to ground at both nets, which
keeps every net's total, took 65.8 s against 86.9 s, as fast as the
schematic (67.4 s). That change is not made yet.

After the corrections of notes 20 and 24, the CI of commit 7a002d4 gave
int1_psrr 78.83 dB at worst (ss, sample 4) over 48 values from 8 samples
a corner at two trim codes, on the reduced extraction whose merged devices
now draw their fingers' spread, against 78.7 dB with m alone. int1_pm was
62.13 deg at worst (ff, -40 C) and int1_cmfb_pm 74.4 deg (ff, 85 C) with
the bias taken from tatchop_bias, on both the macro's reduced extraction
and the drawn block's own.
