import re

import klayout.db as kdb
import pytest

from wheelwright_cells.netlist import subckt_ports


def stated(path):
    line = next(l for l in path.read_text().splitlines() if l.startswith("X"))
    return {key: value for key, value in re.findall(r"(\w+)=(\S+)", line)}


def drawn_drains(path, kit):
    """Drain columns measured on the GDS: Activ between gates, every other one from the left."""
    layout = kdb.Layout()
    layout.read(str(path))
    top = layout.top_cell()
    active = kdb.Region(top.begin_shapes_rec(layout.layer(*kit.layer("Activ"))))
    poly = kdb.Region(top.begin_shapes_rec(layout.layer(*kit.layer("GatPoly"))))
    device = active.interacting(poly)
    columns = sorted((device - poly).each(), key=lambda p: p.bbox().left)
    drains = columns[1::2]
    area = sum(p.area() for p in drains) / 1e6
    perimeter = sum(p.perimeter() for p in drains) / 1e3
    return area, perimeter


def test_nmos_drain_against_hand_calculation(built, kit):
    # Four fingers S D S D S of 1 um. Each drain column lies between two gates and is
    # Cnt.f + Cnt.a + Cnt.f = 0.11 + 0.16 + 0.11 = 0.38 um long.
    # AD = 2 x 0.38 x 1.0 = 0.76 um2, PD = 2 x 2 x (0.38 + 1.0) = 5.52 um (gate edges counted).
    spice = built / "spice" / "nmos_f4_w1_l0p5.spice"
    values = stated(spice)
    assert values["ad"] == "0.76p"
    assert values["pd"] == "5.52u"

    area, perimeter = drawn_drains(built / "gds" / "nmos_f4_w1_l0p5.gds", kit)
    assert area == pytest.approx(0.76, abs=1e-6)
    assert perimeter == pytest.approx(5.52, abs=1e-6)


def test_source_against_hand_calculation(built):
    # Sources: one inner column of 0.38 um and two ends of Cnt.f + Cnt.a + Cnt.c = 0.34 um.
    values = stated(built / "spice" / "nmos_f4_w1_l0p5.spice")
    assert values["as"] == "1.06p"
    assert values["ps"] == "8.12u"
    assert subckt_ports((built / "spice" / "nmos_f4_w1_l0p5.spice").read_text())[1] == ["D", "G", "S", "VSS"]
