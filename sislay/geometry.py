# ----------------------------------------------------------------------------
# geometry.py             Rectangles, cut arrays, via stacks and labels
# ----------------------------------------------------------------------------

from collections import defaultdict
from dataclasses import dataclass

import klayout.db as kdb

from sislay import tech
from sislay.tech import rule

# ---- Via stacks: cut layer, rules of the cut and of the metals around it ----


@dataclass(frozen=True)
class CutRule:
    cut: str
    below: str
    above: str
    size: int
    space: int
    enc_below: int
    enc_below_one: int
    enc_above: int
    enc_above_one: int


CUTS = {
    ("li1", "met1"): CutRule("mcon", "li1", "met1", rule("mcon_size"), rule("mcon_space"),
                             0, 0, rule("m1_enc_mcon"), rule("m1_enc_mcon_one")),
    ("met1", "met2"): CutRule("via", "met1", "met2", rule("via_size"), rule("via_space"),
                              rule("m1_enc_via"), rule("m1_enc_via_one"),
                              rule("m2_enc_via"), rule("m2_enc_via_one")),
    ("met2", "met3"): CutRule("via2", "met2", "met3", rule("via2_size"), rule("via2_space"),
                              rule("m2_enc_via2"), rule("m2_enc_via2_one"),
                              rule("m3_enc_via2"), rule("m3_enc_via2")),
    ("met3", "met4"): CutRule("via3", "met3", "met4", rule("via3_size"), rule("via3_space"),
                              rule("m3_enc_via3"), rule("m3_enc_via3_one"),
                              rule("m4_enc_via3"), rule("m4_enc_via3")),
}

STACK = ("li1", "met1", "met2", "met3", "met4")
MIN_AREA = {layer: round(tech.RULES[key].value_um * 1e6)
            for layer, key in (("li1", "li_area"), ("met1", "m1_area"), ("met2", "m2_area"),
                               ("met3", "m3_area"), ("met4", "m4_area"))}


def snap(value: float) -> int:
    """Round a coordinate in nm down to the manufacturing grid."""
    grid = tech.GRID_NM
    return int(value // grid) * grid


def snap_up(value: float) -> int:
    grid = tech.GRID_NM
    return -int(-value // grid) * grid


# ---- Shape collection ------------------------------------------------------


@dataclass(frozen=True)
class Label:
    layer: str
    text: str
    x: int
    y: int


class Shapes:
    """Rectangles and labels by layer name, in nm, before they go into a cell."""

    def __init__(self):
        self.boxes = defaultdict(list)
        self.labels = []

    def rect(self, layer: str, x1: int, y1: int, x2: int, y2: int) -> kdb.Box:
        if layer not in tech.LAYERS:
            raise ValueError(f"unknown layer {layer!r}")
        box = kdb.Box(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2))
        for value in (box.left, box.bottom, box.right, box.top):
            if value % tech.GRID_NM:
                raise ValueError(f"{layer} rectangle {box} is off the {tech.GRID_NM} nm grid")
        if box.width() <= 0 or box.height() <= 0:
            raise ValueError(f"{layer} rectangle {box} is empty")
        self.boxes[layer].append(box)
        return box

    def add(self, layer: str, box: kdb.Box) -> kdb.Box:
        return self.rect(layer, box.left, box.bottom, box.right, box.top)

    def label(self, layer: str, text: str, x: int, y: int):
        self.labels.append(Label(layer, text, x, y))

    def pin(self, layer: str, text: str, box: kdb.Box):
        """A port: its pin shape and its text label, on one metal."""
        self.add(f"{layer}.pin", box)
        self.label(f"{layer}.lbl", text, box.center().x, box.center().y)

    def bbox(self, layers=None) -> kdb.Box:
        total = kdb.Box()
        for layer, boxes in self.boxes.items():
            if layers is None or layer in layers:
                for box in boxes:
                    total += box
        return total

    def merge(self, other: "Shapes", dx: int = 0, dy: int = 0):
        for layer, boxes in other.boxes.items():
            for box in boxes:
                self.add(layer, box.moved(dx, dy))
        for item in other.labels:
            self.label(item.layer, item.text, item.x + dx, item.y + dy)

    def write(self, layout: kdb.Layout, cell: kdb.Cell):
        for layer in sorted(self.boxes):
            index = layout.layer(*tech.LAYERS[layer])
            region = kdb.Region()
            for box in self.boxes[layer]:
                region.insert(box)
            region.merge()
            cell.shapes(index).insert(region)
        for item in self.labels:
            index = layout.layer(*tech.LAYERS[item.layer])
            cell.shapes(index).insert(kdb.Text(item.text, kdb.Trans(item.x, item.y)))


# ---- Cut arrays ------------------------------------------------------------


def cut_positions(low: int, high: int, size: int, space: int) -> list[int]:
    """Lower edges of as many cuts as fit between low and high, centred."""
    room = high - low
    if room < size:
        return []
    count = (room - size) // (size + space) + 1
    used = count * size + (count - 1) * space
    start = snap(low + (room - used) / 2)
    return [start + index * (size + space) for index in range(count)]


def cut_array(shapes: Shapes, layer: str, box: kdb.Box, size: int, space: int,
              enc_x: int = 0, enc_y: int = 0) -> list[kdb.Box]:
    """Fill a box, shrunk by the enclosures, with square cuts."""
    xs = cut_positions(box.left + enc_x, box.right - enc_x, size, space)
    ys = cut_positions(box.bottom + enc_y, box.top - enc_y, size, space)
    if not xs or not ys:
        raise ValueError(f"no {layer} cut fits in {box} with enclosure {enc_x}, {enc_y}")
    return [shapes.rect(layer, x, y, x + size, y + size) for x in xs for y in ys]


def via_pad(shapes: Shapes, lower: str, upper: str, x: int, y: int,
            vertical: tuple = ()) -> dict:
    """One cut at (x, y) between two adjacent metals, with its two pads.

    A pad's larger, one-direction enclosure lies along x, or along y for the
    layers named in vertical. A pad under its layer's minimum area grows the
    same way.
    """
    spec = CUTS[(lower, upper)]
    half = spec.size // 2
    shapes.rect(spec.cut, x - half, y - half, x + half, y + half)
    pads = {}
    for layer, enc, enc_one in ((lower, spec.enc_below, spec.enc_below_one),
                                (upper, spec.enc_above, spec.enc_above_one)):
        if layer == "li1":
            continue
        along_y = layer in vertical
        ex, ey = (enc, enc_one) if along_y else (enc_one, enc)
        width, height = spec.size + 2 * ex, spec.size + 2 * ey
        if width * height < MIN_AREA[layer]:
            if along_y:
                ey = snap_up((MIN_AREA[layer] / width - spec.size) / 2)
            else:
                ex = snap_up((MIN_AREA[layer] / height - spec.size) / 2)
        pads[layer] = shapes.rect(layer, x - half - ex, y - half - ey, x + half + ex, y + half + ey)
    return pads


def via_stack(shapes: Shapes, bottom: str, top: str, x: int, y: int,
              vertical: tuple = ()) -> dict:
    """Cuts from one metal up to another at one point; returns the pads drawn."""
    if bottom not in STACK or top not in STACK or STACK.index(bottom) >= STACK.index(top):
        raise ValueError(f"no via stack from {bottom!r} up to {top!r}: the layers go "
                         f"{', '.join(STACK)}")
    start, stop = STACK.index(bottom), STACK.index(top)
    pads = {}
    for lower, upper in zip(STACK[start:stop], STACK[start + 1:stop + 1]):
        for layer, box in via_pad(shapes, lower, upper, x, y, vertical).items():
            pads[layer] = pads[layer] + box if layer in pads else box
    return pads
