vieref drift bench: output currents from -40 to 125 C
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

* A shunt of 1e12 ohm on every node keeps the ramp's first steps, where every pnp is off, from a
* singular matrix; it draws about 1 pA a node.
.options rshunt=1e12
* 500 iterations a point in place of 50 and 100: with the defaults the sweep at ss, 1.62 V failed
* at -15 C, and the transient that ngspice then falls back to starts from a dead supply.
.options itl1=500 itl2=500

.control
set num_threads=1
save vs1#branch vs2#branch vs3#branch vs4#branch

* OPERATING POINTS
* Each temperature's operating point is found by a 20 us supply ramp held to 60 us (optran), the start
* that the circuit makes itself. A temperature sweep solves every point afresh, and plain iteration
* and gmin stepping landed on the zero-current state or on false solutions at some temperatures once
* the curvature correction was in. Other steps are tried where the first one stalls.
optran 0 0 0 100n 60u 20u
dc temp -40 125 5
if length(i(vs1)) < 34
  optran 0 0 0 50n 60u 20u
  dc temp -40 125 5
end
if length(i(vs1)) < 34
  optran 0 0 0 200n 80u 30u
  dc temp -40 125 5
end
let isink1 = i(vs1)
let isink2 = i(vs2)
let isink3 = i(vs3)
let isink4 = i(vs4)
write drift.raw isink1 isink2 isink3 isink4

* SETTLED TRANSIENT
* at -40 C, the sweep's first point
alter vsup dc = 0
alter @vsup[pwl] = [ 0 0 10u $&vramp ]
option temp=-40
tran 20n 80u
let isink1 = i(vs1)
let isink2 = i(vs2)
let isink3 = i(vs3)
let isink4 = i(vs4)
write drift_settle.raw isink1 isink2 isink3 isink4
.endc
.end
