comparator calibration decisions and conversion resolve time

* SUPPLY AND BIAS
Vsupply vdd 0 {vdd}
Iref vdd iref 10u
Rref iref 0 100meg
Xbias vdd 0 iref pb pc nb nc vdd bias

* CONTROLS THROUGH KIT BUFFERS
* Calibration cycle of two periods: integ in count 0, latch from count 1 to count 3, store in count 3, DAC1 pulse in
* counts 1 to 3 of the second period. Conversion follows with latch high in counts 0 and 1.
Vlatch latch_source 0 pwl(0.000n 0 107.891n 0 107.991n {vdd} 127.422n {vdd} 127.522n 0 186.016n 0 186.116n
+ {vdd} 205.547n {vdd} 205.647n 0 264.141n 0 264.241n {vdd} 283.672n {vdd} 283.772n 0 342.266n 0 342.366n
+ {vdd} 361.797n {vdd} 361.897n 0 420.391n 0 420.491n {vdd} 439.922n {vdd} 440.022n 0 498.516n 0 498.616n
+ {vdd} 518.047n {vdd} 518.147n 0 576.641n 0 576.741n {vdd} 596.172n {vdd} 596.272n 0 654.766n 0 654.866n
+ {vdd} 674.297n {vdd} 674.397n 0 742.656n 0 742.756n {vdd} 762.188n {vdd} 762.288n 0 781.719n 0 781.819n
+ {vdd} 801.250n {vdd} 801.350n 0 820.781n 0 820.881n {vdd} 840.312n {vdd} 840.413n 0 859.844n 0 859.944n
+ {vdd} 879.375n {vdd} 879.475n 0)
Vstore store_source 0 pwl(0.000n 0 49.297n 0 49.397n {vdd} 59.062n {vdd} 59.163n 0 127.422n 0 127.522n {vdd}
+ 137.188n {vdd} 137.287n 0 205.547n 0 205.647n {vdd} 215.312n {vdd} 215.412n 0 283.672n 0 283.772n {vdd}
+ 293.438n {vdd} 293.538n 0 361.797n 0 361.897n {vdd} 371.562n {vdd} 371.663n 0 439.922n 0 440.022n {vdd}
+ 449.688n {vdd} 449.788n 0 518.047n 0 518.147n {vdd} 527.812n {vdd} 527.913n 0 596.172n 0 596.272n {vdd}
+ 605.938n {vdd} 606.038n 0)
Vinteg integ_source 0 pwl(0.000n 0 98.125n 0 98.225n {vdd} 107.891n {vdd} 107.991n 0 176.250n 0 176.350n {vdd}
+ 186.016n {vdd} 186.116n 0 254.375n 0 254.475n {vdd} 264.141n {vdd} 264.241n 0 332.500n 0 332.600n {vdd}
+ 342.266n {vdd} 342.366n 0 410.625n 0 410.725n {vdd} 420.391n {vdd} 420.491n 0 488.750n 0 488.850n {vdd}
+ 498.516n {vdd} 498.616n 0 566.875n 0 566.975n {vdd} 576.641n {vdd} 576.741n 0 645.000n 0 645.100n {vdd}
+ 654.766n {vdd} 654.866n 0)
Vcal cal_source 0 pwl(0 {vdd} 728.008n {vdd} 728.108n 0)
Vrefen refen_source 0 {vdd}
Rlatch latch_source latch_in 50
Rstore store_source store_in 50
Rinteg integ_source integ_in 50
Rcal cal_source cal_in 50
Rrefen refen_source refen_in 50
Xlatchbuf latch_in 0 0 vdd vdd latch sky130_fd_sc_hd__buf_2
Xstorebuf store_in 0 0 vdd vdd store sky130_fd_sc_hd__buf_2
Xintegbuf integ_in 0 0 vdd vdd integ sky130_fd_sc_hd__buf_2
Xcalbuf cal_in 0 0 vdd vdd cal sky130_fd_sc_hd__buf_2
Xrefenbuf refen_in 0 0 vdd vdd refen sky130_fd_sc_hd__buf_2

* REFERENCE FROM DAC1, 6 UNITS, WITH ITS DUMP AT A QUARTER-SIZE REPLICA OF INT1'S COMMON MODE
Xdac vdd 0 cm1 cm1 cm1 cm1 cm1 refd pb pc nb nc 0 0 0 refen vdd vdd dac
Vrefm refd ref 0
Xr1 r1a pb vdd vdd sky130_fd_pr__pfet_01v8_lvt W=1 L=4 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=19
Xr1c cm1 pc r1a vdd sky130_fd_pr__pfet_01v8_lvt W=1 L=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=19
Xm1 m1a cm1 0 0 sky130_fd_pr__nfet_01v8 W=4 L=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xm1c cm1 nc m1a 0 sky130_fd_pr__nfet_01v8 W=19 L=1 nf=1 ad=5.5 as=5.5 pd=39 ps=39

* INT1 OUTPUT STAND-IN
* Cascoded source and sink of 38 units per side. The signal is the difference d = i_calp - i_caln, split evenly:
* 3.8 uA (10% of the branch current) while stored, then d + 2 k i_ref after the pulse, with i_ref the reference
* current measured in this run. The first two trials (k = 1) settle the memories, as the settle cycles before the
* search do, and are not judged. The judged trials have k = 1.01, 0.99, 1.2, 0.99, 0.8 and 1.01.
Xo1p o1pa pb vdd vdd sky130_fd_pr__pfet_01v8_lvt W=1 L=4 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=38
Xo1pc calp pc o1pa vdd sky130_fd_pr__pfet_01v8_lvt W=1 L=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=38
Xk1p k1pa nb 0 0 sky130_fd_pr__nfet_01v8 W=1 L=4 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=38
Xk1pc calp nc k1pa 0 sky130_fd_pr__nfet_01v8 W=1 L=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=38
Xo1n o1na pb vdd vdd sky130_fd_pr__pfet_01v8_lvt W=1 L=4 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=38
Xo1nc caln pc o1na vdd sky130_fd_pr__pfet_01v8_lvt W=1 L=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=38
Xk1n k1na nb 0 0 sky130_fd_pr__nfet_01v8 W=1 L=4 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=38
Xk1nc caln nc k1na 0 sky130_fd_pr__nfet_01v8 W=1 L=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=38
.param iref_run=4u
Vtrial trial 0 pwl(0.000n 0 68.828n 0 98.125n 1 117.656n 1 118.156n 0 146.953n 0 176.250n 1 195.781n 1 196.281n 0
+ 225.078n 0 254.375n 1.01 273.906n 1.01 274.406n 0 303.203n 0 332.500n 0.99 352.031n 0.99 352.531n 0 381.328n 0
+ 410.625n 1.2 430.156n 1.2 430.656n 0 459.453n 0 488.750n 0.99 508.281n 0.99 508.781n 0 537.578n 0 566.875n 0.8
+ 586.406n 0.8 586.906n 0 615.703n 0 645.000n 1.01 664.531n 1.01 665.031n 0)
Bcalp 0 calp i = 1.9e-6 + v(trial) * {iref_run}
Bcaln 0 caln i = -(1.9e-6 + v(trial) * {iref_run})
Ccalp calp 0 50f
Ccaln caln 0 50f

* INT2 OUTPUT STAND-IN, 13 UNITS PER SIDE, 50 NA DIFFERENTIAL IN CONVERSION
Xo2p o2pa pb vdd vdd sky130_fd_pr__pfet_01v8_lvt W=1 L=4 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=13
Xo2pc inp pc o2pa vdd sky130_fd_pr__pfet_01v8_lvt W=1 L=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=13
Xk2p k2pa nb 0 0 sky130_fd_pr__nfet_01v8 W=1 L=4 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=13
Xk2pc inp nc k2pa 0 sky130_fd_pr__nfet_01v8 W=1 L=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=13
Xo2n o2na pb vdd vdd sky130_fd_pr__pfet_01v8_lvt W=1 L=4 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=13
Xo2nc inn pc o2na vdd sky130_fd_pr__pfet_01v8_lvt W=1 L=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=13
Xk2n k2na nb 0 0 sky130_fd_pr__nfet_01v8 W=1 L=4 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=13
Xk2nc inn nc k2na 0 sky130_fd_pr__nfet_01v8 W=1 L=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=13
Iinp 0 inp pwl(0.000n 0 723.125n 0 723.625n 25n 762.188n 25n 762.688n -25n 801.250n -25n 801.750n 25n 840.312n
+ 25n 840.812n -25n)
Iinn inn 0 pwl(0.000n 0 723.125n 0 723.625n 25n 762.188n 25n 762.688n -25n 801.250n -25n 801.750n 25n 840.312n
+ 25n 840.812n -25n)
Cinp inp 0 100f
Cinn inn 0 100f

Xcomp vdd 0 inp inn calp caln ref pb nb latch cal store integ q qb comp
Xqload 0 q 0 0 vdd vdd q_load sky130_fd_sc_hd__dfxtp_1
Xqbload qb 0 0 vdd vdd qb_load sky130_fd_sc_hd__inv_1

.control
set num_threads=1
save v(q) v(qb) v(latch) v(vdd) i(vrefm)

* REFERENCE CURRENT
* One calibration cycle of the second settle trial, with the reference steady, sets the trials of the run that follows.
tran 10p 230n 0 50p
meas tran ref_mean avg i(vrefm) from=146.953n to=225.078n
let ref_ua = 1e6 * ref_mean
echo "ref_ua = $&ref_ua"
alterparam iref_run = $&ref_mean
reset
tran 10p 871n 0 50p
meas tran supply find v(vdd) at=1n
let half = supply / 2

* CALIBRATION DECISIONS
* Read in the middle of each latch-high window; a valid decision has q and qb apart by most of the supply.
let reads = vector(6)
let reads[0] = 278.789e-9
let reads[1] = 356.914e-9
let reads[2] = 435.039e-9
let reads[3] = 513.164e-9
let reads[4] = 591.289e-9
let reads[5] = 669.414e-9
let expect = vector(6) * 0
let expect[0] = 1
let expect[2] = 1
let expect[5] = 1
let high_ok = 1
let low_ok = 1
let index = 0
while index < 6
  let when = reads[index]
  meas tran qread find v(q) at=$&when
  meas tran qbread find v(qb) at=$&when
  let decided_high = (qread - qbread) gt 0.8 * supply
  let decided_low = (qbread - qread) gt 0.8 * supply
  if expect[index] eq 1
    if decided_high eq 0
      let high_ok = 0
    end
  else
    if decided_low eq 0
      let low_ok = 0
    end
  end
  echo "decision $&index: q $&qread qb $&qbread"
  let index = index + 1
end

* CONVERSION RESOLVE TIME
meas tran latch3 when v(latch)=$&half rise=1 from=816n
meas tran rise3 when v(q)=$&half rise=1 from=816n
meas tran latch4 when v(latch)=$&half rise=1 from=855n
meas tran rise4 when v(qb)=$&half rise=1 from=855n
let resolve = 1e9 * max(rise3 - latch3, rise4 - latch4)

echo "high_ok = $&high_ok"
echo "low_ok = $&low_ok"
echo "resolve_ns = $&resolve"
.endc
.end
