"""Reader, manifest and window tests, and the record writers that the other meas tests share."""
import contextlib
import io
import math
import re
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from meas.cli import main  # noqa: E402
from meas.records import Level, Manifest, MeasError, check_outlasts, mean, read_record, settle_time  # noqa: E402

FIGURE = re.compile(r"(\S+) = (\S+)")


# Writers

def write_record(path, scale, x, columns):
    """Write a file as ngspice's wrdata does with wr_singlescale and wr_vecnames."""
    names = [scale]
    data = [np.asarray(x, dtype=float)]
    for name, values in columns.items():
        values = np.asarray(values)
        if np.iscomplexobj(values):
            names += [name, name]
            data += [values.real, values.imag]
        else:
            names.append(name)
            data.append(values.astype(float))
    lines = [" " + " ".join(f"{name:<15}" for name in names)]
    for row in np.column_stack(data):
        lines.append(" " + " ".join(f"{value:15.8e}" for value in row))
    Path(path).write_text("\n".join(lines) + "\n\n")


def write_manifest(directory, bench, lines):
    text = "".join(" ".join(f"{key}={value}" for key, value in line.items()) + "\n" for line in lines)
    (Path(directory) / f"{bench}.manifest").write_text(text)


def run_meas(bench, directory):
    output, errors = io.StringIO(), io.StringIO()
    with contextlib.redirect_stdout(output), contextlib.redirect_stderr(errors):
        code = main([bench, "--dir", str(directory)])
    return code, output.getvalue(), errors.getvalue()


def figures(bench, directory):
    code, output, errors = run_meas(bench, directory)
    assert code == 0, errors
    found = {}
    for line in output.splitlines():
        match = FIGURE.fullmatch(line)
        if match:
            assert match.group(1) not in found
            found[match.group(1)] = float(match.group(2))
    return found


def fails(bench, directory):
    code, output, errors = run_meas(bench, directory)
    assert code != 0
    assert output == ""
    assert errors.strip()
    return errors


def time_axis(end, step=10e-9):
    # the values as the file holds them, so that edges given in the manifest fall on samples
    count = int(round(end / step)) + 1
    return np.array([float(f"{value:.8e}") for value in np.linspace(0.0, end, count)])


# Reader

def test_reader_splits_complex_pairs(tmp_path):
    frequency = np.array([1.0, 10.0, 100.0])
    gain = np.array([1 + 2j, 3 - 4j, -5 + 0.5j])
    write_record(tmp_path / "ac.txt", "frequency", frequency, {"v(x)": gain, "i(vprobe)": gain * 1e-3})
    record = read_record(str(tmp_path / "ac.txt"), "frequency")
    assert np.allclose(record.x, frequency)
    assert np.allclose(record.column("v(x)", complex_values=True), gain)
    assert np.allclose(record.column("I(VPROBE)", complex_values=True), gain * 1e-3)
    with pytest.raises(MeasError):
        record.column("v(x)")


def test_reader_keeps_real_columns(tmp_path):
    time = np.array([0.0, 1e-6, 2e-6])
    write_record(tmp_path / "tran.txt", "time", time, {"v(vout)": [0.0, 1.0, 1.2], "v(gate)": [3.0, 2.0, 1.5]})
    record = read_record(str(tmp_path / "tran.txt"), "time")
    assert np.allclose(record.column("v(gate)"), [3.0, 2.0, 1.5])
    with pytest.raises(MeasError):
        record.column("v(vout)", complex_values=True)
    with pytest.raises(MeasError, match="no column"):
        record.column("v(vs)")


def test_reader_takes_ngspice_output(tmp_path):
    deck = tmp_path / "probe.sp"
    deck.write_text(
        "* wrdata layout\n"
        "vin vdd 0 dc 1 ac 1\n"
        "r1 vdd x 1k\n"
        "c1 x 0 1n\n"
        ".control\n"
        "set num_threads=1\n"
        "set wr_singlescale\n"
        "set wr_vecnames\n"
        "ac dec 5 1k 1meg\n"
        "wrdata ac.txt v(x) i(vin)\n"
        ".endc\n"
        ".end\n"
    )
    subprocess.run(["ngspice", "-b", str(deck)], cwd=tmp_path, check=True, capture_output=True, timeout=60)
    record = read_record(str(tmp_path / "ac.txt"), "frequency")
    frequency = record.x
    expected = 1 / (1 + 2j * np.pi * frequency * 1e3 * 1e-9)
    assert np.allclose(record.column("v(x)", complex_values=True), expected, rtol=1e-6)
    assert np.allclose(record.column("i(vin)", complex_values=True), -(1 - expected) / 1e3, rtol=1e-6)


@pytest.mark.parametrize(
    "text, message",
    [
        ("", "no header"),
        (" time v(vout)\n", "fewer than two rows"),
        (" frequency v(vout)\n 0 1\n 1 2\n", "first column"),
        (" time v(vout)\n 0 1\n 1 2 3\n", "fields"),
        (" time v(vout)\n 0 1\n 1 1.2.3\n", "not a row of numbers"),
        (" time v(vout)\n 0 1\n 1 nan\n", "not finite"),
        (" time v(vout)\n 0 1\n 1 2\n 0 1\n 1 2\n", "decreases"),
        (" time v(vout) v(vout) v(vout)\n 0 1 2 3\n 1 2 3 4\n", "more than once"),
        (" time v(vout)\n 0 1\n 1 2\n 2 1.19", "last line is cut"),
        (" time v(vout)\n 0 1\n 1 2\n 2\n", "1 fields, header has 2"),
    ],
)
def test_reader_refuses_garbled_files(tmp_path, text, message):
    (tmp_path / "bad.txt").write_text(text)
    with pytest.raises(MeasError, match=message):
        read_record(str(tmp_path / "bad.txt"), "time")


def test_reader_refuses_missing_file(tmp_path):
    with pytest.raises(MeasError, match="missing"):
        read_record(str(tmp_path / "absent.txt"), "time")


# Manifest

def test_manifest_reads_lines(tmp_path):
    (tmp_path / "dc.manifest").write_text("file=a.txt nominal=1.2 load=1e-3\n\nfile=b.txt nominal=1.8 load=0\n")
    manifest = Manifest(str(tmp_path), "dc")
    assert [line.text("file") for line in manifest.lines] == ["a.txt", "b.txt"]
    assert manifest.lines[0].value("load") == 1e-3
    assert manifest.lines[1].value("nominal") == 1.8


@pytest.mark.parametrize(
    "text, message",
    [
        ("", "no condition lines"),
        ("file=a.txt nominal\n", "not key=value"),
        ("file=a.txt nominal=1.2 nominal=1.8\n", "twice"),
    ],
)
def test_manifest_refuses_garbled_lines(tmp_path, text, message):
    (tmp_path / "dc.manifest").write_text(text)
    with pytest.raises(MeasError, match=message):
        Manifest(str(tmp_path), "dc")


@pytest.mark.parametrize("value", ["1m", "nan", "inf", "1.2V"])
def test_manifest_refuses_numbers_that_are_not_plain(tmp_path, value):
    (tmp_path / "dc.manifest").write_text(f"file=a.txt nominal={value}\n")
    line = Manifest(str(tmp_path), "dc").lines[0]
    with pytest.raises(MeasError, match="nominal"):
        line.value("nominal")
    with pytest.raises(MeasError, match="no key load"):
        line.value("load")


# Record ends

def stop_case(directory, stop, text=None):
    write_record(directory / "r.txt", "time", time_axis(100e-6, 1e-6), {"v(vout)": np.ones(101)})
    if text is not None:
        (directory / "r.txt").write_text(text((directory / "r.txt").read_text()))
    stop_field = "" if stop is None else f" stop={stop}"
    (directory / "x.manifest").write_text(f"file=r.txt{stop_field}\n")
    return Manifest(str(directory), "x").lines[0]


def test_record_ends_at_its_stop(tmp_path):
    # the rounding of wrdata's digits and of the manifest's own printing of the time
    for stop in ("100e-6", "0.0001", "1.0000001e-4", "0.99999990e-4"):
        assert stop_case(tmp_path, stop).record("file", "time").x[-1] == pytest.approx(100e-6)


@pytest.mark.parametrize(
    "stop, message",
    [
        ("120e-6", "ends at time 0.0001, short of stop=0.00012"),
        ("1.0002e-4", "short of stop"),
        ("80e-6", "ends at time 0.0001, past stop=8e-05"),
        ("0.9998e-4", "past stop"),
        ("0", "stop=0 is not positive"),
        ("-100e-6", "is not positive"),
        ("100u", "stop: 100u is not a plain number"),
        (None, "no key stop"),
    ],
)
def test_record_short_of_or_past_its_stop_fails(tmp_path, stop, message):
    line = stop_case(tmp_path, stop)
    with pytest.raises(MeasError, match=re.escape(message)):
        line.record("file", "time")


@pytest.mark.parametrize(
    "cut, message",
    [
        (lambda text: text.rstrip("\n")[:-4], "last line is cut"),
        (lambda text: text.rstrip("\n"), "last line is cut"),
        (lambda text: text[: text.rindex("1.00000000e-04")] + "1.00000000e-04\n", "1 fields, header has 2"),
        (lambda text: "".join(text.splitlines(keepends=True)[:51]), "ends at time 4.9e-05, short of stop"),
    ],
    ids=["inside_a_number", "no_newline", "short_last_line", "whole_lines"],
)
def test_cut_record_fails(tmp_path, cut, message):
    line = stop_case(tmp_path, "100e-6", cut)
    with pytest.raises(MeasError, match=re.escape(message)):
        line.record("file", "time")


def test_manifest_missing(tmp_path):
    with pytest.raises(MeasError, match="missing"):
        Manifest(str(tmp_path), "dc")


# Windows

def test_mean_is_weighted_by_time(tmp_path):
    # Dense samples at the low level must not pull the mean down.
    time = np.concatenate((np.linspace(0, 1e-6, 1001), [2e-6]))
    values = np.where(time <= 1e-6, 1.0, 3.0)
    write_record(tmp_path / "r.txt", "time", time, {"v(vout)": values})
    record = read_record(str(tmp_path / "r.txt"), "time")
    assert math.isclose(mean(record, record.column("v(vout)"), 0, 2e-6, "all"), 1.5, rel_tol=1e-9)
    assert math.isclose(mean(record, record.column("v(vout)"), 1.5e-6, 2e-6, "end"), 2.5, rel_tol=1e-9)
    with pytest.raises(MeasError, match="not covered"):
        mean(record, record.column("v(vout)"), 1e-6, 3e-6, "late")
    with pytest.raises(MeasError, match="empty"):
        mean(record, record.column("v(vout)"), 1e-6, 1e-6, "empty")


def test_settle_time_interpolates_the_last_exit(tmp_path):
    time = time_axis(20e-6)
    values = 1 + np.exp(-time / 1e-6)
    write_record(tmp_path / "r.txt", "time", time, {"v(vout)": values})
    record = read_record(str(tmp_path / "r.txt"), "time")
    column = record.column("v(vout)")
    assert math.isclose(settle_time(record, column, 0, 20e-6, 1.0, 0.01, 2e-6, "w"), 1e-6 * math.log(100), rel_tol=1e-4)
    assert settle_time(record, column, 10e-6, 20e-6, 1.0, 0.01, 2e-6, "w") == 10e-6
    assert settle_time(record, column, 0, 20e-6, 0.5, 0.01, 0, "w") is None
    assert settle_time(record, column, 0, 20e-6, 1.0, 0.01, 16e-6, "w") is None


@pytest.mark.parametrize("slope", [2e3, -2e3])
def test_level_of_a_ramp(tmp_path, slope):
    # over a 4 us window a ramp spreads by slope x 4 us, and its second half sits slope x 2 us above the first
    time = time_axis(10e-6)
    write_record(tmp_path / "r.txt", "time", time, {"v(vout)": 1.2 + slope * time})
    record = read_record(str(tmp_path / "r.txt"), "time")
    level = Level(record, record.column("v(vout)"), 5e-6, 9e-6, "ramp")
    assert level.mean == pytest.approx(1.2 + slope * 7e-6, rel=1e-9)
    assert level.spread == pytest.approx(abs(slope) * 4e-6, rel=1e-6)
    assert level.drift == pytest.approx(slope * 2e-6, rel=1e-6)
    assert level.flatness_problems(0.1) == []
    problems = level.flatness_problems(0.03)
    assert len(problems) == 2 and "spreads by 0.008" in problems[0] and "drifts by" in problems[1]
    assert len(level.flatness_problems(0.07)) == 1


def test_level_ripple_against_nominal(tmp_path):
    time = time_axis(10e-6)
    write_record(tmp_path / "r.txt", "time", time, {"v(vout)": 1.2 + 0.006 * np.sin(2 * np.pi * time / 1e-6)})
    record = read_record(str(tmp_path / "r.txt"), "time")
    level = Level(record, record.column("v(vout)"), 2e-6, 8e-6, "sine")
    assert level.mean == pytest.approx(1.2, abs=1e-7)
    assert level.spread == pytest.approx(0.012, rel=1e-6)
    assert level.ripple_problem(1.8) is None
    assert "ripples by 0.012 V" in level.ripple_problem(1.19)


def test_window_must_outlast_the_filter(tmp_path):
    (tmp_path / "x.manifest").write_text("tau=15e-6\n")
    line = Manifest(str(tmp_path), "x").lines[0]
    check_outlasts(line, 15e-6, 10e-6, "t_rise", 85e-6, "loaded window")
    with pytest.raises(MeasError, match="74.9 us after t_rise, less than 5 tau"):
        check_outlasts(line, 15e-6, 10e-6, "t_rise", 84.9e-6, "loaded window")
