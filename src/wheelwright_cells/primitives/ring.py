from dataclasses import dataclass

from wheelwright_cells.kits import Kit, KitError
from wheelwright_cells.layout import Sketch, box
from wheelwright_cells.primitives import RuleError, on_grid
from wheelwright_cells.units import length_nm

KINDS = ("substrate", "nwell")


@dataclass(frozen=True)
class RingRecord:
    """What the layout checks need to know of a drawn ring, in nm."""

    kind: str
    net: str
    inner: tuple      # x0, y0, x1, y1 of the ring's hole
    width: int
    pitch: int

    def moved(self, dx, dy):
        x0, y0, x1, y1 = self.inner
        return RingRecord(self.kind, self.net, (x0 + dx, y0 + dy, x1 + dx, y1 + dy), self.width, self.pitch)

    def as_dict(self):
        return {"kind": self.kind, "net": self.net, "inner_nm": list(self.inner),
                "width_nm": self.width, "contact_pitch_nm": self.pitch}


@dataclass(frozen=True)
class GuardRing:
    kit: Kit
    kind: str
    enclosed: tuple   # x0, y0, x1, y1 lengths that the hole must hold
    width: object
    net: str

    def __post_init__(self):
        if not isinstance(self.kit, Kit):
            raise KitError(f"GuardRing needs a Kit, not {self.kit!r}")
        if self.kind not in KINDS:
            raise RuleError(f"unknown ring kind {self.kind!r}; a GuardRing is 'substrate' or 'nwell'")
        if not self.net:
            raise RuleError("a GuardRing needs a net")
        width = on_grid(self.kit, "ring width", self.width)
        try:
            corners = tuple(self.enclosed)
        except TypeError:
            raise RuleError(f"ring box {self.enclosed!r} is not four lengths") from None
        if len(corners) != 4:
            raise RuleError(f"ring box {self.enclosed!r} is not four lengths")
        x0, y0, x1, y1 = (on_grid(self.kit, "ring box corner", v) for v in corners)
        if x1 <= x0 or y1 <= y0:
            raise RuleError(f"ring box {self.enclosed!r} is empty")

        least = self.kit.rule("Cnt.a") + 2 * self.kit.rule("Cnt.c")
        if width < least:
            raise RuleError(f"ring width {self.width} is under {least} nm, too narrow for a contact (Cnt.a + 2 Cnt.c)")
        if width % (2 * self.kit.grid_nm):
            raise RuleError(f"ring width {self.width} is not an even number of grid steps, so its contacts leave the grid (grid)")

    @property
    def width_nm(self):
        return length_nm(self.width)

    @property
    def pitch(self):
        return self.kit.rule("Cnt.a") + self.kit.rule("Cnt.b")

    @property
    def inner(self):
        """The hole, grown until each side's run of contacts is a whole number of pitches."""
        x0, y0, x1, y1 = (length_nm(v) for v in self.enclosed)
        grid = self.kit.grid_nm
        sides = []
        for low, high in ((x0, x1), (y0, y1)):
            run = high - low + self.width_nm
            extra = -run % self.pitch
            before = (extra // 2) // grid * grid
            sides.append((low - before, high + extra - before))
        (x0, x1), (y0, y1) = sides
        return x0, y0, x1, y1

    def contacts(self):
        """Lower-left corners of the contacts along the centreline, corners included."""
        x0, y0, x1, y1 = self.inner
        half, cut = self.width_nm // 2, self.kit.rule("Cnt.a")
        left, bottom, right, top = x0 - half, y0 - half, x1 + half, y1 + half
        along_x = range(left, right + 1, self.pitch)
        along_y = range(bottom + self.pitch, top, self.pitch)
        centres = [(x, bottom) for x in along_x] + [(x, top) for x in along_x]
        centres += [(left, y) for y in along_y] + [(right, y) for y in along_y]
        return [(x - cut // 2, y - cut // 2) for x, y in centres]

    def draw(self):
        rule = self.kit.rule
        sketch = Sketch()
        x0, y0, x1, y1 = self.inner
        w = self.width_nm
        sides = [
            box(x0 - w, y0 - w, x1 + w, y0),
            box(x0 - w, y1, x1 + w, y1 + w),
            box(x0 - w, y0, x0, y1),
            box(x1, y0, x1 + w, y1),
        ]
        for side in sides:
            sketch.add("Activ", side)
            sketch.add("Metal1", side)
            sketch.pin(self.net, side)
        cut = rule("Cnt.a")
        for x, y in self.contacts():
            sketch.add("Cont", box(x, y, x + cut, y + cut))

        if self.kind == "substrate":
            grow = rule("pSD.c1")
            for side in sides:
                sketch.add("pSD", side.enlarged(grow, grow))
        else:
            grow = rule("NW.e")
            sketch.add("NWell", box(x0 - w - grow, y0 - w - grow, x1 + w + grow, y1 + w + grow))

        sketch.rings.append(RingRecord(self.kind, self.net, self.inner, w, self.pitch))
        return sketch
