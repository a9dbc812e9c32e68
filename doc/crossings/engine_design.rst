Follower loop runs of the engine's design
=========================================

1. Design and run
-----------------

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

``engine_grid.txt`` holds the lines that run.sh printed, sorted. Every
point has one unity crossing of abs(T).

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

3. The operating range
----------------------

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

4. Rows in the configuration
----------------------------

The slow and cold crossing with nominal R and C and the fast and hot
crossing with low R and C are held in CI by the rows
phase_margin_slow_cold and phase_margin_fast_hot of signoff/opamp.toml,
which run the loop bench at the locked corners ss_room and ff_cold with
the temperature and supply of the crossing. The kit gives no slow section
with low R and C, so the slow and cold points with low R and C and the
passives points are run only by run.sh, as above.

5. The gain at ff, 125 C and 1.14 V
-----------------------------------

With OUT held at VCM = 0.85 V in the follower, M6 keeps 0.29 V between
source and drain at 1.14 V. On fast silicon at 125 C its saturation
voltage is 0.15 V and the engine reads gm6/gds6 = 26 there, against 48 at
1.26 V. M4, whose source-drain voltage is VSG6 = 0.30 V, has gm4/gds4 =
42. The second stage gives 26.8 dB and the first 31.3 dB. A longer M6
raises gm6/gds6 but adds gate capacitance at VA and needs a larger Cc, and
more current to hold the UGF is not left within the 250 uA row.

Three attempts were made with ``doc/crossings/gain_attempts.py``, which
runs the engine with the gain also held at ff_hot_114_low, and each
result was run over the 55 points as in section 1
(``attempt_<name>.txt``). The table lists them.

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
=========================  =================================================  ================  =================================================

None meets the gain without losing a row elsewhere in the range, and the
one that reaches 60.5 dB loses the UGF at the same point. The crossing is
held as the row dc_gain_fast_hot of signoff/opamp.toml with these three
attempts as its out_of_reach records, and stays printed as unmet with
58.2 dB.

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

The engine's replica form (``build/design/forms/replica.json``, the best of
a grid of M14 and M15 with M13 searched after) has no operating point at
ss_hot, ff_cold, tt_hot, the four fast and hot crossings and
ff_room_high, where the gate would sit above VDD or M15 leaves saturation,
and where it has one M13 is at 77/0.35 in deep weak inversion and Rz gm6
reaches 200 on slow and cold silicon. It holds none of the 19 points with
margin, against 15 for M13 on VDD, so the engine keeps M13 on VDD. The
nulling study (Nulling network tracking, section 3) runs the replica's
netlist in ngspice all the same: it misses 60 deg at 11 of the 19 points.
