# ----------------------------------------------------------------------------
# psrr_post.py            PSRR figures and failed-run rules of a sample
# ----------------------------------------------------------------------------

import math
import os
import re
import sys
from dataclasses import dataclass
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))           # this tree's modulator, not an installed copy

from modulator.ota import Ota  # noqa: E402

# ---- Bench constants -------------------------------------------------------

INSTANCE = "xdut"                       # ota1's instance in benches/psrr.sp
TAIL_NET = f"{INSTANCE}.tail"
FREQUENCY_HZ = 100e3
LOOP_GAIN_TOLERANCE = 0.1               # differential gain of the closed hold loop

OP_FILE = "psrr_op.txt"
AC_FILE = "psrr_ac.txt"
LISTING_FILE = "psrr_listing.txt"
DEVICES_FILE = "psrr_devices.txt"

# ---- Failed-run rules ------------------------------------------------------

BALANCE_MV = 10.0                       # DC differential output
VICM_TOLERANCE_V = 0.025                # input common mode against VCMI
TAIL_TOLERANCE = 0.20                   # tail current against its design value

VALUE_LINE = re.compile(r"^(\S+) = (.+)$")
LISTING_LINE = re.compile(r"^\s*\d+\s*:\s*(\S+)\s+(.*)$")
BIN = re.compile(r"\.\d+$")


class BenchError(ValueError):
    """A file of the sample is missing, garbled or short of a value."""


@dataclass(frozen=True)
class Mosfet:
    name: str
    drain: str
    gate: str
    source: str
    body: str
    model: str
    polarity: str                       # nmos or pmos


@dataclass(frozen=True)
class Figures:
    psrr_db: float
    vout_dc_mv: float
    vicm_v: float
    tail_ua: float


# ---- Reading ---------------------------------------------------------------


def parse_values(text: str, source: str) -> dict:
    """Lines "name = value" as ngspice prints them; the values stay text."""
    values = {}
    for index, line in enumerate(text.splitlines(), 1):
        if not line.strip():
            continue
        match = VALUE_LINE.match(line.strip())
        if not match:
            raise BenchError(f"{source} line {index} is not 'name = value': {line.strip()!r}")
        name = match.group(1).lower()
        if name in values:
            raise BenchError(f"{source} gives {name} twice")
        values[name] = match.group(2).strip()
    if not values:
        raise BenchError(f"{source} holds no value")
    return values


def number(values: dict, name: str, source: str) -> float:
    if name not in values:
        raise BenchError(f"{source} holds no {name}")
    try:
        result = float(values[name])
    except ValueError:
        raise BenchError(f"{name} = {values[name]} in {source} is not a number") from None
    if not math.isfinite(result):
        raise BenchError(f"{name} = {values[name]} in {source} is not finite")
    return result


def compact_listing(text: str) -> str:
    """MOSFET lines of ngspice's expanded listing up to the model, and the type
    of each MOS model with its bin number dropped. The whole listing repeats
    every model bin for every device, several megabytes a sample."""
    devices, models = [], {}
    for line in text.splitlines():
        match = LISTING_LINE.match(line)
        if not match:
            continue
        head, rest = match.group(1).lower(), match.group(2).lower().split()
        if head == ".model" and len(rest) >= 2 and rest[1] in ("nmos", "pmos"):
            models.setdefault(f".model {BIN.sub('', rest[0])} {rest[1]}", None)
        elif head.startswith("m") and len(rest) >= 5:
            devices.append(" ".join([head] + rest[:5]))
    return "\n".join(devices + list(models)) + "\n"


def parse_mosfets(text: str, source: str) -> list:
    """Devices of a compacted listing, each with the polarity of its model."""
    polarity, devices = {}, []
    for index, line in enumerate(text.splitlines(), 1):
        words = line.lower().split()
        if not words:
            continue
        if words[0] == ".model" and len(words) == 3 and words[2] in ("nmos", "pmos"):
            polarity.setdefault(words[1], set()).add(words[2])
        elif words[0].startswith("m") and len(words) == 6:
            devices.append(words)
        else:
            raise BenchError(f"{source} line {index} is neither a MOSFET nor a model: {line!r}")
    mosfets = []
    for name, drain, gate, source_net, body, model in devices:
        kinds = set().union(*[found for bin_name, found in polarity.items()
                              if bin_name == model or bin_name.startswith(model + ".")])
        if len(kinds) != 1:
            raise BenchError(f"{source} gives {name} no single model type for {model}")
        mosfets.append(Mosfet(name, drain, gate, source_net, body, model, kinds.pop()))
    if not mosfets:
        raise BenchError(f"{source} holds no MOSFET")
    return mosfets


def read(folder: Path, name: str) -> str:
    path = folder / name
    if not path.is_file():
        raise BenchError(f"ngspice wrote no {name} in {folder}")
    return path.read_text()


def devices_text(folder: Path) -> str:
    """The compacted listing, written once from the full one, which is removed."""
    listing = folder / LISTING_FILE
    if listing.is_file():
        (folder / DEVICES_FILE).write_text(compact_listing(listing.read_text()))
        listing.unlink()
    return read(folder, DEVICES_FILE)


# ---- Figures ---------------------------------------------------------------


def on_tail(net: str, tail: str = TAIL_NET) -> bool:
    """TAIL itself, or one of its pieces under resistive extraction."""
    return net == tail or net.startswith(tail + "__")


def voltage(values: dict, net: str) -> float:
    return 0.0 if net in ("0", "gnd") else number(values, net, OP_FILE)


def tail_current_ua(mosfets: list, values: dict, tail: str = TAIL_NET) -> float:
    """Current of the devices whose source is TAIL: the input pair.

    An extracted netlist may list a device's drain and source either way
    round, and ngspice gives id the same sign both ways, so the source is
    found from the node voltages: the higher channel terminal of a pMOS, the
    lower of an nMOS. The tail source has its drain on TAIL and is left out.
    """
    total, pair, supply = 0.0, 0, 0
    for device in mosfets:
        drain, source = on_tail(device.drain, tail), on_tail(device.source, tail)
        if drain == source:
            continue
        tail_node, other = (device.drain, device.source) if drain else (device.source,
                                                                        device.drain)
        higher = voltage(values, tail_node) >= voltage(values, other)
        if higher == (device.polarity == "pmos"):
            total += abs(number(values, f"@{device.name}[id]", OP_FILE))
            pair += 1
        else:
            supply += 1
    if not pair or not supply:
        raise BenchError(f"{tail} is the source of {pair} device(s) and the drain of "
                         f"{supply}; expected both")
    return total * 1e6


def psrr_db(input_gain: float, supply_gain: float) -> float:
    """Differential gain over supply gain, in dB, both in the same loop."""
    if input_gain <= 0 or supply_gain <= 0:
        raise BenchError(f"gains must be positive: input {input_gain}, supply {supply_gain}")
    return 20 * math.log10(input_gain / supply_gain)


def ac_gains(values: dict) -> tuple:
    """Gains of both .ac runs. With the loop closed through Ci the differential
    gain is near 1; far from it, the .ac found another operating point."""
    for run in ("supply", "input"):
        hertz = number(values, f"{run}_hz", AC_FILE)
        if not math.isclose(hertz, FREQUENCY_HZ, rel_tol=1e-6):
            raise BenchError(f"the {run} .ac ran at {hertz:g} Hz, not {FREQUENCY_HZ:g} Hz")
    input_gain = number(values, "input_gain", AC_FILE)
    if abs(input_gain - 1) > LOOP_GAIN_TOLERANCE:
        raise BenchError(f"differential gain {input_gain:.4g} in the hold loop is not near 1")
    return input_gain, number(values, "supply_gain", AC_FILE)


def reference_vcmi_v(folder: Path) -> float:
    """VCMI as the deck sets it, which the tests hold to the design value."""
    return number(parse_values(read(folder, OP_FILE), OP_FILE), "vcmi", OP_FILE)


def measure(folder: Path) -> Figures:
    op = parse_values(read(folder, OP_FILE), OP_FILE)
    mosfets = parse_mosfets(devices_text(folder), DEVICES_FILE)
    input_gain, supply_gain = ac_gains(parse_values(read(folder, AC_FILE), AC_FILE))
    outp, outn = number(op, "outp", OP_FILE), number(op, "outn", OP_FILE)
    inp, inn = number(op, "inp", OP_FILE), number(op, "inn", OP_FILE)
    return Figures(psrr_db(input_gain, supply_gain), 1e3 * (outp - outn), (inp + inn) / 2,
                   tail_current_ua(mosfets, op))


# ---- Failed-run rules ------------------------------------------------------


def failures(figures: Figures, vcmi_v: float, tail_design_ua: float) -> list:
    """Why the sample is a failed run; empty when its operating point holds."""
    reasons = []
    if abs(figures.vout_dc_mv) > BALANCE_MV:
        reasons.append(f"DC differential output {figures.vout_dc_mv:.4g} mV is more than "
                       f"{BALANCE_MV:g} mV from balance")
    if abs(figures.vicm_v - vcmi_v) > VICM_TOLERANCE_V:
        reasons.append(f"input common mode {figures.vicm_v:.5g} V is more than "
                       f"{1e3 * VICM_TOLERANCE_V:g} mV from VCMI ({vcmi_v:g} V)")
    if abs(figures.tail_ua / tail_design_ua - 1) > TAIL_TOLERANCE:
        reasons.append(f"tail current {figures.tail_ua:.4g} uA is more than "
                       f"{100 * TAIL_TOLERANCE:g} % from its design value "
                       f"({tail_design_ua:g} uA)")
    return reasons


def main() -> int:
    if not os.environ.get("SIGNOFF_DIR"):
        print("psrr_post: SIGNOFF_DIR is not set", file=sys.stderr)
        return 1
    folder = Path(os.environ["SIGNOFF_DIR"])
    try:
        figures, vcmi_v = measure(folder), reference_vcmi_v(folder)
    except (OSError, BenchError) as error:
        print(f"psrr_post: {error}", file=sys.stderr)
        return 1
    reasons = failures(figures, vcmi_v, Ota("ota1").tail_current_ua())
    if reasons:
        print(f"psrr_post: failed run, not a figure: {'; '.join(reasons)}", file=sys.stderr)
        return 1
    print(f"psrr_db = {figures.psrr_db:.6g}")
    print(f"vout_dc_mv = {figures.vout_dc_mv:.6g}")
    print(f"vicm_v = {figures.vicm_v:.6g}")
    print(f"tail_ua = {figures.tail_ua:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
