# Design failures

Each entry is a failure met while designing, with its cause and the fix.

## Core PMOS sources left no room for the OTA output at ss_cold

- Seen: with the core's sources as pfet_01v8 W/L 6/4 units, the core held by a fixture amplifier settled with pg at 0.29 V at ss_cold (1.62 V, -40 C) and 0.55 V at tt. The NMOS output stage of the OTA cannot hold pg that low with margin.
- Cause: the pfet_01v8 threshold is 1.05 V at tt and 1.16 V at ss_cold, so VSG at 2.5 uA is 1.25 to 1.33 V. Wider units only reached 0.42 V at W/L 20/2.
- Fix: the unit became pfet_01v8_lvt W/L 8/6. pg now sits near 0.72 V at ss_cold, 1.04 V at tt and 1.39 V at ff_hot, with the same fixture.

## Start-up block bench took twelve minutes at ss_cold

- Seen: `signoff sim signoff/vieref.toml startup_block --corner ss_cold` ran for 12 minutes, and its log showed dynamic gmin stepping failing at about a thousand points of the threshold sweep.
- Cause: the sweep of va on the threshold copy ran in 0.25 mV steps, and at -40 C the start-up's weak nodes carry picoamperes, so Newton iteration from the previous point did not converge at most steps.
- Fix: a 10 mV sweep brackets the crossing and a 0.5 mV sweep inside the bracket places it, with linear interpolation between points. The whole-range 1 mV sweep that came first still took 159 s at ff_cold under the sign-off tool; the bracketed form takes about 24 s there, and the ff_cold margin moved by 0.07 mV.

## Compliance sweeps took minutes at the ff corners

- Seen: the compliance bench at ff_hot and ff_cold (1.62 V supply) needed two to ten minutes, with gmin stepping at most of the 404 sweep points.
- Cause: two parts. The sweep source was first switched in through 1 mohm while the idle ones stood behind 1 Tohm, a conductance ratio of 1e15 in one matrix. With that mended (1 ohm on, 10 Gohm off), a scratch copy ran one sweep in 1.9 s, but the same deck under the sign-off tool's HSPICE compatibility mode (`ngbehavior=hsa`) still took 38 s, about 0.35 s a point. Raising the DC iteration limit (itl2=500) made it slower, not faster.
- Fix: 1 ohm on and 10 Gohm off, and 50 mV steps (21 points a sweep). The worst deviation lies at an end of the range at every corner tried, and the ff_cold figure was the same (0.0947%) with 10 mV and 50 mV steps. The bench now takes about 34 s at ff_cold.

## Start-up and OTA oscillated together

- Seen: with the first start-up (a hard W/L 1/1 pull-down released by a second gain stage), the whole reference fell into a relaxation oscillation near 3 MHz at tt and at every cold corner, with the sink current swinging from 1 to 240 uA. Seven OTA variants all oscillated with it.
- Cause: a strong pull-down that switches off abruptly pulls pg far past its operating value, and the OTA's recovery lets va fall back under the threshold, so the start-up fires again.
- Fix: a soft release. The comparator's mirror sinks current from the pull-down gate against a weak hold-up stack, so the pull-down fades over microseconds, and the pull-down itself is W/L 0.42/4. No oscillation was seen after this at any corner.

## Start-up did not act during the supply ramp at ss_cold

- Seen: with a single long pfet_01v8 weak source, the threshold pnp needed up to 40 us to charge, and at ss_cold the weak sources conducted only above about 1.3 V, so the pull-down never turned on during the 10 us ramp.
- Cause: the pfet_01v8 threshold at -40 C on the slow corner, with the long device's current far below the node capacitances' needs.
- Fix: weak sources as series stacks of pfet_01v8_lvt with their gates at vss, a threshold pnp of four units, and a 0.2 pF MIM capacitor from vdd to the pull-down gate, which holds the pull-down on while the supply ramps.

## Nulling resistor hid a second unity crossing

- Seen: with eight units in the OTA's nulling resistor, the loop bench at ff_cold read 1.19 MHz and 105 degrees, but the gain margin was 8.6 dB and |T| stayed within 0.7 dB of unity from 1.5 to 6 MHz.
- Cause: in the whole reference nb follows pg, so the OTA's bias adds a second path round the loop that a harness with an ideal nb does not show.
- Fix: three units (about 15 kohm) with 2 pF. The loop bench reads 0.87 MHz, 98.7 degrees and 12.9 dB at ff_cold.

## Layout script rewrote the kit's pnp cell

- Seen: the first run of layout/vieref_core.tcl printed "Writing 'sky130_fd_pr__rf_pnp_05v5_W3p40L3p40'", and the kit's file of that name under libs.ref/sky130_fd_pr/mag had a new modification time. Its content was unchanged.
- Cause: the pnp generator draws no cell of its own but places the kit's fixed cell, and `writeall force` writes every cell in memory. The kit's folders are writable on these machines, so nothing stopped it.
- Fix: the script names the cells it writes (the top and the two generated cells). The kit file's time stamp was set back to that of its neighbours.

## OTA lost its saturation margin and gain at the skewed corners

- Seen: at the crossings, the OTA block bench read 15 mV of saturation margin at sf, 1.62 V, -40 C (row 25 mV) and 60.5 dB of gain at fs, 1.62 V, 125 C (row 70 dB). Every locked corner met both rows.
- Cause: in this kit the skewed corners move the pfet_01v8_lvt threshold by about 0.15 V, more than ss and ff do (0.09 V), and opposite to the NMOS. At sf (slow lvt PMOS), -40 C and 0.90 V in, the pair needed a VSG of 0.65 V and left the tail 68 mV against its 53 mV Vdsat. At fs (fast lvt PMOS), 125 C and 0.40 V in, the pair's VSG fell to 56 mV, so its source sat at 0.46 V against drains held at the mirror's 0.36 V, and the pair went to the edge of triode (VSD 97 mV).
- Fix: the pair's n-well moved from the tail to vdd, and each pair device became W/L 50/2 (400 um2 a side, from 300). The body effect raises the pair's threshold most where the input is low and the source sits far below vdd, which keeps the pair out of triode at fs, 125 C. Near 0.90 V it still costs about 20 mV of tail room (sf, 1.62 V, -40 C: 34.6 mV of margin with the well on vdd, 57.0 mV with it on the tail, in scratch runs of the OTA block bench), and the wider, shorter pair wins that back by lowering VSG. With the well on the tail instead, fs, 1.62 V, 125 C fell to 48 dB at 0.40 V in, so the vdd tie stays. The OTA block bench now reads at least 74.8 dB and 34.6 mV over the four locked corners at both supplies and the ten crossings. `signoff run signoff/vieref.toml` stayed SIGNOFF OPEN with only the model's row open. Phase margin fell from 98.7 to 93.4 degrees at ff_cold, line sensitivity rose from 0.20 to 0.23 %/V and worst drift from 64.3 to 65.4 ppm/C.

## Start-up held in the dead zone by the OTA

- Seen: with the supply held from t = 0, mismatch sample 18 at ss_cold rested at 4.43 uA for 500 us, with the OTA's output stage carrying 0.10 uA and its load 3.41 uA against 3.31 uA in the start-up's pull-down (scratch `signoff sim` of the held bench, 20 samples). The ramp start of the same sample was fine.
- Cause: while Q1 is starved, the OTA's offset and the M1/M2 mismatch times R2 put vb above va, so the OTA drives pg up with its whole load current, and the comparator was only partly switched.
- Fix: a sink of four nfet_01v8 0.42/8 in series from vb to vss, gated by the comparator's output, so the OTA itself lowers pg while Q1 is starved.

## Dead-zone bench did not start in the dead zone

- Seen: the first dead-zone bench set va and vb to the VBE of a unit pnp at 5 nA by .ic, and every output still read 90% of its final value at t = 0 (startup_us 0 at ss_cold).
- Cause: pg stayed free in the initial DC solution, so M1 to M3 carried their operating current into the held nodes.
- Fix: pg starts where it holds va at that VBE, found by bisection on two-point transients, and the OTA's output stage starts off, as in the R10 state.

## Trapezoidal ringing after the dead-zone start

- Seen: after the dead-zone start the sink currents alternated by about 2% from one 20 ns step to the next up to 80 us at tt, ss_cold and ff_cold, so the settled-end guard withheld the figure.
- Cause: trapezoidal integration leaves a stiff mode at the sink outputs (2 pF of load gate behind the cascode) undamped once a large step excites it.
- Fix: every simulation of signoff/vieref.toml integrates with gear ([spice] options).

## Start-up from the dead zone slow at ss, 125 C

- Seen: from the dead-zone level with the OTA's output stage off, 19 of 40 samples at ss, 1.62 V, 125 C took more than 20 us, the slowest 37.4 us (scratch `signoff sim` of the dead-zone bench).
- Cause: at 125 C the comparator trips about 40 mV below its reference (0.85 n VT), so at the 5 nA level pdg began near 0.1 V and neither the sink nor the pull-down acted. The OTA's load then pulled pg up and the core fell to zero. Once the start-up fired, the partly-on pull-down only balanced the OTA's load, whose bias follows nb, while the OTA's 960 um wide output device charged from its starved first stage.
- Fix: two threshold pnps in place of four, which lifts the threshold by VT ln 2 (28 mV at 125 C, 14 mV at -40 C, where the turn-off margin is smallest), and the pull-down weakened from W/L 0.42/4 to 0.42/8. The slowest sample then took 16.9 us. A stronger pull-down (0.42/2) made it worse, 26.6 us, because it only parks the core against the OTA's load and then rings with the comparator; a weaker one (0.42/16) gave 18.3 us and slowed the ramp start at ss_cold to 13.7 us.

## Held-supply bench passed a false state

- Seen: with the planted sink fault, the held bench at tt rested at 5.36 uA and read startup_us 0, a pass. At ff_hot the same fault rested at 3.46 uA, the figure was withheld, and the sign-off run counted the fault as not caught, since a run with no figure is an error, not a failed row.
- Cause: the start-up figure took the run's own final value as the target and its only guard was 5 uA, which a false state can clear.
- Fix: the held and dead-zone decks also run the 10 us ramp, and the start-up is timed to 90% of the ramp's operating current. An output that does not end within 1% of it is given the run's length (80 us), which fails the row.


## Model's bias bench landed on false states

- Seen: the first bias bench, with an ideal servo driving pg from vb - va (an E source of gain 1e5), gave pg of -80 to -1900 V at 5 of 34 temperatures at tt while the outputs read 2 to 11 uA, and with one R1 unit shorted it rested at zero current with pg at the supply (scratch `signoff sim` of the model bench).
- Cause: an unbounded servo lets a failed Newton step settle on a point far outside the rails, and an ideal amplifier holds the core's zero-current state as well as its operating one, since vb - va is zero or slightly positive while the pnps are starved.
- Fix: the servo saturates at the rails (tanh), and the bench keeps the reference's own start-up, which rules the zero-current state out.

## Model's bias bench did not converge at 27 C

- Seen: with the start-up in, the bias bench's operating point at 27 C failed gmin and source stepping, and its transient fallback stopped on "timestep too small", so the supply sweep gave no data (tt and ss_cold).
- Cause: the OTA's own servo (its inp set to va plus pg minus its output, through an unbounded E source) let Newton steps throw the OTA's input hundreds of millivolts away, where its 75 dB loop could not come back in the allowed iterations.
- Fix: that servo is bounded to +/-50 mV (tanh). The bench then converged at every locked corner and under the R1 fault.

## Supply ripple reached va and vb through the OTA's input pair

- Seen: with the first folded-cascode OTA (pair well on vdd), psrr_100k_db read 23 dB at tt, although pg followed vdd to 0.1% with the OTA's inputs held (scratch AC runs at tt and ss_cold).
- Cause: with the well on vdd, body effect moved the pair's tail by 17% of the supply ripple. The pair's gate capacitance (400 um2 a side) carried that into va (about 10 kohm) and vb (about 28 kohm) unequally, so the OTA saw 0.9 mV of vb - va a volt at 100 kHz and drove pg with it.
- Fix: the pair's well is on the tail again. The folded cascode holds the pair's drains near 0.2 V, so the pair keeps its room at 0.40 V in without the body effect that R11 needed with the old NMOS mirror.

## An lvt second stage held pg up against the start-up

- Seen: with MP2 as pfet_01v8_lvt, the 10 us ramp took 24 to 30 us to start at tt, and with the pair's well on the tail the operating point fell into a 1 uA state.
- Cause: without bias, the first stage leaves its output about 0.4 V below vdd, where an lvt device conducts. MP2 then held pg up against the weak pg pull-down.
- Fix: MP2 is pfet_01v8, whose threshold leaves it off there. The ramp start took 7 to 10 us at the four corners.

## A hold-off follower made false operating points

- Seen: the first hold-off (an NMOS follower pulling the first stage's output up while nb was low) broke the drift sweep at ss_cold, 1.62 V, where above 40 C the DC solution jumped between 9 uA and states of 0.6 to 2 uA (drift_ppm 6,497).
- Cause: a follower only lifts the node to a threshold below its gate, about 0.75 V at 1.62 V. That left MP2 partly on, so the follower itself held pg up against the start-up's pull-down with va starved.
- Fix: the start-up gives the OTA a hold signal (pdg inverted), and a PMOS pulls the first stage's output fully to vdd while the pull-down acts. The drift sweep then gave 63.8 ppm/C at ss_cold, and the dead-zone bench with the output stage fully on started in 0.6 to 2.8 us.

## The nulling resistor's body capacitance cost supply rejection

- Seen: raising the nulling resistor from three to eight half units moved phase margin from 55 to 68 degrees at tt, but psrr_100k_db at ss_cold fell from 53 dB to 37 dB, about 3 dB a unit.
- Cause: res_high_po carries its parasitic capacitance to its body terminal, which was vss. Between the first stage's output and the Miller capacitor that capacitance lets vss-referenced current into the path that keeps pg on vdd.
- Fix: the resistor's body is vdd (the units sit on an n-well on vdd). Rejection then no longer depended on the unit count (45.2 dB at ss_cold with three, six or eight units), and six units give 61 to 65 degrees.

## The lvt mirror's cascode left saturation at ff_hot

- Seen: the OTA block bench read a saturation margin of -55 mV at ff, 1.62 V, 125 C, in MPCN, the cascode on the diode side of the PMOS mirror.
- Cause: in a low-voltage cascode the diode-side cascode keeps only the mirror device's threshold less its own VSD, and the lvt threshold at ff and 125 C is near 0.2 V.
- Fix: the mirror is pfet_01v8 W/L 16/4, whose higher threshold gives the cascode room, wide enough that dn stays near 0.55 V at ss_cold. A narrow pfet_01v8 (4/8) pushed dn to 0.37 V at ss_cold, where the NMOS cascode's output conductance cut rejection to 39.5 dB.

## Power-up peak: the OTA's bias lagged nb, and the Miller capacitor dragged pg

- Seen: the transient bench on commit f94e319 at a 1 ns step peaks at 5.72 (tt), 10.97 (ss_cold), 9.10 (ff_cold) and 3.68 (ff_hot) times the settled output, all inside the 10 us ramp (`signoff sim` on commit 97d0518).
- Cause, read from scratch traces of hold, first, nb, pbias, vcn and the currents of MP2 and MSK at the four corners: once the core conducts, pbias and vcn follow nb 0.2 to 0.5 us late, because MB's 2.5 uA charges about 2 pF of pbias gates and MPN's 0.625 uA charges MSKC's 96 um2 gate on vcn. Until vcn arrives the first stage cannot act, and the start-up's pull-down keeps lowering pg, so the outputs creep to 1.5 to 2 times. When vcn arrives the first stage pulls first from about vdd - 0.7 V through MP2's threshold (about vdd - 1.0 V at -40 C). MP2 is still off, so the 2 pF Miller capacitor carries that fall into pg. At the same moment MSKC opens and MSK, whose gate is the surged nb, sinks 25 to 50 uA from pg.
- Tried in scratch copies (peak over settled at a 20 ns step, tt / ss_cold / ff_cold / ff_hot):
  - MSKC on its own cascode bias: 3.44 / 7.00 / 4.68 / 2.40.
  - That, with the pbias devices at 8/1 instead of 16/2: 3.37 / 6.48 / 4.60 / 2.53.
  - That, with a slow cascode bias for MSKC (its source at an eighth of a pbias unit): 1.96 / 4.71 / 2.65 / 2.13 at best.
  - That, with MSK's gate filtered from nb (three nfet 0.42/10 in series, gates on vdd, about 1 us): 1.67 / 3.05 / 2.34 / 1.84. A res_high_po and gate-capacitor RC of the same time constant gave 1.64 / 3.17 / 2.37 / 1.49.
  - MP2 diode-connected through a switch while hold is low: 3.29 at ss_cold, where the first stage then dragged pg through the switch.
  - The Miller capacitor moved to the folding node, without the nulling resistor: the loop oscillated.
  - An lvt MP2 (four 20/1): 1.18 / 1.99 / 1.60 / 1.20, but the ramp start took 11 to 20 us and the settled outputs moved by up to -1% at ff_hot.
- Status: mended by the replica tie, below.

## Power-up peak: the edge-bias candidate failed its review

- Seen: the candidate of commit 95acec0 (pbias at 8/1, MSKC on its own bias, MSK's gate filtered through nfet gates on vdd, first tied to a replica diode of MP2 fed by a copy of the start-up's pull-down until the OTA had bias, the hold pull-up removed) peaked at 1.19 / 1.82 / 1.73 / 1.52 at a 2 ns step. Its review and our own runs then found: supply rejection 23.3 to 37.7 dB at 100 kHz (row at least 40 dB) and the 50 mV step at 0.66%; the dead-zone start stuck at ss_cold, ss with res low at -40 C and sf at -40 C; a peak of 2.005 in a mismatch sample at fs, 1.62 V, 125 C; and slow hot held starts.
- Cause: the filter's gates on vdd coupled supply ripple into nb through their channel capacitance. The lvt switch that tied first to the replica had about 0.5 V of drive at ss, -40 C, so a weakly biased first stage pulled first 39 mV below the replica and MP2 cancelled the pull-down. At fs, 125 C the pull-down's copy was 0.24 uA, so first still fell 0.36 V at release.
- Tried: the filter off the supply (a res_high_po and gate-capacitor RC, or lvt PMOS with gate on vss and well on nb) kept rejection but the reference then latched at 185 to 355 uA (pg at 0 V, nb near 1.07 V, every OTA bias surged), in the transient and at the psrr operating point. The latch is a DC solution of the candidate, which a sink that follows nb can reach once MP2 loses control.
- Fix: the candidate was reverted (commit 83ad17b) and replaced by the replica tie, below.

## Power-up peak: the replica tie, and the attempts that led to it

- Seen: the filtered sink and the edge bias above still let the sink outgrow MP2 once nb surged, or left a latched state.
- Fix (commit 23c2190): while pdg is high, first is tied through a resistive switch (nfet 0.42/4 with an lvt 0.42/4 beside it for the hot corners) to k, the gate of a replica of the second stage: four pfet 20/1 diodes fed by an nfet 24/4 at nb, sized like MSK, and by a copy of the start-up's pull-down. MP2 therefore carries at least what MSK is set to sink, and sits at its edge when the first stage wakes. The tie is resistive (about 100 kohm), so the first stage can still move first by about 0.1 V. MSKC's cascode bias vck is fed from k, so the sink turns on with the core and never ahead of MP2, and the pbias devices are 8/1. The hold pull-up and the start-up's hold inverter are gone; the OTA takes pdg. Peaks at a 1 ns step (`signoff sim` on commit 23c2190): 1.15 (tt), 1.70 (ss_cold), 1.62 (ff_cold), 1.04 (ff_hot), 1.73 (fs_cold), 1.21 (fs_hot), 1.39 (sf_cold), 1.22 (ss with res low, -40 C); dead-zone peaks at most 1.53; after a dip at most 1.30.
- Tried on the way, in scratch copies at a 1 ns step (transient peak over settled, tt / ss_cold / ff_cold / ff_hot / fs_cold / sf_cold):
  - a quarter-size replica gated on vcn, with a tie keyed on hold and vcn: 5.71 / 8.23 / 9.06 / 3.72 / 9.97 / 6.81. The tie released exactly when MSK switched on.
  - an nfet tie switch gated by pdg alone: 5.68 / 7.65 / 8.95 / 3.70 / 9.86 / 5.97. pdg sits near 0.9 V, so the switch never conducted.
  - that, with MSKC and the replica's cascode on their own bias from pbias: 3.33 / 4.33 / 4.76 / 2.55 / 5.59 / 3.66.
  - full-swing transmission-gate ties from a reworked hold: 3.59 to 5.00 at tt and 5.47 to 7.21 at ss_cold.
  - vck from a pg mirror: 3.30 / 5.13 / 4.64 / 1.90 / 5.13 / 3.53.
  - a replica not gated by the cascode, with the pull-down's copy: 1.42 / 2.04 / 2.00 / 1.30 / 2.08 / 1.91, and the sf_cold ramp start took 16.3 us.
  - a full-size replica with a stiff 2/0.5 switch: 1.01 to 1.31, but the start stalled at sf_cold (5.5 uA at 25 us). With a longer triode device under MSK the ramp peaks fell to 1.43 or less, but the dead-zone start reached 2.00 at ff_cold and 2.12 at sf_cold, and the dip 3.05 at ss_cold: a stiff tie left the loop only the first stage's 1.25 uA to act with.
  - a half-current replica: 4.85 / 15.1 / 9.25 / 2.36 / 8.73 / 12.4.
  - MSK without its cascode: 2.77 to 4.41 at tt.
  - a purely nfet resistive tie: dead-zone peaks at most 1.53, but fs, 1.62 V, 125 C peaked at 2.9 to 3.2, where k sits too high for an nfet.
  - vck fed from the OTA's output: the loop bench found the loop not negative at 1 Hz. Feeding vck from k mended it.

## Start-up overshoot with the PMOS second stage (earlier attempts)

- Seen: after the 10 us ramp the outputs peak at 52 to 152 uA for under a microsecond before settling within 1% in 10 to 16 us (transient bench, iout_peak_ua, at the four corners). The NMOS output stage peaked at 13 to 16 uA.
- Cause: while the start-up acts, its vb sink makes the OTA lower pg, so the first stage drives its output to vdd and MP2 turns off. Once the core conducts, that output must fall by MP2's VSG (about 1.1 V for pfet_01v8) through 2.6 pF at the first stage's current before MP2 pulls pg back up. Meanwhile the second stage's sink, biased from nb, grows with the surge and keeps pulling pg down.
- Tried, each at ff_cold and ss_cold with the transient bench: the hold pull-up cut to a current-limited stack (186 to 152 uA at ff_cold); eight devices in that stack (98 and 66 uA, settling 17.7 us at ss_cold); a switch that turned the sink off while the start-up acts (212 uA, and ss_cold no longer settled); a narrow lvt MP2 (18 to 38 uA, but phase margin 34 to 39 degrees); a wide lvt MP2 with nine resistor units (17 to 24 uA, 64 to 69 degrees, but the OTA block bench read -266 mV of saturation margin at ff, 1.62 V, 125 C, the cascode mirror's output side in triode); the folding sinks doubled (45 to 65 uA).
- Status: superseded by the entries above, which bound the peak with a row.

## The start-up's hold inverter moved the comparator at -40 C

- Seen: with the hold inverter as pfet_01v8 W/L 0.42/2 over nfet 0.42/2, the slowest of 40 samples at ss, 1.62 V, -40 C took 21.3 us to settle (`signoff run` of commit ca5c5fb). With an lvt 2/1 PMOS over 0.42/8 the compliance bench fell into a false state at ss_cold (18.3%). With lvt 1/1 over 0.42/4 the start-up block bench found no threshold at fs and at ss with res low, -40 C (`make crossings` of commit 2461740).
- Cause: a pfet_01v8 inverter only releases hold once pdg falls under vdd less its threshold, about 0.5 V at ss_cold, so the OTA stayed held through most of pdg's fade. The lvt inverters release near 1 V, but a 1 um2 lvt gate's leakage loads pdg, which carries picoamperes at -40 C.
- Fix: lvt W/L 0.42/0.35 over nfet 0.42/4. The slowest sample settled in 16.1 us, the compliance bench held its operating point at the four corners, and the start-up block bench read 78.1 and 70.3 mV at the two crossings.

## The start-up block bench lost its threshold at -40 C

- Seen: in `signoff run` of commit a73c059 the start-up block bench gave no figure at ss_cold, and scratch `signoff sim` runs failed the same way at fs and at ss with res low, both at 1.62 V and -40 C, with "pull-down current does not cross 100 nA in the fine sweep".
- Cause: the fine sweep's first point is solved afresh, and at -40 C it settled on the released state, whose pull-down carries under 1 pA. Which state it found changed with small edits to the start-up, so the bench passed at some of these points and failed at others.
- Fix, in part: the bench starts its solves from the pull-down on (a nodeset on the probe's pdg), and the fine sweep needs the pull-down on somewhere before its last crossing rather than at its first point. The four locked corners then read 63.1 to 149 mV. At ss with res low, -40 C a scratch run still gave no figure, so the case stays in signoff/pending.

## The start-up block bench's fine sweep solved afresh at -40 C

- Seen: after the partial fix above, a scratch run at ss with res low, 1.62 V, -40 C still gave no threshold. The fine sweep's first point stopped with the copy's vt at 0.230 to 0.33 V against 0.752 V in operation.
- Cause: these are points where the solver stopped with the current balance at vt broken: the weak source feeds 129 nA, flat from 0 to 0.8 V, while the two pnps carry 0.6 pA at 0.30 V. Below about 0.5 V the node has only picosiemens to vss, so Newton's steps there barely move it. Raising gmin to 1e-10 mended fs at -40 C but not ss at -40 C.
- Fix: one 1 mV sweep from 350 mV below the operating va, a nodeset on the copy's vt, and a settled transient in the same deck that the sweep must agree with (sinks within 0.1%, va within 0.5 mV, the copy's vt within 1 mV at every point). The margin is then found at the four locked corners and all ten crossings (59.6 mV lowest, at sf, 1.62 V, -40 C, `signoff sim` on commit 3d576ce). Each corner takes about 4.5 min instead of 1.

## The settled transients of the DC benches started from the DC supply

- Seen: the first version of the operating-point check compared each DC point with a transient that did not ramp: the supply sat at vdd from the first point.
- Cause: with `ngbehavior=hsa` ngspice starts a transient from a source's DC value, and the bench's supply source held vdd for its DC analyses.
- Fix: the source's DC value is set to 0 V before the transient, so the ramp starts from a dead supply as in the transient bench (commit 3d576ce).

## The start-up tie held a slow mismatch sample past 20 us

- Seen: in `signoff run` of commit fae1c3f, sample 29 at ss, 1.62 V, -40 C gave no transient, held or dead-zone figures: its outputs still moved by 2.8 to 3.0% over the settled window of 20 to 25 us. Run to 40 us, it settled within 1% only at 21.9 us, against the settling row's 20 us.
- Cause: in that sample pdg fades slowly (0.73 V at 20 us, against 0.04 V at the nominal ss_cold). The tie's level shifter, an nfet 0.42/1 on pdg, held the tie until pdg fell near 0.7 V, at 21.5 us, and the outputs crept by -1.5% while tied and stepped when released.
- Fix: the level shifter is two nfet 0.42/4 in series, so the tie opens earlier in pdg's fade. A single 0.42/4 (commit 9e45760) settled the ramp of sample 29 in 19.4 us, but in `signoff run` of that commit the dead-zone starts of samples 29 and 33 still moved by 3.3% at 25 us: they overshoot to 12.2 uA and decay while tied. A single 0.42/8 (commit 3c2eb22, CI run in a clean clone) left the same two samples moving by 4.5%. Scratch reruns of the sign-off decks with two 0.42/4 in series gave: sample 29 settled after the ramp in 13.5 us, dead-zone starts of samples 29 and 33 within 1% after 15.4 and 18.2 us, and ramp peaks of 1.15 (tt), 1.70 (ss_cold), 1.62 (ff_cold) and 1.52 (ff_hot). Four in series settled the samples in 13 us but opened the tie too early at ff: 3.51 at ff_cold and 2.35 at ff_hot. With two in series, `signoff sim` of 34 samples at ss_cold (commit 6f72df4) gave every transient and dead-zone figure: settling at most 14.9 us, dead-zone start at most 15.8 us, ramp peak at most 1.77.

## The start-up tie's replica drags first at ff, -40 C with res high (met since commit e108086)

- Seen: at the crossing ff, 1.98 V, -40 C with res and cap high, the transient bench on commit fae1c3f peaks at 2.27 times the settled output (19.5 uA at 7.1 us, 8.63 uA settled), unchanged at a 0.5 ns step. tt at -40 C reads 1.76 and fs at -40 C 1.73.
- Cause: as nb rises, the replica's sink copy pulls k from 0.68 to 0.27 V, and the tie pulls first from 0.77 to 0.38 V with it while MP2, which needs about 1.1 V of VSG when cold, still carries 0.25 uA. The sink's cascode bias lags, so MSK is off too, and the fall of first drags pg from 0.76 to 0.54 V through the Miller capacitor.
- Status: open, listed in signoff/pending. Keeping k near its final level before nb arrives, or slowing the tie while MP2 is below threshold, are the next steps; each must be shown again against the dead-zone start.
- Later: `signoff sim sweeps/vieref_sweeps.toml transient --corner ff_res_high_cold` of commit e108086 read a peak of 1.64 times the settled output (14.2 uA, 8.65 uA settled), under the 2.0 row. That commit changed, among others, the OTA's zero resistor and the start-up's release and hold-up; which of them moved the peak was not analysed. The row left signoff/pending.

## The dead-zone peak hid the planted start-up fault

- Seen: in the CI run of commit 712c92a the fault startup_sink_on_va was not caught: with the vb sink on va the dead-zone start never settles, and the bench gave no figure at all instead of a failing one, which signoff counts as an error, not a catch.
- Cause: the dead-zone peak was taken over each output's own settled value, which a start that never settles does not have, and the bench then withheld every figure.
- Fix: the dead-zone peak is taken over the operating point that the same circuit reaches after the ramp, so a stuck start still prints its start-up time (the run's length, 25 us) and its peak, and the fault fails startup_deadzone again.

## A dead-zone start that had not settled when the 25 us run ended

- Seen: in the CI run of commit 6f72df4, sample 37 at ss, 1.62 V, -40 C read 25 us on startup_deadzone_mismatch: its outputs were 0.3% from the ramp's operating point but still moved by 1.0% over 20 to 25 us. A level shifter of 0.42/4 over 0.42/6, or three 0.42/4, settled it but opened the tie too early at ff_hot (peaks 2.19 and 2.31, `signoff sim` of the transient bench).
- Cause: the held and dead-zone runs had been cut from 80 us to 25 us with the transient bench, so a start that is slow to settle after its 90% crossing was read as not started.
- Fix: the held and dead-zone runs last 40 us, and their final values are read over the last 5 us of the run. The start-up time is still the last crossing of 90% of the ramp's operating point.

## The correction's current fed back into the OTA's bias through nb

- Seen: with the first correction summed into nb, a DC temperature sweep at tt found a second operating state 9% above the first (scratch run of the schematic core with R2 at 43 units).
- Cause: the OTA took its bias from nb, so its bias rose with I_curv, which follows the core current squared, and moved the core with it.
- Fix: the OTA is biased from its own line nbo (MPO, one core unit on pg, into MNO 8/4 in the distribution). With nbo the sweep had one state from -40 to 125 C.

## The lvt PMOS squarer left weak inversion at the fast, hot corners

- Seen: the reviewer found the first squarer's share of the output moving from 2.7% (ss) to 5.1% (ff) at 20 C, 16% of the output left with I_IN forced to zero at fs, 125 C, and line sensitivity of 3.2 %/V at tt (design review C1 to C3).
- Cause: lvt PMOS diodes sat at a VSG of 28 to 69 mV at 125 C on the fast PMOS corners, so they were not saturated, while at -40 C they sat in moderate inversion (slope factor 2.4 to 2.6). MQC and MQD, 1 um long, saw a VSD that followed vdd. A stack of standard PMOS needed 1.1 V a device at ss, -40 C and did not fit in 1.62 V.
- Fix: an nfet_01v8 squarer in 12/8 units, each in its own p-well with source and body tied (0.32 to 0.54 V of VGS and a slope factor of 1.6 over the corners), with MQC and MQD cascoded from n2. The squarer's gain then held within 2% over the corners and 0.26% over the supply range (scratch runs).

## A limiter inside the squarer's loop flattened the correction

- Seen: with the limit as an NMOS copy of the divisor in MQD's source, I_curv rose nearly linearly with temperature and the best drift at tt was 43 ppm/C.
- Cause: the limiter's drop grew from 3 to 20 mV with I_curv and temperature and came straight off MQD's VGS, so the squarer's gain fell by 23% from -40 to 125 C.
- Fix: the limit moved to the sources of the output mirror (MLO1 and MLO2, equal drops on both sides), outside the translinear loop. The gain then held within 0.7% over temperature.

## A divisor of narrow resistor units did not follow the output over corners

- Seen: with Rd as 0.35 um units, the correction wanted 1.04 times the tt scale at ss and 0.95 at ff, and the best common scale left 27.7 ppm/C at ff, 1.62 V (scratch runs).
- Cause: I_D over the output moved by +2.9% at ss and -3.0% at ff, with the follower's offset under 0.5 mV. The kit models each resistor width with its own corner, so the 0.35 um units did not track the core's 1.41 um units.
- Fix: Rd is 80 of the core's own 1.41 x 27.4 um units. The minimax over tt, ss and ff at the three supplies then fell to 13.6 ppm/C (scratch runs).

## The drift sweep landed on false states once the correction was in

- Seen: the drift bench at tt, 1.98 V read 5,083 ppm/C: the sweep jumped between 10.02 uA, a false 10.29 uA and a starved 3.4 uA from one temperature to the next. The operating-point check at -40 C passed.
- Cause: a temperature sweep solves every point afresh, plain iteration failed at every point (also before the correction), and gmin stepping landed where it did. A transient at 40 C from the ramp settled on 10.02 uA.
- Fix: the drift bench finds every temperature's operating point with optran, a 20 us supply ramp held to 60 us, and retries at a finer step if the first stalls (one scratch sweep at sf, 1.62 V stalled at 100 ns). The other DC benches find their first point the same way.

## The correction overshot after the ramp and slowed the settling

- Seen: with a 0.6 uA follower tail the ramp's output overshot by 20% and settled in 18.8 us at tt; with 2.5 uA the follower's margin fell to 49 degrees at ff_cold.
- Cause: vr follows va only as fast as the follower slews its 1.8 pF, so the divisor lags the PTAT input and I_IN^2 / I_div overshoots up to the output limit (3 I_D then).
- Fix: a 1.25 uA tail, 20 units in series with the Miller capacitor for the margin, and the limit at 2 I_D. At ss_cold the settling then read 16.7 us (scratch run), against 13.4 us before the correction.

## The correction carried supply ripple into the outputs

- Seen: the first whole run with the correction (`signoff run` of commit 88c0c28, stopped before its mismatch samples) read supply rejection at 100 kHz of 13.7 to 24.9 dB, against 44 to 49 dB before and the 40 dB project row. With the correction's output cut into its own diode, a scratch run read 48.0 dB at tt and 46.0 dB at ss_cold.
- Cause, found step by step with scratch AC runs at 100 kHz:
  - The Miller capacitor ran from o2, which follows vdd through the copies' gates, to vr, so every volt of ripple pushed about 1 uA into vr.
  - With Rd driven by a source follower instead and the copies on a PMOS diode, the copies' own channel-length modulation (16/4) still moved I_D by 6.6% a volt, and the squarer makes about four times that of it.
  - With the copies cascoded, the follower's pair (lvt 4/2) still moved vr by 8 mV a volt, because its diode-side drain follows vdd and the pair's DIBL turns that into an offset.
  - At ss, -40 C, MO1 (pfet_01v8 4/8) needed 1.23 V of VSG and left MQDC in triode, and the source follower with its body on vss ran o2 out of range.
- Fix: MNR, a source follower on its own p-well, drives Rd; MPD, a diode to vdd, carries I_D, and its copies sit on it with cascodes on vcp; the pair is 16/8 with its drains cascoded from n2; MO1 and MO2 are lvt 16/8. Scratch runs then read 40.9 to 44.8 dB at the four corners. The follower's output capacitor became 3.9 pF to vss and its tail 2.5 uA (62 degrees at ff, -40 C).

## The model lost the follower's drive device

- Seen: after the follower change, the model bench stopped with "correction: no xmpr".
- Cause: the model's mismatch roll-up for the correction named MPR, the PMOS that fed Rd, and the follower now feeds Rd through MNR with MPD as its diode.
- Fix: the model takes MPD as the copies' reference, and its bench reads the output mirror as the lvt device it now is.

## optran held the line sweep at vdd (found, fixed on this branch)

- Seen: in the CI run of commit 75339e5 (stopped early) the line bench read 1e-6 to 4e-4 %/V at the four corners: every point of the supply sweep gave the same output to eight digits.
- Cause: optran ramps each source to its transient value, and vsup's transient value is the PWL held at vdd, so every sweep point was solved at vdd. Without optran, plain continuation landed on false states (169 %/V at tt, 28 %/V at ff_hot).
- Fix: the sweep steps vline, a plain DC source in series with vsup, and the plot's scale is set to the supply node. `signoff sim` then read 0.058 (tt), 0.099 (ss_cold), 0.041 (ff_hot) and 0.095 %/V (ff_cold).

## The follower's pair cascodes on n2 latched the correction off (fixed)

- Seen: in the same CI run the dead-zone starts at ff_hot and ff_cold ended with the core started (3.5 and 4.7 us) but the outputs 10.1% and 2.3% under the ramp's, which is the correction's own share at those temperatures, and the held and dead-zone starts of samples 2, 10, 11, 18 and 29 at ss, -40 C gave no figure, because their ramps still moved by 1.0 to 1.4% from 20 to 25 us. The transient bench's settling in those samples read up to 19.3 us.
- Cause: the cascodes on the follower's pair take their gate from n2, the squarer's input node, which sits at zero while the core is off. In the dead-zone start the follower stays without its pair, o2 holds its charge on 3.9 pF, MNR stays off, and with no divisor the output limit holds the correction at zero. Without the cascodes (scratch runs of the same netlist) the dead-zone starts at ff_hot and ff_cold settled in 7.0 and 3.6 us.
- Seen again in a scratch dead-zone run at ff_hot with every node saved: the DC solution before the start had vr at 1.51 V and o2 at 1.92 V, so I_D/4 took all of I_IN out of n2, n2 sat at 0.02 V, the cascodes cut off the pair, and nothing pulled o2 down.
- Fix (commit 983fc46): the cascodes take their gate from vcn, two squarer units as diodes on four core units in series on pg, which stands whenever the core runs, whatever the follower does. `signoff sim` of that design read dead-zone starts of 5.0 us (ff_cold) and 5.7 us (ff_hot) within 0.0001% of the ramp, and the new `curvstart` bench starts the follower from o2 at vss and at vdd at every corner (at most 2.2 us, at ff_hot).

## A separate cascode bias slowed the hot starts (reverted)

- Seen: with the pair cascodes biased from vcn, two squarer units as diodes on four core units in series (commit 3589b9f), the dead-zone starts at ff_hot and ff_cold settled in 7.6 and 3.6 us and rejection read 41.6 dB at ff_hot, but 39.5 dB at ss_cold, and `signoff sim signoff/vieref.toml held --corner ss_cold --samples 40` gave no figure for all 40 samples at 125 C (the ramp still moved by 8.2% from 20 to 25 us) and for 18 at -40 C.
- Cause, found later: the hot samples failed in the same way without vcn (all 40 at ss, 125 C, in a `signoff sim` of commit 9e966b8), because of the squarer's slow node x (next notes but one), and the cold ones because of the start-up's slow release. vcn was not the cause.
- Status: vcn came back in commit 983fc46, with its diodes at the squarer's new 6/4 size.

## Without the pair cascodes the slow samples still miss (open)

- Seen: the curv design with the follower's pair cascodes removed settled the dead-zone starts at ff, but `signoff sim signoff/vieref.toml held --corner ss_cold --samples 40` gave no figure for 45 of 80 runs (ramps still moving by up to 1.6% from 20 to 25 us), and rejection at 100 kHz read 39.7 dB (ss_cold), 40.0 (ff_hot) and 40.6 (tt), against the 40 dB row.
- Status: closed by the two notes that follow. After them, `signoff sim signoff/vieref.toml held deadzone transient drift --corner ss_cold --samples 40` of commit 983fc46 gave a figure for every held run, and rejection read 42.0 to 46.2 dB at the four corners.

## The squarer's node x came back only at I_div after a start (fixed)

- Seen: `signoff sim signoff/vieref.toml held --corner ss_cold --samples 40` of commit 9e966b8 gave no figure for all 40 samples at 125 C: the ramp's output still moved by 7.7% from 20 to 25 us. In sample 1 it rose to 9.8 uA at 16 us and fell to 9.18 uA only by 22 us, with the core settled at 12.7 us.
- Cause, from a scratch run of sample 1 with the correction's nodes saved: the follower lags the core by about 3 us after the ramp, so while I_div is zero MQC lifts x, its source and MQD's gate, to within a few tenths of a volt of n2. MQD then asks for more than the output limit, od falls to 0 V, and x comes back only at I_div, 0.42 uA, through about 8 pF of MQD's ten 12/8 gates: 0.2 V took 4 us. od then has to climb back through MO1 and MO2's 16/8 gates.
- Fix (commit 983fc46): squarer units of 6/4 (the same W/L, so the same inversion level, at a quarter of the gate), MO1 and MO2 at 8/4, and the follower's capacitor at 30 x 30 um (1.8 pF). Sample 1 then settled in 17.4 us instead of 21.4 us (scratch runs). The smaller capacitor left the follower 48.5 degrees at ff, -40 C, so its pair became 8/4 (its 16/8 gates put 1 pF on vr) and its load 2/8 (the 4/16 mirror's pole): 71 to 77 degrees at the four corners in `curv_loop`. The transient bench's settling over the 80 samples at ss_cold then read at most 18.1 us.

## The start-up released too slowly in cold samples (fixed)

- Seen: in the same run, samples at ss, -40 C (sample 2 among them) gave no figure because the ramp's core current still moved by 1.4 to 2.1% from 20 to 25 us.
- Cause, from a scratch run of sample 2 with every node saved: pdg was still at 1.0 V at 16 us and 0.6 V at 25 us, so the start-up's pull-down and vb sink still acted and the tie to the replica opened only at 21 us. MNL pulls pdg down at twice MNT's current against the hold-up chain, a few tens of nA into about 0.2 pF, and at ss, -40 C the comparator sits close to its trip.
- Fix (commit 983fc46): MNL at 2/2 (four times MNT) and the hold-up MWL at 1.2/20 (twice its old current), so pdg falls twice as fast and the trip point stays where it was. Sample 2's held start then gave a figure (scratch run), and so did all 80 held starts at ss_cold in `signoff sim` of commit 983fc46.

## Doubling the start-up's release alone lowered its trip (fixed)

- Seen: with MNL doubled and the hold-up left at 0.6/20, `signoff sim` held samples 4 and 25 at ss, 125 C with the core at 1.78 uA to the end of the 40 us run, 79% under the ramp's operating point.
- Cause: pdg trips where MNL's pull equals the hold-up. Doubling MNL alone moved the trip below the va of that low state at 125 C, so the start-up released the core there.
- Fix (commit 983fc46): the hold-up doubled as well; both samples then started at once, and sample 2 at -40 C still gave a figure (scratch runs). The turn-off margin read 67.3 mV at ss_cold (scratch run), against 50 mV.

## The main loop lost its margin at ff, 125 C (fixed)

- Seen: `signoff sim` of the design with vcn read the core loop's phase margin at 53.5 degrees at ff_hot, against 55; before vcn and the follower's smaller pair it read 56.3, and on main 59.5.
- Cause: only partly found. Cutting the correction's output out of nb left the margin unchanged, so the correction's own path is not in it. Shrinking the vcn chain on pg to 0.5 um wide gave back 1.5 degrees and the old pair and load 0.8; the rest came with the re-centred core and the input chains on pg.
- Fix (commit 983fc46): the OTA's zero resistor from six units of L = 21 to six of L = 32 (about 35 to 53 kohm), which moves the zero below the crossover. `signoff sim` of commit 983fc46 read 58.7 (ff_hot) to 70.1 degrees (ss_cold), and scratch AC runs read rejection at 100 kHz within 0.3 dB of before.

## Three DC analyses ran out of iterations (fixed)

- Seen: in `signoff sim` runs, the compliance sweeps at ss_cold, 1.98 V and 1.62 V and the drift sweep at ss_cold, 1.62 V stopped with "Transient op failed, timestep too small"; the start-up bench's operating point at ff_hot and ff_cold ran for 8 minutes in gmin stepping and was stopped; its threshold sweep at ss_cold failed at one point.
- Cause: a DC point that does not converge within ngspice's default 50 (op) or 100 (sweep) iterations falls back to optran, whose transient starts from a dead supply and fails on the pnps. The start-up bench used plain iteration, and once ended 10% off its settled transient.
- Fix (commit 983fc46): `.options itl1=500 itl2=500` in the drift, line, compliance and start-up benches, and the start-up bench finds its operating point with optran and the 1e12 ohm shunt, as the others do. The failing points then converged (scratch runs).

## One drift sweep jumped to a state 1.2% low (not seen since)

- Seen: a scratch run of the drift bench at ss, 1.62 V on the design with vcn but before the start-up and zero-resistor changes, with the iteration limits raised, read 178 ppm/C: from -35 C on, the sweep ran 1.2% under a transient-settled operating point at the same temperature. Its nodes differed from that point by at most 4 mV, apart from three floating nodes in the start-up's and the OTA's off NMOS stacks (0 V against -0.19 to -0.27 V).
- Cause: not found.
- Status: the committed design's drift sweeps, at every corner and supply and in 40 samples, did not show it. The drift bench's check against the settled transient reads only the first temperature, so a jump later in a sweep would read as a large drift, not as a pass.

## A dead-zone start's operating point hung for 30 minutes (fixed)

- Seen: `signoff sim signoff/vieref.toml held deadzone transient drift --corner ss_cold --samples 40` of commit 983fc46 gave no figure for samples 3 and 30 of the dead-zone start at -40 C: ngspice had not finished after 30 minutes.
- Cause: the bench's first operating point failed gmin and source stepping, and ngspice fell back to a transient operating point with its default settings, which did not finish.
- Fix: `.options itl1=500 itl2=500` in the dead-zone, held and `curvstart` benches. Both samples then started in 5.4 us (scratch runs, 70 and 81 s each).

## The correction misses at the skewed and crossed corners (open)

- Seen: `make crossings` on commit e108086 (doc/corners.md) read drift with the correction at 83.7 ppm/C at fs and 36.0 ppm/C at sf (1.62 V), against the 25 ppm/C project row; supply rejection at 100 kHz at 29.9 dB at sf, 1.62 V, -40 C and 38.7 to 39.7 dB at four other crossings, against 40 dB; and the start-up's turn-off margin at 47.7 mV at sf, -40 C, against 50 mV. Before the correction (crossings of commit 9e45760) rejection read 44.2 to 47.3 dB and the margin 59.6 mV there.
- Cause: not analysed. The squarer is NMOS and its input chain and divisor copies PMOS, so a skewed process moves the correction's share of the output; the rejection and the margin were not taken apart.
- Status: open, listed in signoff/pending. No attempt has been made on any of them yet.

## The core's own sign-off found false drift points (fixed)

- Seen: in the CI run of commit 5468855, `signoff run signoff/vieref_core.toml` gave no drift figure at 4 of 12 points (tt at 1.62 V, ss_cold and both ff corners at 1.98 V: the DC point at -40 C 0.69 to 1.08% off the settled transient), and read 106 to 138 ppm/C at the other eight, where the whole reference's sign-off of the same netlists read 10 to 23 ppm/C.
- Cause: signoff/vieref_core.toml integrated every transient with the trapezoidal rule, which signoff/vieref.toml had given up for gear, and the drift bench takes each temperature's operating point from a transient (optran). Why the trapezoidal points land off was not analysed further.
- Fix (commit 369aba8): `method=gear` in signoff/vieref_core.toml. `signoff sim signoff/vieref_core.toml drift --corner tt,ss_cold` then read 14.3 to 23.2 ppm/C, the whole reference's figures.

