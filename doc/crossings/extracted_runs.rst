Runs on the extracted amplifier
===============================

1. Design
---------

The amplifier is ``miller_opamp`` in the series nulling form at VCM
0.82 V, as Magic extracts it with R and C. ``signoff extract
signoff/opamp.toml miller_opamp`` writes the netlist
``build/extracted/miller_opamp.spice`` from the layout that ``make layout``
draws from the sizing record. It is one flat subcircuit with the ports VDD,
VSS, INP, INN, OUT and IBIAS, as the schematic, and holds 88 instances
(dummies included), wiring resistors and capacitors. Every figure below
comes from the netlist extracted at commit f8f3cf9, the signed-off
design, unless it is named as that of the first layout (commit 7f6257f,
whose netlist is byte for byte the one extracted at e1ade21, with M6 at
504/1.5 in 21 fingers and the VCM at 0.83 V). The netlist is not
committed, and none of these runs is made in CI.

Magic splits each net into nodes named after it (``va__a_1274_16111t6``)
and keeps one node with the plain name of each labelled net. Besides the
ports these are ``va``, ``vb``, ``vc``, ``vz``, ``vp``, ``x`` and ``tail``,
so node voltages are read as on the schematic, at the labelled node. The
instances are named ``X0`` to ``X87``, one for each finger, MIM unit
and resistor, so no figure can be read from a device name such as
``@m.xamp.xm8``.

M6 and M1 are read over their fingers. A finger of a device is an instance
of its model whose gate lies on the device's gate net and whose drain and
source lie on its two channel nets, in either order. The fingers found
must match the count, total width and length of the sizing record, or the
run stops. The table lists what the netlist holds.

======  ===================  =====  =========  ========================  ====================
Device  Model                Gate   Channel    Fingers                   Written source first
======  ===================  =====  =========  ========================  ====================
M6      ``pfet_01v8_lvt``    va     OUT, VDD   18 of 24 um by 1.25 um    9
M1      ``nfet_01v8_lvt``    INN    x, tail    4 of 10 um by 1 um        2
======  ===================  =====  =========  ========================  ====================

Magic writes the drain of 9 of M6's fingers on VDD and their source on
OUT (10 of 21 on the first layout). ngspice gives such a finger the same gm, gds and intrinsic cgs and
cgd as one written drain first, because it takes these from the physical
source and drain. The overlap capacitances cgso and cgdo follow the
terminals as written. gm6 is therefore the plain sum of gm over the 21
fingers, and the overlaps of M1's two swapped fingers are exchanged before
they are summed. tests/test_extracted_runs.py holds both facts in ngspice.

2. Commands
-----------

The runs are made from the root of the work tree with ``PDK_ROOT=/opt/pdk``.
On a new design the same commands are run in the order below. VCM must be
the ``vcm_v`` of build/design/miller_opamp.json, from which the Rz and
loop runs read it with the sizes. Each command exits non-zero when an
ngspice run fails or a figure is missing or garbled.

.. code-block:: sh

   make install tables size netlist benches layout
   signoff extract signoff/opamp.toml miller_opamp
   VCM=0.82 NETLIST=build/extracted/miller_opamp.spice JOBS=3 RUN_ROOT=/tmp/grid \
     doc/crossings/run.sh grid
   .venv/bin/python -m launchsize.studies.extracted grid /tmp/grid/results.txt
   .venv/bin/python -m launchsize.studies.extracted rz --jobs 3
   .venv/bin/python -m launchsize.studies.extracted loop --jobs 3

The ``rz`` and ``loop`` commands take ``--netlist`` (default the extracted
netlist), ``--record`` and ``--runs`` (default /tmp/extracted_runs). The
times below were taken on three cores (``taskset -c 2-4``) of an eight-core
machine for the first layout, the build on commit e1ade21 and the rest on
commit 7f6257f. On commit f8f3cf9, also on three cores, run 2 took 91 s
and run 3 20 s.

============================  ==============================  ===========
Step                          Command                         Time
============================  ==============================  ===========
Build of a fresh work tree    ``make install tables ...``     5 min 13 s
Extraction                    ``signoff extract``             12 s
Run 1, 55 points              ``run.sh grid``, JOBS=3         4 min 42 s
Run 1, summary                ``extracted grid``              under 1 s
Run 2, 19 points              ``extracted rz``                2 min 26 s
Run 3, four loops at tt       ``extracted loop``              23 s to 50 s
============================  ==============================  ===========

3. Follower loop over the operating range
-----------------------------------------

Run 1 is ``loop_follower.sp`` of this folder at the 55 points of
grid_points.txt, as in Follower loop runs of the engine's design,
section 1. run.sh comments out every figure of the bench that reads an
instance or a node that the netlist lacks, and prints it as ``na``. On the
extracted netlist those are VTH8, Rz, Rz gm6, VDS9-VDSAT9 and ID10. Gain,
UGF and PM from both injections, IDD and the voltages of OUT, VA, VB, VC,
VSG6 and VSG8 are read. ``extracted_grid.txt`` holds the lines of the run
on commit f8f3cf9 (``run.sh grid`` as in section 2, JOBS=3). Rz gm6 over
the locked corners and crossings is run 2.

Every point has one unity crossing of abs(T), OUT sits at 0.820 V at every
point, and every point meets 60 dB, 20 MHz, 60 deg and 250 uA. The
extremes over the 55 points are given below beside those of the first
layout, both from ``extracted grid``.

============  ==========  ================================  ===========  ================================
Figure        f8f3cf9     Point                             First layout Point
============  ==========  ================================  ===========  ================================
Least gain    61.22 dB    ff, 125 C, 1.14 V, low R and C    60.45 dB     ss, -40 C, 1.14 V, any R and C
Least UGF     22.17 MHz   ss, 125 C, 1.2 V, high R and C    19.49 MHz    ss, 125 C, 1.2 V, high R and C
Least PM      61.19 deg   ff, 125 C, 1.26 V, low R and C    58.01 deg    ff, 125 C, 1.26 V, low R and C
Largest IDD   242.9 uA    ff, 125 C, 1.26 V, low R and C    243.2 uA     ff, 125 C, 1.26 V, low R and C
============  ==========  ================================  ===========  ================================

The first layout missed 60 dB, 20 MHz or 60 deg at seven points, listed
below with the figures of its schematic (engine_grid_series.txt) after the
slash. Its misses at ss_hot, ff_cold and the fast and hot crossing were
those of the sign-off's rows; the other four lay at points that no row
ran. doc/post_layout.rst, section 5, gives how the last of them, at ff,
27 C with nominal R and C, came to be held.

===============================  ===========  =============  =============  ====
Point                            Gain (dB)    UGF (MHz)      PM (deg)       Miss
===============================  ===========  =============  =============  ====
ff, -40 C, 1.2 V, low (ff_cold)  68.4 / 69.0  28.97 / 31.72  59.96 / 64.84  PM
ff, 125 C, 1.14 V, low           60.5 / 61.5  20.48 / 21.62  59.47 / 63.22  PM
ff, 125 C, 1.26 V, low           66.1 / 66.5  21.37 / 22.28  58.01 / 62.23  PM
ff, 27 C, 1.26 V, nominal        69.3 / 69.8  28.66 / 30.62  59.12 / 65.72  PM
ff, 125 C, 1.14 V, nominal       60.5 / 61.5  19.54 / 20.38  65.22 / 69.14  UGF
ss, 125 C, 1.2 V, high (ss_hot)  67.1 / 67.8  19.49 / 20.63  72.87 / 77.47  UGF
ss, 125 C, 1.14 V, nominal       63.4 / 64.5  19.62 / 21.14  68.10 / 72.29  UGF
===============================  ===========  =============  =============  ====

4. Rz gm6 at the locked corners and crossings
---------------------------------------------

Run 2 takes the follower of study 2 (IBIAS 10 uA, INP at VCM, CL 2 pF)
with a current source from ground into the node ``vz``. At the loop's
operating point gm6 is the sum of gm over M6's fingers. After the loop
gain, the source drives 1 A at 1 Hz with the probe quiet. Cc and the
wiring capacitance are open at 1 Hz, so the current returns to VA through
the nulling network alone, and Rz is the real part of v(vz) - v(va). The
run stops if the imaginary part exceeds 1% of it. No DC current flows
through the network, so its VDS is zero and moving either end gives the
same conductance as the study's drain step. Rz is taken between the
labelled nodes and includes the wiring resistance between them and the
network.

On the schematic (``--netlist cells/miller_opamp.spice``, 23 s) the same
command gives Rz gm6 within 0.25% of the series column of
nulling_tracking.rst at all 19 points, and a spread of 1.232. At tt the
study's own drain step on that netlist gives 2.1316 kohm against
2.1350 kohm here.

The table gives the figures of run 2 on commit f8f3cf9 at the six locked
corners and the fourteen crossings of designs/opamp.toml, with the phase
margin and UGF of the same run.

===============  =========  ========  ======  ========  =========
Point            Rz (kohm)  gm6 (mS)  Rz gm6  PM (deg)  UGF (MHz)
===============  =========  ========  ======  ========  =========
tt                  2.1565     1.941   4.185     68.86      27.32
ss_hot              2.5806     1.696   4.377     74.45      22.17
ff_cold             1.9601     2.226   4.363     64.02      34.32
tt_cold             2.2092     2.308   5.100     70.48      37.43
tt_hot              2.7533     1.642   4.520     63.02      24.87
ss_room             2.1301     1.995   4.250     70.45      27.36
ss_cold_114         1.9759     2.386   4.715     73.97      33.37
ss_cold_120         1.9965     2.391   4.773     73.64      34.55
ss_cold_126         1.9980     2.392   4.779     73.59      34.91
ss_cold_114_low     1.7786     2.386   4.244     67.70      32.58
ss_cold_120_low     1.8010     2.391   4.306     67.65      33.53
ss_cold_126_low     1.8085     2.392   4.326     67.69      33.88
ff_hot_114          2.6239     1.593   4.181     67.30      22.18
ff_hot_126          2.5664     1.613   4.139     66.68      22.60
ff_hot_114_low      2.6238     1.593   4.181     61.90      23.36
ff_hot_126_low      2.5663     1.613   4.139     61.19      23.82
ss_room_114         2.3311     1.988   4.635     70.98      29.04
ss_room_low         2.0275     1.995   4.045     64.45      28.06
ff_room_high        2.6219     1.879   4.926     69.91      31.36
ff_room_126         2.6347     1.883   4.960     64.78      32.69
===============  =========  ========  ======  ========  =========

On commit f8f3cf9 Rz gm6 runs from 4.05 (ss_room_low) to 5.10 (tt_cold), a
spread of 1.261. The figures of the first layout follow.

The first layout's figures (run on commit 7f6257f) are given beside
the schematic's Rz gm6 from nulling_tracking.rst (series form, commit
eb25dad).

===============  ======================  =========  ========  ==========  ===========  ========
Point            Process, T, VDD, R, C   Rz (kohm)  gm6 (mS)  Rz gm6      Rz gm6       PM (deg)
                                                              extracted   schematic    extracted
===============  ======================  =========  ========  ==========  ===========  ========
tt               tt, 27 C, 1.2 V, nom    2.266      1.921     4.35        4.09         66.5
ss_hot           ss, 125 C, 1.2 V, high  2.787      1.686     4.70        4.38         72.9
ff_cold          ff, -40 C, 1.2 V, low   2.008      2.194     4.41        4.15         60.0
tt_cold          tt, -40 C, 1.14 V, nom  2.304      2.282     5.26        4.89         66.7
tt_hot           tt, 125 C, 1.14 V, low  3.007      1.623     4.88        4.50         60.1
ss_room          ss, 27 C, 1.2 V, nom    2.283      1.981     4.52        4.18         68.6
ss_cold_114      ss, -40 C, 1.14 V, nom  2.064      2.366     4.89        4.49         71.7
ss_cold_120      ss, -40 C, 1.2 V, nom   2.086      2.373     4.95        4.56         70.8
ss_cold_126      ss, -40 C, 1.26 V, nom  2.093      2.375     4.97        4.57         70.6
ss_cold_114_low  ss, -40 C, 1.14 V, low  1.860      2.366     4.40        4.01         65.3
ss_cold_120_low  ss, -40 C, 1.2 V, low   1.883      2.373     4.47        4.07         64.9
ss_cold_126_low  ss, -40 C, 1.26 V, low  1.895      2.375     4.50        4.10         64.9
ff_hot_114       ff, 125 C, 1.14 V, nom  2.909      1.570     4.57        4.13         65.2
ff_hot_126       ff, 125 C, 1.26 V, nom  2.852      1.596     4.55        4.10         63.9
ff_hot_114_low   ff, 125 C, 1.14 V, low  2.908      1.570     4.57        4.13         59.5
ff_hot_126_low   ff, 125 C, 1.26 V, low  2.852      1.596     4.55        4.10         58.0
ss_room_114      ss, 27 C, 1.14 V, nom   2.473      1.971     4.88        4.56         68.7
ss_room_low      ss, 27 C, 1.2 V, low    2.167      1.981     4.29        3.96         62.4
ff_room_high     ff, 27 C, 1.2 V, high   2.796      1.854     5.19        4.83         64.9
===============  ======================  =========  ========  ==========  ===========  ========

On the first layout, Rz gm6 ran from 4.29 (ss_room_low) to 5.26 (tt_cold),
a spread of 1.225 against 1.23 on the schematic. Rz is 5.7% to 10.7% above
the schematic's at every point, while gm6 stays within 0.4% of it. A copy
of the netlist with every wiring resistor divided by 1000 brings Rz back
within 0.42% of the schematic (2.1351 kohm at tt) and Rz gm6 to 3.97 to
4.89, so the rise is wiring resistance between ``va``, ``vz`` and the
network. The copy and its run (2 min 31 s) were made by the commands
below.

.. code-block:: sh

   awk '$1 ~ /^Rw/ {$4 = $4/1000} {print}' build/extracted/miller_opamp.spice > /tmp/xr_lowr.spice
   .venv/bin/python -m launchsize.studies.extracted rz --netlist /tmp/xr_lowr.spice --jobs 3 \
     --runs /tmp/xr_rz_lowr

The same copy reads 68.54 deg at tt, against 66.52 deg with the wiring
resistance and 71.08 deg on the schematic. Its gain at tt is the
schematic's 68.58 dB, against 67.96 dB with the wiring resistance.

5. Probe against the broken loop at tt
--------------------------------------

Run 3 takes the decks of study 3 (launchsize.studies.loop_gain) for the
probe and the broken loop, in the follower and in the gain of 4, at tt.
Only the follower's broken-loop lines that read the operating-point
capacitances of M1 are replaced, by sums over its four fingers. The loop
gains are read from the raw files by the study's own reader, and the
probe's phase margin is held within 0.05 deg of ngspice's measure, as in
the study. On commit f8f3cf9 the follower reads 68.87 deg by the probe and
70.22 deg broken (+1.36 deg), 27.32 and 27.48 MHz, and the gain of 4
82.87 deg and 85.56 deg (+2.70 deg), 6.39 and 6.53 MHz, inside the study's
3 deg. The table gives run 3 of the first layout on commit 7f6257f on
both netlists (the schematic with ``--netlist cells/miller_opamp.spice``,
10 s). The schematic's rows equal the tt rows of loop_gain_study.rst.

========  ==========  ========  =========  ==========  =========  ==========  ==========
Config    Netlist     PM probe  PM broken  Broken -    UGF probe  UGF broken  Broken -
                      (deg)     (deg)      probe       (MHz)      (MHz)       probe
========  ==========  ========  =========  ==========  =========  ==========  ==========
follower  extracted   66.52     68.39      +1.87 deg   23.26      23.46       +0.20 MHz
follower  schematic   71.08     72.88      +1.80 deg   25.19      25.32       +0.13 MHz
gain4     extracted   82.87     85.99      +3.12 deg   5.19       5.33        +0.14 MHz
gain4     schematic   84.04     87.01      +2.97 deg   5.58       5.72        +0.14 MHz
========  ==========  ========  =========  ==========  =========  ==========  ==========

In the gain of 4 of the first layout the broken loop's error on the
extracted netlist was past the 3 deg of the study's rule
(loop_gain_study.rst, section 2).

The study's cross-check of the input capacitance ran in this wrapper,
with the study's formula and its 5% tolerance. On commit f8f3cf9 the
admittance reads 164.7 fF and M1's operating point 137.9 fF (-16.3%, past
5%), with 8.0 fF on INN to ground and 27.6 fF in all. The table gives the
first layout's figures.

==========  ================  ====================  ======  ==========================
Netlist     Admittance (fF)   Operating point (fF)  Apart   Study's check
==========  ================  ====================  ======  ==========================
extracted   233.8             204.2                 -12.7%  stops (over 5%)
schematic   202.9             202.5                 -0.2%   passes
==========  ================  ====================  ======  ==========================

The extracted C on INN is 10.3 fF to ground and 30.5 fF in all
(``python -m launchsize.wiring build/extracted/miller_opamp.spice --nets
INN``). The 29.6 fF between the two figures is close to that total, which
M1's operating point does not see.

The study itself does not reach the check on this netlist.
``python3 -m launchsize.studies.loop_gain designs/opamp.toml --netlist
build/extracted/miller_opamp.spice``, with ``--runs``, ``--out``,
``--picture`` and ``--report`` in /tmp, stopped on the work tree of
commit 7f6257f (its studies unchanged) while writing its decks, before any
ngspice run. Its reader of M1 takes every
element of the subcircuit as a subcircuit call and raises the nulling
module's StudyError on the first wiring resistor ("the nulling network
holds Rw0, not a subcircuit call"). Its command line does not catch that
error, so it ends with a Python traceback and exit status 1.

6. Not run
----------

The other points of study 3, its loaded open loop, its closed loop and its
divider were not run on the extracted netlist. Noise, offset, CMRR, PSRR
and slew are not part of these runs (``signoff run`` makes them on the
extracted netlist at the locked corners). Of the figures that run 1
prints as ``na``, only Rz gm6 is measured by another route (run 2, at the
20 points on commit f8f3cf9 and 19 on the first layout).
