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
C {devices/ipin.sym} 40 -1060 0 0 {name=p8 lab=rst_n}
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
W=2
L=0.5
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
W=0.7
L=0.35
nf=1
mult=10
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
T {0.7/0.35 at 2 uA: the trim cascodes' 1 uA per W/L} 345 -600 0 0 0.2 0.2 {}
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
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1140 -640 0 0 {name=MPBX
W=1
L=4
nf=1
mult=300
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 1160 -670 0 1 {name=l33 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1120 -640 0 0 {name=l34 sig_type=std_logic lab=pbg}
C {devices/lab_pin.sym} 1160 -610 0 1 {name=l35 sig_type=std_logic lab=pbxs}
C {devices/lab_pin.sym} 1160 -640 0 1 {name=l36 sig_type=std_logic lab=vdd}
T {300 units on their own gate line: 16 times the diode's gm in reset} 1185 -600 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1560 -640 0 0 {name=MPBXC
W=0.7
L=0.35
nf=1
mult=150
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 1580 -670 0 1 {name=l37 sig_type=std_logic lab=pbxs}
C {devices/lab_pin.sym} 1540 -640 0 0 {name=l38 sig_type=std_logic lab=pcg}
C {devices/lab_pin.sym} 1580 -610 0 1 {name=l39 sig_type=std_logic lab=pbg}
C {devices/lab_pin.sym} 1580 -640 0 1 {name=l40 sig_type=std_logic lab=vdd}
T {cascode at the same density as MPBC} 1605 -600 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1980 -640 0 0 {name=MPBXN
W=1
L=4
nf=1
mult=300
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 2000 -670 0 1 {name=l41 sig_type=std_logic lab=pbxnd}
C {devices/lab_pin.sym} 1960 -640 0 0 {name=l42 sig_type=std_logic lab=nbg}
C {devices/lab_pin.sym} 2000 -610 0 1 {name=l43 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2000 -640 0 1 {name=l44 sig_type=std_logic lab=vss}
T {300 units: 300 uA of boost sink} 2025 -600 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2400 -640 0 0 {name=MPBXNC
W=4
L=0.15
nf=1
mult=25
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 2420 -670 0 1 {name=l45 sig_type=std_logic lab=pbg}
C {devices/lab_pin.sym} 2380 -640 0 0 {name=l46 sig_type=std_logic lab=ncg}
C {devices/lab_pin.sym} 2420 -610 0 1 {name=l47 sig_type=std_logic lab=pbxns}
C {devices/lab_pin.sym} 2420 -640 0 1 {name=l48 sig_type=std_logic lab=vss}
T {1/1 cascode of the boost sink} 2445 -600 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 -380 0 0 {name=MPLN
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
C {devices/lab_pin.sym} 320 -410 0 1 {name=l49 sig_type=std_logic lab=plns}
C {devices/lab_pin.sym} 280 -380 0 0 {name=l50 sig_type=std_logic lab=nb}
C {devices/lab_pin.sym} 320 -350 0 1 {name=l51 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 320 -380 0 1 {name=l52 sig_type=std_logic lab=vss}
T {four units: 4 uA into the local PMOS diode} 345 -340 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 720 -380 0 0 {name=MPLNC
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
C {devices/lab_pin.sym} 740 -410 0 1 {name=l53 sig_type=std_logic lab=pl}
C {devices/lab_pin.sym} 700 -380 0 0 {name=l54 sig_type=std_logic lab=nc}
C {devices/lab_pin.sym} 740 -350 0 1 {name=l55 sig_type=std_logic lab=plns}
C {devices/lab_pin.sym} 740 -380 0 1 {name=l56 sig_type=std_logic lab=vss}
T {1/1 cascode of the copy} 765 -340 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1140 -380 0 0 {name=MPLC
W=0.7
L=0.35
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
C {devices/lab_pin.sym} 1160 -410 0 1 {name=l57 sig_type=std_logic lab=pls}
C {devices/lab_pin.sym} 1120 -380 0 0 {name=l58 sig_type=std_logic lab=pc}
C {devices/lab_pin.sym} 1160 -350 0 1 {name=l59 sig_type=std_logic lab=pl}
C {devices/lab_pin.sym} 1160 -380 0 1 {name=l60 sig_type=std_logic lab=vdd}
T {0.7/0.35 at 2 uA: the trim cascodes' 1 uA per W/L} 1185 -340 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1560 -380 0 0 {name=MPL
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
C {devices/lab_pin.sym} 1580 -410 0 1 {name=l61 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1540 -380 0 0 {name=l62 sig_type=std_logic lab=pl}
C {devices/lab_pin.sym} 1580 -350 0 1 {name=l63 sig_type=std_logic lab=pls}
C {devices/lab_pin.sym} 1580 -380 0 1 {name=l64 sig_type=std_logic lab=vdd}
T {four 1/4 units: a copy of pb with a light load} 1605 -340 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1980 -380 0 0 {name=MNCP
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
C {devices/lab_pin.sym} 2000 -410 0 1 {name=l65 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1960 -380 0 0 {name=l66 sig_type=std_logic lab=pl}
C {devices/lab_pin.sym} 2000 -350 0 1 {name=l67 sig_type=std_logic lab=ncps}
C {devices/lab_pin.sym} 2000 -380 0 1 {name=l68 sig_type=std_logic lab=vdd}
T {four units: 4 uA for the nc line} 2025 -340 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2400 -380 0 0 {name=MNCPC
W=0.7
L=0.35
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
C {devices/lab_pin.sym} 2420 -410 0 1 {name=l69 sig_type=std_logic lab=ncps}
C {devices/lab_pin.sym} 2380 -380 0 0 {name=l70 sig_type=std_logic lab=pc}
C {devices/lab_pin.sym} 2420 -350 0 1 {name=l71 sig_type=std_logic lab=nc}
C {devices/lab_pin.sym} 2420 -380 0 1 {name=l72 sig_type=std_logic lab=vdd}
T {0.7/0.35 at 2 uA: the trim cascodes' 1 uA per W/L} 2445 -340 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 -120 0 0 {name=MNCT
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
C {devices/lab_pin.sym} 320 -150 0 1 {name=l73 sig_type=std_logic lab=nc}
C {devices/lab_pin.sym} 280 -120 0 0 {name=l74 sig_type=std_logic lab=nc}
C {devices/lab_pin.sym} 320 -90 0 1 {name=l75 sig_type=std_logic lab=ncx}
C {devices/lab_pin.sym} 320 -120 0 1 {name=l76 sig_type=std_logic lab=vss}
T {1/1 at 1 uA a finger, as every NMOS cascode} 345 -80 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 720 -120 0 0 {name=MNCB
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
C {devices/lab_pin.sym} 740 -150 0 1 {name=l77 sig_type=std_logic lab=ncx}
C {devices/lab_pin.sym} 700 -120 0 0 {name=l78 sig_type=std_logic lab=nc}
C {devices/lab_pin.sym} 740 -90 0 1 {name=l79 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 740 -120 0 1 {name=l80 sig_type=std_logic lab=vss}
T {1/6 in triode: nb unit drains 120 mV above V_DSAT at ss_cold} 765 -80 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1140 -120 0 0 {name=MPCN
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
C {devices/lab_pin.sym} 1160 -150 0 1 {name=l81 sig_type=std_logic lab=pcns}
C {devices/lab_pin.sym} 1120 -120 0 0 {name=l82 sig_type=std_logic lab=nb}
C {devices/lab_pin.sym} 1160 -90 0 1 {name=l83 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1160 -120 0 1 {name=l84 sig_type=std_logic lab=vss}
T {four units: 4 uA for the pc line} 1185 -80 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1560 -120 0 0 {name=MPCNC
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
C {devices/lab_pin.sym} 1580 -150 0 1 {name=l85 sig_type=std_logic lab=pc}
C {devices/lab_pin.sym} 1540 -120 0 0 {name=l86 sig_type=std_logic lab=nc}
C {devices/lab_pin.sym} 1580 -90 0 1 {name=l87 sig_type=std_logic lab=pcns}
C {devices/lab_pin.sym} 1580 -120 0 1 {name=l88 sig_type=std_logic lab=vss}
T {1/1 cascode of the 4 uA copy} 1605 -80 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1980 -120 0 0 {name=MPCT
W=0.7
L=0.35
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
C {devices/lab_pin.sym} 2000 -150 0 1 {name=l89 sig_type=std_logic lab=pcx}
C {devices/lab_pin.sym} 1960 -120 0 0 {name=l90 sig_type=std_logic lab=pc}
C {devices/lab_pin.sym} 2000 -90 0 1 {name=l91 sig_type=std_logic lab=pc}
C {devices/lab_pin.sym} 2000 -120 0 1 {name=l92 sig_type=std_logic lab=vdd}
T {0.7/0.35 at 2 uA: the trim cascodes' 1 uA per W/L} 2025 -80 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2400 -120 0 0 {name=MPCB
W=1
L=1.6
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
C {devices/lab_pin.sym} 2420 -150 0 1 {name=l93 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 2380 -120 0 0 {name=l94 sig_type=std_logic lab=pc}
C {devices/lab_pin.sym} 2420 -90 0 1 {name=l95 sig_type=std_logic lab=pcx}
C {devices/lab_pin.sym} 2420 -120 0 1 {name=l96 sig_type=std_logic lab=vdd}
T {1/1.6 in triode: trim sources keep V_DSAT + 50 mV} 2445 -80 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 140 0 0 {name=MPCXN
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
C {devices/lab_pin.sym} 320 110 0 1 {name=l97 sig_type=std_logic lab=pcxnd}
C {devices/lab_pin.sym} 280 140 0 0 {name=l98 sig_type=std_logic lab=nbg}
C {devices/lab_pin.sym} 320 170 0 1 {name=l99 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 320 140 0 1 {name=l100 sig_type=std_logic lab=vss}
T {20 units: 20 uA of boost sink} 345 180 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 720 140 0 0 {name=MPCXNC
W=2
L=0.15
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
C {devices/lab_pin.sym} 740 110 0 1 {name=l101 sig_type=std_logic lab=pcg}
C {devices/lab_pin.sym} 700 140 0 0 {name=l102 sig_type=std_logic lab=ncg}
C {devices/lab_pin.sym} 740 170 0 1 {name=l103 sig_type=std_logic lab=pcxns}
C {devices/lab_pin.sym} 740 140 0 1 {name=l104 sig_type=std_logic lab=vss}
T {1/1 cascode of the boost sink} 765 180 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1140 140 0 0 {name=MPCXT
W=0.7
L=0.35
nf=1
mult=10
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 1160 110 0 1 {name=l105 sig_type=std_logic lab=pcxx}
C {devices/lab_pin.sym} 1120 140 0 0 {name=l106 sig_type=std_logic lab=pcg}
C {devices/lab_pin.sym} 1160 170 0 1 {name=l107 sig_type=std_logic lab=pcg}
C {devices/lab_pin.sym} 1160 140 0 1 {name=l108 sig_type=std_logic lab=vdd}
T {five copies of MPCT} 1185 180 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1560 140 0 0 {name=MPCXB
W=1
L=1.6
nf=1
mult=5
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 1580 110 0 1 {name=l109 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1540 140 0 0 {name=l110 sig_type=std_logic lab=pcg}
C {devices/lab_pin.sym} 1580 170 0 1 {name=l111 sig_type=std_logic lab=pcxx}
C {devices/lab_pin.sym} 1580 140 0 1 {name=l112 sig_type=std_logic lab=vdd}
T {five copies of MPCB} 1605 180 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1980 140 0 0 {name=MRSTN
W=0.42
L=8.0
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
C {devices/lab_pin.sym} 2000 110 0 1 {name=l113 sig_type=std_logic lab=rst}
C {devices/lab_pin.sym} 1960 140 0 0 {name=l114 sig_type=std_logic lab=rst_n}
C {devices/lab_pin.sym} 2000 170 0 1 {name=l115 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2000 140 0 1 {name=l116 sig_type=std_logic lab=vss}
T {weak input inverter: rst falls in about 10 ns, so the gates' charge leaves the lines slowly} 2025 180 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2400 140 0 0 {name=MRSTP
W=0.84
L=8.0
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
C {devices/lab_pin.sym} 2420 110 0 1 {name=l117 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 2380 140 0 0 {name=l118 sig_type=std_logic lab=rst_n}
C {devices/lab_pin.sym} 2420 170 0 1 {name=l119 sig_type=std_logic lab=rst}
C {devices/lab_pin.sym} 2420 140 0 1 {name=l120 sig_type=std_logic lab=vdd}
T {weak, as MRSTN} 2445 180 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 400 0 0 {name=MRELN
W=0.42
L=8.0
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
C {devices/lab_pin.sym} 320 370 0 1 {name=l121 sig_type=std_logic lab=released}
C {devices/lab_pin.sym} 280 400 0 0 {name=l122 sig_type=std_logic lab=rst}
C {devices/lab_pin.sym} 320 430 0 1 {name=l123 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 320 400 0 1 {name=l124 sig_type=std_logic lab=vss}
T {weak inverter: the gates' low-Vt halves open after the NMOS halves} 345 440 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 720 400 0 0 {name=MRELP
W=0.84
L=8.0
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
C {devices/lab_pin.sym} 740 370 0 1 {name=l125 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 700 400 0 0 {name=l126 sig_type=std_logic lab=rst}
C {devices/lab_pin.sym} 740 430 0 1 {name=l127 sig_type=std_logic lab=released}
C {devices/lab_pin.sym} 740 400 0 1 {name=l128 sig_type=std_logic lab=vdd}
T {weak, as MRELN} 765 440 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1140 400 0 0 {name=MTPBN
W=90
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
C {devices/lab_pin.sym} 1160 370 0 1 {name=l129 sig_type=std_logic lab=pb}
C {devices/lab_pin.sym} 1120 400 0 0 {name=l130 sig_type=std_logic lab=rst}
C {devices/lab_pin.sym} 1160 430 0 1 {name=l131 sig_type=std_logic lab=pbg}
C {devices/lab_pin.sym} 1160 400 0 1 {name=l132 sig_type=std_logic lab=vss}
T {90/0.15: well under the boost diode's 1/gm, since the whole line settles through it} 1185 440 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1560 400 0 0 {name=MTPBP
W=90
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
C {devices/lab_pin.sym} 1580 370 0 1 {name=l133 sig_type=std_logic lab=pb}
C {devices/lab_pin.sym} 1540 400 0 0 {name=l134 sig_type=std_logic lab=released}
C {devices/lab_pin.sym} 1580 430 0 1 {name=l135 sig_type=std_logic lab=pbg}
C {devices/lab_pin.sym} 1580 400 0 1 {name=l136 sig_type=std_logic lab=vdd}
T {90/0.35 low-Vt: carries the boost at ff_hot, pb near 1.4 V} 1605 440 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1980 400 0 0 {name=MTPCN
W=12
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
C {devices/lab_pin.sym} 2000 370 0 1 {name=l137 sig_type=std_logic lab=pc}
C {devices/lab_pin.sym} 1960 400 0 0 {name=l138 sig_type=std_logic lab=rst}
C {devices/lab_pin.sym} 2000 430 0 1 {name=l139 sig_type=std_logic lab=pcg}
C {devices/lab_pin.sym} 2000 400 0 1 {name=l140 sig_type=std_logic lab=vss}
T {12/0.15: under the pc boost diode's 1/gm} 2025 440 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2400 400 0 0 {name=MTPCP
W=12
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
C {devices/lab_pin.sym} 2420 370 0 1 {name=l141 sig_type=std_logic lab=pc}
C {devices/lab_pin.sym} 2380 400 0 0 {name=l142 sig_type=std_logic lab=released}
C {devices/lab_pin.sym} 2420 430 0 1 {name=l143 sig_type=std_logic lab=pcg}
C {devices/lab_pin.sym} 2420 400 0 1 {name=l144 sig_type=std_logic lab=vdd}
T {12/0.35 low-Vt half of the pc gate} 2445 440 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 660 0 0 {name=MTNBN
W=4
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
C {devices/lab_pin.sym} 320 630 0 1 {name=l145 sig_type=std_logic lab=nb}
C {devices/lab_pin.sym} 280 660 0 0 {name=l146 sig_type=std_logic lab=rst}
C {devices/lab_pin.sym} 320 690 0 1 {name=l147 sig_type=std_logic lab=nbg}
C {devices/lab_pin.sym} 320 660 0 1 {name=l148 sig_type=std_logic lab=vss}
T {4/0.15: charges only the sinks' gates} 345 700 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 720 660 0 0 {name=MTNBP
W=4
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
C {devices/lab_pin.sym} 740 630 0 1 {name=l149 sig_type=std_logic lab=nb}
C {devices/lab_pin.sym} 700 660 0 0 {name=l150 sig_type=std_logic lab=released}
C {devices/lab_pin.sym} 740 690 0 1 {name=l151 sig_type=std_logic lab=nbg}
C {devices/lab_pin.sym} 740 660 0 1 {name=l152 sig_type=std_logic lab=vdd}
T {4/0.35 low-Vt half of the nb gate} 765 700 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1140 660 0 0 {name=MTNCN
W=4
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
C {devices/lab_pin.sym} 1160 630 0 1 {name=l153 sig_type=std_logic lab=nc}
C {devices/lab_pin.sym} 1120 660 0 0 {name=l154 sig_type=std_logic lab=rst}
C {devices/lab_pin.sym} 1160 690 0 1 {name=l155 sig_type=std_logic lab=ncg}
C {devices/lab_pin.sym} 1160 660 0 1 {name=l156 sig_type=std_logic lab=vss}
T {4/0.15: charges only the cascodes' gates} 1185 700 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1560 660 0 0 {name=MTNCP
W=4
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
C {devices/lab_pin.sym} 1580 630 0 1 {name=l157 sig_type=std_logic lab=nc}
C {devices/lab_pin.sym} 1540 660 0 0 {name=l158 sig_type=std_logic lab=released}
C {devices/lab_pin.sym} 1580 690 0 1 {name=l159 sig_type=std_logic lab=ncg}
C {devices/lab_pin.sym} 1580 660 0 1 {name=l160 sig_type=std_logic lab=vdd}
T {4/0.35 low-Vt half of the nc gate} 1605 700 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1980 660 0 0 {name=MCUTPB
W=10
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
C {devices/lab_pin.sym} 2000 630 0 1 {name=l161 sig_type=std_logic lab=pbxns}
C {devices/lab_pin.sym} 1960 660 0 0 {name=l162 sig_type=std_logic lab=cut}
C {devices/lab_pin.sym} 2000 690 0 1 {name=l163 sig_type=std_logic lab=pbxnd}
C {devices/lab_pin.sym} 2000 660 0 1 {name=l164 sig_type=std_logic lab=vss}
T {10/0.15 under the cascode: 30 mV at 300 uA leaves the sink saturated} 2025 700 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2400 660 0 0 {name=MCUTPC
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
C {devices/lab_pin.sym} 2420 630 0 1 {name=l165 sig_type=std_logic lab=pcxns}
C {devices/lab_pin.sym} 2380 660 0 0 {name=l166 sig_type=std_logic lab=cut}
C {devices/lab_pin.sym} 2420 690 0 1 {name=l167 sig_type=std_logic lab=pcxnd}
C {devices/lab_pin.sym} 2420 660 0 1 {name=l168 sig_type=std_logic lab=vss}
T {2/0.15 under the cascode of the 20 uA sink} 2445 700 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 920 0 0 {name=MHOLD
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
C {devices/lab_pin.sym} 320 890 0 1 {name=l169 sig_type=std_logic lab=nbg}
C {devices/lab_pin.sym} 280 920 0 0 {name=l170 sig_type=std_logic lab=nb}
C {devices/lab_pin.sym} 320 950 0 1 {name=l171 sig_type=std_logic lab=nb}
C {devices/lab_pin.sym} 320 920 0 1 {name=l172 sig_type=std_logic lab=vss}
T {off at V_GS = 0: holds the isolated sink gates near nb over milliseconds} 345 960 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 720 920 0 0 {name=MCUTN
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
C {devices/lab_pin.sym} 740 890 0 1 {name=l173 sig_type=std_logic lab=cut}
C {devices/lab_pin.sym} 700 920 0 0 {name=l174 sig_type=std_logic lab=released}
C {devices/lab_pin.sym} 740 950 0 1 {name=l175 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 740 920 0 1 {name=l176 sig_type=std_logic lab=vss}
T {minimum inverter: the sinks are cut only once every gate is open} 765 960 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1140 920 0 0 {name=MCUTP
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
C {devices/lab_pin.sym} 1160 890 0 1 {name=l177 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1120 920 0 0 {name=l178 sig_type=std_logic lab=released}
C {devices/lab_pin.sym} 1160 950 0 1 {name=l179 sig_type=std_logic lab=cut}
C {devices/lab_pin.sym} 1160 920 0 1 {name=l180 sig_type=std_logic lab=vdd}
T {0.84 PMOS for even edges} 1185 960 0 0 0.2 0.2 {}
