import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from moiremodulator import measure  # noqa: E402


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    vdd = float(os.environ["SIGNOFF_VDD"])
    trace = measure.read_wrdata(folder / "comparator_offset.txt", ["phc", "yp", "yn", "d"])
    time = trace["time"]

    # DECISIONS
    # y is read as the comparator starts to evaluate, and d just before it is reset.
    starts = measure.crossings(time, trace["phc"], vdd / 2, rising=True)
    ends = measure.crossings(time, trace["phc"], vdd / 2, rising=False)
    ends = ends[ends > starts[0]]
    count = min(len(starts), len(ends))
    y = measure.sample_before(time, trace["yp"] - trace["yn"], starts[:count], 0.1e-9)
    bits = (measure.sample_before(time, trace["d"], ends[:count], 0.2e-9) > vdd / 2).astype(int)
    print(measure.figure_line("offset_mv", measure.trip_point(y, bits) * 1e3))
    print(measure.figure_line("decisions", count))


if __name__ == "__main__":
    main()
