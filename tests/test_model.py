import importlib.util
import math
from dataclasses import replace
from pathlib import Path

import numpy as np
import pytest

from moiremodulator import model

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).resolve().parent / "cases"
FS = model.FULL_SCALE
MINUS_3_DBFS = FS * 10 ** (-3 / 20)


def cells(*names):
    return "\n".join((ROOT / "cells" / f"{name}.spice").read_text() for name in names)


def four_khz(count):
    return MINUS_3_DBFS * np.sin(2 * np.pi * np.arange(count) / 256)


# IDEAL LOOP

def test_ideal_loop_swings_at_minus_3_dbfs():
    run = model.simulate(model.ideal(), four_khz(2 ** 17))
    assert 0.27 < np.max(np.abs(run.x1)) / FS < 0.31
    assert 0.18 < np.max(np.abs(run.x2)) / FS < 0.22
    assert set(np.unique(run.bits)) == {-1.0, 1.0}

    # a bench window, 256 cycles after 16 of warm-up
    window = model.simulate(model.ideal(), four_khz(16 + 256))
    assert 0.22 < np.max(np.abs(window.x1[16:])) / FS < 0.31


def test_ideal_loop_sqnr_with_the_tone_in_band():
    run = model.simulate(model.ideal(), model.sine(-3, model.TONE_BIN, model.RECORD))
    figures = model.spectrum(run.bits, model.TONE_BIN)
    assert figures.sndr_db > 100
    assert figures.snr_db > 110
    assert figures.signal == pytest.approx(0.5 * 10 ** (-3 / 10), rel=0.01)


def test_ideal_loop_holds_dc_inputs():
    for level, x1_peak, x2_peak in [(0.5, 1 / 6, 1 / 24), (-0.5, 1 / 6, 1 / 24), (0.9, 0.25, 0.46)]:
        run = model.simulate(model.ideal(), np.full(20000, level * FS))
        assert np.max(np.abs(run.x1)) / FS == pytest.approx(x1_peak, abs=0.01)
        assert np.max(np.abs(run.x2)) / FS == pytest.approx(x2_peak, abs=0.01)
        assert np.mean(run.bits) == pytest.approx(level, abs=1e-3)


def test_summer_with_one_c1_unit_is_unstable():
    run = model.simulate(model.ideal({"c1": 1}), model.sine(-3, model.TONE_BIN, model.RECORD))
    assert model.spectrum(run.bits, model.TONE_BIN).sndr_db < 40


# REPLAY

def test_replay_of_the_loops_own_bits_matches_exactly():
    parameters = model.ideal()
    u = four_khz(300)
    run = model.simulate(parameters, u)
    replayed = model.replay_first_integrator(parameters, u, run.bits, run.x1[0])
    assert len(replayed) == len(u) + 1
    assert np.array_equal(replayed[:-1], run.x1)

    start = 100
    tail = model.replay_first_integrator(parameters, u[start:], run.bits[start:], run.x1[start])
    assert np.array_equal(tail[:-1], run.x1[start:])

    doubled = replace(parameters, first=replace(parameters.first, sampling=2 * parameters.first.sampling))
    wrong = model.replay_first_integrator(doubled, u, run.bits, run.x1[0])
    assert np.max(np.abs(wrong)) > 1.5 * np.max(np.abs(run.x1))


def test_replay_takes_0_1_bits_and_rejects_garbled_input():
    parameters = model.ideal()
    u = np.array([0.1, -0.2, 0.3])
    replayed = model.replay_first_integrator(parameters, u, [1, 0, 1], 0.05)
    k1 = 1 / 6
    expected = [0.05]
    for sample, bit in zip(u, [1, -1, 1]):
        expected.append(expected[-1] + k1 * (sample - bit * FS))
    assert replayed == pytest.approx(expected, abs=1e-15)
    with pytest.raises(ValueError):
        model.replay_first_integrator(parameters, u, [1, 0], 0.0)
    with pytest.raises(ValueError):
        model.replay_first_integrator(parameters, [0.1, np.nan, 0.2], [1, 0, 1], 0.0)
    with pytest.raises(ValueError):
        model.replay_first_integrator(parameters, [], [], 0.0)


# INTEGRATOR

def test_finite_gain_against_the_formula_and_first_order():
    k, gain = 1 / 6, 100.0
    alpha, k_eff = model.finite_gain(k, gain)
    assert alpha == pytest.approx((1 + 1 / gain) / (1 + (1 + k) / gain), rel=1e-12)
    assert k_eff == pytest.approx(k / (1 + (1 + k) / gain), rel=1e-12)
    assert 1 - alpha == pytest.approx(k / gain, rel=0.02)
    assert 1 - k_eff / k == pytest.approx((1 + k) / gain, rel=0.02)
    assert model.finite_gain(k, math.inf) == (1.0, k)

    # the parasitic fraction adds to the loss terms
    alpha_p, k_eff_p = model.finite_gain(k, gain, parasitic=0.5)
    assert alpha_p == pytest.approx((1 + 1.5 / gain) / (1 + (1.5 + k) / gain), rel=1e-12)
    assert k_eff_p < k_eff

    integrator = model.Integrator(2e-12, 12e-12, gain=gain)
    for x, drive in [(0.1, 0.2), (-0.1, -0.2), (0.1, -0.3)]:
        assert integrator.step(x, drive) == pytest.approx(alpha * x + k_eff * drive, rel=1e-12)
    with pytest.raises(ValueError):
        model.finite_gain(k, 0.0)


def test_settling_linear_slewing_and_cut_short():
    tau, slew_rate = 10e-9, 5e6  # slew_rate * tau = 50 mV
    for sign in [1, -1]:
        small = model.settling_error(sign * 0.01, tau, slew_rate, 100e-9)
        assert small == pytest.approx(sign * 0.01 * math.exp(-10), rel=1e-9)

        # 0.5 V slews for 90 ns, then 60 ns of linear settling of 50 mV
        large = model.settling_error(sign * 0.5, tau, slew_rate, 150e-9)
        assert large == pytest.approx(sign * 0.05 * math.exp(-6), rel=1e-9)

        # the window ends while it slews
        cut = model.settling_error(sign * 0.5, tau, slew_rate, 50e-9)
        assert cut == pytest.approx(sign * (0.5 - slew_rate * 50e-9), rel=1e-12)

    # both branches meet at slew_rate * tau
    edge = slew_rate * tau
    assert model.settling_error(edge * (1 + 1e-9), tau, slew_rate, 80e-9) == pytest.approx(
        model.settling_error(edge, tau, slew_rate, 80e-9), rel=1e-6)

    assert model.settling_error(0.5, 0.0, math.inf, 100e-9) == 0.0
    assert model.settling_error(0.5, 0.0, slew_rate, 50e-9) == pytest.approx(0.25)
    assert model.settling_error(0.5, 0.0, slew_rate, 200e-9) == 0.0

    integrator = model.Integrator(2e-12, 12e-12, tau=tau, slew_rate=slew_rate, window=50e-9)
    assert integrator.step(0.1, -6 * 0.5) == pytest.approx(0.1 - 0.25, rel=1e-9)


def test_clipping_at_the_swing_both_signs():
    integrator = model.Integrator(2e-12, 12e-12, swing=0.2)
    assert integrator.step(0.19, 0.6) == 0.2
    assert integrator.step(-0.19, -0.6) == -0.2
    assert integrator.step(0.05, 0.3) == pytest.approx(0.1)
    assert model.clip(-0.5, 0.2) == -0.2


def test_parameters_reject_impossible_values():
    with pytest.raises(ValueError):
        model.Integrator(0.0, 12e-12)
    with pytest.raises(ValueError):
        model.Integrator(2e-12, 12e-12, tau=-1e-9)
    with pytest.raises(ValueError):
        model.Summer(25e-15, 0.0, 600e-15)


# NOISE

def test_ktc_in_band_power_for_a_long_record():
    count, temperature, capacitance = 2 ** 22, 398.15, 2e-12
    sequence = model.ktc_noise(capacitance, temperature, count, np.random.default_rng(5))
    expected = 4 * model.BOLTZMANN * temperature / (capacitance * model.OSR)
    assert math.sqrt(model.band_power(sequence)) == pytest.approx(math.sqrt(expected), rel=0.03)


def test_sampled_ota_noise_in_band_power():
    sequence = model.sampled_noise(4e-6, 2 ** 22, np.random.default_rng(6))
    assert math.sqrt(model.band_power(sequence)) == pytest.approx(4e-6, rel=0.03)


def test_flicker_in_band_power_and_slope():
    coefficient = 2e-12
    count = model.RECORD
    sequence = model.flicker_noise(coefficient, count, np.random.default_rng(7))
    spacing = model.CLOCK / count
    last = int(model.BAND / spacing)
    integral = coefficient * math.log((last + 0.5) * spacing / (0.5 * spacing))
    assert model.band_power(sequence) == pytest.approx(integral, rel=0.03)
    assert model.flicker_power(coefficient, count) == pytest.approx(integral, rel=1e-12)

    # a 1/f density: bin power times bin number stays flat
    power = 2 * np.abs(np.fft.rfft(sequence)) ** 2 / count ** 2
    bins = np.arange(4, last + 1)
    assert power[bins] * bins / coefficient == pytest.approx(np.ones(len(bins)), rel=0.01)

    assert model.flicker_coefficient(4e-6) * math.log(1000) == pytest.approx(16e-12)


def test_ktc_through_the_loop():
    parameters = replace(model.ideal(), noise=model.Noise(temperature=300.0))
    count, tone = 2 ** 19, 4 * model.TONE_BIN
    run = model.simulate(parameters, model.sine(-3, tone, count), seed=11)
    noise = 4 * model.BOLTZMANN * 300.0 / (parameters.first.sampling * model.OSR)
    expected = 10 * math.log10(0.5 * MINUS_3_DBFS ** 2 / noise)
    assert model.spectrum(run.bits, tone).snr_db == pytest.approx(expected, abs=1.0)


def test_seeded_runs_repeat_and_seeds_differ():
    noise = model.Noise(temperature=300.0, ota1_sampled=4e-6, ota1_flicker=2e-12, ota2=1e-5)
    parameters = replace(model.ideal(), noise=noise, comparator=model.Comparator(offset=1e-3, noise=1e-4))
    u = model.sine(-3, 5, 4096)
    first, again = model.simulate(parameters, u, seed=3), model.simulate(parameters, u, seed=3)
    other = model.simulate(parameters, u, seed=4)
    assert np.array_equal(first.bits, again.bits) and np.array_equal(first.x1, again.x1)
    assert not np.array_equal(first.x1, other.x1)


# OFFSETS AND CHOPPING

def with_offsets(parameters, first=0.0, second=0.0, chop=True):
    return replace(parameters, chop=chop, first=replace(parameters.first, offset=first),
                   second=replace(parameters.second, offset=second))


def test_step_carries_the_ota_error_at_input_and_output():
    integrator = model.Integrator(2e-12, 12e-12)
    assert integrator.step(0.1, 0.2, 0.003, -0.003) == pytest.approx(0.097 + 0.197 / 6 - 0.003, rel=1e-12)
    assert integrator.step(0.1, 0.2, -0.003, 0.003) == pytest.approx(0.103 + 0.203 / 6 + 0.003, rel=1e-12)
    assert integrator.step(0.1, 0.2) == integrator.step(0.1, 0.2, 0.0, 0.0) == pytest.approx(0.1 + 0.2 / 6)
    with pytest.raises(ValueError):
        model.Integrator(2e-12, 12e-12, offset=math.nan)


def test_chop_signs():
    assert model.chop_signs(5).tolist() == [1, -1, 1, -1, 1]
    assert model.chop_signs(3, chop=False).tolist() == [1, 1, 1]


def test_held_in_reset_the_outputs_show_only_the_ota_errors():
    u = np.zeros(8)
    reset = np.ones(8, dtype=bool)
    chopped = model.simulate(with_offsets(model.ideal(), 2e-3, -5e-3), u, reset=reset)
    assert chopped.x1[1:].tolist() == pytest.approx([2e-3, -2e-3, 2e-3, -2e-3, 2e-3, -2e-3, 2e-3], abs=1e-15)
    assert chopped.x2[1:] == pytest.approx(np.full(7, -5e-3), abs=1e-15)
    steady = model.simulate(with_offsets(model.ideal(), 2e-3, -5e-3, chop=False), u, reset=reset)
    assert steady.x1[1:] == pytest.approx(np.full(7, 2e-3), abs=1e-15)


def test_chopping_removes_ota1_offset_from_the_mean():
    level = 0.3
    u = np.full(20000, level * FS)
    # 6 mV is 0.01 of full scale
    for offset in [6e-3, -6e-3]:
        plain = model.simulate(with_offsets(model.ideal(), offset, chop=False), u)
        assert np.mean(plain.bits) == pytest.approx(level + offset / FS, abs=2e-4)
        chopped = model.simulate(with_offsets(model.ideal(), offset), u)
        assert np.mean(chopped.bits) == pytest.approx(level, abs=2e-4)

    # the loop shapes ota2's offset away in a free-running mean
    second = model.simulate(with_offsets(model.ideal(), second=6e-3), u)
    assert np.mean(second.bits) == pytest.approx(level, abs=2e-4)


def test_chopping_moves_ota1_flicker_out_of_band():
    noise = model.Noise(ota1_flicker=model.flicker_coefficient(100e-6))
    tone = model.sine(-3, model.TONE_BIN, model.RECORD)
    plain = replace(model.ideal(), noise=noise, chop=False)
    chopped = replace(plain, chop=True)
    plain_snr = model.spectrum(model.simulate(plain, tone, seed=2).bits, model.TONE_BIN).snr_db
    chopped_snr = model.spectrum(model.simulate(chopped, tone, seed=2).bits, model.TONE_BIN).snr_db
    assert plain_snr < 80
    assert chopped_snr > plain_snr + 20


# RESET

def test_reset_restarts_the_loop_from_empty_integrators():
    level, warmup, count = 0.37, 37, 200
    reset = np.zeros(warmup + 1 + count, dtype=bool)
    reset[warmup] = True
    run = model.simulate(model.ideal(), np.full(len(reset), level * FS), reset=reset)
    fresh = model.simulate(model.ideal(), np.full(count, level * FS))
    assert abs(run.x1[warmup]) > 0 and abs(run.x2[warmup]) > 0
    assert run.x1[warmup + 1] == 0.0 and run.x2[warmup + 1] == 0.0
    assert np.array_equal(run.bits[warmup + 1:], fresh.bits)
    assert np.array_equal(run.x2[warmup + 1:], fresh.x2)


def test_reset_must_match_the_input():
    with pytest.raises(ValueError):
        model.simulate(model.ideal(), np.zeros(10), reset=np.zeros(9, dtype=bool))
    with pytest.raises(ValueError):
        model.simulate(model.ideal(), np.zeros(3), reset=[0, 2, 1])


# INCREMENTAL READING

@pytest.mark.parametrize("level", [-0.9, -0.5, 0.1, 0.5, 0.9])
def test_incremental_reading_of_the_ideal_loop(level):
    reading = model.incremental_reading(model.ideal(), level)
    assert len(reading.bits) == 256
    # 0.46 x 24 x 2 / (256 x 255)
    assert abs(reading.error) < 3.4e-4
    assert reading.value == pytest.approx(level + reading.error, abs=1e-15)


@pytest.mark.parametrize("level", [-0.5, 0.1, 0.5])
def test_ota2_offset_in_a_reading_against_its_formula(level):
    clean = model.incremental_reading(model.ideal(), level).error
    for offset in [0.05, -0.05]:
        expected = model.second_offset_error(offset, 1 / 6, 256)
        assert expected == pytest.approx(12 * offset / FS / 255, rel=1e-12)
        error = model.incremental_reading(with_offsets(model.ideal(), second=offset), level).error
        assert error - clean == pytest.approx(expected, rel=0.1)


@pytest.mark.parametrize("warmup", [16, 17])
def test_ota1_offset_in_a_reading_needs_the_chopper(warmup):
    # 3 mV is 0.5 % of full scale
    for offset in [3e-3, -3e-3]:
        plain = model.incremental_reading(with_offsets(model.ideal(), offset, chop=False), 0.5, warmup=warmup)
        assert plain.error == pytest.approx(offset / FS, rel=0.1)
        chopped = model.incremental_reading(with_offsets(model.ideal(), offset), 0.5, warmup=warmup)
        assert abs(chopped.error) < 3.4e-4


def test_model_bench_reads_every_offset_pair_and_chopper_phase():
    spec = importlib.util.spec_from_file_location("model_bench", ROOT / "benches" / "model.py")
    bench = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(bench)
    errors = bench.reading_errors(model.ideal(), 0.5)
    assert len(errors) == 8
    assert np.max(np.abs(errors)) < 1e-3

    # ota2's offsets alone, unshaped, set the spread: ota1 first, then ota2, then the warm-up
    shift = model.second_offset_error(bench.OTA2_OFFSETS[1] - bench.OTA2_OFFSETS[0], 1 / 6, 256)
    assert np.max(errors) - np.min(errors) == pytest.approx(shift, rel=0.2)
    by_second = errors.reshape(2, 2, 2)
    assert np.all(by_second[:, 1, :] > by_second[:, 0, :])


def test_incremental_reading_refuses_impossible_requests():
    for level in [1.0, -1.2, math.nan]:
        with pytest.raises(ValueError):
            model.incremental_reading(model.ideal(), level)
    with pytest.raises(ValueError):
        model.incremental_reading(model.ideal(), 0.5, count=1)
    with pytest.raises(ValueError):
        model.incremental_reading(model.ideal(), 0.5, warmup=-1)
    with pytest.raises(ValueError):
        model.second_offset_error(1e-3, 0.0, 256)


# SPECTRUM

def test_spectrum_of_a_sine_in_white_noise():
    count, tone = 2 ** 20, 8 * model.TONE_BIN
    samples = np.arange(count)
    clean = model.sine(-3, tone, count, 1.0)
    for sigma in [1e-3, 1e-4]:
        noisy = clean + np.random.default_rng(8).normal(0, sigma, count)
        expected = 10 * math.log10(0.5 * 10 ** (-3 / 10) / (sigma ** 2 / model.OSR))
        figures = model.spectrum(noisy, tone)
        assert figures.snr_db == pytest.approx(expected, abs=0.5)
        assert figures.sndr_db == pytest.approx(expected, abs=0.5)

    # The harmonic stands well above the noise of its own bins, so their cross term stays small.
    third = 10 ** (-90 / 20) * 10 ** (-3 / 20)
    distorted = noisy + third * np.sin(2 * np.pi * 3 * tone * samples / count)
    figures = model.spectrum(distorted, tone)
    assert figures.thd_db == pytest.approx(-90, abs=0.5)
    assert figures.snr_db == pytest.approx(expected, abs=0.5)
    combined = -10 * math.log10(10 ** (-expected / 10) + 10 ** (-90 / 10))
    assert figures.sndr_db == pytest.approx(combined, abs=0.5)

    # a second harmonic of -80 dBc in the other order of size
    second = 10 ** (-80 / 20) * 10 ** (-3 / 20)
    figures = model.spectrum(distorted + second * np.sin(2 * np.pi * 2 * tone * samples / count), tone)
    assert figures.thd_db == pytest.approx(10 * math.log10(1e-8 + 1e-9), abs=0.5)


def test_spectrum_rejects_garbled_input():
    with pytest.raises(ValueError):
        model.spectrum([], model.TONE_BIN)
    garbled = model.sine(-3, model.TONE_BIN, model.RECORD)
    garbled[100] = np.nan
    with pytest.raises(ValueError):
        model.spectrum(garbled, model.TONE_BIN)
    with pytest.raises(ValueError):
        model.spectrum(np.zeros(model.RECORD), model.TONE_BIN)
    for bin_outside in [3, 200]:
        with pytest.raises(ValueError):
            model.spectrum(model.sine(-3, bin_outside, model.RECORD), bin_outside)


# AMPLITUDE SWEEP

def test_dynamic_range_from_a_known_sweep_in_either_order():
    amplitudes = np.arange(-100.0, 1.0, 5.0)
    sndr = np.where(amplitudes <= -5, amplitudes + 95, 60.0)
    assert model.dynamic_range(amplitudes, sndr) == pytest.approx((90.0, 90.0))
    assert model.dynamic_range(amplitudes[::-1], sndr[::-1]) == pytest.approx((90.0, 90.0))

    # above 0 dB everywhere: extrapolated at 1 dB per dB
    assert model.dynamic_range(amplitudes, sndr + 10) == pytest.approx((100.0, 100.0))
    with pytest.raises(ValueError):
        model.dynamic_range(amplitudes, np.full(len(amplitudes), -5.0))
    with pytest.raises(ValueError):
        model.dynamic_range([-10.0, -10.0], [20.0, 30.0])


def test_amplitude_sweep_of_the_ideal_loop():
    sweep = model.amplitude_sweep(model.ideal(), [-80, -40, -6], tone_bin=29, count=2 ** 16)
    assert sweep.sndr_db[0] < sweep.sndr_db[1] < sweep.sndr_db[2]
    assert sweep.peak_sndr_db == sweep.sndr_db[2] > 80
    assert sweep.dynamic_range_db == pytest.approx(-6 - (-80 - sweep.sndr_db[0]))
    assert sweep.dynamic_range_db > 100


# NETLIST

def test_capacitor_counts_of_the_project_cells():
    arrays = model.capacitor_arrays(cells("int1_sc", "int2_sc", "summer"))
    counts = [arrays[name].units for name in ["cs1", "ci1", "cs2", "ci2", "c0", "c1", "c2"]]
    assert counts == [4, 24, 2, 8, 1, 12, 24]
    unit = model.unit_capacitance(18.26e-6, 18.26e-6)
    assert unit == pytest.approx(0.5e-12, rel=0.01)
    assert arrays["cs1"].capacitance == pytest.approx(4 * unit)
    assert arrays["cpar"].capacitance == pytest.approx(8e-15)

    slow = model.capacitor_arrays(cells("int1_sc", "int2_sc", "summer"), "wcs")
    assert slow["cs1"].capacitance / arrays["cs1"].capacitance == pytest.approx(1.1, abs=0.002)

    parameters = model.from_netlist(cells("int1_sc", "int2_sc", "summer"))
    assert parameters.first.k == pytest.approx(1 / 6)
    assert parameters.second.k == pytest.approx(1 / 4)
    summer = parameters.summer
    assert (summer.c1 / summer.c0, summer.c2 / summer.c0) == pytest.approx((12, 24))


def test_netlist_with_one_c1_unit():
    text = cells("int1_sc", "int2_sc") + (CASES / "summer_c1_one_unit.spice").read_text()
    assert model.capacitor_arrays(text)["c1"].units == 1
    run = model.simulate(model.from_netlist(text), model.sine(-3, model.TONE_BIN, model.RECORD))
    assert model.spectrum(run.bits, model.TONE_BIN).sndr_db < 40


def test_netlist_errors():
    with pytest.raises(ValueError, match="no subcircuit summer"):
        model.capacitor_arrays(cells("int1_sc", "int2_sc"))

    without_c1 = "\n".join(line for line in cells("summer").splitlines() if not line.startswith("xc1"))
    with pytest.raises(ValueError, match="c1"):
        model.capacitor_arrays(cells("int1_sc", "int2_sc") + without_c1)

    lopsided = "\n".join(line for line in cells("summer").splitlines() if not line.startswith("xc2n24 "))
    with pytest.raises(ValueError, match="24 units on one side and 23"):
        model.capacitor_arrays(cells("int1_sc", "int2_sc") + lopsided)

    with pytest.raises(ValueError):
        model.capacitor_arrays(cells("int1_sc", "int2_sc", "summer"), "fast")


def test_netlist_counts_of_one_cell():
    arrays = model.capacitor_arrays(cells("int1_sc"), cells=["int1_sc"])
    assert set(arrays) == {"cs1", "ci1"}
    assert arrays["cs1"].units == 4
    with pytest.raises(ValueError):
        model.capacitor_arrays(cells("int2_sc"), cells=["int1_sc"])


def test_wire_loads_of_a_cell():
    loads = model.wire_loads(cells("int2_sc", "summer"), "int2_sc")
    assert loads["botp"] == pytest.approx(10e-15)
    assert loads["topn"] == pytest.approx(5e-15)
    assert loads["outp"] == pytest.approx(30e-15)
    text = ".subckt tiny a b vss\nxw1 a vss cparasitic c=2f\nxw2 a vss cparasitic c=3f\nxw3 b vss cparasitic c=7f\n.ends tiny\n"
    assert model.wire_loads(text, "tiny") == pytest.approx({"a": 5e-15, "b": 7e-15})


def test_wire_loads_refuse_a_load_between_two_nets():
    text = ".subckt tiny a b vss\nxw1 a b cparasitic c=2f\n.ends tiny\n"
    with pytest.raises(ValueError, match="one net's load"):
        model.wire_loads(text, "tiny")
    with pytest.raises(ValueError):
        model.wire_loads(".subckt tiny a vss\nxw1 a vss cparasitic c=two\n.ends tiny\n", "tiny")
