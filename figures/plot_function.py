"""Held samples of the function bench, printed and plotted for make sim."""

import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

from figures import MeasurementError
from figures.held import settled_pairs
from figures.post_function import STARTUP_PERIODS
from figures.waves import read


def main(data, picture, vdd=1.8):
    wave = read(data)
    instants, inputs, held = settled_pairs(wave, vdd, STARTUP_PERIODS)
    print(f"{'sample_us':>10} {'input_ua':>10} {'held_ua':>10} {'error_ua':>10}")
    for instant, given, kept in zip(instants, inputs, held):
        print(f"{instant * 1e6:10.3f} {given * 1e6:10.3f} {kept * 1e6:10.3f} {(kept - given) * 1e6:10.3f}")

    figure, (top, bottom) = plt.subplots(2, 1, figsize=(6, 4.5), sharex=True)
    top.plot(instants * 1e6, inputs * 1e6, "-", lw=0.8, color="0.5", label="input, at the sampling instant")
    top.plot(instants * 1e6, held * 1e6, "o", ms=3, label="held, at the read instant")
    top.set_ylabel("current (uA)")
    top.legend(fontsize=7, loc="upper right")
    bottom.plot(instants * 1e6, (held - inputs) * 1e6, "o-", ms=3)
    bottom.set_ylabel("held - input (uA)")
    bottom.set_xlabel("time (us)")
    bottom.set_xlim(instants[0] * 1e6 - 0.1, instants[-1] * 1e6 + 0.1)
    top.set_title("pacsi, full-range sine at tt (extracted core)", fontsize=9)
    figure.tight_layout()
    figure.savefig(picture, dpi=90)


if __name__ == "__main__":
    try:
        main(*sys.argv[1:3])
    except (MeasurementError, TypeError) as error:
        print(f"plot_function: {error}", file=sys.stderr)
        sys.exit(1)
