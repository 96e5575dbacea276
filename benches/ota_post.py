# ----------------------------------------------------------------------------
# ota_post.py             OTA bench figures from the run's files
# ----------------------------------------------------------------------------

import math
import os
import re
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))           # this tree's modulator, not an installed copy

from modulator import spice  # noqa: E402
from modulator.sizing import linear_range, unity_crossings  # noqa: E402

OTAS = ("ota1", "ota2")
DEVICES = "ota_devices.txt"
FIELDS = ("id", "vds", "vgs", "vdsat")

RAMP_TAUS = 100                         # least ramp, in dominant-pole time constants

# A device whose drain, gate and source sit on one net reads 0 V across
# them; 1 uV leaves room for the pieces of a net that rc extraction makes.
SHORTED_V = 1e-6

HEADER = re.compile(r"^(\S+):$")
MODEL = re.compile(r"^\s+model\s+=\s+\S+$")
FIELD = re.compile(r"^\s+(\w+)\s+(\S+)$")
OFFSET = re.compile(r"^(\w+)_offset_uv = (\S+)$", re.M)


class BenchError(ValueError):
    """A file of the run is missing, empty or garbled."""


def number(text: str, what: str) -> float:
    try:
        value = float(text)
    except ValueError:
        raise BenchError(f"{what}: {text!r} is not a number") from None
    if not math.isfinite(value):
        raise BenchError(f"{what} is {text}")
    return value


# ---- Files of the run ------------------------------------------------------


def read_table(path: Path, columns: int) -> list:
    """Rows of a wrdata file, each with exactly the given number of columns."""
    if not path.is_file():
        raise BenchError(f"the run wrote no {path.name}")
    rows = []
    for row_number, line in enumerate(path.read_text().splitlines(), 1):
        if not line.strip():
            continue
        row = [number(item, f"{path.name}, line {row_number}") for item in line.split()]
        if len(row) != columns:
            raise BenchError(f"{path.name}, line {row_number}: {len(row)} columns, "
                             f"expected {columns}")
        rows.append(row)
    if len(rows) < 5:
        raise BenchError(f"{path.name} holds {len(rows)} rows")
    return rows


def parse_devices(text: str) -> dict:
    """Operating point of every MOSFET in ngspice's 'show' listing (altshow)."""
    found, current = {}, None
    for line in text.splitlines():
        if not line.strip() or MODEL.match(line):
            continue
        header = HEADER.match(line)
        field = FIELD.match(line)
        if header:
            current = header.group(1).lower()
            found[current] = {}
        elif field and current is not None:
            name, value = field.groups()
            found[current][name] = number(value, f"{current} {name}")
        else:
            raise BenchError(f"device listing: unexpected line {line.strip()!r}")
    for name, values in found.items():
        missing = [item for item in FIELDS if item not in values]
        if missing:
            raise BenchError(f"device listing: {name} has no {', '.join(missing)}")
    return found


def cell_devices(devices: dict, instance: str) -> dict:
    """Devices inside one instance of the deck, such as xota1."""
    prefix = f"m.{instance.lower()}."
    return {name: values for name, values in devices.items() if name.startswith(prefix)}


def read_offsets(log: str) -> dict:
    """Input offset of each OTA at the .op, as the deck echoed it, in uV."""
    failed = [line for line in log.splitlines() if spice.FAILED.search(line)]
    if failed:
        raise BenchError(f"ngspice failed: {'; '.join(failed[:3])}")
    offsets = {}
    for ota, value in OFFSET.findall(log):
        if ota in offsets:
            raise BenchError(f"run.log holds {ota}_offset_uv twice")
        offsets[ota] = number(value, f"{ota}_offset_uv")
    missing = [ota for ota in OTAS if ota not in offsets]
    if missing:
        raise BenchError(f"run.log holds no offset of {', '.join(missing)}")
    return offsets


# ---- Figures ---------------------------------------------------------------


def is_shorted(values: dict) -> bool:
    return abs(values["vds"]) < SHORTED_V and abs(values["vgs"]) < SHORTED_V


def saturation_margin(devices: dict) -> tuple:
    """(device, least |vds| - |vdsat| in V) over every device but shorted dummies."""
    margins = {name: abs(values["vds"]) - abs(values["vdsat"])
               for name, values in devices.items() if not is_shorted(values)}
    if not margins:
        raise BenchError("every device is a shorted dummy")
    name = min(margins, key=margins.get)
    return name, margins[name]


def dc_gain_db(rows: list) -> float:
    """Open-loop gain at the first point of the sweep, which must be 1 Hz."""
    frequency, gain = rows[0][0], rows[0][1]
    if abs(frequency - 1.0) > 1e-6:
        raise BenchError(f"the open-loop sweep starts at {frequency:g} Hz, not 1 Hz")
    return gain


def loop_figures(rows: list) -> tuple:
    """(first unity-gain frequency in MHz, least phase margin over every crossing)."""
    ugf_hz, pm_deg = unity_crossings(rows)
    return ugf_hz / 1e6, pm_deg


def transfer_range(rows: list, gain_db: float, ugf_mhz: float) -> float:
    """Linear range, +- V, of the ramp's rows (time, vin, time, vout).

    The ramp falls from the offset to its low end and then rises; its rising
    part, from the lowest input on, must last 100 times the dominant pole's
    time constant, gain over 2 pi UGF, and both its ends must lie outside the
    linear range.
    """
    if not rows:
        raise BenchError("the ramp holds no rows")
    start = min(range(len(rows)), key=lambda index: rows[index][1])
    rows = rows[start:]
    time = [row[0] for row in rows]
    pairs = [[row[1], row[3]] for row in rows]
    tau = 10 ** (gain_db / 20) / (2 * math.pi * ugf_mhz * 1e6)
    if time[-1] - time[0] < RAMP_TAUS * tau:
        raise BenchError(f"the ramp lasts {time[-1] - time[0]:g} s, under {RAMP_TAUS} times "
                         f"the dominant pole's {tau:g} s")
    vin = [pair[0] for pair in pairs]
    if any(later <= earlier for earlier, later in zip(vin, vin[1:])):
        raise BenchError("the ramp's input does not rise at every point")
    slope = np.abs(np.gradient([pair[1] for pair in pairs], vin))
    if max(slope[0], slope[-1]) >= slope.max() / 2:
        raise BenchError("the ramp ends inside the linear range")
    return linear_range(pairs)


def ota_figures(folder: Path, ota: str, devices: dict) -> dict:
    open_loop = read_table(folder / f"{ota}_ac.txt", 4)
    transfer = read_table(folder / f"{ota}_transfer.txt", 4)
    own = cell_devices(devices, f"x{ota}")
    if not own:
        raise BenchError(f"{DEVICES} lists no device of {ota}")
    gain_db = dc_gain_db(open_loop)
    ugf_mhz, pm_deg = loop_figures(open_loop)
    _, margin = saturation_margin(own)
    return {"gain_db": gain_db, "ugf_mhz": ugf_mhz, "pm_deg": pm_deg,
            "sat_margin_mv": margin * 1e3,
            "linear_range_v": transfer_range(transfer, gain_db, ugf_mhz)}


def figures(folder: Path) -> list:
    """(name, value) in the order printed: gain_db of each OTA, ota1 first, then the rest."""
    log = folder / "run.log"
    if not log.is_file():
        raise BenchError("the run wrote no run.log")
    read_offsets(log.read_text())
    listing = folder / DEVICES
    if not listing.is_file():
        raise BenchError(f"the run wrote no {DEVICES}")
    devices = parse_devices(listing.read_text())
    found = {ota: ota_figures(folder, ota, devices) for ota in OTAS}
    out = [("gain_db", found[ota]["gain_db"]) for ota in OTAS]
    for ota in OTAS:
        out += [(f"{ota}_{name}", value) for name, value in found[ota].items()
                if name != "gain_db"]
    return out


def main() -> int:
    try:
        found = figures(Path(os.environ["SIGNOFF_DIR"]))
    except KeyError:
        print("ota_post: SIGNOFF_DIR is not set", file=sys.stderr)
        return 1
    except (OSError, ValueError, spice.SpiceError) as error:
        print(f"ota_post: {error}", file=sys.stderr)
        return 1
    for name, value in found:
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
