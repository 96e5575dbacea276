# ----------------------------------------------------------------------------
# sample_post.py          Sampling error and switch voltages of both integrators
# ----------------------------------------------------------------------------

import os
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

BENCHES = Path(__file__).resolve().parent
sys.path.insert(0, str(BENCHES.parent))
sys.path.insert(0, str(BENCHES))

import sample_deck as deck  # noqa: E402
from modulator.integrator import Integrator  # noqa: E402

# nfet_01v8 and pfet_01v8: the kit's documentation (SkyWater SKY130 PDK,
# device details, 1.8V NMOS FET and 1.8V PMOS FET) gives 0 to 1.95 V of VDS
# and VGS as the range where their models are valid; the gate-drain voltage
# is held to the same figure.
RATING_V = 1.95
LEVEL_TOLERANCE_V = 1e-6        # input read against the planned level
MEASURED = ("cs1", "cs2")       # the capacitors of sample_error_pct


class BenchError(RuntimeError):
    """The transient is missing, garbled, short, or not the generator's deck."""


@dataclass(frozen=True)
class Capacitor:
    name: str                   # i1_cs1P
    kind: str                   # cs1, cs2, cr2
    bottom: str                 # deck nets
    top: str
    source: str
    vcmi: str


@dataclass(frozen=True)
class Device:
    name: str                   # i1_s1nP, i1_s1eP_dummy
    source: str
    drain: str
    gate: str


@dataclass(frozen=True)
class Sample:
    capacitor: str
    kind: str
    period: int
    level_v: float              # what the capacitor sampled
    from_v: float               # its bottom plate at the start of phi1
    error_pct: float


@dataclass(frozen=True)
class Stress:
    device: str
    vgs_v: float
    vgd_v: float
    vds_v: float


# ---- The bench's capacitors and devices ------------------------------------


def capacitors() -> list:
    found = []
    for label in deck.INTEGRATORS:
        prefix = deck.PREFIXES[label]
        for role, nets in deck.CAPACITORS[label].items():
            bottom, top, source = (deck.deck_net(label, net) for net in nets)
            found.append(Capacitor(f"{prefix}_{role}", role[:3], bottom, top, source,
                                   deck.deck_net(label, "VCMI")))
    return found


def devices() -> list:
    """Each switch and its dummy, with source and drain as the S and D ports.
    A dummy has its gate on GD and both channel ends on S."""
    found = []
    for label in deck.INTEGRATORS:
        prefix = deck.PREFIXES[label]
        for role, (_, ports) in Integrator(label).switch_roles().items():
            net = {port: deck.deck_net(label, name) for port, name in ports.items()}
            found.append(Device(f"{prefix}_{role}", net["S"], net["D"], net["G"]))
            if "GD" in net:
                found.append(Device(f"{prefix}_{role}_dummy", net["S"], net["S"], net["GD"]))
    return found


# ---- Reading ---------------------------------------------------------------


def read(path: Path) -> dict:
    """Columns of a wrdata file written with wr_vecnames, by name; time in ns."""
    if not path.is_file():
        raise BenchError(f"ngspice wrote no {path.name} in {path.parent}")
    with path.open() as handle:
        names = handle.readline().split()
        try:
            data = np.loadtxt(handle, ndmin=2)
        except ValueError as error:
            raise BenchError(f"{path.name} is garbled: {error}") from None
    if not names or names[0] != "time" or len(set(names)) != len(names):
        raise BenchError(f"{path.name} does not start with a header of distinct names "
                         f"from time")
    if data.shape[0] < 2 or data.shape[1] != len(names):
        raise BenchError(f"{path.name} holds {data.shape[0]} rows of {data.shape[1]} values "
                         f"under {len(names)} names")
    if not np.all(np.isfinite(data)):
        row = int(np.nonzero(~np.all(np.isfinite(data), axis=1))[0][0])
        raise BenchError(f"{path.name} holds a value that is not finite in row {row + 2}")
    if np.any(np.diff(data[:, 0]) <= 0):
        raise BenchError(f"{path.name}: time does not rise")
    table = dict(zip(names, data.T))
    table["time"] = table["time"] * 1e9
    return table


def voltage(table: dict, net: str) -> np.ndarray:
    if net == "0":
        return np.zeros_like(table["time"])
    name = f"v({net})"
    if name not in table:
        raise BenchError(f"{deck.DATA_FILE} has no column {name}")
    return table[name]


def value_at(table: dict, net: str, time_ns: float) -> float:
    return float(np.interp(time_ns, table["time"], voltage(table, net)))


def check_span(table: dict, instants_ns: list):
    time = table["time"]
    for instant in instants_ns:
        if not time[0] <= instant <= time[-1]:
            raise BenchError(f"the transient runs from {time[0]:.6g} to {time[-1]:.6g} ns "
                             f"and misses the sampling instant at {instant:.6g} ns")


def check_levels(table: dict, plan: deck.Plan):
    """The inputs at every sampling instant are the generator's levels."""
    for label in deck.INTEGRATORS:
        levels = plan.sequences[label].levels_mv
        for period, instant in enumerate(plan.instants_ns(), 1):
            for port, level in (("INP", levels[period]), ("INN", 2 * deck.VCM_MV - levels[period])):
                net = deck.deck_net(label, port)
                found = value_at(table, net, instant)
                if abs(found - level / 1e3) > LEVEL_TOLERANCE_V:
                    raise BenchError(f"{net} is {found:.6g} V in period {period}, not "
                                     f"{level / 1e3:g} V: sample.sp is not what "
                                     f"benches/sample_deck.py writes")


# ---- Figures ---------------------------------------------------------------


def sample_errors(table: dict, instants_ns: list, parts: list) -> list:
    """Each capacitor's charge error where P1E starts to fall in each period,
    in percent of the differential reference."""
    check_span(table, instants_ns)
    found = []
    for part in parts:
        for period, instant in enumerate(instants_ns, 1):
            level = value_at(table, part.source, instant)
            held = value_at(table, part.bottom, instant) - value_at(table, part.top, instant)
            wanted = level - value_at(table, part.vcmi, instant)
            start = instant - deck.sampling_instant_ns(0)
            found.append(Sample(part.name, part.kind, period, level,
                                value_at(table, part.bottom, start),
                                100 * (held - wanted) / deck.FULL_SCALE_V))
    return found


def worst(samples: list, kinds) -> Sample:
    """The sample of largest error magnitude; the first of equals."""
    chosen = [sample for sample in samples if sample.kind in kinds]
    if not chosen:
        raise BenchError(f"no sample of {', '.join(kinds)}")
    return max(chosen, key=lambda sample: abs(sample.error_pct))


def stresses(table: dict, parts: list) -> list:
    """Largest |Vgs|, |Vgd| and |Vds| of each device over the whole transient."""
    found = []
    for part in parts:
        gate, source, drain = (voltage(table, net) for net in (part.gate, part.source,
                                                               part.drain))
        found.append(Stress(part.name, float(np.max(np.abs(gate - source))),
                            float(np.max(np.abs(gate - drain))),
                            float(np.max(np.abs(drain - source)))))
    return found


def overstressed(found: list, rating_v: float = RATING_V) -> list:
    reasons = []
    for stress in found:
        for name, value in (("Vgs", stress.vgs_v), ("Vgd", stress.vgd_v), ("Vds", stress.vds_v)):
            if value > rating_v:
                reasons.append(f"{stress.device} reaches |{name}| = {value:.6g} V, over the "
                               f"{rating_v:g} V rating")
    return reasons


def report(samples: list, found: list) -> list:
    """The printed lines, worst first."""
    overall = worst(samples, MEASURED)
    lines = [f"sample_error_pct = {abs(overall.error_pct):.6g}",
             f"sample_level_v = {overall.level_v:.6g}",
             f"sample_from_v = {overall.from_v:.6g}"]
    for kind in ("cs1", "cs2", "cr2"):
        lines.append(f"{kind}_error_pct = {abs(worst(samples, (kind,)).error_pct):.6g}")
    largest = max(found, key=lambda stress: max(stress.vgs_v, stress.vgd_v, stress.vds_v))
    lines.append(f"switch_max_v = {max(largest.vgs_v, largest.vgd_v, largest.vds_v):.6g}")
    for stress in found:
        for name, value in (("vgs", stress.vgs_v), ("vgd", stress.vgd_v), ("vds", stress.vds_v)):
            lines.append(f"{stress.device}_{name}_v = {value:.6g}")
    return lines


def measure(folder: Path, plan: deck.Plan = None) -> tuple:
    """(samples, stresses) of a run's folder."""
    table = read(folder / deck.DATA_FILE)
    plan = plan or deck.bench_plan()
    samples = sample_errors(table, plan.instants_ns(), capacitors())
    check_levels(table, plan)
    return samples, stresses(table, devices())


def main() -> int:
    if not os.environ.get("SIGNOFF_DIR"):
        print("sample_post: SIGNOFF_DIR is not set", file=sys.stderr)
        return 1
    try:
        samples, found = measure(Path(os.environ["SIGNOFF_DIR"]))
    except BenchError as error:
        print(f"sample_post: failed run, not a figure: {error}", file=sys.stderr)
        return 1
    reasons = overstressed(found)
    if reasons:
        print(f"sample_post: failed run, not a figure: {'; '.join(reasons)}", file=sys.stderr)
        return 1
    print("\n".join(report(samples, found)))
    return 0


if __name__ == "__main__":
    sys.exit(main())
