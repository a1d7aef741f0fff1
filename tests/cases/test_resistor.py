import klayout.db as kdb
import numpy
import pytest

from ngspice_run import read_figures, simulate
from wheelwright_cells import lef
from wheelwright_cells.kits import KitError
from wheelwright_cells.layout import new_layout, write_cell
from wheelwright_cells.netlist import subckt_ports
from wheelwright_cells.primitives import RuleError
from wheelwright_cells.primitives.guarded import Guarded
from wheelwright_cells.primitives.resistor import Resistor
from wheelwright_cells.units import nm, um

# The implants sit Rhi.c outside the poly, and the ring's pSD must stay pSD.b clear of them.
CLEARANCE = 0.6 * um

# Hand calculation from the kit's typical rhigh values: rsh_rhigh at res_typ (cornerRES.lib,
# also rhighG2_rspec), rhigh_rzspec for each head and rhigh_lwd.
SHEET_OHM = 1360.0
HEAD_OHM_M = 80e-6
NARROWING_M = 0.04e-6

SIZES = {                                 # width um, segment length um, segments
    "rhigh_w0p5_l5_s4": (0.5, 5, 4),
    "rhigh_w1_l5_s1": (1, 5, 1),
    "rhigh_w0p5_l2_s7": (0.5, 2, 7),
}


def make(kit, **change):
    values = dict(kit=kit, width=0.5 * um, length=5 * um, segments=4)
    values.update(change)
    return Resistor(**values)


def guarded(kit, name, width_um, length_um, segments):
    return Guarded(name, Resistor(kit, width_um * um, length_um * um, segments), clearance=CLEARANCE)


def hand_ohm(width_um, length_um, segments):
    """Series resistance of the segments, heads included.

    The kit's rhigh subcircuit hands r3_cmc a width already narrowed by lwd, and the model's
    own xw narrows it once more, so the body is counted at w - 2 lwd.
    """
    width, length = width_um * 1e-6, length_um * 1e-6
    body = SHEET_OHM * length / (width - 2 * NARROWING_M)
    heads = 2 * HEAD_OHM_M / width
    return segments * (body + heads)


# RULES

def test_width_limit(kit):
    make(kit, width=500 * nm)
    with pytest.raises(RuleError, match=r"Rhi\.a"):
        make(kit, width=495 * nm)


def test_length_limit(kit):
    make(kit, length=500 * nm)
    with pytest.raises(RuleError, match=r"Rhi\.f"):
        make(kit, length=495 * nm)


def test_width_off_grid(kit):
    make(kit, width=505 * nm)
    with pytest.raises(RuleError, match="grid"):
        make(kit, width=502 * nm)


def test_length_off_grid(kit):
    make(kit, length=5005 * nm)
    with pytest.raises(RuleError, match="grid"):
        make(kit, length=5003 * nm)


def test_segments(kit):
    make(kit, segments=1)
    with pytest.raises(RuleError, match="at least one"):
        make(kit, segments=0)
    for value in (2.0, True):
        with pytest.raises(RuleError, match="whole number"):
            make(kit, segments=value)


def test_width_needs_a_unit(kit):
    with pytest.raises(RuleError, match="unit"):
        make(kit, width=0.5)


@pytest.mark.parametrize("length", [(5 + 0.5j) * um, numpy.array([5.0, 2.0]) * um])
def test_length_is_one_real_length(kit, length):
    with pytest.raises(RuleError, match="segment length must be one real number"):
        make(kit, length=length)


def test_needs_a_kit():
    with pytest.raises(KitError):
        Resistor("sg13g2", 0.5 * um, 5 * um, 4)


def test_frozen(kit):
    with pytest.raises(AttributeError):
        make(kit).segments = 2


# SCHEMATIC

def test_segments_in_series_on_the_substrate(kit):
    assert make(kit).spice_lines() == [
        "XR1 A N1 VSS rhigh w=0.5u l=5u b=0",
        "XR2 N1 N2 VSS rhigh w=0.5u l=5u b=0",
        "XR3 N2 N3 VSS rhigh w=0.5u l=5u b=0",
        "XR4 N3 B VSS rhigh w=0.5u l=5u b=0",
    ]
    assert make(kit, segments=1).spice_lines() == ["XR1 A B VSS rhigh w=0.5u l=5u b=0"]


# LAYOUT

@pytest.mark.parametrize("segments", [1, 2, 4, 7])
def test_body_is_the_schematic_length(kit, segments):
    sketch = make(kit, segments=segments).draw()
    bodies = list(sketch.region("PolyRes").merged().each())
    assert len(bodies) == segments
    assert {(b.bbox().width(), b.bbox().height()) for b in bodies} == {(500, 5000)}
    block = sketch.region("SalBlock").bbox()
    assert (block.bottom, block.top) == (0, 5000)


def test_contacts_sit_at_the_salblock_space(kit):
    sketch = make(kit).draw()
    gap = kit.rule("Rhi.d")
    for cut in sketch.region("Cont").each():
        b = cut.bbox()
        assert b.top == -gap or b.bottom == 5000 + gap


@pytest.mark.parametrize("segments", [1, 2, 4, 7])
def test_metal_joins_the_segments_in_one_chain(kit, segments):
    sketch = make(kit, segments=segments).draw()
    metal = sketch.region("Metal1").merged()
    assert metal.count() == segments + 1
    ends = [kdb.Region(sketch.pins_of(net)[0]) for net in ("A", "B")]
    assert all(metal.interacting(end).count() == 1 for end in ends)
    assert (ends[0] & ends[1]).is_empty()


def test_ring_is_the_bulk(kit):
    cell = guarded(kit, "rhigh_w0p5_l5_s4", 0.5, 5, 4)
    rings = cell.draw().rings
    assert [(ring.kind, ring.net) for ring in rings] == [("substrate", "VSS")]


# VIEWS

def gds_labels(path, kit):
    layout = kdb.Layout()
    layout.read(str(path))
    top = layout.top_cell()
    pins = kdb.Region(top.begin_shapes_rec(layout.layer(*kit.layer("Metal1.pin"))))
    labels = []
    for shape in top.shapes(layout.layer(*kit.layer("Metal1.text"))).each():
        point = kdb.Region(kdb.Box(shape.text_pos, shape.text_pos).enlarged(1, 1))
        assert pins.interacting(point).count() > 0, f"{shape.text_string} is off its pin"
        labels.append(shape.text_string)
    return labels


def test_port_order_of_the_three_views(kit, tmp_path):
    cell = guarded(kit, "rhigh_w0p5_l5_s4", 0.5, 5, 4)
    sketch = cell.draw()
    layout = new_layout()
    write_cell(layout, cell.name, sketch, kit, cell.ports)
    gds = tmp_path / f"{cell.name}.gds"
    layout.write(str(gds))

    name, spice_ports = subckt_ports(cell.spice())
    assert name == cell.name
    lef_ports = lef.pin_order(lef.macro(cell.name, sketch, cell.ports))
    assert ["A", "B", "VSS"] == list(cell.ports) == spice_ports == lef_ports == gds_labels(gds, kit)


# RESISTANCE

DECK = """* rhigh cells against a hand calculation
V1 a1 0 0.1
XS4 a1 0 0 rhigh_w0p5_l5_s4
V2 a2 0 0.1
XS1 a2 0 0 rhigh_w1_l5_s1
V3 a3 0 0.1
XS7 a3 0 0 rhigh_w0p5_l2_s7

.control
op
let r_rhigh_w0p5_l5_s4 = -0.1/i(v1)
let r_rhigh_w1_l5_s1 = -0.1/i(v2)
let r_rhigh_w0p5_l2_s7 = -0.1/i(v3)
print r_rhigh_w0p5_l5_s4 r_rhigh_w1_l5_s1 r_rhigh_w0p5_l2_s7
.endc
.end
"""


@pytest.fixture(scope="module")
def simulated(tmp_path_factory, kit, models, ngspice):
    cells = [guarded(kit, name, *size).spice() for name, size in SIZES.items()]
    log = simulate(tmp_path_factory.mktemp("rhigh") / "run", DECK, models, ngspice, cells,
                   library="cornerRES.lib res_typ")
    values = read_figures(log, [f"r_{name}" for name in SIZES])
    return {name: values[f"r_{name}"] for name in SIZES}


def test_hand_calculation(kit):
    assert hand_ohm(0.5, 5, 4) == pytest.approx(66042, abs=1)
    assert hand_ohm(1, 5, 1) == pytest.approx(7551, abs=1)


@pytest.mark.parametrize("name", SIZES)
def test_schematic_resistance(simulated, name):
    width, length, segments = SIZES[name]
    expected = hand_ohm(width, length, segments)
    assert simulated[name] == pytest.approx(expected, rel=0.01)

    # one segment lost, or a width off by a factor of 2, falls well outside
    if segments > 1:
        assert simulated[name] != pytest.approx(expected * (segments - 1) / segments, rel=0.01)
    assert simulated[name] != pytest.approx(hand_ohm(2 * width, length, segments), rel=0.01)


@pytest.mark.parametrize("value", [float("nan"), float("inf")])
def test_width_not_finite(kit, value):
    with pytest.raises(RuleError, match="not a finite length"):
        make(kit, width=value * um)
