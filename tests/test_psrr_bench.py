# ----------------------------------------------------------------------------
# test_psrr_bench.py      PSRR bench: figures, hand value and failed runs
# ----------------------------------------------------------------------------

import math
import os
import re
import shutil
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

import pytest

from bench_runner import ROOT, run_deck
from modulator.ota import Ota
from modulator.sizing import Inputs

sys.path.insert(0, str(ROOT / "benches"))
import psrr_post  # noqa: E402

DECK = ROOT / "benches" / "psrr.sp"
POST = ROOT / "benches" / "psrr_post.py"
OTA = Ota("ota1")
INPUTS = Inputs()
DESIGN_TAIL_UA = OTA.tail_current_ua()
FIGURES = ("psrr_db", "vout_dc_mv", "vicm_v", "tail_ua")

# Test-only asymmetry: 1 GOhm and 10 pF in series from AVDD to one summing node
ASYMMETRY_OHM, ASYMMETRY_F = 1e9, 10e-12
MOSFET = re.compile(r"sky130_fd_pr__[np]fet_", re.I)


# ---- Test-only variants of the deck and of ota1 ----------------------------


@dataclass(frozen=True)
class Variant:
    """ota1 with a current into TAIL, and with the drain and source of every
    MOSFET exchanged, as an extracted netlist may list them."""

    tail_current_ua: float = 0.0
    swap: bool = False

    def spice(self) -> str:
        lines, swapped = [], 0
        for line in OTA.spice().splitlines():
            words = line.split()
            if self.swap and len(words) > 5 and MOSFET.match(words[5]):
                words[1], words[3] = words[3], words[1]
                line, swapped = " ".join(words), swapped + 1
            if line.split()[:2] == [".ends", OTA.name]:
                lines.append(f"Itest AVDD TAIL dc {self.tail_current_ua:.6g}u")
            lines.append(line)
        assert swapped >= 10 or not self.swap
        return "\n".join(lines) + "\n"


def deck_with_sources(folder: Path, plus_v: float, minus_v: float) -> Path:
    """The deck with a DC source in series with each OTA input, OTA side positive."""
    text = DECK.read_text()
    for side, value in (("p", plus_v), ("n", minus_v)):
        text, count = re.subn(rf"^(Vd{side}\s+)IN{side.upper()}\b", rf"\1T{side.upper()}", text,
                              flags=re.M)
        assert count == 1
        text = text.replace(".control", f"Vt{side} IN{side.upper()} T{side.upper()} "
                                        f"dc {value:.9g}\n.control", 1)
    path = folder / "psrr_variant.sp"
    path.write_text(text)
    return path


def simulate(folder: Path, deck: Path = DECK, extra: str = "", cells=(OTA,)) -> Path:
    run = run_deck(deck, folder, extra, cells=list(cells))
    assert not run["failed"], (folder / "run.sp").read_text()[-2000:]
    return folder


def post(folder: Path) -> subprocess.CompletedProcess:
    env = dict(os.environ, SIGNOFF_DIR=str(folder))
    return subprocess.run([sys.executable, str(POST)], env=env, capture_output=True, text=True,
                          timeout=120)


def printed(result: subprocess.CompletedProcess) -> dict:
    return {name: float(value)
            for name, value in re.findall(r"^(\w+) = (\S+)$", result.stdout, re.M)}


# ---- Runs ------------------------------------------------------------------
# The clean run sets the size of each perturbation, so it runs first; the
# others run side by side, one ngspice thread each.


@pytest.fixture(scope="module")
def runs(tmp_path_factory):
    with pytest.MonkeyPatch.context() as patch:
        patch.setenv("OMP_NUM_THREADS", "1")
        clean = simulate(tmp_path_factory.mktemp("clean"))
        base = psrr_post.measure(clean)
        limit_v = psrr_post.VICM_TOLERANCE_V
        balance_v = psrr_post.BALANCE_MV / 1e3
        low_tail = DESIGN_TAIL_UA * (1 - psrr_post.TAIL_TOLERANCE)
        plans = {}

        # Output 0.2 mV past balance and input common mode 1 mV past, then
        # 0.2 mV and 1 mV inside, on the other side. The asymmetry, blocked at
        # DC, rides on the second run.
        for name, offset_v, common_v, extra in (
                ("past", balance_v + 2e-4, INPUTS.vcmi_v + limit_v + 1e-3, ""),
                ("inside", -(balance_v - 2e-4), INPUTS.vcmi_v - limit_v + 1e-3,
                 f"Rasym AVDD ASYM {ASYMMETRY_OHM:g}\nCasym ASYM SP {ASYMMETRY_F:g}")):
            offset_v -= base.vout_dc_mv / 1e3
            shift_v = common_v - base.vicm_v
            folder = tmp_path_factory.mktemp(name)
            plans[name] = (folder, deck_with_sources(folder, shift_v + offset_v / 2,
                                                     shift_v - offset_v / 2), extra, (OTA,))

        # Tail just either side of its low limit, the second with the pair's
        # drain and source exchanged. The tail source's own current falls by
        # about 3.5 % of the pull (near 0.45 uA), so the aims are 0.25 uA past
        # and 0.75 uA inside. A push up to the high limit moves the output
        # common mode so far that the loop opens.
        plans["tail_past"] = (tmp_path_factory.mktemp("tail_past"), DECK, "",
                              (Variant(low_tail - 0.25 - base.tail_ua),))
        plans["tail_inside"] = (tmp_path_factory.mktemp("tail_inside"), DECK, "",
                                (Variant(low_tail + 0.75 - base.tail_ua, swap=True),))

        with ThreadPoolExecutor(max_workers=min(len(plans), os.cpu_count() or 1)) as pool:
            futures = {name: pool.submit(simulate, *plan) for name, plan in plans.items()}
            results = {name: future.result() for name, future in futures.items()}
    return {"clean": clean, **results}


# ---- The deck on the schematic ---------------------------------------------


def test_deck_values_are_the_integrator_s():
    params = dict(re.findall(r"(\w+)=(\S+)", re.search(r"^\.param (.*)$", DECK.read_text(),
                                                       re.M).group(1)))
    assert float(params["ci"].rstrip("p")) == pytest.approx(INPUTS.ci1_pf)
    assert float(params["cnext"].rstrip("p")) == pytest.approx(INPUTS.cs2_pf)
    assert float(params["vcm"]) == INPUTS.vcm_v and float(params["vcmi"]) == INPUTS.vcmi_v
    assert float(params["rpath"].rstrip("g")) >= 1


def test_post_takes_vcmi_from_the_deck(runs):
    assert psrr_post.reference_vcmi_v(runs["clean"]) == INPUTS.vcmi_v


def test_schematic_prints_every_figure(runs):
    result = post(runs["clean"])
    assert result.returncode == 0, result.stderr
    figures = printed(result)
    assert set(figures) == set(FIGURES)
    assert abs(figures["vout_dc_mv"]) < 0.01
    assert abs(figures["vicm_v"] - INPUTS.vcmi_v) < psrr_post.VICM_TOLERANCE_V
    assert figures["tail_ua"] == pytest.approx(DESIGN_TAIL_UA, rel=psrr_post.TAIL_TOLERANCE)


def test_symmetric_schematic_has_a_very_high_psrr(runs):
    assert psrr_post.measure(runs["clean"]).psrr_db > 150


def test_tail_current_equals_the_tail_source_s(runs):
    """The pair's current, summed, against the devices between AVDD and TAIL."""
    folder = runs["clean"]
    values = psrr_post.parse_values((folder / psrr_post.OP_FILE).read_text(), "op")
    devices = psrr_post.parse_mosfets((folder / psrr_post.DEVICES_FILE).read_text(), "devices")
    sources = [device for device in devices
               if {device.drain, device.source} == {psrr_post.TAIL_NET, "avdd"}]
    assert sources
    source_ua = 1e6 * sum(float(values[f"@{device.name}[id]"]) for device in sources)
    assert psrr_post.measure(folder).tail_ua == pytest.approx(source_ua, rel=1e-3)


def test_post_keeps_only_the_device_lines(runs):
    assert not (runs["clean"] / psrr_post.LISTING_FILE).exists()
    text = (runs["clean"] / psrr_post.DEVICES_FILE).read_text()
    devices = psrr_post.parse_mosfets(text, "devices")
    assert len(devices) >= 10 and len(text) < 200 * len(devices)
    values = psrr_post.parse_values((runs["clean"] / psrr_post.OP_FILE).read_text(), "op")
    assert all(f"@{device.name}[id]" in values for device in devices)


def test_asymmetry_reads_its_hand_value(runs):
    """Supply current through R and C into one summing node. The differential
    source sits at the OTA pins, so the ratio of the two outputs is the
    feedback admittance over the asymmetry's: omega Ci R at 100 kHz."""
    omega = 2 * math.pi * psrr_post.FREQUENCY_HZ
    feedback = complex(1 / 1e9, omega * INPUTS.ci1_pf * 1e-12)
    asymmetry = 1 / complex(ASYMMETRY_OHM, -1 / (omega * ASYMMETRY_F))
    hand_db = 20 * math.log10(abs(feedback / asymmetry))
    figures = printed(post(runs["inside"]))
    assert figures["psrr_db"] == pytest.approx(hand_db, abs=2.0)
    assert 50 < hand_db < 65


# ---- Failed-run rules on the deck ------------------------------------------


def test_output_and_common_mode_just_past(runs):
    figures = psrr_post.measure(runs["past"])
    assert psrr_post.BALANCE_MV < figures.vout_dc_mv < psrr_post.BALANCE_MV + 0.25
    past_v = figures.vicm_v - INPUTS.vcmi_v - psrr_post.VICM_TOLERANCE_V
    assert 0 < past_v < 2e-3
    result = post(runs["past"])
    assert result.returncode == 1 and result.stdout == ""
    assert "from balance" in result.stderr and "from VCMI" in result.stderr
    assert "tail current" not in result.stderr


def test_output_and_common_mode_just_inside(runs):
    figures = psrr_post.measure(runs["inside"])
    assert -psrr_post.BALANCE_MV < figures.vout_dc_mv < -psrr_post.BALANCE_MV + 0.25
    inside_v = figures.vicm_v - (INPUTS.vcmi_v - psrr_post.VICM_TOLERANCE_V)
    assert 0 < inside_v < 2e-3
    result = post(runs["inside"])
    assert result.returncode == 0, result.stderr
    assert printed(result)["vout_dc_mv"] == pytest.approx(figures.vout_dc_mv)


def test_tail_current_just_past(runs):
    figures = psrr_post.measure(runs["tail_past"])
    low = DESIGN_TAIL_UA * (1 - psrr_post.TAIL_TOLERANCE)
    assert low - 1.5 < figures.tail_ua < low
    result = post(runs["tail_past"])
    assert result.returncode == 1 and "tail current" in result.stderr


def test_tail_current_just_inside_with_drain_and_source_exchanged(runs):
    """The pull on TAIL also moves the output common mode, through the DC paths
    and a CMFB of low gain, so only the tail rule is judged here."""
    figures = psrr_post.measure(runs["tail_inside"])
    low = DESIGN_TAIL_UA * (1 - psrr_post.TAIL_TOLERANCE)
    assert low < figures.tail_ua < low + 1.5
    reasons = psrr_post.failures(figures, INPUTS.vcmi_v, DESIGN_TAIL_UA)
    assert not [reason for reason in reasons if "tail current" in reason]


# ---- Failed-run rules on figures -------------------------------------------


def figures_with(**changes) -> psrr_post.Figures:
    values = {"psrr_db": 80.0, "vout_dc_mv": 0.0, "vicm_v": INPUTS.vcmi_v,
              "tail_ua": DESIGN_TAIL_UA}
    values.update(changes)
    return psrr_post.Figures(**values)


@pytest.mark.parametrize("changes, reason", [
    ({"vout_dc_mv": 10.01}, "from balance"),
    ({"vout_dc_mv": -10.01}, "from balance"),
    ({"vicm_v": INPUTS.vcmi_v + 0.02501}, "from VCMI"),
    ({"vicm_v": INPUTS.vcmi_v - 0.02501}, "from VCMI"),
    ({"tail_ua": DESIGN_TAIL_UA * 1.2001}, "tail current"),
    ({"tail_ua": DESIGN_TAIL_UA * 0.7999}, "tail current"),
], ids=["output high", "output low", "common mode high", "common mode low", "tail high",
        "tail low"])
def test_rule_just_past_fails(changes, reason):
    reasons = psrr_post.failures(figures_with(**changes), INPUTS.vcmi_v, DESIGN_TAIL_UA)
    assert len(reasons) == 1 and reason in reasons[0]


@pytest.mark.parametrize("changes", [
    {"vout_dc_mv": 9.99}, {"vout_dc_mv": -9.99},
    {"vicm_v": INPUTS.vcmi_v + 0.02499}, {"vicm_v": INPUTS.vcmi_v - 0.02499},
    {"tail_ua": DESIGN_TAIL_UA * 1.1999}, {"tail_ua": DESIGN_TAIL_UA * 0.8001},
], ids=["output high", "output low", "common mode high", "common mode low", "tail high",
        "tail low"])
def test_rule_just_inside_holds(changes):
    assert psrr_post.failures(figures_with(**changes), INPUTS.vcmi_v, DESIGN_TAIL_UA) == []


def test_psrr_against_a_hand_value():
    assert psrr_post.psrr_db(1.0, 1e-3) == pytest.approx(60.0)
    assert psrr_post.psrr_db(0.5, 1e-3) == pytest.approx(60.0 - 20 * math.log10(2))


@pytest.mark.parametrize("supply_gain", [0.0, -1e-3])
def test_psrr_without_a_supply_gain_fails(supply_gain):
    with pytest.raises(psrr_post.BenchError):
        psrr_post.psrr_db(1.0, supply_gain)


# ---- Tail current from the device listing ----------------------------------

LISTING = """\
  10 : m.xdut.xt.msky130_fd_pr__pfet_01v8 xdut.tail xdut.vbp avdd avdd xdut.xt:pshort_model l= 1
  11 : m.xdut.xa.msky130_fd_pr__pfet_01v8 xdut.xa inp xdut.tail xdut.tail xdut.xa:pshort_model
  12 : m.xdut.xb.msky130_fd_pr__pfet_01v8 xdut.tail inn xdut.xb xdut.tail xdut.xb:pshort_model
  13 : m.xdut.xd.msky130_fd_pr__pfet_01v8 xdut.tail xdut.tail xdut.tail avdd xdut.xd:pshort_model
  14 : m.xdut.xs.msky130_fd_pr__nfet_01v8 xdut.xa ibias 0 0 xdut.xs:nshort_model l= 1
  20 : .model xdut.xt:pshort_model.1 pmos level=54 lmin=8e-6
  21 : .model xdut.xt:pshort_model.2 pmos level=54 lmin=4e-6
  22 : .model xdut.xa:pshort_model.1 pmos level=54
  23 : .model xdut.xb:pshort_model.1 pmos level=54
  24 : .model xdut.xd:pshort_model.1 pmos level=54
  25 : .model xdut.xs:nshort_model.1 nmos level=54
  26 : .model xdut.xr:resbody r tc1=-1e-3
  30 : vdd avdd 0 1.8
"""


def op_values(tail_a=30e-6, pair=(12e-6, 18e-6), dummy=0.0, sink=50e-6) -> dict:
    """ngspice keeps id positive whichever way round drain and source are listed."""
    return {"avdd": "1.8", "xdut.tail": "1.3", "xdut.xa": "0.35", "xdut.xb": "0.36",
            "@m.xdut.xt.msky130_fd_pr__pfet_01v8[id]": str(tail_a),
            "@m.xdut.xa.msky130_fd_pr__pfet_01v8[id]": str(pair[0]),
            "@m.xdut.xb.msky130_fd_pr__pfet_01v8[id]": str(pair[1]),
            "@m.xdut.xd.msky130_fd_pr__pfet_01v8[id]": str(dummy),
            "@m.xdut.xs.msky130_fd_pr__nfet_01v8[id]": str(sink)}


def mosfets(text: str = LISTING) -> list:
    return psrr_post.parse_mosfets(psrr_post.compact_listing(text), "listing")


@pytest.mark.parametrize("pair", [(12e-6, 18e-6), (18e-6, 12e-6)], ids=["a less", "b less"])
def test_tail_current_sums_the_pair_in_either_listing_order(pair):
    assert psrr_post.tail_current_ua(mosfets(), op_values(pair=pair)) == pytest.approx(30.0)


def test_tail_source_and_shorted_dummy_are_left_out():
    values = op_values(tail_a=99e-6, dummy=5e-6)
    assert psrr_post.tail_current_ua(mosfets(), values) == pytest.approx(30.0)


def test_compacted_listing_keeps_devices_and_mos_models_only():
    compact = psrr_post.compact_listing(LISTING).splitlines()
    assert len(compact) == 5 + 5
    assert ".model xdut.xt:pshort_model pmos" in compact
    kinds = {device.name.split(".")[2]: device.polarity for device in mosfets()}
    assert kinds == {"xt": "pmos", "xa": "pmos", "xb": "pmos", "xd": "pmos", "xs": "nmos"}


def test_nmos_pair_on_a_low_tail_counts():
    """An nMOS pair's source is its lower terminal; the sink below has its drain on TAIL."""
    text = LISTING.replace("pshort_model", "nshort_model").replace(" pmos ", " nmos ").replace(
        "avdd avdd", "0 0")
    values = dict(op_values(), **{"xdut.tail": "0.2", "xdut.xa": "0.8", "xdut.xb": "0.9"})
    assert psrr_post.tail_current_ua(mosfets(text), values) == pytest.approx(30.0)


def test_tail_on_the_wrong_side_of_the_pair_fails():
    """With TAIL under the pair's other terminals a pMOS pair has its drains there."""
    values = dict(op_values(), **{"xdut.tail": "0.3"})
    with pytest.raises(psrr_post.BenchError, match="source of 0 device"):
        psrr_post.tail_current_ua(mosfets(), values)


def test_tail_pieces_of_a_resistive_extraction_count():
    text = LISTING.replace("xdut.xa inp xdut.tail ", "xdut.xa inp xdut.tail__2 ")
    values = dict(op_values(), **{"xdut.tail__2": "1.29"})
    assert psrr_post.tail_current_ua(mosfets(text), values) == pytest.approx(30.0)


@pytest.mark.parametrize("edit", [
    lambda text: text.replace(".model xdut.xa:pshort_model.1 pmos", ".model other pmos"),
    lambda text: text + "  27 : .model xdut.xa:pshort_model.2 nmos\n",
    lambda text: text.replace("xdut.tail", "xdut.other"),
    lambda text: text.replace("xdut.xa inp xdut.tail", "xdut.xa inp xdut.x9").replace(
        "xdut.tail inn xdut.xb", "xdut.x8 inn xdut.xb"),
], ids=["model missing", "model of both types", "no TAIL", "nothing draws from TAIL"])
def test_broken_listing_fails(edit):
    with pytest.raises(psrr_post.BenchError):
        psrr_post.tail_current_ua(mosfets(edit(LISTING)), op_values())


def test_missing_device_current_fails():
    values = op_values()
    del values["@m.xdut.xa.msky130_fd_pr__pfet_01v8[id]"]
    with pytest.raises(psrr_post.BenchError, match="holds no @m.xdut.xa"):
        psrr_post.tail_current_ua(mosfets(), values)


@pytest.mark.parametrize("value", ["(  )", "nan", "1.2.3"])
def test_garbled_device_current_fails(value):
    values = op_values()
    values["@m.xdut.xa.msky130_fd_pr__pfet_01v8[id]"] = value
    with pytest.raises(psrr_post.BenchError):
        psrr_post.tail_current_ua(mosfets(), values)


# ---- Missing and garbled files of a sample ---------------------------------


@pytest.fixture
def sample(runs, tmp_path):
    folder = tmp_path / "sample"
    shutil.copytree(runs["clean"], folder)
    return folder


@pytest.mark.parametrize("name", [psrr_post.OP_FILE, psrr_post.AC_FILE,
                                  psrr_post.DEVICES_FILE])
def test_missing_file_fails(sample, name):
    (sample / name).unlink()
    result = post(sample)
    assert result.returncode == 1 and result.stdout == ""
    assert f"no {name}" in result.stderr


@pytest.mark.parametrize("name, line, replacement", [
    (psrr_post.AC_FILE, r"^supply_gain = .*$", "supply_gain = x"),
    (psrr_post.AC_FILE, r"^input_hz = .*$", "input_hz = 200000"),
    (psrr_post.AC_FILE, r"^input_gain = .*$", ""),
    (psrr_post.AC_FILE, r"^input_gain = .*$", "input_gain = 2e-05"),
    (psrr_post.OP_FILE, r"^outp = .*$", "outp"),
    (psrr_post.OP_FILE, r"^inn = .*$", ""),
    (psrr_post.OP_FILE, r"^vcmi = .*$", ""),
    (psrr_post.OP_FILE, r"^outp = .*$", "\\g<0>\\n\\g<0>"),
    (psrr_post.DEVICES_FILE, r"^\.model .*$", "\\g<0> extra"),
    (psrr_post.DEVICES_FILE, r"^(m\S* \S+) \S+ ", r"\1 "),
], ids=["gain not a number", "wrong frequency", "gain missing", "loop open",
        "line without value", "node missing", "VCMI missing", "node twice", "model line",
        "device short of a node"])
def test_garbled_file_fails(sample, name, line, replacement):
    path = sample / name
    text, count = re.subn(line, replacement, path.read_text(), count=1, flags=re.M)
    assert count == 1
    path.write_text(text)
    result = post(sample)
    assert result.returncode == 1 and result.stdout == ""
    assert result.stderr.startswith("psrr_post: ")


def test_empty_file_fails(sample):
    (sample / psrr_post.AC_FILE).write_text("")
    result = post(sample)
    assert result.returncode == 1 and "holds no value" in result.stderr


def test_post_without_its_folder_fails(tmp_path):
    env = {key: value for key, value in os.environ.items() if key != "SIGNOFF_DIR"}
    result = subprocess.run([sys.executable, str(POST)], env=env, capture_output=True,
                            text=True, timeout=60)
    assert result.returncode == 1 and "SIGNOFF_DIR" in result.stderr
