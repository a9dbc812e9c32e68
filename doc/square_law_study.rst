Square law against the gm/ID tables
===================================

1. Designs
----------

The amplifier is ``miller_opamp``, the two-stage Miller amplifier with a
triode nulling device, on SKY130 at 1.2 V with CL = 2 pF. Four designs of
it are sized for the same locked limits (signoff/opamp.limits.toml) and
compared at the six locked corners. Three follow the square-law procedure
of "Design and Performance Evaluation of 2-Stage OPAMP with Nulling
Resistor and Miller Capacitance", section IV.B, steps 1 to 15, as coded in
launchsize/squarelaw.py. They differ only in the constants of the square
law, and each is drawn at the length where its constants hold.

=========  ==================================================  ==========
Design     Constants of the square law                         Length
=========  ==================================================  ==========
paper      K'n 270 and K'p 70 uA/V2, VT 0.5 V, lambda 0.1/V,   1 um
           as given for the paper's own process
fit_1um    K', VT and lambda fitted to the kit's tables at     1 um
           L = 1 um (section 2.1)
fit_035um  the same fit at L = 0.35 um                         0.35 um
engine     none: the gm/ID engine's design (launchsize size)   its own
=========  ==================================================  ==========

The three square-law designs take the targets that the procedure reads
from the design file: the limits raised by the design's margins, Cc =
2.2 pF, IBIAS = 10 uA and an input window of 100 mV each side of 0.85 V,
the baseline's own VCM. The engine's design holds its own VCM of 0.83 V.
Every design is netlisted by the project's writer (launchsize/schematic.py)
with M13 at the engine's size, so that each has the same nulling pair of
M8 and M13, and its benches are written by launchsize/benches.py at its
own VCM. The engine's design has the series nulling form, with a
res_high_po_0p35 under M13 (Nulling network tracking, section 5). The
square-law designs have M13 alone on VDD, because the procedure sizes no
such poly.

2. Method
---------

2.1 K' fit
~~~~~~~~~~

K' and VT of each device are fitted to the tables at tt and 27 C, VSB = 0
and VDS = 0.6 V, at one length. Over the points whose VGS lies 0.1 V to
0.3 V above the model's own threshold at that bias, sqrt(2 ID L/W) is
fitted against VGS by least squares, so that the slope squared is K' and
the crossing of the VGS axis is VT. Lambda is the median of gds/ID over
the same points. The range of 0.1 V to 0.3 V covers the overdrive at
which the procedure places its devices at 1.2 V.

2.2 Prediction at equal bias
~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Every design is simulated in ngspice in the follower at its VCM, at each
locked corner, and the operating point of each device is read (ID, VGS,
VDS, VBS, gm, gds and the model's saturation voltage). At the simulated
drain current of M1, M4 and M6, each model predicts gm, VGS and the
saturation voltage. The square law uses the set's K' and VT, with gm =
sqrt(2 K' (W/L) ID), VOV = sqrt(2 ID / K' (W/L)) as the saturation
voltage and VGS = VT + VOV. The tables find the VGS that carries the same
current per um at the simulated VDS and VSB, and read gm and the
saturation voltage there. M8 and M13 sit at VDS near zero, where gm
vanishes, so they are judged by their channel conductance at the
simulated VGS and VSB. The square law gives K' (W/L) (VGS - VT) and the
tables their triode conductance. The square law has no body effect, so
M13, whose source sits near VA with its body on VSS, is predicted with
the set's VT alone.

Each prediction is written as a ratio of predicted to simulated, and VGS
as an error in mV, in build/study/square_law.csv.

2.3 Rows and figures
~~~~~~~~~~~~~~~~~~~~

Each design's schematic is judged by ``signoff run --only spec`` with the
same benches as the sign-off, on a configuration that includes the locked
limits. The configuration is written into build/study/square_law/ by the
study. GBW is predicted as gm1 / (2 pi Cc) and compared with the loop gain
at 1 MHz times 1 MHz, read in the same operating-point run. Input noise at
100 kHz is compared with the noise bench. For the square-law designs the
procedure's own figures are used, and for every design the engine's model
of the tables (launchsize/sizing.py, predict) is run on its sizes as well.

2.4 Verdict rule
~~~~~~~~~~~~~~~~

The rule below was written before the study was first run.

The claim is that the square law with K' values from another node fails
on short low-threshold devices in moderate inversion at 1.2 V, and that
the tables do not. It is supported where the paper's K' predicts gm, the
saturation voltage or the triode conductance off by more than a factor of
2 (a ratio above 2 or below 0.5) at some device and corner, while the
tables stay within 15% (a ratio of 0.85 to 1.15) at the same point. VGS
errors are reported but do not enter the rule. For each model the worst
ratio (the one farthest from 1 on a log scale) and the share of ratios
beyond 1.25 either way are given as well.

A row of the specification missed by a square-law design is reported
apart according to what the procedure claimed of it. The procedure checks
the gain (its equation 19) and the supply current (equations 11 and 20
with the reference and the M9 branch), and meets the GBW and the
condition on gm6 by construction. It claims nothing of noise and offset.

3. Results
----------

.. generated by launchsize.studies.square_law: begin

This part of the report is generated by the command below, run on 2026-12-26
at commit 19297e7.

::

    python3 -m launchsize.studies.square_law designs/opamp.toml --runs /tmp/square_law_study --jobs 6

The square law was used with these constants. The fitted sets come from the
tables of the kit (section 2).

=========  ===========  ===========  =======  =======  ==============  ==============
Set        K'n (uA/V2)  K'p (uA/V2)  VTn (V)  VTp (V)  lambda n (1/V)  lambda p (1/V)
=========  ===========  ===========  =======  =======  ==============  ==============
paper      270.0        70.0         0.500    0.500    0.100           0.100
fit_1um    232.0        47.1         0.456    0.441    0.108           0.140
fit_035um  226.1        41.6         0.499    0.276    0.204           0.699
=========  ===========  ===========  =======  =======  ==============  ==============

Each design was written by the project's netlist writer with M13 at the
engine's size. The sizes of the main devices (W/L in um) and the figures that
each procedure predicted are listed below.

=========  ==========  ==========  ==========  ============  ===========  =======  =======  ===================
Design     M1          M4          M6          M7            M8           Cc side  VCM (V)  Gain, IDD predicted
=========  ==========  ==========  ==========  ============  ===========  =======  =======  ===================
paper      7.093/1     10.057/1    165.876/1   277.458/1     40.638/1     33.02    0.85     68.4 dB, 427 uA
fit_1um    8.255/1     13.277/1    232.248/1   164.086/1     49.52/1      33.02    0.85     64.2 dB, 449 uA
fit_035um  2.965/0.35  1.655/0.35  51.64/0.35  213.406/0.35  18.451/0.35  33.02    0.85     36.7 dB, 750 uA
engine     40/1.5      128/2       504/1.5     128/2         29/0.35      40       0.83     see predicted.csv
=========  ==========  ==========  ==========  ============  ===========  =======  =======  ===================

Widths below the least finger of the writer were raised to 0.42 um: fit_035um
(M10 0.35 um).

Prediction error at the simulated bias, over gm, saturation voltage and triode
conductance of every design and locked corner, is summarized below. A share is
the part of the 192 ratios of a model beyond 1.25 either way.

====================  ===========  ================================  =====  ====================
Model                 Worst ratio  Where                             Share  Worst VGS error (mV)
====================  ===========  ================================  =====  ====================
paper K'              0            gtriode M8, paper at tt           51%    +247
K' fitted at 1 um     0            gtriode M8, paper at tt           42%    +269
K' fitted at 0.35 um  0            gtriode M8, fit_035um at tt_cold  46%    -279
gm/ID tables          0.884        vdsat M4, fit_035um at tt_cold    0%     -15
====================  ===========  ================================  =====  ====================

Least and greatest ratio of each model over the four designs and six corners,
by device and quantity (VGS as an error in mV):

===========  =============  =============  =============  =============
Figure       paper          fit_1um        fit_035um      tables
===========  =============  =============  =============  =============
gm M1        0.925 to 1.56  0.858 to 1.45  0.847 to 1.43  0.994 to 1.02
vdsat M1     0.728 to 1.35  0.786 to 1.46  0.796 to 1.48  0.956 to 1.01
vgs M1       -81 to +53     -114 to +16    -70 to +60     -15 to +1
gm M4        0.965 to 1.72  0.792 to 1.41  0.744 to 1.33  0.999 to 1.09
vdsat M4     0.663 to 1.26  0.808 to 1.53  0.86 to 1.63   0.884 to 1
vgs M4       -88 to +247    -123 to +269   -279 to +133   -6 to +5
gm M6        1.01 to 1.94   0.829 to 1.59  0.778 to 1.5   0.985 to 1
vdsat M6     0.661 to 1.19  0.806 to 1.45  0.858 to 1.54  1 to 1.01
vgs M6       -87 to +187    -119 to +154   -275 to +3     -0 to +11
gtriode M8   0 to 0.0901    0 to 1.07      0 to 400       0.971 to 1.01
gtriode M13  0 to 4.9       0 to 7.78      0 to 4.16      0.99 to 1
===========  =============  =============  =============  =============

Verdict: the claim is supported at 33 points (gtriode of M13, gtriode of M8).
The largest error is in gtriode of M8 in the paper design at tt, where the
paper's K' puts the device below its threshold, with no conductance, and the
tables give 0.996 of the simulated value.

The rows of the specification were judged by signoff run --only spec on the
schematic of each design at the six locked corners. Each entry gives the worst
figure and whether the row was met.

====================  ===================  ===================  ===================  ==============
Row                   paper                fit_1um              fit_035um            engine
====================  ===================  ===================  ===================  ==============
dc_gain               36.01 missed         43.54 missed         11.67 missed         63.81 met
unity_gain_frequency  10.27 missed         11.81 missed         7.572 missed         20.63 met
phase_margin          75.62 met            76.97 met            82.45 met            64.65 met
input_noise           30.61 missed         28.35 missed         59.86 missed         17.11 met
supply_current        439.1 missed         481.6 missed         970.6 missed         242 met
offset_sigma          3.587 missed         3.329 missed         8.725 missed         1.187 met
cmrr (stretch)        23.5 missed          32.63 missed         14.12 missed         72.37 met
slew_rate (stretch)   3 of 6 not measured  1 of 6 not measured  6 of 6 not measured  11.7 met
psrr (stretch)        41.31 measured       48.04 measured       22.88 measured       70.87 measured
====================  ===================  ===================  ===================  ==============

Against what each square-law procedure claimed:

- paper dc_gain: missed, not predicted by the procedure
- paper unity_gain_frequency: missed, not predicted by the procedure
- paper input_noise: missed, the procedure predicts nothing of it
- paper supply_current: missed, as the procedure's own check predicts
- paper offset_sigma: missed, the procedure predicts nothing of it
- fit_1um dc_gain: missed, not predicted by the procedure
- fit_1um unity_gain_frequency: missed, not predicted by the procedure
- fit_1um input_noise: missed, the procedure predicts nothing of it
- fit_1um supply_current: missed, as the procedure's own check predicts
- fit_1um offset_sigma: missed, the procedure predicts nothing of it
- fit_035um dc_gain: missed, as the procedure's own check predicts
- fit_035um unity_gain_frequency: missed, not predicted by the procedure
- fit_035um input_noise: missed, the procedure predicts nothing of it
- fit_035um supply_current: missed, as the procedure's own check predicts
- fit_035um offset_sigma: missed, the procedure predicts nothing of it

GBW (gm1 over 2 pi Cc against |T| at 1 MHz in the follower) and input noise at
100 kHz (against the noise bench) are compared as ratios predicted over
simulated, least to greatest over the six corners. The procedure's noise is
the thermal noise of the pair and mirror with gamma 2/3 alone.

=========  ==============  ============  ================  =============
Design     GBW, procedure  GBW, tables   Noise, procedure  Noise, tables
=========  ==============  ============  ================  =============
paper      0.99 to 1.94    1.16 to 1.52  0.36 to 0.56      1.00 to 1.01
fit_1um    0.88 to 1.72    1.10 to 1.38  0.39 to 0.60      1.00 to 1.01
fit_035um  1.32 to 6.05    1.53 to 5.11  0.17 to 0.31      0.73 to 1.11
engine     none            1.06 to 1.10  none              1.00 to 1.00
=========  ==============  ============  ================  =============

.. generated by launchsize.studies.square_law: end

The picture below gives the gm ratio of M1, M4 and M6 against their
simulated gm/ID at each corner, for the three sets of constants and the
tables. The shaded band is the 15% of the verdict rule and the dashed
lines its factor of 2.

.. image:: square_law_study.png

4. Verdict
----------

By the rule of section 2.4 the claim is supported, at 33 points. Every one
of them is the triode conductance of the nulling pair. M8 accounts for 24,
one at each corner of each design. With the paper's VT of 0.5 V, the
simulated VSG of M8 (0.22 V to 0.51 V over the four designs) leaves it at
or below threshold, so the square law gives it no conductance at all while
it conducts in simulation. M13 accounts for the other 9. Its source sits
0.44 V to 0.71 V above its body on VSS, which raises its threshold to
0.55 V to 0.64 V in the engine's design, and the square law, which has no
body effect, over-predicts its conductance by up to 4.9 times (engine, tt)
or gives none (engine, tt_hot). The tables stay within 0.971 to 1.01 for
M8 and 0.99 to 1 for M13 at the same points.

No supporting point comes from the saturated devices. On M1, M4 and M6
the paper's K' gives gm 0.925 to 1.94 times and the saturation voltage
0.661 to 1.35 times the simulated value, and misses VGS by -88 mV to
+247 mV. The tables give 0.884 to 1.09 and miss VGS by at most 15 mV. A
VGS error of a fifth of the supply is large at 1.2 V, but these errors lie
inside the factor of 2 of the rule, so they do not count toward the
verdict.

The fitted constants do not repair the square law. On the saturated
devices they are about as far off as the paper's (42% and 46% of ratios
beyond 1.25, against 51%), and on the nulling pair they miss by more than
a factor of 2 at 20 of 24 points for M8 and at 10 and 6 of 24 points for
M13. What fails is the square-law form near threshold and its want of body
effect, more than K' values taken from another process. The claim as
worded names the foreign K'. The study supports it for the triode devices
with any of the three sets, and finds no case where the foreign K' alone,
fitted anew, would have been good enough.

The rows tell the same story at the level of the amplifier. Each
square-law design misses five of the six binding rows and meets only the
phase margin, while the engine's design meets all six at every locked
corner. The supply-current misses are those that the procedure's own check
predicts (427 uA asked by equation 11 for the paper's design, 434 uA to
439 uA simulated). The gain miss of the paper's and the 1 um designs is not
predicted. The procedure's equation 19 gives 68.4 dB for the paper's
design, and 36.0 dB was simulated. In the follower at 0.85 V, M6 of the
paper's design has 0.35 V across it against a saturation voltage of
0.27 V at tt, so its gm/gds falls to 14 (66 in the engine's design), an
outcome of the VGS and saturation-voltage errors above. The same low
second-stage gain (gm6/gds6 of 4.0 to 25 in the 1 um designs and 1.1 to 3.5
in fit_035um over the six corners, against 35 to 73 in the engine's) is where gm1 / (2 pi Cc) stops giving the loop gain at 1 MHz.
The tables read the GBW of those designs 1.10 to 1.52 times (1.53 to 5.11
in fit_035um) while their gm1 is within 2%, so that error is of the GBW
formula and not of the tables. On the engine's design the same formula
reads 1.06 to 1.10. The procedure's noise counts only the thermal noise of
the pair and its mirror and reads 0.17 to 0.60 of the noise bench, against
0.73 to 1.11 for the engine's model of the tables.

5. What was run and what was not
--------------------------------

The figures in section 3 and in this section come from the one run named
in section 3, which simulated 24 operating points (four designs at six
locked corners) and ran ``signoff run --only spec`` once for each design.
The tables were the project's own (``make tables``), and the engine's
design that of ``make size`` at the same commit.

- The 55 points of the crossings, Monte Carlo beyond the offset row of the
  sign-off, layout and extraction were not run for the square-law designs.
- The slew-rate stretch row is reported not measured for the square-law
  designs, because their follower output never reached 90% of the 0.3 V
  step at some corners (the measures t_rise_90 and t_fall_90 found
  nothing), so sign-off gives no figure for them. The area row needs a
  layout and is not measured for any design.
- K' and VT were fitted at tt and 27 C only, at VSB = 0. M13 was
  predicted by the square law with the set's VT alone, as the procedure
  would, and not with a body-effect term.
- The tables were swept by ngspice from the same models that simulate the
  designs, so their agreement with the simulation tests the interpolation
  and the bias they are read at, not the models. One table prediction is
  compared with a second ngspice run at the same bias in
  tests/test_square_law_study.py.
- Widths that the procedure set below 0.42 um were raised to 0.42 um, the
  least finger of the netlist writer (M10 of fit_035um).

The study runs outside CI. Its fit, rules, worst-ratio pick, report reader
and one gm and one triode conductance against a hand calculation are
tested in tests/test_square_law_study.py, which runs in CI.

6. Reproducing the study
------------------------

After ``make size``, ``make study-square-law JOBS=6`` runs the study with
six ngspice runs at once (all usable cores without JOBS) and writes build/study/square_law.csv (every prediction),
build/study/square_law_rows.csv (the sign-off rows), the picture and the
generated part of section 3. It takes under a minute on six cores.
