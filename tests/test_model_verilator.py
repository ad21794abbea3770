import shutil

import numpy as np
import pytest

from figures import MeasurementError
from model import fit, verilator

TIMING = {"period_ns": 100, "p1_rise_ns": 18, "p1_fall_ns": 64.5, "p2_rise_ns": 66, "p2_fall_ns": 16.8, "read_ns": 14.5}
IDEAL = dict.fromkeys(fit.MODEL_NAMES, 0.0) | {"fine_tau_ns": 0.001, "read_tau_ns": 0.01, "keep_alive_ua": 100, "j_ua": 100}


@pytest.fixture(scope="module")
def binary(tmp_path_factory):
    if not shutil.which("verilator"):
        pytest.fail("verilator is not installed")
    return verilator.build(tmp_path_factory.mktemp("verilator"))


def model_run(binary, folder, values, stimulus=fit.THD_STIMULUS):
    parameters = folder / "parameters.txt"
    fit.write_parameters(dict(values, timing=TIMING), parameters)
    return verilator.run(binary, parameters, folder / "held.txt", stimulus)


def sine_at(times, stimulus=fit.THD_STIMULUS):
    return 1e-6 * (stimulus["bias_ua"] + stimulus["amplitude_ua"] * np.sin(2 * np.pi * stimulus["frequency_hz"] * times))


def test_an_ideal_model_holds_the_input_at_the_fall_of_p1(binary, tmp_path):
    held = model_run(binary, tmp_path, IDEAL)
    instants = np.arange(len(held)) * 100e-9 + TIMING["p1_fall_ns"] * 1e-9
    assert held[1:] == pytest.approx(sine_at(instants[1:]), abs=2e-9)


def test_a_curved_static_error_gives_its_second_harmonic(binary, tmp_path):
    # 0.4 uA x^2 at x = 0.5 sin gives 50 nA at twice the frequency, -54 dBc of 25 uA
    held = model_run(binary, tmp_path, IDEAL | {"static_2_ua": 0.4})
    assert fit.model_thd(held) == pytest.approx(20 * np.log10(0.05 / 25), abs=0.05)


def test_the_fine_loop_lags_by_its_time_constant(binary, tmp_path):
    held = model_run(binary, tmp_path, IDEAL | {"fine_tau_ns": 3.0})
    instants = np.arange(len(held)) * 100e-9 + TIMING["p1_fall_ns"] * 1e-9
    assert held[1:] == pytest.approx(sine_at(instants[1:] - 3e-9), abs=20e-9)
    assert not held[1:] == pytest.approx(sine_at(instants[1:] - 6e-9), abs=100e-9)


def test_injection_and_loss_move_the_held_current_by_their_sign(binary, tmp_path):
    still = {"bias_ua": 100, "amplitude_ua": 0, "frequency_hz": 1e6, "periods": 12}
    held = model_run(binary, tmp_path, IDEAL | {"injection_0_ua": 1.0, "loss_0_ua": 6.0}, still)
    assert held[2:] == pytest.approx(95e-6, abs=1e-10)


def test_a_short_read_leaves_part_of_the_step(binary, tmp_path):
    # From p2's rise to the read is 48.5 ns; at 48.5 ns of time constant a factor e^-1 of the 30 uA step is left
    still = {"bias_ua": 130, "amplitude_ua": 0, "frequency_hz": 1e6, "periods": 12}
    held = model_run(binary, tmp_path, IDEAL | {"read_tau_ns": 48.5}, still)
    assert held[3:] == pytest.approx(130e-6 - 30e-6 * np.exp(-1), abs=0.02e-6)


def test_a_parameter_file_with_a_name_missing_stops_the_model(binary, tmp_path):
    parameters = tmp_path / "parameters.txt"
    fit.write_parameters(dict(IDEAL, timing=TIMING), parameters)
    parameters.write_text(parameters.read_text().replace("fine_exponent 0\n", ""))
    with pytest.raises(MeasurementError, match="run failed"):
        verilator.run(binary, parameters, tmp_path / "held.txt", fit.THD_STIMULUS)
    assert "gives 15 parameters" in (tmp_path / "held.log").read_text()
