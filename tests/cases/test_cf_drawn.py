import math
import re
import subprocess
import tomllib
from pathlib import Path

import pytest

from ngspice_run import read_figures
from test_cf_two_port import NETWORK, hand_cf
from wheelwright_cells.benches.loop import spice_number
from wheelwright_cells.blocks.csa import csa_sg13g2
from wheelwright_cells.primitives.mim import MimArray

ROOT = Path(__file__).parents[2]
BIAS = ROOT / "benches/sg13g2/csa_bias.spice"
BENCH = ROOT / "benches/sg13g2/charge.sp"
CONFIG = ROOT / "signoff/csa-sg13g2.toml"
AGREEMENT = 1e-6        # the param is written to six figures of the exact value
MARGIN_PCT = 3          # the rows' allowance beyond the kit's own spread


class ModelError(Exception):
    pass


# KIT'S CMIM VALUES

def section(text, name):
    """Body of one .LIB section of a corner file."""
    found = re.findall(rf"^\.lib\s+{name}\s*$(.*?)^\.endl\s+{name}\s*$", text, re.IGNORECASE | re.MULTILINE | re.DOTALL)
    if len(found) != 1:
        raise ModelError(f"section {name} is found {len(found)} times, not once")
    return found[0]


def product(text):
    """A value written as a product of plain numbers, such as 1.1*1.5E-15."""
    try:
        return math.prod(spice_number(factor.strip()) for factor in text.split("*"))
    except ValueError:
        raise ModelError(f"{text!r} is not a product of numbers") from None


def param(text, name):
    found = re.findall(rf"^\.param\s+{name}\s*=\s*(\S+)\s*$", text, re.IGNORECASE | re.MULTILINE)
    if len(found) != 1:
        raise ModelError(f".param {name} is found {len(found)} times, not once")
    return product(found[0])


def cmim(models_text):
    """CJ (a number or a corner's param name), CJSW, and the scale by which cap_cmim divides w and l."""
    model = re.search(r"^\.model\s+cmim_core\s+C\s*\(([^)]*)\)", models_text, re.IGNORECASE | re.MULTILINE)
    subckt = re.search(r"^\.subckt\s+cap_cmim\b(.*?)^\.ends\b", models_text, re.IGNORECASE | re.MULTILINE | re.DOTALL)
    if not model or not subckt:
        raise ModelError("cmim_core or cap_cmim is missing from the model file")
    values = dict(word.split("=", 1) for word in model.group(1).split() if "=" in word)
    values = {name.upper(): value for name, value in values.items()}
    if "CJ" not in values or "CJSW" not in values:
        raise ModelError(f"cmim_core gives no CJ or CJSW: {model.group(0)}")
    if not re.search(r"\bl\s*=\s*l/sf\b.*\bw\s*=\s*w/sf\b", subckt.group(1)):
        raise ModelError("cap_cmim no longer hands cmim_core w/sf and l/sf")
    return values["CJ"], product(values["CJSW"]), param(subckt.group(1), "sf")


def unit_capacitance(corner_text, models_text, corner, side_m):
    """One square cap_cmim unit at a corner of cornerCAP.lib, in farad."""
    area, edge, scale = cmim(models_text)
    body = section(corner_text, corner)
    area = param(body, area) if re.fullmatch(r"[A-Za-z_]\w*", area) else product(area)
    side = side_m / scale
    return area * side ** 2 + edge * 4 * side


def drawn_cf(capacitors, corner_text, models_text, corner="cap_typ"):
    units = dict(capacitors.groups)["cf"]
    side = capacitors.unit.to("m").magnitude
    return units * unit_capacitance(corner_text, models_text, corner, side)


def agrees(given, drawn):
    return abs(given / drawn - 1) <= AGREEMENT


@pytest.fixture(scope="module")
def kit_texts(models):
    return (models / "models/cornerCAP.lib").read_text(), (models / "models/capacitors_mod.lib").read_text()


def test_param_against_the_generator_and_the_model_file(kit_texts):
    drawn = drawn_cf(csa_sg13g2().capacitors, *kit_texts)
    assert drawn == pytest.approx(499.712e-15, rel=1e-9)
    assert agrees(param(BIAS.read_text(), "cf_drawn"), drawn)


def test_agreement_just_inside_and_just_past(kit_texts):
    drawn = drawn_cf(csa_sg13g2().capacitors, *kit_texts)
    assert agrees(drawn * (1 + 0.9 * AGREEMENT), drawn)
    assert not agrees(drawn * (1 + 1.1 * AGREEMENT), drawn)
    assert not agrees(drawn * (1 - 1.1 * AGREEMENT), drawn)


def test_half_the_units_leaves_the_param(kit_texts):
    capacitors = csa_sg13g2().capacitors
    half = MimArray(capacitors.kit, capacitors.unit, tuple((name, 4 if name == "cf" else count)
                                                          for name, count in capacitors.groups),
                    inward=capacitors.inward)
    drawn = drawn_cf(half, *kit_texts)
    assert drawn == pytest.approx(param(BIAS.read_text(), "cf_drawn") / 2, rel=1e-6)
    assert not agrees(param(BIAS.read_text(), "cf_drawn"), drawn)


@pytest.mark.parametrize("edit, message", [
    (lambda corner, models: (corner, models.replace("CJSW=40E-18", "")), "no CJ or CJSW"),
    (lambda corner, models: (corner, models.replace(".model cmim_core", ".model cmim_other")), "missing"),
    (lambda corner, models: (corner, models.replace("l=l/sf w=w/sf", "l=l w=w")), "w/sf"),
    (lambda corner, models: (corner.replace(".LIB cap_typ\n", ".LIB cap_other\n", 1), models), "cap_typ"),
    (lambda corner, models: (corner.replace(".param cap_carea = 1.5E-15", ".param cap_carea = 1.5E-15x2", 1), models),
     "not a product"),
])
def test_garbled_model_text_fails(kit_texts, edit, message):
    corner, models = edit(*kit_texts)
    assert (corner, models) != kit_texts
    with pytest.raises(ModelError, match=message):
        drawn_cf(csa_sg13g2().capacitors, corner, models)


@pytest.mark.parametrize("text", ["", ".param cf_drawn=\n", ".param cf_drawn=abc\n",
                                  ".param cf_drawn=499.712f\n.param cf_drawn=499.712f\n"])
def test_missing_or_garbled_param_fails(text):
    with pytest.raises(ModelError):
        param(text, "cf_drawn")


# ROWS AGAINST THE KIT'S SPREAD

def rows():
    config = tomllib.loads(CONFIG.read_text())
    return {row["name"]: row for row in config["spec"]}


def test_rows_follow_the_kits_spread(kit_texts):
    corner, _ = kit_texts
    typical = param(section(corner, "cap_typ"), "cap_carea")
    high = 100 * (param(section(corner, "cap_wcs"), "cap_carea") / typical - 1)
    low = 100 * (param(section(corner, "cap_bcs"), "cap_carea") / typical - 1)
    assert high == pytest.approx(10) and low == pytest.approx(-10)

    tt, spread = rows()["cf_drawn"], rows()["cf_drawn_spread"]
    assert tt["figure"] == spread["figure"] == "charge.cf_drawn_error_pct"
    assert (tt["min"], tt["max"], tt["corners"]) == (-MARGIN_PCT, MARGIN_PCT, ["tt"])
    assert spread["min"] == pytest.approx(low - MARGIN_PCT) and spread["max"] == pytest.approx(high + MARGIN_PCT)
    assert "corners" not in spread and "samples" not in spread


# THE DECK'S FIGURE

def deck_run(folder, ngspice, cf, drawn_line):
    """The charge deck's C_F lines and its figure against the drawn value, on the known network."""
    text = BENCH.read_text()
    start = text.index("alter @ileak[acmag] = 1")
    end = text.index("\n", text.index("print cf_drawn_error_pct"))
    csparam = next(line for line in text.splitlines() if line.startswith(".csparam cf_drawn_set"))
    deck = NETWORK.format(cf=cf, measurement=text[start:end]).replace(".control", f"{drawn_line}\n{csparam}\n.control", 1)
    (folder / "run.sp").write_text(deck)
    result = subprocess.run([ngspice, "-b", "run.sp"], cwd=folder, capture_output=True, text=True, timeout=60)
    return result.returncode, result.stdout + result.stderr


@pytest.mark.parametrize("row, side, offset, passes", [
    ("cf_drawn", "max", -0.01, True), ("cf_drawn", "max", 0.01, False),
    ("cf_drawn", "min", 0.01, True), ("cf_drawn", "min", -0.01, False),
    ("cf_drawn_spread", "max", -0.01, True), ("cf_drawn_spread", "max", 0.01, False),
    ("cf_drawn_spread", "min", 0.01, True), ("cf_drawn_spread", "min", -0.01, False),
])
def test_figure_just_inside_and_just_past_each_limit(tmp_path, ngspice, row, side, offset, passes):
    # The network's C_F sits 0.01 % of the drawn value inside or past the limit, and the deck reads it to 0.002 %.
    drawn = 499.712e-15
    limits = rows()[row]
    cf = drawn * (1 + (limits[side] + offset) / 100) - hand_cf(0)
    code, log = deck_run(tmp_path, ngspice, cf, ".param cf_drawn=499.712f")
    assert code == 0, log[-2000:]
    figure = read_figures(log, ["cf_drawn_error_pct"])["cf_drawn_error_pct"]
    assert figure == pytest.approx(limits[side] + offset, abs=0.002)
    assert (limits["min"] <= figure <= limits["max"]) == passes


def test_half_the_units_reads_minus_fifty(tmp_path, ngspice):
    drawn = 499.712e-15
    code, log = deck_run(tmp_path, ngspice, drawn / 2 - hand_cf(0), ".param cf_drawn=499.712f")
    assert code == 0, log[-2000:]
    assert read_figures(log, ["cf_drawn_error_pct"])["cf_drawn_error_pct"] == pytest.approx(-50, abs=0.01)


@pytest.mark.parametrize("drawn_line", ["", ".param cf_drawn=0", ".param cf_drawn=-499.712f", ".param cf_drawn=abc"])
def test_deck_stops_without_a_drawn_value(tmp_path, ngspice, drawn_line):
    code, log = deck_run(tmp_path, ngspice, 499.712e-15, drawn_line)
    assert code != 0
    with pytest.raises(ValueError, match="missing"):
        read_figures(log, ["cf_drawn_error_pct"])
