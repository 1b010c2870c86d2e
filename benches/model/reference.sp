vieref model bench: the whole reference's output currents from -40 to 125 C, for comparison
.include spice/vieref.spice
.include benches/loads.spice

xdut vip 0 iout1 iout2 iout3 iout4 vieref

* SUPPLY
vsup vsrc 0 {vdd}
rsup vsrc vip 10

.control
set num_threads=1
save vs1#branch vs2#branch vs3#branch vs4#branch
dc temp -40 125 5
let isink1 = i(vs1)
let isink2 = i(vs2)
let isink3 = i(vs3)
let isink4 = i(vs4)
write reference.raw isink1 isink2 isink3 isink4
.endc
.end
