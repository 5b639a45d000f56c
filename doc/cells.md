# Leaf cells and their pins

Every leaf is an xschem schematic in `cells/xschem/`, netlisted by the Makefile into `build/xschem/CELL.spice`. The levels above them (`ctdsm`, `ctdsm_top`) are written against the `.subckt` lines below, so a pin is never renamed or reordered without changing every user.

## Conventions

- A current "into" a pin flows from the driving block into that pin. An integrator output current is the net current that the output branch delivers into its load, so a positive `i_op - i_on` pushes more current into the load's positive pin.
- Digital controls swing from `vss` to `vdd`. Each control pin drives one CMOS input inverter of its cell, because the logic's d_cosim bridges drive the pins directly, and each cell makes its own complements and switch drives from there.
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
| `off` | in | high (after calibration): each bit whose input is low has its own source gate line isolated from `pb` by a transmission gate and pulled to vdd, so its units stop without taking charge from `pb` |

## dac and dac2

```
.subckt dac vdd vss outp outn auxp auxn dmp ref pb pc nb nc up dn aux refen refsel rst_n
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
| `rst_n` | in | top-level reset (`dac` only); low: the filtered `pb` copy and NMOS line are precharged from `pb` and the local line |

DAC1 runs on filtered local copies of `pb` (`pbf`) and of an NMOS line (`nlf`), each behind a pseudo-resistor whose corner is far below 10 Hz. While `rst_n` is low both are joined to their sources by precharge switches, so at the release they hold the settled lines. The lines are not refreshed until the next reset.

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
.subckt bias vdd vss iref pb pc nb nc rst_n
```

| pin | dir | meaning |
|---|---|---|
| `iref` | in | 10 uA from the bench, sunk into the cell |
| `pb`, `pc` | out | PMOS source gate line and cascode gate line |
| `nb`, `nc` | out | NMOS source gate line and cascode gate line |
| `rst_n` | in | top-level reset; low: the start-up boost runs |

The `pb` line carries about 330 pF (mostly the trims' bit lines; tt, from an AC run at the operating point) and its 20-unit diode settles it with about 3.4 us (a scratch copy of the `dc` deck at tt), so a boost runs while `rst_n` is low. It is a 300-unit PMOS diode with a matched 300-unit sink at the same current density, plus a 20 uA diode and sink on `pc`. Its gates sit on lines of their own, joined to `pb`, `pc`, `nb` and `nc` by transmission gates in reset. At the release the gates open first, and only then are the sinks cut under their cascodes, so the channel charge of the cut devices stays on the isolated lines. The boost's level of `pb` is not exactly the diode's own: in the `startup` bench it sits 2.2 mV above it at ss_hot and 7.5 mV below it at ff_hot on the 10 us ramp, so `pb` relaxes over microseconds after the let-go there. In reset the boost draws about 320 uA more.

At a second reset the isolated lines reconnect near their old levels, and the boost carries `pb` back after the trims' bit lines reconnect.

## Notes for the levels above

The voltages and times below were read from schematic simulations of the block benches (`compcal`, `startup`) at tt.

- `comp` expects `refen` high through the whole search. It steers the reference itself, to `calp` around `store` and to `caln` otherwise, which gives the subtraction of 2 i_ref. If `refen` toggles in every window, only one i_ref is subtracted.
- The first two trials after `cal` rises only settle the comparator's current memories, so the two settle cycles must come before the search.
- `comp` holds `inp`, `inn` near 0.95 V and `calp`, `caln`, `ref` near 0.78 V. Its conversion input takes 8 uA per side, and its calibration biases are off while `cal` is low. Its `nb` pin is not used yet.
- `bias` and `dac` take the top-level `rst_n` directly. Block benches that run from the operating point tie it to `vdd`, so the boost and the precharge are off.
- The precharge switches and the NMOS pseudo-resistor in `dac` have their bodies on `pb` or on the local line, so the layout needs isolated p-wells (deep n-well) for them.

## Levels above the leaves

`clkgen` is a transistor leaf in `cells/xschem/`, `ctdsm` and `ctdsm_top` are hand-written SPICE in `cells/spice/`, and `ctdsm_cal` is SystemVerilog in `rtl/`. Their pins are fixed here in the same way.

```
.subckt clkgen vdd vss clk4x rst_n q cal pulse store_en integ_en latch d1up d1dn d2up d2dn store integ cnt0 cnt1 dec dout
.subckt ctdsm vdd vss iref clk4x rst_n inp inn dout cnt0 cnt1 dec cal pulse store_en integ_en rst1 cal1 park1 rst2 cal2 park2 aux refen refsel off
+ t1b7 t1b6 t1b5 t1b4 t1b3 t1b2 t1b1 t1b0 t1h t2b7 t2b6 t2b5 t2b4 t2b3 t2b2 t2b1 t2b0 t2h
.subckt ctdsm_top vdd vss iref clk4x rst_n inp inn dout cal_done cal_err
```

`clkgen` is built of 149 transistors: a two-bit Johnson counter and seven dynamic master-slave flops, each forced to its reset state in the master while `rst_n` is low, so the release may fall in either clock phase. It divides `clk4x` by four into the phase count (`cnt1`, `cnt0`, count 0 starting at the sampling edge). Each DAC window flop drives its DAC through one inverter, and its master reloads in count 1 the value it took at the count-1 edge, so `q` and `pulse` must hold from the count-1 edge to the count-2 edge (the comparator holds its decision through count 1, and the logic changes `pulse` only at count-2 edges).

| pin | dir | meaning |
|---|---|---|
| `clk4x` | in | 102.4 MHz master clock |
| `rst_n` | in | low: count 0, DAC switches in the dump, latch low |
| `q` | in | comparator decision |
| `cal` | in | high: calibration timing |
| `pulse` | in | calibration: DAC1 `up` in counts 1 to 3 of the next period |
| `store_en`, `integ_en` | in | calibration: `store` in count 3 and `integ` in count 0 that follow |
| `latch` | out | conversion: high in counts 0 and 1; calibration: high in counts 1 and 2 |
| `d1up`, `d1dn`, `d2up`, `d2dn` | out | DAC drives, each high for counts 1 to 3 at most and low in count 0; a positive decision drives `dn` |
| `store`, `integ` | out | comparator strobes |
| `cnt0`, `cnt1`, `dec` | out | buffered count and decision for the logic |
| `dout` | out | bitstream, retimed to the sampling edge |

`ctdsm` is the core: every leaf, `clkgen` and estimated wire loads. Its control pins come straight from the d_cosim bridges of `ctdsm_top` and drive each receiving cell's own input inverter. `cal_done` and `cal_err` leave `ctdsm_top` through an inverting bridge and one kit `inv_1` each, the fewest devices that drive a pin.

| pin | meaning |
|---|---|
| `cal` | comparator and `clkgen` in calibration |
| `rst1`, `cal1`, `park1` | INT1's `rst`, `cal`, `park` |
| `rst2`, `cal2`, `park2` | INT2's `rst`, `cal`, `park` |
| `aux`, `refen`, `refsel` | DAC1's controls |
| `off` | both trims' `off` |
| `t1b7` to `t1b0`, `t1h` | INT1's trim code and half unit |
| `t2b7` to `t2b0`, `t2h` | INT2's trim code and half unit |

Named 0 V ammeters inside `ctdsm` measure the branch currents, each positive for current flowing from the first node into the second.

| ammeter | from | into |
|---|---|---|
| `vo1p`, `vo1n` | INT1 `outp`, `outn` | INT2 `inp`, `inn` |
| `vo2p`, `vo2n` | INT2 `outp`, `outn` | comparator `inp`, `inn` |
| `vc1p`, `vc1n` | INT1 `calp`, `caln` | comparator `calp`, `caln` |
| `vc2p`, `vc2n` | INT2 `calp`, `caln` | comparator `calp`, `caln` |
| `vd1p`, `vd1n` | DAC1 `outp`, `outn` | INT1 `inp`, `inn` |
| `vd1ap`, `vd1an` | DAC1 `auxp`, `auxn` | INT2 `inp`, `inn` |
| `vd2p`, `vd2n` | DAC2 `outp`, `outn` | INT2 `inp`, `inn` |
| `vb1p`, `vb1n` | `trim` `oa`, `ob` | INT1 `oa`, `ob` |
| `vb2p`, `vb2n` | `trim2` `oa`, `ob` | INT2 `oa`, `ob` |

The output ammeters carry the output branch's source current less its sink current, so the swing of an integrator is `|i_op - i_on|` over the sum of its two output-branch source currents (`vb1p` plus `vb1n` for INT1).

In a bench that places `ctdsm_top` as `xtop`, INT1's positive output current reads `i(v.xtop.xcore.vo1p)`.

`ctdsm_cal` has these ports, in this order.

| port | dir | meaning |
|---|---|---|
| `clk4x`, `rst_n` | in | clock and asynchronous reset, synchronised inside |
| `cnt0`, `cnt1`, `dec` | in | from `clkgen`; at a `clk4x` rising edge they still show the count before it |
| `code1[7:0]`, `half1`, `code2[7:0]`, `half2` | out | trim codes and half units |
| `off`, `rst1`, `cal1`, `park1`, `rst2`, `cal2`, `park2`, `aux`, `refen`, `refsel`, `cal`, `pulse`, `store_en`, `integ_en` | out | the controls of `ctdsm` of the same names |
| `cal_done`, `cal_err` | out | top-level outputs |

The differential input current is the current pushed into `inp` and pulled from `inn`. A DAC1 pulse therefore gives `i_ip - i_in = 2 I_P` for 0.75 T, and nominal gm/C makes `i_op - i_on` step by `2 c 0.75 I_P` (8 uA for INT1, 4 uA for INT2 with the same pulse).
