"""Figures from transient records."""
import math

import numpy as np

from .records import Level, MeasError, check_outlasts, extreme, mean, settle_time, window, within
from .report import worst_signed

MICRO = 1e-6
NANO = 1e-9
FAILED_SETTLING_US = 1000.0
FAILED_ERROR_PCT = 100.0
FAILED_HIGH = 1000.0
FAILED_LOW = 0.0

# Bound over corners of the slowest internal filter (the amplifier's reference filter, about 9 us at tt).
SLOWEST_FILTER = 15e-6
# span before a settling window's end, in taus, over which the values must stay flat
FLAT_TAUS = 2


class Trace:
    """One column of a line's record, with the levels and extremes taken from it."""

    def __init__(self, line, column):
        self.line = line
        self.column = column
        self.record = line.record("file", "time")
        self.values = self.record.column(column)
        self.end = float(self.record.x[-1])
        self.tau = line.value("tau")
        if self.tau < SLOWEST_FILTER:
            raise MeasError(
                f"{line.where()}: tau={self.tau:g} is below {SLOWEST_FILTER:g}, the bound of the slowest internal filter"
            )

    def level(self, event, event_name, start, end, what):
        check_outlasts(self.line, self.tau, event, event_name, start, what)
        return Level(self.record, self.values, start, end, what)

    def lowest(self, start, end, what):
        return extreme(self.record, self.values, start, end, what, highest=False)

    def highest(self, start, end, what):
        return extreme(self.record, self.values, start, end, what, highest=True)

    def settle(self, start, end, final, share, hold, notes, unit="V"):
        """Time in us from start until the values stay within share of a flat final level up to end."""
        band = share * abs(final.mean)
        problems = final.flatness_problems(band, unit)

        # A tail slower than tau moves too little within a short final window to show, so the values must
        # also stay flat over the last two taus before end. Over one tau a 20 mV tail of 35 us still passed.
        span = FLAT_TAUS * self.tau
        if final.end - final.start < span:
            what = f"{self.column} over the {span / MICRO:g} us before {end / MICRO:g} us"
            problems += Level(self.record, self.values, end - span, end, what).flatness_problems(band, unit)
        if trouble(notes, *problems):
            return FAILED_SETTLING_US
        settled = settle_time(self.record, self.values, start, end, final.mean, band, hold, "settling")
        if settled is None:
            notes.append(f"the record leaves {share * 100:g}% of its final value within {hold / MICRO:g} us of the window's end")
            return FAILED_SETTLING_US
        return (settled - start) / MICRO


def trouble(notes, *problems):
    """Add the problems that are not None to notes, and tell whether there was one."""
    found = [problem for problem in problems if problem]
    for problem in found:
        if problem not in notes:
            notes.append(problem)
    return bool(found)


def alive(level, nominal):
    if not within(level.mean, nominal, 0.03):
        return f"{level.what} {level.mean:.6g} V is not within 3% of nominal"
    return level.ripple_problem(nominal)


def summary(line, keys, values, notes):
    text = f"condition {line.label(*keys)}: " + ", ".join(values)
    return "; ".join([text] + notes)


def regulate(manifest, report):
    errors = []
    for line in manifest.lines:
        nominal = line.value("nominal")
        start, end = line.value("t0"), line.value("t1")
        record = line.record("file", "time")
        vout = Level(record, record.column("v(vout)"), start, end, "vout over t0..t1")
        error = (vout.mean - nominal) / nominal * 100
        note = vout.ripple_problem(nominal)
        if note:
            error = FAILED_ERROR_PCT
        errors.append(error)
        report.info(summary(line, ["file"], [f"vout {vout.mean:.6g} V", f"error {error:.4g} %"], [note] if note else []))
    report.figure("error_pct", worst_signed(errors))


# DC plateaus

BASE_VREF = 0.6
STEP_VREF = 0.64


class Plateau:
    def __init__(self, line):
        self.line = line
        self.nominal = line.value("nominal")
        self.vin = line.value("vin")
        self.load = line.value("load")
        self.vref = line.value("vref")
        if math.isclose(self.vref, BASE_VREF, rel_tol=1e-6):
            self.step = False
        elif math.isclose(self.vref, STEP_VREF, rel_tol=1e-6):
            self.step = True
        else:
            raise MeasError(f"{line.where()}: vref={self.vref:g}, expected {BASE_VREF} or {STEP_VREF}")

        start, end = line.value("t0"), line.value("t1")
        record = line.record("file", "time")
        level = Level(record, record.column("v(vout)"), start, end, f"vout over t0..t1 at {line.label('vin', 'load', 'vref')}")
        self.vout = level.mean
        self.ripple = level.spread
        self.ripple_problem = level.ripple_problem(self.nominal)
        self.gate = Level(record, record.column("v(xdut.gate)"), start, end, "t0..t1").mean
        self.source = Level(record, record.column("v(xdut.xpass.vs)"), start, end, "t0..t1").mean
        self.fold = Level(record, record.column("v(xdut.xamp.fold)"), start, end, "t0..t1").mean
        self.mirror = Level(record, record.column("v(xdut.xamp.source_right)"), start, end, "t0..t1").mean
        # ngspice counts the current that leaves VOUT into the clamp as negative in vclamp.
        self.clamp = -Level(record, record.column("i(vclamp)"), start, end, "t0..t1").mean

    def describe(self):
        return (
            f"plateau {self.line.label('vin', 'load', 'vref')}: vout {self.vout:.6g} V, gate {self.gate:.6g} V, "
            f"VSD {self.source - self.vout:.4g} V, VSG {self.source - self.gate:.4g} V, "
            f"ripple {self.ripple * 1000:.4g} mV; amplifier output side: folding sink VDS {self.fold:.4g} V, "
            f"NMOS cascode VDS {self.gate - self.fold:.4g} V, PMOS cascode VSD {self.mirror - self.gate:.4g} V, "
            f"mirror VSD {self.vin - self.mirror:.4g} V; release clamp {self.clamp / MICRO:.4g} uA"
        )


def find_plateau(plateaus, vin, load, step):
    found = [
        plateau
        for plateau in plateaus
        if plateau.step == step
        and math.isclose(plateau.vin, vin, rel_tol=1e-6)
        and math.isclose(plateau.load, load, rel_tol=1e-6, abs_tol=1e-12)
    ]
    vref = STEP_VREF if step else BASE_VREF
    if not found:
        raise MeasError(f"dc manifest: no line with vin={vin:g} load={load:g} vref={vref}")
    if len(found) > 1:
        raise MeasError(f"dc manifest: more than one line with vin={vin:g} load={load:g} vref={vref}")
    return found[0]


def distinct(values):
    kept = []
    for value in sorted(values):
        if not kept or not math.isclose(value, kept[-1], rel_tol=1e-6, abs_tol=1e-12):
            kept.append(value)
    return kept


def off_nominal(plateau):
    return (
        f"vout {plateau.vout:.6g} V at {plateau.line.label('vin', 'load', 'vref')} "
        f"is not within 3% of nominal {plateau.nominal:g} V"
    )


def rippled(report, figure, plateaus):
    """Report the plateaus whose output ripples too much for a mean, and tell whether there was one."""
    found = [plateau for plateau in plateaus if plateau.ripple_problem]
    for plateau in found:
        report.info(f"{figure} failed: {plateau.ripple_problem}")
    return bool(found)


def dc(manifest, report):
    plateaus = [Plateau(line) for line in manifest.lines]
    for plateau in plateaus:
        report.info(plateau.describe())
    base = [plateau for plateau in plateaus if not plateau.step]
    steps = [plateau for plateau in plateaus if plateau.step]
    if not base:
        raise MeasError(f"dc manifest: no line with vref={BASE_VREF}")
    if not steps:
        raise MeasError(f"dc manifest: no line with vref={STEP_VREF} for the reference step")

    # Accuracy
    if rippled(report, "accuracy", base):
        report.figure("error_pct", FAILED_ERROR_PCT)
    else:
        report.figure("error_pct", worst_signed([(p.vout - p.nominal) / p.nominal * 100 for p in base]))

    # Release clamp at rest
    report.figure("clamp_rest_na", max(p.clamp for p in base) / NANO)

    # Load regulation
    vins = distinct(p.vin for p in base)
    light = find_plateau(base, vins[0], 0.0, False)
    heavy = find_plateau(base, vins[0], 1e-3, False)
    if rippled(report, "load regulation", [light, heavy]):
        report.figure("load_regulation_pct", 100)
    elif within(light.vout, light.nominal, 0.03):
        report.figure("load_regulation_pct", (heavy.vout - light.vout) / light.vout * 100)
    else:
        report.info(f"load regulation failed: {off_nominal(light)}")
        report.figure("load_regulation_pct", 100)

    # Line regulation
    if len(vins) < 2:
        raise MeasError(f"dc manifest: line regulation needs two inputs, only vin={vins[0]:g} given")
    slopes = []
    dead = []
    used = []
    for load in distinct(p.load for p in base if math.isclose(p.vin, vins[0], rel_tol=1e-6)):
        low = find_plateau(base, vins[0], load, False)
        high = find_plateau(base, vins[-1], load, False)
        used += [low, high]
        if not within(low.vout, low.nominal, 0.03):
            dead.append(low)
        slopes.append((high.vout - low.vout) / (vins[-1] - vins[0]) * 1000)
    if rippled(report, "line regulation", used):
        report.figure("line_regulation_mv_per_v", 1000)
    elif dead:
        report.info(f"line regulation failed: {off_nominal(dead[0])}")
        report.figure("line_regulation_mv_per_v", 1000)
    else:
        report.figure("line_regulation_mv_per_v", worst_signed(slopes))

    # Reference step
    ratios = []
    dead = []
    used = []
    for step in steps:
        before = find_plateau(base, step.vin, step.load, False)
        used += [before, step]
        if not within(before.vout, before.nominal, 0.03):
            dead.append(before)
        expected = (STEP_VREF - BASE_VREF) * step.nominal / BASE_VREF
        ratios.append(((step.vout - before.vout) / expected - 1) * 100)
    if rippled(report, "reference step", used):
        report.figure("ref_step_error_pct", 100)
    elif dead:
        report.info(f"reference step failed: {off_nominal(dead[0])}")
        report.figure("ref_step_error_pct", 100)
    else:
        report.figure("ref_step_error_pct", worst_signed(ratios))


# Load steps

HOLD = 2 * MICRO
FINAL_HOLD = 5 * MICRO

# smallest dip that a ringing share is read from; a smaller one says nothing about the loop's response
MINIMUM_DIP = 1e-3


def kinds_of(manifest, bench, kinds):
    lines = {kind: [] for kind in kinds}
    for line in manifest.lines:
        lines[line.choice("kind", kinds)].append(line)
    for kind, found in lines.items():
        if not found:
            raise MeasError(f"{bench} manifest: no line with kind={kind}")
    return lines


def rebound_pct(samples, before, final, notes, what):
    """Rebound past the final value after the lowest sample, as a share of the dip from before."""
    lowest = int(np.argmin(samples))
    dip = before - samples[lowest]
    if dip < MINIMUM_DIP:
        notes.append(f"{what} dipped vout by {dip * 1000:.4g} mV, at least {MINIMUM_DIP * 1000:g} mV needed")
        return None
    return (samples[lowest:].max() - final) / dip * 100


def step_figures(line):
    trace = Trace(line, "v(vout)")
    nominal = line.value("nominal")
    on, rise, fall, ring = line.value("t_on"), line.value("t_rise"), line.value("t_fall"), line.value("t_ring")
    if not on <= rise < fall < ring:
        raise MeasError(f"{line.where()}: expected t_on <= t_rise < t_fall < t_ring")
    notes = []

    before = trace.level(on, "t_on", rise - HOLD, rise, "vout before t_rise")
    loaded = trace.level(rise, "t_rise", fall - HOLD, fall, "vout before t_fall")
    light = trace.level(fall, "t_fall", ring - HOLD, ring, "vout before t_ring")
    final = trace.level(ring, "t_ring", trace.end - HOLD, trace.end, "vout in the last 2 us")
    found = {}

    # Rising edge
    if trouble(notes, alive(before, nominal)):
        found["undershoot_mv"] = FAILED_HIGH
    else:
        found["undershoot_mv"] = (before.mean - trace.lowest(rise, fall, "t_rise..t_fall")) * 1000

    if trouble(notes, alive(loaded, nominal)):
        found["settling_us"] = FAILED_SETTLING_US
    else:
        found["settling_us"] = trace.settle(rise, fall, loaded, 0.01, HOLD, notes)

    found["step_ringing_pct"] = FAILED_HIGH
    if not trouble(notes, alive(before, nominal), alive(loaded, nominal)):
        _, samples = window(trace.record, trace.values, rise, fall, "t_rise..t_fall")
        share = rebound_pct(samples, before.mean, loaded.mean, notes, "the 1 mA step")
        if share is not None:
            found["step_ringing_pct"] = share

    # Falling edge
    if trouble(notes, alive(light, nominal)):
        found["overshoot_mv"] = FAILED_HIGH
    else:
        found["overshoot_mv"] = (trace.highest(fall, ring, "t_fall..t_ring") - light.mean) * 1000

    if trouble(notes, alive(loaded, nominal), alive(light, nominal)):
        found["release_peak_pct"] = FAILED_HIGH
    else:
        found["release_peak_pct"] = trace.highest(fall, ring, "t_fall..t_ring") / nominal * 100

    # Ring-down after the small step
    found["ringdown_overshoot_pct"] = 100.0
    if not trouble(notes, alive(light, nominal), alive(final, nominal)):
        _, samples = window(trace.record, trace.values, ring, trace.end, "t_ring..end")
        share = rebound_pct(samples, final.mean, final.mean, notes, "the ring-down pulse")
        if share is not None:
            found["ringdown_overshoot_pct"] = share
    return found, notes


def pulse_figures(line):
    trace = Trace(line, "v(vout)")
    nominal = line.value("nominal")
    on, pulse = line.value("t_on"), line.value("t_pulse")
    notes = []
    before = trace.level(on, "t_on", pulse - HOLD, pulse, "vout before t_pulse")
    after = trace.level(pulse, "t_pulse", trace.end - HOLD, trace.end, "vout in the last 2 us")
    if trouble(notes, alive(before, nominal), alive(after, nominal)):
        return {"pulse_dip_pct": FAILED_LOW, "pulse_peak_pct": FAILED_HIGH}, notes
    return {
        "pulse_dip_pct": trace.lowest(pulse, trace.end, "t_pulse..end") / nominal * 100,
        "pulse_peak_pct": trace.highest(pulse, trace.end, "t_pulse..end") / nominal * 100,
    }, notes


def gather(report, lines, measure, keys, units):
    """Figures of every line, a list for each name, with one summary line for each condition."""
    gathered = {name: [] for name in units}
    for line in lines:
        found, notes = measure(line)
        values = []
        for name, unit in units.items():
            gathered[name].append(found[name])
            values.append(f"{name} {found[name]:.4g} {unit}")
        report.info(summary(line, keys, values, notes))
    return gathered


def load_step(manifest, report):
    lines = kinds_of(manifest, "load_step", ("step", "pulse"))
    steps = gather(
        report, lines["step"], step_figures, ["kind", "vin"],
        {"undershoot_mv": "mV", "settling_us": "us", "step_ringing_pct": "%", "overshoot_mv": "mV",
         "release_peak_pct": "%", "ringdown_overshoot_pct": "%"},
    )
    pulses = gather(report, lines["pulse"], pulse_figures, ["kind", "vin"], {"pulse_dip_pct": "%", "pulse_peak_pct": "%"})

    for name in ("undershoot_mv", "settling_us", "overshoot_mv", "ringdown_overshoot_pct", "release_peak_pct",
                 "step_ringing_pct"):
        report.figure(name, max(steps[name]))
    report.figure("pulse_dip_pct", min(pulses["pulse_dip_pct"]))
    report.figure("pulse_peak_pct", max(pulses["pulse_peak_pct"]))


# Start-up

# the input current during a short is averaged from this long after the short's start to 1 us before
# its release
SHORT_SETTLE = 10 * MICRO


def short_release_figures(line, trace, nominal, notes):
    """Highest output after an output short's release, and the mean input current during the short."""
    start, release = line.value("t_short"), line.value("t_release")
    if not start + SHORT_SETTLE < release:
        raise MeasError(f"{line.where()}: expected t_short + {SHORT_SETTLE / MICRO:g} us < t_release")
    before = trace.level(line.value("t0"), "t0", start - HOLD, start, "vout before t_short")
    final = trace.level(release, "t_release", trace.end - FINAL_HOLD, trace.end, "vout in the last 5 us")
    supply = trace.record.column("i(vsupply)")
    # ngspice counts the current that a source delivers as negative.
    current = -mean(trace.record, supply, start + SHORT_SETTLE, release - MICRO, "the short") * 1000
    if trouble(notes, alive(before, nominal), alive(final, nominal)):
        return FAILED_HIGH, current
    return trace.highest(release, trace.end, "t_release..end") / nominal * 100, current


def startup(manifest, report):
    kinds = {"ramp": [], "held": [], "short": [], "slow_ramp": [], "short_release": []}
    peaks = []
    short_currents = []
    for line in manifest.lines:
        kind = line.choice("kind", tuple(kinds))
        nominal = line.value("nominal")
        trace = Trace(line, "v(vout)")
        notes = []
        if kind == "short_release":
            peak, current = short_release_figures(line, trace, nominal, notes)
            kinds[kind].append(peak)
            short_currents.append(current)
            values = [f"peak after release {peak:.4g} % of nominal", f"input during the short {current:.4g} mA"]
            report.info(summary(line, ["kind", "file"], values, notes))
            continue

        event_name = "t_short" if kind == "short" else "t0"
        event = line.value(event_name)
        final = trace.level(event, event_name, trace.end - FINAL_HOLD, trace.end, "vout in the last 5 us")
        dead = trouble(notes, alive(final, nominal))
        if kind == "slow_ramp":
            peak = FAILED_HIGH if dead else float(trace.values.max()) / nominal * 100
            kinds[kind].append(peak)
            report.info(summary(line, ["kind", "reference", "file"], [f"peak {peak:.4g} % of nominal"], notes))
            continue
        settling = FAILED_SETTLING_US if dead else trace.settle(event, trace.end, final, 0.01, FINAL_HOLD, notes)
        kinds[kind].append(settling)
        values = [f"settling {settling:.4g} us"]
        if kind == "ramp":
            peak = FAILED_HIGH if dead else float(trace.values.max()) / nominal * 100
            peaks.append(peak)
            values.append(f"peak {peak:.4g} % of nominal")
        report.info(summary(line, ["kind", "reference", "file"], values, notes))

    figures = (("ramp", "settling_us"), ("held", "held_settling_us"), ("short", "short_recovery_us"),
               ("slow_ramp", "slow_ramp_peak_pct"), ("short_release", "short_release_peak_pct"))
    for kind, figure in figures:
        if not kinds[kind]:
            raise MeasError(f"startup manifest: no line with kind={kind} for {figure}")
    report.figure("settling_us", max(kinds["ramp"]))
    report.figure("peak_pct", max(peaks))
    report.figure("held_settling_us", max(kinds["held"]))
    report.figure("short_recovery_us", max(kinds["short"]))
    report.figure("slow_ramp_peak_pct", max(kinds["slow_ramp"]))
    report.figure("short_release_peak_pct", max(kinds["short_release"]))
    report.figure("short_input_ma", max(short_currents))


# Supply current

def quiescent(manifest, report):
    currents = []
    for line in manifest.lines:
        nominal = line.value("nominal")
        start, end = line.value("t0"), line.value("t1")
        record = line.record("file", "time")
        # ngspice counts the current that a source delivers as negative.
        current = -Level(record, record.column("i(vsupply)"), start, end, "t0..t1").mean / MICRO
        vout = Level(record, record.column("v(vout)"), start, end, "vout over t0..t1")
        notes = []
        if trouble(notes, alive(vout, nominal)):
            notes.append("the current is not trusted")
            current = 1000.0
        currents.append(current)
        report.info(summary(line, ["file"], [f"input {current:.4g} uA", f"vout {vout.mean:.6g} V"], notes))
    report.figure("input_ua", max(currents))


# Current reference start-up

# The final window holds four periods of 200 kHz, and a whole period of any oscillation at 50 kHz or
# faster, so such an oscillation shows its full swing in the window's spread.
BIAS_HOLD = 20 * MICRO


def bias_start(manifest, report):
    settlings = []
    for line in manifest.lines:
        ramp_end = line.value("t_end")
        expected = line.value("expected")
        trace = Trace(line, "i(vamp)")
        final = trace.level(ramp_end, "t_end", trace.end - BIAS_HOLD, trace.end, "current in the last 20 us")
        notes = []
        if not within(final.mean, expected, 0.5):
            notes.append(f"final current {final.mean:.4g} A is not within 50% of the expected {expected:.4g} A")
            settling = FAILED_SETTLING_US
        elif trouble(notes, final.ripple_problem(expected, "A")):
            settling = FAILED_SETTLING_US
        else:
            settling = trace.settle(ramp_end, trace.end, final, 0.05, BIAS_HOLD, notes, unit="A")
        settlings.append(settling)
        values = [f"final {final.mean:.4g} A", f"settling {settling:.4g} us"]
        report.info(summary(line, ["t_end", "file"], values, notes))
    report.figure("settling_us", max(settlings))


# Input transients

def brownout_figures(line):
    trace = Trace(line, "v(vout)")
    nominal = line.value("nominal")
    on, drop, back = line.value("t_on"), line.value("t_drop"), line.value("t_return")
    if not on <= drop < back:
        raise MeasError(f"{line.where()}: expected t_on <= t_drop < t_return")
    notes = []
    before = trace.level(on, "t_on", drop - HOLD, drop, "vout before t_drop")
    final = trace.level(back, "t_return", trace.end - FINAL_HOLD, trace.end, "vout in the last 5 us")
    if trouble(notes, alive(before, nominal), alive(final, nominal)):
        return {"brownout_peak_pct": FAILED_HIGH, "brownout_recovery_us": FAILED_SETTLING_US}, notes
    return {
        "brownout_peak_pct": trace.highest(back, trace.end, "t_return..end") / nominal * 100,
        "brownout_recovery_us": trace.settle(back, trace.end, final, 0.01, FINAL_HOLD, notes),
    }, notes


def line_step_figures(line):
    trace = Trace(line, "v(vout)")
    nominal = line.value("nominal")
    on, up, down = line.value("t_on"), line.value("t_up"), line.value("t_down")
    if not on <= up < down:
        raise MeasError(f"{line.where()}: expected t_on <= t_up < t_down")
    notes = []
    before = trace.level(on, "t_on", up - HOLD, up, "vout before t_up")
    high = trace.level(up, "t_up", down - HOLD, down, "vout before t_down")
    after = trace.level(down, "t_down", trace.end - HOLD, trace.end, "vout in the last 2 us")
    if trouble(notes, alive(before, nominal), alive(high, nominal), alive(after, nominal)):
        return {"line_step_dip_pct": FAILED_LOW, "line_step_peak_pct": FAILED_HIGH}, notes
    return {
        "line_step_dip_pct": trace.lowest(up, trace.end, "t_up..end") / nominal * 100,
        "line_step_peak_pct": trace.highest(up, trace.end, "t_up..end") / nominal * 100,
    }, notes


def line_transient(manifest, report):
    lines = kinds_of(manifest, "line_transient", ("brownout", "line_step"))
    brownouts = gather(
        report, lines["brownout"], brownout_figures, ["kind", "load"],
        {"brownout_peak_pct": "%", "brownout_recovery_us": "us"},
    )
    steps = gather(
        report, lines["line_step"], line_step_figures, ["kind", "vin", "load"],
        {"line_step_dip_pct": "%", "line_step_peak_pct": "%"},
    )
    report.figure("brownout_peak_pct", max(brownouts["brownout_peak_pct"]))
    report.figure("brownout_recovery_us", max(brownouts["brownout_recovery_us"]))
    report.figure("line_step_dip_pct", min(steps["line_step_dip_pct"]))
    report.figure("line_step_peak_pct", max(steps["line_step_peak_pct"]))
