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
drc,lvs`` and from ``make extracted`` on the drawn cells.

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
     - 25, and the rppd
     - 613.1
   * - ``wtv_vdelay``
     - 118.5 x 36.9
     - 4374.4
     - 134 (none)
     - 134, and 32 MIM units
     - 507.6

Both cells show zero DRC errors in the kit's KLayout deck and match their
schematics in LVS (Netgen compares 27 and 177 devices, pins included, once
it has merged parallel ones). The kit's antenna deck finds no violation in
either cell (``make antenna``, which CI runs, and which fails on a
violation or on a report that is missing or cannot be read).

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

Every port reaches the cell edge and is labelled on the last 0.5 um of its
strap. istv leaves on Metal3 at the left edge, ios and iref on Metal2 at
the top. The trim lines pass between the cascode array and the head of the
rppd to the top edge (trim3 and trim4 on Metal1, trim0 to trim2 on Metal3),
so none crosses the resistor body or runs beside vbn. The straps added
0.18 fF to istv and 0.003 fF to vbn (Magic's extraction before and after).
The trim lines gained 2.5 to 10.3 fF each, mostly to one another and to
vss, which a static line does not feel.

3. Delay element
================

The switched node is on the MIM bottom plates. The 32 units sit in two
rows of 16, and every unit is drawn alone: its own Metal5 island, with its
NMOS switch, PMOS switch and keeper directly below it and one straight via
stack between them. No wire joins two units. A vss Metal5 line runs between
every two islands, and the dummy rows above and below each row and the
dummy column at each end form one vss Metal5 frame, so every island sees
vss 0.455 um away at its sides and 2.11 um away above and below. Each MIM
is 2.19 um square. Every top plate sits on vss through one TopMetal1 strip
a column, so no switched wire runs on TopMetal1.

The twelve code lines (c0 to c5, then their complements) run on Metal3
between the two rows, and the lower row is the upper row mirrored about
their middle. Both rows therefore reach the same lines, and the units
differ only in which line their gate taps land on. The lower row's taps sit
about half a micron to the left of the upper row's, because the two taps
of one column cross the same lines. Each row has its own Metal3 x bus below
its switches, and the two buses meet on a Metal4 riser at the right end of
the array.

The bits are placed as a common centroid. Every unit of the lower row is
the partner of the upper row's unit rotated by half a turn about the array
centre, so every bit of two or more units has its centroid exactly on the
centre. Bit 0 and the spare unit on c5 share the middle pair, each 2.25 um
across and 9.39 um up or down from the centre. The columns of each bit are listed
below.

.. list-table::
   :header-rows: 1
   :widths: 20 40 40

   * - Bit
     - Upper row
     - Lower row
   * - 0
     - 8
     -
   * - 1
     - 9
     - 8
   * - 2
     - 7 and 10
     - 7 and 10
   * - 3
     - 5, 6, 11 and 12
     - 5, 6, 11 and 12
   * - 4
     - 1 to 4 and 13 to 16
     - 1 to 4 and 13 to 16
   * - spare (c5)
     -
     - 9

The spare unit makes the bank 32 units. It is tied off in the channel
(c5 low), and it is there for a replica of 32 units in a locked-span mode.

The steering pair, the stop device under it, the pull-down of x, the five
restoring stages, the NAND that drives the dummy and the six code
complements sit in one row to the right of the upper row, in the order of
the signal. The steering NMOS (2.0/0.4 um) and the precharge PMOS
(0.8/0.13 um) share one vertical gate, with the shorter gate set against
the longer one's drain edge so that both drains meet on one strip. y2 runs
on Metal2 above the PMOS row to the NAND, and y4 on a second Metal2 line
just below it back to the stop device.

Each of the six code lines ends, where it enters, on the drain of an
NMOS (0.6/0.13 um) whose gate and source sit on vss, in the lower row's N
row under the logic. The drain's junction discharges the line while its
metal is etched, as a diode would. The line's Metal3 is about a hundred
times the gate area that c0 drives, so a top-level route can no longer
tip its ratio. The kit's deck counts any source or drain area over
0.16 um2 as protection: with 52 um2 of Metal3 added to c0 on a copy of
the cell, it finds no violation, and 20 once the via from c0 to that drain
is cut (``run_drc.py --antenna_only`` on both copies). The kit's own
antenna diodes were tried first and upset ngspice on any node that moves
(failure note 34). launch has no protection device. Its wire inside the
cell is about four times its gate area, and at the top level the launch
flop's drain protects it. The kit's antenna deck finds no violation in
either cell.

The frame is tied to the vss rail of each row by one stack of single cuts,
Metal1 to Metal5, in every column, 36 in all. Every pin reaches the cell
edge: launch, istv and dout leave on Metal4 at the top, c0 to c5 on Metal3
at the right, vdda and vss on their Metal1 rails. ``make pins`` checks it
for both cells in CI.

A fill block (the kit's NoMetFiller layer, drawn as Magic's fillblock)
covers the MIM array, the code lines and both x buses, so that a chip
filler puts no metal tile under a unit. Magic has no GDS layer for the
kit's Activ and GatPoly no-fill marks, and reading them back erases the
devices' own active and poly, so ``layout/nofill.py`` adds them to the GDS
after Magic, over the fill block and 1 um clear of every device. Magic's
extraction is unchanged by them (47.396 against 47.395 fF on x, the
plates equal to 0.001 fF) and LVS still matches. ``make fill``, which CI
runs, puts a copy of the cell in a seal ring and runs the kit's filler on
it: it places no tile of any layer inside the block (Activ 357.8 um2 and
GatPoly 240.0 um2 without the marks), and it fails if one appears. The
metal density of each cell, from the kit's deck (``make density``, which
CI runs and which only reports), is listed below.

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
     - 25.3
     - 7.9
     - 6.5
     - 0.6
     - 0.0
     - 0.0
     - 0.0
   * - ``wtv_vdelay``
     - 9.1
     - 5.0
     - 9.6
     - 0.6
     - 53.8
     - 34.9
     - 0.0

Metal1 to Metal4 lie below the kit's 35 % minimum in both cells. The
minimum is a chip rule over 800 um windows, which the filler meets around
the cells, and the fill block covers 3113 um2, 0.5 % of one window. A
vss-tied pattern, identical in every unit, that meets the density inside
the cell is not drawn.

4. Switched capacitance
=======================

The wire capacitance of every switched plate is listed below by bit, from
``tclsh tcl/capacitance.tcl build/extracted/wtv_vdelay.spice -on x`` with
all 32 plates named, on Magic's extraction (written by ``make
extracted``). It counts wire only. The MIM unit and the switch and keeper
junctions are the same in every unit and come from their own models. The
load with the other bits on leaves out the coupling to x and to the other
plates, which move with the unit while their bits are on.

.. list-table::
   :header-rows: 1
   :widths: 16 14 24 24 22

   * - Bit
     - Units
     - Plate wire (fF)
     - With the other bits on (fF)
     - Coupling to x (fF)
   * - 0
     - 1
     - 2.484
     - 2.074
     - 0.370
   * - 1
     - 2
     - 2.479 to 2.484
     - 2.069 to 2.074
     - 0.370
   * - 2
     - 4
     - 2.479 to 2.485
     - 2.070 to 2.074
     - 0.370
   * - 3
     - 8
     - 2.479 to 2.485
     - 2.070 to 2.075
     - 0.370
   * - 4
     - 16
     - 2.479 to 2.493
     - 2.070 to 2.103
     - 0.360 to 0.370
   * - spare
     - 1
     - 2.479
     - 2.069
     - 0.370

Every unit inside the array carries 2.069 to 2.076 fF with the other bits
on. The four units at the row ends (bit 4, columns 1 and 16) carry 2.098
to 2.103 fF, about 0.03 fF more, because their outer neighbour is the end
column with no switch row under it. That is 0.3 % of a unit for 4 of the 16
bit-4 units, and it predicts under 0.02 LSB at the 15 to 16 step. The
earlier single-row array, whose bits shared links and bridges, gave
2.249 fF for bit 0 against 2.462 fF for bit 4, and its claim of equal wire
within 0.013 fF held only with every coupling counted, which is not the
load a unit sees.

The timing node carries 47.6 fF of wire in all, 21.6 fF of it to vss. The
two x buses and their riser make it about 4.8 fF more than the single row,
which lengthens the code-0 delay at trim 16 from 3.90 to 4.10 ns at tt
(``vernier`` bench). With 2.06 um MIM units, as in the single row, the
drawn units carried about 0.8 fF less wire than before, and the span at
trim 16 fell from 9.47 to 8.80 ns at tt. The trim then sat at codes 8 to
11 at tt, where the lower current stretched every delay, and the trimmed
sigma at code 16 rose to 52 ps (trim bench, 20 samples). The MIM units
were grown to 2.19 um square, which puts the span at trim 16 at 9.689 ns
at tt, so the trim sits mid-range again.

5. Extracted netlist
====================

Signoff simulates each drawn cell from the project's own extraction,
``build/merged/CELL.spice``, which ``make extracted`` writes in two steps.
``signoff extract`` runs Magic and the match against the schematic and
writes Magic's flat netlist, one device a drawn unit. ``tcl/merge.tcl`` then
merges MOS units of one model, size and terminals into devices of at most
16 units with m, drops MOS dummies whose terminals all sit on one net, and
keeps every wire capacitor and every MIM unit as drawn. Each MIM unit
therefore keeps a mismatch draw of its own, while a merged MOS device
shares one draw scaled for its whole area. The kit draws its width and
length error once for the device, so the split keeps that error from
running over a whole group: the reference group of ``wtv_bias`` (30 units)
becomes devices of 16 and 14, the base group (56) four devices, and the
width part of istv's mismatch falls from 1.13 % with one device a group to
0.70 %, against 0.18 % with every unit drawn alone. ``wtv_bias`` simulates
with 25 MOS devices and its rppd. Signoff holds the merged netlist
to the schematic and to at least half of Magic's capacitance before any
bench uses it. Every figure from it is marked "extracted core, parallel
units merged".

In ``wtv_vdelay`` no two devices are parallel, because every unit has a
plate of its own, so its netlist is simulated unit by unit: 134 MOS (the
six antenna NMOS among them) and 32 MIM units (the 76 dummies sit on
vss). Every unit
switch and MIM unit keeps its own mismatch draw. Joining the 32 plates into
one node a bit would be exact for equal units and would let the switches
merge again, but signoff holds the merged netlist to the schematic's
parallel groups, which keep the plates apart, and refuses it. A code-31
transient of the ``vernier`` deck takes 3.7 s against 2.9 s for the
single-row core, and one sample of the ``latency`` deck about 30 CPU s
against 17.7 CPU s, the antenna NMOS taken out or not (ngspice alone on
the machine).

The estimated wire capacitors left the schematic of ``wtv_vdelay`` when it
was drawn. ``wtv_bias`` never had any. The wire estimates at the top level
(``analog/wtv_channel.sp``) stay.

The rppd of the cascode bias extracts with its poly body as a node of its
own (``net_33_2_45_45``, 4.1 fF, 3.75 fF of it to vss), which no device
drives. The kit's rppd model already carries the body's capacitance to its
third terminal, which is on vss, so the node repeats it. Its largest
couplings are 0.081 fF to trim3 and 0.055 fF to vbn, under 0.1 % of the
wire on vbn, so it is left as it is.
