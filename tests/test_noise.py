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


def test_without_takes_out_an_uncorrelated_part():
    whole = np.array([5.0, 1.0, 0.0])
    part = np.array([3.0, 1.0, 0.0])
    assert noise.without(whole, part) == pytest.approx([4.0, 0.0, 0.0])
    with pytest.raises(MeasurementError, match="exceeds"):
        noise.without([1.0, 1.0], [1.0, 1.01])
    with pytest.raises(MeasurementError, match="lengths"):
        noise.without([1.0, 1.0], [1.0])
    with pytest.raises(MeasurementError, match="negative"):
        noise.without([1.0, np.nan], [0.5, 0.5])


def test_ngspice_noise_without_one_resistor_of_two(ngspice, tmp_path):
    ngspice(
        "* two resistors on one capacitor\nr1 out 0 1k\nr2 out 0 3k\nc1 out 0 1p\nis 0 out dc 0 ac 1\n.control\n"
        "set wr_singlescale\nset wr_vecnames\nnoise v(out) is dec 50 1e5 1e11 1\nsetplot previous\n"
        "wrdata noise.dat onoise_spectrum onoise_r2\n.endc\n.end\n"
    )
    wave = read(tmp_path / "noise.dat")
    rms = noise.integrate(wave["frequency"], noise.without(wave["onoise_spectrum"], wave["onoise_r2"]))
    # Each resistor's share of kT/C is its conductance's share, three quarters for r1
    assert rms == pytest.approx(np.sqrt(0.75 * BOLTZMANN * KELVIN / 1e-12), rel=3e-3)


# The read state's integrals: two cell devices of 2.4e-9 and 1.8e-9 V per root hertz, flat from
# 100 kHz to 100 GHz, and the load diode with 2e-3 V
BAND = np.sqrt(1e11 - 1e5)
READ = f"""onoise_total = {np.sqrt((3e-9 * BAND) ** 2 + 2e-3**2):.10e}
onoise_total.m.xdut.xmirror.xmg.msky130_fd_pr__nfet_01v8 = {2.4e-9 * BAND:.10e}
onoise_total.m.xdut.xmirror.xmg.msky130_fd_pr__nfet_01v8.1overf = 0.0
onoise_total.m.xdut.xmirror.xmd.msky130_fd_pr__pfet_01v8 = {1.8e-9 * BAND:.10e}
onoise_total.m.xload.msky130_fd_pr__nfet_01v8 = 2.0000000000e-03
"""
LOAD_COLUMN = "onoise.m.xload.msky130_fd_pr__nfet_01v8"


def write_run(folder, log, read_columns=("onoise_spectrum", LOAD_COLUMN), cell_density=3e-9):
    frequency = np.logspace(5, 11, 1201)
    rows = "".join(f" {f:.10e} {1e-8:.10e}\n" for f in frequency)
    (folder / "noise_sample.dat").write_text(" frequency onoise_spectrum\n" + rows)
    load = 2e-3 / BAND
    values = {"onoise_spectrum": np.hypot(cell_density, load), LOAD_COLUMN: load}
    rows = "".join(" ".join([f" {f:.10e}"] + [f"{values[name]:.10e}" for name in read_columns]) + "\n" for f in frequency)
    (folder / "noise_read.dat").write_text(" frequency " + " ".join(read_columns) + "\n" + rows)
    (folder / "run.log").write_text(log)


def test_post_noise(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    log = "gf_transimpedance = 5.000000e+03\nload_resistance = 1.5e+03\nsampled part by device\n" + NOISE2 + "read part by device\n" + READ
    write_run(tmp_path, log)
    found = dict(post_noise.measure())
    assert found["sample_part_na"] == pytest.approx(1e-8 / 5e3 * BAND * 1e9, rel=1e-6)
    assert found["read_part_na"] == pytest.approx(3e-9 * BAND / 1.5e3 * 1e9, rel=1e-3)
    assert found["sampled_na"] == pytest.approx(np.hypot(found["sample_part_na"], found["read_part_na"]))

    # A spectrum that disagrees with the device integrals by a factor of 2
    write_run(tmp_path, log, cell_density=6e-9)
    with pytest.raises(MeasurementError, match="add to"):
        post_noise.measure()
    write_run(tmp_path, log, read_columns=("onoise_spectrum",))
    with pytest.raises(MeasurementError, match="no column"):
        post_noise.measure()
    write_run(tmp_path, log.replace("gf_transimpedance = 5.000000e+03", "gf_transimpedance = -5.0e+03"))
    with pytest.raises(MeasurementError, match="not positive"):
        post_noise.measure()
    write_run(tmp_path, log.replace("gf_transimpedance = 5.000000e+03\n", ""))
    with pytest.raises(MeasurementError, match="no gf_transimpedance"):
        post_noise.measure()
    write_run(tmp_path, log.replace("load_resistance = 1.5e+03\n", ""))
    with pytest.raises(MeasurementError, match="no load_resistance"):
        post_noise.measure()
    write_run(tmp_path, log.replace("read part by device\n", ""))
    with pytest.raises(MeasurementError, match="once each"):
        post_noise.measure()
    write_run(tmp_path, "gf_transimpedance = 5.0e+03\nload_resistance = 1.5e+03\nread part by device\n" + READ + "sampled part by device\n" + NOISE2)
    with pytest.raises(MeasurementError, match="once each"):
        post_noise.measure()
    write_run(tmp_path, log.replace("onoise_total.m.xload.msky130_fd_pr__nfet_01v8 = 2.0000000000e-03\n", ""))
    with pytest.raises(MeasurementError, match="not to onoise_total|no noise of"):
        post_noise.measure()


def test_contributions_split_devices_from_their_parts():
    total, devices = noise.contributions(NOISE2)
    assert total == pytest.approx(5e-4)
    assert devices == {
        "m.xdut.xcore.xmemory.xmf.msky130_fd_pr__nfet_01v8_lvt": pytest.approx((4e-4, 1e-4)),
        "rsense": pytest.approx((3e-4, 0.0)),
    }
    assert noise.short_name("m.xdut.xcore.xmemory.xmf.msky130_fd_pr__nfet_01v8_lvt") == "xcore.xmemory.xmf"


def test_breakdown_in_output_current():
    lines, total = post_noise.breakdown(NOISE2, 2e-4, "sampled part")
    assert lines[1].split() == ["80.00", "nA,", "flicker", "20.00", "nA", "xcore.xmemory.xmf"]
    assert lines[2].split() == ["60.00", "nA,", "flicker", "0.00", "nA", "rsense"]
    assert lines[-1].split() == ["100.00", "nA", "all", "devices"]
    assert total == pytest.approx(100e-9)
    lines, total = post_noise.breakdown(NOISE2, 2e-4, "read part", ["rsense"])
    assert lines[-2].split() == ["80.00", "nA", "all", "devices"]
    assert lines[-1].split()[:3] == ["60.00", "nA", "rsense,"]
    assert total == pytest.approx(80e-9)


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
