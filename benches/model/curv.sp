vieref model bench: the curvature correction's current into nb against temperature
* The core, the distribution and the start-up sit around the bias bench's ideal servo on pg, so the
* correction finds pg, va and nbo where the whole reference puts them. Its nb pin feeds the
* distribution's reference through the ammeter vcurv.

* SUPPLY
vsup vsrc 0 {vdd}
rsup vsrc vdd 10

* BLOCKS
vcore vdd vddcore 0
xcore vddcore 0 pg va vb vieref_core
xdist vdd 0 pg nb nbo iout1 iout2 iout3 iout4 vieref_dist
xstartup vdd 0 pg va vb pdg vieref_startup
xcurv vdd 0 pg va nbc nbo vr vr vieref_curv
vcurv nbc nb 0

* SERVO
bpg pg 0 v = {vdd} * (0.5 + 0.5 * tanh(1e5 * (v(vb) - v(va))))
.nodeset v(va)=0.65 v(vb)=0.65 v(pg)={vdd-0.9}
.options itl2=200

.include benches/loads.spice

.control
set num_threads=1
save vcore#branch vcurv#branch vs1#branch vs2#branch vs3#branch vs4#branch va vr xcurv.n1 xcurv.n2
+ @m.xcurv.xmps.msky130_fd_pr__pfet_01v8_lvt[gm] @m.xcurv.xmps.msky130_fd_pr__pfet_01v8_lvt[id]
+ @m.xcurv.xms1.msky130_fd_pr__nfet_01v8[gm] @m.xcurv.xms1.msky130_fd_pr__nfet_01v8[id]
+ @m.xcurv.xmv1.msky130_fd_pr__nfet_01v8[gm] @m.xcurv.xmv1.msky130_fd_pr__nfet_01v8[id]
+ @m.xcurv.xmo1.msky130_fd_pr__pfet_01v8_lvt[gm] @m.xcurv.xmo1.msky130_fd_pr__pfet_01v8_lvt[id]
+ @m.xcurv.xma1.msky130_fd_pr__nfet_01v8_lvt[gm] @m.xcurv.xml1.msky130_fd_pr__pfet_01v8_lvt[gm]

* TEMPERATURE SWEEP
* Plain iteration from the nodeset holds the follower and the squarer on the reference's own state
* here. optran stopped on a too small time step around the ideal servo.
dc temp -40 125 5
let ibranch = i(vcore) / 2
let icurv = i(vcurv)
let isink1 = i(vs1)
let isink2 = i(vs2)
let isink3 = i(vs3)
let isink4 = i(vs4)
let follower = v(vr) - v(va)
let core_va = v(va)
let subtract = abs(@m.xcurv.xms1.msky130_fd_pr__nfet_01v8[id])
let divisor = abs(@m.xcurv.xmv1.msky130_fd_pr__nfet_01v8[id])
let square_n1 = v(xcurv.n1)
let square_n2 = v(xcurv.n2)
* ngspice cannot read the parameters of an instance with a bracketed name, so MPS, a unit of the
* same size and current, stands for the MPR and MPV arrays.
let gmid_drive = @m.xcurv.xmps.msky130_fd_pr__pfet_01v8_lvt[gm] / abs(@m.xcurv.xmps.msky130_fd_pr__pfet_01v8_lvt[id])
let gmid_subtract = @m.xcurv.xms1.msky130_fd_pr__nfet_01v8[gm] / abs(@m.xcurv.xms1.msky130_fd_pr__nfet_01v8[id])
let gmid_divisor = @m.xcurv.xmv1.msky130_fd_pr__nfet_01v8[gm] / abs(@m.xcurv.xmv1.msky130_fd_pr__nfet_01v8[id])
let gmid_mirror = @m.xcurv.xmo1.msky130_fd_pr__pfet_01v8_lvt[gm] / abs(@m.xcurv.xmo1.msky130_fd_pr__pfet_01v8_lvt[id])
let load_over_pair = @m.xcurv.xml1.msky130_fd_pr__pfet_01v8_lvt[gm] / @m.xcurv.xma1.msky130_fd_pr__nfet_01v8_lvt[gm]
write curv.raw ibranch icurv isink1 isink2 isink3 isink4 follower core_va subtract divisor square_n1 square_n2
+ gmid_drive gmid_subtract gmid_divisor gmid_mirror load_over_pair

* SUPPLY SWEEP
dc vsup 1.62 1.98 0.01
let ibranch = i(vcore) / 2
let icurv = i(vcurv)
write curv_supply.raw ibranch icurv
.endc
.end
