import math
import re
from dataclasses import dataclass, field
from functools import cached_property

from wheelwright_cells.kits import Kit, KitError
from wheelwright_cells.layout import Sketch, box
from wheelwright_cells.primitives import RuleError, on_grid
from wheelwright_cells.primitives.row import square
from wheelwright_cells.primitives.stack import stack, via_between
from wheelwright_cells.units import length_nm, spice_um

DUMMY = "dummy"
GROUP_NAME = re.compile(r"[a-z][a-z0-9]*")
VMIM_SPACE = 840   # Vmim spacing, twice TV1.b as in the kit's own cmim
STRAP = 500        # Metal4 group strap height, nm
STRAP_SPACE = 400
STRIP = 800        # Metal5 strip from a top plate's TopVia1 to its strap, nm
CONNECTOR = 500    # Metal3 connector width, nm
CONNECTOR_PITCH = 1000


@dataclass(frozen=True)
class MimRecord:
    """What the dummy-ring check needs to know of a drawn array, in nm."""

    rail: str
    rows: int
    columns: int
    groups: dict = field(hash=False)
    units: tuple = ()     # (row, column, group, (x0, y0, x1, y1) of the MIM)

    def moved(self, dx, dy):
        units = tuple((r, c, g, (x0 + dx, y0 + dy, x1 + dx, y1 + dy)) for r, c, g, (x0, y0, x1, y1) in self.units)
        return MimRecord(self.rail, self.rows, self.columns, self.groups, units)

    def as_dict(self):
        return {
            "rail": self.rail,
            "rows": self.rows,
            "columns": self.columns,
            "groups": {name: dict(nets) for name, nets in self.groups.items()},
            "units": [{"row": r, "column": c, "group": g, "box_nm": list(b)} for r, c, g, b in self.units],
        }


@dataclass(frozen=True)
class MimArray:
    """Square cap_cmim units on a grid, in named groups, inside one complete ring of dummy units.

    Every unit's top plate leaves upwards on TopMetal1 and drops through TopVia1 and Via4
    to a Metal4 strap in the channel above its row; its bottom plate drops to a strap in
    the channel below. Tops are gathered on the left and bottoms on the right by Metal3
    connectors, so a group's two plates never run side by side. Dummies tie their top
    plate to their bottom plate, and their bottom plates join into one ring on the rail.

    Groups fill the places nearest the centre first, the smallest group first unless inward
    names the order. Within a channel the straps follow the order of groups.
    """

    kit: Kit
    unit: object                       # side of the square MIM
    groups: tuple                      # (name, unit count) pairs, such as (("cf", 8), ("cinj", 1))
    rail: str = "VSS"
    inward: tuple = ()                 # group names from the centre outwards; by unit count when empty

    def __post_init__(self):
        if not isinstance(self.kit, Kit):
            raise KitError(f"MimArray needs a Kit, not {self.kit!r}")
        side = on_grid(self.kit, "unit side", self.unit)
        if side < self.kit.rule("Mim.a"):
            raise RuleError(f"unit side {self.unit} is under {self.kit.rule('Mim.a')} nm (Mim.a)")
        largest = self.kit.area_rule("Mim.g")
        if side * side > largest:
            raise RuleError(f"unit side {self.unit} gives a MIM over {largest / 1e6:g} um2 (Mim.g)")
        if self.plate[1] - self.plate[0] < self.kit.rule("TM1.a"):
            raise RuleError(f"unit side {self.unit} leaves its TopMetal1 plate under {self.kit.rule('TM1.a')} nm (TM1.a)")

        if not isinstance(self.groups, (tuple, list)) or not all(
            isinstance(pair, (tuple, list)) and len(pair) == 2 for pair in self.groups
        ):
            raise RuleError(f"groups {self.groups!r} are not (name, count) pairs")
        pairs = [tuple(pair) for pair in self.groups]
        if not pairs:
            raise RuleError("a MimArray needs at least one group")
        names = [name for name, _ in pairs]
        for name, count in pairs:
            if not isinstance(name, str) or not GROUP_NAME.fullmatch(name) or name == DUMMY:
                raise RuleError(f"group name {name!r} is not a lower-case word other than {DUMMY!r}")
            if isinstance(count, bool) or not isinstance(count, int) or count < 1:
                raise RuleError(f"group {name} needs a whole number of units, not {count!r}")
        if len(set(names)) != len(names):
            raise RuleError(f"group names {names} repeat")
        if not self.rail:
            raise RuleError("a MimArray needs a rail net for its dummies")
        if self.inward and (not isinstance(self.inward, tuple) or sorted(map(str, self.inward)) != sorted(names)
                            or len(self.inward) != len(names)):
            raise RuleError(f"inward order {list(self.inward)} does not name each group {names} once")

    # SIZES
    @property
    def side(self):
        return length_nm(self.unit)

    @cached_property
    def vias(self):
        """Lower edges of the Vmim cuts along one side of the unit."""
        rule = self.kit.rule
        cut, margin = rule("TV1.a"), rule("Mim.d")
        count = (self.side - 2 * margin + VMIM_SPACE) // (cut + VMIM_SPACE)
        used = count * (cut + VMIM_SPACE) - VMIM_SPACE + 2 * margin
        offset = (self.side - used) // 2
        offset -= offset % self.kit.grid_nm
        return [margin + offset + k * (cut + VMIM_SPACE) for k in range(count)]

    @cached_property
    def plate(self):
        """Low and high edge of the TopMetal1 over the vias, the same in x and y."""
        enclosure, cut = self.kit.rule("TV1.d"), self.kit.rule("TV1.a")
        vias = self.vias
        return vias[0] - enclosure, vias[-1] + cut + enclosure

    @cached_property
    def core(self):
        """Rows and columns of active units, the most nearly square rectangle that they fill."""
        total = sum(count for _, count in self.groups)
        columns = next(c for c in range(math.isqrt(total), 0, -1) if total % c == 0)
        rows = total // columns
        return max(rows, columns), min(rows, columns)

    @cached_property
    def grid(self):
        """Group of every unit by (row, column), the dummy ring included."""
        rows, columns = self.core
        centre = ((rows - 1) / 2, (columns - 1) / 2)
        places = sorted(((r, c) for r in range(rows) for c in range(columns)),
                        key=lambda p: ((p[0] - centre[0]) ** 2 + (p[1] - centre[1]) ** 2, p))
        order = sorted(enumerate(self.groups), key=lambda item: (item[1][1], item[0]))
        if self.inward:
            order = sorted(order, key=lambda item: self.inward.index(item[1][0]))
        grid = {(r, c): DUMMY for r in range(rows + 2) for c in range(columns + 2)}
        for _, (name, count) in order:
            for r, c in places[:count]:
                grid[(r + 1, c + 1)] = name
            places = places[count:]
        return grid

    @property
    def shape(self):
        rows, columns = self.core
        return rows + 2, columns + 2

    @property
    def ports(self):
        return tuple(f"{name.upper()}_{end}" for name, _ in self.groups for end in ("T", "B")) + (self.rail,)

    def nets(self, name):
        return f"{name.upper()}_T", f"{name.upper()}_B"

    @cached_property
    def pitch(self):
        rule, side = self.kit.rule, self.side
        low, high = self.plate
        margin = rule("Mim.c")
        # the Metal5 plates are wider than Mn.e_w and face each other over the whole side, so Mn.e spaces them
        across = max(high - low + rule("TM1.b"), side + rule("Mim.b"), high + rule("Mim.e"), side + 2 * margin + rule("Mn.e"))
        tab_top = self.via_bottom + rule("TV1.a") + rule("TV1.d")
        slots = self.strap_slots
        along = max(tab_top + rule("TM1.b") - low, side + 2 * margin + 2 * (STRAP // 2) + slots * (STRAP + STRAP_SPACE) - STRAP_SPACE)
        return self.kit.snap_up(across), self.kit.snap_up(along)

    @property
    def via_bottom(self):
        rule = self.kit.rule
        return self.side + rule("Mim.c") + rule("Mn.b") + rule("TV1.c")

    @cached_property
    def strap_slots(self):
        return max(len(self._channel(k)) for k in range(1, self.shape[0]))

    def _channel(self, k):
        """Straps of the channel between row k - 1 and row k, from the bottom up."""
        rows, columns = self.shape
        below = [self.grid[(k - 1, c)] for c in range(columns)]
        above = [self.grid[(k, c)] for c in range(columns)]
        names = [name for name, _ in self.groups]
        tops = [n for n in names if n in below]
        bottoms = [n for n in names if n in above]
        tops.sort(key=lambda n: n not in bottoms)
        bottoms.sort(key=lambda n: n in tops)
        return [self.nets(n)[0] for n in tops] + [self.nets(n)[1] for n in bottoms]

    # SPICE
    def spice_lines(self, plates=None):
        """One cap_cmim line a unit; plates maps a group to its (top, bottom) nets, the cell's pins by default."""
        size = spice_um(self.side)
        lines = []
        for name, count in self.groups:
            top, bottom = plates[name] if plates else self.nets(name)
            for k in range(count):
                lines.append(f"X{name.upper()}{k + 1} {top} {bottom} {self.kit.device('mim')} w={size} l={size}")
        return lines

    # LAYOUT
    def draw(self):
        kit, rule = self.kit, self.kit.rule
        sketch = Sketch()
        side, margin = self.side, rule("Mim.c")
        across, along = self.pitch
        rows, columns = self.shape
        low, high = self.plate
        tab_x = low + rule("TM1.a") // 2
        tail_x = side - tab_x
        via_bottom = self.via_bottom
        via_top = via_bottom + rule("TV1.a")
        units = []

        # UNITS
        for (r, c), group in sorted(self.grid.items()):
            x, y = c * across, r * along
            mim = box(x, y, x + side, y + side)
            sketch.add("MIM", mim)
            sketch.add("Metal5", mim.enlarged(margin, margin))
            for vx in self.vias:
                for vy in self.vias:
                    sketch.add("Vmim", square(kit, rule("TV1.a"), x + vx + rule("TV1.a") // 2, y + vy + rule("TV1.a") // 2))
            sketch.add("TopMetal1", box(x + low, y + low, x + high, y + high))

            # top plate up through TopVia1 onto Metal5
            sketch.add("TopMetal1", box(x + low, y + high - 10, x + low + rule("TM1.a"), y + via_top + rule("TV1.d")))
            sketch.add("TopVia1", square(kit, rule("TV1.a"), x + tab_x, y + via_bottom + rule("TV1.a") // 2))
            if group == DUMMY:
                sketch.add("Metal5", box(x + tab_x - STRIP // 2, y + side, x + tab_x + STRIP // 2, y + via_top + rule("TV1.c")))
            units.append((r, c, group, (mim.left, mim.bottom, mim.right, mim.top)))

        # CHANNELS
        straps = {}
        for k in range(1, rows):
            base = (k - 1) * along + side + margin + STRAP // 2
            for slot, net in enumerate(self._channel(k)):
                bottom = base + slot * (STRAP + STRAP_SPACE)
                straps.setdefault(net, []).append((bottom + STRAP // 2, []))
            levels = {net: straps[net][-1] for net in self._channel(k)}
            for c in range(columns):
                x = c * across
                group_below, group_above = self.grid[(k - 1, c)], self.grid[(k, c)]
                if group_below != DUMMY:
                    centre, xs = levels[self.nets(group_below)[0]]
                    y0 = (k - 1) * along + via_bottom - rule("TV1.c")
                    sketch.add("Metal5", box(x + tab_x - STRIP // 2, min(y0, centre - STRAP // 2), x + tab_x + STRIP // 2, max(y0 + rule("TV1.a") + 2 * rule("TV1.c"), centre + STRAP // 2)))
                    via_between(kit, sketch, "Metal4", x + tab_x, centre, count=2)
                    xs.append(x + tab_x)
                if group_above != DUMMY:
                    centre, xs = levels[self.nets(group_above)[1]]
                    sketch.add("Metal5", box(x + tail_x - STRIP // 2, centre - STRAP // 2, x + tail_x + STRIP // 2, k * along - margin + 10))
                    via_between(kit, sketch, "Metal4", x + tail_x, centre, count=2)
                    xs.append(x + tail_x)

        # CONNECTORS AND PINS
        left_edge = -margin - CONNECTOR_PITCH
        right_edge = (columns - 1) * across + side + margin + CONNECTOR_PITCH
        pin_y = -margin - 3 * CONNECTOR_PITCH // 2
        for index, (name, _) in enumerate(self.groups):
            for net, x in ((self.nets(name)[0], left_edge - index * CONNECTOR_PITCH),
                           (self.nets(name)[1], right_edge + index * CONNECTOR_PITCH)):
                levels = straps.get(net, [])
                if not levels:
                    raise RuleError(f"net {net} has no strap; a group must sit inside the dummy ring")
                top = max(centre for centre, _ in levels)
                sketch.add("Metal3", box(x - CONNECTOR // 2, pin_y - CONNECTOR // 2, x + CONNECTOR // 2, top + STRAP // 2))
                for centre, xs in levels:
                    ends = xs + [x]
                    reach = 2 * CONNECTOR // 2
                    sketch.add("Metal4", box(min(ends) - reach, centre - STRAP // 2, max(ends) + reach, centre + STRAP // 2))
                    via_between(kit, sketch, "Metal3", x, centre, count=2)
                pad = stack(kit, sketch, "Metal1", "Metal3", x, pin_y)
                sketch.pin(net, pad)

        # DUMMY RING ON THE RAIL
        # A side of an odd number of grid steps puts the unit's centre half a step off the grid,
        # so the ring strips and the rail stack take the grid point just below the centre.
        middle = side // (2 * kit.grid_nm) * kit.grid_nm
        for (r, c), group in self.grid.items():
            if group != DUMMY:
                continue
            x, y = c * across, r * along
            if (r, c + 1) in self.grid and self.grid[(r, c + 1)] == DUMMY and r in (0, rows - 1):
                sketch.add("Metal5", box(x + side + margin - 10, y + middle - STRIP // 2, x + across - margin + 10, y + middle + STRIP // 2))
            if (r + 1, c) in self.grid and self.grid[(r + 1, c)] == DUMMY and c in (0, columns - 1):
                sketch.add("Metal5", box(x + middle - STRIP // 2, y + side + margin - 10, x + middle + STRIP // 2, y + along - margin + 10))
        rail = stack(kit, sketch, "Metal1", "Metal5", middle, middle)
        sketch.pin(self.rail, rail)

        groups = {name: {"top": self.nets(name)[0], "bottom": self.nets(name)[1]} for name, _ in self.groups}
        sketch.arrays.append(MimRecord(self.rail, rows, columns, groups, tuple(units)))
        return sketch
