import re

import pytest

from wheelwright_cells.primitives import RuleError
from wheelwright_cells.primitives.mos import Mos
from wheelwright_cells.primitives.series import Series
from wheelwright_cells.units import um


def unit(kit, polarity="n", width=0.3, length=10, fingers=1):
    return Mos(kit, polarity, width * um, length * um, fingers)


def numbers(line):
    return {key: float(value) for key, value in re.findall(r"\b(ad|as|pd|ps)=([0-9.]+)", line)}


# NETLIST
def test_members_chain_from_drain_to_source(kit):
    lines = Series(unit(kit), 4).device_lines("SK", "IN", "S", "VSS", "VSS")
    assert [line.split()[:4] for line in lines] == [
        ["XSK_1", "IN", "S", "SK_1"],
        ["XSK_2", "SK_1", "S", "SK_2"],
        ["XSK_3", "SK_2", "S", "SK_3"],
        ["XSK_4", "SK_3", "S", "VSS"],
    ]
    assert all("w=0.3u l=10u ng=1" in line for line in lines)


def test_middle_nodes_are_shared_halves_of_the_poly_space(kit):
    series = Series(unit(kit), 3)
    first, middle, last = (numbers(line) for line in series.device_lines("M", "D", "G", "S", "VSS"))
    half = kit.rule("Gat.b") * 300 / 2 / 1e6
    assert middle["ad"] == pytest.approx(half) and middle["as"] == pytest.approx(half)
    assert first["as"] == pytest.approx(half) and last["ad"] == pytest.approx(half)
    # the contacted ends hold a whole outer column, as the end of a Mos does
    single = numbers(unit(kit).device_line("M", "D", "G", "S", "VSS"))
    assert first["ad"] == single["ad"] and last["as"] == single["as"]


def test_stands_for_its_total_length(kit):
    series = Series(unit(kit, polarity="p"), 4)
    assert series.total_length_nm == 40000
    assert series.ports == ("D", "G", "S", "VDD")
    assert series.members("ST") == ["ST_1", "ST_2", "ST_3", "ST_4"]


# LAYOUT
def test_row_has_a_gate_a_member_and_contacts_at_the_ends_only(kit):
    series = Series(unit(kit), 4)
    sketch = series.draw()
    gates = [p for p in sketch.region("GatPoly").each() if p.bbox().width() == 10000]
    assert len(gates) == 4
    active = sketch.region("Activ").bbox()
    assert active.width() == series.columns[-1].right
    cuts = [p.bbox() for p in sketch.region("Cont").each() if p.bbox().top <= active.top]
    ends = (series.columns[0], series.columns[-1])
    assert cuts and all(any(c.left <= cut.left and cut.right <= c.right for c in ends) for cut in cuts)
    assert {pin.net for pin in sketch.pins} == {"S", "D", "G"}


def test_middle_columns_at_the_poly_space(kit):
    series = Series(unit(kit), 4)
    middles = [c for c in series.columns if c.net == "X"]
    assert len(middles) == 3 and {c.width for c in middles} == {kit.rule("Gat.b")}
    # as long as the one device it stands for, but for the three middle nodes
    assert series.columns[-1].right == unit(kit).active_width - 10000 + 4 * 10000 + 3 * kit.rule("Gat.b")


# REFUSALS
def test_two_members_at_least(kit):
    Series(unit(kit), 2)
    with pytest.raises(RuleError, match="at least two"):
        Series(unit(kit), 1)


def test_count_must_be_whole(kit):
    with pytest.raises(RuleError, match="whole number"):
        Series(unit(kit), 4.0)


def test_unit_has_one_finger(kit):
    with pytest.raises(RuleError, match="single-finger"):
        Series(unit(kit, fingers=2), 4)


def test_unit_is_a_mos(kit):
    with pytest.raises(RuleError, match="built of a Mos"):
        Series("sg13_lv_nmos", 4)
