* vieref: temperature-compensated 10 uA reference with four NMOS sinks

.subckt vieref vdd vss iout1 iout2 iout3 iout4
xcore vdd vss pg va vb vieref_core
xota vdd vss vb va pg nb pdg vieref_ota
xstartup vdd vss pg va vb pdg vieref_startup
xdist vdd vss pg nb iout1 iout2 iout3 iout4 vieref_dist
xwires vss pg nb iout1 iout2 iout3 iout4 vieref_wires
.ends vieref

* WIRE LOADS
* Estimated routes at 0.1 fF/um, at least 5 fF a net. The loop bench uses the same set. va and vb
* have none, because they run inside the drawn core, whose extraction carries their wiring.
.subckt vieref_wires vss pg nb iout1 iout2 iout3 iout4
cpg pg vss 20f
cnb nb vss 15f
cout1 iout1 vss 10f
cout2 iout2 vss 10f
cout3 iout3 vss 10f
cout4 iout4 vss 10f
.ends vieref_wires
