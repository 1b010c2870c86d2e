vieref held-supply start-up bench: supply at vdd from t = 0, output currents
.include spice/vieref.spice
.include benches/loads.spice

xdut vip 0 iout1 iout2 iout3 iout4 vieref

* CORE CURRENT
* Four units of the core's PMOS on its gate line, drains held at va, carry what M3 takes from the
* core. The start is judged on this current too, because the curvature correction also feeds the
* sinks' reference and could hold the outputs up while the core is still starved.
xcore1 vcore xdut.pg vip vip sky130_fd_pr__pfet_01v8_lvt L=6 W=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 nrd=0.0362 nrs=0.0362 sa=0 sb=0 sd=0
xcore2 vcore xdut.pg vip vip sky130_fd_pr__pfet_01v8_lvt L=6 W=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 nrd=0.0362 nrs=0.0362 sa=0 sb=0 sd=0
xcore3 vcore xdut.pg vip vip sky130_fd_pr__pfet_01v8_lvt L=6 W=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 nrd=0.0362 nrs=0.0362 sa=0 sb=0 sd=0
xcore4 vcore xdut.pg vip vip sky130_fd_pr__pfet_01v8_lvt L=6 W=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 nrd=0.0362 nrs=0.0362 sa=0 sb=0 sd=0
ecore vcore 0 xdut.va 0 1

* SUPPLY
* Held from t = 0, so the transient starts from whatever DC solution the operating point finds,
* a false one included. A second run with the 10 us ramp gives the operating point to reach.
vsup vsrc 0 pwl(0 {vdd} 10u {vdd})
rsup vsrc vip 10

* 500 iterations for the operating point in place of 50: at ss, -40 C one mismatch sample's
* operating point failed gmin and source stepping, and the transient that ngspice then falls back
* to had not finished after 30 minutes.
.options itl1=500 itl2=500

.control
set num_threads=1
save vs1#branch vs2#branch vs3#branch vs4#branch ecore#branch vsrc
tran 20n 40u
let isink1 = i(vs1)
let isink2 = i(vs2)
let isink3 = i(vs3)
let isink4 = i(vs4)
let icore = i(ecore)
write held.raw isink1 isink2 isink3 isink4 icore

* REFERENCE RAMP
let held = v(vsrc)[0]
set supply = $&held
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
