=======================
tatchop design review
=======================

1. Review of the plan
=====================

The plan was reviewed before design work by reviewers who were given only
the requirements, the plan and the locked limits. Each finding below is a
failing case that they showed by calculation or by a behavioural run of the
loop. The table gives the fix now in the design and the bench or run that
covers it. A finding whose cover is not built yet says so, and its rows stand
in ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 6 30 12 30 22

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - Ladder taps near 0.6 V against signal pairs at vdd/2 move the outer
       thresholds to 0.125 V at tt and switch one tap device off at ss, so
       the quantizer gain moves 1.3 to 3 times and ff gives 56 dB.
     - blocks SNDR
     - Each comparator input is the mean of one int2 output and one ladder
       tap through a matched res_high_po pair, so both inputs share one
       common mode.
     - quant bench, rows ``quant_threshold`` (±5 %, every corner) and
       ``quant_decision``
   * - R2
     - RC ×1.24 at ss drops k1 and k2 to 1.13 and 0.55, and the ideal loop
       gives 57 dB to 62 dB.
     - blocks SNDR
     - Coefficients centred on the slow corner (k1 = 1.7, k2 = 1.0) with the
       delay paired to the corner.
     - Pending. The model sweep (row ``sndr``) is not built.
   * - R3
     - SR latches drove the DAC at a time that depends on the overdrive, which
       costs 2.2 dB at τ = 30 ps and 5.2 dB at 60 ps.
     - costs margin
     - Retiming flip-flops in tatchop_quant clock the DAC data on clkr,
       0.12 Ts after the rising clock edge.
     - convert (DAC driven by the retimed data), quant row
       ``quant_decision``
   * - R4
     - Without a pd input on the clock buffer, about 20 flip-flops at 32 MHz
       draw about 16 µA at ff against the 5 µA limit, and d_cosim would not
       show it.
     - blocks pd_current
     - pd stops every clock in tatchop_clkbuf while clk is low.
     - pd_current at ff with clk running and the controller as kit cells
   * - R5
     - OTA2 at 60 MHz adds about 0.145 Ts of delay, and RC ×0.78 with
       0.26 Ts of delay is unstable.
     - blocks stability
     - The delay budget counts both OTAs. OTA2's GBW is at least 200 MHz.
     - stab_int2 (rows ``int2_pm``, ``int2_cmfb_pm``), convert
   * - R6
     - Folding at −75 dBc raises the noise 1.3 dB at ff, over the 1 dB
       limit.
     - blocks noise_rise
     - Folding is budgeted at −80 dBc and the model sets the path matching.
     - Pending. The model (row ``noise_rise``) is not built.
   * - R7
     - With the input at 0.6 V plus 0.1 V, the PMOS tails keep 0.08 V to
       0.14 V at ss, 1.62 V, −40 °C.
     - costs margin
     - vcmi is 0.5 V ± 0.05 V, each path's well is tied to its source and
       OTA2's pair runs in weak inversion.
     - headroom bench at vcmi = 0.55 V, row ``headroom``
   * - R8
     - A 0.3 ns pd runt could stop the bias while the logic stayed in RUN.
     - breaks ready
     - pda comes from a controller flip-flop that pd sets asynchronously and
       a synchroniser clears. Spare states decode to SLEEP.
     - wake, pd_current and ctrl_reset (reset test in Icarus, with pd
       during RUN). The self-checking bench is pending.
   * - R9
     - An 850 µm² DAC unit matches to 0.071 %, not 0.05 %.
     - minor
     - The unit is one 5.73 µm res_high_po strip of about 1500 µm².
     - Pending. The kit's res_high_po mismatch coefficient gives about
       0.095 % (1σ) for this unit, not 0.053 %, so the figure is open
       (``dac_matching`` in ``signoff/pending``) until the model's mismatch
       run sets the budget.
   * - R10
     - convert and agree at 0.6 s to 1.5 s of CPU a clock meet the 30-minute
       run cap.
     - costs margin
     - A 50-clock run is timed first, settling is cut to 64 clocks and faults
       aim at short benches.
     - time50 bench, recorded in the design notes

2. Second review
================

A second reading of the plan and the specification gave two more cases.
Both were checked and held for the plan.

.. list-table::
   :header-rows: 1
   :widths: 6 30 12 30 22

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - S1
     - RC ×0.78 with typical transistors gives k1 = 2.18, k2 = 1.64 and
       about 0.2 Ts of delay. The linearised loop then has the characteristic
       polynomial z³ + 0.27z² + 0.78z − 0.40, with a pole pair at
       |z| = 1.02. The locked corners pair low RC only with fast transistors,
       so no row shows it.
     - blocks SNDR
     - A trim of C1 and C2 in the first circuit, and rows that combine low
       and high RC with slow, typical and fast transistors.
     - Still open. The trim and the cross corners are not built, and stand
       in ``signoff/pending``.
   * - S2
     - A fast, low-RC die at 1.62 V swings int1 by ±0.7 V per side around
       0.81 V, which leaves 0.11 V across an output device.
     - costs margin
     - C1 is raised from 6.25 pF to 8.75 pF and R2 lowered from 20 kΩ to
       14.3 kΩ. L(s) is unchanged and int1's swing falls to about ±0.5 V.
     - Fixed in tatchop_int1 and tatchop_int2. Project row
       ``low_rc_low_supply`` runs convert at ff with vdd = 1.62 V.

The check of S1 is a linearised loop calculation with quantizer gain 1. It
gives |z| = 1.017 at 0.20 Ts and 1.037 at 0.21 Ts of delay, against 0.74 at
typical RC with 0.15 Ts.
