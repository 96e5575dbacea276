# ----------------------------------------------------------------------------
# test_cmrange.py         Integrator 1 common-mode range check
# ----------------------------------------------------------------------------

import sys
from concurrent.futures import ThreadPoolExecutor

import numpy as np
import pytest

from bench_runner import ROOT
from modulator import spice
from modulator.ota import START_V, Ota

sys.path.insert(0, str(ROOT / "benches"))
import cmrange  # noqa: E402

VCM = cmrange.VCM
AVDD = 1.8


def result(far=VCM, vsd=0.3, vdsat=0.15, tail_ua=80.0) -> cmrange.Result:
    waves = cmrange.Waves(0.25, far, far, far, AVDD, AVDD - vsd, 0.6)
    return cmrange.Result(cmrange.CASES[0], waves, vdsat, tail_ua)


# ---- Listed misses ---------------------------------------------------------

LISTED = frozenset({(cmrange.CASES[0].corner, cmrange.CASES[0].shift_v)})


def test_listed_miss_failing_by_its_output_cm_is_a_miss():
    failing = result(far=VCM - 0.0301)
    assert cmrange.verdict(failing, LISTED) == "miss"
    assert cmrange.summary([failing], LISTED) == "cmrange: PASS, 0 cases, 1 listed miss"


def test_listed_miss_that_passes_fails_the_check():
    passing = result(far=VCM - 0.0199)
    assert cmrange.verdict(passing, LISTED) == "FAIL"
    assert cmrange.summary([passing], LISTED).startswith("cmrange: FAIL, 1 of 1")


@pytest.mark.parametrize("broken", [dict(far=VCM - 0.03, vsd=0.199), dict(tail_ua=50.0)],
                         ids=["and its margin", "by its tail"])
def test_listed_miss_failing_otherwise_fails_the_check(broken):
    assert cmrange.verdict(result(**broken), LISTED) == "FAIL"


def test_listed_miss_that_did_not_run_fails_the_check():
    crashed = cmrange.Result(cmrange.CASES[0], errors=["failed run: ngspice"])
    assert cmrange.verdict(crashed, LISTED) == "FAIL"


def test_unlisted_case_is_judged_alone():
    assert cmrange.verdict(result(far=VCM - 0.0301), frozenset()) == "FAIL"
    assert cmrange.verdict(result(), frozenset()) == "pass"


def test_misses_hold_for_the_extracted_netlist_only():
    flat = cmrange.Probes("xdut.sump", "xdut.sumn", {"TAIL": "xdut.xota_tail"})
    deep = cmrange.Probes("xdut.sump", "xdut.sumn", {"TAIL": "xdut.xota.tail"})
    assert cmrange.misses_for(flat) == frozenset(cmrange.MISSES)
    assert cmrange.misses_for(deep) == frozenset()


# ---- Bars ------------------------------------------------------------------


@pytest.mark.parametrize("sign", [1, -1])
def test_output_cm_just_inside_passes(sign):
    assert cmrange.judge(result(far=VCM + sign * 0.0199)) == []


@pytest.mark.parametrize("sign", [1, -1])
def test_output_cm_just_past_fails(sign):
    reasons = cmrange.judge(result(far=VCM + sign * 0.0201))
    assert len(reasons) == 1 and "output common mode" in reasons[0]


@pytest.mark.parametrize("sign", [1, -1])
def test_margin_just_over_50_mv_passes(sign):
    assert cmrange.judge(result(vsd=0.2001, vdsat=sign * 0.15)) == []


@pytest.mark.parametrize("sign", [1, -1])
def test_margin_just_under_50_mv_fails(sign):
    reasons = cmrange.judge(result(vsd=0.1999, vdsat=sign * 0.15))
    assert len(reasons) == 1 and "tail margin" in reasons[0]


@pytest.mark.parametrize("current, passes", [(64.5, True), (63.5, False), (95.5, True),
                                             (96.5, False), (float("nan"), False)])
def test_tail_current_within_20_percent(current, passes):
    assert (cmrange.judge(result(tail_ua=current)) == []) == passes


def test_failed_run_fails_the_check():
    failed = cmrange.Result(cmrange.CASES[1], errors=["failed run: ngspice failed"])
    assert cmrange.judge(failed) == ["failed run: ngspice failed"]
    assert cmrange.summary([result(), failed]) == "cmrange: FAIL, 1 of 2 cases"
    assert cmrange.summary([result()] * 6) == "cmrange: PASS, 6 cases"


# ---- Waves -----------------------------------------------------------------


def synthetic(output=(), drain=(), summing=(), periods=cmrange.PERIODS) -> np.ndarray:
    """Flat waves with values set about chosen settled instants: output common
    mode and source-drain voltage by index into the sorted ends of phi1 and
    phi2, summing nodes by (phi1 value, phi2 value)."""
    time_ns = np.arange(0, periods * cmrange.PERIOD_NS + 0.05, 0.05)
    data = np.empty((len(time_ns), 1 + len(cmrange.WAVES)))
    data[:, 0] = time_ns * 1e-9
    flat = {"outp": VCM, "outn": VCM, "sump": 0.25, "sumn": 0.25, "tail": AVDD - 0.3,
            "vbp": 0.6, "avdd": AVDD}
    for index, name in enumerate(cmrange.WAVES):
        data[:, index + 1] = flat[name]
    column = {name: index + 1 for index, name in enumerate(cmrange.WAVES)}
    phi1, phi2 = cmrange.settled_ns(periods)
    instants = np.sort(np.concatenate([phi1, phi2]))

    def near(instant):
        return np.abs(time_ns - instant) < 0.5

    for index, value in output:
        data[near(instants[index]), column["outp"]] = value
        data[near(instants[index]), column["outn"]] = value
    for index, value in drain:
        data[near(instants[index]), column["tail"]] = AVDD - value
        data[near(instants[index]), column["vbp"]] = 0.55
    for instants_of_phase, value in zip((phi1, phi2), summing):
        for instant in instants_of_phase:
            data[near(instant), column["sump"]] = value
            data[near(instant), column["sumn"]] = value
    return data


@pytest.mark.parametrize("order", [(2, 7), (7, 2)])
def test_farthest_output_cm_in_both_orders(order):
    waves = cmrange.waves(synthetic(output=[(order[0], VCM + 0.015), (order[1], VCM - 0.018)]))
    assert waves.out_cm_far == pytest.approx(VCM - 0.018)
    assert waves.out_cm_mean == pytest.approx(VCM - 0.0003)


@pytest.mark.parametrize("order", [(3, 8), (8, 3)])
def test_least_source_drain_voltage_in_both_orders(order):
    waves = cmrange.waves(synthetic(drain=[(order[0], 0.21), (order[1], 0.25)]))
    assert waves.vsd == pytest.approx(0.21)
    assert waves.vsg == pytest.approx(AVDD - 0.55)


def test_summing_node_is_read_at_the_end_of_phi2():
    waves = cmrange.waves(synthetic(summing=(0.20, 0.35)))
    assert waves.sum_cm == pytest.approx(0.35)


def test_output_kicks_are_printed_not_judged():
    data = synthetic()
    start = cmrange.PERIOD_NS * (cmrange.PERIODS - 2) + 3.0
    kick = np.abs(data[:, 0] * 1e9 - start) < 0.3
    data[kick, 1:3] = VCM - 0.08
    waves = cmrange.waves(data)
    assert waves.out_cm_peak == pytest.approx(VCM - 0.08)
    assert waves.out_cm_far == pytest.approx(VCM)


# ---- Garbled and missing inputs --------------------------------------------


def test_garbled_result_fails():
    with pytest.raises(cmrange.CmRangeError, match="cannot read"):
        cmrange.read_result(ROOT / "tests" / "cases" / "cmrange_garbled.txt")


@pytest.mark.parametrize("edit, message", [
    (lambda data: data.__setitem__((500, 3), np.nan), "garbled"),
    (lambda data: data[:, :-1], "garbled"),
    (lambda data: data[:50], "garbled"),
    (lambda data: data[: len(data) // 2], f"before {cmrange.PERIODS} periods"),
    (lambda data: data.__setitem__((500, 0), 0.0), "time falls"),
], ids=["nan", "column short", "rows short", "run short", "time falls"])
def test_broken_result_fails(tmp_path, edit, message):
    data = synthetic()
    edited = edit(data)
    path = tmp_path / cmrange.RESULT_FILE
    np.savetxt(path, data if edited is None else edited)
    with pytest.raises(cmrange.CmRangeError, match=message):
        cmrange.read_result(path)


def test_missing_netlist_fails(tmp_path, capsys):
    assert cmrange.main(["--netlist", str(tmp_path / "integrator1.spice")]) == 1
    captured = capsys.readouterr()
    assert "no netlist" in captured.err
    assert captured.out.splitlines()[-1].startswith("cmrange: FAIL")


PORTS = " ".join(cmrange.Integrator(cmrange.CELL).ports())
FLAT = f"""\
* integrator1, flat as an extracted netlist
.subckt integrator1 {PORTS}
X0 AVDD xota_vbp xota_tail AVDD sky130_fd_pr__pfet_01v8 w=4 l=1
X1 xota_xa sump xota_tail xota_tail sky130_fd_pr__pfet_01v8 w=5 l=0.5
X2 xota_xb sumn xota_tail xota_tail sky130_fd_pr__pfet_01v8 w=5 l=0.5
.ends
"""


def test_flat_netlist_is_probed_flat():
    found = cmrange.probes(FLAT)
    assert (found.sump, found.sumn) == ("xdut.sump", "xdut.sumn")
    assert found.inner == {"XA": "xdut.xota_xa", "XB": "xdut.xota_xb",
                           "TAIL": "xdut.xota_tail", "VBP": "xdut.xota_vbp"}
    assert found.nodeset().startswith(".nodeset v(xdut.xota_xa)=0.35 ")


def test_schematic_is_probed_through_the_ota_instance():
    _, found = cmrange.read_netlist(cmrange.SCHEMATIC)
    assert (found.sump, found.sumn) == ("xdut.sump", "xdut.sumn")
    assert found.inner == {net: f"xdut.xota.{net.lower()}" for net in START_V}


def test_ota_instance_of_another_name_is_followed():
    text = (FLAT.replace("X0 AVDD", f"Xamp sump sumn OUTP OUTN VCM IBIAS AVDD AVSS ota1\nX0 AVDD")
            + ".subckt ota1 INP INN OUTP OUTN VCM IBIAS AVDD AVSS\n"
              "X0 AVDD VBP TAIL AVDD sky130_fd_pr__pfet_01v8 w=4 l=1\n.ends\n")
    found = cmrange.probes(text)
    assert found.inner == {"TAIL": "xdut.xamp.tail", "VBP": "xdut.xamp.vbp"}
    assert (found.sump, found.sumn) == ("xdut.sump", "xdut.sumn")


@pytest.mark.parametrize("edit, message", [
    (lambda text: text.replace("xota_tail", "xota_tl"), "no net for TAIL"),
    (lambda text: text.replace("sumn", "xx"), "no net for SUMN"),
    (lambda text: text.replace("INP INN", "INN INP", 1), "expected INP INN"),
    (lambda text: text.replace("integrator1", "integrator2"), "defines integrator1 0 times"),
    (lambda text: text + text, "defines integrator1 2 times"),
], ids=["no tail", "no summing node", "ports swapped", "no integrator1", "twice"])
def test_netlist_without_what_is_read_fails(edit, message):
    with pytest.raises(cmrange.CmRangeError, match=message):
        cmrange.probes(edit(FLAT))


def test_failed_ngspice_run_is_a_failed_case(tmp_path):
    path = tmp_path / "integrator1.spice"
    path.write_text(FLAT.replace(".ends", "Xbad sump sumn nocell\n.ends"))
    netlist, found = cmrange.read_netlist(path)
    failed = cmrange.run_case(netlist, found, cmrange.Case("tt", 0.0), periods=6)
    assert failed.errors and "failed run" in failed.errors[0]
    assert cmrange.judge(failed)


# ---- Saturation voltage against the kit's own .op ---------------------------

OTA_OP = """\
* ota1 at VCMI, its tail read by the kit's .op
{netlist}
.option rshunt=1e13
Vdd  AVDD 0 {{vdd}}
Vcm  VCM  0 {vcm}
Ib   AVDD IBIAS 10u
Vinp INP  0 {vcmi}
Vinn INN  0 {vcmi}
Rsp  OUTP OUTN 1k
Xdut INP INN OUTP OUTN VCM IBIAS AVDD 0 ota1
{nodeset}
.control
set num_threads=1
op
let value = v(avdd)
echo avdd = $&value
let value = v(xdut.tail)
echo tail = $&value
let value = v(xdut.vbp)
echo vbp = $&value
let value = @m.xdut.xtail.xa.msky130_fd_pr__pfet_01v8[vdsat]
echo vdsat = $&value
let side = @m.xdut.xtail.xa.msky130_fd_pr__pfet_01v8[id]
let value = side + @m.xdut.xtail.xb.msky130_fd_pr__pfet_01v8[id]
echo tail_id = $&value
.endc
.end
"""

TRIODE_VSD = 0.05
SATURATED_VSD = 0.6


@pytest.fixture(scope="module")
def tail():
    """ota1's tail in circuit at tt, and the bench's reader at its bias, in
    triode and well in saturation."""
    corner = spice.corner("tt")
    nodeset = ".nodeset " + " ".join(f"v(xdut.{net.lower()})={value:g}"
                                     for net, value in START_V.items())
    deck = OTA_OP.format(netlist=Ota("ota1").spice(), vcm=VCM, vcmi=cmrange.VCMI,
                         nodeset=nodeset)
    circuit = spice.run(deck, corner, ("avdd", "tail", "vbp", "vdsat", "tail_id"))
    source, gate = circuit["avdd"], circuit["vbp"]
    drains = {"circuit": circuit["tail"], "triode": source - TRIODE_VSD,
              "saturated": source - SATURATED_VSD}
    with ThreadPoolExecutor(max_workers=len(drains)) as pool:
        futures = {name: pool.submit(cmrange.saturation, corner, source, gate, drain)
                   for name, drain in drains.items()}
        reader = {name: future.result() for name, future in futures.items()}
    return circuit, reader


def test_reader_matches_the_tail_in_circuit(tail):
    circuit, reader = tail
    vdsat, current_ua = reader["circuit"]
    assert vdsat == pytest.approx(abs(circuit["vdsat"]), abs=1e-3)
    assert current_ua == pytest.approx(abs(circuit["tail_id"]) * 1e6, rel=0.01)
    assert current_ua == pytest.approx(Ota("ota1").tail_current_ua(), rel=0.2)


def test_tail_in_triode_has_a_negative_margin(tail):
    _, reader = tail
    vdsat, _ = reader["triode"]
    triode = result(vsd=TRIODE_VSD, vdsat=vdsat, tail_ua=80.0)
    assert triode.margin < 0
    assert any("tail margin" in reason for reason in cmrange.judge(triode))


def test_tail_in_saturation_keeps_its_saturation_voltage(tail):
    _, reader = tail
    vdsat, current_ua = reader["saturated"]
    assert vdsat == pytest.approx(reader["circuit"][0], rel=0.1)
    assert SATURATED_VSD - vdsat > 0.3
    assert current_ua > reader["triode"][1]


# ---- Short run against charge balance ---------------------------------------

SHORT_PERIODS = 15
SHORT_CASE = cmrange.Case("tt", 0.1)


@pytest.fixture(scope="module")
def short_run():
    """integrator1's schematic at tt, input 0.1 V over VCM, 15 periods."""
    netlist, found = cmrange.read_netlist(cmrange.SCHEMATIC)
    return cmrange.run_case(netlist, found, SHORT_CASE, periods=SHORT_PERIODS)


@pytest.mark.xfail(strict=True, reason="the top-plate switches' channel charge, net of their "
                   "dummies, lifts the summing node above charge balance: on the extracted "
                   "integrator1, 27 mV at tt and VCM, 46 mV at ss_cold and 59 mV at ff_hot with "
                   "the input 0.1 V over VCM (benches/cmrange.py); with both top-plate switches "
                   "ideal the schematic sits at the balance")
def test_summing_node_at_charge_balance(short_run):
    assert not short_run.errors
    assert short_run.waves.sum_cm == pytest.approx(SHORT_CASE.balance_v, abs=0.020)


def test_summing_node_moves_against_the_input(short_run):
    assert not short_run.errors
    assert short_run.waves.sum_cm < cmrange.VCMI - 0.05
