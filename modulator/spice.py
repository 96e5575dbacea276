# ----------------------------------------------------------------------------
# spice.py                ngspice runs at the specification's corners
# ----------------------------------------------------------------------------

import os
import re
import subprocess
import tempfile
import tomllib
from dataclasses import dataclass
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
LIMITS = ROOT / "signoff" / "stage1.limits.toml"
FIGURE = re.compile(r"^(\w+)\s+=\s+(\S+)\s*$", re.M)
FAILED = re.compile(r"^(Error|.*error on line|.*unknown subckt|.*could not find a valid modelname"
                    r"|.*timestep too small)", re.M | re.I)


SPICEINIT = "set num_threads=1\n"


class SpiceError(RuntimeError):
    """An ngspice run failed or printed no figure it was asked for."""


@dataclass(frozen=True)
class Corner:
    name: str
    process: str
    vdd: float
    temp: float
    res: str = "typical"
    cap: str = "typical"


def corners(path: Path = LIMITS) -> list:
    """The corners of the locked specification, in its order."""
    table = tomllib.loads(Path(path).read_text())
    found = [Corner(item["name"], item["process"], float(item["vdd"]), float(item["temp"]),
                    item.get("res", "typical"), item.get("cap", "typical"))
             for item in table.get("corner", [])]
    if not found:
        raise SpiceError(f"{path} holds no corner")
    return found


def corner(name: str) -> Corner:
    for item in corners():
        if item.name == name:
            return item
    raise SpiceError(f"no corner named {name!r}")


def header(item: Corner) -> str:
    """Model set of one corner, as sign-off includes it."""
    root = Path(os.environ.get("PDK_ROOT", "")) / "sky130A" / "libs.tech" / "combined"
    if not root.is_dir():
        raise SpiceError(f"no combined sky130A models under PDK_ROOT ({root})")
    level = {"typical": "nom", "high": "high", "low": "low"}
    rescap = ("res_typical__cap_typical" if item.res == "typical"
              else f"res_{item.res}__cap_{item.cap}")
    lines = [f"* {item.name}: {item.process}, {item.vdd} V, {item.temp:g} C",
             ".param MC_MM_SWITCH=0", ".param MC_PR_SWITCH=0", ".param corner_factor=1",
             ".param process_mc_factor=1", ".param mismatch_factor=1"]
    files = [f"continuous/parameters_fet_{item.process}.spice",
             f"continuous/parameters_res_{level[item.res]}.spice",
             f"continuous/parameters_cap_{level[item.cap]}.spice"]
    files += [f"continuous/models_{kind}.spice"
              for kind in ("global", "fet", "bjt", "diodes", "resistors", "capacitors")]
    files += [f"corners/{item.process}.spice", f"corners/{item.process}/specialized_cells.spice",
              f"rescap/{rescap}.spice", f"rescap/{rescap}__lin.spice"]
    lines += [f".include {root / name}" for name in files]
    lines += [f".temp {item.temp:g}", f".param vdd={item.vdd}", ".option seed=1"]
    return "\n".join(lines) + "\n"


def run(deck: str, item: Corner, wanted=(), folder=None, timeout=600, files=()) -> dict:
    """Run one deck at one corner on one thread; figures printed as "name = value".

    Every name in wanted must be printed, or the run fails. Each file named in
    files (written by wrdata) comes back as rows of numbers under its name.
    """
    with tempfile.TemporaryDirectory() as scratch:
        work = Path(folder or scratch)
        work.mkdir(parents=True, exist_ok=True)
        title, _, body = deck.partition("\n")
        (work / "run.sp").write_text(f"{title}\n{header(item)}{body}")
        # ngspice evaluates devices on two threads unless told otherwise, and
        # reads no OMP_NUM_THREADS; it reads .spiceinit from its folder.
        (work / ".spiceinit").write_text(SPICEINIT)
        env = dict(os.environ, OMP_NUM_THREADS="1")
        try:
            result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=work, capture_output=True,
                                    text=True, timeout=timeout, env=env)
        except subprocess.TimeoutExpired as error:
            raise SpiceError(f"ngspice took over {timeout} s at {item.name}") from error
        text = result.stdout + result.stderr
        (work / "run.log").write_text(text)
        tables = {}
        for name in files:
            path = work / name
            if not path.is_file():
                raise SpiceError(f"ngspice wrote no {name} at {item.name}")
            tables[name] = [[float(value) for value in line.split()]
                            for line in path.read_text().splitlines() if line.strip()]
    if result.returncode or FAILED.search(text):
        lines = [line for line in text.splitlines() if FAILED.search(line)]
        raise SpiceError(f"ngspice failed at {item.name}: {'; '.join(lines[:3]) or result.returncode}")
    figures = {}
    for name, value in FIGURE.findall(text):
        try:
            figures.setdefault(name, []).append(float(value))
        except ValueError as error:
            raise SpiceError(f"{name} = {value} at {item.name} is not a number") from error
    missing = [name for name in wanted if name not in figures]
    if missing:
        raise SpiceError(f"ngspice printed no {', '.join(missing)} at {item.name}")
    figures = {name: values[0] if len(values) == 1 else values for name, values in figures.items()}
    figures.update(tables)
    return figures
