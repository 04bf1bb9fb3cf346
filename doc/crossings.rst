.. ---------------------------------------------------------------------------
.. crossings.rst   benches at the crossings of the specification's ranges
.. ---------------------------------------------------------------------------

=====================================
wimtransmitvernier crossings
=====================================

1. Crossings
============

The three corners of ``signoff/channel.toml`` put every slow or every fast
condition together. The ranges of the specification (core supply 1.14 to
1.26 V, driver supply 3.0 to 3.6 V, 0 to 85 C, process and passives each
slow or fast) also allow the crossings below. They are the corners of
``bench/crossings.toml``, which is kept outside ``signoff/`` so that CI
never runs it.

.. list-table::
   :header-rows: 1
   :widths: 26 12 12 12 12 26

   * - Crossing
     - Process
     - vdda (V)
     - vddh (V)
     - Temp. (C)
     - Passives (res, cap, hbt)
   * - slow_cold
     - ss
     - 1.14
     - 3.6
     - 0
     - wcs
   * - fast_hot_low
     - ff
     - 1.14
     - 3.0
     - 85
     - bcs
   * - slow_fast_passives
     - ss
     - 1.14
     - 3.0
     - 85
     - bcs
   * - fast_slow_passives
     - ff
     - 1.26
     - 3.6
     - 0
     - wcs

2. Benches
==========

``make crossings`` runs each of the shortest benches once at each crossing
with ``signoff sim bench/crossings.toml BENCH --corner CROSSING`` and writes
what they print to ``build/crossings/``, with the CPU time of each run in
``cpu.txt`` (GNU time, ``/usr/bin/time``). The configuration lists the
five leaf blocks and holds rows with the limits that
``signoff/channel.toml`` applies to the same figures. As in the channel
configuration, the drawn core (``wtv_bias`` and ``wtv_vdelay``) is
simulated from its extraction with parallel units merged, and the other
three blocks from their schematics. The benches run as in CI, with these
differences:

- powerup ramps its supplies over 100 us instead of 1 us. The deck's
  ``ramp`` parameter is set through the ngspice variable ``powerup_ramp``,
  and the maximum step grows with it to 200 ns.
- por runs 20 mismatch samples (seeds 1 to 20).
- trim and latency run once on the nominal devices, since signoff draws
  either no mismatch sample or at least two. trim runs its 32-code sweep
  there all the same (``--sweep always``), which CI keeps for mismatch
  samples.
- history runs at 100 ns, the spacing that every corner of CI holds.

3. Results
==========

The results below come from one run of ``make crossings``, with the drawn
core from its extraction with parallel units merged and the other blocks
from their schematics (transistors with junction areas and estimated wire
loads, the logic as RTL through d_cosim), on the circuits of commit
f50a2fe, whose delay element holds 32 units of its own in two mirrored
rows. A limit is the specification's unless the row
is marked as the project's own. Every row was met.

.. list-table::
   :header-rows: 1
   :widths: 12 20 36 22 10

   * - Bench
     - Crossing
     - Figure
     - Limit
     - Result
   * - edge
     - slow_cold
     - rise 1.28 ns, fall 0.92 ns
     - 3 ns
     - met
   * - edge
     - fast_hot_low
     - rise 1.18 ns, fall 0.96 ns
     - 3 ns
     - met
   * - edge
     - slow_fast_passives
     - rise 1.67 ns, fall 1.19 ns
     - 3 ns
     - met
   * - edge
     - fast_slow_passives
     - rise 0.84 ns, fall 0.73 ns
     - 3 ns
     - met
   * - powerup
     - slow_cold
     - out_max_v 7.1 mV, fired 1
     - 0.3 V, 1
     - met
   * - powerup
     - fast_hot_low
     - out_max_v 6.7 mV, fired 1
     - 0.3 V, 1
     - met
   * - powerup
     - slow_fast_passives
     - out_max_v 7.0 mV, fired 1
     - 0.3 V, 1
     - met
   * - powerup
     - fast_slow_passives
     - out_max_v 4.9 mV, fired 1
     - 0.3 V, 1
     - met
   * - por
     - slow_cold
     - release 0.867 to 0.887 V, reassert 0.804 to 0.824 V
     - release at most 1.04 V, reassert at least 0.4 V (own rows)
     - met
   * - por
     - fast_hot_low
     - release 0.595 to 0.627 V, reassert 0.529 to 0.560 V
     - as above
     - met
   * - por
     - slow_fast_passives
     - release 0.891 to 0.918 V, reassert 0.800 to 0.825 V
     - as above
     - met
   * - por
     - fast_slow_passives
     - release 0.624 to 0.646 V, reassert 0.568 to 0.590 V
     - as above
     - met
   * - iq
     - slow_cold
     - 46.9 uA
     - 150 uA (stated at typical)
     - met
   * - iq
     - fast_hot_low
     - 48.6 uA
     - 150 uA (stated at typical)
     - met
   * - iq
     - slow_fast_passives
     - 48.0 uA
     - 150 uA (stated at typical)
     - met
   * - iq
     - fast_slow_passives
     - 47.8 uA
     - 150 uA (stated at typical)
     - met
   * - trim
     - slow_cold
     - span error 0.040 LSB (1.70 before trim, code 20), DNL 0.037 LSB, monotonic, drift -5.1 %
     - 0.5 LSB, 0.5 LSB, monotonic, 10 %
     - met
   * - trim
     - fast_hot_low
     - span error 0.145 LSB (1.80 before trim, code 12), DNL 0.022 LSB, monotonic, drift -5.1 %
     - as above
     - met
   * - trim
     - slow_fast_passives
     - span error 0.146 LSB (2.30 before trim, code 10), DNL 0.025 LSB, monotonic, drift -4.3 %
     - as above
     - met
   * - trim
     - fast_slow_passives
     - span error 0.193 LSB (2.28 before trim, code 22), DNL 0.019 LSB, monotonic, drift 4.8 %
     - as above
     - met
   * - latency
     - slow_cold
     - 6.90 ns
     - 12 ns (own, the channel bench's T0 bound)
     - met
   * - latency
     - fast_hot_low
     - 6.93 ns
     - 12 ns
     - met
   * - latency
     - slow_fast_passives
     - 7.92 ns
     - 12 ns
     - met
   * - latency
     - fast_slow_passives
     - 6.33 ns
     - 12 ns
     - met
   * - history
     - slow_cold
     - 0.0145 LSB at 100 ns, vbn swing 2.2 mV
     - 0.05 LSB (own)
     - met
   * - history
     - fast_hot_low
     - 0.0092 LSB, vbn swing 3.7 mV
     - 0.05 LSB
     - met
   * - history
     - slow_fast_passives
     - 0.0153 LSB, vbn swing 3.3 mV
     - 0.05 LSB
     - met
   * - history
     - fast_slow_passives
     - 0.0200 LSB, vbn swing 3.0 mV
     - 0.05 LSB
     - met

The trim drift at the crossings is taken at the crossing's own temperature
and supplies with the trim held from 27 C, 1.2 V and 3.3 V of the same
process and passives. The untrimmed span stays within 2.3 LSB of 9.6875 ns
at every crossing, so the trim code (10 to 22) never comes near a clamp. The release
of the power-on reset is highest with slow devices and fast passives, where
rhigh is smallest (0.918 V, 122 mV under its bound). Slow devices at 0 C
with fast passives, which is neither a corner nor a crossing, released at
0.947 to 0.972 V in block runs of the schematic made while the reset was
sized, 68 mV under the bound.

4. Run time
===========

The CPU time of each run, from ``build/crossings/cpu.txt`` of the same run
(GNU time of each ``signoff sim``), is listed below. The whole target took
1,623 CPU s and 32 min on two cores a bench, beside a ``.ci/run`` of
commit f50a2fe on eight.

.. list-table::
   :header-rows: 1
   :widths: 30 70

   * - Bench
     - CPU time a run (s)
   * - edge
     - 3.9 to 4.1
   * - powerup
     - 32.1 to 36.1
   * - por (20 samples)
     - 74.5 to 81.5
   * - iq
     - 54.8 to 68.9
   * - trim (32-code sweep)
     - 126.4 to 145.0
   * - latency
     - 33.6 to 40.5
   * - history (100 ns)
     - 49.1 to 58.0
