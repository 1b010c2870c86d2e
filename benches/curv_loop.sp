vieref correction loop bench: Tian's double injection between vr and the follower's sense input
.include spice/vieref.spice
.include benches/loads.spice

* The reference as in the top level, with the follower's sense pin split from vr by the probe
xcore vip 0 pg va vb vieref_core
xota vip 0 vb va pg nbo pdg vieref_ota
xstartup vip 0 pg va vb pdg vieref_startup
xcurv vip 0 pg va nb nbo vr vrs vieref_curv
xdist vip 0 pg nb nbo iout1 iout2 iout3 iout4 vieref_dist
xwires 0 pg nb nbo vr iout1 iout2 iout3 iout4 vieref_wires

* PROBE
vprobe vr vrs dc 0 ac 1
iprobe 0 vrs dc 0 ac 0

* SUPPLY
* Held for the DC and AC analyses, a 10 us ramp for the settled transient at the end.
vsup vsrc 0 dc {vdd} pwl(0 {vdd} 10u {vdd})
rsup vsrc vip 10
.csparam vramp={vdd}

* A shunt of 1e12 ohm on every node keeps the ramp's first steps, where every pnp is off, from a
* singular matrix; it draws about 1 pA a node.
.options rshunt=1e12

.control
set num_threads=1
* The first operating point comes from a 20 us supply ramp held to 60 us (optran), as the circuit
* starts itself, because iteration from zero can land on the zero-current state.
optran 0 0 0 100n 60u 20u
save vs1#branch vs2#branch vs3#branch vs4#branch vrs vprobe#branch
op
let isink1 = i(vs1)
let isink2 = i(vs2)
let isink3 = i(vs3)
let isink4 = i(vs4)
write loop_op.raw isink1 isink2 isink3 isink4

* voltage injection, then current injection
ac dec 50 1 1g
write loop_v.raw v(vrs) i(vprobe)
alter vprobe acmag=0
alter iprobe acmag=1
ac dec 50 1 1g
write loop_i.raw v(vrs) i(vprobe)

* SETTLED TRANSIENT
alter vsup dc = 0
alter @vsup[pwl] = [ 0 0 10u $&vramp ]
tran 20n 80u
let isink1 = i(vs1)
let isink2 = i(vs2)
let isink3 = i(vs3)
let isink4 = i(vs4)
write loop_settle.raw isink1 isink2 isink3 isink4
.endc
.end
