vieref model bench: the whole reference's output currents from -40 to 125 C, for comparison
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

.control
set num_threads=1
save vs1#branch vs2#branch vs3#branch vs4#branch

* OPERATING POINTS
* Found as in the drift bench: a 20 us supply ramp held to 60 us at each temperature, and a finer
* step where the first one stalls, because plain iteration lands on false states with the correction.
optran 0 0 0 100n 60u 20u
dc temp -40 125 5
if length(i(vs1)) < 34
  optran 0 0 0 50n 60u 20u
  dc temp -40 125 5
end
let isink1 = i(vs1)
let isink2 = i(vs2)
let isink3 = i(vs3)
let isink4 = i(vs4)
write reference.raw isink1 isink2 isink3 isink4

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
write reference_settle.raw isink1 isink2 isink3 isink4
.endc
.end
