import math
import re
import sys
from pathlib import Path

import gdstk

ROOT = Path(__file__).resolve().parent.parent
SCHEMATIC = ROOT / "cir" / "dowsa_vco_pair.sp"
GDS = ROOT / "build" / "layout" / "dowsa_vco_pair.gds"
EXTRACTED = ROOT / "build" / "extracted" / "dowsa_vco_pair.spice"

LAYERS = {
    "nwell": (64, 20), "diff": (65, 20), "tap": (65, 44), "poly": (66, 20), "licon": (66, 44),
    "li": (67, 20), "mcon": (67, 44), "met1": (68, 20), "via": (68, 44), "met2": (69, 20),
    "via2": (69, 44), "met3": (70, 20), "via3": (70, 44), "met4": (71, 20), "nsdm": (93, 44),
    "psdm": (94, 20), "lvtn": (125, 44), "npc": (95, 20), "capm": (89, 44),
}
PINS = {"met1": (68, 16, 5), "met2": (69, 16, 5)}

GRID = 0.005
WMAX = 8.0  # widest finger, few fingers keep the extracted netlist quick to simulate
SD = 0.48  # source or drain length between gates
GAP = 0.6  # between device diffusions
TRACK = 0.3  # met1 track width
# Tap 7 of each ring carries a 1 um wide met1 plate on its fold wire, as long (um) as brings it to the other taps' load
FOLD_PLATE = {"p": 8.4, "n": 2.5}

# ROW FRAME
# A cell is one row high, with the p-tap rail on y = 0 and the n-tap rail on y = HEIGHT.
# NMOS gates meet their tracks below the NMOS diffusion, PMOS gates above the PMOS
# diffusion, and all sources and drains meet theirs in the channel between them.
NDIFF = 3.15  # NMOS diffusion bottom
CENTER = [round(NDIFF + WMAX + 0.45 + dy, 3) for dy in (0, 0.6, 1.2, 1.95, 2.7, 3.3, 3.9)]
PDIFF = CENTER[-1] + 0.45 + WMAX  # PMOS diffusion top
NWELL = CENTER[-1] - 1.1  # n-well bottom
SLOTS = {
    "bottom": [0.8, 1.4, 2.0, 2.6],
    "center": CENTER,
    "top": [round(PDIFF + 0.5 + 0.6 * k, 3) for k in range(4)],
}
HEIGHT = round(SLOTS["top"][-1] + 0.85, 3)
# The bias tracks sit between the two switch tracks, which swing in opposite directions and side by side
# coupled 60 fF, and the short input tracks sit next to the center.
STAGE_SLOTS = {
    "bottom": {"swp": 0, "vbn": 1, "swn": 2, "in": 3},
    "center": {"vsss": 0, "na": 1, "sn": 2, "sp": 4, "pa": 5, "vdds": 6},
    "top": {"in": 0, "swp": 1, "vbp": 2, "swn": 3},
}
LINK = 3  # center slot shared by a stage's input (left part) and output (right part)
STAGE_GLOBAL = {"vbp", "vbn", "swn", "swp", "vdds", "vsss"}
ROW_TIED = ("swn", "swp")  # tied once a row, at its end

# tap capacitor, in the NMOS half right of the devices
CAP_RIGHT = 1.0
CAP_Y = NDIFF + WMAX - 2.65


def snap(value):
    return round(round(value / GRID) * GRID, 3)


def box(cell, layer, x0, y0, x1, y1):
    number, kind = LAYERS[layer]
    cell.add(gdstk.rectangle((snap(min(x0, x1)), snap(min(y0, y1))), (snap(max(x0, x1)), snap(max(y0, y1))),
                             layer=number, datatype=kind))


def square(cell, layer, x, y, size):
    box(cell, layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2)


def pin(cell, layer, name, x, y, size=0.3):
    number, kind, text = PINS[layer]
    cell.add(gdstk.rectangle((snap(x - size / 2), snap(y - size / 2)), (snap(x + size / 2), snap(y + size / 2)),
                             layer=number, datatype=kind))
    cell.add(gdstk.Label(name, (snap(x), snap(y)), layer=number, texttype=text))


# SCHEMATIC

def read_netlist(path):
    lines = []
    for raw in Path(path).read_text().splitlines():
        text = raw.split("$")[0].rstrip()
        if text.startswith("+") and lines:
            lines[-1] += " " + text[1:]
        elif text.strip() and not text.lstrip().startswith("*"):
            lines.append(text.strip())
    subckts, name = {}, None
    for line in lines:
        words = line.split()
        key = words[0].lower()
        if key == ".subckt":
            name = words[1]
            subckts[name] = {"ports": words[2:], "devices": {}}
        elif key == ".ends":
            name = None
        elif name and key.startswith("x"):
            nets = [word for word in words[1:] if "=" not in word]
            params = {k.lower(): float(v) for k, v in (word.split("=") for word in words if "=" in word)}
            subckts[name]["devices"][key] = {"nets": nets[:-1], "model": nets[-1], "params": params}
    return subckts


def fingers(params):
    total = params["w"] * params.get("m", 1)
    count = max(1, math.ceil(total / WMAX - 1e-9))
    return count, snap(total / count)


# EXTRACTED TAP LOADS

# cap_mim_m3_1 per corner from the kit's r+c sets: area fF/um2, perimeter fF/um, drawn-to-real width change um
MIM = {
    "tt": (2.0, 0.19, -0.025),
    "ss": (2.231, 0.35, -0.025 - 0.0455),
    "ff": (1.778, 0.03, -0.025 + 0.0455),
}
SUFFIXES = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6}
TAP_LIMIT = 0.2  # fF, widest spread of the 30 taps at tt


def spice_number(word):
    match = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)(meg|[fpnumk])?\w*", word.lower())
    if not match:
        raise ValueError(f"not a number: {word!r}")
    return float(match[1]) * SUFFIXES.get(match[2], 1.0)


def net_loads(path, corner="tt"):
    """Total capacitance on each net of an extracted netlist in fF: its wire capacitors and MIM capacitors."""
    area, perimeter, shrink = MIM[corner]
    lines = []
    for raw in Path(path).read_text().splitlines():
        text = raw.strip()
        if text.startswith("+") and lines:
            lines[-1] += " " + text[1:]
        elif text and not text.startswith("*"):
            lines.append(text)
    if not any(line.lower().startswith(".subckt") for line in lines):
        raise ValueError(f"{path}: no .subckt, not an extracted netlist")

    loads = {}
    for line in lines:
        words = line.split()
        kind = words[0][0].lower()
        if kind == "c":
            if len(words) < 4:
                raise ValueError(f"{path}: capacitor without a value: {line}")
            nets, value = words[1:3], spice_number(words[3]) * 1e15
        elif kind == "x" and any("cap_mim" in word for word in words):
            params = dict(word.lower().split("=", 1) for word in words if "=" in word)
            if "w" not in params or "l" not in params:
                raise ValueError(f"{path}: MIM capacitor without w and l: {line}")
            w, l = spice_number(params["w"]) + shrink, spice_number(params["l"]) + shrink
            count = spice_number(params.get("m", "1")) * spice_number(params.get("mf", "1"))
            nets, value = words[1:3], count * (area * w * l + perimeter * 2 * (w + l))
        else:
            continue
        for net in nets:
            loads[net] = loads.get(net, 0.0) + value
    return loads


def tap_loads(path, corner="tt"):
    """Each ring's 15 tap loads in fF, tap 0 first."""
    loads = net_loads(path, corner)
    missing = [f"tap{ring}{k}" for ring in "pn" for k in range(15) if f"tap{ring}{k}" not in loads]
    if missing:
        raise ValueError(f"{path}: no capacitance on {', '.join(missing)}")
    return {ring: [loads[f"tap{ring}{k}"] for k in range(15)] for ring in "pn"}


def print_tap_loads(path, gds):
    if Path(gds).exists() and Path(path).stat().st_mtime < Path(gds).stat().st_mtime:
        raise SystemExit(f"{path} is older than {gds}: run signoff extract signoff/dowsa_vco_pair.toml first")
    loads = {corner: tap_loads(path, corner) for corner in MIM}
    print("tap  ring P  ring N  (fF, MIM at tt)")
    for k in range(15):
        print(f"{k:3d}  {loads['tt']['p'][k]:6.2f}  {loads['tt']['n'][k]:6.2f}")
    spreads = {corner: max(taps["p"] + taps["n"]) - min(taps["p"] + taps["n"]) for corner, taps in loads.items()}
    print("spread " + ", ".join(f"{corner} {spread:.2f} fF" for corner, spread in spreads.items()))
    if spreads["tt"] > TAP_LIMIT:
        raise SystemExit(f"tap loads spread by {spreads['tt']:.2f} fF at tt, more than {TAP_LIMIT} fF")


# DEVICES

def mos_width(device):
    count, _ = fingers(device["params"])
    return count * (device["params"]["l"] + SD) + SD


def draw_mos(cell, device, x0, nets, track_at):
    """One multi-finger MOSFET with sources and drains on li columns and a poly bar on its gate track."""
    count, width = fingers(device["params"])
    length = device["params"]["l"]
    pmos = "pfet" in device["model"]
    drain, gate, source = nets
    y0, y1 = (PDIFF - width, PDIFF) if pmos else (NDIFF, NDIFF + width)
    x1 = x0 + mos_width(device)
    box(cell, "diff", x0, y0, x1, y1)
    if "lvt" in device["model"]:
        box(cell, "lvtn", x0 - 0.25, y0 - 0.25, x1 + 0.25, y1 + 0.25)

    # sources and drains
    rows = int((width - 0.12 - 0.17) / 0.34 + 1e-9) + 1
    first = y0 + (width - ((rows - 1) * 0.34 + 0.17)) / 2 + 0.085
    for k in range(count + 1):
        xc = x0 + SD / 2 + k * (length + SD)
        net = source if k % 2 == 0 else drain
        for row in range(rows):
            square(cell, "licon", xc, first + row * 0.34, 0.17)
        ty = track_at("center", net, xc)
        low, high = first - 0.085 - 0.08, first + (rows - 1) * 0.34 + 0.085 + 0.08
        box(cell, "li", xc - 0.085, min(low, ty - 0.085), xc + 0.085, max(high, ty + 0.085))
        square(cell, "mcon", xc, ty, 0.17)

    # gates and their bar
    gates = [x0 + SD + k * (length + SD) for k in range(count)]
    channel = "top" if pmos else "bottom"
    ty = [track_at(channel, gate, xg + length / 2) for xg in gates][0]
    for xg in gates:
        if pmos:
            box(cell, "poly", xg, y0 - 0.15, xg + length, ty + 0.175)
        else:
            box(cell, "poly", xg, ty - 0.175, xg + length, y1 + 0.15)
    contacts = [xg + length / 2 for xg in gates]
    bar0, bar1 = min(gates[0], contacts[0] - 0.165), max(gates[-1] + length, contacts[-1] + 0.165)
    box(cell, "poly", bar0, ty - 0.175, bar1, ty + 0.175)
    for xc in contacts:
        square(cell, "licon", xc, ty, 0.17)
        square(cell, "mcon", xc, ty, 0.17)
    box(cell, "npc", contacts[0] - 0.185, ty - 0.185, contacts[-1] + 0.185, ty + 0.185)
    box(cell, "li", contacts[0] - 0.185, ty - 0.085, contacts[-1] + 0.185, ty + 0.085)
    return x0, y0, x1, y1


def tap_rail(cell, width, y, ntap):
    box(cell, "tap", 0, y - 0.205, width, y + 0.205)
    box(cell, "nsdm" if ntap else "psdm", -0.125, y - 0.33, width + 0.125, y + 0.33)
    box(cell, "li", 0, y - 0.145, width, y + 0.145)
    box(cell, "met1", 0, y - 0.2, width, y + 0.2)
    x = 0.25
    while x <= width - 0.25 + 1e-9:
        square(cell, "licon", x, y, 0.17)
        square(cell, "mcon", x, y, 0.17)
        x += 0.5


def via_stack(cell, x, y, top):
    """Vias from met1 up to met2, met3 or met4 at one point."""
    square(cell, "via", x, y, 0.15)
    box(cell, "met2", x - 0.185, y - 0.14, x + 0.185, y + 0.14)
    if top >= 3:
        square(cell, "via2", x, y, 0.2)
        square(cell, "met3", x, y, 0.5)
    if top >= 4:
        square(cell, "via3", x, y, 0.2)
        square(cell, "met4", x, y, 0.5)


# CELLS

def row_cell(name, width, pmos, nmos, tracks, cap=None, untied=(), tie_x=0.5, plate=True):
    """A row cell: devices [(device, x, (d, g, s))], tracks [(channel, slot, net, x0, x1)].

    A track with x0 and x1 of None spans only the contacts and ties that use it.
    """
    cell = gdstk.Cell(name)
    placed = [(channel, SLOTS[channel][slot], net, x0, x1, []) for channel, slot, net, x0, x1 in tracks]

    def track_at(channel, net, x):
        for where, y, name_, x0, x1, uses in placed:
            if where == channel and name_ == net and (x0 is None or x0 + 0.2 <= x <= x1 - 0.2):
                uses.append(x)
                return y
        raise SystemExit(f"{name}: no {channel} track for {net} at x = {x:.3f}")

    boxes = {"p": [], "n": []}
    for kind, devices in (("p", pmos), ("n", nmos)):
        for device, x0, nets in devices:
            boxes[kind].append(draw_mos(cell, device, x0, nets, track_at))
    for kind, layer in (("p", "psdm"), ("n", "nsdm")):
        if boxes[kind]:
            x0 = min(b[0] for b in boxes[kind]) - 0.125
            x1 = max(b[2] for b in boxes[kind]) + 0.125
            y0 = min(b[1] for b in boxes[kind]) - 0.125
            y1 = max(b[3] for b in boxes[kind]) + 0.125
            box(cell, layer, x0, y0, x1, y1)

    # wells and rails
    rails = {"vssa": 0.0}
    tap_rail(cell, width, 0, False)
    if pmos:
        box(cell, "nwell", -0.2, NWELL, width + 0.2, HEIGHT + 0.385)
        tap_rail(cell, width, HEIGHT, True)
        rails["vdda"] = HEIGHT

    # ties between tracks of one net
    nets = {}
    for track in placed:
        if track[3] is not None or track[5]:
            nets.setdefault(track[2], []).append(track)
    x = tie_x
    for net in sorted(nets):
        if net in untied or len(nets[net]) + (net in rails) < 2:
            continue
        ys = [track[1] for track in nets[net]] + ([rails[net]] if net in rails else [])
        box(cell, "met2", x - 0.15, min(ys) - 0.16, x + 0.15, max(ys) + 0.16)
        for y in ys:
            square(cell, "via", x, y, 0.15)
        for track in nets[net]:
            track[5].append(x)
        x += 0.5

    for channel, y, net, x0, x1, uses in placed:
        if x0 is None:
            if not uses:
                continue
            x0, x1 = min(uses) - 0.3, max(uses) + 0.3
        box(cell, "met1", x0, y - TRACK / 2, x1, y + TRACK / 2)

    if cap:
        draw_tap_cap(cell, width, cap, plate)
    return cell


def draw_tap_cap(cell, width, size, plate=True):
    """The tap capacitor over the NMOS half; without its plate, only the tap's via stack where the wrap lands."""
    w, l = size
    x0, y0 = width - CAP_RIGHT - w, CAP_Y
    link = SLOTS["center"][LINK]
    if not plate:
        via_stack(cell, x0 + w / 2, link, 4)
        return
    box(cell, "capm", x0, y0, x0 + w, y0 + l)
    box(cell, "met3", x0 - 0.14, y0 - 0.14, x0 + w + 0.14, y0 + l + 0.14)
    xc, yc = x0 + w / 2, y0 + l / 2
    square(cell, "via3", xc, yc, 0.2)
    box(cell, "met4", xc - 0.25, yc - 0.25, xc + 0.25, link + 0.25)
    via_stack(cell, xc, link, 4)

    # bottom plate to the p-tap rail
    xv = x0 + 0.2
    box(cell, "met3", xv - 0.25, -0.25, xv + 0.25, y0)
    via_stack(cell, xv, 0, 3)


def layout_row(devices, start):
    """Left-aligned positions for a list of devices."""
    placed, x = [], start
    for device, nets in devices:
        placed.append((device, x, nets))
        x += mos_width(device) + GAP
    return placed, x - GAP


def stage_cells(schematic):
    stage = schematic["dowsa_vco_stage"]
    devices = stage["devices"]
    pmos = [d for d in devices.values() if "pfet" in d["model"]]
    nmos = [d for d in devices.values() if "nfet" in d["model"]]
    # the inverter first, next to its input tie, then the long devices
    order = lambda d: (d["nets"][1] != "in", -d["params"]["l"], -d["params"]["w"])
    pmos.sort(key=order)
    nmos.sort(key=order)
    start = 1.2
    prow, pend = layout_row([(d, d["nets"][:3]) for d in pmos], start)
    nrow, nend = layout_row([(d, d["nets"][:3]) for d in nmos], start)
    width = math.ceil((max(pend, nend + 2 * CAP_RIGHT + 3) + 1.0) / 0.5) * 0.5

    # The link track carries the input left of the first output drain and the output right of it
    drains = [x + SD / 2 + k * (d["params"]["l"] + SD)
              for d, x, nets in nrow + prow if nets[0] == "out" for k in range(1, fingers(d["params"])[0] + 1, 2)]
    split = min(drains) - 0.4
    ring = schematic["dowsa_vco_ring"]["devices"]
    capacitors = [d for d in ring.values() if "cap_mim" in d["model"]]
    cap = (capacitors[0]["params"]["w"], capacitors[0]["params"]["l"])
    if any((d["params"]["w"], d["params"]["l"]) != cap for d in capacitors):
        raise ValueError("every tap capacitor of the ring must have the same size")
    bare = {k for k in range(15) if f"t{k}" not in {d["nets"][0] for d in capacitors}}

    def tracks(mapping, split_link, global_full):
        rows = []
        for channel, slots in STAGE_SLOTS.items():
            for net, slot in slots.items():
                real = mapping.get(net, net)
                full = global_full and net in STAGE_GLOBAL or net in ("vbp", "vbn")
                rows.append((channel, slot, real, 0 if full else None, width if full else None))
        if split_link:
            rows.append(("center", LINK, mapping.get("in", "in"), 0, split - 0.15))
            rows.append(("center", LINK, mapping.get("out", "out"), split + 0.15, width))
        else:
            rows.append(("center", LINK, mapping.get("out", "out"), None, None))
        return rows

    def mapped(row, mapping):
        return [(d, x, [mapping.get(n, n) for n in nets]) for d, x, nets in row]

    cells = {}
    cells["stage"] = row_cell("dowsa_vco_stage", width, prow, nrow, tracks({}, True, True), cap, ROW_TIED)
    cells["bare"] = row_cell("dowsa_vco_stage_bare", width, prow, nrow, tracks({}, True, True), cap, ROW_TIED, plate=False)

    # replica, nets as the pair's instance connects them
    replica = schematic["dowsa_vco_pair"]["devices"]["xrep"]["nets"]
    mapping = dict(zip(stage["ports"], replica))
    cells["replica"] = row_cell("dowsa_vco_replica", width, mapped(prow, mapping), mapped(nrow, mapping),
                                tracks(mapping, False, False))

    # The dummy rows at the column ends face the array with their NMOS half only, every terminal on vssa
    dummy_tracks = [("center", 0, "vssa", None, None), ("bottom", 0, "vssa", None, None)]
    nrow_d = [(d, x, ["vssa"] * 3) for d, x, nets in nrow]
    cells["edge"] = row_cell("dowsa_vco_edge", width, [], nrow_d, dummy_tracks)
    return cells, width, split, bare


def driver_cell(schematic):
    devices = schematic["dowsa_vco_driver"]["devices"]
    pmos = [d for d in devices.values() if "pfet" in d["model"]]
    nmos = [d for d in devices.values() if "nfet" in d["model"]]
    start = 3.5
    prow, pend = layout_row([(d, d["nets"][:3]) for d in pmos], start)
    nrow, nend = layout_row([(d, d["nets"][:3]) for d in nmos], pend + GAP)
    width = math.ceil((nend + 1.0) / 0.5) * 0.5
    # switch outputs on the stage rows' switch tracks, inputs on the bias tracks' slots
    top, bottom = STAGE_SLOTS["top"], STAGE_SLOTS["bottom"]
    inset = (0.2, width - 0.2)
    tracks = [
        ("top", top["vbp"], "ctl", *inset), ("top", top["in"], "ctlb", *inset),
        ("bottom", bottom["vbn"], "ctl", None, None), ("bottom", bottom["in"], "ctlb", None, None),
        ("top", top["swp"], "swp", 0, width), ("top", top["swn"], "swn", 0, width),
        ("bottom", bottom["swp"], "swp", 0, width), ("bottom", bottom["swn"], "swn", 0, width),
        ("center", 0, "vssa", None, None), ("center", 2, "swp", None, None), ("center", 4, "swn", None, None),
        ("center", 6, "vdda", None, None),
    ]
    return row_cell("dowsa_vco_driver", width, prow, nrow, tracks), width


def ring_strip(cell, x0, y0, x1, y1):
    """A p-tap strip with contacts, part of the guard ring."""
    box(cell, "tap", x0, y0, x1, y1)
    box(cell, "psdm", x0 - 0.125, y0 - 0.125, x1 + 0.125, y1 + 0.125)
    box(cell, "li", x0 + 0.06, y0 + 0.06, x1 - 0.06, y1 - 0.06)
    box(cell, "met1", x0 + 0.03, y0 + 0.03, x1 - 0.03, y1 - 0.03)
    along_x = x1 - x0 > y1 - y0
    length = (x1 - x0) if along_x else (y1 - y0)
    count = int((length - 1.0) / 0.5)
    for k in range(count + 1):
        t = 0.5 + k * 0.5 + (length - 1.0 - count * 0.5) / 2
        x, y = (x0 + t, (y0 + y1) / 2) if along_x else ((x0 + x1) / 2, y0 + t)
        square(cell, "licon", x, y, 0.17)
        square(cell, "mcon", x, y, 0.17)


MIM_GAP = 2.0  # between the units of one capacitor


def mim_size(w, l, m):
    columns = math.ceil(math.sqrt(m))
    rows = math.ceil(m / columns)
    return columns * w + (columns - 1) * MIM_GAP, rows * l + (rows - 1) * MIM_GAP


def mim(cell, x0, y0, w, l, m):
    """m units on one bottom plate, their top plates joined on met4."""
    width, height = mim_size(w, l, m)
    columns = math.ceil(math.sqrt(m))
    box(cell, "met3", x0 - 0.14, y0 - 0.14, x0 + width + 0.14, y0 + height + 0.14)
    box(cell, "met4", x0 + 0.5, y0 + 0.5, x0 + width - 0.5, y0 + height - 0.5)
    for unit in range(m):
        ux, uy = x0 + (unit % columns) * (w + MIM_GAP), y0 + (unit // columns) * (l + MIM_GAP)
        box(cell, "capm", ux, uy, ux + w, uy + l)
        nx, ny = max(1, int((w - 2) / 2) + 1), max(1, int((l - 2) / 2) + 1)
        for i in range(nx):
            for j in range(ny):
                x = ux + w / 2 + (i - (nx - 1) / 2) * 2
                y = uy + l / 2 + (j - (ny - 1) / 2) * 2
                square(cell, "via3", x, y, 0.2)


def build(path):
    schematic = read_netlist(SCHEMATIC)
    cells, width, split, bare = stage_cells(schematic)
    driver, driver_width = driver_cell(schematic)
    top = gdstk.Cell("dowsa_vco_pair")
    link = SLOTS["center"][LINK]

    # ARRAY
    # Columns read dummy, P, N, N, P, dummy from the bottom. Rows flip in y so that n-wells and
    # p-taps are shared, and the upper ring rows run right to left so each ring folds at the right.
    kinds = ["dummy", "p", "n", "n", "p", "dummy"]
    flip_y = [True, False, True, False, True, False]
    flip_x = [False, False, False, True, True, False]

    def xf(row, col, x, y, origin=0.0, span=width):
        gx = origin + col * span + (span - x if flip_x[row] else x)
        gy = row * HEIGHT + (HEIGHT - y if flip_y[row] else y)
        return snap(gx), snap(gy)

    def place(cell, row, col, origin=0.0, span=width):
        fx, fy = flip_x[row], flip_y[row]
        x = origin + (col + 1) * span if fx else origin + col * span
        y = (row + 1) * HEIGHT if fy else row * HEIGHT
        rotation = math.pi if fx else 0
        top.add(gdstk.Reference(cell, (snap(x), snap(y)), rotation=rotation, x_reflection=fx != fy))

    for row, kind in enumerate(kinds):
        for col in range(8):
            if kind == "dummy":
                place(cells["edge"], row, col)
            elif col == 0 and row in (3, 4):
                place(cells["replica"], row, col)
            else:
                stage = col if row in (1, 2) else 15 - col
                place(cells["bare" if stage in bare else "stage"], row, col)
                pin(top, "met1", f"tap{kind}{stage}", *xf(row, col, width - 1.0, link))

    right = 8 * width
    rows_y = {row: xf(row, 0, 0, link)[1] for row in range(1, 5)}
    low, high = min(rows_y.values()), max(rows_y.values())

    # FOLD AND WRAP
    # Both rings' fold and wrap wires span the same rows and reach out as far, so the taps at the ring ends see
    # equal wire. Ring N's verticals run 9 um from ring P's, beyond the buses, because 1 um apart they coupled the
    # rings by 5 fF; ring P's stubs run on past their vias to the same length.
    far = right + 10.0
    for x, rows in ((right + 1.0, (1, 4)), (far, (2, 3))):
        box(top, "met4", x - 0.15, low - 0.25, x + 0.15, high + 0.25)
        for row in rows:
            y = rows_y[row]
            box(top, "met1", right, y - TRACK / 2, far + 0.25, y + TRACK / 2)
            via_stack(top, x, y, 4)

    # Each plate sits beside the array in an NMOS band, where no track runs
    for ring, x, y in (("p", right + 1.0, 3 * HEIGHT - NDIFF - WMAX), ("n", far, 3 * HEIGHT + NDIFF)):
        box(top, "met1", x - 0.5, y, x + 0.5, y + FOLD_PLATE[ring])
        via_stack(top, x, y + 0.3, 4)

    far = -10.0
    for x, (first, last) in ((-1.0, (1, 4)), (far, (2, 3))):
        box(top, "met4", x - 0.15, low - 0.25, x + 0.15, high + 0.25)
        y = rows_y[first]
        box(top, "met1", far - 0.25, y - TRACK / 2, 0, y + TRACK / 2)
        via_stack(top, x, y, 4)
        landing, y = xf(last, 1, width - 2.0, link)
        box(top, "met3", far - 0.25, y - 0.25, landing, y + 0.25)
        square(top, "via3", x, y, 0.2)
        square(top, "met4", x, y, 0.5)

    # DRIVERS
    # no two switch buses side by side
    buses = ["vbp", "swnp", "vbn", "swpp", "vddp", "swnn", "vssp", "swpn", "vddn", "vssn", "vdda"]
    bus_x = {name: right + 3.0 + 0.6 * k for k, name in enumerate(buses)}
    left_driver = snap(math.ceil((bus_x["vdda"] + 1.5) / 0.5) * 0.5)
    place(driver, 1, 0, left_driver, driver_width)
    place(driver, 2, 0, left_driver, driver_width)
    ends = {name: [] for name in buses}

    # ROW BUSES
    for row in range(1, 5):
        ring = kinds[row]
        for channel, net, name in (("top", "vbp", "vbp"), ("bottom", "vbn", "vbn"), ("center", "vdds", f"vdd{ring}"),
                                   ("center", "vsss", f"vss{ring}"), ("top", "swn", f"swn{ring}"),
                                   ("top", "swp", f"swp{ring}"), ("bottom", "swn", f"swn{ring}"),
                                   ("bottom", "swp", f"swp{ring}")):
            y = xf(row, 7, width, SLOTS[channel][STAGE_SLOTS[channel][net]])[1]
            x = bus_x[name]
            driven = name.startswith("sw") and row in (1, 2)
            box(top, "met1", right, y - TRACK / 2, left_driver if driven else x + 0.2, y + TRACK / 2)
            square(top, "via", x, y, 0.15)
            ends[name].append(y)

    # Rails. The p-tap rails run on to the guard ring, the n-tap rails to the vdda bus.
    guard_left, guard_right = -12.5, left_driver + driver_width + 4.5
    for boundary in range(1, 6):
        y = boundary * HEIGHT
        if boundary % 2:
            box(top, "met1", guard_left, y - 0.2, guard_right, y + 0.2)
        else:
            box(top, "met1", right, y - 0.2, left_driver if boundary == 2 else bus_x["vdda"] + 0.2, y + 0.2)
            square(top, "via", bus_x["vdda"], y, 0.15)
            ends["vdda"].append(y)

    # control inputs, each ring's own control on its driver's ctl
    ctl, ctlb = STAGE_SLOTS["top"]["vbp"], STAGE_SLOTS["top"]["in"]
    for k, (name, p_slot, n_slot) in enumerate((("ctlp", ctl, ctlb), ("ctln", ctlb, ctl))):
        x = left_driver + driver_width + 1.0 + k
        ys = [xf(1, 0, 0, SLOTS["top"][p_slot])[1], xf(2, 0, 0, SLOTS["top"][n_slot])[1]]
        for y in ys:
            box(top, "met1", left_driver + driver_width - 0.4, y - TRACK / 2, x + 0.2, y + TRACK / 2)
            square(top, "via", x, y, 0.15)
        box(top, "met2", x - 0.15, min(ys) - 0.16, x + 0.15, max(ys) + 0.16)
        pin(top, "met2", name, x, (ys[0] + ys[1]) / 2)

    # BIAS AND REPLICA CAPACITORS
    devices = schematic["dowsa_vco_pair"]["devices"]
    caps = {d["nets"][0]: (name, *mim_size(d["params"]["w"], d["params"]["l"], int(d["params"].get("m", 1))),
                           d["params"]) for name, d in devices.items() if "cap_mim" in d["model"]}
    edge = NDIFF + WMAX + 0.5  # reach of a dummy row from its rail
    strap = 5 * HEIGHT + edge + 1.2
    base = strap + 3.5
    vm_x = xf(4, 0, 1.0, NWELL + 2.0)
    cap_m, cap_p, cap_n = caps["vm"], caps["vbp"], caps["vbn"]
    xm = snap(vm_x[0] - cap_m[1] / 2)
    xp = snap(xm + cap_m[1] + 3.0)
    xn = snap(xp + cap_p[1] + 3.0)
    for x, cap in ((xm, cap_m), (xp, cap_p), (xn, cap_n)):
        mim(top, x, base, cap[3]["w"], cap[3]["l"], int(cap[3].get("m", 1)))
    guard_top = snap(base + max(cap_m[2], cap_p[2], cap_n[2]) + 3.0)

    # vm from the replica's tie, and on to the twin's tie in ring N's row across the shared n-well
    x, y = vm_x
    twin = xf(3, 0, 1.0, SLOTS["top"][STAGE_SLOTS["top"]["in"]])[1]
    box(top, "met2", x - 0.15, twin - 0.16, x + 0.15, 2 * 4 * HEIGHT - twin + 0.16)
    pin(top, "met2", "vm", x, y - 1.0)
    square(top, "via2", x, y, 0.2)
    square(top, "met3", x, y, 0.5)
    square(top, "via3", x, y, 0.2)
    box(top, "met4", x - 0.25, y - 0.25, x + 0.25, base + 1.0)

    # vbn and vbp from their buses, the nearer capacitor on the upper wire
    for name, x_cap, w, y in (("vbn", xn, cap_n[1], strap + 1.6), ("vbp", xp, cap_p[1], strap + 0.8)):
        x = bus_x[name]
        ends[name].append(y)
        square(top, "via2", x, y, 0.2)
        square(top, "met3", x, y, 0.5)
        square(top, "via3", x, y, 0.2)
        middle = x_cap + w / 2
        box(top, "met4", middle - 0.25, y - 0.25, x + 0.25, y + 0.25)
        box(top, "met4", middle - 0.25, y - 0.25, middle + 0.25, base + 1.0)

    # bottom plates: vm and vbn to the guard ring, vbp to a vdda strap from the vdda bus
    for x_cap, w, l in ((xm, cap_m[1], cap_m[2]), (xn, cap_n[1], cap_n[2])):
        middle = x_cap + w / 2
        box(top, "met3", middle - 1.0, base + l, middle + 1.0, guard_top + 0.25)
        for dx in (-0.6, 0, 0.6):
            via_stack(top, middle + dx, guard_top, 3)
    middle = xp + cap_p[1] / 2 - 3.0
    box(top, "met1", middle - 1.0, strap - 0.2, bus_x["vdda"] + 0.2, strap + 0.2)
    square(top, "via", bus_x["vdda"], strap, 0.15)
    ends["vdda"].append(strap)
    box(top, "met3", middle - 1.0, strap - 0.25, middle + 1.0, base)
    for dx in (-0.6, 0, 0.6):
        via_stack(top, middle + dx, strap, 3)

    # Ring N's switch buses run on over ring P's rows, so both rings' switch nets carry the same length of bus
    for net in ("swn", "swp"):
        ends[f"{net}n"] += [min(ends[f"{net}p"]), max(ends[f"{net}p"])]

    # bus wires
    for name, ys in ends.items():
        x = bus_x[name]
        box(top, "met2", x - 0.15, min(ys) - 0.3, x + 0.15, max(ys) + 0.3)
        if not name.startswith("sw"):
            pin(top, "met2", name, x, (min(ys) + max(ys)) / 2)

    # GUARD RING
    guard_bottom = HEIGHT - edge - 1.5
    ring_strip(top, guard_left - 0.205, guard_bottom - 0.205, guard_right + 0.205, guard_bottom + 0.205)
    ring_strip(top, guard_left - 0.205, guard_top - 0.205, guard_right + 0.205, guard_top + 0.205)
    ring_strip(top, guard_left - 0.205, guard_bottom - 0.205, guard_left + 0.205, guard_top + 0.205)
    ring_strip(top, guard_right - 0.205, guard_bottom - 0.205, guard_right + 0.205, guard_top + 0.205)
    pin(top, "met1", "vssa", (guard_left + guard_right) / 2, guard_bottom)

    library = gdstk.Library("dowsa", unit=1e-6, precision=1e-9)
    library.add(top, *cells.values(), driver)
    Path(path).parent.mkdir(parents=True, exist_ok=True)
    library.write_gds(path)
    area = (guard_right - guard_left + 0.41) * (guard_top - guard_bottom + 0.41)
    print(f"{path}: {guard_right - guard_left + 0.41:.1f} x {guard_top - guard_bottom + 0.41:.1f} um, {area:.0f} um2")


if __name__ == "__main__":
    # dowsa_vco_pair.py [GDS] draws the pair, dowsa_vco_pair.py --loads [NETLIST] prints its extracted tap loads
    if sys.argv[1:2] == ["--loads"]:
        print_tap_loads(sys.argv[2] if len(sys.argv) > 2 else EXTRACTED, GDS)
    else:
        build(sys.argv[1] if len(sys.argv) > 1 else GDS)
