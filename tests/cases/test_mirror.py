import pytest

from wheelwright_cells.primitives import RuleError
from wheelwright_cells.primitives.mirror import Mirror, interleave, spread
from wheelwright_cells.primitives.mos import Mos
from wheelwright_cells.units import um


def unit(kit, fingers=2, polarity="n"):
    return Mos(kit, polarity, 2 * um, 1 * um, fingers)


@pytest.mark.parametrize("count_a, count_b", [(1, 4), (2, 2), (2, 8), (1, 2), (3, 6), (1, 1), (1, 3)])
def test_interleave_counts_and_symmetry(count_a, count_b):
    order = interleave(count_a, count_b)
    assert order.count("A") == count_a and order.count("B") == count_b
    if not (count_a % 2 and count_b % 2):
        assert order == order[::-1]


def test_one_to_four_puts_the_input_in_the_middle(kit):
    mirror = Mirror(unit(kit), 4)
    assert "".join(mirror.pattern) == "BBABB"
    assert mirror.row.devices[0] == mirror.row.devices[-1] == "d"


def test_odd_unit_refused(kit):
    with pytest.raises(RuleError, match="even number"):
        Mirror(unit(kit, fingers=3), 4)


@pytest.mark.parametrize("ratio", [0, -1, 1.5, True])
def test_ratio_must_be_whole(kit, ratio):
    with pytest.raises(RuleError, match="ratio"):
        Mirror(unit(kit), ratio)


def test_dummies_at_least_one(kit):
    Mirror(unit(kit), 1, dummies=2)
    with pytest.raises(RuleError, match="dummies"):
        Mirror(unit(kit), 1, dummies=0)


def test_schematic_against_hand_calculation(kit):
    # 1:4 with 2-finger units of 2 um: A has 2 fingers (w = 4u), B has 8 (w = 16u).
    # A's drain is one inner column of 0.38 um: AD = 0.38 x 2 = 0.76 um2, PD = 2 x (0.38 + 2) = 4.76 um.
    lines = Mirror(unit(kit), 4).spice_lines()
    assert lines[0].startswith("XA IN IN VSS VSS sg13_lv_nmos w=4u l=1u ng=2 ad=0.76p")
    assert "pd=4.76u" in lines[0]
    assert lines[1].startswith("XB OUT IN VSS VSS sg13_lv_nmos w=16u l=1u ng=8 ad=3.04p")


def test_pmos_mirror_on_vdd(kit):
    mirror = Mirror(unit(kit, fingers=4, polarity="p"), 1)
    assert mirror.ports == ("IN", "OUT", "VDD")
    assert not mirror.draw().region("NWell").is_empty()


# SEVERAL OUTPUTS AND A SEPARATE OUTPUT GATE
@pytest.mark.parametrize("counts", [{"A": 8, "B": 8, "C": 4}, {"A": 3, "B": 2}, {"A": 1, "B": 24, "C": 1}])
def test_spread_keeps_counts_and_mirrors_each_half(counts):
    order = spread(counts)
    assert {letter: order.count(letter) for letter in counts} == counts
    odd = sum(count % 2 for count in counts.values())
    half = (len(order) - odd) // 2
    assert order[:half] == order[::-1][:half]


def test_spread_puts_odd_counts_at_the_centre():
    assert "".join(spread({"A": 1, "B": 4, "C": 1})) == "BBACBB"


def test_three_to_two_reference(kit):
    lines = Mirror(unit(kit, polarity="p"), 2, reference=3).spice_lines()
    assert lines[0].startswith("XA IN IN VDD VDD sg13_lv_pmos w=12u l=1u ng=6 ")
    assert lines[1].startswith("XB OUT IN VDD VDD sg13_lv_pmos w=8u l=1u ng=4 ")


def test_output_gate_and_a_further_output(kit):
    mirror = Mirror(unit(kit), 4, others=(("TAP", 1),), output_gate=True)
    assert mirror.ports == ("IN", "OUT", "TAP", "GB", "VSS")
    a, b, c = mirror.spice_lines()
    assert a.startswith("XA IN IN VSS VSS ") and b.startswith("XB OUT GB VSS VSS ") and c.startswith("XC TAP GB VSS VSS ")
    assert "ng=2 " in c


def test_output_gate_is_strapped_below_the_row_over_the_rail(kit):
    mirror = Mirror(unit(kit), 4, others=(("TAP", 1),), output_gate=True)
    sketch = mirror.draw()
    (gate,) = sketch.pins_of("GB")
    (rail,) = sketch.pins_of("VSS")
    assert gate.top < 0 and rail.top < gate.bottom
    assert {port for port, _, _ in sketch.landings} == {"IN", "OUT", "TAP", "GB"}


def test_bar_over_one_column_meets_the_metal2_area(kit):
    sketch = Mirror(unit(kit), 4, others=(("TAP", 1),)).draw()
    (bar,) = [shape for port, layer, shape in sketch.landings if port == "TAP"]
    assert bar.width() * bar.height() >= kit.area_rule("Mn.d")


@pytest.mark.parametrize("others, message", [
    ((("OUT", 1),), "named apart"),
    ((("TAP", 1), ("TAP", 2)), "named apart"),
    ((("TAP", 0),), "units of TAP"),
    ((("TAP", 1.5),), "units of TAP"),
    (("TAP",), "pairs"),
    ([("TAP", 1)], "pairs"),
])
def test_bad_further_outputs_refused(kit, others, message):
    with pytest.raises(RuleError, match=message):
        Mirror(unit(kit), 4, others=others)


@pytest.mark.parametrize("reference", [0, 2.0, True])
def test_reference_must_be_whole(kit, reference):
    with pytest.raises(RuleError, match="reference"):
        Mirror(unit(kit), 4, reference=reference)
