vieref loop bench: Tian's double injection in the pg line
.include spice/vieref.spice
.include benches/loads.spice

* The reference as in the top level, with the OTA output split from the pg loads by the probe
xcore vip 0 pg va vb vieref_core
xota vip 0 vb va pgo nbo pdg vieref_ota
xstartup vip 0 pg va vb pdg vieref_startup
xcurv vip 0 pg va nb nbo vr vr vieref_curv
xdist vip 0 pg nb nbo iout1 iout2 iout3 iout4 vieref_dist
xwires 0 pg nb nbo vr iout1 iout2 iout3 iout4 vieref_wires

* PROBE
vprobe pgo pg dc 0 ac 1
iprobe 0 pg dc 0 ac 0

* SUPPLY
* The source holds vdd through the DC analyses and becomes the 10 us ramp only for the settled
* transient at the end. A ramp in place from the start would also drive the transient solution
* that ngspice falls back to when a DC point fails, which then starts from a dead supply. Its DC
* value goes to 0 V for the transient, because the HSPICE compatibility mode starts a transient
* from the DC value where one is given.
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
save vs1#branch vs2#branch vs3#branch vs4#branch pg vprobe#branch
op
let isink1 = i(vs1)
let isink2 = i(vs2)
let isink3 = i(vs3)
let isink4 = i(vs4)
write loop_op.raw isink1 isink2 isink3 isink4

* voltage injection, then current injection
ac dec 50 1 1g
write loop_v.raw v(pg) i(vprobe)
alter vprobe acmag=0
alter iprobe acmag=1
ac dec 50 1 1g
write loop_i.raw v(pg) i(vprobe)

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
