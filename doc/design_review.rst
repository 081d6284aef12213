Design review
=============

The plan was reviewed before design work by reviewers who had only the
specification and the plan. They worked concrete cases by hand from the kit's
model cards, and nothing was simulated at that stage. A second reading of the
plan later added two cases (S1 and S2). The first cut was then reviewed by
runs at tt, ss_cold and ff_hot (R16 to R27), and the plan for the drawn core
by reading it against the first cut (P1 to P5). The drawn core was reviewed by
runs on its extraction, known-answer records and stress cases (R28 to R38), and
the plan beyond the specification by reading it against the drawn cells (P6 to
P10). This table keeps each
finding, the change it made and the test or run that covers it. Row names in the last
column are rows of the sign-off configuration (signoff/oveldo.toml and the
locked limits it includes).

.. list-table::
   :header-rows: 1
   :widths: 5 30 9 30 26

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - R1
     - With the gate stack referred to VOUT alone, VOUT = 0 is a stable state.
       The pass sees less than its threshold and the bleed holds the output
       down, also after a short.
     - serious
     - VG is referred to the higher of VOUT and a floor. An npn pair takes
       the higher of the two and three pnp followers climb back (the design
       notes say why the pnp-only version failed). The floor is two VEB above
       ground, because one VEB let a 1 mA current load hold VOUT near zero at
       ss, 125 C.
     - startup_settling and startup_peak (every corner, all nodes from zero),
       function (1 ms ramp, every corner), zero_state_start (input held at
       3.3 V from zero), short_recovery (10 us short, then release)
   * - R2
     - FB on the inverting input closes a positive loop, since the pass
       inverts.
     - serious
     - FB goes to the non-inverting input, VREF to the inverting one.
     - function_typical, reference_polarity (a 40 mV reference step must move
       the output by +80 mV or +120 mV within 10%)
   * - R3
     - The 1.2 V range had no gate drive at 1 mA at ss, -40 C, 2.5 V.
     - serious
     - Two stack stages above the output and a pass of W/L 1000 sized at that
       corner.
     - dc at ss_cold prints the pass VSG, VSD and the amplifier output for
       every plateau; load_regulation and accuracy rows
   * - R4
     - VEB drifts against the follower's VGS and empties the pass's VSD at
       125 C.
     - serious
     - The pass is saturated above the range minimum and the two-stage stack
       keeps VSD between about 0.3 and 1.0 V where VOUT sets VG. In the
       1.2 V range at tt and ss_cold the floor sets VG instead, and VSD
       reaches 1.44 V at 5.0 V (R20).
     - load_regulation and phase_margin at -40 and 125 C at every corner; dc
       prints VSD
   * - R5
     - Near zero phase margin with the bleed alone, and a positive loop
       through VG and VS inside the output stage.
     - serious
     - Confirmed: without a capacitor the margin was -84 to -118 degrees, and
       the current-buffer capacitor could not serve the whole load range
       (design notes). A 28 pF Miller capacitor across the pass sets the
       dominant pole, VOUT reaches the gate stack through a 17 kHz filter that
       breaks the positive loop, and the amplifier's bias follows the load.
       The loop bench prints -180 when the low-frequency loop gain is not
       positive and real, or the phase at a crossover is above 0 degrees.
     - phase_margin (loads 0 to 1 mA, 10 and 100 pF, both inputs, -40 and
       125 C, every corner), ring_down (10 uA to 12 uA load step with a 50 ns
       edge, rebound at most 25% of the dip)
   * - R6
     - A 600 kOhm divider puts the FB pole near 1 MHz, inside the loop's
       bandwidth.
     - serious
     - Divider of six 25 kOhm units, 150 kOhm in all (Thevenin at most
       37.5 kOhm).
     - loop prints crossover_hz; psrr at ss_cold
   * - R7
     - The small-signal loop cannot answer a 1 mA/us load step at its start.
     - serious
     - The first cut missed (157 to 260 mV). Repaired by the class-AB gate
       drive of R16.
     - step_undershoot and step_settling at every corner, both inputs; listed
       in signoff/pending
   * - R8
     - A VG filter cannot serve both supply rejection and start-up.
     - serious
     - No VG filter for rejection. A 10 pF hold-off capacitor on VG slows VG
       at power-up so that the amplifier takes the gate first. Rejection at
       the minimum input comes from loop gain, raised at 1 mA by the adaptive
       bias.
     - psrr and startup rows at every corner
   * - R9
     - Settling and current figures pass on a dead circuit.
     - serious
     - Every settling figure needs its final value within 3% of nominal, the
       quiescent figure needs the output in regulation, and AC benches check
       their operating point (output within 3% of nominal, filtered reference
       within 1% of 0.6 V). The plan's check of the reference current at the
       AC operating point is not in the benches, because the subcircuit has no
       series element to read it through; bias_start checks that current
       against its expected value.
     - unit tests of meas (flat 0 V record, a record that never settles)
   * - R10
     - The accuracy budget added to 3.2%.
     - moderate
     - Systematic terms at most 1.2%, random at most 1.2% at 3 sigma, divider
       units 1 um wide.
     - accuracy (30 mismatch samples at every corner)
   * - R11
     - The amplifier's output floor is spent at the worst corner.
     - moderate
     - Wide-swing NMOS cascode at the output, pass sized with margin.
     - dc at ss_cold prints the amplifier output
   * - R12
     - SENSE left open drives the output to about VIN - 0.7 V.
     - moderate
     - Reopened as R26 and fixed there.
     - sense_open
   * - R13
     - The start-up overshoot budget had no margin.
     - moderate
     - 8 to 10 uA of amplifier output current into the pass gate, a soft
       start from the filtered reference and the VG hold-off capacitor.
     - startup_peak at the 5.0 V ramp, every corner
   * - R14
     - Current budget errors.
     - minor
     - Budget corrected.
     - input_current
   * - R15
     - CI time with 180 mismatch runs.
     - moderate
     - dc stays under 0.5 ms of simulated time; mismatch runs on dc alone.
     - the wall time printed by CI
   * - S1
     - A loop probe at SENSE leaves the compensation path and the VG path
       closed outside the measured loop. It can read a good margin for an
       unstable loop, and -180 for a stable one.
     - serious
     - The probe is in series with the pass drain (oveldo_core brings the
       drain out), so the stack, SENSE and the load are inside the measured
       loop. The Miller capacitor ends on the drain side of the probe: on the
       load side it closed a loop outside the break and gave the loop gain a
       right-half-plane pole.
     - phase_margin
   * - S2
     - The binding rows run on schematics only, although they must hold after
       extraction.
     - serious
     - The core is drawn, and every row of the sign-off configuration
       simulates error_amp, pass_stage and feedback_divider as their C-only
       extractions; a missing layout fails. The model bench fits the model
       from decks on the same extraction and compares it with the extracted
       transistors.
     - every row, model_agreement among them
   * - R16
     - A 10 uA to 1 mA step in 1 us into 100 pF dipped 198 mV at tt and 260
       mV at ff_hot: the amplifier slews the gate at 0.3 V/us into the Miller
       capacitor.
     - serious
     - A class-AB gate drive: two common-gate devices carry VOUT's slew
       current from 20 pF each into GATE, and a pull-down boost, off at rest,
       adds four times the excess of a second path over a 1.5 uA threshold.
       The Miller capacitor is 18 pF with a 2 kOhm nulling resistor. Three
       attempts are in the design notes, and three more on the boost's own
       loop, which had 21 degrees of margin at eight times.
     - step_undershoot and step_settling at every corner, both inputs
   * - R17
     - The load release overshot by up to 39%.
     - serious
     - The drive's PMOS half lifts the gate. Not enough: 114.5% at ff_hot on
       the extracted core against 110% after three attempts (design notes).
     - release_peak; listed in signoff/pending
   * - R18
     - The 45.5 degree worst margin had no room for wiring.
     - serious
     - A nulling resistor in series with the Miller capacitor; at least 53
       degrees at every condition on the schematic. The drawn blocks are
       simulated as extracted, and the routes between blocks keep estimated
       loads in oveldo_core.
     - phase_margin on the extracted core
   * - R19
     - At the minimum input VG sits on VIN, a lower mirror branch gives 0.63
       uA for 1 uA, and rejection had 1.3 dB of margin.
     - serious
     - Rejection comes from loop gain: three quarters of the pass-current
       copy now raise the amplifier's bias at 1 mA. The starved branch moves
       middle_upper by about 10 mV and VG not at all, so it stays (design
       notes).
     - psrr at every corner; line_step_dip and line_step_peak (stretch)
   * - R20
     - The floor, not VOUT, sets VG in the 1.2 V range at tt and ss_cold.
     - moderate
     - None: a floor under 0.97 x 1.2 V at every corner is one VEB cold, and
       one VEB reopened R1 at ss, 125 C. The R4 entry is corrected.
     - dc prints VSD; zero_state_start
   * - R21
     - The amplifier's PMOS cascode bias is starved at 1 mA.
     - serious
     - Tried: cascode bias from a fixed reference current cost 6 to 9 dB of
       rejection, and a shorter cascode diode left the mirror in triode at
       rest. At the OUT levels that 1 mA gives, the block bench lost no gain
       to the starved bias, so the tracking bias stays (design notes).
     - open_loop_gain of the error_amp configuration; psrr; dc prints the
       output-side headroom at every plateau
   * - R22
     - The inner loops are not measured, and the adaptive-bias loop was
       called degenerative.
     - moderate
     - Break points brought out as port pairs (MILLER, SLEW, ADAPT against
       IAMP) and a bench that opens each loop, with the drive forced to about
       its slewing current; a second bench opens the drive loop with the
       pull-down boost forced past its threshold. The note is corrected: the
       loop is weakly regenerative.
     - miller_loop, adaptive_loop, drive_loop, boost_loop, step_ringing
   * - R23
     - Settling and plateau figures could read a moving or oscillating output
       as good.
     - serious
     - A final value must be flat (spread and drift under a tenth of the
       band), windows start at least five filter time constants after their
       event, and every averaging window fails on more than 1% of ripple.
     - unit tests of meas
   * - R24
     - A 1 mA, 100 ns pulse into 10 pF at light load dipped the output to
       53%.
     - moderate
     - Same drive as R16.
     - pulse_dip and pulse_peak (stretch)
   * - R25
     - Brown-out recovery overshot to 112 to 118%.
     - moderate
     - The current reference's diode gates lagged the rising input and every
       bias current surged, and VG, held at the input, rose 0.6 V within 2
       us. Capacitors from VIN to the reference's diode gates and a 20 pF VG
       hold-off: 108.9% worst (design notes, Brown-out peak).
     - brownout_peak and brownout_recovery
   * - R26
     - SENSE left open drives the output to about 4.2 V.
     - moderate
     - A 1 kOhm res_high_po from VOUT to SENSE inside the divider, within the
       measured loop.
     - sense_open
   * - R27
     - Minor: npn base current across the stack filter, the start-up chain's
       standing current, two DC states below the range, impact ionisation at
       5.5 V.
     - minor
     - Recorded; no change.
     - none
   * - P1
     - Planted faults stop being caught once a block is drawn.
     - serious
     - A fault on a drawn block patches its layout script and schematic alike
       and is rebuilt with make layout. The shorted cascode in error_amp has
       two entries, one on the psrr row and one on model_psrr, the model's own
       rejection, since model_agreement compares a model refitted from the
       same faulty blocks.
     - the sel_decode_inverted, input_pair_wrong_drain,
       amplifier_cascode_short and amplifier_cascode_short_model faults
   * - P2
     - VG cannot sit under VIN with its mirror saturated.
     - serious
     - As R19.
     - psrr
   * - P3
     - Inner loops of a drawn block cannot be opened, and a class-AB loop
       reads zero at rest.
     - serious
     - Break points are ports joined in oveldo_core; the drive is forced to
       about its slewing current, and the boost past its threshold.
     - miller_loop, adaptive_loop, drive_loop, boost_loop, step_ringing
   * - P4
     - A brown-out peak row passes on a regulator that never comes back.
     - serious
     - brownout_recovery beside brownout_peak.
     - brownout_recovery
   * - P5
     - The extraction leaves out the wires between drawn blocks.
     - serious
     - oveldo_core keeps estimated loads on FB, GATE, VG, IAMP, VOUT, IBLEED
       and the boost's hold net in one subcircuit, oveldo_routes, which the
       benches that build the regulator from its blocks to open a loop
       (inner_loops, boost_loop, clamp_loop) place as well.
     - every row of the sign-off configuration
   * - R28
     - The load release (1 mA to 10 uA in 1 us into 100 pF) peaked at 114.5 %
       at ff_hot and about 117 % at the crossing corners.
     - serious
     - A release clamp (cell release_clamp, drawn): a sink on VOUT that
       conveys above about 103 % of nominal, sensing through its own tap with
       speed-up capacitors, current-limited by its 5 uA tail. Three attempts
       are in the design notes under Release clamp.
     - release_peak, clamp_rest (dc, with mismatch), trip_point (the clamp's
       own configuration), crossings
   * - R29
     - The crossing corners missed the undershoot (156.3 mV at
       ff_passives_high, 153.4 mV at ss_hot) and the boost's loop at ss_hot
       (44.97 deg).
     - serious
     - No new attempt; the three recorded under The pull-down boost's own loop
       stand, and the bleed stays 10 uA. Listed on the pending list with the
       crossing run's figures.
     - step_undershoot and boost_loop in make crossings
   * - R30
     - The measurements passed a regenerative inner loop, a slow tail after a
       final value and a cut record.
     - serious (verification)
     - Inner loops fail where T at the lowest frequency is 1 or more and not
       positive and real; settling needs the values flat over the last two
       taus before the window's end; every manifest line gives its record's stop,
       and a short or cut record fails; bias_start reads a 20 us final window.
     - unit tests in tests/test_meas_*.py, each failing on the old code
   * - R31
     - No output noise figure.
     - moderate
     - Not built in this step.
     - none yet
   * - R32
     - Half of the pass stage is capacitor beside the devices.
     - moderate
     - Not built in this step; the macro step puts capacitors over devices.
     - each drawn block's area from its own configuration
   * - R33
     - Power-down forward-biases the pass drain into its well.
     - minor
     - Not built in this step.
     - none yet
   * - R34
     - Releasing a 100 us output short overshot to 120.3 % at ss_cold.
     - serious
     - A sink cannot catch it. The adaptive bias is cut off while the output
       is down, by a native cascode with its gate on VOUT, so the amplifier
       does not hold the gate on ground with ten times its current (design
       notes, Output short release).
     - short_release_peak
   * - R35
     - Nothing limits the output current (9 to 19 mA in a short at 5.0 V).
     - moderate
     - No limit in this step; the startup bench prints the input current
       during the short and the datasheet states it.
     - startup.short_input_ma, printed
   * - R36
     - Brown-out, slow-ramp and client start-up peaks sat at 108 to 109 %.
     - moderate
     - The clamp bounds them.
     - brownout_peak, startup_peak; startup prints the 100 us ramp's peak
       (slow_ramp_peak_pct)
   * - R37
     - loop and inner_loops reached some operating points only through
       ngspice's transient fallback.
     - moderate (verification)
     - Each condition's operating point is seeded on 42 nets from a settled
       transient and from the load before, and converges by Newton (design
       notes, Operating points of the loop benches).
     - the sign-off run's notes
   * - R38
     - The start-up peak held 110 % only while the reference filter started
       empty (111.9 % at ff_hot with the reference present).
     - serious
     - The clamp catches it; the startup bench runs every ramp from all nodes
       at zero and again from the operating point at no input.
     - startup_peak and startup_settling, both starting states
   * - P6
     - The sleep current budget was over its own limit.
     - serious
     - Folded into the plan for the sleep mode; not built in this step.
     - the sleep mode's rows, when built
   * - P7
     - Power-up in sleep could not settle within its own time.
     - serious
     - Folded into the plan (power-good gating); not built in this step.
     - the sleep mode's rows, when built
   * - P8
     - A clamp sensing at FB cannot be stable at 10 pF.
     - serious
     - The clamp senses through its own tap with speed-up capacitors, adds
       nothing to FB, and its gain is set by its own loop's margin.
     - clamp_loop (10 pF and 100 pF, also with the boost forced)
   * - P9
     - The clamp sets off the boost.
     - moderate
     - The clamp shorts the boost's output mirror (BOOST_HOLD) while it
       conveys.
     - clamp_loop with the boost forced; release_peak; pulse_peak
   * - P10
     - CI time had no budget for the new rows.
     - moderate
     - Per-bench CPU time measured before the rows were added (README, CI
       time).
     - the CI log's wall time
