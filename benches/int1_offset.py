import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from moiremodulator import measure  # noqa: E402
from moiremodulator.bench import Context  # noqa: E402
from moiremodulator.kit import ROOT  # noqa: E402

PERIOD = 1 / 1.024e6
RAMP = 2e-6
CLOCK_START = 0.25e-6
WARMUP = 4
# The fit leaves out the first 48 cycles of the pattern: on the extracted int1 the drift
# still shrinks by about a tenth every four cycles there.
SKIP = 48
CYCLES = 96
EDGE = 1e-9
SIGNALS = ["ph1", "d", "x1p", "x1n"]

# After one +1, the pattern -1 -1 +1 +1 takes x1 through -k1 FS, 0, +k1 FS and 0, so that
# ota1's finite gain leaks as much one way as the other.
PATTERN = [-1, -1, 1, 1]


def bit_pattern(cycles):
    return [1] + [PATTERN[index % 4] for index in range(cycles - 1)]


def bit_sources(vdd, bits):
    """PWL sources for d and db: both low through the warm-up, then bits[n] from the middle of phase 1 of cycle WARMUP + n."""
    points = {"bit_source": [(0.0, 0.0)], "bitb_source": [(0.0, 0.0)]}
    for index, bit in enumerate(bits):
        start = CLOCK_START + (WARMUP + index + 0.25) * PERIOD
        for name, high in [("bit_source", bit > 0), ("bitb_source", bit < 0)]:
            level = vdd if high else 0.0
            if points[name][-1][1] != level:
                points[name] += [(start, points[name][-1][1]), (start + EDGE, level)]
    lines = []
    for name, values in points.items():
        pairs = " ".join(f"{time:.9g} {value:g}" for time, value in values)
        lines.append(f"v{name} {name} 0 pwl({pairs})")
    return "\n".join(lines)


def deck(vdd, bits, options=""):
    total = WARMUP + len(bits) + 1
    parameters = [
        f".param period = {PERIOD:.9g}",
        f".param tramp = {RAMP:g}",
        f".param tclock = {CLOCK_START:g}",
        f".param tsave = {CLOCK_START + (WARMUP - 1) * PERIOD:.9g}",
        f".param tstop = {CLOCK_START + total * PERIOD:.9g}",
    ]
    body = (ROOT / "benches" / "int1_offset.spice").read_text()
    if options:
        body = body.replace(".options reltol=1e-4 vntol=1e-6 abstol=1e-12", f".options {options}")
    return "\n".join(["* TIMING", *parameters, "", "* BIT PATTERN", bit_sources(vdd, bits), "", body])


def figures(folder, vdd):
    """Offset fitted over the cycles after SKIP: (offset as a fraction of full scale, k1, leak,
    the offsets of the first and second half, cycles)."""
    trace = measure.read_wrdata(Path(folder) / "int1_offset.txt", SIGNALS)
    time = trace["time"]
    edges = measure.crossings(time, trace["ph1"], vdd / 2, rising=False)
    first = CLOCK_START + (WARMUP + SKIP) * PERIOD
    edges = edges[edges > first]
    if len(edges) < CYCLES - SKIP - 1:
        raise ValueError(f"only {len(edges)} falling edges of ph1 after the warm-up")
    x1 = measure.sample_before(time, trace["x1p"] - trace["x1n"], edges, 2e-9)
    bits = (measure.sample_before(time, trace["d"], edges, 2e-9) > vdd / 2).astype(int)
    offset, k1, leak = measure.integrator_offset(x1, bits)
    half = len(x1) // 2
    halves = [measure.integrator_offset(x1[:half + 1], bits[:half + 1])[0],
              measure.integrator_offset(x1[half:], bits[half:])[0]]
    return offset, k1, leak, halves, len(x1) - 1


def main():
    context = Context()
    try:
        context.run("int1_offset", "int1 offset: zero input, bits -1 -1 +1 +1 after one +1",
                    deck(context.vdd, bit_pattern(CYCLES)))
        offset, k1, leak, halves, cycles = figures(context.folder, context.vdd)
    except (RuntimeError, ValueError, FileNotFoundError) as error:
        raise SystemExit(str(error))
    print(measure.figure_line("offset_uv", offset * measure.FULL_SCALE * 1e6))
    print(measure.figure_line("offset_pct", offset * 100))
    print(measure.figure_line("offset_first_half_uv", halves[0] * measure.FULL_SCALE * 1e6))
    print(measure.figure_line("offset_second_half_uv", halves[1] * measure.FULL_SCALE * 1e6))
    print(measure.figure_line("k1", k1))
    print(measure.figure_line("leak_pct", leak * 100))
    print(measure.figure_line("fitted_cycles", cycles))


if __name__ == "__main__":
    main()
