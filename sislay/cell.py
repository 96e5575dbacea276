# ----------------------------------------------------------------------------
# cell.py                 Cell base: parameters, ports and view writers
# ----------------------------------------------------------------------------

import functools
import math
import os
from dataclasses import dataclass, field, fields, replace
from pathlib import Path

import klayout.db as kdb

from sislay import tech
from sislay.geometry import Shapes

GENERATOR = "sislay.build"


class BuildError(RuntimeError):
    """A view could not be written."""


# ---- Checked parameters ----------------------------------------------------


def length_um(default, low, high, key=""):
    """A length in um, on the manufacturing grid, within [low, high].

    key stands before the value in the cell's name.
    """
    return field(default=default, metadata={"kind": "length", "low": low, "high": high,
                                            "key": key})


def count(default, low, high, key=""):
    return field(default=default, metadata={"kind": "count", "low": low, "high": high,
                                            "key": key})


def choice(default, options, key=""):
    return field(default=default, metadata={"kind": "choice", "options": tuple(options),
                                            "key": key})


def ratios(default, low, high, longest, key="r"):
    """A tuple of integers, each within [low, high], one to longest of them."""
    return field(default=default, metadata={"kind": "ratios", "low": low, "high": high,
                                            "longest": longest, "key": key})


def number(default, low, high, unit=""):
    """A plain quantity within [low, high], in the unit its name gives."""
    return field(default=default, metadata={"kind": "number", "low": low, "high": high,
                                            "unit": unit})


def check_field(owner: str, item, value):
    kind = item.metadata.get("kind")
    where = f"{owner}.{item.name}"
    if kind == "length":
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
            raise ValueError(f"{where} = {value!r}: must be a number of um")
        low, high = item.metadata["low"], item.metadata["high"]
        if not low <= value <= high:
            raise ValueError(f"{where} = {value!r}: must lie in [{low}, {high}] um")
        if abs(value * 1000 / tech.GRID_NM - round(value * 1000 / tech.GRID_NM)) > 1e-6:
            raise ValueError(f"{where} = {value!r}: must be a multiple of {tech.GRID_NM} nm")
    elif kind == "count":
        if isinstance(value, bool) or not isinstance(value, int):
            raise ValueError(f"{where} = {value!r}: must be an integer")
        low, high = item.metadata["low"], item.metadata["high"]
        if not low <= value <= high:
            raise ValueError(f"{where} = {value!r}: must lie in [{low}, {high}]")
    elif kind == "number":
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
            raise ValueError(f"{where} = {value!r}: must be a number")
        low, high = item.metadata["low"], item.metadata["high"]
        if not low <= value <= high:
            unit = f" {item.metadata['unit']}" if item.metadata["unit"] else ""
            raise ValueError(f"{where} = {value!r}: must lie in [{low}, {high}]{unit}")
    elif kind == "ratios":
        low, high, longest = (item.metadata[key] for key in ("low", "high", "longest"))
        if not isinstance(value, tuple) or not 1 <= len(value) <= longest:
            raise ValueError(f"{where} = {value!r}: must be a tuple of 1 to {longest} integers")
        for entry in value:
            if isinstance(entry, bool) or not isinstance(entry, int) or not low <= entry <= high:
                raise ValueError(f"{where} = {value!r}: each entry must be an integer "
                                 f"in [{low}, {high}]")
    elif kind == "choice":
        options = item.metadata["options"]
        if value not in options:
            raise ValueError(f"{where} = {value!r}: must be one of {', '.join(map(str, options))}")


def tag(value) -> str:
    """A parameter value as it appears in a cell name (0.5 -> 0p5, (1, 2) -> 1x2)."""
    if isinstance(value, tuple):
        return "x".join(tag(entry) for entry in value)
    if isinstance(value, float):
        text = f"{value:.3f}".rstrip("0").rstrip(".")
        return text.replace(".", "p")
    return str(value).lower()


# ---- Port description ------------------------------------------------------


@dataclass(frozen=True)
class Port:
    name: str
    layer: str
    box: kdb.Box
    use: str = "SIGNAL"       # LEF USE: SIGNAL, POWER or GROUND


# ---- Checked dataclass -----------------------------------------------------


@dataclass(frozen=True)
class Checked:
    """A frozen dataclass whose fields are checked when it is made."""

    def __post_init__(self):
        owner = type(self).__name__
        for item in fields(self):
            check_field(owner, item, getattr(self, item.name))
        self.check()

    def check(self):
        """Rules that tie several parameters together."""


# ---- Cell ------------------------------------------------------------------


@dataclass(frozen=True)
class Cell(Checked):
    """A drawn cell with its schematic, layout and abstract."""

    prefix = "cell"

    @property
    def name(self) -> str:
        parts = [self.prefix] + [item.metadata.get("key", "") + tag(getattr(self, item.name))
                                 for item in fields(self)]
        return "_".join(parts)

    # What a subclass gives

    def ports(self) -> tuple:
        raise NotImplementedError

    def devices(self) -> list:
        """SPICE lines inside the subcircuit, written from the parameters."""
        raise NotImplementedError

    def children(self) -> list:
        return [child for child, _, _ in drawing(self).placed]

    def draw(self) -> tuple:
        """(shapes, [(child, x, y)], [Port]) in any origin; drawing() moves them."""
        raise NotImplementedError

    # Schematic

    def subckt(self) -> str:
        lines = [f".subckt {self.name} {' '.join(self.ports())}"]
        lines += self.devices()
        lines.append(f".ends {self.name}")
        return "\n".join(lines) + "\n"

    def spice(self) -> str:
        seen, order = set(), []

        def visit(cell):
            for child in cell.children():
                visit(child)
            if cell.name not in seen:
                seen.add(cell.name)
                order.append(cell)

        visit(self)
        text = f"* Generated by {GENERATOR} from {type(self).__module__}; do not edit\n"
        return text + "\n" + "\n".join(cell.subckt() for cell in order)

    # Layout

    def _cell(self, layout: kdb.Layout, top: bool) -> kdb.Cell:
        existing = layout.cell(self.name)
        if existing is not None and not top:
            return existing
        drawn = drawing(self)
        shapes, placed, ports = drawn.shapes, drawn.placed, drawn.ports
        cell = layout.create_cell(self.name)
        shapes.write(layout, cell)
        for child, x, y in placed:
            cell.insert(kdb.CellInstArray(child._cell(layout, False).cell_index(), kdb.Trans(x, y)))
        if top:
            names = [port.name for port in ports]
            if names != list(self.ports()):
                raise BuildError(f"{self.name}: drawn ports {names} differ from {list(self.ports())}")
            pins = Shapes()
            for port in ports:
                pins.pin(port.layer, port.name, port.box)
            pins.write(layout, cell)
        return cell

    def layout(self) -> kdb.Layout:
        layout = kdb.Layout()
        layout.dbu = tech.DBU_UM
        self._cell(layout, True)
        return layout

    def outline(self) -> kdb.Box:
        return drawing(self).shapes.bbox(["boundary"])

    # Abstract

    def lef(self) -> str:
        layout = self.layout()
        cell = layout.cell(self.name)
        outline = self.outline()
        ports = drawing(self).ports
        um = lambda value: f"{value / 1000:.3f}"

        def rect(box):
            return f"        RECT {um(box.left)} {um(box.bottom)} {um(box.right)} {um(box.top)} ;"

        lines = [
            f"# Generated by {GENERATOR} from {type(self).__module__}; do not edit",
            "VERSION 5.7 ;",
            'BUSBITCHARS "[]" ;',
            'DIVIDERCHAR "/" ;',
            f"MACRO {self.name}",
            "  CLASS BLOCK ;",
            "  ORIGIN 0 0 ;",
            f"  FOREIGN {self.name} 0 0 ;",
            f"  SIZE {um(outline.width())} BY {um(outline.height())} ;",
        ]
        pin_region = {layer: kdb.Region() for layer in tech.METALS}
        for port in ports:
            lines += [
                f"  PIN {port.name}",
                "    DIRECTION INOUT ;",
                f"    USE {port.use} ;",
                "    PORT",
                f"      LAYER {tech.LEF_NAMES[port.layer]} ;",
                rect(port.box),
                "    END",
                f"  END {port.name}",
            ]
            pin_region[port.layer].insert(port.box)
        lines.append("  OBS")
        for layer in tech.METALS:
            index = layout.layer(*tech.LAYERS[layer])
            region = kdb.Region(cell.begin_shapes_rec(index)).merged() - pin_region[layer]
            if region.is_empty():
                continue
            lines.append(f"      LAYER {tech.LEF_NAMES[layer]} ;")
            pieces = region.decompose_trapezoids_to_region(kdb.Polygon.TD_simple)
            for box in sorted(polygon.bbox() for polygon in pieces.each()):
                lines.append(rect(box))
        lines += ["  END", f"END {self.name}", "", "END LIBRARY"]
        return "\n".join(lines) + "\n"

    # Files

    def write(self, folder, views=("spice", "gds", "lef")) -> dict:
        """Write the views into folder/spice, folder/gds and folder/lef."""
        written = {}
        texts = {"spice": self.spice, "lef": self.lef}
        for view in views:
            path = Path(folder) / view / f"{self.name}.{view}"
            try:
                path.parent.mkdir(parents=True, exist_ok=True)
                if view == "gds":
                    options = kdb.SaveLayoutOptions()
                    options.format = "GDS2"
                    options.gds2_write_timestamps = False
                    self.layout().write(str(path), options)
                else:
                    path.write_text(texts[view]())
            except OSError as error:
                raise BuildError(f"cannot write {path}: {error.strerror or error}") from error
            if view == "gds" and not os.path.getsize(path):
                raise BuildError(f"{path} is empty")
            written[view] = path
        return written


@dataclass(frozen=True)
class Drawing:
    shapes: Shapes
    placed: list            # (child, x, y) of each instance, in this cell's units
    ports: list
    shift: tuple            # what was added to the coordinates that draw() gave


@functools.lru_cache(maxsize=None)
def drawing(cell: Cell) -> Drawing:
    """A cell's shapes, children and ports, moved so that its outline starts at 0, 0.

    draw() places each child by the child's own drawing coordinates, so an
    instance goes where draw() put the child's origin.
    """
    shapes, placed, ports = cell.draw()
    moved_children = []
    for child, x, y in placed:
        cdx, cdy = drawing(child).shift
        moved_children.append((child, x - cdx, y - cdy))
    box = shapes.bbox()
    for child, x, y in moved_children:
        box += child.outline().moved(x, y)
    if box.empty():
        raise BuildError(f"{cell.name}: nothing drawn")
    dx, dy = -box.left, -box.bottom
    moved = Shapes()
    moved.merge(shapes, dx, dy)
    moved.rect("boundary", 0, 0, box.width(), box.height())
    moved_children = [(child, x + dx, y + dy) for child, x, y in moved_children]
    ports = [replace(port, box=port.box.moved(dx, dy)) for port in ports]
    return Drawing(moved, moved_children, ports, (dx, dy))
