# ----------------------------------------------------------------------------
# integrator_figures.py   Transfer and noise figures of both integrators
# ----------------------------------------------------------------------------

import argparse
import datetime
import hashlib
import math
import re
import subprocess
import sys
import textwrap
import time
import tomllib
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))           # this tree's modulator, not an installed copy

from modulator import sizing, spice  # noqa: E402
from modulator.integrator import Integrator  # noqa: E402
from modulator.loop import Loop  # noqa: E402
from modulator.ota import START_V  # noqa: E402
from modulator.phases import Clock, samples  # noqa: E402

LABELS = ("integrator1", "integrator2")
SCHEMATIC = "views/spice/{label}.spice"
EXTRACTED = "build/extracted/{label}.spice"
TOML = "doc/integrators.toml"
RST = "doc/integrators.rst"
KEEP = "build/integrator_figures"
JOBS = 4
GENERATOR = "benches/integrator_figures.py"
WIDTH = 88                              # columns of the report's paragraphs

INPUTS = sizing.Inputs()
LOOP = Loop()
CLOCK = Clock()
VREF = INPUTS.vref_v
VREFP = INPUTS.vcm_v + VREF / 2
VREFN = INPUTS.vcm_v - VREF / 2

# ---- Design values ---------------------------------------------------------
# a on the input and h on the reference, and the capacitors they come from

DESIGN = {"integrator1": (LOOP.a1, LOOP.a1), "integrator2": (LOOP.g2, LOOP.h2)}
CAPACITORS_PF = {
    "integrator1": {"Cs1": INPUTS.cs1_pf, "Ci1": INPUTS.ci1_pf},
    "integrator2": {"Cs2": INPUTS.cs2_pf, "Cr2": INPUTS.cs2_pf * LOOP.h2 / LOOP.g2,
                    "Ci2": INPUTS.cs2_pf / LOOP.g2},
}

# ---- Transfer run ----------------------------------------------------------

INPUT_LEVELS_V = tuple(round(value, 6) for value in np.linspace(-0.9, 0.9, 9))
START_LEVELS_V = {"integrator1": (-0.2, 0.0, 0.2), "integrator2": (-0.1, 0.0, 0.1)}
WARM_PERIODS = ((0.0, 1), (0.0, 0))     # left out of the fit
STEP_NS = 0.1
RELTOL = 1e-4
INPUT_EDGE_NS = 1.0
HOLD_HENRY = 1e9                        # DC path across each Ci in the noise runs
HOLD_OHM = 1e10                         # and in the transfer runs
LOAD_PF = {"integrator1": INPUTS.cs2_pf + INPUTS.output_wiring_pf,
           "integrator2": sizing.COMPARATOR_INPUT_PF + INPUTS.output_wiring_pf}
COMMON_MODE_LIMIT_V = 0.1               # output common mode from VCM at any sample
SMALLEST_SHARE = 0.5                    # of the design's a and h, under which a run fails
FEWEST_PERIODS = 8

# ---- Noise run -------------------------------------------------------------

NOISE_START_HZ = 1e3
NOISE_STOP_HZ = 1e10
NOISE_PER_DECADE = 10
NOISE_POINTS = NOISE_PER_DECADE * round(math.log10(NOISE_STOP_HZ / NOISE_START_HZ)) + 1
CAPACITANCE_HZ = 1e6
TOTAL_TOLERANCE = 0.01                  # own integral against ngspice's onoise_total
OWN_START = "own_start"                 # marks a noise run made without starting values
PHASES = ("phase1", "phase2")


class FigureError(RuntimeError):
    """A netlist, a run or its record cannot give the figures."""


@dataclass(frozen=True)
class Fit:
    p: float
    a: float
    h: float
    c: float                            # V
    residual_mv: float                  # largest, either sign
    periods: int


@dataclass(frozen=True)
class Figures:
    label: str
    corner: str
    fit: Fit
    swing_v: float                      # largest output sampled, either sign
    sampling_pf: float                  # Cs as the phase-1 run sees it, one side
    spectra: dict                       # phase -> rows (Hz, V/sqrt(Hz))
    totals: dict                        # phase -> ngspice's own integral, V rms
    seconds: float
    own_start: tuple = ()               # phases whose run started from ngspice's own values

    def rms(self, phase: str, low: float = NOISE_START_HZ, high: float = NOISE_STOP_HZ) -> float:
        return math.sqrt(band_power(self.spectra[phase], low, high))


# ---- Netlists --------------------------------------------------------------


def netlist_path(label: str, schematic: bool) -> Path:
    return ROOT / (SCHEMATIC if schematic else EXTRACTED).format(label=label)


def read_netlist(label: str, path: Path) -> str:
    """The netlist text, with the integrator's subcircuit and the cell's port order."""
    if not Path(path).is_file():
        raise FigureError(f"no netlist at {path}")
    try:
        text = Path(path).read_bytes().decode()
    except UnicodeDecodeError as error:
        raise FigureError(f"{path} is not text: {error}") from error
    found = re.search(rf"^\.subckt\s+{label}\s+([^\n]*(?:\n\+[^\n]*)*)", text, re.M | re.I)
    if not found:
        raise FigureError(f"{path} does not define {label}")
    ports = found.group(1).replace("\n+", " ").split()
    ports = [port for port in ports if "=" not in port]
    expected = list(Integrator(label).ports())
    if [port.upper() for port in ports] != expected:
        raise FigureError(f"{path}: {label} has ports {' '.join(ports)}, "
                          f"expected {' '.join(expected)}")
    return text


def start_values(text: str) -> dict:
    """Starting values of the outputs, the summing nodes and the OTA's inner nodes,
    as settle.sp sets them, by node.

    The schematic holds the OTA as Xota, so its nodes are xdut.xota.NAME; the
    extracted netlist is flat and names them xota_NAME. Nodes that the netlist
    lacks are left to ngspice.
    """
    values = {"outp": INPUTS.vcm_v, "outn": INPUTS.vcm_v,
              "xdut.sump": INPUTS.vcmi_v, "xdut.sumn": INPUTS.vcmi_v}
    for node, value in START_V.items():
        flat = f"xota_{node.lower()}"
        if re.search(rf"(?<![\w/]){flat}(?!\w)", text, re.I):
            values[f"xdut.{flat}"] = value
        elif re.search(r"^Xota\s", text, re.M | re.I):
            values[f"xdut.xota.{node.lower()}"] = value
    return values


def nodeset(text: str) -> str:
    return ".nodeset " + " ".join(f"v({node})={value:g}"
                                  for node, value in start_values(text).items())


def physical(label: str, figures: dict, corner: spice.Corner) -> None:
    """The operating point that a noise run prints must be a state the circuit can reach.

    The kit's xhigh_po body lets ngspice settle with nodes far outside the
    supply (sizing.physical); the outputs must also sit near VCM.
    """
    nodes = {name[5:]: value for name, value in figures.items() if name.startswith("node_")}
    if not nodes:
        raise FigureError(f"{label} at {corner.name}: the run printed no operating point")
    for name, value in nodes.items():
        if not -0.1 <= value <= corner.vdd + 0.1:
            raise FigureError(f"{label} at {corner.name}: {name} = {value:.4g} V lies outside "
                              f"the supply")
    common = (nodes.get("outp", math.nan) + nodes.get("outn", math.nan)) / 2
    if not abs(common - INPUTS.vcm_v) <= COMMON_MODE_LIMIT_V:
        raise FigureError(f"{label} at {corner.name}: the output common mode is {common:.4g} V")


# ---- Common parts of the decks ---------------------------------------------


def supplies(label: str, inductor: bool) -> list:
    """Supplies, references, loads and the DC path across each Ci.

    The noise runs take a 1 GH inductor as the path, the transfer runs 10 GOhm.
    """
    load = LOAD_PF[label]
    path = f"{HOLD_HENRY:g}" if inductor else f"{HOLD_OHM:g} noisy=0"
    kind = "L" if inductor else "R"
    return [
        # 10 TOhm from every node to ground keeps the matrix whole where a node
        # between two xhigh_po segments loses its conductance (benches/psrr.sp).
        ".option rshunt=1e13",
        "Vdd   AVDD  0 {vdd}",
        f"Vcm   VCM   0 {INPUTS.vcm_v:g}",
        f"Vcmi  VCMI  0 {INPUTS.vcmi_v:g}",
        "Ib    AVDD  IBIAS 10u",
        f"Vrefp VREFP 0 {VREFP:g}",
        f"Vrefn VREFN 0 {VREFN:g}",
        f"Clp   OUTP  0 {load:g}p",
        f"Cln   OUTN  0 {load:g}p",
        # A path with VCM - VCMI in series lies across each Ci, in place of
        # settle.sp's 1 GOhm, which would leak 4e-5 of the output a period
        # through Ci1, four times what ota1's 90 dB of gain leaves. Each summing
        # node drew 2 to 6 pA in the runs made, at every corner alike, so
        # ngspice's gmin rather than the devices, and 1 TOhm pulled it to 7 mV
        # at ss_cold. A 1 GH inductor carries that current at no cost and adds
        # no noise, but it stopped integrator2's transient at ss_hot with
        # "timestep too small", so the transient takes 10 GOhm: 60 mV or less
        # at the summing node and 1.6e-5 of the output a period or less.
        f"{kind}dp   OUTP  RDP {path}",
        f"Vdp   RDP   xdut.sumn {INPUTS.vcm_v - INPUTS.vcmi_v:g}",
        f"{kind}dn   OUTN  RDN {path}",
        f"Vdn   RDN   xdut.sump {INPUTS.vcm_v - INPUTS.vcmi_v:g}",
    ]


def instance(label: str) -> str:
    return f"Xdut  {' '.join(Integrator(label).ports()).replace('AVSS', '0')} {label}"


# ---- Transfer deck ---------------------------------------------------------


def move(label: str, delta: float) -> tuple:
    """(input, bit) of one period that moves the output by delta, by the design's a and h."""
    a, h = DESIGN[label]
    options = [((delta + h * VREF * sign) / a, bit) for bit, sign in ((1, 1), (0, -1))]
    value, bit = min(options, key=lambda item: abs(item[0]))
    if abs(value) > max(INPUT_LEVELS_V) + 1e-9:
        raise FigureError(f"{label}: no input within the levels moves the output by {delta:g} V")
    return round(value, 6), bit


def plan(label: str, inputs=INPUT_LEVELS_V, starts=None) -> list:
    """(input, bit) of every period of the transfer run.

    At each starting level every input level runs with either bit, and each
    such period is followed by its mirror, the opposite input and bit, which
    brings the output back whatever a and h are.
    """
    periods = list(WARM_PERIODS)
    level = 0.0
    for target in START_LEVELS_V[label] if starts is None else starts:
        if target != level:
            periods.append(move(label, target - level))
            level = target
        for value in inputs:
            for bit in (1, 0):
                periods += [(value, bit), (round(-value, 6) + 0.0, 1 - bit)]
    return periods


def expected_outputs(label: str, periods: list) -> np.ndarray:
    """The output before each period and after the last one, by the design's a and h."""
    a, h = DESIGN[label]
    outputs = [0.0]
    for value, bit in periods:
        outputs.append(outputs[-1] + a * value - h * VREF * (2 * bit - 1))
    return np.array(outputs)


def period_ns() -> float:
    return CLOCK.period_ns(INPUTS)


def sample_times_ns(count: int) -> np.ndarray:
    """The output before each period's integration: between phi1's fall and phi2e's rise."""
    windows = CLOCK.windows(INPUTS)
    instant = (windows["phi1"][1] + CLOCK.edge_ns + windows["phi2e"][0]) / 2
    return instant + period_ns() * np.arange(count)


def instant_ns(index: int, offset: float) -> float:
    """A time in period index, rounded to 1 fs.

    Every source takes its times from here, so edges that coincide in two
    sources are equal to the last digit. Edges a femtosecond apart end a run
    with "timestep too small".
    """
    return round(index * period_ns() + offset, 6)


def pwl(points: list, per_line: int = 6) -> str:
    """A PWL waveform, per_line points to a continuation line."""
    pairs = [f"{when:.6f}n {value:.6g}" for when, value in points]
    rows = [" ".join(pairs[start:start + per_line]) for start in range(0, len(pairs), per_line)]
    return "pwl(" + "\n+ ".join(rows) + ")"


def phase_points(name: str, level: float, complement: bool, asserted: list) -> list:
    """PWL of a phase, or its complement, asserted in the periods listed.

    phi1 and phi1e are on from the start of a run, as in settle.sp, so that
    the operating point is the sampling state.
    """
    start, end = CLOCK.windows(INPUTS)[name]
    edge = CLOCK.edge_ns
    low, high = (level, 0.0) if complement else (0.0, level)
    first = name.startswith("phi1") and 0 in asserted
    points = [(0.0, high if first else low)]
    for index in asserted:
        if not (first and index == 0):
            points += [(instant_ns(index, start), low), (instant_ns(index, start + edge), high)]
        points += [(instant_ns(index, end), high), (instant_ns(index, end + edge), low)]
    return points


def input_points(periods: list, sign: float) -> list:
    """PWL of one input: each period's level, changed in the middle of the phi2 before."""
    quarter = period_ns() / 4
    levels = [INPUTS.vcm_v + sign * value / 2 for value, _ in periods]
    points = [(0.0, levels[0])]
    for index in range(1, len(periods)):
        points += [(instant_ns(index, -quarter), levels[index - 1]),
                   (instant_ns(index, INPUT_EDGE_NS - quarter), levels[index])]
    return points


PHASE_OF = {"P1": ("phi1", False), "P1B": ("phi1", True), "P2": ("phi2", False),
            "P2B": ("phi2", True), "P1E": ("phi1e", False), "P1EB": ("phi1e", True),
            "P2E": ("phi2e", False), "P2EB": ("phi2e", True)}


def transfer_deck(label: str, text: str, corner: spice.Corner, periods=None) -> str:
    """One transient through every case of the plan, from the operating point."""
    periods = periods or plan(label)
    stop = sample_times_ns(len(periods) + 1)[-1] + CLOCK.gap_ns / 4
    vdd = corner.vdd
    lines = [f"* {label}: full-period transfer, four ideal phases, {len(periods)} periods",
             text, *supplies(label, inductor=False),
             f"Vinp  INP   0 {pwl(input_points(periods, 1.0))}",
             f"Vinn  INN   0 {pwl(input_points(periods, -1.0))}"]
    every = list(range(len(periods)))
    sources = {}
    for port in Integrator(label).ports():
        if port in PHASE_OF:
            name, complement = PHASE_OF[port]
            sources[port] = phase_points(name, vdd, complement, every)
    for port, wanted in (("RP", 1), ("RN", 0)):
        asserted = [index for index, (_, bit) in enumerate(periods) if bit == wanted]
        sources[port] = phase_points("phi2", vdd, False, asserted)
        sources[f"{port}B"] = phase_points("phi2", vdd, True, asserted)
    lines += [f"{'V' + port.lower():5} {port:5} 0 {pwl(points)}"
              for port, points in sources.items()]
    # The residual of the fit reads about 30 % high at ngspice's default reltol
    # of 1e-3, at any largest step from 0.0125 to 0.1 ns. At 1e-4 and 0.1 ns it
    # reads within 1 % of 1e-5 and 0.05 ns (integrator1 at tt).
    lines += [instance(label), nodeset(text), f".option reltol={RELTOL:g}",
              ".control",
              f"tran {STEP_NS:g}n {stop:.9g}n 0 {STEP_NS:g}n",
              "let out = v(outp) - v(outn)",
              "let cm = (v(outp) + v(outn)) / 2",
              "set wr_singlescale", "set numdgt=12",
              "wrdata transfer.txt out cm",
              ".endc", ".end"]
    return "\n".join(line for line in lines if line) + "\n"


# ---- Noise deck ------------------------------------------------------------


def gate_levels(label: str, phase: str, vdd: float) -> dict:
    """DC level of every clock port with the switches held in one phase.

    Phase 2 takes the bit 1, so RP is asserted and RN is not.
    """
    levels = {}
    for port in Integrator(label).ports():
        if port in PHASE_OF:
            name, complement = PHASE_OF[port]
            asserted = name.startswith("phi1") == (phase == "phase1")
        elif port in ("RP", "RPB", "RN", "RNB"):
            complement = port.endswith("B")
            asserted = phase == "phase2" and port.startswith("RP")
        else:
            continue
        levels[port] = vdd if asserted != complement else 0.0
    return levels


def noise_deck(label: str, text: str, corner: spice.Corner, phase: str,
               start: bool = True) -> str:
    """.noise with the switches held in one phase, after an .op that prints its nodes.

    Phase 1: the voltage across both sampling capacitors, bottom minus top
    plate, side P less side N, through noiseless controlled sources. An .ac
    point first reads Cs of side P from the current that its top-plate switch
    returns to VCMI while INP alone carries a signal. Phase 2: the
    differential output. start False leaves out the starting values.
    """
    sweep = f"dec {NOISE_PER_DECADE} {NOISE_START_HZ:g} {NOISE_STOP_HZ:g}"
    first = phase == "phase1"
    lines = [f"* {label}: noise with the switches held in {phase.replace('phase', 'phase ')}",
             text, *supplies(label, inductor=True),
             f"Vinp  INP   0 dc {INPUTS.vcm_v:g} ac 1",
             f"Vinn  INN   0 dc {INPUTS.vcm_v:g}"]
    lines += [f"{'V' + port.lower():5} {port:5} 0 dc {level:g}"
              for port, level in gate_levels(label, phase, corner.vdd).items()]
    lines += [instance(label),
              "Ecsp  CSP   0 xdut.botp xdut.topp 1",
              "Ecsn  CSN   0 xdut.botn xdut.topn 1",
              nodeset(text) if start else "",
              ".control", "op"]
    for node in start_values(text):
        lines += [f"let value = v({node})", f"echo node_{node.replace('.', '_')} = $&value"]
    if first:
        lines += [f"ac lin 1 {CAPACITANCE_HZ:g} {CAPACITANCE_HZ:g}",
                  f"let value = mag(i(vcmi)) / (2 * pi * {CAPACITANCE_HZ:g})",
                  "echo sampling_f = $&value"]
    output = "v(csp, csn)" if first else "v(outp, outn)"
    lines += [f"noise {output} vinp {sweep}",
              "setplot noise1", "set wr_singlescale", "set numdgt=12",
              f"wrdata {phase}.txt onoise_spectrum",
              "setplot noise2", "echo total_v = $&onoise_total",
              ".endc", ".end"]
    return "\n".join(line for line in lines if line) + "\n"


# ---- Transfer fit ----------------------------------------------------------


def fit_transfer(out, inputs, bits) -> Fit:
    """Least-squares fit of out[n+1] = p out[n] + a vin[n] - h (2 bit[n] - 1) VREF + c.

    out holds the output before each period and after the last one.
    """
    try:
        out = np.asarray(out, dtype=float)
        inputs = np.asarray(inputs, dtype=float)
        bits = np.asarray(bits, dtype=float)
    except (TypeError, ValueError) as error:
        raise FigureError("the transfer record is garbled") from error
    if out.ndim != 1 or inputs.ndim != 1 or bits.ndim != 1:
        raise FigureError("the transfer record is garbled")
    if len(inputs) < FEWEST_PERIODS:
        raise FigureError(f"{len(inputs)} periods to fit, {FEWEST_PERIODS} or more are needed")
    if len(out) != len(inputs) + 1 or len(bits) != len(inputs):
        raise FigureError(f"{len(out)} outputs, {len(inputs)} inputs and {len(bits)} bits: "
                          "one output more than periods is needed")
    if not (np.all(np.isfinite(out)) and np.all(np.isfinite(inputs))):
        raise FigureError("the transfer record holds a value that is not a number")
    if not np.all((bits == 0) | (bits == 1)):
        raise FigureError("a bit is neither 0 nor 1")
    design = np.column_stack([out[:-1], inputs, -(2 * bits - 1) * VREF, np.ones(len(inputs))])
    if np.linalg.matrix_rank(design) < design.shape[1]:
        raise FigureError("the output, input and bit do not vary independently")
    coefficients = np.linalg.lstsq(design, out[1:], rcond=None)[0]
    residual = out[1:] - design @ coefficients
    p, a, h, c = (float(value) for value in coefficients)
    return Fit(p, a, h, c, float(np.max(np.abs(residual))) * 1e3, len(inputs))


def judge(label: str, fit: Fit, common_mode) -> None:
    """A run whose output common mode wandered or that did not integrate is failed."""
    far = float(np.max(np.abs(np.asarray(common_mode, dtype=float) - INPUTS.vcm_v)))
    if not far <= COMMON_MODE_LIMIT_V:
        raise FigureError(f"{label}: the output common mode lies {far * 1e3:.4g} mV from VCM, "
                          f"over {COMMON_MODE_LIMIT_V * 1e3:g} mV")
    for name, value, design in (("a", fit.a, DESIGN[label][0]), ("h", fit.h, DESIGN[label][1])):
        if not value >= SMALLEST_SHARE * design:
            raise FigureError(f"{label}: {name} = {value:.4g}, under {SMALLEST_SHARE:g} of "
                              f"{design:.4g}: the integrator did not integrate")


def transfer(label: str, rows, periods=None) -> tuple:
    """(fit, largest output sampled) of a transfer run's record (time, out, cm)."""
    periods = periods or plan(label)
    times = sample_times_ns(len(periods) + 1) * 1e-9
    try:
        out = samples(rows, times, 1)
        common_mode = samples(rows, times, 2)
    except spice.SpiceError as error:
        raise FigureError(f"{label}: {error}") from error
    warm = len(WARM_PERIODS)
    fit = fit_transfer(out[warm:], [value for value, _ in periods[warm:]],
                       [bit for _, bit in periods[warm:]])
    judge(label, fit, common_mode[warm:])
    return fit, float(np.max(np.abs(out[warm:])))


# ---- Spectra ---------------------------------------------------------------


def sweep_hz() -> np.ndarray:
    return NOISE_START_HZ * 10 ** (np.arange(NOISE_POINTS) / NOISE_PER_DECADE)


def spectrum(rows) -> list:
    """The rows (Hz, V/sqrt(Hz)) of one .noise sweep, checked against the sweep asked for.

    A negative, zero or nan density fails: the kit gives some devices negative
    thermal noise, which would read low or nan here.
    """
    try:
        data = np.array(rows, dtype=float)
    except (TypeError, ValueError) as error:
        raise FigureError("the noise spectrum is garbled") from error
    if data.ndim != 2 or data.shape != (NOISE_POINTS, 2):
        raise FigureError(f"the noise spectrum has shape {data.shape}, expected "
                          f"({NOISE_POINTS}, 2)")
    frequency, density = data[:, 0], data[:, 1]
    if not np.allclose(frequency, sweep_hz(), rtol=1e-6):
        raise FigureError("the noise spectrum's frequencies are not the sweep asked for")
    bad = ~np.isfinite(density) | (density <= 0)
    if np.any(bad):
        at = frequency[np.argmax(bad)]
        raise FigureError(f"the noise spectrum holds {density[np.argmax(bad)]} V/sqrt(Hz) "
                          f"at {at:.4g} Hz")
    return [(float(f), float(d)) for f, d in zip(frequency, density)]


def band_power(rows, low: float = NOISE_START_HZ, high: float = NOISE_STOP_HZ) -> float:
    """Integral of density^2 from low to high, V^2, power law between the points."""
    data = np.array(spectrum(rows))
    frequency, power = data[:, 0], data[:, 1] ** 2
    if not frequency[0] * (1 - 1e-9) <= low < high <= frequency[-1] * (1 + 1e-9):
        raise FigureError(f"{low:g} to {high:g} Hz lies outside the sweep")
    total = 0.0
    for index in range(len(frequency) - 1):
        f0, f1 = frequency[index], frequency[index + 1]
        start, stop = max(f0, low), min(f1, high)
        if stop <= start:
            continue
        slope = math.log(power[index + 1] / power[index]) / math.log(f1 / f0)
        level = power[index] * (start / f0) ** slope
        ratio = stop / start
        if abs(slope + 1) < 1e-9:
            total += level * start * math.log(ratio)
        else:
            total += level * start * (ratio ** (slope + 1) - 1) / (slope + 1)
    return total


def ktc_v2(capacitance_f: float, temp_c: float) -> float:
    """2kT/C, the differential sampled noise of two capacitors of C."""
    return 2 * sizing.BOLTZMANN * sizing.kelvin(temp_c) / capacitance_f


# ---- Runs ------------------------------------------------------------------

KINDS = ("transfer",) + PHASES
TIMEOUT_S = {"transfer": 3600, "phase1": 600, "phase2": 600}


@dataclass(frozen=True)
class Run:
    date: str
    commit: str
    changed: tuple                      # inputs that differ from the commit
    netlists: tuple
    digests: tuple                      # sha256 of each netlist as read
    schematic: bool
    corners: tuple
    jobs: int
    seconds: float


def simulate(kind: str, label: str, text: str, corner: spice.Corner, folder=None,
             periods=None) -> tuple:
    """(figures, seconds) of one ngspice run; periods replaces the transfer run's plan."""
    begin = time.perf_counter()
    if kind == "transfer":
        figures = spice.run(transfer_deck(label, text, corner, periods), corner,
                            files=("transfer.txt",), folder=folder, timeout=TIMEOUT_S[kind])
    else:
        figures = noise(kind, label, text, corner, folder)
    return figures, time.perf_counter() - begin


def noise(phase: str, label: str, text: str, corner: spice.Corner, folder=None) -> dict:
    """A noise run from the starting values, and once more from ngspice's own
    where the first settles in a state the circuit cannot reach."""
    wanted = ("total_v", "sampling_f") if phase == "phase1" else ("total_v",)
    try:
        figures = spice.run(noise_deck(label, text, corner, phase), corner, wanted,
                            files=(f"{phase}.txt",), folder=folder, timeout=TIMEOUT_S[phase])
        physical(label, figures, corner)
        return figures
    except (spice.SpiceError, FigureError) as first:
        again = Path(folder) / "own_start" if folder else None
        try:
            figures = spice.run(noise_deck(label, text, corner, phase, start=False), corner,
                                wanted, files=(f"{phase}.txt",), folder=again,
                                timeout=TIMEOUT_S[phase])
            physical(label, figures, corner)
        except (spice.SpiceError, FigureError) as second:
            raise FigureError(f"{first}; from ngspice's own start: {second}") from second
    return {**figures, OWN_START: 1.0}


def assemble(label: str, corner: str, runs: dict) -> Figures:
    """The figures of one integrator at one corner from its three runs by kind."""
    try:
        fit, swing = transfer(label, runs["transfer"][0]["transfer.txt"])
        spectra = {phase: spectrum(runs[phase][0][f"{phase}.txt"]) for phase in PHASES}
    except FigureError as error:
        raise FigureError(f"{label} at {corner}: {error}") from error
    totals = {phase: float(runs[phase][0]["total_v"]) for phase in PHASES}
    for phase in PHASES:
        own = math.sqrt(band_power(spectra[phase]))
        if not abs(own / totals[phase] - 1) <= TOTAL_TOLERANCE:
            raise FigureError(f"{label} at {corner}: {phase} integrates to {own:.6g} V rms, "
                              f"ngspice's onoise_total to {totals[phase]:.6g} V")
    sampling = float(runs["phase1"][0]["sampling_f"]) * 1e12
    if not sampling > 0:
        raise FigureError(f"{label} at {corner}: the .ac point reads Cs = {sampling} pF")
    restarted = tuple(phase for phase in PHASES if OWN_START in runs[phase][0])
    return Figures(label, corner, fit, swing, sampling, spectra, totals,
                   sum(seconds for _, seconds in runs.values()), restarted)


def run_all(texts: dict, corners: list, jobs: int, keep=None) -> dict:
    """Figures of every integrator at every corner, (label, corner) -> Figures.

    The transients take most of the time, so they are started first. Every
    failure is reported, not only the first.
    """
    tasks = [(kind, label, item) for kind in KINDS for label in texts for item in corners]
    with ThreadPoolExecutor(max_workers=jobs) as pool:
        futures = {task: pool.submit(simulate, task[0], task[1], texts[task[1]], task[2],
                                     Path(keep) / task[1] / task[2].name / task[0]
                                     if keep else None)
                   for task in tasks}
        failures, done = [], {}
        for (kind, label, item), future in futures.items():
            try:
                done[kind, label, item.name] = future.result()
            except (spice.SpiceError, FigureError, OSError) as error:
                failures.append(f"{label} {kind} at {item.name}: {error}")
    if failures:
        raise FigureError("; ".join(failures))
    results = {}
    for label in texts:
        for item in corners:
            runs = {kind: done[kind, label, item.name] for kind in KINDS}
            results[label, item.name] = assemble(label, item.name, runs)
    return results


# ---- Run record ------------------------------------------------------------


def git(*args) -> str:
    try:
        result = subprocess.run(["git", *args], cwd=ROOT, capture_output=True, text=True,
                                timeout=60)
    except (OSError, subprocess.TimeoutExpired) as error:
        raise FigureError(f"git {' '.join(args)}: {error}") from error
    if result.returncode:
        raise FigureError(f"git {' '.join(args)}: {result.stderr.strip()}")
    return result.stdout


def commit_of(paths: list) -> tuple:
    """(short hash of HEAD, the paths among these that differ from it or are not in it)."""
    head = git("rev-parse", "--short", "HEAD").strip()
    relative = [str(Path(path).resolve().relative_to(ROOT)) for path in paths]
    status = git("status", "--porcelain", "--untracked-files=all", "--", *relative)
    changed = sorted({line[3:].strip() for line in status.splitlines() if line.strip()})
    return head, tuple(changed)


def digest(text: str) -> str:
    """The first 12 digits of the sha256 of a netlist as it was read."""
    return hashlib.sha256(text.encode()).hexdigest()[:12]


# ---- doc/integrators.toml --------------------------------------------------


def toml_number(value: float) -> str:
    """A TOML float to six significant digits; nan and inf are refused."""
    if not math.isfinite(value):
        raise FigureError(f"{value} cannot stand in doc/integrators.toml")
    text = f"{value:.6g}"
    return text if any(mark in text for mark in ".e") else text + ".0"


def toml_string(value: str) -> str:
    return '"' + value.replace("\\", "\\\\").replace('"', '\\"') + '"'


def toml_text(run: Run, results: dict) -> str:
    digests = ", ".join(toml_string(value) for value in run.digests)
    lines = [f"# Generated by {GENERATOR}; do not edit",
             "# Full-period transfer and noise of both integrators at every corner, for the",
             "# loop model. The transfer is out[n+1] = p out[n] + a vin[n] - h (2 bit[n] - 1)",
             "# vref + c, all differential. Each spectrum is rows of (Hz, V/sqrt(Hz)), phase1",
             "# across both sampling capacitors and phase2 at the output. doc/integrators.rst",
             "# describes the runs.",
             "",
             "[run]",
             f"date       = {toml_string(run.date)}",
             f"commit     = {toml_string(run.commit)}",
             f"changed    = [{', '.join(toml_string(item) for item in run.changed)}]",
             f"netlist    = {toml_string('schematic' if run.schematic else 'extracted')}",
             f"netlists   = [{', '.join(toml_string(item) for item in run.netlists)}]",
             f"sha256     = [{digests}]",
             f"corners    = [{', '.join(toml_string(item) for item in run.corners)}]",
             f"vref_v     = {toml_number(VREF)}",
             f"seconds    = {toml_number(run.seconds)}",
             ""]
    for label in LABELS:
        a, h = DESIGN[label]
        capacitors = CAPACITORS_PF[label]
        lines += [f"[{label}]",
                  f"a_design   = {toml_number(a)}",
                  f"h_design   = {toml_number(h)}"]
        lines += [f"{name.lower()}_pf{' ' * (7 - len(name))}= {toml_number(value)}"
                  for name, value in capacitors.items()]
        lines.append("")
        for corner in run.corners:
            item = results[label, corner]
            fit = item.fit
            lines += [f"[{label}.{corner}]",
                      f"p           = {toml_number(fit.p)}",
                      f"a           = {toml_number(fit.a)}",
                      f"h           = {toml_number(fit.h)}",
                      f"c_mv        = {toml_number(fit.c * 1e3)}",
                      f"residual_mv = {toml_number(fit.residual_mv)}",
                      f"periods     = {fit.periods}",
                      f"swing_v     = {toml_number(item.swing_v)}",
                      f"sampling_pf = {toml_number(item.sampling_pf)}"]
            for phase in PHASES:
                lines.append(f"{phase}_v_rms = {toml_number(item.rms(phase))}")
            restarts = ", ".join(toml_string(phase) for phase in item.own_start)
            lines.append(f"own_start   = [{restarts}]")
            for phase in PHASES:
                lines.append(f"{phase} = [")
                lines += [f"  [{toml_number(frequency)}, {toml_number(density)}],"
                          for frequency, density in item.spectra[phase]]
                lines.append("]")
            lines.append("")
    return "\n".join(lines)


# ---- doc/integrators.rst ---------------------------------------------------


def paragraph(text: str) -> list:
    return textwrap.wrap(" ".join(text.split()), WIDTH) + [""]


def joined(items: list) -> str:
    items = list(items)
    return items[0] if len(items) == 1 else ", ".join(items[:-1]) + " and " + items[-1]


def levels(values) -> str:
    return joined([f"{value:g}" for value in values])


def report(run: Run, results: dict) -> str:
    kind = "schematic" if run.schematic else "extracted"
    command = f"python3 {GENERATOR}" + (" --schematic" if run.schematic else "")
    title = "Integrator figures for the loop model"
    windows = CLOCK.windows(INPUTS)

    def spell(name: str) -> str:
        start, end = windows[name]
        return f"{start:.2f} to {end:.2f} ns"

    lines = [f".. Generated by {command}; do not edit", "", title, "=" * len(title), ""]
    lines += paragraph(
        "integrator1 and integrator2 are the fully differential switched-capacitor "
        "integrators of the first stage (modulator/integrator.py). Each samples onto the "
        "bottom plates of its sampling capacitors in phi1 while the top plates are held at "
        "VCMI, and in phi2 the bottom plates take the reference by the bit while the top "
        "plates join the OTA's summing node, so the charge moves onto Ci. Integrator 1 "
        "samples the input on Cs1 and takes the reference on the same capacitor. "
        "Integrator 2 samples integrator 1's output on Cs2 and takes the reference on its "
        "own Cr2.")
    lines += paragraph(
        "The behavioural loop (modulator/loop.py) takes from each integrator its "
        "full-period transfer and the noise of both phases, at every corner of the "
        "specification. Both are given below, and doc/integrators.toml holds the same "
        "figures with the noise spectra.")

    # run
    lines += sizing.section(1, "Run")
    source = ("the schematics that modulator/integrator.py writes" if run.schematic else
              "the netlists that ``signoff extract signoff/stage1.toml integrator1 "
              "integrator2`` writes from the drawn layouts")
    lines += paragraph(
        f"Every figure below comes from the run of ``{command}`` listed here, on {source}. "
        f"Each ngspice run uses one thread.")
    changed = (f", with local changes to {joined(run.changed)}" if run.changed
               else ", with no local changes to its inputs")
    rows = [["date", run.date], ["commit", run.commit + changed]]
    rows += [[f"{label} netlist", f"{name}, sha256 {value}"]
             for label, name, value in zip(LABELS, run.netlists, run.digests)]
    rows += [["corners", f"{joined(run.corners)} (signoff/stage1.limits.toml)"],
             ["ngspice runs", f"{len(KINDS) * len(LABELS) * len(run.corners)}, "
                              f"{run.jobs} at a time"],
             ["run time", f"{run.seconds:.0f} s"]]
    lines += sizing.table(["item", "value"], rows)

    # design values
    lines += sizing.section(2, "Design values")
    lines += paragraph(
        "The design's capacitors and coefficients are below. a is the share of the input "
        "and h that of the reference that one period adds to the output. The kit's "
        "cap_mim_m3_1 adds 0.15 um to each side of a unit, so every capacitor is about 6 % "
        "larger than its nominal value, and the ratios hold.")
    rows = []
    for label in LABELS:
        a, h = DESIGN[label]
        caps = ", ".join(f"{name} {value:g}" for name, value in CAPACITORS_PF[label].items())
        rows.append([label, caps, f"{a:.4f}", f"{h:.4f}"])
    lines += sizing.table(["integrator", "capacitors (pF)", "a", "h"], rows)

    # transfer
    lines += sizing.section(3, "Full-period transfer")
    period = period_ns()
    lines += paragraph(
        f"Each integrator runs one transient a corner with four ideal phases, as "
        f"benches/settle.sp drives them from modulator/phases.py. Of each {period:.2f} ns "
        f"period, phi1e lasts from {spell('phi1e')}, phi1 from {spell('phi1')}, phi2e "
        f"from {spell('phi2e')} and phi2 from {spell('phi2')}, and every edge takes "
        f"{CLOCK.edge_ns:g} ns. RP and RN are phi2 with and without the bit, and phi1 and "
        f"phi1e are on from the start. The run starts from the operating point, with a "
        f"largest time step of {STEP_NS:g} ns and a relative tolerance (reltol) of "
        f"1e{round(math.log10(RELTOL))}, and two periods "
        f"with no input, the first with the bit 1 and the second with the bit 0, come "
        f"before the fitted ones.")
    lines += paragraph(
        f"From each of three starting outputs ({levels(START_LEVELS_V['integrator1'])} V "
        f"for integrator 1, {levels(START_LEVELS_V['integrator2'])} V for integrator 2), "
        f"each of nine differential inputs from {min(INPUT_LEVELS_V):g} to "
        f"{max(INPUT_LEVELS_V):g} V about VCM runs for one period with the bit 1 and for "
        f"one with the bit 0. Each such period is followed by its mirror, the opposite "
        f"input and bit, which brings the output back to where it started, and one period "
        f"moves the output from one starting level to the next. The output is sampled "
        f"between the fall of phi1 and the rise of phi2e, and every period is fitted by "
        f"least squares to "
        f"out[n+1] = p out[n] + a vin[n] - h (2 bit[n] - 1) {VREF:g} V + c, all "
        f"differential. The largest residual of the fit stands for the nonlinearity, and "
        f"the output range is the largest sampled output of either sign.")
    lines += paragraph(
        f"Each output carries the next stage's input as a load, "
        f"{LOAD_PF['integrator1']:g} pF on integrator 1 (Cs2 and wiring) and "
        f"{LOAD_PF['integrator2']:g} pF on integrator 2 (the comparator and wiring). A "
        f"{HOLD_OHM / 1e9:g} GOhm path with VCM - VCMI in series lies across each Ci and sets "
        f"the operating point. It adds no noise, and it takes 1.6e-5 of the output a period "
        f"or less. A run whose "
        f"output common mode lies more than {COMMON_MODE_LIMIT_V * 1e3:g} mV from VCM at a "
        f"sample, or whose a or h is under half its design value, is a failed run. The "
        f"figures of both integrators at every corner are below.")
    rows = []
    for label in LABELS:
        for corner in run.corners:
            item = results[label, corner]
            fit = item.fit
            rows.append([label, corner, f"{fit.p:.6f}", f"{fit.a:.5f}", f"{fit.h:.5f}",
                         f"{fit.c * 1e3:.3f}", f"{fit.residual_mv:.3f}",
                         f"{item.swing_v:.3f}"])
    lines += sizing.table(["integrator", "corner", "p", "a", "h", "c (mV)",
                           "largest residual (mV)", "output range (V)"], rows)

    # noise
    lines += sizing.section(4, "Noise")
    lines += paragraph(
        f"Each integrator runs one .noise sweep a phase and corner, from "
        f"{NOISE_START_HZ / 1e3:g} kHz to {NOISE_STOP_HZ / 1e9:g} GHz at "
        f"{NOISE_PER_DECADE} points a decade, flicker noise included, with its switch gates "
        f"held at DC. A {HOLD_HENRY / 1e9:g} GH inductor with VCM - VCMI in series lies across "
        f"each Ci, so the operating point has the summing nodes at VCMI, and it adds no "
        f"noise. In phase 1, P1 and P1E are on "
        f"and P2E, P2 and the reference switches are off. The sweep then reads the voltage "
        f"across the sampling capacitors, bottom minus top plate, side P less side N (Cs1, "
        f"or Cs2 alone in integrator 2), with the inputs as noise-free sources. In phase 2, "
        f"P2E, P2 and the reference switches of the bit 1 are on, and the sweep reads the "
        f"differential output. A run whose operating point holds a node outside the supply "
        f"or an output common mode more than {COMMON_MODE_LIMIT_V * 1e3:g} mV from VCM, as "
        f"the kit's xhigh_po body allows, runs once more without the starting values of "
        f"settle.sp, and fails if it does so again.{restarted(run, results)}")
    lines += paragraph(
        "Each rms value is the integral of its spectrum over the whole sweep, a power law "
        "between the points. Cs is the sampling capacitor of side P as the netlist holds "
        f"it, read by an .ac point at {CAPACITANCE_HZ / 1e6:g} MHz in phase 1 from the "
        "current that its top-plate switch returns to VCMI, and 2kT/Cs is the differential "
        "sampled noise that it sets. The phase-1 spectrum still falls past "
        f"{NOISE_STOP_HZ / 1e9:g} GHz, where the sweep stops, so its figure lies below "
        "2kT/Cs. The figures of both integrators at every corner are below.")
    rows = []
    for label in LABELS:
        for corner in run.corners:
            item = results[label, corner]
            temp = spice.corner(corner).temp
            ktc = math.sqrt(ktc_v2(item.sampling_pf * 1e-12, temp))
            rows.append([label, corner, f"{item.sampling_pf:.4f}",
                         f"{item.rms('phase1') * 1e6:.1f}", f"{ktc * 1e6:.1f}",
                         f"{item.rms('phase2') * 1e6:.1f}"])
    lines += sizing.table(["integrator", "corner", "Cs (pF)", "phase 1 (uV rms)",
                           "2kT/Cs (uV rms)", "phase 2 (uV rms)"], rows)
    return "\n".join(lines).rstrip() + "\n"


def restarted(run: Run, results: dict) -> str:
    """A sentence naming the noise runs that started from ngspice's own values, if any."""
    names = [f"{label} {phase.replace('phase', 'phase ')} at {corner}"
             for label in LABELS for corner in run.corners
             for phase in results[label, corner].own_start]
    if not names:
        return " Every noise run below started from those values."
    return f" The noise runs of {joined(names)} started from ngspice's own values."


# ---- Command ---------------------------------------------------------------


def main(argv=None) -> int:
    parser = argparse.ArgumentParser(description="Full-period transfer and noise of both "
                                     "integrators at every corner, into doc/integrators.toml "
                                     "and doc/integrators.rst")
    parser.add_argument("--schematic", action="store_true",
                        help="run the schematics in views/spice (default: build/extracted)")
    parser.add_argument("--jobs", type=int, default=JOBS, metavar="N",
                        help=f"ngspice runs at a time, one thread each (default {JOBS})")
    parser.add_argument("--keep", metavar="FOLDER", default=KEEP,
                        help=f"keep each run's deck and log here (default {KEEP})")
    parser.add_argument("--toml", default=TOML, help=f"machine-readable figures ({TOML})")
    parser.add_argument("--rst", default=RST, help=f"report ({RST})")
    args = parser.parse_args(argv)
    if args.jobs < 1:
        parser.error("--jobs must be 1 or more")
    begin = time.perf_counter()
    try:
        paths = {label: netlist_path(label, args.schematic) for label in LABELS}
        texts = {label: read_netlist(label, path) for label, path in paths.items()}
        corners = spice.corners()
        commit, changed = commit_of(list(paths.values()) + [Path(__file__), ROOT / "modulator"])
        folder = Path(args.keep) / ("schematic" if args.schematic else "extracted")
        results = run_all(texts, corners, args.jobs, ROOT / folder)
        run = Run(datetime.date.today().isoformat(), commit, changed,
                  tuple(str(path.relative_to(ROOT)) for path in paths.values()),
                  tuple(digest(texts[label]) for label in paths), args.schematic,
                  tuple(item.name for item in corners), args.jobs, time.perf_counter() - begin)
        toml = toml_text(run, results)
        tomllib.loads(toml)
        rst = report(run, results)
        (ROOT / args.toml).write_text(toml)
        (ROOT / args.rst).write_text(rst)
    except (FigureError, spice.SpiceError, OSError, tomllib.TOMLDecodeError) as error:
        print(f"integrator_figures: {error}", file=sys.stderr)
        return 1
    for (label, corner), item in results.items():
        fit = item.fit
        print(f"{label} {corner}: p {fit.p:.6f} a {fit.a:.5f} h {fit.h:.5f} "
              f"c {fit.c * 1e3:.3f} mV residual {fit.residual_mv:.3f} mV, "
              f"Cs {item.sampling_pf:.4f} pF, phase 1 {item.rms('phase1') * 1e6:.1f} uV, "
              f"phase 2 {item.rms('phase2') * 1e6:.1f} uV rms, {item.seconds:.0f} s")
    print(f"wrote {args.toml} and {args.rst} in {run.seconds:.0f} s")
    return 0


if __name__ == "__main__":
    sys.exit(main())
