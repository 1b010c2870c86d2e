* RADIO STAGE LOAD

.subckt radio_load vload out
* diode-connected lvt PMOS: sink near 0.7 V at ss_cold, 1.2 V at ff_hot
xdiode out out vload vload sky130_fd_pr__pfet_01v8_lvt L=1 W=20 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 nrd=0.0145 nrs=0.0145 sa=0 sb=0 sd=0
* gate capacitance of the biased stage, about 2 pF (W L 260 um2)
xgate 0 out 0 0 sky130_fd_pr__nfet_01v8 L=13 W=20 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 nrd=0.0145 nrs=0.0145 sa=0 sb=0 sd=0
.ends radio_load

* LOADS
* The radio stages share the supply, so their own source copies the bench's supply source vsrc
* (ramp, sweep and ripple alike). It stays a separate source, so the IP's supply current leaves
* out the outputs.
eload vl 0 vsrc 0 1
xload1 vl n1 radio_load
xload2 vl n2 radio_load
xload3 vl n3 radio_load
xload4 vl n4 radio_load

* SINK CURRENT SENSES
vs1 n1 iout1 0
vs2 n2 iout2 0
vs3 n3 iout3 0
vs4 n4 iout4 0
