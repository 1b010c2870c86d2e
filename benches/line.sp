vieref line bench: output currents over the supply range
.include spice/vieref.spice
.include benches/loads.spice

xdut vip 0 iout1 iout2 iout3 iout4 vieref

* SUPPLY
* The source holds vdd through the DC analyses and becomes the 10 us ramp only for the settled
* transient at the end. A ramp in place from the start would also drive the transient solution
* that ngspice falls back to when a DC point fails, which then starts from a dead supply. Its DC
* value goes to 0 V for the transient, because the HSPICE compatibility mode starts a transient
* from the DC value where one is given.
vsup vset 0 dc {vdd} pwl(0 {vdd} 10u {vdd})
vline vsrc vset dc 0
rsup vsrc vip 10
.csparam vdrop={1.62-vdd}
.csparam vrise={1.98-vdd}

* A shunt of 1e12 ohm on every node keeps the ramp's first steps, where every pnp is off, from a
* singular matrix; it draws about 1 pA a node.
.options rshunt=1e12
* 500 iterations a point in place of 50 and 100, as in the other DC sweeps: a point that fails
* falls back to a transient from a dead supply.
.options itl1=500 itl2=500

.control
set num_threads=1
* OPERATING POINTS
* Every point comes from a 20 us supply ramp held to 60 us (optran), because plain continuation
* landed on false states once the curvature correction was in. optran ramps a source to its
* transient value, which for vsup is the held vdd of its PWL, so the sweep steps vline, a plain
* DC source in series, and the scale is set back to the supply node.
optran 0 0 0 100n 60u 20u
save vs1#branch vs2#branch vs3#branch vs4#branch vsrc
dc vline $&vdrop $&vrise 0.01
let supply = v(vsrc)
setscale supply
let isink1 = i(vs1)
let isink2 = i(vs2)
let isink3 = i(vs3)
let isink4 = i(vs4)
write line.raw isink1 isink2 isink3 isink4

* SETTLED TRANSIENT
* at 1.62 V, the sweep's first point
alter vsup dc = 0
alter @vsup[pwl] = [ 0 0 10u 1.62 ]
tran 20n 80u
let isink1 = i(vs1)
let isink2 = i(vs2)
let isink3 = i(vs3)
let isink4 = i(vs4)
write line_settle.raw isink1 isink2 isink3 isink4
.endc
.end
