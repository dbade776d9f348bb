import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from moiremodulator import measure  # noqa: E402
from moiremodulator.bench import Context  # noqa: E402
from moiremodulator.kit import ROOT  # noqa: E402

AMPLITUDE_DBFS = -3.0
FREQUENCY = 4e3
K2 = 1 / 4
WEIGHTS = (12, 24)
CYCLES = 256
DECISION_MARGIN = 0.05  # V of u + 12 x1 + 24 x2, about 1.3 mV at the comparator
SIGNALS = ["clk", "q", "ph1", "ph2", "phc", "d", "dacp", "dacn", "inp", "inn", "x1p", "x1n", "x2p", "x2n", "yp", "yn"]
PROBES = ["v(clk)", "v(q)", "v(xdut.ph1)", "v(xdut.ph2)", "v(xdut.phc)", "v(d)", "v(xdut.xint1.xsc_dacp)", "v(xdut.xint1.xsc_dacn)", "v(inp)", "v(inn)",
          "v(xdut.x1p)", "v(xdut.x1n)", "v(xdut.x2p)", "v(xdut.x2n)", "v(xdut.yp)", "v(xdut.yn)"]


def main():
    context = Context()
    amplitude = 0.5 * measure.FULL_SCALE * 10 ** (AMPLITUDE_DBFS / 20)
    probes = " ".join(PROBES)

    # The drawn int1 comes with signoff's netlist, so the bench's own include of it is dropped.
    environment = "\n".join(line for line in (ROOT / "benches" / "modulator_env.spice").read_text().splitlines()
                            if line.strip() != ".include cells/int1.spice")
    body = f"""
{environment}
.param warmup=16 cycles=256
.param tstop={{tclock + (warmup + cycles + 1)*period}}

* SINE INPUT
vcommon common 0 pwl(0 0 {{tramp}} {{vdd/2}})
vinp inp_source common sin(0 {amplitude:.6f} {FREQUENCY:g} {{tclock}})
vinn inn_source common sin(0 {-amplitude:.6f} {FREQUENCY:g} {{tclock}})

* The script keeps the last 256 cycles.
.tran 1n {{tstop}} 0 10n

.control
set num_threads=1
save {probes}
run
wrdata modulator_sine.txt {probes}
.endc
"""
    context.run("modulator_sine", "modulator -3 dBFS sine", body)

    trace = measure.read_wrdata(context.folder / "modulator_sine.txt", SIGNALS)
    time = trace["time"]
    threshold = context.vdd / 2
    edges = measure.last_cycles(time, trace["clk"], threshold, CYCLES)
    start, stop = edges[0], edges[-1]

    # SAMPLED SWING
    x1 = trace["x1p"] - trace["x1n"]
    swing, samples = measure.sampled_swing(time, x1, time, trace["ph1"], threshold, start, stop)
    print(measure.figure_line("int1_swing_pct", swing / measure.FULL_SCALE * 100))
    print(measure.figure_line("swing_samples", samples))

    # LOOP CONSISTENCY
    # The bit decided from the samples at one falling edge is read just before the next one.
    edges = measure.crossings(time, trace["ph1"], threshold, rising=False)
    edges = edges[(edges > start) & (edges < stop)]
    sampled = {name: measure.sample_before(time, trace[name], edges, 2e-9)
               for name in ["inp", "inn", "x1p", "x1n", "x2p", "x2n"]}
    bits = (measure.sample_before(time, trace["d"], edges[1:], 2e-9) > threshold).astype(int)
    step_error, wrong, clear = measure.loop_consistency(
        (sampled["inp"] - sampled["inn"])[:-1], (sampled["x1p"] - sampled["x1n"])[:-1],
        (sampled["x2p"] - sampled["x2n"])[:-1], bits, K2, WEIGHTS, DECISION_MARGIN)
    print(measure.figure_line("x2_step_error_pct", step_error / measure.FULL_SCALE * 100))
    print(measure.figure_line("bit_errors", wrong))
    print(measure.figure_line("clear_decisions", clear))

    # BIT PATH
    changes, dip, misses, cycles = measure.bit_path(time, trace, threshold, start, stop)
    print(measure.figure_line("d_changes", changes))
    print(measure.figure_line("d_dip_mv", dip * 1e3))
    print(measure.figure_line("register_misses", misses))
    print(measure.figure_line("register_cycles", cycles))

    register = measure.bits_from_register(time, trace["q"], time, trace["clk"], threshold, start, CYCLES)
    print(measure.figure_line("mean", measure.sinc2_mean(register)))


if __name__ == "__main__":
    main()
