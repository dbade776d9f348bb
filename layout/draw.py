import argparse
import json
import os
import subprocess
from dataclasses import dataclass, field
from pathlib import Path

import gdstk

ROOT = Path(__file__).resolve().parent.parent
GRID = 0.005

# LAYERS
ACTIV, POLY, CONT, METAL1, METAL2, PSD = (1, 0), (5, 0), (6, 0), (8, 0), (10, 0), (14, 0)
VIA1, VIA2, METAL3, NWELL, VIA3, METAL4 = (19, 0), (29, 0), (30, 0), (31, 0), (49, 0), (50, 0)
VIA4, METAL5, TOPVIA1, TOPMETAL1 = (66, 0), (67, 0), (125, 0), (126, 0)
LABEL = 25  # text purpose of a metal

# Metals from the bottom up, with the via above each
METALS = [METAL1, METAL2, METAL3, METAL4, METAL5, TOPMETAL1]
VIAS = [VIA1, VIA2, VIA3, VIA4, TOPVIA1]

# ROUTING PITCHES
TRACK_WIDTH = 0.4
TRACK_PITCH = 0.7
TRUNK_WIDTH = 0.5
TRUNK_PITCH = 1.2


def snap(value):
    return round(round(value / GRID) * GRID, 4)


# DEVICE UNITS
# Each unit is one PCell. Wide devices are split into units of two fingers with the source
# outside, so that the two halves of a pair can be interleaved.

@dataclass
class Variant:
    name: str
    pcell: str
    parameters: dict
    cell: object = None
    width: float = 0  # active, x
    height: float = 0  # active, y
    strips: list = field(default_factory=list)  # x centres of the source and drain strips
    fingers: list = field(default_factory=list)  # (x0, x1) of each gate finger


VARIANTS = {}


def variant(pcell, **parameters):
    parameters = {key: str(value) for key, value in parameters.items()}
    name = pcell + "_" + "_".join(f"{key}{value}".replace(".", "p") for key, value in sorted(parameters.items()))
    return VARIANTS.setdefault(name, Variant(name, pcell, parameters))


def mos(kind, w, l, ng):
    return variant("pmos" if kind == "p" else "nmos", w=w, l=l, ng=ng)


@dataclass
class Unit:
    device: str  # schematic instance, or "" for a dummy
    variant: Variant
    drain: str
    gate: str
    source: str
    x: float = 0
    y: float = 0

    @property
    def strip_nets(self):
        return [self.source if n % 2 == 0 else self.drain for n in range(len(self.variant.strips))]


def units(device, kind, w, l, ng, drain, gate, source, count=1):
    return [Unit(device, mos(kind, w, l, ng), drain, gate, source) for _ in range(count)]


def dummy(kind, w, l, ng, net):
    return Unit("", mos(kind, w, l, ng), net, net, net)


# TRANSISTOR ROWS
# A row's units stand on one line. Each unit's gates are joined by a poly bar below it and
# brought down in Metal1 to the gate tracks (Metal2) under the row. Source and drain strips
# rise in Metal1 to their tracks above the row. Above those lie the row's well or substrate
# tap. A row whose active reaches farther than LATCHUP_REACH from that tap gets a second tap
# under its gate tracks. Tracks run left to the trunks (Metal3), one for each net, in the
# routing column.

GATE_BAR = (-0.62, -0.18)  # poly, below the active
GATE_CONTACT = -0.40
FIRST_GATE_TRACK = -1.25
FIRST_STRIP_TRACK = 0.9  # above the tallest active
TAP_HEIGHT = 1.0
LATCHUP_REACH = 20.0  # every part of an active within this of its tap: LU.a and LU.b of the layout rules
LOW_TAP_GAP = 0.68  # lowest gate track's centre to the top of the tap under it: its via pad and 0.5 um


@dataclass
class Row:
    name: str
    kind: str  # "n" or "p"
    well: str  # net of the tap above the row (and of the n-well of a p row)
    units: list
    gap: float = 0.6
    strip_order: list = field(default_factory=list)  # nets whose tracks come first
    y: float = 0
    x0: float = 0
    x1: float = 0

    @property
    def height(self):
        return max(unit.variant.height for unit in self.units)

    @property
    def strip_nets(self):
        found = [*self.strip_order]
        for unit in self.units:
            for net in unit.strip_nets:
                found += [net] if net not in found else []
        return found

    @property
    def gate_nets(self):
        found = []
        for unit in self.units:
            found += [unit.gate] if unit.gate not in found else []
        return found

    def strip_track(self, net):
        return snap(self.y + self.height + FIRST_STRIP_TRACK + self.strip_nets.index(net) * TRACK_PITCH)

    def gate_track(self, net):
        return snap(self.y + FIRST_GATE_TRACK - self.gate_nets.index(net) * TRACK_PITCH)

    @property
    def tap_y(self):
        return snap(self.y + self.height + FIRST_STRIP_TRACK + (len(self.strip_nets) - 1) * TRACK_PITCH + 1.0)

    @property
    def tap_below(self):
        """The active's far end is farther than LATCHUP_REACH from the bottom of the tap above."""
        return self.tap_y - self.y > LATCHUP_REACH

    @property
    def low_tap_y(self):
        """Bottom of the tap under the gate tracks."""
        return snap(self.gate_track(self.gate_nets[-1]) - LOW_TAP_GAP - TAP_HEIGHT)

    @property
    def below(self):
        """Extent under the active line."""
        if self.tap_below:
            return self.y - self.low_tap_y + 0.24 + 0.3
        return -FIRST_GATE_TRACK + (len(self.gate_nets) - 1) * TRACK_PITCH + TRACK_WIDTH / 2 + 0.3

    @property
    def above(self):
        return self.tap_y - self.y + TAP_HEIGHT + 0.24 + 0.3




# PCELLS

def draw_pcells(build, name="pcells"):
    """Have KLayout draw every variant that the tables use, and read them back."""
    spec = build / f"{name}.json"
    gds = build / f"{name}.gds"
    wanted = {name: [one.pcell, one.parameters] for name, one in VARIANTS.items()}
    if not gds.exists() or not spec.exists() or json.loads(spec.read_text()) != wanted:
        spec.write_text(json.dumps(wanted, indent=1, sort_keys=True))
        kit = Path(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2", "libs.tech", "klayout")
        environment = dict(os.environ, KLAYOUT_PATH=str(kit))
        subprocess.run(["klayout", "-zz", "-r", str(ROOT / "layout" / "pcells.py"), "-rd", f"spec={spec}", "-rd", f"out={gds}"],
                       check=True, env=environment)
    library = gdstk.read_gds(str(gds), unit=1e-6)
    cells = {cell.name: cell for cell in library.cells}
    for name, one in VARIANTS.items():
        one.cell = cells[name]
        if one.pcell in ("nmos", "pmos"):
            measure_mos(one)
    return library


def shapes(cell, layer):
    found = [polygon for polygon in cell.get_polygons(layer=layer[0], datatype=layer[1])]
    return [tuple(map(snap, (*polygon.bounding_box()[0], *polygon.bounding_box()[1]))) for polygon in found]


def measure_mos(one):
    """Strip and finger positions as the PCell drew them."""
    active = max(shapes(one.cell, ACTIV), key=lambda box: (box[2] - box[0]) * (box[3] - box[1]))
    one.width, one.height = active[2] - active[0], active[3] - active[1]
    strips = sorted({box for box in shapes(one.cell, METAL1) if box[3] - box[1] >= one.height - 0.01})
    one.strips = sorted({snap((box[0] + box[2]) / 2) for box in strips})
    one.fingers = sorted({(box[0], box[2]) for box in shapes(one.cell, POLY)})
    if len(one.strips) != len(one.fingers) + 1:
        raise RuntimeError(f"{one.name}: {len(one.strips)} strips for {len(one.fingers)} fingers")


# DRAWING PRIMITIVES

class Drawing:
    def __init__(self, name):
        self.cell = gdstk.Cell(name)

    def box(self, layer, x0, y0, x1, y1):
        x0, x1 = sorted((snap(x0), snap(x1)))
        y0, y1 = sorted((snap(y0), snap(y1)))
        if x1 - x0 > 0 and y1 - y0 > 0:
            self.cell.add(gdstk.rectangle((x0, y0), (x1, y1), layer=layer[0], datatype=layer[1]))

    def place(self, cell, x, y):
        self.cell.add(gdstk.Reference(cell, (snap(x), snap(y))))

    def label(self, layer, text, x, y):
        self.cell.add(gdstk.Label(text, (snap(x), snap(y)), layer=layer[0], texttype=LABEL))

    def cuts(self, layer, x0, y0, x1, y1, size, space):
        """An array of square cuts centred in the box."""
        across = max(1, int((x1 - x0 - size) // (size + space)) + 1)
        up = max(1, int((y1 - y0 - size) // (size + space)) + 1)
        left = (x0 + x1) / 2 - (across * size + (across - 1) * space) / 2
        bottom = (y0 + y1) / 2 - (up * size + (up - 1) * space) / 2
        for i in range(across):
            for j in range(up):
                x, y = left + i * (size + space), bottom + j * (size + space)
                self.box(layer, x, y, x + size, y + size)

    def via(self, lower, x, y, across=1, up=1):
        """Vias from metal lower (1 = Metal1) to the metal above, centred on (x, y), with their pads."""
        if lower == 5:
            size, space, below, above = 0.42, 0.42, 0.1, 0.42
        else:
            size, space, below, above = 0.19, 0.22, 0.05, 0.05
        width = across * size + (across - 1) * space
        height = up * size + (up - 1) * space
        x0, y0 = x - width / 2, y - height / 2
        self.cuts(VIAS[lower - 1], x0, y0, x0 + width, y0 + height, size, space)
        for layer, margin in ((METALS[lower - 1], below), (METALS[lower], above)):
            pad_w, pad_h = width + 2 * margin, height + 2 * margin
            if layer == METAL1:
                pad_w, pad_h = max(pad_w, 0.26), max(pad_h, 0.36)
            elif layer != TOPMETAL1:
                pad_w, pad_h = max(pad_w, 0.38), max(pad_h, 0.38)
            else:
                pad_w, pad_h = max(pad_w, 1.64), max(pad_h, 1.64)
            self.box(layer, x - pad_w / 2, y - pad_h / 2, x + pad_w / 2, y + pad_h / 2)

    def stack(self, lower, upper, x, y, across=1, up=1):
        for metal in range(lower, upper):
            self.via(metal, x, y, across, up)


# PLACEMENT

def lay_rows(rows, x, y, well_gap):
    """Place the rows upwards from y, with more room where the well changes."""
    previous = None
    for row in rows:
        step = row.below
        if previous is not None:
            changes = (previous.kind, previous.well if previous.kind == "p" else "") != (row.kind, row.well if row.kind == "p" else "")
            step += previous.above + (well_gap if changes else 0)
            row.y = snap(previous.y + step)
        else:
            row.y = snap(y + step)
        left = x
        row.x0 = x
        for unit in row.units:
            unit.x, unit.y = snap(left), row.y
            left += unit.variant.width + row.gap
        row.x1 = snap(left - row.gap)
        previous = row
    return previous.y + previous.above


TAPS = {}


def tap_for(row):
    length = snap(-(-(row.x1 - row.x0) // 1.0))
    TAPS[row.name] = variant("ntap1" if row.kind == "p" else "ptap1", w=f"{length:g}u", l=f"{TAP_HEIGHT:g}u")
    TAPS[row.name].width = length




# WIRING

class Wiring:
    """Pins of each net, gathered by the line that joins them to the net's trunk."""

    def __init__(self):
        self.lines = {}  # (layer, net, y): [x of each pin]

    def pin(self, net, x, y, layer="m2"):
        self.lines.setdefault((layer, net, snap(y)), []).append(snap(x))


def draw_row(drawing, wiring, row):
    for unit in row.units:
        one = unit.variant
        drawing.place(one.cell, unit.x, unit.y)

        # GATE BAR
        left, right = unit.x + one.fingers[0][0], unit.x + one.fingers[-1][1]
        middle = snap((left + right) / 2)
        if right - left < 0.44:
            left, right = middle - 0.22, middle + 0.22
        drawing.box(POLY, left, unit.y + GATE_BAR[0], right, unit.y + GATE_BAR[1])
        contacts = max(1, int((right - left - 0.14 + 0.18) // 0.34))
        first = middle - (contacts * 0.34 - 0.18) / 2
        for n in range(contacts):
            x = first + n * 0.34
            drawing.box(CONT, x, unit.y + GATE_CONTACT - 0.08, x + 0.16, unit.y + GATE_CONTACT + 0.08)
        drawing.box(METAL1, min(first - 0.05, middle - 0.18), unit.y - 0.53, max(first + contacts * 0.34 - 0.13, middle + 0.18), unit.y - 0.27)
        track = row.gate_track(unit.gate)
        drawing.box(METAL1, middle - 0.13, track, middle + 0.13, unit.y - 0.4)
        drawing.via(1, middle, track)
        wiring.pin(unit.gate, middle, track)

        # SOURCE AND DRAIN STRIPS
        for x, net in zip(one.strips, unit.strip_nets):
            x = unit.x + x
            track = row.strip_track(net)
            drawing.box(METAL1, x - 0.08, unit.y + one.height - 0.1, x + 0.08, track)
            drawing.via(1, x, track)
            wiring.pin(net, x, track)

    # TAPS
    tap = TAPS[row.name]
    for y in [row.tap_y] + ([row.low_tap_y] if row.tap_below else []):
        drawing.place(tap.cell, row.x0, y)
        drawing.via(1, row.x0 + 0.7, y + TAP_HEIGHT / 2, up=2)
        wiring.pin(row.well, row.x0 + 0.7, y + TAP_HEIGHT / 2)

    # IMPLANT
    if row.kind == "p":
        drawing.box(PSD, row.x0 - 0.18, row.y - 0.75, row.x1 + 0.18, row.y + row.height + 0.3)


def draw_wells(drawing, rows):
    """One n-well over each run of p rows on the same net."""
    groups = []
    for row in rows:
        if row.kind == "p" and groups and groups[-1][-1].kind == "p" and groups[-1][-1].well == row.well and rows.index(groups[-1][-1]) == rows.index(row) - 1:
            groups[-1].append(row)
        elif row.kind == "p":
            groups.append([row])
    for group in groups:
        left = min(row.x0 for row in group) - 0.8
        right = max(max(row.x1, row.x0 + TAPS[row.name].width) for row in group) + 0.8
        drawing.box(NWELL, left, group[0].y - group[0].below + 0.3, right, group[-1].y + group[-1].above - 0.3)




# TRUNKS
LINE_WIDTH = {"m2": TRACK_WIDTH, "m3": 0.5, "m4": 1.0}
LINE_LAYER = {"m2": METAL2, "m3": METAL3, "m4": METAL4}


def draw_wiring(drawing, wiring, trunks, junction, ports):
    """Lines from the pins to the trunks, and the trunks: Metal3 under the array, Metal2 or Metal5 beside it."""
    reach = {}
    for (layer, net, y), xs in sorted(wiring.lines.items()):
        width = LINE_WIDTH[layer]
        if net in trunks:
            x = trunks[net]
            left, right = x - 0.3, max(xs) + 0.2
            if layer == "m4":
                drawing.via(4, x, y, up=2)
            else:
                drawing.via(2, x, y)
            reach.setdefault((net, layer == "m2"), []).append(y)
        elif len(xs) > 1:
            left, right = min(xs) - 0.2, max(xs) + 0.2
        else:
            continue
        drawing.box(LINE_LAYER[layer], left, y - width / 2, right, y + width / 2)

    for net, x in trunks.items():
        below = reach.get((net, True), [])
        beside = reach.get((net, False), [])
        array_layers = {layer for (layer, one, _) in wiring.lines if one == net and layer != "m2"}
        if beside:
            below = below + [junction]
            beside = beside + [junction]
        start = min(below, default=0.0)
        if net in ports:
            below = below + [start, start + 1.0]
        if below:
            drawing.box(METAL3, x - TRUNK_WIDTH / 2, min(below) - 0.3, x + TRUNK_WIDTH / 2, max(below) + 0.3)
        if beside:
            metal = METAL5 if "m4" in array_layers else METAL2
            drawing.box(metal, x - TRUNK_WIDTH / 2, min(beside) - 0.3, x + TRUNK_WIDTH / 2, max(beside) + 0.6)
            if metal == METAL5:
                drawing.stack(3, 5, x, junction)
            else:
                drawing.via(2, x, junction)
        if net in ports:
            drawing.label(METAL3, net, x, start + 0.5)


# OUTPUT

def write(drawing, out):
    out.parent.mkdir(parents=True, exist_ok=True)
    library = gdstk.Library(drawing.cell.name, unit=1e-6, precision=1e-9)
    library.add(drawing.cell, *drawing.cell.dependencies(True))
    library.write_gds(str(out))
    box = drawing.cell.bounding_box()
    print(f"{drawing.cell.name}: {box[1][0] - box[0][0]:.2f} x {box[1][1] - box[0][1]:.2f} um, written to {out}")


def route_column(drawing, wiring, nets, devices_x, junction, ports):
    """One trunk a net left of the devices, the last net nearest them, and the wiring to them."""
    right = devices_x - 2.0
    trunks = {net: snap(right - (len(nets) - 1 - n) * TRUNK_PITCH) for n, net in enumerate(nets)}
    draw_wiring(drawing, wiring, trunks, junction, ports)


def main(build, description, default_out):
    parser = argparse.ArgumentParser(description=description)
    parser.add_argument("--out", default=str(default_out))
    arguments = parser.parse_args()
    out = Path(arguments.out)
    out.parent.mkdir(parents=True, exist_ok=True)
    write(build(out.parent), out)
