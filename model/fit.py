"""Fit of the Verilog-A model's parameters to the block benches' records."""
import math
import os

import numpy as np

from meas.records import MeasError, number_row, read_record

# frequencies used for the small-signal fits, Hz
FIT_LOW = 10.0
FIT_HIGH = 1e6


def read_point(path):
    """One operating point written by wrdata: a header of names and one row."""
    if not os.path.isfile(path):
        raise MeasError(f"{path}: missing")
    with open(path) as handle:
        lines = [line for line in handle.read().splitlines() if line.strip()]
    if len(lines) != 2:
        raise MeasError(f"{path}: expected a header and one row, found {len(lines)} lines")
    names = [name.lower() for name in lines[0].split()]
    if len(names) < 2:
        raise MeasError(f"{path}: no value besides the first column")
    values = number_row(lines[1].split(), len(names), path)
    return dict(zip(names[1:], values[1:]))


def value(point, name, path="operating point"):
    key = name.lower()
    if key not in point:
        raise MeasError(f"{path}: no value {name}")
    return point[key]


def band(record, low=FIT_LOW, high=FIT_HIGH):
    keep = (record.x >= low * 0.999) & (record.x <= high * 1.001)
    if np.count_nonzero(keep) < 3:
        raise MeasError(f"{record.path}: fewer than three points between {low:g} and {high:g} Hz")
    return keep


def solve(rows, targets, names, what):
    """Least squares over complex equations, split into real and imaginary parts.

    Each column is scaled to unit norm first, since conductances and capacitances
    differ by many decades.
    """
    matrix = np.array(rows, dtype=complex)
    target = np.array(targets, dtype=complex)
    real_matrix = np.vstack([matrix.real, matrix.imag])
    real_target = np.concatenate([target.real, target.imag])
    scale = np.linalg.norm(real_matrix, axis=0)
    if np.any(scale == 0):
        missing = [name for name, size in zip(names, scale) if size == 0]
        raise MeasError(f"{what}: the records do not excite {', '.join(missing)}")
    solution, _, rank, _ = np.linalg.lstsq(real_matrix / scale, real_target, rcond=None)
    if rank < len(names):
        raise MeasError(f"{what}: the records cannot separate {', '.join(names)}")
    return dict(zip(names, solution / scale))


def series_rc(frequency, admittance, what):
    """Capacitor in series with a resistor: 1/Y = R + 1/(j w C). Returns (R, C)."""
    omega = 2 * math.pi * frequency
    impedance = 1 / admittance
    rows = [[1.0, 1 / (1j * w)] for w in omega]
    fit = solve(rows, impedance, ["resistance", "elastance"], what)
    if fit["elastance"] <= 0:
        raise MeasError(f"{what}: no capacitance (elastance {fit['elastance']:.3g})")
    return fit["resistance"], 1 / fit["elastance"]


def single_pole(frequency, transfer, what):
    """H = H0 / (1 + j w tau). Returns (H0, tau); H0 keeps its sign."""
    omega = 2 * math.pi * frequency
    inverse = 1 / transfer
    rows = [[1.0, 1j * w] for w in omega]
    fit = solve(rows, inverse, ["inverse_gain", "inverse_pole"], what)
    if fit["inverse_gain"] == 0:
        raise MeasError(f"{what}: no gain")
    gain = 1 / fit["inverse_gain"]
    tau = fit["inverse_pole"] * gain
    if tau < 0:
        raise MeasError(f"{what}: the pole lies in the right half plane (tau {tau:.3g} s)")
    return gain, tau


def high_pass(frequency, transfer, what):
    """Y = j w C / (1 + j w tau). Returns (C, tau)."""
    omega = 2 * math.pi * frequency
    inverse = 1 / transfer
    rows = [[1 / (1j * w), 1.0] for w in omega]
    fit = solve(rows, inverse, ["elastance", "tau_over_c"], what)
    if fit["elastance"] == 0:
        raise MeasError(f"{what}: no coupling")
    capacitance = 1 / fit["elastance"]
    tau = fit["tau_over_c"] * capacitance
    if tau < 0:
        raise MeasError(f"{what}: negative time constant {tau:.3g} s")
    return capacitance, tau


def ac_records(directory, prefix, sources):
    records = {}
    for source in sources:
        records[source] = read_record(os.path.join(directory, f"{prefix}_{source}.txt"), "frequency")
    return records


# Amplifier

def fit_amplifier(directory):
    """Error amplifier open loop, OUT held: transconductance, pole, output and supply admittance."""
    point = read_point(os.path.join(directory, "amplifier_op.txt"))
    runs = ac_records(directory, "amplifier_ac", ["vfb", "vreference", "vout", "vsupply"])

    # current into the gate node is the current out of the amplifier's OUT pin
    def into_gate(source):
        record = runs[source]
        return record, -record.column("i(vout_pin)", True)

    record, current = into_gate("vfb")
    keep = band(record, FIT_LOW, 3e6)
    gm, tau_amplifier = single_pole(record.x[keep], current[keep], "amplifier transconductance")
    if gm <= 0:
        raise MeasError(f"amplifier transconductance {gm:.3g} S: the output falls as FB rises, a swapped sign")

    reference_record, reference_current = into_gate("vreference")
    keep_reference = band(reference_record, FIT_LOW, 1e5)
    ratio = reference_current[keep_reference] / current[band(record, FIT_LOW, 1e5)]
    reference_gain, tau_reference = single_pole(reference_record.x[keep_reference], ratio, "reference filter")
    if reference_gain > -0.9 or reference_gain < -1.1:
        raise MeasError(f"reference filter: gain {reference_gain:.3f} from VREF against FB, expected -1")

    record, current = into_gate("vout")
    keep = band(record, FIT_LOW, 1e5)
    output = -current[keep]
    omega = 2 * math.pi * record.x[keep]
    fit = solve([[1.0, 1j * w] for w in omega], output, ["g_output", "c_output"], "amplifier output")

    record, current = into_gate("vsupply")
    keep = band(record, FIT_LOW, 1e5)
    omega = 2 * math.pi * record.x[keep]
    supply = solve([[1.0, 1j * w] for w in omega], current[keep], ["g_supply", "c_supply"], "amplifier supply")

    drive = read_record(os.path.join(directory, "amplifier_drive.txt"), "v-sweep")
    swing = read_record(os.path.join(directory, "amplifier_swing.txt"), "v-sweep")
    sourced = drive.column("i(vout_drive)")
    levels = swing.column("v(out_swing)")
    i_sink = -sourced[0]
    i_source = sourced[-1]
    if i_sink <= 0 or i_source <= 0:
        raise MeasError(f"amplifier drive: {i_sink:.3g} A sunk and {i_source:.3g} A sourced; both must be positive")

    return {
        "gm_amplifier": gm,
        "tau_amplifier": tau_amplifier,
        "tau_reference": tau_reference,
        "g_output": fit["g_output"],
        "c_output": fit["c_output"],
        "g_supply": supply["g_supply"],
        "c_supply": supply["c_supply"],
        "offset": value(point, "v(fb)") - value(point, "v(xamp.reference)"),
        "i_sink": i_sink,
        "i_source": i_source,
        "gate_floor": levels[0],
        "gate_ceiling": levels[-1],
    }


# Output stage

# Each block deck holds the block's pins with sources and excites one at a time. Once the
# pin voltages and the probed VS are known, the model's own small-signal equations are
# linear in most parameters, so we fit those by least squares over runs and frequencies.
OUTPUT_RUNS = ["vsupply", "vvg", "vgate", "vout", "vdrain", "vmiller", "vslew"]


def fit_output_stage(directory):
    """Pass stage with its gate and output held: follower, pass, Miller, drive and bleed."""
    point = read_point(os.path.join(directory, "output_stage_op.txt"))
    runs = ac_records(directory, "output_stage_ac", OUTPUT_RUNS)

    def pins(source, low=FIT_LOW, high=FIT_HIGH):
        record = runs[source]
        keep = band(record, low, high)
        columns = {
            name: record.column(f"v({name})", True)[keep]
            for name in ["vin", "gate", "drain", "miller", "slew", "xpass.vs", "vg"]
        }
        for name in ["vdrain", "vgate_pin", "vmiller", "vslew", "vbleed", "vsense", "vvg_pin"]:
            columns[name] = record.column(f"i({name})", True)[keep]
        columns["omega"] = 2 * math.pi * record.x[keep]
        return columns

    # Miller capacitor and its resistor, MILLER excited alone
    run = pins("vmiller", 1e3, FIT_HIGH)
    admittance = run["vmiller"] / (run["miller"] - run["gate"])
    r_zero, c_miller = series_rc(run["omega"] / (2 * math.pi), admittance, "Miller capacitor")

    # gate drive, SLEW excited alone: current pushed into the held gate
    run = pins("vslew", 1e3, FIT_HIGH)
    c_drive, tau_drive = high_pass(run["omega"] / (2 * math.pi), -run["vgate_pin"] / run["slew"], "gate drive")
    r_slew, c_slew = series_rc(run["omega"] / (2 * math.pi), run["vslew"] / run["slew"], "gate drive load")

    # pass device and follower: drain current and the source node's balance
    rows, targets = [], []
    for source in ["vsupply", "vvg", "vgate", "vout", "vdrain"]:
        run = pins(source)
        for k, w in enumerate(run["omega"]):
            v_in, v_g, v_t, v_o, v_s = (run[name][k] for name in ["vin", "vg", "gate", "drain", "xpass.vs"])
            s = 1j * w
            # current into DRAIN from its source
            rows.append([-(v_s - v_t), -(v_s - v_o), s * (v_o - v_t), s * (v_o - v_s), 0, 0, 0, 0, 0])
            targets.append(run["vdrain"][k])
            # source node: follower in, pass and the node's own loads out
            rows.append([
                -(v_s - v_t), -(v_s - v_o), 0, -s * (v_s - v_o),
                v_g - v_s, v_in - v_s, -v_s, -s * (v_s - v_t), -s * v_s,
            ])
            targets.append(0.0)
    names = ["gm_pass", "gds_pass", "c_gd", "c_ds", "gm_follower", "gds_follower", "g_source", "c_gs", "c_source"]
    stage = solve(rows, targets, names, "pass stage")
    for name in ["gm_pass", "gm_follower", "gds_follower"]:
        if stage[name] <= 0:
            raise MeasError(f"pass stage: {name} = {stage[name]:.3g}, not positive")

    # gate pin: its own load and the current that follows the pass current (the lift)
    rows, targets = [], []
    for source in ["vsupply", "vvg", "vgate"]:
        run = pins(source, FIT_LOW, 1e5)
        for k, w in enumerate(run["omega"]):
            v_in, v_t, v_o, v_s = (run[name][k] for name in ["vin", "gate", "drain", "xpass.vs"])
            s = 1j * w
            known = (s * stage["c_gs"] * (v_t - v_s) + s * stage["c_gd"] * (v_t - v_o)
                     + s * c_miller / (1 + s * r_zero * c_miller) * (v_t - run["miller"][k]))
            lagged_source = s * v_s / (1 + s * tau_drive)
            rows.append([s * v_t, -(v_s - v_t), -v_in, -s * v_in, lagged_source])
            targets.append(run["vgate_pin"][k] - known)
    names = ["c_gate", "g_lift", "g_gate_supply", "c_gate_supply", "c_drive_source"]
    gate = solve(rows, targets, names, "gate pin")

    # VG pin load
    run = pins("vvg", 1e3, 1e5)
    c_vg = float(np.mean((run["vvg_pin"] / run["vg"]).imag / run["omega"]))

    # bleed and divider about the operating point
    run = pins("vout", FIT_LOW, 100.0)
    g_bleed = float(np.mean((run["vbleed"] / run["drain"]).real))

    return {
        **stage,
        "c_miller": c_miller,
        "r_zero": r_zero,
        "c_drive": c_drive,
        "tau_drive": tau_drive,
        "c_slew": c_slew,
        "r_slew": r_slew,
        **gate,
        "c_vg": c_vg,
        "g_bleed": g_bleed,
        "i_bleed": value(point, "i(vbleed)"),
        "i_divider": value(point, "i(vsense)"),
        "i_pass": -value(point, "i(vdrain)"),
        "i_adapt": value(point, "i(vadapt)"),
        "gate0": value(point, "v(gate)"),
        "vg0": value(point, "v(vg)"),
        "vs0": value(point, "v(xpass.vs)"),
        "fb0": value(point, "v(fb)"),
        "fb_other": value(point, "v(fb_other)"),
        "servo_error": value(point, "i(vout)"),
    }


# Gate bias and the VG node

def fit_gate_bias(directory, nominal, vin_level):
    """VG against the input and the output, and VG's output conductance."""
    sweep = read_record(os.path.join(directory, "gate_bias_sweep.txt"), "v-sweep")
    vin = sweep.x
    vg = sweep.column("v(vg)")
    if vin[-1] < 4.5 or len(vin) < 8:
        raise MeasError(f"{sweep.path}: the sweep must reach 4.5 V with eight points or more")

    # regulated branch over the top volt of the sweep
    top = vin >= vin[-1] - 1.0
    slope, intercept = np.polyfit(vin[top], vg[top], 1)
    vg_offset = intercept + slope * vin_level - nominal

    # ceiling at the lowest input, then the knee from the deficit where the branches cross
    low_slope = (vg[1] - vg[0]) / (vin[1] - vin[0])
    if low_slope < 0.5:
        raise MeasError(f"{sweep.path}: VG is not on its ceiling at {vin[0]:g} V (slope {low_slope:.3f})")
    vg_headroom = vin[0] - vg[0]
    regulated = nominal + vg_offset + slope * (vin - vin_level)
    ceiling = vin - vg_headroom
    index = int(np.argmin(np.abs(regulated - ceiling)))
    apart = abs(regulated[index] - ceiling[index])
    deficit = max(min(regulated[index], ceiling[index]) - vg[index], 0.0)
    # the smooth minimum lies (sqrt(apart^2 + knee^2) - apart) / 2 under the lower branch
    vg_knee = max(math.sqrt((2 * deficit + apart) ** 2 - apart ** 2), 1e-3)

    # VG's output conductance at the fit's input: current into VG against the 20 pF hold-off
    record = read_record(os.path.join(directory, "gate_bias_ac_vg.txt"), "frequency")
    keep = band(record, FIT_LOW, 1e3)
    admittance = 1 / record.column("v(vg)", True)[keep] - 2j * math.pi * record.x[keep] * 20e-12
    g_vg = float(np.mean(admittance.real))
    if g_vg <= 0:
        raise MeasError(f"gate bias: VG's output conductance {g_vg:.3g} S, not positive")

    # output to VG where VG regulates: the bipolar stack follows the filtered output unless
    # the floor of two emitter-base drops is the higher
    record = read_record(os.path.join(directory, "gate_bias_ac_vout.txt"), "frequency")
    keep = band(record, FIT_LOW, 3e4)
    transfer = record.column("v(vg)", True)[keep]
    vg_follow = float(abs(transfer[0]))
    if vg_follow > 1.2:
        raise MeasError(f"gate bias: VG follows the output by {vg_follow:.3f}, more than the output moves")
    if vg_follow > 0.5:
        _, tau_gate_bias = single_pole(record.x[keep], transfer, "gate bias filter")
    else:
        # VG sits on its floor: the filter carries nothing, its time constant is moot
        tau_gate_bias = 0.0

    return {
        "vg_offset": vg_offset,
        "vg_line": slope,
        "vg_headroom": vg_headroom,
        "vg_knee": vg_knee,
        "vg_follow": vg_follow,
        "tau_gate_bias": tau_gate_bias,
        "g_vg": g_vg,
    }


def fit_supply_feed(directory, c_vg, g_vg):
    """Feed-through from the input into VG, with the loop open and VG's load known."""
    point = read_point(os.path.join(directory, "supply_feed_op.txt"))
    record = read_record(os.path.join(directory, "supply_feed_ac_vsupply.txt"), "frequency")
    keep = band(record, FIT_LOW, FIT_HIGH)
    omega = 2 * math.pi * record.x[keep]
    v_g = record.column("v(vg)", True)[keep]

    # (g + j w c_vg) vg = g line vin + j w c_in vin, with vin = 1
    rows = [[1.0, 1j * w] for w in omega]
    targets = [(g_vg + 1j * w * c_vg) * v for v, w in zip(v_g, omega)]
    feed = solve(rows, targets, ["g_times_line", "c_vg_input"], "VG feed-through")
    return {
        "c_vg_input": feed["c_vg_input"],
        "vg_line_measured": feed["g_times_line"] / g_vg,
        "vg_loop_open": value(point, "v(vg)"),
    }


def fit_dropout(directory, vin_low):
    sweep = read_record(os.path.join(directory, "dropout_sweep.txt"), "i-sweep")
    load = sweep.x
    vout = sweep.column("v(out)")
    if len(load) != 2 or abs(load[-1] - 1e-3) > 1e-6:
        raise MeasError(f"{sweep.path}: expected loads of 0.5 mA and 1 mA")
    v_dropout = vin_low - vout[-1]
    r_dropout = (vout[0] - vout[-1]) / (load[-1] - load[0])
    if v_dropout <= 0 or r_dropout <= 0:
        raise MeasError(f"dropout: {v_dropout:.3g} V and {r_dropout:.3g} Ohm; both must be positive")
    return {"v_dropout": v_dropout, "r_dropout": r_dropout}


# Model card

# capacitors of the model that cannot be negative; a fit that gives a small negative value
# for one of them (a few fF of noise on a large admittance) is held at zero
CAPACITORS = ["c_output", "c_gate", "c_source", "c_gs", "c_gd", "c_ds"]


def model_parameters(vin_level, nominal, sel, amplifier, stage, feed, gate_bias, dropout):
    """The model's parameters, by the names of model/oveldo.va, from the block fits."""
    if sel not in (0, 1):
        raise MeasError(f"sel={sel}, expected 0 or 1")
    tap = stage["fb0"] / nominal
    tap_other = stage["fb_other"] / nominal
    tap_low, tap_high = (tap, tap_other) if sel == 0 else (tap_other, tap)
    if not 0 < tap_high < tap_low < 1:
        raise MeasError(f"divider taps {tap_low:.4f} (1.2 V) and {tap_high:.4f} (1.8 V) out of order")
    if stage["i_divider"] <= 0:
        raise MeasError(f"divider current {stage['i_divider']:.3g} A, not positive")

    parameters = {
        "vin_fit": vin_level,
        "vout_fit": nominal,
        "gate_fit": stage["gate0"],
        "source_fit": stage["vs0"],
        "vg_fit": stage["vg0"],
        "i_pass": stage["i_pass"],
        "tap_low": tap_low,
        "tap_high": tap_high,
        "r_divider": nominal / stage["i_divider"],
        "tau_reference": amplifier["tau_reference"],
        "offset": amplifier["offset"],
        "gm_amplifier": amplifier["gm_amplifier"],
        "tau_amplifier": amplifier["tau_amplifier"],
        "g_output": amplifier["g_output"],
        "c_output": amplifier["c_output"],
        "g_supply": amplifier["g_supply"],
        "c_supply": amplifier["c_supply"],
        "i_sink": amplifier["i_sink"],
        "i_source": amplifier["i_source"],
        "gate_floor": amplifier["gate_floor"],
        "gate_headroom": vin_level - amplifier["gate_ceiling"],
        "tau_gate_bias": gate_bias["tau_gate_bias"],
        "vg_offset": gate_bias["vg_offset"],
        "vg_line": gate_bias["vg_line"],
        "vg_headroom": gate_bias["vg_headroom"],
        "vg_knee": gate_bias["vg_knee"],
        "g_vg": gate_bias["g_vg"],
        "vg_follow": gate_bias["vg_follow"],
        "c_vg": stage["c_vg"],
        "c_vg_input": feed["c_vg_input"],
        "gm_follower": stage["gm_follower"],
        "gds_follower": stage["gds_follower"],
        "g_source": stage["g_source"],
        "c_source": stage["c_source"],
        "gm_pass": stage["gm_pass"],
        "gds_pass": stage["gds_pass"],
        "c_gs": stage["c_gs"],
        "c_gd": stage["c_gd"],
        "c_ds": stage["c_ds"],
        "v_dropout": dropout["v_dropout"],
        "r_dropout": dropout["r_dropout"],
        "c_gate": stage["c_gate"],
        "g_lift": stage["g_lift"],
        "g_gate_supply": stage["g_gate_supply"],
        "c_gate_supply": stage["c_gate_supply"],
        "c_miller": stage["c_miller"],
        "r_zero": stage["r_zero"],
        "c_drive": stage["c_drive"],
        "tau_drive": stage["tau_drive"],
        "c_drive_source": stage["c_drive_source"],
        "c_slew": stage["c_slew"],
        "i_bleed": stage["i_bleed"],
        "g_bleed": stage["g_bleed"],
    }
    for name in CAPACITORS:
        parameters[name] = max(parameters[name], 0.0)
    for name, number in parameters.items():
        if not math.isfinite(number):
            raise MeasError(f"model parameter {name} is not finite")
    for name in ["gds_follower", "gds_pass", "g_bleed", "g_output"]:
        if parameters[name] < 0:
            raise MeasError(f"model parameter {name} = {parameters[name]:.3g}, negative")
    return {name: float(number) for name, number in parameters.items()}
