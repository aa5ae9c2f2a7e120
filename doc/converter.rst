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
     - CMOS clock, high while inp is above inn, into a fan-out of four.
       Not held at a level while the input clocks are stopped (phase
       interpolator datasheet, section 1)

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
They come from the sign-off run of ``.ci/run`` on a clean clone of the
revision that added the duty loop, at 50 % input duty, on the schematic
with the extracted resistor pair as the core load. The converter rows are
stretch rows of the project (47 to 53 % duty, 5.9 ps of spread and 3.1 ps
of step), so they are printed and gate nothing.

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
     - 515.7 to 520.5
     - 4.79
     - 2.62 (0 to 1)
     - 50.01 to 50.02
     - 8.6 to 8.9
     - 650.7
   * - ss_cold
     - 653.8 to 658.5
     - 4.70
     - 2.91 (0 to 1)
     - 50.23 to 50.24
     - 15.2 to 15.5
     - 646.6
   * - ss_hot
     - 697.9 to 704.5
     - 6.62
     - 3.17 (0 to 1)
     - 49.94 to 49.96
     - 10.9 to 11.3
     - 617.7
   * - ff_cold
     - 382.2 to 386.4
     - 4.27
     - 2.26 (0 to 1)
     - 50.00 to 50.01
     - 5.7 to 5.9
     - 682.1
   * - nfast_pslow_hot
     - 601.4 to 607.0
     - 5.59
     - 2.92 (0 to 1)
     - 49.90 to 49.95
     - 11.8 to 12.1
     - 601.3
   * - nslow_pfast_cold
     - 446.3 to 450.6
     - 4.34
     - 2.66 (0 to 1)
     - 50.02 to 50.03
     - 7.1 to 7.4
     - 704.9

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
     - 519.54
     - 657.39
     - 701.96
     - 386.25
     - 605.32
     - 450.09
   * - 1
     - 516.92
     - 654.48
     - 698.79
     - 383.98
     - 602.40
     - 447.44
   * - 2
     - 515.75
     - 653.79
     - 697.86
     - 382.17
     - 601.45
     - 446.27
   * - 3
     - 516.87
     - 654.59
     - 698.42
     - 383.85
     - 602.54
     - 447.52
   * - 4
     - 517.81
     - 655.46
     - 699.52
     - 384.92
     - 603.92
     - 448.55
   * - 5
     - 518.60
     - 656.24
     - 700.47
     - 385.65
     - 605.02
     - 449.14
   * - 6
     - 519.06
     - 656.72
     - 701.14
     - 386.03
     - 605.82
     - 449.49
   * - 7
     - 519.31
     - 656.96
     - 701.59
     - 386.10
     - 606.28
     - 449.74
   * - 8
     - 519.51
     - 657.11
     - 701.85
     - 386.12
     - 606.52
     - 449.95
   * - 9
     - 519.67
     - 657.21
     - 702.04
     - 386.19
     - 606.61
     - 450.10
   * - 10
     - 519.67
     - 657.36
     - 702.07
     - 386.29
     - 606.61
     - 450.12
   * - 11
     - 519.63
     - 657.35
     - 702.24
     - 386.15
     - 606.46
     - 450.00
   * - 12
     - 519.83
     - 657.35
     - 702.53
     - 386.34
     - 606.38
     - 450.23
   * - 13
     - 519.75
     - 657.54
     - 703.16
     - 386.20
     - 606.45
     - 450.07
   * - 14
     - 520.29
     - 657.90
     - 704.30
     - 386.37
     - 606.97
     - 450.37
   * - 15
     - 520.53
     - 658.49
     - 704.48
     - 386.44
     - 607.04
     - 450.61

The duty holds 49.90 to 50.24 % at every corner and code, against 49.4 to
49.8 % with the offset loop alone. The spread row is missed at ss_hot by
0.72 ps and the step row at ss_hot by 0.07 ps, as before the duty loop
(6.98 and 3.19 ps then), and nfast_pslow_hot, which missed the spread row
by 0.06 ps before, now meets it with 5.59 ps. The set path is 6 to 15 ps
slower than the reset path, which the duty loop takes out with the rest.

With 1 % input duty error both ways (``signoff sim
signoff/interpolator_sky130.toml converter --schematic --at
input_duty=0.49,0.51``, run ``dl_input_duty`` of the duty loop study's
results), every code settles within the bench's holds at the six corners,
and the duty stays within 49.63 % (ss_hot, 51 % input) and 50.41 %
(ss_cold, 49 % input), against 47.60 to 51.44 % with the offset loop
alone. The loop moves the threshold to where the wave's duty is 50 %,
which shifts the delay by about 90 ps at 49 % input and spreads it over
the codes by up to 13.4 ps (ss_hot), and by up to 6.3 ps at 51 %. The
spread and step rows are not held at an input duty error, where the
stimulus itself is no longer symmetric, and the block's duty bench will
judge the duty there.

The supply current is 650.7 uA at tt, 250.7 uA over the 400 uA share of
the plan and 16.3 uA more than with the offset loop alone, because the
fourth gain stage, its current and the two loops are what hold the spread
and the duty (the converter study, sections 4, 5 and 9). It does not hold
the bias reference, which the block's bias mirror carries. Over 20
mismatch samples at tt, a study run outside CI, the duty spans 48.88 to 50.88 %, sigma 0.46 %
(the converter study, section 9.4).

-------------------------
4  Not run
-------------------------

The converter has no layout, so DRC, LVS, extraction and a LEF are not
run, and the results above are on the schematic with ideal core currents.
Mismatch samples and input duty error are not part of the converter rows
and are not run in CI. The converter study ran 20 mismatch samples at tt
(section 9.4 of the study). The crossing corners, run outside CI with
``make crossings KIT=sky130`` on the converter with its duty loop, hold the
duty within 49.97 to 50.15 % and miss the spread row at the two hot
crossings at the lowest supply (8.32 ps at ff and 6.15 ps at fs) and the
step row at the ff one (4.07 ps), where the converter without its duty
loop gave 7.71, 6.26 and 3.84 ps (the converter study, section 6). A
crossing row of ``signoff/pending`` carries these misses.
