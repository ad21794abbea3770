"""Sampled-noise estimate from ngspice .noise spectra."""

import re

import numpy as np

from figures import MeasurementError

SAMPLED_BAND = (1e5, 1e11)


def integrate(frequency, density, low=SAMPLED_BAND[0], high=SAMPLED_BAND[1]):
    """rms value of a density per sqrt(Hz) between low and high (trapezoid on its square)."""
    frequency, density = np.asarray(frequency, float), np.asarray(density)
    if frequency.shape != density.shape or frequency.size < 2:
        raise MeasurementError("the noise integral needs equal frequency and density vectors")
    if np.iscomplexobj(density) or not np.all(np.isfinite(density)) or np.any(density < 0):
        raise MeasurementError("a noise density is complex, negative or not finite")
    if np.any(np.diff(frequency) <= 0):
        raise MeasurementError("the noise frequencies do not increase")
    if not low < high or low < frequency[0] * (1 - 1e-9) or high > frequency[-1] * (1 + 1e-9):
        raise MeasurementError(f"the spectrum ({frequency[0]:.3g} to {frequency[-1]:.3g} Hz) does not cover {low:.3g} to {high:.3g} Hz")
    power = density**2
    inside = (frequency > low) & (frequency < high)
    ends = np.exp(np.interp(np.log([low, high]), np.log(frequency), np.log(np.maximum(power, 1e-300))))
    points = np.concatenate([[low], frequency[inside], [high]])
    values = np.concatenate([[ends[0]], power[inside], [ends[1]]])
    return float(np.sqrt(np.trapezoid(values, points)))


def sampled_noise(frequency, gate_density, gm):
    """Held current noise in A rms: g_mf times the rms of v(gf) from 100 kHz to 100 GHz.

    ngspice has no periodic noise analysis, so this is an estimate from the sampling state's
    .noise, and is printed as one.
    """
    if not gm > 0:
        raise MeasurementError(f"the fine transconductance is {gm}, not positive")
    return gm * integrate(frequency, gate_density)


def without(density, part):
    """Density with one uncorrelated part taken out: the root of the difference of the squares."""
    density, part = np.asarray(density, float), np.asarray(part, float)
    if density.shape != part.shape:
        raise MeasurementError("a noise density and its part have different lengths")
    if not (np.all(np.isfinite(density)) and np.all(np.isfinite(part))) or np.any(density < 0) or np.any(part < 0):
        raise MeasurementError("a noise density or its part is negative or not finite")
    # Both are rounded where ngspice prints them, so a part that nearly fills the density may exceed it by a rounding
    if np.any(part > density * (1 + 1e-6)):
        raise MeasurementError("a noise part exceeds the density that holds it")
    return np.sqrt(np.maximum(density**2 - part**2, 0.0))


def total(sampled, read):
    """rms sum of the sampled and the read noise."""
    return float(np.hypot(sampled, read))


def contributions(log_text):
    """Each device's integrated output noise from the run log's print of the noise2 plot.

    Returns the total and a dict of device to (total, flicker part), all rms in the output's
    unit. ngspice names a device's parts by its own name and a suffix (.id, .1overf, _thermal),
    and the device totals must add in power to the printed total.
    """
    found = re.findall(rf"(?m)^onoise_total(?:[._](\S+))?\s*=\s*(\S+)\s*$", log_text)
    if not found:
        raise MeasurementError("the log prints no onoise_total")
    values = {}
    for name, text in found:
        try:
            values[name] = float(text)
        except ValueError:
            raise MeasurementError(f"onoise_total {name} reads {text}, not a number") from None
    if "" not in values:
        raise MeasurementError("the log prints device noise but no onoise_total")
    total = values.pop("")
    if any(not np.isfinite(value) or value < 0 for value in values.values()):
        raise MeasurementError("a device's noise is negative or not finite")

    devices = {}
    for name, value in values.items():
        if part_of(name, values) is None:
            devices[name] = [value, 0.0]
    for name, value in values.items():
        owner = part_of(name, values)
        if owner in devices and name[len(owner) + 1 :] == "1overf":
            devices[owner][1] = value
    if not devices:
        raise MeasurementError("the log prints no device noise")
    summed = float(np.sqrt(sum(value**2 for value, _ in devices.values())))
    if not np.isclose(summed, total, rtol=0.01):
        raise MeasurementError(f"the devices add to {summed:.4g}, not to onoise_total {total:.4g}")
    return total, {name: tuple(parts) for name, parts in devices.items()}


def part_of(name, names):
    """The device whose part name is, or None for a device's own total."""
    cut = max(name.rfind("."), name.rfind("_"))
    if cut > 0 and name[:cut] in names:
        return name[:cut]
    return None


def short_name(name):
    """Instance path without the simulator's prefix and the kit's model suffix."""
    name = re.sub(r"^m\.xdut\.", "", name)
    return re.sub(r"\.msky130_fd_pr__\w+$", "", name)
