vieref supply step bench: 50 mV up and back down in 1 us, output currents
.include spice/vieref.spice
.include benches/loads.spice

xdut vip 0 iout1 iout2 iout3 iout4 vieref

* SUPPLY
* The usual 10 us ramp, settled well before 40 us, then 50 mV up at 40 us and back down at 60 us.
* The post reads the edges at these times (STEP_EDGES in vieref/measure.py), so change both together.
vsup vsrc 0 pwl(0 0 10u {vdd} 40u {vdd} 41u {vdd + 0.05} 60u {vdd + 0.05} 61u {vdd} 80u {vdd})
rsup vsrc vip 10

.control
set num_threads=1
save vs1#branch vs2#branch vs3#branch vs4#branch vsrc
tran 20n 80u
let isink1 = i(vs1)
let isink2 = i(vs2)
let isink3 = i(vs3)
let isink4 = i(vs4)
let vsupply = v(vsrc)
write step.raw isink1 isink2 isink3 isink4 vsupply
.endc
.end
