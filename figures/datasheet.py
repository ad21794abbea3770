"""Writes doc/datasheet.rst and its plots from the sign-off runs, the error budget and the model's records."""

import csv
import hashlib
import json
import re
import subprocess
import sys
import tomllib
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
from matplotlib import ticker
import numpy as np

from figures import MeasurementError, noise
from figures.aperture import READ_BAND
from figures.budget import conditions, table
from figures.held import pairs, settled_pairs
from figures.thd import thd_with_noise
from figures.post_function import STARTUP_PERIODS
from figures.post_noise import logged, read_density
from figures.post_thd import AMPLITUDE, SAMPLES, TONE
from figures.waves import read

CONFIGURATIONS = ("pacsi", "pacsi_core")
MODEL_RECORDS = {
    "thd_amplitude": ("amplitude_ua", "thd_dbc"),
    "thd_frequency": ("frequency_hz", "thd_dbc"),
    "spectrum_1024": ("frequency_hz", "level_dbc"),
}
VALUE_COLUMNS = ["row", "where", "value", "unit", "netlist"]
LOW_TONE_ROW = "thd_156khz"

# Figures that benches print at each corner, beside their rows: (bench, log, name)
TIMING = {
    "sample": ("clkgen", "run.log", "p1_fall_after_clk_fall_ns"),
    "p2_rise": ("clkgen", "run.log", "p2_rise_after_clk_fall_ns"),
    "settling": ("aperture", "post.log", "read_settling_ns"),
    "p2_fall": ("clkgen", "run.log", "p2_fall_after_clk_rise_ns"),
}
APERTURE = {
    "delay": ("aperture", "post.log", "aperture_delay_ns"),
    "middle": ("aperture", "post.log", "lag_100ua_ns"),
    "change": ("aperture", "post.log", "aperture_change_ns"),
}

# The current that enters the pin, as each bench prints it, and the words for the input of its rows
PIN_CURRENT = {"function": "input_mean_ua", "noise": "input_ua"}
ROW_INPUTS = {
    "power": "the function bench's sine",
    "power_top": "the function bench's source held at 157.5 uA",
    "noise": "the noise bench's 100 uA source",
    "noise_top": "the noise bench's source at 158 uA",
}

# Each build of the core's GDS stamps it with the time, so a run's GDS is matched by its
# generator instead: unchanged in git, and last committed before the run's report was written
GENERATED = {"build/gds/pacsi_core.gds": "layout"}
GENERATOR = "figures/datasheet.py"
PICTURE = (5, 3)
DPI = 80

PINS = [
    ("vdd", "supply", "1.71 to 1.89 V"),
    ("vss", "ground", ""),
    ("iref", "input", "reference current of 10 uA, sourced into the pin"),
    ("in", "input", "sensed phase current, 100 uA plus or minus 50 uA sourced into the pin"),
    ("out", "output", "held current, sourced into the comparator's input diode"),
    ("clk", "input", "sampling clock, 10 MS/s, rail to rail"),
]

CONDITIONS = [
    ("Supply", "1.71 to 1.89 V"),
    ("Temperature", "-40 to 125 C"),
    ("Input current", "100 uA plus or minus 50 uA"),
    ("Input source", "the sense mirror, 100 kOhm in parallel with 0.5 pF, whose 100 kOhm the benches return to ground"),
    ("Reference current", "10 uA"),
    ("Clock", "10 MS/s with 0.5 ns edges through 100 Ohm"),
    ("Load", "a diode-connected nfet_01v8 of W = 10 um and L = 1 um with 0.5 pF"),
]


# Records

def need(path, run):
    path = Path(path)
    if not path.is_file():
        raise MeasurementError(f"{path} is missing; {run}")
    return path


def model_record(folder, name):
    """Columns of one of the model's records, each with its header line and two or more rows."""
    columns = MODEL_RECORDS[name]
    path = need(Path(folder) / f"{name}.csv", "run make model")
    rows = list(csv.reader(path.read_text().splitlines()))
    if not rows or [cell.strip() for cell in rows[0]] != list(columns):
        raise MeasurementError(f"{path} does not start with the header {','.join(columns)}")
    for row in rows[1:]:
        if row and len(row) != len(columns):
            raise MeasurementError(f"{path} holds a line of {len(row)} fields: {','.join(row)[:80]}")
    try:
        table = np.array([[float(cell) for cell in row] for row in rows[1:] if row], dtype=float)
    except ValueError:
        raise MeasurementError(f"{path} holds a line that is not {len(columns)} numbers") from None
    if table.ndim != 2 or table.shape[0] < 2 or table.shape[1] != len(columns) or not np.all(np.isfinite(table)):
        raise MeasurementError(f"{path} holds fewer than two rows of {len(columns)} finite numbers")
    if np.any(np.diff(table[:, 0]) <= 0):
        raise MeasurementError(f"{path}: {columns[0]} does not rise")
    return {column: table[:, k] for k, column in enumerate(columns)}


def values(folder):
    """Rows of spec/values.csv as (row, where, value, unit, netlist), value a float or None."""
    path = need(Path(folder) / "spec" / "values.csv", f"run signoff run on its configuration")
    rows = list(csv.reader(path.read_text().splitlines()))
    if not rows or rows[0] != VALUE_COLUMNS:
        raise MeasurementError(f"{path} does not start with the header {','.join(VALUE_COLUMNS)}")
    found = []
    for row in rows[1:]:
        if len(row) != len(VALUE_COLUMNS):
            raise MeasurementError(f"{path} holds a line of {len(row)} fields: {','.join(row)[:80]}")
        try:
            value = float(row[2]) if row[2] else None
        except ValueError:
            raise MeasurementError(f"{path}: {row[0]} at {row[1]} reads {row[2]}, not a number") from None
        found.append((row[0], row[1], value, row[3], row[4]))
    return found


def statuses(folder, rows):
    """Limit and status of each row by name, from spec/table.md, whose first column is the row's about."""
    path = need(Path(folder) / "spec" / "table.md", "run signoff run on its configuration")
    lines = [line for line in path.read_text().splitlines() if line.startswith("|")]
    if len(lines) < 2 or not lines[0].startswith("| Row | Limit |") or not lines[0].rstrip().endswith("| Status |"):
        raise MeasurementError(f"{path} is not the table of rows that signoff writes")
    by_about = {}
    for line in lines[2:]:
        cells = [cell.strip() for cell in re.split(r"(?<!\\)\|", line.strip())[1:-1]]
        if len(cells) != 8:
            raise MeasurementError(f"{path} holds a line of {len(cells)} cells: {line[:80]}")
        by_about[cells[0].replace("\\|", "|")] = (cells[1], cells[7])
    found = {}
    for row in rows:
        about = row.get("about") or row["name"]
        if about not in by_about:
            raise MeasurementError(f"{path} has no line for the row {row['name']}")
        found[row["name"]] = by_about[about]
    return found


def configuration(path):
    """Rows and corners of a configuration with its included files."""
    path = Path(path)
    settings = tomllib.loads(need(path, "the configuration is missing").read_text())
    rows, corners, benches = list(settings.get("spec", [])), list(settings.get("corner", [])), list(settings.get("bench", []))
    if "include" in settings:
        included = tomllib.loads(need(settings["include"], "the configuration's include is missing").read_text())
        rows = list(included.get("spec", [])) + rows
        corners = list(included.get("corner", [])) + corners
        benches = list(included.get("bench", [])) + benches
    if not rows or not corners:
        raise MeasurementError(f"{path} and its include give no rows or no corners")
    return {"rows": rows, "corners": corners, "benches": {bench["name"]: bench for bench in benches}}


# The run and its commit

def digest(path):
    return hashlib.sha256(Path(path).read_bytes()).hexdigest()


def run_commit(folder, name, git=("git",)):
    """The commit whose files the run of a configuration used, from its report's input hashes.

    That is the last commit to change one of the run's inputs, so a later commit of docs alone
    leaves the name alone. The run is stale, and this fails, when a file that it read has changed
    since. An input that git tracks and that differs from HEAD marks the commit as dirty.
    """
    report = json.loads(need(Path(folder) / "report.json", f"run signoff run signoff/{name}.toml").read_text())
    inputs = report.get("inputs")
    if not isinstance(inputs, dict) or not inputs:
        raise MeasurementError(f"{folder}/report.json lists no inputs, so its run can't be matched to a commit")
    changed = [path for path, value in inputs.items()
               if path not in GENERATED and (not Path(path).is_file() or digest(path) != value)]
    written = (Path(folder) / "report.json").stat().st_mtime
    for path, generator in GENERATED.items():
        if path not in inputs:
            continue
        last = subprocess.run([*git, "log", "-1", "--format=%ct", "--", generator], capture_output=True, text=True)
        edited = subprocess.run([*git, "status", "--porcelain", "--", generator], capture_output=True, text=True)
        if last.returncode != 0 or edited.returncode != 0:
            raise MeasurementError(f"git can't tell when {generator} last changed: {last.stderr.strip()[:120]}")
        if not Path(path).is_file() or edited.stdout.strip() or (last.stdout.strip() and int(last.stdout) > written):
            changed.append(generator)
    if changed:
        raise MeasurementError(f"the run in {folder} is stale, since {', '.join(sorted(changed)[:4])} changed; run signoff run signoff/{name}.toml")
    tracked = [str(Path(path)) for path in inputs if path not in GENERATED]
    sources = tracked + [generator for path, generator in GENERATED.items() if path in inputs]
    head = subprocess.run([*git, "log", "-1", "--format=%h", "--abbrev=7", "--", *sources], capture_output=True, text=True)
    if head.returncode != 0 or not re.fullmatch(r"[0-9a-f]{7,40}", head.stdout.strip()):
        raise MeasurementError(f"git gives no commit for the run's inputs: {head.stderr.strip()[:120]}")
    status = subprocess.run([*git, "status", "--porcelain", "--", *tracked], capture_output=True, text=True)
    if status.returncode != 0:
        raise MeasurementError(f"git status failed: {status.stderr.strip()[:120]}")
    return head.stdout.strip() + ("-dirty" if status.stdout.strip() else "")


def file_commit(path, git=("git",)):
    """'at commit X' for the last commit of a committed record, or 'not committed'."""
    done = subprocess.run([*git, "log", "-1", "--format=%h", "--", str(path)], capture_output=True, text=True)
    dirty = subprocess.run([*git, "status", "--porcelain", "--", str(path)], capture_output=True, text=True)
    if done.returncode != 0 or not done.stdout.strip() or dirty.stdout.strip():
        return "not committed"
    return f"at commit {done.stdout.strip()}"


# Rows

def typical(found):
    """The one value at the typical corner, or None."""
    at_tt = [value for where, value in found if re.match(r"tt(\b|$)", where) and value is not None]
    return at_tt[0] if len(at_tt) == 1 else None


def source(run, name, row, netlist):
    """Extracted core, schematic or model, from the bench's own run folder."""
    bench = row["figure"].split(".")[0]
    if bench in ("model", "model_fit"):
        return "model"
    if netlist == "layout":
        return "extracted core"
    folders = sorted((Path(run) / "spec" / bench).glob("*/cells.spice"))
    if not folders:
        raise MeasurementError(f"the run of {name} holds no cells of bench {bench}, so the source of row {row['name']} is unknown")
    text = folders[0].read_text(errors="replace")[:2000]
    return "extracted core" if re.search(r"pacsi_core, extracted", text) else "schematic"


def row_folders(run, row, corners):
    """The run folders of a row, one a corner, named as signoff names them after the row's conditions."""
    bench = row["figure"].split(".")[0]
    conditions = "".join(f"_{key}_{value:g}" for key, value in sorted(row.get("at", {}).items()))
    return [Path(run["folder"]) / "spec" / bench / f"{corner}{conditions}" for corner in row.get("corners", corners)]


def pin_currents(run, row, corners):
    """The least and greatest current into the pin that the row's runs print, in uA."""
    bench = row["figure"].split(".")[0]
    if bench not in PIN_CURRENT:
        raise MeasurementError(f"bench {bench} of row {row['name']} prints no current into the pin")
    found = [logged(folder / "run.log", PIN_CURRENT[bench]) for folder in row_folders(run, row, corners)]
    return min(found), max(found)


def input_words(run, row, corners):
    """The row's about, with its input and the current that enters the pin."""
    least, greatest = pin_currents(run, row, corners)
    into = f"{least:.1f} uA" if f"{least:.1f}" == f"{greatest:.1f}" else f"{least:.1f} to {greatest:.1f} uA"
    steady = row.get("at", {}).get("input_amplitude") == 0
    mean = " mean" if row["figure"].split(".")[0] == "function" and not steady else ""
    return f"{row.get('about', row['name'])}, {ROW_INPUTS[row['name']]}, {into}{mean} into the pin"


def characteristics(runs, configurations):
    """One line a row of every configuration: name, about, limit, least, typical, greatest, unit, status, source, run."""
    lines = []
    for name in CONFIGURATIONS:
        folder, config, commit = runs[name]["folder"], configurations[name], runs[name]["commit"]
        found = values(folder)
        limit_status = statuses(folder, config["rows"])
        for row in config["rows"]:
            mine = [(where, value) for key, where, value, _, _ in found if key == row["name"]]
            numbers = [value for _, value in mine if value is not None]
            netlists = {netlist for key, _, _, _, netlist in found if key == row["name"]}
            limit, status = limit_status[row["name"]]
            if row["name"] in ROW_INPUTS:
                about = input_words(runs[name], row, [corner["name"] for corner in config["corners"]])
            else:
                about = row.get("about", row["name"])
            lines.append({
                "name": row["name"],
                "about": about,
                "limit": limit,
                "least": min(numbers) if numbers else None,
                "typical": typical(mine),
                "greatest": max(numbers) if numbers else None,
                "unit": row.get("unit", ""),
                "status": re.sub(r" on the (schematic|configured netlists?|layout)\b", "", status),
                "source": source(folder, name, row, netlists.pop() if len(netlists) == 1 else "") if numbers else "",
                "run": f"{name} at {commit}",
            })
    return lines


def top_of_range(rows):
    """A sentence on power and noise with the input at the top of its range, from their rows."""
    found = {row["name"]: row for row in rows}
    missing = [name for name in ("power_top", "noise_top") if name not in found or found[name]["greatest"] is None]
    if missing:
        raise MeasurementError(f"the run of pacsi holds no figure of row {', '.join(missing)}")
    power, noise = found["power_top"], found["noise_top"]
    verdicts = [("meets" if row["status"].startswith("met") else "misses") for row in (power, noise)]
    return ("The power and noise rows of the specification hold the input near mid-scale. With the input at the top of its range, "
            f"power reads {number(power['greatest'])} mW at tt, which {verdicts[0]} its limit, "
            f"and the noise reads up to {number(noise['greatest'])} nA, which {verdicts[1]} its limit.")


# Plots

def caption_run(run):
    return f"``signoff run signoff/{run['name']}.toml`` at commit {run['commit']}"


def corner_folders(run, bench):
    folders = sorted(path for path in (Path(run["folder"]) / "spec" / bench).glob("*") if path.is_dir())
    if not folders:
        raise MeasurementError(f"the run of {run['name']} holds no run of bench {bench}")
    return folders


def plot_held_error(run, folders, picture):
    figure, axes = plt.subplots(figsize=PICTURE)
    for folder in folders:
        _, inputs, held = settled_pairs(read(folder / "function.dat"), conditions(folder)[1], STARTUP_PERIODS)
        order = np.argsort(inputs)
        axes.plot(inputs[order] * 1e6, (held - inputs)[order] * 1e6, "o", ms=2.5, label=folder.name)
    axes.set_xlabel("input (uA)")
    axes.set_ylabel("held - input (uA)")
    axes.legend(fontsize=6)
    axes.grid(alpha=0.3)
    save(figure, picture)


def plot_thd(amplitude, frequency, transistors, picture):
    """transistors holds (tone in Hz, THD) at tt, the specification's tone first."""
    figure, (left, right) = plt.subplots(1, 2, figsize=(PICTURE[0] * 1.4, PICTURE[1]))
    left.plot(amplitude["amplitude_ua"], amplitude["thd_dbc"], "o-", ms=3, label="model")
    tone_mhz = TONE / 1e6
    right.semilogx(frequency["frequency_hz"] / 1e6, frequency["thd_dbc"], "o-", ms=3, label="model")
    right.set_xticks([0.2, 0.5, 1, 2, 5])
    right.xaxis.set_major_formatter(ticker.FormatStrFormatter("%g"))
    right.xaxis.set_minor_formatter(ticker.NullFormatter())
    if transistors:
        left.plot([AMPLITUDE * 1e6], [transistors[0][1]], "s", color="C3", label="transistors, tt")
        right.plot([tone / 1e6 for tone, _ in transistors], [thd for _, thd in transistors], "s", color="C3", label="transistors, tt")
    left.set_xlabel(f"amplitude (uA), at {tone_mhz:.4g} MHz")
    right.set_xlabel("frequency (MHz), at 25 uA")
    left.set_ylabel("THD (dBc)")
    for axes in (left, right):
        axes.grid(alpha=0.3)
        axes.legend(fontsize=6)
    save(figure, picture)


def plot_spectrum(spectrum, picture):
    figure, axes = plt.subplots(figsize=PICTURE)
    axes.plot(spectrum["frequency_hz"] / 1e6, spectrum["level_dbc"], lw=0.7)
    axes.set_xlabel("frequency (MHz)")
    axes.set_ylabel("level (dBc)")
    axes.grid(alpha=0.3)
    save(figure, picture)


def printed(run, corners, figures):
    """The figures that benches printed at each plain corner of a run, {corner: {key: value}}."""
    found = {}
    for corner in corners:
        found[corner] = {key: logged(Path(run["folder"]) / "spec" / bench / corner / log, name)
                         for key, (bench, log, name) in figures.items()}
    return found


def worst_corner(found, row):
    mine = [(value, where) for key, where, value, _, _ in found if key == row and value is not None]
    if not mine:
        raise MeasurementError(f"the run holds no value of row {row}")
    return max(mine)[1]


def plot_settling(run, corner, picture):
    folder = Path(run["folder"]) / "spec" / "settling" / corner
    wave = read(folder / "settling.dat")
    vdd = conditions(folder)[1]
    instants, inputs, held = pairs(wave, vdd)
    figure, axes = plt.subplots(figsize=PICTURE)
    axes.plot(wave["time"] * 1e6, wave["i(vdiode)"] * 1e6, lw=0.6, color="0.5", label="diode current")
    axes.plot(instants * 1e6, inputs * 1e6, "x", ms=3, label="input, at the sampling instant")
    axes.plot(instants * 1e6, held * 1e6, "o", ms=2.5, label="held, at the next read")
    axes.set_ylim(0, 200)
    axes.set_xlabel("time (us)")
    axes.set_ylabel("current (uA)")
    axes.legend(fontsize=6)
    axes.grid(alpha=0.3)
    save(figure, picture)


def plot_noise(folders, picture):
    figure, axes = plt.subplots(figsize=PICTURE)
    for k, folder in enumerate(folders):
        gate = read(folder / "noise_sample.dat")
        output = read(folder / "noise_read.dat")
        gm = 1 / logged(folder / "run.log", "gf_transimpedance")
        shaped = read_density(output, logged(folder / "run.log", "load_resistance"))
        axes.loglog(gate["frequency"], gm * np.abs(gate["onoise_spectrum"]), color=f"C{k}", lw=0.8, label=f"sampled, {folder.name}")
        axes.loglog(output["frequency"], np.abs(shaped), color=f"C{k}", lw=0.8, ls="--", label=f"read, {folder.name}")
    axes.set_xlabel("frequency (Hz)")
    axes.set_ylabel("A/sqrt(Hz)")
    axes.legend(fontsize=5, ncol=2)
    axes.grid(alpha=0.3)
    save(figure, picture)


def save(figure, picture):
    figure.tight_layout()
    figure.savefig(picture, dpi=DPI)
    plt.close(figure)


# The document

def number(value):
    return "" if value is None else f"{value:.4g}"


def pictures_named(out):
    stem = Path(out).with_suffix("")
    return {name: Path(f"{stem}_{name}.png") for name in ("held_error", "thd", "spectrum", "settling", "noise")}


def document(out, root="build/signoff", budget_record="build/budget/budget.json", model_folder="runs/model", layout_picture="doc/core_layout.png", git=("git",)):
    out = Path(out)
    configurations = {name: configuration(f"signoff/{name}.toml") for name in CONFIGURATIONS}
    runs = {}
    for name in CONFIGURATIONS:
        folder = Path(root) / name
        runs[name] = {"name": name, "folder": folder, "commit": run_commit(folder, name, git)}
        runs[name]["report"] = json.loads((folder / "report.json").read_text())
    models = {name: model_record(model_folder, name) for name in MODEL_RECORDS}
    model_commits = {name: file_commit(Path(model_folder) / f"{name}.csv", git) for name in MODEL_RECORDS}
    result = json.loads(need(budget_record, "run make budget").read_text())
    try:
        budget_thd, budget_offset = result["distortion_dbc"], result["offset_a"]
        budget_commit, budget_corner = result["commit"], result["corner"]
    except (KeyError, TypeError):
        raise MeasurementError(f"{budget_record} is not a record of figures/budget.py; run make budget") from None
    if not Path(layout_picture).is_file():
        raise MeasurementError(f"{layout_picture} is missing; run layout/plot_core.py")

    rows = characteristics(runs, configurations)
    found = values(runs["pacsi"]["folder"])
    transistor = next((value for key, where, value, _, _ in found if key == "thd" and where == "tt"), None)
    noise_typical = next((value for key, where, value, _, _ in found if key == "noise" and where.split()[:1] == ["tt"]), None)
    if transistor is None or noise_typical is None:
        raise MeasurementError("the run of pacsi holds no THD or no noise figure at tt")
    noisy = thd_with_noise(transistor, noise_typical * 1e-9, AMPLITUDE, SAMPLES)
    settling_corner = worst_corner(found, "settling")
    low_tone_row = next((row for row in configurations["pacsi"]["rows"] if row["name"] == LOW_TONE_ROW), None)
    low_tone = typical([(where, value) for key, where, value, _, _ in found if key == LOW_TONE_ROW])
    if low_tone_row is None or low_tone is None:
        raise MeasurementError(f"the run of pacsi holds no figure of row {LOW_TONE_ROW} at tt")
    low_frequency = low_tone_row["at"]["ftone"]
    corner_names = [corner["name"] for corner in configurations["pacsi"]["corners"]]
    timing = printed(runs["pacsi"], corner_names, TIMING)
    aperture = printed(runs["pacsi"], corner_names, APERTURE)

    pictures = pictures_named(out)
    pacsi_rows = {row["name"]: row for row in configurations["pacsi"]["rows"]}
    plot_held_error(runs["pacsi"], row_folders(runs["pacsi"], pacsi_rows["function"], corner_names), pictures["held_error"])
    plot_thd(models["thd_amplitude"], models["thd_frequency"], [(TONE, transistor), (low_frequency, low_tone)], pictures["thd"])
    plot_spectrum(models["spectrum_1024"], pictures["spectrum"])
    plot_settling(runs["pacsi"], settling_corner, pictures["settling"])
    plot_noise(row_folders(runs["pacsi"], pacsi_rows["noise"], corner_names), pictures["noise"])

    pacsi, core = runs["pacsi"], runs["pacsi_core"]
    area = core["report"].get("figures", {}).get("pacsi_core.area_um2")
    corners = configurations["pacsi"]["corners"]
    lines = [
        "pacsi datasheet",
        "===============",
        "",
        f"This file is generated by ``{GENERATOR}`` (``make datasheet``) from {caption_run(pacsi)}, {caption_run(core)}, "
        f"the error budget of ``make budget`` at commit {budget_commit} and the model's records in ``{model_folder}``.",
        "",
        "pacsi is a current-mode track-and-hold on SKY130 for the inductor-current sense path of a multiphase buck controller. "
        "It samples the sensed phase current at 10 MS/s and holds it for a current-sharing comparator and a telemetry converter. "
        "It is a second-generation switched-current memory with two-step clock-feedthrough compensation. A coarse and a fine "
        "nfet_01v8_lvt sample in parallel, the coarse switch opens first, and the still diode-connected fine transistor absorbs its error. "
        "The held current leaves through a regulated-cascode PMOS mirror.",
        "",
        "Pins",
        "----",
        "",
    ]
    lines += table(["Pin", "Direction", "Description"], PINS, [12, 14, 74])
    lines += ["", "Operating conditions", "--------------------", ""]
    sine = Path(pacsi["folder"]) / "spec" / "function" / "tt"
    _, sine_inputs, _ = settled_pairs(read(sine / "function.dat"), conditions(sine)[1], STARTUP_PERIODS)
    lines += table(["Condition", "Value"], CONDITIONS, [30, 70])
    lines += ["", f"A source of 100 plus or minus 50 uA therefore puts less into the pin. The function bench's sine samples "
              f"{sine_inputs.min() * 1e6:.1f} to {sine_inputs.max() * 1e6:.1f} uA at tt."]
    lines += ["", "Every row is judged at these corners unless it names fewer.", ""]
    lines += table(["Corner", "Process", "Supply (V)", "Temperature (C)", "Resistors and capacitors"],
                   [[corner["name"], corner.get("process", ""), f"{corner['vdd']:g}", f"{corner['temp']:g}", corner.get("res", "typical")] for corner in corners],
                   [20, 16, 16, 20, 28])
    lines += [
        "",
        "Timing",
        "------",
        "",
        "pacsi samples ``in`` at the fall of p1, which follows each fall of clk, and reads the sample out while p2 is high. "
        "``out`` holds the sample from the rise of p2 plus the read's settling until p2 falls after the next rise of clk. "
        "Outside that window ``out`` carries the keep-alive level, so the comparator and the converter must strobe inside it. "
        "Every held figure of this datasheet is taken at the read instant, the next rise of clk plus the delay from the fall of clk to the sampling instant.",
        "",
        "The edges come from the clkgen bench on the generator's schematic, loaded with estimates of the switch gates and wires. "
        f"The read's settling is the time from the rise of p2 until ``out`` stays within {READ_BAND * 1e9:.0f} nA of its value at the read instant, "
        f"the worst over the aperture bench's samples on the whole cell. Both benches ran in {caption_run(pacsi)}.",
        "",
    ]
    lines += table(["Corner", "Sampling instant, after clk fall (ns)", "p2 rises, after clk fall (ns)", "Read settles, after p2 rises (ns)",
                    "Window opens, after clk fall (ns)", "Read instant, after clk rise (ns)", "Window closes, after clk rise (ns)"],
                   [[name, number(edges["sample"]), number(edges["p2_rise"]), number(edges["settling"]), number(edges["p2_rise"] + edges["settling"]),
                     number(edges["sample"]), number(edges["p2_fall"])] for name, edges in timing.items()],
                   [10, 15, 15, 15, 15, 15, 15])
    lines += [
        "",
        "Characteristics",
        "---------------",
        "",
        "Least, typical and greatest are taken over the corners and conditions that each row names, and typical is the one value at tt. "
        "The extracted core is simulated with the output mirror and the phase generator as schematics. "
        f"The run of pacsi ends SIGNOFF {pacsi['report'].get('verdict', 'unknown')}, and that of pacsi_core SIGNOFF {core['report'].get('verdict', 'unknown')}.",
        "",
    ]
    lines += table(["Row", "Limit", "Least", "Typical", "Greatest", "Unit", "Status", "Source", "Run"],
                   [[row["about"], row["limit"], number(row["least"]), number(row["typical"]), number(row["greatest"]), row["unit"], row["status"], row["source"], row["run"]] for row in rows],
                   [30, 10, 8, 8, 8, 6, 12, 10, 8])
    lines += ["", top_of_range(rows)]
    lines += [
        "",
        f"THD is judged without noise, since the transient's devices are silent. One record of {SAMPLES} held samples at 125 C "
        f"also carries the noise row's {number(noise_typical)} nA rms at tt, so its THD would read {number(noisy)} dBc "
        f"against the noiseless {number(transistor)} dBc at tt.",
        "",
        f"With the same amplitude, THD at tt reads {number(transistor)} dBc at {TONE / 1e6:.4g} MHz and {number(low_tone)} dBc at {low_frequency / 1e3:g} kHz. "
        "The difference comes from the lag of the held value, whose harmonics grow with the sine's slope.",
    ]
    if area is not None:
        lines += ["", f"The drawn core, pacsi_core, is {area:,.0f} um² ({caption_run(core)})."]
    lines += [
        "",
        "Aperture delay",
        "--------------",
        "",
        "The held value lags the input at the sampling instant by about the fine loop's time constant. A fixed lag is only a delay, "
        "but this one changes with the memory's current, so a sine's lag carries harmonics, and on a current ramp the lag is an error in proportion to the slope. "
        "The aperture bench drives the input with a triangle that rises and falls at 10 uA a clock period across the input range, "
        "and compares each held sample with the input at its sampling instant. The input is read as every bench reads it, 1 ns before p1 starts to fall, "
        "and carried to the sampling instant along its slope, which comes from the neighbouring samples a period apart, so that the switch edges' kicks, "
        "which repeat each period, fall out. On either side held minus input is the static error less the slope times the lag, "
        "so the rising and the falling sample at one level give the lag there, and the static error cancels. "
        "The aperture delay is the greatest lag over the sampled levels, and the aperture change is the difference between the lags at 75 and 125 uA. "
        f"The figures come from the aperture bench in {caption_run(pacsi)}.",
        "",
    ]
    lines += table(["Corner", "Aperture delay (ns)", "Lag at 100 uA (ns)", "Change from 75 to 125 uA (ns)"],
                   [[name, number(lags["delay"]), number(lags["middle"]), number(lags["change"])] for name, lags in aperture.items()],
                   [25, 25, 25, 25])
    lines += [
        "",
        "Error budget",
        "------------",
        "",
        f"The error budget at {budget_corner} (``doc/budget.rst``, ``make budget`` at commit {budget_commit}) splits the whole cell's distortion and offset.",
        "",
    ]
    names = [("injection", "Injection"), ("conductance", "Output conductance"), ("lag", "Lag at the sampling instant"), ("settling", "Settling"), ("noise", "Noise, an estimate"),
             ("coupling", "Hold coupling"), ("read", "Read path"), ("sum", "Sum"), ("whole", "Whole cell")]
    lines += table(["Share", "THD (dBc)", "Offset (nA)"],
                   [[label, number(budget_thd.get(name)), number(budget_offset.get(name) * 1e9 if name in budget_offset else None)] for name, label in names],
                   [50, 25, 25])
    function_run = f"the function bench at every corner, {caption_run(pacsi)}"
    lines += [
        "",
        "Plots",
        "-----",
        "",
        f".. figure:: {pictures['held_error'].name}",
        "",
        f"   Held minus input across the input range, full-range sine, from {function_run}.",
        "",
        f".. figure:: {pictures['thd'].name}",
        "",
        f"   THD against amplitude and frequency from the real-number model (``{model_folder}/thd_amplitude.csv`` {model_commits['thd_amplitude']}, "
        f"``thd_frequency.csv`` {model_commits['thd_frequency']}), with the transistors' figures of the THD bench at tt, at both tones of its rows, from {caption_run(pacsi)}.",
        "",
        f".. figure:: {pictures['spectrum'].name}",
        "",
        f"   Spectrum of 1024 held samples from the real-number model (``{model_folder}/spectrum_1024.csv`` {model_commits['spectrum_1024']}).",
        "",
        f".. figure:: {pictures['settling'].name}",
        "",
        f"   Settling bench at {settling_corner}, its worst corner, full-span steps up and down, each applied on phase 2 while ``in`` "
        f"is on the dump diode, from {caption_run(pacsi)}.",
        "",
        f".. figure:: {pictures['noise'].name}",
        "",
        "   Output noise spectra at 125 C, an estimate from .noise. The sampled part is g_mf times the density of ``gf`` "
        f"and the read part is the output current into the load, from {caption_run(pacsi)}.",
        "",
        f".. figure:: {Path(layout_picture).name}",
        "",
        f"   The drawn core, pacsi_core, as ``layout/plot_core.py`` draws it (``{layout_picture}`` {file_commit(layout_picture, git)}).",
    ]
    out.write_text("\n".join(lines) + "\n")


if __name__ == "__main__":
    try:
        document(*sys.argv[1:2])
    except (MeasurementError, OSError, tomllib.TOMLDecodeError, json.JSONDecodeError) as error:
        print(f"datasheet: {error}", file=sys.stderr)
        sys.exit(1)
