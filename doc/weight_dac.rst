.. ----------------------------------------------------------------------
.. weight_dac.rst
.. Weight DAC datasheet, SKY130 and SG13G2
.. ----------------------------------------------------------------------

==========
Weight DAC
==========

-----------
1  Design
-----------

The weight DAC is the tail current array of the phase interpolator. It is an
NMOS mirror of 16 unit current sources and a reference of two units, all of
one size and on one gate and source. The units are grouped by drain into the
four binary weights (1, 2, 4 and 8 units) and one fixed unit. The steering
switches that send each weight to the I or Q tail belong to the interpolator
core and are not part of this cell.

The reference is diode-connected and is fed at ``ibias``. With the nominal
20 uA into ``ibias``, every unit carries 10 uA. Each unit is
``sky130_fd_pr__nfet_01v8`` with W = 3.85 um and L = 4.2 um (16.2 um\
:sup:`2`), one finger, as the sizing code gives it (the sizing study,
section 5). Its length meets 0.7 % unit deviation at -40 C, where gm/ID is
highest, and its width keeps the overdrive within the room that the core
pair leaves at ss_hot. At tt and 27 C a unit at 10 uA has VGS = 0.844 V,
VGS - VT = 0.31 V and gm/ID = 6.3 /V, and gm/ID rises to 7.7 /V at -40 C
(the sizing study's Monte Carlo runs). The unit widths are listed one by
one in the size table ``sizes/sky130.toml``, which both the schematic
template and the layout generator read.

The ports are listed in the following table.

.. list-table::
   :header-rows: 1
   :widths: 14 12 12 62

   * - Port
     - Direction
     - Layer
     - Description
   * - ibias
     - input
     - met3
     - Reference current, 20 uA nominal, into the diode-connected reference
   * - out_b0
     - output
     - met3
     - Weight 1 (one unit)
   * - out_b1
     - output
     - met3
     - Weight 2
   * - out_b2
     - output
     - met3
     - Weight 4
   * - out_b3
     - output
     - met3
     - Weight 8
   * - out_fix
     - output
     - met3
     - Fixed unit, always steered to the I tail by the core
   * - vss
     - supply
     - met1
     - Sources, dummies and the substrate ring

-----------
2  Layout
-----------

The 18 active devices fill a core of three rows by six columns, and a full
ring of 22 dummies with gate, source and drain on ``vss`` closes it. The
placement is given in the following table, top row first (R is the
reference, F the fixed unit).

.. list-table::
   :header-rows: 0
   :widths: 16 16 16 16 16 16

   * - b3
     - b2
     - b3
     - b3
     - b2
     - b3
   * - b1
     - R
     - b0
     - F
     - R
     - b1
   * - b3
     - b2
     - b3
     - b3
     - b2
     - b3

Every group but b0 and F is point-symmetric about the array centre. These
two share the middle pair of slots, so each sits half a column pitch from
the centre. The column pitch is 5.37 um and the row pitch 8.58 um.

Each row has a p-tap rail under it, strapped in met1, so that every source
sees the same short path to ``vss`` and every N+ area lies well within the
15 um of LU.2 of a substrate tie. Drains and gates leave upwards in met1 to a
channel of met2 tracks above the row, one track per net present in that row.
The strap router draws the tracks and their vias, and ends them at a bus of
met3 verticals, one per net, at the right edge, each as wide as the current
it carries needs (the router datasheet),
where the ports are labelled. A contacted p-tap ring encloses the whole cell.
Each rail's tap stops 0.27 um short of the ring, so that the ring stays one
closed loop of tap around every gate, and the met1 of rail and ring joins.
The bounding box is 2276.8 um\ :sup:`2` (sign-off run of section 3).

The generator accepts a unit of another width in any slot. The drawn gate
row, straps and tracks stay where they are, so only the diffusion changes.
With the b0 unit at half width (W = 1.925 um), the sign-off command's DRC,
LVS and parasitic extraction passed (``signoff run --only drc,lvs,pex`` on a
copy of the project with that size table, outside CI).

-----------------------------------
3  Tail mismatch after extraction, SKY130
-----------------------------------

The figure is the deviation of the b0 unit's current from the mean unit
current of the same array, in percent, in one sample. The testbench
``benches/sky130/tail.sp`` holds every output at vdd - 1.16 V (0.46 V at
1.62 V), the unit drain voltage of the tightest stack, and feeds 20 uA into
``ibias``. The sign-off command runs it on the Magic-extracted netlist with
wiring capacitance, with 40 fixed-seed mismatch samples at each locked
corner, and takes the sigma.

The results are given in the following table. They come from
``signoff run signoff/interpolator_sky130.toml`` (signoff 1.6c, 8 cores) on
the build of this revision. The limit is 1 % and the design target 0.7 %.

.. list-table::
   :header-rows: 1
   :widths: 30 20 25 25

   * - Corner
     - Sigma (%)
     - Mean deviation (%)
     - Mean unit current (uA)
   * - tt
     - 0.547
     - 0.085
     - 9.94
   * - ss_cold
     - 0.658
     - 0.102
     - 9.85
   * - ss_hot
     - 0.434
     - 0.067
     - 9.82
   * - ff_cold
     - 0.668
     - 0.104
     - 9.99
   * - nfast_pslow_hot
     - 0.438
     - 0.068
     - 9.83
   * - nslow_pfast_cold
     - 0.662
     - 0.103
     - 9.98

The worst sigma is 0.668 % at ff_cold. The cold corners are worst, as the
gm/ID figures of section 1 predict. A 40-sample sigma carries a relative
standard error of about 11 %, so the margin to the limit is about four
standard errors. The mean deviation and unit current were read from the
same runs' logs. The sizing code predicts 0.678 % at ff_cold and lies
within 7 % of these figures at every corner (the sizing study, section 5).
The earlier unit of 5.0 x 4.5 um gave 0.459 to 0.556 %, and was shrunk to
what the sizing code gives for the 0.7 % target.

-----------
4  SG13G2
-----------

The SG13G2 weight DAC is drawn by the same placement code and generators
from the SG13G2 rule table, with no other change. Each unit is
``sg13_lv_nmos`` with W = 12.45 um in two fingers of 6.225 um and L = 6.1 um
(75.9 um\ :sup:`2`), as the sizing code gives it for 0.7 % at -40 C (the
sizing study, section 5). Two fingers keep each finger within the model's
10 um. Cont lands directly on Metal1, since the kit has no local
interconnect, and the substrate ring and row rails are Activ under pSD.
The schematic comes from ``templates/sg13g2/weight_dac.spice.j2`` and the
sizes from ``sizes/sg13g2.toml``. The ports are those of section 1.

The column pitch is 13.86 um and the row pitch 10.89 um, and the bounding
box is 118.44 x 56.39 um (6678.2 um\ :sup:`2`, sign-off run below). This is
more than twice the 3000 um\ :sup:`2` that the plan gives the array, which
the SG13G2 interpolator row of ``signoff/pending`` carries. The 22 dummies
take more than half of the slots.

The testbench ``benches/sg13g2/tail.sp`` holds every output at vdd - 0.794 V
(0.286 V at 1.08 V). This is the unit drain voltage at ss_hot, the tightest
stack, where the input common mode sits 0.13 V under vdd, the pair VGS at
its peak current is 0.614 V and the switch takes 0.05 V (the sizing study,
section 6). At ss_cold the real tail sits 69 mV lower, where the unit still
has 36 mV of margin.

The results are given in the following table. They come from
``signoff run signoff/interpolator_sg13g2.toml`` (signoff 1.6c, 8 cores) on
the build of this revision, with 40 fixed-seed samples at each corner on
the Magic-extracted netlist with wiring capacitance. The mean deviation and
unit current were read from the same runs' logs.

.. list-table::
   :header-rows: 1
   :widths: 30 20 25 25

   * - Corner
     - Sigma (%)
     - Mean deviation (%)
     - Mean unit current (uA)
   * - tt
     - 0.429
     - -0.106
     - 10.13
   * - ss_cold
     - 0.538
     - -0.132
     - 9.65
   * - ss_hot
     - 0.317
     - -0.079
     - 9.81
   * - ff_cold
     - 0.539
     - -0.133
     - 10.52
   * - nfast_pslow_hot
     - 0.322
     - -0.081
     - 9.93
   * - nslow_pfast_cold
     - 0.529
     - -0.130
     - 10.37

The worst sigma is 0.539 % at ff_cold, against the limit of 1 %. The sizing
code predicts 0.648 % at ss_cold and 0.675 % at ff_cold, 20 to 25 % above
these figures. The 40 samples share their seeds at every corner, so a
sampling error moves all six alike. A run of 300 samples at ss_cold
(``signoff sim signoff/interpolator_sg13g2.toml tail --corner ss_cold
--samples 300``, outside CI) gave 0.604 %, which the prediction exceeds by
7 %, as on SKY130.

DRC with the kit's KLayout deck, LVS with Magic and netgen, and parasitic
extraction passed in the same run. No SG13_dev PCell is used.

-----------------------------------
5  Own checks and what is not run
-----------------------------------

Two own checks run in pytest on the built layout, the one that the sign-off
command judges. The centroid check takes the drawn gates of each weight
group, weighted by gate area, and requires the centroid to lie within one
column pitch and one row pitch of the centre of all the array's gates. The
pitches are the grid's design pitches, which the generator writes on every
instance, so a moved instance does not change the ruler. Its cases are a
group shifted by one grid step (passes), by exactly one pitch (passes), by
one pitch and one grid step (fails at about 1.001 pitch), a vertical shift
past one row pitch (fails), two groups shifted in both orders, where the
worse must be named, and a missing, garbled or mixed design pitch (fails). The results on
the built cell are b0 at -0.5 and F at +0.5 column pitch, and every other
group at zero.

The centroid check reads each instance's group from a property that the
generator writes. The wiring check therefore extracts the drawn connectivity
with klayout.db and requires every instance to touch exactly its group's
drain net, ``ibias`` and ``vss``, and every dummy ``vss`` alone. Its cases
are two instances with their groups exchanged, in both orders, and one
missing drain via.

Both checks run on the built cells of both kits.

The ring-continuity rule holds each built cell to its entry in
``rings/sky130.toml`` or ``rings/sg13g2.toml``: one substrate ring, closed
around every device, with the conductors up to metal1 closed over it and
contacts all round (the cross-quad pair datasheet, section 3, gives the
rule and its cases). Two planted faults of each sign-off configuration act
on this cell. In ``guard_ring_removed`` the weight DAC is drawn without its
ring and the ring command fails, and in ``cut_spacing`` the cut arrays are
spaced one grid step under their rule and DRC fails. Both were caught on
both kits in the sign-off runs of sections 3 and 4.

On SG13G2 the own LU.b and wide-metal spacing scripts also run on the built
cell (section 6).

Not run yet: the half-width unit faults, which need the code-sweep bench,
and a LEF view. These stand in ``signoff/pending``.

------------------------------------
6  Own SG13G2 rule scripts
------------------------------------

Two rules of the SG13G2 layout rules are measured by the project's own
scripts as well as by the kit's deck. Both run in pytest on every built
SG13G2 cell, and as ``python -m nagphasecells check-lu-b --kit sg13g2`` and
``python -m nagphasecells check-wide-metal --kit sg13g2``, which exit
non-zero and name the cell when a rule fails. The rules are given in the
following table, with the figure each script found on the built weight DAC
of this revision.

.. list-table::
   :header-rows: 1
   :widths: 18 50 32

   * - Rule
     - What the script requires
     - Weight DAC
   * - LU.b (section 7.2)
     - Every point of N+ Activ outside NWell lies within 20 um, on a true
       circle, of a substrate tie (Activ under pSD, outside NWell, with a
       Cont)
     - Farthest point 5.293 um from a tie
   * - M1.e, M1.f, Mn.e, Mn.f, TM2.bR (sections 5.16, 5.17, 5.25)
     - Beside a line wider than the rule's width, over a parallel run
       longer than its run, the space is at least the rule's space; every
       entry of the kit table's ``[[wide_metal]]`` list is held
     - No wide line has a neighbour within twice its rule's space (the
       router's trunks are 0.29 um wide, under the 0.39 um bound)

Their tests place each distance one grid step inside and exactly at the
limit, take two faults of unequal margin in both orders, and feed a missing
and a garbled GDS, which must fail. The LU.b script's distance and one
measured wide-metal space are compared with a hand calculation in the tests.

The scripts judge more strictly than the kit's deck in two places. The
deck flags an N+ area only when no part of it touches the grown ties,
while the script flags any part beyond the reach. On Metal1 the deck's
installed version passes two lines wider than 0.3 um at 0.2 um, which the
script reports. A cell that draws nSD:block, PWell:block, DigiSub or an
inductor mark, which move the well, the implant or the TM2.bR region, is
refused by the scripts as a check that cannot run.
