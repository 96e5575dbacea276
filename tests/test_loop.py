# ----------------------------------------------------------------------------
# test_loop.py            Behavioural loop against hand figures
# ----------------------------------------------------------------------------

import math
import time
from dataclasses import replace

import numpy as np
import pytest

from modulator import spectrum
from modulator.loop import Integrator, Loop, peak_sndr, rms_from_psd, step_error_pct

PEAK_DB      = 63.4         # the architecture, section 1.2
PEAK_DBFS    = -6
SWEEP_LIMIT  = 10.0         # s, one core


def sndr_at(loop: Loop, amplitude: float = PEAK_DBFS) -> float:
    return spectrum.sndr(loop.record(amplitude).bits, spectrum.signal_bin())


@pytest.fixture(scope="module")
def ideal_sweep():
    begin = time.perf_counter()
    figure = peak_sndr(Loop())
    return figure, time.perf_counter() - begin


@pytest.fixture(scope="module")
def ideal_point():
    return sndr_at(Loop())


# ---- Ideal loop --------------------------------------------------------------

def test_ideal_peak_sqnr(ideal_sweep):
    (value, amplitude), _ = ideal_sweep

    # one 2^15 record scatters by about 0.5 dB rms from the next, and the top of
    # the curve is flat from -7 to -4 dBFS, so the peak may sit 2 dB either side
    assert value == pytest.approx(PEAK_DB, abs=1.5)
    assert amplitude == pytest.approx(PEAK_DBFS, abs=2)


def test_sweep_time(ideal_sweep):
    _, seconds = ideal_sweep
    assert seconds < SWEEP_LIMIT


def test_doubled_first_ratio_falls_far_below(ideal_sweep):
    (ideal, _), _ = ideal_sweep
    value, _ = peak_sndr(Loop(a1=2 / 3))
    assert value < 25.0
    assert ideal - value > 35.0


def test_ideal_swings():
    loop = Loop()
    run = loop.record(PEAK_DBFS)

    # the architecture, section 1.1: 0.91 and 0.70 of the reference
    assert run.swing_first / loop.vref == pytest.approx(0.91, abs=0.05)
    assert run.swing_second / loop.vref == pytest.approx(0.70, abs=0.05)


# ---- Non-idealities ----------------------------------------------------------

def test_leakage_pole_is_the_sc_result():
    gain = 100.0
    loop = Loop(first=Integrator(gain_db=40.0))
    step = loop.stepper()

    # input equal to the reference moves no charge, so only the pole acts
    first, _ = step(0.5, 0.0, 1.0, loop.vref)
    assert first == pytest.approx(0.5 * (gain + 1) / (gain + 1 + loop.a1), rel=1e-12)


def test_leakage_lowers_the_sndr(ideal_point):
    gain_db = 20.0
    loop = Loop(first=Integrator(gain_db=gain_db), second=Integrator(gain_db=gain_db))
    leak_first = 1 - loop.first.leakage(loop.a1)[0]
    leak_second = 1 - loop.second.leakage(loop.g2 + loop.h2)[0]

    # NTF zeros at 1 - p: in-band noise grows by (p1^2 + p2^2)(5/3)/wb^2 + p1^2 p2^2 5/wb^4.
    # At 40 dB this is 0.13 dB, under the scatter of one record, so 20 dB is used.
    band = math.pi / spectrum.OSR
    extra = ((leak_first**2 + leak_second**2) * 5 / 3 / band**2
             + leak_first**2 * leak_second**2 * 5 / band**4)
    hand = 10 * math.log10(1 + extra)
    drop = ideal_point - sndr_at(loop)
    assert drop > 3.0
    assert drop == pytest.approx(hand, abs=2.0)


def test_settling_matches_hand_values():
    linear = Integrator(tau_ns=2.0).settler()
    assert linear(0.0, 0.1) == pytest.approx(0.1 - 0.1 * math.exp(-10), rel=1e-12)

    # 1 V at 100 V/us: slews 8 ns to within slew*tau, then 12 ns linear
    tail = Integrator(slew_v_per_us=100.0, tau_ns=2.0).settler()
    assert tail(0.0, 1.0) == pytest.approx(1.0 - 0.2 * math.exp(-6), rel=1e-12)
    assert tail(0.0, -1.0) == pytest.approx(-1.0 + 0.2 * math.exp(-6), rel=1e-12)

    slow = Integrator(slew_v_per_us=40.0, tau_ns=2.0).settler()
    assert slow(0.1, 1.1) == pytest.approx(0.1 + 0.8, rel=1e-12)
    assert Integrator().settler() is None


def test_slewing_lowers_the_sndr(ideal_point):
    # 20 V/us reaches 0.4 V in 20 ns, under the first integrator's largest steps
    loop = Loop(first=Integrator(slew_v_per_us=20.0, tau_ns=2.46))
    assert ideal_point - sndr_at(loop) > 10.0


def test_clipping_lowers_the_sndr(ideal_point):
    range_v = 0.6
    loop = Loop(first=Integrator(range_v=range_v))
    run = loop.record(PEAK_DBFS)
    assert run.swing_first == pytest.approx(range_v)
    assert ideal_point - spectrum.sndr(run.bits, spectrum.signal_bin()) > 10.0


def test_white_noise_lowers_the_sndr_by_hand_amount(ideal_point):
    signal = 10 ** (PEAK_DBFS / 10) / 2
    quantization = signal / 10 ** (ideal_point / 10)
    fs = spectrum.FS
    band_hz = fs / (2 * spectrum.OSR)

    # density that puts four times the quantization noise in band
    psd = 4 * quantization * Loop().vref**2 / band_hz
    loop = Loop(noise_rms_v=rms_from_psd(psd, fs), seed=5)
    hand = ideal_point - 10 * math.log10(1 + 4)
    assert sndr_at(loop) == pytest.approx(hand, abs=1.0)


def test_flicker_noise_matches_its_hand_variance():
    count = 2**18
    corner_hz = 1e6
    loop = Loop(noise_rms_v=1e-3, noise_corner_hz=corner_hz, seed=7)
    noise = loop.noise(count)

    # PSD S0 (1 + fc/f) over bins 1 to N/2
    harmonic = sum(1 / index for index in range(1, count // 2 + 1))
    hand = 1e-6 * (1 + 2 * corner_hz / spectrum.FS * harmonic)
    assert np.var(noise) == pytest.approx(hand, rel=0.15)


def test_flicker_noise_lowers_the_sndr_by_hand_amount(ideal_point):
    signal = 10 ** (PEAK_DBFS / 10) / 2
    quantization = signal / 10 ** (ideal_point / 10)
    fs = spectrum.FS
    band_hz = fs / (2 * spectrum.OSR)
    periods = spectrum.signal_bin()
    edge = spectrum.band_edge(spectrum.SAMPLES, spectrum.OSR)

    # white part equal to the quantization noise in band, and a corner that adds
    # four times as much again: S0 fc sum(1/k) over the noise bins
    psd = quantization * Loop().vref**2 / band_hz
    harmonic = sum(1 / index for index in range(2, edge + 1) if abs(index - periods) > 1)
    corner_hz = 4 * band_hz / harmonic
    white = Loop(noise_rms_v=rms_from_psd(psd, fs), seed=5)
    flicker = replace(white, noise_corner_hz=corner_hz)
    hand = 10 * math.log10((1 + 1 + 4) / (1 + 1))
    drop = sndr_at(white) - sndr_at(flicker)
    assert drop == pytest.approx(hand, abs=1.2)


def test_comparator_offset_barely_moves_the_sndr(ideal_point):
    # without clipping an offset only shifts the second integrator's state
    assert sndr_at(Loop(offset_v=0.05)) == pytest.approx(ideal_point, abs=1.0)


def test_bad_parameter_fails():
    with pytest.raises(ValueError, match="slew_v_per_us"):
        Integrator(slew_v_per_us=-1.0)
    with pytest.raises(ValueError, match="a1"):
        Loop(a1=0.0)


# ---- Confirmation metric -----------------------------------------------------

def transistor_record(loop: Loop, error_v: float, periods: int = 256) -> tuple:
    """Model record with error_v added to both integrators at every step."""
    step = loop.stepper()
    input_v = 0.3 * loop.vref
    first = second = 0.0
    firsts, seconds, bits = [], [], []
    for _ in range(periods):
        bit = 1.0 if second >= 0 else -1.0
        firsts.append(first)
        seconds.append(second)
        bits.append(bit)
        first, second = step(first, second, bit, input_v)
        first += error_v
        second += error_v
    return np.array(firsts), np.array(seconds), np.array(bits), input_v


def test_step_error_of_a_constant_offset():
    loop = Loop()
    error_v = 50e-6
    figure = step_error_pct(loop, *transistor_record(loop, error_v))
    assert figure == pytest.approx(100 * error_v / loop.vref, rel=0.01)
    assert figure == pytest.approx(0.006, abs=0.001)


def test_step_error_finds_a_doubled_g2():
    loop = Loop()
    record = transistor_record(loop, 50e-6)
    true = step_error_pct(loop, *record)
    wrong = step_error_pct(replace(loop, g2=2 * loop.g2), *record)
    assert wrong > 10 * true


def test_step_error_of_the_model_itself_is_zero():
    loop = Loop()
    assert step_error_pct(loop, *transistor_record(loop, 0.0)) < 1e-12


@pytest.mark.parametrize("case", ["short", "lengths", "bits", "nan", "none"])
def test_bad_confirmation_record_fails(case):
    first, second, bits, input_v = transistor_record(Loop(), 0.0, 16)
    if case == "short":
        first, second, bits = first[:1], second[:1], bits[:1]
    elif case == "lengths":
        second = second[:-1]
    elif case == "bits":
        bits = (bits > 0).astype(float)
    elif case == "nan":
        first[3] = np.nan
    else:
        first = None
    with pytest.raises(ValueError):
        step_error_pct(Loop(), first, second, bits, input_v)
