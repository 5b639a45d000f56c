Design review
=============

Each finding of the plan's design review is a row below. The test or run named in the last column is not built yet for any row, so every row stands open and is listed in ``signoff/pending``.

.. list-table::
   :header-rows: 1

   * - #
     - failing case
     - severity
     - fix
     - covered by
   * - 1
     - Noise closed at tt only misses 72 dB at ss_hot.
     - serious
     - Noise budget closed at ss_hot.
     - noise bench at every corner (not built)
   * - 2
     - CI time of the whole-circuit runs.
     - serious
     - DC run at most 5 CPU-minutes, calibration run at most 1.5, device count reported.
     - CPU time in the CI log (not built)
   * - 3
     - INT2's calibration change is lost in offsets.
     - serious
     - INT2 trimmed with an I_P pulse, the other integrator isolated.
     - cal rows with 3 samples (not built)
   * - 4
     - A truncating search leaves one LSB.
     - serious
     - 8-bit code with a rounding comparison, range inside codes 16 to 239.
     - cal rows and the logic bench (not built)
   * - 5
     - The pulse ends at the strobing edge.
     - serious
     - Decision in a hold window after the pulse.
     - cal rows at ss_cold and ff_cold (not built)
   * - 6
     - A high-impedance summing node trips at twice the reference.
     - serious
     - Reset current stored, flat difference integrated.
     - comp block bench in calibration mode (not built)
   * - 7
     - The next trial code settles during the measurement.
     - serious
     - Code applied after the strobe, settled before the pulse.
     - logic bench timing check (not built)
   * - 8
     - Standard-Vt PMOS has no operating point at 1.62 V.
     - serious
     - pfet_01v8_lvt for PMOS sources, cascodes, DAC and CMFB.
     - operating-point check at ss_cold and ss_hot (not built)
   * - 9
     - Power table and noise model disagreed.
     - moderate
     - Recounted with six branches.
     - power row (not built)
   * - 10
     - DC error terms summed to three counts.
     - moderate
     - Budget stated in counts.
     - dc_error with 3 samples (not built)
   * - 11
     - Calibration could start before the bias cell.
     - moderate
     - rst_n held low 2 us, end codes set cal_err.
     - startup row, logic bench end-code cases (not built)
   * - 12
     - State peak at ff_cold too high.
     - moderate
     - Range set by the state.
     - dc_swing row (not built)
   * - 13
     - Model agreement is one count.
     - minor
     - Model takes each run's measured offset and DAC current.
     - model_agreement row (not built)
   * - 14
     - d2/c1 was not 13/8.
     - minor
     - d2 = 1.625 c1.
     - model bench parameter check (not built)
   * - 15
     - 1.98 V corners exceed the models' 1.95 V.
     - minor
     - Corners kept, caveat in the docs.
     - datasheet (not built)
   * - 16
     - State peak from an out-of-band input.
     - minor
     - Scaling recomputed.
     - behavioural model (not built)
   * - 17
     - The model has no device noise, so DR and SNDR read high.
     - serious
     - The model's SNDR and DR runs inject the corner's .noise spectrum of INT1 with DAC1 at INT1's input as a seeded source.
     - model bench (not built)
   * - 18
     - INT1 is trimmed without the source's shunt load on C1.
     - serious
     - None yet: the ports table sets no source limits.
     - open, listed in ``signoff/pending``
   * - 19
     - Balanced DAC switches short the integrating nodes in count 0.
     - serious
     - In count 0 both output switches are off and each DAC current is dumped at the integrator common mode.
     - dac cell and dc row (not built)
   * - 20
     - A trimmed gate line cannot settle in 29 ns with low-offset sources.
     - serious
     - Source gate lines held fixed, trim by binary units switched at their cascodes.
     - trim cell and cal rows (not built)
   * - 21
     - The comparator has no time to resolve before its decision is sampled.
     - serious
     - Latch at count 1, capture and apply the next code at count 2, store only in count 3.
     - logic bench and comp bench (not built)
