import argparse
import json
import sys
from pathlib import Path

from wheelwright_cells import lef
from wheelwright_cells.layout import new_layout, write_cell
from wheelwright_cells.blocks.csa import BLOCKS
from wheelwright_cells.testcells import TEST_CELLS


def write_views(out, cell, spice):
    """GDS, SPICE and LEF of one drawn cell, and its manifest entry for the layout checks."""
    sketch = cell.draw()
    layout = new_layout()
    write_cell(layout, cell.name, sketch, cell.kit, cell.ports)
    layout.write(str(out / "gds" / f"{cell.name}.gds"))
    (out / "spice" / f"{cell.name}.spice").write_text(spice)
    (out / "lef" / f"{cell.name}.lef").write_text(lef.macro(cell.name, sketch, cell.ports))
    entry = {
        "ports": list(cell.ports),
        "rings": [ring.as_dict() for ring in sketch.rings],
        "rows": [row.as_dict() for row in sketch.rows],
    }
    if getattr(cell, "centroid", None):
        entry["centroid"] = dict(cell.centroid)
    if len(sketch.arrays) > 1:
        raise ValueError(f"{cell.name}: the manifest holds one MIM array a cell, not {len(sketch.arrays)}")
    if sketch.arrays:
        entry["mim"] = sketch.arrays[0].as_dict()
    return entry


def build_kit(kit_name, root):
    out = Path(root) / kit_name
    for folder in ("gds", "spice", "lef"):
        (out / folder).mkdir(parents=True, exist_ok=True)

    manifest = {}
    for cell in TEST_CELLS[kit_name]():
        manifest[cell.name] = write_views(out, cell, cell.spice())
    for make in BLOCKS.get(kit_name, []):
        block = make()
        manifest[block.name] = write_views(out, block, block.spice())
    (out / "manifest.json").write_text(json.dumps(manifest, indent=1, sort_keys=True) + "\n")
    return sorted(manifest)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="wheelwright")
    commands = parser.add_subparsers(dest="command", required=True)
    build = commands.add_parser("build", help="write every view of every test cell under build/<kit>/")
    build.add_argument("--kit", action="append", choices=sorted(TEST_CELLS))
    build.add_argument("--out", default="build")
    args = parser.parse_args(argv)

    for kit_name in args.kit or sorted(TEST_CELLS):
        names = build_kit(kit_name, args.out)
        print(f"{kit_name}: {len(names)} cells under {args.out}/{kit_name}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
