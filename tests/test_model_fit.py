import numpy as np
import pytest
from scipy import signal

from figures import MeasurementError
from figures.waves import Wave
from model import fit
from synthetic import VDD, record

LEVELS = np.array(fit.LEVELS_UA, float)


def test_polynomials_are_recovered_in_size_and_sign():
    known = [0.6, -0.25, 0.08, -0.03]
    values = fit.polynomial(known, LEVELS)
    assert fit.fit_polynomial(LEVELS, values, 4, "test") == pytest.approx(known, abs=1e-9)
    assert fit.polynomial([0, 1], [50, 100, 150]) == pytest.approx([-1, 0, 1])


@pytest.mark.parametrize(
    "levels, values, says",
    [
        (LEVELS[:4], np.zeros(4), "needs 5 levels"),
        (LEVELS, np.where(LEVELS == 100, np.nan, 0.0), "not finite"),
        (np.linspace(90, 110, 9), np.zeros(9), "under half"),
    ],
)
def test_a_polynomial_from_a_bad_record_fails(levels, values, says):
    with pytest.raises(MeasurementError, match=says):
        fit.fit_polynomial(levels, values, 3, "test")


def first_order(tau, t, step_at=fit.FINE_STEP_AT, rise=fit.FINE_STEP_RISE):
    """Response of 1/(1 + s tau) to a ramp step of the given rise."""

    def ramp_response(s):
        s = np.maximum(s, 0)
        return s - tau * (1 - np.exp(-s / tau))

    return (ramp_response(t - step_at) - ramp_response(t - step_at - rise)) / rise


def test_step_constant_of_one_and_two_poles():
    t = np.arange(0, 150e-9, 10e-12)
    one = 0.65 + 4e-3 * first_order(3e-9, t)
    assert fit.step_constant(t, one, fit.FINE_STEP_AT, fit.FINE_STEP_RISE) == pytest.approx(3e-9, rel=0.01)
    # Two poles in series lag by the sum of their time constants
    ramp = np.clip((t - fit.FINE_STEP_AT) / fit.FINE_STEP_RISE, 0, 1)
    _, two, _ = signal.lsim(([1], [2e-9 * 1e-9, 3e-9, 1]), ramp, t)
    assert fit.step_constant(t, 0.65 - 4e-3 * two, fit.FINE_STEP_AT, fit.FINE_STEP_RISE) == pytest.approx(3e-9, rel=0.01)


def test_step_constant_of_an_unsettled_or_flat_record_fails():
    t = np.arange(0, 150e-9, 10e-12)
    with pytest.raises(MeasurementError, match="not settled"):
        fit.step_constant(t, 0.65 + 4e-3 * first_order(40e-9, t), fit.FINE_STEP_AT, fit.FINE_STEP_RISE)
    with pytest.raises(MeasurementError, match="moves by"):
        fit.step_constant(t, np.full(len(t), 0.65), fit.FINE_STEP_AT, fit.FINE_STEP_RISE)
    with pytest.raises(MeasurementError, match="40 ns after"):
        short = t < 100e-9
        fit.step_constant(t[short], first_order(3e-9, t)[short], fit.FINE_STEP_AT, fit.FINE_STEP_RISE)


def test_power_law_of_the_fine_time_constant():
    memory = np.array([150, 200, 250])
    tau, exponent = fit.fit_power(memory, 3.0 * (memory / 200) ** -0.4, 200)
    assert (tau, exponent) == pytest.approx((3.0, 0.4), abs=1e-9)
    tau, exponent = fit.fit_power(memory, 3.0 * (memory / 200) ** 0.4, 200)
    assert exponent == pytest.approx(-0.4)
    with pytest.raises(MeasurementError, match="positive"):
        fit.fit_power(memory, [3.0, -1.0, 2.0], 200)


def operating_log(levels, skip=None, garble=None):
    lines = []
    for level in levels:
        lines.append(f"level {level}")
        if level == skip:
            continue
        value = "nan-ish" if level == garble else f"{level * 0.94e-6:.10e}"
        lines += [f"i(vin) = {value}", f"i(vdiode) = {level * 0.95e-6:.10e}", "v(xdut.xcore.gc) = 6.5e-01"]
    return "\n".join(lines) + "\n"


def test_operating_points_by_level():
    found = fit.operating_points(operating_log(fit.LEVELS_UA), ["xdut.xcore.gc"])
    assert found[62.5]["i(vin)"] == pytest.approx(62.5 * 0.94e-6)
    assert found[150]["xdut.xcore.gc"] == pytest.approx(0.65)
    inputs, error = fit.static_error(found, found)
    assert error == pytest.approx(LEVELS * 0.01)


def test_operating_points_missing_or_garbled_fail():
    with pytest.raises(MeasurementError, match="at 75 uA"):
        fit.operating_points(operating_log(fit.LEVELS_UA, skip=75), ["xdut.xcore.gc"])
    with pytest.raises(MeasurementError, match="nan-ish"):
        fit.operating_points(operating_log(fit.LEVELS_UA, garble=100), ["xdut.xcore.gc"])
    with pytest.raises(MeasurementError, match="at 150 uA"):
        fit.operating_points(operating_log(fit.LEVELS_UA[:-1]), ["xdut.xcore.gc"])


def test_staircase_takes_the_last_sample_of_each_level(tmp_path):
    # Eight start-up samples, then three a level; the first of each level is 4 uA off
    inputs = np.concatenate([np.full(fit.FIRST_PERIODS, LEVELS[0]), np.repeat(LEVELS, fit.LEVEL_PERIODS)[fit.LEVEL_PERIODS:]])
    injection = 0.3 + 0.2 * fit.scaled(inputs) ** 2
    first = np.zeros(len(inputs))
    first[fit.FIRST_PERIODS :: fit.LEVEL_PERIODS] = 4
    record(tmp_path / "staircase.dat", inputs * 1e-6, (inputs + injection + first) * 1e-6)
    steps = fit.staircase(tmp_path / "staircase.dat", VDD)
    assert steps["inputs_ua"] == pytest.approx(LEVELS)
    assert steps["held_ua"] - steps["inputs_ua"] == pytest.approx(0.3 + 0.2 * fit.scaled(LEVELS) ** 2, abs=1e-6)


def test_a_staircase_with_a_level_missing_fails(tmp_path):
    inputs = np.concatenate([np.full(fit.FIRST_PERIODS, LEVELS[0]), np.repeat(LEVELS[:-1], fit.LEVEL_PERIODS)[fit.LEVEL_PERIODS:]])
    record(tmp_path / "staircase.dat", inputs * 1e-6, inputs * 1e-6)
    with pytest.raises(MeasurementError, match="8 levels"):
        fit.staircase(tmp_path / "staircase.dat", VDD)


def clocked_wave(read_tau, held_ua, keep_ua=100.0, period=100e-9, delay=3e-9, count=12):
    """clk, p1 and p2 of count periods, and an output that leaves keep_ua when p2 rises and approaches
    each period's held value with read_tau."""
    t = np.arange(0, count * period, 0.05e-9)
    within = np.mod(t, period)
    clk = np.where(within < period / 2, VDD, 0.0)
    p1 = np.where((within >= delay + 2e-9) & (within < period / 2 + delay), VDD, 0.0)
    p2 = np.where((within >= period / 2 + delay + 1e-9) | (within < delay + 1e-9), VDD, 0.0)
    out = np.full(len(t), keep_ua)
    held = list(held_ua) + [keep_ua] * (count - len(held_ua))
    for n in range(count):
        rise = n * period + period / 2 + delay + 1e-9
        end = rise + period / 2
        span = (t >= rise) & (t < end)
        out[span] = held[n] + (keep_ua - held[n]) * np.exp(-(t[span] - rise) / read_tau)
    columns = {"time": t, "v(clk)": clk, "v(xdut.p1)": p1, "v(xdut.p2)": p2, "i(vdiode)": out * 1e-6}
    return Wave(columns, "synthetic")


def test_read_constant_and_phase_times():
    wave = clocked_wave(4e-9, [100.0] * 8 + [50.0, 150.0, 100.0])
    instants = np.arange(8, 11) * 100e-9 + 53e-9
    found = fit.read_constants(wave, VDD, instants, [50.0, 150.0, 100.0])
    # The 100 uA read is no step and is left out
    assert found[:, 0] == pytest.approx([50, 150])
    assert found[:, 1] == pytest.approx([4.0, 4.0], rel=0.02)
    timing = fit.phase_times(wave, VDD)
    assert timing["p1_fall_ns"] == pytest.approx(53, abs=0.1)
    assert timing["p2_rise_ns"] == pytest.approx(54, abs=0.1)
    assert timing["read_ns"] == pytest.approx(3, abs=0.1)


def test_read_constant_without_steps_fails():
    wave = clocked_wave(4e-9, [100.0])
    with pytest.raises(MeasurementError, match="read steps"):
        fit.read_constants(wave, VDD, np.arange(8, 11) * 100e-9 + 53e-9, [100.0] * 3)


def test_phases_out_of_order_fail():
    timing = {"period_ns": 100, "p1_rise_ns": 9, "p1_fall_ns": 56, "p2_rise_ns": 57, "p2_fall_ns": 8, "read_ns": 6}
    fit.check_timing(timing)
    with pytest.raises(MeasurementError, match="out of order"):
        fit.check_timing(dict(timing, p2_fall_ns=10))
    with pytest.raises(MeasurementError, match="out of order"):
        fit.check_timing(dict(timing, p2_rise_ns=55))
    with pytest.raises(MeasurementError, match="after p2 falls"):
        fit.check_timing(dict(timing, read_ns=8.5))


def parameters_text():
    values = {name: 1.0 for name in fit.MODEL_NAMES}
    return "".join(f"{name} {value}\n" for name, value in values.items())


def test_parameter_files_must_be_whole(tmp_path):
    path = tmp_path / "parameters.txt"
    path.write_text(parameters_text())
    assert fit.read_values(path, fit.MODEL_NAMES)["fine_tau_ns"] == 1.0
    for text, says in [
        (parameters_text().replace("fine_tau_ns 1.0\n", ""), "gives no fine_tau_ns"),
        (parameters_text() + "fine_tau_ns 2.0\n", "line 17"),
        (parameters_text() + "gain 1.0\n", "line 17"),
        (parameters_text().replace("j_ua 1.0", "j_ua one"), "non-number"),
    ]:
        path.write_text(text)
        with pytest.raises(MeasurementError, match=says):
            fit.read_values(path, fit.MODEL_NAMES)
    with pytest.raises(MeasurementError, match="missing"):
        fit.read_values(tmp_path / "none.txt", fit.MODEL_NAMES)


def test_held_samples_must_be_complete(tmp_path):
    path = tmp_path / "held.txt"
    path.write_text("".join(f"{n} {100e-6:.6e}\n" for n in range(5)))
    assert fit.held_samples(path, 5) == pytest.approx([100e-6] * 5)
    with pytest.raises(MeasurementError, match="not samples 0 to 5"):
        fit.held_samples(path, 6)
    path.write_text("0 1e-4\n1 x\n")
    with pytest.raises(MeasurementError, match="line 2"):
        fit.held_samples(path, 2)


def test_model_thd_takes_the_samples_after_settling():
    n = np.arange(fit.SETTLE_PERIODS + 64)
    tone = 25e-6 * np.sin(2 * np.pi * 7 * (n - fit.SETTLE_PERIODS) / 64)
    held = 100e-6 + tone + 25e-9 * np.sin(2 * np.pi * 14 * (n - fit.SETTLE_PERIODS) / 64)
    held[: fit.SETTLE_PERIODS] = 0
    assert fit.model_thd(held) == pytest.approx(-60, abs=0.01)
    with pytest.raises(MeasurementError, match="not 72"):
        fit.model_thd(held[:-1])


def test_transistor_thd_joins_the_parts_in_order(tmp_path):
    def held(first, count):
        k = np.arange(first, first + count)
        return 100e-6 + 25e-6 * np.sin(2 * np.pi * 7 * k / 64) + 25e-9 * np.sin(2 * np.pi * 14 * k / 64)

    settle = [0.0] * fit.SETTLE_PERIODS
    paths = []
    for part in range(4):
        paths.append(tmp_path / f"thd_{part}.dat")
        record(paths[-1], [0.0] * (fit.SETTLE_PERIODS + 16), [*settle, *held(16 * part, 16)])
    assert fit.transistor_thd(paths, VDD) == pytest.approx(-60, abs=0.01)
    with pytest.raises(MeasurementError, match="3 records"):
        fit.transistor_thd(paths[:3], VDD)
    record(paths[2], [0.0] * (fit.SETTLE_PERIODS + 15), [*settle, *held(32, 15)])
    with pytest.raises(MeasurementError, match="thd_2.dat holds 15"):
        fit.transistor_thd(paths, VDD)


def test_figures_of_known_parameters():
    values = dict.fromkeys(fit.MODEL_NAMES, 0.0) | {"static_0_ua": -0.13, "static_1_ua": -0.1, "injection_0_ua": -0.6, "injection_1_ua": 0.2}
    values |= {"fine_taus": np.array([[150, 3.5], [200, 3.0], [250, 2.8]]), "fine_exponent": 0.44, "read_tau_ns": 4.6}
    found = dict(fit.figures(values))
    assert found["offset_ua"] == pytest.approx(-0.13)
    assert found["gain_error_pct"] == pytest.approx(-0.2)
    # The injection is largest at 50 uA, -0.8 uA, and spans 0.4 uA
    assert found["injection_worst_ua"] == pytest.approx(0.8)
    assert found["injection_spread_na"] == pytest.approx(400)
    assert found["fine_tau_250_ns"] == pytest.approx(2.8)
