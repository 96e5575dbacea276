# ----------------------------------------------------------------------------
# ota_report.py           Extracted OTA figures into doc/ota.rst
# ----------------------------------------------------------------------------

import argparse
import csv
import math
import os
import re
import shutil
import statistics
import subprocess
import sys
import textwrap
import time
import tomllib
from dataclasses import dataclass
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))           # this tree's modulator, not an installed copy
sys.path.insert(0, str(ROOT / "benches"))

import ota_hot  # noqa: E402
import psrr_post  # noqa: E402
from modulator import spice  # noqa: E402
from modulator.ota import CM_RES_L_UM, CM_RES_W_UM, Ota  # noqa: E402

CONFIG = "signoff/stage1.toml"
LIMITS = ROOT / "signoff" / "stage1.limits.toml"
CELLS = ("ota1", "ota2")
EXTRACTED = Path("build/extracted")
HOT_FOLDER = Path("build/ota_report/ota_hot")
HOT_LOG = Path("build/ota_report/ota_hot.log")
JOBS = 4
WIDTH = 88                              # columns of the document's paragraphs

OTA_FIGURES = ("ugf_mhz", "pm_deg", "sat_margin_mv", "linear_range_v")
PSRR_FIGURES = ("psrr_db", "vout_dc_mv", "vicm_v", "tail_ua")
TYPICAL = "tt"                          # mismatch samples run here
TITLE = "OTA figures after extraction"
ROWS = {"ota_gain": "ota.gain_db", "ota_gain_stretch": "ota.gain_db", "psrr": "psrr.psrr_db"}

# signoff prints figures to 6 significant digits, as do the post scripts
PRINTED_TOLERANCE = 1e-5

LINE = re.compile(r"^(\w+) = (\S+)$")
ECHO = re.compile(r"^(\w+)\s+=\s+(\S+)\s*$", re.M)
RUNS = re.compile(r"runs in (\S+)\s*$", re.M)
ROW = re.compile(r"^row (\w+), [^:]+: (\S+) ", re.M)
SAMPLE = re.compile(rf"^{TYPICAL}_sample_(\d+)$")
BODY = re.compile(r"^(\w+): xhigh_po body x(\S+),", re.M)
SHORTFALL = re.compile(r"^ota_hot: \w+ at \w+: \S+ dB under \S+ dB$")


class ReportError(RuntimeError):
    """A run failed, or its logs lack or garble a figure."""


@dataclass(frozen=True)
class Spread:
    least: float
    least_at: int
    median: float
    greatest: float
    greatest_at: int


@dataclass(frozen=True)
class HotCorner:
    factor: float
    half_mohm: float
    uncorrected_half_mohm: float
    gain_db: dict
    uncorrected_gain_db: dict


# ---- Runs ------------------------------------------------------------------


def execute(arguments: list) -> tuple:
    """(exit status, stdout, stderr) of one command in the project's root."""
    env = dict(os.environ, OMP_NUM_THREADS="1")
    start = time.monotonic()
    result = subprocess.run(arguments, cwd=ROOT, capture_output=True, text=True, env=env)
    print(f"ota_report: {time.monotonic() - start:.0f} s: {' '.join(map(str, arguments))}")
    return result.returncode, result.stdout, result.stderr


def signoff(arguments: list) -> str:
    status, stdout, stderr = execute(["signoff"] + arguments)
    if status:
        raise ReportError(f"signoff {' '.join(arguments)} failed (exit {status}): "
                          f"{stdout[-600:]}{stderr[-600:]}")
    return stdout


def runs_folder(stdout: str) -> Path:
    """The folder of the runs, as signoff sim names it on its last line."""
    found = RUNS.findall(stdout)
    if len(found) != 1:
        raise ReportError(f"signoff sim named {len(found)} folders of runs, expected 1")
    if "Extracted netlists" not in stdout:
        raise ReportError("signoff sim did not run on the extracted netlists")
    return ROOT / found[0]


def simulate(bench: str, samples: int = None) -> tuple:
    """(folder of the runs, stdout) of signoff sim on one bench."""
    arguments = ["sim", "-j", str(JOBS)]
    if samples is not None:
        arguments += ["--samples", str(samples)]
    stdout = signoff(arguments + [CONFIG, bench])
    return runs_folder(stdout), stdout


def run_hot(netlists: list) -> str:
    """ota_hot on the extracted netlists, each corner's deck and log kept.

    ota_hot exits 1 when a corrected gain is under the binding row; the report
    goes on then and shows the gain. Any other message is a failed run.
    """
    folder = ROOT / HOT_FOLDER
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)
    status, stdout, stderr = execute([sys.executable, "benches/ota_hot.py", "--netlist",
                                      *map(str, netlists), "--keep", str(HOT_FOLDER)])
    (ROOT / HOT_LOG).write_text(stdout + stderr)
    if hot_refusal(status, stderr):
        raise ReportError(f"ota_hot failed (exit {status}): {stdout[-400:]}{stderr[-600:]}")
    return stdout


def hot_refusal(status: int, stderr: str) -> list:
    """Why ota_hot's run gives no figures; a gain under the row is no reason."""
    reasons = [line for line in stderr.splitlines() if line.strip() and not SHORTFALL.match(line)]
    if status and not stderr.strip():
        reasons.append(f"exit {status} with no message")
    return reasons


# ---- Logs ------------------------------------------------------------------


def number(text: str, what: str) -> float:
    try:
        value = float(text)
    except ValueError:
        raise ReportError(f"{what}: {text!r} is not a number") from None
    if not math.isfinite(value):
        raise ReportError(f"{what} is {text}")
    return value


def read_log(path: Path) -> str:
    if not path.is_file():
        raise ReportError(f"no log at {path}")
    text = path.read_text()
    if not text.strip():
        raise ReportError(f"{path} is empty")
    return text


def post_figures(text: str, source: str) -> dict:
    """A post script's log, every line "name = number"; a name may repeat."""
    figures = {}
    for index, line in enumerate(text.splitlines(), 1):
        if not line.strip():
            continue
        match = LINE.match(line.strip())
        if not match:
            raise ReportError(f"{source} line {index} is not 'name = number': {line.strip()!r}")
        name, value = match.groups()
        figures.setdefault(name, []).append(number(value, f"{source}, {name}"))
    return figures


def echoed_figures(text: str, source: str) -> dict:
    """The "name = value" lines among ngspice's own output."""
    figures = {}
    for name, value in ECHO.findall(text):
        figures.setdefault(name, []).append(number(value, f"{source}, {name}"))
    return figures


def single(figures: dict, name: str, source: str) -> float:
    values = figures.get(name, [])
    if len(values) != 1:
        raise ReportError(f"{source} gives {name} {len(values)} times, expected once")
    return values[0]


def run_figures(folder: Path) -> tuple:
    """(figures, source) of one run: its post.log, beside the deck's run.log."""
    read_log(folder / "run.log")
    source = folder / "post.log"
    return post_figures(read_log(source), str(source)), str(source)


def ota_corner(folder: Path) -> dict:
    """cell -> figure -> value at one corner. ota_post prints gain_db once for
    each OTA, ota1 first, and the rest under the OTA's name."""
    figures, source = run_figures(folder)
    gains = figures.get("gain_db", [])
    if len(gains) != len(CELLS):
        raise ReportError(f"{source} gives gain_db {len(gains)} times, expected {len(CELLS)}")
    return {cell: {"gain_db": gain, **{name: single(figures, f"{cell}_{name}", source)
                                       for name in OTA_FIGURES}}
            for cell, gain in zip(CELLS, gains)}


def ota_figures(runs: Path, corners: list) -> dict:
    """corner -> cell -> figure -> value."""
    return {corner: ota_corner(runs / "ota" / corner) for corner in corners}


def psrr_samples(runs: Path, count: int) -> dict:
    """sample -> figure -> value, for exactly the samples 1 to count."""
    folder = runs / "psrr"
    if not folder.is_dir():
        raise ReportError(f"no runs of psrr at {folder}")
    found = {}
    for path in folder.iterdir():
        match = SAMPLE.match(path.name)
        if not match:
            raise ReportError(f"{path} is not a sample at {TYPICAL}")
        found[int(match.group(1))] = path
    expected = set(range(1, count + 1))
    if set(found) != expected:
        missing = sorted(expected - set(found))
        extra = sorted(set(found) - expected)
        raise ReportError(f"{folder} holds {len(found)} samples, expected {count}"
                          + (f"; missing {missing}" if missing else "")
                          + (f"; not expected {extra}" if extra else ""))
    samples = {}
    for sample in sorted(found):
        figures, source = run_figures(found[sample])
        samples[sample] = {name: single(figures, name, source) for name in PSRR_FIGURES}
    return samples


def vcmi_v(runs: Path, samples: list) -> float:
    """VCMI as each sample's operating point holds it, equal in every sample."""
    values = {psrr_post.reference_vcmi_v(runs / "psrr" / f"{TYPICAL}_sample_{sample}")
              for sample in samples}
    if len(values) != 1:
        raise ReportError(f"the samples hold {len(values)} values of VCMI")
    return values.pop()


def hot_corner(folder: Path, factor: float) -> HotCorner:
    source = folder / "run.log"
    figures = echoed_figures(read_log(source), str(source))
    return HotCorner(factor, single(figures, "half_hot_mohm", str(source)),
                     single(figures, "half_mohm", str(source)),
                     {cell: single(figures, f"gain_{cell}_hot_db", str(source)) for cell in CELLS},
                     {cell: single(figures, f"gain_{cell}_db", str(source)) for cell in CELLS})


def body_factors(stdout: str, corners: tuple) -> dict:
    """corner -> the xhigh_po body factor that ota_hot printed for it."""
    found = {}
    for corner, value in BODY.findall(stdout):
        if corner in found:
            raise ReportError(f"ota_hot printed the body factor of {corner} twice")
        found[corner] = number(value, f"body factor at {corner}")
    if set(found) != set(corners):
        raise ReportError(f"ota_hot printed body factors for {sorted(found)}, expected "
                          f"{sorted(corners)}")
    return found


def hot_figures(folder: Path, stdout: str, corners: tuple) -> dict:
    factors = body_factors(stdout, corners)
    return {corner: hot_corner(folder / corner, factors[corner]) for corner in corners}


def netlist_kinds(runs: Path) -> None:
    """Every value of the runs must come from the extracted netlists."""
    path = runs / "values.csv"
    if not path.is_file():
        raise ReportError(f"no {path}")
    with path.open(newline="") as handle:
        rows = list(csv.DictReader(handle))
    if not rows:
        raise ReportError(f"{path} holds no value")
    kinds = {row.get("netlist") for row in rows}
    if kinds != {"layout"}:
        raise ReportError(f"{path}: values on the {', '.join(sorted(map(str, kinds)))} "
                          f"netlists, expected only layout")


def same_netlists(runs: Path, cells: tuple, extracted: Path) -> None:
    """The runs' own netlists equal the extracted ones that ota_hot reads."""
    for cell in cells:
        used, made = runs.parent / "netlists" / f"{cell}.spice", extracted / f"{cell}.spice"
        for path in (used, made):
            if not path.is_file():
                raise ReportError(f"no netlist at {path}")
        if used.read_bytes() != made.read_bytes():
            raise ReportError(f"{used} differs from {made}: the layout changed between runs")


def signoff_worst(stdout: str, row: str) -> float:
    found = [value for name, value in ROW.findall(stdout) if name == row]
    if len(found) != 1:
        raise ReportError(f"signoff sim printed row {row} {len(found)} times, expected once")
    return number(found[0], f"row {row}")


def agree(mine: float, theirs: float, what: str) -> None:
    if not math.isclose(mine, theirs, rel_tol=PRINTED_TOLERANCE):
        raise ReportError(f"{what}: the logs give {mine:.6g}, signoff printed {theirs:.6g}")


# ---- Figures ---------------------------------------------------------------


def spread(values: dict) -> Spread:
    """Least, median and greatest of sample -> value, with the samples of the ends."""
    if not values:
        raise ReportError("no value to spread")
    least_at = min(values, key=values.get)
    greatest_at = max(values, key=values.get)
    return Spread(values[least_at], least_at, statistics.median(values.values()),
                  values[greatest_at], greatest_at)


def least_gain(open_loop: dict) -> tuple:
    """(gain, cell, corner) of the least open-loop gain."""
    return min((cells[cell]["gain_db"], cell, corner)
               for corner, cells in open_loop.items() for cell in cells)


def limit_rows(path: Path = LIMITS) -> dict:
    found = {row.get("name"): row for row in tomllib.loads(Path(path).read_text()).get("spec", [])}
    for name, figure in ROWS.items():
        row = found.get(name)
        if row is None or row.get("figure") != figure or "min" not in row:
            raise ReportError(f"{path} holds no row {name} on {figure} with a min")
    if not isinstance(found["psrr"].get("samples"), int):
        raise ReportError(f"{path}: the psrr row gives no count of samples")
    return {name: found[name] for name in ROWS}


# ---- Document --------------------------------------------------------------


def table(header: list, rows: list) -> list:
    """A reStructuredText simple table, columns as wide as their widest cell."""
    for row in rows:
        if len(row) != len(header):
            raise ReportError(f"a row of {len(row)} cells under a header of {len(header)}")
        if not str(row[0]).strip():
            raise ReportError("a row with an empty first cell")
    widths = [max(len(str(row[index])) for row in [header] + rows) for index in range(len(header))]
    rule = "  ".join("=" * width for width in widths)

    def line(cells):
        return "  ".join(str(cell).ljust(width) for cell, width in zip(cells, widths)).rstrip()

    return [rule, line(header), rule] + [line(row) for row in rows] + [rule, ""]


def section(index: int, title: str) -> list:
    heading = f"{index} {title}"
    return [heading, "-" * len(heading), ""]


def status(value: float, row: dict) -> str:
    return "met" if value >= row["min"] else "not met"


def paragraph(*sentences: str) -> list:
    return textwrap.wrap(" ".join(sentences), WIDTH, break_on_hyphens=False) + [""]


def document(open_loop: dict, samples: dict, vcmi: float, hot: dict, rows: dict) -> str:
    """The text of doc/ota.rst from the figures of the runs."""
    corners = list(open_loop)
    tail_ua = Ota("ota1").tail_current_ua()
    out = [".. Generated by python3 benches/ota_report.py (make ota-report); do not edit", "",
           TITLE, "=" * len(TITLE), ""]
    out += paragraph(
        "ota1 and ota2 are the two-stage OTAs of the first stage's two integrators",
        "(modulator/ota.py). Each has a folded-cascode first stage with pMOS inputs and a",
        "common-source second stage, compensated by a capacitor from each output back to its",
        "folding node, and its common-mode feedback senses the outputs through two xhigh_po",
        "halves. ota2 is ota1 scaled down, and drives the second integrator's smaller load.")
    out += paragraph(
        "Every figure below was simulated on the netlists that sign-off extracts from the",
        "drawn layouts (``signoff extract signoff/stage1.toml ota1 ota2``). The runs of",
        "sections 1 and 2 keep copies of the netlists they simulated, which are equal to",
        "these byte for byte.")

    out += section(1, "Open loop")
    out += paragraph(
        "The open-loop figures of both OTAs at every corner of the specification are below,",
        "from ``signoff sim signoff/stage1.toml ota`` (benches/ota.sp with",
        "benches/ota_post.py). Each OTA drives its own integrator's load. The unity-gain",
        "frequency (UGF) is the first crossing of 0 dB and the phase margin is the least over",
        "every crossing. The saturation margin is the least ``|vds| - |vdsat|`` over the cell's",
        "devices, shorted dummies left out, and the linear range is the differential output",
        "range, plus and minus, over which the gain stays within 6 dB of its peak.")
    out += table(["OTA", "corner", "gain (dB)", "UGF (MHz)", "phase margin (deg)",
                  "saturation margin (mV)", "linear range (V)"],
                 [[cell, corner, f"{figures['gain_db']:.2f}", f"{figures['ugf_mhz']:.1f}",
                   f"{figures['pm_deg']:.1f}", f"{figures['sat_margin_mv']:.1f}",
                   f"{figures['linear_range_v']:.3f}"]
                  for cell in CELLS for corner in corners
                  for figures in [open_loop[corner][cell]]])
    gain, cell, corner = least_gain(open_loop)
    out += paragraph(
        "The specification's gain rows take the least gain of both OTAs over every corner of",
        "the same run, as below.")
    out += table(["row", "least gain (dB)", "OTA", "corner", "limit (dB)", "status"],
                 [[name, f"{gain:.2f}", cell, corner, f"at least {rows[name]['min']:g}",
                   status(gain, rows[name]) + (" (stretch)" if rows[name].get("stretch") else "")]
                  for name in ("ota_gain", "ota_gain_stretch")])

    count = rows["psrr"]["samples"]
    out += section(2, "Supply rejection")
    out += paragraph(
        f"ota1's differential PSRR at {psrr_post.FREQUENCY_HZ / 1e3:g} kHz is simulated in",
        f"integrator 1's hold configuration on {count} mismatch samples at {TYPICAL} by",
        f"``signoff sim --samples {count} signoff/stage1.toml psrr`` (benches/psrr.sp with",
        "benches/psrr_post.py). The post script refuses a sample whose operating point breaks",
        "one of the bench's failed-run rules, so every sample below holds all three. The",
        "spread over the samples is below, beside the band that the row or the rule allows.")
    bands = {"psrr_db": ("dB", f"at least {rows['psrr']['min']:g}"),
             "vout_dc_mv": ("mV", f"{-psrr_post.BALANCE_MV:g} to {psrr_post.BALANCE_MV:g}"),
             "vicm_v": ("V", f"{vcmi - psrr_post.VICM_TOLERANCE_V:.3f} to "
                             f"{vcmi + psrr_post.VICM_TOLERANCE_V:.3f}"),
             "tail_ua": ("uA", f"{tail_ua * (1 - psrr_post.TAIL_TOLERANCE):g} to "
                               f"{tail_ua * (1 + psrr_post.TAIL_TOLERANCE):g}")}
    places = {"psrr_db": 2, "vout_dc_mv": 2, "vicm_v": 4, "tail_ua": 2}
    spreads = {name: spread({sample: values[name] for sample, values in samples.items()})
               for name in PSRR_FIGURES}
    out += table(["figure", "unit", "least", "sample", "median", "greatest", "sample", "allowed"],
                 [[name, bands[name][0], f"{item.least:.{places[name]}f}", item.least_at,
                   f"{item.median:.{places[name]}f}", f"{item.greatest:.{places[name]}f}",
                   item.greatest_at, bands[name][1]]
                  for name, item in spreads.items()])
    out += paragraph(
        "The input common-mode band is VCMI, as each sample's operating point holds it, plus",
        f"and minus {1e3 * psrr_post.VICM_TOLERANCE_V:g} mV. The tail band is ota1's design",
        f"tail current ({tail_ua:g} uA) plus and minus {100 * psrr_post.TAIL_TOLERANCE:g} %.")

    hot_corners = list(hot)
    out += section(3, "Hot corners with the corrected CMFB halves")
    out += paragraph(
        "ngspice leaves the temperature coefficient of the xhigh_po body out of the kit's",
        "model, so the CMFB halves read high at the hot corners.",
        f"``python3 benches/ota_hot.py --netlist {EXTRACTED}/ota1.spice",
        f"{EXTRACTED}/ota2.spice`` runs both OTAs open loop on the extracted netlists at each",
        "hot corner twice, with the kit's xhigh_po and with a copy whose body is scaled by the",
        "model's coefficients. It also simulates one CMFB half alone on each, as one resistor",
        f"of W {CM_RES_W_UM:g} um and L {CM_RES_L_UM:g} um. The body factor and the half's",
        "value, in MOhm, are below.")
    out += table(["corner", "body factor", "half, corrected", "half, uncorrected"],
                 [[corner, f"{hot[corner].factor:.4f}", f"{hot[corner].half_mohm:.4f}",
                   f"{hot[corner].uncorrected_half_mohm:.4f}"] for corner in hot_corners])
    least = min((hot[corner].gain_db[cell], cell, corner)
                for corner in hot_corners for cell in CELLS)
    apart = max(abs(hot[corner].uncorrected_gain_db[cell] - open_loop[corner][cell]["gain_db"])
                for corner in hot_corners for cell in CELLS)
    out += paragraph(
        "Each OTA's DC gain at 1 Hz from the same runs of ota_hot, with and without the",
        f"correction, is below. The least corrected gain is {least[0]:.2f} dB ({least[1]} at",
        f"{least[2]}), against the binding row's {rows['ota_gain']['min']:g} dB. The deck of",
        "ota_hot differs from benches/ota.sp, with a slow servo in place of the inductors and",
        "without the HSPICE compatibility that sign-off sets, and its uncorrected gains differ",
        f"from section 1's by up to {apart:.2f} dB.")
    out += table(["corner", "OTA", "gain, corrected (dB)", "gain, uncorrected (dB)"],
                 [[corner, cell, f"{hot[corner].gain_db[cell]:.2f}",
                   f"{hot[corner].uncorrected_gain_db[cell]:.2f}"]
                  for corner in hot_corners for cell in CELLS])
    return "\n".join(out)


# ---- Command ---------------------------------------------------------------


def report() -> str:
    rows = limit_rows()
    corners = [item.name for item in spice.corners()]

    signoff(["extract", "-j", str(JOBS), CONFIG, *CELLS])
    netlists = [EXTRACTED / f"{cell}.spice" for cell in CELLS]

    ota_runs, ota_stdout = simulate("ota")
    netlist_kinds(ota_runs)
    same_netlists(ota_runs, CELLS, ROOT / EXTRACTED)
    open_loop = ota_figures(ota_runs, corners)
    for name in ("ota_gain", "ota_gain_stretch"):
        agree(least_gain(open_loop)[0], signoff_worst(ota_stdout, name), f"row {name}")

    count = rows["psrr"]["samples"]
    psrr_runs, psrr_stdout = simulate("psrr", count)
    netlist_kinds(psrr_runs)
    same_netlists(psrr_runs, ("ota1",), ROOT / EXTRACTED)
    samples = psrr_samples(psrr_runs, count)
    agree(min(values["psrr_db"] for values in samples.values()),
          signoff_worst(psrr_stdout, "psrr"), "row psrr")
    vcmi = vcmi_v(psrr_runs, list(samples))

    hot_stdout = run_hot(netlists)
    hot = hot_figures(ROOT / HOT_FOLDER, hot_stdout, ota_hot.CORNERS)
    same_netlists(ota_runs, CELLS, ROOT / EXTRACTED)
    return document(open_loop, samples, vcmi, hot, rows)


def main(argv=None) -> int:
    parser = argparse.ArgumentParser(prog="python3 benches/ota_report.py")
    parser.add_argument("--out", default="doc/ota.rst")
    args = parser.parse_args(argv)
    start = time.monotonic()
    try:
        text = report()
    except (ReportError, psrr_post.BenchError, spice.SpiceError, OSError) as error:
        print(f"ota_report: {error}", file=sys.stderr)
        return 1
    (ROOT / args.out).write_text(text)
    print(f"ota_report: wrote {args.out} in {time.monotonic() - start:.0f} s")
    return 0


if __name__ == "__main__":
    sys.exit(main())
