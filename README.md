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
             trim1       trim2 <--- ctdsm_cal (start-up gm/C search)
                     bias <--- iref
```

## Status and results

The project holds its sign-off configuration, the locked limits and the measurement code with its tests. The analog cells, the levels above them, the calibration logic and the benches are not built yet, so no row has a figure. Every row and every part not built yet is listed in `signoff/pending`, which CI prints.

| row | limit | figure | run | source |
|---|---|---|---|---|
| function_typical (dc_error at tt) | within ±0.02 FS | not run | none | none |
| every other row of the specification | see `signoff/ctdsm.limits.toml` | not run | none | none |

## Use

Two commands do the whole set-up:

- `make` runs the main job, the DC conversion at tt, and prints its figures (it fails until the dc bench and the cells exist).
- `make test` builds the netlists, runs the project's own tests, runs `signoff run` whole on each configuration in `signoff/` and prints `signoff/pending`.

CI runs `.ci/run`, which installs the Python packages it uses (numpy, scipy, pytest, matplotlib) and then calls `make test`.

## Sign-off

The project needs the `signoff` command (see `signoff help`), with ngspice, xschem and Icarus Verilog. The last line of `signoff run` decides: only SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failure is listed in `signoff/pending`.
