# tatchop

tatchop is a second-order continuous-time delta-sigma ADC macro on SKY130 for the AM-band channel of a radio receiver. It converts a 500 kHz band at a 32 MHz clock into a 2-bit code, with a 60 dB SNDR target. The first integrator's OTA has its input stage split into three chopped PMOS paths. Path A toggles every second period and paths B and C take turns in the others, so exactly one chopping edge falls in each sampling period. The kit's large 1/f noise is moved out of band while quantization noise does not fold.

## Block diagram

```
 vinp/vinn --R1--+--[ int1: OTA1, 3 chopped paths, C1 ]--R2--[ int2: OTA2, C2+Rz ]--+--> quant (3 StrongARM, ladder, retiming)
                 |                                                                   |         |
                 +------------------ dac (3 x Ru per side, NRZ) <--------------------+---------+ d[2:0]
 clk --> clkbuf (pd gate) --> clkq, clkr (delayed), clkd                                        |
 pd  --> ctrl (pda, chop_a/b/c, run, ready, code[1:0]) --> bias, dac, quant, int1, int2 <-------+
```

| Block | File | Contents |
|---|---|---|
| tatchop_int1 | spice/tatchop_int1.spice | R1, C1, two-stage Miller OTA with three chopped pfet_01v8_lvt paths, non-overlap phase drivers, CMFB, reset |
| tatchop_int2 | spice/tatchop_int2.spice | R2, C2 with Rz, two-stage Miller OTA with CMFB, reset |
| tatchop_quant | spice/tatchop_quant.spice | resistor ladder, three StrongARM comparators with averaged inputs, SR latches, retiming flip-flops |
| tatchop_dac | spice/tatchop_dac.spice | three 15 kΩ res_high_po units per side with reference switches |
| tatchop_bias | spice/tatchop_bias.spice | self-biased constant-gm reference with start-up, vdd/2 divider |
| tatchop_clkbuf | spice/tatchop_clkbuf.spice | clock gate, comparator clock, delayed retiming clock, controller clock |
| tatchop_ctrl | rtl/tatchop_ctrl.sv | SLEEP, WAKE and RUN, pda, chopping sequence, code and ready |
| top level | spice/tatchop.spice | the analog core, and the modulator with the controller in d_cosim |

## Results

Every figure below is from the schematic (the blocks of `spice/` on the kit's transistors, with junction areas and estimated wire loads), from `signoff sim` runs of the named bench on the files of this commit. The worst value over the bench's corners is given first, with its corner. Rows not met, or not yet built, stand in `signoff/pending`.

| Row | Limit | Result | Bench and corners |
|---|---|---|---|
| convert_tt, SNDR of 960 codes, −6 dBFS, 100 kHz | ≥ 54 dB | 62.3 dB | convert, tt |
| convert, every corner | ≥ 54 dB | 50.3 dB at ff, not met (62.3 tt, 60.8 ss) | convert, tt ss ff |
| power, active | ≤ 6 mW | 2.37 mW | convert, tt |
| wake, pd falling to ready | ≤ 5 µs | 2.67 µs (all three corners) | wake, tt ss ff |
| wake_cm, common mode at ready | ≤ 20 mV | 12.1 mV at ss (3.0 tt, 1.4 ff) | wake, tt ss ff |
| pd_current, ff, 85 °C | ≤ 5 µA | 5.78 µA, not met | pd_current, ff |
| int1_noise at 20 kHz, chopping on (estimate from .noise) | ≤ 30 nV/√Hz | 23.5 at ff (22.2 tt, 22.0 ss) | int1_noise, tt ss ff |
| int1_psrr at 100 kHz, worst of 8 mismatch samples | ≥ 46 dB | 90.6 dB at ss | int1_psrr, tt ss ff |
| int1_pm, int1_cmfb_pm | ≥ 45° | 81.8°, 64.6° (ff, 85 °C) | stab_int1, −40 and 85 °C |
| int2_pm, int2_cmfb_pm | ≥ 45° | 50.1° (ff, −40 °C), 65.7° (ff, 85 °C) | stab_int2, −40 and 85 °C |
| bias_start | ≤ 1 µs | 0.123 µs at ss | bias_start, tt ss ff |
| ctrl_reset, unknown outputs | 0 | 0 of 202 samples | ctrl_reset (RTL in Icarus) |
| quant_threshold (project row) | ≤ 5 % | 1.80 % at ff | quant, tt ss ff |
| quant_decision (project row) | ≤ 3 ns | 1.78 ns at ss, missed at ff | quant, tt ss ff |
| headroom, vcmi = 0.55 V (project row) | ≥ 54 dB | 58.5 dB | convert, ss |
| low_rc_low_supply, ff at 1.62 V (project row) | ≥ 54 dB | 52.4 dB, not met | convert, ff |

The datasheet plots (`doc/plots`) come from the same runs at tt and are made again by `make plots`.

![Output spectrum at tt](doc/plots/convert_spectrum_tt.png)

The model rows (sndr, noise_rise, the stretch rows and agreement), the controller's self-checking bench and flow rows, and the first integrator's layout are not built yet.

## Commands

`make sim` builds the controller and runs the convert bench at the typical corner, printing its figures. The project rows `headroom` and `low_rc_low_supply` add two more runs of the same bench at tt, with vcmi = 0.55 V and with vdd = 1.62 V.

`make check` builds everything from source, runs the unit tests of the measurement code and runs `signoff run` on every configuration in `signoff/`.

## Tools

The project needs ngspice 45 with d_cosim, Icarus Verilog, Yosys with read_slang, the sky130A PDK under `$PDK_ROOT`, Python 3 with NumPy, SciPy, Matplotlib and pytest, and the `signoff` command, which is the project's sign-off. The last line of `signoff run` is its verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failure stands in `signoff/pending`, which is where this first cut ends: the rows above that are not met, and the parts not built yet, are listed there with their reasons.

signoff's kind models does not check that the corners are there, that the blocks are transistors or that a figure comes from a simulation. In this project every bench simulates the blocks of `spice/` on the kit's devices at the corner that signoff sets, and the controller runs as RTL in d_cosim or, in the power-down bench, as its synthesised kit cells at transistor level.
