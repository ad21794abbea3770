"""Parameters of the real-number model from the block runs of the model bench."""

import re
from pathlib import Path

import numpy as np

from figures import MeasurementError
from figures.held import after_periods, pairs, settled_pairs
from figures.injection import staircase_levels
from figures.post_injection import STARTUP_PERIODS
from figures.post_thd import CYCLES, SAMPLES, SETTLE_PERIODS
from figures.thd import thd_dbc
from figures.waves import at, crossings, read

ROOT = Path(__file__).resolve().parent.parent

# Staircase and operating points, input current in uA
LEVELS_UA = (50, 62.5, 75, 87.5, 100, 112.5, 125, 137.5, 150)
FIRST_PERIODS = 7
LEVEL_PERIODS = 2

# Fine steps at 150, 200 and 250 uA of memory current
J_UA = 30
FINE_LEVELS_UA = (50, 100, 150)
FINE_STEP_UA = 2
FINE_STEP_AT = 70e-9
FINE_STEP_RISE = 0.5e-9

# Read steps shorter than this are left out of the read time constant
READ_STEP_MIN_UA = 20

# The model's THD stimulus, that of the thd bench
THD_STIMULUS = {"bias_ua": 100, "amplitude_ua": 25, "frequency_hz": 1.09375e6, "periods": SETTLE_PERIODS + SAMPLES + 1}

POLYNOMIALS = {"static": 3, "injection": 4, "loss": 3}
MODEL_NAMES = (
    [f"{name}_{k}_ua" for name, count in POLYNOMIALS.items() for k in range(count)]
    + ["fine_tau_ns", "fine_exponent", "read_tau_ns", "read_slope_ns", "keep_alive_ua", "j_ua"]
)
TIMING_NAMES = ("period_ns", "p1_rise_ns", "p1_fall_ns", "p2_rise_ns", "p2_fall_ns", "read_ns")


def clock_period(path=ROOT / "benches" / "clock.spice"):
    found = re.search(r"(?im)^\.param\s+fclk\s*=\s*(\S+)", Path(path).read_text())
    if not found:
        raise MeasurementError(f"{path} sets no fclk")
    return 1 / float(found[1])


PERIOD = clock_period()


def scaled(current_ua):
    """The polynomials' variable: 0 at 100 uA of input, +/-1 at the ends of the range."""
    return (np.asarray(current_ua, float) - 100) / 50


def polynomial(coefficients, current_ua):
    """sum c_k x^k, lowest order first."""
    return np.polynomial.polynomial.polyval(scaled(current_ua), coefficients)


def fit_polynomial(current_ua, values_ua, count, what):
    current_ua, values_ua = np.asarray(current_ua, float), np.asarray(values_ua, float)
    if current_ua.shape != values_ua.shape or current_ua.size < count + 2:
        raise MeasurementError(f"the {what} needs {count + 2} levels or more, it has {current_ua.size}")
    if not np.all(np.isfinite(values_ua)) or not np.all(np.isfinite(current_ua)):
        raise MeasurementError(f"the {what} holds a value that is not finite")
    if np.ptp(current_ua) < 50:
        raise MeasurementError(f"the {what} spans {np.ptp(current_ua):.3g} uA, under half the input range")
    return np.polynomial.polynomial.polyfit(scaled(current_ua), values_ua, count - 1)


# Operating points

def operating_points(log, nodes):
    """{level_ua: {vector: value}} from the print lines after each 'level N' echo."""
    found, level = {}, None
    for line in log.split("\n"):
        marker = re.match(r"\s*level\s+(\S+)\s*$", line)
        if marker:
            level = float(marker[1])
            found[level] = {}
            continue
        value = re.match(r"\s*([iv]\([^)]+\))\s*=\s*(\S+)", line)
        if value and level is not None:
            try:
                found[level][value[1].lower()] = float(value[2])
            except ValueError:
                raise MeasurementError(f"the operating point at {level} uA prints {value[2]} for {value[1]}") from None
    wanted = {"i(vin)", "i(vdiode)"} | {f"v({node.lower()})" for node in nodes}
    result = {}
    for level in LEVELS_UA:
        points = found.get(float(level), {})
        if not wanted <= set(points):
            raise MeasurementError(f"no operating point at {level} uA prints {', '.join(sorted(wanted - set(points)))}")
        result[level] = {name: points[name] for name in wanted}
        result[level].update({node: points[f"v({node.lower()})"] for node in nodes})
    return result


def static_error(sampling, reading):
    """(input_ua, error_ua): read current with the gates held where sampling left them, minus the sampled input."""
    inputs = np.array([sampling[level]["i(vin)"] for level in LEVELS_UA]) * 1e6
    error = np.array([reading[level]["i(vdiode)"] for level in LEVELS_UA]) * 1e6 - inputs
    return inputs, error


# Staircase of held samples

def staircase(path, vdd):
    """Held samples, their inputs and the source level of the last sample of each level, in uA,
    with the read instants and the record."""
    wave = read(path)
    instants, inputs, held = pairs(wave, vdd)
    settled = after_periods(wave, vdd, instants, STARTUP_PERIODS)
    instants, inputs, held = instants[settled], inputs[settled], held[settled]
    last = staircase_levels(inputs * 1e6, len(LEVELS_UA), min(np.diff(LEVELS_UA)))
    return {"instants": instants[last], "inputs_ua": inputs[last] * 1e6, "held_ua": held[last] * 1e6,
            "source_ua": np.array(LEVELS_UA, float), "wave": wave, "all_instants": instants}


def phase_times(wave, vdd, period=PERIOD):
    """Median of each phase edge and of the read instant within its clk period, in ns."""
    t = wave["time"]
    level = vdd / 2
    start = FIRST_PERIODS * period

    def median(times, what):
        times = times[times > start]
        if len(times) < 3:
            raise MeasurementError(f"the staircase holds {len(times)} {what} after start-up")
        return float(np.median(np.mod(times, period))) * 1e9

    p1_falls = crossings(t, wave["v(xdut.p1)"], level, rising=False)
    clk_falls = crossings(t, wave["v(clk)"], level, rising=False)
    clk_rises = crossings(t, wave["v(clk)"], level, rising=True)
    waits = []
    for instant in p1_falls[p1_falls > start]:
        before, after = clk_falls[clk_falls < instant], clk_rises[clk_rises > instant]
        if len(before) and len(after):
            waits.append(after[0] + instant - before[-1] - instant)
    if not waits:
        raise MeasurementError("the staircase has no p1 fall between clk edges")
    p1_fall = median(p1_falls, "p1 falls")
    timing = {
        "period_ns": period * 1e9,
        "p1_rise_ns": median(crossings(t, wave["v(xdut.p1)"], level, rising=True), "p1 rises"),
        "p1_fall_ns": p1_fall,
        "p2_rise_ns": median(crossings(t, wave["v(xdut.p2)"], level, rising=True), "p2 rises"),
        "p2_fall_ns": median(crossings(t, wave["v(xdut.p2)"], level, rising=False), "p2 falls"),
        "read_ns": float(np.mod(p1_fall + np.median(waits) * 1e9, period * 1e9)),
    }
    check_timing(timing)
    return timing


def check_timing(timing):
    """Phase order within a period: p2 falls, p1 rises, p1 falls, p2 rises, and the read lies before p2 falls."""
    order = [timing[name] for name in ("p2_fall_ns", "p1_rise_ns", "p1_fall_ns", "p2_rise_ns")]
    if not all(a < b for a, b in zip(order, order[1:])) or order[-1] >= timing["period_ns"]:
        raise MeasurementError(f"the phases are out of order: {timing}")
    if not timing["read_ns"] < timing["p2_fall_ns"]:
        raise MeasurementError(f"the read at {timing['read_ns']:.4g} ns lies after p2 falls at {timing['p2_fall_ns']:.4g} ns")


def read_constants(wave, vdd, instants, held_ua):
    """(held_ua, tau_ns) of every read of a step of READ_STEP_MIN_UA or more: the area under the output's
    approach to its read value, over the step from the level before p2 rises."""
    t = wave["time"]
    p2_rises = crossings(t, wave["v(xdut.p2)"], vdd / 2, rising=True)
    clk_falls = crossings(t, wave["v(clk)"], vdd / 2, rising=False)
    clk_rises = crossings(t, wave["v(clk)"], vdd / 2, rising=True)
    found = []
    for instant, level in zip(instants, held_ua):
        rise = p2_rises[p2_rises > instant]
        before, after = clk_falls[clk_falls < instant], clk_rises[clk_rises > instant]
        if not len(rise) or not len(before) or not len(after):
            raise MeasurementError(f"the read of the sample at {instant:.4g} s has no p2 rise or clk edge")
        rise, reading = rise[0], after[0] + instant - before[-1]
        window = (t >= rise) & (t <= reading)
        if window.sum() < 10:
            raise MeasurementError(f"the read after {instant:.4g} s holds {window.sum()} points")
        current = wave["i(vdiode)"] * 1e6
        start, end = at(t, current, rise)[0], at(t, current, reading)[0]
        if abs(start - end) < READ_STEP_MIN_UA:
            continue
        approach = (current[window] - end) / (start - end)
        found.append((level, np.trapezoid(approach, t[window]) * 1e9))
    if len(found) < 2:
        raise MeasurementError(f"the staircase holds {len(found)} read steps of {READ_STEP_MIN_UA} uA or more, not two")
    return np.array(found)


# Fine loop

def step_constant(t, response, step_at, step_rise):
    """Time constant of a step response, as the area above its normalised rise less the input's own
    half rise; it is the lag of a slow input, whatever the order of the loop."""
    t, response = np.asarray(t, float), np.asarray(response, float)
    before = response[t < step_at]
    settled = response[t > t[-1] - 10e-9]
    if len(before) < 3 or len(settled) < 3 or t[-1] - step_at < 40e-9:
        raise MeasurementError("the fine step record does not reach 10 ns before and 40 ns after the step")
    low, high = before[-1], settled.mean()
    if abs(high - low) < 1e-6 or abs(np.ptp(settled)) > 0.01 * abs(high - low):
        raise MeasurementError(f"the fine step moves by {high - low:.3g} and has not settled")
    after = t >= step_at
    remaining = (high - response[after]) / (high - low)
    return np.trapezoid(remaining, t[after]) - step_rise / 2


def fine_constants(folder):
    """(memory_ua, tau_ns) at each fine level, from v(gf) of its step."""
    found = []
    for level in FINE_LEVELS_UA:
        wave = read(Path(folder) / f"fine_{level}.dat")
        tau = step_constant(wave["time"], wave["v(xdut.xcore.gf)"], FINE_STEP_AT, FINE_STEP_RISE)
        if not 0 < tau < 100e-9:
            raise MeasurementError(f"the fine time constant at {level} uA is {tau * 1e9:.3g} ns")
        found.append((level + J_UA, tau * 1e9))
    return np.array(found)


def fit_power(current_ua, tau_ns, reference_ua):
    """(tau at reference_ua, exponent n) of tau = tau_0 (I / reference)^-n."""
    current_ua, tau_ns = np.asarray(current_ua, float), np.asarray(tau_ns, float)
    if current_ua.size < 2 or np.any(tau_ns <= 0) or np.any(current_ua <= 0):
        raise MeasurementError("the power law needs two positive time constants or more")
    slope, intercept = np.polyfit(np.log(current_ua / reference_ua), np.log(tau_ns), 1)
    return float(np.exp(intercept)), float(-slope)


# The whole fit

def fit(folder, sampling, reading, vdd):
    folder = Path(folder)
    parameters = {}

    # Static transfer, sense mirror's loss and the read
    inputs, static = static_error(sampling, reading)
    parameters.update(coefficients("static", fit_polynomial(inputs, static, POLYNOMIALS["static"], "static error")))
    steps = staircase(folder / "staircase.dat", vdd)
    loss = steps["source_ua"] - steps["inputs_ua"]
    parameters.update(coefficients("loss", fit_polynomial(steps["inputs_ua"], loss, POLYNOMIALS["loss"], "sense mirror's loss")))
    reads = read_constants(steps["wave"], vdd, steps["instants"], steps["held_ua"])
    slope, intercept = np.polyfit(scaled(reads[:, 0]), reads[:, 1], 1)
    parameters.update({"read_tau_ns": float(intercept), "read_slope_ns": float(slope)})
    if not 0 < intercept < 30:
        raise MeasurementError(f"the read time constant is {intercept:.3g} ns")
    keep = at(steps["wave"]["time"], steps["wave"]["i(vdiode)"], steps["instants"])
    parameters["keep_alive_ua"] = float(np.median(keep)) * 1e6
    parameters["j_ua"] = J_UA
    timing = phase_times(steps["wave"], vdd)

    # Injection: what the held samples add to the static transfer and the read's residue
    read_time = timing["read_ns"] + timing["period_ns"] - timing["p2_rise_ns"]
    residue = read_residue(parameters, steps["held_ua"], read_time)
    error = steps["held_ua"] - steps["inputs_ua"]
    injection = error - polynomial(static_coefficients(parameters, "static"), steps["inputs_ua"]) - residue
    parameters.update(coefficients("injection", fit_polynomial(steps["inputs_ua"], injection, POLYNOMIALS["injection"], "injection error")))

    # Fine loop
    fine = fine_constants(folder)
    tau, exponent = fit_power(fine[:, 0], fine[:, 1], J_UA + 100)
    parameters.update({"fine_tau_ns": tau, "fine_exponent": exponent})
    parameters["fine_taus"] = fine
    parameters["timing"] = timing
    return parameters


def coefficients(name, values):
    return {f"{name}_{k}_ua": float(value) for k, value in enumerate(values)}


def static_coefficients(parameters, name):
    return [parameters[f"{name}_{k}_ua"] for k in range(POLYNOMIALS[name])]


def read_tau(parameters, held_ua):
    return parameters["read_tau_ns"] + parameters["read_slope_ns"] * scaled(held_ua)


def read_residue(parameters, held_ua, read_time_ns):
    """What is left of the step from the keep-alive level at the read instant, in uA."""
    held_ua = np.asarray(held_ua, float)
    return (parameters["keep_alive_ua"] - held_ua) * np.exp(-read_time_ns / read_tau(parameters, held_ua))


def injection_over_range(parameters):
    return polynomial(static_coefficients(parameters, "injection"), np.linspace(50, 150, 201))


def figures(parameters):
    """The fitted parameters as figures of the model bench."""
    fine = parameters["fine_taus"]
    found = [
        ("offset_ua", parameters["static_0_ua"]),
        ("gain_error_pct", parameters["static_1_ua"] / 50 * 100),
        ("injection_ua", parameters["injection_0_ua"]),
        ("injection_worst_ua", float(np.abs(injection_over_range(parameters)).max())),
        ("injection_spread_na", float(np.ptp(injection_over_range(parameters))) * 1e3),
        ("sense_loss_ua", parameters["loss_0_ua"]),
    ]
    found += [(f"fine_tau_{int(memory)}_ns", tau) for memory, tau in fine]
    found += [("fine_exponent", parameters["fine_exponent"]), ("read_tau_ns", parameters["read_tau_ns"])]
    return found


# Parameter files

def write_parameters(parameters, path):
    """The model's parameters and the clock's timing, one 'name value' a line, in two files."""
    path = Path(path)
    path.write_text("".join(f"{name} {parameters[name]:.12g}\n" for name in MODEL_NAMES))
    timing_path(path).write_text("".join(f"{name} {parameters['timing'][name]:.12g}\n" for name in TIMING_NAMES))


def timing_path(path):
    return Path(path).with_name("timing.txt")


def read_values(path, names):
    """{name: value} of a 'name value' file that gives every name once and nothing else."""
    path = Path(path)
    if not path.is_file():
        raise MeasurementError(f"{path} is missing")
    found = {}
    for number, line in enumerate(path.read_text().split("\n"), start=1):
        if not line.strip():
            continue
        fields = line.split()
        if len(fields) != 2 or fields[0] not in names or fields[0] in found:
            raise MeasurementError(f"{path} line {number} is not one new 'name value' of the model: {line[:80]}")
        try:
            found[fields[0]] = float(fields[1])
        except ValueError:
            raise MeasurementError(f"{path} line {number} holds a non-number: {line[:80]}") from None
        if not np.isfinite(found[fields[0]]):
            raise MeasurementError(f"{path} line {number} is not finite")
    missing = [name for name in names if name not in found]
    if missing:
        raise MeasurementError(f"{path} gives no {', '.join(missing)}")
    return found


# THD of both

def held_samples(path, periods):
    """Held samples of the model, one 'sample held_a' line each, in sample order from 0."""
    path = Path(path)
    if not path.is_file():
        raise MeasurementError(f"{path} is missing")
    rows = []
    for number, line in enumerate(path.read_text().split("\n"), start=1):
        if not line.strip():
            continue
        fields = line.split()
        try:
            rows.append((int(fields[0]), float(fields[1])))
        except (ValueError, IndexError):
            raise MeasurementError(f"{path} line {number} is not 'sample held': {line[:80]}") from None
    samples = np.array([row[0] for row in rows])
    if len(rows) != periods or np.any(samples != np.arange(periods)):
        raise MeasurementError(f"{path} holds {len(rows)} samples, not samples 0 to {periods - 1}")
    held = np.array([row[1] for row in rows])
    if not np.all(np.isfinite(held)):
        raise MeasurementError(f"{path} holds a held sample that is not finite")
    return held


def model_thd(held, settle=SETTLE_PERIODS, length=SAMPLES, cycles=CYCLES):
    """THD of the model's held samples after the settling periods, as the thd bench takes them."""
    held = np.asarray(held, float)
    if len(held) < settle + length:
        raise MeasurementError(f"the model gives {len(held)} held samples, not {settle + length}")
    return thd_dbc(held[settle : settle + length], cycles, length)


def transistor_held(paths, vdd):
    """The transistors' held samples after the settling periods, each record giving its share in order."""
    share = SAMPLES // len(paths)
    if share * len(paths) != SAMPLES:
        raise MeasurementError(f"{len(paths)} records can't share {SAMPLES} samples evenly")
    held = []
    for path in paths:
        _, _, values = settled_pairs(read(path), vdd, SETTLE_PERIODS)
        if len(values) < share:
            raise MeasurementError(f"{path} holds {len(values)} held samples after {SETTLE_PERIODS} periods, not {share}")
        held.append(values[:share])
    return np.concatenate(held)


def transistor_thd(paths, vdd):
    """thd.thd_dbc of the transistors' records, as figures.post_thd measures it."""
    return thd_dbc(transistor_held(paths, vdd), CYCLES, SAMPLES)
