.. ---------------------------------------------------------------------------
.. design_review.rst   review of the plan, findings and their cover
.. ---------------------------------------------------------------------------

=====================================
wimtransmitvernier design review
=====================================

1. Scope
========

The plan (blocks, ports, budgets and benches) was reviewed against the
specification before design work started, by working concrete cases by hand
at the worst corner. No simulation was run in that review. A second reading
of the plan added cases 11 and 12, which were then run on the logic
testbench. A review of the revised plan for the drawn core, the model and
the budgets added cases 13 to 17: 13 and 14 belong to the drawn core, 15
and 16 to the model, and 17 to the reset, with the reset's window as case
18. A review of the drawn core and of the whole-channel waveforms of a
five-firing run added cases 19 to 25. A review of the delay element that
hands its current back, of the history and latency benches, of the
mismatch budget and of a clean-clone run added cases 26 to 29. Every
finding below changed the plan. Each of cases 1 to 19, 21 to 25, 27 and
29 is covered by a bench, a test or a recorded run of this project, and
cases 20, 26 and 28 are covered in part, as their rows say, and stay open
in ``signoff/pending``.

2. Findings
===========

The table lists each failing case, its severity, the fix and the bench, test
or run that covers it.

.. list-table::
   :header-rows: 1
   :widths: 4 30 12 30 24

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - Whole-channel decks with the logic as kit transistors (about 850 MOS)
       cost about 90 min a corner for the model bench, beyond the CI budget.
     - Breaks CI
     - The logic runs as RTL through d_cosim; the launch flop and every
       analog block stay transistors. Short runs, counter started two counts
       before each target.
     - ``bench/channel.sp``, ``bench/latency.sp``; CPU times in
       ``doc/benches.rst``
   * - 2
     - A 10.4 fF MIM plus its switch makes the slow span 33 % long, beyond
       the trim's +21 %.
     - Breaks span_trimmed, fires
     - The switched unit (MIM, gate, wire) is 10.4 fF; switches are copies of
       the bit-0 gate.
     - ``trim`` bench, span_pre_err_lsb and trim_code at every corner
   * - 3
     - A misfire window opened at the run's own latency passes a launch one
       flop late and a stuck bit 4.
     - Main-function rows cannot fail
     - Loads (2, 0), (2, 31), (3, 0), (3, 10), (4, 21); code-0 latency under
       12 ns; coarse step 10 ns within 0.1 ns; vernier line step 0.75 to 1.25
       LSB with every pulse within 0.5 LSB; a missing pulse is a misfire.
     - ``tcl/misfire.tcl`` with ``tests/misfire.test`` (a launch one flop
       late, bit 4 stuck). The fault ``bit4_switch_tied_off`` was caught by
       fires_typical with 5 misfires in the ``.ci/run`` at commit 5c29ed4,
       and ``fire_one_edge_late`` by fires_typical in the runs before the
       model was added. They now aim at the core's dnl_core and at the
       shorter rtl_bench.
   * - 4
     - A write during a firing moves the bank under a running ramp.
     - Breaks the main function
     - Code hold register that follows the register only while fire and
       launch are low.
     - ``bench/wtv_logic_tb.sv`` case "write during a firing"
   * - 5
     - Reset leaves the code unknown and a sampled match still fires.
     - Breaks rtl_reset, main function
     - rst_n clears every flop and the launch flop; fire is gated by armed.
     - ``bench/wtv_logic_tb.sv`` reset test (reset_x) and case "reset between
       match and launch"
   * - 6
     - A slow restoring edge at code 31 makes the one-shot delay depend on
       the code.
     - Breaks model
     - Extra restoring stages, edge under 0.2 ns at code 31 at slow.
     - ``trim`` bench, edge0_ns and edge31_ns
   * - 7
     - The one-shot latch wakes set and the output clamp lets go too early.
     - Breaks powerup_quiet
     - A vdda power-on reset near 0.95 V with hysteresis holds the latch,
       Ct and the vddh clamp.
     - ``powerup`` bench, both supply orders, latch forced set by .ic
   * - 8
     - Fixed capacitance on the timing node was under-budgeted and the
       launch margin was thin.
     - Degrades margin
     - Fixed capacitance under 8 Cu, t0 at most 3 ns, launch held 30 ns.
     - ``trim`` bench, t0_ns and launch_margin_ns
   * - 9
     - A 5-bit binary search never tries code 0 and hides a clamp.
     - Breaks span_trimmed reporting
     - Clamp codes evaluated and their error reported.
     - ``tests/trim.test`` on synthetic span tables below, inside and above
       the range
   * - 10
     - At slow the steering node leaves no room for a plain cascode.
     - Breaks the delay element
     - High-swing cascode in ``wtv_bias``.
     - ``trim`` bench drift runs (row drift)
   * - 11
     - After reset the shared counter stands at 0. A write of coarse 0 arms
       the channel while the stopped count already matches, so it fires at
       load time and misses its pass.
     - Breaks the main function
     - A match starts a firing only in the first clock period of a new
       count. The shared counter is stopped at 255, so that starting it
       enters count 0.
     - ``bench/wtv_logic_tb.sv`` cases "stopped counter" and "counter
       started from 255"
   * - 12
     - A write on the edge where the counter enters the loaded count fires
       one period later with the previous vernier code.
     - Breaks the main function
     - While fire and launch are low the code hold register loads straight
       from the write data on the write edge.
     - ``bench/wtv_logic_tb.sv`` case "write one clock before the match"
   * - 13
     - The drawn core simulated device by device (about 430 to 600 MOS with
       dummies, against 127 in the chain's schematic) makes a trim sample
       four times longer, beyond the CI time.
     - Breaks CI
     - The core is signed off on its own extracted netlist, in which
       ``tcl/merge.tcl`` merges MOS units of one model, size and terminals
       into m and drops dummies whose terminals sit on one net. Every
       capacitor and MIM unit stays as drawn.
     - ``tests/merge.test`` (pair merged, dummy dropped, capacitor kept,
       garbled line refused); signoff's pex check holds the merged netlist
       to the schematic and to Magic's capacitance; trim sample and whole
       ``.ci/run`` times in ``doc/benches.rst``
   * - 14
     - Escape tracks of the inner MIM units on TopMetal1 put about 4 fF of
       wire on bit 0 alone, so the code 15 to 16 step is 0.63 of the
       end-point step (DNL -0.37 LSB before mismatch).
     - Breaks dnl, dnl_stretch
     - The switched node is on the bottom plates and every top plate sits
       on one vss sheet, so each unit carries the same local connection.
     - ``vernier`` bench of ``signoff/core.toml`` on the extracted core
       (dnl_core); switched capacitance a unit by bit in
       ``doc/layout.rst``
   * - 15
     - A model whose output edge starts at the firing time puts its 50 %
       point 0.5 to 1.0 ns late, and a trim gain applied to the whole
       delay also scales the launch hand-over and the restoring stages,
       which the starving current does not set.
     - Breaks model
     - The output ramp is centred on the firing time, so it crosses
       vddh / 2 exactly there. The delay-element delay is split into a
       fixed part a, solved from code 0 at trims 16 and 31, and the part
       that scales with istv(16) / istv(trim).
     - ``model`` bench, row model at every corner (32 codes at trim 16 and
       codes 0 and 31 at trims 0 and 31 against the whole channel);
       ``bench/wtv_logic_tb.sv`` checks each vddh / 2 crossing within 1 ps
       of the equations
   * - 16
     - A bench whose figure no row names is never run, so a 256-channel run
       kept apart from the rows would go untested in CI, and one that read
       another bench's parameters would depend on run order.
     - Array untested in CI
     - The model bench runs the 256 channels itself, on the parameters it
       has just made at its own corner, and prints array_failures, which a
       row of the project's own holds at 0 at every corner.
     - ``model`` bench, row array; ``bench/wtv_array_tb.sv``
   * - 17
     - No bench measured the power-on reset's release voltage. A release at
       1.10 V of vdda passed CI, and a sample released above 1.14 V would
       never leave reset.
     - A die that never leaves reset passes CI
     - A bench for the reset alone ramps vdda slowly up (100 us) and down,
       and prints release_v and reassert_v.
     - ``por`` bench, rows por_release and por_reassert, 20 samples at 0
       and 85 C at every corner; the crossings in ``doc/crossings.rst``
   * - 18
     - The first reset released between 0.54 and 1.10 V of vdda, a spread
       of two with process and temperature, so no sizing met both the
       upper bound at ss and 0 C and a release above the latch-hold
       voltage at ff and 85 C.
     - Breaks por_release
     - The reset releases when vdda exceeds the gate voltages of a PMOS
       diode and an NMOS detector in moderate inversion on an rhigh load,
       so it spreads mainly with process. It releases below 1.04 V and
       reasserts above 0.4 V, well above the 0.17 V at which the one-shot
       latch holds its state and the vddh clamp keeps the output low.
     - ``por`` bench, rows por_release and por_reassert at every corner,
       0 and 85 C, 20 samples; ``doc/crossings.rst``
   * - 19
     - Each firing kicked the mirror gate. After the trip the timing node
       and the steering node fell to ground for the rest of the 30 ns
       launch, the output cascode left saturation and vbn moved by tens of
       mV, still 1.7 mV high at a launch 100 ns later. Code 31 fired up to
       193 ps early after a code-0 firing (0.62 LSB), and the one-shot
       width moved 6 % with the code.
     - Matching and linearity depend on the firing before
     - The current goes back to the dummy branch once the second
       restoring stage has switched (xmstop under the steering device,
       the dummy gated by the NAND of launch and y2), and a pull-down
       gated by y3 and launch finishes the timing node.
     - ``history`` bench, row history (100 ns, every corner); ``make
       history`` (100 ns and 1 us, every corner); failure note 28
   * - 20
     - Nothing controlled metal fill over the switched MIM array. Metal1
       to Metal4 lay at 0 to 11 % over it with no fill-blocking shape, so
       a chip filler would put unequal floating tiles under the units.
     - Unextracted fill moves the DNL in silicon
     - A fill block (the kit's NoMetFiller) covers the array, the code
       lines and both timing-node buses, and Activ and GatPoly no-fill
       marks are added to the GDS after Magic, 1 um clear of every device.
       No vss-tied pattern meets the density inside the cell.
     - ``make fill`` in CI (the kit's filler on a sealed copy places no
       tile of any layer under the block, and 357.8 um2 of Activ without
       the marks); ``make density`` in CI reports every metal layer of
       both cells; open item layout_fill_pattern
   * - 21
     - The kit draws a width and length error once per instance, not
       scaled by m, so a merged group or an m copy carries one unit's
       width error over the whole group (0.8 % for a 0.5 um unit against
       0.15 % for 30 drawn units), and the merged core showed more
       current mismatch than silicon would.
     - Matching figures pessimistic, design aimed at the wrong block
     - The mismatch budget runs wtv_bias from its unmerged extraction
       beside the merged one, and every matching figure says which.
     - ``make matching``, the budget table of the datasheet
   * - 22
     - The switched units were made equal to Magic's extractor with
       links lengthened by 1.4 to 12 um and bridge sides that differ by
       bit. With the neighbouring bits on, bit 0 is 2.2 % light (9.80
       against 10.02 fF), which predicts 0.065 LSB at the 15 to 16 step.
     - DNL margin, and a claim of equal units that is not true
     - Self-contained units (own plate, switch and keeper, no links or
       bridges, vss between units) in two mirrored rows of 16, with a
       32nd unit on its own pin c5.
     - ``tcl/capacitance.tcl -on x`` on the extraction, in
       ``doc/layout.rst``: 2.069 to 2.076 fF a unit with the other bits on,
       the four row-end units 2.098 to 2.103 fF; ``vernier`` bench DNL
       0.019 LSB at tt
   * - 23
     - Antennas were never checked. The c0 line carries about 45 um2 of
       Metal3 over 0.29 um2 of gate and no diffusion, 175:1 against the
       kit's 200:1, so a top-level route on Metal2 or Metal3 can tip it.
     - Gate damage at the LSB switch
     - The kit's antenna deck runs on both cells as the project's own
       check, and a missing or unread report fails. Each code line ends
       where it enters on the drain of an NMOS held off.
     - ``make antenna`` in CI (0 violations in both cells); on a copy with
       52 um2 of Metal3 added to c0 the deck finds none, and 20 with the
       drain cut off (``doc/layout.rst``); failure note 34
   * - 24
     - The rppd body of the bias resistor extracts as a floating node
       with 3.75 fF.
     - Suspected stray coupling onto vbn
     - None needed. The model already carries the body's capacitance to
       vss on its third terminal, so the extracted node duplicates it, and
       its largest coupling is 0.08 fF to trim3 and 0.055 fF to vbn.
     - Reading of ``build/merged/wtv_bias.spice`` and of the kit's rppd
       model in ngspice, ``doc/layout.rst``
   * - 25
     - The vss frame returns through single-cut via stacks, and dout,
       istv, launch and the trim pins lie inside the cells.
     - Robustness and integration
     - The frame is tied to the vss rails by a via stack in every column
       (36 in all), and every pin of both cells reaches the cell edge.
     - ``make pins`` in CI, which fails on a port inside a cell; the
       extracted netlist
   * - 26
     - The hand-back broke before it made. xmstop and the dummy's NAND
       were both on y2, and xmstop's gate-source voltage collapsed (its
       source near 0.4 V) while y2 was still about 0.9 V. At slow, trim 0,
       code 31 the timing node stalled for 0.4 ns, the end of its edge
       followed xmstop's offset (12 ps per 10 mV), istv dipped to 0.27 V
       and vbn moved by 2.6 to 3.8 mV. The budget at code 0 at tt saw only
       2.7 ps of it.
     - Matching at the long codes, mirror kicked at every firing
     - xmstop is gated from y4 and the NAND's PMOS on y2 is 1.2 um, so
       gdummy passes 0.9 V 0 to 20 ps before y4 does and istv holds within
       1 mV over the hand-back. The largest vbn swing during a firing is
       2.9 to 3.4 mV, from the step of istv at launch and its fall near the
       trip, against the 0.5 mV aimed at. A copy of xmstop under the dummy
       halved it but widened the code-0 spread from 41 to 47 ps and was taken
       out.
     - ``history`` bench (prints ``vbn_swing_mv`` at every corner; row
       history); ``make matching`` splits the delay element at code 31 at
       slow; failure notes 32 and 33; open item vbn_swing
   * - 27
     - A goal claimed from 20 samples. A sigma from 20 samples has about
       16 % standard error, so 29.1 ps means 22 to 42 ps.
     - Matching claims without their uncertainty
     - The budget's all-on case runs 100 samples with ``wtv_bias``
       unmerged. Every sigma in the budget table and every matching figure
       in the datasheet carries its sample count and 95 % interval, and
       says which instances share one mismatch draw.
     - ``make matching`` (tested interval in ``tcl/matching.tcl``), the
       datasheet's matching section
   * - 28
     - Matching was judged at code 0 alone. The spread after trim at codes
       16 and 31 (49 and 69 ps at tt) was printed and never held, and at
       code 31 the trim's quantisation (steps of 0.36 to 0.55 LSB) is the
       largest part.
     - The customer's figure at the long codes goes unguarded
     - Rows of the project's own hold the sigma of the trimmed firing time
       at codes 0, 16 and 31 at every corner to 50 ps, over the trim
       bench's 20 samples. Code 31 misses at slow and fast and stays open
       until a finer trim exists.
     - Rows sigma_trimmed_code0, sigma_trimmed_code16 and
       sigma_trimmed_code31; open item
       channel:spec:sigma_trimmed_code31
   * - 29
     - CI was over its CPU budget: 16,111 CPU s on eight busy cores, so a
       two-core machine would need about 136 min against CI's 120. Each
       trim sample ran its search to out and the bench's own checks, and
       the model's planted fault reran the whole model bench at every
       corner.
     - Nothing lands on a two-core machine
     - The trim search runs on the dout deck, the sweep at 30 ps after a
       halving test, and the bench's own checks on one die a corner. The
       model's planted fault is aimed at a shorter run.
     - The clean-clone ``.ci/run`` recorded in ``doc/benches.rst``
