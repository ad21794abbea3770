import json
import re
from pathlib import Path

import numpy as np
import pytest

from figures import MeasurementError, budget
from figures.thd import noise_ratio, thd_dbc
from figures.waves import read
from synthetic import DELAY, EDGE, PERIOD, VDD, record

ROOT = Path(__file__).resolve().parent.parent
LEVELS = np.linspace(50e-6, 150e-6, 11)
n = np.arange(64)


def tone(harmonic, amplitude, phase=0.3):
    return amplitude * np.sin(2 * np.pi * harmonic * 7 * n / 64 + phase * harmonic)


# Run logs

def conductance_log(errors_na, output_na, p2_sample=0.0, levels=LEVELS):
    lines = []
    for level, error, output in zip(levels, errors_na, output_na):
        lines.append(f"sample {level * 1e6:g} {level * 1e6 - 6:g} 0.63 0.63 0.63 1.8 {p2_sample:g}")
        lines.append(f"read {level * 1e6:g} 0.64 0.648 {output:g} 0 1.8")
        lines.append(f"forced {level * 1e6:g} 0.63 0.64 0.0007 0.0007 {error:g}")
    return "\n".join(lines) + "\n"


def test_conductance_records_by_level():
    errors, outputs = np.linspace(0.2, -0.7, 11), np.linspace(-30, -230, 11)
    inputs, conductance, output = budget.conductance_records(conductance_log(errors, outputs), VDD)
    assert inputs[0] == pytest.approx(44e-6)
    assert conductance[-1] == pytest.approx(-0.7e-9)
    assert output[0] == pytest.approx(-30e-9)


@pytest.mark.parametrize(
    "text, says",
    [
        (conductance_log(np.zeros(11), np.zeros(11), p2_sample=1.8), "p2 while sampling"),
        (conductance_log(np.zeros(10), np.zeros(10), levels=LEVELS[:10]), "10 levels"),
        (conductance_log(np.zeros(11), np.zeros(11), levels=LEVELS[::-1]), "rising"),
        (conductance_log(np.zeros(11), np.zeros(11)).replace("forced 150 ", "forced 150 x "), "numbers"),
        (conductance_log(np.zeros(11), np.zeros(11)).replace("forced 150 0.63", "forced 150 abc"), "non-number"),
        (conductance_log(np.zeros(11), np.zeros(11)).replace("forced", "other"), "no 'forced' line"),
        ("", "no 'sample' line"),
    ],
)
def test_garbled_conductance_logs_fail(text, says):
    with pytest.raises(MeasurementError, match=says):
        budget.conductance_records(text, VDD)


def injection_log(errors_na, p2b=0.0):
    return "".join(f"injection {level * 1e6:g} {level * 1e6 - 6:g} -5.9 18.6 {error:g} 300 0 0.0007 {p2b:g}\n"
                   for level, error in zip(LEVELS, errors_na))


def test_injection_records_and_their_guards():
    errors = np.linspace(-1700, -1800, 11)
    inputs, coarse, fine, injection, coupling = budget.injection_records(injection_log(errors), VDD)
    assert inputs[0] == pytest.approx(44e-6)
    assert coarse[0] == pytest.approx(-5.9e-3) and fine[-1] == pytest.approx(18.6e-3)
    assert injection == pytest.approx(errors * 1e-9)
    assert coupling == pytest.approx(np.full(11, 300e-9))
    with pytest.raises(MeasurementError, match="forced p2b"):
        budget.injection_records(injection_log(errors, p2b=1.8), VDD)
    with pytest.raises(MeasurementError, match="not 9"):
        budget.injection_records(injection_log(errors).replace(" 300 ", " "), VDD)


# Gate steps on a staircase

def staircase(path, coarse_steps, fine_steps, coarse_drift=None, bump=0.0):
    """A staircase record as the injection run writes it, with p1c and the two gates.

    Sample k's coarse gate steps by coarse_steps[k] as p1c falls and its fine gate by
    fine_steps[k] as p1 falls, and the coarse gate drifts by coarse_drift[k] before the read. The
    input is bump higher while both switches are closed than at the sampling instant. Both gates start each period from a level that follows the input.
    """
    inputs = np.concatenate([[85e-6, 50e-6, 50e-6, 50e-6, 50e-6], np.repeat(LEVELS, 3)])
    record(path, inputs, inputs + 20e-9)
    wave = read(path)
    count = len(inputs)
    drift = np.zeros(count) if coarse_drift is None else coarse_drift
    starts = np.arange(count + 1) * PERIOD
    p1c, gc, gf, extra, breaks = [(0.0, 0.0)], [(0.0, 0.6)], [(0.0, 0.6)], [(0.0, 0.0)], []
    for k in range(count):
        start, level = starts[k], 0.6 + inputs[k] * 500
        rise, fall, sample = start + DELAY + 1e-9, start + PERIOD / 2, start + PERIOD / 2 + DELAY
        p1c += [(rise, 0.0), (rise + EDGE, VDD), (fall, VDD), (fall + EDGE, 0.0)]
        gc += [(rise, gc[-1][1]), (rise + EDGE, level), (fall, level), (fall + EDGE, level + coarse_steps[k]),
               (sample + 5e-9, level + coarse_steps[k]), (sample + 6e-9, level + coarse_steps[k] + drift[k])]
        gf += [(rise, gf[-1][1]), (rise + EDGE, level), (sample, level), (sample + 0.2e-9, level + fine_steps[k])]
        extra += [(rise, 0.0), (rise + EDGE, bump), (fall + 1e-9, bump), (fall + 1.5e-9, 0.0)]
        breaks += [rise, rise + EDGE, fall, fall + EDGE, sample, sample + 0.2e-9, sample + 5e-9, sample + 6e-9, fall + 1e-9, fall + 1.5e-9]
    times = np.unique(np.round(np.concatenate([wave["time"], breaks]), 13))
    times = times[times <= wave["time"][-1]]
    columns = {name: np.interp(times, wave["time"], wave[name]) for name in ("v(clk)", "v(xdut.p1)", "i(vin)", "i(vdiode)")}
    for name, points in (("v(xdut.p1c)", p1c), ("v(xdut.xcore.gc)", gc), ("v(xdut.xcore.gf)", gf)):
        t, v = np.array(points).T
        columns[name] = np.interp(times, t, v)
    t, v = np.array(extra).T
    columns["i(vin)"] = columns["i(vin)"] + np.interp(times, t, v)
    with open(path, "w") as out:
        out.write(" time " + " ".join(columns) + "\n")
        for row in zip(times, *columns.values()):
            out.write(" ".join(f"{value:.12e}" for value in row) + "\n")
    return inputs


@pytest.mark.parametrize("reverse", [False, True])
def test_gate_steps_of_each_level(tmp_path, reverse):
    # Unequal steps along the staircase, growing or shrinking, with the first two samples of each level off
    shape = np.linspace(1, 2, 11)[::-1] if reverse else np.linspace(1, 2, 11)
    coarse = np.concatenate([np.full(5, 9e-3), np.repeat(shape * 2e-3, 3)])
    fine = np.concatenate([np.full(5, 9e-3), np.repeat(-shape * 6e-3, 3)])
    coarse[5::3] = fine[5::3] = 9e-3
    drift = np.concatenate([np.zeros(5), np.repeat(shape * 0.1e-3, 3)])
    staircase(tmp_path / "budget_injection.dat", coarse, fine, drift, bump=0.25e-6)
    inputs, error, (coarse_step, fine_step), reading, shift = budget.gate_steps(read(tmp_path / "budget_injection.dat"), VDD)
    assert inputs == pytest.approx(LEVELS, abs=1e-9)
    assert error == pytest.approx(np.full(11, 20e-9), abs=1e-11)
    assert coarse_step == pytest.approx(shape * 2e-3, abs=1e-6)
    assert fine_step == pytest.approx(-shape * 6e-3, abs=1e-6)
    assert reading[0] == pytest.approx(shape * 0.1e-3, abs=1e-8)
    assert reading[1] == pytest.approx(np.full(11, 0.0), abs=1e-9)
    assert shift == pytest.approx(np.full(11, 0.25e-6), abs=1e-12)

    budget.same_steps((shape * 2e-3, -shape * 6e-3), (coarse_step, fine_step))
    with pytest.raises(MeasurementError, match="steps of gf"):
        budget.same_steps((shape * 2e-3, shape * 6e-3), (coarse_step, fine_step))


def test_gate_steps_need_p1c(tmp_path):
    inputs = np.concatenate([[85e-6, 50e-6, 50e-6, 50e-6, 50e-6], np.repeat(LEVELS, 3)])
    record(tmp_path / "budget_injection.dat", inputs, inputs)
    with pytest.raises(MeasurementError, match="p1c"):
        budget.gate_steps(read(tmp_path / "budget_injection.dat"), VDD)


# Static curves

def test_curve_follows_a_cubic_and_stays_in_its_levels():
    inputs = LEVELS - 6e-6
    errors = 1e-9 + 2e-3 * (inputs - 94e-6) ** 2 * 1e3 - 1e4 * (inputs - 94e-6) ** 3
    curve = budget.Curve(inputs, errors, "test")
    assert curve(np.array([70e-6, 120e-6])) == pytest.approx(
        1e-9 + 2 * (np.array([-24e-6, 26e-6])) ** 2 - 1e4 * np.array([-24e-6, 26e-6]) ** 3, rel=1e-6)
    with pytest.raises(MeasurementError, match="outside its levels"):
        curve(np.array([30e-6]))
    with pytest.raises(MeasurementError, match="levels of input"):
        budget.Curve(inputs[:6], errors[:6], "test")
    with pytest.raises(MeasurementError, match="do not rise"):
        budget.Curve(inputs[::-1], errors, "test")


# Lag and settling

SINE = 100e-6 + 25e-6 * np.sin(2 * np.pi * 7 * (np.arange(73) - 8) / 64 + 0.4)


def static(inputs):
    return -760e-9 + 2e-4 * (inputs - 100e-6) + 3e5 * (inputs - 100e-6) ** 2


def padded(samples):
    """64 samples after the 8 settling periods, and one more after them."""
    return np.concatenate([np.zeros(8), samples, [0.0]])


def slope_and_step_runs(folder, lag, settling, stretch=2, slip=0, staircase_miss=0.0):
    """The THD bench's record and both staircases' with known lag and settling on the 64 samples.

    The staircase's inputs are the sine's, shifted by slip samples and missing them by staircase_miss.
    """
    levels = np.roll(SINE, slip) + staircase_miss
    record(folder / "thd.dat", SINE, SINE + static(SINE) + padded(lag) + padded(settling))
    record(folder / "budget_staircase.dat", levels, levels + static(levels) + padded(settling))
    record(folder / "budget_stretched.dat", levels, levels + static(levels), lengths=[stretch * PERIOD] * len(levels))
    return {bench: folder for bench in budget.SLOPE_AND_STEP}


@pytest.mark.parametrize("lag_size, settling_size", [(25e-9, 8e-9), (8e-9, 25e-9)])
def test_lag_and_settling_from_the_sine_and_both_staircases(tmp_path, lag_size, settling_size):
    # Unequal shares in both orders, with harmonics of different orders and signs
    lag, settling = tone(2, lag_size) - tone(3, 0.3 * lag_size), -tone(3, settling_size) + 5e-9
    (sine, staircase, stretched), found_lag, found_settling, stretch = budget.slope_and_step(slope_and_step_runs(tmp_path, lag, settling), VDD)
    assert sine[0] == pytest.approx(SINE[8:72], abs=1e-12) and staircase[0] == pytest.approx(SINE[8:72], abs=1e-12)
    assert found_lag == pytest.approx(lag, abs=1e-13)
    assert found_settling == pytest.approx(settling, abs=1e-13)
    assert stretch == pytest.approx(2.0, rel=1e-6)

    # Each share's harmonics with their signs, and its figure against the fundamental
    fundamental, _ = budget.phasors(sine[1])
    for found, known in ((found_lag, lag), (found_settling, settling)):
        assert budget.phasors(found)[1] == pytest.approx(budget.phasors(known)[1], abs=1e-12)
        assert budget.dbc(budget.phasors(found)[1], fundamental) == pytest.approx(budget.dbc(budget.phasors(known)[1], budget.phasors(SINE[8:72])[0]), abs=0.01)
    assert budget.dbc(budget.phasors(tone(2, 25e-9))[1], fundamental) == pytest.approx(-60, abs=0.05)


def test_lag_and_settling_keep_a_staircase_that_misses_the_sine_by_its_input_node():
    lag, settling = tone(2, 20e-9), tone(3, 10e-9)
    inputs = SINE[8:72]
    near = inputs + 0.4e-6 * np.cos(2 * np.pi * 7 * np.arange(64) / 64)
    found_lag, found_settling = budget.lag_and_settling(
        (inputs, inputs + static(inputs) + lag + settling), (near, near + static(inputs) + settling), (near, near + static(inputs)))
    assert found_lag == pytest.approx(lag, abs=1e-15) and found_settling == pytest.approx(settling, abs=1e-15)


@pytest.mark.parametrize(
    "change, says",
    [
        ({"slip": 1}, "staircase's inputs miss the THD bench's"),
        ({"staircase_miss": 1.1e-6}, "staircase's inputs miss the THD bench's"),
        ({"stretch": 1}, "sampling period is 1 times"),
    ],
)
def test_a_staircase_that_does_not_line_up_fails(tmp_path, change, says):
    folders = slope_and_step_runs(tmp_path, tone(2, 20e-9), tone(3, 10e-9), **change)
    with pytest.raises(MeasurementError, match=says):
        budget.slope_and_step(folders, VDD)


def test_a_stretched_staircase_off_the_staircase_fails():
    inputs = SINE[8:72]
    with pytest.raises(MeasurementError, match="stretched staircase's inputs miss the staircase's"):
        budget.lag_and_settling((inputs, inputs), (inputs, inputs), (inputs + 0.2e-6, inputs))
    with pytest.raises(MeasurementError, match="stretched staircase record holds 63"):
        budget.lag_and_settling((inputs, inputs), (inputs, inputs), (inputs[:63], inputs[:63]))


@pytest.mark.parametrize("missing", budget.SLOPE_AND_STEP)
def test_a_missing_record_fails(tmp_path, missing):
    folders = slope_and_step_runs(tmp_path, tone(2, 20e-9), tone(3, 10e-9))
    (tmp_path / f"{missing}.dat").unlink()
    with pytest.raises(MeasurementError, match=f"{missing}.dat is missing"):
        budget.slope_and_step(folders, VDD)


def test_a_short_staircase_fails(tmp_path):
    folders = slope_and_step_runs(tmp_path, tone(2, 20e-9), tone(3, 10e-9))
    record(tmp_path / "budget_staircase.dat", SINE[:70], SINE[:70])
    with pytest.raises(MeasurementError, match="holds 62 held samples after 8 periods, not 64"):
        budget.slope_and_step(folders, VDD)


def staircase_source(deck):
    """The staircase's source and its parameters from a budget deck, and its stretch."""
    lines = [line for line in (ROOT / "benches" / deck).read_text().splitlines() if re.match(r"(\.param (nominal|stretch|period|lead)=|\.func |bsense )", line)]
    stretch = float(re.search(r"(?m)^\.param stretch=(\S+)$", "\n".join(lines))[1])
    return "\n".join(lines), stretch


@pytest.mark.parametrize("deck", ["budget_staircase.sp", "budget_stretched.sp"])
def test_staircase_decks_hold_the_thd_sine_where_that_bench_reads_it(ngspice, tmp_path, deck):
    thd = (ROOT / "benches" / "thd.sp").read_text()
    offset, amplitude = [float(value) for value in re.search(r"(?m)^isense 0 sense sin\((\S+)u (\S+)u \{ftone\}\)$", thd).groups()]
    frequency = float(re.search(r"(?m)^\.param ftone=(\S+)$", thd)[1])
    source, stretch = staircase_source(deck)
    lead = 13.5e-9  # where the THD bench reads its input at tt
    period = stretch * 100e-9
    # In period k: the level before the step, 10.5 ns before the next clk rise, and after it, 8.5 ns before
    k = np.arange(1, 6)
    before, after = (k + 1) * period - 10.5e-9, (k + 1) * period - 8.5e-9
    measures = "\n".join(f"meas tran at_{name}_{n} find v(sense) at={time:.9g}" for name, times in (("before", before), ("after", after)) for n, time in zip(k, times))
    log = ngspice(f"* staircase\n{source}\nrload sense 0 1\n.control\ntran 0.1n {7 * period:.6g} 0 0.2n\n{measures}\n.endc\n.end\n")
    found = {name: float(value) for name, value in re.findall(r"(?m)^(at_\w+)\s+=\s+(\S+)", log)}
    sine = (offset + amplitude * np.sin(2 * np.pi * frequency * ((np.arange(8) + 0.5) * 100e-9 + lead))) * 1e-6
    assert [found[f"at_before_{n}"] for n in k] == pytest.approx(sine[k], abs=1e-10)
    assert [found[f"at_after_{n}"] for n in k] == pytest.approx(sine[k + 1], abs=1e-10)


def test_both_staircase_decks_differ_only_in_their_stretch():
    (nominal, one), (stretched, two) = staircase_source("budget_staircase.sp"), staircase_source("budget_stretched.sp")
    assert (one, two) == (1.0, 2.0)
    assert nominal.replace(".param stretch=1", "") == stretched.replace(".param stretch=2", "")


def test_input_miss_through_a_cubic_static_curve():
    # 1 uA more on every input through b (I - m)^3 adds 3 b (I - m)^2 uA, whose second harmonic is 1.5 b A^2 uA
    levels = np.linspace(70e-6, 130e-6, 11)
    curve = budget.Curve(levels, 1e7 * (levels - 100e-6) ** 3, "cubic")
    zero = budget.Curve(levels, np.zeros(11), "zero")
    curves = {"injection": curve, "conductance": zero, "coupling": zero, "read": zero}
    inputs = SINE[8:72]
    fundamental, _ = budget.phasors(inputs)
    worst, harmonics = budget.input_miss(curves, inputs + 1e-6, inputs, fundamental)
    assert worst == pytest.approx(1e-6)
    assert harmonics == pytest.approx(1.5 * 1e7 * (25e-6) ** 2 * 1e-6, rel=0.01)
    assert budget.input_miss(curves, inputs, inputs, fundamental) == (0.0, 0.0)


# Distortion

def test_shares_add_harmonic_by_harmonic():
    held = 100e-6 + tone(1, 25e-6)
    fundamental, _ = budget.phasors(held)
    _, first = budget.phasors(tone(2, 25e-9))
    _, opposite = budget.phasors(-tone(2, 25e-9))
    _, other = budget.phasors(tone(3, 25e-9))
    assert budget.dbc(first, fundamental) == pytest.approx(-60, abs=0.01)
    assert budget.dbc(first, fundamental) == pytest.approx(thd_dbc(held + tone(2, 25e-9)), abs=0.01)
    assert budget.dbc(first + first, fundamental) == pytest.approx(-60 + 20 * np.log10(2), abs=0.01)
    assert budget.dbc(first + other, fundamental) == pytest.approx(-60 + 10 * np.log10(2), abs=0.01)
    assert budget.dbc(first + opposite, fundamental) == -np.inf


def test_noise_in_the_harmonic_bins():
    # 100 nA rms against 25 uA puts sigma^2 / (2 A^2) into the eight bins of 64 samples
    assert noise_ratio(100e-9, 25e-6) == pytest.approx(8e-6)
    generator = np.random.default_rng(7)
    fundamental, _ = budget.phasors(tone(1, 25e-6))
    ratios = [10 ** (budget.dbc(budget.phasors(tone(1, 25e-6) + generator.normal(0, 100e-9, 64))[1], fundamental) / 10) for _ in range(400)]
    assert np.mean(ratios) == pytest.approx(8e-6, rel=0.1)
    with pytest.raises(MeasurementError, match="no ratio"):
        noise_ratio(100e-9, 0.0)


def test_phasors_reject_a_short_or_broken_record():
    with pytest.raises(MeasurementError, match="63 finite"):
        budget.phasors(tone(1, 1.0)[:63])
    with pytest.raises(MeasurementError, match="finite"):
        budget.phasors(np.where(n == 5, np.nan, tone(1, 1.0)))


# Run folders and the document

def test_run_folder_conditions_and_commit(tmp_path):
    with pytest.raises(MeasurementError, match="0 runs of thd"):
        budget.run_folder(tmp_path, "thd")
    folder = tmp_path / "thd" / "spec" / "thd" / "tt"
    folder.mkdir(parents=True)
    assert budget.run_folder(tmp_path, "thd") == folder
    (tmp_path / "thd" / "spec" / "thd" / "tt_ftone_156250.0").mkdir()
    assert budget.run_folder(tmp_path, "thd") == folder
    noise = tmp_path / "noise" / "spec" / "noise"
    for name in ("tt_input_level_0.000158_temp_125", "tt_temp_125"):
        (noise / name).mkdir(parents=True)
    assert budget.run_folder(tmp_path, "noise") == noise / "tt_temp_125"
    function = tmp_path / "function" / "spec" / "function"
    for name in ("tt", "tt_input_amplitude_0_input_mean_0.0001575"):
        (function / name).mkdir(parents=True)
    assert budget.run_folder(tmp_path, "function") == function / "tt"
    (folder / "run.sp").write_text("* run at tt, 1.8 V, 27 C\n.param vdd=1.8\n")
    assert budget.conditions(folder) == ("tt", 1.8, 27.0)
    (folder / "run.sp").write_text("* a deck\n")
    with pytest.raises(MeasurementError, match="does not say"):
        budget.conditions(folder)
    (tmp_path / "thd" / "spec" / "thd" / "ss_cold").mkdir()
    with pytest.raises(MeasurementError, match="2 runs"):
        budget.run_folder(tmp_path, "thd")
    with pytest.raises(MeasurementError, match="commit is unknown"):
        budget.run_commit(tmp_path, "thd")
    (tmp_path / "thd.commit").write_text("ceb9fe6-dirty\n")
    assert budget.run_commit(tmp_path, "thd") == "ceb9fe6-dirty"
    (tmp_path / "thd.commit").write_text("fatal: not a git repository\n")
    with pytest.raises(MeasurementError, match="not a commit"):
        budget.run_commit(tmp_path, "thd")


def result():
    shares = {"coupling": -85.0, "injection": -70.0, "conductance": -120.0, "lag": -57.3, "settling": -75.0, "noise": -55.0, "read": -80.0, "input": -90.0,
              "sum": -68.0, "power_sum": -68.5, "with_noise": -54.8, "whole": -67.9, "remainder": -80.0}
    return {
        "corner": "tt", "vdd": 1.8, "temperatures": {bench: 27.0 for bench in budget.RUNS}, "commit": "abc1234",
        "amplitude_a": 24.8e-6, "offset_input_a": 93.4e-6, "noise_rms_a": 60e-9, "stretch": 2.0,
        "staircase_inputs": {"worst_a": 0.137e-6, "harmonics_a": 0.0421e-9},
        "distortion_dbc": shares, "harmonics_a": {name: 24.8e-6 * 10 ** (value / 20) for name, value in shares.items()},
        "offset_a": {"coupling": 10e-9, "injection": 500e-9, "conductance": -0.2e-9, "lag": 1.5e-9, "settling": 3e-9, "noise": 0.0, "read": -117e-9, "sum": 385.8e-9, "whole": 390e-9, "remainder": 4e-9},
        "function_a": {"mean": 380e-9, "predicted_mean": 370e-9, "worst": 950e-9, "predicted_worst": 600e-9},
        "levels": {key: [1e-6 * k for k in range(11)] for key in ("input_a", "injection_a", "coupling_a", "static_error_a", "conductance_a", "output_error_a", "coarse_step_v", "fine_step_v")},
    }


def test_document_names_its_generator_runs_and_figures():
    text = budget.document(result())
    assert "generated by ``figures/budget.py``" in text and "commit abc1234" in text
    for bench in budget.RUNS:
        assert f"``{bench}``" in text
    assert "-67.9" in text and "385.8" in text and "-54.8" in text
    assert "Lag, the THD bench against the staircase" in text and "-57.3" in text and "stretched 2 times" in text
    assert "0.137 uA at most" in text and "0.0421 nA of harmonics" in text
    json.dumps(result())


def budget_runs(root, commits, corners=None):
    for k, bench in enumerate(budget.RUNS):
        folder = root / bench / "spec" / bench / "tt"
        folder.mkdir(parents=True)
        corner = corners[k] if corners else "tt"
        (folder / "run.sp").write_text(f"* run at {corner}, 1.8 V, 27 C\n")
        (root / f"{bench}.commit").write_text(commits[k] + "\n")


def test_the_budget_needs_every_run_from_one_commit_and_corner(tmp_path):
    with pytest.raises(MeasurementError, match="0 runs of budget_injection"):
        budget.budget(tmp_path)
    runs = len(budget.RUNS)
    budget_runs(tmp_path / "mixed", ["abc1234"] * (runs - 1) + ["def5678"])
    with pytest.raises(MeasurementError, match="different commits: abc1234, def5678"):
        budget.budget(tmp_path / "mixed")
    budget_runs(tmp_path / "corners", ["abc1234"] * runs, ["tt"] * (runs - 1) + ["ss_cold"])
    with pytest.raises(MeasurementError, match="not all at one corner"):
        budget.budget(tmp_path / "corners")
