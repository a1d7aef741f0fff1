import subprocess
from pathlib import Path

import pytest

from ngspice_run import GUESSES, committed, read_figures, run_deck
from wheelwright_cells.benches import loop
from wheelwright_cells.benches.loop import BenchError

ROOT = Path(__file__).parents[2]
BENCHES = "benches/sg13g2"
FAULTS = ROOT / "tests/faults"


def header_lines(models):
    return [f".lib {models}/models/cornerCAP.lib cap_typ", f".lib {models}/models/cornerRES.lib res_typ",
            ".param irst_nominal=25n", f".include {GUESSES}"]


def patched(folder, bench, fault):
    """A copy of a bench with one of the deliberate test bugs applied."""
    copy = folder / "copy"
    (copy / BENCHES).mkdir(parents=True)
    (copy / BENCHES / bench).write_text((ROOT / BENCHES / bench).read_text())
    result = subprocess.run(["patch", "-p1", "-d", str(copy)], input=(FAULTS / fault).read_text(),
                            capture_output=True, text=True)
    assert result.returncode == 0, result.stdout + result.stderr
    return (copy / BENCHES / bench).read_text()


# DECKS

def test_startup_with_its_operating_point_at_zero_supply_fails(tmp_path, models, ngspice):
    deck = patched(tmp_path, "startup.sp", "startup_op_at_zero.patch")
    assert "Vdd vdd 0 pwl(0 0 1u {vdd})" in deck
    code, log = run_deck(tmp_path / "run", deck, models, ngspice, [committed("csa")], extra=header_lines(models))
    assert code != 0
    assert "error: VDD is off its set level at the operating point" in log
    assert read_figures(log, ["vdd_op"])["vdd_op"] == pytest.approx(0, abs=1e-9)
    assert "settled =" not in log


def test_supply_without_an_operating_point_fails(tmp_path, models, ngspice):
    deck = patched(tmp_path, "supply.sp", "supply_no_operating_point.patch")
    assert "Btrap" in deck
    code, log = run_deck(tmp_path / "run", deck, models, ngspice, [committed("csa")], extra=header_lines(models))
    assert code != 0
    assert "Transient op started" not in log
    assert "error: VDD is off its set level at the operating point" in log
    assert "idd_ua" not in log


def test_supply_bench_holds_vdd(tmp_path, models, ngspice):
    deck = (ROOT / BENCHES / "supply.sp").read_text()
    code, log = run_deck(tmp_path / "run", deck, models, ngspice, [committed("csa")], extra=header_lines(models))
    assert code == 0, log[-2000:]
    figures = read_figures(log, ["vdd_op", "idd_ua"])
    assert figures["vdd_op"] == pytest.approx(1.2, abs=1e-9)


# PYTHON BENCHES

def printed(value):
    return f"ibias_pin_v = 0.5\nvdd_at_op = {value}\nvdd_at_op_leak = 1.2\n"


@pytest.mark.parametrize("value", ["1.2", "1.2009", "1.1991"])
def test_supply_inside_the_tolerance_passes(value):
    assert loop.check_supply(printed(value), 1.2) == pytest.approx(float(value))


@pytest.mark.parametrize("value", ["1.2011", "1.1989", "0", "-1.2"])
def test_supply_past_the_tolerance_fails(value):
    with pytest.raises(BenchError, match="not 1.2 V"):
        loop.check_supply(printed(value), 1.2)


@pytest.mark.parametrize("value, holds", [("1.2000009", True), ("1.1999991", True), ("1.2000011", False), ("1.1999989", False)])
def test_servo_bench_tolerance_of_one_microvolt(value, holds):
    if holds:
        assert loop.check_supply(printed(value), 1.2, tolerance=1e-6) == pytest.approx(float(value))
    else:
        with pytest.raises(BenchError, match="not 1.2 V"):
            loop.check_supply(printed(value), 1.2, tolerance=1e-6)


@pytest.mark.parametrize("log", [
    "ibias_pin_v = 0.5\n",                                  # missing
    printed("1.2V"),                                         # garbled
    printed("nan"),
    printed("1.2") + "vdd_at_op = 1.2\n",                    # printed twice
])
def test_unread_supply_fails(log):
    with pytest.raises(BenchError, match="not read"):
        loop.check_supply(log, 1.2)


def test_supply_of_the_leakage_pass_is_its_own(tmp_path):
    log = printed("1.2").replace("vdd_at_op_leak = 1.2", "vdd_at_op_leak = 0")
    loop.check_supply(log, 1.2)
    with pytest.raises(BenchError, match="with leakage"):
        loop.check_supply(log, 1.2, "_leak")


@pytest.mark.parametrize("text", ["", "1.2 V", "twelve"])
def test_garbled_supply_level_fails(text):
    with pytest.raises(BenchError):
        loop.supply_level({"SIGNOFF_VDD": text})


def test_supply_level_reads_a_suffix():
    assert loop.supply_level({"SIGNOFF_VDD": "1200m"}) == pytest.approx(1.2)


# FIRST GUESSES
def test_first_guess_sets_the_filter_ends_the_release_and_the_servo():
    netlist = loop.parse_netlist(committed("csa"), "csa")
    guesses = loop.first_guess(netlist.cell)
    assert guesses == {"bn": loop.FILTER_GUESS_V, "bnf": loop.FILTER_GUESS_V, "g": 0.0, "S": 0.3}
    assert loop.nodesets(guesses) == [".nodeset v(xdut.bn)=0.33", ".nodeset v(xdut.bnf)=0.33", ".nodeset v(xdut.g)=0",
                                      ".nodeset v(xdut.s)=0.3"]


def test_first_guess_without_a_filter_or_servo_is_empty():
    text = ".subckt amp VDD VSS IN OUT\nXM1 OUT IN VSS VSS sg13_lv_nmos w=1u l=1u ng=1\n.ends\n"
    assert loop.first_guess(loop.parse_netlist(text, "amp").cell) == {}
