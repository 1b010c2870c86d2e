v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {VBE/R follower} 0 -560 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 100 -400 0 0 {name=ML1 L=8 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 120 -430 0 1 {name=l1 lab=vdd}
C {devices/lab_pin.sym} 80 -400 0 0 {name=l2 lab=dl}
C {devices/lab_pin.sym} 120 -370 0 1 {name=l3 lab=dl}
C {devices/lab_pin.sym} 120 -400 0 1 {name=l4 lab=vdd}
T {lvt 2/8 mirror load: at 4/16 its pole left 48 degrees at ff, -40 C} 150 -440 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 400 -400 0 0 {name=ML2 L=8 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 420 -430 0 1 {name=l5 lab=vdd}
C {devices/lab_pin.sym} 380 -400 0 0 {name=l6 lab=dl}
C {devices/lab_pin.sym} 420 -370 0 1 {name=l7 lab=o2}
C {devices/lab_pin.sym} 420 -400 0 1 {name=l8 lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 100 -240 0 0 {name=MA1 L=4 W=8 nf=1 mult=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 nrd=0.0362 nrs=0.0362 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 120 -270 0 1 {name=l9 lab=d1}
C {devices/lab_pin.sym} 80 -240 0 0 {name=l10 lab=va}
C {devices/lab_pin.sym} 120 -210 0 1 {name=l11 lab=tail}
C {devices/lab_pin.sym} 120 -240 0 1 {name=l12 lab=vss}
T {NMOS lvt pair 8/4 (16/8 loaded vr with 1 pF), drains cascoded from vcn: with 4/2 and dl following vdd, the pair's DIBL} 150 -280 0 0 0.2 0.2 {}
T {moved vr by 8 mV a volt of ripple at 100 kHz, and rejection fell under 40 dB} 150 -265 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 400 -240 0 0 {name=MA2 L=4 W=8 nf=1 mult=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 nrd=0.0362 nrs=0.0362 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 420 -270 0 1 {name=l13 lab=d2}
C {devices/lab_pin.sym} 380 -240 0 0 {name=l14 lab=vrs}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 100 -320 0 0 {name=MAC1 L=1 W=8 nf=1 mult=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 nrd=0.0362 nrs=0.0362 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 120 -350 0 1 {name=l101 lab=dl}
C {devices/lab_pin.sym} 80 -320 0 0 {name=l102 lab=vcn}
C {devices/lab_pin.sym} 120 -290 0 1 {name=l103 lab=d1}
C {devices/lab_pin.sym} 120 -320 0 1 {name=l104 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 400 -320 0 0 {name=MAC2 L=1 W=8 nf=1 mult=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 nrd=0.0362 nrs=0.0362 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 420 -350 0 1 {name=l105 lab=o2}
C {devices/lab_pin.sym} 380 -320 0 0 {name=l106 lab=vcn}
C {devices/lab_pin.sym} 420 -290 0 1 {name=l107 lab=d2}
C {devices/lab_pin.sym} 420 -320 0 1 {name=l108 lab=vss}
C {devices/lab_pin.sym} 420 -210 0 1 {name=l15 lab=tail}
C {devices/lab_pin.sym} 420 -240 0 1 {name=l16 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 100 -80 0 0 {name=MT L=4 W=8 nf=1 mult=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 nrd=0.0362 nrs=0.0362 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 120 -110 0 1 {name=l17 lab=tail}
C {devices/lab_pin.sym} 80 -80 0 0 {name=l18 lab=nbo}
C {devices/lab_pin.sym} 120 -50 0 1 {name=l19 lab=vss}
C {devices/lab_pin.sym} 120 -80 0 1 {name=l20 lab=vss}
T {tail 2.5 uA from nbo, not nb, because the correction itself flows in nb. At 1.25 uA the ramp at ss, -40 C settled only after 20 us.} 150 -120 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 700 -240 0 0 {name=CO model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 700 -270 0 1 {name=l21 lab=o2}
C {devices/lab_pin.sym} 700 -210 0 1 {name=l22 lab=vss}
T {MIM 30 x 30, about 1.8 pF on o2; 44 x 44 slowed the start at ss, 125 C. A Miller capacitor from o2 to vr carried} 730 -280 0 0 0.2 0.2 {}
T {supply ripple into vr, because o2 follows vdd through the copies' gates, and rejection read 14 to 25 dB} 730 -265 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 700 -80 0 0 {name=MNR L=8 W=32 nf=1 mult=1 ad=9.28 as=9.28 pd=64.58 ps=64.58 nrd=0.0091 nrs=0.0091 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 720 -110 0 1 {name=l23 lab=dmr}
C {devices/lab_pin.sym} 680 -80 0 0 {name=l24 lab=o2}
C {devices/lab_pin.sym} 720 -50 0 1 {name=l25 lab=vr}
C {devices/lab_pin.sym} 720 -80 0 1 {name=l109 lab=vr}
T {Source follower into Rd, on its own p-well: with its body on vss o2 ran out of range at ss, -40 C} 750 -120 0 0 0.2 0.2 {}
T {VBE/R divisor and copies, every unit lvt 16/4 on the diode dmr} 1000 -560 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1100 -400 0 0 {name=MPD[3:0] L=4 W=16 nf=1 mult=1 ad=4.64 as=4.64 pd=32.58 ps=32.58 nrd=0.0181 nrs=0.0181 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1120 -430 0 1 {name=l26 lab=vdd}
C {devices/lab_pin.sym} 1080 -400 0 0 {name=l27 lab=dmr}
C {devices/lab_pin.sym} 1120 -370 0 1 {name=l28 lab=dmr}
C {devices/lab_pin.sym} 1120 -400 0 1 {name=l29 lab=vdd}
T {4 units carry I_D = va / Rd, 1.1 uA at 27 C. A diode to vdd, so the copies' VSG holds under ripple;} 1150 -440 0 0 0.2 0.2 {}
T {16/4 so that MNR keeps 0.14 V at ss, 1.62 V, -40 C} 1150 -425 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_1p41.sym} 1100 -240 0 0 {name=RD[79:0] L=27.4 model=res_high_po_1p41 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1100 -270 0 1 {name=l30 lab=vr,rd[78:0]}
C {devices/lab_pin.sym} 1100 -210 0 1 {name=l31 lab=rd[78:0],vss}
C {devices/lab_pin.sym} 1080 -240 0 0 {name=l32 lab=vss}
T {80 of the core's own units, 2 R2a: with 0.35 um units of another width the divisor lost} 1150 -280 0 0 0.2 0.2 {}
T {3% against the output between ss and ff, and the drift missed 25 ppm/C} 1150 -265 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1100 -80 0 0 {name=MPS L=4 W=16 nf=1 mult=1 ad=4.64 as=4.64 pd=32.58 ps=32.58 nrd=0.0181 nrs=0.0181 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1120 -110 0 1 {name=l33 lab=vdd}
C {devices/lab_pin.sym} 1080 -80 0 0 {name=l34 lab=dmr}
C {devices/lab_pin.sym} 1120 -50 0 1 {name=l35 lab=csx}
C {devices/lab_pin.sym} 1120 -80 0 1 {name=l36 lab=vdd}
T {I_D / 4 = va / 8 R2a, the VBE/R part of the PTAT input's current} 1150 -120 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1100 80 0 0 {name=MPV[1:0] L=4 W=16 nf=1 mult=1 ad=4.64 as=4.64 pd=32.58 ps=32.58 nrd=0.0181 nrs=0.0181 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1120 50 0 1 {name=l37 lab=vdd}
C {devices/lab_pin.sym} 1080 80 0 0 {name=l38 lab=dmr}
C {devices/lab_pin.sym} 1120 110 0 1 {name=l39 lab=cvx}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1400 -80 0 0 {name=MCS L=1 W=8 nf=1 mult=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 nrd=0.0362 nrs=0.0362 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1420 -110 0 1 {name=l110 lab=csx}
C {devices/lab_pin.sym} 1380 -80 0 0 {name=l111 lab=vcp}
C {devices/lab_pin.sym} 1420 -50 0 1 {name=l112 lab=ds}
C {devices/lab_pin.sym} 1420 -80 0 1 {name=l113 lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1400 80 0 0 {name=MCV L=1 W=8 nf=1 mult=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 nrd=0.0362 nrs=0.0362 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1420 50 0 1 {name=l114 lab=cvx}
C {devices/lab_pin.sym} 1380 80 0 0 {name=l115 lab=vcp}
C {devices/lab_pin.sym} 1420 110 0 1 {name=l116 lab=dv}
C {devices/lab_pin.sym} 1420 80 0 1 {name=l117 lab=vdd}
T {Cascodes on vcp: the short copies' VSD no longer follows vdd, which cost 6% of I_D a volt} 1450 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1700 -80 0 0 {name=MBP L=20 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1720 -110 0 1 {name=l118 lab=vdd}
C {devices/lab_pin.sym} 1680 -80 0 0 {name=l119 lab=vcp}
C {devices/lab_pin.sym} 1720 -50 0 1 {name=l120 lab=vcp}
C {devices/lab_pin.sym} 1720 -80 0 1 {name=l121 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1700 80 0 0 {name=MBN L=8 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1720 50 0 1 {name=l122 lab=vcp}
C {devices/lab_pin.sym} 1680 80 0 0 {name=l123 lab=nbo}
C {devices/lab_pin.sym} 1720 110 0 1 {name=l124 lab=vss}
C {devices/lab_pin.sym} 1720 80 0 1 {name=l125 lab=vss}
T {cascode bias: a long lvt diode from vdd on 0.16 uA from nbo} 1750 40 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1120 80 0 1 {name=l40 lab=vdd}
T {I_div = I_D / 2} 1150 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1100 240 0 0 {name=MLO1[7:0] L=4 W=16 nf=1 mult=1 ad=4.64 as=4.64 pd=32.58 ps=32.58 nrd=0.0181 nrs=0.0181 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1120 210 0 1 {name=l41 lab=vdd}
C {devices/lab_pin.sym} 1080 240 0 0 {name=l42 lab=dmr}
C {devices/lab_pin.sym} 1120 270 0 1 {name=l43 lab=so1}
C {devices/lab_pin.sym} 1120 240 0 1 {name=l44 lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1400 240 0 0 {name=MLO2[7:0] L=4 W=16 nf=1 mult=1 ad=4.64 as=4.64 pd=32.58 ps=32.58 nrd=0.0181 nrs=0.0181 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1420 210 0 1 {name=l45 lab=vdd}
C {devices/lab_pin.sym} 1380 240 0 0 {name=l46 lab=dmr}
C {devices/lab_pin.sym} 1420 270 0 1 {name=l47 lab=so2}
C {devices/lab_pin.sym} 1420 240 0 1 {name=l48 lab=vdd}
T {Output limit: 8 copies in each source of the output mirror hold the correction under 2 I_D,} 1450 200 0 0 0.2 0.2 {}
T {and at zero while the divisor is off. Both sides drop alike, so the mirror keeps its ratio. With 3 I_D the start overshot by 24%.} 1450 215 0 0 0.2 0.2 {}
T {PTAT input} 1800 -560 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1900 -400 0 0 {name=MP[3:0] L=6 W=8 nf=1 mult=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 nrd=0.03625 nrs=0.03625 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1920 -430 0 1 {name=l49 lab=vdd,px[2:0]}
C {devices/lab_pin.sym} 1880 -400 0 0 {name=l50 lab=pg}
C {devices/lab_pin.sym} 1920 -370 0 1 {name=l51 lab=px[2:0],n2}
C {devices/lab_pin.sym} 1920 -400 0 1 {name=l52 lab=vdd}
T {4 core units in series on pg: an eighth of the core's branch, and zero whenever the core is off} 1950 -440 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1900 -200 0 0 {name=MS1 L=16 W=4 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1920 -230 0 1 {name=l53 lab=ds}
C {devices/lab_pin.sym} 1880 -200 0 0 {name=l54 lab=ds}
C {devices/lab_pin.sym} 1920 -170 0 1 {name=l55 lab=vss}
C {devices/lab_pin.sym} 1920 -200 0 1 {name=l56 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2200 -200 0 0 {name=MS2 L=16 W=4 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2220 -230 0 1 {name=l57 lab=n2}
C {devices/lab_pin.sym} 2180 -200 0 0 {name=l58 lab=ds}
C {devices/lab_pin.sym} 2220 -170 0 1 {name=l59 lab=vss}
C {devices/lab_pin.sym} 2220 -200 0 1 {name=l60 lab=vss}
T {W/L 4/16 in strong inversion: takes I_D / 4 out of n2, so I_IN = VT ln 8 / 8 R1} 2250 -240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1900 -40 0 0 {name=MV1 L=16 W=4 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1920 -70 0 1 {name=l61 lab=dv}
C {devices/lab_pin.sym} 1880 -40 0 0 {name=l62 lab=dv}
C {devices/lab_pin.sym} 1920 -10 0 1 {name=l63 lab=vss}
C {devices/lab_pin.sym} 1920 -40 0 1 {name=l64 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2200 -40 0 0 {name=MV2 L=16 W=4 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2220 -70 0 1 {name=l65 lab=x}
C {devices/lab_pin.sym} 2180 -40 0 0 {name=l66 lab=dv}
C {devices/lab_pin.sym} 2220 -10 0 1 {name=l67 lab=vss}
C {devices/lab_pin.sym} 2220 -40 0 1 {name=l68 lab=vss}
T {divisor sink out of x} 2250 -80 0 0 0.2 0.2 {}
T {squarer} 2800 -560 0 0 0.3 0.3 {}
T {nfet_01v8 units 6/4 in weak inversion at every corner, each in its own p-well with source and body tied. 12/8 held x for 4 us after a start at ss, 125 C.} 2800 -540 0 0 0.2 0.2 {}
T {VGS(A) + VGS(B) = VGS(C) + VGS(D), so I_curv = (4 x 10) / (3 x 2) I_IN^2 / I_div.} 2800 -525 0 0 0.2 0.2 {}
T {The lvt PMOS loop left weak inversion at ff and fs, 125 C, and the stack of standard PMOS would not fit in 1.62 V.} 2800 -510 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2900 -80 0 0 {name=MQA[2:0] L=4 W=6 nf=1 mult=1 ad=1.74 as=1.74 pd=12.58 ps=12.58 nrd=0.0483 nrs=0.0483 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2920 -110 0 1 {name=l69 lab=n1}
C {devices/lab_pin.sym} 2880 -80 0 0 {name=l70 lab=n1}
C {devices/lab_pin.sym} 2920 -50 0 1 {name=l71 lab=vss}
C {devices/lab_pin.sym} 2920 -80 0 1 {name=l72 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2900 -240 0 0 {name=MQB[1:0] L=4 W=6 nf=1 mult=1 ad=1.74 as=1.74 pd=12.58 ps=12.58 nrd=0.0483 nrs=0.0483 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2920 -270 0 1 {name=l73 lab=n2}
C {devices/lab_pin.sym} 2880 -240 0 0 {name=l74 lab=n2}
C {devices/lab_pin.sym} 2920 -210 0 1 {name=l75 lab=n1}
C {devices/lab_pin.sym} 2920 -240 0 1 {name=l76 lab=n1}
T {I_IN through A and B} 2950 -280 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3300 -240 0 0 {name=MQC[3:0] L=4 W=6 nf=1 mult=1 ad=1.74 as=1.74 pd=12.58 ps=12.58 nrd=0.0483 nrs=0.0483 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3320 -270 0 1 {name=l77 lab=cx}
C {devices/lab_pin.sym} 3280 -240 0 0 {name=l78 lab=n2}
C {devices/lab_pin.sym} 3320 -210 0 1 {name=l79 lab=x}
C {devices/lab_pin.sym} 3320 -240 0 1 {name=l80 lab=x}
T {follower at I_div} 3350 -280 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3300 -80 0 0 {name=MQD[9:0] L=4 W=6 nf=1 mult=1 ad=1.74 as=1.74 pd=12.58 ps=12.58 nrd=0.0483 nrs=0.0483 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3320 -110 0 1 {name=l81 lab=dx}
C {devices/lab_pin.sym} 3280 -80 0 0 {name=l82 lab=x}
C {devices/lab_pin.sym} 3320 -50 0 1 {name=l83 lab=vss}
C {devices/lab_pin.sym} 3320 -80 0 1 {name=l84 lab=vss}
T {10 units set the correction to about 5% of the output at 27 C} 3350 -120 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 3700 -400 0 0 {name=MQCC L=4 W=24 nf=1 mult=1 ad=6.96 as=6.96 pd=48.58 ps=48.58 nrd=0.0121 nrs=0.0121 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 3720 -430 0 1 {name=l85 lab=vdd}
C {devices/lab_pin.sym} 3680 -400 0 0 {name=l86 lab=n2}
C {devices/lab_pin.sym} 3720 -370 0 1 {name=l87 lab=cx}
C {devices/lab_pin.sym} 3720 -400 0 1 {name=l88 lab=cx}
T {Cascodes on n2: MQC and MQD see a VDS that no longer follows vdd. With their drains on vdd,} 3750 -440 0 0 0.2 0.2 {}
T {the loop gained 18%/V and the output 0.7%/V. lvt 24/4 on its own p-well leaves MQC 0.15 V.} 3750 -425 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3700 -240 0 0 {name=MQDC L=4 W=12 nf=1 mult=1 ad=3.48 as=3.48 pd=24.58 ps=24.58 nrd=0.0242 nrs=0.0242 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3720 -270 0 1 {name=l89 lab=od}
C {devices/lab_pin.sym} 3680 -240 0 0 {name=l90 lab=n2}
C {devices/lab_pin.sym} 3720 -210 0 1 {name=l91 lab=dx}
C {devices/lab_pin.sym} 3720 -240 0 1 {name=l92 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 4100 -400 0 0 {name=MO1 L=4 W=8 nf=1 mult=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 nrd=0.0362 nrs=0.0362 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 4120 -430 0 1 {name=l93 lab=so1}
C {devices/lab_pin.sym} 4080 -400 0 0 {name=l94 lab=od}
C {devices/lab_pin.sym} 4120 -370 0 1 {name=l95 lab=od}
C {devices/lab_pin.sym} 4120 -400 0 1 {name=l96 lab=vdd}
T {output mirror lvt 8/4 into nb (16/8 slowed od after a start): a standard 4/8 needed 1.23 V of VSG at ss, -40 C and left MQDC in triode} 4150 -440 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 4400 -400 0 0 {name=MO2 L=4 W=8 nf=1 mult=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 nrd=0.0362 nrs=0.0362 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 4420 -430 0 1 {name=l97 lab=so2}
C {devices/lab_pin.sym} 4380 -400 0 0 {name=l98 lab=od}
C {devices/lab_pin.sym} 4420 -370 0 1 {name=l99 lab=nb}
C {devices/lab_pin.sym} 4420 -400 0 1 {name=l100 lab=vdd}
T {cascode bias} 0 440 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 100 560 0 0 {name=MPB[3:0] L=6 W=8 nf=1 mult=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 nrd=0.03625 nrs=0.03625 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 120 530 0 1 {name=l126 lab=vdd,pb[2:0]}
C {devices/lab_pin.sym} 80 560 0 0 {name=l127 lab=pg}
C {devices/lab_pin.sym} 120 590 0 1 {name=l128 lab=pb[2:0],vcn}
C {devices/lab_pin.sym} 120 560 0 1 {name=l129 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 400 560 0 0 {name=MNB1 L=4 W=6 nf=1 mult=1 ad=1.74 as=1.74 pd=12.58 ps=12.58 nrd=0.0483 nrs=0.0483 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 530 0 1 {name=l130 lab=vcn}
C {devices/lab_pin.sym} 380 560 0 0 {name=l131 lab=vcn}
C {devices/lab_pin.sym} 420 590 0 1 {name=l132 lab=nb1}
C {devices/lab_pin.sym} 420 560 0 1 {name=l133 lab=nb1}
C {sky130_fd_pr/nfet_01v8.sym} 400 720 0 0 {name=MNB0 L=4 W=6 nf=1 mult=1 ad=1.74 as=1.74 pd=12.58 ps=12.58 nrd=0.0483 nrs=0.0483 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 690 0 1 {name=l134 lab=nb1}
C {devices/lab_pin.sym} 380 720 0 0 {name=l135 lab=nb1}
C {devices/lab_pin.sym} 420 750 0 1 {name=l136 lab=vss}
C {devices/lab_pin.sym} 420 720 0 1 {name=l137 lab=vss}
T {vcn: two squarer units as diodes on four core units in series, about n2's level whenever the core runs.} 450 520 0 0 0.2 0.2 {}
T {With the cascodes on n2 itself the follower stayed off after the dead-zone start at ff.} 450 535 0 0 0.2 0.2 {}
C {devices/iopin.sym} 0 100 0 0 {name=p1 lab=vdd}
C {devices/iopin.sym} 0 130 0 0 {name=p2 lab=vss}
C {devices/iopin.sym} 0 160 0 0 {name=p3 lab=pg}
C {devices/iopin.sym} 0 190 0 0 {name=p4 lab=va}
C {devices/iopin.sym} 0 220 0 0 {name=p5 lab=nb}
C {devices/iopin.sym} 0 250 0 0 {name=p6 lab=nbo}
C {devices/iopin.sym} 0 280 0 0 {name=p7 lab=vr}
C {devices/iopin.sym} 0 310 0 0 {name=p8 lab=vrs}
