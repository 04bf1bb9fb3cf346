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
410c84f, whose delay element hands its current back to the dummy before
the steering branch lets go. A limit is the specification's unless the row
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
     - span error 0.054 LSB (0.77 before trim, code 18), DNL 0.041 LSB, monotonic, drift -5.1 %
     - 0.5 LSB, 0.5 LSB, monotonic, 10 %
     - met
   * - trim
     - fast_hot_low
     - span error 0.213 LSB (2.27 before trim, code 11), DNL 0.051 LSB, monotonic, drift -5.1 %
     - as above
     - met
   * - trim
     - slow_fast_passives
     - span error 0.087 LSB (2.76 before trim, code 9), DNL 0.050 LSB, monotonic, drift -4.4 %
     - as above
     - met
   * - trim
     - fast_slow_passives
     - span error 0.092 LSB (1.34 before trim, code 19), DNL 0.045 LSB, monotonic, drift 4.8 %
     - as above
     - met
   * - latency
     - slow_cold
     - 6.70 ns
     - 12 ns (own, the channel bench's T0 bound)
     - met
   * - latency
     - fast_hot_low
     - 6.73 ns
     - 12 ns
     - met
   * - latency
     - slow_fast_passives
     - 7.72 ns
     - 12 ns
     - met
   * - latency
     - fast_slow_passives
     - 6.12 ns
     - 12 ns
     - met
   * - history
     - slow_cold
     - 0.0167 LSB at 100 ns, vbn swing 2.2 mV
     - 0.05 LSB (own)
     - met
   * - history
     - fast_hot_low
     - 0.0159 LSB, vbn swing 3.7 mV
     - 0.05 LSB
     - met
   * - history
     - slow_fast_passives
     - 0.0129 LSB, vbn swing 3.4 mV
     - 0.05 LSB
     - met
   * - history
     - fast_slow_passives
     - 0.0177 LSB, vbn swing 3.1 mV
     - 0.05 LSB
     - met

The trim drift at the crossings is taken at the crossing's own temperature
and supplies with the trim held from 27 C, 1.2 V and 3.3 V of the same
process and passives. The untrimmed span stays within 3.1 LSB of 9.6875 ns
at every crossing, so the trim code (9 to 19) never comes near a clamp. The release
of the power-on reset is highest with slow devices and fast passives, where
rhigh is smallest (0.918 V, 122 mV under its bound). Slow devices at 0 C
with fast passives, which is neither a corner nor a crossing, released at
0.947 to 0.972 V in block runs of the schematic made while the reset was
sized, 68 mV under the bound.

4. Run time
===========

The CPU time of each run, from ``build/crossings/cpu.txt`` of the same run
(GNU time of each ``signoff sim``), is listed below. The whole target took
1,145 CPU s and 20 min on two cores a bench, beside a ``.ci/run`` of
commit b393ada on eight.

.. list-table::
   :header-rows: 1
   :widths: 30 70

   * - Bench
     - CPU time a run (s)
   * - edge
     - 3.5 to 4.7
   * - powerup
     - 17.3 to 21.2
   * - por (20 samples)
     - 73.4 to 90.1
   * - iq
     - 33.7 to 39.6
   * - trim (32-code sweep)
     - 78.0 to 86.9
   * - latency
     - 24.3 to 33.7
   * - history (100 ns)
     - 32.1 to 39.3
