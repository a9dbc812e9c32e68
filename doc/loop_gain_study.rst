Loop gain by probe against the broken loop
==========================================

1. Configurations
-----------------

The amplifier is the engine's design of ``miller_opamp`` (launchsize size),
on SKY130 at 1.2 V, at the VCM of its sizing record (0.83 V). It is run in
two configurations, each driving CL = 2 pF.

=============  =============================================================
Configuration  Feedback
=============  =============================================================
follower       OUT drives INN directly, as in the loop bench of the sign-off
               (benches/loop.sp)
gain4          a non-inverting gain of 4. OUT drives INN through a divider of
               four equal res_high_po_0p35 devices (0.35 um by 9.08 um,
               10.0 kOhm each at tt and 27 C), three from OUT to the tap and
               one from the tap
               to a reference at VCM. INP is held at VCM, so OUT sits at VCM
               and the divider carries no DC current.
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
INN over 2 pi f at the probe's unity crossing. At tt it is compared with
the operating point of M1, whose gate sees the full Cgd and Cgb and half of
Cgs in the follower, because the tail moves with half of the input.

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
study stops if the two differ by more than 0.05 deg. The ratio of the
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

This part is written by the study's first run.

.. generated by launchsize.studies.loop_gain: end
