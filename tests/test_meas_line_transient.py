import math

import numpy as np
import pytest

from test_meas_records import fails, figures, run_meas, time_axis, write_manifest, write_record
from test_meas_transient import settled_at, slow_tail

US = 1e-6
TAU = 15e-6
STEP = 20e-9

# Brown-out: the input falls at DROP and starts back at RETURN
DROP, RETURN, BROWNOUT_END = 80e-6, 131e-6, 240e-6

# Line step: the input rises at UP and falls back at DOWN
UP, DOWN, LINE_END = 80e-6, 160e-6, 240e-6


def brownout_wave(time, nominal=1.2, overshoot=0.08, decay=4 * US, low=0.5):
    # sags to low during the brown-out, comes back above nominal and decays onto it
    vout = np.full_like(time, nominal)
    vout[(time > DROP) & (time <= RETURN)] = low
    back = time > RETURN
    vout[back] = nominal * (1 + overshoot * np.exp(-(time[back] - RETURN) / decay))
    return vout


def brownout_peak(overshoot, decay=4 * US):
    return (1 + overshoot * math.exp(-STEP / decay)) * 100


def line_step_wave(time, nominal=1.2, kick=0.05, sag=0.04):
    # up by kick at the rising input, down by sag at the falling one
    vout = np.full_like(time, nominal)
    high = (time > UP) & (time <= DOWN)
    vout[high] = nominal + kick * np.exp(-(time[high] - UP) / US)
    low = time > DOWN
    vout[low] = nominal - sag * np.exp(-(time[low] - DOWN) / US)
    return vout


def line_case(directory, brownouts, steps, nominal=1.2, tau=TAU, drop=DROP, back=RETURN):
    lines = []
    for index, vout in enumerate(brownouts):
        write_record(directory / f"brownout{index}.txt", "time", time_axis(BROWNOUT_END, STEP), {"v(vout)": vout})
        lines.append({"file": f"brownout{index}.txt", "nominal": nominal, "kind": "brownout", "vin": 5.0,
                      "load": index * 1e-3, "tau": tau, "t_on": 0, "t_drop": drop, "t_return": back,
                      "stop": BROWNOUT_END})
    for index, vout in enumerate(steps):
        write_record(directory / f"line{index}.txt", "time", time_axis(LINE_END, STEP), {"v(vout)": vout})
        lines.append({"file": f"line{index}.txt", "nominal": nominal, "kind": "line_step", "vin": 2.5,
                      "load": index * 1e-3, "tau": tau, "t_on": 0, "t_up": UP, "t_down": DOWN, "stop": LINE_END})
    write_manifest(directory, "line_transient", lines)


def valid_case(directory):
    line_case(directory, [brownout_wave(time_axis(BROWNOUT_END, STEP))], [line_step_wave(time_axis(LINE_END, STEP))])


@pytest.mark.parametrize("nominal", [1.2, 1.8])
def test_line_transient_figures(tmp_path, nominal):
    line_case(
        tmp_path,
        [brownout_wave(time_axis(BROWNOUT_END, STEP), nominal)],
        [line_step_wave(time_axis(LINE_END, STEP), nominal, kick=0.05 * nominal / 1.2, sag=0.04 * nominal / 1.2)],
        nominal=nominal,
    )
    found = figures("line_transient", tmp_path)
    assert found["brownout_peak_pct"] == pytest.approx(brownout_peak(0.08), rel=1e-5)
    assert found["brownout_recovery_us"] == pytest.approx(4 * math.log(8), rel=1e-3)
    assert found["line_step_peak_pct"] == pytest.approx(100 + 5 * math.exp(-STEP / US) / 1.2, rel=1e-5)
    assert found["line_step_dip_pct"] == pytest.approx(100 - 4 * math.exp(-STEP / US) / 1.2, rel=1e-5)


@pytest.mark.parametrize("order", [1, -1])
def test_line_transient_takes_worst_line(tmp_path, order):
    brownout_time, line_time = time_axis(BROWNOUT_END, STEP), time_axis(LINE_END, STEP)
    brownouts = [brownout_wave(brownout_time, overshoot=0.15, decay=2 * US), brownout_wave(brownout_time, overshoot=0.05, decay=8 * US)]
    steps = [line_step_wave(line_time, kick=0.08, sag=0.02), line_step_wave(line_time, kick=0.03, sag=0.06)]
    line_case(tmp_path, brownouts[::order], steps[::order])
    found = figures("line_transient", tmp_path)
    assert found["brownout_peak_pct"] == pytest.approx(brownout_peak(0.15, 2 * US), rel=1e-5)
    assert found["brownout_recovery_us"] == pytest.approx(8 * math.log(5), rel=1e-3)
    assert found["line_step_peak_pct"] == pytest.approx(100 + 8 * math.exp(-STEP / US) / 1.2, rel=1e-5)
    assert found["line_step_dip_pct"] == pytest.approx(100 - 6 * math.exp(-STEP / US) / 1.2, rel=1e-5)


def test_brownout_peak_before_the_return_does_not_count(tmp_path):
    # a spike while the input is low lies before the return
    time = time_axis(BROWNOUT_END, STEP)
    vout = brownout_wave(time)
    vout[np.abs(time - 100 * US) < 0.1 * US] = 1.6
    line_case(tmp_path, [vout], [line_step_wave(time_axis(LINE_END, STEP))])
    assert figures("line_transient", tmp_path)["brownout_peak_pct"] == pytest.approx(brownout_peak(0.08), rel=1e-5)


def test_brownout_never_comes_back(tmp_path):
    # the output stays low after the input returns, so its highest value is the 100% before the dip
    time = time_axis(BROWNOUT_END, STEP)
    vout = np.where(time > DROP, 0.3, 1.2)
    line_case(tmp_path, [vout], [line_step_wave(time_axis(LINE_END, STEP))])
    found = figures("line_transient", tmp_path)
    assert found["brownout_peak_pct"] == 1000
    assert found["brownout_recovery_us"] == 1000


def test_brownout_dead_before(tmp_path):
    time = time_axis(BROWNOUT_END, STEP)
    vout = np.where(time <= DROP, 0.0, brownout_wave(time))
    line_case(tmp_path, [vout], [line_step_wave(time_axis(LINE_END, STEP))])
    found = figures("line_transient", tmp_path)
    assert found["brownout_peak_pct"] == 1000
    assert found["brownout_recovery_us"] == 1000


def test_brownout_recovery_to_an_oscillation(tmp_path):
    # back inside the 1% band, but swinging 0.8% of nominal peak to peak
    time = time_axis(BROWNOUT_END, STEP)
    vout = brownout_wave(time)
    back = time > RETURN
    vout[back] += 0.004 * 1.2 * np.sin(2 * np.pi * time[back] / (3 * US))
    line_case(tmp_path, [vout], [line_step_wave(time_axis(LINE_END, STEP))])
    _, output, _ = run_meas("line_transient", tmp_path)
    found = figures("line_transient", tmp_path)
    assert found["brownout_recovery_us"] == 1000
    assert "vout in the last 5 us spreads by" in output
    assert found["brownout_peak_pct"] < 110


def test_brownout_recovery_in_the_last_hold(tmp_path):
    # a slow return still outside the band 4 us before the end
    time = time_axis(BROWNOUT_END, STEP)
    vout = brownout_wave(time, overshoot=0.02, decay=2 * US)
    vout[(time > BROWNOUT_END - 4.5 * US) & (time < BROWNOUT_END - 4 * US)] = 1.2 * 1.02
    line_case(tmp_path, [vout], [line_step_wave(time_axis(LINE_END, STEP))])
    assert figures("line_transient", tmp_path)["brownout_recovery_us"] == 1000


# The recovery's final value must be flat over the 30 us (two taus) before the record's end, 210..240 us.

def test_brownout_slow_tail(tmp_path):
    # 76 mV decaying with 40 us from the return leaves the 1% band 74.0 us after it. 5 mV is left at
    # the end, so the last 5 us alone read 59 us; over 30 us the tail moves 5.6 mV.
    time = time_axis(BROWNOUT_END, STEP)
    vout = brownout_wave(time) + slow_tail(time, RETURN, 0.005 * math.exp((BROWNOUT_END - RETURN) / (40 * US)), 40 * US)
    line_case(tmp_path, [vout], [line_step_wave(time_axis(LINE_END, STEP))])
    _, output, _ = run_meas("line_transient", tmp_path)
    found = figures("line_transient", tmp_path)
    assert found["brownout_recovery_us"] == 1000
    assert "v(vout) over the 30 us before 240 us spreads by" in output


def test_brownout_fast_tail_reads_its_time(tmp_path):
    # 76 mV decaying with 10 us, faster than tau, after the 96 mV overshoot of 4 us
    time = time_axis(BROWNOUT_END, STEP)
    vout = brownout_wave(time) + slow_tail(time, RETURN, 0.076, 10 * US)
    line_case(tmp_path, [vout], [line_step_wave(time_axis(LINE_END, STEP))])
    expected = settled_at(lambda t: 0.096 * math.exp(-t / (4 * US)) + 0.076 * math.exp(-t / (10 * US)), 0.012)
    assert 19 < expected < 19.5
    assert figures("line_transient", tmp_path)["brownout_recovery_us"] == pytest.approx(expected, rel=2e-3)


@pytest.mark.parametrize("window", ["before", "high", "after"])
def test_line_step_on_a_dead_output(tmp_path, window):
    time = time_axis(LINE_END, STEP)
    vout = line_step_wave(time)
    dead = {"before": time <= UP, "high": (time > UP + 5 * US) & (time <= DOWN), "after": time > DOWN + 5 * US}[window]
    vout[dead] = 0.0
    line_case(tmp_path, [brownout_wave(time_axis(BROWNOUT_END, STEP))], [vout])
    found = figures("line_transient", tmp_path)
    assert found["line_step_dip_pct"] == 0
    assert found["line_step_peak_pct"] == 1000


@pytest.mark.parametrize("share, rippled", [(0.012, True), (0.008, False)])
def test_line_step_ripple_at_the_high_input(tmp_path, share, rippled):
    time = time_axis(LINE_END, STEP)
    vout = line_step_wave(time)
    high = (time > UP + 10 * US) & (time <= DOWN)
    vout[high] += 0.5 * share * 1.2 * np.sin(2 * np.pi * time[high] / US)
    line_case(tmp_path, [brownout_wave(time_axis(BROWNOUT_END, STEP))], [vout])
    found = figures("line_transient", tmp_path)
    assert found["line_step_peak_pct"] == (1000 if rippled else pytest.approx(100 + 5 * math.exp(-STEP / US) / 1.2, rel=1e-5))


def test_line_transient_flat_zero(tmp_path):
    line_case(tmp_path, [np.zeros_like(time_axis(BROWNOUT_END, STEP))], [np.zeros_like(time_axis(LINE_END, STEP))])
    found = figures("line_transient", tmp_path)
    assert found == {"brownout_peak_pct": 1000, "brownout_recovery_us": 1000, "line_step_dip_pct": 0,
                     "line_step_peak_pct": 1000}


@pytest.mark.parametrize("kind", ["brownout", "line_step"])
def test_line_transient_needs_both_kinds(tmp_path, kind):
    valid_case(tmp_path)
    path = tmp_path / "line_transient.manifest"
    path.write_text("".join(line + "\n" for line in path.read_text().splitlines() if f"kind={kind}" not in line))
    fails("line_transient", tmp_path)


def test_brownout_needs_ordered_times(tmp_path):
    line_case(tmp_path, [brownout_wave(time_axis(BROWNOUT_END, STEP))], [line_step_wave(time_axis(LINE_END, STEP))],
              drop=RETURN, back=DROP)
    fails("line_transient", tmp_path)


@pytest.mark.parametrize("back, passes", [(159e-6, True), (161e-6, False)])
def test_brownout_record_outlasts_the_filter(tmp_path, back, passes):
    # the final window starts 235 us in, 76 or 74 us after the return
    line_case(tmp_path, [brownout_wave(time_axis(BROWNOUT_END, STEP))], [line_step_wave(time_axis(LINE_END, STEP))],
              back=back)
    if passes:
        assert figures("line_transient", tmp_path)
    else:
        assert "after t_return, less than 5 tau" in fails("line_transient", tmp_path)


def test_line_transient_tau_below_the_bound(tmp_path):
    line_case(tmp_path, [brownout_wave(time_axis(BROWNOUT_END, STEP))], [line_step_wave(time_axis(LINE_END, STEP))],
              tau=14e-6)
    assert "bound of the slowest internal filter" in fails("line_transient", tmp_path)
