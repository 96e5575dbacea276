# ----------------------------------------------------------------------------
# test_sizing.py          Sizing figures against ngspice and hand values
# ----------------------------------------------------------------------------

import math
from dataclasses import fields, replace

import numpy as np
import pytest

from modulator import sizing, spice
from modulator.ota import Ota

TT = spice.corner("tt")
HOT = spice.corner("ss_hot")
INPUTS = sizing.Inputs()


@pytest.fixture(scope="module")
def ota1_tt():
    ota = Ota("ota1")
    return sizing.run_ota(ota, INPUTS, TT, sizing.input_capacitance_pf(ota))


@pytest.fixture(scope="module")
def ota1_hot():
    ota = Ota("ota1")
    return sizing.run_ota(ota, INPUTS, HOT, sizing.input_capacitance_pf(ota))


# ---- Inputs ----------------------------------------------------------------


@pytest.mark.parametrize("item", fields(sizing.Inputs), ids=lambda item: item.name)
def test_inputs_just_past_their_limits_fail(item):
    meta = item.metadata
    step = 1 if meta["kind"] == "count" else 1e-6 * max(1.0, abs(meta["high"]))
    for value in (meta["low"] - step, meta["high"] + step):
        with pytest.raises(ValueError, match=rf"Inputs\.{item.name} = "):
            replace(INPUTS, **{item.name: value})


def test_garbled_input_fails():
    with pytest.raises(ValueError, match=r"Inputs\.cs1_pf = '0.4'"):
        sizing.Inputs(cs1_pf="0.4")


# ---- Dynamic range and kT/C ------------------------------------------------


def test_ideal_dynamic_range_is_equation_one():
    assert sizing.ideal_dynamic_range_db(2, 48) == pytest.approx(72.9, abs=0.05)
    assert sizing.ideal_dynamic_range_db(2, 96) - sizing.ideal_dynamic_range_db(2, 48) \
        == pytest.approx(50 * math.log10(2), abs=1e-6)


def test_ktc_against_noise_analysis():
    """An RC's total output noise from .noise is kT/C; equation (2) is eight of it."""
    deck = "\n".join([
        "* kT/C of Cs1", "Vin IN 0 dc 0 ac 1", "R1 IN OUT 1k", "C1 OUT 0 0.4p",
        ".control", "noise v(out) vin dec 50 1 1e12", "setplot noise1",
        "wrdata noise.txt onoise_spectrum", ".endc", ".end"])
    figures = spice.run(deck, HOT, files=("noise.txt",))
    simulated = sizing.band_power(figures["noise.txt"])
    hand = sizing.ktc_inband_v2(0.4, HOT.temp, 1) / 8
    assert simulated == pytest.approx(hand, rel=0.05)


# ---- OTA figures against .ac and .noise ------------------------------------


def test_hand_gain_against_ac(ota1_tt):
    assert abs(sizing.hand_gain_db(ota1_tt) - ota1_tt.gain_db) < 6.0


def test_hand_unity_gain_frequency_against_ac(ota1_tt):
    hand = sizing.hand_ugf_mhz(ota1_tt, sizing.cc_pf(Ota("ota1"), TT))
    assert 0.5 < hand / ota1_tt.ugf_mhz < 2.0


def test_ota_noise_against_noise_analysis(ota1_hot):
    """Integrator 1's output noise while it integrates, .noise against the hand figure (DR10)."""
    ota = Ota("ota1")
    simulated = sizing.integrating_noise_v2(ota, INPUTS, HOT)
    gammas = {"nfet": sizing.gamma_eff(ota, ota1_hot, "M3A", HOT),
              "pfet": sizing.gamma_eff(ota, ota1_hot, "M1A", HOT)}
    cc = sizing.cc_pf(ota, HOT)
    settle = sizing.first_settling(INPUTS, ota1_hot, sizing.input_capacitance_pf(ota), cc)
    hand = sizing.hand_integrating_noise_v2(INPUTS, ota1_hot, gammas, settle.beta, cc, HOT.temp)
    assert 0.5 < simulated / hand < 2.0


def test_noise_factor_bench_reads_one_on_a_resistor():
    """A resistor's noise current is 4kT/R, so the gamma bench must read 1 on it."""
    deck = sizing.gamma_deck("nfet", 1, 1, 1, 0, device="R1 DM 0 10k")
    figures = spice.run(deck, HOT, ["gm_s", "density"])
    ratio = figures["density"] ** 2 / (4 * sizing.BOLTZMANN * sizing.kelvin(HOT.temp)
                                      * figures["gm_s"])
    assert ratio == pytest.approx(1.0, rel=0.01)


def test_settling_budget_against_transient(ota1_tt):
    """A full-scale step of integrator 1 settles within a factor 2 of the budget."""
    ota = Ota("ota1")
    budget = sizing.first_settling(INPUTS, ota1_tt, sizing.input_capacitance_pf(ota),
                                   sizing.cc_pf(ota, TT))
    simulated, common_mode = sizing.integrator_transient(ota, INPUTS, TT)
    assert 0.5 < simulated / budget.settle_ns < 2.0
    assert common_mode == pytest.approx(INPUTS.vcm_v, abs=0.05)


# ---- Figures computed from ngspice output ----------------------------------


def test_band_power_of_known_densities():
    frequency = np.logspace(3, 5, 400)
    white = [[f, 1e-8] for f in frequency]
    assert sizing.band_power(white) == pytest.approx(1e-16 * (1e5 - 1e3), rel=1e-3)
    pink = [[f, math.sqrt(1e-12 / f)] for f in frequency]
    assert sizing.band_power(pink) == pytest.approx(1e-12 * math.log(100), rel=1e-3)


@pytest.mark.parametrize("rows", [[], [[1.0, 1e-8]], [[2.0, 1e-8], [1.0, 1e-8], [3.0, 1e-8]],
                                  [[1.0, float("nan")], [2.0, 1e-8], [3.0, 1e-8]]])
def test_band_power_refuses_a_garbled_sweep(rows):
    with pytest.raises(spice.SpiceError):
        sizing.band_power(rows)


def test_linear_range_of_a_known_transfer():
    """A tanh stage: its slope falls to half at tanh^2 = 1/2, out = A sqrt(1/2)."""
    swing, gain = 1.2, 1e4
    vin = np.linspace(-4e-4, 4e-4, 801)
    rows = [[x, swing * math.tanh(gain * x / swing)] for x in vin]
    assert sizing.linear_range(rows) == pytest.approx(swing * math.sqrt(0.5), rel=0.01)


def test_linear_range_takes_the_smaller_side():
    vin = np.linspace(-4e-4, 4e-4, 801)
    rows = [[x, 1.0 * math.tanh(1e4 * x) if x > 0 else 0.6 * math.tanh(1e4 * x / 0.6)]
            for x in vin]
    assert sizing.linear_range(rows) == pytest.approx(0.6 * math.sqrt(0.5), rel=0.02)
    flipped = [[-x, -y] for x, y in reversed(rows)]
    assert sizing.linear_range(flipped) == pytest.approx(0.6 * math.sqrt(0.5), rel=0.02)


def test_linear_range_refuses_a_short_sweep():
    with pytest.raises(spice.SpiceError):
        sizing.linear_range([[0.0, 0.0], [1.0, 1.0]])


def test_cm_resistor_against_its_sheet_value():
    """res_xhigh_po at tt: 2 kOhm/sq over its squares, within 10 %.

    The kit's model takes 0.056 um off the drawn width and a narrow-width term
    of 0.0672 (0.69 - w); without them a 0.35 um body reads 22 % low.
    """
    from modulator.ota import CM_RES_L_UM, CM_RES_W_UM
    figures = spice.run(sizing.cm_resistor_deck(), TT, ["resistance_mohm"])
    width = CM_RES_W_UM - 0.056 - 0.0672 * (0.69 - CM_RES_W_UM)
    hand = 2000 * CM_RES_L_UM / width / 1e6
    assert figures["resistance_mohm"] == pytest.approx(hand, rel=0.10)


# ---- Design review cases ---------------------------------------------------


def test_quarter_tail_rails_the_outputs():
    """The tail fault leaves the folding sinks at full current: no gain at ss_hot (DR6)."""
    figures = sizing.quarter_tail(Ota("ota1", tail_units=2), INPUTS, HOT)
    assert figures["out_cm_v"] > 1.7
    assert figures["gain_db"] < 0


def test_sound_ota_keeps_its_tail_in_saturation(ota1_tt):
    """DR1: the tail keeps 50 mV or more at every corner; here tt and ss_cold."""
    cold = sizing.run_ota(Ota("ota1"), INPUTS, spice.corner("ss_cold"),
                          sizing.input_capacitance_pf(Ota("ota1")))
    assert ota1_tt.margin("MT") >= 0.05
    assert cold.margin("MT") >= 0.05


def test_settle_time_of_a_known_step():
    time = np.linspace(0, 60e-9, 6001)
    out = np.where(time < 1e-9, 0.0, 0.6 * (1 - np.exp(-(time - 1e-9) / 1.5e-9)))
    expected = 1.5 * math.log(1000)
    assert sizing.settle_time_ns(np.column_stack([time, out])) == pytest.approx(expected, abs=0.05)


@pytest.mark.parametrize("rows", [[[0.0, 0.0]] * 3, [[t * 1e-9, 0.0] for t in range(20)],
                                  [[t * 1e-9, math.sin(t)] for t in range(20)]],
                         ids=["short", "no step", "unsettled"])
def test_settle_time_refuses_a_bad_record(rows):
    with pytest.raises(spice.SpiceError):
        sizing.settle_time_ns(rows)


def test_unity_crossings_find_a_second_crossing():
    """A response back above 0 dB after its first crossing is judged there too."""
    rows = [[1e6, 20.0, -90.0], [1e8, 1.0, -95.0], [2e8, -3.0, -100.0],
            [5e8, 1.0, -180.0], [1e9, -10.0, -270.0]]
    ugf, margin = sizing.unity_crossings(rows)
    assert 1e8 < ugf < 2e8
    assert margin < 10
    assert sizing.unity_crossings(rows[:3])[1] > 80


@pytest.mark.parametrize("rows", [[[1.0, 10.0, 0.0]] * 2, [[1.0, -5.0, 0.0], [2.0, -6.0, 0.0],
                                                            [3.0, -7.0, 0.0]]],
                         ids=["short", "never above"])
def test_unity_crossings_refuse_a_bad_sweep(rows):
    with pytest.raises(spice.SpiceError):
        sizing.unity_crossings(rows)
