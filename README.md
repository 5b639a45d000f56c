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

The whole modulator is built at schematic level and converts at every corner: the `dc` run now ends at ff_cold too, since its branch figures read 0.5 ns trapezoidal means instead of ringing time points. It holds the analog leaves and the clock generator in xschem (`cells/xschem/`, `clkgen` as 149 transistors), `ctdsm` and `ctdsm_top` in SPICE (`cells/spice/`) and the calibration logic in SystemVerilog (`rtl/`), which runs with the transistors through d_cosim, each bridge driving the receiving cell's own input inverter, and starts from its reset levels in the operating point. Pins are in `doc/cells.md`. A whole-circuit run holds 1071 MOSFETs. The bias boost and DAC1's precharge run from `rst_n`, and the comparator's calibration bias sits on its own isolated gate line, so `pb` moves about 1 mV at most over the hand-over, against 12.9 mV before. The two trim searches are interleaved in the logic, but the parking clamps, common-mode boosts and balanced comparator input are not built yet, the trims' steering cascodes still move `pc` during the search, `bias_startup` misses at ss_hot and ff_hot, and at ff_hot the comparator's conversion case decides wrong in `compcal` and both DAC gains read low (see `doc/failures.md`). The behavioural model, the layout, the logic's flow and the datasheet are not built yet. Every unmet row and every part not built is listed in `signoff/pending`, which CI prints.

## Results

All figures come from schematic simulations (no layout is drawn yet). Unless a bench and corner are named, they come from the clean-clone CI run of commit 1dd8a1b, which ran every bench at every corner and the `dc` bench also in three mismatch samples a corner; a figure with a bench and corner named comes from a `signoff sim signoff/ctdsm.toml BENCH --corner C --samples 0` run of that bench without mismatch.

| row | limit | figure | status |
|---|---|---|---|
| `int1_cmfb_phase_margin`, `int2_cmfb_phase_margin` | at least 45 deg | 101.3 and 93.6 deg at tt (`stability`); at ff, 85 C, 1.62 V INT2's common-mode loop has no gain at code 128, the reset code and first trial of every search, so `int2_cmfb_phase_margin` has no value there, while INT1's keeps its margin (a scratch run of the `stability` deck at that crossing) | met at tt; INT2 fails at ff, 85 C, 1.62 V, pending |
| `bias_startup` | at most 2 us | worst of 1, 10 and 100 us ramps and a second reset: 4.21 us at ff_hot, 2.003 at ss_hot, 1.64 to 1.79 at the other corners (`startup`); also over the limit at ff, 85 C, 1.62 V, for the same boost level as at ff_hot (a scratch run of the whole core from a supply ramp at that crossing, which `startup` does not run) | missed at ss_hot, ff_hot and ff, 85 C, 1.62 V, pending |
| `trim_line_settle` (plan) | at most 2 us | 2.13 us at ff_hot, 1.32 to 1.73 at the other corners (`startup`) | missed at ff_hot, pending |
| `noise_snr` (estimate) | at least 72 dB | 76.75 dB at ff_hot, 76.98 at ss_hot, 78.13 at tt, 78.38 at ss_cold, 79.3 at ff_cold (`noise`) | met |
| `int1_trim_code`, `int2_trim_code` | codes 16 to 239 | INT1 65.5, 55.5, 72.0, 105.8, 36.9 and INT2 77.0, 71.6, 73.1, 150.6, 35.9 at tt, ss_cold, ff_hot, ss_hot, ff_cold (`gmcrange`) | met |
| `int1_trim_span`, `int2_trim_span` | at least 2.385 | 2.469 and 2.576 the least, at ss_hot and ff_hot (`gmcrange`) | met |
| `trim_step_down`, `trim_step_up`, `trim2_step_down`, `trim2_step_up` (plan) | within 0.5 LSB | -0.29 LSB (INT1) and -0.43 LSB (INT2, step up at ss_hot) the largest (`gmcrange`); the planted `trim2_dump_cascode_drain` reads 14.5 to 19.3 LSB on `trim2_step_up` at every corner, while the older `trim_replica_dump_cascode_gate` stops the bench and stays pending | met |
| `dac1_gain`, `dac2_gain`, `dac_rz_imbalance`, `dac_leak` | see the limits | gains 0.971 and 0.984 at ff_hot and within 1% at the other corners (`dacpulse`) | gains missed at ff_hot, pending |
| `comp_cal_high`, `comp_cal_low` | decides right at ±1% of the measured reference | right at tt, ss_cold, ss_hot and ff_cold; no value at ff_hot, where the conversion case decides wrong (`compcal`) | pending |
| `comp_resolve` | at most 3 ns | 1.69 ns at ss_cold; no value at ff_hot (`compcal`) | pending |
| `int1_headroom` | at least 50 mV | 51.7 mV at ss_hot, 83.8 mV at ss_cold (`headroom`) | met |
| `clk_drive_delay` (plan) | at most 1.5 ns | 0.29 ns at ss_cold, 0.21 ns at tt (`core`) | met |
| `function_typical`, `function_corners` | within 0.02 FS | 0 at every corner without mismatch (`dc`) | met |
| `dc_error` (3 mismatch samples a corner) | within 0.02 FS | at most 0.0156 FS in the 15 samples | met |
| `dc_swing` | at most 0.5 | 0.5436 in ff_cold sample 3, 0.17 to 0.46 in every other run (0.5 ns means) | missed, pending |
| `cal_cycles` | at most 48 | 43.33 in every run | met |
| `int1_gmc_error`, `int2_gmc_error` | within 4% | interleaved searches, started from the operating point with the supply steady (`dc`): INT1 -1.5%, -5.7%, +6.1%, +2.9% and INT2 -2.3%, -4.1%, -5.0%, -6.6% at tt, ff_hot, ss_cold, ss_hot without mismatch; INT1 -6.9% to +11.2% and INT2 -6.1% to +4.9% over the samples. From a 1 us supply ramp with the minimum 2 us reset hold, INT1's search lands further off at ss_cold and ss_hot and fails by a much wider margin at ss_hot, since the bias lines' start-up history moves its decisions (a scratch run of `ctdsm_top`; `dc` starts only from the operating point) | missed, pending |
| `int1_gmc_error_untrimmed`, `int2_gmc_error_untrimmed` (reported) | none | INT1 +7.0% to +64.2% and INT2 -6.2% to +67.4% over the corners and samples; +28.8% and +22.1% at tt by the step method (`gmcrange`) | reported |
| `handover_error` (plan) | at most 0.5 LSB at the nominal code | 0.70 LSB at tt, 0.50 at ff_hot, 0.94 at ss_cold, 1.07 at ss_hot, 0.43 at ff_cold, against 3.9 to 4.1 LSB before the comparator's bias was isolated | missed, pending |
| `device_count` (plan) | at most 1150 | 1071 in every run | met |
| `pb_handover_step`, `pb_search_move`, `pc_search_move` (reported) | none | `pb` 0.27 to 1.21 mV over the first eight periods and 0.36 to 2.93 mV over the search, `pc` 8.4 to 14.0 mV over the search (`dc`) | reported |
| `dc_cpu` (reported) | none | 1107 to 1283 CPU s for the tt samples, and the whole CI run took 68 minutes of wall time on 8 cores; in the clean-clone CI run of a5f4a02 on the same machine a day later, with the same benches, 2300 to 2580 CPU s a run and 132 minutes whole, and in that of 9f2eeeb 2483 to 2505 CPU s for the tt samples and 139 minutes whole (schematic) | reported, pending |
| `power` | at most 1.2 mW with the logic | 0.887 mW at tt, transistors only (`dc`) | pending until the logic's power is added |
| model and logic rows | see `signoff/ctdsm.limits.toml` | not run | not built, pending |

The 1.98 V corners run 30 mV beyond the 1.95 V to which the kit's 1.8 V models are characterised.

## Use

Two commands do the whole set-up:

- `make` runs the main job, the DC conversion of `ctdsm_top` at tt (calibration and 256 cycles at +0.25 FS), and prints its figures. A tt run of the schematic took 18 to 21 CPU minutes in the clean-clone CI run of 1dd8a1b and 41 to 42 in that of 9f2eeeb, on the same machine on different days.
- `make test` netlists the cells, compiles the calibration logic for d_cosim, runs the project's own tests (with the logic's Icarus unit bench), runs `signoff run` whole on each configuration in `signoff/` and prints `signoff/pending`.

While designing, one bench runs at one corner with `signoff sim signoff/ctdsm.toml BENCH --corner tt`.

CI runs `.ci/run`, which installs the Python packages it uses (numpy, scipy, pytest, matplotlib) and then calls `make test`.

## Sign-off

The project needs the `signoff` command (see `signoff help`), with ngspice, xschem and Icarus Verilog. The last line of `signoff run` decides: only SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failure is listed in `signoff/pending`.
