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

RESULTS_TABLE

## 3. Use

Two commands do all the work on a fresh machine with the tools of section 4:

| command | what it does |
|---|---|
| `make run` | builds the logic for d_cosim and fires the whole channel at tt, printing the firing time of each load on the count scale and the misfire count |
| `make test` | what CI runs: builds everything from source, runs the tcltest suite (`tests/all.tcl`) and `signoff run signoff/channel.toml` whole |

`.ci/run` installs the Debian packages it needs and calls `make test`.

## 4. Required tools

The project needs `signoff`, the sign-off command installed on the machine
(`signoff help`). Its last line is the verdict, and only `SIGNOFF PASS` is
signed off. `SIGNOFF OPEN` means that everything that failed is on the list of
open items, `signoff/pending`, which CI prints. The other tools are ngspice 45
with XSPICE d_cosim and the Icarus shim (`ivlng`), Icarus Verilog 13, Tcl 8.6
with tcltest, GNU make, and the IHP SG13G2 kit under `$PDK_ROOT`.

## 5. Layout of the sources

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
