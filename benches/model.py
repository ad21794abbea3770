"""The real-number model fitted from block runs at one corner and compared in THD with the transistors."""

import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from figures import MeasurementError  # noqa: E402
from model import fit, verilator  # noqa: E402

TOP = "pacsi"
TOP_FILE = ROOT / "cells" / "pacsi.spice"
BENCHES = ROOT / "benches"
THD_DECK = BENCHES / "thd.sp"
TIMEOUT = 1800

ERRORS = re.compile(
    r"(?im)^\s*(error|fatal)\b|error:|simulation\(s\) aborted|timestep too small|no such vector|"
    r"unable to open|could not find|unknown subckt|undefined parameter|is not a valid .* line|too (few|many) parameters"
)

# Phase levels of the block runs without the generator: p1c p1 p2 p2b p2d
SAMPLING = ("{vdd}", "{vdd}", "0", "{vdd}", "0")
READING = ("0", "0", "{vdd}", "0", "{vdd}")
PHASES = ("p1c", "p1", "p2", "p2b", "p2d")
GATES = {"vgc": "xdut.xcore.gc", "vgf": "xdut.xcore.gf"}

# The transistors' THD run in four parts side by side, each settling for the thd bench's periods from
# the operating point and taking a quarter of its samples. At tt their samples match the whole
# run's within 0.05 nA (runs/model_thd_parts.md), and the model bench ends in a third of the time.
THD_PARTS = 4
SCALE = {"": 1, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9, "t": 1e12}

# Fine steps: the coarse gate holds from p1c's fall, then the input steps by a little
FINE_P1C_FALL = 40e-9
FINE_END = 150e-9


def setting(name):
    value = os.environ.get(name, "")
    if not value:
        raise MeasurementError(f"the environment gives no {name}")
    return value


def inline(path):
    """A deck file with its .include lines replaced by the files they name, relative to it."""
    lines = []
    for line in path.read_text().split("\n"):
        found = re.match(r'(?i)^\s*\.include\s+"?([^"\s]+)"?', line)
        if found:
            lines.append(inline((path.parent / found[1]).resolve()))
        else:
            lines.append(line)
    return "\n".join(lines)


def top_level(text, name=TOP):
    found = re.search(rf"(?ims)^\.subckt\s+{name}\s.*?^\.ends\b[^\n]*", text)
    if not found:
        raise MeasurementError(f"{TOP_FILE} defines no subcircuit {name}")
    return found[0] + "\n"


def phased_top(text):
    """The top cell with the phase generator taken out and its phases made ports, for block runs."""
    top = top_level(text)
    lines = top.split("\n")
    generator = [line for line in lines if re.match(r"(?i)^x\S*\s.*\bpacsi_clkgen\s*$", line.strip())]
    if len(generator) != 1:
        raise MeasurementError(f"the top cell holds {len(generator)} instances of pacsi_clkgen, not one")
    lines.remove(generator[0])
    head = re.match(r"(?i)^\.subckt\s+\S+\s+(.*)$", lines[0])
    ports = [port for port in head[1].split() if port.lower() != "clk"]
    lines[0] = f".subckt {TOP}_phased {' '.join(ports + list(PHASES))}"
    return re.sub(rf"(?im)^\.ends\s+{TOP}\b", f".ends {TOP}_phased", "\n".join(lines))


def head(title, header, netlist, cells):
    return "\n".join([f"* {title}", f'.include "{header}"', f'.include "{netlist}"', cells])


def number(text):
    """A SPICE number such as 7.35u or 1.09375e6."""
    found = re.fullmatch(r"(?i)([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[fpnumkgt])?", text)
    if not found:
        raise MeasurementError(f"{text!r} is not a number that the model bench reads")
    return float(found[1]) * SCALE[(found[2] or "").lower()]


def thd_deck(header, netlist, cells, part=0, parts=1):
    """benches/thd.sp on signoff's netlist: its cells and fixture includes become the netlist and the
    inlined fixture, and the corner's supply is left to the header. Of parts, the deck is the one
    that holds the samples from part * SAMPLES / parts on, with its sine advanced to them."""
    text = THD_DECK.read_text()
    lines = text.split("\n")
    title = lines[0].lstrip("* ").strip()
    body = []
    includes = 0
    changed = []
    skipped = fit.SAMPLES - fit.SAMPLES // parts
    tone = re.search(r"(?im)^\s*\.param\s+ftone\s*=\s*(\S+)", text)
    for line in lines[1:]:
        found = re.match(r'(?i)^\s*\.include\s+"?([^"\s]+)"?', line)
        if found:
            includes += 1
            if Path(found[1]).name != "pacsi.spice":
                body.append(inline((BENCHES / found[1]).resolve()))
            continue
        if re.match(r"(?i)^\s*\.param\s+vdd\s*=", line):
            continue
        if parts > 1:
            line, kind = thd_part(line, part * fit.SAMPLES // parts, skipped, part, tone[1] if tone else None)
            changed += [kind] * bool(kind)
        body.append(line)
        if line.strip().lower() == ".control":
            body.append("set num_threads=1")
    if includes != 2 or ".control" not in text:
        raise MeasurementError(f"{THD_DECK} no longer has its two includes and a control block")
    if parts > 1 and sorted(changed) != ["record", "run", "sine"]:
        raise MeasurementError(f"{THD_DECK} no longer has the sine, tran and wrdata lines that its parts change")
    return head(title, header, netlist, cells) + "\n" + "\n".join(body) + "\n"


def thd_part(line, first, skipped, part, tone=None):
    """One line of the THD deck for the part whose first sample is first, and what was changed in it:
    the sine advanced by first periods, the run shortened by skipped periods, or the record's name."""
    sine = re.match(r"(?i)^(isense\s+\S+\s+\S+\s+sin\(\s*\S+\s+\S+\s+)(\S+)\s*\)\s*$", line)
    if sine:
        frequency = tone if sine[2].lower() == "{ftone}" and tone else sine[2]
        phase = 360 * ((number(frequency) * first * fit.PERIOD) % 1)
        return f"{sine[1]}{sine[2]} 0 0 {phase:.9g})", "sine"
    run = re.match(r"(?i)^(\s*tran\s+\S+\s+)(\S+)(\s.*)$", line)
    if run:
        return f"{run[1]}{number(run[2]) - skipped * fit.PERIOD:.9g}{run[3]}", "run"
    record = re.sub(r"^(\s*wrdata\s+)thd\.dat\b", rf"\1thd_{part}.dat", line)
    return record, "record" if record != line else ""


def fixture():
    return inline(BENCHES / "fixture_parts.spice") + "\nvclk clk_src 0 dc 0\n"


def phase_sources(levels):
    return "\n".join(f"v{phase} {phase} 0 dc {level}" for phase, level in zip(PHASES, levels))


def staircase_deck(header, netlist, cells):
    """The whole cell with its generator on a staircase of the fit's levels, steps on phase 2."""
    period = fit.PERIOD
    points = [f"0 {fit.LEVELS_UA[0]}u"]
    for k, level in enumerate(fit.LEVELS_UA[1:], start=1):
        start = (fit.FIRST_PERIODS + (k - 1) * fit.LEVEL_PERIODS) * period + 2e-9
        points += [f"{start:.6g} {fit.LEVELS_UA[k - 1]}u", f"{start + 1e-9:.6g} {level}u"]
    end = (fit.FIRST_PERIODS + (len(fit.LEVELS_UA) - 1) * fit.LEVEL_PERIODS) * period + 0.08e-6
    return "\n".join([
        head("pacsi model, staircase of held samples", header, netlist, cells),
        inline(BENCHES / "fixture.spice"),
        ".options reltol=1e-6 vntol=1e-7",
        "vsupply vdd 0 {vdd}",
        "isense 0 sense pwl(" + " ".join(points) + ")",
        f"xdut vdd 0 iref in out clk {TOP}",
        ".control",
        "set num_threads=1",
        "set wr_singlescale",
        "set wr_vecnames",
        "set numdgt=15",
        "save v(clk) v(xdut.p1) v(xdut.p2) i(vin) i(vdiode)",
        f"tran 0.1n {end:.6g} 0 0.2n",
        "wrdata staircase.dat v(clk) v(xdut.p1) v(xdut.p2) i(vin) i(vdiode)",
        ".endc",
        ".end",
    ]) + "\n"


def static_deck(header, netlist, cells, state, gates=None):
    """Operating points at every level in one phase state; in the read state the held gates are
    forced to where sampling left them, so the read carries no injection."""
    lines = [
        head(f"pacsi model, operating points, {state} state", header, netlist, cells),
        fixture(),
        ".param iin=100u",
        "vsupply vdd 0 {vdd}",
        "isense 0 sense dc {iin}",
        f"xdut vdd 0 iref in out {' '.join(PHASES)} {TOP}_phased",
        phase_sources(SAMPLING if state == "sampling" else READING),
    ]
    if gates:
        lines.append(".param " + " ".join(f"level_{name}=0" for name in GATES))
        lines += [f"{name} {node} 0 dc {{level_{name}}}" for name, node in GATES.items()]
    lines += [".control", "set num_threads=1"]
    for level in fit.LEVELS_UA:
        lines.append(f"alterparam iin={level}u")
        if gates:
            lines += [f"alterparam level_{name}={gates[level][name]:.9g}" for name in GATES]
        lines += ["reset", "op", f"echo level {level}"]
        lines += ["print i(vin) i(vdiode)"] + [f"print v({node})" for node in GATES.values()]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def fine_deck(header, netlist, cells):
    """The cell sampling at each fine level; p1c falls, then the input steps and the fine loop follows."""
    fall = f"pwl(0 {{vdd}} {FINE_P1C_FALL:.6g} {{vdd}} {FINE_P1C_FALL + 1e-9:.6g} 0)"
    step = fit.FINE_STEP_UA
    lines = [
        head("pacsi model, small steps of the fine loop", header, netlist, cells),
        fixture(),
        ".param iin=100u",
        "vsupply vdd 0 {vdd}",
        f"isense 0 sense pwl(0 {{iin}} {fit.FINE_STEP_AT:.6g} {{iin}} {fit.FINE_STEP_AT + fit.FINE_STEP_RISE:.6g} {{iin+{step * 1e-6:g}}})",
        f"xdut vdd 0 iref in out {' '.join(PHASES)} {TOP}_phased",
        phase_sources(SAMPLING).replace("vp1c p1c 0 dc {vdd}", f"vp1c p1c 0 {fall}"),
        ".control",
        "set num_threads=1",
        "set wr_singlescale",
        "set wr_vecnames",
        "set numdgt=15",
        f"save v({GATES['vgf']}) i(vin)",
    ]
    for level in fit.FINE_LEVELS_UA:
        lines += [f"alterparam iin={level}u", "reset", f"tran 0.02n {FINE_END:.6g} 0 0.05n"]
        lines.append(f"wrdata fine_{level}.dat v({GATES['vgf']}) i(vin)")
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def start(text, folder, name):
    path = folder / f"{name}.sp"
    path.write_text(text)
    log = open(folder / f"{name}.log", "w")
    return subprocess.Popen(["ngspice", "-b", path.name], cwd=folder, stdout=log, stderr=subprocess.STDOUT), log


def finish(job, folder, name):
    """Wait for one ngspice run and return its log, failing on any ngspice error."""
    process, log = job
    try:
        process.wait(timeout=TIMEOUT)
    finally:
        log.close()
    text = (folder / f"{name}.log").read_text(errors="replace")
    errors = [line.strip() for line in text.split("\n") if ERRORS.search(line)]
    if process.returncode or errors:
        raise MeasurementError(f"ngspice failed on {folder / name}.sp (exit {process.returncode}): {'; '.join(errors[:3]) or 'see its log'}")
    return text


def measure(fit_only=False):
    header = Path(setting("SIGNOFF_HEADER")).resolve()
    netlist = Path(setting("SIGNOFF_NETLIST")).resolve()
    folder = Path(setting("SIGNOFF_DIR")).resolve() / "model"
    vdd = float(setting("SIGNOFF_VDD"))
    folder.mkdir(parents=True, exist_ok=True)
    source = TOP_FILE.read_text()
    cells = top_level(source)
    phased = phased_top(source)

    # Transistors' THD and the staircase run beside the short block runs
    jobs = {"staircase": start(staircase_deck(header, netlist, cells), folder, "staircase")}
    if not fit_only:
        for part in range(THD_PARTS):
            jobs[f"thd_{part}"] = start(thd_deck(header, netlist, cells, part, THD_PARTS), folder, f"thd_{part}")
    try:
        log = finish(start(static_deck(header, netlist, phased, "sampling"), folder, "sampling"), folder, "sampling")
        sampling = fit.operating_points(log, list(GATES.values()))
        gates = {level: {name: sampling[level][node] for name, node in GATES.items()} for level in fit.LEVELS_UA}
        log = finish(start(static_deck(header, netlist, phased, "read", gates), folder, "read"), folder, "read")
        reading = fit.operating_points(log, list(GATES.values()))
        finish(start(fine_deck(header, netlist, phased), folder, "fine"), folder, "fine")
        for name, job in list(jobs.items()):
            finish(job, folder, name)
            del jobs[name]
    finally:
        for process, log in jobs.values():
            if process.poll() is None:
                process.kill()
                process.wait()
            log.close()

    parameters = fit.fit(folder, sampling, reading, vdd)
    fit.write_parameters(parameters, folder / "parameters.txt")
    if fit_only:
        return fit.figures(parameters)

    # The model on the THD stimulus
    binary = verilator.build(folder / "verilator")
    held = verilator.run(binary, folder / "parameters.txt", folder / "model_thd.txt", fit.THD_STIMULUS)
    model_thd = fit.model_thd(held)
    transistor_thd = fit.transistor_thd([folder / f"thd_{part}.dat" for part in range(THD_PARTS)], vdd)
    figures = [
        ("thd_delta_db", abs(model_thd - transistor_thd)),
        ("thd_model_dbc", model_thd),
        ("thd_transistors_dbc", transistor_thd),
    ]
    return figures + fit.figures(parameters)


def main():
    try:
        if sys.argv[1:] not in ([], ["fit"]):
            raise MeasurementError(f"usage: model.py [fit], not {' '.join(sys.argv[1:])}")
        found = measure(fit_only=sys.argv[1:] == ["fit"])
    except (MeasurementError, OSError, subprocess.TimeoutExpired) as error:
        print(f"{Path(sys.argv[0]).stem}: {error}", file=sys.stderr)
        sys.exit(1)
    for name, value in found:
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    main()
