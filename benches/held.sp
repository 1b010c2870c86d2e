vieref held-supply start-up bench: supply at vdd from t = 0, output currents
.include spice/vieref.spice
.include benches/loads.spice

xdut vip 0 iout1 iout2 iout3 iout4 vieref

* SUPPLY
* Held from t = 0, so the transient starts from whatever DC solution the operating point finds,
* a false one included. A second run with the 10 us ramp gives the operating point to reach.
vsup vsrc 0 pwl(0 {vdd} 10u {vdd})
rsup vsrc vip 10

.control
set num_threads=1
save vs1#branch vs2#branch vs3#branch vs4#branch vsrc
tran 20n 40u
let isink1 = i(vs1)
let isink2 = i(vs2)
let isink3 = i(vs3)
let isink4 = i(vs4)
write held.raw isink1 isink2 isink3 isink4

* REFERENCE RAMP
let held = v(vsrc)[0]
set supply = $&held
alter @vsup[pwl] = [ 0 0 10u $supply ]
tran 20n 40u
let isink1 = i(vs1)
let isink2 = i(vs2)
let isink3 = i(vs3)
let isink4 = i(vs4)
write ramp.raw isink1 isink2 isink3 isink4
.endc
.end
