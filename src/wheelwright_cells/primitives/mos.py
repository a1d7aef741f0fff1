import math
from dataclasses import dataclass
from functools import cached_property

import klayout.db as kdb

from wheelwright_cells.kits import Kit, KitError
from wheelwright_cells.layout import Sketch, box
from wheelwright_cells.primitives import RuleError, on_grid, whole
from wheelwright_cells.units import length_nm, spice_um

POLARITIES = {"n": ("nmos", "Gat.a1"), "p": ("pmos", "Gat.a2")}
GATE_SIDES = ("left", "right")
BAR = 300  # source, drain and gate strap width, nm


@dataclass(frozen=True)
class Column:
    net: str          # "S" or "D"
    left: int         # diffusion column edges, nm
    right: int
    contact_x: int    # left edge of the contact stack

    @property
    def width(self):
        return self.right - self.left


@dataclass(frozen=True)
class Mos:
    kit: Kit
    polarity: str
    width: object     # finger width
    length: object
    fingers: int = 1
    gate_side: str = "left"

    def __post_init__(self):
        if not isinstance(self.kit, Kit):
            raise KitError(f"Mos needs a Kit, not {self.kit!r}")
        if self.polarity not in POLARITIES:
            raise RuleError(f"unknown polarity {self.polarity!r}; a Mos is 'n' or 'p'")
        if self.gate_side not in GATE_SIDES:
            raise RuleError(f"gate side {self.gate_side!r} is not 'left' or 'right'")
        whole("fingers", self.fingers)
        if self.fingers < 1:
            raise RuleError(f"{self.fingers} fingers; a Mos has at least one")

        on_grid(self.kit, "finger width", self.width)
        on_grid(self.kit, "length", self.length)

        length_rule = POLARITIES[self.polarity][1]
        least_length = self.kit.rule(length_rule)
        if self.length_nm < least_length:
            raise RuleError(f"length {self.length} is under {least_length} nm ({length_rule})")

        least_width = self.kit.rule("Cnt.a") + 2 * self.kit.rule("Cnt.c")
        if self.width_nm < least_width:
            raise RuleError(
                f"finger width {self.width} is under {least_width} nm, "
                "the least that holds a contact (Cnt.a + 2 Cnt.c)"
            )
        for what, value, bound in (("finger width", self.width, "mos_width"), ("length", self.length, "mos_length")):
            top = self.kit.model_range(bound)
            if length_nm(value) > top.max_nm:
                hint = "; draw a longer device as a Series of in-range devices" if bound == "mos_length" else ""
                raise RuleError(f"{what} {value} is over {top.max_nm} nm, the most the models cover ({top.source}){hint}")

    # SIZES
    @property
    def width_nm(self):
        return length_nm(self.width)

    @property
    def length_nm(self):
        return length_nm(self.length)

    @property
    def model(self):
        return self.kit.device(POLARITIES[self.polarity][0])

    @cached_property
    def _pitches(self):
        rule = self.kit.rule
        outer = max(rule("Cnt.f") + rule("Cnt.a") + rule("Cnt.c"), rule("Act.c"))
        inner = 2 * rule("Cnt.f") + rule("Cnt.a")
        return outer, inner

    @cached_property
    def columns(self):
        """Source and drain diffusion columns from left to right, before any mirroring."""
        outer, inner = self._pitches
        length, count = self.length_nm, self.fingers
        enclosure = self.kit.rule("Cnt.c")
        columns = []
        for index in range(count + 1):
            net = "S" if index % 2 == 0 else "D"
            if index == 0:
                left, right = 0, outer
                contact = enclosure
            else:
                left = outer + (index - 1) * (length + inner) + length
                right = left + (outer if index == count else inner)
                contact = left + self.kit.rule("Cnt.f")
            columns.append(Column(net, left, right, contact))
        return columns

    @property
    def active_width(self):
        return self.columns[-1].right

    def gate_x(self, index):
        outer, inner = self._pitches
        return outer + index * (self.length_nm + inner)

    def contact_rows(self):
        """Bottom edges of the contacts in one diffusion column."""
        size, space = self.kit.rule("Cnt.a"), self.kit.rule("Cnt.b")
        room = self.width_nm - 2 * self.kit.rule("Cnt.c")
        count = (room + space) // (size + space)
        stack = count * size + (count - 1) * space
        bottom = (self.width_nm - stack) // 2
        bottom -= bottom % self.kit.grid_nm
        return [bottom + k * (size + space) for k in range(count)]

    # DIFFUSION
    def diffusion(self, net):
        """Area (um2) and perimeter (um) of the drawn source or drain diffusion.

        Perimeters run round each column, gate edges included, as in the kit's
        own default formulas for sg13_lv_nmos and sg13_lv_pmos.
        """
        width = self.width_nm
        area = sum(c.width * width for c in self.columns if c.net == net)
        perimeter = sum(2 * (c.width + width) for c in self.columns if c.net == net)
        return area / 1e6, perimeter / 1e3

    # SPICE
    def device_line(self, name, drain, gate, source, body):
        ad, pd = self.diffusion("D")
        as_, ps = self.diffusion("S")
        return (
            f"X{name} {drain} {gate} {source} {body} {self.model} "
            f"w={spice_um(self.width_nm * self.fingers)} l={spice_um(self.length_nm)} ng={self.fingers} "
            f"ad={ad:.6g}p as={as_:.6g}p pd={pd:.6g}u ps={ps:.6g}u"
        )

    def device_lines(self, name, drain, gate, source, body):
        return [self.device_line(name, drain, gate, source, body)]

    def members(self, name):
        """Instance names, without the X, that one device of this size takes in a netlist."""
        return [name]

    # LAYOUT
    def draw(self):
        """Sketch with the active's lower-left corner at the origin; pins S, D and G."""
        return draw_row(self, self.columns, [self.gate_x(index) for index in range(self.fingers)])


def draw_row(device, columns, gates):
    """One row of gates at x positions `gates` over the diffusion `columns`; pins S, D and G.

    A column of net X is a middle node of a series stack: bare diffusion with no contact or stripe.
    """
    kit, rule = device.kit, device.kit.rule
    sketch = Sketch()
    width, length = device.width_nm, device.length_nm
    active_width = columns[-1].right
    cut = rule("Cnt.a")
    endcap = rule("M1.c1")
    rows = device.contact_rows()
    stack_bottom, stack_top = rows[0], rows[-1] + cut

    sketch.add("Activ", box(0, 0, active_width, width))

    # gates and poly strap
    strap_bottom = width + rule("Gat.c")
    strap_top = strap_bottom + cut + 2 * rule("Cnt.d")
    for x in gates:
        sketch.add("GatPoly", box(x, -rule("Gat.c"), x + length, strap_top))
    sketch.add("GatPoly", box(0, strap_bottom, gates[-1] + length, strap_top))

    # gate contact over the first column, whose strap runs downwards
    first = columns[0]
    gate_cut = box(first.contact_x, strap_bottom + rule("Cnt.d"), first.contact_x + cut, strap_top - rule("Cnt.d"))
    sketch.add("Cont", gate_cut)
    pad_side = max(cut + 2 * rule("M1.c1"), kit.snap_up(math.isqrt(kit.area_rule("M1.d") - 1) + 1))
    grow = kit.snap_up((pad_side - cut) // 2)
    pad = gate_cut.enlarged(grow, grow)
    sketch.add("Metal1", pad)
    sketch.pin("G", pad)

    # source and drain columns
    stripe_bottom = stack_bottom - endcap
    source_top = stripe_bottom - rule("M1.e")
    drain_bottom = max(strap_top, pad.top) + rule("M1.e")
    spans = {"S": [], "D": []}
    for column in columns:
        if column.net not in spans:
            continue
        x = column.contact_x
        for y in rows:
            sketch.add("Cont", box(x, y, x + cut, y + cut))
        if column.net == "S":
            sketch.add("Metal1", box(x, source_top - BAR, x + cut, stack_top + endcap))
        else:
            sketch.add("Metal1", box(x, stripe_bottom, x + cut, drain_bottom + BAR))
        spans[column.net] += [x, x + cut]
    source_bar = box(min(spans["S"]), source_top - BAR, max(spans["S"]), source_top)
    drain_bar = box(min(spans["D"]), drain_bottom, max(spans["D"]), drain_bottom + BAR)
    sketch.add("Metal1", source_bar)
    sketch.add("Metal1", drain_bar)
    sketch.pin("S", source_bar)
    sketch.pin("D", drain_bar)

    # implant and well
    if device.polarity == "p":
        active = box(0, 0, active_width, width)
        sketch.add("pSD", active.enlarged(rule("pSD.i"), rule("pSD.i")))
        sketch.add("NWell", active.enlarged(rule("NW.c"), rule("NW.c")))

    if device.gate_side == "right":
        sketch = _mirrored(sketch, active_width)
    return sketch


def _mirrored(sketch, width):
    flip = kdb.Trans(kdb.Trans.M90, width, 0)
    mirrored = Sketch()
    for layer, region in sketch.regions.items():
        mirrored.regions[layer] = region.transformed(flip)
    for pin in sketch.pins:
        mirrored.pin(pin.net, pin.box.transformed(flip))
    return mirrored
