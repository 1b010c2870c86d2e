vieref model bench: output current noise of sink 1, an estimate from .noise on the whole reference
.include spice/vieref.spice
.include benches/loads.spice

xdut vip 0 iout1 iout2 iout3 iout4 vieref

* SUPPLY
* The source holds vdd through the DC analyses and becomes the 10 us ramp only for the settled
* transient at the end. A ramp in place from the start would also drive the transient solution
* that ngspice falls back to when a DC point fails, which then starts from a dead supply. Its DC
* value goes to 0 V for the transient, because the HSPICE compatibility mode starts a transient
* from the DC value where one is given.
vsup vsrc 0 dc {vdd} ac 0 pwl(0 {vdd} 10u {vdd})
rsup vsrc vip 10
.csparam vramp={vdd}

* SENSE
* One ohm of transresistance turns sink 1's current into a voltage that .noise can take as output.
hsense sense 0 vs1 1

.control
set num_threads=1

* OPERATING POINT
* .noise solves the same operating point again, so this one stands for it. Both start from a 20 us
* supply ramp held to 60 us (optran), because source stepping fails on the whole reference with
* the correction in.
optran 0 0 0 100n 60u 20u
op
let isink1 = i(vs1)
let isink2 = i(vs2)
let isink3 = i(vs3)
let isink4 = i(vs4)
write noise_op.raw isink1 isink2 isink3 isink4

noise v(sense) vsup dec 10 10 10meg 1
setplot noise1
write noise.raw onoise_spectrum
setplot noise2
print all

* SETTLED TRANSIENT
save vs1#branch vs2#branch vs3#branch vs4#branch
alter vsup dc = 0
alter @vsup[pwl] = [ 0 0 10u $&vramp ]
tran 20n 80u
let isink1 = i(vs1)
let isink2 = i(vs2)
let isink3 = i(vs3)
let isink4 = i(vs4)
write noise_settle.raw isink1 isink2 isink3 isink4
.endc
.end
