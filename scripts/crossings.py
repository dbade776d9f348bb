import argparse
import re
import resource
import subprocess
import sys
import time
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
LIMITS = ROOT / "signoff" / "modulator.limits.toml"

CROSSINGS = [
    {"name": "x_ss_cold_high", "title": "Slow and cold at high supply",
     "process": "ss", "vdd": 1.32, "temp": -40, "res": "wcs", "cap": "wcs", "hbt": "wcs"},
    {"name": "x_ff_hot_low", "title": "Fast and hot at low supply",
     "process": "ff", "vdd": 1.08, "temp": 125, "res": "bcs", "cap": "bcs", "hbt": "bcs"},
    {"name": "x_sf_hot_low", "title": "Slow NMOS, fast PMOS, hot at low supply",
     "process": "sf", "vdd": 1.08, "temp": 125},
    {"name": "x_fs_hot_low", "title": "Fast NMOS, slow PMOS, hot at low supply",
     "process": "fs", "vdd": 1.08, "temp": 125},
    {"name": "x_ss_cold_fast_passives", "title": "Slow and cold transistors, fast passives",
     "process": "ss", "vdd": 1.08, "temp": -40, "res": "bcs", "cap": "bcs", "hbt": "bcs"},
    {"name": "x_ff_hot_slow_passives", "title": "Fast and hot transistors, slow passives",
     "process": "ff", "vdd": 1.32, "temp": 125, "res": "wcs", "cap": "wcs", "hbt": "wcs"},
]

BENCHES = [
    ("clkgen", "clkgen_phases"),
    ("comparator", "comparator_decision"),
    ("ota1, int1_sc", "int1_loop"),
    ("ota1, int1_sc", "int1_step"),
    ("ota2, int2_sc", "int2_loop"),
    ("bias", "startup"),
    ("bias, ota1, ota2", "ota_headroom"),
    ("ota1, int1_sc", "noise"),
    ("whole loop, model", "model"),
]

UNITS = ("_ns", "_us", "_mv", "_uw", "_deg", "_uvrms", "_pct")

# DESIGN TARGETS
# Benches with no row of the specification are held to the architecture's figures.
TARGETS = {
    "clkgen_phases.nonoverlap_ns": (0.0, None, "Architecture, Timing"),
    "clkgen_phases.ph1d_fall_lag_ns": (2.0, 5.0, "Architecture, Timing"),
    "clkgen_phases.ph2d_rise_lag_ns": (10.0, 20.0, "Architecture, Timing"),
    "comparator_decision.bit_errors": (None, 0.0, "Architecture, Timing"),
    "comparator_decision.d_valid_ns": (None, 30.0, "Architecture, Timing"),
    "ota_headroom.ota1_margin_mv": (50.0, None, "Architecture, Blocks"),
    "ota_headroom.ota2_margin_mv": (50.0, None, "Architecture, Blocks"),
}


def specification_rows():
    """Rows of the locked limits that hold at every corner, keyed by figure."""
    with open(LIMITS, "rb") as handle:
        table = tomllib.load(handle)
    rows = {}
    for row in table.get("spec", []):
        if row.get("stretch") or row.get("corners") or row.get("samples"):
            continue
        rows[row["figure"]] = (row.get("min"), row.get("max"), f"specification, {row['name']}")
    return rows


def configuration(folder):
    lines = ['include = "signoff/modulator.toml"', ""]
    for crossing in CROSSINGS:
        lines += ["[[corner]]", f'name = "{crossing["name"]}"', f'process = "{crossing["process"]}"',
                  f'vdd = {crossing["vdd"]}', f'temp = {crossing["temp"]}']
        for key in ["res", "cap", "hbt"]:
            if key in crossing:
                lines.append(f'{key} = "{crossing[key]}"')
        lines.append("")
    path = folder / "crossings.toml"
    path.write_text("\n".join(lines))
    return path


def parse_output(text):
    """signoff sim lines 'BENCH CORNER: a=1, b=2' into figures, or the error it printed."""
    results = {}
    for line in text.splitlines():
        match = re.match(r"^(\w+) (\w+): (.*)$", line)
        if not match:
            continue
        bench, corner, body = match.groups()
        pairs = [re.fullmatch(r"(\w+)=(\S+)", part.strip()) for part in body.split(",")]
        if not pairs[0]:
            results[(bench, corner)] = body
            continue
        figures = {}
        for pair in pairs:
            if not pair:
                continue
            try:
                figures[pair.group(1)] = float(pair.group(2))
            except ValueError:
                pass  # a measure over several cycles prints a range, which no row reads
        results[(bench, corner)] = figures
    return results


def gate_reason(folder, bench, corner):
    """The operating-point gate's complaint in a run that printed no figure, if there is one."""
    log = folder / "sim" / "spec" / bench / corner / "run.log"
    if not log.is_file():
        return ""
    found = re.findall(r"(\S+) has only ([-0-9.e]+) mV over vdsat", log.read_text())
    if not found:
        return ""
    device, margin = min(found, key=lambda item: float(item[1]))
    return f"; operating-point gate: {device} at {float(margin):.1f} mV over vdsat (50 mV needed)"


def judge(value, low, high):
    if value != value:
        return "FAIL"
    if low is not None and value < low:
        return "FAIL"
    if high is not None and value > high:
        return "FAIL"
    return "pass"


def bound_text(low, high):
    if low is not None and high is not None:
        return f"{low:g} to {high:g}"
    if low is not None:
        return f">= {low:g}"
    return f"<= {high:g}"


def corner_text(crossing):
    passives = crossing.get("res", "typ")
    return (f"{crossing['process']}, {crossing['vdd']:.2f} V, {crossing['temp']} C, "
            f"res and cap {passives}")


def tables(results, rows, folder):
    lines = []
    failures = []
    for crossing in CROSSINGS:
        lines += [f"## {crossing['title']}", "", f"{corner_text(crossing)} (corner {crossing['name']}).", "",
                  "| Block | Bench | Figure | Value | Limit | Source of the limit | Status |",
                  "|---|---|---|---|---|---|---|"]
        for block, bench in BENCHES:
            result = results.get((bench, crossing["name"]))
            if not isinstance(result, dict):
                reason = result if isinstance(result, str) else "no result printed"
                reason = (reason + gate_reason(folder, bench, crossing["name"])).replace("|", "/")
                lines.append(f"| {block} | {bench} | - | - | - | - | FAIL: {reason} |")
                failures.append(f"{crossing['name']} {bench}: did not run")
                continue
            judged = {**{k: v for k, v in TARGETS.items() if k.startswith(bench + ".")},
                      **{k: v for k, v in rows.items() if k.startswith(bench + ".")}}
            for key, (low, high, source) in sorted(judged.items()):
                name = key.split(".", 1)[1]
                if name not in result:
                    lines.append(f"| {block} | {bench} | {name} | not printed | {bound_text(low, high)} | "
                                 f"{source} | FAIL |")
                    failures.append(f"{crossing['name']} {key}: not printed")
            for name, value in result.items():
                key = f"{bench}.{name}"
                if key in judged:
                    low, high, source = judged[key]
                    status = judge(value, low, high)
                    if status != "pass":
                        failures.append(f"{crossing['name']} {key} = {value:.4g}")
                    lines.append(f"| {block} | {bench} | {name} | {value:.4g} | {bound_text(low, high)} | "
                                 f"{source} | {status} |")
                elif name.endswith(UNITS):
                    lines.append(f"| {block} | {bench} | {name} | {value:.4g} | | | |")
            if bench == "comparator_decision":
                phases = results.get(("clkgen_phases", crossing["name"]))
                if isinstance(phases, dict) and "ph1_to_ph2d_ns" in phases and "decision_ns" in result:
                    limit = phases["ph1_to_ph2d_ns"] / 3
                    status = judge(result["decision_ns"], None, limit)
                    if status != "pass":
                        failures.append(f"{crossing['name']} comparator decision over a third of ph1 to ph2d")
                    lines.append(f"| {block} | {bench} | decision_ns against ph1 to ph2d / 3 | "
                                 f"{result['decision_ns']:.4g} | <= {limit:.4g} | Architecture, Timing | {status} |")
        lines.append("")
    return lines, failures


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--out", default=str(ROOT / "build" / "crossings"))
    parser.add_argument("--doc", default=str(ROOT / "doc" / "crossings.md"))
    parser.add_argument("--jobs", type=int, default=2)
    parser.add_argument("--render", action="store_true", help="rewrite the document from the last runs")
    args = parser.parse_args()
    folder = Path(args.out)
    folder.mkdir(parents=True, exist_ok=True)
    config = configuration(folder)

    # RUNS
    timing = folder / "timing.txt"
    if args.render:
        wall, cpu = (float(value) for value in timing.read_text().split())
        stdout = (folder / "signoff.log").read_text()
        returncode = 0
    else:
        command = ["signoff", "sim", str(config.relative_to(ROOT))] + [bench for _, bench in BENCHES]
        command += ["--corner", ",".join(crossing["name"] for crossing in CROSSINGS),
                    "--samples", "0", "-j", str(args.jobs), "--out", str(folder / "sim")]
        start = time.time()
        result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
        wall = time.time() - start
        usage = resource.getrusage(resource.RUSAGE_CHILDREN)
        cpu = usage.ru_utime + usage.ru_stime
        (folder / "signoff.log").write_text(result.stdout + result.stderr)
        timing.write_text(f"{wall} {cpu}\n")
        stdout = result.stdout
        returncode = result.returncode
    results = parse_output(stdout)

    # DOCUMENT
    body, failures = tables(results, specification_rows(), folder)
    note = [
        "# Crossing runs",
        "",
        "This file is generated by scripts/crossings.py (`make crossings`). Do not edit it by hand.",
        "",
        "Each block's shortest bench was run once, outside CI, at the crossings of process, supply, "
        "temperature and passives that the specification's ranges allow and that the locked corners "
        "do not cover. The crossing corners live only in a configuration generated under build/, which "
        "includes signoff/modulator.toml and adds them, so CI never runs them. Every figure comes from "
        "`signoff sim` with integrator 1 and bias as their extracted layouts and the other blocks as "
        "schematics (estimated wire loads), with the project's solver options, no mismatch samples, and the "
        "supply and temperature of the crossing. The model rows are the Python model with the block "
        "parameters that its bench measures at the crossing.",
        "",
        "Rows of the specification are taken from the locked limits. Benches without a row are held "
        "to the targets that the architecture states for them, and figures without a bound are listed "
        "for reference.",
        "",
        f"The runs took {wall / 60:.1f} minutes of wall time and {cpu / 60:.1f} CPU-minutes "
        f"on {args.jobs} cores of a machine shared with other simulations.",
        "",
    ]
    if failures:
        note += [f"{len(failures)} figures failed or were not measured:", ""]
        note += [f"- {failure}" for failure in failures] + [""]
    else:
        note += ["Every figure met its limit.", ""]
    doc = Path(args.doc)
    doc.write_text("\n".join(note + body).rstrip() + "\n")
    print("\n".join(note))
    print(f"wrote {doc}")
    if returncode != 0 and not failures:
        print(f"signoff sim exited {returncode}, see {folder / 'signoff.log'}", file=sys.stderr)
        return 1
    return 1 if failures else 0


if __name__ == "__main__":
    sys.exit(main())
