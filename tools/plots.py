#!/usr/bin/env python3
"""Datasheet plots from the typical-corner runs that `make plots` leaves in build/signoff (generated files)."""
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from meas.frequency import loop_gain  # noqa: E402
from meas.records import Manifest  # noqa: E402

RUNS = Path("build/signoff")
OUTPUT = Path("doc/plots")
RANGES = {"0.0": "1.2 V range", "1.0": "1.8 V range"}


def run_folder(bench, sel, temp=None):
    name = f"tt_sel_{sel}" + (f"_temp_{temp}" if temp is not None else "")
    folder = RUNS / f"oveldo.sim.{bench}" / "spec" / bench / name
    if not (folder / f"{bench}.manifest").exists():
        sys.exit(f"plots: no {bench} run in {folder}; run make plots")
    return folder


def lines(bench, sel, temp=None):
    return Manifest(str(run_folder(bench, sel, temp)), bench).lines


def startup(axes):
    for sel, label in RANGES.items():
        for line in lines("startup", sel):
            if line.text("kind") != "ramp" or "1e12" not in line.text("file"):
                continue
            record = line.record("file", "time")
            axes.plot(record.x * 1e6, record.column("v(vout)"), label=f"{label}, {line.text('file').split('_')[1]} V")
    axes.set_xlabel("time (us)")
    axes.set_ylabel("VOUT (V)")
    axes.set_title("Start-up, 10 us input ramp, bleed alone, 100 pF")


def load_step(axes):
    for sel, label in RANGES.items():
        line = next(line for line in lines("load_step", sel) if line.text("kind") == "step")
        record = line.record("file", "time")
        time = record.x * 1e6
        keep = (time > line.value("t_rise") * 1e6 - 10) & (time < line.value("t_ring") * 1e6)
        axes.plot(time[keep], record.column("v(vout)")[keep], label=f"{label}, {line.text('vin')} V")
    axes.set_xlabel("time (us)")
    axes.set_ylabel("VOUT (V)")
    axes.set_title("Load step 10 uA to 1 mA and back, 1 us edges, 100 pF")


def loop(axes_magnitude, axes_phase):
    for sel, label in RANGES.items():
        for line in lines("loop", sel, "-40"):
            if line.value("cl") < 50e-12 or line.value("load") not in (0.0, 1e-3) or line.value("vin") != 5.0:
                continue
            voltage_run, current_run = line.record("file_v", "frequency"), line.record("file_i", "frequency")
            gain = loop_gain(
                voltage_run.column("v(x)", complex_values=True),
                voltage_run.column("i(vprobe)", complex_values=True),
                current_run.column("v(x)", complex_values=True),
                current_run.column("i(vprobe)", complex_values=True),
            )
            name = f"{label}, {'1 mA' if line.value('load') > 0 else 'bleed alone'}"
            axes_magnitude.semilogx(voltage_run.x, 20 * np.log10(np.abs(gain)), label=name)
            axes_phase.semilogx(voltage_run.x, np.degrees(np.unwrap(np.angle(gain))), label=name)
    axes_magnitude.set_ylabel("|T| (dB)")
    axes_magnitude.set_title("Loop gain at the pass drain, 5.0 V in, 100 pF, -40 C")
    axes_phase.set_ylabel("phase (deg)")
    axes_phase.set_xlabel("frequency (Hz)")


def psrr(axes):
    for sel, label in RANGES.items():
        for line in lines("psrr", sel):
            if line.text("use") != "10k" or line.value("cl") < 50e-12:
                continue
            record = line.record("file", "frequency")
            ratio = record.column("v(vout)", complex_values=True) / record.column("v(vdd)", complex_values=True)
            axes.semilogx(record.x, -20 * np.log10(np.abs(ratio)), label=f"{label}, {line.text('vin')} V, 1 mA")
    axes.axhline(40, color="grey", linestyle=":")
    axes.set_xlabel("frequency (Hz)")
    axes.set_ylabel("rejection (dB)")
    axes.set_title("Supply rejection, 1 mA, 100 pF")


def save(figure, name):
    for axes in figure.axes:
        axes.grid(True, which="both", alpha=0.3)
        if axes.get_legend_handles_labels()[0]:
            axes.legend(fontsize=7)
    figure.tight_layout()
    figure.savefig(OUTPUT / name, dpi=80)
    plt.close(figure)


def main():
    OUTPUT.mkdir(parents=True, exist_ok=True)

    figure, axes = plt.subplots(figsize=(6, 3.5))
    startup(axes)
    save(figure, "startup.png")

    figure, axes = plt.subplots(figsize=(6, 3.5))
    load_step(axes)
    save(figure, "load_step.png")

    figure, (magnitude, phase) = plt.subplots(2, 1, figsize=(6, 5), sharex=True)
    loop(magnitude, phase)
    save(figure, "loop.png")

    figure, axes = plt.subplots(figsize=(6, 3.5))
    psrr(axes)
    save(figure, "psrr.png")


if __name__ == "__main__":
    main()
