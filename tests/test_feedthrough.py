import numpy as np
import pytest

from figures import MeasurementError, post_feedthrough
from figures.feedthrough import held_shift, worst_shift
from figures.waves import Wave, read
from synthetic import PERIOD, VDD, record

LOW, HIGH, OFFSET = 50e-6, 150e-6, 0.3e-6


def records(path, up_shift, down_shift, low_flat=LOW, high_flat=HIGH, span=HIGH - LOW):
    """Six samples in each flat record, the low one at low_flat and the high one at high_flat. The up
    record starts at 50 uA and the down record at 150 uA, and each steps the input by span after the
    fourth sample, before its read, which moves by the given shift; the last two samples hold the new level."""
    record(path / "feedthrough_flat_low.dat", [low_flat] * 6, [low_flat + OFFSET] * 6)
    record(path / "feedthrough_flat_high.dat", [high_flat] * 6, [high_flat + OFFSET] * 6)
    for name, start, shift, sign in (("up", LOW, up_shift, 1), ("down", HIGH, down_shift, -1)):
        level = start + sign * span
        helds = [start + OFFSET] * 3 + [start + OFFSET + shift] + [level + OFFSET] * 2
        record(path / f"feedthrough_{name}.dat", [start] * 4 + [level] * 2, helds)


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


def test_a_step_of_half_the_span_fails(tmp_path, monkeypatch):
    records(tmp_path, 30e-9, -50e-9, span=50e-6)
    with pytest.raises(MeasurementError, match="up record steps the input by 50 uA, not across the span"):
        measure(tmp_path, monkeypatch)


def test_swapped_flat_records_fail(tmp_path, monkeypatch):
    records(tmp_path, 30e-9, -50e-9, low_flat=HIGH, high_flat=LOW)
    with pytest.raises(MeasurementError, match="up.dat holds no input step against .*flat_low.dat"):
        measure(tmp_path, monkeypatch)


def test_missing_or_garbled_records_fail(tmp_path, monkeypatch):
    records(tmp_path, 30e-9, -50e-9)
    (tmp_path / "feedthrough_down.dat").unlink()
    with pytest.raises(MeasurementError, match="missing"):
        measure(tmp_path, monkeypatch)
    record(tmp_path / "feedthrough_down.dat", [HIGH] * 6, [HIGH + OFFSET] * 6)
    with pytest.raises(MeasurementError, match="holds no input step"):
        measure(tmp_path, monkeypatch)
    lines = (tmp_path / "feedthrough_up.dat").read_text().splitlines()
    lines[5] = lines[5].replace("e", "x", 1)
    (tmp_path / "feedthrough_up.dat").write_text("\n".join(lines) + "\n")
    with pytest.raises(MeasurementError, match="non-number"):
        measure(tmp_path, monkeypatch)


def stepped_at(wave, when, size=HIGH - LOW):
    """The record on a 0.1 ns grid, with its input stepped by size from the given time on."""
    t = np.arange(0, wave["time"][-1], 0.1e-9)
    columns = {name: np.interp(t, wave["time"], values) for name, values in wave.items()}
    columns["i(vin)"] = columns["i(vin)"] + size * (t >= when)
    return Wave(columns, "stepped")


def test_a_step_on_phase_1_fails(tmp_path):
    record(tmp_path / "flat.dat", [LOW] * 6, [LOW + OFFSET] * 6)
    flat = read(tmp_path / "flat.dat")
    # p1 is high from 4 ns after each clk rise until 3 ns after its fall
    shift, size = held_shift(flat, stepped_at(flat, 3 * PERIOD + 0.7 * PERIOD), VDD)
    assert size == pytest.approx(100e-6)
    with pytest.raises(MeasurementError, match="not on its phase 2"):
        held_shift(flat, stepped_at(flat, 4 * PERIOD + 0.2 * PERIOD), VDD)


def test_records_whose_samples_do_not_line_up_fail(tmp_path):
    record(tmp_path / "flat.dat", [LOW] * 6, [LOW + OFFSET] * 6, [1.05 * PERIOD] * 6)
    record(tmp_path / "up.dat", [LOW] * 4 + [HIGH] * 2, [LOW + OFFSET] * 6)
    with pytest.raises(MeasurementError, match="do not line up"):
        held_shift(read(tmp_path / "flat.dat"), read(tmp_path / "up.dat"), VDD)
