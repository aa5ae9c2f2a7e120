.. ----------------------------------------------------------------------
.. core.rst
.. Interpolator core study, SKY130
.. ----------------------------------------------------------------------

=========================
Interpolator core study
=========================

-----------
1  Design
-----------

The core integrates. Two hard-switched NMOS pairs steer the weight DAC's
tail currents into one load, a 2 kOhm resistor pair for the common mode
and a capacitor on each output for the time constant, so each output
carries the weighted sum of two triangles a quarter period apart and the
zero crossing moves with the weight. The study chose pair devices of
W = 4 um, MIM plates of 34.3 x 34.3 um (2.35 pF at tt), which give the
plan's least time constant of 1.4 periods at ff_cold, NMOS gate
capacitors of 3 x 2 um on each input buffer output, which set the edge at
the pair gates, and no keep-alive current. The size table holds this
core. With the converter in place it gives an INL of at most 0.302 LSB
and a DNL of -0.088 to +0.100 LSB at out over the study's corners, where
the limits are 1 and 0.5 LSB, and the drive's own edge time moves it by
at most 0.020 LSB at any code. Section 5 gives the reasons.

Every lever was judged at out, with the real buffers, weight DAC,
switches and converter in the schematic, and the core's own crossing is
printed beside it. The two differ widely. The core alone shows a step at
codes 1 and 2 on top of the integrator's bow (up to 0.30 LSB of DNL at
the ss crossing with low passives without edge capacitors), and the
converter takes out part of both, because its delay dips at the low codes
where the core's bow is largest (finding X3 of the design review).

-----------
2  Method
-----------

Every run is the block's code-sweep testbench ``benches/sky130/sweep.sp``
(the phase interpolator datasheet, section 2) with its post script in the
form ``post-sweep --core``, which prints INL and DNL of every code at out
and at the core's zero crossing. Each variant is a configuration
``studies/core/VARIANT.toml``, which includes the interpolator's locked
limits and adds the ss crossing with low passives as corner
``ss_cold_lowres`` (ss, 1.62 V, -40 C, resistors and capacitors low).
``studies/core/variants.py`` writes the configurations and the variant
netlists of the block, its pair and, where a variant changes it, the
converter, from the project's templates and the size table with the
variant's overrides. A test holds the committed files to what the script
writes. The runs were::

    signoff sim studies/core/VARIANT.toml sweep --schematic --corner CORNER --out RUNS/VARIANT/CORNER

with signoff 1.6c on the work tree of this revision, one run a corner, and
``python studies/core/collect.py RUNS`` wrote the tables of
``studies/core/results_sky130.md`` from their post logs. The run folders
are not kept. The bench and every variant netlist that the runs read equal
the committed ones, except for the netlists' comment lines, which
variants.py wrote again after the size table took the chosen core. The
headroom bench of section 6 joined the configurations while the sweeps
ran. The runs were made before the converter took its duty loop (the
converter study, section 9). The configurations read the converter from
the build, and variants.py now writes the duty loop into the converters
of the coupling variants, so a rerun of this study simulates another
converter than the one these figures come from. These runs also held the
bench's step to 5 ps, which the bench now holds to 15 ps (section 3), so
a rerun of a variant that reads the bench runs at another step too. The
step variants of section 3 were run with the duty loop in place, on the
work tree of the revision that set 15 ps, eight runs at a time, and
``python studies/core/collect.py --steps RUNS`` wrote
``studies/core/results_step_sky130.md``. variants.py wrote the step decks'
comment lines again after these runs, and their other lines are the ones
that the runs read. The variants are listed in the
following table. Each
changes one lever of the base, which is the core before the choice, with
no capacitors on the buffer outputs. The chosen core is the variant
edge_50f, and the size table now holds it.

.. list-table::
   :header-rows: 1
   :widths: 18 52 30

   * - Variant
     - Change from the base
     - Lever
   * - base
     - none (the core before the choice)
     - 
   * - cap_32
     - MIM plates of 32.1 um (2.06 pF, the converter bench's core)
     - time constant, 1.23 periods at ff_cold
   * - cap_41
     - plates of 41.0 um (3.36 pF)
     - 2.0 periods at ff_cold
   * - cap_48
     - plates of 48.5 um (4.70 pF)
     - 2.8 periods at ff_cold
   * - pair_2, pair_8
     - pair devices of W = 2 um and 8 um
     - pair width
   * - edge_50f, edge_100f
     - NMOS gate capacitors of 3 x 2 um and 3 x 4 um on each buffer output;
       edge_50f is the chosen core
     - input edge time at the pair gates
   * - keep_1u, keep_2u
     - keep-alive devices of 0.42 and 0.77 um at the unit's length in both
       tails, about 1.1 and 2 uA
     - keep-alive current
   * - step_5p, step_15p, step_20p
     - the chosen core, with the bench's step held to 5, 15 and 20 ps
     - transient step (section 3)

The time constants in periods use the load pair's resistance at each
corner, read from an operating point of the cell (1997 Ohm at tt,
1671 Ohm at ff_cold, 2205 Ohm at ss_cold, 2385 Ohm at ss_hot, 2106 Ohm at
nfast_pslow_hot and 1658 Ohm at ss_cold_lowres), and the kit's MIM values
of the corner's capacitor section. They leave out the pairs' drains, the
converter's input and wiring.

-----------------------
3  Settling and hold
-----------------------

A first sweep at the six locked corners, on the netlist of variant cap_32
(plates of 32.1 um), held each code for 32 periods, as the converter bench
does. At ss_hot code 8 failed the settling check, with the delays of the
last five periods spanning 0.421 ps and an extrapolated residual of 0.70
ps. A scratch run of that first sweep's deck at ss_hot, edited to start at
code 7 and step to code 8 with the converter's inner nodes written out,
showed why. Neither that deck nor the first sweep is kept. The core's
crossing settles within about eight periods of the step, but the phase
step itself reaches the converter as one short duty error. The coupling
capacitors' mean moved by 43 mV in the period of the step, the offset
loop's filter followed, and the two settle together over about 20 periods
with a small overshoot, which moves out by 6 ps after the core has
settled. The post script's settling check, called on that run's delays
from a scratch script, fails a hold of 32 periods and passes holds of 36
periods and more, so the bench holds every code for 40 periods. The sweep
then takes 360 to 390 s a corner on one core while seven runs share the
machine.

The transient step is the first lever on the bench's time (the
architecture, section 3.8), so the chosen core's sweep was run at tt and
ss_hot with the step held to 10 ps and to 20 ps in place of 5 ps, from
scratch copies of the bench that are not kept, before the converter took
its duty loop. With four runs sharing the machine the tt run took 199 s at
10 ps and 119 s at 20 ps. The core's figures moved by at most 0.001 LSB at
10 ps and 0.003 LSB at 20 ps, but out's moved by up to 0.018 LSB (0.7 ps)
at 10 ps and 0.059 LSB at 20 ps, because the converter's fast edges need
the fine step. Every code settled in the four runs.

With the duty loop the sweep runs 704 periods. In the clean-clone CI run
of revision 9817189 one sweep at 5 ps took 657 to 694 s with eight runs
sharing the machine. The sign-off command runs the six corners of a fault
one after another, so neither half-width unit fault finished within its
60 minutes, and CI took 79 minutes. The step variants step_5p, step_15p
and step_20p, which ``variants.py`` writes from the bench with only the
step changed, were then run at the six locked corners, and their tables
are in ``studies/core/results_step_sky130.md``. step_5p gave the CI run's
figures at every corner. Against it, 15 ps moved INL at out by at most
0.036 LSB and DNL by at most 0.047 LSB (at ss_cold), and 20 ps moved them
by up to 0.082 and 0.081 LSB. The core's figures moved by at most
0.004 LSB at 15 ps and 0.013 LSB at 20 ps. The delay of code 0 grew by 1.0
to 4.3 ps at 15 ps and by 2.5 to 7.4 ps at 20 ps, which enters neither INL
nor DNL. Every code settled in every run. With eight runs sharing the
machine a run took 250 to 291 s at 15 ps and 216 to 232 s at 20 ps, about
2.5 and 3 times faster than at 5 ps. The step_5p runs themselves shared
the machine with twelve runs and took 799 to 876 s, so they are not used
for the ratio. The bench now holds the step to 15 ps, which has about half
the error of 20 ps for about a fifth more time. Its largest change,
0.047 LSB of DNL, is an eighth of the smallest margin to a limit at 5 ps
(DNL of 0.101 LSB against 0.5 LSB at ff_cold).

The 2 pF coupling case of finding V3 was run at tt with the converter's
coupling capacitors at 31.6 x 31.6 um, ten times the size table's
(variant coupling_2p), once with the bench's hold of 40 periods and once
with every code held 100 periods (variant coupling_2p_hold100, a deck
that variants.py writes from the bench). The settling check passed both.
Code 1 came out 1171.426 ps after the I edge with the hold of 40 and
1171.314 ps with the hold of 100, so the two agree within 0.112 ps, under
the 0.5 ps that the case asks. INL and DNL of the two runs agree within
0.002 LSB at every code.

-----------------------
4  Levers
-----------------------

The results are given in the following table, as the range over the 16
codes at out and at the core's crossing, in LSB. The full table, with tt
and the delay of code 0, is ``studies/core/results_sky130.md``.

.. list-table::
   :header-rows: 1
   :widths: 14 18 17 17 17 17

   * - Variant
     - Corner
     - INL at out
     - DNL at out
     - INL at core
     - DNL at core
   * - base
     - ff_cold
     - 0 to 0.415
     - -0.139 to 0.119
     - 0 to 0.446
     - -0.175 to 0.278
   * - base
     - ss_cold
     - 0 to 0.258
     - -0.096 to 0.058
     - 0 to 0.353
     - -0.196 to 0.191
   * - base
     - ss_hot
     - 0 to 0.209
     - -0.103 to 0.046
     - 0 to 0.312
     - -0.169 to 0.201
   * - base
     - nfast_pslow_hot
     - 0 to 0.290
     - -0.095 to 0.071
     - 0 to 0.353
     - -0.152 to 0.173
   * - base
     - ss_cold_lowres
     - 0 to 0.385
     - -0.113 to 0.102
     - 0 to 0.457
     - -0.181 to 0.300
   * - cap_32
     - ff_cold
     - 0 to 0.471
     - -0.158 to 0.136
     - 0 to 0.495
     - -0.183 to 0.330
   * - cap_41
     - ff_cold
     - 0 to 0.305
     - -0.111 to 0.084
     - 0 to 0.340
     - -0.157 to 0.143
   * - cap_48
     - ff_cold
     - -0.001 to 0.251
     - -0.096 to 0.070
     - 0 to 0.269
     - -0.144 to 0.181
   * - cap_48
     - ss_cold_lowres
     - 0 to 0.323
     - -0.173 to 0.055
     - 0 to 0.281
     - -0.151 to 0.195
   * - pair_2
     - ff_cold
     - 0 to 0.370
     - -0.095 to 0.105
     - 0 to 0.391
     - -0.113 to 0.216
   * - pair_8
     - ff_cold
     - 0 to 0.499
     - -0.207 to 0.154
     - 0 to 0.555
     - -0.281 to 0.406
   * - pair_8
     - ss_cold_lowres
     - 0 to 0.446
     - -0.110 to 0.117
     - 0 to 0.576
     - -0.295 to 0.430
   * - edge_50f
     - ff_cold
     - 0 to 0.302
     - -0.088 to 0.100
     - 0 to 0.359
     - -0.114 to 0.183
   * - edge_50f
     - ss_cold
     - 0 to 0.213
     - -0.087 to 0.064
     - 0 to 0.394
     - -0.105 to 0.188
   * - edge_50f
     - ss_hot
     - 0 to 0.086
     - -0.069 to 0.030
     - 0 to 0.217
     - -0.041 to 0.116
   * - edge_50f
     - nfast_pslow_hot
     - 0 to 0.114
     - -0.055 to 0.032
     - 0 to 0.224
     - -0.033 to 0.113
   * - edge_50f
     - ss_cold_lowres
     - 0 to 0.282
     - -0.088 to 0.085
     - 0 to 0.425
     - -0.124 to 0.197
   * - edge_100f
     - ff_cold
     - -0.011 to 0.215
     - -0.052 to 0.068
     - 0 to 0.247
     - -0.035 to 0.104
   * - edge_100f
     - ss_hot
     - -0.158 to 0.088
     - -0.063 to 0.065
     - -0.125 to 0
     - -0.039 to 0.051
   * - keep_1u
     - ff_cold
     - -0.037 to 0.332
     - -0.079 to 0.103
     - 0 to 0.370
     - -0.075 to 0.239
   * - keep_2u
     - ff_cold
     - -0.159 to 0.283
     - -0.088 to 0.159
     - -0.119 to 0.324
     - -0.082 to 0.207
   * - keep_2u
     - nfast_pslow_hot
     - -0.232 to 0.149
     - -0.064 to 0.232
     - -0.170 to 0.290
     - -0.052 to 0.215

Every variant meets both limits at out at every corner that it ran. The
levers act as the plan expects. A longer time constant flattens the bow,
and cap_48 lowers the core's INL at the ss crossing from 0.457 to
0.281 LSB. A wider pair raises
the step at codes 1 and 2, to 0.43 LSB of core DNL with W = 8 um (finding
R14), and a narrower one lowers it. Slower edges at the pair gates lower
both, and edge_100f gives the flattest core. The keep-alive current acts
as a gain trim, which moves INL negative and raises DNL(15) at out from
-0.095 to +0.232 LSB with 2 uA at nfast_pslow_hot.

-----------------------
5  Choice
-----------------------

The choice rests on three requirements. The buffers must make the core's
drive independent of the driver in front of the block (the architecture,
section 1), the sum budget of the architecture (section 3.4) must hold at
out, and the slope at the crossing should stay as large as the plan
allows, because the duty cost of the converter's offset (2 Vos / (s T),
the architecture, section 3.5) and the added jitter (section 3.7) both go
as its inverse.

The base fails the first. Its buffers switch within a small part of the
input swing, so their output edge (16 ps from -0.15 V to +0.15 V
differential) follows the drive, and a drive edge of 200 ps in place of 50
ps moved the INL at out by up to 0.098 LSB at one code (section 7). Gate
capacitors of 3 x 2 um on each buffer output (edge_50f) slow the edge at
the pair gates to 85 to 105 ps at every corner, which the buffer's own
load sets, and the same change of the drive then moves INL and DNL at out
by at most 0.020 LSB at any code. The slower edge also lowers the step at
codes 1 and 2, as finding R15 found on SG13G2. Its cost is the pair's
offset, which a slower edge passes into the duty. The measured edge has
the slope of a 200 ps linear ramp of the sizing study (section 7), which
puts it at about 0.17 % of duty per 6.6 mV of pair offset, the sizing
rule's sigma for this pair. The rule understates the pair's offset (the
cross-quad pair datasheet, section 1), so the 0.5 % that three of the
rule's sigma give does not show the duty within the plan's 1 % share for
input crossing skew. edge_100f flattens the core further but passes
about twice as much of the offset to the duty, delays out by another
70 ps and moves INL to -0.158 LSB at ss_hot.

The chosen core holds the sum budget with margin, as the following table
shows term by term at ff_cold, the fastest corner, in LSB.

.. list-table::
   :header-rows: 1
   :widths: 46 18 18 18

   * - Term
     - INL
     - DNL
     - Source
   * - Interpolation, steering-free model at 1.40 periods
     - 0.356
     - -0.079 to 0.123
     - model (section 7)
   * - Core's own crossing
     - 0.359
     - -0.114 to 0.183
     - edge_50f, ff_cold
   * - Converter (out less core, per code)
     - -0.132 to 0
     - -0.083 to 0.049
     - edge_50f, ff_cold
   * - At out
     - 0.302
     - -0.088 to 0.100
     - edge_50f, ff_cold
   * - I and Q path skew after extraction (budget, not measured)
     - 0.10
     - 0.05
     - plan
   * - Unit mismatch at 3 sigma, by hand
     - 0.04
     - 0.08
     - tail row
   * - Worst-case sum
     - 0.442
     - 0.230
     -
   * - Limit
     - 1
     - 0.5
     -

The core's crossing lies within 0.06 LSB of the model, so with the slower
gate edge the pairs, the weight DAC and the switches add little, where
the base's core added 0.155 LSB of DNL to the model at ff_cold. The
mismatch term takes the tail row's worst sigma of 0.668 % a unit (the
weight DAC datasheet, section 3). At code 8 the INL error is half the sum
of the Q units' deviations less half that of the I units, so its sigma is
2 x 0.668 % of an LSB and three sigma is 0.04 LSB. The worst DNL step is
code 7 to code 8, where 15 units change sides, so its sigma is
sqrt(15) x 0.668 % and three sigma is 0.08 LSB. The same sum at the ss
crossing with low passives is 0.422 and 0.218 LSB. The margin of 0.558
and 0.270 LSB is left for extraction, which is not run yet.

The other levers were left out for the following reasons.

* A longer time constant flattens the bow further but lowers the slope,
  which is 62 to 66 mV/ns at tt with the chosen plates against the
  78 mV/ns on which the converter was designed (measured on the core
  column of the tt runs at codes 0 and 8). cap_48 would also double the
  MIM area to 2 x 2352 um2, where 2 x 1176 um2 fits over the weight DAC's
  2277 um2. The chosen plates are the least capacitance that gives the
  plan's 1.4 periods at ff_cold. cap_32 gives 1.23 periods and an INL of
  0.471 LSB at out at ff_cold.
* A keep-alive current moves INL negative, raises DNL(15) and draws
  current beside the units.
* A narrower pair (pair_2) improves DNL a little, but its larger
  gate-source voltage at the peak current leaves the units 0.404 V at
  ss_hot, under the 0.427 V that the sizing study gives a unit there
  (section 6). A wider pair (pair_8) gains headroom but raises the step
  at codes 1 and 2 to 0.43 LSB of core DNL (finding R14).

-----------------------------
6  Headroom and gate edges
-----------------------------

The study bench ``studies/core/headroom.sp`` runs the block at a static
code for 20 periods and prints, over the last period, the lowest drain
voltage of each unit group and of each tail, and the time that the I
pair's differential gate drive takes from -0.15 V to +0.15 V. It ran as::

    signoff sim studies/core/VARIANT.toml headroom --schematic --corner CORNER --at code=0,8,15

and its results are in ``studies/core/results_sky130.md``. The lowest
unit drain of the chosen core is given in the following table against
the unit's need, its overdrive and 50 mV, from the sizing study
(section 6), at code 0, where the I tail carries all 16 units and sits
lowest.

.. list-table::
   :header-rows: 1
   :widths: 28 24 24 24

   * - Corner
     - Lowest unit drain (V)
     - Unit needs (V)
     - Margin (V)
   * - tt
     - 0.672
     - 0.360
     - +0.312
   * - ss_cold
     - 0.432
     - 0.312
     - +0.120
   * - ss_hot
     - 0.472
     - 0.427
     - +0.045
   * - ff_cold
     - 0.893
     - 0.307
     - +0.586
   * - nfast_pslow_hot
     - 0.591
     - 0.423
     - +0.168
   * - nslow_pfast_cold
     - 0.752
     - 0.311
     - +0.441
   * - ss_cold_lowres
     - 0.471
     - 0.312
     - +0.159

ss_hot is the tightest corner, as the sizing study found, but the margin
is 45 mV in the block, where the sizing study's table gave 2 mV. That
table puts the conducting pair's gate at the input common mode, while in
the block the buffer holds it at vdd, 0.16 V higher. The gate capacitors
cost 38 mV at ss_hot against the base (0.510 V), because with the slower
edge the tail spends longer with both devices of a pair partly on, where
it sits lowest.
The unit's need at ss_cold_lowres is taken from ss_cold. pair_2 leaves
0.404 V at ss_hot and fails. The edge at the pair gates of the chosen core
is 85.5 to 104.5 ps at the seven corners at code 0, against 14 to 18 ps
for the base.

-----------------------------------
7  Steering-free model and drive
-----------------------------------

The post script's core figures were compared with the steering-free
model of the architecture (section 3.4), two ideal currents switched by
the clocks into one pole, as computed by the model of the post script's
tests (tests/test_sweep_post.py, model_crossings) at the plates' nominal
time constant. At tt the load reads 1997 Ohm and the plates 2.379 pF,
4.751 ns or 1.90 periods, where the model gives an INL of at most
0.263 LSB (at codes 7 to 9) and a DNL of -0.059 to +0.064 LSB. The tt run
of the chosen core gives 0.278 LSB and -0.068 to +0.148 LSB at the core,
and the base 0.360 LSB at its worst code 8 and -0.171 to +0.172 LSB. The
model reproduces the bow's size, place and sign. The excess is the step
at codes 1 and 2 (DNL(1) of +0.15 and +0.17 LSB where the model gives
+0.06), which the starved pair causes (finding R14) and the slower gate
edge lowers, and the capacitance that the time constant above leaves
out. At ff_cold (1.40 periods) the model gives 0.356 and 0.123 LSB
against 0.359 and 0.183 LSB for the chosen core and 0.446 and 0.278 LSB
for the base.

The block's result must not depend on the edge of the clocks that drive
it (the architecture, section 1). The base and the chosen core were run
with the drive's edges at 200 ps in place of the bench's 50 ps, with
``--at drive_edge=200p``, at tt, ss_cold and ff_cold, and edge_100f at tt
and ff_cold. The largest change of any code's INL and DNL is given in
the following table, in LSB.

.. list-table::
   :header-rows: 1
   :widths: 20 16 16 16 16 16

   * - Variant
     - Corner
     - INL at out
     - DNL at out
     - INL at core
     - DNL at core
   * - base
     - tt
     - 0.098
     - 0.023
     - 0.119
     - 0.054
   * - base
     - ss_cold
     - 0.085
     - 0.022
     - 0.119
     - 0.104
   * - base
     - ff_cold
     - 0.077
     - 0.022
     - 0.091
     - 0.047
   * - edge_50f
     - tt
     - 0.004
     - 0.007
     - 0.016
     - 0.016
   * - edge_50f
     - ss_cold
     - 0.020
     - 0.008
     - 0.021
     - 0.021
   * - edge_50f
     - ff_cold
     - 0.007
     - 0.007
     - 0.022
     - 0.022
   * - edge_100f
     - tt
     - 0.009
     - 0.006
     - 0.016
     - 0.011
   * - edge_100f
     - ff_cold
     - 0.006
     - 0.007
     - 0.009
     - 0.008

The base's buffers pass the drive's edge to the core, which moved its
INL by up to 0.12 LSB and its delay by 8 to 14 ps. With the gate
capacitors the buffer's own load sets the edge, and the delay of code 0
did not move by 0.1 ps. This finding decided the choice (section 5).

-----------------------
8  Not run
-----------------------

The study ran every variant at ff_cold, ss_cold, ss_hot, nfast_pslow_hot
and ss_cold_lowres, and at tt only the base, the two edge variants and the
coupling variants. No variant ran at nslow_pfast_cold, which CI covers for
the chosen core. The headroom bench ran for the base and the chosen core
at every corner and for four other variants at ff_cold and ss_hot.
Combinations of levers other than the chosen one, mismatch samples,
extraction and input duty other than 50 % were not run. The I and Q skew
and the unit mismatch terms of section 5 are the plan's budget and a hand
calculation, not simulations.
