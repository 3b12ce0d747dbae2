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

RESULTS

## Commands

`make sim` builds the controller and runs the convert bench at the typical corner, printing its figures.

`make check` builds everything from source, runs the unit tests of the measurement code and runs `signoff run` on every configuration in `signoff/`.

## Tools

The project needs ngspice 45 with d_cosim, Icarus Verilog, Yosys with read_slang, the sky130A PDK under `$PDK_ROOT`, Python 3 with NumPy, SciPy, Matplotlib and pytest, and the `signoff` command, which is the project's sign-off. The last line of `signoff run` is its verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failure stands in `signoff/pending`.

signoff's kind models does not check that the corners are there, that the blocks are transistors or that a figure comes from a simulation. In this project every bench simulates the blocks of `spice/` on the kit's devices at the corner that signoff sets, and the controller runs as RTL in d_cosim or, in the power-down bench, as its synthesised kit cells at transistor level.
