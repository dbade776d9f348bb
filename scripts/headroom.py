import argparse
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
PROCESSES = ["tt", "ss", "ff", "sf", "fs"]
SUPPLIES = [1.08, 1.2, 1.32]
TEMPERATURES = [-40, 27, 125]
FIGURES = ["ota1_margin_mv", "ota2_margin_mv", "vcmi_mv", "ota1_cm_offset_mv", "ota2_cm_offset_mv"]
LEAST_MARGIN_MV = 50.0


def configuration(folder):
    """A configuration beside the project's that adds one corner per process, passives typical."""
    lines = ['include = "signoff/modulator.toml"', ""]
    for process in PROCESSES:
        lines += ["[[corner]]", f'name = "grid_{process}"', f'process = "{process}"',
                  "vdd = 1.2", "temp = 27", ""]
    path = folder / "headroom.toml"
    path.write_text("\n".join(lines))
    return path


def read_run(log):
    """Figures and the device that sets each OTA's margin, from one run.log."""
    text = log.read_text()
    figures = {}
    for name in FIGURES:
        match = re.search(rf"^{name} = (\S+)\s*$", text, re.M)
        if match:
            figures[name] = float(match.group(1))
    devices = {}
    for ota in ["ota1", "ota2"]:
        match = re.search(rf"^least margin of {ota} at x{ota}\.(\w+)\.\S+ in sweep (-?1)", text, re.M)
        if match:
            side = {"1": "outp above vcm", "-1": "outp below vcm"}[match.group(2)]
            devices[ota] = f"{match.group(1)} ({side})"
    errors = re.findall(r"^Error:.*$", text, re.M)
    return figures, devices, errors


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--out", default=str(ROOT / "build" / "headroom"))
    parser.add_argument("--jobs", type=int, default=2)
    args = parser.parse_args()
    folder = Path(args.out)
    folder.mkdir(parents=True, exist_ok=True)
    config = configuration(folder)
    simulations = folder / "sim"

    command = ["signoff", "sim", str(config.relative_to(ROOT)), "ota_headroom",
               "--corner", ",".join(f"grid_{process}" for process in PROCESSES),
               "--at", "vdd=" + ",".join(str(vdd) for vdd in SUPPLIES),
               "--at", "temp=" + ",".join(str(temp) for temp in TEMPERATURES),
               "--samples", "0", "-j", str(args.jobs), "--out", str(simulations)]
    result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    (folder / "signoff.log").write_text(result.stdout + result.stderr)

    # TABLE
    rows = ["| Process | VDD (V) | T (C) | vcmi (mV) | ota1 margin (mV) | ota1 least device | "
            "ota2 margin (mV) | ota2 least device | cmc - vbn, ota1 / ota2 (mV) | Status |",
            "|---|---|---|---|---|---|---|---|---|---|"]
    failures = 0
    worst = {"ota1": None, "ota2": None}
    for process in PROCESSES:
        for vdd in SUPPLIES:
            for temp in TEMPERATURES:
                run = simulations / "spec" / "ota_headroom" / f"grid_{process}_temp_{float(temp)}_vdd_{vdd}"
                log = run / "run.log"
                figures, devices, errors = read_run(log) if log.is_file() else ({}, {}, ["no run.log"])
                missing = [name for name in FIGURES if name not in figures]
                status = "pass"
                if errors:
                    status = "ngspice error"
                    figures = {}
                elif missing:
                    status = "no figure (" + ", ".join(missing) + ")"
                elif min(figures["ota1_margin_mv"], figures["ota2_margin_mv"]) < LEAST_MARGIN_MV:
                    status = "FAIL"
                if status != "pass":
                    failures += 1
                cells = [process, f"{vdd:.2f}", str(temp)]
                cells.append(f"{figures['vcmi_mv']:.0f}" if "vcmi_mv" in figures else "-")
                for ota in ["ota1", "ota2"]:
                    name = f"{ota}_margin_mv"
                    if name in figures:
                        cells.append(f"{figures[name]:.1f}")
                        if worst[ota] is None or figures[name] < worst[ota][0]:
                            worst[ota] = (figures[name], process, vdd, temp, devices.get(ota, "-"))
                    else:
                        cells.append("-")
                    cells.append(devices.get(ota, "-"))
                if "ota1_cm_offset_mv" in figures and "ota2_cm_offset_mv" in figures:
                    cells.append(f"{figures['ota1_cm_offset_mv']:.1f} / {figures['ota2_cm_offset_mv']:.1f}")
                else:
                    cells.append("-")
                cells.append(status)
                rows.append("| " + " | ".join(cells) + " |")

    lines = ["# OTA headroom", "",
             f"Least Vds over Vdsat of every ota1 and ota2 device, outputs at vcm and at vcm plus and "
             f"minus the settled swing, limit {LEAST_MARGIN_MV:.0f} mV (schematic, passives typical).", ""]
    lines += rows + [""]
    for ota, entry in worst.items():
        if entry:
            lines.append(f"- {ota}: least {entry[0]:.1f} mV at {entry[1]}, {entry[2]} V, {entry[3]} C, {entry[4]}")
    lines.append(f"- combinations failed or not measured: {failures} of "
                 f"{len(PROCESSES) * len(SUPPLIES) * len(TEMPERATURES)}")
    table = folder / "headroom.md"
    table.write_text("\n".join(lines) + "\n")
    print("\n".join(lines))
    print(f"wrote {table}")
    if result.returncode != 0:
        print(f"signoff sim exited {result.returncode}, see {folder / 'signoff.log'}", file=sys.stderr)
        return 1
    return 1 if failures else 0


if __name__ == "__main__":
    sys.exit(main())
