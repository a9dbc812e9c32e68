=====================================
miller_opamp after extraction
=====================================

1. Design
=========

miller_opamp is the two-stage Miller amplifier of launchsize with the
series nulling form (M8, and M13 with a res_high_po_0p35 in series), sized
by ``launchsize size designs/opamp.toml`` with the extracted wiring of its
own layout in the loop model (designs/miller_opamp_wiring.toml), drawn by
``make layout`` and extracted with R and C by the sign-off command. The
sizes below are those of the sizing record on commit 6d82856, at an input
common mode of 0.82 V chosen by the engine.

.. list-table:: Devices of the signed-off amplifier
   :header-rows: 1

   * - Device
     - W / L (um)
     - Fingers
     - Current at tt (uA)
   * - M1, M2
     - 44 / 1
     - 4
     - 28.7
   * - M3, M4
     - 136 / 2
     - 4
     - 28.7
   * - M5
     - 48 / 2
     - 6
     - 57.4
   * - M6
     - 576 / 1.5
     - 24
     - 164.0
   * - M7
     - 128 / 2
     - 16
     - 164.0
   * - M8
     - 30 / 0.35
     - 2
     - none
   * - M9, M12
     - 8 / 2
     - 1
     - 9.3, 10
   * - M10
     - 6 / 0.35
     - 1
     - 9.3
   * - M11
     - 36 / 1.5
     - 1
     - 9.3
   * - M13
     - 29 / 0.5
     - 2
     - none, with 0.35 x 0.55 um of poly in series
   * - Cc
     - 43 x 43 MIM
     - 4 plates of 21.5 x 21.5
     - 3.75 pF nominal

2. Specification
================

Every binding row is met after extraction at the six locked corners. The
extracted figures are those of ``signoff run signoff/opamp.toml`` on commit
6d82856 (build/signoff/opamp/spec/values.csv), and the schematic figures
those of ``signoff sim signoff/opamp.toml BENCH --schematic`` for each bench
on the same commit. The loop figures are given first.

.. list-table:: Loop in the unity follower, schematic against extracted
   :header-rows: 1

   * - Corner
     - Gain, sch. (dB)
     - Gain, ext. (dB)
     - UGF, sch. (MHz)
     - UGF, ext. (MHz)
     - PM, sch. (deg)
     - PM, ext. (deg)
   * - tt
     - 68.49
     - 68.45
     - 26.20
     - 25.05
     - 72.79
     - 69.59
   * - ss_hot
     - 67.95
     - 67.91
     - 21.65
     - 20.80
     - 78.44
     - 74.92
   * - ff_cold
     - 68.57
     - 68.54
     - 32.33
     - 30.83
     - 67.37
     - 64.10
   * - tt_cold
     - 66.34
     - 66.27
     - 35.22
     - 34.87
     - 74.08
     - 67.87
   * - tt_hot
     - 64.56
     - 64.48
     - 24.15
     - 22.81
     - 64.96
     - 62.01
   * - ss_room
     - 68.23
     - 68.19
     - 25.40
     - 24.59
     - 74.77
     - 71.94
   * - limit
     - at least 60
     -
     - at least 20
     -
     - at least 60
     -

The other binding rows and the stretch rows are given below at the same
corners, schematic figure first.

.. list-table:: Noise, supply current, rejection and slew, schematic / extracted
   :header-rows: 1

   * - Corner
     - Noise at 100 kHz (nV/rtHz)
     - IDD (uA)
     - CMRR (dB)
     - PSRR (dB)
     - Slew (V/us)
   * - tt
     - 12.00 / 12.22
     - 240.8 / 240.9
     - 70.7 / 70.2
     - 74.2 / 74.5
     - 12.4 / 11.6
   * - ss_hot
     - 15.60 / 15.84
     - 241.9 / 241.2
     - 69.8 / 69.4
     - 72.5 / 72.7
     - 10.6 / 10.1
   * - ff_cold
     - 9.63 / 9.82
     - 239.7 / 240.8
     - 71.2 / 70.7
     - 74.7 / 75.1
     - 14.2 / 13.2
   * - tt_cold
     - 9.69 / 9.90
     - 234.3 / 234.3
     - 68.3 / 67.4
     - 72.9 / 74.1
     - 12.5 / 12.0
   * - tt_hot
     - 15.47 / 15.69
     - 242.0 / 242.0
     - 70.2 / 69.8
     - 67.7 / 67.7
     - 12.8 / 12.0
   * - ss_room
     - 12.08 / 12.31
     - 238.1 / 237.2
     - 69.0 / 68.5
     - 74.3 / 74.9
     - 12.3 / 11.5
   * - limit
     - at most 25
     - at most 250
     - at least 70 (stretch)
     - measured only
     - at least 10 (stretch)

The CMRR misses its stretch row of 70 dB at four corners after extraction
(67.4 dB at tt_cold the least) and at three on the schematic. It was met on
the first layout (73.2 dB the least, commit ac25d77), whose pair and
mirror were sized differently and whose VCM was 0.83 V. The stretch rows
gate nothing.

3. Offset
=========

The offset sigma over 40 mismatch samples at tt (the sign-off's seeds 1 to
40) is 1.44 mV on the extracted netlist and 1.36 mV on the schematic,
against the row's 2 mV, from the same two runs as section 2.

4. Crossing rows and the operating range
========================================

The project's three crossing rows are met after extraction in the same
sign-off run.

.. list-table:: Crossing rows of signoff/opamp.toml, schematic / extracted
   :header-rows: 1

   * - Row
     - Point
     - Figure
   * - phase_margin_slow_cold
     - ss, -40 C, 1.14 V / 1.2 V / 1.26 V
     - 78.91 / 75.19, 78.55 / 74.26, 78.51 / 74.09 deg
   * - phase_margin_fast_hot
     - ff, 125 C, low R and C, 1.14 V / 1.26 V
     - 64.48 / 62.04, 63.89 / 61.36 deg
   * - dc_gain_fast_hot
     - ff, 125 C, 1.14 V
     - 62.33 / 62.21 dB

The follower loop was also run at the 55 points of doc/crossings on the
extracted netlist (``VCM=0.82 NETLIST=build/extracted/miller_opamp.spice
JOBS=3 doc/crossings/run.sh grid``, summarised by ``python -m
launchsize.studies.extracted grid``). Its table is
doc/crossings/extracted_grid.txt, whose header names the commit of its
run. Over the 55 points the least gain is 62.21 dB (ff, 125 C, 1.14 V, low
R and C), the least UGF 20.05 MHz (ff, 125 C, 1.14 V, nominal R and C) and
the greatest supply current 243.0 uA. The phase margin misses 60 deg at two
points, fast silicon at 27 C with nominal R and C: 59.94 deg at 1.2 V and
59.17 deg at 1.26 V.

5. The passives crossing at fast and room temperature
=====================================================

The two misses of section 4 lie at the passives crossing of the plan (ff
with nominal R and C), between the ff points with low R and C, where the
margin is 61.4 deg or more, and ff_room_high with high R and C (63.7 deg).
The engine's loop model reads the same figure there (59.19 deg at ff,
27 C, 1.26 V against 59.17 deg extracted). The margin is least there
because Rz gm6 is at its greatest (4.86, against 4.05 to 4.19 at the ff
points with low R and C, whose poly is lower) while Cc is nominal and the
UGF is 31 MHz. Lowering Rz or raising Cc there lowers the UGF at ss_hot,
which has 4% over its row.

Three attempts to hold the point were made with ``launchsize size`` on a
copy of commit 6d82856, with a crossing ff_room_126 (ff, 27 C, 1.26 V,
nominal R and C) added to the design file. The figures are the engine's
predictions.

.. list-table:: Attempts at the passives crossing
   :header-rows: 1

   * - Attempt
     - Change of the design file
     - ff_room_126
     - UGF at ss_hot
   * - 1
     - ff_room_126 held by the joint search (pm_points) at 61 deg
     - 64.2 deg
     - 18.98 MHz
   * - 2
     - ff_room_126 held by the search of the nulling devices instead
     - 58.96 deg
     - 21.3 MHz
   * - 3
     - as attempt 1, with the margins cut to 60.5 deg and 3% of UGF
     - 62.9 deg
     - 19.5 MHz

Each attempt either misses the UGF row at ss_hot or leaves the point under
60 deg, so the design keeps the point as a listed miss with its figures
(signoff/pending, unbuilt:opamp:crossings). No row of the project runs ff
with nominal passives.

6. Area and wiring
==================

The bounding box of the layout is 21981 um2 (sign-off run of section 2),
over the stretch row of 20000 um2, which the first layout met with
18305 um2 (commit ac25d77). The supply and output straps of README section
8.2 and the larger devices of this sizing (M6 576 um against 504 um, M3
and M4 136 um against 128 um, Cc 43 um against 40 um) take the difference.
The extracted wiring of the loop's nodes, which the engine stamps into its
model, is designs/miller_opamp_wiring.toml. ``make wiring`` on commit
6d82856 reads 97.2 fF to ground and 194.7 fF in all on VA, 47.8 fF and
237.5 fF on VZ, and 256.9 fF and 498.7 fF on OUT.

7. Figure of merit
==================

The figure of merit UGF CL / IDD, with CL = 2 pF and the extracted UGF and
supply current of section 2, is 208 MHz pF/mA at tt and 173 MHz pF/mA at
ss_hot, the least of the six corners.

8. Predicted against extracted
==============================

``make extracted`` compares the engine's predictions (build/design/
predicted.csv) with the sign-off's figures. On the run of section 2 every
ratio lies within 0.975 (noise at ff_cold) and 1.038 (UGF at ss_room),
against the gate of 0.5 to 2. The engine reads the phase margin 0.6 to
1.2 deg low and the UGF 1.6% to 3.8% high. On the first layout (commit
e1ade21), whose sizing saw no wiring, junction or terminal resistance, the
UGF ratio reached 1.148 and the phase margin was read 3.7 to 5.7 deg high.

9. Not run
==========

The Monte Carlo was run at tt only, as the row asks. The crossings of
section 4 were run with nominal device mismatch. The fault runs of the
sign-off are listed in signoff/pending where a fault is not caught.
