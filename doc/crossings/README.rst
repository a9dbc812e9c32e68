Crossing runs of the second prototype
=====================================

1. Design
---------

The amplifier is ``miller_opamp`` at the sizes of the second prototype
(launchsize architecture, section 2.4), entered by hand in
``prototype2.spice``. Every transistor is an ``nfet_01v8_lvt`` or
``pfet_01v8_lvt``, and Cc is a 33 um by 33 um ``cap_mim_m3_1``. Drain and
source areas are left at zero, so junction capacitance is not modelled.
The testbench feeds 10 uA from VDD into the M12 diode, holds INP at 0.85 V
and loads OUT with 2 pF.

The files are listed below.

=====================  ===================================================
File                   Contents
=====================  ===================================================
``prototype2.spice``   subcircuit ``miller_opamp`` (VDD VSS INP INN OUT IBIAS)
``loop_follower.sp``   follower loop bench with operating-point figures
``run.sh``             driver for one point or for every point below
``tian_check.sp``      double injection against the return ratio
``rz_check.sp``        triode resistance of M8 by a drain step
=====================  ===================================================

2. Testbench
------------

OUT drives INN through a probe made of a zero-volt source (``Vprobe``) and a
current source into OUT (``Iprobe``). Two AC runs from 1 Hz to 10 GHz at 100
points a decade are made, the first with voltage injection and the second
with current injection. The loop gain is combined from the two as

    T = (Tv Ti - 1) / (Tv + Ti + 2)

where Tv = -v(OUT)/v(INN) in the first run and Ti is the current into OUT
divided by the current into INN in the second. The two runs and their
combination follow Striving for Small-Signal Stability (Tian and others) and
Measurement of Loop Gain in Feedback Systems (Middlebrook).

The combination was checked on a linear two-pole loop with a bilateral
feedback network (``tian_check.sp``), against the return ratio of a copy
whose controlled source is driven from a test source. Over 1 kHz to 1 GHz
the two agree within a relative error of 3.4e-15, while voltage injection
alone is off by a factor of up to 8.8 there. The command is
``ngspice -b tian_check.sp`` in this folder.

The triode resistance of M8 is read as 1/gds at its operating point. At
tt, 27 C it was checked by ``rz_check.sp``, which steps the drain of M8 by
1 mV around its bias and divides the step by the change of current. The
step gives 1.681 kohm and 1/gds 1.677 kohm. The command is ``ngspice -b
rz_check.sp`` in the run folder of that point (``RUN_ROOT/tt_nom_27C_1.2V``),
after ``run.sh tt 27 1.2 nom``. The supply current agrees with the sum of
the branch currents by design, 10 uA + 60 uA + 120 uA + 10 uA = 200 uA,
against 199 uA at tt, 27 C.

The figures are printed as ``RESULT name = value`` and are defined below.

==============================  ==============================================
Figure                          Definition
==============================  ==============================================
gain                            20 log10 of abs(T) at 1 Hz
UGF                             first frequency at which abs(T) falls to 1
PM                              180 deg plus the unwrapped phase of T at UGF
UGF vi, PM vi                   the same from Tv alone (voltage injection)
crossings                       number of unity crossings of abs(T)
IDD                             current out of the VDD source, IBIAS included
VSG8                            v(VZ) - v(VC), with VZ equal to VA at DC
VTH8                            magnitude of the BSIM4 ``vth`` of M8
Rz                              1/gds of M8 at its operating point (VDS = 0)
Rz gm6                          gm of M6 divided by gds of M8
VDS9-VDSAT9                     ``vds`` minus the BSIM4 ``vdsat`` of M9
ID10                            drain current of M10, 10 uA by design
==============================  ==============================================

A point passes when gain is at least 60 dB, UGF at least 20 MHz, PM at least
60 deg and IDD at most 250 uA. The Misses column names the figures that do
not.

The passives column gives the R and C parameter files of the kit
(``nom``, ``low`` or ``high``). The kit library has no section that joins
ss or ff transistors with low or high passives, so ``run.sh`` copies the
transistor section and swaps in ``parameters_res_*``,
``parameters_cap_*`` and ``res_*__cap_*``. Cc is then 1.945 pF (low),
2.198 pF (nom) and 2.465 pF (high).

3. Results
----------

Every point below has a single unity crossing of abs(T).

3.1 Locked corners
~~~~~~~~~~~~~~~~~~

The three corners of the specification give the loop figures below.

=======  ========  =====  =======  =========  =========  ========  ============  ===========  ========  ======
Process  Passives  T (C)  VDD (V)  Gain (dB)  UGF (MHz)  PM (deg)  UGF vi (MHz)  PM vi (deg)  IDD (uA)  Misses
=======  ========  =====  =======  =========  =========  ========  ============  ===========  ========  ======
tt       nom       27     1.2      64.0       29.2       66.5      28.4          69.5         199       none
ss       high      125    1.2      62.6       21.6       65.6      21.1          67.9         201       none
ff       low       -40    1.2      64.6       40.6       66.9      39.2          70.9         197       none
=======  ========  =====  =======  =========  =========  ========  ============  ===========  ========  ======

The voltage-injection figures fall within 0.8% in UGF and 1.6 deg in PM of
those recorded for the second prototype (launchsize architecture, section
2.4), and gain and IDD agree exactly. The recorded figures came from voltage
injection, which reads 2.4 deg to 4.0 deg more phase margin than the double
injection at these corners. The bias figures at the same corners are given
below.

=======  ========  =====  =======  ======  ======  ======  ========  ========  =========  ======  ================  =========
Process  Passives  T (C)  VDD (V)  VA (V)  VB (V)  VC (V)  VSG8 (V)  VTH8 (V)  Rz (kohm)  Rz gm6  VDS9-VDSAT9 (mV)  ID10 (uA)
=======  ========  =====  =======  ======  ======  ======  ========  ========  =========  ======  ================  =========
tt       nom       27     1.2      0.638   0.663   0.097   0.541     0.427     1.68       2.50    -25               8.08
ss       high      125    1.2      0.714   0.725   0.218   0.496     0.322     1.55       2.00    58                9.47
ff       low       -40    1.2      0.609   0.643   0.060   0.549     0.468     1.89       3.26    -35               6.92
=======  ========  =====  =======  ======  ======  ======  ========  ========  =========  ======  ================  =========

M9 is already out of saturation at tt, 27 C, where ID10 is 8.1 uA instead of
10 uA.

3.2 Cold crossings
~~~~~~~~~~~~~~~~~~

The loop figures at -40 C are given below.

=======  ========  =====  =======  =========  =========  ========  ============  ===========  ========  ========
Process  Passives  T (C)  VDD (V)  Gain (dB)  UGF (MHz)  PM (deg)  UGF vi (MHz)  PM vi (deg)  IDD (uA)  Misses
=======  ========  =====  =======  =========  =========  ========  ============  ===========  ========  ========
tt       nom       -40    1.2      64.3       104.3      -14.7     104.9         -17.6        193       PM
tt       nom       -40    1.14     61.4       97.5       -23.5     98.3          -28.0        192       PM
ff       nom       -40    1.14     62.6       62.0       66.6      57.7          76.8         195       none
ss       nom       -40    1.14     55.6       84.4       -19.3     84.7          -23.6        191       gain, PM
ss       nom       -40    1.2      62.8       99.9       -29.6     100.9         -34.8        191       PM
=======  ========  =====  =======  =========  =========  ========  ============  ===========  ========  ========

The bias figures at -40 C are given below.

=======  ========  =====  =======  ======  ======  ======  ========  ========  =========  ======  ================  =========
Process  Passives  T (C)  VDD (V)  VA (V)  VB (V)  VC (V)  VSG8 (V)  VTH8 (V)  Rz (kohm)  Rz gm6  VDS9-VDSAT9 (mV)  ID10 (uA)
=======  ========  =====  =======  ======  ======  ======  ========  ========  =========  ======  ================  =========
tt       nom       -40    1.2      0.524   0.619   0.016   0.509     0.566     13.85      24.77   -80               2.38
tt       nom       -40    1.14     0.462   0.586   0.009   0.453     0.566     42.14      75.11   -86               1.43
ff       nom       -40    1.14     0.547   0.601   0.038   0.509     0.468     3.11       5.35    -57               5.10
ss       nom       -40    1.14     0.376   0.582   0.002   0.375     0.665     4003       7354    -94               0.27
ss       nom       -40    1.2      0.439   0.613   0.003   0.436     0.665     625        1151    -93               0.50
=======  ========  =====  =======  ======  ======  ======  ========  ========  =========  ======  ================  =========

On typical silicon at -40 C, VA is 0.524 V and the threshold of M8 is
0.566 V. With VC pulled within 16 mV of ground, VSG8 is still 57 mV under
the threshold, so M8 runs in weak inversion. Rz rises to 13.8 kohm and Rz
gm6 to 25, and the phase margin is -15 deg at 1.2 V and -24 deg at 1.14 V.
The M8 conduction loss therefore occurs on tt as well as on ss, and the
amplifier fails inside the operating range at tt, -40 C.

At ff, -40 C and 1.14 V the loop passes with 67 deg, but M9 is 57 mV below
its saturation voltage and ID10 is 5.1 uA. At ss, -40 C the loop fails at
both supplies, with M8 fully off (VSG8 near 0.4 V against a threshold of
0.665 V).

3.3 Passives crossing
~~~~~~~~~~~~~~~~~~~~~

The loop figures of ss transistors with low and with nominal passives are
given below.

=======  ========  =====  =======  =========  =========  ========  ============  ===========  ========  ======
Process  Passives  T (C)  VDD (V)  Gain (dB)  UGF (MHz)  PM (deg)  UGF vi (MHz)  PM vi (deg)  IDD (uA)  Misses
=======  ========  =====  =======  =========  =========  ========  ============  ===========  ========  ======
ss       low       27     1.2      63.6       79.2       24.6      77.9          30.6         195       PM
ss       low       125    1.2      62.6       25.7       57.2      25.1          59.9         201       PM
ss       nom       27     1.2      63.6       79.6       25.1      78.3          31.2         195       PM
ss       nom       125    1.2      62.6       23.5       61.6      22.9          64.2         201       none
=======  ========  =====  =======  =========  =========  ========  ============  ===========  ========  ======

The bias figures of the same points are given below.

=======  ========  =====  =======  ======  ======  ======  ========  ========  =========  ======  ================  =========
Process  Passives  T (C)  VDD (V)  VA (V)  VB (V)  VC (V)  VSG8 (V)  VTH8 (V)  Rz (kohm)  Rz gm6  VDS9-VDSAT9 (mV)  ID10 (uA)
=======  ========  =====  =======  ======  ======  ======  ========  ========  =========  ======  ================  =========
ss       low       27     1.2      0.553   0.630   0.033   0.519     0.526     5.66       8.65    -89               3.89
ss       low       125    1.2      0.714   0.725   0.218   0.496     0.322     1.55       2.00    58                9.47
ss       nom       27     1.2      0.553   0.630   0.033   0.519     0.526     5.66       8.65    -89               3.89
ss       nom       125    1.2      0.714   0.725   0.218   0.496     0.322     1.55       2.00    58                9.47
=======  ========  =====  =======  ======  ======  ======  ========  ========  =========  ======  ================  =========

Both ss points with low passives miss the phase margin while the supply
current stays between 195 uA and 201 uA. An operating-point bench on the
supply current passes both. At 27 C the miss comes from the ss
transistors, because nominal C gives the same 25 deg. At 125 C the low C
moves the margin from 61.6 deg to 57.2 deg. Note that the supply current
stays within 191 uA to 202 uA at every point of this document, including
those with a negative phase margin, so it cannot reveal any loop failure.

3.4 Temperature steps
~~~~~~~~~~~~~~~~~~~~~

The phase margin falls below 60 deg on tt below about -11 C and on ss below
about 39 C. The loop figures of the steps are given below.

=======  ========  =====  =======  =========  =========  ========  ============  ===========  ========  ======
Process  Passives  T (C)  VDD (V)  Gain (dB)  UGF (MHz)  PM (deg)  UGF vi (MHz)  PM vi (deg)  IDD (uA)  Misses
=======  ========  =====  =======  =========  =========  ========  ============  ===========  ========  ======
tt       nom       -20    1.2      64.3       88.3       27.6      86.6          34.4         195       PM
tt       nom       -15    1.2      64.2       81.5       43.3      78.2          54.0         195       PM
tt       nom       -10    1.2      64.2       66.0       62.5      61.3          74.0         196       none
tt       nom       -5     1.2      64.2       51.0       74.6      47.4          82.8         196       none
tt       nom       0      1.2      64.2       41.8       77.3      39.5          83.1         197       none
tt       nom       10     1.2      64.1       33.8       73.7      32.5          77.6         198       none
ss       nom       30     1.2      63.6       75.6       33.5      73.7          41.6         195       PM
ss       nom       35     1.2      63.6       66.7       48.9      63.5          59.6         196       PM
ss       nom       40     1.2      63.7       58.3       63.8      54.1          75.4         196       none
ss       nom       45     1.2      63.7       46.5       74.6      43.1          83.0         197       none
ss       nom       50     1.2      63.7       38.8       77.7      36.5          83.8         197       none
ss       nom       75     1.2      63.6       27.3       68.3      26.4          71.5         199       none
ss       nom       100    1.2      63.3       24.8       63.5      24.2          66.2         200       none
=======  ========  =====  =======  =========  =========  ========  ============  ===========  ========  ======

The bias figures of the steps are given below.

=======  ========  =====  =======  ======  ======  ======  ========  ========  =========  ======  ================  =========
Process  Passives  T (C)  VDD (V)  VA (V)  VB (V)  VC (V)  VSG8 (V)  VTH8 (V)  Rz (kohm)  Rz gm6  VDS9-VDSAT9 (mV)  ID10 (uA)
=======  ========  =====  =======  ======  ======  ======  ========  ========  =========  ======  ================  =========
tt       nom       -20    1.2      0.558   0.628   0.030   0.528     0.525     4.92       8.27    -73               4.03
tt       nom       -15    1.2      0.567   0.630   0.035   0.532     0.514     4.06       6.73    -70               4.48
tt       nom       -10    1.2      0.575   0.633   0.040   0.535     0.504     3.43       5.60    -67               4.94
tt       nom       -5     1.2      0.584   0.636   0.046   0.538     0.493     2.96       4.77    -63               5.41
tt       nom       0      1.2      0.592   0.640   0.052   0.540     0.483     2.60       4.14    -59               5.87
tt       nom       10     1.2      0.609   0.647   0.067   0.543     0.462     2.11       3.27    -49               6.77
ss       nom       30     1.2      0.558   0.631   0.036   0.522     0.520     5.08       7.72    -88               4.13
ss       nom       35     1.2      0.566   0.634   0.041   0.525     0.509     4.31       6.48    -85               4.53
ss       nom       40     1.2      0.574   0.637   0.046   0.528     0.499     3.73       5.54    -82               4.93
ss       nom       45     1.2      0.583   0.640   0.052   0.531     0.488     3.27       4.81    -78               5.34
ss       nom       50     1.2      0.591   0.643   0.058   0.533     0.478     2.91       4.24    -74               5.75
ss       nom       75     1.2      0.633   0.663   0.096   0.536     0.426     1.95       2.71    -45               7.65
ss       nom       100    1.2      0.673   0.691   0.150   0.523     0.374     1.63       2.18    0                 8.93
=======  ========  =====  =======  ======  ======  ======  ========  ========  =========  ======  ================  =========

As the temperature falls, Rz gm6 first rises to about 4 and the margin grows
to near 78 deg, because the zero moves down toward the UGF. Below that, M8
leaves strong inversion and the margin falls by 44 deg to 50 deg over the
next 20 C.

3.5 Supply and fast-hot points
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The remaining points of the operating range that were run are given below.

=======  ========  =====  =======  =========  =========  ========  ============  ===========  ========  ========
Process  Passives  T (C)  VDD (V)  Gain (dB)  UGF (MHz)  PM (deg)  UGF vi (MHz)  PM vi (deg)  IDD (uA)  Misses
=======  ========  =====  =======  =========  =========  ========  ============  ===========  ========  ========
tt       nom       -40    1.26     65.7       101.1      15.3      100.2         19.0         194       PM
ss       nom       -40    1.26     65.1       105.7      -30.3     106.9         -35.1        192       PM
ss       nom       125    1.14     59.5       23.1       63.4      22.5          66.1         201       gain
ss       low       125    1.14     59.5       25.2       59.0      24.6          61.9         201       gain, PM
ff       nom       125    1.14     51.8       21.8       58.6      21.4          61.0         201       gain, PM
ff       high      125    1.14     51.8       20.1       62.3      19.6          64.5         201       gain
=======  ========  =====  =======  =========  =========  ========  ============  ===========  ========  ========

The bias figures of these points are given below.

=======  ========  =====  =======  ======  ======  ======  ========  ========  =========  ======  ================  =========
Process  Passives  T (C)  VDD (V)  VA (V)  VB (V)  VC (V)  VSG8 (V)  VTH8 (V)  Rz (kohm)  Rz gm6  VDS9-VDSAT9 (mV)  ID10 (uA)
=======  ========  =====  =======  ======  ======  ======  ========  ========  =========  ======  ================  =========
tt       nom       -40    1.26     0.586   0.655   0.026   0.560     0.566     5.53       9.89    -69               3.75
ss       nom       -40    1.26     0.500   0.644   0.006   0.495     0.665     131        241     -90               0.90
ss       nom       125    1.14     0.651   0.669   0.166   0.485     0.322     1.66       2.12    6                 9.07
ss       low       125    1.14     0.651   0.669   0.166   0.485     0.322     1.66       2.12    6                 9.07
ff       nom       125    1.14     0.821   0.826   0.476   0.344     0.122     1.43       1.73    319               9.95
ff       high      125    1.14     0.821   0.826   0.476   0.344     0.122     1.43       1.73    319               9.95
=======  ========  =====  =======  ======  ======  ======  ========  ========  =========  ======  ================  =========

A supply of 1.26 V does not restore the cold loop. At 125 C and 1.14 V the
gain falls under 60 dB on ss (59.5 dB) and on ff (51.8 dB).

4. Running
----------

Every figure in section 3 was made from the repository root by the command
below, with ``RUN_ROOT`` set to a folder outside the work tree.

.. code-block:: sh

   VCM=0.85 RUN_ROOT=<scratch folder> doc/crossings/run.sh all

``VCM`` is the input common mode in volts, 0.85 for this prototype; run.sh
refuses to run without it. ``run.sh all`` writes ``results.txt`` in ``RUN_ROOT`` and prints it as a
table. One point is run by naming its process, temperature, supply and
passives, for example ``doc/crossings/run.sh ss 125 1.2 low``. Each point
runs ngspice 45 in a folder of its own (``RUN_ROOT/ss_low_125C_1.2V``) with a
``.spiceinit`` that sets ``num_threads=1``, and ``PDK_ROOT`` must point to
the directory that holds ``sky130A``. A point takes about 4 s, and all 31
take about 2 minutes on one core. The driver exits non-zero when ngspice
fails or a figure is missing from its log.

``run.sh grid`` runs the 55 points of ``grid_points.txt``, ``JOBS`` of them
at once (default 1), and writes ``results.txt`` in ``RUN_ROOT`` with a
first line that names the netlist, VCM and commit. A figure that reads an
instance or a node that the amplifier lacks is printed as ``na``, and
run.sh names such figures on standard error. Every other figure must be a
number.

5. The engine's design
----------------------

The runs of the engine's design are kept apart from this prototype's.
``engine_design.rst`` describes them. ``grid_points.txt`` lists the 55
points of its operating-range run and ``engine_grid.txt`` holds the lines
that run.sh printed for them, at the design's VCM. ``gain_attempts.py``
writes the netlists of the four attempts on the fast-hot gain, whose runs
are in ``attempt_*.txt``. ``engine_design.txt`` and
``engine_crossings.txt`` are the runs of the engine's first design, with
M13 at 15/0.35, at VCM 0.85 V.

6. The extracted amplifier
--------------------------

``extracted_runs.rst`` gives the follower loop over the 55 points, Rz gm6
at the locked corners and crossings and the probe against the broken loop
at tt, run on the amplifier that ``signoff extract`` writes with R and C,
with the commands that make them again. ``extracted_grid.txt`` holds the
lines that ``run.sh grid`` printed for it.
