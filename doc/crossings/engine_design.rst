Follower loop runs of the engine's design
=========================================

1. Design and run
-----------------

This record is of the design with M13 alone on VDD (the vdd form), the
design until the nulling form was chosen by measurement. The design now
has the series form, with a res_high_po_0p35 under M13 and the same core.
Its 55 points are in ``engine_grid_series.txt`` and are discussed in
Nulling network tracking, section 5.

The amplifier is ``cells/miller_opamp.spice`` as committed in b7c427a,
written by ``make size netlist cells`` from the sizing record of
``launchsize size designs/opamp.toml``. Steps 1 to 8 size it at the
design file's VCM of 0.82 V, and the joint search, which holds the gain at
ff, 125 C, 1.14 V with low R and C as well as at the locked corners
(``[search] gain_points``), moves VCM on its 10 mV grid to 0.83 V. This is
attempt 4 of section 5. The engine then searches the nulling devices for
each form of M13's gate, with the loop rows held at three crossings as well
(ss_cold_114_low, ff_hot_126_low and ss_room_114, ``[nulling]`` of
designs/opamp.toml), and keeps M13 on VDD (section 7). The sizes are
below (W and L in um, currents at tt from the engine's operating point).

======  ===============  =======  ============
Device  W / L            Fingers  Current (uA)
======  ===============  =======  ============
M1, M2  40 / 1.5         4        28.7
M3, M4  128 / 2          4        28.7
M5      48 / 2           6        57.4
M6      504 / 1.5        21       164.2
M7      128 / 2          16       164.2
M8      30 / 0.35        2        none
M9      8 / 2            1        9.3
M10     6 / 0.35         1        9.3
M11     31.5 / 1.5       1        9.3
M12     8 / 2            1        10
M13     9 / 0.5          1        none
Cc      40 x 40 MIM                3.22 pF nominal
======  ===============  =======  ============

The bench is ``loop_follower.sp`` of this folder with M13 counted in Rz,
and run.sh sets its input common mode to the design's 0.83 V. The 55
points of ``grid_points.txt`` (tt, ss and ff at -40, 0, 27, 75 and 125 C
and 1.14, 1.2 and 1.26 V with nominal R and C, and ten points with shifted
R and C, among them every locked corner and crossing) were run on
2026-12-26 with::

    VCM=0.83 NETLIST=$PWD/cells/miller_opamp.spice RUN_ROOT=/tmp/grid_final2 \
      xargs -P 6 -L 1 bash doc/crossings/run.sh < doc/crossings/grid_points.txt

``engine_grid.txt`` holds the lines that run.sh printed, sorted. Every
point has one unity crossing of abs(T), and OUT sits at 0.830 V at every
point.

2. Locked corners and crossings
-------------------------------

The table gives ngspice first and the engine's prediction
(build/design/predicted.csv of the same ``launchsize size`` run) after the
slash, at the six locked corners and the thirteen crossings that the
engine predicts. IDD is in uA. A miss is against the locked limits of 60
dB, 20 MHz, 60 deg and 250 uA.

===============  =========================  ===========  ===========  ===========  ===  ===========  ======
Point            Process, T, VDD, passives  Gain (dB)    UGF (MHz)    PM (deg)     IDD  Rz gm6       Misses
===============  =========================  ===========  ===========  ===========  ===  ===========  ======
tt               tt, 27 C, 1.2 V, nom       68.6 / 68.4  30.3 / 31.2  69.4 / 69.1  241  4.86 / 4.84  none
ss_hot           ss, 125 C, 1.2 V, high     67.8 / 67.6  22.6 / 23.1  77.3 / 77.3  242  4.72 / 4.71  none
ff_cold          ff, -40 C, 1.2 V, low      69.0 / 68.9  39.0 / 40.5  61.0 / 60.0  240  5.09 / 5.06  none
tt_cold          tt, -40 C, 1.14 V, nom     65.9 / 65.7  30.6 / 31.2  74.3 / 74.4  234  4.33 / 4.30  none
tt_hot           tt, 125 C, 1.14 V, low     63.8 / 63.6  23.5 / 24.0  64.9 / 64.8  242  4.53 / 4.50  none
ss_room          ss, 27 C, 1.2 V, nom       68.2 / 68.0  30.7 / 32.2  71.8 / 71.0  238  4.95 / 5.00  none
ss_cold_114      ss, -40 C, 1.14 V, nom     62.2 / 62.0  23.5 / 23.9  66.0 / 65.7  232  2.52 / 2.48  none
ss_cold_120      ss, -40 C, 1.2 V, nom      67.4 / 67.2  24.5 / 24.9  67.5 / 67.1  232  2.71 / 2.67  none
ss_cold_126      ss, -40 C, 1.26 V, nom     69.4 / 69.3  25.2 / 25.5  69.1 / 68.7  233  2.90 / 2.87  none
ss_cold_114_low  ss, -40 C, 1.14 V, low     62.2 / 62.0  25.7 / 26.1  61.4 / 61.0  232  2.52 / 2.48  none
ss_cold_120_low  ss, -40 C, 1.2 V, low      67.4 / 67.2  26.7 / 27.2  62.7 / 62.2  232  2.71 / 2.67  none
ss_cold_126_low  ss, -40 C, 1.26 V, low     69.4 / 69.3  27.4 / 27.9  64.0 / 63.7  233  2.90 / 2.87  none
ff_hot_114       ff, 125 C, 1.14 V, nom     61.5 / 61.3  20.1 / 20.5  69.2 / 69.2  242  4.02 / 3.98  none
ff_hot_126       ff, 125 C, 1.26 V, nom     66.5 / 66.4  20.6 / 21.1  68.4 / 68.3  242  3.97 / 3.93  none
ff_hot_114_low   ff, 125 C, 1.14 V, low     61.5 / 61.3  21.4 / 21.8  63.3 / 63.2  242  4.02 / 3.98  none
ff_hot_126_low   ff, 125 C, 1.26 V, low     66.5 / 66.4  21.9 / 22.5  62.3 / 62.2  242  3.97 / 3.93  none
ss_room_114      ss, 27 C, 1.14 V, nom      64.8 / 64.4  33.2 / 33.9  68.9 / 68.8  236  5.33 / 5.28  none
ss_room_low      ss, 27 C, 1.2 V, low       68.2 / 68.0  31.9 / 33.4  65.9 / 65.0  238  4.95 / 5.00  none
ff_room_high     ff, 27 C, 1.2 V, high      68.5 / 68.3  31.6 / 32.1  68.6 / 68.9  241  5.07 / 4.98  none
===============  =========================  ===========  ===========  ===========  ===  ===========  ======

Every locked corner and every crossing meets gain, UGF, phase margin and
supply current. The least phase margin of a locked corner is 61.0 deg at
ff_cold, 2.3 deg less than on the design at VCM 0.85 V (section 8), and
the least gain is 63.8 dB at tt_hot. The fast and hot crossing at 1.14 V
now keeps 61.5 dB, and its UGF with nominal R and C is 20.1 MHz, the least
of the range. The slow and cold crossing holds at all six of its points
(61.4 deg at 1.14 V with low R and C).

The loop model reads the phase margin within 0.5 deg of ngspice at 16 of
the 19 points, and 1.0 deg less at ff_cold, 0.9 deg less at ss_room and at
ss_room_low. It reads the UGF within 4.9%. On the design at VCM 0.85 V it
read 4.1 deg more than ngspice at ff_cold (section 8.2), and on the design
of attempt 4 from 0.85 V, whose M6 is also 1 um long, 6 deg more
(section 5).

3. The operating range
----------------------

Over all 55 points the phase margin is at least 61.0 deg (ff, -40 C,
1.2 V, low R and C: ff_cold), the UGF at least 20.1 MHz (ff, 125 C,
1.14 V, nominal R and C), the gain at least 61.5 dB (ff, 125 C, 1.14 V)
and the supply current at most 242 uA. No point misses a limit. The points
with the least phase margin are listed below.

=====================================  =========  =========  ========  ======
Point                                  Gain (dB)  UGF (MHz)  PM (deg)  Rz gm6
=====================================  =========  =========  ========  ======
ff, -40 C, 1.2 V, low R and C          69.0       39.0       61.0      5.09
ss, -40 C, 1.14 V, low R and C         62.2       25.7       61.4      2.52
ff, 0 C, 1.26 V, nominal               69.9       36.4       61.6      5.27
ff, 0 C, 1.2 V, nominal                68.7       35.9       62.2      5.25
ff, 125 C, 1.26 V, low R and C         66.5       21.9       62.3      3.97
ss, -40 C, 1.2 V, low R and C          67.4       26.7       62.7      2.71
=====================================  =========  =========  ========  ======

Rz gm6 runs from 2.52 (slow and cold silicon, where M8 is off and M13
alone sets Rz) to 5.33 (ss, 27 C, 1.14 V). The margins are thinner than
those of the design at VCM 0.85 V: 1.0 deg of phase margin at ff_cold
against 3.3 deg, and 0.1 MHz of UGF at the fast and hot crossing against
2.4 MHz. Those are the cost of the gain there (section 5).

4. Rows in the configuration
----------------------------

The slow and cold crossing with nominal R and C, the fast and hot crossing
with low R and C and the gain at ff, 125 C, 1.14 V are held in CI by the
rows phase_margin_slow_cold, phase_margin_fast_hot and dc_gain_fast_hot of
signoff/opamp.toml, which run the loop bench at the locked corners
ss_room and ff_cold with the temperature and supply of the crossing. The
kit gives no slow section with low R and C, so the slow and cold points
with low R and C and the passives points are run only by run.sh, as
above.

5. The gain at ff, 125 C and 1.14 V
-----------------------------------

With OUT held at VCM = 0.85 V in the follower, M6 keeps 0.29 V between
source and drain at 1.14 V. On fast silicon at 125 C its saturation
voltage is 0.15 V and the engine reads gm6/gds6 = 26 there, against 48 at
1.26 V. M4, whose source-drain voltage is VSG6 = 0.30 V, has gm4/gds4 =
42. The second stage gives 26.8 dB and the first 31.3 dB. A longer M6
raises gm6/gds6 but adds gate capacitance at VA and needs a larger Cc, and
more current to hold the UGF is not left within the 250 uA row. A lower
VCM gives M6 more source-drain voltage, but moves the input pair's
window: the inputs must stay 100 mV above the point where M5 leaves
saturation (VCM - VGS1 - VDSsat5), and VGS1 is largest on slow silicon at
-40 C.

Four attempts were made with ``doc/crossings/gain_attempts.py``, which
runs the engine with the gain also held at ff_hot_114_low, and each
result was run over the 55 points as in section 1
(``attempt_<name>.txt``). Attempts 1 to 3 held VCM at 0.85 V. In attempt
4 the engine searches VCM: steps 1 to 8 run at a start VCM, the joint
search runs at that VCM first and then once more with VCM among its
choices, on a 10 mV grid, and refuses any VCM that leaves less than 100 mV
below it (step 4's window, with M1 at its own source voltage) at a locked
corner or crossing. Step 4 refuses a start below 0.80 V (at 0.79 V it
leaves 99.5 mV at ss, -40 C, with the pair of the grid that fits best).
Attempt 4 was run from each start of 0.80 to 0.85 V, on 2026-12-26, on
the working tree that became commit b7c427a (its engine and script, and
the inputs that the engine reads, as committed there), with::

    .venv/bin/python doc/crossings/gain_attempts.py /tmp/att4 hot_gain hot_gain_long_m6 \
      hot_gain_at_limit hot_gain_vcm hot_gain_vcm_long_m6 --starts 0.80 0.81 0.82 0.83 0.84 0.85

which also made attempts 1 to 3 again (the same sizes as recorded below)
and attempt 4 with the lengths of M6 of attempt 2 (``hot_gain_vcm_long_m6``;
its starts at 0.82, 0.83 and 0.84 V end on the same designs as with the
whole grid, and those at 0.80, 0.81 and 0.85 V on designs of lower score).

=========================  =================================================  ================  =================================================
Attempt                    Sizes changed (W/L in um)                          Gain at ff, 125   Other points
                                                                              C, 1.14 V (dB)
=========================  =================================================  ================  =================================================
1 hot_gain                 gain held at 61 dB there; M1, M2 52/1.5, M3, M4    59.3              PM 57.5 deg at ff, -40 C, 1.14 V, 57.6 deg at
                           176/2, M6 552/1, M7 128/2, M13 13/0.5, Cc 35 um,                     ff_cold and 58.2 deg at ss, -40 C, 1.14 V, low R
                           243 uA                                                               and C
2 hot_gain_long_m6         as 1, with L6 of 1.5 um or more; M1, M2 36/1.5,    60.5              UGF 18.6 to 19.8 MHz on ff at 125 C (every supply),
                           M3, M4 136/2, M6 624/1.5, Cc 40 um, 242 uA                           59.9 deg at ss, -40 C, 1.14 V, low R and C
3 hot_gain_at_limit        as 2, with the gain held at 60 dB there only; M1,  59.9              PM under 60 deg at 11 points, down to 54.3
                           M2 28/1.5, M3, M4 128/2, M6 624/1.5, M13 15/0.5                      deg (ff, 0 C, 1.26 V)
4 hot_gain_vcm, start      as 1, VCM searched; VCM 0.83 V; M1, M2 40/1.5,     61.5              none; least PM 61.0 deg (ff_cold), least UGF 20.1
0.82 V                     M3, M4 128/2, M6 504/1.5, M13 9/0.5, Cc 40 um,                       MHz (ff, 125 C, 1.14 V), at most 242 uA
                           242 uA
=========================  =================================================  ================  =================================================

Of the six starts of attempt 4, the table below gives the engine's
prediction first (score, and over the 19 points of section 2 the gain at
ff_hot_114_low, the least phase margin and the greatest supply current),
then the 55 points in ngspice for the five designs that were run. The
score is the engine's own (higher is better, negative when a target with
its margin is missed).

=====  ========  ==============================  =====  =========  =========  ========  ==============================================
Start  VCM (V)   Sizes (W/L in um)               Score  Gain (dB)  PM (deg)   IDD (uA)  55 points in ngspice
=====  ========  ==============================  =====  =========  =========  ========  ==============================================
0.80   0.80      M1 72/0.75, M6 432/1, Cc 33 um  -1.59  61.0       59.2       233       PM 59.0 deg at ss, -40 C, 1.14 V, low R and C
0.81   0.81      M1 64/2, M6 360/1, Cc 35 um     -1.99  61.1       58.2       243       PM 58.3 deg at ss, -40 C, 1.14 V, low R and C,
                                                                                        and 59.4 deg at ff_cold
0.82   0.83      M1 40/1.5, M6 504/1.5, Cc 40    -7.72  61.3       60.0       243       no miss (section 3)
                 um
0.83   0.83      M1 36/1.5, M6 552/1.5, M7       -6.98  61.0       60.8       253       IDD 250.2 to 252.3 uA at 33 points, tt,
                 136/2, Cc 39 um                                                        ss_hot and tt_hot among them; UGF 19.8 MHz at
                                                                                        ff, 125 C, 1.14 V
0.84   0.84      M1 32/1.5, M6 528/1.5, M7       -7.05  59.8       59.8       253       not run (the engine predicts 59.8 dB)
                 136/2, Cc 38 um
0.85   0.82      M1 76/1.5, M6 504/1, Cc 36 um   -0.04  61.4       58.0       243       PM 57.0 to 59.8 deg at ff, -40 C, 1.14 V,
                                                                                        ff_cold (57.9), ss, -40 C, 1.14 V and 1.2 V,
                                                                                        low R and C
=====  ========  ==============================  =====  =========  =========  ========  ==============================================

Each of the five designs run in ngspice keeps 61.2 to 61.6 dB at the fast
and hot point. The start of 0.85 V ends with the best score, but its M6 of
1 um brings back the loop model's error at ff_cold (64.0 deg predicted,
57.9 deg in ngspice), and the starts of 0.80 and 0.81 V lose the phase
margin on slow and cold silicon with low R and C (and 0.81 V at ff_cold). The
start of 0.83 V spends 17 units of 10 uA on the second stage and misses
the supply row. The start of 0.82 V holds every limit at every point, and
the design file starts the steps there (``[inputs] vcm_v``). Its own
targets are missed where the engine prints them: the slew target of twice
the row (16.0 to 20.4 V/us against 20 V/us), the phase margin target of
64 deg at ff_cold (60.0 deg predicted, 61.0 deg in ngspice) and the UGF
target of 21 MHz at ff, 125 C, 1.14 V (20.5 MHz predicted, 20.1 MHz in
ngspice). The row dc_gain_fast_hot is met on the schematic: its
schematic row has left signoff/pending, and its three out_of_reach records
have left signoff/opamp.toml, while the attempts stay recorded here. Like
every row of the amplifier, dc_gain_fast_hot itself stays open until the
amplifier has a layout.

The rows that run.sh does not measure were run by ``signoff run
signoff/opamp.toml`` at the six locked corners on the schematic, in the CI
run on a clean clone of commit b7c427a: noise 10.4 to 17.1 nV/rtHz
(limit 25), offset sigma 1.19 mV over 40 samples at tt (limit 2), slew
11.7 to 16.4 V/us (stretch row, 10), CMRR 72.4 to 84.4 dB (stretch row,
70) and PSRR 64.3 to 72.3 dB (measured only). The same run gives the
crossing rows 66.0 to 69.1 deg (phase_margin_slow_cold), 62.3 and 63.3
deg (phase_margin_fast_hot) and 61.5 dB (dc_gain_fast_hot). Noise, offset,
slew and CMRR were not run at the crossings.

6. The engine's first design
----------------------------

The runs below were made on the engine's first design, with M13 at
15/0.35, before the nulling search of section 1 existed.

6.1 Design and run
~~~~~~~~~~~~~~~~~~

The amplifier was ``cells/miller_opamp.spice`` as committed in 5b4ca66
(unchanged up to 0b63f00), written by ``make size netlist cells`` from the sizing
record of ``launchsize size designs/opamp.toml`` (launchsize/sizing.py).
The CI runs on commits b250752 and f8d4039 rebuilt the same netlist from
source. Unlike ``prototype2.spice``,
this netlist gives every transistor its drain and source areas and
perimeters, so junction capacitance is simulated. The sizes are below (W
and L in um, currents at tt from the engine's operating point).

======  ===============  =======  ============
Device  W / L            Fingers  Current (uA)
======  ===============  =======  ============
M1, M2  32 / 1.5         4        28.7
M3, M4  144 / 2          4        28.7
M5      48 / 2           6        57.5
M6      504 / 1          21       154.2
M7      120 / 2          15       154.2
M8      25 / 0.35        2        none
M9      8 / 2            1        9.3
M10     4 / 0.35         1        9.3
M11     33.6 / 1         1        9.3
M12     8 / 2            1        10
M13     15 / 0.35        1        none
Cc      34 x 34 MIM                2.33 pF nominal
======  ===============  =======  ============

The bench is ``loop_follower.sp`` of this folder (README.rst, section 2),
with M13 counted in Rz. The ten points were run on 2026-12-25 with::

    printf '%s\n' "tt 27 1.2 nom" "ss 125 1.2 high" "ff -40 1.2 low" \
        "tt -40 1.14 nom" "tt 125 1.14 low" "ss 27 1.2 nom" \
        "ss -40 1.14 nom" "ff -40 1.14 nom" "ff 125 1.14 low" "ff 27 1.2 high" |
      NETLIST=$PWD/cells/miller_opamp.spice RUN_ROOT=/tmp/cx \
      xargs -P 5 -L 1 bash doc/crossings/run.sh

``engine_design.txt`` holds the lines that run.sh printed, one a point, in
the order the runs ended. The engine's predictions beside them are those
of build/design/predicted.csv from the same ``launchsize size`` run.

6.2 Results
~~~~~~~~~~~

Each cell gives ngspice first and the engine's prediction after the slash.
Every point has one unity crossing of abs(T). The first six rows are the
locked corners; the last four are crossings, which the engine reports and
does not hold (architecture 6.5).

===========  =========================  ===========  ===========  ===========  =======  ===========  =============  ======
Point        Process, T, VDD, passives  Gain (dB)    UGF (MHz)    PM (deg)     IDD      Rz gm6       VDS9 margin    Misses
===========  =========================  ===========  ===========  ===========  =======  ===========  =============  ======
tt           tt, 27 C, 1.2 V, nom       66.5 / 66.4  33.7 / 32.4  73.5 / 73.9  231      5.33 / 5.01  66 / 57        none
ss_hot       ss, 125 C, 1.2 V, high     65.5 / 65.5  23.6 / 23.2  77.3 / 77.1  232      4.73 / 4.55  147 / 139      none
ff_cold      ff, -40 C, 1.2 V, low      67.1 / 67.0  49.4 / 45.9  64.9 / 68.1  230      6.23 / 5.72  59 / 50        none
tt_cold      tt, -40 C, 1.14 V, nom     64.4 / 64.2  36.7 / 37.1  75.6 / 76.1  225      4.99 / 4.94  -67 / -70      none
tt_hot       tt, 125 C, 1.14 V, low     61.6 / 61.5  25.6 / 25.5  65.6 / 65.6  232      4.54 / 4.36  257 / 249      none
ss_room      ss, 27 C, 1.2 V, nom       66.1 / 66.0  33.0 / 33.4  74.9 / 75.5  229      5.24 / 5.22  -55 / -55      none
ss_cold      ss, -40 C, 1.14 V, nom     61.7 / 61.2  27.9 / 28.3  58.9 / 59.0  222      2.02 / 1.99  -90 / -91      PM
(none)       ff, -40 C, 1.14 V, nom     65.2         50.3         67.9         230      6.47         9              none
ff_hot       ff, 125 C, 1.14 V, low     58.2 / 58.0  24.0 / 24.2  63.3 / 63.2  232      4.07 / 3.95  418 / 413      gain
ff_room      ff, 27 C, 1.2 V, high      66.3 / 66.3  31.8 / 29.9  77.4 / 77.6  231      5.27 / 4.90  234 / 224      none
===========  =========================  ===========  ===========  ===========  =======  ===========  =============  ======

IDD is in uA and the VDS9 margin (VDS9 - VDSAT9) in mV. A miss is against
the locked limits: 60 dB, 20 MHz, 60 deg and 250 uA.

All six locked corners meet gain, UGF, phase margin and supply current in
these runs. The least margins are 1.6 dB of gain and 5.6 deg of phase
margin at tt_hot (low R and C at 125 C and 1.14 V, design review finding
10), and 4.9 deg of phase margin at ff_cold.

Of the three points at -40 C and 1.14 V, tt and ff hold; ss misses the
phase margin by 1.1 deg (58.9 deg), with Rz gm6 at 2.02 because M13 with its
gate on VDD carries the whole of Rz there (design review finding 11). The
fast-hot crossing with low R and C misses 60 dB by 1.8 dB. Both were then
listed on the pending row unbuilt:opamp:crossings.

The engine's loop model ignores the junctions that this netlist has; it
reads the phase margin within 0.6 deg of ngspice at every point but
ff_cold, where it reads 3.2 deg more, and the UGF within 7.1%. Its Rz gm6
is 0.4% to 8.2% lower than the simulated one. At ff_cold the phase margin
of the engine's 64 deg target (63 deg and 1 deg of model error) is thus
not a safe bound; ngspice still gives 64.9 deg there.

6.3 Crossings of architecture section 6.5
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The twelve crossing points of architecture section 6.5 were run on the
same netlist with the same bench on 2026-12-25, with::

    printf '%s\n' "ss -40 1.14 nom" "ss -40 1.2 nom" "ss -40 1.26 nom" \
        "ss -40 1.14 low" "ss -40 1.2 low" "ss -40 1.26 low" \
        "ff 125 1.14 nom" "ff 125 1.26 nom" "ff 125 1.14 low" "ff 125 1.26 low" \
        "ss 27 1.2 low" "ff 27 1.2 high" |
      NETLIST=$PWD/cells/miller_opamp.spice RUN_ROOT=/tmp/cx2 \
      xargs -P 6 -L 1 bash doc/crossings/run.sh

``engine_crossings.txt`` holds the lines that run.sh printed. Each point
has one unity crossing of abs(T). A miss is against the locked limits
(60 dB, 20 MHz, 60 deg, 250 uA).

=============  ========  =======  =========  =========  ========  ======  ======
Crossing       Passives  VDD (V)  Gain (dB)  UGF (MHz)  PM (deg)  Rz gm6  Misses
=============  ========  =======  =========  =========  ========  ======  ======
ss, -40 C      nom       1.14     61.7       27.9       58.9      2.02    PM
ss, -40 C      nom       1.2      65.7       28.9       60.6      2.27    none
ss, -40 C      nom       1.26     67.4       29.5       62.6      2.53    none
ss, -40 C      low       1.14     61.7       30.4       54.9      2.02    PM
ss, -40 C      low       1.2      65.7       31.5       56.4      2.27    PM
ss, -40 C      low       1.26     67.4       32.1       58.2      2.53    PM
ff, 125 C      nom       1.14     58.2       22.4       68.5      4.07    gain
ff, 125 C      nom       1.26     62.3       22.9       67.7      4.00    none
ff, 125 C      low       1.14     58.2       24.0       63.3      4.07    gain
ff, 125 C      low       1.26     62.3       24.6       62.4      4.00    none
ss, 27 C       low       1.2      66.1       34.9       69.1      5.24    none
ff, 27 C       high      1.2      66.3       31.8       77.4      5.27    none
=============  ========  =======  =========  =========  ========  ======  ======

The supply current stays between 222 and 232 uA at every point. Slow and
cold silicon misses the phase margin at four of its six points. M8 is off
there (VA is 0.39 to 0.51 V) and M13, with its gate on VDD, sets Rz alone,
too small for the loop (Rz gm6 2.0 to 2.5, design review finding 11).
Fast and hot silicon at 1.14 V misses the gain by 1.8 dB. Both passives
points hold.

7. The replica form of M13's gate
---------------------------------

The replica form sets the gate of M13 at VR + VGS14, where M15 (gate on
X) mirrors M3 into the diode M14 and VR is held at a copy of VA by the
diode M16 and the sink M17. The gate can only sit below VDD if VGS14 is
less than VSG6 by at least the saturation voltage of M15. VGS14 carries
the body effect of a source at VA (0.3 V to 0.85 V), while VSG6 is 0.30 V
on fast silicon at 125 C and 0.39 V at tt_hot. On warm silicon M14 would
have to run so deep in weak inversion that M13, at the same current
density, conducts almost nothing unless it is hundreds of um wide.

On the design at VCM 0.85 V (section 8) the engine's replica form
(``build/design/forms/replica.json``, the best of a grid of M14 and M15
with M13 searched after) had no operating point at ss_hot, ff_cold,
tt_hot, the four fast and hot crossings and ff_room_high, where the gate
would sit above VDD or M15 leaves saturation, and where it had one M13 was
at 77/0.35 in deep weak inversion and Rz gm6 reached 200 on slow and cold
silicon. It held none of the 19 points with margin, against 15 for M13 on
VDD, so the engine kept M13 on VDD. The nulling study (Nulling network
tracking, section 3) ran the replica's netlist in ngspice all the same: it
missed 60 deg at 11 of the 19 points.

On the design of section 1 (commit b7c427a) the replica form has no
operating point at tt_hot, the four fast and hot crossings and
ff_room_high, M13 is at 77/0.5 and Rz gm6 reaches 180 on slow and cold
silicon. It again holds none of the 19 points with every target and its
margin met, and M13 on VDD holds 8 (the engine's own margins, beyond the
limits, are missed at the other 11; section 5). The engine keeps M13 on
VDD. The nulling study was not run again on this design.

8. The design at VCM 0.85 V
---------------------------

These are the runs of the engine's design before it searched VCM, at
VCM 0.85 V. run.sh then held VCM at 0.85 V; it now needs ``VCM=0.85`` for
the same runs.

8.1 Design and run
~~~~~~~~~~~~~~~~~~

The amplifier is ``cells/miller_opamp.spice`` as committed in 7f85eb0,
written by ``make size netlist cells`` from the sizing record of
``launchsize size designs/opamp.toml``. Its core is the engine's first
design (section 6) unchanged. After the joint search the engine searches
the nulling devices once more for each form of M13's gate, with the loop
rows held at three crossings as well (ss_cold_114_low, ff_hot_126_low and
ss_room_114, [nulling] of designs/opamp.toml), and keeps the form that
holds more points (section 7). M13 went from 15/0.35 to 11/0.5 in that
search. Every other size is as in the table of section 6.1, and Cc is
still 34 x 34 um (2.33 pF nominal).

The bench is ``loop_follower.sp`` of this folder with M13 counted in Rz.
The 55 points of ``grid_points.txt`` (tt, ss and ff at -40, 0, 27, 75 and
125 C and 1.14, 1.2 and 1.26 V with nominal R and C, and ten points with
shifted R and C, among them every locked corner and crossing) were run on
2026-12-25 with::

    NETLIST=$PWD/cells/miller_opamp.spice RUN_ROOT=/tmp/grid \
      xargs -P 6 -L 1 bash doc/crossings/run.sh < doc/crossings/grid_points.txt

``engine_grid_vcm085.txt`` holds the lines that run.sh printed, sorted. Every
point has one unity crossing of abs(T).

8.2 Locked corners and crossings
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The table gives ngspice first and the engine's prediction
(build/design/predicted.csv of the same ``launchsize size`` run) after the
slash, at the six locked corners and the thirteen crossings that the
engine predicts. IDD is in uA. A miss is against the locked limits of 60
dB, 20 MHz, 60 deg and 250 uA.

===============  =========================  ===========  ===========  ===========  ===  ===========  ======
Point            Process, T, VDD, passives  Gain (dB)    UGF (MHz)    PM (deg)     IDD  Rz gm6       Misses
===============  =========================  ===========  ===========  ===========  ===  ===========  ======
tt               tt, 27 C, 1.2 V, nom       66.5 / 66.4  34.7 / 33.2  73.4 / 74.1  231  5.47 / 5.14  none
ss_hot           ss, 125 C, 1.2 V, high     65.5 / 65.5  23.8 / 23.4  77.5 / 77.4  232  4.79 / 4.61  none
ff_cold          ff, -40 C, 1.2 V, low      67.1 / 67.0  51.4 / 47.5  63.3 / 67.4  230  6.43 / 5.89  none
tt_cold          tt, -40 C, 1.14 V, nom     64.4 / 64.2  52.8 / 53.8  68.3 / 69.1  225  6.70 / 6.62  none
tt_hot           tt, 125 C, 1.14 V, low     61.6 / 61.5  25.7 / 25.6  65.7 / 65.6  232  4.56 / 4.38  none
ss_room          ss, 27 C, 1.2 V, nom       66.1 / 66.0  39.7 / 40.5  72.2 / 72.8  229  6.11 / 6.09  none
ss_cold_114      ss, -40 C, 1.14 V, nom     61.7 / 61.2  29.5 / 29.8  67.3 / 67.3  222  3.14 / 3.09  none
ss_cold_120      ss, -40 C, 1.2 V, nom      65.7 / 65.5  31.1 / 31.4  69.4 / 69.4  223  3.47 / 3.42  none
ss_cold_126      ss, -40 C, 1.26 V, nom     67.4 / 67.4  32.3 / 32.6  71.4 / 71.5  224  3.78 / 3.73  none
ss_cold_114_low  ss, -40 C, 1.14 V, low     61.7 / 61.2  32.1 / 32.4  62.7 / 62.8  222  3.14 / 3.09  none
ss_cold_120_low  ss, -40 C, 1.2 V, low      65.7 / 65.5  33.7 / 34.2  64.5 / 64.6  223  3.47 / 3.42  none
ss_cold_126_low  ss, -40 C, 1.26 V, low     67.4 / 67.4  35.0 / 35.4  66.4 / 66.5  224  3.78 / 3.73  none
ff_hot_114       ff, 125 C, 1.14 V, nom     58.2 / 58.0  22.4 / 22.5  68.5 / 68.4  232  4.08 / 3.95  gain
ff_hot_126       ff, 125 C, 1.26 V, nom     62.3 / 62.3  22.9 / 23.0  67.7 / 67.5  232  4.00 / 3.88  none
ff_hot_114_low   ff, 125 C, 1.14 V, low     58.2 / 58.0  24.0 / 24.2  63.3 / 63.2  232  4.08 / 3.95  gain
ff_hot_126_low   ff, 125 C, 1.26 V, low     62.3 / 62.3  24.6 / 24.8  62.4 / 62.3  232  4.00 / 3.88  none
ss_room_114      ss, 27 C, 1.14 V, nom      63.2 / 63.0  46.9 / 47.1  63.5 / 65.3  227  6.98 / 6.84  none
ss_room_low      ss, 27 C, 1.2 V, low       66.1 / 66.0  40.8 / 41.7  66.9 / 67.4  229  6.11 / 6.09  none
ff_room_high     ff, 27 C, 1.2 V, high      66.3 / 66.3  31.9 / 30.0  77.4 / 77.7  231  5.30 / 4.92  none
===============  =========================  ===========  ===========  ===========  ===  ===========  ======

Every locked corner meets gain, UGF, phase margin and supply current. The
least phase margin of a locked corner is 63.3 deg at ff_cold, 1.6 deg less
than before M13 was narrowed, and the least gain is 61.6 dB at tt_hot. The
slow and cold crossing now holds at all six of its points (62.7 deg at
1.14 V with low R and C), as does every passives point. The one miss is
the gain on fast silicon at 125 C and 1.14 V (58.2 dB, section 5).

The loop model reads the phase margin within 0.8 deg of ngspice at 17 of
the 19 points. It reads 4.1 deg more at ff_cold and 1.7 deg more at
ss_room_114, so at those two the engine's 1 deg allowance for its model is
not a safe bound.

8.3 The operating range
~~~~~~~~~~~~~~~~~~~~~~~

Over all 55 points the phase margin is at least 62.4 deg (ff, 125 C,
1.26 V, low R and C), the UGF at least 22.4 MHz and the supply current at
most 232 uA. The gain misses 60 dB only at ff, 125 C and 1.14 V, with
nominal and with low R and C (58.2 dB). The points with the least phase
margin are listed below.

=====================================  =========  =========  ========  ======
Point                                  Gain (dB)  UGF (MHz)  PM (deg)  Rz gm6
=====================================  =========  =========  ========  ======
ff, 125 C, 1.26 V, low R and C         62.3       24.6       62.4      4.00
ss, -40 C, 1.14 V, low R and C         61.7       32.1       62.7      3.14
ff, -40 C, 1.2 V, low R and C          67.1       51.4       63.3      6.43
ff, 125 C, 1.14 V, low R and C         58.2       24.0       63.3      4.08
ss, 27 C, 1.14 V, nominal              63.2       46.9       63.5      6.98
ff, -40 C, 1.14 V, nominal             65.2       53.9       63.9      6.77
=====================================  =========  =========  ========  ======

Rz gm6 runs from 3.14 to 6.98 over the range. Its low end is slow and cold
silicon, where M8 is off and M13 alone sets Rz. Its high end is slow
silicon at 27 C and 1.14 V, where M9 is starved and M8 fades while M13 is
still weak. The same netlist with M13 at 10,
12, 13 and 15 um (L 0.35 um) was run over the same points: at 10 um ss,
27 C, 1.14 V falls to 57.1 deg, and from 12 um up the slow and cold points
with low R and C fall below 60 deg (58.7 deg at 12 um, 54.9 deg at 15
um). That is why ss_room_114 is among the engine's crossings.
