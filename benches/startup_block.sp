vieref start-up block bench: turn-off margin of va over the start-up threshold
.include spice/vieref.spice
.include benches/loads.spice

xdut vip 0 iout1 iout2 iout3 iout4 vieref

* SUPPLY
* The source holds vdd through the DC analyses and becomes the 10 us ramp only for the settled
* transient at the end. A ramp in place from the start would also drive the transient solution
* that ngspice falls back to when a DC point fails, which then starts from a dead supply. Its DC
* value goes to 0 V for the transient, because the HSPICE compatibility mode starts a transient
* from the DC value where one is given.
vsup vsrc 0 dc {vdd} pwl(0 {vdd} 10u {vdd})
rsup vsrc vip 10
.csparam vramp={vdd}

* THRESHOLD COPY
* A second start-up with va driven, and pg and vb held at their operating values. The sweep finds
* the va at which its pg pull-down current falls through 100 nA.
xprobe vip 0 pgprobe vaprobe vbprobe pdgprobe vieref_startup
vpgprobe pgprobe 0 0.5
vvaprobe vaprobe 0 0.5
vvbprobe vbprobe 0 0.5
* Every sweep here starts below the threshold, where the pull-down is on, so the solver starts
* there too. vt carries 0.1 uA of the weak source into two pnps and sees picosiemens below about
* 0.5 V at -40 C, so its solve starts above the pnps' VBE at every corner, on the diode's steep
* side.
.nodeset v(pdgprobe)={vdd} v(xprobe.vt)=0.9

* A shunt of 1e12 ohm on every node keeps the ramp's first steps, where every pnp is off, from a
* singular matrix; it draws about 1 pA a node.
.options rshunt=1e12
* 500 iterations a point in place of 50 and 100: with the defaults the threshold sweep at ss_cold
* failed at one point, and the transient that ngspice then falls back to starts from a dead supply.
.options itl1=500 itl2=500

.control
set num_threads=1
save vs1#branch vs2#branch vs3#branch vs4#branch xdut.va xdut.pg xdut.xstartup.vt xprobe.vt
save vaprobe vpgprobe#branch @m.xdut.xstartup.xmpd.msky130_fd_pr__nfet_01v8[id]

* The operating point comes from a 20 us supply ramp held to 60 us (optran), as the circuit starts
* itself: at ff plain iteration stalled in gmin stepping, and once it ended on a state 10% off the
* settled transient.
optran 0 0 0 100n 60u 20u
op

* GUARD
let isink = vector(4)
let isink[0] = i(vs1)
let isink[1] = i(vs2)
let isink[2] = i(vs3)
let isink[3] = i(vs4)
let ilow = vecmin(isink)
let ihigh = vecmax(isink)
if ilow < 5e-6 or ihigh > 20e-6
  echo "startup block: reference not running, sink currents $&ilow to $&ihigh A"
  quit
end

* OPERATING POINT
* The dc sweep opens a new plot, so the operating values are carried in variables.
let vaop = v(xdut.va)
let pgop = v(xdut.pg)
let pulldown = @m.xdut.xstartup.xmpd.msky130_fd_pr__nfet_01v8[id] * 1e9
let isink1 = isink[0]
let isink2 = isink[1]
let isink3 = isink[2]
let isink4 = isink[3]
set sinkop1 = $&isink1
set sinkop2 = $&isink2
set sinkop3 = $&isink3
set sinkop4 = $&isink4
let vastart = max(vaop - 0.35, 0.05)
let vastop = vaop + 0.01
set vaop = $&vaop
set pulldown = $&pulldown

* THRESHOLD
* One sweep from deep below the threshold, in 1 mV steps. A second, finer sweep inside a bracket
* started from a fresh solve near the threshold, and at -40 C that solve has stopped with vt up
* to 500 mV low and stayed off it for the whole sweep. The sweep continues from its first point,
* which lands on the reference's own state.
alter vpgprobe dc = $&pgop
alter vvbprobe dc = $&vaop
dc vvaprobe $&vastart $&vastop 1m
let vtmin = vecmin(v(xprobe.vt))
let vtmax = vecmax(v(xprobe.vt))
set vtlow = $&vtmin
set vthigh = $&vtmax
let ipd = -i(vpgprobe)
let npoint = length(ipd)
if ipd[0] < 1e-7 or ipd[npoint - 1] > 1e-7
  echo "startup block: pull-down current does not cross 100 nA in the sweep"
  quit
end

* Last crossing found by hand, because meas prints a figure line of its own. The current falls
* exponentially there, so the crossing is interpolated in its logarithm.
let vaswept = v(vaprobe)
let k = npoint - 1
while ipd[k - 1] < 1e-7
  let k = k - 1
end
let fraction = (ln(ipd[k - 1]) - ln(1e-7)) / (ln(ipd[k - 1]) - ln(max(ipd[k], 1e-15)))
let vth = vaswept[k - 1] + fraction * (vaswept[k] - vaswept[k - 1])
let margin = ($vaop - vth) * 1000
set margin = $&margin

* SETTLED TRANSIENT
* The operating point that the margin rests on must be the reference's own, and the copy's vt,
* fed by the same source and pnps as the reference's own whatever va does, must be its settled
* value at every point of the sweep.
alter vsup dc = 0
alter @vsup[pwl] = [ 0 0 10u $&vramp ]
tran 20n 80u
let last = length(time) - 1
let offset = vector(4)
let offset[0] = abs($sinkop1 / i(vs1)[last] - 1)
let offset[1] = abs($sinkop2 / i(vs2)[last] - 1)
let offset[2] = abs($sinkop3 / i(vs3)[last] - 1)
let offset[3] = abs($sinkop4 / i(vs4)[last] - 1)
let sinkmatch = vecmax(offset)
if sinkmatch > 1e-3
  echo "startup block: a sink at the operating point lies $&sinkmatch off its settled value"
  quit
end
let vaset = v(xdut.va)[last]
let vaoff = abs($vaop - vaset)
if vaoff > 0.5m
  echo "startup block: va reads $vaop V at the operating point and $&vaset V settled"
  quit
end
let vtset = v(xdut.xstartup.vt)[last]
if $vtlow < vtset - 1m or $vthigh > vtset + 1m
  echo "startup block: the copy's vt runs from $vtlow to $vthigh V in the sweep, settled at $&vtset V"
  quit
end

echo "margin_mv = $margin"
echo "pulldown_na = $pulldown"
.endc
.end
