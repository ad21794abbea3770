import numpy as np
import pytest

from figures import MeasurementError, post_feedthrough
from figures.feedthrough import held_shift, worst_shift
from figures.waves import Wave, read
from synthetic import PERIOD, VDD, record

LEVEL, HELD = 100e-6, 100.3e-6


def records(path, up_shift, down_shift, up_level=150e-6, down_level=50e-6):
    """Six samples at 100 uA in the flat record. The up and down records step the input after the fourth
    sample, before its read, which moves by the given shift; the last two samples hold the new level."""
    record(path / "feedthrough_flat.dat", [LEVEL] * 6, [HELD] * 6)
    for name, level, shift in (("up", up_level, up_shift), ("down", down_level, down_shift)):
        helds = [HELD] * 3 + [HELD + shift] + [level + 0.3e-6] * 2
        record(path / f"feedthrough_{name}.dat", [LEVEL] * 4 + [level] * 2, helds)


def measure(path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(path))
    monkeypatch.setenv("SIGNOFF_VDD", str(VDD))
    return dict(post_feedthrough.measure())


@pytest.mark.parametrize("up, down", [(30e-9, -50e-9), (50e-9, -30e-9)])
def test_worst_shift_of_both_steps_in_either_order(tmp_path, monkeypatch, up, down):
    records(tmp_path, up, down)
    found = measure(tmp_path, monkeypatch)
    assert found["held_shift_na"] == pytest.approx(50, abs=0.01)
    assert found["up_shift_na"] == pytest.approx(up * 1e9, abs=0.01)
    assert found["down_shift_na"] == pytest.approx(down * 1e9, abs=0.01)


def test_worst_shift_takes_magnitudes():
    assert worst_shift(-40e-9, 20e-9) == pytest.approx(40)
    assert worst_shift(20e-9, -40e-9) == pytest.approx(40)
    with pytest.raises(MeasurementError, match="not finite"):
        worst_shift(np.nan, 1e-9)


def test_swapped_records_fail(tmp_path, monkeypatch):
    records(tmp_path, 30e-9, -50e-9, up_level=50e-6, down_level=150e-6)
    with pytest.raises(MeasurementError, match="up record steps the input by -50"):
        measure(tmp_path, monkeypatch)


def test_missing_or_garbled_records_fail(tmp_path, monkeypatch):
    records(tmp_path, 30e-9, -50e-9)
    (tmp_path / "feedthrough_down.dat").unlink()
    with pytest.raises(MeasurementError, match="missing"):
        measure(tmp_path, monkeypatch)
    record(tmp_path / "feedthrough_down.dat", [LEVEL] * 6, [HELD] * 6)
    with pytest.raises(MeasurementError, match="holds no input step"):
        measure(tmp_path, monkeypatch)
    lines = (tmp_path / "feedthrough_up.dat").read_text().splitlines()
    lines[5] = lines[5].replace("e", "x", 1)
    (tmp_path / "feedthrough_up.dat").write_text("\n".join(lines) + "\n")
    with pytest.raises(MeasurementError, match="non-number"):
        measure(tmp_path, monkeypatch)


def stepped_at(wave, when, size=50e-6):
    """The record on a 0.1 ns grid, with its input stepped by size from the given time on."""
    t = np.arange(0, wave["time"][-1], 0.1e-9)
    columns = {name: np.interp(t, wave["time"], values) for name, values in wave.items()}
    columns["i(vin)"] = columns["i(vin)"] + size * (t >= when)
    return Wave(columns, "stepped")


def test_a_step_on_phase_1_fails(tmp_path):
    record(tmp_path / "flat.dat", [LEVEL] * 6, [HELD] * 6)
    flat = read(tmp_path / "flat.dat")
    # p1 is high from 4 ns after each clk rise until 3 ns after its fall
    shift, size = held_shift(flat, stepped_at(flat, 3 * PERIOD + 0.7 * PERIOD), VDD)
    assert size == pytest.approx(50e-6)
    with pytest.raises(MeasurementError, match="not on its phase 2"):
        held_shift(flat, stepped_at(flat, 4 * PERIOD + 0.2 * PERIOD), VDD)


def test_records_whose_samples_do_not_line_up_fail(tmp_path):
    record(tmp_path / "flat.dat", [LEVEL] * 6, [HELD] * 6, [1.05 * PERIOD] * 6)
    record(tmp_path / "up.dat", [LEVEL] * 4 + [150e-6] * 2, [HELD] * 6)
    with pytest.raises(MeasurementError, match="do not line up"):
        held_shift(read(tmp_path / "flat.dat"), read(tmp_path / "up.dat"), VDD)
