# ----------------------------------------------------------------------------
# test_res_post.py        xhigh_po body temperature correction
# ----------------------------------------------------------------------------

import subprocess
import sys

import pytest

from bench_runner import ROOT
from modulator import spice

sys.path.insert(0, str(ROOT / "benches"))
import res_post  # noqa: E402

LOG = "res_mohm = 1.3142\nres_mohm = 0.00314\nres_mohm = 0.00314\n"


def test_factor_against_a_hand_value():
    """125 C at the low sheet level: tc1 = -2.32e-3, so 1 - 0.232 + 0.027 = 0.795."""
    assert res_post.body_factor(125.0, 1700.0) == pytest.approx(0.795, abs=1e-6)
    assert res_post.body_factor(25.0, 2000.0) == 1.0


def test_factor_against_ngspice():
    """A plain resistor with the body's model coefficients, at ff_hot. ngspice applies
    them here; it drops them from the kit's body, whose value depends on its own voltage."""
    tc1 = -1.47e-3 - 5e-7 * 1700.0
    deck = "\n".join(["* temperature coefficient", "V1 a 0 1",
                      f".model body r tc1={tc1} tc2=2.7e-6 tnom=25", "R1 a 0 body r=1e6",
                      ".control", "op", "let r = 1 / abs(i(v1))", "echo r = $&r", ".endc", ".end"])
    figures = spice.run(deck, spice.corner("ff_hot"), ["r"])
    assert figures["r"] / 1e6 == pytest.approx(res_post.body_factor(125.0, 1700.0), rel=1e-4)


def test_cold_corner_raises_the_value():
    assert res_post.body_factor(-40.0, 2300.0) > 1.15


def test_corrected_values():
    values = res_post.corrected(LOG, 125.0, 1700.0)
    assert values[0] == pytest.approx(1.3142 * 0.795, rel=1e-6)


def test_corner_levels_come_from_the_lock():
    assert res_post.corner_sheet("ff_hot") == 1700.0
    assert res_post.corner_sheet("ss_cold") == 2300.0
    assert res_post.corner_sheet("tt") == 2000.0
    with pytest.raises(ValueError, match="no corner named 'nocorner'"):
        res_post.corner_sheet("nocorner")


@pytest.mark.parametrize("log", ["", "res_mohm = 1.0\n", LOG + "res_mohm = 2.0\n",
                                 "res_mohm = -1\nres_mohm = 1\nres_mohm = 1\n"],
                         ids=["empty", "short", "long", "negative"])
def test_garbled_log_fails(log):
    with pytest.raises(ValueError):
        res_post.corrected(log, 27.0, 2000.0)


def test_missing_run_fails(tmp_path):
    env = {"SIGNOFF_DIR": str(tmp_path), "SIGNOFF_TEMP": "27", "SIGNOFF_CORNER": "tt",
           "PATH": "/usr/bin:/bin"}
    result = subprocess.run([sys.executable, str(ROOT / "benches" / "res_post.py")], env=env,
                            capture_output=True, text=True)
    assert result.returncode == 1 and "res_post:" in result.stderr
    (tmp_path / "run.log").write_text(LOG)
    result = subprocess.run([sys.executable, str(ROOT / "benches" / "res_post.py")], env=env,
                            capture_output=True, text=True)
    assert result.returncode == 0
    assert "cmfb_half_tc_mohm = " in result.stdout
