"""Aperture delay: how far the held value lags the input at the sampling instant."""

import numpy as np

from figures import MeasurementError
from figures.waves import at, crossings

READ_BAND = 200e-9


def ramp_at_instants(instants, inputs, input_times):
    """(input, slope) at each sampling instant, in A and A/s.

    The inputs are read as every bench reads them, INPUT_LEAD before p1 starts to fall. The slope
    comes from the inputs of the neighbouring samples, a period apart, so that the kicks of the
    phase edges, which repeat each period at nearly the same level, fall out of it. Where a corner
    of the triangle lies between a sample and one neighbour, the two differences disagree, and the
    steeper one, to the neighbour on the same ramp, is taken. Each input is then carried along its
    slope to the sampling instant.
    """
    instants, inputs, input_times = (np.asarray(values, float) for values in (instants, inputs, input_times))
    if not instants.shape == inputs.shape == input_times.shape or instants.ndim != 1 or len(instants) < 2:
        raise MeasurementError("the aperture record needs two or more samples, each with its input and its input's instant")
    steps = np.diff(inputs) / np.diff(input_times)
    slopes = []
    for k in range(len(inputs)):
        near = steps[max(k - 1, 0) : k + 1]
        steep = near[np.argmax(np.abs(near))]
        agree = len(near) == 2 and near[0] * near[1] > 0 and np.min(np.abs(near)) >= 0.75 * np.max(np.abs(near))
        slopes.append(np.mean(near) if agree else steep)
    slopes = np.array(slopes)
    return inputs + slopes * (instants - input_times), slopes


def sides(levels, errors, slopes):
    """The rising and the falling samples, each (levels, errors, slopes) in order of level.

    Every sample must lie on a ramp, at least half as steep as the median one.
    """
    levels, errors, slopes = (np.asarray(values, float) for values in (levels, errors, slopes))
    if not levels.shape == errors.shape == slopes.shape or levels.ndim != 1:
        raise MeasurementError("the aperture record needs a level, an error and a slope for every sample")
    if not (np.all(np.isfinite(levels)) and np.all(np.isfinite(errors)) and np.all(np.isfinite(slopes))):
        raise MeasurementError("an aperture sample is not finite")
    if not len(slopes):
        raise MeasurementError("the aperture record holds no sample")
    flat = np.abs(slopes) < 0.5 * np.median(np.abs(slopes))
    if np.any(flat) or not np.median(np.abs(slopes)) > 0:
        raise MeasurementError(f"{np.count_nonzero(flat)} of {len(slopes)} aperture samples lie on no ramp")
    found = []
    for name, mask in (("rising", slopes > 0), ("falling", slopes < 0)):
        order = np.argsort(levels[mask])
        side = tuple(values[mask][order] for values in (levels, errors, slopes))
        if len(order) < 2 or np.any(np.diff(side[0]) <= 0):
            raise MeasurementError(f"the aperture record holds {len(order)} {name} samples, not two or more at distinct levels")
        found.append(side)
    return tuple(found)


def lag(level, rising, falling):
    """Lag in s at one input level, from the rising and falling samples interpolated there.

    On either side held - input = e_static - slope * lag, so e_static cancels in the difference.
    """
    ends = []
    for name, (levels, errors, slopes) in (("rising", rising), ("falling", falling)):
        if not levels[0] <= level <= levels[-1]:
            raise MeasurementError(f"{level * 1e6:.4g} uA lies outside the {name} samples, {levels[0] * 1e6:.4g} to {levels[-1] * 1e6:.4g} uA")
        ends.append((np.interp(level, levels, errors), np.interp(level, levels, slopes)))
    (error_rise, slope_rise), (error_fall, slope_fall) = ends
    return -(error_rise - error_fall) / (slope_rise - slope_fall)


def shared_levels(rising, falling):
    """Levels of every sample where both sides have samples on either side of it."""
    low, high = max(rising[0][0], falling[0][0]), min(rising[0][-1], falling[0][-1])
    levels = np.unique(np.concatenate([rising[0], falling[0]]))
    levels = levels[(levels >= low) & (levels <= high)]
    if not len(levels):
        raise MeasurementError(f"the rising and falling samples share no level ({rising[0][0] * 1e6:.4g} to {rising[0][-1] * 1e6:.4g} uA against {falling[0][0] * 1e6:.4g} to {falling[0][-1] * 1e6:.4g} uA)")
    return levels


def aperture_delay(lags):
    """The lag of greatest magnitude, with its sign."""
    lags = np.asarray(lags, float)
    if not lags.size or not np.all(np.isfinite(lags)):
        raise MeasurementError("the aperture delay needs one or more finite lags")
    return float(lags[np.argmax(np.abs(lags))])


def read_settling(wave, vdd, instants, reads, p2="v(xdut.p2)", iout="i(vdiode)", band=READ_BAND):
    """Worst time in s from the rise of p2 until i(vdiode) stays within band of its value at the read instant."""
    t, current = wave["time"], wave[iout]
    rises = crossings(t, wave[p2], vdd / 2, rising=True)
    worst = None
    for instant, read in zip(instants, reads):
        rise = rises[(rises > instant) & (rises < read)]
        if len(rise) != 1:
            raise MeasurementError(f"{wave.source}: p2 rises {len(rise)} times between the sample at {instant:.4g} s and its read")
        inside = (t > rise[0]) & (t < read)
        times = np.concatenate([rise, t[inside], [read]])
        held = at(t, current, np.array([read]))[0]
        deviation = np.abs(at(t, current, times) - held)
        outside = np.nonzero(deviation > band)[0]
        settled = rise[0]
        if len(outside):
            k = outside[-1]
            settled = np.interp(band, deviation[[k + 1, k]], times[[k + 1, k]])
        worst = max(worst or 0.0, settled - rise[0])
    if worst is None:
        raise MeasurementError(f"{wave.source} holds no read to settle")
    return worst
