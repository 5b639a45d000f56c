# ctdsm

ctdsm is a second-order continuous-time delta-sigma modulator IP on SKY130 (sky130A, 1.8 V devices) for the baseband of a telecom receiver. It converts a differential input current in a 100 kHz band with a single-bit quantizer at 25.6 MHz (OSR 128), aiming at 70 dB dynamic range. The loop uses two fully balanced cascoded current-mode integrators with delayed return-to-zero feedback, and a start-up successive-approximation search trims each integrator's bias so that its gm/C matches the clock.

## Block diagram

```
                      +--------+      +--------+      +--------+
 inp/inn  ----------->|  INT1  |----->|  INT2  |----->|  comp  |--> q
 (1 Mohm, csrc)       +--------+      +--------+      +--------+
                        ^    ^          ^    ^            ^
                 DAC1 --+    trim       |    trim2        | latch, store, integ
                   |                    +-- DAC2          |
                   +-- ref (calibration) ---------------->+
                                                          |
 clk4x, rst_n --> clkgen: count, latch, retiming, RZ drives --> dout
                    ^   |
                    |   v  count, decision
               ctdsm_cal (SystemVerilog through d_cosim): codes, modes --> cal_done, cal_err
 iref --> bias --> every block
```

The core (`ctdsm`) holds every analog leaf, the clock generator (a transistor leaf) and estimated wire loads. The top level (`ctdsm_top`) adds the calibration logic through d_cosim, each bridge output driving the receiving cell's own input inverter.

| port | dir | description |
|---|---|---|
| `vdd`, `vss` | supply | 1.62 to 1.98 V |
| `clk4x` | in | 102.4 MHz, four times the sampling clock |
| `iref` | in | 10 uA, sunk into the bias cell |
| `inp`, `inn` | in | differential input current, full scale 16 uA; the source has at least 1 Mohm and at most 2 pF per side, and holds zero differential current while `cal_done` is low |
| `rst_n` | in | asynchronous reset, held low at least 2 us after the supply is in range; its release starts calibration |
| `dout` | out | bitstream, 1 = positive, retimed to the sampling edge |
| `cal_done` | out | high once both integrators are trimmed and the loop is closed |
| `cal_err` | out | high if a search ended at code 0 or 255 |

## Status

The whole modulator is built at schematic level. It converts at tt, ss_cold, ff_hot and ss_hot, and at ff_cold the dc run stops as the loop closes, where `pb` dips and INT2's output branch turns off for an instant. It holds the analog leaves and the clock generator in xschem (`cells/xschem/`, `clkgen` as 149 transistors), `ctdsm` and `ctdsm_top` in SPICE (`cells/spice/`) and the calibration logic in SystemVerilog (`rtl/`), which runs with the transistors through d_cosim, each bridge driving the receiving cell's own input inverter. Pins are in `doc/cells.md`. A whole-circuit run holds 1068 MOSFETs. The calibration runs its 43 cycles, but the searches run one after the other and land on the wrong side of large code steps, so gm/C after calibration misses at ff_hot and INT2 misses at tt (see `doc/failures.md`); the interleaved searches, common-mode boosts, parking clamps and balanced comparator input are not built yet. The behavioural model, the layout, the logic's flow and the datasheet are not built yet. Every unmet row and every part not built is listed in `signoff/pending`, which CI prints.

## Results

All figures come from schematic simulations (no layout is drawn yet), without mismatch, from `signoff sim signoff/ctdsm.toml BENCH --corner C --samples 0` runs of the bench named, at the corners named, except where a figure names the clean-clone CI run of commit a185086, which ran every corner and the mismatch samples.

| row | limit | figure | status |
|---|---|---|---|
| `int1_cmfb_phase_margin`, `int2_cmfb_phase_margin` | at least 45 deg | 101.3 and 93.6 deg at tt (`stability`) | met at tt |
| `bias_startup` | at most 2 us | 2.11 us at ss_hot, 1.87 us at ss_cold, 1.43 us at ff_hot, 1.07 us at tt, 0.77 us at ff_cold (`startup`) | missed, pending |
| `trim_line_settle` (plan) | at most 2 us | 1.71 us at ss_hot, 0.55 us at ss_cold (`startup`) | met |
| `noise_snr` (estimate) | at least 72 dB | 76.75 dB at ff_hot, 76.98 at ss_hot, 78.13 at tt, 78.38 at ss_cold, 79.3 at ff_cold (`noise`) | met |
| `int1_trim_code`, `int2_trim_code` | codes 16 to 239 | INT1 65.5, 55.5, 72.0, 105.8, 36.9 and INT2 77.0, 71.6, 73.1, 150.6, 35.9 at tt, ss_cold, ff_hot, ss_hot, ff_cold (`gmcrange`) | met |
| `int1_trim_span`, `int2_trim_span` | at least 2.385 | 2.469 and 2.576 the least, at ss_hot and ff_hot (`gmcrange`) | met |
| `trim_step_down`, `trim_step_up` | within 0.5 LSB | -0.29 LSB at ss_cold the largest (`gmcrange`); the planted fault on these rows is not caught in the CI run, because the patched copy stops the bench in its search | met, fault pending |
| `dac1_gain`, `dac2_gain`, `dac_rz_imbalance`, `dac_leak` | see the limits | 1.0004, 0.9992, 0.0036%, 0.091% at tt (`dacpulse`) | met at tt |
| `comp_cal_high`, `comp_cal_low` | decides right at ±1% of the measured reference | right at every corner (`compcal`) | met |
| `comp_resolve` | at most 3 ns | 1.98 ns at ss_cold (`compcal`) | met |
| `int1_headroom` | at least 50 mV | 51.7 mV at ss_hot, 83.8 mV at ss_cold (`headroom`) | met |
| `clk_drive_delay` (plan) | at most 1.5 ns | 0.29 ns at ss_cold, 0.21 ns at tt (`core`) | met |
| `function_typical`, `function_corners` | within 0.02 FS | 0 at tt and ff_hot, -0.0078 at ss_cold, +0.0078 at ss_hot; no figure at ff_cold, where the run stops as the loop closes (CI run) | met at tt, pending |
| `dc_error` (3 mismatch samples a corner) | within 0.02 FS | at most 0.0156 in the 14 samples that end; ff_cold sample 2 stops as the loop closes (CI run) | pending |
| `dc_swing` | at most 0.5 | 0.48 at tt, 0.43 at ff_hot (`dc`); 0.80 at ff_cold in `core` at fixed codes | pending |
| `cal_cycles` | at most 48 | 43.3 in every run that ends (CI run) | pending for ff_cold |
| `int1_gmc_error`, `int2_gmc_error` | within 4% | -0.1% and -9.6% at tt (codes 64 and 64), -23.7% and -6.8% at ff_hot (codes 32 and 64) (`dc`) | missed, pending |
| `int1_gmc_error_untrimmed`, `int2_gmc_error_untrimmed` (reported) | none | +29.5% and +22.9% at tt, +23.2% and +24.2% at ff_hot (`dc`); +28.1% and +22.1% at tt by the step method (`gmcrange`) | reported |
| `handover_error` (plan) | at most 0.5 LSB | 3.55 LSB at tt, 4.39 LSB at ff_hot, 3.3 to 5.0 LSB over the samples (CI run) | missed, pending |
| `device_count` (plan) | at most 1150 | 1068 (`dc`) | met |
| `dc_cpu` (reported) | none | 781 CPU s at tt, 882 at ff_hot (`dc`, 10 ns maximum step); 738 to 753 s for the tt samples in the CI run, whose wall time was 43 minutes on 8 cores | reported |
| `power` | at most 1.2 mW with the logic | 0.891 mW at tt, transistors only (`dc`) | pending until the logic's power is added |
| model and logic rows | see `signoff/ctdsm.limits.toml` | not run | not built, pending |

The 1.98 V corners run 30 mV beyond the 1.95 V to which the kit's 1.8 V models are characterised.

## Use

Two commands do the whole set-up:

- `make` runs the main job, the DC conversion of `ctdsm_top` at tt (calibration and 256 cycles at +0.25 FS), and prints its figures. It takes about 13 CPU minutes.
- `make test` netlists the cells, compiles the calibration logic for d_cosim, runs the project's own tests (with the logic's Icarus unit bench), runs `signoff run` whole on each configuration in `signoff/` and prints `signoff/pending`.

While designing, one bench runs at one corner with `signoff sim signoff/ctdsm.toml BENCH --corner tt`.

CI runs `.ci/run`, which installs the Python packages it uses (numpy, scipy, pytest, matplotlib) and then calls `make test`.

## Sign-off

The project needs the `signoff` command (see `signoff help`), with ngspice, xschem and Icarus Verilog. The last line of `signoff run` decides: only SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failure is listed in `signoff/pending`.
