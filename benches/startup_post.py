import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from moiremodulator import measure  # noqa: E402

LOWEST_SUPPLY = 1.08
CURRENT_TOLERANCE = 0.1
LAST_CYCLES = 8


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    vdd = float(os.environ["SIGNOFF_VDD"])
    names = ["vdd", "ph1", "x1p", "x1n", "x2p", "x2n", "ramp_bias", "warm_bias"]
    trace = measure.read_wrdata(folder / "startup.txt", names)
    time = trace["time"]

    # REFERENCE START-UP
    supply_low = measure.crossings(time, trace["vdd"], LOWEST_SUPPLY - 1e-3, rising=True)
    if len(supply_low) == 0:
        raise ValueError("the supply never reaches its lowest level")
    ramp = measure.settle_time(time, np.abs(trace["ramp_bias"]), time[0], time[-1], CURRENT_TOLERANCE)
    ramp_us = max(0.0, (time[0] + ramp - supply_low[0]) * 1e6)
    warm_us = measure.settle_time(time, np.abs(trace["warm_bias"]), time[0], time[-1], CURRENT_TOLERANCE) * 1e6
    print(measure.figure_line("bias_ramp_us", ramp_us))
    print(measure.figure_line("bias_warm_us", warm_us))
    print(measure.figure_line("bias_us", max(ramp_us, warm_us)))

    # OUTPUT COMMON MODES
    edges = measure.crossings(time, trace["ph1"], vdd / 2, rising=False)
    if len(edges) < LAST_CYCLES:
        raise ValueError(f"only {len(edges)} clock cycles in the run")
    edges = edges[-LAST_CYCLES:]
    errors = []
    for positive, negative in [("x1p", "x1n"), ("x2p", "x2n")]:
        common = (trace[positive] + trace[negative]) / 2
        errors.append(np.max(np.abs(measure.sample_before(time, common, edges, 2e-9) - vdd / 2)))
    print(measure.figure_line("cm_error_mv", max(errors) * 1e3))


if __name__ == "__main__":
    main()
