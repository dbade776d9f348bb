import math
import sys
from dataclasses import dataclass
from pathlib import Path

import gdstk

from draw import (METAL1, POLY, TOPMETAL1, TRACK_PITCH, Drawing, Row, Unit, Wiring, draw_pcells,
                  draw_row, draw_wells, dummy, lay_rows, main, mos, route_column, snap, tap_for, variant)

ROOT = Path(__file__).resolve().parent.parent

PORTS = "vdd vss pd vbp vbn vcp vcn vcm vcmi".split()


def device(name, kind, w, l, ng, drain, gate, source):
    return Unit(name, mos(kind, w, l, ng), drain, gate, source)


# CONSTANT-GM CORE
# xmcore and its eight wide copies are single 20 um fingers as in the schematic, xmcore in the
# middle and the copies four on each side, with a dummy at each end. Split into 10 um fingers
# they raised the core current by 4 % at ff_hot.
CORE = ("n", "20u", "1u", 1)


def core_row():
    found, copy = [], 0
    for letter in "WWWWCWWWW":
        if letter == "C":
            found.append(device("xmcore", *CORE, "core", "core", "vss"))
        else:
            copy += 1
            found.append(device(f"xmwide{copy}", *CORE, "nx", "core", "src"))
    return Row("core", "n", "vss", [dummy(*CORE, "vss"), *found, dummy(*CORE, "vss")])


# PMOS MIRRORS
# Every mirror is built of 10 um by 3 um fingers, one PCell each: A xmmirror1 (4), B xmmirror2
# (4), C xmvbnsrc (5), D xmvcnsrc (2). The row reads the same from both ends, so all four
# share its centre.
MIRROR = ("p", "10u", "3u", 1)
MIRROR_PATTERN = "ABCADBC" + "C" + "CBDACBA"
MIRRORS = {"A": ("xmmirror1", "vbp"), "B": ("xmmirror2", "cg"), "C": ("xmvbnsrc", "vbntop"), "D": ("xmvcnsrc", "vcn")}


def mirror_row():
    found = [device(MIRRORS[letter][0], *MIRROR, MIRRORS[letter][1], "vbp", "vdd") for letter in MIRROR_PATTERN]
    return Row("mirrors", "p", "vdd", [dummy(*MIRROR, "vdd"), *found, dummy(*MIRROR, "vdd")])


# TRANSISTOR ROWS
ROWS = [
    core_row(),
    Row("cascodes", "n", "vss", [
        dummy("n", "10u", "1u", 1, "vss"),
        device("xmcascl", "n", "10u", "1u", 1, "cg", "cg", "core"),
        device("xmcascr", "n", "10u", "1u", 1, "vbp", "cg", "nx"),
        dummy("n", "10u", "1u", 1, "vss"),
        device("xmvbncas", "n", "15u", "1u", 3, "vbnd", "vcn", "nvbn"),
        device("xmvbnshiftcas", "n", "3.75u", "1u", 1, "vbn", "vcn", "nshift"),
        device("xmvcnrep", "n", "7.5u", "1u", 1, "vcn", "vcn", "ncs"),
        device("xmfold", "n", "2.25u", "1u", 1, "vdd", "vcn", "fold"),
        device("xmdetect", "n", "4u", "1u", 1, "kick", "vbnd", "vss"),
        device("xmkick", "n", "0.5u", "1u", 1, "vbp", "kick", "vss"),
        device("xmkickcp", "n", "0.5u", "1u", 1, "vcp", "kick", "vss"),
    ]),
    Row("sinks", "n", "vss", [
        device("xmvbn", "n", "32u", "4u", 4, "nvbn", "vbn", "vss"),
        device("xmvcpsrc2", "n", "32u", "4u", 4, "vcpmid", "vbn", "vss"),
        device("xmvcpsrc1", "n", "32u", "4u", 4, "vcp", "vbn", "vcpmid"),
        device("xmvbnshift", "n", "8u", "4u", 1, "nshift", "vbn", "vss"),
        device("xmfoldsink", "n", "9.6u", "4u", 1, "fold", "vbn", "vss"),
        device("xmvcmisink", "n", "4.4u", "4u", 1, "vcmi", "vbn", "vss"),
    ]),
    Row("nswitches", "n", "vss", [
        device("xmcutpcs", "n", "4u", "0.13u", 1, "pcsfoot", "pdb", "vss"),
        device("xmcutdivlow", "n", "2u", "0.13u", 1, "divfoot", "pdb", "vss"),
        device("xmpdinvn", "n", "0.5u", "0.13u", 1, "pdb", "pd", "vss"),
        *(device(f"xmoff{net}", "n", "0.3u", "0.13u", 1, net, "pd", "vss")
          for net in ("vbn", "vcn", "core", "cg", "kick", "vcm", "vcmi")),
    ]),
    Row("pswitches", "p", "vdd", [
        device("xmvbnpcas", "p", "31u", "0.35u", 6, "vbnd", "vcp", "vbntop"),
        device("xmvcprep", "p", "12.5u", "0.35u", 5, "vcp", "vcp", "pcs"),
        device("xmcutncs", "p", "4u", "0.13u", 1, "ncstop", "pd", "vdd"),
        device("xmcutcmi", "p", "4u", "0.13u", 1, "cmitop", "pd", "vdd"),
        device("xmcutdivhigh", "p", "6u", "0.13u", 1, "divtop", "pd", "vdd"),
        device("xmpdinvp", "p", "1u", "0.13u", 1, "pdb", "pd", "vdd"),
        device("xmoffvbp", "p", "1u", "0.5u", 1, "vbp", "pdb", "vdd"),
        device("xmoffvcp", "p", "1u", "0.5u", 1, "vcp", "pdb", "vdd"),
        device("xmpullup", "p", "0.15u", "10u", 1, "kick", "pd", "vdd"),
    ]),
    mirror_row(),

    # PAIR REPLICA, IN A WELL OF ITS OWN ON X
    Row("pair", "p", "x", [
        dummy("p", "20u", "0.5u", 2, "x"),
        device("xmpair", "p", "20u", "0.5u", 2, "x", "vcmi", "vcmi"),
        dummy("p", "20u", "0.5u", 2, "x"),
    ]),
]


# RESISTORS
# Each rppd is a run of straight PCell segments standing side by side, joined at alternate
# ends in Metal1. A chain of resistors in series continues from one to the next, and a net
# between them leaves through the join. The first segment starts at the bottom.

@dataclass
class Resistor:
    device: str
    length: float
    segments: int
    start: str
    end: str


CHAINS = [
    [Resistor("xrdiv1", 232, 4, "divtop", "div"), Resistor("xrdiv2", 232, 4, "div", "vcm"),
     Resistor("xrdiv3", 232, 4, "vcm", "divlow"), Resistor("xrdiv4", 232, 4, "divlow", "divfoot")],
    [Resistor("xrcmi1", 780, 12, "cmitop", "x"), Resistor("xrcmi2", 780, 12, "x", "fold")],
    [Resistor("xrvbnshift", 390, 6, "vbnd", "vbn")],
    [Resistor("xrncshigh", 449, 8, "ncstop", "ncs"), Resistor("xrncslow", 68.5, 2, "ncs", "vss")],
    [Resistor("xrvcphigh", 141, 3, "pcsfoot", "pcs"), Resistor("xrvcplow", 31, 1, "pcs", "vdd")],
]
SEGMENT_WIDTH = 0.5
SEGMENT_PITCH = 1.6
PAD = (-0.43, -0.13)  # Metal1 of the lower head, from the body's end
CORE_RESISTOR = ("xrcore", "1u", "49.5u")


def segment(length):
    return variant("rppd", w=f"{SEGMENT_WIDTH:g}u", l=f"{length:g}u", b="0")


def segments():
    """(length, bottom net, top net, join to the next segment) of each segment, with a vss dummy at each end."""
    found = []
    longest = max(one.length / one.segments for chain in CHAINS for one in chain)
    found.append((longest, "vss", "vss", ""))
    for chain in CHAINS:
        index = 0
        for one in chain:
            piece = snap(one.length / one.segments)
            if abs(piece * one.segments - one.length) > 1e-6:
                raise RuntimeError(f"{one.device}: {one.segments} segments are off the grid")
            for n in range(one.segments):
                first = one.start if n == 0 else ""
                last = one.end if n == one.segments - 1 else ""
                ends = (first, last) if index % 2 == 0 else (last, first)
                found.append((piece, *ends, "top" if index % 2 == 0 else "bottom"))
                index += 1
        found[-1] = (*found[-1][:3], "")
    found.append((longest, "vss", "vss", ""))
    for length, *_ in found:
        segment(length)
    return found


def draw_resistors(drawing, wiring, x, y):
    """The segments from x, their lowest track above y. Returns the top of the top tracks."""
    pieces = segments()
    height = max(length for length, *_ in pieces)
    below = list(dict.fromkeys(net for _, net, _, _ in pieces if net))
    above = list(dict.fromkeys(net for _, _, net, _ in pieces if net))
    y = snap(y + 1.2 + len(below) * TRACK_PITCH)
    bottom_track = {net: snap(y - 1.2 - n * TRACK_PITCH) for n, net in enumerate(below)}
    top_track = {net: snap(y + height + 1.2 + n * TRACK_PITCH) for n, net in enumerate(above)}
    join_top = y + height - PAD[0] - 0.15  # pad centre of the tallest segment's head
    bottom_pad = y + PAD[0] + 0.15

    for n, (length, low, high, join) in enumerate(pieces):
        left = snap(x + n * SEGMENT_PITCH)
        drawing.place(segment(length).cell, left, y)
        centre = left + SEGMENT_WIDTH / 2
        top_pad = y + length - PAD[0] - 0.15

        # SHORT SEGMENT, HEAD RAISED TO THE JOIN LINE
        if length < height:
            drawing.box(METAL1, centre - 0.15, top_pad, centre + 0.15, join_top + 0.15)

        # ENDS
        if high:
            drawing.box(METAL1, centre - 0.08, join_top, centre + 0.08, top_track[high])
            drawing.via(1, centre, top_track[high])
            wiring.pin(high, centre, top_track[high])
        if low:
            drawing.box(METAL1, centre - 0.08, bottom_track[low], centre + 0.08, bottom_pad)
            drawing.via(1, centre, bottom_track[low])
            wiring.pin(low, centre, bottom_track[low])

        # JOIN TO THE NEXT SEGMENT
        level = {"top": join_top, "bottom": bottom_pad}.get(join)
        if level is not None:
            drawing.box(METAL1, centre - 0.15, level - 0.15, centre + SEGMENT_PITCH + 0.15, level + 0.15)
    return snap(y + height + 1.2 + len(above) * TRACK_PITCH)


def draw_core_resistor(drawing, wiring, row, x):
    """xrcore lies along the core row, its heads rising to the row's src and vss tracks."""
    _, w, l = CORE_RESISTOR
    one = variant("rppd", w=w, l=l, b="0")
    length, width = float(l[:-1]), float(w[:-1])
    y = snap(row.y + width)
    drawing.cell.add(gdstk.Reference(one.cell, (snap(x), y), rotation=-math.pi / 2))
    for net, centre in (("src", x + PAD[0] + 0.15), ("vss", x + length - PAD[0] - 0.15)):
        track = row.strip_track(net)
        drawing.box(METAL1, centre - 0.15, y - width + 0.02, centre + 0.15, y - 0.02)
        drawing.box(METAL1, centre - 0.08, y - 0.1, centre + 0.08, track)
        drawing.via(1, centre, track)
        wiring.pin(net, centre, track)


# DECOUPLING
# Each MIM's top plate rises in TopMetal1 to its net's line above the row, and its bottom plate
# drops through a via stack onto its net's line under the plate. Both are Metal2.

@dataclass
class Mim:
    device: str
    size: float
    top: str
    bottom: str


MIM_ROWS = [
    [Mim(f"xcvcm{n}", 40, "vcm", "vss") for n in range(1, 5)],
    [Mim(f"xcvcmi{n}", 40, "vcmi", "vss") for n in range(1, 5)],
    [Mim("xcx", 40, "x", "vss"), Mim("xcvbnshift", 25, "vbnd", "vbn"), Mim("xcvbp", 20, "vbp", "vdd"),
     Mim("xcvcp", 20, "vcp", "vdd"), Mim("xcvbn", 20, "vbn", "vss"), Mim("xcvcn", 20, "vcn", "vss")],
]
PLATE_MARGIN = 0.6
MIM_GAP = 2.0
MIM_LINES = (1.6, 1.0)  # first line above the plate band, and pitch


def mim(size):
    return variant("cmim", w=f"{size:g}u", l=f"{size:g}u")


def draw_mims(drawing, wiring, x, y):
    """Rows of MIMs from y upwards. Returns the top."""
    for units in MIM_ROWS:
        for one in units:
            mim(one.size)
    for units in MIM_ROWS:
        band = max(one.size for one in units) + 2 * PLATE_MARGIN
        bottoms = list(dict.fromkeys(one.bottom for one in units))
        tops = list(dict.fromkeys(one.top for one in units))
        left = x
        for one in units:
            plate_x, plate_y = left + PLATE_MARGIN, y + PLATE_MARGIN
            drawing.place(mim(one.size).cell, plate_x, plate_y)
            middle = snap(plate_x + one.size / 2)

            # TOP PLATE
            line = snap(y + band + MIM_LINES[0] + tops.index(one.top) * MIM_LINES[1])
            drawing.box(TOPMETAL1, middle - 0.82, plate_y + one.size - 1.5, middle + 0.82, line + 0.82)
            drawing.stack(2, 6, middle, line)
            wiring.pin(one.top, middle, line)

            # BOTTOM PLATE
            line = snap(y + 1.5 + bottoms.index(one.bottom) * TRACK_PITCH)
            corner = snap(plate_x + 1.5)
            drawing.stack(2, 5, corner, line, across=2)
            wiring.pin(one.bottom, corner, line)
            left += one.size + 2 * PLATE_MARGIN + MIM_GAP
        y = snap(y + band + MIM_LINES[0] + len(tops) * MIM_LINES[1] + 1.5)
    return y


# BUILD

def trunk_order(wiring):
    """Ports first, then every other net that needs a trunk."""
    seen = {}
    for (layer, net, y), xs in wiring.lines.items():
        seen.setdefault(net, set()).add(y)
    inner = sorted(net for net in seen if len(seen[net]) > 1 and net not in PORTS)
    return PORTS + inner


def gate_patches(drawing, row):
    """A finger whose poly stops short of the gate bar, as the narrow pull-up's does, gets a patch."""
    for unit in row.units:
        polys = unit.variant.cell.get_polygons(layer=POLY[0], datatype=POLY[1])
        lowest = min(polygon.bounding_box()[0][1] for polygon in polys)
        if lowest > -0.18 + 1e-6:
            for x0, x1 in unit.variant.fingers:
                drawing.box(POLY, unit.x + x0, unit.y - 0.2, unit.x + x1, unit.y + lowest + 0.01)


def build(build_folder):
    drawing = Drawing("bias")
    wiring = Wiring()
    devices_x = 60.0

    # PLACEMENT
    # The devices are drawn first, since the rows' lengths set those of their taps.
    segments()
    variant("rppd", w=CORE_RESISTOR[1], l=CORE_RESISTOR[2], b="0")
    for units in MIM_ROWS:
        for one in units:
            mim(one.size)
    draw_pcells(build_folder, "bias_pcells")
    lay_rows(ROWS, devices_x, 0.0, well_gap=2.5)
    for row in ROWS:
        tap_for(row)
    draw_pcells(build_folder, "bias_pcells")
    top = lay_rows(ROWS, devices_x, 0.0, well_gap=2.5)

    for row in ROWS:
        draw_row(drawing, wiring, row)
        gate_patches(drawing, row)
    draw_wells(drawing, ROWS)
    draw_core_resistor(drawing, wiring, ROWS[0], ROWS[0].x1 + 3.0)

    resistors_top = draw_resistors(drawing, wiring, devices_x, snap(top + 1.0))
    draw_mims(drawing, wiring, devices_x, snap(resistors_top + 3.0))

    route_column(drawing, wiring, trunk_order(wiring), devices_x, 0.0, PORTS)
    return drawing


if __name__ == "__main__":
    sys.exit(main(build, "Draw the bias cell.", ROOT / "build" / "gds" / "bias.gds"))
