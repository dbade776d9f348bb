import json
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from moiremodulator import measure  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
RUNS = Path(sys.argv[1]) if len(sys.argv) > 1 else ROOT / "build" / "signoff" / "modulator" / "spec"
OUT = ROOT / "doc" / "plots"
VDD = 1.2


def sine_swing():
    folder = RUNS / "modulator_sine" / "tt"
    names = ["clk", "q", "ph1", "ph2", "phc", "d", "dacp", "dacn", "inp", "inn", "x1p", "x1n", "x2p", "x2n",
             "yp", "yn"]
    trace = measure.read_wrdata(folder / "modulator_sine.txt", names)
    time = trace["time"]
    edges = measure.last_cycles(time, trace["clk"], VDD / 2, 256)
    window = (time >= edges[0]) & (time <= edges[-1])
    falls = measure.crossings(time, trace["ph1"], VDD / 2, rising=False)
    falls = falls[(falls > edges[0]) & (falls < edges[-1])]
    full = measure.FULL_SCALE
    x1 = (trace["x1p"] - trace["x1n"]) / full * 100
    x2 = (trace["x2p"] - trace["x2n"]) / full * 100
    u = (trace["inp"] - trace["inn"]) / full * 100

    figure, axis = plt.subplots(figsize=(7, 3.2), dpi=110)
    micro = (time[window] - edges[0]) * 1e6
    axis.plot((falls - edges[0]) * 1e6, measure.sample_before(time, u, falls, 2e-9), color="0.6",
              linewidth=1, label="input u, sampled")
    axis.plot(micro, x1[window], color="tab:blue", linewidth=0.4, alpha=0.5, label="x1, continuous")
    axis.plot((falls - edges[0]) * 1e6, measure.sample_before(time, x1, falls, 2e-9), ".",
              color="tab:blue", markersize=2.5, label="x1, sampled before ph1 falls")
    axis.plot((falls - edges[0]) * 1e6, measure.sample_before(time, x2, falls, 2e-9), ".",
              color="tab:orange", markersize=2.5, label="x2, sampled")
    axis.set_xlabel("time in the 256-cycle window (us)")
    axis.set_ylabel("% of full scale")
    axis.set_ylim(-110, 110)
    axis.grid(alpha=0.3)
    axis.legend(fontsize=7, loc="upper right", ncol=2)
    axis.set_title("-3 dBFS, 4 kHz sine at tt (extracted int1, other blocks schematic)", fontsize=9)
    figure.tight_layout()
    figure.savefig(OUT / "sine_swing.png")


def startup():
    folder = RUNS / "startup" / "tt"
    names = ["vdd", "ph1", "x1p", "x1n", "x2p", "x2n", "ramp_bias", "warm_bias"]
    trace = measure.read_wrdata(folder / "startup.txt", names)
    time = trace["time"] * 1e6
    figure, (top, bottom) = plt.subplots(2, 1, figsize=(7, 4), dpi=110, sharex=True)
    top.plot(time, np.abs(trace["ramp_bias"]) * 1e6, label="reference, supply ramp")
    top.plot(time, np.abs(trace["warm_bias"]) * 1e6, label="reference, released from zero current")
    top.set_ylabel("core current (uA)")
    top.legend(fontsize=7)
    top.grid(alpha=0.3)
    bottom.plot(time, trace["vdd"], color="0.5", label="vdd")
    bottom.plot(time, (trace["x1p"] + trace["x1n"]) / 2, label="x1 common mode")
    bottom.plot(time, (trace["x2p"] + trace["x2n"]) / 2, label="x2 common mode")
    bottom.set_xlabel("time (us)")
    bottom.set_ylabel("V")
    bottom.legend(fontsize=7)
    bottom.grid(alpha=0.3)
    figure.suptitle("Start-up at tt (extracted int1, other blocks schematic)", fontsize=9)
    figure.tight_layout()
    figure.savefig(OUT / "startup.png")


def replay():
    data = np.loadtxt(RUNS / "modulator_sine" / "tt" / "model_replay.txt", ndmin=2)
    if data.shape[1] != 2:
        raise SystemExit("model_replay.txt must hold two columns")
    transistor, replayed = data.T / measure.FULL_SCALE * 100
    figure, (top, bottom) = plt.subplots(2, 1, figsize=(7, 4), dpi=110, sharex=True,
                                         gridspec_kw={"height_ratios": [3, 1]})
    cycles = np.arange(len(transistor))
    top.plot(cycles, transistor, ".", markersize=3, label="transistors (x1 sampled before ph1 falls)")
    top.plot(cycles, replayed, linewidth=0.8, label="model replay of the same input and bits")
    top.set_ylabel("x1 (% of full scale)")
    top.legend(fontsize=7)
    top.grid(alpha=0.3)
    bottom.plot(cycles, replayed - transistor, linewidth=0.8, color="tab:red")
    bottom.set_ylabel("difference (%)")
    bottom.set_xlabel("cycle of the 256-cycle window")
    bottom.grid(alpha=0.3)
    figure.suptitle("First integrator, transistors against the model at tt (extracted int1)", fontsize=9)
    figure.tight_layout()
    figure.savefig(OUT / "model_replay.png")


def integrator_step():
    folder = RUNS / "int1_step" / "tt"
    names = ["x1p", "x1n", "ph1", "ph2", "ph2d"]
    for device in json.loads((folder / "int1_stack.json").read_text())["devices"]:
        names += [f"{device}_vds", f"{device}_vdsat"]
    trace = measure.read_wrdata(folder / "int1_step.txt", names)
    time = trace["time"]
    edge = measure.crossings(time, trace["ph2d"], VDD / 2, rising=True)
    edge = edge[edge > time[0] + 2e-9][0]
    window = (time > edge - 20e-9) & (time < edge + 200e-9)
    x1 = (trace["x1p"] - trace["x1n"]) * 1e3
    figure, axis = plt.subplots(figsize=(7, 3.2), dpi=110)
    axis.plot((time[window] - edge) * 1e9, x1[window], linewidth=0.8, label="x1 (differential)")
    axis.plot((time[window] - edge) * 1e9, trace["ph2d"][window] * 100 - 250, color="0.6", linewidth=0.8,
              label="ph2d (scaled)")
    axis.set_xlabel("time from ph2d rising (ns)")
    axis.set_ylabel("mV")
    axis.grid(alpha=0.3)
    axis.legend(fontsize=7)
    axis.set_title("Integrator 1 step of 2 FS at the Cs1 bottom plates, tt (extracted int1)", fontsize=9)
    figure.tight_layout()
    figure.savefig(OUT / "int1_step.png")


if __name__ == "__main__":
    OUT.mkdir(parents=True, exist_ok=True)
    sine_swing()
    startup()
    replay()
    integrator_step()
