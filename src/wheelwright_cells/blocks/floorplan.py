from dataclasses import dataclass, field

from wheelwright_cells.layout import Sketch, box
from wheelwright_cells.primitives import RuleError
from wheelwright_cells.primitives.guarded import RING_OF, at_origin, reach_ring, ring_around
from wheelwright_cells.primitives.ring import GuardRing
from wheelwright_cells.primitives.row import square
from wheelwright_cells.primitives.stack import PAD, stack, via_between
from wheelwright_cells.units import length_nm, nm, um

WIRE = 400           # stub, bus and riser width, the landing of a stacked via, nm
TRACK = 800          # bus pitch in a channel, and the least pitch of stubs
GAP = 2000           # between parts, and between a band's top row and the next band
MARGIN = 1000        # between a row and its channel
GATE_REACH = 800     # Metal1 from a gate pad out to the gate's stub
PIN = 1000           # side of a port's Metal1 pad
PIN_PITCH = 1600
RING_WIDTH = 0.4 * um
CLEARANCE = 0.5 * um

# Stubs from the row under a channel rise on Metal3 and stubs from the row over it drop on Metal5,
# so the two rows never meet on one layer. Buses run on Metal4, risers between channels on Metal3.
STUB = {"up": "Metal3", "down": "Metal5"}


@dataclass(frozen=True)
class Tap:
    net: str
    x: int
    y: int
    layer: str = "Metal1"    # where the stub starts


@dataclass
class Part:
    name: str
    sketch: Sketch           # lower-left corner at the origin
    taps: list

    @property
    def width(self):
        return self.sketch.bbox().width()

    @property
    def height(self):
        return self.sketch.bbox().height()


# PARTS
def _stub_start(kit, sketch, tap, toward):
    stack(kit, sketch, tap.layer, STUB[toward], tap.x, tap.y)


def _ring_tap(ring, toward):
    x0, y0, x1, y1 = ring.inner
    half = ring.width_nm // 2
    return x0 - half, (y1 + half if toward == "up" else y0 - half)


def _finish(kit, name, sketch, taps, ring_of, toward):
    """Via stacks of every tap, then the ring round them and the ring's own tap, moved to the origin."""
    for tap in taps:
        _stub_start(kit, sketch, tap, toward)
    ring = ring_of(sketch)
    sketch.merge(ring.draw())
    x, y = _ring_tap(ring, toward)
    taps = taps + [Tap(ring.net, x, y)]
    _stub_start(kit, sketch, taps[-1], toward)
    sketch.pins = []
    corner = sketch.bbox()
    moved = [Tap(t.net, t.x - corner.left, t.y - corner.bottom, STUB[toward]) for t in taps]
    return Part(name, at_origin(sketch), moved)


def device_part(kit, device, toward):
    """One Mos in its own guard ring on its body net, with a tap on each terminal and on the ring.

    The drain's tap is raised and the source's lowered by half the landing's excess over the
    bar, so neither landing reaches towards the device's other Metal1.
    """
    mos = device.mos
    sketch = mos.draw()
    cut = kit.rule("Cnt.a")
    (gate,) = sketch.pins_of("G")
    (source,) = sketch.pins_of("S")
    (drain,) = sketch.pins_of("D")
    excess = (WIRE - (source.top - source.bottom)) // 2

    gate_x = gate.left - GATE_REACH
    sketch.add("Metal1", box(gate_x - WIRE // 2, gate.bottom, gate.right, gate.top))
    first = mos.columns[0]
    last_drain = [c for c in mos.columns if c.net == "D"][-1]
    taps = [
        Tap(device.gate, gate_x, gate.center().y),
        Tap(device.source, first.contact_x + cut // 2, source.center().y - excess),
        Tap(device.drain, last_drain.contact_x + cut // 2, drain.center().y + excess),
    ]

    def ring_of(core):
        ring = ring_around(kit, mos.polarity, core, RING_WIDTH, CLEARANCE)
        if device.well == RING_OF[mos.polarity][1]:
            return ring
        return GuardRing(kit, ring.kind, ring.enclosed, ring.width, device.well)

    return _finish(kit, device.role, sketch, taps, ring_of, toward)


def _land(kit, sketch, layer, x, y, via_x):
    """Vias from a bar or pad on `layer` up to a Metal3 landing at x, adding no metal on `layer` itself.

    From a Metal1 pad the via rises at via_x and Metal2 runs over to x, where the Metal3 landing is.
    """
    half = PAD // 2
    if layer == "Metal1":
        sketch.add("Via1", square(kit, kit.rule("V1.a"), via_x, y))
        sketch.add("Metal2", box(min(x, via_x) - half, y - half, max(x, via_x) + half, y + half))
    elif layer != "Metal2":
        raise RuleError(f"a tap lands on Metal1 or Metal2, not {layer}")
    sketch.add("Via2", square(kit, kit.rule("Vn.a"), x, y))
    sketch.add("Metal3", box(x - half, y - half, x + half, y + half))


def _spot(kit, port, landings, taken, span):
    """A point on one of the port's landings, a track clear in x of every tap already placed.

    A Metal2 bar takes its via anywhere along it. A Metal1 pad takes its via at its centre, and the
    landing may move along Metal2 within `span` (x0, x1) when the pad's own x is taken.
    """
    def clear(x):
        return all(abs(x - other) >= TRACK for other in taken)

    for layer, shape in landings:
        if layer == "Metal2":
            reach = kit.snap_up(kit.rule("Vn.a") // 2 + kit.rule("Vn.c1"))
            x = kit.snap_up(shape.left + reach)
            while x <= shape.right - reach:
                if clear(x):
                    return layer, shape, x, x
                x += kit.grid_nm * 10
    for layer, shape in landings:
        if layer == "Metal1":
            centre = shape.center().x
            centre -= centre % kit.grid_nm
            for step in range(0, span[1] - span[0], kit.grid_nm * 10):
                for x in (centre - step, centre + step):
                    if span[0] + PAD // 2 <= x <= span[1] - PAD // 2 and clear(x):
                        return layer, shape, x, centre
    raise RuleError(f"port {port} has no landing a track clear of the taps at {sorted(taken)} nm")


def core_part(kit, name, core, nets, toward):
    """A Mirror, Pair or Cascode in its own guard ring, with a tap on a landing of each port in `nets`.

    A tap's vias land on the port's own bar or pad with no wider metal there, because the bars of
    other nets lie a space away. The cores leave Metal3 up free, so the landings climb there. A port
    on the ring's rail needs no tap, because the core's ties reach the ring.
    """
    sketch = core.draw()
    ring = ring_around(kit, core.polarity, sketch, RING_WIDTH, CLEARANCE)
    sketch.merge(ring.draw())
    reach_ring(sketch, ring)
    x, y = _ring_tap(ring, toward)
    taps = [Tap(ring.net, x, y)]
    _stub_start(kit, sketch, taps[0], toward)
    taken = [x]
    for port, net in nets.items():
        landings = [(layer, shape) for own, layer, shape in sketch.landings if own == port]
        if not landings:
            if net == ring.net:
                continue
            raise RuleError(f"{name}: port {port} ({net}) has no landing in its {type(core).__name__}")
        core_box = sketch.bbox(("Metal1", "Metal2"))
        layer, shape, x, via_x = _spot(kit, f"{name} {port}", landings, taken, (core_box.left, core_box.right))
        y = shape.center().y
        _land(kit, sketch, layer, x, y, via_x)
        if toward == "down":
            stack(kit, sketch, "Metal3", STUB[toward], x, y)
        taps.append(Tap(net, x, y, STUB[toward]))
        taken.append(x)
    sketch.pins = []
    sketch.landings = []
    corner = sketch.bbox()
    moved = [Tap(t.net, t.x - corner.left, t.y - corner.bottom, STUB[toward]) for t in taps]
    return Part(name, at_origin(sketch), moved)


def resistor_part(kit, name, resistor, a, b, toward):
    sketch = resistor.draw()
    (first,) = sketch.pins_of("A")
    (last,) = sketch.pins_of("B")
    taps = [Tap(a, first.center().x, first.center().y), Tap(b, last.center().x, last.center().y)]
    clearance = max(length_nm(CLEARANCE), resistor.ring_clearance) * nm
    return _finish(kit, name, sketch, taps, lambda core: ring_around(kit, "n", core, RING_WIDTH, clearance), toward)


def array_part(kit, name, array, plates):
    """A MIM array over a channel: a tap on each group's pin and one on the dummy ring's Metal5."""
    sketch = array.draw()
    taps = []
    for group, (top, bottom) in plates.items():
        for net, end in zip((top, bottom), array.nets(group)):
            (pin,) = sketch.pins_of(end)
            taps.append(Tap(net, pin.center().x, pin.center().y))
    for tap in taps:
        _stub_start(kit, sketch, tap, "down")
    taps.append(Tap(array.rail, array.side // 2, 0, "Metal5"))
    sketch.pins = []
    corner = sketch.bbox()
    moved = [Tap(t.net, t.x - corner.left, t.y - corner.bottom, "Metal5") for t in taps]
    return Part(name, at_origin(sketch), moved)


# FLOORPLAN
@dataclass
class Band:
    below: list                                     # parts under the channel, their stubs rising
    above: list                                     # parts over it, their stubs dropping
    first: tuple = ()                               # nets on the lowest tracks, in order
    last: tuple = ()                                # nets on the highest tracks, in order
    tracks: dict = field(default_factory=dict)      # net -> bus centre y, once placed
    placed: list = field(default_factory=list)      # (part, x, y, stub direction), once placed


def _row(parts, x, y, top_aligned):
    placed = []
    height = max((p.height for p in parts), default=0)
    for part in parts:
        placed.append((part, x, y + (height - part.height if top_aligned else 0)))
        x += part.width + GAP
    return placed, height


def _stubs_apart(name, stubs):
    """Stubs of one row on one layer must keep a track apart."""
    xs = sorted(stubs, key=lambda s: s[0])
    for (x0, net0), (x1, net1) in zip(xs, xs[1:]):
        if x1 - x0 < TRACK:
            raise RuleError(f"{name}: stubs of {net0} and {net1} lie {x1 - x0} nm apart, under {TRACK} nm")


def draw(kit, bands, ports, array=None):
    """Bands of parts from the bottom up, with the array over the first channel at the right."""
    sketch = Sketch()
    nets_of = []
    for band in bands:
        names = set()
        for part in band.below + band.above + ([array] if band is bands[0] and array else []):
            names |= {tap.net for tap in part.taps}
        nets_of.append(names)

    # STRIP: port pins, then a riser for every net that more than one channel holds
    spread = sorted({net for k, names in enumerate(nets_of) for net in names
                     if any(net in other for j, other in enumerate(nets_of) if j != k)})
    pin_x = {port: PIN + k * PIN_PITCH for k, port in enumerate(ports)}
    riser_start = PIN + len(ports) * PIN_PITCH + TRACK
    riser_x = {net: riser_start + k * TRACK for k, net in enumerate(spread)}
    left = riser_start + len(spread) * TRACK + GAP

    # PLACEMENT: the array starts right of every row but the first band's lower one
    widest = 0
    for k, band in enumerate(bands):
        for row in (band.below, band.above) if k else (band.above,):
            widest = max(widest, sum(p.width for p in row) + GAP * max(0, len(row) - 1))
    array_x = left + widest + GAP

    y = 0
    for k, band in enumerate(bands):
        below, below_height = _row(band.below, left, y, top_aligned=True)
        nets = nets_of[k]
        middle = sorted(nets - set(band.first) - set(band.last))
        order = [n for n in band.first if n in nets] + middle + [n for n in band.last if n in nets]
        channel = y + below_height + MARGIN
        band.tracks = {net: channel + WIRE // 2 + index * TRACK for index, net in enumerate(order)}
        top = channel + (len(order) - 1) * TRACK + WIRE + MARGIN
        above, above_height = _row(band.above, left, top, top_aligned=False)
        band.placed = [(p, x, yy, "up") for p, x, yy in below] + [(p, x, yy, "down") for p, x, yy in above]
        if k == 0 and array:
            band.placed.append((array, array_x, top, "down"))
        y = top + above_height + GAP

    # PARTS AND STUBS
    for k, band in enumerate(bands):
        spans = {}
        rows = {"up": [], "down": []}
        for part, x, yy, toward in band.placed:
            sketch.merge(part.sketch, x, yy)
            for tap in part.taps:
                tx, ty, bus = tap.x + x, tap.y + yy, band.tracks[tap.net]
                rows[toward].append((tx, tap.net))
                layer = STUB[toward]
                sketch.add(layer, box(tx - WIRE // 2, min(ty, bus) - WIRE // 2, tx + WIRE // 2, max(ty, bus) + WIRE // 2))
                via_between(kit, sketch, "Metal3" if toward == "up" else "Metal4", tx, bus)
                spans.setdefault(tap.net, []).append(tx)
        for toward, stubs in rows.items():
            _stubs_apart(f"band {k}, {'lower' if toward == 'up' else 'upper'} row", stubs)

        # BUSES, RISERS AND PINS
        for net, bus in band.tracks.items():
            xs = spans[net]
            if net in riser_x:
                xs = xs + [riser_x[net]]
                via_between(kit, sketch, "Metal3", riser_x[net], bus)
            if net in pin_x and k == min(j for j, names in enumerate(nets_of) if net in names):
                xs = xs + [pin_x[net]]
                stack(kit, sketch, "Metal1", "Metal4", pin_x[net], bus)
                pad = box(pin_x[net] - PIN // 2, bus - PIN // 2, pin_x[net] + PIN // 2, bus + PIN // 2)
                sketch.add("Metal1", pad)
                sketch.pin(net, pad)
            sketch.add("Metal4", box(min(xs) - WIRE // 2, bus - WIRE // 2, max(xs) + WIRE // 2, bus + WIRE // 2))

    for net, x in riser_x.items():
        levels = [band.tracks[net] for band in bands if net in band.tracks]
        sketch.add("Metal3", box(x - WIRE // 2, min(levels) - WIRE // 2, x + WIRE // 2, max(levels) + WIRE // 2))

    missing = [port for port in ports if not sketch.pins_of(port)]
    if missing:
        raise RuleError(f"ports {', '.join(missing)} reach no channel")
    return at_origin(sketch)
