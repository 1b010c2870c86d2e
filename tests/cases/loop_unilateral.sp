Loop gain of a two-stage Miller loop, unilateral at the break
.include loop_two_stage.cir
xloop pgo pg two_stage cf=0 gr=0
vprobe pgo pg dc 0 ac 1
iprobe 0 pg dc 0 ac 0

* stand-ins for the four sink currents of the operating point
isrc1 0 n1 dc 10u
vsink1 n1 0 0
isrc2 0 n2 dc 11u
vsink2 n2 0 0
isrc3 0 n3 dc 9u
vsink3 n3 0 0
isrc4 0 n4 dc 10.5u
vsink4 n4 0 0

.control
set num_threads=1
op
let isink1 = i(vsink1)
let isink2 = i(vsink2)
let isink3 = i(vsink3)
let isink4 = i(vsink4)
write loop_op.raw isink1 isink2 isink3 isink4
ac dec 50 1 1g
write loop_v.raw v(pg) i(vprobe)
alter vprobe acmag=0
alter iprobe acmag=1
ac dec 50 1 1g
write loop_i.raw v(pg) i(vprobe)
tran 1u 80u
let isink1 = i(vsink1)
let isink2 = i(vsink2)
let isink3 = i(vsink3)
let isink4 = i(vsink4)
write loop_settle.raw isink1 isink2 isink3 isink4
.endc
.end
