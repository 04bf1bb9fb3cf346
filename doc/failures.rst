.. ---------------------------------------------------------------------------
.. failures.rst   design failures met, with cause and fix
.. ---------------------------------------------------------------------------

=====================================
wimtransmitvernier design failures
=====================================

Each entry is a first design or bench that did not work when it was
simulated, with its cause and the fix that is now in the sources. The
figures come from block-level ngspice runs of the schematics made while the
blocks were sized, except entries 5 to 8, 13 and 14, which come from
``signoff sim signoff/channel.toml`` runs of the committed decks, and
entries 15 to 22, which come from Magic's extraction of the drawn core
(``signoff extract``) and from the kit's DRC deck run by signoff.

1. One-shot width short, then long
==================================

The leg switches and the charge switch of ``wtv_oneshot`` were PMOS devices
with their sources near Ct. They starved, the summing node rose and the
mirror left saturation, so the widths came out at 33 ns for w = 0 and over
480 ns for w = 7. Switching the mirror off between pulses also kicked the
shared gate (ios) down by 66 mV, which recovered slowly. The switches now sit
at the PMOS sources, with a matched switch in the reference branch. Between
pulses the current is steered to ground, and during a pulse a transmission
gate passes it to Ct.

2. One-shot charge switch starving at ss and 0 C
================================================

An NMOS-only charge switch lost its gate drive once Ct passed about 0.45 V,
and the w = 0 pulse came out 37 % long. The PMOS half of the transmission
gate was added.

3. Power-on reset latched released
==================================

A detector that compares an NMOS gate held at a fraction of vdda against a
PMOS load at full vdda is inverted below threshold, because the PMOS
threshold is larger than the NMOS one. With hysteresis feedback it latched
in the released state at about 0.2 V of vdda on hot corners. A divider of
seven PMOS diodes lagged at cold, and with the bulks on the wrong terminal
its junctions were forward biased. The detector is now vdda less one PMOS
diode into a long NMOS sink, followed by a PMOS-skewed inverter, so the reset
is asserted by default at low vdda.

4. Output glitch with vdda up first
===================================

The level shifter's output buffer was driven from the node that only the
weak cross-coupled PMOS holds during the vddh ramp. The output reached 0.67 V
at a vddh of about 0.8 V. The buffer is now driven from the node that the
input NMOS holds low.

5. Control-block measures read as figures
=========================================

A ``meas`` inside a deck's control block prints its own "name = value" line,
which the sign-off reads as a figure, and ``{vddh}`` inside the control block
resolves to the node vector ``v(vddh)`` rather than the parameter. The edge
and power-up decks take their crossings by vector index with linear
interpolation, take the level from ``vecmax(v(vddh))``, and stop with an
error when a crossing is missing.

6. Two Icarus images in one ngspice process
===========================================

The first channel deck ran the register writes and counter in one d_cosim
instance and ``wtv_logic`` in another. The Icarus library behind d_cosim
holds one simulation a process, so the second instance saw no ports. The
stimulus and the logic now share one image (``bench/wtv_channel_cosim.sv``).

7. Delays inside the cosim image
================================

Delays written in the Verilog (``#0.3`` on the outputs, ``#2`` for the
counter) made ngspice stop with a time reversal in the Icarus shim, because
ngspice steps back in time after a rejected step and Icarus cannot. The
counter now moves on a strobe source 2 ns after each clock edge, and the
clock-to-output delay is the d_cosim model's own delay parameter.

8. Trapezoidal integration at the default tolerance
===================================================

The code-0 latency of the whole channel read 4.82 ns with the default
trapezoidal integration at reltol 1e-3, and 5.10 ns with gear at 1e-3, with
trapezoidal at 1e-4 and with gear at 1e-4, where halving the maximum step
moved it by under 1 ps. Every bench now runs gear at reltol 1e-4 (the
``[spice]`` options of ``signoff/channel.toml``).

9. Bank switch too weak at slow mid-rail
========================================

The first top-plate gate of ``wtv_vdelay`` (NMOS 0.3 um, PMOS 0.6 um) measured
44.6 kOhm at ss, 85 C and 0.57 V, about 460 ps against a unit, because both
devices sit near threshold with body effect there. The gate is now
NMOS-heavy (1.3 um against 0.3 um), and the first restoring stage trips near
0.45 vdda, where the gate gives 81 ps at slow.

10. Span short at the first cut
===============================

With a 2.2 um MIM and the small gate, the span at tt was 8.51 ns, 12 % short.
After the switches and keepers were resized the MIM was re-centred to
2.06 um, which gives 0.5 % short at tt.

11. Slow restoring edge
=======================

Three restoring stages gave 0.17 to 0.18 ns at code 31 at slow, and widening
the second stage did not help because the chain was gain-limited. Five
stages give 0.06 to 0.07 ns.

12. Floating top plates
=======================

The operating point failed ("timestep too small") at ss, 0 C and code 0,
because disengaged top plates had only off-switch leakage to set them. A PMOS
keeper a bit now holds each disengaged plate at vdda, which also removes the
charge step when a bit is engaged.

13. Output high before launch
=============================

The trim bench stopped at fast, and at tt and slow at some drift points,
because the output was already high at the operating point. A set one-shot
latch charges Ct until its own trip resets it, so the operating point has no
consistent solution and ngspice left the latch half set. In the chip the
power-on reset always leaves the latch reset. The trim, channel, latency and
iq decks now start the latch reset with ``.ic``, and the powerup bench keeps
showing the reset itself with the latch forced set.

14. Trim bench with one cell
============================

The first trim bench entry of ``signoff/channel.toml`` named only
``wtv_bias`` in its ``cell`` key, so the netlist handed to the command held
no other block and every run stopped on an unknown subcircuit. The key now
lists the five leaf blocks of the chain.

15. Power-on reset that never released
======================================

A stack of PMOS diodes against a long NMOS sink (0.15/20 um) gated by vdda
out-pulled the 1/8 um detector mirror at every vdda, so porb never rose. The
detector is now current mode: a PMOS diode and an NMOS detector on an rhigh
load, released when vdda exceeds their two gate voltages.

16. Power-on reset spread with temperature and process
======================================================

With a 2/4 um diode in weak inversion the release moved from 0.42 to 0.85 V,
and the reset reasserted at 0.36 V at ff and 85 C. Sized for a zero
temperature coefficient in both devices it released at 0.72 to 1.07 V, over
1.04 V at ss, because the two zero-coefficient voltages add up. The diode
(3/4 um) and detector (0.6/2 um) now run in moderate inversion, where the
release stays between 0.59 and 0.89 V at every corner and temperature.

17. Power-on reset bench stopped at the switching point
=======================================================

About two por runs in a hundred stopped with "timestep too small" where porb
switched, at points that moved with the step. A shunt resistor, a larger
itl4 and a supply without series resistance did not cure it. The deck now
sets ``.option trtol=1``, which keeps the step short through the switch, and
160 runs gave no failure at the same CPU cost.

18. Stale cell on a second layout run
=====================================

The first bias script saved its .mag in the run folder, so the next run drew
over the old cell: duplicate trim labels (LVS reported open ports) and an rppd
without EXTBlock. Both scripts now write only the GDS.

19. Metal minimum area at via landings
======================================

Via landings of 0.2 by 0.3 um and stacked 0.29 um pads failed the minimum
area of Metal1 to Metal4 (0.144 um2), and line ends failed the via end caps.
Landings are now 0.29 by 0.5 um or larger and line ends run 0.05 um past
their last via.

20. Switched wire of the first delay element layout
===================================================

The first floor plan put the 31 units in the middle row of three, with a
19 um Metal4 strap from each island past the dummy row down to its switch and
a Metal2 track a bit. Magic extracted 4.5 fF of wire a unit against the 1 fF
allowed, so at 20 uA the step ran about 40 % long, beyond the trim, and
neighbouring bits coupled 0.35 to 0.42 fF. vss Metal5 shields 0.24 um from
the islands had made it 5.7 fF, and a TopMetal1 sheet over the islands' rims
added 0.22 fF. The switches and keepers now sit under their own islands,
reached by one via stack, units of one bit are bridged in Metal5, the two
halves of a bit are joined by a Metal2 link of equal length a unit, and every
column has its own TopMetal1 strip. That gives 3.06 fF a unit, equal across
the bits within 0.013 fF, and at most 0.13 fF between two bits. Since the
kit's minimum MIM (2 um) cannot give back the remaining 2 fF, the starving
current was raised from 20 to 24 uA at trim 16 (``wtv_bias`` reference from
36 to 30 units).

21. Code line beside the timing node
====================================

The c4b line ran 150 um beside the x bus and put 7 fF of code line on the
timing node. The tap was moved 0.35 um away and the code lines 2.5 um lower,
which leaves 3.2 fF.

22. Trim span at the crossings on the schematic
===============================================

After the starving current was raised for the drawn core, the trim bench at
the crossings still ran the delay element's schematic, which carries no wire
estimate any more. The span came out 8 LSB short, and the trim clamped at
code 0 at two crossings (span error 1.40 and 1.91 LSB). The crossings
configuration now simulates the drawn core from its extraction, as the
channel configuration does.

23. Trim wires over the cascode bias resistor
=============================================

In the first bias floor plan the Metal4 drops of the trim legs crossed the
body of the rppd that sets the cascode gates, and Magic extracted their
coupling onto its body node, which lies between iref and vbn. The resistor
was moved above the switch rows, so that no wire crosses it.

24. Gate contacts left as small islands
=======================================

With the reference cut to 30 units, the end columns of the cascode array
hold dummies where reference units stood. The Metal1 gate bands then stop
short of those dummies and left two gate contacts as islands of 0.09 um2,
under the Metal1 minimum area. A 0.46 by 0.26 um pad was added to each.

25. One-shot held at its trip at low width current
==================================================

The first model bench ran the one-shot at all eight widths. At width 6
(2 uA) at ff and 0 C the pulse never ended (``signoff sim
signoff/channel.toml model --corner fast`` before commit 7d03e41, read in
a transient of the one-shot, level shifter and driver). The discharge switch on Ct
was driven by the latch's own qb node, so as Ct reached the trip qb rose
only partly and the half-on switch sank the charging current, holding Ct
at 0.64 V with the latch unflipped. The discharge, dump and steering
gates now take qb through two inverters, so they move only once the latch
has flipped.

26. User stimulus that refired the previous load
================================================

A stimulus for `make run` copied from the channel bench moved the counter
to two counts before the target and then wrote the register. Where that
count equalled the previous load's count, the new count matched the old
register, so the old load fired again and the new one was lost (loads 7,0
5,0 7,0 in Icarus). The user-run stimulus writes the register while the
counter holds still, and then moves the counter. The channel bench's five
fixed loads never meet this order.

27. Trim law on the bias current alone
======================================

The first model took g(trim) as the ratio of the bias currents at the
operating point and solved a from code 0 at trims 16 and 31. In ``signoff
sim signoff/channel.toml model`` at tt and slow before commit 7d03e41 (model
against the extracted core) it agreed with the whole channel within
0.005 LSB at trim 16, but missed it by 0.26 LSB at trim 0, code 31, at slow
(0.18 LSB at tt), because the delay element's span
moves about 0.5 % less with the trim than the bias current does. The model
bench now also runs the delay element at code 31 at trim 31, and the
starving current of the law is the bias current plus the offset (0.57 uA at
tt, 0.84 uA at slow) that gives the span ratio of trims 31 and 16. The
largest error fell to 0.09 LSB at tt and 0.13 LSB at slow (the
clean-clone ``.ci/run`` of commit 50d6c85).

28. Firing memory through the mirror gate
=========================================

A firing moved the next one. With the bench ``bench/history.sp`` on the
drawn core of commit 7ad288f (``signoff sim signoff/channel.toml history
--corner tt``, extracted core, parallel units merged), code 31 fired
193 ps early after a code-0 firing 100 ns before it and 78 ps early after
a code-31 firing, 0.62 LSB in all, and the one-shot pulse at code 31 was
6.1 % shorter than at code 0. After the trip the timing node and the
steering node fell to ground while launch stayed high for the rest of its
30 ns. The mirror's output cascode then left saturation, and its output
node's fall kicked the mirror gate vbn, which still stood 1.7 mV high at
the next launch. The one-shot leg hangs on the same gate, so its width
followed the time the node spent at ground, which is longest at code 0.
The current now goes back to the dummy branch once the second restoring
stage has switched: xmstop, gated by y2, sits under the steering device,
and the dummy's gate is the NAND of launch and y2. A pull-down on the
timing node, gated by y3 and launch, then takes the node to ground, which
closes a loop of positive feedback through the first three stages, so the
node never rests near the trip with the stages half on. On the same bench
the history is now 0.006 LSB at 100 ns and 0.004 LSB at 1 us, the mirror
gate moves by 0.013 mV, and the width moves by 0.1 % with the code. The
row history holds it at 100 ns at every corner, and ``make history``
runs 100 ns and 1 us at every corner.

29. A list of signed numbers read as one sum
============================================

The first history deck gathered its four shifts with ngspice's ``compose
NAME values`` and took the largest magnitude. ngspice read the list
``-1.538 -1.47 -1.06 -1.756`` as one expression and gave a single value
of -5.8, so the bench printed 0.019 LSB for shifts of at most 1.8 ps. The
deck now gathers the magnitudes, which have no signs between them.

30. Per-layer no-fill read back as shields
==========================================

The first fill block over the delay element's MIM array was drawn in
Magic's obstruction layers obsm1 to obsm7, which Magic writes as the kit's
per-layer no-fill datatypes. Read back from the GDS they became obstruction
types again, which Magic's extraction treats as shields, and the cell's
wire capacitance fell from 557 to 292 fF (one plate's capacitance to vss
from 33.3 to 2.6 fF). The block is now one fillblock rectangle, written as
the kit's NoMetFiller layer, which the kit's metal filler honours on every
metal and which leaves the extraction byte for byte as it was.

31. Code-0 spread, first attempt at 30 ps
=========================================

The first attempt at a code-0 spread of 30 ps sized the first restoring
stage for its trip (0.45/0.4 and 1.1/0.4 um, about 5 mV) and removed the
firing memory. ``make matching`` on that design (20 samples at tt,
extracted core) gave 42.6 ps with ``wtv_bias`` merged and 43.7 ps
unmerged, against 64.1 ps before. The delay element alone still gave
47.4 ps. Runs with the mismatch of one group of its devices on at a time
(the same bench and samples) put 22.1 ps on the first stage, 30.1 ps on the
steering pair, its dummy, the NAND and the precharge, and 0.02 ps on the
MIM units, which no code-0 firing engages. A Vth offset between xmsteer
and xmdummy (1.2/0.13 um, about 10 mV each) moves the common source at the
hand-over, and that charge comes off the timing node. The second attempt
draws both at 2.0/0.4 um and the first stage at 0.7/0.5 and 1.8/0.5 um
(about 3.5 mV). On that design ``make matching`` gives 24.3 ps for the
delay element alone and 29.1 ps with every block on and ``wtv_bias``
unmerged (40.9 ps merged, as sign-off simulates it).

32. Hand-back that broke before it made
=======================================

With xmstop and the dummy's NAND both on y2, the steering branch let go of
the current before the dummy took it. At the trip xmstop's source sits
near 0.4 V, so its gate-source voltage collapsed while y2 was still about
0.9 V, before gdummy had risen. In a schematic run at slow, trim 0, code
31, the timing node stalled from 0.487 to 0.480 V for 0.4 ns, the end of
its edge followed xmstop's half-off current (12 ps per 10 mV of offset on
xmstop), istv dipped to 0.27 V and the mirror's drain to 0.14 to 0.19 V.
xmstop is now gated from y4, two stages after the NAND's input. With the
NAND's PMOS on y2 at 0.6 um, y4 still passed 0.9 V 20 to 40 ps before
gdummy did and istv dipped 12 mV at the hand-back (single code-31 firing
from the operating point, extracted core, tt, slow at trim 0 and fast).
That PMOS is now 1.2 um: gdummy leads by 10 to 20 ps and istv holds
within 1 mV.

33. A copy of the stop device under the dummy
=============================================

xmstop drops 98 mV at tt with its gate at vdda, and the dummy branch has no
such device, so istv steps from 0.66 to 0.56 V at every launch and the
mirror gate swings by about 3 mV during a firing. A copy of xmstop with
its gate on vdda (xmdstop) was drawn under the dummy, so that istv stood
at 0.56 V in both branches. The largest swing of vbn during a firing fell
from 2.9 to 3.4 mV to 1.5 to 2.3 mV (``signoff sim signoff/channel.toml
history``, extracted core, each corner). The trim bench's 20 samples a
corner with it gave a trimmed sigma of 22.3, 31.1 and 46.9 ps at codes 0,
16 and 31 at tt, 29.2, 40.6 and 51.6 ps at slow and 27.8, 40.4 and 54.8 ps
at fast, against 26.9, 43.0 and 61.7, 24.7, 36.0 and 52.2, and 24.0, 39.5
and 58.2 ps without it (the clean-clone run of commit 410c84f). It helped
codes 16 and 31 at tt and fast and hurt code 0 at slow, and apart from
code 31 at tt these differences lie within what 20 samples resolve. The
latency bench's untrimmed code-0 spread was 47.4 ps with it against
41.1 ps without (20 samples at tt, ``wtv_bias`` merged), and 40.0 ps with
the mismatch of xmstop and xmdstop switched off. The offset between the
two drops (2.4/0.13 um each) moves the common source at launch, and its
charge comes off the timing node. ``make matching`` on that design
gave 41.0 ps with every block on and ``wtv_bias`` unmerged (100 samples)
and 37.5 ps for the delay element alone (20 samples), against 38.5 and
24.2 ps without it. xmdstop was taken out, because the untrimmed code-0
spread is a row of the specification and the trimmed gain was not
resolved at every code and corner. Two-finger stop devices with a quarter
of the offset are the next step, with the redrawn core.

34. The kit's antenna diodes on switching nodes
==============================================

The redrawn delay element first had a kit antenna diode (dantenna, N+ in
the substrate, 0.48 um square) on launch as well as on the six code lines.
LVS matched, but a single code-31 transient of the ``vernier`` deck, 20 ns
long at tt, had not finished after 10 minutes, against 3.7 s without the
launch diode. Replacing the kit's diode with its parts one at a time showed
the area diode (darea, with its 219 kOhm series resistance and 0.7 us
transit time) to be the cause, and only on a node that switches during
the run. The launch diode was taken out. launch carries about four times
its gate area in metal inside the cell, and at the top level the launch
flop's drain protects it once connected. The code lines are static in the
``vernier`` deck, but they switch in every whole-channel run when a code is
loaded, and one ``latency`` sample had not finished after 13 minutes.
The kit's p+ diode in an N well (dpantenna, whose area diode has a 1 ps
transit time) ran that sample in 27.0 CPU s against 25.9 CPU s with no
diode, but it stopped the power-up crossing
with a 100 us ramp at slow devices and fast passives ("timestep too
small" at the launch edge, ``make crossings``), which ran without it. Each
code line now ends on the drain of an NMOS held off, whose junction
protects it as a diode would, and that crossing passes (out peak 7.0 mV,
the first launch fires).
