import json
import sys
from pathlib import Path

from schematic_writer import Sch

p = dict(well="tail", m2="pfet_01v8", mpm="pfet_01v8", Wf=8, Lf=8, Wcn=4, Lcn=2, Wpm=16, Lpm=4, Wpc=4, Lpc=1,
         Wnb=4, Lnb=2, Wnt=0.42, Lnt=4, Wpb=4, Lpb=1, Wpt=0.42, Lpt=4, Wvp=4, Lvp=8,
         W2=20, L2=1, N2=4, Wsk=24, Lsk=4, Wskc=48, Lskc=2, Nrz=6, rbody="vdd", Wxu=0.6, Lxu=20, Nxu=4)
if len(sys.argv) > 1:
    p.update(json.loads(sys.argv[1]))
out = sys.argv[2] if len(sys.argv) > 2 else Path(__file__).with_name("vieref_ota.sch")

s = Sch("draw_ota.py")
lvt, reg, n = "pfet_01v8_lvt", "pfet_01v8", "nfet_01v8"

# BIAS
s.text(0, -1100, "bias: nb sets 2.5 uA into a PMOS diode, pbias", 0.3)
s.mos(n, "MB", 100, -820, 8, 4, "pbias", "nb", "vss", "vss", "W/L 8/4: half a bottom unit, 2.5 uA")
for i in range(4):
    s.mos(reg, f"MD{i + 1}", 100 + 200 * i, -1000, 16, 2, "pbias", "pbias", "vdd", "vdd",
          "16/2 units, 0.625 uA each: the tail and the vcn source copy them" if i == 0 else None)

# TAIL AND PAIR
s.text(1000, -1100, "tail and input pair", 0.3)
for i in range(2):
    s.mos(reg, f"MT{i + 1}", 1100 + 200 * i, -1000, 16, 2, "tail", "pbias", "vdd", "vdd",
          "two pbias units: 1.25 uA" if i == 0 else None)
for i in range(4):
    s.mos(lvt, f"MINN{i + 1}", 1100 + 200 * i, -820, 50, 2, "foldn", "inn", "tail", p["well"],
          "lvt 50/2, four a side: 400 um2 for 0.8 mV offset sigma" if i == 0 else None)
    s.mos(lvt, f"MINP{i + 1}", 1100 + 200 * i, -640, 50, 2, "foldp", "inp", "tail", p["well"])
s.text(1100, -560, f"n-well on {p['well']}: with it on vdd, body effect moved tail by 17% of the supply ripple,")
s.text(1100, -545, "and the pair's Cgs carried that into va and vb unequally (30 dB less rejection).")
s.text(1100, -530, "The fold nodes near 0.2 V leave the pair its room at 0.40 V in without body effect.")

# FOLDED CASCODE
s.text(2000, -1100, "folded cascode: inp folds to the output side", 0.3)
s.mos(n, "MFN", 2100, -300, p["Wf"], p["Lf"], "foldn", "nb", "vss", "vss",
      f"W/L {p['Wf']}/{p['Lf']} at nb: 1.25 uA, half from the pair; 64 um2 keeps its offset share small")
s.mos(n, "MFP", 2300, -300, p["Wf"], p["Lf"], "foldp", "nb", "vss", "vss")
s.mos(n, "MCNN", 2100, -460, p["Wcn"], p["Lcn"], "dn", "vcn", "foldn", "vss",
      f"W/L {p['Wcn']}/{p['Lcn']}: weak inversion, fold nodes at 0.15 to 0.21 V")
s.mos(n, "MCNP", 2300, -460, p["Wcn"], p["Lcn"], "first", "vcn", "foldp", "vss")
s.mos(p["mpm"], "MPMN", 2100, -1000, p["Wpm"], p["Lpm"], "xn", "dn", "vdd", "vdd",
      f"{p['mpm']} W/L {p['Wpm']}/{p['Lpm']}: its Vt is the cascodes' room; lvt left MPCN in triode at ff_hot")
s.mos(p["mpm"], "MPMP", 2300, -1000, p["Wpm"], p["Lpm"], "xp", "dn", "vdd", "vdd")
s.mos(lvt, "MPCN", 2100, -820, p["Wpc"], p["Lpc"], "dn", "vcp", "xn", "vdd",
      f"lvt W/L {p['Wpc']}/{p['Lpc']}: low-voltage cascode, a stacked diode would need 1.8 V")
s.mos(lvt, "MPCP", 2300, -820, p["Wpc"], p["Lpc"], "first", "vcp", "xp", "vdd")

# CASCODE BIASES
s.text(3000, -1100, "cascode biases", 0.3)
s.mos(reg, "MPN", 3100, -1000, 16, 2, "vcn", "pbias", "vdd", "vdd", "pbias unit, 0.625 uA")
s.mos(n, "MNCB", 3100, -460, p["Wnb"], p["Lnb"], "vcn", "vcn", "xcn", "vss",
      f"W/L {p['Wnb']}/{p['Lnb']}: the cascodes' density")
s.mos(n, "MNTB", 3100, -300, p["Wnt"], p["Lnt"], "xcn", "vcn", "vss", "vss",
      f"W/L {p['Wnt']}/{p['Lnt']} in triode: sets the fold nodes, as vcas does in the distribution")
s.mos(n, "MNP", 3500, -300, p["Wvp"], p["Lvp"], "vcp", "nb", "vss", "vss",
      f"W/L {p['Wvp']}/{p['Lvp']} at nb: 0.625 uA")
s.mos(lvt, "MPTB", 3500, -1000, p["Wpt"], p["Lpt"], "xcp", "vcp", "vdd", "vdd",
      f"W/L {p['Wpt']}/{p['Lpt']} in triode: the mirror's VSD over its Vdsat")
s.mos(lvt, "MPCB", 3500, -820, p["Wpb"], p["Lpb"], "vcp", "vcp", "xcp", "vdd",
      f"W/L {p['Wpb']}/{p['Lpb']}: the PMOS cascodes' density")

# SECOND STAGE
s.text(4000, -1100, "second stage, referenced to vdd", 0.3)
for i in range(p["N2"]):
    s.mos(p["m2"], f"MP2{'ABCDEFGH'[i]}", 4100 + 200 * i, -1000, p["W2"], p["L2"], "out", "first", "vdd", "vdd",
          f"{p['m2']} {p['W2']}/{p['L2']}, {p['N2']} units: regular Vt stays off while an unbiased" if i == 0 else None)
s.text(4150, -1025, "first stage leaves first near vdd - 0.4 V; an lvt stage there held pg up")
s.mos(n, "MSKC", 4100, -460, p["Wskc"], p["Lskc"], "out", "vcn", "sk", "vss",
      f"W/L {p['Wskc']}/{p['Lskc']} on vcn: the sink's own gds moved MP2's VSG by 0.3% of the ripple")
s.mos(n, "MSK", 4100, -300, p["Wsk"], p["Lsk"], "sk", "nb", "vss", "vss",
      f"W/L {p['Wsk']}/{p['Lsk']} at nb: 7.5 uA, pulls pg down as fast as the loop needs")
s.text(4100, -200, "Above the loop bandwidth the Miller capacitor closes MP2 into a diode to vdd, so pg follows vdd.")

# HOLD
chain = ["vdd"] + [f"hx{i}" for i in range(p["Nxu"] - 1)] + ["first"]
for i in range(p["Nxu"]):
    s.mos(lvt, f"MXU{i + 1}", 4100 + 200 * i, -1300, p["Wxu"], p["Lxu"], chain[i + 1], "hold", chain[i], "vdd",
          f"lvt {p['Nxu']} x {p['Wxu']}/{p['Lxu']} in series: lifts first while the start-up acts (hold low)" if i == 0 else None)
s.text(4150, -1225, "Kept weaker than the first stage's cascode current, so that once nb is up the OTA overrides it")
s.text(4150, -1210, "while pdg fades; a full-strength pull-up held MP2 off then, and the outputs peaked at 186 uA.")

# MILLER COMPENSATION
s.text(5000, -1100, "Miller compensation", 0.3)
nodes = ["first"] + [f"rz{i + 1}" for i in range(p["Nrz"] - 1)] + ["zero"]
for i in range(p["Nrz"]):
    s.res(f"RZ{i + 1}", 5100 + 100 * i, -1000, 21, nodes[i], nodes[i + 1], p["rbody"],
          f"{p['Nrz']} half units, about 35 kohm: zero near the crossover, 61 to 65 degrees" if i == 0 else None)
s.text(5100, -925, f"On an n-well at {p['rbody']}: with its body capacitance to vss, rejection fell 3 dB a unit.")
s.mim("CC1", 5100, -700, 22, 22, "zero", "out", "MIM 2 x 22 x 22 um, 2 pF: loop unity gain 0.6 to 0.95 MHz")
s.mim("CC2", 5300, -700, 22, 22, "zero", "out")

s.ports(["vdd", "vss", "inp", "inn", "out", "nb", "hold"], 0, 250)
s.write(out)
