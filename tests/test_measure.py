import math

import numpy as np
import pytest
from ideal_loop import second_order_from_reset

from moiremodulator import measure


def first_order_bits(u, count):
    state, bits = 0.0, []
    for _ in range(count):
        bit = 1 if state >= 0 else 0
        bits.append(bit)
        state += u - (2 * bit - 1)
    return np.array(bits)


# SINC2 MEAN

def test_sinc2_mean_rails():
    assert measure.sinc2_mean(np.ones(256, int)) == 1.0
    assert measure.sinc2_mean(np.zeros(256, int)) == -1.0
    assert measure.sinc2_mean(-np.ones(256, int)) == -1.0


def test_sinc2_mean_weights_the_middle():
    bits = np.zeros(256, int)
    bits[64:192] = 1
    # middle weights 2 * (65 + ... + 128) = 12352 of 16512
    assert measure.sinc2_mean(bits) == pytest.approx(8192 / 16512, abs=1e-12)
    assert np.mean(2 * bits - 1) == 0


@pytest.mark.parametrize("level", [-0.5, 0.1, 0.5])
def test_sinc2_mean_tracks_a_modulator(level):
    bits = first_order_bits(level, 256)
    assert measure.sinc2_mean(bits) == pytest.approx(level, abs=0.01)


@pytest.mark.parametrize("bits", [[0, 1, 2, 1], [0, 1, 1], [], [0.5, 1, 0, 1], [np.nan, 1, 0, 1]])
def test_sinc2_mean_refuses_garbled_bits(bits):
    with pytest.raises(ValueError):
        measure.sinc2_mean(np.array(bits))


# INCREMENTAL READING

def test_incremental_weights_fall_to_zero_on_the_last_bit():
    assert measure.incremental_weights(4).tolist() == [3, 2, 1, 0]
    assert measure.incremental_weights(256).sum() == 256 * 255 / 2


def test_incremental_mean_of_a_short_record():
    # weights 3 2 1 0 over 6
    assert measure.incremental_mean([1, 1, 0, 0]) == pytest.approx(4 / 6, abs=1e-12)
    assert measure.incremental_mean([0, 0, 1, 1]) == pytest.approx(-4 / 6, abs=1e-12)
    assert measure.incremental_mean([1, 1, 0, 1]) == measure.incremental_mean([1, 1, 0, 0])
    assert measure.incremental_mean([1, -1, -1, 1]) == pytest.approx(0.0, abs=1e-12)
    assert measure.incremental_mean(np.ones(256, int)) == 1.0
    assert measure.incremental_mean(np.zeros(256, int)) == -1.0


@pytest.mark.parametrize("level", [-0.9, -0.5, -0.123, 0.1, 0.5, 0.9])
def test_incremental_mean_of_the_ideal_loop(level):
    bits, x2 = second_order_from_reset(level, 256)
    reading = measure.incremental_mean(bits)
    assert abs(reading - level) < 4e-4

    # the residual is exactly what x2 holds after the last bit
    assert level - reading == pytest.approx(x2 / (256 * 255 / 2 / 24), abs=1e-12)


@pytest.mark.parametrize("bits", [[1], [], [0, 1, 2, 1], [0.5, 1, 0, 1], [np.nan, 1, 0, 1]])
def test_incremental_mean_refuses_short_or_garbled_bits(bits):
    with pytest.raises(ValueError):
        measure.incremental_mean(np.array(bits))


# SAMPLED SWING

def clocked_trace(phase1_levels, phase2_levels, period=1e-6, kick=1.0, tau=20e-9):
    """Phase 1 (clock high) first in each period; each phase settles from a kick to its level."""
    points = 400
    t = np.linspace(0, period * len(phase1_levels), points * len(phase1_levels), endpoint=False)
    clock = np.where((t % period) < period / 2, 1.2, 0.0)
    value = np.empty_like(t)
    for index, (held, integrated) in enumerate(zip(phase1_levels, phase2_levels)):
        start = index * period
        first = (t >= start) & (t < start + period / 2)
        second = (t >= start + period / 2) & (t < start + period)
        value[first] = held + kick * np.exp(-(t[first] - start) / tau)
        value[second] = integrated - kick * np.exp(-(t[second] - start - period / 2) / tau)
    return t, value, clock


def test_swing_samples_before_the_falling_edge():
    held = [0.05, -0.10, 0.08, 0.02]
    integrated = [0.20, -0.10, 0.05, 0.0]
    t, value, clock = clocked_trace(held, integrated)
    peak, count = measure.sampled_swing(t, value, t, clock, 0.6, 0, t[-1])
    assert count == 4
    assert peak == pytest.approx(0.10, abs=1e-6)
    assert np.max(np.abs(value)) > 1.0


@pytest.mark.parametrize("held", [[0.1, -0.2, 0.05], [-0.2, 0.1, 0.05], [0.05, 0.1, -0.2]])
def test_swing_picks_the_largest_magnitude_in_any_order(held):
    t, value, clock = clocked_trace(held, [0.0] * 3)
    peak, _ = measure.sampled_swing(t, value, t, clock, 0.6, 0, t[-1])
    assert peak == pytest.approx(0.2, abs=1e-6)


def test_swing_window_limits_the_samples():
    t, value, clock = clocked_trace([0.3, 0.1, 0.1], [0, 0, 0])
    peak, count = measure.sampled_swing(t, value, t, clock, 0.6, 0.9e-6, t[-1])
    assert (peak, count) == (pytest.approx(0.1, abs=1e-6), 2)


def test_swing_refuses_bad_traces():
    t, value, clock = clocked_trace([0.1, 0.1], [0, 0])
    with pytest.raises(ValueError):
        measure.sampled_swing(t, value, t, np.zeros_like(t), 0.6, 0, t[-1])
    broken = value.copy()
    broken[10] = np.nan
    with pytest.raises(ValueError):
        measure.sampled_swing(t, broken, t, clock, 0.6, 0, t[-1])
    with pytest.raises(ValueError):
        measure.sampled_swing(t[::-1], value, t, clock, 0.6, 0, t[-1])


# REGISTER BITS

def test_bits_from_register_reads_before_rising_edges():
    period = 1e-6
    pattern = [1, 0, 0, 1, 1, 0]
    t = np.linspace(0, period * 7, 7000, endpoint=False)
    clock = np.where((t % period) < period / 2, 1.2, 0.0)
    clock[t < period / 2] = 0.0  # first rising edge at 1 us
    # the register changes 5 ns after each rising edge
    slot = np.floor((t - 5e-9) / period).astype(int)
    q = np.array([1.2 * pattern[s] if 0 <= s < len(pattern) else 0.0 for s in slot])
    bits = measure.bits_from_register(t, q, t, clock, 0.6, 0.5e-6, 5)
    assert bits.tolist() == pattern[:5]
    with pytest.raises(ValueError):
        measure.bits_from_register(t, q, t, clock, 0.6, 0.5e-6, 10)


# SETTLING

def step_trace(final, tau, kick=0.0, t0=100e-9, stop=600e-9):
    t = np.linspace(0, stop, 60001)
    rise = np.clip(t - t0, 0, None)
    value = np.where(t < t0, 0.0, final * (1 - (1 + kick) * np.exp(-rise / tau)))
    return t, value, t0


@pytest.mark.parametrize("final", [0.3, -0.3])
def test_settle_time_of_a_single_pole(final):
    t, value, t0 = step_trace(final, 10e-9)
    expected = 10e-9 * math.log(1000)
    assert measure.settle_time(t, value, t0, 590e-9) == pytest.approx(expected, abs=0.2e-9)


def test_settle_time_counts_the_kick():
    t, value, t0 = step_trace(0.3, 10e-9, kick=1.0)
    expected = 1e-9 + 10e-9 * math.log(2000)
    assert measure.settle_time(t, value, t0 - 1e-9, 590e-9) == pytest.approx(expected, abs=0.2e-9)


def test_settle_time_tolerance_scales():
    t, value, t0 = step_trace(0.3, 10e-9)
    expected = 10e-9 * math.log(100)
    assert measure.settle_time(t, value, t0, 590e-9, rel_tol=1e-2) == pytest.approx(expected, abs=0.2e-9)


def test_settle_time_refuses_an_unsettled_or_bad_step():
    t, value, t0 = step_trace(0.3, 200e-9)
    with pytest.raises(ValueError):
        measure.settle_time(t, value + 0.01 * np.sin(t * 2e8), t0, 590e-9)
    with pytest.raises(ValueError):
        measure.settle_time(t, np.zeros_like(t), t0, 590e-9)
    with pytest.raises(ValueError):
        measure.settle_time(t, value, t0, 900e-9)
    broken = value.copy()
    broken[5] = np.inf
    with pytest.raises(ValueError):
        measure.settle_time(t, broken, t0, 590e-9)


# FILES

def test_read_wrdata(tmp_path):
    path = tmp_path / "wave.txt"
    np.savetxt(path, [[0, 1, 0, 2], [1e-9, 3, 1e-9, 4]])
    trace = measure.read_wrdata(path, ["a", "b"])
    assert trace["a"].tolist() == [1, 3] and trace["b"].tolist() == [2, 4]
    with pytest.raises(ValueError):
        measure.read_wrdata(path, ["a"])
    with pytest.raises(FileNotFoundError):
        measure.read_wrdata(tmp_path / "missing.txt", ["a"])
    path.write_text("0 1 0 x\n")
    with pytest.raises(ValueError):
        measure.read_wrdata(path, ["a", "b"])


def test_figure_line_refuses_nan():
    assert measure.figure_line("settle_ns", 123.456) == "settle_ns = 123.456"
    with pytest.raises(ValueError):
        measure.figure_line("settle_ns", float("nan"))


# LOOP CONSISTENCY

def ideal_loop(level, count, k1=1 / 6, k2=1 / 4, weights=(12, 24), second=True):
    x1, x2 = 0.0, 0.0
    record = {"u": [], "x1": [], "x2": [], "bits": []}
    for index in range(count):
        u = level * np.sin(2 * np.pi * index / 256) * 0.6
        y = u + weights[0] * x1 + (weights[1] * x2 if second else 0)
        bit = 1 if y >= 0 else 0
        for key, value in zip(record, (u, x1, x2, bit)):
            record[key].append(value)
        x1, x2 = x1 + k1 * (u - 0.6 * (2 * bit - 1)), x2 + k2 * x1
    return {key: np.array(value) for key, value in record.items()}


def test_loop_consistency_accepts_the_ideal_loop():
    run = ideal_loop(0.707, 256)
    step, wrong, clear = measure.loop_consistency(run["u"], run["x1"], run["x2"], run["bits"],
                                                  0.25, (12, 24), 0.01)
    assert step < 1e-12 and wrong == 0 and clear > 200


def test_loop_consistency_flags_a_missing_second_path():
    run = ideal_loop(0.707, 256, second=False)
    _, wrong, _ = measure.loop_consistency(run["u"], run["x1"], run["x2"], run["bits"],
                                           0.25, (12, 24), 0.01)
    assert wrong > 10


def test_loop_consistency_flags_a_wrong_k2():
    run = ideal_loop(0.707, 256, k2=0.125)
    step, _, _ = measure.loop_consistency(run["u"], run["x1"], run["x2"], run["bits"],
                                          0.25, (12, 24), 0.01)
    assert step > 0.01


def test_loop_consistency_refuses_short_or_broken_records():
    run = ideal_loop(0.5, 16)
    with pytest.raises(ValueError):
        measure.loop_consistency(run["u"], run["x1"][:-1], run["x2"], run["bits"], 0.25, (12, 24), 0.01)
    broken = run["x2"].copy()
    broken[3] = np.nan
    with pytest.raises(ValueError):
        measure.loop_consistency(run["u"], run["x1"], broken, run["bits"], 0.25, (12, 24), 0.01)


# WINDOWS AND AVERAGES

def test_last_cycles_takes_the_final_edges():
    period = 1e-6
    t = np.linspace(0, 10 * period, 10001)
    clock = np.where((t % period) < period / 2, 0.0, 1.2)  # rising edges at 0.5, 1.5, ... 9.5 us
    edges = measure.last_cycles(t, clock, 0.6, 3)
    assert edges == pytest.approx([6.5e-6, 7.5e-6, 8.5e-6, 9.5e-6], abs=2e-9)
    with pytest.raises(ValueError):
        measure.last_cycles(t, clock, 0.6, 10)


def test_mean_over_a_known_ramp():
    t = np.linspace(0, 1, 101)
    assert measure.mean_over(t, 2 * t, 0.2, 0.6) == pytest.approx(0.8, abs=1e-12)
    assert measure.mean_over(t, -3 * np.ones_like(t), 0, 1) == pytest.approx(-3)
    with pytest.raises(ValueError):
        measure.mean_over(t, t, 0.5, 1.5)
    with pytest.raises(ValueError):
        measure.mean_over(t, t, 0.6, 0.2)


# EXCURSION AND HEADROOM

@pytest.mark.parametrize("sign", [1, -1])
def test_excursion_against_the_step(sign):
    t, value, t0 = step_trace(sign * 0.3, 10e-9, kick=0.5)
    # the kick takes the output to -0.5 of the final value before it turns
    assert measure.excursion(t, value, t0 - 1e-9, 590e-9, 0.0, sign * 0.3) == pytest.approx(0.15, abs=1e-4)


def test_excursion_is_zero_for_a_clean_step():
    t, value, t0 = step_trace(0.3, 10e-9)
    assert measure.excursion(t, value, t0 - 1e-9, 590e-9, 0.0, 0.3) == 0.0
    with pytest.raises(ValueError):
        measure.excursion(t, value, t0, 590e-9, 0.3, 0.3)


def test_least_margin_in_either_order():
    low, high = np.array([0.2, -0.05, 0.1]), np.array([0.3, 0.08])
    assert measure.least_margin({"a": low, "b": high}) == ("a", -0.05)
    assert measure.least_margin({"b": high, "a": low}) == ("a", -0.05)
    assert measure.least_margin({"a": high, "b": low}) == ("b", -0.05)
    with pytest.raises(ValueError):
        measure.least_margin({})
    with pytest.raises(ValueError):
        measure.least_margin({"a": np.array([0.1, np.nan])})


# BIT PATH

def bit_trace(levels, dips=None, flips=None, period=1e-6, points=1000):
    """d toggles to levels[i] 10 ns after each window opens at i * period + 500 ns."""
    t = np.linspace(0, period * len(levels), points * len(levels), endpoint=False)
    v = np.zeros_like(t)
    for index, level in enumerate(levels):
        v[t >= index * period + 510e-9] = 1.2 * level
    for when, depth in (dips or {}).items():
        v[(t >= when) & (t < when + 5e-9)] -= depth
    for when in flips or []:
        v[(t >= when) & (t < when + 50e-9)] = 1.2 - v[(t >= when) & (t < when + 50e-9)]
    opens = np.arange(len(levels)) * period + 500e-9
    return t, v, opens, opens + 30e-9


def test_stray_changes_clean_record():
    t, v, opens, closes = bit_trace([1, 0, 1, 1, 0])
    assert measure.stray_changes(t, v, opens, closes, 0.6) == (0, 0.0)


@pytest.mark.parametrize("when", [1.6e-6, 2.6e-6])
def test_stray_changes_counts_a_flip_outside_the_window(when):
    t, v, opens, closes = bit_trace([1, 0, 1, 1, 0], flips=[when])
    count, largest = measure.stray_changes(t, v, opens, closes, 0.6)
    assert count == 1
    assert largest == pytest.approx(1.2)


@pytest.mark.parametrize("first,second", [(0.1, 0.3), (0.3, 0.1)])
def test_stray_changes_reports_the_largest_dip_in_either_order(first, second):
    t, v, opens, closes = bit_trace([1, 1, 1, 1], dips={1.2e-6: first, 2.2e-6: second})
    count, largest = measure.stray_changes(t, v, opens, closes, 0.6)
    assert count == 0
    assert largest == pytest.approx(0.3, abs=1e-9)


def test_stray_changes_ignores_moves_inside_the_window():
    t, v, opens, closes = bit_trace([1, 1, 1], dips={1.505e-6: 1.0})
    assert measure.stray_changes(t, v, opens, closes, 0.6) == (0, 0.0)


@pytest.mark.parametrize("opens,closes", [([0.5e-6], [0.53e-6]), ([0.5e-6, 1.5e-6], [0.53e-6]),
                                          ([0.5e-6, 0.51e-6], [0.53e-6, 0.54e-6]),
                                          ([0.5e-6, 9.5e-6], [0.53e-6, 9.53e-6])])
def test_stray_changes_refuses_bad_windows(opens, closes):
    t, v, _, _ = bit_trace([1, 0, 1])
    with pytest.raises(ValueError):
        measure.stray_changes(t, v, opens, closes, 0.6)


def test_dac_bits_reads_both_drives():
    t = np.linspace(0, 4e-6, 4001)
    positive = np.where(t < 1e-6, 1.2, np.where(t < 2e-6, 0.0, np.where(t < 3e-6, 1.2, 0.0)))
    negative = np.where(t < 1e-6, 0.0, np.where(t < 2e-6, 1.2, np.where(t < 3e-6, 1.2, 0.0)))
    bits = measure.dac_bits(t, positive, negative, [0.9e-6, 1.9e-6, 2.9e-6, 3.9e-6], 0.6)
    assert bits.tolist() == [1, 0, -1, -1]


def test_register_misses_clean_and_flipped():
    applied = np.array([1, 0, 1, 1, 0, 0])
    assert measure.register_misses(applied, applied.copy()) == 0
    flipped = applied.copy()
    flipped[3] = 0
    assert measure.register_misses(applied, flipped) == 1
    assert measure.register_misses(flipped, applied) == 1
    undecided = applied.copy()
    undecided[0] = -1
    assert measure.register_misses(undecided, applied) == 1


@pytest.mark.parametrize("applied,registered", [([], []), ([1, 0], [1]), ([1, 2], [1, 0]),
                                                ([1, 0], [1, -1]), ([1, 0], [0.5, 1])])
def test_register_misses_refuses_garbled_records(applied, registered):
    with pytest.raises(ValueError):
        measure.register_misses(np.array(applied), np.array(registered))


def modulator_record(bits, dac_error=None, register_error=None, period=1e-6, points=2000):
    """Clock high in the first half; ph1 follows clk, ph2 its complement; d settles 5 ns after
    ph1 falls; the DAC applies d from ph2 to the rising edge; q takes d at the rising edge."""
    count = len(bits)
    t = np.linspace(0, period * (count + 1), points * (count + 1), endpoint=False)
    phase = t % period
    cycle = np.minimum((t // period).astype(int), count)
    clk = np.where(phase < period / 2, 1.2, 0.0)
    ph1 = np.where((phase > 5e-9) & (phase < period / 2), 1.2, 0.0)
    ph2 = np.where(phase > period / 2 + 5e-9, 1.2, 0.0)
    padded = np.concatenate((bits, [bits[-1]]))
    decided = np.where(phase >= period / 2 + 3e-9, padded[cycle], np.concatenate(([bits[0]], padded))[cycle])
    d = 1.2 * decided
    applied = decided.copy()
    if dac_error is not None:
        applied[(cycle == dac_error) & (phase > period / 2)] ^= 1
    dacp = np.where(phase > period / 2 + 20e-9, 1.2 * applied, 0.0)
    dacn = np.where(phase > period / 2 + 20e-9, 1.2 * (1 - applied), 0.0)
    registered = np.concatenate(([0], padded))[cycle].copy()
    if register_error is not None:
        registered[cycle == register_error] ^= 1
    q = 1.2 * registered
    return t, {"clk": clk, "ph1": ph1, "ph2": ph2, "d": d, "q": q, "dacp": dacp, "dacn": dacn}


def test_bit_path_clean_record():
    bits = np.array([1, 0, 0, 1, 1, 0, 1, 0])
    t, trace = modulator_record(bits)
    changes, dip, misses, cycles = measure.bit_path(t, trace, 0.6, 0.9e-6, 8.9e-6)
    assert (changes, misses) == (0, 0)
    assert dip == 0.0
    assert cycles == 8


@pytest.mark.parametrize("which", ["dac", "register"])
def test_bit_path_finds_one_wrong_bit(which):
    bits = np.array([1, 0, 0, 1, 1, 0, 1, 0])
    record = modulator_record(bits, dac_error=4) if which == "dac" else modulator_record(bits, register_error=5)
    changes, _, misses, _ = measure.bit_path(*record, 0.6, 0.9e-6, 8.9e-6)
    assert (changes, misses) == (0, 1)


def test_bit_path_finds_a_late_change_of_d():
    bits = np.array([1, 0, 0, 1, 1, 0, 1, 0])
    t, trace = modulator_record(bits)
    late = (t > 3.7e-6) & (t < 3.8e-6)
    trace["d"][late] = 1.2 - trace["d"][late]
    changes, dip, _, _ = measure.bit_path(t, trace, 0.6, 0.9e-6, 8.9e-6)
    assert changes == 1
    assert dip == pytest.approx(1.2)


def test_bit_path_refuses_a_record_without_windows():
    t, trace = modulator_record(np.array([1, 0, 1, 0]))
    trace["ph2"] = np.zeros_like(t)
    with pytest.raises(ValueError):
        measure.bit_path(t, trace, 0.6, 0.9e-6, 3.9e-6)


# COMPARATOR

@pytest.mark.parametrize("offset", [-3e-3, 2e-3])
def test_trip_point_of_a_ramp(offset):
    levels = np.linspace(-16e-3, 16e-3, 65)
    bits = (levels > offset).astype(int)
    assert measure.trip_point(levels, bits) == pytest.approx(offset, abs=0.25e-3)
    assert measure.trip_point(levels[::-1], bits[::-1]) == pytest.approx(offset, abs=0.25e-3)


@pytest.mark.parametrize("bits", [[0, 0, 0, 0], [1, 1, 1, 1], [0, 1, 0, 1], [1, 1, 0, 0], [0, 2, 1, 1]])
def test_trip_point_refuses_a_ramp_without_one_change(bits):
    with pytest.raises(ValueError):
        measure.trip_point(np.array([-2.0, -1.0, 1.0, 2.0]), np.array(bits))


# INTEGRATOR OFFSET

def clocked_integrator(bits, offset, k1=1 / 6, leak=3e-4, level=0.0, start=0.0):
    x1 = [start]
    for sign in 2 * np.asarray(bits) - 1:
        x1.append(x1[-1] * (1 - leak) + k1 * measure.FULL_SCALE * (level - sign + offset))
    return np.array(x1[:-1])


PATTERN_BITS = np.array([1] + [0, 0, 1, 1] * 10)


@pytest.mark.parametrize("offset", [-3.4e-4, 2e-4, 0.0])
def test_integrator_offset_recovers_offset_k1_and_leak(offset):
    x1 = clocked_integrator(PATTERN_BITS, offset)
    found, k1, leak = measure.integrator_offset(x1, PATTERN_BITS)
    assert found == pytest.approx(offset, abs=1e-9)
    assert k1 == pytest.approx(1 / 6, rel=1e-9)
    assert leak == pytest.approx(3e-4, rel=1e-6)


def test_integrator_offset_is_not_fooled_by_leak_towards_a_start():
    x1 = clocked_integrator(PATTERN_BITS, 1e-4, leak=2e-3, start=0.02)
    found, _, _ = measure.integrator_offset(x1, PATTERN_BITS)
    assert found == pytest.approx(1e-4, abs=1e-9)


def test_integrator_offset_with_an_input_level():
    bits = np.array([1, 1, 0, 1] * 10 + [1])
    x1 = clocked_integrator(bits, -2e-4, level=0.5)
    found, k1, _ = measure.integrator_offset(x1, bits, level=0.5)
    assert found == pytest.approx(-2e-4, abs=1e-9)
    assert k1 == pytest.approx(1 / 6, rel=1e-9)


def test_integrator_offset_reads_minus_one_as_zero():
    x1 = clocked_integrator(PATTERN_BITS, 2e-4)
    assert measure.integrator_offset(x1, 2 * PATTERN_BITS - 1)[0] == pytest.approx(2e-4, abs=1e-9)


@pytest.mark.parametrize("x1, bits", [
    (np.zeros(8), np.array([1, 0] * 3)),
    (np.zeros(4), np.array([1, 0, 0, 1])),
    (np.array([0, 0.1, np.nan, 0.1, 0, 0.1]), np.array([1, 0, 1, 0, 1, 0])),
    (np.linspace(0, 0.1, 8), np.ones(8, int)),
    (np.linspace(0, 0.1, 8), np.array([1, 0, 2, 0, 1, 0, 1, 0])),
    (clocked_integrator(PATTERN_BITS, 0.0), 1 - PATTERN_BITS),
])
def test_integrator_offset_refuses_garbled_records(x1, bits):
    with pytest.raises(ValueError):
        measure.integrator_offset(x1, bits)


def test_settled_from_a_decaying_error():
    times = np.arange(1, 41) * 1e-6
    errors = 0.2 * np.exp(-(times - 0) / 4e-6)
    # 0.2 exp(-t / 4 us) falls to 30 mV after 7.59 us; the first sample inside is at 8 us
    assert measure.settled_from(times, errors, 0.03, 0.0) == pytest.approx(8e-6)
    assert measure.settled_from(times, -errors, 0.03, 0.0) == pytest.approx(8e-6)
    assert measure.settled_from(times, errors, 0.03, 2.5e-6) == pytest.approx(5.5e-6)


def test_settled_from_counts_a_late_excursion():
    times = np.arange(1, 21) * 1e-6
    errors = np.zeros(20)
    errors[11] = 0.05
    assert measure.settled_from(times, errors, 0.03, 0.0) == pytest.approx(13e-6)
    assert measure.settled_from(times, np.zeros(20), 0.03, 0.0) == pytest.approx(1e-6)


@pytest.mark.parametrize("times, errors, bound, start", [
    ([1.0, 2.0, 3.0], [0.0, 0.0, 0.1], 0.03, 0.0),
    ([1.0, 2.0], [0.0, 0.0, 0.0], 0.03, 0.0),
    ([1.0, 2.0, 3.0], [0.0, np.nan, 0.0], 0.03, 0.0),
    ([1.0, 2.0, 3.0], [0.0, 0.0, 0.0], 0.03, 5.0),
    ([1.0, 3.0, 2.0], [0.0, 0.0, 0.0], 0.03, 0.0),
    ([1.0, 2.0, 3.0], [0.0, 0.0, 0.0], 0.0, 0.0),
])
def test_settled_from_refuses_unsettled_or_garbled_records(times, errors, bound, start):
    with pytest.raises(ValueError):
        measure.settled_from(times, errors, bound, start)
