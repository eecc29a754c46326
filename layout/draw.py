"""Draws sial_mirror and sial_core from the kit's PCells, with sizes read from their schematics."""

import os
import re

import pya

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
UM = 1000

# ARRANGEMENT
# Each matched group is drawn as two rows, the second the mirror image of the first, so every
# device of the group has its centroid at the group's centre. Loose groups take one row.
GROUPS = {
    "sial_mirror": [
        ("pmos", "matched", ["xm3p1", "xm3n1", "xm4p", "xm5n", "xm5p", "xm4n", "xm3n2", "xm3p2"]),
        ("nmos", "matched", ["xdp", "xon", "xop", "xdn"]),
        ("rhigh", "matched", ["xrdp", "xrdn"]),
        ("nmos", "loose", ["xpddp", "xpddn"]),
    ],
    "sial_core": [
        ("pmos", "matched", ["xib1p*", "xib1n*"]),
        ("pmos", "matched", ["xm2p", "xm2n"]),
        ("pmos", "loose", ["xpusp", "xpusn", "xcusp", "xcusn"]),
        ("nmos", "matched", ["xm1p", "xm1n"]),
        ("nmos", "matched", ["xksp*", "xksn*"]),
        ("nmos", "matched", ["xkip*", "xkin*"]),
        ("rhigh", "matched", ["xrip*", "xrin*"]),
        ("rhigh", "matched", ["xrsp*", "xrsn*"]),
        ("nmos", "loose", ["xclp", "xcln", "xcld", "xclgp", "xclgn", "xpdxp", "xpdxn", "xpdip", "xpdin"]),
    ],
}
RAIL = {"nmos": "vss", "pmos": "vdd"}

# PITCHES, IN NM
FINGER_GAP = 300
RESISTOR_GAP = 600
TIE_GAP = 600
TIE_EVERY = 25 * UM
TRACK_PITCH = 800
TRACK_WIDTH = 200
WIRE_WIDTH = 200
COLUMN_PITCH = 1000
HEAD_DROP = 550


def value(text):
    scale = {"u": 1e-6, "n": 1e-9, "p": 1e-12, "m": 1e-3, "k": 1e3}
    match = re.fullmatch(r"([-+0-9.eE]+)([a-z]*)", text.strip().lower())
    number = float(match.group(1))
    return number * scale.get(match.group(2)[:1], 1)


def read_instances(cell):
    """The subckt's ports and each instance as name, model, nodes and parameters."""
    text = open(os.path.join(ROOT, "cells", cell + ".sp")).read()
    text = re.sub(r"\n\+", " ", text)
    ports, instances = None, []
    for line in text.splitlines():
        line = line.split(";")[0].strip()
        if line.lower().startswith(".subckt"):
            ports = line.split()[2:]
        if not line.lower().startswith("x"):
            continue
        words = line.split()
        params = dict(word.split("=") for word in words if "=" in word)
        nodes = [word for word in words[1:] if "=" not in word]
        model = nodes.pop()
        instances.append((words[0], model, nodes, params))
    return ports, instances


def read_devices(cell):
    ports, instances = read_instances(cell)
    devices = {}
    for name, model, nodes, params in instances:
        if model in ("sg13_lv_nmos", "sg13_lv_pmos"):
            drain, gate, source, _ = nodes
            devices[name] = {"kind": model[-4:], "d": drain, "g": gate, "s": source,
                             "w": value(params["w"]), "l": value(params["l"]),
                             "ng": int(params.get("ng", 1))}
        elif model == "rhigh":
            devices[name] = {"kind": "rhigh", "d": nodes[0], "s": nodes[1],
                             "w": value(params["w"]), "l": value(params["l"]), "ng": 1}
        elif model != "cparasitic":
            raise SystemExit(f"{cell}: no layout for {name} ({model})")
    return ports, devices


def expand(pattern, devices):
    names = sorted(name for name in devices if re.fullmatch(pattern.replace("*", r"\d+"), name))
    if not names:
        raise SystemExit(f"no device matches {pattern}")
    return names


class Drawer:
    def __init__(self, cell_name):
        self.layout = pya.Layout()
        self.layout.technology_name = "sg13g2"
        self.layout.dbu = 0.001
        self.top = self.layout.create_cell(cell_name)
        self.pcells = {}
        self.layers = {}
        self.terminals = []

    def layer(self, number, datatype=0):
        key = (number, datatype)
        if key not in self.layers:
            self.layers[key] = self.layout.layer(number, datatype)
        return self.layers[key]

    def pcell(self, name, params):
        key = (name, tuple(sorted(params.items())))
        if key not in self.pcells:
            self.pcells[key] = self.layout.create_cell(name, "SG13_dev", params)
        return self.pcells[key]

    def place(self, cell, x, y):
        self.top.insert(pya.CellInstArray(cell.cell_index(), pya.Trans(snap(x), snap(y))))

    def box(self, layer, x1, y1, x2, y2):
        x1, y1, x2, y2 = (snap(v) for v in (x1, y1, x2, y2))
        self.top.shapes(self.layer(*layer)).insert(pya.Box(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))

    def via(self, bottom, top, x, y):
        self.place(self.pcell("via_stack", {"b_layer": bottom, "t_layer": top, "vn_columns": 1, "vn_rows": 1}), x, y)


def snap(nm):
    # the kit's drawing grid is 5 nm
    return int(5 * round(nm / 5))


def um(length):
    return f"{round(length * 1e6, 3)}u"


def finger_width(device):
    # fingers keep the schematic's own width, since narrower ones shift the threshold
    return round(device["w"] / device["ng"] * 1e8) / 1e8


def sequence(names, counts):
    # round robin over the devices, weighted by their finger counts
    order, used = [], {name: 0 for name in names}
    total = sum(counts.values())
    while len(order) < total:
        for name in names:
            if used[name] < counts[name]:
                order.append(name)
                used[name] += 1
    return order


def rows_of(cell, devices):
    rows = []
    for kind, style, patterns in GROUPS[cell]:
        names = [name for pattern in patterns for name in expand(pattern, devices)]
        if style != "matched":
            rows.append((kind, names, sequence(names, {name: devices[name]["ng"] for name in names})))
            continue

        # each device's fingers are split over the two rows; an odd one out goes to the rows in turn
        first, second = {}, {}
        turn = 0
        for name in names:
            count = devices[name]["ng"]
            first[name] = second[name] = count // 2
            if count % 2:
                (first if turn == 0 else second)[name] += 1
                turn ^= 1
        rows.append((kind, names, sequence(names, first)))
        rows.append((kind, names, sequence(names, second)[::-1]))
    return rows


def draw_row(drawer, devices, kind, order, y0):
    """Places one row with its dummies and ties; returns its terminals and height."""
    terminals = []
    finger = {}
    for name in set(order):
        device = devices[name]
        width = finger_width(device)
        if kind == "rhigh":
            finger[name] = drawer.pcell("rhigh", {"w": um(device["w"]), "l": um(device["l"])})
        else:
            finger[name] = drawer.pcell(kind, {"w": um(width), "l": um(device["l"]), "ng": "1"})
    height = max(finger[name].bbox().height() for name in order)

    # dummies at both ends share the end device's size, tied off to the rail
    sites = []
    if kind != "rhigh":
        sites.append(("dummy", order[0]))
    sites += [("device", name) for name in order]
    if kind != "rhigh":
        sites.append(("dummy", order[-1]))

    x = 0
    last_tie = -TIE_EVERY
    for role, name in sites:
        if kind != "rhigh" and x - last_tie >= TIE_EVERY:
            x = draw_tie(drawer, kind, x, y0, height, terminals) + TIE_GAP
            last_tie = x
        cell = finger[name]
        device = devices[name]
        box = cell.bbox()
        origin_x = x - box.left
        if kind == "rhigh":
            origin_y = y0 - box.bottom + 200
            drawer.place(cell, origin_x, origin_y)
            top_pad = origin_y + round(device["l"] * 1e9) + 280
            bottom_pad = origin_y - 280
            center = origin_x + 250
            terminals.append(("up", device["d"], center, top_pad))
            terminals.append(("down", device["s"], center, bottom_pad))
        else:
            drawer.place(cell, origin_x, y0)
            finger_height = round(finger_width(device) * 1e9)
            length = round(device["l"] * 1e9)
            left_strip = origin_x + 150
            right_strip = origin_x + 300 + 40 + length + 40 + 150
            gate = origin_x + 340 + length // 2
            nets = (device["s"], device["g"], device["d"]) if role == "device" else (RAIL[kind],) * 3
            terminals.append(("up", nets[0], left_strip, y0 + finger_height - 150))
            terminals.append(("up", nets[2], right_strip, y0 + finger_height - 150))
            draw_gate_head(drawer, gate, length, y0)
            terminals.append(("down_gate", nets[1], gate, y0 - HEAD_DROP))
        x = origin_x + box.right + (RESISTOR_GAP if kind == "rhigh" else FINGER_GAP)
    if kind != "rhigh":
        x = draw_tie(drawer, kind, x + TIE_GAP - FINGER_GAP, y0, height, terminals)
    return terminals, height, x


def draw_gate_head(drawer, gate, length, y0):
    poly = (5, 0)
    half = max(length, 300) // 2
    drawer.box(poly, gate - length // 2, y0 - 180, gate + length // 2 + length % 2, y0 - HEAD_DROP)
    drawer.box(poly, gate - half, y0 - HEAD_DROP - 150, gate + half, y0 - HEAD_DROP + 150)
    drawer.via("GatPoly", "Metal2", gate, y0 - HEAD_DROP)
    drawer.box((8, 0), gate - 160, y0 - HEAD_DROP - 160, gate + 160, y0 - HEAD_DROP + 160)


def draw_tie(drawer, kind, x, y0, height, terminals):
    name, width = ("ptap1", "0.78u") if kind == "nmos" else ("ntap1", "1u")
    cell = drawer.pcell(name, {"w": width, "l": um(height * 1e-9)})
    box = cell.bbox()
    origin_x = x - box.left if kind == "nmos" else x + 240
    drawer.place(cell, origin_x, y0)
    center = origin_x + (390 if kind == "nmos" else 500)
    terminals.append(("up", RAIL[kind], center, y0 + height - 400))
    return origin_x + box.right


def channel_order(nets):
    # the two sides' nets are kept apart by the rails and shared nets, against differential coupling
    def side(net):
        return 0 if net.endswith("n") and net[:-1] + "p" in nets else 2 if net.endswith("p") and net[:-1] + "n" in nets else 1
    return sorted(nets, key=lambda net: (side(net), net))


def draw_columns(drawer, column, reach):
    """Each net's Metal4 column over the height its tracks reach, at least 1 um."""
    for net, (low, high) in reach.items():
        high = max(high, low + 1000)
        reach[net] = (low, high)
        drawer.box((50, 0), column[net] - 100, low - 100, column[net] + 100, high + 100)


def draw_guard_ring(drawer, column):
    """A substrate ring round everything drawn so far, tied to the vss column on its top and bottom sides."""
    bbox = drawer.top.bbox()
    margin, ring = 2000, 780
    x1, y1 = snap(bbox.left - margin - ring), snap(bbox.bottom - margin - ring)
    x2, y2 = snap(bbox.right + margin), snap(bbox.top + margin)
    side = drawer.pcell("ptap1", {"w": um((x2 + ring - x1) * 1e-9), "l": um(ring * 1e-9)})
    drawer.place(side, x1, y1)
    drawer.place(side, x1, y2)
    upright = drawer.pcell("ptap1", {"w": um(ring * 1e-9), "l": um((y2 - y1 - ring) * 1e-9)})
    drawer.place(upright, x1, y1 + ring)
    drawer.place(upright, x2, y1 + ring)
    for left, bottom, right, top in ((x1, y1, x2 + ring, y1 + ring), (x1, y2, x2 + ring, y2 + ring),
                                     (x1, y1, x1 + ring, y2 + ring), (x2, y1, x2 + ring, y2 + ring)):
        drawer.box((8, 0), left + 140, bottom + 160, right - 140, top - 160)
    for ring_y in (y1 + ring // 2, y2 + ring // 2):
        drawer.via("Metal1", "Metal4", column["vss"], ring_y)
        for metal in ((10, 0), (30, 0)):
            drawer.box(metal, column["vss"] - 200, ring_y - 200, column["vss"] + 200, ring_y + 200)
    drawer.box((50, 0), column["vss"] - 100, y1 + ring // 2 - 100, column["vss"] + 100, y2 + ring // 2 + 100)


def draw(cell_name):
    ports, devices = read_devices(cell_name)
    drawer = Drawer(cell_name)
    rows = rows_of(cell_name, devices)
    placed = set(name for _, names, _ in rows for name in names)
    missing = set(devices) - placed
    if missing:
        raise SystemExit(f"{cell_name}: devices not in any group: {sorted(missing)}")

    # ROWS AND THEIR CHANNELS, BOTTOM TO TOP
    channels = []
    y = 0
    right = 0
    wells = []
    for kind, names, order in rows:
        gate_nets = channel_order({devices[name]["s" if kind == "rhigh" else "g"] for name in names} | {RAIL.get(kind, "vss")})
        gate_tracks = {net: y + index * TRACK_PITCH for index, net in enumerate(gate_nets)}
        y = y + len(gate_nets) * TRACK_PITCH + 1200
        terminals, height, row_right = draw_row(drawer, devices, kind, order, y)
        right = max(right, row_right)
        if kind == "pmos":
            wells.append((y, height, row_right))
        row_top = y + height + (600 if kind == "rhigh" else 0)
        sd_nets = channel_order({term[1] for term in terminals if term[0] == "up"})
        sd_base = row_top + 1000
        sd_tracks = {net: sd_base + index * TRACK_PITCH for index, net in enumerate(sd_nets)}
        gate_side = {term[1] for term in terminals if term[0] != "up"}
        missing_tracks = gate_side - set(gate_tracks)
        if missing_tracks:
            raise SystemExit(f"gate channel lacks {missing_tracks}")
        for direction, net, tx, ty in terminals:
            track_y = sd_tracks[net] if direction == "up" else gate_tracks[net]
            # gate heads carry their own via stack up to Metal2
            if direction != "down_gate":
                drawer.via("Metal1", "Metal2", tx, ty)
            drawer.box((10, 0), tx - WIRE_WIDTH // 2, ty, tx + WIRE_WIDTH // 2, track_y)
            drawer.via("Metal2", "Metal3", tx, track_y)
        channels.append((gate_tracks, [t for t in terminals if t[0] != "up"]))
        channels.append((sd_tracks, [t for t in terminals if t[0] == "up"]))
        y = sd_base + len(sd_nets) * TRACK_PITCH + 1500

    for well_y, height, row_right in wells:
        drawer.box((31, 0), -400, well_y - 400, row_right + 400, well_y + height + 400)

    # NET COLUMNS ON METAL4, RIGHT OF THE ROWS
    nets = channel_order({net for tracks, _ in channels for net in tracks} | set(ports))
    column = {net: right + 2000 + index * COLUMN_PITCH for index, net in enumerate(nets)}
    reach = {}
    for tracks, terminals in channels:
        for net, track_y in tracks.items():
            xs = [tx for _, tnet, tx, _ in terminals if tnet == net]
            if not xs:
                continue
            left = min(xs)
            drawer.box((30, 0), left - 150, track_y - TRACK_WIDTH // 2, column[net] + 150, track_y + TRACK_WIDTH // 2)
            drawer.via("Metal3", "Metal4", column[net], track_y)
            low, high = reach.get(net, (track_y, track_y))
            reach[net] = (min(low, track_y), max(high, track_y))
    draw_columns(drawer, column, reach)

    draw_guard_ring(drawer, column)

    # PORTS
    for net in ports:
        # a port that no device of this block uses still gets its pin
        low, high = reach.get(net, (0, 2000))
        if net not in reach:
            drawer.box((50, 0), column[net] - 100, low - 100, column[net] + 100, high + 100)
        drawer.box((50, 2), column[net] - 100, low - 100, column[net] + 100, high + 100)
        text = pya.Text(net, pya.Trans(column[net], low))
        drawer.top.shapes(drawer.layer(50, 25)).insert(text)

    out = os.path.join(ROOT, "build", "gds")
    os.makedirs(out, exist_ok=True)
    drawer.layout.write(os.path.join(out, cell_name + ".gds"))
    print(f"{cell_name}: {len(devices)} devices, {drawer.top.bbox().width() / UM:.1f} x "
          f"{drawer.top.bbox().height() / UM:.1f} um")


# KLayout ends quietly with status 0 on SystemExit, so a failure leaves through os._exit
if __name__ == "__main__":
    try:
        for name in (globals().get("cells") or "sial_mirror sial_core").split():
            draw(name)
    except (SystemExit, Exception) as error:
        print(f"layout failed: {error}")
        os._exit(1)
