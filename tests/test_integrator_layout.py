# ----------------------------------------------------------------------------
# test_integrator_layout.py  Ports, island and wiring of the integrators
# ----------------------------------------------------------------------------

import subprocess

import klayout.db as kdb
import pytest

from modulator.build import CELLS as STAGE
from modulator.integrator import CLOCKS, Integrator
from modulator.integrator_layout import (CLEAR, SUMMING, Circuit, bottom_spine, column_rows,
                                         free_height, inside, output_height, place, route,
                                         stack, stack_pads)
from modulator.ota_layout import Board, Wire
from sislay import tech
from sislay.cell import BuildError, drawing
from sislay.geometry import Shapes
from sislay.guard import check_file, layer
from sislay.primitives import MimArray, Switch
from sislay.tech import rule
from test_ota_layout import imbalance_pct, wiring_ff

CELLS = [cell for cell in STAGE if isinstance(cell, Integrator)]
IDS = [cell.name for cell in CELLS]
LABELS = ["integrator1", "integrator2"]
INPUTS = ("INP", "INN", "VREFP", "VREFN", "VCM", "VCMI", "IBIAS")


@pytest.fixture(scope="module")
def built(tmp_path_factory):
    """Both integrators and their capacitor arrays, written as the build writes them."""
    folder = tmp_path_factory.mktemp("integrator")
    for cell in CELLS:
        cell.write(folder)
        cell.caps().write(folder)
    return folder


def read(path) -> kdb.Layout:
    layout = kdb.Layout()
    layout.read(str(path))
    return layout


def test_both_integrators_are_built():
    assert IDS == LABELS


# ---- Ports -------------------------------------------------------------------


@pytest.mark.parametrize("cell", CELLS, ids=IDS)
def test_drawn_ports_are_the_schematic_ports_on_metal(built, cell):
    """Every port in ports() order, its pin box covered by its metal in the top cell."""
    ports = drawing(cell).ports
    assert [port.name for port in ports] == list(cell.ports())
    layout = read(built / "gds" / f"{cell.name}.gds")
    top = layout.cell(cell.name)
    for port in ports:
        index = layout.find_layer(*tech.LAYERS[port.layer])
        metal = kdb.Region(top.shapes(index)).merged()
        assert (kdb.Region(port.box) - metal).is_empty(), port.name


@pytest.mark.parametrize("cell", CELLS, ids=IDS)
def test_ports_come_out_on_their_edges(cell):
    """Clocks at the bottom, signal inputs at the top, outputs at the right; the
    supplies are straps across the whole cell."""
    outline = cell.outline()
    boxes = {port.name: port.box for port in drawing(cell).ports}
    for name in CLOCKS[cell.name]:
        assert boxes[name].bottom == outline.bottom, name
    for name in INPUTS:
        assert boxes[name].top == outline.top, name
    for name in ("OUTP", "OUTN"):
        assert boxes[name].right == outline.right, name
    for name in ("AVDD", "AVSS"):
        assert (boxes[name].left, boxes[name].right) == (outline.left, outline.right)
        assert boxes[name].height() >= 1000


# ---- Island ------------------------------------------------------------------


@pytest.mark.parametrize("cell", CELLS, ids=IDS)
def test_guard_check_passes(built, cell):
    """Every primitive of the OTA, every switch and the array judged, none far from a tap."""
    report = check_file(built / "gds" / f"{cell.name}.gds")
    assert report.passed, [finding.line() for finding in report.findings] + report.errors
    own = [part for part, _ in cell.parts().values() if isinstance(part, (Switch, MimArray))]
    assert report.instances == len(cell.ota().parts()) + len(own)
    assert report.far == 0


def instances(layout: kdb.Layout, top: kdb.Cell, prefixes) -> list:
    return [instance.bbox() for instance in top.each_inst()
            if layout.cell(instance.cell_index).name.startswith(prefixes)]


@pytest.mark.parametrize("cell", CELLS, ids=IDS)
def test_island_holds_every_switch_and_the_array(built, cell):
    """One deep n-well holds the switches and the array, apart from the OTA's own; the
    OTA's input pair keeps exactly nwell.7 from it."""
    layout = read(built / "gds" / f"{cell.name}.gds")
    top = layout.cell(cell.name)
    dnwell, nwell = layer(layout, top, "dnwell"), layer(layout, top, "nwell")
    assert dnwell.count() == 2
    ota = instances(layout, top, ("ota",))
    assert len(ota) == 1
    island = dnwell.not_interacting(kdb.Region(ota[0]))
    assert island.count() == 1
    held = instances(layout, top, ("switch_", "mimarray_"))
    switches = [part for part, _ in cell.parts().values() if isinstance(part, Switch)]
    assert len(held) == len(switches) + 1
    for box in held:
        assert (kdb.Region(box) - island).is_empty(), box

    pair = nwell.not_interacting(dnwell).interacting(kdb.Region(ota[0]))
    space = rule("dnwell_nwell_space")
    assert pair.separation_check(island, space).is_empty()
    assert not pair.separation_check(island, space + tech.GRID_NM).is_empty()


@pytest.fixture
def board():
    board = Board(Circuit(Integrator("integrator1")))
    return board, place(board)


@pytest.mark.parametrize("step, passes", [(0, True), (tech.GRID_NM, False)])
def test_the_ota_keeps_nwell7_from_the_island(board, step, passes):
    board, plan = board
    ota = board.parts["ota"]
    ota.box = ota.box.moved(-step, 0)
    if passes:
        inside(board, plan)
    else:
        with pytest.raises(BuildError, match="closer than nwell.7"):
            inside(board, plan)


@pytest.mark.parametrize("edge, passes", [(CLEAR, True), (CLEAR - tech.GRID_NM, False)])
def test_switches_keep_clear_of_the_islands_ring(board, edge, passes):
    board, plan = board
    part = board.parts["s1eN"]
    part.box = part.box.moved(edge - part.box.left, 0)
    if passes:
        inside(board, plan)
    else:
        with pytest.raises(BuildError, match="s1eN lies outside its island"):
            inside(board, plan)


def test_a_row_takes_the_least_clear_height(board):
    """Started with its S bus on a track of the array, a row moves up until the bus
    keeps m2.2 from the track, and no further."""
    board, plan = board
    nmos = plan.rows[0][0]
    caps = board.parts["caps"]
    bus = drawing(board.ota.parts()[nmos]).ports[0].box
    spine = bottom_spine(board, board.ota.nets(nmos)["S"])
    tracks = [box.moved(caps.box.left, caps.box.bottom)
              for box in drawing(board.ota.parts()["caps"]).shapes.boxes["met2"]]
    track = min((box for box in tracks if box.right > spine.center().x and box.width() > 5000),
                key=lambda box: (box.bottom, box.top))
    start = track.bottom - bus.bottom
    found = free_height(board, nmos, start)
    assert found > start
    assert free_height(board, nmos, found - tech.GRID_NM) == found
    assert free_height(board, nmos, found) == found
    assert found + bus.bottom >= track.top + rule("m2_space")


def test_a_row_above_the_spines_is_refused(board):
    board, plan = board
    with pytest.raises(BuildError, match="no height for srnN's S bus"):
        free_height(board, "srnN", board.parts["caps"].box.top)


def test_an_output_keeps_its_cuts_clear_of_the_other_output(board):
    """The outputs' bottom-plate spines stand side by side, so OUTP's cuts onto its spine
    keep m3.2 from OUTN's, diagonally too, and one grid step lower would not."""
    board, plan = board
    spines = {net: bottom_spine(board, net) for net in ("OUTN", "OUTP")}
    y = spines["OUTN"].top - 3000
    stack(board, "OUTN", spines["OUTN"].center().x, y, "met1", "met4")
    other = next(wire.box for wire in board.wires if wire.net == "OUTN" and wire.layer == "met3")
    x = board.parts["ota"].box.right + 5000
    found = output_height(board, "OUTP", spines["OUTP"], x, y, spines["OUTP"].top)

    def gap(height):
        pads = stack_pads(Shapes(), spines["OUTP"].center().x, height, "met1", "met4")
        return pads["met3"].bottom - other.top

    beside = stack_pads(Shapes(), spines["OUTP"].center().x, y, "met1", "met4")["met3"]
    assert beside.left - other.right < rule("m3_space")
    assert gap(found) >= rule("m3_space")
    assert gap(found - tech.GRID_NM) < rule("m3_space")


# ---- Pairs of bottom-plate switches ------------------------------------------


@pytest.mark.parametrize("label", LABELS)
def test_pairs_share_a_plate(label):
    circuit = Circuit(Integrator(label))
    rows = column_rows(circuit)
    switches = [role for role, part in circuit.parts().items()
                if isinstance(part, Switch) and not role.startswith(("s1e", "s2e"))]
    assert sorted(role for row in rows for role in row) == sorted(switches)
    for nmos, pmos in rows:
        assert (circuit.parts()[nmos].device, circuit.parts()[pmos].device) == ("nfet", "pfet")
        assert circuit.nets(nmos)["S"] == circuit.nets(pmos)["S"]


def test_a_switch_without_a_partner_is_refused():
    circuit = Circuit(Integrator("integrator1"))
    del circuit._parts["s1pP"]
    with pytest.raises(BuildError, match="without a partner: s1nP"):
        column_rows(circuit)


def test_a_pair_on_two_plates_is_refused():
    circuit = Circuit(Integrator("integrator1"))
    part, nets = circuit._parts["s1pP"]
    circuit._parts["s1pP"] = (part, ("BOTN",) + nets[1:])
    with pytest.raises(BuildError, match="s1nP and s1pP lie on different plates"):
        column_rows(circuit)


# ---- Summing nodes and clocks --------------------------------------------------

NEAR = 2000                 # across: closer than this is alongside
ALONG = 2000                # a shared run longer than this is alongside


def alongside(one: kdb.Box, two: kdb.Box) -> bool:
    """Two runs in one direction that share more than ALONG closer than NEAR; a pad,
    under twice as long as wide, runs in no direction."""
    def direction(box):
        if box.width() >= 2 * box.height():
            return "x"
        if box.height() >= 2 * box.width():
            return "y"
        return None

    if direction(one) is None or direction(one) != direction(two):
        return False
    if direction(one) == "x":
        shared = min(one.right, two.right) - max(one.left, two.left)
        across = max(one.bottom, two.bottom) - min(one.top, two.top)
    else:
        shared = min(one.top, two.top) - max(one.bottom, two.bottom)
        across = max(one.left, two.left) - min(one.right, two.right)
    return shared > ALONG and across < NEAR


def pieces(region: kdb.Region) -> list:
    return [polygon.bbox() for polygon in
            region.merged().decompose_trapezoids_to_region(kdb.Polygon.TD_simple).each()]


def net_region(board: Board, nets, wires=True, ports=True) -> kdb.Region:
    region = kdb.Region()
    if wires:
        for wire in board.wires:
            if wire.net in nets:
                region.insert(wire.box)
    if ports:
        for part in board.parts.values():
            for name, box in part.ports.items():
                if part.nets[name] in nets and part.layers[name] != "met1":
                    region.insert(box)
    return region.merged()


def runs_alongside(board: Board, clocks) -> list:
    """Wiring of the clocks and of the summing nodes that runs alongside the other,
    where one side at least is the cell's own wiring and not a part's bus."""
    found = []
    for mine, theirs in ((clocks, SUMMING), (SUMMING, clocks)):
        own = net_region(board, mine) - net_region(board, mine, wires=False)
        for one in pieces(own):
            for two in pieces(net_region(board, theirs)):
                if alongside(one, two):
                    found.append((one, two))
    return found


@pytest.mark.parametrize("label", LABELS)
def test_clock_lines_do_not_run_alongside_the_summing_nodes(label):
    board, _ = route(Integrator(label))
    assert runs_alongside(board, CLOCKS[label]) == []


@pytest.mark.parametrize("order", ["clock first", "summing first"])
@pytest.mark.parametrize("across, along, found", [
    (NEAR - tech.GRID_NM, ALONG + tech.GRID_NM, True),
    (NEAR, ALONG + tech.GRID_NM, False),
    (NEAR - tech.GRID_NM, ALONG, False)])
def test_alongside_is_found_just_past_both_limits(order, across, along, found):
    """Two met3 trunks of 400 nm, across apart, sharing along of their length."""
    one = kdb.Box(0, 0, 400, 20000)
    two = kdb.Box(400 + across, 20000 - along, 800 + across, 40000)
    if order == "summing first":
        one, two = two, one
    board = Board(Circuit(Integrator("integrator1")))
    board.wires += [Wire("P1", "met3", one), Wire("SUMP", "met3", two)]
    assert bool(runs_alongside(board, ("P1",))) == found


def test_a_crossing_is_not_alongside():
    board = Board(Circuit(Integrator("integrator1")))
    board.wires += [Wire("P1", "met3", kdb.Box(0, 0, 400, 20000)),
                    Wire("SUMP", "met4", kdb.Box(-10000, 5000, 10000, 5400))]
    assert runs_alongside(board, ("P1",)) == []


@pytest.mark.parametrize("label", LABELS)
def test_fan_lines_stand_in_the_order_of_their_spines(label):
    """The net whose leftmost top-plate spine lies furthest left has the lowest line."""
    board, plan = route(Integrator(label))
    caps = board.parts["caps"]
    leftmost = {}
    for name, box in caps.ports.items():
        net = caps.nets[name]
        if caps.layers[name] == "met4" and net in plan.lines:
            leftmost[net] = min(leftmost.get(net, box.left), box.left)
    assert sorted(plan.lines, key=plan.lines.get) == sorted(leftmost, key=leftmost.get)
    assert set(SUMMING) <= set(plan.lines)


# ---- Extracted summing nodes ----------------------------------------------------

BALANCE_PCT = 5.0


def spine_groups(cell: Integrator, net: str) -> list:
    """The array's top-plate groups (TOP1, TOP2, ...) whose plates lie on net."""
    caps, nets = cell.parts()["caps"]
    return [name for name, found in zip(caps.ports(), nets)
            if found == net and name.startswith("TOP")]


def wiring_share(cell_totals: dict, array_totals: dict, net: str, groups: list) -> float:
    """What a cell adds to a net's wiring capacitance beyond the array's own spine and
    tracks of the one group on it, in fF."""
    if len(groups) != 1:
        raise ValueError(f"{net} lies on {len(groups)} groups of the array; one is needed")
    return cell_totals[net] - array_totals[groups[0]]


@pytest.fixture(scope="module")
def extracted(built):
    """Both integrators and their arrays extracted by signoff extract."""
    names = IDS + [cell.caps().name for cell in CELLS]
    config = built / "extract.toml"
    listed = ", ".join(f'"{name}"' for name in names)
    config.write_text(f'kind = "analog"\nkit = "sky130"\n\n[library]\ncells = [{listed}]\n'
                      'layout = "gds/{cell}.gds"\nschematic = "spice/{cell}.spice"\n')
    result = subprocess.run(["signoff", "extract", config.name, *names], cwd=built,
                            capture_output=True, text=True, timeout=900)
    assert result.returncode == 0, result.stdout + result.stderr
    return {name: wiring_ff((built / "build" / "extracted" / f"{name}.spice").read_text())
            for name in names}


@pytest.mark.parametrize("cell", CELLS, ids=IDS)
def test_extracted_summing_halves_agree(extracted, cell):
    totals = extracted[cell.name]
    assert imbalance_pct(totals, "SUMP", "SUMN") <= BALANCE_PCT, \
        f"SUMP {totals['SUMP']:.2f} fF, SUMN {totals['SUMN']:.2f} fF"


@pytest.mark.parametrize("cell", CELLS, ids=IDS)
def test_extracted_wiring_of_the_summing_halves_agrees(extracted, cell):
    """The integrator's own wiring adds alike to both summing nodes, the OTA's inputs
    included."""
    array = extracted[cell.caps().name]
    shares = {net: wiring_share(extracted[cell.name], array, net, spine_groups(cell, net))
              for net in SUMMING}
    assert imbalance_pct(shares, "SUMP", "SUMN") <= BALANCE_PCT, shares


def test_wiring_share_by_hand():
    """SUMP: 212 fF in the cell less 178 fF of TOP3 in the array."""
    share = wiring_share({"SUMP": 212.0}, {"TOP3": 178.0, "TOP2": 181.0}, "SUMP", ["TOP3"])
    assert share == pytest.approx(34.0)


@pytest.mark.parametrize("smaller, passes", [(95.0, True), (94.9, False)])
def test_share_balance_just_inside_and_past_the_bound(smaller, passes):
    assert (imbalance_pct({"SUMP": 100.0, "SUMN": smaller}, "SUMP", "SUMN")
            <= BALANCE_PCT) == passes


def test_a_net_on_two_groups_has_no_share():
    with pytest.raises(ValueError, match="TOPP lies on 2 groups"):
        wiring_share({"TOPP": 90.0}, {"TOP1": 60.0, "TOP2": 57.0}, "TOPP", ["TOP1", "TOP2"])


@pytest.mark.parametrize("cell_totals, array_totals", [({}, {"TOP3": 1.0}), ({"SUMP": 1.0}, {})],
                         ids=["net missing in the cell", "group missing in the array"])
def test_a_missing_figure_fails(cell_totals, array_totals):
    with pytest.raises(KeyError):
        wiring_share(cell_totals, array_totals, "SUMP", ["TOP3"])


def test_groups_of_the_summing_nodes():
    assert spine_groups(Integrator("integrator1"), "SUMP") == ["TOP3"]
    assert spine_groups(Integrator("integrator1"), "SUMN") == ["TOP2"]
    assert spine_groups(Integrator("integrator2"), "SUMP") == ["TOP4"]
    assert spine_groups(Integrator("integrator2"), "TOPP") == ["TOP1", "TOP2"]
    assert spine_groups(Integrator("integrator2"), "TOPN") == ["TOP5", "TOP6"]


@pytest.mark.parametrize("label", LABELS)
def test_halves_pair_from_the_ends_of_the_array(label):
    """Group g of side P and group n + 1 - g of side N hold the same capacitor: equal
    units, and nets that differ only in their side."""
    cell = Integrator(label)
    caps, nets = cell.parts()["caps"]
    groups = caps.groups
    pairs = list(zip(nets[:2 * len(groups):2], nets[1:2 * len(groups):2]))
    other = {"P": "N", "N": "P"}
    for index in range(len(groups) // 2):
        mirror = len(groups) - 1 - index
        assert groups[index] == groups[mirror]
        assert [net[:-1] + other[net[-1]] for net in pairs[index]] == list(pairs[mirror])
