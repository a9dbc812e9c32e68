=====================================
miller_opamp after extraction
=====================================

1. Design
=========

miller_opamp is the two-stage Miller amplifier of launchsize with the
series nulling form (M8, and M13 with a res_high_po_0p35 in series), sized
by ``launchsize size designs/opamp.toml`` with the extracted wiring of its
predecessor's layout in the loop model (designs/miller_opamp_wiring.toml),
drawn by ``make layout`` and extracted with R and C by the sign-off
command. The sizes below are those of the sizing record on commit f8f3cf9,
at an input common mode of 0.82 V chosen by the engine.

.. list-table:: Devices of the signed-off amplifier
   :header-rows: 1

   * - Device
     - W / L (um)
     - Fingers
     - Current at tt (uA)
   * - M1, M2
     - 40 / 1
     - 4
     - 28.7
   * - M3, M4
     - 152 / 2
     - 4
     - 28.7
   * - M5
     - 48 / 2
     - 6
     - 57.4
   * - M6
     - 432 / 1.25
     - 18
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
     - 27 / 1.25
     - 1
     - 9.3
   * - M13
     - 27 / 0.5
     - 2
     - none, with 0.35 x 0.55 um of poly in series
   * - Cc
     - 38 x 38 MIM
     - 2 plates of 28.88 x 25
     - 2.92 pF nominal

2. Specification
================

Every binding row is met after extraction at the six locked corners. The
extracted figures are those of ``signoff run signoff/opamp.toml`` on commit
f8f3cf9 (build/signoff/opamp/spec/values.csv), and the schematic figures
those of ``signoff sim signoff/opamp.toml BENCH --schematic`` for each bench
on commit ff91388, which holds the same design. INP is driven from an
ideal voltage source at VCM. The loop rows hold for a source of low
impedance, and a resistance of several kilohms in series with INP takes
the phase margin below 60 deg at ff_cold. The loop figures are given
first.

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
     - 67.20
     - 67.16
     - 28.67
     - 27.32
     - 71.41
     - 68.86
   * - ss_hot
     - 66.58
     - 66.54
     - 23.16
     - 22.17
     - 77.11
     - 74.45
   * - ff_cold
     - 67.42
     - 67.38
     - 36.09
     - 34.32
     - 66.77
     - 64.02
   * - tt_cold
     - 65.01
     - 64.95
     - 38.06
     - 37.43
     - 74.89
     - 70.48
   * - tt_hot
     - 63.19
     - 63.11
     - 26.30
     - 24.87
     - 65.48
     - 63.02
   * - ss_room
     - 66.89
     - 66.85
     - 28.46
     - 27.36
     - 72.64
     - 70.45
   * - limit
     - at least 60
     - 
     - at least 20
     - 
     - at least 60
     - 

Extraction costs 0.04 dB to 0.08 dB of gain, 1.7% to 5.4% of UGF and
2.2 deg to 4.4 deg of phase margin. The other binding rows and the stretch
rows are given below at the same corners, schematic figure first.

.. list-table:: Noise, supply current, rejection and slew, schematic / extracted
   :header-rows: 1

   * - Corner
     - Noise at 100 kHz (nV/rtHz)
     - IDD (uA)
     - CMRR (dB)
     - PSRR (dB)
     - Slew (V/us)
   * - tt
     - 12.27 / 12.49
     - 240.8 / 240.8
     - 78.7 / 77.7
     - 66.8 / 66.9
     - 15.2 / 14.2
   * - ss_hot
     - 15.94 / 16.19
     - 241.8 / 241.1
     - 79.1 / 78.0
     - 65.2 / 65.2
     - 13.0 / 12.4
   * - ff_cold
     - 9.84 / 10.04
     - 239.6 / 240.7
     - 75.7 / 74.9
     - 68.9 / 69.0
     - 17.4 / 16.2
   * - tt_cold
     - 9.91 / 10.13
     - 234.2 / 234.2
     - 78.4 / 80.7
     - 61.1 / 61.2
     - 16.1 / 15.2
   * - tt_hot
     - 15.81 / 16.04
     - 241.9 / 241.9
     - 80.5 / 79.3
     - 62.4 / 62.4
     - 15.4 / 14.4
   * - ss_room
     - 12.35 / 12.59
     - 237.9 / 237.0
     - 96.4 / 89.2
     - 63.8 / 63.9
     - 15.3 / 14.3
   * - limit
     - at most 25
     - at most 250
     - at least 70 (stretch)
     - measured only
     - at least 10 (stretch)

3. Offset
=========

The offset sigma over 40 mismatch samples at tt (the sign-off's seeds 1 to
40) is 0.92 mV on the extracted netlist and 1.42 mV on the schematic,
against the row's 2 mV, from the same two runs as section 2. The engine
predicts 1.35 mV from the kit's threshold mismatch. The extracted netlist
holds each finger as its own instance, so its samples draw the mismatch
finger by finger; why its sigma reads a third lower than the schematic's
was not looked into.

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
     - 76.56 / 73.97, 76.57 / 73.65, 76.62 / 73.59 deg
   * - phase_margin_fast_hot
     - ff, 125 C, low R and C, 1.14 V / 1.26 V
     - 63.96 / 61.90, 63.32 / 61.19 deg
   * - dc_gain_fast_hot
     - ff, 125 C, 1.14 V
     - 61.33 / 61.22 dB

The follower loop was also run at the 55 points of doc/crossings on the
extracted netlist of commit f8f3cf9 (``VCM=0.82
NETLIST=build/extracted/miller_opamp.spice JOBS=3 doc/crossings/run.sh
grid``, summarised by ``python -m launchsize.studies.extracted grid``). Its
table is doc/crossings/extracted_grid.txt. Every point meets every limit:
the least gain is 61.22 dB (ff, 125 C, 1.14 V, low R and C), the least UGF
22.17 MHz (ss, 125 C, 1.2 V, high R and C), the least phase margin
61.19 deg (ff, 125 C, 1.26 V, low R and C) and the greatest supply current
242.9 uA.

5. The passives crossing at fast silicon and room temperature
=============================================================

The first design resized with its wiring (commit 6d82856: M6 576/1.5, Cc
43 um) met every row after extraction, but the 55 points of section 4 read
59.94 deg at ff, 27 C, 1.2 V and 59.17 deg at 1.26 V, both with nominal R
and C, a point that no row and no crossing of the engine held. The engine's
loop model read the same figure there (59.19 deg). The margin was least
there because Rz gm6 was at its greatest (4.86, against 4.05 to 4.19 at
the ff points with low R and C, whose poly is lower) while Cc was nominal
and the UGF 31 MHz.

Three attempts were made with ``launchsize size`` on a copy of commit
6d82856, with a crossing ff_room_126 (ff, 27 C, 1.26 V, nominal R and C)
added to the design file. The figures are the engine's predictions.

.. list-table:: Attempts at the passives crossing on the grid of commit 6d82856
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

Each attempt missed the UGF target at ss_hot or left the point under
60 deg. The predictions of single steps from that design (launchsize's
predict on each changed choice, by a script that is not in the
repository) showed why: the coordinate search moves one choice at a time,
and the one that helps, a shorter M6, needs the gain that its grid could
not give. M6 at L = 1.0 um raised the margin at ff_room_126 to 72.2 deg and
the UGF at ss_hot to 24.6 MHz, but the gain at ff, 125 C, 1.14 V fell to
59.6 dB. At L = 1.25 um, between the grid's 1.0 and 1.5 um, the step read
64.2 deg and 23.0 MHz with 61.2 dB. The engine's grid of L6 now holds
1.25 um (the tables interpolate in ln L between their curves, as for every
other off-grid length), the joint search holds ff_room_126, and the design
of section 1 came out of it.

6. Area and wiring
==================

The bounding box of the layout is 18178 um2 (sign-off run of section 2),
which meets the stretch row of 20000 um2. The extracted wiring of the
loop's nodes that the engine stamped into its model is
designs/miller_opamp_wiring.toml, extracted from the layout of the
previous sizing. ``make wiring`` on commit f8f3cf9 reads 81.2 fF to ground
and 165.6 fF in all on VA, 44.1 fF and 191.1 fF on VZ, and 196.3 fF and
382.2 fF on OUT, and the record predicted again with that layout's own
summary moves by 0.19 deg at most (launchsize.rewire).

7. Figure of merit
==================

The figure of merit UGF CL / IDD, with CL = 2 pF and the extracted UGF and
supply current of section 2, is 227 MHz pF/mA at tt and 184 MHz pF/mA at
ss_hot, the least of the six corners.

8. Predicted against extracted
==============================

``make extracted`` compares the engine's predictions (build/design/
predicted.csv) with the sign-off's figures. On the run of section 2 every
ratio lies within 0.976 (noise at ff_cold) and 1.027 (UGF at ss_room),
against the gate of 0.5 to 2. On the first layout (commit e1ade21), whose
sizing saw no wiring, junction or terminal resistance, the UGF ratio
reached 1.148 and the phase margin was read 3.7 to 5.7 deg high.

9. Studies on the extracted netlist
===================================

Rz gm6 of study 2 and the probe against the broken loop of study 3 were
run on the extracted netlist of commit f8f3cf9 by ``python -m
launchsize.studies.extracted rz`` and ``loop``. Over the six locked corners
and the fourteen crossings Rz gm6 runs from 4.05 (ss_room_low) to 5.10
(tt_cold), a spread of 1.261. At tt the broken loop reads 1.36 deg more
phase margin than the probe in the follower and 2.70 deg more in the gain
of 4. doc/crossings/extracted_runs.rst gives the tables and commands.

10. Not run
===========

The Monte Carlo was run at tt only, as the row asks. The 55 points of
section 4 were run with nominal device mismatch. Study 3 was run at tt
only on the extracted netlist, and its own cross-check of the input
capacitance (5%) does not hold there: the admittance reads 164.7 fF and
M1's operating point 137.9 fF, while the extraction puts 27.6 fF on INN.
