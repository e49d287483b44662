import argparse
import os
import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
KLAYOUT = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2" / "libs.tech" / "klayout"
os.environ.setdefault("KLAYOUT_PATH", str(KLAYOUT))
sys.path[:0] = [str(KLAYOUT / "python"), str(KLAYOUT / "python" / "pycell4klayout-api" / "source" / "python")]

import klayout.db as db  # noqa: E402
import sg13g2_pycell_lib  # noqa: E402,F401

LAYERS = {
    "activ": (1, 0), "poly": (5, 0), "cont": (6, 0), "psd": (14, 0), "nwell": (31, 0),
    "m1": (8, 0), "via1": (19, 0), "m2": (10, 0), "via2": (29, 0), "m3": (30, 0), "m3_text": (30, 25),
    "via3": (49, 0), "m4": (50, 0), "via4": (66, 0), "m5": (67, 0), "mim": (36, 0),
    "topvia1": (125, 0), "tm1": (126, 0),
}
PORTS = "VDD VSS VPTAT VCAS CMP GA GB RA RB JA JB HA HB CLR".split()
BANK_PLATES = ["xbank.CA", "xbank.CAX", "xbank.CB", "xbank.CBX"]
TWINS = {"xbank.CA": "xbank.CB", "xbank.CAX": "xbank.CBX", "GA": "GB", "RA": "RB", "JA": "JB", "HA": "HB"}

# 4x-only compensation: M4 plates under the VSS sheet on the 4x units' plates, over the
# sensing rows, which make up for the 1x units' own routes and the comparator's delay. Each
# lies on its own M3 VSS shield, so it couples to VSS alone and not to the sensing nodes.
# The heights differ because they are trimmed on the extraction, so that both banks take
# the same charge in 4x.
COMPENSATION = {"xbank.CAX": (3.01, 8.13), "xbank.CBX": (15.35, 20.4)}
SHIELD = 1.15

# capacitor array
UNIT = 18.3
GAP = 1.0
BAND = 4.4
MARGIN = 2.2
COLUMNS = 6
ROWS = 4

# routing pitches and levels
TRACK = 0.45
TRUNK = 0.5
TRUNK_X0 = 0.8
DEVICE_X0 = 8.0
VIA = 0.19
PAD = 0.29
S_LEVEL = -0.165
D_LEVEL = 0.4
G_LEVEL = 0.95
CHANNEL = 1.45
STUB = 0.5


# schematic nets

def subcircuits():
    found = {}
    for name in ("osc_core", "sense_src", "cap_bank", "comparator"):
        ports, lines = None, []
        for line in (ROOT / "cells" / f"{name}.spice").read_text().splitlines():
            line = line.split("$")[0].strip()
            if line.lower().startswith(".subckt"):
                ports = line.split()[2:]
            elif line and line[0] in "xX" and ports is not None:
                lines.append(line.split())
        found[name] = (ports, lines)
    return found


def devices():
    """Devices of osc_core by instance name: model, nets as seen from osc_core, and sizes."""
    cells = subcircuits()
    found = {}
    for words in cells["osc_core"][1]:
        instance, nodes, child = words[0], words[1:-1], words[-1]
        ports, lines = cells[child]
        rename = dict(zip(ports, nodes))
        for parts in lines:
            model = next(word for word in parts if word.startswith(("sg13_", "cap_")))
            index = parts.index(model)
            nets = [rename.get(net, f"{instance}.{net}") for net in parts[1:index]]
            values = dict(word.split("=") for word in parts[index + 1:])
            found[parts[0]] = (model, nets, values)
    return found


def microns(text):
    return float(re.sub(r"u$", "", text))


class Drawing:
    def __init__(self):
        self.layout = db.Layout()
        self.layout.technology_name = "sg13g2"
        self.top = self.layout.create_cell("osc_core")
        self.layers = {key: self.layout.layer(*value) for key, value in LAYERS.items()}
        self.variants = {}

    def box(self, layer, x1, y1, x2, y2):
        self.top.shapes(self.layers[layer]).insert(db.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))

    def square(self, layer, x, y, size):
        self.box(layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2)

    def pcell(self, name, **params):
        key = (name, tuple(sorted(params.items())))
        if key not in self.variants:
            self.variants[key] = self.layout.create_cell(name, "SG13_dev", params)
        return self.variants[key]

    def place(self, cell, x, y):
        self.top.insert(db.DCellInstArray(cell.cell_index(), db.DTrans(x, y)))

    def shapes(self, cell, layer):
        region = db.Region(cell.begin_shapes_rec(self.layers[layer])).merged()
        return sorted((polygon.bbox().to_dtype(self.layout.dbu) for polygon in region.each()), key=lambda box: (box.left, box.bottom))

    # via stacks, centred on a point

    def via1(self, x, y):
        self.square("m1", x, y, 0.31)
        self.square("via1", x, y, VIA)
        self.box("m2", x - 0.25, y - PAD / 2, x + 0.25, y + PAD / 2)

    def via3(self, x, y):
        self.square("m3", x, y, PAD)
        self.square("via3", x, y, VIA)
        self.square("m4", x, y, 0.4)

    def via4(self, x, y):
        self.square("m4", x, y, 0.4)
        self.square("via4", x, y, VIA)
        self.square("m5", x, y, PAD)


# transistor rows: each device hangs from the row's top line, its source, drain and
# gate pads sit just above it, and M3 stubs rise from the pads to the row's M2 channel

class Row:
    def __init__(self, drawing, top):
        self.drawing = drawing
        self.top = top
        self.x = DEVICE_X0
        self.stubs = []
        self.wells = []

    def gap(self, size):
        self.x += size

    def mos(self, model, nets, w, l, ng=1):
        d = self.drawing
        kind = "pmos" if "pmos" in model else "nmos"
        cell = d.pcell(kind, w=f"{w:.6g}u", l=f"{l:.6g}u", ng=str(ng))
        active = d.shapes(cell, "activ")
        height = max(box.top for box in active)
        x0, y0 = self.x - min(box.left for box in active), self.top - height
        d.place(cell, x0, y0)

        strips = [box for box in d.shapes(cell, "m1") if box.height() > 0.2]
        fingers = [box for box in d.shapes(cell, "poly")]
        drain, gate, source, bulk = nets
        sides = [source if index % 2 == 0 else drain for index in range(len(strips))]
        xs = [x0 + (box.left + box.right) / 2 for box in strips]

        # source side: strips joined on M2 inside the active top
        y_s = self.top + S_LEVEL
        for x, net in zip(xs, sides):
            if net == sides[0]:
                d.via1(x, y_s)
        first = [x for x, net in zip(xs, sides) if net == sides[0]]
        d.box("m2", first[0] - PAD / 2, y_s - PAD / 2, first[-1] + PAD / 2, y_s + PAD / 2)

        # drain side: strips run up out of the active to an M2 bar
        y_d = self.top + D_LEVEL
        second = [x for x, net in zip(xs, sides) if net != sides[0]]
        for x, box in zip(xs, strips):
            if x in second:
                d.box("m1", x - 0.08, y0 + box.top - 0.1, x + 0.08, y_d)
                d.via1(x, y_d)
        d.box("m2", second[0] - PAD / 2, y_d - PAD / 2, second[-1] + PAD / 2, y_d + PAD / 2)

        # gate: fingers run up to a poly bar with one contact
        y_g = self.top + G_LEVEL
        candidates = [(a + b) / 2 for a, b in zip(xs, xs[1:])] + [xs[-1] + STUB]
        x_g = next(x for x in candidates if min(abs(x - first[0]), abs(x - second[-1])) >= STUB - 1e-6)
        left = min(x0 + box.left for box in fingers)
        right = max(max(x0 + box.right for box in fingers), x_g + 0.15)
        for box in fingers:
            d.box("poly", x0 + box.left, y0 + box.top - 0.05, x0 + box.right, y_g)
        d.box("poly", left, y_g - 0.15, right, y_g + 0.15)
        d.square("cont", x_g, y_g, 0.16)
        d.via1(x_g, y_g)

        self.stubs += [(first[0], y_s, sides[0]), (second[-1], y_d, sides[1]), (x_g, y_g, gate)]
        if kind == "pmos":
            self.wells.append((x0 - 0.31, y0 - 0.31, x0 + max(box.right for box in active) + 0.31, self.top + 0.31, bulk))
        self.x = max(x0 + max(box.right for box in active), right + 0.1) + (0.7 if kind == "pmos" else 0.45)

    def tap(self, net, kind):
        d = self.drawing
        x, y = self.x + 0.3, self.top
        d.box("activ", x - 0.3, y - 1.0, x + 0.3, y)
        d.box("m1", x - 0.15, y - 0.9, x + 0.15, y - 0.02)
        for yc in (y - 0.7, y - 0.3):
            d.square("cont", x, yc, 0.16)
        if kind == "p":
            d.box("psd", x - 0.33, y - 1.03, x + 0.33, y + 0.03)
        d.via1(x, y + S_LEVEL)
        self.stubs.append((x, y + S_LEVEL, net))
        self.x += 1.1

    def well(self, x1, x2, net):
        """One NWell over a group of PMOS and their tap."""
        bottom = min(box[1] for box in self.wells if x1 <= box[0] and box[2] <= x2 + 1e-6) if self.wells else self.top - 1.31
        self.drawing.box("nwell", x1, min(bottom, self.top - 1.31), x2, self.top + 0.31)

    def channel(self, extra=()):
        """The row's M2 tracks, one per net, and the M3 stubs up to them. Returns {net: (y, x_min, x_max)}.
        The bank plates get an empty track on each side, because a gate line beside them injects charge."""
        d = self.drawing
        ends = [(x, None, net) for x, net in extra]
        nets = sorted({net for _, _, net in self.stubs + ends}, key=lambda net: min(x for x, _, n in self.stubs + ends if n == net))
        tracks, index = {}, 0
        for net in nets:
            quiet = net in BANK_PLATES
            index += quiet and index > 0
            xs = [x for x, _, n in self.stubs + ends if n == net]
            tracks[net] = (self.top + CHANNEL + index * TRACK, min(xs), max(xs))
            index += 1 + quiet
        for x, y, net in self.stubs:
            d.square("via2", x, y, VIA)
            d.square("m3", x, y, PAD)
            d.box("m3", x - 0.1, y, x + 0.1, tracks[net][0] + 0.145)
            d.square("via2", x, tracks[net][0], VIA)
        self.channel_top = self.top + CHANNEL + index * TRACK
        return tracks


def draw():
    d = Drawing()
    parts = devices()
    drawn = {}

    def mos(row, name, w=None):
        model, nets, values = parts[name]
        drawn[name] = drawn.get(name, 0) + (w or microns(values["w"]))
        ng = 5 if w == 50 else int(values.get("ng", 1))
        row.mos(model, nets, w or microns(values["w"]), microns(values["l"]), ng)

    def unit_x(column):
        return MARGIN + column * (UNIT + GAP)

    def unit_y(row):
        return MARGIN + row * (UNIT + GAP) + (BAND - GAP if row >= 2 else 0)

    width = unit_x(COLUMNS - 1) + UNIT + MARGIN
    height = unit_y(ROWS - 1) + UNIT + MARGIN
    band = unit_y(1) + UNIT + BAND / 2
    levels = {"xbank.CA": band - 1.6, "xbank.CAX": band - 3.2, "xbank.CB": band + 1.6, "xbank.CBX": band + 3.2}
    rows, tracks = [], []

    # sensing pair and replica, first halves: one row on a VDD well, interdigitated
    first = Row(d, 11.0)
    start = first.x
    for index, name in enumerate(["xs1", "xr1", "xr1", "xs1", "xs1", "xr1", "xr1", "xs1"]):
        if index % 2 == 0:
            first.tap("VDD", "n")
        mos(first, name, 50)
    first.tap("VDD", "n")
    first.well(start - 0.4, first.x - 0.1, "VDD")
    rows.append(first)
    tracks.append(first.channel())

    # second halves, each group of units in a well on its own source, with each bank's
    # switches at the left end next to the trunks, so the plate routes stay short. Both
    # switch groups are drawn alike, so their tracks and stubs match.
    def bank_row(top, switches, order, cascode, extra=()):
        row = Row(d, top)
        row.tap("VSS", "p")
        for name in switches:
            mos(row, name)
        row.tap("VSS", "p")
        row.gap(1.0)
        start = row.x
        row.tap("VDD", "n")
        mos(row, cascode)
        previous = "VDD"
        for name in order:
            well = parts[name][1][3]
            if well != previous:
                if previous != "VDD":
                    row.tap(previous, "n")
                row.well(start - 0.4, row.x - 0.1, previous)
                row.gap(2.3)
                start = row.x
                row.tap(well, "n")
            mos(row, name, 50)
            row.gap(0.25)
            previous = well
        row.tap(previous, "n")
        row.well(start - 0.4, row.x - 0.1, previous)
        rows.append(row)
        tracks.append(row.channel(extra))
        return row

    # the clamp follows bank A's switches, and bank B's ramp track runs on as far as A's,
    # which also serves the clamp and the cascode
    bank_row(22.6, ["xsa1", "xsa2", "xra1", "xra2", "xja1", "xja2", "xha1", "xha2", "xcl1", "xcl2"],
             ["xs2", "xr2", "xr2", "xs2"], "xs3")
    third = bank_row(levels["xbank.CBX"] + 0.8, ["xsb1", "xsb2", "xrb1", "xrb2", "xjb1", "xjb2", "xhb1", "xhb2"],
                     ["xr2", "xs2", "xs2", "xr2"], "xr3", [(tracks[-1]["RAMP"][2], "RAMP")])

    # comparator: a PMOS row over an NMOS row, their shared nets joined by M3 jumpers in a gap
    # that both rows leave, so no inner node runs out to the trunks
    pmos_left = ["xpb", "xps", "xpt", "xm1", "xm2", "xm2", "xm1"]
    pmos_right = ["xp2", "xp3", "xp4", "xsl", "xsf", "xsi", "xzp", "xcp"]
    nmos_left = ["xnb1", "xnb2", "xnb3", "xnp1", "xnp2", "xnp3", "xns1", "xns2", "xns3", "xd1a", "xl1a", "xl1b", "xd1b"]
    nmos_right = ["xn2a", "xn2b", "xn3l1", "xn3l2", "xn3l3", "xn4a", "xn4b", "xnl1", "xnl2", "xnl3",
                  "xni", "xnf", "xzn1", "xzn2", "xcn"]

    def terminals(names):
        return {net for name in names for net in parts[name][1][:3]}

    elsewhere = {net for row in rows for _, _, net in row.stubs}
    joined = sorted(terminals(pmos_left + pmos_right) & terminals(nmos_left + nmos_right) - set(PORTS) - elsewhere)
    gap_start = 47.0
    jumps = {net: gap_start + 0.6 + index * STUB for index, net in enumerate(joined)}
    gap_end = gap_start + 0.6 + len(joined) * STUB + 0.3

    def comparator_row(top, tie, left, right):
        row = Row(d, top)
        supply = "VDD" if tie == "n" else "VSS"
        row.tap(supply, tie)
        for name in left:
            mos(row, name, 0.25 if name in ("xm1", "xm2") else None)
        row.tap(supply, tie)
        assert row.x < gap_start, f"the comparator's left part ends at {row.x:.1f} um"
        row.x = gap_end
        row.tap(supply, tie)
        for name in right:
            mos(row, name)
        row.tap(supply, tie)
        if tie == "n":
            row.well(DEVICE_X0 - 0.4, gap_start - 0.1, "VDD")
            row.well(gap_end - 0.4, row.x - 0.1, "VDD")
        nets = {net for _, _, net in row.stubs}
        rows.append(row)
        tracks.append(row.channel([(x, net) for net, x in jumps.items() if net in nets]))
        return row

    fourth = comparator_row(third.channel_top + 0.55, "n", pmos_left, pmos_right)
    fifth = comparator_row(max(fourth.channel_top + 0.55, fourth.top + 7.7), "p", nmos_left, nmos_right)
    for net, x in jumps.items():
        low, high = tracks[-2][net][0], tracks[-1][net][0]
        d.square("via2", x, low, VIA)
        d.box("m3", x - 0.1, low - 0.145, x + 0.1, high + 0.145)
        d.square("via2", x, high, VIA)

    transistors = {name for name, part in parts.items() if part[0].startswith("sg13_")}
    missing = [name for name in transistors if abs(drawn.get(name, 0) - microns(parts[name][2]["w"])) > 1e-6]
    assert not missing, f"drawn widths differ from the schematic: {missing}"
    for row in rows:
        assert row.x < width - 0.5 and row.channel_top < height - 0.5, f"the row at {row.top:.2f} um does not fit"

    # capacitor units, rows A B B A over B A A B with the 1x units at the centre
    units = {}
    plan = {1: "BAAB", 2: "ABBA"}
    for row in range(ROWS):
        for column in range(COLUMNS):
            d.place(d.pcell("cmim", w=f"{UNIT}u", l=f"{UNIT}u"), unit_x(column), unit_y(row))
            inner = row in plan and 0 < column < COLUMNS - 1
            units[row, column] = plan[row][column - 1] if inner else "D"
    plates = {(1, 2): "xbank.CA", (1, 3): "xbank.CAX", (1, 1): "xbank.CBX", (1, 4): "xbank.CBX",
              (2, 3): "xbank.CB", (2, 2): "xbank.CBX", (2, 1): "xbank.CAX", (2, 4): "xbank.CAX"}
    assert all(units[key] == net[7] for key, net in plates.items())

    # one VSS sheet of Metal5 under every unit, with a hole for each unit's top-plate drop
    sheet = db.Region(db.DBox(0, 0, width, height).to_itype(d.layout.dbu))
    islands = []
    for (row, column), net in plates.items():
        x = unit_x(column) + (3.0 if row == 2 else UNIT - 3.0)
        islands.append((x, net, row))
        sheet -= db.Region(db.DBox(x - 1.1, band - 1.1, x + 1.1, band + 1.1).to_itype(d.layout.dbu))
    d.top.shapes(d.layers["m5"]).insert(sheet)

    # top-plate drops: a TopMetal1 tab across the band to an island, down to M4 and M3
    spans = {}
    for x, net, row in islands:
        plate = unit_y(row) + (0.33 if row == 2 else UNIT - 0.33)
        d.box("tm1", x - 0.82, band - 0.82 if row == 2 else band + 0.82, x + 0.82, plate + (0.5 if row == 2 else -0.5))
        d.box("m5", x - 0.5, band - 0.5, x + 0.5, band + 0.5)
        d.square("topvia1", x, band, 0.42)
        d.via4(x, band)
        d.via3(x, band)
        d.box("m3", x - 0.1, band, x + 0.1, levels[net])
        d.via3(x, levels[net])
    # each level line runs on as far as its twin's, so both pass the same islands
    partner = TWINS | {second: first for first, second in TWINS.items()}
    for net, y in levels.items():
        spans[net] = [(y, min(x for x, n, _ in islands if n == net), max(x for x, n, _ in islands if n in (net, partner[net])), "m4")]

    # dummies: each top plate strapped out to VSS on the sheet's margin
    for (row, column), kind in units.items():
        if kind != "D":
            continue
        x, y = unit_x(column), unit_y(row)
        cx, cy = x + UNIT / 2, y + UNIT / 2
        if row == 0:
            d.box("tm1", cx - 0.82, y + 0.5, cx + 0.82, y - 1.93)
            d.square("topvia1", cx, y - 1.3, 0.42)
        elif row == ROWS - 1:
            d.box("tm1", cx - 0.82, y + UNIT - 0.5, cx + 0.82, y + UNIT + 1.93)
            d.square("topvia1", cx, y + UNIT + 1.3, 0.42)
        elif column == 0:
            d.box("tm1", x + 0.5, cy - 0.82, x - 1.93, cy + 0.82)
            d.square("topvia1", x - 1.3, cy, 0.42)
        else:
            d.box("tm1", x + UNIT - 0.5, cy - 0.82, x + UNIT + 1.93, cy + 0.82)
            d.square("topvia1", x + UNIT + 1.3, cy, 0.42)

    # trunks: M3 columns at the left for the ports and every net that spans rows; nets whose
    # spans do not overlap share a column, bank B's lines share bank A's columns, and the bank
    # plates sit between quiet nets
    for found in tracks:
        for net, span in found.items():
            spans.setdefault(net, []).append(span)
    needed = {net for net, found in spans.items() if net in PORTS or net in levels or len(found) > 1 and net not in jumps}
    reach = {}
    for net in needed:
        found = [span[0] for span in spans[net]]
        reach[net] = [COMPENSATION[net][0] + 0.3 if net in COMPENSATION else min(found) - 0.4, max(found) + 0.4]

    # B's 1x trunk runs on past its row, so that it is as long as A's
    first, second = reach["xbank.CA"], reach["xbank.CB"]
    second[1] = max(second[1], second[0] + first[1] - first[0])

    fixed = ["xbank.CAX", "VSS", "xbank.CA", "VDD", "xbank.CBX", "VCAS"]
    columns = [[] for _ in fixed]
    order = fixed + sorted(needed - set(fixed) - set(TWINS.values()), key=lambda n: min(s[0] for s in spans[n]))
    for name in order:
        group = [name, TWINS[name]] if name in TWINS and TWINS[name] not in fixed else [name]
        if name in fixed:
            index = fixed.index(name)
        else:
            index = next((index for index, taken in enumerate(columns) if index >= len(fixed)
                          and all(reach[n][1] + 0.5 < a or reach[n][0] - 0.5 > b for n in group for a, b in taken)), len(columns))
            if index == len(columns):
                columns.append([])
        x = TRUNK_X0 + index * TRUNK
        assert x < DEVICE_X0 - 0.5, "too many trunks"
        for net in group:
            low, high = reach[net]
            columns[index].append((low, high))
            d.box("m3", x - 0.1, low, x + 0.1, high)
            for span in spans[net]:
                y, x_max = span[0], span[2]
                if len(span) == 4:
                    d.box("m4", x - 0.2, y - 0.2, x_max + 0.2, y + 0.2)
                    d.via3(x, y)
                else:
                    d.box("m2", x - 0.145, y - 0.1, x_max + 0.145, y + 0.1)
                    d.square("via2", x, y, VIA)
            if net in COMPENSATION:
                d.box("m4", x - 0.2, COMPENSATION[net][0], width - 3.0, COMPENSATION[net][1])
                d.via3(x, low)
            if net in PORTS:
                d.top.shapes(d.layers["m3_text"]).insert(db.DText(net, x, high - 0.2))
            if net == "VSS":
                for y in (0.6, height - 0.6):
                    d.box("m3", x - 0.1, y, x + 0.1, low if y < low else high)
                    d.via3(x, y)
                    d.via4(x, y)

    # compensation shields, from the last trunk that crosses them to the right edge, tied to the sheet there
    for low, high in COMPENSATION.values():
        low, high = low - SHIELD, high + SHIELD
        start = max(TRUNK_X0 + index * TRUNK for index, taken in enumerate(columns) if any(a < high and b > low for a, b in taken))
        d.box("m3", start + 0.4, low, width - 1.0, high)
        for y in (low + 0.5, (low + high) / 2, high - 0.5):
            d.via3(width - 1.6, y)
            d.via4(width - 1.6, y)
    for found in tracks:
        for net, (y, x_min, x_max) in found.items():
            if net not in needed:
                d.box("m2", x_min - 0.145, y - 0.1, x_max + 0.145, y + 0.1)
    return d


def snapshot(drawing, path):
    import klayout.lay as lay
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    index = view.create_layout(True)
    view.cellview(index).layout().assign(drawing.layout)
    view.load_layer_props(str(KLAYOUT / "tech" / "sg13g2.lyp"))

    # vias and contacts hidden: thousands of dots hide the plan and bloat the file
    hidden = {LAYERS[key] for key in ("cont", "via1", "via2", "via3", "via4", "topvia1", "psd")} | {(129, 0), (51, 0), (40, 0), (63, 0)}
    shown = {value for value in LAYERS.values()} - hidden
    node = view.begin_layers()
    while not node.at_end():
        props = node.current()
        props.visible = (props.source_layer, props.source_datatype) in shown
        view.set_layer_properties(node, props)
        node.next()
    view.select_cell(view.cellview(index).layout().cell("osc_core").cell_index(), index)
    view.max_hier()
    view.zoom_fit()
    view.save_image(str(path), 800, 570)


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--gds", default=str(ROOT / "build" / "layout" / "osc_core.gds"))
    parser.add_argument("--png")
    args = parser.parse_args()
    drawing = draw()
    Path(args.gds).parent.mkdir(parents=True, exist_ok=True)
    drawing.layout.write(args.gds)
    if args.png:
        snapshot(drawing, args.png)


if __name__ == "__main__":
    main()
