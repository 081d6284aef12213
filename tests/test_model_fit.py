import math
import os

import numpy as np
import pytest

from meas.records import MeasError
from model import bench, fit

FREQUENCIES = np.logspace(1, 7, 61)


def write_ac(path, columns):
    names = list(columns)
    with open(path, "w") as handle:
        handle.write(" frequency " + " ".join(f"{name} {name}" for name in names) + "\n")
        for index, frequency in enumerate(FREQUENCIES):
            fields = [f"{frequency:.10e}"]
            for name in names:
                value = complex(columns[name][index])
                fields += [f"{value.real:.10e}", f"{value.imag:.10e}"]
            handle.write(" ".join(fields) + "\n")


def write_sweep(path, scale, x, columns):
    with open(path, "w") as handle:
        handle.write(f" {scale} " + " ".join(columns) + "\n")
        for index, point in enumerate(x):
            handle.write(" ".join([f"{point:.10e}"] + [f"{columns[name][index]:.10e}" for name in columns]) + "\n")


def write_point(path, values):
    names = list(values)
    with open(path, "w") as handle:
        handle.write(" " + names[0] + " " + " ".join(names) + "\n")
        handle.write(" ".join(f"{values[name]:.10e}" for name in [names[0]] + names) + "\n")


def s_of(frequency):
    return 2j * math.pi * frequency


# Single fits with a known answer

def test_single_pole_finds_gain_and_pole():
    transfer = -3e-4 / (1 + s_of(FREQUENCIES) * 1e-7)
    gain, tau = fit.single_pole(FREQUENCIES, transfer, "test")
    assert gain == pytest.approx(-3e-4, rel=1e-6)
    assert tau == pytest.approx(1e-7, rel=1e-6)


def test_single_pole_rejects_a_right_half_plane_pole():
    transfer = 1 / (1 - s_of(FREQUENCIES) * 1e-6)
    with pytest.raises(MeasError, match="right half plane"):
        fit.single_pole(FREQUENCIES, transfer, "test")


def test_series_rc_finds_miller_capacitor_and_resistor():
    admittance = s_of(FREQUENCIES) * 18e-12 / (1 + s_of(FREQUENCIES) * 2e3 * 18e-12)
    resistance, capacitance = fit.series_rc(FREQUENCIES, admittance, "test")
    assert resistance == pytest.approx(2e3, rel=1e-6)
    assert capacitance == pytest.approx(18e-12, rel=1e-6)


def test_high_pass_finds_drive_and_its_corner():
    transfer = s_of(FREQUENCIES) * 35e-12 / (1 + s_of(FREQUENCIES) * 0.7e-6)
    capacitance, tau = fit.high_pass(FREQUENCIES, transfer, "test")
    assert capacitance == pytest.approx(35e-12, rel=1e-6)
    assert tau == pytest.approx(0.7e-6, rel=1e-6)


def test_solve_names_what_the_records_cannot_excite():
    rows = [[1.0, 0.0], [2.0, 0.0]]
    with pytest.raises(MeasError, match="b"):
        fit.solve(rows, [1.0, 2.0], ["a", "b"], "test")


# Amplifier records

GM = 8.8e-4
POLE_TAU = 5e-9
REFERENCE_TAU = 1.3e-5
G_OUTPUT = 4.4e-8
C_OUTPUT = 6e-14
G_SUPPLY = 2.2e-8


def amplifier_records(directory, sign=1.0):
    s = s_of(FREQUENCIES)
    # currents into the OUT pin, as the deck's 0 V source reads them
    into_pin_fb = -sign * GM / (1 + s * POLE_TAU)
    into_pin_reference = sign * GM / (1 + s * POLE_TAU) / (1 + s * REFERENCE_TAU)
    into_pin_out = G_OUTPUT + s * C_OUTPUT
    into_pin_supply = -G_SUPPLY * np.ones_like(s)
    for source, current in [("vfb", into_pin_fb), ("vreference", into_pin_reference),
                            ("vout", into_pin_out), ("vsupply", into_pin_supply)]:
        write_ac(os.path.join(directory, f"amplifier_ac_{source}.txt"), {"i(vout_pin)": current})
    write_point(os.path.join(directory, "amplifier_op.txt"),
                {"v(fb)": 0.59998, "i(vout_pin)": 1e-11, "v(xamp.reference)": 0.6})
    write_sweep(os.path.join(directory, "amplifier_drive.txt"), "v-sweep", [0.3, 0.9],
                {"i(vout_drive)": [-95e-6, 84e-6]})
    write_sweep(os.path.join(directory, "amplifier_swing.txt"), "v-sweep", [0.3, 0.9],
                {"v(out_swing)": [3e-5, 3.0]})


def test_amplifier_fit_finds_known_gain_and_pole(tmp_path):
    amplifier_records(str(tmp_path))
    result = fit.fit_amplifier(str(tmp_path))
    assert result["gm_amplifier"] == pytest.approx(GM, rel=1e-4)
    assert result["tau_amplifier"] == pytest.approx(POLE_TAU, rel=1e-3)
    assert result["tau_reference"] == pytest.approx(REFERENCE_TAU, rel=1e-3)
    assert result["g_output"] == pytest.approx(G_OUTPUT, rel=1e-4)
    assert result["c_output"] == pytest.approx(C_OUTPUT, rel=1e-3)
    assert result["g_supply"] == pytest.approx(G_SUPPLY, rel=1e-4)
    assert result["offset"] == pytest.approx(-2e-5, abs=1e-9)
    assert result["i_sink"] == pytest.approx(95e-6)
    assert result["i_source"] == pytest.approx(84e-6)
    assert result["gate_floor"] == pytest.approx(3e-5)
    assert result["gate_ceiling"] == pytest.approx(3.0)


def test_amplifier_fit_rejects_a_swapped_sign(tmp_path):
    amplifier_records(str(tmp_path), sign=-1.0)
    with pytest.raises(MeasError, match="sign"):
        fit.fit_amplifier(str(tmp_path))


def test_amplifier_fit_fails_on_a_missing_record(tmp_path):
    amplifier_records(str(tmp_path))
    os.remove(os.path.join(str(tmp_path), "amplifier_ac_vsupply.txt"))
    with pytest.raises(MeasError, match="missing"):
        fit.fit_amplifier(str(tmp_path))


def test_amplifier_fit_fails_on_a_garbled_point(tmp_path):
    amplifier_records(str(tmp_path))
    with open(os.path.join(str(tmp_path), "amplifier_op.txt"), "a") as handle:
        handle.write("1.0 2.0 3.0 4.0\n")
    with pytest.raises(MeasError, match="header and one row"):
        fit.fit_amplifier(str(tmp_path))


def test_amplifier_fit_needs_drive_both_ways(tmp_path):
    amplifier_records(str(tmp_path))
    write_sweep(os.path.join(str(tmp_path), "amplifier_drive.txt"), "v-sweep", [0.3, 0.9],
                {"i(vout_drive)": [95e-6, 84e-6]})
    with pytest.raises(MeasError, match="positive"):
        fit.fit_amplifier(str(tmp_path))


# Output stage records, made from the model's own small-signal equations

STAGE = {
    "gm_pass": 1.0e-2, "gds_pass": 5e-4, "c_gd": 0.4e-12, "c_ds": 0.5e-12,
    "gm_follower": 1.0e-2, "gds_follower": 1e-4, "g_source": 1.3e-3, "c_gs": 0.2e-12, "c_source": 0.6e-12,
    "c_miller": 21e-12, "r_zero": 2.9e3, "c_drive": 34e-12, "tau_drive": 0.7e-6,
    "c_slew": 59e-12, "r_slew": 11e3,
    "c_gate": 0.8e-12, "g_lift": 4.8e-6, "g_gate_supply": -1.8e-8, "c_gate_supply": -5e-14,
    "c_drive_source": 16e-12, "c_vg": 24e-12, "g_bleed": 1.2e-7,
}


def stage_response(excited, frequency, p=STAGE):
    s = s_of(frequency)
    v = {name: 0.0 for name in ["vin", "vg", "gate", "drain", "miller", "slew", "bleed"]}
    for name in excited:
        v[name] = 1.0
    # source node balance solved for v_s
    known = (p["gm_follower"] * v["vg"] + p["gds_follower"] * v["vin"] + (p["gm_pass"] + s * p["c_gs"]) * v["gate"]
             + (p["gds_pass"] + s * p["c_ds"]) * v["drain"])
    total = (p["gm_follower"] + p["gds_follower"] + p["gm_pass"] + p["gds_pass"] + p["g_source"]
             + s * (p["c_gs"] + p["c_ds"] + p["c_source"]))
    v_s = known / total
    v_t, v_o = v["gate"], v["drain"]
    i_drain = -(p["gm_pass"] * (v_s - v_t) + p["gds_pass"] * (v_s - v_o)) + s * p["c_gd"] * (v_o - v_t) \
        + s * p["c_ds"] * (v_o - v_s)
    miller = s * p["c_miller"] / (1 + s * p["r_zero"] * p["c_miller"])
    drive = s * p["c_drive"] / (1 + s * p["tau_drive"])
    i_gate = (s * p["c_gs"] * (v_t - v_s) + s * p["c_gd"] * (v_t - v_o) + miller * (v_t - v["miller"])
              + s * p["c_gate"] * v_t - p["g_lift"] * (v_s - v_t) - (p["g_gate_supply"] + s * p["c_gate_supply"]) * v["vin"]
              + p["c_drive_source"] * s * v_s / (1 + s * p["tau_drive"]) - drive * v["slew"])
    columns = {
        "v(vin)": v["vin"], "v(gate)": v_t, "v(drain)": v_o, "v(miller)": v["miller"], "v(slew)": v["slew"],
        "v(xpass.vs)": v_s, "v(vg)": v["vg"],
        "i(vdrain)": i_drain, "i(vgate_pin)": i_gate, "i(vmiller)": miller * (v["miller"] - v_t),
        "i(vslew)": v["slew"] / (p["r_slew"] + 1 / (s * p["c_slew"])), "i(vbleed)": p["g_bleed"] * v["bleed"],
        "i(vsense)": v["bleed"] / 160e3, "i(vvg_pin)": s * p["c_vg"] * v["vg"],
    }
    return {name: value * np.ones_like(s) for name, value in columns.items()}


RUN_PINS = {
    "vsupply": ["vin"], "vvg": ["vg"], "vgate": ["gate"], "vout": ["drain", "miller", "slew", "bleed"],
    "vdrain": ["drain"], "vmiller": ["miller"], "vslew": ["slew"],
}


def stage_records(directory, p=STAGE):
    for source, pins in RUN_PINS.items():
        write_ac(os.path.join(directory, f"output_stage_ac_{source}.txt"), stage_response(pins, FREQUENCIES, p))
    write_point(os.path.join(directory, "output_stage_op.txt"), {
        "v(gate)": 0.974, "v(vg)": 3.0, "v(xpass.vs)": 2.266, "v(fb)": 0.6, "v(fb_other)": 0.9,
        "i(vdrain)": -1.0211e-3, "i(vout)": -6e-9, "i(vadapt)": 17.9e-6, "i(vsense)": 11.08e-6, "i(vbleed)": 10.04e-6,
    })


def test_output_stage_fit_recovers_its_parameters(tmp_path):
    stage_records(str(tmp_path))
    result = fit.fit_output_stage(str(tmp_path))
    for name in ["gm_pass", "gds_pass", "gm_follower", "gds_follower", "g_source", "c_miller", "r_zero",
                 "c_drive", "tau_drive", "c_slew", "g_lift", "c_drive_source", "c_gate", "c_vg", "g_bleed"]:
        assert result[name] == pytest.approx(STAGE[name], rel=1e-3), name
    assert result["i_pass"] == pytest.approx(1.0211e-3)
    assert result["i_adapt"] == pytest.approx(17.9e-6)


def test_output_stage_fit_rejects_a_pass_device_of_the_wrong_sign(tmp_path):
    stage_records(str(tmp_path), dict(STAGE, gm_pass=-1.0e-2))
    with pytest.raises(MeasError, match="gm_pass"):
        fit.fit_output_stage(str(tmp_path))


def test_output_stage_fit_fails_on_a_missing_run(tmp_path):
    stage_records(str(tmp_path))
    os.remove(os.path.join(str(tmp_path), "output_stage_ac_vslew.txt"))
    with pytest.raises(MeasError, match="missing"):
        fit.fit_output_stage(str(tmp_path))


# Gate bias and dropout

def gate_bias_records(directory, follow=1.0, headroom=0.2, knee=0.04, tau=1.2e-5, g_vg=7.7e-5, low=2.5):
    vin = np.arange(low, 5.0001, 0.05)
    regulated = 1.8 + 1.57 + 0.0015 * (vin - 3.0)
    ceiling = vin - headroom
    vg = 0.5 * (regulated + ceiling - np.sqrt((regulated - ceiling) ** 2 + knee ** 2))
    write_sweep(os.path.join(directory, "gate_bias_sweep.txt"), "v-sweep", vin, {"v(vg)": vg})
    s = s_of(FREQUENCIES)
    write_ac(os.path.join(directory, "gate_bias_ac_vg.txt"), {"v(vg)": 1 / (g_vg + s * 20e-12)})
    write_ac(os.path.join(directory, "gate_bias_ac_vout.txt"),
             {"v(vg)": follow / (1 + s * tau) * g_vg / (g_vg + s * 20e-12)})


def test_gate_bias_fit_finds_levels_knee_and_filter(tmp_path):
    gate_bias_records(str(tmp_path))
    result = fit.fit_gate_bias(str(tmp_path), 1.8, 3.0)
    assert result["vg_offset"] == pytest.approx(1.57, abs=2e-3)
    # the knee still bends the top volt a little
    assert result["vg_line"] == pytest.approx(0.0015, abs=7e-4)
    assert result["vg_headroom"] == pytest.approx(0.2, abs=0.02)
    assert result["vg_knee"] == pytest.approx(0.04, rel=0.3)
    assert result["vg_follow"] == pytest.approx(1.0, rel=1e-3)
    assert result["tau_gate_bias"] == pytest.approx(1.2e-5, rel=0.05)
    assert result["g_vg"] == pytest.approx(7.7e-5, rel=1e-3)


def test_gate_bias_on_its_floor_carries_no_filter(tmp_path):
    gate_bias_records(str(tmp_path), follow=0.02)
    result = fit.fit_gate_bias(str(tmp_path), 1.8, 3.0)
    assert result["vg_follow"] == pytest.approx(0.02, rel=1e-2)
    assert result["tau_gate_bias"] == 0.0


def test_gate_bias_fit_needs_the_ceiling_in_the_sweep(tmp_path):
    gate_bias_records(str(tmp_path), low=4.0)
    with pytest.raises(MeasError, match="ceiling"):
        fit.fit_gate_bias(str(tmp_path), 1.8, 3.0)


def test_dropout_from_two_loads(tmp_path):
    write_sweep(os.path.join(str(tmp_path), "dropout_sweep.txt"), "i-sweep", [0.5e-3, 1e-3],
                {"v(out)": [1.85, 1.79], "v(vg)": [2.5, 2.5], "v(xpass.vs)": [1.86, 1.82]})
    result = fit.fit_dropout(str(tmp_path), 2.5)
    assert result["v_dropout"] == pytest.approx(0.71)
    assert result["r_dropout"] == pytest.approx(120.0)


def test_dropout_with_the_loads_swapped_fails(tmp_path):
    write_sweep(os.path.join(str(tmp_path), "dropout_sweep.txt"), "i-sweep", [0.5e-3, 1e-3],
                {"v(out)": [1.79, 1.85], "v(vg)": [2.5, 2.5], "v(xpass.vs)": [1.86, 1.82]})
    with pytest.raises(MeasError, match="positive"):
        fit.fit_dropout(str(tmp_path), 2.5)


# Model card and comparison

def parameters_for(sel, fb0, fb_other):
    amplifier = {"tau_reference": 1e-5, "offset": 0.0, "gm_amplifier": 1e-3, "tau_amplifier": 5e-9,
                 "g_output": 4e-8, "c_output": -1e-15, "g_supply": 2e-8, "c_supply": 0.0, "i_sink": 1e-4,
                 "i_source": 1e-4, "gate_floor": 0.0, "gate_ceiling": 3.0}
    stage = dict(STAGE, gate0=1.0, vs0=2.3, vg0=3.0, i_pass=1.02e-3, fb0=fb0, fb_other=fb_other,
                 i_divider=11e-6, i_bleed=10e-6)
    feed = {"c_vg_input": 1e-13}
    gate_bias = {"vg_offset": 1.57, "vg_line": 0.001, "vg_headroom": 0.0, "vg_knee": 0.04, "vg_follow": 1.0,
                 "tau_gate_bias": 1.2e-5, "g_vg": 7.7e-5}
    dropout = {"v_dropout": 0.7, "r_dropout": 120.0}
    nominal = 1.2 + 0.6 * sel
    return fit.model_parameters(3.0, nominal, sel, amplifier, stage, feed, gate_bias, dropout)


def test_model_card_takes_each_range_tap_from_its_own_divider():
    low = parameters_for(0, 0.6, 0.4)
    high = parameters_for(1, 0.6, 0.9)
    assert low["tap_low"] == pytest.approx(0.5) and low["tap_high"] == pytest.approx(1 / 3)
    assert high["tap_low"] == pytest.approx(0.5) and high["tap_high"] == pytest.approx(1 / 3)
    assert low["c_output"] == 0.0


def test_model_card_rejects_taps_out_of_order():
    with pytest.raises(MeasError, match="taps"):
        parameters_for(0, 0.6, 0.9)


def test_comparison_takes_the_larger_error_in_either_order():
    assert bench.compare({"a": 44.0, "b": 41.0}, {"a": 42.0, "b": 42.5}) == (2.0, 41.0, 42.0)
    assert bench.compare({"a": 41.0, "b": 44.0}, {"a": 42.5, "b": 42.0}) == (2.0, 41.0, 42.0)
    assert bench.compare({"a": 40.0, "b": 42.5}, {"a": 42.5, "b": 42.0})[0] == pytest.approx(-2.5)


def test_comparison_needs_the_same_capacitors():
    with pytest.raises(MeasError):
        bench.compare({"a": 44.0}, {"b": 42.0})


def test_rejection_reads_the_ten_kilohertz_point(tmp_path):
    path = os.path.join(str(tmp_path), "psrr.txt")
    vout = 0.01 * FREQUENCIES / 1e4
    write_ac(path, {"v(vout)": vout, "v(vdd)": np.ones_like(FREQUENCIES)})
    assert bench.rejection_db(path) == pytest.approx(40.0, abs=1e-6)


def test_corner_needs_its_environment(tmp_path):
    header = os.path.join(str(tmp_path), "header.spice")
    open(header, "w").close()
    environment = {"SIGNOFF_DIR": str(tmp_path), "SIGNOFF_HEADER": header, "SIGNOFF_NETLIST": header,
                   "SIGNOFF_CORNER": "tt", "SIGNOFF_SEL": "1.0", "SIGNOFF_VDD": "3.3", "SIGNOFF_VIN_1V8": "3.0"}
    corner = bench.Corner(environment)
    assert corner.vin_level == 3.0 and corner.nominal == pytest.approx(1.8) and corner.vin_low == pytest.approx(2.5)
    corner = bench.Corner(dict(environment, SIGNOFF_SEL="0"))
    assert corner.vin_level == 3.3 and corner.nominal == pytest.approx(1.2)
    for missing in ["SIGNOFF_SEL", "SIGNOFF_HEADER", "SIGNOFF_VIN_1V8"]:
        broken = dict(environment)
        del broken[missing]
        with pytest.raises(MeasError, match=missing):
            bench.Corner(broken)
    with pytest.raises(MeasError, match="not a plain number"):
        bench.Corner(dict(environment, SIGNOFF_VDD="three"))


# Bench plumbing

class FakeCorner:
    def __init__(self, directory, header):
        self.directory = directory
        self.header = header
        self.netlist = header
        self.name = "tt"
        self.sel = 0


def test_main_fails_without_its_environment(monkeypatch, capsys):
    for name in list(os.environ):
        if name.startswith("SIGNOFF_"):
            monkeypatch.delenv(name)
    assert bench.main() == 1
    assert "SIGNOFF_DIR" in capsys.readouterr().err


def test_run_deck_fails_on_an_ngspice_error(tmp_path, monkeypatch):
    decks = tmp_path / "decks"
    decks.mkdir()
    (decks / "broken.sp").write_text("vsupply vin 0 dc 1\nrload vin 0 {missing_parameter}\n"
                                     ".control\nop\nwrdata broken.txt v(vin)\n.endc\n.end\n")
    header = tmp_path / "header.spice"
    header.write_text("* no models\n")
    run = tmp_path / "run"
    run.mkdir()
    monkeypatch.setattr(bench, "DECKS", str(decks))
    with pytest.raises(MeasError, match="ngspice failed"):
        bench.run_deck(FakeCorner(str(run), str(header)), "broken", {"vin_level": 1.0})


def test_run_deck_fails_on_a_missing_template(tmp_path):
    with pytest.raises(MeasError, match="missing"):
        bench.run_deck(FakeCorner(str(tmp_path), str(tmp_path)), "no_such_deck", {})
