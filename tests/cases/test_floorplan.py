import pytest

from wheelwright_cells.blocks import floorplan
from wheelwright_cells.blocks.csa import Device
from wheelwright_cells.primitives import RuleError
from wheelwright_cells.primitives.cascode import Cascode
from wheelwright_cells.primitives.mirror import Mirror
from wheelwright_cells.primitives.mos import Mos
from wheelwright_cells.units import um


def part(kit, role, drain, gate, source, toward="up", polarity="n"):
    return floorplan.device_part(kit, Device(role, Mos(kit, polarity, 1 * um, 0.5 * um, 2), drain, gate, source), toward)


# STUB SPACING
@pytest.mark.parametrize("stubs", [[(0, "A"), (800, "B")], [(800, "B"), (0, "A")]])
def test_stubs_a_track_apart_pass(stubs):
    floorplan._stubs_apart("row", stubs)


@pytest.mark.parametrize("stubs", [[(0, "A"), (799, "B")], [(799, "B"), (0, "A")], [(5000, "C"), (0, "A"), (4201, "B")]])
def test_stubs_under_a_track_apart_fail(stubs):
    with pytest.raises(RuleError, match="under 800 nm"):
        floorplan._stubs_apart("row", stubs)


# PARTS
def test_device_part_taps_every_terminal_and_its_ring(kit):
    taps = part(kit, "M1", "D", "G", "S").taps
    assert [t.net for t in taps] == ["G", "S", "D", "VSS"]
    assert all(t.layer == "Metal3" for t in taps)
    xs = sorted(t.x for t in taps)
    assert min(b - a for a, b in zip(xs, xs[1:])) >= floorplan.TRACK


def test_pmos_ring_takes_its_body_net(kit):
    device = Device("CW", Mos(kit, "p", 1 * um, 0.5 * um, 1), "W", "VDD", "W", body="W")
    sketch = floorplan.device_part(kit, device, "down").sketch
    assert [ring.net for ring in sketch.rings] == ["W"]


# FLOORPLAN
def test_two_bands_share_a_net_through_a_riser(kit):
    bands = [floorplan.Band([part(kit, "M1", "A", "B", "VSS")], []),
             floorplan.Band([part(kit, "M2", "A", "C", "VSS")], [])]
    sketch = floorplan.draw(kit, bands, ("A", "VSS"))
    assert sketch.pins_of("A") and sketch.pins_of("VSS")
    assert bands[0].tracks.keys() == {"A", "B", "VSS"} and bands[1].tracks.keys() == {"A", "C", "VSS"}


def test_port_on_no_channel_fails(kit):
    bands = [floorplan.Band([part(kit, "M1", "A", "B", "VSS")], [])]
    with pytest.raises(RuleError, match="ports OUT reach no channel"):
        floorplan.draw(kit, bands, ("A", "OUT"))


def test_first_and_last_tracks_hold_their_nets(kit):
    band = floorplan.Band([part(kit, "M1", "OUT", "X", "IN")], [], first=("IN",), last=("OUT",))
    floorplan.draw(kit, [band], ("IN", "OUT"))
    tracks = sorted(band.tracks, key=band.tracks.get)
    assert tracks[0] == "IN" and tracks[-1] == "OUT"


# PRIMITIVE PARTS
def test_core_part_taps_each_port_on_its_own_landing(kit):
    mirror = Mirror(Mos(kit, "n", 2 * um, 1 * um, 2), 4, others=(("TAP", 1),), output_gate=True)
    part = floorplan.core_part(kit, "M", mirror, {"IN": "A", "OUT": "B", "TAP": "C", "GB": "G", "VSS": "VSS"}, "up")
    assert sorted(t.net for t in part.taps) == ["A", "B", "C", "G", "VSS"]
    xs = sorted(t.x for t in part.taps)
    assert min(b - a for a, b in zip(xs, xs[1:])) >= floorplan.TRACK
    assert [ring.net for ring in part.sketch.rings] == ["VSS"]


def test_core_part_port_without_a_landing_fails(kit):
    mirror = Mirror(Mos(kit, "n", 2 * um, 1 * um, 2), 4)
    with pytest.raises(RuleError, match="GB .* has no landing"):
        floorplan.core_part(kit, "M", mirror, {"IN": "A", "OUT": "B", "GB": "G"}, "up")


def test_cascode_pads_at_one_x_take_two_tracks(kit):
    # Both gate pads of a shared cascode stand over one middle node, so one landing moves along Metal2.
    cascode = Cascode(Mos(kit, "p", 2 * um, 1 * um, 4), Mos(kit, "p", 2 * um, 1 * um, 4))
    part = floorplan.core_part(kit, "L", cascode, {"D": "OUT", "GC": "B", "G": "C", "S": "VDD"}, "down")
    xs = sorted(t.x for t in part.taps)
    assert len(xs) == 5 and min(b - a for a, b in zip(xs, xs[1:])) >= floorplan.TRACK
    assert all(t.layer == "Metal5" for t in part.taps)
