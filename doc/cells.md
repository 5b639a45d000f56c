# Leaf cells and their pins

Every leaf is an xschem schematic in `cells/xschem/`, netlisted by the Makefile into `build/xschem/CELL.spice`. The levels above them (`clkgen`, `ctdsm`, `ctdsm_top`) are written against the `.subckt` lines below, so a pin is never renamed or reordered without changing every user.

## Conventions

- A current "into" a pin flows from the driving block into that pin. An integrator output current is the net current that the output branch delivers into its load, so a positive `i_op - i_on` pushes more current into the load's positive pin.
- Digital controls swing from `vss` to `vdd` and come from kit cells. Each cell makes its own complements.
- Every current scales from `iref` (10 uA at every corner). At tt a `pfet_01v8_lvt` of W = 1 um and L = 4 um with its gate on `pb` and its drain held by a cascode on `pc` carries 1.0 uA, and an `nfet_01v8` of W = 1 um and L = 4 um on `nb` and `nc` carries 1.0 uA. Other sizes scale from these.
- I_P = 21.33 uA (DAC1 pulse), so I_FS = 0.75 I_P = 16 uA. The DAC unit is I_P/32 = 0.667 uA.

## int1 and int2

```
.subckt int1 vdd vss inp inn outp outn calp caln oa ob rp cm cmo cmi pb pc nb nc rst cal park
.subckt int2 vdd vss inp inn outp outn calp caln oa ob rp cm cmo cmi pb pc nb nc rst cal park
```

The lossless current-mode integrator: `i_op - i_on = gm/(sC) (i_ip - i_in)`, with C the capacitance per side. At the nominal trim INT1 has gm1 T/C1 = 1/4 and INT2 has gm2 T/C2 = 1/8.

| pin | dir | meaning |
|---|---|---|
| `inp`, `inn` | in | integrating nodes: input current, DAC outputs and the trim's `sa`, `sb` |
| `outp`, `outn` | out | output currents in conversion (INT1 into INT2's inputs, INT2 into the comparator's `inp`, `inn`) |
| `calp`, `caln` | out | output currents while `cal` is high, into the comparator's `calp`, `caln` |
| `oa`, `ob` | in | the trim's output-branch sources (I each) |
| `rp` | in | the trim's replica current (I/2) for the common-mode reference |
| `cm` | out | low-impedance node at the integrating nodes' common-mode voltage, which the DAC dump uses (takes a few uA either way) |
| `cmo`, `cmi` | out, in | CMFB amplifier output and the point where it acts, joined at the level above and broken by the Tian probe in the stability bench |
| `pb`, `pc`, `nb`, `nc` | in | bias lines from `bias` |
| `rst` | in | high: the capacitor is shorted and the state held at zero |
| `cal` | in | high: the outputs are steered to `calp`, `caln` |
| `park` | in | high: the outputs are steered into a dummy load inside the cell, held near the next stage's input voltage |

With `cal` and `park` both low the outputs go to `outp`, `outn`. `cal` and `park` are never high together.

| | INT1 | INT2 |
|---|---|---|
| branch current I at tt, nominal code | 38 uA | 13 uA |
| gm per signal device at tt | 0.27 mS | 77 uS |
| C per side (floating cap) | 42 pF (21 pF), the source's `csrc` included by the trim | 24 pF (12 pF) |

## trim and trim2

```
.subckt trim vdd vss pb pc sa sb oa ob rp b7 b6 b5 b4 b3 b2 b1 b0 half off
.subckt trim2 vdd vss pb pc sa sb oa ob rp b7 b6 b5 b4 b3 b2 b1 b0 half off
```

`trim` feeds INT1 (I_nom = 38 uA) and `trim2` feeds INT2 (I_nom = 13 uA). The branch current is I = (0.276 + 0.00876 code + 0.00438 half) I_nom, with `code` = b7..b0. `sa` and `sb` carry 2I each into the integrating nodes, `oa` and `ob` carry I each into the output branches, and `rp` carries I/2 into the replica.

| pin | dir | meaning |
|---|---|---|
| `sa`, `sb`, `oa`, `ob`, `rp` | out | trimmed PMOS source currents |
| `pb`, `pc` | in | fixed source gate line and cascode line from `bias` |
| `b7` to `b0` | in | code, MSB first; a unit whose bit is low is steered at its cascodes into a dump held near its load's voltage |
| `half` | in | high: the half-LSB rounding unit goes to the load |
| `off` | in | high: every unit not steered to the load is switched off at its cascodes (after calibration) |

## dac and dac2

```
.subckt dac vdd vss outp outn auxp auxn dmp ref pb pc nb nc up dn aux refen refsel
.subckt dac2 vdd vss outp outn dmp pb pc nb nc up dn
```

The complementary switched-current RZ DAC. A PMOS source and an NMOS sink of I_P each (32 units for `dac`, 13 units for `dac2`, so I_P2 = 8.67 uA).

| pin | dir | meaning |
|---|---|---|
| `outp`, `outn` | out | with `up` high, I_P is pushed into `outp` and I_P pulled from `outn`; with `dn` high, the reverse |
| `auxp`, `auxn` | out | the same pulse while `aux` is high, for INT2's calibration |
| `dmp` | in | dump node, joined to the fed integrator's `cm`; with `up` and `dn` both low (count 0) both output switches are off and both currents go here |
| `ref` | out | while `refen` is high the reference branch pushes 6 units (`refsel` high) or 3 units (`refsel` low) into the comparator's `ref`; otherwise it is steered into `dmp`, never switched off |
| `pb`, `pc`, `nb`, `nc` | in | bias lines |
| `up`, `dn`, `aux`, `refen`, `refsel` | in | controls; `up` and `dn` are never high together |

## comp

```
.subckt comp vdd vss inp inn calp caln ref pb nb latch cal store integ q qb
```

The current-mode latched comparator. Its inputs are held near the integrators' common-mode voltage.

| pin | dir | meaning |
|---|---|---|
| `inp`, `inn` | in | INT2's output currents in conversion |
| `calp`, `caln` | in | the output currents of the integrator under trim |
| `ref` | in | the calibration reference current from `dac` |
| `pb`, `nb` | in | bias lines |
| `latch` | in | rising edge: decide and hold; low: reset |
| `cal` | in | high: calibration mode |
| `store` | in | high (count 3): store the present `i_calp - i_caln` |
| `integ` | in | high (count 0): integrate `(i_calp - i_caln) - stored - 2 i_ref` |
| `q`, `qb` | out | rail-to-rail decision, valid while `latch` is high |

In conversion q is high when the current into `inp` exceeds the current into `inn`. In calibration q is high when the integrated difference is positive, that is, when gm/C is above nominal.

## bias

```
.subckt bias vdd vss iref pb pc nb nc
```

| pin | dir | meaning |
|---|---|---|
| `iref` | in | 10 uA from the bench, sunk into the cell |
| `pb`, `pc` | out | PMOS source gate line and cascode gate line |
| `nb`, `nc` | out | NMOS source gate line and cascode gate line |

## Notes for the levels above

The voltages and times below were read from schematic simulations of the block benches (`compcal`, `startup`) at tt.

- `comp` expects `refen` high through the whole search. It steers the reference itself, to `calp` around `store` and to `caln` otherwise, which gives the subtraction of 2 i_ref. If `refen` toggles in every window, only one i_ref is subtracted.
- The first two trials after `cal` rises only settle the comparator's current memories, so the two settle cycles must come before the search.
- `comp` holds `inp`, `inn` near 0.95 V and `calp`, `caln`, `ref` near 0.78 V. Its conversion input takes 8 uA per side, and its calibration biases are off while `cal` is low. Its `nb` pin is not used yet.
- DAC1 runs on filtered local copies of `pb` and of an NMOS line, precharged until a timer inside `dac` trips, about 8 to 13 us after `nb` comes up. With the 2 us `rst_n` hold the calibration therefore starts while the lines are still precharged. The step at the trip is tens of microvolts. A much slower supply ramp could trip the timer before the lines settle.
- The precharge switches and the NMOS pseudo-resistor in `dac` have their bodies on `pb` or on the local line, so the layout needs isolated p-wells (deep n-well) for them.
