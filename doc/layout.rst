.. ---------------------------------------------------------------------------
.. layout.rst   drawn core: floor plans, extraction and checks
.. ---------------------------------------------------------------------------

=====================================
wimtransmitvernier core layout
=====================================

1. Cells
========

The core is the trim mirror ``wtv_bias`` and the vernier delay element
``wtv_vdelay``, drawn as two cells by ``layout/wtv_bias.tcl`` and
``layout/wtv_vdelay.tcl``. Each script places the kit's own device
generators on a grid through Magic and draws every strap as a rectangle.
``make layout`` writes the GDS under ``build/layout/``, and nothing it
writes is committed. ``doc/core_layout.png`` is drawn from that GDS by
``make plot`` (``layout/plot.py``, KLayout's Python module), with
``wtv_bias`` on top.

.. image:: core_layout.png

The cell figures below come from ``signoff run signoff/core.toml`` and from
``make extracted`` on the commit that adds this file.

.. list-table::
   :header-rows: 1
   :widths: 16 16 16 16 18 18

   * - Cell
     - Size (um)
     - Area (um2)
     - MOS drawn (dummies)
     - MOS after merge
     - Wire (fF)
   * - ``wtv_bias``
     - 63.3 x 55.6
     - 3519.5
     - 388 (126)
     - 16, and the rppd
     - 594.7
   * - ``wtv_vdelay``
     - 179.3 x 25.9
     - 4650.9
     - 118 (none)
     - 40, and 99 MIM units
     - 545.1

Both cells show zero DRC errors in the kit's KLayout deck and match their
schematics in LVS (17 and 45 devices after parallel devices are merged).

2. Trim mirror
==============

Every mirror device is one 0.5/6 um unit. The 123 active units (reference
30, base 56, trim legs 16, 8, 4, 2 and 1, one-shot leg 6) sit in a 7 by 19
array inside a ring of dummies, with one dummy column at each row end and a
dummy row above and below. The order of every column is mirrored about the
centre column, and the centre column reads the same both ways, so the
centroid of every group lies exactly at the array centre. The 1-unit leg
sits on the centre itself. One vbn gate strap runs down each column and the
sources sit on one vss strap. The 108 cascode units (0.5/0.5 um) fill their
own mirrored rows with dummies. The trim switches and the rppd of the
cascode bias are placed outside both arrays, and no wire crosses the
resistor body.

Magic writes rppd without the EXTBlock layer. The script sets the
``MASKHINTS_EXTBLOCK`` property on the top cell, so the GDS carries it with
no post step, and the resistor is drawn with ``bar 0``.

3. Delay element
================

The switched node is on the MIM bottom plates. Each of the 31 units is a
Metal5 island, and every top plate sits on vss through one TopMetal1 strip
a column, so no switched wire runs on TopMetal1. The units form one row of
33 columns at 4.5 um, with a dummy column at each end and a dummy row above
and below, all joined into one vss Metal5 frame. The bits are nested about
the centre column, so every bit is centred on the array.

.. list-table::
   :header-rows: 1
   :widths: 30 70

   * - Bit
     - Columns
   * - 0
     - 16
   * - 1
     - 15 and 17
   * - 2
     - 13 to 14 and 18 to 19
   * - 3
     - 9 to 12 and 20 to 23
   * - 4
     - 1 to 8 and 24 to 31

Each unit's NMOS switch, PMOS switch and keeper sit directly below its own
island, which they reach through one straight via stack. Units of one bit
that touch are joined by a Metal5 bridge, and a vss Metal5 line runs in the
gap wherever the bit changes. The two halves of each bit are joined by a
Metal2 link above the row, and the links are lengthened so that every bit
carries the same link and riser a unit. The timing node x runs as a Metal3
bus under the islands, and the code lines lie 2.5 um below it.

4. Switched capacitance
=======================

The wire capacitance of each switched plate, divided by its weight, is
listed below, from ``tclsh tcl/capacitance.tcl`` on Magic's extraction
(``build/extracted/wtv_vdelay.spice``, written by ``make extracted``). It
counts wire only. The MIM unit and the switch and keeper junctions are the
same in every unit and come from their own models.

.. list-table::
   :header-rows: 1
   :widths: 14 14 18 18 18 18

   * - Bit
     - Weight
     - Plate wire (fF)
     - Wire a unit (fF)
     - To supplies a unit (fF)
     - Largest coupling (fF)
   * - 0
     - 1
     - 3.056
     - 3.056
     - 2.249
     - 0.365 to x
   * - 1
     - 2
     - 6.110
     - 3.055
     - 2.222
     - 0.748 to x
   * - 2
     - 4
     - 12.271
     - 3.068
     - 2.442
     - 1.470 to x
   * - 3
     - 8
     - 24.470
     - 3.059
     - 2.449
     - 2.942 to x
   * - 4
     - 16
     - 48.979
     - 3.061
     - 2.462
     - 5.881 to x

The wire a unit agrees within 0.013 fF across the bits, 0.1 % of the
switched unit. The coupling from a plate to x counts only while that bit is
off, and is the same a unit for every bit. Coupling between two bits is
0.13 fF at most (bits 0 and 1). The timing node carries 42.4 fF of fixed
wire.

The drawn wire of about 3.1 fF a unit is three times the 1 fF that was
budgeted. The starving current was raised from 20 to 24 uA at trim 16 to
carry the larger unit (section 7 of the README), so that the span at trim
16 on the extracted core is 9.275 ns at tt, 9.428 ns at slow and 9.204 ns
at fast (``vernier`` bench), well inside the trim's reach.

5. Extracted netlist
====================

Signoff simulates each drawn cell from the project's own extraction,
``build/merged/CELL.spice``, which ``make extracted`` writes in two steps.
``signoff extract`` runs Magic and the match against the schematic and
writes Magic's flat netlist, one device a drawn unit. ``tcl/merge.tcl`` then
merges MOS units of one model, size and terminals into one device with m,
drops MOS dummies whose terminals all sit on one net, and keeps every wire
capacitor and every MIM unit as drawn. Each MIM unit therefore keeps a
mismatch draw of its own, while a merged MOS group shares one draw scaled
for its whole area, as in the schematic. Signoff holds the merged netlist
to the schematic and to at least half of Magic's capacitance before any
bench uses it. Every figure from it is marked "extracted core, parallel
units merged".

The estimated wire capacitors left the schematic of ``wtv_vdelay`` when it
was drawn. ``wtv_bias`` never had any. The wire estimates at the top level
(``analog/wtv_channel.sp``) stay.
