ctdsm core in conversion at +0.25 FS DC, fixed trim codes

.include $ROOT/build/xschem/clkgen.spice
.include $ROOT/cells/spice/ctdsm.spice

.param tclk=9.765625n
.param clock_start=1.975u
.param release={clock_start + 2.75 * tclk}
.param vin_dc=0.74
.option klu

* SUPPLIES AND REFERENCE
* The bench buffers have their own supply, so the supply current is the core's and iref's alone.
Vsupply vdd 0 {vdd}
Vbench vbench 0 {vdd}
Iref vdd iref 10u
Rref iref 0 100meg

* CLOCK
* The clock starts shortly before the reset release, because the flops hold their state while rst_n is low.
Vclock clk_source 0 pulse(0 {vdd} {clock_start} 100p 100p {tclk/2 - 100p} {tclk})
Rclock clk_source clk4x 50

* RESET AND STATIC CONTROLS
Vreset reset_source 0 pwl(0 0 {release} 0 {release + 100p} {vdd})
Rreset reset_source reset_in 1k
Xresetbuf reset_in 0 0 vbench vbench rst_n sky130_fd_sc_hd__buf_2
Xlowbuf 0 0 0 vbench vbench low sky130_fd_sc_hd__buf_2
Xhighbuf vbench 0 0 vbench vbench high sky130_fd_sc_hd__buf_2

* TRIM CODES
* The gmcrange bench's codes at each corner, rounded, picked by supply and temperature.
Bcode1 code1 0 V = {vdd} < 1.7 ? (temper < 0 ? 56 : 109) : ({vdd} > 1.9 ? (temper < 0 ? 37 : 73) : 66)
Bcode2 code2 0 V = {vdd} < 1.7 ? (temper < 0 ? 72 : 151) : ({vdd} > 1.9 ? (temper < 0 ? 36 : 73) : 77)
.subckt codebit code out vbench weight=1
Bbit level 0 V = {vdd} * (floor((v(code) + 0.5) / {weight}) - 2 * floor((v(code) + 0.5) / (2 * {weight})))
Rbit level in 1k
Xbuf in 0 0 vbench vbench out sky130_fd_sc_hd__buf_1
.ends codebit
Xt1b7 code1 t1b7 vbench codebit weight=128
Xt1b6 code1 t1b6 vbench codebit weight=64
Xt1b5 code1 t1b5 vbench codebit weight=32
Xt1b4 code1 t1b4 vbench codebit weight=16
Xt1b3 code1 t1b3 vbench codebit weight=8
Xt1b2 code1 t1b2 vbench codebit weight=4
Xt1b1 code1 t1b1 vbench codebit weight=2
Xt1b0 code1 t1b0 vbench codebit weight=1
Xt2b7 code2 t2b7 vbench codebit weight=128
Xt2b6 code2 t2b6 vbench codebit weight=64
Xt2b5 code2 t2b5 vbench codebit weight=32
Xt2b4 code2 t2b4 vbench codebit weight=16
Xt2b3 code2 t2b3 vbench codebit weight=8
Xt2b2 code2 t2b2 vbench codebit weight=4
Xt2b1 code2 t2b1 vbench codebit weight=2
Xt2b0 code2 t2b0 vbench codebit weight=1

* INPUT SOURCE
* 1 Mohm and csrc per side to a level near INT1's input voltage, and 4 uA pushed into inp and pulled from inn from
* the reset release on. The loop is open while rst_n is low, so an earlier input would saturate both integrators.
Vin_dc in_dc 0 {vin_dc}
Rinp inp in_dc 1meg
Rinn inn in_dc 1meg
Cinp inp 0 {csrc}
Cinn inn 0 {csrc}
Iin inn inp pwl(0 0 {release} 0 {release + 1n} 4u)

* CORE
Xcore vdd 0 iref clk4x rst_n inp inn dout cnt0 cnt1 dec low low low low low low low low low low low low low high
+ t1b7 t1b6 t1b5 t1b4 t1b3 t1b2 t1b1 t1b0 low t2b7 t2b6 t2b5 t2b4 t2b3 t2b2 t2b1 t2b0 low ctdsm
Xdoutload dout 0 0 vbench vbench dout_load sky130_fd_sc_hd__inv_1
Xcnt0load cnt0 0 0 vbench vbench cnt0_load sky130_fd_sc_hd__inv_1
Xcnt1load cnt1 0 0 vbench vbench cnt1_load sky130_fd_sc_hd__inv_1
Xdecload dec 0 0 vbench vbench dec_load sky130_fd_sc_hd__inv_1

.control
set num_threads=1
save v(vdd) v(clk4x) v(dout) i(vsupply) v(xcore.d1up) v(xcore.d1dn) v(xcore.d2up) v(xcore.d2dn)
+ i(v.xcore.vo1p) i(v.xcore.vo1n) i(v.xcore.vo2p) i(v.xcore.vo2n)
+ i(v.xcore.vb1p) i(v.xcore.vb1n) i(v.xcore.vb2p) i(v.xcore.vb2n)

* TIMES
* tclk and clock_start follow the .param lines. Count-0 edges fall at clock_start + (6 + 4 n) tclk after the
* release, n = 0, 1, ...
let tclk = 9.765625e-9
let clock_start = 1.975e-6
let settle = 8
let periods = 32
let first = clock_start + (6 + 4 * settle) * tclk
let last = first + 4 * periods * tclk
let tstop = last + 3 * tclk
tran 10n $&tstop
let end_time = time[length(time) - 1]
if end_time lt tstop - 1e-12
  echo "core: transient stopped at $&end_time s"
  quit 1
end
rusage time > core_cpu.txt
listing e > core_listing.txt

* SUPPLY CURRENT
meas tran idd avg i(vsupply) from=$&first to=$&last
let idd_ua = -1e6 * idd

* INTEGRATOR SWING
* Output current difference over the summed quiescent current of the two output-branch sources, so 1 means a side
* has lost all of its quiescent current.
let swing1 = abs(i(v.xcore.vo1p) - i(v.xcore.vo1n)) / (i(v.xcore.vb1p) + i(v.xcore.vb1n))
let swing2 = abs(i(v.xcore.vo2p) - i(v.xcore.vo2n)) / (i(v.xcore.vb2p) + i(v.xcore.vb2n))
meas tran swing1_max max swing1 from=$&first to=$&last
meas tran swing2_max max swing2 from=$&first to=$&last
meas tran quiescent1 avg i(v.xcore.vb1p) from=$&first to=$&last
meas tran quiescent2 avg i(v.xcore.vb2p) from=$&first to=$&last
let swing = swing1_max
if swing2_max gt swing1_max
  let swing = swing2_max
end
let quiescent1_ua = 1e6 * quiescent1
let quiescent2_ua = 1e6 * quiescent2

* BITSTREAM MEAN AND DRIVE DELAY
* dout is read in count 2 of each period. The drive delay runs from the clock's mid-supply crossing at a count-1
* edge to the later of DAC1's and DAC2's drive lines crossing mid-supply, whichever of up and dn rises, and the
* largest over the window is kept.
meas tran supply find v(vdd) at=1n
let half = supply / 2
let drive1 = v(xcore.d1up) + v(xcore.d1dn)
let drive2 = v(xcore.d2up) + v(xcore.d2dn)
let ones = 0
let delay = 0
let index = 0
while index < periods
  let edge0 = first + 4 * index * tclk
  let when_read = edge0 + 2.5 * tclk
  meas tran dout_level find v(dout) at=$&when_read
  if dout_level gt half
    let ones = ones + 1
  end
  let edge1 = edge0 + tclk - 1e-9
  meas tran clock_mid when v(clk4x)=$&half rise=1 from=$&edge1
  meas tran dac1_mid when drive1=$&half rise=1 from=$&edge1
  meas tran dac2_mid when drive2=$&half rise=1 from=$&edge1
  if dac2_mid gt dac1_mid
    let dac1_mid = dac2_mid
  end
  if dac1_mid - clock_mid gt delay
    let delay = dac1_mid - clock_mid
  end
  let index = index + 1
end
let mean = (2 * ones - periods) / periods
let delay_ns = 1e9 * delay

* RUN COST
let cpu = `tr -dc 0-9. < core_cpu.txt`
let devices = `grep -c -i -e ': m' core_listing.txt`

echo "core_mean = $&mean"
echo "core_swing = $&swing"
echo "int1_swing = $&swing1_max"
echo "int2_swing = $&swing2_max"
echo "int1_quiescent_ua = $&quiescent1_ua"
echo "int2_quiescent_ua = $&quiescent2_ua"
echo "drive_delay_ns = $&delay_ns"
echo "core_idd_ua = $&idd_ua"
echo "core_cpu_s = $&cpu"
echo "core_devices = $&devices"
.endc
.end
