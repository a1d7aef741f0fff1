import pytest

from wheelwright_cells.kits import KitError
from wheelwright_cells.primitives import RuleError
from wheelwright_cells.primitives.cascode import Cascode
from wheelwright_cells.primitives.mirror import Mirror
from wheelwright_cells.primitives.mos import Mos
from wheelwright_cells.primitives.pair import Pair
from wheelwright_cells.units import nm, um


def make(kit, **change):
    values = dict(kit=kit, polarity="n", width=1 * um, length=0.5 * um, fingers=4)
    values.update(change)
    return Mos(**values)


@pytest.mark.parametrize("polarity", ["n", "p"])
def test_width_limit(kit, polarity):
    make(kit, polarity=polarity, width=300 * nm)
    with pytest.raises(RuleError, match=r"Cnt\.a \+ 2 Cnt\.c"):
        make(kit, polarity=polarity, width=295 * nm)


@pytest.mark.parametrize("polarity, rule", [("n", "Gat.a1"), ("p", "Gat.a2")])
def test_length_limit(kit, polarity, rule):
    make(kit, polarity=polarity, length=130 * nm)
    with pytest.raises(RuleError, match=rule.replace(".", r"\.")):
        make(kit, polarity=polarity, length=125 * nm)


@pytest.mark.parametrize("polarity", ["n", "p"])
def test_width_model_range(kit, polarity):
    make(kit, polarity=polarity, width=10 * um)
    with pytest.raises(RuleError, match=r"sg13g2_moslv_parm\.lib W"):
        make(kit, polarity=polarity, width=10005 * nm)


@pytest.mark.parametrize("polarity", ["n", "p"])
def test_length_model_range(kit, polarity):
    make(kit, polarity=polarity, length=10 * um)
    with pytest.raises(RuleError, match=r"sg13g2_moslv_parm\.lib L.*Series"):
        make(kit, polarity=polarity, length=10005 * nm)


def test_metre_wide_finger(kit):
    with pytest.raises(RuleError, match="finger width"):
        make(kit, width=1e6 * um)


@pytest.mark.parametrize("magnitude", [float("nan"), float("inf"), float("-inf")])
def test_width_not_finite(kit, magnitude):
    with pytest.raises(RuleError, match="finger width"):
        make(kit, width=magnitude * um)


@pytest.mark.parametrize("magnitude", [float("nan"), float("inf"), float("-inf")])
def test_length_not_finite(kit, magnitude):
    with pytest.raises(RuleError, match="length"):
        make(kit, length=magnitude * um)


def test_length_off_grid(kit):
    make(kit, length=505 * nm)
    with pytest.raises(RuleError, match="grid"):
        make(kit, length=503 * nm)


def test_width_off_grid(kit):
    with pytest.raises(RuleError, match="grid"):
        make(kit, width=1002 * nm)


def test_fingers(kit):
    make(kit, fingers=1)
    with pytest.raises(RuleError, match="at least one"):
        make(kit, fingers=0)
    with pytest.raises(RuleError, match="whole number"):
        make(kit, fingers=2.0)


def test_unknown_polarity(kit):
    with pytest.raises(RuleError, match="polarity"):
        make(kit, polarity="x")


def test_length_needs_a_unit(kit):
    with pytest.raises(RuleError, match="unit"):
        make(kit, length=0.5)


def test_needs_a_kit():
    with pytest.raises(KitError):
        Mos("sg13g2", "n", 1 * um, 0.5 * um, 4)


def test_frozen(kit):
    device = make(kit)
    with pytest.raises(AttributeError):
        device.fingers = 8


def test_gate_side(kit):
    left = make(kit).draw().bbox()
    right = make(kit, gate_side="right").draw().bbox()
    assert left.width() == right.width()
    with pytest.raises(RuleError, match="gate side"):
        make(kit, gate_side="top")


# MODEL RANGE THROUGH THE PRIMITIVES BUILT ON A UNIT
def mirror(unit):
    return Mirror(unit, 2)


def pair(unit):
    return Pair(unit, "ABBA")


def cascode(unit):
    return Cascode(unit, unit)


@pytest.mark.parametrize("build", [mirror, pair, cascode])
@pytest.mark.parametrize("polarity", ["n", "p"])
@pytest.mark.parametrize("inside, outside", [(10000, 10005), (130, 125)])
def test_range_holds_for_primitives_on_a_unit(kit, build, polarity, inside, outside):
    core = build(make(kit, polarity=polarity, width=2 * um, length=inside * nm, fingers=2))
    assert all(f"l={inside / 1000:g}u" in line for line in core.spice_lines() if "sg13_lv_" in line)
    with pytest.raises(RuleError, match=r"sg13g2_moslv_parm\.lib L|Gat\.a[12]"):
        build(make(kit, polarity=polarity, width=2 * um, length=outside * nm, fingers=2))
