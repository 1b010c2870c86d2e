vieref dead-zone start-up bench: pg starts where Q1 is starved, supply held, peak over the settled value
.include spice/vieref.spice
.include benches/loads.spice

xdut vip 0 iout1 iout2 iout3 iout4 vieref

* CORE CURRENT
* Four units of the core's PMOS on its gate line, drains held at va, carry what M3 takes from the
* core. The start is judged on this current too, because the curvature correction also feeds the
* sinks' reference and could hold the outputs up while the core is still starved.
xcore1 vcore xdut.pg vip vip sky130_fd_pr__pfet_01v8_lvt L=6 W=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 nrd=0.0362 nrs=0.0362 sa=0 sb=0 sd=0
xcore2 vcore xdut.pg vip vip sky130_fd_pr__pfet_01v8_lvt L=6 W=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 nrd=0.0362 nrs=0.0362 sa=0 sb=0 sd=0
xcore3 vcore xdut.pg vip vip sky130_fd_pr__pfet_01v8_lvt L=6 W=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 nrd=0.0362 nrs=0.0362 sa=0 sb=0 sd=0
xcore4 vcore xdut.pg vip vip sky130_fd_pr__pfet_01v8_lvt L=6 W=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 nrd=0.0362 nrs=0.0362 sa=0 sb=0 sd=0
ecore vcore 0 xdut.va 0 1

* SUPPLY
* Held, with a second run on the 10 us ramp for the operating point to reach.
vsup vsrc 0 pwl(0 {vdd} 10u {vdd})
rsup vsrc vip 10

* DEAD-ZONE LEVEL
* A unit pnp at 5 nA gives the VBE at which Q1 is starved at this corner and temperature. The
* gate line starts where it holds va at that level. The OTA's output stage starts off, as in the
* false state that mismatch once held (the OTA pulling pg up against the start-up). Every other
* node starts from the DC solution with those two held.
idead 0 dead 5n
xqdead 0 0 dead sky130_fd_pr__pnp_05v5_W3p40L3p40
.param pgdead=0
.ic v(xdut.pg)={pgdead} v(xdut.xota.first)=0

* 500 iterations for the operating point in place of 50: at ss, -40 C one mismatch sample's
* operating point failed gmin and source stepping, and the transient that ngspice then falls back
* to had not finished after 30 minutes.
.options itl1=500 itl2=500

.control
set num_threads=1
save dead xdut.pg vsrc
op
* Each transient opens a new plot, so the search is carried in variables.
set level = $&v(dead)
set low = $&v(xdut.pg)
set high = $&v(vsrc)
set supply = $high
echo "va_dead_v = $level"

* BISECTION ON PG
* ngspice honours .ic only in a transient, so each step is a two-point transient.
save xdut.va
set step = 0
while $step < 10
  let middle = ($low + $high) / 2
  set middle = $&middle
  alterparam pgdead = $middle
  reset
  tran 1n 2n
  let vastart = v(xdut.va)[0]
  if vastart > $level
    set low = $middle
  else
    set high = $middle
  end
  let step = $step + 1
  set step = $&step
end
let pgstart = ($low + $high) / 2
set pgstart = $&pgstart
echo "pg_dead_v = $pgstart"

* START-UP
* At the 1 ns step of the transient bench, which resolves the peak there. Here halving it moved
* the peak by under 0.02%.
alterparam pgdead = $pgstart
reset
save vs1#branch vs2#branch vs3#branch vs4#branch ecore#branch
tran 1n 40u
let isink1 = i(vs1)
let isink2 = i(vs2)
let isink3 = i(vs3)
let isink4 = i(vs4)
let icore = i(ecore)
write deadzone.raw isink1 isink2 isink3 isink4 icore

* REFERENCE RAMP
* With the supply at 0 V at the start, .ic at 0 V on pg and the OTA output stage holds nothing.
* Only its settled values are read, so it keeps a coarse step.
alterparam pgdead = 0
reset
alter @vsup[pwl] = [ 0 0 10u $supply ]
save vs1#branch vs2#branch vs3#branch vs4#branch ecore#branch
tran 20n 40u
let isink1 = i(vs1)
let isink2 = i(vs2)
let isink3 = i(vs3)
let isink4 = i(vs4)
let icore = i(ecore)
write ramp.raw isink1 isink2 isink3 isink4 icore
.endc
.end
