.. ---------------------------------------------------------------------------
.. benches.rst   testbenches, time steps and run times
.. ---------------------------------------------------------------------------

=====================================
wimtransmitvernier testbenches
=====================================

1. Benches
==========

Every bench runs on the transistors of the five leaf blocks. The drawn core
(``wtv_bias`` and ``wtv_vdelay``) is simulated from its extraction with
parallel units merged (``build/merged/``, written by ``make extracted``),
the other three blocks from their schematics, with junction areas and the
estimated wire loads stated in the sources.
Signals enter through a source impedance with real edges, and each block
drives its next stage. Static code and trim pins are fed through 2 kOhm and
1 kOhm, the output resistance of the logic and of the trim register. In the
trim bench this moved the span by about 3 ps and the DNL by 0.013 LSB
against ideal sources (tt, seed 1), through the gate coupling of the bank
switches, and the worst DNL of the 60 samples rose from 0.145 to 0.173 LSB
(slow, sample 20). The integration method is gear at reltol 1e-4 for
every bench (``[spice]`` of ``signoff/channel.toml``).

The benches and their circuits are listed below.

.. list-table::
   :header-rows: 1
   :widths: 10 40 50

   * - Bench
     - Circuit
     - Stimulus and figures
   * - channel
     - ``wtv_channel`` (launch flop, five blocks) into 2.5 pF, ``wtv_logic``
       as RTL through d_cosim
     - Loads (2, 0), (2, 31), (3, 0), (3, 10), (4, 21) at trim 16 and
       width 0, the counter started two counts before each target. The Tcl
       post-processing (``bench/channel.tcl``, ``tcl/misfire.tcl``) prints
       ``misfires``.
   * - latency
     - as channel
     - One load (2, 0). Prints ``t0_ns``, clock edge to output at half of
       vddh. ``bench/latency31.sp`` (``make matching`` alone) fires the
       channel's first two loads, (2, 0) and (2, 31), and prints both
       latencies of the same sample.
   * - trim
     - ``wtv_bias``, ``wtv_vdelay``, ``wtv_oneshot``, ``wtv_lshv``,
       ``wtv_driver`` into 2.5 pF, launch through 2 kOhm
     - Tcl command (``bench/trim.tcl``): trim at 27 C, 1.2 V and 3.3 V, then
       32 codes with the trim held at the run's own temperature and
       supplies on a mismatch sample, or codes 0 and 31 alone on the
       nominal die of a drift run (``--sweep always`` keeps the 32 codes,
       as the crossings do). Prints the span errors, trim code, DNL,
       drift and wrap, and the firing times after trim at codes 0, 16 and
       31 (``t0_ns``, ``t16_ns``, ``t31_ns``). The bench's own checks run
       on sample 1 of each corner and on a sweep of the nominal die
       (``--checks always`` runs them on every sweep), and only that run
       prints the dout edges at codes 0 and 31 and the launch margin
       (``edge0_ns``, ``edge31_ns``, ``launch_margin_ns``).
   * - history
     - as trim, launch through 2 kOhm, code bits switched together
       through 2 kOhm
     - Five firings at codes 0, 0, 31, 31 and 0 at the row's spacing
       (100 ns or 1 us), and code 31 from the operating point. Prints
       ``history_lsb``, the largest change of a firing time against the
       same code from the operating point, the four shifts, the mirror
       gate at each launch against its operating point (``vbn_kick_mv``),
       the largest swing of the mirror gate from its operating point over
       the five firings (``vbn_swing_mv``) and the one-shot width at code
       31 against code 0 (``width_code_pct``). Its log gives the lowest
       istv and mirror output over the firings.
   * - edge
     - ``wtv_lshv`` and ``wtv_driver`` into 2.5 pF
     - Prints ``rise_ns`` and ``fall_ns`` (10 to 90 % of vddh).
   * - iq
     - ``wtv_channel`` idle at code 31, clock running
     - Average of the vdda and reference supplies from 300 to 400 ns of a
       transient. Prints ``core_ua``.
   * - powerup
     - two copies of the analog chain, one a supply order
     - Supplies ramped over 1 us, the one-shot latch forced set by ``.ic``,
       then one launch. Prints ``out_max_v`` and ``fired``.
   * - por
     - ``wtv_oneshot`` loaded by ``wtv_lshv`` and ``wtv_driver``, ios from a
       mirror of the bias unit
     - vdda ramped up over 100 us, held 10 us and ramped down over 100 us.
       Prints ``release_v`` and ``reassert_v`` (porb at half of vdda).
   * - vernier
     - ``wtv_bias`` and ``wtv_vdelay`` alone, ``wtv_oneshot`` as the load of
       dout (``signoff/core.toml``)
     - 32 transients at trim 16 in one control loop, launch through
       2 kOhm. Prints ``dnl_lsb``, ``t0_ns``, ``span_ns``, ``monotonic``
       and, at code 31, the lag of the bit-0 and bit-4 plates behind the
       timing node where the first restoring stage trips (``lag_bit0_ps``,
       ``lag_bit4_ps``, ``trip_v``), which is Ron x Cu.
   * - model
     - block runs: launch flop, ``wtv_bias`` and ``wtv_vdelay`` with
       ``wtv_oneshot`` as the load of dout; ``wtv_oneshot``, ``wtv_lshv``
       and ``wtv_driver`` into 2.5 pF with the bias and an idle delay
       element; then ``wtv_channel`` whole, fire held high, one clock edge
       a run; the model in Icarus
     - Tcl command (``bench/model.tcl``). Block runs at 32 codes at trim 16
       and codes 0 and 31 at trim 31, bias current at 32 trims (operating
       points), 8 widths; writes the parameter include in its run folder;
       whole channel at 32 codes at trim 16 and codes 0 and 31 at trims 0
       and 31 against the model on the same cases. Then the delay law over
       256 counts and 32 codes and the 256-channel array
       (``bench/wtv_array_tb.sv``) on the parameters just made. Prints
       ``err_max_lsb`` with its code and trim, ``array_failures`` and
       ``array_cpu_s``, the parameters, and the CPU time of the block runs,
       the whole channel and Icarus (``block_cpu_s``, ``channel_cpu_s``,
       ``icarus_cpu_s``). Three whole-channel cases come first (code 31 at
       trim 16, code 1 at trim 16, code 31 at trim 31) on the block runs
       they need. If their worst error already lies past the model row's
       limit, read from ``signoff/channel.limits.toml``, the bench logs
       that it stopped, prints that worst and ends there, since the worst
       over every case can only be larger. A design that agrees runs every
       case.
   * - rtl
     - ``wtv_logic`` inside the channel model, in Icarus
     - Self-checking testbench ``bench/wtv_logic_tb.sv`` on the committed
       tt parameters: firing times and widths within 1 ps of the model's
       equations, the logic's own cases and the reset test. Prints
       ``failures`` and ``reset_x``.
   * - flow
     - ``wtv_logic`` through the kit's stock OpenROAD flow
     - Tcl command (``flow/run.tcl``). Routed design timed at slow and
       fast, each in its own session on the final database and parasitics
       with a 5 % derate. Prints ``violations``, ``setup_slack_ns`` and
       ``hold_slack_ns``.

2. Time step
============

Each transient sets its maximum step. The table gives the step used and how
far the figures moved when it was halved, at tt unless stated, on the
schematics. The channel, latency and iq figures come from ``signoff sim
signoff/channel.toml BENCH --corner tt`` on the committed deck and on a copy
with the step changed; the trim figures from ``bench/trim.tcl --max-step 10``
and ``--sweep-step 15`` against the default on the same header and netlist;
the edge and power-up figures from ``signoff sim`` of the same decks with
the step changed, during their design.

.. list-table::
   :header-rows: 1
   :widths: 14 14 72

   * - Bench
     - Maximum step
     - Figures with the step halved
   * - channel
     - 20 ps
     - Firing positions of the five loads moved 0.7 ps at most (20 to 10 ps);
       from 40 to 20 ps they moved 0.5 ps at most.
   * - latency
     - 50 ps
     - ``t0_ns`` 5.0978 against 5.0975 ns (50 to 25 ps).
   * - trim
     - 20 ps, 30 ps for the sweep of 32 codes to dout, 10 ps for the dout
       edge runs
     - Every figure moved under 1 ps from 20 to 10 ps (largest
       ``launch_margin_ns``, 0.95 ps, and ``t0_ns``, 0.85 ps), seed 1.
       On the extracted core with the sweep at 30 against 15 ps, at tt and
       slow with samples 1 and 2, ``dnl_lsb`` moved 0.05 to 0.82 ps, one
       step of the DNL 1.0 ps at most, ``t16_ns`` 0.44 ps at most and
       every firing time 0.7 ps at most, and ``monotonic`` and the trim
       code stayed. At 20 against 10 ps (tt, sample 1) one step moved
       0.3 ps and ``dnl_lsb`` not at all. At 40 against 20 ps one step
       moved 1.5 ps and ``t16_ns`` 1.0 ps, so 40 ps is not used.
   * - history
     - 62.5 ps
     - ``history_lsb`` 0.0056 at 62.5 ps against 0.0095 LSB at 31.25 ps
       (1.2 ps), at tt at 100 ns on the extracted core. The firing times
       themselves moved by up to 5 ps between steps of 250, 125, 62.5 and
       31.25 ps, with no trend, so the bench holds only differences of
       firings within one run. A step of 62.5 ps is kept because the 1 us
       run at 31.25 ps would take about 450 s; the 1.2 ps change is a
       tenth of the row's 15.6 ps.
   * - edge
     - 10 ps
     - At slow, ``rise_ns`` 1.66750 against 1.66743 ns and ``fall_ns``
       1.18889 against 1.18884 ns (10 to 5 ps).
   * - iq
     - 50 ps
     - ``core_ua`` 44.266 against 44.267 uA (50 to 25 ps).
   * - powerup
     - 2 ns in the ramps
     - ``out_max_v`` 7.49 against 7.53 mV and ``fired`` 1 in both
       (2 to 1 ns). The crossings run ramps over 100 us with a 200 ns step.
   * - por
     - 100 ns
     - ``release_v`` and ``reassert_v`` moved 0.08 mV at most (100 to
       50 ns).
   * - model
     - 20 ps, 100 ps for the one-shot at widths 1 to 7
     - ``err_max_lsb`` 0.09500 at 10 ps against 0.09248 at 20 ps (0.8 ps),
       at tt on the extracted core (``bench/model.tcl --max-step 10`` on the
       header and netlist of a ``signoff sim`` run). The block delays and
       the whole channel's latencies moved together, by up to 4 ps; at
       40 ps the latencies moved 15 ps, which is why 20 ps is kept.
   * - vernier
     - 20 ps
     - On the schematic at tt, before the core was drawn, ``dnl_lsb``
       0.03244 at 10 ps against 0.03258 at 20 ps (0.05 ps of a step) and
       ``span_ns`` 9.6353 against 9.6350 ns; ``t0_ns`` moved 1.5 ps, which
       no row uses.

The trim bench runs codes 0 and 31 to out at 20 ps and draws the chain
line from their out delays less their dout delays in the sweep at 30 ps.
The line then carries the shift that the step gives the dout delay of
every code (up to 1.2 ps at 30 against 20 ps), so each firing time is a
dout delay at 30 ps plus a term linear in the code, and the DNL takes every
code from the same step.

On sample 1 of each corner the trim bench repeats its shortest transient to
out in a fresh ngspice process and stops with an error if the delay
differs by more than 1 fs, so every simulation of a run sees the same
mismatch draw. Its decks differ only in their .temp and .param lines and
take the seed from the header, as on every other sample. A trim run at tt
with seed 1 repeated on a frozen copy of its header and netlist gave all
eleven figures identical.

Trapezoidal integration at the default reltol of 1e-3 put the code-0 latency
280 ps early (4.82 against 5.10 ns), with every other setting agreeing within
1 ps. The benches therefore run gear at 1e-4.

3. Run time
===========

The time of one run of each bench is given below against its budget, from
the clean-clone run of commit f50a2fe on the redrawn core of 32 units:
each run's wall time in its run folder, which for a single-threaded
ngspice run with eight jobs on eight cores stands for its CPU time within
about 10 %. Every bench that uses the core ran on the extracted core with
parallel units merged into devices of at most 16. The redrawn core
simulates about 1.7 times as slowly as the single-row core, whose figures
(commit 410c84f) are given beside.

.. list-table::
   :header-rows: 1
   :widths: 12 22 12 22 32

   * - Bench
     - Time a run (s)
     - Budget (s)
     - Runs in one CI run
     - Single-row core (s)
   * - channel
     - 315
     - 120
     - 3
     - 189 at tt
   * - latency
     - 52
     - 15
     - 20 samples at tt
     - 32 to 38
   * - trim
     - 148 to 257 a sample, 183 to 291 on sample 1 with the bench's checks,
       44 to 74 a drift run; 7,294 in all
     - 160
     - 60 samples and 12 drift runs
     - 45 to 68 a sample, 3,915 in all
   * - history
     - 43
     - 60
     - 3 (100 ns); 1 us in ``make history``
     - 41 to 47
   * - edge
     - 2
     - 60
     - 3
     - 4.3 to 5.2
   * - iq
     - 71
     - 60
     - 1
     - 48 to 54
   * - powerup
     - 45 (1 us ramp)
     - 60
     - 3
     - 22.7 to 26.8 (100 us ramp)
   * - por
     - 6.2
     - none
     - 120 (20 samples, 0 and 85 C, three corners)
     - 5.2
   * - vernier
     - 144
     - part of the core's 300
     - 3, in ``signoff/core.toml``, and 3 more for a planted fault
     - 90
   * - model
     - 409 (ngspice: 275 to 281 block runs, 245 to 246 whole channel, the
       bench's own ``spice_cpu_s``), 5.8 to 6.5 (Icarus)
     - 480
     - 3, and 3 more for a planted fault; the block runs at tt once more
       before the sign-off run (``make params``)
     - 318 to 322
   * - rtl
     - 0.1
     -
     - 1, and 1 more for a planted fault
     - 2
   * - flow
     - 3.5 (bench)
     - 600 of wall time
     - ``make flow`` once beside the core's run, then the bench once
     - 4 (bench)

The channel, latency, trim, iq and vernier benches exceed the budgets set
for them on the first cut, and CI as a whole stays inside its own (see
below).

Before the rest was built on it, one trim run was timed on the first drawn
core (the first delay element floor plan, with parallel units merged):
``signoff sim signoff/channel.toml trim --corner tt --samples 0`` gave four
drift runs of 134 to 145 s of ngspice CPU each, beside three helpers'
simulations, against 154 to 167 s for the first cut's schematic. The merge
keeps the device count near the schematic's (16 MOS in ``wtv_bias`` and 40
in ``wtv_vdelay`` against 388 and 118 drawn), so the 99 MIM units and the
wire capacitors cost little.

The trim bench runs the 32 codes only on a mismatch sample, so a drift run
measures only its span at its own conditions. Runs to out take the whole
deck, and runs to dout a deck without the level shifter and driver (the
one-shot stays as the load of dout), which gives the whole deck's dout
within 3 fs at the same step. Every transient pauses just past its edge,
and the operating point skips the first Newton attempt, which never
converged here.

The search of the trim runs on the dout span, in the dout deck at 20 ps.
It starts from the code that the bias law predicts from the span at trim
16 (istv goes as 56 + trim units) and walks to the last code whose span
is still above the target, which is the code that a binary search finds
(``tests/trim.test`` holds the two to the same answer from every start).
That takes two dout spans a die where a binary search took four. The
firing span is the dout span plus the chain delay of code 31 less that of
code 0, which the whole deck gives at trim 16 and at the chosen trim. On
the drawn core of 32 units it lay between -0.57 and +0.89 ps in the
clean-clone run of commit f50a2fe, and in that of commit cdb228c, whose
dies were drawn otherwise, it was -1.268 ps at trim 12 on fast sample 8.
A die on which either exceeds 1 ps is searched again on its firing span
from the whole deck, as that die was, so no trim is chosen over one whose
firing span lies closer to the target by more than about 1 ps. The spans before and after trim
are measured launch to out in the whole deck. In the sweep, codes 0 and 31
run to out and all 32 codes run to dout at 30 ps, and every code fires
after its dout delay plus the chain delay on the line through codes 0 and
31. ``t16_ns`` is taken from that line as well. It then needs no run to out
on each sample and stays the value that enters the DNL. The chain delay of
code 16 lay within 0.44 ps of the line in every run here that took it to
out (0.17 ps in the CI run below), and ``t16_ns`` serves a spread over 20
samples that is held to 50 ps.

The bench's own checks run once a corner, on sample 1: code 16 to out,
whose chain delay must lie within 2 ps of the line (0.07 and 0.20 ps off in
the runs below), code 0 in each dout deck at 20 ps, which must agree with
the whole deck within 0.1 ps, the dout edges and the launch margin at 10 ps,
and the repeat in a fresh process. They check the bench, not the die, and
a check that fails stops the run.

The bench and its form at commit e3bb165 ran side by side on the headers
and netlists of ``signoff sim`` runs at tt and slow (samples 1 and 2 and
the drift run at 0 C and 1.14 V), three at a time on a machine shared with
other work. A sample fell from 93.0 to 62.4 s of ngspice CPU at tt and from
72.5 to 51.0 s at slow, sample 1 with its checks from 82.7 to 80.8 s and
from 72.0 to 62.3 s, and a drift run from 32.3 to 27.2 s and from 30.9 to
23.9 s. The time points, which do not depend on the load, fell from 24,844
to 17,087 a sample at tt and from 24,183 to 16,855 at slow. At the CPU a
point of an unloaded run (2.7 ms in the dout deck and 3.6 ms in the whole
deck, tt sample 1 of the older form at 79.4 s) that is about 50 s a sample
and 25 s a drift run. The trim code, span errors, drift, wrap, ``t0_ns``
and ``t31_ns`` were identical, ``t16_ns`` moved 0.06 to 0.58 ps and
``dnl_lsb`` 0.0006 to 0.0023 LSB (0.19 to 0.72 ps).

When the inner codes first ended at dout, a sample run at tt fell from
143.6 to 84.3 s of ngspice CPU on the extracted core, a sample run at slow
from 137.4 to 67.3 s and a drift run at tt from 118.2 to 40.0 s on the
schematic, with no figure moving by more than 0.0006 LSB. A 40 ps step for
every run was tried then and dropped: it moved ``t0_ns`` by 3 ps.

The whole ``.ci/run`` of a clean clone with an empty home folder and a copy
of the shared folder beside it was run on the redrawn core as follows
(GNU time, user and system, eight cores).

.. list-table::
   :header-rows: 1
   :widths: 14 14 14 58

   * - Commit
     - Wall (s)
     - CPU (s)
     - Run
   * - 2bad670
     - 2,406
     - 15,012
     - ``make crossings`` beside it; the trim bench searched by halving,
       and stopped on one die whose chain check exceeded 1 ps
   * - cdb228c
     - 1,666
     - 11,397
     - alone; the search from the predicted code and the second search
       on the firing span in place; ``wtv_bias`` one device a group
   * - f50a2fe
     - 1,869
     - 12,056
     - ``make crossings`` beside it on two cores; ``wtv_bias`` in
       devices of at most 16 units; the figures of the README and the
       datasheet
   * - bd3e724
     - 1,833
     - 12,722
     - alone; the same circuits as f50a2fe, with documents changed, and
       the same ``spec/values.csv``
   * - ff0e7c2
     - 895
     - 6,173
     - alone, with no copy of the shared folder beside it (the lock
       check not applicable); the same circuits as f50a2fe, with
       documents changed; the rows of the README's table read the same
       in its ``spec/values.csv``

The run of commit f50a2fe ended SIGNOFF PASS for ``signoff/core.toml`` and
SIGNOFF OPEN for ``signoff/channel.toml``, whose one failed row, the
trimmed spread at code 31, is listed in ``signoff/pending``. The trim bench
took about 7,300 s of it and the model bench about 1,230 s at its three
corners. The run of commit bd3e724, alone on the machine, took 12,722 CPU
s and 30.5 min. That is inside the 35 min but over the 12,000 CPU s aimed
at, and inside the 13,500 CPU s in which a two-core machine finishes
within CI's 120 min (12,722 CPU s over two cores is about 106 min at this
machine's speed, an estimate that was not run), with little margin. The
CPU budget is listed as open in ``signoff/pending``. The run of commit
cdb228c, alone and with nine devices fewer in the netlist of
``wtv_bias``, took 11,397 CPU s, so run-to-run variation on this machine
is as large as that difference. The run of commit
ff0e7c2 took 895 s and 6,173 CPU s on an AMD EPYC machine of eight
cores, where each bench took about half as long as in the run of commit
f50a2fe. The CPU budget stays open, since it was over on the earlier
machine with the same circuits. Its run folders gave these times a run
(wall time, as in the bench table): channel 113 to 144 s; latency 20 to
35 s a sample, 514 s in all; trim 39 to 57 s a sample, 49 to 71 s on
sample 1 with the bench's checks, 13 to 25 s a drift run, 3,286 s in all;
history 24 to 25 s; edge 1 s; iq 35 s; powerup 15 to 16 s; por 2 to 5 s,
399 s in all; model 202 to 205 s; vernier 70 to 71 s; rtl and the flow
bench under 1 s each. The planted faults took 74 s on the core and 33 s
on the channel. On the single-row core, at commit
410c84f, the same run took 1,072 s and 7,580 CPU s alone, the trim bench
3,915 s of it. On the earlier machine a run's CPU time moves by 5 to 10 % with
the load beside it.

Before, the clean-clone run of commit 9f9bab3 took 2,302 s (38 min 22 s)
and 14,563 CPU s with ``make crossings`` beside it, and that of commit
509c43c, alone, 2,235 s and 15,310 CPU s, of which the trim bench took
8,373 s and the model bench with its planted fault about 3,000 s. The
search on the dout deck, the sweep at 30 ps and the bench's own checks on
one die a corner halved the trim bench, and the planted fault on the model
now stops the model bench after three cases.

Besides ``signoff``, ``make test`` runs four checks of the project's own on
the drawn core: ``make antenna``, the kit's antenna deck on both cells,
which fails on a violation or on a report that is missing or cannot be
read (``tcl/klayout.tcl``), ``make density``, which prints each metal
layer's density and gates nothing, ``make pins``, which fails on a pin of
either cell whose shape reaches no edge of the cell (``tcl/pins.tcl``),
and ``make fill``, which runs the kit's filler on a sealed copy of the
delay element and fails on any tile under its fill block
(``layout/fillcheck.py``). Together they take about 40 CPU s. The
mismatch budget (``make matching``, 27,267 CPU s and 66 min at eight jobs) and
the firing memory at both spacings at every corner (``make history``) are
make targets outside CI, recorded in the datasheet.
