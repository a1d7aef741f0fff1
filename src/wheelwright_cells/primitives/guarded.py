from dataclasses import dataclass

from wheelwright_cells.layout import Sketch
from wheelwright_cells.netlist import subckt
from wheelwright_cells.primitives import RuleError
from wheelwright_cells.primitives.mos import Mos
from wheelwright_cells.primitives.ring import GuardRing
from wheelwright_cells.units import length_nm, nm, um

CONDUCTORS = ("Activ", "GatPoly", "Cont", "Metal1")
RING_OF = {"n": ("substrate", "VSS"), "p": ("nwell", "VDD")}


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
        if length_nm(self.clearance, "clearance") <= 0:
            raise RuleError(f"{self.name}: clearance must be positive")

    @property
    def kit(self):
        return self.device.kit

    @property
    def body(self):
        return RING_OF[self.device.polarity][1]

    @property
    def ports(self):
        return ("D", "G", "S", self.body)

    def ring(self, sketch):
        core = sketch.bbox(CONDUCTORS)
        gap = length_nm(self.clearance)
        enclosed = tuple(v * nm for v in (core.left - gap, core.bottom - gap, core.right + gap, core.top + gap))
        kind = RING_OF[self.device.polarity][0]
        return GuardRing(self.kit, kind, enclosed, self.ring_width, self.body)

    def spice(self):
        line = self.device.device_line("M1", "D", "G", "S", self.body)
        return subckt(self.name, self.ports, [line])

    def draw(self):
        device = self.device.draw()
        sketch = Sketch()
        sketch.merge(device)
        sketch.merge(self.ring(device).draw())
        corner = sketch.bbox()
        return sketch.moved(-corner.left, -corner.bottom)
