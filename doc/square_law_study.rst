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
own VCM.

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

Not run yet.

.. generated by launchsize.studies.square_law: end
