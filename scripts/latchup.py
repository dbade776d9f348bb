"""Latch-up spacing of drawn cells: how far each part of N+Activ outside NWell lies from the
nearest substrate tie, against the 20 um of rule LU.b in the SG13G2 layout rules (Latch-up).

The layers are derived as the kit's DRC deck derives them: N+Activ is Activ without pSD, a
substrate tie is Activ with pSD, and both lie outside NWell. Each N+Activ polygon is sampled on
a grid of STEP and at its corners, and a sample's distance is the Euclidean distance to the
nearest tie (zero inside one), so the farthest distance is found to within STEP / sqrt(2).

The kit's deck flags only an N+Activ shape that no part of touches the 20 um zone around a tie;
this measures every part, as the rule's text asks.

    python3 scripts/latchup.py build/gds/int1.gds build/gds/bias.gds

prints, for each cell, its farthest N+Activ and every N+Activ shape with a part beyond the
limit, and exits 1 when any cell has one, or when a cell can't be measured.
"""
import argparse
import sys
from dataclasses import dataclass
from pathlib import Path

import gdstk
import numpy as np

ACTIV, PSD, NWELL = (1, 0), (14, 0), (31, 0)
LIMIT = 20.0  # um, LU.b
STEP = 0.1  # um, sampling grid


@dataclass
class Far:
    distance: float  # um, the farthest sample of the shape from a tie
    centre: tuple  # centre of the samples beyond the limit


@dataclass
class Report:
    cell: str
    farthest: float  # um
    at: tuple
    shapes: int  # N+Activ shapes measured
    far: list  # Far, one per shape with a part beyond the limit

    @property
    def passed(self):
        return not self.far


def layer(cell, pair):
    return cell.get_polygons(layer=pair[0], datatype=pair[1])


def derive(cell):
    """N+Activ and substrate ties outside NWell, flattened and merged."""
    activ, psd, nwell = layer(cell, ACTIV), layer(cell, PSD), layer(cell, NWELL)
    outside = gdstk.boolean(activ, nwell, "not")
    nactiv = gdstk.boolean(outside, psd, "not")
    ties = gdstk.boolean(outside, psd, "and")
    return nactiv, ties


def samples(polygon, step=STEP):
    """Points of the polygon: its corners and a grid of step inside it."""
    (x0, y0), (x1, y1) = polygon.bounding_box()
    xs = np.arange(x0, x1 + step / 2, step)
    ys = np.arange(y0, y1 + step / 2, step)
    grid = np.array(np.meshgrid(np.minimum(xs, x1), np.minimum(ys, y1))).reshape(2, -1).T
    inside = np.array(gdstk.inside(grid, [polygon]), dtype=bool)
    return np.vstack([polygon.points, grid[inside]])


def distances(points, ties):
    """Distance of each point to the nearest tie polygon, zero inside one."""
    starts = np.vstack([tie.points for tie in ties])
    ends = np.vstack([np.roll(tie.points, -1, axis=0) for tie in ties])
    along = ends - starts
    length = np.maximum((along ** 2).sum(axis=1), 1e-30)
    found = np.empty(len(points))
    for first in range(0, len(points), 4096):
        chunk = points[first:first + 4096]
        t = ((chunk[:, None, :] - starts[None]) * along[None]).sum(axis=2) / length
        nearest = starts[None] + np.clip(t, 0, 1)[:, :, None] * along[None]
        found[first:first + 4096] = np.sqrt(((chunk[:, None, :] - nearest) ** 2).sum(axis=2)).min(axis=1)
    within = np.array(gdstk.inside(points, ties), dtype=bool)
    found[within] = 0.0
    return found


def measure(cell, limit=LIMIT, step=STEP):
    nactiv, ties = derive(cell)
    if not nactiv:
        raise ValueError(f"{cell.name}: no N+Activ outside NWell to measure")
    if not ties:
        raise ValueError(f"{cell.name}: N+Activ outside NWell but no substrate tie")
    farthest, at, far = -1.0, None, []
    for polygon in nactiv:
        points = samples(polygon, step)
        found = distances(points, ties)
        worst = int(np.argmax(found))
        if found[worst] > farthest:
            farthest, at = float(found[worst]), tuple(points[worst])
        beyond = points[found > limit]
        if len(beyond):
            centre = tuple(round(float(value), 2) for value in beyond.mean(axis=0))
            far.append(Far(float(found[worst]), centre))
    far.sort(key=lambda one: (one.centre[1], one.centre[0]))
    return Report(cell.name, farthest, at, len(nactiv), far)


def top_cell(path, name=None):
    library = gdstk.read_gds(str(path))
    tops = library.top_level()
    if name is not None:
        tops = [cell for cell in library.cells if cell.name == name]
    if len(tops) != 1:
        raise ValueError(f"{path}: {len(tops)} top cells{' named ' + name if name else ''}, wanted one")
    return tops[0]


def describe(report, limit=LIMIT):
    x, y = report.at
    verdict = "pass" if report.passed else "FAIL"
    lines = [f"{report.cell}: LU.b {verdict}: farthest N+Activ {report.farthest:.2f} um from a substrate tie "
             f"at ({x:.2f}, {y:.2f}), limit {limit:g} um, {report.shapes} N+Activ shapes sampled every {STEP:g} um"]
    for one in report.far:
        lines.append(f"  beyond {limit:g} um: part centred at ({one.centre[0]:.2f}, {one.centre[1]:.2f}), "
                     f"farthest {one.distance:.2f} um")
    return "\n".join(lines)


def main(arguments=None):
    parser = argparse.ArgumentParser(description="Distance from each part of N+Activ outside NWell to a substrate tie (LU.b).")
    parser.add_argument("gds", nargs="+", type=Path)
    parser.add_argument("--cell", help="top cell to measure; by default the file's only top cell")
    parsed = parser.parse_args(arguments)
    status = 0
    for path in parsed.gds:
        try:
            report = measure(top_cell(path, parsed.cell))
        except (OSError, RuntimeError, ValueError) as error:
            print(f"{path}: LU.b not measured: {error}")
            status = 1
            continue
        print(describe(report))
        status |= 0 if report.passed else 1
    return status


if __name__ == "__main__":
    sys.exit(main())
