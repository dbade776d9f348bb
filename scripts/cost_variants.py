#!/usr/bin/env python3
"""Where a whole-modulator run spends its time points: the short cost deck with blocks replaced by ideal ones.

The deck and netlist come from a run folder of scripts/clock_cost.py (run.sp and cells.spice). Each
edit below replaces one part of the circuit or the run by an ideal stand-in; the copy is simulated by
ngspice alone and its accepted points a cycle are counted as scripts/clock_cost.py counts them. The
stand-ins exist only in these build copies, to apportion the cost among the blocks; none of them is
part of the product.
"""
import argparse
import os
import re
import resource
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "scripts"))
from clock_cost import NAMES  # noqa: E402
from points_per_phase import profile, read_columns, report  # noqa: E402

COUNTS = ["Total iterations", "Accepted timepoints", "Rejected timepoints"]

# PHASE TIMING
# 50 % points in ns after clk rises and 10-90 % edge times of the landed clock generator at tt:
# (starts low, first edge, its edge time, second edge, its edge time). ph1, ph1d, ph2 and ph2d are
# read from a clock_cost.py run; that run does not save phc and phs, so they are placed from
# their NOR inputs (both rise after ph1 falls, phc falls as ph2 rises, phs as ph2d rises).
HALF = 488.28
PHASES = {
    "u1": (True, 4.47, 0.6, HALF + 0.46, 0.43),      # ph1
    "u1d": (True, 4.78, 0.26, HALF + 3.92, 0.34),    # ph1d
    "u2": (False, 0.73, 0.4, HALF + 4.66, 0.46),     # ph2
    "u2d": (False, 0.25, 0.28, HALF + 18.74, 0.59),  # ph2d
    "uc": (True, HALF + 0.75, 0.3, HALF + 4.8, 0.3),   # phc
    "us": (True, HALF + 0.75, 0.3, HALF + 18.9, 0.3),  # phs
}
DRIVERS = """bph1 ph1 vss v=v(vdd,vss)*v(u1)
bph1b ph1b vss v=v(vdd,vss)*(1-v(u1))
bph1d ph1d vss v=v(vdd,vss)*v(u1d)
bph1db ph1db vss v=v(vdd,vss)*(1-v(u1d))
bph2 ph2 vss v=v(vdd,vss)*v(u2)
bph2b ph2b vss v=v(vdd,vss)*(1-v(u2))
bph2d ph2d vss v=v(vdd,vss)*v(u2d)
bph2db ph2db vss v=v(vdd,vss)*(1-v(u2d))
bphc phc vss v=v(vdd,vss)*v(uc)
bphs phs vss v=v(vdd,vss)*v(us)
rclk clk vss 1meg
"""
HEADER = ".subckt clkgen vdd vss clk ph1 ph1b ph1d ph1db ph2 ph2b ph2d ph2db phc phs\n"


def pulse_clock(scale):
    """Phases from pulse sources: every corner of a pulse is a breakpoint of the simulator."""
    lines = [HEADER, "* stand-in: pulse-source phases at the tt timing, edges scaled by "
             f"{scale:g}\n", ".param r0={tclock+0.5n} p={period}\n"]
    for unit, (low_first, first, rise, second, fall) in PHASES.items():
        rise, fall = rise * scale, fall * scale
        delay = first - rise / 2
        width = (second - fall / 2) - (delay + rise)
        low, high = (0, 1) if low_first else (1, 0)
        lines.append(f"v{unit} {unit} 0 pulse({low} {high} {{r0+{delay:.4f}n}} {rise:.4f}n {fall:.4f}n "
                     f"{width:.4f}n {{p}})\n")
    return "".join(lines) + DRIVERS + ".ends clkgen\n"


def smooth_clock(scale):
    """Phases as tanh edges of time, with no breakpoints; the 10-90 % time of a tanh edge is 2.2 tau."""
    lines = [HEADER, f"* stand-in: smooth phases at the tt timing, edges scaled by {scale:g}\n",
             ".param r0={tclock+0.5n} p={period}\n"]
    cycle = "(time-r0-p*floor((time-r0+100n)/p))"
    for unit, (low_first, first, rise, second, fall) in PHASES.items():
        tau1, tau2 = rise * scale / 2.2, fall * scale / 2.2
        high = (f"0.5*(1+tanh(({cycle}-{first}n)/{tau1:.4f}n))"
                f"*0.5*(1-tanh(({cycle}-{second}n)/{tau2:.4f}n))")
        lines.append(f"b{unit} {unit} 0 v={high if low_first else f'(1-{high})'}\n")
    return "".join(lines) + DRIVERS + ".ends clkgen\n"


IDEAL_COMPARATOR = """.subckt comparator vdd vss yp yn phc phs d db
* stand-in: the sign of yp - yn, sampled while phs is high
bsign sign 0 v=0.5+0.5*tanh(1e4*(v(yp)-v(yn)))
ssample sign hold phs vss sample
.model sample sw vt=0.6 vh=0.1 ron=100 roff=1e12
chold hold 0 1p
bd d vss v=v(vdd,vss)*v(hold)
bdb db vss v=v(vdd,vss)*(1-v(hold))
.ends comparator
"""

IDEAL_OTA = """.subckt {name} vdd vss inp inn outp outn cmc vbp vbn vcp vcn
* stand-in: one pole, 60 dB, 13 MHz gain-bandwidth, output common mode at vdd/2
gd 0 vd inp inn 1m
rd vd 0 1meg
cd vd 0 12p
bop outp vss v=v(vdd,vss)/2+v(vd)/2
bon outn vss v=v(vdd,vss)/2-v(vd)/2
.ends {name}
"""

SWITCH_GATES = {"ph1", "ph1b", "ph1d", "ph1db", "ph2", "ph2b", "ph2d", "ph2db",
                "dacp", "dacpb", "dacn", "dacnb", "rst", "rstb"}


def replace_subckt(text, name, new):
    """text with the subcircuit name replaced by new, or new appended where text has none."""
    pattern = re.compile(rf"^\.subckt {re.escape(name)} .*?^\.ends {re.escape(name)}\n", re.M | re.S)
    if not pattern.search(text):
        return text + "\n" + new
    return pattern.sub(lambda _: new, text, count=1)


def charge_free_switches(text, cells):
    """MOS switches on the phases or the DAC drives in the named cells as conductances with no charge."""
    out, inside, count = [], None, 0
    for line in text.splitlines():
        opened = re.match(r"^\.subckt (\S+)", line)
        if opened:
            inside = opened.group(1)
        elif line.startswith(".ends"):
            inside = None
        fields = line.split()
        if (inside in cells and len(fields) > 5 and fields[0].lower().startswith("x")
                and fields[5] in ("sg13_lv_nmos", "sg13_lv_pmos") and fields[2] in SWITCH_GATES):
            width = float(re.search(r"\bw=([0-9.]+)u", line).group(1))
            drain, gate, source = fields[1], fields[2], fields[3]
            if fields[5] == "sg13_lv_nmos":
                on = f"{width * 0.4e-3:.4g}*0.5*(1+tanh((v({gate},vss)-0.6)/0.05))"
            else:
                on = f"{width * 0.2e-3:.4g}*0.5*(1+tanh((0.6-v({gate},vss))/0.05))"
            out.append(f"b{fields[0]} {drain} {source} i=v({drain},{source})*{on}")
            count += 1
        else:
            out.append(line)
    if count == 0:
        sys.exit(f"no switch found in {sorted(cells)}")
    return "\n".join(out) + "\n"


def apply(edit, run, cells):
    """One named edit of the deck (run) or the netlist (cells)."""
    key, _, value = edit.partition("=")
    if key == "register":
        run, found = re.subn(r"^xreg .*$", "* register left out", run, flags=re.M)
        if found != 1:
            sys.exit("run.sp: no xreg line")
    elif key == "pulse_clock":
        cells = replace_subckt(cells, "clkgen", pulse_clock(float(value or 1)))
    elif key == "smooth_clock":
        cells = replace_subckt(cells, "clkgen", smooth_clock(float(value or 1)))
    elif key == "comparator":
        cells = replace_subckt(cells, "comparator", IDEAL_COMPARATOR)
    elif key == "int1_schematic":
        for name in ("int1", "ota1", "int1_sc"):
            text = (ROOT / "cells" / f"{name}.spice").read_text()
            cells = replace_subckt(cells, name, text if text.endswith("\n") else text + "\n")
    elif key == "ota":
        for name in value.split("+"):
            cells = replace_subckt(cells, name, IDEAL_OTA.format(name=name))
    elif key == "switches":
        cells = charge_free_switches(cells, set(value.split("+")))
    elif key == "cap":
        run, found = re.subn(r"^\.tran 1n \{tstop\} 0 \S+$", f".tran 1n {{tstop}} 0 {value}", run, flags=re.M)
        if found != 1:
            sys.exit("run.sp: no '.tran 1n {tstop} 0 CAP' line")
    elif key == "option":
        # ngspice keeps the first of two settings of one option, so a set one is replaced
        name = value.split("=")[0]
        line = re.search(r"^\.option .*$", run, flags=re.M)
        if not line:
            sys.exit("run.sp: no .option line")
        options, found = re.subn(rf"(?<=\s){re.escape(name)}=\S+", value, line.group(0))
        if not found:
            options = f"{options} {value}"
        run = run[:line.start()] + options + run[line.end():]
    elif key == "dcin":
        run, found = re.subn(r"^\.param dcin=.*$", f".param dcin={value}", run, flags=re.M)
        if found != 1:
            sys.exit("run.sp: no '.param dcin=' line")
    else:
        sys.exit(f"unknown edit '{edit}'")
    return run, cells


# THE TABLE OF doc/simulation_cost.md, SIXTH ROUND
IDEAL = ["smooth_clock", "comparator", "register"]
TABLE = [
    ("register", ["register"]),
    ("comparator", ["comparator"]),
    ("pulse_clock", ["pulse_clock"]),
    ("smooth_clock", ["smooth_clock"]),
    ("smooth_ideal", IDEAL),
    ("smooth_ideal_ota", IDEAL + ["int1_schematic", "ota=ota1+ota2"]),
    ("smooth_ideal_ota_cap64", IDEAL + ["int1_schematic", "ota=ota1+ota2", "cap=64n"]),
    ("pulse_ideal", ["pulse_clock", "comparator", "register"]),
    ("pulse_ideal_x3", ["pulse_clock=3", "comparator", "register"]),
    ("pulse_ideal_x05", ["pulse_clock=0.5", "comparator", "register"]),
    ("sw_int1", IDEAL + ["int1_schematic", "ota=ota1+ota2", "switches=int1_sc"]),
    ("sw_all", IDEAL + ["int1_schematic", "ota=ota1+ota2", "switches=int1_sc+int2_sc+summer"]),
    ("smooth_ideal_ota_trtol14", IDEAL + ["int1_schematic", "ota=ota1+ota2", "option=trtol=14"]),
    ("smooth_ideal_ota_trtol56", IDEAL + ["int1_schematic", "ota=ota1+ota2", "option=trtol=56"]),
    ("smooth_ideal_ota_reltol1e-3", IDEAL + ["int1_schematic", "ota=ota1+ota2", "option=reltol=1e-3"]),
]


def run_variant(base, out, edits, cycles):
    """Simulate one variant and print its counts and points per phase window."""
    for name in ("run.sp", "cells.spice"):
        if not (base / name).is_file():
            sys.exit(f"{base}: no {name}")
    run, cells = (base / "run.sp").read_text(), (base / "cells.spice").read_text()
    for edit in edits:
        run, cells = apply(edit, run, cells)
    out.mkdir(parents=True, exist_ok=True)
    (out / "run.sp").write_text(run)
    (out / "cells.spice").write_text(cells)
    kit = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2" / "libs.tech" / "ngspice" / ".spiceinit"
    if not kit.is_file():
        sys.exit(f"no {kit}")
    shutil.copy(kit, out / ".spiceinit")

    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    done = subprocess.run(["ngspice", "-b", "run.sp"], cwd=out, capture_output=True, text=True,
                          env={**os.environ, "PDK": "ihp-sg13g2"})
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    (out / "run.log").write_text(done.stdout + done.stderr)
    values = {}
    for name in COUNTS:
        found = re.search(rf"^{re.escape(name)} = ([0-9.eE+-]+)", done.stdout, flags=re.M)
        if not found:
            sys.exit(f"{out / 'run.log'}: no '{name}' line, the run did not finish")
        values[name] = float(found.group(1))
    cpu = (after.ru_utime + after.ru_stime) - (before.ru_utime + before.ru_stime)
    print(f"{out.name}: {' '.join(edits) or 'no edit'}", flush=True)
    for name in COUNTS:
        print(f"  {name}: {values[name]:g}")
    print(f"  CPU of the run: {cpu:.1f} s")

    vdd = float(re.search(r"^\.param vdd=([0-9.]+)", run, flags=re.M).group(1))
    time, traces = read_columns(out / "points.txt", NAMES)
    start = time[-1] - (cycles - 1) * 976.5625e-9
    report(profile(time, traces, vdd / 2, start, cycles - 2), cycles - 2)
    sys.stdout.flush()


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("base", help="run folder of scripts/clock_cost.py, with run.sp and cells.spice")
    parser.add_argument("out", help="folder for this variant, or for every variant of the table with --table")
    parser.add_argument("edits", nargs="*", help="register, pulse_clock[=k], smooth_clock[=k], comparator, "
                        "int1_schematic, ota=ota1+ota2, switches=int1_sc+int2_sc+summer, cap=64n, dcin=0, "
                        "option=trtol=14 (set on the deck's .option line)")
    parser.add_argument("--table", action="store_true", help="run the variants of the cost record one after another")
    parser.add_argument("--cycles", type=int, default=24, help="counted cycles of the base deck")
    args = parser.parse_args()
    base, out = Path(args.base), Path(args.out)
    if args.table:
        if args.edits:
            sys.exit("--table takes no edits")
        for name, edits in TABLE:
            run_variant(base, out / name, edits, args.cycles)
    else:
        run_variant(base, out, args.edits, args.cycles)


if __name__ == "__main__":
    main()
