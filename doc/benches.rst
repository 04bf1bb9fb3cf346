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
       vddh.
   * - trim
     - ``wtv_bias``, ``wtv_vdelay``, ``wtv_oneshot``, ``wtv_lshv``,
       ``wtv_driver`` into 2.5 pF, launch through 2 kOhm
     - Tcl command (``bench/trim.tcl``): trim at 27 C, 1.2 V and 3.3 V, then
       32 codes with the trim held at the run's own temperature and supplies.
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
   * - rtl
     - ``wtv_logic`` in Icarus
     - Self-checking testbench ``bench/wtv_logic_tb.sv``. Prints
       ``failures`` and ``reset_x``.

2. Time step
============

Each transient sets its maximum step. The table gives the step used and how
far the figures moved when it was halved, at tt unless stated, on the
schematics. The channel, latency and iq figures come from ``signoff sim
signoff/channel.toml BENCH --corner tt`` on the committed deck and on a copy
with the step changed; the trim figures from ``bench/trim.tcl --max-step 10``
against the default on the same header and netlist, seed 1; the edge and
power-up figures from ``signoff sim`` of the same decks with the step
changed, during their design.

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
     - 20 ps, 10 ps for the dout edge runs
     - Every figure moved under 1 ps from 20 to 10 ps (largest
       ``launch_margin_ns``, 0.95 ps, and ``t0_ns``, 0.85 ps).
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
   * - vernier
     - 20 ps
     - On the schematic at tt, before the core was drawn, ``dnl_lsb``
       0.03244 at 10 ps against 0.03258 at 20 ps (0.05 ps of a step) and
       ``span_ns`` 9.6353 against 9.6350 ns; ``t0_ns`` moved 1.5 ps, which
       no row uses.

The trim bench repeats its shortest transient in a fresh ngspice process and
stops with an error if the delay differs by more than 1 fs, so every
simulation of a run sees the same mismatch draw. A trim run at tt with seed 1
repeated on a frozen copy of its header and netlist gave all eleven figures
identical.

Trapezoidal integration at the default reltol of 1e-3 put the code-0 latency
280 ps early (4.82 against 5.10 ns), with every other setting agreeing within
1 ps. The benches therefore run gear at 1e-4.

3. Run time
===========

The CPU time of one run of each bench is given below against the budget of
the architecture (design review finding 1). Each figure is the user time of
``signoff sim signoff/channel.toml BENCH --corner C`` with ngspice on one
thread, taken while two to five other simulations shared the eight cores, so
the figures are somewhat above those of an idle machine (a trim run at tt
alone took 91 s). The trim runs were timed as the command itself, on the
header and netlist of sample 1 of each corner.

.. list-table::
   :header-rows: 1
   :widths: 14 14 14 14 14 30

   * - Bench
     - tt (s)
     - slow (s)
     - fast (s)
     - Budget (s)
     - Runs in one sign-off run
   * - channel
     - 200
     - 254
     - 255
     - 120
     - 3, and 2 more at tt for the planted faults
   * - latency
     - 30
     -
     -
     - 15
     - 20 samples at tt
   * - trim
     - 154
     - 161
     - 167
     - 120
     - 60 samples and 12 drift runs
   * - edge
     - 5
     - 6
     - 5
     - 60
     - 3
   * - iq
     - 53
     -
     -
     - 60
     - 1
   * - powerup
     - 25
     - 23
     - 26
     - 60
     - 3
   * - rtl
     - 2
     -
     -
     -
     - 1

The whole ``signoff run signoff/channel.toml`` took 12,307 s of CPU time
(205 CPU minutes) and 29 min 4 s on eight cores, against a budget of about
180 CPU minutes and 23 min. The trim bench takes over 90 % of it. The
channel and trim benches are over their budgets: the chain holds 127 MOS
devices (and the launch flop 32 more in the channel deck), against the 60 to
80 that the budget assumed, and a trim run needs 44 to 46 transients. The
whole ``.ci/run`` on a clean clone, with an empty home folder, took 1,707 s
(28 min 27 s) on eight cores and ended SIGNOFF OPEN with the same figures.
After the static pins of the trim bench got their source resistance it took
1,635 s (27 min 15 s).
