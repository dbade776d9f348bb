import sys
from dataclasses import dataclass
from pathlib import Path

from draw import (METAL5, TOPMETAL1, VARIANTS, Drawing, Row, Unit, Wiring, draw_pcells, draw_row, draw_wells,
                  dummy, lay_rows, main, mos, route_column, snap, tap_for, units, variant)

ROOT = Path(__file__).resolve().parent.parent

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

    route_column(drawing, wiring, trunk_order(wiring), devices_x, snap(array.y - 1.5), PORTS)
    return drawing


if __name__ == "__main__":
    sys.exit(main(build, "Draw integrator 1 as one cell, int1.", ROOT / "build" / "gds" / "int1.gds"))
