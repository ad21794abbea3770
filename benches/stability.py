"""Phase margins of the pacsi loops by Tian's two injections, run by signoff as a command bench."""

import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from figures import MeasurementError  # noqa: E402
from figures.loop import margin, return_ratio  # noqa: E402
from figures.split import split  # noqa: E402
from figures.waves import read  # noqa: E402

# Loops: figure, subcircuit, net, devices whose gates move to <net>_load
LOOPS = [
    ("pm_boost_deg", "pacsi_boost", "vcg", r"^xmcas"),
    ("pm_bias_deg", "pacsi_bias", "vcb", r"^xmjc"),
    ("pm_mirror_deg", "pacsi_outmirror", "vmg", r"^xm(in|out)\d*"),
    ("pm_mirror_deg", "pacsi_outmirror", "vcin", r"^xmcin"),
    ("pm_mirror_deg", "pacsi_outmirror", "vcout", r"^xmcout"),
]
INPUTS_UA = (50, 100, 150)
MEMORY_GATES = {"vgc": "xdut.xcore.gc", "vgf": "xdut.xcore.gf"}
PHASES = {"p1": "xdut.p1", "p2": "xdut.p2"}
TOP = "pacsi"
FIXTURE = ROOT / "benches" / "fixture_parts.spice"
TOP_FILE = ROOT / "cells" / "pacsi.spice"
SWEEP = "dec 40 10 1e11"

# An extracted core is flat. The loop nets and held gates are ports of its blocks, so they keep their names in it.
CORE = "pacsi_core"
CORE_BLOCKS = {"pacsi_bias": "xbias", "pacsi_memory": "xmemory", "pacsi_boost": "xboost"}

ERRORS = re.compile(
    r"(?im)^\s*(error|fatal)\b|error:|simulation\(s\) aborted|timestep too small|no such vector|"
    r"unable to open|could not find|unknown subckt|undefined parameter|is not a valid .* line|too (few|many) parameters"
)


def setting(name):
    value = os.environ.get(name, "")
    if not value:
        raise MeasurementError(f"the environment gives no {name}")
    return value


def defines(text, subcircuit):
    return re.search(rf"(?im)^\s*\.subckt\s+{re.escape(subcircuit)}\s", text) is not None


def flat_core(text):
    """True where the netlist gives pacsi_core without its blocks, as extracted from the layout."""
    if not defines(text, CORE):
        raise MeasurementError(f"the netlist defines no subcircuit {CORE}")
    inside = [defines(text, block) for block in CORE_BLOCKS]
    if any(inside) and not all(inside):
        raise MeasurementError(f"the netlist defines only some of the blocks of {CORE}")
    return not any(inside)


def placed(loop, flat):
    """A loop as the netlist holds it. Extraction renumbers devices, so in a flat core every
    MOSFET whose gate is on the loop net is moved, which is the cascode alone for both core loops."""
    figure, subcircuit, net, devices = loop
    if not flat or subcircuit not in CORE_BLOCKS:
        return loop
    return figure, CORE, net, r"."


def instance_paths(text, top=TOP, prefix="xdut"):
    """Hierarchical instance paths of every subcircuit reached from top."""
    children, current = {}, None
    logical = re.sub(r"\n\s*\+", " ", text)
    for line in logical.split("\n"):
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        if words[0].lower() == ".subckt":
            current = words[1].lower()
            children[current] = []
        elif words[0].lower() == ".ends":
            current = None
        elif current and words[0][0].lower() == "x":
            head = [word for word in re.sub(r"\s*=\s*", "=", " ".join(words)).split() if "=" not in word]
            children[current].append((words[0].lower(), head[-1].lower()))
    if top not in children:
        raise MeasurementError(f"the netlist defines no subcircuit {top}")
    paths = {}

    def walk(name, path):
        paths.setdefault(name, []).append(path)
        for instance, child in children.get(name, []):
            if child in children:
                walk(child, f"{path}.{instance}")

    walk(top, prefix)
    return paths


def top_level(path):
    """The .subckt block of the top cell, without the includes of the cells below it."""
    found = re.search(rf"(?ims)^\.subckt\s+{TOP}\s.*?^\.ends\b[^\n]*", path.read_text())
    if not found:
        raise MeasurementError(f"{path} defines no subcircuit {TOP}")
    return found[0] + "\n"


def deck(state, header, cells, probes):
    """Deck text for one clock state, sweeping the inputs and both injections at each break."""
    read_state = state == "read"
    parameters = ["iin=50u", f"clk_level={'0' if read_state else '{vdd}'}"]
    parameters += [f"tian_v_{net}=0 tian_i_{net}=0" for net, _ in probes]
    lines = [
        f"* pacsi stability, {state} state",
        f'.include "{header}"',
        f".param {' '.join(parameters)}",
        f'.include "{FIXTURE}"',
        "vclk clk_src 0 dc {clk_level}",
        f'.include "{cells}"',
        f"xdut vdd 0 iref in out clk {TOP}",
        "vsupply vdd 0 {vdd}",
        "isense 0 sense dc {iin}",
    ]
    if read_state:
        lines.append(".param " + " ".join(f"level_{name}=0" for name in MEMORY_GATES))
        lines += [f"{name} {node} 0 dc {{level_{name}}}" for name, node in MEMORY_GATES.items()]
    lines += [".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames", "set numdgt=15"]
    for current in INPUTS_UA:
        lines.append(f"alterparam iin={current}u")
        if read_state:
            lines += [f"alterparam level_{name}={{gates_{current}_{name}}}" for name in MEMORY_GATES]
        lines += ["reset", "op", f"echo state {state} input {current}"]
        lines += [f"print v({node})" for node in (*PHASES.values(), *MEMORY_GATES.values())]
        for net, path in probes:
            for run, (voltage, current_injection) in (("a", (1, 0)), ("b", (0, 1))):
                lines += [f"alterparam tian_v_{net}={voltage}", f"alterparam tian_i_{net}={current_injection}", "reset", f"ac {SWEEP}"]
                lines.append(f"wrdata {state}_{current}_{net}_{run}.dat v({path}.{net}_load) i(v.{path}.vtian_{net})")
            lines += [f"alterparam tian_i_{net}=0", "reset"]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def run(text, folder, name):
    """Run one deck with ngspice -b and return its log, failing on any ngspice error."""
    path = folder / f"{name}.sp"
    path.write_text(text)
    done = subprocess.run(["ngspice", "-b", path.name], cwd=folder, capture_output=True, text=True, timeout=1800)
    log = done.stdout + done.stderr
    (folder / f"{name}.log").write_text(log)
    errors = [line.strip() for line in log.split("\n") if ERRORS.search(line)]
    if done.returncode or errors:
        raise MeasurementError(f"ngspice failed on {path} (exit {done.returncode}): {'; '.join(errors[:3]) or 'see its log'}")
    return log


def operating_points(log, state):
    """{input: {node: volts}} from the print lines after each 'state ... input ...' echo."""
    found, current = {}, None
    for line in log.split("\n"):
        marker = re.match(rf"state {state} input (\d+)", line.strip())
        if marker:
            current = int(marker[1])
            found[current] = {}
            continue
        value = re.match(r"\s*v\(([^)]+)\)\s*=\s*(\S+)", line)
        if value and current is not None:
            found[current][value[1].lower()] = float(value[2])
    for current in INPUTS_UA:
        wanted = {node.lower() for node in (*PHASES.values(), *MEMORY_GATES.values())}
        if not wanted <= set(found.get(current, {})):
            raise MeasurementError(f"the {state} run printed no operating point for {current} uA")
    return found


def check_state(points, state, vdd):
    """The phase generator must sit in the intended state; a metastable operating point fails."""
    for current, nodes in points.items():
        p1, p2 = nodes[PHASES["p1"]], nodes[PHASES["p2"]]
        sampling = p1 > 0.8 * vdd and p2 < 0.2 * vdd
        reading = p1 < 0.2 * vdd and p2 > 0.8 * vdd
        if not (sampling if state == "sampling" else reading):
            raise MeasurementError(f"at {current} uA the {state} state has p1 = {p1:.3g} V and p2 = {p2:.3g} V")


def margins(folder, state, probes):
    """[(net, input, Margin)] of every break at every input."""
    found = []
    for current in INPUTS_UA:
        for net, path in probes:
            runs = []
            for run_name in ("a", "b"):
                wave = read(folder / f"{state}_{current}_{net}_{run_name}.dat")
                runs.append((wave["frequency"], wave[f"v({path}.{net}_load)"], wave[f"i(v.{path}.vtian_{net})"]))
            (frequency, voltage_a, current_a), (_, voltage_b, current_b) = runs
            try:
                found.append((net, current, margin(frequency, return_ratio(voltage_a, current_a, voltage_b, current_b))))
            except MeasurementError as error:
                raise MeasurementError(f"{net}, {state} state, {current} uA: {error}") from None
    return found


def measure(loops=LOOPS, beside=()):
    """Worst margin of each loop's figure. beside names cell files that the deck needs beyond
    signoff's netlist, as a bench of the core alone needs its next stages."""
    header = Path(setting("SIGNOFF_HEADER")).resolve()
    netlist = Path(setting("SIGNOFF_NETLIST"))
    folder = Path(setting("SIGNOFF_DIR")).resolve() / "stability"
    vdd = float(setting("SIGNOFF_VDD"))
    folder.mkdir(parents=True, exist_ok=True)

    # Breaks in a copy of the cells
    # signoff's netlist holds the listed leaf cells; the top level comes from its own file
    text = "\n".join([netlist.read_text(), *(path.read_text() for path in beside), top_level(TOP_FILE)])
    flat = flat_core(text)
    loops = [placed(loop, flat) for loop in loops]
    nets = [net.lower() for _, _, net, _ in loops]
    if len(set(nets)) != len(nets):
        raise MeasurementError("two loops break nets of the same name, so their injection parameters would clash")
    for _, subcircuit, net, devices in loops:
        text = split(text, subcircuit, net, devices, f"tian_v_{net.lower()}", f"tian_i_{net.lower()}")
    paths = instance_paths(text)
    probes = []
    for _, subcircuit, net, _ in loops:
        found = paths.get(subcircuit.lower(), [])
        if len(found) != 1:
            raise MeasurementError(f"{TOP} holds {len(found)} instances of {subcircuit}, not one")
        probes.append((net.lower(), found[0]))
    cells = folder / "cells_split.spice"
    cells.write_text(text)

    # Sampling state, then the read state with the memory gates held where sampling left them
    results = {}
    log = run(deck("sampling", header, cells, probes), folder, "sampling")
    points = operating_points(log, "sampling")
    check_state(points, "sampling", vdd)
    results["sampling"] = margins(folder, "sampling", probes)
    levels = {f"gates_{current}_{name}": points[current][node.lower()] for current in INPUTS_UA for name, node in MEMORY_GATES.items()}
    text = deck("read", header, cells, probes)
    text = re.sub(r"\{(gates_\d+_\w+)\}", lambda match: f"{levels[match[1]]:.9g}", text)
    log = run(text, folder, "read")
    check_state(operating_points(log, "read"), "read", vdd)
    results["read"] = margins(folder, "read", probes)

    # Worst of each figure
    figure_of = {net.lower(): figure for figure, _, net, _ in loops}
    worst = {}
    table = ["state,input_ua,net,phase_margin_deg,unity_hz,dc_gain_db"]
    for state, found in results.items():
        for net, current, result in found:
            table.append(f"{state},{current},{net},{result.phase_deg:.2f},{result.unity_hz:.4g},{result.dc_gain_db:.2f}")
            figure = figure_of[net]
            worst[figure] = min(worst.get(figure, result.phase_deg), result.phase_deg)
    (folder / "margins.csv").write_text("\n".join(table) + "\n")
    print("\n".join(table), file=sys.stderr)
    return [(figure, worst[figure]) for figure in dict.fromkeys(figure for figure, *_ in loops)]


def main(loops=LOOPS, beside=()):
    try:
        found = measure(loops, beside)
    except (MeasurementError, OSError, subprocess.TimeoutExpired) as error:
        print(f"{Path(sys.argv[0]).stem}: {error}", file=sys.stderr)
        sys.exit(1)
    for name, value in found:
        print(f"{name} = {value:.4g}")


if __name__ == "__main__":
    main()
