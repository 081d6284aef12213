oveldo datasheet
================

oveldo is a capacitor-less linear regulator for a SKY130 power-management
chip. A strap pin selects 1.2 V or 1.8 V, the load runs from 0 to 1 mA with
10 to 100 pF, and no external capacitor is needed, from -40 to 125 C. A native
5 V NMOS follower pre-regulates the source of the PMOS pass device, so the pass
works near triode and the input's ripple reaches the output through the
follower first.

Operation
---------

The input feeds a native NMOS follower (nfet_05v0_nvt, W = 200 um, L = 1 um).
Its source VS supplies the PMOS pass device (pfet_g5v0d10v5, W = 500 um,
L = 0.5 um), whose drain is the output. The follower's gate VG sits on a
bipolar stack referred to the output: an npn pair takes the higher of VOUT
(through a 17 kHz RC filter) and a floor two VEB above ground, one VBE down,
and three pnp followers climb back up, so VG is about VOUT + 2 VEB. At the
lowest inputs the cascode mirror that feeds the stack runs out of headroom and
VG rides on VIN. A 20 pF capacitor on VG holds it off while the input returns
from a brown-out.

A recycling folded-cascode amplifier drives the pass gate. FB goes to its
non-inverting input, because the pass inverts, and VREF reaches the other
input through a 9 us RC filter that acts as a soft start. An 18 pF Miller
capacitor with a 2 kOhm resistor runs from the pass gate to its drain. A copy
of the pass current raises the amplifier's bias with the load. A class-AB gate
drive carries the output's slew current into the gate through two 20 pF
capacitors and common-gate devices, and a pull-down boost joins in past a
1.5 uA threshold when the output falls fast. The copy reaches the amplifier's
bias through a native cascode whose gate is on VOUT, so it is cut off while the
output is down (a short, or the first microseconds of a start-up).

A release clamp sinks current from VOUT once the output stands about 3 % above
nominal. It reads the output through a string of its own (1.55 MOhm, with a
tap at 3/6.18 or 2/6.18 that SEL picks, and speed-up capacitors) against VREF
with a weak-inversion PMOS pair on a 5 uA tail, and the difference of the
pair's currents drives a 10 um NMOS sink. In regulation the sink carries well
under a nanoampere. While the clamp conveys it also shorts the pull-down
boost's output mirror, so that the boost does not turn the pass back on
against it.

The feedback divider is six res_high_po units of 25 kOhm. SEL, decoded by two
inverters on VIN, picks the 3/6 tap for 1.2 V and the 2/6 tap for 1.8 V. A
1 kOhm tie inside the divider joins SENSE to VOUT. A 10 uA bleed at the output
keeps the pass conducting at no load. A beta-multiplier current reference with
its own start-up biases every block. The clamp adds about 4.5 uA to the input
current at no load.

Pins
----

The pins are in the order of the subcircuit ``oveldo`` in cells/oveldo.spice
and of its xschem symbol, cells/oveldo.sym.

.. list-table::
   :header-rows: 1

   * - pin
     - direction
     - function
   * - VIN
     - supply
     - input, 2.5 to 5.0 V (1.2 V range) or 3.0 to 5.0 V (1.8 V range)
   * - VOUT
     - output
     - regulated output, pass drain and bleed
   * - SENSE
     - input
     - top of the feedback divider, tied to VOUT at the load
   * - VREF
     - input
     - 0.6 V reference, a gate load only
   * - SEL
     - input
     - range strap: GND for 1.2 V, VIN for 1.8 V
   * - GND
     - supply
     - ground and substrate

Operating conditions
--------------------

.. list-table::
   :header-rows: 1

   * - quantity
     - range
   * - input, 1.2 V range
     - 2.5 to 5.0 V
   * - input, 1.8 V range
     - 3.0 to 5.0 V
   * - load current
     - 0 to 1 mA
   * - load capacitance
     - 10 to 100 pF, none required
   * - temperature
     - -40 to 125 C
   * - reference
     - 0.6 V, through 10 kOhm in every bench

Usage
-----

Tie SENSE to VOUT at the load, so that the divider senses the voltage that the
load sees. Left open, the 1 kOhm tie keeps the divider on VOUT, and the output
then stays within 1.5 % of nominal (row sense_open, in the run
given under Characteristics). SEL is a static strap, GND
for 1.2 V and VIN for 1.8 V. A keeper inside the divider is meant to hold an
open SEL low, but no bench has run with SEL open. VREF should come from the
chip's reference. Its 9 us filter inside the amplifier sets the soft start, so
the output rises with the reference filter after the input arrives; where the
reference is already present when the input ramps, the release clamp holds the
start-up peak instead. No capacitor is needed at VOUT. Up to 100 pF of load
capacitance keeps the loop stable.

The release clamp is meant for transients. It is not meant to hold a current
pushed into VOUT from outside: with the pass turned off and the clamp alone
holding the output, its loop read only 13 to 45 degrees (design notes, Release
clamp). Nothing limits the output current in a short; at 5.0 V in the input
draws up to 14 mA at ss_cold and 16.5 mA at ff, -40 C (Output short below).

To place oveldo in an xschem schematic, add cells to the symbol search path
and place cells/oveldo.sym. The chip's deck must include cells/oveldo.spice
and the blocks that it instantiates.

Characteristics
---------------

Every figure below comes from one run of CI::

    bash .ci/run     (clean clone of commit 800c8f2, 2026-12-25, empty HOME,
                      15 min 34 s on 8 cores; every configuration ended SIGNOFF PASS)

The run simulates the drawn core (error_amp, pass_stage, feedback_divider and
release_clamp) as its C-only extraction and the current reference and the
gate bias as schematics. signoff's own table calls such a mixed run "on the
schematic"; the source column below says "extraction" for it. Rows of the
model say "model". The run met all 30 of its binding rows and caught its three
planted faults.

Corners are tt (3.3 V, 27 C), ss_cold (ss, 2.5 V for the 1.2 V range and
3.0 V for the 1.8 V range, -40 C, resistors and capacitors high) and ff_hot
(ff, 5.0 V, 125 C, low). Unless a row fixes the input, each bench runs at the
range's minimum input and at 5.0 V. The worst value is over both ranges, and
the condition names the range where it fell. The load capacitor is the kit's
MIM capacitor.

.. list-table:: Rows of the specification
   :header-rows: 1

   * - row
     - limit
     - worst
     - where
     - source
   * - output error at tt, 1 ms ramp, then 1 mA
     - ±3 %
     - -0.140 %
     - tt, 1.2 V
     - extraction
   * - output error at every corner
     - ±3 %
     - -0.350 %
     - ff_hot, 1.2 V
     - extraction
   * - accuracy, 0 to 1 mA, 30 mismatch samples a corner
     - ±3 %
     - 1.15 %
     - ff_hot, 1.8 V, sample 16
     - extraction
   * - load regulation at the minimum input, -40 and 125 C
     - ±1 %
     - -0.720 %
     - ff_hot, 1.8 V, 125 C
     - extraction
   * - phase margin, 0 to 1 mA, 10 and 100 pF, -40 and 125 C
     - ≥ 45 deg
     - 55.8 deg
     - ff_hot, 1.2 V, -40 C
     - extraction
   * - load-step undershoot, 10 uA to 1 mA in 1 us, 100 pF
     - ≤ 150 mV
     - 139.8 mV
     - ff_hot, 1.2 V
     - extraction
   * - load-step settling to 1 %
     - ≤ 20 us
     - 1.09 us
     - ff_hot, 1.2 V
     - extraction
   * - supply rejection at 10 kHz, 1 mA, 10 and 100 pF
     - ≥ 40 dB
     - 42.2 dB
     - ss_cold, 1.8 V
     - extraction
   * - input current, no load, 3.3 V, tt
     - ≤ 80 uA
     - 63.8 uA
     - tt, 1.8 V
     - extraction
   * - start-up settling, 10 us input ramp, from zero and with the reference present
     - ≤ 100 us
     - 59.8 us
     - ss_cold, 1.2 V
     - extraction
   * - start-up peak, both starting states
     - ≤ 110 %
     - 106.2 %
     - ff_hot, 1.2 V
     - extraction
   * - current reference start-up
     - ≤ 20 us
     - 6.93 us
     - ss_cold
     - schematic (the reference is not drawn)
   * - model's rejection at 10 kHz less the transistors'
     - ±3 dB
     - +1.51 dB
     - tt, 1.8 V
     - model and extraction
   * - line regulation (stretch)
     - ±5 mV/V
     - -1.15 mV/V
     - ff_hot, 1.8 V
     - extraction
   * - supply rejection at 1 MHz from 3.0 V (stretch)
     - ≥ 25 dB
     - 22.8 dB, missed
     - ss_cold, 1.2 V
     - extraction

.. list-table:: Rows of the project, in the same run
   :header-rows: 1

   * - row
     - limit
     - worst
     - where
     - source
   * - start from all nodes at zero, 3.3 V held
     - ≤ 100 us
     - 60.5 us
     - ss_cold, 1.2 V
     - extraction
   * - recovery from a 10 us output short
     - ≤ 100 us
     - 19.8 us
     - ff_hot, 1.8 V
     - extraction
   * - peak after a 100 us output short at 5.0 V, released in 10 ns
     - ≤ 110 %
     - 107.7 %
     - ss_cold, 1.2 V
     - extraction
   * - output change for a 40 mV reference step
     - ±10 %
     - -0.63 %
     - ss_cold, 1.2 V
     - extraction
   * - ring-down after a 2 uA load step at 10 uA
     - ≤ 25 %
     - 1.69 %
     - ff_hot, 1.8 V
     - extraction
   * - release peak, 1 mA to 10 uA in 1 us, 100 pF
     - ≤ 110 %
     - 108.2 %
     - ss_cold, 1.2 V
     - extraction
   * - ringing after the 10 uA to 1 mA step
     - ≤ 25 %
     - 9.99 %
     - ff_hot, 1.8 V
     - extraction
   * - brown-out peak, 5.0 V to 1.5 V for 50 us
     - ≤ 110 %
     - 105.4 %
     - ss_cold, 1.8 V
     - extraction
   * - brown-out recovery
     - ≤ 100 us
     - 24.1 us
     - ss_cold, 1.8 V
     - extraction
   * - output with SENSE open
     - ±3 %
     - 1.46 %
     - ff_hot, 1.8 V
     - extraction
   * - Miller loop margin
     - ≥ 45 deg
     - 59.8 deg
     - ss_cold, 1.8 V
     - extraction
   * - adaptive-bias loop margin
     - ≥ 45 deg
     - 180 deg (no crossing)
     - every condition
     - extraction
   * - gate-drive loop margin, drive forced to 10 uA
     - ≥ 45 deg
     - 107.1 deg
     - ff_hot, 1.2 V
     - extraction
   * - the same loop with the pull-down boost conveying
     - ≥ 45 deg
     - 52.5 deg
     - ff_hot, 1.2 V
     - extraction
   * - release clamp's loop, the clamp conveying, also with the boost forced
     - ≥ 45 deg
     - 51.0 deg
     - ff_hot, 1.2 V
     - extraction
   * - release clamp's current in regulation, with mismatch
     - -10 to 1000 nA
     - 0.06 nA at most
     - every condition
     - extraction
   * - the model's own rejection at 10 kHz, 1 mA
     - ≥ 40 dB
     - 42.3 dB
     - ss_cold, 1.8 V
     - model
   * - 1 mA, 100 ns pulse into 10 pF, lowest (stretch)
     - ≥ 90 %
     - 65.0 %, missed
     - ff_hot, 1.2 V
     - extraction
   * - same pulse, highest (stretch)
     - ≤ 110 %
     - 122.0 %, missed
     - ff_hot, 1.2 V
     - extraction
   * - line step from the minimum to 5.0 V and back in 1 us, lowest (stretch):
       the dip comes on the return to the minimum at no load
     - ≥ 90 %
     - 82.8 %, missed
     - ss_cold, 1.2 V
     - extraction
   * - same line step, highest (stretch)
     - ≤ 110 %
     - 104.1 %
     - tt, 1.2 V
     - extraction

The line step's lowest output comes on the return from 5.0 V to the range's
minimum, not on the rising step. A run of the line_transient bench alone at
ss_cold in the 1.2 V range (``signoff sim signoff/oveldo.toml line_transient
--corner ss_cold --at sel=0``, commit 1305d97, 2026-12-26) gave 82.80 % at no
load 2.5 us after the return edge began, and 96.00 % with 1 mA; over the
rising step the output stayed at or above 99.87 % of nominal.

The drawn blocks each have a configuration of their own, whose runs in the
same CI run ended SIGNOFF PASS (DRC, LVS, extraction and one row each, on the
extraction):

.. list-table:: Drawn blocks
   :header-rows: 1

   * - block
     - row
     - limit
     - worst
     - area (um²)
   * - error_amp
     - open-loop gain at 2 uA, OUT at 0.5 V
     - ≥ 60 dB
     - 70.6 dB
     - 17 881
   * - pass_stage
     - pass gate voltage for 1 mA, VG 0.4 V under VIN
     - ≥ 150 mV
     - 177.6 mV
     - 90 329
   * - feedback_divider
     - tap ratio error
     - ±0.1 %
     - -0.0003 %
     - 3 155
   * - release_clamp
     - trip point above nominal, where the sink draws 1 uA
     - 1.3 to 6 %
     - 2.79 to 3.06 %
     - 7 714

Area is reported, not bound. The current reference and the gate bias are not
drawn. No bench measures the ground current under load. It grows with the
load, because the amplifier's bias follows the pass current.

Release clamp
~~~~~~~~~~~~~

The clamp trips 2.79 to 3.06 % above nominal on its own extraction (tt,
ss_cold and ff_hot, both ranges), and in regulation its sink carries at most
0.06 nA over the dc plateaus at every corner and mismatch sample. After the
1 mA to 10 uA release into 100 pF the output peaks at 106.4 to 108.2 % (114.5 %
before the clamp), and a start-up with the reference already present peaks at
106.2 % (111.9 % before). Its loop, with the clamp conveying on a reference
20 mV low and the main loop closed, reads 51.0 to 79.7 degrees at 10 and
100 pF, also with the drive and the boost forced. The clamp adds 4.5 uA to the
input current at no load (tt, 1.8 V range, 63.8 against 59.3 uA before).

Output short
~~~~~~~~~~~~

Nothing limits the output current. With the output shorted through 1 Ohm for
100 us at 5.0 V in, the input draws 8.9 mA at tt, 13.6 mA at ss_cold and
4.1 mA at ff_hot (at the crossing corners up to 16.5 mA, at ff, -40 C). On the
release, in 10 ns, the output peaks at 101.0 to 107.7 % at the three corners. A 100 us input ramp to 3.3 V, which the
startup bench prints without a limit, peaks at 106.2 % (ff_hot, 1.2 V range).

Verilog-A model
---------------

model/oveldo.va is a continuous-time model for OpenVAF, and ``make model``
compiles it to build/model/oveldo.osdi. It keeps the circuit's own nodes and
elements, so it reads as the small-signal schematic of the regulator:

* the amplifier's transconductance with its second pole, its output
  conductance and capacitance, its supply coupling, its current limits and
  swing, and the reference filter;
* the pass device's transconductance from the gate (a square law through the
  fitted current and slope) and its output conductance, the follower's
  transconductance and output conductance, and the loads and capacitances at
  VS;
* the Miller capacitor and its resistor, the gate's own load, the lift that
  follows the pass current, and the class-AB drive as two high-pass paths into
  the gate, one from VOUT and one from VS;
* VG as a smooth minimum of the stack's level over the output and the input
  less its headroom, with VG's output conductance, its 20 pF and the input's
  injection into it;
* the bleed, the divider and its two taps, and SEL;
* the dropout limit: the pass current stays under 1 mA plus
  (VIN - VOUT - V\ :sub:`DO`)/R\ :sub:`DO`, with V\ :sub:`DO` and R\ :sub:`DO`
  from a block deck at 1 mA and 0.5 mA.

The model bench (``python3 -m model.bench``, bench ``model``) fits all of
these at each corner and range from short decks on the extracted core, then
runs the model and the transistors at the corner's input, 1 mA, 10 and 100 pF,
and compares their rejection at 10 kHz. The decks are listed in the bench data
notes. The same run gave:

.. list-table:: Model against the extracted transistors, rejection at 10 kHz and 1 mA
   :header-rows: 1

   * - corner
     - range
     - input (V)
     - transistors (dB)
     - model (dB)
     - error (dB)
     - amplifier gain (dB)
     - dropout at 1 mA, dropout deck (mV)
   * - tt
     - 1.2 V
     - 3.3
     - 67.71
     - 67.34
     - -0.37
     - 84.1
     - 614
   * - tt
     - 1.8 V
     - 3.3
     - 60.08
     - 61.59
     - +1.51
     - 81.8
     - 659
   * - ss_cold
     - 1.2 V
     - 2.5
     - 42.99
     - 43.94
     - +0.95
     - 77.5
     - 695
   * - ss_cold
     - 1.8 V
     - 3.0
     - 42.34
     - 42.32
     - -0.05
     - 85.9
     - 708
   * - ff_hot
     - 1.2 V
     - 5.0
     - 61.96
     - 61.73
     - -0.23
     - 76.6
     - 539
   * - ff_hot
     - 1.8 V
     - 5.0
     - 60.33
     - 60.21
     - -0.12
     - 85.9
     - 594

The dropout column is the dropout deck's figure, taken with the gate held at
the amplifier's lowest output (bench data notes). It understates the whole
regulator's dropout at ss_cold in the 1.2 V range. There the regulate bench
with a steady input and 1 mA (``signoff sim signoff/oveldo.toml regulate
--corner ss_cold --at sel=0 --at vdd=2.0,2.1,2.2,2.3,2.4,2.5``, commit
1305d97, 2026-12-26) held the output 0.12 to 0.33 % under nominal from 2.5 V
down to 2.1 V in, and 1.39 % under at 2.0 V, where the input stands 0.82 V
over the output.

The model holds for the range, corner and load that it was fitted at, from DC
to about 1 MHz, with inputs from the range's minimum to 5.0 V. Its dropout
limit is fitted 0.5 V under the minimum, but below the minimum the model is
not borne out at ss_cold in the 1.2 V range (Ripple records). Its small-signal
parameters are frozen at the fit's operating point. It leaves out the current
reference and its start-up, the drive's slewing and the pull-down boost, the
adaptive bias's change with the load, the amplifier's poles past its second,
the release clamp (off in regulation) and temperature. Load steps, start-up
and brown-outs need the transistors.

With the planted shorted cascode in error_amp, the same run's fault check
refitted the model from the faulty blocks. The fitted amplifier gain fell from
77 to 86 dB to 42 to 51 dB over the corners, the transistors' rejection fell
to 35.9 dB (tt, 1.8 V range) and the model's to 38.9 dB (ss_cold, 1.8 V
range), so both the psrr row and the model's own row failed. The model's
error stayed within 2.1 dB except at tt (+10.6 dB) and ff_hot (+6.6 dB) in the
1.8 V range, where the faulty amplifier no longer holds the operating point
that the transistors' bench settles in (at ff_hot in the 1.8 V range the
faulty copy does not power up in the psrr bench). The check caught its three
planted faults.

Ripple records
--------------

These records come from the model alone; the rectified input was not run on
the transistors. ``make ripple`` runs the model, fitted at tt, ss_cold and
ff_hot in both ranges, with a full-wave rectified 50 Hz and 60 Hz input from
0.5 V under the range's minimum up to 5.0 V, for 120 ms, 1 mA at nominal
output and 100 pF.
Figures are taken over the last 100 ms. The dropout time is the time that the
output spends more than 1 % under nominal. The run, at commit bc4ca44 on
2026-12-25 (the circuit of the CI run above), gave:

.. list-table:: Rectifier ripple on the model, 50 Hz (60 Hz)
   :header-rows: 1

   * - corner
     - range
     - valley (V)
     - ripple (mV)
     - lowest (%)
     - dropout time (ms)
   * - tt
     - 1.2 V
     - 2.0
     - 1.04 (1.13)
     - 99.92 (99.92)
     - 0 (0)
   * - tt
     - 1.8 V
     - 2.5
     - 1.52 (1.59)
     - 99.91 (99.91)
     - 0 (0)
   * - ss_cold
     - 1.2 V
     - 2.0
     - 3.97 (3.85)
     - 99.72 (99.73)
     - 0 (0)
   * - ss_cold
     - 1.8 V
     - 2.5
     - 12.96 (13.17)
     - 99.44 (99.46)
     - 0 (0)
   * - ff_hot
     - 1.2 V
     - 2.0
     - 2.39 (2.47)
     - 99.88 (99.88)
     - 0 (0)
   * - ff_hot
     - 1.8 V
     - 2.5
     - 2.16 (2.19)
     - 99.87 (99.87)
     - 0 (0)

On the model the output never left regulation, and its dips come at the
valleys, where VG rides on the input. The deepest, at ss_cold in the 1.8 V
range, is 10 mV: there the dropout deck's figure at 1 mA (708 mV) leaves the
2.5 V valley only 8 mV short of the 1.8 V output. No record with a deeper
valley was run, because the model is not fitted below the dropout bench's
input.

The transistors do not bear out the 1.2 V range's record at ss_cold: there a
steady input at the records' 2.0 V valley holds the output 1.39 % under
nominal at 1 mA (the regulate run under Verilog-A model), where the model's
lowest is 99.72 %. From that steady case each 2.0 V valley is expected to take
the circuit's output more than 1 % under nominal. A rectified supply whose
valleys stay at or above the range's minimum is inside the specified input
range.

Plots
-----

The plots were drawn by tools/plots.py, as committed beside them, from the
runs of ``make plots`` and ``make ripple`` at commit bc4ca44: start-up from
both starting states, the load step, rejection and the model's rejection at
tt, the loop gain at the condition with the least phase margin at ff_hot, and
the model's ripple record at ss_cold.

.. image:: plots/load_step.png
.. image:: plots/loop.png
.. image:: plots/psrr.png
.. image:: plots/startup.png
.. image:: plots/ripple.png

The drawn core, from ``make layout_plots``:

.. image:: plots/error_amp_layout.png
.. image:: plots/pass_stage_layout.png
.. image:: plots/feedback_divider_layout.png
.. image:: plots/release_clamp_layout.png

Pending
-------

These stand on the pending list (signoff/pending), which CI prints:

* At the crossing corners (``make crossings``, written up under Crossing
  corners, run at commit c94136f) the step undershoot reaches 156.9 mV in the
  1.2 V range, the release peak 110.4 % at ss_hot, the short release 115.9 %
  at ff_cold, and the clamp's loop falls short at ss_hot, where the clamp
  conveys little.
* Stretch rows: rejection at 1 MHz, the 100 ns load pulse and the line step's
  dip, on its 1 us return to the minimum at no load, miss their limits.
* No output noise bench and no power-down case yet.
