bias start-up from supply ramps of 1, 10 and 100 us and through a second reset after the hand-over

.csparam supply = {vdd}

* SUPPLY, REFERENCE AND RESET
* Every source below is set again for each case in the control block.
Vsupply vdd 0 pwl(0 0 10u {vdd})
Iref vdd iref pwl(0 0 10u 10u)
Rref iref 0 100meg
Cref iref 0 1p
Vreset reset_in 0 pwl(0 0 12u 0 12.001u {vdd})
Xresetbuf reset_in 0 0 vdd vdd rst_n sky130_fd_sc_hd__buf_2

* TRIM CODE AND HAND-OVER
* The logic holds code 128 with off low in reset. After a hand-over the code is 16, so bits 7, 6, 5 and 3 to 0 are
* dumped and their source lines sit at vdd until the reset clears off and sets the code back to 128.
Vcode7 code7_in 0 pwl(0 0 10u {vdd})
Vcode4 code4_in 0 0
Voff off_in 0 0
Xcode7buf code7_in 0 0 vdd vdd b7 sky130_fd_sc_hd__buf_2
Xcode4buf code4_in 0 0 vdd vdd b4 sky130_fd_sc_hd__buf_2
Xoffbuf off_in 0 0 vdd vdd off sky130_fd_sc_hd__buf_2

Xbias vdd 0 iref pb pc nb nc rst_n bias

* GATE LOADS: EVERY BLOCK ON THE BIAS LINES
* Integrators held in reset, as the logic holds them while rst_n is low. The blocks draw their supply through one
* ammeter, so their summed current is timed as well.
Vload vdd vl 0
Xtrim1 vl 0 pb pc i1p i1n oa1 ob1 rp1 b7 0 0 b4 0 0 0 0 0 off trim
Xint1 vl 0 i1p i1n o1p o1n c1p c1n oa1 ob1 rp1 cm1 cmf1 cmf1 pb pc nb nc vdd 0 0 int1
Xtrim2 vl 0 pb pc o1p o1n oa2 ob2 rp2 b7 0 0 b4 0 0 0 0 0 off trim2
Xint2 vl 0 o1p o1n o2p o2n c2p c2n oa2 ob2 rp2 cm2 cmf2 cmf2 pb pc nb nc vdd 0 0 int2
* DAC1 runs from filtered copies of its gate lines, and its source and sink currents are timed on their own ammeters.
Vdac1 vl vd1 0
Vdac1s vs1 0 0
Xdac1 vd1 vs1 i1p i1n o1p o1n cm1 ccr pb pc nb nc 0 0 0 0 0 rst_n dac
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

* The trapezoidal rule rings from point to point on the supply ammeters by up to 9% here, so the bench uses Gear.
.option method=gear

.control
set num_threads=1
save i(vpunit) i(vnunit) i(vload) i(vdac1) i(vdac1s) v(vdd) v(pb) v(pc)
save v(xbias.rst) v(xbias.pbxnd) v(xbias.pcxnd) v(xdac1.rst) v(xdac1.pbf) v(xdac1.nlf) v(xdac1.nl)
save v(xtrim1.pb7) v(xtrim1.pb6) v(xtrim1.pb5) v(xtrim1.pb4) v(xtrim1.pb3) v(xtrim1.pb2) v(xtrim1.pb1) v(xtrim1.pb0) v(xtrim1.pbh) v(xtrim2.pb7) v(xtrim2.pb6) v(xtrim2.pb5) v(xtrim2.pb4) v(xtrim2.pb3) v(xtrim2.pb2) v(xtrim2.pb1) v(xtrim2.pb0) v(xtrim2.pbh)

* CASES
* Ramps of 1, 10 and 100 us with rst_n released 2 us after the ramp ends, then a second reset from the settled
* state after a hand-over. Each case is timed from its start (the end of the ramp, or the falling rst_n) and
* judged against its own last point.
let top = supply
let cases = 4
let ramps = vector(4)
let starts = vector(4)
let releases = vector(4)
let stops = vector(4)
let ramps[0] = 1u
let ramps[1] = 10u
let ramps[2] = 100u
let ramps[3] = 0
let starts[0] = 1u
let starts[1] = 10u
let starts[2] = 100u
let starts[3] = 1u
let releases = starts + 2u
let stops = releases + 12u

let settles = vector(4) * 0
let line_settles = vector(4) * 0
let worst_letgo = 0
let worst_release = 0
let worst_line = 0
let worst_nline = 0
let pb_unit_ua = 0
let nb_unit_ua = 0
let blocks_ua = 0
let dac1_source_ua = 0
let dac1_sink_ua = 0

let case = 0
while case lt cases
  let ramp = ramps[case]
  let start = starts[case]
  let release = releases[case]
  let stop = stops[case]
  let rise = release + 1n
  if ramp gt 0
    alter @vsupply[pwl] = [ 0 0 $&ramp $&top ]
    alter @iref[pwl] = [ 0 0 $&ramp 10u ]
    alter @vreset[pwl] = [ 0 0 $&release 0 $&rise $&top ]
    alter @vcode7[pwl] = [ 0 0 $&ramp $&top ]
    alter @vcode4[pwl] = [ 0 0 1 0 ]
    alter @voff[pwl] = [ 0 0 1 0 ]
  else
    * The logic answers the falling rst_n with off low and code 128 half a nanosecond later.
    let fall = start + 1n
    let answer = start + 0.5n
    let answered = start + 0.6n
    alter @vsupply[pwl] = [ 0 $&top 1 $&top ]
    alter @iref[pwl] = [ 0 10u 1 10u ]
    alter @vreset[pwl] = [ 0 $&top $&start $&top $&fall 0 $&release 0 $&rise $&top ]
    alter @vcode7[pwl] = [ 0 0 $&answer 0 $&answered $&top ]
    alter @vcode4[pwl] = [ 0 $&top $&answer $&top $&answered 0 ]
    alter @voff[pwl] = [ 0 $&top $&answer $&top $&answered 0 ]
  end
  tran 10n $&stop 0 20n

  let last = length(time) - 1
  let punit = i(vpunit)
  let nunit = i(vnunit)
  let blocks = i(vload)
  let dac_source = i(vdac1)
  let dac_sink = i(vdac1s)
  let pb_drive = v(vdd) - v(pb)
  let pc_drive = v(vdd) - v(pc)

  * A bias that never started leaves no final value to settle to, so the run fails.
  let pb_unit = punit[last] * 1e6
  let nb_unit = nunit[last] * 1e6
  if abs(pb_unit - 1) gt 0.2 or abs(nb_unit - 1) gt 0.2
    echo "case $&case: bias did not start: pb unit $&pb_unit uA, nb unit $&nb_unit uA"
    quit 1
  end

  * Every aid must have let go by the end: the boost's gate lines are isolated, its sinks are cut (their drains
  * sit at vss, so they carry no current) and DAC1's precharge switches are off.
  let isolate_gate = v(xbias.rst)
  let boost_drain = v(xbias.pbxnd)
  if v(xbias.pcxnd)[last] gt boost_drain[last]
    let boost_drain = v(xbias.pcxnd)
  end
  let precharge_gate = v(xdac1.rst)
  let aid_left = abs(isolate_gate[last])
  if abs(boost_drain[last]) gt aid_left
    let aid_left = abs(boost_drain[last])
  end
  if abs(precharge_gate[last]) gt aid_left
    let aid_left = abs(precharge_gate[last])
  end
  if aid_left gt 0.05
    echo "case $&case: an aid is still on at the end, $&aid_left V on a gate or sink drain that should be at vss"
    quit 1
  end

  * LINES AND CURRENTS WITHIN 2% OF FINAL
  * The supply ammeters also carry the gate charge of DAC1's reset inverters, so they skip the 10 ns after the
  * release. The unit currents and the lines are timed without a gap, so a kick at the let-go still counts.
  let timed = time ge start
  let edge = (time ge release) * (time lt release + 10n)
  let outside = abs(punit / punit[last] - 1) gt 0.02
  let outside = outside + (abs(nunit / nunit[last] - 1) gt 0.02)
  let outside = outside + (abs(blocks / blocks[last] - 1) gt 0.02) * (1 - edge)
  let outside = outside + (abs(dac_source / dac_source[last] - 1) gt 0.02) * (1 - edge)
  let outside = outside + (abs(dac_sink / dac_sink[last] - 1) gt 0.02) * (1 - edge)
  let outside = outside + (abs(pb_drive / pb_drive[last] - 1) gt 0.02)
  let outside = outside + (abs(pc_drive / pc_drive[last] - 1) gt 0.02)
  let late = vecmax((outside gt 0) * timed * time)
  let settle = (late - start) * 1e6
  if settle lt 0
    let settle = 0
  end
  let const.settles[case] = settle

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
  let line_late = vecmax((apart gt 0) * timed * time)
  let line_settle = (line_late - start) * 1e6
  if line_settle lt 0
    let line_settle = 0
  end
  let const.line_settles[case] = line_settle

  * LET-GO AT THE RELEASE
  let boost_on = (boost_drain gt 0.05) * (time ge release)
  let letgo = (vecmax(boost_on * time) - release) * 1e9
  if letgo gt const.worst_letgo
    let const.worst_letgo = letgo
  end
  let held = mean(time lt release) * length(time)
  let pb_release = abs(v(pb)[held] - v(pb)[last]) * 1e3
  if pb_release gt const.worst_release
    let const.worst_release = pb_release
  end

  * DAC1'S HELD LINES AGAINST THE SETTLED BIAS
  let line = (v(xdac1.pbf)[last] - v(pb)[last]) * 1e3
  if abs(line) gt abs(const.worst_line)
    let const.worst_line = line
  end
  let nline = (v(xdac1.nlf)[last] - v(xdac1.nl)[last]) * 1e3
  if abs(nline) gt abs(const.worst_nline)
    let const.worst_nline = nline
  end

  if case eq 0
    let const.pb_unit_ua = pb_unit
    let const.nb_unit_ua = nb_unit
    let const.blocks_ua = blocks[last] * 1e6
    let const.dac1_source_ua = dac_source[last] * 1e6
    let const.dac1_sink_ua = dac_sink[last] * 1e6
  end
  let const.case = case + 1
end

setplot const
let settle = vecmax(settles)
let line_settle = vecmax(line_settles)
let settle_ramp1 = settles[0]
let settle_ramp10 = settles[1]
let settle_ramp100 = settles[2]
let settle_reset = settles[3]
echo "settle_us = $&settle"
echo "settle_ramp1_us = $&settle_ramp1"
echo "settle_ramp10_us = $&settle_ramp10"
echo "settle_ramp100_us = $&settle_ramp100"
echo "settle_reset_us = $&settle_reset"
echo "bitline_settle_us = $&line_settle"
echo "letgo_ns = $&worst_letgo"
echo "pb_release_mv = $&worst_release"
echo "dac1_line_mv = $&worst_line"
echo "dac1_nline_mv = $&worst_nline"
echo "pb_unit_ua = $&pb_unit_ua"
echo "nb_unit_ua = $&nb_unit_ua"
echo "blocks_ua = $&blocks_ua"
echo "dac1_source_ua = $&dac1_source_ua"
echo "dac1_sink_ua = $&dac1_sink_ua"
.endc
.end
