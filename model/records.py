"""The model's records too long for CI, from the parameters that the model bench fitted."""

import sys
from pathlib import Path

import numpy as np

from figures import MeasurementError
from figures.thd import harmonic_bins, thd_dbc
from model import fit, verilator

SETTLE = fit.SETTLE_PERIODS
AMPLITUDES_UA = (5, 10, 15, 20, 25, 30, 35, 40, 45, 50)
FREQUENCY_CYCLES = range(1, 32, 2)
SPECTRUM_LENGTH = 1024
SPECTRUM_CYCLES = 113


def stimulus(amplitude_ua, cycles, length, period_s):
    return {"bias_ua": 100, "amplitude_ua": amplitude_ua, "frequency_hz": cycles / (length * period_s), "periods": SETTLE + length + 1}


def held(binary, parameters, folder, name, settings):
    """The held samples after the settling periods, one record long."""
    samples = verilator.run(binary, parameters, Path(folder) / f"{name}.txt", settings)
    return samples[SETTLE:-1]


def spectrum_dbc(samples, cycles):
    """Level of every bin from 1 to Nyquist against the fundamental, in dBc."""
    samples = np.asarray(samples, float)
    fundamental, _ = harmonic_bins(len(samples), cycles)
    power = np.abs(np.fft.rfft(samples - samples.mean())) ** 2
    if not power[fundamental] > 0:
        raise MeasurementError("the spectrum has no fundamental")
    return 10 * np.log10(np.maximum(power[1:] / power[fundamental], 1e-30))


def write_csv(path, header, rows):
    Path(path).write_text(header + "\n" + "".join(",".join(f"{value:.6g}" for value in row) + "\n" for row in rows))


def provenance(path, run_folder, parameters, thd, frequency):
    """The note beside the records: what made them, and the parameters they come from."""
    commit_file = Path(run_folder).parents[3] / "commit"
    commit = commit_file.read_text().strip() if commit_file.is_file() else "not recorded"
    values = fit.read_values(parameters, fit.MODEL_NAMES)
    rows = Path(run_folder).parents[3] / "spec" / "values.csv"
    delta = [line.split(",")[2] for line in rows.read_text().split("\n")[1:] if line.startswith("model_thd,")] if rows.is_file() else []
    agreement = f"In that run the model's THD lay {float(delta[0]):.2f} dB from the transistors' (row model_thd)." if delta else "That run left no figure of the row model_thd."
    lines = [
        "# Records of the real-number model",
        "",
        "These records come from the real-number model in Verilator, not from transistors. `make records` wrote them",
        f"with model/records.py from the parameters that `make model` fitted at typical in the run `{Path(run_folder).parents[3]}`,",
        f"made at commit {commit}. {agreement} Every record takes 100 uA of bias and 8 periods to settle, as the thd bench does.",
        "",
        "| Record | Stimulus |",
        "|---|---|",
        "| thd_amplitude.csv | 64 samples of 7 cycles at 1.09375 MHz, 5 to 50 uA of amplitude |",
        "| thd_frequency.csv | 64 samples of 1 to 31 cycles (156 kHz to 4.84 MHz), 25 uA of amplitude |",
        f"| spectrum_1024.csv | 1024 samples of {SPECTRUM_CYCLES} cycles at {frequency / 1e6:.4f} MHz, 25 uA; THD {thd:.2f} dBc |",
        "",
        "| Parameter | Value |",
        "|---|---|",
    ]
    lines += [f"| {name} | {value:.6g} |" for name, value in values.items()]
    Path(path).write_text("\n".join(lines) + "\n")


def main(run_folder, out_folder):
    run_folder, out_folder = Path(run_folder), Path(out_folder)
    parameters = run_folder / "parameters.txt"
    fit.read_values(parameters, fit.MODEL_NAMES)
    timing = fit.read_values(fit.timing_path(parameters), fit.TIMING_NAMES)
    period = timing["period_ns"] * 1e-9
    work = Path("build") / "records"
    binary = verilator.build(work / "verilator")
    out_folder.mkdir(parents=True, exist_ok=True)

    rows = []
    for amplitude in AMPLITUDES_UA:
        samples = held(binary, parameters, work, f"amplitude_{amplitude}", stimulus(amplitude, fit.CYCLES, fit.SAMPLES, period))
        rows.append((amplitude, thd_dbc(samples, fit.CYCLES, fit.SAMPLES)))
    write_csv(out_folder / "thd_amplitude.csv", "amplitude_ua,thd_dbc", rows)

    rows = []
    for cycles in FREQUENCY_CYCLES:
        settings = stimulus(25, cycles, fit.SAMPLES, period)
        samples = held(binary, parameters, work, f"frequency_{cycles}", settings)
        rows.append((settings["frequency_hz"], thd_dbc(samples, cycles, fit.SAMPLES)))
    write_csv(out_folder / "thd_frequency.csv", "frequency_hz,thd_dbc", rows)

    settings = stimulus(25, SPECTRUM_CYCLES, SPECTRUM_LENGTH, period)
    samples = held(binary, parameters, work, "spectrum", settings)
    levels = spectrum_dbc(samples, SPECTRUM_CYCLES)
    bins = np.arange(1, len(levels) + 1)
    write_csv(out_folder / "spectrum_1024.csv", "frequency_hz,level_dbc", zip(bins / (SPECTRUM_LENGTH * period), levels))
    thd = thd_dbc(samples, SPECTRUM_CYCLES, SPECTRUM_LENGTH)
    provenance(out_folder / "README.md", run_folder, parameters, thd, settings["frequency_hz"])
    return thd, settings["frequency_hz"]


if __name__ == "__main__":
    try:
        thd, frequency = main(sys.argv[1], sys.argv[2])
    except (MeasurementError, OSError, IndexError) as error:
        print(f"records: {error}", file=sys.stderr)
        sys.exit(1)
    print(f"spectrum_1024: THD {thd:.2f} dBc at {frequency / 1e6:.4f} MHz")
