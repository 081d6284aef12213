#!/usr/bin/env python3
"""Datasheet plots from the runs that `make plots` and `make ripple` leave in build (generated files)."""
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from meas.frequency import loop_gain, margins, probe_gain  # noqa: E402
from meas.records import Manifest, read_record  # noqa: E402

RUNS = Path("build/signoff")
OUTPUT = Path("doc/plots")
RANGES = {"0.0": "1.2 V range", "1.0": "1.8 V range"}


def run_folder(bench, sel, temp=None, corner="tt"):
    name = f"{corner}_sel_{sel}" + (f"_temp_{temp}" if temp is not None else "")
    folder = RUNS / f"oveldo.sim.{bench}" / "spec" / bench / name
    if not (folder / f"{bench}.manifest").exists():
        sys.exit(f"plots: no {bench} run in {folder}; run make plots")
    return folder


def lines(bench, sel, temp=None, corner="tt"):
    return Manifest(str(run_folder(bench, sel, temp, corner)), bench).lines


def startup(axes):
    for sel, label in RANGES.items():
        for line in lines("startup", sel):
            if line.text("kind") != "ramp" or "1e12" not in line.text("file"):
                continue
            record = line.record("file", "time")
            state = "reference present" if line.text("reference") == "present" else "from zero"
            axes.plot(record.x * 1e6, record.column("v(vout)"),
                      label=f"{label}, {line.text('file').split('_')[1]} V, {state}")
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
    """The condition with the least phase margin at ff_hot, the sign-off's worst corner, each range."""
    for sel, label in RANGES.items():
        worst = None
        for temp in ["-40.0", "125.0"]:
            for line in lines("loop", sel, temp, "ff_hot"):
                frequency, gain = probe_gain(line, "v(x)", "i(vprobe)")
                margin = margins(frequency, gain)[0]
                if worst is None or margin < worst[0]:
                    worst = (margin, temp, line, frequency, gain)
        margin, temp, line, frequency, gain = worst
        load = line.value("load")
        name = (f"{label}, {line.text('vin')} V, {'bleed alone' if load == 0 else f'{load * 1e3:g} mA'}, "
                f"{line.value('cl') * 1e12:.0f} pF, {float(temp):g} C: {margin:.1f} deg")
        axes_magnitude.semilogx(frequency, 20 * np.log10(np.abs(gain)), label=name)
        axes_phase.semilogx(frequency, np.degrees(np.unwrap(np.angle(gain))), label=name)
    axes_magnitude.set_ylabel("|T| (dB)")
    axes_magnitude.set_title("Loop gain at the pass drain, worst condition at ff_hot")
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
        model_folder = RUNS / "oveldo.sim.model" / "spec" / "model" / f"tt_sel_{sel}"
        path = model_folder / "psrr_model_223.6.txt"
        if not path.exists():
            sys.exit(f"plots: no model run in {model_folder}; run make plots")
        record = read_record(str(path), "frequency")
        ratio = record.column("v(vout)", complex_values=True) / record.column("v(vdd)", complex_values=True)
        axes.semilogx(record.x, -20 * np.log10(np.abs(ratio)), linestyle="--",
                      label=f"{label}, 3.3 V, 1 mA, Verilog-A model")
    axes.axhline(40, color="grey", linestyle=":")
    axes.set_xlabel("frequency (Hz)")
    axes.set_ylabel("rejection (dB)")
    axes.set_title("Supply rejection at tt, 1 mA, 100 pF")


def ripple(axes_input, axes_output):
    for sel, label in RANGES.items():
        folder = Path("build/ripple/ss_cold/spec/ripple") / f"ss_cold_sel_{sel}"
        path = folder / "ripple_50hz.txt"
        if not path.exists():
            sys.exit(f"plots: no ripple run in {folder}; run make ripple")
        record = read_record(str(path), "time")
        nominal = 1.2 + 0.6 * float(sel)
        keep = record.x >= 20e-3
        time = record.x[keep] * 1e3
        axes_input.plot(time, record.column("v(vdd)")[keep], label=label)
        axes_output.plot(time, 1e3 * (record.column("v(vout)")[keep] - nominal), label=label)
    axes_input.set_ylabel("VIN (V)")
    axes_input.set_title("50 Hz full-wave ripple on the model at ss_cold, 1 mA, 100 pF")
    axes_output.set_ylabel("VOUT - nominal (mV)")
    axes_output.set_xlabel("time (ms)")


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

    figure, (supply, output) = plt.subplots(2, 1, figsize=(6, 4.5), sharex=True)
    ripple(supply, output)
    save(figure, "ripple.png")


if __name__ == "__main__":
    main()
