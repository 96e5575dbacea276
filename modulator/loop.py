# ----------------------------------------------------------------------------
# loop.py                 Behavioural two-integrator loop of the stage
# ----------------------------------------------------------------------------

import math
from dataclasses import dataclass, field

import numpy as np

from modulator import spectrum

VREF  = 0.9                 # V differential, also full scale
START = 1024                # start-up samples left out of a record


def time_constant_ns(unity_mhz: float, feedback: float) -> float:
    return 1e3 / (2 * math.pi * feedback * unity_mhz)


def rms_from_psd(psd_v2_per_hz: float, fs: float = spectrum.FS) -> float:
    # one-sided density, white up to fs/2
    return math.sqrt(psd_v2_per_hz * fs / 2)


def require(owner, name: str, value, low: float, low_open: bool = False):
    if isinstance(value, bool) or not isinstance(value, (int, float)) or math.isnan(value):
        raise ValueError(f"{owner}.{name} = {value!r}: must be a number")
    if value < low or (low_open and value == low):
        bound = "above" if low_open else "at least"
        raise ValueError(f"{owner}.{name} = {value!r}: must be {bound} {low:g}")


# ---- Integrator --------------------------------------------------------------

@dataclass(frozen=True)
class Integrator:
    gain_db: float       = math.inf     # OTA DC gain
    parasitic: float     = 0.0          # summing-node capacitance over Ci
    slew_v_per_us: float = math.inf
    tau_ns: float        = 0.0          # closed-loop time constant
    window_ns: float     = 20.0
    range_v: float       = math.inf     # linear output range, +- V differential

    def __post_init__(self):
        require("Integrator", "gain_db", self.gain_db, 0.0, low_open=True)
        require("Integrator", "parasitic", self.parasitic, 0.0)
        require("Integrator", "slew_v_per_us", self.slew_v_per_us, 0.0, low_open=True)
        require("Integrator", "tau_ns", self.tau_ns, 0.0)
        require("Integrator", "window_ns", self.window_ns, 0.0, low_open=True)
        require("Integrator", "range_v", self.range_v, 0.0, low_open=True)

    def leakage(self, inputs: float) -> tuple:
        """Pole and gain scale of the SC integrator with finite OTA gain.

        inputs is the sum of the capacitor ratios that integrate into Ci.
        """
        if math.isinf(self.gain_db):
            return 1.0, 1.0
        gain = 10 ** (self.gain_db / 20)
        total = gain + 1 + self.parasitic + inputs
        return (gain + 1 + self.parasitic) / total, gain / total

    def settler(self):
        """Slew-then-linear settling of one step, or None when ideal."""
        slew = self.slew_v_per_us * 1e-3
        tau = self.tau_ns
        window = self.window_ns
        if math.isinf(slew) and tau == 0:
            return None
        knee = slew * tau if tau else 0.0
        residue = math.exp(-window / tau) if tau else 0.0

        def settle(start: float, target: float) -> float:
            step = target - start
            size = abs(step)
            if size <= knee:
                return target - step * residue
            slewing = size / slew - tau
            if slewing >= window:
                return start + math.copysign(slew * window, step)
            if not tau:
                return target
            return target - math.copysign(knee * math.exp((slewing - window) / tau), step)

        return settle


# ---- Loop --------------------------------------------------------------------

@dataclass(frozen=True)
class Run:
    bits: np.ndarray        # +-1, the decision at each period
    first: np.ndarray       # integrator outputs at each period, V differential
    second: np.ndarray
    input_v: np.ndarray     # noise included

    @property
    def swing_first(self) -> float:
        return float(np.max(np.abs(self.first)))

    @property
    def swing_second(self) -> float:
        return float(np.max(np.abs(self.second)))


@dataclass(frozen=True)
class Loop:
    a1: float               = 1 / 3     # Cs1 / Ci1, input and reference
    g2: float               = 1 / 2     # Cs2 / Ci2, first output
    h2: float               = 1 / 3     # Cr2 / Ci2, reference
    vref: float             = VREF
    first: Integrator       = field(default_factory=Integrator)
    second: Integrator      = field(default_factory=Integrator)
    offset_v: float         = 0.0       # comparator, input-referred
    noise_rms_v: float      = 0.0       # white part, input-referred, per sample
    noise_corner_hz: float  = 0.0       # 1/f corner, 0 for white
    seed: int               = 1

    def __post_init__(self):
        for name in ("a1", "g2", "h2", "vref"):
            require("Loop", name, getattr(self, name), 0.0, low_open=True)
        require("Loop", "offset_v", self.offset_v, -math.inf)
        require("Loop", "noise_rms_v", self.noise_rms_v, 0.0)
        require("Loop", "noise_corner_hz", self.noise_corner_hz, 0.0)
        for item in (self.first, self.second):
            if not isinstance(item, Integrator):
                raise ValueError(f"Loop integrators must be Integrator, not {type(item).__name__}")

    def stepper(self):
        """step(first, second, bit, input_v) -> (first, second) one period on, without noise."""
        pole1, scale1 = self.first.leakage(self.a1)
        pole2, scale2 = self.second.leakage(self.g2 + self.h2)
        a1 = self.a1 * scale1
        g2 = self.g2 * scale2
        h2 = self.h2 * scale2
        settle1 = self.first.settler()
        settle2 = self.second.settler()
        range1 = self.first.range_v
        range2 = self.second.range_v
        vref = self.vref

        def step(first: float, second: float, bit: float, input_v: float) -> tuple:
            reference = vref if bit > 0 else -vref
            next1 = pole1 * first + a1 * (input_v - reference)
            next2 = pole2 * second + g2 * first - h2 * reference

            if settle1:
                next1 = settle1(first, next1)
            if settle2:
                next2 = settle2(second, next2)

            if next1 > range1:
                next1 = range1
            elif next1 < -range1:
                next1 = -range1
            if next2 > range2:
                next2 = range2
            elif next2 < -range2:
                next2 = -range2
            return next1, next2

        return step

    def noise(self, count: int, fs: float = spectrum.FS) -> np.ndarray:
        rng = np.random.default_rng(self.seed)
        white = rng.normal(0.0, self.noise_rms_v, count)
        if not self.noise_corner_hz:
            return white

        # Shaped to S0 (1 + fc/f). DC is dropped because it would only shift the
        # operating point.
        frequency = np.fft.rfftfreq(count, 1 / fs)
        shape = np.zeros_like(frequency)
        shape[1:] = np.sqrt(1 + self.noise_corner_hz / frequency[1:])
        return np.fft.irfft(np.fft.rfft(white) * shape, count)

    def simulate(self, input_v) -> Run:
        """Run the loop from rest over an input in volts, one sample a period."""
        inputs = np.asarray(input_v, dtype=float)
        if inputs.ndim != 1 or not np.all(np.isfinite(inputs)):
            raise ValueError("input must be one row of finite values in volts")
        if self.noise_rms_v:
            inputs = inputs + self.noise(inputs.size)
        step = self.stepper()
        offset = self.offset_v
        first = second = 0.0
        bits, firsts, seconds = [], [], []
        for value in inputs.tolist():
            bit = 1.0 if second >= offset else -1.0
            bits.append(bit)
            firsts.append(first)
            seconds.append(second)
            first, second = step(first, second, bit, value)
        return Run(np.array(bits), np.array(firsts), np.array(seconds), inputs)

    def record(self, amplitude_dbfs: float, samples: int = spectrum.SAMPLES) -> Run:
        """Coherent test sine of the spectrum code; start-up samples are left out."""
        periods = spectrum.signal_bin(samples)
        tone = self.vref * spectrum.sine(amplitude_dbfs, START + samples, periods, samples)
        run = self.simulate(tone)
        return Run(run.bits[START:], run.first[START:], run.second[START:], run.input_v[START:])


# ---- Figures -----------------------------------------------------------------

def peak_sndr(loop: Loop, osr: float = spectrum.OSR, samples: int = spectrum.SAMPLES) -> tuple:
    """(peak sndr in dB, its amplitude in dBFS) of the amplitude sweep."""
    return spectrum.peak_search(lambda amplitude: loop.record(amplitude, samples).bits,
                                spectrum.signal_bin(samples), osr, samples)


def step_error_pct(loop: Loop, first, second, bits, input_v) -> float:
    """RMS one-step prediction error over a record, in percent of full scale.

    The model starts from the record's own states and bit at each period n and
    is compared with the record at n + 1.
    """
    arrays = []
    for name, values in (("first", first), ("second", second), ("bits", bits)):
        values = np.asarray(values, dtype=float) if values is not None else None
        if values is None or values.ndim != 1 or values.size < 2:
            raise ValueError(f"{name} must be a record of two or more periods")
        if not np.all(np.isfinite(values)):
            raise ValueError(f"{name} holds NaN or inf")
        arrays.append(values)
    first, second, bits = arrays
    if not first.size == second.size == bits.size:
        raise ValueError(f"records differ in length: first {first.size}, second {second.size}, "
                         f"bits {bits.size}")
    if np.any(np.abs(bits) != 1):
        raise ValueError("bits holds values other than -1 and +1")
    inputs = np.broadcast_to(np.asarray(input_v, dtype=float), first.shape)
    if not np.all(np.isfinite(inputs)):
        raise ValueError("input holds NaN or inf")

    step = loop.stepper()
    firsts, seconds, decisions, values = (first.tolist(), second.tolist(), bits.tolist(),
                                          inputs.tolist())
    squares = 0.0
    for n in range(first.size - 1):
        next1, next2 = step(firsts[n], seconds[n], decisions[n], values[n])
        squares += (next1 - firsts[n + 1]) ** 2 + (next2 - seconds[n + 1]) ** 2
    return 100 * math.sqrt(squares / (2 * (first.size - 1))) / loop.vref
