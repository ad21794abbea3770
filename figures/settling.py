"""Settling error: the held value right after a step against the same level held long."""

import numpy as np

from figures import MeasurementError
from figures.waves import at


def settling_error(step_held, reference_held):
    """Worst |step - reference| over the up and down steps, in nA."""
    step, reference = np.asarray(step_held, float), np.asarray(reference_held, float)
    if step.shape != (2,) or reference.shape != (2,):
        raise MeasurementError("settling needs two held values (up, down) after the step and two references")
    if not (np.all(np.isfinite(step)) and np.all(np.isfinite(reference))):
        raise MeasurementError("a settling value is not finite")
    return float(np.max(np.abs(step - reference)) * 1e9)


def find_steps(instants, inputs, periods, reads, trace):
    """Indices (up step, up reference, down step, down reference) of a settling record.

    A step sample is the first after an input change of more than half the record's input
    range. A reference sample lies in a clk period at least 1.5 times the median one, at the
    input level of its step. The source's current, trace as (time, current), must make no such
    change from the step's sampling instant to the read of its reference, or hold feedthrough
    of the change lands on a held value that the figure compares.
    """
    inputs, periods, reads = np.asarray(inputs, float), np.asarray(periods, float), np.asarray(reads, float)
    span = inputs.max() - inputs.min()
    if len(inputs) < 3 or span <= 0:
        raise MeasurementError("the settling record holds no step")
    if reads.shape != inputs.shape:
        raise MeasurementError("the settling record needs a read instant for every sample")
    change = np.diff(inputs)
    ups = np.nonzero(change > span / 2)[0] + 1
    downs = np.nonzero(change < -span / 2)[0] + 1
    if len(ups) != 1 or len(downs) != 1:
        raise MeasurementError(f"the settling record holds {len(ups)} steps up and {len(downs)} down, not one each")
    stretched = np.nonzero(periods > 1.5 * np.median(periods))[0]
    found = []
    for step in (ups[0], downs[0]):
        same = [k for k in stretched if k > step and abs(inputs[k] - inputs[step]) < 0.01 * span]
        if len(same) != 1:
            raise MeasurementError(f"{len(same)} stretched periods follow the step at {instants[step]:.4g} s at its level, not one")
        still(trace, instants[step], reads[same[0]], span / 2)
        found += [step, same[0]]
    return tuple(found)


def still(trace, start, end, reach):
    """Fails if the source's current leaves its level at start by more than reach before end."""
    time, current = (np.asarray(values, float) for values in trace)
    inside = (time > start) & (time < end)
    times = np.concatenate([[start], time[inside], [end]])
    values = np.concatenate([at(time, current, start), current[inside], at(time, current, end)])
    moved = np.nonzero(np.abs(values - values[0]) > reach)[0]
    if len(moved):
        raise MeasurementError(f"the input changes at {times[moved[0]]:.4g} s, between the step sampled at {start:.4g} s "
                               f"and the read of its reference at {end:.4g} s")
