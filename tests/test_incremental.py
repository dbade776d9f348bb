import importlib.util

import numpy as np
import pytest
from ideal_loop import second_order_from_reset

from moiremodulator.kit import ROOT

PERIOD = 976.5625e-9
VDD = 1.2
STEP = 5e-9


def post():
    spec = importlib.util.spec_from_file_location("incremental_post", ROOT / "benches" / "incremental_post.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def record(levels, shift=0):
    """Clock, rst and a register output that takes bit k at rising edge k + 1 after each release."""
    releases = [40 * PERIOD, 40 * PERIOD + 258 * PERIOD]
    time = np.arange(0, releases[0] + len(levels) * 258 * PERIOD + 4 * PERIOD, STEP)
    clock = np.where((time % PERIOD) < PERIOD / 2, VDD, 0.0)
    rst = np.full_like(time, VDD)
    q = np.zeros_like(time)
    for level, release in zip(levels, releases):
        rst[(time >= release) & (time < release + 256 * PERIOD)] = 0.0
        for k, bit in enumerate(second_order_from_reset(level, 256)[0]):
            taken = release + (k + 1 + shift) * PERIOD + 0.2e-9
            q[(time >= taken) & (time < taken + PERIOD)] = bit * VDD
    return {"time": time, "clk": clock, "q": q, "rst": rst}


@pytest.mark.parametrize("levels", [[-0.5, 0.5], [0.5, -0.5], [0.5]])
def test_incremental_readings_of_the_ideal_loop(levels):
    figures = post().figures(record(levels), VDD, levels)
    assert figures["first_reading"] == pytest.approx(levels[0], abs=4e-4)
    assert figures["reading_error_pct"] < 0.04
    if len(levels) == 2:
        assert figures["second_reading"] == pytest.approx(levels[1], abs=4e-4)


def test_incremental_reading_error_takes_the_worse_reading():
    figures = post().figures(record([-0.5, 0.5]), VDD, [-0.5, 0.52])
    assert figures["second_error_pct"] == pytest.approx(2.0, abs=0.05)
    assert figures["reading_error_pct"] == figures["second_error_pct"]
    figures = post().figures(record([0.5, -0.5]), VDD, [0.52, -0.5])
    assert figures["reading_error_pct"] == figures["first_error_pct"]


def test_incremental_reading_sees_a_register_one_cycle_late():
    figures = post().figures(record([0.5], shift=1), VDD, [0.5])
    assert figures["reading_error_pct"] > 0.3


@pytest.mark.parametrize("case", ["extra_level", "short"])
def test_incremental_refuses_broken_records(case):
    trace = record([0.5])
    levels = [0.5, -0.5] if case == "extra_level" else [0.5]
    if case == "short":
        keep = trace["time"] < 40 * PERIOD + 200 * PERIOD
        trace = {name: values[keep] for name, values in trace.items()}
    with pytest.raises(ValueError):
        post().figures(trace, VDD, levels)
