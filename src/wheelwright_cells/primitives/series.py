from dataclasses import dataclass
from functools import cached_property

from wheelwright_cells.primitives import RuleError, whole
from wheelwright_cells.primitives.mos import Column, Mos, draw_row
from wheelwright_cells.primitives.row import OnUnit
from wheelwright_cells.units import spice_um


@dataclass(frozen=True)
class Series(OnUnit):
    """Equal single-finger devices in series with one gate, in place of a device longer than the models allow.

    The gates stand in one row, and each middle node is bare diffusion at the poly rule (Gat.b),
    as in a shared Cascode, so the row is as long as the one long device would be. Member 1 has
    its drain on D, the last member its source on S, and the middle nets are named NAME_1, NAME_2
    and so on from the drain down.
    """

    unit: Mos
    count: int

    def __post_init__(self):
        if not isinstance(self.unit, Mos):
            raise RuleError(f"a Series is built of a Mos, not {self.unit!r}")
        if self.unit.fingers != 1:
            raise RuleError(f"a Series takes a single-finger unit, not {self.unit.fingers} fingers")
        whole("series count", self.count)
        if self.count < 2:
            raise RuleError(f"a Series holds at least two devices, not {self.count}")

    # SIZES
    @property
    def model(self):
        return self.unit.model

    @property
    def width_nm(self):
        return self.unit.width_nm

    @property
    def length_nm(self):
        return self.unit.length_nm

    @property
    def total_length_nm(self):
        return self.count * self.length_nm

    @property
    def gate_side(self):
        return self.unit.gate_side

    def contact_rows(self):
        return self.unit.contact_rows()

    @cached_property
    def columns(self):
        """S, the middle nodes X and D from left to right."""
        outer, _ = self.unit._pitches
        middle = self.kit.rule("Gat.b")
        enclosure = self.kit.rule("Cnt.c")
        columns = [Column("S", 0, outer, enclosure)]
        for index in range(self.count - 1):
            left = self.gate_x(index) + self.length_nm
            columns.append(Column("X", left, left + middle, left))
        left = self.gate_x(self.count - 1) + self.length_nm
        columns.append(Column("D", left, left + outer, left + self.kit.rule("Cnt.f")))
        return columns

    def gate_x(self, index):
        outer, _ = self.unit._pitches
        return outer + index * (self.length_nm + self.kit.rule("Gat.b"))

    # SPICE
    @property
    def ports(self):
        return ("D", "G", "S", self.rail)

    def members(self, name):
        return [f"{name}_{k + 1}" for k in range(self.count)]

    def device_lines(self, name, drain, gate, source, body):
        """One line a member, from the drain down; a middle node's diffusion is shared by its two members."""
        width = self.width_nm
        nets = [drain, *(f"{name}_{k + 1}" for k in range(self.count - 1)), source]
        columns = self.columns[::-1]
        lines = []
        for k, member in enumerate(self.members(name)):
            sides = []
            for column in (columns[k], columns[k + 1]):
                share = 0.5 if column.net == "X" else 1.0
                sides.append((share * column.width * width / 1e6, share * 2 * (column.width + width) / 1e3))
            (ad, pd), (as_, ps) = sides
            lines.append(
                f"X{member} {nets[k]} {gate} {nets[k + 1]} {body} {self.model} "
                f"w={spice_um(width)} l={spice_um(self.length_nm)} ng=1 "
                f"ad={ad:.6g}p as={as_:.6g}p pd={pd:.6g}u ps={ps:.6g}u"
            )
        return lines

    def spice_lines(self):
        return self.device_lines("M", "D", "G", "S", self.rail)

    # LAYOUT
    def draw(self):
        return draw_row(self, self.columns, [self.gate_x(index) for index in range(self.count)])
