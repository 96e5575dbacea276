# ----------------------------------------------------------------------------
# spectrum.py             Hann-window SNDR of modulator records
# ----------------------------------------------------------------------------

import math

import numpy as np

FS         = 19.2e6
OSR        = 48
SAMPLES    = 2**15
TONE_HZ    = 60e3
AMPLITUDES = tuple(range(-30, 1))       # dBFS, the peak search
ENBW       = 1.5                        # Hann noise bandwidth, bins


def is_prime(number: int) -> bool:
    return number > 1 and all(number % factor for factor in range(2, math.isqrt(number) + 1))


def signal_bin(samples: int = SAMPLES, fs: float = FS, target_hz: float = TONE_HZ) -> int:
    """Prime number of tone periods in the record, nearest the target frequency."""
    if isinstance(samples, bool) or not isinstance(samples, (int, np.integer)) or samples < 16:
        raise ValueError(f"samples = {samples!r}: must be an integer of 16 or more")
    if not 0 < target_hz < fs / 2:
        raise ValueError(f"target_hz = {target_hz!r}: must lie between 0 and fs/2 = {fs / 2:g}")
    centre = target_hz * samples / fs
    found = []
    for side in (range(math.floor(centre), 1, -1), range(math.ceil(centre), samples // 2)):
        nearest = next((periods for periods in side if is_prime(periods)), None)
        if nearest:
            found.append(nearest)
    if not found:
        raise ValueError(f"no prime number of periods near {target_hz:g} Hz in {samples} samples")
    return min(found, key=lambda periods: (abs(periods - centre), periods))


def sine(amplitude_dbfs: float, count: int, periods: int, samples: int = SAMPLES) -> np.ndarray:
    """Test tone in full-scale units, periodic in the record of samples."""
    phase = 2 * np.pi * periods * (np.arange(count) % samples) / samples
    return 10 ** (amplitude_dbfs / 20) * np.sin(phase)


def band_edge(samples: int, osr: float) -> int:
    if isinstance(osr, bool) or not isinstance(osr, (int, float, np.number)) or not osr > 0:
        raise ValueError(f"osr = {osr!r}: must be a positive number")
    return int(samples / (2 * osr))


def checked(record, samples: int, bits: bool) -> np.ndarray:
    if isinstance(samples, bool) or not isinstance(samples, (int, np.integer)) or samples < 16:
        raise ValueError(f"samples = {samples!r}: must be an integer of 16 or more")
    if record is None:
        raise ValueError("no record given")
    try:
        values = np.asarray(record)
    except (TypeError, ValueError) as error:
        raise ValueError(f"record is not an array of numbers: {error}") from error
    if values.dtype.kind not in "iuf":
        raise ValueError(f"record holds {values.dtype} values, not real numbers")
    if values.ndim != 1:
        raise ValueError(f"record has shape {values.shape}, not one dimension")
    if values.size < samples:
        raise ValueError(f"record holds {values.size} samples, {samples} are needed")

    # The last samples are judged because start-up lies at the front.
    values = values[-samples:].astype(float)
    bad = np.flatnonzero(~np.isfinite(values))
    if bad.size:
        raise ValueError(f"record holds {values[bad[0]]} at sample {bad[0]} of the last {samples}")
    if bits:
        bad = np.flatnonzero(np.abs(values) != 1)
        if bad.size:
            raise ValueError(f"a bit stream holds only -1 and +1, found {values[bad[0]]:g} "
                             f"at sample {bad[0]} of the last {samples}")
    return values


def powers(record, signal_bin: int, osr: float = OSR, samples: int = SAMPLES,
           bits: bool = True) -> tuple:
    """Signal and in-band noise plus distortion, in record units squared."""
    values = checked(record, samples, bits)
    edge = band_edge(samples, osr)
    if isinstance(signal_bin, bool) or not isinstance(signal_bin, (int, np.integer)):
        raise ValueError(f"signal_bin = {signal_bin!r}: must be an integer")
    if not 3 <= signal_bin <= edge - 1:
        raise ValueError(f"signal_bin = {signal_bin}: its three bins must lie within bins 2 to "
                         f"{edge}, the band at OSR {osr:g} of {samples} samples")

    # Coherent gain and noise bandwidth are both divided out. A sine summed over
    # its three bins then reads A^2/2, and white noise reads its variance.
    window = 0.5 - 0.5 * np.cos(2 * np.pi * np.arange(samples) / samples)
    spectrum = 2 * np.abs(np.fft.rfft(values * window)) ** 2 / (window.sum() ** 2 * ENBW)

    signal = spectrum[signal_bin - 1:signal_bin + 2].sum()
    noise = spectrum[2:signal_bin - 1].sum() + spectrum[signal_bin + 2:edge + 1].sum()
    return float(signal), float(noise)


def sndr(record, signal_bin: int, osr: float = OSR, samples: int = SAMPLES,
         bits: bool = True) -> float:
    """SNDR in dB of a bit stream, or of an analog output with bits=False."""
    signal, noise = powers(record, signal_bin, osr, samples, bits)
    if signal == 0:
        raise ValueError(f"record holds no power in bins {signal_bin - 1} to {signal_bin + 1}")
    if noise == 0:
        raise ValueError("record holds no power in band outside the signal bins")
    return 10 * math.log10(signal / noise)


def peak(points) -> tuple:
    """(sndr, amplitude) of the best (amplitude, sndr) point; a tie goes to the lower amplitude."""
    found = []
    for point in points:
        try:
            amplitude, value = (float(item) for item in point)
        except (TypeError, ValueError) as error:
            raise ValueError(f"sweep point {point!r} is not an (amplitude, sndr) pair") from error
        if not (math.isfinite(amplitude) and math.isfinite(value)):
            raise ValueError(f"sweep point {point!r} is not a pair of finite numbers")
        found.append((amplitude, value))
    if not found:
        raise ValueError("no sweep points given")
    amplitude, value = max(found, key=lambda point: (point[1], -point[0]))
    return value, amplitude


def peak_search(record, signal_bin: int, osr: float = OSR, samples: int = SAMPLES,
                amplitudes=AMPLITUDES, bits: bool = True) -> tuple:
    """(peak sndr, its amplitude) of record(amplitude_dbfs) over the sweep."""
    points = [(amplitude, sndr(record(amplitude), signal_bin, osr, samples, bits))
              for amplitude in amplitudes]
    return peak(points)
