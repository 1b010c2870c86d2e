vieref model bench: mirror ratio and OTA offset around the drawn core
* An ideal servo holds va and vb equal in place of the OTA, so the core, M3 and the distribution
* sit where the whole reference puts them. The OTA runs beside it, its inp servoed until its
* output meets pg, which reads its offset at the real common mode, output level and bias. The
* correction is left out, so the sinks over the branch current give the copy ratio alone.

* SUPPLY
vsup vsrc 0 {vdd}
rsup vsrc vdd 10

* BLOCKS
vcore vdd vddcore 0
xcore vddcore 0 pg va vb vieref_core
xdist vdd 0 pg nb nbo iout1 iout2 iout3 iout4 vieref_dist
xota vdd 0 inp va pgota nbo pdg vieref_ota
* The servo also holds the core's zero-current state, so the start-up stays in to rule it out.
xstartup vdd 0 pg va vb pdg vieref_startup

* SERVOS
* The pg servo saturates at the rails, so that a sweep step cannot land on a state with pg far outside them.
bpg pg 0 v = {vdd} * (0.5 + 0.5 * tanh(1e5 * (v(vb) - v(va))))
* The offset servo is bounded to +/-50 mV, so that Newton steps cannot throw the OTA out of its range.
boffset inp va v = 0.05 * tanh((v(pg) - v(pgota)) / 0.05)
.nodeset v(va)=0.65 v(vb)=0.65 v(pg)={vdd-0.9}
.options itl2=200

.include benches/loads.spice

.control
set num_threads=1
save vcore#branch vs1#branch vs2#branch vs3#branch vs4#branch va vb pg inp
+ @m.xdist.xm3a.msky130_fd_pr__pfet_01v8_lvt[gm] @m.xdist.xm3a.msky130_fd_pr__pfet_01v8_lvt[id]
+ @m.xdist.xmbra.msky130_fd_pr__nfet_01v8[gm] @m.xdist.xmbra.msky130_fd_pr__nfet_01v8[id]
+ @m.xdist.xmb1a.msky130_fd_pr__nfet_01v8[gm] @m.xdist.xmb1a.msky130_fd_pr__nfet_01v8[id]
+ @m.xota.xminp1.msky130_fd_pr__pfet_01v8_lvt[gm] @m.xota.xmfp.msky130_fd_pr__nfet_01v8[gm]
+ @m.xota.xmpmp.msky130_fd_pr__pfet_01v8[gm]
dc temp -40 125 5
let ibranch = i(vcore) / 2
let isink1 = i(vs1)
let isink2 = i(vs2)
let isink3 = i(vs3)
let isink4 = i(vs4)
let offset = v(inp) - v(va)
let gmid_m3 = @m.xdist.xm3a.msky130_fd_pr__pfet_01v8_lvt[gm] / abs(@m.xdist.xm3a.msky130_fd_pr__pfet_01v8_lvt[id])
let gmid_ref = @m.xdist.xmbra.msky130_fd_pr__nfet_01v8[gm] / abs(@m.xdist.xmbra.msky130_fd_pr__nfet_01v8[id])
let gmid_sink = @m.xdist.xmb1a.msky130_fd_pr__nfet_01v8[gm] / abs(@m.xdist.xmb1a.msky130_fd_pr__nfet_01v8[id])
let gm_pair = @m.xota.xminp1.msky130_fd_pr__pfet_01v8_lvt[gm]
let gm_fold = @m.xota.xmfp.msky130_fd_pr__nfet_01v8[gm]
let gm_mirror = @m.xota.xmpmp.msky130_fd_pr__pfet_01v8[gm]
write bias_temp.raw ibranch isink1 isink2 isink3 isink4 offset va pg gmid_m3 gmid_ref gmid_sink gm_pair gm_fold gm_mirror
dc vsup 1.62 1.98 0.01
let ibranch = i(vcore) / 2
let isink1 = i(vs1)
let isink2 = i(vs2)
let isink3 = i(vs3)
let isink4 = i(vs4)
let offset = v(inp) - v(va)
write bias_supply.raw ibranch isink1 isink2 isink3 isink4 offset va pg
.endc
.end
