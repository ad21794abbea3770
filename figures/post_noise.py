"""noise.sampled_na, an estimate, from noise_sample.dat, noise_read.dat and the figures that run.log prints.

It also prints both parts device by device, from the integrals that run.log prints.
"""

import re

from figures import MeasurementError, noise, post
from figures.waves import read

# The comparator stand-in's diode, whose own noise is not the cell's
LOAD_DEVICE = "m.xload.msky130_fd_pr__nfet_01v8"

SAMPLED_MARK = "sampled part by device"
READ_MARK = "read part by device"

# Devices under this share of a part's power are printed as one line
SMALL_SHARE = 1e-3

# The read part from the spectrum and from the device integrals agree to this
AGREEMENT = 0.05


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


def sections(log):
    """The run log's device integrals of the sampling state and of the read, in that order."""
    if not log.is_file():
        raise MeasurementError(f"{log} is missing")
    text = log.read_text(errors="replace")
    marks = [(match.start(), match[1].lower()) for match in re.finditer(rf"(?im)^\s*({SAMPLED_MARK}|{READ_MARK})\s*$", text)]
    if [mark for _, mark in marks] != [SAMPLED_MARK, READ_MARK]:
        raise MeasurementError(f"{log} does not print '{SAMPLED_MARK}' and then '{READ_MARK}' once each")
    return text[marks[0][0] : marks[1][0]], text[marks[1][0] :]


def breakdown(text, scale, title, left_out=()):
    """Lines of one part by device in output current (scale times each integral), and the
    root sum of squares of the devices that are not left out."""
    _, devices = noise.contributions(text)
    kept = {name: parts for name, parts in devices.items() if name not in left_out}
    missing = [name for name in left_out if name not in devices]
    if missing:
        raise MeasurementError(f"the log prints no noise of {', '.join(missing)}")
    total = float(sum(value**2 for value, _ in kept.values())) ** 0.5
    lines = [f"{title}, 100 kHz to 100 GHz, nA rms:"]
    rest = []
    for name, (value, flicker) in sorted(kept.items(), key=lambda item: -item[1][0]):
        if value**2 < SMALL_SHARE * total**2:
            rest.append(value)
            continue
        lines.append(f"  {value * scale * 1e9:8.2f} nA, flicker {flicker * scale * 1e9:6.2f} nA  {noise.short_name(name)}")
    if rest:
        others = float(sum(value**2 for value in rest)) ** 0.5
        lines.append(f"  {others * scale * 1e9:8.2f} nA  {len(rest)} other devices together")
    lines.append(f"  {total * scale * 1e9:8.2f} nA  all devices")
    for name in left_out:
        lines.append(f"  {devices[name][0] * scale * 1e9:8.2f} nA  {noise.short_name(name)}, left out as the comparator's own")
    return lines, total * scale


def parts(folder):
    """The sampled and read parts in amperes rms, with g_mf and the load's resistance."""
    log = folder / "run.log"
    gate = read(folder / "noise_sample.dat")
    output = read(folder / "noise_read.dat")
    gm = 1 / transimpedance(log)
    resistance = logged(log, "load_resistance")
    sampled = noise.sampled_noise(gate["frequency"], gate["onoise_spectrum"], gm)

    readout = noise.integrate(output["frequency"], read_density(output, resistance))
    return sampled, readout, gm, resistance


def read_density(output, resistance):
    """The read part's density in A/sqrt(Hz): v(load) over the diode's resistance, without the diode's own noise."""
    return noise.without(output["onoise_spectrum"], output[f"onoise.{LOAD_DEVICE}"]) / resistance


def measure():
    folder = post.folder()
    sampled, readout, gm, resistance = parts(folder)
    sampled_text, read_text = sections(folder / "run.log")

    sampled_lines, _ = breakdown(sampled_text, gm, f"sampled part by device in held current (g_mf {gm * 1e3:.4g} mS)")
    print("\n".join(sampled_lines))

    read_lines, summed = breakdown(read_text, 1 / resistance, f"read part by device in the load's current (R_load {resistance:.5g} Ohm)", [LOAD_DEVICE])
    print("\n".join(read_lines))
    if abs(summed - readout) > AGREEMENT * readout:
        raise MeasurementError(f"the read part's devices add to {summed * 1e9:.4g} nA, its spectrum to {readout * 1e9:.4g} nA")

    print("sampled_na is an estimate from .noise, since ngspice has no periodic noise analysis")
    return [("sampled_na", noise.total(sampled, readout) * 1e9), ("sample_part_na", sampled * 1e9), ("read_part_na", readout * 1e9)]


if __name__ == "__main__":
    post.main(measure)
