Crossing corners
================

The sign-off corners are tt (3.3 V, 27 C), ss_cold (ss, 2.5 V, -40 C,
resistors and capacitors high) and ff_hot (ff, 5.0 V, 125 C, low). The
specification's ranges also allow crossings that these three leave out: slow
and hot, fast and cold, fast and hot at the lowest input, slow and cold at the
highest, and passives against transistors. Before the corners count as closed,
each block's shortest bench runs once at those crossings. The run is not part
of CI and may end FAIL.

Run
---

The run was made with::

    signoff run tools/crossings.toml      # also: make crossings

on 2026-12-25 at commit 37233d7, in 9 min 31 s on 8 cores. The drawn core
(error_amp, pass_stage, feedback_divider) was simulated as its C-only
extraction and the current reference and gate bias as schematics; signoff's
table calls such a mixed run "on the schematic". The run ended with::

    SIGNOFF FAIL crossings (not signed off): 0 passed; failed: spec; not applicable: lock, logic, liberty, arcs, reference, rebuilt, goals, faults

with 10 of its 13 rows met.

The crossings configuration uses the same cells, layouts, ngspice settings and
benches as the sign-off configuration. It has its own corners and rows, with
the specification's limits. Each regulator row runs both ranges (sel 0 and 1).

.. list-table:: Corners
   :header-rows: 1

   * - corner
     - devices
     - resistors, capacitors
     - temperature
     - input, 1.2 V range
     - input, 1.8 V range
   * - ss_hot
     - ss
     - high
     - 125 C
     - 2.5 V
     - 3.0 V
   * - ff_cold
     - ff
     - low
     - -40 C
     - 5.0 V
     - 5.0 V
   * - ff_hot_low
     - ff
     - low
     - 125 C
     - 2.5 V
     - 3.0 V
   * - ss_cold_high
     - ss
     - high
     - -40 C
     - 5.0 V
     - 5.0 V
   * - ss_passives_low
     - ss
     - low
     - -40 C
     - 2.5 V
     - 3.0 V
   * - ff_passives_high
     - ff
     - high
     - 125 C
     - 5.0 V
     - 5.0 V

The two passive corners keep the supply and temperature of ss_cold and ff_hot
and turn only the passives over. A corner's input sets the end of the 1 ms ramp
in the regulate bench and the supply of the bias_start bench, and it adds one
ramp to startup and one plateau to dc. The loop, psrr and load_step benches
always evaluate at the range's minimum input and at 5.0 V. For those three
benches, the corners differ only in devices, temperature and passives.

Results
-------

.. list-table:: Worst value of each row over the six corners and both ranges
   :header-rows: 1

   * - row
     - limit
     - worst
     - where
     - status
   * - function
     - -3 to 3 %
     - -0.348 %
     - ff_passives_high, 1.2 V range
     - met
   * - accuracy, no mismatch
     - -3 to 3 %
     - 0.671 %
     - ff_passives_high, 1.8 V range
     - met
   * - phase_margin
     - at least 45 deg
     - 54.7 deg
     - ss_passives_low, 1.2 V range
     - met
   * - step_undershoot
     - at most 150 mV
     - 156.3 mV
     - ff_passives_high, 1.2 V range
     - missed at 2 of 12
   * - release_peak
     - at most 110 %
     - 117.4 %
     - ff_passives_high, 1.2 V range
     - missed at 6 of 12
   * - miller_loop
     - at least 45 deg
     - 58.4 deg
     - ss_cold_high, 1.8 V range
     - met
   * - adaptive_loop
     - at least 45 deg
     - 180 deg (no crossing)
     - every point
     - met
   * - drive_loop
     - at least 45 deg
     - 101.3 deg
     - ff_passives_high, 1.2 V range
     - met
   * - boost_loop
     - at least 45 deg
     - 44.97 deg
     - ss_hot, 1.2 V range
     - missed at 1 of 12
   * - psrr
     - at least 40 dB
     - 42.2 dB
     - ss_cold_high, 1.8 V range
     - met
   * - startup_settling
     - at most 100 us
     - 69.3 us
     - ss_hot, 1.8 V range
     - met
   * - startup_peak
     - at most 110 %
     - 105.2 %
     - ff_hot_low, 1.8 V range
     - met
   * - bias_startup
     - at most 20 us
     - 8.12 us
     - ss_hot
     - met

Miss: load-step undershoot
--------------------------

The first cut missed the load-step undershoot at eight of twelve points here
(306 mV worst). With the class-AB gate drive and its pull-down boost at eight
times the worst was 140.9 mV (run at commit 21c70ac). The boost now sinks four
times its excess, for the margin of its own loop (design notes, The pull-down
boost's own loop), and the undershoot at the hot corners with high passives,
which carry the largest follower VGS step and the least reference current, is
156.3 mV at ff_passives_high and 153.4 mV at ss_hot (1.2 V range); the 1.8 V
range stays under (144.7 and 143.2 mV). A 1 uA boost threshold instead of
1.5 uA gave 151.6 and 147.2 mV there, and 0.75 uA let the boost convey at
rest at ff, 125 C, 5.0 V (the output 3 % high at light load). The row stays
listed in signoff/pending for these corners.

Miss: boost loop
----------------

With the boost forced past its threshold, its loop reads 44.97 degrees at
ss_hot (1.2 V range) and 45.6 degrees at ff_passives_high; the other ten
points read 51 to 69 degrees. It is listed in signoff/pending.

Miss: load release peak
-----------------------

The output's peak after the 1 mA to 10 uA release exceeds 110 % at the hot
corners: 117.4 % (ff_passives_high), 117.3 % (ss_hot) and 114.5 % (ff_hot_low)
in the 1.2 V range, and 112.1, 112.1 and 110.1 % in the 1.8 V range. As the
load falls, the follower's VGS shrinks and VS rises by up to 0.26 V, which
holds the pass on while the gate climbs. The design notes record the three
attempts on the gate drive. The row stays in signoff/pending.

Not run
-------

- No typical corner. tt belongs to the sign-off run.
- No mismatch samples, and no temperature sweep within a corner.
- Only the thirteen rows above are judged. The benches also print load-step
  settling, ringing, load and line regulation, the reference step and supply
  rejection at 1 MHz. Those figures are in the run folders but gate nothing
  here. The brown-out, SENSE-open and pulse cases are not in this run.
- The quiescent bench, which no row uses, and the plain-ngspice block benches.
- The Verilog-A model comparison, which has no model yet.
