import numpy as np
import pytest

from figures import MeasurementError
from figures.waves import at, crossings, read

GOOD = " time v(clk) i(vin)\n 0 0 1e-6\n 1e-9 0.9 2e-6\n 2e-9 1.8 3e-6\n 3e-9 0.9 4e-6\n"


def write(tmp_path, text):
    path = tmp_path / "wave.dat"
    path.write_text(text)
    return path


def test_read_gives_columns_by_name(tmp_path):
    wave = read(write(tmp_path, GOOD))
    assert np.allclose(wave["time"], [0, 1e-9, 2e-9, 3e-9])
    assert np.allclose(wave["V(CLK)"], [0, 0.9, 1.8, 0.9])
    assert wave["i(vin)"][2] == 3e-6


@pytest.mark.parametrize(
    "text, says",
    [
        (GOOD.replace(" 1e-9 0.9 2e-6", " 1e-9 0.9"), "fields"),
        (GOOD.replace("2e-6", "abc"), "non-number"),
        (GOOD.replace("2e-6", "nan"), "NaN"),
        (GOOD.replace(" 2e-9 ", " 1e-9 "), "does not increase"),
        (" time v(clk)\n 0 0\n 1 1\n", "fewer than"),
        (" v(clk) time\n 0 0\n 1 1\n 2 2\n 3 3\n", "not time or frequency"),
        ("", "empty"),
        (" time v(a) v(b) v(a)\n" + " 0 1 2 3\n 1 1 2 3\n 2 1 2 3\n 3 1 2 3\n", "more than once"),
    ],
)
def test_read_rejects_garbled_records(tmp_path, text, says):
    with pytest.raises(MeasurementError, match=says):
        read(write(tmp_path, text))


def test_read_rejects_missing_file_and_column(tmp_path):
    with pytest.raises(MeasurementError, match="missing"):
        read(tmp_path / "absent.dat")
    with pytest.raises(MeasurementError, match="no column i\\(vdiode\\)"):
        read(write(tmp_path, GOOD))["i(vdiode)"]


def test_read_takes_complex_ac_columns_as_ngspice_45_writes_them(ngspice, tmp_path):
    # ngspice 45 writes a complex vector as two columns of the same name, real part first
    ngspice(
        "* rc\nvs in 0 dc 0 ac 1\nr1 in out 1k\nc1 out 0 1n\n"
        ".control\nset wr_singlescale\nset wr_vecnames\nac dec 5 1e3 1e7\nwrdata ac.dat v(out) i(vs)\n.endc\n.end\n"
    )
    assert (tmp_path / "ac.dat").read_text().split("\n")[0].split() == ["frequency", "v(out)", "v(out)", "i(vs)", "i(vs)"]
    wave = read(tmp_path / "ac.dat")
    expected = 1 / (1 + 2j * np.pi * wave["frequency"] * 1e3 * 1e-9)
    assert np.iscomplexobj(wave["v(out)"])
    assert np.allclose(wave["v(out)"], expected, rtol=1e-6)


def test_crossings_interpolate_and_keep_the_direction():
    t = np.array([0.0, 1.0, 2.0, 3.0, 4.0])
    v = np.array([0.0, 2.0, 2.0, 0.0, 1.0])
    assert np.allclose(crossings(t, v, 0.5, rising=True), [0.25, 3.5])
    assert np.allclose(crossings(t, v, 0.5, rising=False), [2.75])


def test_at_interpolates_inside_the_record_only():
    t = np.array([0.0, 1.0, 2.0])
    y = np.array([0.0, 10.0, 30.0])
    assert np.allclose(at(t, y, [0.5, 1.5]), [5.0, 20.0])
    with pytest.raises(MeasurementError, match="outside"):
        at(t, y, [2.5])
