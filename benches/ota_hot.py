# ----------------------------------------------------------------------------
# ota_hot.py              OTA DC gain at the hot corners, xhigh_po corrected
# ----------------------------------------------------------------------------

import argparse
import os
import re
import sys
import tomllib
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))           # this tree's modulator, not an installed copy

from modulator import sizing, spice  # noqa: E402
from modulator.ota import CM_RES_L_UM, CM_RES_W_UM, Ota  # noqa: E402
from sislay.tech import XHIGH_SHEET, xhigh_body_factor  # noqa: E402

CORNERS = ("ff_hot", "ss_hot")
LABELS = ("ota1", "ota2")
GAIN_FIGURE = "ota.gain_db"

KIT_RESISTOR = "sky130_fd_pr__res_xhigh_po"
CORRECTED = "xhigh_po_corrected"
KIT_MODELS = "sky130A/libs.tech/combined/continuous/models_resistors.spice"

GAIN_HZ = 1.0
SERVO_OHM, SERVO_F = 1e9, 1.0           # output servo, a pole near 1.6e-10 Hz

KIT_NAME = re.compile(rf"\b{KIT_RESISTOR}(?:_(\d+)p(\d+))?\b", re.I)
BODY = re.compile(r"^(\+\s*rbody\s*=\s*\{)(rbody0\s*\*)", re.M)
SUBCKT = re.compile(r"^\.subckt\s+(\S+).*?^\.ends\b[^\n]*$", re.M | re.S | re.I)


class HotError(RuntimeError):
    """A netlist, the kit's model or a run cannot give the hot gains."""


@dataclass(frozen=True)
class CornerRun:
    corner: str
    factor: float
    gain_db: dict                       # label -> corrected DC gain
    uncorrected_gain_db: dict
    half_mohm: float                    # one CMFB half, corrected
    uncorrected_half_mohm: float


# ---- Corrected xhigh_po ----------------------------------------------------


def kit_subcircuit(path: Path = None) -> str:
    """The kit's own xhigh_po subcircuit, read where the model header reads it."""
    path = path or Path(os.environ.get("PDK_ROOT", "")) / KIT_MODELS
    if not path.is_file():
        raise HotError(f"no kit resistor models at {path}")
    found = re.findall(rf"^\.subckt\s+{KIT_RESISTOR}\s.*?^\.ends\s+{KIT_RESISTOR}\s*$",
                       path.read_text(), re.M | re.S | re.I)
    if len(found) != 1:
        raise HotError(f"{path} holds {len(found)} {KIT_RESISTOR} subcircuits, expected 1")
    return found[0]


def corrected_subcircuit(kit: str, factor: float) -> str:
    """A copy of the kit's subcircuit under its own name, with its body scaled.

    ngspice drops the body's temperature coefficient because the body's value
    depends on its own voltage. Scaling the body in a copy leaves the kit's
    voltage terms and heads as they are. A second .param of the sheet
    resistance, before or after the kit's, leaves the kit's value in force in
    ngspice 45, and alterparam does not find the kit's parameter.
    """
    text, count = BODY.subn(rf"\g<1>{factor:.9g}*\g<2>", kit)
    if count != 1:
        raise HotError(f"the kit's {KIT_RESISTOR} has {count} body lines, expected 1")
    return re.sub(rf"\b{KIT_RESISTOR}\b", CORRECTED, text, flags=re.I)


def retarget(netlist: str, suffix: str) -> str:
    """Every subcircuit renamed with the suffix, and each xhigh_po on the copy.

    Extracted netlists name the kit's fixed-width cells (..._0p35, with l only),
    so their width moves into a w parameter.
    """
    def resistor(match):
        if match.group(1) is None:
            return CORRECTED
        return f"{CORRECTED} w={int(match.group(1))}.{match.group(2)}"

    text = KIT_NAME.sub(resistor, netlist)
    for name in re.findall(r"^\.subckt\s+(\S+)", netlist, re.M | re.I):
        text = re.sub(rf"(?<![\w.]){re.escape(name)}(?![\w.])", f"{name}{suffix}", text)
    return text


# ---- Netlists and limits ---------------------------------------------------


def merge(texts: list) -> str:
    """The subcircuits of several netlists, each once. ota1 and ota2 share some
    children; a name defined twice with different text is refused."""
    blocks = {}
    for text in texts:
        rest = SUBCKT.sub("", text)
        stray = [line for line in rest.splitlines() if line.strip() and line[0] not in "*$"]
        if stray:
            raise HotError(f"a netlist holds a line outside its subcircuits: {stray[0]!r}")
        for block in SUBCKT.finditer(text):
            name, body = block.group(1), block.group(0)
            if blocks.setdefault(name, body).split() != body.split():
                raise HotError(f"the netlists define {name} twice, differently")
    return "\n".join(blocks.values()) + "\n"


def schematic() -> str:
    return merge([Ota(label).spice() for label in LABELS])


def read_netlists(paths: list) -> str:
    texts = []
    for path in paths:
        if not Path(path).is_file():
            raise HotError(f"no netlist at {path}")
        texts.append(Path(path).read_text())
    text = merge(texts)
    for label in LABELS:
        if not re.search(rf"^\.subckt\s+{label}\s", text, re.M | re.I):
            raise HotError(f"the netlists do not define {label}")
    if not KIT_NAME.search(text):
        raise HotError(f"the netlists hold no {KIT_RESISTOR}, so nothing is corrected")
    return text


def gain_limit_db(path: Path = spice.LIMITS) -> float:
    rows = [row for row in tomllib.loads(Path(path).read_text()).get("spec", [])
            if row.get("figure") == GAIN_FIGURE and not row.get("stretch", False)]
    if len(rows) != 1 or "min" not in rows[0]:
        raise HotError(f"{path} holds {len(rows)} binding {GAIN_FIGURE} rows with a min")
    return float(rows[0]["min"])


def body_factor(corner: spice.Corner) -> float:
    return xhigh_body_factor(corner.temp, XHIGH_SHEET[corner.res])


# ---- Deck ------------------------------------------------------------------


def open_loop(tag: str, subckt: str) -> list:
    """The OTA with a servo that holds its output at balance through a pole
    near 1.6e-10 Hz, so that no offset rails it. The gain is read across the
    OTA's own pins, which leaves the servo out of it, and at 1 Hz no load
    capacitance counts."""
    return [f"Ib{tag}  AVDD IBIAS{tag} 10u",
            f"Vd{tag}  VD{tag} 0 dc 0 ac 1",
            f"Eip{tag} INP{tag} VCMI VD{tag} VS{tag} 0.5",
            f"Ein{tag} INN{tag} VCMI VD{tag} VS{tag} -0.5",
            f"X{tag}   INP{tag} INN{tag} OUTP{tag} OUTN{tag} VCM IBIAS{tag} AVDD 0 {subckt}",
            f"Eo{tag}  VO{tag} 0 OUTP{tag} OUTN{tag} 1",
            f"Rs{tag}  VO{tag} VS{tag} {SERVO_OHM:g}",
            f"Cs{tag}  VS{tag} 0 {SERVO_F:g}"]


def deck(netlist: str, corner: spice.Corner, kit: str) -> str:
    """Each OTA open loop twice, on the kit's xhigh_po and on the corrected copy,
    and one CMFB half alone on each."""
    inputs = sizing.Inputs()
    factor = body_factor(corner)
    tags = [f"{label}{kind}" for label in LABELS for kind in ("", "_hot")]
    lines = [f"* ota_hot: ota1 and ota2 open loop at {corner.name}, xhigh_po body x{factor:.4g}",
             corrected_subcircuit(kit, factor), netlist, retarget(netlist, "_hot"),
             "Vdd  AVDD 0 {vdd}", f"Vcm  VCM 0 {inputs.vcm_v}", f"Vcmi VCMI 0 {inputs.vcmi_v}"]
    for tag in tags:
        lines += open_loop(tag, tag)
    half = f"W={CM_RES_W_UM} L={CM_RES_L_UM:g}"
    lines += ["Vhalf HALF 0 1", f"Xhalf HALF 0 0 {KIT_RESISTOR} {half}",
              "Vhalf_hot HALF_HOT 0 1", f"Xhalf_hot HALF_HOT 0 0 {CORRECTED} {half}",
              ".control", "op",
              "let value = 1e-6 / abs(i(vhalf))", "echo half_mohm = $&value",
              "let value = 1e-6 / abs(i(vhalf_hot))", "echo half_hot_mohm = $&value"]
    lines.append(f"ac lin 1 {GAIN_HZ:g} {GAIN_HZ:g}")
    for tag in tags:
        lines += [f"let value = db(mag((v(outp{tag}) - v(outn{tag})) / "
                  f"(v(inp{tag}) - v(inn{tag}))))",
                  f"echo gain_{tag}_db = $&value"]
    return "\n".join(lines + [".endc", ".end"])


def run_corner(netlist: str, corner: spice.Corner, folder=None) -> CornerRun:
    wanted = ["half_mohm", "half_hot_mohm"]
    wanted += [f"gain_{label}{hot}_db" for label in LABELS for hot in ("", "_hot")]
    figures = spice.run(deck(netlist, corner, kit_subcircuit()), corner, wanted, folder=folder)
    return CornerRun(corner.name, body_factor(corner),
                     {label: figures[f"gain_{label}_hot_db"] for label in LABELS},
                     {label: figures[f"gain_{label}_db"] for label in LABELS},
                     figures["half_hot_mohm"], figures["half_mohm"])


def shortfalls(runs: list, limit_db: float) -> list:
    """Every OTA and corner whose corrected gain is under the limit."""
    return [f"{label} at {run.corner}: {gain:.2f} dB under {limit_db:g} dB"
            for run in runs for label, gain in run.gain_db.items() if gain < limit_db]


# ---- Command ---------------------------------------------------------------


def main(argv=None) -> int:
    parser = argparse.ArgumentParser(description="OTA DC gain at the hot corners with the "
                                     "xhigh_po body's temperature coefficient applied")
    parser.add_argument("--netlist", nargs="+", metavar="FILE",
                        help="netlists that define ota1 and ota2, such as build/extracted/"
                        "ota1.spice and ota2.spice (default: the schematics)")
    parser.add_argument("--corner", action="append", choices=CORNERS,
                        help="one hot corner only (default: both)")
    parser.add_argument("--keep", metavar="FOLDER", help="keep each corner's deck and log here")
    args = parser.parse_args(argv)
    try:
        netlist = read_netlists(args.netlist) if args.netlist else schematic()
        limit_db = gain_limit_db()
        corners = [spice.corner(name) for name in (args.corner or CORNERS)]
        folders = [Path(args.keep) / item.name if args.keep else None for item in corners]
        with ThreadPoolExecutor(max_workers=len(corners)) as pool:
            runs = list(pool.map(lambda item, folder: run_corner(netlist, item, folder),
                                 corners, folders))
    except (HotError, spice.SpiceError, OSError) as error:
        print(f"ota_hot: {error}", file=sys.stderr)
        return 1
    for run in runs:
        print(f"{run.corner}: xhigh_po body x{run.factor:.4f}, CMFB half "
              f"{run.half_mohm:.4f} MOhm ({run.uncorrected_half_mohm:.4f} uncorrected)")
        for label in LABELS:
            print(f"  {label} gain_db = {run.gain_db[label]:.2f} "
                  f"({run.uncorrected_gain_db[label]:.2f} uncorrected)")
    failed = shortfalls(runs, limit_db)
    for line in failed:
        print(f"ota_hot: {line}", file=sys.stderr)
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
