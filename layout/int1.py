import argparse
import json
import os
import subprocess
import sys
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
# tap. Tracks run left to the trunks (Metal3), one for each net, in the routing column.

GATE_BAR = (-0.62, -0.18)  # poly, below the active
GATE_CONTACT = -0.40
FIRST_GATE_TRACK = -1.25
FIRST_STRIP_TRACK = 0.9  # above the tallest active
TAP_HEIGHT = 1.0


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
    def below(self):
        """Extent under the active line."""
        return -FIRST_GATE_TRACK + (len(self.gate_nets) - 1) * TRACK_PITCH + TRACK_WIDTH / 2 + 0.3

    @property
    def above(self):
        return self.tap_y - self.y + TAP_HEIGHT + 0.24 + 0.3


# CAPACITOR ARRAY
# Units sit in a grid of equal cells, each plate at the bottom left of its cell. A unit's top
# plate (TopMetal1) leaves upwards and drops through a via stack onto its net's Metal3 line in
# the gap above the row. Its bottom plate (Metal5) drops through Via4 onto its net's Metal4
# line, which runs under the row. Lines run left to the trunks: Metal2 for top plates and
# Metal5 for bottom plates. A dummy's top plate is tied to its own bottom plate.

CELL_WIDTH = 20.5
CELL_HEIGHT = 25.4
PLATE_MARGIN = 0.6  # Metal5 around the MIM
TOP_LINES = (1.0, 1.1)  # first Metal3 line above the plate band, and pitch
BOTTOM_LINES = (1.5, 3.0)  # first Metal4 line in the plate band, and pitch
BAND = 18.26 + 2 * PLATE_MARGIN
TOP_SLOTS = ["vgn", "xsc.topp", "xsc.topn", "vgp"]


@dataclass
class Capacitor:
    device: str  # "" for a dummy
    size: float
    top: str
    bottom: str


def cap(device, size, top, bottom):
    variant("cmim", w=f"{size}u", l=f"{size}u")
    return Capacitor(device, size, top, bottom)


def mim(size):
    return VARIANTS[variant("cmim", w=f"{size}u", l=f"{size}u").name]


# DEVICE TABLES
# Nets are named as in int1: ota1's inside nets start with "xota.", int1_sc's with "xsc.".

P_TAIL = ("p", "20u", "3u", 2)  # xmtail, xmsrcn, xmsrcp: 10 um fingers, half a vbp unit
P_INPUT = ("p", "20u", "0.5u", 2)
P_CASCODE = ("p", "10u", "0.35u", 2)
N_SINK = ("n", "15.86u", "4u", 2)  # 7.93 um fingers, 348.92u/44
N_TRIM = ("n", "16u", "4u", 2)  # half a vbn unit
N_CASCODE = ("n", "10u", "1u", 2)

OTA = {
    "T": ("xota.xmtail", P_TAIL, "xota.tail", "vbp", "vdd"),
    "N": ("xota.xmsrcn", P_TAIL, "xota.topn", "vbp", "vdd"),
    "P": ("xota.xmsrcp", P_TAIL, "xota.topp", "vbp", "vdd"),
    "A": ("xota.xminp", P_INPUT, "xota.foldn", "vgp", "xota.tail"),
    "B": ("xota.xminn", P_INPUT, "xota.foldp", "vgn", "xota.tail"),
    "C": ("xota.xmpcasn", P_CASCODE, "outn", "vcp", "xota.topn"),
    "D": ("xota.xmpcasp", P_CASCODE, "outp", "vcp", "xota.topp"),
    "n": ("xota.xmsinkn", N_SINK, "xota.foldn", "vbn", "vss"),
    "p": ("xota.xmsinkp", N_SINK, "xota.foldp", "vbn", "vss"),
    "s": ("xota.xmtrimn", N_TRIM, "xota.foldn", "cmc", "vss"),
    "t": ("xota.xmtrimp", N_TRIM, "xota.foldp", "cmc", "vss"),
    "a": ("xota.xmncasn", N_CASCODE, "outn", "vcn", "xota.foldn"),
    "b": ("xota.xmncasp", N_CASCODE, "outp", "vcn", "xota.foldp"),
}


def ota_units(pattern, dummy_net):
    found = []
    for letter in pattern:
        device, (kind, w, l, ng), drain, gate, source = OTA[letter]
        found += units(device, kind, w, l, ng, drain, gate, source)
    kind, w, l, ng = OTA[pattern[0]][1]
    return [dummy(kind, w, l, ng, dummy_net), *found, dummy(kind, w, l, ng, dummy_net)]


def switch(device, kind, w, l, ng, drain, gate, source):
    """One switch as one PCell. drain takes the inner strips where ng is even."""
    return Unit(device, mos(kind, w, l, ng), drain, gate, source)


# Input pair in two interleaved rows, each half with 23 units in one row and 22 in the other
INPUT_ROW_1 = "AB" * 22 + "A"
INPUT_ROW_2 = "BA" * 22 + "B"

ROWS = [
    # FOLDING SINKS, WITH THE CMFB TRIM PAIR IN THE MIDDLE ROW
    Row("sinks1", "n", "vss", ota_units("npnppnpnnpnppnpn", "vss")),
    Row("sinks2", "n", "vss", ota_units("pnspntnppnspntnp", "vss")),
    Row("sinks3", "n", "vss", ota_units("npnppnpnnpnppnpn", "vss")),
    Row("ncascodes", "n", "vss", ota_units("abbaab" * 3, "vss")),

    # NMOS SWITCHES
    Row("nswitches", "n", "vss", [
        switch("xsc.xtpcn", "n", "10u", "0.18u", 2, "xsc.topp", "ph1", "vcmi"),
        switch("xsc.xtpgn", "n", "20u", "0.18u", 4, "vgn", "ph2", "xsc.topp"),
        switch("xsc.xbpin", "n", "10u", "0.25u", 2, "xsc.botp", "ph1d", "inp"),
        switch("xsc.xbprn", "n", "20u", "0.18u", 4, "xsc.botp", "xsc.dacn", "refn"),
        switch("xsc.xbnrn", "n", "20u", "0.18u", 4, "xsc.botn", "xsc.dacp", "refn"),
        switch("xsc.xbnin", "n", "10u", "0.25u", 2, "xsc.botn", "ph1d", "inn"),
        switch("xsc.xtngn", "n", "20u", "0.18u", 4, "vgp", "ph2", "xsc.topn"),
        switch("xsc.xtncn", "n", "10u", "0.18u", 2, "xsc.topn", "ph1", "vcmi"),
    ]),
    Row("nlogic", "n", "vss", [
        switch("xsc.xwrna", "n", "1u", "0.13u", 1, "xsc.window", "ph1", "vss"),
        switch("xsc.xwrnb", "n", "1u", "0.13u", 1, "xsc.window", "xsc.windowb", "vss"),
        switch("xsc.xwsna", "n", "1u", "0.13u", 1, "xsc.windowb", "ph2d", "vss"),
        switch("xsc.xwsnb", "n", "1u", "0.13u", 1, "xsc.windowb", "xsc.window", "vss"),
        switch("xsc.xgpna", "n", "4u", "0.13u", 1, "xsc.dacpb", "d", "xsc.gpn"),
        switch("xsc.xgpnb", "n", "4u", "0.13u", 1, "xsc.gpn", "xsc.window", "vss"),
        switch("xsc.xdpn", "n", "2u", "0.13u", 1, "xsc.dacp", "xsc.dacpb", "vss"),
        switch("xsc.xgnna", "n", "4u", "0.13u", 1, "xsc.dacnb", "db", "xsc.gnn"),
        switch("xsc.xgnnb", "n", "4u", "0.13u", 1, "xsc.gnn", "xsc.window", "vss"),
        switch("xsc.xdnn", "n", "2u", "0.13u", 1, "xsc.dacn", "xsc.dacnb", "vss"),
    ]),
    Row("ncmfb", "n", "vss", [
        switch("xsc.xropn", "n", "1u", "0.25u", 1, "xsc.crop", "ph1", "outp"),
        switch("xsc.xrpmn", "n", "1u", "0.25u", 1, "xsc.crop", "ph2", "vcm"),
        switch("xsc.xrpc", "n", "0.5u", "0.13u", 1, "xsc.crcp", "ph1", "cmc"),
        switch("xsc.xrpb", "n", "1u", "0.18u", 1, "xsc.crcp", "ph2", "vbn"),
        switch("xsc.xrnb", "n", "1u", "0.18u", 1, "xsc.crcn", "ph2", "vbn"),
        switch("xsc.xrnc", "n", "0.5u", "0.13u", 1, "xsc.crcn", "ph1", "cmc"),
        switch("xsc.xrnmn", "n", "1u", "0.25u", 1, "xsc.cron", "ph2", "vcm"),
        switch("xsc.xronn", "n", "1u", "0.25u", 1, "xsc.cron", "ph1", "outn"),
    ]),

    # INPUT PAIR, IN ITS OWN WELL ON THE TAIL
    Row("input1", "p", "xota.tail", ota_units(INPUT_ROW_1, "xota.tail")),
    Row("input2", "p", "xota.tail", ota_units(INPUT_ROW_2, "xota.tail")),

    # PMOS SWITCHES
    Row("pswitches", "p", "vdd", [
        switch("xsc.xtpgp", "p", "20u", "0.13u", 4, "vgn", "ph2b", "xsc.topp"),
        switch("xsc.xbpip", "p", "20u", "0.13u", 4, "xsc.botp", "ph1db", "inp"),
        switch("xsc.xbprp", "p", "40u", "0.13u", 8, "xsc.botp", "xsc.dacpb", "refp"),
        switch("xsc.xbnrp", "p", "40u", "0.13u", 8, "xsc.botn", "xsc.dacnb", "refp"),
        switch("xsc.xbnip", "p", "20u", "0.13u", 4, "xsc.botn", "ph1db", "inn"),
        switch("xsc.xtngp", "p", "20u", "0.13u", 4, "vgp", "ph2b", "xsc.topn"),
    ]),
    Row("plogic", "p", "vdd", [
        switch("xsc.xwrpa", "p", "4u", "0.13u", 1, "xsc.wrs", "ph1", "vdd"),
        switch("xsc.xwrpb", "p", "4u", "0.13u", 1, "xsc.window", "xsc.windowb", "xsc.wrs"),
        switch("xsc.xwspa", "p", "4u", "0.13u", 1, "xsc.wss", "ph2d", "vdd"),
        switch("xsc.xwspb", "p", "4u", "0.13u", 1, "xsc.windowb", "xsc.window", "xsc.wss"),
        switch("xsc.xgppa", "p", "4u", "0.13u", 1, "xsc.dacpb", "d", "vdd"),
        switch("xsc.xgppb", "p", "4u", "0.13u", 1, "xsc.dacpb", "xsc.window", "vdd"),
        switch("xsc.xdpp", "p", "4u", "0.13u", 1, "xsc.dacp", "xsc.dacpb", "vdd"),
        switch("xsc.xgnpa", "p", "4u", "0.13u", 1, "xsc.dacnb", "db", "vdd"),
        switch("xsc.xgnpb", "p", "4u", "0.13u", 1, "xsc.dacnb", "xsc.window", "vdd"),
        switch("xsc.xdnp", "p", "4u", "0.13u", 1, "xsc.dacn", "xsc.dacnb", "vdd"),
    ]),
    Row("pcmfb", "p", "vdd", [
        switch("xsc.xropp", "p", "2u", "0.13u", 1, "xsc.crop", "ph1b", "outp"),
        switch("xsc.xrpmp", "p", "2u", "0.13u", 1, "xsc.crop", "ph2b", "vcm"),
        switch("xsc.xrnmp", "p", "2u", "0.13u", 1, "xsc.cron", "ph2b", "vcm"),
        switch("xsc.xronp", "p", "2u", "0.13u", 1, "xsc.cron", "ph1b", "outn"),
    ]),

    # PMOS CASCODES, TAIL AND FOLDING SOURCES
    Row("pcascodes", "p", "vdd", ota_units("CDDC" * 7 + "CD", "vdd")),
    Row("sources1", "p", "vdd", ota_units("TTNPTNPTNPTT" + "TTPNTPNTPNTT", "vdd")),
    Row("sources2", "p", "vdd", ota_units("TTPNTPNTPNTT" + "TTNPTNPTNPTT", "vdd")),
]


# CAPACITOR TABLES
# Ci1 p side (A: vgn over outp), Ci1 n side (B: vgp over outn), Cs1 p side (C), Cs1 n side (D).
# Every row of A and B reads A B B A A B B A; two rows carry the Cs1 units, mirrored about the
# middle row, so that all four groups share the centroid of the array.
UNIT = 18.26
SMALL = 12.91
MAIN_PATTERN = ["ABBAABBA", "ABBAABBA", "ACDBBDCA", "ABBAABBA", "ADCBBCDA", "ABBAABBA", "ABBAABBA"]
GROUPS = {"A": ("xsc.xcip", "vgn", "outp"), "B": ("xsc.xcin", "vgp", "outn"),
          "C": ("xsc.xcsp", "xsc.topp", "xsc.botp"), "D": ("xsc.xcsn", "xsc.topn", "xsc.botn")}


def capacitor_rows():
    blank = lambda size: cap("", size, "vss", "vss")  # noqa: E731
    cmfb = [blank(SMALL), cap("xsc.xccp", SMALL, "cmc", "outp"), cap("xsc.xcrp", SMALL, "xsc.crcp", "xsc.crop"),
            cap("xsc.xcrn", SMALL, "xsc.crcn", "xsc.cron"), cap("xsc.xccn", SMALL, "cmc", "outn"), blank(SMALL),
            cap("xsc.xcx", UNIT, "cmc", "vss"), blank(UNIT)]
    ring = [blank(UNIT) for _ in range(10)]
    rows = [cmfb, ring]
    for pattern in MAIN_PATTERN:
        rows.append([blank(UNIT), *(cap(GROUPS[letter][0], UNIT, *GROUPS[letter][1:]) for letter in pattern), blank(UNIT)])
    rows.append([blank(UNIT) for _ in range(10)])
    return rows


PORTS = "vdd vss inp inn refp refn d db vbp vbn vcp vcn vcm vcmi ph1 ph1b ph1d ph1db ph2 ph2b ph2d ph2db outp outn".split()


# Trunks nearest the array, from the left. Each virtual ground lies between its own output and
# its own Cs1 top plate, which it meets through Ci1 and the phase-2 switch anyway, and the two
# halves are kept apart by the quiet CMFB nets.
ARRAY_TRUNKS = ["vss", "xsc.botp", "outp", "vgn", "xsc.topp", "xsc.crop", "xsc.crcp", "cmc", "xsc.crcn", "xsc.cron",
                "xsc.topn", "vgp", "outn", "xsc.botn"]


# PCELLS

def draw_pcells(build):
    """Have KLayout draw every variant that the tables use, and read them back."""
    spec = build / "pcells.json"
    gds = build / "pcells.gds"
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


class Array:
    def __init__(self, rows, x, y):
        self.rows, self.x, self.y = rows, x, y  # rows from the bottom up

    def plate(self, column, row):
        """Bottom left corner of the cell's Metal5 plate."""
        return self.x + column * CELL_WIDTH, self.y + row * CELL_HEIGHT

    def top_nets(self, row):
        """Lines in fixed slots, so that the two virtual grounds lie three pitches apart."""
        found = [net for net in TOP_SLOTS if any(one.device and one.top == net for one in self.rows[row])]
        for one in self.rows[row]:
            if one.device and one.top not in found:
                found.append(one.top)
        return found

    def bottom_nets(self, row):
        found = []
        for one in self.rows[row]:
            if one.bottom not in found:
                found.append(one.bottom)
        return found

    def top_line(self, row, net):
        slot = TOP_SLOTS.index(net) if net in TOP_SLOTS else self.top_nets(row).index(net)
        return snap(self.y + row * CELL_HEIGHT + BAND + TOP_LINES[0] + slot * TOP_LINES[1])

    def bottom_line(self, row, net):
        return snap(self.y + row * CELL_HEIGHT + BOTTOM_LINES[0] + self.bottom_nets(row).index(net) * BOTTOM_LINES[1])

    @property
    def top(self):
        return self.y + len(self.rows) * CELL_HEIGHT

    @property
    def right(self):
        return self.x + max(len(row) for row in self.rows) * CELL_WIDTH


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

    # TAP
    tap = TAPS[row.name]
    drawing.place(tap.cell, row.x0, row.tap_y)
    drawing.via(1, row.x0 + 0.7, row.tap_y + TAP_HEIGHT / 2, up=2)
    wiring.pin(row.well, row.x0 + 0.7, row.tap_y + TAP_HEIGHT / 2)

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


def draw_array(drawing, wiring, array):
    for row, units in enumerate(array.rows):
        for column, one in enumerate(units):
            x, y = array.plate(column, row)
            size = one.size
            drawing.place(mim(size).cell, x + PLATE_MARGIN, y + PLATE_MARGIN)
            middle = snap(x + PLATE_MARGIN + size / 2)
            plate_top = y + PLATE_MARGIN + size - 0.31  # of the TopMetal1 inside the MIM

            # TOP PLATE
            if one.device:
                line = array.top_line(row, one.top)
                drawing.box(TOPMETAL1, middle - 0.82, plate_top - 1.0, middle + 0.82, line + 0.82)
                drawing.stack(3, 6, middle, line)
                wiring.pin(one.top, middle, line, "m3")
            else:
                bump = y + size + 2 * PLATE_MARGIN
                drawing.box(METAL5, middle - 0.6, bump - 0.1, middle + 0.6, bump + 1.3)
                drawing.box(TOPMETAL1, middle - 0.82, plate_top - 1.0, middle + 0.82, bump + 0.65 + 0.82)
                drawing.via(5, middle, bump + 0.65)

            # BOTTOM PLATE
            line = array.bottom_line(row, one.bottom)
            drawing.via(4, middle, line, across=8, up=2)
            wiring.pin(one.bottom, middle, line, "m4")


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


def trunk_order(wiring):
    """Nets that need a trunk, leftmost first."""
    seen = {}
    for (layer, net, y), xs in wiring.lines.items():
        seen.setdefault(net, set()).add((layer, y))
    needed = [net for net in seen if len(seen[net]) > 1 or net in PORTS]
    needed += [net for net in PORTS if net not in seen]  # a port that nothing inside uses still gets its pin
    if stray := {layer_net[1] for layer_net in wiring.lines if layer_net[0] != "m2"} - set(ARRAY_TRUNKS):
        raise RuntimeError(f"the array uses nets with no place among its trunks: {sorted(stray)}")
    return sorted(set(needed) - set(ARRAY_TRUNKS)) + ARRAY_TRUNKS


# BUILD

def build(build_folder):
    capacitors = capacitor_rows()
    drawing = Drawing("int1")
    wiring = Wiring()

    # PLACEMENT
    # The devices are drawn first, since the rows' lengths set those of their taps.
    devices_x = 80.0
    draw_pcells(build_folder)
    lay_rows(ROWS, devices_x, 0.0, well_gap=2.5)
    for row in ROWS:
        tap_for(row)
    draw_pcells(build_folder)
    top = lay_rows(ROWS, devices_x, 0.0, well_gap=2.5)
    array = Array(capacitors, devices_x, snap(top + 3.0))

    for row in ROWS:
        draw_row(drawing, wiring, row)
    draw_wells(drawing, ROWS)
    draw_array(drawing, wiring, array)

    # ROUTING COLUMN
    nets = trunk_order(wiring)
    right = devices_x - 2.0
    trunks = {net: snap(right - (len(nets) - 1 - n) * TRUNK_PITCH) for n, net in enumerate(nets)}
    draw_wiring(drawing, wiring, trunks, snap(array.y - 1.5), PORTS)
    return drawing


def main():
    parser = argparse.ArgumentParser(description="Draw integrator 1 as one cell, int1.")
    parser.add_argument("--out", default=str(ROOT / "build" / "gds" / "int1.gds"))
    arguments = parser.parse_args()
    out = Path(arguments.out)
    out.parent.mkdir(parents=True, exist_ok=True)
    drawing = build(out.parent)
    library = gdstk.Library("int1", unit=1e-6, precision=1e-9)
    library.add(drawing.cell, *drawing.cell.dependencies(True))
    library.write_gds(str(out))
    box = drawing.cell.bounding_box()
    print(f"int1: {box[1][0] - box[0][0]:.2f} x {box[1][1] - box[0][1]:.2f} um, written to {out}")


if __name__ == "__main__":
    sys.exit(main())
