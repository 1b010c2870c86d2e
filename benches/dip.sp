vieref supply dip bench: settled reference, supply down to 1.0 V for 10 us and back, output currents
.include spice/vieref.spice
.include benches/loads.spice

xdut vip 0 iout1 iout2 iout3 iout4 vieref

* SUPPLY
* The usual 10 us ramp, settled by 20 us, then down to 1.0 V from 25 us and back up from 36 us,
* each edge in 1 us. The reference starts from the ramp rather than a held supply, so the level
* before the dip does not rest on the operating point. The post reads the dip at these times
* (DIP_EDGES and DIP_END in vieref/measure.py), so change both together.
vsup vsrc 0 pwl(0 0 10u {vdd} 25u {vdd} 26u 1.0 36u 1.0 37u {vdd} 50u {vdd})
rsup vsrc vip 10

.control
set num_threads=1

* At the 1 ns step of the transient bench. Halving it moved the peak after the dip by under 0.02%.
save vs1#branch vs2#branch vs3#branch vs4#branch vip
tran 1n 50u
let isink1 = i(vs1)
let isink2 = i(vs2)
let isink3 = i(vs3)
let isink4 = i(vs4)
let vsupply = v(vip)
write dip.raw isink1 isink2 isink3 isink4 vsupply
.endc
.end
