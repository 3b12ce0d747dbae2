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
