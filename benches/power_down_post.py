import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from moiremodulator import measure  # noqa: E402

PERIOD = 976.5625e-9
SLEEP_CYCLES = 8
CURRENT_TOLERANCE = 0.1
CM_BOUND = 30e-3
GUARD = 20e-9


def figures(trace, vdd):
    time = trace["time"]
    sleeps = measure.crossings(time, trace["pd"], vdd / 2, rising=True)
    wakes = measure.crossings(time, trace["pd"], vdd / 2, rising=False)
    if len(sleeps) != 1 or len(wakes) != 1 or not sleeps[0] < wakes[0]:
        raise ValueError("the run holds no single sleep followed by a wake")
    sleep, wake = sleeps[0], wakes[0]
    if wake - sleep < (SLEEP_CYCLES + 1) * PERIOD:
        raise ValueError("the sleep is too short to average its current")

    # SLEEP CURRENT
    current = -measure.mean_over(time, trace["idd"], wake - GUARD - SLEEP_CYCLES * PERIOD, wake - GUARD)

    # WAKE-UP
    bias = measure.settle_time(time, np.abs(trace["bias"]), wake, time[-1], CURRENT_TOLERANCE)
    edges = measure.crossings(time, trace["ph1"], vdd / 2, rising=False)
    edges = edges[edges > wake]
    if len(edges) < 8:
        raise ValueError(f"only {len(edges)} clock cycles after the wake")
    errors = []
    for positive, negative in [("x1p", "x1n"), ("x2p", "x2n")]:
        common = (trace[positive] + trace[negative]) / 2
        errors.append(measure.sample_before(time, common, edges, 2e-9) - vdd / 2)
    worst = np.max(np.abs(errors), axis=0)
    cm = measure.settled_from(edges, worst, CM_BOUND, wake)
    return {
        "sleep_current_ua": current * 1e6,
        "wake_bias_us": bias * 1e6,
        "wake_cm_us": cm * 1e6,
        "wake_us": max(bias, cm) * 1e6,
    }


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    vdd = float(os.environ["SIGNOFF_VDD"])
    names = ["vdd", "idd", "pd", "ph1", "x1p", "x1n", "x2p", "x2n", "bias"]
    trace = measure.read_wrdata(folder / "power_down.txt", names)
    for name, value in figures(trace, vdd).items():
        print(measure.figure_line(name, value))


if __name__ == "__main__":
    main()
