from pathlib import Path

import klayout.db as kdb
import pytest

from wheelwright_cells.checks.connectivity import LayoutError, read_top
from wheelwright_cells.testcells import primitives_sg13g2

# The kit's deck writes M1.e to M5.e and M1.f to M5.f as a separation between a metal and its own
# wide part, and that form misses a space under the rule between two wide lines, so sign-off's drc
# does not catch it. This file checks these rules on every built cell.

# RULES: metal, rule names in the kit table
WIDE_RULES = [("Metal1", rule) for rule in ("M1.e", "M1.f")] + [
    (f"Metal{n}", rule) for n in range(2, 6) for rule in ("Mn.e", "Mn.f")
]
BUILT_CELLS = [cell.name for cell in primitives_sg13g2()] + ["csa"]


def wide_space_pairs(region, space, width, run):
    """Edge pairs under space with a parallel run past run, one edge of which bounds a part wider than width."""
    if width % 2:
        raise ValueError(f"width {width} nm is odd, so it has no half on the grid")
    merged = region.merged()
    wide = merged.sized(-(width // 2)).sized(width // 2)
    wide_edges = wide.edges()
    pairs = merged.space_check(space, False, kdb.Metrics.Euclidian, None, run + 1, None)
    return [pair for pair in pairs.each()
            if any(not (kdb.Edges([edge]) & wide_edges).is_empty() for edge in (pair.first, pair.second))]


def metals(path, kit):
    """Each metal of a GDS file's one flat top cell, named as the file, as one region."""
    layout, top = read_top(path, Path(path).stem)
    found = {}
    for name in sorted({metal for metal, _ in WIDE_RULES}):
        index = layout.find_layer(*kit.layer(name))
        # merged() copies the shapes, which a region on the iterator would leave in the layout
        found[name] = kdb.Region() if index is None else kdb.Region(top.begin_shapes_rec(index)).merged()
    return found


def violations(regions, kit):
    found = []
    for metal, rule in WIDE_RULES:
        for pair in wide_space_pairs(regions[metal], kit.rule(rule), kit.rule(f"{rule}_w"), kit.rule(f"{rule}_cr")):
            found.append((rule, metal, str(pair)))
    return found


# PROBES: two lines of 5 um beside each other, for Mn.e (0.24 um beside a line over 0.39 um, run over 1.0 um)
def lines(first_width, second_width, space, length=5000, shift=0):
    region = kdb.Region(kdb.Box(0, 0, first_width, 5000))
    left = first_width + space
    region.insert(kdb.Box(left, shift, left + second_width, shift + length))
    return region


def probe(region, kit):
    return wide_space_pairs(region, kit.rule("Mn.e"), kit.rule("Mn.e_w"), kit.rule("Mn.e_cr"))


@pytest.mark.parametrize("first, second", [(400, 200), (200, 400)])
def test_probe_space_just_under_the_rule(kit, first, second):
    assert len(probe(lines(first, second, 235), kit)) == 1
    assert probe(lines(first, second, 240), kit) == []


def test_probe_narrow_lines_keep_the_plain_space(kit):
    # both lines 0.39 um wide: Mn.b alone holds; one line at 0.395 um brings in Mn.e
    assert probe(lines(390, 390, 215), kit) == []
    assert len(probe(lines(395, 390, 215), kit)) == 1
    assert len(probe(lines(390, 395, 215), kit)) == 1


def test_probe_run_must_pass_one_micron(kit):
    # the second line overlaps the first by 1.0 um, then by 1.005 um
    assert probe(lines(400, 400, 215, length=1000, shift=4000), kit) == []
    assert len(probe(lines(400, 400, 215, length=1005, shift=3995), kit)) == 1


def test_probe_odd_width_fails():
    with pytest.raises(ValueError, match="odd"):
        wide_space_pairs(kdb.Region(kdb.Box(0, 0, 400, 5000)), 240, 395, 1000)


def test_missing_gds_fails(kit, tmp_path):
    with pytest.raises(LayoutError, match="no such GDS"):
        metals(tmp_path / "absent.gds", kit)


def test_garbled_gds_fails(kit, tmp_path):
    garbled = tmp_path / "garbled.gds"
    garbled.write_bytes(b"not a stream file")
    with pytest.raises(LayoutError, match="cannot read"):
        metals(garbled, kit)


def test_every_built_cell_is_checked(built):
    assert sorted(path.stem for path in (built / "gds").glob("*.gds")) == sorted(BUILT_CELLS)


@pytest.mark.parametrize("name", BUILT_CELLS)
def test_wide_space_of_built_cell(built, kit, name):
    regions = metals(built / "gds" / f"{name}.gds", kit)
    assert not all(region.is_empty() for region in regions.values())
    assert violations(regions, kit) == []
