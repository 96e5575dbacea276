# ----------------------------------------------------------------------------
# test_sample_bench.py    Sampling bench: sequence, deck, post, hand value
# ----------------------------------------------------------------------------

import math
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from bench_runner import ROOT, run_deck
from modulator.integrator import Integrator
from modulator.loop import Loop

sys.path.insert(0, str(ROOT / "benches"))
import sample_deck  # noqa: E402
import sample_post  # noqa: E402

CASES = ROOT / "tests" / "cases"
POST = ROOT / "benches" / "sample_post.py"
SETTLE = ROOT / "benches" / "settle.sp"
OUTPUT_BOUND_V = 0.35           # a third of ota1's linear range (doc/sizing.rst)


def post(folder: Path) -> subprocess.CompletedProcess:
    env = dict(os.environ, SIGNOFF_DIR=str(folder))
    return subprocess.run([sys.executable, str(POST)], env=env, capture_output=True, text=True,
                          timeout=120)


def params(text: str) -> dict:
    found = {}
    for line in re.findall(r"^\.param (.*)$", text, re.M):
        found.update(re.findall(r"(\w+)=(\{[^}]*\}|\S+)", line))
    return found


def sources(text: str) -> dict:
    """Source body by the node it drives, for one-line sources to ground."""
    return {node.upper(): body for node, body in
            re.findall(r"^V\w+\s+(\S+)\s+0\s+(pulse\(.*\))\s*$", text, re.M)}


def deck_lines(text: str, start: str) -> list:
    """The words of a statement and its continuation lines."""
    lines = text.splitlines()
    index = next(number for number, line in enumerate(lines) if line.startswith(start))
    words = lines[index].split()
    for line in lines[index + 1:]:
        if not line.startswith("+"):
            break
        words += line[1:].split()
    return words


# ---- Sequence --------------------------------------------------------------


def coverage(sequence) -> set:
    """(level, reference its bottom plate comes from) on either side of every
    period after the warm-up; side N samples the mirror from the other one."""
    found = set()
    for period in range(1, len(sequence.levels_mv)):
        level, before = sequence.levels_mv[period], sequence.bits[period - 1]
        found.add((level, "VREFP" if before else "VREFN"))
        found.add((2 * sample_deck.VCM_MV - level, "VREFN" if before else "VREFP"))
    return found


@pytest.mark.parametrize("label", sample_deck.INTEGRATORS)
def test_every_level_is_sampled_from_both_references(label):
    plan = sample_deck.bench_plan()
    sequence = plan.sequences[label]
    wanted = (sample_deck.CS1_LEVELS_MV if label == "integrator1"
              else sample_deck.cs2_levels_mv(plan.swing_v))
    assert sorted(sequence.levels_mv[1:]) == sorted(wanted)
    assert coverage(sequence) == {(level, reference) for level in wanted
                                  for reference in ("VREFP", "VREFN")}
    assert len(sequence.bits) == len(sequence.levels_mv) == len(wanted) + 1


def test_pairing_refuses_levels_without_mirrors():
    with pytest.raises(ValueError, match="mirrored pairs"):
        sample_deck.paired("integrator1", (450, 500, 1350))


def test_one_missing_mirror_leaves_a_reference_uncovered():
    """The coverage that the test above holds is not met by a sequence with a
    level left out, so that test can fail."""
    sequence = sample_deck.paired("integrator1", sample_deck.CS1_LEVELS_MV)
    cut = sample_deck.Sequence(sequence.levels_mv[:-2] + sequence.levels_mv[-1:],
                               sequence.bits[:-2] + sequence.bits[-1:], ())
    assert (sequence.levels_mv[-2], "VREFP") not in coverage(cut) or \
        (sequence.levels_mv[-2], "VREFN") not in coverage(cut)


def test_cs1_levels_span_the_range_in_50_mv_steps():
    assert sample_deck.CS1_LEVELS_MV[0] == 450 and sample_deck.CS1_LEVELS_MV[-1] == 1350
    assert len(sample_deck.CS1_LEVELS_MV) == 19
    assert set(np.diff(sample_deck.CS1_LEVELS_MV)) == {50}


@pytest.mark.parametrize("label", sample_deck.INTEGRATORS)
def test_ideal_outputs_agree_with_the_loop_model_and_stay_bounded(label):
    """The behavioural loop's own step, from the levels and bits alone."""
    sequence = sample_deck.bench_plan().sequences[label]
    step = Loop().stepper()
    output, outputs = 0.0, []
    for level, bit in zip(sequence.levels_mv, sequence.bits):
        difference = 2 * (level - sample_deck.VCM_MV) / 1e3
        sign = 1.0 if bit else -1.0
        if label == "integrator1":
            output = step(output, 0.0, sign, difference)[0]
        else:
            output = step(difference, output, sign, 0.0)[1]
        outputs.append(output)
    assert outputs == pytest.approx(sequence.outputs_v, abs=1e-12)
    assert max(abs(value) for value in outputs) <= OUTPUT_BOUND_V


@pytest.mark.parametrize("swing_v, low, high", [
    (0.8, 500, 1300), (0.81, 450, 1350), (0.823, 450, 1350), (0.9, 450, 1350),
    (0.91, 400, 1400), (0.2, 800, 1000)])
def test_cs2_levels_round_outward(swing_v, low, high):
    assert sample_deck.cs2_levels_mv(swing_v) == tuple(range(low, high + 1, 50))


def test_cs2_levels_follow_the_loop_swing():
    """doc/sizing.rst, loop study: the ideal loop peaks at -6 dBFS with the
    first integrator within 0.91 Vref."""
    plan = sample_deck.bench_plan()
    assert plan.amplitude_dbfs == -6
    assert plan.swing_v / sample_deck.FULL_SCALE_V == pytest.approx(0.91, abs=0.01)
    assert "within 0.823 V differential" in sample_deck.DECK.read_text()


def test_inputs_change_in_the_middle_of_phi2_and_hold_at_every_instant():
    sequence = sample_deck.bench_plan().sequences["integrator1"]
    period, half = sample_deck.BENCH_NS, sample_deck.HALF_NS
    for mirrored in (False, True):
        points = sample_deck.input_points(sequence.levels_mv, mirrored)
        times = np.array([time for time, _ in points])
        values = np.array([float(value) for _, value in points])
        for time in times[1:]:
            within = time % period
            assert half + sample_deck.EDGE_NS <= within <= period - sample_deck.GAP_NS
            middle = (half + period - sample_deck.GAP_NS) / 2
            assert -1e-9 <= within - middle <= sample_deck.EDGE_NS + 1e-9
        for index, instant in enumerate(sample_deck.bench_plan().instants_ns(), 1):
            level = sequence.levels_mv[index]
            wanted = (2 * sample_deck.VCM_MV - level if mirrored else level) / 1e3
            assert np.interp(instant, times, values) == pytest.approx(wanted, abs=1e-12)
            start = instant - (half - 2.0)
            assert np.interp(start, times, values) == pytest.approx(wanted, abs=1e-12)


# ---- Deck ------------------------------------------------------------------


def test_committed_deck_is_the_generators():
    text = sample_deck.DECK.read_text()
    assert text == sample_deck.deck_text()
    assert "generated by benches/sample_deck.py" in text.splitlines()[0]


def evaluate(text: str, known: dict) -> float:
    expression = re.sub(r"(\d)(meg|[npg])\b", lambda match: match.group(1) + {
        "n": "e-9", "p": "e-12", "g": "e9", "meg": "e6"}[match.group(2)], text.strip("{}"))
    return float(eval(expression, {}, known))


def timing(text: str) -> tuple:
    """Parameters by name in seconds or volts, and each pulse's first two
    edges as (start, duration, level reached) by the node it drives."""
    known = {"vdd": 1.8}
    for name, value in params(text).items():
        known[name] = evaluate(value, known)
    edges = {}
    for node, body in sources(text).items():
        words = re.findall(r"\{[^}]*\}|\S+", body[len("pulse("):-1])
        low, high, delay, rise, fall, width, _ = (evaluate(word, known) for word in words)
        edges[node] = [(delay, rise, high), (delay + rise + width, fall, low)]
    return known, edges


def edge_to(edges: list, level: float) -> tuple:
    return next((start, duration) for start, duration, reached in edges if reached == level)


def test_deck_timing_agrees_with_settle():
    """Both decks' phases open and close where modulator/phases.py puts them
    in the first period; settle.sp holds phi2 longer after that."""
    sample, settle = sample_deck.DECK.read_text(), SETTLE.read_text()
    (ours, our_edges), (theirs, their_edges) = timing(sample), timing(settle)
    for name in ("period", "gap", "lead", "edge", "half", "vcm", "vcmi", "vrefp", "vrefn",
                 "rpath"):
        assert ours[name] == theirs[name], name
    period, half, gap, lead, edge = (ours[name] for name in ("period", "half", "gap", "lead",
                                                             "edge"))
    assert period == pytest.approx(1 / 19.2e6, rel=1e-8)
    assert (gap, lead, edge) == (1e-9, 1e-9, 0.1e-9)
    wanted = {"P1": (half - gap, 0.0), "P1B": (half - gap, 1.8), "P1E": (half - gap - lead, 0.0),
              "P1EB": (half - gap - lead, 1.8), "P2E": (half, 1.8), "P2EB": (half, 0.0),
              "RP": (half + lead, 1.8), "RPB": (half + lead, 0.0)}
    checked = 0
    for port, (start, level) in wanted.items():
        edge_wanted = (pytest.approx(start, abs=1e-15), pytest.approx(edge, abs=1e-15))
        assert edge_to(their_edges[port], level) == edge_wanted, port
        for prefix in sample_deck.PREFIXES.values():
            if f"{prefix.upper()}_{port}" in our_edges:
                assert edge_to(our_edges[f"{prefix.upper()}_{port}"], level) == edge_wanted
                checked += 1
    assert checked == 12
    steps = [re.search(r"^tran (\S+) \S+ 0 (\S+)$", text, re.M).groups()
             for text in (sample, settle)]
    assert steps[0] == ("0.1n", "0.1n") and steps[1] == ("0.05n", "0.05n")

    # RP and RPB as phi2 in the periods of bit 1, P2 as phi2 in every period
    fall = (half + ours["short"] - gap) * 1e9
    points = sample_deck.bit_points((1, 0), 1, False)
    rise = (half + lead) * 1e9
    assert [time for time, _ in points] == pytest.approx(
        [0.0, rise, rise + edge * 1e9, fall, fall + edge * 1e9], abs=1e-9)
    assert [value for _, value in points] == ["0", "0", "{vdd}", "{vdd}", "0"]
    assert edge_to(our_edges["I2_P2"], 1.8) == (pytest.approx(half + lead, abs=1e-15),
                                                pytest.approx(edge, abs=1e-15))
    assert edge_to(our_edges["I2_P2"], 0.0) == (pytest.approx(half + ours["short"] - gap, abs=1e-15),
                                                pytest.approx(edge, abs=1e-15))


def test_deck_feeds_each_cell_in_port_order():
    text = sample_deck.DECK.read_text()
    for label, instance in sample_deck.INSTANCES.items():
        words = deck_lines(text, f"X{instance[1:]} ")
        nets = [sample_deck.deck_net(label, port) for port in Integrator(label).ports()]
        assert words[1:] == nets + [label]


def test_deck_writes_every_net_the_post_reads():
    words = deck_lines(sample_deck.DECK.read_text(), "wrdata ")
    assert words[1] == sample_deck.DATA_FILE
    written = set(words[2:])
    wanted = set()
    for part in sample_post.capacitors():
        wanted |= {part.bottom, part.top, part.source, part.vcmi}
    for part in sample_post.devices():
        wanted |= {part.source, part.drain, part.gate}
    wanted.discard("0")
    assert {f"v({net})" for net in wanted} <= written


def test_post_takes_every_switch_and_dummy():
    names = {part.name for part in sample_post.devices()}
    for label, prefix in sample_deck.PREFIXES.items():
        for role, (_, ports) in Integrator(label).switch_roles().items():
            assert f"{prefix}_{role}" in names
            assert (f"{prefix}_{role}_dummy" in names) == ("GD" in ports)
    assert len(names) == 16 + 24
    dummy = next(part for part in sample_post.devices() if part.name == "i1_s1eP_dummy")
    assert (dummy.gate, dummy.source, dummy.drain) == ("i1_p1eb", "xi1.topp", "xi1.topp")


# ---- Post on small files ---------------------------------------------------

INSTANTS = [sample_deck.sampling_instant_ns(period) for period in (1, 2)]


def capacitors(kinds=("cs1", "cs2", "cr2")) -> list:
    return [sample_post.Capacitor(f"c{index}", kind, f"bot{index}", "top", f"in{index}", "vcmi")
            for index, kind in enumerate(kinds, 1)]


def device(name, gate, source, drain):
    return sample_post.Device(name, source, drain, gate)


AT_RATING = [device("gate", "edge", "0", "0"), device("source", "0", "edge", "0"),
             device("drain", "0", "0", "edge"), device("rail", "rail", "0", "rail")]
PAST_RATING = [(device("gate", "past", "0", "0"), "Vgs"),
               (device("source", "0", "past", "0"), "Vgs"),
               (device("drain", "0", "0", "past"), "Vgd"),
               (device("dip", "rail", "dip", "0"), "Vgs")]


def test_devices_at_the_rating_pass():
    table = sample_post.read(CASES / "sample_stress.txt")
    found = sample_post.stresses(table, AT_RATING)
    assert max(max(item.vgs_v, item.vgd_v, item.vds_v) for item in found) == pytest.approx(1.95)
    assert sample_post.overstressed(found) == []


@pytest.mark.parametrize("part, quantity", PAST_RATING, ids=[part.name for part, _ in PAST_RATING])
def test_device_past_the_rating_fails(part, quantity):
    table = sample_post.read(CASES / "sample_stress.txt")
    reasons = sample_post.overstressed(sample_post.stresses(table, AT_RATING + [part]))
    assert reasons and all(reason.startswith(f"{part.name} ") for reason in reasons)
    assert any(f"|{quantity}| = 1.951 V" in reason for reason in reasons)


@pytest.mark.parametrize("case, capacitor, level_v, error_pct, from_v", [
    ("sample_errors_first.txt", "c1", 1.0, -0.08, 0.45),
    ("sample_errors_second.txt", "c2", 0.7, 0.08, 0.45),
], ids=["larger first", "larger second"])
def test_largest_magnitude_and_its_level(case, capacitor, level_v, error_pct, from_v):
    """The larger magnitude has the other sign from the smaller, and cr2's own
    error, larger still, stays out of sample_error_pct."""
    table = sample_post.read(CASES / case)
    samples = sample_post.sample_errors(table, INSTANTS, capacitors())
    assert len(samples) == 6
    chosen = sample_post.worst(samples, sample_post.MEASURED)
    assert chosen.capacitor == capacitor
    assert chosen.level_v == pytest.approx(level_v)
    assert chosen.error_pct == pytest.approx(error_pct, abs=1e-9)
    assert chosen.from_v == pytest.approx(from_v)
    found = sample_post.stresses(sample_post.read(CASES / "sample_stress.txt"), AT_RATING)
    lines = dict(line.split(" = ") for line in sample_post.report(samples, found))
    assert float(lines["sample_error_pct"]) == pytest.approx(abs(error_pct))
    assert float(lines["sample_level_v"]) == pytest.approx(level_v)
    assert float(lines["cr2_error_pct"]) == pytest.approx(0.5)
    assert float(lines["cs1_error_pct"]) == pytest.approx(0.08 if capacitor == "c1" else 0.05)
    assert float(lines["switch_max_v"]) == pytest.approx(1.95)
    assert float(lines["rail_vgs_v"]) == pytest.approx(1.8)


@pytest.mark.parametrize("case, message", [
    ("sample_absent.txt", "wrote no sample_absent.txt"),
    ("sample_garbled.txt", "garbled"),
    ("sample_missing_column.txt", "no column v(in3)"),
    ("sample_short.txt", "misses the sampling instant at 92.125 ns"),
])
def test_missing_or_broken_file_fails(case, message):
    with pytest.raises(sample_post.BenchError, match=re.escape(message)):
        table = sample_post.read(CASES / case)
        sample_post.sample_errors(table, INSTANTS, capacitors())


@pytest.mark.parametrize("case", [None, "sample_garbled.txt", "sample_errors_first.txt"],
                         ids=["missing", "garbled", "short of the bench's instants"])
def test_post_fails_the_run(tmp_path, case):
    if case:
        (tmp_path / sample_deck.DATA_FILE).write_text((CASES / case).read_text())
    result = post(tmp_path)
    assert result.returncode == 1 and result.stdout == ""
    assert result.stderr.startswith("sample_post: failed run, not a figure: ")


def input_table(shift_v: float = 0.0) -> dict:
    """The inputs of both integrators as the deck draws them, one shifted."""
    plan = sample_deck.bench_plan()
    time = np.linspace(0.0, plan.stop_ns, 20001)
    table = {"time": time}
    for label, prefix in sample_deck.PREFIXES.items():
        for port, mirrored in (("inp", False), ("inn", True)):
            points = sample_deck.input_points(plan.sequences[label].levels_mv, mirrored)
            table[f"v({prefix}_{port})"] = np.interp(time, [point for point, _ in points],
                                                     [float(value) for _, value in points])
    table["v(i2_inn)"] = table["v(i2_inn)"] + shift_v
    return table


@pytest.mark.parametrize("shift_v", [0.0, 0.99e-6, -0.99e-6])
def test_post_takes_the_generators_levels(shift_v):
    sample_post.check_levels(input_table(shift_v), sample_deck.bench_plan())


@pytest.mark.parametrize("shift_v", [1.01e-6, -1.01e-6])
def test_post_refuses_levels_the_generator_did_not_write(shift_v):
    with pytest.raises(sample_post.BenchError, match=r"i2_inn is [\d.]+ V in period 1,"):
        sample_post.check_levels(input_table(shift_v), sample_deck.bench_plan())


def test_post_without_its_folder_fails():
    env = {key: value for key, value in os.environ.items() if key != "SIGNOFF_DIR"}
    result = subprocess.run([sys.executable, str(POST)], env=env, capture_output=True,
                            text=True, timeout=60)
    assert result.returncode == 1 and "SIGNOFF_DIR" in result.stderr


# ---- Hand value ------------------------------------------------------------


def test_charge_error_of_an_rc_against_a_hand_value(tmp_path, monkeypatch):
    """tests/cases/sample_charge.sp charges 1 pF through 3 kOhm by 0.9 V from
    the middle of P1's rising edge, lead after the period starts. The charge is short by 0.9 V exp(-t/RC)
    where P1E starts to fall, 0.034 % of full scale; 1 ns later it would be
    0.024 %, and a time constant twice as long would leave 1.8 %."""
    monkeypatch.setenv("OMP_NUM_THREADS", "1")
    run = run_deck(CASES / "sample_charge.sp", tmp_path, cells=[])
    assert not run["failed"], (tmp_path / "run.sp").read_text()[-2000:]
    table = sample_post.read(tmp_path / sample_deck.DATA_FILE)
    part = sample_post.Capacitor("c", "cs1", "bot", "vcmi", "in", "vcmi")
    samples = sample_post.sample_errors(table, INSTANTS, [part])
    for sample in samples:
        start = (sample.period * sample_deck.BENCH_NS + sample_deck.LEAD_NS
                 + sample_deck.EDGE_NS / 2)
        elapsed = sample_deck.sampling_instant_ns(sample.period) - start
        hand = -100 * (1.35 - 0.45) / sample_deck.FULL_SCALE_V * math.exp(-elapsed / 3.0)
        assert sample.error_pct == pytest.approx(hand, rel=0.2)
        assert sample.level_v == pytest.approx(1.35)
        assert sample.from_v == pytest.approx(0.45, abs=1e-6)
