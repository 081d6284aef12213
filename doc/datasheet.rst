oveldo datasheet
================

oveldo is a capacitor-less linear regulator for SKY130. A strap pin selects
1.2 V or 1.8 V, the load runs from 0 to 1 mA with 10 to 100 pF, and no
external capacitor is needed. This page still covers the first cut, as it
stood before the class-AB gate drive and the drawn core; the README gives the
current design's figures, and this page is rewritten with the model's. Every figure names its source, and all of them are
schematic figures from one run::

    signoff run signoff/oveldo.toml     (commit 9f0e8d8, 2026-12-25)

That run's verdict was SIGNOFF OPEN. The model column is empty because the
Verilog-A model is not built yet, and so is the extraction column, because the
core is not drawn yet.

Operation
---------

The input feeds a native 5 V NMOS follower (nfet_05v0_nvt, W = 200 um,
L = 1 um). Its source VS supplies the PMOS pass device (pfet_g5v0d10v5,
W = 500 um, L = 0.5 um), whose drain is the output. The follower's gate VG sits
on a bipolar stack referred to the output: an npn pair takes the higher of VOUT
(through a 17 kHz RC filter) and a floor two VEB above ground, one VBE down, and
three pnp followers climb back up. VG is then about VOUT + 2 VEB. Over the dc bench's
plateaus (every corner, both ranges, 0 and 1 mA) the pass has 0.29 to 1.48 V
across it, the most where the floor sits above a 1.2 V output in the cold. At the minimum input the
gate-bias mirror runs out of headroom and VG sits on VIN.

A recycling folded-cascode amplifier drives the pass gate. FB goes to its
non-inverting input, because the pass inverts. VREF reaches the other input
through a 9 us RC filter, which acts as a soft start at power-up. A 28 pF
Miller capacitor from the pass gate to its drain sets the dominant pole. A copy
of the pass current (one of its 50 fingers) raises the amplifier's bias with
the load, so the loop crosses over at about 0.3 MHz with the bleed alone and
at about 2 MHz at 1 mA. About 2% of that copy lifts the gate, which makes the
inner loop through the bias input degenerative.

The feedback divider is six res_high_po units of 25 kOhm (1 um wide). SEL,
decoded by two inverters on VIN, picks the 3/6 tap for 1.2 V and the 2/6 tap
for 1.8 V. A 10 uA bleed at the output, mirrored from the current reference,
keeps the pass conducting at no load.

Departures from the plan
~~~~~~~~~~~~~~~~~~~~~~~~

* Compensation is a Miller capacitor across the pass, not the current-buffer
  capacitor into the folding node, which left no margin over the range of
  load current and capacitance (design notes).
* The amplifier's bias follows the load current.
* The floor of the gate stack is two VEB above ground and is selected by an
  npn pair.
* VREF is filtered inside the amplifier, and VG carries 10 pF.

Pins
----

.. list-table::
   :header-rows: 1

   * - pin
     - function
   * - VIN
     - supply, 2.5 to 5.0 V (1.2 V range), 3.0 to 5.0 V (1.8 V range)
   * - VOUT
     - output, pass drain and bleed
   * - SENSE
     - top of the feedback divider; must be tied to VOUT at the load
   * - VREF
     - 0.6 V reference input, gate load only
   * - SEL
     - static strap: GND for 1.2 V, VIN for 1.8 V
   * - GND
     - ground and substrate

Characteristics
---------------

Corners: tt (3.3 V, 27 C), ss_cold (ss, 2.5 V or 3.0 V, -40 C, resistors and
capacitors high), ff_hot (ff, 5.0 V, 125 C, low). Each bench also runs at the
range's minimum input and at 5.0 V, and at the corner's own input where that
differs. The load capacitor is the kit's MIM capacitor, so 10 pF and 100 pF
move by about 11% with the capacitor corner.

.. list-table::
   :header-rows: 1

   * - parameter
     - conditions
     - limit
     - schematic
     - extracted
     - model
   * - output error, tt
     - 1 ms ramp, then 1 mA
     - ±3 %
     - -0.13 %
     - not drawn
     - not built
   * - output error, every corner
     - 1 ms ramp, then 1 mA
     - ±3 %
     - -0.33 %
     - not drawn
     - not built
   * - accuracy
     - 0 to 1 mA, minimum input to 5.0 V, 30 mismatch samples a corner
     - ±3 %
     - -1.30 to +0.79 %
     - not drawn
     - not built
   * - load regulation
     - 0 to 1 mA at the minimum input, -40 and 125 C at every corner
     - ±1 %
     - -0.17 %
     - not drawn
     - not built
   * - phase margin
     - 0, 30, 100, 300 uA and 1 mA, 10 and 100 pF, -40 and 125 C
     - ≥ 45 deg
     - 45.5 deg
     - not drawn
     - not built
   * - load-step undershoot
     - 10 uA to 1 mA in 1 us, 100 pF
     - ≤ 150 mV
     - 157 to 260 mV (missed)
     - not drawn
     - not built
   * - load-step settling
     - to 1 % of the loaded output
     - ≤ 20 us
     - 1.14 us
     - not drawn
     - not built
   * - supply rejection, 10 kHz
     - 1 mA, 10 and 100 pF
     - ≥ 40 dB
     - 41.3 dB
     - not drawn
     - not built
   * - input current
     - no load, 3.3 V, tt
     - ≤ 80 uA
     - 47.6 uA (1.2 V), 52.5 uA (1.8 V)
     - not drawn
     - not built
   * - start-up settling
     - 10 us input ramp to 3.3 V, 5.0 V and the corner's input
     - ≤ 100 us
     - 55.4 us
     - not drawn
     - not built
   * - start-up peak
     - as above
     - ≤ 110 %
     - 105.5 %
     - not drawn
     - not built
   * - current reference start-up
     - 10 us and 1 ms ramps
     - ≤ 20 us
     - 4.88 us
     - not drawn
     - not built
   * - line regulation (stretch)
     - minimum input to 5.0 V, 0 and 1 mA
     - ±5 mV/V
     - -1.0 mV/V
     - not drawn
     - not built
   * - supply rejection, 1 MHz (stretch)
     - 3.0 V, bleed alone and 1 mA
     - ≥ 25 dB
     - 12.3 dB (missed)
     - not drawn
     - not built

Area is reported, not bound, and waits for the layout. No bench measures the
ground current under load yet. It grows with the load, because the amplifier's
bias follows the pass current.

Plots
-----

The plots come from ``make plots`` (tools/plots.py) at the typical corner. They
were last redrawn on the circuit of commit b253b54, the current design with
the class-AB gate drive and the drawn core extracted, not the first cut that
this page describes.

.. image:: plots/startup.png
.. image:: plots/load_step.png
.. image:: plots/loop.png
.. image:: plots/psrr.png

Limitations
-----------

* The load-step undershoot misses its limit at every corner.
* The Verilog-A model, the layout and the extracted runs are not built.
* No bench runs with SENSE or SEL open.
