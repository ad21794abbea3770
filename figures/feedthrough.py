"""Hold feedthrough: the held value read after an input step on phase 2, against the same read without the step."""

import numpy as np

from figures import MeasurementError
from figures.held import pairs, sample_times
from figures.waves import at

# A record whose input departs from the flat one by less holds no step
SMALLEST_STEP = 10e-6

# A full-span step crosses the span, 50 to 150 uA. i(vin) steps about 1 uA less than the source,
# since the sense mirror's 100 kOhm takes more at the higher level.
FULL_STEP = 90e-6
INSTANT_SLIP = 1e-9


def step_instant(flat, stepped):
    """Time and size of the input step: where i(vin) of the stepped record first departs from the flat
    one by half of their difference at the end."""
    t = stepped["time"]
    common = t <= flat["time"][-1]
    if common.sum() < 2:
        raise MeasurementError(f"{stepped.source} and {flat.source} share no stretch of time")
    t = t[common]
    difference = stepped["i(vin)"][common] - at(flat["time"], flat["i(vin)"], t)
    size = difference[-1]
    if abs(size) < SMALLEST_STEP:
        raise MeasurementError(f"{stepped.source} holds no input step against {flat.source} ({size * 1e6:.3g} uA at the end)")
    first = np.nonzero(np.abs(difference) > abs(size) / 2)[0][0]
    return t[first], size


def held_shift(flat, stepped, vdd):
    """held(stepped) - held(flat) at the first read after the input step, and the step's size, in amperes.

    The step must come after that read's sampling instant, so that it falls on the phase 2 in which the
    value is held and read. The samples of both records up to that read must line up.
    """
    when, size = step_instant(flat, stepped)
    flat_instants, _, flat_held = pairs(flat, vdd)
    instants, _, held = pairs(stepped, vdd)
    _, reads, _ = sample_times(stepped, vdd)
    later = np.nonzero(reads > when)[0]
    if not len(later):
        raise MeasurementError(f"no read of {stepped.source} follows its input step at {when:.4g} s")
    k = later[0]
    if instants[k] >= when:
        raise MeasurementError(f"the input step at {when:.4g} s comes before the sample at {instants[k]:.4g} s, not on its phase 2")
    if len(flat_instants) <= k or np.any(np.abs(flat_instants[: k + 1] - instants[: k + 1]) > INSTANT_SLIP):
        raise MeasurementError(f"the samples of {stepped.source} and {flat.source} do not line up up to the read after the step")
    return held[k] - flat_held[k], size


def worst_shift(up, down):
    """Larger magnitude of the two held shifts, in nA."""
    shifts = np.array([up, down], float)
    if not np.all(np.isfinite(shifts)):
        raise MeasurementError("a held shift is not finite")
    return float(np.max(np.abs(shifts)) * 1e9)
