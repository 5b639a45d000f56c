.subckt ctdsm vdd vss iref clk4x rst_n inp inn dout cnt0 cnt1 dec cal pulse store_en integ_en rst1 cal1 park1 rst2 cal2 park2 aux refen refsel off
+ t1b7 t1b6 t1b5 t1b4 t1b3 t1b2 t1b1 t1b0 t1h t2b7 t2b6 t2b5 t2b4 t2b3 t2b2 t2b1 t2b0 t2h

* BIAS
xbias vdd vss iref pb pc nb nc rst_n bias $ one bias cell for every block

* FIRST INTEGRATOR
* The input pins are INT1's integrating nodes, so the source, the trim and DAC1 all sum there.
xtrim1 vdd vss pb pc inp inn oa1t ob1t rp1 t1b7 t1b6 t1b5 t1b4 t1b3 t1b2 t1b1 t1b0 t1h off trim $ INT1's 38 uA trim
* The output ammeters carry only source minus sink, so the sources have their own ammeters for the swing figure.
vb1p oa1t oa1 0
vb1n ob1t ob1 0
xint1 vdd vss inp inn o1p o1n c1p c1n oa1 ob1 rp1 cm1 cmf1 cmf1 pb pc nb nc rst1 cal1 park1 int1 $ c1 = 1/4
vd1p d1p inp 0
vd1n d1n inn 0
xdac1 vdd vss d1p d1n d1ap d1an cm1 ref pb pc nb nc d1up d1dn aux refen refsel rst_n dac $ I_P = 21.3 uA

* SECOND INTEGRATOR
xtrim2 vdd vss pb pc i2p i2n oa2t ob2t rp2 t2b7 t2b6 t2b5 t2b4 t2b3 t2b2 t2b1 t2b0 t2h off trim2 $ INT2's 13 uA trim
vb2p oa2t oa2 0
vb2n ob2t ob2 0
xint2 vdd vss i2p i2n o2p o2n c2p c2n oa2 ob2 rp2 cm2 cmf2 cmf2 pb pc nb nc rst2 cal2 park2 int2 $ c2 = 1/8
vo1p o1p i2p 0
vo1n o1n i2n 0
vd1ap d1ap i2p 0
vd1an d1an i2n 0
vd2p d2p i2p 0
vd2n d2n i2n 0
xdac2 vdd vss d2p d2n cm2 pb pc nb nc d2up d2dn dac2 $ d2 = 13/32 of I_P

* COMPARATOR
vo2p o2p qip 0
vo2n o2n qin 0
vc1p c1p calp 0
vc1n c1n caln 0
vc2p c2p calp 0
vc2n c2n caln 0
xcomp vdd vss qip qin calp caln ref pb nb latch cal store integ q qb comp $ resolves 50 nA in 2 ns at ss_cold

* CLOCK GENERATOR
xclkgen vdd vss clk4x rst_n q cal pulse store_en integ_en latch d1up d1dn d2up d2dn store integ cnt0 cnt1 dec dout
+ clkgen $ transistor leaf, flop and driver within 1.5 ns

* WIRE LOADS
* Estimated at 0.1 fF per um of minimum-width metal, with the integrators side by side, each DAC beside its
* integrator, and the comparator and clkgen beyond INT2.
cwclk clk4x vss 40f $ 400 um to the clock generator and the logic
cwd1up d1up vss 25f $ 250 um, clkgen to DAC1
cwd1dn d1dn vss 25f $ 250 um, clkgen to DAC1
cwd2up d2up vss 15f $ 150 um, clkgen to DAC2
cwd2dn d2dn vss 15f $ 150 um, clkgen to DAC2
cwlatch latch vss 10f $ 100 um to the comparator
cwstore store vss 10f $ 100 um to the comparator
cwinteg integ vss 10f $ 100 um to the comparator
cwq q vss 10f $ 100 um, comparator to clkgen
cwo1p i2p vss 30f $ 300 um, INT1 outputs across INT2 to its inputs
cwo1n i2n vss 30f $ 300 um, INT1 outputs across INT2 to its inputs
cwo2p qip vss 10f $ 100 um, INT2 to the comparator
cwo2n qin vss 10f $ 100 um, INT2 to the comparator
cwcalp calp vss 50f $ 500 um, both integrators to the comparator
cwcaln caln vss 50f $ 500 um, both integrators to the comparator
cwref ref vss 50f $ 500 um, DAC1 to the comparator
cwd1p d1p vss 10f $ 100 um, DAC1 to INT1
cwd1n d1n vss 10f $ 100 um, DAC1 to INT1
cwd1ap d1ap vss 30f $ 300 um, DAC1 to INT2
cwd1an d1an vss 30f $ 300 um, DAC1 to INT2
cwcm1 cm1 vss 10f $ 100 um, INT1 to DAC1's dump
cwcm2 cm2 vss 10f $ 100 um, INT2 to DAC2's dump
cwpb pb vss 100f $ 1 mm bias line to every block
cwpc pc vss 100f $ 1 mm bias line to every block
cwnb nb vss 100f $ 1 mm bias line to every block
cwnc nc vss 100f $ 1 mm bias line to every block
.ends ctdsm
