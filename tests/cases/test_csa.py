import re

import pytest

from ngspice_run import committed
from wheelwright_cells.blocks.csa import PORTS, Csa, Device, csa_sg13g2
from wheelwright_cells.netlist import subckt_ports
from wheelwright_cells.primitives import RuleError
from wheelwright_cells.primitives.mos import Mos
from wheelwright_cells.primitives.series import Series
from wheelwright_cells.units import um, ureg

KIT_DEVICES = {"sg13_lv_nmos", "sg13_lv_pmos", "cap_cmim", "rhigh"}


def device_lines(text):
    return [line for line in text.splitlines() if line and not line.startswith(("*", "."))]


def test_ports_in_the_architectures_order():
    name, ports = subckt_ports(csa_sg13g2().spice())
    assert name == "csa" and ports == list(PORTS) == ["VDD", "VSS", "IN", "OUT", "INJ", "IBIAS", "IRST"]


def test_only_kit_devices_and_no_multiplier():
    # An ideal element or an m= on an instance would fail here.
    for line in device_lines(csa_sg13g2().spice()):
        words = line.split()
        assert words[0].startswith("X"), line
        assert set(words) & KIT_DEVICES, line
        assert not re.search(r"\bm\s*=", line), line


def test_feedback_and_injection_units():
    lines = device_lines(csa_sg13g2().spice())
    assert sum(1 for l in lines if l.split()[1:3] == ["IN", "OUT"] and "cap_cmim" in l) == 8
    assert sum(1 for l in lines if l.split()[1:3] == ["IN", "INJ"] and "cap_cmim" in l) == 1


def test_mirror_ratios_from_ibias():
    # IBIAS of 10 uA sets 240 uA in the sink (48 fingers against 2 of the same width and length),
    # 25 uA in the PMOS load (20 fingers against 8) and 5 uA in the auxiliary load (4 against 8).
    block = csa_sg13g2()
    sink, diode = block.device("SINK").mos, block.device("BN").mos
    assert (sink.width_nm, sink.length_nm) == (diode.width_nm, diode.length_nm)
    assert sink.fingers / diode.fingers == 24
    load, reference = block.device("SRCP").mos, block.device("BP").mos
    assert load.fingers / reference.fingers == 2.5
    assert block.device("AUXL").mos.fingers / reference.fingers == 0.5


def test_reset_device_is_long():
    reset = csa_sg13g2().device("RST").mos
    assert reset.width_nm / reset.length_nm >= 0.1


def test_replica_follows_the_input_level_not_out():
    # The replica's source is node R, so the reset gate does not follow OUT during start-up
    # and no device but the amplifier's own, the feedback and the power-on hold sit on OUT.
    block = csa_sg13g2()
    assert block.device("REP").source == "R"
    on_out = {d.role for d in block.devices if "OUT" in (d.drain, d.source)}
    assert on_out == {"CASN", "CASP", "RST", "SH"}
    assert block.device("SH").gate == "G"


def test_sink_gate_behind_the_filter():
    block = csa_sg13g2()
    assert block.device("SINK").gate == "BNF"
    filter_units = [l for l in block.spice().splitlines() if l.startswith("XCBN")]
    assert len(filter_units) == 59 and all(l.split()[1:3] == ["BNF", "VSS"] for l in filter_units)
    lines = [l for l in block.spice().splitlines() if l.startswith("XRBN")]
    assert len(lines) == 30 and lines[0].split()[1] == "BN" and lines[-1].split()[2] == "BNF"
    assert all("rhigh w=0.5u l=135u b=0" in l for l in lines)


def kit_parameter(text, name):
    found = re.findall(rf"^\s*\+?\s*(?:\.param\s+)?{name}\s*=\s*(\S+)", text, re.MULTILINE)
    assert len(found) == 1, f"{name} is set {len(found)} times in the kit's section, not once"
    return found[0]


def kit_section(path, start, end):
    assert path.is_file(), f"{path} is missing from the kit"
    found = re.search(rf"^{start}$(.*?)^{end}", path.read_text(), re.MULTILINE | re.DOTALL)
    assert found, f"{start} is missing from {path}"
    return found[1]


def filter_resistance(models, corner):
    """R of the bias filter by hand: rsh L / (W - 0.04 um) per segment, plus rz = 80e-6 / W at each end."""
    rhigh = kit_section(models / "models/resistors_mod.lib", r"\.subckt rhigh 1 2 bn", r"\.ends rhigh")
    assert kit_parameter(rhigh, "weff") == "w-0.04e-6"
    assert kit_parameter(rhigh, "leff") == "(b+1)*l+(2/kappa*weff+ps)*b"
    assert kit_parameter(rhigh, "rz").startswith("rzspec/w")
    rz_spec = float(kit_parameter(rhigh, "rzspec"))
    corners = kit_section(models / "models/cornerRES.lib", rf"\.LIB {corner}", rf"\.ENDL {corner}")
    sheet = float(kit_parameter(corners, "rsh_rhigh"))

    resistor = csa_sg13g2().bias_filter
    width, length = resistor.width_nm * 1e-9, resistor.length_nm * 1e-9
    return resistor.segments * (sheet * length / (width - 0.04e-6) + 2 * rz_spec / width)


def test_filter_resistance_at_typical(models):
    # The limit holds at typical only. At res_bcs (1020 ohm/sq) the same chain reads 8.99 MOhm.
    assert filter_resistance(models, "res_typ") >= 10e6


def test_sink_and_its_mirror_share_one_length():
    block = csa_sg13g2()
    lengths = {role: block.device(role).mos.length_nm for role in ("SINK", "BN", "BP2N", "RSINK")}
    assert set(lengths.values()) == {4000}, lengths
    assert block.device("RSINK").gate == block.device("SINK").gate == "BNF"


# POWER-ON BYPASS
def test_bypass_gate_driven_through_two_inverters():
    block = csa_sg13g2()
    assert block.device("SU").gate == "G" and {block.device("SU").drain, block.device("SU").source} == {"BN", "BNF"}
    for low, high, gate, output in (("UN", "UL", "W", "V"), ("UO", "UK", "V", "G")):
        pull_down, pull_up = block.device(low), block.device(high)
        assert (pull_down.mos.polarity, pull_down.gate, pull_down.drain, pull_down.source) == ("n", gate, output, "VSS")
        assert (pull_up.mos.polarity, pull_up.drain, pull_up.source) == ("p", output, "VDD")
    driven = {d.role for d in block.devices if "G" in (d.drain, d.source)}
    assert driven == {"UO", "UK"}


def test_timed_bypass_is_gone():
    block = csa_sg13g2()
    assert {"CW", "WD"}.isdisjoint(d.role for d in block.devices)
    assert [d.role for d in block.devices if d.well == "W"] == []
    capacitors = [d.role for d in block.devices if d.drain == d.source and "VDD" in (d.drain, d.gate)]
    assert capacitors == ["UW"] and block.device("UW").gate == "W" and block.device("UW").well == "VDD"
    for line in device_lines(committed("csa")):
        words = line.split()
        assert not (words[5] in ("sg13_lv_pmos", "sg13_lv_nmos") and words[4] == "W"), line


def test_comparator_mirror_is_two_to_three():
    block = csa_sg13g2()
    mirror, diode = block.device("UM"), block.device("UP")
    assert (mirror.gate, mirror.drain, diode.gate, diode.drain) == ("UD", "W", "UD", "UD")
    assert (mirror.mos.width_nm, mirror.mos.length_nm) == (diode.mos.width_nm, diode.mos.length_nm)
    assert (mirror.mos.fingers, diode.mos.fingers) == (4, 6)
    assert block.device("UA").gate == "BNF" and block.device("UB").gate == "BN"
    assert block.group_of("UM") is block.group_of("UP") is not None


def test_irst_is_stated():
    assert "* IRST nominal 25n" in csa_sg13g2().spice()


def test_unknown_net_refused(kit):
    block = csa_sg13g2()
    stray = block.devices + (Device("STRAY", Mos(kit, "n", 1 * um, 1 * um, 1), "NOWHERE", "X", "VSS"),)
    with pytest.raises(RuleError, match="unknown net"):
        Csa(kit, stray, block.capacitors, block.irst, block.bias_filter)


def test_irst_must_be_a_current():
    block = csa_sg13g2()
    with pytest.raises(RuleError, match="IRST"):
        Csa(block.kit, block.devices, block.capacitors, 100 * ureg.nanovolt, block.bias_filter)


# MODEL RANGE
def test_every_length_within_the_model_range():
    block = csa_sg13g2()
    longest = block.kit.model_range("mos_length")
    over = [d.role for d in block.devices if d.mos.length_nm > longest.max_nm]
    assert over == [], f"over {longest.max_nm} nm ({longest.source}): {', '.join(over)}"


def test_every_netlist_length_within_the_model_range():
    longest = csa_sg13g2().kit.model_range("mos_length").max_nm / 1000
    lengths = [float(re.search(r"\bl=([0-9.]+)u", line).group(1))
               for line in device_lines(csa_sg13g2().spice()) if "sg13_lv_" in line]
    assert lengths and max(lengths) <= longest


def test_servo_devices_are_stacks_as_long_as_before():
    # Each of these stood as one 0.3/40 um device; as four 0.3/10 um in series the models hold.
    block = csa_sg13g2()
    for role in ("SK", *(f"SL{side}{k}" for side in "AB" for k in range(1, 5))):
        device = block.device(role).mos
        assert isinstance(device, Series) and device.count == 4, role
        assert (device.width_nm, device.total_length_nm) == (300, 40000), role


def test_servo_tail_is_six_in_series():
    # BN's diode at L = 4 um raised TN's current, so the tail took two more members to keep tau_s over 20 tau_F.
    tail = csa_sg13g2().device("ST").mos
    assert isinstance(tail, Series) and tail.count == 6
    assert (tail.width_nm, tail.total_length_nm) == (300, 60000)


# MATCHED GROUPS
def test_every_matched_device_is_drawn_as_listed():
    block = csa_sg13g2()
    grouped = {role for group in block.matched for role in group.roles.values()}
    assert grouped == {"BP", "BPN", "AUXL", "BN", "SINK", "RSINK", "UP", "UM", "SA", "SB", "SRCP", "CASP"}
    lines = device_lines(block.spice())
    for role in grouped - {"SRCP", "CASP"}:
        assert sum(1 for line in lines if line.split()[0] == f"X{role}") == 1, role


def test_group_drawn_other_than_listed_is_refused():
    block = csa_sg13g2()
    devices = tuple(Device(d.role, Mos(block.kit, "n", 6 * um, 4 * um, 46), d.drain, d.gate, d.source)
                    if d.role == "SINK" else d for d in block.devices)
    with pytest.raises(RuleError, match="MIRN draws SINK"):
        Csa(block.kit, devices, block.capacitors, block.irst, block.bias_filter, block.matched)


def test_cascode_load_is_one_stack_a_finger():
    block = csa_sg13g2()
    lines = device_lines(block.spice())
    lower = [line.split() for line in lines if re.fullmatch(r"XSRCP\d+", line.split()[0])]
    upper = [line.split() for line in lines if re.fullmatch(r"XCASP\d+", line.split()[0])]
    assert len(lower) == len(upper) == 40
    assert {words[1] for words in lower} == {words[3] for words in upper} == {f"Y{k}" for k in range(1, 41)}
    assert block.members("SRCP") == ["SRCP1"] and block.members("MIN") == ["MIN"]


def test_centroid_names_the_servo_pairs_gates():
    assert csa_sg13g2().centroid == {"A": "IN", "B": "OUT"}
