# ----------------------------------------------------------------------------
# test_resistor.py        res_xhigh_po array: parameters, views, value
# ----------------------------------------------------------------------------

from dataclasses import fields, replace

import klayout.db as kdb
import pytest

from modulator import spice
from sislay import tech
from sislay.primitives.resistor import WIDTHS_UM, ResArray

CELLS = [
    ResArray(width_um=0.35, length_um=21.0, groups=(10,), connection="series", dummies=1),
    ResArray(width_um=1.41, length_um=10.0, groups=(4, 4), connection="parallel", dummies=2),
]

# ---- Parameters ------------------------------------------------------------

PAST_LIMITS = [
    ("width_um", 0.34), ("width_um", 0.36), ("width_um", 1.0), ("width_um", 5.74),
    ("length_um", 0.995), ("length_um", 100.005),
    ("groups", (0,)), ("groups", (33,)), ("groups", (1,) * 9), ("groups", ()),
    ("groups", (32, 32, 1)),
    ("connection", "mixed"), ("connection", ""),
    ("dummies", 0), ("dummies", 5),
]

GARBLED = [
    ("width_um", "0.35"), ("width_um", None), ("width_um", True),
    ("length_um", "21um"), ("length_um", None), ("length_um", True),
    ("length_um", float("nan")), ("length_um", float("inf")), ("length_um", 21.0001),
    ("groups", [10]), ("groups", "10"), ("groups", (10.0,)), ("groups", (True,)),
    ("groups", None),
    ("connection", None), ("connection", 1),
    ("dummies", "1"), ("dummies", 1.0), ("dummies", True), ("dummies", None),
]


@pytest.mark.parametrize("name, value", PAST_LIMITS + GARBLED,
                         ids=[f"{name}={value!r}" for name, value in PAST_LIMITS + GARBLED])
def test_bad_value_fails_naming_its_field(name, value):
    with pytest.raises(ValueError, match=rf"ResArray\.{name} = "):
        replace(CELLS[0], **{name: value})


def test_values_at_the_limits_pass():
    for width in WIDTHS_UM:
        assert ResArray(width_um=width).width_um == width
    for item in fields(ResArray):
        meta = item.metadata
        if meta["kind"] in ("length", "count"):
            for value in (meta["low"], meta["high"]):
                assert getattr(replace(CELLS[0], **{item.name: value}), item.name) == value
    assert ResArray(groups=(32, 32)).groups == (32, 32)
    assert ResArray(groups=(1,) * 8).groups == (1,) * 8


def test_name_follows_the_parameters():
    assert CELLS[0].name == "resarray_w0p35_l21_g10_series_d1"
    assert CELLS[1].name == "resarray_w1p41_l10_g4x4_parallel_d2"
    assert ResArray(groups=(10, 10)).name != ResArray(groups=(20,)).name


# ---- Schematic -------------------------------------------------------------


def test_every_segment_is_a_kit_device():
    lines = CELLS[1].devices()
    assert len(lines) == 8 + 4
    assert all(line.split()[4] == "sky130_fd_pr__res_xhigh_po_1p41" for line in lines)
    assert all(line.endswith(" L=10") for line in lines)
    assert sum(line.split()[1:4] == ["B", "B", "B"] for line in lines) == 4


def test_series_group_is_one_chain():
    cell = ResArray(groups=(3, 2))
    nets = [line.split()[1:3] for line in cell.devices() if not line.startswith("XDUMMY")]
    assert nets == [["A1", "N1_1"], ["N1_1", "N1_2"], ["N1_2", "B1"],
                    ["A2", "N2_1"], ["N2_1", "B2"]]


# ---- Views -----------------------------------------------------------------


@pytest.fixture(scope="module")
def built(tmp_path_factory):
    folder = tmp_path_factory.mktemp("resistor")
    for cell in CELLS:
        cell.write(folder)
    return folder


@pytest.mark.parametrize("cell", CELLS, ids=lambda cell: cell.name)
def test_drawn_bodies_are_the_schematic_size(built, cell):
    """Every body under poly.res has the schematic's W and L, with no Magic run."""
    layout = kdb.Layout()
    layout.read(str(built / "gds" / f"{cell.name}.gds"))
    top = layout.cell(cell.name)
    layers = [kdb.Region(top.begin_shapes_rec(layout.find_layer(*tech.LAYERS[name])))
              for name in ("poly", "poly.res")]
    bodies = (layers[0] & layers[1]).merged()
    sizes = {(box.width(), box.height()) for box in (polygon.bbox() for polygon in bodies.each())}
    assert bodies.count() == sum(cell.groups) + 2 * cell.dummies
    assert sizes == {(tech.nm(cell.width_um), tech.nm(cell.length_um))}


# ---- Value -----------------------------------------------------------------


def hand_ohms(cell: ResArray) -> list:
    """Each group's resistance by the kit model's formula at tt.

    ngspice applies the head's temperature coefficient but not the body's, so
    the hand value leaves both out.
    """
    rs = 2000.0
    width = cell.width_um - 0.056 - 0.0672 * max(0.69 - cell.width_um, 0)
    body = rs * (cell.length_um - 0.0592) / width
    head = 188.2 / (width + 1.41)
    segment = body + 2 * head
    return [segment * count if cell.connection == "series" else segment / count
            for count in cell.groups]


def test_schematic_resistance_is_the_hand_value():
    lines = ["* group resistance"]
    for number, cell in enumerate(CELLS):
        lines.append(cell.subckt())
        nodes = []
        for port in cell.ports():
            nodes.append("0" if port == "B" else f"{port.lower()}_{number}")
        for head, tail in cell.ends():
            lines += [f"V{head}_{number} {head.lower()}_{number} 0 0.01",
                      f"V{tail}_{number} {tail.lower()}_{number} 0 0"]
        lines.append(f"X{number} {' '.join(nodes)} {cell.name}")
    lines += [".control", "op"]
    wanted = []
    for number, cell in enumerate(CELLS):
        for head, tail in cell.ends():
            name = f"r_{number}_{tail.lower()}"
            wanted.append(name)
            lines += [f"let {name} = 0.01 / i(V{tail}_{number})", f"echo {name} = $&{name}"]
    lines += [".endc", ".end"]

    figures = spice.run("\n".join(lines) + "\n", spice.corner("tt"), wanted)
    for number, cell in enumerate(CELLS):
        for (head, tail), expected in zip(cell.ends(), hand_ohms(cell)):
            assert figures[f"r_{number}_{tail.lower()}"] == pytest.approx(expected, rel=0.01)
