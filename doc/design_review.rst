Design review
=============

The plan was reviewed before design by readers who had only the specification, the plan, the
locked limits and the tool notes. They worked concrete cases by hand and with the kit's model
cards, and reported the faults below. Each finding has a test or run, either in CI or named in
``signoff/pending`` with the part that brings it.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 28

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - R1
     - ss_cold at a 2 MHz unity gain: a pair sized for 0.6 mV offset bridges va and vb with
       1.1 to 1.6 pF, pg carries 2 to 4 pF of gates, and phase margin falls to 35 to 45 degrees
     - serious
     - unity gain 1 MHz or less at the fastest corner, offset budget 1.2 mV sigma (pair of 200
       to 400 um2), more second-stage current
     - loop bench (``phase_margin``) at every locked corner; crossings run once outside CI
   * - R2
     - the first locked corners missed the highest loop bandwidth (ff, 1.98 V, -40 C, res and
       cap low reads 49 to 51 degrees)
     - serious
     - corner ff_cold added to the lock; the 60-degree design target is set there
     - loop bench at ff_cold in ``signoff run``; tt -40 C among the crossings
   * - R3
     - ff_hot with va at 0.45 to 0.52 V: an lvt pair at L 0.35 um leaves its drains in triode
       and line sensitivity fails
     - serious
     - pair at L of 2 to 4 um, first-stage mirror wide enough for VGS of 0.40 V or less at
       ff_hot
     - OTA block bench (``ota_gain``, ``ota_saturation``) over 0.40 to 0.90 V at ss_cold,
       ff_hot and ff_hot at 1.62 V; line bench at every corner
   * - R4
     - sigma over mean of 3.06% passes the locked 3.2% with five of 40 samples outside +/-8%
     - serious
     - sigma rows kept as a population bound; ``make mc SEED=1`` counts samples inside +/-8%
       of the corner mean, held in ``signoff/pending`` under a 'tool:' reason
     - ``tests/test_mc.py`` (37 of 40 fails, reversed order, missing and unreadable sample);
       ``make mc SEED=1`` records the count in doc/mismatch.md, which the 'tool:' row of
       ``signoff/pending`` quotes
   * - R5
     - an NMOS output stage holds pg to vss above the loop bandwidth, so ripple lands on the
       VSG of M1 to M3 and rejection at 100 kHz is near 0 dB
     - minor
     - no claim on loop gain; a vdd-referenced output stage is the path once the binding rows
       are met
     - psrr bench at every corner (stretch row ``supply_rejection``)
   * - R6
     - 28 units against 2 gives R2/R1 of 14.0 and 80 ppm/C
     - minor
     - half units, centred with the drift bench on the whole reference
     - drift bench (``drift``, ``drift_typical``) at every corner and supply
   * - R7
     - a pfet_01v8 diode load puts the sinks near 0.34 V at ss_cold, under the 0.4 V floor
     - minor
     - bench load is a pfet_01v8_lvt diode
     - transient bench prints vout1_v to vout4_v at every corner. In the signoff run of commit
       637654f they read 0.86 V (ss_cold),
       1.22 V (tt), 1.36 V (ff_cold) and 1.62 V (ff_hot), so at ff_hot the 1.98 V supply puts
       the sinks above 1.4 V; bounded since by the row ``compliance_wide`` (R12)
   * - R8
     - with the start-up's pull-down cut the outputs sit at leakage and a plain 90% crossing
       reads 5 to 10 us
     - minor
     - startup_us needs final values of 5 uA or more, the crossing found and a settled end;
       every DC and AC bench checks its operating current
     - ``tests/test_transient.py`` start-up cases; the planted start-up fault in
       ``signoff/vieref.toml`` (now the vb sink wired to va, since the cut pull-down no longer
       fails a row, see R10)
   * - R9
     - supply-current parts added to 31.5 uA, not 34 uA; turn-off margin 53 to 59 mV, not 60 mV
     - minor
     - budget corrected to 35.5 uA; margin stated as about 55 mV or more
     - ``supply_current`` at tt; start-up block bench (``startup_margin``) at every corner

Review of the first whole reference
-----------------------------------

The first whole reference was then read and simulated outside CI: its netlists, every
configuration's sign-off run, each project bench at the crossings and at sf and fs, and start-up
from a held supply in mismatch samples.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 28

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - R10
     - supply held from t = 0: mismatch sample 18 at ss_cold rests at 4.43 uA (va 0.697 V, vb
       0.700 V, pdg 1.14 V), sample 170 at tt near 3.8 uA. The OTA, saturated high by its
       offset, holds pg up against a pull-down that is only partly on
     - serious
     - the start-up sinks current from vb while Q1 is starved, so the OTA itself lowers pg;
       threshold pnps cut from four to two; pull-down MPD weakened to W/L 0.42/8. Reviewed
       before design (below)
     - ``held`` and ``deadzone`` benches: rows ``startup_held``, ``startup_deadzone`` at every
       corner and their ``_mismatch`` rows with 40 samples at ss_cold, -40 and 125 C; planted
       fault ``startup_sink_on_va``
   * - R11
     - the OTA block bench reads 15 mV of saturation margin at sf, 1.62 V, -40 C and 60.5 dB of
       gain at fs, 1.62 V, 125 C
     - minor
     - input pair's n-well on vdd, pair W/L 50/2 units (400 um2 a side). This departs from the
       plan, which had the well on the pair's source; reviewed (below)
     - ``make crossings`` (doc/corners.md), ota_gain and ota_saturation at every locked corner
   * - R12
     - at ff_hot the bench load holds every sink at 1.62 V, above the 0.4 to 1.4 V that the
       compliance row covers
     - minor
     - the compliance bench sweeps each sink up to 1.7 V
     - project row ``compliance_wide`` (0.4 to 1.7 V at a 1.98 V supply) at every corner
   * - R13
     - the radio-stage loads sat on a DC source while the IP's supply ramped
     - minor
     - the loads' own source copies the bench's supply source (ramp, sweep and ripple)
     - ``startup``, ``startup_mismatch`` and the start-up rows above, every corner

Review of the start-up change
-----------------------------

Before design, the proposed vb sink went to one fresh reviewer with the specification and the
plan. The reviewer simulated the proposal on copies of the netlists (four nfet_01v8 0.42/8 in
series from vb to vss, gated by pdg). It found no serious fault.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 28

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - S1
     - ss, 1.62 V, 125 C, start from the dead-zone level: 16.5 us in the slowest of 160 samples,
       20.8 us with 2 mV more OTA offset, and a trap at 1.84 uA with 20 mV. A partly-on MPD takes
       most of the OTA load's current, so its output stage starves. The present circuit took 35 to
       63 us in the same samples
     - minor
     - MPD weakened from W/L 0.42/4 to 0.42/8, and two threshold pnps in place of four. Our own
       dead-zone bench (pg at the level, OTA output stage held off; scratch ``signoff sim`` runs
       of 40 samples at this corner) read up to 37.4 us before, 20.6 us with two pnps, 16.9 us with MPD at 0.42/8; 0.42/2 made it 26.6 us
       and 0.42/16 18.3 us
     - ``startup_deadzone_mismatch`` at ss_cold, 125 C
   * - S2
     - with 30 mV of added offset at ss_cold (about 32 sigma) the start-up and the OTA fall into
       a 45 us relaxation oscillation between 2.4 and 6 uA
     - note
     - none, out of reach of real mismatch
     - the settled-end guard of every start-up figure catches it

Found sound by the reviewer: the R10 samples start (ss_cold sample 18 at 8.76 uA held, tt sample
170 at 9.68 uA); 100 held and 60 dead-zone samples at ss_cold; the hand-off at cold, where the
sink's partial action covers the gap between the comparator's trip and the core's own vb - va;
ramps at four corners with no second firing of the comparator.

Review of the OTA well change
-----------------------------

The R11 mend changes the plan, so it went to one fresh reviewer too. No serious fault.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 28

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - O1
     - the vdd well costs about 20 mV of tail room at 0.90 V in: sf, 1.62 V, -40 C reads 34.6 mV
       of margin (57.0 mV with the well on the tail). The OTA block bench biases at 10 uA, and at
       sf with res low the reference runs at 11.6 uA, where the margin is 27.0 mV
     - minor
     - the schematic note and the failure note now state the cost. The well stays on vdd, since
       on the tail fs, 1.62 V, 125 C fell to 48 dB. In operation va at -40 C sits near 0.83 V,
       where the margin is 65 mV
     - ``make crossings``; reviewer's scratch runs of the OTA block bench
   * - O2
     - the plan still says the pair's well is on its source
     - minor
     - recorded here and in the README; the plan is not ours to edit
     - none

Found sound by the reviewer: the input range at ss, 1.62 V, -40 C (116.9 mV of margin at 0.85 V),
fs and sf at both supplies, starved OTA bias at fs, 125 C, dead-zone starts at four corners,
phase margin (92.8 degrees at ff_cold against 98.0 before), supply rejection (no harm), offset
(0.77 mV sigma against 0.89 mV).

Review of the corners, layout, model and datasheet
--------------------------------------------------

The landing with the drawn core, the model and the datasheet was read and run outside CI: a
clean clone's CI run, ``make tt``, the netlists, the layout script and its picture, the datasheet
and the project's benches at eleven corners.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 28

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - R14
     - vieref/limits.py judged which rows hold at a point and whether a figure meets them; the
       corner tables and the datasheet were marked by that judgement, and the datasheet
       re-judged signoff's verdicts
     - serious
     - limits.py only reads corners, benches and row names; the sweeps take met and missed from
       the row lines that ``signoff sim`` prints; the datasheet renders signoff's own table and
       report and the model's report
     - ``tests/test_sweep.py`` (row-line parser: unread, missing and doubled lines fail);
       ``make corners`` and ``make crossings`` regenerated; ``make datasheet``
   * - R15
     - one planted fault in a circuit where two are asked for, one of them moving the model
     - minor
     - new fault ``m3_unit_on_vcas``: the fourth M3 unit's drain labelled vcas in the
       distribution's schematic, so the copy is three quarters
     - ``[[fault]] m3_unit_on_vcas`` caught by ``model_output_typical`` in ``signoff run``
   * - R16
     - nothing bounded the overshoot after the ramp (near 15 uA at ss_cold) or the final settling
     - minor
     - the transient bench prints ``iout_peak_ua`` and ``settle_us``, the time until every
       output stays within 1% of its final value
     - project rows ``settling`` (every corner) and ``settling_mismatch`` (40 samples at ss_cold,
       -40 and 125 C)
   * - R17
     - a 50 mV supply step in 1 us moved the outputs by 6 to 11%
     - minor
     - the vdd-referenced OTA (below)
     - ``step`` bench, project row ``supply_step`` (1% at every corner)

Review of the supply-rejection plan
-----------------------------------

Of the plan review's findings P1 to P5, P1 belongs to the supply-rejection work. P2 to P5
belong to the curvature correction and the trim, and are taken up with them.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 28

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - P1
     - a cascode on M3 alone breaks the cancellation of M1, M2 and M3's channel-length
       modulation: line -0.84 to -1.52 %/V
     - serious
     - none of M1, M2 and M3 is cascoded
     - ``line_sensitivity`` and ``supply_rejection_project`` at every corner; ``make crossings``

Review of the folded-cascode OTA
--------------------------------

Before design, the proposed OTA (the lvt pair folding into NMOS cascodes under a low-voltage
PMOS cascode mirror, a PMOS common-source second stage with an NMOS sink load and the 2 pF
Miller capacitor, hand-estimated sizes) went to one fresh reviewer with the specification and the
plan. The reviewer simulated it on a scratch copy of the project with ``signoff sim`` and its
own decks, at the four locked corners and ff, 1.62 V, 125 C.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 28

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - F1
     - psrr_100k_db 18 to 27 dB at the four corners: the pair's n-well on vdd couples the ripple
       into va and vb unequally, while pg follows vdd to 0.1% with the inputs held
     - serious
     - the pair's well on its tail, and two further mends found in design: the second stage's
       sink cascoded on vcn, and the nulling resistor's body on vdd (doc/failures.md)
     - project row ``supply_rejection_project`` (40 dB at every corner); ``make crossings``
   * - F2
     - at ff_hot an lvt MP2 at VSG 0.21 V puts first above the cascode mirror's room: MPCP
       350 mV into triode, 13 mV of offset, drift about 860 ppm/C, line 3.5 %/V
     - serious
     - MP2 as pfet_01v8 (first about 1.1 V below vdd); later the mirror as pfet_01v8 W/L
       16/4, since the lvt mirror left MPCN in triode at ff, 1.62 V, 125 C
     - ``ota_saturation`` and ``ota_gain`` with the new device list; ``drift`` and
       ``line_sensitivity`` at every corner
   * - F3
     - the DC operating point fell back to a transient one at tt, ff_hot and ff_cold, with the
       start-up partly on; the line bench then read 303 %/V at tt
     - serious
     - gone with F2's fix: every DC and AC bench's operating-current guard passes at the four
       corners
     - ``line``, ``psrr``, ``loop`` and ``drift`` at every corner
   * - F4
     - with nb at 0 V and the first stage's output low, MP2 holds pg at vdd against the 0.42/8
       pull-down, and the dead-zone bench (first at 0 V) never starts at any corner
     - serious
     - the start-up drives a new port, hold (pdg inverted), and MXU pulls first to vdd while the
       pull-down acts. A follower pulling first up while nb was low was tried first and made
       false DC states (doc/failures.md)
     - ``deadzone`` bench, which starts with first at 0 V, the second stage fully on; rows
       ``startup_deadzone`` and ``startup_deadzone_mismatch``
   * - F5
     - the 10 us ramp took 24 us to start at tt, ss_cold and ff_hot
     - serious
     - F2's pfet_01v8 MP2 and F4's hold
     - ``startup`` and ``startup_mismatch``
   * - F6
     - phase margin 50.1 degrees at ss_cold and 52.6 at ff_cold
     - serious
     - six-unit nulling resistor (about 35 kohm) and the cascoded sink
     - ``phase_margin`` at every corner; ``make crossings``
   * - F7
     - the proposal had no junction areas, so its AC figures were optimistic
     - minor
     - the schematic is typed out by xschem/draw_ota.py with ad, as, pd and ps on every device
     - every AC and step bench
   * - F8
     - a 50 mV step moved the output by 0.25 to 0.82%, inside 1% but thin at ss_cold
     - minor
     - none beyond F1
     - ``supply_step`` at every corner

Found sound by the reviewer: loop polarity (pg rises with vb - va), headroom at ss_cold (67 mV or
more over Vdsat on every device), the cascode biases at every corner tried, a brown-out to 0 V and
back at the four corners, supply current (37.8 uA at tt against a 50 uA budget) and line
sensitivity in the settled state (0.10 to 0.17 %/V).

Open after design
-----------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 28

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - D1
     - with the PMOS second stage the outputs peak at 52 to 152 uA for under a microsecond after
       the 10 us ramp (13 to 16 uA with the NMOS stage), because the first stage's output must
       slew through MP2's 1.1 V VSG while the nb-biased sink keeps pulling pg down
     - minor, raised to serious as V1
     - the replica tie of the start-up hand-off (V1 below)
     - ``startup_peak``, ``startup_peak_mismatch``, ``deadzone_peak``, ``dip_peak``
   * - D2
     - at -40 C the reference has DC operating points other than its own (pA-level start-up
       nodes): the compliance sweep at fs, 1.62 V, -40 C settled on one (21.6%), and the start-up
       block bench's threshold sweep can land on the released state
     - minor
     - taken up as V2 below
     - ``make crossings`` (doc/corners.md)
   * - D3
     - 10 ns supply edges into a 1.0 V dip: peak above 2.0 after the returning 1.6 V crossing,
       pg resting near ground
     - minor
     - none; outside the supply range, the dip row states 1 us edges
     - ``dip_peak``

Review of the supply-rejection landing and of the start-up repair plan
----------------------------------------------------------------------

The landing of the vdd-referenced OTA was read and run outside CI at twelve corners, with supply
dips added. Its findings, and those of one fresh reviewer of the repair plan that followed, are
below. The fixes went through the two reviews of the next sections before they entered the design.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 28

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - V1
     - every power-up overshoots: 39 to 87 uA at the four corners on a 20 ns step, 104 uA at
       ff_cold on 2 ns, all inside the 10 us ramp, against 8.8 to 11.5 uA settled
     - serious
     - the replica tie of the start-up hand-off (README, "Start-up hand-off"); the bias line at
       8/1; the sink's cascode fed from the replica
     - ``startup_peak`` at every corner, ``startup_peak_mismatch`` in the 40 samples
   * - V2
     - the compliance sweep at fs, 1.62 V, -40 C starts from a DC solution that the circuit does
       not hold (21.6%), and the start-up block bench finds no threshold at ss with res low, -40 C
     - minor
     - every DC, AC and noise bench of the whole reference checks its sinks against a settled
       transient of the same deck and gives no figure where they differ by over 0.1%; the
       start-up block bench takes its threshold from one sweep checked against a settled
       transient. The circuit's side (a defined conductance at the threshold node vt) was not
       found; the compliance sweep at fs, 1.62 V, -40 C now gives no figure
     - the check's pytest cases; ``make crossings``; listed in ``signoff/pending``
   * - V3
     - the OTA and start-up schematics were typed out by scripts that took overrides of every
       size
     - minor
     - both schematics are their own source; the one typing script left (the distribution, a
       regular array) takes no overrides
     - ``tests/test_schematics.py``; the README's Source column
   * - W1
     - a peak counted after the ramp reads 1.00 to 1.29 on the overshooting circuit
     - serious
     - the peak is counted from the start of the ramp
     - ``transient.peak_ratio``
   * - W2
     - the 20 ns step sets the peak (85.0 to 96.1 uA at ss_cold from 20 ns to 1 ns)
     - serious
     - a 1 ns step, where halving it moves the peak by 0.2% at most, in runs of 25 us; the post
       refuses a window with a longer step
     - the step study in benches/transient.sp; ``measure.check_resolution`` cases
   * - W3
     - the hold does not cause the peak at tt, ff_hot and ff_cold, where it is already high
     - serious
     - the transient bench saves pdg, first, nb and the currents of MP2 and MSK, and the repair
       aimed at the sequence they show
     - benches/transient.sp's hand-off probes, which stop the bench if one is missing
   * - W4
     - a pg clamp that tracks its regulated level has no reference before the core conducts
     - serious
     - no clamp on pg; the replica holds MP2 at its edge instead
     - ``startup_peak``
   * - W5
     - a dip to 1.0 V peaks at 6.0 times on recovery at ff_cold, and the dead-zone start reaches
       1.77 times
     - serious
     - the dip bench and the dead-zone peak row
     - ``dip_peak`` and ``deadzone_peak`` at every corner
   * - W6
     - compliance_wide moves the swept sink by 0.114%, so a 0.1% check on it would reject good
       sweeps
     - minor
     - the check reads the unswept sinks, and the drift and line benches check at the first
       point of their sweep
     - ``operating_match`` cases with the swept sink left out

Review of the edge-bias candidate
---------------------------------

Before it entered the design, the first repair (the OTA's bias line at 8/1, the sink's gate
filtered from nb through nfet gates on vdd, and first tied through an lvt switch to a replica
diode of MP2 until the OTA had bias) went to one fresh reviewer with the specification and the
architecture. The candidate was reverted, and the replica tie replaced it.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 28

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - X1
     - the dead-zone start sticks at ss_cold, ss with res low at -40 C and sf at -40 C: the lvt
       switch has about 0.5 V of drive, the weakly biased first stage pulls first 39 mV below
       the replica, and MP2 cancels the pull-down
     - serious
     - a resistive nfet tie with an lvt device beside it, driven full swing from pdg
     - ``startup_deadzone`` at every corner and in the samples; ``make crossings``
   * - X2
     - supply rejection 23.3 to 37.7 dB and the 50 mV step 0.66%: the filter's gates on vdd
       couple the supply into nb
     - serious
     - no device with its gate on vdd touches nb; the filter was dropped
     - ``supply_rejection_project`` and ``supply_step`` at every corner
   * - X3
     - a peak of 2.005 at fs, 1.62 V, 125 C in a mismatch sample, where the pull-down's copy is
       0.24 uA and first still falls 0.36 V at release
     - serious
     - the replica carries a copy of the sink's own current, so first sits at MP2's operating
       level
     - ``startup_peak`` at the crossings in ``make crossings``
   * - X4
     - the candidate's peaks were quoted at 20 ns; at 2 ns they are up to 2% higher
     - minor
     - the 1 ns step of W2
     - ``measure.check_resolution``
   * - X5
     - held starts settle slowly when hot (0.043% from the ramp's value at ss, 1.62 V, 125 C),
       with the replica node floating
     - minor
     - the replica node carries the sink's copy in operation
     - ``held.offset_pct`` at every corner

Review of the replica tie
-------------------------

Before it entered the design, the replica tie (commit 23c2190, with the merge fae1c3f) went to a
second fresh reviewer with the specification and the architecture. It ran the transient, held,
dead-zone and dip benches at the four corners and the ten crossings, six mismatch samples at
ss_cold and fs at 125 C, and the loop, OTA block, supply rejection, step, line, drift and
compliance benches at up to fourteen corners. The earlier candidate's faults X1 to X3 were absent
in every case it ran.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 28

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - Y1
     - ff, 1.98 V, -40 C, res high: the ramp peaks at 2.27 times the settled output (2.27 at
       0.5 ns too), because the replica pulls first down with nb while MP2 is still below its
       threshold and the sink's cascode bias lags
     - serious
     - none yet; the crossing is listed as missed
     - the transient bench at that crossing; listed in ``signoff/pending``
   * - Y2
     - supply current at tt 45.7 uA against 37.4 uA: the replica's sink copy carries 7.4 to
       7.7 uA for good, so the 5 uA of the curvature correction would take the IP to 50.7 uA,
       over the 50 uA budget and inside the 60 uA limit
     - minor
     - not mended; a replica at a quarter of the current density was proposed and not tried
     - ``supply_current`` at tt
   * - Y3
     - the OTA block bench's saturation list left out MSKC, whose gate moved to vck (at least
       426 mV of margin, so nothing failed)
     - minor
     - MSKC added to the list
     - ``ota_saturation``
   * - Y4
     - the note beside MPK gave about 1.1 uA; it carries 0.38 to 0.53 uA
     - minor
     - note corrected
     - none

Found sound by the reviewer: ramp peaks 1.004 to 1.764 at thirteen corners, dead-zone peaks 1.10
to 1.65 at fourteen, peaks after a dip 1.006 to 1.62, held starts within 0.004% of the ramp, no
stuck or latched start in 18 samples, the tie open in operation with under 0.08 pA through its
switches, phase margin 58.0 to 67.0 degrees, supply rejection 44.0 to 48.9 dB and the step 0.041
to 0.074% over the corners and crossings, and every DC operating point within 0.0002% of its
settled transient (compliance at fs, 1.62 V, -40 C reads 0.089%).

After this review, the signoff run of commit 9e45760 found two mismatch samples at ss_cold,
-40 C whose dead-zone starts had not settled at 25 us, because the tie held until pdg had faded
far. The tie's level shifter on pdg was made weaker (two nfet 0.42/4 in series), see
doc/failures.md. That change was not reviewed again. Its runs are the sign-off run named in the
README and 34 mismatch samples of the transient and dead-zone benches at ss_cold.

Review of the curvature correction
----------------------------------

P3 and P4 from the plan review set the correction's form. We sized it in scratch fits of the
core's I(T) before drawing: with R2 at 42 units a T^2 / (R VBE) term left 9.6 ppm/C at tt, and the
first circuit's own I_curv(T) left 12.8 ppm/C. That first circuit (a PMOS follower forcing the
core's va over Rd, an lvt PMOS weak-inversion squarer with 10/1 units, and a PMOS limiter in the
squarer's loop) went to one fresh reviewer with the specification and the plan, before the design.
The reviewer simulated scratch copies of the netlists at tt, ss, ff, fs and sf with ngspice and
reported C1 to C8. The design that followed is the one in ``xschem/vieref_curv.sch``: an NMOS
amplifier driving a source follower into Rd, a PMOS diode and cascoded copies for the divisor, an
nfet_01v8 squarer cascoded on n2, a divisor of 80 of the core's own resistor units, and a limit in
the sources of the output mirror. It was not reviewed again.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 28

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - P3
     - a flat divisor makes the correction follow T^2 / R^2: 28% of the output and R2/R1 near
       2.6 would starve Q1 and break the start-up margin
     - serious
     - the divisor is a VBE/R current, va over Rd; R2a and R2b re-centred to 40 units
       (R2/R1 = 10) and every unit stretched to 27.4 um for 10 uA at tt
     - ``drift_project`` at every corner and supply; ``startup_margin``; ``model`` error_pct
   * - P4
     - I_IN^2 / I_O has no bound while the divisor is off, so an output-based start figure no
       longer proves that the core started
     - serious
     - I_IN is four core units in series on pg less the VBE/R copy, so it is zero while the core
       is; 8 divisor copies in each source of the output mirror hold I_curv under 2 I_D and at
       zero while the follower is off; the held and dead-zone benches take four core units on pg
       as the core's own current and judge its start with the outputs'
     - ``startup_held``, ``startup_deadzone`` and their mismatch rows (the later of the outputs'
       and the core's 90% times); ``tests/test_transient.py``
   * - C1
     - the correction's share of the output moved from 2.7% (ss, 1.62 V) to 5.1% (ff, 1.98 V) at
       20 C; with the tt scale the drift read 289 ppm/C at ff and 955 at fs, 1.62 V
     - serious
     - the lvt PMOS squarer replaced by nfet_01v8 units in weak inversion (C2), cascodes on its
       follower and output (C3), and Rd made of the core's own 1.41 um units: a 0.35 um Rd had
       moved the divisor 3% against the output between ss and ff
     - ``drift_project`` at tt, ss_cold, ff_hot and ff_cold at 1.62, 1.8 and 1.98 V;
       ``make crossings``
   * - C2
     - at fs, 1.62 V, 125 C the lvt diodes sat at a VSG of 28 mV, so with I_IN forced to zero the
       squarer still gave 1.78 uA (16% of the output); in the dead zone 1.87 uA of a 3.82 uA
       output came from it
     - serious
     - nfet_01v8 12/8 units: 0.32 to 0.54 V of VGS at 0.3 uA over the corners, every unit in
       weak inversion with its own p-well and source-tied body
     - ``startup_deadzone`` with the core's current; ``curv`` block bench of the model
   * - C3
     - line sensitivity 3.19 %/V at tt and 6.34 %/V at fs, 125 C: MQC and MQD (L = 1 um) saw a
       VSD that followed vdd, and I_curv moved 72 %/V
     - serious
     - L = 8 um units, and MQC and MQD cascoded from n2 (an lvt 24/4 on its own p-well for MQC,
       an nfet 12/4 for MQD); the squarer's gain then moved 0.26% from 1.62 to 1.98 V
     - ``line_sensitivity``, ``supply_rejection_project`` and ``supply_step`` at every corner
   * - C4
     - the follower loop had 10 to 27 degrees of margin and rang at 0.65 MHz after a 20 nA step
     - serious
     - an NMOS pair (16/8, cascoded from n2) driving MNR, a source follower into Rd, with 3.9 pF
       on its output and a 2.5 uA tail: 62.3 degrees at ff_cold and 65.7 at tt in scratch runs. A Miller capacitor across a PMOS driver had first given 62 to 68 degrees,
       but it carried supply ripple into vr (doc/failures.md)
     - new bench ``curv_loop`` (Tian probe between vr and the sense pin ``vrs``), row
       ``curv_phase_margin`` at every corner
   * - C5
     - sf, 1.62 V, -40 C: the follower's first stage had 19 mV across MA1, loop gain 26 dB and
       vr 22 mV off va
     - minor
     - an NMOS pair under an lvt PMOS load (4/16), driving a source follower on its own
       p-well, so the amplifier's output no longer has to reach a PMOS gate near vdd
     - ``drift_project``; ``make crossings``
   * - C6
     - the forward temperature sweep landed on false solutions of 1.2 to 4.5 uA at five of six
       corners, which a transient from the same solution left within 5 us
     - minor
     - every DC bench now finds its first operating point, and the drift bench every
       temperature's, by a 20 us supply ramp (ngspice's optran), with a finer step if the first
       stalls; the settled-transient check stays
     - drift, line, compliance, psrr, loop and ``curv_loop`` benches with ``operating_match``
   * - C7
     - stretching every unit by 1.2 moved the tt drift from 13.7 to 17.1 ppm/C, and to 34.8 with
       Rd left short
     - minor
     - Rd made of the same units as R2 and re-fitted after the stretch (R2 at 40 units)
     - ``drift_project`` at tt
   * - C8
     - I_curv sigma/mean 16 to 28% over 40 samples, because I_IN is a difference of 0.58 and
       0.31 uA on 2/4 mirrors; drift over samples at tt had a mean of 44.7 and a worst of
       100 ppm/C (the core alone: 84 and 123)
     - minor
     - the subtraction and divisor mirrors at 4/16 in strong inversion, the copies at 4/16, the
       squarer in 12/8 units
     - ``drift_mismatch`` (40 samples at ss_cold, 1.62 V, worst printed); ``make mc SEED=1``

Found sound by the reviewer, on the first circuit: the follower's recovery from o2 held at
either rail, the ramp start at five corners with peaks no worse than without the cell, the core
loop with the new load on va (58.9 degrees at tt), the nbo change (the OTA's offset, the core
loop's margin and the rejection unchanged within 1 degree and 1.1 dB), the supply current at tt
(49.6 uA), and output sigma of 2.96% at ss, 1.62 V, -40 C with 40 of 40 samples inside +/-8%.
The reviewer did not check the extracted core, start-up over mismatch, restart after a dip,
noise or the trim.

After this review, `signoff sim` runs of the curv design over 40 mismatch samples found the ramp's
output still moving at 20 us at ss, 125 C (the squarer's node x came back only at I_div) and at
ss, -40 C (the start-up's slow release), and the dead-zone starts at ff holding the correction off
(the pair's cascodes on n2); doc/failures.md has each with its cause. Commit 983fc46 changed the
squarer units from 12/8 to 6/4 (the C2 and C3 fixes above name the old size), the follower's pair
from 16/8 to 8/4 and its load from 4/16 to 2/8 with 1.8 pF in place of 3.9 pF (C4, C5), the pair's
cascodes from n2 to vcn, a bias on pg of its own, the start-up's release and hold-up, and the
OTA's zero resistor. It added the bench ``curvstart``, which starts the correction from both of
its starved states (the follower's output at vss and at vdd) with the core running, and its rows
``startup_curv`` at every corner and ``startup_curv_mismatch`` in 40 samples. These changes were
not reviewed again.
