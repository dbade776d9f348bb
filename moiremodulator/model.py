import math
from dataclasses import dataclass
from typing import NamedTuple

import numpy as np

from moiremodulator.blocks import BAND, BOLTZMANN, CAP_AREA, CAP_CORNER, CAP_PERIMETER, OSR
from moiremodulator.measure import FULL_SCALE, bipolar, incremental_mean
from moiremodulator.netlist import parse_value, subcircuit


CLOCK = 2 * OSR * BAND  # 1.024 MHz
SETTLING_WINDOW = 465e-9  # phase 2 from ph2d to ph1 rising
RECORD = 2 ** 17
TONE_BIN = 37  # 289 Hz over 2^17 samples, so harmonics 2 and 3 fall in band

DESIGN_COUNTS = {"cs1": 4, "ci1": 24, "cs2": 2, "ci2": 8, "c0": 1, "c1": 12, "c2": 24}
UNIT = {"int1": 0.5e-12, "int2": 0.125e-12, "summer": 25e-15}  # nominal unit capacitors, F


# INTEGRATOR

def finite_gain(k, gain, parasitic=0.0):
    """Leak alpha and coefficient k_eff of a parasitic-insensitive integrator whose OTA has DC gain A.

    x[n+1] = alpha x[n] + k_eff input[n]. parasitic is the virtual-ground capacitance as a
    fraction of Ci; it is zero unless a figure gives it.
    """
    if not gain > 0:
        raise ValueError(f"OTA gain must be positive, got {gain}")
    loss = 1.0 / gain
    alpha = (1 + (1 + parasitic) * loss) / (1 + (1 + k + parasitic) * loss)
    k_eff = k / (1 + (1 + k + parasitic) * loss)
    return alpha, k_eff


def settling_error(step, tau, slew_rate, window):
    """Part of an output step that is still missing at the end of the settling window.

    A step up to slew_rate * tau settles exponentially. A larger one slews at slew_rate until
    slew_rate * tau is left and then settles with tau; if the window ends while it slews, the
    output has moved slew_rate * window. The result has the sign of step.
    """
    size = abs(step)
    linear = math.inf if slew_rate == math.inf else slew_rate * tau
    if size <= linear:
        return step * math.exp(-window / tau) if tau > 0 else 0.0

    slewing = size / slew_rate - tau
    if window <= slewing:
        return math.copysign(size - slew_rate * window, step)
    remaining = linear * math.exp(-(window - slewing) / tau) if tau > 0 else 0.0
    return math.copysign(remaining, step)


def clip(x, swing):
    return min(swing, max(-swing, x))


@dataclass(frozen=True)
class Integrator:
    sampling: float                    # Cs per side, F
    integrating: float                 # Ci per side, F
    gain: float = math.inf             # OTA DC gain, V/V
    parasitic: float = 0.0             # virtual-ground load per side, F
    tau: float = 0.0                   # closed-loop time constant in phase 2, s
    slew_rate: float = math.inf        # differential output, V/s
    window: float = SETTLING_WINDOW    # settling time in phase 2, s
    swing: float = math.inf            # differential output limit, V
    offset: float = 0.0                # OTA input-referred offset, differential, V

    def __post_init__(self):
        if not (self.sampling > 0 and self.integrating > 0):
            raise ValueError("Cs and Ci must be positive")
        if not (self.gain > 0 and self.slew_rate > 0 and self.window > 0 and self.swing > 0):
            raise ValueError("gain, slew rate, window and swing must be positive")
        if not (self.tau >= 0 and self.parasitic >= 0):
            raise ValueError("tau and the parasitic capacitance must not be negative")
        if not math.isfinite(self.offset):
            raise ValueError("the OTA offset must be finite")

    @property
    def k(self):
        return self.sampling / self.integrating

    def coefficients(self):
        return finite_gain(self.k, self.gain, self.parasitic / self.integrating)

    def stepper(self):
        """step(x, drive, before, after) -> the settled and clipped output one clock later.

        before and after are the OTA's input error (offset and flicker, with the chopper's
        sign) while x was held and during this transfer. The output carries that error on
        top of the charge of Ci, and the transfer adds it to the drive:

            x[n+1] = alpha (x[n] - before) + k_eff (drive + after) + after
        """
        alpha, k_eff = self.coefficients()
        tau, slew_rate, window, swing = self.tau, self.slew_rate, self.window, self.swing

        def step(x, drive, before=0.0, after=0.0):
            target = alpha * (x - before) + k_eff * (drive + after) + after
            settled = target - settling_error(target - x, tau, slew_rate, window)
            return min(swing, max(-swing, settled))

        return step

    def step(self, x, drive, before=0.0, after=0.0):
        return self.stepper()(x, drive, before, after)


# SUMMER AND COMPARATOR

@dataclass(frozen=True)
class Summer:
    c0: float                # input branch per side, F
    c1: float                # x1 branch, F
    c2: float                # x2 branch, F
    parasitic: float = 0.0   # top-node load per side (wiring, comparator input), F

    def __post_init__(self):
        if not (self.c0 > 0 and self.c1 > 0 and self.c2 > 0 and self.parasitic >= 0):
            raise ValueError("summer capacitors must be positive")

    @property
    def total(self):
        return self.c0 + self.c1 + self.c2 + self.parasitic

    def output(self, u, x1, x2):
        return (self.c0 * u + self.c1 * x1 + self.c2 * x2) / self.total


@dataclass(frozen=True)
class Comparator:
    offset: float = 0.0   # at the comparator input, V
    noise: float = 0.0    # rms per decision at the comparator input, V


# NOISE

@dataclass(frozen=True)
class Noise:
    temperature: float = 0.0     # for kT/C of Cs1, K; 0 leaves kT/C out
    ota1_sampled: float = 0.0    # ota1 white noise, in-band rms referred to the input, V
    ota1_flicker: float = 0.0    # ota1 Kf of the input-referred density Kf/f, V^2
    ota2: float = 0.0            # ota2 white noise, rms per sample at the second integrator's input, V


def flicker_coefficient(inband, low=1.0, high=BAND):
    """Kf of a density Kf/f that holds inband volts rms between low and high."""
    if not (inband >= 0 and 0 < low < high):
        raise ValueError("need inband >= 0 and 0 < low < high")
    return inband ** 2 / math.log(high / low)


def white_noise(rms, count, generator):
    if rms == 0:
        return np.zeros(count)
    return generator.normal(0.0, rms, count)


def ktc_noise(capacitance, temperature, count, generator):
    """kT/C of a differential sampling capacitor (capacitance per side), both phases."""
    if temperature == 0:
        return np.zeros(count)
    return white_noise(math.sqrt(4 * BOLTZMANN * temperature / capacitance), count, generator)


def sampled_noise(inband, count, generator, osr=OSR):
    """White sequence that puts inband volts rms into the band."""
    return white_noise(inband * math.sqrt(osr), count, generator)


def flicker_noise(coefficient, count, generator):
    """Sequence of one-sided density coefficient / f, built in the frequency domain.

    Bin k carries the integral of coefficient / f over its own width, from (k - 1/2) to
    (k + 1/2) bins, with a random phase. The magnitudes are fixed rather than drawn, so that
    one record holds the expected flicker power and a figure does not hang on the draw of its
    few lowest bins.
    """
    if coefficient == 0:
        return np.zeros(count)
    if count < 4 or coefficient < 0:
        raise ValueError("flicker noise needs a positive coefficient and at least 4 samples")
    bins = np.arange(count // 2 + 1)
    power = np.zeros(len(bins))
    power[1:] = coefficient * np.log((2 * bins[1:] + 1) / (2 * bins[1:] - 1))
    power[-1] = 0.0
    phase = generator.uniform(0.0, 2 * np.pi, len(bins))
    spectrum = count * np.sqrt(power / 2) * np.exp(1j * phase)
    return np.fft.irfft(spectrum, count)


def flicker_power(coefficient, count, clock=CLOCK, band=BAND):
    """In-band power of flicker_noise over a record: coefficient times ln(2 last + 1)."""
    last = int(band * count / clock)
    return coefficient * math.log((last + 0.5) / 0.5)


def band_power(sequence, clock=CLOCK, band=BAND):
    """Power of a sequence in bins 1 to the band edge, without a window."""
    values = _finite(sequence, "sequence")
    count = len(values)
    last = int(band * count / clock)
    if last < 1:
        raise ValueError("the record is too short to hold a bin inside the band")
    power = 2 * np.abs(np.fft.rfft(values)) ** 2 / count ** 2
    return float(np.sum(power[1:last + 1]))


# PARAMETERS

@dataclass(frozen=True)
class Modulator:
    first: Integrator
    second: Integrator
    summer: Summer
    comparator: Comparator = Comparator()
    noise: Noise = Noise()
    full_scale: float = FULL_SCALE     # differential reference, V
    clock: float = CLOCK               # Hz
    chop: bool = True                  # chop pin, high by default


def ideal(counts=None):
    """The loop with the given unit counts (the design's by default) and nothing else."""
    counts = {**DESIGN_COUNTS, **(counts or {})}
    return Modulator(
        first=Integrator(counts["cs1"] * UNIT["int1"], counts["ci1"] * UNIT["int1"]),
        second=Integrator(counts["cs2"] * UNIT["int2"], counts["ci2"] * UNIT["int2"]),
        summer=Summer(*(counts[name] * UNIT["summer"] for name in ["c0", "c1", "c2"])))


def from_netlist(text, corner="typ"):
    """The loop with the capacitors of a netlist, ideal in everything else."""
    arrays = capacitor_arrays(text, corner)
    return Modulator(
        first=Integrator(arrays["cs1"].capacitance, arrays["ci1"].capacitance),
        second=Integrator(arrays["cs2"].capacitance, arrays["ci2"].capacitance),
        summer=Summer(arrays["c0"].capacitance, arrays["c1"].capacitance, arrays["c2"].capacitance,
                      arrays["cpar"].capacitance))


# NETLIST

class Array(NamedTuple):
    units: int            # per side
    capacitance: float    # per side, F


ARRAYS = {
    "int1_sc": {"cs1": [("topp", "botp"), ("topn", "botn")], "ci1": [("vgn", "outp"), ("vgp", "outn")]},
    "int2_sc": {"cs2": [("topp", "botp"), ("topn", "botn")], "ci2": [("vgn", "outp"), ("vgp", "outn")]},
    "summer": {"c0": [("yp", "b0p"), ("yn", "b0n")], "c1": [("yp", "b1p"), ("yn", "b1n")],
               "c2": [("yp", "b2p"), ("yn", "b2n")]},
}
SUMMER_TOP = ("yp", "yn")


def unit_capacitance(width, length, corner="typ"):
    """cap_cmim of width and length in metres; the corner scales the area term only, as the kit does."""
    if corner not in CAP_CORNER:
        raise ValueError(f"unknown capacitor corner {corner!r}, expected one of {sorted(CAP_CORNER)}")
    width, length = width * 1e6, length * 1e6
    return CAP_AREA * CAP_CORNER[corner] * width * length + CAP_PERIMETER * 2 * (width + length)


def _elements(text, cell, model):
    """(nodes, parameters) of every instance of model inside cell."""
    _, body = subcircuit(text, cell)
    found = []
    for line in body:
        fields = line.split(";")[0].split()
        positional = [item for item in fields if "=" not in item]
        if len(positional) < 2 or positional[0][0] not in "xX" or positional[-1].lower() != model:
            continue
        parameters = dict(item.lower().split("=", 1) for item in fields if "=" in item)
        found.append((tuple(positional[1:-1]), parameters))
    return found


def capacitor_arrays(text, corner="typ", cells=tuple(ARRAYS)):
    """Unit counts and capacitance per side of Cs1, Ci1, Cs2, Ci2, C0, C1 and C2, plus the summer's top-node load.

    Units are found by the two nodes they join, in either order. Both sides of an array must
    hold the same number of units. cells limits the search to some of int1_sc, int2_sc and summer.
    """
    arrays = {}
    for cell in cells:
        wanted = ARRAYS[cell]
        units = {}
        for nodes, parameters in _elements(text, cell, "cap_cmim"):
            if len(nodes) != 2 or "w" not in parameters or "l" not in parameters:
                raise ValueError(f"cap_cmim in {cell} without two nodes, w and l: {nodes}")
            capacitance = unit_capacitance(parse_value(parameters["w"]), parse_value(parameters["l"]), corner)
            units.setdefault(frozenset(nodes), []).append(capacitance)
        for name, sides in wanted.items():
            found = [units.get(frozenset(pair), []) for pair in sides]
            counts = [len(side) for side in found]
            if min(counts) == 0:
                raise ValueError(f"{name} of {cell} has no unit between {' or '.join('-'.join(p) for p in sides)}")
            if counts[0] != counts[1]:
                raise ValueError(f"{name} of {cell} has {counts[0]} units on one side and {counts[1]} on the other")
            arrays[name] = Array(counts[0], sum(map(sum, found)) / 2)

    if "summer" not in cells:
        return arrays
    loads = wire_loads(text, "summer")
    arrays["cpar"] = Array(0, sum(loads.get(node, 0.0) for node in SUMMER_TOP) / 2)
    return arrays


def wire_loads(text, cell):
    """{net: F} of the estimated wire loads (cparasitic to vss) inside a cell."""
    loads = {}
    for nodes, parameters in _elements(text, cell, "cparasitic"):
        if len(nodes) != 2 or nodes[1].lower() != "vss" or "c" not in parameters:
            raise ValueError(f"cparasitic in {cell} that is not one net's load to vss: {nodes} {parameters}")
        loads[nodes[0]] = loads.get(nodes[0], 0.0) + parse_value(parameters["c"])
    return loads


# LOOP

def _finite(sequence, name):
    values = np.asarray(sequence, dtype=float)
    if values.ndim != 1 or len(values) == 0:
        raise ValueError(f"{name} must be a non-empty 1-D sequence")
    if not np.all(np.isfinite(values)):
        raise ValueError(f"{name} holds NaN or infinity")
    return values


class Sequences(NamedTuple):
    referred: np.ndarray   # kT/C and ota1's white noise at the input, V
    flicker: np.ndarray    # ota1's flicker at its own input, V
    second: np.ndarray     # ota2's white noise at integrator 2's input, V
    decision: np.ndarray   # at the comparator input, V


def noise_sequences(parameters, count, seed):
    """The noise of one run, each part from its own seeded stream."""
    noise = parameters.noise
    ktc, sampled, flicker, second, decision = (
        np.random.default_rng(stream) for stream in np.random.SeedSequence(seed).spawn(5))
    referred = (ktc_noise(parameters.first.sampling, noise.temperature, count, ktc)
                + sampled_noise(noise.ota1_sampled, count, sampled))
    return Sequences(referred, flicker_noise(noise.ota1_flicker, count, flicker),
                     white_noise(noise.ota2, count, second), white_noise(parameters.comparator.noise, count, decision))


def chop_signs(count, chop=True):
    """Sign of ota1's chopper in phase 2 of each cycle: +1 -1 +1 ... with chop high, else +1."""
    if not chop:
        return np.ones(count)
    return np.where(np.arange(count) % 2 == 0, 1.0, -1.0)


class Run(NamedTuple):
    bits: np.ndarray   # +1 or -1; +1 subtracts full scale
    x1: np.ndarray     # settled, as sampled for decision n, V
    x2: np.ndarray


def simulate(parameters, u, seed=0, reset=None):
    """Closed-loop run over the input samples u (V) from empty integrators.

        y[n]    = (C0 u[n] + C1 x1[n] + C2 x2[n]) / (C0 + C1 + C2 + Cpar) + offset,   v[n] = sign(y[n])
        x1[n+1] = x1[n] + k1 (u[n] - v[n] FS + c[n] e1[n])  + the output terms of e1
        x2[n+1] = x2[n] + k2 (x1[n] + e2)                    + the output term of e2

    Each integrator step carries its own leak, settling, slewing and clipping. kT/C and white
    noise join u in integrator 1 only, because the summer's path to the comparator is shaped
    by the loop. e1 is ota1's offset plus its flicker, and c[n] the chopper's sign (chop_signs),
    so with chop high e1 reaches x1 as a square at fs/2. e2 is ota2's offset.

    reset[n] true is rst high for cycle n: both integrators lose the charge of Ci, so x1[n+1]
    and x2[n+1] hold only their OTA's own error, and the reading starts with decision n+1.
    """
    u = _finite(u, "u")
    count = len(u)
    if reset is None:
        reset = np.zeros(count, dtype=bool)
    reset = np.asarray(reset)
    if reset.shape != (count,) or not set(np.unique(reset).tolist()) <= {0, 1}:
        raise ValueError("reset must hold one true or false value for each input sample")

    noise = noise_sequences(parameters, count, seed)
    drive = (u + noise.referred).tolist()
    first_error = (chop_signs(count, parameters.chop) * (parameters.first.offset + noise.flicker)).tolist()
    second_error = parameters.second.offset
    second_noise = noise.second.tolist()
    decision_noise = noise.decision.tolist()
    samples = u.tolist()
    resets = reset.astype(bool).tolist()

    summer = parameters.summer
    w0, w1, w2 = summer.c0 / summer.total, summer.c1 / summer.total, summer.c2 / summer.total
    offset = parameters.comparator.offset
    reference = parameters.full_scale
    first = parameters.first.stepper()
    second = parameters.second.stepper()
    first_swing, second_swing = parameters.first.swing, parameters.second.swing

    bits, x1s, x2s = [0.0] * count, [0.0] * count, [0.0] * count
    x1 = x2 = 0.0
    held1 = held2 = 0.0
    for n in range(count):
        y = w0 * samples[n] + w1 * x1 + w2 * x2 + offset + decision_noise[n]
        v = 1.0 if y >= 0.0 else -1.0
        bits[n], x1s[n], x2s[n] = v, x1, x2
        if resets[n]:
            x1, x2 = clip(first_error[n], first_swing), clip(second_error, second_swing)
        else:
            x1, x2 = (first(x1, drive[n] - v * reference, held1, first_error[n]),
                      second(x2, x1 + second_noise[n], held2, second_error))
        held1, held2 = first_error[n], second_error
    return Run(np.array(bits), np.array(x1s), np.array(x2s))


# INCREMENTAL READING

class Reading(NamedTuple):
    value: float      # decoded, fraction of full scale
    error: float      # value minus the input, fraction of full scale
    bits: np.ndarray  # the count bits after the reset


def incremental_reading(parameters, level, count=256, warmup=16, seed=0):
    """One incremental reading of a DC input (fraction of full scale) after a one-cycle reset.

    The loop runs free for warmup cycles, so that the reset has charge to clear, and the
    chopper's phase at the start of the reading follows the parity of warmup.
    """
    if not (math.isfinite(level) and abs(level) < 1):
        raise ValueError(f"the input must lie inside full scale, got {level}")
    if count < 2 or warmup < 0:
        raise ValueError("a reading needs at least 2 cycles and a warm-up of 0 or more")
    total = warmup + 1 + count
    reset = np.zeros(total, dtype=bool)
    reset[warmup] = True
    run = simulate(parameters, np.full(total, level * parameters.full_scale), seed, reset)
    bits = run.bits[warmup + 1:]
    value = incremental_mean(bits)
    return Reading(value, value - level, bits)


def second_offset_error(offset, k1, count, full_scale=FULL_SCALE):
    """Reading error that ota2's offset leaves: 2 e2 / (k1 (N - 1)), as a fraction of full scale."""
    if not (k1 > 0 and count >= 2):
        raise ValueError("need k1 > 0 and at least 2 cycles")
    return 2 * offset / (k1 * (count - 1)) / full_scale


def replay_first_integrator(parameters, u, bits, x1_start):
    """Integrator 1 alone, driven by the samples u and the bits (1 or +1 subtracts full scale), noise off.

    Returns len(u) + 1 values: x1_start, then x1[n + 1] from x1[n], u[n] and bits[n].
    """
    u = _finite(u, "u")
    v = bipolar(bits)
    if len(v) != len(u):
        raise ValueError(f"{len(u)} input samples for {len(v)} bits")
    if not math.isfinite(x1_start):
        raise ValueError("x1_start must be finite")
    step = parameters.first.stepper()
    reference = parameters.full_scale
    x1 = [float(x1_start)]
    for sample, bit in zip(u.tolist(), v.tolist()):
        x1.append(step(x1[-1], sample - bit * reference))
    return np.array(x1)


# SPECTRUM

# 7-term Blackman-Harris, sidelobes near -180 dB
WINDOW = (0.27105140069342, 0.43329793923448, 0.21812299954311, 0.06592544638803,
          0.01081174209837, 0.00077658482522, 0.00001388721735)
SPREAD = len(WINDOW) - 1  # bins either side of a coherent line
HARMONICS = range(2, 6)


def window(count):
    """Periodic window, so that a coherent line stays within SPREAD bins of its own."""
    phase = 2 * np.pi * np.arange(count) / count
    return sum((-1) ** term * weight * np.cos(term * phase) for term, weight in enumerate(WINDOW))


class Spectrum(NamedTuple):
    sndr_db: float
    snr_db: float
    thd_db: float
    signal: float       # power of the tone, in the sequence's units squared
    noise: float        # in-band noise, the noise bins' mean over every in-band bin
    harmonics: float    # harmonics 2 to 5 that fall in band


def sine(amplitude_dbfs, tone_bin, count, full_scale=FULL_SCALE):
    """Coherent sine of tone_bin cycles over count samples, peak full_scale at 0 dBFS."""
    return full_scale * 10 ** (amplitude_dbfs / 20) * np.sin(2 * np.pi * tone_bin * np.arange(count) / count)


def spectrum(sequence, tone_bin, clock=CLOCK, band=BAND):
    """SNDR, SNR and THD of the coherent tone in bin tone_bin of a record.

    Bins 1 to the band edge count. The DC line, the tone and harmonics 2 to 5 each take
    SPREAD bins either side. The noise is the mean of the remaining bins over every in-band
    bin, and the harmonics are counted above that mean; THD is -inf when none rises above it.
    """
    values = _finite(sequence, "sequence")
    count = len(values)
    last = int(band * count / clock)
    if not (isinstance(tone_bin, (int, np.integer)) and 2 * SPREAD < tone_bin <= last - SPREAD):
        raise ValueError(f"tone bin {tone_bin} must lie between {2 * SPREAD + 1} and {last - SPREAD} "
                         f"for {count} samples")

    weights = window(count)
    power = 2 * np.abs(np.fft.rfft(values * weights)[:last + 1]) ** 2 / (count * np.sum(weights ** 2))

    def line(center):
        return np.arange(max(center - SPREAD, 0), min(center + SPREAD, last) + 1)

    tone = line(tone_bin)
    harmonics = [line(order * tone_bin) for order in HARMONICS if order * tone_bin - SPREAD <= last]
    counted = np.ones(last + 1, dtype=bool)
    for group in [line(0), tone] + harmonics:
        counted[group] = False
    if np.count_nonzero(counted) < 4:
        raise ValueError("too few noise bins left in band")

    density = float(np.mean(power[counted]))
    noise = density * last
    signal = float(np.sum(power[tone]))
    distortion = sum(max(0.0, float(np.sum(power[group])) - density * len(group)) for group in harmonics)
    if not (signal > 0 and noise > 0):
        raise ValueError("the record holds no tone or no noise in band")
    thd = 10 * math.log10(distortion / signal) if distortion > 0 else -math.inf
    return Spectrum(10 * math.log10(signal / (noise + distortion)), 10 * math.log10(signal / noise),
                    thd, signal, noise, distortion)


# AMPLITUDE SWEEP

class Sweep(NamedTuple):
    amplitudes_dbfs: np.ndarray
    sndr_db: np.ndarray
    peak_sndr_db: float
    dynamic_range_db: float


def dynamic_range(amplitudes_dbfs, sndr_db):
    """(peak SNDR, amplitude span from SNDR = 0 dB to the amplitude of the peak).

    The 0 dB amplitude is interpolated at the highest crossing below the peak. If every point
    below the peak lies above 0 dB, it is extrapolated from the lowest point at 1 dB per dB.
    """
    amplitudes = _finite(amplitudes_dbfs, "amplitudes")
    sndr = _finite(sndr_db, "sndr")
    if len(amplitudes) != len(sndr) or len(amplitudes) < 2:
        raise ValueError("need at least two amplitudes, each with its SNDR")
    order = np.argsort(amplitudes)
    amplitudes, sndr = amplitudes[order], sndr[order]
    if np.any(np.diff(amplitudes) == 0):
        raise ValueError("amplitudes repeat")

    peak = int(np.argmax(sndr))
    if sndr[peak] <= 0:
        raise ValueError("SNDR never rises above 0 dB")
    below = np.nonzero(sndr[:peak + 1] <= 0)[0]
    if len(below) == 0:
        zero = amplitudes[0] - sndr[0]
    else:
        index = below[-1]
        a0, a1 = amplitudes[index], amplitudes[index + 1]
        s0, s1 = sndr[index], sndr[index + 1]
        zero = a0 + (0 - s0) * (a1 - a0) / (s1 - s0)
    return float(sndr[peak]), float(amplitudes[peak] - zero)


def amplitude_sweep(parameters, amplitudes_dbfs=tuple(range(-100, 1, 5)), tone_bin=TONE_BIN,
                    count=RECORD, seed=0):
    """SNDR of a coherent tone at each amplitude (dBFS), one seeded run each."""
    amplitudes = np.asarray(amplitudes_dbfs, dtype=float)
    sndr = np.array([
        spectrum(simulate(parameters, sine(amplitude, tone_bin, count, parameters.full_scale), seed).bits,
                 tone_bin, parameters.clock).sndr_db
        for amplitude in amplitudes])
    peak, span = dynamic_range(amplitudes, sndr)
    return Sweep(amplitudes, sndr, peak, span)
