Transient bench raw file, from sinks with a known start-up
vdd vdd 0 pwl(0 0 10u 1.8)
rsupply vdd 0 50k

* sinks settle as 1 - exp(-(t - delay) / 1 us), so 90% falls 2.303 us after the delay. Sink 3
* overshoots as 1 - exp(-x) + 2.5 x exp(-x), with x = (t - delay) / 1 us: 1 + 2.5 exp(-1.4) at x = 1.4.
bsink1 0 s1 i = time > 4u ? 10u * (1 - exp(-(time - 4u) / 1u)) : 0
bsink2 0 s2 i = time > 8u ? 9.5u * (1 - exp(-(time - 8u) / 1u)) : 0
bsink3 0 s3 i = time > 3u ? 10.5u * (1 - exp(-(time - 3u) / 1u) + 2.5 * (time - 3u) / 1u * exp(-(time - 3u) / 1u)) : 0
bsink4 0 s4 i = time > 5u ? 10u * (1 - exp(-(time - 5u) / 1u)) : 0
vsink1 s1 0 0
vsink2 s2 0 0
vsink3 s3 0 0
vsink4 s4 0 0
rout1 vdd o1 100k
rout2 vdd o2 200k
rout3 vdd o3 300k
rout4 vdd o4 400k
rload1 o1 0 100k
rload2 o2 0 100k
rload3 o3 0 100k
rload4 o4 0 100k

.control
set num_threads=1
tran 1n 25u
let isink1 = i(vsink1)
let isink2 = i(vsink2)
let isink3 = i(vsink3)
let isink4 = i(vsink4)
let isupply = -i(vdd)
let vout1 = v(o1)
let vout2 = v(o2)
let vout3 = v(o3)
let vout4 = v(o4)
write transient.raw isink1 isink2 isink3 isink4 isupply vout1 vout2 vout3 vout4
.endc
.end
