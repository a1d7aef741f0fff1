import numpy
import pytest

from wheelwright_cells.primitives import RuleError
from wheelwright_cells.primitives.guarded import Guarded, GuardedMos
from wheelwright_cells.primitives.mirror import Mirror
from wheelwright_cells.primitives.mos import Mos
from wheelwright_cells.units import nm, um

GARBLED = [0.5, float("nan") * um, float("inf") * um, (0.5 + 1j) * um, numpy.array([0.5, 1.0]) * um]


def device(kit):
    return Mos(kit, "n", 1 * um, 0.5 * um, 2)


def guarded_mos(kit, clearance):
    return GuardedMos("probe", device(kit), clearance=clearance)


def guarded_mirror(kit, clearance):
    return Guarded("probe", Mirror(device(kit), 2), clearance=clearance)


@pytest.mark.parametrize("make", [guarded_mos, guarded_mirror])
def test_clearance_off_grid(kit, make):
    make(kit, 505 * nm)
    with pytest.raises(RuleError, match="grid"):
        make(kit, 502 * nm)


@pytest.mark.parametrize("make", [guarded_mos, guarded_mirror])
def test_clearance_positive(kit, make):
    make(kit, 5 * nm)
    with pytest.raises(RuleError, match="positive"):
        make(kit, 0 * nm)


@pytest.mark.parametrize("clearance", GARBLED)
@pytest.mark.parametrize("make", [guarded_mos, guarded_mirror])
def test_clearance_garbled(kit, make, clearance):
    with pytest.raises(RuleError, match="probe: clearance"):
        make(kit, clearance)


def test_core_needs_a_kit(kit):
    class Loose:
        def draw(self):
            pass

        def spice_lines(self):
            return []

    with pytest.raises(RuleError, match="Guarded holds"):
        Guarded("probe", Loose())

