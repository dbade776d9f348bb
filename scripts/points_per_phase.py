#!/usr/bin/env python3
"""Count a transient run's accepted time points per clock cycle and per phase window."""
import argparse
import sys

import numpy as np

# WINDOWS
# Each window runs from one clock event to the next one in the cycle. An event is
# a signal name and its crossing direction at half the supply.
EVENTS = [("clk", "fall"), ("ph1d", "fall"), ("ph2", "rise"), ("ph2d", "rise"),
          ("clk", "rise"), ("ph2", "fall"), ("ph1", "rise")]


def read_columns(path, names):
    """Time and one trace per name from an ngspice wrdata file (time, value pairs)."""
    try:
        data = np.loadtxt(path, ndmin=2)
    except (OSError, ValueError) as error:
        sys.exit(f"cannot read {path}: {error}")
    if data.shape[0] < 2 or data.shape[1] != 2 * len(names):
        sys.exit(f"{path}: {data.shape[1]} columns, expected {2 * len(names)} for {' '.join(names)}")
    step = np.diff(data[:, 0])
    if np.any(step < 0):
        sys.exit(f"{path}: time runs backwards")
    # At a source's breakpoint ngspice can accept two points within 1e-15 s, which wrdata prints
    # with one time; each printed time counts once.
    data = data[np.concatenate([[True], step > 0])]
    return data[:, 0], {name: data[:, 2 * index + 1] for index, name in enumerate(names)}


def crossings(time, trace, level, direction):
    """Interpolated times where the trace crosses level in the given direction."""
    above = trace > level
    if direction == "rise":
        index = np.nonzero(~above[:-1] & above[1:])[0]
    else:
        index = np.nonzero(above[:-1] & ~above[1:])[0]
    fraction = (level - trace[index]) / (trace[index + 1] - trace[index])
    return time[index] + fraction * (time[index + 1] - time[index])


def profile(time, traces, level, start, cycles):
    """Points per window for each whole cycle that begins at a falling clock edge after start."""
    falls = crossings(time, traces["clk"], level, "fall")
    falls = falls[falls >= start]
    if len(falls) < cycles + 1:
        sys.exit(f"only {max(len(falls) - 1, 0)} whole cycles after {start:g} s, {cycles} wanted")
    edges = {event: crossings(time, traces[event[0]], level, event[1]) for event in EVENTS}
    table = []
    for number in range(cycles):
        begin, end = falls[number], falls[number + 1]
        marks = [begin]
        for event in EVENTS[1:]:
            later = edges[event][(edges[event] > marks[-1]) & (edges[event] < end)]
            if len(later) == 0:
                sys.exit(f"cycle at {begin:g} s has no {event[0]} {event[1]}")
            marks.append(later[0])
        marks.append(end)
        counts = [int(np.count_nonzero((time >= a) & (time < b))) for a, b in zip(marks[:-1], marks[1:])]
        table.append(counts)
    return np.array(table)


def histogram(time, traces, level, start, cycles, width):
    """Mean points per cycle in bins of width seconds after each clock edge."""
    rows = []
    for direction in ("fall", "rise"):
        edges = crossings(time, traces["clk"], level, direction)
        edges = edges[edges >= start][:cycles]
        bins = np.arange(-2e-9, 40e-9 + width, width)
        counts = np.zeros(len(bins) - 1)
        for edge in edges:
            counts += np.histogram(time - edge, bins=bins)[0]
        rows.append((direction, bins, counts / len(edges)))
    return rows


def report(table, cycles):
    labels = [f"{a[0]} {a[1]} to {b[0]} {b[1]}" for a, b in zip(EVENTS, EVENTS[1:] + [("clk", "fall")])]
    print(f"points per cycle over {cycles} cycles")
    for label, column in zip(labels, table.T):
        print(f"  {label:24s} {column.mean():7.1f}  (min {column.min()}, max {column.max()})")
    print(f"  {'total':24s} {table.sum(axis=1).mean():7.1f}")


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("file", help="wrdata output with time, value column pairs")
    parser.add_argument("--names", nargs="+", required=True,
                        help="vector names in the file's order; needs clk ph1 ph2 ph1d ph2d")
    parser.add_argument("--vdd", type=float, required=True)
    parser.add_argument("--start", type=float, default=0.0, help="first counted clock fall after this time (s)")
    parser.add_argument("--cycles", type=int, default=8)
    parser.add_argument("--bin", type=float, default=0.5e-9, help="histogram bin (s), 0 for none")
    args = parser.parse_args()

    missing = {"clk", "ph1", "ph2", "ph1d", "ph2d"} - set(args.names)
    if missing:
        sys.exit(f"--names lacks {' '.join(sorted(missing))}")
    time, traces = read_columns(args.file, args.names)
    level = args.vdd / 2

    report(profile(time, traces, level, args.start, args.cycles), args.cycles)

    if args.bin > 0:
        for direction, bins, counts in histogram(time, traces, level, args.start, args.cycles, args.bin):
            print(f"points per cycle after clk {direction}, {args.bin * 1e9:g} ns bins")
            busy = [(b, c) for b, c in zip(bins, counts) if c >= 0.5]
            print("  " + " ".join(f"{b * 1e9:+.1f}:{c:.1f}" for b, c in busy))


if __name__ == "__main__":
    main()
