# Design failure notes

Each note is a failure met while designing a block, with its cause and fix. Figures are from schematic simulations at the corner named.

## int1 and int2

- **Node devices in triode.** Cascodes biased from the replica voltage left the integrating-node devices with V_DS 0.21 V against V_DSAT 0.27 V at tt, so gm read 20% low. A separate cascode line (`vcn`) from a diode 2.2 times below node density now gives 0.38 V at tt and tracks V_ov with the code.
- **Output current mismatch.** Output devices sized like the node devices sank 1.1 I against the trim's `oa` current of I, because the nodes carry 1.1 I with the CMFB share. Each INT1 output pulled 3.6 uA from INT2. The output devices are now the node W/L divided by 1.1.
- **Wrong replica ratio in INT2.** A sense-to-reference ratio set by unequal narrow widths gave 1.25 instead of 1.1. The ratio now sits in the replica size, and the sense and reference devices are identical units.
- **Low CMFB loop gain.** A CMFB mirror with L = 1 um gave about 0.4 Mohm at `cmo` and a loop gain of 1.1. With L = 4 um the gain is 12 to 22 dB at 100 Hz over the corners.
- **Cascode-line mirror out of saturation.** The `vcn` mirror PMOS had -9 mV of margin at ss_hot with the highest code. A wider mirror with a lower V_DSAT fixed it.
- **No model above L = 20 um.** An nfet_01v8 of L = 24 um gave `could not find a valid modelname`, so the longest NMOS is 20 um.
- **C1 smaller than planned.** INT1's integrating-node devices (80/20) add about 27 pF of gate capacitance per side, so the floating MIM is about 7 pF (4 x 1.74 pF) instead of the planned 21 pF, to keep gm1 T/C1 at 1/4. The trim calibrates the total.
