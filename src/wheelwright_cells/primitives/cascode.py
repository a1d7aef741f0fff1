import dataclasses
from dataclasses import dataclass
from functools import cached_property

import klayout.db as kdb

from wheelwright_cells.layout import Sketch, box
from wheelwright_cells.primitives import RuleError
from wheelwright_cells.primitives.mos import Mos
from wheelwright_cells.primitives.row import BAR, contact_pad
from wheelwright_cells.units import spice_um

BODIES = {"n": "VSS", "p": "VDD"}
LINK = 300         # Metal1 width of the middle node between two separate devices, nm


@dataclass(frozen=True)
class Cascode:
    """A lower device (gate G, source S) under an upper one (gate GC, drain D).

    With equal finger widths and counts the two share diffusion: every lower finger meets
    its upper finger across a middle node with no contact, spaced at the poly rule. Each
    such node is its own net, so the schematic holds one series stack per finger. Otherwise
    the devices stand side by side and their middle node is one Metal1 link.
    """

    lower: Mos
    upper: Mos

    def __post_init__(self):
        for what, device in (("lower", self.lower), ("upper", self.upper)):
            if not isinstance(device, Mos):
                raise RuleError(f"a Cascode's {what} device is a Mos, not {device!r}")
        if self.lower.kit != self.upper.kit:
            raise RuleError("a Cascode's two devices must come from one kit")
        if self.lower.polarity != self.upper.polarity:
            raise RuleError("a Cascode's two devices must have one polarity")

    @property
    def kit(self):
        return self.lower.kit

    @property
    def polarity(self):
        return self.lower.polarity

    @property
    def body(self):
        return BODIES[self.polarity]

    @property
    def ports(self):
        return ("D", "GC", "G", "S", self.body)

    @property
    def shared(self):
        return self.lower.width_nm == self.upper.width_nm and self.lower.fingers == self.upper.fingers

    # SHARED ROW
    @cached_property
    def items(self):
        """Columns and gates from left to right: ("S"|"D"|"X", left, right) and ("G"|"GC", left, right)."""
        rule = self.kit.rule
        outer = max(rule("Cnt.f") + rule("Cnt.a") + rule("Cnt.c"), rule("Act.c"))
        inner = 2 * rule("Cnt.f") + rule("Cnt.a")
        middle = rule("Gat.b")
        lengths = {"G": self.lower.length_nm, "GC": self.upper.length_nm}
        count = self.lower.fingers
        names = ["S"]
        for stack in range(count):
            names += ["G", "X", "GC", "D"] if stack % 2 == 0 else ["GC", "X", "G", "S"]
        items, x = [], 0
        for index, name in enumerate(names):
            if name in lengths:
                width = lengths[name]
            elif name == "X":
                width = middle
            else:
                width = outer if index in (0, len(names) - 1) else inner
            items.append((name, x, x + width))
            x += width
        return items

    def _stack_nodes(self):
        return [f"X{k + 1}" for k in range(self.lower.fingers)]

    # SPICE
    def spice_lines(self):
        if not self.shared:
            return self._separate_lines()
        lines = []
        for stack, node in enumerate(self._stack_nodes()):
            lines += self._stack_lines(stack, node, self.lower.width_nm)
        return lines

    def _stack_lines(self, stack, node, width):
        items = self.items
        gates = [k for k, item in enumerate(items) if item[0] in ("G", "GC")]
        lower_index, upper_index = sorted(gates[2 * stack: 2 * stack + 2], key=lambda k: items[k][0] != "G")
        lines = []
        for device, index, drain, gate, source in (
            (self.lower, lower_index, node, "G", "S"),
            (self.upper, upper_index, "D", "GC", node),
        ):
            left, right = items[index - 1], items[index + 1]
            sides = {}
            for item, position in ((left, index - 1), (right, index + 1)):
                name, x0, x1 = item
                shared = 0 < position < len(items) - 1 and name != "X"
                share = 0.5 if shared or name == "X" else 1.0
                sides[name] = (share * (x1 - x0) * width / 1e6, share * 2 * (x1 - x0 + width) / 1e3)
            drain_side = sides["X" if drain == node else "D"]
            source_side = sides["X" if source == node else "S"]
            label = "L" if device is self.lower else "U"
            lines.append(
                f"X{label}{stack + 1} {drain} {gate} {source} {self.body} {device.model} "
                f"w={spice_um(width)} l={spice_um(device.length_nm)} ng=1 "
                f"ad={drain_side[0]:.6g}p as={source_side[0]:.6g}p pd={drain_side[1]:.6g}u ps={source_side[1]:.6g}u"
            )
        return lines

    def _separate_lines(self):
        return [
            self.lower.device_line("L", "X", "G", "S", self.body),
            self.upper.device_line("U", "D", "GC", "X", self.body),
        ]

    # LAYOUT
    def draw(self):
        return self._draw_shared() if self.shared else self._draw_separate()

    def _draw_shared(self):
        kit, rule = self.kit, self.kit.rule
        sketch = Sketch()
        width = self.lower.width_nm
        cut, cap, enclosure = rule("Cnt.a"), rule("Gat.c"), rule("Cnt.d")
        offset = cap + rule("Gat.b")
        height = cut + 2 * enclosure
        rows = self.lower.contact_rows()
        endcap = rule("M1.c1")
        stack_bottom, stack_top = rows[0] - endcap, rows[-1] + cut + endcap
        items = self.items
        length = items[-1][2]
        sketch.add("Activ", box(0, 0, length, width))

        # gates and straps: lower gates below, upper gates above
        straps = {"G": (-offset - height, -offset), "GC": (width + offset, width + offset + height)}
        for name, x0, x1 in items:
            if name in straps:
                y0, y1 = straps[name]
                sketch.add("GatPoly", box(x0, min(y0, -cap), x1, max(y1, width + cap)))
        middles = [(x0 + x1) // 2 for name, x0, x1 in items if name == "X"]
        centre = middles[len(middles) // 2]
        centre -= centre % kit.grid_nm
        pads = {}
        reach = cut // 2 + enclosure
        for name, (y0, y1) in straps.items():
            xs = [x for item, x0, x1 in items if item == name for x in (x0, x1)] + [centre - reach, centre + reach]
            sketch.add("GatPoly", box(min(xs), y0, max(xs), y1))
            pads[name] = contact_pad(kit, sketch, centre, (y0 + y1) // 2)

        # contacted columns
        source_top = min(straps["G"][0], pads["G"].bottom) - rule("M1.e")
        drain_bottom = max(straps["GC"][1], pads["GC"].top) + rule("M1.e")
        spans = {"S": [], "D": []}
        for index, (name, x0, x1) in enumerate(items):
            if name not in spans:
                continue
            x = x0 + rule("Cnt.c") if index == 0 else (x1 - rule("Cnt.c") - cut if index == len(items) - 1 else x0 + rule("Cnt.f"))
            for y in rows:
                sketch.add("Cont", box(x, y, x + cut, y + cut))
            if name == "S":
                sketch.add("Metal1", box(x, source_top - BAR, x + cut, stack_top))
            else:
                sketch.add("Metal1", box(x, stack_bottom, x + cut, drain_bottom + BAR))
            spans[name] += [x, x + cut]
        source_bar = box(min(spans["S"]), source_top - BAR, max(spans["S"]), source_top)
        drain_bar = box(min(spans["D"]), drain_bottom, max(spans["D"]), drain_bottom + BAR)
        sketch.add("Metal1", source_bar)
        sketch.add("Metal1", drain_bar)

        if self.polarity == "p":
            active = box(0, 0, length, width)
            sketch.add("pSD", active.enlarged(rule("pSD.i"), rule("pSD.i")))
            sketch.add("NWell", active.enlarged(rule("NW.c"), rule("NW.c")))

        sketch.pin("D", drain_bar)
        sketch.pin("GC", pads["GC"])
        sketch.pin("G", pads["G"])
        sketch.pin("S", source_bar)
        sketch.landings += [("D", "Metal1", drain_bar), ("S", "Metal1", source_bar),
                            ("G", "Metal1", pads["G"]), ("GC", "Metal1", pads["GC"])]
        return sketch

    def _draw_separate(self):
        kit, rule = self.kit, self.kit.rule
        lower = self.lower.draw()
        upper_device = dataclasses.replace(self.upper, gate_side="right")
        upper = upper_device.draw()
        space = rule("M1.e")
        edge = self.lower.active_width
        inset = rule("Cnt.c")
        link_left = edge - inset + space
        link_left += -link_left % kit.grid_nm
        shift = link_left + LINK + space + inset
        shift += -shift % kit.grid_nm

        sketch = Sketch()
        for part, dx in ((lower, 0), (upper, shift)):
            move = kdb.Trans(dx, 0)
            for layer, region in part.regions.items():
                sketch.regions.setdefault(layer, kdb.Region()).insert(region.transformed(move))

        # middle node: lower drain bar, link, upper source bar
        drain_bar = lower.pins_of("D")[0]
        source_bar = upper.pins_of("S")[0].moved(shift, 0)
        link = box(link_left, min(source_bar.bottom, drain_bar.bottom), link_left + LINK, max(source_bar.top, drain_bar.top))
        sketch.add("Metal1", link)
        sketch.add("Metal1", box(drain_bar.right - 1, drain_bar.bottom, link.right, drain_bar.top))
        sketch.add("Metal1", box(link.left, source_bar.bottom, source_bar.left + 1, source_bar.top))

        if self.polarity == "p":
            for layer in ("pSD", "NWell"):
                sketch.add(layer, sketch.region(layer).bbox())

        sketch.pin("D", upper.pins_of("D")[0].moved(shift, 0))
        sketch.pin("GC", upper.pins_of("G")[0].moved(shift, 0))
        sketch.pin("G", lower.pins_of("G")[0])
        sketch.pin("S", lower.pins_of("S")[0])
        return sketch
