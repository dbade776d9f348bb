import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from moiremodulator import measure  # noqa: E402

STACK = ["xmsinkp", "xmsinkn", "xmtrimp", "xmtrimn", "xmncasp", "xmncasn", "xmpcasp", "xmpcasn", "xmsrcp", "xmsrcn"]
LEAD = 2e-9


def first_after(edges, time, what):
    later = edges[edges > time]
    if len(later) == 0:
        raise ValueError(f"no {what} after {time * 1e9:.1f} ns")
    return float(later[0])


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    vdd = float(os.environ["SIGNOFF_VDD"])
    names = ["x1p", "x1n", "ph1", "ph2", "ph2d"]
    for device in STACK:
        names += [f"{device}_vds", f"{device}_vdsat"]
    trace = measure.read_wrdata(folder / "int1_step.txt", names)
    time = trace["time"]
    x1 = trace["x1p"] - trace["x1n"]

    # EDGES
    # The DAC window latch switches the references before ph2d reaches mid-supply, so the value
    # before the step is read LEAD ahead of the edge. Times still count from the edge.
    edge = first_after(measure.crossings(time, trace["ph2d"], vdd / 2, rising=True), time[0] + LEAD, "ph2d rise")
    phase2_end = first_after(measure.crossings(time, trace["ph2"], vdd / 2, rising=False), edge, "ph2 fall")
    sample = first_after(measure.crossings(time, trace["ph1"], vdd / 2, rising=False), phase2_end, "ph1 fall")

    # SETTLING
    # The search ends with phase 2, since the next stage's sampling kicks x1 early in phase 1 and
    # the hold phase then restores it. The value sampled at the end of phase 1 must still lie in
    # the band around the phase-2 value, or the step is reported as unsettled.
    settle = measure.settle_time(time, x1, edge - LEAD, phase2_end - LEAD) - LEAD
    initial = float(np.interp(edge - LEAD, time, x1))
    held = float(np.interp(phase2_end - LEAD, time, x1))
    sampled = float(measure.sample_before(time, x1, [sample], LEAD)[0])
    if abs(sampled - held) > 1e-3 * abs(held - initial):
        raise ValueError(f"x1 moves {(sampled - held) * 1e3:.3f} mV during the hold phase")

    # EXCURSION AND HEADROOM
    excursion = measure.excursion(time, x1, edge - LEAD, phase2_end, initial, held)
    window = (time >= edge - LEAD) & (time <= phase2_end)
    margins = {device: np.abs(trace[f"{device}_vds"][window]) - np.abs(trace[f"{device}_vdsat"][window])
               for device in STACK}
    tightest, headroom = measure.least_margin(margins)

    print(f"least headroom in xint1.xota.{tightest}")
    print(measure.figure_line("settle_ns", settle * 1e9))
    print(measure.figure_line("excursion_mv", excursion * 1e3))
    print(measure.figure_line("headroom_mv", headroom * 1e3))


if __name__ == "__main__":
    main()
