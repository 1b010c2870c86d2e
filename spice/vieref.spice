* vieref: temperature-compensated 10 uA reference with four NMOS sinks

* The follower in the curvature correction senses vr on its own pin, so that the loop bench can
* break the loop between vr and vrs.
.subckt vieref vdd vss iout1 iout2 iout3 iout4
xcore vdd vss pg va vb vieref_core
xota vdd vss vb va pg nbo pdg vieref_ota
xstartup vdd vss pg va vb pdg vieref_startup
xcurv vdd vss pg va nb nbo vr vr vieref_curv
xdist vdd vss pg nb nbo iout1 iout2 iout3 iout4 vieref_dist
xwires vss pg nb nbo vr iout1 iout2 iout3 iout4 vieref_wires
.ends vieref

* WIRE LOADS
* Estimated routes at 0.1 fF/um, at least 5 fF a net. The loop bench uses the same set. va and vb
* have none, because they run inside the drawn core, whose extraction carries their wiring.
.subckt vieref_wires vss pg nb nbo vr iout1 iout2 iout3 iout4
cpg pg vss 25f
cnb nb vss 20f
cnbo nbo vss 10f
cvr vr vss 5f
cout1 iout1 vss 10f
cout2 iout2 vss 10f
cout3 iout3 vss 10f
cout4 iout4 vss 10f
.ends vieref_wires
