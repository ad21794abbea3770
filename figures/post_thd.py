"""thd.thd_dbc from thd.dat: 64 held samples of 7 cycles after 8 periods."""

from figures import MeasurementError, post
from figures.held import after_periods, pairs
from figures.thd import thd_dbc
from figures.waves import read

SETTLE_PERIODS = 8
SAMPLES = 64
CYCLES = 7
AMPLITUDE = 25e-6


def measure():
    wave = read(post.folder() / "thd.dat")
    vdd = post.vdd()
    instants, _, held = pairs(wave, vdd)
    held = held[after_periods(wave, vdd, instants, SETTLE_PERIODS)]
    if len(held) < SAMPLES:
        raise MeasurementError(f"thd.dat holds {len(held)} held samples after {SETTLE_PERIODS} periods, not {SAMPLES}")
    return [("thd_dbc", thd_dbc(held[:SAMPLES], CYCLES, SAMPLES))]


if __name__ == "__main__":
    post.main(measure)
