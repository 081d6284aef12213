import math

import numpy as np
import pytest

from test_meas_frequency import poles, probe_runs, sweep, two_pole_margin
from test_meas_records import fails, figures, run_meas, write_manifest, write_record

LOOPS = ("miller", "adaptive", "drive")


def inner_case(directory, gains_by_loop, frequency, vout_op=1.2, ref_op=0.6, reverse=0.2, bench="inner_loops",
               extra=None):
    loops = LOOPS if bench == "inner_loops" else tuple(gains_by_loop)
    lines = []
    for index, gains in enumerate(zip(*(gains_by_loop[name] for name in loops))):
        voltage_columns, current_columns = {}, {}
        for name, gain in zip(loops, gains):
            v_x_1, i_probe_1, v_x_2, i_probe_2 = probe_runs(1.0, 2 * gain - reverse, reverse, 1.0)
            voltage_columns.update({f"v(x_{name})": v_x_1, f"i(vprobe_{name})": i_probe_1})
            current_columns.update({f"v(x_{name})": v_x_2, f"i(vprobe_{name})": i_probe_2})
        write_record(directory / f"v{index}.txt", "frequency", frequency, voltage_columns)
        write_record(directory / f"i{index}.txt", "frequency", frequency, current_columns)
        for name in loops:
            line = {"loop": name, "file_v": f"v{index}.txt", "file_i": f"i{index}.txt", "nominal": 1.2,
                    "vin": 2.5 + index, "load": 1e-3, "cl": 1e-10, "vout_op": vout_op, "ref_op": ref_op,
                    "stop": frequency[-1]}
            for key, values in (extra or {}).items():
                line[key] = values[index]
            lines.append(line)
    write_manifest(directory, bench, lines)


def band_pass(frequency, gain, low, high):
    # gain through a capacitor: zero at DC, rising to gain between low and high
    s = 1j * frequency / low
    return gain * s / (1 + s) / (1 + 1j * frequency / high)


def band_pass_margin(gain, low, high):
    # |T| = 1 on the falling side, found by bisection on the log frequency
    def magnitude(frequency):
        return abs(band_pass(np.array([frequency]), gain, low, high)[0])

    lower, upper = math.log10(math.sqrt(low * high)), 12.0
    for _ in range(200):
        middle = (lower + upper) / 2
        lower, upper = (middle, upper) if magnitude(10**middle) > 1 else (lower, middle)
    crossing = 10**lower
    phase = math.degrees(math.atan(low / crossing) - math.atan(crossing / high))
    return 180 - abs(phase)


def test_inner_loops_known_margins(tmp_path):
    frequency = sweep(1e-3, 1e10, 40)
    miller = band_pass(frequency, 100, 1e3, 1e6)
    adaptive = poles(frequency, -0.02, 1e4)
    drive = poles(frequency, 10, 1e5, 3e6)
    inner_case(tmp_path, {"miller": [miller], "adaptive": [adaptive], "drive": [drive]}, frequency)
    found = figures("inner_loops", tmp_path)
    assert found["miller_margin_deg"] == pytest.approx(band_pass_margin(100, 1e3, 1e6), abs=0.1)
    assert found["miller_peak_db"] == pytest.approx(40, abs=0.1)
    # a loop that never reaches 1 cannot ring, and its peak is read
    assert found["adaptive_margin_deg"] == 180
    assert found["adaptive_peak_db"] == pytest.approx(20 * math.log10(0.02), abs=0.05)
    crossover = math.sqrt(((-(1e5**2 + 3e6**2)) + math.sqrt((1e5**2 + 3e6**2) ** 2 + 4 * 1e5**2 * 3e6**2 * 99)) / 2)
    expected = 180 - math.degrees(math.atan(crossover / 1e5) + math.atan(crossover / 3e6))
    assert found["drive_margin_deg"] == pytest.approx(expected, abs=0.1)


# A loop gain of 1 or more at the lowest frequency must be positive and real there

REGENERATIVE = {
    "two_poles": (lambda f: poles(f, -1000, 1e3, 1e6), "is -1000+"),
    "one_pole": (lambda f: poles(f, -2, 1e3), "is -2+"),
    "just_above_one": (lambda f: poles(f, -1.5, 1e3), "is -1.5+"),
    "quadrature": (lambda f: poles(f, 3 * np.exp(1j * np.radians(60)), 1e3), "is 1.5+2.598j, its phase is 60 deg"),
}


@pytest.mark.parametrize("case", sorted(REGENERATIVE))
def test_inner_loops_regenerative_at_dc_fail(tmp_path, case):
    frequency = sweep(1e-3, 1e10, 40)
    gain, note = REGENERATIVE[case]
    miller = band_pass(frequency, 100, 1e3, 1e6)
    inner_case(tmp_path, {"miller": [miller], "adaptive": [gain(frequency)], "drive": [miller]}, frequency)
    _, output, _ = run_meas("inner_loops", tmp_path)
    found = figures("inner_loops", tmp_path)
    assert found["adaptive_margin_deg"] == -180
    assert f"margin -180 deg, T at the lowest frequency {note}" in output
    assert ("its real part is not positive" in output) == (case != "quadrature")
    assert found["adaptive_peak_db"] == pytest.approx(20 * math.log10(abs(gain(frequency)[0])), abs=0.01)
    assert found["miller_margin_deg"] == pytest.approx(band_pass_margin(100, 1e3, 1e6), abs=0.1)


@pytest.mark.parametrize(
    "gain, margin, peak_db",
    [
        # 2/(1 + s/p) crosses 1 at p sqrt(3), 60 deg behind zero
        (lambda f: poles(f, 2, 1e3), 120, 20 * math.log10(2)),
        (lambda f: poles(f, 1000, 1e3, 1e6), two_pole_margin(1000, 1e3, 1e6)[0], 60),
        # under 1 at DC: a loop through a capacitor, or the adaptive loop's small negative start
        (lambda f: band_pass(f, 100, 1e3, 1e6), band_pass_margin(100, 1e3, 1e6), 40),
        (lambda f: poles(f, -0.0004, 1e4), 180, 20 * math.log10(0.0004)),
        (lambda f: poles(f, -0.99, 1e3), 180, 20 * math.log10(0.99)),
    ],
    ids=["positive_one_pole", "positive_two_poles", "band_pass", "small_negative", "negative_under_one"],
)
def test_inner_loops_start_that_reads_its_margin(tmp_path, gain, margin, peak_db):
    frequency = sweep(1e-3, 1e10, 40)
    good = band_pass(frequency, 100, 1e3, 1e6)
    inner_case(tmp_path, {"miller": [good], "adaptive": [gain(frequency)], "drive": [good]}, frequency)
    found = figures("inner_loops", tmp_path)
    assert found["adaptive_margin_deg"] == pytest.approx(margin, abs=0.1)
    assert found["adaptive_peak_db"] == pytest.approx(peak_db, abs=0.05)


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_inner_loops_regenerative_line_is_the_worst(tmp_path, order):
    frequency = sweep(1e-3, 1e10, 40)
    drive = [poles(frequency, 10, 1e5, 3e6), poles(frequency, -1000, 1e3, 1e6)]
    good = band_pass(frequency, 100, 1e3, 1e6)
    inner_case(tmp_path, {"miller": [good, good], "adaptive": [good, good], "drive": [drive[i] for i in order]},
               frequency)
    found = figures("inner_loops", tmp_path)
    assert found["drive_margin_deg"] == -180
    assert found["miller_margin_deg"] == pytest.approx(band_pass_margin(100, 1e3, 1e6), abs=0.1)


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_inner_loops_take_worst_line(tmp_path, order):
    frequency = sweep(1e-3, 1e10, 40)
    wide = poles(frequency, 10, 1e5, 1e8)
    narrow = poles(frequency, 10, 1e5, 1e6)
    small = poles(frequency, 0.1, 1e3)
    larger = poles(frequency, 0.3, 1e3)
    pair = [wide, narrow]
    peaks = [small, larger]
    inner_case(tmp_path, {"miller": [pair[i] for i in order], "adaptive": [peaks[i] for i in order],
                          "drive": [wide, wide]}, frequency)
    found = figures("inner_loops", tmp_path)
    assert found["miller_margin_deg"] < 60
    assert found["drive_margin_deg"] > 80
    assert found["adaptive_peak_db"] == pytest.approx(20 * math.log10(0.3), abs=0.05)


def test_inner_loops_dead_operating_point_fails(tmp_path):
    frequency = sweep(1e-3, 1e10, 40)
    good = poles(frequency, 10, 1e5, 1e8)
    inner_case(tmp_path, {"miller": [good], "adaptive": [good], "drive": [good]}, frequency, vout_op=0.0)
    found = figures("inner_loops", tmp_path)
    assert found["miller_margin_deg"] == -180
    assert found["adaptive_peak_db"] == 100


def test_inner_loops_broken_break_fails(tmp_path):
    frequency = sweep(1e-3, 1e10, 40)
    good = poles(frequency, 10, 1e5, 1e8)
    inner_case(tmp_path, {"miller": [good], "adaptive": [good * 1e-9], "drive": [good]}, frequency, reverse=0.0)
    assert "carries no loop" in fails("inner_loops", tmp_path)


def test_inner_loops_missing_loop_fails(tmp_path):
    frequency = sweep(1e-3, 1e10, 40)
    good = poles(frequency, 10, 1e5, 1e8)
    inner_case(tmp_path, {"miller": [good], "adaptive": [good], "drive": [good]}, frequency)
    manifest = tmp_path / "inner_loops.manifest"
    manifest.write_text("".join(line + "\n" for line in manifest.read_text().splitlines() if "loop=drive" not in line))
    assert "no line with loop=drive" in fails("inner_loops", tmp_path)


def test_inner_loops_missing_column_fails(tmp_path):
    frequency = sweep(1e-3, 1e10, 40)
    good = poles(frequency, 10, 1e5, 1e8)
    inner_case(tmp_path, {"miller": [good], "adaptive": [good], "drive": [good]}, frequency)
    text = (tmp_path / "v0.txt").read_text().replace("v(x_drive)", "v(x_other)")
    (tmp_path / "v0.txt").write_text(text)
    assert "no column v(x_drive)" in fails("inner_loops", tmp_path)


def test_inner_loops_gain_above_one_everywhere_fails(tmp_path):
    # |T| above 1 over the whole sweep has no crossing to read a margin at
    frequency = sweep(1e-3, 1e10, 40)
    good = poles(frequency, 10, 1e5, 1e8)
    flat = np.full(frequency.shape, 3.0 + 0j)
    inner_case(tmp_path, {"miller": [good], "adaptive": [good], "drive": [flat]}, frequency)
    assert "never crosses" in fails("inner_loops", tmp_path)


# The boost loop: the drive loop with the pull-down boost conveying, a bench of its own


def test_boost_loop_known_margin(tmp_path):
    frequency = sweep(1e-3, 1e10, 40)
    boost = poles(frequency, 10, 1e5, 3e6)
    inner_case(tmp_path, {"boost": [boost]}, frequency, bench="boost_loop")
    found = figures("boost_loop", tmp_path)
    crossover = math.sqrt(((-(1e5**2 + 3e6**2)) + math.sqrt((1e5**2 + 3e6**2) ** 2 + 4 * 1e5**2 * 3e6**2 * 99)) / 2)
    expected = 180 - math.degrees(math.atan(crossover / 1e5) + math.atan(crossover / 3e6))
    assert found["boost_margin_deg"] == pytest.approx(expected, abs=0.1)
    assert found["boost_peak_db"] == pytest.approx(20, abs=0.1)
    assert set(found) == {"boost_margin_deg", "boost_peak_db"}


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_boost_loop_takes_worst_line(tmp_path, order):
    frequency = sweep(1e-3, 1e10, 40)
    pair = [poles(frequency, 10, 1e5, 1e8), poles(frequency, 10, 1e5, 1e6)]
    inner_case(tmp_path, {"boost": [pair[i] for i in order]}, frequency, bench="boost_loop")
    found = figures("boost_loop", tmp_path)
    narrow = math.sqrt(((-(1e5**2 + 1e6**2)) + math.sqrt((1e5**2 + 1e6**2) ** 2 + 4 * 1e5**2 * 1e6**2 * 99)) / 2)
    expected = 180 - math.degrees(math.atan(narrow / 1e5) + math.atan(narrow / 1e6))
    assert found["boost_margin_deg"] == pytest.approx(expected, abs=0.1)


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
@pytest.mark.parametrize("case", ["two_poles", "one_pole"])
def test_boost_loop_regenerative_at_dc_fails(tmp_path, case, order):
    frequency = sweep(1e-3, 1e10, 40)
    pair = [poles(frequency, 10, 1e5, 3e6), REGENERATIVE[case][0](frequency)]
    inner_case(tmp_path, {"boost": [pair[i] for i in order]}, frequency, bench="boost_loop")
    _, output, _ = run_meas("boost_loop", tmp_path)
    assert figures("boost_loop", tmp_path)["boost_margin_deg"] == -180
    assert f"T at the lowest frequency {REGENERATIVE[case][1]}" in output


def test_boost_loop_dead_operating_point_fails(tmp_path):
    frequency = sweep(1e-3, 1e10, 40)
    inner_case(tmp_path, {"boost": [poles(frequency, 10, 1e5, 1e8)]}, frequency, vout_op=1.5, bench="boost_loop")
    assert figures("boost_loop", tmp_path)["boost_margin_deg"] == -180


def test_boost_loop_other_loop_line_fails(tmp_path):
    frequency = sweep(1e-3, 1e10, 40)
    inner_case(tmp_path, {"drive": [poles(frequency, 10, 1e5, 1e8)]}, frequency, bench="boost_loop")
    assert "loop=drive, expected one of boost" in fails("boost_loop", tmp_path)


def test_boost_loop_missing_manifest_fails(tmp_path):
    assert "missing" in fails("boost_loop", tmp_path)


# The clamp loop: the release clamp forced into conveying, a bench of its own


def test_clamp_loop_known_margin(tmp_path):
    frequency = sweep(1e-3, 1e10, 40)
    clamp = poles(frequency, 10, 1e5, 3e6)
    inner_case(tmp_path, {"clamp": [clamp]}, frequency, bench="clamp_loop", extra={"clamp_op": [50e-6]})
    found = figures("clamp_loop", tmp_path)
    crossover = math.sqrt(((-(1e5**2 + 3e6**2)) + math.sqrt((1e5**2 + 3e6**2) ** 2 + 4 * 1e5**2 * 3e6**2 * 99)) / 2)
    expected = 180 - math.degrees(math.atan(crossover / 1e5) + math.atan(crossover / 3e6))
    assert found["clamp_margin_deg"] == pytest.approx(expected, abs=0.1)
    assert found["clamp_peak_db"] == pytest.approx(20, abs=0.1)
    assert set(found) == {"clamp_margin_deg", "clamp_peak_db"}


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_clamp_loop_takes_worst_line(tmp_path, order):
    frequency = sweep(1e-3, 1e10, 40)
    pair = [poles(frequency, 10, 1e5, 1e8), poles(frequency, 10, 1e5, 1e6)]
    inner_case(tmp_path, {"clamp": [pair[i] for i in order]}, frequency, bench="clamp_loop",
               extra={"clamp_op": [50e-6, 60e-6]})
    narrow = math.sqrt(((-(1e5**2 + 1e6**2)) + math.sqrt((1e5**2 + 1e6**2) ** 2 + 4 * 1e5**2 * 1e6**2 * 99)) / 2)
    expected = 180 - math.degrees(math.atan(narrow / 1e5) + math.atan(narrow / 1e6))
    assert figures("clamp_loop", tmp_path)["clamp_margin_deg"] == pytest.approx(expected, abs=0.1)


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_clamp_loop_idle_clamp_fails(tmp_path, order):
    # a clamp that carries 1 uA at its operating point is not conveying, however good its loop reads
    frequency = sweep(1e-3, 1e10, 40)
    good = poles(frequency, 10, 1e5, 1e8)
    currents = [50e-6, 1e-6]
    inner_case(tmp_path, {"clamp": [good, good]}, frequency, bench="clamp_loop",
               extra={"clamp_op": [currents[i] for i in order]})
    _, output, _ = run_meas("clamp_loop", tmp_path)
    assert figures("clamp_loop", tmp_path)["clamp_margin_deg"] == -180
    assert "the clamp is not conveying" in output


def test_clamp_loop_regenerative_at_dc_fails(tmp_path):
    frequency = sweep(1e-3, 1e10, 40)
    inner_case(tmp_path, {"clamp": [REGENERATIVE["two_poles"][0](frequency)]}, frequency, bench="clamp_loop",
               extra={"clamp_op": [50e-6]})
    assert figures("clamp_loop", tmp_path)["clamp_margin_deg"] == -180


@pytest.mark.parametrize("value", [None, "50u", "nan"])
def test_clamp_loop_missing_or_garbled_current_fails(tmp_path, value):
    frequency = sweep(1e-3, 1e10, 40)
    extra = {} if value is None else {"clamp_op": [value]}
    inner_case(tmp_path, {"clamp": [poles(frequency, 10, 1e5, 1e8)]}, frequency, bench="clamp_loop", extra=extra)
    assert "clamp_op" in fails("clamp_loop", tmp_path)
