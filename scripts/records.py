import argparse
import os
import re
import subprocess
import sys
import time
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))
import model as model_bench  # noqa: E402
from moiremodulator import measure, model  # noqa: E402
from moiremodulator.bench import Context  # noqa: E402

AMPLITUDES_DBFS = tuple(range(-100, -4, 5)) + (-3, -2, -1, 0)
DC_LEVELS = np.round(np.arange(-0.95, 0.951, 0.05), 2)
DC_RECORD = 2 ** 14
OVERLOAD = {"level": 0.5, "overload": 1.2, "before": 2048, "during": 1024, "after": 4096}
PLOTS = ROOT / "doc" / "plots"


# BLOCK PARAMETERS

def block_run(corner, out):
    """Run the model bench at corner and return its run folder."""
    command = ["signoff", "sim", "signoff/modulator.toml", "model", "--corner", corner, "--out", str(out)]
    result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    folder = out / "spec" / "model" / corner
    if result.returncode != 0 or not (folder / "ota_dc.log").is_file():
        raise SystemExit(f"the model bench failed at {corner}:\n{result.stdout}{result.stderr}")
    return folder, result.stdout


def context_of(folder):
    """The bench context of a finished run folder, for the model's netlist, corner and temperature."""
    header = (folder / "header.spice").read_text()
    vdd = re.search(r"^\.param vdd=(\S+)", header, re.M)
    temperature = re.search(r"^\.temp (\S+)", header, re.M)
    if not (vdd and temperature):
        raise SystemExit(f"{folder}/header.spice holds no supply or temperature")
    os.environ.update({"SIGNOFF_DIR": str(folder), "SIGNOFF_HEADER": str(folder / "header.spice"),
                       "SIGNOFF_NETLIST": str(folder / "cells.spice"), "SIGNOFF_VDD": vdd.group(1),
                       "SIGNOFF_TEMP": temperature.group(1)})
    return Context()


# RECORDS

def amplitude_record(loop):
    rows = [(amplitude, *model_bench.sndr(loop, amplitude)[:2]) for amplitude in AMPLITUDES_DBFS]
    peak, span = model.dynamic_range([row[0] for row in rows], [row[1] for row in rows])
    return rows, peak, span


def dc_record(loop):
    """(level, sinc2 error of the last 256 bits in % of full scale, peak |x1| and |x2| in %, clipped)."""
    rows = []
    full = loop.full_scale
    for level in DC_LEVELS:
        run = model.simulate(loop, np.full(DC_RECORD, level * full), seed=1)
        error = (measure.sinc2_mean(run.bits[-256:]) - level) * 100
        x1, x2 = np.max(np.abs(run.x1)), np.max(np.abs(run.x2))
        clipped = x1 >= loop.first.swing * 0.999 or x2 >= loop.second.swing * 0.999
        rows.append((level, error, x1 / full * 100, x2 / full * 100, clipped))
    return rows


def overload_record(loop):
    """Peaks during an input beyond full scale, and the cycles the integrators take to recover.

    They have recovered once both stay within 1.1 times the peaks of a clean run of DC_RECORD
    cycles at the same level.
    """
    full = loop.full_scale
    clean = model.simulate(loop, np.full(DC_RECORD, OVERLOAD["level"] * full), seed=1)
    limit1, limit2 = 1.1 * np.max(np.abs(clean.x1)), 1.1 * np.max(np.abs(clean.x2))
    levels = ([OVERLOAD["level"]] * OVERLOAD["before"] + [OVERLOAD["overload"]] * OVERLOAD["during"]
              + [OVERLOAD["level"]] * OVERLOAD["after"])
    run = model.simulate(loop, np.array(levels) * full, seed=2)
    end = OVERLOAD["before"] + OVERLOAD["during"]
    outside = np.nonzero((np.abs(run.x1[end:]) > limit1) | (np.abs(run.x2[end:]) > limit2))[0]
    recovery = int(outside[-1]) + 1 if len(outside) else 0
    if recovery >= OVERLOAD["after"] - 256:
        recovery = None
    during = slice(OVERLOAD["before"], end)
    return {"x1_before": limit1 / 1.1 / full * 100, "x2_before": limit2 / 1.1 / full * 100,
            "x1_during": np.max(np.abs(run.x1[during])) / full * 100,
            "x2_during": np.max(np.abs(run.x2[during])) / full * 100,
            "recovery": recovery, "mean_after": measure.sinc2_mean(run.bits[-256:])}


# PLOTS

def plot_spectrum(loop, corner):
    tone = model.sine(-3.0, model.TONE_BIN, model.RECORD, loop.full_scale)
    bits = model.simulate(loop, tone, seed=0).bits
    weights = model.window(len(bits))
    power = 2 * np.abs(np.fft.rfft(bits * weights)) ** 2 / (len(bits) * np.sum(weights ** 2))
    frequency = np.arange(len(power)) * loop.clock / len(bits)
    reference = np.max(power)
    figure, axis = plt.subplots(figsize=(7, 3.2), dpi=110)
    axis.semilogx(frequency[1:], 10 * np.log10(power[1:] / reference + 1e-30), linewidth=0.5)
    axis.axvline(model.BAND, color="0.5", linestyle="--", linewidth=0.8)
    axis.set_xlim(frequency[1], loop.clock / 2)
    axis.set_ylim(-180, 5)
    axis.set_xlabel("frequency (Hz)")
    axis.set_ylabel("dB relative to the tone")
    axis.grid(alpha=0.3)
    axis.set_title(f"Model output spectrum, -3 dBFS at {frequency[model.TONE_BIN]:.0f} Hz, "
                   f"{len(bits)} samples, {corner} block parameters", fontsize=9)
    figure.tight_layout()
    figure.savefig(PLOTS / "model_spectrum.png")
    plt.close(figure)


def plot_amplitude(records):
    figure, axis = plt.subplots(figsize=(7, 3.2), dpi=110)
    for corner, (rows, _, _) in records.items():
        axis.plot([row[0] for row in rows], [row[1] for row in rows], ".-", label=corner)
    axis.axhline(86, color="0.5", linestyle="--", linewidth=0.8)
    axis.set_xlabel("input amplitude (dBFS)")
    axis.set_ylabel("SNDR in 1 kHz (dB)")
    axis.grid(alpha=0.3)
    axis.legend(fontsize=8)
    axis.set_title("Model SNDR against amplitude, block parameters of each corner", fontsize=9)
    figure.tight_layout()
    figure.savefig(PLOTS / "model_sndr_amplitude.png")
    plt.close(figure)


# REPORT

def report(results, seconds):
    lines = ["# Model records", "",
             "This file is generated by scripts/records.py (`make records`). Do not edit it by hand.", "",
             "Each record comes from the Python model, with the block parameters that the model bench "
             "measures at the corner (`signoff sim signoff/modulator.toml model --corner CORNER`, "
             "extracted int1, other blocks schematic). SNDR is the mean over eight seeds of 2^17 "
             f"samples, in the 1 kHz band. The records took {seconds / 60:.1f} minutes of wall time.", ""]
    for corner, result in results.items():
        rows, peak, span = result["amplitude"]
        lines += [f"## {corner}", "", f"Block figures: {result['figures']}", "",
                  f"Peak SNDR {peak:.1f} dB, dynamic range {span:.1f} dB.", "",
                  "| Amplitude (dBFS) | SNDR (dB) | SNR (dB) |", "|---|---|---|"]
        lines += [f"| {amplitude} | {sndr:.1f} | {snr:.1f} |" for amplitude, sndr, snr in rows]
        lines += ["", "DC inputs, 2^14 cycles each: sinc2 mean of the last 256 bits and integrator peaks.", "",
                  "| DC input (FS) | Mean error (% FS) | Peak x1 (% FS) | Peak x2 (% FS) | Clipped |",
                  "|---|---|---|---|---|"]
        lines += [f"| {level:+.2f} | {error:+.3f} | {x1:.1f} | {x2:.1f} | {'yes' if clipped else 'no'} |"
                  for level, error, x1, x2, clipped in result["dc"]]
        overload = result["overload"]
        recovery = ("did not recover within the record" if overload["recovery"] is None
                    else f"recovered {overload['recovery']} cycles after the input came back")
        lines += ["", f"Overload: {OVERLOAD['overload']} of full scale for {OVERLOAD['during']} cycles between "
                  f"runs at {OVERLOAD['level']}. Peaks of a clean run at {OVERLOAD['level']}: x1 {overload['x1_before']:.1f} %, x2 "
                  f"{overload['x2_before']:.1f} %; during: x1 {overload['x1_during']:.1f} %, x2 "
                  f"{overload['x2_during']:.1f} %. The integrators {recovery} (both back within 1.1 times "
                  f"their peaks before the overload); the sinc2 mean of the last 256 bits is "
                  f"{overload['mean_after']:.4f}.", ""]
    (ROOT / "doc" / "records.md").write_text("\n".join(lines))


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--corners", nargs="+", default=["tt", "ss_cold", "ff_hot"])
    arguments = parser.parse_args()
    started = time.time()
    out = ROOT / "build" / "records"
    results = {}
    for corner in arguments.corners:
        folder, printed = block_run(corner, out / corner)
        context = context_of(folder)
        loop = model_bench.modulator(context, model_bench.read_parameters(folder, context.vdd))
        figures = re.search(r"^model \S+: (.*)$", printed, re.M)
        results[corner] = {"figures": figures.group(1) if figures else "not printed",
                           "amplitude": amplitude_record(loop), "dc": dc_record(loop),
                           "overload": overload_record(loop)}
        if corner == arguments.corners[0]:
            plot_spectrum(loop, corner)
    plot_amplitude({corner: result["amplitude"] for corner, result in results.items()})
    report(results, time.time() - started)


if __name__ == "__main__":
    main()
