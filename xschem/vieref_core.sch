v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {M1, M2: 5 uA a branch as two 2.5 uA units, ABBA in layout} 0 -380 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 100 -260 0 0 {name=M1[1:0] L=6 W=8 nf=1 mult=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 nrd=0.03625 nrs=0.03625 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 80 -260 0 0 {name=l1 lab=pg}
C {devices/lab_pin.sym} 120 -290 0 1 {name=l2 lab=vdd}
C {devices/lab_pin.sym} 120 -260 0 1 {name=l3 lab=vdd}
C {devices/lab_pin.sym} 120 -230 0 1 {name=l4 lab=va}
T {lvt W/L 8/6 a unit: pg near 0.7 V at ss_cold, gm/Id 7 /V} 150 -300 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 500 -260 0 0 {name=M2[1:0] L=6 W=8 nf=1 mult=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 nrd=0.03625 nrs=0.03625 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 480 -260 0 0 {name=l5 lab=pg}
C {devices/lab_pin.sym} 520 -290 0 1 {name=l6 lab=vdd}
C {devices/lab_pin.sym} 520 -260 0 1 {name=l7 lab=vdd}
C {devices/lab_pin.sym} 520 -230 0 1 {name=l8 lab=vb}
T {M2: same unit as M1} 550 -300 0 0 0.2 0.2 {}
T {Q1: unit pnp at the centre of the 3 x 3 array} 0 -120 0 0 0.2 0.2 {}
C {sky130_fd_pr/pnp_05v5.sym} 100 0 0 0 {name=Q1 model=pnp_05v5_W3p40L3p40 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 120 -30 0 1 {name=l9 lab=va}
C {devices/lab_pin.sym} 80 0 0 0 {name=l10 lab=vss}
C {devices/lab_pin.sym} 120 30 0 1 {name=l11 lab=vss}
T {Q2: eight units around Q1, n = 8} 400 -120 0 0 0.2 0.2 {}
C {sky130_fd_pr/pnp_05v5.sym} 500 0 0 0 {name=Q2[7:0] model=pnp_05v5_W3p40L3p40 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 520 -30 0 1 {name=l12 lab=ve}
C {devices/lab_pin.sym} 480 0 0 0 {name=l13 lab=vss}
C {devices/lab_pin.sym} 520 30 0 1 {name=l14 lab=vss}
T {R1: four units, VT ln 8 across it. Every unit 1.41 x 27.4 um: 10 uA at tt with the correction} 700 -200 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_1p41.sym} 800 -100 0 0 {name=R1[3:0] L=27.4 model=res_high_po_1p41 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 800 -130 0 1 {name=l15 lab=vb,r1n[2:0]}
C {devices/lab_pin.sym} 800 -70 0 1 {name=l16 lab=r1n[2:0],ve}
C {devices/lab_pin.sym} 780 -100 0 0 {name=l17 lab=vss}
T {R2a, R2b: 40 units each, R2/R1 = 10.0 with the curvature correction, set on the drift bench} 1000 -200 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_1p41.sym} 1100 -100 0 0 {name=R2a[39:0] L=27.4 model=res_high_po_1p41 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1100 -130 0 1 {name=l18 lab=va,r2an[38:0]}
C {devices/lab_pin.sym} 1100 -70 0 1 {name=l19 lab=r2an[38:0],vss}
C {devices/lab_pin.sym} 1080 -100 0 0 {name=l20 lab=vss}
C {sky130_fd_pr/res_high_po_1p41.sym} 1400 -100 0 0 {name=R2b[39:0] L=27.4 model=res_high_po_1p41 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1400 -130 0 1 {name=l21 lab=vb,r2bn[38:0]}
C {devices/lab_pin.sym} 1400 -70 0 1 {name=l22 lab=r2bn[38:0],vss}
C {devices/lab_pin.sym} 1380 -100 0 0 {name=l23 lab=vss}
C {devices/iopin.sym} 0 200 0 0 {name=p1 lab=vdd}
C {devices/iopin.sym} 0 230 0 0 {name=p2 lab=vss}
C {devices/iopin.sym} 0 260 0 0 {name=p3 lab=pg}
C {devices/iopin.sym} 0 290 0 0 {name=p4 lab=va}
C {devices/iopin.sym} 0 320 0 0 {name=p5 lab=vb}
