# ----------------------------------------------------------------------------
# guard.py                Guard-ring and deep n-well p-tap check
# ----------------------------------------------------------------------------

import argparse
import sys
from dataclasses import dataclass, field
from pathlib import Path

import klayout.db as kdb

from sislay import tech

PRIMITIVE_PREFIXES = ("diffpair_", "currentmirror_", "mimarray_", "resarray_", "polyres_", "pnparray_",
                      "dnwprobe_", "switch_")

LAYERS = tech.LAYERS

# Distances (um)
CONTACT_REACH_UM = 1.0      # any point of a tap ring to a licon on it
TAP_REACH_UM = 1.0          # nMOS diffusion in a DNW to a p-tap of its island
PWELL_GROW_UM = 0.13        # Magic's p-well around tap and n-diffusion
PWELL_CLOSE_UM = 0.42       # half of the 0.84 um gap that Magic closes

GDS_HEADER = b"\x00\x06\x00\x02"


class GuardError(RuntimeError):
    """A file or an instance that cannot be checked."""


# ---- Results ---------------------------------------------------------------


@dataclass(frozen=True)
class Finding:
    cell: str
    x_um: float
    y_um: float
    reason: str

    def line(self) -> str:
        return f"guard: FAIL {self.cell} at ({self.x_um:.3f}, {self.y_um:.3f}) um: {self.reason}"


@dataclass
class Report:
    path: str
    instances: int = 0
    failed: int = 0                                  # instances with a finding
    far: int = 0                                     # nMOS diffusions too far from a p-tap
    findings: list = field(default_factory=list)
    errors: list = field(default_factory=list)

    @property
    def passed(self) -> bool:
        return not self.findings and not self.errors


@dataclass(frozen=True)
class Verdict:
    """A primitive cell judged in its own coordinates."""
    devices: int
    problems: tuple = ()    # (text with an {at} field, point in the cell's units)


# ---- Layers ----------------------------------------------------------------


def layer(layout: kdb.Layout, cell: kdb.Cell, name: str) -> kdb.Region:
    """Merged shapes of one layer in a cell and everything below it."""
    index = layout.find_layer(kdb.LayerInfo(*LAYERS[name]))
    if index is None:
        return kdb.Region()
    return kdb.Region(cell.begin_shapes_rec(index)).merged()


def holes(polygon: kdb.Polygon) -> kdb.Region:
    region = kdb.Region()
    for number in range(polygon.holes()):
        region.insert(kdb.Polygon(list(polygon.each_point_hole(number))))
    return region


def units(layout: kdb.Layout, value_um: float) -> int:
    return int(round(value_um / layout.dbu))


# ---- Devices and rings of one primitive ------------------------------------


def devices(layout: kdb.Layout, cell: kdb.Cell) -> kdb.Region:
    """MOS gates, capm plates, poly resistor bodies and PNP emitters."""
    poly = layer(layout, cell, "poly")
    diff = layer(layout, cell, "diff")
    found = kdb.Region()
    found += poly & diff
    found += layer(layout, cell, "capm")
    found += poly & layer(layout, cell, "poly.res")
    found += diff & layer(layout, cell, "psdm") & layer(layout, cell, "pnp")

    # each device judged alone
    found.merged_semantics = False
    return found


def rings(layout: kdb.Layout, cell: kdb.Cell) -> tuple:
    """The area enclosed by the cell's own rings, and rings that lack contacts.

    A closed ring that lies inside the PNP marker is the base or collector of
    a PNP, not a guard ring, so it is left out.
    """
    pnp = layer(layout, cell, "pnp")
    licon = layer(layout, cell, "licon")
    dnwell = layer(layout, cell, "dnwell")
    reach = units(layout, CONTACT_REACH_UM)
    enclosed, bare = kdb.Region(), []

    # tap rings with contacts
    # A ring counts only when every point of it lies within CONTACT_REACH_UM, along x
    # and y, of a licon on the ring, so no stretch runs more than about 2 um uncut.
    for polygon in layer(layout, cell, "tap").each():
        ring = kdb.Region(polygon)
        if not polygon.holes() or not ring.inside(pnp).is_empty():
            continue
        uncovered = ring - (licon & ring).sized(reach)
        if uncovered.is_empty():
            enclosed += holes(polygon)
        else:
            bare.append(uncovered.bbox().p1)

    # n-well rings whose whole hole lies over the deep n-well
    for polygon in layer(layout, cell, "nwell").each():
        if not polygon.holes() or not kdb.Region(polygon).inside(pnp).is_empty():
            continue
        enclosed += holes(polygon).inside(dnwell)

    return enclosed, bare


def judge(layout: kdb.Layout, cell: kdb.Cell) -> Verdict:
    found = devices(layout, cell)
    total = found.count()
    if not total:
        return Verdict(0)
    enclosed, bare = rings(layout, cell)
    outside = found.not_inside(enclosed)
    if outside.is_empty():
        return Verdict(total)

    problems = []
    for point in bare:
        reach = f"{CONTACT_REACH_UM:g}"
        problems.append((f"tap ring has no licon within {reach} um of {{at}}", point))
    if enclosed.is_empty() and not bare:
        problems.append(("no closed tap ring or deep n-well ring of its own", None))
    else:
        first = min(outside.each(), key=lambda polygon: (polygon.bbox().left,
                                                         polygon.bbox().bottom))
        problems.append((f"{outside.count()} of {total} devices outside its own closed rings, "
                         "one at {at}", first.bbox().p1))
    return Verdict(total, tuple(problems))


# ---- Placements ------------------------------------------------------------


def placements(layout: kdb.Layout, top: kdb.Cell) -> list:
    """(cell, transformation) of every primitive placement under top, top included."""
    holds = {}

    def holds_primitive(index: int) -> bool:
        if index not in holds:
            cell = layout.cell(index)
            holds[index] = cell.name.startswith(PRIMITIVE_PREFIXES) or any(
                holds_primitive(child) for child in cell.each_child_cell())
        return holds[index]

    found = []

    def visit(cell: kdb.Cell, trans: kdb.ICplxTrans):
        if cell.name.startswith(PRIMITIVE_PREFIXES):
            found.append((cell, trans))
        for instance in cell.each_inst():
            if not holds_primitive(instance.cell_index):
                continue
            child = layout.cell(instance.cell_index)
            for element in instance.cell_inst.each_cplx_trans():
                visit(child, trans * element)

    visit(top, kdb.ICplxTrans())
    return found


def place(layout: kdb.Layout, trans: kdb.ICplxTrans, point: kdb.Point = None) -> tuple:
    moved = trans * (point if point is not None else kdb.Point(0, 0))
    return moved.x * layout.dbu, moved.y * layout.dbu


def um_text(xy: tuple) -> str:
    return f"({xy[0]:.3f}, {xy[1]:.3f}) um"


# ---- Deep n-well p-well islands --------------------------------------------


def far_diffusions(layout: kdb.Layout, top: kdb.Cell) -> list:
    """nMOS diffusions in a DNW with no p-tap of their own p-well island in reach."""
    diff = layer(layout, top, "diff")
    nwell = layer(layout, top, "nwell")
    dnwell = layer(layout, top, "dnwell")
    ndiff = (diff & layer(layout, top, "nsdm")) - nwell
    ptap = (layer(layout, top, "tap") & layer(layout, top, "psdm")) - nwell

    # islands as Magic builds them
    grow, close = units(layout, PWELL_GROW_UM), units(layout, PWELL_CLOSE_UM)
    islands = (ndiff + ptap).sized(grow).sized(close).sized(-close) & dnwell
    islands -= nwell

    nmos = ndiff.interacting(layer(layout, top, "poly") & ndiff).overlapping(dnwell)
    reach = units(layout, TAP_REACH_UM)
    far = kdb.Region()
    for island in islands.each():
        own = kdb.Region(island)
        members = nmos.interacting(own)
        if members.is_empty():
            continue
        taps = ptap.interacting(own)
        pairs = members.separation_check(taps, reach + 1, shielded=False)
        far += members.not_interacting(taps).not_interacting(pairs.first_edges())
    return sorted(polygon.bbox().p1 for polygon in far.each())


# ---- Files -----------------------------------------------------------------


def read(path) -> kdb.Layout:
    path = Path(path)
    try:
        with path.open("rb") as stream:
            head = stream.read(len(GDS_HEADER))
    except OSError as error:
        raise GuardError(f"{path}: {error.strerror or error}") from error
    if head != GDS_HEADER:
        raise GuardError(f"{path}: not a GDS file")
    layout = kdb.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        reason = str(error).split(", in file")[0].splitlines()[0] if str(error) else "read error"
        raise GuardError(f"{path}: unreadable GDS ({reason})") from error
    if not layout.cells():
        raise GuardError(f"{path}: no cells")
    return layout


def check_layout(layout: kdb.Layout, name: str = "") -> Report:
    report = Report(name)
    verdicts = {}
    for top in layout.top_cells():
        for cell, trans in placements(layout, top):
            report.instances += 1
            if cell.cell_index() not in verdicts:
                verdicts[cell.cell_index()] = judge(layout, cell)
            verdict = verdicts[cell.cell_index()]
            x, y = place(layout, trans)
            if not verdict.devices:
                report.errors.append(f"{name}: {cell.name} at {um_text((x, y))}: no devices found")
                continue
            if verdict.problems:
                report.failed += 1
            for text, point in verdict.problems:
                if point is not None:
                    text = text.format(at=um_text(place(layout, trans, point)))
                report.findings.append(Finding(cell.name, x, y, text))

        for point in far_diffusions(layout, top):
            report.far += 1
            x, y = place(layout, kdb.ICplxTrans(), point)
            report.findings.append(Finding(
                top.name, x, y,
                f"nMOS diffusion in a deep n-well has no p-tap of its own p-well island "
                f"within {TAP_REACH_UM:g} um"))
    return report


def check_file(path) -> Report:
    """Check one GDS file; errors are returned in the report, never raised."""
    try:
        layout = read(path)
    except GuardError as error:
        return Report(str(path), errors=[str(error)])
    return check_layout(layout, str(path))


# ---- Command ---------------------------------------------------------------


def counted(number: int, word: str) -> str:
    return f"{number} {word}" + ("" if number == 1 else "s")


def summary(reports: list) -> str:
    instances = sum(report.instances for report in reports)
    files = counted(len(reports), "file")
    if all(report.passed for report in reports):
        return f"guard: PASS {counted(instances, 'instance')} in {files}"
    parts = []
    errors = sum(len(report.errors) for report in reports)
    failed = sum(report.failed for report in reports)
    far = sum(report.far for report in reports)
    if errors:
        parts.append(counted(errors, "error"))
    if failed:
        parts.append(f"{failed} of {counted(instances, 'instance')}")
    if far:
        parts.append(f"{counted(far, 'nMOS diffusion')} too far from a p-tap")
    return f"guard: FAIL {', '.join(parts)} in {files}"


def main(argv=None) -> int:
    parser = argparse.ArgumentParser(prog="python -m sislay.guard",
                                     description="Check guard rings and deep n-well p-taps.")
    parser.add_argument("files", nargs="+", metavar="FILE.gds")
    args = parser.parse_args(argv)

    reports = [check_file(path) for path in args.files]
    for report in reports:
        for finding in report.findings:
            print(finding.line())
        for error in report.errors:
            print(f"guard: ERROR {error}", file=sys.stderr)
    print(summary(reports))

    if any(report.errors for report in reports):
        return 2
    return 0 if all(report.passed for report in reports) else 1


if __name__ == "__main__":
    sys.exit(main())
