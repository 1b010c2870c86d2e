vieref compliance bench: each sink swept from 0.4 to 1.7 V
.include spice/vieref.spice
.include benches/loads.spice

xdut vip 0 iout1 iout2 iout3 iout4 vieref

* SUPPLY
vsup vsrc 0 {vdd}
rsup vsrc vip 10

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

.control
set num_threads=1
save vs1#branch vs2#branch vs3#branch vs4#branch

alter rf1 = 1
dc vf1 0.4 1.7 0.05
let isink = i(vs1)
write compliance1.raw isink
alter rf1 = 1e10

alter rf2 = 1
dc vf2 0.4 1.7 0.05
let isink = i(vs2)
write compliance2.raw isink
alter rf2 = 1e10

alter rf3 = 1
dc vf3 0.4 1.7 0.05
let isink = i(vs3)
write compliance3.raw isink
alter rf3 = 1e10

alter rf4 = 1
dc vf4 0.4 1.7 0.05
let isink = i(vs4)
write compliance4.raw isink
.endc
.end
