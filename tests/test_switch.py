# ----------------------------------------------------------------------------
# test_switch.py          MOS switch ports, schematic and layout
# ----------------------------------------------------------------------------

import collections
import re
from dataclasses import dataclass

import klayout.db as kdb
import pytest

from sislay import tech
from sislay.cell import Cell, drawing
from sislay.gallery import CELLS
from sislay.geometry import Shapes
from sislay.guard import far_diffusions, judge
from sislay.guard import main as guard_main
from sislay.primitives import DiffPair, DnwRing, Switch
from sislay.primitives import guard_ring

GALLERY = [cell for cell in CELLS if cell.prefix == "switch"]
EDGES = [Switch("nfet", w_um=0.42, l_um=0.15, fingers=1),
         Switch("pfet", w_um=0.42, l_um=0.15, fingers=1, dummy=1),
         Switch("nfet", w_um=4.0, l_um=0.15, fingers=32, dummy=16),
         Switch("pfet", w_um=2.0, l_um=2.0, fingers=5, dummy=3)]
DRAWN = GALLERY + EDGES
WITH_DUMMY = Switch("nfet", w_um=4.0, l_um=0.15, fingers=4, dummy=2)

ISLAND_MARGIN = 2000        # switch outline to the DNW ring, beyond the 1 um reach


def ids(cell):
    return cell.name


# ---- Schematic --------------------------------------------------------------


def test_ports_without_dummy():
    assert Switch("nfet", fingers=4).ports() == ("S", "D", "G", "B")


def test_ports_with_dummy():
    assert WITH_DUMMY.ports() == ("S", "D", "G", "GD", "B")


def test_subcircuit_lines():
    assert WITH_DUMMY.subckt().splitlines() == [
        ".subckt switch_nfet_w4_l0p15_f4_d2 S D G GD B",
        "XM D G S B sky130_fd_pr__nfet_01v8 W=4 L=0.15 m=4",
        "XDUMMY S GD S B sky130_fd_pr__nfet_01v8 W=4 L=0.15 m=2",
        ".ends switch_nfet_w4_l0p15_f4_d2",
    ]
    plain = Switch("pfet", w_um=1.0, l_um=0.5, fingers=3)
    assert plain.subckt().splitlines() == [
        ".subckt switch_pfet_w1_l0p5_f3_d0 S D G B",
        "XM D G S B sky130_fd_pr__pfet_01v8 W=1 L=0.5 m=3",
        ".ends switch_pfet_w1_l0p5_f3_d0",
    ]


# ---- Parameters -------------------------------------------------------------


@pytest.mark.parametrize("fingers, dummy", [(4, 5), (1, 2), (15, 16)])
def test_more_dummies_than_fingers_fail(fingers, dummy):
    with pytest.raises(ValueError, match=rf"Switch\.dummy = {dummy}: must not exceed fingers"):
        Switch(fingers=fingers, dummy=dummy)


@pytest.mark.parametrize("name, value", [("fingers", 0), ("fingers", 33), ("dummy", -1),
                                         ("dummy", 17), ("w_um", 0.415), ("w_um", 100.005),
                                         ("l_um", 0.145), ("l_um", 20.005), ("device", "nokit")])
def test_value_just_past_a_limit_fails(name, value):
    values = {"fingers": 32, "dummy": 16} | {name: value}
    with pytest.raises(ValueError, match=rf"Switch\.{name} = "):
        Switch(**values)


@pytest.mark.parametrize("fingers, dummy", [(1, 0), (1, 1), (32, 16), (4, 4)])
def test_values_at_the_limits_pass(fingers, dummy):
    assert Switch(fingers=fingers, dummy=dummy).dummy == dummy


# ---- Row ---------------------------------------------------------------------


def test_even_row_ends_on_sources_with_the_dummies_left():
    assert WITH_DUMMY.strips() == ["S", "S", "S", "D", "S", "D", "S"]


def test_odd_row_ends_on_a_drain():
    assert Switch(fingers=3, dummy=1).strips() == ["S", "S", "D", "S", "D"]
    assert Switch(fingers=1).strips() == ["S", "D"]


def gates_by_net(cell) -> collections.Counter:
    """Gates of the drawn cell by the nets of gate, and of source and drain sorted.

    Nets take their names from the port labels, so a gate on an unlabelled net
    counts under None.
    """
    layout = cell.layout()
    top = layout.cell(cell.name)
    l2n = kdb.LayoutToNetlist(kdb.RecursiveShapeIterator(layout, top, []))

    def polygons(name):
        return l2n.make_polygon_layer(layout.layer(*tech.LAYERS[name]), name)

    diff, poly = polygons("diff"), polygons("poly")
    gate = diff & poly
    sd = diff - gate
    l2n.register(gate, "gate")
    l2n.register(sd, "sd")
    l2n.extract_devices(kdb.DeviceExtractorMOS3Transistor("MOS"),
                        {"SD": sd, "G": gate, "P": poly})

    # conductors from diffusion up to met2, with the port labels
    stack = [sd] + [polygons(name) for name in ("licon", "li1", "mcon", "met1", "via", "met2")]
    for region in stack + [poly]:
        l2n.connect(region)
    for lower, upper in zip(stack, stack[1:]):
        l2n.connect(lower, upper)
    l2n.connect(poly, stack[1])
    l2n.connect(stack[4], l2n.make_text_layer(layout.layer(*tech.LAYERS["met1.lbl"]), "m1text"))
    l2n.connect(stack[6], l2n.make_text_layer(layout.layer(*tech.LAYERS["met2.lbl"]), "m2text"))
    l2n.extract_netlist()

    counts = collections.Counter()
    for device in l2n.netlist().circuit_by_name(cell.name).each_device():
        gate_net, source, drain = (device.net_for_terminal(name) for name in ("G", "S", "D"))
        names = [net.name if net is not None else None for net in (gate_net, source, drain)]
        counts[(names[0],) + tuple(sorted(names[1:], key=str))] += 1
    return counts


def test_extraction_finds_a_pairs_shorted_dummies():
    pair = DiffPair("nfet", w_um=1.0, l_um=0.15, fingers=2, dummies=1, pattern="abab")
    assert gates_by_net(pair) == {("GA", "DA", "S"): 2, ("GB", "DB", "S"): 2, ("S", "S", "S"): 2}


@pytest.mark.parametrize("cell", DRAWN, ids=ids)
def test_dummy_fingers_lie_on_s(cell):
    expected = {("G", "D", "S"): cell.fingers}
    if cell.dummy:
        expected[("GD", "S", "S")] = cell.dummy
    assert gates_by_net(cell) == expected


# ---- Ports -------------------------------------------------------------------


@pytest.mark.parametrize("cell", DRAWN, ids=ids)
def test_drawn_ports_are_the_schematic_ports(cell):
    ports = drawing(cell).ports
    assert [port.name for port in ports] == list(cell.ports())
    for port in ports:
        assert port.layer == ("met1" if port.name == "B" else "met2"), port
    body = next(port for port in ports if port.name == "B")
    assert body.use == ("GROUND" if cell.device == "nfet" else "POWER")


def lef_pins(text) -> list:
    pins = []
    for name, body in re.findall(r"^  PIN (\S+)\n(.*?)^  END \1", text, re.M | re.S):
        layer = re.search(r"LAYER (\S+) ;", body).group(1)
        rects = [tuple(round(float(value) * 1000) for value in rect)
                 for rect in re.findall(r"RECT (\S+) (\S+) (\S+) (\S+) ;", body)]
        pins.append((name, layer, rects))
    return pins


@pytest.mark.parametrize("cell", DRAWN, ids=ids)
def test_lef_pins_lie_on_their_metal(cell):
    pins = lef_pins(cell.lef())
    assert [name for name, _, _ in pins] == list(cell.ports())
    layout = cell.layout()
    top = layout.cell(cell.name)
    for name, layer, rects in pins:
        assert layer == ("met1" if name == "B" else "met2"), name
        metal = kdb.Region(top.begin_shapes_rec(layout.layer(*tech.LAYERS[layer]))).merged()
        assert len(rects) == 1
        pin = kdb.Region(kdb.Box(*rects[0]))
        assert (pin - metal).is_empty(), f"pin {name} leaves its {layer}"


# ---- Guard ring and deep n-well reach ----------------------------------------


@pytest.mark.parametrize("cell", DRAWN, ids=ids)
def test_every_gate_lies_inside_its_own_ring(cell):
    layout = cell.layout()
    verdict = judge(layout, layout.cell(cell.name))
    assert verdict.devices == cell.fingers + cell.dummy
    assert verdict.problems == ()


@dataclass(frozen=True)
class Island(Cell):
    """A switch alone inside a DNW ring kept out of its row's reach."""

    switch: Switch = WITH_DUMMY

    @property
    def name(self) -> str:
        return f"island_{self.switch.name}"

    def ports(self):
        return ()

    def devices(self):
        return []

    def draw(self):
        box = self.switch.outline()
        dx, dy = drawing(self.switch).shift
        ring = DnwRing((box.width() + 2 * ISLAND_MARGIN) / 1000,
                       (box.height() + 2 * ISLAND_MARGIN) / 1000)
        return Shapes(), [(self.switch, dx, dy), (ring, -ISLAND_MARGIN, -ISLAND_MARGIN)], []


def far_from_taps(switch) -> list:
    island = Island(switch)
    layout = island.layout()
    return far_diffusions(layout, layout.cell(island.name))


NFET = [cell for cell in DRAWN if cell.device == "nfet"]


@pytest.mark.parametrize("cell", NFET, ids=ids)
def test_nfet_row_has_its_ring_within_reach_inside_a_dnw(cell):
    assert far_from_taps(cell) == []


def test_ring_past_reach_is_found(monkeypatch):
    """The same check finds the row once the ring stands 1.1 um clear of everything."""
    drawing.cache_clear()
    monkeypatch.setattr(guard_ring, "RING_CLEAR", 1100)
    try:
        far = far_from_taps(WITH_DUMMY)
    finally:
        drawing.cache_clear()
    assert len(far) == 1


def test_guard_command_checks_a_built_switch(tmp_path, capsys):
    path = WITH_DUMMY.write(tmp_path, ("gds",))["gds"]
    code = guard_main([str(path)])
    out = capsys.readouterr().out.splitlines()
    assert code == 0
    assert out[-1] == "guard: PASS 1 instance in 1 file"
