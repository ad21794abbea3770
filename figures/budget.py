"""Error budget at tt: distortion and offset split among injection, output conductance, lag, settling and noise."""

import json
import re
import sys
from pathlib import Path

import numpy as np

from figures import MeasurementError, noise
from figures.held import after_periods, pairs, settled_pairs
from figures.injection import staircase_levels
from figures.post_function import STARTUP_PERIODS as FUNCTION_STARTUP
from figures.post_injection import LEVELS, STEP
from figures.post_injection import STARTUP_PERIODS as STAIRCASE_STARTUP
from figures.post_noise import logged, parts
from figures.post_offset import SETTLE_PERIODS as OFFSET_SETTLE
from figures.post_thd import CYCLES, SAMPLES
from figures.post_thd import SETTLE_PERIODS as THD_SETTLE
from figures.thd import harmonic_bins, noise_ratio, thd_dbc
from figures.waves import at, crossings, read

FIT_DEGREE = 5

# The held gates are read 1 ns before p1c starts to fall, as the input is, and 0.5 ns after
# p1 falls, when its edge is over but before p2d and p2 rise.
GATE_LEAD = 1e-9
GATE_DELAY = 0.5e-9

# The staircase holds the sine where the THD bench reads its input, so the two inputs differ by the
# current that the sine's slope draws into the capacitance at in, 0.35 uA at tt on the circuit of
# commit 68dbd7c. One period's slip
# of the staircase misses by up to 17 uA.
STAIRCASE_MATCH = 1e-6

# Both staircases hold the same levels, so their inputs differ only as sum settles further
STRETCHED_MATCH = 0.1e-6

# The stretched staircase must give settling at least this many times longer
LEAST_STRETCH = 1.5

# The deck's gate steps and those read from its record may differ by the deck's 6-digit instants
GATE_MATCH = 0.05e-3

# A static curve may be read this far outside its levels
REACH = 2e-6

RUNS = ("budget_injection", "budget_conductance", "budget_staircase", "budget_stretched", "thd", "noise", "offset", "function")


# Records of the budget decks' run logs

def log_rows(text, tag, fields):
    """Rows of numbers from the lines 'tag v1 v2 ...' that a deck echoes, fields numbers a line."""
    rows = []
    for line in re.findall(rf"(?m)^{tag} (.*)$", text):
        words = line.split()
        if len(words) != fields:
            raise MeasurementError(f"a '{tag}' line holds {len(words)} numbers, not {fields}: {line.strip()[:80]}")
        try:
            rows.append([float(word) for word in words])
        except ValueError:
            raise MeasurementError(f"a '{tag}' line holds a non-number: {line.strip()[:80]}") from None
    if not rows:
        raise MeasurementError(f"the log holds no '{tag}' line")
    table = np.array(rows)
    if not np.all(np.isfinite(table)):
        raise MeasurementError(f"a '{tag}' line holds a NaN or infinity")
    return table


def levels_of(tables, what):
    """The level column shared by every table, LEVELS of them, rising."""
    levels = tables[0][:, 0]
    if len(levels) != LEVELS or np.any(np.diff(levels) <= 0):
        raise MeasurementError(f"the {what} holds {len(levels)} levels, not {LEVELS} rising ones")
    for table in tables[1:]:
        if table.shape[0] != LEVELS or not np.allclose(table[:, 0], levels):
            raise MeasurementError(f"the {what} lines do not give the same {LEVELS} levels")
    return levels


def high(values, vdd, what):
    if np.any(np.asarray(values) < 0.9 * vdd):
        raise MeasurementError(f"{what} is not high in every state that needs it")


def low(values, vdd, what):
    if np.any(np.asarray(values) > 0.1 * vdd):
        raise MeasurementError(f"{what} is not low in every state that needs it")


def conductance_records(text, vdd):
    """(input, conductance error, output error with the gates held) by level, in amperes."""
    sample = log_rows(text, "sample", 7)
    held = log_rows(text, "read", 6)
    forced = log_rows(text, "forced", 6)
    levels_of([sample, held, forced], "conductance run")
    high(sample[:, 5], vdd, "p1 while sampling")
    low(sample[:, 6], vdd, "p2 while sampling")
    low(held[:, 4], vdd, "p1 on the read")
    high(held[:, 5], vdd, "p2 on the read")
    low(forced[:, 3], vdd, "forced p2")
    low(forced[:, 4], vdd, "forced p2b")
    return sample[:, 1] * 1e-6, forced[:, 5] * 1e-9, held[:, 3] * 1e-9


def injection_records(text, vdd):
    """(input, coarse step, fine step, injection error, hold coupling error) by level, in A and V."""
    table = log_rows(text, "injection", 9)
    levels_of([table], "injection run")
    low(table[:, 6], vdd, "p1 on the forced operating points")
    low(table[:, 7], vdd, "forced p2")
    low(table[:, 8], vdd, "forced p2b")
    return table[:, 1] * 1e-6, table[:, 2] * 1e-3, table[:, 3] * 1e-3, table[:, 4] * 1e-9, table[:, 5] * 1e-9


def gate_steps(wave, vdd):
    """Each staircase level's last sample: input, held - input, the steps of gc and gf, and the input's shift.

    A gate's step on sampling runs from 1 ns before p1c starts to fall, with both switches
    closed on the settled input, to 0.5 ns after p1 falls, so the fine gate's step holds both its
    absorption of the coarse error and its own switch's error. Its step on the read runs from
    there to the read instant, while sum and drain move to their read voltages. The input's
    shift is the current entering in with both switches closed less that at the sampling
    instant, since sum moves as the fine memory absorbs the coarse error.
    """
    instants, inputs, held = pairs(wave, vdd)
    settled = after_periods(wave, vdd, instants, STAIRCASE_STARTUP)
    instants, inputs, held = instants[settled], inputs[settled], held[settled]
    last = staircase_levels(inputs, LEVELS, STEP)
    instants, inputs, held = instants[last], inputs[last], held[last]

    t = wave["time"]
    starts = crossings(t, wave["v(xdut.p1c)"], 0.9 * vdd, rising=False)
    clk_falls = crossings(t, wave["v(clk)"], vdd / 2, rising=False)
    clk_rises = crossings(t, wave["v(clk)"], vdd / 2, rising=True)
    before, reads = [], []
    for instant in instants:
        found = starts[(starts < instant) & (starts > instant - 50e-9)]
        if len(found) != 1:
            raise MeasurementError(f"{len(found)} falls of p1c lie in the 50 ns before the p1 fall at {instant:.4g} s, not one")
        before.append(found[0] - GATE_LEAD)
        reads.append(clk_rises[clk_rises > instant][0] + instant - clk_falls[clk_falls < instant][-1])
    before, after, reads = np.array(before), instants + GATE_DELAY, np.array(reads)
    sampling, reading = [], []
    for gate in ("v(xdut.xcore.gc)", "v(xdut.xcore.gf)"):
        opened = at(t, wave[gate], after)
        sampling.append(opened - at(t, wave[gate], before))
        reading.append(at(t, wave[gate], reads) - opened)
    shift = at(t, wave["i(vin)"], before) - inputs
    return inputs, held - inputs, sampling, reading, shift


def same_steps(logged_steps, recorded_steps, tolerance=GATE_MATCH):
    """Fails unless the gate steps that the deck measured match those of its own record."""
    for logged, recorded, gate in zip(logged_steps, recorded_steps, ("gc", "gf")):
        logged, recorded = np.asarray(logged, float), np.asarray(recorded, float)
        if logged.shape != recorded.shape or np.max(np.abs(logged - recorded)) > tolerance:
            raise MeasurementError(f"the steps of {gate} that the injection run logs differ from those of its record by more than {tolerance * 1e3:g} mV")


class Curve:
    """A static error against input current, a polynomial through its levels."""

    def __init__(self, inputs, errors, what):
        inputs, errors = np.asarray(inputs, float), np.asarray(errors, float)
        if inputs.shape != errors.shape or inputs.size < FIT_DEGREE + 2:
            raise MeasurementError(f"the {what} curve needs {FIT_DEGREE + 2} or more levels of input and error")
        if not (np.all(np.isfinite(inputs)) and np.all(np.isfinite(errors))) or np.any(np.diff(inputs) <= 0):
            raise MeasurementError(f"the {what} curve's inputs do not rise, or a value is not finite")
        self.what = what
        self.low, self.high = inputs[0], inputs[-1]
        self.fit = np.polynomial.Polynomial.fit(inputs, errors, FIT_DEGREE)

    def __call__(self, current):
        current = np.asarray(current, float)
        if current.min() < self.low - REACH or current.max() > self.high + REACH:
            raise MeasurementError(f"the {what_range(self)} curve is read outside its levels at {current.min() * 1e6:.4g} to {current.max() * 1e6:.4g} uA")
        return self.fit(current)


def what_range(curve):
    return f"{curve.what} ({curve.low * 1e6:.4g} to {curve.high * 1e6:.4g} uA)"


# Records of transient runs

def held_record(wave, vdd, settle=THD_SETTLE, length=SAMPLES):
    """(inputs, held) of the first length samples after settle clk periods."""
    instants, inputs, held = pairs(wave, vdd)
    keep = after_periods(wave, vdd, instants, settle)
    if keep.sum() < length:
        raise MeasurementError(f"{wave.source} holds {keep.sum()} held samples after {settle} periods, not {length}")
    return inputs[keep][:length], held[keep][:length]


SLOPE_AND_STEP = ("thd", "budget_staircase", "budget_stretched")


def slope_and_step(folders, vdd):
    """((sine, staircase, stretched) records, lag, settling, stretch) from the runs' folders by bench."""
    waves = {bench: read(Path(folders[bench]) / f"{bench}.dat") for bench in SLOPE_AND_STEP}
    records = [held_record(waves[bench], vdd) for bench in SLOPE_AND_STEP]
    lag, settling = lag_and_settling(*records)
    return records, lag, settling, stretch(waves["budget_staircase"], waves["budget_stretched"], vdd)


def lag_and_settling(sine, staircase, stretched):
    """(lag, settling) sample by sample, from (inputs, held) records of 64 samples.

    The sine's held-minus-input error holds the static error, the lag and settling. The
    staircase's holds the static error and settling, since its input is still at each sampling
    instant. The stretched staircase's holds the static error alone.
    """
    errors = [held_errors(record, what) for record, what in ((sine, "sine"), (staircase, "staircase"), (stretched, "stretched staircase"))]
    lined_up(sine[0], staircase[0], STAIRCASE_MATCH, "staircase's", "THD bench's")
    lined_up(staircase[0], stretched[0], STRETCHED_MATCH, "stretched staircase's", "staircase's")
    return errors[0] - errors[1], errors[1] - errors[2]


def held_errors(record, what, length=SAMPLES):
    inputs, held = (np.asarray(values, float) for values in record)
    if inputs.shape != (length,) or held.shape != (length,):
        raise MeasurementError(f"the {what} record holds {inputs.size} inputs and {held.size} held samples, not {length}")
    return held - inputs


def lined_up(inputs, reference, tolerance, what, against):
    worst = float(np.max(np.abs(np.asarray(inputs, float) - np.asarray(reference, float))))
    if not worst <= tolerance:
        raise MeasurementError(f"the {what} inputs miss the {against} by up to {worst * 1e6:.3g} uA, so its samples do not line up")


def stretch(staircase_wave, stretched_wave, vdd):
    """The stretched staircase's sampling period over the staircase's, each the median over its record."""
    ratio = np.median(np.diff(pairs(stretched_wave, vdd)[0])) / np.median(np.diff(pairs(staircase_wave, vdd)[0]))
    if not ratio >= LEAST_STRETCH:
        raise MeasurementError(f"the stretched staircase's sampling period is {ratio:.3g} times the staircase's, under {LEAST_STRETCH:g}")
    return float(ratio)


# Distortion

def phasors(record, cycles=CYCLES, length=SAMPLES):
    """(fundamental, harmonics 2 to 9) bins of a record's spectrum, complex."""
    record = np.asarray(record, float)
    if record.shape != (length,) or not np.all(np.isfinite(record)):
        raise MeasurementError(f"a distortion record holds {record.size} finite samples, not {length}")
    fundamental, harmonics = harmonic_bins(length, cycles)
    spectrum = np.fft.rfft(record)
    return spectrum[fundamental], spectrum[harmonics]


def dbc(harmonics, fundamental):
    """Power of the harmonics over the fundamental's, in dBc."""
    power = float(np.sum(np.abs(harmonics) ** 2))
    if not abs(fundamental) > 0:
        raise MeasurementError("the fundamental is zero")
    if power == 0:
        return -np.inf
    return 10 * np.log10(power / abs(fundamental) ** 2)


def harmonic_amplitude(ratio, amplitude):
    """The summed amplitude of harmonics that a power ratio gives against a tone."""
    return amplitude * np.sqrt(ratio)


# Noise run

def noise_rms(folder):
    """The noise bench's sampled and read parts added in rms, in amperes, an estimate from .noise."""
    sampled, readout, _, _ = parts(folder)
    return noise.total(sampled, readout)


# Run folders

# Deck parameters that rows set beside the bench's own run: the THD bench's tone, the function
# bench's input and the noise bench's level
DECK_PARAMETERS = ("ftone", "input_mean", "input_amplitude", "input_level")

def run_folder(root, bench):
    """The one corner folder of a signoff sim run of bench under root/bench.

    A row that sets a parameter of the deck runs the bench again in a folder named after it
    (tt_ftone_156250.0 beside tt), and the budget takes the run at the deck's own parameters. The
    noise row's run at 125 C (tt_temp_125) is the noise bench's run at its own level, and stays.
    """
    found = sorted(path for path in (Path(root) / bench / "spec" / bench).glob("*") if path.is_dir())
    if len(found) > 1:
        found = [path for path in found if not re.search(rf"_({'|'.join(DECK_PARAMETERS)})_[-+0-9.e]+(_|$)", path.name)]
    if len(found) != 1:
        raise MeasurementError(f"{Path(root) / bench} holds {len(found)} runs of {bench}, not one; run make budget")
    return found[0]


def conditions(folder):
    """(corner, vdd, temperature) from the header of a run's deck."""
    deck = Path(folder) / "run.sp"
    if not deck.is_file():
        raise MeasurementError(f"{deck} is missing")
    found = re.search(r"(?m)^\* run at (\S+), ([\d.]+) V, (-?[\d.]+) C", deck.read_text(errors="replace"))
    if not found:
        raise MeasurementError(f"{deck} does not say its corner, supply and temperature")
    return found[1], float(found[2]), float(found[3])


def run_commit(root, bench):
    stamp = Path(root) / f"{bench}.commit"
    if not stamp.is_file():
        raise MeasurementError(f"{stamp} is missing, so the run's commit is unknown; run make budget")
    text = stamp.read_text().strip()
    if not re.fullmatch(r"[0-9a-f]{7,40}(-dirty)?", text):
        raise MeasurementError(f"{stamp} reads '{text[:40]}', not a commit")
    return text


# The budget

STATIC = ("injection", "conductance", "coupling", "read")


def static_error_of(curves, currents):
    """The static shares' curves read at each current and added."""
    return sum(curves[name](currents) for name in STATIC)


def input_miss(curves, staircase_inputs, inputs, fundamental):
    """(largest input difference, harmonics' amplitude) of the static error that the staircase's
    inputs carry beyond the sine's, which the lag share holds with the opposite sign."""
    staircase_inputs, inputs = np.asarray(staircase_inputs, float), np.asarray(inputs, float)
    miss = static_error_of(curves, staircase_inputs) - static_error_of(curves, inputs)
    amplitude = 2 * abs(fundamental) / SAMPLES
    return float(np.max(np.abs(staircase_inputs - inputs))), harmonic_amplitude(10 ** (dbc(phasors(miss)[1], fundamental) / 10), amplitude)


def budget(root):
    """Every share and whole-cell figure of the budget, from the runs under root."""
    root = Path(root)
    folders = {bench: run_folder(root, bench) for bench in RUNS}
    commits = {run_commit(root, bench) for bench in RUNS}
    if len(commits) != 1:
        raise MeasurementError(f"the budget's runs come from different commits: {', '.join(sorted(commits))}; run make budget")
    corners = {bench: conditions(folder) for bench, folder in folders.items()}
    corner, vdd, _ = corners["thd"]
    if {(name, volts) for name, volts, _ in corners.values()} != {(corner, vdd)}:
        raise MeasurementError("the budget's runs are not all at one corner")

    # Static curves
    text = (folders["budget_conductance"] / "run.log").read_text(errors="replace")
    read_inputs, conductance, output_error = conductance_records(text, vdd)
    text = (folders["budget_injection"] / "run.log").read_text(errors="replace")
    logged_inputs, coarse_step, fine_step, injection, coupling = injection_records(text, vdd)
    step_inputs, static_error, sampling, _, shift = gate_steps(read(folders["budget_injection"] / "budget_injection.dat"), vdd)
    if np.max(np.abs(step_inputs - logged_inputs)) > 0.1e-6:
        raise MeasurementError("the staircase's inputs in the injection run's log and record differ by more than 0.1 uA")
    same_steps((coarse_step, fine_step), sampling)
    injection = injection + shift
    curves = {
        "injection": Curve(step_inputs, injection, "injection"),
        "coupling": Curve(step_inputs, coupling, "hold coupling"),
        "conductance": Curve(read_inputs, conductance, "output conductance"),
        "read": Curve(read_inputs, output_error - conductance, "read path"),
    }

    # Distortion
    (nominal, staircase, stretched), lag, settling, factor = slope_and_step(folders, vdd)
    inputs, held = nominal
    fundamental, _ = phasors(held)
    amplitude = 2 * abs(fundamental) / SAMPLES
    records = {
        "injection": curves["injection"](inputs),
        "conductance": curves["conductance"](inputs),
        "lag": lag,
        "settling": settling,
        "coupling": curves["coupling"](inputs),
        "read": curves["read"](inputs),
        "input": np.asarray(inputs, float),
    }
    shares = {name: phasors(record)[1] for name, record in records.items()}

    worst, miss = input_miss(curves, staircase[0], inputs, fundamental)
    staircase_inputs = {"worst_a": worst, "harmonics_a": miss}

    # What the stretched record holds beyond the static curves, which no share explains
    slow_inputs, slow_held = stretched
    remainder = (np.asarray(slow_held) - slow_inputs) - static_error_of(curves, slow_inputs)
    sigma = noise_rms(folders["noise"])
    noise_power = noise_ratio(sigma, amplitude, SAMPLES)
    deterministic = sum(shares.values())
    distortion = {name: dbc(harmonics, fundamental) for name, harmonics in shares.items()}
    distortion["noise"] = 10 * np.log10(noise_power) if noise_power > 0 else -np.inf
    distortion["sum"] = dbc(deterministic, fundamental)
    distortion["power_sum"] = 10 * np.log10(sum(np.sum(np.abs(h) ** 2) for h in shares.values()) / abs(fundamental) ** 2)
    distortion["with_noise"] = 10 * np.log10(10 ** (distortion["sum"] / 10) + noise_power)
    distortion["whole"] = thd_dbc(held, CYCLES, SAMPLES)
    distortion["remainder"] = dbc(phasors(remainder)[1], fundamental)
    amplitudes = {name: harmonic_amplitude(10 ** (value / 10), amplitude) for name, value in distortion.items()}

    # Offset at the offset bench's input, and the function bench's mean
    _, offset_inputs, offset_held = settled_pairs(read(folders["offset"] / "offset.dat"), vdd, OFFSET_SETTLE)
    level = float(np.mean(offset_inputs))
    offset = {name: float(curves[name](level)) for name in STATIC}
    offset["lag"] = float(np.mean(lag))
    offset["settling"] = float(np.mean(settling))
    offset["noise"] = 0.0
    offset["sum"] = sum(offset[name] for name in ("injection", "conductance", "lag", "settling", "noise", "coupling", "read"))
    offset["whole"] = float(np.mean(offset_held - offset_inputs))
    offset["remainder"] = float(np.mean(remainder))
    _, function_inputs, function_held = settled_pairs(read(folders["function"] / "function.dat"), vdd, FUNCTION_STARTUP)
    predicted = static_error_of(curves, function_inputs)
    function = {
        "mean": float(np.mean(function_held - function_inputs)),
        "predicted_mean": float(np.mean(predicted)),
        "worst": float(np.max(np.abs(function_held - function_inputs))),
        "predicted_worst": float(np.max(np.abs(predicted))),
    }

    return {
        "corner": corner,
        "vdd": vdd,
        "temperatures": {bench: temperature for bench, (_, _, temperature) in corners.items()},
        "commit": commits.pop(),
        "folders": {bench: str(folder) for bench, folder in folders.items()},
        "amplitude_a": amplitude,
        "stretch": factor,
        "staircase_inputs": staircase_inputs,
        "offset_input_a": level,
        "noise_rms_a": sigma,
        "distortion_dbc": distortion,
        "harmonics_a": amplitudes,
        "offset_a": offset,
        "function_a": function,
        "levels": {
            "input_a": list(step_inputs),
            "injection_a": list(injection),
            "coupling_a": list(coupling),
            "static_error_a": list(static_error),
            "conductance_a": list(conductance),
            "output_error_a": list(output_error),
            "coarse_step_v": list(coarse_step),
            "fine_step_v": list(fine_step),
        },
    }


# The document

SHARES = [
    ("injection", "Injection, the held gates' steps as Sc and Sf open"),
    ("conductance", "Output conductance, ``sum`` at its read voltage against its sampling one"),
    ("lag", "Lag, the THD bench against the staircase of its samples"),
    ("settling", "Settling, the staircase at the nominal clock against the stretched one"),
    ("noise", "Noise, expected in the harmonic bins (an estimate from .noise)"),
]
OTHERS = [
    ("coupling", "Hold coupling, the held gates' drift from the p1 fall to the read"),
    ("read", "Read path, held gates' output against the memory current"),
    ("input", "Input node, harmonics of the current entering ``in``"),
]


def number(value, digits=3):
    if not np.isfinite(value):
        return "none"
    return f"{value:.{digits}g}"


def table(header, rows, widths):
    lines = [".. list-table::", "   :header-rows: 1", f"   :widths: {' '.join(map(str, widths))}", ""]
    for row in [header, *rows]:
        lines.append(f"   * - {row[0]}")
        lines += [f"     - {cell}" if cell != "" else "     -" for cell in row[1:]]
    return lines


def document(result, generator="figures/budget.py"):
    distortion, harmonics, offset, function = result["distortion_dbc"], result["harmonics_a"], result["offset_a"], result["function_a"]
    temperatures, staircase_inputs = result["temperatures"], result["staircase_inputs"]
    runs = ", ".join(f"``{bench}``" for bench in RUNS)
    lines = [
        "Error budget",
        "============",
        "",
        f"This file is generated by ``{generator}`` (``make budget``) from runs of ``signoff sim signoff/pacsi.toml`` at {result['corner']} "
        f"({result['vdd']:g} V, {temperatures['thd']:g} C) at commit {result['commit']}, one run a bench: {runs}. "
        "The core is drawn and extracted, and the output mirror and the phase generator are schematics.",
        "",
        "We split the two errors that the whole cell shows at typical, its distortion and its offset, among the mechanisms "
        "of a switched-current memory. Each share comes from a run that isolates it. Injection is the change of the memory current that the held gates' steps "
        "make, from an 11-level staircase in which each gate is read with both switches closed and again just after p1 falls. "
        "The memory current is taken from operating points with the gates tied to each pair of levels, S_in and S_out forced open and ``sum`` forced "
        f"through 1 Ohm to its sampling voltage, so the memory's curvature over the fine gate's step of {np.mean(result['levels']['fine_step_v']) * 1e3:.3g} mV is kept. To it we add the change of the input "
        "current between the closed switches and the sampling instant, since ``sum`` rises as the fine memory absorbs the coarse error and the sense mirror's "
        "100 kOhm then passes less. Output conductance is the change of the "
        "memory current between the voltage of ``sum`` on sampling and on the read, with the gates held at their sampled levels, S_in and S_out "
        "forced open and ``sum`` forced through 1 Ohm. Noise is the noise bench's estimate, sampled and read "
        f"parts together, at {temperatures['noise']:g} C.",
        "",
        "The lag is the error that follows the input's slope at the sampling instant, since the fine loop's time constant changes with "
        "the memory's current. Settling is what a longer clock period takes off the error of an input held still, the error that follows "
        "the step from the previous sample and any slow settling that follows the level itself. The THD bench's held-minus-input error "
        "holds the static shares, the lag and settling. A staircase of its 64 samples, each held still through its sampling instant and "
        "stepped on phase 2 while ``in`` is on the dump diode, holds the static shares and settling, and the same staircase with every clock "
        f"period stretched {result['stretch']:.3g} times holds the static shares alone. The lag is the THD bench's error less the staircase's, "
        "and settling the staircase's less the stretched staircase's, sample by sample. The split takes the lag and settling to add. "
        "Each level of the staircase is the sine's value where the THD bench reads its input. "
        "The current that reaches ``in`` then misses the THD bench's by the current that the sine's slope draws into the capacitance at ``in``, "
        f"by {staircase_inputs['worst_a'] * 1e6:.3g} uA at most, and read through the static curves this difference puts "
        f"{number(staircase_inputs['harmonics_a'] * 1e9)} nA of harmonics into the lag share.",
        "",
        "Three lines lie outside the mechanisms. Hold coupling is the drift of the held gates between the p1 fall and the read "
        "instant, as ``sum`` and ``drain`` move to their read voltages, taken in the same way. "
        "The read path is the rest of the output error of a read with the gates held, the error that S_out and the output mirror add "
        "on the way from ``sum`` to ``out``. The input node is the distortion of the current that actually enters ``in`` from the "
        "sense mirror's 100 kOhm, which the THD of the held samples includes and a held-minus-input error does not.",
        "",
        "Distortion",
        "----------",
        "",
        f"The stimulus is that of the THD bench, 64 coherent held samples of 7 cycles at 1.094 MHz, of {result['amplitude_a'] * 1e6:.3g} uA amplitude "
        "as it reaches ``in``. A static share is its curve against input current, a polynomial of degree 5 through the levels, read at each "
        "held sample's input. Every share is given as the root-sum-square amplitude of its harmonics 2 to 9 and as dBc.",
        "",
    ]
    rows = [[label, number(harmonics[name] * 1e9), number(distortion[name], 4)] for name, label in SHARES + OTHERS]
    rows += [
        ["Sum of all but noise, harmonic by harmonic", number(harmonics["sum"] * 1e9), number(distortion["sum"], 4)],
        ["Sum of all but noise, in power", number(harmonics["power_sum"] * 1e9), number(distortion["power_sum"], 4)],
        ["Whole cell, THD bench", number(harmonics["whole"] * 1e9), number(distortion["whole"], 4)],
        ["Sum with noise added in power", number(harmonics["with_noise"] * 1e9), number(distortion["with_noise"], 4)],
        ["Remainder, the stretched staircase's error less the static shares", number(harmonics["remainder"] * 1e9), number(distortion["remainder"], 4)],
    ]
    lines += table(["Share", "Harmonics (nA)", "THD (dBc)"], rows, [60, 20, 20])
    lines += [
        "",
        "We add the deterministic shares harmonic by harmonic as complex bins, because each is an error of the same 64 samples "
        "and they superpose, so their sum is what the whole cell's THD should be, while the power sum would hold only if their phases were unrelated. "
        "The remainder is what the stretched staircase's error holds beyond the static shares read at its inputs. It is the part of the whole cell's "
        "error that no share explains, and it is not in the sum. "
        f"Noise is random and adds in power. ngspice's devices are silent in a transient, so the whole cell's figure holds no noise. "
        f"The noise of {result['noise_rms_a'] * 1e9:.3g} nA rms would spread evenly over every bin of a silicon record and put the amount shown into the eight harmonic bins.",
        "",
        "Offset",
        "------",
        "",
        f"The offset is the held-minus-input error of the offset bench on its nominal sample, at {result['offset_input_a'] * 1e6:.4g} uA of input. "
        "A static share is its curve read at that input. The lag and settling add no error to a constant input, and we give their means over the THD stimulus. "
        "Noise has no mean.",
        "",
    ]
    rows = [[label.split(",")[0], number(offset[name] * 1e9, 4)] for name, label in SHARES + OTHERS[:2]]
    rows += [["Sum", number(offset["sum"] * 1e9, 4)], ["Whole cell, offset bench", number(offset["whole"] * 1e9, 4)],
             ["Remainder, mean over the stretched staircase", number(offset["remainder"] * 1e9, 4)]]
    lines += table(["Share", "Offset (nA)"], rows, [60, 40])
    lines += [
        "",
        "Offsets are signed errors of the same held sample, so they add linearly. "
        "The offset row's three sigma over 30 seeded samples is mismatch, which no share here holds, since every run of the budget is on the nominal sample.",
        "",
        "The function bench's full-range sine gives a mean held-minus-input error of "
        f"{function['mean'] * 1e9:.4g} nA and a worst of {function['worst'] * 1e9:.4g} nA. The static shares read at its inputs give a mean of "
        f"{function['predicted_mean'] * 1e9:.4g} nA and a worst of {function['predicted_worst'] * 1e9:.4g} nA. Its lag and settling were not measured, so they are left out.",
        "",
        "Levels",
        "------",
        "",
        "The staircase's levels, with the injection and hold coupling shares, the whole cell's held-minus-input error at each level, the output conductance share, "
        "the output error of a read with the gates held, and the gates' steps as their switches open.",
        "",
    ]
    levels = result["levels"]
    rows = [
        [f"{levels['input_a'][k] * 1e6:.4g}", number(levels["injection_a"][k] * 1e9, 4), number(levels["coupling_a"][k] * 1e9, 4),
         number(levels["static_error_a"][k] * 1e9, 4),
         number(levels["conductance_a"][k] * 1e9, 3), number(levels["output_error_a"][k] * 1e9, 4),
         f"{levels['coarse_step_v'][k] * 1e3:.4g}", f"{levels['fine_step_v'][k] * 1e3:.4g}"]
        for k in range(len(levels["input_a"]))
    ]
    lines += table(["Input (uA)", "Injection (nA)", "Hold coupling (nA)", "Whole cell (nA)", "Conductance (nA)", "Read, gates held (nA)", "gc step (mV)", "gf step (mV)"],
                   rows, [12, 12, 12, 12, 12, 14, 12, 12])
    return "\n".join(lines) + "\n"


def main(root, out, record):
    result = budget(root)
    Path(out).write_text(document(result))
    Path(record).write_text(json.dumps(result, indent=1) + "\n")


if __name__ == "__main__":
    try:
        main(*sys.argv[1:4])
    except (MeasurementError, TypeError, OSError) as error:
        print(f"budget: {error}", file=sys.stderr)
        sys.exit(1)
