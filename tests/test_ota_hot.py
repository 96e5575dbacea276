# ----------------------------------------------------------------------------
# test_ota_hot.py         Hot-corner OTA gain with the xhigh_po correction
# ----------------------------------------------------------------------------

import re
import sys
from concurrent.futures import ThreadPoolExecutor

import pytest

from bench_runner import ROOT
from modulator import spice
from modulator.ota import Ota

sys.path.insert(0, str(ROOT / "benches"))
import ota_hot  # noqa: E402
import res_post  # noqa: E402

GENERIC = re.compile(r"sky130_fd_pr__res_xhigh_po W=(\d+)\.(\d+)", re.I)
FIXED = re.compile(r"sky130_fd_pr__res_xhigh_po_(\d+)p(\d+)", re.I)


def other_naming() -> str:
    """The schematics with each xhigh_po named the other way: the generic cell
    with w, or the kit's fixed-width cell, as Magic extracts it."""
    text = ota_hot.schematic()
    other, count = FIXED.subn(r"sky130_fd_pr__res_xhigh_po W=\1.\2", text)
    if not count:
        other, count = GENERIC.subn(r"sky130_fd_pr__res_xhigh_po_\1p\2", text)
    assert count >= 2
    return other


@pytest.fixture(scope="module")
def runs(tmp_path_factory):
    """Both hot corners on the schematics, and ff_hot on the other naming."""
    netlist = tmp_path_factory.mktemp("netlist") / "ota12.spice"
    netlist.write_text(other_naming())
    jobs = {name: (ota_hot.schematic(), spice.corner(name)) for name in ota_hot.CORNERS}
    jobs["other"] = (ota_hot.read_netlists([netlist]), spice.corner("ff_hot"))
    with ThreadPoolExecutor(max_workers=len(jobs)) as pool:
        futures = {name: pool.submit(ota_hot.run_corner, *job) for name, job in jobs.items()}
        return {name: future.result() for name, future in futures.items()}


# ---- Runs ------------------------------------------------------------------


@pytest.mark.parametrize("name", ota_hot.CORNERS)
def test_corrected_half_equals_the_hand_correction(runs, name):
    corner = spice.corner(name)
    hand = runs[name].uncorrected_half_mohm * res_post.body_factor(
        corner.temp, res_post.corner_sheet(name))
    assert runs[name].half_mohm == pytest.approx(hand, rel=0.01)


def test_uncorrected_half_is_the_known_error_at_ff_hot(runs):
    """ngspice reads the CMFB half near 1.3 MOhm at ff_hot; about 1.05 MOhm is due."""
    assert runs["ff_hot"].uncorrected_half_mohm == pytest.approx(1.316, abs=0.01)
    assert runs["ff_hot"].half_mohm == pytest.approx(1.046, abs=0.01)


@pytest.mark.parametrize("name", ota_hot.CORNERS)
@pytest.mark.parametrize("label", ota_hot.LABELS)
def test_corrected_gain_is_lower(runs, name, label):
    run = runs[name]
    assert run.gain_db[label] < run.uncorrected_gain_db[label]
    assert run.uncorrected_gain_db[label] - run.gain_db[label] < 3.0


@pytest.mark.parametrize("label", ota_hot.LABELS)
def test_other_naming_gives_the_same_gain(runs, label):
    assert runs["other"].gain_db[label] == pytest.approx(runs["ff_hot"].gain_db[label], abs=0.01)
    assert runs["other"].half_mohm == pytest.approx(runs["ff_hot"].half_mohm, rel=1e-6)


# ---- Corrected copy of the kit's subcircuit --------------------------------


def test_copy_scales_the_body_once():
    kit = ota_hot.kit_subcircuit()
    copy = ota_hot.corrected_subcircuit(kit, 0.795)
    assert copy.count("{0.795*rbody0*") == 1
    assert copy.startswith(f".subckt  {ota_hot.CORRECTED} ")
    assert copy.rstrip().endswith(f".ends {ota_hot.CORRECTED}")
    assert "sw_sky130_fd_pr__res_xhigh_po_rs*" in copy
    assert copy.replace("0.795*", "").replace(ota_hot.CORRECTED, ota_hot.KIT_RESISTOR) == kit


@pytest.mark.parametrize("edit", [
    lambda text: text.replace("rbody = {rbody0*", "rbody = {rbody1*"),
    lambda text: text + "\n" + text[text.index("+ rbody = "):].split("\n")[0],
], ids=["no body line", "two body lines"])
def test_copy_without_a_single_body_line_fails(edit):
    with pytest.raises(ota_hot.HotError, match="body lines"):
        ota_hot.corrected_subcircuit(edit(ota_hot.kit_subcircuit()), 0.8)


def test_kit_models_missing_fail(tmp_path):
    with pytest.raises(ota_hot.HotError, match="no kit resistor models"):
        ota_hot.kit_subcircuit(tmp_path / "models_resistors.spice")


def test_kit_file_without_the_subcircuit_fails(tmp_path):
    path = tmp_path / "models_resistors.spice"
    path.write_text(".subckt other a b\n.ends other\n")
    with pytest.raises(ota_hot.HotError, match="holds 0"):
        ota_hot.kit_subcircuit(path)


# ---- Netlists --------------------------------------------------------------


NETLIST = """\
* two levels, as the schematics are drawn
.subckt half A B SUB
XR1 A B SUB sky130_fd_pr__res_xhigh_po W=0.35 L=210
.ends half
.subckt ota1 INP INN OUTP OUTN VCM IBIAS AVDD AVSS
Xsense OUTP CMS AVSS half
XRS SR AVSS sky130_fd_pr__res_generic_po W=1 L=4
.ends ota1
"""


def test_retarget_renames_every_subcircuit_and_keeps_the_width():
    text = ota_hot.retarget(NETLIST, "_hot")
    assert f"XR1 A B SUB {ota_hot.CORRECTED} W=0.35 L=210" in text
    assert ".subckt half_hot A B SUB" in text and ".ends half_hot" in text
    assert "Xsense OUTP CMS AVSS half_hot" in text and ".subckt ota1_hot " in text
    assert "sky130_fd_pr__res_generic_po W=1 L=4" in text


@pytest.mark.parametrize("width", ["0p35", "0p69", "1p41", "2p85", "5p73"])
def test_retarget_moves_a_fixed_width_into_w(width):
    line = f"X0 a b B sky130_fd_pr__res_xhigh_po_{width} l=21"
    assert ota_hot.retarget(line, "_hot") == (f"X0 a b B {ota_hot.CORRECTED} "
                                              f"w={width.replace('p', '.')} l=21")


def test_netlist_files_are_merged(tmp_path):
    """ota1 and ota2 share children, which the merge keeps once."""
    paths = []
    for label in ota_hot.LABELS:
        paths.append(tmp_path / f"{label}.spice")
        paths[-1].write_text(Ota(label).spice())
    text = ota_hot.read_netlists(paths)
    names = re.findall(r"^\.subckt\s+(\S+)", text, re.M)
    assert len(names) == len(set(names)) and {"ota1", "ota2"} <= set(names)


@pytest.mark.parametrize("text, message", [
    (lambda: Ota("ota1").spice(), "do not define ota2"),
    (lambda: ota_hot.schematic() + NETLIST, "define ota1 twice, differently"),
    (lambda: ota_hot.schematic() + "Xstray a b half\n", "outside its subcircuits"),
    (lambda: ota_hot.schematic().replace("xhigh_po", "high_po"), "hold no"),
], ids=["ota2 missing", "ota1 twice", "stray line", "no xhigh_po"])
def test_unfit_netlist_fails(tmp_path, text, message):
    path = tmp_path / "cells.spice"
    path.write_text(text())
    with pytest.raises(ota_hot.HotError, match=message):
        ota_hot.read_netlists([path])


def test_missing_netlist_fails_the_command(tmp_path, capsys):
    assert ota_hot.main(["--netlist", str(tmp_path / "ota1.spice")]) == 1
    assert "ota_hot: no netlist at" in capsys.readouterr().err


# ---- Limit and verdict -----------------------------------------------------


def test_limit_is_the_locked_gain_row():
    assert ota_hot.gain_limit_db() == 70.0


def test_limits_without_the_row_fail(tmp_path):
    path = tmp_path / "limits.toml"
    path.write_text('[[spec]]\nname = "gain"\nfigure = "ota.gain_db"\nmin = 80\nstretch = true\n')
    with pytest.raises(ota_hot.HotError, match="0 binding"):
        ota_hot.gain_limit_db(path)


def hot_run(corner: str, ota1_db: float, ota2_db: float) -> ota_hot.CornerRun:
    return ota_hot.CornerRun(corner, 0.8, {"ota1": ota1_db, "ota2": ota2_db},
                             {"ota1": ota1_db + 0.1, "ota2": ota2_db + 0.1}, 1.05, 1.31)


@pytest.mark.parametrize("gains, failing", [
    ((69.99, 70.01), ["ota1"]), ((70.01, 69.99), ["ota2"]),
    ((70.0, 70.0), []), ((69.0, 68.0), ["ota1", "ota2"]),
], ids=["ota1 under", "ota2 under", "at the limit", "both under"])
def test_shortfalls_name_each_gain_under_the_limit(gains, failing):
    found = ota_hot.shortfalls([hot_run("ss_hot", 75.0, 75.0), hot_run("ff_hot", *gains)], 70.0)
    assert [line.split()[0] for line in found] == failing
    assert all(" at ff_hot: " in line for line in found)


@pytest.mark.parametrize("gain_db, status", [(69.99, 1), (70.01, 0)])
def test_command_exit_follows_the_limit(monkeypatch, capsys, gain_db, status):
    monkeypatch.setattr(ota_hot, "run_corner",
                        lambda netlist, corner, folder: hot_run(corner.name, 80.0, gain_db))
    assert ota_hot.main([]) == status
    printed = capsys.readouterr()
    assert printed.out.count("gain_db = ") == 4
    assert ("under 70 dB" in printed.err) == bool(status)
