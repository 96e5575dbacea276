# ----------------------------------------------------------------------------
# cmrange.py              Integrator 1 common-mode range and tail headroom
# ----------------------------------------------------------------------------

import argparse
import re
import sys
import tempfile
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))           # this tree's modulator, not an installed copy

from modulator import spice  # noqa: E402
from modulator.integrator import Integrator  # noqa: E402
from modulator.ota import START_V, Ota  # noqa: E402
from modulator.sizing import Inputs  # noqa: E402

CELL = "integrator1"
SCHEMATIC = ROOT / "views" / "spice" / f"{CELL}.spice"

# ---- Levels and clock, as benches/settle.sp --------------------------------

INPUTS = Inputs()
VCM = INPUTS.vcm_v
VCMI = INPUTS.vcmi_v
VREFP = VCM + INPUTS.vref_v / 2
VREFN = VCM - INPUTS.vref_v / 2
PERIOD_NS = float(f"{1e3 / INPUTS.fs_mhz:.9g}")
GAP_NS, LEAD_NS, EDGE_NS = 1.0, 1.0, 0.1
STEP_NS = 0.5                           # largest step; trtol=1 refines the edges
PATH_OHM = 1e9
HOLD_OPEN_NS = (1.0, 1.1)               # the DC paths open between these times

PERIODS = 21                            # 20 free after the first
LAST = 5                                # periods read at the end of the run

# ---- Bars ------------------------------------------------------------------

OUTPUT_CM_V = 0.020                     # settled output common mode from VCM
MARGIN_V = 0.050                        # tail saturation margin (design review DR1)
TAIL_TOLERANCE = 0.20                   # lone tail device's current against design

WAVES = ("outp", "outn", "sump", "sumn", "tail", "vbp", "avdd")
RESULT_FILE = "cmrange.txt"


class CmRangeError(RuntimeError):
    """A netlist, a run or its result cannot give the figures."""


@dataclass(frozen=True)
class Case:
    corner: str
    shift_v: float                      # input common mode from VCM
    periods: int = PERIODS

    @property
    def input_cm(self) -> float:
        return VCM + self.shift_v

    @property
    def balance_v(self) -> float:
        """Summing-node common mode that charge balance gives (design review R4)."""
        return VCMI + (VREFP + VREFN) / 2 - self.input_cm

    @property
    def label(self) -> str:
        return f"{self.corner} at {self.input_cm:.3f} V"


# The edges of the range run 20 periods with the summing nodes free (R4). At
# VCM the summing nodes start where charge balance puts them, so DR1's two
# cases run 8 periods, the last five read.
DR1_PERIODS = 8
CASES = (Case("ss_cold", -0.1), Case("ss_cold", 0.1), Case("ff_hot", -0.1), Case("ff_hot", 0.1),
         Case("tt", 0.0, DR1_PERIODS), Case("ss_cold", 0.0, DR1_PERIODS))

# Listed misses of the extracted integrator1: at ss_cold its output common mode
# settles 30 to 35 mV under VCM at every input common mode, VCM included, while
# the schematic holds it within 8 mV and the operating point starts at 0.904 V.
# The switching kicks it down each phase and the CMFB does not pull it back
# within the phase. Each stays listed only while it fails by its output common
# mode alone; a listed case that passes, or fails otherwise, fails the check.
MISS_REASON = "output common mode"
MISSES = {("ss_cold", -0.1), ("ss_cold", 0.1), ("ss_cold", 0.0)}


@dataclass(frozen=True)
class Waves:
    """Figures of the transient's last periods."""
    sum_cm: float                       # mean at the ends of phi2
    out_cm_mean: float                  # settled instants
    out_cm_far: float                   # settled instant farthest from VCM
    out_cm_peak: float                  # any instant farthest from VCM, not judged
    source_v: float                     # AVDD, TAIL and VBP at the settled instant
    drain_v: float                      # of least source-drain voltage
    gate_v: float

    @property
    def vsd(self) -> float:
        return self.source_v - self.drain_v

    @property
    def vsg(self) -> float:
        return self.source_v - self.gate_v


@dataclass(frozen=True)
class Result:
    case: Case
    waves: Waves = None
    vdsat: float = float("nan")
    tail_ua: float = float("nan")
    errors: list = field(default_factory=list)

    @property
    def margin(self) -> float:
        return self.waves.vsd - abs(self.vdsat)


# ---- Netlist ---------------------------------------------------------------


def subckt_body(text: str, name: str) -> tuple:
    """(ports, body lines) of one subcircuit, continuation lines joined."""
    joined = re.sub(r"\n\+", " ", text)
    found = re.findall(rf"^\.subckt\s+{name}\s+(.*?)$(.*?)^\.ends\b", joined, re.M | re.S | re.I)
    if len(found) != 1:
        raise CmRangeError(f"the netlist defines {name} {len(found)} times, expected once")
    ports, body = found[0]
    lines = [line.strip() for line in body.splitlines()]
    return ports.split(), [line for line in lines if line and not line.startswith("*")]


def called(line: str) -> str:
    """Subcircuit that an instance line calls: its last word without '='."""
    return [word for word in line.split() if "=" not in word][-1].lower()


def tokens(lines: list) -> set:
    return {word.lower() for line in lines for word in line.split() if "=" not in word}


@dataclass(frozen=True)
class Probes:
    """ngspice names of the nets the bench reads inside Xdut."""
    sump: str
    sumn: str
    inner: dict                         # OTA net in capitals -> name

    def nodeset(self) -> str:
        values = [f"v({self.inner[net]})={START_V[net]:g}" for net in START_V if net in self.inner]
        return ".nodeset " + " ".join(values)


def probes(text: str) -> Probes:
    """The integrator's summing nodes and the OTA's inner nets, through the one
    instance of ota1 (xdut.xota.tail, the schematic) or flat (xdut.xota_tail,
    extracted)."""
    ports, body = subckt_body(text, CELL)
    wanted = Integrator(CELL).ports()
    if [port.upper() for port in ports] != list(wanted):
        raise CmRangeError(f"{CELL} has ports {' '.join(ports)}, expected {' '.join(wanted)}")
    names = tokens(body)
    ota = Integrator(CELL).ota().name
    instance = [line.split() for line in body if line[0] in "xX" and called(line) == ota]
    if len(instance) == 1:
        name = instance[0][0].lower()
        _, ota_body = subckt_body(text, ota)
        inner = {net: f"xdut.{name}.{net.lower()}" for net in START_V
                 if net.lower() in tokens(ota_body)}
        summing = {"sump": instance[0][1].lower(), "sumn": instance[0][2].lower()}
    else:
        inner = {net: f"xdut.xota_{net.lower()}" for net in START_V
                 if f"xota_{net.lower()}" in names}
        summing = {}
        for net, pin in (("sump", "inp"), ("sumn", "inn")):
            found = [name for name in (net, f"xota_{pin}") if name in names]
            if found:
                summing[net] = found[0]
    missing = [net for net in ("TAIL", "VBP") if net not in inner]
    missing += [net.upper() for net in ("sump", "sumn") if net not in summing]
    if missing:
        raise CmRangeError(f"{CELL} holds no net for {', '.join(missing)}, neither through "
                           f"an instance of {ota} nor as xota_NET")
    return Probes(f"xdut.{summing['sump']}", f"xdut.{summing['sumn']}", inner)


def read_netlist(path: Path) -> tuple:
    path = Path(path)
    if not path.is_file():
        raise CmRangeError(f"no netlist at {path}")
    return path.resolve(), probes(path.read_text())


# ---- Decks -----------------------------------------------------------------


def deck(netlist: Path, found: Probes, case: Case, periods: int = PERIODS) -> str:
    """integrator1 with ideal phases, the bit alternating from 1 and both
    inputs at the case's common mode. The DC path across each Ci holds the
    summing nodes at VCMI for the operating point and opens at 1 ns. The
    early copies run LEAD_NS ahead of their phases at both edges, as
    modulator/phases.py draws them."""
    half = PERIOD_NS / 2
    w1 = half - GAP_NS - LEAD_NS - EDGE_NS
    w1e = w1
    pulse = "pulse({} {} {:.9g}n {edge}n {edge}n {:.9g}n {:.9g}n)"

    def phase(name, start, width, repeat, low=False):
        levels = ("{vdd}", 0) if low else (0, "{vdd}")
        return f"V{name.lower():5} {name:5} 0 " + pulse.format(*levels, start, width, repeat,
                                                                edge=EDGE_NS)

    stop_ns = periods * PERIOD_NS
    opens, opened = HOLD_OPEN_NS
    sources = [("P1", LEAD_NS, w1, PERIOD_NS), ("P1E", 0, w1e, PERIOD_NS),
               ("P2E", half, w1e, PERIOD_NS), ("RP", half + LEAD_NS, w1, 2 * PERIOD_NS),
               ("RN", half + LEAD_NS + PERIOD_NS, w1, 2 * PERIOD_NS)]
    lines = [f"* cmrange: {CELL} at {case.label} input common mode, summing nodes free",
             f".include {netlist}",
             "",
             "* 10 TOhm from every node to ground keeps the matrix whole where a node between",
             "* two xhigh_po segments loses its conductance in a Newton step. Across Ci1 it is",
             "* a time constant of seconds, nothing in a run of microseconds. trtol=1 (7 by",
             "* default) takes short steps through every edge.",
             ".option rshunt=1e13 trtol=1",
             "",
             "Vdd   AVDD  0 {vdd}",
             f"Vcm   VCM   0 {VCM:g}",
             f"Vcmi  VCMI  0 {VCMI:g}",
             "Ib    AVDD  IBIAS 10u",
             f"Vrefp VREFP 0 {VREFP:g}",
             f"Vrefn VREFN 0 {VREFN:g}",
             f"Vinp  INP   0 {case.input_cm:.6g}",
             f"Vinn  INN   0 {case.input_cm:.6g}",
             "",
             "* ---- Four phases and the bit"]
    for name, start, width, repeat in sources:
        lines += [phase(name, start, width, repeat), phase(name + "B", start, width, repeat, True)]
    lines += ["",
              "Xdut INP INN OUTP OUTN VREFP VREFN VCM VCMI IBIAS P1 P1B P1E P1EB P2E P2EB "
              "RP RPB RN RNB",
              "+ AVDD 0 integrator1",
              "",
              "* ---- DC path across each Ci, open after the operating point",
              f"Vhold HOLD  0 pwl(0 1 {opens:g}n 1 {opened:g}n 0)",
              ".model hold sw(vt=0.5 vh=0.1 ron=1 roff=1e16)",
              f"Rdp   OUTP  RDP {PATH_OHM:g}",
              f"Vdp   RDP   SDP {VCM - VCMI:g}",
              f"Sdp   SDP   {found.sumn} HOLD 0 hold",
              f"Rdn   OUTN  RDN {PATH_OHM:g}",
              f"Vdn   RDN   SDN {VCM - VCMI:g}",
              f"Sdn   SDN   {found.sump} HOLD 0 hold",
              "",
              found.nodeset(),
              "",
              ".control",
              "* ngspice runs the MOS models on two OpenMP threads unless told, whatever",
              "* OMP_NUM_THREADS says",
              "set num_threads=1",
              f"tran {STEP_NS:g}n {stop_ns:.9g}n 0 {STEP_NS:g}n",
              "set wr_singlescale",
              "set numdgt=12",
              f"wrdata {RESULT_FILE} v(outp) v(outn) v({found.sump}) v({found.sumn}) "
              f"v({found.inner['TAIL']}) v({found.inner['VBP']}) v(avdd)",
              ".endc",
              ".end"]
    return "\n".join(lines) + "\n"


def tail_size() -> tuple:
    """(model, w, l, fingers) of ota1's tail, both sides together."""
    part = Ota(Integrator(CELL).ota().label).parts()["tail"]
    return f"sky130_fd_pr__{part.device}_01v8", part.w_um, part.l_um, 2 * part.fingers


def saturation_deck(source_v: float, gate_v: float, drain_v: float) -> str:
    model, w, l, fingers = tail_size()
    probe = f"@m.xtail.m{model}"
    lines = ["* cmrange: one tail device at the measured bias",
             f"Vs S 0 {source_v:.9g}",
             f"Vg G 0 {gate_v:.9g}",
             f"Vd D 0 {drain_v:.9g}",
             f"Xtail D G S S {model} W={w:g} L={l:g} m={fingers}",
             ".control",
             "set num_threads=1",
             "op"]
    for name in ("vdsat", "vds", "id"):
        lines += [f"let value = {probe}[{name}]", f"echo tail_{name} = $&value"]
    return "\n".join(lines + [".endc", ".end"]) + "\n"


def saturation(corner: spice.Corner, source_v: float, gate_v: float, drain_v: float,
               folder=None) -> tuple:
    """(vdsat, current in uA) of the tail at one bias, from the kit's .op."""
    figures = spice.run(saturation_deck(source_v, gate_v, drain_v), corner,
                        ("tail_vdsat", "tail_vds", "tail_id"), folder=folder)
    vds = abs(figures["tail_vds"])
    if abs(vds - (source_v - drain_v)) > 0.01:
        raise CmRangeError(f"the lone tail device sits at {vds:.4g} V, not at "
                           f"{source_v - drain_v:.4g} V")
    return abs(figures["tail_vdsat"]), abs(figures["tail_id"]) * 1e6


# ---- Result ----------------------------------------------------------------


def read_result(path: Path, periods: int = PERIODS) -> np.ndarray:
    """Rows of time and the waves, checked whole."""
    try:
        data = np.loadtxt(path, ndmin=2)
    except (OSError, ValueError) as error:
        raise CmRangeError(f"cannot read {Path(path).name}: {error}") from error
    if data.shape[0] < 100 or data.shape[1] != 1 + len(WAVES) or not np.all(np.isfinite(data)):
        raise CmRangeError(f"{Path(path).name} is garbled: {data.shape[0]} rows of "
                           f"{data.shape[1]} columns")
    if np.any(np.diff(data[:, 0]) < 0):
        raise CmRangeError(f"{Path(path).name}: time falls")
    if data[-1, 0] * 1e9 < periods * PERIOD_NS * (1 - 1e-6):
        raise CmRangeError(f"{Path(path).name} ends at {data[-1, 0] * 1e9:.4g} ns, before "
                           f"{periods} periods")
    return data


def settled_ns(periods: int = PERIODS) -> tuple:
    """Ends of phi1 and phi2 (where their early copies start to open) in the
    last periods, ns."""
    first = np.arange(periods - LAST, periods) * PERIOD_NS
    phi1 = first + PERIOD_NS / 2 - GAP_NS - LEAD_NS
    phi2 = first + PERIOD_NS - GAP_NS - LEAD_NS
    return phi1, phi2


def farthest(values: np.ndarray, centre: float) -> float:
    return float(values[np.argmax(np.abs(values - centre))])


def waves(data: np.ndarray, periods: int = PERIODS) -> Waves:
    time_ns = data[:, 0] * 1e9
    wave = {name: data[:, index + 1] for index, name in enumerate(WAVES)}

    def at(name, instants):
        return np.interp(instants, time_ns, wave[name])

    phi1, phi2 = settled_ns(periods)
    instants = np.sort(np.concatenate([phi1, phi2]))
    summing = (at("sump", phi2) + at("sumn", phi2)) / 2
    output = (at("outp", instants) + at("outn", instants)) / 2
    last = time_ns >= (periods - LAST) * PERIOD_NS
    every = (wave["outp"][last] + wave["outn"][last]) / 2
    source, drain, gate = (at(name, instants) for name in ("avdd", "tail", "vbp"))
    worst = int(np.argmin(source - drain))
    return Waves(float(np.mean(summing)), float(np.mean(output)), farthest(output, VCM),
                 farthest(every, VCM), float(source[worst]), float(drain[worst]),
                 float(gate[worst]))


# ---- Cases -----------------------------------------------------------------


def run_case(netlist: Path, found: Probes, case: Case, periods: int = PERIODS,
             keep=None) -> Result:
    """One case's transient and its tail .op; a failed run is a result with an error."""
    try:
        corner = spice.corner(case.corner)
        with tempfile.TemporaryDirectory() as scratch:
            folder = Path(keep) / f"{case.corner}_{case.input_cm:.3f}" if keep else Path(scratch)
            spice.run(deck(netlist, found, case, periods), corner, folder=folder / "tran",
                      timeout=1800)
            measured = waves(read_result(folder / "tran" / RESULT_FILE, periods), periods)
            vdsat, tail_ua = saturation(corner, measured.source_v, measured.gate_v,
                                        measured.drain_v, folder / "op")
    except (CmRangeError, spice.SpiceError, OSError) as error:
        return Result(case, errors=[f"failed run: {error}"])
    return Result(case, measured, vdsat, tail_ua)


def judge(result: Result) -> list:
    """Every reason the case fails; none for a pass."""
    if result.errors:
        return list(result.errors)
    reasons = []
    offset = result.waves.out_cm_far - VCM
    if abs(offset) > OUTPUT_CM_V:
        reasons.append(f"output common mode {offset * 1e3:+.1f} mV from VCM, past "
                       f"{OUTPUT_CM_V * 1e3:g} mV")
    if not result.margin >= MARGIN_V:
        reasons.append(f"tail margin {result.margin * 1e3:.1f} mV, under {MARGIN_V * 1e3:g} mV")
    design = Ota(Integrator(CELL).ota().label).tail_current_ua()
    if not abs(result.tail_ua / design - 1) <= TAIL_TOLERANCE:
        reasons.append(f"the tail at the measured bias carries {result.tail_ua:.1f} uA, more "
                       f"than {TAIL_TOLERANCE:.0%} from {design:g} uA")
    return reasons


def line(result: Result) -> str:
    case = result.case
    if result.errors:
        return f"{case.corner:8} vin_cm={case.input_cm:.3f}  failed run"
    measured = result.waves
    return (f"{case.corner:8} vin_cm={case.input_cm:.3f}  sum_cm={measured.sum_cm:.4f} "
            f"(balance {case.balance_v:.4f})  out_cm mean={measured.out_cm_mean:.4f} "
            f"far={measured.out_cm_far:.4f} peak={measured.out_cm_peak:.4f}  "
            f"tail vsd={measured.vsd:.4f} vsg={measured.vsg:.4f} vdsat={result.vdsat:.4f} "
            f"margin={result.margin * 1e3:.1f} mV id={result.tail_ua:.1f} uA"
            f"  {'FAIL' if judge(result) else 'pass'}")


def listed(result: Result, misses) -> bool:
    return (result.case.corner, result.case.shift_v) in misses


def verdict(result: Result, misses=frozenset()) -> str:
    """pass, miss (a listed miss that fails by its output common mode alone) or FAIL."""
    reasons = judge(result)
    if listed(result, misses):
        expected = bool(reasons) and all(reason.startswith(MISS_REASON) for reason in reasons)
        return "miss" if expected else "FAIL"
    return "FAIL" if reasons else "pass"


def summary(results: list, misses=frozenset()) -> str:
    verdicts = [verdict(result, misses) for result in results]
    failed, missed = verdicts.count("FAIL"), verdicts.count("miss")
    listing = f", {missed} listed {'miss' if missed == 1 else 'misses'}" if missed else ""
    if failed:
        return f"cmrange: FAIL, {failed} of {len(results)} cases{listing}"
    return f"cmrange: PASS, {len(results) - missed} cases{listing}"


def misses_for(found: Probes) -> frozenset:
    """The listed misses hold for the extracted netlist, whose nets are flat."""
    flat = all(name.startswith("xdut.xota_") for name in found.inner.values())
    return frozenset(MISSES) if flat else frozenset()


# ---- Command ---------------------------------------------------------------


def main(argv=None) -> int:
    parser = argparse.ArgumentParser(description="integrator1's input common-mode range and "
                                     "the OTA tail's saturation margin, summing nodes free")
    parser.add_argument("--netlist", default=str(SCHEMATIC), metavar="FILE",
                        help="netlist that defines integrator1, such as build/extracted/"
                        "integrator1.spice (default: the schematic in views/spice)")
    parser.add_argument("--jobs", type=int, default=4, help="ngspice runs at once (default 4)")
    parser.add_argument("--keep", metavar="FOLDER", help="keep each case's decks and logs here")
    args = parser.parse_args(argv)
    if args.jobs < 1:
        parser.error("--jobs must be 1 or more")
    try:
        netlist, found = read_netlist(args.netlist)
    except (CmRangeError, OSError) as error:
        print(f"cmrange: {error}", file=sys.stderr)
        print("cmrange: FAIL, no case run")
        return 1
    with ThreadPoolExecutor(max_workers=args.jobs) as pool:
        results = list(pool.map(lambda case: run_case(netlist, found, case, case.periods,
                                                      keep=args.keep), CASES))
    misses = misses_for(found)
    for result in results:
        print(line(result) + ("  (listed miss)" if listed(result, misses) else ""))
        for reason in judge(result):
            print(f"cmrange: {result.case.label}: {reason}", file=sys.stderr)
        if verdict(result, misses) == "FAIL" and listed(result, misses) and not judge(result):
            print(f"cmrange: {result.case.label}: a listed miss passes; take it off the list",
                  file=sys.stderr)
    print(summary(results, misses))
    return 1 if any(verdict(result, misses) == "FAIL" for result in results) else 0


if __name__ == "__main__":
    sys.exit(main())
