from dataclasses import dataclass

from wheelwright_cells.layout import Sketch, box
from wheelwright_cells.netlist import subckt
from wheelwright_cells.primitives import RuleError, on_grid
from wheelwright_cells.primitives.mos import Mos
from wheelwright_cells.primitives.ring import GuardRing
from wheelwright_cells.units import length_nm, nm, um

CONDUCTORS = ("Activ", "GatPoly", "Cont", "Metal1", "Via1", "Metal2")
RING_OF = {"n": ("substrate", "VSS"), "p": ("nwell", "VDD")}


def clear_of(name, kit, clearance):
    try:
        gap = on_grid(kit, "clearance", clearance)
    except RuleError as error:
        raise RuleError(f"{name}: {error}") from None
    if gap <= 0:
        raise RuleError(f"{name}: clearance must be positive")


def ring_around(kit, polarity, sketch, ring_width, clearance):
    core = sketch.bbox(CONDUCTORS)
    gap = length_nm(clearance)
    enclosed = tuple(v * nm for v in (core.left - gap, core.bottom - gap, core.right + gap, core.top + gap))
    kind, net = RING_OF[polarity]
    return GuardRing(kit, kind, enclosed, ring_width, net)


def at_origin(sketch):
    corner = sketch.bbox()
    return sketch.moved(-corner.left, -corner.bottom)


def reach_ring(sketch, ring):
    """Stretch each tie of the core to the middle of the ring's Metal1 on its side."""
    x0, y0, x1, y1 = ring.inner
    half = ring.width_nm // 2
    for shape, side in sketch.ties:
        if side == "left":
            sketch.add("Metal1", box(x0 - half, shape.bottom, shape.right, shape.top))
        elif side == "right":
            sketch.add("Metal1", box(shape.left, shape.bottom, x1 + half, shape.top))
        elif side == "up":
            sketch.add("Metal1", box(shape.left, shape.bottom, shape.right, y1 + half))
        elif side == "down":
            sketch.add("Metal1", box(shape.left, y0 - half, shape.right, shape.top))
        else:
            raise RuleError(f"tie side {side!r} is not left, right, up or down")


@dataclass(frozen=True)
class GuardedMos:
    """One Mos in its own guard ring: a substrate ring on VSS, or an n-well ring on the body net."""

    name: str
    device: Mos
    ring_width: object = 0.4 * um
    clearance: object = 0.5 * um

    def __post_init__(self):
        if not isinstance(self.device, Mos):
            raise RuleError(f"{self.name}: GuardedMos holds a Mos, not {self.device!r}")
        clear_of(self.name, self.kit, self.clearance)

    @property
    def kit(self):
        return self.device.kit

    @property
    def body(self):
        return RING_OF[self.device.polarity][1]

    @property
    def ports(self):
        return ("D", "G", "S", self.body)

    centroid = None

    def ring(self, sketch):
        return ring_around(self.kit, self.device.polarity, sketch, self.ring_width, self.clearance)

    def spice(self):
        line = self.device.device_line("M1", "D", "G", "S", self.body)
        return subckt(self.name, self.ports, [line])

    def draw(self):
        device = self.device.draw()
        sketch = Sketch()
        sketch.merge(device)
        sketch.merge(self.ring(device).draw())
        return at_origin(sketch)


@dataclass(frozen=True)
class Guarded:
    """A Mirror, Pair or Cascode in its own guard ring, whose rail is the ring's net."""

    name: str
    core: object
    ring_width: object = 0.4 * um
    clearance: object = 0.5 * um

    def __post_init__(self):
        if not all(hasattr(self.core, attribute) for attribute in ("kit", "draw", "spice_lines")):
            raise RuleError(f"{self.name}: Guarded holds a Mirror, Pair or Cascode, not {self.core!r}")
        clear_of(self.name, self.kit, self.clearance)

    @property
    def kit(self):
        return self.core.kit

    @property
    def ports(self):
        return self.core.ports

    @property
    def centroid(self):
        return getattr(self.core, "centroid", None)

    def spice(self):
        return subckt(self.name, self.ports, self.core.spice_lines())

    def draw(self):
        core = self.core.draw()
        # A resistor's implants reach past its conductors, so it may ask for more room than the default.
        clearance = max(length_nm(self.clearance), getattr(self.core, "ring_clearance", 0)) * nm
        ring = ring_around(self.kit, self.core.polarity, core, self.ring_width, clearance)
        sketch = Sketch()
        sketch.merge(core)
        sketch.merge(ring.draw())
        reach_ring(sketch, ring)
        return at_origin(sketch)


@dataclass(frozen=True)
class Bare:
    """A core that holds no MOS device, such as a MIM array, drawn without a guard ring."""

    name: str
    core: object

    def __post_init__(self):
        if not hasattr(self.core, "draw") or not hasattr(self.core, "spice_lines"):
            raise RuleError(f"{self.name}: Bare holds a drawn core, not {self.core!r}")

    @property
    def kit(self):
        return self.core.kit

    @property
    def ports(self):
        return self.core.ports

    centroid = None

    def spice(self):
        return subckt(self.name, self.ports, self.core.spice_lines())

    def draw(self):
        return at_origin(self.core.draw())
