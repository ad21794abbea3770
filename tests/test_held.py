import numpy as np
import pytest

from figures import MeasurementError
from figures.held import after_periods, pairs, periods
from figures.waves import read
from synthetic import DELAY, EDGE, PERIOD, VDD, record


def test_pairs_read_input_at_p1_fall_and_held_one_clk_rise_later(tmp_path):
    inputs = [50e-6, 70e-6, 90e-6, 110e-6]
    helds = [51e-6, 72e-6, 93e-6, 114e-6]
    samples, reads = record(tmp_path / "w.dat", inputs, helds)
    instants, got_inputs, got_helds = pairs(read(tmp_path / "w.dat"), VDD)
    assert np.allclose(instants, samples, atol=1e-13)
    assert np.allclose(instants, np.arange(4) * PERIOD + PERIOD / 2 + DELAY + EDGE / 2)
    assert np.allclose(reads - instants, PERIOD / 2)
    assert np.allclose(got_inputs, inputs)
    assert np.allclose(got_helds, helds)


def test_signs_of_the_sense_and_load_sources(ngspice, tmp_path):
    # vin runs from sense to in, so i(vin) is the current entering the cell, positive;
    # vdiode runs from load to the diode, so i(vdiode) is the current that the diode takes, positive
    ngspice(
        "* signs\nisense 0 sense dc 100u\nvin sense in 0\nrin in 0 1k\n"
        "icell 0 out dc 30u\nvout out load 0\nvdiode load diode 0\nrload diode 0 1k\n"
        ".control\nset wr_singlescale\nset wr_vecnames\ntran 1n 10n\nwrdata signs.dat i(vin) i(vdiode)\n.endc\n.end\n"
    )
    wave = read(tmp_path / "signs.dat", minimum=2)
    assert np.allclose(wave["i(vin)"], 100e-6)
    assert np.allclose(wave["i(vdiode)"], 30e-6)


def test_a_record_without_a_whole_period_fails(tmp_path):
    (tmp_path / "w.dat").write_text(" time v(clk) v(xdut.p1) i(vin) i(vdiode)\n" + "".join(f" {k}e-9 0 0 0 0\n" for k in range(5)))
    with pytest.raises(MeasurementError, match="no complete period"):
        pairs(read(tmp_path / "w.dat"), VDD)


def test_after_periods_and_period_lengths(tmp_path):
    lengths = [PERIOD, PERIOD, 5 * PERIOD, PERIOD]
    record(tmp_path / "w.dat", [1e-6] * 4, [1e-6] * 4, lengths)
    wave = read(tmp_path / "w.dat")
    instants, _, _ = pairs(wave, VDD)
    assert list(after_periods(wave, VDD, instants, 2)) == [False, False, True, True]
    assert np.allclose(periods(wave, VDD, instants), lengths)
    with pytest.raises(MeasurementError, match="clk periods"):
        after_periods(wave, VDD, instants, 9)


def test_a_spike_in_the_p1_edge_is_not_read_as_input(tmp_path):
    inputs = [60e-6, 140e-6]
    samples, _ = record(tmp_path / "w.dat", inputs, [60e-6, 140e-6])
    wave = read(tmp_path / "w.dat")
    times = np.unique(np.concatenate([wave["time"], samples - 0.15e-9, samples, samples + 0.15e-9]))
    lines = [" time " + " ".join(name for name in wave if name != "time")]
    for time in times:
        spike = sum(10e-6 * max(0.0, 1 - abs(time - sample) / 0.15e-9) for sample in samples)
        row = [np.interp(time, wave["time"], wave[name]) + (spike if name == "i(vin)" else 0.0) for name in wave if name != "time"]
        lines.append(" ".join(f"{value:.12e}" for value in [time, *row]))
    (tmp_path / "spiked.dat").write_text("\n".join(lines) + "\n")
    _, got_inputs, _ = pairs(read(tmp_path / "spiked.dat"), VDD)
    assert np.allclose(got_inputs, inputs)
