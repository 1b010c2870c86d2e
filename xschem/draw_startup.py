import json
import sys
from pathlib import Path

from schematic_writer import Sch

p = dict(weak="pfet_01v8_lvt", Ns=8, Nq=2, Nt=8, Nl=13, Wk=10, Nk=2, Ww=0.6, Lw=20,
         Wp=2, Lp=1, Wm=1, Lm=2, Wd=0.42, Ld=8, Nv=4, Wv=0.42, Lv=8, mip="pfet_01v8_lvt", Wip=0.42, Lip=0.35, Win=0.42, Lin=4)
if len(sys.argv) > 1:
    p.update(json.loads(sys.argv[1]))
out = sys.argv[2] if len(sys.argv) > 2 else Path(__file__).with_name("vieref_startup.sch")

def chain(n, top, bottom, inner):
    if n == 1:
        return top, bottom
    nodes = f"{inner}[{n - 2}:0]"
    return f"{top},{nodes}", f"{nodes},{bottom}"

s = Sch("draw_startup.py")
ww, lw, weak = p["Ww"], p["Lw"], p["weak"].replace("pfet_01v8_", "")

s.text(0, -560, "threshold", 0.3)
src, drn = chain(p["Ns"], "vdd", "vt", "ws")
s.mos(p["weak"], f"MWS[{p['Ns'] - 1}:0]", 100, -420, ww, lw, drn, "vss", src, "vdd",
      f"{weak} {p['Ns']} x {ww}/{lw} in series, gate at vss: always on, 0.13 to 0.38 uA")
qs = "QS" if p["Nq"] == 1 else f"QS[{p['Nq'] - 1}:0]"
s.pnp(qs, 100, -240, "vss", "vss", "vt", f"{p['Nq']} units of the core Q1: 0.06 to 0.2 uA each")
s.text(150, -265, "Two units, not four: the threshold rises by VT ln 2, most at hot, where the comparator")
s.text(150, -250, "trips furthest below vt and the turn-off margin has most to spare.")

s.text(800, -560, "comparator", 0.3)
src, drn = chain(p["Nt"], "vdd", "tail", "wt")
s.mos(p["weak"], f"MWT[{p['Nt'] - 1}:0]", 900, -420, ww, lw, drn, "vss", src, "vdd",
      "tail: same stack as MWS")
s.mos("pfet_01v8_lvt", "MPA", 800, -240, p["Wp"], p["Lp"], "vss", "va", "tail", "tail",
      f"W/L {p['Wp']}/{p['Lp']} on its own well: weak inversion, small nodes")
s.mos("pfet_01v8_lvt", "MPT", 1100, -240, p["Wp"], p["Lp"], "dt", "vt", "tail", "tail", "same as MPA")
s.mos("nfet_01v8", "MNT", 1100, -60, p["Wm"], p["Lm"], "dt", "dt", "vss", "vss",
      f"W/L {p['Wm']}/{p['Lm']} diode")

s.text(1600, -560, "release and pg pull-down", 0.3)
src, drn = chain(p["Nl"], "vdd", "pdg", "wl")
s.mos(p["weak"], f"MWL[{p['Nl'] - 1}:0]", 1700, -420, ww, lw, drn, "vss", src, "vdd",
      f"hold-up, {p['Nl']} in series: 0.6 to 1 x the tail")
s.mos("nfet_01v8", f"MNL[{p['Nk'] - 1}:0]", 1700, -60, p["Wm"], p["Lm"], "pdg", "dt", "vss", "vss",
      f"{p['Nk']} x MNT: trips near vt, pdg fades over microseconds")
s.mos("nfet_01v8", "MPD", 2100, -240, p["Wd"], p["Ld"], "pg", "pdg", "vss", "vss",
      f"W/L {p['Wd']}/{p['Ld']}: starts the core from zero current, where the OTA has no bias")
s.text(2150, -265, "Kept weak: the OTA's load tracks nb, so a stronger pull-down only parks the core against it")
s.text(2150, -250, "and then rings with the comparator. The vb sink and the OTA lift the core out of the dead zone.")
s.text(1600, 140, "vb sink", 0.3)
src, drn = chain(p["Nv"], "vss", "vb", "sv")
s.mos("nfet_01v8", f"MSV[{p['Nv'] - 1}:0]", 1700, 260, p["Wv"], p["Lv"], drn, "pdg", src, "vss",
      f"{p['Nv']} x {p['Wv']}/{p['Lv']} in series: up to about 1.4 uA from vb while Q1 is starved")
s.text(1750, 300, "Pulling vb below va makes the OTA itself lower pg, so its offset cannot hold the core")
s.text(1750, 315, "in the dead zone. It acts on vb, not va, so that the comparator input is left alone.")
s.lines.append(f"C {{sky130_fd_pr/cap_mim_m3_1.sym}} 2500 -240 0 0 {{name=CK model=cap_mim_m3_1 "
               f"W={p['Wk']} L={p['Wk']} MF=1 spiceprefix=X}}")
s.lab(2500, -270, "vdd", False)
s.lab(2500, -210, "pdg", False)
s.text(2530, -300, f"MIM {p['Wk']} x {p['Wk']}, about 0.2 pF")
s.text(2530, -280, "Holds pdg near vdd while the supply ramps, so the pull-down")
s.text(2530, -265, "is on before the weak sources conduct.")

s.text(2900, -560, "OTA hold", 0.3)
s.mos(p["mip"], "MIP", 3000, -420, p["Wip"], p["Lip"], "hold", "pdg", "vdd", "vdd",
      f"lvt W/L {p['Wip']}/{p['Lip']} over a weak NMOS: hold is low while the pull-down acts, and rises")
s.text(3050, -400, "early in pdg's fade, near 1 V; a pfet_01v8 inverter held it low until pdg fell under 0.5 V at ss_cold.")
s.text(3050, -385, "Minimum gate area: a 1/1 lvt gate's leakage moved the picoampere node pdg at -40 C.")
s.mos("nfet_01v8", "MIN", 3000, -240, p["Win"], p["Lin"], "hold", "pdg", "vss", "vss",
      f"W/L {p['Win']}/{p['Lin']}")
s.text(3050, -200, "Low hold turns the OTA's second stage off, which otherwise pulls pg up")
s.text(3050, -185, "against the weak pull-down while the OTA has no bias.")

s.ports(["vdd", "vss", "pg", "va", "vb", "hold"], 0, 100)
s.write(out)
