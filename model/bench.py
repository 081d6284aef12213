"""Model bench: fit the Verilog-A model at one corner and compare its supply rejection."""
import math
import os
import subprocess
import sys

import numpy as np

from meas.records import MeasError, plain_number, read_record

from . import fit

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
DECKS = os.path.join(ROOT, "benches", "model")
OSDI = os.path.join(ROOT, "build", "model", "oveldo.osdi")
SPICEINIT = "set num_threads=1\nset ng_nomodcheck\nset norefvalue\nset ngbehavior=hsa\n"
FREQUENCY = 1e4
LOAD = 1e-3
# load capacitors of the supply rejection row, as MIM sides in um (10 pF and 100 pF)
CAPACITORS = ["70.7", "223.6"]


class Corner:
    """The corner and range that signoff hands the command, read from its environment."""

    def __init__(self, environment):
        def get(name):
            text = environment.get(name)
            if text is None or text == "":
                raise MeasError(f"{name} is not set")
            return text

        def number(name):
            return plain_number(get(name), name)

        self.directory = get("SIGNOFF_DIR")
        self.header = get("SIGNOFF_HEADER")
        self.netlist = get("SIGNOFF_NETLIST")
        self.name = get("SIGNOFF_CORNER")
        sel = number("SIGNOFF_SEL")
        if sel not in (0.0, 1.0):
            raise MeasError(f"SIGNOFF_SEL={sel:g}, expected 0 or 1")
        self.sel = int(sel)
        self.nominal = 1.2 + 0.6 * self.sel
        self.vin_minimum = 2.5 + 0.5 * self.sel
        vin_low_range, vin_high_range = number("SIGNOFF_VDD"), number("SIGNOFF_VIN_1V8")
        self.vin_level = vin_high_range if self.sel else vin_low_range
        # the dropout is taken half a volt under the range's minimum input
        self.vin_low = self.vin_minimum - 0.5
        for path in [self.header, self.netlist]:
            if not os.path.isfile(path):
                raise MeasError(f"{path}: missing")
        if not os.path.isdir(self.directory):
            raise MeasError(f"{self.directory}: no run folder")


def run_deck(corner, name, parameters, extra="", models=True):
    """Write a deck from its template with the corner's includes and run ngspice on it."""
    template = os.path.join(DECKS, f"{name}.sp")
    if not os.path.isfile(template):
        raise MeasError(f"{template}: missing")
    with open(template) as handle:
        body = handle.read()
    body = body.replace(".include cells/oveldo.spice", f".include {os.path.join(ROOT, 'cells', 'oveldo.spice')}")
    lines = [f"* model bench: {name} at {corner.name}, sel={corner.sel}", f".include {corner.header}"]
    if models:
        lines.append(f".include {corner.netlist}")
    lines.append(extra.rstrip("\n"))
    lines += [f".param {key} = {value:.9g}" for key, value in parameters.items()]
    deck = "\n".join(line for line in lines if line) + "\n" + body

    path = os.path.join(corner.directory, f"{name}.sp")
    with open(path, "w") as handle:
        handle.write(deck)
    with open(os.path.join(corner.directory, ".spiceinit"), "w") as handle:
        handle.write(SPICEINIT)
    log = os.path.join(corner.directory, f"{name}.log")
    with open(log, "w") as handle:
        result = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=corner.directory,
                                stdout=handle, stderr=subprocess.STDOUT)
    with open(log) as handle:
        text = handle.read()
    problems = [line for line in text.splitlines()
                if line.lower().startswith("error") or "simulation(s) aborted" in line.lower()
                or "no convergence" in line.lower() or "timestep too small" in line.lower()]
    if result.returncode != 0 or problems:
        detail = problems[0] if problems else f"exit {result.returncode}"
        raise MeasError(f"{name}: ngspice failed ({detail}); see {log}")


def fit_corner(corner):
    """Run the block decks at the corner and fit every parameter of the model."""
    run_deck(corner, "output_stage", {"vin_level": corner.vin_level, "nominal": corner.nominal, "load": LOAD})
    stage = fit.fit_output_stage(corner.directory)
    check_servo(stage, "output stage")

    run_deck(corner, "amplifier", {"vin_level": corner.vin_level, "gate_level": stage["gate0"],
                                   "adapt": stage["i_adapt"]})
    amplifier = fit.fit_amplifier(corner.directory)

    run_deck(corner, "gate_bias", {"vin_level": corner.vin_level, "vin_low": corner.vin_low,
                                   "nominal": corner.nominal})
    gate_bias = fit.fit_gate_bias(corner.directory, corner.nominal, corner.vin_level)

    run_deck(corner, "supply_feed", {"vin_level": corner.vin_level, "nominal": corner.nominal, "load": LOAD})
    feed = fit.fit_supply_feed(corner.directory, stage["c_vg"], gate_bias["g_vg"])

    run_deck(corner, "dropout", {"vin_low": corner.vin_low, "gate_floor": amplifier["gate_floor"]})
    dropout = fit.fit_dropout(corner.directory, corner.vin_low)

    return fit.model_parameters(corner.vin_level, corner.nominal, corner.sel,
                                amplifier, stage, feed, gate_bias, dropout)


def check_servo(stage, what):
    # the gate servo leaves its held output a few nA out of balance at most
    if abs(stage["servo_error"]) > 1e-7:
        raise MeasError(f"{what}: the gate servo left {stage['servo_error']:.3g} A in the held output")


def model_card(parameters):
    lines = [".model oveldo_fit oveldo_model"]
    lines += [f"+ {key}={value:.9g}" for key, value in parameters.items()]
    return "\n".join(lines) + "\n"


def rejection_db(path, frequency=FREQUENCY):
    record = read_record(path, "frequency")
    index = int(np.argmin(np.abs(np.log(record.x / frequency))))
    if abs(math.log10(record.x[index] / frequency)) > 0.01:
        raise MeasError(f"{path}: no point at {frequency:g} Hz")
    ratio = record.column("v(vout)", True)[index] / record.column("v(vdd)", True)[index]
    if ratio == 0:
        raise MeasError(f"{path}: the output does not move at all")
    return -20 * math.log10(abs(ratio))


def compare(model_db, transistor_db):
    """Model less transistors for each load capacitor; the figure is the largest error."""
    if sorted(model_db) != sorted(transistor_db) or not model_db:
        raise MeasError("the model and the transistors were not run at the same load capacitors")
    errors = {side: model_db[side] - transistor_db[side] for side in model_db}
    worst = max(errors, key=lambda side: abs(errors[side]))
    return errors[worst], min(model_db.values()), min(transistor_db.values())


def main():
    try:
        corner = Corner(os.environ)
        if not os.path.isfile(OSDI):
            raise MeasError(f"{OSDI}: missing; make model compiles it")
        parameters = fit_corner(corner)
        card = model_card(parameters)
        with open(os.path.join(corner.directory, "oveldo_fit.model"), "w") as handle:
            handle.write(card)

        load_model = f".control\npre_osdi {OSDI}\n.endc\n{card}"
        run_deck(corner, "psrr_model", {"vin_level": corner.vin_level}, extra=load_model, models=False)
        run_deck(corner, "psrr_transistors", {"vin_level": corner.vin_level})
        model_output = fit.read_point(os.path.join(corner.directory, "psrr_model_op.txt"))["v(vout)"]
        if abs(model_output / corner.nominal - 1) > 0.03:
            raise MeasError(f"the model's operating point sits at {model_output:.4g} V, not near {corner.nominal:g} V")
        model_db = {side: rejection_db(os.path.join(corner.directory, f"psrr_model_{side}.txt"))
                    for side in CAPACITORS}
        transistor_db = {side: rejection_db(os.path.join(corner.directory, f"psrr_transistors_{side}.txt"))
                         for side in CAPACITORS}
        error, model_worst, transistor_worst = compare(model_db, transistor_db)
    except (MeasError, OSError) as problem:
        print(f"model bench: {problem}", file=sys.stderr)
        return 1

    print(f"psrr_10k_error_db = {error:.4f}")
    print(f"psrr_10k_model_db = {model_worst:.4f}")
    print(f"psrr_10k_transistors_db = {transistor_worst:.4f}")
    print(f"amplifier_gain_db = {20 * math.log10(parameters['gm_amplifier'] / parameters['g_output']):.4f}")
    print(f"dropout_mv = {1000 * parameters['v_dropout']:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
