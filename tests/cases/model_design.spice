* Hand-written case for the model's netlist reader: a core shaped like Magic's extraction, with
* dummies, and the distribution, OTA and correction in xschem's form. R1 has four units, R2a and R2b
* three, and the correction's divisor six.

.subckt vieref_core vdd vss pg va vb
X0 vss vss ve sky130_fd_pr__pnp_05v5_W3p40L3p40
X1 vss vss va sky130_fd_pr__pnp_05v5_W3p40L3p40
X2 vss vss ve sky130_fd_pr__pnp_05v5_W3p40L3p40
X3 vss vss vss sky130_fd_pr__pnp_05v5_W3p40L3p40
X4 vss vss ve sky130_fd_pr__pnp_05v5_W3p40L3p40
X10 va a1 vss sky130_fd_pr__res_high_po_1p41 l=27.4
X11 a2 a1 vss sky130_fd_pr__res_high_po_1p41 l=27.4
X12 a2 vss vss sky130_fd_pr__res_high_po_1p41 l=27.4
X13 vb b1 vss sky130_fd_pr__res_high_po_1p41 l=27.4
X14 b1 b2 vss sky130_fd_pr__res_high_po_1p41 l=27.4
X15 vss b2 vss sky130_fd_pr__res_high_po_1p41 l=27.4
X16 r1a vb vss sky130_fd_pr__res_high_po_1p41 l=27.4
X17 r1a r1b vss sky130_fd_pr__res_high_po_1p41 l=27.4
X18 r1c r1b vss sky130_fd_pr__res_high_po_1p41 l=27.4
X19 r1c ve vss sky130_fd_pr__res_high_po_1p41 l=27.4
X20 vss vss vss sky130_fd_pr__res_high_po_1p41 l=27.4
X21 vss floating vss sky130_fd_pr__res_high_po_1p41 l=27.4
X30 vb pg vdd vdd sky130_fd_pr__pfet_01v8_lvt ad=2.32 pd=16.58 as=2.32 ps=16.58 w=8 l=6
X31 vdd pg va vdd sky130_fd_pr__pfet_01v8_lvt ad=2.32 pd=16.58 as=2.32 ps=16.58 w=8 l=6
X32 va pg vdd vdd sky130_fd_pr__pfet_01v8_lvt ad=2.32 pd=16.58 as=2.32 ps=16.58 w=8 l=6
X33 vdd pg vb vdd sky130_fd_pr__pfet_01v8_lvt ad=2.32 pd=16.58 as=2.32 ps=16.58 w=8 l=6
X34 vdd vdd vdd vdd sky130_fd_pr__pfet_01v8_lvt ad=2.32 pd=16.58 as=2.32 ps=16.58 w=8 l=6
.ends

.subckt vieref_ota vdd vss inp inn out nb pdg
XMB pbias nb vss vss sky130_fd_pr__nfet_01v8 l=4 w=8 nf=1 mult=1 m=1
XMINN1 foldn inn tail tail sky130_fd_pr__pfet_01v8_lvt l=2 w=50 nf=2 mult=1 m=1
XMINP1 foldp inp tail tail sky130_fd_pr__pfet_01v8_lvt l=2 w=50 nf=2 mult=1 m=1
XMFN foldn nb vss vss sky130_fd_pr__nfet_01v8 l=8 w=8 nf=1 mult=1 m=1
XMFP foldp nb vss vss sky130_fd_pr__nfet_01v8 l=8 w=8 nf=1 mult=1 m=1
XMCNN dn vcn foldn vss sky130_fd_pr__nfet_01v8 l=2 w=4 nf=1 mult=1 m=1
XMCNP first vcn foldp vss sky130_fd_pr__nfet_01v8 l=2 w=4 nf=1 mult=1 m=1
XMPMN xn dn vdd vdd sky130_fd_pr__pfet_01v8 l=4 w=16 nf=1 mult=1 m=1
XMPMP xp dn vdd vdd sky130_fd_pr__pfet_01v8 l=4 w=16 nf=1 mult=1 m=1
XMPCN dn vcp xn vdd sky130_fd_pr__pfet_01v8_lvt l=1 w=4 nf=1 mult=1 m=1
XMPCP first vcp xp vdd sky130_fd_pr__pfet_01v8_lvt l=1 w=4 nf=1 mult=1 m=1
XMP2A out first vdd vdd sky130_fd_pr__pfet_01v8 l=1 w=20 nf=1 mult=1 m=1
XMSK sk nb vss vss sky130_fd_pr__nfet_01v8 l=4 w=24 nf=1 mult=1 m=1
.ends vieref_ota

.subckt vieref_dist vdd vss pg nb nbo iout1 iout2 iout3 iout4
XM3A nb pg vdd vdd sky130_fd_pr__pfet_01v8_lvt l=6 w=8 nf=1 mult=1 m=1
XM3B nb pg vdd vdd sky130_fd_pr__pfet_01v8_lvt l=6 w=8 nf=1 mult=1 m=1
XMPO nbo pg vdd vdd sky130_fd_pr__pfet_01v8_lvt l=6 w=8 nf=1 mult=1 m=1
XMNO nbo nbo vss vss sky130_fd_pr__nfet_01v8 l=4 w=8 nf=1 mult=1 m=1
XMPB vcas pg vdd vdd sky130_fd_pr__pfet_01v8_lvt l=6 w=8 nf=1 mult=1 m=1
XMCB vcas vcas xb vss sky130_fd_pr__nfet_01v8 l=1 w=4 nf=1 mult=1 m=1
XMTB xb vcas vss vss sky130_fd_pr__nfet_01v8 l=4 w=1.2 nf=1 mult=1 m=1
XMCR nb vcas xr vss sky130_fd_pr__nfet_01v8 l=1 w=16 nf=1 mult=1 m=1
XMBRA xr nb vss vss sky130_fd_pr__nfet_01v8 l=4 w=16 nf=1 mult=1 m=1
XMC1 iout1 vcas x1 vss sky130_fd_pr__nfet_01v8 l=1 w=16 nf=1 mult=1 m=1
XMB1A x1 nb vss vss sky130_fd_pr__nfet_01v8 l=4 w=16 nf=1 mult=1 m=1
XMC2 iout2 vcas x2 vss sky130_fd_pr__nfet_01v8 l=1 w=16 nf=1 mult=1 m=1
XMB2A x2 nb vss vss sky130_fd_pr__nfet_01v8 l=4 w=16 nf=1 mult=1 m=1
XMB2B x2 nb vss vss
+ sky130_fd_pr__nfet_01v8 l=4 w=16 nf=1 mult=1 m=1
XMC3 iout3 vcas x3 vss sky130_fd_pr__nfet_01v8 l=1 w=16 nf=1 mult=1 m=1
XMB3A x3 nb vss vss sky130_fd_pr__nfet_01v8 l=4 w=16 nf=1 mult=1 m=1
XMC4 iout4 vcas x4 vss sky130_fd_pr__nfet_01v8 l=1 w=16 nf=1 mult=1 m=1
XMB4A x4 nb vss vss sky130_fd_pr__nfet_01v8 l=4 w=16 nf=1 mult=1 m=1
.ends vieref_dist

.subckt vieref_curv vdd vss pg va nb nbo vr vrs
XMA1 dl vrs tail vss sky130_fd_pr__nfet_01v8_lvt L=2 W=4 nf=1 mult=1 m=1
XMA2 o2 va tail vss sky130_fd_pr__nfet_01v8_lvt L=2 W=4 nf=1 mult=1 m=1
XMT tail nbo vss vss sky130_fd_pr__nfet_01v8 L=4 W=2 nf=1 mult=1 m=1
XMPD[1] dmr dmr vdd vdd sky130_fd_pr__pfet_01v8_lvt L=16 W=4 nf=1 mult=1 m=1
XMPD[0] dmr dmr vdd vdd sky130_fd_pr__pfet_01v8_lvt L=16 W=4 nf=1 mult=1 m=1
XMNR dmr o2 vr vr sky130_fd_pr__nfet_01v8_lvt L=8 W=32 nf=1 mult=1 m=1
XRD[5] rd[4] vr vss sky130_fd_pr__res_high_po_1p41 L=27.4 mult=1 m=1
XRD[4] rd[3] rd[4] vss sky130_fd_pr__res_high_po_1p41 L=27.4 mult=1 m=1
XRD[3] rd[2] rd[3] vss sky130_fd_pr__res_high_po_1p41 L=27.4 mult=1 m=1
XRD[2] rd[1] rd[2] vss sky130_fd_pr__res_high_po_1p41 L=27.4 mult=1 m=1
XRD[1] rd[0] rd[1] vss sky130_fd_pr__res_high_po_1p41 L=27.4 mult=1 m=1
XRD[0] vss rd[0] vss sky130_fd_pr__res_high_po_1p41 L=27.4 mult=1 m=1
XRZ[0] vr cz vdd sky130_fd_pr__res_high_po_0p35 L=21 mult=1 m=1
XML1 dl dl vdd vdd sky130_fd_pr__pfet_01v8_lvt L=16 W=4 nf=1 mult=1 m=1
XML2 o2 dl vdd vdd sky130_fd_pr__pfet_01v8_lvt L=16 W=4 nf=1 mult=1 m=1
XMPS ds dmr vdd vdd sky130_fd_pr__pfet_01v8_lvt L=16 W=4 nf=1 mult=1 m=1
XMPV[0] dv dmr vdd vdd sky130_fd_pr__pfet_01v8_lvt L=16 W=4 nf=1 mult=1 m=1
XMP[1] px[0] pg vdd vdd sky130_fd_pr__pfet_01v8_lvt L=6 W=8 nf=1 mult=1 m=1
XMP[0] n2 pg px[0] vdd sky130_fd_pr__pfet_01v8_lvt L=6 W=8 nf=1 mult=1 m=1
XMS1 ds ds vss vss sky130_fd_pr__nfet_01v8 L=16 W=4 nf=1 mult=1 m=1
XMS2 n2 ds vss vss sky130_fd_pr__nfet_01v8 L=16 W=4 nf=1 mult=1 m=1
XMV1 dv dv vss vss sky130_fd_pr__nfet_01v8 L=16 W=4 nf=1 mult=1 m=1
XMV2 x dv vss vss sky130_fd_pr__nfet_01v8 L=16 W=4 nf=1 mult=1 m=1
XMQA[2] n1 n1 vss vss sky130_fd_pr__nfet_01v8 L=8 W=12 nf=1 mult=1 m=1
XMQA[1] n1 n1 vss vss sky130_fd_pr__nfet_01v8 L=8 W=12 nf=1 mult=1 m=1
XMQA[0] n1 n1 vss vss sky130_fd_pr__nfet_01v8 L=8 W=12 nf=1 mult=1 m=1
XMQB[1] n2 n2 n1 n1 sky130_fd_pr__nfet_01v8 L=8 W=12 nf=1 mult=1 m=1
XMQB[0] n2 n2 n1 n1 sky130_fd_pr__nfet_01v8 L=8 W=12 nf=1 mult=1 m=1
XMQC[0] cx n2 x x sky130_fd_pr__nfet_01v8 L=8 W=12 nf=1 mult=1 m=1
XMQD[0] od x vss vss sky130_fd_pr__nfet_01v8 L=8 W=12 nf=1 mult=1 m=1
XMO1 od od so1 vdd sky130_fd_pr__pfet_01v8 L=8 W=4 nf=1 mult=1 m=1
XMO2 nb od so2 vdd sky130_fd_pr__pfet_01v8 L=8 W=4 nf=1 mult=1 m=1
.ends
