from dataclasses import dataclass
from functools import cached_property

from wheelwright_cells.layout import Sketch, box
from wheelwright_cells.primitives import RuleError
from wheelwright_cells.primitives.mos import Mos
from wheelwright_cells.primitives.row import BAR, DUMMY, FingerRow, OnUnit, bar, via

OUTPUTS = "BCDEFG"          # device letters of the outputs, in the order of their ports


def interleave(count_a, count_b):
    """Drain order for count_a A and count_b B elements, mirror-symmetric where the counts allow."""
    total = count_a + count_b
    if count_a % 2 and count_b % 2:
        core = interleave(count_a - 1, count_b - 1)
        middle = len(core) // 2
        return core[:middle] + ["A", "B"] + core[middle:]
    half, in_half = total // 2, count_a // 2
    left = ["B"] * half
    for k in range(in_half):
        left[(2 * k + 1) * half // (2 * in_half)] = "A"
    centre = ["A"] if count_a % 2 else (["B"] if total % 2 else [])
    return left + centre + left[::-1]


def spread(counts):
    """Mirror-symmetric order of elements, counts by letter, each letter spread evenly over each half.

    A letter with an odd count keeps one element at the centre, in the order of counts.
    """
    slots = []
    for rank, (letter, count) in enumerate(counts.items()):
        half = count // 2
        slots += [((2 * k + 1) / (2 * half), rank, letter) for k in range(half)]
    left = [letter for _, _, letter in sorted(slots)]
    centre = [letter for letter, count in counts.items() if count % 2]
    return left + centre + left[::-1]


@dataclass(frozen=True)
class Mirror(OnUnit):
    """A reference:N current mirror in one row, with the diode connection drawn and dummies at both ends.

    Every unit has an even number of fingers, so that both of its end columns are sources
    on the rail, and the end dummies share diffusion with those sources only. Further outputs
    (`others`, port and units) share the row and the output's gate. With `output_gate`, the
    outputs' gates are their own port GB, strapped below the row, for an output whose gate
    sits behind a filter; the reference keeps its diode on IN.
    """

    unit: Mos
    ratio: int
    dummies: int = 1
    reference: int = 1         # units of the diode-connected input
    others: tuple = ()         # further outputs: (port, units)
    output_gate: bool = False

    def __post_init__(self):
        if not isinstance(self.unit, Mos):
            raise RuleError(f"a Mirror is built from a Mos unit, not {self.unit!r}")
        counts = [("ratio", self.ratio), ("dummies", self.dummies), ("reference", self.reference)]
        if not isinstance(self.others, tuple) or not all(isinstance(o, tuple) and len(o) == 2 for o in self.others):
            raise RuleError(f"mirror outputs must be (port, units) pairs, not {self.others!r}")
        if len(self.others) > len(OUTPUTS) - 1:
            raise RuleError(f"a mirror takes at most {len(OUTPUTS) - 1} further outputs, not {len(self.others)}")
        counts += [(f"units of {port}", units) for port, units in self.others]
        for what, value in counts:
            if isinstance(value, bool) or not isinstance(value, int) or value < 1:
                raise RuleError(f"mirror {what} must be a whole number of at least 1, not {value!r}")
        ports = [port for port, _ in self.others]
        taken = {"IN", "OUT", "GB", self.rail}
        if len(set(ports)) != len(ports) or taken & set(ports) or not all(isinstance(p, str) and p for p in ports):
            raise RuleError(f"mirror outputs {ports} must be named apart from each other and from {sorted(taken)}")
        if self.unit.fingers % 2:
            raise RuleError(
                f"a mirror unit of {self.unit.fingers} fingers ends on a drain; "
                "give it an even number so that its ends are sources on the rail"
            )

    @property
    def ports(self):
        gate = ("GB",) if self.output_gate else ()
        return ("IN", "OUT", *(port for port, _ in self.others), *gate, self.rail)

    @property
    def outputs(self):
        """Device letter, drain port and units of every output."""
        return [("B", "OUT", self.ratio)] + [(OUTPUTS[k + 1], port, units) for k, (port, units) in enumerate(self.others)]

    @cached_property
    def pattern(self):
        per_unit = self.unit.fingers // 2
        if self.reference == 1 and not self.others:
            return interleave(per_unit, per_unit * self.ratio)
        counts = {"A": per_unit * self.reference}
        counts.update((letter, per_unit * units) for letter, _, units in self.outputs)
        return spread(counts)

    @cached_property
    def row(self):
        gates = [DUMMY] * self.dummies
        for element in self.pattern:
            gates += [element, element]
        gates += [DUMMY] * self.dummies
        nets = {"A": ("IN", self.rail), DUMMY: (self.rail, self.rail)}
        nets.update((letter, (port, self.rail)) for letter, port, _ in self.outputs)
        return FingerRow(self.kit, self.polarity, self.unit.width_nm, self.unit.length_nm, gates, nets)

    # SPICE
    def spice_lines(self):
        row = self.row
        model = self.unit.model
        gate = "GB" if self.output_gate else "IN"
        lines = [row.device_line("A", "A", "IN", self.rail, model)]
        lines += [row.device_line(letter, letter, gate, self.rail, model) for letter, _, _ in self.outputs]
        return lines

    # LAYOUT
    def draw(self):
        kit, row = self.kit, self.row
        rule = kit.rule
        sketch = Sketch()
        row.draw_core(sketch)
        bottom, top = row.stripe_span

        # gate strap, contacted over the source nearest the input drains
        real = [g for g, name in enumerate(row.devices) if name != DUMMY]
        reference = [g for g, name in enumerate(row.devices) if name == "A"]
        outputs = [g for g in real if g not in reference]
        inputs = row.columns_of("IN")
        middle = sum(c.centre for c in inputs) // len(inputs)
        sources = [c for c in row.columns_of(self.rail) if len(c.gates) == 2 and all(g in real for g in c.gates)]
        if not sources:
            raise RuleError("mirror row has no source column between two of its own gates")
        gate_column = min(sources, key=lambda c: (abs(c.centre - middle), c.centre))
        pad = row.strap(sketch, reference if self.output_gate else real, +1, gate_column.centre)

        # the outputs' own gate strap below the row, contacted under the output drain nearest the middle
        lowest = bottom
        if self.output_gate:
            drains = sorted(row.columns_of("OUT"), key=lambda c: (abs(c.centre - middle), c.centre))
            output_pad = row.strap(sketch, outputs, -1, drains[0].centre)
            lowest = min(output_pad.bottom, row.strap_span(-1)[0])
            sketch.pin("GB", output_pad)
            sketch.landings.append(("GB", "Metal1", output_pad))

        # drain bars above the strap: OUT, IN, then the further outputs
        strap_top = row.strap_span(+1)[1]
        level = kit.snap_up(max(strap_top, pad.top) + rule("M1.e"))
        pitch = kit.snap_up(BAR + rule("Mn.b"))
        drains = [("OUT", level), ("IN", level + pitch)]
        drains += [(port, level + (k + 2) * pitch) for k, (port, _) in enumerate(self.others)]
        for port, bottom_y in drains:
            centre_y = bottom_y + BAR // 2
            columns = row.columns_of(port)
            stripes = [row.stripe(sketch, c, bottom, centre_y) for c in columns]
            xs = [c.centre for c in columns]
            if port == "IN":
                stripes = [row.stripe(sketch, gate_column, pad.bottom, centre_y)]
                xs.append(gate_column.centre)
            for x in xs:
                via(kit, sketch, x, centre_y)
            # a bar over one column alone is stretched to the Metal2 area rule
            short = kit.snap_up(-(-kit.area_rule("Mn.d") // BAR)) - (max(xs) - min(xs)) - 2 * kit.snap_up(
                kit.rule("V1.a") // 2 + kit.rule("M2.c1"))
            grow = kit.snap_up(max(0, short) // 2 + 1) if short > 0 else 0
            shape = bar(kit, sketch, min(xs) - grow, max(xs) + grow, bottom_y)
            sketch.pin(port, stripes[0])
            sketch.landings.append((port, "Metal2", shape))

        # rail below, which the ring reaches on both sides
        rail_top = lowest - rule("M1.e")
        rail_top -= rail_top % kit.grid_nm
        rails = row.columns_of(self.rail)
        for c in rails:
            row.stripe(sketch, c, rail_top - BAR, top)
        rail = box(min(c.contact_x for c in rails), rail_top - BAR, max(c.contact_x for c in rails) + rule("Cnt.a"), rail_top)
        sketch.add("Metal1", rail)
        for g, name in enumerate(row.devices):
            if name == DUMMY:
                row.tie_dummy(sketch, g, -1)

        sketch.pin(self.rail, rail)
        sketch.ties += [(rail, "left"), (rail, "right")]
        sketch.rows.append(row.record("mirror", self.rail))
        return sketch
