Loop gain by probe against the broken loop
==========================================

1. Configurations
-----------------

The amplifier is the engine's design of ``miller_opamp`` (launchsize size)
with the series nulling form (Nulling network tracking, section 5), on
SKY130 at 1.2 V, at the VCM of its sizing record (0.83 V). It is run in
two configurations, each driving CL = 2 pF.

=============  =============================================================
Configuration  Feedback
=============  =============================================================
follower       OUT drives INN directly, as in the loop bench of the sign-off
               (benches/loop.sp)
gain4          a non-inverting gain of 4. OUT drives INN through a divider of
               four equal res_high_po_0p35 devices (0.35 um by 9.08 um,
               10.0 kOhm each at tt and 27 C), three from OUT to the tap and
               one from the tap to a reference at VCM. INP is held at VCM,
               so OUT sits at VCM and the divider carries no DC current.
=============  =============================================================

The divider is the form that the variable-gain stage will use. Its units
are equal, so its ratio is 1/4 whatever the sheet and end resistance of
the corner. The divider was first planned with a reference of 0.85 V,
the design's VCM at that time. The design has since moved to 0.83 V
(doc/crossings/engine_design.rst, section 5), and the divider is referred
to that VCM so that the amplifier is biased as in the follower.

The points are the six locked corners (signoff/opamp.limits.toml) and the
two crossing rows of the sign-off configuration that hold the phase margin
at its extremes, ss_cold_114 (ss, -40 C, 1.14 V, nominal R and C) and
ff_hot_126_low (ff, 125 C, 1.26 V, low R and C). With two configurations
that is 16 points.

2. Method
---------

2.1 Loop gains
~~~~~~~~~~~~~~

Three loop gains T are taken at each point where they apply, each as
-return/forward so that T is the positive loop gain at DC. The unity
crossing of abs(T) is the first falling one, found by linear interpolation
of log abs(T) against log frequency over 100 points a decade from 1 Hz to
10 GHz, and the phase margin is 180 deg plus the unwrapped phase of T
there.

probe
    The loop probe of the sign-off's loop bench in the real loop (Striving
    for Small-Signal Stability, Tian and others, double injection). In the
    follower it lies between OUT and INN. In gain4 it lies between the
    divider's tap and INN. Every element of the real loop is in place,
    including the input capacitance of M1 on the tap or on OUT.

broken
    The amplifier alone, driven at INN through 1 F from an AC source and
    held at its DC point by a servo through 1 GH. The servo is an ideal
    voltage source that returns VCM + beta (VOUT - VCM) to INN, with beta
    1 in the follower and 1/4 in gain4, so that the bias equals that of the
    real loop and nothing of the feedback network loads OUT. T is beta
    times -v(OUT)/v(INN), the open-loop gain times the divider's ideal
    ratio.

loaded
    gain4 at tt only. The open loop with the feedback network's loading on
    both sides, as in the two-port analysis of series-shunt feedback. OUT
    drives the real divider, whose tap is left open. INN is driven through
    a copy of the divider, whose top is driven by the AC source and held by
    the servo at the DC of OUT, so that INN sees the divider's own source
    impedance. T is -v(OUT) over the AC drive at the copy's top. In the
    follower the feedback network is a wire, so this method equals the
    broken loop by construction and is not run (design review 18).

In the follower the broken loop leaves out what INN loads OUT with, which
is the input capacitance of the pair. It is measured at each point from
the broken loop's own AC run, as the imaginary part of the admittance into
INN over 2 pi f at the probe's unity crossing. It is compared at every
point with a figure from the operating point of M1. Each of its gate
capacitances to source, drain and body (overlap included) is weighted by
one less the AC gain from the gate to that node at the same frequency,
since the tail follows the gate by about half and X moves against it.

2.2 Closed loop
~~~~~~~~~~~~~~~

At tt both configurations are also run closed, with an AC source and with
a small step at INP (10 mV at OUT, a rise of 100 ps). The peaking Mp of
abs(VOUT/VINP) over its value at 1 Hz, and the overshoot of the step over
its final value, are each turned into the damping ratio of a second-order
loop, and that into the loop's phase margin, as a second look at the probe.
For a loop of two poles the closed loop has the damping ratio zeta, with

- Mp = 1 / (2 zeta sqrt(1 - zeta^2)) for zeta below 1/sqrt(2),
- overshoot = exp(-pi zeta / sqrt(1 - zeta^2)) for zeta below 1,
- PM = atan(2 zeta / sqrt(sqrt(1 + 4 zeta^4) - 2 zeta^2)).

A closed loop without peaking gives only a bound, a phase margin above
65.5 deg, and a step without overshoot a phase margin above 76.3 deg.
Peaking below 1e-4 and overshoot below 0.01% are counted as none, which
lowers those bounds to 65.3 deg and 74.9 deg.

2.3 Checks of the method
~~~~~~~~~~~~~~~~~~~~~~~~

The probe's runs also print the phase margin that ngspice's own measure
finds on the same vectors, as the sign-off's loop bench does, and the
study stops if the two differ by more than 0.05 deg. It stops as well
if the two figures of the input capacitance differ by more than 5%. The
ratio of the
divider is taken at each point from a DC sweep of the divider alone. In
gain4 at tt the loaded open loop must agree with the probe within 1 deg.
That agreement is required of the gain4 configuration only, because in
the follower it holds by construction.

2.4 Verdict rule
~~~~~~~~~~~~~~~~

The rule below was written before the study was first run.

The claim is that a broken loop misreports the phase margin of the
amplifier in its real feedback. It is supported where, at some point of
either configuration, the broken loop's phase margin differs from the
probe's by more than 3 deg, or is at least 60 deg where the probe's is
below 60 deg, or the reverse. The error of the broken loop is its phase
margin less the probe's, and the largest error is the one of greatest
size over the 16 points. If the claim is not supported, the report says so
with the largest error, and the project row study:loop_gain_claim with
that figure goes into signoff/pending.

3. Results
----------

.. generated by launchsize.studies.loop_gain: begin

This part of the report is generated by the command below, run on 2026-12-26
at commit d7e10bc.

::

    python3 -m launchsize.studies.loop_gain designs/opamp.toml --runs /tmp/loop_gain_study --jobs 6

The table gives the phase margin (deg) and the unity-gain frequency (MHz) of
the probe and of the broken loop at every point, with the broken loop's
error in phase margin. Cin is the input capacitance of the pair at the
probe's crossing, which the follower's broken loop leaves off OUT, against
CL = 2 pF.

========  ==============  ========  =========  =====  =========  ==========  =============  ==============  ==============
Config    Point           PM probe  PM broken  Error  UGF probe  UGF broken  T0 probe (dB)  T0 broken (dB)  Cin
========  ==============  ========  =========  =====  =========  ==========  =============  ==============  ==============
follower  tt              71.1      72.9       +1.80  25.19      25.32       68.6           68.6            203 fF (10.1%)
follower  ss_hot          77.5      79.1       +1.67  20.63      20.68       67.8           67.8            195 fF (9.7%)
follower  ff_cold         64.8      66.9       +2.03  31.72      31.99       69.0           69.0            209 fF (10.5%)
follower  tt_cold         72.8      75.1       +2.30  34.48      34.79       65.9           65.9            221 fF (11.0%)
follower  tt_hot          64.7      66.6       +1.91  23.22      23.41       63.8           63.8            195 fF (9.7%)
follower  ss_room         73.2      75.0       +1.78  25.34      25.46       68.2           68.2            206 fF (10.3%)
follower  ss_cold_114     76.7      78.8       +2.08  29.99      30.19       62.2           62.2            249 fF (12.4%)
follower  ff_hot_126_low  62.2      64.1       +1.85  22.28      22.45       66.5           66.5            193 fF (9.6%)
gain4     tt              84.0      87.0       +2.97  5.58       5.72        52.7           56.5
gain4     ss_hot          86.8      89.3       +2.52  4.21       4.30        52.2           55.8
gain4     ff_cold         81.8      85.2       +3.35  7.29       7.49        52.9           56.9
gain4     tt_cold         86.2      89.9       +3.75  6.49       6.63        50.7           53.9
gain4     tt_hot          83.7      85.9       +2.20  5.11       5.28        48.5           51.8
gain4     ss_room         84.7      87.5       +2.87  5.54       5.68        52.2           56.1
gain4     ss_cold_114     85.0      89.0       +3.96  6.30       6.44        46.9           50.2
gain4     ff_hot_126_low  81.9      84.1       +2.23  5.24       5.42        49.7           54.5
========  ==============  ========  =========  =====  =========  ==========  =============  ==============  ==============

The points are tt (tt, 27 C, 1.2 V, nom); ss_hot (ss, 125 C, 1.2 V, high);
ff_cold (ff, -40 C, 1.2 V, low); tt_cold (tt, -40 C, 1.14 V, nom); tt_hot
(tt, 125 C, 1.14 V, low); ss_room (ss, 27 C, 1.2 V, nom); ss_cold_114 (ss,
-40 C, 1.14 V, nom); ff_hot_126_low (ff, 125 C, 1.26 V, low).

Every loop gain had one unity crossing of abs(T).

Verdict: the claim is supported at 3 of 16 points (gain4 at ff_cold, gain4
at tt_cold, gain4 at ss_cold_114). The largest error of the broken loop is
+3.96 deg (gain4 at ss_cold_114, probe 85.0 deg, broken 89.0 deg).

In gain4 at tt the loaded open loop reads 84.06 deg and 5.58 MHz against the
probe's 84.04 deg and 5.58 MHz, +0.02 deg, within the 1 deg required of it.

The closed loop at tt gives the second look below. The phase margin from
peaking or overshoot is that of a second-order loop with the same figure.
Peaking below 1e-04 and overshoot below 1e-04 count as none, and then give
only the least phase margin of such a loop.

========  ============  ==========  ================  =========  =================  ========
Config    Gain at 1 Hz  Peaking Mp  PM from Mp        Overshoot  PM from overshoot  PM probe
========  ============  ==========  ================  =========  =================  ========
follower  0.9998        1.0000      none, above 65.3  0.12%      73.7               71.1
gain4     3.9916        1.0000      none, above 65.3  0.00%      none, above 74.9   84.0
========  ============  ==========  ================  =========  =================  ========

Over the 8 points Cin is 193 fF to 249 fF from the broken loop's admittance,
and 193 fF to 249 fF from the operating point of M1, whose gate capacitances
to source, drain and body (overlap included) are weighted by one less the AC
gain from the gate to the tail and to X at the same frequency. At tt the two
give 202.9 fF and 202.5 fF, with gains of 0.417 to the tail and -0.470 to X.

In gain4 the broken loop leaves out the pole of the divider's source
resistance (3/16 of its total, 3 units over 1) with Cin at the tap. The
table sets the phase lag of that pole at the probe's crossing, taken with
the follower's Cin, beside the broken loop's error.

==============  ===============  ========  ==============  ================  ===========
Point           Source R (kOhm)  Cin (fF)  Tap pole (MHz)  Lag at UGF (deg)  Error (deg)
==============  ===============  ========  ==============  ================  ===========
tt              7.50             203       104.6           3.05              +2.97
ss_hot          8.73             195       93.7            2.57              +2.52
ff_cold         6.45             209       117.9           3.54              +3.35
tt_cold         7.30             221       98.9            3.76              +3.75
tt_hot          6.77             195       120.8           2.42              +2.20
ss_room         7.26             206       106.6           2.98              +2.87
ss_cold_114     7.07             249       90.6            3.98              +3.96
ff_hot_126_low  7.00             193       118.1           2.54              +2.23
==============  ===============  ========  ==============  ================  ===========

The divider's ratio from its DC sweep is 0.2500 to 0.2500 over the points
(ideal 0.25), and its total resistance 34.4 to 46.5 kOhm.

.. generated by launchsize.studies.loop_gain: end

The picture below gives the three loop gains of gain4 at tt. The probe and
the loaded open loop lie on one another. The broken loop reads about 4 dB
more loop gain at low frequency, where the divider's 40 kOhm loads OUT, and
less phase lag above 10 MHz, where the pole at the tap sets in.

.. image:: loop_gain_study.png

4. Verdict
----------

By the rule of section 2.4 the claim is supported, at 3 of the 16 points,
all of them in gain4 (ff_cold, tt_cold and ss_cold_114). There the broken
loop reads 3.35 deg to 3.96 deg more phase margin than the probe. At the
other 13 points its error is 1.67 deg to 2.97 deg, under the 3 deg of the
rule, and at no point does it fall on the other side of 60 deg. The
support is narrow, and it rests on the gain of 4 alone. At tt the error of
gain4 is 2.97 deg, 0.03 deg under the rule.

The error has one sign and one cause in each configuration. The broken
loop always reads more phase margin than the probe, because it leaves out
a capacitance that the real loop carries. In gain4 that is the pole of the
divider's source resistance (3/16 of its total, 6.4 kOhm to 8.7 kOhm over
the R corners) with the pair's input capacitance at the tap. The phase lag
of that pole at the probe's crossing, computed from the divider's DC
sweep and the follower's Cin, lies within 0.35 deg of the broken loop's
error at every point (table in section 3). The divider's load on OUT
lowers the DC loop gain by 3.2 dB to 4.8 dB, and the broken loop's
crossing lies 2.1% to 3.4% above the probe's. The loaded open loop, which
carries both effects, agrees with the probe within 0.02 deg at tt, so the
textbook two-port analysis of the divider is enough in this
configuration, and it is the broken loop's missing load that misleads.

In the follower the broken loop leaves Cin off OUT, 193 fF to 249 fF
(9.6% to 12.4% of CL). That is more than the 0.13 pF to 0.15 pF that the
design review estimated, because the tail follows the gate by less than
half and X moves against it, so that more than half of Cgs and more than
Cgd of M1 load the gate (section 3 gives the gains at tt). The broken
loop reads 1.67 deg to 2.30 deg too much phase margin, under the rule.
That is still a large part of the design's own margin. At ff_hot_126_low
the probe reads 62.2 deg, 2.2 deg over the limit, and the broken loop
64.1 deg, nearly twice the margin that the amplifier has.

The closed loop at tt gives a second look. The follower's step overshoots
by 0.12%, which a second-order loop has at 73.7 deg of phase margin,
2.6 deg above the probe's 71.1 deg. The amplifier's loop has more poles
than two and a zero, so this conversion is only approximate at so small an
overshoot. Neither
configuration peaks in its closed-loop gain, as a loop above 65.3 deg
would not, and the gain of 4 does not overshoot, as a loop above 74.9 deg
would not. Those are bounds only, and they agree with the probe's 71.1 deg
and 84.0 deg.

5. What was run and what was not
--------------------------------

The figures in sections 3 and 4 come from the one run named in section 3,
43 ngspice runs of the engine's netlist (cells/miller_opamp.spice) at its
VCM of 0.83 V: the probe and the broken loop in both configurations at the
8 points, the divider alone at each, and at tt the loaded open loop and
the two closed loops.

- The loaded open loop and the closed loops were run at tt only. The
  other 7 points have the probe and the broken loop alone.
- The input capacitance of the pair in gain4 was not measured at the tap.
  The hand figure of the tap's pole takes the follower's Cin at the
  follower's crossing, about five times the frequency of gain4's.
- The divider's units were simulated on the schematic only. Their layout,
  the parasitic capacitance of its wiring and its mismatch were not part
  of the study, nor were Monte Carlo, other gains than 4 or other loads.
- The follower's probe reads the same phase margin as the sign-off's loop
  bench, because it is the same circuit and the same control lines (a test
  compares the lines). The study did not run the sign-off itself.
- Every probe run was checked against ngspice's own measure of the same
  vectors (within 0.05 deg), and every follower Cin against the operating
  point of M1 (within 5%).

The study runs outside CI. Its phase-margin reader, the second-order
conversions, the verdict rule and the pick of the largest error, the
input-capacitance formula, the report and the divider's ratio against a
hand calculation from the kit's resistor model are tested in
tests/test_loop_gain_study.py, which runs in CI. The divider test runs
ngspice at tt.

6. Reproducing the study
------------------------

After ``make size`` and with cells/miller_opamp.spice in place,
``make study-loop-gain JOBS=6`` runs the study with six ngspice runs at
once (all usable cores without JOBS) and writes build/study/loop_gain.csv,
the picture and the generated part of section 3. It took 19 s on six
cores.
