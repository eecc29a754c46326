"""Draws sial_alc from the kit's PCells, with the row helpers of draw.py and sizes read from its schematic."""

import os
import re
import sys

import pya

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CELL = "sial_alc"

sys.path.insert(0, os.path.join(ROOT, "layout"))
import draw  # noqa: E402

base = vars(draw)

Drawer = base["Drawer"]
draw_row = base["draw_row"]
draw_tie = base["draw_tie"]
draw_gate_head = base["draw_gate_head"]
draw_columns = base["draw_columns"]
read_instances = base["read_instances"]
draw_guard_ring = base["draw_guard_ring"]
finger_width = base["finger_width"]
snap = base["snap"]
um = base["um"]
value = base["value"]
RAIL = base["RAIL"]
UM = base["UM"]
TRACK_PITCH = base["TRACK_PITCH"]
TRACK_WIDTH = base["TRACK_WIDTH"]
WIRE_WIDTH = base["WIRE_WIDTH"]
COLUMN_PITCH = base["COLUMN_PITCH"]
FINGER_GAP = base["FINGER_GAP"]
TIE_GAP = base["TIE_GAP"]
HEAD_DROP = base["HEAD_DROP"]

# ARRANGEMENT
# Rows from bottom to top, each a list of groups. "chain" groups are series stacks, whose devices are
# turned so that each shared net sits between neighbours; "fixed" groups keep the schematic's
# orientation for matching. "dummy:X" is a dummy shaped like X on the rail (vss for resistors), and
# "tie" a substrate or well tie. MOS rows end in ties; ties inside a matched group stand symmetrically.
MEMORY = ["dummy:xmem.1", "xmem.1", "xmem.2", "tie", "xmem.3", "xmem.4", "xrep",
          "xmem.5", "xmem.6", "tie", "xmem.7", "xmem.8", "dummy:xmem.8"]
RM_UNITS = ["xrmem1", "xrmem2", "xrmem3", "xrmem4", "xrrep", "xrmem5", "xrmem6", "xrmem7", "xrmem8"]
SINK = ["dummy:xsink.1", "xsink.1", "xsink.2", "tie", "xsink.3", "xsink.4", "xmirror",
        "xsink.5", "xsink.6", "tie", "xsink.7", "xsink.8", "dummy:xsink.8"]
SINK_UNITS = ["xrsink1", "xrsink2", "xrsink3", "xrsink4", "xrmirror", "xrsink5", "xrsink6", "xrsink7", "xrsink8"]
TRIP_STACK = [f"xtripsink{index}" for index in range(1, 17)]
LEVEL_STACK = [f"xlevel{index}" for index in range(1, 17)]
ROWS = [
    ("rhigh", [
        ("fixed", ["dummy:xrtripsink1"]),
        ("chain", [f"xrtripsink{index}" for index in range(1, 17)]),
        ("chain", [f"xrlevel{index}" for index in range(1, 17)]),
        ("chain", ["xrdrive1", "xrdrive2", "xrdrive3"]),
        ("chain", ["xrfixn1", "xrfixn2"]),
        ("fixed", ["dummy:xrtripsink1"]),
    ]),
    ("nmos", [
        ("fixed", ["dummy:xtripsink1"]),
        ("chain", TRIP_STACK[:8] + ["tie"] + TRIP_STACK[8:]),
        ("fixed", ["tie"]),
        ("chain", LEVEL_STACK[:8] + ["tie"] + LEVEL_STACK[8:]),
        ("fixed", ["tie"]),
        ("chain", ["xdrive1", "xdrive2", "xdrive3"]),
        ("chain", ["xfixn", "xfixnb"]),
        ("fixed", ["dummy:xfixnb"]),
    ]),
    ("nmos", [
        ("fixed", ["dummy:xsampon1"]),
        ("chain", ["xsampon1", "xsampon2"]),
        ("fixed", ["xsamptn", "xpretn", "xtriptn", "xprehn"]),
        ("fixed", ["xtripsinksw", "xleveloffsw", "xdriveoff", "xfixnsw"]),
        ("fixed", ["xmirroroff", "xloadpoff", "xloadnoff", "dummy:xloadnoff"]),
    ]),
    ("nmos", [
        ("fixed", SINK + ["tie"]),
        ("fixed", ["dummy:xoutn", "xoutn", "xloadp", "tie", "xloadn", "xcopyn", "dummy:xcopyn"]),
    ]),
    ("rhigh", [
        ("fixed", ["dummy:xzero", "xzero", "dummy:xzero"]),
        ("fixed", ["dummy:xrmem1"] + RM_UNITS + ["dummy:xrmem1"]),
        ("fixed", ["xrlevel", "dummy:xrmem1"]),
        ("fixed", ["dummy:xrmirror"] + SINK_UNITS + ["dummy:xrmirror"]),
    ]),
    ("pmos", [
        ("fixed", ["dummy:xsensep.1", "xsensep.1", "xsensen.1", "xsensen.2", "xsensep.2", "dummy:xsensep.2", "tie"]),
        ("chain", ["xtail1", "xtail2", "xtail3", "xtail4"]),
        ("fixed", ["dummy:xtail4"]),
    ]),
    ("pmos", [
        ("fixed", ["dummy:xsensen.3", "xsensen.3", "xsensep.3", "xsensep.4", "xsensen.4", "dummy:xsensen.4", "tie"]),
        ("chain", ["xfixpt", "xfixp"]),
        ("fixed", ["tie", "dummy:xpdiode", "xpdiode", "xpout", "dummy:xpout"]),
    ]),
    ("pmos", [
        ("fixed", MEMORY + ["tie", "dummy:xlevel", "xlevel", "dummy:xlevel", "tie"]),
        ("fixed", ["dummy:xmemsw.1", "xmemsw.1", "xmemsw.2", "xmemsw.3", "xmemsw.4", "xfixsw", "xtailsw"]),
        ("fixed", ["xstage", "xtripref", "xholdoff", "tie"]),
        ("chain", ["xtripoff1", "xtripoff2"]),
        ("fixed", ["xtriptp", "xsampop1", "xsampop2", "xsamptp", "xprehp", "xpretp", "xpdiodeoff",
                   "dummy:xpdiodeoff"]),
    ]),
]
CAP_ROW = 4  # the hold capacitor stands left of this row, away from every switch row

# SPACING, IN NM
CAP_GAP = 3000
CHANNEL_BASE = 1200
SD_BASE = 1000
ROW_GAP = 1500
TRACK_END_GAP = 1200


def read_schematic():
    ports, instances = read_instances(CELL)
    devices, caps = {}, {}
    for name, model, nodes, params in instances:
        if model in ("sg13_lv_nmos", "sg13_lv_pmos"):
            drain, gate, source, _ = nodes
            fingers = int(params.get("ng", 1))
            device = {"kind": model[-4:], "d": drain, "g": gate, "s": source, "w": value(params["w"]),
                      "l": value(params["l"]), "ng": 1}
            if fingers == 1:
                devices[name] = device
                continue

            # a device of several fingers is placed finger by finger, as NAME.1 to NAME.n
            for index in range(1, fingers + 1):
                devices[f"{name}.{index}"] = dict(device, w=device["w"] / fingers)
        elif model == "rhigh":
            devices[name] = {"kind": "rhigh", "d": nodes[0], "s": nodes[1],
                             "w": value(params["w"]), "l": value(params["l"]), "ng": 1}
        elif model == "cap_cmim":
            caps[name] = {"top": nodes[0], "bottom": nodes[1], "w": value(params["w"]), "l": value(params["l"])}
        elif model != "cparasitic":
            raise SystemExit(f"{CELL}: no layout for {name} ({model})")
    return ports, devices, caps


def resolve(name, devices):
    if not name.startswith("dummy:"):
        return dict(devices[name])
    shape = devices[name[len("dummy:"):]]
    rail = RAIL.get(shape["kind"], "vss")
    return dict(shape, d=rail, g=rail, s=rail)


def orient(groups, devices):
    """Returns a row's order and devices. In a chain the net shared with the previous device goes on
    the same side for resistors (a serpentine) and on the near side for transistors."""
    order, placed = [], {}
    for style, names in groups:
        members = [name for name in names if name != "tie"]
        last = None
        for name in names:
            if name == "tie":
                order.append(name)
                continue
            key = name if not name.startswith("dummy:") else f"{name}#{len(placed)}"
            device = resolve(name, devices)
            position = members.index(name)
            if style == "chain":
                nets = {device["s"], device["d"]}
                if last is not None:
                    if device["kind"] == "rhigh":
                        shared = nets & {last["s"], last["d"]}
                        side = "s" if shared and last["s"] in shared else "d"
                        wanted = last[side]
                    else:
                        side, wanted = "s", last["d"]
                    if device[side] != wanted and wanted in nets:
                        device["s"], device["d"] = device["d"], device["s"]
                elif position + 1 < len(members) and device["kind"] != "rhigh":
                    following = devices[members[position + 1]]
                    if device["s"] in (following["s"], following["d"]):
                        device["s"], device["d"] = device["d"], device["s"]
            last = device
            placed[key] = device
            order.append(key)
    return order, placed


def draw_sites(drawer, devices, kind, order, y0):
    """Like draw_row in draw.py, with dummies as given and ties only where the order puts them."""
    terminals, finger = [], {}
    for name in set(order) - {"tie"}:
        device = devices[name]
        finger[name] = drawer.pcell(kind, {"w": um(finger_width(device)), "l": um(device["l"]), "ng": "1"})
    height = max(cell.bbox().height() for cell in finger.values())

    x = 0
    for name in ["tie"] + order + ["tie"]:
        if name == "tie":
            x = draw_tie(drawer, kind, x, y0, height, terminals) + TIE_GAP
            continue
        cell, device = finger[name], devices[name]
        origin_x = x - cell.bbox().left
        drawer.place(cell, origin_x, y0)
        finger_height = round(finger_width(device) * 1e9)
        length = round(device["l"] * 1e9)
        left_strip = origin_x + 150
        right_strip = origin_x + 300 + 40 + length + 40 + 150
        gate = origin_x + 340 + length // 2
        terminals.append(("up", device["s"], left_strip, y0 + finger_height - 150))
        terminals.append(("up", device["d"], right_strip, y0 + finger_height - 150))
        draw_gate_head(drawer, gate, length, y0)
        terminals.append(("down_gate", device["g"], gate, y0 - HEAD_DROP))
        x = origin_x + cell.bbox().right + FINGER_GAP
    return terminals, height, x - TIE_GAP


class Shifted:
    """Passes a row's shapes to the drawer, moved right by dx."""

    def __init__(self, drawer, dx):
        self.drawer, self.dx = drawer, dx

    def pcell(self, name, params):
        return self.drawer.pcell(name, params)

    def place(self, cell, x, y):
        self.drawer.place(cell, x + self.dx, y)

    def box(self, layer, x1, y1, x2, y2):
        self.drawer.box(layer, x1 + self.dx, y1, x2 + self.dx, y2)

    def via(self, bottom, top, x, y):
        self.drawer.via(bottom, top, x + self.dx, y)


def place_row(drawer, kind, groups, devices, y0, x0):
    """Draws one row from (x0, y0); returns its terminals, height and right edge."""
    order, placed = orient(groups, devices)
    shifted = Shifted(drawer, snap(x0))
    if kind == "rhigh":
        terminals, height, right = draw_row(shifted, placed, kind, order, y0)
    else:
        terminals, height, right = draw_sites(shifted, placed, kind, order, y0)
    moved = [(direction, net, tx + snap(x0), ty) for direction, net, tx, ty in terminals]
    return moved, height, right + snap(x0)


def pack(spans):
    """Puts each net's (left, right) span on the lowest track where it fits; returns net -> track index."""
    ends, tracks = [], {}
    for net, (left, right) in sorted(spans.items(), key=lambda item: (item[1][0], item[0])):
        for index, end in enumerate(ends):
            if end + TRACK_END_GAP < left:
                ends[index] = right
                tracks[net] = index
                break
        else:
            tracks[net] = len(ends)
            ends.append(right)
    return tracks


def draw():
    ports, devices, caps = read_schematic()
    used = [name for _, groups in ROWS for _, names in groups for name in names
            if name != "tie" and not name.startswith("dummy:")]
    if sorted(used) != sorted(devices):
        raise SystemExit(f"{CELL}: rows and schematic differ: {sorted(set(devices) ^ set(used))}")
    (cap,) = caps.values()

    # DRY RUN, FOR THE TERMINALS OF EVERY ROW
    probe = Drawer(CELL)
    cap_cell = probe.pcell("cmim", {"w": um(cap["w"]), "l": um(cap["l"])})
    cap_width = cap_cell.bbox().width()
    rows = []
    for index, (kind, groups) in enumerate(ROWS):
        x0 = cap_width + CAP_GAP if index == CAP_ROW else 0
        terminals, height, right = place_row(probe, kind, groups, devices, 0, x0)
        rows.append((terminals, height, right, x0))

    # nets seen in more than one channel, the ports and the capacitor's nets get a column
    seen, count = {}, {}
    for row_index, (terminals, _, _, _) in enumerate(rows):
        for direction, net, _, _ in terminals:
            seen.setdefault(net, set()).add((row_index, direction == "up"))
            count[net] = count.get(net, 0) + 1
    shared = {net for net, places in seen.items() if len(places) > 1} | set(ports) | {cap["top"], cap["bottom"]}
    lone = [net for net in seen if net not in shared and count[net] < 2]
    if lone:
        raise SystemExit(f"{CELL}: nets with one terminal: {lone}")
    right_edge = max(right for _, _, right, _ in rows)
    nets = base["channel_order"](shared)
    column = {net: right_edge + 2000 + index * COLUMN_PITCH for index, net in enumerate(nets)}

    # ROWS AND THEIR CHANNELS, BOTTOM TO TOP
    drawer = Drawer(CELL)
    reach = {}
    y = 0
    cap_place = None
    for index, (kind, groups) in enumerate(ROWS):
        dry_terminals, height, _, x0 = rows[index]
        channel_tracks = []
        for upward in (False, True):
            spans = {}
            for direction, net, tx, _ in dry_terminals:
                if (direction == "up") != upward:
                    continue
                left, right = spans.get(net, (tx, tx))
                spans[net] = (min(left, tx), max(right, column[net] if net in shared else tx))
            channel_tracks.append((spans, pack(spans)))
        gate_count = max(channel_tracks[0][1].values(), default=-1) + 1
        gate_y = y
        y = y + gate_count * TRACK_PITCH + CHANNEL_BASE
        terminals, height, _ = place_row(drawer, kind, groups, devices, y, x0)
        if kind == "pmos":
            drawer.box((31, 0), -400, y - 400, rows[index][2] + 400, y + height + 400)
        if index == CAP_ROW:
            cap_place = (0, y)
        row_top = y + height + (600 if kind == "rhigh" else 0)
        sd_y = row_top + SD_BASE
        sd_count = max(channel_tracks[1][1].values(), default=-1) + 1
        for upward, base_y in ((False, gate_y), (True, sd_y)):
            spans, tracks = channel_tracks[upward]
            track_y = {net: base_y + tracks[net] * TRACK_PITCH for net in tracks}
            for direction, net, tx, ty in terminals:
                if (direction == "up") != upward:
                    continue
                if direction != "down_gate":
                    drawer.via("Metal1", "Metal2", tx, ty)
                drawer.box((10, 0), tx - WIRE_WIDTH // 2, ty, tx + WIRE_WIDTH // 2, track_y[net])
                drawer.via("Metal2", "Metal3", tx, track_y[net])
            for net, (left, right) in spans.items():
                drawer.box((30, 0), left - 150, track_y[net] - TRACK_WIDTH // 2, right + 150,
                           track_y[net] + TRACK_WIDTH // 2)
                if net in shared:
                    drawer.via("Metal3", "Metal4", column[net], track_y[net])
                    low, high = reach.get(net, (track_y[net], track_y[net]))
                    reach[net] = (min(low, track_y[net]), max(high, track_y[net]))
        y = sd_y + sd_count * TRACK_PITCH + ROW_GAP

    # HOLD CAPACITOR
    # Both plates leave on straps over the resistor row to their columns, the bottom plate (hold) on
    # Metal5 and the top plate on TopMetal1. Nothing is drawn under the capacitor.
    cap_x, cap_y = cap_place
    box = cap_cell.bbox()
    origin_x, origin_y = cap_x - box.left, cap_y - box.bottom
    drawer.place(drawer.pcell("cmim", {"w": um(cap["w"]), "l": um(cap["l"])}), origin_x, origin_y)
    plate = round(cap["l"] * 1e9)
    for net, layer, strap_y, width in ((cap["bottom"], (67, 0), origin_y + 2000, 2000),
                                      (cap["top"], (126, 0), origin_y + plate - 4000, 2000)):
        start = origin_x + plate // 2
        drawer.box(layer, start, strap_y - width // 2, column[net] + 1000, strap_y + width // 2)
        if layer == (67, 0):
            drawer.via("Metal4", "Metal5", column[net], strap_y)
        else:
            drawer.place(drawer.pcell("via_stack", {"b_layer": "Metal4", "t_layer": "TopMetal1",
                                                    "vn_columns": 1, "vn_rows": 1, "vt1_columns": 1,
                                                    "vt1_rows": 1}), column[net], strap_y)
        low, high = reach.get(net, (strap_y, strap_y))
        reach[net] = (min(low, strap_y), max(high, strap_y))

    draw_columns(drawer, column, reach)

    draw_guard_ring(drawer, column)

    # PORTS
    for net in ports:
        low, high = reach[net]
        drawer.box((50, 2), column[net] - 100, low - 100, column[net] + 100, high + 100)
        drawer.top.shapes(drawer.layer(50, 25)).insert(pya.Text(net, pya.Trans(column[net], low)))

    out = os.path.join(ROOT, "build", "gds")
    os.makedirs(out, exist_ok=True)
    drawer.layout.write(os.path.join(out, CELL + ".gds"))
    print(f"{CELL}: {len(devices)} devices and fingers, {drawer.top.bbox().width() / UM:.1f} x "
          f"{drawer.top.bbox().height() / UM:.1f} um, {len(column)} columns")


# KLayout ends quietly with status 0 on SystemExit, so a failure leaves through os._exit
try:
    draw()
except (SystemExit, Exception) as error:
    print(f"layout failed: {error}")
    os._exit(1)
