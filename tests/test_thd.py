import numpy as np
import pytest

from figures import MeasurementError, post_thd
from figures.thd import harmonic_bins, record_cycles, thd_dbc, thd_with_noise
from synthetic import VDD, record

n = np.arange(64)


def tone(harmonic, amplitude):
    return amplitude * np.sin(2 * np.pi * harmonic * 7 * n / 64 + 0.3 * harmonic)


def test_harmonics_fold_into_distinct_bins():
    assert harmonic_bins(64, 7) == (7, [14, 21, 28, 29, 22, 15, 8, 1])


def test_a_tone_of_one_cycle_puts_its_harmonics_in_the_next_bins():
    assert harmonic_bins(64, 1) == (1, [2, 3, 4, 5, 6, 7, 8, 9])
    samples = 25e-6 * np.sin(2 * np.pi * n / 64) + 25e-9 * np.sin(2 * np.pi * 3 * n / 64 + 0.4)
    assert thd_dbc(samples, 1) == pytest.approx(-60.0, abs=0.01)
    # At the bins of 7 cycles the same record holds no fundamental
    with pytest.raises(MeasurementError, match="fundamental"):
        thd_dbc(samples, 7)


@pytest.mark.parametrize("tone, cycles", [(1.09375e6, 7), (156.25e3, 1)])
def test_cycles_follow_the_tone(tone, cycles):
    assert record_cycles(tone, np.full(64, 100e-9), 64) == cycles


@pytest.mark.parametrize(
    "tone, periods, says",
    [
        (1.1e6, np.full(64, 100e-9), "not a whole number"),
        (156.25e3, np.r_[np.full(63, 100e-9), 500e-9], "not evenly spaced"),
        (0.0, np.full(64, 100e-9), "no cycle count"),
        (156.25e3, np.array([]), "no cycle count"),
    ],
)
def test_a_tone_that_is_not_coherent_fails(tone, periods, says):
    with pytest.raises(MeasurementError, match=says):
        record_cycles(tone, periods, 64)


def test_one_harmonic_at_minus_60_dbc():
    assert thd_dbc(100e-6 + tone(1, 25e-6) + tone(2, 25e-9)) == pytest.approx(-60.0, abs=0.01)


def test_folded_harmonics_add_in_power():
    # the 9th folds to bin 1, the 5th to bin 29
    samples = tone(1, 1.0) + tone(5, 1e-3) + tone(9, 1e-3)
    assert thd_dbc(samples) == pytest.approx(-60 + 10 * np.log10(2), abs=0.01)


@pytest.mark.parametrize(
    "samples, cycles, says",
    [
        (tone(1, 1.0)[:63], 7, "63 samples"),
        (np.sin(2 * np.pi * 8 * n / 64), 8, "not coherent"),
        (np.sin(2 * np.pi * 9 * n / 64), 7, "fundamental"),
        (np.full(64, 1.0), 7, "fundamental"),
        (np.where(n == 3, np.nan, tone(1, 1.0)), 7, "NaN"),
    ],
)
def test_bad_records_are_rejected(samples, cycles, says):
    with pytest.raises(MeasurementError, match=says):
        thd_dbc(samples, cycles)


def test_harmonics_on_shared_bins_are_rejected():
    with pytest.raises(MeasurementError, match="shared bins"):
        harmonic_bins(16, 3)


def test_noise_in_one_record_of_64_samples():
    # 168 nA rms on +/-25 uA puts 32 sigma^2 / (64 A^2) into the eight harmonic bins, -46.5 dBc
    assert thd_with_noise(-200, 168e-9, 25e-6) == pytest.approx(-46.46, abs=0.01)
    assert thd_with_noise(-64, 0, 25e-6) == pytest.approx(-64)
    # Equal powers add to 3 dB more
    assert thd_with_noise(-46.46, 168e-9, 25e-6) == pytest.approx(-46.46 + 3.01, abs=0.02)


def test_noise_in_harmonics_against_seeded_records():
    rng = np.random.default_rng(7)
    k = np.arange(64)
    clean = 25e-6 * np.sin(2 * np.pi * 7 * k / 64) + 1e-7 * np.sin(2 * np.pi * 14 * k / 64)
    powers = [10 ** (thd_dbc(clean + rng.normal(0, 300e-9, 64)) / 10) for _ in range(2000)]
    expected = thd_with_noise(thd_dbc(clean), 300e-9, 25e-6)
    assert 10 * np.log10(np.mean(powers)) == pytest.approx(expected, abs=0.3)


@pytest.mark.parametrize("thd, sigma, amplitude", [(-60, -1e-9, 25e-6), (-60, 1e-7, 0), (-60, float("nan"), 25e-6), (float("nan"), 1e-7, 25e-6)])
def test_noise_figures_that_make_no_sense_fail(thd, sigma, amplitude):
    with pytest.raises(MeasurementError):
        thd_with_noise(thd, sigma, amplitude)


def test_the_bench_takes_the_bins_of_the_row_tone(tmp_path, monkeypatch):
    helds = 100e-6 + 25e-6 * np.sin(2 * np.pi * n / 64) + 25e-9 * np.sin(2 * np.pi * 2 * n / 64)
    record(tmp_path / "thd.dat", np.full(73, 100e-6), np.concatenate([np.full(8, 300e-6), helds, [300e-6]]))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", str(VDD))
    monkeypatch.setenv("SIGNOFF_FTONE", "156250.0")
    found = dict(post_thd.measure())
    assert found["thd_dbc"] == pytest.approx(-60.0, abs=0.01) and found["cycles"] == 1
    monkeypatch.delenv("SIGNOFF_FTONE")
    with pytest.raises(MeasurementError, match="fundamental \\(bin 7\\)"):
        post_thd.measure()
    monkeypatch.setenv("SIGNOFF_FTONE", "156k")
    with pytest.raises(MeasurementError, match="not a number"):
        post_thd.measure()
