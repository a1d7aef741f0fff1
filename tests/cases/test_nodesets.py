import re
from pathlib import Path

import pytest

from ngspice_run import committed, read_figures, run_deck
from wheelwright_cells.benches import loop, nodesets
from wheelwright_cells.benches.loop import BenchError
from wheelwright_cells.benches.nodesets import NodesetError

ROOT = Path(__file__).parents[2]
GUESSES = ROOT / "benches/sg13g2/csa_nodesets.spice"
UPDATE = ROOT / "benches/sg13g2/csa_nodesets_update.spice"

BLOCK = """.subckt blk VDD VSS IN OUT
XA OUT IN MID VSS sg13_lv_nmos w=1u l=1u
XB MID IN VSS VSS sg13_lv_nmos w=1u l=1u
XC VDD IN TOP VDD sg13_lv_pmos w=1u l=1u
XD TOP IN OUT VDD sg13_lv_pmos w=1u l=1u
.ends blk
"""


def renamed(text, old, new):
    return re.sub(rf"\b{old}\b", new, text)


# NETS

def test_kept_nets_are_the_inner_nets_both_netlists_name():
    extracted = renamed(BLOCK, "TOP", "net_12_34")
    ports, nets, _ = nodesets.kept_nets(BLOCK, extracted, "blk")
    assert ports == ["in", "out"]
    assert nets == ["mid"]


def test_kept_nets_in_the_order_of_the_schematic():
    ports, nets, _ = nodesets.kept_nets(BLOCK, BLOCK, "blk")
    assert nets == ["mid", "top"]


def test_an_extracted_block_that_names_no_inner_net_fails():
    extracted = renamed(renamed(BLOCK, "TOP", "net_1"), "MID", "net_2")
    with pytest.raises(NodesetError, match="names none"):
        nodesets.kept_nets(BLOCK, extracted, "blk")


def test_an_extracted_netlist_without_the_cell_fails():
    with pytest.raises(NodesetError, match="no .subckt blk"):
        nodesets.kept_nets(BLOCK, renamed(BLOCK, "blk", "other"), "blk")


def test_a_net_that_cannot_name_a_parameter_fails():
    text = renamed(BLOCK, "MID", "m.id")
    with pytest.raises(NodesetError, match="cannot name a .param"):
        nodesets.kept_nets(text, text, "blk")


# GUESSES

@pytest.mark.parametrize("low, written", [(0.2 - 0.51 * 0.12, "{vdd-1.0000}"), (0.2 - 0.49 * 0.12, "{0.2000}"),
                                          (0.2 + 0.51 * 0.12, "{0.2000}")])
def test_a_net_is_written_from_vdd_just_past_half_a_volt_per_volt(low, written):
    assert nodesets.guess(0.2, low) == written


@pytest.mark.parametrize("level", [None, "0.3", True, 1])
def test_garbled_levels_fail(level):
    with pytest.raises(NodesetError, match="not a number"):
        nodesets.guess(level, 0.3)
    with pytest.raises(NodesetError, match="not a number"):
        nodesets.guess(0.3, level)


def test_a_level_missing_for_a_net_fails():
    found = {1.2: [0.1], 1.08: [0.1, 0.2]}
    with pytest.raises(NodesetError, match="one level for every net"):
        nodesets.nodeset_text(["in"], ["mid"], found)


def test_a_level_not_printed_fails():
    with pytest.raises(NodesetError, match="level_1"):
        nodesets.read_levels("level_0 = 0.1\n", 2)


def test_written_file_guesses_ports_on_bench_nodes_and_inner_nets_in_the_block():
    text = nodesets.nodeset_text(["in"], ["mid"], {1.2: [0.75, 0.1], 1.08: [0.63, 0.1]})
    assert ".param ns_rest=0" in text
    assert ".param ns_in={vdd-0.4500}" in text and ".param ns_mid={0.1000}" in text
    assert ".nodeset v(xdut.mid)={(1-ns_rest)*ns_mid}" in text
    assert loop.header_guesses([text]) == [("in", "ns_in"), ("xdut.mid", "ns_mid")]


# THE HEADER'S GUESSES

def test_committed_guesses_read_back():
    nodes = {node for node, _ in loop.header_guesses([GUESSES.read_text()])}
    assert {"in", "out", "ibias", "irst", "xdut.s", "xdut.bn", "xdut.bnf", "xdut.x"} <= nodes


def test_committed_guesses_name_nets_of_the_schematic():
    nets, _ = nodesets.inner_nets(committed("csa"), "csa")
    nodes = {node for node, _ in loop.header_guesses([GUESSES.read_text()])}
    inner = {node.removeprefix("xdut.") for node in nodes if node.startswith("xdut.")}
    assert inner <= set(nets)
    assert nodes - {f"xdut.{net}" for net in inner} == set(nodesets.PORT_NODES.values())


def test_committed_files_say_they_are_generated():
    assert GUESSES.read_text().splitlines()[0] == nodesets.GENERATED
    assert UPDATE.read_text().splitlines()[0] == nodesets.GENERATED


def test_committed_update_follows_the_committed_guesses():
    assert UPDATE.read_text() == nodesets.update_text(loop.header_guesses([GUESSES.read_text()]))


@pytest.mark.parametrize("line", [".nodeset v(xdut.s)=0.3", ".nodeset v(xdut.s)={ns_s}",
                                  ".nodeset v(xdut.s)={(1-ns_rest)*other}", ".nodeset"])
def test_a_header_guess_of_another_form_fails(line):
    with pytest.raises(BenchError, match=r"ns_NAME|with no node"):
        loop.header_guesses([".param ns_rest=0\n" + line + "\n"])


def test_two_guesses_on_one_node_fail():
    with pytest.raises(BenchError, match="two nodesets"):
        loop.header_guesses([".nodeset v(xdut.s)={(1-ns_rest)*ns_s}\n", ".nodeset v(XDUT.S)={(1-ns_rest)*ns_t}\n"])


def test_update_takes_every_guess_from_the_operating_point_or_the_sweep_and_resets():
    pairs = [("in", "ns_in"), ("xdut.s", "ns_s")]
    assert loop.update_lines(pairs) == ["let ns_value = v(in)", "alterparam ns_in = $&ns_value",
                                        "let ns_value = v(xdut.s)", "alterparam ns_s = $&ns_value", "reset"]
    assert loop.update_lines(pairs, last_point=True)[:2] == ["let ns_value = v(in)[length(v(in)) - 1]",
                                                              "alterparam ns_in = $&ns_value"]
    with pytest.raises(BenchError, match="no first guess"):
        loop.update_lines([])


def test_a_leakage_pass_takes_its_operating_point_as_first_guess_where_the_header_guesses():
    pairs = [("xdut.s", "ns_s")]
    assert loop.leakage_pass(pairs) == ["dc ileak 0 1e-08 1e-09", *loop.update_lines(pairs, last_point=True)]
    assert loop.leakage_pass(pairs, sweep=False) == ["alter ileak dc = 1e-08", "op", *loop.update_lines(pairs)]
    assert loop.leakage_pass([]) == []


def test_bench_guesses_leave_the_nets_the_header_guesses(tmp_path):
    cell = loop.parse_netlist(committed("csa"), "csa").cell
    header = tmp_path / "header.spice"
    header.write_text(f'.param vdd=1.2\n.include "{GUESSES}"\n')
    guesses, pairs = loop.first_guesses(cell, header)
    assert guesses == {} and len(pairs) == 56
    header.write_text(".param vdd=1.2\n")
    assert loop.first_guesses(cell, header) == (loop.first_guess(cell), [])


# OPERATING POINT

def levels_deck(guesses):
    include = f'.include "{GUESSES}"' if guesses else "\n".join(loop.nodesets(loop.first_guess(
        loop.parse_netlist(committed("csa"), "csa").cell)))
    return "\n".join([
        "* csa operating point against its first guesses",
        "Vdd vdd 0 {vdd}",
        "Xdut vdd 0 in out 0 ibias irst csa",
        "Cdet in 0 5p",
        "Cl out 0 1p",
        "Bibias ibias 0 I = 10u*min(max(v(ibias)/0.1, 0), 1)",
        "Birst irst 0 I = 25n*min(max(v(irst)/0.1, 0), 1)",
        include,
        ".control",
        "optran 1 1 1 0 0 0",
        "option reltol=1e-5",
        "op",
        "rusage totiter",
        "let level_in = v(in)",
        "let level_out = v(out)",
        "let level_s = v(xdut.s)",
        "let level_bnf = v(xdut.bnf)",
        "print level_in level_out level_s level_bnf",
        ".endc",
        ".end",
    ])


def passives_at_tt(models):
    return [f".lib {models}/models/cornerCAP.lib cap_typ", f".lib {models}/models/cornerRES.lib res_typ"]


def test_committed_guesses_converge_directly_to_the_same_operating_point(tmp_path, models, ngspice):
    models_at_tt = passives_at_tt(models)
    names = ["level_in", "level_out", "level_s", "level_bnf"]
    found = {}
    for guesses in (True, False):
        code, log = run_deck(tmp_path / f"guesses_{guesses}", levels_deck(guesses), models, ngspice,
                             [committed("csa")], extra=models_at_tt)
        assert code == 0, log[-2000:]
        found[guesses] = read_figures(log, names)
        iterations = int(re.search(r"Total iterations = (\d+)", log).group(1))
        if guesses:
            # Stale guesses fall back to gmin stepping, over a thousand iterations: run `make nodesets`.
            assert "gmin stepping" not in log and iterations < 100, iterations
    # Even at reltol 1e-5 OUT near 0.75 V is resolved only to tens of uV along the servo's slow direction;
    # another state of the block would lie millivolts away.
    for name in names:
        assert found[True][name] == pytest.approx(found[False][name], abs=0.1e-3), name


def rest_deck(rest):
    return "\n".join([
        "* a transient with uic from the first guesses",
        "Vdd vdd 0 dc {vdd} pwl(0 0 1u {vdd})",
        "Xdut vdd 0 in out 0 ibias irst csa",
        "Cdet in 0 5p",
        "Cl out 0 1p",
        "Bibias ibias 0 I = 10u*min(max(v(ibias)/0.1, 0), 1)",
        "Birst irst 0 I = 25n*min(max(v(irst)/0.1, 0), 1)",
        f'.include "{GUESSES}"',
        ".control",
        *([f"alterparam {loop.REST_SWITCH} = 1", "reset"] if rest else []),
        "tran 1n 2n 0 1n uic",
        "let start_in = v(in)[0]",
        "let start_s = v(xdut.s)[0]",
        "let start_bnf = v(xdut.bnf)[0]",
        "print start_in start_s start_bnf",
        ".endc",
        ".end",
    ])


def test_a_transient_with_uic_starts_from_rest_only_with_the_rest_switch(tmp_path, models, ngspice):
    names = ["start_in", "start_s", "start_bnf"]
    starts = {}
    for rest in (True, False):
        code, log = run_deck(tmp_path / f"rest_{rest}", rest_deck(rest), models, ngspice, [committed("csa")],
                             extra=passives_at_tt(models))
        assert code == 0, log[-2000:]
        starts[rest] = read_figures(log, names)
    assert all(abs(value) < 1e-6 for value in starts[True].values()), starts[True]
    # Without it the transient starts partly from the guesses: IN sits far from rest.
    assert starts[False]["start_in"] > 0.3, starts[False]


def test_generator_writes_the_committed_guesses(tmp_path, models, ngspice):
    # The schematic stands for the extracted block, which names every net, so only the committed lines
    # must be among those written.
    output = tmp_path / "guesses.spice"
    schematic = ROOT / "cells/sg13g2/csa.spice"
    assert nodesets.main([str(schematic), str(schematic), str(output)]) == 0
    assert (tmp_path / "guesses_update.spice").is_file()
    written = set(output.read_text().splitlines())
    missing = [line for line in GUESSES.read_text().splitlines() if line not in written]
    assert not missing, f"run `make nodesets`: {missing[:3]}"


def test_generator_fails_on_a_missing_netlist(tmp_path, capsys):
    assert nodesets.main([str(tmp_path / "none.spice"), str(tmp_path / "none.spice"), str(tmp_path / "out")]) == 1
    assert "does not exist" in capsys.readouterr().err
