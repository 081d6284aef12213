import math

import numpy as np
import pytest

from test_meas_records import fails, figures, run_meas, time_axis, write_manifest, write_record

US = 1e-6


def slow_tail(time, edge, amplitude, decay):
    return np.where(time > edge, amplitude * np.exp(-np.maximum(time - edge, 0.0) / decay), 0.0)


def settled_at(distance, band, last=1e-3):
    """Time in us after which a falling distance from the final value stays under band, by bisection."""
    low, high = 0.0, last
    for _ in range(200):
        middle = (low + high) / 2
        low, high = (middle, high) if distance(middle) > band else (low, middle)
    return low / US


# Regulate

def regulate_case(directory, levels, nominal=1.2, ripple=0.0):
    lines = []
    for index, level in enumerate(levels):
        time = time_axis(100 * US, step=50e-9)
        # dead before t0 and off by 20% after t1, so a wrong window shows
        vout = np.where(time < 40 * US, 0.0, np.where(time > 90 * US, nominal * 1.2, level))
        vout = vout + 0.5 * ripple * nominal * np.sin(2 * np.pi * 100e3 * time)
        write_record(directory / f"reg{index}.txt", "time", time, {"v(vout)": vout})
        lines.append({"file": f"reg{index}.txt", "nominal": nominal, "t0": 50e-6, "t1": 80e-6, "stop": 100e-6})
    write_manifest(directory, "regulate", lines)


def test_regulate_error(tmp_path):
    regulate_case(tmp_path, [1.2 * 1.02])
    assert figures("regulate", tmp_path)["error_pct"] == pytest.approx(2.0, rel=1e-4)


def test_regulate_error_below_nominal(tmp_path):
    regulate_case(tmp_path, [1.8 * 0.97], nominal=1.8)
    assert figures("regulate", tmp_path)["error_pct"] == pytest.approx(-3.0, rel=1e-4)


@pytest.mark.parametrize("levels", [[1.2 * 1.01, 1.2 * 0.98], [1.2 * 0.98, 1.2 * 1.01]])
def test_regulate_keeps_worst_sign(tmp_path, levels):
    regulate_case(tmp_path, levels)
    assert figures("regulate", tmp_path)["error_pct"] == pytest.approx(-2.0, rel=1e-4)


@pytest.mark.parametrize("cut", [False, True])
def test_regulate_record_cut_inside_its_last_number(tmp_path, cut):
    # the last value is 1.44 V, outside the window, and reads as a number with its digits cut
    regulate_case(tmp_path, [1.2 * 1.02])
    path = tmp_path / "reg0.txt"
    if cut:
        path.write_text(path.read_text().rstrip("\n")[:-10])
        assert path.read_text().endswith(" 1.44")
        assert "last line is cut" in fails("regulate", tmp_path)
    else:
        assert figures("regulate", tmp_path)["error_pct"] == pytest.approx(2.0, rel=1e-4)


@pytest.mark.parametrize("share, error", [(0.08, 100), (0.012, 100), (0.008, 2.0)])
def test_regulate_ripple(tmp_path, share, error):
    # an output swinging by share of nominal peak to peak at 100 kHz averages to its level
    regulate_case(tmp_path, [1.2 * 1.02], ripple=share)
    assert figures("regulate", tmp_path)["error_pct"] == pytest.approx(error, rel=1e-4)


# DC

DC_PLATEAUS = [
    # vin, load, vref, vout
    (2.5, 0.0, 0.6, 1.200),
    (2.5, 1e-3, 0.6, 1.194),
    (3.3, 0.0, 0.6, 1.203),
    (3.3, 1e-3, 0.6, 1.190),
    (5.0, 0.0, 0.6, 1.206),
    (5.0, 1e-3, 0.6, 1.1865),
    (2.5, 0.0, 0.64, 1.284),
    (5.0, 0.0, 0.64, 1.284),
]


def dc_case(directory, plateaus, nominal=1.2, ripple=None, clamp=None):
    # one record holds every plateau, 10 us each, with a 5 us settling gap in front
    time = time_axis(15 * US * len(plateaus), step=50e-9)
    vout = np.zeros_like(time)
    gate = np.zeros_like(time)
    source = np.zeros_like(time)
    sink = np.zeros_like(time)
    lines = []
    for index, (vin, load, vref, level) in enumerate(plateaus):
        start = 15 * US * index
        inside = (time >= start) & (time <= start + 15 * US)
        settling = inside & (time < start + 5 * US)
        vout[inside] = level
        if clamp and index in clamp:
            sink[inside] = clamp[index]
        if ripple and index in ripple:
            vout[inside] += 0.5 * ripple[index] * nominal * np.sin(2 * np.pi * time[inside] / US)
        vout[settling] = level + 0.3
        gate[inside] = vin - 1.0 - 100 * load
        source[inside] = vin
        lines.append(
            {"file": "dc.txt", "nominal": nominal, "vin": vin, "load": load, "vref": vref,
             "t0": start + 5 * US, "t1": start + 14 * US, "stop": 15 * US * len(plateaus)}
        )
    # amplifier nodes: folding node at 0.1 V, output mirror 0.3 V under the input
    fold = np.full_like(time, 0.1)
    mirror = source - 0.3
    write_record(directory / "dc.txt", "time", time, {"v(vout)": vout, "v(xdut.gate)": gate,
                                                      "v(xdut.xpass.vs)": source,
                                                      "v(xdut.xamp.fold)": fold,
                                                      "v(xdut.xamp.source_right)": mirror,
                                                      "i(vclamp)": -sink})
    write_manifest(directory, "dc", lines)


def test_dc_prints_amplifier_headroom(tmp_path):
    dc_case(tmp_path, DC_PLATEAUS)
    _, output, _ = run_meas("dc", tmp_path)
    # vin 5.0 at 1 mA: gate 3.9 V, so the NMOS cascode has 3.8 V and the PMOS cascode 0.8 V
    line = next(text for text in output.splitlines() if "vin=5.0 load=0.001 vref=0.6" in text)
    assert "folding sink VDS 0.1 V" in line
    assert "NMOS cascode VDS 3.8 V" in line
    assert "PMOS cascode VSD 0.8 V" in line
    assert "mirror VSD 0.3 V" in line


@pytest.mark.parametrize("order", [1, -1])
def test_dc_figures(tmp_path, order):
    dc_case(tmp_path, DC_PLATEAUS[::order])
    found = figures("dc", tmp_path)
    assert found["error_pct"] == pytest.approx((1.1865 - 1.2) / 1.2 * 100, rel=1e-4)
    assert found["load_regulation_pct"] == pytest.approx(-0.5, rel=1e-4)
    assert found["line_regulation_mv_per_v"] == pytest.approx(-3.0, rel=1e-4)
    # +5% at 2.5 V in, -2.5% at 5 V in
    assert found["ref_step_error_pct"] == pytest.approx(5.0, rel=1e-4)


@pytest.mark.parametrize("order", [1, -1])
def test_dc_clamp_current_at_rest(tmp_path, order):
    # 0.2 uA on the first plateau and 3 uA on the loaded one at 5 V; the reference step's
    # plateau carries more but is not a rest state
    clamp = {0: 0.2e-6, 5: 3e-6, 6: 50e-6}
    if order < 0:
        clamp = {len(DC_PLATEAUS) - 1 - index: value for index, value in clamp.items()}
    dc_case(tmp_path, DC_PLATEAUS[::order], clamp=clamp)
    assert figures("dc", tmp_path)["clamp_rest_na"] == pytest.approx(3000, rel=1e-4)


def test_dc_clamp_current_sign(tmp_path):
    # current drawn from VOUT reads positive; a source into VOUT reads negative
    dc_case(tmp_path, DC_PLATEAUS, clamp={index: -1e-6 for index in range(len(DC_PLATEAUS))})
    assert figures("dc", tmp_path)["clamp_rest_na"] == pytest.approx(-1000, rel=1e-4)


def test_dc_reports_device_voltages(tmp_path):
    dc_case(tmp_path, DC_PLATEAUS)
    _, output, _ = run_meas("dc", tmp_path)
    assert "plateau vin=2.5 load=0.001 vref=0.6: vout 1.194 V, gate 1.4 V, VSD 1.306 V, VSG 1.1 V" in output


def test_dc_positive_errors(tmp_path):
    plateaus = [
        (2.5, 0.0, 0.6, 1.200),
        (2.5, 1e-3, 0.6, 1.2036),
        (5.0, 0.0, 0.6, 1.2125),
        (5.0, 1e-3, 0.6, 1.2086),
        (2.5, 0.0, 0.64, 1.276),
    ]
    dc_case(tmp_path, plateaus)
    found = figures("dc", tmp_path)
    assert found["error_pct"] == pytest.approx(12.5 / 12, rel=1e-4)
    assert found["load_regulation_pct"] == pytest.approx(0.3, rel=1e-4)
    assert found["line_regulation_mv_per_v"] == pytest.approx(5.0, rel=1e-4)
    assert found["ref_step_error_pct"] == pytest.approx(-5.0, rel=1e-4)


def test_dc_off_nominal_values_fail_the_relative_figures(tmp_path):
    plateaus = [(vin, load, vref, level - 0.2) for vin, load, vref, level in DC_PLATEAUS]
    dc_case(tmp_path, plateaus)
    found = figures("dc", tmp_path)
    assert found["error_pct"] == pytest.approx((0.9865 - 1.2) / 1.2 * 100, rel=1e-4)
    assert found["load_regulation_pct"] == 100
    assert found["line_regulation_mv_per_v"] == 1000
    assert found["ref_step_error_pct"] == 100


@pytest.mark.parametrize("share", [0.012, 0.008])
def test_dc_ripple_on_the_loaded_plateau(tmp_path, share):
    # the plateau at 2.5 V and 1 mA serves accuracy, load and line regulation, not the reference step
    dc_case(tmp_path, DC_PLATEAUS, ripple={1: share})
    found = figures("dc", tmp_path)
    if share > 0.01:
        assert found["error_pct"] == 100
        assert found["load_regulation_pct"] == 100
        assert found["line_regulation_mv_per_v"] == 1000
    else:
        assert found["error_pct"] == pytest.approx((1.1865 - 1.2) / 1.2 * 100, rel=1e-4)
        assert found["load_regulation_pct"] == pytest.approx(-0.5, rel=1e-4)
        assert found["line_regulation_mv_per_v"] == pytest.approx(-3.0, rel=1e-4)
    assert found["ref_step_error_pct"] == pytest.approx(5.0, rel=1e-4)


def test_dc_ripple_on_the_reference_step(tmp_path):
    dc_case(tmp_path, DC_PLATEAUS, ripple={6: 0.012})
    found = figures("dc", tmp_path)
    assert found["ref_step_error_pct"] == 100
    assert found["error_pct"] == pytest.approx((1.1865 - 1.2) / 1.2 * 100, rel=1e-4)


@pytest.mark.parametrize(
    "plateaus",
    [
        [plateau for plateau in DC_PLATEAUS if plateau[2] == 0.6],
        DC_PLATEAUS[1:],
        [plateau for plateau in DC_PLATEAUS if plateau[0] == 2.5],
        [plateau for plateau in DC_PLATEAUS if plateau[2] == 0.6] + [(2.5, 0.0, 0.7, 1.3)],
    ],
    ids=["no_reference_step", "no_light_load", "one_input", "odd_vref"],
)
def test_dc_incomplete_sets_fail(tmp_path, plateaus):
    dc_case(tmp_path, plateaus)
    fails("dc", tmp_path)


# Load step

TAU = 15e-6
RISE, FALL, REFERENCE, END = 80e-6, 160e-6, 240e-6, 320e-6
PULSE, PULSE_END = 80e-6, 160e-6
STEP = 10e-9


def load_step_wave(time, nominal=1.2, dip=0.08, loaded=None, kick=0.05, ring_dip=0.01, rebound=0.25, step_rebound=None):
    # the ring-down pulse gives a damped cosine whose second extreme is rebound times the first
    loaded = nominal - 0.01 if loaded is None else loaded
    vout = np.full_like(time, nominal)
    heavy = (time > RISE) & (time <= FALL)
    elapsed = time[heavy] - RISE
    if step_rebound is None:
        vout[heavy] = loaded - dip * np.exp(-elapsed / (2 * US))
    else:
        vout[heavy] = loaded - dip * damped_cosine(elapsed, step_rebound)
    light = (time > FALL) & (time <= REFERENCE)
    vout[light] = nominal + kick * np.exp(-(time[light] - FALL) / US)
    ringing = time > REFERENCE
    vout[ringing] = nominal - ring_dip * damped_cosine(time[ringing] - REFERENCE, rebound)
    return vout


def damped_cosine(elapsed, rebound):
    decay = -math.log(rebound) / (0.5 * US) if rebound > 0 else 1e9
    return np.exp(-decay * elapsed) * np.cos(2 * np.pi * elapsed / US)


def damped_extremes(rebound, first=STEP):
    # extremes of -exp(-a t) cos(w t): the dip at the first sample after the edge, the rebound
    # where tan(w t) = -a / w
    decay, omega = -math.log(rebound) / (0.5 * US), 2 * np.pi / US
    peak_time = (np.pi - math.atan(decay / omega)) / omega
    peak = -math.exp(-decay * peak_time) * math.cos(omega * peak_time)
    dip = math.exp(-decay * first) * math.cos(omega * first)
    return peak, dip


def ring_down_pct(rebound):
    peak, dip = damped_extremes(rebound)
    return peak / dip * 100


def pulse_wave(time, nominal=1.2, low=0.93, high=1.04):
    # a dip 0.2 us after the pulse's start and a slower bump at 1.5 us, both centred on samples
    elapsed = time - PULSE
    dip = (1 - low) * np.exp(-((elapsed - 0.2 * US) / (0.1 * US)) ** 2)
    bump = (high - 1) * np.exp(-((elapsed - 1.5 * US) / (0.3 * US)) ** 2)
    return nominal * (1 - dip + bump)


def load_step_case(directory, waves, pulses=None, nominal=1.2, tau=TAU, edges=None):
    lines = []
    rise, fall, reference = edges or (RISE, FALL, REFERENCE)
    for index, vout in enumerate(waves):
        write_record(directory / f"step{index}.txt", "time", time_axis(END, STEP), {"v(vout)": vout})
        lines.append({"file": f"step{index}.txt", "nominal": nominal, "vin": 2.5 + index, "kind": "step",
                      "tau": tau, "t_on": 0, "t_rise": rise, "t_fall": fall, "t_ring": reference, "stop": END})
    if pulses is None:
        pulses = [pulse_wave(time_axis(PULSE_END, STEP), nominal)]
    for index, vout in enumerate(pulses):
        write_record(directory / f"pulse{index}.txt", "time", time_axis(PULSE_END, STEP), {"v(vout)": vout})
        lines.append({"file": f"pulse{index}.txt", "nominal": nominal, "vin": 2.5 + index, "kind": "pulse",
                      "tau": tau, "t_on": 0, "t_pulse": PULSE, "stop": PULSE_END})
    write_manifest(directory, "load_step", lines)


def test_load_step_figures(tmp_path):
    load_step_case(tmp_path, [load_step_wave(time_axis(END, STEP))])
    found = figures("load_step", tmp_path)
    assert found["undershoot_mv"] == pytest.approx(90, rel=1e-2)
    assert found["settling_us"] == pytest.approx(2 * math.log(0.08 / (0.01 * 1.19)), rel=1e-2)
    assert found["overshoot_mv"] == pytest.approx(50, rel=1e-2)
    assert found["ringdown_overshoot_pct"] == pytest.approx(ring_down_pct(0.25), rel=1e-2)
    assert 25 < ring_down_pct(0.25) < 30
    assert found["release_peak_pct"] == pytest.approx((1.2 + 0.05 * math.exp(-STEP / US)) / 1.2 * 100, rel=1e-5)
    # the exponential recovery never passes its final value
    assert found["step_ringing_pct"] == pytest.approx(0, abs=0.01)
    assert found["pulse_dip_pct"] == pytest.approx(93, rel=1e-5)
    assert found["pulse_peak_pct"] == pytest.approx(104, rel=1e-5)


@pytest.mark.parametrize("rebound", [0.1, 0.3])
def test_load_step_ringing_share(tmp_path, rebound):
    # the dip counts from the level before the step, 10 mV above the loaded one
    load_step_case(tmp_path, [load_step_wave(time_axis(END, STEP), step_rebound=rebound)])
    peak, dip = damped_extremes(rebound)
    expected = 0.08 * peak / (0.01 + 0.08 * dip) * 100
    assert figures("load_step", tmp_path)["step_ringing_pct"] == pytest.approx(expected, rel=1e-3)


def test_load_step_windows(tmp_path):
    # a dead start, a spike before the pulse and a glitch before the reference step lie outside every window
    time = time_axis(END, STEP)
    vout = load_step_wave(time)
    vout[time < 4e-6] = 0.0
    vout[np.abs(time - 60e-6) < 0.1e-6] = 1.4
    vout[np.abs(time - 200e-6) < 0.1e-6] = 1.05
    load_step_case(tmp_path, [vout])
    found = figures("load_step", tmp_path)
    assert found["undershoot_mv"] == pytest.approx(90, rel=1e-2)
    assert found["overshoot_mv"] == pytest.approx(50, rel=1e-2)
    assert found["release_peak_pct"] == pytest.approx(104.1, rel=1e-3)


def test_load_step_settled_from_the_start(tmp_path):
    load_step_case(tmp_path, [load_step_wave(time_axis(END, STEP), dip=0.005)])
    assert figures("load_step", tmp_path)["settling_us"] == 0


@pytest.mark.parametrize("order", [1, -1])
def test_load_step_takes_worst_line(tmp_path, order):
    time = time_axis(END, STEP)
    waves = [load_step_wave(time), load_step_wave(time, dip=0.12, kick=0.02, rebound=0.1, step_rebound=0.2)]
    pulse_time = time_axis(PULSE_END, STEP)
    pulses = [pulse_wave(pulse_time, low=0.93, high=1.02), pulse_wave(pulse_time, low=0.96, high=1.07)]
    load_step_case(tmp_path, waves[::order], pulses[::order])
    found = figures("load_step", tmp_path)
    peak, dip = damped_extremes(0.2)
    assert found["undershoot_mv"] == pytest.approx(10 + 120 * dip, rel=1e-3)
    assert found["overshoot_mv"] == pytest.approx(50, rel=1e-2)
    assert found["ringdown_overshoot_pct"] == pytest.approx(ring_down_pct(0.25), rel=1e-2)
    assert found["release_peak_pct"] == pytest.approx(104.1, rel=1e-3)
    assert found["step_ringing_pct"] == pytest.approx(0.12 * peak / (0.01 + 0.12 * dip) * 100, rel=1e-3)
    assert found["pulse_dip_pct"] == pytest.approx(93, rel=1e-5)
    assert found["pulse_peak_pct"] == pytest.approx(107, rel=1e-5)


@pytest.mark.parametrize("order", [1, -1])
def test_load_step_takes_slowest_settling(tmp_path, order):
    time = time_axis(END, STEP)
    load_step_case(tmp_path, [load_step_wave(time), load_step_wave(time, dip=0.12)][::order])
    assert figures("load_step", tmp_path)["settling_us"] == pytest.approx(2 * math.log(0.12 / (0.01 * 1.19)), rel=1e-2)


def test_load_step_loaded_level_off_nominal(tmp_path):
    load_step_case(tmp_path, [load_step_wave(time_axis(END, STEP), loaded=1.1, dip=0.001)])
    found = figures("load_step", tmp_path)
    assert found["settling_us"] == 1000
    assert found["release_peak_pct"] == 1000
    assert found["step_ringing_pct"] == 1000


def test_load_step_never_settles(tmp_path):
    time = time_axis(END, STEP)
    vout = load_step_wave(time)
    heavy = (time > RISE) & (time <= FALL)
    vout[heavy] = 1.19 + 0.03 * np.sin(2 * np.pi * time[heavy] / US)
    load_step_case(tmp_path, [vout])
    assert figures("load_step", tmp_path)["settling_us"] == 1000


@pytest.mark.parametrize("amplitude, check", [(0.008, "ripples by"), (0.004, "spreads by")])
def test_load_step_oscillation_inside_the_band(tmp_path, amplitude, check):
    # a sine on the loaded value that never leaves the 1% band is still no final value
    time = time_axis(END, STEP)
    vout = load_step_wave(time)
    heavy = (time > RISE) & (time <= FALL)
    vout[heavy] += amplitude * 1.19 * np.sin(2 * np.pi * (time[heavy] - RISE) / (3 * US))
    load_step_case(tmp_path, [vout])
    _, output, _ = run_meas("load_step", tmp_path)
    assert figures("load_step", tmp_path)["settling_us"] == 1000
    assert f"vout before t_fall {check}" in output


@pytest.mark.parametrize(
    "slope, notes, span_notes",
    [
        (0.1e3, [], []),
        (0.4e3, [], ["spreads by 0.004 V", "drifts by -0.001333 V"]),
        (0.8e3, ["spreads by 0.0016 V"], ["spreads by 0.008 V", "drifts by -0.002667 V"]),
        (1.5e3, ["spreads by 0.003 V", "drifts by -0.0015 V"], ["spreads by 0.015 V", "drifts by -0.005 V"]),
    ],
)
def test_load_step_slow_tail(tmp_path, slope, notes, span_notes):
    # A ramp over the last 10 us before the falling edge. The 2 us loaded window spreads by twice its
    # drift. The 30 us (two taus) before the edge spread by the whole ramp, and their second half sits
    # 3.33 us of the ramp under their first.
    time = time_axis(END, STEP)
    vout = load_step_wave(time)
    tail = (time > FALL - 10 * US) & (time <= FALL)
    vout[tail] -= slope * (time[tail] - (FALL - 10 * US))
    load_step_case(tmp_path, [vout])
    _, output, _ = run_meas("load_step", tmp_path)
    settling = figures("load_step", tmp_path)["settling_us"]
    for window, expected_notes in (("vout before t_fall", notes), ("v(vout) over the 30 us before 160 us", span_notes)):
        for check in ("spreads by", "drifts by"):
            expected = [note for note in expected_notes if note.startswith(check)]
            assert (f"{window} {check}" in output) == bool(expected)
            if expected:
                assert f"{window} {expected[0]}" in output
    assert (settling == 1000) == bool(notes or span_notes)
    if not (notes or span_notes):
        assert 2 < settling < 4


def tail_step(time, amplitude, decay):
    # the step of load_step_wave onto 1.2 V, with a tail under the loaded value from the rising edge
    return load_step_wave(time, loaded=1.2) - slow_tail(time, RISE, amplitude, decay)


# The loaded window ends 80 us after the rising edge, and its final value must be flat over the
# 30 us (two taus) before the falling edge, 130..160 us.
SLOW_TAIL = 0.012 * math.exp(22 / 40)


def test_load_step_slow_tail_fails(tmp_path):
    # 20.8 mV decaying with 40 us leaves the 12 mV band 22.0 us after the edge. At the falling edge
    # 2.8 mV of it is left, so the last 2 us alone read 13.7 us; over 30 us it moves 3.2 mV, more
    # than a tenth of the band.
    load_step_case(tmp_path, [tail_step(time_axis(END, STEP), SLOW_TAIL, 40 * US)])
    _, output, _ = run_meas("load_step", tmp_path)
    assert figures("load_step", tmp_path)["settling_us"] == 1000
    assert "v(vout) over the 30 us before 160 us spreads by" in output


def test_load_step_tail_of_35_us_fails(tmp_path):
    # 20 mV decaying with 35 us leaves the band 17.9 us after the edge and 2.0 mV at the falling edge.
    # Over one tau it moved 1.1 mV and read 12.4 us; over two it moves 2.8 mV.
    load_step_case(tmp_path, [tail_step(time_axis(END, STEP), 0.020, 35 * US)])
    _, output, _ = run_meas("load_step", tmp_path)
    assert figures("load_step", tmp_path)["settling_us"] == 1000
    assert "v(vout) over the 30 us before 160 us spreads by" in output


def test_load_step_fast_tail_reads_its_time(tmp_path):
    # 40 mV decaying with 10 us, faster than tau, on top of the 80 mV dip of 2 us
    load_step_case(tmp_path, [tail_step(time_axis(END, STEP), 0.04, 10 * US)])
    expected = settled_at(lambda t: 0.08 * math.exp(-t / (2 * US)) + 0.04 * math.exp(-t / (10 * US)), 0.012)
    assert 12.0 < expected < 12.5
    assert figures("load_step", tmp_path)["settling_us"] == pytest.approx(expected, rel=2e-3)


@pytest.mark.parametrize("order", [1, -1])
def test_load_step_slow_tail_in_either_line(tmp_path, order):
    time = time_axis(END, STEP)
    load_step_case(tmp_path, [tail_step(time, 0.04, 10 * US), tail_step(time, SLOW_TAIL, 40 * US)][::order])
    assert figures("load_step", tmp_path)["settling_us"] == 1000


@pytest.mark.parametrize("share, rippled", [(0.012, True), (0.008, False)])
def test_load_step_ripple_before_the_step(tmp_path, share, rippled):
    # 1.2% peak to peak before the step is no level to read an undershoot from, 0.8% is
    time = time_axis(END, STEP)
    vout = load_step_wave(time)
    early = time <= RISE
    vout[early] += 0.5 * share * 1.2 * np.sin(2 * np.pi * time[early] / US)
    load_step_case(tmp_path, [vout])
    found = figures("load_step", tmp_path)
    if rippled:
        assert found["undershoot_mv"] == 1000
        assert found["step_ringing_pct"] == 1000
    else:
        assert found["undershoot_mv"] == pytest.approx(90, rel=1e-2)
        assert found["step_ringing_pct"] == pytest.approx(0, abs=0.01)
    assert found["release_peak_pct"] == pytest.approx(104.1, rel=1e-3)


@pytest.mark.parametrize("share, rippled", [(0.012, True), (0.008, False)])
def test_load_step_pulse_ripple_before(tmp_path, share, rippled):
    time = time_axis(PULSE_END, STEP)
    vout = pulse_wave(time)
    early = time <= PULSE
    vout[early] += 0.5 * share * 1.2 * np.sin(2 * np.pi * time[early] / US)
    load_step_case(tmp_path, [load_step_wave(time_axis(END, STEP))], [vout])
    found = figures("load_step", tmp_path)
    assert found["pulse_dip_pct"] == (0 if rippled else pytest.approx(93, rel=1e-5))
    assert found["pulse_peak_pct"] == (1000 if rippled else pytest.approx(104, rel=1e-5))


def test_load_step_ring_down_too_small(tmp_path):
    load_step_case(tmp_path, [load_step_wave(time_axis(END, STEP), ring_dip=0.0005)])
    assert figures("load_step", tmp_path)["ringdown_overshoot_pct"] == 100


def test_load_step_ring_down_without_rebound(tmp_path):
    time = time_axis(END, STEP)
    vout = load_step_wave(time)
    ringing = time > REFERENCE
    vout[ringing] = 1.2 - 0.01 * np.exp(-(time[ringing] - REFERENCE) / US)
    load_step_case(tmp_path, [vout])
    assert figures("load_step", tmp_path)["ringdown_overshoot_pct"] == pytest.approx(0, abs=0.1)


def test_load_step_flat_zero(tmp_path):
    load_step_case(tmp_path, [np.zeros_like(time_axis(END, STEP))], [np.zeros_like(time_axis(PULSE_END, STEP))])
    found = figures("load_step", tmp_path)
    assert found["settling_us"] == 1000
    assert found["undershoot_mv"] == 1000
    assert found["overshoot_mv"] == 1000
    assert found["ringdown_overshoot_pct"] == 100
    assert found["release_peak_pct"] == 1000
    assert found["step_ringing_pct"] == 1000
    assert found["pulse_dip_pct"] == 0
    assert found["pulse_peak_pct"] == 1000


def test_load_step_dead_after_the_release(tmp_path):
    # the output dies at the falling edge: its peak comes before the edge and must not pass
    time = time_axis(END, STEP)
    vout = np.where(time > FALL, 0.0, load_step_wave(time))
    load_step_case(tmp_path, [vout])
    found = figures("load_step", tmp_path)
    assert found["release_peak_pct"] == 1000
    assert found["undershoot_mv"] == pytest.approx(90, rel=1e-2)


@pytest.mark.parametrize("dead", ["before", "after"])
def test_load_step_pulse_on_a_dead_output(tmp_path, dead):
    time = time_axis(PULSE_END, STEP)
    vout = pulse_wave(time)
    vout[(time < PULSE) if dead == "before" else (time > PULSE + 5 * US)] = 0.0
    load_step_case(tmp_path, [load_step_wave(time_axis(END, STEP))], [vout])
    found = figures("load_step", tmp_path)
    assert found["pulse_dip_pct"] == 0
    assert found["pulse_peak_pct"] == 1000


def test_load_step_needs_ordered_edges(tmp_path):
    load_step_case(tmp_path, [load_step_wave(time_axis(END, STEP))])
    text = (tmp_path / "load_step.manifest").read_text()
    (tmp_path / "load_step.manifest").write_text(text.replace("t_fall=0.00016", "t_fall=5e-06"))
    fails("load_step", tmp_path)


@pytest.mark.parametrize("kind", ["step", "pulse"])
def test_load_step_needs_both_kinds(tmp_path, kind):
    load_step_case(tmp_path, [load_step_wave(time_axis(END, STEP))])
    path = tmp_path / "load_step.manifest"
    path.write_text("".join(line + "\n" for line in path.read_text().splitlines() if f"kind={kind}" not in line))
    fails("load_step", tmp_path)


def test_load_step_record_outlasts_the_filter(tmp_path):
    # windows start 78 us after their edges: enough for tau = 15 us, not for 16 us
    load_step_case(tmp_path, [load_step_wave(time_axis(END, STEP))], tau=15.5e-6)
    assert figures("load_step", tmp_path)
    load_step_case(tmp_path, [load_step_wave(time_axis(END, STEP))], tau=16e-6)
    assert "less than 5 tau" in fails("load_step", tmp_path)


def test_load_step_loaded_window_too_early(tmp_path):
    # the loaded level 74 us after the rising edge
    load_step_case(tmp_path, [load_step_wave(time_axis(END, STEP))], edges=(RISE + 4 * US, FALL, REFERENCE))
    assert "t_rise, less than 5 tau" in fails("load_step", tmp_path)


def test_load_step_tau_below_the_bound(tmp_path):
    load_step_case(tmp_path, [load_step_wave(time_axis(END, STEP))], tau=10e-6)
    assert "bound of the slowest internal filter" in fails("load_step", tmp_path)


# Start-up

STARTUP_END = 200e-6


def ramp_wave(time, start=10e-6, peak=1.26, final=1.2, decay=4 * US):
    # linear rise to the peak in 10 us, then decay onto the final value
    vout = np.zeros_like(time)
    rising = (time >= start) & (time < start + 10 * US)
    vout[rising] = peak * (time[rising] - start) / (10 * US)
    after = time >= start + 10 * US
    vout[after] = final + (peak - final) * np.exp(-(time[after] - start - 10 * US) / decay)
    return vout


def rise_wave(time, start, tau, final=1.2, before=0.0):
    return np.where(time < start, before, final * (1 - np.exp(-(time - start) / tau)))


# short-release records run longer, so that their windows outlast tau as far as the others do
SHORT_START = 110e-6
SHORT_RELEASE = 130e-6
RELEASE_END = 230e-6
RELEASE_TIME = time_axis(RELEASE_END, step=100e-9)


def startup_case(directory, waves, nominal=1.2, tau=TAU):
    lines = []
    for index, wave in enumerate(waves):
        kind, vout = wave[:2]
        line = {"file": f"start{index}.txt", "nominal": nominal, "kind": kind, "tau": tau, "t0": 10e-6}
        if kind == "short_release":
            time = RELEASE_TIME
            line.update(t_short=SHORT_START, t_release=SHORT_RELEASE, stop=RELEASE_END)
        else:
            time = time_axis(STARTUP_END, step=100e-9)
            line.update(t_short=100e-6, stop=STARTUP_END)
        supply = wave[2] if len(wave) > 2 else np.full_like(time, -60e-6)
        write_record(directory / f"start{index}.txt", "time", time, {"v(vout)": vout, "i(vsupply)": supply})
        lines.append(line)
    write_manifest(directory, "startup", lines)


def release_wave(peak, final=1.2, decay=2 * US, time=RELEASE_TIME):
    # regulating, shorted from SHORT_START to SHORT_RELEASE, then a jump to the peak that decays away
    vout = np.where(time <= SHORT_START, final, 0.0)
    after = time >= SHORT_RELEASE
    vout[after] = final + (peak - final) * np.exp(-(time[after] - SHORT_RELEASE) / decay)
    return vout


def short_supply(current, time=RELEASE_TIME):
    # the input delivers 60 uA in regulation and current during the short, after a 2 us spike
    supply = np.full_like(time, -60e-6)
    shorted = (time >= SHORT_START) & (time < SHORT_RELEASE)
    supply[shorted] = -current
    supply[shorted & (time < SHORT_START + 2 * US)] = -5 * current
    return supply


def startup_waves(time, nominal=1.2):
    return [
        ("ramp", ramp_wave(time, peak=1.05 * nominal, final=nominal)),
        ("held", rise_wave(time, 10e-6, 3 * US, final=nominal)),
        ("short", rise_wave(time, 100e-6, 2 * US, final=nominal, before=nominal)),
        ("slow_ramp", ramp_wave(time, peak=1.08 * nominal, final=nominal)),
        ("short_release", release_wave(1.07 * nominal, final=nominal), short_supply(9e-3)),
    ]


@pytest.mark.parametrize("nominal", [1.2, 1.8])
def test_startup_figures(tmp_path, nominal):
    startup_case(tmp_path, startup_waves(time_axis(STARTUP_END, step=100e-9), nominal), nominal=nominal)
    found = figures("startup", tmp_path)
    assert found["settling_us"] == pytest.approx(10 + 4 * math.log(0.05 / 0.01), rel=1e-2)
    assert found["peak_pct"] == pytest.approx(105, rel=1e-4)
    assert found["held_settling_us"] == pytest.approx(3 * math.log(100), rel=1e-2)
    assert found["short_recovery_us"] == pytest.approx(2 * math.log(100), rel=1e-2)
    assert found["slow_ramp_peak_pct"] == pytest.approx(108, rel=1e-4)
    assert found["short_release_peak_pct"] == pytest.approx(107, rel=1e-4)
    # the spike at the short's start is left out of the mean
    assert found["short_input_ma"] == pytest.approx(9.0, rel=1e-4)


@pytest.mark.parametrize("order", [1, -1])
def test_startup_takes_worst_short_release(tmp_path, order):
    time = time_axis(STARTUP_END, step=100e-9)
    base = startup_waves(time)[:4]
    releases = [
        ("short_release", release_wave(1.32), short_supply(4e-3)),
        ("short_release", release_wave(1.26), short_supply(14e-3)),
    ]
    startup_case(tmp_path, base + releases[::order])
    found = figures("startup", tmp_path)
    assert found["short_release_peak_pct"] == pytest.approx(110, rel=1e-4)
    assert found["short_input_ma"] == pytest.approx(14.0, rel=1e-4)


def test_startup_short_release_that_never_comes_back(tmp_path):
    # an output that stays at zero after the release has no peak, and must not pass as one under 110 %
    time = time_axis(STARTUP_END, step=100e-9)
    dead = np.where(RELEASE_TIME <= SHORT_START, 1.2, 0.0)
    startup_case(tmp_path, startup_waves(time)[:4] + [("short_release", dead, short_supply(9e-3))])
    assert figures("startup", tmp_path)["short_release_peak_pct"] == 1000


def test_startup_short_release_without_supply_column_fails(tmp_path):
    startup_case(tmp_path, startup_waves(time_axis(STARTUP_END, step=100e-9)))
    record = tmp_path / "start4.txt"
    record.write_text(record.read_text().replace("i(vsupply)", "i(vother)"))
    assert "no column i(vsupply)" in fails("startup", tmp_path)


@pytest.mark.parametrize("kind", ["slow_ramp", "short_release"])
def test_startup_missing_new_kind_fails(tmp_path, kind):
    waves = [wave for wave in startup_waves(time_axis(STARTUP_END, step=100e-9)) if wave[0] != kind]
    startup_case(tmp_path, waves)
    assert f"no line with kind={kind}" in fails("startup", tmp_path)


@pytest.mark.parametrize("order", [1, -1])
def test_startup_takes_worst_line_of_each_kind(tmp_path, order):
    time = time_axis(STARTUP_END, step=100e-9)
    waves = [
        ("ramp", ramp_wave(time, peak=1.32, decay=2 * US)),
        ("ramp", ramp_wave(time, peak=1.23, decay=8 * US)),
        ("held", rise_wave(time, 10e-6, 3 * US)),
        ("held", rise_wave(time, 10e-6, 5 * US)),
        ("short", rise_wave(time, 100e-6, 4 * US, before=1.2)),
        ("short", rise_wave(time, 100e-6, 2 * US, before=1.2)),
        ("slow_ramp", ramp_wave(time, peak=1.25, decay=2 * US)),
        ("slow_ramp", ramp_wave(time, peak=1.29, decay=2 * US)),
    ] + startup_waves(time)[4:]
    startup_case(tmp_path, waves[::order])
    found = figures("startup", tmp_path)
    assert found["slow_ramp_peak_pct"] == pytest.approx(129 / 1.2, rel=1e-4)
    assert found["settling_us"] == pytest.approx(10 + 8 * math.log(2.5), rel=1e-2)
    assert found["peak_pct"] == pytest.approx(110, rel=1e-4)
    assert found["held_settling_us"] == pytest.approx(5 * math.log(100), rel=1e-2)
    assert found["short_recovery_us"] == pytest.approx(4 * math.log(100), rel=1e-2)


def test_startup_flat_zero(tmp_path):
    time = time_axis(STARTUP_END, step=100e-9)
    zero = [(kind, np.zeros_like(time)) for kind in ("ramp", "held", "short", "slow_ramp")]
    startup_case(tmp_path, zero + [("short_release", np.zeros_like(RELEASE_TIME))])
    found = figures("startup", tmp_path)
    assert found["settling_us"] == 1000
    assert found["peak_pct"] == 1000
    assert found["held_settling_us"] == 1000
    assert found["short_recovery_us"] == 1000


def test_startup_peak_of_an_output_that_falls_back(tmp_path):
    # up to 105% and then back to zero: the peak passes only on a live output
    time = time_axis(STARTUP_END, step=100e-9)
    wave = np.where(time > 60 * US, 0.0, ramp_wave(time, peak=1.26))
    startup_case(tmp_path, [("ramp", wave)] + startup_waves(time)[1:])
    found = figures("startup", tmp_path)
    assert found["peak_pct"] == 1000
    assert found["settling_us"] == 1000


@pytest.mark.parametrize("kind", ["ramp", "held", "short"])
@pytest.mark.parametrize("amplitude, check", [(0.008, "ripples by"), (0.004, "spreads by")])
def test_startup_oscillation_inside_the_band(tmp_path, kind, amplitude, check):
    # a sine of 0.8% and one of 0.8% peak to peak ride on the final value inside the 1% band
    time = time_axis(STARTUP_END, step=100e-9)
    waves = startup_waves(time)
    for index, (name, vout, *rest) in enumerate(waves):
        if name == kind:
            moving = time > 120 * US
            vout = vout.copy()
            vout[moving] += amplitude * 1.2 * np.sin(2 * np.pi * time[moving] / (3 * US))
            waves[index] = (name, vout, *rest)
    startup_case(tmp_path, waves)
    _, output, _ = run_meas("startup", tmp_path)
    figure = {"ramp": "settling_us", "held": "held_settling_us", "short": "short_recovery_us"}[kind]
    found = figures("startup", tmp_path)
    assert found[figure] == 1000
    assert f"vout in the last 5 us {check}" in output
    for other in {"settling_us", "held_settling_us", "short_recovery_us"} - {figure}:
        assert found[other] < 100


@pytest.mark.parametrize("share, settled", [(0.0008, True), (0.0012, False)])
def test_startup_spread_against_a_tenth_of_the_band(tmp_path, share, settled):
    # a tenth of the 1% band is 1.2 mV; the sine spans share of 1.2 V peak to peak
    time = time_axis(STARTUP_END, step=100e-9)
    waves = startup_waves(time)
    ripple = np.where(time > 120 * US, 0.5 * share * 1.2 * np.sin(2 * np.pi * time / (2 * US)), 0.0)
    waves[1] = ("held", waves[1][1] + ripple)
    startup_case(tmp_path, waves)
    held = figures("startup", tmp_path)["held_settling_us"]
    assert held == (pytest.approx(3 * math.log(100), rel=1e-2) if settled else 1000)


@pytest.mark.parametrize("tau, passes", [(19e-6, True), (19.5e-6, False)])
def test_startup_record_outlasts_the_filter(tmp_path, tau, passes):
    # the short's final window starts 95 us after its release
    startup_case(tmp_path, startup_waves(time_axis(STARTUP_END, step=100e-9)), tau=tau)
    if passes:
        assert figures("startup", tmp_path)
    else:
        assert "after t_short, less than 5 tau" in fails("startup", tmp_path)


# The final value of a start-up record of 200 us must be flat over the 30 us (two taus) before its end,
# 170..200 us.

@pytest.mark.parametrize("kind", ["held", "short"])
def test_startup_slow_tail(tmp_path, kind):
    # A tail decaying with 40 us leaves 5 mV at the end, so the last 5 us alone read the 1% band 14.6 us
    # early (140.4 against 155.0 us for the held start, 50.4 against 65.0 us for the short). Over 30 us
    # the tail moves 5.6 mV.
    time = time_axis(STARTUP_END, step=100e-9)
    waves = startup_waves(time)
    start = {"held": 10e-6, "short": 100e-6}[kind]
    amplitude = 0.005 * math.exp((STARTUP_END - start) / (40 * US))
    index = [wave[0] for wave in waves].index(kind)
    waves[index] = (kind, waves[index][1] - slow_tail(time, start, amplitude, 40 * US))
    startup_case(tmp_path, waves)
    _, output, _ = run_meas("startup", tmp_path)
    found = figures("startup", tmp_path)
    figure = {"held": "held_settling_us", "short": "short_recovery_us"}[kind]
    assert found[figure] == 1000
    assert "v(vout) over the 30 us before 200 us spreads by" in output
    for other in {"settling_us", "held_settling_us", "short_recovery_us"} - {figure}:
        assert found[other] < 100


def test_startup_fast_tail_reads_its_time(tmp_path):
    # a held start of 10 us, faster than tau, reads 10 ln(100) us
    time = time_axis(STARTUP_END, step=100e-9)
    waves = startup_waves(time)
    waves[1] = ("held", rise_wave(time, 10e-6, 10 * US))
    startup_case(tmp_path, waves)
    assert figures("startup", tmp_path)["held_settling_us"] == pytest.approx(10 * math.log(100), rel=2e-3)


def test_startup_never_enters_the_band(tmp_path):
    time = time_axis(STARTUP_END, step=100e-9)
    ringing = np.where(time < 10 * US, 0.0, 1.2 + 0.05 * np.sin(2 * np.pi * time / (3 * US)))
    startup_case(tmp_path, [("ramp", ringing)] + startup_waves(time)[1:])
    assert figures("startup", tmp_path)["settling_us"] == 1000


def test_startup_final_off_nominal(tmp_path):
    time = time_axis(STARTUP_END, step=100e-9)
    startup_case(tmp_path, [("ramp", ramp_wave(time, final=1.1))] + startup_waves(time)[1:])
    assert figures("startup", tmp_path)["settling_us"] == 1000


@pytest.mark.parametrize("kind", ["ramp", "held"])
@pytest.mark.parametrize("cut", [False, True])
def test_startup_record_cut_at_100_us(tmp_path, kind, cut):
    # A run that dies at 100 us leaves whole lines, settled by then, and the final window follows the
    # record's end.
    time = time_axis(STARTUP_END, step=100e-9)
    startup_case(tmp_path, startup_waves(time))
    path = tmp_path / f"start{['ramp', 'held'].index(kind)}.txt"
    if cut:
        lines = path.read_text().splitlines(keepends=True)
        path.write_text("".join(lines[: 1 + 1001]))
        assert "ends at time 0.0001, short of stop=0.0002" in fails("startup", tmp_path)
    else:
        found = figures("startup", tmp_path)
        assert found["settling_us"] == pytest.approx(10 + 4 * math.log(0.05 / 0.01), rel=1e-2)
        assert found["held_settling_us"] == pytest.approx(3 * math.log(100), rel=1e-2)


@pytest.mark.parametrize("missing", ["ramp", "held", "short"])
def test_startup_needs_every_kind(tmp_path, missing):
    time = time_axis(STARTUP_END, step=100e-9)
    startup_case(tmp_path, [wave for wave in startup_waves(time) if wave[0] != missing])
    fails("startup", tmp_path)


# Quiescent

def quiescent_case(directory, currents, vout=1.2, ripple=0.0):
    lines = []
    for index, current in enumerate(currents):
        time = time_axis(100 * US, step=100e-9)
        # the start-up surge before t0 must not count
        supply = np.where(time < 40 * US, -2e-3, -current)
        output = vout + 0.5 * ripple * 1.2 * np.sin(2 * np.pi * time / (2 * US))
        write_record(directory / f"iq{index}.txt", "time", time, {"i(vsupply)": supply, "v(vout)": output})
        lines.append({"file": f"iq{index}.txt", "t0": 50e-6, "t1": 100e-6, "nominal": 1.2, "stop": 100e-6})
    write_manifest(directory, "quiescent", lines)


def test_quiescent_current(tmp_path):
    quiescent_case(tmp_path, [50e-6])
    assert figures("quiescent", tmp_path)["input_ua"] == pytest.approx(50, rel=1e-6)


@pytest.mark.parametrize("order", [1, -1])
def test_quiescent_takes_worst_line(tmp_path, order):
    quiescent_case(tmp_path, [50e-6, 70e-6][::order])
    assert figures("quiescent", tmp_path)["input_ua"] == pytest.approx(70, rel=1e-6)


def test_quiescent_sign(tmp_path):
    quiescent_case(tmp_path, [-50e-6])
    assert figures("quiescent", tmp_path)["input_ua"] == pytest.approx(-50, rel=1e-6)


def test_quiescent_dead_output(tmp_path):
    quiescent_case(tmp_path, [0.0], vout=0.0)
    assert figures("quiescent", tmp_path)["input_ua"] == 1000


@pytest.mark.parametrize("share, current", [(0.012, 1000), (0.008, 50)])
def test_quiescent_ripple(tmp_path, share, current):
    quiescent_case(tmp_path, [50e-6], ripple=share)
    assert figures("quiescent", tmp_path)["input_ua"] == pytest.approx(current, rel=1e-6)


# Current reference start-up

BIAS_END = 120e-6


def bias_wave(time, ramp_end=10e-6, final=2e-6, tau=US):
    return np.where(time < ramp_end, 0.3 * final, final * (1 - 0.7 * np.exp(-(time - ramp_end) / tau)))


def bias_case(directory, waves, tau=TAU):
    lines = []
    for index, current in enumerate(waves):
        write_record(directory / f"bias{index}.txt", "time", time_axis(BIAS_END, step=20e-9), {"i(vamp)": current})
        lines.append({"file": f"bias{index}.txt", "t_end": 10e-6, "expected": 2e-6, "tau": tau, "stop": BIAS_END})
    write_manifest(directory, "bias_start", lines)


def test_bias_start_settling(tmp_path):
    bias_case(tmp_path, [bias_wave(time_axis(BIAS_END, step=20e-9))])
    assert figures("bias_start", tmp_path)["settling_us"] == pytest.approx(math.log(14), rel=1e-2)


@pytest.mark.parametrize("order", [1, -1])
def test_bias_start_takes_worst_line(tmp_path, order):
    time = time_axis(BIAS_END, step=20e-9)
    bias_case(tmp_path, [bias_wave(time), bias_wave(time, tau=2 * US, final=1.5e-6)][::order])
    assert figures("bias_start", tmp_path)["settling_us"] == pytest.approx(2 * math.log(14), rel=1e-2)


def test_bias_start_flat_zero(tmp_path):
    bias_case(tmp_path, [np.zeros_like(time_axis(BIAS_END, step=20e-9))])
    assert figures("bias_start", tmp_path)["settling_us"] == 1000


def test_bias_start_never_enters_the_band(tmp_path):
    time = time_axis(BIAS_END, step=20e-9)
    # ends on a zero crossing, inside the band
    bias_case(tmp_path, [2e-6 * (1 + 0.2 * np.sin(2 * np.pi * time / (2 * US)))])
    assert figures("bias_start", tmp_path)["settling_us"] == 1000


def test_bias_start_final_far_from_expected(tmp_path):
    bias_case(tmp_path, [bias_wave(time_axis(BIAS_END, step=20e-9), final=0.8e-6)])
    assert figures("bias_start", tmp_path)["settling_us"] == 1000


@pytest.mark.parametrize("share, check", [(0.012, "ripples by"), (0.008, "spreads by"), (0.004, None)])
def test_bias_start_final_current_must_be_flat(tmp_path, share, check):
    # a tenth of the 5% band is 0.5% of the final current, the ripple bound 1% of the expected one
    time = time_axis(BIAS_END, step=20e-9)
    current = bias_wave(time) + np.where(time > 50 * US, 0.5 * share * 2e-6 * np.sin(2 * np.pi * time / (2 * US)), 0.0)
    bias_case(tmp_path, [current])
    _, output, _ = run_meas("bias_start", tmp_path)
    settling = figures("bias_start", tmp_path)["settling_us"]
    if check:
        assert settling == 1000
        assert f"current in the last 20 us {check}" in output
    else:
        assert settling == pytest.approx(math.log(14), rel=1e-2)


@pytest.mark.parametrize("tau, passes", [(17.8e-6, True), (18.2e-6, False)])
def test_bias_start_record_outlasts_the_filter(tmp_path, tau, passes):
    # the final window starts 90 us after the ramp's end
    bias_case(tmp_path, [bias_wave(time_axis(BIAS_END, step=20e-9))], tau=tau)
    if passes:
        assert figures("bias_start", tmp_path)
    else:
        assert "after t_end, less than 5 tau" in fails("bias_start", tmp_path)


def test_bias_start_slow_tail(tmp_path):
    # 0.39 uA under the final current, decaying with 40 us from the ramp's end, leaves the 5% band
    # 54.5 us after it. 25 nA is left at the end, so the last 2 us alone read 45.8 us. The final window
    # of 20 us (100..120 us, longer than tau) sees the tail move by 16 nA, more than a tenth of the band.
    time = time_axis(BIAS_END, step=20e-9)
    current = bias_wave(time) - slow_tail(time, 10e-6, 25e-9 * math.exp(110 / 40), 40 * US)
    bias_case(tmp_path, [current])
    _, output, _ = run_meas("bias_start", tmp_path)
    assert figures("bias_start", tmp_path)["settling_us"] == 1000
    assert "current in the last 20 us spreads by" in output


def test_bias_start_fast_tail(tmp_path):
    # 0.6 uA decaying with 10 us, faster than tau, reads its true time
    time = time_axis(BIAS_END, step=20e-9)
    bias_case(tmp_path, [bias_wave(time) - slow_tail(time, 10e-6, 0.6e-6, 10 * US)])
    expected = settled_at(lambda t: 1.4e-6 * math.exp(-t / US) + 0.6e-6 * math.exp(-t / (10 * US)), 0.1e-6)
    assert expected == pytest.approx(10 * math.log(6), rel=1e-3)
    assert figures("bias_start", tmp_path)["settling_us"] == pytest.approx(expected, rel=1e-3)


@pytest.mark.parametrize("frequency", [200e3, 50e3])
@pytest.mark.parametrize("share, check", [(0.006, "spreads by"), (0.012, "ripples by"), (0.004, None)])
def test_bias_start_slow_oscillation(tmp_path, frequency, share, check):
    # An oscillation from 50 us on, share of the expected 2 uA peak to peak, with a crest 1 us before
    # the end: a 2 us window holds 0.4 of a 200 kHz period about the crest and sees 35% of its swing.
    # The 20 us window holds four periods of 200 kHz and one of 50 kHz.
    time = time_axis(BIAS_END, step=20e-9)
    swing = 0.5 * share * 2e-6 * np.cos(2 * np.pi * frequency * (time - (BIAS_END - US)))
    bias_case(tmp_path, [bias_wave(time) + np.where(time > 50 * US, swing, 0.0)])
    _, output, _ = run_meas("bias_start", tmp_path)
    settling = figures("bias_start", tmp_path)["settling_us"]
    if check:
        assert settling == 1000
        assert f"current in the last 20 us {check}" in output
    else:
        assert settling == pytest.approx(math.log(14), rel=1e-2)
