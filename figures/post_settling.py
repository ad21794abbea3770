"""settling.error_na from settling.dat: each step's first held value against its stretched-period reference."""

from figures import post
from figures.held import periods, settled_samples
from figures.settling import find_steps, settling_error
from figures.waves import read

STARTUP_PERIODS = 4

# The ideal source's own current, free of the switches' spikes that i(vin) carries
SOURCE = "@isense[current]"


def measure():
    wave = read(post.folder() / "settling.dat")
    vdd = post.vdd()

    # The bench holds its first level for 8 periods; start-up samples before that are no step
    instants, inputs, held, reads, _ = settled_samples(wave, vdd, STARTUP_PERIODS)

    trace = (wave["time"], wave[SOURCE])
    up, up_reference, down, down_reference = find_steps(instants, inputs, periods(wave, vdd, instants), reads, trace)
    return [
        ("error_na", settling_error([held[up], held[down]], [held[up_reference], held[down_reference]])),
        ("up_error_na", (held[up] - held[up_reference]) * 1e9),
        ("down_error_na", (held[down] - held[down_reference]) * 1e9),
    ]


if __name__ == "__main__":
    post.main(measure)
