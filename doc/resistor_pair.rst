.. ----------------------------------------------------------------------
.. resistor_pair.rst
.. Resistor pair datasheet, SKY130 and SG13G2
.. ----------------------------------------------------------------------

==============
Resistor pair
==============

-----------
1  Design
-----------

The resistor pair holds two matched poly resistors, A and B, for the
interpolator core's load. Each resistor is two equal segments in series,
and the four segments are interdigitated with a dummy segment at each end,
so both resistors have their centroid at the centre of the row. A
contacted p-tap ring encloses the cell. The segments are drawn by the
project's own resistor generator from the kit tables, and the schematics
come from ``templates/KIT/resistor_pair.spice.j2`` with the sizes of
``sizes/KIT.toml``.

The resistors are given in the following table. The value of a segment is
the sheet resistance times its squares, with the kit model's length and
width offsets, plus its heads. Each resistor meets the core's load of the
size table to within 0.1 %, which a test holds.

.. list-table::
   :header-rows: 1
   :widths: 14 30 14 14 14 14

   * - Kit
     - Model
     - W (um)
     - Segment L (um)
     - Segment (ohm)
     - Resistor (ohm)
   * - SKY130
     - ``sky130_fd_pr__res_high_po_2p85``
     - 2.85
     - 7.51
     - 999.97
     - 1999.9
   * - SG13G2
     - ``rppd``
     - 2.0
     - 5.78
     - 780.30
     - 1560.6

The SKY130 figure is 325 ohm x (7.51 + 0.247) / (2.85 - 0.001) plus one
head of 345.83 ohm um / (2.85 + 0.1548), from the kit's combined model
library. The SG13G2 figure is 260 ohm x 5.78 / (2.0 + 0.006) plus heads of
62.3 ohm um / 2.0 in all. The SG13G2 head value was fitted to two ngspice
runs of the kit's rppd model (W = 2 um, L = 10 um gave 1327.26 ohm, and
W = 1 um, L = 5 um gave 1354.64 ohm), which the formula then meets within
0.01 %. An ngspice run of one SKY130 segment at 27 C gave 998.62 ohm, 0.14 %
under the formula, which holds at the model's 30 C.

The ports are listed in the following table.

.. list-table::
   :header-rows: 1
   :widths: 14 12 12 62

   * - Port
     - Direction
     - Layer
     - Description
   * - a_0, a_1
     - inout
     - met3
     - Ends of resistor A
   * - b_0, b_1
     - inout
     - met3
     - Ends of resistor B
   * - vss
     - supply
     - met1
     - Substrate ring and the dummy segments

-----------
2  Layout
-----------

The row is placed as D A B B A D, left to right. Each segment stands
vertically, with its body between two heads. On SKY130 the body carries the
poly resistor marker, the heads carry contact slots of 0.19 x 2.0 um, and
psdm, rpm and npc cover the whole row. On SG13G2 SalBlock and the PolyRes
marker cover the body, each head carries a row of Cont at 0.2 um from the
SalBlock, and pSD and EXTBlock cover the whole segment.

The bottom heads rise in met1 to a channel of four met2 tracks below the
row, one for each end of each resistor, and the strap router joins each
track to a met3 trunk at the right, where the port is labelled. The top
heads of each resistor are joined by one met2 series strap, which the
router draws as a net without a port. Every strap is sized for the peak
current of 160 uA, which sets the width of the port tracks on SG13G2
(0.29 um of metal2, margin 1.02; the router datasheet). The dummies tie
both heads to the ring.

The bounding boxes are 27.02 x 20.67 um (558.5 um\ :sup:`2`) on SKY130
and 24.86 x 15.56 um (386.8 um\ :sup:`2`) on SG13G2, from the sign-off
runs of section 3.

-----------------------
3  Sign-off and checks
-----------------------

``signoff run`` on both configurations (signoff 1.6c) on the build of this
revision passed DRC, LVS and parasitic extraction for both cells. The
sign-off LVS does not compare resistor bodies, so an own check,
``nagphasecells.checks.resistor_match``, reads the netlist that
``signoff extract`` writes, chains each resistor's segments between its
ports, and holds each resistor to within 1 % of its schematic value and the
two to within 0.1 % of each other. The extracted netlist names neither its
kit nor its layout, and both kits write it to the same place. The check
therefore fails it unless every instance in it is a device of the kit, it
is no older than the cell's built GDS, and its resistor bodies have the
sizes that the GDS draws. It runs in pytest on both kits and as
``python -m nagphasecells check-resistors --kit KIT``. The results are
given in the following table.

.. list-table::
   :header-rows: 1
   :widths: 14 16 20 20 15 15

   * - Kit
     - Resistor
     - Extracted (ohm)
     - Schematic (ohm)
     - To schematic
     - A to B
   * - SKY130
     - a_0 to a_1
     - 1999.947
     - 1999.947
     - 0 %
     - 0 %
   * - SKY130
     - b_0 to b_1
     - 1999.947
     - 1999.947
     - 0 %
     -
   * - SG13G2
     - a_0 to a_1
     - 1560.605
     - 1560.605
     - 0 %
     - 0 %
   * - SG13G2
     - b_0 to b_1
     - 1560.605
     - 1560.605
     - 0 %
     -

Magic reports each segment with its drawn length and the model's width,
and the check values both sides with the same formula, so agreement to
zero is what a correct layout gives. The check catches a segment of the
wrong length or width, a wrong model, and a segment that is missing, extra
or wired into the wrong resistor. It does not see the resistance of the
straps and contacts outside the resistor bodies, which the extracted
netlist does not hold. Its tests place each value just past and exactly at
both limits, take A above B and B above A, and feed a missing or garbled
netlist, a node shared by three segments and a chain that ends inside the
cell, each of which must fail. One segment's value is compared with the
hand calculation of section 1.

Not run: a testbench on the pair, its mismatch (the kit models' resistor
mismatch is not yet in any bench), and a LEF view.
