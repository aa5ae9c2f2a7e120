.. ----------------------------------------------------------------------
.. router.rst
.. Strap router and current-density check
.. ----------------------------------------------------------------------

======================================
Strap router and current-density check
======================================

-----------
1  Design
-----------

The strap router of ``nagphasecells.layout.router`` joins the pins of each
net with straps sized for the current that they carry. It routes in
channels. Each pin row of a net gets one track on the kit's horizontal
routing layer, from the start of the channel to the net's trunk lane, and
each net gets one trunk on the vertical layer, from its lowest track up to
its port at the top, where the port is labelled. A via stack joins each pin
to its track, and each track to its trunk. The routing layers and the pin
layers come from the ``[routing]`` table of the kit, and the cuts between
them from the kit's ``[connections]`` table, so the same code routes both
kits.

The router's input is a list of connections. Each names its net and its
pins, and each pin gives its layer, its box and the DC current that flows
through it. A pin may also name a branch, and pins of different branches
never carry current at once. A track carries the current of its pins that
name no branch plus the largest of its branches' sums, and a trunk does the
same over the whole net. Each via group carries the current of its own pin
or track. The weight DAC and the cross-quad pairs build this list from the
pins that the device grid leaves at the top of each strap, with the currents
of the following table.

.. list-table::
   :header-rows: 1
   :widths: 26 34 40

   * - Cell
     - Pins that carry current
     - Current per pin
   * - weight_dac
     - each unit's drain, and each reference drain on ``ibias``
     - the unit current, 10 uA (20 uA into a reference of two units),
       so ``out_b3`` carries 80 uA and ``out_b0`` 10 uA
   * - cross_quad_nmos, cross_quad_pmos
     - each segment's drain and source
     - a quarter of the peak current of 160 uA, 40 uA

At the peak one device of a pair takes the whole current. Every pin of a
pair names its device, A or B, as its branch. The via group of each source
pin is therefore held at 40 uA, each source track and its crossing cuts at
80 uA for the two segments of one device in its row, and the source trunk at
160 uA. The weight DAC and the resistor pair name no branch. Gates carry no
DC current, and their straps are drawn at the minimum.

---------------------------
2  Widths, cuts and limits
---------------------------

Each strap is as wide as the largest of the layer's minimum width, the
landing of the cuts on it (cut size and the layer's enclosure on both
sides), and its current divided by the layer's current limit. Each via group
has as many cuts as its current divided by the limit per cut needs, and a
trunk is widened to hold the crossing cuts of its busiest track side by
side. The router refuses, with an error that names the net, a pin on a
layer that the kit does not route from, a pin that lies outside its track's
reach, a net with no trunk lane or no pin, a strap wider than its channel or
lane allows, and two nets whose straps would touch or come closer than the
layer's space.

The current limits come from each kit's technology LEF (DCCURRENTDENSITY
AVERAGE) and stand, with their citations, in the kit tables. The SKY130 LEF
states them for a junction temperature of 90 C, and the specification runs
to 125 C. The limits are therefore held at 125 C, derated by Black's
equation for the same lifetime, with an activation energy of 0.9 eV (the top
of the usual range for aluminium lines) and a current exponent of 2, which
gives a factor of 0.2825. The SG13G2 LEF states no temperature. Its limits
are taken as rated at 90 C too and derated the same way, which can only
make the straps wider than a rating at 125 C would. The limits are given in
the following table.

.. list-table::
   :header-rows: 1
   :widths: 16 14 14 14 14 14 14

   * - Kit
     - metal1 (mA/um)
     - metal2 (mA/um)
     - metal3 (mA/um)
     - via1 (mA/cut)
     - via2 (mA/cut)
     - Held at
   * - SKY130, LEF
     - 2.8
     - 2.8
     - 6.8
     - 0.29
     - 0.48
     - 90 C
   * - SKY130, held
     - 0.791
     - 0.791
     - 1.921
     - 0.0819
     - 0.1356
     - 125 C
   * - SG13G2, LEF
     - 1.0
     - 2.0
     - 2.0
     - 0.4
     - 0.4
     - not stated
   * - SG13G2, held
     - 0.282
     - 0.565
     - 0.565
     - 0.1130
     - 0.1130
     - 125 C

In the weight DAC and the SKY130 pairs every strap is set by its minimum
width or its cut landing, not by its current, so their margins are large. The
resistor pair carries the core's peak current of 160 uA on every strap,
which sets the width of its SG13G2 port tracks and the cut count of its
vias, and the 160 uA trunks of the SG13G2 pairs are set by their current
too.

--------------------------
3  Current-density check
--------------------------

The build writes the router's straps and via groups with their currents to
``build/KIT/straps/CELL.toml``. The check of ``nagphasecells.checks.
current_density`` reads that table and the built GDS, requires every strap
and every cut of the table to be drawn, and holds each strap's width times
the layer's limit, and each via group's cut count times the limit per cut,
to at least its current. It runs in pytest on every built cell of both kits,
and as ``python -m nagphasecells check-current-density --kit KIT``, which
exits non-zero and names the cell when a strap fails. The worst strap or
via group of each cell is given in the following table, from that command
on the build of this revision.

.. list-table::
   :header-rows: 1
   :widths: 14 20 16 16 12 12 10

   * - Kit
     - Cell
     - Worst
     - Size
     - Current (uA)
     - Allowed (uA)
     - Margin
   * - SKY130
     - weight_dac
     - ``out_b3`` via2
     - 1 cut
     - 40
     - 135.6
     - 3.39
   * - SKY130
     - cross_quad_nmos
     - ``drain_a`` via2
     - 1 cut
     - 80
     - 135.6
     - 1.69
   * - SKY130
     - cross_quad_pmos
     - ``drain_a`` via2
     - 1 cut
     - 80
     - 135.6
     - 1.69
   * - SKY130
     - resistor_pair
     - ``a_0`` via1
     - 2 cuts
     - 160
     - 163.8
     - 1.02
   * - SG13G2
     - weight_dac
     - ``out_b3`` metal3
     - 0.29 um
     - 80
     - 163.8
     - 2.05
   * - SG13G2
     - cross_quad_nmos, cross_quad_pmos
     - ``drain_a`` metal3
     - 0.29 um
     - 160
     - 163.8
     - 1.02
   * - SG13G2
     - resistor_pair
     - ``a_0`` metal2
     - 0.29 um
     - 160
     - 163.8
     - 1.02

The check's tests take a strap one grid step narrower than its current
needs (fails) and one exactly at the limit (passes), a via group one cut
short, two straps of unequal margin in both orders (the worse is named), a
strap in the table that is not drawn, and a missing or garbled table or
GDS, which must fail. The allowed current of a 0.28 um metal2 strap on
SKY130 is compared in a test with the hand calculation 0.28 um x 2.8 mA/um
x 0.2825 = 0.2215 mA, and the router's width for 1 mA with 1.264 um.

-----------------------------
4  Planted fault
-----------------------------

In ``msb_straps_swapped`` the router input of the weight DAC gives the pins
of bit 3 to the ``out_b2`` straps and those of bit 2 to the ``out_b3``
straps. The build stays clean in DRC, and LVS finds eight units on
``out_b2`` and four on ``out_b3``. Both sign-off configurations carry the
fault, and the sign-off runs of this revision caught it on both kits.

