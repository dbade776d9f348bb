import math
from pathlib import Path

import numpy as np

FULL_SCALE = 0.6  # differential reference, V


def _as_trace(t, v):
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    if t.ndim != 1 or t.shape != v.shape or len(t) < 2:
        raise ValueError("time and value must be 1-D arrays of one length, at least two points")
    if not (np.all(np.isfinite(t)) and np.all(np.isfinite(v))):
        raise ValueError("trace holds NaN or infinity")
    if np.any(np.diff(t) < 0):
        raise ValueError("time is not monotonic")
    return t, v


# BIT STREAM

def sinc2_weights(length):
    """Triangular weights of a sinc2 filter spanning the whole record."""
    if length < 4 or length % 2:
        raise ValueError("a sinc2 window needs an even record of at least 4 bits")
    index = np.arange(length)
    return np.minimum(index + 1, length - index).astype(float)


def bipolar(bits):
    bits = np.asarray(bits)
    if bits.ndim != 1 or len(bits) == 0:
        raise ValueError("bits must be a non-empty 1-D sequence")
    values = set(np.unique(bits).tolist())
    if values <= {0, 1}:
        return 2.0 * bits - 1.0
    if values <= {-1, 1}:
        return bits.astype(float)
    raise ValueError(f"bits must be 0/1 or -1/+1, got {sorted(values)[:4]}")


def sinc2_mean(bits):
    """Sinc2-weighted mean of a bit record, as a fraction of full scale."""
    values = bipolar(bits)
    weights = sinc2_weights(len(values))
    return float(np.dot(weights, values) / weights.sum())


def incremental_weights(length):
    """Weights of the two cascaded accumulators read after length bits from reset.

    Bit k reaches the second accumulator once for each later cycle, N - 1 - k times, so the
    last bit carries no weight. They add up to N (N - 1) / 2.
    """
    if length < 2:
        raise ValueError("an incremental reading needs at least 2 bits")
    return (length - 1 - np.arange(length)).astype(float)


def incremental_mean(bits):
    """Incremental reading of the bits that follow a reset, as a fraction of full scale."""
    values = bipolar(bits)
    weights = incremental_weights(len(values))
    return float(np.dot(weights, values) / weights.sum())


# SAMPLING

def crossings(t, v, level, rising):
    """Times where v crosses level in one direction, linearly interpolated."""
    t, v = _as_trace(t, v)
    above = v > level
    if rising:
        index = np.nonzero(~above[:-1] & above[1:])[0]
    else:
        index = np.nonzero(above[:-1] & ~above[1:])[0]
    t0, t1 = t[index], t[index + 1]
    v0, v1 = v[index], v[index + 1]
    return t0 + (level - v0) * (t1 - t0) / (v1 - v0)


def sample_before(t, v, times, lead):
    """Values of v at lead seconds before each of times."""
    t, v = _as_trace(t, v)
    if lead <= 0:
        raise ValueError("lead must be positive")
    at = np.asarray(times, dtype=float) - lead
    if len(at) == 0:
        raise ValueError("no sampling instants")
    if at.min() < t[0] or at.max() > t[-1]:
        raise ValueError("a sampling instant lies outside the trace")
    return np.interp(at, t, v)


def sampled_swing(t, vdiff, t_clock, v_clock, threshold, start, stop, lead=2e-9):
    """Peak |vdiff| over the samples taken lead before each falling clock edge in [start, stop].

    Returns (peak in volts, number of samples).
    """
    edges = crossings(t_clock, v_clock, threshold, rising=False)
    edges = edges[(edges >= start) & (edges <= stop)]
    if len(edges) == 0:
        raise ValueError("no falling clock edge in the window")
    samples = sample_before(t, vdiff, edges, lead)
    return float(np.max(np.abs(samples))), len(samples)


def bits_from_register(t, q, t_clock, v_clock, threshold, start, count, lead=2e-9):
    """Register output read just before each rising clock edge after start, count bits."""
    edges = crossings(t_clock, v_clock, threshold, rising=True)
    edges = edges[edges > start + lead]
    if len(edges) < count:
        raise ValueError(f"only {len(edges)} rising clock edges after {start}, need {count}")
    samples = sample_before(t, q, edges[:count], lead)
    return (samples > threshold).astype(int)


def last_cycles(t_clock, v_clock, threshold, cycles):
    """Rising clock edges that bound the last cycles of a run: cycles + 1 times."""
    edges = crossings(t_clock, v_clock, threshold, rising=True)
    if len(edges) < cycles + 1:
        raise ValueError(f"only {len(edges)} rising clock edges, need {cycles + 1}")
    return edges[-(cycles + 1):]


def mean_over(t, v, start, stop):
    """Time average of v between start and stop."""
    t, v = _as_trace(t, v)
    if not t[0] <= start < stop <= t[-1]:
        raise ValueError("the averaging window lies outside the trace")
    inside = (t > start) & (t < stop)
    times = np.concatenate(([start], t[inside], [stop]))
    values = np.interp(times, t, v)
    return float(np.sum((values[1:] + values[:-1]) * np.diff(times)) / 2 / (stop - start))


# SETTLING

def settle_time(t, v, t_start, t_end, rel_tol=1e-3, hold=0.05):
    """Time after t_start of the last entry into +-rel_tol of the step that ends at t_end.

    The trace must stay in the band for the last hold fraction of the window, or the
    value at t_end is no final value and the step is reported as unsettled.
    """
    t, v = _as_trace(t, v)
    if not t[0] <= t_start < t_end <= t[-1]:
        raise ValueError("the step window lies outside the trace")
    if not 0 < rel_tol < 1:
        raise ValueError("rel_tol must lie between 0 and 1")
    initial = float(np.interp(t_start, t, v))
    final = float(np.interp(t_end, t, v))
    step = final - initial
    if step == 0:
        raise ValueError("no step between t_start and t_end")
    band = rel_tol * abs(step)
    inside = (t > t_start) & (t < t_end)
    times = np.concatenate(([t_start], t[inside], [t_end]))
    error = np.abs(np.interp(times, t, v) - final)
    outside = np.nonzero(error > band)[0]
    if len(outside) == 0:
        return 0.0
    last = outside[-1]
    if last == len(times) - 1:
        raise ValueError("the trace has not settled by t_end")
    # interpolate the entry between the last point outside and the next one
    e0, e1 = error[last], error[last + 1]
    t0, t1 = times[last], times[last + 1]
    entry = t0 + (e0 - band) * (t1 - t0) / (e0 - e1)
    if entry > t_end - hold * (t_end - t_start):
        raise ValueError("the trace has not settled by t_end")
    return float(entry - t_start)


def settled_from(times, errors, bound, start):
    """Time after start from which every later sample of errors stays within +-bound.

    The last sample must lie within the bound, or the quantity has not settled in the record.
    """
    times = np.asarray(times, dtype=float)
    errors = np.asarray(errors, dtype=float)
    if times.ndim != 1 or times.shape != errors.shape:
        raise ValueError("times and errors must be one-dimensional and of equal length")
    if not np.all(np.isfinite(times)) or not np.all(np.isfinite(errors)):
        raise ValueError("times or errors hold a non-finite value")
    if bound <= 0:
        raise ValueError("the bound must be positive")
    after = times > start
    if not np.any(after):
        raise ValueError("no sample after the start")
    times, errors = times[after], errors[after]
    if np.any(np.diff(times) <= 0):
        raise ValueError("sample times must rise")
    outside = np.nonzero(np.abs(errors) > bound)[0]
    if len(outside) == 0:
        return float(times[0] - start)
    if outside[-1] == len(times) - 1:
        raise ValueError("the record ends outside the bound")
    return float(times[outside[-1] + 1] - start)

def excursion(t, v, start, stop, initial, final):
    """Largest move of v against the direction from initial to final, inside [start, stop]."""
    t, v = _as_trace(t, v)
    if final == initial:
        raise ValueError("no step to take a direction from")
    window = (t >= start) & (t <= stop)
    if not np.any(window):
        raise ValueError("no point of the trace inside the window")
    direction = np.sign(final - initial)
    return max(0.0, float(np.max(direction * (initial - v[window]))))


def least_margin(margins):
    """The entry with the smallest value of its trace: (name, value)."""
    if not margins:
        raise ValueError("no margins to compare")
    lows = {}
    for name, trace in margins.items():
        trace = np.asarray(trace, dtype=float)
        if trace.size == 0 or not np.all(np.isfinite(trace)):
            raise ValueError(f"margin trace {name} is empty or not finite")
        lows[name] = float(trace.min())
    name = min(lows, key=lows.get)
    return name, lows[name]


# FILES

def read_wrdata(path, names):
    """Read an ngspice wrdata file holding len(names) vectors against one scale."""
    path = Path(path)
    if not path.is_file():
        raise FileNotFoundError(f"no waveform file {path}")
    data = np.loadtxt(path, ndmin=2)
    if data.shape[1] != 2 * len(names):
        raise ValueError(f"{path} has {data.shape[1]} columns, expected {2 * len(names)}")
    if not np.all(np.isfinite(data)):
        raise ValueError(f"{path} holds NaN or infinity")
    trace = {"time": data[:, 0]}
    for index, name in enumerate(names):
        trace[name] = data[:, 2 * index + 1]
    return trace


def figure_line(name, value):
    if value is None or not math.isfinite(value):
        raise ValueError(f"figure {name} is not a finite number")
    return f"{name} = {value:.6g}"


# LOOP CONSISTENCY

def loop_consistency(u, x1, x2, bits, k2, weights, margin):
    """Check the second integrator and the decision against the loop equations, cycle by cycle.

    u, x1 and x2 are sampled at the end of each phase 1 (differential volts), bits[n] is the
    decision taken from those samples. Returns (worst |x2 step - k2 x1| in volts, number of
    bits that disagree with sign(u + w1 x1 + w2 x2) where that sum is further than margin from 0,
    number of such cycles).
    """
    u, x1, x2 = (np.asarray(value, dtype=float) for value in (u, x1, x2))
    signs = bipolar(bits)
    count = len(u)
    if count < 2 or not len(x1) == len(x2) == len(signs) == count:
        raise ValueError("u, x1, x2 and bits must be records of one length, at least two")
    if not all(np.all(np.isfinite(value)) for value in (u, x1, x2)):
        raise ValueError("samples hold NaN or infinity")
    step_error = np.max(np.abs(np.diff(x2) - k2 * x1[:-1]))
    decision = u + weights[0] * x1 + weights[1] * x2
    clear = np.abs(decision) > margin
    wrong = np.count_nonzero(np.sign(decision[clear]) != signs[clear])
    return float(step_error), int(wrong), int(np.count_nonzero(clear))


# BIT PATH

def stray_changes(t, v, opens, closes, threshold):
    """Check that v holds still between its windows, cycle by cycle.

    Window i runs from opens[i] to closes[i], and v must not cross threshold from closes[i]
    to opens[i + 1]. Returns (number of such intervals in which it crosses, largest move of v
    from its value at closes[i] inside any of them, in volts).
    """
    t, v = _as_trace(t, v)
    opens = np.asarray(opens, dtype=float)
    closes = np.asarray(closes, dtype=float)
    if len(opens) < 2 or len(opens) != len(closes):
        raise ValueError("need at least two windows, each with an open and a close")
    if np.any(closes <= opens) or np.any(opens[1:] <= closes[:-1]):
        raise ValueError("windows must be ordered and must not overlap")
    if opens[0] < t[0] or opens[-1] > t[-1]:
        raise ValueError("a window lies outside the trace")
    count, largest = 0, 0.0
    for start, stop in zip(closes[:-1], opens[1:]):
        inside = (t > start) & (t < stop)
        times = np.concatenate(([start], t[inside], [stop]))
        values = np.interp(times, t, v)
        above = values > threshold
        if np.any(above != above[0]):
            count += 1
        largest = max(largest, float(np.max(np.abs(values - values[0]))))
    return count, largest


def dac_bits(t, positive, negative, times, threshold, lead=2e-9):
    """The bit the DAC applied before each of times: 1, 0, or -1 where both switch drives agree."""
    high = sample_before(t, positive, times, lead) > threshold
    low = sample_before(t, negative, times, lead) > threshold
    return np.where(high & ~low, 1, np.where(low & ~high, 0, -1))


def register_misses(applied, registered):
    """Cycles in which the register holds another bit than the DAC applied (or the DAC none)."""
    applied = np.asarray(applied)
    registered = np.asarray(registered)
    if applied.ndim != 1 or len(applied) == 0 or applied.shape != registered.shape:
        raise ValueError("bit records must be non-empty and of one length")
    if not set(np.unique(applied).tolist()) <= {-1, 0, 1}:
        raise ValueError("applied bits must be 0, 1 or -1")
    if not set(np.unique(registered).tolist()) <= {0, 1}:
        raise ValueError("registered bits must be 0 or 1")
    return int(np.count_nonzero(applied != registered))


def bit_path(time, trace, threshold, start, stop, lead=2e-9):
    """Bit-path counts of a whole-modulator run between start and stop.

    trace holds clk, ph1, ph2, d, q, dacp and dacn against time. The comparator may move d
    from each falling edge of ph1 to the next rising edge of ph2. The DAC bit is read before
    each rising clock edge, where the register takes d, and the register's q before the
    following falling edge. Returns (cycles in which d changes outside its window, largest
    move of d there in volts, cycles in which q differs from the DAC's bit, cycles checked).
    """
    opens = crossings(time, trace["ph1"], threshold, rising=False)
    opens = opens[(opens >= start) & (opens < stop)]
    rises = crossings(time, trace["ph2"], threshold, rising=True)
    closes = np.array([rises[rises > edge][0] if np.any(rises > edge) else np.nan for edge in opens])
    if len(opens) < 2 or not np.all(np.isfinite(closes)):
        raise ValueError("no complete comparator window in the record")
    changes, dip = stray_changes(time, trace["d"], opens, closes, threshold)

    rising = crossings(time, trace["clk"], threshold, rising=True)
    falling = crossings(time, trace["clk"], threshold, rising=False)
    rising = rising[(rising > start + lead) & (rising < stop) & (rising < falling[-1])]
    if len(rising) == 0:
        raise ValueError("no rising clock edge in the record")
    following = np.array([falling[falling > edge][0] for edge in rising])
    applied = dac_bits(time, trace["dacp"], trace["dacn"], rising, threshold, lead)
    registered = (sample_before(time, trace["q"], following, lead) > threshold).astype(int)
    return changes, dip, register_misses(applied, registered), len(rising)


# COMPARATOR

def trip_point(levels, bits):
    """Input level at which a ramp's decisions change from 0 to 1: midway between the last 0 and the first 1."""
    levels = np.asarray(levels, dtype=float)
    bits = np.asarray(bits)
    if levels.ndim != 1 or len(levels) < 2 or levels.shape != bits.shape:
        raise ValueError("levels and bits must be records of one length, at least two")
    if not np.all(np.isfinite(levels)) or not set(np.unique(bits).tolist()) <= {0, 1}:
        raise ValueError("levels must be finite and bits 0 or 1")
    order = np.argsort(levels, kind="stable")
    levels, bits = levels[order], bits[order]
    changes = np.count_nonzero(np.diff(bits))
    if changes != 1 or bits[0] != 0:
        raise ValueError(f"the decisions do not change once from 0 to 1 along the ramp ({changes} changes)")
    first = int(np.argmax(bits))
    return float((levels[first - 1] + levels[first]) / 2)


# INTEGRATOR OFFSET

def integrator_offset(x1, bits, level=0.0):
    """Input-referred offset of an integrator clocked with known bits.

    x1[n] is the differential output sampled at the end of phase 1 of cycle n (volts), and
    bits[n] the bit applied in phase 2 of cycle n, 1 subtracting the reference. level is the
    input as a fraction of full scale. Each step is fitted as
    x1[n+1] - x1[n] = a (level - v[n]) + b - leak x1[n], so that a is k1 times full scale.
    Returns (offset as a fraction of full scale, b / a; k1; leak a cycle).
    """
    x1 = np.asarray(x1, dtype=float)
    signs = bipolar(bits)
    if x1.ndim != 1 or len(x1) < 5 or len(signs) != len(x1):
        raise ValueError("x1 and bits must be records of one length, at least five")
    if not np.all(np.isfinite(x1)) or not math.isfinite(level):
        raise ValueError("samples hold NaN or infinity")
    steps = np.diff(x1)
    terms = np.column_stack([level - signs[:-1], np.ones(len(steps)), -x1[:-1]])
    if np.linalg.matrix_rank(terms) < 3:
        raise ValueError("the bits and samples cannot separate the reference, offset and leak")
    (gain, offset, leak), *_ = np.linalg.lstsq(terms, steps, rcond=None)
    if gain <= 0:
        raise ValueError("x1 does not move against the bits")
    return float(offset / gain), float(gain / FULL_SCALE), float(leak)


# INTEGRATOR STEP

def step_dynamics(t, v, t_start, t_end, t_sample):
    """Slew rate, closed-loop time constant and settling window of one integrator step.

    The step starts at t_start (ph2d) and its final value is read at t_end. The slew rate is
    the fastest move toward the final value, so the kick against it at ph2d is left out. The
    time constant comes from the last entries into the 1 % and 0.1 % bands, which holds for
    a tail that rings. Returns (slew in V/s, tau in s, window t_sample - t_start in s, step in V).
    """
    t, v = _as_trace(t, v)
    if not t_start < t_end <= t_sample:
        raise ValueError("the step needs t_start < t_end <= t_sample")
    coarse = settle_time(t, v, t_start, t_end, rel_tol=1e-2)
    fine = settle_time(t, v, t_start, t_end, rel_tol=1e-3)
    if fine <= coarse:
        raise ValueError("the step enters the 0.1 % band no later than the 1 % band")
    initial = float(np.interp(t_start, t, v))
    final = float(np.interp(t_end, t, v))
    window = (t >= t_start) & (t <= t_start + fine)
    times, values = t[window], v[window]
    if len(times) < 3:
        raise ValueError("too few points in the step to take a slope")
    slope = np.diff(values) / np.diff(times)
    slew = float(np.max(np.sign(final - initial) * slope))
    if slew <= 0:
        raise ValueError("the trace never moves toward its final value")
    return slew, (fine - coarse) / math.log(10), t_sample - t_start, final - initial


# OUTPUT SWING

def swing_at_margin(levels, margins, limit):
    """Output level at which the least saturation margin first falls to limit.

    levels is a sweep walking out from zero (either sign) and margins the least margin of
    any device at each level. Returns the interpolated |level|, or None when the margin stays
    above limit over the whole sweep.
    """
    levels, margins = np.asarray(levels, dtype=float), np.asarray(margins, dtype=float)
    if levels.ndim != 1 or levels.shape != margins.shape or len(levels) < 2:
        raise ValueError("levels and margins must be records of one length, at least two")
    if not (np.all(np.isfinite(levels)) and np.all(np.isfinite(margins))):
        raise ValueError("levels or margins hold NaN or infinity")
    magnitude = np.abs(levels)
    if np.any(np.diff(magnitude) <= 0):
        raise ValueError("the sweep does not walk out from zero")
    if margins[0] < limit:
        return 0.0
    below = np.nonzero(margins < limit)[0]
    if len(below) == 0:
        return None
    last, first = below[0] - 1, below[0]
    fraction = (margins[last] - limit) / (margins[last] - margins[first])
    return float(magnitude[last] + fraction * (magnitude[first] - magnitude[last]))


# NOISE FIT

def fit_noise(frequency, density, white_band, flicker_band):
    """Fit S(f) = white + kf / f to a noise density in V^2/Hz.

    The white level is the median of the density over white_band, and kf the median of
    (S - white) f over flicker_band. Returns (white in V^2/Hz, kf in V^2).
    """
    frequency, density = np.asarray(frequency, dtype=float), np.asarray(density, dtype=float)
    if frequency.ndim != 1 or frequency.shape != density.shape or len(frequency) < 4:
        raise ValueError("frequency and density must be records of one length")
    if not (np.all(np.isfinite(frequency)) and np.all(np.isfinite(density))) or np.any(density < 0):
        raise ValueError("the spectrum holds NaN, infinity or a negative density")
    bands = []
    for low, high in (white_band, flicker_band):
        inside = (frequency >= low) & (frequency <= high)
        if np.count_nonzero(inside) < 2:
            raise ValueError(f"fewer than two points between {low:g} and {high:g} Hz")
        bands.append(inside)
    white = float(np.median(density[bands[0]]))
    flicker = float(np.median((density[bands[1]] - white) * frequency[bands[1]]))
    return white, max(flicker, 0.0)
