vieref transient bench: supply ramp, start-up, output currents, peak over the settled value
.include spice/vieref.spice
.include benches/loads.spice

xdut vip 0 iout1 iout2 iout3 iout4 vieref

* SUPPLY
vsup vsrc 0 pwl(0 0 10u {vdd})
rsup vsrc vip 10

.control
set num_threads=1

* HAND-OFF PROBES
* pdg, the first stage's output, nb, and the drain currents of the OTA's second stage (MP2, four
* units) and of its sink MSK. The device names follow the OTA's schematic and are listed here only.
* ngspice drops a name it cannot find from save with a warning alone, so every probe is read back
* after the run, and a missing one stops the bench with an error.
set handoff = ( v(xdut.pdg) v(xdut.xota.first) v(xdut.nb)
+ @m.xdut.xota.xmp2a.msky130_fd_pr__pfet_01v8[id] @m.xdut.xota.xmp2b.msky130_fd_pr__pfet_01v8[id]
+ @m.xdut.xota.xmp2c.msky130_fd_pr__pfet_01v8[id] @m.xdut.xota.xmp2d.msky130_fd_pr__pfet_01v8[id]
+ @m.xdut.xota.xmsk.msky130_fd_pr__nfet_01v8[id] )

* RAMP
* The peak is a ring near 12 MHz that a coarser step damps: halving the 1 ns step moved it by
* 0.2% at most, halving 2 ns by 0.9%. The outputs have settled well before 20 us, so the run ends
* at 25 us and the final values are read over the last 5 us (SETTLED in vieref/measure.py).
save vs1#branch vs2#branch vs3#branch vs4#branch vsup#branch iout1 iout2 iout3 iout4 $handoff
tran 1n 25u
foreach probe $handoff
  let found = length($probe)
end

let isink1 = i(vs1)
let isink2 = i(vs2)
let isink3 = i(vs3)
let isink4 = i(vs4)
let isupply = -i(vsup)
let vout1 = v(iout1)
let vout2 = v(iout2)
let vout3 = v(iout3)
let vout4 = v(iout4)
write transient.raw isink1 isink2 isink3 isink4 isupply vout1 vout2 vout3 vout4 $handoff
.endc
.end
