Design notes
============

Each entry is a design failure met while building oveldo, with its cause and
the fix that went in.

Floor of the follower gate stack
--------------------------------

The first gate_bias tied the emitters of two pnp_05v5 followers, one on VOUT
and one on the floor diode, expecting the stack to sit on the higher of the
two. With an ideal amplifier the output stage then held VG near 2.07 V at tt
whatever VOUT was, and the 1.8 V range sagged to 1.47 to 1.69 V.

Cause: emitter-coupled pnp followers select the lower base, not the higher.
The stack was referred to the floor alone.

Fix: an npn_05v5 pair with tied emitters and a 1 uA sink takes the higher of
VOUT and the floor, one VBE down, and three pnp followers climb back up. VG is
then VOUT - VBE + 3 VEB, about VOUT + 2 VEB, and at least 3 VEB - VBE above
ground when VOUT is at zero.

SEL keeper length
-----------------

A single nfet_g5v0d10v5 keeper of L = 40 um gave "could not find a valid
modelname". The kit bins this device up to L = 20 um. Two L = 20 um devices in
series replace it.

Loop without a compensation capacitor
-------------------------------------

The technique intends the amplifier's output pole at the pass gate to dominate
with no compensation capacitor, so the first loop run had none. With the first
amplifier draft the loop bench read phase margins of -36 to -118 degrees over
its 20 conditions at tt, -40 C, with crossovers of 3 to 26 MHz. With the bleed
alone it read -84 degrees at 10 pF and -36 degrees at 100 pF from 2.5 V, and
-90 and -38 degrees from 5.0 V. This confirms the design review's
finding: with the pass saturated and only the bleed and divider flowing, the
output pole at VOUT falls to a few kHz and meets the gate pole.

Current-buffer capacitor into the folding node
----------------------------------------------

The plan's fallback, a capacitor from VOUT into the output-side folding node,
was tried at 2, 4 and 8 pF. The margin stayed between -6 and -45 degrees with
crossovers of 9 to 40 MHz.

Cause: the capacitor closes a fast local loop (VOUT, capacitor, folding node,
cascode, gate, pass) whose bandwidth is about gm_pass Cc / (Cgate CL), while
the cascode node adds a pole near gm_cascode / Cc. Keeping that local loop
stable asks for a small Cc, and keeping the outer loop's crossover under the
output pole asks for a large one. Over the 370-to-1 range of CL / gm_pass
between 10 pF at 1 mA and 100 pF at the bleed alone, no value does both.

Fix: a Miller capacitor (24 pF, later 28 pF) from the pass gate to the pass
drain, inside pass_stage. The pass and the capacitor form a one-pole local loop, and the
outer loop's non-dominant pole sits near gm_pass / CL. The folding-node port of
the amplifier was removed.

Miller capacitor on the load side of the probe
----------------------------------------------

With the capacitor first drawn from the gate to VOUT, the loop gain measured at
the pass drain climbed from 0 to +90 degrees and on to +260 degrees, and the
bench printed margins such as 431 degrees. The path VOUT, divider, amplifier,
gate, capacitor and back to VOUT does not cross the probe, and it gives the
loop gain a right-half-plane pole, so no margin can be read. The capacitor now
ends on the pass drain, on the driver side of the probe, where every path
through it crosses the break. The loop measurement also prints -180 for any
crossing with a phase above 0 degrees, with a unit test.

Positive loop through the gate stack
------------------------------------

With the Miller capacitor alone the margin was 34 to 82 degrees at the 2.5 V
minimum input but near 0 degrees at 5.0 V. At 5.0 V the mirror feeding VG is
saturated, so VG follows VOUT through the stack, VS follows VG, and the pass
current rises with VOUT: a positive loop inside the output stage with a DC gain
of tens. Holding VG at its operating point in a test deck restored 33 degrees,
and holding the stack's input restored 87 degrees.

Fix: VOUT reaches the stack through a low-pass filter of about 0.93 MOhm
(res_high_po, 0.35 um by 1000 um) and 10 pF, a corner near 17 kHz. The base
current of the npn follower drops about 25 mV across it. The first try of
this filter showed no change because the resistor had been drawn 70.7 um by
70.7 um (about 325 Ohm) by an editing slip. With the intended size the worst
margin at tt rose to 35 degrees, and with the 24 pF Miller capacitor to
45 degrees at every corner.

A second operating point at ss, 125 C
-------------------------------------

The loop bench's operating point at ss, 125 C, 2.5 V and a 1 mA current load
came out with VOUT at 0.07 V, the gate at 0 V and the pass carrying exactly the
load. The transient benches regulated at the same point.

Cause: with the floor one VEB above ground, VG at VOUT = 0 was only
3 VEB - VBE, about 1.5 V at 125 C, so the follower gave the pass too little
source voltage to carry more than the load. A current-source load then holds
VOUT down, and the operating point solver found that state.

Fix: the floor is two VEB above ground (a diode and a follower, each fed 1 uA).
At VOUT = 0 the stack now holds VG near 2.1 V at that corner. For the 1.2 V
range at -40 C and 27 C the floor is above VOUT, so the stack follows the floor
there and the pass sees more VSD.

Lowest loop frequency
---------------------

At ss, -40 C and 5.0 V the loop gain at 1 Hz had a phase of -46 to -49
degrees, because the dominant pole sits near 1 Hz, and the low-frequency check
rejected the run. The AC sweep now starts at 1 mHz.

Supply rejection at the minimum input
-------------------------------------

Supply rejection at 10 kHz and 1 mA was 26 to 29 dB at 2.5 V and 3.0 V (tt,
ss_cold) and 48 to 64 dB at 5.0 V. At the minimum input the gate bias mirror is
out of headroom and VG sits on VIN, so VS follows VIN and only the loop gain at
10 kHz rejects the ripple. With the Miller capacitor the crossover is 0.1 to
0.4 MHz, so that loop gain is about 30 dB. Attempts so far:

1. The first cut (Miller capacitor only): 28.9 dB at tt, 1.2 V range.
2. A longer and wider follower (L = 2 um, W = 400 um), to raise its output
   resistance: 28.9 dB, no change, which showed that VG and not the follower's
   drain carries the ripple.
3. Adaptive bias: a 1:200 copy of the pass current, doubled, drawn from the
   amplifier's bias input, so the amplifier's currents and bandwidth rise with
   the load. Rejection rose to 43.6 to 63 dB and the load-step undershoot fell
   to 144 to 240 mV, but the loop bench read a negative real loop gain at low
   frequency in 14 of 20 conditions. The path gate, copy, bias input and
   amplifier output closes a loop that does not cross the probe. Its gain is
   the amplifier's open-loop gain times the offset that the bias current moves,
   and its sign is not set by design.
4. The same adaptive bias with a lift on that inner loop. One pass finger
   (1/50 of the pass) is the copy, half of its current is drawn from the
   amplifier's bias input, and about 2% of it is mirrored into a small PMOS
   that lifts the gate, so a lower gate means more lift. This note first
   called the inner loop degenerative on that ground. A probe at the sense
   finger's gate later read T of -0.012 to -0.026 at 1 mHz: the loop is
   regenerative, but far too weak to matter (|T| at most -24 dB). The
   inner-loop bench now measures it directly (see Inner loops below). The
   loop gain at the drain probe is positive at low frequency in every
   condition. The lift costs at most about 0.4 uA at 1 mA, which the loop
   takes as an offset of a few mV. The copy also raises the amplifier's bias
   at light load, so the Miller capacitor went from 24 to 28 pF to keep the
   margin at the bleed alone.

With the fourth change the worst rejection at 10 kHz is 41.3 dB (ss_cold, 1.8 V
range, 3.0 V) and the row is met. The crossover at 1 mA is now about 2 MHz.

Unsettled operating points
--------------------------

With the adaptive bias, the loop bench's operating point came out at 1.45 V
(tt, -40 C, 1.8 V range, 3.0 V, no load) and at 0.43 to 0.53 V (ss_cold, 1.2 V
range, 30 uA). A separate deck found the regulating point at once. ngspice had
failed to converge and finished the operating point with its default 10 us
transient, which leaves the 9 us and 17 us filters in the amplifier and the
gate bias unsettled: the filtered reference sat at 0.456 V instead of 0.6 V.
The loop and supply rejection benches now set that transient to 300 us
(optran), give nodesets for the output and the two filter nodes, and record
the filtered reference. The measurement fails a condition whose reference is
not within 1% of 0.6 V, with unit tests.

Start-up overshoot
------------------

The first start-up runs peaked at 116 to 134 % of nominal. All nodes start at
zero, so the pass gate starts at 0 V and the pass is fully on. The gate bias
mirror lifts VG within a few microseconds, while the amplifier, still waiting
for its bias, has to slew the gate and the Miller capacitor.

Fix: a reference filter in the amplifier (0.93 MOhm and 10 pF, about 9 us)
that starts from zero with the supply and acts as a soft start, and a 10 pF
capacitor on VG so that VG rises at about 0.2 V/us. That left 113.7 % at
ff_hot (1.8 V range, 3.3 V ramp, bleed alone). With the adaptive bias above the
amplifier takes the gate faster, and the worst peak is 105.2 %.

Ring-down stimulus
------------------

The ring-down run first stepped the reference by 10 mV. Once the reference
filter was in, the step reached the loop as a 9 us exponential and the
overshoot read 0.2 %, which no longer tests the loop. The ring-down now steps
the load from 10 uA to 12 uA with a 50 ns edge and reads the rebound past the
final value as a share of the dip.

Load-step undershoot
--------------------

A 10 uA to 1 mA step with a 1 us edge dips the output by 157 to 260 mV against
the 150 mV limit (worst ff_hot, 1.2 V range). At ff_hot the output falls
160 mV in the first 200 ns and reaches its lowest point 0.4 us into the edge,
when the load is only 0.4 mA. Just before the step the pass carries about
30 uA, so its gate has to move about 0.2 V and the follower's VGS grows by
about 0.1 V before the pass carries 0.4 mA. The Miller capacitor couples about
0.9 of the output's dip to the gate, which leaves a dip near 0.3 V unless the
amplifier moves the gate first, and the loop's crossover at that load is only
0.1 to 0.4 MHz. The adaptive bias brought the worst case from 351 mV to 260 mV.
The row stays open.

Current reference
-----------------

- A plain beta multiplier could not hold its current within 40 % over the
  corners: the threshold cancels in the loop's VGS difference, which only
  rises with temperature, and res_high_po's coefficient is positive too. A
  stacked diode device was added, so the loop is VGS plus a VGS difference, and
  every corner is within about 25 % of 2 uA.
- Weak-inversion output devices moved 9 % from 2.5 V to 5 V when mirrored
  from the stack branch. The outputs now come from a separate cascoded branch.
- The cascode bias had a second DC solution at half or zero current when its
  sink sat on the cascoded branch. The sink is now gated from the uncascoded
  stack.
- L = 2 um cascodes showed impact-ionisation current at ff, 5 V, 125 C, which
  raised IAMP by 33 % from 2.5 V to 5 V. Cascodes are L = 5 um.
- The start-up pull-up drew 0.5 uA at 5 V and kept the injector on. It is now
  a stack of ten L = 20 um devices gated from the stack top.
- Injecting into the stack stalled start-up for over 40 us at ss, -40 C. The
  injector now pulls the PMOS mirror gate low.
- The start-up bench's current rang from point to point with trapezoidal
  integration and never settled. The bench uses Gear integration.

Error amplifier
---------------

- A plain folded cascode caps its output current at the tail and top
  currents, under the 6 uA that the pass gate needs. It is a recycling folded
  cascode with 1:4 mirrors, 8 to 10 uA of output current at about 12 uA.
- With OUT at 0.15 V the gain at ss stopped near 34 dB, because the 5 V NMOS
  output resistance collapses there. Wide cascodes and a folding level that
  tracks temperature bring the floor to 0.146 V at ss.
- PMOS model bins near L = 2 um carry 1.5 to 3 % impact-ionisation current at
  1.5 to 1.8 V and cut the gain at ss to 55 dB. The pair uses L = 1 um and the
  rest L = 3 um or more.
- Impact ionisation in the PMOS cascode cut the gain at 5 V. Its n-well is
  tied to its own source.
- A resistor in the self-biased PMOS cascode mirror put a pole near 4 to
  6 MHz. The PMOS cascode gate has its own 1 uA diode branch.

Dip-triggered amplifier bias
----------------------------

To shorten the load-step dip, a 10:1 copy of a 50 nA PMOS diode on VIN, its gate
stepped from VOUT through 5 pF, added its current to the adaptive-bias copy, so
a fast dip raises the amplifier's bias within the load edge. The undershoot
only fell from 260 to 244 mV at ff_hot (1.2 V range) and from 198 to 192 mV at
tt, while the worst phase margin at tt fell to 44.1 degrees. The dip happens in
the first 0.4 us of the edge, before the extra bias has moved the gate through
the 28 pF Miller capacitor. The change was taken out.

Gate-bias mirror resistor
-------------------------

The gate-bias mirror was drawn as a wide-swing mirror whose cascode gates sat
about 0.22 V under the mirror gates, across a 111 kOhm res_high_po. The same
editing slip that shrank the stack filter's resistor set this one to 70.7 um
by 70.7 um, about 325 Ohm, and the runs up to commit 5f84049 used it. The
mirror then worked as a low-voltage cascode with about 0.2 V across its
mirror devices, set by the cascodes' four times larger W/L, and delivered its
2 uA within 1 %. A check at 3.3 V showed that the intended resistor needs
about 0.15 V more headroom, which would let VG fall onto VIN at a higher
input. The resistor was taken out and the mirror is now that low-voltage
cascode by design.

Benches and the corner's input
------------------------------

The first whole sign-off run could judge only four of seventeen rows. signoff
refused every deck that did not use the corner's input {vdd}, because the
benches evaluate at the range's minimum input and 5.0 V only. The decks now
also evaluate at the corner's own input (vdd, or vin_1v8 for the 1.8 V range)
where it differs from those two: an extra loop, rejection and load-step input,
an extra dc plateau at 1 mA and an extra start-up ramp. The quiescent bench
ramps to vdd, which is 3.3 V at tt, the only corner of its row.

The brown-out and line-step rows met the same refusal in their first whole
run: their deck swings the input between fixed levels and never uses {vdd}.
Those rows now say so in their reason, because the corner's own input plays
no part in them.

Phase margin with room for wiring
---------------------------------

The first cut's worst margin was 45.5 degrees (ff, -40 C, 5.0 V, bleed alone,
100 pF, crossover 349 kHz), and wiring on GATE, VS and FB would have taken it
under 45. The loop gain there fell 33 degrees between 200 kHz and 500 kHz, so
the output pole and not the FB node (37.5 kOhm against about 0.6 pF, a pole
near 7 MHz) was the cost. A nulling resistor in series with the Miller
capacitor moves its zero into the left half-plane. With the 28 pF capacitor,
5 kOhm (res_high_po, 1 um by 15 um) gave 59.2 degrees at that condition and at
least 57 at every condition at tt, ss_cold and ff_hot. 10 kOhm gave 71 degrees
there but a second crossover near 28 MHz at 10 pF with 2 dB of gain margin,
because the resistor and the gate capacitance add a pole near 9 MHz.

Amplifier cascode bias from a fixed current
-------------------------------------------

The review of the first cut found the amplifier's PMOS cascode bias starved at
1 mA, because its branch scales with IAMP. Feeding both cascode-bias branches
from a fixed 1 uA output of the current reference cut supply rejection at
10 kHz at ss_cold from 41.3 dB to 35.3 dB (1.2 V range) and 32.4 dB (1.8 V
range). Fixing only the PMOS side gave 42.9 dB and 29.8 dB. The amplifier's
branch currents rise about eight times with the adaptive bias, and cascode
gates that stay put squeeze the mirror devices under them into triode at high
current, which the tracking bias avoids. Both branches stay on IAMP.

A 1 um by 2 um PMOS cascode diode (instead of 1 um by 8 um) kept CASCODE_P
further from ground at high IAMP. On the amplifier's own bench it left the
output mirror in triode at rest, with 26 to 37 mV across it, and the open-loop
gain at 2 uA fell to 59.7 dB at ff_hot (the block's row asks 60 dB). The same
bench with IAMP at 17 uA, about what 1 mA gives, showed no gain lost to the
first cut's diode wherever OUT sits in operation (61 to 86 dB for OUT from
0.5 V to 1.5 V at 3.0 V in). The gain limit at 1 mA is the NMOS side near
the output floor (23 to 36 dB at OUT = 0.2 V), not the PMOS cascode, so the
first cut's 1 um by 8 um diode stays. The dc bench prints the output-side
headroom at each plateau. At 1 mA, ss_cold, 3.0 V, 1.8 V range, on the
extracted amplifier: folding sink 0.16 V, NMOS cascode 0.81 V, PMOS cascode
0.98 V and output mirror 1.05 V. It prints these voltages, not the margin to
each device's saturation voltage, because the extracted devices are renumbered
and their operating-point quantities cannot be read by name.

Class-AB gate drive
-------------------

The load step asks the pass gate to fall 0.45 to 0.55 V within about 0.35 us:
the follower's VGS grows by up to 0.23 V from 30 uA to 1 mA (ff_hot, 2.5 V),
and the pass needs about 0.3 V more VSG. The amplifier moves the gate against
the Miller capacitor at only 0.3 V/us. A behavioural check with an ideal
current of k d(VOUT)/dt into GATE gave 147 mV at ff_hot for k = 20 pF and
108 mV for k = 40 pF, so the drive needs about 40 pF of effective coupling.
This mechanism's attempts are counted afresh.

1. Two common-gate devices (NMOS and PMOS) carry the current of 10 pF each
   from VOUT into GATE, with 1 uA of standing current from VS through both
   into GND, biased by matched replicas on 100 kOhm degeneration. With the
   28 pF Miller capacitor: 132.6 mV at tt and 186.7 mV at ff_hot (1.2 V range),
   but supply rejection at ss_cold fell to 30.4 to 33.3 dB. At its standing
   current the drive conveys its capacitor's current in full above a few kHz,
   so in the small-signal loop it is more Miller capacitance and costs loop
   gain at 10 kHz. The Miller capacitor went down to 18 pF so that the total
   stays near the first cut's, and the copy of the pass current drawn from the
   amplifier's bias input went from half to three quarters, which raises the
   loop gain at 1 mA. The full copy gave 45.8 to 47 dB but left a peak near
   30 MHz at ss, 5.0 V, 1 mA, 100 pF, where the inner-loop bench read 5.6 and
   15 degrees; a 5 pF filter on the copy cut the main loop to 40 degrees
   instead. With 20 pF on each half, an 18 pF Miller capacitor and a 4 kOhm
   nulling resistor: 107 mV at tt, 158.5 mV at ff_hot (1.2 V range) and
   152.0 mV (1.8 V range), release peak 116.6 % at ff_hot; rejection 42.8 dB
   worst. A follower of 400 or 800 um instead of 200 um gave 154 and 153 mV,
   because the follower's VGS step at 125 C is mostly weak inversion.
2. The PMOS half hung from VIN instead of VS. VS rises as the load falls and
   turned the PMOS half off during a release, and on a load step it turned it
   on against the pull-down. Transients improved (147 mV and 112.1 % at ff_hot,
   1.2 V range) and rejection at ss_cold held at 42.1 dB, but the loop bench
   read a negative real loop gain at its lowest frequency in 12 of its 30
   conditions at tt, -40 C, 1.2 V range (2.5 V from 300 uA up, 5.0 V from
   30 uA up): T has a right-half-plane pole near 100 Hz, from a loop that the
   drain probe does not cross. Its cause was not found, and
   the change was taken out.
3. A pull-down boost that is off at rest. A second common-gate NMOS with
   0.5 uA of standing current and its own 10 pF feeds a PMOS mirror that first
   meets a 1.5 uA threshold sink; only the excess reaches an NMOS mirror that
   sinks eight times as much from GATE (later four times, see The pull-down
   boost's own loop). Supply ripple never crosses the
   threshold, so rejection and loop margins are those of attempt 1. The
   undershoot at ff_hot fell to 118.9 mV (1.2 V range), under the 130 mV aimed
   at for wiring; with the 2 kOhm nulling resistor that the extraction later
   asked for (next entry) it is 127.3 mV. A matching pull-up boost on VS left the release peak at
   116.5 %, for the same reason as attempt 2, and was left out. With both
   boosts on VIN the release peak was 109.5 % at ff_hot but the loop bench
   failed as in attempt 2, and supply rejection at ff_hot fell to 29 dB.

The release peak (row release_peak, at most 110 %) stays open after these
three attempts.

Inner loops
-----------

The drain probe does not cross the Miller loop, the adaptive-bias loop or the
gate drive's loop. pass_stage brings their break points out (MILLER, SLEW, and
ADAPT against the amplifier's IAMP), oveldo_core joins them, and the
inner-loop bench opens each in its own copy of the regulator with the main
loop closed. These loops do not start from a positive DC gain: the Miller and
drive loops start from zero through a capacitor, and the adaptive loop from a
small negative value (about -0.0004 at 1 mA, regenerative as the review
found). The bench therefore reads the margin as the angle between T and -1 at
every crossing of |T| = 1, rising or falling, and prints 180 degrees where
|T| stays under 1. At its standing current the drive conveys less than while
slewing, so the bench forces 10 uA more through each common-gate device. The
pull-down boost is off at rest there; its loop, with the boost conveying, has a
bench of its own (see The pull-down boost's own loop).

Gate-bias mirror at the minimum input
-------------------------------------

At the minimum input the stack asks for more than VIN, so VG sits on VIN and
the mirror's outputs lose headroom. A probe of the branch currents at 1 mA
found every lower branch within 5 to 10 % of 1 uA at tt, ss_cold and ff_hot,
except the branch that feeds middle_upper at ss_cold, 2.5 V: 0.63 uA with
0.11 V across it. An uncascoded mirror device there gave 0.77 uA at 2.5 V but
1.40 uA at 3.0 V. The branch current moves middle_upper by about 10 mV and VG
not at all, since VG sits on VIN there, so the cascoded branch stays.
Rejection at the minimum input comes from loop gain, at least 42.8 dB on the
schematic.

Floor of the gate stack in the 1.2 V range
------------------------------------------

The two-VEB floor sits above a 1.2 V output at tt and ss_cold (1.36 V and
1.62 V), so in the 1.2 V range VG follows the floor there and the pass sees
up to 1.44 V across it at 5.0 V. A floor under 0.97 x 1.2 V at every corner
would be one VEB at -40 C, and one VEB let a 1 mA current load hold VOUT near
zero at ss, 125 C (see A second operating point at ss, 125 C). The floor
stays. The extra VSD costs only headroom at inputs well above the minimum.

Miller loop on the extracted core
---------------------------------

The first whole run with the drawn core read a Miller-loop margin of 40.1
degrees at ss_cold, 3.0 V, 1 mA, 10 pF (1.8 V range), against 48.6 on the
schematic. At 1 mA and 10 pF that loop crosses near 50 MHz, and the nulling
resistor with the gate's capacitance (112 fF of extracted wiring on GATE
against the 20 fF estimate) adds a pole close to it. 3 kOhm gave 48.2 degrees
there; 2 kOhm (1 um by 6 um) gives 57.4 degrees, while the main loop's worst
margin went from 58.6 to 55.0 degrees and the undershoot at ff_hot from 115.9
to 127.3 mV.

Brown-out peak
--------------

After a brown-out from 5.0 V to 1.5 V and back in 1 us, the output peaked at
115.3 % (ff_hot, 1.2 V range, no load, drawn core extracted) right as the
input returned, although at no load the 1.2 V output had stayed in
regulation throughout. Records of the internal nodes showed two causes. First,
VG had been held at the input (1.5 V) and rose 0.6 V within about 2 us of its
return, lifting VS under a pass gate that the Miller capacitor held. Second,
the diode gates of the current reference lagged the rising input (its PMOS
gate by up to 0.2 V, the 0.2 uA cascode gate by about 1 V), so every mirrored
current surged during the edge: IBLEED rose 0.4 V, the gate drive's bias
pulled GATE down through the pull-down half and the boost, and VG rose faster
still.

Fix, as one attempt: 2 pF from VIN to the reference's PMOS gate and 1 pF from
VIN to its cascode gate hold their VSG through the edge (115.3 to 112.2 %
alone), and the VG hold-off capacitor is 20 pF instead of 10 pF, so VG rises
at 0.1 V/us (107.9 %). With both, the peak is 104.4 to 108.9 % over the three
corners and both ranges (worst ff_hot, 1.8 V range, where the output does drop
out); brownout_recovery is 6.8 to 23.9 us. The same run gave line_step_dip
85.1 % (from 81.9 %) and rejection at 1 MHz 22.7 dB worst (from 16.2 dB),
start-up settling 59.8 us worst, and left the other rows where they were.
pass_stage grew from 79 124 to 90 329 um2.

The pull-down boost's own loop
------------------------------

The boost is off at rest, so the inner-loop bench read the drive loop without
it. A bench of its own (boost_loop) forces 2.5 uA more through the boost's
common-gate device, past its threshold, as while VOUT falls at 0.25 V/us, and
returns the excess that then leaves GATE by a fixed source, found by a first
operating point in which a source on FB against the reference carries it.
A first servo, 1 A/V behind an RC filter of about 1e12 s, left the output at
2.3 to 2.4 V in the 1.8 V range (tt and ss_cold) in the runs of attempts 1 and
2 below. An unfiltered, unlimited 1 A/V source, as a fourth regulator in the
inner-loop deck, left it at 1.48 V at ss_cold, minimum input, and a failed
operating point there took the other inner-loop rows with it. The source is
now limited to 60 uA, and the bench is a deck of its own. The boost as built (eight times
the excess into GATE) read 21.1 degrees at ff_hot (1.2 V range, bleed alone,
10 pF) and 27.6 degrees at tt: its gain peaks near 16 dB and crosses at about
3 MHz, after the regulator's own response has turned the phase by more than
110 degrees. Three attempts, on the schematic first:

1. 10 kOhm in series with the boost's 10 pF: 35.9 degrees at tt and 28.9 at
   ff_hot; undershoot 134.7 mV at ff_hot.
2. 20 kOhm: 44.0 at tt, 36.6 at ff_hot, 47.9 at ss_cold; undershoot 141.2 mV.
3. The boost's output mirror four times its diode instead of eight, with no
   resistor: 47.5 degrees worst on the schematic (ff_hot), and on the
   extracted core 51.1 to 67.1 degrees over the corners and ranges. The
   undershoot at ff_hot rose from 127.3 to 138.7 mV (limit 150).

The third is built. At the crossing corners (doc/crossings.rst) it costs the
undershoot its margin: 156.3 mV at ff_passives_high and 153.4 mV at ss_hot
(1.2 V range), against 140.9 and 139.6 mV at eight times. A lower boost
threshold lets the boost act at a gentler fall without raising the gain of its
loop: 1 uA instead of 1.5 uA gave 151.6 and 147.2 mV there and 132.4 mV at
ff_hot, with the boost's own loop at 46 degrees at both; 0.75 uA let the boost
convey at rest at ff, 125 C, 5.0 V, where the common-gate device's standing
current rises, and the output stood 3 % high at light load. The threshold
stays at 1.5 uA, and the undershoot at those two crossing corners is listed as
missed.

Model's rejection without the drive's pull-up coupling
------------------------------------------------------

The first fit of the Verilog-A model gave the gate node the amplifier, the pass
device, the Miller capacitor and the class-AB drive as a high-pass from VOUT
alone. At ss_cold in the 1.8 V range (3.0 V, 1 mA) the model read 44.73 dB at
10 kHz against 42.23 dB for the transistors, 2.5 dB optimistic, although VG, VS
and the gate agreed with the transistors to 0.1 dB. The fit had put 7.5 pF at
the gate to ground, far more than the pass gate's 1 pF, and the gate pin's
current in the deck with VG excited was 12 degrees off the fit at 10 kHz.

Cause: the drive's pull-up half hangs from VS. Its source sits behind 100 kOhm
from VS and 20 pF from VOUT, so when VS moves the source lags it and the
common-gate device pulls current out of the gate in proportion to VS's rate of
change. The output's ripple at 10 kHz is what the amplifier needs at its input
to make the gate follow VS, so every current at the gate counts.

Fix: a second high-pass term, from VS into the gate, with the drive's own time
constant, fitted at the gate pin with the others (16.3 pF at ss_cold). The
gate's capacitance to ground fell to 0.75 pF and the error to 0.2 dB; over the
three corners and two ranges the error is -1.8 to +1.8 dB.

VG's output conductance from the feed-through
---------------------------------------------

The model's VG node was first fitted from the deck with the loop open alone:
VG's output conductance, the line term and a capacitance from the input
together, from VG's response to the input. Where VG regulates (tt and ff_hot)
that response is 50 dB down and rises with frequency, and the fit returned a
negative conductance. At ss_cold in the 1.2 V range the fit of the output's
path into VG found a right-half-plane pole.

Cause: with VG regulated, its conductance multiplies a response of a few mV per
volt and is lost in the rise that the current reference's supply-step hold
gives (a current in proportion to the input's rate of change). At ss_cold,
-40 C, VG sits on its floor of two emitter-base drops over the 1.2 V output,
so it does not follow the output at all.

Fix: the gate-bias deck measures VG's output conductance with a current into
VG at the corner's input, and the feed-through deck fits only the line term
and the input's injection into VG, which the model carries as a current in
proportion to the input's rate of change. The gate-bias deck reports how far
VG follows the output, and fits the filter only where it does.

Linear pass device in the ripple record
---------------------------------------

The first ripple record (ss_cold, 1.2 V range, the input from 1.75 V to 5.0 V)
took the model's output to -2.4 V. The pass current was linear in the gate
drive about the fit, so it went negative when VS fell 1.2 V with the input,
and the ideal 1 mA sink then pulled the output under ground.

Fix: the pass device follows a square law through the fit's current and
transconductance, the ripple load is a resistor that draws 1 mA at nominal,
and the valley sits 0.5 V under the range's minimum, where the dropout bench
runs. With the square law the model bench at ff_hot in the 1.2 V range then
read 98.5 dB: the operating point had settled with the pass off and the 1 mA
sink holding the output at -1.6 V. The model decks now set the output near
nominal for the operating point, and the model bench fails when the model's
output is not within 3 % of nominal.

Gate servo in the model's block decks
-------------------------------------

The output-stage deck first set the pass gate with a behavioural source of
1e5 V/A on the held output's current. It left 6.2 uA in the held output at
ss_cold, 0.6 V of gate error. At 1e8 V/A the error is a few nA, but the
source then also drove AC current through its 1 GH inductor into the gate,
8 uA per volt at 10 Hz, which read as a 132 nF gate capacitance through the
current of the gate's hold source.

Fix: the gate and VG pins read their currents through 0 V sources of their
own, between the hold and the pin, so the servo's current never reaches the
measurement. The model bench fails when the servo leaves more than 0.1 uA in
the held output.

Planted cascode fault that did not fail its row
-----------------------------------------------

A short on error_amp's output-side PMOS cascode was tried first as the planted
amplifier fault. It cut the amplifier's open-loop gain at tt from 72.9 to
59.7 dB, but the supply rejection at 10 kHz moved by less than 1 dB at the
range's minimum input, where the row is decided (41.9 dB at tt and 41.8 dB at
ss_cold, against 42.8 and 42.2 dB), so the row still passed.

Cause: at 10 kHz and the minimum input, the output's ripple is set by the
amplifier's transconductance against the gate's capacitive load, because VG
rides on the input and the gate must follow VS. The DC gain plays no part
there.

Fix: the planted fault shorts the output-side NMOS cascode instead. The gain
falls by about 25 dB and the rejection to 35.9 to 38.3 dB at tt and ss_cold.

Operating points of the loop benches
------------------------------------

CI noted that the loop and inner_loops benches reached some operating points
only through ngspice's transient fallback. Their logs placed them at 2.5 V and
1 mA in the 1.2 V range at -40 C: the loop bench at ff_hot and ss_cold, and
inner_loops at ss_cold. At ss_cold the loop's op of that condition converged
by source stepping while the first ac run fell back on the transient, so the
two probe runs behind one loop gain came from separate solutions. In 24 runs
of the old decks (loop, inner_loops and boost_loop at the three corners in
both ranges, the loop at -40 and 125 C), 176 of 1232 operating points
converged by Newton alone, 1042 needed gmin or source stepping and 14 the
transient.

Cause: the decks seeded only the output, the filtered reference and the gate
bias's filter. Newton lost its way in the amplifier's diode-connected side and
in the current reference's start-up pull-up, ten long devices in series whose
nodes carry a few nanoamperes. At ss_cold, 2.5 V and 1 mA, nodesets on the
nets between the blocks were not enough, and one more on the amplifier's
diode_left or mirror net let Newton converge. At ff_hot, 3.0 V and -40 C in the
1.8 V range, 33 seeds without the pull-up were not enough, and its lowest node
made the difference. The
stepping methods also stop at the edge of their tolerance. At ss_cold, 5.0 V,
-40 C and no load in the 1.2 V range the old op left the pass gate 0.84 mV from
the solution found with reltol at 1e-7, which was worth 0.25 degrees of phase
margin. The seeded op lands on that solution.

Fix: the decks seed 42 nets of each regulator, as Bench data describes under
"Operating points of the loop benches". Each input voltage starts from a
300 us transient from all nodes at zero and no load, the loads follow in
steps, and both ac runs start from their load's op. Every op and ac analysis
at tt, ss_cold and ff_hot then converged by Newton, except boost_loop's first
op with the servo on after each transient, which takes gmin or source
stepping. Two first attempts failed. A transient seeded from the previous
input's 1 mA solution stopped with "Timestep too small", so every transient
starts from zero, and in inner_loops the step from no load straight to 1 mA
defeated Newton, gmin and source stepping, so the loads between are solved
too. Where the old decks had fallen back, the 300 us transient had settled,
and those margins agree with the new ones within 0.01 degrees. Elsewhere the
margins moved by at most 0.25 degrees, the loop's worst at ss_cold in the
1.2 V range from 55.88 to 55.67 degrees. The same 24 runs took 986 s in all
against 1378 s before. Only inner_loops at ff_hot took noticeably longer,
by up to 16 %.

Release clamp
-------------

The load release (1 mA to 10 uA in 1 us into 100 pF) peaked at 114.5 % at
ff_hot and about 117 % at the crossing corners, and an ideal 0.6 mS sink above
103 % brought ff_hot only to 110.0 %, with the drawn core around it. The
clamp is a new mechanism, so its attempts are counted afresh. Each was run on
the schematic clamp with the drawn core extracted around it, ff_hot, 1.2 V
range, 2.5 V, unless stated.

1. A PMOS pair on the clamp's own tap against VREF with a 2 uA tail, the
   difference of its two drain currents mirrored 1:50 into the sink, a copy of
   that current into the amplifier's bias input and a copy into the boost's
   common-gate source to hold it off. The clamp's gain was 0.29 mS and the
   release peak 113.3 %. The copy into the amplifier's bias turned the gate so
   hard that the output then fell to 86 % within 1.5 us.
2. A 4 uA tail, a wider pair in weak inversion and a small sink in strong
   inversion (about 190 times its diode) raised the gain to 1.7 mS and the
   peak fell to 107.2 %. The clamp's own loop at 10 pF then read 10 to 25
   degrees (14 at ss_cold, 5.0 V), because the pair's drain capacitance sat on
   the node that drives the sink. Feeding the boost's common-gate source to
   hold it off pushed that current through the boost's 10 pF into VOUT, which
   raised the release peak from 107.4 to 109.9 %, and the copy into the
   amplifier's bias raised the short-release peak from 113 to 126 %.
3. As built: ground-gated PMOS cascodes keep the pair's drains off the excess
   node, 50 fF from the sink's drain to its gate splits the two poles, the
   hold-off shorts the boost's output mirror (port BOOST_HOLD of pass_stage)
   instead of feeding its source, and nothing reaches the amplifier's bias.
   With the sink at 190 times its diode the extracted clamp read 38 degrees at
   100 pF in the clamp_loop bench (tt and ff_hot, 1.2 V range), where its
   crossover near 2.6 MHz met the main loop's. The sink is now 95 times its
   diode (10 um), which read 51 to 79 degrees there, and the release peak on
   the schematic clamp is 107.1 % at ff_hot, 108.0 % at tt, 108.6 % at
   ss_cold and 109.0 % and 110.2 % at ff_passives_high and ss_hot.

The clamp's loop is measured with the main loop regulating and the clamp made
to convey by a reference 20 mV low. Pushed above its trip point by a current
into VOUT, with the pass off, the clamp alone holds the output and its loop
read only 13 to 45 degrees over tt, ss_cold and ff_hot (the drawn clamp with
its first sink). That state needs current forced into the output, which the
specification's 0 to 1 mA load never does, so it is not a row; the datasheet
states it.

Output short release
--------------------

Releasing a 100 us output short at 5.0 V peaked at 120.3 % at ss_cold. During
the short the amplifier holds the pass gate at ground, and on release VS
recovers from 1.8 to 2.6 V while the gate follows the output through the
Miller capacitor, so the output rises until the pass's VSG falls to its
threshold. A sink on VOUT cannot catch this: the charge arrives within 60 ns,
and an ideal 20 mS sink of 5 mA still left 109.0 %.

Cause: the sense copy follows the pass current to about 250 uA in the short,
so the adaptive bias drives the amplifier at ten times its normal current, and
at the release its pull-down holds the gate against the Miller capacitor and
the drive.

Attempts:

1. A current limit from the sense copy lifting the gate at four times the
   load: the strong lift pulled the gate up through the Miller capacitor and
   kicked the output to 132 %.
2. A gate floor, a native follower from VS under a replica of the pass: it
   held the short to 3 to 13 mA, but the native device's threshold spread the
   limit from 1 mA at ff_hot (where it cut into the 1 mA load step) to 13 mA
   at ss_cold (113 %).
3. 5 kOhm in the sense finger's source capped the copy and gave 106.2 % at
   ss_cold, but the adaptive bias fell by half at 1 mA and supply rejection at
   ss_cold dropped from 42.2 to 36.1 dB (1.8 V range, 3.0 V). Restoring the
   copy's share brought the short release back to 119 %, and a sharp cap on the
   amplifier's bias input (a native clamp under a long replica diode) left
   116 to 118 %.

Fix: a native cascode with its gate on VOUT between the copy's output mirror
and the amplifier's bias input. With the output short it cuts the adaptive
bias off, and in regulation it is a cascode with its gate 1.2 V or 1.8 V high.
The short release is 107.0 % at ss_cold on the schematic pass stage, supply
rejection 42.7 dB, and the release peak 105.9 % at ff_hot.

Start-up with the reference present
-----------------------------------

Started from the operating point at no input, where the bench reference has
already charged the amplifier's 10 pF reference filter, the 10 us ramp to
3.3 V peaked at 111.9 % at ff_hot (1.2 V range). The filter was the only soft
start, and it worked only when it started empty. With the clamp the same ramp
peaks at 105.7 %, and the startup bench runs every ramp from both states.

Seeds and the planted cascode short
-----------------------------------

With the release clamp and the gated adaptive copy in place, the loop
benches' seed lists still named the boost mirror by its inner net, which had
become the pass stage's port BOOST_HOLD, and left the clamp's nets and the
copy's gated node unseeded; they now seed the joined net and those nodes. The
psrr bench fell back on ngspice's transient for its operating points at
ss_cold, so it took the loop bench's seeds from a shared list. CI then caught no failure
from the planted short of the amplifier's output cascode: in the faulty copy
the amplifier's folding node merges into its output, the seed on the missing
node stopped ngspice with a nodeset syntax error, and a crashed row is no
catch. The shared list leaves the folding node out, the loop bench seeds it
itself (no fault aims at that bench), and psrr converges by Newton without it
at tt and ss_cold.

Settling over one tau
---------------------

The settling figures first needed the values flat over one ``tau`` before the
window's end. A known-answer record with a 20 mV tail of 35 us after the load
step still passed that check and read 12.4 us of settling against a true
17.9 us. Cause: a tail slower than ``tau`` moves too little within one ``tau``
to fail the flatness bound. Fix: the span is two ``tau`` (Bench data,
settling), and the unit test with that tail fails on the old span.

Route loads in the loop benches built from blocks
-------------------------------------------------

inner_loops, boost_loop and clamp_loop build the regulator from its blocks so
that they can open a loop where oveldo_core joins two blocks, and said they
built it as oveldo_core does. They left out oveldo_core's estimated route
loads (20 to 50 fF on FB, GATE, VG, IAMP, VOUT, IBLEED and the boost's hold
net), which every schematic run is meant to carry. Cause: the loads were loose
capacitors inside oveldo_core, which those decks cannot place. Fix: the loads
are one subcircuit, oveldo_routes, placed by oveldo_core and by the three
decks. At tt (signoff sim, both ranges) the margins moved by at most
0.48 degrees against the CI run of commit dc3cbd6, the largest boost_loop in
the 1.2 V range, 57.64 to 57.16 degrees. In the CI run of commit 800c8f2 the
24 loop figures at the three corners moved by at most 0.61 degrees (boost_loop
at ss_cold in the 1.2 V range, 63.85 to 63.24), and no other figure moved.

Clamp trip bench below the 1.8 V range's input
----------------------------------------------

The release clamp's own configuration ran its trip-point bench from the
corner's single input, so at ss_cold the 1.8 V range ran at 2.5 V, under that
range's 3.0 V minimum. Cause: the block configuration had no input for the
1.8 V range, as the regulator's has. Fix: its corners give the 1.8 V range's
input as the regulator's do, and the deck takes it in that range. At ss_cold
in the 1.8 V range the trip point reads 3.05 % at 3.0 V (signoff sim of the
clamp_trip bench at the three corners), and the six values stay 2.79 to
3.06 %.
