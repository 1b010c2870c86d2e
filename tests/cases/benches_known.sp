Raw files of the DC and AC benches, from sources with known figures
* sink currents of known slope in temperature and supply, 10 uA at 27 C and 1.8 V
vdd vdd 0 dc 1.8 ac 1
bsink1 0 s1 i = 10u * (1 + 40e-6 * (temper - 27)) * (1 + 0.002 * (v(vdd) - 1.8))
bsink2 0 s2 i = 10u * (1 - 150e-6 * (temper - 27)) * (1 + 0.004 * (v(vdd) - 1.8))
bsink3 0 s3 i = 10u * (1 + 100e-6 * (temper - 27)) * (1 - 0.008 * (v(vdd) - 1.8))
bsink4 0 s4 i = 10u * (1 + 70e-6 * (temper - 27)) * (1 + 0.001 * (v(vdd) - 1.8))
vsink1 s1 0 0
vsink2 s2 0 0
vsink3 s3 0 0
vsink4 s4 0 0

* supply ripple into each sink, 1e-7 A/V at worst (output 2), coupled through 1 F so that DC is untouched
cripple vdd ripple 1
rripple ripple 0 1
gripple1 0 s1 ripple 0 2e-8
gripple2 0 s2 ripple 0 1e-7
gripple3 0 s3 ripple 0 1e-8
gripple4 0 s4 ripple 0 5e-8

* sinks with a parabola about 0.9 V at the output, 3% at 0.5 V away for sink 3
vout1 o1 0 0.9
vout2 o2 0 0.9
vout3 o3 0 0.9
vout4 o4 0 0.9
bload1 o1 0 i = 10u * (1 - 0.04 * (v(o1) - 0.9) ^ 2)
bload2 o2 0 i = 10u * (1 - 0.08 * (v(o2) - 0.9) ^ 2)
bload3 o3 0 i = 10u * (1 - 0.12 * (v(o3) - 0.9) ^ 2)
bload4 o4 0 i = 10u * (1 - 0.02 * (v(o4) - 0.9) ^ 2)

* tight tolerances, or the nonlinear sinks stop within reltol of the parabola
.options reltol=1e-9 abstol=1e-18 vntol=1e-12

.control
set num_threads=1
dc temp -40 125 5
let isink1 = i(vsink1)
let isink2 = i(vsink2)
let isink3 = i(vsink3)
let isink4 = i(vsink4)
write drift.raw isink1 isink2 isink3 isink4
dc vdd 1.98 1.62 -0.02
let isink1 = i(vsink1)
let isink2 = i(vsink2)
let isink3 = i(vsink3)
let isink4 = i(vsink4)
write line.raw isink1 isink2 isink3 isink4
dc vout1 0.4 1.7 0.02
let isink = -i(vout1)
let isink1 = -i(vout1)
let isink2 = -i(vout2)
let isink3 = -i(vout3)
let isink4 = -i(vout4)
write compliance1.raw isink isink1 isink2 isink3 isink4
dc vout2 1.7 0.4 -0.02
let isink = -i(vout2)
let isink1 = -i(vout1)
let isink2 = -i(vout2)
let isink3 = -i(vout3)
let isink4 = -i(vout4)
write compliance2.raw isink isink1 isink2 isink3 isink4
dc vout3 0.4 1.7 0.02
let isink = -i(vout3)
let isink1 = -i(vout1)
let isink2 = -i(vout2)
let isink3 = -i(vout3)
let isink4 = -i(vout4)
write compliance3.raw isink isink1 isink2 isink3 isink4
dc vout4 0.4 1.7 0.05
let isink = -i(vout4)
let isink1 = -i(vout1)
let isink2 = -i(vout2)
let isink3 = -i(vout3)
let isink4 = -i(vout4)
write compliance4.raw isink isink1 isink2 isink3 isink4
op
let isink1 = i(vsink1)
let isink2 = i(vsink2)
let isink3 = i(vsink3)
let isink4 = i(vsink4)
write psrr_op.raw isink1 isink2 isink3 isink4
ac dec 10 1k 10meg
let isink1 = i(vsink1)
let isink2 = i(vsink2)
let isink3 = i(vsink3)
let isink4 = i(vsink4)
write psrr.raw isink1 isink2 isink3 isink4

* settled transients of the same sources, the drift's last because it leaves the circuit at -40 C
tran 1u 80u
let isink1 = i(vsink1)
let isink2 = i(vsink2)
let isink3 = i(vsink3)
let isink4 = i(vsink4)
write psrr_settle.raw isink1 isink2 isink3 isink4
tran 1u 80u
let isink1 = -i(vout1)
let isink2 = -i(vout2)
let isink3 = -i(vout3)
let isink4 = -i(vout4)
write compliance_settle.raw isink1 isink2 isink3 isink4
alter vdd dc=1.62
tran 1u 80u
let isink1 = i(vsink1)
let isink2 = i(vsink2)
let isink3 = i(vsink3)
let isink4 = i(vsink4)
write line_settle.raw isink1 isink2 isink3 isink4
alter vdd dc=1.8
option temp=-40
tran 1u 80u
let isink1 = i(vsink1)
let isink2 = i(vsink2)
let isink3 = i(vsink3)
let isink4 = i(vsink4)
write drift_settle.raw isink1 isink2 isink3 isink4
.endc
.end
