import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from moiremodulator import measure  # noqa: E402

PERIOD = 976.5625e-9
CYCLES = 256
NAMES = ["first", "second"]


def figures(trace, vdd, levels):
    """Reading error of each release of rst, in % of full scale, with the worst of them."""
    time = trace["time"]
    releases = measure.crossings(time, trace["rst"], vdd / 2, rising=False)
    if len(releases) != len(levels):
        raise ValueError(f"{len(releases)} releases of rst for {len(levels)} readings")
    result = {}
    for name, release, level in zip(NAMES, releases, levels):
        # The register takes bit k at rising edge k + 1 after the release, so it is read
        # before edge k + 2.
        edges = measure.crossings(time, trace["clk"], vdd / 2, rising=True)
        edges = edges[edges > release + PERIOD / 2]
        if len(edges) < CYCLES + 1:
            raise ValueError(f"only {len(edges)} clock edges after the release of rst")
        bits = measure.bits_from_register(time, trace["q"], time, trace["clk"], vdd / 2, edges[0], CYCLES)
        reading = measure.incremental_mean(bits)
        result[f"{name}_reading"] = reading
        result[f"{name}_error_pct"] = abs(reading - level) * 100
    result["reading_error_pct"] = max(value for key, value in result.items() if key.endswith("_error_pct"))
    return result


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    vdd = float(os.environ["SIGNOFF_VDD"])
    readings = int(float(os.environ.get("SIGNOFF_READINGS", "2")))
    levels = [float(os.environ.get("SIGNOFF_FIRST", "-0.5")), float(os.environ.get("SIGNOFF_SECOND", "0.5"))]
    names = ["clk", "q", "d", "rst", "pd", "ph1", "x1p", "x1n", "x2p", "x2n"]
    trace = measure.read_wrdata(folder / "incremental.txt", names)
    for name, value in figures(trace, vdd, levels[:readings]).items():
        print(measure.figure_line(name, value))


if __name__ == "__main__":
    main()
