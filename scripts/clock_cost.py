#!/usr/bin/env python3
"""Short whole-modulator run that reports ngspice's time-point counts and the points per clock phase."""
import argparse
import re
import resource
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "scripts"))
from points_per_phase import histogram, profile, read_columns, report  # noqa: E402

PROBES = ["clk", "xdut.ph1", "xdut.ph2", "xdut.ph1d", "xdut.ph2d"]
NAMES = ["clk", "ph1", "ph2", "ph1d", "ph2d"]
COUNTS = ["Total iterations", "Accepted timepoints", "Rejected timepoints", "Total analysis time (seconds)"]


def short_deck(warmup, cycles, step_cap):
    """benches/modulator_dc.sp with fewer cycles, ngspice statistics and the clock probes."""
    text = (ROOT / "benches" / "modulator_dc.sp").read_text()
    if step_cap:
        text, found = re.subn(r"^\.tran 1n \{tstop\} 0 \S+$", f".tran 1n {{tstop}} 0 {step_cap}", text, flags=re.MULTILINE)
        if found != 1:
            sys.exit("benches/modulator_dc.sp: no '.tran 1n {tstop} 0 CAP' line")
    lines = text.splitlines()
    if not lines[0].strip():
        sys.exit("benches/modulator_dc.sp has no title line")
    lines[0] = lines[0] + ", short run for time-point counts"
    text = "\n".join(lines) + "\n"
    text, found = re.subn(r"^\.param warmup=\d+ cycles=\d+$", f".param warmup={warmup} cycles={cycles}",
                          text, flags=re.MULTILINE)
    if found != 1:
        sys.exit("benches/modulator_dc.sp: no '.param warmup=N cycles=N' line")
    text = text.replace("* The script keeps the last 256 cycles.\n", "")
    probes = " ".join(f"v({probe})" for probe in PROBES)
    control = (".control\nset num_threads=1\n"
               f"save {probes}\nrun\nrusage all\nwrdata points.txt {probes}\n.endc\n")
    text, found = re.subn(r"^\.control$.*?^\.endc$\n", control, text, flags=re.MULTILINE | re.DOTALL)
    if found != 1:
        sys.exit("benches/modulator_dc.sp: no .control block")
    return text


def short_config(clkgen, deck, options):
    """signoff/modulator.toml with another clock generator, solver options and the short bench."""
    text = (ROOT / "signoff" / "modulator.toml").read_text()
    if options:
        text, found = re.subn(r'^options = ".*"$', f'options = "{options}"', text, flags=re.MULTILINE)
        if found != 1:
            sys.exit("signoff/modulator.toml: no [spice] options line")
    text, found = re.subn(r'^schematic = "cells/clkgen\.spice"$', f'schematic = "{clkgen}"', text,
                          flags=re.MULTILINE)
    if found != 1:
        sys.exit("signoff/modulator.toml: no clkgen schematic line")
    return text + f'\n[[bench]]\nname = "modulator_short"\ndeck = "{deck}"\n'


def ngspice_count():
    """ngspice processes on the machine, this run's included."""
    count = 0
    for status in Path("/proc").glob("[0-9]*/comm"):
        try:
            count += status.read_text().strip() == "ngspice"
        except OSError:
            pass
    return count


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--clkgen", default="cells/clkgen.spice", help="clock generator netlist, from the root")
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--step-cap", default="", help="largest time step in place of the deck's, e.g. 16n")
    parser.add_argument("--options", default="", help="solver options in place of the configuration's")
    parser.add_argument("--warmup", type=int, default=4)
    parser.add_argument("--cycles", type=int, default=24)
    parser.add_argument("--out", default="build/clock_cost")
    args = parser.parse_args()

    out = ROOT / args.out
    out.mkdir(parents=True, exist_ok=True)
    if not (ROOT / args.clkgen).is_file():
        sys.exit(f"no clock generator at {args.clkgen}")
    deck = out / "modulator_short.sp"
    deck.write_text(short_deck(args.warmup, args.cycles, args.step_cap))
    config = out / "short.toml"
    config.write_text(short_config(args.clkgen, deck.relative_to(ROOT).as_posix(), args.options))

    # RUN
    busy_before = ngspice_count()
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    run = subprocess.run(["signoff", "sim", str(config.relative_to(ROOT)), "modulator_short",
                          "--corner", args.corner, "--out", str((out / "run").relative_to(ROOT))],
                         cwd=ROOT, capture_output=True, text=True)
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    busy_after = ngspice_count()
    folder = out / "run" / "spec" / "modulator_short" / args.corner
    log = folder / "run.log"
    if not log.is_file():
        sys.exit(f"signoff sim wrote no log:\n{run.stdout}{run.stderr}")
    text = log.read_text()
    values = {}
    for name in COUNTS:
        found = re.search(rf"^{re.escape(name)} = ([0-9.eE+-]+)", text, flags=re.MULTILINE)
        if not found:
            sys.exit(f"{log}: no '{name}' line, the run did not finish")
        values[name] = float(found.group(1))

    # COUNTS
    vdd = float(re.search(r"^\.param vdd=([0-9.]+)", (folder / "run.sp").read_text(), flags=re.MULTILINE).group(1))
    time, traces = read_columns(folder / "points.txt", NAMES)
    simulated_us = time[-1] * 1e6
    cpu = (after.ru_utime + after.ru_stime) - (before.ru_utime + before.ru_stime)
    print(f"clock generator {args.clkgen}, corner {args.corner}, {simulated_us:.1f} us simulated")
    if args.options:
        print(f"  solver options: {args.options}")
    if args.step_cap:
        print(f"  step cap: {args.step_cap}")
    for name in COUNTS:
        print(f"  {name}: {values[name]:g}")
    print(f"  CPU of the run: {cpu:.1f} s, {cpu / simulated_us:.2f} s per simulated us")
    print(f"  ngspice processes on the machine: {busy_before} before, {busy_after} after the run")

    # PROFILE
    start = time[-1] - (args.cycles - 1) * 976.5625e-9
    report(profile(time, traces, vdd / 2, start, args.cycles - 2), args.cycles - 2)
    for direction, bins, counts in histogram(time, traces, vdd / 2, start, args.cycles - 2, 0.5e-9):
        print(f"points per cycle after clk {direction}, 0.5 ns bins")
        print("  " + " ".join(f"{b * 1e9:+.1f}:{c:.1f}" for b, c in zip(bins, counts) if c >= 0.5))


if __name__ == "__main__":
    main()
