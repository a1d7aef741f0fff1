import numpy
import pytest

from wheelwright_cells.primitives import RuleError
from wheelwright_cells.primitives.ring import GuardRing
from wheelwright_cells.units import nm, um

BOX = (0 * um, 0 * um, 5 * um, 3 * um)


def ring(kit, **change):
    values = dict(kit=kit, kind="substrate", enclosed=BOX, width=0.4 * um, net="VSS")
    values.update(change)
    return GuardRing(**values)


def test_width_limit(kit):
    ring(kit, width=300 * nm)
    with pytest.raises(RuleError, match="too narrow for a contact"):
        ring(kit, width=295 * nm)


def test_width_off_grid(kit):
    ring(kit, width=310 * nm)
    with pytest.raises(RuleError, match="grid"):
        ring(kit, width=305 * nm)


def test_width_needs_a_unit(kit):
    with pytest.raises(RuleError, match="unit"):
        ring(kit, width=0.4)


def test_unknown_kind(kit):
    with pytest.raises(RuleError, match="ring kind"):
        ring(kit, kind="deep")


def test_empty_box(kit):
    with pytest.raises(RuleError, match="empty"):
        ring(kit, enclosed=(0 * um, 0 * um, 0 * um, 3 * um))


def test_box_corner_off_grid(kit):
    ring(kit, enclosed=(5 * nm, 0 * um, 5 * um, 3005 * nm))
    for corner in range(4):
        enclosed = list(BOX)
        enclosed[corner] += 2 * nm
        with pytest.raises(RuleError, match="grid"):
            ring(kit, enclosed=tuple(enclosed))


@pytest.mark.parametrize("corner", [(5 + 1j) * um, numpy.array([5.0, 6.0]) * um, float("nan") * um, 5.0])
def test_box_corner_garbled(kit, corner):
    with pytest.raises(RuleError, match="ring box corner"):
        ring(kit, enclosed=(0 * um, 0 * um, corner, 3 * um))


@pytest.mark.parametrize("enclosed", [None, (0 * um, 0 * um, 5 * um), BOX + (1 * um,)])
def test_box_not_four_lengths(kit, enclosed):
    with pytest.raises(RuleError, match="not four lengths"):
        ring(kit, enclosed=enclosed)


def test_width_complex(kit):
    with pytest.raises(RuleError, match="ring width"):
        ring(kit, width=(0.4 + 0.1j) * um)


def test_hole_holds_the_box(kit):
    x0, y0, x1, y1 = ring(kit).inner
    assert x0 <= 0 and y0 <= 0 and x1 >= 5000 and y1 >= 3000


def test_contacts_at_one_pitch(kit):
    guard = ring(kit)
    cuts = set(guard.contacts())
    x0, y0, x1, y1 = guard.inner
    half, size = guard.width_nm // 2, kit.rule("Cnt.a")
    corners = {(x - size // 2, y - size // 2) for x in (x0 - half, x1 + half) for y in (y0 - half, y1 + half)}
    assert corners <= cuts
    bottom = sorted(x for x, y in cuts if y == y0 - half - size // 2)
    steps = {b - a for a, b in zip(bottom, bottom[1:])}
    assert steps == {kit.rule("Cnt.a") + kit.rule("Cnt.b")}


def test_nwell_ring_draws_a_well(kit):
    sketch = ring(kit, kind="nwell", net="VDD").draw()
    assert not sketch.region("NWell").is_empty()
    assert sketch.region("pSD").is_empty()
