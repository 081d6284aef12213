"""Figures from AC records: loop gain and supply rejection."""
import numpy as np

from .records import MeasError, at_frequency, within

FAILED_PHASE_MARGIN = -180.0
FAILED_PEAK_DB = 100.0

# The amplifier's filtered reference must sit on the 0.6 V reference at the operating point. A
# failed operating point that ngspice finishes as a transient leaves the filter unsettled.
REFERENCE_VOLTAGE = 0.6
REFERENCE_TOLERANCE = 0.01


def operating_point_problem(line):
    nominal, vout, reference = line.value("nominal"), line.value("vout_op"), line.value("ref_op")
    if not within(vout, nominal, 0.03):
        return f"vout_op {vout:.6g} V is not within 3% of nominal {nominal:g} V"
    if not within(reference, REFERENCE_VOLTAGE, REFERENCE_TOLERANCE):
        return f"ref_op {reference:.6g} V is not within 1% of {REFERENCE_VOLTAGE:g} V, the operating point is not settled"
    return None


def loop_gain(v_x_1, i_probe_1, v_x_2, i_probe_2):
    """Loop gain from run 1 (tv=1, ti=0) and run 2 (tv=0, ti=1) of the probe between drain and x.

    Seen from the break, the network is a two-port with currents in of i_drain = y11 v_drain + y12 v_x
    and i_x = y21 v_drain + y22 v_x. The loop gain of "Striving for small-signal stability" (Tian et al.,
    IEEE Circuits and Devices Magazine, 2001) is T = (y12 + y21) / (y11 + y22), which counts reverse
    transmission through the break too. In the recorded v(x) and i(vprobe), the latter flowing from x
    through the probe to drain, this is T = Q / (1 - Q) with Q = 2 (i1 v2 - v1 i2) + v1 + i2.
    """
    q = 2 * (i_probe_1 * v_x_2 - v_x_1 * i_probe_2) + v_x_1 + i_probe_2
    with np.errstate(divide="ignore", invalid="ignore"):
        return q / (1 - q)


def crossings(log_frequency, values, level):
    """Where values fall through level: (log frequency, fraction of the step, index of the step)."""
    found = []
    for index in np.flatnonzero((values[:-1] > level) & (values[1:] <= level)):
        fraction = (values[index] - level) / (values[index] - values[index + 1])
        point = log_frequency[index] + fraction * (log_frequency[index + 1] - log_frequency[index])
        found.append((point, fraction, index))
    return found


def margins(frequency, gain):
    """Phase margin, its crossover frequency and gain margin (None if absent) of one loop gain."""
    log_frequency = np.log10(frequency)
    magnitude_db = 20 * np.log10(np.abs(gain))
    phase = np.degrees(np.unwrap(np.angle(gain)))

    def between(values, fraction, index):
        return values[index] + fraction * (values[index + 1] - values[index])

    gain_crossings = crossings(log_frequency, magnitude_db, 0.0)
    if not gain_crossings:
        return FAILED_PHASE_MARGIN, None, None
    phase_margin, crossover = min(
        (180 + between(phase, fraction, index), 10**point) for point, fraction, index in gain_crossings
    )
    # A phase above 0 deg at a crossover means the phase climbed instead of falling (a right-half-plane
    # pole of T, as a loop closed outside the break gives); no margin can be read from such a loop.
    if any(180 + between(phase, fraction, index) > 180 for point, fraction, index in gain_crossings):
        return FAILED_PHASE_MARGIN, crossover, None

    first = gain_crossings[0][0]
    gain_margins = [
        -between(magnitude_db, fraction, index)
        for point, fraction, index in crossings(log_frequency, phase, -180.0)
        if point >= first
    ]
    return phase_margin, crossover, min(gain_margins) if gain_margins else None


def sign_problem(first):
    phase = np.degrees(np.angle(first))
    if first.real <= 0:
        return f"T at the lowest frequency is {first:.4g}, its real part is not positive"
    if abs(phase) >= 45:
        return f"T at the lowest frequency is {first:.4g}, its phase is {phase:.4g} deg"
    return None


def loop_gain_problem(gain):
    first = gain[0]
    problem = sign_problem(first)
    if problem:
        return problem
    if abs(first) <= 1:
        return f"|T| at the lowest frequency is {abs(first):.4g}"
    return None


def probe_gain(line, voltage, current):
    """Frequencies and loop gain of one line's pair of probe runs, read from the named columns."""
    voltage_run = line.record("file_v", "frequency")
    current_run = line.record("file_i", "frequency")
    frequency = voltage_run.x
    if len(frequency) != len(current_run.x) or not np.allclose(frequency, current_run.x, rtol=1e-6, atol=0):
        raise MeasError(f"{voltage_run.path} and {current_run.path} do not share their frequencies")
    gain = loop_gain(
        voltage_run.column(voltage, complex_values=True),
        voltage_run.column(current, complex_values=True),
        current_run.column(voltage, complex_values=True),
        current_run.column(current, complex_values=True),
    )
    if not np.all(np.isfinite(gain)):
        raise MeasError(f"{voltage_run.path}: loop gain is not finite at some frequency")
    return frequency, gain


def loop(manifest, report):
    results = []
    for line in manifest.lines:
        # condition keys
        for key in ("vin", "load", "cl"):
            line.value(key)
        frequency, gain = probe_gain(line, "v(x)", "i(vprobe)")

        label = f"condition {line.label('vin', 'load', 'cl')}"
        problem = operating_point_problem(line) or loop_gain_problem(gain)
        if problem:
            results.append((FAILED_PHASE_MARGIN, None, None))
            report.info(f"{label}: pm {FAILED_PHASE_MARGIN:g} deg, {problem}")
            continue

        phase_margin, crossover, gain_margin = margins(frequency, gain)
        results.append((phase_margin, crossover, gain_margin))
        if crossover is None:
            report.info(
                f"{label}: pm {FAILED_PHASE_MARGIN:g} deg, |T| does not fall through 1 below {frequency[-1]:.4g} Hz"
            )
            continue
        gain_note = f"gain margin {gain_margin:.4g} dB" if gain_margin is not None else "no gain margin"
        report.info(f"{label}: pm {phase_margin:.4g} deg, crossover {crossover:.4g} Hz, {gain_note}")

    worst = min(range(len(results)), key=lambda index: results[index][0])
    report.figure("phase_margin_deg", results[worst][0])
    gain_margins = [gain_margin for _, _, gain_margin in results if gain_margin is not None]
    if gain_margins:
        report.figure("gain_margin_db", min(gain_margins))
    else:
        report.info("no line has a phase crossing of -180 deg past its crossover: gain margin not given")
    if results[worst][1] is not None:
        report.figure("crossover_hz", results[worst][1])
    else:
        report.info("the worst line has no crossover: crossover frequency not given")


# Inner loops

# A loop gain that never reaches this is a broken break, not a small loop.
SMALLEST_LOOP_GAIN = 1e-5
# margin printed for a loop whose gain stays under 1, which cannot ring
NO_CROSSING_MARGIN = 180.0
INNER_LOOPS = ("miller", "adaptive", "drive")


def distance_margin(frequency, gain):
    """Least phase distance from -180 deg at any crossing of |T| = 1, rising or falling, and its frequency.

    An inner loop's gain can start from zero (through a capacitor) or from a small negative value, so
    its phase at a crossing is not referred to a positive DC gain: the margin is the angle between T
    and -1 there, 180 deg less the wrapped phase's magnitude.
    """
    log_frequency = np.log10(frequency)
    magnitude_db = 20 * np.log10(np.abs(gain))
    phase = np.degrees(np.unwrap(np.angle(gain)))
    found = []
    for index in np.flatnonzero(np.sign(magnitude_db[:-1]) != np.sign(magnitude_db[1:])):
        fraction = magnitude_db[index] / (magnitude_db[index] - magnitude_db[index + 1])
        angle = phase[index] + fraction * (phase[index + 1] - phase[index])
        wrapped = (angle + 180.0) % 360.0 - 180.0
        point = log_frequency[index] + fraction * (log_frequency[index + 1] - log_frequency[index])
        found.append((180.0 - abs(wrapped), 10**point))
    return min(found) if found else (None, None)


def inner_loops(manifest, report, loops=INNER_LOOPS, state_problem=None):
    margins_by_loop = {name: [] for name in loops}
    peaks_by_loop = {name: [] for name in loops}
    for line in manifest.lines:
        for key in ("vin", "load", "cl"):
            line.value(key)
        name = line.choice("loop", loops)
        frequency, gain = probe_gain(line, f"v(x_{name})", f"i(vprobe_{name})")
        peak = float(np.abs(gain).max())
        if peak < SMALLEST_LOOP_GAIN:
            raise MeasError(f"{line.where()}: {name} loop gain peaks at {peak:.3g}, the break carries no loop")

        label = f"{name} loop {line.label('vin', 'load', 'cl', 'boost')}"
        problem = operating_point_problem(line) or (state_problem(line) if state_problem else None)
        if problem:
            margins_by_loop[name].append(FAILED_PHASE_MARGIN)
            peaks_by_loop[name].append(FAILED_PEAK_DB)
            report.info(f"{label}: {problem}")
            continue

        peak_db = 20 * np.log10(peak)
        peaks_by_loop[name].append(peak_db)
        low = gain[0]

        # A loop gain of 1 or more at the lowest frequency must be positive and real there, as the main
        # loop's is, or the loop regenerates at DC. Under 1 it cannot, which lets the Miller and drive loops
        # start from zero through a capacitor and the adaptive loop from a small negative value.
        problem = sign_problem(low) if abs(low) >= 1 else None
        if problem:
            margins_by_loop[name].append(FAILED_PHASE_MARGIN)
            report.info(f"{label}: peak {peak_db:.4g} dB, margin {FAILED_PHASE_MARGIN:g} deg, {problem}")
            continue
        if peak < 1:
            margins_by_loop[name].append(NO_CROSSING_MARGIN)
            report.info(f"{label}: peak {peak_db:.4g} dB, T at the lowest frequency {low.real:.3g}{low.imag:+.3g}j")
            continue
        margin, crossover = distance_margin(frequency, gain)
        if margin is None:
            raise MeasError(f"{line.where()}: {name} loop gain peaks above 1 but never crosses it")
        margins_by_loop[name].append(margin)
        report.info(f"{label}: peak {peak_db:.4g} dB, margin {margin:.4g} deg at {crossover:.4g} Hz")

    for name in loops:
        if not margins_by_loop[name]:
            raise MeasError(f"{manifest.bench} manifest: no line with loop={name}")
        report.figure(f"{name}_margin_deg", min(margins_by_loop[name]))
        report.figure(f"{name}_peak_db", max(peaks_by_loop[name]))


def boost_loop(manifest, report):
    """The gate drive's loop with the pull-down boost conveying, read as inner_loops reads its loops."""
    inner_loops(manifest, report, loops=("boost",))


# A clamp that carries less than this at its operating point is not conveying, and its loop says nothing.
LEAST_CLAMP_CURRENT = 5e-6


def clamp_not_conveying(line):
    current = line.value("clamp_op")
    if current < LEAST_CLAMP_CURRENT:
        return f"clamp_op {current:.4g} A is under {LEAST_CLAMP_CURRENT:g} A, the clamp is not conveying"
    return None


def clamp_loop(manifest, report):
    """The release clamp's loop with the clamp forced into conveying, read as inner_loops reads its loops."""
    inner_loops(manifest, report, loops=("clamp",), state_problem=clamp_not_conveying)


# Supply rejection

PSRR_POINTS = (("10k", 1e4, "psrr_10k_db"), ("1meg", 1e6, "psrr_1meg_db"))


def psrr(manifest, report):
    figures = {name: [] for _, _, name in PSRR_POINTS}
    for line in manifest.lines:
        # condition keys
        for key in ("vin", "load", "cl"):
            line.value(key)
        use = line.choice("use", ("10k", "1meg", "both"))
        record = line.record("file", "frequency")
        output = record.column("v(vout)", complex_values=True)
        supply = record.column("v(vdd)", complex_values=True)
        with np.errstate(divide="ignore", invalid="ignore"):
            rejection = -20 * np.log10(np.abs(output / supply))
        if not np.all(np.isfinite(rejection)):
            raise MeasError(f"{record.path}: v(vout)/v(vdd) is zero or not finite at some frequency")

        problem = operating_point_problem(line)
        notes = []
        for kind, frequency, name in PSRR_POINTS:
            if use not in (kind, "both"):
                continue
            value = at_frequency(record, rejection, frequency, "psrr")
            notes.append(f"{value:.4g} dB at {frequency:g} Hz")
            figures[name].append(0.0 if problem else value)
        summary = f"condition {line.label('vin', 'load', 'cl', 'use')}: psrr " + ", ".join(notes)
        if problem:
            summary += f"; {problem}, figures count 0 dB"
        report.info(summary)

    for kind, _, name in PSRR_POINTS:
        if not figures[name]:
            raise MeasError(f"psrr manifest: no line with use={kind} or use=both for {name}")
        report.figure(name, min(figures[name]))
