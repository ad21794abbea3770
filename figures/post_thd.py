"""thd.thd_dbc from thd.dat: 64 held samples after 8 periods, at the bins of the bench's tone."""

import os

from figures import MeasurementError, post
from figures.held import after_periods, pairs, periods
from figures.thd import record_cycles, thd_dbc
from figures.waves import read

SETTLE_PERIODS = 8
SAMPLES = 64
AMPLITUDE = 25e-6

# The deck's default ftone, the specification's 7 cycles in 64 samples at 10 MS/s
TONE = 1.09375e6
CYCLES = 7


def tone():
    """The bench's tone in Hz, from SIGNOFF_FTONE where a row sets ftone."""
    value = os.environ.get("SIGNOFF_FTONE", "")
    if not value:
        return TONE
    try:
        return float(value)
    except ValueError:
        raise MeasurementError(f"SIGNOFF_FTONE is {value}, not a number") from None


def measure():
    wave = read(post.folder() / "thd.dat")
    vdd = post.vdd()
    instants, _, held = pairs(wave, vdd)
    settled = after_periods(wave, vdd, instants, SETTLE_PERIODS)
    instants, held = instants[settled], held[settled]
    if len(held) < SAMPLES:
        raise MeasurementError(f"thd.dat holds {len(held)} held samples after {SETTLE_PERIODS} periods, not {SAMPLES}")
    cycles = record_cycles(tone(), periods(wave, vdd, instants[:SAMPLES]), SAMPLES)
    return [("thd_dbc", thd_dbc(held[:SAMPLES], cycles, SAMPLES)), ("cycles", cycles)]


if __name__ == "__main__":
    post.main(measure)
