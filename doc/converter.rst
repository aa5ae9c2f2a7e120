.. ----------------------------------------------------------------------
.. converter.rst
.. CML-to-CMOS converter datasheet, SKY130
.. ----------------------------------------------------------------------

=======================
CML-to-CMOS converter
=======================

-----------
1  Design
-----------

The converter turns the interpolator core's differential output, which
sits about 0.16 V under vdd and swings 30 to 60 mV, into the block's CMOS
clock, and drives a fan-out of four ``sky130_fd_sc_hd__inv_4``. Its
structure was chosen by the converter study,
and every stage that gains the signal up to a near-rail swing has its
speed set by a tail current from the bias input.

Four resistor-loaded differential stages raise the swing, and they limit
it, so the coupling behind them cannot take their offsets or an input duty
error out of the duty cycle. An offset loop does that instead. The last
stage's outputs are filtered far below 400 MHz and steer a small pair on
the first stage's loads, which pulls the mean of the limited output, and
with it the duty, back to the middle. MIM capacitors couple the last stage
to two identical current-biased stages with PMOS mirror loads, one per
output phase. The coupled inputs are biased through
high resistors from a replica of a stage input device, which carries half
a stage tail over a resistor, so the stage tails stay saturated at the
slow corners while the stage outputs fall well under the next gate's
trip point at the fast ones. Each stage output is squared by two
inverters, and its rising edge makes a low pulse of five inverter delays.
The pulse of the set stage sets a NAND latch and the pulse of the reset
stage resets it, so both edges of the output start from the same kind of
edge of two identical paths. The latch resets through two gates and sets
through one, so the set pulse passes a transmission gate that stands in
for the second gate. Two inverters buffer the latch output.

The offset loop leaves the offsets of its own pair, of what lies behind
the gain chain and a part of the chain's, and over mismatch the duty
spread too far for the block's rows (findings AA1 and BB2 of the design
review). A duty loop outside it therefore senses out itself. A 100 kOhm
resistor and a 9 um2 gate filter out, another resistor pulls the filtered
node halfway to vdd, and four 100 kOhm resistors make three quarters of
the supply as its reference, so both inputs of the loop's pair sit at
0.75 vdd and differ by vdd (D - 0.5) / 2 for a duty D. The pair drives
300 kOhm loads with a MIM capacitor between them, which makes the loop's
dominant pole, and a 20 kOhm resistor in series with the capacitor puts a
zero near the loop's crossover. The pair's outputs drive a trim pair. The trim pair draws a
tail of about 0.57 uA from the offset loop's filter nodes, so it shifts
the mean that the offset loop holds, and the offset loop carries the
correction to the first stage; a trim on the first stage's loads would be
fought by the offset loop instead. The trim's tail clamps the
correction. The latch's set and reset pulses keep a node charged; when
they stop, as at the operating point and whenever the clocks stop, the
node decays and two switches tie the pair's outputs and its inputs
together, so that the loop starts from no correction rather than from its
clamp (finding BB1). The loop was chosen by the converter study, section
9.

The schematic comes from ``templates/sky130/converter.spice.j2`` with the
sizes of ``sizes/sky130.toml``. The cell has no layout yet, so it is held
on its schematic, and its layout items are not built.

The ports are listed in the following table.

.. list-table::
   :header-rows: 1
   :widths: 16 16 68

   * - Port
     - Direction
     - Description
   * - vdd, vss
     - supply
     - 1.62 to 1.98 V
   * - inp, inn
     - input
     - core output, about vdd - 0.16 V common mode
   * - ibias
     - input
     - 20 uA sourced into the port by the block's bias mirror
   * - out
     - output
     - CMOS clock, high while inp is above inn, into a fan-out of four

The devices are given in the following table. Every tail is a mirror of
the 2/0.5 um diode on ``ibias``, and every length not given is 0.15 um.

.. list-table::
   :header-rows: 1
   :widths: 30 38 32

   * - Part
     - Devices (W/L in um)
     - Value
   * - Gain stages, four
     - NMOS pair 4/0.15, tail 8.5/0.5, ``res_high_po_0p69`` loads of L = 7.8
     - 85 uA tail, 4.21 kOhm loads
   * - Offset loop
     - ``res_high_po_0p35`` of L = 320 into NMOS gates 3.5/3.5, NMOS pair
       2/1, tail 4/0.5
     - 300 kOhm and about 0.1 pF (30 ns), 40 uA
   * - Duty loop sense
     - ``res_high_po_0p35`` of L = 106 from out and to vdd, into NMOS gates
       3/3; four of L = 106 from vdd to vss for the reference
     - 100 kOhm each, about 4 ns, 0.75 vdd
   * - Duty loop pair
     - NMOS pair 4/1, tail 0.42/1, ``res_high_po_0p35`` loads of L = 320,
       ``cap_mim_m3_1`` 20 x 20 in series with ``res_high_po_0p35`` of
       L = 21 between the outputs
     - about 3.0 uA at tt, 300 kOhm, 0.8 pF with 20 kOhm
   * - Trim pair
     - NMOS pair 1/0.5 on the offset loop's filter nodes, tail 0.42/6
     - about 0.57 uA at tt
   * - Hold
     - PMOS 0.84 from each pulse, NMOS sink 0.42/8, inverter, two
       transmission gates 1/0.15
     -
   * - Coupling
     - ``cap_mim_m3_1`` 10 x 10, ``res_high_po_0p35`` of L = 160 to the bias
     - 200 fF, 150 kOhm, 30.0 ns (12.0 periods)
   * - Replica bias
     - PMOS mirror 2/0.5, NMOS 2/0.15 diode over ``res_high_po_0p35`` of L = 16
     - 20 uA, 15.8 kOhm
   * - Set and reset stages
     - NMOS pair 2/0.15, PMOS mirror 2/0.15, tail 4/0.5
     - 40 uA tail
   * - Squaring and pulse
     - inverters 0.42/0.84, NAND2 0.84/0.84, five inverters a pulse
     -
   * - Matched delay
     - transmission gate 0.42/0.84
     -
   * - Output buffer
     - inverters 0.84/1.68 and 3/6
     -

The resistor values are the kit formula of the size table's lengths at
the typical corner, and a test holds the coupling time constant above ten
periods (finding V3). The loop's filter capacitors are MOS gates, because
they only hold a mean and their bias dependence does not reach the signal,
while the coupling uses the kit's linear MIM capacitor. The tails run 17
to 29 % above their drawn ratio to the 2 um diode (finding Z2 of the
design review), so the supply figures below are simulated, not taken from
the ratios.

-------------------------
2  Testbench
-------------------------

``benches/sky130/converter.sp`` feeds the converter the core's own summed
waveform (finding W1). Two ideal currents switched by the quadrature
clocks at 400 MHz, weighted 16 - k and k units of 10 uA, flow into the
resistor pair cell of this kit (2 kOhm a side, moving with the corner's
resistor section) and 2.06 pF per node, the size table's
``integrating_cap_pf``, which a test holds. That is the converter study's
core. The core study later chose MIM plates of 2.35 pF at tt, whose
slower crossing the converter bench does not show yet, and the block's
own sweep judges the converter on the chosen core
(``nagphasecells:miss:converter_bench_core_cap``). The converter, the core load with the bias current
and the fan-out-of-four load each have their own supply. The run starts
from an operating point with the clocks at their mean, so the coupling
capacitors are precharged, and holds code 0 for 240 periods and every other
code for 48, in order. Before the duty loop the holds were 56 and 32
periods. A sample whose offset needs a large correction creeps into its
last 0.3 % of duty with a time constant of 100 to 150 ns, which the longer
warm-up and holds leave room for (the converter study, section 9.8). Codes change an eighth of a period after an I edge,
where the waves of adjacent codes nearly meet. The transient step is held
to 5 ps, because the figures are differences of a few ps between edges.
The bench parameter ``offset``, zero unless a study sets it with ``--at``,
is a voltage source in series with the converter's plus input, outside the
cell.
Scratch runs with the default step control, which are not kept, moved the
spread by up to 3 ps.

The post script (``python -m nagphasecells post-converter``) takes each
code's figures from the period that ends two periods before the code
changes, because the converter's output edge lags its stimulus edge and
its linear stages still integrate after it. The delay runs from the
stimulus's rising zero crossing to the next rising crossing of out at
vdd / 2 within the same stimulus period, so a steady lag of more than a
period would read as the lag less whole periods. The duty is taken over
the output cycle that ends at that edge. The script measures the delay and
the duty, as a time of the period, in every period of the last two
settling spacings of four periods. A code has settled when the delays of
the last five periods span at most 0.5 ps, the duties of the last five
cycles do the same, and for each of the two the steps still to come add
up to at most 0.5 ps. The steps are extrapolated from the values eight,
four and no periods back as a geometric series whose ratio is the
measured one but never slower than a time constant of 25 periods. The
span catches a code that alternates or jumps between the periods four
apart, and the extrapolation catches a slow drift. The slowest time
constant is the coupling's at its slowest corner, about 18 periods at
ss_hot (the design review, section 8), and a test holds the stated 25
periods above twice the coupling's typical value. The offset loop's filter
is about 12 periods open (30 ns), and its gain of about 1.7 closes it to
about 4.5. The duty loop's decay between bands of 1 % and 0.1 % around its
final duty reads 4.8 to 14.3 periods in the start-up decks (the converter
study, section 9.7), so the coupling stays the slowest and the stated 25
periods stand. A post-script test holds a code whose delay still decays
with the stated time constant to the 0.5 ps limit, passing at 0.45 ps and
failing at 0.55 ps still to come. The supply current is the mean over the last four measured periods. Out must
come within 10 % of both rails in every measured cycle, and v(vdd) in the
wave table must stay within 1 mV of the corner's supply ``SIGNOFF_VDD``
over the whole run, so a run at another supply or with a weak output
fails. The script prints duty_pct, delay_ps and out_mean_pct (the mean of
out over the measured cycle against the supply, what a loop that compares
the mean of out with half the supply reads as the duty) for every code,
delay_spread_ps (largest minus smallest delay), delay_step_ps (largest
difference between adjacent codes, code 15 to code 0 included),
set_reset_ps (set path less reset path, per code) and idd_ua (largest over
the codes), and fails, naming the code, when a code has not settled, an
edge is missing or out does not reach both rails. Its tests check one
delay against a hand calculation, a first-order RC low-pass on a ramp,
whose delay equals its time constant, from an exact solution and from an
ngspice run.

-------------------------
3  Results
-------------------------

The results at the six locked corners are given in the following table.
They come from ``signoff sim signoff/interpolator_sky130.toml converter
--schematic -j 3`` (signoff 1.6c) on the build of this revision, at 50 %
input duty. The converter rows are stretch rows of the project (47 to
53 % duty, 5.9 ps of spread and 3.1 ps of step), so they are printed and
gate nothing.
The same command with ``-j 6``, run after v(vdd) was added to the wave
table and the settling check was extended to every period of the last
spacing, printed the same figure for every code at every corner.

.. list-table::
   :header-rows: 1
   :widths: 20 14 12 12 14 14 14

   * - Corner
     - Delay (ps)
     - Spread (ps)
     - Step (ps)
     - Duty (%)
     - Set less reset (ps)
     - Supply (uA)
   * - tt
     - 517.3 to 522.1
     - 4.71
     - 2.62 (0 to 1)
     - 49.67 to 49.68
     - 8.0 to 8.2
     - 634.4
   * - ss_cold
     - 659.9 to 664.5
     - 4.59
     - 2.64 (0 to 1)
     - 49.42 to 49.43
     - 14.3 to 14.5
     - 632.7
   * - ss_hot
     - 693.9 to 700.9
     - 6.93
     - 3.14 (0 to 1)
     - 49.59
     - 10.1 to 10.2
     - 604.6
   * - ff_cold
     - 385.3 to 389.0
     - 3.75
     - 2.06 (0 to 1)
     - 49.78 to 49.79
     - 5.3 to 5.6
     - 662.2
   * - nfast_pslow_hot
     - 598.6 to 604.5
     - 5.95
     - 2.93 (0 to 1)
     - 49.61
     - 9.6 to 9.7
     - 586.8
   * - nslow_pfast_cold
     - 450.3 to 454.3
     - 4.04
     - 2.53 (0 to 1)
     - 49.72 to 49.73
     - 6.9 to 7.1
     - 687.0

The delay of each code, in ps, is given in the following table from the
same run. The duty of every code lies within the corner's range above.

.. list-table::
   :header-rows: 1
   :widths: 10 15 15 15 15 15 15

   * - Code
     - tt
     - ss_cold
     - ss_hot
     - ff_cold
     - nfast_pslow_hot
     - nslow_pfast_cold
   * - 0
     - 521.00
     - 663.26
     - 698.08
     - 388.95
     - 602.59
     - 453.81
   * - 1
     - 518.38
     - 660.62
     - 694.94
     - 386.89
     - 599.66
     - 451.28
   * - 2
     - 517.35
     - 659.91
     - 693.93
     - 385.30
     - 598.55
     - 450.25
   * - 3
     - 518.32
     - 660.58
     - 694.48
     - 386.56
     - 599.43
     - 450.99
   * - 4
     - 519.13
     - 661.46
     - 695.42
     - 387.78
     - 600.56
     - 452.21
   * - 5
     - 519.88
     - 662.14
     - 696.29
     - 388.36
     - 601.51
     - 452.85
   * - 6
     - 520.38
     - 662.54
     - 696.91
     - 388.64
     - 602.22
     - 453.21
   * - 7
     - 520.62
     - 662.81
     - 697.38
     - 388.74
     - 602.67
     - 453.41
   * - 8
     - 520.67
     - 662.93
     - 697.68
     - 388.84
     - 602.92
     - 453.57
   * - 9
     - 520.87
     - 662.96
     - 697.88
     - 388.93
     - 603.04
     - 453.54
   * - 10
     - 521.00
     - 663.09
     - 697.95
     - 388.80
     - 603.11
     - 453.45
   * - 11
     - 520.91
     - 663.16
     - 698.07
     - 388.90
     - 603.12
     - 453.71
   * - 12
     - 521.06
     - 663.09
     - 698.48
     - 388.84
     - 603.12
     - 453.51
   * - 13
     - 521.12
     - 663.36
     - 699.37
     - 388.99
     - 603.50
     - 453.73
   * - 14
     - 521.67
     - 663.75
     - 700.60
     - 388.94
     - 604.20
     - 453.69
   * - 15
     - 522.06
     - 664.50
     - 700.86
     - 389.05
     - 604.50
     - 454.30

The duty cycle holds 49.4 to 49.8 % at every corner and code. The delay is
smallest at code 2 and largest at code 15 at every corner. The spread row
is missed at ss_hot by 1.03 ps and at nfast_pslow_hot by 0.05 ps, and the
step row at ss_hot by 0.04 ps. Without the offset loop the same sizes met
all three rows at every corner (5.64 ps and 2.53 ps at ss_hot), so the loop
costs about 1.3 ps of spread at the hot corners. The set path is 5 to
15 ps slower than the reset path, which costs at most 0.6 % of duty. The
sign-off run of ``make check``, whose core load is the extracted resistor
pair, printed 6.98 ps of spread and 3.19 ps of step at ss_hot, and the same
rows met and missed.

With 1 % input duty error both ways (``--at input_duty=0.49,0.51`` on the
same command), the duty stays within 47.60 % (ss_cold, 51 % input) and
51.44 % (ff_cold, 49 % input) over the six corners and 16 codes, against
44.8 to 54.6 % at tt for the same sizes without the loop (the converter
study, section 5). The spread and step are not held at an input duty
error, where the stimulus itself is no longer symmetric.

The supply current is 634 uA at tt, 234 uA over the 400 uA share of the
plan, because the fourth gain stage, its current and the offset loop are
what hold the spread and the duty (the converter study, sections 4 and 5).
It does not hold the bias reference, which the block's bias mirror
carries.

-------------------------
4  Not run
-------------------------

The converter has no layout, so DRC, LVS, extraction and a LEF are not
run, and the results above are on the schematic with ideal core currents.
Mismatch samples and input duty error are not part of the converter rows
and are not run in CI. The converter study ran 20 mismatch samples at tt,
where the duty spans 45.2 to 56.0 % (section 5 of the study), which the
SKY130 interpolator row of ``signoff/pending`` carries. The crossing
corners, run outside CI with ``make crossings KIT=sky130``, miss the
spread row at the two hot crossings at the lowest supply (7.71 ps at ff and
6.26 ps at fs) and the step row at the ff one (3.84 ps). The step at the
fs crossing is 2.79 ps, which meets its row (the converter study, section
6). A crossing row of ``signoff/pending`` carries these misses.
