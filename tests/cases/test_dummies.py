import dataclasses
import json
import random

import pytest

from drawn import RAIL, Drawing, draw_row, entry, mim_cell, pair_cell, pattern_row, run_checks, write_folder
from wheelwright_cells.checks import check_folder
from wheelwright_cells.checks.connectivity import Gate, LayoutError, Nets, layers_of, read_rows, read_top
from wheelwright_cells.checks.dummies import check_dummies, check_mim, check_row


def gate(x, net, left, right):
    return Gate.of_box(x, 0, x + 500, 2000, net, left, right)


def dummy(x):
    return gate(x, RAIL, RAIL, RAIL)


def read(drawing, tmp_path, boxes):
    return read_rows(drawing.write(tmp_path / "row.gds"), drawing.kit, boxes)


# RULES ON GATE RECORDS
def test_clean_records_pass():
    gates = [dummy(0), gate(1000, "GA", RAIL, "S"), gate(2000, "GB", "S", "DB"), dummy(3000)]
    assert check_row("cell", 0, RAIL, gates, "dABd") == []


def test_missing_left_dummy():
    gates = [gate(0, "GA", "S", "DA"), gate(1000, "GB", "DA", RAIL), dummy(2000)]
    errors = check_row("cell", 0, RAIL, gates)
    assert len(errors) == 1
    assert "cell row 0: left end" in errors[0] and "dummy" in errors[0] and "x = 0.250 um" in errors[0]


def test_missing_right_dummy():
    gates = [dummy(0), gate(1000, "GA", RAIL, "DA"), gate(2000, "GB", "DA", "S")]
    errors = check_row("cell", 3, RAIL, gates)
    assert len(errors) == 1
    assert "cell row 3: right end" in errors[0] and "dummy" in errors[0] and "x = 2.250 um" in errors[0]


def test_both_ends_missing():
    gates = [gate(0, "GA", "S", "DA"), gate(1000, "GB", "DA", "S")]
    errors = check_row("cell", 0, RAIL, gates)
    assert [e.split(":")[1].split()[0] for e in errors] == ["left", "right"]


@pytest.mark.parametrize("left, right", [("S", RAIL), (RAIL, "S")])
def test_end_dummy_sharing_a_signal(left, right):
    errors = check_row("cell", 0, RAIL, [gate(0, RAIL, left, right), gate(1000, "GA", RAIL, "S"), dummy(2000)])
    assert len(errors) == 1 and "left end" in errors[0] and "not a dummy" in errors[0]


def test_inner_dummy_sharing_a_signal():
    gates = [dummy(0), gate(1000, RAIL, RAIL, "DA"), gate(2000, "GA", "DA", RAIL), dummy(3000)]
    errors = check_row("cell", 1, RAIL, gates)
    assert len(errors) == 1
    assert "dummy at x = 1.250 um" in errors[0] and "shares diffusion with DA" in errors[0]


def test_unlabelled_end_gate():
    errors = check_row("cell", 0, RAIL, [gate(0, None, RAIL, RAIL), dummy(1000)])
    assert len(errors) == 1 and "unlabelled" in errors[0]


def test_empty_row():
    assert "no gate" in check_row("cell", 0, RAIL, [])[0]


def test_pattern_disagrees():
    gates = [dummy(0), gate(1000, "GA", RAIL, "S"), dummy(2000)]
    assert check_row("cell", 0, RAIL, gates, "dAd") == []
    assert "3 gates drawn, where the pattern dAAd has 4" in check_row("cell", 0, RAIL, gates, "dAAd")[0]
    assert "dummy gates at positions [0, 2]" in check_row("cell", 0, RAIL, gates, "ddA")[0]


@pytest.mark.parametrize("bad", [0, 2])
def test_bad_row_among_good_ones(bad):
    good = [dummy(0), gate(1000, "GA", RAIL, "S"), dummy(2000)]
    rows = [{"rail": RAIL, "pattern": "dAd"}] * 3
    gates_by_row = [good] * 3
    gates_by_row[bad] = good[:-1]
    errors = check_dummies("cell", rows, gates_by_row)
    assert any(f"row {bad}: right end" in e for e in errors)
    assert all(f"row {bad}" in e for e in errors)


# DRAWN ROWS
def test_drawn_row_reads_and_passes(kit, tmp_path):
    drawing = Drawing(kit)
    box = pattern_row(drawing, "dABBAd")
    [gates] = read(drawing, tmp_path, [box])
    assert [g.gate for g in gates] == [RAIL, "GA", "GB", "GB", "GA", RAIL]
    assert [(g.left, g.right) for g in gates[1:3]] == [(RAIL, "S"), ("S", "DB")]
    assert check_row("synthetic", 0, RAIL, gates, "dABBAd") == []


@pytest.mark.parametrize("pattern, end", [("ABBAd", "left"), ("dABBA", "right")])
def test_drawn_row_without_an_end_dummy(kit, tmp_path, pattern, end):
    drawing = Drawing(kit)
    [gates] = read(drawing, tmp_path, [pattern_row(drawing, pattern)])
    errors = check_row("synthetic", 0, RAIL, gates, pattern)
    assert len(errors) == 1 and f"{end} end" in errors[0] and "dummy" in errors[0]


def test_drawn_dummy_on_a_signal_column(kit, tmp_path):
    drawing = Drawing(kit)
    box = draw_row(drawing, [RAIL, "GA", "GB", RAIL], [RAIL, "S", "DA", RAIL, RAIL])
    [gates] = read(drawing, tmp_path, [box])
    errors = check_row("synthetic", 0, RAIL, gates)
    assert len(errors) == 1 and "left end" in errors[0] and "diffusion VSS | S" in errors[0]


def test_two_rows_read_apart(kit, tmp_path):
    drawing = Drawing(kit)
    boxes = [pattern_row(drawing, "dABBAd"), pattern_row(drawing, "dBAABd", y=4000)]
    lower, upper = read(drawing, tmp_path, boxes)
    assert [g.gate for g in upper] == [RAIL, "GB", "GA", "GA", "GB", RAIL]
    assert {g.box[1] for g in lower} == {0} and {g.box[1] for g in upper} == {4000}


# CONNECTIVITY
@pytest.mark.parametrize("text_layer", ["Metal1.text", "Metal2.text"])
def test_labels_reach_through_metal2(kit, tmp_path, text_layer):
    # Two gates whose pads carry no label of their own, joined on Metal2 to a pad off the row.
    drawing = Drawing(kit)
    box = draw_row(drawing, [None, None], [RAIL, "S", RAIL])
    for x in (500 + 250, 1500 + 250):
        drawing.add("Via1", x - 95, 2350 - 95, x + 95, 2350 + 95)
    drawing.add("Metal2", 500, 2200, 2000, 2500)
    drawing.add("Metal2", 1900, 2200, 2000, 4000)
    drawing.add("Via1", 1855, 3805, 2045, 3995)
    drawing.contact(1950, 3900, cut=False)
    drawing.label(text_layer, "GA", 1950, 3900)
    [gates] = read(drawing, tmp_path, [box])
    assert [g.gate for g in gates] == ["GA", "GA"]


def test_short_between_labels(kit, tmp_path):
    drawing = Drawing(kit)
    box = draw_row(drawing, ["GA"], ["S", "DA"])
    drawing.add("Metal1", 120, 900, 1380, 1100)
    with pytest.raises(LayoutError, match="labels DA and S, a short"):
        read(drawing, tmp_path, [box])


def test_gate_at_an_island_end(kit, tmp_path):
    drawing = Drawing(kit)
    box = draw_row(drawing, ["GA"], ["S", "DA"])
    drawing.add("GatPoly", 1300, -180, 1700, 2600)
    with pytest.raises(LayoutError, match="no diffusion on its right"):
        read(drawing, tmp_path, [box])


def test_gate_outside_every_row_is_not_read(kit, tmp_path):
    drawing = Drawing(kit)
    box = pattern_row(drawing, "dAd")
    stray = draw_row(drawing, ["G"], ["S", "D"], y=6000)
    drawing.add("GatPoly", 1300, 5820, 1700, 8600)
    [gates] = read(drawing, tmp_path, [box])
    assert len(gates) == 3
    with pytest.raises(LayoutError, match="no diffusion on its right"):
        read(drawing, tmp_path, [stray])


# COMMAND LINE
def test_command_line_passes_a_clean_folder(kit, tmp_path):
    folder = tmp_path / "sg13g2"
    cascode = Drawing(kit, "cascode")
    draw_row(cascode, ["G", "GC"], ["S", "X", "D"])
    plain = entry([])
    write_folder(folder, {"pair": pair_cell(kit, name="pair"), "cascode": (cascode, plain)})
    code, output = run_checks(folder)
    assert code == 0, output
    assert "pass  dummies   cascode: rows = [] in the manifest" in output
    assert "pass  centroid  pair: GA against GB, dx = 0 nm, dy = 0 nm" in output
    assert "6 of 6 checks pass" in output


@pytest.mark.parametrize("order", [("bad", "good"), ("good", "bad")])
def test_command_line_fails_one_bad_cell(kit, tmp_path, order):
    made = {"good": pair_cell(kit, name="good"), "bad": pair_cell(kit, "dABBA", name="bad")}
    code, output = run_checks(write_folder(tmp_path / "sg13g2", {name: made[name] for name in order}))
    assert code == 1
    assert "FAIL  dummies   bad row 0: right end gate" in output
    assert "pass  dummies   good" in output
    assert "5 of 6 checks pass" in output


def test_command_line_without_manifest(tmp_path):
    (tmp_path / "sg13g2").mkdir()
    code, output = run_checks(tmp_path / "sg13g2")
    assert code == 1 and "no manifest" in output


def test_command_line_with_garbled_manifest(tmp_path):
    folder = tmp_path / "sg13g2"
    folder.mkdir()
    (folder / "manifest.json").write_text('{"pair": {"ports": [')
    code, output = run_checks(folder)
    assert code == 1 and "manifest is not JSON" in output


@pytest.mark.parametrize("key", ["ports", "rings", "rows"])
def test_command_line_with_a_key_missing(kit, tmp_path, key):
    drawing, value = pair_cell(kit, name="pair")
    del value[key]
    code, output = run_checks(write_folder(tmp_path / "sg13g2", {"pair": (drawing, value)}))
    assert code == 1 and f"pair: manifest entry lacks '{key}'" in output
    assert "pass" not in output.split("checks pass")[0]


@pytest.mark.parametrize("change, message", [
    (lambda v: v["rows"][0].pop("rail"), "row lacks 'rail'"),
    (lambda v: v["rows"][0].update(box_nm=[0, 0, 100]), "is not four whole nanometres"),
    (lambda v: v["rows"][0].update(box_nm=[0, 0, 100.5, 200]), "is not four whole nanometres"),
    (lambda v: v["rows"][0].update(kind="tail"), "kind 'tail'"),
    (lambda v: v["rows"][0].update(pattern="dAXd"), "is not a string of device letters A to G and d"),
    (lambda v: v.update(rows={}), "'rows' is not a list"),
    (lambda v: v.update(centroid={"A": "GA"}), "'centroid' is not an object"),
])
def test_command_line_with_a_wrong_type(kit, tmp_path, change, message):
    drawing, value = pair_cell(kit, name="pair")
    change(value)
    code, output = run_checks(write_folder(tmp_path / "sg13g2", {"pair": (drawing, value)}))
    assert code == 1 and message in output


def test_command_line_with_gds_missing(kit, tmp_path):
    _, value = pair_cell(kit, name="pair")
    code, output = run_checks(write_folder(tmp_path / "sg13g2", {"pair": (None, value)}))
    assert code == 1 and "pair.gds: no such GDS" in output


def test_command_line_with_garbled_gds(kit, tmp_path):
    _, value = pair_cell(kit, name="pair")
    folder = write_folder(tmp_path / "sg13g2", {"pair": (None, value)})
    (folder / "gds").mkdir()
    (folder / "gds" / "pair.gds").write_bytes(random.Random(7).randbytes(4096))
    code, output = run_checks(folder)
    assert code == 1 and "klayout cannot read it" in output


def test_command_line_with_two_top_cells(kit, tmp_path):
    drawing, value = pair_cell(kit, name="pair")
    drawing.layout.create_cell("stray")
    code, output = run_checks(write_folder(tmp_path / "sg13g2", {"pair": (drawing, value)}))
    assert code == 1 and "2 top cells" in output


def test_command_line_with_empty_manifest(tmp_path):
    folder = tmp_path / "sg13g2"
    folder.mkdir()
    (folder / "manifest.json").write_text("{}")
    code, output = run_checks(folder)
    assert code == 1 and "names no cell" in output


# MIM ARRAYS
def plates_of(drawing, tmp_path, kit=None):
    kit = kit or drawing.kit
    layout, top = read_top(drawing.write(tmp_path / "mim.gds"))
    return Nets(layout, top, layers_of(kit), "mim.gds").plates()


def mim_errors(tmp_path, drawing, value):
    return check_mim("mim", value["mim"], plates_of(drawing, tmp_path))


def test_clean_mim_array_passes(kit, tmp_path):
    drawing, value = mim_cell(kit)
    plates = plates_of(drawing, tmp_path)
    assert len(plates) == 9
    assert {(plate.top, plate.bottom) for plate in plates} == {(RAIL, RAIL), ("CF_T", "CF_B")}
    assert check_mim("mim", value["mim"], plates) == []


def test_clean_mim_array_through_the_command_line(kit, tmp_path):
    code, output = run_checks(write_folder(tmp_path / "sg13g2", {"mim": mim_cell(kit)}))
    assert code == 0, output
    assert "pass  dummies   mim: 3 x 3 MIM units, the 8 on the outer ring dummies with both plates on VSS" in output


def test_two_groups_inside_a_larger_ring(kit, tmp_path):
    drawing, value = mim_cell(kit, ("dddd", "dcid", "dccd", "dddd"))
    assert mim_errors(tmp_path, drawing, value) == []


@pytest.mark.parametrize("plan, place", [(("dcd", "dcd", "ddd"), (0, 1)), (("ddd", "dcc", "ddd"), (1, 2))])
def test_ring_unit_not_a_dummy(kit, tmp_path, plan, place):
    drawing, value = mim_cell(kit, plan)
    errors = mim_errors(tmp_path, drawing, value)
    assert errors == [f"mim MIM array: unit at row {place[0]}, column {place[1]} is on the outer ring "
                      "but in group cf, not a dummy"]


@pytest.mark.parametrize("nets, named", [
    (("CF_T", RAIL), "top plate on CF_T and its bottom plate on VSS"),
    ((RAIL, "CF_B"), "top plate on VSS and its bottom plate on CF_B"),
    ((None, RAIL), "top plate on an unlabelled net"),
])
def test_dummy_plate_off_the_rail(kit, tmp_path, nets, named):
    drawing, value = mim_cell(kit, nets={(2, 1): nets})
    errors = mim_errors(tmp_path, drawing, value)
    assert len(errors) == 1
    assert errors[0].startswith("mim MIM array: unit at row 2, column 1 is a dummy with its ")
    assert named in errors[0] and errors[0].endswith("where both must be on VSS")


def test_dummy_without_metal5(kit, tmp_path):
    drawing, value = mim_cell(kit, bare={(0, 0)})
    errors = mim_errors(tmp_path, drawing, value)
    assert errors == ["mim MIM array: unit at row 0, column 0 has no Metal5 under the centre of its MIM shape, "
                      "so it has no bottom plate"]


@pytest.mark.parametrize("place", [(0, 2), (2, 0)])
def test_ring_unit_missing(kit, tmp_path, place):
    drawing, value = mim_cell(kit, skip={place})
    value["mim"]["units"] = [u for u in value["mim"]["units"] if (u["row"], u["column"]) != place]
    errors = mim_errors(tmp_path, drawing, value)
    assert errors == [f"mim MIM array: no unit at row {place[0]}, column {place[1]}, on the outer ring, where a dummy must be"]


def test_inner_unit_missing(kit, tmp_path):
    drawing, value = mim_cell(kit, skip={(1, 1)})
    value["mim"]["units"] = [u for u in value["mim"]["units"] if u["group"] == "dummy"]
    errors = mim_errors(tmp_path, drawing, value)
    assert errors == ["mim MIM array: no unit at row 1, column 1, so the 3 x 3 grid is incomplete"]


def test_ring_unit_listed_but_not_drawn(kit, tmp_path):
    drawing, value = mim_cell(kit, skip={(0, 1)})
    errors = mim_errors(tmp_path, drawing, value)
    assert errors == ["mim MIM array: unit at row 0, column 1 has no MIM shape at its box_nm, "
                      "x = 12.000 to 18.000 um, y = 2.000 to 8.000 um"]


def test_unit_listed_twice(kit, tmp_path):
    drawing, value = mim_cell(kit)
    value["mim"]["units"].append(dict(value["mim"]["units"][0]))
    assert mim_errors(tmp_path, drawing, value) == ["mim MIM array: row 0, column 0 is listed twice"]


def test_unlisted_mim_shape(kit, tmp_path):
    drawing, value = mim_cell(kit)
    drawing.add("MIM", 32000, 2000, 38000, 8000)
    errors = mim_errors(tmp_path, drawing, value)
    assert errors == ["mim MIM array: MIM shape at x = 35.000 um, y = 5.000 um is not a listed unit"]


@pytest.mark.parametrize("dx", [5, -5])
def test_mim_shape_one_grid_step_off(kit, tmp_path, dx):
    drawing, value = mim_cell(kit)
    unit = value["mim"]["units"][4]
    unit["box_nm"] = [unit["box_nm"][0] + dx, unit["box_nm"][1], unit["box_nm"][2] + dx, unit["box_nm"][3]]
    errors = mim_errors(tmp_path, drawing, value)
    assert len(errors) == 2
    assert "unit at row 1, column 1 has no MIM shape at its box_nm" in errors[0]
    assert "MIM shape at x = 15.000 um, y = 15.000 um is not a listed unit" in errors[1]


def test_top_plate_label_on_topmetal1(kit, tmp_path):
    # A kit with a TopMetal1 text layer names a plate from there; the SG13G2 record has none today.
    wider = dataclasses.replace(kit, layers={**kit.layers, "TopMetal1.text": (126, 25)})
    drawing, value = mim_cell(kit, nets={(0, 0): (None, RAIL)})
    drawing.kit = wider
    drawing.label("TopMetal1.text", RAIL, 5000, 5000)
    assert check_mim("mim", value["mim"], plates_of(drawing, tmp_path, wider)) == []
    assert "top plate on an unlabelled net" in check_mim("mim", value["mim"], plates_of(drawing, tmp_path, kit))[0]


def test_short_between_plates(kit, tmp_path):
    drawing, value = mim_cell(kit)
    drawing.add("Metal3", 19000, 17000, 19600, 22600)
    with pytest.raises(LayoutError, match="labels CF_T and VSS, a short"):
        plates_of(drawing, tmp_path)


def test_bad_mim_array_through_the_command_line(kit, tmp_path):
    made = {"good": mim_cell(kit, name="good"), "bad": mim_cell(kit, ("dcd", "dcd", "ddd"), name="bad")}
    code, output = run_checks(write_folder(tmp_path / "sg13g2", made))
    assert code == 1
    assert "FAIL  dummies   bad MIM array: unit at row 0, column 1 is on the outer ring" in output
    assert "pass  dummies   good: 3 x 3 MIM units" in output
    assert "5 of 6 checks pass" in output


@pytest.mark.parametrize("change, message", [
    (lambda m: m.pop("units"), "mim: 'mim' lacks 'units'"),
    (lambda m: m.pop("rail"), "mim: 'mim' lacks 'rail'"),
    (lambda m: m.update(rows="3"), "rows '3' is not a positive whole number"),
    (lambda m: m.update(columns=0), "columns 0 is not a positive whole number"),
    (lambda m: m.update(rail=5), "rail 5 is not a net name"),
    (lambda m: m.update(groups=[]), "groups [] is not an object of groups"),
    (lambda m: m["groups"].update(cf={"top": "CF_T"}), "group 'cf' is not an object with net names 'top' and 'bottom'"),
    (lambda m: m["groups"].update(dummy={"top": "A", "bottom": "B"}), "group 'dummy' is reserved"),
    (lambda m: m.update(units={}), "units {} is not a list"),
    (lambda m: m["units"][0].pop("box_nm"), "unit 0: unit lacks 'box_nm'"),
    (lambda m: m["units"][0].update(row=3), "unit 0: row 3 is outside the 3 rows of the array"),
    (lambda m: m["units"][0].update(column=1.0), "unit 0: column 1.0 is not a whole number"),
    (lambda m: m["units"][0].update(group="cx"), "unit 0: group 'cx' is neither 'dummy' nor a group of the array"),
    (lambda m: m["units"][0].update(group=["cf"]), "unit 0: group ['cf'] is neither 'dummy' nor a group of the array"),
    (lambda m: m["units"][0].update(box_nm=[0, 0, 10]), "unit 0: box_nm [0, 0, 10] is not four whole nanometres"),
])
def test_command_line_with_a_bad_mim_entry(kit, tmp_path, change, message):
    drawing, value = mim_cell(kit)
    change(value["mim"])
    code, output = run_checks(write_folder(tmp_path / "sg13g2", {"mim": (drawing, value)}))
    assert code == 1 and message in output, output
    assert "pass" not in output.split("checks pass")[0]


def test_command_line_with_mim_not_an_object(kit, tmp_path):
    drawing, value = mim_cell(kit)
    value["mim"] = []
    code, output = run_checks(write_folder(tmp_path / "sg13g2", {"mim": (drawing, value)}))
    assert code == 1 and "'mim' is a list, not an object" in output


# BUILT CELLS
def test_built_cells_pass(built, kit):
    manifest = json.loads((built / "manifest.json").read_text())
    assert any("centroid" in value for value in manifest.values())
    assert any(row["kind"] == "mirror" for value in manifest.values() for row in value.get("rows", []))
    assert any("mim" in value for value in manifest.values())
    failures = [outcome.line() for outcome in check_folder(built, kit) if not outcome.passed]
    assert failures == []
    code, output = run_checks(built)
    assert code == 0, output
