"""feedthrough.held_shift_na from the up and down records of the feedthrough bench, each against the flat record at its starting level."""

from figures import MeasurementError, post
from figures.feedthrough import FULL_STEP, held_shift, worst_shift
from figures.waves import read


def measure():
    folder, vdd = post.folder(), post.vdd()
    shifts = {}
    for name, flat, sign in (("up", "flat_low", 1), ("down", "flat_high", -1)):
        shift, size = held_shift(read(folder / f"feedthrough_{flat}.dat"), read(folder / f"feedthrough_{name}.dat"), vdd)
        if size * sign < FULL_STEP:
            raise MeasurementError(f"the {name} record steps the input by {size * 1e6:.3g} uA, not across the span")
        shifts[name] = shift
    return [
        ("held_shift_na", worst_shift(shifts["up"], shifts["down"])),
        ("up_shift_na", shifts["up"] * 1e9),
        ("down_shift_na", shifts["down"] * 1e9),
    ]


if __name__ == "__main__":
    post.main(measure)
