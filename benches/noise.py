import math
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from moiremodulator import blocks, measure  # noqa: E402
from moiremodulator.bench import Context  # noqa: E402
from moiremodulator.blocks import BOLTZMANN, OSR  # noqa: E402
from moiremodulator.model import capacitor_arrays  # noqa: E402


def main():
    context = Context()

    log = context.run("noise", "integrator 1 noise in phase 2", blocks.noise_deck())
    try:
        frequency, density = blocks.noise_spectrum(context.folder, log)
    except ValueError as error:
        raise SystemExit(str(error))
    direct, folded = blocks.noise_parts(frequency, density)
    ota = math.sqrt(direct + folded)

    cs1 = capacitor_arrays(context.netlist.read_text(), context.cap_corner, cells=["int1_sc"])["cs1"]
    ktc = math.sqrt(4 * BOLTZMANN * context.temperature / (cs1.capacitance * OSR))
    total = math.sqrt(ktc ** 2 + ota ** 2)

    print(measure.figure_line("ktc_uvrms", ktc * 1e6))
    print(measure.figure_line("ota_flicker_band_uvrms", math.sqrt(direct) * 1e6))
    print(measure.figure_line("ota_sampled_uvrms", math.sqrt(folded) * 1e6))
    print(measure.figure_line("cs1_units", cs1.units))
    print(measure.figure_line("inband_uvrms", total * 1e6))


if __name__ == "__main__":
    main()
