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

The CPU time of one run of each bench is given below against its budget,
with the run that measured it. Every bench that uses the core ran on the
extracted core with parallel units merged. Runs under load took longer than
alone: the first cut's trim run took 91 s alone and 154 to 167 s with the
machine full.

.. list-table::
   :header-rows: 1
   :widths: 12 22 12 22 32

   * - Bench
     - CPU time a run (s)
     - Budget (s)
     - Runs in one CI run
     - Measured by
   * - channel
     - 189 at tt
     - 120
     - 3
     - ``signoff sim signoff/channel.toml channel --corner tt`` beside a
       5-core por run
   * - latency
     - 32 to 38
     - 15
     - 20 samples at tt
     - ``make crossings`` at commit d7e0a27
   * - trim
     - 45 to 68 a sample, 66 to 84 on sample 1 with the bench's checks,
       25 to 31 a drift run
     - 160
     - 60 samples and 12 drift runs
     - the CI run of commit 410c84f below, ngspice CPU of each of its 72
       runs (3,915 s in all, against 7,899 s in the CI run of commit
       9f9bab3, before the search moved to the dout deck)
   * - history
     - 41 to 47 at 100 ns; about 190 at 1 us
     - 60
     - 3 (100 ns); 1 us in ``make history``
     - ``make crossings`` at commit 9f9bab3; ``signoff sim`` of the 1 us
       run at tt
   * - edge
     - 4.3 to 5.2
     - 60
     - 3
     - ``make crossings`` at commit d7e0a27
   * - iq
     - 48 to 54
     - 60
     - 1
     - ``make crossings`` at commit d7e0a27
   * - powerup
     - 22.7 to 26.8 (100 us ramp)
     - 60
     - 3
     - ``make crossings`` at commit d7e0a27; the CI ramp of 1 us runs as
       many steps
   * - por
     - 5.2
     - none
     - 120 (20 samples, 0 and 85 C, three corners)
     - ``signoff sim signoff/channel.toml por --corner tt,slow,fast``,
       618 CPU s for 120 runs
   * - vernier
     - 90
     - part of the core's 300
     - 3, in ``signoff/core.toml``, and 3 more for a planted fault
     - ``signoff sim signoff/core.toml vernier --corner tt``
   * - model
     - 318 to 322 (ngspice: 159 to 161 block runs, 157 to 163 whole
       channel), 1.8 to 3.5 (Icarus array); 64 to 71 under the planted
       fault, which stops after three cases
     - 480
     - 3, and 3 more for a planted fault; the block runs at tt once more
       before the sign-off run (``make params``)
     - the CI run of commit 410c84f below, the bench's own
       ``spice_cpu_s``, ``block_cpu_s``, ``channel_cpu_s`` and
       ``array_cpu_s``; its three sessions run side by side
   * - rtl
     - 2
     -
     - 1, and 1 more for a planted fault
     - the CI run below
   * - flow
     - 161 on two cores, 143 s of wall time (make flow); 4 (bench)
     - 600 of wall time
     - ``make flow`` once beside the core's run, then the bench once
     - the CI run below (``build/flow/time.txt``), and ``signoff sim
       signoff/channel.toml flow``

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
the drawn core of 32 units this lay within 1 ps on all but one die of
the clean-clone run below: on fast sample 8 it was -1.268 ps at trim 12.
A die on which either exceeds 1 ps is searched again on its firing span
from the whole deck, so no trim is chosen over one whose firing span lies
closer to the target by more than about 1 ps. The spans before and after trim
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
of the shared folder beside it, at commit 410c84f, alone on the machine,
took 1,072 s (17 min 52 s) on eight cores and 7,580 CPU s (GNU time, user
and system). It ended SIGNOFF PASS for ``signoff/core.toml`` and SIGNOFF
OPEN for ``signoff/channel.toml``, whose one failed row, the trimmed spread
at code 31, is listed in ``signoff/pending``. That is inside the budget
of 12,000 CPU s and 35 min, and inside the 13,500 CPU s in which a
two-core machine finishes within CI's 120 min (7,580 CPU s over two
cores is about 63 min at this machine's speed, an estimate that was not
run). The trim bench took 3,915 s of it, the model bench
958 s at its three corners and 202 s for its planted fault, and the
parameter run of ``make params`` 165 s and the flow 133 s. On this
machine a run's CPU time moves by 5 to 10 % with the load beside it.

A second clean-clone run, of commit b393ada (the same circuits, with
documents and open items changed), took 1,206 s and 7,750 CPU s with
``make crossings`` beside it on two cores, ended with the same verdicts
and gave the same ``spec/values.csv``.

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
