# ctdsm

ctdsm is a second-order continuous-time delta-sigma modulator IP on SKY130 (sky130A, 1.8 V devices) for the baseband of a telecom receiver. It converts a differential input current in a 100 kHz band with a single-bit quantizer at 25.6 MHz (OSR 128), aiming at 70 dB dynamic range. The loop uses two fully balanced cascoded current-mode integrators with delayed return-to-zero feedback, and a start-up successive-approximation search trims each integrator's bias so that its gm/C matches the clock.

## Block diagram

```
            +------+    +------+    +------+
 inp/inn -->| INT1 |--->| INT2 |--->| comp |---> clkgen ---> dout
            +------+    +------+    +------+       |
               ^           ^                       |
             DAC1        DAC2 <--------------------+
               ^           ^
             trim        trim2 <--- ctdsm_cal (start-up gm/C search)
                     bias <--- iref
```

## Status

The eight analog leaf cells are entered in xschem as first-cut transistor circuits (`cells/xschem/`), each with its block benches. Their pins are fixed in `doc/cells.md`. The levels above them (`clkgen`, `ctdsm`, `ctdsm_top`), the calibration logic, the behavioural model and the layout are not built yet, so the whole modulator does not convert yet and the rows that need it have no figure. Every unmet row and every part not built is listed in `signoff/pending`, which CI prints.

| cell | contents |
|---|---|
| `int1`, `int2` | lossless current-mode integrator with its CMFB, floating MIM capacitor, reset switch and output steering |
| `trim`, `trim2` | 8-bit binary trim with a half-LSB unit, units steered at their cascodes between load and dump |
| `dac`, `dac2` | complementary switched-current RZ DAC with the count-0 dump, DAC1 with the calibration reference branch |
| `comp` | current-mode latched comparator with the stored-reset calibration input |
| `bias` | bias lines from `iref`, with start-up |

## Results

All figures come from schematic simulations (no layout is drawn yet) of one `signoff run signoff/ctdsm.toml`, the run of the last CI, at the five locked corners (tt, ss_cold, ff_hot, ss_hot, ff_cold). The worst corner is named. The noise figure is an estimate from `.noise` with DAC1 held on.

| row | limit | figure, worst corner | status |
|---|---|---|---|
| `int1_cmfb_phase_margin` | at least 45 deg | 98.4 deg at ss_cold | met |
| `int2_cmfb_phase_margin` | at least 45 deg | 90.9 deg at ff_cold | met |
| `bias_startup` | at most 2 us | 4.82 us at ss_cold (0.42 us at tt) | missed, pending |
| `noise_snr` (estimate) | at least 72 dB | 70.7 dB at ff_hot (72.1 dB at tt) | missed, pending |
| `int1_trim_code`, `int2_trim_code` | codes 16 to 239 | 37 to 109 and 36 to 151 | met |
| `int1_trim_span`, `int2_trim_span` | at least 2.385 | 2.446 at ss_hot and 2.575 at ff_hot | met |
| `trim_step_down`, `trim_step_up` | within 0.5 LSB | -0.25 LSB at ss_hot and -0.43 LSB at ss_cold | met |
| `dac1_gain`, `dac2_gain` | 0.99 to 1.01 | 1.0048 at ff_hot and 1.0015 at ss_cold | met |
| `dac_rz_imbalance` | within 0.1% of I_FS | -0.024% at ss_cold | met |
| `dac_leak` | at most 0.5% | 0.26% at ss_cold | met |
| `comp_cal_high` | decides high | at every corner | met |
| `comp_cal_low` | decides low | wrong at ss_cold and ss_hot | missed, pending |
| `comp_resolve` | at most 3 ns | 1.98 ns at ss_cold | met |
| `int1_headroom` | at least 50 mV | -3.9 mV at ss_hot (59.6 mV at ss_cold) | missed, pending |
| calibration, DC test, power, model and logic rows | see `signoff/ctdsm.limits.toml` | not run | not built, pending |

The 1.98 V corners run 30 mV beyond the 1.95 V to which the kit's 1.8 V models are characterised.

## Use

Two commands do the whole set-up:

- `make` runs the main job, the DC conversion at tt, and prints its figures. It fails until the dc bench and the levels above the cells exist.
- `make test` netlists the cells, runs the project's own tests, runs `signoff run` whole on each configuration in `signoff/` and prints `signoff/pending`.

While designing, one bench runs at one corner with `signoff sim signoff/ctdsm.toml BENCH --corner tt`.

CI runs `.ci/run`, which installs the Python packages it uses (numpy, scipy, pytest, matplotlib) and then calls `make test`.

## Sign-off

The project needs the `signoff` command (see `signoff help`), with ngspice, xschem and Icarus Verilog. The last line of `signoff run` decides: only SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failure is listed in `signoff/pending`.
