import importlib.util

import numpy as np
import pytest

from moiremodulator.kit import ROOT

PERIOD = 976.5625e-9
VDD = 1.2


def post():
    spec = importlib.util.spec_from_file_location("power_down_post", ROOT / "benches" / "power_down_post.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def record(sleep_current=0.4e-6, bias_tau=2e-6, cm_tau=3e-6, cm_start=0.2, wake_cycles=32):
    """A run with a known sleep current and exponential recoveries after pd falls."""
    time = np.arange(0, (40 + wake_cycles) * PERIOD, 2e-9)
    sleep, wake = 4.3 * PERIOD, 36.7 * PERIOD
    asleep = (time >= sleep) & (time < wake)
    after = np.clip(time - wake, 0, None)
    clock = np.where((time % PERIOD) < PERIOD / 2, VDD, 0.0)
    bias = np.where(asleep, 0.0, np.where(time >= wake, 0.2 * (1 - np.exp(-after / bias_tau)), 0.2))
    common = np.where(time >= wake, VDD / 2 + cm_start * np.exp(-after / cm_tau), VDD / 2)
    return {
        "time": time,
        "vdd": np.full_like(time, VDD),
        "idd": np.where(asleep, -sleep_current, -180e-6),
        "pd": np.where(asleep, VDD, 0.0),
        "ph1": clock,
        "x1p": common + 0.05, "x1n": common - 0.05,
        "x2p": np.full_like(time, VDD / 2), "x2n": np.full_like(time, VDD / 2),
        "bias": bias,
    }, wake


def test_power_down_figures_of_a_known_record():
    trace, wake = record()
    figures = post().figures(trace, VDD)
    assert figures["sleep_current_ua"] == pytest.approx(0.4, rel=1e-3)
    # the bias enters 10 % of its final value after ln(10) tau
    assert figures["wake_bias_us"] == pytest.approx(2.0 * np.log(10), rel=0.02)
    # 0.2 exp(-t / 3 us) falls inside 30 mV after 5.69 us; the next sample before ph1 falls counts
    first = 5.69e-6
    edges = (np.ceil((wake + first) / PERIOD - 0.5) + 0.5) * PERIOD
    assert figures["wake_cm_us"] == pytest.approx((edges - wake) * 1e6, abs=0.01)
    assert figures["wake_us"] == pytest.approx(max(figures["wake_bias_us"], figures["wake_cm_us"]))


def test_power_down_takes_the_slower_integrator():
    trace, wake = record(cm_start=0.0)
    trace["x2p"] = trace["x2p"] + 0.2 * np.exp(-np.clip(trace["time"] - wake, 0, None) / 3e-6) * (trace["time"] >= wake)
    trace["x2n"] = trace["x2n"] + 0.2 * np.exp(-np.clip(trace["time"] - wake, 0, None) / 3e-6) * (trace["time"] >= wake)
    slow = post().figures(trace, VDD)["wake_cm_us"]
    assert slow > 5.0


@pytest.mark.parametrize("broken", ["no_wake", "never_settles", "short"])
def test_power_down_refuses_broken_records(broken):
    trace, wake = record(wake_cycles=2 if broken == "short" else 32)
    if broken == "no_wake":
        trace["pd"] = np.where(trace["time"] > 4.3 * PERIOD, VDD, 0.0)
    if broken == "never_settles":
        trace["x1p"] = trace["x1p"] + 0.1 * (trace["time"] >= wake)
    with pytest.raises(ValueError):
        post().figures(trace, VDD)
