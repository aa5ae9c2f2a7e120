.. ----------------------------------------------------------------------
.. cross_quad_pair.rst
.. Cross-quad pair datasheet, SKY130 and SG13G2
.. ----------------------------------------------------------------------

================
Cross-quad pairs
================

-----------
1  Design
-----------

The cross-quad pair is a differential pair of two matched devices, A and B,
on a shared source. Each device is split into four equal segments, placed so
that both devices have their centroid at the centre of the pair. Two cells
are drawn from the same generator:

* ``cross_quad_nmos`` is the interpolator core's I or Q pair,
  ``sky130_fd_pr__nfet_01v8`` with W = 4 um and L = 0.15 um per device, the
  core's pair size in the size table (finding R14). It sits in a
  substrate ring.
* ``cross_quad_pmos`` is the same structure in ``sky130_fd_pr__pfet_01v8``,
  in one n-well with a well ring, and a substrate ring outside the well. No
  block of this release uses it, so it is drawn at the NMOS pair's size.

Each segment is one finger of W = 1 um. Both schematics are rendered from
``templates/sky130/cross_quad_pair.spice.j2`` with the sizes that the
layout reads, one device per segment and one per dummy. Pelgrom's rule
with the sizing study's C1 (section 3), which was fitted on devices 1 um
long and longer, gives one sigma of offset of 6.6 mV for the NMOS pair and
10.6 mV for the PMOS pair. It does not hold for the NMOS pair, whose
1 x 0.15 um segments the kit's mismatch model scatters far more than the
rule gives. No bench of the project simulates either pair's offset, so this
page gives no measured figure for it.

The ports of ``cross_quad_nmos`` are listed in the following table. The
PMOS cell has the same ports, with ``vdd`` for the well and its dummies and
``vss`` for the outer substrate ring alone.

.. list-table::
   :header-rows: 1
   :widths: 14 12 12 62

   * - Port
     - Direction
     - Layer
     - Description
   * - gate_a
     - input
     - met3
     - Gate of device A
   * - gate_b
     - input
     - met3
     - Gate of device B
   * - drain_a
     - output
     - met3
     - Drain of device A
   * - drain_b
     - output
     - met3
     - Drain of device B
   * - source
     - inout
     - met3
     - Shared source (the tail node)
   * - vss
     - supply
     - met1
     - Bulk, dummies and the substrate ring

-----------
2  Layout
-----------

The eight segments fill two rows of four, and one dummy closes each end of
each row. The placement is given in the following table, top row first (D
is a dummy).

.. list-table::
   :header-rows: 0
   :widths: 16 16 16 16 16 16

   * - D
     - B
     - A
     - A
     - B
     - D
   * - D
     - A
     - B
     - B
     - A
     - D

A has one segment at each end of the lower row and two in the middle of the
upper row, and B the reverse, so a gradient in either direction moves both
devices alike. Every segment has the same orientation. The column pitch is
1.79 um and the row pitch 6.33 um.

A 0.15 um gate leaves no room for a gate contact between the source and
drain straps, so the generator carries the gate poly past the source to one
contact and met1 pad on the left of each segment. Source, drain and gate
then rise side by side in met1 to a channel of five met2 tracks above each
row, in the order ``gate_a``, ``drain_a``, ``source``, ``drain_b``,
``gate_b``. Both rows carry the same tracks at the same length, so the two
halves of each device see equal gate and drain straps, and the order is
symmetric in A and B. The strap router draws the tracks, sized for the
peak current of 160 uA, and joins each net's tracks on a met3 vertical at the right
edge, where its port is labelled. The dummies tie gate, source and drain to
the tap rail under their row.

The NMOS pair's rails are p-tap, and a contacted p-tap ring closes around
the cell. In the PMOS pair the rails are n-tap in the n-well, a contacted
n-tap ring runs just inside the well's edge (0.18 um, difftap.10), and a
p-tap ring runs outside it at 0.13 um (difftap.11). In both cells every
rail's tap stops 0.27 um short of the ring, so that the ring is one closed
loop of tap around every gate, and met1 joins rail and ring.

The bounding boxes are 17.61 x 14.73 um (259.4 um\ :sup:`2`) for the NMOS
pair and 19.05 x 16.17 um (308.0 um\ :sup:`2`) for the PMOS pair, from
the sign-off run of section 3. The met3 bus and the ring gaps take most of
this. The plan gives 1000 um\ :sup:`2` to the core's two pairs with their
ring.

-----------------------
3  Sign-off and checks
-----------------------

``signoff run signoff/interpolator_sky130.toml`` (signoff 1.6c) on the build
of this revision passed DRC (the kit's KLayout deck and Magic's full rules),
LVS (Magic and netgen, with the dummies in the schematic) and parasitic
extraction with wiring capacitance for both cells. No testbench measures the
pairs yet, and the sign-off command says so in its spec notes.

The own checks below run in pytest on the built cells and on fresh
drawings.

.. list-table::
   :header-rows: 1
   :widths: 22 44 34

   * - Check
     - What it requires
     - Result on the built cells
   * - Centroid
     - The gate-area centroid of each device within one column pitch and
       one row pitch of the centre of all the pair's gates
     - A and B at zero offset in both cells
   * - Wiring
     - Every segment touches exactly its device's gate, drain and the
       source, and every dummy only the rail, in the connectivity that
       klayout.db extracts
     - No fault in either cell
   * - Equal straps
     - The met1 straps of a device's segments in the two rows have equal
       lengths, and every met2 track of a net has one extent
     - Holds in both cells
   * - Ring continuity
     - Each ring that ``rings/sky130.toml`` lists is one closed loop of tap
       around every device (a MOS gate or a resistor body), with li and
       met1 closed over it and every point within 1 um of a licon and of an
       mcon; a well ring is required in every n-well, around the devices in
       that well, and a ring that encloses no device fails
     - Both rings of the PMOS pair and the NMOS pair's ring hold

The centroid check fails a placement with A and B shifted one and a half
pitches apart, and a device moved by one pitch and one grid step. A pair
drawn with A and B side by side in both rows, however, lies exactly one
pitch off the centre and passes. The test for it is kept as a listed miss
(``nagphasecells:miss:centroid_side_by_side_pair``).

The ring-continuity rule also runs as ``python -m nagphasecells
check-rings --kit sky130``, which exits non-zero and names cell and ring
when a ring fails. Where a ring is open, the fault names the hole that holds
the most devices. Its pytest cases are a ring removed, a gap of one grid
step in the tap and in met1 alone, cuts missing along one side beyond the
reach (and a case just inside it), a device outside its ring, rails joined
to the ring, two holes holding two devices and one in both orders, a ring
around no device, a resistor body inside and outside a ring, a second
n-well without its ring, a cell missing from the list, a listed cell with
no layout, and a missing or garbled list or GDS. The built resistor pair of
each kit with its resistors removed, and with every layer but its ring's
removed, fails with no device to enclose. The
sign-off configuration plants two faults that these cells share with the
weight DAC, and the sign-off run of this section caught both. In
``guard_ring_removed`` the weight DAC is drawn without its substrate ring,
and the ring command fails on it. In ``cut_spacing`` every cut array is
spaced one grid step under its rule, and DRC fails.

-----------
4  SG13G2
-----------

The SG13G2 pairs come from the same generators and the SG13G2 rule table,
with no other change. The NMOS pair is the SG13G2 core pair of the size
table, ``sg13_lv_nmos`` with W = 10.4 um and L = 0.13 um per device, in four
segments of 2.6 um. The PMOS pair is ``sg13_lv_pmos`` at the same size. The
PMOS pair's well ring is Activ in the n-well without pSD, and its implant
stands 0.3 um off the gates (pSD.i). The column pitch is 1.92 um and the row
pitch 7.86 um. The bounding boxes are 18.28 x 17.68 um (323.2 um\
:sup:`2`) for the NMOS pair and 19.84 x 19.24 um (381.7 um\ :sup:`2`) for
the PMOS pair.

``signoff run signoff/interpolator_sg13g2.toml`` on the build of this
revision passed DRC, LVS and parasitic extraction for both cells. The own
checks of section 3 run on them too, with the same results: both devices at
zero centroid offset, every segment wired to its device, equal straps, and
both rings of the PMOS pair and the NMOS pair's ring closed. The LU.b and
wide-metal scripts of the weight DAC datasheet (section 6) pass on both.

Not run: a testbench on the pairs (their gm comes from the sizing study,
and section 1 gives only its rule for their offset) and a LEF view, which
stand in ``signoff/pending``.
