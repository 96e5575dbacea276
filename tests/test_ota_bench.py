# ----------------------------------------------------------------------------
# test_ota_bench.py       OTA bench and its post against the sizing
# ----------------------------------------------------------------------------

import math
import os
import re
import shutil
import subprocess
import sys

import numpy as np
import pytest

from bench_runner import ROOT
from modulator import sizing, spice
from modulator.ota import Ota

sys.path.insert(0, str(ROOT / "benches"))
import ota_post  # noqa: E402

DECK = ROOT / "benches" / "ota.sp"
POST = ROOT / "benches" / "ota_post.py"
CASES = ROOT / "tests" / "cases"
OTAS = [Ota("ota1"), Ota("ota2")]
KINDS = ("ugf_mhz", "pm_deg", "sat_margin_mv", "linear_range_v")
FACTOR_2_DB = 20 * math.log10(2)


def run_post(folder):
    """The post as sign-off starts it; (exit status, stderr, figures by name in order)."""
    env = dict(os.environ, SIGNOFF_DIR=str(folder))
    result = subprocess.run([sys.executable, str(POST)], cwd=ROOT, env=env, capture_output=True,
                            text=True, timeout=60)
    figures = {}
    for name, value in re.findall(r"^(\w+) = (\S+)$", result.stdout, re.M):
        figures.setdefault(name, []).append(float(value))
    return result.returncode, result.stderr, figures


# ---- One run of the bench at tt, and the sizing's runs ---------------------


@pytest.fixture(scope="module")
def bench(tmp_path_factory):
    """The deck on both schematics at tt, with the model set that sign-off includes."""
    folder = tmp_path_factory.mktemp("ota_bench")
    body = DECK.read_text().split("\n", 1)[1]
    cells = "\n".join(ota.spice() for ota in OTAS)
    spice.run(f"* ota bench on the schematics\n{cells}\n{body}", spice.corner("tt"), folder=folder)
    status, errors, figures = run_post(folder)
    return {"folder": folder, "status": status, "errors": errors, "figures": figures}


@pytest.fixture(scope="module")
def sized():
    """sizing.run_ota of each OTA at tt: its own deck, inputs driven directly."""
    inputs, corner = sizing.Inputs(), spice.corner("tt")
    return [sizing.run_ota(ota, inputs, corner, sizing.input_capacitance_pf(ota)) for ota in OTAS]


@pytest.fixture
def run_copy(bench, tmp_path):
    folder = tmp_path / "run"
    shutil.copytree(bench["folder"], folder)
    return folder


# ---- The deck on the schematics --------------------------------------------


def test_deck_prints_every_figure_of_both_otas(bench):
    assert bench["status"] == 0, bench["errors"]
    figures = bench["figures"]
    assert len(figures["gain_db"]) == 2
    for ota in OTAS:
        for kind in KINDS:
            assert len(figures[f"{ota.label}_{kind}"]) == 1
    assert all(math.isfinite(value) for values in figures.values() for value in values)
    log = (bench["folder"] / "run.log").read_text()
    assert re.search(r"^ota1_offset_uv = \S+$", log, re.M)
    assert re.search(r"^ota2_offset_uv = \S+$", log, re.M)


def leaf_mosfets(ota) -> int:
    """MOSFET instances of the OTA's schematic, dummies included, one per line."""
    return sum(1 for part in ota.parts().values() for line in part.devices() if "fet_01v8" in line)


def test_listing_holds_every_device_of_each_ota(bench):
    devices = ota_post.parse_devices((bench["folder"] / ota_post.DEVICES).read_text())
    for ota in OTAS:
        assert len(ota_post.cell_devices(devices, f"x{ota.label}")) == leaf_mosfets(ota)


@pytest.mark.parametrize("index", [0, 1], ids=["ota1", "ota2"])
def test_gain_agrees_with_the_stage_gains(bench, sized, index):
    """DR3: the product of the two stages' gm/gds from the .op, within a factor of 2."""
    gain = bench["figures"]["gain_db"][index]
    assert abs(gain - sizing.hand_gain_db(sized[index])) < FACTOR_2_DB


@pytest.mark.parametrize("index", [0, 1], ids=["ota1", "ota2"])
def test_figures_agree_with_the_sizing_run(bench, sized, index):
    """A second simulation: the sizing drives the inputs from ideal sources.

    Its load is 0.419 pF (0.213 pF) against the bench's rounded 0.42 (0.21). The
    two gains differ by 0.65 dB, so the first gain_db printed must be ota1's.
    """
    figures, run, label = bench["figures"], sized[index], OTAS[index].label
    assert figures["gain_db"][index] == pytest.approx(run.gain_db, abs=0.1)
    assert figures[f"{label}_ugf_mhz"][0] == pytest.approx(run.ugf_mhz, rel=0.02)
    assert figures[f"{label}_pm_deg"][0] == pytest.approx(run.pm_deg, abs=1.0)
    assert figures[f"{label}_sat_margin_mv"][0] == pytest.approx(run.smallest_margin()[1] * 1e3,
                                                                 abs=1.0)


@pytest.mark.parametrize("index", [0, 1], ids=["ota1", "ota2"])
def test_linear_range_against_the_sizing_sweep(bench, sized, index):
    """The sizing's .dc steps 1 uV, about 0.2 V of output at this gain, so its range
    is coarse; 0.25 V still tells a factor of 2 apart."""
    label = OTAS[index].label
    assert bench["figures"][f"{label}_linear_range_v"][0] == pytest.approx(
        sized[index].linear_range_v, abs=0.25)


def test_ugf_against_its_hand_value(bench, sized):
    """gm1 / (2 pi Cc) with Cc from its MiM units; with Cc returned to the folding
    node the first crossing lies within a tenth of it (doc/sizing.rst, section 5)."""
    hand = sizing.hand_ugf_mhz(sized[0], sizing.cc_pf(OTAS[0], spice.corner("tt")))
    assert 0.9 * hand < bench["figures"]["ota1_ugf_mhz"][0] < 1.1 * hand


# ---- Phase margin ----------------------------------------------------------


def response(first_deg, last_deg):
    """Gain down through 0 dB at 10 kHz, back up at 10 MHz, down again near
    75 MHz; the phase is flat about each crossing."""
    frequency = np.logspace(0, 10, 401)
    exponent = np.log10(frequency)
    gain = np.interp(exponent, [0, 6, 7.5, 9, 10], [40, -20, 10, -30, -40])
    phase = np.interp(exponent, [0, 3.5, 4.5, 6.2, 7.2, 7.6, 8.2, 10],
                      [-90, first_deg, first_deg, -100, -100, last_deg, last_deg, -270])
    return [[f, g, f, p] for f, g, p in zip(frequency, gain, phase)]


@pytest.mark.parametrize("first, last", [(-120, -165), (-165, -120)],
                         ids=["worse last", "worse first"])
def test_phase_margin_is_the_least_over_every_crossing(first, last):
    ugf_mhz, pm_deg = ota_post.loop_figures(response(first, last))
    assert ugf_mhz == pytest.approx(1e-2, rel=0.01)
    assert pm_deg == pytest.approx(15.0, abs=0.1)


def test_phase_margin_of_one_crossing():
    rows = [row for row in response(-120, -165) if row[0] < 1e6]
    assert ota_post.loop_figures(rows)[1] == pytest.approx(60.0, abs=0.1)


# ---- Saturation margin -----------------------------------------------------


def device(vds, vdsat, vgs=0.7, current=1e-5):
    return {"id": current, "vds": vds, "vgs": vgs, "vdsat": vdsat}


@pytest.mark.parametrize("order", [("a", "b"), ("b", "a")])
def test_saturation_margin_is_the_least(order):
    values = {"a": device(0.5, 0.2), "b": device(0.25, 0.2)}
    name, margin = ota_post.saturation_margin({key: values[key] for key in order})
    assert (name, margin) == ("b", pytest.approx(0.05))


def test_device_just_into_triode_reads_negative():
    name, margin = ota_post.saturation_margin({"a": device(0.5, 0.2), "b": device(0.199, 0.2)})
    assert name == "b" and margin == pytest.approx(-0.001)


def test_pmos_signs_are_taken_as_magnitudes():
    assert ota_post.saturation_margin({"p": device(-0.3, -0.2, vgs=-0.8)})[1] == pytest.approx(0.1)


@pytest.mark.parametrize("volts, counted", [(0.9e-6, False), (1.1e-6, True)],
                         ids=["shorted", "just past"])
def test_shorted_dummy_is_left_out(volts, counted):
    devices = {"active": device(0.5, 0.2), "dummy": device(volts, 0.13, vgs=volts, current=0.0)}
    name, margin = ota_post.saturation_margin(devices)
    assert name == ("dummy" if counted else "active")
    assert margin == pytest.approx(volts - 0.13 if counted else 0.3)


def test_only_dummies_fail():
    with pytest.raises(ota_post.BenchError):
        ota_post.saturation_margin({"dummy": device(0.0, 0.13, vgs=0.0, current=0.0)})


def test_extracted_style_listing():
    """Renumbered devices and shorted dummies, as an extracted netlist lists them."""
    devices = ota_post.parse_devices((CASES / "ota_bench_devices.txt").read_text())
    first = ota_post.cell_devices(devices, "xota1")
    second = ota_post.cell_devices(devices, "xota2")
    assert len(first) == 4 and len(second) == 2
    assert ota_post.saturation_margin(first) == ("m.xota1.x0.msky130_fd_pr__nfet_01v8",
                                                 pytest.approx(0.716696 - 0.0660786))
    assert ota_post.saturation_margin(second) == ("m.xota2.x0.msky130_fd_pr__nfet_01v8",
                                                  pytest.approx(-0.010))


@pytest.mark.parametrize("change", [
    ("      vdsat             0.0660786", "      vdsat             ?????????"),
    ("      vdsat             0.0660786\n", ""),
    ("         id           2.83109e-06\n", "ngspice stopped\n"),
], ids=["unreadable value", "missing field", "stray line"])
def test_garbled_listing_fails(change):
    text = (CASES / "ota_bench_devices.txt").read_text()
    assert change[0] in text
    with pytest.raises(ota_post.BenchError):
        ota_post.parse_devices(text.replace(change[0], change[1], 1))


# ---- Linear range of the ramp ----------------------------------------------


def ramp(gain=2e5, swing=1.6, span=4.0, duration=1.0, points=2001):
    """Rows (time, vin, time, vout) of swing * tanh(gain vin / swing)."""
    time = np.linspace(0, duration, points)
    vin = (time / duration * 2 - 1) * span / gain
    vout = swing * np.tanh(gain * vin / swing)
    return [[t, x, t, y] for t, x, y in zip(time, vin, vout)]


def test_linear_range_against_its_hand_value():
    """The slope of tanh falls to half where tanh = 1 / sqrt(2)."""
    value = ota_post.transfer_range(ramp(), 106.0, 128.0)
    assert value == pytest.approx(1.6 / math.sqrt(2), rel=0.01)


def test_ramp_that_ends_inside_the_linear_range_fails():
    with pytest.raises(ota_post.BenchError, match="inside the linear range"):
        ota_post.transfer_range(ramp(span=1.0), 106.0, 128.0)


@pytest.mark.parametrize("taus, fails", [(99.0, True), (101.0, False)])
def test_ramp_just_faster_than_the_pole_fails(taus, fails):
    """The dominant pole's time constant is the gain over 2 pi UGF."""
    tau = 10 ** (106.0 / 20) / (2 * math.pi * 128e6)
    rows = ramp(duration=taus * tau)
    if fails:
        with pytest.raises(ota_post.BenchError, match="ramp lasts"):
            ota_post.transfer_range(rows, 106.0, 128.0)
    else:
        assert ota_post.transfer_range(rows, 106.0, 128.0) > 1.0


def falling_then_rising(duration=1.0, fall=0.05, gain=2e5, swing=1.6, span=4.0):
    """The deck's ramp: from balance down to its low end in fall, then up to its high end."""
    rising = ramp(gain, swing, span, duration - fall)
    start = [[fall * step / 50, -span / gain * step / 50, fall * step / 50,
              swing * np.tanh(-span / swing * step / 50)] for step in range(50)]
    return start + [[fall + row[0], row[1], fall + row[2], row[3]] for row in rising]


def test_ramp_that_falls_first_keeps_its_rising_part():
    """The fall from balance would break the rising check; only the rise is read."""
    value = ota_post.transfer_range(falling_then_rising(), 106.0, 128.0)
    assert value == pytest.approx(1.6 / math.sqrt(2), rel=0.01)


@pytest.mark.parametrize("taus, fails", [(99.0, True), (101.0, False)])
def test_the_rising_part_alone_must_outlast_the_pole(taus, fails):
    """With a fall of 20 time constants first, only the rise counts towards the 100."""
    tau = 10 ** (106.0 / 20) / (2 * math.pi * 128e6)
    rows = falling_then_rising(duration=(taus + 20) * tau, fall=20 * tau)
    if fails:
        with pytest.raises(ota_post.BenchError, match="ramp lasts"):
            ota_post.transfer_range(rows, 106.0, 128.0)
    else:
        assert ota_post.transfer_range(rows, 106.0, 128.0) > 1.0


def test_empty_ramp_fails():
    with pytest.raises(ota_post.BenchError, match="no rows"):
        ota_post.transfer_range([], 106.0, 128.0)


def test_ramp_whose_input_stalls_fails():
    rows = ramp()
    rows[10][1] = rows[9][1]
    with pytest.raises(ota_post.BenchError, match="does not rise"):
        ota_post.transfer_range(rows, 106.0, 128.0)


def test_open_loop_sweep_must_start_at_1_hz():
    rows = response(-120, -165)
    assert ota_post.dc_gain_db(rows) == pytest.approx(40.0)
    with pytest.raises(ota_post.BenchError, match="not 1 Hz"):
        ota_post.dc_gain_db(rows[1:])


# ---- The post on damaged runs ----------------------------------------------


def assert_fails(folder, says):
    status, errors, figures = run_post(folder)
    assert status == 1 and not figures
    assert errors.startswith("ota_post:") and says in errors


@pytest.mark.parametrize("name", ["run.log", ota_post.DEVICES, "ota1_ac.txt",
                                  "ota2_transfer.txt"])
def test_missing_file_fails(run_copy, name):
    (run_copy / name).unlink()
    assert_fails(run_copy, f"no {name}")


def test_empty_log_fails(run_copy):
    (run_copy / "run.log").write_text("")
    assert_fails(run_copy, "no offset of ota1, ota2")


@pytest.mark.parametrize("log, says", [
    ("ota1_offset_uv = 1.2\nota2_offset_uv = nan\n", "ota2_offset_uv is nan"),
    ("ota1_offset_uv = 1.2\nota2_offset_uv = 3,4\n", "not a number"),
    ("ota1_offset_uv = 1.2\nota1_offset_uv = 1.2\nota2_offset_uv = 0\n", "twice"),
    ("Error: unknown subckt: xota2 inp2 inn2 ota2\nota1_offset_uv = 1.2\n", "ngspice failed"),
], ids=["nan", "unreadable", "twice", "ngspice error"])
def test_garbled_log_fails(run_copy, log, says):
    (run_copy / "run.log").write_text(log)
    assert_fails(run_copy, says)


def test_garbled_table_fails(run_copy):
    path = run_copy / "ota2_ac.txt"
    lines = path.read_text().splitlines()
    lines[7] = lines[7].rsplit(maxsplit=1)[0]
    path.write_text("\n".join(lines) + "\n")
    assert_fails(run_copy, "ota2_ac.txt, line 8: 3 columns")


def test_missing_ota_fails(run_copy):
    """ota2 left out of the listing and the log, its files still in place."""
    log = run_copy / "run.log"
    log.write_text(re.sub(r"^ota2_offset_uv = .*$", "", log.read_text(), flags=re.M))
    assert_fails(run_copy, "no offset of ota2")
    listing = run_copy / ota_post.DEVICES
    blocks = re.split(r"(?m)^(?=m\.)", listing.read_text())
    listing.write_text("".join(block for block in blocks if not block.startswith("m.xota2.")))
    log.write_text(log.read_text() + "ota2_offset_uv = 0\n")
    assert_fails(run_copy, "lists no device of ota2")


# ---- Starting values -------------------------------------------------------


@pytest.mark.parametrize("deck, instances", [("ota.sp", ("xota1", "xota2")), ("psrr.sp", ("xdut",))])
def test_decks_start_from_the_otas_start_values(deck, instances):
    """Each deck's nodesets are modulator.ota.START_V, for every OTA it holds."""
    from modulator.ota import START_V
    text = (ROOT / "benches" / deck).read_text().replace("\n+", " ")
    found = dict(re.findall(r"v\((\w+\.\w+)\)=([-\d.e]+)", text))
    for instance in instances:
        for node, value in START_V.items():
            assert float(found[f"{instance}.{node.lower()}"]) == pytest.approx(value)
