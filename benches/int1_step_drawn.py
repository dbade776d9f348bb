import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
sys.path.insert(0, str(Path(__file__).resolve().parent))
import int1_step_post  # noqa: E402
from moiremodulator import phases  # noqa: E402
from moiremodulator.bench import Context  # noqa: E402
from moiremodulator.kit import ROOT  # noqa: E402
from moiremodulator.model import capacitor_arrays, wire_loads  # noqa: E402

TABLE = ROOT / "benches" / "int1_phases.csv"
PERIOD = 1 / 1.024e6
CLOCK_START = 0.25e-6
CLOCK_EDGE = 1e-9  # int1_step.sp's clock edge; the table counts from its middle
DRIVER = 100  # Ohm


def main():
    context = Context()

    # CLOCK PHASES
    # The phases are rebuilt from clkgen_phases at this corner, so the deck holds no clkgen.
    try:
        table = phases.read_table(TABLE, context.corner)
    except ValueError as error:
        raise SystemExit(str(error))
    clock = phases.sources(table, PERIOD, CLOCK_START + CLOCK_EDGE / 2, DRIVER)

    # NEXT STAGE
    cells = (ROOT / "cells" / "int2_sc.spice").read_text() + (ROOT / "cells" / "summer.spice").read_text()
    arrays = capacitor_arrays(cells, context.cap_corner, cells=["int2_sc", "summer"])
    int2_wires = wire_loads(cells, "int2_sc")
    summer_wires = wire_loads(cells, "summer")
    values = {
        "cs2": arrays["cs2"].capacitance,
        "c0": arrays["c0"].capacitance,
        "c1": arrays["c1"].capacitance,
        "c2": arrays["c2"].capacitance,
        "wire_top": arrays["cpar"].capacitance,
        "wire_bot2": int2_wires["botp"],
        "wire_top2": int2_wires["topp"],
        "wire_b1": summer_wires["b1p"],
    }
    print(f"next stage: Cs2 {arrays['cs2'].units} and C1 {arrays['c1'].units} units a side, "
          f"{values['cs2'] * 1e15:.1f} and {values['c1'] * 1e15:.1f} fF")

    # DECK
    int1_step_post.write_probes(context.netlist, context.folder / "int1_stack.ctl",
                                context.folder / "int1_stack.json")
    parameters = [f".param period = {PERIOD:.9g}", f".param tclock = {CLOCK_START:g}"]
    parameters += [f".param {name} = {value:.6g}" for name, value in values.items()]
    body = "\n".join([
        "* CLOCK AND LOADS",
        *parameters,
        "",
        "* CLOCK PHASES",
        clock,
        (ROOT / "benches" / "int1_step_drawn.spice").read_text(),
    ])
    try:
        context.run("int1_step", "int1 step on drawn cells: +FS input with the bit at -FS, a 2 FS step at ph2d", body)
    except RuntimeError as error:
        raise SystemExit(str(error))

    # FIGURES
    int1_step_post.main()


if __name__ == "__main__":
    main()
