import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from moiremodulator.bench import Context  # noqa: E402
from moiremodulator.kit import ROOT  # noqa: E402
from moiremodulator.netlist import probe_gates  # noqa: E402

FIGURES = re.compile(r"^(phase_margin_deg|cm_phase_margin_deg) = (\S+)$")


def main():
    context = Context()
    netlist = context.netlist.read_text()
    schematic = (ROOT / "cells" / "int1.spice").read_text()

    # PROBED CELL
    # A drawn int1 arrives flat, and the schematic names its OTA devices.
    if not re.search(r"^\.subckt\s+int1\s", netlist, re.M | re.I):
        netlist += "\n" + schematic
    probed, paths = probe_gates(netlist, "int1", ["vgp", "vgn", "cmc"], schematic=schematic + "\n" + netlist)
    (context.folder / "int1_probed.spice").write_text(probed)
    models = {"xmtail": "pmos", "xminp": "pmos", "xminn": "pmos", "xmpcasn": "pmos", "xmpcasp": "pmos",
              "xmsrcn": "pmos", "xmsrcp": "pmos"}
    devices = " ".join(f"{paths[name]}.nsg13_lv_{models.get(name, 'nmos')}" for name in sorted(paths))

    # LOOP RUNS
    body = (ROOT / "benches" / "int1_loop.spice").read_text().replace("{devices}", devices)
    log = context.run("int1_loop", "int1 loop margins, phase-1 hold and phase-2 integrate", body)
    for line in log.splitlines():
        if line.startswith("phase ") or FIGURES.match(line):
            print(line)


if __name__ == "__main__":
    main()
