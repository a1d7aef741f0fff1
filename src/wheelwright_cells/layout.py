from dataclasses import dataclass, field

import klayout.db as kdb


def box(x0, y0, x1, y1):
    return kdb.Box(min(x0, x1), min(y0, y1), max(x0, x1), max(y0, y1))


@dataclass
class Pin:
    net: str
    box: kdb.Box


@dataclass
class Sketch:
    """Shapes in nanometres by layer name, with the pins and rings that a cell exposes."""

    regions: dict = field(default_factory=dict)
    pins: list = field(default_factory=list)
    rings: list = field(default_factory=list)
    rows: list = field(default_factory=list)     # mirror and pair rows, for the layout checks
    ties: list = field(default_factory=list)     # (box, side) Metal1 that the guard ring must reach
    arrays: list = field(default_factory=list)   # MIM arrays, for the dummy-ring check
    landings: list = field(default_factory=list)  # (port, layer, box) where a via up to a block's wiring may land

    def add(self, layer, shape):
        self.regions.setdefault(layer, kdb.Region()).insert(shape)

    def region(self, layer):
        return self.regions.get(layer, kdb.Region()).dup()

    def pin(self, net, shape):
        self.pins.append(Pin(net, shape))

    def merge(self, other, dx=0, dy=0):
        move = kdb.Trans(dx, dy)
        for layer, region in other.regions.items():
            self.regions.setdefault(layer, kdb.Region()).insert(region.transformed(move))
        self.pins += [Pin(p.net, p.box.transformed(move)) for p in other.pins]
        self.rings += [ring.moved(dx, dy) for ring in other.rings]
        self.rows += [row.moved(dx, dy) for row in other.rows]
        self.ties += [(shape.transformed(move), side) for shape, side in other.ties]
        self.arrays += [array.moved(dx, dy) for array in other.arrays]
        self.landings += [(port, layer, shape.transformed(move)) for port, layer, shape in other.landings]

    def bbox(self, layers=None):
        total = kdb.Box()
        for layer, region in self.regions.items():
            if layers is None or layer in layers:
                total += region.bbox()
        return total

    def moved(self, dx, dy):
        copy = Sketch()
        copy.merge(self, dx, dy)
        return copy

    def pins_of(self, net):
        return [p.box for p in self.pins if p.net == net]


def write_cell(layout, name, sketch, kit, ports):
    """Flat top cell with every port labelled on the kit's Metal1 pin and text layers."""
    cell = layout.create_cell(name)
    for layer, region in sketch.regions.items():
        index = layout.layer(*kit.layer(layer))
        cell.shapes(index).insert(region.merged())

    pin_layer = layout.layer(*kit.layer("Metal1.pin"))
    text_layer = layout.layer(*kit.layer("Metal1.text"))
    for port in ports:
        shapes = sketch.pins_of(port)
        if not shapes:
            raise ValueError(f"{name}: port {port} has no pin shape")
        for shape in shapes:
            cell.shapes(pin_layer).insert(shape)
        anchor = shapes[0].center()
        cell.shapes(text_layer).insert(kdb.Text(port, kdb.Trans(anchor.x, anchor.y)))
    return cell


def new_layout():
    layout = kdb.Layout()
    layout.dbu = 0.001
    return layout
