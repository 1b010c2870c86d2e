v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {threshold} 0 -560 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 100 -420 0 0 {name=MWS[7:0] L=20 W=0.6 nf=1 mult=1 ad=0.174 as=0.174 pd=1.78 ps=1.78 nrd=0.4833 nrs=0.4833 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 120 -390 0 1 {name=l1 lab=ws[6:0],vt}
C {devices/lab_pin.sym} 80 -420 0 0 {name=l2 lab=vss}
C {devices/lab_pin.sym} 120 -450 0 1 {name=l3 lab=vdd,ws[6:0]}
C {devices/lab_pin.sym} 120 -420 0 1 {name=l4 lab=vdd}
T {lvt 8 x 0.6/20 in series, gate at vss: always on, 0.13 to 0.38 uA} 150 -460 0 0 0.2 0.2 {}
C {sky130_fd_pr/pnp_05v5.sym} 100 -240 0 0 {name=QS[1:0] model=pnp_05v5_W3p40L3p40 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 120 -270 0 1 {name=l5 lab=vt}
C {devices/lab_pin.sym} 80 -240 0 0 {name=l6 lab=vss}
C {devices/lab_pin.sym} 120 -210 0 1 {name=l7 lab=vss}
T {2 units of the core Q1: 0.06 to 0.2 uA each} 150 -280 0 0 0.2 0.2 {}
T {Two units, not four: the threshold rises by VT ln 2, most at hot, where the comparator} 150 -265 0 0 0.2 0.2 {}
T {trips furthest below vt and the turn-off margin has most to spare.} 150 -250 0 0 0.2 0.2 {}
T {comparator} 800 -560 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 900 -420 0 0 {name=MWT[7:0] L=20 W=0.6 nf=1 mult=1 ad=0.174 as=0.174 pd=1.78 ps=1.78 nrd=0.4833 nrs=0.4833 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 920 -390 0 1 {name=l8 lab=wt[6:0],tail}
C {devices/lab_pin.sym} 880 -420 0 0 {name=l9 lab=vss}
C {devices/lab_pin.sym} 920 -450 0 1 {name=l10 lab=vdd,wt[6:0]}
C {devices/lab_pin.sym} 920 -420 0 1 {name=l11 lab=vdd}
T {tail: same stack as MWS} 950 -460 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 800 -240 0 0 {name=MPA L=1 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 820 -210 0 1 {name=l12 lab=vss}
C {devices/lab_pin.sym} 780 -240 0 0 {name=l13 lab=va}
C {devices/lab_pin.sym} 820 -270 0 1 {name=l14 lab=tail}
C {devices/lab_pin.sym} 820 -240 0 1 {name=l15 lab=tail}
T {W/L 2/1 on its own well: weak inversion, small nodes} 850 -280 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1100 -240 0 0 {name=MPT L=1 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1120 -210 0 1 {name=l16 lab=dt}
C {devices/lab_pin.sym} 1080 -240 0 0 {name=l17 lab=vt}
C {devices/lab_pin.sym} 1120 -270 0 1 {name=l18 lab=tail}
C {devices/lab_pin.sym} 1120 -240 0 1 {name=l19 lab=tail}
T {same as MPA} 1150 -280 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1100 -60 0 0 {name=MNT L=2 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1120 -90 0 1 {name=l20 lab=dt}
C {devices/lab_pin.sym} 1080 -60 0 0 {name=l21 lab=dt}
C {devices/lab_pin.sym} 1120 -30 0 1 {name=l22 lab=vss}
C {devices/lab_pin.sym} 1120 -60 0 1 {name=l23 lab=vss}
T {W/L 1/2 diode} 1150 -100 0 0 0.2 0.2 {}
T {release and pg pull-down} 1600 -560 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1700 -420 0 0 {name=MWL[12:0] L=20 W=1.2 nf=1 mult=1 ad=0.348 as=0.348 pd=2.78 ps=2.78 nrd=0.2417 nrs=0.2417 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1720 -390 0 1 {name=l24 lab=wl[11:0],pdg}
C {devices/lab_pin.sym} 1680 -420 0 0 {name=l25 lab=vss}
C {devices/lab_pin.sym} 1720 -450 0 1 {name=l26 lab=vdd,wl[11:0]}
C {devices/lab_pin.sym} 1720 -420 0 1 {name=l27 lab=vdd}
T {hold-up, 13 in series of 1.2/20: 1.2 to 2 x the tail. Doubled along with MNL, so the trip point holds} 1750 -460 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1700 -60 0 0 {name=MNL[1:0] L=2 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1720 -90 0 1 {name=l28 lab=pdg}
C {devices/lab_pin.sym} 1680 -60 0 0 {name=l29 lab=dt}
C {devices/lab_pin.sym} 1720 -30 0 1 {name=l30 lab=vss}
C {devices/lab_pin.sym} 1720 -60 0 1 {name=l31 lab=vss}
T {2/2 each, 4 x MNT. With 1/2 units and half the hold-up, pdg faded so slowly at ss, -40 C that the core still moved 1.4% at 20 us. MNL doubled alone lowered the trip, and two samples at 125 C held the core at 1.8 uA} 1750 -100 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2100 -240 0 0 {name=MPD L=8 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2120 -270 0 1 {name=l32 lab=pg}
C {devices/lab_pin.sym} 2080 -240 0 0 {name=l33 lab=pdg}
C {devices/lab_pin.sym} 2120 -210 0 1 {name=l34 lab=vss}
C {devices/lab_pin.sym} 2120 -240 0 1 {name=l35 lab=vss}
T {W/L 0.42/8: starts the core from zero current, where the OTA has no bias} 2150 -280 0 0 0.2 0.2 {}
T {Kept weak: the OTA's load tracks nb, so a stronger pull-down only parks the core against it} 2150 -265 0 0 0.2 0.2 {}
T {and then rings with the comparator. The vb sink and the OTA lift the core out of the dead zone.} 2150 -250 0 0 0.2 0.2 {}
T {vb sink} 1600 140 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 1700 260 0 0 {name=MSV[3:0] L=8 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1720 230 0 1 {name=l36 lab=sv[2:0],vb}
C {devices/lab_pin.sym} 1680 260 0 0 {name=l37 lab=pdg}
C {devices/lab_pin.sym} 1720 290 0 1 {name=l38 lab=vss,sv[2:0]}
C {devices/lab_pin.sym} 1720 260 0 1 {name=l39 lab=vss}
T {4 x 0.42/8 in series: up to about 1.4 uA from vb while Q1 is starved} 1750 220 0 0 0.2 0.2 {}
T {Pulling vb below va makes the OTA itself lower pg, so its offset cannot hold the core} 1750 300 0 0 0.2 0.2 {}
T {in the dead zone. It acts on vb, not va, so that the comparator input is left alone.} 1750 315 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2500 -240 0 0 {name=CK model=cap_mim_m3_1 W=10 L=10 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 2500 -270 0 1 {name=l40 lab=vdd}
C {devices/lab_pin.sym} 2500 -210 0 1 {name=l41 lab=pdg}
T {MIM 10 x 10, about 0.2 pF} 2530 -300 0 0 0.2 0.2 {}
T {Holds pdg near vdd while the supply ramps, so the pull-down} 2530 -280 0 0 0.2 0.2 {}
T {is on before the weak sources conduct.} 2530 -265 0 0 0.2 0.2 {}
C {devices/iopin.sym} 0 100 0 0 {name=p1 lab=vdd}
C {devices/iopin.sym} 0 130 0 0 {name=p2 lab=vss}
C {devices/iopin.sym} 0 160 0 0 {name=p3 lab=pg}
C {devices/iopin.sym} 0 190 0 0 {name=p4 lab=va}
C {devices/iopin.sym} 0 220 0 0 {name=p5 lab=vb}
C {devices/iopin.sym} 0 250 0 0 {name=p6 lab=pdg}
