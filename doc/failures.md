# Design failure notes

Each note is a failure met while designing a block, with its cause and fix. Every figure is from a schematic simulation at the corner named: a `signoff sim` run of the bench named, or a short deck of the block alone while it was designed.

## int1 and int2

- **Node devices in triode.** Cascodes biased from the replica voltage left the integrating-node devices with V_DS 0.21 V against V_DSAT 0.27 V at tt, so gm read 20% low. A separate cascode line (`vcn`) from a diode 2.2 times below node density now gives 0.38 V at tt and tracks V_ov with the code.
- **Output current mismatch.** Output devices sized like the node devices sank 1.1 I against the trim's `oa` current of I, because the nodes carry 1.1 I with the CMFB share. Each INT1 output pulled 3.6 uA from INT2. The output devices are now the node W/L divided by 1.1.
- **Wrong replica ratio in INT2.** A sense-to-reference ratio set by unequal narrow widths gave 1.25 instead of 1.1. The ratio now sits in the replica size, and the sense and reference devices are identical units.
- **Low CMFB loop gain.** A CMFB mirror with L = 1 um gave about 0.4 Mohm at `cmo` and a loop gain of 1.1. With L = 4 um the gain is 12 to 22 dB at 100 Hz over the corners.
- **Cascode-line mirror out of saturation.** The `vcn` mirror PMOS had -9 mV of margin at ss_hot with the highest code. A wider mirror with a lower V_DSAT fixed it.
- **No model above L = 20 um.** An nfet_01v8 of L = 24 um gave `could not find a valid modelname`, so the longest NMOS is 20 um.
- **C1 smaller than planned.** INT1's integrating-node devices (80/20 in the first cut, 104/20 now) add most of the capacitance per side, so the floating MIM is 4 x 1.44 pF instead of the planned 21 pF, to keep gm1 T/C1 at 1/4. The trim calibrates the total.
- **INT2's common-mode loop out of range at the fast, hot, low-supply crossing (not fixed).** At ff, 85 C, 1.62 V with res and cap low, the `stability` deck at its code 128, the reset code and first trial of every search, finds no gain in INT2's common-mode loop and no unity crossing: the CMFB output is pushed so low that its sinks barely conduct. INT1's loop keeps its margin there, and at the trimmed code INT2's loop has gain again, so the whole circuit still calibrates and meets the DC test at that crossing (scratch runs). The loop must also hold at code 128; `int2_cmfb_phase_margin` at that crossing stands in `signoff/pending` under `crossings run`.

## trim and trim2

- **Code step kicked the cascode line.** A code step dumped the switched cascode gate lines' charge into `pc`, the branch current collapsed and the first step test read -109 LSB. Cascodes of W/L 1 per uA at L = 0.35 um (less gate charge) and a MOS decoupling capacitor on `pc` keep the bump near 30 mV, and the step error is now within 0.22 LSB.
- **Alternating ammeter currents.** Trapezoidal integration made the ammeter currents alternate by 2 uA every time step, which read as -1.0 LSB at tt. The benches set `.option method=gear` as a netlist line, because the same option in the `.control` block was not taken.
- **Narrow units ran hot.** Source units narrower than the reference carried about 5% more current per W/L, which skewed `oa` and `rp` against `sa`. The generator now characterises each geometry and corrects its width, and the branch currents land within 0.5% of plan.
- **No lvt model at L = 0.15 um.** `pfet_01v8_lvt` has no model at the minimum length, so the logic pull-ups are `pfet_01v8`.
- **Noise plots renumbered.** ngspice numbers noise plots across a run (noise2, noise3), so a fixed plot name failed. The noise bench runs the analysis twice, selects the plot with `setplot previous`, and reads only the `onoise_total` lines.
- **Trim span short.** The node devices' gm grew as I^0.48 because mobility falls at high V_ov, so gm/C covered only 2.3 of the 2.385 that the range of 0.65 to 1.55 needs. The nodes now run at I less a fixed offset (about 3 uA in INT1, taken off the replica and both output branches by cascoded sinks), with the CMFB acting through NMOS sinks, and the span is 2.6 to 2.87 at every corner.
- **Output imbalance from the offset.** With the offset the nodes ran at about 0.97 I, so each output leaked up to 2 uA of common-mode current into the next stage. A replica 1.5% (INT1) and 3% (INT2) smaller balances them within 0.3 uA over codes 16 to 239.
- **CMFB sink noise.** A 12/20 sink at 5 uA added 0.5 nA of INT1's input noise. A 5/20 sink at a higher V_ov cuts its gm.
- **Long cascodes sat high.** For INT1's source headroom the trim cascodes moved to W/L 2 per uA. Cascodes at the least width with a longer L but the same W/L had a V_SG up to 100 mV higher and left -22 mV at ss_cold, so each narrow cascode's L is now chosen by its V_SG, from a characterisation of the kit device.
- **Narrow cascodes ran short.** Cascodes of W 0.47 to 1.9 um at L = 0.35 um kept only 42 to 45 mV at ss_hot. L = 0.38 um fixed them, and in the replica branch L = 0.365 or 0.35 um shares its small headroom between source and cascode.
- **Code step after the cascode resize.** Twice the cascode gate charge took `trim_step_up` to -0.510 LSB at ss_cold. Twice the `pc` decoupling (100/10) brought it back to -0.291 LSB.
- **Bit lines rode up with the supply.** Standard-Vt transmission gates of 0.42 to 1 um between `pb` and the bit lines let the lines follow the supply ramp and then empty into `pb`, so the bias settled in 6.35 us at tt and 11.05 us at ss_cold. Low-Vt NMOS sides sized with each line's gate load fixed it (`bitline_settle_us` 0.55 us at ss_cold).
- **Oversized gates kicked INT2.** Transmission gates of 4, 2 and 1 um in trim2 gave INT2 a -0.51 LSB step when `off` rose. trim2's gates are now 0.8 um at most.
- **Decoupling note.** The `pc` decoupling device was noted as 20.5 pF, but the model gives 3.6 pF for 50/10 at tt. The notes now give 7.2 pF (trim) and 3.6 pF (trim2).
- **Planted fault that crashed the bench.** The first fault on the new off path (bit 7's pull-up on `off` instead of `offn`) fought the transmission gate at every code with bit 7 low, shifted `pb`, and made `gmcrange` stop in its code search at tt and ss_cold, which is no catch. The fault now moves the replica's bit-7 dump cascode gate to `gl7`, which acts only at the code step and is caught at every corner.

## bias, dac, dac2 and comp

- **Dump net named `gnd`.** ngspice takes `gnd` as ground, so the DAC dump switches never conducted and the charge ratio read 1.25. The net is now `gdump`.
- **Scaled DAC units.** Devices of another W or L than the W = 1, L = 4 unit gave current ratios 5 to 20% off nominal because of model binning, and the error moved with the corner. The sources are whole units plus a series stack for the fraction (21 + 1/3 units for DAC1, 8 + 2/3 for DAC2).
- **No lvt model below L = 0.35 um.** The DAC switches use L = 0.35 um.
- **RZ imbalance read -0.12% at ss_hot.** The switch nodes share a state-dependent charge with the output, so the bench now pairs each up pulse with a dn pulse over the same range of states.
- **NMOS switches off at mid-rail.** Near 0.8 V an NMOS-only switch is about 300 kohm at ss_cold, so the comparator's clamp, store and reference switches are low-Vt.
- **Calibration nodes ran to the rails.** They floated through the whole latch window. They now float only from `integ` until about 1.5 ns after `latch` rises.
- **Reference step at the window start.** Moving the reference with the window left 20 mV at the start of integration. The reference now moves only around `store`, and 4 uA on `caln` balances the two stored currents.
- **Idle calibration pair upset conversion.** The idle `calp`, `caln` pair coupled into the latch nodes and gave a wrong decision, so both are pulled to vdd while `cal` is low.
- **Late reference at ss_hot.** The `calp` side of the memory had not settled, so the reference now reaches `calp` as soon as `store` rises.
- **nc waited for pb.** The NMOS cascode line followed the heavily loaded pb line at start-up, so it is fed from a lightly loaded local copy.
- **Per-pulse sag read as leak.** INT1's state dropped about 0.09 mV after every DAC pulse whatever its size, and the DAC pulse bench read this as 0.36 to 0.56% of leak per count 0. The 20/0.5 cascodes left a slow source node under each node device, so the node devices' gate current had a real part and the node pair acted as C with about 11 ohm in series. Cascodes of 80/0.5 (replica 40/0.5) cut the figure to 0.06 to 0.13%.
- **Boost diodes on their own node.** The start-up boost diodes of `bias` were first drawn on a node of their own instead of on `pb` and `pc`, so they did nothing. They now join the lines through switches.
- **Crossover current on the timer ramp.** Minimum-size inverters on the slow start-up timer ramp drew 21 uA of crossover current, which the start-up bench counted as DAC current. They are now pairs of 0.42/16 devices in series.
- **Weak precharge switch.** An NMOS precharge switch driven directly by the timer ramp left DAC1's filtered line 15 mV above `pb`. The DAC now drives it from a full-swing power-on signal.
- **Boost release kicked the NMOS lines.** Switching the boost off at once kicked `nc` and `nb` by about 0.13 V at tt, so the boost switches now follow the timer ramp down.
- **Timers tripped together.** Identical timers in `bias` and `dac` released together, and the DAC froze a disturbed line (DAC1 at 9 to 28 uA instead of 21.3 uA). The DAC's timer now has eight units in series and trips later.
- **NaN operating point.** A 0.42/20 nfet_01v8 gave a NaN operating point at ss_hot, so the inverters use L = 16 um. A 40/40 MOS capacitor has no model bin either, since L stops at 20 um.
- **Stacked units run short.** Stacks of three W = 1, L = 4 units carry 0.88 to 0.95 of a third of a unit, varying with the corner, which put DAC1's gain at 0.923. Stacks are used only where a matched stack sets their gate, and the PMOS sources are whole units.
- **Second reset kicked `nb`.** The boost's isolated sink gates (about 10 pF at 300 units) were pulled to 0 V at the let-go, and when a second reset joined them to `nb` again, which carries about 2 pF and is driven by the 10 uA reference alone, `nb` fell to 0.34 V and the bias started again (5.0 us at tt, `startup`). The sinks are now cut under their cascodes instead, so `nbg` stays near `nb` while isolated.
- **Let-go kicked `nc`.** Fast reset-inverter edges coupled about 15 mV into the light `nc` line at ff_cold, and the NMOS unit current fell 2.5% for nanoseconds. The reset inverters are now L = 8 um, so the boost's gates move slowly.
- **Bias lines behind series resistance.** After the second reset `pb` settled with about 0.5 us at tt, because each trim bit line and the boost's gate line settle through the resistance of their transmission gates (about 640 ohm against about 330 pF for the boost, and narrow gates at the 0.74 V `pb` of ss_hot), not through the boost's gm. The bit lines' off gates are now wider in proportion to their line loads and the boost gate on `pb` went from 30 to 90 um, so the second reset settles in 1.58 us at tt and 2.00 us at ss_hot against 3.10 and 6.99 before (`startup`).
- **Boost level differs from the diode's (not fixed).** With the wider boost gate `pb` in reset sits 2.2 mV above the diode's own level at ss_hot and 7.5 mV below it at ff_hot (10 us ramp), which the narrow gate had partly hidden, so `pb` relaxes over microseconds after the let-go and `bias_startup` reads 4.19 us at ff_hot. Three sizings of the `pc` boost, a low-Vt start-up device, matched sink cascodes and two other gate widths were tried in scratch copies of the `startup` deck and each left ss_hot or ff_hot over 2 us (2.00 to 6.08 us). The cause of the offset is not isolated yet.
- **Wrong conversion decision at ff_hot (not fixed).** Once `pb` stopped dipping as `cal` falls, `compcal` at ff_hot decided its small conversion inputs the wrong way and gave no figure (clean-clone CI run of 1dd8a1b). Two causes were found in scratch copies of the bench: in conversion the clamp held `calp` and `caln` near 1.45 V, so the idle calibration pair was half on, and the input devices' drain kick outweighed a 1 mV input. The old comparator does the same at ff_hot with `pb` held steady by 2 nF, so the dip had hidden it. A repair (clamp and memory cascodes off in conversion, two 1.5 x 1.5 um MIM capacitors against the kick) met `compcal` at tt, ss_cold and ff_hot in block runs, but it has not been through the `dc` runs and is not in the cell yet.
- **DAC gains low at ff_hot (not diagnosed).** Since the bias boost and DAC1's precharge moved onto `rst_n`, `dacpulse` reads DAC1's gain 0.971 and DAC2's 0.984 at ff_hot, with every other corner within 1% (clean-clone CI run of 1dd8a1b). DAC2 did not change, so the bias lines at ff_hot are the first suspect.
- **Larger boost started later.** A 450- or 600-unit boost made the 1 us ramp slower (3.6 and 7.9 us at tt), because its sink gates on `nb` are charged by the reference's 10 uA alone and `nc` waits for `nb` through `MSTART`.
- **Bias start-up at the fast, hot, low-supply crossing (not fixed).** At ff, 85 C, 1.62 V the current of a `pb` unit under a `pc` cascode settles well after the 2 us limit, after a 1 us and a 100 us supply ramp alike, with `rst_n` released 2 us after the supply is in range and the whole core on the lines (scratch run). The cause is the one listed for ff_hot: the boost holds `pb` off the diode's own level, and `pb` relaxes after the let-go. `startup` runs only the five corners, so it did not show this; it stands in `signoff/pending` under `crossings run`.

## clkgen, ctdsm and ctdsm_top

- **Input on while the loop was open.** A core bench that drove the +0.25 FS input from t = 0 saturated both integrators in the operating point (INT1's nodes at 0.83 and 0.23 V). The input now starts at the reset release, as the ports table asks of the source.
- **Parameter text in a source expression.** `{2 * weight}` inside a B-source is substituted as text, so `x/{2*weight}` became `x/2*32` and the core bench set wrong code bits. It reads `(2 * {weight})` now.
- **Forced time step.** A maximum step of 100 ps through the 2 us reset hold cost 252 s of CPU for 0.3 us of conversion. The benches set no maximum step and start the clock a few cycles before the reset release.
- **Device bypass.** `.option bypass=1` gave a wrong operating state in the core bench (53 uA of quiescent current instead of 32, a mean of 0.02), so it is not used.
- **34-bit d_cosim port.** An output port of 34 bits hung ngspice at the first time step, because the Icarus link carries one 32-bit word per port. The logic's wrapper has two output ports (18 and 16 bits).
- **Icarus elaboration.** Icarus refused an enum chosen through `?:` and warned on a constant bit select inside `always_comb`. Both are written as plain statements.
- **Reset never applied in the unit bench.** A `rst_n` declared with the value 0 gives no falling edge at time 0, so the logic was never reset. The bench now drives it low in an `initial` block.
- **XSPICE time-step tolerance.** With a d_cosim instance in the circuit XSPICE sets trtol to 1 for every device, which doubled the time points of the `cal` bench and ran it into its time-out. The whole-circuit benches set `xtrtol=7`, the default that the block benches run with. A whole `cal` run at tt gave gm/C figures within 0.07% of the trtol = 1 run.
- **Parameter in a control-block `tran` line.** A `{param}` there is not evaluated, so ngspice reported an invalid TSTOP. The stop time is written as a number.
- **Pulse found at half its peak.** DAC1's edges ring for about 4 ns with spikes near 88 uA on a 42.7 uA differential pulse, so a half-peak threshold found false pulses and read c = 0.09. Pulses are now found at a fixed share of I_P and must last at least one count.
- **Swing from the output ammeters alone.** INT1's output ammeters idle near zero because each carries source less sink, so the swing divided by their sum failed. The branch-source ammeters (`vb1p`, `vb1n`, `vb2p`, `vb2n`) give the denominator.
- **Samples on a clock edge.** A sample in the middle of count 0 falls on the falling edge of `clk4x`, where the ammeters glitch. Samples are taken 0.7 of a count in.
- **Kit flops cost the run.** The nine kit flops and their gates were 432 of 1389 MOSFETs, and every transistor is evaluated at every Newton iteration. `clkgen` is now a transistor leaf of 149 MOSFETs with dynamic master-slave flops, and the kit buffers on the bridges gave way to the cells' own input inverters, so a whole `dc` run has 1068 MOSFETs and takes 781 CPU seconds at tt.
- **Reset released in the high clock phase.** A dynamic flop whose slave alone was forced by the reset lost its state when the release fell in the high phase. Every master now holds the reset value while `rst_n` is low.
- **Swing at ff_cold with the new clock edges.** With fixed codes the `core` bench's swing at ff_cold rose from 0.48 with the kit clkgen to 0.80 with the leaf (INT2), while the edges moved by about 0.2 ns. The cause is not found yet, and `dc_swing` stays open.
- **Maximum step.** A 10 ns maximum step gave the same final codes (32 and 64), `cal_cycles` and power as 0.5 ns in a whole `dc` run at tt, with the mean one count away and 12% less CPU time.
- **Looser tolerances to cut the `dc` run (not used).** The clean-clone CI run of a5f4a02 took 132 minutes on this machine, with each `dc` run at 2300 to 2580 CPU seconds. Four `dc` runs at tt started together (scratch worktrees, schematic) gave: unchanged, 2600 CPU s, INT2 at code 80 and `handover_lsb` 0.70; `reltol=0.002`, 2185 s; `xtrtol=14`, 2215 s; both, 1816 s. Each looser setting moved INT2's final code (77 with either alone, 63 with both) and with it `handover_lsb` (0.44 with either alone), and with both a branch went off (swing 1.6). INT2's last decisions thus lie within the solver's error of the comparator's threshold, so the solver settings stay as they are and the run time stays open in `signoff/pending`.
- **Logic not found from a capitalised clone.** ngspice lowers the case of d_cosim's `sim_args`, so in a clean clone under a folder named with capitals the `dc` run found no logic, never calibrated and stopped with "waveform never rises through 0.9". The deck now names the logic's file relative to the run folder, whose names are lower case.
- **Where a `dc` run's time goes (not fixed).** A scratch copy of the tt deck (schematic) run to 0.8 us after the release took about 48 time points per `clk4x` period and 4.6 Newton iterations per point, with 76% of its time in device evaluation, 11% in factoring and 5956 equations for 1071 MOSFETs. During the search about three quarters of the points fall within 1 ns after a clock edge. Run side by side against the unchanged deck, none of these cut it: the logic's clock and count inputs gated after `cal_done` (as many points), 15 fF on `cnt0`, `cnt1` and `dec`, `xmu=0.45`, `itl4` of 20 or 40 (the same iterations), a 1 ns source ramp through a kit clock buffer, a 500 ohm clock source, `ngbehavior=hsa` (24% less memory, the same time) and huge pages for ngspice's heap (4%; 8% in a later paired trial with the same iterations, so the command benches now use them). `bypass=1` saved 21% but moved operating-point nodes by up to 1.5 V. Eight such runs started together took 1.3 to 2 times as long each as one alone.
- **Reference vector lost between analyses.** In `compcal` a vector made with `let` after the first `tran` was gone once the second `tran` opened a new plot, so the measured reference is echoed before `alterparam` and `reset`.
- **Hand-over figure from the wrong instant.** The branch currents change two periods before `cal_done`, when `off` rises, so the hand-over figure is referred to the period before `off` rises, not to `cal_done`.
- **Bridges stepped at t = 0.** In the operating point d_cosim holds every output at 0, not at the bridges' `out_undef`, and applies the logic's reset only after t = 0, so the outputs that reset high rose at t = 0 and kicked `pb` by 12.4 mV and `pc` by 5.0 mV (a scratch deck of `ctdsm_top` at tt with `rst_n` low). Setting `out_undef` to the reset levels changed nothing. Those nine outputs now leave the d_cosim wrapper inverted and pass a bridge of inverted levels, and `pb` no longer moves at t = 0 (under 1e-9 mV in the same deck).
- **Swing read on a ringing point.** The swing figure took the peak over raw time points, and at ff_cold the trapezoidal rule made INT2's branch ammeters read -1.2 and +15 uA on alternate points around a true 7 uA after `cal_done`, so the `dc` run stopped with "branch source current is not positive". At tt the same reading set the swing at 0.48 on one 55 ps point at a clock edge. The branch figures now read 0.5 ns means from the trapezoidal integral, a branch truly off gives a swing of at least 1, and the `dc` runs end at tt and ff_cold with swings of 0.39 and 0.49.
- **Hand-over figure counted at the landed code.** An LSB is 1.58% of INT1's branch at code 32 and 1.03% at code 66, so the figure passed or failed on where the unfinished search landed. It is now printed in percent of the branch as well, and in LSB at the nominal code, which the `dc` run interpolates from its own trial at code 128 and its rounding trial. The square law from code 128 alone was tried first and dropped, because it fell 9 to 11 codes low at ff_cold, where the devices are in moderate inversion.

## Calibration in the whole circuit

- **Decisions after large code steps (not fixed).** In the first cut's `cal` bench at tt the INT1 search ended at code 32 and INT2's at 64, where the `gmcrange` bench puts nominal gm/C near 66 and 77, so gm/C is 34% and 21% low after calibration. A scratch deck of `ctdsm` that ran trials at fixed codes showed the cause. A code step moves the trim currents within a count, but the integrating nodes' common mode follows with a time constant of 41 to 53 ns (about 27 pF of node gate capacitance against 0.54 mS). The first trial after a step of 16 codes or more then runs on an unsettled integrator. Its output common-mode current drifts by 5 to 25 uA between `store` and `integ`, which overloads the comparator's current memories (their gates cut off, `calp` and `caln` rise to 1.5 V and the reference branch loses 1.1 uA of its 4 uA), and the decision reads "above". Repeated trials at one code decide correctly. The fix belongs in the leaves: a calibration input in `comp` that rejects a common-mode step of about 25 uA between store and integration (and a `compcal` case with such a step), and a way for the integrators' node common mode to follow a code step. Giving the nodes four to five time constants per trial would need about 100 cycles against the 48 allowed. With the transistor `clkgen` and the resized trims the `dc` run ends at codes 64 and 64 at tt (gm/C -0.1% and -9.6%) and at 32 and 64 at ff_hot (-23.7% and -6.8%), so the searches still land on the wrong side of a large step.
- **Decisions after large code steps (partly fixed).** The searches now interleave, INT1's trial k, then INT2's, so each new code has about 2.75 periods (107 ns) to settle before its store ends, where the sequential order left it about one count. With the interleaved logic the `dc` run at tt ends at codes 64 and 77 (gm/C -0.14% and -2.4%) against 64 and 64 (-0.1% and -9.6%) before, with `cal_cycles` still 43.33. INT1's trial at code 64 still decides "above" against a nominal code near 65.5, and the parking clamps, common-mode boosts and balanced comparator input are not built yet.
- **Comparator bias took charge from `pb` at `cal_done`.** Its calibration bias (about 850 um^2 of PMOS gate on `pb`) was cut at its sources when `cal` fell, and `pb` fell 12.7 mV. The bias now sits on a gate line of its own behind a transmission gate, which is opened before the line is pulled to vdd and the sources are cut. The largest move of `pb` over the first eight conversion periods fell from 12.9 to 0.42 mV at tt, and the hand-over from 3.93 to 0.61 LSB at the nominal code (`dc`, tt, sequential search). What remains is mostly INT2's, while `pc` still moves 12 to 14 mV during the search from the trims' steering cascodes.
- **Reset residue (not fixed).** INT1's differential reset settles with a time constant of about 5.5 ns, because the reset switch was sized for C1 alone and the node gate capacitance is about 2.3 times C1. The stored current is then 0.25 to 0.4 uA above the zero state, 3 to 5% of the 8 uA step, and held codes decide 3 to 8% high. A reset switch about three times wider would bring the time constant near 2 ns.
- **Hand-over step (partly fixed).** Switching the dumped trim units off at their cascodes moved `pb` by 42 mV, cut INT1's branch current from 41.6 to 33.6 uA and turned INT2's output branch off at ff_hot. Each bit's source gate line is now isolated from `pb` by a transmission gate before it is pulled to vdd, `pb` moves 0.22 mV, and the `dc` run at ff_hot passes the hand-over. The branch currents still rise by about 3.4% once the loop closes and settle over several microseconds to about 0.6% above their calibration values (3.55 LSB at tt, 4.39 LSB at ff_hot against 0.5), because `pb` dips by about 10 mV as the loop closes and recovers over microseconds (a scratch copy of the `dc` deck at tt with the bias lines saved). What takes the charge from `pb` there, the integrators' release or DAC2's first pulses on the shared line, is not found yet.
- **Branch off as the loop closes at ff_cold.** In the clean-clone CI run the dc runs at ff_cold (nominal and sample 2) stopped at `cal_done`, where INT1's output-branch source current fell from 20.4 to 12.0 uA and INT2's from 7.4 to -1.2 uA for an instant. This is the same dip of `pb` as the loop closes, deepest where the trimmed bias is least, and it is not fixed yet.
- **Planted fault stopped the bench.** On the `gmcrange` bench as it now stands, the patched copy of `trim_replica_dump_cascode_gate` stops in the code search at four corners ("gm/C does not rise with code"), so the fault is not caught there. It stands in `signoff/pending` until it is remade.
- **Search result moves with the start-up history (not fixed).** The `dc` bench starts from an operating point with the supply steady, and its gm/C figures hold only for that start. In a scratch run of `ctdsm_top` from a 1 us supply ramp, with `rst_n` held low for the minimum 2 us and released asynchronously, the 10 uA reference and the input through 1 Mohm and `csrc` per side, INT1's search ended at the same code at tt, ss_cold, ff_hot and ss_hot, further off at ss_cold, and at ss_hot far from where the same run ends when started from the operating point. The bias lines' history after the boost lets go moves the decisions. The gm/C rows in `signoff/pending` say so.
