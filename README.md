# wimtransmitvernier

wimtransmitvernier is a per-element transmit timing macro on IHP SG13G2 for an
ultrasound probe ASIC flip-chip bonded to a 2D CMUT array. Each channel
compares a stored 8-bit coarse count with the chip's shared Gray-code counter
(100 MHz). On the clock edge that samples the match, a launch flop starts a
current-starved delay element whose load is a binary cap_cmim bank set by a
5-bit vernier code (312.5 ps steps). The delayed edge fires a current-controlled
one-shot (50 to 400 ns), whose pulse is shifted to 3.3 V and buffered into the
2.5 pF gate of the element's pulser. The output rises at

    t_fire = T0 + N x 10 ns + code x 312.5 ps

The starving current is steered, never switched off. Between firings the
trimmed current flows in a dummy branch, so the cascode of the bias mirror
never collapses, and at launch it moves onto the timing node with no
charge-sharing step. The span is trimmed through this current, never through
the capacitors, so the trim leaves the vernier linearity alone.

## 1. Block diagram

```
 gray[7:0] d[12:0] we clk rst_n        trim[4:0]  iref        width[2:0]
     |        |     |   |    |             |        |              |
 +---v--------v-----v---v----v---+     +---v--------v---+          |
 | wtv_logic (SystemVerilog)     |     | wtv_bias       |--ios-----+----+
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
```

## 2. Results

Every figure below comes from one `.ci/run` of a clean clone at commit
f50a2fe (1,869 s on 8 cores and 12,056 CPU s, with `make crossings`
beside it on two), which ran `signoff run signoff/core.toml`, ending
SIGNOFF PASS, and `signoff run signoff/channel.toml`, ending SIGNOFF OPEN
with one failed row, the trimmed spread at code 31, which
`signoff/pending` lists. The text names any other run. The column "from"
says what was simulated. "Extracted core" means `wtv_bias` and
`wtv_vdelay` from Magic's extraction with parallel units merged into
devices of at most 16 units (`build/merged/`), with the one-shot, level
shifter and driver from their schematics (transistors with junction areas
and estimated wire loads) and the logic as RTL through d_cosim. "Model"
means the real-number model `model/wtv_channel_model.sv` on the parameters
that the model bench made at the same corner. The corners are tt (27 C,
1.2 V, 3.3 V), slow (ss, 85 C, 1.14 V, 3.0 V, wcs passives) and fast (ff,
0 C, 1.26 V, 3.6 V, bcs passives). Trim figures span 20 mismatch samples a
corner, and drift spans four runs a corner at 0 and 85 C with 1.14 and
1.26 V. A matching figure is a sample sigma (n - 1) with its 95 %
interval, over samples in which the kit draws a device's width and length
error once per instance: a merged device of up to 16 units, or an m copy,
carries one unit's error over all its units (section 4 of the datasheet). The
datasheet, `doc/datasheet.rst`, gives these and the timing, trim,
matching, model and layout in full, with its plots.

| figure (bench) | limit | tt | slow | fast | from | status |
|---|---|---|---|---|---|---|
| misfires (channel) | 0 | 0 | 0 | 0 | extracted core, parallel units merged | met |
| span error after trim, LSB (trim) | 0.5 | 0.20 | 0.19 | 0.22 | extracted core, parallel units merged | met |
| DNL with trim, LSB (trim) | 0.5, stretch 0.25 | 0.060 | 0.061 | 0.058 | extracted core, parallel units merged | met |
| monotonic (trim) | 1 | 1 | 1 | 1 | extracted core, parallel units merged | met |
| span drift, % (trim) | -10 to 10 | -4.8 to 4.6 | -5.1 to 4.6 | -5.1 to 4.8 | extracted core, parallel units merged | met |
| untrimmed span error at trim 16, LSB (trim) | 2.48 at tt, 3.72 at slow and fast | 0.65 | 2.23 | 2.33 | extracted core, parallel units merged | met |
| trim code (trim) | below 31 | 14 to 17 | 18 to 21 | 10 to 13 | extracted core, parallel units merged | met |
| core DNL at trim 16, LSB (vernier, `core.toml`) | 0.5 | 0.019 | 0.019 | 0.019 | extracted core, parallel units merged, no mismatch | met |
| core DRC errors, LVS (`core.toml`) | 0, match | 0, match | | | drawn core | met |
| antenna violations, both cells (`make antenna`) | 0, own check | 0 | | | drawn core | met |
| pins off the cell edge, both cells (`make pins`) | 0, own check | 0 | | | drawn core | met |
| fill tiles under the delay element's fill block (`make fill`) | 0, own check | 0 | | | drawn core | met |
| output rise 10-90 %, ns (edge) | 3 | 1.14 | 1.67 | 0.84 | schematic | met |
| output fall 90-10 %, ns (edge) | 3 | 0.89 | 1.19 | 0.73 | schematic | met |
| analog core idle current at code 31, uA (iq) | 150 | 47.7 | | | extracted core, parallel units merged | met |
| model against the whole channel, LSB (model) | 0.25 | 0.134 | 0.148 | 0.121 | model against the extracted core, parallel units merged | met |
| 256-channel focal law, misfiring channels (model) | 0, own row | 0 | 0 | 0 | model | met |
| firing memory at 100 ns, LSB (history) | 0.05, own row | 0.014 | 0.018 | 0.017 | extracted core, parallel units merged | met |
| output peak during power-up (supplies rising in 10 us or longer), V (powerup) | 0.3 | 0.0075 | 0.0081 | 0.0068 | extracted core, parallel units merged | met |
| first launch after power-up (supplies rising in 10 us or longer) fires (powerup) | 1 | 1 | 1 | 1 | extracted core, parallel units merged | met |
| power-on reset release, V (por, 20 samples at 0 and 85 C) | 1.04, own row | 0.684 to 0.799 | 0.779 to 0.887 | 0.595 to 0.720 | schematic | met |
| power-on reset reassert, V (por, 20 samples at 0 and 85 C) | above 0.4, own row | 0.612 to 0.735 | 0.705 to 0.824 | 0.529 to 0.655 | schematic | met |
| code-0 latency sigma, ps (latency, 20 samples, 95 % interval) | stretch 50 | 42.8 (32.5 to 62.4) | | | extracted core, parallel units merged | met (stretch) |
| firing time after trim, sigma at code 0, ps (trim, 20 samples) | 50, own row | 20.4 (15.5 to 29.8) | 20.2 (15.4 to 29.5) | 20.2 (15.4 to 29.5) | extracted core, parallel units merged | met |
| firing time after trim, sigma at code 16, ps (trim, 20 samples) | 50, own row | 37.0 (28.1 to 54.0) | 28.3 (21.5 to 41.3) | 40.5 (30.8 to 59.1) | extracted core, parallel units merged | met |
| firing time after trim, sigma at code 31, ps (trim, 20 samples) | 50, own row | 57.4 (43.7 to 83.8) | 41.5 (31.5 to 60.6) | 63.4 (48.2 to 92.6) | extracted core, parallel units merged | missed at tt and fast, listed in `signoff/pending` |
| logic testbench failures, reset unknown bits (rtl) | 0, 0 | 0, 0 | | | RTL inside the model | met |
| router markers (flow) | 0 | 0 | | | routed logic | met |
| worst setup and hold slack at slow and fast, 5 % derate, ns (flow) | 0, 0 | 5.001, 0.109 | | | routed logic | met |

The trimmed spread at code 31 is missed at tt and fast. The
specification's 5-bit trim over +-20 % steps the span by 0.36 to 0.55 LSB,
whose quantisation alone gives about 36 to 50 ps of sigma at code 31, so
only a finer trim brings that code under 50 ps at every corner. The
code-0 latency sigma over the latency bench's 20 samples is 42.8 ps, under
the 50 ps stretch, but its 95 % interval reaches 62.4 ps. The run before,
of commit cdb228c, drew every group of `wtv_bias` as one device and other
dies, and gave 57.3 ps there and 50.8 ps for the trimmed spread at code 16
at fast. With the drawn units of `wtv_bias` kept as units, the faithful
statistic, the code-0 latency sigma over 100 samples at tt was 38.5 ps
(95 % interval 33.8 to 44.7 ps, `make matching` on the netlists of commit
410c84f, the single-row core, datasheet section 4), against the 30 ps
aimed at. That budget was not run again on the redrawn core.

The same runs gave these datasheet figures, with no row of their own.

| figure | tt | slow | fast | from |
|---|---|---|---|---|
| T0, clock edge to output at code 0, ns (channel) | 6.79 | 7.90 | 6.33 | extracted core, parallel units merged |
| code-0 latency over 20 samples, ns (latency) | 6.73 to 6.90 | | | extracted core, parallel units merged |
| restoring edge at code 31, 10-90 %, ns (trim, sample 1) | 0.057 | 0.073 | 0.046 | extracted core, parallel units merged |
| launch high after the trip at code 31, trim 16, ns (trim, sample 1) | 16.2 | 16.2 | 16.2 | extracted core, parallel units merged |
| wrap step, code 31 of N to code 0 of N+1, LSB (trim) | 0.80 to 1.20 | 2.15 to 2.48 | -0.72 to -0.22 | extracted core, parallel units merged |
| core span at trim 16, ns (vernier) | 9.689 | 9.769 | 9.562 | extracted core, parallel units merged |
| Ron x Cu, lag of a plate behind the timing node at the trip, ps (vernier) | 39 | 76 | 21 | extracted core, parallel units merged |
| model clock to launch and dout to out, ns (model) | 0.187, 2.458 | 0.257, 3.541 | 0.138, 1.860 | kit cell netlist, schematic |
| delay-element span at trim 16, block run, ns (model) | 9.691 | 9.772 | 9.562 | extracted core, parallel units merged, no mismatch |
| wrap step of the model at the trim closest to 31 LSB, LSB (model) | 0.989 | 1.136 | 0.986 | model |
| one-shot width at width 0 and 7, ns (model) | 50.8, 393.4 | 54.0, 417.3 | 47.8, 371.1 | schematic |
| largest swing of the mirror gate during a firing, mV (history) | 2.88 | 2.85 | 3.35 | extracted core, parallel units merged |
| one-shot width at code 31 against code 0, % (history, 100 ns) | -0.10 | -0.15 | -0.07 | extracted core, parallel units merged |
| core area, um2 (`core.toml`) | `wtv_bias` 3519.5, `wtv_vdelay` 4374.4 | | | drawn core |

The wrap step is taken at each run's own temperature and supply with the trim
from 27 C and 1.2 V held, so it carries the drift of the span. At fast it is
negative: code 31 of a count fires up to 0.22 ns after code 0 of the next
count. This lies inside the drift limit and is a property of the channel,
not a missed row. The lag of a plate is taken at code 31 where the first
restoring stage trips (0.51, 0.49 and 0.54 V), and is the larger of bits 0
and 4. The layout, its switched capacitance a unit by bit and its
extraction are described in `doc/layout.rst`, and the crossings of the
specification's ranges in `doc/crossings.rst`, run on the circuits of
commit f50a2fe with every row met.

The open items are listed in `signoff/pending` and printed by CI. Run times
against the budgets are in `doc/benches.rst`.

## 3. Ports

The macro has the following ports.

| port | direction | supply | function |
|---|---|---|---|
| vdda | supply | 1.2 V | analog core, launch flop, level-shifter input |
| vddd | supply | 1.2 V | logic |
| vddh | supply | 3.3 V | level-shifter output side, driver |
| vss | supply | 0 V | common ground |
| iref | in | vdda | 10 uA reference current, sourced by the bench into the macro |
| clk | in | vddd | 100 MHz counter clock |
| rst_n | in | vddd | asynchronous reset of every flop, register to 0 |
| we | in | vddd | write enable, d loads on the rising clock edge |
| d[12:0] | in | vddd | [12:5] coarse count (binary), [4:0] vernier code |
| gray[7:0] | in | vddd | shared Gray-code count, valid 2 ns after the clock edge |
| trim[4:0] | in | vdda | span trim, static |
| width[2:0] | in | vdda | one-shot width W = 400 ns / (8 - width), static |
| out | out | vddh | pulse into the 2.5 pF pulser gate |

## 4. Use

Two commands do all the work on a fresh machine with the tools of section 5:

| command | what it does |
|---|---|
| `make run` | builds the logic for d_cosim and the drawn core, and fires the whole channel at tt at the loads (2, 0), (2, 31), (3, 0), (3, 10) and (4, 21), printing each firing time against the ideal scale |
| `make test` | what CI runs: builds everything from source (logic, core layout, its extraction with parallel units merged), runs the tcltest suite (`tests/all.tcl`), the antenna and density decks and the pin check on the core, makes the model's tt parameters and the routed logic beside `signoff run signoff/core.toml`, then runs `signoff run signoff/channel.toml`, whole |

`make run` also takes loads of the user's own, for example
`make run LOADS="3,10 7,31" TRIM=16 WIDTH=0`, with `CORNER` set to tt, slow
or fast. A load is count,code, with the count from 0 to 255 periods of 10 ns
and the code from 0 to 31 steps of 312.5 ps. A load, trim (0 to 31) or width
(0 to 7) out of range stops the run before anything is built. For each firing
the run prints the latency from the clock edge that samples the count to out
at half of vddh, the time on the count scale (latency + count x 10 ns), the
expected time T0 + count x 10 ns + code x 312.5 ps, the error in LSB and the
pulse width. T0 is the latency of the run's first load at code 0. Without
one, a reference load at code 0 and the first load's count is fired ahead
of the others. A load adds 100 ns of transient at width 0 (540 ns at width
7), and the five default loads take about 190 s of CPU. The stimulus, deck
and run folder are left in `build/run/`.

Other targets are `make params` (the model bench's block runs at tt,
whose parameter include it copies to `model/wtv_params_tt.svh`), `make
flow` (the logic through the kit's stock OpenROAD flow, under
`build/flow/`), `make plots` (the datasheet's plots from a finished channel
sign-off run), `make layout` (the core's GDS under `build/layout/`), `make
extracted` (Magic's extraction through `signoff extract`, then
`tcl/merge.tcl`, under `build/merged/`), `make plot` (redraws
`doc/core_layout.png`), `make crossings` (the shortest benches at the
crossings of the specification's ranges, outside CI, `doc/crossings.rst`),
`make matching` (the mismatch budget of the latency by block, with
`wtv_bias` merged and unmerged, every block at 100 samples with it
unmerged, the delay element alone at code 31 at slow, and the untrimmed
span at each corner, every sigma with its 95 % interval, outside CI,
`build/matching/table.txt`),
`make history` (the firing memory at 100 ns and 1 us at every corner,
outside CI), and `make antenna` and `make density` (the kit's antenna and
density decks on the drawn core, which `make test` runs; antenna fails on
a violation or an unread report, density only reports), and `make pins`
(the bounding box and port shapes of each core cell, read from its GDS by
Magic into `build/pins/`, which `make test` runs and which fails on a port
that reaches no edge of its cell or on a file that is missing or cannot be
read).
`.ci/run` installs the Debian packages it needs, calls `make test`, and
then draws the plots of its own run into `build/plots/`.

## 5. Required tools

The project needs `signoff`, the sign-off command installed on the machine
(`signoff help`). Its last line is the verdict, and only `SIGNOFF PASS` is
signed off. `SIGNOFF OPEN` means that everything that failed is on the list of
open items, `signoff/pending`, which CI prints. The other tools are ngspice 45
with XSPICE d_cosim and the Icarus shim (`ivlng`), Icarus Verilog 13, Magic
8.3 with the kit's device generators, Netgen and KLayout (which signoff runs
for LVS and DRC), Tcl 8.6 with tcltest, GNU make, and the IHP SG13G2 kit under
`$PDK_ROOT`, Yosys and OpenROAD with OpenROAD-flow-scripts in `$FLOW_HOME`
(the flow bench), and gnuplot (`make plots`, installed by `.ci/run`).
`make plot` also needs KLayout's Python module (`$PYTHON_EXE`), and
`make crossings` GNU time (`/usr/bin/time`).

## 6. Layout of the sources

The sources are arranged as follows.

| folder | contents |
|---|---|
| `analog/` | one block a file (`wtv_bias`, `wtv_vdelay`, `wtv_oneshot`, `wtv_lshv`, `wtv_driver`) and the top `wtv_channel.sp` |
| `layout/` | Magic Tcl scripts of the drawn core (`wtv_bias.tcl`, `wtv_vdelay.tcl`) and the picture generator `plot.py` |
| `rtl/` | `wtv_logic.sv` |
| `model/` | real-number model `wtv_channel_model.sv` and its tt parameters `wtv_params_tt.svh` (generated by `make params`) |
| `flow/` | stock OpenROAD flow settings, constraints and run script for `wtv_logic` |
| `bench/` | ngspice decks (among them the firing-memory deck `history.sp`), the d_cosim image sources, the trim, model and logic command benches, the model and array testbenches, the user run (`run.tcl`), the crossings and mismatch-budget configurations |
| `tcl/` | raw-file reader, crossings, linearity, trim search, misfire checks, firing times, netlist merge, wire capacitance, flow reports, plot data, antenna and density reports, port positions, mismatch budget |
| `tests/` | tcltest files, `cases/` (own inputs), `faults/` (planted-bug patches) |
| `signoff/` | `channel.toml` and `core.toml`, the locked `channel.limits.toml` and `core.limits.toml`, `pending` |
| `doc/` | datasheet and its plots (generator `doc/plots.tcl`), design review, design failures, bench notes and run times, core layout, crossings |

## 7. Design choices

The as-built choices that a reader of the block list would not guess are
given below with their reasons. Figures said to be on the extracted core
come from the `.ci/run` of section 2 (the vernier and trim benches) and
from `tcl/capacitance.tcl` on Magic's extraction (`doc/layout.rst`); the
reset's range comes from the same run and from `make crossings`. The other
figures come from block-level ngspice runs of the schematics made while the
blocks were sized (tt, slow and fast, no mismatch unless stated), not from a
committed bench.

| block | choice | reason |
|---|---|---|
| `wtv_bias` | istv = 10 uA (56 + trim) / 30, 24 uA at trim 16 | the drawn switched unit carries about 2.5 fF of wire against the 1 fF first allowed for it; 24 uA carries it over the timing node's swing in one step, and the trim keeps its reach of -22 % to +21 % |
| `wtv_bias` | the one-shot leg is six mirror units (2.0 uA) | every mirror device is then one drawn unit in one common-centroid array |
| `wtv_bias` | the cascode gates sit one 15 kOhm rppd drop (about 0.15 V) above the mirror gate, in the iref path | the high-swing cascode then needs no bias branch of its own and two devices fewer; istv holds within 1 % down to 0.25 V on the steering node |
| `wtv_vdelay` | the switched node is on the MIM bottom plates (Metal5 islands), every top plate on vss, each unit drawn alone with its switch and keeper under its own island and vss between units, in two mirrored rows of 16 as a common centroid | with the other bits on, every unit carries 2.069 to 2.076 fF of wire and the four row-end units 0.03 fF more (`doc/layout.rst`); no switched wire runs on TopMetal1 |
| `wtv_vdelay` | MIM unit 2.19 um square | with its switch, keeper and wire the unit gives a span of 9.689 ns at trim 16 at tt on the extracted core (`vernier` bench), so the trim sits mid-range; with 2.06 um it gave 8.80 ns, and the trim's lower current stretched every delay and widened the trimmed spread |
| `wtv_vdelay` | NMOS-heavy bank switch (1.3 um against 0.3 um) | Ron x Cu, taken as the lag of a plate behind the timing node where the first restoring stage trips, is 76 ps at slow (0.49 V) on the extracted core; above the trip the lag no longer moves the edge |
| `wtv_vdelay` | five restoring stages, the first tripping near 0.45 vdda | three stages gave a 0.17 ns edge at code 31 at slow; five give 0.07 ns, so the one-shot delay does not move with the code |
| `wtv_vdelay` | the first restoring stage is 0.7/0.5 um NMOS and 1.8/0.5 um PMOS | its trip sets part of the code-0 spread: about 3.5 mV of trip sigma for about 12 fF on the timing node, against about 9 mV for the first cut's 0.6/0.13 and 0.3/0.13 um, with the trip kept at 0.54 V at tt |
| `wtv_vdelay` | the steering device and its dummy are 2.0/0.4 um | a Vth offset between them moves the common source at the hand-over, and that charge comes off the timing node; at 1.2/0.13 um they held 30 ps of the code-0 spread with the NAND and precharge (`make matching` split, failure note 31) |
| `wtv_vdelay` | the starving current goes back to the dummy branch once the second restoring stage has switched (the dummy gated by the NAND of launch and y2), and the steering branch lets go two stages later (xmstop under the steering device, gated by y4), so the hand-back makes before it breaks; a pull-down gated by y3 and launch takes the timing node to ground | with the current left on the node until launch fell, the node and the mirror's output sat at ground for up to 27 ns and kicked the mirror gate, so a firing moved the next one by up to 0.62 LSB and the one-shot width moved 6 % with the code (failure note 28); the pull-down closes a loop of positive feedback, so the node never rests near the trip; with xmstop on y2 it let go before the dummy took the current, so its offset set the end of the edge and istv dipped to 0.27 V (failure note 32) |
| `wtv_vdelay` | a PMOS keeper a bit holds a disengaged plate at vdda | a floating plate failed the operating point at ss and 0 C, and a held plate joins the node with no charge step |
| `wtv_oneshot` | Ct 0.62 pF (20.3 um square) | the trip sits slightly above 0.6 V |
| `wtv_oneshot` | the power-on reset releases once vdda exceeds the gate voltages of a PMOS diode and an NMOS detector, both in moderate inversion on an rhigh load, with 60 to 100 mV of hysteresis | the release then moves mainly with process, 0.59 to 0.92 V over the corners, temperatures and crossings, below the 1.04 V bound and far above the 0.17 V at which the latch and the vddh clamp hold their state; the reset draws 1.5 to 1.8 uA |
| `wtv_oneshot` | the charging current is steered to ground between pulses | the mirror gate never moves, so the first pulse after a long idle is as wide as the next |
| `wtv_oneshot` | the discharge, dump and steering gates of Ct take the latch's qb through two inverters | gated by qb itself, the half-on discharge switch held Ct at the trip at 2 uA (width 6) at ff and 0 C, and the pulse never ended (model bench before commit 7d03e41) |
| model | the starving current of the trim law is the bias current plus a part that no trim sets (0.57 uA at tt), from the delay element's span at trims 16 and 31 | with the bias current alone the law missed the whole channel by 0.26 LSB at trim 0, code 31, at slow (model bench before commit 7d03e41); the timing node's discharge gains less from the trim than the mirror's current does |
| `wtv_logic` | a match fires only in the first clock period of a new count | a stopped counter that already shows the loaded count would otherwise fire at load time |
| `wtv_logic` | the code hold register loads the write data on the write edge while fire and launch are low | a write one period before its match would otherwise fire with the previous code |

The shared counter must be stopped at 255 between passes, so that starting it
enters count 0. A stopped counter never fires a channel.
