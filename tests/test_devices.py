"""Every cell uses only the specification's devices, and low-threshold ones only where it allows them."""

from pathlib import Path

import pytest

CELLS = Path(__file__).resolve().parent.parent / "cells"
KIT = "sky130_fd_pr__"
ALLOWED = {"nfet_01v8", "pfet_01v8", "nfet_01v8_lvt", "cap_mim_m3_1"}
HELD_GATES = {"gc", "gf"}
MOS_PINS = 4


def instances(text):
    """(subcircuit, name, nodes, model) of every x line, with continuation lines joined."""
    lines = []
    for raw in text.splitlines():
        line = raw.split("$")[0].rstrip()
        if line.startswith("+"):
            if not lines:
                raise ValueError("a continuation line opens the file")
            lines[-1] += " " + line[1:]
        elif line.strip() and not line.lstrip().startswith("*"):
            lines.append(line.strip())
    found, subcircuit = [], None
    for line in lines:
        words = line.split()
        keyword = words[0].lower()
        if keyword == ".subckt":
            subcircuit = words[1]
        elif keyword == ".ends":
            subcircuit = None
        elif keyword.startswith("x"):
            fields = [word for word in words[1:] if "=" not in word]
            if len(fields) < 2 or subcircuit is None:
                raise ValueError(f"cannot read the instance line: {line}")
            found.append((subcircuit, words[0], fields[:-1], fields[-1]))
    return found


def offences(text):
    """Kit devices outside the list, and low-threshold devices that are neither the memory, its
    replicas nor the memory cascode."""
    found = []
    for subcircuit, name, nodes, model in instances(text):
        if not model.startswith(KIT):
            continue
        device = model[len(KIT):]
        if device not in ALLOWED:
            found.append(f"{subcircuit}.{name}: {device} is not in the device list")
            continue
        if device != "nfet_01v8_lvt":
            continue
        if len(nodes) != MOS_PINS:
            found.append(f"{subcircuit}.{name}: a MOSFET with {len(nodes)} pins")
            continue
        drain, gate, source, _ = nodes
        memory = gate in HELD_GATES and source == "vss"
        replica = gate == drain and source == "vss"
        cascode = {drain, source} == {"sum", "drain"}
        if not (memory or replica or cascode):
            found.append(f"{subcircuit}.{name}: nfet_01v8_lvt outside the memory, its replicas and its cascode")
    return found


@pytest.mark.parametrize("cell", sorted(path.name for path in CELLS.glob("*.spice")))
def test_every_cell_keeps_to_the_device_list(cell):
    assert offences((CELLS / cell).read_text()) == []


def test_the_cells_hold_the_memory_its_replicas_and_cascode_in_lvt():
    lvt = [entry for path in CELLS.glob("*.spice") for entry in instances(path.read_text()) if entry[3].endswith("nfet_01v8_lvt")]
    gates = {nodes[1] for _, _, nodes, _ in lvt}
    assert {"gc", "gf", "vref", "dump", "vcg"} <= gates


SAMPLE = """* sample
.subckt pacsi_sample vdd vss sum drain gc
xmem drain gc vss vss sky130_fd_pr__nfet_01v8_lvt w=4 l=1
xcas sum vcg drain vss sky130_fd_pr__nfet_01v8_lvt w=5 l=0.5
xrep vref vref vss vss sky130_fd_pr__nfet_01v8_lvt w=4 l=1
xcap gc vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xsw gc p1
+ sum vss sky130_fd_pr__nfet_01v8 w=2 l=0.15
.ends pacsi_sample
"""


def test_the_memory_cascode_and_replica_pass():
    assert offences(SAMPLE) == []
    assert len(instances(SAMPLE)) == 5


@pytest.mark.parametrize(
    "line, words",
    [
        ("xout out vcout aout aout sky130_fd_pr__pfet_01v8_lvt w=100 l=0.5", "pfet_01v8_lvt is not in the device list"),
        ("xamp vcg drain vss vss sky130_fd_pr__nfet_01v8_lvt w=5 l=0.5", "outside the memory"),
        ("xhv a b vss vss sky130_fd_pr__nfet_g5v0d10v5 w=5 l=0.5", "nfet_g5v0d10v5 is not in the device list"),
        ("xres a b sky130_fd_pr__res_xhigh_po w=1 l=10", "res_xhigh_po is not in the device list"),
    ],
)
def test_a_device_off_the_list_is_named(line, words):
    text = SAMPLE.replace(".ends", line + "\n.ends")
    found = offences(text)
    assert len(found) == 1 and words in found[0]


def test_a_garbled_cell_fails():
    with pytest.raises(ValueError):
        instances("+ w=2\n")
    with pytest.raises(ValueError):
        instances(".subckt a b\nxlonely\n.ends\n")
    with pytest.raises(ValueError):
        instances("xoutside a b sky130_fd_pr__nfet_01v8 w=1 l=1\n")
