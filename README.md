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
 | cap_cmim bank (1..16 units), restoring stages    |   | Ct, (8-w) x 1 uA  |
 +--------------------------------------------------+   +---------+---------+
                                          +---------------+  +----v-------+
                            out  <--------| wtv_driver    |<-| wtv_lshv   |
                        (2.5 pF, 3.3 V)   | tapered HV    |  | HV, clamp  |
                                          +---------------+  +------------+
```

## 2. Results

Every figure below comes from one run of `signoff run signoff/channel.toml`
(the `.ci/run` of a clean clone at the commit that fed the trim bench's static
pins through a source resistance) on the schematic netlists (transistors with junction areas and estimated wire
loads), with the logic as RTL through d_cosim. No layout is drawn yet, so no
figure is from an extracted layout, and the model does not exist yet. The
corners are tt (27 C, 1.2 V, 3.3 V), slow (ss, 85 C, 1.14 V, 3.0 V, wcs
passives) and fast (ff, 0 C, 1.26 V, 3.6 V, bcs passives). Trim figures
span 20 mismatch samples a corner; drift spans four runs a corner at 0 and
85 C with 1.14 and 1.26 V.

| figure (bench) | limit | tt | slow | fast | status |
|---|---|---|---|---|---|
| misfires (channel) | 0 | 0 | 0 | 0 | met |
| span error after trim, LSB (trim) | 0.5 | 0.27 | 0.19 | 0.20 | met on the schematic |
| DNL with trim, LSB (trim) | 0.5, stretch 0.25 | 0.17 | 0.17 | 0.17 | met on the schematic |
| monotonic (trim) | 1 | 1 | 1 | 1 | met on the schematic |
| span drift, % (trim) | -10 to 10 | -5.8 to 7.0 | -4.4 to 6.1 | -6.2 to 7.1 | met on the schematic |
| untrimmed span error at trim 16, LSB (trim) | 2.48 at tt, 3.72 at slow and fast | 1.33 | 3.46 | 3.03 | met |
| trim code (trim) | below 31 | 13 to 19 | 17 to 25 | 9 to 15 | met |
| output rise 10-90 %, ns (edge) | 3 | 1.14 | 1.67 | 0.84 | met |
| output fall 90-10 %, ns (edge) | 3 | 0.89 | 1.19 | 0.73 | met |
| analog core idle current at code 31, uA (iq) | 150 | 44.3 | | | met |
| output peak during power-up, V (powerup) | 0.3 | 0.0075 | 0.0081 | 0.0068 | met |
| first launch after power-up fires (powerup) | 1 | 1 | 1 | 1 | met |
| code-0 latency sigma, ps (latency, 20 samples) | stretch 50 | 47.6 | | | met (stretch) |
| logic testbench failures, reset unknown bits (rtl) | 0, 0 | 0, 0 | | | met |
| model against transistors, LSB (model) | 0.25 | | | | not built, pending |
| stock flow violations and slack (flow) | 0, 0 ns | | | | not built, pending |

The same run gave these datasheet figures, with no row of their own.

| figure | tt | slow | fast |
|---|---|---|---|
| T0, clock edge to output at code 0, ns (channel) | 5.10 | 6.38 | 4.47 |
| code-0 latency over 20 samples, ns (latency) | 5.02 to 5.20 | | |
| delay element and chain at code 0, launch to output, ns (trim) | 4.73 to 4.86 | 5.78 to 5.91 | 4.30 to 4.41 |
| restoring edge at code 31, 10-90 %, ns (trim) | 0.051 | 0.064 | 0.041 |
| launch high after the trip at code 31, trim 16, ns (trim) | 17.4 | 17.0 | 17.5 |
| wrap step, code 31 of N to code 0 of N+1, LSB (trim) | 0.73 to 1.19 | 2.04 to 2.44 | -0.73 to -0.32 |

The wrap step is taken at each run's own temperature and supply with the trim
from 27 C and 1.2 V held, so it carries the drift of the span.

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
| `make run` | builds the logic for d_cosim and fires the whole channel at tt, printing the firing time of each load on the count scale and the misfire count |
| `make test` | what CI runs: builds everything from source, runs the tcltest suite (`tests/all.tcl`) and `signoff run signoff/channel.toml` whole |

`.ci/run` installs the Debian packages it needs and calls `make test`.

## 5. Required tools

The project needs `signoff`, the sign-off command installed on the machine
(`signoff help`). Its last line is the verdict, and only `SIGNOFF PASS` is
signed off. `SIGNOFF OPEN` means that everything that failed is on the list of
open items, `signoff/pending`, which CI prints. The other tools are ngspice 45
with XSPICE d_cosim and the Icarus shim (`ivlng`), Icarus Verilog 13, Tcl 8.6
with tcltest, GNU make, and the IHP SG13G2 kit under `$PDK_ROOT`.

## 6. Layout of the sources

The sources are arranged as follows.

| folder | contents |
|---|---|
| `analog/` | one block a file (`wtv_bias`, `wtv_vdelay`, `wtv_oneshot`, `wtv_lshv`, `wtv_driver`) and the top `wtv_channel.sp` |
| `rtl/` | `wtv_logic.sv` |
| `bench/` | ngspice decks, the d_cosim image sources, the trim and logic command benches |
| `tcl/` | raw-file reader, crossings, linearity, trim search, misfire checks |
| `tests/` | tcltest files, `cases/` (own inputs), `faults/` (planted-bug patches) |
| `signoff/` | `channel.toml`, the locked `channel.limits.toml`, `pending` |
| `doc/` | design review, design failures, bench notes and run times |

## 7. Departures from the plan

The blocks follow the plan of the architecture, with these departures. The
figures in this table come from block-level ngspice runs of the schematics made
while the blocks were sized (tt, slow and fast, no mismatch unless stated),
not from a committed bench.

| block | plan | as built | reason |
|---|---|---|---|
| `wtv_bias` | cascode bias from a separate leg of about 5 uA | cascode gates one 15 kOhm rppd drop (about 0.15 V) above the mirror gate, in the iref path | no extra current and two devices fewer; istv holds within 1 % down to 0.25 V |
| `wtv_vdelay` | switched unit 10.4 fF (MIM about 2.2 um square) | MIM 2.06 um square, switched unit 9.8 fF | the timing node falls about 0.64 V to the trip of the first restoring stage, not 0.6 V |
| `wtv_vdelay` | Ron x Cu at most 100 ps at slow mid-rail | 81 ps at the slow trip voltage (0.52 V), 157 ps at vdda/2 | meeting it at vdda/2 takes about 2.5 um switches and pushes the fixed load past 8 units; listed in `signoff/pending` |
| `wtv_vdelay` | extra restoring stages | five stages, the first tripping near 0.45 vdda | three stages stayed at 0.17 ns at slow, gain-limited |
| `wtv_vdelay` | disengaged top plates left floating | PMOS keeper a bit holds them at vdda | the operating point failed at ss and 0 C, and a bit now joins the node with no charge step |
| `wtv_oneshot` | Ct 0.67 pF | 0.62 pF (20.3 um square) | the trip sits slightly above 0.6 V |
| `wtv_oneshot` | one-shot reference 2 uA of idle current | 12.4 uA at width 0 (2 uA reference, 8 uA steered to ground between pulses, 2.4 uA power-on reset) | steering the charging current keeps the mirror gate still; the whole core stays far under 150 uA |
| `wtv_logic` | a match fires whenever armed and equal | a match fires only in the first clock period of a new count | a stopped counter that already shows the loaded count would fire at load time (design review case 11) |
| `wtv_logic` | code hold follows the register while fire and launch are low | it loads the write data directly on the write edge in that state | a write one period before its match fired with the previous code (design review case 12) |

The shared counter must be stopped at 255 between passes, so that starting it
enters count 0. A stopped counter never fires a channel.
