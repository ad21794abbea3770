# pacsi_core drawn with klayout.db: device rows, met2 track channels, met3 risers, MIMs on the left
import os
import sys

import klayout.db as db

OUT = "build/gds/pacsi_core.gds"

# Devices of cells/pacsi_bias.spice, pacsi_memory.spice and pacsi_boost.spice, line by line:
# name, kind, drain, gate, source, W, L, fingers (W and L in um)
DEVICES = [
    # pacsi_bias
    ("xmref", "nfet", "iref", "iref", "vss", 8, 8, 2),
    ("xmpn", "nfet", "vbp", "iref", "vss", 8, 8, 2),
    ("xmpref", "pfet", "vbp", "vbp", "vdd", 10, 2, 2),
    ("xmnp", "pfet", "vbn", "vbp", "vdd", 10, 2, 2),
    ("xmnref", "nfet", "vbn", "vbn", "vss", 2, 2, 1),
    ("xmj1", "pfet", "aj", "vbp", "vdd", 10, 2, 2),
    ("xmj2", "pfet", "aj", "vbp", "vdd", 10, 2, 2),
    ("xmj3", "pfet", "aj", "vbp", "vdd", 10, 2, 2),
    ("xmjc", "pfet", "sum", "vcb", "aj", 40, 0.5, 8),
    ("xmjf", "nfet", "vdd", "aj", "ls", 16, 0.5, 4),
    ("xmjfb", "nfet", "ls", "vbn", "vss", 1, 2, 1),
    ("xmja", "nfet", "vcb", "ls", "vss", 30, 1, 6),
    ("xmjl", "pfet", "vcb", "vbp", "vdd", 5, 2, 1),
    ("xmrp", "pfet", "vref", "vbp", "vdd", 13, 2, 2),
    ("xmr", "nfet_lvt", "vref", "vref", "vss", 3.8, 1.5, 1),
    # pacsi_memory
    ("xmc1", "nfet_lvt", "drain", "gc", "vss", 7.6, 1.5, 2),
    ("xmc2", "nfet_lvt", "drain", "gc", "vss", 7.6, 1.5, 2),
    ("xmc3", "nfet_lvt", "drain", "gc", "vss", 7.6, 1.5, 2),
    ("xmf", "nfet_lvt", "drain", "gf", "vss", 7.6, 1.5, 2),
    ("xmf2", "nfet_lvt", "drain", "gf", "vss", 7.6, 1.5, 2),
    ("xsc", "nfet", "gc", "p1c", "sum", 1, 0.5, 1),
    ("xsf", "nfet", "gf", "p1", "sum", 4, 0.5, 2),
    ("xsfd", "nfet", "gf", "p2d", "gf", 2.25, 0.5, 1),
    ("xsin", "nfet", "in", "p2b", "sum", 16, 0.15, 2),
    ("xsdump", "nfet", "in", "p2d", "dump", 16, 0.15, 2),
    ("xmdump", "nfet_lvt", "dump", "dump", "vss", 7.6, 1.5, 2),
    ("xmdump2", "nfet_lvt", "dump", "dump", "vss", 7.6, 1.5, 2),
    ("xmdump3", "nfet_lvt", "dump", "dump", "vss", 7.6, 1.5, 2),
    ("xmdump4", "nfet_lvt", "dump", "dump", "vss", 7.6, 1.5, 2),
    ("xsout", "nfet", "sum", "p2", "hold", 16, 0.15, 2),
    # pacsi_boost
    ("xmcas", "nfet_lvt", "sum", "vcg", "drain", 60, 0.5, 12),
    ("xmamp", "nfet", "vcg", "drain", "vss", 120, 0.5, 24),
    ("xmload", "pfet", "vcg", "vbp", "vdd", 1, 2, 1),
]

# MIMs: name, top plate, bottom plate, W, L
CAPACITORS = [
    ("xcjc", "vcb", "vss", 13, 13),
    ("xcf", "gf", "vss", 21.25, 21.25),
    ("xccomp", "vcg", "vss", 3, 3),
]

# The vbp filter, one bank above the rows on a shared vdd bottom plate
BANK = [("xcbp1", 32), ("xcbp2", 32), ("xcbp3", 32)]
BANK_TOP, BANK_BOTTOM, BANK_COLUMNS = "vbp", "vdd", 3

# Rows from the bottom, each a device kind, its body net and a list of diffusion islands. An island names its devices in order,
# all fingers of each or a share ("xmc1", 0.5) of them; "dummy" is one shorted finger on the body's supply.
# The dump switch stands farthest from the held switches, and the dump diodes a row away from the memory (see MOVING).
ROWS = [
    ("nfet", "vss", [["xsdump"], ["xsin", "xsout"], ["xsc"], ["xsfd"], ["xsf"]]),
    ("nfet", "vss", [["xmamp"], ["xmjf"], ["xmja"], ["xmref", "xmpn"], ["xmnref"], ["xmjfb"]]),
    ("nfet_lvt", "vss", [
        ["dummy", ("xmc1", 0.5), ("xmc2", 0.5), ("xmf", 0.5), ("xmc3", 0.5), ("xmf2", 0.5),
         ("xmf2", 0.5), ("xmc3", 0.5), ("xmf", 0.5), ("xmc2", 0.5), ("xmc1", 0.5), "dummy"],
        ["xmr"], ["xmcas"]]),
    ("pfet", "aj", [["xmjc"]]),
    ("nfet_lvt", "vss", [["xmdump", "xmdump2", "xmdump3", "xmdump4"]]),
    ("pfet", "vdd", [["xmnp", "xmjl"], ["xmrp"], ["xmload"]]),
    ("pfet", "vdd", [["dummy", "xmj1", "xmj2", "xmpref", "xmj3", "dummy"]]),
]

PORTS = "vdd vss iref in hold p1c p1 p2 p2b p2d vbn vbp vref".split()

# Inner nets labelled with their schematic names, so that benches still find them under a layout fault
INNER = {"sum": "sum", "drain": "drain", "gc": "gc", "gf": "gf", "dump": "xmemory/dump",
         "aj": "aj", "ls": "xbias/ls", "vcb": "vcb", "vcg": "vcg"}

# Kit layers, from sky130A.lyp
NWELL, DIFF, TAP = (64, 20), (65, 20), (65, 44)
NSDM, PSDM, LVTN, NPC = (93, 44), (94, 20), (125, 44), (95, 20)
POLY, LICON, LI, MCON = (66, 20), (66, 44), (67, 20), (67, 44)
MET1, VIA1, MET2, VIA2 = (68, 20), (68, 44), (69, 20), (69, 44)
MET3, VIA3, MET4, CAPM = (70, 20), (70, 44), (71, 20), (89, 44)
MET3_LABEL, MET4_LABEL = (70, 5), (71, 5)

# Rules used below, in um
SD = 0.34          # source or drain strip between gates
CUT = 0.17         # licon and mcon
LICON_PITCH = 0.34
MCON_PITCH = 0.36
STUB = 0.26        # met1 stub over mcon and via1
TRACK = 0.3        # met2 track
TRACK_PITCH = 0.6
RISER = 0.4        # met3 riser
RISER_PITCH = 0.8
PAD_GAP = 0.25     # gate licon above the diffusion: 0.19 by the rules, more so that gate and strip met1 clear by 0.14
ISLAND_GAP = 1.0
TAP_HEIGHT = 0.41
MIM_GAP = 2.0
LANDING = 0.5      # met3 under a held riser's via3, at the minimum area
SHEET_GAP = 0.4    # the vss sheet is wide metal
LIGHT = ("xsc", "xsf", "xsfd")   # switches contacted at one end
CONTACT_END = 0.7

layout = db.Layout()
layout.dbu = 0.001
top = layout.create_cell("pacsi_core")


def nm(value):
    return int(round(value * 1000))


def snap(value):
    """Down to the 5 nm grid."""
    return (nm(value) // 5) * 5 / 1000


def grid(value):
    """To the nearest point of the 5 nm grid."""
    return round(value / 0.005) * 0.005


def box(layer, x1, y1, x2, y2):
    top.shapes(layout.layer(*layer)).insert(db.Box(nm(min(x1, x2)), nm(min(y1, y2)), nm(max(x1, x2)), nm(max(y1, y2))))


def square(layer, x, y, size):
    box(layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2)


def cuts(length, size, pitch, margin):
    """Offsets of the cuts that fit along a length, centred."""
    count = int((length - 2 * margin - size) / pitch + 1e-9) + 1
    start = snap((length - (count - 1) * pitch - size) / 2)
    return [start + k * pitch for k in range(count)]


devices = {row[0]: dict(zip(("kind", "d", "g", "s", "w", "l", "nf"), row[1:])) for row in DEVICES}


def walk(entries, start, body, length):
    """Gates (device, gate net, L) and strip nets from a first strip on start, or None where two devices share no strip."""
    nets, gates = [start], []
    for name, count in entries:
        device = devices.get(name, {"d": body, "g": body, "s": body, "l": length})
        for _ in range(count):
            if nets[-1] == device["s"]:
                nets.append(device["d"])
            elif nets[-1] == device["d"]:
                nets.append(device["s"])
            else:
                return None
            gates.append((name, device["g"], device["l"]))
    return gates, nets


def fingers_of(island, body):
    """The island's finger width, gates and strip nets."""
    entries = []
    for entry in island:
        name, share = (entry, 1) if isinstance(entry, str) else entry
        count = 1 if name == "dummy" else devices[name]["nf"] * share
        assert count == int(count), f"{name}: {share} of {devices[name]['nf']} fingers is no whole number"
        entries.append((name, int(count)))
    real = [devices[name] for name, _ in entries if name != "dummy"]
    width = real[0]["w"] / real[0]["nf"]
    for device in real:
        assert abs(device["w"] / device["nf"] - width) < 1e-9, f"unequal finger widths in {island}"
    width = grid(width)
    for start in (body,) if entries[0][0] == "dummy" else (real[0]["s"], real[0]["d"]):
        found = walk(entries, start, body, real[0]["l"])
        if found:
            return (width,) + found
    sys.exit(f"island {island} cannot be walked: two neighbours share no strip")


# Every finger of every device placed once
drawn = {}
for kind, body, islands in ROWS:
    for island in islands:
        _, gates, _ = fingers_of(island, body)
        for name, _, _ in gates:
            if name != "dummy":
                assert devices[name]["kind"] == kind, f"{name} is not a {kind}"
                drawn[name] = drawn.get(name, 0) + 1
for name, device in devices.items():
    assert drawn.get(name) == device["nf"], f"{name}: {drawn.get(name, 0)} of {device['nf']} fingers placed"

# Riser columns left of the rows. vss comes last, so that met3 bridges reach the MIMs' bottom plates over the rows,
# and the held gates gc and gf stand between quiet bias nets.
RISERS = "aj drain dump hold in iref ls p1 p1c p2 p2b p2d sum vbn gc gf vcb vcg vref vbp vdd vss".split()
HELD, SHIELD = ("gc", "gf"), "vss"
# in and dump follow the input while the held value is read. Extraction coupled them to gc across one island gap and
# between neighbouring rows, and 0.14 fF of that moved the held current by 50 nA, so no island or row of theirs stands
# next to one of a held gate, and their tracks lie farthest from the held tracks in a channel.
MOVING = ("in", "dump")
used = {net for d in devices.values() for net in (d["d"], d["g"], d["s"])} | set(PORTS)
assert used == set(RISERS) and RISERS[-1] == "vss", f"the risers are to be {sorted(used)}, with vss last"
assert {c[1] for c in CAPACITORS} | {c[2] for c in CAPACITORS} <= used
assert {c[2] for c in CAPACITORS} == {"vss"}, "every bottom plate is bridged to the vss riser"
# The held gates rise on met4 over a vss sheet on met3, so that the tracks of the moving nets pass under the
# sheet and not under them. Their columns get twice the pitch, to leave the sheet room around their landings.
# Every net whose MIM strip runs on met4 rises right of them.
riser_x, x = {}, RISER / 2
for net in RISERS:
    wide = net in HELD or RISERS[RISERS.index(net) - 1] in HELD
    x += 2 * RISER_PITCH if wide and net != RISERS[0] else 0
    riser_x[net] = x
    x += RISER_PITCH
assert all(RISERS.index(net) > RISERS.index(held) for held in HELD for net in {c[1] for c in CAPACITORS} - set(HELD))

# Moving nets against held gates: rows, then the facing strips of neighbouring islands
row_nets = []
for kind, body, islands in ROWS:
    walked = [fingers_of(island, body) for island in islands]
    row_nets.append({net for _, gates, strips in walked for net in strips + [g[1] for g in gates]})
    for (_, gates_l, strips_l), (_, gates_r, strips_r) in zip(walked, walked[1:]):
        held_l = set(HELD) & set(strips_l + [g[1] for g in gates_l])
        held_r = set(HELD) & set(strips_r + [g[1] for g in gates_r])
        assert not (held_l and strips_r[0] in MOVING) and not (held_r and strips_l[-1] in MOVING), \
            f"{strips_l[-1]} and {strips_r[0]} face each other across an island gap beside a held gate"
for low, high in zip(row_nets, row_nets[1:]):
    assert not (low & set(HELD) and high & set(MOVING)) and not (low & set(MOVING) and high & set(HELD)), \
        "a row of a moving net stands next to a row of a held gate"
rows_x = riser_x["vss"] + RISER_PITCH + 1.5

tracks = {net: [] for net in RISERS}   # (y, x from, x to) of each net's met2 tracks


def channel(base, stubs):
    """Tracks for stubs [(x, net)] from base upward; returns the y of each net's first track and the channel's top.
    The held gates' tracks come first, each followed by a vss track, and the other nets follow from the one that
    reaches least far, the moving nets last. Where a held gate's switch is the row's last island, only its own sum
    stub then runs beside the held stubs, and no other stub crosses the held tracks."""
    nets = []
    for _, net in stubs:
        if net not in nets:
            nets.append(net)
    held = [net for net in nets if net in HELD]
    reach_x = {net: max(x for x, n in stubs if n == net) for net in nets}
    others = sorted((net for net in nets if net not in HELD and not (held and net == SHIELD)),
                    key=lambda net: (net in MOVING, reach_x[net]))
    if not held:
        others = [nets[0]] + [net for net in others if net != nets[0]]
    guarded = []
    for net in held:
        guarded += [net, SHIELD]
    laid = guarded + others
    ys = {}
    for k, net in enumerate(laid):
        ys.setdefault(net, base + TRACK / 2 + k * TRACK_PITCH)
    right = max(x for x, _ in stubs) + 0.3
    # Shields start at the first held riser, so that they also guard the held tracks across the riser field
    shield_from = min([riser_x[net] for net in held] + [riser_x[SHIELD]]) - 0.3
    for k, net in enumerate(laid):
        if net == SHIELD:
            start, end = shield_from, right
        else:
            start, end = riser_x[net] - 0.3, max(x for x, n in stubs if n == net) + 0.3
        tracks[net].append((base + TRACK / 2 + k * TRACK_PITCH, start, end))
    return ys, base + len(laid) * TRACK_PITCH - (TRACK_PITCH - TRACK)


def via1(x, y):
    square(VIA1, x, y, 0.15)


def contact_column(x, y1, y2):
    """Licons, li and mcons over a strip from y1 to y2; returns the bottom and top of the met1 that covers them."""
    for offset in cuts(y2 - y1, CUT, LICON_PITCH, 0.08):
        square(LICON, x, y1 + offset + CUT / 2, CUT)
    licons = cuts(y2 - y1, CUT, LICON_PITCH, 0.08)
    low, high = y1 + licons[0], y1 + licons[-1] + CUT
    box(LI, x - CUT / 2, low - 0.08, x + CUT / 2, high + 0.08)
    mcons = cuts(high - low, CUT, MCON_PITCH, 0)
    for offset in mcons:
        square(MCON, x, low + offset + CUT / 2, CUT)
    return low + mcons[0] - 0.06, low + mcons[-1] + CUT + 0.06


def stub(x, y_from, y_to):
    box(MET1, x - STUB / 2, y_from, x + STUB / 2, y_to)


y = 0.0
for kind, body, islands in ROWS:
    walked = [fingers_of(island, body) for island in islands]

    # Islands from the left, with the x of every gate and strip
    placed, x = [], rows_x
    for width, gates, strips in walked:
        strip_x, gate_x = [x + SD / 2], []
        for _, _, length in gates:
            gate_x.append(strip_x[-1] + SD / 2 + length / 2)
            strip_x.append(gate_x[-1] + length / 2 + SD / 2)
        placed.append((width, gates, strips, strip_x, gate_x, x, strip_x[-1] + SD / 2))
        x = strip_x[-1] + SD / 2 + ISLAND_GAP
    row_end = x - ISLAND_GAP

    # Tap strip, contacted along its length, with its stub at the left
    tap_y = y
    tap_left = rows_x - 1.2
    box(TAP, tap_left, tap_y, row_end, tap_y + TAP_HEIGHT)
    box(NSDM if kind == "pfet" else PSDM, tap_left - 0.125, tap_y - 0.125, row_end + 0.125, tap_y + TAP_HEIGHT + 0.125)
    for offset in cuts(row_end - tap_left, CUT, LICON_PITCH, 0.06):
        square(LICON, tap_left + offset + CUT / 2, tap_y + TAP_HEIGHT / 2, CUT)
    licons = cuts(row_end - tap_left, CUT, LICON_PITCH, 0.06)
    box(LI, tap_left + licons[0] - 0.08, tap_y + 0.12, tap_left + licons[-1] + CUT + 0.08, tap_y + 0.29)
    tap_stub_x = tap_left + licons[0] + CUT / 2
    square(MCON, tap_stub_x, tap_y + TAP_HEIGHT / 2, CUT)

    # Strip channel under the islands
    strip_stubs = [(tap_stub_x, body)]
    for width, gates, strips, strip_x, gate_x, _, _ in placed:
        strip_stubs += list(zip(strip_x, strips))
    ys, channel_top = channel(tap_y + TAP_HEIGHT + 0.6, strip_stubs)
    stub(tap_stub_x, tap_y + TAP_HEIGHT / 2 - CUT / 2 - 0.06, ys[body] + 0.16)
    via1(tap_stub_x, ys[body])

    # Islands: diffusion, gates with their pads, contacted strips
    diff_y = channel_top + 0.55
    tallest = max(p[0] for p in placed)
    gate_stubs = []
    for width, gates, strips, strip_x, gate_x, left, right in placed:
        top_y = diff_y + width
        box(DIFF, left, diff_y, right, top_y)
        # The held gates' switches carry only the charge of their gates, so their strips are contacted at the
        # bottom end alone, which keeps the met1 of gc and gf from running beside that of sum
        light = all(name in LIGHT for name, _, _ in gates)
        for sx, net in zip(strip_x, strips):
            low, high = contact_column(sx, diff_y, diff_y + CONTACT_END if light else top_y)
            stub(sx, ys[net] - 0.16, high)
            via1(sx, ys[net])
        pad_y = top_y + PAD_GAP
        for gx, (_, net, length) in zip(gate_x, gates):
            half = max(length / 2, 0.135)
            box(POLY, gx - length / 2, diff_y - 0.13, gx + length / 2, pad_y + CUT + 0.08)
            box(POLY, gx - half, pad_y - 0.08, gx + half, pad_y + CUT + 0.08)
            square(LICON, gx, pad_y + CUT / 2, CUT)
            box(LI, gx - CUT / 2, pad_y - 0.08, gx + CUT / 2, pad_y + CUT + 0.13)
            square(MCON, gx, pad_y + CUT / 2, CUT)
            gate_stubs.append((gx, net, pad_y - 0.06))
        box(NPC, gate_x[0] - CUT / 2 - 0.1, pad_y - 0.1, gate_x[-1] + CUT / 2 + 0.1, pad_y + CUT + 0.1)

    highest = diff_y + tallest
    box(PSDM if kind == "pfet" else NSDM, rows_x - 0.125, diff_y - 0.125, row_end + 0.125, highest + 0.125)
    if kind == "nfet_lvt":
        box(LVTN, rows_x - 0.2, diff_y - 0.2, row_end + 0.2, highest + 0.2)
    if kind == "pfet":
        box(NWELL, tap_left - 0.3, tap_y - 0.3, row_end + 0.3, highest + 0.3)

    # Gate channel over the islands
    gys, channel_top = channel(highest + PAD_GAP + CUT + 0.6, [(gx, net) for gx, net, _ in gate_stubs])
    for gx, net, low in gate_stubs:
        stub(gx, low, gys[net] + 0.16)
        via1(gx, gys[net])
    y = channel_top + 0.8

# MIMs stacked over the rows' left end: bottom plates bridged to the vss riser on met3, top plates on met4 to theirs
reach = {net: [] for net in RISERS}
mim_x = riser_x["vss"] + RISER / 2 + MIM_GAP
mim_y = 0.0
for name, top_net, bottom_net, w, l in CAPACITORS:
    w, l = grid(w), grid(l)
    x1, y1 = mim_x + 0.14, mim_y + 0.14
    box(CAPM, x1, y1, x1 + w, y1 + l)
    box(MET3, mim_x, mim_y, x1 + w + 0.14, y1 + l + 0.14)
    box(MET3, riser_x[bottom_net], y1 + l / 2 - 0.5, mim_x, y1 + l / 2 + 0.5)
    reach[bottom_net].append(y1 + l / 2)
    for ox in cuts(w, 0.2, 1.2, 0.14):
        for oy in cuts(l, 0.2, 1.2, 0.14):
            square(VIA3, x1 + ox + 0.1, y1 + oy + 0.1, 0.2)
    box(MET4, x1, y1, x1 + w, y1 + l)
    strip_y = y1 + l / 2 + 1.0
    box(MET4, riser_x[top_net] - 0.25, strip_y - 0.25, x1 + 0.5, strip_y + 0.25)
    if top_net not in HELD:
        square(VIA3, riser_x[top_net], strip_y, 0.2)
    reach[top_net].append(strip_y)
    mim_y += l + 0.28 + MIM_GAP

# vbp bank above the rows and the stack: one met3 bottom plate bridged to the vdd riser, and a met4 strip
# along each row of plates to the vbp riser. The bridge passes the vss riser's column above its top.
size = BANK[0][1]
assert all(side == size for _, side in BANK)
pitch = size + 0.28 + MIM_GAP
bank_rows = -(-len(BANK) // BANK_COLUMNS)
bank_y = max(y, mim_y) + MIM_GAP
vss_top = max([t[0] for t in tracks["vss"]] + reach["vss"]) + 0.3
assert bank_y > vss_top + 1, "the bank's bridge would cross the vss riser"
plate_right = mim_x + BANK_COLUMNS * pitch - MIM_GAP
box(MET3, mim_x, bank_y, plate_right, bank_y + bank_rows * pitch - MIM_GAP)
for k, _ in enumerate(BANK):
    x1 = mim_x + 0.14 + (k % BANK_COLUMNS) * pitch
    y1 = bank_y + 0.14 + (k // BANK_COLUMNS) * pitch
    box(CAPM, x1, y1, x1 + size, y1 + size)
    for ox in cuts(size, 0.2, 1.2, 0.14):
        for oy in cuts(size, 0.2, 1.2, 0.14):
            square(VIA3, x1 + ox + 0.1, y1 + oy + 0.1, 0.2)
    box(MET4, x1, y1, x1 + size, y1 + size)
for row in range(bank_rows):
    strip_y = bank_y + 0.14 + row * pitch + size / 2
    box(MET4, riser_x[BANK_TOP] - 0.25, strip_y - 0.25, plate_right - 0.14, strip_y + 0.25)
    square(VIA3, riser_x[BANK_TOP], strip_y, 0.2)
    reach[BANK_TOP].append(strip_y)
bridge_y = bank_y + size / 2
box(MET3, riser_x[BANK_BOTTOM], bridge_y - 0.5, mim_x, bridge_y + 0.5)
reach[BANK_BOTTOM].append(bridge_y)

# Tracks, risers, vias where they cross, and the port labels on the risers
sheet_low, sheet_high, landings = [], [], db.Region()
for net in RISERS:
    held = net in HELD
    rx = riser_x[net]
    for ty, tx1, tx2 in tracks[net]:
        box(MET2, tx1, ty - TRACK / 2, tx2, ty + TRACK / 2)
        square(VIA2, rx, ty, 0.2)
        if held:
            square(MET3, rx, ty, LANDING)
            square(VIA3, rx, ty, 0.2)
            clear = LANDING / 2 + SHEET_GAP
            landings.insert(db.Box(nm(rx - clear), nm(ty - clear), nm(rx + clear), nm(ty + clear)))
    # A port that no device reaches still gets its labelled piece, so that the ports stay the schematic's
    spots = [t[0] for t in tracks[net]] + reach[net] or [0.3]
    low, high = min(spots) - 0.3, max(spots) + 0.3
    box(MET4 if held else MET3, rx - RISER / 2, low, rx + RISER / 2, max(high, low + 0.8))
    if held:
        sheet_low.append(low)
        sheet_high.append(high)
    if net in PORTS or net in INNER:
        label = MET4_LABEL if held else MET3_LABEL
        top.shapes(layout.layer(*label)).insert(db.Text(INNER.get(net, net), nm(rx), nm((low + high) / 2)))

# The vss sheet under the held risers, joined to the vss tracks that cross it
columns = [riser_x[net] for net in HELD]
sheet = db.Region(db.Box(nm(min(columns) - 1.0), nm(min(sheet_low) - 1.0), nm(max(columns) + 1.0), nm(max(sheet_high) + 1.0)))
sheet -= landings
top.shapes(layout.layer(*MET3)).insert(sheet)
joined = 0
for ty, tx1, tx2 in tracks[SHIELD]:
    for cx in (sum(columns) / len(columns), max(columns) + 0.7):
        spot = db.Region(db.Box(nm(cx - 0.2), nm(ty - 0.2), nm(cx + 0.2), nm(ty + 0.2)))
        if tx1 < cx - 0.2 and cx + 0.2 < tx2 and (spot - sheet).is_empty():
            square(VIA2, cx, ty, 0.2)
            joined += 1
assert joined, "no vss track reaches the sheet"

# Written without timestamps and renamed into place, since make sim and make test may draw the core at once in CI
os.makedirs(os.path.dirname(OUT), exist_ok=True)
options = db.SaveLayoutOptions()
options.gds2_write_timestamps = False
partial = f"{os.path.dirname(OUT)}/.{os.getpid()}.{os.path.basename(OUT)}"
layout.write(partial, options)
os.replace(partial, OUT)
print(f"{OUT}: {len(DEVICES)} devices, {len(CAPACITORS) + len(BANK)} MIMs, {top.dbbox().width():.2f} x {top.dbbox().height():.2f} um")
