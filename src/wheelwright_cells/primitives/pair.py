from dataclasses import dataclass
from functools import cached_property

from wheelwright_cells.layout import Sketch, box
from wheelwright_cells.primitives import RuleError
from wheelwright_cells.primitives.mos import Mos
from wheelwright_cells.primitives.row import BAR, CONNECTOR, DUMMY, FingerRow, OnUnit, bar, via
from wheelwright_cells.units import spice_um

ROWS = {"ABBA": ("ABBA",), "ABBA/BAAB": ("ABBA", "BAAB")}
NETS = {"A": ("DA", "GA"), "B": ("DB", "GB")}
ROW_GAP = 400      # Metal2 space between the facing bars of two rows, nm


@dataclass(frozen=True)
class Pair(OnUnit):
    """A common-centroid differential pair, with A's gate and drain routed above each row and B's below.

    End dummies stand on their own diffusion on the poly grid, because a row ends on a
    drain or on the tail and neither may be tied to the rail.
    """

    unit: Mos
    pattern: str = "ABBA"
    dummies: int = 1

    def __post_init__(self):
        if not isinstance(self.unit, Mos):
            raise RuleError(f"a Pair is built from a Mos unit, not {self.unit!r}")
        if self.pattern not in ROWS:
            raise RuleError(f"unknown pair pattern {self.pattern!r}; the patterns are {', '.join(ROWS)}")
        if isinstance(self.dummies, bool) or not isinstance(self.dummies, int) or self.dummies < 1:
            raise RuleError(f"pair dummies must be a whole number of at least 1, not {self.dummies!r}")

    @property
    def ports(self):
        return ("DA", "DB", "GA", "GB", "S", self.rail)

    @property
    def centroid(self):
        return {"A": "GA", "B": "GB"}

    @cached_property
    def rows(self):
        rows = self._rows(split=False)
        if self._drains(rows, "A") != self._drains(rows, "B"):
            rows = self._rows(split=True)
        return rows

    def _rows(self, split):
        """Rows of the pattern; with split, the diffusion breaks wherever a unit of A meets one of B."""
        nets = {"A": ("DA", "S"), "B": ("DB", "S"), DUMMY: (self.rail, self.rail)}
        rows = []
        for letters in ROWS[self.pattern]:
            gates = [DUMMY] * self.dummies
            for letter in letters:
                gates += [letter] * self.unit.fingers
            gates += [DUMMY] * self.dummies
            breaks = [k for k in range(1, len(gates)) if split and {gates[k - 1], gates[k]} == {"A", "B"}]
            rows.append(FingerRow(self.kit, self.polarity, self.unit.width_nm, self.unit.length_nm, gates, nets, breaks))
        return rows

    @staticmethod
    def _drains(rows, device):
        drain = NETS[device][0]
        area = perimeter = 0.0
        for row in rows:
            a, p = row.diffusion(device, drain)
            area, perimeter = area + a, perimeter + p
        return round(area, 6), round(perimeter, 6)

    # SPICE
    def spice_lines(self):
        lines = []
        for device, (drain, gate) in NETS.items():
            fingers = sum(len(row.gates_of(device)) for row in self.rows)
            area = {net: [0.0, 0.0] for net in (drain, "S")}
            for row in self.rows:
                for net in area:
                    a, p = row.diffusion(device, net)
                    area[net][0] += a
                    area[net][1] += p
            width = self.unit.width_nm * fingers
            lines.append(
                f"X{device} {drain} {gate} S {self.rail} {self.unit.model} "
                f"w={spice_um(width)} l={spice_um(self.unit.length_nm)} ng={fingers} "
                f"ad={area[drain][0]:.6g}p as={area['S'][0]:.6g}p pd={area[drain][1]:.6g}u ps={area['S'][1]:.6g}u"
            )
        return lines

    # LAYOUT
    def _levels(self, row):
        """Centres of the three bars on each side of a row, nearest first."""
        kit, rule = self.kit, self.kit.rule
        pitch = kit.snap_up(BAR + rule("Mn.b"))
        pad = kit.snap_up(max(rule("Cnt.a") + 2 * rule("M1.c1"), 300)) // 2
        top = row.strap_span(+1)
        bottom = row.strap_span(-1)
        first_up = kit.snap_up(max(top[1], (top[0] + top[1]) // 2 + pad) + rule("M1.e"))
        first_down = min(bottom[0], (bottom[0] + bottom[1]) // 2 - pad) - rule("M1.e")
        first_down -= first_down % kit.grid_nm
        up = [first_up + k * pitch + BAR // 2 for k in range(3)]
        down = [first_down - k * pitch - BAR // 2 for k in range(3)]
        return up, down

    def _draw_row(self, row, sketch, outward):
        """Draw one row at the origin and return the via centres of each net's bars, by side."""
        kit = self.kit
        row.draw_core(sketch)
        bottom, top = row.stripe_span
        up, down = self._levels(row)
        real = [g for g, name in enumerate(row.devices) if name != DUMMY]
        middle = (row.gate_x(real[0]) + row.gate_x(real[-1]) + row.length) // 2
        bars = {}

        for side, letter, levels in ((+1, "A", up), (-1, "B", down)):
            drain, gate = NETS[letter]
            other = NETS["B" if letter == "A" else "A"][0]
            gates = row.gates_of(letter)
            free = sorted(row.columns_of(other), key=lambda c: (abs(c.centre - middle), c.centre))
            if not free:
                raise RuleError(f"pair row {''.join(row.devices)} has no {other} column for the {gate} contact")
            column = free[0]
            # both straps run the whole row, so that GA and GB have equal poly
            pad = row.strap(sketch, gates, side, column.centre, across=real)
            edge = pad.top if side > 0 else pad.bottom
            gate_y, tail_y, drain_y = levels[2], levels[1], levels[0]
            row.stripe(sketch, column, edge, gate_y)
            via(kit, sketch, column.centre, gate_y)
            for c in row.columns_of(drain):
                row.stripe(sketch, c, top if side > 0 else bottom, drain_y)
                via(kit, sketch, c.centre, drain_y)
            for c in row.columns_of("S"):
                row.stripe(sketch, c, top if side > 0 else bottom, tail_y)
                via(kit, sketch, c.centre, tail_y)
            bars[(gate, side)] = (gate_y, [column.centre])
            bars[(drain, side)] = (drain_y, [c.centre for c in row.columns_of(drain)])
            bars[("S", side)] = (tail_y, [c.centre for c in row.columns_of("S")])

        # dummies, tied to the ring on the outward side; a lone row goes both ways, so that A and B cross alike
        for g, name in enumerate(row.devices):
            if name != DUMMY:
                continue
            plate = row.tie_dummy(sketch, g, outward or +1)
            for c in row.columns:
                if g not in c.gates:
                    continue
                if outward >= 0:
                    sketch.ties.append((row.stripe(sketch, c, top, plate.top), "up"))
                if outward <= 0:
                    sketch.ties.append((row.stripe(sketch, c, plate.bottom if outward < 0 else bottom, bottom), "down"))
        sketch.rows.append(row.record("pair", self.rail))
        return bars

    def draw(self):
        kit, rule = self.kit, self.kit.rule
        sketch = Sketch()
        widest = max(row.active_width for row in self.rows)
        placed, y = [], 0
        for index, row in enumerate(self.rows):
            up, down = self._levels(row)
            if index:
                previous_down = placed[-1][2]
                y = previous_down - BAR // 2 - ROW_GAP - BAR // 2 - up[2]
            shift = (widest - row.active_width) // 2
            shift -= shift % kit.grid_nm
            outward = 0 if len(self.rows) == 1 else (+1 if index == 0 else -1)
            part = Sketch()
            bars = self._draw_row(row, part, outward)
            sketch.merge(part, shift, y)
            moved = {key: (level + y, [x + shift for x in xs]) for key, (level, xs) in bars.items()}
            signal = [c.centre + shift for c in row.columns if c.net in ("DA", "DB", "S")]
            placed.append((moved, y + up[2], y + down[2], (min(signal), max(signal))))

        # connectors beside the dummies: S, DA, GA on the left, S, DB, GB on the right
        core = sketch.bbox(("Metal1",))
        space = rule("M1.e")
        step = CONNECTOR + space
        left_edge = core.left - space
        right_edge = core.right + space
        order = {"left": ("S", "DA", "GA"), "right": ("S", "DB", "GB")}
        for side, nets in order.items():
            for k, net in enumerate(nets):
                if side == "left":
                    x = left_edge - k * step - CONNECTOR // 2
                else:
                    x = right_edge + k * step + CONNECTOR // 2
                x -= x % kit.grid_nm
                ends = []
                for moved, _, _, (first, last) in placed:
                    for (bar_net, bar_side), (level, xs) in moved.items():
                        if bar_net != net:
                            continue
                        # every bar spans the whole row, so that A's and B's are equally long
                        reach = (min(first, *xs), x) if side == "right" else (x, max(last, *xs))
                        shape = bar(kit, sketch, min(reach), max(reach), level - BAR // 2)
                        sketch.landings.append((net, "Metal2", shape))
                        via(kit, sketch, x, level)
                        ends.append(level)
                low = min(ends) - CONNECTOR // 2 - 150
                high = max(ends) + CONNECTOR // 2 + 150
                connector = box(x - CONNECTOR // 2, low, x + CONNECTOR // 2, high)
                sketch.add("Metal1", connector)
                if side == "left" or net != "S":
                    sketch.pin(net, connector)
        return sketch
