import json
import os
import re
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from moiremodulator import blocks, measure  # noqa: E402

# OUTPUT STACK OF OTA1
# Terminals as nets of int1: model, drain, gate, source
STACK = {
    "xmsinkp": ("sg13_lv_nmos", "xota.foldp", "vbn", "vss"),
    "xmsinkn": ("sg13_lv_nmos", "xota.foldn", "vbn", "vss"),
    "xmtrimp": ("sg13_lv_nmos", "xota.foldp", "cmc", "vss"),
    "xmtrimn": ("sg13_lv_nmos", "xota.foldn", "cmc", "vss"),
    "xmncasp": ("sg13_lv_nmos", "outp", "vcn", "xota.foldp"),
    "xmncasn": ("sg13_lv_nmos", "outn", "vcn", "xota.foldn"),
    "xmpcasp": ("sg13_lv_pmos", "outp", "vcp", "xota.topp"),
    "xmpcasn": ("sg13_lv_pmos", "outn", "vcp", "xota.topn"),
    "xmsrcp": ("sg13_lv_pmos", "xota.topp", "vbp", "vdd"),
    "xmsrcn": ("sg13_lv_pmos", "xota.topn", "vbp", "vdd"),
}
WAVES = ["x1p", "x1n", "ph1", "ph2", "ph2d"]
LEAD = blocks.LEAD


# PROBES
# In the schematic the stack devices keep their names. Extraction flattens int1 and numbers
# its devices, so there each one is found by its terminal nets, where xota/foldp becomes
# xota_foldp. Fingers in parallel share one operating point, so the first of them serves.

def subcircuits(path):
    found, name = {}, None
    text = re.sub(r"\n\+", " ", Path(path).read_text())
    for line in text.lower().split("\n"):
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        if words[0] == ".subckt":
            name = words[1]
            found[name] = []
        elif words[0] == ".ends":
            name = None
        elif name:
            found[name].append(words)
    return found


def probes(netlist):
    """{device: probe path under xint1}, and a note on those that were not found."""
    parts = subcircuits(netlist)
    int1 = parts.get("int1")
    if int1 is None or any(words[-1] == "ota1" for words in int1 if words[0].startswith("x")):
        if "ota1" not in parts:
            return {}, "the netlist holds neither an extracted int1 nor ota1"
        return {device: f"xota.{device}" for device in STACK}, ""
    found, missing = {}, []
    for device, (model, drain, gate, source) in STACK.items():
        drain, gate, source = (net.replace(".", "_") for net in (drain, gate, source))
        for words in int1:
            nodes = [word for word in words[1:] if "=" not in word]
            if len(nodes) >= 5 and nodes[4] == model and nodes[1] == gate and {nodes[0], nodes[2]} == {drain, source}:
                found[device] = words[0]
                break
        else:
            missing.append(device)
    return found, ("no device of the extracted int1 has the terminals of " + ", ".join(missing)) if missing else ""


def write_probes(netlist, script, listing):
    found, note = probes(netlist)
    columns = [f"v({name})" for name in WAVES]
    for device, path in found.items():
        inner = "n" + STACK[device][0]
        columns += [f"@n.xint1.{path}.{inner}[vds]", f"@n.xint1.{path}.{inner}[vdss]"]
    Path(script).write_text("*ng_script\nset columns = ( " + " ".join(columns) + " )\n")
    Path(listing).write_text(json.dumps({"devices": list(found), "note": note}))


# FIGURES

def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    vdd = float(os.environ["SIGNOFF_VDD"])
    listing = json.loads((folder / "int1_stack.json").read_text())
    stack = listing["devices"]
    names = [*WAVES]
    for device in stack:
        names += [f"{device}_vds", f"{device}_vdsat"]
    trace = measure.read_wrdata(folder / "int1_step.txt", names)
    time = trace["time"]
    x1 = trace["x1p"] - trace["x1n"]

    # EDGES
    # The DAC window latch switches the references before ph2d reaches mid-supply, so the value
    # before the step is read LEAD ahead of the edge. Times still count from the edge.
    edge, phase2_end, sample = blocks.step_edges(trace, vdd)

    # SETTLING
    # The search ends with phase 2, since the next stage's sampling kicks x1 early in phase 1 and
    # the hold phase then restores it. The value sampled at the end of phase 1 must still lie in
    # the band around the phase-2 value, or the step is reported as unsettled.
    settle = measure.settle_time(time, x1, edge - LEAD, phase2_end - LEAD) - LEAD
    initial = float(np.interp(edge - LEAD, time, x1))
    held = float(np.interp(phase2_end - LEAD, time, x1))
    sampled = float(measure.sample_before(time, x1, [sample], LEAD)[0])
    if abs(sampled - held) > 1e-3 * abs(held - initial):
        raise ValueError(f"x1 moves {(sampled - held) * 1e3:.3f} mV during the hold phase")

    # EXCURSION AND HEADROOM
    excursion = measure.excursion(time, x1, edge - LEAD, phase2_end, initial, held)
    print(measure.figure_line("settle_ns", settle * 1e9))
    print(measure.figure_line("excursion_mv", excursion * 1e3))
    if listing["note"]:
        print(f"headroom not measured: {listing['note']}")
        return
    window = (time >= edge - LEAD) & (time <= phase2_end)
    margins = {device: np.abs(trace[f"{device}_vds"][window]) - np.abs(trace[f"{device}_vdsat"][window])
               for device in stack}
    tightest, headroom = measure.least_margin(margins)
    print(f"least headroom in xint1.xota.{tightest}")
    print(measure.figure_line("headroom_mv", headroom * 1e3))


if __name__ == "__main__":
    if sys.argv[1:2] == ["--probes"]:
        write_probes(*sys.argv[2:5])
    else:
        main()
