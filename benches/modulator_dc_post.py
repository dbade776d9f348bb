import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from moiremodulator import measure  # noqa: E402

CYCLES = 256


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    level = float(os.environ["SIGNOFF_DCIN"])
    vdd = float(os.environ["SIGNOFF_VDD"])
    trace = measure.read_wrdata(folder / "modulator_dc.txt", ["clk", "q", "d", "ph1", "ph2", "phc", "dacp", "dacn", "x1p", "x1n", "vdd", "idd"])
    time = trace["time"]
    edges = measure.last_cycles(time, trace["clk"], vdd / 2, CYCLES)
    start, stop = edges[0], edges[-1]

    # BIT STREAM
    bits = measure.bits_from_register(time, trace["q"], time, trace["clk"], vdd / 2, start, CYCLES)
    mean = measure.sinc2_mean(bits)
    print(measure.figure_line("mean", mean))
    print(measure.figure_line("mean_error_pct", abs(mean - level) * 100))

    # FIRST-INTEGRATOR SWING
    swing, samples = measure.sampled_swing(time, trace["x1p"] - trace["x1n"], time, trace["ph1"],
                                           vdd / 2, start, stop)
    print(measure.figure_line("int1_dc_swing_pct", swing / measure.FULL_SCALE * 100))
    print(measure.figure_line("swing_samples", samples))

    # BIT PATH
    changes, dip, misses, cycles = measure.bit_path(time, trace, vdd / 2, start, stop)
    print(measure.figure_line("d_changes", changes))
    print(measure.figure_line("d_dip_mv", dip * 1e3))
    print(measure.figure_line("register_misses", misses))
    print(measure.figure_line("register_cycles", cycles))

    # SUPPLY POWER
    power = measure.mean_over(time, -trace["vdd"] * trace["idd"], start, stop)
    print(measure.figure_line("supply_uw", power * 1e6))


if __name__ == "__main__":
    main()
