"""noise.sampled_na, an estimate, from noise_sample.dat, noise_read.dat and gf_transimpedance in run.log.

It also prints the sampled part device by device, from the noise2 plot that run.log prints.
"""

import re

from figures import MeasurementError, noise, post
from figures.waves import read

# The comparator stand-in's capacitance, as in the bench fixture
LOAD_CAPACITANCE = 0.5e-12

# Devices under this share of the sampled power are printed as one line
SMALL_SHARE = 1e-3


def logged(log, name):
    """The last 'name = value' line of the run log, a positive number."""
    if not log.is_file():
        raise MeasurementError(f"{log} is missing")
    found = re.findall(rf"(?im)^\s*{name}\s*=\s*(\S+)", log.read_text(errors="replace"))
    if not found:
        raise MeasurementError(f"{log} prints no {name}")
    try:
        value = float(found[-1])
    except ValueError:
        raise MeasurementError(f"{name} reads {found[-1]}, not a number") from None
    if not value > 0:
        raise MeasurementError(f"{name} is {value:.4g}, not positive")
    return value


def transimpedance(log):
    """dv(gf)/di in V/A."""
    return logged(log, "gf_transimpedance")


def breakdown(log, gm):
    """Lines of the sampled part by device, in held current (g_mf times each integral of v(gf))."""
    total, devices = noise.contributions(log.read_text(errors="replace"))
    ranked = sorted(devices.items(), key=lambda item: -item[1][0])
    lines = [f"sampled part by device, 100 kHz to 100 GHz, nA rms of held current (g_mf {gm * 1e3:.4g} mS):"]
    rest = []
    for name, (value, flicker) in ranked:
        if value**2 < SMALL_SHARE * total**2:
            rest.append(value)
            continue
        lines.append(f"  {value * gm * 1e9:8.2f} nA, flicker {flicker * gm * 1e9:6.2f} nA  {noise.short_name(name)}")
    if rest:
        others = float(sum(value**2 for value in rest)) ** 0.5
        lines.append(f"  {others * gm * 1e9:8.2f} nA  {len(rest)} other devices together")
    lines.append(f"  {total * gm * 1e9:8.2f} nA  all devices")
    return lines


def measure():
    folder = post.folder()
    gate = read(folder / "noise_sample.dat")
    output = read(folder / "noise_read.dat")
    gm = 1 / transimpedance(folder / "run.log")
    sampled = noise.sampled_noise(gate["frequency"], gate["onoise_spectrum"], gm)
    print("\n".join(breakdown(folder / "run.log", gm)))
    resistance = logged(folder / "run.log", "load_resistance")
    shaped = noise.into_load(output["frequency"], output["onoise_spectrum"], resistance, LOAD_CAPACITANCE)
    readout = noise.integrate(output["frequency"], shaped)
    print("sampled_na is an estimate from .noise, since ngspice has no periodic noise analysis")
    return [("sampled_na", noise.total(sampled, readout) * 1e9), ("sample_part_na", sampled * 1e9), ("read_part_na", readout * 1e9)]


if __name__ == "__main__":
    post.main(measure)
