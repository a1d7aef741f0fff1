import re

import pytest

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
    # IBIAS of 10 uA sets 225 uA in the sink (45 fingers against 2 of the same width and length),
    # 25 uA in the PMOS load (20 fingers against 8) and 5 uA in the auxiliary load (4 against 8).
    block = csa_sg13g2()
    sink, diode = block.device("SINK").mos, block.device("BN").mos
    assert (sink.width_nm, sink.length_nm) == (diode.width_nm, diode.length_nm)
    assert sink.fingers / diode.fingers == 22.5
    load, reference = block.device("SRCP").mos, block.device("BP").mos
    assert load.fingers / reference.fingers == 2.5
    assert block.device("AUXL").mos.fingers / reference.fingers == 0.5


def test_reset_device_is_long():
    reset = csa_sg13g2().device("RST").mos
    assert reset.width_nm / reset.length_nm >= 0.1


def test_replica_follows_the_input_level_not_out():
    # The replica's source is node R, so the reset gate does not follow OUT during start-up
    # and no device but the amplifier's own and the feedback sit on OUT.
    block = csa_sg13g2()
    assert block.device("REP").source == "R"
    on_out = {d.role for d in block.devices if "OUT" in (d.drain, d.source)}
    assert on_out == {"CASN", "CASP", "RST"}


def test_sink_gate_behind_the_filter():
    block = csa_sg13g2()
    assert block.device("SINK").gate == "BNF"
    filter_units = [l for l in block.spice().splitlines() if l.startswith("XCBN")]
    assert len(filter_units) == 59 and all(l.split()[1:3] == ["BNF", "VSS"] for l in filter_units)
    lines = [l for l in block.spice().splitlines() if l.startswith("XRBN")]
    assert len(lines) == 20 and lines[0].split()[1] == "BN" and lines[-1].split()[2] == "BNF"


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
    for role in ("ST", "SK", *(f"SL{side}{k}" for side in "AB" for k in range(1, 5))):
        device = block.device(role).mos
        assert isinstance(device, Series) and device.count == 4, role
        assert (device.width_nm, device.total_length_nm) == (300, 40000), role
