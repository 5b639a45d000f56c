.subckt ctdsm_top vdd vss iref clk4x rst_n inp inn dout cal_done cal_err

* CORE
xcore vdd vss iref clk4x rst_n inp inn dout cnt0 cnt1 dec cal pulse store_en integ_en rst1 cal1 park1 rst2 cal2 park2 aux refen refsel off
+ t1b7 t1b6 t1b5 t1b4 t1b3 t1b2 t1b1 t1b0 t1h t2b7 t2b6 t2b5 t2b4 t2b3 t2b2 t2b1 t2b0 t2h ctdsm

* CALIBRATION LOGIC
* Bridge thresholds follow the supply parameter. The logic's own clock-to-output delay is
* set on d_cosim, and the bridges add real edges, since XSPICE defaults every delay to 1 ns.
* Every bridge output drives the input inverter or gate of the cell that receives it.
abridgein [clk4x rst_n cnt0 cnt1 dec] [dclk4x drst_n dcnt0 dcnt1 ddec] ctdsm_cal_in
acal [dclk4x drst_n dcnt0 dcnt1 ddec]
+ [dt1b7 dt1b6 dt1b5 dt1b4 dt1b3 dt1b2 dt1b1 dt1b0 dt1h dt2b7 dt2b6 dt2b5 dt2b4 dt2b3 dt2b2 dt2b1 dt2b0 dt2h
+ doff drst1 dcal1 dpark1 drst2 dcal2 dpark2 daux drefen drefsel dcal dpulse dstore_en dinteg_en dcal_done dcal_err] ctdsm_cal_logic
* The outputs that reset high (t1b7, t2b7, rst1, cal1, rst2, park2, refen, refsel, cal) leave the wrapper
* inverted and pass an inverting bridge, so that d_cosim's all-zero outputs in the operating point give the
* reset levels and nothing steps at t = 0.
abridgeout [dt1b6 dt1b5 dt1b4 dt1b3 dt1b2 dt1b1 dt1b0 dt1h dt2b6 dt2b5 dt2b4 dt2b3 dt2b2 dt2b1 dt2b0 dt2h
+ doff dpark1 dcal2 daux dpulse dstore_en dinteg_en]
+ [t1b6 t1b5 t1b4 t1b3 t1b2 t1b1 t1b0 t1h t2b6 t2b5 t2b4 t2b3 t2b2 t2b1 t2b0 t2h
+ off park1 cal2 aux pulse store_en integ_en] ctdsm_cal_out
abridgereset [dt1b7 dt2b7 drst1 dcal1 drst2 dpark2 drefen drefsel dcal]
+ [t1b7 t2b7 rst1 cal1 rst2 park2 refen refsel cal] ctdsm_cal_reset
abridgeflags [dcal_done dcal_err] [cal_done_bar cal_err_bar] ctdsm_cal_flags
.model ctdsm_cal_in adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=50p fall_delay=50p)
.model ctdsm_cal_logic d_cosim(simulation="ivlng" sim_args=["$ROOT/build/rtl/ctdsm_cal.vvp"] delay=350p)
.model ctdsm_cal_out dac_bridge(out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=150p t_fall=150p)
.model ctdsm_cal_reset dac_bridge(out_low={vdd} out_high=0 out_undef={vdd/2} t_rise=150p t_fall=150p)
.model ctdsm_cal_flags dac_bridge(out_low={vdd} out_high=0 out_undef={vdd/2} t_rise=150p t_fall=150p)

* FLAG DRIVERS
* The two flags leave the logic through an inverting bridge, so one kit inverter each gives the pins a CMOS
* driver with two transistors, the fewest that can drive a pin.
xinvcal_done cal_done_bar vss vss vdd vdd cal_done sky130_fd_sc_hd__inv_1 $ smallest, 20 fF of pin in 0.1 ns
xinvcal_err cal_err_bar vss vss vdd vdd cal_err sky130_fd_sc_hd__inv_1 $ smallest, 20 fF of pin in 0.1 ns

* WIRE LOADS
cwt1b7 t1b7 vss 10f $ about 100 um of route from the logic to the core
cwt1b6 t1b6 vss 10f $ about 100 um of route from the logic to the core
cwt1b5 t1b5 vss 10f $ about 100 um of route from the logic to the core
cwt1b4 t1b4 vss 10f $ about 100 um of route from the logic to the core
cwt1b3 t1b3 vss 10f $ about 100 um of route from the logic to the core
cwt1b2 t1b2 vss 10f $ about 100 um of route from the logic to the core
cwt1b1 t1b1 vss 10f $ about 100 um of route from the logic to the core
cwt1b0 t1b0 vss 10f $ about 100 um of route from the logic to the core
cwt1h t1h vss 10f $ about 100 um of route from the logic to the core
cwt2b7 t2b7 vss 10f $ about 100 um of route from the logic to the core
cwt2b6 t2b6 vss 10f $ about 100 um of route from the logic to the core
cwt2b5 t2b5 vss 10f $ about 100 um of route from the logic to the core
cwt2b4 t2b4 vss 10f $ about 100 um of route from the logic to the core
cwt2b3 t2b3 vss 10f $ about 100 um of route from the logic to the core
cwt2b2 t2b2 vss 10f $ about 100 um of route from the logic to the core
cwt2b1 t2b1 vss 10f $ about 100 um of route from the logic to the core
cwt2b0 t2b0 vss 10f $ about 100 um of route from the logic to the core
cwt2h t2h vss 10f $ about 100 um of route from the logic to the core
cwoff off vss 10f $ about 100 um of route from the logic to the core
cwrst1 rst1 vss 15f $ about 150 um of route from the logic to the core
cwcal1 cal1 vss 15f $ about 150 um of route from the logic to the core
cwpark1 park1 vss 15f $ about 150 um of route from the logic to the core
cwrst2 rst2 vss 15f $ about 150 um of route from the logic to the core
cwcal2 cal2 vss 15f $ about 150 um of route from the logic to the core
cwpark2 park2 vss 15f $ about 150 um of route from the logic to the core
cwaux aux vss 10f $ about 100 um of route from the logic to the core
cwrefen refen vss 10f $ about 100 um of route from the logic to the core
cwrefsel refsel vss 10f $ about 100 um of route from the logic to the core
cwcal cal vss 20f $ about 200 um of route from the logic to the core
cwpulse pulse vss 10f $ about 100 um of route from the logic to the core
cwstore_en store_en vss 10f $ about 100 um of route from the logic to the core
cwinteg_en integ_en vss 10f $ about 100 um of route from the logic to the core
.ends ctdsm_top
