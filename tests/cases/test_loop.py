import importlib.util
import re
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from command_bench import environment, header, run_bench
from ngspice_run import read_figures, simulate
from wheelwright_cells.benches import loop

ROOT = Path(__file__).parents[2]
CASES = Path(__file__).parent
MODULE = ROOT / "src/wheelwright_cells/benches/loop.py"
SUPPLY = ROOT / "benches/sg13g2/supply.sp"
SINKS = ["ibias_v", "ibias_ua", "irst_v", "irst_na"]
LOOP = ["gain_db", "phase_margin_deg", "unity_mhz"]
MIDDLEBROOK = ["middlebrook_gain_db", "middlebrook_phase_margin_deg", "middlebrook_unity_mhz"]

# The reset replica of the case amplifier, narrowed until the IRST pin sits near 0.04 V.
REPLICA = "XREP IRST IRST R VDD sg13_lv_pmos w=1u l=1u ng=1"
STARVED_REPLICA = "XREP IRST IRST R VDD sg13_lv_pmos w=0.15u l=20u ng=1"

HALF_GAIN_PATCH = """\
Deliberate test bug: the Tian probe's formula returns half the loop gain, 6 dB low
at every frequency. Applied to a copy of the module in the test's own folder, where
the Middlebrook double injection at the same break must disagree with it.
--- a/loop.py
+++ b/loop.py
@@ -513,7 +513,7 @@
     v1, i1 = voltage_run
     v2, i2 = current_run
     u = 2 * (i1 * v2 - v1 * i2) + v1 + i2
-    return -1 / (1 - 1 / u)
+    return -0.5 / (1 - 1 / u)
 
 
 def middlebrook_gain(voltage_run, current_run):
"""

# The rule of the architecture on a netlist written for it: a replica whose source is on OUT,
# a sense gate on OUT and a capacitor plate on OUT.
RULE = """\
.subckt rule VDD VSS IN OUT INJ IBIAS IRST
XCASN OUT GC X VSS sg13_lv_nmos w=2u l=0.5u
XCASP OUT BP Y VDD sg13_lv_pmos w=4u l=1u
XREP RG RG OUT VDD sg13_lv_pmos w=1u l=1u
XRST IN RG OUT VDD sg13_lv_pmos w=0.5u l=10u
XCF1 IN OUT cap_cmim w=6.4u l=6.4u
XSENSE SD OUT ST VSS sg13_lv_nmos w=1u l=1u
XPLATE OUT VSS cap_cmim w=6.4u l=6.4u
.ends rule
"""


def case(name):
    return (CASES / f"{name}.spice").read_text()


def names(elements):
    return {e.name for e in elements}


# SPLIT

def test_servo_sense_goes_to_the_feedback_side():
    split = loop.split_output(loop.parse_netlist(case("loop_amp_servo"), "loop_amp_servo").cell)
    assert names(split.amplifier) == {"XCASN", "XCASP"}
    assert names(split.feedback) == {"XRST", "XCF1", "XCF2", "XSB"}


def test_rule_of_the_architecture():
    split = loop.split_output(loop.parse_netlist(RULE, "rule").cell)
    assert names(split.amplifier) == {"XCASN", "XCASP", "XREP"}
    assert names(split.feedback) == {"XRST", "XCF1", "XSENSE", "XPLATE"}


def test_every_piece_of_out_is_split_alike():
    netlist = loop.parse_netlist(case("loop_amp_pieces"), "loop_amp_pieces")
    split = loop.split_output(netlist.cell)
    assert names(split.amplifier) == {"X5", "X9"}
    assert names(split.feedback) == {"X12", "X16", "X17", "R0", "R1", "R2", "Cw0", "Cw1", "Cw2", "Cw4"}

    text, name, ports = loop.broken(netlist, split)
    lines = text.splitlines()
    assert name == "loop_amp_pieces_loop" and ports[-1] == "OUT_AMP"
    assert lines[1].split() == [".subckt", name, "VDD", "VSS", "IN", "OUT", "INJ", "IBIAS", "IRST", "OUT_AMP"]
    assert any(line.startswith("X5 OUT_AMP GC X VSS sg13_lv_nmos ") for line in lines)
    assert any(line.startswith("X9 OUT_AMP BP2 Y VDD sg13_lv_pmos ") for line in lines)
    assert "X12 IN__2 IRST OUT__3 VDD" in text and "R0 OUT OUT__1 14.2" in text and "Cw1 OUT__1 X 3.1e-16" in text


def test_no_feedback_device_fails():
    cell = loop.parse_netlist(case("loop_no_feedback"), "loop_no_feedback").cell
    with pytest.raises(loop.NetlistError, match="no feedback device between IN and OUT"):
        loop.split_output(cell)


def test_nothing_driving_out_fails():
    text = RULE.replace("XCASN OUT", "XCASN N1").replace("XCASP OUT", "XCASP N2")
    text = text.replace("XREP RG RG OUT", "XREP RG RG N3")
    with pytest.raises(loop.NetlistError, match="no device of rule has a drain or source on OUT"):
        loop.split_output(loop.parse_netlist(text, "rule").cell)


def test_instance_on_out_that_the_split_cannot_read_fails():
    text = RULE.replace(".ends rule", "XHELP OUT X helper\n.ends rule")
    text += ".subckt helper A B\nXC A B cap_cmim w=6.4u l=6.4u\n.ends helper\n"
    with pytest.raises(loop.NetlistError, match="XHELP is a helper on OUT, which the split cannot place"):
        loop.split_output(loop.parse_netlist(text, "rule").cell)


# PARSING

@pytest.mark.parametrize("line, message", [
    ("XCASN OUT GC X VSS sg13_lv_nm", "line 9: XCASN is a sg13_lv_nm"),
    ("XCASN OUT GC X VSS sg13_lv_nmos w=2u l=0.5u ng=", "line 9: 'ng=' of XCASN is not a parameter"),
    ("XCASN OUT GC X sg13_lv_nmos w=2u l=0.5u", "line 9: XCASN has 3 terminals"),
    ("XCASN OUT GC X VSS sg13_lv_nmos w=2u 0.5u", "line 9: '0.5u' follows the parameters"),
    ("XCASN", "line 9: XCASN has no terminals"),
    ("Cw0 OUT VSS 1.8.3e-15", "line 9: the value '1.8.3e-15' of Cw0 is not a number"),
    ("Cw0 OUT VSS", "line 9: Cw0 needs two nodes and a value"),
    ("Vshort OUT X 0", "line 9: Vshort is an ideal element"),
    ("QCASN OUT GC X npn13G2", "line 9: QCASN is neither a kit device"),
    (".model nfast nmos", "line 9: .model inside .subckt loop_amp"),
])
def test_garbled_line_fails(line, message):
    lines = case("loop_amp").splitlines()
    assert lines[8].startswith("XCASN ")
    lines[8] = line
    with pytest.raises(loop.NetlistError, match=re.escape(message)):
        loop.parse_netlist("\n".join(lines), "loop_amp")


def test_missing_subcircuit_or_end_fails():
    with pytest.raises(loop.NetlistError, match="holds no .subckt csa"):
        loop.parse_netlist(case("loop_amp"), "csa")
    with pytest.raises(loop.NetlistError, match="has no .ends"):
        loop.parse_netlist(case("loop_amp").replace(".ends loop_amp", ""), "loop_amp")


def test_continuation_and_comments_are_read():
    continued = "XCASP OUT BP\n+ Y VDD sg13_lv_pmos w = 4u $ load\n+ l=1u"
    text = RULE.replace("XCASP OUT BP Y VDD sg13_lv_pmos w=4u l=1u", continued)
    cell = loop.parse_netlist(text, "RULE").cell
    casp = next(e for e in cell.elements if e.name == "XCASP")
    assert casp.nodes == ["OUT", "BP", "Y", "VDD"] and casp.rest == ["sg13_lv_pmos", "w=4u", "l=1u"]


def test_end_card_stays_out_of_the_included_netlist():
    netlist = loop.parse_netlist(RULE + ".end\n", "rule")
    text, _, _ = loop.broken(netlist, loop.split_output(netlist.cell))
    assert ".end" not in [line.strip() for line in text.splitlines()]


# IRST NOMINAL

def test_irst_from_the_comment_of_the_block():
    cell = loop.parse_netlist(case("loop_amp"), "loop_amp").cell
    assert loop.irst_nominal(cell, [""], {}) == pytest.approx(100e-9)


def test_irst_from_a_param_of_the_block():
    text = case("loop_amp").replace("* IRST nominal 100n", ".param irst_nominal=0.25u")
    cell = loop.parse_netlist(text, "loop_amp").cell
    assert loop.irst_nominal(cell, [""], {}) == pytest.approx(250e-9)


def test_irst_from_the_header_and_its_includes(tmp_path):
    (tmp_path / "bias.spice").write_text(".param irst_nominal=25n\n")
    header = tmp_path / "header.spice"
    header.write_text(f'.temp 27\n.param vdd=1.2\n.include "{tmp_path / "bias.spice"}"\n')
    cell = loop.parse_netlist(case("loop_amp_pieces"), "loop_amp_pieces").cell
    assert loop.irst_nominal(cell, loop.header_texts(header), {}) == pytest.approx(25e-9)
    assert loop.irst_nominal(cell, [""], {"SIGNOFF_IRST_NOMINAL": "2.5e-08"}) == pytest.approx(25e-9)


def test_irst_given_differently_fails():
    cell = loop.parse_netlist(case("loop_amp"), "loop_amp").cell
    with pytest.raises(loop.BenchError, match="given differently: 100n from the comment"):
        loop.irst_nominal(cell, [".param vdd=1.2 irst_nominal=25n"], {})


def test_irst_given_nowhere_or_garbled_fails():
    cell = loop.parse_netlist(case("loop_amp_pieces"), "loop_amp_pieces").cell
    with pytest.raises(loop.BenchError, match="given nowhere"):
        loop.irst_nominal(cell, [".param vdd=1.2"], {})
    with pytest.raises(loop.BenchError, match="reads '25nn1', not a number"):
        loop.irst_nominal(cell, [""], {"SIGNOFF_IRST_NOMINAL": "25nn1"})


# FORMULAS

def probe_readings(a11, a12, b21, b22):
    """Readings of both probes on a loop broken at OUT, from the admittances of its two sides.

    The currents from the break into the amplifier and feedback sides are
    a11 v_A + a12 v_F and b21 v_A + b22 v_F.
    """
    total = a11 + a12 + b21 + b22
    v_feedback = (a11 + b21) / total            # voltage run, v_F - v_A = 1
    v_amplifier = v_feedback - 1
    through_probe = a11 * v_amplifier + a12 * v_feedback
    v_joined = 1 / total                        # current run, 1 A into OUT
    into_amplifier, into_feedback = (a11 + a12) * v_joined, (b21 + b22) * v_joined
    tian = ((v_feedback, through_probe), (v_joined, into_amplifier))
    middlebrook = ((v_feedback, v_amplifier), (into_amplifier, into_feedback))
    return tian, middlebrook


def test_both_formulas_give_gm_times_the_parallel_load():
    frequency = np.logspace(0, 9, 10)
    gm, r_out, r_feedback, c_load = 3.6e-3, 5e6, 30e6, 1e-12
    a11 = 1 / r_out + 2j * np.pi * frequency * 0.2e-12
    b22 = 1 / r_feedback + 2j * np.pi * frequency * c_load
    tian, middlebrook = probe_readings(a11, gm * np.ones(10), 0 * a11, b22)
    expected = gm / (a11 + b22)
    assert np.allclose(loop.tian_gain(*tian), expected, rtol=1e-9)
    assert np.allclose(loop.middlebrook_gain(*middlebrook), expected, rtol=1e-9)


def test_loop_figures_of_two_poles():
    def two_poles(frequency):
        return 3000 / ((1 + 1j * frequency / 1e3) * (1 + 1j * frequency / 10e6))

    fine = np.logspace(6, 7, 100001)
    unity = fine[np.argmin(np.abs(np.abs(two_poles(fine)) - 1))]
    frequency = np.logspace(0, 10, 401)
    figures = loop.loop_figures(frequency, two_poles(frequency))
    assert figures.gain_db == pytest.approx(69.54, abs=0.01)
    assert figures.unity_mhz == pytest.approx(unity / 1e6, rel=0.01)
    expected = 180 - np.degrees(np.arctan(unity / 1e3) + np.arctan(unity / 10e6))
    assert figures.phase_margin_deg == pytest.approx(expected, abs=0.5)


def test_loop_figures_refuse_what_is_no_loop():
    frequency = np.logspace(0, 10, 401)
    single = 3000 / (1 + 1j * frequency / 1e3)
    with pytest.raises(loop.BenchError, match="does not see negative feedback"):
        loop.loop_figures(frequency, -single)
    with pytest.raises(loop.BenchError, match="no unity-gain crossing"):
        loop.loop_figures(frequency, single / 1e4)
    with pytest.raises(loop.BenchError, match="stays above 0 dB"):
        loop.loop_figures(frequency, 0 * single + 10)
    with pytest.raises(loop.BenchError, match="not at 1 Hz"):
        loop.loop_figures(frequency[1:], single[1:])


# BENCH RUNS

@pytest.fixture(scope="module")
def clean(tmp_path_factory, spice_init, models, ngspice):
    folder = tmp_path_factory.mktemp("clean") / "run"
    code, stdout, stderr = run_bench(loop, folder, case("loop_amp"), "loop_amp", spice_init, header(models),
                                     ["--middlebrook", "--open-loop"])
    assert code == 0, stderr
    return read_figures(stdout, SINKS + LOOP + MIDDLEBROOK + ["open_loop_gain_db"])


def test_case_amplifier_figures(clean):
    assert clean["ibias_ua"] == pytest.approx(10, rel=1e-3) and clean["ibias_v"] > 0.1
    assert clean["irst_na"] == pytest.approx(100, rel=1e-3) and clean["irst_v"] > 0.1
    assert 60 < clean["gain_db"] < 70
    assert 60 < clean["phase_margin_deg"] < 90
    assert 0.5 < clean["unity_mhz"] < 2


def test_tian_agrees_with_middlebrook_and_the_open_loop(clean):
    assert abs(clean["gain_db"] - clean["middlebrook_gain_db"]) <= 0.5
    assert abs(clean["phase_margin_deg"] - clean["middlebrook_phase_margin_deg"]) <= 1
    assert abs(clean["gain_db"] - clean["open_loop_gain_db"]) <= 1


def test_servo_on_the_feedback_side_leaves_the_gain(tmp_path, spice_init, models, clean):
    code, stdout, stderr = run_bench(loop, tmp_path / "servo", case("loop_amp_servo"), "loop_amp_servo", spice_init,
                                     header(models))
    assert code == 0, stderr
    assert abs(read_figures(stdout, ["gain_db"])["gain_db"] - clean["gain_db"]) <= 0.5


def test_servo_sense_on_the_amplifier_side_clamps_in(tmp_path, spice_init, models, clean):
    # The split before R10, which kept the servo's sense gate on OUT with the amplifier.
    netlist = loop.parse_netlist(case("loop_amp_servo"), "loop_amp_servo")
    split = loop.split_output(netlist.cell)
    sense = [e for e in split.feedback if e.name == "XSB"]
    wrong = loop.Split(split.output, split.input, split.amplifier + sense,
                       [e for e in split.feedback if e not in sense])
    text, name, ports = loop.broken(netlist, wrong)
    (tmp_path / "dut.spice").write_text(text)
    (tmp_path / "header.spice").write_text(header(models))
    setup = loop.Setup(tmp_path / "header.spice", tmp_path / "dut.spice", name, ports, 100e-9,
                       environment(tmp_path, spice_init))
    _, frequency, gain = loop.tian(setup, tmp_path)
    assert frequency[0] == pytest.approx(1)
    assert 20 * np.log10(abs(gain[0])) < clean["gain_db"] - 18


def test_resistance_pieces_on_the_bench(tmp_path, spice_init, models, clean):
    code, stdout, stderr = run_bench(loop, tmp_path / "pieces", case("loop_amp_pieces"), "loop_amp_pieces", spice_init,
                                     header(models, irst="100n"))
    assert code == 0, stderr
    figures = read_figures(stdout, LOOP)
    assert abs(figures["gain_db"] - clean["gain_db"]) <= 0.1
    assert abs(figures["phase_margin_deg"] - clean["phase_margin_deg"]) <= 1


def test_half_gain_probe_is_caught_by_middlebrook(tmp_path, spice_init, models, clean):
    copy = tmp_path / "loop.py"
    copy.write_text(MODULE.read_text())
    patched = subprocess.run(["patch", "-p1", "-d", str(tmp_path)], input=HALF_GAIN_PATCH,
                             capture_output=True, text=True)
    assert patched.returncode == 0, patched.stdout + patched.stderr
    assert "-0.5 / (1 - 1 / u)" in copy.read_text()
    specification = importlib.util.spec_from_file_location("loop_half_gain", copy)
    half_gain = importlib.util.module_from_spec(specification)
    specification.loader.exec_module(half_gain)

    code, stdout, stderr = run_bench(half_gain, tmp_path / "run", case("loop_amp"), "loop_amp", spice_init, header(models),
                                     ["--middlebrook"])
    assert code != 0
    assert "Middlebrook's double injection" in stderr
    assert read_figures(stdout, ["gain_db"])["gain_db"] == pytest.approx(clean["gain_db"] - 6.02, abs=0.05)


def test_starved_irst_sink_fails(tmp_path, spice_init, models):
    netlist = case("loop_amp").replace(REPLICA, STARVED_REPLICA)
    assert STARVED_REPLICA in netlist
    code, stdout, stderr = run_bench(loop, tmp_path / "starved", netlist, "loop_amp", spice_init, header(models))
    assert code != 0
    assert "the IRST sink delivers" in stderr
    assert read_figures(stdout, ["irst_v"])["irst_v"] < 0.1
    assert "gain_db" not in stdout


def test_ngspice_failure_fails(tmp_path, spice_init, models, ngspice):
    code, stdout, stderr = run_bench(loop, tmp_path / "broken", case("loop_amp"), "loop_amp", spice_init,
                                     header(models, capacitors=False))
    assert code != 0
    assert "ngspice failed" in stderr and "gain_db" not in stdout


def test_command_line_failures(tmp_path, spice_init, models):
    for name, message in (("loop_no_feedback", "no feedback device"), ("loop_garbled", "line 9: XCASN")):
        code, stdout, stderr = run_bench(loop, tmp_path / name, case(name), name, spice_init, header(models))
        assert code != 0 and message in stderr, stderr
        assert stdout == ""

    # The module as signoff starts it, without the folder it must work in.
    values = environment(tmp_path / "nowhere", spice_init)
    del values["SIGNOFF_DIR"]
    result = subprocess.run([sys.executable, "-m", "wheelwright_cells.benches.loop"], cwd=ROOT, env=values,
                            capture_output=True, text=True)
    assert result.returncode != 0 and "SIGNOFF_DIR is not set" in result.stderr


# SUPPLY BENCH

def supply_run(folder, netlist, models, ngspice):
    cells = [f".lib {models}/models/cornerCAP.lib cap_typ", ".param irst_nominal=1e-07",
             netlist.replace("loop_amp", "csa")]
    return simulate(folder, SUPPLY.read_text(), models, ngspice, cells)


def test_supply_current_holds_the_bias_reference(tmp_path, models, ngspice):
    # Hand budget of the case amplifier from its mirror ratios: 10 uA reference, 10 uA into BN,
    # 20 uA in M_in, 5 uA load, 1 uA auxiliary load, 2 uA cascode bias, 1.1 uA into node R.
    log = supply_run(tmp_path / "supply", case("loop_amp"), models, ngspice)
    figures = read_figures(log, SINKS + ["idd_ua"])
    assert figures["ibias_ua"] == pytest.approx(10, rel=1e-3)
    assert figures["irst_na"] == pytest.approx(100, rel=1e-3)
    assert figures["idd_ua"] == pytest.approx(49.1, rel=0.1)


def test_supply_with_a_starved_sink_prints_no_current(tmp_path, models, ngspice):
    log = supply_run(tmp_path / "starved", case("loop_amp").replace(REPLICA, STARVED_REPLICA), models, ngspice)
    assert read_figures(log, ["irst_v"])["irst_v"] < 0.1
    assert "a bias sink delivers under 99 %" in log
    with pytest.raises(ValueError, match="missing"):
        read_figures(log, ["idd_ua"])


# THE CSA ITSELF
def test_csa_schematic_at_tt(tmp_path, spice_init, models):
    # On the committed schematic at tt the three readings of the same break agree, and the rows hold.
    netlist = (Path(__file__).parents[2] / "cells/sg13g2/csa.spice").read_text()
    head = header(models, irst="25n", resistors=True)
    code, stdout, stderr = run_bench(loop, tmp_path / "csa", netlist, "csa", spice_init, head, ["--middlebrook", "--open-loop"])
    assert code == 0, stderr
    figures = read_figures(stdout, SINKS + LOOP + MIDDLEBROOK + ["open_loop_gain_db"])
    assert abs(figures["gain_db"] - figures["middlebrook_gain_db"]) <= 0.5
    assert abs(figures["gain_db"] - figures["open_loop_gain_db"]) <= 1
    assert figures["gain_db"] >= 66 and figures["phase_margin_deg"] >= 50


@pytest.mark.parametrize("printed", ["simulation(s) aborted", "tran simulation interrupted"])
def test_aborted_run_fails(tmp_path, printed):
    # A stand-in ngspice that prints what an aborted run prints and still exits 0.
    tools = tmp_path / "tools"
    tools.mkdir()
    program = tools / "ngspice"
    program.write_text(f"#!/bin/sh\nprintf '%s\\n' '{printed}'\nexit 0\n")
    program.chmod(0o755)
    with pytest.raises(loop.SimulationError, match="ngspice failed"):
        loop.simulate(tmp_path / "run", "deck", "* deck\n.end\n", {"PATH": str(tools)})


def test_signoff_paths_must_be_set_and_exist(tmp_path):
    (tmp_path / "header.spice").write_text("* header\n")
    (tmp_path / "csa.spice").write_text("* netlist\n")
    given = {"SIGNOFF_DIR": str(tmp_path), "SIGNOFF_HEADER": str(tmp_path / "header.spice"),
             "SIGNOFF_NETLIST": str(tmp_path / "csa.spice")}
    assert loop.signoff_paths(given) == [tmp_path, tmp_path / "header.spice", tmp_path / "csa.spice"]
    with pytest.raises(loop.BenchError, match="SIGNOFF_HEADER is not set"):
        loop.signoff_paths(dict(given, SIGNOFF_HEADER=""))
    with pytest.raises(loop.BenchError, match="gone.spice does not exist"):
        loop.signoff_paths(dict(given, SIGNOFF_NETLIST=str(tmp_path / "gone.spice")))


def test_leakage_pass_prints_its_own_figures(tmp_path, spice_init, models, clean):
    # The servo case carries 10 nA through its sink, so the second pass in the same run reads a loop of its own.
    # The case's servo is fast, not sized as the CSA's, so only the pass and its figures are held here.
    code, stdout, stderr = run_bench(loop, tmp_path / "leak", case("loop_amp_servo"), "loop_amp_servo", spice_init,
                                     header(models), ["--leakage"])
    assert code == 0, stderr
    figures = read_figures(stdout, ["gain_db", "gain_db_leak", "phase_margin_deg_leak", "irst_na_leak"])
    assert figures["gain_db_leak"] > 0 and figures["gain_db_leak"] != figures["gain_db"]
    assert figures["irst_na_leak"] >= 99
    assert (tmp_path / "leak" / "voltage_run_leak.txt").is_file()


def test_leakage_pass_without_its_table_fails(tmp_path):
    (tmp_path / "voltage_run_leak.txt").write_text("frequency v(out) v(out) i(vprobe) i(vprobe)\n")
    with pytest.raises(loop.SimulationError, match="holds no sweep"):
        loop.columns(tmp_path / "voltage_run_leak.txt", ["v(out)", "i(vprobe)"])


# SECOND SOLVER
class Stop(Exception):
    pass


def solver_runs(tmp_path, monkeypatch, first_error):
    calls = []

    def fake(folder, name, text, environment):
        calls.append((name, text))
        if len(calls) == 1:
            raise loop.SimulationError(f"ngspice failed in {folder / name}.sp: {first_error}")
        raise Stop

    monkeypatch.setattr(loop, "simulate", fake)
    setup = loop.Setup(tmp_path / "header.spice", tmp_path / "dut.spice", "csa_split",
                       ["VDD", "VSS", "IN", "OUT", "INJ", "IBIAS", "IRST", "OUT_AMP"], 25e-9, {})
    with pytest.raises((Stop, loop.SimulationError)) as raised:
        loop.tian(setup, tmp_path, leakage=True)
    return calls, raised.value


def test_tian_deck_runs_again_with_klu_where_sparse_finds_no_operating_point(tmp_path, monkeypatch):
    calls, _ = solver_runs(tmp_path, monkeypatch, "Error: The operating point could not be simulated successfully.")
    assert [name for name, _ in calls] == ["tian", "tian_klu"]
    assert loop.SOLVER not in calls[0][1]
    assert loop.SOLVER in calls[1][1].splitlines()


def test_tian_deck_keeps_any_other_failure(tmp_path, monkeypatch):
    calls, error = solver_runs(tmp_path, monkeypatch, "Error: no such vector v(out)")
    assert [name for name, _ in calls] == ["tian"]
    assert isinstance(error, loop.SimulationError)
