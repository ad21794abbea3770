"""injection.ratio from injection.dat: copy 1 is the two-step cell, copy 2 opens both switches together."""

from figures import post
from figures.held import after_periods, pairs
from figures.injection import ratio, spread, staircase_levels
from figures.waves import read

LEVELS = 11
STEP = 10e-6
STARTUP_PERIODS = 4


def copy_spread(wave, vdd, iin, iout):
    instants, inputs, held = pairs(wave, vdd, iin=iin, iout=iout)
    settled = after_periods(wave, vdd, instants, STARTUP_PERIODS)
    inputs, held = inputs[settled], held[settled]
    last = staircase_levels(inputs, LEVELS, STEP)
    return spread(inputs[last], held[last])


def measure():
    wave = read(post.folder() / "injection.dat")
    vdd = post.vdd()
    two_step = copy_spread(wave, vdd, "i(vin)", "i(vdiode)")
    both = copy_spread(wave, vdd, "i(vin2)", "i(vdiode2)")
    return [("ratio", ratio(both, two_step)), ("spread_two_step_na", two_step * 1e9), ("spread_both_na", both * 1e9)]


if __name__ == "__main__":
    post.main(measure)
