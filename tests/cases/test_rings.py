import json

import klayout.db as kdb
import pytest

from drawn import RAIL, Drawing, Sketched, pair_cell, run_checks, write_folder
from wheelwright_cells.checks import check_folder
from wheelwright_cells.checks.rings import along, check_ring, contact_gaps, ring_layers
from wheelwright_cells.primitives.ring import GuardRing
from wheelwright_cells.units import um

PITCH = 340


def guard(kit, kind="substrate", net=RAIL):
    return GuardRing(kit, kind, (0 * um, 0 * um, 5 * um, 3 * um), 0.4 * um, net)


def sides(ring):
    """The four side boxes as GuardRing draws them, the full-length ones at bottom and top."""
    (x0, y0, x1, y1), w = ring.inner, ring.width_nm
    return {
        "bottom": kdb.Box(x0 - w, y0 - w, x1 + w, y0), "top": kdb.Box(x0 - w, y1, x1 + w, y1 + w),
        "left": kdb.Box(x0 - w, y0, x0, y1), "right": kdb.Box(x1, y0, x1 + w, y1),
    }


def centre(ring, corner):
    half = ring.kit.rule("Cnt.a") // 2
    return corner[0] + half, corner[1] + half


def ringed(kit, ring=None, device=True, cut=(), strip=(), name="ringed"):
    """A cell of one guard ring through the project's writer, with a device Activ inside unless told.

    cut removes contacts by their lower-left corners; strip removes (layer, box) from the sketch.
    """
    ring = ring or guard(kit)
    sketch = ring.draw()
    if device:
        sketch.add("Activ", kdb.Box(1000, 1000, 4000, 2000))
    size = kit.rule("Cnt.a")
    for x, y in cut:
        sketch.regions["Cont"] -= kdb.Region(kdb.Box(x, y, x + size, y + size))
    for layer, shape in strip:
        sketch.regions[layer] -= kdb.Region(shape)
    drawing = Sketched(kit, sketch, name, [ring.net])
    return drawing, sketch.rings[0].as_dict()


def errors_of(drawing, record):
    return check_ring("ringed", record, ring_layers(drawing.layout, drawing.top, drawing.kit))


def ring_entry(record):
    return {"ports": [record["net"]], "rings": [record], "rows": []}


# CLEAN RINGS
@pytest.mark.parametrize("kind, net", [("substrate", "VSS"), ("nwell", "VDD")])
def test_clean_ring_passes(kit, kind, net):
    drawing, record = ringed(kit, guard(kit, kind, net))
    assert errors_of(drawing, record) == []


def test_ring_around_nothing_passes(kit):
    # A MIM array or a resistor can sit in a ring with no other Activ; the hole must still be there.
    drawing, record = ringed(kit, device=False)
    assert errors_of(drawing, record) == []


def test_clean_ring_through_the_command_line(kit, tmp_path):
    drawing, record = ringed(kit)
    code, output = run_checks(write_folder(tmp_path / "sg13g2", {"ringed": (drawing, ring_entry(record))}))
    assert code == 0, output
    assert "pass  rings     ringed: substrate ring on VSS closed in tap Activ and Metal1, 52 contacts, " \
           "widest gap 0.340 um (limit 0.340 um)" in output
    assert "guard ring" not in output


def test_cell_without_a_ring(kit, tmp_path):
    code, output = run_checks(write_folder(tmp_path / "sg13g2", {"pair": pair_cell(kit, name="pair")}))
    assert code == 0, output
    assert "pass  rings     pair: no ring in the manifest, so there is nothing to check" in output


# OPEN RINGS
@pytest.mark.parametrize("side", ["bottom", "top", "left", "right"])
def test_diffusion_side_deleted(kit, side):
    ring = guard(kit)
    drawing, record = ringed(kit, ring, strip=[("Activ", sides(ring)[side])])
    errors = errors_of(drawing, record)
    assert len(errors) == 1
    assert errors[0].startswith("ringed: substrate guard ring on VSS is open in tap Activ (1 polygon with 0 holes")
    assert f"({side} side)" in errors[0]


def test_diffusion_side_deleted_around_nothing(kit):
    ring = guard(kit)
    drawing, record = ringed(kit, ring, device=False, strip=[("Activ", sides(ring)["left"])])
    errors = errors_of(drawing, record)
    assert len(errors) == 1 and "is open in tap Activ" in errors[0]
    assert "no tap Activ at x = -0.420 to -0.020 um, y = 0.000 to 3.000 um (left side)" in errors[0]


@pytest.mark.parametrize("side", ["bottom", "right"])
def test_metal1_alone_deleted(kit, side):
    ring = guard(kit)
    drawing, record = ringed(kit, ring, strip=[("Metal1", sides(ring)[side])])
    errors = errors_of(drawing, record)
    assert len(errors) == 1
    assert "guard ring on VSS is open in Metal1" in errors[0] and f"({side} side)" in errors[0]


def test_side_and_pinhole(kit):
    # One polygon with one hole, but the hole is a pinhole in the bottom side, not the ring's own.
    ring = guard(kit)
    pinhole = kdb.Box(2000, -300, 2100, -100)
    drawing, record = ringed(kit, ring, device=False, strip=[("Activ", sides(ring)["left"]), ("Activ", pinhole)])
    errors = errors_of(drawing, record)
    assert len(errors) == 1 and "open in tap Activ (1 polygon with 1 hole " in errors[0]


def test_corner_gap(kit):
    ring = guard(kit)
    (x0, y0, _, _), w = ring.inner, ring.width_nm
    drawing, record = ringed(kit, ring, strip=[("Activ", kdb.Box(x0 - w, y0 - w, x0, y0))])
    errors = errors_of(drawing, record)
    assert len(errors) == 1 and "(lower-left corner)" in errors[0]


def test_ring_not_drawn(kit):
    drawing = Drawing(kit, "ringed")
    drawing.add("Activ", 1000, 1000, 4000, 2000)
    _, record = ringed(kit)
    errors = errors_of(drawing, record)
    assert [e.split(" in its band")[0] for e in errors] == [
        "ringed: substrate guard ring on VSS has no tap Activ",
        "ringed: substrate guard ring on VSS has no Metal1",
        "ringed: substrate guard ring on VSS has no contact",
    ]


def test_device_outside_the_ring(kit):
    drawing, record = ringed(kit)
    drawing.add("Activ", 6000, 1000, 7000, 2000)
    errors = errors_of(drawing, record)
    assert errors == ["ringed: substrate guard ring on VSS does not enclose the Activ at "
                      "x = 6.000 to 7.000 um, y = 1.000 to 2.000 um"]


# CONTACT ROW
def test_three_neighbouring_contacts_removed(kit):
    ring = guard(kit)
    cuts = ring.contacts()
    drawing, record = ringed(kit, ring, cut=cuts[3:6])
    errors = errors_of(drawing, record)
    assert len(errors) == 1
    (x0, y0), (x1, y1) = centre(ring, cuts[2]), centre(ring, cuts[6])
    assert errors[0] == (
        "ringed: substrate guard ring on VSS has 1 contact gap over one pitch (0.340 um) along its centreline, "
        f"the widest 1.360 um from the contact at x = {x0 / 1000:.3f} um, y = {y0 / 1000:.3f} um "
        f"to the one at x = {x1 / 1000:.3f} um, y = {y1 / 1000:.3f} um"
    )


@pytest.mark.parametrize("corner", [(-220, -200), (5220, -200), (5220, 3200), (-220, 3200)])
def test_corner_contact_removed(kit, corner):
    ring = guard(kit)
    half = kit.rule("Cnt.a") // 2
    assert (corner[0] - half, corner[1] - half) in ring.contacts()
    drawing, record = ringed(kit, ring, cut=[(corner[0] - half, corner[1] - half)])
    errors = errors_of(drawing, record)
    assert len(errors) == 1 and "has 1 contact gap" in errors[0] and "the widest 0.680 um" in errors[0]
    x, y = corner
    ends = [(x, y + PITCH), (x, y - PITCH), (x + PITCH, y), (x - PITCH, y)]
    named = [f"x = {a / 1000:.3f} um, y = {b / 1000:.3f} um" for a, b in ends]
    assert sum(text in errors[0] for text in named) == 2


@pytest.mark.parametrize("order", ["wide first", "wide last"])
def test_widest_of_two_gaps(kit, order):
    ring = guard(kit)
    cuts = ring.contacts()
    bottom, top = cuts[3:6], cuts[20:21]
    if order == "wide last":
        bottom, top = cuts[3:4], cuts[19:22]
    drawing, record = ringed(kit, ring, cut=bottom + top)
    errors = errors_of(drawing, record)
    assert len(errors) == 1 and "has 2 contact gaps" in errors[0] and "the widest 1.360 um" in errors[0]
    # The loop runs anticlockwise, so a gap along the top starts at its right end.
    wide = cuts[2] if order == "wide first" else cuts[22]
    x, y = centre(ring, wide)
    assert f"from the contact at x = {x / 1000:.3f} um, y = {y / 1000:.3f} um" in errors[0]


@pytest.mark.parametrize("shift, widest", [(5, "0.345"), (-5, "0.345"), (0, None)])
def test_contact_moved_one_grid_step(kit, shift, widest):
    ring = guard(kit)
    x, y = ring.contacts()[4]
    drawing, record = ringed(kit, ring, cut=[(x, y)])
    size = kit.rule("Cnt.a")
    drawing.add("Cont", x + shift, y, x + shift + size, y + size)
    errors = errors_of(drawing, record)
    if widest is None:
        assert errors == []
    else:
        assert len(errors) == 1 and f"1 contact gap over one pitch (0.340 um) along its centreline, the widest {widest} um" in errors[0]


def test_positions_along_the_loop():
    loop = (0, 0, 1000, 500)
    assert [along(loop, x, y) for x, y in ((0, 0), (1000, 0), (1000, 500), (0, 500), (0, 250))] == [0, 1000, 1500, 2500, 2750]
    assert along(loop, 30, -10) == 30 and along(loop, -10, 30) == 2970
    gaps = contact_gaps(loop, [(0, 250), (1000, 250)])
    assert [length for length, _, _ in gaps] == [1500, 1500]
    assert contact_gaps(loop, [(500, 0)]) == [(3000, (500, 0), (500, 0))]


# COMMAND LINE
def test_open_ring_through_the_command_line(kit, tmp_path):
    ring = guard(kit)
    good, record = ringed(kit, ring, name="good")
    bad, _ = ringed(kit, ring, strip=[("Activ", sides(ring)["top"]), ("Metal1", sides(ring)["top"])], name="bad")
    made = {"good": (good, ring_entry(record)), "bad": (bad, ring_entry(record))}
    code, output = run_checks(write_folder(tmp_path / "sg13g2", made))
    assert code == 1
    assert "FAIL  rings     bad: substrate guard ring on VSS is open in tap Activ" in output
    assert "bad: substrate guard ring on VSS is open in Metal1" in output
    assert "pass  rings     good: substrate ring on VSS closed" in output
    assert "5 of 6 checks pass" in output


def test_command_line_without_manifest(tmp_path):
    (tmp_path / "sg13g2" / "gds").mkdir(parents=True)
    code, output = run_checks(tmp_path / "sg13g2")
    assert code == 1 and "no manifest" in output


@pytest.mark.parametrize("change, message", [
    (lambda r: r.pop("width_nm"), "ring 0: ring lacks 'width_nm'"),
    (lambda r: r.update(kind="deep"), "kind 'deep' is not one of substrate, nwell"),
    (lambda r: r.update(net=""), "net '' is not a net name"),
    (lambda r: r.update(inner_nm=[0, 0, 100]), "inner_nm [0, 0, 100] is not four whole nanometres"),
    (lambda r: r.update(inner_nm=[0, 0, 0, 100]), "inner_nm [0, 0, 0, 100] is empty"),
    (lambda r: r.update(width_nm="400"), "width_nm '400' is not a positive whole number"),
    (lambda r: r.update(contact_pitch_nm=0), "contact_pitch_nm 0 is not a positive whole number"),
])
def test_command_line_with_a_bad_ring_entry(kit, tmp_path, change, message):
    drawing, record = ringed(kit)
    change(record)
    code, output = run_checks(write_folder(tmp_path / "sg13g2", {"ringed": (drawing, ring_entry(record))}))
    assert code == 1 and message in output
    assert "pass" not in output.split("checks pass")[0]


def test_command_line_with_rings_not_a_list(kit, tmp_path):
    drawing, record = ringed(kit)
    entry = ring_entry(record)
    entry["rings"] = record
    code, output = run_checks(write_folder(tmp_path / "sg13g2", {"ringed": (drawing, entry)}))
    assert code == 1 and "ringed: 'rings' is not a list" in output


# BUILT CELLS
def test_built_rings_pass(built, kit):
    manifest = json.loads((built / "manifest.json").read_text())
    kinds = {ring["kind"] for value in manifest.values() for ring in value["rings"]}
    assert kinds == {"substrate", "nwell"}
    outcomes = [outcome for outcome in check_folder(built, kit) if outcome.check == "rings"]
    assert len(outcomes) == len(manifest)
    assert [outcome.line() for outcome in outcomes if not outcome.passed] == []
    assert all("closed in tap Activ and Metal1" in outcome.note
               for outcome in outcomes if manifest[outcome.cell]["rings"])
    code, output = run_checks(built)
    assert code == 0, output
    assert "guard ring" not in output


# CELLS OF SEVERAL RINGS
def two_rings(kit, stray=None, nwell_first=False):
    """A substrate ring and an n-well ring side by side, each round one Activ, and a stray Activ if given."""
    from wheelwright_cells.checks.rings import check_rings
    from wheelwright_cells.layout import Sketch

    left = GuardRing(kit, "substrate", (0 * um, 0 * um, 5 * um, 3 * um), 0.4 * um, "VSS")
    right = GuardRing(kit, "nwell", (10 * um, 0 * um, 15 * um, 3 * um), 0.4 * um, "VDD")
    sketch = Sketch()
    for ring in (right, left) if nwell_first else (left, right):
        sketch.merge(ring.draw())
    sketch.add("Activ", kdb.Box(1000, 1000, 4000, 2000))
    sketch.add("Activ", kdb.Box(11000, 1000, 14000, 2000))
    if stray:
        sketch.add("Activ", stray)
    drawing = Sketched(kit, sketch, "pair_of_rings", ["VSS", "VDD"])
    regions = ring_layers(drawing.layout, drawing.top, kit)
    return check_rings("pair_of_rings", [r.as_dict() for r in sketch.rings], regions)


@pytest.mark.parametrize("nwell_first", [False, True])
def test_two_rings_each_round_its_device_pass(kit, nwell_first):
    assert two_rings(kit, nwell_first=nwell_first) == []


@pytest.mark.parametrize("nwell_first", [False, True])
def test_activ_between_two_rings_fails(kit, nwell_first):
    errors = two_rings(kit, kdb.Box(7000, 1000, 8000, 2000), nwell_first)
    assert errors == ["pair_of_rings: no guard ring encloses the Activ at x = 7.000 to 8.000 um, y = 1.000 to 2.000 um"]


def test_activ_half_out_of_a_ring_fails(kit):
    # the part over the n-well ring's band counts as the ring's own tap
    errors = two_rings(kit, kdb.Box(14000, 1000, 17000, 2000))
    assert errors == ["pair_of_rings: no guard ring encloses the Activ at x = 15.420 to 17.000 um, y = 1.000 to 2.000 um"]
