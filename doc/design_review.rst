Design review
=============

Each finding of the plan's design review is a row below, with the bench or row that covers it. Where that bench is not built yet, or its row is missed, the row says so, and the part stands in ``signoff/pending``. The figures are from schematic simulations without mismatch, of ``signoff sim signoff/ctdsm.toml BENCH --corner C --samples 0`` runs at the corners named, with the transistor ``clkgen``, the isolated trim bit lines and the bridges onto the cells' own inverters.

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
     - ``noise`` bench (``noise_snr``) at every corner, with full scale counted per side: met, 76.75 dB at ff_hot the least
   * - 2
     - CI time of the whole-circuit runs.
     - serious
     - DC run at most 5 CPU-minutes, calibration run at most 1.5, device count reported.
     - ``dc_cpu`` and ``device_count`` on the ``dc`` bench, printed for every run in the CI log: 781 CPU seconds at tt with 1068 MOSFETs, still over the 5 minutes planned (finding 35)
   * - 3
     - INT2's calibration change is lost in offsets.
     - serious
     - INT2 trimmed with an I_P pulse, the other integrator isolated.
     - ``dc`` bench: the logic gives INT2's search DAC1's pulse through ``aux`` with INT1 in reset and parked. INT2 ends 9.6% low at tt because its trials after large code steps run unsettled (``doc/failures.md``), so ``int2_gmc_error`` is pending
   * - 4
     - A truncating search leaves one LSB.
     - serious
     - 8-bit code with a rounding comparison, range inside codes 16 to 239.
     - logic unit bench (``tests/test_logic.py``): targets of 40.3 and 128.7 end at codes 40 and 129, so the half unit rounds both ways; the gm/C rows from ``dc``, pending
   * - 5
     - The pulse ends at the strobing edge.
     - serious
     - Decision in a hold window after the pulse.
     - logic unit bench: a comparator stand-in that gives the opposite decision outside the hold window leaves every case's codes unchanged, and 4225 edge checks pass; ``cal`` rows, pending
   * - 6
     - A high-impedance summing node trips at twice the reference.
     - serious
     - Reset current stored, flat difference integrated.
     - ``compcal`` bench (``comp_cal_high``, ``comp_cal_low``) with trials from the measured reference: met at every corner
   * - 7
     - The next trial code settles during the measurement.
     - serious
     - Code applied after the strobe, settled before the pulse.
     - logic unit bench: the code changes only at count-2 edges and is held through the following store; in the ``ctdsm`` trial deck ``rst1`` is released 0.33 ns after ``store`` falls at tt. The code settles in the trim, but the integrator's nodes do not settle within the trial (``doc/failures.md``)
   * - 8
     - Standard-Vt PMOS has no operating point at 1.62 V.
     - serious
     - pfet_01v8_lvt for PMOS sources, cascodes, DAC and CMFB.
     - ``headroom`` bench (``int1_headroom``) at ss_cold and ss_hot: 51.7 mV at ss_hot, met
   * - 9
     - Power table and noise model disagreed.
     - moderate
     - Recounted with six branches.
     - ``power`` row: 0.891 mW of transistors at tt in ``dc``; the logic's power is not added yet, pending
   * - 10
     - DC error terms summed to three counts.
     - moderate
     - Budget stated in counts.
     - ``dc_error`` with 3 samples at every corner: 0 without mismatch at tt and ff_hot, where the run now passes the hand-over; the samples are read from the CI run
   * - 11
     - Calibration could start before the bias cell.
     - moderate
     - rst_n held low 2 us, end codes set cal_err.
     - ``startup`` row (pending at ss_hot, 2.11 us), ``trim_line_settle``, and the logic unit bench's end-code cases: ends at 0 and at 255, and a target of 300 saturated at 255, set ``cal_err``
   * - 12
     - State peak at ff_cold too high.
     - moderate
     - Range set by the state.
     - ``dc_swing``: 0.48 at tt and 0.43 at ff_hot without mismatch; 1.22 at ff_cold in the last run of the earlier clock generator; pending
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
     - The input stays connected through calibration, and the ports table sets the source (at least 1 Mohm, at most 2 pF per side, quiet while ``cal_done`` is low).
     - the corner's source (1 Mohm and ``csrc`` per side) in the ``gmcrange`` and ``noise`` benches, and in ``dc``, whose input stays connected through the calibration with zero differential current until ``cal_done``
   * - 19
     - Balanced DAC switches short the integrating nodes in count 0.
     - serious
     - In count 0 both output switches are off and each DAC current is dumped at the integrator common mode.
     - ``dacpulse`` bench (``dac_leak``, met at every corner), ``clkgen`` with both DAC drives low in count 0, and ``dc_error``
   * - 20
     - A trimmed gate line cannot settle in 29 ns with low-offset sources.
     - serious
     - Source gate lines held fixed, trim by binary units switched at their cascodes.
     - ``gmcrange`` bench (``trim_step_down``, ``trim_step_up``, met at every corner); in the whole circuit the trim settles but the integrator's nodes do not (``cal`` rows, pending)
   * - 21
     - The comparator's strobe, the logic's capture and the next code all fell on one edge.
     - serious
     - One job an edge: latch at count 1, capture and next code at count 2, store in count 3.
     - logic unit bench (latch at count 1 in ``clkgen``, capture and next code at count 2, store in count 3), and the gm/C rows from ``dc``
   * - 22
     - Trim units switched off at their cascodes kick the shared gate line, and so does a switched reference branch.
     - serious
     - Every unit and the reference are steered between load and a dump at the load's voltage during the search, and the unused units are turned off once at the hand-over.
     - ``gmcrange`` code steps 128 to 64 and 83 to 128 (met), the planted fault ``trim_replica_dump_cascode_gate`` (caught by ``trim_step_up``), ``compcal``, and ``handover_error`` on ``dc`` (pending, finding 29)
   * - 23
     - The rounding comparison had no half step, and rounding up from 255 wrapped to 0.
     - moderate
     - A half-LSB unit used only in the ninth trial, and the result saturated at 255 with ``cal_err``.
     - the ``half`` unit of ``trim`` and ``trim2``; logic unit bench: a target of 300 ends at 255 with ``cal_err``, and 254.7 rounds to 255 with ``cal_err``; ``cal`` rows
   * - 24
     - A 2 pF source at every corner is worst only at ss.
     - moderate
     - The corner's ``csrc`` in the locked corners: 2 pF at ss, none at ff, 1 pF at tt.
     - ``gmcrange`` and ``noise`` with the corner's ``csrc``, and ``dc`` and ``dc_swing`` at every corner with the corner's ``csrc``
   * - 25
     - The first design counts about 750 devices, so a DC run takes about 8 CPU minutes.
     - moderate
     - Cascode gate switches shared across branches, binary units as one kit device with ``m=``.
     - ``device_count`` and ``dc_cpu`` on ``dc``: 1068 MOSFETs with the transistor ``clkgen`` and the bridges onto the cells' own inverters, 781 CPU seconds at tt
   * - 26
     - INT2's state reaches 0.56 to 0.65 of its ff_cold branch at 0.9 FS.
     - minor
     - INT2's branch raised to 13 uA at tt.
     - ``dc_swing`` (INT2 0.47 at ff_hot and 0.50 at ff_cold in the ``core`` bench at the ``gmcrange`` codes), and the model's swing at 0.9 FS (not built)
   * - 27
     - After a large downward code step the node common mode settles in 36 to 61 ns, and 64 fF of reference line on one calibration node turns that ramp into a difference, so INT1 ends at code 32 and INT2 at 64.
     - serious
     - Equal capacitance on both calibration nodes in every phase, their common mode held, their swing within the integrators' compliance.
     - not built yet: the balanced calibration input of ``comp`` and its ``compcal`` case with a common-mode step; the gm/C rows read from ``dc``, pending
   * - 28
     - At ss the store falls while the reset is incomplete, so the trial at code 128 sees a step 10% small.
     - serious
     - The store moves after the reset release, so the residue is stored and cancels.
     - not built yet: the store after the release in ``clkgen`` and ``ctdsm_cal``; the gm/C rows at ss_cold and ss_hot, pending
   * - 29
     - Switching the dumped trim units off at the hand-over moves ``pb`` by 42 mV and cuts the output branches by 20%.
     - serious
     - Each bit's source gate line isolated from ``pb`` before it is pulled to vdd.
     - ``handover_error`` on the ``dc`` bench: the bit lines now sit behind transmission gates, ``pb`` moves 0.22 mV at the switch-off (41 mV before) and the branch currents hold within 0.2 LSB over the two hand-over periods, but after the loop closes they rise by about 3.4% and settle slowly (3.55 LSB at tt, 4.39 LSB at ff_hot), pending; the ``dc`` run at ff_hot now passes the hand-over (``dc_error`` 0, swing 0.43)
   * - 30
     - The untrimmed gm/C was read in the comparator's floating window, 4 to 10 points low.
     - moderate
     - Read from the integrating nodes' voltage difference.
     - ``int1_gmc_error_untrimmed`` and ``int2_gmc_error_untrimmed`` from ``dc``, read from the integrating nodes' voltage difference (+29.5% and +22.9% at tt), beside ``gmcrange``'s step method at code 128 (+28.1% and +22.1% at tt)
   * - 31
     - The noise bench doubled the input-referred density while full scale is counted per side, so the SNR read 6.02 dB low.
     - serious
     - One convention for full scale, and a known-answer test of the noise arithmetic.
     - ``noise`` bench with one source between ``inp`` and ``inn`` and a known-answer test of two 1 Mohm resistors (``tests/test_noise.py``); ``noise_snr`` is met at every corner, 76.75 dB at ff_hot the least
   * - 32
     - The comparator bench set its trials around a nominal reference while the real one is 1.15% low at ss_cold.
     - moderate
     - Trials scaled from the reference measured in the same run.
     - ``compcal`` sets its trials from the reference measured in the same run (``ref_ua``, 3.953 uA at ss_cold); ``comp_cal_low`` is met at every corner
   * - 33
     - The bias cell's start-up boost switches are NMOS gates on the timer ramp, which barely turn on at ss_cold (14.8 us to 2%).
     - serious
     - A full-swing enable drives the boost through transmission gates and holds it past the ramp.
     - not built yet: ``bias_startup`` at ss_cold, pending with its figure
   * - 34
     - INT1's trim sources keep 16 to 29 mV of headroom at ss_hot and the replica -3.9 mV.
     - serious
     - Lower the sources' V_DSAT or the nodes' V_GS, and the half-unit cascode at the common density.
     - ``int1_headroom``: 51.7 mV at ss_hot and 83.8 mV at ss_cold, met, with the trim cascodes at twice the bias density and the replica's half-unit cascode at the common V_SG
   * - 35
     - 1389 MOSFETs give 1681 CPU seconds a DC run and a CI of 114 minutes.
     - serious
     - A hand-written ``clkgen``, bridges onto the cells' own inverters, a 10 ns maximum step, and the calibration rows read from the DC run.
     - ``device_count`` and ``dc_cpu`` on the ``dc`` bench: 1068 MOSFETs (``clkgen`` 149 transistors, the bridges onto the cells' own inverters, two kit inverters for the flags), 781 CPU seconds at tt and 882 at ff_hot with a 10 ns maximum step; the calibration rows read from ``dc``, so ``cal`` is gone
   * - 36
     - C1 is about 70% MOS gate capacitance, so gm/C after calibration moves with temperature, inversion level and signal.
     - moderate
     - The model takes gm/C against state from a block simulation, and the datasheet reports gm/C at the trimmed code against temperature.
     - not built yet: the behavioural model's third harmonic and the datasheet
   * - 37
     - Per side INT1's state is 0.63 of its ff_cold branch at 0.9 FS and INT2's 0.69, and INT2 read 2.5 times the ideal loop in the DC test.
     - serious
     - States restated per side, the DC test holds each within 0.4 of the ff_cold branch, INT2's excess found.
     - ``dc_swing`` at every corner: 0.48 at tt and 0.43 at ff_hot, pending at ff_cold
   * - 38
     - A 1000-MOSFET cap is below the landed leaves plus the parts the plan adds.
     - serious
     - A per-block count table with a cap, and the CI time stated.
     - ``device_count`` (at most 1150), 1068 on the schematic; the CI time is stated with each landing
   * - 39
     - With the store after the release its end falls on the edge that starts DAC1's pulse and fires the latch in every calibration period.
     - serious
     - Store switches open first and the pulse starts at least 0.5 ns later, and the latch fires only in decision periods.
     - not built yet: the new edge order in ``clkgen`` with ``compcal`` at ff_hot and ss_cold
   * - 40
     - From the release to the decision the comparator's nodes are storing or floating, so no clamped instant is left for the untrimmed gm/C.
     - moderate
     - The untrimmed gm/C is read from the integrating nodes' voltage difference.
     - as finding 30: the untrimmed rows from the integrating nodes' voltage difference and the output devices' gm
   * - 41
     - Trim bit lines charged from ``pb`` through weak switches would need about 4 us at ss_cold.
     - moderate
     - Transmission gates sized to settle within the hold, and the ``startup`` bench includes the trim's lines.
     - ``trim_line_settle`` on the ``startup`` bench: the slowest bit line is within 1 mV of ``pb`` 0.55 us after the ramp at ss_cold and 1.71 us at ss_hot, met
   * - 42
     - For common mode the node devices are diodes, so a code step settles with about C/(2 gm), 42 to 54 ns on INT1 at ss_hot, and the trials had 20 ns.
     - serious
     - Interleaved searches, so every trial's code settles for about 107 ns, and a common-mode boost.
     - not built yet: the interleaved search and the boosts; the gm/C rows and ``cal_cycles`` from ``dc``
   * - 43
     - With settled trials the searches still land 2.6 to 6.2 codes high for INT1 and 7 to 26 for INT2, a fixed error of 0.3 to 0.5 uA at the comparator's input.
     - serious
     - Equal currents in the two memories in every phase.
     - not built yet: the balanced calibration input and its ``compcal`` cases
   * - 44
     - A preset of the integrating nodes from the replica moved the CMFB level and shifted INT2's landing by 5 to 16 codes.
     - moderate
     - Not used.
     - nothing to cover: the preset is not in the design
   * - 45
     - Splitting the reference between the two memories halves its weight.
     - serious
     - A dummy equal to the reference on the far side, the reference moving from the near side to the far side.
     - not built yet: the balanced calibration input of ``comp``
   * - 46
     - A one-count store that starts from the other integrator's level leaves about 15% of a 0.3 to 0.5 uA step.
     - serious
     - The store opens at the count-3 edge before, with the incoming integrator already steered and in reset.
     - not built yet: ``compcal`` with two input levels 0.5 uA apart in alternate stores
   * - 47
     - The parked integrator's code step flows into the weak DAC dump nodes, which hit a rail.
     - serious
     - Each integrator parks on a clamp of its own at the calibration input's voltage.
     - not built yet: the parking clamps, with ``headroom`` through the park at ss_cold and ss_hot
   * - 48
     - Neither a faster CMFB nor a sink pair held to the replica brings the common-mode time constant under 25 ns.
     - serious
     - A boost that feeds back a fraction of the nodes' common-mode displacement current, with no DC path.
     - not built yet: the boost, its short deck at ss_hot and ``stability`` with it on
   * - 49
     - A boost that sets a level or carries DC current moves the calibrated operating point.
     - serious
     - The boost carries no DC current and stays on the nodes in conversion.
     - not built yet: ``gmcrange`` with the boost on and off at ff_cold and ss_hot
   * - 50
     - The 1100-MOSFET table left 25 devices spare against the parts still to come.
     - serious
     - A recounted table with a cap of 1150, and the DC run at about 1400 CPU s.
     - ``device_count``: 1068 of 1150, with trim and trim2 at 523 of their 530 and int1 and int2 at 126 of 150
   * - 51
     - The sign-off's own extraction writes every unit and finger as a device, about 2850 MOSFETs in a DC run.
     - serious
     - Each drawn cell extracted with parallel devices merged and named as its ``extracted`` netlist.
     - not built yet: the drawn core; the device-count row on the extracted DC run
   * - 52
     - Once ``trim`` is drawn the planted dump-switch fault in ``trim.sch`` reaches no bench.
     - serious
     - The slip moves to a cell that stays schematic, and is remade if the off path changes.
     - the planted fault is remade on the new off path as ``trim_replica_dump_cascode_gate``, caught by ``trim_step_up`` at every corner (+3.3 to +4.0 LSB); it still patches ``trim.sch`` and moves to ``trim2`` once ``trim`` is drawn
   * - 53
     - The headroom repair was placed after calibration, but resizing moves C1, the nominal codes and the common-mode time constant.
     - serious
     - The headroom repair comes first, with the trim's isolating switches.
     - ``int1_headroom`` met before the calibration work, with the node devices unchanged, so the nominal codes moved by less than a code (``gmcrange``: INT1 65.5, 105.8, 72.0, 55.5, 36.9 at tt, ss_hot, ff_hot, ss_cold, ff_cold)
   * - 54
     - Logic power from the routed netlist and a nominal code from ``gmcrange`` cannot reach the ``dc`` bench, since benches share no results.
     - moderate
     - ``dc`` synthesises the logic itself, and prints final codes while ``gmcrange`` prints the nominal codes.
     - ``dc`` prints ``int1_code`` and ``int2_code`` (64 and 64 at tt) and ``gmcrange`` the nominal codes (65.5 and 77.0 at tt); the logic's power from Yosys and OpenSTA in ``dc`` is not built yet
   * - 55
     - The comparator's calibration bias, cut at its sources at ``cal_done`` with its gates on ``pb``, takes about 0.9 pC from ``pb``.
     - serious
     - No switched group hangs on ``pb``: the bias sits on a gate line of its own behind a transmission gate.
     - ``comp`` isolates the line before it is pulled up and its sources are cut. ``dc`` prints ``pb_step_mv``: 0.27 to 1.21 mV over the corners and samples against 12.9 mV at tt before (clean-clone CI run of 1dd8a1b). ``handover_error`` reads 0.43 to 1.07 LSB in the same run, so it stays pending (``switched groups on pc``)
   * - 56
     - The swing figure reads the trapezoidal rule's point-to-point ringing and stops the ``dc`` run at ff_cold.
     - serious
     - Branch figures from currents averaged by their trapezoidal integral over about 0.5 ns; a branch off gives a swing of at least 1.
     - ``tests/test_conversion.py`` (ringing on unequal steps, a branch truly off); the ``dc`` runs at ff_cold now end with every figure (swing 0.38 to 0.54 in the clean-clone CI run of 1dd8a1b)
   * - 57
     - ``pb`` is disturbed at t = 0 by the bridges and drifts through the search.
     - serious
     - The ``dc`` run starts from the logic's reset levels; the aids run from the reset; ``dc`` prints the moves of ``pb`` and ``pc``.
     - the wrapper's reset-high outputs pass an inverting bridge, and ``pb`` no longer steps at t = 0 (scratch deck of ``ctdsm_top`` at tt); ``pb_move_mv`` 0.36 to 2.93 mV and ``pc_move_mv`` 8.4 to 14.0 mV over the corners (clean-clone CI run of 1dd8a1b); ``pc`` stays open under ``switched groups on pc``
   * - 58
     - The planted trim fault stops the ``gmcrange`` search at four corners and patches ``trim.sch``, which is to be drawn.
     - moderate
     - The slip is remade on ``trim2`` with a figure at every corner.
     - ``trim2_dump_cascode_drain``, caught by ``trim2_step_up`` at every corner (14.5 to 19.3 LSB, ``gmcrange`` on a patched copy); the old fault stays in and stands pending
   * - 59
     - Start-up timers run out partway up a slow ramp, and a second reset returns about 40 pC to ``pb`` with no aid running.
     - serious
     - Aids run from the reset and let go by steering or isolation; ``startup`` runs three ramps and a second reset and prints DAC1's line less ``pb``.
     - ``startup`` with 1, 10 and 100 us ramps and a second reset: ``bias_startup`` met at tt, ss_cold and ff_cold, missed at ss_hot (2.003 us) and ff_hot (4.21 us), pending; ``dac1_line_hold`` -9.0 to +4.3 mV over the corners (clean-clone CI run of 1dd8a1b). The bench still holds the comparator's ``cal`` low, so its calibration line is not on ``pb`` in the second reset, which stands pending
   * - 60
     - The hand-over figure in LSB at the landed code passes or fails on where the search lands.
     - serious
     - Printed in percent of the branch and judged at the corner's nominal code.
     - ``dc`` prints ``handover_pct`` and ``handover_lsb`` at the nominal code, which it interpolates from its own trials at code 128 and at rounding (``int1_nominal_code_estimate`` 65.83 at tt against ``gmcrange``'s 65.5, clean-clone CI run of 1dd8a1b)
   * - 61
     - ``xmu`` has no baseline at ff_cold and adds loss to the lossless integrator.
     - moderate
     - Not used; trapezoidal means instead.
     - as finding 56; no bench sets ``xmu``
   * - 62
     - The rule of finding 55 misses gate lines switched onto a shared line, ``nb`` and ``nc``, and the bias boost's branch.
     - serious
     - Every shared line, every switched gate line; isolate or steer, never cut.
     - the bias boost's gates sit on isolated lines and its sinks are cut under their cascodes; the trims' steering cascodes still switch their gates onto ``pc`` (12 to 14 mV), so the sweep stands pending as ``switched groups on pc``
   * - 63
     - Figures stated beyond the conditions measured.
     - serious
     - Each states its start; failing crossing listed.
     - ``signoff/pending``: INT2's common-mode loop and ``bias_startup`` fail at ff, 85 C, 1.62 V; from a supply ramp INT1's search misses wider at ss_hot
