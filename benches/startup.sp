bias start-up from a 10 us supply ramp

* SUPPLY AND REFERENCE
Vsupply vdd 0 pwl(0 0 10u {vdd})
Iref vdd iref pwl(0 0 10u 10u)
Rref iref 0 100meg
Cref iref 0 1p

Xbias vdd 0 iref pb pc nb nc bias

* GATE LOADS OF THE OTHER BLOCKS
* Units of W = 1, L = 4 at 1 uA each: trim and trim2 at their highest code (833), both DACs, comparator and integrator sinks.
Xpload pls pb vdd vdd sky130_fd_pr__pfet_01v8_lvt W=1 L=4 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=900
Xpcasc pld pc pls vdd sky130_fd_pr__pfet_01v8_lvt W=1 L=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=900
Vpload pld 0 0
Xnload nls nb 0 0 sky130_fd_pr__nfet_01v8 W=1 L=4 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=350
Xncasc nld nc nls 0 sky130_fd_pr__nfet_01v8 W=1 L=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=350
Vnload vdd nld 0

* ONE UNIT OF EACH KIND
Xpunit pus pb vdd vdd sky130_fd_pr__pfet_01v8_lvt W=1 L=4 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xpucasc pud pc pus vdd sky130_fd_pr__pfet_01v8_lvt W=1 L=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
Vpunit pud 0 0
Xnunit nus nb 0 0 sky130_fd_pr__nfet_01v8 W=1 L=4 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xnucasc nud nc nus 0 sky130_fd_pr__nfet_01v8 W=1 L=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
Vnunit vdd nud 0

.control
set num_threads=1
save i(vpunit) i(vnunit) i(vpload) i(vnload)
tran 10n 16u 0 10n
let ramp_end = 10u
let last = length(time) - 1
let punit = i(vpunit)
let nunit = i(vnunit)
let pload = i(vpload)
let nload = i(vnload)

* A bias that never started leaves no final value to settle to, so it prints no figure.
if abs(punit[last] - 1u) gt 0.2u or abs(nunit[last] - 1u) gt 0.2u
  echo "bias did not start: pb unit $&punit[last] A, nb unit $&nunit[last] A"
  quit 1
end

let outside = abs(punit / punit[last] - 1) gt 0.02
let outside = outside + (abs(nunit / nunit[last] - 1) gt 0.02)
let outside = outside + (abs(pload / pload[last] - 1) gt 0.02)
let outside = outside + (abs(nload / nload[last] - 1) gt 0.02)
let late = vecmax((outside gt 0) * time)
let settle = (late - ramp_end) * 1e6
if settle lt 0
  let settle = 0
end
echo "settle_us = $&settle"
let pb_unit = punit[last] * 1e6
let nb_unit = nunit[last] * 1e6
echo "pb_unit_ua = $&pb_unit"
echo "nb_unit_ua = $&nb_unit"
.endc
.end
