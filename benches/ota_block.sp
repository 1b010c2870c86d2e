vieref OTA block bench: input common mode sweep, DC gain and saturation margins
xdut vdd 0 inp inn out nb 0 vieref_ota
vsup vdd 0 {vdd}

* BIAS REFERENCE
* Two distribution bottom units carry the 10 uA reference, so nb sits where the IP puts it.
iref vdd nb 10u
xref1 nb nb 0 0 sky130_fd_pr__nfet_01v8 L=4 W=16 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58 nrd=0.0181 nrs=0.0181 sa=0 sb=0 sd=0
xref2 nb nb 0 0 sky130_fd_pr__nfet_01v8 L=4 W=16 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58 nrd=0.0181 nrs=0.0181 sa=0 sb=0 sd=0

* GATE LINE LOAD
* Nine core units (four in the core, five in the distribution) and the route.
xg1 vdrain out vdd vdd sky130_fd_pr__pfet_01v8_lvt L=6 W=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 nrd=0.03625 nrs=0.03625 sa=0 sb=0 sd=0
xg2 vdrain out vdd vdd sky130_fd_pr__pfet_01v8_lvt L=6 W=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 nrd=0.03625 nrs=0.03625 sa=0 sb=0 sd=0
xg3 vdrain out vdd vdd sky130_fd_pr__pfet_01v8_lvt L=6 W=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 nrd=0.03625 nrs=0.03625 sa=0 sb=0 sd=0
xg4 vdrain out vdd vdd sky130_fd_pr__pfet_01v8_lvt L=6 W=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 nrd=0.03625 nrs=0.03625 sa=0 sb=0 sd=0
xg5 vdrain out vdd vdd sky130_fd_pr__pfet_01v8_lvt L=6 W=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 nrd=0.03625 nrs=0.03625 sa=0 sb=0 sd=0
xg6 vdrain out vdd vdd sky130_fd_pr__pfet_01v8_lvt L=6 W=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 nrd=0.03625 nrs=0.03625 sa=0 sb=0 sd=0
xg7 vdrain out vdd vdd sky130_fd_pr__pfet_01v8_lvt L=6 W=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 nrd=0.03625 nrs=0.03625 sa=0 sb=0 sd=0
xg8 vdrain out vdd vdd sky130_fd_pr__pfet_01v8_lvt L=6 W=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 nrd=0.03625 nrs=0.03625 sa=0 sb=0 sd=0
xg9 vdrain out vdd vdd sky130_fd_pr__pfet_01v8_lvt L=6 W=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 nrd=0.03625 nrs=0.03625 sa=0 sb=0 sd=0
vdrain vdrain 0 0.9
cpg out 0 20f

* GATE LINE TARGET
* A diode-connected core unit at 2.5 uA gives the pg voltage that the core needs.
xtarget target target vdd vdd sky130_fd_pr__pfet_01v8_lvt L=6 W=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 nrd=0.03625 nrs=0.03625 sa=0 sb=0 sd=0
itarget target 0 2.5u

* INPUTS
* The servo sets the differential input so that out sits on the target. Its inductor
* opens the servo at the 1 Hz gain point, and the capacitor grounds it there.
vcm cm 0 0.65
eservo servo 0 target out 100
lservo servo hold 1e9
chold hold 0 1
vac drive hold dc 0 ac 1
bplus plus 0 v=v(cm)+0.5*v(drive)
bminus minus 0 v=v(cm)-0.5*v(drive)
rplus plus inp 10k
rminus minus inn 10k

.control
set num_threads=1

* COMMON MODE SWEEP
let points = 11
let cms = 0.40 + 0.05*vector(points)
let gains = vector(points)
let margins = vector(points)
let failed = 0
let k = 0
repeat 11
  let cmv = const.cms[const.k]
  alter vcm dc = $&cmv
  destroy all
  op

  * saturation margin of every device meant to saturate (MNTB, MNKT and MPTB sit in triode by design, and the tie to k acts only while pdg is high)
  let worst = 1e3*(abs(@m.xdut.xmb.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xdut.xmb.msky130_fd_pr__nfet_01v8[vdsat]))
  let worst = min(worst, 1e3*(abs(@m.xdut.xmd1.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xdut.xmd1.msky130_fd_pr__pfet_01v8[vdsat])))
  let worst = min(worst, 1e3*(abs(@m.xdut.xmd2.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xdut.xmd2.msky130_fd_pr__pfet_01v8[vdsat])))
  let worst = min(worst, 1e3*(abs(@m.xdut.xmd3.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xdut.xmd3.msky130_fd_pr__pfet_01v8[vdsat])))
  let worst = min(worst, 1e3*(abs(@m.xdut.xmd4.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xdut.xmd4.msky130_fd_pr__pfet_01v8[vdsat])))
  let worst = min(worst, 1e3*(abs(@m.xdut.xmt1.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xdut.xmt1.msky130_fd_pr__pfet_01v8[vdsat])))
  let worst = min(worst, 1e3*(abs(@m.xdut.xmt2.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xdut.xmt2.msky130_fd_pr__pfet_01v8[vdsat])))
  let worst = min(worst, 1e3*(abs(@m.xdut.xminp1.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xdut.xminp1.msky130_fd_pr__pfet_01v8_lvt[vdsat])))
  let worst = min(worst, 1e3*(abs(@m.xdut.xminp2.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xdut.xminp2.msky130_fd_pr__pfet_01v8_lvt[vdsat])))
  let worst = min(worst, 1e3*(abs(@m.xdut.xminp3.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xdut.xminp3.msky130_fd_pr__pfet_01v8_lvt[vdsat])))
  let worst = min(worst, 1e3*(abs(@m.xdut.xminp4.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xdut.xminp4.msky130_fd_pr__pfet_01v8_lvt[vdsat])))
  let worst = min(worst, 1e3*(abs(@m.xdut.xminn1.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xdut.xminn1.msky130_fd_pr__pfet_01v8_lvt[vdsat])))
  let worst = min(worst, 1e3*(abs(@m.xdut.xminn2.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xdut.xminn2.msky130_fd_pr__pfet_01v8_lvt[vdsat])))
  let worst = min(worst, 1e3*(abs(@m.xdut.xminn3.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xdut.xminn3.msky130_fd_pr__pfet_01v8_lvt[vdsat])))
  let worst = min(worst, 1e3*(abs(@m.xdut.xminn4.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xdut.xminn4.msky130_fd_pr__pfet_01v8_lvt[vdsat])))
  let worst = min(worst, 1e3*(abs(@m.xdut.xmfn.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xdut.xmfn.msky130_fd_pr__nfet_01v8[vdsat])))
  let worst = min(worst, 1e3*(abs(@m.xdut.xmfp.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xdut.xmfp.msky130_fd_pr__nfet_01v8[vdsat])))
  let worst = min(worst, 1e3*(abs(@m.xdut.xmcnn.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xdut.xmcnn.msky130_fd_pr__nfet_01v8[vdsat])))
  let worst = min(worst, 1e3*(abs(@m.xdut.xmcnp.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xdut.xmcnp.msky130_fd_pr__nfet_01v8[vdsat])))
  let worst = min(worst, 1e3*(abs(@m.xdut.xmpmn.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xdut.xmpmn.msky130_fd_pr__pfet_01v8[vdsat])))
  let worst = min(worst, 1e3*(abs(@m.xdut.xmpmp.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xdut.xmpmp.msky130_fd_pr__pfet_01v8[vdsat])))
  let worst = min(worst, 1e3*(abs(@m.xdut.xmpcn.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xdut.xmpcn.msky130_fd_pr__pfet_01v8_lvt[vdsat])))
  let worst = min(worst, 1e3*(abs(@m.xdut.xmpcp.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xdut.xmpcp.msky130_fd_pr__pfet_01v8_lvt[vdsat])))
  let worst = min(worst, 1e3*(abs(@m.xdut.xmpn.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xdut.xmpn.msky130_fd_pr__pfet_01v8[vdsat])))
  let worst = min(worst, 1e3*(abs(@m.xdut.xmncb.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xdut.xmncb.msky130_fd_pr__nfet_01v8[vdsat])))
  let worst = min(worst, 1e3*(abs(@m.xdut.xmnp.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xdut.xmnp.msky130_fd_pr__nfet_01v8[vdsat])))
  let worst = min(worst, 1e3*(abs(@m.xdut.xmpcb.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xdut.xmpcb.msky130_fd_pr__pfet_01v8_lvt[vdsat])))
  let worst = min(worst, 1e3*(abs(@m.xdut.xmp2a.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xdut.xmp2a.msky130_fd_pr__pfet_01v8[vdsat])))
  let worst = min(worst, 1e3*(abs(@m.xdut.xmp2b.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xdut.xmp2b.msky130_fd_pr__pfet_01v8[vdsat])))
  let worst = min(worst, 1e3*(abs(@m.xdut.xmp2c.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xdut.xmp2c.msky130_fd_pr__pfet_01v8[vdsat])))
  let worst = min(worst, 1e3*(abs(@m.xdut.xmp2d.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xdut.xmp2d.msky130_fd_pr__pfet_01v8[vdsat])))
  let worst = min(worst, 1e3*(abs(@m.xdut.xmsk.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xdut.xmsk.msky130_fd_pr__nfet_01v8[vdsat])))
  let worst = min(worst, 1e3*(abs(@m.xdut.xmskc.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xdut.xmskc.msky130_fd_pr__nfet_01v8[vdsat])))
  let worst = min(worst, 1e3*(abs(@m.xdut.xmkn.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xdut.xmkn.msky130_fd_pr__nfet_01v8[vdsat])))
  let worst = min(worst, 1e3*(abs(@m.xdut.xmnk.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xdut.xmnk.msky130_fd_pr__nfet_01v8[vdsat])))
  let worst = min(worst, 1e3*(abs(@m.xdut.xmpk.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xdut.xmpk.msky130_fd_pr__pfet_01v8[vdsat])))
  let input = 1e3*(v(inp) - v(inn))
  let miss = 1e3*abs(v(out) - v(target))
  if miss > 5
    let const.failed = const.failed + 1
    echo "cm $&cmv V: servo missed the target by $&miss mV"
  end
  echo "cm $&cmv V: out $&v(out) V, target $&v(target) V, input $&input mV, margin $&worst mV"
  let const.margins[const.k] = worst

  * differential gain with the servo open
  destroy all
  ac lin 1 1 1
  let gain = db(abs((v(out))/(v(inp) - v(inn))))
  echo "cm $&cmv V: gain $&gain dB"
  let const.gains[const.k] = gain
  let const.k = const.k + 1
end

* FIGURES
* A point whose servo missed its target is on the wrong operating point, so no figure is given.
if const.failed = 0
  let gain_min = vecmin(gains)
  let margin_min = vecmin(margins)
  echo "gain_min_db = $&gain_min"
  echo "margin_min_mv = $&margin_min"
else
  echo "no figures: $&const.failed points off target"
end
.endc
.end
