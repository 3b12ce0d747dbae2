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
