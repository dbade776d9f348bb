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
    trace = measure.read_wrdata(folder / "modulator_dc.txt", ["clk", "q", "ph1", "x1p", "x1n"])
    time = trace["time"]

    bits = measure.bits_from_register(time, trace["q"], time, trace["clk"], vdd / 2, time[0], CYCLES)
    mean = measure.sinc2_mean(bits)
    swing, samples = measure.sampled_swing(time, trace["x1p"] - trace["x1n"], time, trace["ph1"],
                                           vdd / 2, time[0], time[-1])

    print(measure.figure_line("mean", mean))
    print(measure.figure_line("mean_error_pct", abs(mean - level) * 100))
    print(measure.figure_line("int1_dc_swing_pct", swing / measure.FULL_SCALE * 100))
    print(measure.figure_line("swing_samples", samples))


if __name__ == "__main__":
    main()
