.. ----------------------------------------------------------------------
.. design_review.rst
.. Failing cases of the interpolator plan and their cover
.. ----------------------------------------------------------------------

================================
Phase interpolator design review
================================

----------
1  Design
----------

The phase interpolator takes two quadrature CML clocks at 400 MHz and a
static 4-bit code, and drives one CMOS clock whose phase moves in 16 steps of
5.625 degrees over one quadrant. The plan builds it from input buffers, an
integrating core fed by a binary weight DAC, an AC-coupled CML-to-CMOS
converter and an inverter output buffer, on SKY130 and SG13G2 (the
architecture, section 1).

The plan's review found failing cases before design work began, and the plan
was changed for each of them. A second reading found three more, which still
hold. The tables below list every case with its fix, the test or run that
must cover it, and what of that cover exists today. Where a part is not built
yet, the Status column names the row of ``signoff/pending`` that holds it, if
there is one.

------------
2  Findings
------------

The findings of the plan's review are listed in the following table. R1 to
R13 were found on the plan itself. R14 was found afterwards by a
transistor-level check of the fixed core on SKY130 with ideal tail currents.
In the Status column, the two interpolator block rows are
``nagphasecells:block:interpolator_sky130`` and
``nagphasecells:block:interpolator_sg13g2``.

.. list-table::
   :header-rows: 1
   :widths: 5 31 8 22 18 16

   * - Id
     - Failing case
     - Severity
     - Fix (or reason for none)
     - Covered by
     - Status
   * - R1
     - The core output sits within 0.35 V of vdd, so the PMOS-input half of
       the planned complementary converter has at most 0.32 V (SKY130) or
       0.25 V (SG13G2) of VSG. It conducts under 2 % of its on current at
       every corner (``pfet_01v8`` 4/0.15 gives 0.05 to 0.46 uA at 0.16 V
       against 7.5 to 34 uA on). Only the mirror-loaded NMOS stage switches,
       its two edges take different paths, and the converter's 2 % duty
       share has nothing to rest on.
     - Serious
     - The converter input is AC-coupled into self-biased inverters, and
       both output phases are squared by the same structure (the
       architecture, sections 1 and 3.5). The plan's other option, a
       source-follower level shift, is dropped under S1.
     - Converter operating point at all six corners and the duty bench at
       ``nfast_pslow_hot`` and ``nslow_pfast_cold``, on the schematic before
       layout. The ``duty_cycle`` row after extraction.
     - Not built yet (converter, duty bench). Pending in
       ``nagphasecells:block:interpolator_sky130`` and
       ``nagphasecells:block:interpolator_sg13g2``.
   * - R2
     - With 0.32 V (SKY130) or 0.25 V (SG13G2) of input swing and pairs
       sized for 160 uA, each pair switches fully within 0.2 V. The I and Q
       current ramps never overlap and the core snaps to I or Q, with
       3.3 LSB INL at tt even with ideal tails. A single-pole load faster
       than half a period does worse than sines (2.0 LSB INL at
       0.25 periods).
     - Serious
     - The core integrates. Hard-switched pairs drive a load of at least
       1.4 periods at the fastest corner, set by MOS capacitors, and linear
       pairs on 0.1 V triangles are the alternative. The choice is made from
       a core-only sweep (the architecture, sections 1 and 3.4).
     - Core-only code sweep on the schematic at ``ff_cold``, ``ss_cold``
       and the ss crossing with low resistance, before layout. The
       ``phase_inl`` and ``phase_dnl`` rows after extraction.
     - Not built yet (core, core-only sweep). Pending in
       ``nagphasecells:block:interpolator_sky130`` and
       ``nagphasecells:block:interpolator_sg13g2``.
   * - R3
     - The interpolation term was budgeted at a single edge rate. At
       ``ff_cold`` the resistors are 15 % low and cold, the edge is shorter,
       and the worst-case DNL sum reaches 0.61 LSB against 0.5 LSB. At the
       ss crossing with low resistance both rows fail (INL 1.08 LSB, DNL
       0.56 LSB).
     - Serious
     - The linearity budget is held at the fastest corner and checked at
       the ss low-resistance crossing (the architecture, sections 3.4 and
       4.2).
     - The core-only sweep of R2 at ``ff_cold`` and at the crossing. The
       crossing run, outside CI.
     - Not built yet. The sweep is pending in the two interpolator block
       rows, the SKY130 crossing run in
       ``nagphasecells:corners:crossings_sky130``.
   * - R4
     - Units of 16 um\ :sup:`2` sized at 27 C miss the tail row in the cold
       on SG13G2. A mirror Monte Carlo of 4 um by 4 um units gave 1.02 % at
       ss and ff at -40 C, where gm/ID is 9.6 to 10 /V against 7.9 /V at
       27 C.
     - Serious
     - Units are sized at -40 C for 0.7 % from the measured C1, about
       22 um\ :sup:`2` on SKY130 and 34 um\ :sup:`2` on SG13G2, and the DAC
       area is raised (the architecture, sections 3.3 and 3.6).
     - The ``tail_mismatch`` row at all six corners with 40 samples. The
       sizing code's prediction compared with it at one corner.
     - Met on SKY130 after extraction with the unit that the sizing code
       now gives (3.85 x 4.2 um). The worst sigma is 0.668 % at ff_cold,
       and the sizing code's prediction lies within 7 % of it at every
       corner (the weight DAC datasheet, section 3, and the sizing study,
       section 5). Met on SG13G2 after extraction with the unit of the
       sizing code (12.45 x 6.1 um in two fingers, 76 um\ :sup:`2`, more
       than the plan's 34 um\ :sup:`2`). The worst sigma is 0.539 % at
       ff_cold, and a 300-sample run at ss_cold gave 0.604 % against the
       predicted 0.648 % (the weight DAC datasheet, section 4). The SG13G2
       array takes 6678 um\ :sup:`2`, which puts the area row at risk
       (``nagphasecells:block:interpolator_sg13g2``).
   * - R5
     - The planned ring-continuity check tests only the rings that it
       finds. The ``guard_ring_removed`` fault takes the weight DAC's ring
       out entirely, every remaining ring is still closed, the check passes
       and the fault counts as a miss. LVS cannot stand in, because other
       taps tie the substrate.
     - Serious
     - The check reads an expected-ring list kept apart from the drawing
       code. It fails on a ring that is missing, open, or does not enclose
       every MOS of its cell (the architecture, section 4.3).
     - pytest cases for a removed ring, a ring with a gap and a device
       outside its ring. The ``guard_ring_removed`` fault in both
       configurations.
     - Met on both kits. The check runs in pytest on every built cell
       with these cases, and as ``python -m nagphasecells check-rings``,
       which the ``guard_ring_removed`` fault of the SKY130 configuration
       makes fail (caught in the sign-off run of the cross-quad pair
       datasheet, section 3). The SG13G2 configuration carries the same
       fault, caught on the SG13G2 weight DAC (the weight DAC datasheet,
       section 5).
   * - R6
     - By the plan's own figures CI takes 72 minutes on a 2-core machine
       with a factor of 2.5, and 97 minutes with SG13G2's measured 1.9 times
       slower simulation, against 60 minutes. The faults then get one core
       each and simulate six corners in turn.
     - Serious
     - The project's own choices are trimmed. Each code is held four
       periods, the jitter window is bounded, a fault rebuilds only what it
       touches and primitive cells are extracted with "c". Bench times are
       measured at the first layout, ``.ci/run`` prints each step's time
       and the README keeps the measured table (the architecture,
       section 3.8).
     - The step times that CI prints. A timed run with
       ``signoff run -j 2`` at the first interpolator layout.
     - Not built yet. The timed run waits for the first interpolator layout
       (``nagphasecells:block:interpolator_sky130``).
   * - R7
     - A half-width LSB unit moves the phase by at most 0.5 LSB. The
       ``phase_inl`` row, at 1 LSB, then catches it only where the design's
       own INL already exceeds 0.5 LSB at codes 1 to 3. In a near-linear
       core the fault gave 0.48 LSB and was not caught.
     - Serious
     - ``unit_half_width`` stays as the specification asks, and is expected
       to be a listed miss with its measured INL. ``unit_half_width_dnl``
       is added from the start and catches the odd-to-even steps (0.40 to
       0.59 LSB), with its margin measured. The design is not weakened (the
       architecture, section 4.4).
     - Both fault entries in both configurations. The fault's measured INL
       and DNL in the datasheet.
     - Not built yet. Pending in ``nagphasecells:fault:unit_half_width``.
   * - R8
     - The crossing corners (ss with low resistance, ff with high) are not
       locked corners, so ``signoff sim --corner`` cannot reach them in the
       CI configuration. A crossing miss listed under that configuration's
       name would either fail CI for covering nothing or hide a later miss
       at a locked corner.
     - Serious
     - A separate crossing configuration includes the locked limits and
       adds the crossing corners. A miss is listed under the project's own
       name ``nagphasecells``, which matches no configuration, until its
       corner joins the CI configuration (the architecture, section 4.2).
     - ``make crossings KIT=sky130`` and ``make crossings KIT=sg13g2``,
       outside CI, with the result recorded in this document.
     - Not built yet. The SKY130 run is pending in
       ``nagphasecells:corners:crossings_sky130``.
   * - R9
     - SKY130's ``sf`` section is a fast NMOS with a slow PMOS, and
       SG13G2's ``mos_sf`` is the reverse (SKY130 ``sf`` gives 244 uA NMOS
       and 18 uA PMOS against 183 uA and 37 uA at tt). The same corner names
       stood for opposite pairings on the two kits.
     - Minor
     - The skewed corners are named by device (``nfast_pslow_hot``,
       ``nslow_pfast_cold``) in the locked limits, and each kit picks its
       own section (the architecture, section 4.1).
     - The locked limits files. The duty bench at both skewed corners.
     - Naming in place. The locked limits files of both kits name the
       skewed corners by device and pick ``sf`` or ``fs`` per kit, and the
       tail row runs at both skewed corners on both kits (the weight DAC
       datasheet, sections 3 and 4). The duty bench is not built yet (the
       two interpolator block rows).
   * - R10
     - The headroom table used the gate voltage at 10 uA for a pair that
       carries 160 uA at code 0, and left out body effect. An SG13G2 device
       of W/L = 4 needs 0.87 V there with 0.35 V of source bias, which
       leaves under 0.3 V for switch and unit.
     - Minor
     - Pairs are sized for the peak current and the headroom is recomputed
       with body effect. The SG13G2 margin is about 60 mV and is checked at
       ``ss_cold`` first (the architecture, section 3.2).
     - The sizing code's headroom table. The schematic sweep at
       ``ss_cold`` on SG13G2.
     - The sizing code's headroom table is recomputed with body effect at
       every locked corner (the sizing study, section 6). It finds ss_hot
       the tightest corner on both kits, not ss_cold, and the SG13G2 pair
       VGS 0.68 V at ss_cold, not 0.59 V. The SG13G2 pair was doubled to
       10.4 um for headroom. The SG13G2 sweep and the linearity of that
       pair are pending in ``nagphasecells:block:interpolator_sg13g2``.
   * - R11
     - The tail row spans three supplies and carries no reason, so the
       sign-off command refuses a deck with fixed voltages ("never uses
       {vdd}").
     - Minor
     - The tail deck derives its held voltages from ``{vdd}`` (the
       architecture, section 4.1).
     - The ``tail_mismatch`` row at every corner.
     - Runs at all six corners on both kits (the weight DAC datasheet,
       sections 3 and 4). ``benches/sky130/tail.sp`` holds its outputs at
       ``{vdd}`` - 1.16 V, and ``benches/sg13g2/tail.sp`` at ``{vdd}`` -
       0.794 V, the unit drain voltage of the SG13G2 stack at ss_hot.
   * - R12
     - At code 0 the Q tail carries no current and floats up, so the step
       to code 1 settles over about 4 ns.
     - Minor
     - Each code is held for at least four periods and measured in the last
       (the architecture, section 1). S3 shows that four periods are too
       few and replaces the fixed count.
     - The sweep bench's settling check, which is to share the converter
       bench's: the crossings of every period of a code's last settling
       spacing must span at most 0.5 ps.
     - Not built yet (sweep bench). Pending in the two interpolator block
       rows.
   * - R13
     - A fault build that cannot draw a half-width unit fails, and a failed
       build does not count as a catch.
     - Minor
     - The array generator accepts a unit of another width in any slot and
       stays clean (the architecture, section 4.4).
     - A pytest case drawing the faulted array. The fault run's build log.
     - Pytest cases draw the SKY130 weight DAC with a half-width b0 unit
       and check that it lies on the grid, that its straps reach their
       track and rail, and that every metal above met1 is unchanged. The
       sign-off command's DRC, LVS and extraction passed on that build, and
       on the SG13G2 weight DAC with b0 at 6.22 um (the nearest width that
       splits into two fingers on the grid), in one run each on a copy of
       this revision, outside CI. The edited size tables of those two
       copies are not committed. The fault run is not built yet
       (``nagphasecells:fault:unit_half_width``).
   * - R14
     - With large pairs (W = 16 um, L = 0.15 um) the starved Q pair's tail
       node shifts codes 0 to 2 by about 0.7 LSB against the rest (INL
       0.73 LSB, DNL 0.38 LSB at tt). Pairs of W = 4 um gave INL 0.42 and
       DNL 0.14 LSB at tt, 0.48 and 0.21 LSB at ff and -40 C with resistors
       15 % low, and 0.35 and 0.17 LSB at ss and 125 C, close to the
       ideal-switch model (0.36 and 0.09 LSB). Pair width therefore trades
       linearity against the headroom of R10.
     - Serious
     - The core-only sweep covers pair width, and the width is chosen
       against both the headroom table and the linearity budget. A small
       keep-alive current in both tails is the fallback (the architecture,
       section 3.4).
     - Core-only code sweep at ``ff_cold``, ``ss_cold`` and the ss
       low-resistance crossing with the chosen pair size. The ``phase_inl``
       and ``phase_dnl`` rows after extraction.
     - Not built yet (core, core-only sweep). Pending in the two
       interpolator block rows.

-------------------------------------------
3  Cases from a second review of the plan
-------------------------------------------

A second reading of the plan found three more cases. They were worked from
the plan's own figures and were not simulated. All three hold for the plan as
it stands, and none of the parts that they concern is built yet. They are
listed in the following table.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 22 16 14

   * - Id
     - Failing case
     - Severity
     - Fix (or reason for none)
     - Covered by
     - Status
   * - S1
     - The plan lets the CML-to-CMOS converter be level-shifted by source
       followers instead of AC-coupled, and the core then passes its DC
       offset on. With 51 % input duty, which the duty budget allows, the
       core's differential offset is 0.02 x I x R = 6.4 mV and the
       differential slope is I/C = 160 uA / 1.75 pF = 91 mV/ns. Each
       crossing moves by 70 ps in opposite directions, and the output duty
       becomes 55.6 % before the converter adds its own error. A follower
       mismatch of 5 mV alone costs 4.4 %.
     - Serious
     - The source-follower option is dropped and the converter input is
       AC-coupled. The duty bench is run with 1 % input duty error in both
       directions at every locked corner.
     - The duty bench with 49 % and 51 % input duty at all six locked
       corners. The ``duty_cycle`` row after extraction.
     - Not built yet (converter, duty bench). Pending in
       ``nagphasecells:block:interpolator_sky130`` and
       ``nagphasecells:block:interpolator_sg13g2``.
   * - S2
     - The duty row is a single figure with no code named, so a bench at
       code 0 satisfies it. At code 8 the summed wave has a fundamental of
       0.71 of that at code 0, and a threshold error has up to 1.4 times the
       effect. Code 8 can then reach about 55.6 % where code 0 reads 54 %.
     - Serious
     - ``duty.duty_pct`` is printed once per code for all 16 codes, each
       after settling, so the locked limits apply to every code.
     - The duty bench, with one ``duty.duty_pct`` per code at every locked
       corner.
     - Not built yet (duty bench). Pending in the two interpolator block
       rows.
   * - S3
     - Four periods per code are too few to settle. At ``ss_cold`` with
       resistors 15 % high the core time constant is about 4.7 ns. A code
       step leaves up to 3.5 mV (1/16 of the 57 mV differential peak), of
       which 0.55 mV remains 8.75 ns later and moves the crossing by 6 ps
       (0.15 LSB) at 91 mV/ns. Codes 1 to 15 carry about the same shift
       while a settled code 0 does not, so a true INL of 1.1 LSB can print
       as 0.95 LSB.
     - Serious
     - Each code, code 0 included, is held for a fixed count of periods,
       and the bench fails a code that has not settled. The crossing of
       every period of the code's last settling spacing is measured, and
       the crossings must span at most 0.5 ps. The residual extrapolated
       from the crossings two spacings, one spacing and no spacing before
       the measured one, as a geometric series whose ratio is the measured
       one but never slower than the slowest time constant gives, must
       also stay within 0.5 ps. The measured CI time
       in the README is taken again with that hold.
     - The settling check of the converter bench's post script, with
       cases for an alternation with an even spacing, an oscillation with
       the period of the spacing, a jump between the periods a spacing
       apart and a slow drift. The sweep bench is to share it.
     - The check runs in the converter bench at the six corners in CI.
       The sweep bench is not built yet. Pending in the two interpolator
       block rows.

-----------------------------------------------
4  Review of the SKY130 converter
-----------------------------------------------

The SKY130 converter that the converter study chose (four resistor-loaded
gain stages before the coupling, a replica bias for the coupled inputs and
a transmission gate as the latch's matched delay) changes the plan's
converter, so it was given to one more reviewer with the requirements, the
plan and its review, the netlist, the testbench and its post script, but
not the study. The reviewer ran their own decks and found three faults,
listed in the following table.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 22 16 14

   * - Id
     - Failing case
     - Severity
     - Fix (or reason for none)
     - Covered by
     - Status
   * - Z1
     - Four limiting stages square the core's wave before the coupling
       capacitors, which then only re-centre a square wave whose crossings
       are fixed, so input duty error and every offset in front of the
       coupling reach the output duty. At tt the converter gave 44.7 % at
       51 % input duty and 54.2 % at 49 %, and about 0.73 % of duty per mV
       of offset at the first stage's input. Six mismatch samples gave
       41.6 to 61.6 % where the core's own duty stayed within 48.3 to
       51.1 %.
     - Serious
     - An offset loop: the last stage's outputs, filtered to about 60 ns,
       steer a pair on the first stage's loads, so that the mean of the
       limited output, and the duty with it, is pulled back.
     - The converter bench at 49 % and 51 % input duty at the six locked
       corners, and 20 mismatch samples at tt (the converter study,
       section 5).
     - Partly met. With 1 % input duty error both ways the duty stays
       within 47.6 to 51.4 % at the six corners, against 44.8 to 54.6 %
       at tt without the loop. Over 20 mismatch samples at tt it spans
       45.2 to 56.0 %, because the loop gain is about 1.7. Pending in
       ``nagphasecells:block:interpolator_sky130``.
   * - Z2
     - The gain-stage tails run 17 to 29 % above their drawn ratio to the
       2 um diode (99.5 uA at tt where 85 uA is drawn), because the narrow
       diode does not match the wide tails.
     - Minor
     - None in the schematic: the figures are the simulated currents, which
       the bench reports. The layout issue draws diode and tails from one
       unit finger.
     - The converter bench's supply current at every corner.
     - Left. The supply current is measured, not taken from the ratio.
   * - Z3
     - The coupling time constant falls to 24.7 ns (9.88 periods) at
       ff_cold with low passives, under the plan's ten periods.
     - Minor
     - None: the coupling now acts on a squared wave, so it bends no
       crossing, and the offset loop holds the duty. The study's
       one-period variant shows the effect (the converter study,
       section 6).
     - The one-period coupling run of the study.
     - Left, with this reason.

The reviewer confirmed that every device is saturated at the operating
point at the six corners (least margin 68 mV, the replica source at
ss_hot), that the stage outputs swing from 0.10 to 0.21 V to the supply,
that the latch pulses reach the rail with at least 26 ps to spare at every
corner and two crossings tried, that the latch cannot stick, and that the
settling rule's 25 periods cover the coupling's slowest time constant of
about 18 periods. The reviewer did not check area, extraction, noise,
supply ramps or a shared supply.

-----------------------------------------------
5  Findings checked and left as they stand
-----------------------------------------------

The review also reported that a crossing miss listed in ``signoff/pending``
fails CI. This holds only for a row under a configuration's name, and R8
answers it. A row under the project's own name ``nagphasecells`` is skipped
by ``signoff run``, whose pending reader ignores rows that match no
configuration, and no further change was made.
