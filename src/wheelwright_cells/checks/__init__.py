import json
import re
from dataclasses import dataclass, field
from pathlib import Path

from wheelwright_cells.checks.centroid import check_centroid, nm_text, offset
from wheelwright_cells.checks.connectivity import LayoutError, Nets, layers_of, read_top
from wheelwright_cells.checks.dummies import check_dummies, check_mim, mim_note
from wheelwright_cells.checks.rings import RING_KINDS, check_rings, ring_layers, ring_note
from wheelwright_cells.kits import KitError

CHECKS = ("dummies", "centroid", "rings")
ROW_KINDS = ("mirror", "pair")
CELL_NAME = re.compile(r"[A-Za-z0-9_]+")
PATTERN = re.compile(r"[A-Gd]+")      # d for a dummy, A to G for the devices of a row


class ManifestError(ValueError):
    pass


@dataclass
class Outcome:
    cell: str
    check: str
    errors: list = field(default_factory=list)
    note: str = ""

    @property
    def passed(self):
        return not self.errors

    def line(self):
        if self.passed:
            return f"pass  {self.check:<8}  {self.cell}: {self.note}"
        return f"FAIL  {self.check:<8}  " + "; ".join(self.errors)


# MANIFEST
def read_manifest(path):
    path = Path(path)
    try:
        text = path.read_text()
    except FileNotFoundError:
        raise ManifestError(f"{path}: no manifest; `wheelwright build` writes it") from None
    except OSError as error:
        raise ManifestError(f"{path}: manifest cannot be read ({error.strerror})") from None
    try:
        manifest = json.loads(text)
    except json.JSONDecodeError as error:
        raise ManifestError(f"{path}: manifest is not JSON ({error})") from None
    if not isinstance(manifest, dict):
        raise ManifestError(f"{path}: manifest is a JSON {type(manifest).__name__}, not an object keyed by cell")
    if not manifest:
        raise ManifestError(f"{path}: manifest names no cell")
    return manifest


def _is_text(value):
    return isinstance(value, str) and value != ""


def _is_int(value):
    return isinstance(value, int) and not isinstance(value, bool)


def entry_errors(name, entry):
    """What is wrong with one manifest entry; an empty list for a well-formed one."""
    if not CELL_NAME.fullmatch(name):
        return [f"{name!r}: cell name is not letters, digits and underscores"]
    if not isinstance(entry, dict):
        return [f"{name}: manifest entry is a {type(entry).__name__}, not an object"]

    errors = [f"{name}: manifest entry lacks {key!r}" for key in ("ports", "rings", "rows") if key not in entry]
    if "ports" in entry and not (isinstance(entry["ports"], list) and all(_is_text(p) for p in entry["ports"])):
        errors.append(f"{name}: 'ports' is not a list of port names")

    rings = entry.get("rings", [])
    if not isinstance(rings, list):
        errors.append(f"{name}: 'rings' is not a list")
        rings = []
    for index, ring in enumerate(rings):
        errors += [f"{name} ring {index}: {problem}" for problem in _ring_errors(ring)]

    rows = entry.get("rows", [])
    if not isinstance(rows, list):
        errors.append(f"{name}: 'rows' is not a list")
        rows = []
    for index, row in enumerate(rows):
        errors += [f"{name} row {index}: {problem}" for problem in _row_errors(row)]

    if "mim" in entry:
        errors += [f"{name} mim: {problem}" for problem in _mim_errors(entry["mim"])]

    if "centroid" in entry:
        pair = entry["centroid"]
        if not (isinstance(pair, dict) and _is_text(pair.get("A")) and _is_text(pair.get("B"))):
            errors.append(f"{name}: 'centroid' is not an object with net names 'A' and 'B'")
        elif pair["A"] == pair["B"]:
            errors.append(f"{name}: 'centroid' names {pair['A']} as both A and B")
    return errors


def _object_errors(record, what, keys):
    """Errors of a record that is not an object or lacks one of keys; none when it can be read."""
    if not isinstance(record, dict):
        return [f"{what} is a {type(record).__name__}, not an object"]
    missing = [key for key in keys if key not in record]
    if missing:
        return [f"{what} lacks {', '.join(repr(key) for key in missing)}"]
    return []


def _box_errors(box, key="box_nm"):
    if not (isinstance(box, list) and len(box) == 4 and all(_is_int(v) for v in box)):
        return [f"{key} {box!r} is not four whole nanometres"]
    if box[2] <= box[0] or box[3] <= box[1]:
        return [f"{key} {box!r} is empty"]
    return []


def _ring_errors(ring):
    shape = _object_errors(ring, "ring", ("kind", "net", "inner_nm", "width_nm", "contact_pitch_nm"))
    if shape:
        return shape

    errors = []
    if ring["kind"] not in RING_KINDS:
        errors.append(f"kind {ring['kind']!r} is not one of {', '.join(RING_KINDS)}")
    if not _is_text(ring["net"]):
        errors.append(f"net {ring['net']!r} is not a net name")
    errors += _box_errors(ring["inner_nm"], "inner_nm")
    for key in ("width_nm", "contact_pitch_nm"):
        if not (_is_int(ring[key]) and ring[key] > 0):
            errors.append(f"{key} {ring[key]!r} is not a positive whole number of nanometres")
    return errors


def _mim_errors(mim):
    shape = _object_errors(mim, "'mim'", ("rail", "rows", "columns", "groups", "units"))
    if shape:
        return shape

    errors = []
    if not _is_text(mim["rail"]):
        errors.append(f"rail {mim['rail']!r} is not a net name")
    for key in ("rows", "columns"):
        if not (_is_int(mim[key]) and mim[key] > 0):
            errors.append(f"{key} {mim[key]!r} is not a positive whole number")

    groups = mim["groups"]
    if not (isinstance(groups, dict) and groups):
        errors.append(f"groups {groups!r} is not an object of groups")
        groups = {}
    for group, plates in groups.items():
        if group == "dummy":
            errors.append("group 'dummy' is reserved for the units on the rail")
        elif not (isinstance(plates, dict) and _is_text(plates.get("top")) and _is_text(plates.get("bottom"))):
            errors.append(f"group {group!r} is not an object with net names 'top' and 'bottom'")

    units = mim["units"]
    if not isinstance(units, list):
        return errors + [f"units {units!r} is not a list"]
    for index, unit in enumerate(units):
        errors += [f"unit {index}: {problem}" for problem in _unit_errors(unit, mim, groups)]
    return errors


def _unit_errors(unit, mim, groups):
    shape = _object_errors(unit, "unit", ("row", "column", "group", "box_nm"))
    if shape:
        return shape

    errors = []
    for key, count in (("row", mim["rows"]), ("column", mim["columns"])):
        if not _is_int(unit[key]):
            errors.append(f"{key} {unit[key]!r} is not a whole number")
        elif _is_int(count) and not 0 <= unit[key] < count:
            errors.append(f"{key} {unit[key]} is outside the {count} {key}s of the array")
    if not (_is_text(unit["group"]) and (unit["group"] == "dummy" or unit["group"] in groups)):
        errors.append(f"group {unit['group']!r} is neither 'dummy' nor a group of the array")
    return errors + _box_errors(unit["box_nm"])


def _row_errors(row):
    shape = _object_errors(row, "row", ("kind", "rail", "box_nm", "pattern"))
    if shape:
        return shape

    errors = []
    if row["kind"] not in ROW_KINDS:
        errors.append(f"kind {row['kind']!r} is not one of {', '.join(ROW_KINDS)}")
    if not _is_text(row["rail"]):
        errors.append(f"rail {row['rail']!r} is not a net name")
    errors += _box_errors(row["box_nm"])
    if not (isinstance(row["pattern"], str) and PATTERN.fullmatch(row["pattern"])):
        errors.append(f"pattern {row['pattern']!r} is not a string of device letters A to G and d")
    return errors


# RUNNING
def check_cell(folder, name, entry, kit):
    """One Outcome per check for one manifest entry; a cell that cannot be read fails every check."""
    def failed(errors, checks=CHECKS):
        return [Outcome(name, check, list(errors)) for check in checks]

    errors = entry_errors(name, entry)
    if errors:
        return failed(errors)

    path = Path(folder) / "gds" / f"{name}.gds"
    try:
        layout, top = read_top(path, name)
        regions = ring_layers(layout, top, kit)
    except (LayoutError, KitError, RuntimeError) as error:
        return failed([f"{name}: {error}"])

    rings = Outcome(name, "rings", check_rings(name, entry["rings"], regions))
    if rings.passed:
        rings.note = ring_note(entry["rings"], regions)

    # Gates and plates need the netlist, which a short or a stray gate can stop; the rings do not.
    rows, mim = entry["rows"], entry.get("mim")
    try:
        nets = Nets(layout, top, layers_of(kit), str(path)) if rows or mim else None
        gates_by_row = [nets.gates(row["box_nm"]) for row in rows]
        plates = nets.plates() if mim else []
    except (LayoutError, KitError, RuntimeError) as error:
        return failed([f"{name}: {error}"], ("dummies", "centroid")) + [rings]

    dummies = Outcome(name, "dummies", check_dummies(name, rows, gates_by_row))
    if mim:
        dummies.errors += check_mim(name, mim, plates)
    notes = []
    if rows:
        count = sum(len(gates) for gates in gates_by_row)
        notes.append(f"{len(rows)} row{'s' if len(rows) > 1 else ''}, {count} gates, dummies at both ends")
    if mim:
        notes.append(mim_note(mim))
    dummies.note = "; ".join(notes) or "rows = [] in the manifest, so there is nothing to check"

    centroid = Outcome(name, "centroid")
    if "centroid" not in entry:
        centroid.note = "no centroid entry in the manifest, so there is nothing to check"
    else:
        gates = [gate for row_gates in gates_by_row for gate in row_gates]
        nets = entry["centroid"]
        centroid.errors = check_centroid(name, gates, nets["A"], nets["B"], kit.grid_nm)
        if centroid.passed:
            dx, dy = offset(gates, nets["A"], nets["B"])
            centroid.note = f"{nets['A']} against {nets['B']}, dx = {nm_text(dx)} nm, dy = {nm_text(dy)} nm"
    return [dummies, centroid, rings]


def check_folder(folder, kit):
    """Outcomes of every check on every cell in folder/manifest.json, in the manifest's order."""
    manifest = read_manifest(Path(folder) / "manifest.json")
    outcomes = []
    for name, entry in manifest.items():
        outcomes += check_cell(folder, name, entry, kit)
    return outcomes
