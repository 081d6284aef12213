Bench data
==========

Every regulator bench is a plain ngspice deck that only simulates and writes data.
The figures are computed afterwards by ``python3 -m meas BENCH``, which signoff runs
as the bench's post script in the run folder (``$SIGNOFF_DIR``).

Files
-----

A deck writes its records with ``wrdata`` after ``set wr_singlescale`` and
``set wr_vecnames``, so every file has one header line of vector names and one
shared x column (time or frequency). A complex vector takes two columns, real
then imaginary, under the same name.

Next to the records the deck writes ``BENCH.manifest``. It has one line per
condition, made of ``key=value`` fields separated by spaces. Values are plain
numbers in SI units (``load=1e-3``, not ``1m``) or file names. Every line of a
regulator bench carries ``nominal``, the output voltage that the range selects
(1.2 or 1.8).

Every line also carries ``stop``, the last x value of its records: the stop
time of the deck's ``tran`` (``stop=150e-6``) or the end frequency of its
``ac`` sweep (``stop=1e9``). A record must end at ``stop`` to within one part
in a million and its last line must end with a newline. A run that dies while
writing leaves a record that stops short or a last line cut inside a number,
and neither may be read as a whole record.

A missing manifest, a missing file, a missing key, a missing column, a line
of a record that does not parse to the header's width, a record that does not
end at its ``stop``, a record that does not cover its window, or a manifest
without the lines that one of the bench's figures needs (for example no
``vref=0.64`` line for the reference step) stops the post script with a
non-zero exit, so the run fails. A record that is complete but shows a dead or
wrong circuit gives a figure that fails its row.

Windows and final values
------------------------

Levels are time-weighted means over a window. Every window that a mean is
taken over must have a peak-to-peak ripple of at most 1% of nominal (of the
expected current in bias_start). Otherwise the figures that use the level
fail and a note names the window. The quiescent current is not trusted on a
rippling output.

A settling figure also needs a flat final value. The spread (maximum less
minimum) of the final window and its drift (the mean of its second half less
that of its first) must each stay within a tenth of the settling band, or the
figure fails with a note that names the check. The same holds over the last
two ``tau`` before the window's end, or over the final window where that is
longer. A tail slower than ``tau`` moves too little within a final window of
2 or 5 us to show, and would read as settled early, while a tail faster than
``tau`` has almost nothing left to move five ``tau`` after its event. Over one
``tau`` a 20 mV tail of 35 us after the load step still passed and read 12.4 us
against a true 17.9 us. A sustained oscillation inside the band never reads as
settled either.

The final window is the 2 us before the falling edge for the load step, the
last 5 us of the record for start-up and the brown-out, and the last 20 us for
bias_start. The bias_start window holds four periods of 200 kHz, so an
oscillation of the current reference at 50 kHz or faster shows its whole
swing in the window.

The slowest internal filter (the amplifier's reference filter, 0.93 MOhm and
10 pF, about 9 us at tt) must have settled before a level is read. Benches
with final values give ``tau``, the bound of that time constant over corners
(15e-6 s). Where a level is read before the first event, ``t_on`` gives the
end of the power-up (the input ramp, and the load's edge where the load comes
on later). Each window must start at least five ``tau`` after the event before
it, or the post script stops. A ``tau`` below 15e-6 is refused.

Figures that read the output around an event (an undershoot, a peak, a
ringing share, a recovery) need the output within 3% of nominal before and
after the event. Otherwise they print a value that fails the row, such as
1000 for an upper limit or 0 for the lowest output of a dip.

Loop gains
----------

The main loop's margin reads -180 degrees unless the loop gain at the lowest
frequency is above 1, has a positive real part and lies within 45 degrees of
the real axis. The inner loops do not start from a positive DC gain: the
Miller and drive loops start from zero through a capacitor, and the
adaptive-bias loop from a small negative value. Their margin is the angle
between T and -1 at every crossing of |T| = 1, and 180 degrees where |T|
stays under 1. Where an inner loop's gain at the lowest frequency is 1 or
more, it must be positive and real in the same sense as the main loop's, or
the margin reads -180 degrees with a note that gives the value.

Operating points of the loop benches
------------------------------------

The loop, inner_loops and boost_loop decks find each operating point by
Newton from seeds, so that no op or ac analysis falls back on ngspice's
transient. A seed is a ``.param`` that a ``.nodeset`` line reads, and the
control section rewrites it with ``alterparam`` before the ``reset`` that
starts the next analysis. Every regulator in a deck has 42 seeded nets: the
nets between its blocks, the amplifier's internal nets, VS, the boost mirror,
the gate bias's filtered output, the reference's gate, stack, start-up and
cascode nets with the nine nodes of its start-up pull-up, and the SEL decode
outputs. Since the release clamp and the gated adaptive copy joined the
regulator, the clamp's excess, tail, sense, bias and decode nets and the
copy's gated node are seeded as well.

Each input voltage starts with a transient of 300 us from all nodes at zero
(``uic``, every seed at 0) with the input held and no load. Its last values
seed the op at no load. The loads then follow in rising order (0, 30 uA,
100 uA, 300 uA, 1 mA), each op seeded from the one before, and the ac runs of
both load capacitors are seeded from their load's op. The manifest's
``vout_op`` and ``ref_op`` therefore describe the point that both ac runs
linearise around. inner_loops and boost_loop measure at no load and 1 mA only
and solve the loads between as steps.

In boost_loop the transient runs with the boost at rest and the servo off,
because the servo turns a transient with the boost conveying into a
relaxation oscillation. The first op with the servo on after each transient
needs gmin or source stepping, since the servo's tanh is flat beyond 60 uV
from the reference. The ops without the servo, which the ac runs start from,
converge by Newton.

The decks keep ``optran 1 1 1 100n 300u 0``, so a failed op still ends on a
transient long enough for the amplifier's and the gate bias's filters, and
signoff notes it.

Start-up states, shorts and the clamp's loop
--------------------------------------------

The startup deck runs each 10 us ramp twice: from all nodes at zero
(``uic``, ``reference=empty``) and from the operating point at no input,
where the bench reference has already charged the amplifier's reference filter
(``reference=present``). Both count in ``settling_us`` and ``peak_pct``. A
100 us ramp to 3.3 V runs from both states too (``kind=slow_ramp``) and only
its peak is printed, as ``slow_ramp_peak_pct``.

A ``kind=short_release`` line is a 100 us short of the output at 5.0 V,
released in 10 ns at ``t_release``. ``short_release_peak_pct`` is the highest
output from ``t_release`` to the record's end as a share of nominal, and needs
the output alive over the 2 us before ``t_short`` and in the last 5 us.
``short_input_ma`` is the mean input current from 10 us after ``t_short`` to
1 us before ``t_release``.

The clamp_loop deck makes the release clamp convey with the main loop
regulating: the clamp reads its own reference 20 mV low. ``clamp_op`` is the
clamp's current at the operating point, and a condition where it is under
5 uA reads -180 degrees, since a clamp that does not convey says nothing about
its loop. ``boost`` (0 or 1) marks the conditions with the drive and the boost
forced as in boost_loop.

Manifest keys by bench
----------------------

Every line carries ``stop`` besides the keys below.

.. list-table::
   :header-rows: 1

   * - bench
     - line keys
     - columns
   * - regulate, sense_open
     - ``file nominal t0 t1``
     - ``v(vout)``
   * - dc
     - ``file nominal vin load vref t0 t1``
     - ``v(vout)``, ``v(xdut.gate)``, ``v(xdut.xpass.vs)``,
       ``v(xdut.xamp.fold)``, ``v(xdut.xamp.source_right)``,
       ``i(vclamp)`` (the release clamp's current, negative when it sinks)
   * - loop
     - ``file_v file_i nominal vin load cl vout_op ref_op``
     - ``v(x)``, ``i(vprobe)``
   * - inner_loops
     - ``loop file_v file_i nominal vin load cl vout_op ref_op``
     - ``v(x_LOOP)``, ``i(vprobe_LOOP)`` for LOOP of ``miller``, ``adaptive``, ``drive``
   * - boost_loop
     - ``loop file_v file_i nominal vin load cl vout_op ref_op``
     - ``v(x_boost)``, ``i(vprobe_boost)``
   * - clamp_loop
     - ``loop file_v file_i nominal vin load cl vout_op ref_op clamp_op``
     - ``v(x_clamp)``, ``i(vprobe_clamp)``
   * - psrr
     - ``file nominal vin load cl vout_op ref_op use``
     - ``v(vout)``, ``v(vdd)``
   * - load_step, ``kind=step``
     - ``file nominal kind tau t_on t_rise t_fall t_ring``
     - ``v(vout)``
   * - load_step, ``kind=pulse``
     - ``file nominal kind tau t_on t_pulse``
     - ``v(vout)``
   * - startup, ``kind=ramp``, ``kind=held`` or ``kind=slow_ramp``
     - ``file nominal kind tau t0``
     - ``v(vout)``
   * - startup, ``kind=short``
     - ``file nominal kind tau t_short``
     - ``v(vout)``
   * - startup, ``kind=short_release``
     - ``file nominal kind tau t0 t_short t_release``
     - ``v(vout)``, ``i(vsupply)``
   * - quiescent
     - ``file nominal t0 t1``
     - ``i(vsupply)``, ``v(vout)``
   * - bias_start
     - ``file tau t_end expected``
     - ``i(vamp)``
   * - line_transient, ``kind=brownout``
     - ``file nominal kind tau t_on t_drop t_return``
     - ``v(vout)``
   * - line_transient, ``kind=line_step``
     - ``file nominal kind tau t_on t_up t_down``
     - ``v(vout)``

The decks write a few more keys, which meas does not check. The load_step
lines give ``vin``, the sense_open and line_transient lines ``vin`` and
``load``, the startup lines both ``t0`` and ``t_short``, and the
boost_loop lines give ``return_current``, the fixed current into the gate
that stands in for the servo during the loop runs. Some of them label the
condition in the printed notes.

The inner-loop deck holds three regulators, each with one loop opened at a
port pair that oveldo_core joins, and writes the three probes of one
condition into one pair of files. A line's ``loop`` key names the columns it
reads. The sense_open bench is read by the regulate measurement.

The loop deck breaks the loop with ``vprobe x drain dc 0 ac {tv}`` and
``iprobe 0 x dc 0 ac {ti}``; ``file_v`` holds the run with ``tv=1 ti=0`` and
``file_i`` the run with ``tv=0 ti=1``, over the same frequencies.

Load-step and input-transient schedules
---------------------------------------

Every regulator transient starts from all nodes at zero with a ramp of the
input. A ``t_*`` key gives the start of an edge, and ``vin`` is the input at
rest.

.. list-table::
   :header-rows: 1

   * - line
     - load capacitance
     - schedule
   * - load_step, ``kind=step``
     - 100 pF
     - 10 uA load, 1 mA from ``t_rise`` (1 us edge), 10 uA from ``t_fall``
       (1 us edge), 12 uA from ``t_ring`` (50 ns edge)
   * - load_step, ``kind=pulse``
     - 10 pF
     - no load beyond the bleed, 1 mA for 100 ns from ``t_pulse`` (10 ns
       edges)
   * - line_transient, ``kind=brownout``
     - 100 pF
     - input 5.0 V, 1.5 V from ``t_drop`` until ``t_return`` (1 us edges)
   * - line_transient, ``kind=line_step``
     - 100 pF
     - input at the range's minimum, 5.0 V from ``t_up`` until ``t_down``
       (1 us edges)

The brown-out recovery is counted from ``t_return``, where the input starts
back up. The line_transient lines carry ``load`` (0 or 1e-3 A), a current
load whose 1 us edge follows the input ramp and ends at ``t_on``. In the
brown-out this current pulls the output below ground (to about -0.7 V
through the junctions on VOUT) until the input returns.

Model and ripple benches
------------------------

The model bench (``python3 -m model.bench``) and the ripple bench
(``python3 -m model.ripple``) are command benches. At each corner and range
they write block decks from the templates in benches/model, with the corner's
models and cells included above each, run ngspice on them in ``$SIGNOFF_DIR``
and read the records back. The templates and what the fit takes from them:

.. list-table::
   :header-rows: 1

   * - deck
     - blocks and sources
     - fitted from it
   * - output_stage
     - reference, gate bias, pass stage and divider; output held at nominal
       with 1 mA drawn, the pass gate set at DC so that the held output carries
       no current and held for AC, VG at its own level and held for AC, one
       AC run each for the input, VG, the gate, the output, the drain, the
       Miller pin and the drive pin
     - pass and follower transconductance and conductance, VS's loads, the
       Miller capacitor and resistor, the drive's two high-pass terms, the
       gate's own load and lift, VG's capacitance, bleed, divider and taps
   * - amplifier
     - reference and error_amp, OUT held at the gate's level, FB set at DC for
       no output current, the adaptive copy's current drawn from IAMP; two
       more copies for the full drive (FB 0.3 V off) and the swing (OUT into
       2 pF)
     - transconductance and second pole, reference filter, output and supply
       admittance, offset, drive currents and swing
   * - gate_bias
     - reference and gate bias with 20 pF on VG, a current into VG at the
       corner's input, the output to VG at 5.0 V, and VG swept against the
       input from 0.5 V under the range's minimum to 5.0 V
     - VG's output conductance, how far VG follows the output and its filter,
       VG's level, line term, ceiling and knee
   * - supply_feed
     - as output_stage with VG from the gate bias, the input excited
     - the input's line term and injection into VG
   * - dropout
     - reference, gate bias, pass stage and divider, the gate at the
       amplifier's lowest output, the input 0.5 V under the range's minimum,
       0.5 mA and 1 mA drawn
     - dropout voltage at 1 mA and the slope to 0.5 mA
   * - psrr_transistors, psrr_model
     - the whole regulator, or the model with the fitted card, at the corner's
       input, 1 mA, 10 pF and 100 pF, 1 kHz to 100 kHz
     - the rejection at 10 kHz on each
   * - ripple
     - the model with the fitted card, the input a full-wave rectified 50 Hz
       or 60 Hz sine from 0.5 V under the range's minimum to 5.0 V for 120 ms,
       1 mA at nominal, 100 pF
     - output ripple, lowest and highest output and the time out of
       regulation (more than 1 % under nominal) over the last 100 ms

Any ngspice error line, a missing record, a fit whose records cannot separate
its parameters, a transconductance of the wrong sign or a model operating
point more than 3 % off nominal ends the bench with a non-zero exit, so the
run fails.
