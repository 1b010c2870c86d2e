vieref correction start-up bench: the follower's output held at either rail, supply held
.include spice/vieref.spice
.include benches/loads.spice

xdut vip 0 iout1 iout2 iout3 iout4 vieref

* CORE CURRENT
* Four units of the core's PMOS on its gate line, drains held at va, as in the held bench, so the
* start is judged on the core's own current as well as on the outputs.
xcore1 vcore xdut.pg vip vip sky130_fd_pr__pfet_01v8_lvt L=6 W=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 nrd=0.0362 nrs=0.0362 sa=0 sb=0 sd=0
xcore2 vcore xdut.pg vip vip sky130_fd_pr__pfet_01v8_lvt L=6 W=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 nrd=0.0362 nrs=0.0362 sa=0 sb=0 sd=0
xcore3 vcore xdut.pg vip vip sky130_fd_pr__pfet_01v8_lvt L=6 W=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 nrd=0.0362 nrs=0.0362 sa=0 sb=0 sd=0
xcore4 vcore xdut.pg vip vip sky130_fd_pr__pfet_01v8_lvt L=6 W=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 nrd=0.0362 nrs=0.0362 sa=0 sb=0 sd=0
ecore vcore 0 xdut.va 0 1

* SUPPLY
* Held, with a third run on the 10 us ramp for the operating point to reach.
vsup vsrc 0 pwl(0 {vdd} 10u {vdd})
rsup vsrc vip 10

* STARVED CORRECTION
* The follower's output o2 starts at vss, where MNR is off, vr and the divisor are at zero and the
* output limit holds the correction at zero; then at vdd, where vr sits far above va, the divisor
* copy takes all of I_IN out of n2 and the squarer has no input. Every other node starts from the
* DC solution with o2 held, so the core runs and only the correction has to start.
.param o2start=0
.ic v(xdut.xcurv.o2)={o2start}

* 500 iterations for the operating point in place of 50: at ss, -40 C one mismatch sample's
* operating point failed gmin and source stepping, and the transient that ngspice then falls back
* to had not finished after 30 minutes.
.options itl1=500 itl2=500

.control
set num_threads=1
save vs1#branch vs2#branch vs3#branch vs4#branch ecore#branch vsrc
alterparam o2start = 0
reset
tran 20n 40u
let isink1 = i(vs1)
let isink2 = i(vs2)
let isink3 = i(vs3)
let isink4 = i(vs4)
let icore = i(ecore)
write curvlow.raw isink1 isink2 isink3 isink4 icore

let held = v(vsrc)[0]
set supply = $&held
alterparam o2start = $supply
reset
tran 20n 40u
let isink1 = i(vs1)
let isink2 = i(vs2)
let isink3 = i(vs3)
let isink4 = i(vs4)
let icore = i(ecore)
write curvhigh.raw isink1 isink2 isink3 isink4 icore

* REFERENCE RAMP
* From a dead supply, with o2 at 0 V like every other node.
alterparam o2start = 0
reset
alter @vsup[pwl] = [ 0 0 10u $supply ]
tran 20n 40u
let isink1 = i(vs1)
let isink2 = i(vs2)
let isink3 = i(vs3)
let isink4 = i(vs4)
let icore = i(ecore)
write ramp.raw isink1 isink2 isink3 isink4 icore
.endc
.end
