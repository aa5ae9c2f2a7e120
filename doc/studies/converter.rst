.. ----------------------------------------------------------------------
.. converter.rst
.. Converter structure study, SKY130 and one SG13G2 run
.. ----------------------------------------------------------------------

============================
Converter structure study
============================

-----------
1  Design
-----------

The CML-to-CMOS converter takes the interpolator core's differential
output, about 0.16 V under vdd with 30 to 60 mV of swing, to a CMOS clock
into a fan-out of four. Its delay must not change with the code by more
than its share of the linearity budget (5.9 ps of spread and 3.1 ps of
step between adjacent codes), and its duty must stay within 47 to 53 %.
Both are stretch rows of the project, and the block's own rows decide.

The chosen structure has four resistor-loaded gain stages, each biased
from the converter's ``ibias`` input, an offset loop around them, MIM
coupling into two identical mirror-loaded stages, and a NAND latch that
the rising edges of those stages set and reset through pulses, with a
transmission gate as the matched delay of the set path. Its datasheet is
the converter datasheet. The same sizes without the offset loop met all
three rows at every locked corner, but let a 1 % input duty error move
the output duty to 44.8 %. The chosen structure holds the duty at every
locked corner and over that error both ways, and misses the spread row at
ss_hot (6.93 ps) and nfast_pslow_hot (5.95 ps) and the step row at ss_hot
(3.14 ps). It draws 634 uA at tt. The plan's named structure was not run
at an input duty error, and misses the spread row by far at ss_cold. Every
stage that gains the signal up to a near-rail swing has its speed set by
a tail current, and the inverters only square a signal that swings from
under 0.25 V to the supply.

Three findings shaped it. The plan's named structure, with one
preamplifier in front of the coupling, is too slow at ss_cold, where its
delay spreads by 42 ps (section 3). Gain before the coupling removes that,
but a limiting chain in front of the coupling passes offsets and input
duty error straight to the output duty, which the design review found
(finding Z1) and section 5 measures. The offset loop restores the duty
over an input duty error, only in part over mismatch, and costs about
1.3 ps of spread at ss_hot.

The offset loop alone left the duty spread over mismatch, so a duty loop
outside it, which senses out, was added afterwards (section 9). The
figures of sections 3 to 8 come from the converter before it, and
``studies/converter/benches.py`` writes that converter's lever variants
without either loop.

-----------
2  Method
-----------

Every structure runs on the converter testbench ``benches/sky130/converter.sp``
(the converter datasheet, section 2). It feeds the converter the core's own
summed waveform for all 16 codes, from ideal currents weighted 16 - k and
k units of 10 uA into the kit's resistor pair and 2.06 pF per node, holds
each code until it settles, and drives a fan-out of four
``sky130_fd_sc_hd__inv_4``. The post script prints the delay and duty of
every code, the spread and the largest step, and fails a code that has
not settled or misses an edge.

The structures are cells of the study configuration
``studies/converter/sky130.toml``. The candidates A, C and C2 are
hand-written netlists in ``studies/converter/``. The lever variants are
rendered from the project's template with size overrides by
``studies/converter/benches.py``, which also writes the study's bench
decks from the main bench, and a pytest case holds them to what it
writes. ``studies/converter/results_sky130.md`` gives every command line
and every figure of the study runs. All runs are on the schematic with
signoff 1.6c. The corner names are those of the locked limits, and the
crossing corners are those of ``signoff/crossings_sky130.toml``.

----------------------------------
3  Structures at three corners
----------------------------------

The structures are compared at ss_cold, tt and ff_cold in the following
table. A is the plan's first converter (preamplifier with res_high_po
loads, AC coupling into self-biased inverters). One is the plan's named
latch structure, one preamplifier of 160 uA with 6 kOhm loads in front of
the coupling, the mirror-loaded stages and the latch. C and C2 are this
study's own choices, the same front end as three with one mirror-loaded
stage and inverters (C), or a stage of three mirrors (C2), and no latch.
Three is the latch structure with three gain stages. Current is the
converter's own supply current at tt, and each cell gives spread / step in
ps and the duty range in %.

.. list-table::
   :header-rows: 1
   :widths: 10 24 24 24 10

   * - Structure
     - ss_cold
     - tt
     - ff_cold
     - tt (uA)
   * - A
     - refused: out stops toggling at codes 2 to 14
     - 37.85 / 11.29, 50.5 to 50.6
     - 15.28 / 4.98, 49.1 to 49.3
     - 353
   * - one
     - 42.00 / 19.44, 49.4
     - 8.77 / 3.45, 49.7
     - 15.22 / 8.33, 49.7 to 49.8
     - 383
   * - C
     - 10.02 / 5.59, 52.5 to 52.9
     - 12.62 / 7.32, 46.9 to 47.2
     - 8.39 / 6.05, 44.0 to 44.3
     - 337
   * - C2
     - 20.81 / 10.40, 46.7 to 47.2
     - 12.28 / 4.67, 51.2 to 51.5
     - 11.99 / 5.57, 53.2 to 53.5
     - 366
   * - three
     - 6.34 / 3.64, 49.4
     - 5.93 / 2.42, 49.7
     - 4.95 / 2.28, 49.8
     - 438

Candidate A fails as finding X1 predicted, and worse: at ss_cold its first
inverter carries about 1 uA at its trip point, the output stops crossing
vdd / 2 at codes 2 to 14, and the post script refuses the run. Its spread
at tt is 38 ps. The self-biased inverters are therefore rejected.

The named structure (one) holds the duty, which the latch structure is
for, but with a single preamplifier in front of them the mirror-loaded
stages do not switch fully near the crossing, and their output follows the
shape of the wave before it. At ss_cold, where their current buys the
least speed, that memory spreads the delay by 42 ps.

Candidates C and C2 use less current, but a single stage makes both output
edges take different paths, and the duty moves from 52.9 % at ss_cold to
42.7 % at nfast_pslow_hot (C) or from 46.7 % to 53.5 % (C2). Section 3.5
of the plan predicted the failure, but the runs show that its cause is
the distance between the stage's balance level and the next gate's trip
point on a slow edge, more than the mirror's pole. Both are rejected.

The section 3.4 hand estimate asks for about 50 ps of loaded time
constant in the linear stages. The chosen structure's delay dips at code 2
at every corner, which the estimate places at a time constant of about
80 ps, so the estimate holds in form but the structure that meets the
rows is not near its figure: the chain limits early, and the estimate
leaves that out.

------------------------
4  Levers for the spread
------------------------

Three gains the swing so that the mirror-loaded stages switch, but at the
hot corners its chain is still linear when the core's slope changes after
the crossing, and the logic after the stages turns the slower stage edges
into later output at codes 12 to 15. The levers tried are given in the
following table at the two hot corners, as spread / step in ps, with the
supply current at ss_hot. Figures over the limits are missed by the amount
shown. Variants without a loop are rendered from the template with the
overrides that ``benches.py`` lists; chosen without loop is the chosen
sizes with the offset loop left out.

.. list-table::
   :header-rows: 1
   :widths: 30 26 26 18

   * - Variant
     - ss_hot
     - nfast_pslow_hot
     - Supply (uA)
   * - three
     - 9.37 / 4.89 (3.47, 1.79 over)
     - 7.48 / 3.28 (1.58, 0.18 over)
     - 416
   * - three, tails 10 um, loads 6.5 um
     - 6.53 / 4.27 (0.63, 1.17 over)
     - 5.81 / 2.73
     - 518
   * - four stages at three's sizes
     - 7.49 / 3.19 (1.59, 0.09 over)
     - 6.59 / 3.03 (0.69 over)
     - 492
   * - four, tails 8.5 um, loads 7.8 um
     - 5.99 / 2.65 (0.09 over)
     - 5.28 / 2.55
     - 560
   * - chosen without loop (and 10 x 10 um coupling, 16 um replica resistor)
     - 5.64 / 2.53
     - 4.71 / 2.28
     - 565

More current at equal gain shortens the chain's delay, but the step stays
over its row. A fourth stage doubles the chain gain at about the same
delay. Scratch runs, which are not kept, split the ss_hot delay at the set
stage's output and found that the logic after the stages carried 3.4 ps of
the spread with three stages and 1.3 ps with four, and that a cascode on
the mirror-loaded stages' inputs did not help. The study
does not separate the larger coupling capacitor from the longer replica
resistor. The replica resistor went from 12 to 16 um because at 12 um the
stage tails were left 11 to 18 mV from triode at the hot corners.

-------------------------------
5  Offset loop and input duty
-------------------------------

A limiting chain in front of the coupling squares the wave before the
capacitors see it, so they only re-centre a square wave whose crossings
are already fixed (finding Z1). The chosen sizes without the loop give the
following duty at tt with 1 % input duty error both ways, against 49.7 %
at 50 %. The rows come from the study bench ``converter_no_loop`` and from
the main bench with the loop, both with ``--at input_duty=0.49,0.51``.

.. list-table::
   :header-rows: 1
   :widths: 30 35 35

   * - Converter
     - 49 % input duty
     - 51 % input duty
   * - Without loop
     - 54.24 to 54.58
     - 44.77 to 45.11
   * - With loop
     - 51.16 to 51.32
     - 48.03 to 48.19

The loop takes the error of the 51 % case from 5.06 % to 1.89 % at tt, so
its gain is about 1.7. A stronger loop, with more pair current or gain in
the filter, is the lever where the block's duty budget runs short.

The loop filters the last stage's outputs through 300 kOhm into 25 um2
MOS gates (about 60 ns) and steers a 2/1 um pair of 40 uA on the first
stage's loads, so that the mean of the limited output, and with it the
duty, is pulled back. A MOS capacitor serves here because the filter only
holds a mean, and its bias dependence does not reach the signal, while
the coupling keeps the kit's MIM capacitor, which is linear. The loop's
own residual is its pair's offset, referred to the limited swing. Over the
six locked corners with the loop, the duty stays within 47.60 % (ss_cold,
51 % input) and 51.44 % (ff_cold, 49 % input). A filter of 120 ns
(7 x 7 um gates) gave 0.13 ps less spread at ss_hot, but at 49 and 51 %
input duty its loop did not settle within the bench's holds at any
corner, and the block's duty bench will step input duty too, so the 60 ns
filter was kept. The runs of this section, with their commands, are
recorded in ``studies/converter/results_sky130.md``, section 5.4.

Over mismatch, 20 fixed-seed samples at tt on the converter alone
(``signoff sim signoff/interpolator_sky130.toml converter --schematic
--corner tt --samples 20 -j 3``) gave a duty of 45.18 to 56.05 % over the
samples and codes (sigma 2.64 %), a spread of 3.92 to 11.55 ps and a step
of 1.98 to 7.06 ps. Every sample settled, also in a rerun of the same
command under the settling check that spans every period of the last
spacing and the duty as well, which gave the same ranges. Without the
loop the design review's six samples spanned 41.6 to 61.6 %. The loop
gain of about 1.7 is too low for the mismatch rows that the block must
meet later (45 to 55 % in every sample), and the converter's own 47 to
53 % is missed in this run. The first stage's input pair (4/0.15 um,
6.6 mV sigma by the sizing study's rule, which understates the offset of
devices this short, as the cross-quad pair datasheet, section 1, says)
sets most of the error. A loop that senses the latch's two outputs, whose
means differ by vdd x (2D - 1), would see about five
times the signal of the limited chain and take the latch's own asymmetry
out too, but it needs its pair biased near vdd / 2 and was not built in
this study. The shortfall stands in the SKY130 interpolator row of
``signoff/pending``.

---------------------------------
6  Chosen structure, all corners
---------------------------------

The chosen structure meets converter_duty at every locked corner. It
misses converter_delay_spread at ss_hot (6.93 ps) and nfast_pslow_hot
(5.95 ps) against 5.9 ps, and converter_delay_step at ss_hot (3.14 ps)
against 3.1 ps. The figures at every corner are given in
the converter datasheet, section 3. The crossing corners of
``signoff/crossings_sky130.toml`` (``make crossings KIT=sky130 JOBS=3``)
gave the figures of the following table.

.. list-table::
   :header-rows: 1
   :widths: 30 16 16 18 20

   * - Crossing
     - Spread (ps)
     - Step (ps)
     - Duty (%)
     - Supply (uA)
   * - ss, 1.62 V, -40 C, low passives
     - 3.49
     - 1.75
     - 49.38 to 49.39
     - 632.8
   * - ff, 1.98 V, -40 C, high passives
     - 3.75
     - 2.96
     - 49.78 to 49.79
     - 661.8
   * - ff, 1.62 V, 125 C, low passives
     - 7.71
     - 3.84
     - 50.07 to 50.08
     - 596.1
   * - sf (fast NMOS), 1.98 V, -40 C
     - 3.89
     - 2.71
     - 49.42 to 49.43
     - 651.6
   * - fs (slow NMOS), 1.62 V, 125 C
     - 6.26
     - 2.79
     - 49.98
     - 611.2

The duty holds at every crossing. The spread is missed at the two hot
crossings at the lowest supply and the step at the ff one, as at the hot
locked corners,
because the gain chain is slowest there. These misses stand in
``signoff/pending`` as a crossing row.

The supply current is 634 uA at tt against the 400 uA share of the plan
(section 3.1 of the plan: preamplifier, converter and output buffer). The
fourth gain stage, its current and the offset loop take it there. With
the plan's other figures the block's total at tt comes to about 1.15 mA
against the limit of 1.5 mA, so the plan's margin of 39 % falls to about
23 %.

With the coupling shortened to one period (study bench ``converter_short``,
``signoff sim studies/converter/sky130.toml converter_short --schematic
--corner tt,ss_cold,ss_hot,ff_cold -j 2``), the spread and step are
4.48 / 2.73 ps at tt, 4.12 / 2.74 ps at ss_cold, 5.61 / 2.96 ps at ss_hot
and 5.09 / 3.15 ps at ff_cold, against 4.71 / 2.62, 4.59 / 2.64,
6.93 / 3.14 and 3.75 / 2.06 ps with twelve periods. The coupling now acts
on a squared wave, so the bend of finding V3, which a linear wave shows,
does not appear. A shorter coupling trades spread at the hot corners
against spread at ff_cold, and twelve periods were kept for the plan's
rule.

--------------------------
7  Operating point
--------------------------

The operating point of the chosen converter at the six corners is given
in ``studies/converter/results_sky130.md``, section 4, from the study's op
bench (``signoff sim studies/converter/sky130.toml op --schematic -j 2``).
The gain-stage tails carry 89.7 to 109.6 uA, the set and reset stage tails
38.6 to 41.7 uA and the loop's tail 40.5 to 44.6 uA. The stage_bias and
coupled inputs sit at 1.04 to 1.20 V, and the loop's filter nodes at the
last stage's common mode, 1.38 to 1.80 V, with no difference at the
balanced operating point. The gain at 400 MHz to the coupled inputs is 16
(nfast_pslow_hot) to 71 (ss_cold), and the first stage alone gains 2.1 to
3.1. The stage outputs swing from 0.11 to 0.23 V up to within 8 mV of the
supply at codes 0 and 8, well past the squaring inverters' trip points.
The loop lowers the first stage's common mode by 77 to 102 mV and leaves
the gains within 3 %.

-------------
8  SG13G2
-------------

The structure was sized for SG13G2 outside the sizing code (sg13_lv
devices, rppd, cap_cmim, 1.08 to 1.32 V) in ``studies/converter/sg13g2/``
and run on the
SG13G2 core's waveform (1.56 kOhm, 2.64 pF) with
``signoff sim studies/converter/sg13g2/study.toml converter --schematic
--corner ss_cold,tt,ff_cold,nfast_pslow_hot -j 2``. It has four gain
stages of 60 uA and no offset loop yet. The results are given in the
following table.

.. list-table::
   :header-rows: 1
   :widths: 22 20 18 18 22

   * - Corner
     - Duty (%)
     - Spread (ps)
     - Step (ps)
     - Supply (uA)
   * - ss_cold
     - 50.34 to 50.35
     - 29.03
     - 10.38 (15 to 0)
     - 421
   * - tt
     - 50.22
     - 26.07
     - 8.56 (15 to 0)
     - 476
   * - ff_cold
     - 50.20 to 50.21
     - 21.25
     - 6.26 (15 to 0)
     - 517
   * - nfast_pslow_hot
     - 50.02 to 50.03
     - 27.30
     - 8.35 (15 to 0)
     - 469

The structure switches at every code at ss_cold, where each stage output
swings at least 0.39 V past the next gate's trip point and every tail has
at least 0.125 V over its saturation voltage, so it can work on the second
kit. It misses the spread and step rows by far. Scratch runs, not kept,
gave 16.2 ps at ss_cold with 103 uA gain stages. SG13G2's sizing, its
offset loop and its rows are the SG13G2 converter issue's work.

-------------
9  Duty loop
-------------

9.1  Why a second loop
~~~~~~~~~~~~~~~~~~~~~~

The offset loop of section 5 has a gain of about 1.7, and over 20 mismatch
samples at tt the converter's duty spanned 45.2 to 56.0 % (sigma 2.64 %),
and 42.6 to 55.7 % (sigma 3.48 %) in the design review's draw (findings
AA1 and BB2). Its own pair, the second gain pair, the coupling, the
mirror-loaded stages, the latch and the buffer all lie outside it. A duty
loop outside the offset loop therefore senses out itself. The offset loop
stays as the inner loop, because it is DC-coupled and fixes the operating
point (BB1), and out is the sense point, never the latch's two outputs,
whose means differ by the latch's overlap (BB3).

9.2  Structure
~~~~~~~~~~~~~~

Every candidate senses out, integrates, and drives a trim pair whose tail
of about 0.57 uA (tt) draws from the offset loop's two filter nodes. A current
there shifts the mean that the offset loop holds, so the offset loop
itself carries the correction to the first stage, and the duty loop's
plant is the offset loop's closed loop, one pole at about 30 ns / (1 +
1.7), about 11 ns, once the filter was shortened from 60 to 30 ns for
this. The trim's tail clamps the correction. Worked by hand from the
operating point of run ``dl_startup`` at tt (a tail of 0.573 uA into the
filter's 300.9 kOhm, times gm_off / gm1 / (1 + L) = 0.0737, section 9.5),
the tail fully steered moves the converter's input by 12.7 mV, about 13 %
of duty by the hand figure of 2 / (s T), under half of the smallest half
swing of the core's wave (25.6 mV at code 8). No run drove the trim to
its clamp. The latch's set and
reset pulses keep a node charged; while they rest, as at the operating
point and whenever the clocks stop, the node decays and transmission
gates hold the loop at no correction, so the loop does not start from its
clamp (BB1).

The candidates differ in the sense point and the integrator.

.. list-table::
   :header-rows: 1
   :widths: 16 84

   * - Candidate
     - Sense and integrator
   * - half_amp (chosen)
     - out through 100 kOhm into a 9 um2 gate, pulled halfway to vdd,
       against three quarters of vdd from four 100 kOhm resistors; a 4/1 um
       pair of about 3 uA into 300 kOhm loads with 0.8 pF of MIM and
       20 kOhm in series between them, the dominant pole and a zero
   * - copy_amp
     - the same, against an inverted copy of out (0.42/0.84 um) filtered
       the same way; twice the sense gain, so twice the MIM area for the
       same crossover
   * - half_pump
     - a 0.42/0.15 um pair switched by out against half the supply steers
       about 10 uA through a 4/0.15 um PMOS mirror into a 36 um2 gate;
       the trim pair compares that gate with the stage bias

9.3  Design trail
~~~~~~~~~~~~~~~~~

The candidates above came out of a trail of scratch runs at tt, ss_cold
and ff_cold on the converter bench, which are not kept. Each step is
given with the figure that decided it.

1. A trim pair on the first stage's loads (20 uA) is fought by the offset
   loop: its correction reaches the duty at once and the offset loop then
   takes 1.7 / 2.7 of it back over its own filter time, so the duty crept
   with a time constant of about 90 ns (48.9 to 50.2 % between 150 and
   400 ns at ff_cold), longer than the bench's holds. The trim was moved
   to the filter nodes.
2. SKY130's pfet_01v8 needs a source-gate voltage of 1.12 V at 5 uA with
   L = 0.5 um at tt and 1.24 V at ss_cold, against 0.76 and 0.96 V with
   L = 0.15 um (an ngspice operating point of diode-connected devices). A
   mirror of long PMOS devices left the pair no headroom at ss_cold, and
   that loop settled at 54.6 % there. Every PMOS of the loop is therefore
   0.15 um long.
3. A pump whose switched pair meets a mirror loses, at every edge, the
   charge of its tail node, which swings between the levels of the two
   branches. At 1 uA (1.25 fC a half period) a pump switched by out and
   an inverted copy settled at 52.9 % at tt and 55.9 % at ss_cold, at
   10 uA at 52.5, 54.1 and 51.9 % at tt, ss_cold and ff_cold. The pump
   switched against half the supply is kept as the candidate half_pump.
4. A mirror-loaded amplifier integrates on a gate, but in weak inversion
   its output current saturates at about 2 % of duty error, so it slews
   a large correction at its tail current; with source resistors to
   linearise it, the mismatch of its 0.15 um PMOS mirror, multiplied by
   the mirror's gm over the pair's reduced one, reached about five times
   the mirror's own offset at the input. Of 20 samples at tt, the 16 that
   had finished when the run was stopped reached 44.7 and 54.3 % in their
   worst codes. Resistor loads, which match to a small part of a percent,
   replaced the mirror.
5. Without the hold, out sits at a rail at the operating point, the loop
   starts from its clamp, and the duty fell to 40 to 46 % in the first
   30 ns and took 150 to 250 ns to come back.
6. With 300 kOhm loads and 0.4 pF between them the loop settled a code
   step with an overshoot of about 0.02 % of duty that decayed in about
   40 ns, which the interpolator's sweep, holding each code 40 periods,
   failed to settle at five of the six corners, and with 600 kOhm and
   0.2 pF it rang at every code step. With 0.8 pF alone the converter
   bench settled, but a sample that needs a large correction crept into
   its last 0.3 % with a time constant of 100 to 150 ns, and in the
   sweep at ff_cold the step from code 0 to code 1, where the Q tail
   starts from its floating level, rang by about 3 ps over 60 periods. A
   20 kOhm resistor in series with the 0.8 pF puts a zero at about 16 ns,
   near the crossover, and the sweep then settled at ff_cold, tt and
   ss_cold. The converter bench warms up for 192 periods and holds each
   code 48, and the sweep warms up for 64 (section 9.8).

9.4  Candidates
~~~~~~~~~~~~~~~

The candidates were run with the study configuration
``studies/duty_loop/sky130.toml``, whose files ``studies/duty_loop/variants.py``
writes from the size table and the main bench, at tt, ss_cold and ff_cold
nominal and over 20 fixed-seed samples at tt. The chosen loop ran with the
sign-off configuration. Every command line is in
``studies/duty_loop/results_sky130.md``. Duty is the range over the codes,
sigma is that of the samples' mean duty, and the current is the
converter's supply current at tt nominal.

The candidates' duty in % is given in the following table, from the runs
``dl_candidates`` (copy_amp and half_pump), ``dl_final`` (half_amp at the
corners) and ``dl_mc192`` (half_amp over the samples).

.. list-table::
   :header-rows: 1
   :widths: 16 20 24 20 20

   * - Candidate
     - ss_cold
     - tt
     - ff_cold
     - tt, 20 samples
   * - half_amp (chosen)
     - 50.23 to 50.24
     - 50.01 to 50.02, 650.7 uA
     - 50.00 to 50.01
     - 48.88 to 50.88, sigma 0.46
   * - copy_amp
     - 50.49 to 50.50
     - 50.24 to 50.25, 655.4 uA
     - 50.02 to 50.03
     - not run
   * - half_pump
     - 39.13 to 39.81
     - 44.60 to 45.05, 647.8 uA
     - 44.86 to 45.14
     - not run

The amplifier holds the duty within 0.24 % of 50 % at the three corners
against either sense point, but the inverted copy adds 0.23 to 0.26 % at
tt and ss_cold, where its trip point and out's slower edges differ, for
4.7 uA more and twice the capacitor area. The pump settles far from 50 %
(44.6 % at tt, and 39.1 % at ss_cold at its clamp), because its switched
tail node loses its charge to one branch at every edge (section 9.3,
step 3), and it spreads the delay by 10.5 ps at tt and 27.5 ps at
ss_cold. half_amp is therefore chosen: it is the most accurate, draws the
least of the two amplifiers and needs the least area, and its start-up
and settling are those of section 9.7.

Over the 20 samples at tt of ``dl_mc192`` every sample settled within the
bench's holds, the duty spans 48.88 to 50.88 % over the samples and codes with
a sigma of 0.46 % of the samples' mean duty, the delay spread
4.55 to 5.07 ps and the step 2.12 to 4.24 ps, against a nominal 4.79 and
2.62 ps, where the converter with its offset loop alone spanned 45.2 to
56.0 % and spread up to 11.55 ps over its 20 samples (section 5). The
crossing corners of ``make crossings KIT=sky130`` hold the duty within
49.97 to 50.15 % with the duty loop, and the spread at the hot crossing
at the lowest supply rises from 7.71 to 8.32 ps (``studies/duty_loop/results_sky130.md``).
The supply current over the samples is 627 to 717 uA. In the earlier run
``dl_final``, with a warm-up of 96 periods, the 13 samples that settled
gave every code's duty within 0.016 % of these.

9.5  Offset runs and loop gain
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The bench parameter ``offset`` puts a voltage source in series with the
converter's plus input, outside the cell. It was set to plus and minus
5 mV at tt on the chain without either loop (``converter_no_loop``), with
the offset loop alone (``converter_inner``) and with both loops, in the
runs ``dl_offset_inner`` and ``dl_offset_loop``. The following table gives
the mean duty over the 16 codes and the shift per mV over the 10 mV.

.. list-table::
   :header-rows: 1
   :widths: 28 18 18 18 18

   * - Converter
     - +5 mV (%)
     - 0 mV (%)
     - -5 mV (%)
     - Shift (% per mV)
   * - No loop
     - 45.999
     - 49.674
     - 53.350
     - 0.735
   * - Offset loop
     - 48.454
     - 49.676
     - 50.898
     - 0.244
   * - Both loops
     - 49.872
     - 50.015
     - 50.156
     - 0.0284

By hand, an offset moves both crossings of the core's wave by Vos / s in
opposite directions, so the duty moves by 2 / (s T), 1.030 % per mV with
s = 77.7 mV/ns (the design review, section 6). The chain without a loop
gives 0.735 % per mV, 29 % under it, the same gap as finding Z1's 0.73 %
per mV, because the limited chain's crossing is not at the wave's
straight part for every code.

The offset loop's gain by hand is L = (gm_off / gm1) x 4 V_sw / (s T),
the offset pair's share of the first stage's transconductance times the
limited swing's mean per unit of input. The study's operating-point deck
(``studies/duty_loop/op.sp``, run ``dl_startup``) gives gm_off = 138.3 uS
and gm1 = 679.9 uS at tt, and the last stage's 99.5 uA into 4.22 kOhm
gives V_sw = 0.420 V, so L = 0.2034 x 8.66 = 1.76. The runs give 0.735 /
0.244 - 1 = 2.01, 14 % above.

The duty loop's gain by hand is the pair's gain A = gm (R_L || r_o) =
35.4 uS x 278 kOhm = 9.84, times the sense gain of vdd / 2 = 0.9 V per
unit of duty, times the trim's 6.32 uS into the filter's 300.9 kOhm,
times gm_off / gm1 / (1 + L) = 0.2034 / 2.76, times 2 / (s T) = 10.30 per
volt, which is 12.8. The runs give 0.244 / 0.0284 - 1 = 7.6. The hand
figure is 68 % above, outside the 30 % that the study aimed for, and it
stands in ``signoff/pending`` as
``nagphasecells:miss:duty_loop_gain_by_hand``. With the two figures that
the runs measure in place of their hand values (0.735 % per mV for 2 / (s
T) and 3.01 for 1 + L) the same chain gives 8.4, 10 % above the runs, so
the gap lies in the hand slope and not in the loop.

The residual of a sense against half the supply is the loop's own offset
over vdd / 2 per unit of duty (finding BB4): 1 mV at the pair's inputs is
0.11 % of duty. With a loop gain of 7.6 the converter keeps 1 / 8.6 of
what the offset loop leaves, which the 20 samples of section 9.4 show.

9.6  Sensed mean and duty
~~~~~~~~~~~~~~~~~~~~~~~~~

The loop compares the mean of out with half the supply, so what it holds
at 50 % is the mean, not the duty at vdd / 2 that the rows judge. The
converter bench prints both for every code (out_mean_pct and duty_pct).
The following table gives them for the chosen converter, from the run
``dl_final``, as ranges over the 16 codes.

.. list-table::
   :header-rows: 1
   :widths: 25 25 25 25

   * - Corner
     - Mean of out (%)
     - Duty (%)
     - Duty less mean (%)
   * - ss_cold
     - 49.88 to 49.89
     - 50.23 to 50.24
     - 0.35
   * - tt
     - 49.92 to 49.93
     - 50.01 to 50.02
     - 0.09
   * - ff_cold
     - 49.95
     - 50.00 to 50.01
     - 0.05

The mean reads up to 0.35 % under the duty, most at ss_cold, where out's
edges into the fan-out of four are slowest and least alike, and the loop
holds the mean within 0.12 % of 50 %. Both stay far inside the
converter's 47 to 53 % and the block's 45 to 55 %. The latch's two outputs
were not used (finding BB3), and a test holds them out of the loop.

9.7  Start-up
~~~~~~~~~~~~~

The start-up decks run code 8, whose wave has the smallest swing, on the
chosen converter. ``startup_low.sp`` and ``startup_high.sp`` start from
the operating point with an initial condition that grounds the latch's q
or qn output, so that the operating point holds out low or high. A node
set on the latch was tried first and left it high either way. ``ramp.sp``
starts from zero supply and raises every supply, the reference current and
the core replica's currents together over 100 ns. The post script
(``python -m nagphasecells post-startup``) prints after how many periods
from the start of the clocks, or from the end of the ramp, every later
cycle of out lasts one period and stays within 45 to 55 %, and the decay
time constant between bands of 1 % and 0.1 % around the mean duty of the
last four cycles. The following table gives both, from the run
``dl_startup`` of ``studies/duty_loop/results_sky130.md``.

.. list-table::
   :header-rows: 1
   :widths: 22 26 26 26

   * - Deck
     - ss_cold
     - tt
     - ff_cold
   * - Latch low
     - 7.85 periods, tau 9.12
     - 1.85 periods, tau 11.29
     - 1.78 periods, tau 11.73
   * - Latch high
     - 1.91 periods, tau 8.25
     - 1.85 periods, tau 6.95
     - 1.79 periods, tau 8.25
   * - Ramp
     - 0.30 periods, tau 9.55
     - 0.23 periods, tau 10.42
     - 0.18 periods, tau 9.12

Out toggles within 45 to 55 % from the second period in every case but
the latch held low at ss_cold, which takes eight periods. Every case
is inside the converter bench's warm-up of 192 periods and the sweep's of
64. With 5 mV of offset at the input (``dl_startup_offset``) the latch-low
deck settled within 1.9 periods and decayed with 7.8 to 13.9 periods.

9.8  Settling and the bench
~~~~~~~~~~~~~~~~~~~~~~~~~~~

The duty loop's slowest decay in the start-up decks is 13.9 periods,
under the coupling's 18, so the converter and sweep benches keep 25
periods as their stated slowest time constant, and a post-script test
(``test_decay_at_the_benchs_stated_time_constant``) shows that a code
whose delay still decays at that time constant passes at 0.45 ps still to
come and fails at 0.55 ps. The loop's response to code steps and to the
start sets the holds. The converter bench warms up for 192 periods, where
it had 24, and holds each code 48, where it held 32, so it runs 960
periods in place of 536. With a warm-up of 96 periods, 6 of the 20
samples at tt were still creeping at code 0, 0.53 to 0.86 ps from settled
by the extrapolation (run ``dl_final``), and the warm-up was doubled.
With 192 periods every one of the 20 samples settled (``dl_mc192``), and
so did every code at the six corners at 49 % and at 51 % input duty
(``dl_input_duty``), where the duty stays within 49.63 to 50.41 %. The interpolator's sweep warms up for 64 periods, where it
had 24, and keeps its hold of 40, so it runs 704 periods in place of 664.
One converter run of 864 periods took 253 to 274 s, and one sweep run 439
to 460 s, with eight runs sharing the machine (``dl_final``, ``dl_sweepz``
and ``dl_sweepz3``). The converter run took about 210 s before (the README's
timing table of the previous revision), and the sweep 365 to 374 s.

9.9  Sizing rule for SG13G2
~~~~~~~~~~~~~~~~~~~~~~~~~~~

The SG13G2 converter uses the same two loops. Its duty loop is sized in
this order. (1) The trim's tail current sets the clamp: at tt it must
move the duty by about twice the worst sample of the inner loop alone and
stay, at the input, under half of the core's smallest half swing; the
clamp at the input is the tail current times the filter resistor times
the offset pair's gm over the first pair's gm, divided by one plus the
offset loop's gain. (2) The sense network puts the pair's inputs where
its tail and loads keep saturation at the lowest supply and coldest
corner, three quarters of the supply on SKY130. (3) The pair's gain (gm
times the load resistance) sets the loop's DC gain together with the
sense gain (vdd / 2 per unit of duty), the trim's gm times the filter
resistance, the offset pair's gm over the first pair's, 1 / (1 + L) of
the offset loop and 2 / (s T); it should reach about 5, so that the inner
loop's worst sample comes within 1 %. (4) The capacitor between the
loads puts the crossover at about three times the offset loop's closed
time constant and well above the sense filter's pole, and the bench's
holds follow its measured step response. (5) Every PMOS that carries a
bias is as short as the kit allows where its threshold would otherwise eat
the headroom; SG13G2's sg13_lv_pmos is to be checked the same way.

------------------
10  Not run
------------------

The study is on schematics with ideal core currents. No structure was
extracted, and the converter has no layout. Candidates A, C and C2 were
run at the corners of section 3 only, and the lever variants at the hot
corners only (three at all six). The input duty error and the mismatch
samples were run on the chosen structure and, for input duty, on the
chosen sizes without the loop, at the corners that section 5 names. The
converter's supply current, and so its bias currents, were not traded
against the block's other stages.

Of the duty loop, the candidates copy_amp and half_pump were run at tt,
ss_cold and ff_cold nominal, and their runs over 20 mismatch samples were
not made. The plus and minus 5 mV runs were made at tt only, so the
loop's gain was not measured at ss_cold and ff_cold. The loop's noise was
not simulated, and neither the block's sweep nor its duty bench has been
run over mismatch samples with the loop. The design trail's scratch runs
of section 9.3 are not kept.
