import dataclasses
import math
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from moiremodulator import blocks, measure, model  # noqa: E402
from moiremodulator.bench import Context  # noqa: E402

AMPLITUDE_DBFS = -3.0
SEEDS = range(8)  # the 128 in-band bins of one record leave SNDR about 0.8 dB apart between seeds
SWEEP_DBFS = (-100, -90, -80, -70, -60, -50, -40, -30, -20, -10, -6, -3, -1)

# INCREMENTAL READINGS
# The offsets are mean -+ 3 sigma of 30-sample mismatch runs at tt: ota1_offset in the
# clean-clone CI of commit ff0d93e, on the bias schematic without its pd input (mean -0.04 mV,
# sigma 0.24 mV; the datasheet's Performance gives the current run), and ota2_offset in that
# of commit a452950 (mean 0.025 mV, sigma 1.489 mV; the datasheet's Mismatch gives the current
# run). Two warm-ups give both phases of the chopper.
READING_CYCLES = 256
READING_LEVELS = (-0.9, -0.5, -0.1, 0.1, 0.5, 0.9)
OTA1_OFFSETS = (-0.75e-3, 0.67e-3)
OTA2_OFFSETS = (-4.44e-3, 4.49e-3)
WARMUPS = (16, 17)


def block_parameters(context):
    """Every block figure the model takes, from runs at this corner."""
    blocks.run_all(context, [
        ("ota_dc", "ota1 and ota2 gain and swing", blocks.ota_dc_deck()),
        ("int1_step", "int1 step for slew and settling", blocks.step_deck("int1")),
        ("int2_step", "int2 step for slew and settling", blocks.step_deck("int2")),
        ("noise", "integrator 1 noise in phase 2", blocks.noise_deck()),
        ("comparator", "comparator offset from a slow ramp", blocks.comparator_deck()),
    ])
    return read_parameters(context.folder, context.vdd)


def read_parameters(folder, vdd):
    """The block figures from the runs of block_parameters in folder."""
    parameters = blocks.ota_dc_figures(folder, (folder / "ota_dc.log").read_text())
    for integrator, ota in (("int1", "ota1"), ("int2", "ota2")):
        parameters[ota].update(blocks.step_figures(folder, integrator, vdd))
    frequency, density = blocks.noise_spectrum(folder, (folder / "noise.log").read_text())
    parameters["ota1"]["noise"] = blocks.ota1_noise_model(frequency, density)
    offset, _ = blocks.comparator_offset(folder, vdd)
    parameters["comparator"] = {"offset": offset}
    return parameters


def integrator(base, figures):
    return dataclasses.replace(base, gain=figures["gain"], tau=figures["tau"], slew_rate=figures["slew"],
                               window=figures["window"], swing=figures["swing"])


def modulator(context, parameters):
    """The model at this corner: capacitors from the netlist, the rest from the block runs."""
    loop = model.from_netlist(context.netlist.read_text(), context.cap_corner)
    noise = parameters["ota1"]["noise"]

    # The comparator's own noise is left out, because ngspice's devices are silent in a
    # transient; the summer's reset noise on its top node stands in for it.
    summer_noise = math.sqrt(blocks.ktc_variance(loop.summer.total, context.temperature))
    return dataclasses.replace(
        loop,
        first=integrator(loop.first, parameters["ota1"]),
        second=integrator(loop.second, parameters["ota2"]),
        comparator=model.Comparator(offset=parameters["comparator"]["offset"], noise=summer_noise),
        noise=model.Noise(temperature=context.temperature,
                          ota1_sampled=math.sqrt(noise["sampled"] / blocks.OSR),
                          ota1_flicker=noise["kf"]))


def print_parameters(parameters, loop):
    for number, ota in ((1, "ota1"), (2, "ota2")):
        figures = parameters[ota]
        print(measure.figure_line(f"{ota}_gain_db", 20 * math.log10(figures["gain"])))
        print(measure.figure_line(f"{ota}_swing_pct", figures["swing"] / measure.FULL_SCALE * 100))
        print(measure.figure_line(f"{ota}_slew_v_per_us", figures["slew"] * 1e-6))
        print(measure.figure_line(f"{ota}_tau_ns", figures["tau"] * 1e9))
        print(measure.figure_line(f"int{number}_window_ns", figures["window"] * 1e9))
    noise = parameters["ota1"]["noise"]
    print(measure.figure_line("ota1_white_nv_rthz", math.sqrt(noise["white"]) * 1e9))
    print(measure.figure_line("ota1_flicker_nv_rthz_1hz", math.sqrt(noise["kf"]) * 1e9))
    print(measure.figure_line("ota1_sampled_uvrms", math.sqrt(noise["sampled"] / blocks.OSR) * 1e6))
    print(measure.figure_line("comparator_offset_mv", loop.comparator.offset * 1e3))
    print(measure.figure_line("comparator_noise_uvrms", loop.comparator.noise * 1e6))
    print(measure.figure_line("k1", loop.first.k))
    print(measure.figure_line("k2", loop.second.k))
    summer = loop.summer
    print(measure.figure_line("summer_x1_weight", summer.c1 / summer.c0))
    print(measure.figure_line("summer_x2_weight", summer.c2 / summer.c0))


def sndr(loop, amplitude_dbfs):
    """Spectrum figures at one amplitude, with the noise power averaged over SEEDS."""
    tone = model.sine(amplitude_dbfs, model.TONE_BIN, model.RECORD, loop.full_scale)
    runs = [model.simulate(loop, tone, seed) for seed in SEEDS]
    spectra = [model.spectrum(run.bits, model.TONE_BIN, loop.clock) for run in runs]
    signal = np.mean([figures.signal for figures in spectra])
    noise = np.mean([figures.noise for figures in spectra])
    distortion = np.mean([figures.harmonics for figures in spectra])
    peak_x1 = max(np.max(np.abs(run.x1)) for run in runs)
    return (10 * math.log10(signal / (noise + distortion)), 10 * math.log10(signal / noise),
            10 * math.log10(distortion / signal) if distortion > 0 else None, peak_x1)


def reading_errors(loop, level):
    """Reading errors at one DC level over every pair of offsets and both chopper phases."""
    errors = []
    for first in OTA1_OFFSETS:
        for second in OTA2_OFFSETS:
            parameters = dataclasses.replace(loop, first=dataclasses.replace(loop.first, offset=first),
                                             second=dataclasses.replace(loop.second, offset=second))
            errors += [model.incremental_reading(parameters, level, READING_CYCLES, warmup).error
                       for warmup in WARMUPS]
    return np.array(errors)


def main():
    context = Context()
    parameters = block_parameters(context)
    chopped = modulator(context, parameters)
    print_parameters(parameters, chopped)

    # Integrator 1 has no chopper in the landed circuit yet, so the rows take chop low and the
    # chopped loop is printed beside them.
    loop = dataclasses.replace(chopped, chop=False)

    # -3 DBFS TONE
    sndr_db, snr_db, thd_db, peak_x1 = sndr(loop, AMPLITUDE_DBFS)
    print(measure.figure_line("snr_db", snr_db))
    if thd_db is None:
        print("thd: no harmonic rises above the noise floor")
    else:
        print(measure.figure_line("thd_db", thd_db))
    print(measure.figure_line("model_x1_peak_pct", peak_x1 / loop.full_scale * 100))
    print(measure.figure_line("sndr_db", sndr_db))
    print(measure.figure_line("sndr_chop_high_db", sndr(chopped, AMPLITUDE_DBFS)[0]))

    # AMPLITUDE SWEEP
    curve = [sndr(loop, amplitude)[0] for amplitude in SWEEP_DBFS]
    for amplitude, value in zip(SWEEP_DBFS, curve):
        print(f"sweep {amplitude:g} dBFS: sndr {value:.2f} dB")
    peak, span = model.dynamic_range(SWEEP_DBFS, curve)
    print(measure.figure_line("peak_sndr_db", peak))
    print(measure.figure_line("dynamic_range_db", span))

    # INCREMENTAL READINGS
    share = model.second_offset_error(max(map(abs, OTA2_OFFSETS)), loop.first.k, READING_CYCLES, loop.full_scale)
    print(measure.figure_line("ota2_offset_share_pct", share * 100))
    worst = 0.0
    for level in READING_LEVELS:
        errors = reading_errors(chopped, level)
        print(f"reading {level:+g}: error {errors.min() * 100:+.4f} to {errors.max() * 100:+.4f} % of full scale")
        worst = max(worst, float(np.max(np.abs(errors))))
    print(measure.figure_line("incremental_error_pct", worst * 100))


if __name__ == "__main__":
    main()
