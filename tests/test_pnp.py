# ----------------------------------------------------------------------------
# test_pnp.py             PNP array parameters, views and delta-VBE
# ----------------------------------------------------------------------------

import math

import klayout.db as kdb
import pytest

from modulator import spice
from sislay import guard, tech
from sislay.primitives.pnp import PnpArray

ARRAYS = [PnpArray("W3p40L3p40"), PnpArray("W0p68L0p68")]
IDS = [cell.name for cell in ARRAYS]

BOLTZMANN = 1.380649e-23
CHARGE = 1.602176634e-19
BIAS_UA = 1.0
DVBE_TOLERANCE = 0.10

# Emitter areas that Magic's extraction accepts for each model name (um2)
EMITTER_AREA = {"W3p40L3p40": (11.55, 11.57), "W0p68L0p68": (0.45, 0.47)}


@pytest.fixture(scope="module")
def built(tmp_path_factory):
    folder = tmp_path_factory.mktemp("pnp")
    for cell in ARRAYS:
        cell.write(folder)
    return folder


def region(layout, cell, name):
    index = layout.find_layer(*tech.LAYERS[name])
    return kdb.Region(cell.begin_shapes_rec(index)).merged()


# ---- Parameters ------------------------------------------------------------


def test_default_is_the_large_emitter():
    assert PnpArray().name == "pnparray_w3p40l3p40_r8"
    assert ARRAYS[1].name == "pnparray_w0p68l0p68_r8"


@pytest.mark.parametrize("value", ["W1p00L1p00", "w3p40l3p40", "W3p40L3p40 ", "W0p68", ""])
def test_emitter_not_in_the_list_fails(value):
    with pytest.raises(ValueError, match=r"PnpArray\.emitter = .*must be one of "
                                         r"W3p40L3p40, W0p68L0p68"):
        PnpArray(emitter=value)


@pytest.mark.parametrize("value", [1, 7, 9, 16])
def test_ratio_other_than_8_fails(value):
    with pytest.raises(ValueError, match=r"PnpArray\.ratio = .*must lie in \[8, 8\]"):
        PnpArray(ratio=value)


@pytest.mark.parametrize("name, value", [
    ("emitter", None), ("emitter", 3.4), ("emitter", ["W3p40L3p40"]), ("emitter", b"W3p40L3p40"),
    ("ratio", "8"), ("ratio", 8.0), ("ratio", True), ("ratio", None), ("ratio", (8,))])
def test_garbled_value_fails(name, value):
    with pytest.raises(ValueError, match=rf"PnpArray\.{name} = "):
        PnpArray(**{name: value})


# ---- Views -----------------------------------------------------------------


def test_ports_are_emitters_base_and_collector():
    assert [list(cell.ports()) for cell in ARRAYS] == [["E1", "E8", "B", "C"]] * 2


@pytest.mark.parametrize("cell", ARRAYS, ids=IDS)
def test_schematic_names_the_kit_models(cell):
    model = f"sky130_fd_pr__pnp_05v5_{cell.emitter}"
    assert cell.devices() == [f"XQ1 C B E1 {model}", f"XQ8 C B E8 {model} m=8"]


@pytest.mark.parametrize("cell", ARRAYS, ids=IDS)
def test_emitters_have_the_area_the_model_names(cell):
    layout = cell.layout()
    top = layout.cell(cell.name)
    emitters = region(layout, top, "diff") & region(layout, top, "psdm") & region(layout, top, "pnp")
    areas = [polygon.area() * layout.dbu ** 2 for polygon in emitters.each()]
    low, high = EMITTER_AREA[cell.emitter]
    assert len(areas) == 9
    assert all(low < area < high for area in areas)

    # the single device sits at the centre of the nine
    centres = sorted((polygon.bbox().center().x, polygon.bbox().center().y)
                     for polygon in emitters.each())
    assert centres[4] == (sum(x for x, _ in centres) // 9, sum(y for _, y in centres) // 9)


@pytest.mark.parametrize("cell", ARRAYS, ids=IDS)
def test_guard_ring_of_its_own_is_needed(cell):
    layout = cell.layout()
    assert guard.check_layout(layout, cell.name).passed

    # the units' own rings lie under the marker and must not count
    for instance in list(layout.cell(cell.name).each_inst()):
        instance.delete()
    report = guard.check_layout(layout, cell.name)
    assert not report.passed
    assert "no closed tap ring" in report.findings[0].reason


# ---- Delta-VBE at tt -------------------------------------------------------


def delta_vbe(cell, one_ua, eight_ua):
    deck = f"""* pnp array delta-VBE
{cell.spice()}
Xarray e1 e8 0 0 {cell.name}
Ione 0 e1 {one_ua}u
Ieight 0 e8 {eight_ua}u
.control
op
let dvbe = v(e1) - v(e8)
print dvbe
.endc
.end
"""
    return spice.run(deck, spice.corner("tt"), ["dvbe"])["dvbe"]


@pytest.mark.parametrize("cell", ARRAYS, ids=IDS)
def test_equal_currents_give_kt_ln8(cell):
    """The same current in Q1 and in the eight is a current density ratio of 8."""
    kelvin = spice.corner("tt").temp + 273.15
    hand = BOLTZMANN * kelvin / CHARGE * math.log(8)
    assert hand == pytest.approx(0.0537, abs=1e-4)
    assert delta_vbe(cell, BIAS_UA, BIAS_UA) == pytest.approx(hand, rel=DVBE_TOLERANCE)


@pytest.mark.parametrize("cell", ARRAYS, ids=IDS)
def test_equal_current_densities_give_no_delta_vbe(cell):
    assert delta_vbe(cell, BIAS_UA, 8 * BIAS_UA) == pytest.approx(0.0, abs=1e-3)
