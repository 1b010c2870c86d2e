v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {bias: one PMOS diode fed from nb, copied to the tail and the load} 0 -780 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 100 -640 0 0 {name=MD L=2 W=64 nf=4 mult=1 ad=9.28 as=13.92 pd=65.16 ps=97.74 nrd=0.00453 nrs=0.00453 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 80 -640 0 0 {name=l1 lab=pbias}
C {devices/lab_pin.sym} 120 -670 0 1 {name=l2 lab=vdd}
C {devices/lab_pin.sym} 120 -640 0 1 {name=l3 lab=vdd}
C {devices/lab_pin.sym} 120 -610 0 1 {name=l4 lab=pbias}
T {four W/L 16/2 units, 0.625 uA each} 150 -690 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 100 -480 0 0 {name=MB L=4 W=8 nf=1 mult=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 nrd=0.03625 nrs=0.03625 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 120 -510 0 1 {name=l5 lab=pbias}
C {devices/lab_pin.sym} 80 -480 0 0 {name=l6 lab=nb}
C {devices/lab_pin.sym} 120 -480 0 1 {name=l7 lab=vss}
C {devices/lab_pin.sym} 120 -450 0 1 {name=l8 lab=vss}
T {W/L 8/4: half a bottom unit, 2.5 uA} 150 -530 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 500 -640 0 0 {name=MT L=2 W=32 nf=2 mult=1 ad=4.64 as=9.28 pd=32.58 ps=65.16 nrd=0.00906 nrs=0.00906 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 480 -640 0 0 {name=l9 lab=pbias}
C {devices/lab_pin.sym} 520 -670 0 1 {name=l10 lab=vdd}
C {devices/lab_pin.sym} 520 -640 0 1 {name=l11 lab=vdd}
C {devices/lab_pin.sym} 520 -610 0 1 {name=l12 lab=tail}
T {tail, two units: 1.25 uA, Vdsat 55 mV at ss_cold} 550 -690 0 0 0.2 0.2 {}
T {input pair and mirror} 300 -580 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 300 -440 0 0 {name=MINN1 L=2 W=50 nf=2 mult=1 ad=7.25 as=14.5 pd=50.58 ps=101.16 nrd=0.0058 nrs=0.0058 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 320 -410 0 1 {name=lnn1_0 lab=mirror}
C {devices/lab_pin.sym} 280 -440 0 0 {name=lnn1_1 lab=inn}
C {devices/lab_pin.sym} 320 -470 0 1 {name=lnn1_2 lab=tail}
C {devices/lab_pin.sym} 320 -440 0 1 {name=lnn1_3 lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 800 -440 0 0 {name=MINP1 L=2 W=50 nf=2 mult=1 ad=7.25 as=14.5 pd=50.58 ps=101.16 nrd=0.0058 nrs=0.0058 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 820 -410 0 1 {name=lnp1_0 lab=first}
C {devices/lab_pin.sym} 780 -440 0 0 {name=lnp1_1 lab=inp}
C {devices/lab_pin.sym} 820 -470 0 1 {name=lnp1_2 lab=tail}
C {devices/lab_pin.sym} 820 -440 0 1 {name=lnp1_3 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 300 -280 0 0 {name=MN1A L=2 W=20 nf=1 mult=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 nrd=0.0145 nrs=0.0145 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 -310 0 1 {name=ln11_0 lab=mirror}
C {devices/lab_pin.sym} 280 -280 0 0 {name=ln11_1 lab=mirror}
C {devices/lab_pin.sym} 320 -250 0 1 {name=ln11_2 lab=vss}
C {devices/lab_pin.sym} 320 -280 0 1 {name=ln11_3 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 800 -280 0 0 {name=MN2A L=2 W=20 nf=1 mult=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 nrd=0.0145 nrs=0.0145 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 -310 0 1 {name=ln21_0 lab=first}
C {devices/lab_pin.sym} 780 -280 0 0 {name=ln21_1 lab=mirror}
C {devices/lab_pin.sym} 820 -250 0 1 {name=ln21_2 lab=vss}
C {devices/lab_pin.sym} 820 -280 0 1 {name=ln21_3 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 400 -440 0 0 {name=MINN2 L=2 W=50 nf=2 mult=1 ad=7.25 as=14.5 pd=50.58 ps=101.16 nrd=0.0058 nrs=0.0058 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 420 -410 0 1 {name=lnn2_0 lab=mirror}
C {devices/lab_pin.sym} 380 -440 0 0 {name=lnn2_1 lab=inn}
C {devices/lab_pin.sym} 420 -470 0 1 {name=lnn2_2 lab=tail}
C {devices/lab_pin.sym} 420 -440 0 1 {name=lnn2_3 lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 900 -440 0 0 {name=MINP2 L=2 W=50 nf=2 mult=1 ad=7.25 as=14.5 pd=50.58 ps=101.16 nrd=0.0058 nrs=0.0058 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 920 -410 0 1 {name=lnp2_0 lab=first}
C {devices/lab_pin.sym} 880 -440 0 0 {name=lnp2_1 lab=inp}
C {devices/lab_pin.sym} 920 -470 0 1 {name=lnp2_2 lab=tail}
C {devices/lab_pin.sym} 920 -440 0 1 {name=lnp2_3 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 400 -280 0 0 {name=MN1B L=2 W=20 nf=1 mult=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 nrd=0.0145 nrs=0.0145 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 -310 0 1 {name=ln12_0 lab=mirror}
C {devices/lab_pin.sym} 380 -280 0 0 {name=ln12_1 lab=mirror}
C {devices/lab_pin.sym} 420 -250 0 1 {name=ln12_2 lab=vss}
C {devices/lab_pin.sym} 420 -280 0 1 {name=ln12_3 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 900 -280 0 0 {name=MN2B L=2 W=20 nf=1 mult=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 nrd=0.0145 nrs=0.0145 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 920 -310 0 1 {name=ln22_0 lab=first}
C {devices/lab_pin.sym} 880 -280 0 0 {name=ln22_1 lab=mirror}
C {devices/lab_pin.sym} 920 -250 0 1 {name=ln22_2 lab=vss}
C {devices/lab_pin.sym} 920 -280 0 1 {name=ln22_3 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 500 -440 0 0 {name=MINN3 L=2 W=50 nf=2 mult=1 ad=7.25 as=14.5 pd=50.58 ps=101.16 nrd=0.0058 nrs=0.0058 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 520 -410 0 1 {name=lnn3_0 lab=mirror}
C {devices/lab_pin.sym} 480 -440 0 0 {name=lnn3_1 lab=inn}
C {devices/lab_pin.sym} 520 -470 0 1 {name=lnn3_2 lab=tail}
C {devices/lab_pin.sym} 520 -440 0 1 {name=lnn3_3 lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1000 -440 0 0 {name=MINP3 L=2 W=50 nf=2 mult=1 ad=7.25 as=14.5 pd=50.58 ps=101.16 nrd=0.0058 nrs=0.0058 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1020 -410 0 1 {name=lnp3_0 lab=first}
C {devices/lab_pin.sym} 980 -440 0 0 {name=lnp3_1 lab=inp}
C {devices/lab_pin.sym} 1020 -470 0 1 {name=lnp3_2 lab=tail}
C {devices/lab_pin.sym} 1020 -440 0 1 {name=lnp3_3 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 500 -280 0 0 {name=MN1C L=2 W=20 nf=1 mult=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 nrd=0.0145 nrs=0.0145 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 520 -310 0 1 {name=ln13_0 lab=mirror}
C {devices/lab_pin.sym} 480 -280 0 0 {name=ln13_1 lab=mirror}
C {devices/lab_pin.sym} 520 -250 0 1 {name=ln13_2 lab=vss}
C {devices/lab_pin.sym} 520 -280 0 1 {name=ln13_3 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1000 -280 0 0 {name=MN2C L=2 W=20 nf=1 mult=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 nrd=0.0145 nrs=0.0145 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1020 -310 0 1 {name=ln23_0 lab=first}
C {devices/lab_pin.sym} 980 -280 0 0 {name=ln23_1 lab=mirror}
C {devices/lab_pin.sym} 1020 -250 0 1 {name=ln23_2 lab=vss}
C {devices/lab_pin.sym} 1020 -280 0 1 {name=ln23_3 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 600 -440 0 0 {name=MINN4 L=2 W=50 nf=2 mult=1 ad=7.25 as=14.5 pd=50.58 ps=101.16 nrd=0.0058 nrs=0.0058 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 620 -410 0 1 {name=lnn4_0 lab=mirror}
C {devices/lab_pin.sym} 580 -440 0 0 {name=lnn4_1 lab=inn}
C {devices/lab_pin.sym} 620 -470 0 1 {name=lnn4_2 lab=tail}
C {devices/lab_pin.sym} 620 -440 0 1 {name=lnn4_3 lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1100 -440 0 0 {name=MINP4 L=2 W=50 nf=2 mult=1 ad=7.25 as=14.5 pd=50.58 ps=101.16 nrd=0.0058 nrs=0.0058 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1120 -410 0 1 {name=lnp4_0 lab=first}
C {devices/lab_pin.sym} 1080 -440 0 0 {name=lnp4_1 lab=inp}
C {devices/lab_pin.sym} 1120 -470 0 1 {name=lnp4_2 lab=tail}
C {devices/lab_pin.sym} 1120 -440 0 1 {name=lnp4_3 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 600 -280 0 0 {name=MN1D L=2 W=20 nf=1 mult=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 nrd=0.0145 nrs=0.0145 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 -310 0 1 {name=ln14_0 lab=mirror}
C {devices/lab_pin.sym} 580 -280 0 0 {name=ln14_1 lab=mirror}
C {devices/lab_pin.sym} 620 -250 0 1 {name=ln14_2 lab=vss}
C {devices/lab_pin.sym} 620 -280 0 1 {name=ln14_3 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1100 -280 0 0 {name=MN2D L=2 W=20 nf=1 mult=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 nrd=0.0145 nrs=0.0145 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1120 -310 0 1 {name=ln24_0 lab=first}
C {devices/lab_pin.sym} 1080 -280 0 0 {name=ln24_1 lab=mirror}
C {devices/lab_pin.sym} 1120 -250 0 1 {name=ln24_2 lab=vss}
C {devices/lab_pin.sym} 1120 -280 0 1 {name=ln24_3 lab=vss}
T {MINN1-4: lvt W/L 50/2 each, 400 um2 a side, 0.77 mV offset sigma: VSG low enough for the tail at sf, 0.90 V, -40 C} 300 -510 0 0 0.2 0.2 {}
T {n-well on vdd: body effect lifts the tail at 0.40 V in, keeps the pair saturated at fs, 125 C. It also costs about 20 mV of tail room at 0.90 V in.} 300 -490 0 0 0.2 0.2 {}
T {MINP1-4: same as MINN, on the output side of the mirror} 800 -510 0 0 0.2 0.2 {}
T {MN1A-D: W/L 20/2 each, 80/2 in all: VGS 0.32 V at ff_hot} 300 -340 0 0 0.2 0.2 {}
T {MN2A-D: same as MN1A-D} 800 -340 0 0 0.2 0.2 {}
T {output stage} 1300 -780 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 1400 -640 0 0 {name=ML L=2 W=192 nf=12 mult=1 ad=27.84 as=32.48 pd=195.48 ps=228.06 nrd=0.00151 nrs=0.00151 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1380 -640 0 0 {name=l29 lab=pbias}
C {devices/lab_pin.sym} 1420 -670 0 1 {name=l30 lab=vdd}
C {devices/lab_pin.sym} 1420 -640 0 1 {name=l31 lab=vdd}
C {devices/lab_pin.sym} 1420 -610 0 1 {name=l32 lab=out}
T {load, twelve units: 7.5 uA pushes the gate-line pole out} 1450 -690 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1400 -280 0 0 {name=MS L=1 W=960 nf=48 mult=1 ad=139.2 as=145 pd=973.92 ps=1014.5 nrd=0.000302 nrs=0.000302 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1420 -310 0 1 {name=l33 lab=out}
C {devices/lab_pin.sym} 1380 -280 0 0 {name=l34 lab=first}
C {devices/lab_pin.sym} 1420 -280 0 1 {name=l35 lab=vss}
C {devices/lab_pin.sym} 1420 -250 0 1 {name=l36 lab=vss}
T {W/L 960/1: VGS 10 mV under the mirror's, keeps MINP1-4 out of triode at ff_hot} 1450 -330 0 0 0.2 0.2 {}
T {Miller compensation} 1800 -780 0 0 0.3 0.3 {}
T {nulling resistor: three half units in series, about 15 kohm} 1800 -720 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_1p41.sym} 1800 -640 0 0 {name=RZ1 L=21 model=res_high_po_1p41 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1800 -670 0 1 {name=l37 lab=first}
C {devices/lab_pin.sym} 1800 -610 0 1 {name=l38 lab=rz1}
C {devices/lab_pin.sym} 1780 -640 0 0 {name=l39 lab=vss}
C {sky130_fd_pr/res_high_po_1p41.sym} 1900 -640 0 0 {name=RZ2 L=21 model=res_high_po_1p41 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1900 -670 0 1 {name=l40 lab=rz1}
C {devices/lab_pin.sym} 1900 -610 0 1 {name=l41 lab=rz2}
C {devices/lab_pin.sym} 1880 -640 0 0 {name=l42 lab=vss}
C {sky130_fd_pr/res_high_po_1p41.sym} 2000 -640 0 0 {name=RZ3 L=21 model=res_high_po_1p41 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 2000 -670 0 1 {name=l43 lab=rz2}
C {devices/lab_pin.sym} 2000 -610 0 1 {name=l44 lab=zero}
C {devices/lab_pin.sym} 1980 -640 0 0 {name=l45 lab=vss}
T {MIM 2 x 22 x 22 um, 2 pF: loop unity gain 0.6 MHz at tt, 0.9 MHz at ff_cold} 1800 -360 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1800 -280 0 0 {name=CC1 model=cap_mim_m3_1 W=22 L=22 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1800 -310 0 1 {name=l61 lab=zero}
C {devices/lab_pin.sym} 1800 -250 0 1 {name=l62 lab=out}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1900 -280 0 0 {name=CC2 model=cap_mim_m3_1 W=22 L=22 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1900 -310 0 1 {name=l63 lab=zero}
C {devices/lab_pin.sym} 1900 -250 0 1 {name=l64 lab=out}
C {devices/iopin.sym} 0 -100 0 0 {name=p1 lab=vdd}
C {devices/iopin.sym} 0 -70 0 0 {name=p2 lab=vss}
C {devices/iopin.sym} 0 -40 0 0 {name=p3 lab=inp}
C {devices/iopin.sym} 0 -10 0 0 {name=p4 lab=inn}
C {devices/iopin.sym} 0 20 0 0 {name=p5 lab=out}
C {devices/iopin.sym} 0 50 0 0 {name=p6 lab=nb}
