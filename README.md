# vieref

vieref is a temperature-compensated 10 uA current reference for SKY130 with four 10 uA NMOS sink
outputs. It biases the LNA and the mixer of a 2.4 GHz radio from a 1.62 to 1.98 V supply over
-40 to 125 C. The core is the current source with linear correction of the characteristic
("Chapter 2. Current Sources", section 6.3, in English translation), carried to 1.8 V by summing
the PTAT and VBE terms as currents in one core:

    I = VT ln(8) / R1 + VBE / R2

A PTAT-squared correction ("Chapter 2. Current Sources", sections 6.4 and 6.5) is added to the
distribution's reference, so the outputs carry the core's copy plus I_IN^2 / I_div, with I_IN the
core's PTAT part and I_div a VBE/R current. It removes the dome that the resistors' tc2 and the
curvature of VBE leave in the linear correction, about 64 ppm/C without it.

## Block diagram

```
  vdd ──┬──────────────────────┬─────────────────────────┬──────────────────────┐
        │                      │                         │                      │
  ┌─────┴───────┐  va, vb ┌────┴──────────┐   pg    ┌─────┴──────────┐   pg   ┌──┴───────────────┐
  │ vieref_core │────────>│  vieref_ota   │────────>│  vieref_dist   │        │  vieref_startup  │
  │ M1 M2 on pg │         │ folded cascode│   nbo   │ M3, wide-swing │        │ va against a VBE │
  │ Q1, Q2 x8   │<────────│ PMOS 2nd stage│<────────│ cascode sinks  │        │ pg pull-down     │
  │ R1 R2a R2b  │   pg    │ out=pg        │  pdg    │ nbo for the OTA│        │ vb sink, pdg     │
  └──────┬──────┘         └───────────────┘<────────┴─┬──┬──┬──┬─────┴────────┤                  │
         │ va                                    nb ^ │  │  │  │              └──────────────────┘
         │      ┌────────────────────────────┐        │ iout1 2  3  4  (10 uA sinks)
         └─────>│ vieref_curv                │────────┘
          pg ──>│ VBE/R follower, PTAT input,│  I_curv into nb
                │ weak-inversion squarer     │
                └────────────────────────────┘
```

The OTA drives pg until va equals vb, so both R2 carry VBE/R2 and R1 carries VT ln 8 / R1.
The OTA takes its bias from nbo, a diode fed by one more copy of the core in the distribution, so
it comes up with the core. It no longer takes it from nb, because the correction flows in nb. The start-up compares va with the VBE of its own weakly biased pnps. While va
is below it, a weak NMOS pulls pg down, which starts the core from zero current, and a second
one sinks current from vb. Pulling vb below va makes the OTA itself lower pg, so the OTA's offset
cannot hold the core in its dead zone. The sink acts on vb, not va, so that the comparator's own
input is left alone. The start-up hands its pull-down's gate, pdg, to the OTA, which uses it for
the hand-off described below.

| Cell | Source | Ports |
|---|---|---|
| vieref | spice/vieref.spice (hand-written) | vdd vss iout1 iout2 iout3 iout4 |
| vieref_core | xschem/vieref_core.sch (hand-written); layout/vieref_core.tcl | vdd vss pg va vb |
| vieref_ota | xschem/vieref_ota.sch (hand-written) | vdd vss inp inn out nb pdg (nb is wired to nbo) |
| vieref_startup | xschem/vieref_startup.sch (hand-written) | vdd vss pg va vb pdg |
| vieref_curv | xschem/vieref_curv.sch (hand-written) | vdd vss pg va nb nbo vr vrs |
| vieref_dist | xschem/vieref_dist.sch (typed out by xschem/draw_dist.py, a regular array without size overrides) | vdd vss pg nb nbo iout1 iout2 iout3 iout4 |

## Curvature correction

vieref_curv makes I_curv = (4 x 10) / (3 x 2) I_IN^2 / I_div and feeds it into nb, ahead of the
reference's cascode, so the sinks carry their copy of M3 and the correction alike:

- **Divisor.** An NMOS-input amplifier, its pair cascoded from vcn, drives MNR, a source follower
  into Rd, so that vr, the top of Rd, equals the core's own va. vcn is two squarer units as
  diodes on four core units in series, so it stands whenever the core runs, whatever the follower
  does: with the cascodes on n2, a follower that started with vr high took all of I_IN out of n2,
  cut off its own pair and held the correction off. MNR's current, I_D = VBE1 / Rd,
  runs through MPD, a diode to vdd, and its copies (MPS, MPV and the output limit) sit on that
  diode, cascoded where their drains would follow vdd, so the copies hold under supply ripple.
  Rd is 80 of the core's own resistor units (2 R2a), so the divisor follows the core's VBE/R2
  term over corners as well as temperature.
- **PTAT input.** Four core units in series on pg give an eighth of the core's branch current,
  VT ln 8 / 8 R1 + VBE1 / 8 R2a. A quarter of I_D, exactly the second term, is taken out at n2,
  so I_IN is the core's PTAT part. It is zero whenever the core is off.
- **Squarer.** nfet_01v8 units of 6/4 in weak inversion, each in its own p-well with source and
  body tied, close the loop VGS(A) + VGS(B) = VGS(C) + VGS(D). I_IN runs through A and B, I_div
  through the follower C, and D's current is the correction. C and D are cascoded from n2, so
  their VDS does not follow vdd. The units are small because x, C's source and D's gate, swings
  back only at I_div after a start: with 12/8 units it held the ramp's output 7% high for 4 us at
  ss, 125 C.
- **Limit.** Eight divisor copies in each source of the output mirror hold I_curv under 2 I_D,
  and at zero while the follower is off. Both sides drop alike, so the mirror keeps its ratio.

R2a and R2b were re-centred from 56 to 40 units (R2/R1 = 10), because the correction adds a
positive slope, and every resistor unit of the core was stretched from 21.6 to 27.4 um to keep
the output at 10 uA at tt. The correction is about 2.4% of the output at -40 C, 4.8% at 27 C and
10% at 125 C. Its follower loop has its own bench, `curv_loop`, with the probe between vr and the
follower's sense pin vrs, which the top level ties to vr. Its own start has one too, `curvstart`:
with the supply held and the core running, the follower's output starts at vss (divisor and
limit at zero) and then at vdd (vr far above va, no squarer input), and each start is judged
against the ramp's operating point like the held start, at every corner and in 40 samples.

Over mismatch samples the drift spreads much more than over corners, because mismatch moves the
core's linear terms, which the correction does not follow: the OTA's offset, R1 against R2, and
Q1 against Q2 shift the PTAT part of the core's current, and the correction's own mirrors and
squarer move its size. The project row for samples (`drift_mismatch`) therefore holds each sample
to the specification's 200 ppm/C and prints the worst; the 25 ppm/C row holds at the corners.

## Start-up hand-off

The OTA takes its bias from nbo, so it wakes only once the core conducts. Left alone, its second
stage would hand the loop over badly: the first stage's output, first, sits far above MP2's
threshold while the OTA has no bias, and on its way down it drags pg with it through the Miller
capacitor while MP2 is still off. The second-stage sink, a copy of nb, meanwhile switches on at
whatever nb the surge has reached. The outputs then peaked at 5.7 to 11 times their settled value.

While pdg is high, first is therefore tied through a resistive switch (about 100 kohm) to k, the
gate of a replica of the second stage: four diodes like MP2's units fed by a copy of the sink at nb
and by a copy of the start-up's pull-down. MP2 then carries at least what its sink is set to draw,
and it sits at its edge when the first stage wakes. The tie is weak enough that the first stage can
move first by about 0.1 V, and it opens as pdg fades. The sink's cascode takes its bias from k,
so the sink never turns on ahead of MP2. The replica leg draws about 7.5 uA in operation.

Three rows bound the outputs' peak over their settled value at 2.0: from the start of the 10 us
ramp (`transient`, also in the 40 mismatch samples), from the dead-zone start (`deadzone`), and
after a dip of the supply to 1.0 V for 10 us, with 1 us edges, from the moment the returning supply
passes 1.6 V (`dip`; below that the loop has no headroom, and the outputs there are printed but not
bound). With faster edges the row fails: with 10 ns edges the peak after the 1.6 V crossing is
above 2.0. These benches run at a 1 ns step: halving it moved the peak by 0.2% at most.

## Supply rejection

The OTA's second stage is a PMOS common-source stage with its source on vdd and an NMOS sink
load, and the 2 pF Miller capacitor runs from its gate to pg through the nulling resistor. Above
the loop bandwidth the capacitor closes that stage into a diode to vdd, so pg, the gate line of
M1, M2 and M3, follows the supply and supply ripple does not reach their VSG. M1, M2 and M3 are
left without cascodes, so the channel-length modulation of the copy M3 still cancels that of the
core's sources. What remains at 100 kHz is that modulation over the loop gain there.

The first stage is a folded cascode: the lvt pair (400 um2 a side) folds into NMOS cascodes over
sinks on nb, under a low-voltage PMOS cascode mirror. A few details carry most of the rejection:

- The pair's n-well is on its tail. On vdd, its body effect moved the tail with the ripple, and
  the pair's gate capacitance carried that into va and vb unequally.
- The second stage's sink is cascoded, so its output conductance does not move MP2's VSG.
- The nulling resistor sits on an n-well on vdd, so its body capacitance follows the supply.

doc/design_review.rst has the review of this OTA, and doc/failures.md the steps that failed on
the way.

## Layout of the core

The core (pnp array, resistors and PMOS sources) is drawn by one Magic script,
layout/vieref_core.tcl, from the kit's device generators. It measures 86.5 x 100.9 um (8,720 um2,
from the generated cell on branch layout, commit 23122f6). The nine active pnps form a 3 x 3
common centroid with Q1 in the centre, ringed by 16 dummies. The 84 resistor units (1.41 x 27.4 um)
lie in two rows of 44, R2a and R2b interleaved unit by unit and mirrored about the centre, R1 in a
2 x 2 block in the middle and a dummy at each end. M1 and M2 are placed M1 M2 M2 M1 between two
dummies. Every bench simulates the core from its extraction (capacitance only, 270 fF of wiring);
the OTA, the start-up, the correction and the distribution are simulated from their schematics
with estimated wire loads on pg, nb, nbo, vr and the outputs. doc/vieref_core.png was redrawn from
this layout by `make png`.

![Core layout](doc/vieref_core.png)

## Model

vieref/model.py is the core's equation with each term taken from a block bench at the same corner:

    Iout_k(T) = A_k(T) (I(T) + I_curv(T) / A_0),   I = Iq1 + VBE1(Iq1) / R2a = Iq2 + vb / R2b,
    vb = VBE1(Iq1) + Vos = VBE2(Iq2) + Iq2 R1

With Vos = 0 and R2a = R2b this is I = VT ln(8 Is_unit / Is_Q1) / R1 + VBE1 / R2. I_curv is the
correction's current into nb, and A_0 the mean copy ratio at 27 C, since the correction joins
after M3. The benches are in benches/model/:

| Bench | What it gives |
|---|---|
| pnp | VBE from -40 to 125 C at 1.5 and 4 uA on the unit pnp and on an array of eight, fitted to Is0, XTI, Eg and the ideality |
| resistor | one res_high_po unit and one of twice its length, fitted to body and heads, each R0 (1 + tc1 dT + tc2 dT^2) |
| bias | the drawn core, the distribution and the start-up around an ideal servo on pg, with the OTA beside them in its own offset servo: the copy ratio A_k and the OTA's offset Vos against temperature and supply, and gm/Id of the matched devices |
| curv | the correction on the bias bench's servo, its nb pin fed into the distribution through an ammeter: I_curv against temperature and supply, and the levels and gm/Id that its mismatch needs |
| reference | the whole reference from -40 to 125 C, for comparison |
| noise | .noise on the whole reference, for the output current noise estimate |

The unit counts (Q1, Q2, R1, R2a, R2b) and the sizes of the matched devices are read from the
netlist that signoff hands to the bench, so a slip in the drawn core moves the model as well as
the transistors. The mismatch sigma comes from the kit's Pelgrom coefficients for those sizes,
read from the kit's model files, through the same equation, and the yield is counted on 10,000
samples of the model. The correction's mismatch enters as its own contribution. Its squarer's
gm/Id is taken from the VGS difference of its two diodes, because ngspice cannot read the
parameters of the arrays' bracketed instances. The bench `model` in signoff/vieref.toml runs pnp,
resistor, bias, curv and reference at each corner and prints error_pct, the largest |Imodel / Itransistor - 1| over the
four outputs and -40 to 125 C. `make model` runs it at ss_cold and adds mismatch, yield and
noise; doc/datasheet.md has its report.

The bias bench is a characterisation fixture. Its ideal servo on pg stands in for the OTA there
only, so that the copy ratio and the OTA's offset are taken apart, and it keeps the start-up,
because an ideal amplifier also holds the core's zero-current state. The bias bench leaves the
correction out, so its sinks give the copy ratio alone. Its DC sweeps and those of the curv bench
find their points by plain iteration from a nodeset. optran stopped on a too small time step
around the ideal servo, and plain iteration gave smooth sweeps whose sinks agree with the whole
reference to 0.03%. The reference bench finds its points with optran, as the drift bench does.
Every row of the
reference's own function, and the model's transistor comparison, runs the whole circuit.

## Results

The table comes from the CI run of commit 5468855 in a clean clone (`.ci/run`, with `signoff run`
on both configurations). In it signoff/vieref.toml ended SIGNOFF PASS. signoff/vieref_core.toml
ended SIGNOFF FAIL on its drift row, because that configuration still integrated with the
trapezoidal rule (doc/failures.md); commit 369aba8 gives it gear, and `signoff sim
signoff/vieref_core.toml drift --corner tt,ss_cold` then read 14.3 to 23.2 ppm/C. Corners are tt; ss_cold (ss, 1.62 V,
-40 C, res and cap high); ff_hot (ff, 1.98 V, 125 C, res and cap low); ff_cold (ff, 1.98 V,
-40 C, res and cap low). Mismatch rows use 40 samples at ss, 1.62 V, -40 C and 125 C (the drift
row at 1.62 V only). Status is the word signoff printed for the row. In the Source column,
"extracted core" means the core from its layout and the other four cells from their schematics;
"OTA schematic" means the OTA's own bench; "model" means the model bench, whose transistor half
is the extracted core. signoff's own notes call every figure of signoff/vieref.toml "schematic",
although the core in each of its runs is the extraction; the Source column follows the netlists.

| Row | Limit | Worst | Where | Source | Status |
|---|---|---|---|---|---|
| Output at typical (four sinks) | 9.7 to 10.3 uA | 9.939 uA | tt | extracted core | met |
| Output at every corner | 5 to 20 uA | 8.82 to 11.52 uA | ss_cold | extracted core | met |
| Drift, -40 to 125 C, 1.62 to 1.98 V | at most 200 ppm/C | 23.24 ppm/C | ss_cold, 1.8 V | extracted core | met |
| Drift at typical (stretch) | at most 80 ppm/C | 15.44 ppm/C | tt | extracted core | met |
| Drift with the correction, every corner at 1.62, 1.8 and 1.98 V (project row) | at most 25 ppm/C | 23.24 ppm/C | ss_cold, 1.8 V | extracted core | met |
| Drift in every mismatch sample, ss, 1.62 V (project row) | at most 200 ppm/C | 116.5 ppm/C | ss_cold, 1.62 V, sample 25 | extracted core | met |
| Line sensitivity | at most 1 %/V | 0.05997 %/V | ff_cold | extracted core | met |
| Supply current at typical | at most 60 uA | 52.56 uA | tt | extracted core | met |
| Mismatch, sigma over mean of each sink | at most 3.2% | 2.9% | ss_cold, -40 C, 1.62 V | extracted core | met |
| Start-up after a 10 us ramp | at most 20 us | 12.58 us | ss_cold | extracted core | met |
| Start-up in every mismatch sample | at most 20 us | 13.97 us | ss_cold, 125 C, 1.62 V, sample 10 | extracted core | met |
| Loop phase margin | at least 55 deg | 58.71 deg | ff_hot | extracted core | met |
| Correction follower's phase margin (project row) | at least 55 deg | 71.32 deg | ff_cold | extracted core | met |
| Sink compliance, 0.4 to 1.4 V at 1.62 V | at most 1% | 0.1205 % | ff_hot, 1.62 V | extracted core | met |
| Model I(T) against transistors, -40 to 125 C | at most 1.5% | 0.01679 % | ff_hot | model | met |
| Supply rejection at 100 kHz (project row) | at least 40 dB | 42.01 dB | ss_cold | extracted core | met |
| Supply rejection at 100 kHz (stretch) | at least 40 dB | 42.01 dB | ss_cold | extracted core | met |
| 50 mV supply step in 1 us, up and down (project row) | at most 1% | 0.08886 % | ss_cold | extracted core | met |
| Settling within 1% after the ramp (project row) | at most 20 us | 16.04 us | ss_cold | extracted core | met |
| Same, every mismatch sample (project row) | at most 20 us | 18.1 us | ss_cold, 125 C, 1.62 V, sample 14 | extracted core | met |
| Peak over the settled value from the start of the ramp (project row) | at most 2.0 | 1.325 | ff_hot | extracted core | met |
| Same, every mismatch sample (project row) | at most 2.0 | 1.4 | ss_cold, -40 C, 1.62 V, sample 40 | extracted core | met |
| Peak over the settled value from the dead-zone start (project row) | at most 2.0 | 1.46 | ff_cold | extracted core | met |
| Peak after a dip to 1.0 V with 1 us edges, from the returning 1.6 V (project row) | at most 2.0 | 1.633 | ss_cold | extracted core | met |
| Start-up from a held supply (project row) | at most 20 us | 0 us | tt | extracted core | met |
| Same, every mismatch sample (project row) | at most 20 us | 0 us | ss_cold, -40 C, 1.62 V, sample 1 | extracted core | met |
| Start-up from the dead-zone level (project row) | at most 20 us | 7.004 us | tt | extracted core | met |
| Same, every mismatch sample (project row) | at most 20 us | 16.47 us | ss_cold, 125 C, 1.62 V, sample 3 | extracted core | met |
| Correction's start from o2 at vss and at vdd, supply held (project row) | at most 20 us | 2.196 us | ff_hot | extracted core | met |
| Same, every mismatch sample (project row) | at most 20 us | 2.68 us | ss_cold, 125 C, 1.62 V, sample 25 | extracted core | met |
| Sink compliance, 0.4 to 1.7 V at 1.98 V (project row) | at most 1% | 0.12 % | ff_hot, 1.98 V | extracted core | met |
| OTA DC gain, input 0.40 to 0.90 V (project row) | at least 70 dB | 116.2 dB | ff_hot, 1.62 V | OTA schematic | met |
| OTA saturation margin (project row) | at least 25 mV | 44.5 mV | ff_cold, 1.62 V | OTA schematic | met |
| Start-up turn-off margin (project row) | at least 50 mV | 67.52 mV | ss_cold | extracted core | met |
| Model's output at typical (project row) | 9.7 to 10.3 uA | 9.94 uA | tt | model | met |

The four faults of signoff/vieref.toml were caught in that run: startup_sink_on_va fails
startup_deadzone (40 us at every corner; at three of them the faulty circuit does not start from
the ramp either), m3_three_units
and r1_unit_shorted fail the model's output row, and curv_divisor_wrong_copy fails drift_project
(389.7 to 411.2 ppm/C).

Over the mismatch samples the drift spreads from 14.7 to 116.5 ppm/C: the correction is sized for
the core's nominal linear terms, and mismatch moves those (see "Curvature correction").

Records made on this circuit:
- `make crossings` on commit e108086 (doc/corners.md): every row that the crossing benches feed
  was met except those now in signoff/pending: drift with the correction at fs (83.7 ppm/C) and
  sf (36.0), supply rejection at five crossings (29.9 dB at sf, -40 C; 38.7 to 39.7 at four more),
  and the start-up's turn-off margin at sf, -40 C (47.7 mV). These are not mended.
- The power-up peak at ff, 1.98 V, -40 C with res high, which an earlier review run read at 2.27,
  reads 1.64 in `signoff sim sweeps/vieref_sweeps.toml transient --corner ff_res_high_cold` on
  commit e108086.
- `make mc SEED=1` on commit 5468855 (doc/mismatch.md): 40 of 40 samples inside +/-8% at both
  temperatures, the worst 7.98% from the mean (seed 10010, -40 C).
- `make corners` was started on commit 5468855 and stopped after 5 of its 18 points to leave the
  machine to the CI run, so the corner section of doc/corners.md is still that of commit a73c059,
  before the correction. It was not re-recorded.

doc/datasheet.md renders the sign-off run of signoff/vieref.toml in the CI run of commit 7abb664
and the model run made afterwards in the same clone (`make model`, then `make datasheet`).

## Use

Two commands set up and check the design on a fresh machine:

```
make tt      # whole reference at typical (27 C, 1.8 V): output currents, start-up, supply current, sink voltages
make test    # pytest on the measurement code, then signoff run on every configuration in signoff/
```

Both install the Python packages on first use and draw the core's layout. `.ci/run` installs make
where it is missing, builds the netlists from the schematics, runs `make test`, and then
`make model` and `make datasheet` on that sign-off run. Parts of the
specification that are not built yet, and rows not met yet, are listed in `signoff/pending`.

Longer runs are make targets outside CI:

| Command | Job |
|---|---|
| make layout extract | draw the core, then signoff's DRC, LVS and extraction of it |
| make png | doc/vieref_core.png from the core's GDS |
| make corners | whole reference at ss, tt and ff, -40, 27 and 125 C, 1.62 and 1.98 V, into doc/corners.md |
| make crossings | each block's shortest benches at the crossings, into doc/corners.md |
| make mc SEED=1 | 40 mismatch samples at ss, 1.62 V, -40 and 125 C, counted against +/-8%, into doc/mismatch.md |
| make model | the model at ss_cold (`python3 -m vieref.model --corner ss`): fits, I(T) against the transistors, line sensitivity, mismatch sigma, 10,000-sample yield and a noise estimate, into build/model/ss_cold/ |
| make datasheet | doc/datasheet.md and its plots, from the last `make signoff` run and the report of `make model`, each made first where it is missing |

## Tools

| Tool | Use |
|---|---|
| signoff | the project's sign-off command (`signoff run signoff/vieref.toml`); only its last line `SIGNOFF PASS` is signed off |
| ngspice 45 | every bench |
| xschem | netlists of the leaf cells, with the kit's xschemrc |
| Magic, Netgen, KLayout | the core's layout script, and signoff's DRC, LVS and extraction |
| SKY130 (sky130A under PDK_ROOT) | devices and models (libs.tech/combined) |
| Python 3.11 with numpy, scipy, matplotlib and pytest | the figures that the post scripts compute, the datasheet's plots, and their tests |
| GNU make | the targets above |

Only a last line of `SIGNOFF PASS` from `signoff run` is signed off. `SIGNOFF OPEN` means that
everything that failed is on the pending list.
