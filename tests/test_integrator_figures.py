# ----------------------------------------------------------------------------
# test_integrator_figures.py  Integrator transfer fit, noise spectra, reports
# ----------------------------------------------------------------------------

import hashlib
import math
import sys
import tomllib
from concurrent.futures import ThreadPoolExecutor
from dataclasses import replace

import numpy as np
import pytest

from bench_runner import ROOT
from modulator import sizing, spice
from modulator.integrator import CLOCKS, Integrator
from modulator.ota import Ota

sys.path.insert(0, str(ROOT / "benches"))
import integrator_figures as figures  # noqa: E402

CASES = ROOT / "tests" / "cases"
TT = spice.corner("tt")
INPUTS = sizing.Inputs()
KIT_DENSITY_FF_UM2 = 2.0        # cap_mim_m3_1 at typical capacitance
KIT_GROWTH_UM = 0.15            # added to each side of a unit at typical capacitance


def synthetic_record(label: str, p: float, a: float, h: float, c: float,
                     bumps: dict = None) -> tuple:
    """(out, inputs, bits) of the plan's fitted periods through a known transfer.

    bumps adds a known error, in V, to the output after the periods it names.
    """
    periods = figures.plan(label)[len(figures.WARM_PERIODS):]
    out = [0.05]
    for index, (value, bit) in enumerate(periods):
        step = p * out[-1] + a * value - h * (2 * bit - 1) * figures.VREF + c
        out.append(step + (bumps or {}).get(index, 0.0))
    return (np.array(out), np.array([value for value, _ in periods]),
            np.array([bit for _, bit in periods]))


# ---- Plan of the transfer run ----------------------------------------------


@pytest.mark.parametrize("label", figures.LABELS)
def test_plan_runs_every_level_with_both_bits_from_every_start(label):
    periods = figures.plan(label)
    outputs = figures.expected_outputs(label, periods)
    cases = {(round(outputs[index], 6), value, bit)
             for index, (value, bit) in enumerate(periods)}
    for start in figures.START_LEVELS_V[label]:
        for value in figures.INPUT_LEVELS_V:
            for bit in (0, 1):
                assert (round(start, 6), value, bit) in cases


@pytest.mark.parametrize("label", figures.LABELS)
def test_plan_keeps_the_output_within_the_loop_swing(label):
    """The design's a and h keep every planned output within 0.85 V, near the
    first integrator's swing in the loop model (0.80 to 0.90 V) and inside the
    OTAs' linear range (0.93 V or more), both from doc/sizing.rst."""
    outputs = figures.expected_outputs(label, figures.plan(label))
    assert np.max(np.abs(outputs)) <= 0.85 + 1e-9
    assert outputs[-1] == pytest.approx(figures.START_LEVELS_V[label][-1], abs=1e-9)


def test_move_takes_the_bit_that_keeps_the_input_in_range():
    assert figures.move("integrator1", -0.2) == (0.3, 1)
    assert figures.move("integrator1", 0.2) == (-0.3, 0)
    assert figures.move("integrator2", 0.1) == (-0.4, 0)


def test_move_just_past_the_input_range_fails():
    """integrator1 moves by 0.6 V at most: 0.9 V of input and the bit 0."""
    assert figures.move("integrator1", 0.6) == (0.9, 0)
    with pytest.raises(figures.FigureError, match="no input"):
        figures.move("integrator1", 0.6 + 1e-6)
    with pytest.raises(figures.FigureError, match="no input"):
        figures.move("integrator1", -0.6 - 1e-6)


def test_sample_times_lie_between_phi1_and_phi2e():
    windows = figures.CLOCK.windows(INPUTS)
    times = figures.sample_times_ns(3)
    assert windows["phi1"][1] + figures.CLOCK.edge_ns < times[0] < windows["phi2e"][0]
    assert windows["phi2e"][0] <= windows["phi2"][0]
    assert np.diff(times) == pytest.approx([figures.period_ns()] * 2)


def test_sampling_phases_are_on_from_the_start():
    """phi1 and phi1e hold the operating point in the sampling state, as in settle.sp."""
    every = range(3)
    for name in ("phi1", "phi1e"):
        assert figures.phase_points(name, 1.8, False, every)[0] == (0.0, 1.8)
        assert figures.phase_points(name, 1.8, True, every)[0] == (0.0, 0.0)
    for name in ("phi2", "phi2e"):
        assert figures.phase_points(name, 1.8, False, every)[0] == (0.0, 0.0)
    points = figures.phase_points("phi1", 1.8, False, every)
    assert [when for when, _ in points] == sorted(when for when, _ in points)


# ---- Transfer fit ----------------------------------------------------------


@pytest.mark.parametrize("label, p, a, h, c", [
    ("integrator1", 0.9995, 1 / 3, 1 / 3, 2e-3),
    ("integrator2", 1.0, 0.48, 0.35, -1e-3),
    ("integrator1", 0.98, 0.3, 0.36, 0.0),
])
def test_fit_recovers_a_known_transfer(label, p, a, h, c):
    fit = figures.fit_transfer(*synthetic_record(label, p, a, h, c))
    assert (fit.p, fit.a, fit.h, fit.c) == pytest.approx((p, a, h, c), abs=1e-9)
    assert fit.residual_mv < 1e-6
    assert fit.periods == len(figures.plan(label)) - len(figures.WARM_PERIODS)


def test_fit_tells_input_from_reference():
    """a and h swapped in the record come back swapped."""
    fit = figures.fit_transfer(*synthetic_record("integrator2", 1.0, 1 / 3, 1 / 2, 0.0))
    assert (fit.a, fit.h) == pytest.approx((1 / 3, 1 / 2), abs=1e-9)


@pytest.mark.parametrize("bumps, largest", [
    ({10: 0.4e-3, 50: -0.9e-3}, 0.9),
    ({10: -0.9e-3, 50: 0.4e-3}, 0.9),
    ({10: 0.9e-3, 50: -0.4e-3}, 0.9),
    ({10: -0.4e-3, 50: 0.9e-3}, 0.9),
], ids=["small first", "large first", "positive large first", "positive large last"])
def test_fit_takes_the_largest_residual_of_either_sign(bumps, largest):
    """A lone error of e leaves a residual near e where it stands, less what
    the fit takes up; the larger error's residual must be the one reported."""
    fit = figures.fit_transfer(*synthetic_record("integrator1", 1.0, 1 / 3, 1 / 3, 0.0, bumps))
    assert fit.residual_mv == pytest.approx(largest, rel=0.1)


def test_fit_with_fewest_periods():
    out, inputs, bits = synthetic_record("integrator1", 1.0, 1 / 3, 1 / 3, 0.0)
    fewest = figures.FEWEST_PERIODS
    fit = figures.fit_transfer(out[:fewest + 1], inputs[:fewest], bits[:fewest])
    assert fit.a == pytest.approx(1 / 3, abs=1e-9)
    with pytest.raises(figures.FigureError, match="or more are needed"):
        figures.fit_transfer(out[:fewest], inputs[:fewest - 1], bits[:fewest - 1])


def garbled_records():
    out, inputs, bits = synthetic_record("integrator1", 1.0, 1 / 3, 1 / 3, 0.0)
    nan_out = out.copy()
    nan_out[7] = math.nan
    inf_input = inputs.copy()
    inf_input[3] = math.inf
    odd_bits = bits.astype(float)
    odd_bits[5] = 0.5
    return {
        "nan output": (nan_out, inputs, bits),
        "inf input": (out, inf_input, bits),
        "bit of 0.5": (out, inputs, odd_bits),
        "output missing": (out[:-1], inputs, bits),
        "bit missing": (out, inputs, bits[:-1]),
        "constant input": (out, np.zeros_like(inputs), bits),
        "two columns": (np.column_stack([out, out]), inputs, bits),
        "text": ("garbled", inputs, bits),
        "empty": ([], [], []),
    }


@pytest.mark.parametrize("name", list(garbled_records()))
def test_fit_refuses_a_garbled_record(name):
    with pytest.raises(figures.FigureError):
        figures.fit_transfer(*garbled_records()[name])


# ---- Failed-run rules ------------------------------------------------------


def fit_of(label: str, a: float = None, h: float = None) -> figures.Fit:
    design_a, design_h = figures.DESIGN[label]
    return figures.Fit(1.0, design_a if a is None else a, design_h if h is None else h,
                       0.0, 0.1, 100)


def test_common_mode_just_inside_its_limit_passes():
    limit = figures.COMMON_MODE_LIMIT_V
    for far in (limit - 1e-6, -limit + 1e-6):
        figures.judge("integrator1", fit_of("integrator1"), [INPUTS.vcm_v, INPUTS.vcm_v + far])


@pytest.mark.parametrize("values", [[0.0, 0.02, 0.1 + 1e-6], [0.1 + 1e-6, 0.02, 0.0],
                                    [-0.1 - 1e-6, 0.05], [0.05, -0.1 - 1e-6], [math.nan, 0.0]],
                         ids=["past last", "past first", "under first", "under last", "nan"])
def test_common_mode_just_past_its_limit_fails(values):
    common_mode = [INPUTS.vcm_v + value for value in values]
    with pytest.raises(figures.FigureError, match="common mode"):
        figures.judge("integrator1", fit_of("integrator1"), common_mode)


@pytest.mark.parametrize("label", figures.LABELS)
@pytest.mark.parametrize("name", ["a", "h"])
def test_share_just_under_half_the_design_fails(label, name):
    design = dict(zip("ah", figures.DESIGN[label]))[name]
    share = figures.SMALLEST_SHARE
    figures.judge(label, fit_of(label, **{name: share * design * (1 + 1e-6)}), [INPUTS.vcm_v])
    with pytest.raises(figures.FigureError, match="did not integrate"):
        figures.judge(label, fit_of(label, **{name: share * design * (1 - 1e-6)}),
                      [INPUTS.vcm_v])


def synthetic_rows(label: str, record: tuple, common_mode: float = None) -> list:
    """A wrdata record (time, out, cm) that holds each output from one sample to the next."""
    out = np.concatenate([[0.0] * len(figures.WARM_PERIODS), record[0]])
    times = figures.sample_times_ns(len(out)) * 1e-9
    rows = []
    for index, value in enumerate(out):
        for shift in (-1e-9, 1e-9):
            rows.append([times[index] + shift, value, common_mode or INPUTS.vcm_v])
    return rows


def test_transfer_reads_a_record_at_the_sampling_instants():
    record = synthetic_record("integrator2", 0.9999, 0.49, 0.33, 1e-4)
    fit, swing = figures.transfer("integrator2", synthetic_rows("integrator2", record))
    assert (fit.p, fit.a, fit.h, fit.c) == pytest.approx((0.9999, 0.49, 0.33, 1e-4), abs=1e-9)
    assert swing == pytest.approx(np.max(np.abs(record[0])))


@pytest.mark.parametrize("cut", ["short", "empty", "common mode"])
def test_transfer_refuses_a_short_or_railed_record(cut):
    record = synthetic_record("integrator1", 1.0, 1 / 3, 1 / 3, 0.0)
    rows = synthetic_rows("integrator1", record)
    if cut == "short":
        rows = rows[:-10]
    elif cut == "empty":
        rows = []
    else:
        rows = synthetic_rows("integrator1", record, common_mode=INPUTS.vcm_v - 0.3)
    with pytest.raises(figures.FigureError):
        figures.transfer("integrator1", rows)


# ---- Spectra ---------------------------------------------------------------


def case_spectrum() -> list:
    """integrator1's phase-1 spectrum from the tt run of the schematic."""
    return [[float(value) for value in line.split()]
            for line in (CASES / "figures_phase1_tt.txt").read_text().splitlines()]


def test_case_spectrum_passes():
    rows = figures.spectrum(case_spectrum())
    assert len(rows) == figures.NOISE_POINTS
    assert rows[0][0] == pytest.approx(1e3) and rows[-1][0] == pytest.approx(1e10)


@pytest.mark.parametrize("change", ["negative", "nan", "zero", "inf", "row missing",
                                    "frequency off", "third column", "text"])
def test_spectrum_refuses_a_bad_value(change):
    rows = case_spectrum()
    if change == "negative":
        rows[40][1] = -rows[40][1]
    elif change == "nan":
        rows[70][1] = math.nan
    elif change == "zero":
        rows[0][1] = 0.0
    elif change == "inf":
        rows[5][1] = math.inf
    elif change == "row missing":
        del rows[30]
    elif change == "frequency off":
        rows[10][0] *= 1.01
    elif change == "third column":
        rows = [row + [0.0] for row in rows]
    else:
        rows = "garbled"
    with pytest.raises(figures.FigureError):
        figures.spectrum(rows)


def flat(density: float) -> list:
    return [[frequency, density] for frequency in figures.sweep_hz()]


def test_band_power_of_a_flat_spectrum():
    assert figures.band_power(flat(2e-9)) == pytest.approx(4e-18 * (1e10 - 1e3), rel=1e-9)
    assert figures.band_power(flat(2e-9), 1e5, 2e5) == pytest.approx(4e-18 * 1e5, rel=1e-9)


def test_band_power_of_flicker_noise():
    """density^2 = K / f integrates to K ln(f2 / f1), exactly, between any points."""
    rows = [[frequency, math.sqrt(1e-12 / frequency)] for frequency in figures.sweep_hz()]
    assert figures.band_power(rows) == pytest.approx(1e-12 * math.log(1e7), rel=1e-9)
    assert figures.band_power(rows, 3e3, 7e5) == pytest.approx(1e-12 * math.log(7e5 / 3e3),
                                                               rel=1e-9)


def test_band_power_outside_the_sweep_fails():
    with pytest.raises(figures.FigureError, match="outside"):
        figures.band_power(flat(1e-9), 100.0, 1e6)
    with pytest.raises(figures.FigureError, match="outside"):
        figures.band_power(flat(1e-9), 1e6, 1e3)


def test_ktc_by_hand():
    """2kT/C of 0.4 pF at 27 C is 2.07e-8 V^2, 144 uV rms."""
    assert math.sqrt(figures.ktc_v2(0.4e-12, 27.0)) == pytest.approx(143.9e-6, rel=1e-3)


# ---- Decks -----------------------------------------------------------------


@pytest.mark.parametrize("label", figures.LABELS)
def test_gate_levels_of_both_phases(label):
    first = figures.gate_levels(label, "phase1", 1.8)
    second = figures.gate_levels(label, "phase2", 1.8)
    assert set(first) == set(second) == set(CLOCKS[label])
    on_first = {port for port, level in first.items() if level}
    on_second = {port for port, level in second.items() if level}
    expected = {"P1", "P1E", "P2EB", "P2B", "RPB", "RNB"}
    assert on_first == expected & set(first)
    assert on_second == {"P2", "P2E", "P1B", "P1EB", "RP", "RNB"} & set(second)


def test_transfer_deck_holds_the_bench():
    text = figures.read_netlist("integrator2", figures.netlist_path("integrator2", True))
    deck = figures.transfer_deck("integrator2", text, TT)
    assert deck.startswith("* integrator2: full-period transfer")
    for line in ("Xdut  INP INN OUTP OUTN VREFP VREFN VCM VCMI IBIAS P1 P1B P2 P2B P1E P1EB "
                 "P2E P2EB RP RPB RN RNB AVDD 0 integrator2",
                 "Rdp   OUTP  RDP 1e+10 noisy=0", "Vdn   RDN   xdut.sump 0.65",
                 "Clp   OUTP  0 0.1p", "wrdata transfer.txt out cm"):
        assert line in deck
    assert "v(xdut.xota.cms)=0.9" in deck
    for port in ("P1", "P1B", "P2", "P2B", "P1E", "P1EB", "P2E", "P2EB", "RP", "RPB", "RN", "RNB"):
        assert f"\n{'V' + port.lower():5} {port:5} 0 " in deck


def test_reference_edges_are_phi2_edges_to_the_last_digit():
    """RP, RN and their complements switch exactly where P2 does, so that no two
    breakpoints lie a femtosecond apart."""
    periods = figures.plan("integrator2")
    every = range(len(periods))
    phi2 = {when for when, _ in figures.phase_points("phi2", 1.8, False, every)}
    for wanted in (0, 1):
        asserted = [index for index, (_, bit) in enumerate(periods) if bit == wanted]
        for complement in (False, True):
            points = figures.phase_points("phi2", 1.8, complement, asserted)
            assert {when for when, _ in points} <= phi2
    assert figures.instant_ns(3, 26.0416666667) == pytest.approx(3 * 52.0833333 + 26.0416667,
                                                                abs=1e-6)


def test_noise_decks_hold_both_phases():
    text = figures.read_netlist("integrator1", figures.netlist_path("integrator1", True))
    first = figures.noise_deck("integrator1", text, TT, "phase1")
    second = figures.noise_deck("integrator1", text, TT, "phase2")
    assert "noise v(csp, csn) vinp dec 10 1000 1e+10" in first
    assert "Ecsp  CSP   0 xdut.botp xdut.topp 1" in first
    assert "echo sampling_f" in first and "echo sampling_f" not in second
    assert "noise v(outp, outn) vinp dec 10 1000 1e+10" in second
    assert "Vp2e  P2E   0 dc 0" in first and "Vp2e  P2E   0 dc 1.8" in second
    assert "Ldn   OUTN  RDN 1e+09" in first and "Ldp   OUTP  RDP 1e+09" in second


# ---- Operating point of the noise runs -------------------------------------


def op_figures(**changes) -> dict:
    nodes = {"outp": 0.9, "outn": 0.9, "xdut_sump": 0.25, "xdut_sumn": 0.25,
             "xdut_xota_cms": 0.9, "xdut_xota_za": 1.5}
    nodes.update(changes)
    return {f"node_{name}": value for name, value in nodes.items()}


def test_operating_point_just_inside_the_supply_passes():
    figures.physical("integrator1", op_figures(xdut_xota_za=TT.vdd + 0.1 - 1e-6,
                                               xdut_sump=-0.1 + 1e-6), TT)
    figures.physical("integrator1", op_figures(outp=0.9 + 0.2 - 1e-6, outn=0.9), TT)


@pytest.mark.parametrize("changes", [
    {"xdut_xota_za": 1.9 + 1e-6}, {"xdut_sump": -0.1 - 1e-6}, {"xdut_xota_cms": -4.2e8},
    {"outp": 0.9 + 0.2 + 1e-6, "outn": 0.9}, {"outp": 0.7 - 1e-6, "outn": 0.9},
    {"outn": math.nan}], ids=["over the supply", "under ground", "xhigh_po state",
                              "common mode high", "common mode low", "nan"])
def test_operating_point_just_past_its_limits_fails(changes):
    with pytest.raises(figures.FigureError):
        figures.physical("integrator1", op_figures(**changes), TT)


def test_operating_point_missing_fails():
    with pytest.raises(figures.FigureError, match="no operating point"):
        figures.physical("integrator1", {"total_v": 1e-4}, TT)


def test_unreachable_state_runs_again_from_ngspice_start(monkeypatch):
    decks = []

    def fake_run(deck, corner, wanted=(), folder=None, timeout=600, files=()):
        decks.append(deck)
        bad = ".nodeset" in deck
        return {**op_figures(xdut_xota_cms=-4.2e8 if bad else 0.9), "total_v": 1e-4}

    monkeypatch.setattr(spice, "run", fake_run)
    text = figures.read_netlist("integrator1", figures.netlist_path("integrator1", True))
    result = figures.noise("phase2", "integrator1", text, TT)
    assert result[figures.OWN_START] == 1.0
    assert ".nodeset" in decks[0] and ".nodeset" not in decks[1]


def test_unreachable_state_from_both_starts_fails(monkeypatch):
    monkeypatch.setattr(spice, "run", lambda *args, **kwargs: {
        **op_figures(outp=2.14, outn=2.14), "total_v": 1e-4})
    text = figures.read_netlist("integrator1", figures.netlist_path("integrator1", True))
    with pytest.raises(figures.FigureError, match="from ngspice's own start"):
        figures.noise("phase2", "integrator1", text, TT)


def test_noise_deck_prints_its_operating_point():
    text = figures.read_netlist("integrator1", figures.netlist_path("integrator1", True))
    deck = figures.noise_deck("integrator1", text, TT, "phase2")
    assert ".control\nop\n" in deck
    assert "echo node_xdut_xota_cms = $&value" in deck and "echo node_outp = $&value" in deck
    assert ".nodeset" not in figures.noise_deck("integrator1", text, TT, "phase2", start=False)


# ---- Netlists --------------------------------------------------------------


def test_netlist_with_swapped_ports_fails():
    with pytest.raises(figures.FigureError, match="expected INP INN"):
        figures.read_netlist("integrator1", CASES / "figures_ports_swapped.spice")


def test_missing_netlist_or_subcircuit_fails(tmp_path):
    with pytest.raises(figures.FigureError, match="no netlist"):
        figures.read_netlist("integrator1", tmp_path / "integrator1.spice")
    with pytest.raises(figures.FigureError, match="does not define integrator2"):
        figures.read_netlist("integrator2", CASES / "figures_flat.spice")


def test_digest_is_the_files_own():
    path = figures.netlist_path("integrator2", True)
    text = figures.read_netlist("integrator2", path)
    assert figures.digest(text) == hashlib.sha256(path.read_bytes()).hexdigest()[:12]


def test_flat_netlist_takes_flat_starting_values():
    """A flat netlist, as extraction writes it, with its ports on continuation lines."""
    text = figures.read_netlist("integrator1", CASES / "figures_flat.spice")
    line = figures.nodeset(text)
    assert "v(xdut.xota_cms)=0.9" in line and "v(xdut.xota_sr)=0.05" in line
    assert "xota." not in line
    schematic = figures.read_netlist("integrator1", figures.netlist_path("integrator1", True))
    assert "v(xdut.xota.cms)=0.9" in figures.nodeset(schematic)


# ---- Documents -------------------------------------------------------------


def synthetic_results(corners: tuple) -> dict:
    rows = figures.spectrum(case_spectrum())
    results = {}
    for label in figures.LABELS:
        a, h = figures.DESIGN[label]
        for index, corner in enumerate(corners):
            fit = figures.Fit(1.0 - 1e-5 * index, a * 0.99, h * 0.995, 1e-4, 0.5 + index, 111)
            results[label, corner] = figures.Figures(
                label, corner, fit, 0.8, 0.42, {"phase1": rows, "phase2": rows},
                {"phase1": 1e-4, "phase2": 1e-4}, 100.0)
    return results


def synthetic_run(corners: tuple) -> figures.Run:
    return figures.Run("2000-01-01", "0000000", ("views/spice/integrator1.spice",),
                       ("views/spice/integrator1.spice", "views/spice/integrator2.spice"),
                       ("0123456789ab", "ba9876543210"), True, corners, 4, 1234.0)


def test_toml_reads_back():
    corners = ("tt", "ff_hot")
    text = figures.toml_text(synthetic_run(corners), synthetic_results(corners))
    assert text.startswith("# Generated by benches/integrator_figures.py; do not edit")
    table = tomllib.loads(text)
    assert table["run"]["corners"] == list(corners)
    assert table["run"]["sha256"] == ["0123456789ab", "ba9876543210"]
    item = table["integrator2"]["ff_hot"]
    assert item["residual_mv"] == pytest.approx(1.5)
    assert item["a"] == pytest.approx(0.495)
    assert len(item["phase1"]) == figures.NOISE_POINTS
    assert item["phase2"][0] == pytest.approx(case_spectrum()[0])
    assert all(isinstance(value, float) for row in item["phase1"] for value in row)


def test_toml_refuses_nan():
    corners = ("tt",)
    results = synthetic_results(corners)
    broken = results["integrator1", "tt"]
    results["integrator1", "tt"] = replace(broken, fit=replace(broken.fit, a=math.nan))
    with pytest.raises(figures.FigureError, match="nan"):
        figures.toml_text(synthetic_run(corners), results)


def test_report_is_a_numbered_datasheet():
    corners = ("tt", "ss_cold")
    text = figures.report(synthetic_run(corners), synthetic_results(corners))
    lines = text.splitlines()
    assert lines[0] == (".. Generated by python3 benches/integrator_figures.py --schematic; "
                        "do not edit")
    for title in ("1 Run", "2 Design values", "3 Full-period transfer", "4 Noise"):
        assert title in lines
    assert "0000000, with local changes to views/spice/integrator1.spice" in text
    assert "tt and ss_cold (signoff/stage1.limits.toml)" in text
    assert "views/spice/integrator2.spice, sha256 ba9876543210" in text
    assert "Every noise run below started from those values." in " ".join(text.split())
    results = synthetic_results(corners)
    results["integrator2", "ss_cold"] = replace(results["integrator2", "ss_cold"],
                                                own_start=("phase2",))
    text = " ".join(figures.report(synthetic_run(corners), results).split())
    assert ("The noise runs of integrator2 phase 2 at ss_cold started from ngspice's own "
            "values.") in text


def test_missing_extracted_netlist_fails_and_writes_nothing(tmp_path, monkeypatch):
    monkeypatch.setattr(figures, "EXTRACTED", str(tmp_path / "{label}.spice"))
    toml, rst = tmp_path / "out.toml", tmp_path / "out.rst"
    assert figures.main(["--toml", str(toml), "--rst", str(rst)]) == 1
    assert not toml.exists() and not rst.exists()


def test_failed_run_is_reported(monkeypatch):
    def failing(kind, label, text, corner, folder=None):
        if kind == "phase2" and corner.name == "ss_hot":
            raise spice.SpiceError("ngspice failed at ss_hot: timestep too small")
        return {}, 0.0

    monkeypatch.setattr(figures, "simulate", failing)
    with pytest.raises(figures.FigureError, match="phase2 at ss_hot"):
        figures.run_all({"integrator1": ""}, spice.corners(), 2)


CASE_TOTAL_V = 0.000115557     # ngspice's onoise_total of the case spectrum


def case_runs(phase2=None, total=CASE_TOTAL_V) -> dict:
    """The three runs of integrator1 at tt, as simulate returns them, from the cases."""
    rows = case_spectrum()
    record = synthetic_record("integrator1", 1.0, 1 / 3, 1 / 3, 0.0)
    return {"transfer": ({"transfer.txt": synthetic_rows("integrator1", record)}, 1.0),
            "phase1": ({"phase1.txt": rows, "total_v": CASE_TOTAL_V, "sampling_f": 4e-13}, 1.0),
            "phase2": ({"phase2.txt": phase2 or rows, "total_v": total}, 1.0)}


def test_case_runs_assemble():
    item = figures.assemble("integrator1", "tt", case_runs())
    assert item.sampling_pf == pytest.approx(0.4)
    assert item.rms("phase1") == pytest.approx(CASE_TOTAL_V, rel=1e-4)


def test_negative_spectrum_fails_its_integrator_and_corner():
    bad = case_spectrum()
    bad[20][1] = -bad[20][1]
    with pytest.raises(figures.FigureError, match="integrator1 at tt: .* V/sqrt"):
        figures.assemble("integrator1", "tt", case_runs(phase2=bad))


@pytest.mark.parametrize("sign", [1, -1])
def test_integral_just_past_ngspice_total_fails(sign):
    """The own integral must lie within 1 % of ngspice's onoise_total."""
    inside = CASE_TOTAL_V / (1 + sign * (figures.TOTAL_TOLERANCE - 2e-4))
    figures.assemble("integrator1", "tt", case_runs(total=inside))
    outside = CASE_TOTAL_V / (1 + sign * (figures.TOTAL_TOLERANCE + 2e-4))
    with pytest.raises(figures.FigureError, match="onoise_total"):
        figures.assemble("integrator1", "tt", case_runs(total=outside))


# ---- Against hand values, at tt on the schematics --------------------------


# The transfer run here takes three input levels from one starting output, 14
# periods where the report's run takes 113, to keep the test short.
SHORT_PLAN = figures.plan("integrator2", inputs=(-0.9, 0.0, 0.9), starts=(0.0,))


@pytest.fixture(scope="module")
def runs():
    """integrator2's transfer and integrator1's noise in both phases, with sizing's
    integrating-phase noise of ota1 beside them."""
    texts = {label: figures.read_netlist(label, figures.netlist_path(label, True))
             for label in figures.LABELS}
    jobs = {"transfer": ("transfer", "integrator2"), "phase1": ("phase1", "integrator1"),
            "phase2": ("phase2", "integrator1")}
    with ThreadPoolExecutor(max_workers=len(jobs) + 1) as pool:
        futures = {name: pool.submit(figures.simulate, kind, label, texts[label], TT,
                                     periods=SHORT_PLAN if kind == "transfer" else None)
                   for name, (kind, label) in jobs.items()}
        sizing_noise = pool.submit(sizing.integrating_noise_v2, Ota("ota1"), INPUTS, TT)
        results = {name: future.result()[0] for name, future in futures.items()}
        results["sizing"] = sizing_noise.result()
    return results


def test_a_and_h_against_the_capacitor_ratios(runs):
    """integrator2: a = Cs2/Ci2 = 1/2 and h = Cr2/Ci2 = 1/3 in the netlist's units
    (6, 4 and 12 of one size)."""
    fit, _ = figures.transfer("integrator2", runs["transfer"]["transfer.txt"], SHORT_PLAN)
    units = dict(zip(("Cs2", "Cr2", "Ci2"), Integrator("integrator2").sizes()["groups"][:3]))
    assert fit.a == pytest.approx(units["Cs2"] / units["Ci2"], rel=0.03)
    assert fit.h == pytest.approx(units["Cr2"] / units["Ci2"], rel=0.03)
    assert fit.p == pytest.approx(1.0, abs=1e-3)


def test_sampling_capacitance_against_the_kit_formula(runs):
    """Cs1 of the netlist: 8 units of 5 um, each side grown by 0.15 um, 2 fF/um2."""
    size = Integrator("integrator1").sizes()
    units = size["groups"][0]
    side = size["unit_um"] + KIT_GROWTH_UM
    expected_pf = units * KIT_DENSITY_FF_UM2 * side * side * 1e-3
    assert runs["phase1"]["sampling_f"] * 1e12 == pytest.approx(expected_pf, rel=0.02)


def test_phase1_noise_against_ktc(runs):
    """2kT/Cs1 of the Cs1 that the netlist holds, 140 uV rms at 27 C.

    The sweep stops at 10 GHz, where the switches' pole near 2 GHz leaves about
    0.88 of the whole (a sweep to 10 THz read 126 uV), and the plates' own
    parasitic capacitance lowers the rest, so the figure reads about 0.68 of
    2kT/Cs1 in power. A factor of 2 either way falls outside the bounds.
    """
    rows = figures.spectrum(runs["phase1"]["phase1.txt"])
    power = figures.band_power(rows)
    hand = figures.ktc_v2(runs["phase1"]["sampling_f"], TT.temp)
    assert 0.55 < power / hand < 1.1, f"{power / hand:.3f}"


def test_phase2_noise_against_sizing(runs):
    """The output noise of integrator 1 in phase 2, 100 kHz to 10 GHz, against
    sizing's .noise of ota1 in its integrating configuration (ideal capacitors,
    100 kHz to 100 GHz)."""
    rows = figures.spectrum(runs["phase2"]["phase2.txt"])
    power = figures.band_power(rows, 1e5, figures.NOISE_STOP_HZ)
    ratio = power / runs["sizing"]
    assert 0.67 < ratio < 1.5, f"{ratio:.3f}"


@pytest.mark.parametrize("phase", figures.PHASES)
def test_integral_against_ngspice_total(runs, phase):
    rows = figures.spectrum(runs[phase][f"{phase}.txt"])
    assert math.sqrt(figures.band_power(rows)) == pytest.approx(runs[phase]["total_v"],
                                                                rel=1e-3)
