int1 headroom at the highest trim code and at peak signal
.param vdd=1.8 csrc=1p
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include build/xschem/bias.spice
.include build/xschem/trim.spice
.include build/xschem/trim2.spice
.include build/xschem/int1.spice
.include build/xschem/int2.spice
.include build/xschem/comp.spice

* SUPPLY AND BIAS
Vsupply vdd 0 {vdd}
Iref vdd iref 10u
Rref iref vdd 100meg
Xbias vdd 0 iref pb pc nb nc vdd bias

* INT1 AND ITS TRIM
* All bits and half high until 2 us, then code 191 (10111111), above the code that trims INT1 at ss_hot.
Vhigh hi 0 {vdd}
Vcode lo 0 pwl(0 {vdd} 2u {vdd} 2.001u 0)
Xtrim1 vdd 0 pb pc inp inn oa1 ob1 rp1 hi lo hi hi hi hi hi hi lo lo trim
Xint1 vdd 0 inp inn o1p o1n c1p c1n oa1 ob1 rp1 cm1 cmf1 cmf1 pb pc nb nc rst1 0 0 int1
Vrst1 rst1 0 pwl(0 {vdd} 1u {vdd} 1.001u 0 2u 0 2.001u {vdd} 2.8u {vdd} 2.801u 0)

* INPUT SOURCE
* 16 uA differential for 3T gives the 6 uA per side state at nominal gm/C.
Iinp 0 inp pwl(0 0 3u 0 3.001u 8u 3.1172u 8u 3.1182u 0)
Iinn inn 0 pwl(0 0 3u 0 3.001u 8u 3.1172u 8u 3.1182u 0)
Rsp inp 0 1meg
Rsn inn 0 1meg
Csp inp 0 {csrc}
Csn inn 0 {csrc}

* LOAD, INT2 HELD IN RESET AT CODE 83, INTO THE COMPARATOR
Vop o1p i2p 0
Von o1n i2n 0
Xtrim2 vdd 0 pb pc i2p i2n oa2 ob2 rp2 0 hi 0 hi 0 0 hi hi 0 hi trim2
Xint2 vdd 0 i2p i2n o2p o2n c2p c2n oa2 ob2 rp2 cm2 cmf2 cmf2 pb pc nb nc hi 0 0 int2
Xcomp vdd 0 o2p o2n ccp ccn cref pb nb 0 0 0 0 q qb comp
Cq q 0 5f
Cqb qb 0 5f

.control
set num_threads=1
save i(vop) i(von)
save @m.xint1.xmna1.msky130_fd_pr__nfet_01v8[vds] @m.xint1.xmna1.msky130_fd_pr__nfet_01v8[vdsat]
save @m.xint1.xmca1.msky130_fd_pr__nfet_01v8_lvt[vds] @m.xint1.xmca1.msky130_fd_pr__nfet_01v8_lvt[vdsat]
save @m.xint1.xmna2.msky130_fd_pr__nfet_01v8[vds] @m.xint1.xmna2.msky130_fd_pr__nfet_01v8[vdsat]
save @m.xint1.xmca2.msky130_fd_pr__nfet_01v8_lvt[vds] @m.xint1.xmca2.msky130_fd_pr__nfet_01v8_lvt[vdsat]
save @m.xint1.xmnb1.msky130_fd_pr__nfet_01v8[vds] @m.xint1.xmnb1.msky130_fd_pr__nfet_01v8[vdsat]
save @m.xint1.xmcb1.msky130_fd_pr__nfet_01v8_lvt[vds] @m.xint1.xmcb1.msky130_fd_pr__nfet_01v8_lvt[vdsat]
save @m.xint1.xmnb2.msky130_fd_pr__nfet_01v8[vds] @m.xint1.xmnb2.msky130_fd_pr__nfet_01v8[vdsat]
save @m.xint1.xmcb2.msky130_fd_pr__nfet_01v8_lvt[vds] @m.xint1.xmcb2.msky130_fd_pr__nfet_01v8_lvt[vdsat]
save @m.xint1.xmnop.msky130_fd_pr__nfet_01v8[vds] @m.xint1.xmnop.msky130_fd_pr__nfet_01v8[vdsat]
save @m.xint1.xmcop.msky130_fd_pr__nfet_01v8_lvt[vds] @m.xint1.xmcop.msky130_fd_pr__nfet_01v8_lvt[vdsat]
save @m.xint1.xmnon.msky130_fd_pr__nfet_01v8[vds] @m.xint1.xmnon.msky130_fd_pr__nfet_01v8[vdsat]
save @m.xint1.xmcon.msky130_fd_pr__nfet_01v8_lvt[vds] @m.xint1.xmcon.msky130_fd_pr__nfet_01v8_lvt[vdsat]
save @m.xint1.xmnr.msky130_fd_pr__nfet_01v8[vds] @m.xint1.xmnr.msky130_fd_pr__nfet_01v8[vdsat]
save @m.xint1.xmcr.msky130_fd_pr__nfet_01v8_lvt[vds] @m.xint1.xmcr.msky130_fd_pr__nfet_01v8_lvt[vdsat]
save @m.xint1.xmsa.msky130_fd_pr__nfet_01v8[vds] @m.xint1.xmsa.msky130_fd_pr__nfet_01v8[vdsat]
save @m.xint1.xmsb.msky130_fd_pr__nfet_01v8[vds] @m.xint1.xmsb.msky130_fd_pr__nfet_01v8[vdsat]
save @m.xint1.xmsr.msky130_fd_pr__nfet_01v8[vds] @m.xint1.xmsr.msky130_fd_pr__nfet_01v8[vdsat]
save @m.xint1.xmpd.msky130_fd_pr__pfet_01v8_lvt[vds] @m.xint1.xmpd.msky130_fd_pr__pfet_01v8_lvt[vdsat]
save @m.xint1.xmpo.msky130_fd_pr__pfet_01v8_lvt[vds] @m.xint1.xmpo.msky130_fd_pr__pfet_01v8_lvt[vdsat]
save @m.xint1.xmph.msky130_fd_pr__pfet_01v8_lvt[vds] @m.xint1.xmph.msky130_fd_pr__pfet_01v8_lvt[vdsat]
save @m.xint1.xmnh.msky130_fd_pr__nfet_01v8[vds] @m.xint1.xmnh.msky130_fd_pr__nfet_01v8[vdsat]
save @m.xint1.xmpv.msky130_fd_pr__pfet_01v8_lvt[vds] @m.xint1.xmpv.msky130_fd_pr__pfet_01v8_lvt[vdsat]
save @m.xint1.xmnv.msky130_fd_pr__nfet_01v8[vds] @m.xint1.xmnv.msky130_fd_pr__nfet_01v8[vdsat]
save @m.xint1.xmfa.msky130_fd_pr__nfet_01v8[vds] @m.xint1.xmfa.msky130_fd_pr__nfet_01v8[vdsat]
save @m.xint1.xmfb.msky130_fd_pr__nfet_01v8[vds] @m.xint1.xmfb.msky130_fd_pr__nfet_01v8[vdsat]
save @m.xint1.xmdr.msky130_fd_pr__nfet_01v8[vds] @m.xint1.xmdr.msky130_fd_pr__nfet_01v8[vdsat]
save @m.xint1.xmdrc.msky130_fd_pr__nfet_01v8[vds] @m.xint1.xmdrc.msky130_fd_pr__nfet_01v8[vdsat]
save @m.xint1.xmdp.msky130_fd_pr__nfet_01v8[vds] @m.xint1.xmdp.msky130_fd_pr__nfet_01v8[vdsat]
save @m.xint1.xmdpc.msky130_fd_pr__nfet_01v8[vds] @m.xint1.xmdpc.msky130_fd_pr__nfet_01v8[vdsat]
save @m.xint1.xmdn.msky130_fd_pr__nfet_01v8[vds] @m.xint1.xmdn.msky130_fd_pr__nfet_01v8[vdsat]
save @m.xint1.xmdnc.msky130_fd_pr__nfet_01v8[vds] @m.xint1.xmdnc.msky130_fd_pr__nfet_01v8[vdsat]
save @m.xtrim1.xmpsaf.msky130_fd_pr__pfet_01v8_lvt[vds] @m.xtrim1.xmpsaf.msky130_fd_pr__pfet_01v8_lvt[vdsat]
save @m.xtrim1.xmcsaf.msky130_fd_pr__pfet_01v8_lvt[vds] @m.xtrim1.xmcsaf.msky130_fd_pr__pfet_01v8_lvt[vdsat]
save @m.xtrim1.xmpsah.msky130_fd_pr__pfet_01v8_lvt[vds] @m.xtrim1.xmpsah.msky130_fd_pr__pfet_01v8_lvt[vdsat]
save @m.xtrim1.xmlsah.msky130_fd_pr__pfet_01v8_lvt[vds] @m.xtrim1.xmlsah.msky130_fd_pr__pfet_01v8_lvt[vdsat]
save @m.xtrim1.xmpsa7.msky130_fd_pr__pfet_01v8_lvt[vds] @m.xtrim1.xmpsa7.msky130_fd_pr__pfet_01v8_lvt[vdsat]
save @m.xtrim1.xmlsa7.msky130_fd_pr__pfet_01v8_lvt[vds] @m.xtrim1.xmlsa7.msky130_fd_pr__pfet_01v8_lvt[vdsat]
save @m.xtrim1.xmpsa6.msky130_fd_pr__pfet_01v8_lvt[vds] @m.xtrim1.xmpsa6.msky130_fd_pr__pfet_01v8_lvt[vdsat]
save @m.xtrim1.xmlsa6.msky130_fd_pr__pfet_01v8_lvt[vds] @m.xtrim1.xmlsa6.msky130_fd_pr__pfet_01v8_lvt[vdsat]
save @m.xtrim1.xmpsa5.msky130_fd_pr__pfet_01v8_lvt[vds] @m.xtrim1.xmpsa5.msky130_fd_pr__pfet_01v8_lvt[vdsat]
save @m.xtrim1.xmlsa5.msky130_fd_pr__pfet_01v8_lvt[vds] @m.xtrim1.xmlsa5.msky130_fd_pr__pfet_01v8_lvt[vdsat]
save @m.xtrim1.xmpsa4.msky130_fd_pr__pfet_01v8_lvt[vds] @m.xtrim1.xmpsa4.msky130_fd_pr__pfet_01v8_lvt[vdsat]
save @m.xtrim1.xmlsa4.msky130_fd_pr__pfet_01v8_lvt[vds] @m.xtrim1.xmlsa4.msky130_fd_pr__pfet_01v8_lvt[vdsat]
save @m.xtrim1.xmpsa3.msky130_fd_pr__pfet_01v8_lvt[vds] @m.xtrim1.xmpsa3.msky130_fd_pr__pfet_01v8_lvt[vdsat]
save @m.xtrim1.xmlsa3.msky130_fd_pr__pfet_01v8_lvt[vds] @m.xtrim1.xmlsa3.msky130_fd_pr__pfet_01v8_lvt[vdsat]
save @m.xtrim1.xmpsa2.msky130_fd_pr__pfet_01v8_lvt[vds] @m.xtrim1.xmpsa2.msky130_fd_pr__pfet_01v8_lvt[vdsat]
save @m.xtrim1.xmlsa2.msky130_fd_pr__pfet_01v8_lvt[vds] @m.xtrim1.xmlsa2.msky130_fd_pr__pfet_01v8_lvt[vdsat]
save @m.xtrim1.xmpsa1.msky130_fd_pr__pfet_01v8_lvt[vds] @m.xtrim1.xmpsa1.msky130_fd_pr__pfet_01v8_lvt[vdsat]
save @m.xtrim1.xmlsa1.msky130_fd_pr__pfet_01v8_lvt[vds] @m.xtrim1.xmlsa1.msky130_fd_pr__pfet_01v8_lvt[vdsat]
save @m.xtrim1.xmpsa0.msky130_fd_pr__pfet_01v8_lvt[vds] @m.xtrim1.xmpsa0.msky130_fd_pr__pfet_01v8_lvt[vdsat]
save @m.xtrim1.xmlsa0.msky130_fd_pr__pfet_01v8_lvt[vds] @m.xtrim1.xmlsa0.msky130_fd_pr__pfet_01v8_lvt[vdsat]
save @m.xtrim1.xmpsbf.msky130_fd_pr__pfet_01v8_lvt[vds] @m.xtrim1.xmpsbf.msky130_fd_pr__pfet_01v8_lvt[vdsat]
save @m.xtrim1.xmcsbf.msky130_fd_pr__pfet_01v8_lvt[vds] @m.xtrim1.xmcsbf.msky130_fd_pr__pfet_01v8_lvt[vdsat]
save @m.xtrim1.xmpsbh.msky130_fd_pr__pfet_01v8_lvt[vds] @m.xtrim1.xmpsbh.msky130_fd_pr__pfet_01v8_lvt[vdsat]
save @m.xtrim1.xmlsbh.msky130_fd_pr__pfet_01v8_lvt[vds] @m.xtrim1.xmlsbh.msky130_fd_pr__pfet_01v8_lvt[vdsat]
save @m.xtrim1.xmpsb7.msky130_fd_pr__pfet_01v8_lvt[vds] @m.xtrim1.xmpsb7.msky130_fd_pr__pfet_01v8_lvt[vdsat]
save @m.xtrim1.xmlsb7.msky130_fd_pr__pfet_01v8_lvt[vds] @m.xtrim1.xmlsb7.msky130_fd_pr__pfet_01v8_lvt[vdsat]
save @m.xtrim1.xmpsb6.msky130_fd_pr__pfet_01v8_lvt[vds] @m.xtrim1.xmpsb6.msky130_fd_pr__pfet_01v8_lvt[vdsat]
save @m.xtrim1.xmlsb6.msky130_fd_pr__pfet_01v8_lvt[vds] @m.xtrim1.xmlsb6.msky130_fd_pr__pfet_01v8_lvt[vdsat]
save @m.xtrim1.xmpsb5.msky130_fd_pr__pfet_01v8_lvt[vds] @m.xtrim1.xmpsb5.msky130_fd_pr__pfet_01v8_lvt[vdsat]
save @m.xtrim1.xmlsb5.msky130_fd_pr__pfet_01v8_lvt[vds] @m.xtrim1.xmlsb5.msky130_fd_pr__pfet_01v8_lvt[vdsat]
save @m.xtrim1.xmpsb4.msky130_fd_pr__pfet_01v8_lvt[vds] @m.xtrim1.xmpsb4.msky130_fd_pr__pfet_01v8_lvt[vdsat]
save @m.xtrim1.xmlsb4.msky130_fd_pr__pfet_01v8_lvt[vds] @m.xtrim1.xmlsb4.msky130_fd_pr__pfet_01v8_lvt[vdsat]
save @m.xtrim1.xmpsb3.msky130_fd_pr__pfet_01v8_lvt[vds] @m.xtrim1.xmpsb3.msky130_fd_pr__pfet_01v8_lvt[vdsat]
save @m.xtrim1.xmlsb3.msky130_fd_pr__pfet_01v8_lvt[vds] @m.xtrim1.xmlsb3.msky130_fd_pr__pfet_01v8_lvt[vdsat]
save @m.xtrim1.xmpsb2.msky130_fd_pr__pfet_01v8_lvt[vds] @m.xtrim1.xmpsb2.msky130_fd_pr__pfet_01v8_lvt[vdsat]
save @m.xtrim1.xmlsb2.msky130_fd_pr__pfet_01v8_lvt[vds] @m.xtrim1.xmlsb2.msky130_fd_pr__pfet_01v8_lvt[vdsat]
save @m.xtrim1.xmpsb1.msky130_fd_pr__pfet_01v8_lvt[vds] @m.xtrim1.xmpsb1.msky130_fd_pr__pfet_01v8_lvt[vdsat]
save @m.xtrim1.xmlsb1.msky130_fd_pr__pfet_01v8_lvt[vds] @m.xtrim1.xmlsb1.msky130_fd_pr__pfet_01v8_lvt[vdsat]
save @m.xtrim1.xmpsb0.msky130_fd_pr__pfet_01v8_lvt[vds] @m.xtrim1.xmpsb0.msky130_fd_pr__pfet_01v8_lvt[vdsat]
save @m.xtrim1.xmlsb0.msky130_fd_pr__pfet_01v8_lvt[vds] @m.xtrim1.xmlsb0.msky130_fd_pr__pfet_01v8_lvt[vdsat]
save @m.xtrim1.xmpoaf.msky130_fd_pr__pfet_01v8_lvt[vds] @m.xtrim1.xmpoaf.msky130_fd_pr__pfet_01v8_lvt[vdsat]
save @m.xtrim1.xmcoaf.msky130_fd_pr__pfet_01v8_lvt[vds] @m.xtrim1.xmcoaf.msky130_fd_pr__pfet_01v8_lvt[vdsat]
save @m.xtrim1.xmpoah1.msky130_fd_pr__pfet_01v8_lvt[vds] @m.xtrim1.xmpoah1.msky130_fd_pr__pfet_01v8_lvt[vdsat]
save @m.xtrim1.xmloah.msky130_fd_pr__pfet_01v8_lvt[vds] @m.xtrim1.xmloah.msky130_fd_pr__pfet_01v8_lvt[vdsat]
save @m.xtrim1.xmpoa7.msky130_fd_pr__pfet_01v8_lvt[vds] @m.xtrim1.xmpoa7.msky130_fd_pr__pfet_01v8_lvt[vdsat]
save @m.xtrim1.xmloa7.msky130_fd_pr__pfet_01v8_lvt[vds] @m.xtrim1.xmloa7.msky130_fd_pr__pfet_01v8_lvt[vdsat]
save @m.xtrim1.xmpoa6.msky130_fd_pr__pfet_01v8_lvt[vds] @m.xtrim1.xmpoa6.msky130_fd_pr__pfet_01v8_lvt[vdsat]
save @m.xtrim1.xmloa6.msky130_fd_pr__pfet_01v8_lvt[vds] @m.xtrim1.xmloa6.msky130_fd_pr__pfet_01v8_lvt[vdsat]
save @m.xtrim1.xmpoa5.msky130_fd_pr__pfet_01v8_lvt[vds] @m.xtrim1.xmpoa5.msky130_fd_pr__pfet_01v8_lvt[vdsat]
save @m.xtrim1.xmloa5.msky130_fd_pr__pfet_01v8_lvt[vds] @m.xtrim1.xmloa5.msky130_fd_pr__pfet_01v8_lvt[vdsat]
save @m.xtrim1.xmpoa4.msky130_fd_pr__pfet_01v8_lvt[vds] @m.xtrim1.xmpoa4.msky130_fd_pr__pfet_01v8_lvt[vdsat]
save @m.xtrim1.xmloa4.msky130_fd_pr__pfet_01v8_lvt[vds] @m.xtrim1.xmloa4.msky130_fd_pr__pfet_01v8_lvt[vdsat]
save @m.xtrim1.xmpoa3.msky130_fd_pr__pfet_01v8_lvt[vds] @m.xtrim1.xmpoa3.msky130_fd_pr__pfet_01v8_lvt[vdsat]
save @m.xtrim1.xmloa3.msky130_fd_pr__pfet_01v8_lvt[vds] @m.xtrim1.xmloa3.msky130_fd_pr__pfet_01v8_lvt[vdsat]
save @m.xtrim1.xmpoa2.msky130_fd_pr__pfet_01v8_lvt[vds] @m.xtrim1.xmpoa2.msky130_fd_pr__pfet_01v8_lvt[vdsat]
save @m.xtrim1.xmloa2.msky130_fd_pr__pfet_01v8_lvt[vds] @m.xtrim1.xmloa2.msky130_fd_pr__pfet_01v8_lvt[vdsat]
save @m.xtrim1.xmpoa1.msky130_fd_pr__pfet_01v8_lvt[vds] @m.xtrim1.xmpoa1.msky130_fd_pr__pfet_01v8_lvt[vdsat]
save @m.xtrim1.xmloa1.msky130_fd_pr__pfet_01v8_lvt[vds] @m.xtrim1.xmloa1.msky130_fd_pr__pfet_01v8_lvt[vdsat]
save @m.xtrim1.xmpoa0.msky130_fd_pr__pfet_01v8_lvt[vds] @m.xtrim1.xmpoa0.msky130_fd_pr__pfet_01v8_lvt[vdsat]
save @m.xtrim1.xmloa0.msky130_fd_pr__pfet_01v8_lvt[vds] @m.xtrim1.xmloa0.msky130_fd_pr__pfet_01v8_lvt[vdsat]
save @m.xtrim1.xmpobf.msky130_fd_pr__pfet_01v8_lvt[vds] @m.xtrim1.xmpobf.msky130_fd_pr__pfet_01v8_lvt[vdsat]
save @m.xtrim1.xmcobf.msky130_fd_pr__pfet_01v8_lvt[vds] @m.xtrim1.xmcobf.msky130_fd_pr__pfet_01v8_lvt[vdsat]
save @m.xtrim1.xmpobh1.msky130_fd_pr__pfet_01v8_lvt[vds] @m.xtrim1.xmpobh1.msky130_fd_pr__pfet_01v8_lvt[vdsat]
save @m.xtrim1.xmlobh.msky130_fd_pr__pfet_01v8_lvt[vds] @m.xtrim1.xmlobh.msky130_fd_pr__pfet_01v8_lvt[vdsat]
save @m.xtrim1.xmpob7.msky130_fd_pr__pfet_01v8_lvt[vds] @m.xtrim1.xmpob7.msky130_fd_pr__pfet_01v8_lvt[vdsat]
save @m.xtrim1.xmlob7.msky130_fd_pr__pfet_01v8_lvt[vds] @m.xtrim1.xmlob7.msky130_fd_pr__pfet_01v8_lvt[vdsat]
save @m.xtrim1.xmpob6.msky130_fd_pr__pfet_01v8_lvt[vds] @m.xtrim1.xmpob6.msky130_fd_pr__pfet_01v8_lvt[vdsat]
save @m.xtrim1.xmlob6.msky130_fd_pr__pfet_01v8_lvt[vds] @m.xtrim1.xmlob6.msky130_fd_pr__pfet_01v8_lvt[vdsat]
save @m.xtrim1.xmpob5.msky130_fd_pr__pfet_01v8_lvt[vds] @m.xtrim1.xmpob5.msky130_fd_pr__pfet_01v8_lvt[vdsat]
save @m.xtrim1.xmlob5.msky130_fd_pr__pfet_01v8_lvt[vds] @m.xtrim1.xmlob5.msky130_fd_pr__pfet_01v8_lvt[vdsat]
save @m.xtrim1.xmpob4.msky130_fd_pr__pfet_01v8_lvt[vds] @m.xtrim1.xmpob4.msky130_fd_pr__pfet_01v8_lvt[vdsat]
save @m.xtrim1.xmlob4.msky130_fd_pr__pfet_01v8_lvt[vds] @m.xtrim1.xmlob4.msky130_fd_pr__pfet_01v8_lvt[vdsat]
save @m.xtrim1.xmpob3.msky130_fd_pr__pfet_01v8_lvt[vds] @m.xtrim1.xmpob3.msky130_fd_pr__pfet_01v8_lvt[vdsat]
save @m.xtrim1.xmlob3.msky130_fd_pr__pfet_01v8_lvt[vds] @m.xtrim1.xmlob3.msky130_fd_pr__pfet_01v8_lvt[vdsat]
save @m.xtrim1.xmpob2.msky130_fd_pr__pfet_01v8_lvt[vds] @m.xtrim1.xmpob2.msky130_fd_pr__pfet_01v8_lvt[vdsat]
save @m.xtrim1.xmlob2.msky130_fd_pr__pfet_01v8_lvt[vds] @m.xtrim1.xmlob2.msky130_fd_pr__pfet_01v8_lvt[vdsat]
save @m.xtrim1.xmpob1.msky130_fd_pr__pfet_01v8_lvt[vds] @m.xtrim1.xmpob1.msky130_fd_pr__pfet_01v8_lvt[vdsat]
save @m.xtrim1.xmlob1.msky130_fd_pr__pfet_01v8_lvt[vds] @m.xtrim1.xmlob1.msky130_fd_pr__pfet_01v8_lvt[vdsat]
save @m.xtrim1.xmpob0.msky130_fd_pr__pfet_01v8_lvt[vds] @m.xtrim1.xmpob0.msky130_fd_pr__pfet_01v8_lvt[vdsat]
save @m.xtrim1.xmlob0.msky130_fd_pr__pfet_01v8_lvt[vds] @m.xtrim1.xmlob0.msky130_fd_pr__pfet_01v8_lvt[vdsat]
save @m.xtrim1.xmprpf.msky130_fd_pr__pfet_01v8_lvt[vds] @m.xtrim1.xmprpf.msky130_fd_pr__pfet_01v8_lvt[vdsat]
save @m.xtrim1.xmcrpf.msky130_fd_pr__pfet_01v8_lvt[vds] @m.xtrim1.xmcrpf.msky130_fd_pr__pfet_01v8_lvt[vdsat]
save @m.xtrim1.xmprph1.msky130_fd_pr__pfet_01v8_lvt[vds] @m.xtrim1.xmprph1.msky130_fd_pr__pfet_01v8_lvt[vdsat]
save @m.xtrim1.xmlrph.msky130_fd_pr__pfet_01v8_lvt[vds] @m.xtrim1.xmlrph.msky130_fd_pr__pfet_01v8_lvt[vdsat]
save @m.xtrim1.xmprp7.msky130_fd_pr__pfet_01v8_lvt[vds] @m.xtrim1.xmprp7.msky130_fd_pr__pfet_01v8_lvt[vdsat]
save @m.xtrim1.xmlrp7.msky130_fd_pr__pfet_01v8_lvt[vds] @m.xtrim1.xmlrp7.msky130_fd_pr__pfet_01v8_lvt[vdsat]
save @m.xtrim1.xmprp6.msky130_fd_pr__pfet_01v8_lvt[vds] @m.xtrim1.xmprp6.msky130_fd_pr__pfet_01v8_lvt[vdsat]
save @m.xtrim1.xmlrp6.msky130_fd_pr__pfet_01v8_lvt[vds] @m.xtrim1.xmlrp6.msky130_fd_pr__pfet_01v8_lvt[vdsat]
save @m.xtrim1.xmprp5.msky130_fd_pr__pfet_01v8_lvt[vds] @m.xtrim1.xmprp5.msky130_fd_pr__pfet_01v8_lvt[vdsat]
save @m.xtrim1.xmlrp5.msky130_fd_pr__pfet_01v8_lvt[vds] @m.xtrim1.xmlrp5.msky130_fd_pr__pfet_01v8_lvt[vdsat]
save @m.xtrim1.xmprp4.msky130_fd_pr__pfet_01v8_lvt[vds] @m.xtrim1.xmprp4.msky130_fd_pr__pfet_01v8_lvt[vdsat]
save @m.xtrim1.xmlrp4.msky130_fd_pr__pfet_01v8_lvt[vds] @m.xtrim1.xmlrp4.msky130_fd_pr__pfet_01v8_lvt[vdsat]
save @m.xtrim1.xmprp3.msky130_fd_pr__pfet_01v8_lvt[vds] @m.xtrim1.xmprp3.msky130_fd_pr__pfet_01v8_lvt[vdsat]
save @m.xtrim1.xmlrp3.msky130_fd_pr__pfet_01v8_lvt[vds] @m.xtrim1.xmlrp3.msky130_fd_pr__pfet_01v8_lvt[vdsat]
save @m.xtrim1.xmprp2.msky130_fd_pr__pfet_01v8_lvt[vds] @m.xtrim1.xmprp2.msky130_fd_pr__pfet_01v8_lvt[vdsat]
save @m.xtrim1.xmlrp2.msky130_fd_pr__pfet_01v8_lvt[vds] @m.xtrim1.xmlrp2.msky130_fd_pr__pfet_01v8_lvt[vdsat]
save @m.xtrim1.xmprp1.msky130_fd_pr__pfet_01v8_lvt[vds] @m.xtrim1.xmprp1.msky130_fd_pr__pfet_01v8_lvt[vdsat]
save @m.xtrim1.xmlrp1.msky130_fd_pr__pfet_01v8_lvt[vds] @m.xtrim1.xmlrp1.msky130_fd_pr__pfet_01v8_lvt[vdsat]
save @m.xtrim1.xmprp0.msky130_fd_pr__pfet_01v8_lvt[vds] @m.xtrim1.xmprp0.msky130_fd_pr__pfet_01v8_lvt[vdsat]
save @m.xtrim1.xmlrp0.msky130_fd_pr__pfet_01v8_lvt[vds] @m.xtrim1.xmlrp0.msky130_fd_pr__pfet_01v8_lvt[vdsat]
tran 2n 3.4u

* STATE AT PEAK SIGNAL
let diff = i(vop) - i(von)
meas tran d0 avg diff from=2.9u to=3u
meas tran d1 avg diff from=3.25u to=3.35u
let state = (d1 - d0) / 2 * 1e6
echo "peak signal state $&state uA per side"

* MARGINS
let h0 = abs(@m.xint1.xmna1.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xint1.xmna1.msky130_fd_pr__nfet_01v8[vdsat])
let h1 = abs(@m.xint1.xmca1.msky130_fd_pr__nfet_01v8_lvt[vds]) - abs(@m.xint1.xmca1.msky130_fd_pr__nfet_01v8_lvt[vdsat])
let h2 = abs(@m.xint1.xmna2.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xint1.xmna2.msky130_fd_pr__nfet_01v8[vdsat])
let h3 = abs(@m.xint1.xmca2.msky130_fd_pr__nfet_01v8_lvt[vds]) - abs(@m.xint1.xmca2.msky130_fd_pr__nfet_01v8_lvt[vdsat])
let h4 = abs(@m.xint1.xmnb1.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xint1.xmnb1.msky130_fd_pr__nfet_01v8[vdsat])
let h5 = abs(@m.xint1.xmcb1.msky130_fd_pr__nfet_01v8_lvt[vds]) - abs(@m.xint1.xmcb1.msky130_fd_pr__nfet_01v8_lvt[vdsat])
let h6 = abs(@m.xint1.xmnb2.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xint1.xmnb2.msky130_fd_pr__nfet_01v8[vdsat])
let h7 = abs(@m.xint1.xmcb2.msky130_fd_pr__nfet_01v8_lvt[vds]) - abs(@m.xint1.xmcb2.msky130_fd_pr__nfet_01v8_lvt[vdsat])
let h8 = abs(@m.xint1.xmnop.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xint1.xmnop.msky130_fd_pr__nfet_01v8[vdsat])
let h9 = abs(@m.xint1.xmcop.msky130_fd_pr__nfet_01v8_lvt[vds]) - abs(@m.xint1.xmcop.msky130_fd_pr__nfet_01v8_lvt[vdsat])
let h10 = abs(@m.xint1.xmnon.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xint1.xmnon.msky130_fd_pr__nfet_01v8[vdsat])
let h11 = abs(@m.xint1.xmcon.msky130_fd_pr__nfet_01v8_lvt[vds]) - abs(@m.xint1.xmcon.msky130_fd_pr__nfet_01v8_lvt[vdsat])
let h12 = abs(@m.xint1.xmnr.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xint1.xmnr.msky130_fd_pr__nfet_01v8[vdsat])
let h13 = abs(@m.xint1.xmcr.msky130_fd_pr__nfet_01v8_lvt[vds]) - abs(@m.xint1.xmcr.msky130_fd_pr__nfet_01v8_lvt[vdsat])
let h14 = abs(@m.xint1.xmsa.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xint1.xmsa.msky130_fd_pr__nfet_01v8[vdsat])
let h15 = abs(@m.xint1.xmsb.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xint1.xmsb.msky130_fd_pr__nfet_01v8[vdsat])
let h16 = abs(@m.xint1.xmsr.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xint1.xmsr.msky130_fd_pr__nfet_01v8[vdsat])
let h17 = abs(@m.xint1.xmpd.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xint1.xmpd.msky130_fd_pr__pfet_01v8_lvt[vdsat])
let h18 = abs(@m.xint1.xmpo.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xint1.xmpo.msky130_fd_pr__pfet_01v8_lvt[vdsat])
let h19 = abs(@m.xint1.xmph.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xint1.xmph.msky130_fd_pr__pfet_01v8_lvt[vdsat])
let h20 = abs(@m.xint1.xmnh.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xint1.xmnh.msky130_fd_pr__nfet_01v8[vdsat])
let h21 = abs(@m.xint1.xmpv.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xint1.xmpv.msky130_fd_pr__pfet_01v8_lvt[vdsat])
let h22 = abs(@m.xint1.xmnv.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xint1.xmnv.msky130_fd_pr__nfet_01v8[vdsat])
let h23 = abs(@m.xint1.xmfa.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xint1.xmfa.msky130_fd_pr__nfet_01v8[vdsat])
let h24 = abs(@m.xint1.xmfb.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xint1.xmfb.msky130_fd_pr__nfet_01v8[vdsat])
let h25 = abs(@m.xint1.xmdr.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xint1.xmdr.msky130_fd_pr__nfet_01v8[vdsat])
let h26 = abs(@m.xint1.xmdrc.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xint1.xmdrc.msky130_fd_pr__nfet_01v8[vdsat])
let h27 = abs(@m.xint1.xmdp.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xint1.xmdp.msky130_fd_pr__nfet_01v8[vdsat])
let h28 = abs(@m.xint1.xmdpc.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xint1.xmdpc.msky130_fd_pr__nfet_01v8[vdsat])
let h29 = abs(@m.xint1.xmdn.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xint1.xmdn.msky130_fd_pr__nfet_01v8[vdsat])
let h30 = abs(@m.xint1.xmdnc.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xint1.xmdnc.msky130_fd_pr__nfet_01v8[vdsat])
let h31 = abs(@m.xtrim1.xmpsaf.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xtrim1.xmpsaf.msky130_fd_pr__pfet_01v8_lvt[vdsat])
let h32 = abs(@m.xtrim1.xmcsaf.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xtrim1.xmcsaf.msky130_fd_pr__pfet_01v8_lvt[vdsat])
let h33 = abs(@m.xtrim1.xmpsah.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xtrim1.xmpsah.msky130_fd_pr__pfet_01v8_lvt[vdsat])
let h34 = abs(@m.xtrim1.xmlsah.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xtrim1.xmlsah.msky130_fd_pr__pfet_01v8_lvt[vdsat])
let h35 = abs(@m.xtrim1.xmpsa7.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xtrim1.xmpsa7.msky130_fd_pr__pfet_01v8_lvt[vdsat])
let h36 = abs(@m.xtrim1.xmlsa7.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xtrim1.xmlsa7.msky130_fd_pr__pfet_01v8_lvt[vdsat])
let h37 = abs(@m.xtrim1.xmpsa6.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xtrim1.xmpsa6.msky130_fd_pr__pfet_01v8_lvt[vdsat])
let h38 = abs(@m.xtrim1.xmlsa6.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xtrim1.xmlsa6.msky130_fd_pr__pfet_01v8_lvt[vdsat])
let h39 = abs(@m.xtrim1.xmpsa5.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xtrim1.xmpsa5.msky130_fd_pr__pfet_01v8_lvt[vdsat])
let h40 = abs(@m.xtrim1.xmlsa5.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xtrim1.xmlsa5.msky130_fd_pr__pfet_01v8_lvt[vdsat])
let h41 = abs(@m.xtrim1.xmpsa4.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xtrim1.xmpsa4.msky130_fd_pr__pfet_01v8_lvt[vdsat])
let h42 = abs(@m.xtrim1.xmlsa4.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xtrim1.xmlsa4.msky130_fd_pr__pfet_01v8_lvt[vdsat])
let h43 = abs(@m.xtrim1.xmpsa3.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xtrim1.xmpsa3.msky130_fd_pr__pfet_01v8_lvt[vdsat])
let h44 = abs(@m.xtrim1.xmlsa3.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xtrim1.xmlsa3.msky130_fd_pr__pfet_01v8_lvt[vdsat])
let h45 = abs(@m.xtrim1.xmpsa2.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xtrim1.xmpsa2.msky130_fd_pr__pfet_01v8_lvt[vdsat])
let h46 = abs(@m.xtrim1.xmlsa2.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xtrim1.xmlsa2.msky130_fd_pr__pfet_01v8_lvt[vdsat])
let h47 = abs(@m.xtrim1.xmpsa1.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xtrim1.xmpsa1.msky130_fd_pr__pfet_01v8_lvt[vdsat])
let h48 = abs(@m.xtrim1.xmlsa1.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xtrim1.xmlsa1.msky130_fd_pr__pfet_01v8_lvt[vdsat])
let h49 = abs(@m.xtrim1.xmpsa0.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xtrim1.xmpsa0.msky130_fd_pr__pfet_01v8_lvt[vdsat])
let h50 = abs(@m.xtrim1.xmlsa0.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xtrim1.xmlsa0.msky130_fd_pr__pfet_01v8_lvt[vdsat])
let h51 = abs(@m.xtrim1.xmpsbf.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xtrim1.xmpsbf.msky130_fd_pr__pfet_01v8_lvt[vdsat])
let h52 = abs(@m.xtrim1.xmcsbf.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xtrim1.xmcsbf.msky130_fd_pr__pfet_01v8_lvt[vdsat])
let h53 = abs(@m.xtrim1.xmpsbh.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xtrim1.xmpsbh.msky130_fd_pr__pfet_01v8_lvt[vdsat])
let h54 = abs(@m.xtrim1.xmlsbh.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xtrim1.xmlsbh.msky130_fd_pr__pfet_01v8_lvt[vdsat])
let h55 = abs(@m.xtrim1.xmpsb7.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xtrim1.xmpsb7.msky130_fd_pr__pfet_01v8_lvt[vdsat])
let h56 = abs(@m.xtrim1.xmlsb7.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xtrim1.xmlsb7.msky130_fd_pr__pfet_01v8_lvt[vdsat])
let h57 = abs(@m.xtrim1.xmpsb6.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xtrim1.xmpsb6.msky130_fd_pr__pfet_01v8_lvt[vdsat])
let h58 = abs(@m.xtrim1.xmlsb6.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xtrim1.xmlsb6.msky130_fd_pr__pfet_01v8_lvt[vdsat])
let h59 = abs(@m.xtrim1.xmpsb5.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xtrim1.xmpsb5.msky130_fd_pr__pfet_01v8_lvt[vdsat])
let h60 = abs(@m.xtrim1.xmlsb5.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xtrim1.xmlsb5.msky130_fd_pr__pfet_01v8_lvt[vdsat])
let h61 = abs(@m.xtrim1.xmpsb4.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xtrim1.xmpsb4.msky130_fd_pr__pfet_01v8_lvt[vdsat])
let h62 = abs(@m.xtrim1.xmlsb4.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xtrim1.xmlsb4.msky130_fd_pr__pfet_01v8_lvt[vdsat])
let h63 = abs(@m.xtrim1.xmpsb3.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xtrim1.xmpsb3.msky130_fd_pr__pfet_01v8_lvt[vdsat])
let h64 = abs(@m.xtrim1.xmlsb3.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xtrim1.xmlsb3.msky130_fd_pr__pfet_01v8_lvt[vdsat])
let h65 = abs(@m.xtrim1.xmpsb2.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xtrim1.xmpsb2.msky130_fd_pr__pfet_01v8_lvt[vdsat])
let h66 = abs(@m.xtrim1.xmlsb2.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xtrim1.xmlsb2.msky130_fd_pr__pfet_01v8_lvt[vdsat])
let h67 = abs(@m.xtrim1.xmpsb1.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xtrim1.xmpsb1.msky130_fd_pr__pfet_01v8_lvt[vdsat])
let h68 = abs(@m.xtrim1.xmlsb1.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xtrim1.xmlsb1.msky130_fd_pr__pfet_01v8_lvt[vdsat])
let h69 = abs(@m.xtrim1.xmpsb0.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xtrim1.xmpsb0.msky130_fd_pr__pfet_01v8_lvt[vdsat])
let h70 = abs(@m.xtrim1.xmlsb0.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xtrim1.xmlsb0.msky130_fd_pr__pfet_01v8_lvt[vdsat])
let h71 = abs(@m.xtrim1.xmpoaf.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xtrim1.xmpoaf.msky130_fd_pr__pfet_01v8_lvt[vdsat])
let h72 = abs(@m.xtrim1.xmcoaf.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xtrim1.xmcoaf.msky130_fd_pr__pfet_01v8_lvt[vdsat])
let h73 = abs(@m.xtrim1.xmpoah1.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xtrim1.xmpoah1.msky130_fd_pr__pfet_01v8_lvt[vdsat])
let h74 = abs(@m.xtrim1.xmloah.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xtrim1.xmloah.msky130_fd_pr__pfet_01v8_lvt[vdsat])
let h75 = abs(@m.xtrim1.xmpoa7.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xtrim1.xmpoa7.msky130_fd_pr__pfet_01v8_lvt[vdsat])
let h76 = abs(@m.xtrim1.xmloa7.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xtrim1.xmloa7.msky130_fd_pr__pfet_01v8_lvt[vdsat])
let h77 = abs(@m.xtrim1.xmpoa6.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xtrim1.xmpoa6.msky130_fd_pr__pfet_01v8_lvt[vdsat])
let h78 = abs(@m.xtrim1.xmloa6.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xtrim1.xmloa6.msky130_fd_pr__pfet_01v8_lvt[vdsat])
let h79 = abs(@m.xtrim1.xmpoa5.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xtrim1.xmpoa5.msky130_fd_pr__pfet_01v8_lvt[vdsat])
let h80 = abs(@m.xtrim1.xmloa5.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xtrim1.xmloa5.msky130_fd_pr__pfet_01v8_lvt[vdsat])
let h81 = abs(@m.xtrim1.xmpoa4.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xtrim1.xmpoa4.msky130_fd_pr__pfet_01v8_lvt[vdsat])
let h82 = abs(@m.xtrim1.xmloa4.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xtrim1.xmloa4.msky130_fd_pr__pfet_01v8_lvt[vdsat])
let h83 = abs(@m.xtrim1.xmpoa3.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xtrim1.xmpoa3.msky130_fd_pr__pfet_01v8_lvt[vdsat])
let h84 = abs(@m.xtrim1.xmloa3.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xtrim1.xmloa3.msky130_fd_pr__pfet_01v8_lvt[vdsat])
let h85 = abs(@m.xtrim1.xmpoa2.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xtrim1.xmpoa2.msky130_fd_pr__pfet_01v8_lvt[vdsat])
let h86 = abs(@m.xtrim1.xmloa2.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xtrim1.xmloa2.msky130_fd_pr__pfet_01v8_lvt[vdsat])
let h87 = abs(@m.xtrim1.xmpoa1.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xtrim1.xmpoa1.msky130_fd_pr__pfet_01v8_lvt[vdsat])
let h88 = abs(@m.xtrim1.xmloa1.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xtrim1.xmloa1.msky130_fd_pr__pfet_01v8_lvt[vdsat])
let h89 = abs(@m.xtrim1.xmpoa0.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xtrim1.xmpoa0.msky130_fd_pr__pfet_01v8_lvt[vdsat])
let h90 = abs(@m.xtrim1.xmloa0.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xtrim1.xmloa0.msky130_fd_pr__pfet_01v8_lvt[vdsat])
let h91 = abs(@m.xtrim1.xmpobf.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xtrim1.xmpobf.msky130_fd_pr__pfet_01v8_lvt[vdsat])
let h92 = abs(@m.xtrim1.xmcobf.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xtrim1.xmcobf.msky130_fd_pr__pfet_01v8_lvt[vdsat])
let h93 = abs(@m.xtrim1.xmpobh1.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xtrim1.xmpobh1.msky130_fd_pr__pfet_01v8_lvt[vdsat])
let h94 = abs(@m.xtrim1.xmlobh.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xtrim1.xmlobh.msky130_fd_pr__pfet_01v8_lvt[vdsat])
let h95 = abs(@m.xtrim1.xmpob7.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xtrim1.xmpob7.msky130_fd_pr__pfet_01v8_lvt[vdsat])
let h96 = abs(@m.xtrim1.xmlob7.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xtrim1.xmlob7.msky130_fd_pr__pfet_01v8_lvt[vdsat])
let h97 = abs(@m.xtrim1.xmpob6.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xtrim1.xmpob6.msky130_fd_pr__pfet_01v8_lvt[vdsat])
let h98 = abs(@m.xtrim1.xmlob6.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xtrim1.xmlob6.msky130_fd_pr__pfet_01v8_lvt[vdsat])
let h99 = abs(@m.xtrim1.xmpob5.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xtrim1.xmpob5.msky130_fd_pr__pfet_01v8_lvt[vdsat])
let h100 = abs(@m.xtrim1.xmlob5.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xtrim1.xmlob5.msky130_fd_pr__pfet_01v8_lvt[vdsat])
let h101 = abs(@m.xtrim1.xmpob4.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xtrim1.xmpob4.msky130_fd_pr__pfet_01v8_lvt[vdsat])
let h102 = abs(@m.xtrim1.xmlob4.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xtrim1.xmlob4.msky130_fd_pr__pfet_01v8_lvt[vdsat])
let h103 = abs(@m.xtrim1.xmpob3.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xtrim1.xmpob3.msky130_fd_pr__pfet_01v8_lvt[vdsat])
let h104 = abs(@m.xtrim1.xmlob3.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xtrim1.xmlob3.msky130_fd_pr__pfet_01v8_lvt[vdsat])
let h105 = abs(@m.xtrim1.xmpob2.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xtrim1.xmpob2.msky130_fd_pr__pfet_01v8_lvt[vdsat])
let h106 = abs(@m.xtrim1.xmlob2.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xtrim1.xmlob2.msky130_fd_pr__pfet_01v8_lvt[vdsat])
let h107 = abs(@m.xtrim1.xmpob1.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xtrim1.xmpob1.msky130_fd_pr__pfet_01v8_lvt[vdsat])
let h108 = abs(@m.xtrim1.xmlob1.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xtrim1.xmlob1.msky130_fd_pr__pfet_01v8_lvt[vdsat])
let h109 = abs(@m.xtrim1.xmpob0.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xtrim1.xmpob0.msky130_fd_pr__pfet_01v8_lvt[vdsat])
let h110 = abs(@m.xtrim1.xmlob0.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xtrim1.xmlob0.msky130_fd_pr__pfet_01v8_lvt[vdsat])
let h111 = abs(@m.xtrim1.xmprpf.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xtrim1.xmprpf.msky130_fd_pr__pfet_01v8_lvt[vdsat])
let h112 = abs(@m.xtrim1.xmcrpf.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xtrim1.xmcrpf.msky130_fd_pr__pfet_01v8_lvt[vdsat])
let h113 = abs(@m.xtrim1.xmprph1.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xtrim1.xmprph1.msky130_fd_pr__pfet_01v8_lvt[vdsat])
let h114 = abs(@m.xtrim1.xmlrph.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xtrim1.xmlrph.msky130_fd_pr__pfet_01v8_lvt[vdsat])
let h115 = abs(@m.xtrim1.xmprp7.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xtrim1.xmprp7.msky130_fd_pr__pfet_01v8_lvt[vdsat])
let h116 = abs(@m.xtrim1.xmlrp7.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xtrim1.xmlrp7.msky130_fd_pr__pfet_01v8_lvt[vdsat])
let h117 = abs(@m.xtrim1.xmprp6.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xtrim1.xmprp6.msky130_fd_pr__pfet_01v8_lvt[vdsat])
let h118 = abs(@m.xtrim1.xmlrp6.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xtrim1.xmlrp6.msky130_fd_pr__pfet_01v8_lvt[vdsat])
let h119 = abs(@m.xtrim1.xmprp5.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xtrim1.xmprp5.msky130_fd_pr__pfet_01v8_lvt[vdsat])
let h120 = abs(@m.xtrim1.xmlrp5.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xtrim1.xmlrp5.msky130_fd_pr__pfet_01v8_lvt[vdsat])
let h121 = abs(@m.xtrim1.xmprp4.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xtrim1.xmprp4.msky130_fd_pr__pfet_01v8_lvt[vdsat])
let h122 = abs(@m.xtrim1.xmlrp4.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xtrim1.xmlrp4.msky130_fd_pr__pfet_01v8_lvt[vdsat])
let h123 = abs(@m.xtrim1.xmprp3.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xtrim1.xmprp3.msky130_fd_pr__pfet_01v8_lvt[vdsat])
let h124 = abs(@m.xtrim1.xmlrp3.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xtrim1.xmlrp3.msky130_fd_pr__pfet_01v8_lvt[vdsat])
let h125 = abs(@m.xtrim1.xmprp2.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xtrim1.xmprp2.msky130_fd_pr__pfet_01v8_lvt[vdsat])
let h126 = abs(@m.xtrim1.xmlrp2.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xtrim1.xmlrp2.msky130_fd_pr__pfet_01v8_lvt[vdsat])
let h127 = abs(@m.xtrim1.xmprp1.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xtrim1.xmprp1.msky130_fd_pr__pfet_01v8_lvt[vdsat])
let h128 = abs(@m.xtrim1.xmlrp1.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xtrim1.xmlrp1.msky130_fd_pr__pfet_01v8_lvt[vdsat])
let h129 = abs(@m.xtrim1.xmprp0.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xtrim1.xmprp0.msky130_fd_pr__pfet_01v8_lvt[vdsat])
let h130 = abs(@m.xtrim1.xmlrp0.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xtrim1.xmlrp0.msky130_fd_pr__pfet_01v8_lvt[vdsat])
let worst = vector(2) + 1e3
let k = 0
while k < 131
  set kk = "$&k"
  meas tran mc min h$kk from=1.8u to=1.95u
  meas tran ms min h$kk from=3.2u to=3.35u
  if mc < worst[0]
    let worst[0] = mc
  end
  if ms < worst[1]
    let worst[1] = ms
  end
  let k = k + 1
end
let code_mv = worst[0] * 1e3
let signal_mv = worst[1] * 1e3
echo "margin_mv = $&code_mv"
echo "margin_mv = $&signal_mv"
.endc
.end
