# tatchop

tatchop is a second-order continuous-time delta-sigma ADC macro on SKY130 for the AM-band channel of a radio receiver. It converts a 500 kHz band at a 32 MHz clock into a 2-bit code, with a 60 dB SNDR target. The first integrator's OTA has its input stage split into three chopped PMOS paths. Path A toggles every second period and paths B and C take turns in the others, so exactly one chopping edge falls in each sampling period. The kit's large 1/f noise is moved out of band while quantization noise does not fold. During wake-up an RC calibration against the clock trims C1 and C2, so the loop filter holds its coefficients over the kit's RC spread.

## Block diagram

```
 vinp/vinn --R1--+--[ int1: OTA1, 3 chopped paths, C1 + bank ]--R2--[ int2: OTA2, C2 + bank, Rz ]--+--> quant (3 StrongARM, ladder, retiming)
                 |                                                                                 |         |
                 +------------------ dac (3 x Ru per side, NRZ, break-before-make) <---------------+---------+ d[2:0]
 clk --> clkbuf (pd gate) --> clkq, clkr (delayed), clkd                                                      |
 pd  --> ctrl (pda, chop_a/b/c, run, ready, code[1:0], trim[3:0]) --> bias, dac, quant, int1, int2 <----------+
           |  ^ dcal
           v  |
          rccal (replica Ru.C1 with the same bank, preamplified comparator)
```

| Block | File | Contents |
|---|---|---|
| tatchop_int1 | spice/tatchop_int1.spice, layout/tatchop_int1.tcl | R1, C1 with a 4-bit bank, two-stage Miller OTA with three chopped pfet_01v8_lvt paths, non-overlap phase drivers, CMFB, reset; drawn in Magic from the kit's generators |
| tatchop_int2 | spice/tatchop_int2.spice | R2, C2 with a 4-bit bank and Rz, two-stage Miller OTA with CMFB, reset |
| tatchop_quant | spice/tatchop_quant.spice | resistor ladder, three StrongARM comparators with averaged inputs, SR latches, retiming latches on clkr |
| tatchop_dac | spice/tatchop_dac.spice | three 15 kΩ res_high_po units per side with break-before-make reference switches |
| tatchop_bias | spice/tatchop_bias.spice | self-biased constant-gm reference with start-up, vdd/2 divider |
| tatchop_clkbuf | spice/tatchop_clkbuf.spice | clock gate, comparator clock, delayed retiming clock, controller clock |
| tatchop_rccal | spice/tatchop_rccal.spice | replica of Ru·C1 with the same bank, charge and reset switches, tap divider, preamplifier, StrongARM and latch |
| tatchop_ctrl | rtl/tatchop_ctrl.sv | SLEEP, WAKE and RUN, pda, RC calibration search, chopping sequence, code and ready |
| top level | spice/tatchop.spice | the analog core, and the modulator with the controller in d_cosim |

## Results

The first integrator is drawn (`layout/tatchop_int1.tcl`, 307 µm by 232 µm) and every bench that holds it simulates its extracted netlist, capacitance only, reduced for speed by `make extract` (devices shorted on one net left out since commit c46dbe7, parallel fingers merged with their own mismatch draw, couplings under 1 fF moved to ground at both nets). The other blocks are schematics on the kit's transistors with junction areas and estimated wire loads. Every figure below is from the `signoff run` that `.ci/run` made on a clean clone of commit 934f53a with an empty HOME and the stock ngspice, which gave the same figure in every row as a run of commit dfd4d06 before it (that run failed only on its lock check, whose locked file had changed). The worst value over the row's corners and samples is given, with where it fell. "Extracted" marks a bench that holds the drawn int1. Rows not met, or not yet built, stand in `signoff/pending`.

| Row | Limit | Result | Bench, corners |
|---|---|---|---|
| convert_tt, SNDR of 960 codes, −6 dBFS, 100 kHz (extracted) | ≥ 54 dB | 66.06 dB | convert, tt |
| convert, every corner (extracted) | ≥ 54 dB | 59.55 dB at ss (66.06 tt, 65.63 ff) | convert, tt ss ff |
| power, active (extracted) | ≤ 6 mW | 3.01 mW | convert, tt |
| wake, pd falling to ready (extracted) | ≤ 5 µs | 2.794 µs at ss | wake, tt ss ff |
| wake_cm, common mode at ready (extracted) | ≤ 20 mV | 0.89 mV at ff (0.29 tt, 0.57 ss) | wake, tt ss ff |
| pd_current, ff, 85 °C, after a power-up with pd high (extracted) | ≤ 5 µA | 1.66 µA | pd_current, ff |
| int1_noise at 20 kHz, chopping on, estimate from .noise (extracted) | ≤ 30 nV/√Hz | 27.77 at tt (20.35 ss, 26.38 ff) | int1_noise, trim codes 0 and 15 |
| int1_psrr at 100 kHz, 8 mismatch samples, fed from tatchop_bias, with a servo in place of the DAC (extracted) | ≥ 46 dB | 78.75 dB at ss | int1_psrr, trim codes 0 and 15 |
| int1_pm, int1_cmfb_pm (extracted) | ≥ 45° | 62.1° (ff, −40 °C), 74.4° (ff, 85 °C) | stab_int1, −40 and 85 °C, codes 0 and 15 |
| int2_pm, int2_cmfb_pm (schematic) | ≥ 45° | 45.9° (ff, −40 °C), 65.5° (ff, 85 °C) | stab_int2, −40 and 85 °C, codes 0 and 15 |
| bias_start (schematic) | ≤ 1 µs | 0.117 µs at ss | bias_start |
| ctrl_reset, unknown outputs | 0 | 0 | ctrl_reset (RTL in Icarus) |
| low_rc_low_supply, ff, vdd = 1.62 V (project row, extracted) | ≥ 54 dB | 68.15 dB | convert, ff |
| headroom, ss, vcmi = 0.55 V (project row, extracted) | ≥ 54 dB | 59.55 dB | convert, ss (the locked run) |
| int2_settle, int2's common mode within 20 mV (project row, extracted) | ≤ 2 µs | 0.973 µs at ss | wake, tt ss ff |
| quant_threshold (project row, schematic) | ≤ 5 % | 1.89 % at tt | quant |
| quant_decision, 2 mV at the comparator (project row, schematic) | ≤ 3 ns | 1.54 ns at ss | quant |
| rc_cal_low, rc_cal_high, rc_cal_trim (project rows, schematic) | ≥ 0.97, ≤ 1.30, ≤ 1.06 | 1.012 (ff), 1.192 (ss), 1.025 (ff) | rc_cal, 8 samples a corner |
| rc_cal_high_hot, ss at 85 °C, 1.98 V (project row, schematic) | ≤ 1.30 | 1.267 | rc_cal, 8 samples |
| quant_offset0 to 2, 3σ at the comparator (project rows, schematic) | ≤ 15 mV | 33.8, 26.8 and 27.5 mV, not met | quant_offset, 16 samples a corner |
| dac_unit_match, 1σ (project row, schematic) | ≤ 0.053 % | 0.056 %, not met | dac_match, 16 samples at tt |
| dac_ron (project row, schematic) | ≤ 0.3 % | 0.221 % at ss | dac_match |
| retime_delay, clk to clkr (project row, schematic) | 2.5 ns to 4.7 ns | 3.69 ns to 4.15 ns | clkbuf |
| clock_runts (project row, schematic) | 0 | 0 | clkbuf |

Each convert, headroom and low_rc_low_supply figure is one 960-code record. Records of the same circuit spread by several dB, as the ideal loop's 960-code windows do in record R1 of the design notes.

That run exited 0 in 1367 s (22.8 minutes) with 167 tests passed. The macro's configuration ended with lock PASS, spec OPEN (26 of 38 items passed, every failure on the pending list), faults PASS (2 of 2) and the last line SIGNOFF OPEN. The drawn first integrator alone (`signoff/tatchop_int1.toml`) has no DRC error in KLayout's kit deck or Magic's full rules, matches its schematic in LVS, gives int1_pm 62.1° at worst (ff, −40 °C) on signoff's own extraction and catches its layout fault, and its last line is SIGNOFF PASS.

The four convert runs took 21 to 22 minutes each in that run. With the same decks and simulator, the clean-clone runs of commits 7a002d4 and 559dbbc took 80 to 88 minutes for them, and those of commit c46dbe7 were stopped at their 100-minute time-out. The cause of that spread is not isolated (the machine's speed is suspected), and the convert bench's time-out is 115 minutes (design note 25, record R7).

int1 takes a bias of 30 µA and ready rises four periods after the first decision, so that int1's second stage does not slew at ss and the reset's kick has passed when ready rises (design note 24). int2's virtual grounds are held above its pair's turn-on through WAKE (design note 23). The SNDR estimate removes the window-weighted mean before the Hann window, which took the convert figures from about 57 dB to 65 dB on the same codes (design note 22). The calibration settles on code 2 at tt, 0 at ss and 13 at ff. The extraction counts each MIM unit's metal4 over metal3 a second time, so C1 and its bank simulate about 4.4 % above their drawn value. That is a fault of the extraction, listed in `signoff/pending` with `make mim-check` as the check that stands in (design note 21). Crossed corners, the accuracy check of the long transients, the ideal loop's spread of 960-code windows, the CPU profile and the CI schedule are recorded in `doc/design_notes.rst`.

The spectrum and noise plots (`doc/plots`) come from the same CI run of commit 934f53a, made by `doc/plots/make_plots.py` from its convert and int1_noise folders at tt, and `make plots` makes them again from fresh runs with the layout picture.

![Output spectrum at tt](doc/plots/convert_spectrum_tt.png)

![Drawn first integrator](doc/plots/int1_layout.png)

The model rows (sndr, noise_rise, the stretch rows and agreement) and the controller's self-checking bench and flow rows are not built yet.

## Commands

`make sim` builds the controller and runs the convert bench at the typical corner, printing its figures. The project row `low_rc_low_supply` adds a second run of the same bench with vdd = 1.62 V.

`make check` builds everything from source (the controller, the first integrator's GDS from its Magic script and its reduced extraction), then starts `signoff run` on every configuration in `signoff/` side by side (`tatchop.toml` for the macro and `tatchop_int1.toml` for the drawn first integrator alone) and runs the unit tests of the measurement and flow code and `make mim-check` beside them. Each run's log is printed once both have ended, and a failed test fails the target. It is the command that CI runs, and `make test` runs the unit tests alone.

Longer sweeps stay outside CI as make targets, and their results are recorded in `doc/design_notes.rst`: `make crossed` runs the shortest bench of each block at the crossed corners and wake at the supply and temperature crossings, `make accuracy` runs a 200-clock piece of convert at the CI settings and at reltol = 1e-4, `make loop-sweep` runs the ideal loop at each corner's RC product and measured delay, `make time50` times a short whole-circuit run, `make paths` runs each chopped path of int1 on its own (on the schematic, whose inner subcircuits the bench holds) and `make plots` remakes the datasheet plots and the layout picture.

## Pins and operation

The macro's pins are listed in the following table.

| Pin | Direction | Function |
|---|---|---|
| vinp, vinn | in | Differential input through 500 Ω a leg, common mode 0.5 V ± 0.05 V, full scale 1.0 V differential peak |
| clk | in | 32 MHz clock, 50 % duty |
| vrefp, vrefn | in | DAC and ladder references, 1.0 V and 0 V |
| pd | in | Power-down, active high, asynchronous |
| code[1:0] | out | Output code, offset binary, changes on the falling edge of clk |
| ready | out | High from the first valid code after pd falls, low once pd rises |
| vdd, vss | supply | 1.62 V to 1.98 V, −40 °C to 85 °C |

When pd falls, the bias starts, the controller counts the wake-up periods and trims C1 and C2 by the RC calibration, and then releases the integrators' resets, starts chopping and raises ready once the first codes are valid. When pd rises, the clocks, the bias, the DAC switches and the ladder are turned off and ready falls.

pd must be held high while vdd ramps and for at least 50 ns after vdd is within its range. The controller's registers are cleared by pd alone, with no power-on reset, and the bias start-up needs pda high for that time. With pd low at power-up, the controller's state, ready and the trim code are undefined until pd has been high.

The pd_current row is the vdd current after a power-up with pd high, with no conversion before it. In power-down after a conversion, vrefp carries a static current to vss through the quantizer's taps, their averaging resistors and the integrators' resistors, so the reference must supply it while pd is high.

## Tools

The project needs ngspice 45 with d_cosim, Icarus Verilog, Yosys with read_slang, Magic, Netgen and KLayout (with its Python module under `$PYTHON_EXE` for the layout picture), the sky130A PDK under `$PDK_ROOT`, Python 3 with NumPy, SciPy, Matplotlib and pytest, and the `signoff` command, which is the project's sign-off. The last line of `signoff run` is its verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failure stands in `signoff/pending`, which is where this work ends: the rows above that are not met, and the parts not built yet, are listed there with their reasons.

signoff's kind models does not check that the corners are there, that the blocks are transistors or that a figure comes from a simulation. In this project every bench simulates the blocks of `spice/` on the kit's devices at the corner that signoff sets, the first integrator as its extracted layout, and the controller runs as RTL in d_cosim or, in the power-down bench, as its synthesised kit cells at transistor level.
