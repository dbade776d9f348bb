import dataclasses
import sys
import tomllib
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from moiremodulator import blocks, measure, model  # noqa: E402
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
.param warmup=8 cycles=256
.param tstop={{tclock + (warmup + cycles + 1)*period}}

* SINE INPUT
vcommon common 0 pwl(0 0 {{tramp}} {{vdd/2}})
vinp inp_source common sin(0 {amplitude:.6f} {FREQUENCY:g} {{tclock}})
vinn inn_source common sin(0 {-amplitude:.6f} {FREQUENCY:g} {{tclock}})

* The script keeps the last 256 cycles. The step cap is that of the DC runs.
.tran 1n {{tstop}} 0 16n

.control
set num_threads=1
save {probes}
run
wrdata modulator_sine.txt {probes}
.endc
"""
    # The block runs for the model replay go beside the long run.
    logs = blocks.run_all(context, [
        ("modulator_sine", "modulator -3 dBFS sine", body),
        ("ota_dc", "ota1 and ota2 gain and swing", blocks.ota_dc_deck()),
        ("int1_step", "int1 step for slew and settling", blocks.step_deck("int1")),
    ])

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

    # MODEL REPLAY
    # A replay of a loop that lost its decisions or its bits would agree with a broken loop,
    # so it is compared only when every loop and bit-path row of the window holds.
    broken = loop_faults({"x2_step_error_pct": step_error / measure.FULL_SCALE * 100, "bit_errors": wrong,
                          "d_changes": changes, "register_misses": misses})
    figures = blocks.ota_dc_figures(context.folder, logs["ota_dc"])["ota1"]
    figures.update(blocks.step_figures(context.folder, "int1", context.vdd))
    loop = model.from_netlist(context.netlist.read_text(), context.cap_corner)
    first = dataclasses.replace(loop.first, gain=figures["gain"], tau=figures["tau"], slew_rate=figures["slew"],
                                window=figures["window"], swing=figures["swing"])
    loop = dataclasses.replace(loop, first=first)
    u = (sampled["inp"] - sampled["inn"])[:-1]
    transistor = sampled["x1p"] - sampled["x1n"]
    replayed = model.replay_first_integrator(loop, u, bits, transistor[0])
    closed = model.simulate(loop, u)
    np.savetxt(context.folder / "model_replay.txt", np.column_stack([transistor, replayed]),
               header="x1 sampled before ph1 falls, transistors and model replay (V)")
    transistor_peak = np.max(np.abs(transistor[1:]))
    replay_peak = np.max(np.abs(replayed[1:]))
    print(measure.figure_line("model_int1_swing_pct", replay_peak / measure.FULL_SCALE * 100))
    print(measure.figure_line("model_closed_loop_swing_pct", np.max(np.abs(closed.x1)) / measure.FULL_SCALE * 100))
    print(measure.figure_line("model_worst_cycle_error_pct",
                              np.max(np.abs(replayed - transistor)) / measure.FULL_SCALE * 100))
    if broken:
        print("model_error_pct not given, the loop fails: " + ", ".join(broken))
    else:
        print(measure.figure_line("model_error_pct", abs(replay_peak - transistor_peak) / transistor_peak * 100))


def loop_faults(figures):
    """Loop and bit-path figures of the window beyond their rows' limits in signoff/modulator.toml."""
    with open(ROOT / "signoff" / "modulator.toml", "rb") as handle:
        rows = tomllib.load(handle)["spec"]
    faults = []
    for name, value in figures.items():
        limits = [row["max"] for row in rows if row["figure"] == f"modulator_sine.{name}"]
        if not limits:
            raise ValueError(f"no row of signoff/modulator.toml judges modulator_sine.{name}")
        if value > min(limits):
            faults.append(f"{name} {value:g} (at most {min(limits):g})")
    return faults


if __name__ == "__main__":
    main()
