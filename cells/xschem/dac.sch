v {xschem version=3.4.5 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} 40 -1200 0 0 {name=p1 lab=vdd}
C {devices/iopin.sym} 40 -1180 0 0 {name=p2 lab=vss}
C {devices/opin.sym} 40 -1160 0 0 {name=p3 lab=outp}
C {devices/opin.sym} 40 -1140 0 0 {name=p4 lab=outn}
C {devices/opin.sym} 40 -1120 0 0 {name=p5 lab=auxp}
C {devices/opin.sym} 40 -1100 0 0 {name=p6 lab=auxn}
C {devices/iopin.sym} 40 -1080 0 0 {name=p7 lab=dmp}
C {devices/opin.sym} 40 -1060 0 0 {name=p8 lab=ref}
C {devices/ipin.sym} 40 -1040 0 0 {name=p9 lab=pb}
C {devices/ipin.sym} 40 -1020 0 0 {name=p10 lab=pc}
C {devices/ipin.sym} 40 -1000 0 0 {name=p11 lab=nb}
C {devices/ipin.sym} 40 -980 0 0 {name=p12 lab=nc}
C {devices/ipin.sym} 40 -960 0 0 {name=p13 lab=up}
C {devices/ipin.sym} 40 -940 0 0 {name=p14 lab=dn}
C {devices/ipin.sym} 40 -920 0 0 {name=p15 lab=aux}
C {devices/ipin.sym} 40 -900 0 0 {name=p16 lab=refen}
C {devices/ipin.sym} 40 -880 0 0 {name=p17 lab=refsel}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 300 -900 0 0 {name=MPS
W=1
L=4
nf=1
mult=21
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 320 -930 0 1 {name=l1 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 280 -900 0 0 {name=l2 sig_type=std_logic lab=pb}
C {devices/lab_pin.sym} 320 -870 0 1 {name=l3 sig_type=std_logic lab=ps}
C {devices/lab_pin.sym} 320 -900 0 1 {name=l4 sig_type=std_logic lab=vdd}
T {21 units of 1 uA on pb} 345 -860 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 720 -900 0 0 {name=MPF1
W=1
L=4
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
C {devices/lab_pin.sym} 740 -930 0 1 {name=l5 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 700 -900 0 0 {name=l6 sig_type=std_logic lab=pb}
C {devices/lab_pin.sym} 740 -870 0 1 {name=l7 sig_type=std_logic lab=pf1}
C {devices/lab_pin.sym} 740 -900 0 1 {name=l8 sig_type=std_logic lab=vdd}
T {unit: three in series make 1/3 uA} 765 -860 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1140 -900 0 0 {name=MPF2
W=1
L=4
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
C {devices/lab_pin.sym} 1160 -930 0 1 {name=l9 sig_type=std_logic lab=pf1}
C {devices/lab_pin.sym} 1120 -900 0 0 {name=l10 sig_type=std_logic lab=pb}
C {devices/lab_pin.sym} 1160 -870 0 1 {name=l11 sig_type=std_logic lab=pf2}
C {devices/lab_pin.sym} 1160 -900 0 1 {name=l12 sig_type=std_logic lab=vdd}
T {unit: three in series make 1/3 uA} 1185 -860 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1560 -900 0 0 {name=MPF3
W=1
L=4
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
C {devices/lab_pin.sym} 1580 -930 0 1 {name=l13 sig_type=std_logic lab=pf2}
C {devices/lab_pin.sym} 1540 -900 0 0 {name=l14 sig_type=std_logic lab=pb}
C {devices/lab_pin.sym} 1580 -870 0 1 {name=l15 sig_type=std_logic lab=ps}
C {devices/lab_pin.sym} 1580 -900 0 1 {name=l16 sig_type=std_logic lab=vdd}
T {unit: three in series make 1/3 uA} 1605 -860 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1980 -900 0 0 {name=MPC
W=1
L=1
nf=1
mult=21
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 2000 -930 0 1 {name=l17 sig_type=std_logic lab=ps}
C {devices/lab_pin.sym} 1960 -900 0 0 {name=l18 sig_type=std_logic lab=pc}
C {devices/lab_pin.sym} 2000 -870 0 1 {name=l19 sig_type=std_logic lab=pd}
C {devices/lab_pin.sym} 2000 -900 0 1 {name=l20 sig_type=std_logic lab=vdd}
T {1/1 cascode at the bias cell's density} 2025 -860 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2400 -900 0 0 {name=MNS
W=1
L=4
nf=1
mult=21
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 2420 -930 0 1 {name=l21 sig_type=std_logic lab=ns}
C {devices/lab_pin.sym} 2380 -900 0 0 {name=l22 sig_type=std_logic lab=nb}
C {devices/lab_pin.sym} 2420 -870 0 1 {name=l23 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2420 -900 0 1 {name=l24 sig_type=std_logic lab=vss}
T {21 units of 1 uA on nb} 2445 -860 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2820 -900 0 0 {name=MNF1
W=1
L=4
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
C {devices/lab_pin.sym} 2840 -930 0 1 {name=l25 sig_type=std_logic lab=nf1}
C {devices/lab_pin.sym} 2800 -900 0 0 {name=l26 sig_type=std_logic lab=nb}
C {devices/lab_pin.sym} 2840 -870 0 1 {name=l27 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2840 -900 0 1 {name=l28 sig_type=std_logic lab=vss}
T {unit: three in series make 1/3 uA} 2865 -860 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3240 -900 0 0 {name=MNF2
W=1
L=4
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
C {devices/lab_pin.sym} 3260 -930 0 1 {name=l29 sig_type=std_logic lab=nf2}
C {devices/lab_pin.sym} 3220 -900 0 0 {name=l30 sig_type=std_logic lab=nb}
C {devices/lab_pin.sym} 3260 -870 0 1 {name=l31 sig_type=std_logic lab=nf1}
C {devices/lab_pin.sym} 3260 -900 0 1 {name=l32 sig_type=std_logic lab=vss}
T {unit: three in series make 1/3 uA} 3285 -860 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 -640 0 0 {name=MNF3
W=1
L=4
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
C {devices/lab_pin.sym} 320 -670 0 1 {name=l33 sig_type=std_logic lab=ns}
C {devices/lab_pin.sym} 280 -640 0 0 {name=l34 sig_type=std_logic lab=nb}
C {devices/lab_pin.sym} 320 -610 0 1 {name=l35 sig_type=std_logic lab=nf2}
C {devices/lab_pin.sym} 320 -640 0 1 {name=l36 sig_type=std_logic lab=vss}
T {unit: three in series make 1/3 uA} 345 -600 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 720 -640 0 0 {name=MNC
W=1
L=1
nf=1
mult=21
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 740 -670 0 1 {name=l37 sig_type=std_logic lab=nd}
C {devices/lab_pin.sym} 700 -640 0 0 {name=l38 sig_type=std_logic lab=nc}
C {devices/lab_pin.sym} 740 -610 0 1 {name=l39 sig_type=std_logic lab=ns}
C {devices/lab_pin.sym} 740 -640 0 1 {name=l40 sig_type=std_logic lab=vss}
T {1/1 cascode at the bias cell's density} 765 -600 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1140 -640 0 0 {name=XAUXN
W=0.42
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
C {devices/lab_pin.sym} 1160 -670 0 1 {name=l41 sig_type=std_logic lab=auxb}
C {devices/lab_pin.sym} 1120 -640 0 0 {name=l42 sig_type=std_logic lab=aux}
C {devices/lab_pin.sym} 1160 -610 0 1 {name=l43 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1160 -640 0 1 {name=l44 sig_type=std_logic lab=vss}
T {minimum inverter: static} 1185 -600 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1560 -640 0 0 {name=XAUXP
W=0.84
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
C {devices/lab_pin.sym} 1580 -670 0 1 {name=l45 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1540 -640 0 0 {name=l46 sig_type=std_logic lab=aux}
C {devices/lab_pin.sym} 1580 -610 0 1 {name=l47 sig_type=std_logic lab=auxb}
C {devices/lab_pin.sym} 1580 -640 0 1 {name=l48 sig_type=std_logic lab=vdd}
T {0.84 PMOS for even edges} 1605 -600 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1980 -640 0 0 {name=XPOPNA
W=0.84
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
C {devices/lab_pin.sym} 2000 -670 0 1 {name=l49 sig_type=std_logic lab=gpop}
C {devices/lab_pin.sym} 1960 -640 0 0 {name=l50 sig_type=std_logic lab=up}
C {devices/lab_pin.sym} 2000 -610 0 1 {name=l51 sig_type=std_logic lab=xpopx}
C {devices/lab_pin.sym} 2000 -640 0 1 {name=l52 sig_type=std_logic lab=vss}
T {series pair at twice minimum: up to outp, PMOS side} 2025 -600 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2400 -640 0 0 {name=XPOPNB
W=0.84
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
C {devices/lab_pin.sym} 2420 -670 0 1 {name=l53 sig_type=std_logic lab=xpopx}
C {devices/lab_pin.sym} 2380 -640 0 0 {name=l54 sig_type=std_logic lab=auxb}
C {devices/lab_pin.sym} 2420 -610 0 1 {name=l55 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2420 -640 0 1 {name=l56 sig_type=std_logic lab=vss}
T {series pair at twice minimum} 2445 -600 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2820 -640 0 0 {name=XPOPPA
W=0.84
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
C {devices/lab_pin.sym} 2840 -670 0 1 {name=l57 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 2800 -640 0 0 {name=l58 sig_type=std_logic lab=up}
C {devices/lab_pin.sym} 2840 -610 0 1 {name=l59 sig_type=std_logic lab=gpop}
C {devices/lab_pin.sym} 2840 -640 0 1 {name=l60 sig_type=std_logic lab=vdd}
T {0.84 pull-up} 2865 -600 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 3240 -640 0 0 {name=XPOPPB
W=0.84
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
C {devices/lab_pin.sym} 3260 -670 0 1 {name=l61 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 3220 -640 0 0 {name=l62 sig_type=std_logic lab=auxb}
C {devices/lab_pin.sym} 3260 -610 0 1 {name=l63 sig_type=std_logic lab=gpop}
C {devices/lab_pin.sym} 3260 -640 0 1 {name=l64 sig_type=std_logic lab=vdd}
T {0.84 pull-up} 3285 -600 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 -380 0 0 {name=XPAPNA
W=0.84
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
C {devices/lab_pin.sym} 320 -410 0 1 {name=l65 sig_type=std_logic lab=gpap}
C {devices/lab_pin.sym} 280 -380 0 0 {name=l66 sig_type=std_logic lab=up}
C {devices/lab_pin.sym} 320 -350 0 1 {name=l67 sig_type=std_logic lab=xpapx}
C {devices/lab_pin.sym} 320 -380 0 1 {name=l68 sig_type=std_logic lab=vss}
T {series pair at twice minimum: up to auxp} 345 -340 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 720 -380 0 0 {name=XPAPNB
W=0.84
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
C {devices/lab_pin.sym} 740 -410 0 1 {name=l69 sig_type=std_logic lab=xpapx}
C {devices/lab_pin.sym} 700 -380 0 0 {name=l70 sig_type=std_logic lab=aux}
C {devices/lab_pin.sym} 740 -350 0 1 {name=l71 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 740 -380 0 1 {name=l72 sig_type=std_logic lab=vss}
T {series pair at twice minimum} 765 -340 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1140 -380 0 0 {name=XPAPPA
W=0.84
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
C {devices/lab_pin.sym} 1160 -410 0 1 {name=l73 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1120 -380 0 0 {name=l74 sig_type=std_logic lab=up}
C {devices/lab_pin.sym} 1160 -350 0 1 {name=l75 sig_type=std_logic lab=gpap}
C {devices/lab_pin.sym} 1160 -380 0 1 {name=l76 sig_type=std_logic lab=vdd}
T {0.84 pull-up} 1185 -340 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1560 -380 0 0 {name=XPAPPB
W=0.84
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
C {devices/lab_pin.sym} 1580 -410 0 1 {name=l77 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1540 -380 0 0 {name=l78 sig_type=std_logic lab=aux}
C {devices/lab_pin.sym} 1580 -350 0 1 {name=l79 sig_type=std_logic lab=gpap}
C {devices/lab_pin.sym} 1580 -380 0 1 {name=l80 sig_type=std_logic lab=vdd}
T {0.84 pull-up} 1605 -340 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1980 -380 0 0 {name=XPONNA
W=0.84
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
C {devices/lab_pin.sym} 2000 -410 0 1 {name=l81 sig_type=std_logic lab=gpon}
C {devices/lab_pin.sym} 1960 -380 0 0 {name=l82 sig_type=std_logic lab=dn}
C {devices/lab_pin.sym} 2000 -350 0 1 {name=l83 sig_type=std_logic lab=xponx}
C {devices/lab_pin.sym} 2000 -380 0 1 {name=l84 sig_type=std_logic lab=vss}
T {series pair at twice minimum: dn to outn} 2025 -340 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2400 -380 0 0 {name=XPONNB
W=0.84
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
C {devices/lab_pin.sym} 2420 -410 0 1 {name=l85 sig_type=std_logic lab=xponx}
C {devices/lab_pin.sym} 2380 -380 0 0 {name=l86 sig_type=std_logic lab=auxb}
C {devices/lab_pin.sym} 2420 -350 0 1 {name=l87 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2420 -380 0 1 {name=l88 sig_type=std_logic lab=vss}
T {series pair at twice minimum} 2445 -340 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2820 -380 0 0 {name=XPONPA
W=0.84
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
C {devices/lab_pin.sym} 2840 -410 0 1 {name=l89 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 2800 -380 0 0 {name=l90 sig_type=std_logic lab=dn}
C {devices/lab_pin.sym} 2840 -350 0 1 {name=l91 sig_type=std_logic lab=gpon}
C {devices/lab_pin.sym} 2840 -380 0 1 {name=l92 sig_type=std_logic lab=vdd}
T {0.84 pull-up} 2865 -340 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 3240 -380 0 0 {name=XPONPB
W=0.84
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
C {devices/lab_pin.sym} 3260 -410 0 1 {name=l93 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 3220 -380 0 0 {name=l94 sig_type=std_logic lab=auxb}
C {devices/lab_pin.sym} 3260 -350 0 1 {name=l95 sig_type=std_logic lab=gpon}
C {devices/lab_pin.sym} 3260 -380 0 1 {name=l96 sig_type=std_logic lab=vdd}
T {0.84 pull-up} 3285 -340 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 -120 0 0 {name=XPANNA
W=0.84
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
C {devices/lab_pin.sym} 320 -150 0 1 {name=l97 sig_type=std_logic lab=gpan}
C {devices/lab_pin.sym} 280 -120 0 0 {name=l98 sig_type=std_logic lab=dn}
C {devices/lab_pin.sym} 320 -90 0 1 {name=l99 sig_type=std_logic lab=xpanx}
C {devices/lab_pin.sym} 320 -120 0 1 {name=l100 sig_type=std_logic lab=vss}
T {series pair at twice minimum: dn to auxn} 345 -80 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 720 -120 0 0 {name=XPANNB
W=0.84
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
C {devices/lab_pin.sym} 740 -150 0 1 {name=l101 sig_type=std_logic lab=xpanx}
C {devices/lab_pin.sym} 700 -120 0 0 {name=l102 sig_type=std_logic lab=aux}
C {devices/lab_pin.sym} 740 -90 0 1 {name=l103 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 740 -120 0 1 {name=l104 sig_type=std_logic lab=vss}
T {series pair at twice minimum} 765 -80 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1140 -120 0 0 {name=XPANPA
W=0.84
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
C {devices/lab_pin.sym} 1160 -150 0 1 {name=l105 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1120 -120 0 0 {name=l106 sig_type=std_logic lab=dn}
C {devices/lab_pin.sym} 1160 -90 0 1 {name=l107 sig_type=std_logic lab=gpan}
C {devices/lab_pin.sym} 1160 -120 0 1 {name=l108 sig_type=std_logic lab=vdd}
T {0.84 pull-up} 1185 -80 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1560 -120 0 0 {name=XPANPB
W=0.84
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
C {devices/lab_pin.sym} 1580 -150 0 1 {name=l109 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1540 -120 0 0 {name=l110 sig_type=std_logic lab=aux}
C {devices/lab_pin.sym} 1580 -90 0 1 {name=l111 sig_type=std_logic lab=gpan}
C {devices/lab_pin.sym} 1580 -120 0 1 {name=l112 sig_type=std_logic lab=vdd}
T {0.84 pull-up} 1605 -80 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1980 -120 0 0 {name=XNONN
W=0.42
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
C {devices/lab_pin.sym} 2000 -150 0 1 {name=l113 sig_type=std_logic lab=gnon}
C {devices/lab_pin.sym} 1960 -120 0 0 {name=l114 sig_type=std_logic lab=gpop}
C {devices/lab_pin.sym} 2000 -90 0 1 {name=l115 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2000 -120 0 1 {name=l116 sig_type=std_logic lab=vss}
T {minimum inverter: up pulls from outn} 2025 -80 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2400 -120 0 0 {name=XNONP
W=0.84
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
C {devices/lab_pin.sym} 2420 -150 0 1 {name=l117 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 2380 -120 0 0 {name=l118 sig_type=std_logic lab=gpop}
C {devices/lab_pin.sym} 2420 -90 0 1 {name=l119 sig_type=std_logic lab=gnon}
C {devices/lab_pin.sym} 2420 -120 0 1 {name=l120 sig_type=std_logic lab=vdd}
T {0.84 PMOS for even edges} 2445 -80 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2820 -120 0 0 {name=XNANN
W=0.42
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
C {devices/lab_pin.sym} 2840 -150 0 1 {name=l121 sig_type=std_logic lab=gnan}
C {devices/lab_pin.sym} 2800 -120 0 0 {name=l122 sig_type=std_logic lab=gpap}
C {devices/lab_pin.sym} 2840 -90 0 1 {name=l123 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2840 -120 0 1 {name=l124 sig_type=std_logic lab=vss}
T {minimum inverter: up pulls from auxn} 2865 -80 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 3240 -120 0 0 {name=XNANP
W=0.84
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
C {devices/lab_pin.sym} 3260 -150 0 1 {name=l125 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 3220 -120 0 0 {name=l126 sig_type=std_logic lab=gpap}
C {devices/lab_pin.sym} 3260 -90 0 1 {name=l127 sig_type=std_logic lab=gnan}
C {devices/lab_pin.sym} 3260 -120 0 1 {name=l128 sig_type=std_logic lab=vdd}
T {0.84 PMOS for even edges} 3285 -80 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 140 0 0 {name=XNOPN
W=0.42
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
C {devices/lab_pin.sym} 320 110 0 1 {name=l129 sig_type=std_logic lab=gnop}
C {devices/lab_pin.sym} 280 140 0 0 {name=l130 sig_type=std_logic lab=gpon}
C {devices/lab_pin.sym} 320 170 0 1 {name=l131 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 320 140 0 1 {name=l132 sig_type=std_logic lab=vss}
T {minimum inverter: dn pulls from outp} 345 180 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 720 140 0 0 {name=XNOPP
W=0.84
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
C {devices/lab_pin.sym} 740 110 0 1 {name=l133 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 700 140 0 0 {name=l134 sig_type=std_logic lab=gpon}
C {devices/lab_pin.sym} 740 170 0 1 {name=l135 sig_type=std_logic lab=gnop}
C {devices/lab_pin.sym} 740 140 0 1 {name=l136 sig_type=std_logic lab=vdd}
T {0.84 PMOS for even edges} 765 180 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1140 140 0 0 {name=XNAPN
W=0.42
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
C {devices/lab_pin.sym} 1160 110 0 1 {name=l137 sig_type=std_logic lab=gnap}
C {devices/lab_pin.sym} 1120 140 0 0 {name=l138 sig_type=std_logic lab=gpan}
C {devices/lab_pin.sym} 1160 170 0 1 {name=l139 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1160 140 0 1 {name=l140 sig_type=std_logic lab=vss}
T {minimum inverter: dn pulls from auxp} 1185 180 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1560 140 0 0 {name=XNAPP
W=0.84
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
C {devices/lab_pin.sym} 1580 110 0 1 {name=l141 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1540 140 0 0 {name=l142 sig_type=std_logic lab=gpan}
C {devices/lab_pin.sym} 1580 170 0 1 {name=l143 sig_type=std_logic lab=gnap}
C {devices/lab_pin.sym} 1580 140 0 1 {name=l144 sig_type=std_logic lab=vdd}
T {0.84 PMOS for even edges} 1605 180 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1980 140 0 0 {name=XIDLENA
W=0.42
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
C {devices/lab_pin.sym} 2000 110 0 1 {name=l145 sig_type=std_logic lab=gdump}
C {devices/lab_pin.sym} 1960 140 0 0 {name=l146 sig_type=std_logic lab=up}
C {devices/lab_pin.sym} 2000 170 0 1 {name=l147 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2000 140 0 1 {name=l148 sig_type=std_logic lab=vss}
T {minimum pull-down: count 0: both low, both currents dumped} 2025 180 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2400 140 0 0 {name=XIDLENB
W=0.42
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
C {devices/lab_pin.sym} 2420 110 0 1 {name=l149 sig_type=std_logic lab=gdump}
C {devices/lab_pin.sym} 2380 140 0 0 {name=l150 sig_type=std_logic lab=dn}
C {devices/lab_pin.sym} 2420 170 0 1 {name=l151 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2420 140 0 1 {name=l152 sig_type=std_logic lab=vss}
T {minimum pull-down} 2445 180 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2820 140 0 0 {name=XIDLEPA
W=1.68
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
C {devices/lab_pin.sym} 2840 110 0 1 {name=l153 sig_type=std_logic lab=xidlex}
C {devices/lab_pin.sym} 2800 140 0 0 {name=l154 sig_type=std_logic lab=up}
C {devices/lab_pin.sym} 2840 170 0 1 {name=l155 sig_type=std_logic lab=gdump}
C {devices/lab_pin.sym} 2840 140 0 1 {name=l156 sig_type=std_logic lab=vdd}
T {series pair at twice 0.84} 2865 180 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 3240 140 0 0 {name=XIDLEPB
W=1.68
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
C {devices/lab_pin.sym} 3260 110 0 1 {name=l157 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 3220 140 0 0 {name=l158 sig_type=std_logic lab=dn}
C {devices/lab_pin.sym} 3260 170 0 1 {name=l159 sig_type=std_logic lab=xidlex}
C {devices/lab_pin.sym} 3260 140 0 1 {name=l160 sig_type=std_logic lab=vdd}
T {series pair at twice 0.84} 3285 180 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 400 0 0 {name=XPDN
W=0.42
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
C {devices/lab_pin.sym} 320 370 0 1 {name=l161 sig_type=std_logic lab=gpdump}
C {devices/lab_pin.sym} 280 400 0 0 {name=l162 sig_type=std_logic lab=gdump}
C {devices/lab_pin.sym} 320 430 0 1 {name=l163 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 320 400 0 1 {name=l164 sig_type=std_logic lab=vss}
T {minimum inverter: PMOS dump gate} 345 440 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 720 400 0 0 {name=XPDP
W=0.84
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
C {devices/lab_pin.sym} 740 370 0 1 {name=l165 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 700 400 0 0 {name=l166 sig_type=std_logic lab=gdump}
C {devices/lab_pin.sym} 740 430 0 1 {name=l167 sig_type=std_logic lab=gpdump}
C {devices/lab_pin.sym} 740 400 0 1 {name=l168 sig_type=std_logic lab=vdd}
T {0.84 PMOS for even edges} 765 440 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1140 400 0 0 {name=MSPOP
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
C {devices/lab_pin.sym} 1160 370 0 1 {name=l169 sig_type=std_logic lab=pd}
C {devices/lab_pin.sym} 1120 400 0 0 {name=l170 sig_type=std_logic lab=gpop}
C {devices/lab_pin.sym} 1160 430 0 1 {name=l171 sig_type=std_logic lab=outp}
C {devices/lab_pin.sym} 1160 400 0 1 {name=l172 sig_type=std_logic lab=vdd}
T {2/0.35 low-Vt: under 50 mV at I_P and ss_cold} 1185 440 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1560 400 0 0 {name=MSPON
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
C {devices/lab_pin.sym} 1580 370 0 1 {name=l173 sig_type=std_logic lab=pd}
C {devices/lab_pin.sym} 1540 400 0 0 {name=l174 sig_type=std_logic lab=gpon}
C {devices/lab_pin.sym} 1580 430 0 1 {name=l175 sig_type=std_logic lab=outn}
C {devices/lab_pin.sym} 1580 400 0 1 {name=l176 sig_type=std_logic lab=vdd}
T {2/0.35 low-Vt: under 50 mV at I_P and ss_cold} 1605 440 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1980 400 0 0 {name=MSPAP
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
C {devices/lab_pin.sym} 2000 370 0 1 {name=l177 sig_type=std_logic lab=pd}
C {devices/lab_pin.sym} 1960 400 0 0 {name=l178 sig_type=std_logic lab=gpap}
C {devices/lab_pin.sym} 2000 430 0 1 {name=l179 sig_type=std_logic lab=auxp}
C {devices/lab_pin.sym} 2000 400 0 1 {name=l180 sig_type=std_logic lab=vdd}
T {2/0.35 low-Vt: under 50 mV at I_P and ss_cold} 2025 440 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2400 400 0 0 {name=MSPAN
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
C {devices/lab_pin.sym} 2420 370 0 1 {name=l181 sig_type=std_logic lab=pd}
C {devices/lab_pin.sym} 2380 400 0 0 {name=l182 sig_type=std_logic lab=gpan}
C {devices/lab_pin.sym} 2420 430 0 1 {name=l183 sig_type=std_logic lab=auxn}
C {devices/lab_pin.sym} 2420 400 0 1 {name=l184 sig_type=std_logic lab=vdd}
T {2/0.35 low-Vt: under 50 mV at I_P and ss_cold} 2445 440 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2820 400 0 0 {name=MSPD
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
C {devices/lab_pin.sym} 2840 370 0 1 {name=l185 sig_type=std_logic lab=pd}
C {devices/lab_pin.sym} 2800 400 0 0 {name=l186 sig_type=std_logic lab=gpdump}
C {devices/lab_pin.sym} 2840 430 0 1 {name=l187 sig_type=std_logic lab=dmp}
C {devices/lab_pin.sym} 2840 400 0 1 {name=l188 sig_type=std_logic lab=vdd}
T {as the output switches: source drain stays put in count 0} 2865 440 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3240 400 0 0 {name=MSNON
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
C {devices/lab_pin.sym} 3260 370 0 1 {name=l189 sig_type=std_logic lab=outn}
C {devices/lab_pin.sym} 3220 400 0 0 {name=l190 sig_type=std_logic lab=gnon}
C {devices/lab_pin.sym} 3260 430 0 1 {name=l191 sig_type=std_logic lab=nd}
C {devices/lab_pin.sym} 3260 400 0 1 {name=l192 sig_type=std_logic lab=vss}
T {1/0.15: under 50 mV at I_P near 0.3 V} 3285 440 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 660 0 0 {name=MSNOP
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
C {devices/lab_pin.sym} 320 630 0 1 {name=l193 sig_type=std_logic lab=outp}
C {devices/lab_pin.sym} 280 660 0 0 {name=l194 sig_type=std_logic lab=gnop}
C {devices/lab_pin.sym} 320 690 0 1 {name=l195 sig_type=std_logic lab=nd}
C {devices/lab_pin.sym} 320 660 0 1 {name=l196 sig_type=std_logic lab=vss}
T {1/0.15: under 50 mV at I_P near 0.3 V} 345 700 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 720 660 0 0 {name=MSNAN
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
C {devices/lab_pin.sym} 740 630 0 1 {name=l197 sig_type=std_logic lab=auxn}
C {devices/lab_pin.sym} 700 660 0 0 {name=l198 sig_type=std_logic lab=gnan}
C {devices/lab_pin.sym} 740 690 0 1 {name=l199 sig_type=std_logic lab=nd}
C {devices/lab_pin.sym} 740 660 0 1 {name=l200 sig_type=std_logic lab=vss}
T {1/0.15: under 50 mV at I_P near 0.3 V} 765 700 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1140 660 0 0 {name=MSNAP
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
C {devices/lab_pin.sym} 1160 630 0 1 {name=l201 sig_type=std_logic lab=auxp}
C {devices/lab_pin.sym} 1120 660 0 0 {name=l202 sig_type=std_logic lab=gnap}
C {devices/lab_pin.sym} 1160 690 0 1 {name=l203 sig_type=std_logic lab=nd}
C {devices/lab_pin.sym} 1160 660 0 1 {name=l204 sig_type=std_logic lab=vss}
T {1/0.15: under 50 mV at I_P near 0.3 V} 1185 700 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1560 660 0 0 {name=MSND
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
C {devices/lab_pin.sym} 1580 630 0 1 {name=l205 sig_type=std_logic lab=dmp}
C {devices/lab_pin.sym} 1540 660 0 0 {name=l206 sig_type=std_logic lab=gdump}
C {devices/lab_pin.sym} 1580 690 0 1 {name=l207 sig_type=std_logic lab=nd}
C {devices/lab_pin.sym} 1580 660 0 1 {name=l208 sig_type=std_logic lab=vss}
T {as the output switches: sink drain stays put in count 0} 1605 700 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1980 660 0 0 {name=MRA
W=1
L=4
nf=1
mult=2
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 2000 630 0 1 {name=l209 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1960 660 0 0 {name=l210 sig_type=std_logic lab=pb}
C {devices/lab_pin.sym} 2000 690 0 1 {name=l211 sig_type=std_logic lab=ras}
C {devices/lab_pin.sym} 2000 660 0 1 {name=l212 sig_type=std_logic lab=vdd}
T {two units: 3 DAC units with refsel high or low} 2025 700 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2400 660 0 0 {name=MRAC
W=1
L=1
nf=1
mult=2
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 2420 630 0 1 {name=l213 sig_type=std_logic lab=ras}
C {devices/lab_pin.sym} 2380 660 0 0 {name=l214 sig_type=std_logic lab=pc}
C {devices/lab_pin.sym} 2420 690 0 1 {name=l215 sig_type=std_logic lab=rad}
C {devices/lab_pin.sym} 2420 660 0 1 {name=l216 sig_type=std_logic lab=vdd}
T {1/1 cascode} 2445 700 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2820 660 0 0 {name=MRB
W=1
L=4
nf=1
mult=2
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 2840 630 0 1 {name=l217 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 2800 660 0 0 {name=l218 sig_type=std_logic lab=pb}
C {devices/lab_pin.sym} 2840 690 0 1 {name=l219 sig_type=std_logic lab=rbs}
C {devices/lab_pin.sym} 2840 660 0 1 {name=l220 sig_type=std_logic lab=vdd}
T {two units: 3 more DAC units with refsel high} 2865 700 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 3240 660 0 0 {name=MRBC
W=1
L=1
nf=1
mult=2
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 3260 630 0 1 {name=l221 sig_type=std_logic lab=rbs}
C {devices/lab_pin.sym} 3220 660 0 0 {name=l222 sig_type=std_logic lab=pc}
C {devices/lab_pin.sym} 3260 690 0 1 {name=l223 sig_type=std_logic lab=rbd}
C {devices/lab_pin.sym} 3260 660 0 1 {name=l224 sig_type=std_logic lab=vdd}
T {1/1 cascode} 3285 700 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 300 920 0 0 {name=MSRA
W=1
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
C {devices/lab_pin.sym} 320 890 0 1 {name=l225 sig_type=std_logic lab=rad}
C {devices/lab_pin.sym} 280 920 0 0 {name=l226 sig_type=std_logic lab=grefa}
C {devices/lab_pin.sym} 320 950 0 1 {name=l227 sig_type=std_logic lab=ref}
C {devices/lab_pin.sym} 320 920 0 1 {name=l228 sig_type=std_logic lab=vdd}
T {1/0.35 low-Vt, steered and never switched off} 345 960 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 720 920 0 0 {name=MSRAD
W=1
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
C {devices/lab_pin.sym} 740 890 0 1 {name=l229 sig_type=std_logic lab=rad}
C {devices/lab_pin.sym} 700 920 0 0 {name=l230 sig_type=std_logic lab=refen}
C {devices/lab_pin.sym} 740 950 0 1 {name=l231 sig_type=std_logic lab=dmp}
C {devices/lab_pin.sym} 740 920 0 1 {name=l232 sig_type=std_logic lab=vdd}
T {1/0.35 low-Vt, steered and never switched off} 765 960 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1140 920 0 0 {name=MSRB
W=1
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
C {devices/lab_pin.sym} 1160 890 0 1 {name=l233 sig_type=std_logic lab=rbd}
C {devices/lab_pin.sym} 1120 920 0 0 {name=l234 sig_type=std_logic lab=grefb}
C {devices/lab_pin.sym} 1160 950 0 1 {name=l235 sig_type=std_logic lab=ref}
C {devices/lab_pin.sym} 1160 920 0 1 {name=l236 sig_type=std_logic lab=vdd}
T {1/0.35 low-Vt, steered and never switched off} 1185 960 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1560 920 0 0 {name=MSRBD
W=1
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
C {devices/lab_pin.sym} 1580 890 0 1 {name=l237 sig_type=std_logic lab=rbd}
C {devices/lab_pin.sym} 1540 920 0 0 {name=l238 sig_type=std_logic lab=grefbd}
C {devices/lab_pin.sym} 1580 950 0 1 {name=l239 sig_type=std_logic lab=dmp}
C {devices/lab_pin.sym} 1580 920 0 1 {name=l240 sig_type=std_logic lab=vdd}
T {1/0.35 low-Vt, steered and never switched off} 1605 960 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1980 920 0 0 {name=XREFN
W=0.42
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
C {devices/lab_pin.sym} 2000 890 0 1 {name=l241 sig_type=std_logic lab=grefa}
C {devices/lab_pin.sym} 1960 920 0 0 {name=l242 sig_type=std_logic lab=refen}
C {devices/lab_pin.sym} 2000 950 0 1 {name=l243 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2000 920 0 1 {name=l244 sig_type=std_logic lab=vss}
T {minimum inverter: first half to ref} 2025 960 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2400 920 0 0 {name=XREFP
W=0.84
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
C {devices/lab_pin.sym} 2420 890 0 1 {name=l245 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 2380 920 0 0 {name=l246 sig_type=std_logic lab=refen}
C {devices/lab_pin.sym} 2420 950 0 1 {name=l247 sig_type=std_logic lab=grefa}
C {devices/lab_pin.sym} 2420 920 0 1 {name=l248 sig_type=std_logic lab=vdd}
T {0.84 PMOS for even edges} 2445 960 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2820 920 0 0 {name=XRBNA
W=0.84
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
C {devices/lab_pin.sym} 2840 890 0 1 {name=l249 sig_type=std_logic lab=grefb}
C {devices/lab_pin.sym} 2800 920 0 0 {name=l250 sig_type=std_logic lab=refen}
C {devices/lab_pin.sym} 2840 950 0 1 {name=l251 sig_type=std_logic lab=xrbx}
C {devices/lab_pin.sym} 2840 920 0 1 {name=l252 sig_type=std_logic lab=vss}
T {series pair at twice minimum: second half to ref} 2865 960 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3240 920 0 0 {name=XRBNB
W=0.84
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
C {devices/lab_pin.sym} 3260 890 0 1 {name=l253 sig_type=std_logic lab=xrbx}
C {devices/lab_pin.sym} 3220 920 0 0 {name=l254 sig_type=std_logic lab=refsel}
C {devices/lab_pin.sym} 3260 950 0 1 {name=l255 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 3260 920 0 1 {name=l256 sig_type=std_logic lab=vss}
T {series pair at twice minimum} 3285 960 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 1180 0 0 {name=XRBPA
W=0.84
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
C {devices/lab_pin.sym} 320 1150 0 1 {name=l257 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 280 1180 0 0 {name=l258 sig_type=std_logic lab=refen}
C {devices/lab_pin.sym} 320 1210 0 1 {name=l259 sig_type=std_logic lab=grefb}
C {devices/lab_pin.sym} 320 1180 0 1 {name=l260 sig_type=std_logic lab=vdd}
T {0.84 pull-up} 345 1220 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 720 1180 0 0 {name=XRBPB
W=0.84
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
C {devices/lab_pin.sym} 740 1150 0 1 {name=l261 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 700 1180 0 0 {name=l262 sig_type=std_logic lab=refsel}
C {devices/lab_pin.sym} 740 1210 0 1 {name=l263 sig_type=std_logic lab=grefb}
C {devices/lab_pin.sym} 740 1180 0 1 {name=l264 sig_type=std_logic lab=vdd}
T {0.84 pull-up} 765 1220 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1140 1180 0 0 {name=XRBIN
W=0.42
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
C {devices/lab_pin.sym} 1160 1150 0 1 {name=l265 sig_type=std_logic lab=grefbd}
C {devices/lab_pin.sym} 1120 1180 0 0 {name=l266 sig_type=std_logic lab=grefb}
C {devices/lab_pin.sym} 1160 1210 0 1 {name=l267 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1160 1180 0 1 {name=l268 sig_type=std_logic lab=vss}
T {minimum inverter: second half to dmp} 1185 1220 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1560 1180 0 0 {name=XRBIP
W=0.84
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
C {devices/lab_pin.sym} 1580 1150 0 1 {name=l269 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1540 1180 0 0 {name=l270 sig_type=std_logic lab=grefb}
C {devices/lab_pin.sym} 1580 1210 0 1 {name=l271 sig_type=std_logic lab=grefbd}
C {devices/lab_pin.sym} 1580 1180 0 1 {name=l272 sig_type=std_logic lab=vdd}
T {0.84 PMOS for even edges} 1605 1220 0 0 0.2 0.2 {}
