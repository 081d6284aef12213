"""Ripple bench: the fitted model under a full-wave rectified supply."""
import os
import shutil
import sys

import numpy as np

from meas.records import MeasError, read_record

from . import bench

LINES = [50.0, 60.0]
# the record starts at the valley; the first 20 ms let the output settle
SETTLE = 20e-3
WINDOW = 100e-3
# the output counts as out of regulation more than 1 % under nominal
BAND = 0.01


def ripple_figures(time, vout, nominal, start, end):
    """Output ripple and the time spent out of regulation within [start, end]."""
    if len(time) < 2 or time[0] > start or time[-1] < end * (1 - 1e-9):
        raise MeasError(f"the record spans {time[0]:g} to {time[-1]:g} s, not {start:g} to {end:g} s")
    if np.any(np.diff(time) <= 0):
        raise MeasError("the record's time does not rise")
    # resample on a fine uniform grid so that every part of the window weighs by its length
    grid = np.linspace(start, end, 200001)
    level = np.interp(grid, time, vout)
    low = level < nominal * (1 - BAND)
    return {
        "ripple_mv": 1000 * (level.max() - level.min()),
        "lowest_pct": 100 * level.min() / nominal,
        "highest_pct": 100 * level.max() / nominal,
        "dropout_ms": 1000 * (end - start) * np.count_nonzero(low) / len(grid),
    }


def main():
    try:
        corner = bench.Corner(os.environ)
        if not os.path.isfile(bench.OSDI):
            raise MeasError(f"{bench.OSDI}: missing; make model compiles it")
        parameters = bench.fit_corner(corner)
        card = bench.model_card(parameters)
        load_model = f".control\npre_osdi {bench.OSDI}\n.endc\n{card}"
        # the valley is the dropout deck's input, the lowest that the fit covers
        valley = corner.vin_low
        results = {}
        for line in LINES:
            bench.run_deck(corner, "ripple", {"line": line, "valley": valley, "stop": SETTLE + WINDOW},
                           extra=load_model, models=False)
            path = os.path.join(corner.directory, f"ripple_{line:.0f}hz.txt")
            shutil.move(os.path.join(corner.directory, "ripple.txt"), path)
            record = read_record(path, "time")
            results[line] = ripple_figures(record.x, record.column("v(vout)"), corner.nominal,
                                           SETTLE, SETTLE + WINDOW)
    except (MeasError, OSError) as problem:
        print(f"ripple bench: {problem}", file=sys.stderr)
        return 1

    print(f"valley_v = {valley:.3f}")
    print(f"dropout_voltage_mv = {1000 * parameters['v_dropout']:.1f}")
    for line, figures in results.items():
        for name, number in figures.items():
            print(f"{name.replace('_', f'_{line:.0f}hz_', 1)} = {number:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
