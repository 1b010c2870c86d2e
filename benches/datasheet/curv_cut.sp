vieref curvature cut: outputs with and without the correction, -40 to 125 C at tt, 1.8 V
* header.spice and cells.spice are the drift run's own, which vieref.datasheet copies into the run folder.
.include header.spice
.include cells.spice
.include spice/vieref.spice
.include benches/loads.spice

* CORRECTION CUT
* vieref with the correction's nb pin on its own nfet diode, so that it still carries its current but
* no longer adds it to the distribution's reference. vieref.datasheet checks that every other line
* matches spice/vieref.spice.
.subckt vieref_cut vdd vss iout1 iout2 iout3 iout4
xcore vdd vss pg va vb vieref_core
xota vdd vss vb va pg nbo pdg vieref_ota
xstartup vdd vss pg va vb pdg vieref_startup
xcurv vdd vss pg va ncut nbo vr vr vieref_curv
xdist vdd vss pg nb nbo iout1 iout2 iout3 iout4 vieref_dist
xwires vss pg nb nbo vr iout1 iout2 iout3 iout4 vieref_wires
xcut ncut ncut vss vss sky130_fd_pr__nfet_01v8 L=4 W=16 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58 nrd=0.018125 nrs=0.018125 sa=0 sb=0 sd=0
.ends vieref_cut

xdut vip 0 iout1 iout2 iout3 iout4 vieref
xdutcut vipcut 0 icut1 icut2 icut3 icut4 vieref_cut

* SUPPLY
* As in benches/drift.sp, each reference with its own 10 ohm from the one source.
vsup vsrc 0 dc {vdd} pwl(0 {vdd} 10u {vdd})
rsup vsrc vip 10
rsupcut vsrc vipcut 10
.csparam vramp={vdd}

* LOADS OF THE CUT COPY
xloadcut1 vl ncut1 radio_load
xloadcut2 vl ncut2 radio_load
xloadcut3 vl ncut3 radio_load
xloadcut4 vl ncut4 radio_load
vcut1 ncut1 icut1 0
vcut2 ncut2 icut2 0
vcut3 ncut3 icut3 0
vcut4 ncut4 icut4 0

.control
set num_threads=1
save vs1#branch vs2#branch vs3#branch vs4#branch vcut1#branch vcut2#branch vcut3#branch vcut4#branch

* OPERATING POINTS
* Found as in benches/drift.sp: optran's supply ramp at every temperature, and a finer step where
* the first one stalls.
optran 0 0 0 100n 60u 20u
dc temp -40 125 5
if length(i(vs1)) < 34
  optran 0 0 0 50n 60u 20u
  dc temp -40 125 5
end
let isink1 = i(vs1)
let isink2 = i(vs2)
let isink3 = i(vs3)
let isink4 = i(vs4)
let icut1 = i(vcut1)
let icut2 = i(vcut2)
let icut3 = i(vcut3)
let icut4 = i(vcut4)
write curv_cut.raw isink1 isink2 isink3 isink4 icut1 icut2 icut3 icut4

* SETTLED TRANSIENT
* at -40 C, against which the sweep's first point is checked for both references
alter vsup dc = 0
alter @vsup[pwl] = [ 0 0 10u $&vramp ]
option temp=-40
tran 20n 80u
let isink1 = i(vs1)
let isink2 = i(vs2)
let isink3 = i(vs3)
let isink4 = i(vs4)
let icut1 = i(vcut1)
let icut2 = i(vcut2)
let icut3 = i(vcut3)
let icut4 = i(vcut4)
write curv_cut_settle.raw isink1 isink2 isink3 isink4 icut1 icut2 icut3 icut4
.endc
.end
