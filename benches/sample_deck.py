# ----------------------------------------------------------------------------
# sample_deck.py          Writes the sampling bench of both integrators
# ----------------------------------------------------------------------------

import sys
from dataclasses import dataclass
from functools import lru_cache
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))           # this tree's modulator, not an installed copy

from modulator.integrator import Integrator  # noqa: E402
from modulator.loop import Loop, peak_sndr  # noqa: E402
from modulator.ota import START_V  # noqa: E402
from modulator.sizing import Inputs  # noqa: E402

DECK = ROOT / "benches" / "sample.sp"
DATA_FILE = "sample.txt"

# ---- Timing: 19.2 MHz with the gap, lead and edges of benches/settle.sp ----

PERIOD_NS = 52.0833333          # the stage's clock: phi1 lasts half of it
HALF_NS = PERIOD_NS / 2
SHORT_NS = 8.0                  # the bench's phi2: the bottom plates reach their references
BENCH_NS = HALF_NS + SHORT_NS
GAP_NS = 1.0
LEAD_NS = 1.0
EDGE_NS = 0.1
STEP_NS = 0.1                   # largest time step

# ---- Levels ----------------------------------------------------------------

INPUTS = Inputs()
VCM_MV = round(1e3 * INPUTS.vcm_v)
VCMI_MV = round(1e3 * INPUTS.vcmi_v)
VREFP_MV = round(1e3 * (INPUTS.vcm_v + INPUTS.vref_v / 2))
VREFN_MV = round(1e3 * (INPUTS.vcm_v - INPUTS.vref_v / 2))
FULL_SCALE_V = INPUTS.vref_v            # differential reference
LEVEL_STEP_MV = 50
CS1_LEVELS_MV = tuple(range(450, 1351, LEVEL_STEP_MV))

INTEGRATORS = ("integrator1", "integrator2")
INSTANCES = {"integrator1": "xi1", "integrator2": "xi2"}
PREFIXES = {"integrator1": "i1", "integrator2": "i2"}

# Capacitor: (bottom, top, input) nets of the cell
CAPACITORS = {
    "integrator1": {"cs1P": ("BOTP", "TOPP", "INP"), "cs1N": ("BOTN", "TOPN", "INN")},
    "integrator2": {"cs2P": ("BOTP", "TOPP", "INP"), "cs2N": ("BOTN", "TOPN", "INN"),
                    "cr2P": ("BOTRP", "TOPP", "VCM"), "cr2N": ("BOTRN", "TOPN", "VCM")},
}


# ---- Nets ------------------------------------------------------------------


def deck_net(label: str, net: str) -> str:
    """The deck's name for a net of an integrator: ground, the shared supply,
    the integrator's own top-level net for a port, or the probe of an inner net."""
    if net == "AVSS":
        return "0"
    if net == "AVDD":
        return "avdd"
    if net in Integrator(label).ports():
        return f"{PREFIXES[label]}_{net.lower()}"
    return f"{INSTANCES[label]}.{net.lower()}"


def probed_nets(label: str) -> list:
    """Every net of the capacitors and switches, in a fixed order, ground left out."""
    nets = []
    for bottom, top, source in CAPACITORS[label].values():
        nets += [bottom, top, source]
    for _, ports in Integrator(label).switch_roles().values():
        nets += list(ports.values())
    found = []
    for net in nets:
        name = deck_net(label, net)
        if name != "0" and name not in found:
            found.append(name)
    return found


def column(name: str) -> str:
    return f"v({name})"


# ---- Sequence --------------------------------------------------------------


@dataclass(frozen=True)
class Sequence:
    """INP level (mV) and bit of each period of one integrator; period 0 is
    the warm-up. Bit 1 puts VREFP on side P in that period's phi2."""

    levels_mv: tuple
    bits: tuple
    outputs_v: tuple                    # ideal differential output after each period


def ideal_step(label: str, level_mv: int, bit: int) -> float:
    """Change of the ideal differential output in one period, V."""
    loop = Loop()
    difference = 2 * (level_mv - VCM_MV) / 1e3
    reference = FULL_SCALE_V if bit else -FULL_SCALE_V
    if label == "integrator1":
        return loop.a1 * (difference - reference)
    return loop.g2 * difference - loop.h2 * reference


def paired(label: str, levels_mv) -> Sequence:
    """Each level once on side P, with its mirror about VCM on side N, after a
    warm-up period.

    A level and its mirror stand in two consecutive periods that follow phi2
    with one bit, so that each level is sampled on one side from VREFP and on
    the other from VREFN: side P comes from VREFP when side N comes from
    VREFN. Their differential inputs cancel over the two periods, and the bit
    before each pair alternates, so the ideal output returns to where it was.
    VCM, its own mirror, takes one period. The levels must stand in mirrored
    pairs about VCM.
    """
    lows = sorted(level for level in levels_mv if level < VCM_MV)
    highs = sorted((level for level in levels_mv if level > VCM_MV), reverse=True)
    if [2 * VCM_MV - level for level in lows] != highs:
        raise ValueError(f"levels {levels_mv} do not stand in mirrored pairs about "
                         f"{VCM_MV} mV")
    # The warm-up samples, with bit 0, the level that moves the ideal output
    # least. After bit 0 a pair starts with its low level, after bit 1 with its
    # high one, so the first period's step is the small one.
    warm = min(levels_mv, key=lambda level: (round(abs(ideal_step(label, level, 0)), 9), level))
    levels, bits = [warm], [0]
    for low in lows:
        bit = bits[-1]
        pair = (low, 2 * VCM_MV - low)
        levels += list(pair if bit == 0 else pair[::-1])
        bits += [bit, 1 - bit]
    if VCM_MV in levels_mv:
        levels.append(VCM_MV)
        bits.append(1 - bits[-1])
    output, outputs = 0.0, []
    for level, bit in zip(levels, bits):
        output += ideal_step(label, level, bit)
        outputs.append(output)
    return Sequence(tuple(levels), tuple(bits), tuple(outputs))


@lru_cache(maxsize=1)
def first_swing_v() -> tuple:
    """(peak amplitude in dBFS, integrator 1's differential swing there, V)
    of the ideal behavioural loop."""
    loop = Loop()
    _, amplitude = peak_sndr(loop)
    return amplitude, loop.record(amplitude).swing_first


def cs2_levels_mv(swing_v: float) -> tuple:
    """50 mV steps over VCM +- half the swing, rounded outward."""
    half_mv = 1e3 * swing_v / 2
    low = int((VCM_MV - half_mv) // LEVEL_STEP_MV) * LEVEL_STEP_MV
    high = -int(-(VCM_MV + half_mv) // LEVEL_STEP_MV) * LEVEL_STEP_MV
    return tuple(range(low, high + 1, LEVEL_STEP_MV))


@dataclass(frozen=True)
class Plan:
    sequences: dict                     # label -> Sequence
    amplitude_dbfs: float
    swing_v: float

    @property
    def periods(self) -> int:
        return len(self.sequences["integrator1"].levels_mv)

    def instants_ns(self) -> list:
        """P1E starting to fall in every period after the warm-up."""
        return [sampling_instant_ns(period) for period in range(1, self.periods)]

    @property
    def stop_ns(self) -> float:
        return (self.periods - 1) * BENCH_NS + HALF_NS


def sampling_instant_ns(period: int) -> float:
    return period * BENCH_NS + HALF_NS - GAP_NS - LEAD_NS


@lru_cache(maxsize=1)
def bench_plan() -> Plan:
    amplitude, swing = first_swing_v()
    second = cs2_levels_mv(swing)
    if len(second) != len(CS1_LEVELS_MV):
        raise ValueError(f"integrator 2's {len(second)} levels and integrator 1's "
                         f"{len(CS1_LEVELS_MV)} need runs of different lengths")
    return Plan({"integrator1": paired("integrator1", CS1_LEVELS_MV),
                 "integrator2": paired("integrator2", second)}, amplitude, swing)


# ---- Sources ---------------------------------------------------------------


def ns(value: float) -> str:
    return f"{value:.9f}".rstrip("0").rstrip(".") + "n"


def pwl(points: list) -> list:
    """PWL body lines from (time ns, value text) points."""
    words = [f"{ns(time)} {value}" for time, value in points]
    return ["+ " + "  ".join(words[index:index + 4]) for index in range(0, len(words), 4)]


def input_points(levels_mv: tuple, mirrored: bool) -> list:
    """Levels that change in the middle of phi2, while the input switches are open."""
    def text(level):
        return f"{(2 * VCM_MV - level if mirrored else level) / 1e3:g}"
    middle = (HALF_NS + BENCH_NS - GAP_NS) / 2
    points = [(0.0, text(levels_mv[0]))]
    for period in range(1, len(levels_mv)):
        if levels_mv[period] != levels_mv[period - 1]:
            change = (period - 1) * BENCH_NS + middle
            points += [(change, text(levels_mv[period - 1])),
                       (change + EDGE_NS, text(levels_mv[period]))]
    return points


def bit_points(bits: tuple, value: int, inverted: bool) -> list:
    """phi2 in the periods whose bit is value, as a PULSE would draw it."""
    low, high = ("{vdd}", "0") if inverted else ("0", "{vdd}")
    points = [(0.0, low)]
    for period, bit in enumerate(bits):
        if bit != value:
            continue
        start = period * BENCH_NS + HALF_NS + LEAD_NS
        end = (period + 1) * BENCH_NS - GAP_NS
        points += [(start, low), (start + EDGE_NS, high), (end, high), (end + EDGE_NS, low)]
    return points


PULSES = {
    "P1":   "pulse({vdd} 0 {half - gap} {edge} {edge} {off1} {bench})",
    "P1B":  "pulse(0 {vdd} {half - gap} {edge} {edge} {off1} {bench})",
    "P1E":  "pulse({vdd} 0 {half - gap - lead} {edge} {edge} {off1e} {bench})",
    "P1EB": "pulse(0 {vdd} {half - gap - lead} {edge} {edge} {off1e} {bench})",
    "P2":   "pulse(0 {vdd} {half + lead} {edge} {edge} {w2} {bench})",
    "P2B":  "pulse({vdd} 0 {half + lead} {edge} {edge} {w2} {bench})",
    "P2E":  "pulse(0 {vdd} {half} {edge} {edge} {w2e} {bench})",
    "P2EB": "pulse({vdd} 0 {half} {edge} {edge} {w2e} {bench})",
}
BITS = {"RP": (1, False), "RPB": (1, True), "RN": (0, False), "RNB": (0, True)}
SUPPLIES = {"VCM": "{vcm}", "VCMI": "{vcmi}", "VREFP": "{vrefp}", "VREFN": "{vrefn}"}


def integrator_lines(label: str, sequence: Sequence) -> list:
    cell = Integrator(label)
    prefix, instance = PREFIXES[label], INSTANCES[label]

    def net(port):
        return deck_net(label, port)

    lines = [f"* ---- {label} " + "-" * (70 - len(label)),
             f"I{prefix} avdd {net('IBIAS')} 10u"]
    for port, value in SUPPLIES.items():
        lines.append(f"V{prefix}{port.lower()} {net(port)} 0 {value}")
    for port, mirrored in (("INP", False), ("INN", True)):
        lines.append(f"V{prefix}{port.lower()} {net(port)} 0 pwl(")
        lines += pwl(input_points(sequence.levels_mv, mirrored)) + ["+ )"]
    for port in cell.ports():
        if port in PULSES:
            lines.append(f"V{prefix}{port.lower()} {net(port)} 0 {PULSES[port]}")
        elif port in BITS:
            lines.append(f"V{prefix}{port.lower()} {net(port)} 0 pwl(")
            lines += pwl(bit_points(sequence.bits, *BITS[port])) + ["+ )"]
    lines.append(f"X{instance[1:]} " + " ".join(net(port) for port in cell.ports()) + f" {label}")

    lines += ["* Outputs held at VCM for the operating point, as in benches/settle.sp",
              f"S{prefix}hp {net('OUTP')} {net('VCM')} hold 0 hold",
              f"S{prefix}hn {net('OUTN')} {net('VCM')} hold 0 hold",
              "* DC path across each Ci"]
    for side, summing in (("p", "sumn"), ("n", "sump")):
        lines += [f"R{prefix}d{side} {net('OUT' + side.upper())} {prefix}_rd{side} {{rpath}}",
                  f"V{prefix}d{side} {prefix}_rd{side} {instance}.{summing} {{vcm - vcmi}}"]
    return lines


def nodeset_lines() -> list:
    values = []
    for label, instance in INSTANCES.items():
        values += [f"v({deck_net(label, port)})={VCM_MV / 1e3:g}" for port in ("OUTP", "OUTN")]
        values += [f"v({instance}.{node})={VCMI_MV / 1e3:g}" for node in ("sump", "sumn")]
    for instance in INSTANCES.values():
        values += [f"v({instance}.xota.{node.lower()})={value:g}"
                   for node, value in START_V.items()]
    lines = [".nodeset " + " ".join(values[:3])]
    lines += ["+ " + " ".join(values[index:index + 3]) for index in range(3, len(values), 3)]
    return lines


def probe_columns() -> list:
    columns = []
    for label in INTEGRATORS:
        columns += [column(name) for name in probed_nets(label) if column(name) not in columns]
    return columns


def continued(first: str, words: list) -> list:
    lines = [f"{first} " + " ".join(words[:4])]
    lines += ["+ " + " ".join(words[index:index + 4]) for index in range(4, len(words), 4)]
    return lines


def save_lines() -> list:
    """Only the probed nets are kept, which spares the run most of its memory."""
    return continued("save", probe_columns())


def probe_lines() -> list:
    return continued(f"wrdata {DATA_FILE}", probe_columns())


# ---- Deck ------------------------------------------------------------------


def volts(millivolts: int) -> str:
    return f"{millivolts / 1e3:g}"


def deck_text(plan: Plan = None) -> str:
    plan = plan or bench_plan()
    first, second = (plan.sequences[label] for label in INTEGRATORS)
    cs1 = f"{volts(CS1_LEVELS_MV[0])} to {volts(CS1_LEVELS_MV[-1])} V"
    cs2 = f"{volts(min(second.levels_mv[1:]))} to {volts(max(second.levels_mv[1:]))} V"
    largest = max(abs(value) for sequence in (first, second) for value in sequence.outputs_v)
    supplies = (f"vcm={volts(VCM_MV)} vcmi={volts(VCMI_MV)} vrefp={volts(VREFP_MV)} "
                f"vrefn={volts(VREFN_MV)}")
    timing = (f"period={PERIOD_NS}n gap={GAP_NS:g}n lead={LEAD_NS:g}n edge={EDGE_NS:g}n "
              f"short={SHORT_NS:g}n")
    header = f"""\
* sample.sp: generated by benches/sample_deck.py; do not edit
*
* Charge of every sampling capacitor of integrator1 (xi1) and integrator2
* (xi2) at the end of phi1, and the terminal voltages of every switch, over
* {plan.periods - 1} periods after one warm-up period. Each integrator has its own
* sources and its own bit sequence on RP and RN. phi1 runs as the stage's
* 19.2 MHz clock draws it (modulator/phases.py), with the gap, lead and edges
* of benches/settle.sp: phi1e from 0 to T/2 - gap - lead and phi1 lead later
* at both edges. This is a run of the sampling phase: phi2 lasts {SHORT_NS:g} ns,
* long enough for every bottom plate to reach its reference (VREFP through
* 8 pMOS fingers, about 0.1 ns for Cs1), and the integrating phase is timed by
* benches/settle.sp. phi2e closes at T/2 and phi2 lead later, and both open
* before the next phi1. phi1 and phi1e are on at the operating point.
*
* Cs1 samples INP from {cs1} in {LEVEL_STEP_MV} mV steps, and INN = {volts(2 * VCM_MV)} V - INP.
* A level and its mirror about VCM follow each other after phi2 with one bit,
* so that every level is sampled once from VREFP, on one side, and once from
* VREFN, on the other; the bit before each pair alternates, and the ideal
* outputs stay within {largest:.2f} V differential.
*
* Cs2 samples integrator 1's swing. The ideal loop (modulator/loop.py) peaks
* at {plan.amplitude_dbfs:g} dBFS with the first output within {plan.swing_v:.3f} V differential,
* so its levels run from {cs2}, VCM +- half the swing rounded outward
* to {LEVEL_STEP_MV} mV. Its bottom plate comes from VCM, and Cr2 samples VCM from the
* reference that the previous bit chose. Inputs change in the middle of phi2.
*
* A 100 MOhm path with VCM - VCMI in series lies across each Ci, and each
* output is tied to VCM through 1 kOhm for the operating point and let go from
* 1 ns, as in benches/settle.sp. benches/sample_post.py reads {DATA_FILE}.

.param {supplies} rpath=100meg
.param {timing}
.param half={{period/2}} bench={{half + short}}
.param w2={{short - gap - lead - edge}} w2e={{short - gap - lead - edge}}
.param off1={{bench + lead - half + gap - edge}} off1e={{bench - half + gap + lead - 2*edge}}

* 10 TOhm from every node to ground keeps the matrix whole where a node between
* two xhigh_po segments loses its conductance in a Newton step (benches/psrr.sp).
* Steps of up to {STEP_NS:g} ns: on the extracted integrators at ss_cold this read the
* worst error and the largest switch voltage within 0.3 % and 2 mV of a run that
* took short steps through every edge (trtol=1), in 70 % of its time.
.option rshunt=1e13

Vdd avdd 0 {{vdd}}
Vhold hold 0 pwl(0 1 1n 1 1.1n 0)
.model hold sw(vt=0.5 vh=0.1 ron=1k roff=1e16)
"""
    lines = header.splitlines()
    for label in INTEGRATORS:
        lines += [""] + integrator_lines(label, plan.sequences[label])
    lines += ["", "* ---- Starting values: outputs at VCM, summing nodes at VCMI, and both OTAs'",
              "* inner nodes (modulator/ota.py, START_V) " + "-" * 35]
    lines += nodeset_lines()
    lines += ["", ".control"] + save_lines()
    lines += [f"tran {STEP_NS:g}n {ns(plan.stop_ns)} 0 {STEP_NS:g}n",
              "set wr_singlescale", "set wr_vecnames", "set numdgt=12"]
    lines += probe_lines() + [".endc", ".end"]
    return "\n".join(lines) + "\n"


def main() -> int:
    DECK.write_text(deck_text())
    print(f"wrote {DECK.relative_to(ROOT)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
