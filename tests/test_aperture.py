import numpy as np
import pytest

from figures import MeasurementError, post_aperture
from figures.aperture import aperture_delay, lag, ramp_at_instants, read_settling, sides
from figures.waves import read
from synthetic import DELAY, EDGE, KEEP_ALIVE, PERIOD, VDD

STEP = 0.25e-9
EPSILON = 14e-9
P2_DELAY = 2e-9
READ_TAU = 4e-9


def ramp_record(path, lag_of, static=lambda level: -0.8e-6 + 0.3e-6 * ((level - 100e-6) / 50e-6) ** 2,
                top=150e-6, kick=2e-6, columns=None):
    """A triangle record like the bench's: 8 periods at 50 uA, then 10 uA a period up to top and back.

    Sample k is held as input(t_k - lag_of(level)) + static(level), which out settles to from the
    keep-alive level with a time constant of READ_TAU after p2 rises. i(vin) dips by kick when p1c
    falls, as the cell's input impedance steps. Returns the sample instants, their input levels and
    the held values.
    """
    count = 8 + 2 * round((top - 50e-6) / 10e-6)
    starts = np.arange(count + 2) * PERIOD
    offset = PERIOD / 2 + DELAY + EDGE / 2
    corner = 8 * PERIOD + offset - PERIOD / 2
    rise_time = (top - 50e-6) / 10e-6 * PERIOD
    triangle = ([0.0, corner, corner + rise_time, corner + 2 * rise_time], [50e-6, 50e-6, top, 50e-6])

    def source(times):
        return np.interp(times, *triangle)

    instants = starts[:count] + offset
    reads = starts[1 : count + 1] + EDGE / 2 + DELAY
    levels = source(instants)
    held = np.array([source(instant - lag_of(level)) + static(level) for instant, level in zip(instants, levels)])

    t = np.arange(0.0, reads[-1] + 5e-9, STEP)
    clk, p1, p1c, p2 = [], [(0.0, 0)], [(0.0, 0)], [(0.0, VDD)]
    for start in starts:
        clk += [(start, 0), (start + EDGE, VDD), (start + PERIOD / 2, VDD), (start + PERIOD / 2 + EDGE, 0)]
        on, off = start + DELAY + 3e-9, start + PERIOD / 2 + DELAY
        p1 += [(on, 0), (on + EDGE, VDD), (off, VDD), (off + EDGE, 0)]
        p1c += [(on, 0), (on + EDGE, VDD), (off - EPSILON, VDD), (off - EPSILON + EDGE, 0)]
        p2 += [(start + DELAY + 2e-9, VDD), (start + DELAY + 2e-9 + EDGE, 0), (off + P2_DELAY, 0), (off + P2_DELAY + EDGE, VDD)]

    def pwl(points):
        times, values = np.array(points).T
        return np.interp(t, times, values)

    current_in = source(t)
    for fall in starts[:count + 1] + PERIOD / 2 + DELAY - EPSILON:
        after = t >= fall
        current_in[after] -= kick * np.exp(-(t[after] - fall) / 3e-9)
    current_out = np.full_like(t, KEEP_ALIVE)
    for instant, value in zip(instants, held):
        rise = instant - EDGE / 2 + P2_DELAY + EDGE / 2
        window = (t >= rise) & (t < rise + PERIOD / 2)
        current_out[window] = value + (KEEP_ALIVE - value) * np.exp(-(t[window] - rise) / READ_TAU)

    signals = {"v(clk)": pwl(clk), "v(xdut.p1)": pwl(p1), "v(xdut.p1c)": pwl(p1c), "v(xdut.p2)": pwl(p2),
               "i(vin)": current_in, "i(vdiode)": current_out}
    names = columns or list(signals)
    with open(path, "w") as out:
        out.write(" time " + " ".join(names) + "\n")
        for row in zip(t, *(signals[name] for name in names)):
            out.write(" ".join(f"{value:.15e}" for value in row) + "\n")
    return instants, levels, held


def measured(tmp_path, monkeypatch, **settings):
    ramp_record(tmp_path / "aperture.dat", **settings)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", str(VDD))
    return dict(post_aperture.measure())


def test_a_fixed_lag_is_read_whatever_the_static_error(tmp_path, monkeypatch):
    found = measured(tmp_path, monkeypatch, lag_of=lambda level: 6.4e-9)
    assert found["aperture_delay_ns"] == pytest.approx(6.4, abs=0.01)
    assert found["lag_100ua_ns"] == pytest.approx(6.4, abs=0.01)
    assert found["aperture_change_ns"] == pytest.approx(0, abs=0.01)


@pytest.mark.parametrize("falling", [True, False])
def test_a_lag_that_changes_with_the_current_in_either_direction(tmp_path, monkeypatch, falling):
    # 7 to 5 ns over 50 to 150 uA, or 5 to 7 ns; the samples span 55 to 145 uA
    sign = -1 if falling else 1
    found = measured(tmp_path, monkeypatch, lag_of=lambda level: 6e-9 + sign * 2e-9 * (level - 100e-6) / 100e-6)
    assert found["lag_100ua_ns"] == pytest.approx(6.0, abs=0.02)
    assert found["lag_130ua_ns"] == pytest.approx(6.0 + sign * 0.6, abs=0.02)
    assert found["aperture_change_ns"] == pytest.approx(1.0, abs=0.02)
    assert found["aperture_delay_ns"] == pytest.approx(6.9, abs=0.02)


def test_a_lead_reads_negative(tmp_path, monkeypatch):
    found = measured(tmp_path, monkeypatch, lag_of=lambda level: -2e-9)
    assert found["aperture_delay_ns"] == pytest.approx(-2.0, abs=0.01)


def test_the_read_settles_from_the_keep_alive_level(tmp_path, monkeypatch):
    # The farthest level from the keep-alive level sets the worst read, 50 uA away at 50 uA of input
    instants, levels, held = ramp_record(tmp_path / "aperture.dat", lag_of=lambda level: 6e-9)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", str(VDD))
    settled = instants > 8 * PERIOD
    expected = READ_TAU * np.log(np.max(np.abs(KEEP_ALIVE - held[settled])) / 200e-9) * 1e9
    assert dict(post_aperture.measure())["read_settling_ns"] == pytest.approx(expected, abs=0.05)


@pytest.mark.parametrize("order", [1, -1])
def test_the_delay_is_the_lag_of_greatest_magnitude_in_either_order(order):
    assert aperture_delay([5.5e-9, 7.0e-9, 6.0e-9][::order]) == 7.0e-9
    assert aperture_delay([1e-9, -3e-9, 2e-9][::order]) == -3e-9


def test_lag_from_known_sides():
    levels = np.array([50e-6, 100e-6, 150e-6])
    slope = 1e8
    rising = (levels, -0.5e-6 - slope * 6e-9 + 0 * levels, np.full(3, slope))
    falling = (levels, -0.5e-6 + slope * 6e-9 + 0 * levels, np.full(3, -slope))
    assert lag(75e-6, rising, falling) == pytest.approx(6e-9)
    with pytest.raises(MeasurementError, match="outside the rising samples"):
        lag(160e-6, rising, falling)


def test_sides_need_both_ramps():
    with pytest.raises(MeasurementError, match="0 falling samples"):
        sides([50e-6, 60e-6, 70e-6], [0, 0, 0], [1e8, 1e8, 1e8])
    with pytest.raises(MeasurementError, match="on no ramp"):
        sides([50e-6, 60e-6, 60e-6, 50e-6], [0] * 4, [1e8, 1e6, -1e8, -1e8])
    with pytest.raises(MeasurementError, match="not finite"):
        sides([50e-6, 60e-6], [0, np.nan], [1e8, -1e8])


@pytest.mark.parametrize(
    "settings, says",
    [
        ({"lag_of": lambda level: 6e-9, "top": 50e-6}, "no sample after 8 periods"),
        ({"lag_of": lambda level: 6e-9, "columns": ["v(clk)", "v(xdut.p1)", "v(xdut.p1c)", "v(xdut.p2)", "i(vdiode)"]}, "no column i\\(vin\\)"),
        ({"lag_of": lambda level: 6e-9, "top": 100e-6}, "outside the"),
    ],
)
def test_records_that_hold_no_lag_fail(tmp_path, monkeypatch, settings, says):
    with pytest.raises(MeasurementError, match=says):
        measured(tmp_path, monkeypatch, **settings)


def test_the_slope_comes_from_the_neighbours_on_the_same_ramp():
    # Inputs a period apart up a ramp of 1 uA a period to a corner half a period after the third sample
    instants = np.arange(5) * 100e-9 + 2e-9
    inputs = np.array([50.0, 51.0, 52.0, 52.0, 51.0]) * 1e-6
    values, slopes = ramp_at_instants(instants, inputs, instants - 2e-9)
    assert slopes == pytest.approx([10.0, 10.0, 10.0, -10.0, -10.0])
    assert values == pytest.approx(inputs + slopes * 2e-9)


def test_unequal_samples_need_their_instants():
    with pytest.raises(MeasurementError, match="two or more samples"):
        ramp_at_instants([1e-6], [50e-6], [0.99e-6])
    with pytest.raises(MeasurementError, match="two or more samples"):
        ramp_at_instants([1e-6, 1.1e-6], [50e-6], [0.99e-6, 1.09e-6])


def test_a_missing_record_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", str(VDD))
    with pytest.raises(MeasurementError, match="aperture.dat is missing"):
        post_aperture.measure()


def test_read_settling_needs_one_p2_rise_a_read(tmp_path):
    ramp_record(tmp_path / "aperture.dat", lag_of=lambda level: 6e-9)
    wave = read(tmp_path / "aperture.dat")
    instant = 8 * PERIOD + PERIOD / 2 + DELAY + EDGE / 2
    with pytest.raises(MeasurementError, match="p2 rises 0 times"):
        read_settling(wave, VDD, [instant], [instant + 1e-9])
