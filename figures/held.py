"""The sampling convention: inputs at each fall of p1, held values in the following phase 2."""

import numpy as np

from figures import MeasurementError
from figures.waves import at, crossings

INPUT_LEAD = 1e-9


def pairs(wave, vdd, clk="v(clk)", p1="v(xdut.p1)", iin="i(vin)", iout="i(vdiode)"):
    """(sample_time, input, held) for every complete period, in amperes.

    The input is i(vin) 1 ns before p1 starts to fall (crosses 90% of vdd), the current that
    enters the cell (vin runs from sense to in). Within the edge the switch's charge kicks
    sum and draws a spike of several uA from the 0.5 pF of the sense mirror, which is no part
    of the signal; 1 ns moves a full-range input at 1.1 MHz by under 0.2 uA. The held value is
    i(vdiode) at the read instant, the current that the load's diode takes, which the comparator
    copies; the current that leaves out also charges the load capacitance. The read instant is the next rise of clk plus the delay from the fall of
    clk to the fall of p1, where a second cell on the inverted clock would sample.
    """
    t = wave["time"]
    instants, reads, edge_starts = sample_times(wave, vdd, clk, p1)
    return instants, at(t, wave[iin], edge_starts - INPUT_LEAD), at(t, wave[iout], reads)


def sample_times(wave, vdd, clk="v(clk)", p1="v(xdut.p1)"):
    """(sampling instant, read instant, start of the p1 edge) of every complete period, as pairs() takes them."""
    t = wave["time"]
    level = vdd / 2
    clk_falls = crossings(t, wave[clk], level, rising=False)
    clk_rises = crossings(t, wave[clk], level, rising=True)
    p1_falls = crossings(t, wave[p1], level, rising=False)
    p1_starts = crossings(t, wave[p1], 0.9 * vdd, rising=False)

    samples = []
    for instant in p1_falls:
        before = clk_falls[clk_falls <= instant]
        after = clk_rises[clk_rises > instant]
        if not len(before) or not len(after):
            continue
        delay = instant - before[-1]
        read = after[0] + delay
        # p1 must fall inside the low half of clk, or the fall belongs to no clk edge
        if read > t[-1] or np.any((clk_rises > before[-1]) & (clk_rises < instant)):
            continue
        starts = p1_starts[p1_starts <= instant]
        if not len(starts):
            continue
        samples.append((instant, read, starts[-1]))
    if not samples:
        raise MeasurementError(f"{wave.source} holds no complete period (p1 falls {len(p1_falls)}, clk falls {len(clk_falls)})")

    instants = np.array([instant for instant, _, _ in samples])
    reads = np.array([read for _, read, _ in samples])
    edge_starts = np.array([start for _, _, start in samples])
    return instants, reads, edge_starts


def after_periods(wave, vdd, instants, periods, clk="v(clk)"):
    """Mask of the sample instants later than the first given number of clk periods."""
    rises = crossings(wave["time"], wave[clk], vdd / 2, rising=True)
    if len(rises) <= periods:
        raise MeasurementError(f"{wave.source} has {len(rises)} clk periods, not more than {periods}")
    mask = instants > rises[periods]
    if not mask.any():
        raise MeasurementError(f"{wave.source} holds no sample after {periods} periods")
    return mask


def settled_pairs(wave, vdd, skip):
    """pairs() of the samples later than the first skip clk periods."""
    instants, inputs, held = pairs(wave, vdd)
    settled = after_periods(wave, vdd, instants, skip)
    return instants[settled], inputs[settled], held[settled]


def settled_samples(wave, vdd, skip):
    """pairs() with each sample's read instant and the start of its p1 edge, for the samples later than the first skip clk periods."""
    instants, inputs, held = pairs(wave, vdd)
    _, reads, edge_starts = sample_times(wave, vdd)
    settled = after_periods(wave, vdd, instants, skip)
    return instants[settled], inputs[settled], held[settled], reads[settled], edge_starts[settled]


def periods(wave, vdd, instants, clk="v(clk)"):
    """Length of the clk period around each sample instant, from the rise before to the rise after."""
    rises = crossings(wave["time"], wave[clk], vdd / 2, rising=True)
    lengths = []
    for instant in instants:
        before, after = rises[rises < instant], rises[rises > instant]
        if not len(before) or not len(after):
            raise MeasurementError(f"the sample at {instant:.4g} s has no clk rise on one side")
        lengths.append(after[0] - before[-1])
    return np.array(lengths)


def errors(inputs, held, minimum, what):
    """held - input of equal records of at least minimum samples, all finite."""
    inputs, held = np.asarray(inputs, float), np.asarray(held, float)
    if inputs.shape != held.shape or inputs.size < minimum:
        raise MeasurementError(f"the {what} needs held and input records of equal length, {minimum} or more")
    error = held - inputs
    if not np.all(np.isfinite(error)):
        raise MeasurementError(f"an {what} sample is not finite")
    return error
