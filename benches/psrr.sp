vieref supply rejection bench: 1 V of ripple on the IP supply
.include spice/vieref.spice
.include benches/loads.spice

xdut vip 0 iout1 iout2 iout3 iout4 vieref

* SUPPLY
* The source holds vdd through the DC analyses and becomes the 10 us ramp only for the settled
* transient at the end. A ramp in place from the start would also drive the transient solution
* that ngspice falls back to when a DC point fails, which then starts from a dead supply. Its DC
* value goes to 0 V for the transient, because the HSPICE compatibility mode starts a transient
* from the DC value where one is given.
vsup vsrc 0 dc {vdd} ac 1 pwl(0 {vdd} 10u {vdd})
rsup vsrc vip 10
.csparam vramp={vdd}

* A shunt of 1e12 ohm on every node keeps the ramp's first steps, where every pnp is off, from a
* singular matrix; it draws about 1 pA a node.
.options rshunt=1e12

.control
set num_threads=1
* The first operating point comes from a 20 us supply ramp held to 60 us (optran), as the circuit
* starts itself, because iteration from zero can land on the zero-current state.
optran 0 0 0 100n 60u 20u
save vs1#branch vs2#branch vs3#branch vs4#branch
op
let isink1 = i(vs1)
let isink2 = i(vs2)
let isink3 = i(vs3)
let isink4 = i(vs4)
write psrr_op.raw isink1 isink2 isink3 isink4
ac dec 10 1k 10meg
let isink1 = i(vs1)
let isink2 = i(vs2)
let isink3 = i(vs3)
let isink4 = i(vs4)
write psrr.raw isink1 isink2 isink3 isink4

* SETTLED TRANSIENT
alter vsup dc = 0
alter @vsup[pwl] = [ 0 0 10u $&vramp ]
tran 20n 80u
let isink1 = i(vs1)
let isink2 = i(vs2)
let isink3 = i(vs3)
let isink4 = i(vs4)
write psrr_settle.raw isink1 isink2 isink3 isink4
.endc
.end
