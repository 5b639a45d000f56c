DAC1 and DAC2 pulse charge, RZ imbalance and count-0 leak

.param tclk=9.765625n

* SUPPLY AND BIAS
Vsupply vdd 0 {vdd}
Iref vdd iref 10u
Rref iref 0 100meg
Xbias vdd 0 iref pb pc nb nc vdd bias

* CLOCK AND RESET
Vclock clk_source 0 pulse(0 {vdd} 20n 100p 100p {tclk/2-100p} {tclk})
Rclock clk_source clk_in 50
Xclkbuf clk_in 0 0 vdd vdd clk4x sky130_fd_sc_hd__clkbuf_1
Vreset rst_source 0 pwl(0 0 15n 0 15.1n {vdd})
Rreset rst_source rst_in 50
Xrstbuf rst_in 0 0 vdd vdd rst_n sky130_fd_sc_hd__buf_2

* PHASE COUNTER
* Johnson counter, so one bit changes on each edge and the gated pulse has no glitch: 00 is count 0.
Xphase0 clk4x phase1_n rst_n 0 0 vdd vdd phase0 sky130_fd_sc_hd__dfrtp_1
Xphase1 clk4x phase0 rst_n 0 0 vdd vdd phase1 sky130_fd_sc_hd__dfrtp_1
Xphaseinv phase1 0 0 vdd vdd phase1_n sky130_fd_sc_hd__inv_1
Xpulse phase0 phase1 0 0 vdd vdd pulse_on sky130_fd_sc_hd__or2_1

* DECISIONS
* Each bit changes in the middle of count 0. Periods: none, up, dn, dn, up, none. Each up pulse is paired with a dn
* pulse over the same range of states, so a state-dependent charge does not read as RZ imbalance.
Vbitup up_source 0 pwl(0 0 54.18n 0 54.28n {vdd} 93.24n {vdd} 93.34n 0 171.37n 0 171.47n {vdd} 210.43n {vdd} 210.53n 0)
Rbitup up_source up_bit_in 1k
Xbitupbuf up_bit_in 0 0 vdd vdd up_bit sky130_fd_sc_hd__buf_2
Vbitdn dn_source 0 pwl(0 0 93.24n 0 93.34n {vdd} 171.37n {vdd} 171.47n 0)
Rbitdn dn_source dn_bit_in 1k
Xbitdnbuf dn_bit_in 0 0 vdd vdd dn_bit sky130_fd_sc_hd__buf_2

* RZ GATING AND DRIVERS
Xgateup up_bit pulse_on 0 0 vdd vdd up_gated sky130_fd_sc_hd__and2_1
Xgatedn dn_bit pulse_on 0 0 vdd vdd dn_gated sky130_fd_sc_hd__and2_1
Xdriveup up_gated 0 0 vdd vdd up sky130_fd_sc_hd__buf_2
Xdrivedn dn_gated 0 0 vdd vdd dn sky130_fd_sc_hd__buf_2

* DACS
Xdac1 vdd 0 d1p d1n i2p i2n cm1 cm1 pb pc nb nc up dn 0 0 0 vdd dac
Xdac2 vdd 0 d2p d2n cm2 pb pc nb nc up dn dac2
V1p d1p i1p 0
V1n d1n i1n 0
V2p d2p i2p 0
V2n d2n i2n 0

* INT1 WITH ITS TRIM AT CODE 128, FROM THE CORNER'S INPUT SOURCE
Vhigh hi 0 {vdd}
Xtrim1 vdd 0 pb pc i1p i1n oa1 ob1 rp1 hi 0 0 0 0 0 0 0 0 0 trim
Xint1 vdd 0 i1p i1n o1p o1n c1p c1n oa1 ob1 rp1 cm1 cmf1 cmf1 pb pc nb nc 0 0 0 int1
Rsp i1p 0 1meg
Rsn i1n 0 1meg
Csp i1p 0 {csrc}
Csn i1n 0 {csrc}

* INT2 WITH ITS TRIM AT CODE 128, FED BY INT1 AND PARKED
Xtrim2 vdd 0 pb pc i2p i2n oa2 ob2 rp2 hi 0 0 0 0 0 0 0 0 0 trim2
Xint2 vdd 0 i2p i2n o2p o2n c2p c2n oa2 ob2 rp2 cm2 cmf2 cmf2 pb pc nb nc 0 0 hi int2
Vo1p o1p i2p 0
Vo1n o1n i2n 0

.control
set num_threads=1
save i(v1p) i(v1n) i(v2p) i(v2n) v(i1p) v(i1n)
tran 5p 214n 0 30p

* Period n runs from the middle of its count 0 to the middle of the next one, so each window holds one whole pulse.
let tclk = 9.765625e-9
let period = 4 * tclk
let start = 20e-9 - tclk + tclk / 2
let t1 = start + period
let t2 = start + 2 * period
let t3 = start + 3 * period
let t4 = start + 4 * period
let t5 = start + 5 * period
meas tran q1p_up_a integ i(v1p) from=$&t1 to=$&t2
meas tran q1n_up_a integ i(v1n) from=$&t1 to=$&t2
meas tran q1p_dn_a integ i(v1p) from=$&t2 to=$&t3
meas tran q1n_dn_a integ i(v1n) from=$&t2 to=$&t3
meas tran q1p_dn_b integ i(v1p) from=$&t3 to=$&t4
meas tran q1n_dn_b integ i(v1n) from=$&t3 to=$&t4
meas tran q1p_up_b integ i(v1p) from=$&t4 to=$&t5
meas tran q1n_up_b integ i(v1n) from=$&t4 to=$&t5
meas tran q2p_up_a integ i(v2p) from=$&t1 to=$&t2
meas tran q2n_up_a integ i(v2n) from=$&t1 to=$&t2
meas tran q2p_dn_a integ i(v2p) from=$&t2 to=$&t3
meas tran q2n_dn_a integ i(v2n) from=$&t2 to=$&t3
meas tran q2p_dn_b integ i(v2p) from=$&t3 to=$&t4
meas tran q2n_dn_b integ i(v2n) from=$&t3 to=$&t4
meas tran q2p_up_b integ i(v2p) from=$&t4 to=$&t5
meas tran q2n_up_b integ i(v2n) from=$&t4 to=$&t5

* The ammeters read current from the DAC into each node; the differential charge is half the difference.
let q1_up = (q1p_up_a - q1n_up_a + q1p_up_b - q1n_up_b) / 4
let q1_dn = (q1p_dn_a - q1n_dn_a + q1p_dn_b - q1n_dn_b) / 4
let q2_up = (q2p_up_a - q2n_up_a + q2p_up_b - q2n_up_b) / 4
let q2_dn = (q2p_dn_a - q2n_dn_a + q2p_dn_b - q2n_dn_b) / 4
let ip1 = 21.333e-6
let ip2 = 8.667e-6
let ifs = 16e-6
let dac1_ratio = (q1_up - q1_dn) / 2 / (0.75 * period * ip1)
let dac2_ratio = (q2_up - q2_dn) / 2 / (0.75 * period * ip2)
let imbalance = 100 * (q1_up + q1_dn) / (2 * period * ifs)

* LEAK ACROSS COUNT 0
* State after one up pulse, read once the pulse edge has passed and again at the next count 1 edge. The loss is
* scaled from that 8.3 ns span to the whole count.
let count0 = 20e-9 + 7 * tclk
let leak_from = count0 + 1.5e-9
let leak_to = count0 + tclk
meas tran vp_from find v(i1p) at=$&leak_from
meas tran vn_from find v(i1n) at=$&leak_from
meas tran vp_to find v(i1p) at=$&leak_to
meas tran vn_to find v(i1n) at=$&leak_to
let state_from = vp_from - vn_from
let state_to = vp_to - vn_to
let leak = 100 * (state_from - state_to) / state_from * tclk / (leak_to - leak_from)

echo "dac1_charge_ratio = $&dac1_ratio"
echo "dac2_charge_ratio = $&dac2_ratio"
echo "rz_imbalance_pct = $&imbalance"
echo "leak_pct = $&leak"
let state_mv = 1000 * state_from
echo "state_mv = $&state_mv"
.endc
.end
