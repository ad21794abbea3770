import numpy as np
import pytest

from figures import MeasurementError, noise, post_noise
from figures.waves import read

BOLTZMANN = 1.380649e-23
KELVIN = 300.15

# noise2 as the bench prints it: a memory device of 4e-4 V rms (flicker 1e-4) and a resistor of 3e-4
NOISE2 = """inoise_total = 2.0e-03
onoise_total = 5.0000000000e-04
onoise_total.m.xdut.xcore.xmemory.xmf.msky130_fd_pr__nfet_01v8_lvt = 4.0000000000e-04
onoise_total.m.xdut.xcore.xmemory.xmf.msky130_fd_pr__nfet_01v8_lvt.1overf = 1.0000000000e-04
onoise_total.m.xdut.xcore.xmemory.xmf.msky130_fd_pr__nfet_01v8_lvt.id = 3.8729833462e-04
onoise_total.m.xdut.xcore.xmemory.xmf.msky130_fd_pr__nfet_01v8_lvt.rg = 0.0000000000e+00
onoise_total_rsense = 3.0000000000e-04
onoise_total_rsense_1overf = 0.0000000000e+00
onoise_total_rsense_thermal = 3.0000000000e-04
"""


def rc_density(frequency, resistance, capacitance):
    return np.sqrt(4 * BOLTZMANN * KELVIN * resistance) / np.abs(1 + 2j * np.pi * frequency * resistance * capacitance)


def test_rc_integrates_to_kt_over_c():
    frequency = np.logspace(3, 13, 1001)
    rms = noise.integrate(frequency, rc_density(frequency, 1e3, 1e-12), 1e3, 1e13)
    assert rms == pytest.approx(np.sqrt(BOLTZMANN * KELVIN / 1e-12), rel=2e-3)


def test_band_limits_are_honoured():
    frequency = np.logspace(4, 12, 801)
    flat = np.full_like(frequency, 1e-9)
    assert noise.integrate(frequency, flat, 1e5, 1e6) == pytest.approx(1e-9 * np.sqrt(9e5), rel=1e-9)
    with pytest.raises(MeasurementError, match="does not cover"):
        noise.integrate(frequency, flat, 1e3, 1e6)
    with pytest.raises(MeasurementError, match="negative"):
        noise.integrate(frequency, -flat)


def test_ngspice_noise_of_an_rc_gives_kt_over_c(ngspice, tmp_path):
    ngspice(
        "* rc noise\nvs in 0 dc 0 ac 1\nr1 in out 1k\nc1 out 0 1p\n.control\nset wr_singlescale\nset wr_vecnames\n"
        "noise v(out) vs dec 50 1e5 1e11\nsetplot noise1\nwrdata noise.dat onoise_spectrum\n.endc\n.end\n"
    )
    wave = read(tmp_path / "noise.dat")
    rms = noise.integrate(wave["frequency"], wave["onoise_spectrum"])
    # 1e5 to 1e11 Hz leaves out about 0.1% of kT/C above the band
    assert rms == pytest.approx(np.sqrt(BOLTZMANN * KELVIN / 1e-12), rel=3e-3)


def test_sampled_and_total():
    frequency = np.logspace(5, 11, 601)
    density = np.full_like(frequency, 1e-9)
    assert noise.sampled_noise(frequency, density, 2e-3) == pytest.approx(2e-3 * 1e-9 * np.sqrt(1e11 - 1e5))
    assert noise.total(30e-9, 40e-9) == pytest.approx(50e-9)
    with pytest.raises(MeasurementError, match="not positive"):
        noise.sampled_noise(frequency, density, -1e-3)


def test_into_load_is_one_pole_at_the_load_corner():
    corner = 1 / (2 * np.pi * 1.5e3 * 0.5e-12)
    shaped = noise.into_load([1e5, corner, 100 * corner], [1.0, 1.0, 1.0], 1.5e3, 0.5e-12)
    assert shaped == pytest.approx([1.0, 1 / np.sqrt(2), 0.01], rel=1e-3)
    with pytest.raises(MeasurementError, match="positive R and C"):
        noise.into_load([1e5], [1.0], 0.0, 0.5e-12)


def test_post_noise(tmp_path, monkeypatch):
    frequency = np.logspace(5, 11, 1201)
    for name, level in (("noise_sample.dat", 1e-8), ("noise_read.dat", 4e-18)):
        rows = "".join(f" {f:.10e} {level:.10e}\n" for f in frequency)
        (tmp_path / name).write_text(" frequency onoise_spectrum\n" + rows)
    (tmp_path / "run.log").write_text("gf_transimpedance = 5.000000e+03\nload_resistance = 1.5e+03\n" + NOISE2)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    found = dict(post_noise.measure())
    band = np.sqrt(1e11 - 1e5)
    corner = 1 / (2 * np.pi * 1.5e3 * 0.5e-12)
    read_band = np.sqrt(corner * (np.arctan(1e11 / corner) - np.arctan(1e5 / corner)))
    assert found["sample_part_na"] == pytest.approx(1e-8 / 5e3 * band * 1e9, rel=1e-6)
    assert found["read_part_na"] == pytest.approx(4e-18 * read_band * 1e9, rel=2e-3)
    assert found["sampled_na"] == pytest.approx(np.hypot(found["sample_part_na"], found["read_part_na"]))
    (tmp_path / "run.log").write_text("gf_transimpedance = -5.0e+03\nload_resistance = 1.5e+03\n")
    with pytest.raises(MeasurementError, match="not positive"):
        post_noise.measure()
    (tmp_path / "run.log").write_text("load_resistance = 1.5e+03\n")
    with pytest.raises(MeasurementError, match="no gf_transimpedance"):
        post_noise.measure()
    (tmp_path / "run.log").write_text("gf_transimpedance = 5.000000e+03\n" + NOISE2)
    with pytest.raises(MeasurementError, match="no load_resistance"):
        post_noise.measure()
    (tmp_path / "run.log").write_text("gf_transimpedance = 5.000000e+03\nload_resistance = 1.5e+03\n")
    with pytest.raises(MeasurementError, match="no onoise_total"):
        post_noise.measure()


def test_contributions_split_devices_from_their_parts():
    total, devices = noise.contributions(NOISE2)
    assert total == pytest.approx(5e-4)
    assert devices == {
        "m.xdut.xcore.xmemory.xmf.msky130_fd_pr__nfet_01v8_lvt": pytest.approx((4e-4, 1e-4)),
        "rsense": pytest.approx((3e-4, 0.0)),
    }
    assert noise.short_name("m.xdut.xcore.xmemory.xmf.msky130_fd_pr__nfet_01v8_lvt") == "xcore.xmemory.xmf"


def test_breakdown_in_held_current(tmp_path, capsys):
    (tmp_path / "run.log").write_text(NOISE2)
    lines = post_noise.breakdown(tmp_path / "run.log", 2e-4)
    assert lines[1].split() == ["80.00", "nA,", "flicker", "20.00", "nA", "xcore.xmemory.xmf"]
    assert lines[2].split() == ["60.00", "nA,", "flicker", "0.00", "nA", "rsense"]
    assert lines[-1].split() == ["100.00", "nA", "all", "devices"]


@pytest.mark.parametrize(
    "garbled, message",
    [
        ("gf_transimpedance = 5e3\n", "no onoise_total"),
        (NOISE2.replace("onoise_total = 5.0000000000e-04\n", ""), "no onoise_total"),
        (NOISE2.replace("= 3.0000000000e-04\nonoise_total_rsense_1overf", "= 3.0e-0x4\nonoise_total_rsense_1overf"), "not a number"),
        (NOISE2.replace("onoise_total = 5.0000000000e-04", "onoise_total = 6.0000000000e-04"), "not to onoise_total"),
        (NOISE2.replace("_lvt = 4.0000000000e-04", "_lvt = nan"), "not finite"),
        ("onoise_total = 5.0e-04\n", "no device noise"),
    ],
)
def test_garbled_noise2_fails(garbled, message):
    with pytest.raises(MeasurementError, match=message):
        noise.contributions(garbled)
