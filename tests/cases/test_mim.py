import re

import klayout.db as kdb
import numpy
import pytest

from wheelwright_cells import lef
from wheelwright_cells.kits import KitError
from wheelwright_cells.layout import new_layout, write_cell
from wheelwright_cells.primitives import RuleError
from wheelwright_cells.primitives.mim import DUMMY, MimArray
from wheelwright_cells.testcells import primitives_sg13g2
from wheelwright_cells.units import nm, um

GROUPS = (("cf", 8), ("cinj", 1))


def array(kit, **change):
    values = dict(kit=kit, unit=6.4 * um, groups=GROUPS)
    values.update(change)
    return MimArray(**values)


def test_grid_puts_the_small_group_in_the_middle(kit):
    grid = array(kit).grid
    assert array(kit).shape == (5, 5)
    assert grid[(2, 2)] == "cinj"
    assert sum(1 for g in grid.values() if g == "cf") == 8
    ring = [g for (r, c), g in grid.items() if r in (0, 4) or c in (0, 4)]
    assert len(ring) == 16 and set(ring) == {DUMMY}


@pytest.mark.parametrize("inward", [("big", "small", "mid"), ("small", "mid", "big")])
def test_inward_order_fills_from_the_centre(kit, inward):
    # 1 + 8 + 16 units fill a 5 x 5 core; the first named group takes the middle whatever its size
    groups = (("small", 1), ("mid", 8), ("big", 16))
    grid = array(kit, groups=groups, inward=inward).grid
    centre = grid[(3, 3)]
    assert centre == inward[0]
    corner = grid[(1, 1)]
    assert corner == inward[-1]


@pytest.mark.parametrize("inward", [("cf",), ("cf", "cf"), ("cf", "cinj", "cs"), ("cf", "nothing"), ["cinj", "cf"]])
def test_inward_must_name_each_group_once(kit, inward):
    with pytest.raises(RuleError, match="inward order"):
        array(kit, inward=inward)


def test_core_fills_a_rectangle(kit):
    assert array(kit, groups=(("a", 4), ("b", 2))).core == (3, 2)
    assert array(kit, groups=(("a", 7),)).core == (7, 1)


def test_unit_under_the_minimum(kit):
    with pytest.raises(RuleError, match="TM1.a"):
        array(kit, unit=1.8 * um)
    with pytest.raises(RuleError, match=r"Mim\.a"):
        array(kit, unit=1135 * nm)


def test_unit_area_limit(kit):
    array(kit, unit=75 * um)
    with pytest.raises(RuleError, match=r"Mim\.g"):
        array(kit, unit=75.005 * um)


def test_unit_off_grid(kit):
    with pytest.raises(RuleError, match="grid"):
        array(kit, unit=6402 * nm)


def test_unit_needs_a_length(kit):
    with pytest.raises(RuleError, match="unit"):
        array(kit, unit=6.4)


@pytest.mark.parametrize("unit", [(6.4 + 1j) * um, numpy.array([6.4, 6.4]) * um])
def test_unit_is_one_real_length(kit, unit):
    with pytest.raises(RuleError, match="one real number"):
        array(kit, unit=unit)


@pytest.mark.parametrize("groups, message", [
    ((), "at least one group"),
    ((("cf", 0),), "whole number"),
    ((("cf", 2.0),), "whole number"),
    ((("CF", 2),), "lower-case"),
    ((("dummy", 2),), "lower-case"),
    ((("cf", 2), ("cf", 1)), "repeat"),
    (("cf",), "pairs"),
])
def test_bad_groups(kit, groups, message):
    with pytest.raises(RuleError, match=message):
        array(kit, groups=groups)


def test_needs_a_kit():
    with pytest.raises(KitError):
        MimArray("sg13g2", 6.4 * um, GROUPS)


def test_schematic_repeats_the_unit(kit):
    lines = array(kit).spice_lines()
    assert len(lines) == 9
    assert lines[0] == "XCF1 CF_T CF_B cap_cmim w=6.4u l=6.4u"
    assert lines[-1] == "XCINJ1 CINJ_T CINJ_B cap_cmim w=6.4u l=6.4u"
    assert array(kit).ports == ("CF_T", "CF_B", "CINJ_T", "CINJ_B", "VSS")


def test_vias_centred_in_the_unit(kit):
    drawn = array(kit)
    cut = kit.rule("TV1.a")
    assert drawn.vias[0] == drawn.side - (drawn.vias[-1] + cut)
    assert drawn.vias[0] >= kit.rule("Mim.d")


def test_channels_keep_a_groups_plates_apart(kit):
    drawn = array(kit)
    for k in range(1, drawn.shape[0]):
        straps = drawn._channel(k)
        for top, bottom in (("CF_T", "CF_B"), ("CINJ_T", "CINJ_B")):
            if top in straps and bottom in straps:
                assert abs(straps.index(top) - straps.index(bottom)) > 1


def test_record_lists_every_unit(kit):
    sketch = array(kit).draw()
    record = sketch.arrays[0].as_dict()
    assert (record["rows"], record["columns"], len(record["units"])) == (5, 5, 25)
    assert record["groups"]["cinj"] == {"top": "CINJ_T", "bottom": "CINJ_B"}
    assert {p.net for p in sketch.pins} == {"CF_T", "CF_B", "CINJ_T", "CINJ_B", "VSS"}


# GRID
ODD_SIDES = {                       # test cell: unit side, groups
    "mim_u5p215_cf2_cinj3_ctest5": (5.215 * um, (("cf", 2), ("cinj", 3), ("ctest", 5))),
    "mim_u4p045_cf7_cinj6": (4.045 * um, (("cf", 7), ("cinj", 6))),
}


def off_grid_points(layout, cell, grid):
    """Layer and point of every vertex and label of the cell that lies off the grid."""
    found = []
    for index in layout.layer_indexes():
        for shape in cell.shapes(index).each():
            if shape.is_text():
                points = [shape.text_pos]
            else:
                polygon = shape.polygon
                points = list(polygon.each_point_hull())
                for hole in range(polygon.holes()):
                    points += list(polygon.each_point_hole(hole))
            found += [(str(layout.get_info(index)), p.x, p.y) for p in points if p.x % grid or p.y % grid]
    return sorted(found)


def test_grid_check_sees_an_odd_point(kit):
    layout = new_layout()
    top = layout.create_cell("probe")
    top.shapes(layout.layer(*kit.layer("Metal5"))).insert(kdb.Box(0, 0, 2607, 800))
    top.shapes(layout.layer(*kit.layer("Metal1.text"))).insert(kdb.Text("VSS", kdb.Trans(2, 5)))
    assert off_grid_points(layout, top, kit.grid_nm) == [("67/0", 2607, 0), ("67/0", 2607, 800), ("8/25", 2, 5)]


@pytest.mark.parametrize("name", ODD_SIDES)
def test_odd_side_stays_on_the_grid(kit, name):
    unit, groups = ODD_SIDES[name]
    cell = {cell.name: cell for cell in primitives_sg13g2()}[name]
    assert (cell.core.unit, cell.core.groups) == (unit, groups)
    assert cell.core.side // kit.grid_nm % 2 == 1
    sketch = cell.draw()

    layout = new_layout()
    top = write_cell(layout, name, sketch, kit, cell.ports)
    assert off_grid_points(layout, top, kit.grid_nm) == []

    for pin in sketch.pins:
        edges = (pin.box.left, pin.box.bottom, pin.box.right, pin.box.top)
        assert all(edge % kit.grid_nm == 0 for edge in edges), (pin.net, edges)

    # SIZE and every RECT of the abstract, in microns
    text = lef.macro(name, sketch, cell.ports)
    lines = re.findall(r"^\s*(?:RECT|SIZE) (.*) ;$", text, re.M)
    values = [round(float(v) * 1000) for line in lines for v in line.replace("BY", " ").split()]
    assert len(lines) > len(cell.ports)
    assert all(value % kit.grid_nm == 0 for value in values)
