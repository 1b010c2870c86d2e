v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {bias: nb sets 2.5 uA into a PMOS diode, pbias} 0 -1100 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 100 -820 0 0 {name=MB L=4 W=8 nf=1 mult=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 nrd=0.0362 nrs=0.0362 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 120 -850 0 1 {name=l1 lab=pbias}
C {devices/lab_pin.sym} 80 -820 0 0 {name=l2 lab=nb}
C {devices/lab_pin.sym} 120 -790 0 1 {name=l3 lab=vss}
C {devices/lab_pin.sym} 120 -820 0 1 {name=l4 lab=vss}
T {W/L 8/4: half a bottom unit, 2.5 uA} 150 -860 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 100 -1000 0 0 {name=MD1 L=1 W=8 nf=1 mult=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 nrd=0.0362 nrs=0.0362 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 120 -970 0 1 {name=l5 lab=pbias}
C {devices/lab_pin.sym} 80 -1000 0 0 {name=l6 lab=pbias}
C {devices/lab_pin.sym} 120 -1030 0 1 {name=l7 lab=vdd}
C {devices/lab_pin.sym} 120 -1000 0 1 {name=l8 lab=vdd}
T {8/1 units, 0.625 uA each: a quarter of the 16/2 gate area, so pbias follows nb within 0.2 us at power-up} 150 -1040 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 -1000 0 0 {name=MD2 L=1 W=8 nf=1 mult=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 nrd=0.0362 nrs=0.0362 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 -970 0 1 {name=l9 lab=pbias}
C {devices/lab_pin.sym} 280 -1000 0 0 {name=l10 lab=pbias}
C {devices/lab_pin.sym} 320 -1030 0 1 {name=l11 lab=vdd}
C {devices/lab_pin.sym} 320 -1000 0 1 {name=l12 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 500 -1000 0 0 {name=MD3 L=1 W=8 nf=1 mult=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 nrd=0.0362 nrs=0.0362 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 520 -970 0 1 {name=l13 lab=pbias}
C {devices/lab_pin.sym} 480 -1000 0 0 {name=l14 lab=pbias}
C {devices/lab_pin.sym} 520 -1030 0 1 {name=l15 lab=vdd}
C {devices/lab_pin.sym} 520 -1000 0 1 {name=l16 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 700 -1000 0 0 {name=MD4 L=1 W=8 nf=1 mult=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 nrd=0.0362 nrs=0.0362 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 720 -970 0 1 {name=l17 lab=pbias}
C {devices/lab_pin.sym} 680 -1000 0 0 {name=l18 lab=pbias}
C {devices/lab_pin.sym} 720 -1030 0 1 {name=l19 lab=vdd}
C {devices/lab_pin.sym} 720 -1000 0 1 {name=l20 lab=vdd}
T {tail and input pair} 1000 -1100 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 1100 -1000 0 0 {name=MT1 L=1 W=8 nf=1 mult=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 nrd=0.0362 nrs=0.0362 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1120 -970 0 1 {name=l21 lab=tail}
C {devices/lab_pin.sym} 1080 -1000 0 0 {name=l22 lab=pbias}
C {devices/lab_pin.sym} 1120 -1030 0 1 {name=l23 lab=vdd}
C {devices/lab_pin.sym} 1120 -1000 0 1 {name=l24 lab=vdd}
T {two pbias units: 1.25 uA} 1150 -1040 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1300 -1000 0 0 {name=MT2 L=1 W=8 nf=1 mult=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 nrd=0.0362 nrs=0.0362 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1320 -970 0 1 {name=l25 lab=tail}
C {devices/lab_pin.sym} 1280 -1000 0 0 {name=l26 lab=pbias}
C {devices/lab_pin.sym} 1320 -1030 0 1 {name=l27 lab=vdd}
C {devices/lab_pin.sym} 1320 -1000 0 1 {name=l28 lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1100 -820 0 0 {name=MINN1 L=2 W=50 nf=1 mult=1 ad=14.5 as=14.5 pd=100.58 ps=100.58 nrd=0.0058 nrs=0.0058 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1120 -790 0 1 {name=l29 lab=foldn}
C {devices/lab_pin.sym} 1080 -820 0 0 {name=l30 lab=inn}
C {devices/lab_pin.sym} 1120 -850 0 1 {name=l31 lab=tail}
C {devices/lab_pin.sym} 1120 -820 0 1 {name=l32 lab=tail}
T {lvt 50/2, four a side: 400 um2 for 0.8 mV offset sigma} 1150 -860 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1100 -640 0 0 {name=MINP1 L=2 W=50 nf=1 mult=1 ad=14.5 as=14.5 pd=100.58 ps=100.58 nrd=0.0058 nrs=0.0058 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1120 -610 0 1 {name=l33 lab=foldp}
C {devices/lab_pin.sym} 1080 -640 0 0 {name=l34 lab=inp}
C {devices/lab_pin.sym} 1120 -670 0 1 {name=l35 lab=tail}
C {devices/lab_pin.sym} 1120 -640 0 1 {name=l36 lab=tail}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1300 -820 0 0 {name=MINN2 L=2 W=50 nf=1 mult=1 ad=14.5 as=14.5 pd=100.58 ps=100.58 nrd=0.0058 nrs=0.0058 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1320 -790 0 1 {name=l37 lab=foldn}
C {devices/lab_pin.sym} 1280 -820 0 0 {name=l38 lab=inn}
C {devices/lab_pin.sym} 1320 -850 0 1 {name=l39 lab=tail}
C {devices/lab_pin.sym} 1320 -820 0 1 {name=l40 lab=tail}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1300 -640 0 0 {name=MINP2 L=2 W=50 nf=1 mult=1 ad=14.5 as=14.5 pd=100.58 ps=100.58 nrd=0.0058 nrs=0.0058 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1320 -610 0 1 {name=l41 lab=foldp}
C {devices/lab_pin.sym} 1280 -640 0 0 {name=l42 lab=inp}
C {devices/lab_pin.sym} 1320 -670 0 1 {name=l43 lab=tail}
C {devices/lab_pin.sym} 1320 -640 0 1 {name=l44 lab=tail}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1500 -820 0 0 {name=MINN3 L=2 W=50 nf=1 mult=1 ad=14.5 as=14.5 pd=100.58 ps=100.58 nrd=0.0058 nrs=0.0058 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1520 -790 0 1 {name=l45 lab=foldn}
C {devices/lab_pin.sym} 1480 -820 0 0 {name=l46 lab=inn}
C {devices/lab_pin.sym} 1520 -850 0 1 {name=l47 lab=tail}
C {devices/lab_pin.sym} 1520 -820 0 1 {name=l48 lab=tail}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1500 -640 0 0 {name=MINP3 L=2 W=50 nf=1 mult=1 ad=14.5 as=14.5 pd=100.58 ps=100.58 nrd=0.0058 nrs=0.0058 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1520 -610 0 1 {name=l49 lab=foldp}
C {devices/lab_pin.sym} 1480 -640 0 0 {name=l50 lab=inp}
C {devices/lab_pin.sym} 1520 -670 0 1 {name=l51 lab=tail}
C {devices/lab_pin.sym} 1520 -640 0 1 {name=l52 lab=tail}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1700 -820 0 0 {name=MINN4 L=2 W=50 nf=1 mult=1 ad=14.5 as=14.5 pd=100.58 ps=100.58 nrd=0.0058 nrs=0.0058 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1720 -790 0 1 {name=l53 lab=foldn}
C {devices/lab_pin.sym} 1680 -820 0 0 {name=l54 lab=inn}
C {devices/lab_pin.sym} 1720 -850 0 1 {name=l55 lab=tail}
C {devices/lab_pin.sym} 1720 -820 0 1 {name=l56 lab=tail}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1700 -640 0 0 {name=MINP4 L=2 W=50 nf=1 mult=1 ad=14.5 as=14.5 pd=100.58 ps=100.58 nrd=0.0058 nrs=0.0058 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1720 -610 0 1 {name=l57 lab=foldp}
C {devices/lab_pin.sym} 1680 -640 0 0 {name=l58 lab=inp}
C {devices/lab_pin.sym} 1720 -670 0 1 {name=l59 lab=tail}
C {devices/lab_pin.sym} 1720 -640 0 1 {name=l60 lab=tail}
T {n-well on tail: with it on vdd, body effect moved tail by 17% of the supply ripple,} 1100 -560 0 0 0.2 0.2 {}
T {and the pair's Cgs carried that into va and vb unequally (30 dB less rejection).} 1100 -545 0 0 0.2 0.2 {}
T {The fold nodes near 0.2 V leave the pair its room at 0.40 V in without body effect.} 1100 -530 0 0 0.2 0.2 {}
T {folded cascode: inp folds to the output side} 2000 -1100 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 2100 -300 0 0 {name=MFN L=8 W=8 nf=1 mult=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 nrd=0.0362 nrs=0.0362 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2120 -330 0 1 {name=l61 lab=foldn}
C {devices/lab_pin.sym} 2080 -300 0 0 {name=l62 lab=nb}
C {devices/lab_pin.sym} 2120 -270 0 1 {name=l63 lab=vss}
C {devices/lab_pin.sym} 2120 -300 0 1 {name=l64 lab=vss}
T {W/L 8/8 at nb: 1.25 uA, half from the pair; 64 um2 keeps its offset share small} 2150 -340 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2300 -300 0 0 {name=MFP L=8 W=8 nf=1 mult=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 nrd=0.0362 nrs=0.0362 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2320 -330 0 1 {name=l65 lab=foldp}
C {devices/lab_pin.sym} 2280 -300 0 0 {name=l66 lab=nb}
C {devices/lab_pin.sym} 2320 -270 0 1 {name=l67 lab=vss}
C {devices/lab_pin.sym} 2320 -300 0 1 {name=l68 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2100 -460 0 0 {name=MCNN L=2 W=4 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2120 -490 0 1 {name=l69 lab=dn}
C {devices/lab_pin.sym} 2080 -460 0 0 {name=l70 lab=vcn}
C {devices/lab_pin.sym} 2120 -430 0 1 {name=l71 lab=foldn}
C {devices/lab_pin.sym} 2120 -460 0 1 {name=l72 lab=vss}
T {W/L 4/2: weak inversion, fold nodes at 0.15 to 0.21 V} 2150 -500 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2300 -460 0 0 {name=MCNP L=2 W=4 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2320 -490 0 1 {name=l73 lab=first}
C {devices/lab_pin.sym} 2280 -460 0 0 {name=l74 lab=vcn}
C {devices/lab_pin.sym} 2320 -430 0 1 {name=l75 lab=foldp}
C {devices/lab_pin.sym} 2320 -460 0 1 {name=l76 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 2100 -1000 0 0 {name=MPMN L=4 W=16 nf=1 mult=1 ad=4.64 as=4.64 pd=32.58 ps=32.58 nrd=0.0181 nrs=0.0181 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2120 -970 0 1 {name=l77 lab=xn}
C {devices/lab_pin.sym} 2080 -1000 0 0 {name=l78 lab=dn}
C {devices/lab_pin.sym} 2120 -1030 0 1 {name=l79 lab=vdd}
C {devices/lab_pin.sym} 2120 -1000 0 1 {name=l80 lab=vdd}
T {pfet_01v8 W/L 16/4: its Vt is the cascodes' room; lvt left MPCN in triode at ff_hot} 2150 -1040 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2300 -1000 0 0 {name=MPMP L=4 W=16 nf=1 mult=1 ad=4.64 as=4.64 pd=32.58 ps=32.58 nrd=0.0181 nrs=0.0181 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2320 -970 0 1 {name=l81 lab=xp}
C {devices/lab_pin.sym} 2280 -1000 0 0 {name=l82 lab=dn}
C {devices/lab_pin.sym} 2320 -1030 0 1 {name=l83 lab=vdd}
C {devices/lab_pin.sym} 2320 -1000 0 1 {name=l84 lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2100 -820 0 0 {name=MPCN L=1 W=4 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 2120 -790 0 1 {name=l85 lab=dn}
C {devices/lab_pin.sym} 2080 -820 0 0 {name=l86 lab=vcp}
C {devices/lab_pin.sym} 2120 -850 0 1 {name=l87 lab=xn}
C {devices/lab_pin.sym} 2120 -820 0 1 {name=l88 lab=vdd}
T {lvt W/L 4/1: low-voltage cascode, a stacked diode would need 1.8 V} 2150 -860 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2300 -820 0 0 {name=MPCP L=1 W=4 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 2320 -790 0 1 {name=l89 lab=first}
C {devices/lab_pin.sym} 2280 -820 0 0 {name=l90 lab=vcp}
C {devices/lab_pin.sym} 2320 -850 0 1 {name=l91 lab=xp}
C {devices/lab_pin.sym} 2320 -820 0 1 {name=l92 lab=vdd}
T {cascode biases} 3000 -1100 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 3100 -1000 0 0 {name=MPN L=1 W=8 nf=1 mult=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 nrd=0.0362 nrs=0.0362 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3120 -970 0 1 {name=l93 lab=vcn}
C {devices/lab_pin.sym} 3080 -1000 0 0 {name=l94 lab=pbias}
C {devices/lab_pin.sym} 3120 -1030 0 1 {name=l95 lab=vdd}
C {devices/lab_pin.sym} 3120 -1000 0 1 {name=l96 lab=vdd}
T {pbias unit, 0.625 uA} 3150 -1040 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3100 -460 0 0 {name=MNCB L=2 W=4 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3120 -490 0 1 {name=l97 lab=vcn}
C {devices/lab_pin.sym} 3080 -460 0 0 {name=l98 lab=vcn}
C {devices/lab_pin.sym} 3120 -430 0 1 {name=l99 lab=xcn}
C {devices/lab_pin.sym} 3120 -460 0 1 {name=l100 lab=vss}
T {W/L 4/2: the cascodes' density} 3150 -500 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3100 -300 0 0 {name=MNTB L=4 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3120 -330 0 1 {name=l101 lab=xcn}
C {devices/lab_pin.sym} 3080 -300 0 0 {name=l102 lab=vcn}
C {devices/lab_pin.sym} 3120 -270 0 1 {name=l103 lab=vss}
C {devices/lab_pin.sym} 3120 -300 0 1 {name=l104 lab=vss}
T {W/L 0.42/4 in triode: sets the fold nodes, as vcas does in the distribution} 3150 -340 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3500 -300 0 0 {name=MNP L=8 W=4 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3520 -330 0 1 {name=l105 lab=vcp}
C {devices/lab_pin.sym} 3480 -300 0 0 {name=l106 lab=nb}
C {devices/lab_pin.sym} 3520 -270 0 1 {name=l107 lab=vss}
C {devices/lab_pin.sym} 3520 -300 0 1 {name=l108 lab=vss}
T {W/L 4/8 at nb: 0.625 uA} 3550 -340 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 3500 -1000 0 0 {name=MPTB L=4 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 3520 -970 0 1 {name=l109 lab=xcp}
C {devices/lab_pin.sym} 3480 -1000 0 0 {name=l110 lab=vcp}
C {devices/lab_pin.sym} 3520 -1030 0 1 {name=l111 lab=vdd}
C {devices/lab_pin.sym} 3520 -1000 0 1 {name=l112 lab=vdd}
T {W/L 0.42/4 in triode: the mirror's VSD over its Vdsat} 3550 -1040 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 3500 -820 0 0 {name=MPCB L=1 W=4 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 3520 -790 0 1 {name=l113 lab=vcp}
C {devices/lab_pin.sym} 3480 -820 0 0 {name=l114 lab=vcp}
C {devices/lab_pin.sym} 3520 -850 0 1 {name=l115 lab=xcp}
C {devices/lab_pin.sym} 3520 -820 0 1 {name=l116 lab=vdd}
T {W/L 4/1: the PMOS cascodes' density} 3550 -860 0 0 0.2 0.2 {}
T {second stage, referenced to vdd} 4000 -1100 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 4100 -1000 0 0 {name=MP2A L=1 W=20 nf=1 mult=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 nrd=0.0145 nrs=0.0145 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 4120 -970 0 1 {name=l117 lab=out}
C {devices/lab_pin.sym} 4080 -1000 0 0 {name=l118 lab=first}
C {devices/lab_pin.sym} 4120 -1030 0 1 {name=l119 lab=vdd}
C {devices/lab_pin.sym} 4120 -1000 0 1 {name=l120 lab=vdd}
T {pfet_01v8 20/1, 4 units: regular Vt stays off while an unbiased} 4150 -1040 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 4300 -1000 0 0 {name=MP2B L=1 W=20 nf=1 mult=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 nrd=0.0145 nrs=0.0145 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 4320 -970 0 1 {name=l121 lab=out}
C {devices/lab_pin.sym} 4280 -1000 0 0 {name=l122 lab=first}
C {devices/lab_pin.sym} 4320 -1030 0 1 {name=l123 lab=vdd}
C {devices/lab_pin.sym} 4320 -1000 0 1 {name=l124 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 4500 -1000 0 0 {name=MP2C L=1 W=20 nf=1 mult=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 nrd=0.0145 nrs=0.0145 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 4520 -970 0 1 {name=l125 lab=out}
C {devices/lab_pin.sym} 4480 -1000 0 0 {name=l126 lab=first}
C {devices/lab_pin.sym} 4520 -1030 0 1 {name=l127 lab=vdd}
C {devices/lab_pin.sym} 4520 -1000 0 1 {name=l128 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 4700 -1000 0 0 {name=MP2D L=1 W=20 nf=1 mult=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 nrd=0.0145 nrs=0.0145 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 4720 -970 0 1 {name=l129 lab=out}
C {devices/lab_pin.sym} 4680 -1000 0 0 {name=l130 lab=first}
C {devices/lab_pin.sym} 4720 -1030 0 1 {name=l131 lab=vdd}
C {devices/lab_pin.sym} 4720 -1000 0 1 {name=l132 lab=vdd}
T {first stage leaves first near vdd - 0.4 V; an lvt stage there held pg up} 4150 -1025 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 4100 -460 0 0 {name=MSKC L=2 W=48 nf=1 mult=1 ad=13.92 as=13.92 pd=96.58 ps=96.58 nrd=0.006 nrs=0.006 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 4120 -490 0 1 {name=l133 lab=out}
C {devices/lab_pin.sym} 4080 -460 0 0 {name=l134 lab=vck}
C {devices/lab_pin.sym} 4120 -430 0 1 {name=l135 lab=sk}
C {devices/lab_pin.sym} 4120 -460 0 1 {name=l136 lab=vss}
T {W/L 48/2 on vck: the sink's own gds moved MP2's VSG by 0.3% of the ripple} 4150 -500 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 4100 -300 0 0 {name=MSK L=4 W=24 nf=1 mult=1 ad=6.96 as=6.96 pd=48.58 ps=48.58 nrd=0.0121 nrs=0.0121 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 4120 -330 0 1 {name=l137 lab=sk}
C {devices/lab_pin.sym} 4080 -300 0 0 {name=l138 lab=nb}
C {devices/lab_pin.sym} 4120 -270 0 1 {name=l139 lab=vss}
C {devices/lab_pin.sym} 4120 -300 0 1 {name=l140 lab=vss}
T {W/L 24/4 at nb: 7.5 uA, pulls pg down as fast as the loop needs} 4150 -340 0 0 0.2 0.2 {}
T {Above the loop bandwidth the Miller capacitor closes MP2 into a diode to vdd, so pg follows vdd.} 4100 -200 0 0 0.2 0.2 {}
T {Miller compensation} 5000 -1100 0 0 0.3 0.3 {}
C {sky130_fd_pr/res_high_po_1p41.sym} 5100 -1000 0 0 {name=RZ1 L=32 model=res_high_po_1p41 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 5100 -1030 0 1 {name=l157 lab=first}
C {devices/lab_pin.sym} 5100 -970 0 1 {name=l158 lab=rz1}
C {devices/lab_pin.sym} 5080 -1000 0 0 {name=l159 lab=vdd}
T {6 units of L=32, about 53 kohm: zero near the crossover. At L=21 the loop kept 53.5 degrees at ff, 125 C with the correction on pg} 5150 -1040 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_1p41.sym} 5200 -1000 0 0 {name=RZ2 L=32 model=res_high_po_1p41 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 5200 -1030 0 1 {name=l160 lab=rz1}
C {devices/lab_pin.sym} 5200 -970 0 1 {name=l161 lab=rz2}
C {devices/lab_pin.sym} 5180 -1000 0 0 {name=l162 lab=vdd}
C {sky130_fd_pr/res_high_po_1p41.sym} 5300 -1000 0 0 {name=RZ3 L=32 model=res_high_po_1p41 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 5300 -1030 0 1 {name=l163 lab=rz2}
C {devices/lab_pin.sym} 5300 -970 0 1 {name=l164 lab=rz3}
C {devices/lab_pin.sym} 5280 -1000 0 0 {name=l165 lab=vdd}
C {sky130_fd_pr/res_high_po_1p41.sym} 5400 -1000 0 0 {name=RZ4 L=32 model=res_high_po_1p41 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 5400 -1030 0 1 {name=l166 lab=rz3}
C {devices/lab_pin.sym} 5400 -970 0 1 {name=l167 lab=rz4}
C {devices/lab_pin.sym} 5380 -1000 0 0 {name=l168 lab=vdd}
C {sky130_fd_pr/res_high_po_1p41.sym} 5500 -1000 0 0 {name=RZ5 L=32 model=res_high_po_1p41 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 5500 -1030 0 1 {name=l169 lab=rz4}
C {devices/lab_pin.sym} 5500 -970 0 1 {name=l170 lab=rz5}
C {devices/lab_pin.sym} 5480 -1000 0 0 {name=l171 lab=vdd}
C {sky130_fd_pr/res_high_po_1p41.sym} 5600 -1000 0 0 {name=RZ6 L=32 model=res_high_po_1p41 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 5600 -1030 0 1 {name=l172 lab=rz5}
C {devices/lab_pin.sym} 5600 -970 0 1 {name=l173 lab=zero}
C {devices/lab_pin.sym} 5580 -1000 0 0 {name=l174 lab=vdd}
T {On an n-well at vdd: with its body capacitance to vss, rejection fell 3 dB a unit.} 5100 -925 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 5100 -700 0 0 {name=CC1 model=cap_mim_m3_1 W=22 L=22 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 5100 -730 0 1 {name=l175 lab=zero}
C {devices/lab_pin.sym} 5100 -670 0 1 {name=l176 lab=out}
T {MIM 2 x 22 x 22 um, 2 pF: loop unity gain 0.6 to 0.95 MHz} 5150 -740 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 5300 -700 0 0 {name=CC2 model=cap_mim_m3_1 W=22 L=22 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 5300 -730 0 1 {name=l177 lab=zero}
C {devices/lab_pin.sym} 5300 -670 0 1 {name=l178 lab=out}
T {sink cascode bias} 6000 -1100 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 6100 -1000 0 0 {name=MPK L=1 W=3 nf=1 mult=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 nrd=0.0967 nrs=0.0967 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 6120 -970 0 1 {name=l501 lab=vck}
C {devices/lab_pin.sym} 6080 -1000 0 0 {name=l502 lab=k}
C {devices/lab_pin.sym} 6120 -1030 0 1 {name=l503 lab=vdd}
C {devices/lab_pin.sym} 6120 -1000 0 1 {name=l504 lab=vdd}
T {3/1 on k: 0.38 to 0.53 uA over the corners, a copy of the replica current} 6150 -1040 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 6100 -460 0 0 {name=MNK L=2 W=8 nf=1 mult=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 nrd=0.0362 nrs=0.0362 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 6120 -490 0 1 {name=l505 lab=vck}
C {devices/lab_pin.sym} 6080 -460 0 0 {name=l506 lab=vck}
C {devices/lab_pin.sym} 6120 -430 0 1 {name=l507 lab=xk}
C {devices/lab_pin.sym} 6120 -460 0 1 {name=l508 lab=vss}
T {W/L 8/2: MSKC's density} 6150 -500 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 6100 -300 0 0 {name=MNKT L=8 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 6120 -330 0 1 {name=l509 lab=xk}
C {devices/lab_pin.sym} 6080 -300 0 0 {name=l510 lab=vck}
C {devices/lab_pin.sym} 6120 -270 0 1 {name=l511 lab=vss}
C {devices/lab_pin.sym} 6120 -300 0 1 {name=l512 lab=vss}
T {W/L 0.42/8 in triode: lifts sk so MSK saturates at low current; with 0.42/2 the start stalled at sf, -40 C} 6150 -340 0 0 0.2 0.2 {}
T {vck follows nb through the replica, not pbias, so MSK turns on with the core and never ahead of MP2.} 6000 -150 0 0 0.2 0.2 {}
T {Taken from out, it formed a positive loop at the output, and the loop bench found T positive at 1 Hz.} 6000 -135 0 0 0.2 0.2 {}
T {MP2 replica} 7000 -1100 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 7100 -1000 0 0 {name=MKDA L=1 W=20 nf=1 mult=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 nrd=0.0145 nrs=0.0145 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 7120 -970 0 1 {name=l513 lab=k}
C {devices/lab_pin.sym} 7080 -1000 0 0 {name=l514 lab=k}
C {devices/lab_pin.sym} 7120 -1030 0 1 {name=l515 lab=vdd}
C {devices/lab_pin.sym} 7120 -1000 0 1 {name=l516 lab=vdd}
T {four 20/1 units, as MP2: k is MP2's VSG at the replica current} 7150 -1040 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 7300 -1000 0 0 {name=MKDB L=1 W=20 nf=1 mult=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 nrd=0.0145 nrs=0.0145 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 7320 -970 0 1 {name=l517 lab=k}
C {devices/lab_pin.sym} 7280 -1000 0 0 {name=l518 lab=k}
C {devices/lab_pin.sym} 7320 -1030 0 1 {name=l519 lab=vdd}
C {devices/lab_pin.sym} 7320 -1000 0 1 {name=l520 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 7500 -1000 0 0 {name=MKDC L=1 W=20 nf=1 mult=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 nrd=0.0145 nrs=0.0145 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 7520 -970 0 1 {name=l521 lab=k}
C {devices/lab_pin.sym} 7480 -1000 0 0 {name=l522 lab=k}
C {devices/lab_pin.sym} 7520 -1030 0 1 {name=l523 lab=vdd}
C {devices/lab_pin.sym} 7520 -1000 0 1 {name=l524 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 7700 -1000 0 0 {name=MKDD L=1 W=20 nf=1 mult=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 nrd=0.0145 nrs=0.0145 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 7720 -970 0 1 {name=l525 lab=k}
C {devices/lab_pin.sym} 7680 -1000 0 0 {name=l526 lab=k}
C {devices/lab_pin.sym} 7720 -1030 0 1 {name=l527 lab=vdd}
C {devices/lab_pin.sym} 7720 -1000 0 1 {name=l528 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 7100 -460 0 0 {name=MKN L=4 W=24 nf=1 mult=1 ad=6.96 as=6.96 pd=48.58 ps=48.58 nrd=0.0121 nrs=0.0121 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 7120 -490 0 1 {name=l529 lab=k}
C {devices/lab_pin.sym} 7080 -460 0 0 {name=l530 lab=nb}
C {devices/lab_pin.sym} 7120 -430 0 1 {name=l531 lab=vss}
C {devices/lab_pin.sym} 7120 -460 0 1 {name=l532 lab=vss}
T {W/L 24/4 at nb, as MSK but without its cascode: leads MSK while vck comes up} 7150 -500 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 7500 -460 0 0 {name=MKB L=16 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 7520 -490 0 1 {name=l533 lab=k}
C {devices/lab_pin.sym} 7480 -460 0 0 {name=l534 lab=pdg}
C {devices/lab_pin.sym} 7520 -430 0 1 {name=l535 lab=vss}
C {devices/lab_pin.sym} 7520 -460 0 1 {name=l536 lab=vss}
T {as MPD (0.42/8 on pdg) at twice its L: MP2 carries about half of MPD's current before the core conducts} 7550 -500 0 0 0.2 0.2 {}
T {While the start-up acts, first is tied to k, so MP2 carries at least what MSK is set to sink, and} 7000 -250 0 0 0.2 0.2 {}
T {the sink cannot outgrow MP2 when nb surges. MP2 also stays at the edge of conduction, so the} 7000 -235 0 0 0.2 0.2 {}
T {first stage no longer drags pg through the Miller capacitor on its way to MP2's threshold.} 7000 -220 0 0 0.2 0.2 {}
T {tie to the replica} 8200 -1100 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 8300 -1000 0 0 {name=MTU1 L=20 W=0.6 nf=1 mult=1 ad=0.174 as=0.174 pd=1.78 ps=1.78 nrd=0.4833 nrs=0.4833 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 8320 -970 0 1 {name=l537 lab=hu0}
C {devices/lab_pin.sym} 8280 -1000 0 0 {name=l538 lab=vss}
C {devices/lab_pin.sym} 8320 -1030 0 1 {name=l539 lab=vdd}
C {devices/lab_pin.sym} 8320 -1000 0 1 {name=l540 lab=vdd}
T {lvt 4 x 0.6/20 in series, gate at vss: lifts hb once pdg fades} 8350 -1040 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 8500 -1000 0 0 {name=MTU2 L=20 W=0.6 nf=1 mult=1 ad=0.174 as=0.174 pd=1.78 ps=1.78 nrd=0.4833 nrs=0.4833 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 8520 -970 0 1 {name=l541 lab=hu1}
C {devices/lab_pin.sym} 8480 -1000 0 0 {name=l542 lab=vss}
C {devices/lab_pin.sym} 8520 -1030 0 1 {name=l543 lab=hu0}
C {devices/lab_pin.sym} 8520 -1000 0 1 {name=l544 lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 8700 -1000 0 0 {name=MTU3 L=20 W=0.6 nf=1 mult=1 ad=0.174 as=0.174 pd=1.78 ps=1.78 nrd=0.4833 nrs=0.4833 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 8720 -970 0 1 {name=l545 lab=hu2}
C {devices/lab_pin.sym} 8680 -1000 0 0 {name=l546 lab=vss}
C {devices/lab_pin.sym} 8720 -1030 0 1 {name=l547 lab=hu1}
C {devices/lab_pin.sym} 8720 -1000 0 1 {name=l548 lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 8900 -1000 0 0 {name=MTU4 L=20 W=0.6 nf=1 mult=1 ad=0.174 as=0.174 pd=1.78 ps=1.78 nrd=0.4833 nrs=0.4833 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 8920 -970 0 1 {name=l549 lab=hb}
C {devices/lab_pin.sym} 8880 -1000 0 0 {name=l550 lab=vss}
C {devices/lab_pin.sym} 8920 -1030 0 1 {name=l551 lab=hu2}
C {devices/lab_pin.sym} 8920 -1000 0 1 {name=l552 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 8300 -460 0 0 {name=MTNA L=4 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 8320 -490 0 1 {name=l553 lab=hb}
C {devices/lab_pin.sym} 8280 -460 0 0 {name=l554 lab=pdg}
C {devices/lab_pin.sym} 8320 -430 0 1 {name=l555 lab=mtx}
C {devices/lab_pin.sym} 8320 -460 0 1 {name=l556 lab=vss}
T {Two 0.42/4 in series on pdg: hold hb low while the start-up acts. One 0.42/1 held the tie until pdg fell near 0.7 V, one 0.42/8 held slow mismatch samples at ss, -40 C past 20 us from the dead zone, and four 0.42/4 opened the tie too early at ff (peaks 2.4 to 3.5)} 8350 -500 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 8300 -300 0 0 {name=MTNB L=4 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 8320 -330 0 1 {name=l900 lab=mtx}
C {devices/lab_pin.sym} 8280 -300 0 0 {name=l901 lab=pdg}
C {devices/lab_pin.sym} 8320 -270 0 1 {name=l902 lab=vss}
C {devices/lab_pin.sym} 8320 -300 0 1 {name=l903 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 9100 -760 0 0 {name=MHP L=0.5 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 9120 -730 0 1 {name=l557 lab=tie}
C {devices/lab_pin.sym} 9080 -760 0 0 {name=l558 lab=hb}
C {devices/lab_pin.sym} 9120 -790 0 1 {name=l559 lab=vdd}
C {devices/lab_pin.sym} 9120 -760 0 1 {name=l560 lab=vdd}
T {minimum inverter: tie is the full-swing inverse of hb} 9150 -800 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 9100 -460 0 0 {name=MHN L=0.5 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 9120 -490 0 1 {name=l561 lab=tie}
C {devices/lab_pin.sym} 9080 -460 0 0 {name=l562 lab=hb}
C {devices/lab_pin.sym} 9120 -430 0 1 {name=l563 lab=vss}
C {devices/lab_pin.sym} 9120 -460 0 1 {name=l564 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 9500 -460 0 0 {name=MKS L=4 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 9520 -490 0 1 {name=l565 lab=first}
C {devices/lab_pin.sym} 9480 -460 0 0 {name=l566 lab=tie}
C {devices/lab_pin.sym} 9520 -430 0 1 {name=l567 lab=k}
C {devices/lab_pin.sym} 9520 -460 0 1 {name=l568 lab=vss}
T {W/L 0.42/4: a resistive tie, roughly 100 kohm} 9550 -500 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 9500 -760 0 0 {name=MKP L=4 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 9520 -730 0 1 {name=l569 lab=first}
C {devices/lab_pin.sym} 9480 -760 0 0 {name=l570 lab=hb}
C {devices/lab_pin.sym} 9520 -790 0 1 {name=l571 lab=k}
C {devices/lab_pin.sym} 9520 -760 0 1 {name=l572 lab=vdd}
T {lvt 0.42/4: carries the tie where k is too high for MKS, at hot} 9550 -800 0 0 0.2 0.2 {}
T {The tie is resistive, so the first stage can still move first by about 0.1 V against it. With a} 8200 -250 0 0 0.2 0.2 {}
T {2/0.5 switch the first stage could only trim the replica current, and the dead-zone start} 8200 -235 0 0 0.2 0.2 {}
T {held the outputs at twice their value for microseconds.} 8200 -220 0 0 0.2 0.2 {}
C {devices/iopin.sym} 0 250 0 0 {name=p1 lab=vdd}
C {devices/iopin.sym} 0 280 0 0 {name=p2 lab=vss}
C {devices/iopin.sym} 0 310 0 0 {name=p3 lab=inp}
C {devices/iopin.sym} 0 340 0 0 {name=p4 lab=inn}
C {devices/iopin.sym} 0 370 0 0 {name=p5 lab=out}
C {devices/iopin.sym} 0 400 0 0 {name=p6 lab=nb}
C {devices/iopin.sym} 0 430 0 0 {name=p7 lab=pdg}
