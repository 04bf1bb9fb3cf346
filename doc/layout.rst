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

The cell figures below come from ``signoff run signoff/core.toml --only
drc,lvs,pex`` and from ``make extracted`` on the drawn cells of the delay
element whose hand-back makes before it breaks (failure notes 32 and 33).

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
     - 182.5 x 26.0
     - 4735.2
     - 123 (none)
     - 45, and 99 MIM units
     - 557.9

Both cells show zero DRC errors in the kit's KLayout deck and match their
schematics in LVS (Netgen compares 27 and 60 devices once it has merged parallel ones).
The kit's antenna deck finds no violation in either cell (``make
antenna``, which CI runs, and which fails on a violation or on a report
that is missing or cannot be read).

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

The steering pair, the stop device under it, the pull-down of x, the five
restoring stages, the NAND that drives the dummy and the code complements
sit in one row to the right of the array, in the order of the signal. The
stop device fills the gap left of the steering pair, and the pull-down sits
between the steering pair and the first stage, so that x gains 0.38 fF of
wire in all (42.8 fF of fixed wire on x, against 42.4 fF before). The
steering NMOS (2.0/0.4 um) and the precharge PMOS (0.8/0.13 um) share one
vertical gate, with the shorter gate set against the longer one's drain
edge so that both drains meet on one strip. y2 runs
on Metal2 above the PMOS row to the NAND, and y4 on a second Metal2 line
just below it back to the stop device.

A fill block (the kit's NoMetFiller layer, drawn as Magic's fillblock)
covers the MIM array, the links and the x bus, so that a chip filler puts
no metal tile under a unit. The kit's filler, run on a copy of the cell in
a seal frame, placed metal fill outside the block and none inside it. It
still places active and poly fill under the units (98.8 and 47.9 um2),
which the kit marks with layers that Magic's extraction reads as shields,
so they are not blocked yet. The metal density of each cell, from the
kit's deck (``make density``, which CI runs and which only reports), is
listed below.

.. list-table::
   :header-rows: 1
   :widths: 16 12 12 12 12 12 12 12

   * - Cell
     - Metal1 (%)
     - Metal2 (%)
     - Metal3 (%)
     - Metal4 (%)
     - Metal5 (%)
     - TopMetal1 (%)
     - TopMetal2 (%)
   * - ``wtv_bias``
     - 25.2
     - 7.8
     - 5.9
     - 0.6
     - 0.0
     - 0.0
     - 0.0
   * - ``wtv_vdelay``
     - 6.8
     - 6.9
     - 10.8
     - 0.1
     - 41.2
     - 35.4
     - 0.0

Metal1 to Metal4 lie below the kit's 35 % minimum in both cells. The
minimum is a chip rule over 800 um windows, which the filler meets around
the cells, and the fill block covers 0.5 % of one window. A vss-tied
pattern, identical in every unit, that meets the density inside the cell
is not drawn yet.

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

The wire a unit agrees within 0.013 fF across the bits only when every
coupling is counted. The coupling from a plate to x counts only while that
bit is off, and coupling to a plate of another bit that is switched on
moves with x and loads nothing. With the other bits on, a unit therefore
carries its wire to the supplies and the static nets, 2.249 fF for bit 0
against 2.462 fF for bit 4. That is about 2 % of the 10 fF unit and
predicts about 0.065 LSB at the 15 to 16 step. Units of their own (plate, switch and keeper, with no links or
bridges and vss between units) would remove it, and are not drawn yet.
Coupling between two bits is 0.13 fF at most (bits 0 and 1). The timing
node carries 42.8 fF of fixed wire.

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

The rppd of the cascode bias extracts with its poly body as a node of its
own (``net_33_2_45_45``, 4.1 fF, 3.75 fF of it to vss), which no device
drives. The kit's rppd model already carries the body's capacitance to its
third terminal, which is on vss, so the node repeats it. Its largest
couplings are 0.081 fF to trim3 and 0.055 fF to vbn, under 0.1 % of the
wire on vbn, so it is left as it is.
