"""feedthrough.held_shift_na from the flat, up and down records of the feedthrough bench."""

from figures import MeasurementError, post
from figures.feedthrough import held_shift, worst_shift
from figures.waves import read


def measure():
    folder, vdd = post.folder(), post.vdd()
    flat = read(folder / "feedthrough_flat.dat")
    shifts = {}
    for name, sign in (("up", 1), ("down", -1)):
        shift, size = held_shift(flat, read(folder / f"feedthrough_{name}.dat"), vdd)
        if size * sign < 0:
            raise MeasurementError(f"the {name} record steps the input by {size * 1e6:.3g} uA")
        shifts[name] = shift
    return [
        ("held_shift_na", worst_shift(shifts["up"], shifts["down"])),
        ("up_shift_na", shifts["up"] * 1e9),
        ("down_shift_na", shifts["down"] * 1e9),
    ]


if __name__ == "__main__":
    post.main(measure)
