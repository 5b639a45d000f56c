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

The whole modulator is built at schematic level and converts at every corner: the `dc` run now ends at ff_cold too, since its branch figures read 0.5 ns trapezoidal means instead of ringing time points. It holds the analog leaves and the clock generator in xschem (`cells/xschem/`, `clkgen` as 149 transistors), `ctdsm` and `ctdsm_top` in SPICE (`cells/spice/`) and the calibration logic in SystemVerilog (`rtl/`), which runs with the transistors through d_cosim, each bridge driving the receiving cell's own input inverter, and starts from its reset levels in the operating point. Pins are in `doc/cells.md`. A whole-circuit run holds 1071 MOSFETs. The bias boost and DAC1's precharge run from `rst_n`, and the comparator's calibration bias sits on its own isolated gate line, so `pb` moves less than 0.5 mV at the hand-over. The two trim searches are interleaved in the logic, but the parking clamps, common-mode boosts and balanced comparator input are not built yet, the trims' steering cascodes still move `pc` during the search, and `bias_startup` misses at ss_hot and ff_hot (see `doc/failures.md`). The behavioural model, the layout, the logic's flow and the datasheet are not built yet. Every unmet row and every part not built is listed in `signoff/pending`, which CI prints.

## Results

All figures come from schematic simulations (no layout is drawn yet), without mismatch, from `signoff sim signoff/ctdsm.toml BENCH --corner C --samples 0` runs of the bench named, at the corners named. The `dc` figures at ff_cold and ss_hot, and at tt where marked sequential, ran the sequential search with every other part of this landing; the tt gm/C figures ran the interleaved search. A figure marked CI run comes from the clean-clone CI run of commit a185086, which ran every corner and the mismatch samples on the cells before this landing.

| row | limit | figure | status |
|---|---|---|---|
| `int1_cmfb_phase_margin`, `int2_cmfb_phase_margin` | at least 45 deg | 101.3 and 93.6 deg at tt (`stability`) | met at tt |
| `bias_startup` | at most 2 us | worst of 1, 10 and 100 us ramps and a second reset: 1.66 us at tt, 1.79 at ss_cold, 1.63 at ff_cold, 2.003 at ss_hot, 4.19 at ff_hot (`startup`) | missed at ss_hot and ff_hot, pending |
| `trim_line_settle` (plan) | at most 2 us | 1.34 us at tt, 1.73 at ss_hot, 2.13 at ff_hot (`startup`) | missed at ff_hot, pending |
| `noise_snr` (estimate) | at least 72 dB | 76.75 dB at ff_hot, 76.98 at ss_hot, 78.13 at tt, 78.38 at ss_cold, 79.3 at ff_cold (`noise`) | met |
| `int1_trim_code`, `int2_trim_code` | codes 16 to 239 | INT1 65.5, 55.5, 72.0, 105.8, 36.9 and INT2 77.0, 71.6, 73.1, 150.6, 35.9 at tt, ss_cold, ff_hot, ss_hot, ff_cold (`gmcrange`) | met |
| `int1_trim_span`, `int2_trim_span` | at least 2.385 | 2.469 and 2.576 the least, at ss_hot and ff_hot (`gmcrange`) | met |
| `trim_step_down`, `trim_step_up`, `trim2_step_down`, `trim2_step_up` (plan) | within 0.5 LSB | -0.29 LSB (INT1) and -0.43 LSB (INT2, step up at ss_hot) the largest (`gmcrange`); the planted `trim2_dump_cascode_drain` reads 14.5 to 19.3 LSB on `trim2_step_up` at every corner, while the older `trim_replica_dump_cascode_gate` stops the bench and stays pending | met |
| `dac1_gain`, `dac2_gain`, `dac_rz_imbalance`, `dac_leak` | see the limits | 1.0004, 0.9992, 0.0036%, 0.091% at tt (`dacpulse`) | met at tt |
| `comp_cal_high`, `comp_cal_low` | decides right at ±1% of the measured reference | right at every corner (`compcal`) | met |
| `comp_resolve` | at most 3 ns | 1.98 ns at ss_cold (`compcal`) | met |
| `int1_headroom` | at least 50 mV | 51.7 mV at ss_hot, 83.8 mV at ss_cold (`headroom`) | met |
| `clk_drive_delay` (plan) | at most 1.5 ns | 0.29 ns at ss_cold, 0.21 ns at tt (`core`) | met |
| `function_typical`, `function_corners` | within 0.02 FS | 0 at tt, ff_cold and ss_hot (`dc`) | met where run |
| `dc_error` (3 mismatch samples a corner) | within 0.02 FS | at most 0.0156 in the 14 samples that ended in the CI run; the ff_cold run now ends (0 without mismatch) | to be read in the next CI run |
| `dc_swing` | at most 0.5 | 0.32 at tt, 0.45 at ff_cold, 0.17 at ss_hot (`dc`, 0.5 ns means); 1.255 in ss_cold sample 1 of the CI run, on raw points | pending |
| `cal_cycles` | at most 48 | 43.33 at tt, ff_cold and ss_hot (`dc`) | met where run |
| `int1_gmc_error`, `int2_gmc_error` | within 4% | interleaved at tt: -0.14% and -2.4% (codes 64 and 77); sequential: +32.9% and +10.7% at ss_hot (codes 240 and 224), -5.9% and -8.5% at ff_cold (codes 32 and 32) (`dc`) | missed, pending |
| `int1_gmc_error_untrimmed`, `int2_gmc_error_untrimmed` (reported) | none | +29.3% and +22.8% at tt, +64.0% and +68.4% at ff_cold, +7.9% and -4.9% at ss_hot (`dc`); +28.8% and +22.1% at tt by the step method (`gmcrange`) | reported |
| `handover_error` (plan) | at most 0.5 LSB at the nominal code | 0.61 LSB at tt, 0.49 at ff_cold, 0.73 at ss_hot (`dc`, sequential search), against 3.93 and 4.06 at tt and ff_cold before the comparator's bias was isolated | missed at tt and ss_hot, pending |
| `device_count` (plan) | at most 1150 | 1071 (`dc`) | met |
| `pb_handover_step`, `pb_search_move`, `pc_search_move` (reported) | none | `pb` 0.42, 0.15, 0.27 mV over the first eight periods and 0.48, 0.52, 0.84 mV over the search, `pc` 13.6, 11.9, 5.0 mV over the search, at tt, ff_cold, ss_hot (`dc`) | reported |
| `dc_cpu` (reported) | none | 955 CPU s at tt, 960 at ss_hot, 1159 at ff_cold (`dc`, three runs started together) | reported |
| `power` | at most 1.2 mW with the logic | 0.887 mW at tt, transistors only (`dc`) | pending until the logic's power is added |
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
