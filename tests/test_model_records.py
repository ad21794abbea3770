import numpy as np
import pytest

from figures import MeasurementError
from model import records

n = np.arange(1024)


def test_spectrum_levels_against_the_fundamental():
    samples = 100e-6 + 25e-6 * np.sin(2 * np.pi * 113 * n / 1024) + 25e-9 * np.sin(2 * np.pi * 226 * n / 1024 + 0.4)
    levels = records.spectrum_dbc(samples, 113)
    assert len(levels) == 512
    assert levels[112] == pytest.approx(0, abs=1e-9)
    assert levels[225] == pytest.approx(-60, abs=0.01)
    assert levels[300] < -200


def test_spectrum_without_its_fundamental_fails():
    with pytest.raises(MeasurementError, match="no fundamental"):
        records.spectrum_dbc(np.full(1024, 1e-4), 113)


def test_coherent_stimulus_and_csv(tmp_path):
    settings = records.stimulus(25, 113, 1024, 100e-9)
    assert settings["frequency_hz"] == pytest.approx(1.103515625e6)
    assert settings["periods"] == records.SETTLE + 1024 + 1
    records.write_csv(tmp_path / "thd.csv", "amplitude_ua,thd_dbc", [(5, -78.17), (10, -72.1)])
    assert (tmp_path / "thd.csv").read_text() == "amplitude_ua,thd_dbc\n5,-78.17\n10,-72.1\n"
