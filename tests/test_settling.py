import numpy as np
import pytest

from figures import MeasurementError, post_settling
from figures.settling import find_steps, settling_error
from synthetic import PERIOD, VDD, record

# Periods 0 to 8, 10, 11 and 13 at the clock, 9 and 12 stretched, as on the bench
LENGTHS = [PERIOD] * 9 + [5 * PERIOD, PERIOD, PERIOD, 5 * PERIOD, PERIOD]


@pytest.mark.parametrize("up, down, worst", [(300e-9, -100e-9, 300), (100e-9, -300e-9, 300)])
def test_worst_of_both_steps_in_either_order(up, down, worst):
    assert settling_error([150e-6 + up, 50e-6 + down], [150e-6, 50e-6]) == pytest.approx(worst)


def test_bad_settling_values_are_rejected():
    with pytest.raises(MeasurementError, match="two held values"):
        settling_error([1e-6], [1e-6])
    with pytest.raises(MeasurementError, match="not finite"):
        settling_error([1e-6, np.nan], [1e-6, 1e-6])


def with_source(path):
    """Adds the ideal source's current to a synthetic record, whose i(vin) carries no spikes."""
    lines = path.read_text().splitlines()
    rows = [lines[0] + " @isense[current]"] + [f"{line} {line.split()[3]}" for line in lines[1:]]
    path.write_text("\n".join(rows) + "\n")


def settling_record(path, tail):
    """Periods 0 to 7 at 50 uA, step up, period 9 stretched, period 10 at the same level, step down,
    period 12 stretched. The held value after each step still lacks tail (a slow settling tail)."""
    inputs = [50e-6] * 8 + [150e-6] * 3 + [50e-6] * 3
    helds = [50.3e-6] * 8 + [150.3e-6 - tail, 150.3e-6, 150.3e-6, 50.3e-6 + tail / 2, 50.3e-6, 50.3e-6]
    record(path, inputs, helds, LENGTHS)
    with_source(path)


def measure(path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(path))
    monkeypatch.setenv("SIGNOFF_VDD", str(VDD))
    return dict(post_settling.measure())


def test_a_slow_tail_of_half_a_microampere_is_caught(tmp_path, monkeypatch):
    settling_record(tmp_path / "settling.dat", 0.5e-6)
    found = measure(tmp_path, monkeypatch)
    assert found["error_na"] == pytest.approx(500, abs=0.1)
    assert found["up_error_na"] == pytest.approx(-500, abs=0.1)
    assert found["down_error_na"] == pytest.approx(250, abs=0.1)


def trace(down_at):
    """Input of the record below: up at 0.5, down at down_at."""
    return np.array([0, 0.5, 0.51, down_at, down_at + 0.01, 6]), np.array([0, 0, 1, 1, 0, 0])


def test_find_steps_needs_one_step_each_way_and_its_reference():
    instants = np.arange(6.0)
    reads = instants + 0.8
    lengths = [1, 1, 5, 1, 5, 1]
    assert find_steps(instants, [0, 1, 1, 0, 0, 0], lengths, reads, trace(2.9)) == (1, 2, 3, 4)
    with pytest.raises(MeasurementError, match="steps up"):
        find_steps(instants, [0, 1, 0, 1, 0, 0], lengths, reads, trace(2.9))
    with pytest.raises(MeasurementError, match="stretched periods"):
        find_steps(instants, [0, 1, 1, 0, 0, 0], [1] * 6, reads, trace(2.9))
    with pytest.raises(MeasurementError, match="read instant"):
        find_steps(instants, [0, 1, 1, 0, 0, 0], lengths, reads[:5], trace(2.9))


def test_a_reference_read_after_the_next_input_change_fails():
    instants, reads, lengths = np.arange(6.0), np.arange(6.0) + 0.8, [1, 1, 5, 1, 5, 1]
    # The reference of the step up is sample 2, read at 2.8
    with pytest.raises(MeasurementError, match="input changes at 2.71 s"):
        find_steps(instants, [0, 1, 1, 0, 0, 0], lengths, reads, trace(2.7))


def test_the_old_bench_whose_step_down_follows_the_stretched_period_fails(tmp_path, monkeypatch):
    # The step down follows the stretched period 9 at once, and lands before the read of its sample,
    # the reference of the step up
    inputs = [50e-6] * 8 + [150e-6, 150e-6, 50e-6, 50e-6]
    helds = [50.3e-6] * 8 + [150.3e-6, 150.3e-6, 50.3e-6, 50.3e-6]
    record(tmp_path / "settling.dat", inputs, helds, [PERIOD] * 9 + [5 * PERIOD, PERIOD, 5 * PERIOD])
    with_source(tmp_path / "settling.dat")
    with pytest.raises(MeasurementError, match="changes at 1.402e-06 s, between the step sampled at 8.533e-07 s and the read of its reference at 1.403e-06 s"):
        measure(tmp_path, monkeypatch)


def test_a_start_up_sample_is_not_taken_for_a_step(tmp_path, monkeypatch):
    inputs = [160e-6] + [50e-6] * 7 + [150e-6] * 3 + [50e-6] * 3
    helds = [480e-6] + [50.3e-6] * 7 + [150.2e-6, 150.3e-6, 150.3e-6, 50.3e-6, 50.3e-6, 50.3e-6]
    record(tmp_path / "settling.dat", inputs, helds, LENGTHS)
    with_source(tmp_path / "settling.dat")
    assert measure(tmp_path, monkeypatch)["error_na"] == pytest.approx(100, abs=0.1)


def test_a_missing_or_garbled_record_fails(tmp_path, monkeypatch):
    with pytest.raises(MeasurementError, match="missing"):
        measure(tmp_path, monkeypatch)
    record(tmp_path / "settling.dat", [50e-6] * 8 + [150e-6] * 3 + [50e-6] * 3, [50.3e-6] * 14, LENGTHS)
    with pytest.raises(MeasurementError, match=r"no column @isense\[current\]"):
        measure(tmp_path, monkeypatch)
    settling_record(tmp_path / "settling.dat", 0.5e-6)
    lines = (tmp_path / "settling.dat").read_text().splitlines()
    lines[7] = lines[7].replace("e", "x", 1)
    (tmp_path / "settling.dat").write_text("\n".join(lines) + "\n")
    with pytest.raises(MeasurementError, match="non-number"):
        measure(tmp_path, monkeypatch)
