int1 and int2 common-mode loops broken with a Tian probe
.param vdd=1.8 csrc=1p
.param vi1=0 ii1=0 vi2=0 ii2=0
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include build/xschem/bias.spice
.include build/xschem/trim.spice
.include build/xschem/trim2.spice
.include build/xschem/int1.spice
.include build/xschem/int2.spice

* SUPPLY AND BIAS
Vsupply vdd 0 {vdd}
Iref vdd iref 10u
Rref iref vdd 100meg
Xbias vdd 0 iref pb pc nb nc vdd bias
Vhigh hi 0 {vdd}

* INPUT SOURCE
Rsp inp 0 1meg
Rsn inn 0 1meg
Csp inp 0 {csrc}
Csn inn 0 {csrc}

* INT1 AT CODE 128, LOOP BROKEN FROM cmo TO cmi
Xtrim1 vdd 0 pb pc inp inn oa1 ob1 rp1 hi 0 0 0 0 0 0 0 0 0 trim
Xint1 vdd 0 inp inn o1p o1n c1p c1n oa1 ob1 rp1 cm1 cmo1 cmi1 pb pc nb nc 0 0 0 int1
Vprobe1 cmi1 cmo1 dc 0 ac {vi1}
Iprobe1 0 cmo1 dc 0 ac {ii1}

* INT2 AT CODE 128, LOOP BROKEN FROM cmo TO cmi
Xtrim2 vdd 0 pb pc o1p o1n oa2 ob2 rp2 hi 0 0 0 0 0 0 0 0 0 trim2
Xint2 vdd 0 o1p o1n o2p o2n c2p c2n oa2 ob2 rp2 cm2 cmo2 cmi2 pb pc nb nc 0 0 0 int2
Vprobe2 cmi2 cmo2 dc 0 ac {vi2}
Iprobe2 0 cmo2 dc 0 ac {ii2}

* COMPARATOR IN CONVERSION, RESET PHASE
.include build/xschem/comp.spice
Xcomp vdd 0 o2p o2n ccp ccn cref pb nb 0 0 0 0 q qb comp
Cq q 0 5f
Cqb qb 0 5f

.control
set num_threads=1
save v(cmo1) v(cmi1) i(vprobe1) v(cmo2) v(cmi2) i(vprobe2)

* INT1, VOLTAGE THEN CURRENT INJECTION
alterparam vi1=1
reset
ac dec 20 100 1g
alterparam vi1=0
alterparam ii1=1
reset
ac dec 20 100 1g
alterparam ii1=0

* INT2, VOLTAGE THEN CURRENT INJECTION
alterparam vi2=1
reset
ac dec 20 100 1g
alterparam vi2=0
alterparam ii2=1
reset
ac dec 20 100 1g

* LOOP GAIN, T = (Tv Ti - 1)/(Tv + Ti + 2)
setplot ac4
let tv1 = -ac1.v(cmo1) / ac1.v(cmi1)
let iy1 = -ac2.i(vprobe1)
let ti1 = (1 - iy1) / iy1
let t1 = (tv1 * ti1 - 1) / (tv1 + ti1 + 2)
let tv2 = -ac3.v(cmo2) / ac3.v(cmi2)
let iy2 = -ac4.i(vprobe2)
let ti2 = (1 - iy2) / iy2
let t2 = (tv2 * ti2 - 1) / (tv2 + ti2 + 2)

* PHASE MARGIN AT THE FIRST UNITY CROSSING
let mag1 = abs(t1)
let ph1 = 180 / pi * cph(t1)
let mag2 = abs(t2)
let ph2 = 180 / pi * cph(t2)
let dc1 = db(mag1[0])
let dc2 = db(mag2[0])
echo "int1 loop gain at 100 Hz $&dc1 dB"
echo "int2 loop gain at 100 Hz $&dc2 dB"
meas ac fc1 when mag1=1 fall=1
meas ac phc1 find ph1 at=fc1
meas ac fc2 when mag2=1 fall=1
meas ac phc2 find ph2 at=fc2
let pm1 = 180 + phc1
let pm2 = 180 + phc2
echo "int1_pm_deg = $&pm1"
echo "int2_pm_deg = $&pm2"
.endc
.end
