import os
import subprocess
import sys
from pathlib import Path

import pytest

from test_meas_frequency import loop_case, poles, psrr_case, sweep
from test_meas_inner_loops import band_pass, inner_case
from test_meas_line_transient import valid_case as line_transient_case
from test_meas_records import fails, figures, time_axis
from test_meas_transient import (
    BIAS_END,
    DC_PLATEAUS,
    END,
    STARTUP_END,
    STEP,
    bias_case,
    bias_wave,
    dc_case,
    load_step_case,
    load_step_wave,
    quiescent_case,
    regulate_case,
    startup_case,
    startup_waves,
)

ROOT = Path(__file__).resolve().parents[1]

def inner_loops_case(directory):
    frequency = sweep(1e-3, 1e10, 40)
    good = band_pass(frequency, 100, 1e3, 1e6)
    inner_case(directory, {"miller": [good], "adaptive": [poles(frequency, -0.0004, 1e4)], "drive": [good]}, frequency)


def boost_loop_case(directory):
    frequency = sweep(1e-3, 1e10, 40)
    inner_case(directory, {"boost": [poles(frequency, 10, 1e5, 3e6)]}, frequency, bench="boost_loop")


def sense_open_case(directory):
    regulate_case(directory, [1.2 * 1.02])
    (directory / "regulate.manifest").rename(directory / "sense_open.manifest")


VALID = {
    "regulate": lambda directory: regulate_case(directory, [1.2 * 1.02]),
    "sense_open": sense_open_case,
    "inner_loops": inner_loops_case,
    "boost_loop": boost_loop_case,
    "dc": lambda directory: dc_case(directory, DC_PLATEAUS),
    "loop": lambda directory: loop_case(directory, [poles(sweep(), 1000, 1e3, 1e6)], sweep()),
    "psrr": lambda directory: psrr_case(directory, [("both", 52.0, 10.0, 1.2)]),
    "load_step": lambda directory: load_step_case(directory, [load_step_wave(time_axis(END, STEP))]),
    "startup": lambda directory: startup_case(directory, startup_waves(time_axis(STARTUP_END, step=100e-9))),
    "quiescent": lambda directory: quiescent_case(directory, [50e-6]),
    "bias_start": lambda directory: bias_case(directory, [bias_wave(time_axis(BIAS_END, step=20e-9))]),
    "line_transient": line_transient_case,
}

# a numeric key of the first line and a column of its first file
USED = {
    "regulate": ("t0", "v(vout)"),
    "sense_open": ("t1", "v(vout)"),
    "inner_loops": ("ref_op", "i(vprobe_drive)"),
    "boost_loop": ("cl", "v(x_boost)"),
    "dc": ("load", "v(xdut.gate)"),
    "loop": ("nominal", "i(vprobe)"),
    "psrr": ("nominal", "v(vdd)"),
    "load_step": ("t_ring", "v(vout)"),
    "startup": ("t0", "v(vout)"),
    "quiescent": ("t1", "v(vout)"),
    "bias_start": ("expected", "i(vamp)"),
    "line_transient": ("t_return", "v(vout)"),
}


def first_line(directory, bench):
    path = directory / f"{bench}.manifest"
    lines = path.read_text().splitlines()
    fields = dict(field.split("=", 1) for field in lines[0].split())
    return path, lines, fields


def first_file(directory, bench):
    _, _, fields = first_line(directory, bench)
    return directory / fields.get("file", fields.get("file_v"))


def rewrite_first_line(directory, bench, change):
    path, lines, fields = first_line(directory, bench)
    change(fields)
    lines[0] = " ".join(f"{key}={value}" for key, value in fields.items())
    path.write_text("\n".join(lines) + "\n")


def drop_key(directory, bench):
    rewrite_first_line(directory, bench, lambda fields: fields.pop(USED[bench][0]))


def garble_number(directory, bench):
    rewrite_first_line(directory, bench, lambda fields: fields.update({USED[bench][0]: "1m"}))


def add_bare_word(directory, bench):
    path = directory / f"{bench}.manifest"
    lines = path.read_text().splitlines()
    lines[0] += " settled"
    path.write_text("\n".join(lines) + "\n")


def rename_column(directory, bench):
    path = first_file(directory, bench)
    header, *rows = path.read_text().split("\n")
    renamed = " ".join("v(other)" if name == USED[bench][1] else name for name in header.split())
    path.write_text("\n".join([renamed] + rows))


def put_nan(directory, bench):
    path = first_file(directory, bench)
    lines = path.read_text().split("\n")
    middle = len(lines) // 2
    fields = lines[middle].split()
    fields[-1] = "nan"
    lines[middle] = " ".join(fields)
    path.write_text("\n".join(lines))


def truncate(directory, bench):
    path = first_file(directory, bench)
    lines = path.read_text().split("\n")
    path.write_text("\n".join(lines[: 1 + max(2, len(lines) * 3 // 100)]) + "\n")


def cut_short(directory, bench):
    # whole lines up to 90% of the record, as a run that dies between two writes leaves it
    path = first_file(directory, bench)
    lines = path.read_text().splitlines(keepends=True)
    path.write_text("".join(lines[: len(lines) * 9 // 10]))


def cut_inside_a_number(directory, bench):
    path = first_file(directory, bench)
    path.write_text(path.read_text().rstrip("\n")[:-3])


def header_only(directory, bench):
    path = first_file(directory, bench)
    path.write_text(path.read_text().split("\n")[0] + "\n")


MUTATIONS = {
    "no_manifest": lambda directory, bench: (directory / f"{bench}.manifest").unlink(),
    "empty_manifest": lambda directory, bench: (directory / f"{bench}.manifest").write_text("\n"),
    "missing_file": lambda directory, bench: first_file(directory, bench).unlink(),
    "missing_key": drop_key,
    "unparsable_number": garble_number,
    "bare_word": add_bare_word,
    "missing_column": rename_column,
    "nan": put_nan,
    "truncated": truncate,
    "cut_short": cut_short,
    "cut_inside_a_number": cut_inside_a_number,
    "no_stop": lambda directory, bench: rewrite_first_line(directory, bench, lambda fields: fields.pop("stop")),
    "stop_past_the_record": lambda directory, bench: rewrite_first_line(
        directory, bench, lambda fields: fields.update({"stop": float(fields["stop"]) * 1.01})),
    "header_only": header_only,
}


@pytest.mark.parametrize("bench", sorted(VALID))
def test_valid_case_passes(tmp_path, bench):
    VALID[bench](tmp_path)
    assert figures(bench, tmp_path)


@pytest.mark.parametrize("mutation", sorted(MUTATIONS))
@pytest.mark.parametrize("bench", sorted(VALID))
def test_broken_input_fails(tmp_path, bench, mutation):
    VALID[bench](tmp_path)
    MUTATIONS[mutation](tmp_path, bench)
    fails(bench, tmp_path)


# keys that every line of a bench with final values carries
TIMING_KEYS = {
    "load_step": ["tau", "kind", "t_on"],
    "startup": ["tau", "kind"],
    "bias_start": ["tau"],
    "line_transient": ["tau", "kind", "t_on"],
}


@pytest.mark.parametrize("bench, key", [(bench, key) for bench, keys in TIMING_KEYS.items() for key in keys])
def test_timing_keys_are_needed(tmp_path, bench, key):
    VALID[bench](tmp_path)
    rewrite_first_line(tmp_path, bench, lambda fields: fields.pop(key))
    assert key in fails(bench, tmp_path)


# Command line

def run_module(arguments, signoff_dir=None):
    environment = {key: value for key, value in os.environ.items() if key != "SIGNOFF_DIR"}
    if signoff_dir is not None:
        environment["SIGNOFF_DIR"] = str(signoff_dir)
    return subprocess.run([sys.executable, "-m", "meas", *arguments], cwd=ROOT, env=environment,
                          capture_output=True, text=True, timeout=60)


def test_module_reads_signoff_dir(tmp_path):
    VALID["regulate"](tmp_path)
    result = run_module(["regulate"], signoff_dir=tmp_path)
    assert result.returncode == 0, result.stderr
    assert "error_pct = 2" in result.stdout.splitlines()


def test_module_needs_a_folder(tmp_path):
    VALID["regulate"](tmp_path)
    result = run_module(["regulate"])
    assert result.returncode != 0
    assert result.stdout == ""
    assert "SIGNOFF_DIR" in result.stderr


def test_module_refuses_unknown_bench(tmp_path):
    result = run_module(["noise", "--dir", str(tmp_path)])
    assert result.returncode != 0
    assert result.stdout == ""


def test_module_prints_nothing_on_failure(tmp_path):
    VALID["dc"](tmp_path)
    rename_column(tmp_path, "dc")
    result = run_module(["dc"], signoff_dir=tmp_path)
    assert result.returncode != 0
    assert result.stdout == ""
    assert "v(xdut.gate)" in result.stderr
