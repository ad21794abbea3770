"""Synthetic bench records with known held samples, written as ngspice wrdata would."""

import numpy as np

PERIOD = 100e-9
EDGE = 0.5e-9
DELAY = 3e-9
VDD = 1.8
KEEP_ALIVE = 100e-6


def _pwl(points, times):
    t, v = np.array(points).T
    return np.interp(times, t, v)


def record(path, inputs, helds, lengths=None, copies=()):
    """Write a record whose sample k has input inputs[k] at the fall of p1 and held value
    helds[k] at its read instant. lengths gives each clk period; copies adds (inputs, helds)
    pairs as i(vin2), i(vdiode2) and so on. Returns the sample and read instants."""
    count = len(inputs)
    lengths = list(lengths) if lengths is not None else [PERIOD] * count
    starts = np.concatenate([[0.0], np.cumsum(lengths)])
    clk, p1 = [], []
    for start, length in zip(starts, [*lengths, PERIOD]):
        clk += [(start, 0), (start + EDGE, VDD), (start + length / 2, VDD), (start + length / 2 + EDGE, 0)]
        p1 += [(start + DELAY + 1e-9, 0), (start + DELAY + 1e-9 + EDGE, VDD), (start + length / 2 + DELAY, VDD), (start + length / 2 + DELAY + EDGE, 0)]
    p1 = [(0.0, 0)] + p1
    samples = starts[:count] + np.array(lengths) / 2 + DELAY + EDGE / 2
    reads = starts[1 : count + 1] + EDGE / 2 + DELAY
    end = reads[-1] + 5e-9

    def current_in(values):
        points = []
        for k, value in enumerate(values):
            points += [(starts[k] + 2e-9, value), (starts[k + 1] + 1e-9, value)]
        return [(0.0, values[0]), *points]

    def current_out(values):
        points = [(0.0, KEEP_ALIVE)]
        for read, value in zip(reads, values):
            points += [(read - 30e-9, KEEP_ALIVE), (read - 29.5e-9, value), (read + 2e-9, value), (read + 2.5e-9, KEEP_ALIVE)]
        return points

    signals = {"v(clk)": clk, "v(xdut.p1)": p1, "i(vin)": current_in(inputs), "i(vdiode)": current_out(helds)}
    for number, (copy_inputs, copy_helds) in enumerate(copies, start=2):
        signals[f"i(vin{number})"] = current_in(copy_inputs)
        signals[f"i(vdiode{number})"] = current_out(copy_helds)
    times = np.unique(np.concatenate([[0.0, end], *[np.array(points)[:, 0] for points in signals.values()]]))
    times = times[times <= end]
    columns = [times] + [_pwl(points, times) for points in signals.values()]
    with open(path, "w") as out:
        out.write(" time " + " ".join(signals) + "\n")
        for row in zip(*columns):
            out.write(" ".join(f"{value:.12e}" for value in row) + "\n")
    return samples, reads
