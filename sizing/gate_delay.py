import argparse
import csv
import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from moiremodulator.kit import ROOT, corners, model_header, run_ngspice  # noqa: E402

CORNERS = ["tt", "ss_cold", "ff_hot"]
PERIOD_NS = 400
NUMBER = r"[-+]?\d+(?:\.\d*)?(?:[eE][-+]?\d+)?"

# CELLS
# Each entry: kind, NMOS width, PMOS width, channel length (um), load.
# A load "fo4" is a gate fanout of four copies of the cell itself; "0.3p" is a fixed capacitance.
CELLS = [
    ("inv", 0.5, 1.0, 0.13, "fo1"),
    ("inv", 0.5, 1.0, 0.13, "fo4"),
    ("inv", 1.0, 2.0, 0.13, "fo4"),
    ("inv", 1.0, 2.0, 0.13, "fo16"),
    ("inv", 2.0, 4.0, 0.13, "fo4"),
    ("inv", 1.0, 2.0, 0.13, "0.05p"),
    ("inv", 2.0, 4.0, 0.13, "0.1p"),
    ("inv", 2.0, 4.0, 0.13, "0.3p"),
    ("inv", 4.0, 8.0, 0.13, "0.3p"),
    ("inv", 4.0, 10.0, 0.13, "1p"),
    ("inv", 8.0, 20.0, 0.13, "1p"),
    ("nand2", 1.0, 1.0, 0.13, "fo4"),
    ("nand2", 2.0, 2.0, 0.13, "fo4"),
    ("nor2", 0.5, 2.0, 0.13, "fo4"),
    ("nor2", 1.0, 4.0, 0.13, "fo4"),
    ("inv", 2.0, 4.0, 0.3, "fo1"),
    ("inv", 0.5, 1.0, 0.5, "fo1"),
    ("inv", 0.5, 1.0, 1.0, "fo1"),
    ("inv", 0.5, 1.0, 2.0, "fo1"),
    ("inv", 0.5, 1.0, 4.0, "fo1"),
    ("inv", 0.5, 1.0, 8.0, "fo1"),
]


def label(cell):
    kind, wn, wp, length, load = cell
    return f"{kind} {wn:g}/{wp:g} L{length:g} {load}"


def gate(kind, name, inputs, out, wn, wp, length):
    """Lines for one static gate; NAND2 and NOR2 switch input a with b held at its enabling level."""
    n = f"sg13_lv_nmos w={wn}u l={length}u"
    p = f"sg13_lv_pmos w={wp}u l={length}u"
    a, b = inputs
    if kind == "inv":
        return [f"x{name}n {out} {a} 0 0 {n}", f"x{name}p {out} {a} vdd vdd {p}"]
    if kind == "nand2":
        return [f"x{name}na {out} {a} {name}s 0 {n}", f"x{name}nb {name}s {b} 0 0 {n}",
                f"x{name}pa {out} {a} vdd vdd {p}", f"x{name}pb {out} {b} vdd vdd {p}"]
    if kind == "nor2":
        return [f"x{name}na {out} {a} 0 0 {n}", f"x{name}nb {out} {b} 0 0 {n}",
                f"x{name}pb {name}s {b} vdd vdd {p}", f"x{name}pa {out} {a} {name}s vdd {p}"]
    raise ValueError(f"unknown gate {kind}")


def deck(corner):
    vdd = corner["vdd"]
    lines = [f"gate delays {corner['name']}", model_header(corner),
             "vsupply vdd 0 {vdd}",
             f"vin in 0 pulse(0 {{vdd}} 10n 0.2n 0.2n {PERIOD_NS / 2 - 0.2}n {PERIOD_NS}n)"]
    measures = []
    for index, cell in enumerate(CELLS):
        kind, wn, wp, length, load = cell
        enable = "0" if kind == "nor2" else "vdd"
        # driver: a cell-sized inverter at L 0.13 gives a realistic input edge
        driver_n, driver_p = (wn, wp) if kind == "inv" else (wn, 2 * wn)
        lines += gate("inv", f"d{index}", ("in", None), f"a{index}", driver_n, driver_p, 0.13)
        lines += gate(kind, f"u{index}", (f"a{index}", enable), f"y{index}", wn, wp, length)
        if load.startswith("fo"):
            fanout = int(load[2:])
            lines += gate(kind, f"l{index}", (f"y{index}", enable), f"z{index}",
                          fanout * wn, fanout * wp, length)
        else:
            lines.append(f"xc{index} y{index} 0 cparasitic c={load}")
        half, low, high = 0.5 * vdd, 0.1 * vdd, 0.9 * vdd
        measures += [
            f"meas tran tphl{index} trig v(a{index}) val={half} rise=1 targ v(y{index}) val={half} fall=1",
            f"meas tran tplh{index} trig v(a{index}) val={half} fall=1 targ v(y{index}) val={half} rise=1",
            f"meas tran tf{index} trig v(y{index}) val={high} fall=1 targ v(y{index}) val={low} fall=1",
            f"meas tran tr{index} trig v(y{index}) val={low} rise=1 targ v(y{index}) val={high} rise=1",
        ]
        for name in ["tphl", "tplh", "tf", "tr"]:
            measures.append(f'echo "{name}{index} = $&{name}{index}"')
    lines += [".control", "set num_threads=1", "save all",
              f"tran 0.01n {PERIOD_NS + 10}n 0 0.05n"] + measures + [".endc", ".end"]
    return "\n".join(lines) + "\n"


def parse(log):
    values = dict(re.findall(rf"^(\w+) = ({NUMBER})\s*$", log, flags=re.MULTILINE))
    rows = []
    for index, cell in enumerate(CELLS):
        row = {"cell": label(cell)}
        for name in ["tphl", "tplh", "tf", "tr"]:
            key = f"{name}{index}"
            if key not in values:
                raise RuntimeError(f"measurement {key} ({label(cell)}) is missing")
            seconds = float(values[key])
            if not 0 < seconds < PERIOD_NS / 2 * 1e-9:
                raise RuntimeError(f"measurement {key} ({label(cell)}) is out of range: {seconds}")
            row[name] = seconds * 1e9
        rows.append(row)
    return rows


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--out", default=str(ROOT / "build" / "sizing"))
    args = parser.parse_args()
    out = Path(args.out)
    out.mkdir(parents=True, exist_ok=True)

    table = {}
    for name in CORNERS:
        log = run_ngspice(deck(corners()[name]), out / "runs" / f"gates_{name}")
        table[name] = parse(log)

    with open(out / "gate_delay.csv", "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["corner", "cell", "tphl_ns", "tplh_ns", "tfall_ns", "trise_ns"])
        for name in CORNERS:
            for row in table[name]:
                writer.writerow([name, row["cell"]] + [f"{row[key]:.4g}" for key in ["tphl", "tplh", "tf", "tr"]])

    summary = ["# Gate delays (generated by sizing/gate_delay.py)", "",
               "Delays are 50% to 50% from the cell input, edges 10% to 90% at the output, in ns.",
               "Sizes are NMOS/PMOS width in um. A NAND2 or NOR2 switches one input with the other enabling.",
               "Loads foN are N copies of the cell itself, other loads are fixed capacitors.", "",
               "| Cell | tt fall / rise | ss_cold fall / rise | ff_hot fall / rise | ss_cold edges fall / rise |",
               "|---|---|---|---|---|"]
    for index, cell in enumerate(CELLS):
        cells = [f"{table[name][index]['tphl']:.3g} / {table[name][index]['tplh']:.3g}" for name in CORNERS]
        slow = table["ss_cold"][index]
        summary.append(f"| {label(cell)} | " + " | ".join(cells) + f" | {slow['tf']:.3g} / {slow['tr']:.3g} |")
    summary.append("")
    (out / "gate_delay.md").write_text("\n".join(summary))
    print(f"wrote {out / 'gate_delay.md'}")


if __name__ == "__main__":
    main()
