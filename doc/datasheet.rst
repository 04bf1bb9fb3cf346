.. ---------------------------------------------------------------------------
.. datasheet.rst   wimtransmitvernier transmit timing macro datasheet
.. ---------------------------------------------------------------------------

==========================================
wimtransmitvernier transmit timing macro
==========================================

1. Description
==============

wimtransmitvernier is one transmit channel of an ultrasound probe ASIC on
IHP SG13G2, placed once for each element of a 2D CMUT array. It compares a
stored 8-bit coarse count with the chip's shared Gray-code counter at
100 MHz. On the clock edge that samples the match a launch flop starts a
current-starved delay element, whose load is a binary cap_cmim bank set by
a 5-bit vernier code. The delayed edge fires a current-controlled one-shot,
and its pulse is shifted to vddh and buffered into the 2.5 pF gate of the
element's pulser. The output rises at

    t_fire = T0 + N x 10 ns + code x 312.5 ps

with N the coarse count and T0 the fixed latency from the clock edge. The
vernier span from code 0 to code 31 is trimmed to 31 LSB (9.6875 ns), so
code 0 of count N + 1 follows code 31 of count N by one LSB.

The starving current is steered, never switched off. Between firings the
trimmed current flows in a dummy branch, so the cascode of the bias mirror
never collapses, and at launch it moves onto the timing node with no
charge-sharing step. The span is trimmed through this current and never
through the capacitors, so the trim leaves the vernier linearity alone.

Every figure in this datasheet names the run that made it and whether it
comes from the model, the schematic or the extracted core. "Extracted core"
means ``wtv_bias`` and ``wtv_vdelay`` from Magic's extraction with parallel
units merged, with the one-shot, level shifter and driver simulated from
their schematics (transistors with junction areas and estimated wire loads).

2. Block diagram
================

The channel is built from the logic, the launch flop and five analog blocks.

::

  gray[7:0] d[12:0] we clk rst_n        trim[4:0]  iref        width[2:0]
      |        |     |   |    |             |        |              |
  +---v--------v-----v---v----v---+     +---v--------v---+          |
  | wtv_logic (sg13g2_stdcell)    |     | wtv_bias       |--ios-----+----+
  | register, code hold, armed,   |     | high-swing     |               |
  | Gray compare, fire (3 edges)  |     | cascode, trim  |               |
  +----+------------------+-------+     +-------+--------+               |
       | code[4:0]        | fire -> launch flop |                        |
       |                  |  (kit dfrbpq, vdda) | istv (steered)         |
  +----v------------------v---------------------v---+   +----------------v--+
  | wtv_vdelay: steered starved inverter, binary     |-->| wtv_oneshot       |
  | cap_cmim bank (1..16 units, spare off), stages   |   | Ct, (8-w) x 1 uA  |
  +--------------------------------------------------+   +---------+---------+
                                           +---------------+  +----v-------+
                             out  <--------| wtv_driver    |<-| wtv_lshv   |
                         (2.5 pF, 3.3 V)   | tapered HV    |  | HV, clamp  |
                                           +---------------+  +------------+

3. Pins
=======

The macro has the following pins.

.. list-table::
   :header-rows: 1
   :widths: 14 12 12 62

   * - Pin
     - Direction
     - Supply
     - Function
   * - vdda
     - supply
     - 1.2 V
     - analog core, launch flop, level-shifter input side
   * - vddd
     - supply
     - 1.2 V
     - logic
   * - vddh
     - supply
     - 3.3 V
     - level-shifter output side and driver
   * - vss
     - supply
     - 0 V
     - common ground
   * - iref
     - in
     - vdda
     - 10 uA reference current into the macro
   * - clk
     - in
     - vddd
     - 100 MHz counter clock
   * - rst_n
     - in
     - vddd
     - asynchronous reset of every flop, register to 0
   * - we
     - in
     - vddd
     - write enable, d loads on the rising clock edge
   * - d[12:0]
     - in
     - vddd
     - [12:5] coarse count N (binary), [4:0] vernier code
   * - gray[7:0]
     - in
     - vddd
     - shared Gray-code count, valid 2 ns after the clock edge
   * - trim[4:0]
     - in
     - vdda
     - span trim, static (die trim register)
   * - width[2:0]
     - in
     - vdda
     - one-shot width W of about 400 ns / (8 - width), static
   * - out
     - out
     - vddh
     - pulse into the 2.5 pF pulser gate

A write arms the channel. A match fires it only in the first clock period
of a new count, so the shared counter is stopped at 255 between passes and
starting it enters count 0. A write while the channel fires never moves the
code under a running ramp, and a write on the edge where the counter enters
the loaded count fires with the new code.

4. Electrical characteristics
=============================

The figures below come from one ``.ci/run`` of a clean clone at commit
f50a2fe, which ran ``signoff run signoff/core.toml`` (SIGNOFF PASS) and
``signoff run signoff/channel.toml`` (SIGNOFF OPEN, with the trimmed
spread at code 31 missed at tt and fast and listed in
``signoff/pending``). The corners are tt (27 C, vdda 1.2 V, vddh 3.3 V),
slow (ss, 85 C, 1.14 V, 3.0 V, wcs passives) and fast (ff, 0 C, 1.26 V,
3.6 V, bcs passives). Trim, DNL and span figures cover 20 mismatch samples
a corner, drift four runs a corner at 0 and 85 C with vdda at 1.14 and
1.26 V, and the reset 20 samples at 0 and 85 C. The limits are the specification's unless the row says "own".
The plots of this datasheet are drawn by ``make plots`` (``doc/plots.tcl``
and ``doc/plots.gp``, with gnuplot) from the run folders of the same run,
and the core's picture by ``make plot``.

.. list-table::
   :header-rows: 1
   :widths: 34 12 12 12 12 18

   * - Parameter (bench)
     - Limit
     - tt
     - slow
     - fast
     - From
   * - Misfires of the whole channel, five loads (channel)
     - 0
     - 0
     - 0
     - 0
     - extracted core
   * - Span error after trim, LSB (trim)
     - 0.5
     - 0.20
     - 0.19
     - 0.22
     - extracted core
   * - Vernier DNL with trim, LSB (trim)
     - 0.5, stretch 0.25
     - 0.060
     - 0.061
     - 0.058
     - extracted core
   * - Monotonic with trim (trim)
     - yes
     - yes
     - yes
     - yes
     - extracted core
   * - Span drift with the trim held, % (trim)
     - -10 to 10
     - -4.8 to 4.6
     - -5.1 to 4.6
     - -5.1 to 4.8
     - extracted core
   * - Output rise 10-90 % into 2.5 pF, ns (edge)
     - 3
     - 1.14
     - 1.67
     - 0.84
     - schematic
   * - Output fall 90-10 % into 2.5 pF, ns (edge)
     - 3
     - 0.89
     - 1.19
     - 0.73
     - schematic
   * - Idle current of vdda and iref at code 31, uA (iq)
     - 150 at tt
     - 47.7
     - 
     - 
     - extracted core
   * - Model against the whole channel, LSB (model)
     - 0.25
     - 0.134
     - 0.148
     - 0.121
     - model against extracted core
   * - Array channels that misfire, of 256 (model)
     - 0, own
     - 0
     - 0
     - 0
     - model
   * - Firing memory at 100 ns, LSB (history)
     - 0.05, own
     - 0.014
     - 0.018
     - 0.017
     - extracted core
   * - Output peak while the supplies ramp, V (powerup)
     - 0.3
     - 0.0075
     - 0.0081
     - 0.0068
     - extracted core
   * - First launch after power-up fires (powerup)
     - yes
     - yes
     - yes
     - yes
     - extracted core
   * - Reset release, vdda rising, V (por)
     - 1.04, own
     - 0.684 to 0.799
     - 0.779 to 0.887
     - 0.595 to 0.720
     - schematic
   * - Reset reassert, vdda falling, V (por)
     - above 0.4, own
     - 0.612 to 0.735
     - 0.705 to 0.824
     - 0.529 to 0.655
     - schematic
   * - Core DNL at trim 16, LSB (vernier, core.toml)
     - 0.5
     - 0.019
     - 0.019
     - 0.019
     - extracted core, no mismatch
   * - Code-0 latency sigma over 20 samples, ps, 95 % interval (latency)
     - stretch 50
     - 42.8 (32.5 to 62.4)
     - 
     - 
     - extracted core
   * - Trimmed firing time sigma at code 0 over 20 samples, ps, 95 %
       interval (trim)
     - 50, own
     - 20.4 (15.5 to 29.8)
     - 20.2 (15.4 to 29.5)
     - 20.2 (15.4 to 29.5)
     - extracted core
   * - The same at code 16
     - 50, own
     - 37.0 (28.1 to 54.0)
     - 28.3 (21.5 to 41.3)
     - 40.5 (30.8 to 59.1)
     - extracted core
   * - The same at code 31 (missed at tt and fast, ``signoff/pending``)
     - 50, own
     - 57.4 (43.7 to 83.8)
     - 41.5 (31.5 to 60.6)
     - 63.4 (48.2 to 92.6)
     - extracted core
   * - Logic testbench failures and unknown bits after reset (rtl)
     - 0 and 0
     - 0 and 0
     - 
     - 
     - model and RTL
   * - Router markers, worst setup and hold slack at slow and fast (flow)
     - 0, 0 ns, 0 ns
     - 0, 5.001 ns, 0.109 ns
     - 
     - 
     - routed logic

The power-up rows hold when each supply rises from 0 V in 10 us or longer,
in either order or together; the powerup bench ramps each in 1 us, one
after the other, and its crossings in 100 us. Faster ramps can put a pulse
on out before the first launch. They did with both supplies rising
together in 0.1 to 3 us, with vddh rising in 0.1 us while vdda was off, and
with vdda rising in 0.1 us while vddh was up. The 10 us bound and these
failing ramps come from one-off ngspice runs of the whole chain started
from 0 V on the circuits of commit 8691a12, which have not changed since
(extracted core, the other analog blocks from their schematics, 2.5 pF on
out, trim 16, code 0), at tt, slow and fast. They were kept in no run
folder, and no bench of the project repeats them.

The run of commit f50a2fe gave the following figures, which no row holds.

.. list-table::
   :header-rows: 1
   :widths: 40 14 14 14 18

   * - Parameter (bench)
     - tt
     - slow
     - fast
     - From
   * - T0, clock edge to out at code 0, trim 16, ns (channel)
     - 6.79
     - 7.90
     - 6.33
     - extracted core
   * - Code-0 latency over 20 samples, ns (latency)
     - 6.73 to 6.90
     - 
     - 
     - extracted core
   * - Span error at trim 16 before the trim, LSB (trim)
     - 0.05 to 0.65
     - 0.91 to 2.23
     - 1.36 to 2.33
     - extracted core
   * - Trim code (trim)
     - 14 to 17
     - 18 to 21
     - 10 to 13
     - extracted core
   * - Wrap step with the trim from 27 C, LSB (trim)
     - 0.80 to 1.20
     - 2.15 to 2.48
     - -0.72 to -0.22
     - extracted core
   * - Restoring edge at code 31, 10-90 %, ns (trim, sample 1)
     - 0.057
     - 0.073
     - 0.046
     - extracted core
   * - Launch high after the trip at code 31, trim 16, ns (trim, sample 1)
     - 16.2
     - 16.2
     - 16.2
     - extracted core
   * - Core span at trim 16, ns (vernier)
     - 9.689
     - 9.769
     - 9.562
     - extracted core, no mismatch
   * - Lag of a plate behind the timing node at the trip (Ron x Cu), ps (vernier)
     - 39
     - 76
     - 21
     - extracted core, no mismatch
   * - Launch flop clock to Q, ns (model)
     - 0.187
     - 0.257
     - 0.138
     - kit cell netlist
   * - dout to out, ns (model)
     - 2.458
     - 3.541
     - 1.860
     - schematic
   * - One-shot width at width 0 and 7, ns (model)
     - 50.8 and 393.4
     - 54.0 and 417.3
     - 47.8 and 371.1
     - schematic
   * - Largest swing of the mirror gate during a firing, mV (history)
     - 2.88
     - 2.85
     - 3.35
     - extracted core

The one-shot width no longer moves with the code. The history bench, 100 ns
apart, gives the width at code 31 within 0.07 to 0.15 % of the width at
code 0 (``width_code_pct``), where the delay element before its current
was handed back at the trip gave 6.1 % (failure note 28). The mirror gate
still swings by about 3 mV during a firing, against the 0.5 mV aimed at:
istv steps down by 0.1 V at launch through the stop device's drop and
follows the timing node down near the 0.5 V trip. It is back within
0.04 mV at the next launch 100 ns later (``vbn_kick_mv``).

Matching between channels
-------------------------

A die is always trimmed, so the spread that smears a focus is the
channel-to-channel spread of the firing time after trim, at every code.
Rows of the project's own hold its sigma at codes 0, 16 and 31 at every
corner to 50 ps, the specification's stretch value for code 0 carried to
every code, over the trim bench's 20 samples a corner. That bench launches
the delay element directly, so the launch flop and the clock path are not
in these figures. The latency bench's whole channel, untrimmed at trim 16
from the clock edge, is given beside them. Each sigma is a sample sigma
(n - 1) with its 95 % interval, which is 0.76 to 1.46 times the figure for
20 samples.

.. list-table::
   :header-rows: 1
   :widths: 20 20 20 20 20

   * - Sigma of the firing time, ps
     - code 0
     - code 16
     - code 31
     - whole channel, code 0, trim 16
   * - tt
     - 20.4 (15.5 to 29.8)
     - 37.0 (28.1 to 54.0)
     - 57.4 (43.7 to 83.8)
     - 42.8 (32.5 to 62.4)
   * - slow
     - 20.2 (15.4 to 29.5)
     - 28.3 (21.5 to 41.3)
     - 41.5 (31.5 to 60.6)
     -
   * - fast
     - 20.2 (15.4 to 29.5)
     - 40.5 (30.8 to 59.1)
     - 63.4 (48.2 to 92.6)
     -

The spread grows with the code. At code 31 the trim's quantisation is the
largest part: the specification's 5-bit trim over +-20 % steps the span by
0.36 to 0.55 LSB, about 36 to 50 ps of sigma at code 31 alone, so that row
is missed at tt and fast and listed in ``signoff/pending``. These figures
come from the redrawn core of 32 units with ``wtv_bias`` in devices of at
most 16 units. The run before it, of commit cdb228c, with one device a
group and so other dies, gave 57.3 ps for the whole channel and 50.8 ps at
code 16 at fast, and the single-row core of commit 410c84f gave 26.9,
43.0 and 61.7 ps at tt at codes 0, 16 and 31. A sigma over 20 samples
moves by that much from one set of dies to another.

Every figure of this section comes from samples in which the kit draws a
device's width and length error once per instance and does not scale it
by m. In the extracted delay element every unit is drawn alone, so each
MIM unit, bank switch and keeper is an instance of its own. The merged
groups of ``wtv_bias`` are split into devices of at most 16 units in the
sign-off runs, which share one draw each (the reference group of 30 units
is two devices, the base group of 56 four). In the one-shot, level shifter
and driver an m copy shares one draw. Where a figure runs ``wtv_bias``
unmerged, from Magic's extraction, each of its 388 drawn units draws its
own, which is the faithful statistic.

The budget of the spread by block comes from ``make matching``
(``bench/matching.toml``, ``tcl/matching.tcl``): the latency bench with the
kit's mismatch on every block, then on one block at a time with
``mm_ok=0`` on every other device, ``wtv_bias`` both merged and unmerged.
The run with every block on and ``wtv_bias`` unmerged takes 100 samples,
the others 20. A second deck (``bench/latency31.sp``) fires codes 0 and 31
of the same sample, which gives the delay element's part at code 31 at
slow and the untrimmed span at each corner. A run with some blocks
switched off draws other samples than the run with all on, so only the
statistics compare.

The table gives the sigma of the latency by block from ``make matching``
on the netlists of commit 410c84f (``build/matching/table.txt``, 27,267
CPU s, 66 min on eight cores), with its sample count and 95 % interval,
and the run of commit 9f9bab3 beside it for the code-0 runs at tt. Those
netlists hold the single-row delay element and ``wtv_bias`` merged into
one device a group. The budget was not run again on the redrawn core of 32
units, whose netlists simulate about 1.7 times as slowly, so the whole
budget would take about 46,000 CPU s.

.. list-table::
   :header-rows: 1
   :widths: 22 10 8 6 6 26 22

   * - Mismatch on
     - ``wtv_bias``
     - corner
     - code
     - n
     - sigma, ps (95 %)
     - 9f9bab3, ps (n = 20)
   * - every block
     - merged
     - tt
     - 0
     - 20
     - 41.1 (31.3 to 60.1)
     - 40.9
   * - every block
     - unmerged
     - tt
     - 0
     - 100
     - 38.5 (33.8 to 44.7)
     - 29.1
   * - launch flop
     -
     - tt
     - 0
     - 20
     - 2.1 (1.6 to 3.1)
     - 2.1
   * - ``wtv_bias``
     - merged
     - tt
     - 0
     - 20
     - 45.6 (34.7 to 66.6)
     - 45.7
   * - ``wtv_bias``
     - unmerged
     - tt
     - 0
     - 20
     - 23.3 (17.7 to 34.0)
     - 23.3
   * - ``wtv_vdelay``
     -
     - tt
     - 0
     - 20
     - 24.2 (18.4 to 35.3)
     - 24.3
   * - ``wtv_oneshot``
     -
     - tt
     - 0
     - 20
     - 3.3 (2.5 to 4.8)
     - 3.2
   * - ``wtv_lshv``
     -
     - tt
     - 0
     - 20
     - 8.7 (6.6 to 12.7)
     - 8.7
   * - ``wtv_driver``
     -
     - tt
     - 0
     - 20
     - 4.6 (3.5 to 6.8)
     - 4.6
   * - every block
     - unmerged
     - slow
     - 0
     - 20
     - 27.9 (21.2 to 40.8)
     -
   * - every block
     - unmerged
     - slow
     - 31
     - 20
     - 96.5 (73.4 to 141.0)
     -
   * - ``wtv_vdelay``
     -
     - slow
     - 0
     - 20
     - 24.4 (18.6 to 35.7)
     -
   * - ``wtv_vdelay``
     -
     - slow
     - 31
     - 20
     - 57.9 (44.0 to 84.5)
     -

The faithful code-0 figure over 100 samples is 38.5 ps (33.8 to 44.7 ps),
against the 30 ps aimed at, which is listed as open. The first 20 of those
samples give 29.2 ps, close to the 29.1 ps that the run of commit 9f9bab3
read as meeting the goal: a sigma from 20 samples has a relative standard
error of about 16 %. The root-sum-square of the six block runs with ``wtv_bias``
unmerged is 35.2 ps (29.2 to 44.3 ps), within the interval of the run with
every block on. The delay element and the bias hold the code-0 spread in
equal parts, and the chain after dout (level shifter 8.7 ps, driver 4.6
ps, one-shot 3.3 ps) and the launch flop (2.1 ps) stay under 11 ps
together. With ``wtv_bias`` merged, as sign-off simulates it, the bias
alone gives 45.6 ps against 23.3 ps unmerged, because each merged group
carries one unit's width error over 30 or 56 units.

Untrimmed, code 31 spreads three times as far as code 0. At slow the delay
element alone gives 57.9 ps there, about a third of the variance of the
run with every block on, and the rest is the bias current's mismatch, which
the trim takes up. The untrimmed span at trim 16, taken as code 31 less
code 0 of one run so that both see the same draw, has a sigma of 0.78 %
of the span at every corner with ``wtv_bias`` unmerged (0.59 to 1.14 %,
20 samples), against 1.24 to 1.51 % from the trim bench with it merged
(the CI run of commit 410c84f, span at 27 C and 1.2 V of each process).
That is the range that a narrower trim for the matching alone would have
to cover. The code-31 firing of that deck comes 100 ns after the code-0
firing and carries the firing memory of the history bench, at most
0.018 LSB.
5. Timing
=========

The output rises at t_fire = T0 + N x 10 ns + code x 312.5 ps after the
clock edge that samples count 0, with T0 the code-0 latency. The write,
match and launch follow these rules:

* d and we are sampled on the rising clock edge, and gray must be valid
  2 ns after it.
* The launch flop rises on the clock edge that samples the stored count,
  and stays high for three periods (30 ns).
* A code written while fire and launch are low reaches the bank on its own
  edge, so a match in the next period already fires with it.

The full delay law over the 256 counts and 32 codes is too long a record for
the transistors, so it comes from the model (section 7), run by the model
bench at each corner at the trim whose model span lies closest to 31 LSB.
The table gives the trim, the span and the wrap step, code 0 of count
N + 1 less code 31 of count N, which is the same at every count because
the counter period is exact.

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Delay law (model, model bench)
     - tt
     - slow
     - fast
   * - Trim of the law
     - 16
     - 17
     - 15
   * - T0, ns
     - 6.791
     - 7.861
     - 6.394
   * - Span, code 0 to 31, ns
     - 9.691
     - 9.645
     - 9.692
   * - Wrap step, LSB
     - 0.989
     - 1.136
     - 0.986
   * - Deviation from T0 + N x 10 ns + code x 312.5 ps, LSB
     - 0.000 to 0.114
     - -0.136 to 0.064
     - 0.000 to 0.098

.. image:: delay_law.png

The delay against the code and its DNL, each with the trim of its own
sample applied, are plotted below from the trim bench's runs on the
extracted core (20 samples a corner), with the trimmed span over the same
samples.

.. image:: delay_dnl.png

.. image:: span_samples.png

The output pulse into 2.5 pF at the three corners comes from the edge
bench (level shifter and driver from their schematics).

.. image:: output_pulse.png


6. Trim procedure
=================

The span is trimmed on the tester at 27 C, vdda 1.2 V and vddh 3.3 V. The
span is the time from code 0 to code 31 of one count, taken from the output
at half of vddh. The procedure (``tcl/trim.tcl``) runs a 5-bit successive
approximation against 9.6875 ns, in which a trial code stays set when its
span is still longer than the target, and then takes the closer of the two
codes that bracket the target. Given a start code, it instead takes code
16 and then walks from the start to the last code whose span is still
longer than the target, which is the code that the successive
approximation finds, in fewer trials when the start is close. Codes 0 and 31 are evaluated too, so a
target outside the trim's reach lands on the end code and its error is
reported. The log gives the code and span error before the trim (code 16)
and after it. The istv current is 10 uA x (56 + trim) / 30, so one trim
step moves the span by about 1.4 % (0.36 to 0.55 LSB), and the trim reaches
-22 % to +21 % about code 16.

The trim bench runs the same procedure on the transistors, from the start
code that the span at code 16 predicts through the istv law. Its trial
codes other than 16 take the span at dout, in a deck that ends at the
one-shot, because the chain after dout adds nearly the same delay to codes
0 and 31. The bench checks that difference at trim 16 and at the chosen
trim of every sample, and a die on which it exceeds 1 ps is searched again
on the span at the output. In the CI run of commit f50a2fe the difference
lay between -0.57 and +0.89 ps, and in that of commit cdb228c, whose dies
were drawn otherwise, one die in 60 was searched again (-1.268 ps). The
spans before and after the trim are taken at the output, as a tester
would.

The trim is held over supply and temperature. The drift of the span with
the trim held is given in section 4.

7. The model and how to use it
==============================

7.1 Equations
-------------

``model/wtv_channel_model.sv`` is a real-number SystemVerilog model of one
channel with the macro's pins. It instantiates ``rtl/wtv_logic.sv`` itself,
so it fires on exactly the clock edge that the logic chooses, and replaces
the analog path by these equations:

    t_out = t_clk + t_cq + t_vd(code, trim) + t_chain

    t_vd(code, trim) = a + (t_vd(code, 16) - a) g(trim)

    g(trim) = istv(16) / istv(trim)

t_vd(code, 16) is the table of 32 delay-element delays at trim 16 (launch
at half of vdda to dout at half of vdda), and a the part of that delay
which the starving current does not set (the launch hand-over and the
restoring stages). istv(trim) is the table of the 32 bias currents plus
the part of the timing node's discharge current that no trim sets, which
the delay element's own span at trims 16 and 31 gives (about 0.6 uA at tt).
a is then solved from code 0 at trims 16 and 31. t_chain is the delay from
dout to out through the one-shot, level shifter and driver, and t_cq the
launch flop's clock to Q. The output ramps linearly over rise / 0.8,
centred on t_out, so that it crosses vddh / 2 exactly at t_out. It stays
high for W(width), the table of the 8 one-shot widths between the half-vddh
crossings, and falls over fall / 0.8. A launch that falls before the delay
element trips (a reset) never reaches the one-shot, and the one-shot
ignores a trigger while its pulse runs.

7.2 Parameters
--------------

The parameters come from a SystemVerilog include made by the model bench
(``bench/model.tcl``) at each corner from block runs on the netlists that
signoff simulates. The block runs are the launch flop, bias and delay
element with the one-shot as the load of dout, at 32 codes at trim 16 and
at codes 0 and 31 at trim 31; the bias current at 32 trims at the
operating point; and the one-shot, level shifter and driver into 2.5 pF at
8 widths, driven by a dout edge of the measured rise time. The tt include,
``model/wtv_params_tt.svh``, is committed and made by ``make params``.
CI compares it with the one that the run has just made (signoff's
``rebuilt`` check), so it always matches the committed circuits. The slow
and fast includes are left in each run's folder
(``build/signoff/channel/spec/model/<corner>/model/``).

7.3 Use
-------

Compile the model with the logic and point the include path at the
parameters:

::

  iverilog -g2012 -I model rtl/wtv_logic.sv model/wtv_channel_model.sv top.sv

Another corner's include is chosen with
``-DWTV_PARAMS='"wtv_params_slow.svh"'`` and its folder on the include
path. The supplies and iref are real inputs. Only vddh is used, as the
high level of out, and it must be driven (an undriven real input reads 0,
so out would stay at 0 V). out is a real in volts, and a digital top level
can compare it with vddh / 2. The model holds no mismatch: its delays are
those of the nominal circuit at the corner.

7.4 Agreement and cost
----------------------

The model bench compares the model with the whole channel on 36 cases at
each corner, in the ``.ci/run`` of section 4. The largest difference lies
at code 31 and trim 0 at every corner, where the trim law is furthest from
its calibration points.

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Model bench figure
     - tt
     - slow
     - fast
   * - Largest difference from the whole channel, LSB (code, trim)
     - 0.123 (31, 0)
     - 0.145 (31, 0)
     - 0.113 (31, 0)
   * - Starving current offset, uA
     - 0.700
     - 0.813
     - 0.643
   * - Fixed part a of the delay, ns
     - 0.401
     - 0.595
     - 0.263
   * - 256-channel array: misfires, largest error
     - 0, 0.5 ps
     - 0, 0.5 ps
     - 0, 0.5 ps
   * - ngspice CPU of the bench, s (budget 480): block runs, whole channel
     - 322: 159, 163
     - 318: 161, 157
     - 321: 161, 160
   * - Icarus CPU of the array, s
     - 3.5
     - 2.4
     - 1.8

The bench runs three whole-channel cases first (code 31 at trim 16, code 1
at trim 16, code 31 at trim 31) on the block runs they need, and stops
there if the model already lies past the model row's limit, since the
worst over every case can only be larger. A design that agrees runs all 36
cases. With the planted fault of the trim bus reversed in the top level,
the same run stopped after those three cases at 10.3 to 10.8 LSB, at 64
to 71 s of ngspice CPU a corner.

The array places a 16 x 16 array at 300 um pitch under a focus 3 mm and
-2 mm off axis at 20 mm depth (sound at 1540 m/s). Each element's
geometric delay gives its count and code, the trims spread over 8 to 24,
and every channel must fire once within 0.25 LSB of its own expected time
(``bench/wtv_array_tb.sv``). The one-shot widths of the model are plotted
below.

.. image:: oneshot_widths.png


8. Layout
=========

The drawn core is the trim mirror ``wtv_bias`` and the delay element
``wtv_vdelay``, drawn in Magic Tcl from the kit's device generators
(``layout/``). Every mirror device is one 0.5/6 um unit in a
common-centroid array inside a ring of dummies. The delay element's 32
switched units are drawn each alone, a MIM unit (2.19 um square) with its
own bank switch and keeper beneath it and vss between units, in two rows
of 16 mirrored about the code lines between them. The bits form a common
centroid, and the 32nd unit, on its own pin c5, is tied off in the
channel. The switched node is on the bottom plates and every top plate
sits on vss. With the other bits switched on, a unit carries 2.069 to
2.076 fF of wire, and the four units at the row ends 0.03 fF more
(``doc/layout.rst``). A fill block and Activ and GatPoly no-fill marks
keep a chip's fill off the MIM array (``make fill``), the drain of an NMOS
held off protects each code line against antenna charge, and every pin
reaches the cell edge (``make pins``). Both cells show zero DRC errors in the kit's deck and match their
schematics in LVS (``signoff run signoff/core.toml``), and the kit's
antenna deck finds no violation in either (``make antenna``). The floor
plans, densities and open layout items are described in
``doc/layout.rst``.

.. list-table::
   :header-rows: 1
   :widths: 20 25 25 30

   * - Cell
     - Size (um)
     - Area (um2)
     - MOS drawn (dummies)
   * - ``wtv_bias``
     - 63.3 x 55.6
     - 3519.5
     - 388 (126)
   * - ``wtv_vdelay``
     - 118.5 x 36.9
     - 4374.4
     - 134, and 108 MIM units (76 dummies)

.. image:: core_layout.png

The logic goes through the kit's stock OpenROAD flow (``flow/``,
``make flow``) at slow and fast with a 5 % derate.

Synthesis gives 30 flops and 98 cells, placed and routed in 2,843 um2.
The flow bench of the same ``.ci/run`` found no router marker, a worst
setup slack of 5.001 ns (at slow) and a worst hold slack of 0.109 ns (at
fast), with gray valid 2 ns after the clock and a 5 % derate. Both corners
use the flow's one nominal extraction.

9. Open items
=============

The open items are listed in ``signoff/pending``, which CI prints. Every
row of the specification is met, the stretch rows included. The items
still open are the project's own:

* The trimmed spread at code 31 (own row, 50 ps) is missed at tt and
  fast: 57.4, 41.5 and 63.4 ps at tt, slow and fast. The specification's
  5-bit trim over +-20 % quantises the span in steps of 0.36 to 0.55 LSB,
  about 36 to 50 ps of sigma at code 31 alone, so a finer trim is the
  lever.
* The code-0 spread aimed at 30 ps: 38.5 ps over 100 samples with
  ``wtv_bias`` unmerged on the single-row core, not run again on the
  redrawn core, where the latency bench gives 42.8 ps over 20 samples.
* The mirror gate swings by 2.9 to 3.4 mV during a firing, against the
  0.5 mV aimed at (section 4). A copy of the stop device under the dummy
  halved it, but the offset between the two widened the code-0 spread
  (failure note 33). Stop devices with a quarter of that offset would
  need sixteen times the area on the steering node's source, and are not
  drawn.
* No vss-tied pattern, identical in every unit, meets the metal density
  inside the delay element (Metal1 to Metal4 at 9.1, 5.0, 9.6 and 0.6 %).
  The fill block keeps the chip's filler off the array, and the kit's 35 %
  is a chip rule over 800 um windows (``doc/layout.rst``).

The crossings of the specification's ranges (``make crossings``, outside
CI) were run on the circuits of commit f50a2fe, and every row was met there
(``doc/crossings.rst``). The following are not covered by a row:

* The firing memory at 1 us spacing runs in ``make history``, at every
  corner, outside CI.
* The model holds no mismatch, and its slow and fast parameters are left
  in the run folders rather than committed.
