import sys
from pathlib import Path

from schematic_writer import Sch

p = dict(unit="pfet_01v8_lvt", Wu=8, Lu=6, Wc=16, Lc=1, Wr=4, Lr=1, Wt=1.2, Lt=4)
out = sys.argv[1] if len(sys.argv) > 1 else Path(__file__).with_name("vieref_dist.sch")

s = Sch("draw_dist.py")
s.text(0, -700, "PMOS copy: four core units, 10 uA", 0.3)
for i, tag in enumerate("ABCD"):
    s.mos(p["unit"], f"M3{tag}", 100 + 200 * i, -600, p["Wu"], p["Lu"], "nb", "pg", "vdd", "vdd",
          f"core unit, W/L {p['Wu']}/{p['Lu']}, 2.5 uA" if i == 0 else None)

s.text(1000, -700, "cascode bias, one core unit, 2.5 uA", 0.3)
s.mos(p["unit"], "MPB", 1100, -600, p["Wu"], p["Lu"], "vcas", "pg", "vdd", "vdd", "same unit")
s.mos("nfet_01v8", "MCB", 1100, -420, p["Wr"], p["Lr"], "vcas", "vcas", "xb", "vss",
      f"W/L {p['Wr']}/{p['Lr']}: cascode density at 2.5 uA")
s.mos("nfet_01v8", "MTB", 1100, -300, p["Wt"], p["Lt"], "xb", "vcas", "vss", "vss",
      f"W/L {p['Wt']}/{p['Lt']} in triode: bottom VDS 0.15 to 0.23 V")

s.text(1800, -700, "OTA bias, one core unit, 2.5 uA", 0.3)
s.mos(p["unit"], "MPO", 1900, -600, p["Wu"], p["Lu"], "nbo", "pg", "vdd", "vdd", "same unit")
s.mos("nfet_01v8", "MNO", 1900, -420, 8, 4, "nbo", "nbo", "vss", "vss",
      "W/L 8/4 diode: the density of the reference, without the correction in nb")

s.text(0, -500, "reference, wide-swing: nb from the cascode drain", 0.3)
s.mos("nfet_01v8", "MCR", 100, -420, p["Wc"], p["Lc"], "nb", "vcas", "xr", "vss",
      f"W/L {p['Wc']}/{p['Lc']}: Vdsat 0.07 to 0.11 V")
s.mos("nfet_01v8", "MBRA", 100, -300, 16, 4, "xr", "nb", "vss", "vss", "W/L 16/4 unit, two per 10 uA: 0.8% sink sigma")
s.mos("nfet_01v8", "MBRB", 300, -300, 16, 4, "xr", "nb", "vss", "vss")

s.text(0, -160, "sinks, each a copy of the reference", 0.3)
for k in range(1, 5):
    x = 400 * (k - 1) + 100
    s.mos("nfet_01v8", f"MC{k}", x, -60, p["Wc"], p["Lc"], f"iout{k}", "vcas", f"x{k}", "vss")
    s.mos("nfet_01v8", f"MB{k}A", x, 60, 16, 4, f"x{k}", "nb", "vss", "vss")
    s.mos("nfet_01v8", f"MB{k}B", x + 200, 60, 16, 4, f"x{k}", "nb", "vss", "vss")

s.ports(["vdd", "vss", "pg", "nb", "nbo", "iout1", "iout2", "iout3", "iout4"], 0, 250)
s.write(out)
