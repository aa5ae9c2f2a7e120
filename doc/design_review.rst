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
was changed for each of them. A second reading found three more. Later
reviews of the changed plan and of the converter found further cases, and
the plan was changed again for each. The tables below list every case with
its fix, the test or run that must cover it, and what of that cover exists
today. Where a part is not built yet, the Status column names the row of
``signoff/pending`` that holds it, if there is one.

------------
2  Findings
------------

The findings of the plan's review are listed in the following table. R1 to
R13 were found on the plan itself. R14 and R15 were found afterwards by
transistor-level checks of the fixed core, R14 on SKY130 with ideal tail
currents and R15 on SG13G2 with the weight DAC's unit sources and steering
switches as tails.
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
     - Partly met. The SKY130 converter is AC-coupled and squares both
       output phases through two identical paths, and its bench runs at
       the six corners in CI (the converter datasheet). The duty bench is
       not built yet, and SG13G2 has no converter yet. Pending in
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
     - Met on SKY130 on the schematic. The core integrates on MIM plates
       of 1.4 periods at ``ff_cold``, chosen by the core study at
       ``ff_cold``, ``ss_cold``, ``ss_hot``, ``nfast_pslow_hot`` and the ss
       crossing with low passives, with the real weight DAC, switches and
       converter (the core study). The sweep bench holds ``phase_inl`` and
       ``phase_dnl`` on the schematic at the six locked corners in CI (the
       phase interpolator datasheet, section 3). After extraction they wait
       for the layout. SG13G2 is pending in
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
     - Met on SKY130 on the schematic. The core study holds the sum budget
       at ``ff_cold`` (0.44 LSB INL, 0.23 LSB DNL with the skew and
       mismatch terms) and at the ss crossing with low passives (0.42 and
       0.22 LSB), where out itself gives 0.282 LSB INL and 0.088 LSB DNL
       (the core study, section 5). The crossing run does not hold the
       sweep yet (``nagphasecells:corners:crossings_sky130``).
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
     - Met on SKY130 on the schematic. Both entries use one patch that
       halves the b0 unit in the size table. ``unit_half_width_dnl`` is
       caught at every corner, with DNL up to 0.613 to 0.725 LSB, a margin
       of 0.11 to 0.23 LSB. ``unit_half_width`` is not caught, with INL of
       -0.522 to +0.613 LSB, and stands in ``signoff/pending`` as
       ``interpolator_sky130:faults:unit_half_width`` with its figures (the
       phase interpolator datasheet, section 4). The SG13G2 entries wait
       for its sweep (``nagphasecells:fault:unit_half_width``).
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
       every locked corner (the sizing study, section 6), and finds ss_hot
       the tightest corner on both kits. In the SKY130 block the lowest unit
       drain sits 45 mV above the unit's need at ss_hot and at least
       120 mV above it at the other corners, more than the table's 2 mV
       because the buffer holds the conducting pair's gate at vdd (the
       core study, section 6). The SG13G2 pair was doubled to 10.4 um for
       headroom, and its sweep is pending in
       ``nagphasecells:block:interpolator_sg13g2``.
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
     - Met on SKY130. The sweep bench holds code 0 for 64 periods and
       every other code for 40, and its post script fails a code whose
       delays over the last settling spacing span more than 0.5 ps or whose
       extrapolated residual exceeds 0.5 ps. Every code settled at the six
       corners in CI (the phase interpolator datasheet, section 2).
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
     - Met on SKY130 on the schematic. The core study ran pairs of 2, 4
       and 8 um. W = 8 um raised the core's DNL to 0.43 LSB at the ss
       crossing with low passives, and W = 2 um left the units 0.404 V at
       ss_hot, under their 0.427 V, so the block keeps W = 4 um. Gate
       capacitors on the buffer outputs lower the step at codes 1 and 2,
       and a keep-alive current was not needed (the core study, sections 4
       to 6). After extraction the rows wait for the layout.
   * - R15
     - On SG13G2 the interpolation term alone exceeds its budget of
       0.45 LSB INL and 0.20 LSB DNL before converter, extraction and
       mismatch are added. With pairs of W = 5.2 um and L = 0.13 um in two
       fingers, 2 kOhm and 1.75 pF per output and an ideal CML drive of
       0.25 V, the core gave INL 0.58 and DNL 0.32 LSB at tt, 0.49 and
       0.29 LSB at ss_cold, 0.60 and 0.34 LSB at ff_cold with resistors
       15 % low, and 0.60 and 0.31 LSB at ss_hot. The error is a step at
       codes 1 and 2, where the starved pair steers its few units late, on
       top of the integrator's bow. Ideal tails give the same shape (0.54
       and 0.24 LSB), so the DAC's capacitance is not the cause. A smaller
       input swing of 0.15 V is worse (1.01 and 0.49 LSB), and so is a
       larger one of 0.4 V (0.65 and 0.41 LSB).
     - Serious
     - The core study varies at least the time constant, the input edge
       time at the pair gates and a small keep-alive current in both
       tails, and the plan takes its choice from the study. Single runs
       gave 0.39 and 0.22 LSB at tt with 3.5 pF, 0.60 and 0.21 LSB at tt,
       0.53 and 0.20 LSB at ss_cold and 0.62 and 0.21 LSB at ff_cold with
       300 ps edges, 0.56 and 0.16 LSB at tt with 500 ps edges, and 0.41
       and 0.21 LSB at tt with 2 uA of keep-alive current. The sum budget
       is held with the chosen core at every locked corner (the
       architecture, section 3.4).
     - The core study on the schematic, with the real weight DAC and
       switches, at ``ff_cold``, ``ss_cold``, ``ss_hot`` and the ss
       low-resistance crossing on both kits. The ``phase_inl`` and
       ``phase_dnl`` rows after extraction.
     - Met on SKY130 on the schematic. The core study varied the time
       constant (1.23 to 2.8 periods at ``ff_cold``), the pair width, the
       edge at the pair gates and a keep-alive current at ``ff_cold``,
       ``ss_cold``, ``ss_hot``, ``nfast_pslow_hot`` and the ss crossing with
       low passives, and chose gate capacitors on the buffer outputs, which
       lower the step at codes 1 and 2. The chosen core's crossing gives at
       most 0.425 LSB INL and 0.197 LSB DNL, and out 0.302 and 0.100 LSB,
       and the sum budget holds with 0.44 and 0.23 LSB at ``ff_cold`` (the
       core study, sections 4 and 5). The SG13G2 core study is not made
       yet, and its 10.4 um pair (the sizing study, section 6) is pending
       in ``nagphasecells:block:interpolator_sg13g2``.

-------------------------------------------
3  Cases from a second review of the plan
-------------------------------------------

A second reading of the plan found three more cases. They were worked from
the plan's own figures and were not simulated, and the plan was changed for
all three. They are listed in the following table.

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
     - Met on SKY130. The check runs in the converter bench and in the
       sweep bench at the six corners in CI. A hold of 32 periods left
       code 8 at ss_hot 0.70 ps from its final phase by the extrapolation,
       and the check failed it, so the sweep holds 40 (the core study,
       section 3). The measured CI time is in the README. SG13G2 is pending
       in ``nagphasecells:block:interpolator_sg13g2``.

--------------------------------
4  Review of the changed plan
--------------------------------

The plan as changed for S1 to S3 and R15 was reviewed once more against
the requirements. The review simulated a transistor-level core with ideal
tails and an AC-coupled converter of self-biased inverters, sized within
the 200 uA of the budget, on both kits. Four faults held, and the plan
was changed for each. They are listed in the following table.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 22 16 14

   * - Id
     - Failing case
     - Severity
     - Fix (or reason for none)
     - Covered by
     - Status
   * - V1
     - The current of a self-biased inverter is set by VDD - VTn -
       abs(VTp), which collapses at the slow cold corner. A 1/2 um SKY130
       inverter draws 25 uA at tt, 1.0 uA at ss, 1.62 V and -40 C, and
       52 uA at ff_cold. At SKY130 ss_cold with 1.75 pF in the core, the
       converter sees 55 mV peak to peak at code 0 and 31 mV at code 8. It
       gives 65 % duty at code 0, 71 % at code 15 and no edges at code 8,
       and with 4.12 pF no edges at codes 0, 8 and 15. At SG13G2 ss_cold,
       ideal triangles of 44 mV give no edges at codes 0 and 8. The
       operating point looks normal, and the duty bench was planned at
       the skewed corners only.
     - Serious
     - A current-biased differential preamplifier (NMOS inputs, resistive
       loads, tail from the bias mirror) raises the swing to a few hundred
       mV in front of the coupling capacitors (the architecture, sections 1
       and 3.1).
     - A bench of the converter alone, fed the core's swing at codes 0, 8
       and 15 at all six corners on both kits, on which out must toggle
       and stay within 46 to 54 %. The duty bench at ``ss_cold`` on the
       schematic before layout.
     - Partly met. The SKY130 converter bench feeds the core's waveform
       for all 16 codes at the six corners in CI and fails a run in which
       out misses an edge or does not reach both rails. The duty holds
       49.4 to 49.8 % (the converter datasheet, section 3). The SG13G2
       structure of the converter study switched at every code at
       ss_cold, tt, ff_cold and nfast_pslow_hot with 50.0 to 50.4 % (the
       converter study, section 8), but the SG13G2 configuration has no
       converter bench yet (``nagphasecells:block:interpolator_sg13g2``).
       The duty bench is not built yet (the two interpolator block rows).
   * - V2
     - The converter needs 0.3 to 0.8 ns to resolve a ramp of 20 to
       45 mV/ns, and the slope that it sees changes with the code, so its
       delay changes with the code too. On ideal triangles it added INL
       0.63 and DNL 0.35 LSB at SKY130 tt, 0.74 and 0.39 LSB at
       nfast_pslow_hot, and 2.07 and 0.69 LSB at SG13G2 tt. A 4.12 pF core
       with 0.21 and 0.11 LSB at its own crossing gave 0.73 and 0.35 LSB
       at out, and with the rest of the budget both rows fail at
       nfast_pslow_hot. The budget held no converter term.
     - Serious
     - The linearity budget gets a converter row. The core's levers are
       chosen from the phase at out, with the preamplifier and converter
       in place, and the converter resolves in well under T/8 (the
       architecture, section 3.4).
     - The converter bench alone. The core study, printing INL and DNL at
       the core and at out side by side at ``tt``, ``nfast_pslow_hot``,
       ``ss_cold`` and ``ff_cold`` on both kits.
     - Met on SKY130 on the schematic. The converter's stretch rows print
       3.75 to 6.93 ps of spread and 2.06 to 3.14 ps of step at the six
       corners in CI (the converter datasheet, section 3). The core study
       prints INL and DNL at the core and at out side by side at
       ``ff_cold``, ``ss_cold``, ``ss_hot``, ``nfast_pslow_hot``, the ss
       crossing with low passives and ``tt``, and with the converter in
       place out stays within 0.302 LSB INL and 0.100 LSB DNL for the
       chosen core (the core study, section 4). The SG13G2 converter and
       core are not built yet (``nagphasecells:block:interpolator_sg13g2``).
   * - V3
     - A short coupling time constant bends the INL, at code 8 by
       +0.36 LSB at 2.3 ns, +0.11 LSB at 7.7 ns and +0.02 LSB at 31 ns. A
       long one leaves a slow tail that a check between successive periods
       does not see. With 2 pF of coupling the check passed while out was
       still 6.4 ps (0.16 LSB) from its final phase, and the core alone at
       ss_cold with 4.12 pF passed it with 1.3 to 1.7 ps still to settle.
     - Serious
     - The coupling time constant is at least ten periods, and every bench
       precharges the coupling capacitors at its start. The sweep bench
       compares crossings m periods apart, with m T at least twice the
       slowest time constant, or judges an extrapolated residual (the
       architecture, section 3.8).
     - A sweep-bench case with 2 pF of coupling, whose code 1 phase must
       agree within 0.5 ps with that of a 100-period hold. The converter
       bench at two coupling time constants.
     - Met on SKY130. The converter couples through 30.0 ns (12.0
       periods), which a test holds above ten periods (the converter
       datasheet, section 1). The sweep-bench case ran at ``tt`` with the
       coupling at 2 pF: code 1 came out 1171.426 ps after the I edge with
       the bench's hold of 40 periods and 1171.314 ps with a hold of 100,
       0.112 ps apart (the core study, section 3). The SG13G2 converter is
       not built yet.
   * - V4
     - The jitter estimate took a slope of 0.16 V/ns, but the integrating
       node slews at I/C = 91 mV/ns. Its kT/C noise alone then gives about
       0.75 ps, and 1.15 ps at 4.12 pF, against the stretch figure of
       0.5 ps.
     - Minor
     - The estimate is corrected, and the stretch row is expected to stay
       unmet unless the core study finds current to spare (the
       architecture, section 3.7).
     - The jitter bench at ``tt``.
     - Not built yet (jitter bench). Pending in the two interpolator block
       rows.

The same review found that 2 uA of keep-alive current in both tails
lowers the INL at SKY130 tt with ideal tails from 0.42 to 0.28 LSB but
raises DNL(15) by 0.35 LSB, which the closure of the quadrant catches, so
the core study must measure it as a gain trim. With a converter that
worked, the duty at out stayed within 50.0 to 50.7 % for 49 % and 51 %
input duty at SKY130 tt and both skewed corners, and was 50.2 % at SG13G2
nfast_pslow_hot. One-code steps of the core alone settled within seven
periods at ss_cold with 4.12 pF.

----------------------------------------------------------------
5  Review of the converter cell, area table and mismatch rows
----------------------------------------------------------------

The plan was then changed to make the converter a cell with its own bench
and stretch rows, to take the area per kit from the signed-off cells, and
to add rows that hold the specification's limits over 20 mismatch
samples. This version was reviewed against the requirements with a
one-pole model of the core that reproduces the linearity table of the
architecture, section 3.4. The review found three serious faults and one
minor one, listed in the following table, and the plan was changed for
each. It confirmed that both area columns add up, that 47 to 53 % fits
the duty budget, that 5.9 ps is 0.15 LSB, and that no row eases a limit
of the specification.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 22 16 14

   * - Id
     - Failing case
     - Severity
     - Fix (or reason for none)
     - Covered by
     - Status
   * - W1
     - Every code crosses zero at nearly the same slope, I/C = 91 mV/ns
       (within 1 % over codes 2 to 15). Only the swing and the shape of the
       wave before the crossing change with the code (113 mV at code 0,
       62 mV at code 8). A converter bench on scaled triangles therefore
       sees slopes that the block never shows. A linear pole of 100 ps
       moves no crossing of a scaled triangle, but on the core's waves it
       delays code 0 by 101.0 ps and code 2 by 93.6 ps (0.19 LSB INL,
       0.09 LSB DNL). The converter row could pass where the block fails,
       or fail where it passes. The plan also gave 0.2 V of differential
       swing.
     - Serious
     - The converter bench is fed the core's summed wave for all 16
       codes, from two ideal switched currents weighted 16 - k and k into
       the chosen R and C at each corner. It prints the delay spread over
       the codes and the largest step between adjacent codes (3.1 ps, or
       0.08 LSB). The swing is given as I T / 2C (the architecture,
       sections 1, 3.4 and 4.1).
     - The converter bench with ``converter_delay_spread`` and
       ``converter_delay_step`` at every locked corner. The core study,
       printing INL and DNL at the core and at out side by side.
     - Met on SKY130. The converter bench is fed in this way through the
       kit's resistor pair and 2.06 pF per node and prints both rows at the
       six corners in CI (the converter datasheet, sections 2 and 3). The
       chosen core has 2.35 pF plates, so the converter bench's core is
       faster than the block's (``nagphasecells:miss:converter_bench_core_cap``),
       and the block's own sweep, with the real core, judges the pair at out
       at the six corners (the phase interpolator datasheet, section 3). The
       core study prints INL and DNL at the core and at out side by side.
       The SG13G2 configuration has no converter bench yet
       (``nagphasecells:block:interpolator_sg13g2``).
   * - W2
     - With at least 21 periods a code, a sweep takes 0.84 us of transient
       and a duty run at two input duties 1.68 us. Twenty samples of both
       come to 50.4 us a kit, about 196 CPU minutes at the measured rate,
       which adds 24.5 minutes to CI on 8 cores and 98 minutes on 2, past
       the limit of 60 minutes.
     - Serious
     - The three mismatch rows share one transient a sample at 50 % input
       duty, with the phase taken from the rising edges of out and the
       duty from both edges. The verification-time estimate carries the
       line (the architecture, sections 3.8 and 4.1).
     - The measured time of each bench per corner and sample on both
       kits in the README's table, with the mismatch rows in CI.
     - Not built yet. The SKY130 configuration holds the sweep bench at
       the six corners, 365 to 374 s a corner in CI, and the README's
       table gives the time of each CI step on 8 cores, with the 2-core
       times as an estimate. Neither configuration holds the duty bench
       or the mismatch rows yet (the two interpolator block rows).
   * - W3
     - A crossing run over codes 0, 1, 8, 15 and 16 forms only DNL(0) and
       DNL(15). With a time constant of 0.5 periods DNL(2) is 0.54 LSB and
       fails, while the short run prints DNL(0) = -0.11 LSB, DNL(15) =
       -0.20 LSB and INL(8) = 0.99 LSB, and passes.
     - Serious
     - The crossing run sweeps all 16 codes, once, outside CI (the
       architecture, section 4.2).
     - The crossing run of each kit with the full sweep.
     - Not met yet. The full 16-code sweep bench exists and runs in CI at
       the six locked corners, and the core study ran it at the ss crossing
       with low passives, but the SKY130 crossing run still holds the tail
       and converter benches only
       (``nagphasecells:corners:crossings_sky130``). The SG13G2 crossing
       run has not been made (``nagphasecells:corners:crossings_sg13g2``).
   * - W4
     - The SG13G2 capacitor row stopped at 3.5 pF per node, but 2.8
       periods at ff_cold need 4.12 pF at 2 kOhm, and 5.28 pF at the
       SG13G2 load of 1.56 kOhm. A block 118.44 um wide leaves only about
       412 um\ :sup:`2` of packing slack beside the weight DAC.
     - Minor
     - The capacitor row is worked out per kit, and the kit's MIM
       capacitor above the weight DAC is the first area lever (the
       architecture, section 3.6).
     - The SG13G2 floorplan estimate before layout. The ``area`` row after
       extraction.
     - Not built yet. The plan's area table gives 2 x 2.64 to 5.28 pF on
       SG13G2, with about 50 um\ :sup:`2` of slack (the architecture,
       section 3.6). The SG13G2 size table holds no integrating capacitor
       yet. The floorplan estimate is pending in
       ``nagphasecells:block:interpolator_sg13g2`` and the area row in
       ``interpolator_sg13g2:spec:area``.

-----------------------------------------
6  Converter on the core's waveform
-----------------------------------------

Before the converter's design began, the plan's converter was simulated on
the core's waveform for all 16 codes, from ideal switched currents into
2 kOhm and 2.06 pF, with SKY130 transistors and ideal resistors and
capacitors. It had an NMOS-input preamplifier (W = 6 um, 6 kOhm loads,
240 uA tail from a mirror), coupling of about 140 ns into self-biased
inverters (the first 1.0/2.2 um) and a chain into the fan-out-of-four
load. The run confirmed W1, with a slope at the crossing of 77.7 mV/ns at
codes 0 and 2 to 15 and 68.0 mV/ns at code 1, and found X1. The structure
that the review of section 7 then named was simulated in the same way at
ss_cold, tt, ff_cold and nslow_pfast_cold. Its duty held within 49.1 to
50.3 % at every corner tried, which answers X1 and Y1, and these runs
found X2 and X3. The findings are listed in the following table.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 22 16 14

   * - Id
     - Failing case
     - Severity
     - Fix (or reason for none)
     - Covered by
     - Status
   * - X1
     - A self-biased inverter at its trip point carries a current set by
       VDD - VTn - abs(VTp), which a preamplifier in front does not change.
       A 1.0/2.2 um inverter draws 26.9 uA at tt, 0.48 uA at ss_cold and
       75 uA at ff_cold on SKY130, and 23 uA, 1.9 uA and 54 uA on SG13G2.
       The plan's converter met the stretch rows at tt only just (5.84 ps
       of spread, 2.87 ps of step, 50.9 to 51.1 % duty, 422 uA) and nearly
       at ff_cold (6.19 ps of spread). At ss_cold its delay was 0.99 to
       1.18 ns, its spread 190 ps (4.9 LSB), its step 44 ps and its duty
       51.5 to 58.4 %. Larger first inverters, more preamplifier current
       and a second gain stage each improved tt by a factor of 2 at most
       and did not rescue ss_cold. A cross-coupled latch made tt worse
       (39 ps, with hysteresis). Low-threshold inverters gave 10.3 ps at
       ss_cold but 15.6 ps at tt, and are not among the specification's
       devices.
     - Serious
     - A study chooses the converter's structure. The gain up to a
       near-rail swing must come from stages whose speed a bias current
       sets, and a self-biased inverter may only square a signal that
       already swings well past its trip point. The plan names the
       candidates, and the study keeps the figures of those that fail
       (the architecture, sections 1 and 3.5).
     - The converter bench with its three stretch rows at every locked
       corner and crossing on both kits. One run of the chosen structure
       at SG13G2 ``ss_cold`` before it is chosen.
     - Partly met. The converter study compared five structures at
       ss_cold, tt and ff_cold and keeps their figures, and the plan's
       converter stopped toggling at ss_cold (the converter study,
       section 3). The chosen SKY130 structure meets the duty row at the
       six corners in CI and misses the spread row at ss_hot (6.93 ps)
       and nfast_pslow_hot (5.95 ps) and the step row at ss_hot (3.14 ps)
       (the converter datasheet, section 3). At the five crossings outside
       CI it misses at the two hot ones at the lowest supply
       (``nagphasecells:crossing:sky130_converter_hot``). Re-sized for
       SG13G2, the structure switched at every code at ss_cold, tt,
       ff_cold and nfast_pslow_hot in one study run, with each stage
       output at least 0.39 V past the next gate's trip point at ss_cold,
       and missed the spread and step rows by far (the converter study,
       section 8). The SG13G2 bench and crossings are pending in
       ``nagphasecells:block:interpolator_sg13g2`` and
       ``nagphasecells:corners:crossings_sg13g2``.
   * - X2
     - At nfast_pslow_hot (1.62 V, 125 C) a pulse of three inverters and a
       NAND was too short for the slow PMOS. The latch output reached only
       1.04 V and never reset. Five inverters fixed it at the three codes
       that were run. On SG13G2 at ff_cold a reset pulse of three
       inverters lasted about 60 ps and reached only 0.33 V, and the
       output stuck high. Five inverters fixed it there too.
     - Serious
     - The widths of the set and reset pulses are checked at every locked
       corner and crossing, and the bench fails when out does not toggle
       (the architecture, section 1).
     - The converter bench at ``nfast_pslow_hot`` and at the crossings.
     - Partly met on SKY130. Each pulse is five inverters long (the
       converter datasheet, section 1). The bench fails a run in which
       out misses an edge or does not come within 10 % of both rails,
       and it passes at the six corners in CI, nfast_pslow_hot included.
       The crossing run outside CI gave figures at all five SKY130
       crossings (the converter study, section 6). The bench does not
       measure the pulse widths. The review of section 8 found that the
       pulses reach the rail with at least 26 ps to spare at every corner
       and at the two crossings that it tried. The SG13G2 converter bench
       is not built yet (``nagphasecells:block:interpolator_sg13g2``).
   * - X3
     - The converter's delay spread of 10.5 to 15.4 ps exceeds its 5.9 ps
       share of the INL budget, so the worst-case sum reaches about
       1.05 LSB. In practice the terms do not add. The same runs' delays,
       added to the crossings of the ideal core (2 kOhm, 2.06 pF, instant
       current steps, INL 0 to 0.30 LSB and DNL -0.07 to 0.08 LSB alone),
       give INL -0.11 to 0.30 LSB and DNL -0.22 to 0.07 LSB at out over
       ss_cold, tt, ff_cold and nslow_pfast_cold. The converter's delay
       dips at the low codes, where the core's bow is largest.
     - Minor
     - The converter rows stay stretch rows, as indicators. The core study
       judges every choice at out, with the converter's measured delay in
       the sum, and the preamplifier's loaded time constant remains the
       lever where the sum runs short (the architecture, sections 3.4 and
       4.1).
     - The ``phase_inl`` and ``phase_dnl`` rows at out on the schematic
       and after extraction. The converter bench's stretch rows at the
       six corners.
     - Met on SKY130 on the schematic. The sweep bench holds
       ``phase_inl`` and ``phase_dnl`` at out at the six corners in CI (the
       phase interpolator datasheet, section 3), and the core study puts
       the converter's measured delay into the sum: out less core is -0.132
       to 0 LSB of INL and -0.083 to +0.049 LSB of DNL at ``ff_cold`` for
       the chosen core, so the converter takes out part of the core's bow
       (the core study, section 5). The rows after extraction wait for the
       layout (``interpolator_sky130:spec:phase_inl``).

The named structure was also re-sized for SG13G2 and run on the SG13G2
core's waveform (1.56 kOhm and 2.64 pF, the same 4.12 ns time constant)
at ss_cold, tt, ff_cold and nfast_pslow_hot. It switched at every corner,
with 17.3 to 25.5 ps of spread, and its delays added to the ideal core's
crossings gave 0.29 to 0.42 LSB INL and 0.19 to 0.26 LSB DNL at out. Its
stages took their input bias from a divider at 0.80 VDD, which does not
track the threshold, so at ss_cold a stage tail kept only 0.14 V and
passed 86 uA against 96 uA at tt. A replica bias was named as the next
lever and was not simulated.

--------------------------------------------
7  Hand-worked review of the converter
--------------------------------------------

The converter structure that X1 called for was reviewed by hand against
the requirements and the plan, with gate delays from the kit's
standard-cell timing tables. The review found three serious faults and
one minor one, listed in the following table, and the plan was changed
again. It confirmed that the latch can neither stick nor lock into the
inverted phase at power-up or after a code change, and that a missed
pulse costs at most half a period.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 22 16 14

   * - Id
     - Failing case
     - Severity
     - Fix (or reason for none)
     - Covered by
     - Status
   * - Y1
     - A NAND latch sets its output through one gate and resets it
       through two. The second NAND's fall adds 82 ps at SKY130 ss,
       -40 C and 1.60 V (``nand2_2``, 80 ps input edge, 5 fF), which is
       3.3 % of the period, and 44 ps (1.8 %) at tt, so matched stages
       still give 53.3 % at ss_cold. A NOR latch is worse (8.9 %). The
       term moves with the corner, so no fixed skew cancels it.
     - Serious
     - The shorter path of the latch carries a matched delay, and the
       converter bench prints the difference between the set and reset
       paths (the architecture, sections 1 and 3.5).
     - The converter bench at ``tt``, ``ss_cold`` and both skewed
       corners, with ``converter_duty`` for every code.
     - Met on SKY130 on the schematic. A transmission gate in the set
       path stands in for the second gate. The bench prints the set less
       reset difference and the duty for every code at the six corners in
       CI. The set path is 5.3 to 14.5 ps slower, and the duty holds
       49.4 to 49.8 % (the converter datasheet, sections 1 and 3). The
       SG13G2 converter bench is not built yet
       (``nagphasecells:block:interpolator_sg13g2``).
   * - Y2
     - A complementary self-biased amplifier gives its input devices less
       voltage than an inverter at its trip point gets, so it carries less
       than 0.48 uA per 1.0/2.2 um at SKY130 ss_cold and less than 1.9 uA
       on SG13G2. Tails from the bias mirror only take more of the 1.62 V.
     - Serious
     - Dropped from the candidates (the architecture, section 1).
     - The structure study, which keeps the rule that a bias current sets
       the speed of every stage.
     - Met. The converter study holds the rule, and every gain stage of
       the chosen converter has its speed set by a tail from the bias
       input (the converter study, section 1, and the converter
       datasheet, section 1).
   * - Y3
     - The latch candidate had no coupling capacitors. DC-coupled, 51 %
       input duty leaves 6.4 mV of core offset, which moves each crossing
       by 82 ps, so out shows 56.6 % at every corner, and a preamplifier
       offset of 3 mV adds 3.1 %. The stage output also cannot fall below
       vdd - VGS, which is 0.49 V at SG13G2 ss_cold, inside the gate's
       transition region, and about 0.87 V at ff_cold, above the latch's
       trip point, so out would stick.
     - Serious
     - Coupling capacitors sit between the preamplifier and the two
       stages. The stages' input bias puts their output low level well
       under the latch's trip point at ``ff_cold`` while their input
       devices stay saturated at ``ss_cold`` (the architecture,
       section 1).
     - The converter bench at every locked corner on both kits. The duty
       bench with 49 % and 51 % input duty.
     - Partly met. The SKY130 converter couples through MIM capacitors
       into the two stages, whose inputs a replica biases. Their outputs
       swing from 0.11 to 0.23 V up to within 8 mV of the supply at codes
       0 and 8 at the six corners (the converter study, section 7), and
       the bench runs at those corners in CI. With 49 % and 51 % input
       duty the converter alone stays within 47.60 to 51.44 % (the
       converter datasheet, section 3). Because the gain chain in front
       of the coupling limits, input duty error and offsets reach the
       duty again, which finding Z1 covers. The SG13G2 converter
       bench and the duty bench are not built yet (the two interpolator
       block rows).
   * - Y4
     - Section 1 of the plan still named squaring inverters as the
       converter's parts, and section 3.5 still judged the converter on
       symmetric triangles.
     - Minor
     - Both sentences were changed.
     - None needed.
     - Changed in the architecture, sections 1 and 3.5.

-----------------------------------------------
8  Review of the SKY130 converter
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
       45.2 to 56.0 %, because the loop gain is about 1.7. A duty loop
       outside the offset loop now closes the rest (section 9, AA1).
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

-----------------------------------------------------------------
9  Fourth review: the converter over mismatch, and run time
-----------------------------------------------------------------

The fourth review of the plan measured the SKY130 converter over
mismatch and at corners outside the locked set, and its second part
checked the change that answers it (a duty loop at the converter's input,
a converter figure over mismatch, the verification-time levers). Its findings AA1 to AA4 and
BB1 to BB5 are given in the following table with the fix that the
converter study, section 9, made and the runs that cover each. Findings
AA5 to AA7 concern the SG13G2 converter, the jitter row and the SG13G2
area, and belong to the SG13G2 and jitter work.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 22 16 14

   * - Id
     - Failing case
     - Severity
     - Fix (or reason for none)
     - Covered by
     - Status
   * - AA1
     - An offset at the first gain pair's input moves both crossings, 2 Vos
       / (s T) of duty, and the offset loop's gain of 1.7 left 42.6 to
       55.7 % over the review's 20 samples at tt, with the delay spread up
       to 17.9 ps.
     - Serious
     - A duty loop outside the offset loop senses out against half the
       supply and moves the offset loop's filter nodes, so the correction
       lands at the first stage.
     - The converter bench over 20 samples at tt (the converter study,
       section 9.4); the plus and minus 5 mV runs (section 9.5).
     - Met: 48.88 to 50.88 % over the 20 samples and codes, sigma 0.46 %,
       spread 4.55 to 5.07 ps (the converter study, section 9.4).
   * - AA2
     - The converter bench and the block's benches over corners, samples
       and faults would take about 90 minutes on 8 cores.
     - Serious
     - None in the converter. The duty loop needs longer holds (192
       periods of warm-up and 48 a code, against 24 and 32 in the
       converter bench, and 64 of warm-up against 24 in the sweep).
     - The README's timing table.
     - Open: the converter bench runs 960 periods where it ran 536, and
       the sweep 704 where it ran 664, with their times in the README's
       table. The first lever of section 3.8 of the plan is taken: the
       sweep's step went from 5 to 15 ps, about 2.5 times faster, with
       INL and DNL moved by at most 0.047 LSB (the core study,
       section 3).
   * - AA3
     - The converter drew 634 uA against its 400 uA share.
     - Minor
     - The duty loop must fit the margin.
     - Supply current at tt on the converter bench.
     - Met: 650.7 uA at tt with the duty loop, 16.3 uA more than
       without it, so the block's total comes to about 1.17 mA by the
       plan's figures for the other parts, against 1.5 mA.
   * - AA4
     - The spread misses its share hot at the lowest supply.
     - Minor
     - None: the block's own rows decide.
     - phase_inl and phase_dnl at out at every locked corner.
     - Left: 6.53 ps at ss_hot with the loop; the block's
       sweep meets both rows at the six corners (INL up to 0.295 LSB
       at ff_cold and DNL -0.106 to +0.105 LSB at the bench's 15 ps
       step, the phase interpolator datasheet, section 3).
   * - BB1
     - A loop that senses after the latch has no DC path back, and with
       the clocks stopped it runs to its rail.
     - Serious
     - The offset loop stays as the inner loop, the correction is clamped
       by the trim's tail at about 12.7 mV at the input (tt, worked by
       hand from the operating point of run dl_startup), and a hold
       ties the loop at no correction while the latch's pulses rest.
     - The start-up decks at ss_cold, tt and ff_cold (section 9.7).
     - Met: out toggles within 45 to 55 % after at most 7.85
       periods with the latch forced either way, and 0.30
       periods after a 100 ns supply ramp.
   * - BB2
     - A larger first pair with the offset loop alone cannot reach 1 %.
     - Serious
     - The duty loop senses out, after everything that moves the duty.
     - The 20 samples at tt.
     - Met, as AA1.
   * - BB3
     - The latch's two outputs overlap, so their means differ from the
       duty by about 1.5 % at tt.
     - Serious
     - The loop senses out against half the supply, and a test holds the
       latch's outputs out of the loop.
     - The mean of out against the duty at ss_cold, tt and ff_cold
       (section 9.6).
     - Met: the mean of out reads 0.05 to 0.35 % under the duty at ff_cold, tt and ss_cold, and the loop holds the duty within 50.00 to 50.24 % there.
   * - BB4
     - The residual of an integrating loop was given in the wrong form.
     - Minor
     - The study states the residual of the chosen sense point, the loop's
       own offset over vdd / 2 per unit of duty.
     - The plus and minus 5 mV runs.
     - Met (section 9.5).
   * - BB5
     - A converter row over 20 samples in CI would cost about an hour of
       CPU a kit.
     - Serious
     - The converter's figure over mismatch is a study run; the block's
       duty_cycle_mismatch row will judge the same offsets in CI.
     - The converter study's 20-sample run.
     - Met for SKY130: no converter row runs samples in CI.

-----------------------------------------------
10  Findings checked and left as they stand
-----------------------------------------------

The review also reported that a crossing miss listed in ``signoff/pending``
fails CI. This holds only for a row under a configuration's name, and R8
answers it. A row under the project's own name ``nagphasecells`` is skipped
by ``signoff run``, whose pending reader ignores rows that match no
configuration, and no further change was made.

A later check found two statements that would mislead a user: the sizing
rule's 6.6 mV as the SKY130 NMOS cross-quad pair's offset, and silence on
out while the input clocks stop. No row is missed, so documents alone
changed.
