import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from moiremodulator import blocks, measure  # noqa: E402


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    vdd = float(os.environ["SIGNOFF_VDD"])
    offset, count = blocks.comparator_offset(folder, vdd)
    print(measure.figure_line("offset_mv", offset * 1e3))
    print(measure.figure_line("decisions", count))


if __name__ == "__main__":
    main()
