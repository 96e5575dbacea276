# ----------------------------------------------------------------------------
# test_ota_layout.py      Views, guard check and wiring of the OTA cells
# ----------------------------------------------------------------------------

import subprocess

import klayout.db as kdb
import pytest

from modulator.build import CELLS as STAGE
from modulator.ota import SIZES, Ota
from modulator.ota_layout import (CLEAR, DNW_BAND, GAP, PAD2_X, PAIR_CLEAR, PITCH, TRUNK, Board,
                                  Wire, apart, check, draw_ota, free_column, place, row_length,
                                  wire_first_stage, wire_inputs, z_trunks)
from sislay import tech
from sislay.cell import BuildError, drawing
from sislay.guard import check_file, layer
from sislay.tech import rule

CELLS = [cell for cell in STAGE if isinstance(cell, Ota)]
IDS = [cell.name for cell in CELLS]


@pytest.fixture(scope="module")
def built(tmp_path_factory):
    folder = tmp_path_factory.mktemp("ota")
    for cell in CELLS:
        cell.write(folder)
    return folder


def read(path) -> kdb.Layout:
    layout = kdb.Layout()
    layout.read(str(path))
    return layout


# ---- Views -------------------------------------------------------------------
# Ports, LEF size and repeatable builds are held with the gallery's in test_views.


@pytest.mark.parametrize("cell", CELLS, ids=IDS)
def test_pins_lie_at_the_cells_edge(cell):
    """Each signal pin touches the outline; the supply pins are the lines over the DNW ring."""
    outline = cell.outline()
    for port in drawing(cell).ports:
        box = port.box
        touches = (box.left == outline.left, box.right == outline.right,
                   box.top == outline.top, box.bottom == outline.bottom)
        assert any(touches), port.name
    uses = {port.name: port.use for port in drawing(cell).ports}
    assert (uses["AVDD"], uses["AVSS"]) == ("POWER", "GROUND")


def test_study_variants_are_not_drawn():
    with pytest.raises(NotImplementedError, match="study variant"):
        Ota("ota1", tail_units=4).draw()


# ---- Wells and taps ----------------------------------------------------------


@pytest.mark.parametrize("cell", CELLS, ids=IDS)
def test_guard_check_passes(built, cell):
    report = check_file(built / "gds" / f"{cell.name}.gds")
    assert report.passed, [finding.line() for finding in report.findings] + report.errors
    assert report.instances == len(cell.parts())
    assert report.far == 0


@pytest.mark.parametrize("cell", CELLS, ids=IDS)
def test_only_the_input_pair_sits_outside_the_dnw(built, cell):
    """Every p-tap (AVSS) lies in the deep n-well; the pair's n-well keeps nwell.7 from it."""
    layout = read(built / "gds" / f"{cell.name}.gds")
    top = layout.cell(cell.name)
    dnwell, nwell = layer(layout, top, "dnwell"), layer(layout, top, "nwell")
    ptap = (layer(layout, top, "tap") & layer(layout, top, "psdm")) - nwell
    assert dnwell.count() == 1
    assert (ptap - dnwell).is_empty()
    outside = nwell.not_interacting(dnwell)
    assert outside.count() == 1
    space = rule("dnwell_nwell_space")
    assert outside.separation_check(dnwell, space).is_empty()
    assert not outside.separation_check(dnwell, space + tech.GRID_NM).is_empty()
    pair = cell.parts()["pair"]
    x, y = next((x, y) for child, x, y in drawing(cell).placed if child == pair)
    assert outside.bbox() == pair.outline().moved(x, y)


# ---- Wiring ------------------------------------------------------------------


def metal(board: Board, net: str, name: str) -> kdb.Region:
    found = kdb.Region()
    for wire in board.wires:
        if wire.net == net and wire.layer == name:
            found.insert(wire.box)
    return found.merged()


@pytest.mark.parametrize("label", ["ota1", "ota2"])
def test_halves_of_the_first_stage_have_trunks_alike(label):
    """YA, YB and ZA, ZB each take one met3 trunk of one span; XA and XB are within 5 %."""
    board = Board(Ota(label))
    place(board)
    wire_inputs(board)
    wire_first_stage(board)
    for first, second in (("YA", "YB"), ("ZA", "ZB")):
        one, two = metal(board, first, "met3"), metal(board, second, "met3")
        assert one.count() == two.count() == 1
        assert one.bbox().height() == two.bbox().height()
        assert one.bbox().bottom == two.bbox().bottom
    a, b = metal(board, "XA", "met3").area(), metal(board, "XB", "met3").area()
    assert abs(a - b) <= 0.05 * max(a, b)


# sources and steered fingers of SIZES before the steered pair was widened, when the
# steered sources stood right of the sources' left end
EARLIER = {"ota1": {"sources": 12, "steered": 8}, "ota2": {"sources": 9, "steered": 6}}


@pytest.mark.parametrize("label, widest", [("ota1", "sinks"), ("ota2", "row")])
def test_the_plan_is_as_wide_as_the_sinks_or_the_sense_row(label, widest):
    """ota1's sinks are longer than the caps and the sense's row, ota2's are shorter."""
    board = Board(Ota(label))
    plan = place(board)
    parts = board.parts
    sinks = parts["sinks"].box.right + CLEAR
    row = parts["caps"].box.right + GAP + row_length(board) + 2 * PITCH + CLEAR
    assert (sinks > row) == (widest == "sinks")
    assert plan.width == max(sinks, row)
    if widest == "row":
        assert parts["steered"].box.left - parts["sense"].box.right == GAP


@pytest.mark.parametrize("sizes", ["drawn", "earlier"])
@pytest.mark.parametrize("label", ["ota1", "ota2"])
def test_za_and_zb_drop_onto_the_taps(monkeypatch, label, sizes):
    """Both trunks stand past the steered drains' left end and over the sources' taps; the
    sources leave the right end only where the steered sources reach past them."""
    if sizes == "earlier":
        for key, value in EARLIER[label].items():
            monkeypatch.setitem(SIZES[label], key, value)
    board = Board(Ota(label))
    plan = place(board)
    wire_inputs(board)
    wire_first_stage(board)
    sources, steered = board.parts["sources"], board.parts["steered"]
    za_x, zb_x = z_trunks(board)
    for tap in (sources.ports["X1"], sources.ports["X2"]):
        assert tap.left + PAD2_X // 2 <= za_x < zb_x <= tap.right - PAD2_X // 2
    assert zb_x + TRUNK // 2 < steered.ports["DB"].left
    at_right = sources.box.right == plan.width - CLEAR
    assert at_right == (sizes == "earlier")
    if not at_right:
        assert za_x - PAD2_X // 2 == sources.ports["X1"].left


@pytest.mark.parametrize("label", ["ota1", "ota2"])
def test_earlier_sizes_still_build(monkeypatch, label):
    for key, value in EARLIER[label].items():
        monkeypatch.setitem(SIZES[label], key, value)
    ota = Ota(label)
    assert ota.parts()["steered"].fingers == EARLIER[label]["steered"]
    draw_ota(ota)


@pytest.fixture
def board():
    board = Board(Ota("ota1"))
    place(board)
    return board


def test_check_passes_wires_exactly_a_space_apart(board):
    space = rule("m3_space")
    board.wires += [Wire("N1", "met3", kdb.Box(-9000, 0, -9000 + TRUNK, 5000)),
                    Wire("N2", "met3", kdb.Box(-9000 + TRUNK + space, 0, -9000 + 2 * TRUNK + space,
                                               5000))]
    check(board)


@pytest.mark.parametrize("nets", [("N1", "N2"), ("N2", "N1")])
def test_check_finds_wires_one_grid_step_too_close(board, nets):
    space = rule("m3_space") - tech.GRID_NM
    board.wires += [Wire(nets[0], "met3", kdb.Box(-9000, 0, -9000 + TRUNK, 5000)),
                    Wire(nets[1], "met3", kdb.Box(-9000 + TRUNK + space, 0,
                                                  -9000 + 2 * TRUNK + space, 5000))]
    with pytest.raises(BuildError, match="met3 of N1 and N2 meet"):
        check(board)


def test_check_finds_a_wire_on_a_bus_of_another_net(board):
    bus = board.parts["sinks"].ports["OUT1"]
    board.wires.append(Wire("YB", "met2", kdb.Box(bus.left, bus.bottom, bus.left + 400, bus.top)))
    with pytest.raises(BuildError, match="met2 of YA and YB meet"):
        check(board)


@pytest.mark.parametrize("inset, passes", [(0, True), (tech.GRID_NM, False)])
def test_check_keeps_wiring_off_the_mim_plates(board, inset, passes):
    caps = board.parts["caps"]
    plates = kdb.Region()
    for box in drawing(caps_cell(board)).shapes.boxes["capm"]:
        plates.insert(box.moved(caps.box.left, caps.box.bottom))
    edge = plates.bbox().right + rule("capm_m3_space") - inset
    board.wires.append(Wire("N1", "met4", kdb.Box(edge, 30000, edge + 400, 31000)))
    if passes:
        check(board)
    else:
        with pytest.raises(BuildError, match="met4 of N1 over the MiM array"):
            check(board)


def caps_cell(board):
    return board.ota.parts()["caps"]


def test_a_via_off_its_bus_is_refused(board):
    bus = board.parts["sinks"].ports["OUT2"]
    with pytest.raises(BuildError, match="off its bus"):
        board.drop("YB", bus, bus.right - 100)


@pytest.mark.parametrize("label", ["ota1", "ota2"])
def test_outline_is_the_dnw_ring_and_the_pair(label):
    """The DNW ring's outline, widened at the left by the pair and its nwell.7 space."""
    _, placed, _ = draw_ota(Ota(label))
    ring = next(child for child, _, _ in placed if child.name.startswith("dnwring"))
    pair = Ota(label).parts()["pair"].outline()
    box = Ota(label).outline()
    assert box.height() == tech.nm(ring.inner_h_um) + 2 * DNW_BAND
    assert box.width() == tech.nm(ring.inner_w_um) + DNW_BAND + PAIR_CLEAR + pair.width()


def test_a_supply_trunk_with_no_free_column_is_refused(board):
    span = board.parts["tail"].ports["S"]
    board.wires.append(Wire("TAIL", "met3", kdb.Box(span.left, -5000, span.right, 200000)))
    with pytest.raises(BuildError, match="no room for the AVDD trunk over tail"):
        free_column(board, "AVDD", ["tail"], 100000)


@pytest.mark.parametrize("gap, passes", [(CLEAR, True), (CLEAR - tech.GRID_NM, False)])
@pytest.mark.parametrize("side", ["left", "right"])
def test_parts_keep_a_clearance(board, gap, passes, side):
    """The rs moved to gap from the drivers at its right, or the drivers to gap from it."""
    rs, drivers = board.parts["rs"], board.parts["drivers"]
    if side == "left":
        rs.box = rs.box.moved(drivers.box.left - gap - rs.box.right, 0)
    else:
        drivers.box = drivers.box.moved(rs.box.right + gap - drivers.box.left, 0)
    if passes:
        apart(board)
    else:
        with pytest.raises(BuildError, match="drivers and rs overlap or lie closer than 1 um"):
            apart(board)


# ---- Extracted wiring of the two halves ----------------------------------------

PAIRS = (("XA", "XB"), ("YA", "YB"), ("ZA", "ZB"), ("OUTP", "OUTN"), ("INP", "INN"))
BALANCE_PCT = 1.0


def wiring_ff(text: str) -> dict:
    """Wiring capacitance of each net in fF, from the capacitor lines of a flat netlist."""
    totals = {}
    for line in text.splitlines():
        fields = line.split()
        if not fields or fields[0][0] not in "Cc":
            continue
        if len(fields) != 4:
            raise ValueError(f"unparsed capacitor line: {line!r}")
        value = float(fields[3]) * 1e15
        for net in fields[1:3]:
            totals[net.upper()] = totals.get(net.upper(), 0.0) + value
    if not totals:
        raise ValueError("no capacitor in the netlist")
    return totals


def imbalance_pct(totals: dict, first: str, second: str) -> float:
    """Difference of two nets' wiring capacitance over the larger one, in percent."""
    one, two = totals[first], totals[second]
    return 100 * abs(one - two) / max(one, two)


NETLIST = """* two halves
X0 XA VB XB AVSS sky130_fd_pr__nfet_01v8 w=1 l=1
Cw0 XA AVSS 10e-15
Cw1 xa XB 2.5e-15
Cw2 XB AVSS 9.9e-15
Cw3 AVDD xb 0.1e-15
"""


def test_wiring_sums_each_net_by_hand():
    """XA: 10 + 2.5 fF; XB: 2.5 + 9.9 + 0.1 fF; names in either case are one net."""
    totals = wiring_ff(NETLIST)
    assert totals["XA"] == pytest.approx(12.5)
    assert totals["XB"] == pytest.approx(12.5)
    assert totals["AVSS"] == pytest.approx(19.9)
    assert "VB" not in totals


@pytest.mark.parametrize("values", [(100.0, 99.0), (99.0, 100.0)], ids=["A larger", "B larger"])
def test_imbalance_in_both_orders(values):
    assert imbalance_pct({"XA": values[0], "XB": values[1]}, "XA", "XB") == pytest.approx(1.0)


@pytest.mark.parametrize("smaller, passes", [(99.02, True), (98.98, False)])
def test_imbalance_just_inside_and_past_the_bound(smaller, passes):
    assert (imbalance_pct({"YA": 100.0, "YB": smaller}, "YA", "YB") <= BALANCE_PCT) == passes


@pytest.mark.parametrize("text", ["Cw0 XA AVSS\n", "Cw0 XA AVSS 1e-15 m=2\n", "Cw0 XA AVSS 1f\n",
                                  "* nothing\nX0 XA VB XB AVSS nfet\n", ""],
                         ids=["no value", "extra field", "unit suffix", "no capacitor", "empty"])
def test_garbled_netlists_fail(text):
    with pytest.raises(ValueError):
        wiring_ff(text)


def test_a_net_missing_from_the_netlist_fails():
    with pytest.raises(KeyError):
        imbalance_pct(wiring_ff(NETLIST), "XA", "XC")


@pytest.fixture(scope="module")
def extracted(built):
    """Both OTAs extracted by signoff extract from the views built here."""
    config = built / "extract.toml"
    cells = ", ".join(f'"{name}"' for name in IDS)
    config.write_text(f'kind = "analog"\nkit = "sky130"\n\n[library]\ncells = [{cells}]\n'
                      'layout = "gds/{cell}.gds"\nschematic = "spice/{cell}.spice"\n')
    result = subprocess.run(["signoff", "extract", config.name, *IDS], cwd=built,
                            capture_output=True, text=True, timeout=600)
    assert result.returncode == 0, result.stdout + result.stderr
    return {name: wiring_ff((built / "build" / "extracted" / f"{name}.spice").read_text())
            for name in IDS}


@pytest.mark.parametrize("label", IDS)
@pytest.mark.parametrize("first, second", PAIRS, ids=[f"{a}/{b}" for a, b in PAIRS])
def test_extracted_halves_agree(extracted, label, first, second):
    """Each A/B pair's extracted wiring capacitance agrees to BALANCE_PCT."""
    totals = extracted[label]
    assert imbalance_pct(totals, first, second) <= BALANCE_PCT, \
        f"{label} {first} {totals[first]:.2f} fF, {second} {totals[second]:.2f} fF"
