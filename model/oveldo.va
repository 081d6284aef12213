// oveldo behavioural model, continuous time (OpenVAF)
//
// Small-signal parameters hold about the operating point of the fit: one corner, one range,
// the corner's input and 1 mA. Large-signal parts are the amplifier's output current and
// swing, VG's ceiling under the input, the pass device's square law and the dropout limit.
// Not modelled: the current reference and its start-up, the class-AB drive's slewing and
// the pull-down boost, the adaptive bias (its gain is frozen at the fit's load), the
// amplifier's poles past its second, and temperature. It holds for the fit's range and
// load from DC to about 1 MHz, with inputs from the range's minimum to 5.0 V. The dropout
// limit is fitted 0.5 V under the minimum, but there the model is not borne out at ss_cold
// in the 1.2 V range, where the transistors leave regulation and the model does not
// (oveldo datasheet, Ripple records). Load steps and start-up need the transistors.

`include "constants.vams"
`include "disciplines.vams"

module oveldo_model(VIN, VOUT, SENSE, VREF, SEL, GND);
    inout VIN, VOUT, SENSE, VREF, SEL, GND;
    electrical VIN, VOUT, SENSE, VREF, SEL, GND;
    electrical reference, amplifier, gate, vs, vg, target, miller, drive, drive_source;

    // operating point of the fit
    parameter real vin_fit = 3.3;
    parameter real vout_fit = 1.2;
    parameter real gate_fit = 1.5;
    parameter real source_fit = 2.4;
    parameter real vg_fit = 3.0;
    parameter real i_pass = 1.02e-3 from (0:inf);

    // divider and SEL decode
    parameter real tap_low = 0.5 from (0:1);
    parameter real tap_high = 0.3333 from (0:1);
    parameter real r_divider = 150e3 from (0:inf);
    parameter real r_tie = 1e3 from (0:inf);

    // error amplifier
    parameter real tau_reference = 9e-6 from [0:inf);
    parameter real offset = 0;
    parameter real gm_amplifier = 1e-4 from (0:inf);
    parameter real tau_amplifier = 1e-8 from [0:inf);
    parameter real g_output = 1e-8 from [0:inf);
    parameter real c_output = 1e-13 from [0:inf);
    parameter real g_supply = 0;
    parameter real c_supply = 0;
    parameter real i_sink = 1e-5 from (0:inf);
    parameter real i_source = 1e-5 from (0:inf);
    parameter real gate_floor = 0.1;
    parameter real gate_headroom = 0.1;

    // gate bias and VG
    parameter real tau_gate_bias = 9e-6 from [0:inf);
    parameter real vg_offset = 1.3;
    parameter real vg_line = 0;
    parameter real vg_headroom = 0.1 from [0:inf);
    parameter real vg_knee = 0.02 from (0:inf);
    parameter real g_vg = 1e-5 from (0:inf);
    parameter real c_vg = 20e-12 from [0:inf);
    parameter real c_vg_input = 0;
    parameter real vg_follow = 1 from [0:1.2];

    // follower and pass device
    parameter real gm_follower = 1e-2 from (0:inf);
    parameter real gds_follower = 1e-4 from [0:inf);
    parameter real g_source = 0;
    parameter real c_source = 0 from [0:inf);
    parameter real gm_pass = 1e-2 from (0:inf);
    parameter real gds_pass = 1e-4 from [0:inf);
    parameter real c_gs = 0 from [0:inf);
    parameter real c_gd = 0 from [0:inf);
    parameter real c_ds = 0 from [0:inf);
    parameter real i_dropout = 1e-3 from (0:inf);
    parameter real v_dropout = 1.0 from (0:inf);
    parameter real r_dropout = 100 from (0:inf);
    parameter real i_knee = 20e-6 from (0:inf);

    // gate node
    parameter real c_gate = 0 from [0:inf);
    parameter real g_lift = 0;
    parameter real g_gate_supply = 0;
    parameter real c_gate_supply = 0;

    // Miller compensation and class-AB drive
    parameter real c_miller = 18e-12 from (0:inf);
    parameter real r_zero = 2e3 from [0:inf);
    parameter real c_drive = 0 from [0:inf);
    parameter real tau_drive = 1e-6 from (0:inf);
    parameter real c_drive_source = 0;
    parameter real c_slew = 0 from [0:inf);

    // bleed
    parameter real i_bleed = 10e-6 from [0:inf);
    parameter real g_bleed = 0 from [0:inf);

    real select, tap, feedback, error_drive, amplifier_current, regulated, ceiling, vg_level;
    real follower, overdrive, linear, limit, pass;

    analog begin
        // divider and SEL decode
        select = 0.5 * (1 + tanh((V(SEL, GND) - 0.5 * V(VIN, GND)) / 0.05));
        tap = tap_low + (tap_high - tap_low) * select;
        I(VOUT, SENSE) <+ V(VOUT, SENSE) / r_tie;
        I(SENSE, GND) <+ V(SENSE, GND) / r_divider;
        feedback = tap * V(SENSE, GND);

        // reference filter and the amplifier's pole, on unit conductances
        I(reference, GND) <+ 1e-6 * (V(reference, GND) - V(VREF, GND)) + 1e-6 * tau_reference * ddt(V(reference, GND));
        I(amplifier, GND) <+ 1e-6 * (V(amplifier, GND) - (feedback - V(reference, GND) - offset))
            + 1e-6 * tau_amplifier * ddt(V(amplifier, GND));

        // amplifier output: current limited each way, conductance and supply coupling about the fit
        error_drive = gm_amplifier * V(amplifier, GND);
        if (error_drive >= 0)
            amplifier_current = i_source * tanh(error_drive / i_source);
        else
            amplifier_current = i_sink * tanh(error_drive / i_sink);
        I(GND, gate) <+ amplifier_current + g_supply * (V(VIN, GND) - vin_fit) - g_output * (V(gate, GND) - gate_fit);
        I(GND, gate) <+ c_supply * ddt(V(VIN, GND));
        I(gate, GND) <+ (c_output + c_gate) * ddt(V(gate, GND));

        // output swing: the amplifier's own limit currents take over at the rails
        I(GND, gate) <+ i_sink * limexp((gate_floor - V(gate, GND)) / 0.02)
            - i_source * limexp((V(gate, GND) - V(VIN, GND) + gate_headroom) / 0.02);

        // gate bias: filtered output two emitter-base drops up, or the input less its headroom
        I(target, GND) <+ 1e-6 * (V(target, GND) - V(VOUT, GND)) + 1e-6 * tau_gate_bias * ddt(V(target, GND));
        regulated = vout_fit + vg_follow * (V(target, GND) - vout_fit) + vg_offset + vg_line * (V(VIN, GND) - vin_fit);
        ceiling = V(VIN, GND) - vg_headroom;
        vg_level = 0.5 * (regulated + ceiling - sqrt((regulated - ceiling) * (regulated - ceiling) + vg_knee * vg_knee));
        I(vg, GND) <+ g_vg * (V(vg, GND) - vg_level) + c_vg * ddt(V(vg, GND));
        I(GND, vg) <+ c_vg_input * ddt(V(VIN, GND));

        // native follower, never sinking
        follower = i_pass + gm_follower * (V(vg, vs) - (vg_fit - source_fit))
            + gds_follower * (V(VIN, vs) - (vin_fit - source_fit));
        I(VIN, vs) <+ 0.5 * (follower + sqrt(follower * follower + 1e-12));
        I(vs, GND) <+ g_source * (V(vs, GND) - source_fit) + c_source * ddt(V(vs, GND));

        // pass device: square law through the fit's current and transconductance, under the
        // dropout limit
        overdrive = V(vs, gate) - (source_fit - gate_fit) + 2 * i_pass / gm_pass;
        overdrive = 0.5 * (overdrive + sqrt(overdrive * overdrive + 1e-4));
        linear = gm_pass * gm_pass / (4 * i_pass) * overdrive * overdrive
            + gds_pass * (V(vs, VOUT) - (source_fit - vout_fit));
        limit = i_dropout + (V(VIN, VOUT) - v_dropout) / r_dropout;
        pass = 0.5 * (linear + limit - sqrt((linear - limit) * (linear - limit) + i_knee * i_knee));
        I(vs, VOUT) <+ 0.5 * (pass + sqrt(pass * pass + 1e-12));
        I(vs, gate) <+ c_gs * ddt(V(vs, gate));
        I(gate, VOUT) <+ c_gd * ddt(V(gate, VOUT));
        I(vs, VOUT) <+ c_ds * ddt(V(vs, VOUT));

        // gate node: the lift follows the pass current, and the drive's mirrors feel the input
        I(GND, gate) <+ g_lift * (V(vs, gate) - (source_fit - gate_fit)) + g_gate_supply * (V(VIN, GND) - vin_fit)
            + c_gate_supply * ddt(V(VIN, GND));

        // Miller capacitor with its resistor
        I(gate, miller) <+ V(gate, miller) / r_zero;
        I(miller, VOUT) <+ c_miller * ddt(V(miller, VOUT));

        // class-AB drive: the output's rate of change, low-passed, pushed into the gate
        I(drive, GND) <+ 1e-6 * (V(drive, GND) - V(VOUT, GND)) + 1e-6 * tau_drive * ddt(V(drive, GND));
        I(GND, gate) <+ c_drive * ddt(V(drive, GND));
        I(drive_source, GND) <+ 1e-6 * (V(drive_source, GND) - V(vs, GND)) + 1e-6 * tau_drive * ddt(V(drive_source, GND));
        I(gate, GND) <+ c_drive_source * ddt(V(drive_source, GND));
        I(VOUT, GND) <+ c_slew * ddt(V(VOUT, GND));

        // bleed
        I(VOUT, GND) <+ i_bleed + g_bleed * (V(VOUT, GND) - vout_fit);
    end
endmodule
