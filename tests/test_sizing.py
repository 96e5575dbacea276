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
    """Integrator 1's input-referred noise while it integrates (DR10, R1).

    The .noise output of the integrating configuration, referred to the input as
    the summing node's noise, against a route that shares no formula with it: the
    OTA's own input-referred white density from an open-loop .noise run over the
    closed loop's noise bandwidth, pi/2 beta times the unity-gain frequency, with
    the second stage's output noise by hand referred the same way. The two read
    1.27 apart at ss_hot, so the window catches a factor of 2 either way.
    """
    ota = Ota("ota1")
    input_pf = sizing.input_capacitance_pf(ota)
    referral = sizing.integrating_referral(INPUTS, input_pf)
    referred = sizing.integrating_noise_v2(ota, INPUTS, HOT) * referral
    density = sizing.input_noise_density(ota, INPUTS, HOT, 20e6)
    settle = sizing.first_settling(INPUTS, ota1_hot, input_pf, sizing.cc_pf(ota, HOT))
    bandwidth = math.pi / 2 * settle.beta * ota1_hot.ugf_mhz * 1e6
    gammas = {"nfet": sizing.gamma_eff(ota, ota1_hot, "M3A", HOT),
              "pfet": sizing.gamma_eff(ota, ota1_hot, "M1A", HOT)}
    second = sizing.second_stage_noise_v2(INPUTS, ota1_hot, gammas, settle.beta, HOT.temp)
    hand = density ** 2 * bandwidth + second * referral
    assert 0.75 < referred / hand < 1.8


def test_referral_is_the_summing_nodes_share():
    """beta^2 of the output noise, where the first sizing took 1/a1^2 (R1).

    With the first sizing's 0.113 pF of input capacitance beta is 0.692, and the
    first sizing read the integrating noise 1/(a1 beta)^2 = 18.8 times too high.
    """
    input_pf = 0.113
    beta = INPUTS.ci1_pf / (INPUTS.ci1_pf + INPUTS.cs1_pf + input_pf + INPUTS.input_wiring_pf)
    assert beta == pytest.approx(0.692, abs=0.001)
    referral = sizing.integrating_referral(INPUTS, input_pf)
    assert referral == pytest.approx(beta ** 2)
    assert 1 / (referral * INPUTS.a1 ** 2) == pytest.approx(18.8, rel=0.01)
    assert sizing.integrating_referral(INPUTS, 0.2) < referral


def test_noise_factor_bench_reads_one_on_a_resistor():
    """A resistor's noise current is 4kT/R, so the gamma bench must read 1 on it."""
    deck = sizing.gamma_deck("nfet", 1, 1, 1, 0, device="R1 DM 0 10k")
    figures = spice.run(deck, HOT, ["gm_s", "density"])
    ratio = figures["density"] ** 2 / (4 * sizing.BOLTZMANN * sizing.kelvin(HOT.temp)
                                      * figures["gm_s"])
    assert ratio == pytest.approx(1.0, rel=0.01)


def test_settling_budget_against_transient(ota1_tt):
    """Integrator 1's largest step settles within a factor 2 of the budget."""
    ota = Ota("ota1")
    budget = sizing.first_settling(INPUTS, ota1_tt, sizing.input_capacitance_pf(ota),
                                   sizing.cc_pf(ota, TT))
    simulated, common_mode, farthest = sizing.integrator_transient(ota, INPUTS, TT)
    assert 0.5 < simulated / budget.settle_ns < 2.0
    assert common_mode == pytest.approx(INPUTS.vcm_v, abs=0.05)
    assert farthest == pytest.approx(INPUTS.vcm_v, abs=0.05)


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


@pytest.mark.parametrize("level", [2.01, -2.01, float("nan")], ids=["high", "low", "nan"])
def test_linear_range_refuses_a_transfer_past_the_supply(level):
    """A solution with an output beyond the supply is not a transfer (the sizing met one)."""
    vin = np.linspace(-4e-4, 4e-4, 801)
    rows = [[x, 1.9 * math.tanh(1e4 * x / 1.9)] for x in vin]
    rows[400][1] = level
    with pytest.raises(spice.SpiceError):
        sizing.linear_range(rows)
    rows[400][1] = 1.99 if level > 0 else -1.99
    if math.isfinite(level):
        sizing.linear_range(rows)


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


@pytest.fixture(scope="module")
def quarter_hot():
    return sizing.quarter_tail(Ota("ota1", tail_units=sizing.QUARTER), INPUTS, HOT)


@pytest.mark.xfail(strict=True, reason="listed miss: the first sizing's OTA railed with a quarter "
                   "tail; the Ahuja OTA's CMFB takes up the pair's lost current and keeps it "
                   "biased at ss_hot (doc/sizing.rst, section 10; design review DR6)")
def test_quarter_tail_rails_the_outputs(quarter_hot):
    """The tail fault leaves the folding sinks at full current: no gain at ss_hot (DR6)."""
    assert quarter_hot["out_cm_v"] > 1.7
    assert quarter_hot["gain_db"] < 0


def test_quarter_tail_slows_the_ota(ota1_hot, quarter_hot):
    """DR6: a quarter tail keeps the OTA biased, because the CMFB takes up the 30 uA a side
    that the pair no longer carries, and slows integrator 1 at ss_hot."""
    figures = quarter_hot
    sound_tail = abs(ota1_hot.devices["MT"]["id"]) * 1e6
    assert figures["tail_ua"] / sound_tail == pytest.approx(0.25, abs=0.03)
    assert figures["out_cm_v"] == pytest.approx(INPUTS.vcm_v, abs=0.15)
    sound = sizing.integrator_step_ns(Ota("ota1"), INPUTS, HOT)
    assert figures["settle_ns"] is None or figures["settle_ns"] > sound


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


# ---- Inner loop, common-mode kick and merged devices -----------------------


def test_loop_probe_reads_a_known_loop():
    """Tian's two runs on a transconductor and an RC, with a load across the cut."""
    deck = "\n".join([
        "* known loop", ".param inject_v=1 inject_i=0",
        "G1 A 0 Y 0 1m", "R1 A 0 10k", "C1 A 0 1p", "Rs A X 2k",
        "Vcut X Y dc 0 ac {inject_v}", "Iinj 0 X dc 0 ac {inject_i}", "Ry Y 0 5k",
        ".control", *sizing.tian_lines("x", "vcut"), ".endc", ".end"])
    rows = np.array(spice.run(deck, TT, files=("loop.txt",))["loop.txt"])
    frequency, gain, phase = rows[:, 0], rows[:, 1], rows[:, 3]

    # gm (R1 || C1 || (Rs + Ry)) Ry / (Rs + Ry), with its pole
    resistance = 1 / (1 / 10e3 + 1 / 7e3)
    hand = 1e-3 * resistance * 5e3 / 7e3 / np.sqrt(1 + (2 * np.pi * frequency * resistance * 1e-12) ** 2)
    angle = -np.degrees(np.arctan(2 * np.pi * frequency * resistance * 1e-12))
    low = frequency < 1e9
    assert 10 ** (gain[low] / 20) == pytest.approx(hand[low], rel=0.01)
    assert phase[low] == pytest.approx(angle[low], abs=1.0)


def test_cutting_the_inner_loop_needs_the_second_stage():
    class Garbled:
        name = "ota1"
        label = "ota1"

        def spice(self):
            return Ota("ota1").spice().replace("Xdrivers", "Xsecond")

        def parts(self):
            return Ota("ota1").parts()

    with pytest.raises(spice.SpiceError, match="cannot be cut"):
        sizing.cut_inner_loop(Garbled())
    text = sizing.cut_inner_loop(Ota("ota1"))
    assert "Xdrivers OUTP OUTN GA GB SR AVSS" in text and "Vcut_a YA GA" in text


def kick(values, end=0.9):
    time = np.linspace(0, 300e-9, 301)
    return [[t, 0.0, t, v] for t, v in zip(time, list(values) + [end] * (301 - len(values)))]


@pytest.mark.parametrize("sign", [1, -1], ids=["above", "below"])
def test_kick_common_mode_finds_the_farthest(sign):
    ring = [0.9] * 200 + [0.9 + sign * 0.02, 0.9 - sign * 0.05, 0.9 + sign * 0.01] + [0.9] * 10
    assert sizing.kick_common_mode(kick(ring)) == pytest.approx(0.9 - sign * 0.05)


def test_kick_common_mode_of_a_quiet_end():
    assert sizing.kick_common_mode(kick([1.2] * 100)) == pytest.approx(0.9)


@pytest.mark.parametrize("rows", [[], [[0.0, 0.0, 0.0, 0.9]] * 3,
                                  kick([float("nan")] * 250)], ids=["empty", "short", "nan"])
def test_kick_common_mode_refuses_a_bad_record(rows):
    with pytest.raises(spice.SpiceError):
        sizing.kick_common_mode(rows)


def test_merged_op_adds_currents_and_keeps_voltages():
    figures = {}
    for index, (current, vds) in enumerate(((-40e-6, -0.5), (-41e-6, -0.6))):
        for item, value in (("id", current), ("gm", 1e-3), ("gds", 1e-6), ("vds", vds),
                            ("vdsat", -0.1), ("vgs", -1.0), ("vth", -0.5)):
            figures[f"op_MT_{index}_{item}"] = value
    merged = sizing.merged_op(figures, "MT", 2)
    assert merged["id"] == pytest.approx(-81e-6)
    assert merged["gm"] == pytest.approx(2e-3)
    assert merged["vds"] == -0.5
    with pytest.raises(KeyError):
        sizing.merged_op(figures, "MT", 3)


def test_a_run_that_stops_short_is_a_failure():
    """ngspice prints 'Timestep too small' and ends the transient early."""
    assert spice.FAILED.search("doAnalyses: TRAN:  Timestep too small; time = 6.25e-07")
    assert spice.FAILED.search("Error: no such vector")
    assert not spice.FAILED.search("Note: Simulation executed from .control section")


def test_an_ota_deck_gets_a_second_start_and_no_third():
    """A deck whose start values stop ngspice runs once more without them; one that
    fails either way fails. A start value that ngspice cannot read stands in for one
    that leads the solver astray."""
    body = ["Vdd A 0 1", "Xdut A B divider", ".subckt divider A B", "R1 A B 1k", "R2 B 0 1k",
            ".ends divider"]
    control = [".control", "op", "let value = v(b)", "echo half = $&value", ".endc", ".end"]
    start = ".nodeset v(xdut.b)=garbled"
    deck = "\n".join(["* second start", *body, start, *control])
    assert sizing.run_ota_deck(deck, TT, ["half"])["half"] == pytest.approx(0.5)
    broken = deck.replace("R2 B 0 1k", "R2 B 0 1k\nBbad B 0 i=v(nowhere)")
    with pytest.raises(spice.SpiceError, match="own start"):
        sizing.run_ota_deck(broken, TT, ["half"])


@pytest.mark.parametrize("value, fails", [(1.9, False), (1.91, True), (-0.1, False), (-0.11, True)],
                         ids=["top", "over", "bottom", "under"])
def test_node_voltages_must_lie_within_the_supply(value, fails):
    figures = {"node_CMS": value, "gain_db": 90.0}
    if fails:
        with pytest.raises(spice.SpiceError, match="CMS"):
            sizing.physical(figures, TT)
    else:
        assert sizing.physical(figures, TT) is figures
