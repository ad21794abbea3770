import numpy as np
import pytest

from figures import MeasurementError
from figures.thd import harmonic_bins, thd_dbc, thd_with_noise

n = np.arange(64)


def tone(harmonic, amplitude):
    return amplitude * np.sin(2 * np.pi * harmonic * 7 * n / 64 + 0.3 * harmonic)


def test_harmonics_fold_into_distinct_bins():
    assert harmonic_bins(64, 7) == (7, [14, 21, 28, 29, 22, 15, 8, 1])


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
