ctdsm_top through the start-up gm/C calibration and 30 conversion cycles

.include $ROOT/cells/spice/ctdsm.spice
.include $ROOT/cells/spice/ctdsm_top.spice

.param period=39.0625n
.param release=2u
.param vin=0.8
.param isig=4u
.csparam half_supply={vdd/2}

* SUPPLY AND REFERENCE
Vsupply vdd 0 {vdd}
Iref vdd iref 10u
Rref iref 0 100meg

* CLOCK AND RESET
* The clock starts shortly before the release, because every flop is held while rst_n is low
* and a clock through the whole hold costs several CPU minutes.
Vclock clk_source 0 pulse(0 {vdd} {release-2.75*period/4} 100p 100p {period/8-100p} {period/4})
Rclock clk_source clk4x 50
Vreset rst_source 0 pwl(0 0 {release} 0 {release+100p} {vdd})
Rreset rst_source rst_n 50

* INPUT SOURCE
* The 1 Mohm resistors return to vin, near INT1's integrating nodes (0.81 V at tt). The
* signal current is scaled by cal_done, so it is zero through the search and steps to
* +0.25 FS (4 uA into inp and out of inn) at the hand-over. The DC input breaks up the
* idle pattern, so the fit can tell the leak from the gain.
Vlevel src_level 0 {vin}
Rsp src_level inp 1meg
Rsn src_level inn 1meg
Csp inp 0 {csrc}
Csn inn 0 {csrc}
Gsigp 0 sigp cal_done 0 {isig/vdd}
Vsigp sigp inp 0
Gsign sign 0 cal_done 0 {isig/vdd}
Vsign sign inn 0

* MODULATOR
xtop vdd 0 iref clk4x rst_n inp inn dout cal_done cal_err ctdsm_top
Cdout dout 0 20f $ output pin and probe
Cdone cal_done 0 20f $ output pin and probe
Cerr cal_err 0 20f $ output pin and probe

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(clk4x) v(rst_n) v(cal_done) v(dout) i(vsigp) i(vsign)
+ v(xtop.t1b7) v(xtop.t1b6) v(xtop.t1b5) v(xtop.t1b4) v(xtop.t1b3) v(xtop.t1b2) v(xtop.t1b1) v(xtop.t1b0) v(xtop.t1h)
+ v(xtop.t2b7) v(xtop.t2b6) v(xtop.t2b5) v(xtop.t2b4) v(xtop.t2b3) v(xtop.t2b2) v(xtop.t2b1) v(xtop.t2b0) v(xtop.t2h)
+ i(v.xtop.xcore.vc1p) i(v.xtop.xcore.vc1n) i(v.xtop.xcore.vc2p) i(v.xtop.xcore.vc2n)
+ i(v.xtop.xcore.vd1p) i(v.xtop.xcore.vd1n) i(v.xtop.xcore.vd1ap) i(v.xtop.xcore.vd1an)
+ i(v.xtop.xcore.vd2p) i(v.xtop.xcore.vd2n) i(v.xtop.xcore.vo1p) i(v.xtop.xcore.vo1n)
+ i(v.xtop.xcore.vo2p) i(v.xtop.xcore.vo2n)
* XSPICE drops trtol to 1 for the whole circuit once a d_cosim instance is in it, which
* doubles the time points. xtrtol puts back the default of 7 that the block benches use
* (the gm/C figures moved by less than 0.1% between the two at tt).
set xtrtol=7
option klu
tran 50p 5.28125u 0 0.5n

* CALIBRATION LENGTH
meas tran release_time when v(rst_n)=$&half_supply rise=1
meas tran done_time when v(cal_done)=$&half_supply rise=1
let cal_cycles = (done_time - release_time) / 39.0625e-9
echo "cal_cycles = $&cal_cycles"

* WAVEFORMS FOR THE GM/C FIT
wrdata cal_waves.txt v(clk4x) v(rst_n) v(cal_done) v(dout) i(vsigp) i(vsign)
+ v(xtop.t1b7) v(xtop.t1b6) v(xtop.t1b5) v(xtop.t1b4) v(xtop.t1b3) v(xtop.t1b2) v(xtop.t1b1) v(xtop.t1b0) v(xtop.t1h)
+ v(xtop.t2b7) v(xtop.t2b6) v(xtop.t2b5) v(xtop.t2b4) v(xtop.t2b3) v(xtop.t2b2) v(xtop.t2b1) v(xtop.t2b0) v(xtop.t2h)
+ i(v.xtop.xcore.vc1p) i(v.xtop.xcore.vc1n) i(v.xtop.xcore.vc2p) i(v.xtop.xcore.vc2n)
+ i(v.xtop.xcore.vd1p) i(v.xtop.xcore.vd1n) i(v.xtop.xcore.vd1ap) i(v.xtop.xcore.vd1an)
+ i(v.xtop.xcore.vd2p) i(v.xtop.xcore.vd2n) i(v.xtop.xcore.vo1p) i(v.xtop.xcore.vo1n)
+ i(v.xtop.xcore.vo2p) i(v.xtop.xcore.vo2n)

* RUN COST
rusage all > cal_cost.txt
inventory >> cal_cost.txt
.endc
.end
