Follower loop runs of the engine's design
=========================================

1. Design and run
-----------------

The amplifier is ``cells/miller_opamp.spice`` as committed in 5b4ca66
(unchanged since), written by ``make size netlist cells`` from the sizing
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

2. Results
----------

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
fast-hot crossing with low R and C misses 60 dB by 1.8 dB. Both stay on
the pending row unbuilt:opamp:crossings for the nulling-network issue.

The engine's loop model ignores the junctions that this netlist has; it
reads the phase margin within 0.6 deg of ngspice at every point but
ff_cold, where it reads 3.2 deg more, and the UGF within 7.1%. Its Rz gm6
is 0.4% to 8.2% lower than the simulated one. At ff_cold the phase margin
of the engine's 64 deg target (63 deg and 1 deg of model error) is thus
not a safe bound; ngspice still gives 64.9 deg there.

3. Crossings of architecture section 6.5
----------------------------------------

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
