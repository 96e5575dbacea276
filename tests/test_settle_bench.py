# ----------------------------------------------------------------------------
# test_settle_bench.py    Settle bench: timing, settling time and failed runs
# ----------------------------------------------------------------------------

import math
import os
import re
import subprocess
import sys

import numpy as np
import pytest

from bench_runner import ROOT, run_deck
from modulator.integrator import Integrator
from modulator.phases import Clock
from modulator.sizing import Inputs

sys.path.insert(0, str(ROOT / "benches"))
import settle_post  # noqa: E402

DECK = ROOT / "benches" / "settle.sp"
POST = ROOT / "benches" / "settle_post.py"
STEP_NS = 0.02


def record(taus=(2.0, 2.0), steps=(-0.3, 0.3), stop_ns=135.0) -> np.ndarray:
    """A first-order output: each period's step starts at phi2 with its own tau."""
    time = np.arange(0.0, stop_ns, STEP_NS)
    out = np.zeros_like(time)
    level = 0.0
    for (start, _), tau, step in zip(settle_post.windows(), taus, steps):
        after = time >= start
        out[after] = level + step * (1 - np.exp(-(time[after] - start) / tau))
        level += step
    return np.column_stack([time * 1e-9, out, np.full_like(time, 0.9)])


def write(folder, data) -> None:
    np.savetxt(folder / "settle.txt", data)


def post(folder) -> subprocess.CompletedProcess:
    env = dict(os.environ, SIGNOFF_DIR=str(folder))
    return subprocess.run([sys.executable, str(POST)], cwd=ROOT, env=env, capture_output=True,
                          text=True)


# ---- Timing ----------------------------------------------------------------


def test_deck_timing_equals_the_post_s_and_the_clock_s():
    text = DECK.read_text()
    params = dict(re.findall(r"(\w+)=([\d.]+)n", text))
    clock, inputs = Clock(), Inputs()
    assert float(params["period"]) == pytest.approx(settle_post.PERIOD_NS, abs=1e-6)
    assert float(params["period"]) == pytest.approx(clock.period_ns(inputs), abs=1e-6)
    assert float(params["gap"]) == settle_post.GAP_NS == clock.gap_ns
    assert float(params["lead"]) == settle_post.LEAD_NS == clock.lead_ns
    assert float(params["long"]) == settle_post.LONG_NS
    windows = clock.windows(inputs)
    assert settle_post.windows()[0][0] == pytest.approx(windows["phi2"][0])
    assert windows["phi1"][1] - windows["phi1e"][1] == settle_post.LEAD_NS


def test_deck_names_the_integrator_s_ports_in_order():
    line = re.search(r"^Xdut (.*?)\n\+ (.*)$", DECK.read_text(), re.M)
    nets = (line.group(1) + " " + line.group(2)).split()
    assert nets[-1] == "integrator1"
    ports = list(Integrator("integrator1").ports())
    assert [net if net != "0" else "AVSS" for net in nets[:-1]] == ports


# ---- Settling time ---------------------------------------------------------


def test_first_order_step_settles_in_tau_times_ln_1000():
    """Hand value: a step of time constant tau enters the 0.1 % band after tau ln(1000)."""
    settle, steps = settle_post.settle(record((2.0, 2.0)))
    assert settle == pytest.approx(2.0 * math.log(1000), abs=2 * STEP_NS)
    assert steps == pytest.approx([-0.3, 0.3], rel=1e-2)


@pytest.mark.parametrize("taus", [(2.5, 1.5), (1.5, 2.5)])
def test_the_slower_step_counts_in_either_order(taus):
    settle, _ = settle_post.settle(record(taus))
    assert settle == pytest.approx(max(taus) * math.log(1000), abs=2 * STEP_NS)


def test_step_still_moving_at_the_window_s_end_reads_the_whole_window():
    settle, _ = settle_post.settle(record((30.0, 2.0)))
    start, end = settle_post.windows()[0]
    assert settle == pytest.approx(end - start)


def test_settling_just_inside_and_just_past_20_ns():
    tau = 20.0 / math.log(1000)
    inside, _ = settle_post.settle(record((tau * 0.99, 1.0)))
    past, _ = settle_post.settle(record((tau * 1.01, 1.0)))
    assert inside <= 20.0 < past


# ---- Failed runs -----------------------------------------------------------


@pytest.mark.parametrize("steps, reason", [((-0.149, 0.3), "did not integrate"),
                                           ((-0.3, -0.3), "one sign")])
def test_steps_that_show_no_integration_fail(tmp_path, steps, reason):
    write(tmp_path, record(steps=steps))
    result = post(tmp_path)
    assert result.returncode != 0 and reason in result.stderr
    assert "settle_ns" not in result.stdout


@pytest.mark.parametrize("common, holds", [(1.099, True), (0.701, True), (1.101, False),
                                           (0.699, False)])
def test_output_common_mode_at_the_start_just_inside_and_past(tmp_path, common, holds):
    data = record()
    data[:, 2] = common
    write(tmp_path, data)
    result = post(tmp_path)
    assert (result.returncode == 0) == holds, result.stderr
    if not holds:
        assert "common mode" in result.stderr


def test_record_without_common_mode_fails():
    with pytest.raises(settle_post.BenchError, match="common mode"):
        settle_post.settle(record()[:, :2])


def test_half_step_just_inside_holds(tmp_path):
    write(tmp_path, record(steps=(-0.151, 0.3)))
    result = post(tmp_path)
    assert result.returncode == 0, result.stderr
    assert re.search(r"^settle_ns = [\d.]+$", result.stdout, re.M)


def test_missing_file_fails(tmp_path):
    result = post(tmp_path)
    assert result.returncode != 0 and "settle.txt" in result.stderr


@pytest.mark.parametrize("text", ["", "0 0.1 0.9\n" * 5, "time out cm\n1 2 3\n",
                                  "\n".join(f"{index * 1e-12} nan 0.9" for index in range(200))])
def test_garbled_file_fails(tmp_path, text):
    (tmp_path / "settle.txt").write_text(text)
    result = post(tmp_path)
    assert result.returncode != 0 and "failed run" in result.stderr


def test_short_transient_fails(tmp_path):
    write(tmp_path, record(stop_ns=100.0))
    result = post(tmp_path)
    assert result.returncode != 0 and "does not span" in result.stderr


def test_post_without_its_folder_fails():
    env = {key: value for key, value in os.environ.items() if key != "SIGNOFF_DIR"}
    result = subprocess.run([sys.executable, str(POST)], cwd=ROOT, env=env, capture_output=True,
                            text=True)
    assert result.returncode != 0 and "SIGNOFF_DIR" in result.stderr


# ---- The deck on the schematic ---------------------------------------------


def test_schematic_steps_by_a1_times_the_reference(tmp_path):
    """Hand value: the output steps by a1 Vref = 0.3 V and back, within 2 %."""
    figures = run_deck(DECK, tmp_path, cells=[Integrator("integrator1")])
    assert not figures["failed"]
    data = settle_post.read(tmp_path / "settle.txt")
    settle, steps = settle_post.settle(data)
    assert sorted(steps) == pytest.approx([-0.3, 0.3], rel=0.02)
    assert 2.0 < settle < 20.0
