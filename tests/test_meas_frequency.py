import math
import subprocess

import numpy as np
import pytest

from test_meas_records import fails, figures, run_meas, write_manifest, write_record

from meas.frequency import loop_gain, margins
from meas.records import read_record


def sweep(first=1.0, last=1e10, per_decade=50):
    return np.logspace(math.log10(first), math.log10(last), int(round(per_decade * math.log10(last / first))) + 1)


def probe_runs(y11, y12, y21, y22):
    """v(x) and i(vprobe) of both probe runs for a network with port admittances y at drain (1) and x (2)."""
    driver = y11 + y12
    total = driver + y21 + y22
    v_x_1 = (y11 + y21) / total
    i_probe_1 = driver * v_x_1 - y11
    return v_x_1, i_probe_1, 1 / total, driver / total


def poles(frequency, gain, *corners):
    response = np.full(frequency.shape, complex(gain))
    for corner in corners:
        response = response / (1 + 1j * frequency / corner)
    return response


# Loop gain formula

def test_loop_gain_is_tian_two_port_ratio():
    rng = np.random.default_rng(7)
    y = rng.normal(size=(4, 50)) + 1j * rng.normal(size=(4, 50))
    gain = loop_gain(*probe_runs(*y))
    assert np.allclose(gain, (y[1] + y[2]) / (y[0] + y[3]), rtol=1e-10)


PROBE_DECK = """* loop probe on ideal elements
vprobe x drain dc 0 ac 1
iprobe 0 x dc 0 ac 0
rd drain 0 100k
cd drain 0 10p
gforward drain 0 s 0 3m
greverse x 0 drain 0 {reverse}
rl x 0 50k
cl x 0 100p
rf x s 10k
cf s 0 10p
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
ac dec 50 100 1g
wrdata probe_v.txt v(x) i(vprobe)
alter vprobe acmag=0
alter iprobe acmag=1
ac dec 50 100 1g
wrdata probe_i.txt v(x) i(vprobe)
.endc
.end
"""


def probe_gain(frequency, reverse):
    s = 2j * np.pi * frequency
    driver = 1 / 100e3 + s * 10e-12
    load = 1 / 50e3 + s * 100e-12 + 1 / (10e3 + 1 / (s * 10e-12))
    return (3e-3 / (1 + s * 10e3 * 10e-12) + reverse) / (driver + load)


@pytest.mark.parametrize("reverse", [0.0, 0.5e-3])
def test_loop_gain_against_ngspice(tmp_path, reverse):
    (tmp_path / "probe.sp").write_text(PROBE_DECK.format(reverse=reverse))
    subprocess.run(["ngspice", "-b", "probe.sp"], cwd=tmp_path, check=True, capture_output=True, timeout=60)
    voltage_run = read_record(str(tmp_path / "probe_v.txt"), "frequency")
    current_run = read_record(str(tmp_path / "probe_i.txt"), "frequency")
    v_x_1 = voltage_run.column("v(x)", complex_values=True)
    gain = loop_gain(
        v_x_1,
        voltage_run.column("i(vprobe)", complex_values=True),
        current_run.column("v(x)", complex_values=True),
        current_run.column("i(vprobe)", complex_values=True),
    )
    frequency = voltage_run.x
    expected = probe_gain(frequency, reverse)
    for point in (1e3, 1e5, 1e6, 1e7):
        index = np.argmin(abs(frequency - point))
        assert abs(gain[index]) == pytest.approx(abs(expected[index]), rel=1e-2)
        assert np.angle(gain[index] / expected[index]) == pytest.approx(0, abs=1e-2)

    # the voltage ratio across the source alone is far off here
    one_sided = (1 - v_x_1) / v_x_1
    assert abs(one_sided[0] / expected[0] - 1) > 0.5

    # the bench on the same files
    write_manifest(tmp_path, "loop", [{"file_v": "probe_v.txt", "file_i": "probe_i.txt", "nominal": 1.2,
                                       "vin": 3.3, "load": 1e-3, "cl": 1e-10, "vout_op": 1.2,
                                       "ref_op": 0.6, "stop": 1e9}])
    dense = np.logspace(2, 9, 700001)
    magnitude = np.abs(probe_gain(dense, reverse))
    crossing = np.flatnonzero((magnitude[:-1] > 1) & (magnitude[1:] <= 1))[0]
    phase_margin = 180 + np.degrees(np.angle(probe_gain(dense[crossing], reverse)))
    found = figures("loop", tmp_path)
    assert found["phase_margin_deg"] == pytest.approx(phase_margin, abs=0.2)
    assert found["crossover_hz"] == pytest.approx(dense[crossing], rel=1e-3)


# Margins

def loop_case(directory, gains, frequency, vout_op=1.2, reverse=0.3, ref_op=0.6):
    lines = []
    for index, gain in enumerate(gains):
        # reverse transmission in the network, so that only the two-run formula recovers the gain
        v_x_1, i_probe_1, v_x_2, i_probe_2 = probe_runs(1.0, 2 * gain - reverse, reverse, 1.0)
        write_record(directory / f"v{index}.txt", "frequency", frequency, {"v(x)": v_x_1, "i(vprobe)": i_probe_1})
        write_record(directory / f"i{index}.txt", "frequency", frequency, {"v(x)": v_x_2, "i(vprobe)": i_probe_2})
        lines.append({"file_v": f"v{index}.txt", "file_i": f"i{index}.txt", "nominal": 1.2, "vin": 2.5 + index,
                      "load": 1e-3, "cl": 1e-10, "vout_op": vout_op, "ref_op": ref_op, "stop": frequency[-1]})
    write_manifest(directory, "loop", lines)


def two_pole_margin(gain, first, second):
    # |T| = 1 solved as a quadratic in the square of the frequency
    b = first**2 + second**2
    square = (-b + math.sqrt(b * b - 4 * first**2 * second**2 * (1 - gain**2))) / 2
    crossover = math.sqrt(square)
    return 180 - math.degrees(math.atan(crossover / first) + math.atan(crossover / second)), crossover


def test_loop_two_poles(tmp_path):
    frequency = sweep()
    loop_case(tmp_path, [poles(frequency, 1000, 1e3, 1e6)], frequency)
    _, output, _ = run_meas("loop", tmp_path)
    found = figures("loop", tmp_path)
    phase_margin, crossover = two_pole_margin(1000, 1e3, 1e6)
    assert found["phase_margin_deg"] == pytest.approx(phase_margin, abs=0.05)
    assert found["crossover_hz"] == pytest.approx(crossover, rel=2e-3)
    assert "gain_margin_db" not in found
    assert "gain margin not given" in output


def three_pole_gain_margin(gain, corners):
    low, high = corners[1], 1e12
    for _ in range(200):
        middle = math.sqrt(low * high)
        phase = sum(math.degrees(math.atan(middle / corner)) for corner in corners)
        low, high = (middle, high) if phase < 180 else (low, middle)
    magnitude = gain / math.prod(math.hypot(1, low / corner) for corner in corners)
    return -20 * math.log10(magnitude)


def test_loop_three_poles_gain_margin(tmp_path):
    frequency = sweep()
    corners = (1e3, 1e6, 1e7)
    loop_case(tmp_path, [poles(frequency, 300, *corners)], frequency)
    found = figures("loop", tmp_path)
    assert found["gain_margin_db"] == pytest.approx(three_pole_gain_margin(300, corners), abs=0.05)
    assert 0 < found["phase_margin_deg"] < 90


@pytest.mark.parametrize("order", [1, -1])
def test_loop_takes_worst_line(tmp_path, order):
    frequency = sweep()
    # the second line has the lower phase margin, the first the lower gain margin
    gains = [poles(frequency, 300, 1e3, 3e6, 3e6), poles(frequency, 1000, 1e3, 3e5, 1e8)]
    loop_case(tmp_path, gains[::order], frequency)
    found = figures("loop", tmp_path)
    first, second = (margins(frequency, gain) for gain in gains)
    assert second[0] < first[0] - 5
    assert first[2] < second[2] - 5
    assert found["phase_margin_deg"] == pytest.approx(second[0], rel=1e-5)
    assert found["crossover_hz"] == pytest.approx(second[1], rel=1e-5)
    assert found["gain_margin_db"] == pytest.approx(first[2], rel=1e-5)


def test_margins_take_the_worst_crossing():
    # |T| falls through 1 at 1 kHz with phase -100 deg and at 100 kHz with phase -150 deg;
    # the phase falls through -180 deg at 10^5.75 Hz, where |T| is -15 dB
    frequency = np.logspace(0, 7, 701)
    decades = np.log10(frequency)
    magnitude_db = np.interp(decades, [0, 3, 4, 5, 7], [40, 0, 10, 0, -40])
    phase = np.interp(decades, [0, 3, 5, 6, 7], [-10, -100, -150, -190, -200])
    gain = 10 ** (magnitude_db / 20) * np.exp(1j * np.radians(phase))
    phase_margin, crossover, gain_margin = margins(frequency, gain)
    assert phase_margin == pytest.approx(30, abs=1e-6)
    assert crossover == pytest.approx(1e5, rel=1e-6)
    assert gain_margin == pytest.approx(15, abs=1e-6)


def test_phase_climbing_past_zero_fails():
    # a right-half-plane pole at 30 Hz: the phase rises from 0 to +90 deg, and |T| crosses 1 near
    # 1.6 MHz with the phase at about +32 deg, which would read as a margin of 212 deg
    frequency = np.logspace(0, 7, 701)
    gain = 1e5 / (1 - 1j * frequency / 30) / (1 + 1j * frequency / 1e6)
    phase_margin, crossover, gain_margin = margins(frequency, gain)
    assert phase_margin == -180
    assert crossover == pytest.approx(1.594e6, rel=0.01)
    assert gain_margin is None


def test_gain_margin_counts_phase_crossings_past_the_crossover():
    # the phase dips through -180 deg at 10^1.9 Hz while |T| is far above 1 and recovers;
    # past the crossover at 100 kHz it falls through -180 deg at 10^6.2 Hz, where |T| is -24 dB
    frequency = np.logspace(0, 7, 701)
    decades = np.log10(frequency)
    magnitude_db = np.interp(decades, [0, 5, 7], [100, 0, -40])
    phase = np.interp(decades, [0, 2, 4, 5, 7], [-10, -190, -120, -150, -200])
    gain = 10 ** (magnitude_db / 20) * np.exp(1j * np.radians(phase))
    phase_margin, crossover, gain_margin = margins(frequency, gain)
    assert phase_margin == pytest.approx(30, abs=1e-6)
    assert gain_margin == pytest.approx(24, abs=1e-6)


@pytest.mark.parametrize(
    "gain, vout_op",
    [
        (lambda f: poles(f, 1000, 1e3, 1e6), 1.1),
        (lambda f: poles(f, -1000, 1e3, 1e6), 1.2),
        (lambda f: poles(f, 0.8, 1e3, 1e6), 1.2),
        (lambda f: poles(f, 0.8, 1e3, 1e6) * (1 + 1j * f / 10), 1.2),
        (lambda f: poles(f, 1000, 1e3, 1e6) * (1j * f / 2) / (1 + 1j * f / 2), 1.2),
        (lambda f: poles(f, 1e12, 1e3, 1e6), 1.2),
    ],
    ids=["off_nominal", "positive_feedback", "no_gain", "no_gain_at_start", "phase_at_start", "no_crossover"],
)
def test_loop_failing_lines(tmp_path, gain, vout_op):
    frequency = sweep(last=1e8)
    loop_case(tmp_path, [gain(frequency)], frequency, vout_op=vout_op)
    _, output, _ = run_meas("loop", tmp_path)
    found = figures("loop", tmp_path)
    assert found["phase_margin_deg"] == -180
    assert "crossover_hz" not in found
    assert "pm -180 deg" in output


@pytest.mark.parametrize("ref_op", [0.593, 0.607])
def test_loop_unsettled_operating_point(tmp_path, ref_op):
    frequency = sweep(last=1e8)
    loop_case(tmp_path, [poles(frequency, 1000, 1e3, 1e6)], frequency, ref_op=ref_op)
    _, output, _ = run_meas("loop", tmp_path)
    assert figures("loop", tmp_path)["phase_margin_deg"] == -180
    assert "not settled" in output


@pytest.mark.parametrize("ref_op", [0.593, 0.607])
def test_psrr_unsettled_operating_point(tmp_path, ref_op):
    psrr_case(tmp_path, [("both", 52.0, 10.0, 1.2)], ref_op=ref_op)
    found = figures("psrr", tmp_path)
    assert found["psrr_10k_db"] == 0
    assert found["psrr_1meg_db"] == 0


@pytest.mark.parametrize("cut", [False, True])
def test_loop_sweep_cut_short(tmp_path, cut):
    # both runs of a sweep that dies at 100 MHz, past the crossover, in whole lines
    frequency = sweep()
    loop_case(tmp_path, [poles(frequency, 1000, 1e3, 1e6)], frequency)
    if cut:
        for name in ("v0.txt", "i0.txt"):
            lines = (tmp_path / name).read_text().splitlines(keepends=True)
            (tmp_path / name).write_text("".join(lines[: 1 + 401]))
        assert "ends at frequency 1e+08, short of stop=1e+10" in fails("loop", tmp_path)
    else:
        assert figures("loop", tmp_path)["phase_margin_deg"] == pytest.approx(two_pole_margin(1000, 1e3, 1e6)[0], abs=0.05)


def test_loop_files_must_share_frequencies(tmp_path):
    frequency = sweep()
    loop_case(tmp_path, [poles(frequency, 1000, 1e3, 1e6)], frequency)
    record = read_record(str(tmp_path / "i0.txt"), "frequency")
    write_record(tmp_path / "i0.txt", "frequency", frequency * 1.01,
                 {"v(x)": record.column("v(x)", True), "i(vprobe)": record.column("i(vprobe)", True)})
    fails("loop", tmp_path)


def test_loop_needs_complex_columns(tmp_path):
    frequency = sweep()
    loop_case(tmp_path, [poles(frequency, 1000, 1e3, 1e6)], frequency)
    record = read_record(str(tmp_path / "v0.txt"), "frequency")
    write_record(tmp_path / "v0.txt", "frequency", frequency,
                 {"v(x)": record.column("v(x)", True).real, "i(vprobe)": record.column("i(vprobe)", True)})
    fails("loop", tmp_path)


# Supply rejection

def psrr_case(directory, lines, frequency=None, ref_op=0.6):
    frequency = sweep(1.0, 1e8, 10) if frequency is None else frequency
    rows = []
    for index, (use, at_10k_db, slope_db, vout_op) in enumerate(lines):
        # rejection falls by slope_db per decade through 10 kHz
        rejection = at_10k_db - slope_db * np.log10(frequency / 1e4)
        supply = np.full(frequency.shape, 0.5 + 0.5j)
        output = supply * 10 ** (-rejection / 20) * np.exp(-1j * frequency / 1e6)
        write_record(directory / f"psrr{index}.txt", "frequency", frequency, {"v(vout)": output, "v(vdd)": supply})
        rows.append({"file": f"psrr{index}.txt", "nominal": 1.2, "vin": 3.0, "load": 1e-3, "cl": 1e-11,
                     "vout_op": vout_op, "ref_op": ref_op, "use": use, "stop": frequency[-1]})
    write_manifest(directory, "psrr", rows)


def test_psrr_figures(tmp_path):
    psrr_case(tmp_path, [("both", 52.0, 10.0, 1.2)])
    found = figures("psrr", tmp_path)
    assert found["psrr_10k_db"] == pytest.approx(52.0, abs=1e-4)
    assert found["psrr_1meg_db"] == pytest.approx(32.0, abs=1e-4)


def test_psrr_interpolates_in_log_frequency(tmp_path):
    psrr_case(tmp_path, [("both", 52.0, 10.0, 1.2)], frequency=np.array([3e3, 3e4, 3e5, 3e6]))
    found = figures("psrr", tmp_path)
    assert found["psrr_10k_db"] == pytest.approx(52.0, abs=1e-4)
    assert found["psrr_1meg_db"] == pytest.approx(32.0, abs=1e-4)


@pytest.mark.parametrize("order", [1, -1])
def test_psrr_takes_worst_line_of_its_use(tmp_path, order):
    lines = [("10k", 42.0, 30.0, 1.2), ("1meg", 30.0, 2.0, 1.2), ("both", 45.0, 5.0, 1.2)]
    psrr_case(tmp_path, lines[::order])
    found = figures("psrr", tmp_path)
    assert found["psrr_10k_db"] == pytest.approx(42.0, abs=1e-4)
    assert found["psrr_1meg_db"] == pytest.approx(26.0, abs=1e-4)


def test_psrr_dead_output_counts_zero(tmp_path):
    psrr_case(tmp_path, [("both", 52.0, 10.0, 1.2), ("both", 60.0, 10.0, 0.3)])
    found = figures("psrr", tmp_path)
    assert found["psrr_10k_db"] == 0
    assert found["psrr_1meg_db"] == 0


@pytest.mark.parametrize(
    "lines, frequency",
    [
        ([("10k", 52.0, 10.0, 1.2)], None),
        ([("1meg", 52.0, 10.0, 1.2)], None),
        ([("all", 52.0, 10.0, 1.2)], None),
        ([("both", 52.0, 10.0, 1.2)], np.logspace(0, 5, 51)),
    ],
    ids=["no_1meg_line", "no_10k_line", "unknown_use", "sweep_too_short"],
)
def test_psrr_incomplete_input_fails(tmp_path, lines, frequency):
    psrr_case(tmp_path, lines, frequency)
    fails("psrr", tmp_path)
