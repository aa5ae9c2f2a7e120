.. ----------------------------------------------------------------------
.. phase_interpolator.rst
.. Phase interpolator datasheet, SKY130
.. ----------------------------------------------------------------------

======================
Phase interpolator
======================

-----------
1  Design
-----------

The phase interpolator takes two quadrature CML clocks at 400 MHz and a
static 4-bit code, and drives a CMOS clock into a fan-out of four
``sky130_fd_sc_hd__inv_4``. The phase of the output moves in 16 steps of
5.625 degrees (39.06 ps) over one quadrant, from the I clock at code 0
towards the Q clock.

Two CML buffers, one per input clock, switch 160 uA each into a 2 kOhm
resistor pair, so their outputs swing 0.32 V down from vdd and switch the
core's pairs fully on every edge. NMOS gate capacitors on the buffer
outputs set the edge at the pair gates to about 90 ps from -0.15 V to
+0.15 V, slower than the buffer's own switching, so the core sees the same
drive whatever the edge of the driver in front of the block. The core is
two NMOS cross-quad pairs on one load. The ``resistor_pair`` cell (2 kOhm
a side) sets the common mode, and a MIM capacitor of 34.3 x 34.3 um on
each output sets the time constant, so the core integrates the two tail
currents and each output carries the weighted sum of two triangles a
quarter period apart. The tails come from the ``weight_dac`` cell. Its
four binary groups (1, 2, 4 and 8 units of 10 uA) are each steered by a
switch pair to the Q tail when their bit is 1 and to the I tail when it is
0, and one more unit always feeds the I tail through an always-on switch,
so code k gives 16 - k units to I and k to Q and the total never changes.
Two inverters per bit drive the switch gates from the code inputs. The
``converter`` cell (the converter datasheet) turns the core's output,
about 0.16 V under vdd with 35 to 90 mV of swing, into the CMOS clock and
drives the load. While the input clocks are stopped, out is not held at a
level and can make a late edge, so logic that out clocks must be held
while the clocks are gated. The converter's set and reset stages are
coupled through capacitors, so with no clock both inputs of each relax to
the same bias, and nothing keeps either path on one side of its
threshold.

A bias mirror takes ``ibias`` into a 2/0.5 um diode. The buffer tails are
mirrors of it, and a PMOS mirror sources 20 uA into the weight DAC's and
the converter's bias inputs. The size of the core was chosen by the core
study (the core study, section 5), and every figure of this page is a
simulation of the schematic, which comes from
``templates/sky130/phase_interpolator.spice.j2`` and the size table
``sizes/sky130.toml``. The block has no layout yet, so it is held on its
schematic and its layout items are not built.

The ports are listed in the following table.

.. list-table::
   :header-rows: 1
   :widths: 18 14 68

   * - Port
     - Direction
     - Description
   * - vdd, vss
     - supply
     - 1.62 to 1.98 V
   * - ip, in
     - input
     - I-phase CML clock, 400 MHz
   * - qp, qn
     - input
     - Q-phase CML clock, lagging I by 90 degrees
   * - code_3 to code_0
     - input
     - CMOS weight code, static during operation, code_3 the MSB
   * - ibias
     - input
     - reference current into the block, 20 uA
   * - out
     - output
     - CMOS clock into a fan-out of four

The phase is taken at the rising 50 % crossing of out, relative to the
rising zero crossing of ip - in, and phase(k) is taken relative to code 0.
INL(k) is (phase(k) - k LSB) / LSB and DNL(k) is
(phase(k+1) - phase(k)) / LSB - 1, where phase(16) = phase(0) + 90 degrees
closes the quadrant, so DNL(15) holds the gain error of the quadrant.

The devices are given in the following table. Lengths not given are
0.15 um.

.. list-table::
   :header-rows: 1
   :widths: 26 42 32

   * - Part
     - Devices (W/L in um)
     - Value
   * - Bias mirror
     - NMOS diode and sink 2/0.5, PMOS diode and two sources 4/0.5
     - 20 uA each
   * - Input buffers, two
     - NMOS pair 4/0.15, tail 16/0.5, ``resistor_pair`` load, NMOS gate
       capacitors 3/2 on each output
     - 160 uA, 2 kOhm a side, about 50 fF
   * - Core pairs, two
     - ``cross_quad_nmos``, 4/0.15 per device in four segments
     - 160 uA at the peak
   * - Core load
     - ``resistor_pair``, and ``cap_mim_m3_1`` 34.3 x 34.3 per output
     - 2 kOhm and 2.35 pF (4.71 ns) at tt
   * - Weight DAC
     - ``weight_dac``, units 3.85/4.2
     - 10 uA a unit
   * - Switch pairs
     - NMOS 1/0.15 per unit of the group, always-on 1/0.15 for the fixed unit
     -
   * - Code inverters
     - 0.42/0.84, two per bit
     -
   * - Converter
     - ``converter`` (the converter datasheet)
     -

The capacitance is the kit's area value at tt; its perimeter adds about
1 %, and the corners move it by -11 to +12 % with the resistors. The
core's time constant is 1.4 periods at ff_cold, where the load pair reads
1671 Ohm, the plan's least.

-------------------------
2  Testbench
-------------------------

``benches/sky130/sweep.sp`` drives the block with ideal CML clocks at
400 MHz, each side swinging 0.4 V down from vdd with 50 ps edges, I
leading Q by a quarter period. The block, the fan-out-of-four load, the
bias reference and the code drivers each have their own supply. The run
starts from an operating point with the clocks at their mean, so that
both tails split evenly and the converter's coupling capacitors are
precharged, holds code 0 for 104 periods and every other code for 40, in
order, and changes the code an eighth of a period after an I edge. The
transient step is held to 15 ps, where the converter bench holds 5 ps.
Against 5 ps it moves INL and DNL at out by at most 0.047 LSB at the six
locked corners and runs about 2.5 times faster (the core study,
section 3).

The post script (``python -m nagphasecells post-sweep``) shares the
converter bench's wave reader, schedule, supply and settling checks. For
every code it takes the delay from the rising zero crossing of ip - in to
the next rising crossing of out at vdd / 2, in every period of the last
two settling spacings of four periods, ending two periods before the code
changes. A code has settled when the delays of the last five periods span
at most 0.5 ps and the steps still to come, extrapolated from the values
eight, four and no periods back as a geometric series whose ratio is never
slower than a time constant of 25 periods, add up to at most 0.5 ps. Out
must make exactly one cycle between the measured rising edges and reach
within 10 % of both rails. The phase of a code is the delay of its last
measured period. Each delay is read within one clock period, and the
phases are unwrapped over the codes in order. The script prints inl_lsb,
dnl_lsb and phase_ps for every code and delay_ps of code 0, and with
``--core`` the same figures at the core's own zero crossing. It fails,
naming the code, when a code has not settled, an edge is missing or out
does not reach both rails.

The converter's offset loop and coupling take a phase step of the core
as a short duty error, and settle from it over about 20 periods, so a
hold of 32 periods left code 8 at ss_hot, in a first sweep with plates of
32.1 um, 0.70 ps from its final phase by the extrapolation, and the hold
is 40 periods (the core study, section 3). The converter's duty loop
starts from no correction and creeps into the correction that a corner
needs, which left code 1 at ff_cold 0.115 ps short of settled over four
periods with a warm-up of 24 periods, so the warm-up is 64 periods (the
converter study, section 9.8).
The tests of the post script check INL and DNL against crossing times
worked by hand, and against a steering-free model of two ideal currents
into a single-pole load, which gives 0.357 LSB INL and 0.123 LSB DNL at
1.4 periods and 0.995 and 0.538 LSB at 0.5 periods, as the plan's table
does.

-------------------------
3  Results
-------------------------

The results at the six locked corners are given in the following table.
They come from the core study's runs of variant step_15p
(``studies/core/results_step_sky130.md``), whose deck is this bench and
whose netlists are this revision's, run with signoff 1.6c on the
schematic at 50 % input duty, with INL and DNL as ranges over the 16
codes. The post logs of the sign-off run of ``.ci/run`` on a clean clone
of revision 0beaeae, which set the step, hold the same figures at every
corner and code, compared line by line. Both rows are met at every corner, and their items after
extraction wait for the layout. With the step at 5 ps the worst figures
were 0.304 LSB of INL and -0.092 to 0.101 LSB of DNL, both at ff_cold,
and before the duty loop 0.302 LSB and -0.089 to 0.100 LSB.

.. list-table::
   :header-rows: 1
   :widths: 22 20 14 24 20

   * - Corner
     - INL (LSB)
     - Worst INL code
     - DNL (LSB)
     - Delay of code 0 (ps)
   * - tt
     - 0 to 0.173
     - 6
     - -0.070 to 0.067
     - 1185.7
   * - ss_cold
     - 0 to 0.238
     - 5
     - -0.106 to 0.067
     - 1339.9
   * - ss_hot
     - -0.020 to 0.055
     - 14
     - -0.028 to 0.029
     - 1408.4
   * - ff_cold
     - 0 to 0.295
     - 6
     - -0.085 to 0.102
     - 1017.7
   * - nfast_pslow_hot
     - 0 to 0.159
     - 8
     - -0.062 to 0.045
     - 1291.4
   * - nslow_pfast_cold
     - -0.009 to 0.228
     - 4
     - -0.059 to 0.105
     - 1098.6

The INL is a bow that peaks at code 4 to 8 at five corners (at code 5 or
6 at three of them) and at code 14 at ss_hot, where it is smallest. It is
largest at ff_cold, which has the shortest time constant, and next at
ss_cold and nslow_pfast_cold. The worst DNL is the step from code 2 to
code 3 at ff_cold, from code 1 to code 2 at nslow_pfast_cold and from
code 13 to code 14 at ss_hot, and the closing step from code 15 to code 0
elsewhere. The delay runs from the I clock's edge to out and changes with
the corner by about 390 ps, which does not enter INL or DNL. The same
runs with the core's crossing printed are in the core study's step table.
The choice of the core and its budget, the headroom of the units and the
run with 200 ps drive edges are in the core study too.

-------------------------
4  Planted faults
-------------------------

The half-width LSB unit is planted by ``tests/faults/unit_half_width.patch``,
which halves the b0 unit (3.85 to 1.925 um) in the size table that
schematic and layout both read. Two entries of the sign-off configuration
use it. Their results at the bench's 15 ps step are given in the
following table, with INL and DNL as ranges over the 16 codes. They come
from ``signoff sim signoff/interpolator_sky130.toml sweep --schematic``
at the six locked corners on a copy of this revision's work tree with the
patch applied and the cells built again, which is what the two entries
simulate. The post logs of the two entries in the clean-clone run of
revision 0beaeae hold the same figures, compared line by line.

.. list-table::
   :header-rows: 1
   :widths: 22 26 26

   * - Corner
     - INL (LSB)
     - DNL (LSB)
   * - tt
     - -0.499 to 0.573
     - -0.539 to 0.665
   * - ss_cold
     - -0.540 to 0.582
     - -0.568 to 0.750
   * - ss_hot
     - -0.521 to 0.546
     - -0.545 to 0.619
   * - ff_cold
     - -0.517 to 0.600
     - -0.542 to 0.698
   * - nfast_pslow_hot
     - -0.486 to 0.537
     - -0.527 to 0.621
   * - nslow_pfast_cold
     - -0.517 to 0.604
     - -0.563 to 0.681

The half unit puts code 1 half an LSB early and every odd-to-even step
half an LSB long, so ``unit_half_width_dnl`` is caught at every corner,
with a margin of 0.12 to 0.25 LSB over the 0.5 LSB limit.
``unit_half_width`` is not caught, as the plan expects (the architecture,
section 4.4). The INL stays inside 1 LSB with 0.40 LSB to spare, and the
design is not made worse to catch it. While the block has no layout the
``phase_inl`` row fails without the fault too, so the sign-off command
cannot judge the entry, and it stands in ``signoff/pending`` with these
figures.

-------------------------
5  Not run
-------------------------

The block has no layout, so DRC, LVS, extraction and the area row are
not run, and every figure above is a schematic figure. The duty-cycle,
supply-current and jitter benches and the mismatch rows are not built
yet, so this page gives no duty, current or jitter of the block. The
sweep bench runs at 50 % input duty and at the six locked corners only.
No bench stops the input clocks, so what out does then (section 1) is
not measured on this page.
