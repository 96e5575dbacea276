# ----------------------------------------------------------------------------
# test_referral.py        Integrating-phase noise of integrator 1, referred
# ----------------------------------------------------------------------------

import math
import time
from dataclasses import fields, replace

import numpy as np
import pytest

from modulator import phases, sizing, spice
from modulator.ota import Ota

TT = spice.corner("tt")
INPUTS = sizing.Inputs()
OTA = Ota("ota1")

OFFSET_V      = 1e-3
DRIFT_PERIODS = 10
WALK_PERIODS  = 200
NOISE_STEPS   = 26          # trnoise samples a clock period, 2.003 ns apart
NOISE_V       = 1.4e-3      # rms of each sample: 7.85e-15 V^2/Hz at low frequency
WALK_SWITCH   = 10.0        # Ohm


def feedback_factor() -> float:
    """beta of the integrating phase, the OTA's input capacitance counted as Cp."""
    parasitic = INPUTS.input_wiring_pf + sizing.input_capacitance_pf(OTA)
    return INPUTS.ci1_pf / (INPUTS.ci1_pf + INPUTS.cs1_pf + parasitic)


# ---- trnoise spectrum against a plain RC -----------------------------------

RC_NOISE_NS = 1.0
RC_RUN_US   = 20.0
RC_SETTLE   = 0.5           # us left out at the start


def rc_deck(taus_ns: dict) -> str:
    lines = ["* trnoise through RC low-passes",
             f"Vnoise A 0 dc 0 trnoise(1m {RC_NOISE_NS:g}n 0 0)"]
    for name, tau in taus_ns.items():
        lines += [f"R{name} A {name.upper()} 1k", f"C{name} {name.upper()} 0 {tau:g}p"]
    lines += [".control", f"tran {RC_NOISE_NS / 20:g}n {RC_RUN_US:g}u 0 {RC_NOISE_NS / 20:g}n"]
    for name in taus_ns:
        lines += [f"meas tran {name}_rms rms v({name}) from={RC_SETTLE:g}u to={RC_RUN_US:g}u",
                  f"meas tran {name}_avg avg v({name}) from={RC_SETTLE:g}u to={RC_RUN_US:g}u",
                  f"let value = {name}_rms^2 - {name}_avg^2", f"echo {name}_var = $&value"]
    return "\n".join(lines + [".endc", ".end"])


def rc_variance(noise_v: float, noise_ns: float, tau_ns: float) -> float:
    frequency = np.linspace(0.0, 200 / (noise_ns * 1e-9), 400001)
    response = 1 / (1 + (2 * np.pi * frequency * tau_ns * 1e-9) ** 2)
    return float(np.trapezoid(phases.trnoise_density(noise_v, noise_ns, frequency) * response,
                              frequency))


def test_trnoise_density_through_rc():
    """Two RCs on one trnoise source: tau = 2 NT sees the low-frequency density
    2 NA^2 NT, tau = NT / 4 the sinc^4 of straight lines between samples.

    Held samples (sinc^2) would read 28 % high on the fast one, and NA^2 NT or
    4 NA^2 NT a factor of 2 off on both.
    """
    taus = {"slow": 2 * RC_NOISE_NS, "fast": RC_NOISE_NS / 4}
    figures = spice.run(rc_deck(taus), TT, [f"{name}_var" for name in taus])
    for name, tau in taus.items():
        expected = rc_variance(1e-3, RC_NOISE_NS, tau)
        assert figures[f"{name}_var"] == pytest.approx(expected, rel=0.05), name


# ---- Drift of a 1 mV offset ------------------------------------------------


@pytest.fixture(scope="module")
def drifts():
    runs = {}
    for sign in (1, -1):
        bench = phases.Bench(periods=DRIFT_PERIODS, offset_v=sign * OFFSET_V, step_ns=0.5)
        runs[sign] = phases.run(OTA, INPUTS, bench, TT)
    return runs


def test_offset_drifts_by_a1_a_period(drifts):
    """R1: 1 mV in series with ota1's input moves each integration by a1 x 1 mV,
    one to one at the input; a referral through beta would read 0.69 of it."""
    step = phases.mean_step(drifts[1].out)
    assert step == pytest.approx(INPUTS.a1 * OFFSET_V, rel=0.01)


def test_reversed_offset_reverses_the_drift(drifts):
    forward, backward = (phases.mean_step(drifts[sign].out) for sign in (1, -1))
    assert backward == pytest.approx(-INPUTS.a1 * OFFSET_V, rel=0.01)
    assert abs(forward + backward) < 0.01 * INPUTS.a1 * OFFSET_V


def test_drift_keeps_the_summing_node_at_vcmi(drifts):
    for record in drifts.values():
        assert np.all(np.abs(record.summing_cm - INPUTS.vcmi_v) < 0.01)
        assert np.all(np.abs(record.out_cm - INPUTS.vcm_v) < 0.05)


# ---- Random walk of a series noise source -----------------------------------


@pytest.fixture(scope="module")
def walk():
    # The switches' RC holds the top plate a little behind the summing node, so
    # Ci keeps less than a1 of the node: 7.5 % less at 300 Ohm, 1 to 6 % less
    # at 100 Ohm and within 1 % at 10 Ohm in the runs made.
    bench = phases.Bench(periods=WALK_PERIODS, noise_v=NOISE_V, noise_steps=NOISE_STEPS,
                         step_ns=round(1e3 / INPUTS.fs_mhz / NOISE_STEPS, 6),
                         switch_ohm=WALK_SWITCH)
    begin = time.perf_counter()
    record = phases.run(OTA, INPUTS, bench, TT, timeout=1800)
    seconds = time.perf_counter() - begin
    gains = spice.run(phases.series_deck(OTA, INPUTS), TT, files=("noise.txt", "summing.txt"))
    return bench, record, seconds, gains


def test_random_walk_against_integrating_output_noise(walk):
    """R1: the walk a period is (a1 beta)^2 times the integrating-phase output noise.

    The output noise is that of the same trnoise source through sizing's
    integrating-phase configuration. Referring it by a1^2 alone, as the sizing
    first did, gives the output noise itself a period, 18.8 times more. The walk is what each step of the output leaves on Ci (kept_variance);
    the noise of the instant, which the step carries too and which does not
    add up, is about 30 times larger. walk_variance, from the output alone,
    needs about 2,000 periods for 14 % (55 % at 200) and is printed beside it.
    """
    bench, record, seconds, gains = walk
    output = phases.shaped_power(gains["noise.txt"], NOISE_V, bench.noise_ns(INPUTS))
    expected = (INPUTS.a1 * feedback_factor()) ** 2 * output
    found = phases.kept_variance(record.out, record.summing, record.summing_end)
    alone = phases.walk_variance(record.out)
    ratio = found / expected
    print(f"walk {found:.3g} V^2 a period, (a1 beta)^2 x {output:.3g} V^2 = {expected:.3g}, "
          f"ratio {ratio:.3f}; from the output alone {alone:.3g} (ratio {alone / expected:.3f}); "
          f"plain step variance {np.var(np.diff(record.out)):.3g}; "
          f"{WALK_PERIODS} periods, {record.rows} time points, {seconds:.0f} s")
    assert 0.5 < ratio < 2.0, f"ratio {ratio:.3f}"


def test_ci_keeps_a1_of_the_summing_node(walk):
    """Each integration leaves a1 times the summing node on Ci as phi2e opens.

    The OTA's input capacitance and the summing node's wiring stay on the node
    when phi2e opens, so they add nothing to what Ci keeps; counted with Cs1,
    (Cs1 + Cp) / Ci1, the share would be 0.44.
    """
    _, record, _, _ = walk
    share = phases.kept_share(record.out, record.summing, record.summing_end)
    print(f"Ci keeps {share:.4f} of the summing node, a1 = {INPUTS.a1:.4f}")
    assert share == pytest.approx(INPUTS.a1, rel=0.10)


# ---- Clock and bench ---------------------------------------------------------


def test_phase_windows():
    clock = phases.Clock()
    windows = clock.windows(INPUTS)
    period = 1e3 / 19.2
    assert windows["phi2e"][0] - windows["phi1"][1] == pytest.approx(clock.gap_ns)
    assert period - windows["phi2"][1] == pytest.approx(clock.gap_ns)
    for phase in ("phi1", "phi2"):
        start, end = windows[phase]
        early_start, early_end = windows[phase + "e"]
        assert start - early_start == pytest.approx(clock.lead_ns)
        assert end - early_end == pytest.approx(clock.lead_ns)
    assert windows["phi2e"][1] - windows["phi2"][0] > 22.0


def test_clock_without_room_fails():
    with pytest.raises(ValueError, match="leave no phase"):
        phases.Clock(gap_ns=5.0, lead_ns=5.0).windows(replace(INPUTS, fs_mhz=60.0))


@pytest.mark.parametrize("owner, item", [(phases.Clock, item) for item in fields(phases.Clock)]
                         + [(phases.Bench, item) for item in fields(phases.Bench)
                            if item.metadata["kind"] != "choice"],
                         ids=lambda value: getattr(value, "name", getattr(value, "__name__", "")))
def test_fields_just_past_their_limits_fail(owner, item):
    meta = item.metadata
    step = 1 if meta["kind"] == "count" else 1e-6 * max(1.0, abs(meta["high"]))
    for value in (meta["low"] - step, meta["high"] + step):
        with pytest.raises(ValueError, match=rf"{owner.__name__}\.{item.name} = "):
            owner(**{item.name: value})


def test_unknown_reference_fails():
    with pytest.raises(ValueError, match=r"Bench\.reference = 'vref'"):
        phases.Bench(reference="vref")


def test_noisy_clock_keeps_off_the_noise_samples():
    bench = phases.Bench(periods=WALK_PERIODS, noise_v=NOISE_V, noise_steps=NOISE_STEPS,
                         step_ns=1.0)
    clock = phases.timing(INPUTS, bench)
    noise = bench.noise_ns(INPUTS)
    edges = clock.breakpoints_ns(INPUTS, WALK_PERIODS)
    assert np.min(np.abs(edges - noise * np.round(edges / noise))) > 0.2
    assert phases.timing(INPUTS, replace(bench, noise_v=0.0)) == phases.Clock()


@pytest.mark.parametrize("steps", [10, 13, 26, 40])
def test_noisy_clock_takes_the_widest_room(steps):
    """The delay found against a search over 20,000 delays, with the widest
    room between edges inside the period (10, 26) and across its end (13, 40)."""
    bench = phases.Bench(noise_v=NOISE_V, noise_steps=steps, step_ns=0.1)
    noise = bench.noise_ns(INPUTS)
    edges = phases.Clock().breakpoints_ns(INPUTS, 1)

    def nearest(delay):
        shifted = edges + delay
        return np.min(np.abs(shifted - noise * np.round(shifted / noise)))

    best = max(nearest(delay) for delay in np.linspace(0.0, noise, 20001))
    assert nearest(phases.timing(INPUTS, bench).delay_ns) == pytest.approx(best, abs=1e-3)


def test_crowded_noise_samples_fail():
    bench = phases.Bench(noise_v=NOISE_V, noise_steps=1000, step_ns=0.05)
    with pytest.raises(ValueError, match="comes within"):
        phases.timing(INPUTS, bench)


def test_time_step_past_the_noise_samples_fails():
    bench = phases.Bench(noise_v=NOISE_V, noise_steps=NOISE_STEPS, step_ns=2.1)
    with pytest.raises(ValueError, match="step_ns"):
        phases.deck(OTA, INPUTS, bench)


def test_deck_holds_the_bench():
    bench = phases.Bench(offset_v=OFFSET_V, noise_v=NOISE_V, reference="positive")
    text = phases.deck(OTA, INPUTS, bench)
    for line in ("S2eP TOPP SUMN PHI2E 0 ideal", "CiP SUMN OUTP", "S2P BOTP REFP PHI2 0 ideal",
                 "Vrefp REFP 0 1.35", "Vrefn REFN 0 0.45",
                 f"Xdut INPX SUMN OUTP OUTN VCM IBIAS AVDD AVSS {OTA.name}"):
        assert line in text
    assert f"trnoise({NOISE_V:g} {bench.noise_ns(INPUTS):.9g}n 0 0)" in text
    assert "trnoise" not in phases.deck(OTA, INPUTS, phases.Bench())


def test_series_deck_needs_sizing_instance_line(monkeypatch):
    monkeypatch.setattr(sizing, "integrator_deck", lambda *args: "* deck\nXota A B\n.control\n")
    with pytest.raises(spice.SpiceError, match="Xdut"):
        phases.series_deck(OTA, INPUTS)


# ---- Records reduced to figures --------------------------------------------


def test_samples_interpolate_at_given_times():
    rows = [[0.0, 0.0, 5.0], [1.0, 2.0, 5.0], [1.0, 2.0, 5.0], [3.0, 6.0, 5.0]]
    assert phases.samples(rows, [0.5, 2.0]) == pytest.approx([1.0, 4.0])
    assert phases.samples(rows, [2.5], column=2) == pytest.approx([5.0])


@pytest.mark.parametrize("rows, times", [
    ([], [0.5]),
    ([[0.0, 1.0]], [0.0]),
    ([[0.0, 1.0], [1.0, 2.0]], [1.5]),
    ([[0.0, 1.0], [1.0, 2.0]], []),
    ([[0.0, 1.0], [2.0, 2.0], [1.0, 3.0]], [0.5]),
    ([[0.0, 1.0], [1.0, float("nan")]], [0.5]),
    ([[0.0, 1.0], [1.0]], [0.5]),
    ([[0.0], [1.0]], [0.5]),
    ("garbled", [0.5]),
], ids=["empty", "one row", "past the end", "no times", "time goes back", "nan", "ragged",
        "no column", "text"])
def test_samples_refuse_a_bad_record(rows, times):
    with pytest.raises(spice.SpiceError):
        phases.samples(rows, times)


def test_mean_step_of_ramps_both_ways():
    ramp = 0.2 + 0.5 * np.arange(10)
    assert phases.mean_step(ramp) == pytest.approx(0.5)
    assert phases.mean_step(ramp[::-1]) == pytest.approx(-0.5)
    assert phases.mean_step([1.0, 3.0]) == pytest.approx(2.0)


@pytest.mark.parametrize("values", [[], [1.0], [1.0, float("nan"), 2.0], [[1.0, 2.0], [3.0, 4.0]],
                                    ["a", "b"], None],
                         ids=["empty", "one sample", "nan", "two columns", "text", "none"])
def test_mean_step_refuses_a_bad_record(values):
    with pytest.raises(spice.SpiceError):
        phases.mean_step(values)


def synthetic_walk(count: int, walk_rms: float, white_rms: float, seed: int) -> np.ndarray:
    """A walk plus white noise that correlates with each step, as at ota1's output."""
    rng = np.random.default_rng(seed)
    steps = rng.standard_normal(count)
    extra = rng.standard_normal(count)
    return np.cumsum(walk_rms * steps) + white_rms * (0.9 * steps + math.sqrt(0.19) * extra)


def test_walk_variance_of_a_plain_walk():
    assert phases.walk_variance(synthetic_walk(20000, 1.0, 0.0, 1)) == pytest.approx(1.0, rel=0.05)


def test_walk_variance_sets_the_white_part_apart():
    """White noise of 20 times the walk's variance, as ota1 gives: the plain step
    variance reads about 40 times the walk, the estimate within 10 %."""
    values = synthetic_walk(20000, 1.0, math.sqrt(20.0), 2)
    assert np.var(np.diff(values)) > 30.0
    assert phases.walk_variance(values) == pytest.approx(1.0, rel=0.10)


def test_walk_variance_scales_with_the_walk():
    small = phases.walk_variance(synthetic_walk(20000, 1.0, 3.0, 3))
    large = phases.walk_variance(synthetic_walk(20000, 2.0, 3.0, 3))
    assert large / small == pytest.approx(4.0, rel=0.15)


def test_walk_variance_of_white_noise_alone_is_near_zero():
    values = synthetic_walk(20000, 0.0, 1.0, 4)
    assert abs(phases.walk_variance(values)) < 0.01


def test_walk_variance_at_its_shortest_record():
    values = synthetic_walk(phases.SHORTEST_WALK, 1.0, 0.0, 5)
    assert math.isfinite(phases.walk_variance(values))
    with pytest.raises(spice.SpiceError):
        phases.walk_variance(values[:-1])


@pytest.mark.parametrize("values", [[], [1.0, float("inf")] * 20, np.ones((40, 2)), ["x"] * 40,
                                    np.ones(40)],
                         ids=["empty", "inf", "two columns", "text", "constant"])
def test_walk_variance_refuses_a_bad_record(values):
    with pytest.raises(spice.SpiceError):
        phases.walk_variance(values)


def synthetic_integration(count: int, share: float, seed: int) -> tuple:
    """Output and summing-node records of an integrator that keeps share of the node,
    with the noise of the instant at the output following the node."""
    rng = np.random.default_rng(seed)
    opened = rng.standard_normal(count)
    ended = 0.8 * opened + 0.6 * rng.standard_normal(count)
    instant = 1.3 * ended + 0.1 * opened + 0.05 * rng.standard_normal(count)
    return np.cumsum(share * opened) + instant, opened, ended


@pytest.mark.parametrize("share", [1 / 3, 2 / 3])
def test_kept_share_of_synthetic_records(share):
    out, opened, ended = synthetic_integration(2000, share, 6)
    assert phases.kept_share(out, opened, ended) == pytest.approx(share, rel=0.02)


def test_kept_variance_of_a_synthetic_record():
    out, opened, ended = synthetic_integration(2000, 1 / 3, 8)
    expected = np.var(opened) / 9
    assert phases.kept_variance(out, opened, ended) == pytest.approx(expected, rel=0.03)
    assert phases.kept_variance(2 * out, opened, ended) == pytest.approx(4 * expected, rel=0.03)


def test_kept_share_refuses_bad_records():
    out, opened, ended = synthetic_integration(100, 1 / 3, 7)
    for records in ((out[:-1], opened, ended), (out, opened[:20], ended[:20]),
                    (out, opened, np.where(np.arange(100) == 50, np.nan, ended)),
                    (out, opened, 2 * opened), (out, "garbled", ended), ([], [], [])):
        with pytest.raises(spice.SpiceError):
            phases.kept_share(*records)
        with pytest.raises(spice.SpiceError):
            phases.kept_variance(*records)


def test_trnoise_density_by_hand():
    """2 NA^2 NT at low frequency, zero at 1/NT, and 2/3 NA^2 in all: the mean
    square of straight lines between independent samples."""
    noise_v, noise_ns = 2e-3, 2.0
    assert phases.trnoise_density(noise_v, noise_ns, [0.0])[0] == pytest.approx(
        2 * noise_v ** 2 * noise_ns * 1e-9)
    assert phases.trnoise_density(noise_v, noise_ns, [0.5e9])[0] == pytest.approx(0.0, abs=1e-30)
    frequency = np.linspace(0.0, 1e3 / noise_ns * 1e9, 2000001)
    total = np.trapezoid(phases.trnoise_density(noise_v, noise_ns, frequency), frequency)
    assert total == pytest.approx(2 / 3 * noise_v ** 2, rel=1e-3)


def test_shaped_power_of_a_flat_gain():
    noise_v, noise_ns = 1e-3, 1.0
    frequency = np.linspace(1e3, 5e9, 50001)
    rows = [[f, 2.0 * 1e-9, f, 1e-9] for f in frequency]
    direct = np.trapezoid(phases.trnoise_density(noise_v, noise_ns, frequency), frequency)
    assert phases.shaped_power(rows, noise_v, noise_ns) == pytest.approx(4 * direct, rel=1e-6)


@pytest.mark.parametrize("rows", [[], [[1.0, 1e-9, 1.0, 1e-9]], [[1.0, 1e-9, 1.0, 0.0],
                                                                  [2.0, 1e-9, 2.0, 1e-9]],
                                  [[1.0, 1e-9], [2.0, 1e-9]],
                                  [[1.0, float("nan"), 1.0, 1e-9], [2.0, 1e-9, 2.0, 1e-9]],
                                  [[1.0, 1e-9, 1.0, 1e-9], [2.0, 1e-9]]],
                         ids=["empty", "one row", "zero input", "no input column", "nan", "ragged"])
def test_shaped_power_refuses_a_bad_run(rows):
    with pytest.raises(spice.SpiceError):
        phases.shaped_power(rows, 1e-3, 1.0)
