.. ----------------------------------------------------------------------
.. sizing.rst
.. Sizing study: C1, noise rule, unit, pair and headroom
.. ----------------------------------------------------------------------

==============================================
Sizing study: mismatch, noise and headroom
==============================================

-----------
1  Design
-----------

Every size of the phase interpolator is drawn from the rules of the
platform group's notes (Mixed Signal Electronic Circuits, Lecture 02:
Noise and mismatches in mixed signal). They are coded in
``nagphasecells.sizing``: Pelgrom's rule sigma(dVT) = C1 / sqrt(WL) for a
pair of devices, the current mismatch dI/I = 2 sigma(dVT) / (VGS - VT),
the thermal noise 8kT / (3 gm) at the gate and 8kT gm / 3 at the drain,
4kTR, kT/C and 2qI. C1 is measured for each kit and device on the
project's own two-device Monte Carlo bench. No literature value is used.

The weight DAC unit is sized from these rules in two steps. In the square
law the spread of a unit at fixed current depends on its length alone,
sqrt(k'/I) C1 / L, so the length is set for 0.7 % unit deviation at the
-40 C corner that needs the most (finding R4). The width is then the least
that keeps the unit's overdrive, plus 50 mV, within the room that the
core pair leaves above the steering switch at every locked corner (finding
R10). Both are rounded up to 0.05 um. ``sizes/sky130.toml`` and
``sizes/sg13g2.toml`` hold the result, and a pytest case fails when they
differ from what the sizing code gives.

The studies are run by ``make study``, which is not part of ``make check``.
``studies/run.py`` writes one run folder per simulation under
``build/study``, runs ngspice 45 with one thread in each, spreads the runs
over the cores, and writes the committed results in ``studies/results``.
The library and pytest read only those committed files.

Every figure below comes from the results files written by ``make study``
on 2026-12-25 (8 cores), whose ``[run]`` tables name the generator and
source revision, and was printed by ``studies/tables.py``. A full run from
an empty ``build/study`` folder one commit earlier, with the same decks,
gave the same figures to the last digit. The SKY130 sign-off
figures of section 5 come from ``signoff run
signoff/interpolator_sky130.toml`` (signoff 1.6c) on the same build, and
the SG13G2 ones from the run that section 5 names.

-----------
2  Method
-----------

2.1  Two-device Monte Carlo
============================

Each deck in ``studies/mismatch`` holds 300 pairs of one size. Every device
has its own drain sense source, gate and drain are common, and the source
and bulk are grounded (a PMOS is driven with negative voltages). The
kit's mismatch sections are loaded (``tt_mm`` and the other ``*_mm``
sections on SKY130, ``mos_*_mismatch`` on SG13G2), so each instance draws
its own parameters, and a DC sweep of the gate in 5 mV steps gives the
curve of every device. The drain is held at 0.6 V on SKY130 and 0.4 V on
SG13G2.

The seed is set with ``.option seed``. ngspice draws the ``agauss()`` of the
model parameters from that generator, and the ``rndseed`` variable does
not reach it, which a first set of runs showed by giving different
devices on every run. One seed is used per kit, device and size, so every
temperature and section of a size sees the same drawn pairs. A pytest case
runs one deck twice with one seed and once with another.

The sizes are 1 x 1, 2 x 2, 4 x 4 and 8 x 8 um and the weight DAC unit of
the size table. The typical section runs at -40, 27 and 125 C for both
devices, and the NMOS runs again at the section and temperature of every
other locked corner. The following quantities are taken from each size.

.. list-table::
   :header-rows: 1
   :widths: 25 75

   * - Quantity
     - Definition
   * - Threshold
     - Gate voltage at 100 nA per square of W/L, interpolated in log(ID)
   * - sigma(dVT)
     - Sample sigma of the threshold difference of the 300 pairs
   * - VGS - VT
     - Gate voltage at the unit's current density (10 uA for the unit) less
       the square-law threshold, where sqrt(ID) of the mean curve,
       extrapolated from its steepest point, reaches zero
   * - gm/ID
     - Slope of log(ID) of the mean curve at that gate voltage
   * - sigma(dI/I)
     - Sample sigma of (I1 - I2) / mean of each pair at that gate voltage
   * - C1
     - Least squares of sigma(dVT) against 1/sqrt(WL) over the five sizes,
       in relative error

2.2  Noise and headroom
========================

``studies/noise`` biases one weight DAC unit at 10 uA at tt and 27 C and
runs ``.noise`` at 10 MHz with the drain current sensed by a
current-controlled source. The channel thermal term of the kit's model is
read from the noise summary and compared with 8kT gm / 3, with gm from an
AC run at 1 kHz.

``studies/headroom`` places the core pair device at every locked corner
with its gate at the input common mode (VDD less half the input swing),
its drain at VDD less the load drop at the peak current of 160 uA, its
bulk at ground and its source on a 160 uA sink. The source voltage is the
tail node with body effect. The pair is drawn at one, two and four times
the size table's width. The resistor corners are not applied to the load
and input drops, which are taken at their nominal values.

--------
3  C1
--------

C1 for each kit, device, section and temperature is given in the
following table. The last column is the spread of sigma(dVT) sqrt(WL) over
the five sizes.

.. list-table::
   :header-rows: 1

   * - Kit
     - Device
     - Section
     - Temperature (C)
     - C1 (mV um)
     - Per size (mV um)
   * - sky130
     - nfet_01v8
     - tt_mm
     - -40, 27, 125
     - 5.12, 5.11, 5.11
     - 4.46 to 6.10
   * - sky130
     - pfet_01v8
     - tt_mm
     - -40, 27, 125
     - 8.18, 8.20, 8.24
     - 7.91 to 8.50
   * - sky130
     - nfet_01v8
     - ss_mm, ff_mm, sf_mm, fs_mm
     - corner temperatures
     - 5.11 to 5.12
     - 4.46 to 6.10
   * - sg13g2
     - sg13_lv_nmos
     - mos_tt_mismatch
     - -40, 27, 125
     - 5.40, 5.42, 5.43
     - 5.16 to 5.61
   * - sg13g2
     - sg13_lv_pmos
     - mos_tt_mismatch
     - -40, 27, 125
     - 3.21, 3.19, 3.21
     - 3.11 to 3.27
   * - sg13g2
     - sg13_lv_nmos
     - mos_ss, ff, fs, sf mismatch
     - corner temperatures
     - 5.40 to 5.42
     - 5.13 to 5.61

C1 hardly moves with section or temperature, because the kits draw their
threshold mismatch independently of both and the same pairs are drawn at
every point. On SKY130 the smallest devices scatter most (6.1 mV um at
1 um\ :sup:`2` against 4.5 mV um at 64 um\ :sup:`2`), because the kit scales
its threshold mismatch up for narrow and short devices. The PMOS is worse
than the NMOS on SKY130 but better on SG13G2.

As a hand calculation, the kits' own per-device threshold mismatch
coefficients (3.356 and 5.856 mV um on SKY130, 3.9 and 2.2 mV um on
SG13G2) times sqrt(2) give 4.75, 8.28, 5.52 and 3.11 mV um for a pair. The
fitted values lie within 8 % of these, and a pytest case holds them to
15 %, which a factor of sqrt(2) would break.

----------------------------------------------------
4  Rules against simulation
----------------------------------------------------

4.1  Current mismatch
======================

The measured sigma(dI/I) of the unit pairs is compared in the following
table with 2 sigma(dVT) / (VGS - VT), where sigma(dVT) is C1 / sqrt(WL) of
the fitted C1 and VGS - VT is the simulated overdrive of the same runs.

.. list-table::
   :header-rows: 1

   * - Kit
     - Corner
     - VGS - VT (mV)
     - gm/ID (1/V)
     - Simulated (%)
     - Rule (%)
     - Ratio
   * - sky130
     - tt
     - 310
     - 6.3
     - 0.820
     - 0.821
     - 1.00
   * - sky130
     - ff_cold
     - 257
     - 7.7
     - 1.003
     - 0.990
     - 1.01
   * - sky130
     - ss_hot
     - 377
     - 5.1
     - 0.657
     - 0.674
     - 0.97
   * - sg13g2
     - tt
     - 165
     - 10.6
     - 0.635
     - 0.755
     - 0.84
   * - sg13g2
     - ff_cold
     - 126
     - 13.5
     - 0.802
     - 0.986
     - 0.81
   * - sg13g2
     - ss_hot
     - 235
     - 7.8
     - 0.472
     - 0.528
     - 0.89

The other corners lie between these (0.97 to 1.02 on SKY130, 0.81 to 0.89
on SG13G2). On SG13G2 the unit runs in moderate inversion, where gm/ID is
less than the square law's 2 / (VGS - VT), so the rule overstates the
spread by up to 19 % and the sizing is conservative there. A pytest case
holds the ratio at tt between 0.75 and 1.33 on both kits.

4.2  Thermal noise
===================

The channel noise of one unit at 10 uA is compared with 8kT gm / 3 in the
following table.

.. list-table::
   :header-rows: 1

   * - Kit
     - W x L (um)
     - gm (uS)
     - Channel noise (pA/sqrt(Hz))
     - Total at 10 MHz (pA/sqrt(Hz))
     - 8kT gm / 3 (pA/sqrt(Hz))
     - Power ratio
   * - sky130
     - 3.85 x 4.2
     - 63.2
     - 1.485
     - 1.530
     - 0.836
     - 3.16
   * - sg13g2
     - 12.45 x 6.1
     - 106.2
     - 1.030
     - 1.159
     - 1.083
     - 0.90

On SG13G2 the rule and the kit's PSP model agree within 10 % in power. On
SKY130 the kit's BSIM4 channel noise is 3.2 times the rule in power (1.8
times in amplitude). The deck ``studies/noise/sky130_lengths.sp``, run
outside ``make study`` by ``studies/noise_lengths.py`` (eight runs at tt and
27 C, 5 s on 8 cores), repeats the unit's figure exactly and gives 3.15 to
3.25 for devices of W = L = 1 to 8 um at the same 10 uA, and 1.9 to 2.2 for
the 4 x 0.15 um pair device at 10, 80 and 160 uA. The excess therefore
belongs to the kit's noise parameters and not to this bias point. The
pytest case for SKY130 is kept as a failing case and listed in
``signoff/pending`` as ``nagphasecells:miss:noise_rule_sky130``. The rule
must not be used for a SKY130 noise budget. The jitter bench takes its
noise from ``.noise`` of the circuit itself. The total at 10 MHz also holds
flicker noise and, on SG13G2, the model's induced gate noise term.

4.3  Worked values of the notes
================================

The notes' worked values are recomputed by ``nagphasecells.sizing.worked``
and compared with what the notes print in the following table, at 300 K
with exact constants.

.. list-table::
   :header-rows: 1

   * - Value
     - Notes print
     - Recomputed
     - Difference (%)
     - Tolerance (%)
   * - 1 kOhm noise density
     - 4.09 nV/sqrt(Hz)
     - 4.070
     - -0.48
     - 0.5
   * - kT/C on 1 pF
     - 65 uV rms
     - 64.36
     - -0.99
     - 1
   * - kT/C on 100 pF
     - 6.5 uV rms (65 uV scaled, none printed)
     - 6.436
     - -0.99
     - 1
   * - Shot noise at 50 uA
     - 4 pA/sqrt(Hz)
     - 4.003
     - +0.07
     - 0.1
   * - Offset at 4x area
     - 1/2
     - 0.5
     - 0
     - 1e-7
   * - MOS input noise at gm = 1 mS
     - 2.7 nV/sqrt(Hz)
     - 3.323
     - +23.1
     - not reproduced

The differences come from the notes' rounded constants (kT taken as 26 mV
x 1.6e-19 C, q as 1.6e-19 C) and two-figure prints. The MOS example at
gm = 1 mS is not what 8kT / (3 gm) gives, and no reading of the notes
reproduces it, so it is reported and not held to a tolerance. Each value
has a pytest case, with printed figures just past its tolerance on both
sides, which must fail.

------------------
5  Unit sizing
------------------

The sizing code gives the units in the following table.

.. list-table::
   :header-rows: 1

   * - Kit
     - Target
     - L (um)
     - L set at
     - W/L needed
     - W/L set at
     - W (um)
     - WL (um2)
   * - sky130
     - 0.7 %
     - 4.2
     - ff_cold
     - 0.91
     - ss_hot
     - 3.85
     - 16.2
   * - sg13g2
     - 0.7 %
     - 6.1
     - ff_cold
     - 2.04
     - ss_hot
     - 12.45 (two fingers)
     - 75.9

The SKY130 unit was 5.0 x 4.5 um before this study. It is now 3.85 x 4.2
um, which shrinks the weight DAC from 2689.7 to 2276.8 um\ :sup:`2`. The
unit sizes in the studies' results are the new ones, so the study and the
size table agree.

The tail figure that the sizing code predicts, one unit against the mean of
the 16, sqrt(15/16) times the unit deviation, is compared in the following
table with the ``tail_mismatch`` row that the sign-off command measured
after extraction with 40 samples.

.. list-table::
   :header-rows: 1

   * - Corner
     - VGS - VT (mV)
     - Predicted (%)
     - Sign-off (%)
   * - tt
     - 310
     - 0.562
     - 0.547
   * - ss_cold
     - 262
     - 0.665
     - 0.658
   * - ss_hot
     - 377
     - 0.461
     - 0.434
   * - ff_cold
     - 257
     - 0.678
     - 0.668
   * - nfast_pslow_hot
     - 373
     - 0.466
     - 0.438
   * - nslow_pfast_cold
     - 261
     - 0.669
     - 0.662

Prediction and sign-off agree within 7 % at every corner, against the
20 % that was expected.

The SG13G2 prediction is compared in the following table with the
``tail_mismatch`` row of ``signoff run signoff/interpolator_sg13g2.toml``
(signoff 1.6c, 8 cores), after extraction with the same 40 fixed-seed
samples at every corner. The table was printed by ``studies/tables.py
--report sg13g2=build/signoff/interpolator_sg13g2/spec/values.csv`` from
that run.

.. list-table::
   :header-rows: 1

   * - Corner
     - VGS - VT (mV)
     - Predicted (%)
     - Sign-off (%)
   * - tt
     - 165
     - 0.517
     - 0.429
   * - ss_cold
     - 131
     - 0.648
     - 0.538
   * - ss_hot
     - 235
     - 0.362
     - 0.317
   * - ff_cold
     - 126
     - 0.675
     - 0.539
   * - nfast_pslow_hot
     - 229
     - 0.372
     - 0.322
   * - nslow_pfast_cold
     - 130
     - 0.654
     - 0.529

On SG13G2 the prediction lies 14 to 25 % above the sign-off figure, so the
unit is sized on the safe side. The 40 samples share their seeds at every
corner, so a sampling error moves all six alike. A run of 300 samples at
ss_cold outside CI (the weight DAC datasheet, section 4) gave 0.604 %,
which the prediction exceeds by 7 %, as on SKY130.

---------------
6  Headroom
---------------

The headroom table of the plan (architecture, section 3.2) is recomputed in
the following table at every locked corner, with the pair VGS simulated at
the peak current with body effect and the unit's need from the sized unit.
All values are in volts.

.. list-table::
   :header-rows: 1

   * - Kit
     - Corner
     - VDD
     - Input CM
     - Pair VGS
     - Tail
     - Left for unit
     - Unit needs
     - Margin
   * - sky130
     - tt
     - 1.80
     - 1.640
     - 0.972
     - 0.668
     - 0.618
     - 0.360
     - +0.259
   * - sky130
     - ss_cold
     - 1.62
     - 1.460
     - 1.015
     - 0.445
     - 0.395
     - 0.312
     - +0.083
   * - sky130
     - ss_hot
     - 1.62
     - 1.460
     - 0.980
     - 0.480
     - 0.430
     - 0.427
     - +0.002
   * - sky130
     - ff_cold
     - 1.98
     - 1.820
     - 0.931
     - 0.889
     - 0.839
     - 0.307
     - +0.532
   * - sky130
     - nfast_pslow_hot
     - 1.62
     - 1.460
     - 0.901
     - 0.559
     - 0.509
     - 0.423
     - +0.086
   * - sky130
     - nslow_pfast_cold
     - 1.98
     - 1.820
     - 1.038
     - 0.782
     - 0.732
     - 0.311
     - +0.421
   * - sg13g2
     - tt
     - 1.20
     - 1.070
     - 0.619
     - 0.451
     - 0.401
     - 0.215
     - +0.186
   * - sg13g2
     - ss_cold
     - 1.08
     - 0.950
     - 0.683
     - 0.267
     - 0.217
     - 0.181
     - +0.036
   * - sg13g2
     - ss_hot
     - 1.08
     - 0.950
     - 0.614
     - 0.336
     - 0.286
     - 0.285
     - +0.000
   * - sg13g2
     - ff_cold
     - 1.32
     - 1.190
     - 0.610
     - 0.580
     - 0.530
     - 0.176
     - +0.354
   * - sg13g2
     - nfast_pslow_hot
     - 1.08
     - 0.950
     - 0.541
     - 0.409
     - 0.359
     - 0.279
     - +0.080
   * - sg13g2
     - nslow_pfast_cold
     - 1.32
     - 1.190
     - 0.681
     - 0.509
     - 0.459
     - 0.180
     - +0.279

The load drop is 0.320 V on SKY130 (160 uA in 2 kOhm) and 0.250 V on
SG13G2 (160 uA in 1.56 kOhm), and the switch takes 0.05 V. The unit needs
its overdrive plus 50 mV, so a margin of zero still holds those 50 mV.

The plan held ss_cold to be the tightest corner. The study finds ss_hot
tighter on both kits, because the unit's overdrive grows by 47 % (SKY130)
and 86 % (SG13G2) from -40 to 125 C as the mobility falls, while the pair
VGS falls by only 35 to 70 mV. The plan's SG13G2 pair VGS of 0.59 V at ss_cold is 0.68 V
here even with the pair at twice the width of finding R15.

A first study run with R15's pair (5.2 um in two fingers) in the size
table gave a tail node of 0.268 V at ss_hot, where a unit would need a W/L
of about 4 (about 25 x 6.15 um). The size table therefore takes a 10.4 um pair in four fingers,
which gives the unit of section 5. How the pair width trades against the
unit is given in the following table, for the units of section 5.

.. list-table::
   :header-rows: 1

   * - Kit
     - Pair W (um)
     - Tightest corner
     - Tail (V)
     - Margin (V)
   * - sky130
     - 4 (size table), 8, 16
     - ss_hot
     - 0.480, 0.569, 0.625
     - +0.002, +0.091, +0.148
   * - sg13g2
     - 10.4 (size table), 20.8, 41.6
     - ss_hot
     - 0.336, 0.389, 0.432
     - +0.000, +0.054, +0.096

A wider pair buys headroom but shifts the lowest codes (finding R14), so
the core study must confirm the linearity of the 10.4 um SG13G2 pair. This
is written into the SG13G2 interpolator row of ``signoff/pending``. The
SG13G2 unit of 75.9 um\ :sup:`2` also makes the plan's 3000 um\ :sup:`2`
for the weight DAC hard to hold, which the SG13G2 weight DAC row of
``signoff/pending`` carries.

-------------------
7  Core pair offset
-------------------

A pair offset moves the rising and falling crossings of the input
apart, which changes the output duty cycle. The sigma column below is
Pelgrom's rule with the C1 of section 3 at the corner with the largest C1,
not a simulated offset. It understates the SKY130 4 x 0.15 um pair's
offset, because the kit's mismatch model scatters devices 0.15 um long far
more than the rule fitted on devices 1 um long and longer gives (the
cross-quad pair datasheet, section 1), so the SKY130 duty shifts in the
table are understated too. No run has checked the rule at the SG13G2
pair's 0.13 um length either. The rule's sigma for the size table's pairs
and the duty-cycle shift that it causes at 400 MHz are given in the
following table for three input edge times.

.. list-table::
   :header-rows: 1

   * - Kit
     - Pair W x L (um)
     - Sigma offset by the rule (mV)
     - Input swing (V)
     - Duty, 100 ps (%)
     - Duty, 300 ps (%)
     - Duty, 500 ps (%)
   * - sky130
     - 4 x 0.15
     - 6.61
     - 0.32
     - 0.08
     - 0.25
     - 0.41
   * - sg13g2
     - 10.4 x 0.13
     - 4.67
     - 0.26
     - 0.07
     - 0.22
     - 0.36

At three times the rule's sigma a 500 ps edge costs 1.2 % (SKY130) and
1.1 % (SG13G2) of duty cycle, beyond the 1 % that the plan gives input
crossing skew. Slow edges at the pair gates help linearity (finding R15),
so the core study must weigh this too. The duty row of the specification is simulated
without mismatch samples, so it does not see this shift.

------------------------------
8  What was not run
------------------------------

The study covers the NMOS at the locked corners and the PMOS at the
typical section only. Resistor and capacitor mismatch were not studied.
The headroom table uses nominal load and input drops, and the 0.05 V of
the switch is the plan's figure, not a simulation. The unit sizing rests
on the square law with k' taken at the unit's own bias, which section 4.1
shows is conservative by up to 19 % on SG13G2. Section 5 compares both
kits' predictions with their sign-off figures.
