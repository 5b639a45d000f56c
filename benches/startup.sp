bias start-up from a 10 us supply ramp

* SUPPLY AND REFERENCE
Vsupply vdd 0 pwl(0 0 10u {vdd})
Iref vdd iref pwl(0 0 10u 10u)
Rref iref 0 100meg
Cref iref 0 1p

Xbias vdd 0 iref pb pc nb nc bias

* GATE LOADS: EVERY BLOCK ON THE BIAS LINES
* Integrators held in reset and trims at code 128, as the logic holds them while rst_n is low. The blocks draw
* their supply through one ammeter, so their summed currents are timed as well.
Vload vdd vl 0
Vhigh hi 0 {vdd}
Xtrim1 vl 0 pb pc i1p i1n oa1 ob1 rp1 hi 0 0 0 0 0 0 0 0 0 trim
Xint1 vl 0 i1p i1n o1p o1n c1p c1n oa1 ob1 rp1 cm1 cmf1 cmf1 pb pc nb nc hi 0 0 int1
Xtrim2 vl 0 pb pc o1p o1n oa2 ob2 rp2 hi 0 0 0 0 0 0 0 0 0 trim2
Xint2 vl 0 o1p o1n o2p o2n c2p c2n oa2 ob2 rp2 cm2 cmf2 cmf2 pb pc nb nc hi 0 0 int2
* DAC1 runs from filtered copies of its gate lines, and its source and sink currents are timed on their own ammeters.
Vdac1 vl vd1 0
Vdac1s vs1 0 0
Xdac1 vd1 vs1 i1p i1n o1p o1n cm1 ccr pb pc nb nc 0 0 0 0 0 dac
Xdac2 vl 0 o1p o1n cm2 pb pc nb nc 0 0 dac2
Xcomp vl 0 o2p o2n c1p c1n ccr pb nb 0 0 0 0 q qb comp
Rsp i1p 0 1meg
Rsn i1n 0 1meg

* ONE UNIT OF EACH KIND
Xpunit pus pb vdd vdd sky130_fd_pr__pfet_01v8_lvt W=1 L=4 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xpucasc pud pc pus vdd sky130_fd_pr__pfet_01v8_lvt W=0.7 L=0.35 nf=1 ad=0.203 as=0.203 pd=1.98 ps=1.98
Vpunit pud 0 0
Xnunit nus nb 0 0 sky130_fd_pr__nfet_01v8 W=1 L=4 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xnucasc nud nc nus 0 sky130_fd_pr__nfet_01v8 W=1 L=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
Vnunit vdd nud 0

.control
set num_threads=1
save i(vpunit) i(vnunit) i(vload) i(vdac1) i(vdac1s) v(pb)
save v(xtrim1.pb7) v(xtrim1.pb6) v(xtrim1.pb5) v(xtrim1.pb4) v(xtrim1.pb3) v(xtrim1.pb2) v(xtrim1.pb1) v(xtrim1.pb0) v(xtrim1.pbh) v(xtrim2.pb7) v(xtrim2.pb6) v(xtrim2.pb5) v(xtrim2.pb4) v(xtrim2.pb3) v(xtrim2.pb2) v(xtrim2.pb1) v(xtrim2.pb0) v(xtrim2.pbh)
tran 10n 60u 0 20n
let ramp_end = 10u
let last = length(time) - 1
let punit = i(vpunit)
let nunit = i(vnunit)
let blocks = i(vload)
let dac_source = i(vdac1)
let dac_sink = i(vdac1s)

* A bias that never started leaves no final value to settle to, so it prints no figure.
let pb_unit = punit[last] * 1e6
let nb_unit = nunit[last] * 1e6
if abs(pb_unit - 1) gt 0.2 or abs(nb_unit - 1) gt 0.2
  echo "bias did not start: pb unit $&pb_unit uA, nb unit $&nb_unit uA"
  quit 1
end

let outside = abs(punit / punit[last] - 1) gt 0.02
let outside = outside + (abs(nunit / nunit[last] - 1) gt 0.02)
let outside = outside + (abs(blocks / blocks[last] - 1) gt 0.02)
let outside = outside + (abs(dac_source / dac_source[last] - 1) gt 0.02)
let outside = outside + (abs(dac_sink / dac_sink[last] - 1) gt 0.02)
let late = vecmax((outside gt 0) * time)

* BIT LINES BEHIND THEIR TRANSMISSION GATES
* Each trim bit line must follow pb within 1 mV, about 1% of a unit's current, for the line to count as settled.
let apart = 0 * time
let apart = apart + (abs(v(xtrim1.pb7) - v(pb)) gt 1e-3)
let apart = apart + (abs(v(xtrim1.pb6) - v(pb)) gt 1e-3)
let apart = apart + (abs(v(xtrim1.pb5) - v(pb)) gt 1e-3)
let apart = apart + (abs(v(xtrim1.pb4) - v(pb)) gt 1e-3)
let apart = apart + (abs(v(xtrim1.pb3) - v(pb)) gt 1e-3)
let apart = apart + (abs(v(xtrim1.pb2) - v(pb)) gt 1e-3)
let apart = apart + (abs(v(xtrim1.pb1) - v(pb)) gt 1e-3)
let apart = apart + (abs(v(xtrim1.pb0) - v(pb)) gt 1e-3)
let apart = apart + (abs(v(xtrim1.pbh) - v(pb)) gt 1e-3)
let apart = apart + (abs(v(xtrim2.pb7) - v(pb)) gt 1e-3)
let apart = apart + (abs(v(xtrim2.pb6) - v(pb)) gt 1e-3)
let apart = apart + (abs(v(xtrim2.pb5) - v(pb)) gt 1e-3)
let apart = apart + (abs(v(xtrim2.pb4) - v(pb)) gt 1e-3)
let apart = apart + (abs(v(xtrim2.pb3) - v(pb)) gt 1e-3)
let apart = apart + (abs(v(xtrim2.pb2) - v(pb)) gt 1e-3)
let apart = apart + (abs(v(xtrim2.pb1) - v(pb)) gt 1e-3)
let apart = apart + (abs(v(xtrim2.pb0) - v(pb)) gt 1e-3)
let apart = apart + (abs(v(xtrim2.pbh) - v(pb)) gt 1e-3)
let line_late = vecmax((apart gt 0) * time)
let line_settle = (line_late - ramp_end) * 1e6
if line_settle lt 0
  let line_settle = 0
end
let settle = (late - ramp_end) * 1e6
if settle lt 0
  let settle = 0
end
let blocks_ua = blocks[last] * 1e6
let dac_source_ua = dac_source[last] * 1e6
let dac_sink_ua = dac_sink[last] * 1e6
echo "settle_us = $&settle"
echo "bitline_settle_us = $&line_settle"
echo "pb_unit_ua = $&pb_unit"
echo "nb_unit_ua = $&nb_unit"
echo "blocks_ua = $&blocks_ua"
echo "dac1_source_ua = $&dac_source_ua"
echo "dac1_sink_ua = $&dac_sink_ua"
.endc
.end
