vieref compliance bench: each sink swept from 0.4 to 1.7 V
.include spice/vieref.spice
.include benches/loads.spice

xdut vip 0 iout1 iout2 iout3 iout4 vieref

* SUPPLY
* The source holds vdd through the DC analyses and becomes the 10 us ramp only for the settled
* transient at the end. A ramp in place from the start would also drive the transient solution
* that ngspice falls back to when a DC point fails, which then starts from a dead supply. Its DC
* value goes to 0 V for the transient, because the HSPICE compatibility mode starts a transient
* from the DC value where one is given.
vsup vsrc 0 dc {vdd} pwl(0 {vdd} 10u {vdd})
rsup vsrc vip 10
.csparam vramp={vdd}

* SWEEP SOURCES
* Each sink node has a sweep source behind a resistor that is open (10 Gohm) until its own
* sweep, when it drops to 1 ohm and forces the node over the load diode. A lower on value
* made every sweep point fall back to gmin stepping.
vf1 f1 0 0.9
vf2 f2 0 0.9
vf3 f3 0 0.9
vf4 f4 0 0.9
rf1 f1 n1 1e10
rf2 f2 n2 1e10
rf3 f3 n3 1e10
rf4 f4 n4 1e10

* A shunt of 1e12 ohm on every node keeps the ramp's first steps, where every pnp is off, from a
* singular matrix; it draws about 1 pA a node.
.options rshunt=1e12
* 500 iterations a point in place of 50 and 100: with the defaults, the sweep at ss, 1.98 V, -40 C
* failed to converge at one point, and each point after it fell back to a transient from a dead
* supply, which failed on the pnps.
.options itl1=500 itl2=500

.control
set num_threads=1
* The first operating point comes from a 20 us supply ramp held to 60 us (optran), as the circuit
* starts itself, because iteration from zero can land on the zero-current state.
optran 0 0 0 100n 60u 20u
save vs1#branch vs2#branch vs3#branch vs4#branch

alter rf1 = 1
dc vf1 0.4 1.7 0.05
let isink = i(vs1)
let isink1 = i(vs1)
let isink2 = i(vs2)
let isink3 = i(vs3)
let isink4 = i(vs4)
write compliance1.raw isink isink1 isink2 isink3 isink4
alter rf1 = 1e10

alter rf2 = 1
dc vf2 0.4 1.7 0.05
let isink = i(vs2)
let isink1 = i(vs1)
let isink2 = i(vs2)
let isink3 = i(vs3)
let isink4 = i(vs4)
write compliance2.raw isink isink1 isink2 isink3 isink4
alter rf2 = 1e10

alter rf3 = 1
dc vf3 0.4 1.7 0.05
let isink = i(vs3)
let isink1 = i(vs1)
let isink2 = i(vs2)
let isink3 = i(vs3)
let isink4 = i(vs4)
write compliance3.raw isink isink1 isink2 isink3 isink4
alter rf3 = 1e10

alter rf4 = 1
dc vf4 0.4 1.7 0.05
let isink = i(vs4)
let isink1 = i(vs1)
let isink2 = i(vs2)
let isink3 = i(vs3)
let isink4 = i(vs4)
write compliance4.raw isink isink1 isink2 isink3 isink4
alter rf4 = 1e10

* SETTLED TRANSIENT
alter vsup dc = 0
alter @vsup[pwl] = [ 0 0 10u $&vramp ]
tran 20n 80u
let isink1 = i(vs1)
let isink2 = i(vs2)
let isink3 = i(vs3)
let isink4 = i(vs4)
write compliance_settle.raw isink1 isink2 isink3 isink4
.endc
.end
