v {xschem version=3.4.5 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -400 -1200 0 0 {name=p1 lab=vdd}
C {devices/iopin.sym} -400 -1175 0 0 {name=p2 lab=vss}
C {devices/ipin.sym} -400 -1150 0 0 {name=p3 lab=inp}
C {devices/ipin.sym} -400 -1125 0 0 {name=p4 lab=inn}
C {devices/opin.sym} -400 -1100 0 0 {name=p5 lab=outp}
C {devices/opin.sym} -400 -1075 0 0 {name=p6 lab=outn}
C {devices/opin.sym} -400 -1050 0 0 {name=p7 lab=calp}
C {devices/opin.sym} -400 -1025 0 0 {name=p8 lab=caln}
C {devices/ipin.sym} -400 -1000 0 0 {name=p9 lab=oa}
C {devices/ipin.sym} -400 -975 0 0 {name=p10 lab=ob}
C {devices/ipin.sym} -400 -950 0 0 {name=p11 lab=rp}
C {devices/opin.sym} -400 -925 0 0 {name=p12 lab=cm}
C {devices/opin.sym} -400 -900 0 0 {name=p13 lab=cmo}
C {devices/ipin.sym} -400 -875 0 0 {name=p14 lab=cmi}
C {devices/ipin.sym} -400 -850 0 0 {name=p15 lab=pb}
C {devices/ipin.sym} -400 -825 0 0 {name=p16 lab=pc}
C {devices/ipin.sym} -400 -800 0 0 {name=p17 lab=nb}
C {devices/ipin.sym} -400 -775 0 0 {name=p18 lab=nc}
C {devices/ipin.sym} -400 -750 0 0 {name=p19 lab=rst}
C {devices/ipin.sym} -400 -725 0 0 {name=p20 lab=cal}
C {devices/ipin.sym} -400 -700 0 0 {name=p21 lab=park}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=MNA1
W=16
L=8
nf=2
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 20 -30 0 1 {name=l1 sig_type=std_logic lab=da1}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 sig_type=std_logic lab=inp}
C {devices/lab_pin.sym} 20 30 0 1 {name=l3 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 20 0 0 1 {name=l4 sig_type=std_logic lab=vss}
T {16/8 at I - 2.2 uA gives gm2 77 uS near moderate inversion} 25 45 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 420 0 0 0 {name=MCA1
W=8
L=0.5
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 440 -30 0 1 {name=l5 sig_type=std_logic lab=inp}
C {devices/lab_pin.sym} 400 0 0 0 {name=l6 sig_type=std_logic lab=vcn}
C {devices/lab_pin.sym} 440 30 0 1 {name=l7 sig_type=std_logic lab=da1}
C {devices/lab_pin.sym} 440 0 0 1 {name=l8 sig_type=std_logic lab=vss}
T {lvt 8/0.5 on vcn holds the node device drain about 0.3 V up} 445 45 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 840 0 0 0 {name=MNA2
W=16
L=8
nf=2
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 860 -30 0 1 {name=l9 sig_type=std_logic lab=da2}
C {devices/lab_pin.sym} 820 0 0 0 {name=l10 sig_type=std_logic lab=inn}
C {devices/lab_pin.sym} 860 30 0 1 {name=l11 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 860 0 0 1 {name=l12 sig_type=std_logic lab=vss}
T {16/8 at I - 2.2 uA gives gm2 77 uS near moderate inversion} 865 45 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1260 0 0 0 {name=MCA2
W=8
L=0.5
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 1280 -30 0 1 {name=l13 sig_type=std_logic lab=inp}
C {devices/lab_pin.sym} 1240 0 0 0 {name=l14 sig_type=std_logic lab=vcn}
C {devices/lab_pin.sym} 1280 30 0 1 {name=l15 sig_type=std_logic lab=da2}
C {devices/lab_pin.sym} 1280 0 0 1 {name=l16 sig_type=std_logic lab=vss}
T {lvt 8/0.5 on vcn holds the node device drain about 0.3 V up} 1285 45 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1680 0 0 0 {name=MNB1
W=16
L=8
nf=2
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1700 -30 0 1 {name=l17 sig_type=std_logic lab=db1}
C {devices/lab_pin.sym} 1660 0 0 0 {name=l18 sig_type=std_logic lab=inn}
C {devices/lab_pin.sym} 1700 30 0 1 {name=l19 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1700 0 0 1 {name=l20 sig_type=std_logic lab=vss}
T {16/8 at I - 2.2 uA gives gm2 77 uS near moderate inversion} 1705 45 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2100 0 0 0 {name=MCB1
W=8
L=0.5
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 2120 -30 0 1 {name=l21 sig_type=std_logic lab=inn}
C {devices/lab_pin.sym} 2080 0 0 0 {name=l22 sig_type=std_logic lab=vcn}
C {devices/lab_pin.sym} 2120 30 0 1 {name=l23 sig_type=std_logic lab=db1}
C {devices/lab_pin.sym} 2120 0 0 1 {name=l24 sig_type=std_logic lab=vss}
T {lvt 8/0.5 on vcn holds the node device drain about 0.3 V up} 2125 45 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 260 0 0 {name=MNB2
W=16
L=8
nf=2
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 20 230 0 1 {name=l25 sig_type=std_logic lab=db2}
C {devices/lab_pin.sym} -20 260 0 0 {name=l26 sig_type=std_logic lab=inp}
C {devices/lab_pin.sym} 20 290 0 1 {name=l27 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 20 260 0 1 {name=l28 sig_type=std_logic lab=vss}
T {16/8 at I - 2.2 uA gives gm2 77 uS near moderate inversion} 25 305 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 420 260 0 0 {name=MCB2
W=8
L=0.5
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 440 230 0 1 {name=l29 sig_type=std_logic lab=inn}
C {devices/lab_pin.sym} 400 260 0 0 {name=l30 sig_type=std_logic lab=vcn}
C {devices/lab_pin.sym} 440 290 0 1 {name=l31 sig_type=std_logic lab=db2}
C {devices/lab_pin.sym} 440 260 0 1 {name=l32 sig_type=std_logic lab=vss}
T {lvt 8/0.5 on vcn holds the node device drain about 0.3 V up} 445 305 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 840 260 0 0 {name=MNOP
W=16
L=8
nf=2
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 860 230 0 1 {name=l33 sig_type=std_logic lab=dop}
C {devices/lab_pin.sym} 820 260 0 0 {name=l34 sig_type=std_logic lab=inn}
C {devices/lab_pin.sym} 860 290 0 1 {name=l35 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 860 260 0 1 {name=l36 sig_type=std_logic lab=vss}
T {same W/L as a node device, carries I - 2.2 uA at node V_GS} 865 305 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1260 260 0 0 {name=MCOP
W=8
L=0.5
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 1280 230 0 1 {name=l37 sig_type=std_logic lab=oa}
C {devices/lab_pin.sym} 1240 260 0 0 {name=l38 sig_type=std_logic lab=vcn}
C {devices/lab_pin.sym} 1280 290 0 1 {name=l39 sig_type=std_logic lab=dop}
C {devices/lab_pin.sym} 1280 260 0 1 {name=l40 sig_type=std_logic lab=vss}
T {lvt 8/0.5 on vcn holds the node device drain about 0.3 V up} 1285 305 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1680 260 0 0 {name=MNON
W=16
L=8
nf=2
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1700 230 0 1 {name=l41 sig_type=std_logic lab=don}
C {devices/lab_pin.sym} 1660 260 0 0 {name=l42 sig_type=std_logic lab=inp}
C {devices/lab_pin.sym} 1700 290 0 1 {name=l43 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1700 260 0 1 {name=l44 sig_type=std_logic lab=vss}
T {same W/L as a node device, carries I - 2.2 uA at node V_GS} 1705 305 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2100 260 0 0 {name=MCON
W=8
L=0.5
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 2120 230 0 1 {name=l45 sig_type=std_logic lab=ob}
C {devices/lab_pin.sym} 2080 260 0 0 {name=l46 sig_type=std_logic lab=vcn}
C {devices/lab_pin.sym} 2120 290 0 1 {name=l47 sig_type=std_logic lab=don}
C {devices/lab_pin.sym} 2120 260 0 1 {name=l48 sig_type=std_logic lab=vss}
T {lvt 8/0.5 on vcn holds the node device drain about 0.3 V up} 2125 305 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 520 0 0 {name=MNR
W=7.75
L=8
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 20 490 0 1 {name=l49 sig_type=std_logic lab=dr}
C {devices/lab_pin.sym} -20 520 0 0 {name=l50 sig_type=std_logic lab=rp}
C {devices/lab_pin.sym} 20 550 0 1 {name=l51 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 20 520 0 1 {name=l52 sig_type=std_logic lab=vss}
T {half a node device less 3%, so the nodes run at I less the offset} 25 565 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 420 520 0 0 {name=MCR
W=4
L=0.5
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 440 490 0 1 {name=l53 sig_type=std_logic lab=rp}
C {devices/lab_pin.sym} 400 520 0 0 {name=l54 sig_type=std_logic lab=vcn}
C {devices/lab_pin.sym} 440 550 0 1 {name=l55 sig_type=std_logic lab=dr}
C {devices/lab_pin.sym} 440 520 0 1 {name=l56 sig_type=std_logic lab=vss}
T {half cascode for the replica} 445 565 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 840 520 0 0 {name=MSA
W=2
L=8
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 860 490 0 1 {name=l57 sig_type=std_logic lab=cmd}
C {devices/lab_pin.sym} 820 520 0 0 {name=l58 sig_type=std_logic lab=inp}
C {devices/lab_pin.sym} 860 550 0 1 {name=l59 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 860 520 0 1 {name=l60 sig_type=std_logic lab=vss}
T {2/8 sense unit, 1/8 of a node device} 865 565 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1260 520 0 0 {name=MSB
W=2
L=8
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1280 490 0 1 {name=l61 sig_type=std_logic lab=cmd}
C {devices/lab_pin.sym} 1240 520 0 0 {name=l62 sig_type=std_logic lab=inn}
C {devices/lab_pin.sym} 1280 550 0 1 {name=l63 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1280 520 0 1 {name=l64 sig_type=std_logic lab=vss}
T {2/8 sense unit, 1/8 of a node device} 1285 565 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1680 520 0 0 {name=MSR
W=4
L=8
nf=2
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1700 490 0 1 {name=l65 sig_type=std_logic lab=cmo}
C {devices/lab_pin.sym} 1660 520 0 0 {name=l66 sig_type=std_logic lab=rp}
C {devices/lab_pin.sym} 1700 550 0 1 {name=l67 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1700 520 0 1 {name=l68 sig_type=std_logic lab=vss}
T {two sense units on the replica voltage} 1705 565 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2100 520 0 0 {name=MPD
W=48
L=4
nf=4
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 2120 550 0 1 {name=l69 sig_type=std_logic lab=cmd}
C {devices/lab_pin.sym} 2080 520 0 0 {name=l70 sig_type=std_logic lab=cmd}
C {devices/lab_pin.sym} 2120 490 0 1 {name=l71 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 2120 520 0 1 {name=l72 sig_type=std_logic lab=vdd}
T {48/4 lvt mirror of the sense sum, low V_DSAT, long for gain} 2125 565 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 780 0 0 {name=MPO
W=48
L=4
nf=4
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 20 810 0 1 {name=l73 sig_type=std_logic lab=cmo}
C {devices/lab_pin.sym} -20 780 0 0 {name=l74 sig_type=std_logic lab=cmd}
C {devices/lab_pin.sym} 20 750 0 1 {name=l75 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 20 780 0 1 {name=l76 sig_type=std_logic lab=vdd}
T {48/4 lvt mirror of the sense sum, low V_DSAT, long for gain} 25 825 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 420 780 0 0 {name=MPH
W=48
L=4
nf=4
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 440 810 0 1 {name=l77 sig_type=std_logic lab=cm}
C {devices/lab_pin.sym} 400 780 0 0 {name=l78 sig_type=std_logic lab=cmd}
C {devices/lab_pin.sym} 440 750 0 1 {name=l79 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 440 780 0 1 {name=l80 sig_type=std_logic lab=vdd}
T {48/4 lvt mirror of the sense sum, low V_DSAT, long for gain} 445 825 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 840 780 0 0 {name=MNH
W=4
L=8
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 860 750 0 1 {name=l81 sig_type=std_logic lab=cm}
C {devices/lab_pin.sym} 820 780 0 0 {name=l82 sig_type=std_logic lab=cm}
C {devices/lab_pin.sym} 860 810 0 1 {name=l83 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 860 780 0 1 {name=l84 sig_type=std_logic lab=vss}
T {two sense units at the sense sum, cm at node voltage} 865 825 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1260 780 0 0 {name=MPV
W=48
L=4
nf=4
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 1280 810 0 1 {name=l85 sig_type=std_logic lab=vcn}
C {devices/lab_pin.sym} 1240 780 0 0 {name=l86 sig_type=std_logic lab=cmd}
C {devices/lab_pin.sym} 1280 750 0 1 {name=l87 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1280 780 0 1 {name=l88 sig_type=std_logic lab=vdd}
T {48/4 lvt mirror of the sense sum, low V_DSAT, long for gain} 1285 825 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1680 780 0 0 {name=MNV
W=1
L=5
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1700 750 0 1 {name=l89 sig_type=std_logic lab=vcn}
C {devices/lab_pin.sym} 1660 780 0 0 {name=l90 sig_type=std_logic lab=vcn}
C {devices/lab_pin.sym} 1700 810 0 1 {name=l91 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1700 780 0 1 {name=l92 sig_type=std_logic lab=vss}
T {W/L 2.5 times below node density, cascode line above nodes} 1705 825 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2100 780 0 0 {name=MFA
W=4
L=16
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 2120 750 0 1 {name=l93 sig_type=std_logic lab=inp}
C {devices/lab_pin.sym} 2080 780 0 0 {name=l94 sig_type=std_logic lab=cmi}
C {devices/lab_pin.sym} 2120 810 0 1 {name=l95 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2120 780 0 1 {name=l96 sig_type=std_logic lab=vss}
T {4/16 sinks about 1.5 uA per node, well inside its range} 2125 825 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1040 0 0 {name=MFB
W=4
L=16
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 20 1010 0 1 {name=l97 sig_type=std_logic lab=inn}
C {devices/lab_pin.sym} -20 1040 0 0 {name=l98 sig_type=std_logic lab=cmi}
C {devices/lab_pin.sym} 20 1070 0 1 {name=l99 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 20 1040 0 1 {name=l100 sig_type=std_logic lab=vss}
T {4/16 sinks about 1.5 uA per node, well inside its range} 25 1085 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 420 1040 0 0 {name=MDR
W=0.84
L=8
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 440 1010 0 1 {name=l101 sig_type=std_logic lab=dor}
C {devices/lab_pin.sym} 400 1040 0 0 {name=l102 sig_type=std_logic lab=nb}
C {devices/lab_pin.sym} 440 1070 0 1 {name=l103 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 440 1040 0 1 {name=l104 sig_type=std_logic lab=vss}
T {0.35 uA off the replica lowers the nodes by 0.7 uA, which steepens gm against code} 445 1085 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 840 1040 0 0 {name=MDRC
W=1
L=1
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 860 1010 0 1 {name=l105 sig_type=std_logic lab=rp}
C {devices/lab_pin.sym} 820 1040 0 0 {name=l106 sig_type=std_logic lab=nc}
C {devices/lab_pin.sym} 860 1070 0 1 {name=l107 sig_type=std_logic lab=dor}
C {devices/lab_pin.sym} 860 1040 0 1 {name=l108 sig_type=std_logic lab=vss}
T {nc cascode of the offset source} 865 1085 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1260 1040 0 0 {name=MDP
W=1.68
L=8
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1280 1010 0 1 {name=l109 sig_type=std_logic lab=dodp}
C {devices/lab_pin.sym} 1240 1040 0 0 {name=l110 sig_type=std_logic lab=nb}
C {devices/lab_pin.sym} 1280 1070 0 1 {name=l111 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1280 1040 0 1 {name=l112 sig_type=std_logic lab=vss}
T {0.7 uA takes the output branch's share of the node offset} 1285 1085 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1680 1040 0 0 {name=MDPC
W=1.68
L=1
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1700 1010 0 1 {name=l113 sig_type=std_logic lab=oa}
C {devices/lab_pin.sym} 1660 1040 0 0 {name=l114 sig_type=std_logic lab=nc}
C {devices/lab_pin.sym} 1700 1070 0 1 {name=l115 sig_type=std_logic lab=dodp}
C {devices/lab_pin.sym} 1700 1040 0 1 {name=l116 sig_type=std_logic lab=vss}
T {nc cascode of the offset source} 1705 1085 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2100 1040 0 0 {name=MDN
W=1.68
L=8
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 2120 1010 0 1 {name=l117 sig_type=std_logic lab=dodn}
C {devices/lab_pin.sym} 2080 1040 0 0 {name=l118 sig_type=std_logic lab=nb}
C {devices/lab_pin.sym} 2120 1070 0 1 {name=l119 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2120 1040 0 1 {name=l120 sig_type=std_logic lab=vss}
T {0.7 uA takes the output branch's share of the node offset} 2125 1085 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1300 0 0 {name=MDNC
W=1.68
L=1
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 20 1270 0 1 {name=l121 sig_type=std_logic lab=ob}
C {devices/lab_pin.sym} -20 1300 0 0 {name=l122 sig_type=std_logic lab=nc}
C {devices/lab_pin.sym} 20 1330 0 1 {name=l123 sig_type=std_logic lab=dodn}
C {devices/lab_pin.sym} 20 1300 0 1 {name=l124 sig_type=std_logic lab=vss}
T {nc cascode of the offset source} 25 1345 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 420 1300 0 0 {name=CC model=cap_mim_m3_1 W=22 L=22 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 420 1270 0 1 {name=l125 sig_type=std_logic lab=cmo}
C {devices/lab_pin.sym} 420 1330 0 1 {name=l126 sig_type=std_logic lab=vss}
T {0.9 pF sets the CMFB dominant pole} 445 1345 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 840 1300 0 0 {name=C1 model=cap_mim_m3_1 W=42.3 L=42.3 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 840 1270 0 1 {name=l127 sig_type=std_logic lab=inp}
C {devices/lab_pin.sym} 840 1330 0 1 {name=l128 sig_type=std_logic lab=inn}
T {4 x 3.6 pF floating, with gate load gm/C at 1/(8T) near code 80} 865 1345 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1260 1300 0 0 {name=C2 model=cap_mim_m3_1 W=42.3 L=42.3 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1260 1270 0 1 {name=l129 sig_type=std_logic lab=inn}
C {devices/lab_pin.sym} 1260 1330 0 1 {name=l130 sig_type=std_logic lab=inp}
T {one of four equal plates} 1285 1345 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1680 1300 0 0 {name=C3 model=cap_mim_m3_1 W=42.3 L=42.3 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1680 1270 0 1 {name=l131 sig_type=std_logic lab=inp}
C {devices/lab_pin.sym} 1680 1330 0 1 {name=l132 sig_type=std_logic lab=inn}
T {one of four equal plates} 1705 1345 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2100 1300 0 0 {name=C4 model=cap_mim_m3_1 W=42.3 L=42.3 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 2100 1270 0 1 {name=l133 sig_type=std_logic lab=inn}
C {devices/lab_pin.sym} 2100 1330 0 1 {name=l134 sig_type=std_logic lab=inp}
T {one of four equal plates} 2125 1345 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1560 0 0 {name=MRN
W=10
L=0.15
nf=2
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 20 1530 0 1 {name=l135 sig_type=std_logic lab=inp}
C {devices/lab_pin.sym} -20 1560 0 0 {name=l136 sig_type=std_logic lab=rstd}
C {devices/lab_pin.sym} 20 1590 0 1 {name=l137 sig_type=std_logic lab=inn}
C {devices/lab_pin.sym} 20 1560 0 1 {name=l138 sig_type=std_logic lab=vss}
T {10/0.15 shorts C in a few ns} 25 1605 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 420 1560 0 0 {name=MRP
W=20
L=0.35
nf=4
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 440 1590 0 1 {name=l139 sig_type=std_logic lab=inp}
C {devices/lab_pin.sym} 400 1560 0 0 {name=l140 sig_type=std_logic lab=rstb}
C {devices/lab_pin.sym} 440 1530 0 1 {name=l141 sig_type=std_logic lab=inn}
C {devices/lab_pin.sym} 440 1560 0 1 {name=l142 sig_type=std_logic lab=vdd}
T {lvt half of the reset gate, on at ss_cold} 445 1605 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 840 1560 0 0 {name=MTOPN
W=1
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 860 1530 0 1 {name=l143 sig_type=std_logic lab=outp}
C {devices/lab_pin.sym} 820 1560 0 0 {name=l144 sig_type=std_logic lab=selo}
C {devices/lab_pin.sym} 860 1590 0 1 {name=l145 sig_type=std_logic lab=oa}
C {devices/lab_pin.sym} 860 1560 0 1 {name=l146 sig_type=std_logic lab=vss}
T {steers a few uA, size sets only leakage} 865 1605 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1260 1560 0 0 {name=MTOPP
W=2
L=0.35
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 1280 1590 0 1 {name=l147 sig_type=std_logic lab=outp}
C {devices/lab_pin.sym} 1240 1560 0 0 {name=l148 sig_type=std_logic lab=selob}
C {devices/lab_pin.sym} 1280 1530 0 1 {name=l149 sig_type=std_logic lab=oa}
C {devices/lab_pin.sym} 1280 1560 0 1 {name=l150 sig_type=std_logic lab=vdd}
T {lvt half of the steering gate} 1285 1605 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1680 1560 0 0 {name=MTCPN
W=1
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1700 1530 0 1 {name=l151 sig_type=std_logic lab=calp}
C {devices/lab_pin.sym} 1660 1560 0 0 {name=l152 sig_type=std_logic lab=cald}
C {devices/lab_pin.sym} 1700 1590 0 1 {name=l153 sig_type=std_logic lab=oa}
C {devices/lab_pin.sym} 1700 1560 0 1 {name=l154 sig_type=std_logic lab=vss}
T {steers a few uA, size sets only leakage} 1705 1605 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2100 1560 0 0 {name=MTCPP
W=2
L=0.35
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 2120 1590 0 1 {name=l155 sig_type=std_logic lab=calp}
C {devices/lab_pin.sym} 2080 1560 0 0 {name=l156 sig_type=std_logic lab=calb}
C {devices/lab_pin.sym} 2120 1530 0 1 {name=l157 sig_type=std_logic lab=oa}
C {devices/lab_pin.sym} 2120 1560 0 1 {name=l158 sig_type=std_logic lab=vdd}
T {lvt half of the steering gate} 2125 1605 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1820 0 0 {name=MTKPN
W=1
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 20 1790 0 1 {name=l159 sig_type=std_logic lab=cm}
C {devices/lab_pin.sym} -20 1820 0 0 {name=l160 sig_type=std_logic lab=parkd}
C {devices/lab_pin.sym} 20 1850 0 1 {name=l161 sig_type=std_logic lab=oa}
C {devices/lab_pin.sym} 20 1820 0 1 {name=l162 sig_type=std_logic lab=vss}
T {steers a few uA, size sets only leakage} 25 1865 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 420 1820 0 0 {name=MTKPP
W=2
L=0.35
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 440 1850 0 1 {name=l163 sig_type=std_logic lab=cm}
C {devices/lab_pin.sym} 400 1820 0 0 {name=l164 sig_type=std_logic lab=parkb}
C {devices/lab_pin.sym} 440 1790 0 1 {name=l165 sig_type=std_logic lab=oa}
C {devices/lab_pin.sym} 440 1820 0 1 {name=l166 sig_type=std_logic lab=vdd}
T {lvt half of the steering gate} 445 1865 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 840 1820 0 0 {name=MTONN
W=1
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 860 1790 0 1 {name=l167 sig_type=std_logic lab=outn}
C {devices/lab_pin.sym} 820 1820 0 0 {name=l168 sig_type=std_logic lab=selo}
C {devices/lab_pin.sym} 860 1850 0 1 {name=l169 sig_type=std_logic lab=ob}
C {devices/lab_pin.sym} 860 1820 0 1 {name=l170 sig_type=std_logic lab=vss}
T {steers a few uA, size sets only leakage} 865 1865 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1260 1820 0 0 {name=MTONP
W=2
L=0.35
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 1280 1850 0 1 {name=l171 sig_type=std_logic lab=outn}
C {devices/lab_pin.sym} 1240 1820 0 0 {name=l172 sig_type=std_logic lab=selob}
C {devices/lab_pin.sym} 1280 1790 0 1 {name=l173 sig_type=std_logic lab=ob}
C {devices/lab_pin.sym} 1280 1820 0 1 {name=l174 sig_type=std_logic lab=vdd}
T {lvt half of the steering gate} 1285 1865 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1680 1820 0 0 {name=MTCNN
W=1
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1700 1790 0 1 {name=l175 sig_type=std_logic lab=caln}
C {devices/lab_pin.sym} 1660 1820 0 0 {name=l176 sig_type=std_logic lab=cald}
C {devices/lab_pin.sym} 1700 1850 0 1 {name=l177 sig_type=std_logic lab=ob}
C {devices/lab_pin.sym} 1700 1820 0 1 {name=l178 sig_type=std_logic lab=vss}
T {steers a few uA, size sets only leakage} 1705 1865 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2100 1820 0 0 {name=MTCNP
W=2
L=0.35
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 2120 1850 0 1 {name=l179 sig_type=std_logic lab=caln}
C {devices/lab_pin.sym} 2080 1820 0 0 {name=l180 sig_type=std_logic lab=calb}
C {devices/lab_pin.sym} 2120 1790 0 1 {name=l181 sig_type=std_logic lab=ob}
C {devices/lab_pin.sym} 2120 1820 0 1 {name=l182 sig_type=std_logic lab=vdd}
T {lvt half of the steering gate} 2125 1865 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 2080 0 0 {name=MTKNN
W=1
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 20 2050 0 1 {name=l183 sig_type=std_logic lab=cm}
C {devices/lab_pin.sym} -20 2080 0 0 {name=l184 sig_type=std_logic lab=parkd}
C {devices/lab_pin.sym} 20 2110 0 1 {name=l185 sig_type=std_logic lab=ob}
C {devices/lab_pin.sym} 20 2080 0 1 {name=l186 sig_type=std_logic lab=vss}
T {steers a few uA, size sets only leakage} 25 2125 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 420 2080 0 0 {name=MTKNP
W=2
L=0.35
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 440 2110 0 1 {name=l187 sig_type=std_logic lab=cm}
C {devices/lab_pin.sym} 400 2080 0 0 {name=l188 sig_type=std_logic lab=parkb}
C {devices/lab_pin.sym} 440 2050 0 1 {name=l189 sig_type=std_logic lab=ob}
C {devices/lab_pin.sym} 440 2080 0 1 {name=l190 sig_type=std_logic lab=vdd}
T {lvt half of the steering gate} 445 2125 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 840 2080 0 0 {name=MIRN
W=0.5
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 860 2050 0 1 {name=l191 sig_type=std_logic lab=rstb}
C {devices/lab_pin.sym} 820 2080 0 0 {name=l192 sig_type=std_logic lab=rst}
C {devices/lab_pin.sym} 860 2110 0 1 {name=l193 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 860 2080 0 1 {name=l194 sig_type=std_logic lab=vss}
T {minimum inverter} 865 2125 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1260 2080 0 0 {name=MIRP
W=1
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1280 2110 0 1 {name=l195 sig_type=std_logic lab=rstb}
C {devices/lab_pin.sym} 1240 2080 0 0 {name=l196 sig_type=std_logic lab=rst}
C {devices/lab_pin.sym} 1280 2050 0 1 {name=l197 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1280 2080 0 1 {name=l198 sig_type=std_logic lab=vdd}
T {minimum inverter} 1285 2125 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1680 2080 0 0 {name=MICN
W=0.5
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1700 2050 0 1 {name=l199 sig_type=std_logic lab=calb}
C {devices/lab_pin.sym} 1660 2080 0 0 {name=l200 sig_type=std_logic lab=cal}
C {devices/lab_pin.sym} 1700 2110 0 1 {name=l201 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1700 2080 0 1 {name=l202 sig_type=std_logic lab=vss}
T {minimum inverter} 1705 2125 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2100 2080 0 0 {name=MICP
W=1
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 2120 2110 0 1 {name=l203 sig_type=std_logic lab=calb}
C {devices/lab_pin.sym} 2080 2080 0 0 {name=l204 sig_type=std_logic lab=cal}
C {devices/lab_pin.sym} 2120 2050 0 1 {name=l205 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 2120 2080 0 1 {name=l206 sig_type=std_logic lab=vdd}
T {minimum inverter} 2125 2125 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 2340 0 0 {name=MIKN
W=0.5
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 20 2310 0 1 {name=l207 sig_type=std_logic lab=parkb}
C {devices/lab_pin.sym} -20 2340 0 0 {name=l208 sig_type=std_logic lab=park}
C {devices/lab_pin.sym} 20 2370 0 1 {name=l209 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 20 2340 0 1 {name=l210 sig_type=std_logic lab=vss}
T {minimum inverter} 25 2385 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 420 2340 0 0 {name=MIKP
W=1
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 440 2370 0 1 {name=l211 sig_type=std_logic lab=parkb}
C {devices/lab_pin.sym} 400 2340 0 0 {name=l212 sig_type=std_logic lab=park}
C {devices/lab_pin.sym} 440 2310 0 1 {name=l213 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 440 2340 0 1 {name=l214 sig_type=std_logic lab=vdd}
T {minimum inverter} 445 2385 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 840 2340 0 0 {name=MXN1
W=0.5
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 860 2310 0 1 {name=l215 sig_type=std_logic lab=selo}
C {devices/lab_pin.sym} 820 2340 0 0 {name=l216 sig_type=std_logic lab=cald}
C {devices/lab_pin.sym} 860 2370 0 1 {name=l217 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 860 2340 0 1 {name=l218 sig_type=std_logic lab=vss}
T {nor of cal and park} 865 2385 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1260 2340 0 0 {name=MXN2
W=0.5
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1280 2310 0 1 {name=l219 sig_type=std_logic lab=selo}
C {devices/lab_pin.sym} 1240 2340 0 0 {name=l220 sig_type=std_logic lab=parkd}
C {devices/lab_pin.sym} 1280 2370 0 1 {name=l221 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1280 2340 0 1 {name=l222 sig_type=std_logic lab=vss}
T {nor of cal and park} 1285 2385 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1680 2340 0 0 {name=MXP1
W=2
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1700 2370 0 1 {name=l223 sig_type=std_logic lab=norm}
C {devices/lab_pin.sym} 1660 2340 0 0 {name=l224 sig_type=std_logic lab=cald}
C {devices/lab_pin.sym} 1700 2310 0 1 {name=l225 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1700 2340 0 1 {name=l226 sig_type=std_logic lab=vdd}
T {series pair of the nor} 1705 2385 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2100 2340 0 0 {name=MXP2
W=2
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 2120 2370 0 1 {name=l227 sig_type=std_logic lab=selo}
C {devices/lab_pin.sym} 2080 2340 0 0 {name=l228 sig_type=std_logic lab=parkd}
C {devices/lab_pin.sym} 2120 2310 0 1 {name=l229 sig_type=std_logic lab=norm}
C {devices/lab_pin.sym} 2120 2340 0 1 {name=l230 sig_type=std_logic lab=vdd}
T {series pair of the nor} 2125 2385 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 2600 0 0 {name=MISN
W=0.5
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 20 2570 0 1 {name=l231 sig_type=std_logic lab=selob}
C {devices/lab_pin.sym} -20 2600 0 0 {name=l232 sig_type=std_logic lab=selo}
C {devices/lab_pin.sym} 20 2630 0 1 {name=l233 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 20 2600 0 1 {name=l234 sig_type=std_logic lab=vss}
T {minimum inverter} 25 2645 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 420 2600 0 0 {name=MISP
W=1
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 440 2630 0 1 {name=l235 sig_type=std_logic lab=selob}
C {devices/lab_pin.sym} 400 2600 0 0 {name=l236 sig_type=std_logic lab=selo}
C {devices/lab_pin.sym} 440 2570 0 1 {name=l237 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 440 2600 0 1 {name=l238 sig_type=std_logic lab=vdd}
T {minimum inverter} 445 2645 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1400 3000 0 0 {name=MBRSTN
W=0.5
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1420 2970 0 1 {name=l239 sig_type=std_logic lab=rstd}
C {devices/lab_pin.sym} 1420 3030 0 1 {name=l240 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1380 3000 0 0 {name=l241 sig_type=std_logic lab=rstb}
C {devices/lab_pin.sym} 1420 3000 0 1 {name=l242 sig_type=std_logic lab=vss}
T {rst pin drives only its input inverter, this second one drives the switches} 1510 3015 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1400 3200 0 0 {name=MBRSTP
W=1
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1420 3170 0 1 {name=l243 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1420 3230 0 1 {name=l244 sig_type=std_logic lab=rstd}
C {devices/lab_pin.sym} 1380 3200 0 0 {name=l245 sig_type=std_logic lab=rstb}
C {devices/lab_pin.sym} 1420 3200 0 1 {name=l246 sig_type=std_logic lab=vdd}
T {minimum inverter} 1510 3215 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2100 3000 0 0 {name=MBCALN
W=0.5
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 2120 2970 0 1 {name=l247 sig_type=std_logic lab=cald}
C {devices/lab_pin.sym} 2120 3030 0 1 {name=l248 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2080 3000 0 0 {name=l249 sig_type=std_logic lab=calb}
C {devices/lab_pin.sym} 2120 3000 0 1 {name=l250 sig_type=std_logic lab=vss}
T {cal pin drives only its input inverter, this second one drives the switches} 2210 3015 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2100 3200 0 0 {name=MBCALP
W=1
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 2120 3170 0 1 {name=l251 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 2120 3230 0 1 {name=l252 sig_type=std_logic lab=cald}
C {devices/lab_pin.sym} 2080 3200 0 0 {name=l253 sig_type=std_logic lab=calb}
C {devices/lab_pin.sym} 2120 3200 0 1 {name=l254 sig_type=std_logic lab=vdd}
T {minimum inverter} 2210 3215 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2800 3000 0 0 {name=MBPARKN
W=0.5
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 2820 2970 0 1 {name=l255 sig_type=std_logic lab=parkd}
C {devices/lab_pin.sym} 2820 3030 0 1 {name=l256 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2780 3000 0 0 {name=l257 sig_type=std_logic lab=parkb}
C {devices/lab_pin.sym} 2820 3000 0 1 {name=l258 sig_type=std_logic lab=vss}
T {park pin drives only its input inverter, this second one drives the switches} 2910 3015 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2800 3200 0 0 {name=MBPARKP
W=1
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 2820 3170 0 1 {name=l259 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 2820 3230 0 1 {name=l260 sig_type=std_logic lab=parkd}
C {devices/lab_pin.sym} 2780 3200 0 0 {name=l261 sig_type=std_logic lab=parkb}
C {devices/lab_pin.sym} 2820 3200 0 1 {name=l262 sig_type=std_logic lab=vdd}
T {minimum inverter} 2910 3215 0 0 0.2 0.2 {}
