import hashlib
import json
import shutil
import subprocess

import numpy as np
import pytest

from figures import MeasurementError, datasheet
from figures.post_noise import LOAD_DEVICE
from synthetic import record

GIT = ("git", "-c", "user.name=pacsi", "-c", "user.email=pacsi@localhost", "-c", "commit.gpgsign=false")
LEVELS = np.linspace(50e-6, 150e-6, 11)


# The model's records

def write_model(folder, rows=None):
    folder.mkdir(parents=True, exist_ok=True)
    for name, columns in datasheet.MODEL_RECORDS.items():
        lines = rows if rows is not None else [f"{x:g},{-60 - k:g}" for k, x in enumerate([1, 2, 4, 8])]
        (folder / f"{name}.csv").write_text(",".join(columns) + "\n" + "\n".join(lines) + "\n")


def test_model_record_reads_its_columns(tmp_path):
    write_model(tmp_path)
    found = datasheet.model_record(tmp_path, "thd_amplitude")
    assert list(found["amplitude_ua"]) == [1, 2, 4, 8]
    assert list(found["thd_dbc"]) == [-60, -61, -62, -63]


@pytest.mark.parametrize(
    "rows, says",
    [
        (["1,-60"], "fewer than two rows"),
        (["1,-60", "2,abc"], "not 2 numbers"),
        (["1,-60", "2,-61,5"], "line of 3 fields"),
        (["2,-60", "1,-61"], "does not rise"),
        (["1,-60", "2,nan"], "finite"),
    ],
)
def test_garbled_model_records_fail(tmp_path, rows, says):
    write_model(tmp_path, rows)
    with pytest.raises(MeasurementError, match=says):
        datasheet.model_record(tmp_path, "thd_frequency")


def test_missing_or_misnamed_model_records_fail(tmp_path):
    with pytest.raises(MeasurementError, match="make model"):
        datasheet.model_record(tmp_path, "spectrum_1024")
    (tmp_path / "spectrum_1024.csv").write_text("frequency,level\n1,2\n3,4\n")
    with pytest.raises(MeasurementError, match="header frequency_hz,level_dbc"):
        datasheet.model_record(tmp_path, "spectrum_1024")


# Values, statuses and rows

def test_typical_is_the_one_value_at_tt():
    assert datasheet.typical([("ss_cold", 1.0), ("tt", 2.0), ("ff_hot", 3.0)]) == 2.0
    assert datasheet.typical([("tt temp=125", 4.0), ("ss_hot temp=125", 5.0)]) == 4.0
    assert datasheet.typical([("tt, 3sigma of 30 samples", -3.0), ("tt, 3sigma of 30 samples", 2.0)]) is None
    assert datasheet.typical([("ttx", 1.0)]) is None


@pytest.mark.parametrize("order", [1, -1])
def test_worst_corner_is_the_greatest_value(order):
    found = [("settling", corner, value, "nA", "schematic") for corner, value in [("tt", 60.0), ("ss_hot", 156.0), ("ff_hot", 108.0)][::order]]
    found.append(("thd", "ss_cold", 900.0, "dBc", "schematic"))
    assert datasheet.worst_corner(found, "settling") == "ss_hot"
    with pytest.raises(MeasurementError, match="no value of row power"):
        datasheet.worst_corner(found, "power")


def write_run(folder, rows, values, extracted=True):
    spec = folder / "spec"
    spec.mkdir(parents=True, exist_ok=True)
    (spec / "values.csv").write_text("row,where,value,unit,netlist\n" + "".join(f"{name},{where},{value},{unit},{netlist}\n" for name, where, value, unit, netlist in values))
    lines = ["| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |", "|---|---|---|---|---|---|---|---|"]
    lines += [f"| {row.get('about', row['name'])} | at most 1 | 1 | {row.get('unit', '')} | tt | 1 | 1 | met on the schematic |" for row in rows]
    (spec / "table.md").write_text("\n".join(lines) + "\n")
    for bench in {row["figure"].split(".")[0] for row in rows}:
        corner = spec / bench / "tt"
        corner.mkdir(parents=True, exist_ok=True)
        (corner / "cells.spice").write_text(f"* The cells of bench {bench}\n" + ("* pacsi_core, extracted by Magic\n" if extracted else "* pacsi_core\n"))


ROWS = [
    {"name": "thd", "figure": "thd.thd_dbc", "about": "THD", "unit": "dBc"},
    {"name": "generator_epsilon", "figure": "clkgen.eps_ns", "about": "Epsilon", "unit": "ns"},
    {"name": "model_thd", "figure": "model.thd_delta_db", "about": "Model", "unit": "dB"},
]


def test_characteristics_give_range_typical_source_and_run(tmp_path):
    values = [("thd", "tt", -64.0, "dBc", "schematic"), ("thd", "ss_cold", -55.0, "dBc", "schematic"),
              ("generator_epsilon", "tt", 14.0, "ns", "schematic"), ("generator_epsilon", "ff_hot", 11.9, "ns", "schematic"),
              ("model_thd", "tt", 1.5, "dB", "schematic")]
    write_run(tmp_path / "pacsi", ROWS, values)
    (tmp_path / "pacsi" / "spec" / "clkgen" / "tt" / "cells.spice").write_text("* The cells of bench clkgen\n* pacsi_clkgen\n")
    core_rows = [{"name": "pm_boost_core", "figure": "core_stability.pm_boost_deg", "about": "PM", "unit": "deg"}]
    write_run(tmp_path / "pacsi_core", core_rows, [("pm_boost_core", "tt", 73.0, "deg", "layout"), ("pm_boost_core", "ff_hot", 72.8, "deg", "layout")])
    runs = {name: {"folder": tmp_path / name, "commit": "abc1234"} for name in datasheet.CONFIGURATIONS}
    configurations = {"pacsi": {"rows": ROWS}, "pacsi_core": {"rows": core_rows}}
    lines = {line["name"]: line for line in datasheet.characteristics(runs, configurations)}
    assert (lines["thd"]["least"], lines["thd"]["typical"], lines["thd"]["greatest"]) == (-64.0, -64.0, -55.0)
    assert lines["thd"]["source"] == "extracted core" and lines["thd"]["status"] == "met"
    assert lines["generator_epsilon"]["source"] == "schematic"
    assert lines["model_thd"]["source"] == "model"
    assert lines["pm_boost_core"]["source"] == "extracted core" and lines["pm_boost_core"]["run"] == "pacsi_core at abc1234"


def test_a_row_missing_from_the_table_fails(tmp_path):
    write_run(tmp_path, ROWS[:1], [("thd", "tt", -64.0, "dBc", "schematic")])
    with pytest.raises(MeasurementError, match="no line for the row generator_epsilon"):
        datasheet.statuses(tmp_path, ROWS)


def test_garbled_values_fail(tmp_path):
    write_run(tmp_path, ROWS[:1], [("thd", "tt", "-6x", "dBc", "schematic")])
    with pytest.raises(MeasurementError, match="not a number"):
        datasheet.values(tmp_path)
    (tmp_path / "spec" / "values.csv").write_text("row,value\nthd,1\n")
    with pytest.raises(MeasurementError, match="header"):
        datasheet.values(tmp_path)
    with pytest.raises(MeasurementError, match="missing"):
        datasheet.values(tmp_path / "nothing")


# The run's commit

def repository(tmp_path, monkeypatch):
    monkeypatch.chdir(tmp_path)
    subprocess.run([*GIT, "init", "-q"], check=True)
    (tmp_path / "cell.spice").write_text(".subckt a\n.ends\n")
    subprocess.run([*GIT, "add", "cell.spice"], check=True)
    subprocess.run([*GIT, "commit", "-qm", "cell"], check=True)
    head = subprocess.run([*GIT, "rev-parse", "--short=7", "HEAD"], capture_output=True, text=True, check=True).stdout.strip()
    run = tmp_path / "run"
    run.mkdir()
    digest = hashlib.sha256((tmp_path / "cell.spice").read_bytes()).hexdigest()
    (run / "report.json").write_text(json.dumps({"inputs": {"cell.spice": digest}}))
    return run, head


def test_run_commit_is_the_last_commit_of_its_inputs(tmp_path, monkeypatch):
    run, head = repository(tmp_path, monkeypatch)
    assert datasheet.run_commit(run, "pacsi", GIT) == head


def test_a_later_commit_of_docs_leaves_the_run_commit(tmp_path, monkeypatch):
    run, head = repository(tmp_path, monkeypatch)
    (tmp_path / "notes.rst").write_text("Notes\n")
    subprocess.run([*GIT, "add", "notes.rst"], check=True)
    subprocess.run([*GIT, "commit", "-qm", "notes"], check=True)
    assert datasheet.run_commit(run, "pacsi", GIT) == head


def test_a_changed_input_makes_the_run_stale(tmp_path, monkeypatch):
    run, _ = repository(tmp_path, monkeypatch)
    (tmp_path / "cell.spice").write_text(".subckt b\n.ends\n")
    with pytest.raises(MeasurementError, match="stale, since cell.spice changed"):
        datasheet.run_commit(run, "pacsi", GIT)


def test_an_uncommitted_input_marks_the_commit_dirty(tmp_path, monkeypatch):
    run, head = repository(tmp_path, monkeypatch)
    (tmp_path / "cell.spice").write_text(".subckt b\n.ends\n")
    digest = hashlib.sha256((tmp_path / "cell.spice").read_bytes()).hexdigest()
    (run / "report.json").write_text(json.dumps({"inputs": {"cell.spice": digest}}))
    assert datasheet.run_commit(run, "pacsi", GIT) == f"{head}-dirty"


def test_a_report_without_inputs_fails(tmp_path, monkeypatch):
    run, _ = repository(tmp_path, monkeypatch)
    (run / "report.json").write_text(json.dumps({"verdict": "PASS"}))
    with pytest.raises(MeasurementError, match="lists no inputs"):
        datasheet.run_commit(run, "pacsi", GIT)
    with pytest.raises(MeasurementError, match="signoff run signoff/pacsi_core.toml"):
        datasheet.run_commit(tmp_path / "none", "pacsi_core", GIT)


# The whole document, from synthetic runs of both configurations

def spectrum(path, name, part=None):
    """A one-pole density, and where a part is named, that part at half of it."""
    frequency = np.logspace(5, 11, 61)
    density = 1e-8 / (1 + frequency / 1e8)
    columns = [density] if part is None else [density, density / 2]
    names = name if part is None else f"{name} {part}"
    path.write_text(f" frequency {names}\n" + "".join(" ".join(f"{x:.10e}" for x in (f, *values)) + "\n" for f, *values in zip(frequency, *columns)))


def whole_run(root, name, configuration):
    folder = root / name
    rows = configuration["rows"]
    corners = [corner["name"] for corner in configuration["corners"]]
    values = []
    for row in rows:
        if row["name"] == "model_thd":
            values.append((row["name"], "", "", row.get("unit", ""), "schematic"))
            continue
        for k, corner in enumerate(row.get("corners", corners)):
            value = -72.8 if row["name"] == "thd_156khz" else 10.0 + k
            values.append((row["name"], corner, value, row.get("unit", ""), "layout" if name == "pacsi_core" else "schematic"))
    write_run(folder, rows, values)
    if (folder / "spec" / "noise").is_dir():
        shutil.rmtree(folder / "spec" / "noise")
    tracked = "cells/pacsi.spice"
    (folder / "report.json").write_text(json.dumps({"verdict": "OPEN", "figures": {"pacsi_core.area_um2": 15327.6},
                                                    "inputs": {tracked: hashlib.sha256(open(tracked, "rb").read()).hexdigest()}}))
    if name != "pacsi":
        return
    spec = folder / "spec"
    for row in rows:
        if row["name"] in datasheet.ROW_INPUTS:
            bench = row["figure"].split(".")[0]
            for k, run_folder in enumerate(datasheet.row_folders({"folder": folder}, row, corners)):
                run_folder.mkdir(parents=True, exist_ok=True)
                (run_folder / "run.log").write_text(f"{datasheet.PIN_CURRENT[bench]} = {93.4 + k}\n")
    for corner in corners:
        header = f"* run at {corner}, 1.8 V, 27 C\n"
        inputs = 100e-6 + 50e-6 * np.sin(2 * np.pi * np.arange(40) / 32)
        for bench in ("function", "settling"):
            (spec / bench / corner).mkdir(parents=True, exist_ok=True)
            (spec / bench / corner / "run.sp").write_text(header)
        record(spec / "function" / corner / "function.dat", inputs, inputs + 0.5e-6)
        steps = np.array([50e-6] * 8 + [150e-6] * 6 + [50e-6] * 4)
        record(spec / "settling" / corner / "settling.dat", steps, steps + 0.1e-6)
        noise = spec / "noise" / f"{corner}_temp_125"
        noise.mkdir(parents=True, exist_ok=True)
        (noise / "cells.spice").write_text("* The cells of bench noise\n* pacsi_core, extracted by Magic\n")
        spectrum(noise / "noise_sample.dat", "onoise_spectrum")
        spectrum(noise / "noise_read.dat", "onoise_spectrum", f"onoise.{LOAD_DEVICE}")
        (noise / "run.log").write_text("input_ua = 93.8\ngf_transimpedance = 2.5e3\nload_resistance = 1.5e3\n")
    for k, corner in enumerate(corners):
        for bench in ("clkgen", "aperture"):
            (spec / bench / corner).mkdir(parents=True, exist_ok=True)
        (spec / "clkgen" / corner / "run.log").write_text(
            f"p1_fall_after_clk_fall_ns = {14.3 + k:.2f}\np2_rise_after_clk_fall_ns = {16.0 + k:.2f}\np2_fall_after_clk_rise_ns= {16.1 + k:.2f}\n")
        (spec / "aperture" / corner / "post.log").write_text(
            f"aperture_delay_ns = {6.9 + k:.2f}\naperture_change_ns = 0.79\nlag_100ua_ns = {5.8 + k:.2f}\nread_settling_ns = {26.0 + k:.2f}\n")


def synthetic_inputs(tmp_path, distortion, offset):
    """Whole sign-off runs of every configuration, the model's records and a budget, as make datasheet takes them."""
    configurations = {name: datasheet.configuration(f"signoff/{name}.toml") for name in datasheet.CONFIGURATIONS}
    for name, configuration in configurations.items():
        whole_run(tmp_path / "signoff", name, configuration)
    write_model(tmp_path / "model")
    budget_record = tmp_path / "budget.json"
    budget_record.write_text(json.dumps({"corner": "tt", "commit": "abc1234", "distortion_dbc": distortion, "offset_a": offset}))
    return configurations, budget_record


def test_the_datasheet_from_synthetic_runs(tmp_path):
    configurations, budget_record = synthetic_inputs(tmp_path, {"injection": -70.0, "lag": -58.3, "sum": -64.0, "whole": -63.9},
                                                     {"injection": -1.7e-6, "sum": -0.75e-6, "whole": -0.74e-6})
    out = tmp_path / "doc" / "datasheet.rst"
    out.parent.mkdir()
    datasheet.document(out, root=tmp_path / "signoff", budget_record=budget_record, model_folder=tmp_path / "model")
    text = out.read_text()
    assert text.startswith("pacsi datasheet\n")
    assert "generated by ``figures/datasheet.py``" in text and "at commit abc1234" in text
    for configuration in configurations.values():
        for row in configuration["rows"]:
            assert row.get("about", row["name"]) in text
    model_rows = [row for configuration in configurations.values() for row in configuration["rows"]
                  if row["figure"].split(".")[0] in ("model", "model_fit") and row["name"] != "model_thd"]
    assert "     - extracted core" in text and text.count("     - model\n") == len(model_rows) > 0
    assert "Settling bench at ss_hot" not in text
    for picture in datasheet.pictures_named(out).values():
        assert picture.is_file() and picture.stat().st_size > 1000
    assert "-63.9" in text and "-740" in text and "15,328 um²" in text
    assert "Lag at the sampling instant" in text and "-58.3" in text
    assert "One record of 64 held samples at 125 C also carries the noise row's 10 nA rms at tt" in text
    assert "each applied on phase 2" in text
    assert "THD at tt reads 10 dBc at 1.094 MHz and -72.8 dBc at 156.25 kHz" in text
    assert "with a full-range input, the function bench's sine, 93.4 uA mean into the pin" in text
    assert "an estimate from .noise, the noise bench's 100 uA source, 93.8 uA into the pin" in text
    assert "with 150 uA into the pin, the noise bench's source at 158 uA, 93.4 to 96.4 uA into the pin" in text
    assert "The function bench's sine samples 50.0 to 149.0 uA at tt." in text
    assert "power reads 10 mW at tt, which meets its limit, and the noise reads up to 13 nA, which meets its limit" in text


# The input of the power and noise rows

NOISE_TOP = {"name": "noise_top", "figure": "noise.sampled_na", "about": "Noise", "at": {"temp": 125, "input_level": 158e-6}}


@pytest.mark.parametrize("levels", [(151.2, 150.5), (150.5, 151.2)])
def test_pin_currents_are_the_least_and_greatest_of_the_row_runs(tmp_path, levels):
    for corner, level in zip(("tt", "ff_hot"), levels):
        folder = tmp_path / "spec" / "noise" / f"{corner}_input_level_0.000158_temp_125"
        folder.mkdir(parents=True)
        (folder / "run.log").write_text(f"input_ua = {level}\n")
    assert datasheet.pin_currents({"folder": tmp_path}, NOISE_TOP, ["tt", "ff_hot"]) == (150.5, 151.2)
    assert datasheet.input_words({"folder": tmp_path}, NOISE_TOP, ["tt", "ff_hot"]) == "Noise, the noise bench's source at 158 uA, 150.5 to 151.2 uA into the pin"


POWER_TOP = {"name": "power_top", "figure": "function.power_mw", "about": "Power", "at": {"input_mean": 157.5e-6, "input_amplitude": 0}}


def test_a_steady_input_gives_its_pin_current_without_a_mean(tmp_path):
    folder = tmp_path / "spec" / "function" / "tt_input_amplitude_0_input_mean_0.0001575"
    folder.mkdir(parents=True)
    (folder / "run.log").write_text("input_mean_ua = 150.3\n")
    assert datasheet.input_words({"folder": tmp_path}, POWER_TOP, ["tt"]) == "Power, the function bench's source held at 157.5 uA, 150.3 uA into the pin"


@pytest.mark.parametrize("log", [None, "input_ua = lots\n", "gf_transimpedance = 2.5e3\n"])
def test_a_missing_or_garbled_pin_current_fails(tmp_path, log):
    folder = tmp_path / "spec" / "noise" / "tt_input_level_0.000158_temp_125"
    folder.mkdir(parents=True)
    if log is not None:
        (folder / "run.log").write_text(log)
    with pytest.raises(MeasurementError):
        datasheet.pin_currents({"folder": tmp_path}, NOISE_TOP, ["tt"])


def test_top_of_range_names_each_verdict_and_needs_both_rows():
    rows = [{"name": "power_top", "greatest": 1.5701, "status": "missed"}, {"name": "noise_top", "greatest": 116.3, "status": "met"}]
    assert datasheet.top_of_range(rows).endswith("power reads 1.57 mW at tt, which misses its limit, and the noise reads up to 116.3 nA, which meets its limit.")
    with pytest.raises(MeasurementError):
        datasheet.top_of_range(rows[:1])


def test_the_datasheet_gives_the_read_window_and_the_aperture_delay_at_each_corner(tmp_path):
    _, budget_record = synthetic_inputs(tmp_path, {}, {})
    out = tmp_path / "datasheet.rst"
    datasheet.document(out, root=tmp_path / "signoff", budget_record=budget_record, model_folder=tmp_path / "model")
    text = out.read_text()
    timing = text[text.index("Timing\n------"):text.index("Characteristics\n")]
    assert "carries the keep-alive level" in timing and "within 200 nA" in timing
    # tt: p1 falls 14.3 ns and p2 rises 16 ns after clk falls, the read settles 26 ns later and p2 falls 16.1 ns after clk rises
    assert "   * - tt\n     - 14.3\n     - 16\n     - 26\n     - 42\n     - 14.3\n     - 16.1\n" in timing
    assert "   * - ss_cold\n     - 15.3\n     - 17\n     - 27\n     - 44\n     - 15.3\n     - 17.1\n" in timing
    aperture = text[text.index("Aperture delay\n------"):text.index("Error budget\n")]
    assert "   * - tt\n     - 6.9\n     - 5.8\n     - 0.79\n" in aperture
    assert "   * - ff_hot\n     - 9.9\n     - 8.8\n     - 0.79\n" in aperture


@pytest.mark.parametrize("missing", ["budget", "model", "run", "aperture"])
def test_the_datasheet_fails_on_a_missing_input(tmp_path, missing):
    configurations = {name: datasheet.configuration(f"signoff/{name}.toml") for name in datasheet.CONFIGURATIONS}
    for name, configuration in configurations.items():
        if not (missing == "run" and name == "pacsi_core"):
            whole_run(tmp_path / "signoff", name, configuration)
    if missing != "model":
        write_model(tmp_path / "model")
    if missing == "aperture":
        (tmp_path / "signoff" / "pacsi" / "spec" / "aperture" / "ss_hot" / "post.log").unlink()
    budget_record = tmp_path / "budget.json"
    if missing != "budget":
        budget_record.write_text(json.dumps({"corner": "tt", "commit": "abc1234", "distortion_dbc": {}, "offset_a": {}}))
    says = {"budget": "make budget", "model": "make model", "run": "signoff run signoff/pacsi_core.toml", "aperture": "ss_hot/post.log is missing"}[missing]
    with pytest.raises(MeasurementError, match=says):
        datasheet.document(tmp_path / "datasheet.rst", root=tmp_path / "signoff", budget_record=budget_record, model_folder=tmp_path / "model")


def test_the_core_gds_is_matched_by_its_generator(tmp_path, monkeypatch):
    run, head = repository(tmp_path, monkeypatch)
    (tmp_path / "layout").mkdir()
    (tmp_path / "layout" / "draw.py").write_text("# draws the core\n")
    subprocess.run([*GIT, "add", "layout"], check=True)
    subprocess.run([*GIT, "commit", "-qm", "layout"], check=True)
    head = subprocess.run([*GIT, "rev-parse", "--short=7", "HEAD"], capture_output=True, text=True, check=True).stdout.strip()
    (tmp_path / "build" / "gds").mkdir(parents=True)
    (tmp_path / "build" / "gds" / "pacsi_core.gds").write_bytes(b"rebuilt at another time")
    report = json.loads((run / "report.json").read_text())
    report["inputs"]["build/gds/pacsi_core.gds"] = "0" * 64
    (run / "report.json").write_text(json.dumps(report))
    assert datasheet.run_commit(run, "pacsi", GIT) == head
    (tmp_path / "layout" / "draw.py").write_text("# draws another core\n")
    with pytest.raises(MeasurementError, match="stale, since layout changed"):
        datasheet.run_commit(run, "pacsi", GIT)


def test_a_record_names_its_last_commit(tmp_path, monkeypatch):
    _, head = repository(tmp_path, monkeypatch)
    assert datasheet.file_commit("cell.spice", GIT) == f"at commit {head}"
    (tmp_path / "cell.spice").write_text("changed\n")
    assert datasheet.file_commit("cell.spice", GIT) == "not committed"
    assert datasheet.file_commit("other.csv", GIT) == "not committed"
