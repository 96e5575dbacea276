# ----------------------------------------------------------------------------
# test_polyres.py         res_generic_po array: parameters, views, value
# ----------------------------------------------------------------------------

import os
import re
from dataclasses import fields, replace
from pathlib import Path

import klayout.db as kdb
import pytest

from modulator import spice
from sislay import tech
from sislay.gallery import CELLS as GALLERY
from sislay.primitives.polyres import MODEL, PolyRes

CELLS = [cell for cell in GALLERY if isinstance(cell, PolyRes)]
# a parallel case at the narrowest width, for the value check
PARALLEL = PolyRes(width_um=0.33, length_um=10.0, groups=(2, 4), connection="parallel",
                   dummies=1)
KIT_MODELS = (Path(os.environ.get("PDK_ROOT", "/nonexistent")) / tech.PROCESS / "libs.tech"
              / "combined" / "continuous" / "models_resistors.spice")

# ---- Parameters ------------------------------------------------------------

PAST_LIMITS = [
    ("width_um", 0.325), ("width_um", 10.005),
    ("length_um", 0.995), ("length_um", 100.005),
    ("groups", (0,)), ("groups", (33,)), ("groups", (1,) * 9), ("groups", ()),
    ("groups", (32, 32, 1)),
    ("connection", "mixed"), ("connection", ""),
    ("dummies", 0), ("dummies", 5),
]

GARBLED = [
    ("width_um", "1"), ("width_um", None), ("width_um", True), ("width_um", 1.0001),
    ("width_um", float("nan")),
    ("length_um", "4um"), ("length_um", None), ("length_um", True),
    ("length_um", float("nan")), ("length_um", float("inf")), ("length_um", 4.0001),
    ("groups", [1]), ("groups", "1"), ("groups", (1.0,)), ("groups", (True,)),
    ("groups", None),
    ("connection", None), ("connection", 1),
    ("dummies", "1"), ("dummies", 1.0), ("dummies", True), ("dummies", None),
]


@pytest.mark.parametrize("name, value", PAST_LIMITS + GARBLED,
                         ids=[f"{name}={value!r}" for name, value in PAST_LIMITS + GARBLED])
def test_bad_value_fails_naming_its_field(name, value):
    with pytest.raises(ValueError, match=rf"PolyRes\.{name} = "):
        replace(CELLS[0], **{name: value})


def test_message_gives_the_value_and_the_range():
    with pytest.raises(ValueError, match=r"^PolyRes\.width_um = 0\.325: must lie in "
                                         r"\[0\.33, 10\.0\] um$"):
        PolyRes(width_um=0.325)
    with pytest.raises(ValueError, match=r"^PolyRes\.groups = \(32, 32, 1\): 65 segments, "
                                         r"at most 64 in one row$"):
        PolyRes(groups=(32, 32, 1))


def test_values_at_the_limits_pass():
    for item in fields(PolyRes):
        meta = item.metadata
        if meta["kind"] in ("length", "count"):
            for value in (meta["low"], meta["high"]):
                assert getattr(replace(CELLS[0], **{item.name: value}), item.name) == value
    assert PolyRes(width_um=0.33).width_um == tech.RULES["polyres_width"].value_um
    assert PolyRes(groups=(32, 32)).groups == (32, 32)
    assert PolyRes(groups=(1,) * 8).groups == (1,) * 8


def test_name_follows_the_parameters():
    assert CELLS[0].name == "polyres_w1_l4_g1_series_d1"
    assert CELLS[1].name == "polyres_w1_l7_g3x3_series_d2"
    assert PARALLEL.name == "polyres_w0p33_l10_g2x4_parallel_d1"
    assert PolyRes(length_um=6.3).name == "polyres_w1_l6p3_g1_series_d1"
    assert PolyRes(groups=(2, 2)).name != PolyRes(groups=(4,)).name


# ---- Schematic -------------------------------------------------------------


def kit_terminals() -> list:
    text = KIT_MODELS.read_text()
    match = re.search(rf"^\.subckt\s+{MODEL}\s+(.*)$", text, re.M)
    assert match, f"{KIT_MODELS} holds no subcircuit {MODEL}"
    return [word for word in match.group(1).split() if "=" not in word]


def test_every_segment_is_a_two_terminal_kit_device():
    assert kit_terminals() == ["r0", "r1"]
    lines = CELLS[1].devices()
    assert len(lines) == 6 + 4
    for line in lines:
        words = line.split()
        assert words[3:] == [MODEL, "W=1", "L=7"], line
    assert sum(line.split()[1:3] == ["B", "B"] for line in lines) == 4


def test_series_group_is_one_chain():
    cell = PolyRes(groups=(3, 2))
    nets = [line.split()[1:3] for line in cell.devices() if not line.startswith("XDUMMY")]
    assert nets == [["A1", "N1_1"], ["N1_1", "N1_2"], ["N1_2", "B1"],
                    ["A2", "N2_1"], ["N2_1", "B2"]]


def test_parallel_group_shares_its_ends():
    nets = [line.split()[1:3] for line in PARALLEL.devices() if not line.startswith("XDUMMY")]
    assert nets == [["A1", "B1"]] * 2 + [["A2", "B2"]] * 4


def test_ota_size_is_written_as_the_ota_writes_it():
    line = CELLS[0].devices()[0]
    assert line == f"XR1_1 A1 B1 {MODEL} W=1 L=4"
    assert PolyRes(length_um=6.3).devices()[0].endswith(" W=1 L=6.3")


# ---- Views -----------------------------------------------------------------


@pytest.fixture(scope="module")
def built(tmp_path_factory):
    folder = tmp_path_factory.mktemp("polyres")
    for cell in CELLS + [PARALLEL]:
        cell.write(folder)
    return folder


def regions(folder, cell, names) -> list:
    layout = kdb.Layout()
    layout.read(str(folder / "gds" / f"{cell.name}.gds"))
    top = layout.cell(cell.name)
    found = []
    for name in names:
        index = layout.find_layer(*tech.LAYERS[name]) if name in tech.LAYERS \
            else layout.find_layer(*name)
        found.append(kdb.Region() if index is None
                     else kdb.Region(top.begin_shapes_rec(index)).merged())
    return found


@pytest.mark.parametrize("cell", CELLS + [PARALLEL], ids=lambda cell: cell.name)
def test_drawn_bodies_are_the_schematic_size(built, cell):
    """Every body under poly.res has the schematic's W and L, with no Magic run."""
    poly, marker = regions(built, cell, ["poly", "poly.res"])
    bodies = (poly & marker).merged()
    sizes = {(box.width(), box.height()) for box in (polygon.bbox() for polygon in bodies.each())}
    assert bodies.count() == sum(cell.groups) + 2 * cell.dummies
    assert sizes == {(tech.nm(cell.width_um), tech.nm(cell.length_um))}


@pytest.mark.parametrize("cell", CELLS + [PARALLEL], ids=lambda cell: cell.name)
def test_body_is_plain_poly(built, cell):
    """No rpm, urpm, psdm or npc over a body, so Magic reads it as mrp1."""
    poly, marker, rpm, urpm, psdm, npc, licon = regions(
        built, cell, ["poly", "poly.res", (86, 20), "urpm", "psdm", "npc", "licon"])
    bodies = poly & marker
    assert rpm.is_empty() and urpm.is_empty()
    assert (bodies & psdm).is_empty()
    assert (bodies & npc).is_empty()
    assert (bodies & licon).is_empty()
    assert (licon & poly).not_inside(npc).is_empty()


# ---- Value -----------------------------------------------------------------


def hand_ohms(cell: PolyRes) -> list:
    """Each group's resistance by the kit model's formula at tt.

    r = sw_rp1 * l / (w - 1e6 * (4 * sw_polycd - poly_dw)), with sw_rp1 =
    48.2 Ohm/sq at the nominal level, sw_polycd = 0 and poly_dw = -0.056 um.
    The tt corner runs at 27 C, ngspice's tnom, so tc1 and tc2 give nothing.
    """
    sheet = 48.2
    segment = sheet * cell.length_um / (cell.width_um - 0.056)
    return [segment * count if cell.connection == "series" else segment / count
            for count in cell.groups]


def test_hand_value_of_ota1_source_resistor():
    assert hand_ohms(CELLS[0]) == [pytest.approx(204.24, abs=0.01)]


def test_schematic_resistance_is_the_hand_value():
    cells = CELLS + [PARALLEL]
    lines = ["* group resistance"]
    for number, cell in enumerate(cells):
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
    for number, cell in enumerate(cells):
        for head, tail in cell.ends():
            name = f"r_{number}_{tail.lower()}"
            wanted.append(name)
            lines += [f"let {name} = 0.01 / i(V{tail}_{number})", f"echo {name} = $&{name}"]
    lines += [".endc", ".end"]

    figures = spice.run("\n".join(lines) + "\n", spice.corner("tt"), wanted)
    for number, cell in enumerate(cells):
        for (head, tail), expected in zip(cell.ends(), hand_ohms(cell)):
            assert figures[f"r_{number}_{tail.lower()}"] == pytest.approx(expected, rel=0.01)
