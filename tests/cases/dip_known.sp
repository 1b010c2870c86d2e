Dip bench raw file, from sinks with a known answer below and above 1.6 V
vdd vdd 0 pwl(0 0 10u 1.8 25u 1.8 26u 1.0 36u 1.0 37u 1.8 50u 1.8)
rsupply vdd 0 50k

* The returning supply passes 1.6 V at 36.75 us. Sink 2 spikes to 6 times its value at 36.5 us,
* below it, and sink 3 to 1.3 times at 37.2 us, above it. Sink 4 falls to 0.6 times at 30 us.
bsink1 0 s1 i = 10u
bsink2 0 s2 i = 9.5u * (1 + 5 * exp(-((time - 36.5u) / 0.1u) ^ 2))
bsink3 0 s3 i = 10.5u * (1 + 0.3 * exp(-((time - 37.2u) / 0.2u) ^ 2))
bsink4 0 s4 i = 10u * (1 - 0.4 * exp(-((time - 30u) / 0.5u) ^ 2))
vsink1 s1 0 0
vsink2 s2 0 0
vsink3 s3 0 0
vsink4 s4 0 0

.control
set num_threads=1
tran 1n 50u
let isink1 = i(vsink1)
let isink2 = i(vsink2)
let isink3 = i(vsink3)
let isink4 = i(vsink4)
let vsupply = v(vdd)
write dip.raw isink1 isink2 isink3 isink4 vsupply
.endc
.end
