v {xschem version=3.4.5 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} 40 -1200 0 0 {name=p1 lab=vdd}
C {devices/iopin.sym} 40 -1180 0 0 {name=p2 lab=vss}
C {devices/ipin.sym} 40 -1160 0 0 {name=p3 lab=iref}
C {devices/opin.sym} 40 -1140 0 0 {name=p4 lab=pb}
C {devices/opin.sym} 40 -1120 0 0 {name=p5 lab=pc}
C {devices/opin.sym} 40 -1100 0 0 {name=p6 lab=nb}
C {devices/opin.sym} 40 -1080 0 0 {name=p7 lab=nc}
C {sky130_fd_pr/nfet_01v8.sym} 300 -900 0 0 {name=MREF
W=1
L=4
nf=1
mult=10
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 320 -930 0 1 {name=l1 sig_type=std_logic lab=nrs}
C {devices/lab_pin.sym} 280 -900 0 0 {name=l2 sig_type=std_logic lab=nb}
C {devices/lab_pin.sym} 320 -870 0 1 {name=l3 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 320 -900 0 1 {name=l4 sig_type=std_logic lab=vss}
T {ten 1/4 units: 10 uA sets 1.0 uA per nb unit} 345 -860 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 720 -900 0 0 {name=MREFC
W=1
L=1
nf=1
mult=10
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 740 -930 0 1 {name=l5 sig_type=std_logic lab=iref}
C {devices/lab_pin.sym} 700 -900 0 0 {name=l6 sig_type=std_logic lab=nc}
C {devices/lab_pin.sym} 740 -870 0 1 {name=l7 sig_type=std_logic lab=nrs}
C {devices/lab_pin.sym} 740 -900 0 1 {name=l8 sig_type=std_logic lab=vss}
T {1/1 cascode at 1 uA a finger, the density users copy} 765 -860 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1140 -900 0 0 {name=MPASS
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
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1160 -930 0 1 {name=l9 sig_type=std_logic lab=iref}
C {devices/lab_pin.sym} 1120 -900 0 0 {name=l10 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1160 -870 0 1 {name=l11 sig_type=std_logic lab=nb}
C {devices/lab_pin.sym} 1160 -900 0 1 {name=l12 sig_type=std_logic lab=vss}
T {always on, carries no current: nb follows the reference drain} 1185 -860 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1560 -900 0 0 {name=MSTART
W=0.42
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
C {devices/lab_pin.sym} 1580 -930 0 1 {name=l13 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1540 -900 0 0 {name=l14 sig_type=std_logic lab=iref}
C {devices/lab_pin.sym} 1580 -870 0 1 {name=l15 sig_type=std_logic lab=nc}
C {devices/lab_pin.sym} 1580 -900 0 1 {name=l16 sig_type=std_logic lab=vss}
T {minimum: lifts nc while iref floats high, off once nc is up} 1605 -860 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1980 -900 0 0 {name=MPBN
W=1
L=4
nf=1
mult=20
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 2000 -930 0 1 {name=l17 sig_type=std_logic lab=pbns}
C {devices/lab_pin.sym} 1960 -900 0 0 {name=l18 sig_type=std_logic lab=nb}
C {devices/lab_pin.sym} 2000 -870 0 1 {name=l19 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2000 -900 0 1 {name=l20 sig_type=std_logic lab=vss}
T {twenty units: 20 uA into the pb diode for its heavy line} 2025 -860 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2400 -900 0 0 {name=MPBNC
W=1
L=1
nf=1
mult=20
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 2420 -930 0 1 {name=l21 sig_type=std_logic lab=pb}
C {devices/lab_pin.sym} 2380 -900 0 0 {name=l22 sig_type=std_logic lab=nc}
C {devices/lab_pin.sym} 2420 -870 0 1 {name=l23 sig_type=std_logic lab=pbns}
C {devices/lab_pin.sym} 2420 -900 0 1 {name=l24 sig_type=std_logic lab=vss}
T {1/1 cascode of the copy} 2445 -860 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 300 -640 0 0 {name=MPBC
W=1
L=1
nf=1
mult=20
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 320 -670 0 1 {name=l25 sig_type=std_logic lab=pbs}
C {devices/lab_pin.sym} 280 -640 0 0 {name=l26 sig_type=std_logic lab=pc}
C {devices/lab_pin.sym} 320 -610 0 1 {name=l27 sig_type=std_logic lab=pb}
C {devices/lab_pin.sym} 320 -640 0 1 {name=l28 sig_type=std_logic lab=vdd}
T {1/1 cascode at 1 uA a finger} 345 -600 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 720 -640 0 0 {name=MPB
W=1
L=4
nf=1
mult=20
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 740 -670 0 1 {name=l29 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 700 -640 0 0 {name=l30 sig_type=std_logic lab=pb}
C {devices/lab_pin.sym} 740 -610 0 1 {name=l31 sig_type=std_logic lab=pbs}
C {devices/lab_pin.sym} 740 -640 0 1 {name=l32 sig_type=std_logic lab=vdd}
T {twenty 1/4 units: 1.0 uA per pb unit} 765 -600 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1140 -640 0 0 {name=MPLN
W=1
L=4
nf=1
mult=4
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1160 -670 0 1 {name=l33 sig_type=std_logic lab=plns}
C {devices/lab_pin.sym} 1120 -640 0 0 {name=l34 sig_type=std_logic lab=nb}
C {devices/lab_pin.sym} 1160 -610 0 1 {name=l35 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1160 -640 0 1 {name=l36 sig_type=std_logic lab=vss}
T {four units: 4 uA into the local PMOS diode} 1185 -600 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1560 -640 0 0 {name=MPLNC
W=1
L=1
nf=1
mult=4
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1580 -670 0 1 {name=l37 sig_type=std_logic lab=pl}
C {devices/lab_pin.sym} 1540 -640 0 0 {name=l38 sig_type=std_logic lab=nc}
C {devices/lab_pin.sym} 1580 -610 0 1 {name=l39 sig_type=std_logic lab=plns}
C {devices/lab_pin.sym} 1580 -640 0 1 {name=l40 sig_type=std_logic lab=vss}
T {1/1 cascode of the copy} 1605 -600 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1980 -640 0 0 {name=MPLC
W=1
L=1
nf=1
mult=4
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 2000 -670 0 1 {name=l41 sig_type=std_logic lab=pls}
C {devices/lab_pin.sym} 1960 -640 0 0 {name=l42 sig_type=std_logic lab=pc}
C {devices/lab_pin.sym} 2000 -610 0 1 {name=l43 sig_type=std_logic lab=pl}
C {devices/lab_pin.sym} 2000 -640 0 1 {name=l44 sig_type=std_logic lab=vdd}
T {1/1 cascode at 1 uA a finger} 2025 -600 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2400 -640 0 0 {name=MPL
W=1
L=4
nf=1
mult=4
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 2420 -670 0 1 {name=l45 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 2380 -640 0 0 {name=l46 sig_type=std_logic lab=pl}
C {devices/lab_pin.sym} 2420 -610 0 1 {name=l47 sig_type=std_logic lab=pls}
C {devices/lab_pin.sym} 2420 -640 0 1 {name=l48 sig_type=std_logic lab=vdd}
T {four 1/4 units: a copy of pb with a light load} 2445 -600 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 300 -380 0 0 {name=MNCP
W=1
L=4
nf=1
mult=4
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 320 -410 0 1 {name=l49 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 280 -380 0 0 {name=l50 sig_type=std_logic lab=pl}
C {devices/lab_pin.sym} 320 -350 0 1 {name=l51 sig_type=std_logic lab=ncps}
C {devices/lab_pin.sym} 320 -380 0 1 {name=l52 sig_type=std_logic lab=vdd}
T {four units: 4 uA for the nc line} 345 -340 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 720 -380 0 0 {name=MNCPC
W=1
L=1
nf=1
mult=4
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 740 -410 0 1 {name=l53 sig_type=std_logic lab=ncps}
C {devices/lab_pin.sym} 700 -380 0 0 {name=l54 sig_type=std_logic lab=pc}
C {devices/lab_pin.sym} 740 -350 0 1 {name=l55 sig_type=std_logic lab=nc}
C {devices/lab_pin.sym} 740 -380 0 1 {name=l56 sig_type=std_logic lab=vdd}
T {1/1 cascode of the 4 uA copy} 765 -340 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1140 -380 0 0 {name=MNCT
W=1
L=1
nf=1
mult=4
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1160 -410 0 1 {name=l57 sig_type=std_logic lab=nc}
C {devices/lab_pin.sym} 1120 -380 0 0 {name=l58 sig_type=std_logic lab=nc}
C {devices/lab_pin.sym} 1160 -350 0 1 {name=l59 sig_type=std_logic lab=ncx}
C {devices/lab_pin.sym} 1160 -380 0 1 {name=l60 sig_type=std_logic lab=vss}
T {1/1 at 1 uA a finger, as every NMOS cascode} 1185 -340 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1560 -380 0 0 {name=MNCB
W=1
L=6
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
C {devices/lab_pin.sym} 1580 -410 0 1 {name=l61 sig_type=std_logic lab=ncx}
C {devices/lab_pin.sym} 1540 -380 0 0 {name=l62 sig_type=std_logic lab=nc}
C {devices/lab_pin.sym} 1580 -350 0 1 {name=l63 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1580 -380 0 1 {name=l64 sig_type=std_logic lab=vss}
T {1/6 in triode: nb unit drains 120 mV above V_DSAT at ss_cold} 1605 -340 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1980 -380 0 0 {name=MPCN
W=1
L=4
nf=1
mult=4
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 2000 -410 0 1 {name=l65 sig_type=std_logic lab=pcns}
C {devices/lab_pin.sym} 1960 -380 0 0 {name=l66 sig_type=std_logic lab=nb}
C {devices/lab_pin.sym} 2000 -350 0 1 {name=l67 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2000 -380 0 1 {name=l68 sig_type=std_logic lab=vss}
T {four units: 4 uA for the pc line} 2025 -340 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2400 -380 0 0 {name=MPCNC
W=1
L=1
nf=1
mult=4
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 2420 -410 0 1 {name=l69 sig_type=std_logic lab=pc}
C {devices/lab_pin.sym} 2380 -380 0 0 {name=l70 sig_type=std_logic lab=nc}
C {devices/lab_pin.sym} 2420 -350 0 1 {name=l71 sig_type=std_logic lab=pcns}
C {devices/lab_pin.sym} 2420 -380 0 1 {name=l72 sig_type=std_logic lab=vss}
T {1/1 cascode of the 4 uA copy} 2445 -340 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 300 -120 0 0 {name=MPCT
W=1
L=1
nf=1
mult=4
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 320 -150 0 1 {name=l73 sig_type=std_logic lab=pcx}
C {devices/lab_pin.sym} 280 -120 0 0 {name=l74 sig_type=std_logic lab=pc}
C {devices/lab_pin.sym} 320 -90 0 1 {name=l75 sig_type=std_logic lab=pc}
C {devices/lab_pin.sym} 320 -120 0 1 {name=l76 sig_type=std_logic lab=vdd}
T {1/1 at 1 uA a finger, as every PMOS cascode} 345 -80 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 720 -120 0 0 {name=MPCB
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
C {devices/lab_pin.sym} 740 -150 0 1 {name=l77 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 700 -120 0 0 {name=l78 sig_type=std_logic lab=pc}
C {devices/lab_pin.sym} 740 -90 0 1 {name=l79 sig_type=std_logic lab=pcx}
C {devices/lab_pin.sym} 740 -120 0 1 {name=l80 sig_type=std_logic lab=vdd}
T {1/4 in triode: pb unit drains 160 mV above V_DSAT at ss_cold} 765 -80 0 0 0.2 0.2 {}
