v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {VBE/R follower} 0 -560 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 100 -400 0 0 {name=ML1 L=8 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 120 -430 0 1 {name=l1 lab=vdd}
C {devices/lab_pin.sym} 80 -400 0 0 {name=l2 lab=dl}
C {devices/lab_pin.sym} 120 -370 0 1 {name=l3 lab=dl}
C {devices/lab_pin.sym} 120 -400 0 1 {name=l4 lab=vdd}
T {W/L 2/8 mirror load: 40 dB with the pair} 150 -440 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 -400 0 0 {name=ML2 L=8 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 -430 0 1 {name=l5 lab=vdd}
C {devices/lab_pin.sym} 380 -400 0 0 {name=l6 lab=dl}
C {devices/lab_pin.sym} 420 -370 0 1 {name=l7 lab=o2}
C {devices/lab_pin.sym} 420 -400 0 1 {name=l8 lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 100 -240 0 0 {name=MA1 L=2 W=4 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 120 -270 0 1 {name=l9 lab=dl}
C {devices/lab_pin.sym} 80 -240 0 0 {name=l10 lab=vrs}
C {devices/lab_pin.sym} 120 -210 0 1 {name=l11 lab=tail}
C {devices/lab_pin.sym} 120 -240 0 1 {name=l12 lab=vss}
T {lvt pair 4/2: an NMOS pair, so that o2 sits near vdd where the PMOS copies need it,} 150 -280 0 0 0.2 0.2 {}
T {and lvt, so that the tail keeps 0.15 V at va = 0.45 V (ff, 125 C)} 150 -265 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 400 -240 0 0 {name=MA2 L=2 W=4 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 420 -270 0 1 {name=l13 lab=o2}
C {devices/lab_pin.sym} 380 -240 0 0 {name=l14 lab=va}
C {devices/lab_pin.sym} 420 -210 0 1 {name=l15 lab=tail}
C {devices/lab_pin.sym} 420 -240 0 1 {name=l16 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 100 -80 0 0 {name=MT L=4 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 120 -110 0 1 {name=l17 lab=tail}
C {devices/lab_pin.sym} 80 -80 0 0 {name=l18 lab=nbo}
C {devices/lab_pin.sym} 120 -50 0 1 {name=l19 lab=vss}
C {devices/lab_pin.sym} 120 -80 0 1 {name=l20 lab=vss}
T {tail on nbo, not nb: the correction itself flows in nb} 150 -120 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 700 -240 0 0 {name=CC model=cap_mim_m3_1 W=20 L=20 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 700 -270 0 1 {name=l21 lab=o2}
C {devices/lab_pin.sym} 700 -210 0 1 {name=l22 lab=vr}
T {MIM 20 x 20, about 0.8 pF, Miller across MPR} 730 -280 0 0 0.2 0.2 {}
T {divisor} 1000 -560 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 1100 -400 0 0 {name=MPR[1:0] L=4 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1120 -430 0 1 {name=l23 lab=vdd}
C {devices/lab_pin.sym} 1080 -400 0 0 {name=l24 lab=o2}
C {devices/lab_pin.sym} 1120 -370 0 1 {name=l25 lab=vr}
C {devices/lab_pin.sym} 1120 -400 0 1 {name=l26 lab=vdd}
T {2 units feed Rd: I_D = va / Rd} 1150 -440 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 1100 -200 0 0 {name=RD[43:0] L=25.4 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1100 -230 0 1 {name=l27 lab=vr,rd[42:0]}
C {devices/lab_pin.sym} 1100 -170 0 1 {name=l28 lab=rd[42:0],vss}
C {devices/lab_pin.sym} 1080 -200 0 0 {name=l29 lab=vss}
T {44 units of 0.35 x 25.4, the core's units at a quarter of the width: Rd is 4 R2a,} 1150 -240 0 0 0.2 0.2 {}
T {so that the MPS copy takes exactly the VBE/R2 part from the PTAT input's current} 1150 -225 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1100 -40 0 0 {name=MPS L=4 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1120 -70 0 1 {name=l30 lab=vdd}
C {devices/lab_pin.sym} 1080 -40 0 0 {name=l31 lab=o2}
C {devices/lab_pin.sym} 1120 -10 0 1 {name=l32 lab=ds}
C {devices/lab_pin.sym} 1120 -40 0 1 {name=l33 lab=vdd}
T {I_D / 2, subtracted from the PTAT input} 1150 -80 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1100 120 0 0 {name=MPV[1:0] L=4 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1120 90 0 1 {name=l34 lab=vdd}
C {devices/lab_pin.sym} 1080 120 0 0 {name=l35 lab=o2}
C {devices/lab_pin.sym} 1120 150 0 1 {name=l36 lab=x}
C {devices/lab_pin.sym} 1120 120 0 1 {name=l37 lab=vdd}
T {I_div = I_D into x} 1150 80 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1100 280 0 0 {name=MLIM[29:0] L=4 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1120 250 0 1 {name=l38 lab=vdd}
C {devices/lab_pin.sym} 1080 280 0 0 {name=l39 lab=o2}
C {devices/lab_pin.sym} 1120 310 0 1 {name=l40 lab=s}
C {devices/lab_pin.sym} 1120 280 0 1 {name=l41 lab=vdd}
T {Limit: MQD can draw at most 15 I_D, and nothing while the divisor is off.} 1150 240 0 0 0.2 0.2 {}
T {15 times, so that its drop stays under a millivolt in the squaring loop} 1150 255 0 0 0.2 0.2 {}
T {PTAT input} 1800 -560 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1900 -400 0 0 {name=MP[3:0] L=6 W=8 nf=1 mult=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 nrd=0.03625 nrs=0.03625 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1920 -430 0 1 {name=l42 lab=vdd,px[2:0]}
C {devices/lab_pin.sym} 1880 -400 0 0 {name=l43 lab=pg}
C {devices/lab_pin.sym} 1920 -370 0 1 {name=l44 lab=px[2:0],sn}
C {devices/lab_pin.sym} 1920 -400 0 1 {name=l45 lab=vdd}
T {4 core units in series on pg: an eighth of the core's branch current,} 1950 -440 0 0 0.2 0.2 {}
T {and zero whenever the core is off} 1950 -425 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1900 -200 0 0 {name=MS1 L=4 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1920 -230 0 1 {name=l46 lab=ds}
C {devices/lab_pin.sym} 1880 -200 0 0 {name=l47 lab=ds}
C {devices/lab_pin.sym} 1920 -170 0 1 {name=l48 lab=vss}
C {devices/lab_pin.sym} 1920 -200 0 1 {name=l49 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2200 -200 0 0 {name=MS2 L=4 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2220 -230 0 1 {name=l50 lab=sn}
C {devices/lab_pin.sym} 2180 -200 0 0 {name=l51 lab=ds}
C {devices/lab_pin.sym} 2220 -170 0 1 {name=l52 lab=vss}
C {devices/lab_pin.sym} 2220 -200 0 1 {name=l53 lab=vss}
T {subtracts I_D / 2: what is left is the core's PTAT part, VT ln 8 / R1 over 8} 2250 -240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1900 -40 0 0 {name=MI1 L=4 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1920 -70 0 1 {name=l54 lab=sn}
C {devices/lab_pin.sym} 1880 -40 0 0 {name=l55 lab=sn}
C {devices/lab_pin.sym} 1920 -10 0 1 {name=l56 lab=vss}
C {devices/lab_pin.sym} 1920 -40 0 1 {name=l57 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2200 -40 0 0 {name=MI2 L=4 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2220 -70 0 1 {name=l58 lab=n2}
C {devices/lab_pin.sym} 2180 -40 0 0 {name=l59 lab=sn}
C {devices/lab_pin.sym} 2220 -10 0 1 {name=l60 lab=vss}
C {devices/lab_pin.sym} 2220 -40 0 1 {name=l61 lab=vss}
T {I_IN into the squarer} 2250 -80 0 0 0.2 0.2 {}
T {squarer} 2800 -560 0 0 0.3 0.3 {}
T {lvt units 3/1, each in its own well with source and body tied, in weak inversion at every corner.} 2800 -540 0 0 0.2 0.2 {}
T {Small units: with 40/1 the wells' leakage raised the loop's gain by a quarter at 125 C.} 2800 -525 0 0 0.2 0.2 {}
T {VSG(A) + VSG(B) = VSG(C) + VSG(D), so I_curv = (5 x 9) / (5 x 6) I_IN^2 / I_div} 2800 -510 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2900 -400 0 0 {name=MQA[4:0] L=1 W=3 nf=1 mult=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 nrd=0.0967 nrs=0.0967 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 2920 -430 0 1 {name=l62 lab=vdd}
C {devices/lab_pin.sym} 2880 -400 0 0 {name=l63 lab=n1}
C {devices/lab_pin.sym} 2920 -370 0 1 {name=l64 lab=n1}
C {devices/lab_pin.sym} 2920 -400 0 1 {name=l65 lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2900 -240 0 0 {name=MQB[5:0] L=1 W=3 nf=1 mult=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 nrd=0.0967 nrs=0.0967 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 2920 -270 0 1 {name=l66 lab=n1}
C {devices/lab_pin.sym} 2880 -240 0 0 {name=l67 lab=n2}
C {devices/lab_pin.sym} 2920 -210 0 1 {name=l68 lab=n2}
C {devices/lab_pin.sym} 2920 -240 0 1 {name=l69 lab=n1}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 3300 -240 0 0 {name=MQC[4:0] L=1 W=3 nf=1 mult=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 nrd=0.0967 nrs=0.0967 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 3320 -270 0 1 {name=l70 lab=x}
C {devices/lab_pin.sym} 3280 -240 0 0 {name=l71 lab=n2}
C {devices/lab_pin.sym} 3320 -210 0 1 {name=l72 lab=vss}
C {devices/lab_pin.sym} 3320 -240 0 1 {name=l73 lab=x}
T {level shift by VSG at I_div} 3350 -280 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 3300 -80 0 0 {name=MQD[8:0] L=1 W=3 nf=1 mult=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 nrd=0.0967 nrs=0.0967 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 3320 -110 0 1 {name=l74 lab=s}
C {devices/lab_pin.sym} 3280 -80 0 0 {name=l75 lab=x}
C {devices/lab_pin.sym} 3320 -50 0 1 {name=l76 lab=nb}
C {devices/lab_pin.sym} 3320 -80 0 1 {name=l77 lab=s}
T {9 units set the correction to 4.6% of the output at 27 C} 3350 -120 0 0 0.2 0.2 {}
C {devices/iopin.sym} 0 100 0 0 {name=p1 lab=vdd}
C {devices/iopin.sym} 0 130 0 0 {name=p2 lab=vss}
C {devices/iopin.sym} 0 160 0 0 {name=p3 lab=pg}
C {devices/iopin.sym} 0 190 0 0 {name=p4 lab=va}
C {devices/iopin.sym} 0 220 0 0 {name=p5 lab=nb}
C {devices/iopin.sym} 0 250 0 0 {name=p6 lab=nbo}
C {devices/iopin.sym} 0 280 0 0 {name=p7 lab=vr}
C {devices/iopin.sym} 0 310 0 0 {name=p8 lab=vrs}
