Step bench raw file, from sinks with a known answer to each supply edge
vdd vdd 0 pwl(0 0 10u 1.8 40u 1.8 41u 1.85 60u 1.85 61u 1.8 80u 1.8)

* high-pass of the supply, 1 us, which ends each 1 us edge at 50 mV x (1 - exp(-1)) = 31.6 mV
chp vdd hp 1n
rhp hp 0 1k

* sink 3 is the worst: 1 + v(hp) - 10 v(hp)^2 gives 2.16% after the up edge and 4.16% after the
* down edge. Sink 2 falls as the supply rises, by 3.16% at both edges.
bsink1 0 s1 i = 10u * (1 + 0.5 * v(hp))
bsink2 0 s2 i = 9.5u * (1 - v(hp))
bsink3 0 s3 i = 10u * (1 + v(hp) - 10 * v(hp) * v(hp))
bsink4 0 s4 i = 10.5u * (1 + 0.2 * v(hp))
vsink1 s1 0 0
vsink2 s2 0 0
vsink3 s3 0 0
vsink4 s4 0 0

.options reltol=1e-6

.control
set num_threads=1
tran 20n 80u
let isink1 = i(vsink1)
let isink2 = i(vsink2)
let isink3 = i(vsink3)
let isink4 = i(vsink4)
let vsupply = v(vdd)
write step.raw isink1 isink2 isink3 isink4 vsupply
.endc
.end
