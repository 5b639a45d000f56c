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

## trim and trim2

- **Code step kicked the cascode line.** A code step dumped the switched cascode gate lines' charge into `pc`, the branch current collapsed and the first step test read -109 LSB. Cascodes of W/L 1 per uA at L = 0.35 um (less gate charge) and a MOS decoupling capacitor on `pc` keep the bump near 30 mV, and the step error is now within 0.22 LSB.
- **Alternating ammeter currents.** Trapezoidal integration made the ammeter currents alternate by 2 uA every time step, which read as -1.0 LSB at tt. The benches set `.option method=gear` as a netlist line, because the same option in the `.control` block was not taken.
- **Narrow units ran hot.** Source units narrower than the reference carried about 5% more current per W/L, which skewed `oa` and `rp` against `sa`. The generator now characterises each geometry and corrects its width, and the branch currents land within 0.5% of plan.
- **No lvt model at L = 0.15 um.** `pfet_01v8_lvt` has no model at the minimum length, so the logic pull-ups are `pfet_01v8`.
- **Noise plots renumbered.** ngspice numbers noise plots across a run (noise2, noise3), so a fixed plot name failed. The noise bench runs the analysis twice, selects the plot with `setplot previous`, and reads only the `onoise_total` lines.
- **Trim span short.** The node devices' gm grew as I^0.48 because mobility falls at high V_ov, so gm/C covered only 2.3 of the 2.385 that the range of 0.65 to 1.55 needs. The nodes now run at I less a fixed offset (about 3 uA in INT1, taken off the replica and both output branches by cascoded sinks), with the CMFB acting through NMOS sinks, and the span is 2.6 to 2.87 at every corner.
- **Output imbalance from the offset.** With the offset the nodes ran at about 0.97 I, so each output leaked up to 2 uA of common-mode current into the next stage. A replica 1.5% (INT1) and 3% (INT2) smaller balances them within 0.3 uA over codes 16 to 239.
- **CMFB sink noise.** A 12/20 sink at 5 uA added 0.5 nA of INT1's input noise. A 5/20 sink at a higher V_ov cuts its gm.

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
