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
C {devices/iopin.sym} 40 -1120 0 0 {name=p5 lab=dmp}
C {devices/ipin.sym} 40 -1100 0 0 {name=p6 lab=pb}
C {devices/ipin.sym} 40 -1080 0 0 {name=p7 lab=pc}
C {devices/ipin.sym} 40 -1060 0 0 {name=p8 lab=nb}
C {devices/ipin.sym} 40 -1040 0 0 {name=p9 lab=nc}
C {devices/ipin.sym} 40 -1020 0 0 {name=p10 lab=up}
C {devices/ipin.sym} 40 -1000 0 0 {name=p11 lab=dn}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 300 -900 0 0 {name=MPS
W=1
L=4
nf=1
mult=8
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
T {8 units of 1 uA on pb} 345 -860 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 720 -900 0 0 {name=MPF1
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
C {devices/lab_pin.sym} 740 -930 0 1 {name=l5 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 700 -900 0 0 {name=l6 sig_type=std_logic lab=pb}
C {devices/lab_pin.sym} 740 -870 0 1 {name=l7 sig_type=std_logic lab=pf1}
C {devices/lab_pin.sym} 740 -900 0 1 {name=l8 sig_type=std_logic lab=vdd}
T {two units in parallel, then one in series: 2/3 uA} 765 -860 0 0 0.2 0.2 {}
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
C {devices/lab_pin.sym} 1160 -870 0 1 {name=l11 sig_type=std_logic lab=ps}
C {devices/lab_pin.sym} 1160 -900 0 1 {name=l12 sig_type=std_logic lab=vdd}
T {two units in parallel, then one in series: 2/3 uA} 1185 -860 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1560 -900 0 0 {name=MPC
W=3.033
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
C {devices/lab_pin.sym} 1580 -930 0 1 {name=l13 sig_type=std_logic lab=ps}
C {devices/lab_pin.sym} 1540 -900 0 0 {name=l14 sig_type=std_logic lab=pc}
C {devices/lab_pin.sym} 1580 -870 0 1 {name=l15 sig_type=std_logic lab=pd}
C {devices/lab_pin.sym} 1580 -900 0 1 {name=l16 sig_type=std_logic lab=vdd}
T {0.35 um cascode at the trim cascodes' 1 uA per W/L} 1605 -860 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1980 -900 0 0 {name=MNS
W=1
L=4
nf=1
mult=8
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 2000 -930 0 1 {name=l17 sig_type=std_logic lab=ns}
C {devices/lab_pin.sym} 1960 -900 0 0 {name=l18 sig_type=std_logic lab=nb}
C {devices/lab_pin.sym} 2000 -870 0 1 {name=l19 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2000 -900 0 1 {name=l20 sig_type=std_logic lab=vss}
T {8 units of 1 uA on nb} 2025 -860 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2400 -900 0 0 {name=MNF1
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
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 2420 -930 0 1 {name=l21 sig_type=std_logic lab=nf1}
C {devices/lab_pin.sym} 2380 -900 0 0 {name=l22 sig_type=std_logic lab=nb}
C {devices/lab_pin.sym} 2420 -870 0 1 {name=l23 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2420 -900 0 1 {name=l24 sig_type=std_logic lab=vss}
T {two units in parallel, then one in series: 2/3 uA} 2445 -860 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2820 -900 0 0 {name=MNF2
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
C {devices/lab_pin.sym} 2840 -930 0 1 {name=l25 sig_type=std_logic lab=ns}
C {devices/lab_pin.sym} 2800 -900 0 0 {name=l26 sig_type=std_logic lab=nb}
C {devices/lab_pin.sym} 2840 -870 0 1 {name=l27 sig_type=std_logic lab=nf1}
C {devices/lab_pin.sym} 2840 -900 0 1 {name=l28 sig_type=std_logic lab=vss}
T {two units in parallel, then one in series: 2/3 uA} 2865 -860 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3240 -900 0 0 {name=MNC
W=1
L=1
nf=1
mult=8
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 3260 -930 0 1 {name=l29 sig_type=std_logic lab=nd}
C {devices/lab_pin.sym} 3220 -900 0 0 {name=l30 sig_type=std_logic lab=nc}
C {devices/lab_pin.sym} 3260 -870 0 1 {name=l31 sig_type=std_logic lab=ns}
C {devices/lab_pin.sym} 3260 -900 0 1 {name=l32 sig_type=std_logic lab=vss}
T {1/1 cascode at the bias cell's density} 3285 -860 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 -640 0 0 {name=XPOPN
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
C {devices/lab_pin.sym} 320 -670 0 1 {name=l33 sig_type=std_logic lab=gpop}
C {devices/lab_pin.sym} 280 -640 0 0 {name=l34 sig_type=std_logic lab=up}
C {devices/lab_pin.sym} 320 -610 0 1 {name=l35 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 320 -640 0 1 {name=l36 sig_type=std_logic lab=vss}
T {minimum inverter: up to outp, PMOS side} 345 -600 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 720 -640 0 0 {name=XPOPP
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
C {devices/lab_pin.sym} 740 -670 0 1 {name=l37 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 700 -640 0 0 {name=l38 sig_type=std_logic lab=up}
C {devices/lab_pin.sym} 740 -610 0 1 {name=l39 sig_type=std_logic lab=gpop}
C {devices/lab_pin.sym} 740 -640 0 1 {name=l40 sig_type=std_logic lab=vdd}
T {0.84 PMOS for even edges} 765 -600 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1140 -640 0 0 {name=XPONN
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
C {devices/lab_pin.sym} 1160 -670 0 1 {name=l41 sig_type=std_logic lab=gpon}
C {devices/lab_pin.sym} 1120 -640 0 0 {name=l42 sig_type=std_logic lab=dn}
C {devices/lab_pin.sym} 1160 -610 0 1 {name=l43 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1160 -640 0 1 {name=l44 sig_type=std_logic lab=vss}
T {minimum inverter: dn to outn} 1185 -600 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1560 -640 0 0 {name=XPONP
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
C {devices/lab_pin.sym} 1540 -640 0 0 {name=l46 sig_type=std_logic lab=dn}
C {devices/lab_pin.sym} 1580 -610 0 1 {name=l47 sig_type=std_logic lab=gpon}
C {devices/lab_pin.sym} 1580 -640 0 1 {name=l48 sig_type=std_logic lab=vdd}
T {0.84 PMOS for even edges} 1605 -600 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1980 -640 0 0 {name=XNONN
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
C {devices/lab_pin.sym} 2000 -670 0 1 {name=l49 sig_type=std_logic lab=gnon}
C {devices/lab_pin.sym} 1960 -640 0 0 {name=l50 sig_type=std_logic lab=gpop}
C {devices/lab_pin.sym} 2000 -610 0 1 {name=l51 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2000 -640 0 1 {name=l52 sig_type=std_logic lab=vss}
T {minimum inverter: up pulls from outn} 2025 -600 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2400 -640 0 0 {name=XNONP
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
C {devices/lab_pin.sym} 2420 -670 0 1 {name=l53 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 2380 -640 0 0 {name=l54 sig_type=std_logic lab=gpop}
C {devices/lab_pin.sym} 2420 -610 0 1 {name=l55 sig_type=std_logic lab=gnon}
C {devices/lab_pin.sym} 2420 -640 0 1 {name=l56 sig_type=std_logic lab=vdd}
T {0.84 PMOS for even edges} 2445 -600 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2820 -640 0 0 {name=XNOPN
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
C {devices/lab_pin.sym} 2840 -670 0 1 {name=l57 sig_type=std_logic lab=gnop}
C {devices/lab_pin.sym} 2800 -640 0 0 {name=l58 sig_type=std_logic lab=gpon}
C {devices/lab_pin.sym} 2840 -610 0 1 {name=l59 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2840 -640 0 1 {name=l60 sig_type=std_logic lab=vss}
T {minimum inverter: dn pulls from outp} 2865 -600 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 3240 -640 0 0 {name=XNOPP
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
C {devices/lab_pin.sym} 3220 -640 0 0 {name=l62 sig_type=std_logic lab=gpon}
C {devices/lab_pin.sym} 3260 -610 0 1 {name=l63 sig_type=std_logic lab=gnop}
C {devices/lab_pin.sym} 3260 -640 0 1 {name=l64 sig_type=std_logic lab=vdd}
T {0.84 PMOS for even edges} 3285 -600 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 -380 0 0 {name=XIDLENA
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
C {devices/lab_pin.sym} 320 -410 0 1 {name=l65 sig_type=std_logic lab=gdump}
C {devices/lab_pin.sym} 280 -380 0 0 {name=l66 sig_type=std_logic lab=up}
C {devices/lab_pin.sym} 320 -350 0 1 {name=l67 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 320 -380 0 1 {name=l68 sig_type=std_logic lab=vss}
T {minimum pull-down: count 0: both low, both currents dumped} 345 -340 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 720 -380 0 0 {name=XIDLENB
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
C {devices/lab_pin.sym} 740 -410 0 1 {name=l69 sig_type=std_logic lab=gdump}
C {devices/lab_pin.sym} 700 -380 0 0 {name=l70 sig_type=std_logic lab=dn}
C {devices/lab_pin.sym} 740 -350 0 1 {name=l71 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 740 -380 0 1 {name=l72 sig_type=std_logic lab=vss}
T {minimum pull-down} 765 -340 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1140 -380 0 0 {name=XIDLEPA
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
C {devices/lab_pin.sym} 1160 -410 0 1 {name=l73 sig_type=std_logic lab=xidlex}
C {devices/lab_pin.sym} 1120 -380 0 0 {name=l74 sig_type=std_logic lab=up}
C {devices/lab_pin.sym} 1160 -350 0 1 {name=l75 sig_type=std_logic lab=gdump}
C {devices/lab_pin.sym} 1160 -380 0 1 {name=l76 sig_type=std_logic lab=vdd}
T {series pair at twice 0.84} 1185 -340 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1560 -380 0 0 {name=XIDLEPB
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
C {devices/lab_pin.sym} 1580 -410 0 1 {name=l77 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1540 -380 0 0 {name=l78 sig_type=std_logic lab=dn}
C {devices/lab_pin.sym} 1580 -350 0 1 {name=l79 sig_type=std_logic lab=xidlex}
C {devices/lab_pin.sym} 1580 -380 0 1 {name=l80 sig_type=std_logic lab=vdd}
T {series pair at twice 0.84} 1605 -340 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1980 -380 0 0 {name=XPDN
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
C {devices/lab_pin.sym} 2000 -410 0 1 {name=l81 sig_type=std_logic lab=gpdump}
C {devices/lab_pin.sym} 1960 -380 0 0 {name=l82 sig_type=std_logic lab=gdump}
C {devices/lab_pin.sym} 2000 -350 0 1 {name=l83 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2000 -380 0 1 {name=l84 sig_type=std_logic lab=vss}
T {minimum inverter: PMOS dump gate} 2025 -340 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2400 -380 0 0 {name=XPDP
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
C {devices/lab_pin.sym} 2420 -410 0 1 {name=l85 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 2380 -380 0 0 {name=l86 sig_type=std_logic lab=gdump}
C {devices/lab_pin.sym} 2420 -350 0 1 {name=l87 sig_type=std_logic lab=gpdump}
C {devices/lab_pin.sym} 2420 -380 0 1 {name=l88 sig_type=std_logic lab=vdd}
T {0.84 PMOS for even edges} 2445 -340 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2820 -380 0 0 {name=MSPOP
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
C {devices/lab_pin.sym} 2840 -410 0 1 {name=l89 sig_type=std_logic lab=pd}
C {devices/lab_pin.sym} 2800 -380 0 0 {name=l90 sig_type=std_logic lab=gpop}
C {devices/lab_pin.sym} 2840 -350 0 1 {name=l91 sig_type=std_logic lab=outp}
C {devices/lab_pin.sym} 2840 -380 0 1 {name=l92 sig_type=std_logic lab=vdd}
T {1/0.35 low-Vt: under 50 mV at I_P2 and ss_cold} 2865 -340 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 3240 -380 0 0 {name=MSPON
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
C {devices/lab_pin.sym} 3260 -410 0 1 {name=l93 sig_type=std_logic lab=pd}
C {devices/lab_pin.sym} 3220 -380 0 0 {name=l94 sig_type=std_logic lab=gpon}
C {devices/lab_pin.sym} 3260 -350 0 1 {name=l95 sig_type=std_logic lab=outn}
C {devices/lab_pin.sym} 3260 -380 0 1 {name=l96 sig_type=std_logic lab=vdd}
T {1/0.35 low-Vt: under 50 mV at I_P2 and ss_cold} 3285 -340 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 300 -120 0 0 {name=MSPD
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
C {devices/lab_pin.sym} 320 -150 0 1 {name=l97 sig_type=std_logic lab=pd}
C {devices/lab_pin.sym} 280 -120 0 0 {name=l98 sig_type=std_logic lab=gpdump}
C {devices/lab_pin.sym} 320 -90 0 1 {name=l99 sig_type=std_logic lab=dmp}
C {devices/lab_pin.sym} 320 -120 0 1 {name=l100 sig_type=std_logic lab=vdd}
T {as the output switches: source drain stays put in count 0} 345 -80 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 720 -120 0 0 {name=MSNON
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
C {devices/lab_pin.sym} 740 -150 0 1 {name=l101 sig_type=std_logic lab=outn}
C {devices/lab_pin.sym} 700 -120 0 0 {name=l102 sig_type=std_logic lab=gnon}
C {devices/lab_pin.sym} 740 -90 0 1 {name=l103 sig_type=std_logic lab=nd}
C {devices/lab_pin.sym} 740 -120 0 1 {name=l104 sig_type=std_logic lab=vss}
T {0.5/0.15: under 50 mV at I_P2 near 0.3 V} 765 -80 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1140 -120 0 0 {name=MSNOP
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
C {devices/lab_pin.sym} 1160 -150 0 1 {name=l105 sig_type=std_logic lab=outp}
C {devices/lab_pin.sym} 1120 -120 0 0 {name=l106 sig_type=std_logic lab=gnop}
C {devices/lab_pin.sym} 1160 -90 0 1 {name=l107 sig_type=std_logic lab=nd}
C {devices/lab_pin.sym} 1160 -120 0 1 {name=l108 sig_type=std_logic lab=vss}
T {0.5/0.15: under 50 mV at I_P2 near 0.3 V} 1185 -80 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1560 -120 0 0 {name=MSND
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
C {devices/lab_pin.sym} 1580 -150 0 1 {name=l109 sig_type=std_logic lab=dmp}
C {devices/lab_pin.sym} 1540 -120 0 0 {name=l110 sig_type=std_logic lab=gdump}
C {devices/lab_pin.sym} 1580 -90 0 1 {name=l111 sig_type=std_logic lab=nd}
C {devices/lab_pin.sym} 1580 -120 0 1 {name=l112 sig_type=std_logic lab=vss}
T {as the output switches: sink drain stays put in count 0} 1605 -80 0 0 0.2 0.2 {}
