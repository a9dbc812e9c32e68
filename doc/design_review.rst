============================
launchsize design review
============================

1. Findings
===========

The findings below are those of "Design review of the launchsize plan"
(section 2), made before any layout existed. Each is kept with its failing
case, the fix taken and the test or run that covers it. Where that test or
run does not exist yet, the row says so, and the part is listed in
signoff/pending. The figures of this section are that review's, from its
own schematic runs, and none of them was rerun for this table.

.. list-table:: Findings of the first review
   :header-rows: 1
   :widths: 4 9 26 26 35

   * - No.
     - Severity
     - Failing case
     - Fix
     - Test or run
   * - 1
     - serious
     - The first cut misses 60 dB of gain at every corner (57.4 to 59.4 dB)
       and leaves the UGF at ss_hot with high MIM capacitance 1% above its
       limit.
     - The second prototype (tail 60 uA, Cc 2.2 pF, M1 and M2 48/2, M3 and
       M4 60/2, M6 216/0.75) is the starting point. The engine is to hold
       UGF 5% above its limit, gain 61 dB, phase margin 63 deg, noise
       22 nV/rtHz and a predicted offset sigma of 1.7 mV at schematic level.
     - The engine (launchsize/sizing.py) holds these margins at the six
       locked corners in its model, and the benches of every row measure
       the engine's schematic there (README section 6): gain 61.6 to
       67.1 dB, UGF 23.8 to 52.8 MHz, PM 63.3 to 77.5 deg, noise 11.0 to
       18.1 nV/rtHz, offset sigma 1.32 mV at tt. After extraction: not run,
       no layout of the amplifier yet (opamp:spec:* pending). The laid-out
       pair and mirror take the engine's sizes from its record.
   * - 2
     - serious
     - The offset sigma of the first cut is 2.16 mV from the kit's mismatch
       constants and 1.93 to 2.35 mV over 40 samples, against 2 mV.
     - The offset is predicted from A/sqrt(WL) for the pair and the mirror,
       with a target of 1.7 mV. The first laid-out pair takes the new sizes.
     - The engine predicts 1.30 to 1.34 mV, and the offset bench gives a
       sigma of 1.32 mV over 40 samples at tt on the schematic
       (``signoff sim signoff/opamp.toml offset --schematic``). The
       prediction is held against a hand calculation from the kit
       constants in tests/test_sizing.py. The input_pair layout, now at
       32/1.5 in four fingers, passes DRC and LVS. ``make verify`` holds
       the prediction within 25% of its own 40-sample run at tt (seeds
       1001 to 1040, 1.36 mV against 1.31 mV predicted).
   * - 3
     - serious
     - 25 minutes of sign-off on 8 cores is about 75 minutes on the 2 cores
       that CI is guaranteed, so CI would pass 60 minutes.
     - The budget is set on 2 cores at 45 minutes, and .ci/run times every
       step against it and prints the table. Each fault's build remakes only
       the step its patch touches.
     - ``taskset -c 0,1 bash .ci/run`` on a clean clone with an empty HOME.
       The step times of the first landing are in section 3.
   * - 4
     - serious
     - Halving M6 raises the phase margin (68 to 81 deg at tt) instead of
       failing it, because Rz tracks 1/gm6 and M11 holds VB while VA falls.
       Inverting CL/Cc in the square-law gm6 condition leaves gm6 unchanged
       on the paper's numbers.
     - The literal entries stay as listed misses. The same patch is caught
       by the tracking check (VB - VA at most 50 mV), a halved second stage
       is planted as well, and the square-law test asserts 2212 uS for
       2.2 gm1 CL/Cc on its own.
     - The square-law part is covered. tests/test_squarelaw.py asserts
       2.2 gm1 CL/Cc = 2212 uS and 10 gm1 = 5027 uS each on its own, and
       the planted fault inverted_load_ratio is caught by it in the faults
       check of ``signoff run signoff/opamp.toml``. On the engine's design,
       m6_half_width and second_stage_half are planted in the faults check
       against phase_margin/schematic (README section 6). second_stage_half
       is caught. Since M13 was narrowed to 11/0.5, m6_half_width raises
       the phase margin again (69.1 to 83.2 deg) and stays on
       signoff/pending with its figures (opamp:faults:m6_half_width). The
       same patch fails dc_gain/schematic at tt_hot (58.8 dB), planted as
       m6_half_width_gain. inverted_load_ratio_spec is not caught and stays
       on signoff/pending (opamp:faults:inverted_load_ratio_spec). The same
       patch is planted as inverted_load_ratio_engine against the unit test
       of the engine's step 6 in tests/test_sizing.py (the condition at
       tt_hot against a hand calculation from the tables, within 1%), and
       is caught in the faults check. m6_half_width_tracking
       plants the same patch and is caught by ``make tracking``, whose
       check reports VB - VA of 68 to 75 mV at tt, tt_hot and ss_hot
       (tests of the check in tests/test_tracking.py).
   * - 5
     - serious
     - At ff, 125 C and 1.14 V the source-drain voltage of M4 (equal to
       VSG6) is 0.272 V against a saturation voltage of 0.247 V, and the gain
       falls to 43.6 dB.
     - The engine holds VSG6 - VDSsat4 >= 50 mV at that crossing, with tables
       swept there, and takes the cold-side headroom from M10.
     - The engine holds VSG6 - VDSsat4 >= 50 mV at ff, 125 C, 1.14 V with
       low R and C (131 mV predicted for its design at VCM 0.85 V, 171 mV
       at VCM 0.83 V in the engine's run of commit b7c427a); the bound is tested at 49 and 51 mV in
       tests/test_sizing.py. At VCM 0.85 V the loop at that crossing held
       63.3 deg and missed the gain at 58.2 dB in three attempts; the
       fourth, with VCM searched by the engine, holds 61.5 dB and 63.3 deg
       there in the run of doc/crossings/engine_design.rst, section 1, on
       the netlist of commit b7c427a (section 5 there, and the row
       dc_gain_fast_hot).
   * - 6
     - moderate
     - M9 leaves saturation at ff_cold, VB - VA is 22 to 28 mV, and M8 and
       M10 differ in length and so by 45 mV in threshold.
     - M8 and M10 are drawn at the same L. The engine takes VSG8 from the
       simulated operating point and reports the VDS9 margin, the ID10 error,
       VB - VA and Rz gm6 at every corner.
     - M8 and M10 are drawn at 0.35 um in the engine's design. The engine
       reports the VDS9 margin, the ID10 error, VB - VA and Rz gm6 at every
       locked corner and crossing (build/design/predicted.csv). ``make
       tracking`` checks the simulated schematic: at tt, tt_hot and ss_hot
       VB - VA is at most 10.5 mV and VDS9 keeps at least 66.2 mV over its
       saturation voltage (both at tt). ``make verify`` holds the gm of
       every device, the noise and the GBW within 0.5 to 2 of the
       engine's prediction at every locked corner. Their limits are tested
       just past each side in tests/test_tracking.py.
   * - 7
     - serious
     - The locked row opamp:* covers every item, so a met item that
       regresses still gives SIGNOFF OPEN and CI passes.
     - signoff/pending holds one explicit row for each failing item, with no
       wildcard under opamp. The sign-off command rejects a row once its
       item passes.
     - A copy of the project whose input_pair schematic has the gate of M1
       on INP instead of INN gives ``SIGNOFF FAIL`` and exit 1 from
       ``signoff run signoff/opamp.toml`` (section 3).
   * - 8
     - moderate
     - The plan put the lower edge of the input common-mode window at
       0.65 V, where it is 0.71 to 0.74 V. With ss transistors and low
       capacitance the first prototype kept only 1.5 deg of phase margin.
     - The window is corrected. VCM = 0.85 V keeps at least 111 mV on each
       side, and the passives crossing is named as close.
     - The engine holds 100 mV each side of VCM at every locked corner (its
       design keeps at least 118 mV, at ss_room), with bounds tested at 99
       and 101 mV. At the slow-cold crossing the window above VCM is
       74 mV, printed as a crossing miss. The passives crossing (ff, 27 C,
       high R and C) holds 77.4 deg in the follower loop
       (doc/crossings/engine_design.rst).

2. Second review
================

A second review of the plan raised two cases by reading it. Both were run
on the second prototype, entered by hand in doc/crossings, and both hold.
The runs also showed the further cases 2.3 to 2.5. Every figure below comes
from ``RUN_ROOT=<folder> doc/crossings/run.sh all`` (doc/crossings/README.rst,
section 4), with the phase margin from double injection in the follower.
run.sh then held VCM at 0.85 V; it now takes the input common mode from
``VCM``, which must be 0.85 to repeat these runs.

.. list-table:: Cases of the second review and of its runs
   :header-rows: 1
   :widths: 4 9 30 27 30

   * - No.
     - Severity
     - Failing case
     - Fix
     - Test or run
   * - 2.1
     - serious
     - M8 loses conduction on typical silicon at -40 C. VA is 0.524 V
       against an M8 threshold of 0.566 V, VC is 16 mV, M9 is 80 mV into
       triode and ID10 is 2.4 uA. The phase margin is negative, -15 deg at
       1.2 V and -24 deg at 1.14 V. At ff, -40 C and 1.14 V
       the loop holds 67 deg, though M9 is 57 mV into triode.
     - The nulling bias is sized anew by the engine, which must keep M8 on
       at -40 C and 1.14 V for tt, ss and ff. An NMOS triode device with
       its gate on VDD beside M8 is one way, not yet chosen.
     - The engine's design with M13 on VDD holds 68.3 deg at tt, -40 C,
       1.14 V, 63.9 deg on ff and 67.3 deg on ss there, in the follower
       loop of doc/crossings/engine_design.rst, section 3 (55 points, run
       on commit 7f85eb0).
   * - 2.2
     - serious
     - An operating-point bench cannot show instability. With ss
       transistors and low passives the loop keeps 24.6 deg at 27 C and
       57.2 deg at 125 C, while the supply current is 195 uA and 201 uA.
       Over all 31 points the supply current stays within 191 uA to 202 uA,
       including the ones with a negative phase margin.
     - The loop bench is the amplifier's crossing bench, and its gain, UGF
       and phase margin are held to the locked limits at every crossing.
     - The loop bench (benches/loop.sp) holds gain, UGF and phase margin
       at the six locked corners in CI, and the crossing rows
       phase_margin_slow_cold, phase_margin_fast_hot and dc_gain_fast_hot
       of signoff/opamp.toml hold it at the crossings that the kit's
       corners can express. The rest run through doc/crossings/run.sh.
   * - 2.3
     - serious
     - ss transistors at room temperature, inside the operating range: the
       phase margin is 25.1 deg at 27 C with nominal passives, and falls
       below 60 deg below about 39 C. On tt it falls below 60 deg below
       about -11 C. The locked corner ss_hot (125 C) does not show it.
     - As 2.1. The engine predicts ss, 27 C at 1.2 V and 1.14 V (ss_room,
       ss_room_114) and holds the loop there in its nulling search.
     - ss_room holds 72.2 deg and ss, 27 C, 1.14 V 63.5 deg; on tt the
       least phase margin below 27 C is 66.8 deg (0 C, 1.14 V), in the
       runs of doc/crossings/engine_design.rst, section 3.
   * - 2.4
     - moderate
     - M9 is 25 mV under its saturation voltage at tt, 27 C, and ID10 is
       8.1 uA instead of 10 uA.
     - As finding 6.
     - The engine's design keeps M9 66.2 mV over its saturation voltage at
       tt, 27 C in the tracking check (``make tracking``), and its ID10 is
       9.4 uA there in the follower loop of doc/crossings.
   * - 2.5
     - serious
     - At 125 C and 1.14 V the gain is 59.5 dB on ss and 51.8 dB on ff.
     - As finding 5.
     - As finding 5 for the headroom of M4. On the engine's design at VCM
       0.85 V ss held 62.6 dB at 125 C, 1.14 V and ff 58.2 dB, which three
       attempts did not mend. At VCM 0.83 V (attempt 4) ss holds 64.5 dB
       and ff 61.5 dB there in the run of doc/crossings/engine_design.rst,
       section 1, on the netlist of commit b7c427a; the row
       dc_gain_fast_hot holds ff (section 5 there).

The figures of the plan's three corners were rerun in the same way. With
voltage injection alone they agree with the plan's within 0.8% in UGF and
1.6 deg in phase margin. Voltage injection reads 2.4 deg to 4.0 deg more
margin than double injection at those corners, and up to 10 deg more at
the crossings.

3. Runs of the first cells
==========================

Findings 3 and 7 are covered by the two runs below. The timed run was made
on commit c5899ab and the LVS run on commit 5bf422c, before this section
was written. Commit c5899ab draws the same cells as the present tree.
Commit 5bf422c differs only in the bus order of the lower row of
input_pair.

The CI budget was checked with ``HOME= taskset -c 0,1 bash .ci/run`` on a
clean clone, with a copy of the locked files beside it. The step times that
.ci/run printed are given below against the budget on two cores. The
tables, sizing and verify steps did not exist at that commit, and the
sign-off budget was then 1680 s; it is now 1620 s (16 and 11 minutes of
architecture section 10.3), beside 240 s for the tables.

.. list-table:: Step times of .ci/run on two cores
   :header-rows: 1

   * - Step
     - Time (s)
     - Budget (s)
   * - install (pip, tool check)
     - 7
     - 180
   * - views (layout and netlists)
     - 1
     - 120
   * - tests (make test)
     - 7
     - 300
   * - signoff, faults included
     - 11
     - 1680

The whole run took 26 s and ended with ``SIGNOFF OPEN``.

The explicit pending list was checked on a clone in which the gate of M1
in cells/input_pair.spice was moved from INN to INP. ``make layout`` and
``signoff run signoff/opamp.toml`` there gave ``FAIL lvs`` on input_pair
("port INP lacks 1 nfet_01v8_lvt gate"), the last line ``SIGNOFF FAIL``
and exit 1.

4. Review of the nulling network over the operating range
=========================================================

Findings 9 to 13 are those of "Design review of the launchsize plan",
section 5, made on the third prototype with M13 beside M8. The figures in
the "Failing case" column are that review's. The figures in the last
column come from the follower loop runs of the engine's design in
doc/crossings/engine_design.rst (run on 2026-12-25, ngspice first and the
engine's prediction second) and from ``python3 -m pytest tests/test_sizing.py
tests/test_amplifier.py``.

.. list-table:: Findings of the review of the nulling network
   :header-rows: 1
   :widths: 4 9 26 26 35

   * - No.
     - Severity
     - Failing case
     - Fix
     - Test or run
   * - 9
     - serious
     - Second prototype, M8 alone: PM -14.7 deg at tt, -40 C, 1.2 V and
       25.1 deg at ss, 27 C, while the three corners of the plan pass.
     - M13 beside M8; corners tt_cold, tt_hot and ss_room locked. The
       engine (launchsize/sizing.py) holds gain, UGF and phase margin with
       their margins at all six locked corners from its loop model.
     - The spec rows on the schematic meet every binding row at the six
       locked corners: PM 63.3 deg (ff_cold) to 77.5 deg (ss_hot), gain
       61.6 dB (tt_hot) and up, UGF 23.8 MHz (ss_hot) and up (``signoff
       run``, spec/values.csv). Over the 55 points of
       doc/crossings/engine_design.rst, section 3, the phase margin is at
       least 62.4 deg. After extraction: not run, no layout of the
       amplifier yet (unbuilt:opamp:layout).
   * - 10
     - serious
     - Low MIM capacitance with hot silicon: third prototype at tt, 125 C,
       1.14 V gives 58.4 deg with low R and C.
     - tt_hot locked with low R and C; the netlist carries junction areas.
     - On the design at VCM 0.83 V (doc/crossings/engine_design.rst,
       section 2, netlist of commit b7c427a), tt_hot: 64.9 deg in ngspice
       and 64.8 deg predicted, with the junction areas in the netlist
       (65.7 and 65.6 deg at VCM 0.85 V, run on commit 7f85eb0). The fast-hot crossing with low R and C
       holds 63.3 deg at 1.14 V and 62.3 deg at 1.26 V, held in CI by the
       row phase_margin_fast_hot. Its gain at 1.14 V was 58.2 dB at VCM
       0.85 V and is 61.5 dB at VCM 0.83 V (row dc_gain_fast_hot,
       doc/crossings/engine_design.rst, section 5).
   * - 11
     - serious
     - M13 with its gate on VDD does not track gm6 (r13 gm6 from 1.66 to
       14.5 over the range); slow-cold fails at 13/0.35.
     - The engine sizes M8, M10 and M13 from the triode tables against the
       loop at every locked corner, and reports Rz gm6 and M13's share at
       every corner and crossing, with nfet_03v3_nvt offered beside it.
     - The engine evaluates M13 on VDD and on a replica at every locked
       corner and crossing and keeps M13 on VDD, which holds 15 of the 19
       points against none (doc/crossings/engine_design.rst, section 7).
       Its nulling search narrowed M13 to 11/0.5: the slow and cold
       crossing holds 62.7 deg at 1.14 V with low R and C (58.9 deg and
       54.9 deg before), and Rz gm6 runs from 3.14 to 6.98 over 55 points
       (section 3 there, commit 7f85eb0). The nulling study (Nulling
       network tracking, section 3) compares a fixed res_high_po, M8
       alone and both forms of M13. Rz gm6 of each form from the tables
       against a 1 mV drain step in ngspice at a cold and a hot point:
       tests/test_nulling_forms.py (the replica has no hot point with an
       operating point, so its hot case asserts the refusal); the pick
       and the refusals: tests/test_sizing.py.
   * - 12
     - moderate
     - The tracking check at every corner rejects the clean prototype at
       tt_cold and ss_room, where M9 is starved by design.
     - VDS9 margin held at tt, tt_hot and ss_hot only ([bias] of
       designs/opamp.toml), reported at every corner.
     - The engine holds at least 50 mV there (57, 249 and 139 mV
       predicted; 66, 257 and 147 mV in ngspice); bounds at 49 and 51 mV in
       ``test_bound_just_past_each_side``. The tracking check (``make
       tracking``) holds VB - VA and the VDS9 margin at the corners named
       in designs/opamp.toml ([bias] margin9_corners) and Rz gm6 within 10%
       of the engine's figure at every locked corner; tests/test_tracking.py
       covers its limits, its worst-corner picks and its refusals.
       m6_half_width no longer fails phase_margin/schematic (finding 4),
       while m6_half_width_gain fails dc_gain/schematic and
       m6_half_width_tracking fails the tracking check.
   * - 13
     - moderate
     - The plan put the gate area at about 1000 um2; the third prototype's
       W L adds up to 1709 um2.
     - Budget corrected in the plan.
     - The engine's design adds up to 1593 um2 of W L, with 1156 um2 of
       MIM for Cc (build/design/miller_opamp.json). The area row is
       measured after layout (unbuilt:opamp:layout).

5. Review of study 1
====================

Finding 14 is that of "Design review of the launchsize plan", section 6,
worked by hand and on the project's tables with nothing simulated. The
last column gives the run of the study (Square law against the gm/ID
tables, section 3).

.. list-table:: Finding of the review of study 1
   :header-rows: 1
   :widths: 4 9 26 26 35

   * - No.
     - Severity
     - Failing case
     - Fix
     - Test or run
   * - 14
     - serious
     - A study that counts the rows missed by the paper-K' design credits
       the claim for misses that K' does not cause: its gm of M1, M4 and
       M6 is within 0.97 to 1.51 of simulation, it misses the supply row
       because equation 11 asks gm6 = 10 gm1, and its GBW is 2.9 times off
       only where it has no M13 and M8 is off.
     - Study 1 judges each model by its prediction error at the simulated
       bias of the same netlist, for the paper's K', K' fitted at 1 um and
       at 0.35 um, and the tables. M13 is in every design, M8 and M13 are
       judged by their triode conductance, and the misses that the
       procedure predicts are listed apart.
     - ``make study-square-law`` (doc/square_law_study.rst, section 3).
       With M13 in every design, the paper's K' gives gm of M1, M4 and M6
       0.925 to 1.94 times the simulated value, never past the factor of 2,
       and the claim rests on the triode conductance of M8 and M13 (33
       points, section 4 there). The supply-current misses are listed as
       predicted by the procedure. The rule, the worst-ratio pick and the
       report reader are tested in tests/test_square_law_study.py.

6. Review of study 3
====================

Finding 18 is that of "Design review of the launchsize plan", section 6,
estimated by hand with nothing simulated. The last column gives the run of
the study (Loop gain by probe against the broken loop, section 3).

.. list-table:: Finding of the review of study 3
   :header-rows: 1
   :widths: 4 9 26 26 35

   * - No.
     - Severity
     - Failing case
     - Fix
     - Test or run
   * - 18
     - moderate
     - In the unity follower the feedback network is a wire, so a loaded
       open loop equals the broken loop by construction, and a 1 deg gate
       between them passes or fails trivially. The follower's broken loop
       leaves out only the input capacitance of M1 on OUT (about 0.13 pF to
       0.15 pF, about 7% of the load, estimated).
     - The loaded open loop is run and held to 1 deg of the probe in the
       gain-of-4 configuration only. In the follower the broken loop's
       error is reported with the input capacitance that it leaves off
       OUT, measured from the broken loop's admittance and checked against
       the operating point of M1.
     - ``make study-loop-gain`` (doc/loop_gain_study.rst, sections 3 and
       4). In gain4 at tt the loaded open loop agrees with the probe within
       0.02 deg. In the follower the input capacitance is 193 fF to 249 fF
       (9.6% to 12.4% of CL), more than estimated, and the broken loop
       reads 1.67 deg to 2.30 deg too much phase margin. The reader, the
       rule, the pick of the largest error and the capacitance formula are
       tested in tests/test_loop_gain_study.py.

7. Review of the tracking form
==============================

Findings 15 to 17 are those of "Design review of the launchsize plan",
section 6, read from the project's tables with nothing simulated. The last
column gives the runs of the attempts (Nulling network tracking, section
5), made by ``python3 -m launchsize.studies.nulling_attempts``.

.. list-table:: Findings of the review of the tracking form
   :header-rows: 1
   :widths: 4 9 26 26 35

   * - No.
     - Severity
     - Failing case
     - Fix
     - Test or run
   * - 15
     - moderate
     - M13 in an isolated p-well with its body on VZ reaches a spread of
       Rz gm6 of 1.49 at best, read from the tables at the 19 points,
       against 1.54 for the resistor. The deep n-well costs 3 um of width
       and 4.5 um of spacing to the VZ and VB wells.
     - Recorded as the first attempt, judged on the tables and simulated
       because the tables showed a gain over the vdd form.
     - Attempt 1: on the tables 1.468 at best (M13 6/0.75 on VZ) with
       61.8 deg, in ngspice 1.431 with 61.9 deg. Dropped, since it stays
       above 1.3 and needs a deep n-well.
   * - 16
     - moderate
     - Keeping M9 saturated on cold silicon needs M10 about 300 um wide and
       M8 about 1300 um, about 1.07 pF of gate on VA against 1.59 pF of M6.
     - Recorded as the second attempt with the margin goal at 1.2 V,
       judged with M8's capacitance in the engine's loop model.
     - Attempt 2: M10 196 um wide keeps 50 mV over M9's saturation voltage
       at tt, -40 C, 1.2 V. The tables do not reach M10 at the five hot
       points, and over the other 14 the spread is 1.645 at best, with the
       phase margin down to 54.8 deg. Dropped without simulation.
   * - 17
     - moderate
     - The poly's tc1 of +0.514e-3/K makes it a floor for Rz, not an
       offset of the channel. A wider M13 with about 1.46 kOhm of poly in
       series reads 1.24 on the tables, with a narrow optimum.
     - The series form: M13 on VDD with a res_high_po_0p35 in series,
       searched by the engine (launchsize/sizing.py, series_search) over
       the R corners with the poly's resistance from its own swept table.
     - Attempt 3: M8 29/0.35, M13 24/0.5 and 0.35 um by 0.6 um of poly
       (1.56 kOhm at tt) give 1.226 on the tables and 1.233 in ngspice
       (3.96 at ss_room_low to 4.89 at tt_cold) with at least 62.2 deg.
       Kept. Its tests are tests/test_series_form.py and
       tests/test_resistors.py.

8. Closure after extraction
===========================

The first whole layout (commit e1ade21) missed the UGF at ss_hot and the
phase margin at ff_cold and at the fast-hot crossing after extraction,
while the engine's loop model, with the extracted wiring capacitance
stamped into it, still read 3.2 deg to 3.5 deg more phase margin and 5% to
6% more UGF than the extracted netlist. The findings below come from the
runs that traced that gap. Each named net or terminal was taken out of a
copy of the extracted netlist of its commit (its resistors set to 1 mOhm,
or its capacitors removed) and the loop bench of benches/loop.sp run on it
in ngspice with the sign-off's own decks. Those copies and the scripts that
made them are not in the repository.

.. list-table:: Findings of the closure after extraction
   :header-rows: 1
   :widths: 4 9 26 26 35

   * - No.
     - Severity
     - Failing case
     - Fix
     - Test or run
   * - 25
     - serious
     - The loop model left out the junctions as drawn (every finger has
       its own drain and source, while the tables swept a finger without
       diffusion and the schematic shared it), Cc as four plates (each
       grows by the kit's edge), and the wiring to every net outside the
       loop's nodes. On e1ade21 the junctions as drawn took 1.3 deg at tt
       from the schematic and the four plates added 0.4 deg.
     - Tables of format 3 sweep a finger with 0.29 um of diffusion on each
       side, the schematic carries the same junctions and plates, and the
       wiring summary counts every other net as AC ground.
     - tests/test_amplifier.py holds the table's capacitance matrix of a
       finger with its junctions against ngspice within 5%, and
       tests/test_wiring_model.py the summary's sums by hand.
   * - 26
     - serious
     - Each net reached its cells through one 0.5 um stub with one via 2,
       so 39 ohm of routing lay between VDD and the sources of M6 and 43
       ohm between VDD and M3 and M4 (e1ade21). Shorting the resistors of
       VDD alone raised the UGF at ss_hot from 19.49 to 20.59 MHz and the
       phase margin at ff_cold from 59.96 to 61.24 deg.
     - VDD and VSS bands over the rings, straps with via arrays, OUT on
       metal 3 to Cc's bottom plates and a wide spine (README 8.2).
     - ``make wiring`` prints the resistance from each port to each device
       group: 2.0 ohm of routing to M6's sources and 8.8 ohm to M3 and M4
       on commit eb37af8; shorting every routing resistor of VDD, OUT and
       VSS there moves the loop by 0.04 deg.
   * - 27
     - serious
     - Magic's resistance extraction puts about 200 ohm on the source and
       drain of every PMOS finger whose contact column holds an even count
       of cuts (90 ohm on NMOS), because it leads the current along the
       column from the middle of the gate edge. On commit 57a0af8 the
       fingers of M8 carried 422 ohm each in series with Rz, and shorting
       the terminals of M8 and M13 alone moved the fast-hot crossing from
       59.5 to 61.5 deg and the UGF at ss_hot from 23.3 to 21.0 MHz.
     - Every finger is drawn with an odd count of cuts, one at the middle
       of the gate edge (README 8.4). The summary carries the drain and
       source resistance of one finger of M8 and M13 and of the poly's
       heads, and the loop model puts them in series with each branch.
     - ``make study-terminal`` extracts single fingers of both counts
       (19 to 24 ohm on PMOS with an odd count); tests/test_layout.py
       holds the count of cuts by hand on either side of a cut, and
       tests/test_wiring_model.py the branch resistance by hand.
   * - 28
     - moderate
     - The joint search holds its targets with the wiring of an earlier
       layout, and moves between neighbouring designs for changes of a few
       fF, so the summary and the design it sized need not agree.
     - The record is predicted again with the wiring of its own layout
       (launchsize.rewire, run by ``make wiring``), and every loop figure
       must stay within 0.2 dB, 2% and 0.5 deg of the record.
     - tests/test_rewire.py holds each bound on both sides; CI runs the
       check on the layout it draws.
   * - 29
     - serious
     - The first design sized with its wiring (commit 6d82856) met every
       row after extraction but read 59.94 deg and 59.17 deg at ff, 27 C,
       1.2 V and 1.26 V with nominal R and C, a point of the 55 that no row
       and no crossing of the engine held. Three attempts on the engine's
       grid of that commit each lost the UGF at ss_hot.
     - The grid of L6 takes 1.25 um, between 1.0 and 1.5 um, and the joint
       search holds the phase margin at ff_room_126 (ff, 27 C, 1.26 V,
       nominal R and C).
     - doc/post_layout.rst, sections 4 and 5: every one of the 55 points
       meets every limit on commit f8f3cf9 (61.19 deg the least).
   * - 30
     - moderate
     - The engine's series poly could be 0.5 um long, and the kit's
       generator drew that body so that Magic's DRC of miller_opamp refused
       it (P+poly.1a, ``signoff run`` on commit 5e624fe).
     - The poly starts at 0.55 um (launchsize/sizing.py, BOUNDS and the
       starts of the series search).
     - ``signoff run signoff/opamp.toml`` on commit f8f3cf9: DRC clean with
       0.55 um of poly.
   * - 31
     - moderate
     - No document said that the loop rows hold only with INP driven from a
       source of low impedance.
     - doc/post_layout.rst, section 2, and README 6 state the source and
       the condition.
     - None, a change to the documents.
