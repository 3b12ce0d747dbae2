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
     - dac_match, row ``dac_unit_match`` (1σ of 16 samples at tt against
       0.053 %). It gave 0.056 %, so the row stands in ``signoff/pending``
       until the model's mismatch run sets the budget.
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
       \|z\| = 1.02. The locked corners pair low RC only with fast transistors,
       so no row shows it.
     - blocks SNDR
     - A trim of C1 and C2 in the first circuit, and rows that combine low
       and high RC with slow, typical and fast transistors.
     - The trim is built (V1 below). rc_cal and wake show the code, and the
       RC crossings run in ``make crossed``.
   * - S2
     - A fast, low-RC die at 1.62 V swings int1 by ±0.7 V per side around
       0.81 V, which leaves 0.11 V across an output device.
     - costs margin
     - C1 is raised from 6.25 pF to 8.75 pF and R2 lowered from 20 kΩ to
       14.3 kΩ. L(s) is unchanged and int1's swing falls to about ±0.5 V.
     - Fixed in tatchop_int1 and tatchop_int2. Project row
       ``low_rc_low_supply`` runs convert at ff with vdd = 1.62 V.

The check of S1 is a linearised loop calculation with quantizer gain 1. It
gives \|z\| = 1.017 at 0.20 Ts and 1.037 at 0.21 Ts of delay, against 0.74 at
typical RC with 0.15 Ts.

3. Review of the first landing
==============================

The first landed design was read block by block, and its fast-corner and
power-down figures were checked with short runs of single blocks. The table
gives each finding with the fix and the run that now covers it.

.. list-table::
   :header-rows: 1
   :widths: 6 30 12 30 22

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - V1
     - At ff, Ru·C1 is ×0.785 and R2·C2 ×0.777, so k1 and k2 rise to 2.17
       and 1.64 while the loop delay stays near 0.2 Ts. The loop then gives
       53 % to 58 % outer codes and 55 dB to 61 dB over 9600 codes, and
       convert gave 50.3 dB.
     - blocks convert at ff
     - RC calibration in wake against the clock (tatchop_rccal and the
       controller's search) with one-sided banks in C1 and C2.
     - rc_cal rows at every corner with 8 samples, wake (trim code
       printed), convert at ff and ``low_rc_low_supply``, ``make
       loop-sweep``
   * - V2
     - In power-down the DAC drew 2.24 µA at ff, 85 °C, 1.98 V, mostly
       subthreshold current of six 8/0.15 pfet_01v8 in its middle
       inverters, so pd_current gave 5.78 µA.
     - blocks pd_current
     - Off pull-ups that see the full supply in power-down are high-Vt or
       0.18 µm long in the DAC, the clock buffer and the quantizer's static
       paths.
     - pd_current at ff with the controller as kit cells
   * - V3
     - quant_decision at ff applied 2 mV at the quantizer input, which is
       1 mV at the comparator, at default tolerances that move the found
       threshold by up to 1.6 mV.
     - bench artefact
     - The steps are centred and sized at the comparator, and the decision
       run uses reltol = 1e-5 and vntol = 1e-8.
     - quant, row ``quant_decision``
   * - V4
     - The DAC's reference switches made before they broke. Each element
       edge pulled a 6.3 mA spike from vrefp and 0.91 pC more charge.
     - costs margin
     - Each element is driven by two cross-coupled NOR gates, so a vrefn
       switch closes only after the vrefp switch on its side has opened.
     - DAC-alone edge run in design note 10, convert rows
   * - V5
     - convert runs at reltol = 1e-3 with bypass, and the same settings
       moved a 0.75 V node by about 1.5 mV in the quantizer ramp.
     - accuracy
     - A 200-clock piece at reltol = 1e-4 without bypass is compared with
       the CI settings before the first code that differs.
     - ``make accuracy``, recorded in the design notes
   * - V6
     - int1_psrr fed OTA1 from an ideal 20 µA source, which left out the
       bias block's own supply sensitivity.
     - bench fixture
     - The bench takes ibias1 and vcmo from tatchop_bias, with int2's bias
       diode as its other load.
     - int1_psrr, 8 samples at every corner
   * - V7
     - 960-code windows of the ideal loop spread from 51.5 dB to 70.8 dB
       against 64.7 dB for a long record, so one convert figure seemed to
       say little about the circuit. Most of that spread was the SNDR
       estimate's own leakage into bin 1 (D1 below), not the loop.
     - reading of results
     - The convert rows keep their record, and sndr_db removes the
       window-weighted mean. ``make loop-sweep`` prints the ideal loop's
       long record beside the median and worst 960-code window over start
       states at each pairing of RC and measured delay, and the worst
       window at the locked pairings is now 56.8 dB to 59.8 dB.
     - ``make loop-sweep``, record R1 of the design notes
   * - V8
     - pd low while vdd ramped raised ready before int1's bias was up,
       since only pd clears the controller.
     - misleads a user
     - README gives the power-up sequence, pd_current's condition, vrefp's
       power-down current, the record spread and int1_psrr's servo.
     - none, documents only

4. Review of the calibration change
===================================

The RC calibration was reviewed before it was built, and the plan was
checked once more against the sign-off command. The table gives each finding
that held and the run that covers it.

.. list-table::
   :header-rows: 1
   :widths: 6 30 12 30 22

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - C1
     - A StrongARM alone kicks 0.2 pC to 0.27 pC into the 8.75 pF replica
       and its divider tap, 23 mV to 31 mV against 3.6 mV for 1 % of RC.
     - blocks rc_cal
     - A static preamplifier stands ahead of the latch.
     - rc_cal
   * - C2
     - A trim to nominal costs a slow die its tolerance of delay (60.1 dB
       at 0.30 Ts against 64 dB untrimmed).
     - costs SNDR at ss
     - The banks only add capacitance, so a slow die keeps code 0.
     - rc_cal (code 0 at ss), convert at ss, ``make loop-sweep``
   * - C3
     - A two-sided 4-bit bank with 3.5 % steps rounded one sample in four
       down to ×0.954 at ss and ran out of range at low R and C, cold.
     - blocks rc_cal
     - One-sided bank in 2.5 % steps up to ×1.375. The search keeps the
       largest code below nominal plus one step, which is the smallest code
       not below nominal.
     - rc_cal rows, 8 samples at every corner
   * - C4
     - Nothing carried the trim code into int1 and int2.
     - blocks the model
     - trim[3:0] is a port of int1, int2 and the replica.
     - wake (trim code printed), stab_int1, stab_int2, int1_noise and
       int1_psrr at codes 0 and 15
   * - C5
     - The trim hardware adds devices to every convert run, and the plan
       holds at least twelve whole-circuit transients a pass.
     - CI time
     - One convert run with the trim hardware is timed and the profile is
       recorded before the count is trusted.
     - time50 and the CI record in the design notes
   * - W3
     - With RC trimmed, the ideal loop gives 67 dB at 0.15 Ts but 58 dB at
       0.3 Ts, so pairing matters.
     - reading of results
     - The locked corners' pairings bind, and crossings are recorded.
     - ``make loop-sweep``, ``make crossed``
   * - W4
     - A row's ``at`` sets supply, temperature and parameters only, so an RC
       crossing needs a corner of its own.
     - CI scope
     - RC crossings run from corners/crossed.toml, outside signoff/.
     - ``make crossed``
   * - W5
     - The averaging network doubles a comparator's offset at the quantizer
       input, so mismatch samples of the threshold row fail by construction.
     - bench scope
     - The threshold row stays at nominal, and the offset has rows of its
       own at the comparator with statistic ``3sigma``.
     - quant, quant_offset rows
   * - W6
     - Benches without a calibration would run at no defined code.
     - bench scope
     - Such benches run codes 0 and 15 and keep the worse figure, and
       rc_cal holds R2 and C2 with its bank to print R2·C2.
     - stab_int1, stab_int2, int1_noise, int1_psrr, rc_cal

5. Changes to the plan
======================

The plan was changed once after the crossed corners, twice when the first
integrator was drawn and once when its extraction was brought back into
the modulator. The table gives the case that forced each
change and the run that covers it.

.. list-table::
   :header-rows: 1
   :widths: 6 30 12 30 22

   * - Id
     - Failing case
     - Severity
     - Change
     - Covered by
   * - P1
     - A slow die at 85 C and 1.98 V keeps code 0 with both RC products at
       1.318 of nominal, outside the calibrated range of x0.97 to x1.30.
     - blocks rc_cal
     - C1 and C2 at code 0 are 1.5 bank units under nominal (8.42 pF and
       4.32 pF), so the bank spans x0.96 to x1.34 and a typical die takes
       code 2.
     - rc_cal_high_hot, rc_cal rows (design notes, note 19)
   * - P2
     - Once int1 is drawn, its extracted netlist is flat, so no bench can
       reach the OTA alone to open its loops (review W1).
     - blocks int1_pm
     - int1 has the OTA's inputs (ainp, ainn) and its common-mode loop
       (cms, cmi) as ports apart from vgp and vgn, and the modulator joins
       them. stab_int1 opens both loops of the whole drawn block.
     - int1_pm, int1_cmfb_pm on the extracted block
   * - P3
     - The extraction writes every finger as a transistor, which made the
       whole-circuit benches more than twice as slow.
     - blocks the CI budget
     - The macro's configuration simulates the extraction with parallel
       fingers merged (``extracted`` key), and the drawn block's own
       configuration keeps signoff's extraction.
     - design notes, note 20
   * - P4
     - At ss, -40 C the constant-gm bias gives int1 0.69 of its typical
       current, so its second stage sourced 110 µA and its drivers cut off
       on the loop's largest steps, and the reset released at RUN kicked
       int1's common mode by 12 mV in the period before ready. wake_cm
       read 16.6 mV to 28.9 mV at ss on the extraction.
     - blocks wake_cm
     - ibias1 is 30 µA in place of 20 µA, and ready rises four periods
       after the first decision (wake-up about 2.79 µs). stab_int1 takes
       its bias from tatchop_bias, because an ideal source at the new
       typical value left 35 deg of margin at ss, -40 C.
     - wake, stab_int1 at every corner, convert rows (design note 24)

6. Review of the drawn first integrator
=======================================

The drawn first integrator was read with its extraction, layout script and
benches, and short runs were made on a copy of the design. The first table
gives each finding with its fix and the run that covers it. Figures in the
"Covered by" column are from the project's own runs named there.

.. list-table::
   :header-rows: 1
   :widths: 6 30 12 30 22

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - D1
     - sndr_db removed the plain mean before the Hann window, so the end
       terms of the out-of-band noise leaked through the window's DC lobe
       into bin 1 (33.3 kHz), which the band counts. 960-code windows of
       the ideal loop at tt spread from 51.5 dB to 70.8 dB against 64.7 dB
       for a long record.
     - blocks convert and headroom
     - sndr_db removes the window-weighted mean. Record, band, tone lobe,
       settling and the 54 dB limit are unchanged.
     - test ``test_sndr_ignores_out_of_band_end_terms`` (plain mean 7 dB
       low, new estimate within 1 dB), ``make loop-sweep`` (record R1),
       convert rows (design note 22)
   * - D2
     - ibias2 and int2's output sinks come up before vcmo, and with C2
       shorted in WAKE the virtual grounds follow the low outputs through
       Rz to 0.18 V to 0.43 V at ss, so the pair carries nanoamperes until
       RUN and int2 is 749 mV off at ready.
     - blocks wake_cm
     - A diode stacked on int2's mirror diode while run is low drives a
       follower on each virtual ground, which holds it near the pair's
       turn-on. OTA2 stays in closed loop, and the floor comes up with
       ibias2.
     - wake at every corner (rows ``wake_cm`` and ``int2_settle``), wake
       at the supply and temperature crossings of ``make crossed``,
       stab_int2 (design note 23)
   * - D3
     - flow/merge_fingers.py wrote m alone, and the kit scales mismatch by
       1/sqrt(l·w·mult), so a merged device drew a single finger's spread.
     - corrupts every mismatch figure of int1
     - mult is written beside m.
     - spread check of 40 fixed-seed samples (0.570 % for twelve fingers,
       0.585 % merged with mult, 2.48 % with m alone), tests of
       merge_fingers, int1_psrr (design note 20)
   * - D4
     - With the paths in A B C C B A order, path A's tracks run the whole
       row. Its gate nets carry 40.8 fF against 29.3 fF on path C, its
       tail 132 fF against 111 fF, and A couples to B by 5.7 fF to 16.3 fF.
     - costs margin
     - None yet. The fold it gives is small today (design note 22), and
       it grows with any change to the chopping. The table below keeps the
       per-path figures for the next layout pass.
     - Open. Extraction of ``make extract``, table below
   * - D5
     - Bank bit 3 sits in two columns of the same parity, b0p and b0n are
       70 µm apart, the array has no north and south dummy rows, and R1p
       alone has a 19 µm link with two extra vias (about 11 Ω, 0.25 %).
     - minor
     - None yet. Opposite-parity bank columns, dummy rows and the same
       link on both halves of R1 go with the next layout pass.
     - Open. rc_cal and convert carry the cost
   * - D6
     - Magic exits 0 after a Tcl error and leaves the old GDS, which the
       gds rule's size test then passed.
     - hides a broken layout
     - The rule deletes its target first and fails on any error in
       magic.log.
     - ``make gds``
   * - D7
     - The extraction puts 410 fF beside C1's MIM devices between each
       output and the other side's virtual ground, 4.9 % of C1.
     - costs calibration accuracy
     - 369 fF of it is the extraction counting each unit's metal4 over
       metal3 a second time, so the units stay as drawn. The real 0.49 %
       is a fifth of a bank step.
     - ``make mim-check`` (design note 21), tool row in
       ``signoff/pending``
   * - D8
     - The clean-clone CI took 100.3 minutes with the extraction, before the
       model, agreement and flow are added.
     - blocks landing of the next work
     - Couplings under 1 fF move to vss at both nets in the reduction step,
       headroom shares the locked convert run at ss, and the two
       configurations run side by side.
     - int1_noise, stab_int1 and a 200-clock piece of convert compared
       before and after (design note 20), CI time in record R7. Not met:
       the reduction saved 4 % to 7 % of CPU, and the clean-clone CI took
       89.4 minutes against 80. Design note 25 measured the converting
       clocks (the extraction costs 9 %, the bias and int2's floor 2 %);
       a truncation tolerance of 2 cut a fifth of the iterations but 4.4 dB
       to 5.2 dB of SNDR and was not kept. The CI of commit 559dbbc took
       86.9 minutes. Leaving the extraction's shorted dummies out saved
       about 3 %, and the CI of commit c46dbe7 later that day failed when
       its convert runs passed their 100-minute time-out on a machine about
       a sixth slower; the time-out is now 115 minutes (design note 25)

The check of the fixes gave four more findings, each now carried by the
work.

.. list-table::
   :header-rows: 1
   :widths: 6 30 12 30 22

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - F1
     - signoff starts runs in row order, the locked file's first, so model
       runs and short benches ahead of the whole-circuit rows delay them.
     - blocks landing
     - The lock lists its whole-circuit rows first, the ss corner takes
       vcmi = 0.55 V so that headroom shares the locked convert run, and
       low_rc_low_supply is the first project row.
     - CI schedule in record R7
   * - F2
     - Giving the replica C1's extra 4.9 % would read 1.267 × 1.049 =
       1.329 on rc_cal_high_hot against 1.30.
     - blocks a row
     - Not needed. The 4.9 % is mostly the extraction's double count (D7),
       and neither C1 nor the replica changes.
     - rc_cal rows, ``make mim-check``
   * - F3
     - vcmo rises from 0 V with a time constant of about 0.2 µs, so a reset
       of int2's virtual grounds to vcmo would turn its pair on only about
       0.44 µs after pd falls at ss.
     - blocks a row
     - The floor of D2 is taken from int2's own bias diode, which is up
       with ibias2, and row ``int2_settle`` holds int2's common mode
       against the 2 µs budget of the bias and common-mode loops.
     - wake, row ``int2_settle`` (0.66 µs to 1.10 µs)
   * - F4
     - Opening int2's feedback path in WAKE would leave OTA2 open-loop, so
       2.5 mV of pair offset would rail its outputs, and the planted fault
       int2_feedback_sides.patch edits the same lines.
     - costs margin, breaks a planted fault
     - C2 stays shorted and Rz stays in place through WAKE, so OTA2 keeps
       its feedback.
     - fault ``int2_feedback_sides.patch`` (int2_pm), a fixed-seed
       mismatch sample of wake at ss

The per-path net capacitances of D4 are given in the next table, in fF,
summed over every capacitor on the net in the extraction of ``make
extract`` (the merged netlist gives the same totals). The largest couplings
between paths are 16.3 fF between the tails of A and B, 9.1 fF between the
tails of B and C, 6.4 fF from A's negative drain to B's positive drain and
5.7 fF from A's negative gate to B's positive gate.

=================  =======  =======  =======
Net                Path A   Path B   Path C
=================  =======  =======  =======
Gate, positive     40.81    34.90    29.33
Gate, negative     40.40    31.47    26.31
Tail               132.27   120.04   111.22
Drain, positive    46.71    43.05    39.95
Drain, negative    46.38    40.27    39.77
=================  =======  =======  =======

The shared nets are uneven as well: sump carries 79.99 fF against 67.74 fF
on sumn, and ainp 37.75 fF against 31.97 fF on ainn.
