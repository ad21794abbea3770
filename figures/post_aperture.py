"""aperture.aperture_delay_ns and aperture_change_ns from aperture.dat: held samples of a rising and a falling ramp."""

import numpy as np

from figures import post
from figures.aperture import aperture_delay, lag, ramp_at_instants, read_settling, shared_levels, sides
from figures.held import INPUT_LEAD, errors, settled_samples
from figures.waves import read

SETTLE_PERIODS = 8

# Levels of i(vin), which runs 5 to 8 uA under the source's triangle, since in sits near 0.65 V
# across the sense mirror's 100 kOhm. The samples span about 48 to 138 uA.
LEVELS = np.arange(60e-6, 131e-6, 10e-6)
CHANGE_LEVELS = (75e-6, 125e-6)


def measure():
    wave = read(post.folder() / "aperture.dat")
    vdd = post.vdd()
    instants, inputs, held, reads, edge_starts = settled_samples(wave, vdd, SETTLE_PERIODS)

    inputs, slopes = ramp_at_instants(instants, inputs, edge_starts - INPUT_LEAD)
    rising, falling = sides(inputs, errors(inputs, held, 4, "aperture"), slopes)
    lags = [lag(level, rising, falling) for level in LEVELS]
    low, high = (lag(level, rising, falling) for level in CHANGE_LEVELS)

    # The greatest lag at any sampled level, not the lag at 100 uA, since the row must bound it over
    # the whole range, and the lag rises toward either end (g_mf falls at the bottom, R_on(Sf) rises at the top)
    everywhere = [lag(level, rising, falling) for level in shared_levels(rising, falling)]
    found = [
        ("aperture_delay_ns", aperture_delay(everywhere) * 1e9),
        ("aperture_change_ns", abs(high - low) * 1e9),
    ]
    found += [(f"lag_{level * 1e6:.0f}ua_ns", value * 1e9) for level, value in zip(LEVELS, lags)]
    found.append(("read_settling_ns", read_settling(wave, vdd, instants, reads) * 1e9))
    return found


if __name__ == "__main__":
    post.main(measure)
