vieref start-up block bench: turn-off margin of va over the start-up threshold
.include spice/vieref.spice
.include benches/loads.spice

xdut vip 0 iout1 iout2 iout3 iout4 vieref

* SUPPLY
vsup vsrc 0 {vdd}
rsup vsrc vip 10

* THRESHOLD COPY
* A second start-up with va driven, and pg and vb held at their operating values. The sweep finds
* the va at which its pg pull-down current falls through 100 nA.
xprobe vip 0 pgprobe vaprobe vbprobe pdgprobe vieref_startup
vpgprobe pgprobe 0 0.5
vvaprobe vaprobe 0 0.5
vvbprobe vbprobe 0 0.5
* Every sweep here starts below the threshold, where the pull-down is on, so the solver starts
* there too.
.nodeset v(pdgprobe)={vdd}

.control
set num_threads=1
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
let vastart = max(vaop - 0.35, 0.05)
let vastop = vaop + 0.01
set vaop = $&vaop
set pulldown = $&pulldown

* THRESHOLD
* A 10 mV sweep brackets the last crossing, then a 0.5 mV sweep inside the bracket
* places it. Finer whole-range sweeps take minutes at the ff corners. The fine sweep's first
* point is solved afresh, and at -40 C it can settle on the released state, whose pull-down
* carries under 1 pA, so the fine sweep needs the pull-down on somewhere before its last
* crossing rather than at its first point.
alter vpgprobe dc = $&pgop
alter vvbprobe dc = $&vaop
dc vvaprobe $&vastart $&vastop 10m
let ipd = -i(vpgprobe)
let npoint = length(ipd)
if ipd[0] < 1e-7 or ipd[npoint - 1] > 1e-7
  echo "startup block: pull-down current does not cross 100 nA in the sweep"
  quit
end
* Last crossing found by hand, because meas prints a figure line of its own.
let vaswept = v(vaprobe)
let k = npoint - 1
while ipd[k - 1] < 1e-7
  let k = k - 1
end
let bracketlow = vaswept[k - 1]
let brackethigh = vaswept[k] + 0.1m
set bracketlow = $&bracketlow
set brackethigh = $&brackethigh

dc vvaprobe $bracketlow $brackethigh 0.5m
let ipd = -i(vpgprobe)
let npoint = length(ipd)
let ipdmax = vecmax(ipd)
if ipdmax < 1e-7 or ipd[npoint - 1] > 1e-7
  echo "startup block: pull-down current does not cross 100 nA in the fine sweep"
  quit
end
let vaswept = v(vaprobe)
let k = npoint - 1
while ipd[k - 1] < 1e-7
  let k = k - 1
end
let fraction = (ipd[k - 1] - 1e-7) / (ipd[k - 1] - ipd[k])
let vth = vaswept[k - 1] + fraction * (vaswept[k] - vaswept[k - 1])
let margin = ($vaop - vth) * 1000

echo "margin_mv = $&margin"
echo "pulldown_na = $pulldown"
.endc
.end
