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

on 2026-12-25 at commit c94136f, in 14 min 18 s on 8 cores. The drawn core
(error_amp, pass_stage, feedback_divider and release_clamp) was simulated as
its C-only extraction and the current reference and gate bias as schematics;
signoff's table calls such a mixed run "on the schematic". The run ended with::

    SIGNOFF FAIL crossings (not signed off): 1 passed; failed: spec; not applicable: logic, liberty, arcs, reference, rebuilt, goals, faults

with 11 of its 15 rows met.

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
     - -0.356 %
     - ff_passives_high, 1.2 V range
     - met
   * - accuracy, no mismatch
     - -3 to 3 %
     - 0.659 %
     - ff_passives_high, 1.8 V range
     - met
   * - phase_margin
     - at least 45 deg
     - 55.3 deg
     - ss_passives_low, 1.2 V range
     - met
   * - step_undershoot
     - at most 150 mV
     - 156.9 mV
     - ff_passives_high, 1.2 V range
     - missed at 2 of 12
   * - release_peak
     - at most 110 %
     - 110.4 %
     - ss_hot, 1.2 V range
     - missed at 1 of 12
   * - miller_loop
     - at least 45 deg
     - 59.2 deg
     - ss_cold_high, 1.8 V range
     - met
   * - adaptive_loop
     - at least 45 deg
     - 180 deg (no crossing)
     - every point
     - met
   * - drive_loop
     - at least 45 deg
     - 102.8 deg
     - ff_passives_high, 1.2 V range
     - met
   * - boost_loop
     - at least 45 deg
     - 47.0 deg
     - ss_hot, 1.2 V range
     - met
   * - clamp_loop
     - at least 45 deg
     - -180 deg (the clamp does not convey)
     - ss_hot, 1.2 V range
     - missed at 2 of 12
   * - psrr
     - at least 40 dB
     - 42.2 dB
     - ss_cold_high, 1.8 V range
     - met
   * - startup_settling
     - at most 100 us
     - 73.3 us
     - ss_hot, 1.8 V range
     - met
   * - startup_peak
     - at most 110 %
     - 106.3 %
     - ss_hot, 1.2 V range
     - met
   * - short_release_peak
     - at most 110 %
     - 115.9 %
     - ff_cold, 1.2 V range
     - missed at 1 of 12
   * - bias_startup
     - at most 20 us
     - 8.12 us
     - ss_hot
     - met

The start-up rows take every ramp from both starting states (all nodes at zero
and the reference already present).

Rerun of the three loop benches
-------------------------------

After the route loads joined the benches that build the regulator from its
blocks (design notes, Route loads in the loop benches built from blocks),
those three benches alone were run again at the six corners::

    signoff sim tools/crossings.toml boost_loop clamp_loop inner_loops

on 2026-12-25 on the tree of commit 357d952, in 4 min 31 s on 8 cores. Their
worst values, against the table above: miller_loop 59.8 deg (ss_cold_high,
1.8 V range), adaptive_loop 180 deg (no crossing) at every point, drive_loop
102.7 deg (ff_passives_high, 1.2 V range), boost_loop 46.7 deg (ss_hot, 1.2 V
range), and clamp_loop missed at the same 2 of 12 points (below). The other
benches are unchanged since commit c94136f and were not run again.

Miss: load-step undershoot
--------------------------

The first cut missed the load-step undershoot at eight of twelve points here
(306 mV worst). With the class-AB gate drive and its pull-down boost at eight
times the worst was 140.9 mV (run at commit 21c70ac). The boost sinks four
times its excess, for the margin of its own loop (design notes, The pull-down
boost's own loop), and the undershoot at the hot corners with high passives,
which carry the largest follower VGS step and the least reference current, is
156.9 mV at ff_passives_high and 154.7 mV at ss_hot (1.2 V range); the 1.8 V
range stays under (145.2 and 144.3 mV). A 1 uA boost threshold instead of
1.5 uA gave 151.6 and 147.2 mV there, and 0.75 uA let the boost convey at rest
at ff, 125 C, 5.0 V. No new attempt was made in this step, and the bleed stays
10 uA. The row stays listed in signoff/pending for these corners. The boost's
own loop now reads 47.0 degrees at ss_hot (44.97 before), and 46.7 degrees in
the rerun with the route loads.

Miss: load release peak
-----------------------

With the release clamp the peak after the 1 mA to 10 uA release is 105.2 to
109.5 % at eleven points and 110.4 % at ss_hot in the 1.2 V range (117.4 %
worst before the clamp). ss_hot has the least reference current, so the
clamp's 5 uA tail is at its smallest and its gain at its lowest. The clamp's
three attempts are in the design notes under Release clamp. The row stays in
signoff/pending for that corner.

Miss: clamp loop
----------------

At ss_hot in the 1.2 V range the clamp's reference 20 mV low leaves it
conveying 4.6 uA at 2.5 V, under the bench's 5 uA line, so those conditions
read -180 degrees; at 5.0 V it conveys more and reads 58 to 65 degrees, and
23 degrees at 100 pF with the boost and drive forced. In the 1.8 V range the
same forced case reads 39.4 degrees. Near its trip point the clamp carries
little current, its excess node is slow, and the hold-off on the boost is
weak. The other ten points read 48 to 80 degrees. In the rerun with the route
loads the clamp conveys 4.63 uA at 2.5 V, the forced cases read 23.0 and
38.3 degrees and the other ten points 48.2 to 79.7 degrees. Listed in
signoff/pending.

Miss: output short release
--------------------------

Released after 100 us at 5.0 V, the output peaks at 101.5 to 109.0 % at
eleven points and 115.9 % at ff_cold in the 1.2 V range, where the short draws
16.5 mA (3.0 to 13.7 mA elsewhere). The design notes record the attempts under
Output short release. Listed in signoff/pending.

Not run
-------

- No typical corner. tt belongs to the sign-off run.
- No mismatch samples, and no temperature sweep within a corner.
- Only the fifteen rows above are judged. The benches also print load-step
  settling, ringing, load and line regulation, the reference step and supply
  rejection at 1 MHz. Those figures are in the run folders but gate nothing
  here. The brown-out, SENSE-open and pulse cases are not in this run.
- The quiescent bench, which no row uses, and the plain-ngspice block benches.
- The Verilog-A model comparison.
