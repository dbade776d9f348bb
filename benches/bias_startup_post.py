import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from moiremodulator import measure  # noqa: E402

LOWEST_SUPPLY = 1.08
CURRENT_TOLERANCE = 0.1
VCM_TOLERANCE = 1e-3
WAKE = 3e-6  # pd falls, as in the deck


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    names = ["ramp_vdd", "ramp_src", "warm_src", "wake_src", "wake_vcm", "wake_supply"]
    trace = measure.read_wrdata(folder / "bias_startup.txt", names)
    time = trace["time"]

    # SUPPLY RAMP AND RELEASE
    # The core current is read as its drop across xrcore, at node src.
    supply_low = measure.crossings(time, trace["ramp_vdd"], LOWEST_SUPPLY - 1e-3, rising=True)
    if len(supply_low) == 0:
        raise ValueError("the supply never reaches its lowest level")
    ramp = measure.settle_time(time, trace["ramp_src"], time[0], time[-1], CURRENT_TOLERANCE)
    ramp_us = max(0.0, (time[0] + ramp - supply_low[0]) * 1e6)
    warm_us = measure.settle_time(time, trace["warm_src"], time[0], time[-1], CURRENT_TOLERANCE) * 1e6
    print(measure.figure_line("bias_ramp_us", ramp_us))
    print(measure.figure_line("bias_warm_us", warm_us))
    print(measure.figure_line("bias_us", max(ramp_us, warm_us)))

    # PD FALLING
    wake_us = measure.settle_time(time, trace["wake_src"], WAKE, time[-1], CURRENT_TOLERANCE) * 1e6
    vcm_us = measure.settle_time(time, trace["wake_vcm"], WAKE, time[-1], VCM_TOLERANCE) * 1e6
    asleep = (time > WAKE / 2) & (time < WAKE)
    print(measure.figure_line("bias_wake_us", wake_us))
    print(measure.figure_line("vcm_wake_us", vcm_us))
    print(measure.figure_line("pd_supply_na", -np.mean(trace["wake_supply"][asleep]) * 1e9))


if __name__ == "__main__":
    main()
