import importlib.util
import math

import numpy as np
import pytest

from moiremodulator import blocks, measure
from moiremodulator.kit import ROOT


def step_trace(slew, tau, step, kick=0.0, delay=5e-9, length=1e-6, points=20001):
    """Zero until delay, then a kick against the step, slewing at slew and settling with tau."""
    time = np.linspace(0, length, points)
    linear = slew * tau
    moving = time - delay
    slewing = (abs(step) + kick - linear) / slew
    value = np.sign(step) * (slew * moving - kick)
    tail = step - np.sign(step) * linear * np.exp(-(moving - slewing) / tau)
    return time, np.where(moving < 0, 0.0, np.where(moving < slewing, value, tail))


# STEP DYNAMICS

@pytest.mark.parametrize("step", [0.2, -0.2])
def test_step_dynamics_reads_slew_and_tau(step):
    time, value = step_trace(slew=20e6, tau=10e-9, step=step, kick=0.05)
    slew, tau, window, size = measure.step_dynamics(time, value, 0.0, 0.5e-6, 0.9e-6)
    assert slew == pytest.approx(20e6, rel=0.02)
    assert tau == pytest.approx(10e-9, rel=0.05)
    assert window == pytest.approx(0.9e-6)
    assert size == pytest.approx(step, rel=1e-6)


def test_step_dynamics_tells_a_slow_tail():
    time, fast = step_trace(slew=20e6, tau=5e-9, step=0.2)
    _, slow = step_trace(slew=20e6, tau=20e-9, step=0.2)
    assert measure.step_dynamics(time, slow, 0, 0.5e-6, 0.5e-6)[1] == pytest.approx(
        4 * measure.step_dynamics(time, fast, 0, 0.5e-6, 0.5e-6)[1], rel=0.05)


@pytest.mark.parametrize("bad", ["nan", "unsettled", "order"])
def test_step_dynamics_rejects_garbage(bad):
    time, value = step_trace(slew=20e6, tau=10e-9, step=0.2)
    if bad == "nan":
        value[100] = np.nan
        arguments = (0.0, 0.5e-6, 0.9e-6)
    elif bad == "unsettled":
        arguments = (0.0, 15e-9, 0.9e-6)
    else:
        arguments = (0.5e-6, 0.1e-6, 0.9e-6)
    with pytest.raises(ValueError):
        measure.step_dynamics(time, value, *arguments)


# SWING AT MARGIN

@pytest.mark.parametrize("sign", [1, -1])
def test_swing_at_margin_interpolates(sign):
    levels = sign * np.linspace(0, 0.5, 51)
    margins = 0.15 - 0.5 * np.abs(levels)  # falls to 50 mV at 0.2 V
    assert measure.swing_at_margin(levels, margins, 0.05) == pytest.approx(0.2, abs=1e-9)


def test_swing_at_margin_edges():
    levels = np.linspace(0, 0.4, 41)
    assert measure.swing_at_margin(levels, np.full(41, 0.1), 0.05) is None
    assert measure.swing_at_margin(levels, np.full(41, 0.01), 0.05) == 0.0
    margins = np.full(41, 0.1)
    margins[30:] = 0.0  # a device that drops out at once
    assert measure.swing_at_margin(levels, margins, 0.05) == pytest.approx(0.295, abs=1e-9)


@pytest.mark.parametrize("levels", [[0.0, 0.2, 0.1], [0.0, np.nan, 0.2], [0.0]])
def test_swing_at_margin_rejects_garbage(levels):
    with pytest.raises(ValueError):
        measure.swing_at_margin(levels, np.full(len(levels), 0.1), 0.05)


# NOISE FIT

def test_fit_noise_recovers_white_and_flicker():
    frequency = np.logspace(0, 9, 181)
    white, kf = 4e-16, 3e-12
    density = white + kf / frequency
    fitted_white, fitted_kf = measure.fit_noise(frequency, density, (3e3, 30e3), (1, 30))
    assert fitted_white == pytest.approx(white, rel=0.02)
    assert fitted_kf == pytest.approx(kf, rel=0.02)
    model = blocks.ota1_noise_model(frequency, density)
    # white over 1 kHz to 1 GHz, the flicker taken out
    assert model["sampled"] == pytest.approx(white * (1e9 - 1e3), rel=0.02)


@pytest.mark.parametrize("bad", ["negative", "nan", "no_band"])
def test_fit_noise_rejects_garbage(bad):
    frequency = np.logspace(0, 9, 181)
    density = 1e-16 + 1e-12 / frequency
    if bad == "negative":
        density[10] = -1e-16
    elif bad == "nan":
        density[10] = np.nan
    else:
        frequency = np.logspace(5, 9, 181)
    with pytest.raises(ValueError):
        measure.fit_noise(frequency, density, (3e3, 30e3), (1, 30))


def test_noise_parts_fold_the_band():
    frequency = np.linspace(0, 2e3, 2001)
    direct, folded = blocks.noise_parts(frequency, np.full(2001, 1e-12))
    assert direct == pytest.approx(1e-9)
    assert folded == pytest.approx(1e-9 / blocks.OSR)


def test_ktc_variance():
    assert blocks.ktc_variance(1e-12, 300) == pytest.approx(2 * 1.380649e-23 * 300 / 1e-12)


# DECKS

def test_deck_circuit_drops_title_control_and_cells():
    circuit = blocks.deck_circuit("benches/int1_step.sp", keep_includes=("cells/int2.spice",))
    assert "int1 step" not in circuit.splitlines()[0].lower()
    assert ".control" not in circuit and ".endc" not in circuit
    assert ".include cells/int1.spice" not in circuit
    assert ".include cells/int2.spice" in circuit
    assert "xint1 " in circuit and ".tran" in circuit


# REPLAY GATE

def sine_bench():
    spec = importlib.util.spec_from_file_location("sine_bench", ROOT / "benches" / "modulator_sine.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def test_replay_gate_reads_the_rows():
    loop_faults = sine_bench().loop_faults
    clean = {"x2_step_error_pct": 0.01, "bit_errors": 0, "d_changes": 0, "register_misses": 0}
    assert loop_faults(clean) == []
    assert len(loop_faults({**clean, "bit_errors": 1})) == 1
    assert len(loop_faults({**clean, "x2_step_error_pct": 2.5, "register_misses": 1})) == 2
    with pytest.raises(ValueError):
        loop_faults({"no_such_figure": 0})
    assert math.isfinite(clean["x2_step_error_pct"])


def comparator_ramp_file(path, clock_runs=True):
    """A comparator ramp record: one phc pulse during the supply ramp with no decision, then
    ten clocked decisions of y from -4.5 to +4.5 mV, d high where y is above +1 mV."""
    time = np.arange(0, 12e-6, 1e-9)
    clk = np.where(clock_runs & (time > 1.5e-6) & ((time - 1.5e-6) % 1e-6 < 0.5e-6), 1.2, 0.0)
    phc = np.zeros_like(time)
    y = np.zeros_like(time)
    d = np.zeros_like(time)
    phc[(time > 0.5e-6) & (time < 0.51e-6)] = 1.2
    y[time < 1.5e-6] = 1e-3
    for number in range(10):
        begin = 2.0e-6 + number * 1e-6
        level = (number - 4.5) * 1e-3
        y[(time >= begin - 0.5e-6) & (time < begin + 0.5e-6)] = level
        phc[(time > begin) & (time < begin + 5e-9)] = 1.2
        d[(time > begin + 2e-9) & (time < begin + 0.9e-6)] = 1.2 if level > 1.0e-3 else 0.0
    columns = [time, clk, time, phc, time, 0.6 + y / 2, time, 0.6 - y / 2, time, d]
    np.savetxt(path / "comparator_offset.txt", np.column_stack(columns))


def test_comparator_offset_counts_clocked_decisions_only(tmp_path):
    comparator_ramp_file(tmp_path)
    offset, count = blocks.comparator_offset(tmp_path, 1.2)
    assert count == 10
    assert offset == pytest.approx(1.0e-3)


def test_comparator_offset_needs_a_running_clock(tmp_path):
    comparator_ramp_file(tmp_path, clock_runs=False)
    with pytest.raises(ValueError):
        blocks.comparator_offset(tmp_path, 1.2)


def test_comparator_offset_refuses_a_record_without_clk(tmp_path):
    comparator_ramp_file(tmp_path)
    data = np.loadtxt(tmp_path / "comparator_offset.txt")
    np.savetxt(tmp_path / "comparator_offset.txt", data[:, 2:])
    with pytest.raises(ValueError):
        blocks.comparator_offset(tmp_path, 1.2)
