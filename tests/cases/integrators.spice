* two integrators, cut down to their output devices
.subckt int1 vdd vss inp inn outp outn
XMNOP dop inn vss vss sky130_fd_pr__nfet_01v8 L=10 W=52 nf=1
XMNON don inp vss vss sky130_fd_pr__nfet_01v8 L=10 W=52 nf=1
.ends
.subckt int2 vdd vss inp inn outp outn
XMNOP dop inn vss vss sky130_fd_pr__nfet_01v8 L=8 W=16 nf=2
XM5 don inp vss vss sky130_fd_pr__nfet_01v8 L=8 W=16 nf=2
.ends
